"""Continuous model of the board channel: the coupled stripline pair and its connector."""
import dataclasses
import math
import pathlib
import tomllib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
PARAMETERS = HERE / "stripline.toml"
REFERENCE_OHMS = 50.0
SKIN_REFERENCE_HZ = 1e9


@dataclasses.dataclass(frozen=True)
class Stripline:
    length: float
    r_dc: float
    r_skin: float
    l_self: float
    l_mutual: float
    c_ground: float
    c_mutual: float
    tan_delta: float
    dielectric_reference: float
    debye_low: float
    debye_high: float
    connector_shunt: float
    connector_series: float
    segments: int
    skin_poles: tuple
    dielectric_poles: tuple
    fit_band: tuple


def load(path=PARAMETERS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    line, connector, ladder = table["line"], table["connector"], table["ladder"]
    return Stripline(
        length=float(table["length_m"]),
        r_dc=line["r_dc_ohm_per_m"],
        r_skin=line["r_skin_ohm_per_m"],
        l_self=line["l_self_nh_per_m"] * 1e-9,
        l_mutual=line["l_mutual_nh_per_m"] * 1e-9,
        c_ground=line["c_ground_pf_per_m"] * 1e-12,
        c_mutual=line["c_mutual_pf_per_m"] * 1e-12,
        tan_delta=line["tan_delta"],
        dielectric_reference=line["dielectric_reference_ghz"] * 1e9,
        debye_low=line["debye_low_hz"],
        debye_high=line["debye_high_hz"],
        connector_shunt=connector["shunt_pf"] * 1e-12,
        connector_series=connector["series_nh"] * 1e-9,
        segments=int(ladder["segments"]),
        skin_poles=tuple(value * 1e9 for value in ladder["skin_poles_ghz"]),
        dielectric_poles=tuple(value * 1e9 for value in ladder["dielectric_poles_ghz"]),
        fit_band=tuple(value * 1e9 for value in ladder["fit_band_ghz"]),
    )


def skin_impedance(line, frequency):
    """Internal impedance of one conductor per metre, DC part included."""
    frequency = np.asarray(frequency, dtype=float)
    return line.r_dc + line.r_skin * (1 + 1j) * np.sqrt(frequency / SKIN_REFERENCE_HZ)


def debye_shape(line, frequency):
    omega = 2j * math.pi * np.asarray(frequency, dtype=float)
    low, high = 2 * math.pi * line.debye_low, 2 * math.pi * line.debye_high
    return np.log((high + omega) / (low + omega)) / math.log(high / low)


def debye_weights(line):
    """(a, b) with the permittivity ratio a + b * shape equal to 1 - j tan_delta at the reference."""
    shape = complex(debye_shape(line, line.dielectric_reference))
    b = line.tan_delta / -shape.imag
    return 1.0 - b * shape.real, b


def permittivity_ratio(line, frequency):
    """Complex permittivity over its real part at the reference frequency."""
    a, b = debye_weights(line)
    return a + b * debye_shape(line, frequency)


def mode_inductance(line, mode):
    return line.l_self - line.l_mutual if mode == "odd" else line.l_self + line.l_mutual


def mode_capacitance(line, mode):
    return line.c_ground + 2 * line.c_mutual if mode == "odd" else line.c_ground


def mode_constants(line, frequency, mode="odd"):
    """Series impedance and shunt admittance per metre of one conductor in a mode."""
    if mode not in ("odd", "even"):
        raise ValueError(f"mode must be odd or even, not {mode}")
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    s = 2j * math.pi * frequency
    series = skin_impedance(line, frequency) + s * mode_inductance(line, mode)
    shunt = s * mode_capacitance(line, mode) * permittivity_ratio(line, frequency)
    return series, shunt


def series_matrix(impedance):
    one = np.ones_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([0 * one, one], -1)], -2)


def shunt_matrix(admittance):
    one = np.ones_like(admittance)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([admittance, one], -1)], -2)


def line_matrix(series, shunt, length):
    """Chain matrix of a uniform line divided by exp(gamma * length), and gamma * length."""
    gamma = np.sqrt(series * shunt)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    impedance = np.sqrt(series / shunt)
    impedance = np.where(impedance.real < 0, -impedance, impedance)
    decay = np.exp(-2 * gamma * length)
    cosh = (1 + decay) / 2
    sinh = (1 - decay) / 2
    matrix = np.stack([np.stack([cosh, impedance * sinh], -1),
                       np.stack([sinh / impedance, cosh], -1)], -2)
    return matrix, gamma * length


def connector_matrix(line, frequency):
    s = 2j * math.pi * np.maximum(np.asarray(frequency, dtype=float), 1.0)
    shunt = shunt_matrix(s * line.connector_shunt)
    return shunt @ series_matrix(s * line.connector_series) @ shunt


def transmission(matrix, exponent=0.0, reference=REFERENCE_OHMS):
    """S21 between equal terminations of a chain matrix scaled by exp(-exponent)."""
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    return 2 * np.exp(-exponent) / (a + b / reference + c * reference + d)


def differential_transmission(line, frequency):
    """Sdd21 of the channel (100 ohm differential reference, no pads) from the odd mode."""
    series, shunt = mode_constants(line, frequency, "odd")
    half, exponent = line_matrix(series, shunt, line.length / 2)
    chain = half @ connector_matrix(line, frequency) @ half
    return transmission(chain, 2 * exponent)


def insertion_loss_db(transfer):
    return -20 * np.log10(np.abs(transfer))


def trapezoid_spectrum(frequency, width, edge, start, amplitude=1.0):
    """Spectrum of a trapezoid of 50% width and linear edges that starts rising at start."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * math.pi * frequency * centre))


def pulse_response(transfer_function, step, points, width, edge, start, amplitude=1.0):
    """Differential load voltage for a trapezoid from a 50 ohm a side source, by inverse FFT.

    The source voltage is differential and open-circuit, so the matched load sees
    half of Sdd21 times the source spectrum. The record is periodic in points * step.
    """
    frequency = np.fft.rfftfreq(points, step)
    spectrum = trapezoid_spectrum(frequency, width, edge, start, amplitude)
    voltage = np.fft.irfft(spectrum * transfer_function(frequency) / 2, points) / step
    return np.arange(points) * step, voltage

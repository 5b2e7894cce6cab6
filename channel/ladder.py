#!/usr/bin/env python3
"""Write the channel's ladder netlist from the stripline parameters."""
import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares, nnls

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from channel import line as model  # noqa: E402

NETLIST = model.HERE / "channel.sp"
COMMAND = "python3 channel/ladder.py"
FIT_POINTS = 240


@dataclasses.dataclass(frozen=True)
class Branches:
    """Fitted loss networks per metre of one conductor."""
    skin_resistance: tuple
    skin_inductance: tuple
    dielectric_fraction: tuple
    dielectric_time: tuple
    extra_fraction: float
    balance: float


def fit_band(line):
    return np.geomspace(line.fit_band[0], line.fit_band[1], FIT_POINTS)


def weighted_nnls(basis, target, weight):
    weighted = basis * weight[:, None]
    matrix = np.vstack([weighted.real, weighted.imag])
    vector = np.concatenate([(target * weight).real, (target * weight).imag])
    coefficients, _ = nnls(matrix, vector)
    residual = matrix @ coefficients - vector
    return coefficients, residual


def skin_fit(line, poles):
    """Resistances of parallel r-l sections in series, one per pole (Hz)."""
    frequency = fit_band(line)
    s = 2j * math.pi * frequency
    target = model.skin_impedance(line, frequency) - line.r_dc
    basis = np.stack([s / (s + 2 * math.pi * pole) for pole in poles], -1)
    return weighted_nnls(basis, target, np.ones_like(frequency))


def dielectric_fit(line, poles):
    """Permittivity ratio above its Debye floor as a constant and series r-c shunts, one per pole (Hz)."""
    frequency = fit_band(line)
    s = 2j * math.pi * frequency
    _, b = model.debye_weights(line)
    target = b * model.debye_shape(line, frequency)
    basis = np.stack([np.ones_like(s)] + [1 / (1 + s / (2 * math.pi * pole)) for pole in poles], -1)
    return weighted_nnls(basis, target, frequency / line.fit_band[1])


def fit_branches(line):
    """Branch values by least squares with the poles held.

    Both fits weigh their error by its share of the propagation constant, so the
    skin error counts as is and the permittivity error is scaled by frequency.
    """
    skin_poles = 2 * math.pi * np.array(line.skin_poles)
    resistance, _ = skin_fit(line, line.skin_poles)
    dielectric_poles = 2 * math.pi * np.array(line.dielectric_poles)
    fraction, _ = dielectric_fit(line, line.dielectric_poles)
    a, _ = model.debye_weights(line)

    keep_skin = resistance > 0
    keep_dielectric = fraction[1:] > 0
    branches = Branches(
        skin_resistance=tuple(resistance[keep_skin]),
        skin_inductance=tuple(resistance[keep_skin] / skin_poles[keep_skin]),
        dielectric_fraction=tuple(fraction[1:][keep_dielectric]),
        dielectric_time=tuple(1 / dielectric_poles[keep_dielectric]),
        extra_fraction=float(a + fraction[0]),
        balance=0.0,
    )
    return dataclasses.replace(branches, balance=balance(line, branches))


def place_poles(fit, line, count, span, starts=8):
    """Pole frequencies (Hz) that minimise a fit's residual, from several geometric starts."""
    low, high = np.log10(span)
    best = None
    for start in range(starts):
        shift = (start - (starts - 1) / 2) * 0.12
        guess = np.linspace(low, high, count) + shift
        result = least_squares(lambda exponents: fit(line, 10 ** np.sort(exponents))[1], guess,
                               bounds=(low - 1, high + 1.5))
        cost = np.sum(result.fun ** 2)
        if best is None or cost < best[0]:
            best = (cost, np.sort(result.x))
    return [float(f"{pole:.4g}") for pole in 10 ** best[1]]


def balance(line, branches):
    """Share of the line inductance moved from the lossless lines into each lump.

    The skin reactance and the dielectric capacitance above its high-frequency
    value make a lump reflect, and evenly spaced lumps add their reflections up
    near multiples of 1 / (2 * segment delay). With this share of inductance in
    series the lump looks like a short matched line at the reference frequency.
    """
    frequency = np.array([line.dielectric_reference])
    s = 2j * math.pi * frequency
    skin = skin_network(branches, s)
    ratio = permittivity_network(branches, s)
    inductance = model.mode_inductance(line, "odd")
    share = (ratio.real - branches.extra_fraction) / branches.extra_fraction - skin.imag / (s.imag * inductance)
    if not 0 <= share[0] < 0.1:
        raise ValueError(f"lump balance {share[0]:.4f} is outside 0 to 0.1")
    return float(share[0])


def skin_network(branches, s):
    return sum(r * s * l / (r + s * l) for r, l in zip(branches.skin_resistance, branches.skin_inductance))


def permittivity_network(branches, s):
    return branches.extra_fraction + sum(g / (1 + s * tau) for g, tau in
                                         zip(branches.dielectric_fraction, branches.dielectric_time))


def fitted_constants(line, branches, frequency):
    """Odd-mode series impedance and shunt admittance per metre as the ladder builds them."""
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    s = 2j * math.pi * frequency
    series = line.r_dc + skin_network(branches, s) + s * model.mode_inductance(line, "odd")
    shunt = s * model.mode_capacitance(line, "odd") * permittivity_network(branches, s)
    return series, shunt


def modal_lines(line, branches):
    """Impedances of the three lossless lines of a segment and the segment delay."""
    step = line.length / line.segments
    impedance, delay = {}, {}
    for mode in ("odd", "even"):
        inductance = model.mode_inductance(line, mode) * (1 - branches.balance)
        capacitance = model.mode_capacitance(line, mode) * branches.extra_fraction
        impedance[mode] = math.sqrt(inductance / capacitance)
        delay[mode] = step * math.sqrt(inductance * capacitance)
    if abs(delay["odd"] / delay["even"] - 1) > 1e-3:
        raise ValueError(f"odd and even delays differ: {delay['odd']:.4g} s, {delay['even']:.4g} s; "
                         "the three-line segment needs one velocity")
    across = 2 / (1 / impedance["odd"] - 1 / impedance["even"])
    return impedance["even"], across, delay["odd"]


def ladder_transmission(line, branches, frequency):
    """Sdd21 of the generated ladder, computed from its own odd-mode half circuit."""
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    s = 2j * math.pi * frequency
    step = line.length / line.segments
    series, shunt = fitted_constants(line, branches, frequency)
    inductance = model.mode_inductance(line, "odd") * (1 - branches.balance)
    capacitance = model.mode_capacitance(line, "odd") * branches.extra_fraction
    impedance = math.sqrt(inductance / capacitance)
    phase = 2 * math.pi * frequency * step * math.sqrt(inductance * capacitance)
    lossless = np.stack([np.stack([np.cos(phase) + 0j, 1j * impedance * np.sin(phase)], -1),
                         np.stack([1j * np.sin(phase) / impedance, np.cos(phase) + 0j], -1)], -2)
    segment = (model.series_matrix((series - s * inductance) * step)
               @ model.shunt_matrix((shunt - s * capacitance) * step) @ lossless)
    chain = None
    exponent = np.zeros_like(frequency)
    for index in range(line.segments):
        if index == line.segments // 2:
            chain = chain @ model.connector_matrix(line, frequency)
        chain = segment if chain is None else chain @ segment
        scale = np.abs(chain).max(axis=(-1, -2))
        chain = chain / scale[..., None, None]
        exponent = exponent + np.log(scale)
    return model.transmission(chain, exponent)


def value(number):
    return f"{number:.6g}"


def netlist(line, branches, source="channel/stripline.toml"):
    even, across, delay = modal_lines(line, branches)
    step = line.length / line.segments
    half = line.segments // 2
    lines = [
        f"* generated by {COMMAND} from {source}; edit those, not this file",
        f"* coupled stripline {line.length * 1e3:.0f} mm in {line.segments} segments, "
        f"connector after segment {half - 1}",
        "* each segment: dc and skin sections, balance inductor, dielectric shunts,",
        "* then lossless lines from each conductor to ground and across the pair",
        ".subckt channel inp inn outp outn",
    ]
    ground_capacitance = [g * line.c_ground * step for g in branches.dielectric_fraction]
    mutual_capacitance = [g * line.c_mutual * step for g in branches.dielectric_fraction]

    start = {"p": "inp", "n": "inn"}
    for index in range(line.segments):
        if index == half:
            lines.append("* connector")
            for side in "pn":
                node = start[side]
                lines.append(f"cconnector{side}a {node} 0 {value(line.connector_shunt)}")
                lines.append(f"lconnector{side} {node} {side}c {value(line.connector_series)}")
                lines.append(f"cconnector{side}b {side}c 0 {value(line.connector_shunt)}")
                start[side] = f"{side}c"

        lines.append(f"* segment {index}")
        middle = {}
        for side in "pn":
            node = f"{side}{index}r"
            lines.append(f"rdc{side}{index} {start[side]} {node} {value(line.r_dc * step)}")
            for branch, (r, l) in enumerate(zip(branches.skin_resistance, branches.skin_inductance)):
                following = f"{side}{index}s{branch}"
                lines.append(f"rskin{side}{index}_{branch} {node} {following} {value(r * step)}")
                lines.append(f"lskin{side}{index}_{branch} {node} {following} {value(l * step)}")
                node = following
            following = f"{side}{index}m"
            lines.append(f"lbalance{side}{index} {node} {following} {value(branches.balance * line.l_self * step)}")
            node = middle[side] = following
            for branch, (c, tau) in enumerate(zip(ground_capacitance, branches.dielectric_time)):
                inner = f"{side}{index}d{branch}"
                lines.append(f"rdiel{side}{index}_{branch} {node} {inner} {value(tau / c)}")
                lines.append(f"cdiel{side}{index}_{branch} {inner} 0 {value(c)}")
        lines.append(f"kbalance{index} lbalancep{index} lbalancen{index} {value(line.l_mutual / line.l_self)}")
        for branch, (c, tau) in enumerate(zip(mutual_capacitance, branches.dielectric_time)):
            inner = f"m{index}d{branch}"
            lines.append(f"rdielm{index}_{branch} {middle['p']} {inner} {value(tau / c)}")
            lines.append(f"cdielm{index}_{branch} {inner} {middle['n']} {value(c)}")

        last = index == line.segments - 1
        end = {side: (f"out{side}" if last else f"{side}{index + 1}") for side in "pn"}
        # rel=10 keeps the lines from forcing a breakpoint at every input change (a third fewer steps)
        for side in "pn":
            lines.append(f"t{side}{index} {middle[side]} 0 {end[side]} 0 z0={value(even)} "
                         f"td={value(delay)} rel=10")
        lines.append(f"tm{index} {middle['p']} {middle['n']} {end['p']} {end['n']} "
                     f"z0={value(across)} td={value(delay)} rel=10")
        start = end

    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def summary(line, branches):
    loss = model.insertion_loss_db
    line_loss = float(loss(model.differential_transmission(line, np.array([8e9])))[0])
    ladder_loss = float(loss(ladder_transmission(line, branches, np.array([8e9])))[0])
    even, across, delay = modal_lines(line, branches)
    return (f"loss at 8 GHz: line {line_loss:.3f} dB, ladder {ladder_loss:.3f} dB; "
            f"segment delay {delay * 1e12:.2f} ps, even {even:.2f} ohm, across {across:.1f} ohm, "
            f"balance {branches.balance:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=pathlib.Path, default=model.PARAMETERS)
    parser.add_argument("--output", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--place-poles", action="store_true",
                        help="print pole lists for the counts in the parameters and write nothing")
    arguments = parser.parse_args(argv)
    line = model.load(arguments.parameters)
    if arguments.place_poles:
        band = line.fit_band
        print("skin_poles_ghz =", [pole / 1e9 for pole in
                                   place_poles(skin_fit, line, len(line.skin_poles), (band[0] / 2, band[1] * 4))])
        print("dielectric_poles_ghz =", [pole / 1e9 for pole in
                                         place_poles(dielectric_fit, line, len(line.dielectric_poles), (band[0] * 4, band[1] * 2))])
        return 0
    branches = fit_branches(line)
    source = arguments.parameters.resolve()
    if source.is_relative_to(model.HERE.parent):
        source = source.relative_to(model.HERE.parent)
    arguments.output.write_text(netlist(line, branches, source))
    print(summary(line, branches))
    return 0


if __name__ == "__main__":
    sys.exit(main())

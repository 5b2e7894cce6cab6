"""Noise, offset and power-up figures of the data path that the statistical model takes from the corner."""
import math
import os
import pathlib
import re
import sys
import time as clock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import ffe, lane, logic, ngspice, slicer  # noqa: E402
from benches import pi as interpolator  # noqa: E402

# noise band at s
NOISE_LOW = 1e3
NOISE_HIGH = 100e9
NOISE_SWEEP = "dec 20 1k 100g"
# every other point of NOISE_SWEEP moved each clock stage's integrated noise by at most 0.12% at tt
CLOCK_NOISE_SWEEP = "dec 10 1k 100g"
PAIR_SWEEP = "dec 20 1k 2t"

# instances of the front end, numbers dropped, and the part of the budget each belongs to; an
# instance that is not listed counts as other
PARTS = {
    "line": ("rtxp", "rtxn", "xchannel"),
    "input": ("xterm", "xinbuf"),
    "bias": ("xbias", "rbias"),
    "delay": ("xdelay",),
    "combiner": ("xcombiner",),
    "gain": ("xgain",),
    "comparators": ("xiso", "xdac"),
}
# clocked comparators: the slicers' own noise is the clocked estimate, and the static operating
# point of a StrongARM in .noise is neither sampling nor precharging, so what they put on s is
# left out
STATIC = ("xslicer", "xhi", "xlo", "xsx")
CHAIN_BLOCKS = {"channel", "inbuf", "delay_line", "combiner", "gain", "slicer"}

# noise sources of a device as ngspice names them after the device
COMPONENTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal",
              "flicker", "shot")

# clocked slicer
SLICER_INPUT = 0.020
SLICER_PERIOD = 125e-12
SLICER_EDGE = 10e-12
SLICER_FIRST = 100e-12
PAIR_DEVICES = ("Ntail", "Nboost", "Ninp", "Ninn")

# slicer offset servo: the input moves against every decision, by a step that shrinks. Against 44
# cycles at a 1 ps limit, this schedule at 2 ps moved no trip point by more than 0.05 mV at tt and
# 0.09 mV at ff, in under 40% of the CPU time; at 3 ps ff moved by 0.24 mV.
SERVO_STEPS = ((8, 3e-3), (6, 0.75e-3), (14, 0.125e-3))
SERVO_AVERAGED = 8
SERVO_CAPACITANCE = 1e-12
SERVO_LIMIT = 2e-12
# the control copy carries +5 mV and -5 mV on its input pair, so its trip point lies 10 mV out
CONTROL_PAIR = 0.005
CONTROL_TOLERANCE = 0.0015

# power-up
BIAS_START = 10e-9
BIAS_EDGE = 100e-12
SETTLE_TOLERANCE = 1e-3
# the data-path offset loop's 80 us filter bounds the run, which ends with the first window over
# which every loop stayed within a quarter of its band
POWERUP_STOP = 150e-6
POWERUP_WINDOW = 10e-6
QUIET_TOLERANCE = SETTLE_TOLERANCE / 4
# at tt a 50 ns limit moved every loop's settling time by at most 0.05 us against 20 ns, in a
# quarter of the time
POWERUP_STEP = 50e-9
# the combiner's load swings over in a few ns while the bias comes up, and BSIM-CMG loses the step
# there at a 1 ns limit. Breakpoints every 50 ps and a pacing sine each failed at some codes, so the
# run is split: the turn-on at a 100 ps limit, then windows from its last state at POWERUP_STEP.
TURN_ON = 100e-9
# 100 ps left every node within 0.04 mV of a 50 ps run at tt, in half the time; 50 ps stays as
# the fall-back where the step vanishes
TURN_ON_STEPS = (100e-12, 50e-12)
TURN_ON_SAMPLE = 1e-9
# mismatch of the power-up deck, so that the offset loops have an offset to take out
POWERUP_SEED = ffe.SEEDS[0]
# nets as the flattened deck names them (xdelay_xservo1_aux_gp for xdelay.xservo1.aux_gp)
LOOPS = {
    "data-path offset loop at s": "v(sp) - v(sn)",
    "data-path loop filter": "v(xgain_fp) - v(xgain_fn)",
    "section 1 offset loop at x1": "v(x1p) - v(x1n)",
    "section 2 offset loop at x2": "v(x2p) - v(x2n)",
    "section 3 offset loop at x3": "v(x3p) - v(x3n)",
    "section 1 offset filter": "v(xdelay_xservo1_aux_gp) - v(xdelay_xservo1_aux_gn)",
    "section 2 offset filter": "v(xdelay_xservo2_aux_gp) - v(xdelay_xservo2_aux_gn)",
    "section 3 offset filter": "v(xdelay_xservo3_aux_gp) - v(xdelay_xservo3_aux_gn)",
}


class BudgetError(RuntimeError):
    pass


# ngspice raw files

def read_raw(path):
    """Vector names and values of an ascii raw file with one real plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("No. Variables", "No. Points", "Flags"):
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (KeyError, ValueError) as error:
        raise BudgetError(f"{path}: not an ascii raw file ({error})") from error
    if "complex" in fields.get("Flags", ""):
        raise BudgetError(f"{path}: complex values where real ones were expected")
    names = []
    for line in lines[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise BudgetError(f"{path}: unreadable variable line: {line}")
        names.append(words[1])
    words = " ".join(lines[values + 1:]).split()
    if len(words) != points * (count + 1):
        raise BudgetError(f"{path}: {len(words)} values where {points * (count + 1)} were expected")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise BudgetError(f"{path}: a value is not a number ({error})") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BudgetError(f"{path}: the point indices are out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: holds a value that is not finite")
    return names, data


# spectra

def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape or frequency.size < 2:
        raise BudgetError("a spectrum needs matching frequency and density vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BudgetError("a spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BudgetError("frequencies must be positive and strictly increasing")
    if np.any(density < 0):
        raise BudgetError("a noise density is negative")
    return frequency, density


def integrated_rms(frequency, density, low, high):
    """rms of a noise density (V/sqrt(Hz)) over low to high.

    Between points the power density is taken as a power law, which is exact for white and
    1/f segments on a logarithmic sweep."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise BudgetError(f"the band {low:.3g} to {high:.3g} Hz is not inside the sweep "
                          f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    total = 0.0
    for f0, f1, p0, p1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        if p0 <= 1e-290 or p1 <= 1e-290:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def windowed_rms(frequency, density, window):
    """rms of a noise density seen through a rectangular integration window of the given length.

    The power density is weighted by sinc^2(f * window), whose integral is 1 / (2 * window),
    on a linear grid fine enough for its lobes. The sweep must reach 20 lobes, beyond which a white
    density would add under 0.6 % of its power."""
    frequency, density = _spectrum(frequency, density)
    if not window > 0:
        raise BudgetError("the integration window must be positive")
    if frequency[-1] * window < 20:
        raise BudgetError(f"the sweep stops at {frequency[-1]:.3g} Hz, short of 20 lobes of a "
                          f"{window:.3g} s window")
    low = frequency[0]
    fine = np.linspace(low, frequency[-1], 200 * int(math.ceil(frequency[-1] * window)) + 1)
    power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    weighted = power * np.sinc(fine * window) ** 2
    below = low * float(power[0])
    return math.sqrt(below + float(np.trapezoid(weighted, fine)))


# noise tables

def noise_components(names, data):
    """The frequency and every device's noise sources: device -> list of column indices.

    ngspice 45 prints per-device totals of the OSDI devices that are far off the sum of their
    own sources, so only the sources are read and a device's noise is their root-sum-square."""
    if not names or names[0] != "frequency":
        raise BudgetError("the noise table does not start with frequency")
    pattern = re.compile(r"^onoise_(.+)_(" + "|".join(COMPONENTS) + r")$")
    devices = {}
    totals = set()
    for index, name in enumerate(names[1:], start=1):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        match = pattern.match(name)
        if match:
            devices.setdefault(match.group(1), []).append(index)
        else:
            totals.add(name[len("onoise_"):])
    missing = sorted(device for device in totals if device not in devices)
    if missing:
        raise BudgetError(f"devices with noise but no sources in the table: {', '.join(missing[:5])}")
    if not devices:
        raise BudgetError("the noise table holds no device noise")
    return data[:, 0], devices


def instance(device):
    """The top-level instance a device belongs to (n.xgain.nip -> xgain, rtxp -> rtxp)."""
    words = device.lower().split(".")
    return words[1] if len(words) > 2 else words[-1]


def part_of(device):
    name = re.sub(r"\d+$", "", instance(device))
    for part, instances in PARTS.items():
        if name in instances:
            return part
    if name in STATIC:
        return None
    return "other"


def part_densities(names, data):
    """Output noise density of each part of the front end, V/sqrt(Hz) per frequency."""
    frequency, devices = noise_components(names, data)
    power = {}
    for device, columns in devices.items():
        part = part_of(device)
        if part is None:
            continue
        power[part] = power.get(part, 0.0) + np.sum(data[:, columns] ** 2, axis=1)
    return frequency, {part: np.sqrt(value) for part, value in power.items()}


def root_sum_square(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise BudgetError("a root-sum-square needs finite, non-negative values")
    return math.sqrt(sum(value * value for value in values))


# slicer integration time

def integration_time(time, clock_wave, setb, rstb, vdd):
    """Shortest time from a rising clock crossing of vdd / 2 to the first of setb and rstb falling
    through vdd / 2, over every clock edge that such a fall follows while the clock is high."""
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (clock_wave, setb, rstb)]
    if time.ndim != 1 or time.size < 2 or any(wave.shape != time.shape for wave in waves):
        raise BudgetError("the slicer waveforms must be equal rows of two points or more")
    if not all(np.all(np.isfinite(wave)) for wave in [time, *waves]):
        raise BudgetError("the slicer waveforms hold a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BudgetError("time is not strictly increasing")
    level = vdd / 2
    edges = slicer.crossings(time, waves[0], level, time[0], time[-1], +1)
    if edges.size == 0:
        raise BudgetError("the clock never rises through half the supply")
    lows = slicer.crossings(time, waves[0], level, time[0], time[-1], -1)
    found = []
    for edge in edges:
        later = lows[lows > edge]
        stop = later[0] if later.size else time[-1]
        falls = [slicer.crossings(time, wave, level, edge, stop, -1) for wave in waves[1:]]
        first = [fall[0] for fall in falls if fall.size]
        if first:
            found.append(min(first) - edge)
    if not found:
        raise BudgetError("neither setb nor rstb falls through half the supply after a clock edge")
    return min(found)


# deck pieces

def cell_text():
    path = ngspice.cells().split(maxsplit=1)[1].strip()
    return pathlib.Path(path).read_text()


def rail_clock(first, cycles, vdd):
    """Rail-to-rail clock of SLICER_PERIOD, rising through half the supply at first + k * period."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = first + cycle * SLICER_PERIOD - SLICER_EDGE / 2
        fall = rise + SLICER_PERIOD / 2
        points += [(rise, 0.0), (rise + SLICER_EDGE, vdd), (fall, vdd), (fall + SLICER_EDGE, 0.0)]
    return points


def chain_noise(section, tap_codes, vdd, folder):
    """Output noise spectra of the front end at s, per part, and the common mode of s."""
    deck = ("* front end noise at s\n" + lane.library(CHAIN_BLOCKS)
            + lane.front_end(tap_codes, section, vdd, ac=True)
            + ".options klu=0\n.control\nop\nlet s_common = (v(sp) + v(sn)) / 2\nprint s_common\n"
            + f"noise v(sp,sn) vtxp {NOISE_SWEEP} 1\nsetplot noise1\nset filetype=ascii\n"
            + "write chain_noise.raw\nsetplot noise2\nprint onoise_total\n.endc\n.end\n")
    log = ngspice.run(deck, folder, "chain_noise")
    if "Using SPARSE" not in log:
        raise BudgetError("the noise run did not use the sparse solver")
    found = ngspice.measures(log)
    for name in ("s_common", "onoise_total"):
        if name not in found:
            raise BudgetError(f"{name} was not printed by the noise run")
    names, data = read_raw(folder / "chain_noise.raw")
    frequency, parts = part_densities(names, data)
    if "onoise_spectrum" not in names:
        raise BudgetError("the noise table has no onoise_spectrum")
    return frequency, parts, data[:, names.index("onoise_spectrum")], found


def pair_noise(common_mode, vdd, folder):
    """Input-referred noise density of the slicer's input pair and tail at the start of evaluation:
    clock high, drains still at the precharge level."""
    lines = slicer.subckt_lines(cell_text(), "slicer")
    kept = {line.split()[0]: line for line in lines[1:-1] if line.split()[0] in PAIR_DEVICES}
    if sorted(kept) != sorted(PAIR_DEVICES):
        raise BudgetError(f"the slicer lacks {', '.join(sorted(set(PAIR_DEVICES) - set(kept)))}")
    pins = "dp dn inp inn tail clk clkd vss"
    for line in kept.values():
        for node in line.split()[1:5]:
            if node not in pins.split():
                raise BudgetError(f"the input pair reaches a node the noise deck does not drive: {line}")
    deck = ("* slicer input pair at the start of evaluation\n" + ngspice.header()
            + f".subckt slicer_pair {pins}\n" + "\n".join(kept.values()) + "\n.ends\n"
            + f"vdd vdd 0 {vdd}\nvcm cm 0 {common_mode}\n"
            + "vip inp cm dc 0 ac 0.5\nvin cm inn dc 0 ac 0.5\n"
            + "vdp vdd dp 0\nvdn vdd dn 0\nhp outp 0 vdp 1\nhn outn 0 vdn 1\n"
            + "xpair dp dn inp inn tail vdd vdd 0 slicer_pair\n"
            + f".options klu=0\n.control\nnoise v(outp,outn) vip {PAIR_SWEEP}\nsetplot noise1\nset filetype=ascii\n"
            + "write pair_noise.raw\n.endc\n.end\n")
    log = ngspice.run(deck, folder, "pair_noise")
    if "Using SPARSE" not in log:
        raise BudgetError("the slicer noise run did not use the sparse solver")
    names, data = read_raw(folder / "pair_noise.raw")
    if names[:1] != ["frequency"] or "inoise_spectrum" not in names:
        raise BudgetError("the slicer noise table lacks frequency or inoise_spectrum")
    return data[:, 0], data[:, names.index("inoise_spectrum")]


def slicer_window(common_mode, vdd, folder):
    """Integration time of the slicer on a SLICER_INPUT step of either sign."""
    signs = (1, -1, 1, -1)
    clock_points = rail_clock(SLICER_FIRST, len(signs), vdd)
    inputs = [(0.0, signs[0] * SLICER_INPUT)]
    for cycle in range(1, len(signs)):
        change = SLICER_FIRST + (cycle - 0.5) * SLICER_PERIOD
        inputs += [(change, signs[cycle - 1] * SLICER_INPUT), (change + SLICER_EDGE, signs[cycle] * SLICER_INPUT)]
    stop = SLICER_FIRST + len(signs) * SLICER_PERIOD
    deck = ("* slicer integration time\n" + ngspice.header() + ngspice.cells() + f"vdd vdd 0 {vdd}\n"
            + lane.pwl("vclk", "clks", "0", clock_points) + f"rclk clks clk {slicer.CLOCK_OHMS}\n"
            + lane.pwl("vinp", "inp", "0", [(t, common_mode + v / 2) for t, v in inputs])
            + lane.pwl("vinn", "inn", "0", [(t, common_mode - v / 2) for t, v in inputs])
            + "xslicer inp inn clk outp outn vdd 0 slicer\n"
            + "".join(f"cw_{net} {net} 0 {{wire_c}}\n" for net in ("inp", "inn", "clk", "outp", "outn"))
            + f".control\ntran 0.25p {stop * 1e12:.3f}p 0 0.5p\n"
            + "wrdata window.txt v(clk) v(xslicer.setb) v(xslicer.rstb)\n.endc\n.end\n")
    ngspice.run(deck, folder, "window")
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "window.txt", 3))
    if time[-1] < stop * 0.999:
        raise BudgetError(f"the slicer transient stopped at {time[-1]:.3e} s")
    return integration_time(time, columns[:, 0], columns[:, 1], columns[:, 2], vdd)


def s_common_mode(section, tap_codes, vdd, folder):
    deck = ("* common mode of s\n" + lane.library(CHAIN_BLOCKS) + lane.front_end(tap_codes, section, vdd)
            + ".control\nop\nlet s_common = (v(sp) + v(sn)) / 2\nprint s_common\n.endc\n.end\n")
    found = ngspice.measures(ngspice.run(deck, folder, "s_common"))
    if "s_common" not in found:
        raise BudgetError("the common mode of s was not printed")
    return found["s_common"]


# figures

def noise(section, tap_codes, vdd):
    """rms noise at s (differential), in volts, per part and in total.

    The linear parts come from one .noise run of the front end, transmitter and channel included,
    from which every device's noise sources at s are summed per instance and integrated from
    NOISE_LOW to NOISE_HIGH. The transmitter's source resistors and the channel are the line,
    the termination and the input buffer are the input, the bias cell with the bench's bias
    resistor is the bias, and the isolation stages and the modulus DAC are the comparators. The
    clocked comparators (slicers, modulus and tap-sign) are left out of these parts but not out
    of chain_total, which is the whole spectrum at s.

    The slicer is clocked, so its own part is an estimate. Its input pair and tail, taken from
    the netlist, are held at the start of evaluation (clock high, drains at the supply, inputs at
    the common mode of s) for a .noise run whose output is the pair's differential drain current.
    The input-referred density is then seen through a rectangular window as long as the slicer's
    integration time, from its clock crossing until setb or rstb falls through half the supply on
    a 20 mV input, the shortest over four decisions. A window of length T passes a white density
    over a bandwidth of 1 / (2 T)."""
    folder = ngspice.workdir("budget_noise")
    frequency, parts, spectrum, found = chain_noise(section, tap_codes, vdd, folder)
    figures = {part: integrated_rms(frequency, density, NOISE_LOW, NOISE_HIGH) for part, density in parts.items()}
    pair_frequency, pair_density = pair_noise(found["s_common"], vdd, folder)
    window = slicer_window(found["s_common"], vdd, folder)
    figures["slicer"] = windowed_rms(pair_frequency, pair_density, window)
    total = root_sum_square(figures.values())
    chain_total = integrated_rms(frequency, spectrum, NOISE_LOW, NOISE_HIGH)
    # ngspice integrates the same spectrum over the same sweep in its own way
    if abs(chain_total - found["onoise_total"]) > 0.02 * found["onoise_total"]:
        raise BudgetError(f"the spectrum integrates to {chain_total * 1e3:.3f} mV where ngspice found "
                          f"{found['onoise_total'] * 1e3:.3f} mV")
    figures.update({"total": total, "band_low": NOISE_LOW, "band_high": NOISE_HIGH, "slicer_window": window,
                    "s_common": found["s_common"], "chain_total": chain_total})
    return figures


# clock path from cki to dck_p, stage by stage: the stage's output (a net or a pair), its devices
# and the wave whose crossing slew converts its noise to time
CLOCK_STAGES = (
    ("clock receiver", ("xclocking.xstrobed.ip", "xclocking.xstrobed.in"), r"\.xrxi\.", "ip_in"),
    ("interpolator", ("xclocking.pid_p", "xclocking.pid_n"), r"\.xpid\.", "pid"),
    ("cml2cmos input", ("xclocking.xstrobed.xcmd.bp",), r"\.xcmd\.(?:nfirstp[pn]|rfbp)$", "bp"),
    ("cml2cmos second", ("xclocking.xstrobed.xcmd.cp",), r"\.xcmd\.(?:nsecondp[pn]|ncrossn[pn])$", "cp"),
    ("cml2cmos third", ("xclocking.xstrobed.xcmd.dp",), r"\.xcmd\.nthirdp[pn]$", "dp"),
    ("cml2cmos driver", ("xclocking.xstrobed.dclk_p",), r"\.xcmd\.ndrivep[pn]$", "dclk"),
    ("clock gate", ("xclocking.xstrobed.xgdp.gate_b",), r"\.xgdp\.n(?:pck|pen|nck|nen)$", "gate"),
    ("gate driver", ("dck_p",), r"\.xgdp\.nout[pn]$", "dck"),
)
# the slews are taken at dck_p's first rise in the last period; at tt the later stages' slews
# had settled from its fourth rise on
CLOCK_PERIODS = 6
CLOCK_NETS = ("dck_p", "dck_n", "eck_p", "eck_n")
CONVERTERS = ("xcmd", "xcme")
TIE_OHMS = 1.0
HOLD_OHMS = 1.0
BALANCE_TOLERANCE = 1e-3
# inner nodes of a slicer that the start guesses, all but the floating tail, as levels with its clock low (reset)
SLICER_RESET = {"setb": True, "rstb": True, "dp": True, "dn": True, "clkm": True, "clkd": False,
                "set": False, "rst": False}


def clock_expression(nets):
    return f"v({nets[0]}) - v({nets[1]})" if len(nets) == 2 else f"v({nets[0]})"


def crossing_slew(time, wave, level, before):
    """Time and slope magnitude of the wave's last crossing of level at or before a given time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape or time.size < 2:
        raise BudgetError("a clock wave needs matching time and value rows of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BudgetError("a clock wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BudgetError("time is not strictly increasing")
    found = slicer.crossings(time, wave, level, time[0], before)
    if found.size == 0:
        raise BudgetError(f"the wave does not cross {level:.4g} before {before:.4g} s")
    index = int(np.searchsorted(time, found[-1])) - 1
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return float(found[-1]), abs(float(slope))


def jitter_sum(noises, slews):
    """Root-sum-square of each stage's noise over its own slew, in seconds."""
    if set(noises) != set(slews) or not noises:
        raise BudgetError("every stage needs a noise and a slew")
    for name in noises:
        if not (math.isfinite(slews[name]) and slews[name] > 0):
            raise BudgetError(f"{name}: slew {slews[name]} is not a positive number")
    return root_sum_square([noises[name] / slews[name] for name in noises])


def clock_instances(held=False, loaded=True):
    """Instance lines of the clocking block, the deserialiser and, with held and loaded, the slicers
    on the clock nets."""
    ports = ["cki_p", "cki_n", "ckq_p", "ckq_n", *lane.PI_LINES, *CLOCK_NETS, "vbn", "vdd", "0"]
    clocks = "held_p held_n held_p held_n" if held else " ".join(CLOCK_NETS)
    lines = ["xclocking " + " ".join(ports) + " clocking",
             f"xdeser sp sn {clocks} " + " ".join(lane.OUTPUTS) + " vdd 0 deser"]
    if held and loaded:
        lines += [f"xload_{net} sp sn {net} load_{net}p load_{net}n vdd 0 slicer" for net in CLOCK_NETS]
    return lines


def clock_body(vdd, folder, clocks, held=False, loaded=True):
    """The clocking block in the lane's load, data interpolator at code 0, driven by clocks.

    With held, the deserialiser runs on clocks held at a complementary state and each clock net
    drives one slicer instead, because with the clocks at mid-rail the deserialiser's latches and
    dividers leave ngspice no operating point. Without loaded, the clock nets drive no slicer."""
    lines = lane.interpolator_lines(0, lane.cdr.edge_code(0))
    clocking, deser, *slicers = clock_instances(held, loaded)
    deser += "\n"
    if held:
        deser += f"vheld_p held_p 0 {vdd}\nvheld_n held_n 0 0\n" + "".join(line + "\n" for line in slicers)
    return (lane.library({"clocking", "deser"}) + lane.inverter(folder) + clocks
            + lane.bias_deck() + f"vdd vdd 0 {vdd}\n" + lane.drivers(lines, vdd)
            + "xbias ibias vbn vcm_in vdd 0 bias\n"
            + "vsp sp_source 0 dc 0.57\nvsn sn_source 0 dc 0.53\nrsp sp_source sp 300\nrsn sn_source sn 300\n"
            + clocking + "\n"
            + deser
            + lane.loads(lane.OUTPUTS) + lane.wires(["vbn", "vcm_in", "sp", "sn", "dck_p", "dck_n", "eck_p", "eck_n"]))


def static_clocks():
    """cki at its crossing and ckq low, as at an upward crossing of cki."""
    middle = (lane.CLOCK_LOW + lane.CLOCK_HIGH) / 2
    levels = {"cki_p": middle, "cki_n": middle, "ckq_p": lane.CLOCK_LOW, "ckq_n": lane.CLOCK_HIGH}
    # the ac value only names an input for .noise
    return "".join(f"v{name} {name}_s 0 dc {level} ac {1 if name == 'cki_p' else 0}\n"
                   f"r{name} {name}_s {name} {lane.SOURCE}\n" for name, level in levels.items())


def node_voltages(path):
    """Every circuit node's voltage in an operating point written as an ascii raw file, by node name.

    Internal device nodes (those with #) and branch currents are left out."""
    names, data = read_raw(path)
    if data.shape[0] != 1:
        raise BudgetError(f"{path}: {data.shape[0]} points where one operating point was expected")
    found = {name[2:-1]: float(value) for name, value in zip(names, data[0]) if re.fullmatch(r"v\([\w.]+\)", name)}
    if not found:
        raise BudgetError(f"{path}: no node voltages")
    return found


def node_sets(path, skip=()):
    """.nodeset lines for every circuit node of an operating point (see node_voltages), except the
    nodes in skip."""
    return "".join(f".nodeset v({node})={value:.9e}\n" for node, value in node_voltages(path).items()
                   if node not in skip)


def clock_levels(path):
    """Voltage of each clock net in an operating point."""
    found = node_voltages(path)
    missing = [net for net in CLOCK_NETS if net not in found]
    if missing:
        raise BudgetError(f"{path}: no level for {', '.join(missing)}")
    return {net: found[net] for net in CLOCK_NETS}


def crossing_start(vdd, clocks, loaded=True):
    """Start of the held deck at the crossing: each converter's pair tied at its balance, and every
    latch, divider and slicer held at a defined level through HOLD_OHMS, for .op, which ignores .ic.

    clocks gives the voltage of each clock net. With loaded, the clock nets are held there too,
    and the slicers on them start as their clock's level gives, with nodesets on their inner
    nodes (slicer_guesses). Each converter must stay balanced, because its noise is measured
    there, at its crossing, so its cross-coupled outputs are tied rather than started in one
    state."""
    missing = [net for net in CLOCK_NETS if not math.isfinite(clocks.get(net, math.nan))]
    if missing:
        raise BudgetError(f"no level for {', '.join(missing)}")
    circuits = {}
    for name in ("clocking", "deser"):
        circuits.update(lane.subcircuits(ngspice.ROOT / "build" / "lane" / f"{name}.sp"))
    levels = {"0": False, "vdd": True, "held_p": True, "held_n": False, **lane.SLICER_INPUT,
              **{net: bool(level > vdd / 2) for net, level in clocks.items()},
              **{f"xclocking.xstrobed.{name}.cp": lane.TIED for name in CONVERTERS}}
    ties = "".join(f"rtie_{name} xclocking.xstrobed.{name}.cp xclocking.xstrobed.{name}.cn {TIE_OHMS:g}\n"
                   for name in CONVERTERS)
    starts = "".join(lane.latch_start(line, vdd, levels, circuits) for line in clock_instances(True, loaded))
    if not loaded:
        return ties + holds(starts)
    starts += ".ic " + " ".join(f"v({net})={clocks[net]:.6f}" for net in CLOCK_NETS) + "\n"
    held = holds(starts)
    return ties + held + slicer_guesses(clocks, vdd, held_nodes(held))


def slicer_guesses(clocks, vdd, held):
    """.nodeset lines for the inner nodes of the slicers on the clock nets, at the phase each
    clock's level gives, leaving out the nodes in held.

    At ff, -10 C and the passives at 1.15 the held start found no operating point while these
    nodes began at 0 V (gmin and source stepping failed on values that were not numbers)."""
    decision = lane.SLICER_INPUT["sp"] > lane.SLICER_INPUT["sn"]
    decided = {"setb": not decision, "rstb": decision, "dp": False, "dn": False, "clkm": False, "clkd": True,
               "set": decision, "rst": not decision}
    lines = []
    for net in CLOCK_NETS:
        for node, level in (decided if clocks[net] > vdd / 2 else SLICER_RESET).items():
            if f"xload_{net}.{node}" not in held:
                lines.append(f".nodeset v(xload_{net}.{node})={vdd if level else 0.0:.4f}\n")
    return "".join(lines)


def holds(starts):
    """A hold on every node of .ic lines at its level: HOLD_OHMS to ground, fed the level's current,
    so that the holds add no node."""
    levels = []
    for line in starts.splitlines():
        words = line.split()
        if words[:1] != [".ic"]:
            raise BudgetError(f"not an .ic line: {line}")
        for word in words[1:]:
            match = re.fullmatch(r"v\(([^)\s]+)\)=(\S+)", word)
            try:
                levels.append((match.group(1), float(match.group(2))))
            except (AttributeError, ValueError) as error:
                raise BudgetError(f"unreadable start level {word}") from error
    if not levels or len({node for node, _ in levels}) != len(levels):
        raise BudgetError("the start levels are empty or name a node twice")
    return "".join(f"ihold{index} 0 {node} {level / HOLD_OHMS:.6g}\nrhold{index} {node} 0 {HOLD_OHMS:g}\n"
                   for index, (node, level) in enumerate(levels))


def held_nodes(start):
    """The nodes that a start's holds drive."""
    return {line.split()[1] for line in start.splitlines() if line.startswith("rhold")}


def check_held(start, path):
    """Fail when a hold drives a node that the operating point in path, of the deck without the
    holds, does not have: ngspice would have made it a new node that holds nothing."""
    absent = sorted(held_nodes(start) - set(node_voltages(path)))
    if absent:
        raise BudgetError(f"the start holds nodes the deck does not have: {', '.join(absent[:5])}")


def balance_check(found):
    """Fail when a converter's pair has left its balance at the crossing."""
    for name in CONVERTERS:
        label = f"{name}_balance"
        if label not in found:
            raise BudgetError(f"{name}: its pair's balance was not printed at the crossing")
        if abs(found[label]) > BALANCE_TOLERANCE:
            raise BudgetError(f"{name}: its pair sits {found[label] * 1e3:.1f} mV off balance at the crossing, "
                              "so the converter holds a state")


def clock_jitter(vdd):
    """Random jitter that the data clock path adds at dck_p's rising edge, in seconds rms.

    Each stage from the clock receiver to the gate that drives the slicers is taken alone: its
    own devices' noise at its own output, from .noise at the operating point where cki sits at
    its crossing and ckq is low, integrated from NOISE_LOW to NOISE_HIGH, over the slew of that
    output at its crossing just ahead of dck_p's first rise in the last of CLOCK_PERIODS, from a
    transient with noiseless clocks. The stages' jitters add in root-sum-square, as if each passed
    its edge on unchanged. The bench's own clock sources are left out. In the noise runs each
    clock net drives one slicer in place of the deserialiser, which is lighter, so the last
    stage's noise comes out high rather than low."""
    folder = ngspice.workdir("budget_clock")
    body = clock_body(vdd, folder, static_clocks(), held=True)

    # Cold, no .op was found, and nodesets on the latches, dividers and slicers were not enough.
    # The operating point is therefore built up in steps: a held start without the slicers on the
    # clock nets, because the gates that drive them have a high gain at the crossing and rest
    # near either rail; then the whole deck held, with those slicers started at the level of
    # their clock; then .op from that start.
    store = ".control\nop\nset filetype=ascii\nwrite {}.raw\n.endc\n.end\n"
    unloaded = dict.fromkeys(CLOCK_NETS, 0.0)  # read only by the strobe latch, which starts on its input
    chain = crossing_start(vdd, unloaded, loaded=False)
    deck = ("* clock path at the crossing, held start without the clock nets' slicers\n"
            + clock_body(vdd, folder, static_clocks(), held=True, loaded=False) + chain + store.format("chain"))
    interpolator.check_start(ngspice.run(deck, folder, "chain"))
    start = crossing_start(vdd, clock_levels(folder / "chain.raw"))
    deck = ("* clock path at the crossing, held start\n" + body
            + node_sets(folder / "chain.raw", skip=held_nodes(start)) + start + store.format("start"))
    interpolator.check_start(ngspice.run(deck, folder, "start"))

    # The ties and holds are gone here, and the run fails unless each pair found its balance
    # again, so the noise is taken with cki at its crossing, ckq low and every stage at its own
    # crossing level.
    probes = "".join(f"let stage{index} = {clock_expression(nets)}\n"
                     for index, (_, nets, _, _) in enumerate(CLOCK_STAGES))
    balances = "".join(f"let {name}_balance = v(xclocking.xstrobed.{name}.cp) - v(xclocking.xstrobed.{name}.cn)\n"
                       for name in CONVERTERS)
    # crossing.raw is written before the lets, which it would otherwise carry as nodes
    deck = ("* clock path at the crossing\n" + body + node_sets(folder / "start.raw")
            + ".control\nop\nset filetype=ascii\nwrite crossing.raw\n" + probes + balances
            + "print " + " ".join(f"stage{index}" for index in range(len(CLOCK_STAGES)))
            + " " + " ".join(f"{name}_balance" for name in CONVERTERS) + "\n.endc\n.end\n")
    log = ngspice.run(deck, folder, "crossing")
    interpolator.check_start(log)
    found = ngspice.measures(log)
    balance_check(found)
    check_held(chain + start, folder / "crossing.raw")
    levels = []
    for index, (name, nets, _, _) in enumerate(CLOCK_STAGES):
        if f"stage{index}" not in found:
            raise BudgetError(f"{name}: its output was not printed at the crossing")
        levels.append(found[f"stage{index}"])

    # Each noise analysis finds its operating point afresh, through gmin stepping, so one run
    # takes every stage from nodesets at the crossing's own solution.
    analyses = ""
    for index, (name, nets, _, label) in enumerate(CLOCK_STAGES):
        analyses += (f"noise v({','.join(nets)}) vcki_p {CLOCK_NOISE_SWEEP} 1\n"
                     f"setplot noise{2 * index + 1}\nwrite noise_{label}.raw\n")
    deck = ("* clock path noise, stage by stage\n" + body + node_sets(folder / "crossing.raw")
            + ".options klu=0\n.control\nset filetype=ascii\n" + analyses + ".endc\n.end\n")
    interpolator.check_start(ngspice.run(deck, folder, "noise"))
    noises = {}
    for name, _, pattern, label in CLOCK_STAGES:
        names, data = read_raw(folder / f"noise_{label}.raw")
        frequency, devices = noise_components(names, data)
        chosen = [columns for device, columns in devices.items() if re.search(pattern, device)]
        if not chosen:
            raise BudgetError(f"{name}: no device of the stage in the noise table")
        density = np.sqrt(sum(np.sum(data[:, columns] ** 2, axis=1) for columns in chosen))
        noises[name] = integrated_rms(frequency, density, NOISE_LOW, NOISE_HIGH)

    stop = CLOCK_PERIODS * lane.PERIOD
    # the clock load deck's start: with dck_p held high and nothing setting the converters, this
    # transient found no operating point at ss and -10 C
    body = clock_body(vdd, folder, lane.clocks_deck(stop, 0.0)) + lane.clock_load_start(clock_instances(), vdd)
    used = lane.transient(lambda tran: body + ".control\n" + tran + probes + "wrdata clock.txt "
                          + " ".join(f"stage{index}" for index in range(len(CLOCK_STAGES))) + "\n.endc\n.end\n",
                          stop, folder, "clock")
    interpolator.check_start((folder / "clock.log").read_text(errors="replace"))
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "clock.txt", len(CLOCK_STAGES)))
    if time[-1] < used * 0.999:
        raise BudgetError(f"the clock transient stopped at {time[-1]:.3e} s")
    edges = slicer.crossings(time, columns[:, -1], vdd / 2, stop - lane.PERIOD, stop, +1)
    if edges.size == 0:
        raise BudgetError("dck_p does not rise in the last period of the clock transient")
    slews = {}
    for index, (name, _, _, _) in enumerate(CLOCK_STAGES):
        _, slews[name] = crossing_slew(time, columns[:, index], levels[index], edges[0] + 1e-15)
    figures = {name: noises[name] / slews[name] for name in noises}
    figures["total"] = jitter_sum(noises, slews)
    return figures


def seed_sigma(values):
    """Sigma of per-seed offsets, as the rms about zero: an offset's mean is zero by symmetry, so
    with few seeds the rms is the better estimate and a systematic offset counts against it."""
    try:
        return ffe.three_sigma(values) / 3
    except ffe.BenchError as error:
        raise BudgetError(str(error)) from error


def servo_rate(first_edge):
    """Points of the servo's step per cycle, in volts: zero until the first decision is latched."""
    points = [(0.0, 0.0), (first_edge + SLICER_PERIOD / 2, 0.0)]
    cycle = 0
    for count, step in SERVO_STEPS:
        start = first_edge + (cycle + 0.5) * SLICER_PERIOD
        points += [(start, points[-1][1]), (start + 1e-12, step)]
        cycle += count
    return points


def servo_deck(lines, found, common_mode, vdd):
    """Every seed's slicer and a control copy, each with its input moved against its decisions."""
    cycles = sum(count for count, _ in SERVO_STEPS)
    draws = {seed: slicer.draw_offsets(found, slicer.SIGMA_ONE_FIN, seed) for seed in slicer.SEEDS}
    control = {device: 0.0 for device, _ in found}
    control["Ninp"], control["Ninn"] = CONTROL_PAIR, -CONTROL_PAIR
    text = ["* slicer input offset over mismatch seeds, servo", ngspice.header().strip(), ngspice.cells().strip()]
    for seed in slicer.SEEDS:
        text.append(slicer.with_offsets(lines, f"slicer_m{seed:02d}", draws[seed]).strip())
    text.append(slicer.with_offsets(lines, "slicer_control", control).strip())
    text += [f"vsup vdds 0 {vdd}", f"vcm cm 0 {common_mode}",
             lane.pwl("vclk", "clks", "0", rail_clock(SLICER_FIRST, cycles + 1, vdd)).strip(),
             lane.pwl("vrate", "rate", "0", servo_rate(SLICER_FIRST)).strip(), "rrate rate 0 1k"]
    tags = [f"s{seed:02d}" for seed in slicer.SEEDS] + ["control"]
    for tag in tags:
        subckt = "slicer_control" if tag == "control" else f"slicer_m{tag[1:]}"
        text += [f"rclk_{tag} clks clk_{tag} {slicer.CLOCK_OHMS}",
                 f"einp_{tag} inp_{tag} cm ofs_{tag} 0 0.5", f"einn_{tag} inn_{tag} cm ofs_{tag} 0 -0.5",
                 f"x_{tag} inp_{tag} inn_{tag} clk_{tag} outp_{tag} outn_{tag} vdds 0 {subckt}",
                 # a decision high pulls the input down by the step once a period
                 f"b_{tag} ofs_{tag} 0 i = {SERVO_CAPACITANCE / SLICER_PERIOD:.6e} * v(rate)"
                 f" * (v(outp_{tag}) - v(outn_{tag})) / {vdd}",
                 f"c_{tag} ofs_{tag} 0 {SERVO_CAPACITANCE}", f"r_{tag} ofs_{tag} 0 1e12"]
        text += [f"cw{net}_{tag} {net}_{tag} 0 {{wire_c}}" for net in ("clk", "outp", "outn")]
    stop = SLICER_FIRST + (cycles + 0.5) * SLICER_PERIOD
    text += [".control", f"tran 0.5p {stop * 1e12:.3f}p 0 {SERVO_LIMIT * 1e12:g}p",
             "wrdata servo.txt v(clk_control) " + " ".join(f"v(ofs_{tag})" for tag in tags), ".endc", ".end"]
    return "\n".join(text) + "\n", tags, cycles


def trip_points(time, clock_wave, offsets, vdd, averaged, spread):
    """Mean input of each servo at the last rising clock crossings, one column per slicer.

    A servo whose samples there span more than spread has not come to its trip point."""
    time = np.asarray(time, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[0] != time.size or not np.all(np.isfinite(offsets)):
        raise BudgetError("the servo inputs must be one finite column per slicer")
    edges = slicer.crossings(time, np.asarray(clock_wave, dtype=float), vdd / 2, time[0], time[-1], +1)
    if edges.size < averaged:
        raise BudgetError(f"{edges.size} clock edges where {averaged} were to be averaged")
    samples = np.column_stack([np.interp(edges[-averaged:], time, column) for column in offsets.T])
    wide = np.nonzero(np.ptp(samples, axis=0) > spread)[0]
    if wide.size:
        raise BudgetError(f"servo {wide[0]} still moves by {np.ptp(samples[:, wide[0]]) * 1e3:.3f} mV at the end")
    return samples.mean(axis=0)


def slicer_offsets(common_mode, vdd, folder):
    """Input trip point of the slicer at every seed, in volts, and that of the control copy."""
    lines = slicer.subckt_lines(cell_text(), "slicer")
    found = slicer.devices(lines)
    if not {"Ninp", "Ninn"} <= dict(found).keys():
        raise BudgetError("the slicer's input pair (Ninp, Ninn) is not in the netlist")
    text, tags, cycles = servo_deck(lines, found, common_mode, vdd)
    ngspice.run(text, folder, "servo")
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "servo.txt", len(tags) + 1))
    points = trip_points(time, columns[:, 0], columns[:, 1:], vdd, SERVO_AVERAGED, 4 * SERVO_STEPS[-1][1])
    if abs(abs(points[-1]) - 2 * CONTROL_PAIR) > CONTROL_TOLERANCE:
        raise BudgetError(f"the control slicer trips at {points[-1] * 1e3:.2f} mV, not "
                          f"{2 * CONTROL_PAIR * 1e3:.0f} mV, so the servo or the mismatch is not applied")
    return list(points[:-1]), float(points[-1])


def offsets(vdd):
    """Data-path offset at s with its loop closed, and the slicer's input offset, as sigmas in volts.

    The data path is ffe.offset_spread at its codes and seeds. The slicer's trip point at each seed
    of the slicer bench is found by a servo that moves each copy's input against its decision in
    shrinking steps and averages the last SERVO_AVERAGED sampled inputs."""
    folder = ngspice.workdir("budget_offsets")
    data_path = ffe.offset_spread(loop=True, folder=ngspice.workdir("budget_offset_loop"))
    common_mode = s_common_mode(lane.section_codes(ngspice.corner()), ffe.OFFSET_CODES, vdd, folder)
    points, control = slicer_offsets(common_mode, vdd, folder)
    return {"data_path": seed_sigma(data_path), "data_path_seeds": len(data_path),
            "slicer": seed_sigma(points), "slicer_seeds": len(points), "slicer_control": control}


def settling_time(time, wave, final, tolerance, start):
    """Time after start at which the wave enters final +- tolerance for good.

    The last point must lie inside the band. A wave that never leaves it after start settles at
    start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape or time.size < 2:
        raise BudgetError("a settling wave needs matching time and value rows of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave)) and math.isfinite(final)):
        raise BudgetError("a settling wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BudgetError("time is not strictly increasing")
    if not tolerance > 0 or not time[0] <= start < time[-1]:
        raise BudgetError("the tolerance must be positive and the start inside the wave")
    error = np.abs(wave - final)
    if error[-1] > tolerance:
        raise BudgetError(f"the wave ends {error[-1] * 1e3:.2f} mV from its final value, outside the "
                          f"{tolerance * 1e3:.2f} mV band")
    outside = np.nonzero((error > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def last_settled(times):
    """The loop that settled last and its time."""
    if not times:
        raise BudgetError("no settling times to compare")
    for name, value in times.items():
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name}: settling time {value} is not a finite, non-negative time")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def idle_front_end(section, tap_codes, vdd, bias):
    """The front end with the transmitter at rest and the bench's bias current set by bias.

    Over microseconds the channel's lines would hold the step to their delay, so the idle line is
    taken as 1 ohm a side."""
    text = lane.front_end(tap_codes, section, vdd, levels=(0,))
    replacements = [
        (r"(?m)^(vtx[pn] \S+ 0) pwl\(\n\+ [^)]*\)\n", r"\1 dc 0\n"),
        (r"(?m)^xchannel padtp padtn padp padn channel\n", "rlinep padtp padp 1\nrlinen padtn padn 1\n"),
        (r"(?m)^ibias 0 ibias 50u\n", f"ibias 0 ibias {bias}\n"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count not in (1, 2) or (count == 2) != pattern.startswith("(?m)^(vtx"):
            raise BudgetError(f"the front end no longer has the line that {pattern!r} replaces")
    return text


def with_seed(text, seed, matched=()):
    """The deck with every subcircuit instance flattened and mismatch drawn on its transistors
    as ffe.with_mismatch draws it for the seed (none for seed None), except on the instances
    named in matched, which stay ideal. A name with dots (xline.xcore) is an instance inside
    another, named by its path."""
    library_text = cell_text()
    for name in ("delay_line", "combiner"):
        path = ngspice.ROOT / "build" / "lane" / f"{name}.sp"
        if not path.is_file():
            raise BudgetError(f"{path} is missing; run make netlist")
        library_text += "\n" + path.read_text()
    library = ffe.subckts(library_text)
    inner = tuple(name.lower().replace(".", "_") + "_" for name in matched if "." in name)
    found = set()
    out, flat, ideal = [], [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            lines = ffe.flatten(library, words[-1].lower(), words[1:-1], words[0].lower())
            if words[0].lower() in matched:
                ideal.extend(lines)
                continue
            for element in lines:
                path = next((prefix for prefix in inner if element.split()[0][1:].lower().startswith(prefix)), None)
                if path:
                    found.add(path)
                (ideal if path else flat).append(element)
        else:
            out.append(line)
    missing = [name for name in matched if "." in name and name.lower().replace(".", "_") + "_" not in found]
    if missing:
        raise BudgetError(f"no element of {', '.join(missing)} in the deck")
    if not flat:
        raise BudgetError("the deck has no instance to draw mismatch on")
    return "\n".join(out + ideal + (flat if seed is None else ffe.with_mismatch(flat, seed))) + "\n"


def without_modulus(text):
    """The deck without the modulus comparators and their DAC, which load s by their input gates
    only: with them on s, BSIM-CMG loses the step at the pacing source's first breakpoints."""
    text, count = re.subn(r"(?m)^(?:x(?:dac|hi|lo) |cwire_ref[pn] ).*\n", "", text)
    if count != 5:
        raise BudgetError(f"{count} lines of the modulus comparators found where 5 were expected")
    return text


NODE_COUNTS = {"n": 4, "r": 2, "c": 2, "v": 2, "i": 2}


def deck_nodes(text):
    """Every node of a flat deck's elements, ground left out."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        if kind not in NODE_COUNTS:
            raise BudgetError(f"element kind not known to the node list: {line}")
        nodes.update(word.lower() for word in words[1:1 + NODE_COUNTS[kind]])
    nodes.discard("0")
    if not nodes:
        raise BudgetError("the deck has no nodes")
    return sorted(nodes)


def state_label(node):
    return "last_" + re.sub(r"\W", "_", node)


def last_values(log, nodes):
    """Every node's value as printed by its state_label in a log."""
    found = {}
    for name, value in re.findall(r"(?m)^(last_\S+)\s*=\s*(\S+)\s*$", log):
        found[name.lower()] = value
    values = {}
    for node in nodes:
        label = state_label(node)
        if label not in found:
            raise BudgetError(f"the state of node {node} was not printed")
        try:
            values[node] = float(found[label])
        except ValueError as error:
            raise BudgetError(f"the state of node {node} printed as {found[label]}") from error
        if not math.isfinite(values[node]):
            raise BudgetError(f"the state of node {node} is not finite")
    return values


def loudest(columns, finals):
    """Largest deviation of any column from its final value."""
    columns = np.asarray(columns, dtype=float)
    finals = np.asarray(finals, dtype=float)
    if columns.ndim != 2 or columns.shape[0] == 0 or finals.shape != (columns.shape[1],) or finals.size == 0:
        raise BudgetError("loudest needs one column per final value and one row or more")
    if not (np.all(np.isfinite(columns)) and np.all(np.isfinite(finals))):
        raise BudgetError("a power-up wave holds a value that is not finite")
    return float(np.max(np.abs(columns - finals)))


def powerup(section, tap_codes, vdd, seed=POWERUP_SEED, stop=POWERUP_STOP, step=POWERUP_STEP):
    """Time from the bias current's step to every loop of the data path settling within 1 mV.

    The deck is flattened with the mismatch of one seed, or none for seed None. The final value
    of each loop is its operating point with the bias on. The transient runs in parts, each from
    every node's last value in the part before as initial conditions: the turn-on to TURN_ON with
    steps of at most TURN_ON_STEPS[0], and then windows of POWERUP_WINDOW with steps of at most
    step, up to the first window over which every loop stayed within QUIET_TOLERANCE of its
    final value, or up to stop. A loop still outside its band at the end fails the figure."""
    folder = ngspice.workdir("budget_powerup")
    labels = {f"loop{index}": name for index, name in enumerate(LOOPS)}
    lets = "".join(f"let {label} = {LOOPS[name]}\n" for label, name in labels.items())
    on = with_seed(without_modulus(idle_front_end(section, tap_codes, vdd, "50u")), seed)

    deck = ("* front end, bias on\n" + ngspice.header() + on
            + ".control\nop\n" + lets + "print " + " ".join(labels) + "\n.endc\n.end\n")
    found = ngspice.measures(ngspice.run(deck, folder, "final"))
    missing = [label for label in labels if label not in found]
    if missing:
        raise BudgetError(f"the operating point did not print {', '.join(labels[label] for label in missing)}")
    finals = np.array([found[label] for label in labels])

    # turn-on
    bias = f"pwl(0 0 {BIAS_START:.4e} 0 {BIAS_START + BIAS_EDGE:.4e} 50u)"
    body = with_seed(without_modulus(idle_front_end(section, tap_codes, vdd, bias)), seed)
    nodes = deck_nodes(body)
    last = ("".join(f"let {state_label(node)} = v({node})[length(time) - 1]\n" for node in nodes)
            + "print " + " ".join(state_label(node) for node in nodes) + "\n")
    log = ngspice.run_stepped(lambda limit: (
        "* front end turn-on from the bias step\n" + ngspice.header() + body
        + ".options method=gear interp\n.control\n"
        + f"tran {TURN_ON_SAMPLE * 1e9:.3f}n {TURN_ON * 1e9:.3f}n 0 {limit * 1e12:.3f}p\n"
        + lets + "wrdata turn_on.txt " + " ".join(labels) + "\n" + last + ".endc\n.end\n"),
        TURN_ON_STEPS, folder, "turn_on")
    state = last_values(log, nodes)
    part_time, part = slicer.distinct(*ngspice.wrdata(folder / "turn_on.txt", len(labels)))
    if part_time[-1] < TURN_ON * 0.999:
        raise BudgetError(f"the turn-on stopped at {part_time[-1]:.3e} s")
    times, columns = [part_time], [part]

    # windows from the last state, until one is quiet
    start = TURN_ON
    windows = max(1, math.ceil((stop - TURN_ON) / POWERUP_WINDOW - 1e-9))
    for count in range(1, windows + 1):
        length = min(POWERUP_WINDOW, stop - start)
        initial = "".join(f".ic v({node})={value:.9e}\n" for node, value in state.items())
        log = ngspice.run_stepped(lambda limit: (
            f"* front end after the turn-on, window {count}\n" + ngspice.header() + on + initial
            + ".options method=gear\n.control\nsave " + " ".join(f"v({node})" for node in nodes) + "\n"
            + f"tran 10p {length * 1e9:.3f}n 0 {limit * 1e9:.3f}n\n" + lets
            + f"wrdata window{count}.txt " + " ".join(labels) + "\n" + last + ".endc\n.end\n"),
            (step, step / 5), folder, f"window{count}")
        state = last_values(log, nodes)
        part_time, part = slicer.distinct(*ngspice.wrdata(folder / f"window{count}.txt", len(labels)))
        if part_time[-1] < length * 0.999:
            raise BudgetError(f"window {count} of the power-up stopped at {start + part_time[-1]:.3e} s")
        times.append(start + part_time[1:])
        columns.append(part[1:])
        start += length
        if loudest(part, finals) <= QUIET_TOLERANCE:
            break
    time = np.concatenate(times)
    columns = np.concatenate(columns)

    settled = {}
    for index, (label, name) in enumerate(labels.items()):
        try:
            settled[name] = settling_time(time, columns[:, index], found[label], SETTLE_TOLERANCE, BIAS_START)
        except BudgetError as error:
            raise BudgetError(f"{name}: {error}") from error
    name, value = last_settled(settled)
    return {"settling": value, "last": name, "loops": settled, "stop": float(time[-1]), "windows": count,
            "finals": dict(zip(LOOPS, finals))}


def powerup_seed(text=None):
    """The mismatch seed of the powerup bench: POWERUP_SEED, or the one that the variable of the same
    name gives for runs outside CI."""
    text = os.environ.get("POWERUP_SEED", "") if text is None else text
    if not text.strip():
        return POWERUP_SEED
    if not re.fullmatch(r"\s*[1-9][0-9]*\s*", text):
        raise BudgetError(f"POWERUP_SEED is {text!r}, where a seed of 1 or more is needed")
    return int(text)


def powerup_bench():
    """The power-up run alone, as the powerup bench, at the reset tap codes."""
    corner = ngspice.corner()
    seed = powerup_seed()
    result = powerup(lane.section_codes(corner), list(logic.RESET_TAPS), lane.supply(), seed=seed)
    for name, value in result["loops"].items():
        print(f"{name} settles in {value * 1e6:.3f} us, ends at {result['finals'][name] * 1e3:+.3f} mV",
              file=sys.stderr)
    print(f"settling_us = {result['settling'] * 1e6:.4f}")
    print(f"last loop {result['last']}, mismatch seed {seed}, run to {result['stop'] * 1e6:.1f} us "
          f"in {result['windows']} windows", file=sys.stderr)
    return 0


def main():
    if sys.argv[1:] == ["powerup"]:
        return powerup_bench()
    corner = ngspice.corner()
    vdd = lane.supply()
    section = lane.section_codes(corner)
    tap_codes = [int(code) for code in sys.argv[1:5]] if len(sys.argv) >= 5 else list(logic.RESET_TAPS)
    print(f"corner = {corner}")
    print(f"tap codes {tap_codes}, section codes {section}", file=sys.stderr)

    started = clock.time()
    figures = noise(section, tap_codes, vdd)
    for name, value in figures.items():
        print(f"noise_{name} = {value:.6g}")
    print(f"noise_seconds = {clock.time() - started:.1f}")

    started = clock.time()
    for name, value in offsets(vdd).items():
        print(f"offset_{name} = {value:.6g}")
    print(f"offset_seconds = {clock.time() - started:.1f}")

    started = clock.time()
    result = powerup(section, tap_codes, vdd)
    print(f"powerup_settling = {result['settling']:.6g}")
    print(f"powerup_last = {result['last']}")
    for name, value in result["loops"].items():
        print(f"powerup {name} = {value:.6g}", file=sys.stderr)
    print(f"powerup_seconds = {clock.time() - started:.1f}")

    started = clock.time()
    jitter = clock_jitter(vdd)
    for name, value in jitter.items():
        print(f"clock_jitter {name} = {value:.6g}", file=sys.stderr)
    print(f"clock_jitter = {jitter['total']:.6g}")
    print(f"clock_jitter_seconds = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report((sys.argv[1:2] or ["budget"])[0])
    try:
        sys.exit(main())
    except (BudgetError, ffe.BenchError, lane.BenchError, slicer.BenchError, ngspice.SimulationError,
            OSError, ValueError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)

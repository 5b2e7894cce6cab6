"""Adaptation comparators: offsets over seeds, the tap-sign path's offsets in both chop states,
kickback onto a tap, strobe skew, the swap's timing, modulus DAC and isolation latency."""
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, ngspice, slicer  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
SEEDS = tuple(range(1, 31))
SIGMA_ONE_FIN = 0.020
RESOLUTION = 0.020

MODULUS_FULL = 0.300
MODULUS_STEPS = 31
MODULUS_CODE = 14
MODULUS_BITS = 5

CLOCK_OHMS = 50
SOURCE_OHMS = 1000
EDGE = 10e-12

# s and the isolation outputs sit near these common modes at tt
S_COMMON_BELOW_SUPPLY = 0.163
ISOLATED_COMMON_BELOW_SUPPLY = 0.2
X_COMMON_MODE = 0.52

# Offset search: one strobe every 250 ps, after which an integrator in the deck moves each copy's
# input by the next step against its decision, so nine strobes bracket an offset of up to 127 mV
# to 0.5 mV. The deck keeps a 1 ps step, because at 2 ps seven of the 30 cmp_mod seeds moved by
# 0.5 to 3 mV.
STROBE_PERIOD = 250e-12
STROBE_HIGH = 62.5e-12
STROBE_START = 200e-12
OFFSET_STEPS = (0.064, 0.032, 0.016, 0.008, 0.004, 0.002, 0.001, 0.0005)
OFFSET_READ = 95e-12
OFFSET_WINDOW = 100e-12
OFFSET_LIMITS = (1e-12,)
CONTROL_OFFSET = 0.050

# tap net driven as a delay section drives it, 600 ohm a side
TAP_OHMS = 600
KICK_INPUTS = (0.0005, 0.003, 0.020)
KICK_PERIOD = 1e-9
KICK_STROBES = 3
# a copy beside the kick copies, whose isolated tap times the swap's settling at the skew deck's
# tap level
SETTLE_TAP = 0.04

LATENCY_STEP = 0.020
LATENCY_EDGE = 15e-12
LATENCY_RISE = 200e-12
LATENCY_FALL = 600e-12
LATENCY_STOP = 1000e-12

# With the dividers started as skew_deck starts them, the first strobe comes about 0.58 ns after
# the start, before the clocks have settled, and one every 16 UI after it. From the
# second strobe on, s takes one level a strobe on both sides of +R and -R, and the taps swap signs
# at every strobe, so every comparator decides both ways. The last sample leaves on clk2g about
# 670 ps after its strobe.
SKEW_LEVELS = (0.2, -0.1, -0.2, 0.1)
SKEW_TAPS = ((0.04, -0.04, -0.04, 0.04), (-0.04, 0.04, 0.04, -0.04)) * 2
SKEW_CHANGE = 1.925e-9
SKEW_STOP = 5.325e-9
SKEW_SETTLE = 0.8e-9
SAMPLE_LATENCY_MIN = 300e-12
SAMPLE_LATENCY_MAX = 900e-12

CMA_NAMES = ("cma_hi", "cma_lo", "cma_sx0", "cma_sx1", "cma_sx2", "cma_sx3", "cma_chop", "cma_d")
CHOP_SETTLE = 0.001
# the lane bench leaves this much out after each swap when it lines the isolated taps up
CHOP_BLANK = 400e-12

# trip search: a strobe every 16 UI as in the lane, the first one setting the previous decision
# 80 mV past the threshold. The gain stage compresses a level asked at the combiner, so a modulus
# comparator's preset is set at s, 80 mV past its DAC's level, by a few runs of the gain stages alone.
TRIP_CODES = (8, 14, 20)
TRIP_PERIOD = 16 * UI
TRIP_START = 200e-12
TRIP_HISTORY = 0.08
TRIP_CHANGE = 600e-12
TRIP_READ = 150e-12
HISTORIES = ("low", "high")
# combiner output per volt at s, a first guess that the drive run corrects
TRIP_DRIVE = 0.4
# Each comparator is tested first at its centre, then its bracket widens from the first step until
# it has decided both ways and halves until it is the first step over 2**steps wide, and it leaves
# the runs once its bracket is that narrow. The modulus comparators' centre lies 4 mV below their
# DAC's level, where they tripped at tt, so most of them are bracketed by their second run. At
# exactly zero a tap-sign path without mismatch is balanced and decides against its previous
# decision, so its first test sits a quarter step above zero. Twelve runs bracket a trip point up to
# 62 mV from its centre to 1 mV; at ss a modulus comparator trips about 33 mV above its DAC's level
# at code 20, which ten runs did not bracket.
TRIP_FIRST_STEP = 0.002
TRIP_LEAD = -0.004
TRIP_SIGN_CENTRE = TRIP_FIRST_STEP / 4
TRIP_LIMITS = (2e-12, 1e-12)
TRIP_STEPS = 1
TRIP_RUNS = 12
PRESET_TOLERANCE = 0.003
PRESET_RUNS = 6


class BenchError(RuntimeError):
    pass


# measurement

def _wave(name, values, length=None):
    try:
        return slicer._series(name, values, length)
    except slicer.BenchError as error:
        raise BenchError(str(error)) from error


def _time(values):
    time = _wave("time", values)
    if np.any(np.diff(time) <= 0):
        raise BenchError("time: not strictly increasing")
    return time


def rising(time, wave, level):
    """Interpolated times at which a wave rises through the level."""
    try:
        return measure.rising_edges(time, wave, level)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


def modulus_level(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= MODULUS_STEPS:
        raise BenchError(f"modulus code {code} is outside 0 to {MODULUS_STEPS}")
    return code * MODULUS_FULL / MODULUS_STEPS


def dac_error(levels):
    """Worst deviation of the DAC's levels from code * 300 mV / 31, with its code."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (MODULUS_STEPS + 1,) or not np.all(np.isfinite(levels)):
        raise BenchError(f"expected {MODULUS_STEPS + 1} finite DAC levels")
    ideal = np.arange(MODULUS_STEPS + 1) * MODULUS_FULL / MODULUS_STEPS
    errors = levels - ideal
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), worst


def trip_point(levels, decisions):
    """Input midway between the highest level decided low and the lowest decided high.

    Every level decided low must lie below every level decided high, and both kinds must occur."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or not np.all(np.isfinite(levels)):
        raise BenchError("trip: levels and decisions must be equal rows of finite values")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise BenchError("trip: decisions must be 0 or 1")
    low, high = levels[decisions == 0], levels[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise BenchError("trip: the comparator did not decide both ways inside the search span")
    if low.max() >= high.min():
        raise BenchError(f"trip: a level of {1000 * low.max():.2f} mV decided low above one of "
                         f"{1000 * high.min():.2f} mV decided high")
    return float((low.max() + high.min()) / 2)


def signed_worst(errors):
    """The error of largest magnitude, with its sign; the first of equal magnitudes."""
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise BenchError("no finite trip errors to take a worst from")
    return float(errors[int(np.argmax(np.abs(errors)))])


def trip_errors(found, codes=TRIP_CODES):
    """Per code, the worst hi and lo trip errors over the histories, from found[(kind, code, history)].

    A hi error is the trip point of s less R, a lo error that of -s less R, so a positive error
    is a comparator that needs more than R to fire."""
    errors = {"hi": [], "lo": []}
    for kind in errors:
        for code in codes:
            values = [found.get((kind, code, history)) for history in HISTORIES]
            if any(value is None for value in values):
                raise BenchError(f"no {kind} trip point at code {code} after every history")
            errors[kind].append(signed_worst(np.asarray(values) - modulus_level(code)))
    return {kind: np.array(values) for kind, values in errors.items()}


def searched_trip(levels, early, late):
    """Trip point of one comparator from the levels it saw at its strobes and its decisions read
    twice after each, early and late. A decision that changed between the reads fails."""
    early, late = np.asarray(early), np.asarray(late)
    if early.shape != late.shape:
        raise BenchError("search: early and late decisions must be equal rows")
    if np.any(early != late):
        raise BenchError("search: a decision changed between its two reads")
    return trip_point(levels, late)


def three_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise BenchError("at least three finite offsets are needed for a spread")
    return float(3 * np.std(values, ddof=1))


def kickback(time, wave, start):
    """Largest excursion of a tap net from its own median after start."""
    time = _time(time)
    wave = _wave("tap", wave, time.size)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise BenchError("kickback: the waveform ends before the strobes start")
    return float(np.max(np.abs(wave[window] - np.median(wave[window]))))


def step_delay(time, source, response, at, span):
    """Delay from the source's 50% crossing to the response's, for a step near at.

    Each wave's 50% level lies midway between its values just before the step and at the end of
    the span, and the response must cross it once in the span."""
    time = _time(time)
    source = _wave("source", source, time.size)
    response = _wave("response", response, time.size)
    if at - 20e-12 < time[0] or at + span > time[-1]:
        raise BenchError("step: the waveform does not cover the step and its span")
    crossings = []
    for name, wave in (("source", source), ("response", response)):
        before = float(np.interp(at - 20e-12, time, wave))
        after = float(np.interp(at + span, time, wave))
        if abs(after - before) < 1e-4:
            raise BenchError(f"step: the {name} does not move")
        half = (before + after) / 2
        window = (time >= at - 20e-12) & (time <= at + span)
        shifted = np.sign(after - before) * (wave[window] - half)
        found = rising(time[window], shifted, 0.0)
        if found.size != 1:
            raise BenchError(f"step: the {name} crosses its 50% level {found.size} times")
        crossings.append(found[0])
    return float(crossings[1] - crossings[0])


def strobe_skew(time, strobe, clock, level, period=PERIOD, every=8):
    """Strobe minus slicer clock at each strobe's rising crossing, in order.

    The strobe must rise once in every `every` clock periods and never between."""
    time = _time(time)
    strobe = _wave("strobe", strobe, time.size)
    clock = _wave("clock", clock, time.size)
    strobes = rising(time, strobe, level)
    clocks = rising(time, clock, level)
    if strobes.size < 2:
        raise BenchError("fewer than two strobes")
    gaps = np.diff(strobes)
    if np.any(np.abs(gaps - every * period) > period / 4):
        raise BenchError(f"the strobe does not come once every {every} clock periods")
    skews = []
    for edge in strobes:
        nearest = clocks[np.argmin(np.abs(clocks - edge))] if clocks.size else math.inf
        if abs(edge - nearest) > period / 4:
            raise BenchError(f"no slicer clock edge near the strobe at {edge * 1e12:.1f} ps")
        skews.append(edge - nearest)
    return np.array(skews)


def read_samples(time, clk2g, valid, outputs, strobe, level):
    """Comparator samples that the logic takes: at every rising clk2g edge with cma_valid high,
    the eight cma bits, and the strobe edge they belong to (the last one before the clk2g edge,
    which must lie 300 to 900 ps before it).

    outputs holds one column per name in CMA_NAMES."""
    time = _time(time)
    clk2g = _wave("clk2g", clk2g, time.size)
    valid = _wave("cma_valid", valid, time.size)
    strobe = _wave("strobe", strobe, time.size)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape != (time.size, len(CMA_NAMES)) or not np.all(np.isfinite(outputs)):
        raise BenchError(f"cma outputs: expected {len(CMA_NAMES)} finite columns, one row per time point")
    edges = rising(time, clk2g, level)
    strobes = rising(time, strobe, level)
    instants, bits = [], []
    for edge in edges:
        if np.interp(edge, time, valid) <= level:
            continue
        earlier = strobes[strobes < edge]
        if earlier.size == 0:
            continue
        gap = edge - earlier[-1]
        if not SAMPLE_LATENCY_MIN <= gap <= SAMPLE_LATENCY_MAX:
            raise BenchError(f"a valid sample at {edge * 1e12:.0f} ps lies {gap * 1e12:.0f} ps after its strobe")
        instants.append(earlier[-1])
        bits.append([int(np.interp(edge, time, column) > level) for column in outputs.T])
    if not instants:
        raise BenchError("no valid comparator sample")
    return np.array(instants), np.array(bits, dtype=int)


def sample_decisions(instants, bits, time, s, taps, level, latency, aperture=0.0):
    """Each sample's seven decisions against s and the taps at its strobe, in order, as
    (strobe, name, input less threshold, bit).

    s is read at strobe + aperture and each tap at strobe + aperture - latency. The inputs are
    s - level for cma_hi, -s - level for cma_lo, tap_k for cma_sx_k and s for cma_d, and a tap's
    bit is cma_sx_k XOR cma_chop."""
    time = _time(time)
    s = _wave("s", s, time.size)
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape != (time.size, 4) or not np.all(np.isfinite(taps)):
        raise BenchError("taps: expected four finite columns, one row per time point")
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    if instants.ndim != 1 or bits.shape != (instants.size, len(CMA_NAMES)) or instants.size == 0:
        raise BenchError(f"samples: expected one row of {len(CMA_NAMES)} bits per strobe")
    if not set(np.unique(bits)) <= {0, 1}:
        raise BenchError("samples: bits must be 0 or 1")
    if not 0 <= level <= MODULUS_FULL or not math.isfinite(latency) or latency < 0:
        raise BenchError("unusable modulus level or latency")
    if np.any(instants + aperture - latency < time[0]) or np.any(instants + aperture > time[-1]):
        raise BenchError("a strobe lies outside the waveform")

    chop = CMA_NAMES.index("cma_chop")
    names = [name for name in CMA_NAMES if name != "cma_chop"]
    found = []
    for instant, row in zip(instants, bits):
        value = float(np.interp(instant + aperture, time, s))
        tap_values = [float(np.interp(instant + aperture - latency, time, column)) for column in taps.T]
        inputs = [value - level, -value - level, *tap_values, value]
        decided = [row[0], row[1], *(bit ^ row[chop] for bit in row[2:6]), row[7]]
        found += [(float(instant), name, margin, int(bit)) for name, margin, bit in zip(names, inputs, decided)]
    return found


def compare_samples(instants, bits, time, s, taps, level, latency, aperture=0.0, resolution=RESOLUTION):
    """Each sample's seven decisions against s and the taps at its strobe (sample_decisions).

    The expected bits are s > +level, s < -level, tap_k >= 0 and s >= 0. A decision whose input
    lies within resolution of its threshold is counted apart and not compared. cma_chop must
    alternate from one sample to the next, and a repeat counts as a mismatch. Returns (samples,
    near, mismatches)."""
    samples, near, wrong = tally(sample_decisions(instants, bits, time, s, taps, level, latency, aperture), bits,
                                 resolution)
    return samples, near, len(wrong)


def tally(decisions, bits, resolution=RESOLUTION):
    """(samples, near, wrong) of compare_samples from the decisions of sample_decisions, with the
    wrong decisions themselves (wrong_decisions) in place of their count."""
    near = sum(abs(margin) < resolution for _, _, margin, _ in decisions)
    return int(np.asarray(bits).shape[0]), int(near), wrong_decisions(decisions, bits, resolution)


def wrong_decisions(decisions, bits, resolution=RESOLUTION):
    """The decisions of sample_decisions that compare_samples counts as mismatches, in order. A
    repeated cma_chop is given with its strobe's place and no input."""
    bits = np.asarray(bits)
    chop = bits[:, CMA_NAMES.index("cma_chop")]
    strobes = sorted({instant for instant, *_ in decisions})
    if len(strobes) != chop.size:
        raise BenchError("decisions and samples do not hold the same strobes")
    wrong = [(strobes[index + 1], "cma_chop", None, int(chop[index + 1]))
             for index in np.nonzero(chop[1:] == chop[:-1])[0]]
    wrong += [entry for entry in decisions if abs(entry[2]) >= resolution and int(entry[2] > 0) != entry[3]]
    return sorted(wrong, key=lambda entry: entry[0])


def level_kick(time, level, strobes, span=20e-12):
    """The DAC level at each strobe and the least level within span after it, as two rows."""
    time = _time(time)
    level = _wave("DAC level", level, time.size)
    strobes = np.asarray(strobes, dtype=float)
    if strobes.ndim != 1 or strobes.size == 0 or not np.all(np.isfinite(strobes)):
        raise BenchError("level kick: no strobes")
    if strobes.min() < time[0] or strobes.max() + span > time[-1]:
        raise BenchError("level kick: a strobe and its span lie outside the waveform")
    at = np.interp(strobes, time, level)
    least = []
    for strobe in strobes:
        window = (time > strobe) & (time <= strobe + span)
        inside = np.interp(np.append(strobe + span, time[window]), time, level)
        least.append(float(inside.min()))
    return at, np.array(least)


def lag(time, source, delayed, shortest, longest, step=0.1e-12, spacing=1e-12, valid=None):
    """Delay of delayed behind source that best lines the two up (correlation after removing each
    one's mean and scale), searched from shortest to longest in steps, on a grid of the given
    spacing, over the grid points where valid (one flag a time point) holds throughout. A best
    delay on either end of the search fails."""
    time = _time(time)
    source = _wave("source", source, time.size)
    delayed = _wave("delayed", delayed, time.size)
    if longest <= shortest or time[-1] - time[0] <= 2 * longest:
        raise BenchError("lag: the search span does not fit the waveform")
    grid = np.arange(time[0] + longest, time[-1], spacing)
    if valid is not None:
        valid = np.asarray(valid)
        if valid.shape != time.shape or valid.dtype != bool:
            raise BenchError("lag: expected one flag a time point")
        grid = grid[np.interp(grid, time, valid.astype(float)) == 1.0]
        if grid.size < 100:
            raise BenchError("lag: too little of the waveform is valid")
    target = np.interp(grid, time, delayed)
    target = target - target.mean()
    delays = np.arange(shortest, longest + step / 2, step)
    scores = []
    for delay in delays:
        moved = np.interp(grid - delay, time, source)
        moved = moved - moved.mean()
        norm = float(np.sqrt(np.dot(moved, moved) * np.dot(target, target)))
        scores.append(float(np.dot(target, moved)) / norm if norm > 0 else -math.inf)
    best = int(np.argmax(scores))
    if not math.isfinite(scores[best]) or scores[best] <= 0:
        raise BenchError("lag: the waves do not move together")
    if best in (0, len(delays) - 1):
        raise BenchError("lag: the best delay lies on the edge of the search span")
    return float(delays[best])


def chop_changes(time, chop, level):
    """Instants at which the chop state crosses the level either way, in order."""
    time = _time(time)
    chop = _wave("chop", chop, time.size)
    return np.sort(np.concatenate([rising(time, chop, level), rising(time, -chop, -level)]))


def unchopped(time, wave, chop, level, blank):
    """The wave with its sign restored where the chop state is high, and a flag a time point that
    is false from the start and for blank after each chop change."""
    time = _time(time)
    wave = _wave("wave", wave, time.size)
    chop = _wave("chop", chop, time.size)
    changes = chop_changes(time, chop, level)
    if changes.size == 0:
        raise BenchError("the chop state never changes")
    valid = time >= time[0] + blank
    for at in changes:
        valid &= ~((time >= at) & (time < at + blank))
    return np.where(chop > level, -wave, wave), valid


def chop_periods(time, chop, strobe, level):
    """Each pair of strobes with the one chop change between them, as (first, change, second).
    Any other count of changes between two strobes fails."""
    time = _time(time)
    strobe = _wave("strobe", strobe, time.size)
    changes = chop_changes(time, chop, level)
    strobes = rising(time, strobe, level)
    if strobes.size < 2:
        raise BenchError("chop: fewer than two strobes")
    found = []
    for first, second in zip(strobes[:-1], strobes[1:]):
        inside = changes[(changes > first) & (changes < second)]
        if inside.size != 1:
            raise BenchError(f"chop: {inside.size} changes between the strobes at {first * 1e12:.0f} and "
                             f"{second * 1e12:.0f} ps")
        found.append((float(first), float(inside[0]), float(second)))
    return found


def chop_timing(time, chop, strobe, level):
    """Each chop change's time after the strobe before it and before the strobe after it."""
    periods = chop_periods(time, chop, strobe, level)
    return (np.array([change - first for first, change, _ in periods]),
            np.array([second - change for _, change, second in periods]))


def chop_settling(time, chop, strobe, isolated, level, settle=CHOP_SETTLE):
    """How long after each chop change every isolated tap stays within settle of its value at the
    next strobe. The taps must hold still between the two."""
    time = _time(time)
    isolated = np.asarray(isolated, dtype=float)
    if isolated.ndim != 2 or isolated.shape[0] != time.size or not np.all(np.isfinite(isolated)):
        raise BenchError("isolated taps: expected finite columns, one row per time point")
    settled = []
    for _, change, second in chop_periods(time, chop, strobe, level):
        window = (time > change) & (time < second)
        worst = 0.0
        for column in isolated.T:
            final = float(np.interp(second, time, column))
            away = np.nonzero(np.abs(column[window] - final) > settle)[0]
            if away.size:
                worst = max(worst, float(time[window][away[-1]]) - change)
        settled.append(worst)
    return np.array(settled)


# decks

def supply():
    return slicer.supply_voltage(pathlib.Path(ngspice.header().split(maxsplit=1)[1].strip()).read_text())


def netlist_text():
    return pathlib.Path(ngspice.cells().split(maxsplit=1)[1].strip()).read_text()


def mismatched(netlist, name, seeds):
    lines = slicer.subckt_lines(netlist, name)
    found = slicer.devices(lines)
    copies = [slicer.with_offsets(lines, f"{name}_m{seed:02d}", slicer.draw_offsets(found, SIGMA_ONE_FIN, seed))
              for seed in seeds]
    control = {device: 0.0 for device, _ in found}
    control["Ninp"], control["Ninn"] = CONTROL_OFFSET, -CONTROL_OFFSET
    copies.append(slicer.with_offsets(lines, f"{name}_control", control))
    return "".join(copies)


def strobe_train(count, high=STROBE_HIGH, period=STROBE_PERIOD, start=STROBE_START):
    points = ["0 0"]
    for index in range(count):
        rise = start + index * period
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {{vdd}}", f"{rise + high:.5e} {{vdd}}",
                   f"{rise + high + EDGE:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def search_drive(steps=OFFSET_STEPS):
    """Current into each 1 pF integrator per unit of decision: after each strobe a trapezoid whose
    charge moves the integrator by that strobe's step."""
    points = ["0 0"]
    for index, step in enumerate(steps):
        at = STROBE_START + index * STROBE_PERIOD + OFFSET_WINDOW
        height = 1e-12 * step / (3 * EDGE)
        points += [f"{at:.5e} 0", f"{at + EDGE:.5e} {height:.6e}", f"{at + 3 * EDGE:.5e} {height:.6e}",
                   f"{at + 4 * EDGE:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def offset_deck(netlist, vdd):
    """Every seed's copy of both comparators with its own search integrator; returns the deck, the
    strobe count and the vectors (the clock, then each copy's level, outp and outn)."""
    count = len(OFFSET_STEPS) + 1
    level = modulus_level(MODULUS_CODE)
    s_common = vdd - S_COMMON_BELOW_SUPPLY
    isolated = vdd - ISOLATED_COMMON_BELOW_SUPPLY
    stop = STROBE_START + count * STROBE_PERIOD
    lines = ["comparator offsets over fixed mismatch seeds", ngspice.header().strip(), ngspice.cells().strip(),
             mismatched(netlist, "cmp_mod", SEEDS), mismatched(netlist, "cmp_sign", SEEDS),
             "vsup vdds 0 {vdd}", f"vclk clks 0 {strobe_train(count)}", f"vdrive drive 0 {search_drive()}",
             f"vrp refps 0 {s_common + level / 2:.6f}", f"vrn refns 0 {s_common - level / 2:.6f}"]
    vectors = ["v(clks)"]
    for kind, prefix, centre, common in (("cmp_mod", "m", level, s_common), ("cmp_sign", "s", 0.0, isolated)):
        for tag in [f"{seed:02d}" for seed in SEEDS] + ["control"]:
            name = f"{kind}_m{tag}" if tag != "control" else f"{kind}_control"
            node = f"{prefix}{tag}"
            lines += [f"bacc_{node} 0 acc_{node} i=-v(drive)*tanh(10*(v(outp_{node})-v(outn_{node}))/{vdd})",
                      f"cacc_{node} acc_{node} 0 1p", f"racc_{node} acc_{node} 0 1g",
                      f"bip_{node} ips_{node} 0 v={common:.6f}+({centre:.6f}+v(acc_{node}))/2",
                      f"bin_{node} ins_{node} 0 v={common:.6f}-({centre:.6f}+v(acc_{node}))/2",
                      f"rclk_{node} clks clk_{node} {CLOCK_OHMS}",
                      f"rinp_{node} ips_{node} inp_{node} {SOURCE_OHMS}",
                      f"rinn_{node} ins_{node} inn_{node} {SOURCE_OHMS}"]
            reference = ""
            if kind == "cmp_mod":
                # each reference sees its own source like the DAC's, as s does, because kickback
                # into unequal impedances shifted the threshold by 19 mV
                lines += [f"rrp_{node} refps refp_{node} {SOURCE_OHMS}", f"rrn_{node} refns refn_{node} {SOURCE_OHMS}"]
                lines += [f"cw{net}_{node} {net}_{node} 0 {{wire_c}}" for net in ("refp", "refn")]
                reference = f"refp_{node} refn_{node} "
            lines.append(f"x_{node} inp_{node} inn_{node} {reference}clk_{node} outp_{node} outn_{node} vdds 0 {name}")
            lines += [f"cw{net}_{node} {net}_{node} 0 {{wire_c}}" for net in ("inp", "inn", "clk", "outp", "outn")]
            lines.append(f"Nld_{node} ld_{node} outp_{node} 0 0 nmos_lvt l=20n nfin=2")
            lines.append(f"cwld_{node} ld_{node} 0 {{wire_c}}")
            vectors += [f"v(acc_{node})", f"v(outp_{node})", f"v(outn_{node})"]
    body = "\n".join(lines) + "\n.options klu\n"
    return (lambda tran: body + ".control\n" + tran + "wrdata offsets.txt " + " ".join(vectors) + "\n.endc\n.end\n"), \
        stop, count, vectors


def offsets(netlist, vdd):
    from benches import lane
    analysis, stop, count, vectors = offset_deck(netlist, vdd)
    folder = ngspice.workdir("offsets")
    lane.transient(analysis, stop, folder, "offsets", OFFSET_LIMITS)
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "offsets.txt", len(vectors)))
    rises = STROBE_START + np.arange(count) * STROBE_PERIOD
    found = {"cmp_mod": [], "cmp_sign": []}
    for index, vector in enumerate(vectors[1::3]):
        node = vector[6:-1]
        level, outp, outn = (columns[:, 1 + 3 * index + offset] for offset in range(3))
        levels = np.interp(rises + EDGE / 2, time, level)
        early, late = ((np.interp(rises + delay, time, outp) - np.interp(rises + delay, time, outn) > vdd / 2).astype(int)
                       for delay in (OFFSET_READ, STROBE_PERIOD - 20e-12))
        kind = "cmp_mod" if node.startswith("m") else "cmp_sign"
        if node.endswith("control"):
            # the control's pair carries the offset, so it must trip far below its threshold
            if not np.all(late) and searched_trip(levels, early, late) > -CONTROL_OFFSET:
                raise BenchError(f"the {kind} control ignored its pair offset, so delvtrand is not applied")
            continue
        found[kind].append(searched_trip(levels, early, late))
    return found


CHAIN_CELLS = ("cmp_sign", "cmp_iso", "cmp_chop")


def mismatched_chains(netlist, seeds):
    """Each seed's copy of the sign comparator, the isolation stage and the swap, drawn in that
    order from one generator, so the sign comparator's offsets are those of its own copy in the
    offset deck; and a control whose sign comparator alone carries a pair offset."""
    lines = {name: slicer.subckt_lines(netlist, name) for name in CHAIN_CELLS}
    found = {name: slicer.devices(lines[name]) for name in CHAIN_CELLS}
    every = [(f"{name}:{device}", fins) for name in CHAIN_CELLS for device, fins in found[name]]
    copies = []
    for seed in seeds:
        drawn = slicer.draw_offsets(every, SIGMA_ONE_FIN, seed)
        for name in CHAIN_CELLS:
            offsets = {device: drawn[f"{name}:{device}"] for device, _ in found[name]}
            copies.append(slicer.with_offsets(lines[name], f"{name}_c{seed:02d}", offsets))
    for name in CHAIN_CELLS:
        control = {device: 0.0 for device, _ in found[name]}
        if name == "cmp_sign":
            control["Ninp"], control["Ninn"] = CONTROL_OFFSET, -CONTROL_OFFSET
        copies.append(slicer.with_offsets(lines[name], f"{name}_ccontrol", control))
    return "".join(copies)


def chain_start(nodes, vdd):
    """Initial levels for every copy of the tap-sign deck, each node given with its chop state.

    Without them the deck finds no operating point on the ss die at -10 C, where the copies'
    nearly floating nodes stall the gmin stepping that one copy alone gets through. Each sign
    comparator starts low with its reset nodes high, as its strobe is low. Each swap starts in the
    state that its chop input gives, with the stack of its off side and the load's drain at 0."""
    from benches import lane
    bad = [f"{node} {state}" for node, state in nodes if not node.isidentifier() or state not in (0, 1)]
    if bad:
        raise BenchError(f"chain start: no copy or chop state in {', '.join(bad)}")
    lines = [f"x_{node} ip_{node} in_{node} clk_{node} outp_{node} outn_{node} vdds 0 cmp_sign" for node, _ in nodes]
    levels = {f"clk_{node}": False for node, _ in nodes}
    start = {}
    for node, state in nodes:
        start.update({f"x_{node}.{net}": True for net in ("dp", "dn", "setb", "rstb")})
        start.update({f"x_{node}.{net}": False for net in ("set", "rst")})
        start.update({f"xchop_{node}.straight": bool(state), f"xchop_{node}.cross": not state,
                      f"xchop_{node}.chopb": not state, f"ld_{node}": False})
        off = "c" if state == 0 else "s"
        start.update({f"xchop_{node}.{off}mid": False, f"xchop_{node}.{off}starve": False})
    return lane.latch_start(lines, vdd, levels, {}) + ".ic " + " ".join(
        f"v({name})={vdd if level else 0.0:.4f}" for name, level in start.items()) + "\n"


def chain_offset_deck(netlist, vdd):
    """Every seed's swap, isolation stage and sign comparator in each chop state, with the search
    integrator on the tap ahead of them; returns the deck, the strobe count and the vectors (the
    clock, then each copy's level, outp and outn)."""
    count = len(OFFSET_STEPS) + 1
    stop = STROBE_START + count * STROBE_PERIOD
    lines = ["tap-sign offsets through the swap and isolation stage", ngspice.header().strip(), ngspice.cells().strip(),
             mismatched_chains(netlist, SEEDS), "vsup vdds 0 {vdd}", "ibias 0 ibias 50u", "rbias ibias 0 1meg",
             "xbias ibias vbn vcm_in vdds 0 bias", f"vclk clks 0 {strobe_train(count)}",
             f"vdrive drive 0 {search_drive()}"]
    vectors = ["v(clks)"]
    nodes = []
    for state in (0, 1):
        for tag in [f"{seed:02d}" for seed in SEEDS] + ["control"]:
            node = f"c{state}{tag}"
            nodes.append((node, state))
            # with the inputs swapped a decision high means a tap below the trip point, so the
            # integrator turns the other way
            sign = "-" if state == 0 else ""
            lines += [f"bacc_{node} 0 acc_{node} i={sign}v(drive)*tanh(10*(v(outp_{node})-v(outn_{node}))/{vdd})",
                      f"cacc_{node} acc_{node} 0 1p", f"racc_{node} acc_{node} 0 1g",
                      f"bxp_{node} sxp_{node} 0 v={X_COMMON_MODE:.6f}+v(acc_{node})/2",
                      f"bxn_{node} sxn_{node} 0 v={X_COMMON_MODE:.6f}-v(acc_{node})/2",
                      f"rxp_{node} sxp_{node} xp_{node} {TAP_OHMS}", f"rxn_{node} sxn_{node} xn_{node} {TAP_OHMS}",
                      f"rclk_{node} clks clk_{node} {CLOCK_OHMS}",
                      f"xchop_{node} xp_{node} xn_{node} {'vdds' if state else '0'} cp_{node} cn_{node} vbn vdds 0 "
                      f"cmp_chop_c{tag}",
                      f"xiso_{node} cp_{node} cn_{node} ip_{node} in_{node} vbn vdds 0 cmp_iso_c{tag}",
                      f"x_{node} ip_{node} in_{node} clk_{node} outp_{node} outn_{node} vdds 0 cmp_sign_c{tag}",
                      f"Nld_{node} ld_{node} outp_{node} 0 0 nmos_lvt l=20n nfin=2"]
            lines += [f"cw{net}_{node} {net}_{node} 0 {{wire_c}}"
                      for net in ("xp", "xn", "cp", "cn", "ip", "in", "clk", "outp", "outn", "ld")]
            vectors += [f"v(acc_{node})", f"v(outp_{node})", f"v(outn_{node})"]
    body = "\n".join(lines) + "\n" + chain_start(nodes, vdd) + ".options klu\n"
    return (lambda tran: body + ".control\n" + tran + "wrdata chains.txt " + " ".join(vectors) + "\n.endc\n.end\n"), \
        stop, count, vectors


def chain_offsets(netlist, vdd):
    """Each seed's tap-sign offset referred to the tap, in chop state 0 and in state 1."""
    from benches import lane
    analysis, stop, count, vectors = chain_offset_deck(netlist, vdd)
    folder = ngspice.workdir("chains")
    lane.transient(analysis, stop, folder, "chains", OFFSET_LIMITS)
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "chains.txt", len(vectors)))
    rises = STROBE_START + np.arange(count) * STROBE_PERIOD
    found = {0: [], 1: []}
    controls = {}
    for index, vector in enumerate(vectors[1::3]):
        node = vector[6:-1]
        state = int(node[1])
        level, outp, outn = (columns[:, 1 + 3 * index + offset] for offset in range(3))
        levels = np.interp(rises + EDGE / 2, time, level)
        early, late = ((np.interp(rises + delay, time, outp) - np.interp(rises + delay, time, outn) > vdd / 2).astype(int)
                       for delay in (OFFSET_READ, STROBE_PERIOD - 20e-12))
        if state:
            early, late = 1 - early, 1 - late
        if node.endswith("control"):
            controls[state] = searched_trip(levels, early, late) if 0 < late.sum() < late.size else math.nan
            continue
        found[state].append(searched_trip(levels, early, late))
    check_chain_controls(controls)
    return np.array(found[0]), np.array(found[1])


def check_chain_controls(controls):
    """The control's sign comparator carries a pair offset, which referred to the tap must show
    with opposite signs in the two chop states."""
    for state in (0, 1):
        if not math.isfinite(controls.get(state, math.nan)):
            raise BenchError(f"the tap-sign control in chop state {state} found no trip point")
    if not controls[0] < -CONTROL_OFFSET / 4 < CONTROL_OFFSET / 4 < controls[1]:
        raise BenchError(f"the tap-sign control tripped at {1000 * controls[0]:+.1f} mV and {1000 * controls[1]:+.1f} mV "
                         "in the two chop states, so the swap or delvtrand is not applied")


def dac_deck(vdd):
    lines = ["modulus DAC at every code", ngspice.header().strip(), ngspice.cells().strip(),
             "vdd vdd 0 {vdd}", "ibias 0 ibias 50u", "rbias ibias 0 1meg", "xbias ibias vbn vcm_in vdd 0 bias",
             "vclk clk 0 0"]
    lines += [f"vmod{bit} mod{bit} 0 dc 0" for bit in range(MODULUS_BITS)]
    lines.append("xdac mod0 mod1 mod2 mod3 mod4 refp refn vbn vdd 0 mod_dac")
    lines += ["vsp sp 0 {vdd - 0.163}", "vsn sn 0 {vdd - 0.163}",
              "xhi sp sn refp refn clk hi hib vdd 0 cmp_mod", "xlo sn sp refp refn clk lo lob vdd 0 cmp_mod"]
    lines.append(".control")
    for code in range(MODULUS_STEPS + 1):
        lines += [f"alter vmod{bit} dc = {vdd if (code >> bit) & 1 else 0.0}" for bit in range(MODULUS_BITS)]
        lines += ["op", f"let dac_level_{code} = v(refp) - v(refn)", f"print dac_level_{code}",
                  f"let dac_current_{code} = -i(vdd)", f"print dac_current_{code}",
                  f"let dac_common_{code} = (v(refp) + v(refn)) / 2", f"print dac_common_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_levels(vdd):
    found = ngspice.measures(ngspice.run(dac_deck(vdd), ngspice.workdir("dac"), "dac"))
    names = [f"dac_level_{code}" for code in range(MODULUS_STEPS + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the DAC deck printed no {', '.join(missing[:3])}")
    commons = [found.get(f"dac_common_{code}", math.nan) for code in range(MODULUS_STEPS + 1)]
    print(f"DAC supply current {1e6 * found.get(f'dac_current_{MODULUS_CODE}', math.nan):.1f} uA "
          f"at code {MODULUS_CODE}, bias cell included", file=sys.stderr)
    return np.array([found[name] for name in names]), np.array(commons)


def lane_commons(vdd):
    """Common modes at the front end's operating point with the reset codes: s, the DAC's outputs,
    each tap and each isolated tap."""
    from benches import lane, logic
    names = {"y": ("yp", "yn"), "s": ("sp", "sn"), "ref": ("refp", "refn")}
    names.update({f"x{tap}": (f"x{tap}p", f"x{tap}n") for tap in range(4)})
    names.update({f"i{tap}": (f"i{tap}p", f"i{tap}n") for tap in range(4)})
    deck = ("* common modes of the comparators' inputs\n"
            + lane.library({"channel", "inbuf", "delay_line", "combiner", "gain", "slicer"})
            + lane.front_end(logic.RESET_TAPS, lane.section_codes(ngspice.corner()), vdd)
            + ".control\nop\n"
            + "".join(f"let common_{name} = (v({plus}) + v({minus})) / 2\nprint common_{name}\n"
                      for name, (plus, minus) in names.items())
            + ".endc\n.end\n")
    found = ngspice.measures(ngspice.run(deck, ngspice.workdir("commons"), "commons"))
    missing = [name for name in names if f"common_{name}" not in found]
    if missing:
        raise BenchError(f"the operating point printed no common mode of {', '.join(missing)}")
    return {name: found[f"common_{name}"] for name in names}


def trip_instances(codes=TRIP_CODES, taps=range(4)):
    """Every comparator of the trip search with the input level it trips at on an ideal die."""
    found = [(kind, code, history) for kind in ("hi", "lo") for code in codes for history in HISTORIES]
    return found + [("sign", tap, history) for tap in taps for history in HISTORIES]


def trip_name(instance):
    kind, index, history = instance
    return f"{kind}{index}{history[0]}"


def step_source(plus, minus, common, points, scale=1.0):
    """A differential source held at each (time, value) from its time on, 10 ps edges."""
    text = {}
    for node, sign in ((plus, 1), (minus, -1)):
        level = [common + sign * scale * points[0][1] / 2]
        pieces = [f"0 {level[0]:.6g}"]
        for at, value in points[1:]:
            pieces += [f"{at:.5e} {level[-1]:.6g}", f"{at + EDGE:.5e} {common + sign * scale * value / 2:.6g}"]
            level.append(common + sign * scale * value / 2)
        text[node] = " ".join(pieces)
    return text


def trip_deck(vdd, levels, commons, drive):
    """One run of the search: each comparator sees a preset level at the first strobe and its test
    level at the second.

    s comes from the gain stage, whose inputs sit at the combiner's output common mode, so its
    common mode and impedance are the lane's, and a data slicer on the same strobe loads and
    kicks it. Each modulus comparator has a DAC of its own with the slicer copy, and its s and
    DAC also carry the other modulus comparator, as s and the DAC do in the lane. A tap reaches
    its isolation stage through the delay section's 600 ohm a side at the lane's common mode."""
    lines = ["comparator trip points", ngspice.header().strip(), ngspice.cells().strip(), "vdd vdd 0 {vdd}",
             "ibias 0 ibias 50u", "rbias ibias 0 1meg", "xbias ibias vbn vcm_in vdd 0 bias",
             f"vclk clks 0 {strobe_train(2, period=TRIP_PERIOD, start=TRIP_START)}"]
    vectors = []
    for instance in levels:
        if instance[0] == "sign":
            continue
        code, tag = instance[1], trip_name(instance)
        lines += [f"vmod{bit}_{tag} mod{bit}_{tag} 0 {vdd if (code >> bit) & 1 else 0.0}" for bit in range(MODULUS_BITS)]
        lines.append(f"xdac_{tag} " + " ".join(f"mod{bit}_{tag}" for bit in range(MODULUS_BITS))
                     + f" refp_{tag} refn_{tag} vbn vdd 0 mod_dac")
        lines += [f"rkick_{tag} clks kick_{tag} {CLOCK_OHMS}",
                  f"xkick_{tag} refp_{tag} refn_{tag} kick_{tag} kickp_{tag} kickn_{tag} vdd 0 slicer"]
        lines += [f"cw{net}_{tag} {net}_{tag} 0 {{wire_c}}" for net in ("refp", "refn", "kick", "kickp", "kickn")]
    for instance, (preset, test) in levels.items():
        kind, index, history = instance
        node = trip_name(instance)
        points = [(0.0, 0.0), (50e-12, preset), (TRIP_CHANGE, test)]
        lines.append(f"rclk_{node} clks clk_{node} {CLOCK_OHMS}")
        if kind == "sign":
            common = commons[f"x{index}"]
            text = step_source("p", "n", common, points)
            lines += [f"vxp_{node} sxp_{node} 0 pwl({text['p']})", f"vxn_{node} sxn_{node} 0 pwl({text['n']})",
                      f"rxp_{node} sxp_{node} xp_{node} {TAP_OHMS}", f"rxn_{node} sxn_{node} xn_{node} {TAP_OHMS}",
                      f"xchop_{node} xp_{node} xn_{node} 0 cp_{node} cn_{node} vbn vdd 0 cmp_chop",
                      f"xiso_{node} cp_{node} cn_{node} ip_{node} in_{node} vbn vdd 0 cmp_iso",
                      f"x_{node} ip_{node} in_{node} clk_{node} outp_{node} outn_{node} vdd 0 cmp_sign"]
            nets = ("xp", "xn", "cp", "cn", "ip", "in", "clk", "outp", "outn")
            vectors += [f"v(xp_{node})-v(xn_{node})"]
        else:
            sign = 1 if kind == "hi" else -1
            text = step_source("p", "n", commons["y"], points, sign * drive[instance])
            inputs, partner = f"sp_{node} sn_{node}", f"sn_{node} sp_{node}"
            if kind == "lo":
                inputs, partner = partner, inputs
            lines += [f"vyp_{node} yp_{node} 0 pwl({text['p']})", f"vyn_{node} yn_{node} 0 pwl({text['n']})",
                      f"xgain_{node} yp_{node} yn_{node} sp_{node} sn_{node} vbn vdd 0 gain",
                      f"rslice_{node} clks slice_{node} {CLOCK_OHMS}",
                      f"xslice_{node} sp_{node} sn_{node} slice_{node} so_{node} sob_{node} vdd 0 slicer",
                      f"x_{node} {inputs} refp_{node} refn_{node} clk_{node} outp_{node} outn_{node} vdd 0 cmp_mod",
                      f"xpartner_{node} {partner} refp_{node} refn_{node} clk_{node} pp_{node} pn_{node} vdd 0 cmp_mod"]
            nets = ("yp", "yn", "sp", "sn", "slice", "so", "sob", "clk", "outp", "outn", "pp", "pn")
            vectors += [f"v(sp_{node})-v(sn_{node})"]
        lines += [f"cw{net}_{node} {net}_{node} 0 {{wire_c}}" for net in nets]
        vectors += [f"v(outp_{node})", f"v(outn_{node})"]
    body = "\n".join(lines) + "\n"
    return (lambda tran: body + ".control\n" + tran + "wrdata waves.txt " + " ".join(vectors) + "\n.endc\n.end\n"), \
        vectors


def trip_run(vdd, levels, commons, drive, folder, name):
    """Each comparator's input levels at its test and preset strobes, and its preset and test decisions."""
    from benches import lane
    analysis, vectors = trip_deck(vdd, levels, commons, drive)
    strobe = TRIP_START + TRIP_PERIOD
    (folder / "waves.txt").unlink(missing_ok=True)
    lane.transient(analysis, strobe + TRIP_READ + 10e-12, folder, name, TRIP_LIMITS)
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "waves.txt", len(vectors)))
    found = {}
    for index, instance in enumerate(levels):
        level, outp, outn = (columns[:, 3 * index + offset] for offset in range(3))
        decided = [int(np.interp(at, time, outp) - np.interp(at, time, outn) > vdd / 2)
                   for at in (TRIP_CHANGE - 20e-12, strobe + TRIP_READ)]
        sign = -1 if instance[0] == "lo" else 1
        value, preset = (sign * float(np.interp(at, time, level)) for at in (strobe, TRIP_START))
        found[instance] = (value, preset, decided[0], decided[1])
    return found


def drive_run(vdd, levels, commons, drive, folder):
    """s at the test strobe and at the preset strobe for each modulus comparator's levels, from its
    gain stage alone, and each code's DAC level; the deck holds no comparator, slicer or clock."""
    from benches import lane
    lines = ["gain stages and DACs of the trip search", ngspice.header().strip(), ngspice.cells().strip(),
             "vdd vdd 0 {vdd}", "ibias 0 ibias 50u", "rbias ibias 0 1meg", "xbias ibias vbn vcm_in vdd 0 bias"]
    vectors = []
    codes = sorted({code for kind, code, _ in levels})
    for code in codes:
        lines += [f"vmod{bit}_{code} mod{bit}_{code} 0 {vdd if (code >> bit) & 1 else 0.0}" for bit in range(MODULUS_BITS)]
        lines.append(f"xdac_{code} " + " ".join(f"mod{bit}_{code}" for bit in range(MODULUS_BITS))
                     + f" refp_{code} refn_{code} vbn vdd 0 mod_dac")
        lines += [f"cw{net}_{code} {net}_{code} 0 {{wire_c}}" for net in ("refp", "refn")]
        vectors.append(f"v(refp_{code})-v(refn_{code})")
    for instance, (preset, test) in levels.items():
        kind = instance[0]
        node = trip_name(instance)
        points = [(0.0, 0.0), (50e-12, preset), (TRIP_CHANGE, test)]
        text = step_source("p", "n", commons["y"], points, (1 if kind == "hi" else -1) * drive[instance])
        lines += [f"vyp_{node} yp_{node} 0 pwl({text['p']})", f"vyn_{node} yn_{node} 0 pwl({text['n']})",
                  f"xgain_{node} yp_{node} yn_{node} sp_{node} sn_{node} vbn vdd 0 gain"]
        lines += [f"cw{net}_{node} {net}_{node} 0 {{wire_c}}" for net in ("yp", "yn", "sp", "sn")]
        vectors.append(f"v(sp_{node})-v(sn_{node})")
    body = "\n".join(lines) + "\n"
    strobe = TRIP_START + TRIP_PERIOD
    lane.transient(lambda tran: body + ".control\n" + tran + "wrdata drive.txt " + " ".join(vectors)
                   + "\n.endc\n.end\n", strobe + 10e-12, folder, "drive", TRIP_LIMITS)
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "drive.txt", len(vectors)))
    first, at = ([float(np.interp(when, time, column)) for column in columns.T] for when in (TRIP_START, strobe))
    dacs = dict(zip(codes, at[:len(codes)]))
    signs = [1 if instance[0] == "hi" else -1 for instance in levels]
    found = {instance: sign * value for instance, sign, value in zip(levels, signs, at[len(codes):])}
    presets = {instance: sign * value for instance, sign, value in zip(levels, signs, first[len(codes):])}
    return found, presets, dacs


def next_test(records, centre, first):
    """The next level of one comparator's search: its centre first, then outwards from the side it
    has decided by the first step doubled at each run, then the middle of its bracket."""
    if not records:
        return centre
    low = [value for value, decision in records if not decision]
    high = [value for value, decision in records if decision]
    if low and high:
        return (max(low) + min(high)) / 2
    reach = first * 2 ** (len(records) - 1)
    return max(low) + reach if low else min(high) - reach


def bracket(records):
    """Width between the highest level decided low and the lowest decided high, infinite until
    both occur."""
    low = [value for value, decision in records if not decision]
    high = [value for value, decision in records if decision]
    return min(high) - max(low) if low and high else math.inf


def drive_for(pairs, wanted):
    """The combiner level at which s reaches the wanted level, from (combiner level, s) pairs of
    earlier runs: linear between the nearest pairs either side of it, from the two nearest where
    all lie on one side, and through zero while there is one pair."""
    table = [(float(drive), float(level)) for drive, level in pairs]
    if not table or not np.all(np.isfinite(table)) or not math.isfinite(wanted):
        raise BenchError("drive: at least one finite pair and a finite level are needed")
    below = sorted((pair for pair in table if pair[1] <= wanted), key=lambda pair: pair[1])
    above = sorted((pair for pair in table if pair[1] > wanted), key=lambda pair: pair[1])
    if below and above:
        first, second = below[-1], above[0]
    elif len(table) == 1:
        first, second = sorted([(0.0, 0.0), table[0]], key=lambda pair: pair[1])
    else:
        first, second = below[-2:] if below else above[:2]
    if not (second[0] > first[0] and second[1] > first[1]):
        raise BenchError(f"drive: s fell from {1000 * first[1]:.2f} to {1000 * second[1]:.2f} mV as the combiner level "
                         f"rose from {1000 * first[0]:.2f} to {1000 * second[0]:.2f} mV")
    return first[0] + (wanted - first[1]) * (second[0] - first[0]) / (second[1] - first[1])


def trip_points(vdd, commons, taps=range(4), steps=TRIP_STEPS):
    """Each comparator's trip point after a low and after a high decision, searched until its
    bracket is TRIP_FIRST_STEP / 2**steps wide. Levels are s for hi, -s for lo and the tap for
    sign; the modulus levels are read from each run, since the drive reaches s through the gain
    stage, whose gain a run of the gain stages alone measures first. Further runs of the gain
    stages alone set each modulus comparator's preset at s, TRIP_HISTORY past its DAC's level."""
    instances = trip_instances(taps=taps)
    targets = {instance: 0.0 if instance[0] == "sign" else modulus_level(instance[1]) for instance in instances}
    drive = {instance: 1.0 if instance[0] == "sign" else TRIP_DRIVE for instance in instances}
    centres = {instance: TRIP_SIGN_CENTRE if instance[0] == "sign" else targets[instance] for instance in instances}
    history = {instance: TRIP_HISTORY if instance[2] == "high" else -TRIP_HISTORY for instance in instances}
    # presets as levels at the combiner, so that a change of the test drive leaves them alone
    presets = {instance: (targets[instance] + history[instance]) * drive[instance] for instance in instances}
    wanted = {}
    folder = ngspice.workdir("trip")

    def levels(tests):
        return {instance: (presets[instance] / drive[instance], test) for instance, test in tests.items()}

    modulus = [instance for instance in instances if instance[0] != "sign"]
    if modulus:
        found, reached, dacs = drive_run(vdd, levels({instance: targets[instance] for instance in modulus}), commons,
                                         drive, folder)
        for instance in modulus:
            gain = found[instance] / targets[instance]
            if not 0.2 < gain < 5:
                raise BenchError(f"{trip_name(instance)}: s came out {gain:.2f} times the intended level")
            drive[instance] = TRIP_DRIVE / gain
            centres[instance] = dacs[instance[1]] + TRIP_LEAD
            wanted[instance] = dacs[instance[1]] + history[instance]
        pairs = {instance: [(presets[instance], reached[instance])] for instance in modulus}
        for index in range(PRESET_RUNS + 1):
            off = [instance for instance in modulus if abs(reached[instance] - wanted[instance]) > PRESET_TOLERANCE]
            if not off or index == PRESET_RUNS:
                break
            for instance in off:
                presets[instance] = drive_for(pairs[instance], wanted[instance])
            _, reached, _ = drive_run(vdd, levels({instance: targets[instance] for instance in modulus}), commons,
                                      drive, folder)
            for instance in off:
                pairs[instance].append((presets[instance], reached[instance]))
        if off:
            missed = ", ".join(f"{trip_name(instance)} {1000 * reached[instance]:.2f} mV against "
                               f"{1000 * wanted[instance]:.2f}" for instance in off)
            raise BenchError(f"the presets missed their level at s after {PRESET_RUNS} runs of the gain stages: {missed}")

    records = {instance: [] for instance in instances}
    combiner = {instance: [] for instance in modulus}
    width = TRIP_FIRST_STEP / 2 ** steps
    for index in range(TRIP_RUNS):
        pending = [instance for instance in instances if bracket(records[instance]) > width * 1.001]
        if not pending:
            break
        tests = {instance: next_test(records[instance], centres[instance], TRIP_FIRST_STEP) for instance in pending}
        # s in the whole deck comes out about 1% off the gain stage's own run, more than a bracket
        # at code 20, and the gain stage compresses towards the larger levels, so a modulus
        # comparator's test is asked at the combiner level that the earlier runs put at that s
        asked = {instance: drive_for(combiner[instance], test) / drive[instance] if combiner.get(instance) else test
                 for instance, test in tests.items()}
        found = trip_run(vdd, levels(asked), commons, drive, folder, f"trip_{index + 1}")
        for instance, (value, preset, first, decision) in found.items():
            if first != int(instance[2] == "high"):
                against = f" against a DAC level of {1000 * dacs[instance[1]]:.2f} mV" if instance in wanted else ""
                raise BenchError(f"{trip_name(instance)}: the first strobe did not decide {instance[2]} with its level "
                                 f"at {1000 * preset:.2f} mV{against}")
            records[instance].append((value, decision))
            if instance in combiner:
                combiner[instance].append((asked[instance] * drive[instance], value))
    unsettled = [instance for instance in instances if bracket(records[instance]) > width * 1.001]
    if unsettled:
        tried = "; ".join(f"{trip_name(instance)} " + ", ".join(f"{1000 * value:.2f} mV {'high' if decision else 'low'}"
                                                               for value, decision in records[instance])
                          for instance in unsettled)
        raise BenchError(f"no bracket {1000 * width:.2f} mV wide after {TRIP_RUNS} runs: {tried}")
    return {instance: trip_point(*zip(*records[instance])) for instance in instances}


def strobe_clock(count, start, period=KICK_PERIOD, high=UI):
    return strobe_train(count, high=high, period=period, start=start)


def chop_clock(count, start, period=KICK_PERIOD):
    """A chop state that starts low and changes half a period after each of count strobes."""
    points = ["0 0"]
    level = 0
    for index in range(count):
        at = start + index * period + period / 2
        points += [f"{at:.5e} {{{level * 1.0}*vdd}}", f"{at + EDGE:.5e} {{{(1 - level) * 1.0}*vdd}}"]
        level = 1 - level
    return "pwl(" + " ".join(points) + ")"


def kick_deck(vdd):
    start = 300e-12
    stop = start + KICK_STROBES * KICK_PERIOD
    lines = ["kickback onto a tap through its swap and isolation stage", ngspice.header().strip(),
             ngspice.cells().strip(), "vdd vdd 0 {vdd}", "ibias 0 ibias 50u", "rbias ibias 0 1meg",
             "xbias ibias vbn vcm_in vdd 0 bias", f"vclk clks 0 {strobe_clock(KICK_STROBES, start)}",
             f"vchop chops 0 {chop_clock(KICK_STROBES - 1, start)}", f"rchop chops chop {CLOCK_OHMS}"]
    vectors = ["v(clks)", "v(chop)"]
    for index, value in enumerate(KICK_INPUTS + (SETTLE_TAP,)):
        tag = f"k{index}"
        lines += [f"vxp_{tag} sxp_{tag} 0 {X_COMMON_MODE + value / 2:.6f}",
                  f"vxn_{tag} sxn_{tag} 0 {X_COMMON_MODE - value / 2:.6f}",
                  f"rxp_{tag} sxp_{tag} xp_{tag} {TAP_OHMS}", f"rxn_{tag} sxn_{tag} xn_{tag} {TAP_OHMS}",
                  f"rclk_{tag} clks clk_{tag} {CLOCK_OHMS}",
                  f"xchop_{tag} xp_{tag} xn_{tag} chop cp_{tag} cn_{tag} vbn vdd 0 cmp_chop",
                  f"xiso_{tag} cp_{tag} cn_{tag} ip_{tag} in_{tag} vbn vdd 0 cmp_iso",
                  f"xcmp_{tag} ip_{tag} in_{tag} clk_{tag} outp_{tag} outn_{tag} vdd 0 cmp_sign"]
        lines += [f"cw{net}_{tag} {net}_{tag} 0 {{wire_c}}"
                  for net in ("xp", "xn", "cp", "cn", "ip", "in", "clk", "outp", "outn")]
        vectors += [f"v(xp_{tag})", f"v(xn_{tag})", f"v(outp_{tag})", f"v(outn_{tag})", f"v(ip_{tag})-v(in_{tag})"]
    lines += [f".tran 0.5p {stop:.5e} 0 1p", ".control", "run", "wrdata kick.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, start


def kicks(vdd):
    text, vectors, start = kick_deck(vdd)
    folder = ngspice.workdir("kick")
    ngspice.run(text, folder, "kick")
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "kick.txt", len(vectors)))
    differential, common = [], []
    reads = start + np.arange(KICK_STROBES) * KICK_PERIOD + KICK_PERIOD / 2
    # every input is positive and the swap alternates, so the comparators decide high, low, high
    expected = 1 - 2 * (np.arange(KICK_STROBES) % 2)
    for index, value in enumerate(KICK_INPUTS + (SETTLE_TAP,)):
        plus, minus, outp, outn = (columns[:, 2 + 5 * index + offset] for offset in range(4))
        decided = np.interp(reads, time, outp) - np.interp(reads, time, outn)
        if np.any(expected * decided < vdd / 2):
            raise BenchError(f"the comparator at {1000 * value:.1f} mV did not decide high and low with the swap")
        if index < len(KICK_INPUTS):
            differential.append(kickback(time, plus - minus, start - 50e-12))
            common.append(kickback(time, (plus + minus) / 2, start - 50e-12))
    settled = chop_settling(time, columns[:, 1], columns[:, 0], columns[:, 6::5], vdd / 2)
    return differential, common, settled


def latency_deck(vdd):
    from benches import lane
    lines = ["isolation stage and tap-to-s latency", ngspice.header().strip(), ngspice.cells().strip(),
             ngspice.levels("combiner").strip(),
             "vdd vdd 0 {vdd}", "ibias 0 ibias 50u", "rbias ibias 0 1meg", "xbias ibias vbn vcm_in vdd 0 bias",
             lane.controls(lane.tap_lines([15, 0, 0, 0]), vdd).strip()]
    points = [(0.0, -LATENCY_STEP / 2), (LATENCY_RISE, -LATENCY_STEP / 2),
              (LATENCY_RISE + LATENCY_EDGE, LATENCY_STEP / 2), (LATENCY_FALL, LATENCY_STEP / 2),
              (LATENCY_FALL + LATENCY_EDGE, -LATENCY_STEP / 2)]
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{t:.5e} {X_COMMON_MODE + sign * v:.6f}" for t, v in points)
        lines += [f"vx0{side} sx0{side} 0 pwl({text})", f"rx0{side} sx0{side} x0{side} {TAP_OHMS}"]
    for tap in range(1, 4):
        lines += [f"vx{tap}p x{tap}p 0 {X_COMMON_MODE}", f"vx{tap}n x{tap}n 0 {X_COMMON_MODE}"]
    lines += ["xcomb x0p x0n x1p x1n x2p x2n x3p x3n " + " ".join(lane.TAP_LINES) + " yp yn vbn vdd 0 combiner",
              "xgain yp yn sp sn vbn vdd 0 gain", "vref refp 0 {vdd - 0.163}", "vrefn refn 0 {vdd - 0.163}"]
    lines += [f"xslicer{index} sp sn 0 slicer{index}p slicer{index}n vdd 0 slicer" for index in range(4)]
    lines += ["xhi sp sn refp refn 0 hi hib vdd 0 cmp_mod", "xlo sn sp refp refn 0 lo lob vdd 0 cmp_mod",
              "xchop x0p x0n 0 cp cn vbn vdd 0 cmp_chop", "xiso cp cn ip in vbn vdd 0 cmp_iso",
              "xsign ip in 0 sx sxb vdd 0 cmp_sign"]
    lines += [f"cw_{net} {net} 0 {{wire_c}}" for net in ("x0p", "x0n", "yp", "yn", "sp", "sn", "cp", "cn", "ip", "in")]
    vectors = ["v(x0p)-v(x0n)", "v(sp)-v(sn)", "v(ip)-v(in)"]
    lines += [f".tran 0.5p {LATENCY_STOP:.5e} 0 1p", ".control", "run", "wrdata latency.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def latencies(vdd):
    text, vectors = latency_deck(vdd)
    folder = ngspice.workdir("latency")
    ngspice.run(text, folder, "latency")
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "latency.txt", len(vectors)))
    found = []
    for at in (LATENCY_RISE, LATENCY_FALL):
        span = LATENCY_FALL - LATENCY_RISE - 50e-12
        to_s = step_delay(time, columns[:, 0], columns[:, 1], at, span)
        to_isolated = step_delay(time, columns[:, 0], columns[:, 2], at, span)
        found.append((to_s, to_isolated))
    return found


def skew_deck(vdd, folder):
    from benches import lane
    lines = lane.interpolator_lines(0, 16)
    lines.update({f"mod{bit}": (MODULUS_CODE >> bit) & 1 for bit in range(MODULUS_BITS)})
    ports = ["cki_p", "cki_n", "ckq_p", "ckq_n", *lane.PI_LINES, "dck_p", "dck_n", "eck_p", "eck_n", "enable",
             "strobe", "pid_p", "pid_n", "vbn", "vdd", "0"]
    outputs = list(CMA_NAMES) + ["cma_valid"]
    clocking = "xclocking " + " ".join(ports) + " clocking_strobed"
    deser = "xdeser sp sn dck_p dck_n eck_p eck_n " + " ".join(lane.OUTPUTS) + " ab c cb vdd 0 deser_phases"
    comparators = ("xcmp sp sn x0p x0n x1p x1n x2p x2n x3p x3n mod0 mod1 mod2 mod3 mod4 strobe ab c cb d0 enable "
                   + " ".join(outputs) + " vbn vdd 0 comparators")

    # s and the modulus level as the first strobe finds them
    common = vdd - S_COMMON_BELOW_SUPPLY
    modulus = modulus_level(MODULUS_CODE)
    inputs = {"sp": common + SKEW_LEVELS[0] / 2, "sn": common - SKEW_LEVELS[0] / 2,
              "xcmp.refp": common + modulus / 2, "xcmp.refn": common - modulus / 2}
    # the clocks rest high, where clock_hold holds them in the lane deck, and SKEW_CHANGE is timed
    # for the divider phase that this start gives
    start = lane.clock_load_start([clocking, deser, comparators], vdd, "xclocking", inputs, high=True)

    body = ("* strobe and slicer clock in the lane's load\n" + lane.library({"clocking", "deser"})
            + ngspice.levels("comparators") + lane.inverter(folder)
            + lane.clocks_deck(SKEW_STOP, 0.0) + start
            + lane.bias_deck() + f"vdd vdd 0 {vdd}\n" + lane.drivers(lines, vdd)
            + "xbias ibias vbn vcm_in vdd 0 bias\n"
            + f"vsd sd 0 pwl({skew_steps(SKEW_LEVELS)})\n"
            + f"bsp sp_source 0 v={vdd - S_COMMON_BELOW_SUPPLY}+v(sd)/2\n"
            + f"bsn sn_source 0 v={vdd - S_COMMON_BELOW_SUPPLY}-v(sd)/2\n"
            + "rsp sp_source sp 950\nrsn sn_source sn 950\n"
            + "".join(f"vx{tap}{side} x{tap}{side} 0 pwl({skew_steps([X_COMMON_MODE + sign * level / 2 for level in levels])})\n"
                      for tap, levels in enumerate(zip(*SKEW_TAPS)) for side, sign in (("p", 1), ("n", -1)))
            + clocking + "\n" + deser + "\n" + comparators + "\n"
            + lane.loads(lane.OUTPUTS + outputs)
            + lane.wires(["vbn", "vcm_in", "sp", "sn", "dck_p", "dck_n", "eck_p", "eck_n", "strobe", "enable",
                          "ab", "c", "cb"]))
    names = ["dck_p", "strobe", "clk2g", "cma_valid", *CMA_NAMES, "v(sp)-v(sn)", "v(xcmp.refp)-v(xcmp.refn)"]
    names += [f"v(x{tap}p)-v(x{tap}n)" for tap in range(4)]
    names.append("v(xcmp.chop)")
    vectors = [name if name.startswith("v(") else f"v({name})" for name in names]
    return body, vectors


def skew_steps(levels):
    """PWL points holding each level for one strobe, with 20 ps steps between strobes."""
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        at = SKEW_CHANGE + (index - 1) * TRIP_PERIOD
        points += [f"{at:.5e} {levels[index - 1]:.6g}", f"{at + 20e-12:.5e} {levels[index]:.6g}"]
    return " ".join(points)


def skew_and_function(vdd):
    from benches import lane
    from benches import pi as interpolator
    folder = ngspice.workdir("skew")
    body, vectors = skew_deck(vdd, folder)
    lane.transient(lambda tran: body + ".control\n" + tran + "wrdata skew.txt " + " ".join(vectors)
                   + "\n.endc\n.end\n", SKEW_STOP, folder, "skew")
    interpolator.check_start((folder / "skew.log").read_text(errors="replace"))
    time, columns = slicer.distinct(*ngspice.wrdata(folder / "skew.txt", len(vectors)))
    settled = time >= SKEW_SETTLE
    time, columns = time[settled], columns[settled]
    count = len(CMA_NAMES)
    skews = strobe_skew(time, columns[:, 1], columns[:, 0], vdd / 2)
    instants, bits = read_samples(time, columns[:, 2], columns[:, 3], columns[:, 4:4 + count], columns[:, 1], vdd / 2)
    result = compare_samples(instants, bits, time, columns[:, 4 + count], columns[:, 6 + count:10 + count],
                             modulus_level(MODULUS_CODE), 0.0)
    level = columns[:, 5 + count]
    print(f"DAC level under the strobes {1000 * level.min():.2f} to {1000 * level.max():.2f} mV", file=sys.stderr)
    print("cma_chop at the samples: " + " ".join(str(bit) for bit in bits[:, CMA_NAMES.index("cma_chop")]),
          file=sys.stderr)
    return skews, result, chop_timing(time, columns[:, 10 + count], columns[:, 1], vdd / 2)


def other_runs(vdd):
    """The DAC, kickback, latency, skew and trip runs of the bench, in order."""
    levels, commons = dac_levels(vdd)
    error, code = dac_error(levels)
    for index, (value, common) in enumerate(zip(levels, commons)):
        print(f"code {index:2d}: {1000 * value:7.2f} mV, common mode {1000 * common:.1f} mV", file=sys.stderr)

    differential, common, settled = kicks(vdd)
    for value, kick, shared in zip(KICK_INPUTS, differential, common):
        print(f"kickback at {1000 * value:.1f} mV: {1000 * kick:.3f} mV differential, {1000 * shared:.3f} mV common",
              file=sys.stderr)
    print("isolated taps within 1 mV after each swap of the kick deck: "
          + ", ".join(f"{1e12 * value:.1f}" for value in settled) + " ps", file=sys.stderr)

    steps = latencies(vdd)
    for (to_s, to_isolated), name in zip(steps, ("rising", "falling")):
        print(f"{name} step: x to s {1e12 * to_s:.2f} ps, x to isolated tap {1e12 * to_isolated:.2f} ps",
              file=sys.stderr)
    worst_latency = max((isolated - to_s for to_s, isolated in steps), key=abs)

    skews, (samples, near, mismatches), (after, before) = skew_and_function(vdd)
    print(f"strobe minus dck_p: {', '.join(f'{1e12 * value:.2f}' for value in skews)} ps", file=sys.stderr)
    for later, earlier in zip(after, before):
        print(f"chop change {1e12 * later:.1f} ps after a strobe and {1e12 * earlier:.1f} ps before the next",
              file=sys.stderr)

    commons = lane_commons(vdd)
    print("common modes at the front end's operating point: "
          + ", ".join(f"{name} {1000 * value:.1f} mV" for name, value in commons.items()), file=sys.stderr)
    trips = trip_points(vdd, commons)
    for (kind, index, history), value in trips.items():
        target = 0.0 if kind == "sign" else modulus_level(index)
        label = f"tap {index}" if kind == "sign" else f"code {index}"
        print(f"{kind} {label} after a {history} decision: trips at {1000 * value:.2f} mV, "
              f"{1000 * (value - target):+.2f} mV from its threshold", file=sys.stderr)
    errors = trip_errors(trips)
    sign_errors = [value for (kind, _, _), value in trips.items() if kind == "sign"]
    return (error, code, differential, steps, worst_latency, skews, samples, near, mismatches, errors, sign_errors,
            (after, before, settled))


def ramps(netlist, vdd):
    return offsets(netlist, vdd), chain_offsets(netlist, vdd)


def chains_alone():
    """The tap-sign offset deck alone, for the row at the cold end of the range."""
    straight, crossed = chain_offsets(netlist_text(), supply())
    for seed, first, second in zip(SEEDS, straight, crossed):
        print(f"seed {seed:2d}: tap-sign offset at the tap {1000 * first:+.2f} mV straight, {1000 * second:+.2f} mV "
              "swapped", file=sys.stderr)
    print(f"tap_sign_offset_3sigma_mv = {1000 * max(three_sigma(straight), three_sigma(crossed)):.2f}")
    print(f"tap_sign_residual_3sigma_mv = {1000 * three_sigma((straight + crossed) / 2):.2f}")
    return 0


def offsets_alone():
    """The offset deck of both comparators alone, for the row at the hot, low-supply end of the range."""
    found = offsets(netlist_text(), supply())
    for kind, values in found.items():
        print(f"{kind}: mean offset {1000 * np.mean(values):+.2f} mV over {len(values)} seeds", file=sys.stderr)
    print(f"mod_offset_3sigma_mv = {1000 * three_sigma(found['cmp_mod']):.2f}")
    print(f"sign_offset_3sigma_mv = {1000 * three_sigma(found['cmp_sign']):.2f}")
    return 0


PARTS = {"chains": chains_alone, "offsets": offsets_alone}


def main():
    vdd = supply()
    netlist = netlist_text()

    # the offset ramps over every seed are the longest runs, so they go on beside the others
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        ramp = pool.submit(ramps, netlist, vdd)
        figures = other_runs(vdd)
        found, (straight, crossed) = ramp.result()
    for kind, values in found.items():
        print(f"{kind}: mean offset {1000 * np.mean(values):+.2f} mV over {len(values)} seeds", file=sys.stderr)
    for seed, first, second in zip(SEEDS, straight, crossed):
        print(f"seed {seed:2d}: tap-sign offset at the tap {1000 * first:+.2f} mV straight, {1000 * second:+.2f} mV "
              "swapped", file=sys.stderr)
    (error, code, differential, steps, worst_latency, skews, samples, near, mismatches, errors, sign_errors,
     (after, before, settled)) = figures

    print(f"mod_offset_3sigma_mv = {1000 * three_sigma(found['cmp_mod']):.2f}")
    print(f"sign_offset_3sigma_mv = {1000 * three_sigma(found['cmp_sign']):.2f}")
    print(f"tap_sign_offset_3sigma_mv = {1000 * max(three_sigma(straight), three_sigma(crossed)):.2f}")
    print(f"tap_sign_residual_3sigma_mv = {1000 * three_sigma((straight + crossed) / 2):.2f}")
    print(f"seeds = {len(found['cmp_mod'])}")
    print(f"kickback_mv = {1000 * max(differential):.3f}")
    print(f"strobe_skew_ps = {1e12 * float(np.max(np.abs(skews))):.2f}")
    print(f"dac_worst_error_mv = {1000 * error:.2f}")
    print(f"dac_worst_code = {code}")
    print(f"iso_latency_ps = {1e12 * float(np.mean([isolated for _, isolated in steps])):.2f}")
    print(f"iso_latency_error_ps = {1e12 * worst_latency:.2f}")
    print(f"function_samples = {samples}")
    print(f"function_near_threshold = {near}")
    print(f"function_mismatches = {mismatches}")
    print(f"chop_after_strobe_ps = {1e12 * float(np.min(after)):.1f}")
    print(f"chop_before_strobe_ps = {1e12 * float(np.min(before)):.1f}")
    print(f"chop_settle_ps = {1e12 * float(np.max(settled)):.1f}")
    print(f"chop_margin_ps = {1e12 * float(np.min(before) - np.max(settled)):.1f}")
    print(f"modulus_trip_error_mv = {1000 * signed_worst([errors['hi'], errors['lo']]):.2f}")
    print(f"sign_trip_error_mv = {1000 * signed_worst(sign_errors):.2f}")
    return 0


if __name__ == "__main__":
    from benches import cputime
    part = sys.argv[1] if len(sys.argv) > 1 else None
    if part is not None and part not in PARTS:
        print(f"cmp bench failed: no part {part}", file=sys.stderr)
        sys.exit(2)
    cputime.report(f"cmp_{part}" if part else "cmp")
    try:
        sys.exit(PARTS[part]() if part else main())
    except (BenchError, slicer.BenchError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"cmp bench failed: {error}", file=sys.stderr)
        sys.exit(1)

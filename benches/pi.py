#!/usr/bin/env python3
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from model import picode  # noqa: E402

PERIOD = 125e-12
CODES = picode.CODES
STEP = PERIOD / CODES
CLOCK_LOW = 0.35
CLOCK_HIGH = 0.65
CLOCK_EDGE = 20e-12
JITTER = 0.3e-12
SEED = 20261220
START = 100e-12
PRE_ROLL = 8
PERIODS_PER_CODE = 2
LINE_EDGE = 20e-12
CHANGE_AFTER = PERIOD / 4
LINE_RESISTANCE = 500
SLICER_CLOCK_NMOS_FINS = 40
SLICER_CLOCK_PMOS_FINS = 20
MAX_STEP = "3p"
OUTPUTS = ("dck_p", "dck_n", "eck_p", "eck_n")


class MeasurementError(ValueError):
    pass


# waveform measurements

def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and value vectors must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, values


def crossings(time, values, level, rising=True):
    """Times where a waveform passes level in the given direction, by linear interpolation."""
    time, values = _checked(time, values)
    above = values - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def circular_mean(offsets, period):
    """Mean of time offsets taken modulo period, in [0, period)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0:
        raise MeasurementError("no edges to average")
    angle = 2 * math.pi * offsets / period
    mean = math.atan2(np.sin(angle).mean(), np.cos(angle).mean())
    return (mean / (2 * math.pi) * period) % period


def in_window(edges, window):
    start, stop = window
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


def phase_after_reference(edges, references, period):
    """Mean delay of edges after the latest reference edge, modulo period."""
    references = np.sort(np.asarray(references, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no clock edge in the window")
    index = np.searchsorted(references, edges, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("a clock edge comes before the first reference edge")
    return circular_mean(edges - references[index], period)


def unwrap(phases, period):
    """Phases per code made continuous: each step is taken in (-period/2, period/2]."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasurementError("phases must be a list of numbers")
    steps = (np.diff(phases) + period / 2) % period - period / 2
    return np.concatenate(([phases[0]], phases[0] + np.cumsum(steps)))


def linearity(phases, period, codes=CODES):
    """INL and DNL of a full turn of codes, against a slope of period per turn.

    phases are the unwrapped phases of codes 0..n-1. The INL is the largest
    distance from the line of that slope through their mean; the DNL takes the
    step from the last code back to the first as well.
    """
    phases = np.asarray(phases, dtype=float)
    count = phases.size
    if count != codes or not np.all(np.isfinite(phases)):
        raise MeasurementError(f"need the phase of all {codes} codes, got {count}")
    step = period / count
    span = phases[-1] - phases[0]
    if abs(span - (count - 1) * step) > period / 4:
        raise MeasurementError(f"phases span {span * 1e12:.1f} ps, not about one turn")
    residual = phases - step * np.arange(count)
    residual -= residual.mean()
    steps = np.diff(np.concatenate((phases, [phases[0] + period])))
    return float(np.abs(residual).max()), float(np.abs(steps - step).max()), steps


def time_average(time, values):
    """Mean of a sampled waveform over its span, each sample weighted by the time around it."""
    time, values = _checked(time, values)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def duty_cycle(rises, falls, period):
    """High time after each rising edge, in percent of period, averaged."""
    rises = np.asarray(rises, dtype=float)
    falls = np.sort(np.asarray(falls, dtype=float))
    if rises.size == 0:
        raise MeasurementError("no rising edge for the duty cycle")
    index = np.searchsorted(falls, rises, side="right")
    if np.any(index >= falls.size):
        raise MeasurementError("a rising edge has no falling edge after it")
    high = falls[index] - rises
    if np.any(high >= period):
        raise MeasurementError("a falling edge is missing")
    return float(100 * high.mean() / period)


def skew(edges, targets, expected, period):
    """Mean of (nearest edge to target + expected) - target, each within a quarter period."""
    edges = np.sort(np.asarray(edges, dtype=float))
    targets = np.asarray(targets, dtype=float)
    if edges.size == 0 or targets.size == 0:
        raise MeasurementError("no edges for the skew")
    values = []
    for target in targets:
        nearest = edges[np.argmin(np.abs(edges - target - expected))]
        value = nearest - target
        if abs(value - expected) > period / 4:
            raise MeasurementError("no edge within a quarter period of where it was expected")
        values.append(value)
    return float(np.mean(values))


def worst(values, target):
    """The value farthest from target."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no values to choose the worst from")
    return max(values, key=lambda value: abs(value - target))


# stimulus

def supply():
    """The corner's vdd, which sets the code line levels and the clock thresholds."""
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ngspice.SimulationError("SIGNOFF_VDD is not set; run the bench through signoff")
    return float(value)


def clock_edges(count, delay, rng):
    """Rising and falling crossing times of one differential clock, jittered."""
    nominal = START + delay + PERIOD * np.arange(count)
    rises = nominal + rng.normal(0, JITTER, count)
    falls = nominal + PERIOD / 2 + rng.normal(0, JITTER, count)
    return rises, falls


def behavioural_pwl(name, points):
    """A piecewise-linear voltage on the node {name}_source from a behavioural source.

    A PWL source cuts the step to a tenth at each of a clock's corners and lets it grow back, and
    a behavioural source sets no breakpoints. Past its last point a behavioural pwl() carries on
    along its last segment, so the last level is held by one more point a second later. The
    starting level is a DC source in series, so that the operating point does not rest on the
    behavioural source.
    """
    start = points[0][1]
    held = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    pairs = ", ".join(f"{time:.6e}, {value:.4f}" for time, value in held)
    return [f"v{name} {name}_source {name}_ramp dc {start:.4f}",
            _wrap(f"b{name} {name}_ramp 0 v = {-start:.4f} + pwl(time, {pairs})")]


def clock_source(name, plus, minus, rises, falls):
    middle = (CLOCK_LOW + CLOCK_HIGH) / 2
    half = CLOCK_EDGE / 2
    # start at the crossing level, so the operating point sees a balanced clock
    points_plus = [(0.0, middle), (rises[0] - half, middle), (rises[0] + half, CLOCK_HIGH)]
    for rise, fall in zip(rises[1:], falls[:-1]):
        points_plus += [(fall - half, CLOCK_HIGH), (fall + half, CLOCK_LOW),
                        (rise - half, CLOCK_LOW), (rise + half, CLOCK_HIGH)]
    points_minus = [(time, CLOCK_LOW + CLOCK_HIGH - value) for time, value in points_plus]
    lines = []
    for side, node, points in (("p", plus, points_plus), ("n", minus, points_minus)):
        lines += behavioural_pwl(f"{name}{side}", points)
        lines.append(f"r{name}{side} {name}{side}_source {node} 50")
    return lines


def code_sources(prefix, schedule, vdd):
    """PWL sources for the 20 control lines of one interpolator.

    schedule is a list of (time, code); the first code holds from time zero.
    """
    words = [picode.lines(code) for _, code in schedule]
    names = [f"{prefix}_therm{j}" for j in range(picode.UNITS)] + [f"{prefix}_quad{j}" for j in range(4)]
    lines = []
    for line, name in enumerate(names):
        levels = [(therm + quad)[line] for therm, quad in words]
        points = [(0.0, levels[0])]
        for (time, _), before, after in zip(schedule[1:], levels, levels[1:]):
            if before != after:
                points += [(time - LINE_EDGE / 2, before), (time + LINE_EDGE / 2, after)]
        pwl = " ".join(f"{time * 1e12:.4f}p {level * vdd:.4f}" for time, level in points)
        lines.append(f"v{name} {name}_source 0 pwl({pwl})")
        lines.append(f"r{name} {name}_source {name} {LINE_RESISTANCE}")
    return lines


def converter_start(vdd, clocking="xclocking.xstrobed", high=False):
    """Initial levels of the cross-coupled pair in both CML-to-CMOS converters below clocking.

    While the clock rests, each converter's pair holds either state, and without a start the
    operating point lands on its unstable middle, which ngspice could not solve at ss and -10 C.
    Both start with cp low and cn high (dck_p and eck_p low), or the other way round when high is
    set, and the first clock edges set the pair.
    """
    cp, cn = (f"{vdd:.4f}", "0") if high else ("0", f"{vdd:.4f}")
    levels = []
    for converter in ("xcmd", "xcme"):
        levels += [f"v({clocking}.{converter}.cp)={cp}", f"v({clocking}.{converter}.cn)={cn}"]
    return ".ic " + " ".join(levels)


def deck(title, data_schedule, edge_schedule, stop, periods, probes=()):
    vdd = supply()
    rng = np.random.default_rng(SEED)
    in_rises, in_falls = clock_edges(periods, 0.0, rng)
    q_rises, q_falls = clock_edges(periods, PERIOD / 4, rng)
    ports = ["cki_p", "cki_n", "ckq_p", "ckq_n"]
    ports += [f"pid_therm{j}" for j in range(16)] + [f"pid_quad{j}" for j in range(4)]
    ports += [f"pie_therm{j}" for j in range(16)] + [f"pie_quad{j}" for j in range(4)]
    ports += list(OUTPUTS) + ["vbn", "vdd_clocking", "0"]
    lines = [title, ngspice.header().rstrip(), ngspice.cells().rstrip(), ngspice.levels("clocking").rstrip()]
    lines += ["vsupply vdd 0 {vdd}", "vclocking vdd_clocking 0 {vdd}",
              "ibias vdd ibias 50u", "rbias vdd ibias 1meg", "cbias vdd ibias 1p",
              "xbias ibias vbn vcm_in vdd 0 bias"]
    lines += clock_source("cki", "cki_p", "cki_n", in_rises, in_falls)
    lines += clock_source("ckq", "ckq_p", "ckq_n", q_rises, q_falls)
    lines += code_sources("pid", data_schedule, vdd)
    lines += code_sources("pie", edge_schedule, vdd)
    lines.append(_wrap("xclocking " + " ".join(ports) + " clocking"))
    lines.append(converter_start(vdd))
    # every output drives the clock inputs of two slicers
    for output in OUTPUTS:
        lines.append(f"Nload_{output} 0 {output} 0 0 nmos_lvt l=20n nfin={2 * SLICER_CLOCK_NMOS_FINS}")
        lines.append(f"Nload_{output}_reset vdd {output} vdd vdd pmos_lvt l=20n nfin={2 * SLICER_CLOCK_PMOS_FINS}")
    vectors = [f"v({output})" for output in OUTPUTS] + ["i(vclocking)"] + list(probes)
    lines += [".save " + " ".join(vectors),
              f".tran 0.5p {stop * 1e12:.1f}p 0 {MAX_STEP}",
              ".control", "run", "wrdata waves.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", in_rises


def _wrap(text):
    out, line = [], ""
    for word in text.split():
        if line and len(line) + len(word) > 100:
            out.append(line.rstrip())
            line = "+ "
        line += word + " "
    out.append(line.rstrip())
    return "\n".join(out)


# runs

def _simulate(name, text, columns):
    folder = ngspice.workdir(name)
    (folder / "waves.dat").unlink(missing_ok=True)
    try:
        log = ngspice.run(text, folder)
    except ngspice.SimulationError as error:
        # the bsim-cmg models now and then stall a 2 ps step; retry once at 1 ps
        if "timestep too small" not in str(error).lower():
            raise
        text = text.replace(f" 0 {MAX_STEP}\n", " 0 1p\n")
        log = ngspice.run(text, folder)
    check_start(log)
    time, data = read_waves(folder / "waves.dat", columns)
    if time[-1] < 0.99 * float(_stop_of(text)):
        raise ngspice.SimulationError(f"{folder}: transient ended at {time[-1] * 1e12:.1f} ps")
    return time, data, log


def check_start(log):
    """ngspice only warns when an initial level names a node it can't find, so that fails here."""
    missing = [line.strip() for line in log.splitlines() if "non-existent node" in line.lower()]
    if missing:
        raise ngspice.SimulationError("; ".join(missing))


def read_waves(path, columns):
    """The time and the columns of a wrdata file; a missing or garbled file fails."""
    if not pathlib.Path(path).is_file():
        raise MeasurementError(f"{path}: no waveform written")
    try:
        time, data = ngspice.wrdata(path, columns)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    _checked(time, data[:, 0])
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a number")
    return time, data


def _stop_of(text):
    for line in text.splitlines():
        if line.startswith(".tran"):
            return float(line.split()[2].rstrip("p")) * 1e-12
    raise ngspice.SimulationError("deck has no .tran line")


def interpolator_latency(name="pi_probe"):
    """Phase of the data interpolator's own output at code 0, and the delay from it to dck_p.

    The delay is taken modulo a period; the cml-to-cmos and gate chain is far shorter.
    """
    periods = 5
    stop = START + periods * PERIOD
    text, in_rises = deck("pi probe", [(0.0, 0)], [(0.0, picode.edge_code(0))], stop, periods + 2,
                          probes=["v(xclocking.pid_p,xclocking.pid_n)"])
    time, data, _ = _simulate(name, text, 6)
    vdd = supply()
    settled = START + 2 * PERIOD
    inner = crossings(time, data[:, 5], 0.0)
    outer = crossings(time, data[:, 0], vdd / 2)
    inner_phase = phase_after_reference(inner[inner > settled], in_rises, PERIOD)
    outer_phase = phase_after_reference(outer[outer > settled], in_rises, PERIOD)
    return inner_phase, (outer_phase - inner_phase) % PERIOD


def sweep(name="pi_sweep"):
    """Every code in one transient: phase, edge clock skew and duty cycle per code.

    The model bench calls this too. Codes change a quarter period after the
    interpolator's output crosses upwards, so every measured edge comes most of
    a period after one change and well before the next.
    """
    latency, chain = interpolator_latency(name + "_probe")
    length = PERIODS_PER_CODE * PERIOD + STEP
    first = START + latency + PRE_ROLL * PERIOD + CHANGE_AFTER
    changes = [first + code * length for code in range(CODES)]
    data_schedule = [(0.0, 0)] + [(time, code) for code, time in enumerate(changes)][1:]
    edge_schedule = [(0.0, picode.edge_code(0))] + [
        (time + PERIOD / 4, picode.edge_code(code)) for code, time in enumerate(changes)][1:]
    stop = changes[-1] + length + 2 * PERIOD
    periods = int(stop / PERIOD) + 3
    text, in_rises = deck("pi sweep", data_schedule, edge_schedule, stop, periods)
    time, data, _ = _simulate(name, text, 5)
    vdd = supply()
    return analyse(time, data, vdd, changes, chain, in_rises)


def analyse(time, data, vdd, changes, chain, references):
    """Figures per code from the sweep's waveforms (the four outputs, then the supply current)."""
    length = PERIODS_PER_CODE * PERIOD + STEP
    rises = {output: crossings(time, data[:, k], vdd / 2) for k, output in enumerate(OUTPUTS)}
    falls = {output: crossings(time, data[:, k], vdd / 2, rising=False) for k, output in enumerate(OUTPUTS)}
    result = {"phase": [], "edge_minus_data": [], "odd_skew": [], "duty": {output: [] for output in OUTPUTS}}
    for code, start in enumerate(changes):
        opens = start - CHANGE_AFTER + chain + PERIOD / 2
        data_edges = in_window(rises["dck_p"], (opens, opens + length))
        if data_edges.size != PERIODS_PER_CODE:
            raise MeasurementError(f"code {code}: {data_edges.size} dck_p edges where "
                                   f"{PERIODS_PER_CODE} were expected")
        result["phase"].append(phase_after_reference(data_edges, references, PERIOD))
        result["edge_minus_data"].append(skew(rises["eck_p"], data_edges, PERIOD / 4, PERIOD))
        result["odd_skew"].append(skew(rises["dck_n"], data_edges, PERIOD / 2, PERIOD) - PERIOD / 2)
        for output, expected in zip(OUTPUTS, (0, PERIOD / 2, PERIOD / 4, 3 * PERIOD / 4)):
            edges = rises[output]
            own = [edges[np.argmin(np.abs(edges - edge - expected))] for edge in data_edges]
            result["duty"][output].append(duty_cycle(own, falls[output], PERIOD))
    result["phase"] = unwrap(result["phase"], PERIOD)
    result["inl"], result["dnl"], result["steps"] = linearity(result["phase"], PERIOD)
    after = time > changes[0]
    result["current"] = -time_average(time[after], data[after, 4])
    return result


def main():
    ngspice.corner()
    result = sweep()
    figures = {}
    for code in range(CODES):
        figures[f"phase_c{code:02d}_ps"] = result["phase"][code] * 1e12
    for code in range(CODES):
        figures[f"edge_minus_data_c{code:02d}_ps"] = result["edge_minus_data"][code] * 1e12
    figures["inl_ps"] = result["inl"] * 1e12
    figures["dnl_ps"] = result["dnl"] * 1e12
    figures["step_min_ps"] = min(result["steps"]) * 1e12
    figures["step_max_ps"] = max(result["steps"]) * 1e12
    figures["edge_minus_data_min_ps"] = min(result["edge_minus_data"]) * 1e12
    figures["edge_minus_data_max_ps"] = max(result["edge_minus_data"]) * 1e12
    figures["odd_skew_ps"] = worst(result["odd_skew"], 0.0) * 1e12
    for output in OUTPUTS:
        figures[f"duty_{output}_pct"] = float(np.mean(result["duty"][output]))
    every_duty = [value for output in OUTPUTS for value in result["duty"][output]]
    figures["duty_min_pct"] = min(every_duty)
    figures["duty_max_pct"] = max(every_duty)
    figures["current_ma"] = result["current"] * 1e3
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    from benches import cputime
    cputime.report("pi")
    try:
        main()
    except (MeasurementError, ngspice.SimulationError, OSError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""The combiner's negative-capacitance pair: peaking, step response and a DC sweep of y up and down."""
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import ffe, ngspice  # noqa: E402
from benches.ffe import BenchError  # noqa: E402

RUNS = (("strongest", ffe.STRONGEST), ("alone", ffe.FLATTEST))

# x0 differential from one source, so the DC sweep, the step and the AC drive share a node
STEP_LOW = -0.03
STEP_HIGH = 0.03
STEP_AT = 0.3e-9
STEP_EDGE = 5e-12
STEP_STOP = 2.3e-9
STEP_LIMIT = 1e-12
# the step drives x0 stiffly, because through the bench's 1 kohm the taps' input capacitance sets
# the edge and hides whatever the load does
STIFF_OHMS = 1
SWEEP_SPAN = 0.12
SWEEP_STEP = 0.001

# a step against the input that stays within this is the solver's, not the circuit's; the
# project's reltol of 1e-4 on a 0.3 V output moves it by about 30 uV
TOLERANCE = 50e-6


# measurements

def peaking_db(frequency, response, reference=ffe.REFERENCE_FREQUENCY):
    """The highest |H| from the reference frequency up, over |H(reference)|, in dB; a response
    that only falls reads 0."""
    frequency, response = ffe._response(frequency, response)
    low = ffe.magnitude_at(frequency, response, reference)
    if low <= 0:
        raise BenchError(f"no response at {reference:.3g} Hz")
    above = np.abs(response[frequency >= reference])
    return 20 * math.log10(max(low, float(np.max(above))) / low)


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape or time.size < 4:
        raise BenchError("a waveform needs matching time and value vectors of four points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("times must be strictly increasing")
    return time, value


def step_levels(time, value, start):
    """The level before the step (the last point before start) and the final level (the mean of
    the last tenth of the record)."""
    time, value = _waveform(time, value)
    before = np.flatnonzero(time < start)
    if before.size == 0 or time[-1] <= start:
        raise BenchError(f"the record does not span the step at {start:.3g} s")
    tail = time >= time[-1] - (time[-1] - start) / 10
    return float(value[before[-1]]), float(np.mean(value[tail]))


def overshoot_pct(time, value, start):
    """How far the response goes past its final level, in percent of the step; a falling step
    counts its undershoot."""
    time, value = _waveform(time, value)
    initial, final = step_levels(time, value, start)
    height = final - initial
    if height == 0:
        raise BenchError("the response does not step")
    after = value[time >= start]
    extreme = np.max(after) if height > 0 else np.min(after)
    return max(0.0, 100 * float((extreme - final) / height))


def _crossing(time, value, level, rising):
    for index in range(1, time.size):
        low, high = value[index - 1], value[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return float(time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low))
    raise BenchError(f"the response never crosses {level:.4g}")


def rise_time(time, value, start):
    """10 to 90% of the step, from the first crossing of each level after start."""
    time, value = _waveform(time, value)
    initial, final = step_levels(time, value, start)
    height = final - initial
    if height == 0:
        raise BenchError("the response does not step")
    after = time >= start
    time, value = time[after], value[after]
    rising = height > 0
    return _crossing(time, value, initial + 0.9 * height, rising) - _crossing(time, value, initial + 0.1 * height,
                                                                               rising)


def _sweep(inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or outputs.shape != inputs.shape or inputs.size < 2:
        raise BenchError("a sweep needs matching input and output vectors of two points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise BenchError("a sweep holds a value that is not finite")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise BenchError("a sweep's input must move one way only")
    return inputs, outputs


def hysteresis(first, second):
    """The largest difference between two sweeps of one output, each (inputs, outputs), at the same
    input, over the inputs that both cover; either may be the upward one."""
    first = _sweep(*first)
    second = _sweep(*second)
    if np.sign(first[0][-1] - first[0][0]) == np.sign(second[0][-1] - second[0][0]):
        raise BenchError("the two sweeps run the same way")
    up, down = sorted((first, second), key=lambda sweep: sweep[0][-1] - sweep[0][0], reverse=True)
    down = (down[0][::-1], down[1][::-1])
    low, high = max(up[0][0], down[0][0]), min(up[0][-1], down[0][-1])
    if high <= low:
        raise BenchError("the two sweeps share no inputs")
    grid = np.union1d(up[0], down[0])
    grid = grid[(grid >= low) & (grid <= high)]
    return float(np.max(np.abs(np.interp(grid, *up) - np.interp(grid, *down))))


def against_input(inputs, outputs, rising=True, tolerance=TOLERANCE):
    """Steps where the output moves against the input (with it, where rising is false) by more
    than the tolerance."""
    inputs, outputs = _sweep(inputs, outputs)
    sign = np.sign(np.diff(inputs)) * (1 if rising else -1)
    return int(np.sum(sign * np.diff(outputs) < -tolerance))


# deck

def drive():
    """x0 from a differential source d0 about the common mode, x1 to x3 held there with no AC."""
    lines = ["Vdiff d0 0 dc 0 ac 1 "
             f"pulse({STEP_LOW} {STEP_HIGH} {STEP_AT} {STEP_EDGE} {STEP_EDGE} 1 2)",
             f"Vx0cm cm0 0 {ffe.X_COMMON_MODE}",
             "Ex0p sx0p cm0 d0 0 0.5", "Ex0n sx0n cm0 d0 0 -0.5",
             f"Rx0p sx0p x0p {ffe.SOURCE_OHMS}", f"Rx0n sx0n x0n {ffe.SOURCE_OHMS}"]
    for tap in range(1, ffe.TAPS):
        lines += [f"Vx{tap}p sx{tap}p 0 {ffe.X_COMMON_MODE}", f"Vx{tap}n sx{tap}n 0 {ffe.X_COMMON_MODE}",
                  f"Rx{tap}p sx{tap}p x{tap}p {ffe.SOURCE_OHMS}", f"Rx{tap}n sx{tap}n x{tap}n {ffe.SOURCE_OHMS}"]
    return "\n".join(lines) + "\n"


def run_block(label, codes, vdd):
    return (ffe.tap_alters(codes, vdd) +
            f"ac {ffe.AC_SWEEP}\n"
            "let hy = (v(yp) - v(yn)) / (v(x0p) - v(x0n))\n"
            f"wrdata {label}_ac.txt real(hy) imag(hy)\n"
            f"alter rx0p = {STIFF_OHMS}\nalter rx0n = {STIFF_OHMS}\n"
            f"tran {STEP_LIMIT} {STEP_STOP} 0 {STEP_LIMIT}\n"
            "let ydiff = v(yp) - v(yn)\n"
            f"wrdata {label}_step.txt ydiff\n"
            f"alter rx0p = {ffe.SOURCE_OHMS}\nalter rx0n = {ffe.SOURCE_OHMS}\n"
            f"dc vdiff {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}\n"
            "let ydiff = v(yp) - v(yn)\n"
            f"wrdata {label}_up.txt ydiff\n"
            f"dc vdiff {SWEEP_SPAN} {-SWEEP_SPAN} {-SWEEP_STEP}\n"
            "let ydiff = v(yp) - v(yn)\n"
            f"wrdata {label}_down.txt ydiff\n")


def cells_open_loop(folder):
    """The cells with the gain stage's offset loop open, which would otherwise hold y's DC
    difference near zero and hide a latch in the sweep."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise BenchError("SIGNOFF_NETLIST is not set or missing")
    opened = pathlib.Path(folder) / "cells_open_loop.spice"
    opened.write_text(ffe.open_loop(pathlib.Path(path).read_text()))
    return f".include {opened.resolve()}\n"


def deck(vdd, folder):
    parts = ["* combiner stability, x0 driven, offset loop open\n", ngspice.header(), cells_open_loop(folder),
             ngspice.levels("combiner"), ffe.BIAS, drive(), ffe.tap_sources(RUNS[0][1]),
             ffe.combiner_instance(), ffe.loads(), ".control\n"]
    for label, codes in RUNS:
        parts.append(run_block(label, codes, vdd))
    parts.append(".endc\n.end\n")
    return "".join(parts)


def read_sweep(path):
    inputs, columns = ffe.read_columns(path, 1)
    return _sweep(inputs, columns[:, 0])


def figures(folder=None):
    vdd = ffe.read_vdd()
    folder = folder or ngspice.workdir("stability")
    ffe.simulate(deck(vdd, folder), folder, "stability")
    found = {}
    worst_hysteresis, steps = 0.0, 0
    for label, _ in RUNS:
        frequency, columns = ffe.read_columns(folder / f"{label}_ac.txt", 2)
        found[f"peaking_{label}_db"] = peaking_db(frequency, columns[:, 0] + 1j * columns[:, 1])
        time, columns = ffe.read_columns(folder / f"{label}_step.txt", 1)
        found[f"overshoot_{label}_pct"] = overshoot_pct(time, columns[:, 0], STEP_AT)
        found[f"rise_{label}_ps"] = 1e12 * rise_time(time, columns[:, 0], STEP_AT)
        up, down = read_sweep(folder / f"{label}_up.txt"), read_sweep(folder / f"{label}_down.txt")
        width = hysteresis(up, down)
        found[f"hysteresis_{label}_mv"] = 1e3 * width
        worst_hysteresis = max(worst_hysteresis, width)
        count = against_input(*up) + against_input(*down)
        found[f"nonmonotonic_{label}_steps"] = count
        steps += count
    found["hysteresis_mv"] = 1e3 * worst_hysteresis
    found["nonmonotonic_steps"] = steps
    return found


def main():
    try:
        found = figures()
    except (BenchError, ngspice.SimulationError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report("comb_stability")
    sys.exit(main())

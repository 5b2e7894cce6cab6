#!/usr/bin/env python3
"""Delay bench: the three trimmed sections with their offset loops, driven from a stand-in for the input buffer."""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import ffe, frontend, measure, ngspice  # noqa: E402
from benches import trims as trims_table  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
LONG_RUN = 0.060
CM = 0.60
SOURCE_OHMS = 1000
SETTLE = 0.5e-9
HOLD = 0.45e-9
LEVELS_MV = (0, 5, -5, 10, -10, 20, -20, 40, -40, 60, -60, 80, -80, 100, -100,
             130, -130, 160, -160, 200, -200, 250, -250, 400, -400)
SMALL_MV = 10
LARGE_MV = 60
NODES = ("x0", "x1", "x2", "x3")

# step limits of the transients, each retried at the next where BSIM-CMG loses its step; at 4 ps
# a short pulse at x3 stopped crossing zero and moved a mean delay by 0.5 ps
EDGE_STEPS = (3e-12, 1e-12)
LEVEL_STEPS = (5e-12, 2e-12)

# code sweep: 40 bits of PRBS7 from bit 20, past the opening run of seven ones, then a latch
# probe that holds x0 at +PROBE_MV, zero, -PROBE_MV and zero
SWEEP_OFFSET = 20
SWEEP_BITS = 40
PROBE_MV = 60
PROBE_HOLD = 0.6e-9
LATCH_MV = 30
FOLLOW = (0.5, 2.0)

# tap codes of the combiner that loads x0 to x3: the strongest code, and the codes that
# adaptation reaches at tt
CODE_SETS = {"strongest": (15, -12, 0, 0), "adapted": (7, -3, 3, -2)}

# gate replicas beyond the combiner, as in the equaliser bench: comparators and isolation
# stages on y, slicers and modulus comparators on s
Y_REPLICA_FINS = 64
S_REPLICA_FINS = 288


class MeasureError(ValueError):
    pass


class NoCompression(MeasureError):
    pass


def _finite(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise MeasureError(f"{name}: expected at least three points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} points where {length} were expected")
    return array


def _time(values):
    array = _finite("time", values)
    if np.any(np.diff(array) < 0):
        raise MeasureError("time runs backwards")
    return array


# trim table

def line_codes(corner, rfac, cfac, path=None):
    """The committed trims and gain codes of a named die, as trims.load gives them."""
    try:
        return trims_table.load(corner, rfac, cfac, path)
    except trims_table.TrimError as error:
        raise MeasureError(str(error)) from error


def die_codes(path=None):
    """The committed codes of the die the bench simulates, from signoff's corner and passives."""
    try:
        return trims_table.die(path)
    except trims_table.TrimError as error:
        raise MeasureError(str(error)) from error


def with_trim(codes, code):
    """The codes with every section at one trim code."""
    return {"trim": [code] * 3, "gain": list(codes["gain"])}


def tap_bits(code):
    """Magnitude bits 0 to 3 and the sign bit (1 for negative) of a tap code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -15 <= code <= 15:
        raise MeasureError(f"tap code {code!r} is not an integer from -15 to +15")
    return ffe.bits(code)


# zero crossings

def crossings(time, signal):
    """Times of the zero crossings, linearly interpolated, with +1 for rising and -1 for falling."""
    time = _time(time)
    signal = _finite("signal", signal, time.size)
    positive = signal > 0
    index = np.nonzero(positive[1:] != positive[:-1])[0]
    before, after = signal[index], signal[index + 1]
    span = time[index + 1] - time[index]
    when = time[index] + span * before / (before - after)
    return when, np.where(after > before, 1, -1)


def crossing_delay(time, vin, vout, start, stop, window=2 * UI, matched=0.4):
    """Mean time from each crossing of vin in [start, stop] to the next crossing of vout in the same direction.

    A short bit that no longer crosses zero at the output leaves its input crossings unmatched
    within the window; they are left out, and at least the fraction matched of them must pair.
    The output, shifted back by the delay, must follow the input, so an inverted output is refused.
    """
    time = _time(time)
    t_in, d_in = crossings(time, vin)
    t_out, d_out = crossings(time, vout)
    keep = (t_in >= start) & (t_in <= stop)
    t_in, d_in = t_in[keep], d_in[keep]
    if t_in.size < 8:
        raise MeasureError(f"only {t_in.size} input crossings between {start:g} s and {stop:g} s")
    if stop + window > time[-1]:
        raise MeasureError("the measurement window runs past the end of the waveform")
    delays = []
    for when, direction in zip(t_in, d_in):
        match = (t_out > when) & (d_out == direction) & (t_out <= when + window)
        if np.any(match):
            delays.append(t_out[match][0] - when)
    if len(delays) < matched * t_in.size:
        raise MeasureError(f"only {len(delays)} of {t_in.size} input crossings found an output crossing")
    delay = float(np.mean(delays))
    grid = np.linspace(start, stop, 4000)
    follow = np.corrcoef(np.interp(grid, time, vin), np.interp(grid + delay, time, vout))[0, 1]
    if not follow > 0.5:
        raise MeasureError(f"the output does not follow the input (correlation {follow:.2f}): inverted or unrelated")
    return delay


def worst(values, kind):
    """The smallest or largest of the section figures."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError("no finite figure to pick from")
    if kind == "min":
        return float(np.min(array))
    if kind == "max":
        return float(np.max(array))
    raise MeasureError(f"unknown pick {kind}")


# quasi-static transfer

def settled_levels(time, signal, holds, hold=HOLD, margin=20e-12):
    """The value of signal at the end of each hold, the first hold ending at SETTLE + hold."""
    time = _time(time)
    signal = _finite("signal", signal, time.size)
    ends = SETTLE + hold * (np.arange(holds) + 1) - margin
    if ends[-1] > time[-1]:
        raise MeasureError("the waveform ends before the last hold")
    return np.interp(ends, time, signal)


def _transfer(vin, vout):
    vin = _finite("input levels", vin)
    vout = _finite("output levels", vout, vin.size)
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("input levels must rise strictly")
    return vin, vout


def small_signal_gain(vin, vout, within=SMALL_MV * 1e-3):
    """Slope of a straight line through the levels within +-within of zero input."""
    vin, vout = _transfer(vin, vout)
    near = np.abs(vin) <= within * 1.2
    if np.count_nonzero(near) < 3:
        raise MeasureError("fewer than three levels near zero input")
    return float(np.polyfit(vin[near], vout[near], 1)[0])


def secant_gain(vin, vout, amplitude):
    """Output swing over input swing between -amplitude and +amplitude."""
    vin, vout = _transfer(vin, vout)
    if not (vin[0] <= -amplitude and amplitude <= vin[-1]):
        raise MeasureError(f"the levels do not reach +-{amplitude * 1e3:g} mV")
    return float((np.interp(amplitude, vin, vout) - np.interp(-amplitude, vin, vout)) / (2 * amplitude))


def compress_1db(vin, vout):
    """Input amplitude at which the secant gain falls 1 dB below the small-signal gain."""
    vin, vout = _transfer(vin, vout)
    gain = small_signal_gain(vin, vout)
    limit = min(-vin[0], vin[-1])
    amplitudes = np.linspace(2 * SMALL_MV * 1e-3, limit, 2000)
    ratio = np.array([secant_gain(vin, vout, a) for a in amplitudes]) / gain
    below = np.nonzero(ratio <= 10 ** (-1 / 20))[0]
    if below.size == 0:
        raise NoCompression(f"no 1 dB compression within +-{limit * 1e3:g} mV")
    k = below[0]
    if k == 0:
        raise MeasureError("compressed by 1 dB already at the smallest amplitude")
    fraction = (ratio[k - 1] - 10 ** (-1 / 20)) / (ratio[k - 1] - ratio[k])
    return float(amplitudes[k - 1] + fraction * (amplitudes[k] - amplitudes[k - 1]))


# stimulus

def prbs7(count=127, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def pwl_bits(bits, amplitude, start=SETTLE):
    """Differential PWL points: zero until start, then one bit a UI with EDGE-long ramps."""
    points = [(0.0, 0.0), (start, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        t = start + k * UI
        if target != level:
            if t > points[-1][0]:
                points.append((t, level))
            points.append((t + EDGE, target))
            level = target
    return points


def pwl_levels(levels, hold=HOLD):
    points = [(0.0, 0.0), (SETTLE, 0.0)]
    level = 0.0
    for k, target in enumerate(levels):
        t = SETTLE + k * hold
        if t > points[-1][0]:
            points.append((t, level))
        points.append((t + EDGE, target))
        level = target
    return points


def _pwl(points, sign):
    return " ".join(f"{t:.6e} {CM + sign * v / 2:.6f}" for t, v in points)


def deck(line, taps, source, analysis, title="delay line bench", direct=False):
    """The delay line at its trims and gain codes (line), driven at x0 and loaded by the combiner
    at the tap codes taps. source drives x0 through SOURCE_OHMS from src, or x0 itself where direct."""
    try:
        codes = trims_table.sources(line["trim"], line["gain"]).splitlines()
    except (trims_table.TrimError, KeyError, TypeError) as error:
        raise MeasureError(f"line codes {line!r}: {error}") from error
    if len(taps) != 4:
        raise MeasureError(f"four tap codes are needed, not {len(taps)}")
    for k, code in enumerate(taps):
        codes += [f"Vtap{k}_{bit} tap{k}_{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(tap_bits(code))]
    tap_ports = " ".join(f"tap{k}_{bit}" for k in range(4) for bit in range(5))
    wires = [f"Cwire_{node}{side} {node}{side} 0 {{wire_c}}" for node in (*NODES, "y", "s") for side in "pn"]
    return "\n".join([
        f"* {title}",
        ngspice.header().rstrip(),
        ngspice.cells().rstrip(),
        ngspice.levels("delay_line", "combiner").rstrip(),
        "Vdd vdd 0 {vdd}",
        "Vline vline 0 {vdd}",
        "Vcomb vcomb 0 {vdd}",
        "Iref vdd ibias 50u",
        "Rref vdd ibias 1meg",
        "Cref vdd ibias 1p",
        "xbias ibias vbn vcm_in vdd 0 bias",
        source,
        *([] if direct else [f"Rsrc_p src_p x0p {SOURCE_OHMS}", f"Rsrc_n src_n x0n {SOURCE_OHMS}"]),
        f"xline x0p x0n x1p x1n x2p x2n x3p x3n {' '.join(trims_table.LINES)} vbn vline 0 delay_line",
        f"xcomb x0p x0n x1p x1n x2p x2n x3p x3n {tap_ports} yp yn vbn vcomb 0 combiner",
        "xgain yp yn sp sn vbn vcomb 0 gain",
        # a replica with drain and source both at ground gives a singular start, so its drain
        # sits 1 mV up
        "Vreplica replica 0 1m",
        f"Nrep_yp replica yp 0 0 nmos_lvt l=20n nfin={Y_REPLICA_FINS}",
        f"Nrep_yn replica yn 0 0 nmos_lvt l=20n nfin={Y_REPLICA_FINS}",
        f"Nrep_sp replica sp 0 0 nmos_lvt l=20n nfin={S_REPLICA_FINS}",
        f"Nrep_sn replica sn 0 0 nmos_lvt l=20n nfin={S_REPLICA_FINS}",
        *wires,
        *codes,
        analysis,
        ".end",
        "",
    ])


def pwl_source(points):
    return (f"Vsrc_p src_p 0 pwl({_pwl(points, +1)})\n"
            f"Vsrc_n src_n 0 pwl({_pwl(points, -1)})")


def _differential(path, count):
    time, columns = ngspice.wrdata(path, 2 * count)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [columns[keep, 2 * k] - columns[keep, 2 * k + 1] for k in range(count)]


def _vectors():
    return " ".join(f"v({node}p) v({node}n)" for node in NODES)


def transient(line, taps, points, stop, name, limits=EDGE_STEPS, conditions=None):
    """Time, x0 to x3 and the log of the line driven by the PWL points up to stop, at the corner
    or at conditions."""
    folder = ngspice.workdir(name)
    (folder / "wave.txt").unlink(missing_ok=True)
    source = pwl_source(points)
    log = ngspice.run_stepped(lambda limit: with_conditions(deck(line, taps, source, "\n".join([
        ".options method=gear klu",
        f".tran {limit:g} {stop:g} 0 {limit:g}",
        ".control", "run", f"wrdata wave.txt {_vectors()}", ".endc"])), conditions), limits, folder, name)
    time, waves = _differential(folder / "wave.txt", 4)
    if time[-1] < stop - 10e-12:
        raise MeasureError(f"{name}: the transient ended at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return time, waves, log


def prbs_delays(time, waves, count):
    """Section delays over the crossings of count bits of PRBS7 from SETTLE, past their first eight."""
    x0, x1, x2, x3 = waves
    start, end = SETTLE + 8 * UI, SETTLE + count * UI - 4 * UI
    return [crossing_delay(time, a, b, start, end) for a, b in ((x0, x1), (x1, x2), (x2, x3))]


def run_prbs(line, taps, name="prbs", conditions=None):
    """Section delays for PRBS7 with LONG_RUN long-run levels at x0, at the corner or at conditions."""
    bits = prbs7()
    stop = SETTLE + len(bits) * UI + 4 * UI
    time, waves, log = transient(line, taps, pwl_bits(bits, LONG_RUN), stop, name, conditions=conditions)
    return prbs_delays(time, waves, len(bits)), log


def run_levels(line, taps, name="levels"):
    """Quasi-static transfer of each section, sorted by x0 level. The levels alternate in sign,
    so that the slow offset loops see no net drive over the sweep."""
    levels = [mv * 1e-3 for mv in LEVELS_MV]
    stop = SETTLE + len(levels) * HOLD
    time, waves, _ = transient(line, taps, pwl_levels(levels), stop, name, LEVEL_STEPS)
    settled = [settled_levels(time, wave, len(levels)) for wave in waves]
    order = np.argsort(levels)
    return [values[order] for values in settled]


def run_noise(line, taps, name="noise"):
    """Integrated noise of the line itself at x1; the source resistors are made noiseless."""
    folder = ngspice.workdir(name)
    source = (f"Vsrc_p src_p cm dc 0 ac 0.5\nVsrc_n cm src_n dc 0 ac 0.5\nVcm cm 0 {CM}")
    analysis = "\n".join([
        ".options klu=0",
        ".control",
        "noise v(x1p,x1n) Vsrc_p dec 20 100k 100g",
        "setplot noise2",
        "print onoise_total",
        ".endc"])
    text = deck(line, taps, source, analysis)
    text = text.replace(f"x0p {SOURCE_OHMS}", f"x0p {SOURCE_OHMS} noisy=0").replace(
        f"x0n {SOURCE_OHMS}", f"x0n {SOURCE_OHMS} noisy=0")
    log = ngspice.run(text, folder, name)
    if "Using SPARSE" not in log:
        raise MeasureError("the noise run did not use the sparse solver")
    found = ngspice.measures(log)
    if "onoise_total" not in found:
        raise MeasureError("no integrated output noise in the noise log")
    return found["onoise_total"]


def run_supply(line, taps, name="op"):
    folder = ngspice.workdir(name)
    source = f"Vsrc_p src_p 0 {CM}\nVsrc_n src_n 0 {CM}"
    analysis = ".control\nop\nlet supply = -i(Vline)\nprint supply\n.endc"
    found = ngspice.measures(ngspice.run(deck(line, taps, source, analysis), folder, name))
    if "supply" not in found:
        raise MeasureError("no supply current in the operating point log")
    return found["supply"]


# the line behind the channel and the input buffer: a whole PRBS7 period after a lead-in from its
# end, and a tail that carries the last checked bit to x3
PATH_LEAD = 24
PATH_TAIL = 8
PATH_BITS = 127
PATH_DELAYS = (1.5 * UI, 4.5 * UI)

# the linearity run: the same deck with the transmitter at a quarter of its swing
PATH_SMALL = 0.25


def path_bits():
    period = frontend.prbs7(PATH_BITS)
    return period[-PATH_LEAD:] + period + period[:PATH_TAIL]


def path_source(bits, swing=frontend.SWING):
    """The bench transmitter at swing, the channel, the termination and the input buffer driving x0."""
    if not frontend.CHANNEL.is_file():
        raise MeasureError(f"{frontend.CHANNEL} is missing")
    return "\n".join([
        f".include {frontend.CHANNEL}",
        frontend.transmitter(frontend.pwl(bits, 1, swing=swing), frontend.pwl(bits, -1, swing=swing), True),
        "Vinbuf vinbuf 0 {vdd}",
        "xinbuf inp inn x0p x0n vbn vinbuf 0 inbuf",
        "Cwire_inp inp 0 {wire_c}",
        "Cwire_inn inn 0 {wire_c}"])


def run_path(line, taps, name="path", swing=frontend.SWING):
    """Time and x0 to x3 of the line on its codes behind the channel and the input buffer, the
    transmitter at swing."""
    bits = path_bits()
    stop = frontend.START + frontend.FLIGHT + (len(bits) + 1) * UI
    folder = ngspice.workdir(name)
    (folder / "wave.txt").unlink(missing_ok=True)
    source = path_source(bits, swing)
    ngspice.run_stepped(lambda limit: deck(line, taps, source, "\n".join([
        ".options method=gear klu",
        f".tran {limit:g} {stop:g} 0 {limit:g}",
        ".control", "run", f"wrdata wave.txt {_vectors()}", ".endc"]),
        title="delay line behind the channel", direct=True), EDGE_STEPS, folder, name)
    time, waves = _differential(folder / "wave.txt", 4)
    if time[-1] < stop - 10e-12:
        raise MeasureError(f"{name}: the transient ended at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return time, waves


def checked_bits(time, waves, lead=PATH_LEAD, count=PATH_BITS):
    """The centres of the checked bits at x0, which start lead bits after x0 first moves, and the
    line's delay from x0 to x3 over them."""
    x0, x3 = waves[0], waves[3]
    first = frontend.arrival(time, x0) + lead * UI
    centres = measure.bit_centres(time, x0, first, UI, count)
    delay = measure.copy_delay(time, x0, x3, centres[0] - UI / 2, centres[-1] + UI / 2, *PATH_DELAYS)
    return centres, delay


def path_figures(time, waves, lead=PATH_LEAD, count=PATH_BITS):
    """x0's peak over the checked bits, the line's delay from x0 to x3, and x3's largest
    difference from x0 delayed by it at the centres of the checked bits, in percent of the peak.

    x3 is taken at unity gain."""
    x0, x3 = waves[0], waves[3]
    centres, delay = checked_bits(time, waves, lead, count)
    start, stop = centres[0] - UI / 2, centres[-1] + UI / 2
    top = measure.peak(time, x0, start, stop)
    return {"x0_peak_mv": top * 1e3, "line_delay_ps": delay * 1e12,
            "line_error_pct": measure.copy_error_pct(time, x0, x3, delay, centres, top),
            "line_error_wave_pct": measure.copy_error_pct(time, x0, x3, delay,
                                                         np.arange(start, stop, 0.25e-12), top)}


def linearity_figures(time, waves, small_time, small_waves, ratio=1 / PATH_SMALL, lead=PATH_LEAD,
                      count=PATH_BITS):
    """x3's largest difference from ratio times x3 of the run at the small swing, at the checked
    bits delayed by the line, in percent of x3's peak over them, and x0's at the bits' centres in
    percent of x0's peak. The bits and the delay are read from the run at full swing."""
    centres, delay = checked_bits(time, waves, lead, count)
    start, stop = centres[0] - UI / 2, centres[-1] + UI / 2
    x0_top = measure.peak(time, waves[0], start, stop)
    x3_top = measure.peak(time, waves[3], start + delay, stop + delay)
    return {"x3_peak_mv": x3_top * 1e3,
            "x0_compression_pct": measure.scaled_error_pct(time, waves[0], small_time, small_waves[0], ratio,
                                                            centres, x0_top),
            "line_compression_pct": measure.scaled_error_pct(time, waves[3], small_time, small_waves[3], ratio,
                                                              centres + delay, x3_top)}


def section_points(levels):
    """Each section's 1 dB compression input in mV from the level sweep, and the lowest.

    Sections 2 and 3 see only what the section before them passes, so where a section's input ends
    before its 1 dB point, the end of its input is printed (compress_above) and taken as its point,
    which can only lower the lowest."""
    figures, points = {}, []
    for k in (1, 2, 3):
        vin, vout = levels[k - 1], levels[k]
        try:
            point = compress_1db(vin, vout) * 1e3
            figures[f"section{k}_compress_1db_mv"] = point
        except NoCompression:
            vin, vout = _transfer(vin, vout)
            point = min(-vin[0], vin[-1]) * 1e3
            figures[f"section{k}_compress_above_mv"] = point
        points.append(point)
    figures["compress_1db_min_mv"] = worst(points, "min")
    return figures


def path(line, taps=CODE_SETS["strongest"]):
    """The path figures, their linearity against the run at the small swing, and the sections'
    lowest 1 dB compression input from the level sweep over x0's peak there."""
    full = run_path(line, taps)
    figures = path_figures(*full)
    small = run_path(line, taps, "path_small", PATH_SMALL * frontend.SWING)
    figures.update(linearity_figures(*full, *small))
    figures.update(section_points(run_levels(line, taps)))
    figures["headroom_ratio"] = figures["compress_1db_min_mv"] / figures["x0_peak_mv"]
    return figures


def code_shift(first, second):
    """Largest change of a section delay from one set of tap codes to the other."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size == 0:
        raise MeasureError("the two sets of section delays do not pair up")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a section delay is not finite")
    return float(np.max(np.abs(second - first)))


def hysteresis(time, signal, first, second):
    """Signal at time first less signal at time second, both read with the input at zero."""
    time = _time(time)
    signal = _finite("signal", signal, time.size)
    if not time[0] <= first <= time[-1] or not time[0] <= second <= time[-1]:
        raise MeasureError("a latch probe time lies outside the waveform")
    return float(np.interp(first, time, signal) - np.interp(second, time, signal))


def latched(values, gains, limit=LATCH_MV * 1e-3, follow=FOLLOW):
    """Indices of the sections that hold a sign (hysteresis above limit) or do not follow the probe.

    A gain of nan stands for a section whose input did not move, which only a latch upstream causes.
    """
    array = np.asarray(values, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)) or gains.shape != array.shape:
        raise MeasureError("no finite hysteresis and probe gain for each section")
    lost = ~np.isfinite(gains) | (np.nan_to_num(gains, nan=0.0) < follow[0]) | (np.nan_to_num(gains) > follow[1])
    return [int(k) for k in np.nonzero((np.abs(array) > limit) | lost)[0]]


def _code_table(delays):
    table = np.asarray(delays, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] == 0:
        raise MeasureError("section delays need a row for each of at least two codes")
    if not np.all(np.isfinite(table)):
        raise MeasureError("a section delay is not finite")
    return table


def code_steps(delays):
    """Largest step between adjacent codes, and the smallest span from the first code to the last.

    delays holds one row a code, in code order, and one column a section.
    """
    table = _code_table(delays)
    return float(np.max(np.abs(np.diff(table, axis=0)))), float(np.min(table[-1] - table[0]))


def window_step(delays, low=0.9 * UI, high=1.1 * UI):
    """Largest step between adjacent codes of a section where either code lies within [low, high]."""
    table = _code_table(delays)
    inside = (table >= low) & (table <= high)
    near = inside[:-1] | inside[1:]
    if not np.any(near):
        raise MeasureError("no code puts a section within the window")
    return float(np.max(np.abs(np.diff(table, axis=0))[near]))


def nearest_code(delays, target=UI):
    """For each section, the code whose delay lies nearest target, and that delay."""
    table = _code_table(delays)
    codes = np.argmin(np.abs(table - target), axis=0)
    return [(int(code), float(table[code, k])) for k, code in enumerate(codes)]


def probe_points(bits, amplitude, probe):
    """PRBS bits, then +probe, zero, -probe and zero, each held PROBE_HOLD; also the end of each hold."""
    points = pwl_bits(bits, amplitude)
    start = SETTLE + len(bits) * UI
    level = points[-1][1]
    reads = []
    for k, target in enumerate((probe, 0.0, -probe, 0.0)):
        t = start + k * PROBE_HOLD
        points.append((t, level))
        points.append((t + EDGE, target))
        level = target
        reads.append(t + PROBE_HOLD - 20e-12)
    return points, start + 4 * PROBE_HOLD, reads


def probe_gain(time, vin, vout, high, low):
    """Output swing over input swing between the ends of the +probe and -probe holds."""
    swing = hysteresis(time, vin, high, low)
    if abs(swing) < 1e-3:
        raise MeasureError("the input hardly moves between the probe holds")
    return hysteresis(time, vout, high, low) / swing


def code_figures(time, waves, first, reads):
    """Section delays over the sweep's bits, which start at bit first of the stimulus, then the
    latch hysteresis and probe gains; an untimed section's delay or gain is nan."""
    x0, x1, x2, x3 = waves
    start, end = SETTLE + (first + 8) * UI, SETTLE + (first + SWEEP_BITS - 4) * UI
    delays = []
    for a, b in ((x0, x1), (x1, x2), (x2, x3)):
        try:
            delays.append(crossing_delay(time, a, b, start, end))
        except MeasureError as error:
            if not any(words in str(error) for words in ("crossing", "does not follow")) or "past the end" in str(error):
                raise
            delays.append(float("nan"))
    held = [hysteresis(time, wave, reads[1], reads[3]) for wave in (x1, x2, x3)]

    # a section behind a latched one sees no input swing, so it has no gain to read
    gains = []
    for a, b in ((x0, x1), (x1, x2), (x2, x3)):
        try:
            gains.append(probe_gain(time, a, b, reads[0], reads[2]))
        except MeasureError as error:
            if "hardly moves" not in str(error):
                raise
            gains.append(float("nan"))
    return delays, held, gains


def run_code(line, code, taps=CODE_SETS["strongest"], name=None):
    """Section delays, latch hysteresis and probe gains with every section at one trim code and
    the gain codes of line."""
    name = name or f"code{code}"
    bits = prbs7()[SWEEP_OFFSET:SWEEP_OFFSET + SWEEP_BITS]
    points, stop, reads = probe_points(bits, LONG_RUN, PROBE_MV * 1e-3)
    time, waves, _ = transient(with_trim(line, code), taps, points, stop, name)
    return code_figures(time, waves, 0, reads)


def run_prbs_code(line, code, taps=CODE_SETS["strongest"], name=None):
    """run_prbs and run_code of one trim code on every section in one transient, the whole PRBS7
    followed by the latch probe. The code's delays are read over the bits that run_code sends,
    which agreed with run_code's own transient within 0.02 ps at tt. A PRBS7 that cannot be timed
    comes back as its MeasureError in place of the delays, so the code's figures are still read."""
    name = name or f"prbs_code{code}"
    bits = prbs7()
    points, stop, reads = probe_points(bits, LONG_RUN, PROBE_MV * 1e-3)
    time, waves, _ = transient(with_trim(line, code), taps, points, stop, name)
    try:
        delays = prbs_delays(time, waves, len(bits))
    except MeasureError as error:
        delays = error
    return delays, code_figures(time, waves, SWEEP_OFFSET, reads)


def timed_codes(committed):
    """Trim codes the latch probe runs: the committed ones and both ends, or all eight where
    DELAY_CODES is every (the make target that records the whole table)."""
    choice = os.environ.get("DELAY_CODES", "")
    if choice == "every":
        return list(range(8))
    if choice:
        raise ValueError(f"DELAY_CODES is {choice!r}, where only 'every' or nothing is known")
    return sorted({0, 7, *committed})


def sweep(line, trim_codes=range(8)):
    """Delay of each section at every trim code, the same code on all three, at both tap code sets."""
    for code in trim_codes:
        for label, taps in CODE_SETS.items():
            delays, _ = run_prbs(with_trim(line, code), taps, name=f"sweep{code}_{label}")
            print(f"trim {code} {label}: " + " ".join(f"{d * 1e12:.2f}" for d in delays), flush=True)


# mismatch and gain codes: one operating point and one AC sweep a die, the 10 MHz point taken
# as the section's DC gain, above the offset loops' corners and below the line's own poles

GAIN_FREQUENCY = 10e6
LOOP_SWEEP = "ac dec 10 1k 10meg"
SECTION_INPUTS = ("xline_a1", "x1", "x2")
MISMATCH_SEEDS = ffe.SEEDS
GAIN_CODES = range(32)

# the specification's ranges, one at a time from the run's own conditions on the die's own codes,
# and the corner's other passive dies on theirs
DRIFT = {"cold": {"temp": -10}, "hot": {"temp": 110}, "low_supply": {"vdd": 0.665}, "high_supply": {"vdd": 0.735}}
PASSIVES = {"passives_low": 0.85, "passives_high": 1.15}


def range_runs(corner, rfac, cfac, path=None):
    """Label, conditions and codes of each range run: the drift conditions on the simulated die's
    own codes, and each passive die of the corner other than the simulated one on that die's own
    codes, which the trim table must hold."""
    own = line_codes(corner, rfac, cfac, path)
    runs = [(label, conditions, own) for label, conditions in DRIFT.items()]
    for label, factor in PASSIVES.items():
        if abs(factor - rfac) > trims_table.FACTOR_TOLERANCE or abs(factor - cfac) > trims_table.FACTOR_TOLERANCE:
            runs.append((label, {"rfac": factor, "cfac": factor}, line_codes(corner, factor, factor, path)))
    return runs


def own_conditions(environment=None):
    """Temperature and supply of the run, as signoff sets them."""
    environment = os.environ if environment is None else environment
    found = {}
    for name in ("temp", "vdd"):
        value = environment.get(f"SIGNOFF_{name.upper()}")
        try:
            found[name] = float(value)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"SIGNOFF_{name.upper()} is {value!r}; run the bench through signoff") from error
    return found


def changes(conditions, own):
    """Whether conditions move the temperature or supply off the run's own, or set the passives."""
    return any(name not in own or abs(value - own[name]) > 1e-9 for name, value in conditions.items())


# the line's own core is bias, ideal with the bias cell in the line-only seeds
BIAS = ("xbias", "xline.xcore")


def highpass_corner(frequency, magnitude):
    """Frequency at which magnitude falls to 1/sqrt(2) of its value at the top of the sweep,
    interpolated on log scales, for a response that rises towards the top."""
    frequency = _finite("frequency", frequency)
    magnitude = _finite("magnitude", magnitude, frequency.size)
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasureError("the sweep needs rising positive frequencies and positive magnitudes")
    ratio = magnitude / magnitude[-1]
    below = np.nonzero(ratio < 2 ** -0.5)[0]
    if below.size == 0:
        raise MeasureError(f"the response stays within 3 dB down to {frequency[0]:g} Hz")
    k = below[-1]
    if k == frequency.size - 1:
        raise MeasureError("the response is 3 dB down at the top of the sweep")
    x = np.log(frequency[k:k + 2])
    y = np.log(ratio[k:k + 2])
    return float(np.exp(x[0] + (np.log(2 ** -0.5) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def spread_3sigma(values):
    """Three times the rms of the values about zero."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise MeasureError("at least two finite values are needed for a spread")
    return float(3 * np.sqrt(np.mean(array ** 2)))


def _differences(node):
    return f"v({node}p)-v({node}n)"


def with_conditions(text, conditions):
    """The deck with the temperature, supply or passive factors of conditions in place of the
    corner's, set after the corner's header, where the last setting counts."""
    if not conditions:
        return text
    lines = []
    for name, value in conditions.items():
        if name == "temp":
            lines.append(f".temp {value:g}")
        elif name in ("vdd", "rfac", "cfac"):
            lines.append(f".param {name}={value:g}")
        else:
            raise MeasureError(f"unknown condition {name}")
    head = ngspice.header().rstrip()
    if text.count(head) != 1:
        raise MeasureError("the deck does not include the corner's header once")
    return text.replace(head, head + "\n" + "\n".join(lines), 1)


def die_deck(line, seed, taps=CODE_SETS["strongest"], matched=BIAS, conditions=None):
    """The bench's line and load at small signal, flattened with the mismatch of seed (none for
    None) on every instance but those in matched, at the corner or at conditions."""
    from benches import budget

    source = f"Vsrc_p src_p cm dc 0 ac 0.5\nVsrc_n cm src_n dc 0 ac 0.5\nVcm cm 0 {CM}"
    outputs = ("x1", "x2", "x3")
    analysis = "\n".join([
        ".control",
        "op",
        *[f"let offset{k} = {_differences(node)}" for k, node in enumerate(outputs, start=1)],
        "print " + " ".join(f"offset{k}" for k in (1, 2, 3)),
        LOOP_SWEEP,
        *[f"let loop{k} = mag({_differences(node)})/mag({_differences(first)})"
          for k, (first, node) in enumerate(zip(SECTION_INPUTS, outputs), start=1)],
        *[f"let gain{k} = mag({_differences(node)})/mag({_differences(first)})"
          for k, (first, node) in enumerate(zip(("x0", "x1", "x2"), outputs), start=1)],
        "wrdata loop.txt " + " ".join(f"loop{k} gain{k}" for k in (1, 2, 3)),
        ".endc"])
    text = with_conditions(deck(line, taps, source, analysis, title="delay line at small signal"), conditions)
    return budget.with_seed(text, seed, matched)


def run_die(line, seed, name, matched=BIAS, conditions=None):
    """Offsets at x1 to x3, each section's gain at GAIN_FREQUENCY and its offset loop's corner."""
    folder = ngspice.workdir(name)
    (folder / "loop.txt").unlink(missing_ok=True)
    log = ngspice.run(die_deck(line, seed, matched=matched, conditions=conditions), folder, name)
    found = ngspice.measures(log)
    missing = [f"offset{k}" for k in (1, 2, 3) if f"offset{k}" not in found]
    if missing:
        raise MeasureError(f"{name}: {', '.join(missing)} not printed")
    frequency, columns = ngspice.wrdata(folder / "loop.txt", 6)
    if abs(frequency[-1] - GAIN_FREQUENCY) > 1e-6 * GAIN_FREQUENCY:
        raise MeasureError(f"{name}: the sweep ends at {frequency[-1]:g} Hz, not at {GAIN_FREQUENCY:g} Hz")
    return {"offset": [found[f"offset{k}"] for k in (1, 2, 3)],
            "gain": [float(columns[-1, 2 * k + 1]) for k in range(3)],
            "corner": [highpass_corner(frequency, columns[:, 2 * k]) for k in range(3)]}


# each seed's gain codes with the bias mismatched too, found inside one ngspice run: the three
# sections by bisection together from the top bit, one operating point and one AC point a step,
# then the code above the bisection's, which is kept where its gain lies nearer one
GAIN_TOP = (1 << trims_table.GAIN_BITS) - 1
SEARCH_STEP = re.compile(r"(?m)^search (\w+) codes (\d+) (\d+) (\d+) gains (\S+) (\S+) (\S+)[ \t]*$")


def _gains(values):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"section gains {values!r} are not numbers") from error
    if len(values) != 3 or not all(np.isfinite(values)) or min(values) <= 0:
        raise MeasureError(f"section gains {values!r}: three positive finite values are needed")
    return values


def code_search(measure, bits=trims_table.GAIN_BITS):
    """Gain codes of the three sections, and their gains, searched together: a bit is kept where
    the section's gain at the trial code is at most one, then the code above is taken where its
    gain lies nearer one. measure gives the three gains at three codes."""
    top = (1 << bits) - 1
    codes = [0, 0, 0]
    for bit in reversed(range(bits)):
        trial = [code | 1 << bit for code in codes]
        gains = _gains(measure(trial))
        codes = [next_code if gain <= 1 else code for code, next_code, gain in zip(codes, trial, gains)]
    found = _gains(measure(codes))
    above = [min(code + 1, top) for code in codes]
    higher = _gains(measure(above))
    chosen = [(upper, high) if abs(high - 1) < abs(low - 1) else (code, low)
              for code, upper, low, high in zip(codes, above, found, higher)]
    return [code for code, _ in chosen], [gain for _, gain in chosen]


def at_rail(codes, top=GAIN_TOP):
    """How many of the codes sit at either end of the gain code's range."""
    return sum(1 for code in codes if code in (0, top))


def _set_codes(prefix, vdd):
    lines = []
    for section in trims_table.SECTIONS:
        lines.append(f"let rest = ${prefix}{section}")
        for bit in reversed(range(trims_table.GAIN_BITS)):
            lines += [f"if rest >= {1 << bit}", f"alter vgain{section}_{bit} dc = {vdd:g}",
                      f"let rest = rest - {1 << bit}", "else", f"alter vgain{section}_{bit} dc = 0", "end"]
    return lines


def _search_step(label, prefix, vdd):
    names = " ".join(f"${prefix}{section}" for section in trims_table.SECTIONS)
    lines = _set_codes(prefix, vdd) + [f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}"]
    for section, (first, node) in zip(trims_table.SECTIONS, (("x0", "x1"), ("x1", "x2"), ("x2", "x3"))):
        lines += [f"let section{section} = real(mag({_differences(node)})/mag({_differences(first)}))",
                  f'set gain{section} = "$&section{section}"']
    lines.append(f"echo search {label} codes {names} gains $gain1 $gain2 $gain3")
    return lines


def search_analysis(vdd, bits=trims_table.GAIN_BITS):
    """The control block of the per-seed search, with the code lines driven at 0 or vdd."""
    lines = [".control"] + [f"set code{section} = 0" for section in trims_table.SECTIONS]
    for bit in reversed(range(bits)):
        for section in trims_table.SECTIONS:
            lines += [f"let next = $code{section} + {1 << bit}", f'set trial{section} = "$&next"']
        lines += _search_step(f"bit{bit}", "trial", vdd)
        for section in trims_table.SECTIONS:
            lines += [f"if $gain{section} <= 1", f"set code{section} = $trial{section}", "end"]
    lines += _search_step("found", "code", vdd)
    for section in trims_table.SECTIONS:
        lines += [f"let next = $code{section} + 1", f"if next > {(1 << bits) - 1}", f"let next = {(1 << bits) - 1}",
                  "end", f'set above{section} = "$&next"']
    lines += _search_step("above", "above", vdd) + [".endc"]
    return "\n".join(lines)


def replay_search(log, bits=trims_table.GAIN_BITS):
    """The codes and gains a search found, from the steps its log printed, which must be exactly
    the steps that code_search asks for in its order."""
    steps = [([int(code) for code in match.groups()[1:4]], match.groups()[4:7]) for match in SEARCH_STEP.finditer(log)]
    expected = bits + 2
    if len(steps) != expected:
        raise MeasureError(f"the search printed {len(steps)} steps where {expected} were expected")
    remaining = list(steps)

    def measure(codes):
        printed, gains = remaining.pop(0)
        if printed != list(codes):
            raise MeasureError(f"the search ran codes {printed} where the bisection asks for {list(codes)}")
        try:
            return [float(gain) for gain in gains]
        except ValueError as error:
            raise MeasureError(f"the search printed gains {gains!r}") from error

    return code_search(measure, bits)


def run_search(line, seed, name, matched=()):
    """Gain codes found on the seed's die, with everything but matched mismatched, and their gains."""
    from benches import budget

    folder = ngspice.workdir(name)
    source = f"Vsrc_p src_p cm dc 0 ac 0.5\nVsrc_n cm src_n dc 0 ac 0.5\nVcm cm 0 {CM}"
    text = deck(line, CODE_SETS["strongest"], source, search_analysis(own_conditions()["vdd"]), title="gain code search")
    log = ngspice.run(budget.with_seed(text, seed, matched), folder, name)
    codes, gains = replay_search(log)
    return {"codes": codes, "gain": gains}


def _die_line(label, seed, die):
    return (f"{label} seed {seed}: gain " + " ".join(f"{g:.4f}" for g in die["gain"])
            + ", offset mV " + " ".join(f"{v * 1e3:+.2f}" for v in die["offset"])
            + ", loop corner kHz " + " ".join(f"{f * 1e-3:.1f}" for f in die["corner"]))


def mismatch(line, runs, own, seeds=MISMATCH_SEEDS):
    """Every section's gain, offset and loop corner on each seed with the bias cell ideal, and
    the figures over the seeds; then each seed's own gain codes with the bias cell mismatched too,
    because its reference sets the current of every stage; then the gain and delay of each
    section without mismatch at each of the range runs."""
    dies = {}
    for seed in seeds:
        dies[seed] = run_die(line, seed, f"seed{seed}")
        print(_die_line("line", seed, dies[seed]), file=sys.stderr, flush=True)
    biased, found = [], []
    for seed in seeds:
        die = run_search(line, seed, f"bias_seed{seed}")
        biased += die["gain"]
        found += die["codes"]
        print(f"line and bias seed {seed}: found codes " + " ".join(str(code) for code in die["codes"])
              + ", gain " + " ".join(f"{g:.4f}" for g in die["gain"]), file=sys.stderr, flush=True)
    gains = [g for die in dies.values() for g in die["gain"]]
    corners = [f for die in dies.values() for f in die["corner"]]
    figures = {"seeds": len(dies), "gain_min": worst(gains, "min"), "gain_max": worst(gains, "max"),
               "loop_corner_min_khz": worst(corners, "min") * 1e-3, "loop_corner_max_khz": worst(corners, "max") * 1e-3}
    spreads = []
    for k in (1, 2, 3):
        spread = spread_3sigma([die["offset"][k - 1] for die in dies.values()]) * 1e3
        figures[f"offset_x{k}_3sigma_mv"] = spread
        spreads.append(spread)
    figures["offset_3sigma_mv"] = worst(spreads, "max")
    figures["bias_gain_min"] = worst(biased, "min")
    figures["bias_gain_max"] = worst(biased, "max")
    figures["bias_codes_at_rail"] = at_rail(found)
    spread, timed, failures = [], [], []
    for label, conditions, codes in runs:
        die = run_die(codes, None, label, conditions=conditions)
        spread += die["gain"]
        figures[f"{label}_gain_min"] = worst(die["gain"], "min")
        figures[f"{label}_gain_max"] = worst(die["gain"], "max")
        print(f"{label}: codes trim {codes['trim']} gain {codes['gain']}, gain "
              + " ".join(f"{g:.4f}" for g in die["gain"]), file=sys.stderr, flush=True)

        # the delay bench already times the run's own conditions
        if not changes(conditions, own):
            continue
        try:
            delays = [d * 1e12 for d in run_prbs(codes, CODE_SETS["strongest"], f"{label}_prbs", conditions)[0]]
        except MeasureError as error:
            failures.append(f"{label} gives no delay: {error}")
            continue
        print(f"{label}: delay ps " + " ".join(f"{d:.2f}" for d in delays), file=sys.stderr, flush=True)
        timed += delays
        for k, value in enumerate(delays, start=1):
            figures[f"{label}_section{k}_ps"] = value
    figures["conditions_gain_min"] = worst(spread, "min")
    figures["conditions_gain_max"] = worst(spread, "max")
    # a condition left untimed would flatter the worst, so neither is printed then
    if not failures:
        figures["conditions_delay_min_ps"] = worst(timed, "min")
        figures["conditions_delay_max_ps"] = worst(timed, "max")
    return figures, failures


def gain_sweep(line, codes=GAIN_CODES):
    """Each section's gain at every gain code on the die without mismatch, the same code on all
    three, and the code that puts each section nearest one."""
    table = []
    for code in codes:
        die = run_die({"trim": list(line["trim"]), "gain": [code] * 3}, None, f"gain{code}")
        table.append(die["gain"])
        print(f"gain code {code}: " + " ".join(f"{g:.4f}" for g in die["gain"])
              + ", loop corner kHz " + " ".join(f"{f * 1e-3:.1f}" for f in die["corner"]), flush=True)
    table = np.asarray(table)
    nearest = [int(np.asarray(codes)[np.argmin(np.abs(table[:, k] - 1.0))]) for k in range(3)]
    print("nearest one: " + " ".join(f"gain{k} = {code}" for k, code in enumerate(nearest, start=1)), flush=True)
    return nearest


def main(argv):
    line = die_codes()
    if argv[1:] == ["sweep"]:
        sweep(line)
        return 0
    if argv[1:] == ["gains"]:
        gain_sweep(line)
        return 0
    if argv[1:] == ["path"]:
        for name, value in path(line).items():
            print(f"{name} = {value:.6g}")
        return 0
    if argv[1:] == ["mismatch"]:
        # make gains runs the code sweep through this bench's entry, as signoff runs it
        if os.environ.get("DELAY_SWEEP") == "gains":
            gain_sweep(line)
            return 0
        runs = range_runs(*trims_table.simulated())
        figures, failures = mismatch(line, runs, own_conditions())
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        for failure in failures:
            print(f"delay_mismatch bench failed: {failure}", file=sys.stderr)
        return 1 if failures else 0
    if argv[1:]:
        raise SystemExit("usage: delay.py [sweep | gains | mismatch | path]")
    codes = tuple(line["trim"])
    chosen = timed_codes(codes)
    figures, failures = {f"gain{k}": code for k, code in enumerate(line["gain"], start=1)}, []

    # delays at both tap code sets; a crossed corner can leave the committed codes too slow to
    # time, and the code sweep below still runs
    delays, probed = {}, {}
    shared = codes[0] if codes == (codes[0],) * 3 else None
    try:
        for label, taps in CODE_SETS.items():
            if label == "strongest" and shared is not None:
                found, probed[shared] = run_prbs_code(line, shared, taps, name=f"prbs_{label}")
                if isinstance(found, MeasureError):
                    raise found
            else:
                found = run_prbs(line, taps, name=f"prbs_{label}")[0]
            delays[label] = [d * 1e12 for d in found]
            for k, delay in enumerate(delays[label], start=1):
                figures[f"{label}_section{k}_ps"] = delay
        every = [d for values in delays.values() for d in values]
        figures["section_min_ps"] = worst(every, "min")
        figures["section_max_ps"] = worst(every, "max")
        figures["code_shift_ps"] = code_shift(delays["strongest"], delays["adapted"])
    except MeasureError as error:
        failures.append(f"the committed codes {codes} give no delay: {error}")

    # transfer, supply and noise
    strongest = CODE_SETS["strongest"]
    levels = run_levels(line, strongest)

    # a die whose sections lose gain leaves x2 and x3 short of 60 mV; the trim sweep still runs
    try:
        ratios = []
        for k in (1, 2, 3):
            vin, vout = levels[k - 1], levels[k]
            small = small_signal_gain(vin, vout)
            large = secant_gain(vin, vout, LARGE_MV * 1e-3)
            figures[f"section{k}_gain"] = small
            figures[f"section{k}_gain_60mv"] = large
            ratios.append(large / small)
        figures["large_signal_ratio"] = worst(ratios, "min")
        figures["compress_1db_mv"] = compress_1db(levels[0], levels[1]) * 1e3
    except MeasureError as error:
        failures.append(f"the sections' transfer cannot be read: {error}")
    noise = [run_noise(line, taps, name=f"noise_{label}") for label, taps in CODE_SETS.items()]
    figures["noise_x1_mv"] = worst(noise, "max") * 1e3
    figures["supply_ma"] = run_supply(line, strongest) * 1e3

    # committed codes and both ends with the latch probe, or every code; a code that every
    # section shares at the corner came with the strongest code's PRBS run
    table, stuck, probe = [], [], []
    for code in chosen:
        delays, held, gains = probed[code] if code in probed else run_code(line, code)
        for k, (delay, value, gain) in enumerate(zip(delays, held, gains), start=1):
            if np.isfinite(delay):
                figures[f"code{code}_section{k}_ps"] = delay * 1e12
            figures[f"code{code}_section{k}_hysteresis_mv"] = value * 1e3
            figures[f"code{code}_section{k}_gain_60mv"] = gain
        probe += gains
        stuck += [f"section {k + 1} at code {code}" for k in latched(held, gains)]
        table.append([delay * 1e12 for delay in delays])
    if stuck:
        failures.append("a stage latches or stops following its input: " + ", ".join(stuck))

    # steps need the whole table; a long code can leave too few crossings on x2 or x3 to time,
    # so they are read over the codes up to the first one that has no delay
    if chosen == list(range(8)) and not stuck:
        measured = 0
        while measured < len(table) and all(np.isfinite(table[measured])):
            measured += 1
        if measured < 2:
            failures.append("fewer than two codes have a delay for every section")
        else:
            figures["code_step_max_ps"], figures["code_span_ps"] = code_steps(table[:measured])
            figures["codes_timed"] = measured
            try:
                figures["code_step_window_ps"] = window_step(table[:measured], 0.9 * UI * 1e12, 1.1 * UI * 1e12)
            except MeasureError as error:
                failures.append(str(error))
    read = [gain for gain in probe if np.isfinite(gain)]
    if read:
        figures["code_gain_60mv_min"] = worst(read, "min")
        figures["code_gain_60mv_max"] = worst(read, "max")
    figures["latched_codes"] = len(stuck)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"delay bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report("delay")
    try:
        sys.exit(main(sys.argv))
    except (ngspice.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)

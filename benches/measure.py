"""Bit comparison, eye, energy and edge votes of the lane bench."""
import numpy as np


class MeasureError(ValueError):
    pass


def _series(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: expected a waveform of at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} points where {length} were expected")
    return array


def _time(values):
    time = _series("time", values)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time: not strictly increasing")
    return time


def rising_edges(time, clock, threshold):
    """Interpolated times at which a clock rises through the threshold."""
    time = _time(time)
    clock = _series("clock", clock, time.size)
    below = clock < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def serialise(time, clock, words, threshold):
    """Bits of the parallel outputs at each rising clock edge, output 0 first.

    Returns the bits and, for each bit, the time of the edge that captured it."""
    time = _time(time)
    words = np.asarray(words, dtype=float)
    if words.ndim != 2 or words.shape[0] != time.size:
        raise MeasureError("words: expected one column per output, one row per time point")
    if not np.all(np.isfinite(words)):
        raise MeasureError("words: holds a value that is not finite")
    edges = rising_edges(time, clock, threshold)
    if edges.size == 0:
        raise MeasureError("clock: no rising edge")
    levels = np.column_stack([np.interp(edges, time, column) for column in words.T])
    bits = (levels > threshold).astype(int).ravel()
    captured = np.repeat(edges, words.shape[1])
    return bits, captured


def align(received, sent, first, count):
    """Find where the received stream sits in the sent one and count errors.

    Bit i of the received stream is compared with sent bit i + offset, over sent bits
    first to first + count - 1. The offset is the one with the fewest errors over those bits."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.ndim != 1 or sent.ndim != 1 or received.size == 0:
        raise MeasureError("align: empty or malformed bit streams")
    if not set(np.unique(received)) <= {0, 1} or not set(np.unique(sent)) <= {0, 1}:
        raise MeasureError("align: bits must be 0 or 1")
    if first < 0 or count <= 0 or first + count > sent.size:
        raise MeasureError("align: the checked bits lie outside the sent sequence")
    best = None
    for offset in range(first + count - received.size, first + 1):
        window = received[first - offset:first - offset + count]
        errors = int(np.count_nonzero(window != sent[first:first + count]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise MeasureError("align: the received stream is too short to cover the checked bits")
    return {"offset": best[0], "bits": count, "errors": best[1]}


def opening(time, wave, start, ui, bits, delays):
    """Inner vertical opening at each delay after the launch of each bit.

    Bit n is launched at start + n * ui; at delay d the ones must sit above the zeros."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size == 0 or not set(np.unique(bits)) <= {0, 1}:
        raise MeasureError("opening: bits must be a non-empty row of 0 and 1")
    if np.all(bits == 1) or np.all(bits == 0):
        raise MeasureError("opening: the bits hold one level only")
    delays = np.asarray(delays, dtype=float)
    instants = start + np.arange(bits.size)[:, None] * ui + delays[None, :]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("opening: the waveform does not cover every bit at every delay")
    values = np.interp(instants, time, wave)
    ones = values[bits == 1]
    zeros = values[bits == 0]
    return ones.min(axis=0) - zeros.max(axis=0)


def eye(time, wave, start, ui, bits, earliest, latest, step=None):
    """Eye height and width of a waveform that carries the given bits.

    The opening is searched over delays from earliest to latest after each launch; the height
    is its largest value and the width the span of delays around it where it stays positive."""
    if ui <= 0 or latest <= earliest:
        raise MeasureError("eye: ui must be positive and the delay range not empty")
    step = ui / 128 if step is None else step
    delays = np.arange(earliest, latest + step / 2, step)
    inner = opening(time, wave, start, ui, bits, delays)
    best = int(np.argmax(inner))
    height = float(inner[best])
    if height <= 0:
        return {"height": height, "width": 0.0, "delay": float(delays[best]), "centre": float(delays[best])}
    low = best
    while low > 0 and inner[low - 1] > 0:
        low -= 1
    high = best
    while high < inner.size - 1 and inner[high + 1] > 0:
        high += 1
    if low == 0 or high == inner.size - 1:
        raise MeasureError("eye: the open region reaches the end of the delay range")
    left = delays[low - 1] + step * (-inner[low - 1]) / (inner[low] - inner[low - 1])
    right = delays[high] + step * inner[high] / (inner[high] - inner[high + 1])
    return {"height": height, "width": float((right - left) / ui), "delay": float(delays[best]),
            "centre": float((left + right) / 2)}


def energy_per_bit(time, current, vdd, start, stop, bit_rate):
    """Mean supply current over a window, times vdd, per bit.

    The current is that of the supply source as ngspice reports it, negative while it delivers."""
    time = _time(time)
    current = _series("current", current, time.size)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy: the window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    drawn = -np.interp(grid, time, current)
    mean = np.trapezoid(drawn, grid) / (stop - start)
    if mean <= 0:
        raise MeasureError("energy: the supply delivers no current")
    return mean * vdd / bit_rate


def votes(data, edges):
    """Alexander votes: data bit k, the edge sample after it, then data bit k + 1.

    A transition whose edge sample still shows the old bit is early (clock ahead of the
    crossing), one that shows the new bit is late."""
    data = np.asarray(data, dtype=int)
    edges = np.asarray(edges, dtype=int)
    if data.ndim != 1 or edges.shape != data.shape or data.size < 2:
        raise MeasureError("votes: data and edge streams must be equal rows")
    if not set(np.unique(data)) <= {0, 1} or not set(np.unique(edges)) <= {0, 1}:
        raise MeasureError("votes: bits must be 0 or 1")
    change = data[:-1] != data[1:]
    early = int(np.count_nonzero(change & (edges[:-1] == data[:-1])))
    late = int(np.count_nonzero(change & (edges[:-1] == data[1:])))
    if early + late == 0:
        raise MeasureError("votes: no transition in the data")
    return {"early": early, "late": late, "balance": (early - late) / (early + late)}


def pulse_spectrum(frequency, amplitude, width, edge):
    """Spectrum of a trapezoid pulse launched at t = 0: straight edges of the given length,
    the given width between their midpoints."""
    frequency = np.asarray(frequency, dtype=float)
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-1j * np.pi * frequency * (width + edge)))


def pulses_from_ac(frequency, responses, instants, amplitude, width, edge, window):
    """Pulse responses at the given times after launch, from AC responses on one frequency grid.

    The spectrum is rolled off by exp(-(f / window)^2), which blurs the first few UI and leaves
    a slow tail exact. Between AC points it is interpolated in log frequency after the bulk delay
    of the first response comes off, then integrated with 1 MHz steps above 1 MHz."""
    frequency = _series("frequency", frequency)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency: must be positive and strictly increasing")
    if frequency[-1] < 3 * window:
        raise MeasureError("frequency: the sweep stops short of three times the window")
    responses = [np.asarray(response, dtype=complex) for response in responses]
    for response in responses:
        if response.shape != frequency.shape or not np.all(np.isfinite(response)):
            raise MeasureError("response: one complex value per frequency, all finite")
    instants = np.asarray(instants, dtype=float)
    shaped = pulse_spectrum(frequency, amplitude, width, edge) * np.exp(-(frequency / window) ** 2)
    band = (frequency > window / 4) & (frequency < window)
    if np.count_nonzero(band) < 4:
        raise MeasureError("frequency: too few points to find the bulk delay")
    slope = np.polyfit(frequency[band], np.unwrap(np.angle(responses[0][band] * shaped[band])), 1)[0]
    delay = -slope / (2 * np.pi)
    grid = np.concatenate([frequency[frequency < 1e6], np.arange(1e6, frequency[-1], 1e6)])
    values = []
    for response in responses:
        rotated = response * shaped * np.exp(2j * np.pi * frequency * delay)
        real = np.interp(np.log(grid), np.log(frequency), rotated.real)
        imag = np.interp(np.log(grid), np.log(frequency), rotated.imag)
        values.append((real + 1j * imag) * np.exp(-2j * np.pi * grid * delay) * np.gradient(grid))
    values = np.array(values).T
    result = np.empty((len(responses), instants.size))
    for start in range(0, instants.size, 256):
        phase = np.exp(2j * np.pi * np.outer(instants[start:start + 256], grid))
        result[:, start:start + 256] = 2 * np.real(phase @ values).T
    return result


def decision_flip(offsets, decisions):
    """The input-step offset at which a comparator's decisions change from new to old data.

    offsets must rise; decisions are +1 where the step was seen and -1 where it was not, and
    must change once only. The flip is taken midway between the two offsets around it."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.ndim != 1 or offsets.shape != decisions.shape or offsets.size < 2:
        raise MeasureError("decision flip: offsets and decisions must be equal rows")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("decision flip: offsets must rise")
    if not set(np.unique(decisions)) <= {-1, 1}:
        raise MeasureError("decision flip: decisions must be +1 or -1")
    changes = np.nonzero(decisions[:-1] != decisions[1:])[0]
    if changes.size != 1 or decisions[0] != 1:
        raise MeasureError("decision flip: the decisions do not go once from +1 to -1")
    return float((offsets[changes[0]] + offsets[changes[0] + 1]) / 2)


def phase_offset(times, expected, period):
    """Circular mean of how much later than expected, modulo the period, the times fall, in
    -period / 2 to +period / 2."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("phase offset: no finite times")
    if period <= 0 or not np.isfinite(expected):
        raise MeasureError("phase offset: the period must be positive and the expected phase finite")
    resultant = np.mean(np.exp(2j * np.pi * (times - expected) / period))
    if abs(resultant) < 0.5:
        raise MeasureError("phase offset: the times hold no common phase")
    return float(np.angle(resultant) * period / (2 * np.pi))


def zero_crossings(time, wave):
    """Interpolated times at which a wave passes through zero, with +1 where it rises and -1
    where it falls."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    above = wave > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def decision_delay(time, wave, clocks, bits, shifts, delays, least=0.9):
    """The clock crossing and delay after it at which the sign of a wave best predicts sampled bits.

    Bit k is taken as decided at clocks[shift + k] + delay, and a bit of 1 as a positive wave.
    Every shift and delay is tried. Of the best shift, the delay is the middle of the longest run
    of delays that reach its best agreement. The measurement fails where the best agreement is
    below least, where another shift comes within two points of it, or where the run reaches either
    end of the delays, as it does when every transition falls on one side of the decision."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    clocks = _series("clocks", clocks)
    if np.any(np.diff(clocks) <= 0):
        raise MeasureError("clocks: not strictly increasing")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not set(np.unique(bits)) <= {0, 1}:
        raise MeasureError("decision delay: bits must be a non-empty row of 0 and 1")
    delays = _series("delays", delays)
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("delays: not strictly increasing")
    tried = {}
    for shift in shifts:
        index = int(shift) + np.arange(bits.size)
        if index[0] < 0 or index[-1] >= clocks.size:
            continue
        instants = clocks[index][:, None] + delays[None, :]
        if instants.min() < time[0] or instants.max() > time[-1]:
            continue
        predicted = np.interp(instants, time, wave) > 0
        tried[int(shift)] = np.mean(predicted == (bits[:, None] == 1), axis=0)
    if not tried:
        raise MeasureError("decision delay: no shift puts every bit on a clock crossing inside the wave")
    ranked = sorted(tried, key=lambda shift: tried[shift].max(), reverse=True)
    best = tried[ranked[0]]
    agreement = float(best.max())
    runner_up = float(tried[ranked[1]].max()) if len(ranked) > 1 else 0.0
    if agreement < least:
        raise MeasureError(f"decision delay: the wave predicts at most {100 * agreement:.1f}% of the bits")
    if runner_up > agreement - 0.02:
        raise MeasureError(f"decision delay: shifts {ranked[0]} and {ranked[1]} predict the bits alike")
    top = np.concatenate([[False], best == agreement, [False]])
    starts = np.nonzero(top[1:] & ~top[:-1])[0]
    stops = np.nonzero(~top[1:] & top[:-1])[0] - 1
    longest = int(np.argmax(stops - starts))
    low, high = starts[longest], stops[longest]
    if low == 0 or high == delays.size - 1:
        raise MeasureError("decision delay: the best agreement reaches the end of the delays, so the "
                           "transitions do not pin the decision")
    return {"shift": ranked[0], "delay": float((delays[low] + delays[high]) / 2), "agreement": agreement,
            "runner_up": runner_up, "spread": float(delays[high] - delays[low])}


def phase_errors(time, wave, instants, directions, window):
    """Each transition's zero crossing less its decision instant.

    directions holds +1 for a transition to a 1 and -1 for one to a 0. The crossing taken is the
    nearest one of that direction within the window either side of the instant, and a transition
    without one fails the measurement."""
    found, sense = zero_crossings(time, wave)
    instants = np.asarray(instants, dtype=float)
    directions = np.asarray(directions)
    if instants.ndim != 1 or instants.size == 0 or directions.shape != instants.shape:
        raise MeasureError("phase errors: one direction for each instant")
    if not np.all(np.isfinite(instants)) or not set(np.unique(directions)) <= {-1, 1}:
        raise MeasureError("phase errors: instants must be finite and directions +1 or -1")
    if window <= 0:
        raise MeasureError("phase errors: the window must be positive")
    errors = np.empty(instants.size)
    for index, (instant, direction) in enumerate(zip(instants, directions)):
        offsets = found[sense == direction] - instant
        near = offsets[np.abs(offsets) <= window]
        if near.size == 0:
            raise MeasureError(f"phase errors: no {'rising' if direction > 0 else 'falling'} crossing within "
                               f"{window * 1e12:.1f} ps of the instant at {instant * 1e12:.1f} ps")
        errors[index] = near[np.argmin(np.abs(near))]
    return errors


def bit_centres(time, wave, start, ui, count):
    """Centres of count bits of a wave, the first bit starting near start, each half a UI after
    the common phase of the wave's zero crossings over those bits."""
    if ui <= 0 or count < 2:
        raise MeasureError("bit centres: the UI must be positive and at least two bits asked for")
    found, _ = zero_crossings(time, wave)
    inside = found[(found >= start) & (found <= start + count * ui)]
    if inside.size < 2:
        raise MeasureError("bit centres: fewer than two zero crossings over the bits")
    centres = start + phase_offset(inside, start, ui) + ui / 2 + ui * np.arange(count)
    if centres[0] < time[0] or centres[-1] > time[-1]:
        raise MeasureError("bit centres: the bits run past the waveform")
    return centres


def peak(time, wave, start, stop):
    """Largest magnitude of a wave from start to stop."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("peak: the window lies outside the waveform")
    inside = wave[(time >= start) & (time <= stop)]
    ends = np.interp([start, stop], time, wave)
    found = float(np.max(np.abs(np.concatenate([inside, ends]))))
    if found <= 0:
        raise MeasureError("peak: the wave never moves")
    return found


def copy_delay(time, wave, copy, start, stop, shortest, longest, step=0.5e-12, grid=0.25e-12):
    """Delay from shortest to longest at which copy, moved back by it, lies nearest the wave in
    the least-squares sense from start to stop, at unity gain.

    The best step of the search is refined by a parabola through it and its neighbours. A best
    delay at either end of the search means the copy lies outside it, and a copy that correlates
    with the wave by less than 0.5 there is inverted or unrelated; both fail."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    copy = _series("copy", copy, time.size)
    if not 0 < step < longest - shortest or not start < stop or grid <= 0:
        raise MeasureError("copy delay: the search needs a positive step within a non-empty range")
    if start < time[0] or stop + longest > time[-1]:
        raise MeasureError("copy delay: the window and the longest delay run past the waveform")
    instants = np.arange(start, stop, grid)
    reference = np.interp(instants, time, wave)
    delays = np.arange(shortest, longest + step / 2, step)
    squares = np.array([np.mean((np.interp(instants + delay, time, copy) - reference) ** 2) for delay in delays])
    best = int(np.argmin(squares))
    if best in (0, delays.size - 1):
        raise MeasureError(f"copy delay: the best match lies at the end of {shortest * 1e12:g} to {longest * 1e12:g} ps")
    before, here, after = squares[best - 1:best + 2]
    bend = before - 2 * here + after
    shift = 0.5 * (before - after) / bend if bend > 0 else 0.0
    found = float(delays[best] + shift * step)
    follow = np.corrcoef(reference, np.interp(instants + found, time, copy))[0, 1]
    if not follow > 0.5:
        raise MeasureError(f"copy delay: the copy does not follow the wave (correlation {follow:.2f})")
    return found


def copy_error_pct(time, wave, copy, delay, instants, scale):
    """Largest difference between copy at each instant plus delay and the wave at the instant, in
    percent of scale."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    copy = _series("copy", copy, time.size)
    instants = _series("instants", instants)
    if not np.isfinite(delay) or not np.isfinite(scale) or scale <= 0:
        raise MeasureError("copy error: the delay must be finite and the scale positive")
    if instants.min() < time[0] or instants.max() + delay > time[-1] or instants.min() + delay < time[0]:
        raise MeasureError("copy error: an instant or its delayed copy lies outside the waveform")
    difference = np.interp(instants + delay, time, copy) - np.interp(instants, time, wave)
    return float(100 * np.max(np.abs(difference)) / scale)


def scaled_error_pct(time, wave, small_time, small_wave, ratio, instants, scale):
    """Largest difference between the wave and ratio times the small wave at the instants, in
    percent of scale.

    The two waves come from runs of the same deck that differ only in the source's swing, ratio
    being the larger swing over the smaller, so a linear circuit gives zero. Each run keeps its
    own time points."""
    time = _time(time)
    wave = _series("wave", wave, time.size)
    small_time = _time(small_time)
    small_wave = _series("small wave", small_wave, small_time.size)
    instants = _series("instants", instants)
    if not np.isfinite(ratio) or ratio <= 0 or not np.isfinite(scale) or scale <= 0:
        raise MeasureError("scaled error: the ratio and the scale must be finite and positive")
    if instants.min() < max(time[0], small_time[0]) or instants.max() > min(time[-1], small_time[-1]):
        raise MeasureError("scaled error: an instant lies outside a waveform")
    difference = np.interp(instants, time, wave) - ratio * np.interp(instants, small_time, small_wave)
    return float(100 * np.max(np.abs(difference)) / scale)

"""Statistical eye, bathtub and timing margin at the slicer input.

With the codes in force the slicer input carries

    s(t) = sum_n a_n h(t - n ui) + offset + g,    h(t) = sum_k w_k(c_k) p_k(t)

for symbols a_n of +1 and -1 taken as independent and equally likely, g Gaussian noise of the
stated rms, and the offset static. The slicer deciding symbol m samples at t = m ui + x, where x
is the position in the bit that the CDR put it at, plus the clock's random jitter.

At one instant the cursors c_i = h(t - i ui) split into a main cursor, large cursors whose
two-point distributions are convolved exactly on a voltage grid, and small ones whose variance
joins the noise's. Past the measured pulse each tap's tail goes on as one pole, whose variance
is summed in closed form. An error on a +1 is then

    P(s < 0 | a_m = +1) = sum_v P(isi = v) * Phi(-(c_m + v + offset) / sigma)

and the rate at an instant is the mean over both symbols. A rate against the sampling position
is averaged over the CDR's measured positions and the Gaussian clock jitter, which gives the
bathtub; the timing margin is the width of the span of shifts around the CDR's own positions in
which the estimated rate stays below the target."""
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model.link import CursorTable

TARGET = 1e-12
VOLTAGE_BIN = 5e-5
LARGE_CURSOR = 1e-4
FINE = 0.1e-12
COARSE = 1e-12
JITTER_SPAN = 8.0


class StatError(ValueError):
    pass


@dataclass
class Budget:
    """What the eye assumes besides the pulses: rms noise and static offset at s, and the
    clock's rms random jitter."""
    noise: float
    offset: float
    clock_rj: float
    target: float = TARGET

    def __post_init__(self):
        for name in ("noise", "offset", "clock_rj", "target"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise StatError(f"{name} must be a finite number, not {value!r}")
        if self.noise <= 0 or self.clock_rj < 0 or self.offset < 0:
            raise StatError("the noise must be positive and the offset and jitter not negative")
        if not 0 < self.target < 0.5:
            raise StatError("the target rate must lie between 0 and 0.5")


class Response:
    """The combined pulse h(t) at s for one set of codes, with its one-pole tails.

    span_ui, where given, keeps only cursors up to that many UI after the sampled bit and drops
    the tails, as a short pulse would."""

    def __init__(self, pulses, weights, codes, ui, span_ui=None):
        self.ui = float(ui)
        self.step = pulses.step
        self.gains = np.array([weights(tap, code) for tap, code in enumerate(codes)], dtype=float)
        if self.gains.size != pulses.taps.shape[0]:
            raise StatError("one code is needed for every tap")
        self.h = self.gains @ pulses.taps
        self.span_ui = span_ui
        table = CursorTable(pulses, self.ui)
        self.poles = table.poles
        # tails[k, row] is tap k's first cursor past the table, on the table's phase grid
        self.tails = table.tails
        self.tail_step = table.step
        self.length = table.length

    def value(self, instants):
        grid = self.step * np.arange(self.h.size)
        return np.interp(instants, grid, self.h, left=0.0, right=0.0)

    def cursors(self, instant):
        """Main cursor and the other cursors (their bits in any order) at a sampling instant
        measured from the launch of bit 0, which is the bit decided."""
        phase = np.mod(instant, self.ui)
        first = int(np.floor(instant / self.ui + 1e-12))
        index = np.arange(self.length)
        values = self.value(phase + self.ui * index)
        main = values[first] if 0 <= first < values.size else 0.0
        others = np.delete(values, first) if 0 <= first < values.size else values
        keep = np.delete(index, first) if 0 <= first < values.size else index
        if self.span_ui is not None:
            others = others[keep <= first + self.span_ui]
        return float(main), others

    def tail_variance(self, instant):
        """Variance of the one-pole tails past the measured cursors, for independent symbols."""
        if self.span_ui is not None:
            return 0.0
        phase = np.mod(instant, self.ui)
        rows = self.tails.shape[1]
        position = min(phase / self.tail_step, rows - 1.000001)
        row = int(np.floor(position))
        fraction = position - row
        first = self.gains * ((1 - fraction) * self.tails[:, row] + fraction * self.tails[:, row + 1])
        # sum over i of (sum_k f_k p_k^i)^2
        return float(np.sum(np.outer(first, first) / (1 - np.outer(self.poles, self.poles))))


def isi_distribution(cursors, step=VOLTAGE_BIN):
    """Voltages and probabilities of sum_i a_i c_i for independent equally likely a_i = +-1.

    Each cursor is split between its two neighbouring bins so that the mean stays exact."""
    cursors = np.asarray(cursors, dtype=float)
    if not np.all(np.isfinite(cursors)):
        raise StatError("a cursor is not finite")
    reach = int(np.ceil(np.abs(cursors).sum() / step)) + 2
    pmf = np.zeros(2 * reach + 1)
    pmf[reach] = 1.0
    moved = np.empty_like(pmf)
    for cursor in np.abs(cursors):
        whole = int(np.floor(cursor / step))
        fraction = cursor / step - whole
        moved[:] = 0.0
        for offset, weight in ((whole, 0.5 * (1 - fraction)), (whole + 1, 0.5 * fraction)):
            if offset:
                moved[offset:] += weight * pmf[:-offset]
                moved[:-offset] += weight * pmf[offset:]
            else:
                moved += 2 * weight * pmf
        pmf, moved = moved, pmf
    return step * np.arange(-reach, reach + 1), pmf


def split(others, threshold=LARGE_CURSOR):
    others = np.asarray(others, dtype=float)
    large = np.abs(others) >= threshold
    return others[large], float(np.sum(others[~large] ** 2))


def error_rate(main, others, sigma, offset, tail_variance=0.0):
    """Mean error rate of both symbols at one instant, with a static offset and Gaussian noise."""
    large, small_variance = split(others)
    voltage, pmf = isi_distribution(large)
    total = np.sqrt(sigma ** 2 + small_variance + tail_variance)
    ones = pmf @ ndtr(-(main + voltage + offset) / total)
    zeros = pmf @ ndtr(-(main - voltage - offset) / total)
    return 0.5 * (ones + zeros)


class Levels:
    """P(s < level | +1) at one instant, for any level, with no offset."""

    def __init__(self, main, others, sigma, tail_variance=0.0):
        large, small_variance = split(others)
        self.voltage, self.pmf = isi_distribution(large)
        keep = self.pmf > 1e-40
        self.voltage, self.pmf = main + self.voltage[keep], self.pmf[keep]
        self.sigma = np.sqrt(sigma ** 2 + small_variance + tail_variance)

    def __call__(self, level):
        return float(self.pmf @ ndtr((level - self.voltage) / self.sigma))


def kernel(positions, clock_rj, step=FINE):
    """Probability of each shift on a grid of the given step: the spread of the CDR's sampling
    positions about their mean, convolved with the Gaussian clock jitter."""
    positions = np.asarray(positions, dtype=float)
    if positions.size == 0 or not np.all(np.isfinite(positions)):
        raise StatError("no sampling positions to form the CDR's distribution")
    relative = positions - positions.mean()
    reach = int(np.ceil((np.abs(relative).max() + JITTER_SPAN * clock_rj) / step)) + 1
    counts = np.zeros(2 * reach + 1)
    place = relative / step + reach
    below = np.floor(place).astype(int)
    fraction = place - below
    np.add.at(counts, below, 1 - fraction)
    np.add.at(counts, np.minimum(below + 1, counts.size - 1), fraction)
    counts /= counts.sum()
    if clock_rj > 0:
        shifts = step * np.arange(-reach, reach + 1)
        gauss = np.exp(-0.5 * (shifts / clock_rj) ** 2)
        counts = np.convolve(counts, gauss / gauss.sum(), mode="same")
    return step * np.arange(-reach, reach + 1), counts


def unwrap_positions(positions, ui):
    """Positions within a UI moved by whole UIs to lie within half a UI of their circular mean."""
    positions = np.asarray(positions, dtype=float)
    angle = np.angle(np.mean(np.exp(2j * np.pi * positions / ui)))
    centre = np.mod(angle / (2 * np.pi) * ui, ui)
    return centre + (np.mod(positions - centre + ui / 2, ui) - ui / 2)


def main_bit(response, position):
    """Whole UIs from a bit's launch to the instant its slicer takes it: the cursor at the
    position that carries the most of the pulse."""
    index = np.arange(response.length)
    return int(np.argmax(np.abs(response.value(position + response.ui * index))))


class Slicer:
    """One half-rate data slicer at one set of codes: its estimated rate against a shift of
    every sampling instant, averaged over the CDR's positions and the clock jitter.

    Rates are computed on the pulse grid and their logarithm is interpolated to the finer grid
    of the positions and jitter."""

    def __init__(self, response, positions, budget, step=FINE, first=None):
        self.response = response
        self.budget = budget
        positions = unwrap_positions(positions, response.ui)
        self.mean = float(positions.mean())
        self.first = main_bit(response, self.mean) if first is None else int(first)
        self.offsets, self.weights = kernel(positions, budget.clock_rj, step)
        self.spread = (float(positions.min() - self.mean), float(positions.max() - self.mean))
        self.step = step

    def instant(self, shift):
        return self.first * self.response.ui + self.mean + shift

    def rate_at(self, instant):
        main, others = self.response.cursors(instant)
        return error_rate(main, others, self.budget.noise, self.budget.offset, self.response.tail_variance(instant))

    def rates(self, shifts):
        """Estimated rate at each shift of a grid of the slicer's own step."""
        shifts = np.asarray(shifts, dtype=float)
        if shifts.size > 1 and not np.allclose(np.diff(shifts), self.step, rtol=1e-6):
            raise StatError("shifts must lie on the slicer's grid")
        reach = self.offsets[-1]
        fine = np.arange(shifts[0] - reach, shifts[-1] + reach + self.step / 2, self.step)
        coarse = np.arange(fine[0] - COARSE, fine[-1] + 2 * COARSE, COARSE)
        logs = np.log(np.maximum([self.rate_at(self.instant(shift)) for shift in coarse], 1e-300))
        local = np.exp(np.interp(fine, coarse, logs))
        averaged = np.convolve(local, self.weights[::-1], mode="valid")
        return averaged[:shifts.size]

    def levels(self):
        """Weighted level distributions at the CDR's positions with jitter, on the pulse grid."""
        step = self.response.step
        places = np.round(self.offsets / step).astype(int)
        found = []
        for place in np.unique(places):
            weight = self.weights[places == place].sum()
            if weight > 1e-18:
                instant = self.instant(place * step)
                main, others = self.response.cursors(instant)
                found.append((weight, Levels(main, others, self.budget.noise, self.response.tail_variance(instant))))
        return found


def bathtub(members, span, step=FINE):
    """Shifts and the estimated rate of weighted slicers, each pair (weight, slicer) taking
    that share of the bits."""
    shifts = step * np.arange(-int(round(span / step)), int(round(span / step)) + 1)
    total = sum(weight for weight, _ in members)
    if not members or total <= 0:
        raise StatError("a bathtub needs slicers with positive weights")
    rates = sum(weight * slicer.rates(shifts) for weight, slicer in members) / total
    return shifts, rates


def opening(shifts, rates, target=TARGET):
    """Width of the span of shifts around zero whose rate stays below target, with the edges
    found on the logarithm of the rate between grid points. Zero where the rate at zero shift
    is not below target."""
    shifts = np.asarray(shifts, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if shifts.shape != rates.shape or shifts.size < 3 or np.any(np.diff(shifts) <= 0):
        raise StatError("a bathtub needs rising shifts and one rate each")
    if not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise StatError("a rate is not a finite probability")
    centre = int(np.argmin(np.abs(shifts)))
    if rates[centre] >= target:
        return 0.0, (0.0, 0.0)
    logs = np.log(np.maximum(rates, 1e-300))
    goal = np.log(target)

    def edge(direction):
        index = centre
        while 0 <= index + direction < shifts.size:
            following = index + direction
            if rates[following] >= target:
                part = (goal - logs[index]) / (logs[following] - logs[index])
                return shifts[index] + part * (shifts[following] - shifts[index])
            index = following
        raise StatError("the bathtub does not close within the shifts swept")

    left, right = edge(-1), edge(1)
    return right - left, (left, right)


def eye_height(members, target=TARGET, steps=60):
    """Vertical opening at s at the target rate, at the CDR's own positions with their spread
    and the clock jitter, taken without the offset. The level where a +1 falls below it at the
    target rate is found by bisection; a -1 rises above its negative at the same rate."""
    total = sum(weight for weight, _ in members)
    parts = [(weight * part / total, levels) for weight, slicer in members for part, levels in slicer.levels()]

    def below(level):
        return sum(weight * levels(level) for weight, levels in parts)

    low, high = 0.0, 2 * max(np.abs(slicer.response.h).max() for _, slicer in members)
    if below(low) <= target < below(high):
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if below(middle) > target:
                high = middle
            else:
                low = middle
        return max(2 * low, 0.0)
    return 0.0


def ensemble(pulses, weights, ui, budget, taps, positions, span_ui=None):
    """Weighted slicers for the words the logic drove: one pair of even and odd slicers for
    each set of tap codes it held, with the positions of those words and a weight of their
    share of the words. taps holds one row of four codes a word and positions two rows, even
    and odd, of one position a word."""
    taps = np.asarray(taps, dtype=int)
    positions = np.asarray(positions, dtype=float)
    if taps.ndim != 2 or positions.shape != (2, taps.shape[0]) or taps.shape[0] == 0:
        raise StatError("one row of tap codes and two positions are needed for every word")
    codes, which, counts = np.unique(taps, axis=0, return_inverse=True, return_counts=True)
    which = np.ravel(which)
    dominant = int(np.argmax(counts))
    firsts = [main_bit(Response(pulses, weights, codes[dominant], ui), unwrap_positions(row, ui).mean())
              for row in positions]
    members = []
    for index, code in enumerate(codes):
        response = Response(pulses, weights, code, ui, span_ui)
        for side in range(2):
            slicer = Slicer(response, positions[side, which == index], budget, first=firsts[side])
            members.append((counts[index] / (2 * taps.shape[0]), slicer))
    return members

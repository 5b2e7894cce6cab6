"""Pulse responses of the equaliser taps and their superposition.

A tap's pulse p_k(t) is the response at one node to a single +1 bit launched at t = 0 with
that tap at code +15 and the others at 0. With the codes c_k and the tap weights w_k(c),
normalised so that w_k(+15) = 1, the node carries

    v(t) = sum_k w_k(c_k) * sum_n a_n * p_k(t - n * ui)

for symbols a_n of +1 and -1 launched at n * ui, and 0 before the first bit."""
from dataclasses import dataclass

import numpy as np

CODES = np.arange(-15, 16)


@dataclass
class Pulses:
    """Pulses of every tap at one node, on a uniform grid from the launch."""
    step: float
    ui: float
    taps: np.ndarray

    def __post_init__(self):
        self.taps = np.atleast_2d(np.asarray(self.taps, dtype=float))
        if self.step <= 0 or self.ui <= 0:
            raise ValueError("the grid step and the unit interval must be positive")
        if not np.all(np.isfinite(self.taps)):
            raise ValueError("a pulse holds a value that is not finite")

    @property
    def length(self):
        return self.taps.shape[1] * self.step

    def with_echo(self, delay, ratio):
        """The pulses with a copy of themselves delay later and ratio as large, as a reflection
        on the line gives."""
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not 0 < delay < self.length:
            raise ValueError(f"an echo's delay must lie within the pulse, not {delay!r}")
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not abs(ratio) < 1:
            raise ValueError(f"an echo must be smaller than its pulse, not {ratio!r} of it")
        shift = int(round(delay / self.step))
        echoed = self.taps.copy()
        echoed[:, shift:] += ratio * self.taps[:, :-shift]
        return Pulses(self.step, self.ui, echoed)

    def cursors(self, tap, delay):
        """Samples p_k(i * ui + delay) for i = 0, 1, ... up to the end of the pulse."""
        count = int(np.floor((self.length - self.step - delay) / self.ui)) + 1
        instants = delay + self.ui * np.arange(max(count, 0))
        grid = self.step * np.arange(self.taps.shape[1])
        return np.interp(instants, grid, self.taps[tap], left=0.0, right=0.0)


@dataclass
class Weights:
    """w_k(c) for each tap k and code c from -15 to +15."""
    table: np.ndarray

    def __post_init__(self):
        self.table = np.asarray(self.table, dtype=float)
        if self.table.ndim != 2 or self.table.shape[1] != CODES.size:
            raise ValueError("weights need one row per tap and one column per code, -15 to +15")
        if not np.all(np.isfinite(self.table)):
            raise ValueError("a weight is not finite")

    @classmethod
    def linear(cls, taps):
        return cls(np.tile(CODES / 15.0, (taps, 1)))

    def __call__(self, tap, code):
        if not -15 <= code <= 15:
            raise ValueError(f"code {code} is outside -15 to +15")
        return self.table[tap, int(code) + 15]


def contributions(pulses, symbols, instants):
    """Each tap's part, at full code, of the node voltage at the given instants.

    Instants are measured from the launch of symbol 0. Returns one row per tap."""
    symbols = np.asarray(symbols, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < 0:
        raise ValueError("an instant lies before the first launch")
    index = np.floor(instants / pulses.ui + 1e-9).astype(int)
    delay = instants - index * pulses.ui
    # imported here, as the logic cases load this module and never convolve, and the import costs each case 1.5 s
    from scipy.signal import fftconvolve

    result = np.zeros((pulses.taps.shape[0], instants.size))
    for phase in np.unique(np.round(delay, 15)):
        chosen = np.abs(delay - phase) < 1e-15
        for tap in range(pulses.taps.shape[0]):
            response = pulses.cursors(tap, phase)
            full = fftconvolve(symbols, response) if response.size else np.zeros(symbols.size)
            picked = index[chosen]
            inside = picked < full.size
            values = np.zeros(picked.size)
            values[inside] = full[picked[inside]]
            result[tap, chosen] = values
    return result


def combine(parts, weights, codes):
    """The node voltage from each tap's full-code part and the codes."""
    parts = np.atleast_2d(parts)
    return sum(weights(tap, codes[tap]) * parts[tap] for tap in range(parts.shape[0]))


def waveform(pulses, weights, codes, symbols, duration):
    """The node voltage on the pulse grid, from the first launch for a given duration."""
    symbols = np.asarray(symbols, dtype=float)
    count = int(round(duration / pulses.step)) + 1
    per_ui = pulses.ui / pulses.step
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ValueError("the unit interval must be a whole number of grid steps")
    per_ui = int(round(per_ui))
    train = np.zeros(count)
    launches = np.arange(symbols.size) * per_ui
    keep = launches < count
    train[launches[keep]] = symbols[keep]
    from scipy.signal import fftconvolve

    total = np.zeros(count)
    for tap in range(pulses.taps.shape[0]):
        weight = weights(tap, codes[tap])
        if weight:
            total += weight * fftconvolve(train, pulses.taps[tap])[:count]
    return pulses.step * np.arange(count), total

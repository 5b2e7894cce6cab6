"""Sign-sign constant-modulus adaptation of the tap codes.

At each adaptation sample the slicer input s is compared with the modulus R, and each
tap accumulator moves by one LSB against the product of the error sign and the tap sign:

    e   = sgn(s) * sgn(|s| - R)
    A_k = A_k - sgn(e) * sgn(x_k)

The code is the accumulator's top bits, A_k >> fraction, held within -15 to +15. A move
that would raise the sum of |code| over the taps above the limit is held; moves that keep or
lower a tap's |code| are taken first, then the raising ones in tap order, tap 0 first."""
from dataclasses import dataclass, field

import numpy as np

from model.pulse import combine


def sign(value):
    """Comparator sign: a tie reads as +1, as a comparator must decide."""
    return np.where(np.asarray(value) >= 0, 1, -1)


@dataclass
class Accumulators:
    codes: list
    fraction: int = 6
    limit: int | None = None
    values: list = field(init=False)
    held: int = field(init=False, default=0)

    def __post_init__(self):
        if self.fraction < 0:
            raise ValueError("the fraction must not be negative")
        self.values = [int(code) << self.fraction for code in self.codes]
        self._limit()

    def _limit(self):
        low = -15 << self.fraction
        high = (16 << self.fraction) - 1
        self.values = [min(max(value, low), high) for value in self.values]

    @property
    def current(self):
        return [value >> self.fraction for value in self.values]

    def _magnitude(self, value):
        return abs(value >> self.fraction)

    def step(self, moves):
        """One sample's moves; returns True when the code-sum bound held one of them."""
        before = list(self.values)
        self.values = [value + int(move) for value, move in zip(self.values, moves)]
        self._limit()
        if self.limit is None:
            return False
        raises = [self._magnitude(after) > self._magnitude(value) for value, after in zip(before, self.values)]
        total = sum(self._magnitude(value if up else after) for value, after, up in zip(before, self.values, raises))
        stopped = False
        for tap, up in enumerate(raises):
            if not up:
                continue
            raised = total - self._magnitude(before[tap]) + self._magnitude(self.values[tap])
            if raised > self.limit:
                self.values[tap] = before[tap]
                stopped = True
            else:
                total = raised
        self.held += stopped
        return stopped


def adapt(parts, signs, weights, reset, modulus, fraction=6, limit=None):
    """Run the loop over the adaptation samples and return the code history.

    parts holds each tap's full-code part of s at every sample (one row per tap), and
    signs the tap-sign comparator readings sgn(x_k). Returns an array with one row per
    sample of the codes in force when that sample was taken."""
    parts = np.atleast_2d(np.asarray(parts, dtype=float))
    signs = np.atleast_2d(np.asarray(signs, dtype=int))
    if parts.shape != signs.shape:
        raise ValueError("parts and tap signs must have the same shape")
    if modulus <= 0:
        raise ValueError("the modulus level must be positive")
    accumulators = Accumulators(list(reset), fraction, limit)
    history = np.zeros((parts.shape[1], parts.shape[0]), dtype=int)
    for index in range(parts.shape[1]):
        codes = accumulators.current
        history[index] = codes
        value = combine(parts[:, index:index + 1], weights, codes)[0]
        error = int(sign(value)) * int(sign(abs(value) - modulus))
        accumulators.step(-error * signs[:, index])
    return history

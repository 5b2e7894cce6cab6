"""Sign-sign constant-modulus adaptation of the tap codes.

At each adaptation sample the slicer input s is compared with the modulus R, and each
tap accumulator moves by one LSB against the product of the error sign and the tap sign:

    e   = sgn(s) * sgn(|s| - R)
    A_k = A_k - sgn(e) * sgn(x_k)

The code is the accumulator's top bits, A_k >> fraction, held within -15 to +15."""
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
    values: list = field(init=False)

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

    def step(self, moves):
        self.values = [value + int(move) for value, move in zip(self.values, moves)]
        self._limit()


def adapt(parts, signs, weights, reset, modulus, fraction=6):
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
    accumulators = Accumulators(list(reset), fraction)
    history = np.zeros((parts.shape[1], parts.shape[0]), dtype=int)
    for index in range(parts.shape[1]):
        codes = accumulators.current
        history[index] = codes
        value = combine(parts[:, index:index + 1], weights, codes)[0]
        error = int(sign(value)) * int(sign(abs(value) - modulus))
        accumulators.step(-error * signs[:, index])
    return history

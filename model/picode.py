"""Interpolator control lines for a phase code."""

CODES = 64
UNITS = 16


def lines(code):
    """Thermometer and one-hot quadrant lines for code 0..63, bit 0 first.

    Units count up in even quadrants and down in odd ones, so every step of one
    code moves exactly one unit and a slot's sign flips only at zero weight.
    """
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"interpolator code must be an int, not {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code} is outside 0..{CODES - 1}")
    quadrant, step = divmod(code, UNITS)
    ones = step if quadrant % 2 == 0 else UNITS - step
    therm = [1 if unit < ones else 0 for unit in range(UNITS)]
    quad = [1 if bit == quadrant else 0 for bit in range(4)]
    return therm, quad


def edge_code(code):
    """The edge interpolator's code, half a UI after the data clock."""
    lines(code)
    return (code + UNITS) % CODES

"""Pseudo-random bit sequences of the bench transmitter and the scrambled traffic."""
import numpy as np


def _lfsr(order, tap, count, state):
    """Fibonacci LFSR for x^order + x^tap + 1; the first bits out are the seed, oldest first."""
    if not 0 < state < 2 ** order:
        raise ValueError("the seed must be a non-zero state of the register")
    bits = np.zeros(count + order, dtype=np.uint8)
    bits[:order] = [(state >> (order - 1 - i)) & 1 for i in range(order)]
    position = order
    block = tap
    while position < count + order:
        stop = min(position + block, count + order)
        bits[position:stop] = bits[position - order:stop - order] ^ bits[position - tap:stop - tap]
        position = stop
    return bits[:count].astype(int)


def prbs7(count, state=0x7F):
    return _lfsr(7, 6, count, state)


def prbs31(count, state=0x7FFFFFFF):
    return _lfsr(31, 28, count, state)


def symbols(bits):
    """NRZ symbols: bit 1 is +1 and bit 0 is -1."""
    return 2 * np.asarray(bits, dtype=int) - 1

"""The model's eye at a node for given bits and codes, measured as the lane bench measures."""
import numpy as np

from benches import measure
from model.prbs import symbols
from model.pulse import waveform


def eye(pulses, weights, codes, bits, first, count, earliest, latest):
    """Eye of bits first to first + count - 1 of a stream launched from t = 0.

    Earlier bits are superposed too, so the start-up of the deck is reproduced."""
    bits = np.asarray(bits, dtype=int)
    duration = (first + count) * pulses.ui + latest + pulses.ui
    time, wave = waveform(pulses, weights, codes, symbols(bits), duration)
    checked = bits[first:first + count]
    return measure.eye(time, wave, first * pulses.ui, pulses.ui, checked, earliest, latest), (time, wave)

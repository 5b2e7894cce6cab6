import numpy as np
import pytest

from model import cdr, cma, prbs
from model.pulse import Pulses, Weights, combine, contributions, waveform

UI = 62.5e-12
STEP = UI / 5


def delayed_taps(cursors, taps=4, length=40):
    """Pulses of a tap-delay equaliser: tap k is the channel's cursors delayed by k UI.

    Each cursor is a flat UI-long segment, so sampling anywhere inside a UI reads it exactly."""
    per_ui = int(round(UI / STEP))
    base = np.zeros(length * per_ui)
    for index, value in enumerate(cursors):
        base[index * per_ui:(index + 1) * per_ui] = value
    return Pulses(STEP, UI, np.array([np.roll(base, tap * per_ui) for tap in range(taps)]))


# sequences

def test_prbs7_has_period_127_with_64_ones():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert bits[:7].tolist() == [1] * 7


def test_prbs31_follows_its_polynomial():
    bits = prbs.prbs31(5000)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert 0.45 < bits.mean() < 0.55


def test_symbols_map_one_to_plus_one():
    assert prbs.symbols([1, 0, 1]).tolist() == [1, -1, 1]


# superposition

def test_contributions_sample_the_known_cursors():
    pulses = delayed_taps([1.0, 0.5])
    symbols = np.array([1, -1, -1, 1, 1, 1, -1])
    parts = contributions(pulses, symbols, np.array([3.5, 4.5]) * UI)
    assert parts[0] == pytest.approx([1 * 1 + 0.5 * -1, 1 * 1 + 0.5 * 1])
    assert parts[1] == pytest.approx([1 * -1 + 0.5 * -1, 1 * 1 + 0.5 * -1])


def test_waveform_matches_the_sampled_contributions():
    pulses = delayed_taps([0.2, 1.0, -0.3, 0.1])
    symbols = prbs.symbols(prbs.prbs7(60))
    weights = Weights.linear(4)
    codes = [15, -6, 3, 0]
    time, wave = waveform(pulses, weights, codes, symbols, 50 * UI)
    instants = (np.arange(10, 40) + 0.3) * UI
    sampled = combine(contributions(pulses, symbols, instants), weights, codes)
    assert np.interp(instants, time, wave) == pytest.approx(sampled, abs=1e-9)


def test_weights_scale_a_tap_and_flip_its_sign():
    weights = Weights.linear(4)
    assert weights(1, 15) == pytest.approx(1.0)
    assert weights(1, -6) == pytest.approx(-0.4)
    with pytest.raises(ValueError):
        weights(0, 16)


# constant modulus

def test_accumulators_saturate_at_both_rails():
    up = cma.Accumulators([14, -14], fraction=2)
    for _ in range(40):
        up.step([1, -1])
    assert up.current == [15, -15]
    for _ in range(4):
        up.step([-1, 1])
    assert up.current == [14, -14]


@pytest.mark.parametrize("start, expected", [(12, 6), (2, 6)])
def test_cma_moves_a_lone_tap_to_the_modulus_from_either_side(start, expected):
    rng = np.random.default_rng(3)
    parts = 0.1 * rng.choice([-1.0, 1.0], size=(1, 3000))
    history = cma.adapt(parts, cma.sign(parts), Weights.linear(1), [start], 0.04, fraction=4)
    assert abs(history[-500:, 0] - expected).max() <= 1


def test_cma_shrinks_a_tap_whose_output_is_too_large():
    parts = np.full((1, 200), 0.1)
    history = cma.adapt(parts, cma.sign(parts), Weights.linear(1), [12], 0.01, fraction=3)
    assert history[-1, 0] < history[0, 0]
    inverted = cma.adapt(-parts, cma.sign(-parts), Weights.linear(1), [12], 0.01, fraction=3)
    assert inverted[-1, 0] < inverted[0, 0]


def test_cma_equalises_a_channel_with_a_known_inverse():
    pulses = delayed_taps([1.0, 0.5], length=12)
    symbols = prbs.symbols(prbs.prbs31(200000))
    instants = (24 + 16 * np.arange(12000) + 0.5) * UI
    parts = contributions(pulses, symbols, instants)
    history = cma.adapt(parts, cma.sign(parts), Weights.linear(4), [12, 0, 0, 0], 0.6, fraction=5)
    codes = np.round(history[-3000:].mean(axis=0))
    ideal = codes[0] * np.array([1, -0.5, 0.25, -0.125])
    assert np.abs(codes - ideal).max() <= 1.5
    assert codes[1] < 0 < codes[2]


# bang-bang search

def test_alexander_votes_early_and_late():
    assert cdr.alexander([0, 1, 0, 1], [0, 1, 0, 0]) == (3, 3)
    assert cdr.alexander([0, 1, 0, 1], [1, 0, 1, 0]) == (-3, 3)


def circular(code, target):
    return (code - target + 32) % 64 - 32


@pytest.mark.parametrize("start", [5, 40])
def test_search_settles_across_the_wrap_from_either_side(start):
    target = 63.4

    def vote(code):
        return -circular(code, target) / 32

    code, _ = cdr.search(vote, start)
    assert code == 63


@pytest.mark.parametrize("target, expected", [(20.3, 20), (20.7, 21)])
def test_search_returns_the_code_nearer_balance(target, expected):
    code, _ = cdr.search(lambda code: -(code - target), 0)
    assert code == expected


def test_edge_code_wraps():
    assert cdr.edge_code(60) == 12
    assert cdr.edge_code(10) == 26


def test_search_that_never_settles_fails():
    with pytest.raises(RuntimeError):
        cdr.search(lambda code: 1.0, 0)

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from model import stat
from model.pulse import Pulses, Weights

UI = 62.5e-12
STEP = UI / 125


def rectangle(height=0.1, start=2 * UI, length=24, second=0.0):
    """Tap 0 flat at height for one UI from start, then at second for the next UI, zero elsewhere."""
    grid = STEP * np.arange(int(length * UI / STEP))
    taps = np.zeros((4, grid.size))
    taps[0] = np.where((grid >= start) & (grid < start + UI), height, 0.0)
    taps[0] += np.where((grid >= start + UI) & (grid < start + 2 * UI), second, 0.0)
    return Pulses(STEP, UI, taps)


def budget(noise=0.01, offset=0.0, clock_rj=0.0):
    return stat.Budget(noise=noise, offset=offset, clock_rj=clock_rj)


# isi distribution

def test_two_cursors_give_four_equally_likely_sums():
    voltage, pmf = stat.isi_distribution([0.010, 0.003])
    for value in (0.013, 0.007, -0.007, -0.013):
        assert pmf[np.argmin(np.abs(voltage - value))] == pytest.approx(0.25)
    assert pmf.sum() == pytest.approx(1.0)


def test_split_cursor_keeps_mean_and_variance_close():
    voltage, pmf = stat.isi_distribution([0.01234567, 0.0071111])
    assert pmf @ voltage == pytest.approx(0.0, abs=1e-12)
    assert np.sqrt(pmf @ voltage ** 2) == pytest.approx(np.hypot(0.01234567, 0.0071111), rel=1e-3)


def test_cursor_that_is_not_finite_fails():
    with pytest.raises(stat.StatError):
        stat.isi_distribution([0.01, np.nan])


# error rate at one instant

def test_main_cursor_alone_gives_the_gaussian_tail():
    assert stat.error_rate(0.1, [], 0.01, 0.0) == pytest.approx(ndtr(-10.0), rel=1e-6)
    assert stat.error_rate(0.05, [], 0.01, 0.0) == pytest.approx(ndtr(-5.0), rel=1e-6)


def test_offset_helps_one_symbol_and_hurts_the_other():
    expected = 0.5 * (ndtr(-12.0) + ndtr(-8.0))
    assert stat.error_rate(0.1, [], 0.01, 0.02) == pytest.approx(expected, rel=1e-6)
    assert stat.error_rate(0.1, [], 0.01, -0.02) == pytest.approx(expected, rel=1e-6)


def test_one_isi_cursor_averages_its_two_levels():
    expected = 0.5 * (ndtr(-13.0) + ndtr(-7.0))
    assert stat.error_rate(0.1, [0.03], 0.01, 0.0) == pytest.approx(expected, rel=1e-4)


def test_small_cursors_join_the_noise():
    small = np.full(100, 5e-5)
    total = np.sqrt(0.01 ** 2 + 100 * 5e-5 ** 2)
    assert stat.error_rate(0.1, small, 0.01, 0.0) == pytest.approx(ndtr(-0.1 / total), rel=1e-6)


# kernel of positions and jitter

def test_kernel_of_one_position_without_jitter_is_one_point():
    shifts, weights = stat.kernel([30e-12, 30e-12], 0.0)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[np.argmin(np.abs(shifts))] == pytest.approx(1.0)


def test_kernel_of_jitter_has_its_rms():
    shifts, weights = stat.kernel([30e-12], 0.3e-12)
    assert np.sqrt(weights @ shifts ** 2) == pytest.approx(0.3e-12, rel=0.03)


def test_kernel_holds_both_positions_about_their_mean():
    shifts, weights = stat.kernel([25e-12, 35e-12, 35e-12, 35e-12], 0.0)
    assert weights @ shifts == pytest.approx(0.0, abs=1e-15)
    assert weights[np.argmin(np.abs(shifts - 2.5e-12))] == pytest.approx(0.75)
    assert weights[np.argmin(np.abs(shifts + 7.5e-12))] == pytest.approx(0.25)


def test_kernel_without_positions_fails():
    with pytest.raises(stat.StatError):
        stat.kernel([], 0.3e-12)
    with pytest.raises(stat.StatError):
        stat.kernel([1e-12, np.nan], 0.3e-12)


def test_positions_across_the_bit_boundary_unwrap():
    unwrapped = stat.unwrap_positions([1e-12, 61.5e-12], UI)
    assert np.ptp(unwrapped) == pytest.approx(2e-12)


# opening of a bathtub

def walls(shifts, left, right):
    """Log-rate falling linearly from each wall towards the middle, -40 decades at the middle."""
    depth = np.minimum(shifts - left, right - shifts)
    return 10.0 ** np.clip(-12 - depth / 1e-12, -40, 0)


def test_opening_finds_both_walls():
    shifts = np.arange(-40e-12, 40.01e-12, 0.5e-12)
    width, (left, right) = stat.opening(shifts, walls(shifts, -17e-12, 11e-12))
    assert left == pytest.approx(-17e-12, abs=1e-15)
    assert right == pytest.approx(11e-12, abs=1e-15)
    assert width == pytest.approx(28e-12, abs=1e-15)


def test_opening_mirrored_gives_mirrored_walls():
    shifts = np.arange(-40e-12, 40.01e-12, 0.5e-12)
    _, (left, right) = stat.opening(shifts, walls(shifts, -11e-12, 17e-12))
    assert (left, right) == pytest.approx((-11e-12, 17e-12), abs=1e-15)


def test_opening_closed_at_zero_is_zero():
    shifts = np.arange(-40e-12, 40.01e-12, 0.5e-12)
    width, _ = stat.opening(shifts, walls(shifts, 2e-12, 20e-12))
    assert width == 0.0


def test_opening_that_does_not_close_fails():
    shifts = np.arange(-10e-12, 10.01e-12, 0.5e-12)
    with pytest.raises(stat.StatError):
        stat.opening(shifts, np.full(shifts.size, 1e-20))


def test_garbled_bathtub_fails():
    shifts = np.arange(-10e-12, 10.01e-12, 0.5e-12)
    rates = walls(shifts, -5e-12, 5e-12)
    with pytest.raises(stat.StatError):
        stat.opening(shifts[::-1], rates)
    rates[3] = np.nan
    with pytest.raises(stat.StatError):
        stat.opening(shifts, rates)


# whole bathtub on a rectangular pulse

def rectangle_members(positions, clock_rj=0.0, second=0.0):
    positions = np.asarray(positions, dtype=float)
    taps = np.tile([15, 0, 0, 0], (positions.size, 1))
    return stat.ensemble(rectangle(second=second), Weights.linear(4), UI, budget(0.005, 0.0, clock_rj), taps,
                         np.vstack([positions, positions]))


def test_rectangle_opens_one_ui():
    shifts, rates = stat.bathtub(rectangle_members([31.25e-12]), 0.75 * UI)
    width, (left, right) = stat.opening(shifts, rates)
    assert width / UI == pytest.approx(1.0, abs=0.04)
    assert (left, right) == pytest.approx((-UI / 2, UI / 2), abs=2e-12)


def test_position_spread_narrows_the_opening_by_its_span():
    shifts, rates = stat.bathtub(rectangle_members([26.25e-12, 36.25e-12]), 0.75 * UI)
    width, _ = stat.opening(shifts, rates)
    assert width == pytest.approx(UI - 10e-12, abs=2e-12)


def test_jitter_narrows_the_opening():
    shifts, rates = stat.bathtub(rectangle_members([31.25e-12], clock_rj=1e-12), 0.75 * UI)
    width, _ = stat.opening(shifts, rates)
    # about 7 sigma a side at 1e-12, less the half a side that each wall's own rate gives
    assert UI - 16e-12 < width < UI - 10e-12


def test_rectangle_eye_height_is_the_level_less_the_noise_at_the_target():
    height = stat.eye_height(rectangle_members([31.25e-12]))
    assert height == pytest.approx(2 * (0.1 - 7.0345 * 0.005), rel=2e-3)


def test_postcursor_closes_the_eye_by_twice_its_size():
    # half the +1s sit at 0.08, so the target is met there at twice the rate
    closed = stat.eye_height(rectangle_members([31.25e-12], second=0.02))
    assert closed == pytest.approx(2 * (0.08 + 0.005 * ndtri(2e-12)), rel=2e-3)


def test_tail_variance_matches_the_sum_of_its_cursors():
    response = stat.Response(rectangle(), Weights.linear(4), (15, 0, 0, 0), UI)
    response.poles = np.array([0.9, 0.0, 0.0, 0.0])
    response.tails = np.zeros((4, response.tails.shape[1]))
    response.tails[0] = 0.002
    brute = sum((0.002 * 0.9 ** index) ** 2 for index in range(400))
    assert response.tail_variance(10e-12) == pytest.approx(brute, rel=1e-9)


def test_ensemble_weights_follow_the_words():
    positions = np.full(4, 31.25e-12)
    taps = np.array([[15, 0, 0, 0], [15, 0, 0, 0], [15, 0, 0, 0], [14, 0, 0, 0]])
    members = stat.ensemble(rectangle(), Weights.linear(4), UI, budget(), taps, np.vstack([positions, positions]))
    weights = sorted(weight for weight, _ in members)
    assert weights == pytest.approx([0.125, 0.125, 0.375, 0.375])


def test_ensemble_with_a_short_row_fails():
    with pytest.raises(stat.StatError):
        stat.ensemble(rectangle(), Weights.linear(4), UI, budget(), np.zeros((3, 4), dtype=int), np.zeros((2, 2)))


def test_budget_without_noise_fails():
    with pytest.raises(stat.StatError):
        stat.Budget(noise=0.0, offset=0.0, clock_rj=0.3e-12)
    with pytest.raises(stat.StatError):
        stat.Budget(noise=float("nan"), offset=0.0, clock_rj=0.3e-12)

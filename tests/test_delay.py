import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import delay, ngspice  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = delay.UI


def nrz(bits, shift=0.0, amplitude=0.06, rise=15e-12, step=0.5e-12):
    """A differential NRZ waveform with linear edges, its first transition at 1 ns plus shift."""
    time = np.arange(0, 1e-9 + len(bits) * UI + 1e-9, step)
    edges = 1e-9 + shift + np.arange(len(bits)) * UI
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    signal = np.full(time.size, -amplitude)
    for k, edge in enumerate(edges):
        before = levels[k - 1] if k else -amplitude
        ramp = np.clip((time - edge) / rise, 0, 1)
        signal = np.where(time >= edge, before + (levels[k] - before) * ramp, signal)
    return time, signal


BITS = delay.prbs7()


def window():
    return 1e-9 + 4 * UI, 1e-9 + (len(BITS) - 6) * UI


# crossings and delay

def test_prbs7_period_and_balance():
    assert len(BITS) == 127
    assert sum(BITS) == 64
    assert delay.prbs7(254)[:127] == delay.prbs7(254)[127:]


def test_crossings_interpolate_and_sign():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    when, direction = delay.crossings(time, np.array([-1.0, 1.0, 3.0, -1.0]))
    assert when == pytest.approx([0.5, 2.75])
    assert list(direction) == [1, -1]


def test_known_shift_is_measured():
    time, vin = nrz(BITS)
    _, vout = nrz(BITS, shift=62.5e-12, amplitude=0.05)
    assert delay.crossing_delay(time, vin, vout, *window()) == pytest.approx(62.5e-12, abs=0.2e-12)


def test_half_shift_is_not_read_as_a_whole_one():
    time, vin = nrz(BITS)
    _, vout = nrz(BITS, shift=31.25e-12)
    measured = delay.crossing_delay(time, vin, vout, *window())
    assert measured == pytest.approx(31.25e-12, abs=0.2e-12)


def test_inverted_output_is_refused():
    time, vin = nrz(BITS)
    _, vout = nrz(BITS, shift=62.5e-12)
    with pytest.raises(delay.MeasureError):
        delay.crossing_delay(time, vin, -vout, *window())


def test_swapped_input_and_output_are_refused():
    time, vin = nrz(BITS)
    _, vout = nrz(BITS, shift=62.5e-12)
    with pytest.raises(delay.MeasureError):
        delay.crossing_delay(time, vout, vin, *window())


def test_edge_delays_are_averaged_not_taken_from_one_edge():
    time, vin = nrz(BITS)
    _, late = nrz(BITS, shift=70e-12)
    _, early = nrz(BITS, shift=55e-12)
    rising = np.gradient(vin) >= 0
    vout = np.where(np.interp(time - 62.5e-12, time, rising.astype(float)) > 0.5, late, early)
    measured = delay.crossing_delay(time, vin, vout, *window())
    assert 56e-12 < measured < 69e-12


@pytest.mark.parametrize("bad", ["nan", "reversed", "short", "empty"])
def test_garbled_waveforms_fail(bad):
    time, vin = nrz(BITS)
    _, vout = nrz(BITS, shift=62.5e-12)
    if bad == "nan":
        vout[len(vout) // 2] = np.nan
    elif bad == "reversed":
        time = time[::-1].copy()
    elif bad == "short":
        vout = vout[:-10]
    else:
        time, vin, vout = np.array([]), np.array([]), np.array([])
    with pytest.raises(delay.MeasureError):
        delay.crossing_delay(time, vin, vout, *window())


def test_window_past_the_end_fails():
    time, vin = nrz(BITS)
    _, vout = nrz(BITS, shift=62.5e-12)
    with pytest.raises(delay.MeasureError):
        delay.crossing_delay(time, vin, vout, window()[0], time[-1])


# worst of the sections

@pytest.mark.parametrize("values", [[60.0, 65.0, 62.0], [65.0, 62.0, 60.0]])
def test_worst_in_either_order(values):
    assert delay.worst(values, "min") == 60.0
    assert delay.worst(values, "max") == 65.0


@pytest.mark.parametrize("values", [[], [60.0, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(delay.MeasureError):
        delay.worst(values, "min")


# quasi-static transfer

LEVELS = np.array(sorted(delay.LEVELS_MV)) * 1e-3


def tanh_curve(amplitude, gain=1.0):
    return gain * amplitude * np.tanh(LEVELS / amplitude)


def test_small_signal_gain_of_a_line():
    assert delay.small_signal_gain(LEVELS, 0.97 * LEVELS) == pytest.approx(0.97, rel=1e-6)


def test_inverted_transfer_keeps_its_sign():
    assert delay.small_signal_gain(LEVELS, -LEVELS) == pytest.approx(-1.0, rel=1e-6)


def test_secant_gain_of_a_cubic():
    out = LEVELS - 3.0 * LEVELS ** 3
    assert delay.secant_gain(LEVELS, out, 0.06) == pytest.approx(1 - 3.0 * 0.06 ** 2, rel=2e-3)


def test_compression_of_tanh_matches_theory():
    target = 10 ** (-1 / 20)
    low, high = 0.01, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if np.tanh(middle) / middle > target else (low, middle)
    amplitude = 0.1
    measured = delay.compress_1db(LEVELS, tanh_curve(amplitude))
    assert measured == pytest.approx(low * amplitude, rel=0.04)
    assert delay.compress_1db(LEVELS, tanh_curve(2 * amplitude)) == pytest.approx(2 * measured, rel=0.06)


def test_compression_ignores_the_gain():
    assert delay.compress_1db(LEVELS, tanh_curve(0.1, gain=0.5)) == pytest.approx(
        delay.compress_1db(LEVELS, tanh_curve(0.1)), rel=1e-3)


def test_no_compression_in_range_fails():
    with pytest.raises(delay.MeasureError):
        delay.compress_1db(LEVELS, LEVELS)


def test_unsorted_levels_fail():
    with pytest.raises(delay.MeasureError):
        delay.small_signal_gain(LEVELS[::-1], LEVELS[::-1])


def test_settled_levels_read_the_end_of_each_hold():
    time = np.linspace(0, delay.SETTLE + 3 * delay.HOLD, 3001)
    held = np.floor((time - delay.SETTLE) / delay.HOLD).clip(-1, 2)
    assert delay.settled_levels(time, held, 3) == pytest.approx([0.0, 1.0, 2.0])
    with pytest.raises(delay.MeasureError):
        delay.settled_levels(time, held, 4)


# files

def test_trims_are_read_per_corner():
    assert delay.trims("tt", CASES / "delay_trims_good.toml") == (3, 4, 5)


@pytest.mark.parametrize("case", ["delay_trims_garbled.toml", "delay_trims_out_of_range.toml",
                                  "delay_trims_missing_section.toml"])
def test_bad_trim_tables_fail(case):
    with pytest.raises((delay.MeasureError, ValueError)):
        delay.trims("tt", CASES / case)


def test_missing_corner_fails():
    with pytest.raises(delay.MeasureError):
        delay.trims("ff", CASES / "delay_trims_good.toml")


def test_committed_trims_cover_typical():
    codes = delay.trims("tt")
    assert len(codes) == 3


@pytest.mark.parametrize("case", ["delay_wave_garbled.txt", "delay_wave_short_row.txt", "delay_wave_missing.txt"])
def test_bad_wave_files_fail(case):
    with pytest.raises((ngspice.SimulationError, ValueError, OSError)):
        delay._differential(CASES / case, 4)


# tap codes of the loading combiner

def test_tap_bits_of_a_negative_code():
    assert delay.tap_bits(-5) == [1, 0, 1, 0, 1]


def test_tap_bits_of_a_positive_code():
    assert delay.tap_bits(12) == [0, 0, 1, 1, 0]


@pytest.mark.parametrize("code", [16, -16, True, 2.0, "3"])
def test_tap_bits_fail_outside_the_code_range(code):
    with pytest.raises(delay.MeasureError):
        delay.tap_bits(code)


# delay shift between tap code sets

def test_code_shift_of_known_delays():
    assert delay.code_shift([70e-12, 71e-12, 72e-12], [73e-12, 71e-12, 70e-12]) == pytest.approx(3e-12)


@pytest.mark.parametrize("first, second", [([1.0, 5.0], [2.0, 2.0]), ([2.0, 2.0], [1.0, 5.0])])
def test_code_shift_picks_the_largest_change_in_either_order(first, second):
    assert delay.code_shift(first, second) == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [([1.0, 2.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 2.0]),
                                           ([[1.0, 2.0]], [[1.0, 2.0]])])
def test_code_shift_fails_on_garbled_delays(first, second):
    with pytest.raises(delay.MeasureError):
        delay.code_shift(first, second)

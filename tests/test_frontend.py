import itertools
import math
import pathlib

import numpy as np
import pytest

from benches import frontend, ngspice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SWEEP = np.logspace(7, np.log10(40e9), 181)


def low_pass(frequency, corner):
    return np.abs(1 / (1 + 1j * frequency / corner))


def resonance(frequency, centre, quality):
    ratio = frequency / centre
    return np.abs(1 / (1 - ratio**2 + 1j * ratio / quality))


# gain

def test_gain_of_a_first_order_low_pass():
    magnitude = low_pass(SWEEP, 1e9)
    assert frontend.gain_db(SWEEP, magnitude, 1e9) == pytest.approx(-3.0103, abs=0.01)
    assert frontend.gain_db(SWEEP, magnitude, 100e6) == pytest.approx(-0.0432, abs=0.005)
    assert frontend.gain_db(SWEEP, magnitude, 8e9) == pytest.approx(-18.13, abs=0.02)


def test_gain_scales_with_the_magnitude_and_the_corner():
    magnitude = low_pass(SWEEP, 1e9)
    doubled = frontend.gain_db(SWEEP, 2 * magnitude, 8e9) - frontend.gain_db(SWEEP, magnitude, 8e9)
    assert doubled == pytest.approx(6.0206, abs=0.001)
    assert frontend.gain_db(SWEEP, low_pass(SWEEP, 2e9), 8e9) == pytest.approx(-12.30, abs=0.02)


@pytest.mark.parametrize("at", [1e6, 50e9])
def test_gain_outside_the_sweep_fails(at):
    with pytest.raises(frontend.MeasureError):
        frontend.gain_db(SWEEP, low_pass(SWEEP, 1e9), at)


def test_gain_of_a_garbled_sweep_fails():
    magnitude = low_pass(SWEEP, 1e9)
    with pytest.raises(frontend.MeasureError):
        frontend.gain_db(SWEEP[::-1], magnitude, 1e9)
    with pytest.raises(frontend.MeasureError):
        frontend.gain_db(SWEEP, np.where(SWEEP > 1e9, np.nan, magnitude), 1e9)
    with pytest.raises(frontend.MeasureError):
        frontend.gain_db(SWEEP, -magnitude, 1e9)
    with pytest.raises(frontend.MeasureError):
        frontend.gain_db(SWEEP, magnitude[:-1], 1e9)


# peak

@pytest.mark.parametrize("centre", [8e9, 4e9])
def test_peak_of_a_resonance(centre):
    expected = centre * math.sqrt(1 - 1 / (2 * 2.0**2))
    measured = frontend.peak_frequency(SWEEP, resonance(SWEEP, centre, 2.0))
    assert measured == pytest.approx(expected, rel=0.005)


def test_peak_of_a_monotonic_response_fails():
    with pytest.raises(frontend.MeasureError):
        frontend.peak_frequency(SWEEP, low_pass(SWEEP, 1e9))
    with pytest.raises(frontend.MeasureError):
        frontend.peak_frequency(SWEEP, 1 / low_pass(SWEEP, 1e9))


def test_figures_take_each_gain_from_its_own_column():
    source = 0.05 * low_pass(SWEEP, 1e9)
    pad = 0.1 * resonance(SWEEP, 8e9, 2.0)
    figures = frontend.response_figures(SWEEP, source, pad)
    assert figures["source_gain_100mhz_db"] == pytest.approx(-26.06, abs=0.02)
    assert figures["source_gain_8ghz_db"] == pytest.approx(-44.15, abs=0.03)
    assert figures["pad_gain_100mhz_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["pad_gain_8ghz_db"] == pytest.approx(-13.98, abs=0.05)
    assert figures["peak_ghz"] == pytest.approx(7.483, rel=0.005)


# runs

def high_passed_run(tau, amplitude=0.06, latency=20e-12, sign=1, dt=0.25e-12):
    """Forty bits against the run, the run of 31, then ten against it, through a first-order high pass."""
    bits = [0] * 40 + [1] * frontend.RUN + [0] * 10
    if sign < 0:
        bits = [1 - bit for bit in bits]
    time = np.arange(0, frontend.START + latency + (len(bits) + 2) * frontend.UI, dt)
    drive = np.full(time.size, 0.0)
    level = 0.0
    for index, bit in enumerate(bits):
        target = amplitude * (1 if bit else -1)
        edge = frontend.START + index * frontend.UI + latency
        ramp = np.clip((time - edge) / frontend.EDGE, 0, 1)
        drive = np.where(time >= edge, level + (target - level) * ramp, drive)
        level = target
    decay = math.exp(-dt / tau)
    out = np.zeros_like(drive)
    for n in range(1, time.size):
        out[n] = decay * (out[n - 1] + drive[n] - drive[n - 1])
    return time, out, frontend.START + 40 * frontend.UI


def expected_droop(tau):
    return 100 * (1 - math.exp(-(frontend.END_BIT - frontend.SETTLE_BIT) * frontend.UI / tau))


@pytest.mark.parametrize("tau", [2e-9, 4e-9, 500e-9])
def test_droop_of_a_high_passed_run(tau):
    time, x0, start = high_passed_run(tau)
    levels = frontend.run_levels(time, x0, start, 1)
    assert frontend.droop_pct(levels) == pytest.approx(expected_droop(tau), rel=0.01)


def test_droop_of_a_run_of_zeros():
    time, x0, start = high_passed_run(4e-9, sign=-1)
    levels = frontend.run_levels(time, x0, start, -1)
    assert frontend.droop_pct(levels) == pytest.approx(expected_droop(4e-9), rel=0.01)


def test_levels_of_a_staircase_run():
    latency = 30e-12
    start = frontend.START + 10 * frontend.UI
    steps = 0.05 + 0.001 * np.arange(frontend.RUN)
    edges = start + latency + frontend.UI * np.arange(frontend.RUN + 1)
    time = np.concatenate([[0.0], np.ravel(np.column_stack([edges, edges + frontend.EDGE]))])
    values = np.concatenate([[-0.05, -0.05], np.repeat(steps, 2), [-0.05]])
    levels = frontend.run_levels(time, values, start, 1)
    assert levels == pytest.approx(steps, abs=1e-6)


def test_run_of_the_wrong_sign_fails():
    time, x0, start = high_passed_run(4e-9)
    with pytest.raises(frontend.MeasureError):
        frontend.run_levels(time, x0, start, -1)


def test_settled_level_is_the_run_amplitude():
    time, x0, start = high_passed_run(500e-9, amplitude=0.03)
    levels = frontend.run_levels(time, x0, start, 1)
    assert levels[frontend.SETTLE_BIT] == pytest.approx(0.03, rel=0.01)


def test_droop_of_a_rising_or_negative_level():
    assert frontend.droop_pct([0.0] * 7 + [0.05] * 22 + [0.04, 0.0]) == pytest.approx(20.0)
    assert frontend.droop_pct([0.0] * 7 + [0.05] * 22 + [0.06, 0.0]) == pytest.approx(-20.0)
    with pytest.raises(frontend.MeasureError):
        frontend.droop_pct([0.0] * 7 + [-0.05] * 24)
    with pytest.raises(frontend.MeasureError):
        frontend.droop_pct([0.05] * 8)


def two_runs(tau_ones, tau_zeros, amplitude_ones, amplitude_zeros):
    first = high_passed_run(tau_ones, amplitude_ones)
    second = high_passed_run(tau_zeros, amplitude_zeros, sign=-1)
    shift = first[0][-1] + 1e-12
    time = np.concatenate([first[0], second[0] + shift])
    x0 = np.concatenate([first[1], second[1]])
    return time, x0, [(first[2], 1), (second[2] + shift, -1)]


@pytest.mark.parametrize("taus", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_worst_droop_in_either_order(taus):
    time, x0, runs = two_runs(*taus, 0.05, 0.05)
    droop, _ = frontend.worst_run(time, x0, runs)
    assert droop == pytest.approx(expected_droop(2e-9), rel=0.01)


@pytest.mark.parametrize("amplitudes", [(0.05, 0.03), (0.03, 0.05)])
def test_largest_level_in_either_order(amplitudes):
    time, x0, runs = two_runs(500e-9, 500e-9, *amplitudes)
    _, level = frontend.worst_run(time, x0, runs)
    assert level == pytest.approx(0.05, rel=0.01)


def test_run_beyond_the_waveform_fails():
    time, x0, start = high_passed_run(4e-9)
    keep = time < start + 20 * frontend.UI
    with pytest.raises(frontend.MeasureError):
        frontend.run_levels(time[keep], x0[keep], start, 1)
    with pytest.raises(frontend.MeasureError):
        frontend.worst_run(time, x0, [])


def test_garbled_waveform_fails():
    time, x0, start = high_passed_run(4e-9)
    broken = x0.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(frontend.MeasureError):
        frontend.run_levels(time, broken, start, 1)
    with pytest.raises(frontend.MeasureError):
        frontend.run_levels(time[::-1], x0, start, 1)


@pytest.mark.parametrize("delay", [20e-12, 3e-9])
def test_arrival_of_a_delayed_edge(delay):
    time = np.linspace(0, 5e-9, 5001)
    x0 = 0.06 * np.clip((time - delay) / 40e-12, 0, 1)
    assert frontend.arrival(time, x0) == pytest.approx(delay + 10e-12, abs=1.5e-12)
    assert frontend.arrival(time, -x0) == pytest.approx(delay + 10e-12, abs=1.5e-12)


def test_arrival_of_a_flat_line_fails():
    with pytest.raises(frontend.MeasureError):
        frontend.arrival(np.linspace(0, 1e-9, 11), np.zeros(11))


def test_run_found_after_the_line_delay():
    time, x0, start = high_passed_run(4e-9, latency=3.1e-9)
    with pytest.raises(frontend.MeasureError):
        frontend.run_levels(time, x0, start, 1)
    delay = frontend.arrival(time, x0) - frontend.START
    levels = frontend.run_levels(time, x0, start + delay, 1)
    assert frontend.droop_pct(levels) == pytest.approx(expected_droop(4e-9), rel=0.01)


# stimulus

def test_prbs7_period_and_longest_run():
    bits = frontend.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    longest = {0: 0, 1: 0}
    for value, group in itertools.groupby(bits[:127] * 2):
        longest[value] = max(longest[value], len(list(group)))
    assert longest == {0: 6, 1: 7}


def test_pattern_holds_two_runs_of_31():
    bits, runs = frontend.pattern()
    assert [sign for _, sign in runs] == [1, -1]
    for first, sign in runs:
        value = 1 if sign > 0 else 0
        assert bits[first:first + frontend.RUN] == [value] * frontend.RUN
        assert bits[first - 1] != value and bits[first + frontend.RUN] != value
    assert len(bits) > runs[-1][0] + frontend.RUN + 4


def test_pwl_levels_and_edges():
    text = frontend.pwl([1, 1, 0], -1)
    values = [float(token) for token in text[4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((frontend.START, 0.0))
    assert points[2] == pytest.approx((frontend.START + 15e-12, -0.4))
    assert points[3] == pytest.approx((frontend.START + 2 * frontend.UI, -0.4))
    assert points[4] == pytest.approx((frontend.START + 2 * frontend.UI + 15e-12, 0.4))
    assert len(points) == 5


# files and logs

def test_operating_point_from_a_log():
    current, common_mode = frontend.operating_point("inbuf_current = 1.97e-03\noutput_cm = 6.0e-01\n")
    assert current == pytest.approx(1.97e-3)
    assert common_mode == pytest.approx(0.6)


def test_garbled_operating_point_fails():
    with pytest.raises(frontend.MeasureError):
        frontend.operating_point((CASES / "frontend_op_garbled.log").read_text())
    with pytest.raises(frontend.MeasureError):
        frontend.operating_point("")


@pytest.mark.parametrize("name", ["frontend_ac_ragged.txt", "frontend_ac_nan.txt", "frontend_missing.txt"])
def test_garbled_response_file_fails(name):
    with pytest.raises((ValueError, OSError, ngspice.SimulationError)):
        frontend.read_response(CASES / name)


@pytest.mark.parametrize("name", ["frontend_tran_time_repeats.txt", "frontend_tran_time_reversed.txt",
                                  "frontend_tran_two_vectors.txt"])
def test_garbled_waveform_file_fails(name):
    with pytest.raises((ValueError, OSError, ngspice.SimulationError)):
        frontend.read_x0(CASES / name)


def test_point_written_twice_is_kept_once():
    time, x0 = frontend.read_x0(CASES / "frontend_tran_repeated_point.txt")
    assert time == pytest.approx([0.0, 1e-12, 2e-12, 3e-12])
    assert x0 == pytest.approx([0.0, 1e-4, 2e-4, 3e-4])


def test_missing_channel_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setattr(frontend, "CHANNEL", tmp_path / "channel.sp")
    with pytest.raises(ngspice.SimulationError):
        frontend.ac_deck()
    with pytest.raises(ngspice.SimulationError):
        frontend.tran_deck([1, 0], channel=True)
    assert "xchannel" not in frontend.tran_deck([1, 0], channel=False)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert frontend.main() != 0
    assert " = " not in capsys.readouterr().out

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pi  # noqa: E402
from model import picode  # noqa: E402

PERIOD = pi.PERIOD
STEP = PERIOD / 64
CASES = ROOT / "tests" / "cases"


# code lines

def test_code_lines_at_known_codes():
    assert picode.lines(0) == ([0] * 16, [1, 0, 0, 0])
    assert picode.lines(5) == ([1] * 5 + [0] * 11, [1, 0, 0, 0])
    assert picode.lines(16) == ([1] * 16, [0, 1, 0, 0])
    assert picode.lines(21) == ([1] * 11 + [0] * 5, [0, 1, 0, 0])
    assert picode.lines(32) == ([0] * 16, [0, 0, 1, 0])
    assert picode.lines(63) == ([1] + [0] * 15, [0, 0, 0, 1])


def slot_weights(code):
    therm, quad = picode.lines(code)
    quadrant = quad.index(1)
    sign_a = 1 if quadrant in (0, 3) else -1
    sign_b = 1 if quadrant in (0, 1) else -1
    ones = sum(therm)
    return sign_a, 16 - ones, sign_b, ones


def test_every_step_moves_one_unit_and_flips_a_sign_only_at_zero_weight():
    for code in range(64):
        following = (code + 1) % 64
        therm, quad = picode.lines(code)
        therm_next, _ = picode.lines(following)
        assert sum(quad) == 1
        assert therm == sorted(therm, reverse=True)
        assert sum(abs(a - b) for a, b in zip(therm, therm_next)) == 1
        sign_a, weight_a, sign_b, weight_b = slot_weights(code)
        next_a, next_weight_a, next_b, next_weight_b = slot_weights(following)
        if sign_a != next_a:
            assert weight_a == 0 or next_weight_a == 0
        if sign_b != next_b:
            assert weight_b == 0 or next_weight_b == 0


def test_code_lines_rotate_the_right_way():
    # the phasor sign_a*(16 - n)*I + sign_b*n*Q, with Q a quarter period late, must advance
    angles = []
    for code in range(64):
        sign_a, weight_a, sign_b, weight_b = slot_weights(code)
        angles.append(np.arctan2(sign_b * weight_b, sign_a * weight_a))
    steps = (np.diff(np.unwrap(angles)))
    assert np.all(steps > 0)
    assert np.unwrap(angles)[-1] - angles[0] == pytest.approx(2 * np.pi * 63 / 64, abs=0.2)


def test_edge_code_is_a_quarter_turn_on():
    assert picode.edge_code(0) == 16
    assert picode.edge_code(50) == 2
    assert picode.edge_code(47) == 63


@pytest.mark.parametrize("bad", [-1, 64, 3.0, "7", None, True])
def test_code_out_of_range_or_not_an_int_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        picode.lines(bad)


# waveform measurements

def clock_wave(time, delay, duty=0.5, edge=8e-12):
    """A 0 to 0.7 V clock with linear edges, rising at delay + k*PERIOD; delay may vary in time."""
    phase = (time - delay) % PERIOD
    level = (np.clip(0.5 + phase / edge, 0, 1) - np.clip(0.5 + (phase - duty * PERIOD) / edge, 0, 1)
             + np.clip(0.5 + (phase - PERIOD) / edge, 0, 1))
    return 0.7 * level


def test_crossings_of_a_sine_are_exact():
    time = np.arange(0, 1e-9, 0.25e-12)
    wave = np.sin(2 * np.pi * (time - 10e-12) / PERIOD)
    rises = pi.crossings(time, wave, 0.0)
    falls = pi.crossings(time, wave, 0.0, rising=False)
    assert rises[:3] == pytest.approx([10e-12, 135e-12, 260e-12], abs=0.01e-12)
    assert falls[0] == pytest.approx(72.5e-12, abs=0.01e-12)


@pytest.mark.parametrize("garble", ["nan", "backwards", "length", "empty"])
def test_crossings_refuse_garbled_waveforms(garble):
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.sin(2 * np.pi * time / PERIOD)
    if garble == "nan":
        wave[100] = np.nan
    elif garble == "backwards":
        time[200], time[201] = time[201], time[200]
    elif garble == "length":
        wave = wave[:-1]
    else:
        time, wave = time[:0], wave[:0]
    with pytest.raises(pi.MeasurementError):
        pi.crossings(time, wave, 0.0)


def test_circular_mean_across_the_wrap():
    values = np.array([124.5e-12, 0.5e-12, 124.0e-12, 1.0e-12])
    assert pi.circular_mean(values, PERIOD) % PERIOD in (
        pytest.approx(0.0, abs=1e-15), pytest.approx(PERIOD, abs=1e-15))
    assert pi.circular_mean([30e-12, 32e-12], PERIOD) == pytest.approx(31e-12)


def test_phase_after_reference_known_delay():
    references = 100e-12 + PERIOD * np.arange(10)
    edges = references[3:6] + 40e-12
    assert pi.phase_after_reference(edges, references, PERIOD) == pytest.approx(40e-12)
    # a delay beyond one period reads modulo the period
    assert pi.phase_after_reference(references[3:6] + PERIOD + 7e-12, references, PERIOD) == pytest.approx(7e-12)


def test_phase_after_reference_needs_edges_and_a_reference_before_them():
    references = 100e-12 + PERIOD * np.arange(4)
    with pytest.raises(pi.MeasurementError):
        pi.phase_after_reference([], references, PERIOD)
    with pytest.raises(pi.MeasurementError):
        pi.phase_after_reference([50e-12], references, PERIOD)


def test_unwrap_follows_the_turn():
    true = 60e-12 + STEP * np.arange(64)
    assert pi.unwrap(true % PERIOD, PERIOD) == pytest.approx(true)


def test_linearity_of_an_ideal_turn_is_zero():
    phases = 37e-12 + STEP * np.arange(64)
    inl, dnl, steps = pi.linearity(phases, PERIOD)
    assert inl == pytest.approx(0, abs=1e-18)
    assert dnl == pytest.approx(0, abs=1e-18)
    assert len(steps) == 64


def test_linearity_known_bow():
    codes = np.arange(64)
    bow = 1.5e-12 * np.sin(2 * np.pi * 4 * codes / 64)
    inl, dnl, _ = pi.linearity(37e-12 + STEP * codes + bow, PERIOD)
    assert inl == pytest.approx(1.5e-12, rel=0.01)
    # a bow twice as large reads twice as large
    inl_double, _, _ = pi.linearity(37e-12 + STEP * codes + 2 * bow, PERIOD)
    assert inl_double == pytest.approx(3.0e-12, rel=0.01)
    expected_dnl = np.abs(np.diff(np.concatenate((bow, bow[:1])))).max()
    assert dnl == pytest.approx(expected_dnl, rel=1e-6)


def test_linearity_one_late_code():
    phases = 37e-12 + STEP * np.arange(64)
    phases[20] += 2e-12
    inl, dnl, steps = pi.linearity(phases, PERIOD)
    assert inl == pytest.approx(2e-12 * 63 / 64, rel=1e-6)
    assert dnl == pytest.approx(2e-12, rel=1e-6)
    assert steps[19] > steps[20]


@pytest.mark.parametrize("early, late", [(1.0e-12, -2.5e-12), (-2.5e-12, 1.0e-12)])
def test_linearity_picks_the_larger_of_two_errors_in_either_order(early, late):
    phases = 37e-12 + STEP * np.arange(64)
    phases[10] += early
    phases[50] += late
    inl, dnl, _ = pi.linearity(phases, PERIOD)
    assert inl == pytest.approx(abs(-2.5e-12 - (early + late) / 64), rel=1e-6)
    assert dnl == pytest.approx(2.5e-12, rel=1e-6)


@pytest.mark.parametrize("garble", ["reversed", "double_slope", "missing_code", "nan"])
def test_linearity_refuses_a_turn_that_is_not_one(garble):
    phases = 37e-12 + STEP * np.arange(64)
    if garble == "reversed":
        phases = phases[::-1]
    elif garble == "double_slope":
        phases = 37e-12 + 2 * STEP * np.arange(64)
    elif garble == "missing_code":
        phases = np.delete(phases, 10)
    else:
        phases[5] = np.nan
    with pytest.raises(pi.MeasurementError):
        pi.linearity(phases, PERIOD)


def test_duty_cycle_known_and_swapped_edges():
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = clock_wave(time, 20e-12, duty=0.45)
    rises = pi.crossings(time, wave, 0.35)
    falls = pi.crossings(time, wave, 0.35, rising=False)
    assert pi.duty_cycle(rises[2:5], falls, PERIOD) == pytest.approx(45.0, abs=0.05)
    # swapping the edges reads the low time
    assert pi.duty_cycle(falls[2:5], rises, PERIOD) == pytest.approx(55.0, abs=0.05)


def test_duty_cycle_without_a_falling_edge_fails():
    with pytest.raises(pi.MeasurementError):
        pi.duty_cycle([1e-9], [0.5e-9], PERIOD)
    with pytest.raises(pi.MeasurementError):
        pi.duty_cycle([], [0.5e-9], PERIOD)


def test_skew_sign_and_size():
    data = 100e-12 + PERIOD * np.arange(5)
    assert pi.skew(data + 30e-12, data, PERIOD / 4, PERIOD) == pytest.approx(30e-12)
    assert pi.skew(data + 60e-12, data, PERIOD / 4, PERIOD) == pytest.approx(60e-12)
    # an edge clock early by the same amount reads negative, not as the next edge
    assert pi.skew(data - 30e-12, data, 0.0, PERIOD) == pytest.approx(-30e-12)
    with pytest.raises(pi.MeasurementError):
        pi.skew([], data, PERIOD / 4, PERIOD)


def test_time_average_weights_each_sample_by_its_time():
    # dense samples at 0 and sparse ones at 1 must still average by time, not by count
    time = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 3e-9, 20)))
    values = np.where(time <= 1e-9, 0.0, 1.0)
    assert pi.time_average(time, values) == pytest.approx(2 / 3, abs=0.02)
    assert pi.time_average(time, 2 * values) == pytest.approx(4 / 3, abs=0.04)
    assert pi.time_average(time, -values) == pytest.approx(-2 / 3, abs=0.02)


@pytest.mark.parametrize("garble", ["nan", "backwards", "single"])
def test_time_average_refuses_garbled_waveforms(garble):
    time = np.linspace(0, 1e-9, 11)
    values = np.ones(11)
    if garble == "nan":
        values[3] = np.nan
    elif garble == "backwards":
        time[4], time[5] = time[5], time[4]
    else:
        time, values = time[:1], values[:1]
    with pytest.raises(pi.MeasurementError):
        pi.time_average(time, values)


def test_worst_in_both_orders():
    assert pi.worst([49.0, 51.7, 50.2], 50.0) == 51.7
    assert pi.worst([51.7, 49.0, 50.2], 50.0) == 51.7
    assert pi.worst([48.1, 51.7], 50.0) == 48.1
    assert pi.worst([51.7, 48.1], 50.0) == 48.1
    with pytest.raises(pi.MeasurementError):
        pi.worst([], 50.0)
    with pytest.raises(pi.MeasurementError):
        pi.worst([50.0, float("nan")], 50.0)


# whole analysis on synthetic waveforms

def synthetic_sweep(bow=0.0, skew=PERIOD / 4, duty=0.5, swap_outputs=False):
    chain = 30e-12
    latency = 20e-12
    length = pi.PERIODS_PER_CODE * PERIOD + STEP
    first = pi.START + latency + pi.PRE_ROLL * PERIOD + pi.CHANGE_AFTER
    changes = [first + code * length for code in range(64)]
    references = pi.START + PERIOD * np.arange(int((changes[-1] + 3 * PERIOD) / PERIOD) + 3)
    time = np.arange(0, changes[-1] + length + 2 * PERIOD, 0.5e-12)
    columns = []
    for offset in (0.0, PERIOD / 2, skew, skew + PERIOD / 2):
        # each output takes its new delay a quarter period before its own next rising edge
        delay = np.full(time.shape, pi.START + latency + chain + offset)
        for code, change in enumerate(changes):
            opens = change - pi.CHANGE_AFTER + chain + PERIOD / 2
            extra = bow * np.sin(2 * np.pi * 2 * code / 64)
            delay[time >= opens + PERIOD / 4 + offset] = pi.START + latency + chain + offset + code * STEP + extra
        columns.append(clock_wave(time, delay, duty))
    if swap_outputs:
        columns = columns[2:] + columns[:2]
    current = np.full(time.shape, -5.3e-3)
    return time, np.column_stack(columns + [current]), changes, chain, references


def test_analyse_ideal_sweep():
    time, data, changes, chain, references = synthetic_sweep()
    result = pi.analyse(time, data, 0.7, changes, chain, references)
    assert result["inl"] == pytest.approx(0, abs=0.02e-12)
    assert result["dnl"] == pytest.approx(0, abs=0.02e-12)
    assert np.diff(result["phase"]) == pytest.approx(STEP, abs=0.02e-12)
    assert result["edge_minus_data"] == pytest.approx([PERIOD / 4] * 64, abs=0.02e-12)
    assert result["duty"]["dck_p"] == pytest.approx([50.0] * 64, abs=0.05)
    assert result["current"] == pytest.approx(5.3e-3)


def test_analyse_known_bow_skew_and_duty():
    time, data, changes, chain, references = synthetic_sweep(bow=2e-12, skew=28e-12, duty=0.48)
    result = pi.analyse(time, data, 0.7, changes, chain, references)
    assert result["inl"] == pytest.approx(2e-12, abs=0.05e-12)
    assert result["edge_minus_data"] == pytest.approx([28e-12] * 64, abs=0.02e-12)
    for output in pi.OUTPUTS:
        assert result["duty"][output] == pytest.approx([48.0] * 64, abs=0.05)


def test_analyse_refuses_swapped_data_and_edge_outputs():
    time, data, changes, chain, references = synthetic_sweep(swap_outputs=True)
    with pytest.raises(pi.MeasurementError):
        pi.analyse(time, data, 0.7, changes, chain, references)


def test_analyse_refuses_a_short_waveform():
    time, data, changes, chain, references = synthetic_sweep()
    keep = time < changes[40]
    with pytest.raises(pi.MeasurementError):
        pi.analyse(time[keep], data[keep], 0.7, changes, chain, references)


def test_analyse_refuses_a_garbled_waveform():
    time, data, changes, chain, references = synthetic_sweep()
    data[1000, 0] = np.nan
    with pytest.raises(pi.MeasurementError):
        pi.analyse(time, data, 0.7, changes, chain, references)


# stimulus

def test_code_sources_follow_the_schedule():
    schedule = [(0.0, 15), (1e-9, 16), (2e-9, 17)]
    lines = pi.code_sources("pid", schedule, 0.7)
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert len(sources) == 20
    assert "pwl(0.0000p 0.0000 990.0000p 0.0000 1010.0000p 0.7000 " in sources["vpid_therm15"]
    assert "990.0000p 0.7000 1010.0000p 0.0000" in sources["vpid_quad0"]
    assert "1990.0000p 0.7000 2010.0000p 0.0000" in sources["vpid_therm15"]
    assert sources["vpid_therm0"].endswith("pwl(0.0000p 0.7000)")


def waveform(lines, name):
    """The voltage a behavioural source drives on {name}_source, as (time, level) points."""
    text = "\n".join(lines).replace("\n+ ", " ")
    dc = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    behavioural = next(line for line in text.splitlines() if line.startswith(f"b{name} "))
    assert dc.split()[1:3] == [f"{name}_source", f"{name}_ramp"]
    offset, pairs = re.match(r".* v = (\S+) \+ pwl\(time, (.*)\)$", behavioural).groups()
    numbers = [float(value) for value in pairs.split(",")]
    level = float(dc.split()[-1]) + float(offset)
    return [(time, level + value) for time, value in zip(numbers[::2], numbers[1::2])]


def test_behavioural_source_follows_its_points_and_holds_the_last():
    points = [(0.0, 0.5), (90e-12, 0.5), (110e-12, 0.65), (152e-12, 0.65), (172e-12, 0.35)]
    drawn = waveform(pi.behavioural_pwl("ckip", points), "ckip")
    assert drawn[:5] == [(pytest.approx(time, abs=1e-17), pytest.approx(level)) for time, level in points]
    # a behavioural pwl() would carry on along its last edge past the last point
    assert drawn[-1][1] == pytest.approx(0.35)
    assert drawn[-1][0] > 1e-3


def test_clock_source_starts_balanced_and_is_seeded():
    first = pi.clock_edges(6, 0.0, np.random.default_rng(pi.SEED))
    second = pi.clock_edges(6, 0.0, np.random.default_rng(pi.SEED))
    assert np.array_equal(first[0], second[0])
    jitter = first[0] - (pi.START + PERIOD * np.arange(6))
    assert np.abs(jitter).max() < 5 * pi.JITTER
    lines = pi.clock_source("cki", "cki_p", "cki_n", *first)
    plus, minus = waveform(lines, "ckip"), waveform(lines, "ckin")
    assert plus[0][1] == pytest.approx(0.5)
    assert minus[0][1] == pytest.approx(0.5)
    # cki_p rises and cki_n falls through the crossing level at the first jittered edge
    assert (plus[1][0] + plus[2][0]) / 2 == pytest.approx(first[0][0], abs=1e-17)
    assert (plus[2][1], minus[2][1]) == (pytest.approx(pi.CLOCK_HIGH), pytest.approx(pi.CLOCK_LOW))
    assert "rckip ckip_source cki_p 50" in lines
    assert "rckin ckin_source cki_n 50" in lines


def test_bench_without_its_corner_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pi.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout


# waveform files

def test_read_waves_of_a_good_file():
    time, data = pi.read_waves(CASES / "pi_waves_good.dat", 5)
    assert time == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert data.shape == (4, 5)
    assert list(data[:, 0]) == [0.7, 0.7, 0, 0]
    assert data[3, 4] == pytest.approx(-5e-3)


@pytest.mark.parametrize("name", ["pi_waves_truncated.dat", "pi_waves_backwards.dat", "pi_waves_absent.dat"])
def test_read_waves_refuses_bad_files(name):
    with pytest.raises((pi.MeasurementError, pi.ngspice.SimulationError)):
        pi.read_waves(CASES / name, 5)


def test_read_waves_refuses_the_wrong_column_count():
    with pytest.raises((pi.MeasurementError, pi.ngspice.SimulationError)):
        pi.read_waves(CASES / "pi_waves_good.dat", 4)


def test_supply_comes_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert pi.supply() == pytest.approx(0.665)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(pi.ngspice.SimulationError):
        pi.supply()


# converter start

def test_converters_start_with_cp_low_and_cn_high():
    line = pi.converter_start(0.7)
    assert line.startswith(".ic ")
    levels = dict(item.split("=") for item in line.split()[1:])
    assert len(levels) == 4
    for converter in ("xcmd", "xcme"):
        assert float(levels[f"v(xclocking.xstrobed.{converter}.cp)"]) == 0.0
        assert float(levels[f"v(xclocking.xstrobed.{converter}.cn)"]) == pytest.approx(0.7)


def test_converter_start_names_real_nodes():
    clocking = (ROOT / "lane" / "clocking.sp").read_text()
    assert re.search(r"(?m)^xstrobed .*(\n\+.*)*clocking_strobed$", clocking)
    for converter in ("xcmd", "xcme"):
        assert re.search(rf"(?m)^{converter} \S+ \S+ \S+ \S+ vdd vss cml2cmos$", clocking)
    schematic = (ROOT / "cells" / "cml2cmos" / "cml2cmos.sch").read_text()
    for node in ("cp", "cn"):
        assert re.search(rf"lab={node}}}", schematic)


def test_deck_starts_the_converters(signoff_files, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    if not (ROOT / "build" / "lane" / "clocking.sp").is_file():
        pytest.fail("build/lane/clocking.sp is missing; run make netlist")
    text, _ = pi.deck("pi test", [(0.0, 0)], [(0.0, picode.edge_code(0))], 1e-9, 8)
    assert text.splitlines().count(pi.converter_start(0.665)) == 1


def test_a_dropped_start_fails():
    pi.check_start("Circuit: pi probe\nInitial Transient Solution\n")
    with pytest.raises(pi.ngspice.SimulationError):
        pi.check_start("Warning : IC on non-existent node - xclocking.xstrobed.xcmd.cp, ignored\n")

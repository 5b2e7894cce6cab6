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

def test_line_codes_fail_as_a_measurement_error():
    with pytest.raises(delay.MeasureError):
        delay.line_codes("tt", 1.0, 1.0, CASES / "trims_gain_missing.toml")


def test_with_trim_keeps_the_gain_codes():
    assert delay.with_trim({"trim": [3, 4, 5], "gain": [1, 2, 3]}, 6) == {"trim": [6, 6, 6], "gain": [1, 2, 3]}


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


# latch probe

def probe_wave(memory):
    """x0 through the probe holds, and an output that keeps memory times the sign of the last drive."""
    points, stop, reads = delay.probe_points(BITS[:8], 0.06, 0.06)
    time = np.linspace(0, stop, 20001)
    times, values = zip(*points)
    vin = np.interp(time, times, values)
    last = np.zeros_like(vin)
    sign = 0.0
    for k, value in enumerate(vin):
        if abs(value) > 0.03:
            sign = np.sign(value)
        last[k] = sign
    return time, vin, vin + memory * last * (np.abs(vin) < 0.03), reads


def test_linear_output_has_no_hysteresis():
    time, _, vout, reads = probe_wave(0.0)
    assert delay.hysteresis(time, vout, reads[1], reads[3]) == pytest.approx(0.0, abs=1e-6)


def test_held_sign_is_measured_with_its_size_and_sign():
    time, _, vout, reads = probe_wave(0.2)
    assert delay.hysteresis(time, vout, reads[1], reads[3]) == pytest.approx(0.4, rel=1e-3)
    assert delay.hysteresis(time, vout, reads[3], reads[1]) == pytest.approx(-0.4, rel=1e-3)


def test_probe_reads_fall_at_the_ends_of_the_holds():
    points, stop, reads = delay.probe_points(BITS[:8], 0.06, 0.03)
    times, values = zip(*points)
    assert len(reads) == 4 and reads == sorted(reads) and reads[-1] < stop
    assert [np.interp(read, times, values) for read in reads] == pytest.approx([0.03, 0.0, -0.03, 0.0])
    assert max(values) == pytest.approx(0.06) and min(values) == pytest.approx(-0.06)


@pytest.mark.parametrize("gain", [0.97, 1.04, -1.0])
def test_probe_gain_of_a_known_stage(gain):
    time, vin, _, reads = probe_wave(0.0)
    assert delay.probe_gain(time, vin, gain * vin, reads[0], reads[2]) == pytest.approx(gain, rel=1e-6)


def test_probe_gain_is_not_read_in_the_zero_holds():
    time, vin, _, reads = probe_wave(0.0)
    with pytest.raises(delay.MeasureError):
        delay.probe_gain(time, vin, vin, reads[1], reads[3])


@pytest.mark.parametrize("bad", ["nan", "outside", "short"])
def test_garbled_probe_fails(bad):
    time, _, vout, reads = probe_wave(0.0)
    first, second = reads[1], reads[3]
    if bad == "nan":
        vout[len(vout) // 2] = np.nan
    elif bad == "outside":
        second = time[-1] + 1e-9
    else:
        vout = vout[:-5]
    with pytest.raises(delay.MeasureError):
        delay.hysteresis(time, vout, first, second)


@pytest.mark.parametrize("values, expected", [([0.001, 0.25, -0.002], [1]), ([-0.25, 0.002, 0.001], [0]),
                                              ([0.001, -0.002, 0.029], [])])
def test_latched_sections_are_picked_in_either_sign(values, expected):
    assert delay.latched(values, [1.0, 0.98, 1.02]) == expected


@pytest.mark.parametrize("gains, expected", [([1.0, 0.1, np.nan], [1, 2]), ([3.0, 1.0, 1.0], [0]),
                                             ([0.97, 1.03, 0.55], [])])
def test_sections_that_do_not_follow_the_probe_are_latched(gains, expected):
    assert delay.latched([0.0, 0.0, 0.0], gains) == expected


@pytest.mark.parametrize("values, gains", [([], []), ([0.001, np.nan], [1.0, 1.0]), ([0.0, 0.0], [1.0])])
def test_latch_judgement_of_nothing_fails(values, gains):
    with pytest.raises(delay.MeasureError):
        delay.latched(values, gains)


# code sweep

TABLE = [[50.0, 44.0, 45.0], [55.0, 49.0, 50.0], [61.0, 54.0, 56.0], [66.0, 58.0, 62.0]]


def test_code_steps_of_known_delays():
    step, span = delay.code_steps(TABLE)
    assert step == pytest.approx(6.0)
    assert span == pytest.approx(14.0)


def test_code_steps_in_either_order():
    reordered = [row[::-1] for row in TABLE]
    assert delay.code_steps(reordered) == delay.code_steps(TABLE)
    step, span = delay.code_steps(TABLE[::-1])
    assert step == pytest.approx(6.0) and span == pytest.approx(-17.0)


def test_nearest_code_per_section():
    assert delay.nearest_code(np.array(TABLE) * 1e-12) == [
        (2, pytest.approx(61e-12)), (3, pytest.approx(58e-12)), (3, pytest.approx(62e-12))]


@pytest.mark.parametrize("table", [[[50.0, 44.0]], [[50.0, np.nan], [55.0, 49.0]], [50.0, 55.0], [[]]])
def test_garbled_code_tables_fail(table):
    with pytest.raises(delay.MeasureError):
        delay.code_steps(table)
    with pytest.raises(delay.MeasureError):
        delay.nearest_code(table)


# the bench fails on a latched stage

def fake_runs(monkeypatch, held, every=True):
    levels = np.array(sorted(delay.LEVELS_MV)) * 1e-3
    curve = 0.3 * np.tanh(levels / 0.3)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    if every:
        monkeypatch.setenv("DELAY_CODES", "every")
    else:
        monkeypatch.delenv("DELAY_CODES", raising=False)
    monkeypatch.setattr(delay, "die_codes", lambda: {"trim": [3, 3, 3], "gain": [15, 15, 15]})
    monkeypatch.setattr(delay, "run_prbs", lambda codes, taps, name="": ([62e-12, 63e-12, 61e-12], ""))
    monkeypatch.setattr(delay, "run_levels", lambda codes, taps, name="": [levels, curve, curve, curve])
    monkeypatch.setattr(delay, "run_noise", lambda codes, taps, name="": 1.5e-3)
    monkeypatch.setattr(delay, "run_supply", lambda codes, taps, name="": 9e-3)
    monkeypatch.setattr(delay, "run_code", lambda line, code, taps=None, name=None: (
        [(50 + 4 * code) * 1e-12] * 3, held(code), [0.99, 1.0 + code / 100, 0.98]))
    monkeypatch.setattr(delay, "run_prbs_code", lambda line, code, taps=None, name=None: (
        [62e-12, 63e-12, 61e-12], delay.run_code(line, code)))


def test_bench_passes_without_a_latch(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.001, -0.001])
    assert delay.main(["delay.py"]) == 0
    out = capsys.readouterr().out
    assert "latched_codes = 0" in out
    assert "code_step_max_ps = 4" in out
    assert "code_gain_60mv_min = 0.98" in out and "code_gain_60mv_max = 1.07" in out


def test_ci_runs_the_committed_codes_and_both_ends(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.001, -0.001], every=False)
    run, together = [], []
    monkeypatch.setattr(delay, "run_code", lambda line, code, taps=None, name=None: (
        run.append(code) or [(50 + 4 * code) * 1e-12] * 3, [0.0, 0.0, 0.0], [1.0, 1.0, 1.0]))
    monkeypatch.setattr(delay, "run_prbs_code", lambda line, code, taps=None, name=None: (
        together.append((code, taps)) or [62e-12, 63e-12, 61e-12],
        ([(50 + 4 * code) * 1e-12] * 3, [0.0, 0.0, 0.0], [1.0, 1.0, 1.0])))
    assert delay.main(["delay.py"]) == 0
    out = capsys.readouterr().out
    assert run == [0, 7] and together == [(3, delay.CODE_SETS["strongest"])]
    assert "code3_section1_ps = 62" in out and "code_step_max_ps" not in out and "codes_timed" not in out
    assert "strongest_section2_ps = 63" in out


def test_unequal_committed_codes_each_get_their_own_run(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.0, 0.0], every=False)
    monkeypatch.setattr(delay, "die_codes", lambda: {"trim": [5, 2, 7], "gain": [15, 15, 15]})
    run, prbs = [], []
    monkeypatch.setattr(delay, "run_code", lambda line, code, taps=None, name=None: (
        run.append(code) or [(50 + 4 * code) * 1e-12] * 3, [0.0, 0.0, 0.0], [1.0, 1.0, 1.0]))
    monkeypatch.setattr(delay, "run_prbs", lambda codes, taps, name="": (
        prbs.append((codes, taps)) or [62e-12, 63e-12, 61e-12], ""))
    monkeypatch.setattr(delay, "run_prbs_code", None)
    assert delay.main(["delay.py"]) == 0
    assert run == [0, 2, 5, 7]
    assert prbs == [({"trim": [5, 2, 7], "gain": [15, 15, 15]}, taps) for taps in delay.CODE_SETS.values()]


def test_ci_codes_catch_a_latch_at_an_end(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.3 if code == 7 else 0.0, 0.0], every=False)
    assert delay.main(["delay.py"]) == 1
    assert "section 2 at code 7" in capsys.readouterr().err


@pytest.mark.parametrize("committed, chosen", [((3, 3, 3), [0, 3, 7]), ((0, 0, 0), [0, 7]), ((5, 2, 7), [0, 2, 5, 7])])
def test_timed_codes(monkeypatch, committed, chosen):
    monkeypatch.delenv("DELAY_CODES", raising=False)
    assert delay.timed_codes(committed) == chosen
    monkeypatch.setenv("DELAY_CODES", "every")
    assert delay.timed_codes(committed) == list(range(8))


def test_unknown_code_choice_fails(monkeypatch):
    monkeypatch.setenv("DELAY_CODES", "some")
    with pytest.raises(ValueError):
        delay.timed_codes((3, 3, 3))


def test_bench_fails_on_a_latched_stage(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.3 if code == 5 else 0.0, 0.0])
    assert delay.main(["delay.py"]) == 1
    captured = capsys.readouterr()
    assert "latched_codes = 1" in captured.out
    assert "section 2 at code 5" in captured.err


def test_bench_fails_on_a_stage_that_stops_following(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.0, 0.0])
    monkeypatch.setattr(delay, "run_code", lambda line, code, taps=None, name=None: (
        [62e-12, float("nan") if code == 6 else 62e-12, 62e-12], [0.0, 0.0, 0.0],
        [1.0, 0.02 if code == 6 else 1.0, float("nan") if code == 6 else 1.0]))
    assert delay.main(["delay.py"]) == 1
    assert "section 2 at code 6, section 3 at code 6" in capsys.readouterr().err


def test_long_codes_without_a_delay_are_not_a_latch(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.0, 0.0])
    monkeypatch.setattr(delay, "run_code", lambda line, code, taps=None, name=None: (
        [(50 + 4 * code) * 1e-12, (50 + 4 * code) * 1e-12, float("nan") if code >= 5 else (50 + 4 * code) * 1e-12],
        [0.0, 0.0, 0.0], [0.99, 0.99, 0.99]))
    assert delay.main(["delay.py"]) == 0
    out = capsys.readouterr().out
    assert "codes_timed = 5" in out and "code_span_ps = 16" in out and "code6_section3_ps" not in out


def test_window_step_reads_only_codes_near_the_window():
    table = [[50.0, 40.0], [55.0, 48.0], [60.0, 57.0], [64.0, 70.0], [90.0, 99.0]]
    assert delay.window_step(table, 56.25, 68.75) == pytest.approx(26.0)
    assert delay.window_step(table[:4], 56.25, 68.75) == pytest.approx(13.0)
    assert delay.window_step([row[::-1] for row in table[:4]], 56.25, 68.75) == pytest.approx(13.0)


def test_window_step_without_a_code_in_the_window_fails():
    with pytest.raises(delay.MeasureError):
        delay.window_step([[40.0, 41.0], [44.0, 45.0]], 56.25, 68.75)


# crossed-corner summary

def crossed_tree(tmp_path, monkeypatch, case):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
    import crossed
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    folder = tmp_path / "crossed_tt_passives_115_delay" / "spec" / "delay" / "tt_cfac_1.15_rfac_1.15"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / case).read_text())
    return crossed


def test_crossed_summary_names_the_nearest_code(tmp_path, monkeypatch):
    crossed = crossed_tree(tmp_path, monkeypatch, "delay_crossed_command.log")
    missing = []
    lines = crossed.summary_lines("tt_passives_115", {}, missing)
    assert "section 1: code 3 nearest 62.5 ps at 63.90 ps, codes 0 to 7 run 52.50 to 79.90 ps" in lines
    assert "section 3: code 3 nearest 62.5 ps at 63.50 ps, codes 0 to 7 run 50.50 to 82.00 ps" in lines
    assert "largest step next to the window 9.10 ps, largest step 9.10 ps" in lines
    assert "latch probe: largest hold 0.10 mV, gain at 60 mV 0.9900 to 0.9900, no latch" in lines
    assert missing == ["tt_passives_115"]


def test_crossed_summary_without_code_delays_is_missing(tmp_path, monkeypatch):
    crossed = crossed_tree(tmp_path, monkeypatch, "delay_crossed_no_codes.log")
    missing = []
    lines = crossed.summary_lines("tt_passives_115", {}, missing)
    assert any(line.startswith("delay figures not read") for line in lines)
    assert missing == ["tt_passives_115", "tt_passives_115"]


def test_bench_fails_when_no_code_reaches_the_window(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.0, 0.0])
    monkeypatch.setattr(delay, "run_code", lambda line, code, taps=None, name=None: (
        [(30 + code) * 1e-12] * 3, [0.0, 0.0, 0.0], [1.0, 1.0, 1.0]))
    assert delay.main(["delay.py"]) == 1
    captured = capsys.readouterr()
    assert "code_span_ps = 7" in captured.out
    assert "no code puts a section within the window" in captured.err


def test_untimed_committed_codes_fail_after_the_sweep(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.0, 0.0])

    def slow(line, code, taps=None, name=None):
        return delay.MeasureError("only 3 of 40 input crossings found an output crossing"), delay.run_code(line, code)

    monkeypatch.setattr(delay, "run_prbs_code", slow)
    assert delay.main(["delay.py"]) == 1
    captured = capsys.readouterr()
    assert "section_max_ps" not in captured.out and "code7_section1_ps = 78" in captured.out
    assert "code3_section1_ps = 62" in captured.out
    assert "the committed codes (3, 3, 3) give no delay" in captured.err


# one transient for the PRBS and the committed code

def line_waves(points, stop, shifts, gain=1.0, step=0.5e-12):
    """x0 from the PWL points and x1 to x3 each a copy of the one before, late by shifts[k] during
    the sweep's bits of the whole PRBS7 and by 50 ps before and after them."""
    time = np.arange(0, stop + step / 2, step)
    times, values = zip(*points)
    waves = [np.interp(time, times, values)]
    sweep = (time > delay.SETTLE + (delay.SWEEP_OFFSET + 4) * UI) & (
        time < delay.SETTLE + (delay.SWEEP_OFFSET + delay.SWEEP_BITS) * UI)
    for shift in shifts:
        late = np.interp(time - np.where(sweep, shift, 50e-12), time, waves[-1])
        waves.append(gain * late)
    return time, waves


def test_code_figures_read_the_sweep_bits_of_the_whole_prbs():
    points, stop, reads = delay.probe_points(BITS, delay.LONG_RUN, delay.PROBE_MV * 1e-3)
    time, waves = line_waves(points, stop, (62.5e-12, 58e-12, 66e-12), gain=0.97)
    delays, held, gains = delay.code_figures(time, waves, delay.SWEEP_OFFSET, reads)
    assert delays == pytest.approx([62.5e-12, 58e-12, 66e-12], abs=0.2e-12)
    assert held == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)
    assert gains == pytest.approx([0.97, 0.97, 0.97], rel=1e-3)
    shifted, _, _ = delay.code_figures(time, waves, 0, reads)
    assert abs(shifted[0] - 62.5e-12) > 2e-12


def test_the_sweep_bits_are_the_ones_run_code_sends():
    sent = delay.prbs7()[delay.SWEEP_OFFSET:delay.SWEEP_OFFSET + delay.SWEEP_BITS]
    assert BITS[delay.SWEEP_OFFSET:delay.SWEEP_OFFSET + delay.SWEEP_BITS] == sent
    assert len(sent) == delay.SWEEP_BITS


def fake_transient(monkeypatch, tmp_path, outcomes):
    """delay.transient against a stand-in ngspice that fails or writes a waveform per call."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(delay, "deck", lambda trims, taps, source, analysis, title="": analysis)
    calls = []

    def run(text, folder, name):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, str):
            raise ngspice.SimulationError(outcome)
        time = np.linspace(0, outcome, 50)
        columns = [time * 0 + level for level in (0.61, 0.59, 0.62, 0.58, 0.6, 0.6, 0.6, 0.6)]
        np.savetxt(pathlib.Path(folder) / "wave.txt", np.column_stack([c for v in columns for c in (time, v)]))
        return "log"

    monkeypatch.setattr(delay.ngspice, "run", run)
    return calls


def test_transient_runs_again_at_the_smaller_step(monkeypatch, tmp_path, capsys):
    calls = fake_transient(monkeypatch, tmp_path, ["exit 0; doAnalyses: TRAN:  Timestep too small", 2e-9])
    time, waves, log = delay.transient((3, 3, 3), (15, -12, 0, 0), [(0, 0)], 2e-9, "code3")
    assert [line for text in calls for line in text.splitlines() if line.startswith(".tran")] == [
        ".tran 3e-12 2e-09 0 3e-12", ".tran 1e-12 2e-09 0 1e-12"]
    assert waves[0] == pytest.approx(np.full(50, 0.02)) and waves[1] == pytest.approx(np.full(50, 0.04))
    assert "run again at 1 ps" in capsys.readouterr().err


def test_transient_does_not_retry_other_failures(monkeypatch, tmp_path):
    calls = fake_transient(monkeypatch, tmp_path, ["exit 1; singular matrix", 2e-9])
    with pytest.raises(ngspice.SimulationError):
        delay.transient((3, 3, 3), (15, -12, 0, 0), [(0, 0)], 2e-9, "code3")
    assert len(calls) == 1


@pytest.mark.parametrize("outcomes", [["timestep too small", "timestep too small"], [1.5e-9]])
def test_transient_that_never_reaches_its_stop_fails(monkeypatch, tmp_path, outcomes):
    fake_transient(monkeypatch, tmp_path, outcomes)
    with pytest.raises((ngspice.SimulationError, delay.MeasureError)):
        delay.transient((3, 3, 3), (15, -12, 0, 0), [(0, 0)], 2e-9, "code3")


def test_levels_take_their_own_step_limits(monkeypatch, tmp_path):
    calls = fake_transient(monkeypatch, tmp_path, ["timestep too small", 2e-9])
    delay.transient((3, 3, 3), (15, -12, 0, 0), [(0, 0)], 2e-9, "levels", delay.LEVEL_STEPS)
    assert ".tran 5e-12 2e-09 0 5e-12" in calls[0] and ".tran 2e-12 2e-09 0 2e-12" in calls[1]


# mismatch bench

def test_highpass_corner_of_a_first_order_response():
    frequency = np.logspace(3, 7, 41)
    for corner in (60e3, 120e3):
        magnitude = 1.02 * frequency / np.sqrt(frequency ** 2 + corner ** 2)
        assert delay.highpass_corner(frequency, magnitude) == pytest.approx(corner, rel=0.02)


def test_highpass_corner_fails_outside_the_sweep_and_on_garbled_input():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(delay.MeasureError):
        delay.highpass_corner(frequency, frequency / np.sqrt(frequency ** 2 + 100.0 ** 2))
    with pytest.raises(delay.MeasureError):
        delay.highpass_corner(frequency, np.ones(40))
    with pytest.raises(delay.MeasureError):
        delay.highpass_corner(frequency[::-1], np.ones(41))
    with pytest.raises(delay.MeasureError):
        delay.highpass_corner(frequency, np.full(41, np.nan))


def test_spread_is_three_times_the_rms_about_zero():
    assert delay.spread_3sigma([0.004, -0.004]) == pytest.approx(0.012)
    assert delay.spread_3sigma([0.002, 0.002, 0.002, 0.002]) == pytest.approx(0.006)
    with pytest.raises(delay.MeasureError):
        delay.spread_3sigma([0.001])
    with pytest.raises(delay.MeasureError):
        delay.spread_3sigma([0.001, float("nan")])


# per-seed gain code search

def linear_sections(slopes, offsets):
    """A measure whose section k has gain offsets[k] + slopes[k] * code, and the codes it was asked."""
    asked = []

    def measure(codes):
        asked.append(list(codes))
        return [offset + slope * code for code, slope, offset in zip(codes, slopes, offsets)]
    return measure, asked


def test_search_finds_the_code_nearest_one_above_and_below():
    # 0.6 + 0.03 c crosses one at 13.3 (13 nearer), 0.3 + 0.051 c at 13.7 (14 nearer)
    measure, asked = linear_sections([0.03, 0.051, 0.02], [0.6, 0.3, 0.9])
    codes, gains = delay.code_search(measure)
    assert codes == [13, 14, 5]
    assert gains == pytest.approx([0.99, 1.014, 1.0])
    assert asked[:2] == [[16, 16, 16], [8, 8, 8]] and len(asked) == 7


def test_search_takes_either_neighbour_in_both_orders():
    # with a slope of 0.1 an offset of 0.26 leaves 7 nearer one and 0.24 leaves 8 nearer
    for offsets, expected, gains in (([0.26, 0.24, 0.33], [7, 8, 7], [0.96, 1.04, 1.03]),
                                     ([0.24, 0.26, 0.33], [8, 7, 7], [1.04, 0.96, 1.03])):
        codes, found = delay.code_search(linear_sections([0.1, 0.1, 0.1], offsets)[0])
        assert codes == expected
        assert found == pytest.approx(gains)


def test_search_ends_at_the_rails():
    codes, gains = delay.code_search(linear_sections([0.01, 0.01, 0.03], [1.2, 0.2, 0.5])[0])
    assert codes == [0, 31, 17]
    assert gains == pytest.approx([1.2, 0.51, 1.01])
    assert delay.at_rail(codes) == 2 and delay.at_rail([1, 30, 15]) == 0 and delay.at_rail([31, 31, 0]) == 3


@pytest.mark.parametrize("gains", [[1.0, 1.0], [1.0, float("nan"), 1.0], [1.0, -0.5, 1.0], [1.0, "x", 1.0], None])
def test_search_fails_on_a_garbled_measure(gains):
    with pytest.raises(delay.MeasureError):
        delay.code_search(lambda codes: gains)


def test_replay_reads_the_codes_a_deck_found():
    codes, gains = delay.replay_search((CASES / "delay_search_seed1.log").read_text())
    assert codes == [16, 17, 17]
    assert gains == pytest.approx([0.998946, 0.997993, 1.00513])


@pytest.mark.parametrize("case", ["delay_search_wrong_step.log", "delay_search_short.log", "delay_search_nan.log"])
def test_replay_fails_where_the_deck_strayed_or_stopped(case):
    with pytest.raises(delay.MeasureError):
        delay.replay_search((CASES / case).read_text())


def test_replay_fails_on_an_empty_log():
    with pytest.raises(delay.MeasureError):
        delay.replay_search("")


def test_search_deck_alters_every_gain_line_at_the_supply():
    text = delay.search_analysis(0.665)
    for section in (1, 2, 3):
        for bit in range(5):
            assert f"alter vgain{section}_{bit} dc = 0.665" in text and f"alter vgain{section}_{bit} dc = 0\n" in text
    assert text.count("ac lin 1 1e+07 1e+07") == 7
    assert text.startswith(".control") and text.endswith(".endc")


def fake_dies(monkeypatch, table, conditions=None):
    def run_die(line, seed, name, matched=("xbias",), conditions=None):
        if conditions is not None:
            return {"gain": table.get(name, [1.0, 1.0, 1.0]), "offset": [0.0] * 3, "corner": [1e5] * 3}
        gain, offset, corner = table[(seed, bool(matched))]
        return {"gain": gain, "offset": offset, "corner": corner}

    def run_prbs(line, taps, name="", conditions=None):
        if name in table and table[name] is None:
            raise delay.MeasureError("only 3 of 40 input crossings found an output crossing")
        return [d * 1e-12 for d in table.get(name, [62.5, 62.5, 62.5])], ""

    def run_search(line, seed, name, matched=()):
        gain, _, _ = table[(seed, False)]
        return {"gain": gain, "codes": table.get((seed, "codes"), [15, 15, 15])}
    monkeypatch.setattr(delay, "run_die", run_die)
    monkeypatch.setattr(delay, "run_search", run_search)
    monkeypatch.setattr(delay, "run_prbs", run_prbs)


LINE = {"trim": [3, 3, 3], "gain": [15, 15, 15]}
RUNS = [(label, conditions, LINE) for label, conditions in delay.DRIFT.items()]
OWN = {"temp": 25.0, "vdd": 0.7}


def test_mismatch_picks_the_worst_section_and_seed_in_both_orders(monkeypatch):
    for first, second in (((0.93, 1.0, 1.02), (1.0, 1.08, 0.99)), ((1.0, 1.08, 0.99), (0.93, 1.0, 1.02))):
        fake_dies(monkeypatch, {
            (1, True): (list(first), [0.002, -0.001, 0.004], [60e3, 70e3, 80e3]),
            (2, True): (list(second), [-0.002, 0.001, -0.004], [55e3, 90e3, 65e3]),
            (1, False): ([0.8, 1.0, 1.0], [0.0, 0.0, 0.0], [60e3, 60e3, 60e3]),
            (2, False): ([1.0, 1.0, 1.2], [0.0, 0.0, 0.0], [60e3, 60e3, 60e3]),
            (1, "codes"): [0, 12, 31], (2, "codes"): [30, 31, 1]})
        figures, failures = delay.mismatch(LINE, RUNS, OWN, seeds=(1, 2))
        assert figures["bias_codes_at_rail"] == 3
        assert figures["gain_min"] == pytest.approx(0.93) and figures["gain_max"] == pytest.approx(1.08)
        assert figures["loop_corner_min_khz"] == pytest.approx(55) and figures["loop_corner_max_khz"] == pytest.approx(90)
        assert figures["offset_x1_3sigma_mv"] == pytest.approx(6) and figures["offset_x3_3sigma_mv"] == pytest.approx(12)
        assert figures["offset_3sigma_mv"] == pytest.approx(12)
        assert figures["bias_gain_min"] == pytest.approx(0.8) and figures["bias_gain_max"] == pytest.approx(1.2)
        assert figures["seeds"] == 2
        assert figures["conditions_gain_min"] == pytest.approx(1.0)


def test_mismatch_picks_the_worst_condition_in_both_orders(monkeypatch):
    base = {(seed, kind): ([1.0] * 3, [0.0] * 3, [1e5] * 3) for seed in (1, 2) for kind in (True, False)}
    for cold, hot in (([1.18, 1.0, 1.0], [0.69, 1.0, 1.0]), ([1.0, 0.69, 1.0], [1.0, 1.0, 1.18])):
        fake_dies(monkeypatch, {**base, "cold": cold, "hot": hot})
        figures, failures = delay.mismatch(LINE, RUNS, OWN, seeds=(1, 2))
        assert figures["conditions_gain_min"] == pytest.approx(0.69)
        assert figures["conditions_gain_max"] == pytest.approx(1.18)
        assert figures["cold_gain_max"] == pytest.approx(max(cold)) and figures["hot_gain_min"] == pytest.approx(min(hot))
        assert figures["low_supply_gain_min"] == pytest.approx(1.0)


def test_mismatch_picks_the_worst_delay_in_both_orders(monkeypatch):
    base = {(seed, kind): ([1.0] * 3, [0.0] * 3, [1e5] * 3) for seed in (1, 2) for kind in (True, False)}
    for cold, hot in (([70.0, 62.0, 62.0], [62.0, 55.5, 62.0]), ([62.0, 62.0, 55.5], [62.0, 70.0, 62.0])):
        fake_dies(monkeypatch, {**base, "cold_prbs": cold, "hot_prbs": hot})
        figures, failures = delay.mismatch(LINE, RUNS, OWN, seeds=(1, 2))
        assert figures["conditions_delay_min_ps"] == pytest.approx(55.5)
        assert figures["conditions_delay_max_ps"] == pytest.approx(70.0)
        assert figures["cold_section1_ps"] == pytest.approx(cold[0]) and figures["hot_section2_ps"] == pytest.approx(hot[1])
        assert failures == []


def test_conditions_of_the_run_itself_are_not_timed_again(monkeypatch):
    base = {(seed, kind): ([1.0] * 3, [0.0] * 3, [1e5] * 3) for seed in (1, 2) for kind in (True, False)}
    fake_dies(monkeypatch, {**base, "hot_prbs": [50.0, 50.0, 50.0], "low_supply_prbs": [75.0, 62.0, 62.0]})
    figures, _ = delay.mismatch(LINE, RUNS, {"temp": 110.0, "vdd": 0.665}, seeds=(1, 2))
    assert "hot_section1_ps" not in figures and "low_supply_section1_ps" not in figures
    assert figures["conditions_delay_min_ps"] == pytest.approx(62.5) and "hot_gain_min" in figures


def test_an_untimed_condition_fails_and_prints_no_delay_range(monkeypatch):
    base = {(seed, kind): ([1.0] * 3, [0.0] * 3, [1e5] * 3) for seed in (1, 2) for kind in (True, False)}
    fake_dies(monkeypatch, {**base, "cold_prbs": None, "hot_prbs": [50.0, 50.0, 50.0]})
    figures, failures = delay.mismatch(LINE, RUNS, OWN, seeds=(1, 2))
    assert "conditions_delay_min_ps" not in figures and "conditions_delay_max_ps" not in figures
    assert len(failures) == 1 and failures[0].startswith("cold gives no delay")
    assert figures["hot_section1_ps"] == pytest.approx(50.0) and figures["conditions_gain_min"] == pytest.approx(1.0)


def test_own_conditions_come_from_signoff():
    assert delay.own_conditions({"SIGNOFF_TEMP": "110", "SIGNOFF_VDD": "0.665"}) == {"temp": 110.0, "vdd": 0.665}
    with pytest.raises(delay.MeasureError):
        delay.own_conditions({"SIGNOFF_TEMP": "110"})
    with pytest.raises(delay.MeasureError):
        delay.own_conditions({"SIGNOFF_TEMP": "hot", "SIGNOFF_VDD": "0.665"})


@pytest.mark.parametrize("corner, rfac, passives", [
    ("tt", 1.0, {"passives_low": [31, 31, 31], "passives_high": [0, 0, 0]}),
    ("ss", 1.15, {"passives_low": [30, 29, 28]}),
    ("ff", 0.85, {"passives_high": [1, 2, 3]}),
    ("tt", 0.85, {"passives_high": [0, 0, 0]})])
def test_range_runs_take_each_passive_die_on_its_own_codes(corner, rfac, passives):
    runs = delay.range_runs(corner, rfac, rfac, CASES / "trims_dies.toml")
    own = delay.line_codes(corner, rfac, rfac, CASES / "trims_dies.toml")
    assert [label for label, _, _ in runs] == list(delay.DRIFT) + list(passives)
    assert all(codes == own for label, _, codes in runs if label in delay.DRIFT)
    for label, conditions, codes in runs:
        if label in passives:
            assert codes["gain"] == passives[label]
            assert conditions == {"rfac": delay.PASSIVES[label], "cfac": delay.PASSIVES[label]}


def test_range_runs_fail_without_the_passive_die():
    with pytest.raises(delay.MeasureError, match="no entry"):
        delay.range_runs("tt", 1.0, 1.0, CASES / "trims_good.toml")


def test_conditions_follow_the_corner_header(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = f"* deck\n.include {header}\nR1 a 0 1k\n"
    changed = delay.with_conditions(text, {"temp": 110, "rfac": 0.85})
    assert changed.index(".temp 110") > changed.index(f".include {header}")
    assert ".param rfac=0.85" in changed and delay.with_conditions(text, None) == text
    with pytest.raises(delay.MeasureError):
        delay.with_conditions(text, {"pressure": 1})
    with pytest.raises(delay.MeasureError):
        delay.with_conditions("* no header\n", {"temp": 110})


def test_die_deck_draws_no_mismatch_on_the_bias_cell_or_the_line_core(monkeypatch, tmp_path):
    monkeypatch.setattr(delay, "deck", lambda line, taps, source, analysis, title="": "\n".join([
        "* die", "xbias ibias vbn vcm_in vdd 0 bias", "xline x0p x0n vdd 0 delay_line",
        "xgain yp yn sp sn vbn vcomb 0 gain", analysis]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text(
        ".subckt bias ibias vbn vcm_in vdd vss\nNref ibias ibias vss vss nmos_lvt nfin=5\n.ends\n"
        ".subckt dly_bias vtail vdd vss\nN1 vtail vtail vss vss nmos_lvt nfin=8\n.ends\n"
        ".subckt gain inp inn outp outn vbn vdd vss\nN1 outp inp vss vss nmos_lvt nfin=8\n.ends\n")
    from benches import budget
    monkeypatch.setattr(budget.ngspice, "ROOT", tmp_path)
    (tmp_path / "build" / "lane").mkdir(parents=True)
    (tmp_path / "build" / "lane" / "delay_line.sp").write_text(
        ".subckt delay_line inp inn vdd vss\nxcore vtail vdd vss dly_bias\nNtail inp vtail vss vss nmos_lvt nfin=28\n.ends\n")
    (tmp_path / "build" / "lane" / "combiner.sp").write_text("")

    def devices(text, prefix):
        return [line for line in text.splitlines() if line.startswith(prefix)]

    text = delay.die_deck({"trim": [3, 3, 3], "gain": [15, 15, 15]}, 4)
    assert devices(text, "Nxbias") and "delvtrand" not in devices(text, "Nxbias")[0]
    assert devices(text, "Nxline_xcore") and "delvtrand" not in devices(text, "Nxline_xcore")[0]
    assert devices(text, "Nxline_tail") and "delvtrand" in devices(text, "Nxline_tail")[0]
    assert devices(text, "Nxgain") and "delvtrand" in devices(text, "Nxgain")[0]
    text = delay.die_deck({"trim": [3, 3, 3], "gain": [15, 15, 15]}, 4, matched=())
    assert "delvtrand" in devices(text, "Nxbias")[0]
    assert "delvtrand" in devices(text, "Nxline_xcore")[0]


def test_a_transfer_short_of_60_mv_fails_but_the_trim_sweep_runs(monkeypatch, capsys):
    fake_runs(monkeypatch, lambda code: [0.0, 0.0, 0.0])
    levels = np.array(sorted(delay.LEVELS_MV)) * 1e-3
    monkeypatch.setattr(delay, "run_levels", lambda codes, taps, name="": [levels, 0.1 * levels, 0.01 * levels,
                                                                            0.001 * levels])
    assert delay.main(["delay.py"]) == 1
    captured = capsys.readouterr()
    assert "code_step_max_ps = 4" in captured.out and "compress_1db_mv" not in captured.out
    assert "the sections' transfer cannot be read" in captured.err


# the line behind the channel

def path_waves(scale, shift):
    time, x0 = nrz(delay.path_bits())
    x0[time < 1e-9] = 0.0
    x3 = scale * np.interp(time - shift, time, x0)
    return time, [x0, x0, x0, x3]


@pytest.mark.parametrize("scale, error", [(1.02, 2.0), (0.5, 50.0), (2.0, 100.0)])
def test_path_figures_of_a_scaled_delayed_copy(scale, error):
    figures = delay.path_figures(*path_waves(scale, 190e-12))
    assert figures["x0_peak_mv"] == pytest.approx(60.0)
    assert figures["line_delay_ps"] == pytest.approx(190.0, abs=0.05)
    assert figures["line_error_pct"] == pytest.approx(error, abs=0.01)


def test_path_figures_refuse_an_early_copy():
    with pytest.raises(ValueError):
        delay.path_figures(*path_waves(1.0, -190e-12))


def test_path_figures_need_the_whole_period():
    time, waves = path_waves(1.0, 190e-12)
    keep = time < 1e-9 + 100 * UI
    with pytest.raises(ValueError):
        delay.path_figures(time[keep], [wave[keep] for wave in waves])


def quarter(time, waves, bend=None):
    """The run at a quarter of the swing, on its own time points, with x3 bent by
    bend * tanh(x3 / bend) in the run at full swing where bend is given."""
    small_time = time[::3] + 0.1e-12
    small_waves = [np.interp(small_time, time, wave) / 4 for wave in waves]
    if bend is not None:
        waves = waves[:3] + [bend * np.tanh(waves[3] / bend)]
    return time, waves, small_time, small_waves


def test_a_linear_path_has_no_compression():
    figures = delay.linearity_figures(*quarter(*path_waves(0.7, 190e-12)))
    assert figures["x3_peak_mv"] == pytest.approx(42.0)
    assert figures["line_compression_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["x0_compression_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_bent_x3_gives_its_own_compression():
    figures = delay.linearity_figures(*quarter(*path_waves(1.0, 190e-12), bend=0.1))
    assert figures["x3_peak_mv"] == pytest.approx(100 * np.tanh(0.6))
    assert figures["line_compression_pct"] == pytest.approx(100 * (0.6 / np.tanh(0.6) - 1), abs=1e-4)
    assert figures["line_compression_pct"] == pytest.approx(11.72, abs=0.01)
    assert figures["x0_compression_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_half_swing_run_read_as_a_quarter_shows():
    time, waves, small_time, small_waves = quarter(*path_waves(1.0, 190e-12))
    figures = delay.linearity_figures(time, waves, small_time, [2 * wave for wave in small_waves])
    assert figures["line_compression_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["x0_compression_pct"] == pytest.approx(100.0, abs=1e-6)


def test_a_small_run_short_of_the_period_fails():
    time, waves, small_time, small_waves = quarter(*path_waves(1.0, 190e-12))
    keep = small_time < 1e-9 + 100 * UI
    with pytest.raises(ValueError):
        delay.linearity_figures(time, waves, small_time[keep], [wave[keep] for wave in small_waves])


def test_path_runs_the_small_swing_at_a_quarter(monkeypatch):
    swings = []

    def fake_path(line, taps, name="path", swing=delay.frontend.SWING):
        swings.append(swing)
        time, waves = path_waves(0.8, 190e-12)
        return time, [wave * swing / delay.frontend.SWING for wave in waves]

    monkeypatch.setattr(delay, "run_path", fake_path)
    monkeypatch.setattr(delay, "run_levels", lambda line, taps, name="": chain(0.3, 0.3, 0.3))
    figures = delay.path({"trim": [3, 3, 3], "gain": [15, 15, 15]})
    assert swings == [delay.frontend.SWING, delay.frontend.SWING / 4]
    assert figures["line_compression_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["line_error_pct"] == pytest.approx(20.0, abs=0.01)


def chain(first, second, third):
    x1 = tanh_curve(first)
    x2 = second * np.tanh(x1 / second)
    return [LEVELS, x1, x2, third * np.tanh(x2 / third)]


def tanh_point(amplitude):
    """The 1 dB compression input of amplitude * tanh(x / amplitude)."""
    target, low, high = 10 ** (-1 / 20), 0.01, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if np.tanh(middle) / middle > target else (low, middle)
    return low * amplitude


def test_section_points_read_every_section():
    figures = delay.section_points(chain(0.3, 0.12, 0.1))
    assert figures["section1_compress_1db_mv"] == pytest.approx(tanh_point(0.3) * 1e3, rel=0.04)
    assert figures["section2_compress_1db_mv"] == pytest.approx(tanh_point(0.12) * 1e3, rel=0.05)
    assert figures["section3_compress_1db_mv"] > 0
    assert not any("above" in name for name in figures)


@pytest.mark.parametrize("first, third", [(0.2, 0.06), (0.06, 0.2)])
def test_section_points_take_the_lowest_in_either_order(first, third):
    x1 = tanh_curve(first)
    figures = delay.section_points([LEVELS, x1, x1, third * np.tanh(x1 / third)])
    assert figures["compress_1db_min_mv"] == pytest.approx(tanh_point(0.06) * 1e3, rel=0.05)


def test_a_section_past_its_input_counts_at_the_end_of_it():
    levels = chain(0.08, 0.5, 0.5)
    reach = levels[2][-1] * 1e3
    figures = delay.section_points(levels)
    assert figures["section3_compress_above_mv"] == pytest.approx(reach)
    assert "section3_compress_1db_mv" not in figures
    assert figures["compress_1db_min_mv"] <= reach


def test_section_points_of_a_garbled_sweep_fail():
    levels = chain(0.1, 0.2, 0.3)
    levels[2] = levels[2][:-1]
    with pytest.raises(delay.MeasureError):
        delay.section_points(levels)

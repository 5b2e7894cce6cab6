import json
import pathlib
import re

import numpy as np
import pytest

from benches import logic, logic_cocotb
from model import picode
from model.link import Word
from model.pulse import Pulses, Weights

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TRIMS = [3, 3, 3]
GAINS = [21, 6, 30]


def good():
    return logic.read_result(CASES / "logic_result_good.json")


def failed(cause, **changes):
    facts = {**good(), "locked": False, "failed": True, "cause": cause, "lock_word": None, "fail_word": 2100,
             "checker_errors": None, **changes}
    return facts


# result files

def test_good_result_reads():
    facts = good()
    assert facts["taps"] == [9, -3, 3, -2]
    assert logic.lock_us(facts) == pytest.approx(2563 * 0.002)


@pytest.mark.parametrize("name", ["logic_result_truncated.json", "logic_result_no_checker.json",
                                  "logic_result_three_taps.json", "logic_result_cause_7.json",
                                  "logic_result_locked_text.json", "logic_result_missing.json"])
def test_garbled_or_missing_result_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_result(CASES / name)


@pytest.mark.parametrize("name", ["wrong_trims", "wrong_gains"])
def test_result_without_a_line_check_fails(tmp_path, name):
    facts = good()
    del facts[name]
    path = tmp_path / "result.json"
    path.write_text(json.dumps(facts))
    with pytest.raises(logic.BenchError, match=name):
        logic.read_result(path)


def test_result_that_is_not_an_object_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps([1, 2, 3]))
    with pytest.raises(logic.BenchError):
        logic.read_result(path)


# judgement

def test_locked_case_passes_with_a_clean_checker():
    passed, reason = logic.judge(logic.zero_ppm_case(), good())
    assert passed, reason
    assert "5.13 us" in reason


@pytest.mark.parametrize("changes, words", [({"checker_errors": 3}, "3 PRBS31 errors"),
                                            ({"checker_errors": None}, "checker"),
                                            ({"words": 2563 + 100}, "only 99 words"),
                                            ({"lock_lost": True}, "lost lock"),
                                            ({"lock_word": None, "locked": False}, "not locked"),
                                            ({"edge_mismatches": 2}, "edge code"),
                                            ({"unknown_outputs": ["tap1"]}, "tap1"),
                                            ({"wrong_trims": 1}, "trim outputs"),
                                            ({"wrong_gains": 1}, "gain outputs"),
                                            ({"prbs_ctrl": 1}, "PRBS31"),
                                            ({"prbs_ctrl": None}, "PRBS31")])
def test_locked_case_fails_on_each_fault(changes, words):
    passed, reason = logic.judge(logic.zero_ppm_case(), {**good(), **changes})
    assert not passed
    assert words in reason


def test_locked_case_that_failed_names_its_cause():
    passed, reason = logic.judge(logic.zero_ppm_case(), failed(2))
    assert not passed and "CDR time-out" in reason
    passed, reason = logic.judge(logic.zero_ppm_case(), failed(5))
    assert not passed and "cause 5 (closed eye)" in reason


def test_closed_eye_case_that_moved_its_taps_or_locked_fails():
    case = logic.Case("probe", "failed", 5)
    assert case.expectation == "failed, cause 5 (closed eye)"
    assert not logic.judge(case, failed(5, taps_frozen=False))[0]
    assert not logic.judge(case, {**good(), "cause": 5})[0]


def test_wrap_case_needs_a_crossing():
    case = logic.wrap_case(300e-12)
    assert not logic.judge(case, good())[0]
    assert logic.judge(case, {**good(), "wrap_crossings": 5})[0]


@pytest.mark.parametrize("expected, actual", [(1, 1), (3, 3), (4, 4), (5, 5)])
def test_failing_case_with_the_right_cause_passes(expected, actual):
    case = logic.Case("probe", "failed", expected)
    passed, reason = logic.judge(case, failed(actual))
    assert passed, reason


@pytest.mark.parametrize("expected, actual", [(1, 4), (4, 1), (3, 2), (5, 3), (3, 5)])
def test_failing_case_with_a_wrong_cause_fails(expected, actual):
    case = logic.Case("probe", "failed", expected)
    passed, reason = logic.judge(case, failed(actual))
    assert not passed
    assert f"cause {actual}" in reason and f"not {expected}" in reason


def test_failing_case_that_locked_or_moved_its_taps_fails():
    case = logic.Case("probe", "failed", 1)
    assert not logic.judge(case, good())[0]
    assert not logic.judge(case, failed(1, taps_frozen=False))[0]
    assert not logic.judge(case, failed(1, failed=False))[0]


def test_summary_states_both_ends():
    case = logic.Case("probe", "failed", 1)
    result = logic.summary(case, failed(4))
    assert result["expected"] == "failed, cause 1 (no signal)"
    assert result["actual"] == "failed, cause 4 (tap at a rail)"
    assert result["passed"] is False


# control lines

@pytest.mark.parametrize("code", range(64))
def test_interpolator_lines_decode_to_their_code(code):
    therm, quad = picode.lines(code)
    assert logic.interpolator_code(sum(bit << index for index, bit in enumerate(therm)),
                                   sum(bit << index for index, bit in enumerate(quad))) == code


@pytest.mark.parametrize("therm, quad", [(0b101, 0b0001), (0xFFFF, 0b0001), (0x0000, 0b0010), (0x0003, 0b0011),
                                         (0x0003, 0b0000)])
def test_interpolator_lines_that_no_code_makes(therm, quad):
    assert logic.interpolator_code(therm, quad) is None


@pytest.mark.parametrize("lines, code", [(0b01100, 12), (0b11111, -15), (0b10001, -1), (0b00000, 0), (0b10000, None)])
def test_tap_lines_are_sign_magnitude(lines, code):
    assert logic.tap_code(lines) == code


def test_dither_leaves_out_the_ramp_of_a_clock_offset():
    ramp = [(60 + index // 10) % 64 for index in range(256)]
    assert logic.circular_range(ramp) == 25
    assert logic.dither(ramp) < 1.1
    wobble = [(62 + index // 10 + (2 if index % 4 == 0 else 0)) % 64 for index in range(256)]
    assert 2.5 < logic.dither(wobble) < 3.5


def test_code_range_takes_the_short_way_round():
    assert logic.circular_range([62, 63, 0, 1, 0, 63]) == 3
    assert logic.circular_range([10, 11, 9]) == 2
    assert logic.circular_mode([63, 0, 0, 63, 63]) == 63


def test_circular_mean_of_a_dither_about_a_code():
    phases = 9 * 1024 + 300 + 700 * np.sin(np.arange(2048) * 0.7)
    assert logic.circular_mean(phases, logic.PHASE_SPAN) == pytest.approx(9 * 1024 + 300, abs=5)


@pytest.mark.parametrize("middle", [0.0, 30.0, 65500.0])
def test_circular_mean_takes_the_short_way_round_the_wrap(middle):
    phases = np.mod(middle + np.tile([-1500.0, -400.0, 400.0, 1500.0], 100), logic.PHASE_SPAN)
    mean = logic.circular_mean(phases, logic.PHASE_SPAN)
    assert min(abs(mean - middle), logic.PHASE_SPAN - abs(mean - middle)) < 1


@pytest.mark.parametrize("phases", [[], [100.0, np.nan], [100.0, -1.0], [100.0, 65536.0],
                                    np.linspace(0, 65535, 640)])
def test_circular_mean_fails_on_garbled_or_spread_phases(phases):
    with pytest.raises(logic.BenchError):
        logic.circular_mean(phases, logic.PHASE_SPAN)


@pytest.mark.parametrize("mean, code", [(9.03, 9), (8.97, 8), (63.6, 63), (0.2, 0)])
def test_mean_phase_code_is_the_code_whose_span_holds_the_mean(mean, code):
    phases = np.mod(mean * 1024 + np.tile([-900.0, 900.0], 64), logic.PHASE_SPAN)
    assert logic.mean_phase_code(phases)[1] == code


# trace

def outputs(taps=(12, 0, 0, 0), code=10, locked=0, failed=0, cause=0, edge=None, trims=TRIMS, gains=GAINS):
    lines = {f"tap{tap}": (0x10 | -value) if value < 0 else value for tap, value in enumerate(taps)}
    data = picode.lines(code)
    edges = picode.lines((code + 16) % 64 if edge is None else edge)
    pack = lambda bits: sum(bit << index for index, bit in enumerate(bits))  # noqa: E731
    return {**lines, "pid_therm": pack(data[0]), "pid_quad": pack(data[1]), "pie_therm": pack(edges[0]),
            "pie_quad": pack(edges[1]), "mod": 14, "trim1": trims[0], "trim2": trims[1], "trim3": trims[2],
            "gain1": gains[0], "gain2": gains[1], "gain3": gains[2], "locked": locked, "failed": failed,
            "cause": cause, "reg_rdata": 0}


def test_trace_finds_the_lock_and_the_codes():
    trace = logic.Trace(300, TRIMS, GAINS)
    for index in range(300):
        state = trace.record(index, outputs(taps=(9, -3, 2, -1), code=(62 + index % 3) % 64,
                                            locked=int(index >= 40)), status=0x0220)
    assert state == {"taps": (9, -3, 2, -1), "data_code": (62 + 299 % 3) % 64, "mod": 14}
    facts = trace.facts({"PRBS_ERRORS": 0})
    assert facts["lock_word"] == 40 and facts["locked"] and not facts["lock_lost"]
    assert facts["taps"] == [9, -3, 2, -1]
    assert facts["code_pp"] == 2 and facts["wrap_crossings"] > 0
    assert trace.arrays()["state"][-1] == 2


def test_trace_takes_the_mean_phase_over_its_last_words():
    trace = logic.Trace(3000, TRIMS, GAINS)
    for index in range(3000):
        # a far phase ahead of the window, which must not move the mean
        phase = 40 * 1024 if index < 3000 - logic.MEAN_WORDS else (63 * 1024 + 900 + 400 * (-1) ** index) % 65536
        trace.record(index, outputs(locked=int(index >= 2500)), status=0x0220, phase=phase)
    facts = trace.facts({"PRBS_ERRORS": 0})
    assert facts["phase_code"] == 63 and facts["phase_words"] == logic.MEAN_WORDS
    assert facts["mean_phase"] == pytest.approx(63 * 1024 + 900, abs=1)
    assert trace.arrays()["phase"][-1] == (63 * 1024 + 500)


def test_trace_without_lock_or_with_an_unread_phase_has_no_mean():
    unlocked = logic.Trace(100, TRIMS, GAINS)
    missing = logic.Trace(100, TRIMS, GAINS)
    for index in range(100):
        unlocked.record(index, outputs(), phase=5000)
        missing.record(index, outputs(locked=1), phase=None if index == 90 else 5000)
    assert unlocked.facts({})["phase_code"] is None
    assert missing.facts({})["mean_phase"] is None and missing.facts({})["phase_words"] == 100


@pytest.mark.parametrize("status, state", [(0x0520, 5), (0x0320, 3), (0x0420, 4)])
def test_trace_reads_the_state_from_status(status, state):
    trace = logic.Trace(4, TRIMS, GAINS)
    trace.record(0, outputs(), status=status)
    assert trace.arrays()["state"][0] == state and trace.arrays()["cdr_locked"][0] == 1


def test_trace_sees_taps_move_after_a_failure():
    trace = logic.Trace(20, TRIMS, GAINS)
    for index in range(20):
        trace.record(index, outputs(taps=(12 - (index > 15), 0, 0, 0), failed=int(index >= 10), cause=1))
    facts = trace.facts({})
    assert facts["fail_word"] == 10 and facts["cause"] == 1
    assert not facts["taps_frozen"]


def test_trace_counts_a_stray_edge_code_and_wrong_trims():
    trace = logic.Trace(4, TRIMS, GAINS)
    trace.record(0, outputs(edge=30))
    trace.record(1, outputs(trims=[3, 4, 3]))
    facts = trace.facts({})
    assert facts["edge_mismatches"] == 1 and facts["wrong_trims"] == 1 and facts["wrong_gains"] == 0


@pytest.mark.parametrize("gains", [[30, 6, 21], [6, 21, 30], [21, 6, 31], [15, 15, 15]])
def test_trace_counts_wrong_gains_apart_from_the_trims(gains):
    trace = logic.Trace(4, TRIMS, GAINS)
    trace.record(0, outputs())
    trace.record(1, outputs(gains=gains))
    facts = trace.facts({})
    assert facts["wrong_gains"] == 1 and facts["wrong_trims"] == 0


def test_trace_checks_the_trims_and_gains_only_once_they_are_written():
    trace = logic.Trace(6, [0, 0, 0], [30, 6, 21])
    trace.trims_from = 3
    for index in range(6):
        written = index >= 3 and index != 5
        trace.record(index, outputs(trims=[0, 0, 0] if written else [3, 3, 3],
                                    gains=[30, 6, 21] if written else [15, 15, 15]))
    facts = trace.facts({})
    assert facts["wrong_trims"] == 1 and facts["wrong_gains"] == 1


def test_trims_never_written_count_every_word():
    trace = logic.Trace(4, TRIMS, GAINS)
    trace.trims_from = None
    for index in range(4):
        trace.record(index, outputs())
    facts = trace.facts({})
    assert facts["wrong_trims"] == 4 and facts["wrong_gains"] == 4


def test_trim_register_packs_section_one_lowest():
    assert logic.trim_register([3, 0, 7]) == 3 | 7 << 6
    assert logic.trim_register([7, 0, 3]) == 7 | 3 << 6
    assert logic.trim_register([0, 5, 0]) == 5 << 3
    for garbled in ([3, 3], [3, 3, 8], [3, -1, 3], [3, 3.0, 3], None):
        with pytest.raises(logic.BenchError):
            logic.trim_register(garbled)


def test_gain_register_packs_section_one_lowest():
    assert logic.gain_register([21, 6, 30]) == 21 | 6 << 5 | 30 << 10 == 0x78D5
    assert logic.gain_register([30, 6, 21]) == 30 | 6 << 5 | 21 << 10
    assert logic.gain_register([0, 31, 0]) == 31 << 5
    assert logic.gain_register((15, 15, 15)) == 0x3DEF
    for garbled in ([15, 15], [15, 15, 15, 15], [15, 15, 32], [15, -1, 15], [15, 15.0, 15], [15, True, 15],
                    [np.int64(15)] * 3, None, "abc"):
        with pytest.raises(logic.BenchError):
            logic.gain_register(garbled)


def test_trace_stops_on_unknown_or_impossible_outputs():
    trace = logic.Trace(4, TRIMS, GAINS)
    assert trace.record(0, {**outputs(), "tap2": None}) is None
    assert trace.facts({})["unknown_outputs"] == ["tap2"]
    trace = logic.Trace(4, TRIMS, GAINS)
    assert trace.record(0, {**outputs(), "pid_therm": 0b101}) is None
    assert trace.facts({})["bad_lines"] == 1


# cases

def test_balanced_code_falls_through_zero_across_the_wrap():
    vote = {code: float(np.sin(2 * np.pi * (code - 63.4) / 32)) * -1 for code in range(64)}
    found = logic.balanced_code(vote)
    assert any(abs(code - 63.4) < 0.1 for code in found)
    assert all(abs(code - 31.4) < 0.1 or abs(code - 63.4) < 0.1 for code in found)


def test_balanced_code_missing_fails():
    with pytest.raises(logic.BenchError):
        logic.balanced_code({code: 1.0 for code in range(64)})


def test_cases_are_named_once_and_expect_their_causes():
    cases = [*logic.ppm_cases(), logic.wrap_case(300e-12), *logic.failure_cases()]
    names = [case.name for case in cases]
    assert len(set(names)) == len(names) >= 6
    causes = {case.name: case.cause for case in cases if case.expected == "failed"}
    assert causes == {"zero_input": 1, "stuck_line": 1, "noise_alone": 5, "modulus_zero": 3, "modulus_full": 4,
                      "closed_eye": 5}
    closed = [case for case in cases if case.name == "closed_eye"][0]
    assert closed.echo == (8 * logic.UI, 0.5) and closed.stimulus["kind"] == "prbs31"
    assert logic.zero_ppm_case().stimulus["start"] == logic.LAUNCH
    assert [case.stimulus["ppm"] for case in logic.ppm_cases()] == [-100.0, 0.0, 100.0]


def smooth_blocks(first=37e-12):
    """Gaussian pulses a UI wide and ideal interpolator phases."""
    step = logic.UI / 125
    grid = step * np.arange(12 * 125)
    taps = [height * np.exp(-0.5 * ((grid - (3 + tap) * logic.UI) / (0.4 * logic.UI)) ** 2)
            for tap, height in enumerate((1.0, -0.3, 0.1, 0.0))]
    codes = np.arange(64)
    rise = np.mod(first + codes * logic.PERIOD / 64, logic.PERIOD)
    edge_rise = np.zeros(64)
    edge_rise[(codes + 16) % 64] = np.mod(rise + logic.UI / 2, logic.PERIOD)
    phases = {"data_rise": rise, "data_fall": np.mod(rise + logic.UI, logic.PERIOD),
              "edge_rise": edge_rise, "edge_fall": np.mod(edge_rise + logic.UI, logic.PERIOD)}
    return {"pulses": {"s": Pulses(step, logic.UI, np.array(taps))}, "weights": Weights.linear(4), "phases": phases}


def test_wrap_start_puts_the_balanced_code_across_the_wrap():
    blocks = smooth_blocks()
    start = logic.wrap_start(blocks)
    assert logic.LAUNCH <= start < logic.LAUNCH + logic.UI
    found = logic.balanced_code(logic.votes(blocks, logic.RESET_TAPS, range(64), start))
    assert min(min(abs(code - 63.5), abs(code - 31.5)) for code in found) < 0.7


def test_blocks_file_round_trip(tmp_path):
    taps = np.arange(4 * 300, dtype=float).reshape(4, 300) * 1e-4
    phases = {name: np.linspace(0, 120e-12, 64) + shift * 1e-12
              for shift, name in enumerate(("data_rise", "data_fall", "edge_rise", "edge_fall"))}
    blocks = {"pulses": {"s": Pulses(0.5e-12, 62.5e-12, taps)},
              "weights": Weights(np.tile(np.arange(-15, 16) / 15.0, (4, 1))), "phases": phases, "trims": [3, 0, 7],
              "gains": [21, 6, 30]}
    logic.save_blocks(blocks, tmp_path / "blocks.npz")
    pulses, weights, read_phases, trims, gains = logic.load_blocks(tmp_path / "blocks.npz")
    assert pulses.step == 0.5e-12 and np.array_equal(pulses.taps, taps)
    assert np.array_equal(weights.table, blocks["weights"].table)
    assert all(np.array_equal(read_phases[name], phases[name]) for name in phases)
    assert trims == [3, 0, 7] and gains == [21, 6, 30]
    assert logic.load_lags(tmp_path / "blocks.npz") == {"sign_lag": 0.0, "strobe_lag": 0.0}
    logic.save_blocks({**blocks, "lags": {"sign_lag": 61e-12, "strobe_lag": -2e-12}}, tmp_path / "lagged.npz")
    assert logic.load_lags(tmp_path / "lagged.npz") == {"sign_lag": 61e-12, "strobe_lag": -2e-12}
    np.savez(tmp_path / "short.npz", step=0.5e-12, ui=62.5e-12, taps=taps)
    with pytest.raises(KeyError):
        logic.load_blocks(tmp_path / "short.npz")
    without = {name: value for name, value in blocks.items() if name != "gains"}
    logic.save_blocks(without, tmp_path / "no_gains.npz")
    with pytest.raises(KeyError):
        logic.load_blocks(tmp_path / "no_gains.npz")


@pytest.mark.parametrize("changes", [{"gains": None}, {"gains": [15, 15]}, {"gains": [15, 32, 15]},
                                     {"trims": [3, 8, 3]}])
def test_cases_need_every_section_code_before_they_start(tmp_path, monkeypatch, changes):
    blocks = {"trims": [3, 3, 3], "gains": [15, 15, 15], **changes}
    blocks = {name: value for name, value in blocks.items() if value is not None}
    monkeypatch.setattr(logic, "build", lambda folder: pytest.fail("built with a garbled code"))
    with pytest.raises(logic.BenchError):
        logic.run_cases(blocks, [logic.zero_ppm_case()], tmp_path)


# harness

class Line:
    """A handle of logic_feed: what the harness wrote, and a value to read."""

    def __init__(self, value=None):
        self.value = value
        self.written = []

    def __setattr__(self, name, value):
        if name == "value" and "written" in self.__dict__:
            self.written.append(value)
        super().__setattr__(name, value)

    def __len__(self):
        return len(self.value)


WIDTH = logic_cocotb.WIDTH


def bits_of(fields):
    """logic_feed's output vector, most significant bit first, with the given fields set."""
    value, low = 0, 0
    for name, width in logic_cocotb.FIELDS:
        value |= fields.get(name, 0) << low
        low += width
    return format(value, f"0{WIDTH}b")


def test_outputs_read_each_field_at_its_place():
    assert WIDTH == 126
    outputs = logic_cocotb.Outputs(Line("0" * WIDTH))
    assert outputs.decode("1" * 16 + "0" * (WIDTH - 16))["phase"] == 0xFFFF
    assert outputs.decode("0" * (WIDTH - 1) + "1") == {**{name: 0 for name, _ in logic_cocotb.FIELDS}, "tap0": 1}
    # tap0 = 5 and tap1 = 9, then the other way round
    assert [outputs.decode("0" * (WIDTH - 10) + "0100100101")[name] for name in ("tap0", "tap1")] == [5, 9]
    assert [outputs.decode("0" * (WIDTH - 10) + "0010101001")[name] for name in ("tap0", "tap1")] == [9, 5]
    rdata = outputs.decode("0" * 16 + "1000000000000001" + "0" * (WIDTH - 32))
    assert rdata["reg_rdata"] == 0x8001 and rdata["phase"] == 0 and rdata["cause"] == 0


@pytest.mark.parametrize("gains", [(21, 6, 30), (30, 6, 21)])
def test_outputs_read_the_gain_fields_above_the_trims(gains):
    outputs = logic_cocotb.Outputs(Line("0" * WIDTH))
    # trims 2, 1, 7 in bits 73:65 and the gains in 88:74
    text = "0" * (WIDTH - 89) + "".join(format(code, "05b") for code in reversed(gains)) + "111001010" + "0" * 65
    values = outputs.decode(text)
    assert [values[f"gain{section}"] for section in (1, 2, 3)] == list(gains)
    assert [values[f"trim{section}"] for section in (1, 2, 3)] == [2, 1, 7]
    assert values["mod"] == 0 and values["locked"] == 0
    assert text == bits_of({"gain1": gains[0], "gain2": gains[1], "gain3": gains[2], "trim1": 2, "trim2": 1,
                            "trim3": 7})


def test_outputs_that_hold_x_or_z_read_as_none_field_by_field():
    outputs = logic_cocotb.Outputs(Line("0" * WIDTH))
    values = outputs.decode("0" * (WIDTH - 10) + "01X0Z00101")
    assert values["tap1"] is None and values["tap0"] == 5 and values["phase"] == 0
    assert [name for name, value in values.items() if value is None] == ["tap1"]
    assert all(value is None for value in outputs.decode("X" * WIDTH).values())


def test_outputs_of_another_width_fail():
    with pytest.raises(RuntimeError):
        logic_cocotb.Outputs(Line("0" * (WIDTH - 1)))


def test_fields_follow_the_concatenation_in_logic_feed():
    text = logic.FEED.read_text()
    width = re.search(r"logic \[(\d+):0\] outputs;", text)
    names = re.search(r"assign outputs = \{([^}]*)\};", text)
    assert width and names
    assert int(width.group(1)) + 1 == logic_cocotb.WIDTH
    order = [name.strip().split(".")[-1] for name in names.group(1).split(",")]
    assert order[::-1] == [name for name, _ in logic_cocotb.FIELDS]


def word(data=(), edges=(), hi=(0, 0), lo=(0, 0), cma_d=(0, 0), sx=((0, 0, 0, 0), (0, 0, 0, 0))):
    """A word with ones at the given data and edge bits."""
    bits = np.zeros((2, 32), dtype=np.uint8)
    bits[0, list(data)] = 1
    bits[1, list(edges)] = 1
    return Word(data=bits[0], edges=bits[1], hi=np.array(hi, dtype=np.uint8), lo=np.array(lo, dtype=np.uint8),
                sx=np.array(sx, dtype=np.uint8), cma_d=np.array(cma_d, dtype=np.uint8),
                chop=np.zeros(2, dtype=np.uint8), data_times=np.zeros(32), edge_times=np.zeros(32),
                s_data=np.zeros(32))


def test_feed_holds_data_then_edges_bit_0_lowest():
    assert logic_cocotb.pack(word(data=[0])) == 1
    assert logic_cocotb.pack(word(data=[9])) == 1 << 9
    assert logic_cocotb.pack(word(edges=[31])) == 1 << 63
    assert logic_cocotb.pack(word(data=[31], edges=[0])) == 1 << 31 | 1 << 32


def test_feed_holds_the_comparator_samples_in_order():
    first = logic_cocotb.pack(word(cma_d=(1, 0), lo=(1, 0), sx=((1, 0, 0, 0), (0, 0, 0, 0))))
    assert first == 0b01010001 << 64
    second = logic_cocotb.pack(word(hi=(0, 1), sx=((0, 0, 0, 0), (0, 0, 0, 1))))
    assert second == 0b00101000 << 72


def test_feed_holds_the_chop_bit_above_each_sample():
    chopped = word(sx=((1, 0, 0, 0), (0, 0, 0, 0)))
    chopped.chop = np.array([0, 1], dtype=np.uint8)
    assert logic_cocotb.pack(chopped) == 0b00000001 << 64 | 0b10000000 << 72
    chopped.chop = np.array([1, 0], dtype=np.uint8)
    assert logic_cocotb.pack(chopped) == 0b10000001 << 64


@pytest.mark.parametrize("chop", [np.array([1], dtype=np.uint8), np.array([0, 2], dtype=np.uint8),
                                  np.zeros((2, 4), dtype=np.uint8)])
def test_feed_refuses_garbled_chop_bits(chop):
    garbled = word()
    garbled.chop = chop
    with pytest.raises(ValueError):
        logic_cocotb.pack(garbled)


def test_feed_width_matches_logic_feed():
    text = logic.FEED.read_text()
    assert "logic [79:0] feed;" in text
    assert "{cma_chop, cma_d, cma_hi, cma_lo, cma_sx} = part[1] ? feed[79:72] : feed[71:64];" in text


class Harness:
    def __init__(self):
        self.reg_addr, self.reg_wdata, self.reg_we = Line(), Line(), Line()


def test_port_writes_a_line_only_when_it_changes():
    dut = Harness()
    port = logic_cocotb.Port(dut)
    assert (dut.reg_addr.written, dut.reg_wdata.written, dut.reg_we.written) == ([0x10], [0], [0])
    port.add("write", logic.REGISTERS["TRIM"], 0x1DB)
    port.add("read", logic.REGISTERS["CDR_TIMEOUT"], key="CDR_TIMEOUT")
    assert port.start_word(0x0220) == 0x0220
    assert (dut.reg_addr.written, dut.reg_wdata.written, dut.reg_we.written) == ([0x10, 0x01], [0, 0x1DB], [0, 1])
    assert port.start_word(0x0007) is None
    assert (dut.reg_addr.written[-1], dut.reg_wdata.written[-1], dut.reg_we.written) == (0x07, 0, [0, 1, 0])
    port.start_word(0x1234)
    port.start_word(0x0220)
    assert port.read_back == {"CDR_TIMEOUT": 0x1234}
    assert len(dut.reg_addr.written) == 4 and not port.busy


def test_simulate_runs_the_harness_with_assertion_rewriting_off(tmp_path, monkeypatch):
    import cocotb_tools.runner

    calls = []

    class Runner:
        def test(self, **options):
            calls.append(options)
            run = pathlib.Path(options["test_dir"])
            (run / "result.json").write_text((CASES / "logic_result_good.json").read_text())
            return run / "results.xml"

    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda name: Runner())
    monkeypatch.setattr(cocotb_tools.runner, "get_results", lambda path: (1, 0))
    facts = logic.simulate(logic.zero_ppm_case(), tmp_path / "blocks.npz", tmp_path)
    assert facts["taps"] == [9, -3, 3, -2]
    options = calls[0]
    assert options["hdl_toplevel"] == "logic_feed" and options["test_module"] == "benches.logic_cocotb"
    assert options["extra_env"]["COCOTB_REWRITE_ASSERTION_FILES"] == ""
    assert json.loads(pathlib.Path(options["extra_env"]["LOGIC_CASE"]).read_text())["name"] == "prbs_0ppm"
    monkeypatch.setattr(cocotb_tools.runner, "get_results", lambda path: (1, 1))
    with pytest.raises(logic.BenchError):
        logic.simulate(logic.zero_ppm_case(), tmp_path / "blocks.npz", tmp_path)


# code sum

def test_trace_takes_the_largest_code_sum_and_the_held_bit():
    trace = logic.Trace(6, TRIMS, GAINS)
    taps = [(12, 0, 0, 0), (15, -12, 0, 0), (9, -3, 3, -2), (15, -11, 1, 0), (9, -3, 3, -2), (9, -3, 3, -2)]
    statuses = [0x0120, 0x0220, None, 0x0260, 0x0220, None]
    for index, (codes, status) in enumerate(zip(taps, statuses)):
        trace.record(index, outputs(taps=codes), status=status)
    facts = trace.facts({})
    assert facts["code_sum_max"] == 27 and facts["sum_held"] is True
    quiet = logic.Trace(2, TRIMS, GAINS)
    quiet.record(0, outputs(taps=(-15, 0, 0, 2)), status=0x0220)
    quiet.record(1, outputs(taps=(12, 0, 0, 0)), status=0x02a0)
    assert quiet.facts({})["code_sum_max"] == 17 and quiet.facts({})["sum_held"] is False


def test_code_sum_figures_take_the_largest_and_count_the_held_cases():
    results = [{"code_sum_max": 18, "sum_held": False}, {"code_sum_max": 27, "sum_held": True},
               {"code_sum_max": 21, "sum_held": False}]
    assert logic.code_sum_figures(results) == (27, 1)
    assert logic.code_sum_figures(results[::-1]) == (27, 1)
    assert logic.code_sum_figures([{"code_sum_max": 0, "sum_held": True}] * 2) == (0, 2)


@pytest.mark.parametrize("results", [[], [{"sum_held": False}], [{"code_sum_max": None, "sum_held": False}]])
def test_code_sum_figures_fail_without_a_sum(results):
    with pytest.raises(logic.BenchError):
        logic.code_sum_figures(results)


def test_case_above_the_code_sum_limit_fails():
    assert logic.judge(logic.zero_ppm_case(), {**good(), "code_sum_max": logic.SUM_LIMIT})[0]
    passed, reason = logic.judge(logic.zero_ppm_case(), {**good(), "code_sum_max": logic.SUM_LIMIT + 1})
    assert not passed and "code sum reached 28" in reason


@pytest.mark.parametrize("changes", [{"code_sum_max": 61}, {"code_sum_max": -1}, {"code_sum_max": "18"},
                                     {"sum_held": 0}])
def test_result_with_a_garbled_code_sum_fails(tmp_path, changes):
    path = tmp_path / "result.json"
    path.write_text(json.dumps({**json.loads((CASES / "logic_result_good.json").read_text()), **changes}))
    with pytest.raises(logic.BenchError):
        logic.read_result(path)

import pathlib

import numpy as np
import pytest

from benches import logic, margin

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "margin"


def result(trace, lock_word=2, passed=True, name="case"):
    return {"name": name, "trace": str(CASES / trace), "lock_word": lock_word, "passed": passed,
            "reason": "as given"}


# locked span of a trace

def test_locked_words_start_at_lock_and_drop_the_unstepped_word():
    taps, positions = margin.locked_words(result("trace_good.npz", lock_word=2))
    assert taps.shape == (9, 4)
    assert taps[0].tolist() == [9, -3, 3, -2]
    assert positions.shape == (2, 9)
    assert positions[0, 0] == pytest.approx(32e-12)
    assert positions[1, 0] == pytest.approx(31e-12)


@pytest.mark.parametrize("trace", ["trace_gap.npz", "trace_no_positions.npz", "trace_one_column.npz",
                                   "trace_garbled.npz", "trace_missing.npz"])
def test_bad_traces_fail(trace):
    with pytest.raises((logic.BenchError, margin.MarginError)):
        margin.locked_words(result(trace))


def test_lock_outside_the_trace_fails():
    with pytest.raises(logic.BenchError):
        margin.locked_words(result("trace_good.npz", lock_word=40))


def test_case_that_never_locked_has_no_margin():
    with pytest.raises(margin.MarginError):
        margin.locked_words(result("trace_good.npz", lock_word=None))


# worst of the cases

def test_worst_takes_the_smallest_margin_in_either_order():
    first, second = {"name": "a", "margin_ui": 0.31}, {"name": "b", "margin_ui": 0.27}
    assert margin.worst([first, second])["name"] == "b"
    assert margin.worst([second, first])["name"] == "b"
    with pytest.raises(margin.MarginError):
        margin.worst([])


# jitter tolerance search

def fake_runs(monkeypatch, limit, locks=True):
    """Cases pass up to limit UIpp; above it the bathtub closes."""
    ran = []

    def run_cases(blocks, cases, folder):
        amplitude = cases[0].stimulus["sj_uipp"]
        ran.append(amplitude)
        return [{"name": cases[0].name, "passed": locks, "reason": "fake", "amplitude": amplitude}]

    def case_margin(blocks, found, budget, span_ui=None):
        return {"margin_ui": 0.2 if found["amplitude"] <= limit + 1e-9 else 0.0}

    monkeypatch.setattr(logic, "run_cases", run_cases)
    monkeypatch.setattr(margin, "case_margin", case_margin)
    return ran


class Quiet:
    noise = 0.003
    offset = 0.015


def test_tolerance_rises_from_the_start_to_the_first_failure(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, 0.4)
    passed, records = margin.sj_tolerance({}, Quiet, tmp_path, (0.6, 0.2, 0.4, 0.1, 0.3))
    assert passed == pytest.approx(0.4)
    assert ran == [0.3, 0.4, 0.6]
    assert [record["passed"] for record in records] == [True, True, False]


def test_tolerance_falls_from_the_start_to_the_first_pass(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, 0.1)
    passed, records = margin.sj_tolerance({}, Quiet, tmp_path, (0.3, 0.1, 0.2, 0.4))
    assert passed == pytest.approx(0.1)
    assert ran == [0.3, 0.2, 0.1]
    assert [record["passed"] for record in records] == [False, False, True]


def test_tolerance_at_the_top_of_the_list(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, 1.0)
    passed, _ = margin.sj_tolerance({}, Quiet, tmp_path, (0.1, 0.3, 0.5))
    assert passed == pytest.approx(0.5)
    assert ran == [0.3, 0.5]


def test_tolerance_is_zero_when_every_amplitude_fails(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, 0.4, locks=False)
    passed, records = margin.sj_tolerance({}, Quiet, tmp_path, (0.1, 0.2, 0.3))
    assert passed == 0.0
    assert ran == [0.3, 0.2, 0.1] and len(records) == 3


def test_tolerance_start_outside_the_list_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 0.4)
    with pytest.raises(margin.MarginError):
        margin.sj_tolerance({}, Quiet, tmp_path, (0.1, 0.2))


def test_sj_case_carries_amplitude_frequency_and_budget():
    case = margin.sj_case(0.3, 0.004, 0.012)
    assert case.name == "sj_0300m"
    assert case.stimulus["sj_uipp"] == 0.3
    assert case.stimulus["sj_hz"] == 10e6
    assert (case.stimulus["noise"], case.stimulus["offset"]) == (0.004, 0.012)
    assert np.isclose(margin.WORD_NS, 2.0)


# comparator lags and the assumed offset

def measured_trips(monkeypatch, hi=(0.0, 0.0, 0.0), lo=(0.0, 0.0, 0.0)):
    from benches import cmp
    found = {}
    for kind, errors in (("hi", hi), ("lo", lo)):
        for code, error in zip(cmp.TRIP_CODES, errors):
            for history, extra in (("low", 0.0), ("high", 0.001 if error >= 0 else -0.001)):
                found[(kind, code, history)] = cmp.modulus_level(code) + error - extra
    monkeypatch.setattr(cmp, "lane_commons", lambda vdd: {})
    asked = []
    monkeypatch.setattr(cmp, "trip_points", lambda vdd, commons, taps=range(4), steps=cmp.TRIP_STEPS:
                        asked.append(steps) or found)
    return asked


def test_sign_lag_is_the_isolated_path_less_the_path_to_s(monkeypatch):
    from benches import cmp
    measured_trips(monkeypatch)
    monkeypatch.setattr(cmp, "latencies", lambda vdd: [(14e-12, 20e-12), (20e-12, 24e-12)])
    assert margin.comparator_lags(0.7)["sign_lag"] == pytest.approx(5e-12)
    monkeypatch.setattr(cmp, "latencies", lambda vdd: [(20e-12, 14e-12), (24e-12, 20e-12)])
    assert margin.comparator_lags(0.7)["sign_lag"] == pytest.approx(-5e-12)


def test_trip_errors_reach_the_model_with_their_codes(monkeypatch):
    from benches import cmp
    asked = measured_trips(monkeypatch, hi=(0.004, 0.008, 0.012), lo=(-0.002, 0.003, 0.006))
    monkeypatch.setattr(cmp, "latencies", lambda vdd: [(14e-12, 20e-12), (20e-12, 24e-12)])
    lags = margin.comparator_lags(0.7)
    assert asked == [margin.MODEL_TRIP_STEPS] and margin.MODEL_TRIP_STEPS < cmp.TRIP_STEPS
    assert lags["trip_codes"] == [8, 14, 20]
    assert lags["hi_error"] == pytest.approx([0.004, 0.008, 0.012])
    assert lags["lo_error"] == pytest.approx([-0.002, 0.003, 0.006])


def test_trip_errors_survive_the_blocks_file(tmp_path):
    from benches import logic
    from model.pulse import Pulses, Weights
    phases = {name: np.linspace(0, 120e-12, 64) + shift * 1e-12
              for shift, name in enumerate(("data_rise", "data_fall", "edge_rise", "edge_fall"))}
    blocks = {"pulses": {"s": Pulses(0.5e-12, 62.5e-12, np.zeros((4, 300)))},
              "weights": Weights(np.tile(np.arange(-15, 16) / 15.0, (4, 1))), "phases": phases, "trims": [3, 0, 7],
              "lags": {"sign_lag": 61e-12, "strobe_lag": 0.0, "trip_codes": [8, 14, 20],
                       "hi_error": [0.004, 0.008, 0.012], "lo_error": [-0.002, 0.003, 0.006]}}
    logic.save_blocks(blocks, tmp_path / "blocks.npz")
    lags = logic.load_lags(tmp_path / "blocks.npz")
    assert lags["trip_codes"] == (8.0, 14.0, 20.0)
    assert lags["hi_error"] == pytest.approx((0.004, 0.008, 0.012))
    assert lags["lo_error"] == pytest.approx((-0.002, 0.003, 0.006))
    assert lags["sign_lag"] == pytest.approx(61e-12)


def test_latency_run_with_one_step_fails(monkeypatch):
    from benches import cmp
    monkeypatch.setattr(cmp, "latencies", lambda vdd: [(14e-12, 20e-12)])
    with pytest.raises(margin.MarginError):
        margin.comparator_lags(0.7)


def test_assumed_offset_is_three_sigma_of_both_in_quadrature():
    assert margin.assumed_offset({"data_path": 3e-3, "slicer": 4e-3}) == pytest.approx(15e-3)
    assert margin.assumed_offset({"data_path": 4e-3, "slicer": 3e-3}) == pytest.approx(15e-3)
    with pytest.raises(KeyError):
        margin.assumed_offset({"slicer": 4e-3})

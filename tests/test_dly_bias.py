import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import dly_bias  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_figures_read_current_and_settling():
    found = dly_bias.figures((CASES / "dly_bias_settled.log").read_text())
    assert found["tail_ua"] == pytest.approx(201.2)
    assert found["settle_ns"] == pytest.approx(340.0)
    assert found["overshoot_pct"] == pytest.approx(100 * (2.015 / 2.012 - 1))


def test_a_core_that_stays_off_fails():
    with pytest.raises(dly_bias.PowerupError, match="did not start"):
        dly_bias.figures((CASES / "dly_bias_off.log").read_text())


def test_an_overshoot_is_reported():
    found = dly_bias.figures((CASES / "dly_bias_overshoot.log").read_text())
    assert found["overshoot_pct"] == pytest.approx(20.0)
    assert found["settle_ns"] == pytest.approx(600.0)


def test_a_peak_below_the_settled_current_fails():
    text = (CASES / "dly_bias_settled.log").read_text().replace("2.015000e-04", "1.500000e-04")
    with pytest.raises(dly_bias.PowerupError, match="peak"):
        dly_bias.figures(text)


@pytest.mark.parametrize("drop", ["tail_current", "tail_peak", "settle_time"])
def test_a_missing_measure_fails(drop):
    text = "\n".join(line for line in (CASES / "dly_bias_settled.log").read_text().splitlines()
                     if not line.startswith(drop))
    with pytest.raises(dly_bias.PowerupError, match=drop):
        dly_bias.figures(text)


def test_a_garbled_log_fails():
    with pytest.raises(dly_bias.PowerupError):
        dly_bias.figures("tail_current = nan\nsettle_time = 1e-7\n")


def test_settling_at_the_end_of_the_run_fails():
    text = (CASES / "dly_bias_settled.log").read_text().replace("3.400000e-07", "1.950000e-06")
    with pytest.raises(dly_bias.PowerupError, match="outside"):
        dly_bias.figures(text)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_takes_the_slowest_and_both_current_ends(order):
    values = {"cold": {"tail_ua": 180.0, "settle_ns": 520.0, "overshoot_pct": 1.0},
              "hot": {"tail_ua": 240.0, "settle_ns": 260.0, "overshoot_pct": 4.0}}
    found = dly_bias.worst({label: values[label] for label in order})
    assert found == {"settle_max_ns": 520.0, "overshoot_max_pct": 4.0, "tail_min_ua": 180.0, "tail_max_ua": 240.0}


def test_worst_of_nothing_fails():
    with pytest.raises(dly_bias.PowerupError):
        dly_bias.worst({})


def test_deck_ramps_the_supply_and_starts_from_zero(signoff_files):
    text = dly_bias.deck(110)
    assert ".temp 110" in text
    assert "pwl(0 0 1e-07 {vdd})" in text
    assert " uic" in text
    assert "xcore vtail vdd 0 dly_bias" in text

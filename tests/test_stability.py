import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ffe, stability  # noqa: E402

FREQUENCY = np.union1d(np.logspace(7, 11, 161), [100e6])
TIME = np.arange(0, 3e-9, 1e-12)
START = 0.5e-9


def second_order(quality, natural=10e9, gain=3.0):
    s = 1j * FREQUENCY / natural
    return gain / (1 + s / quality + s * s)


def step(zeta=None, tau=50e-12, natural=2 * math.pi * 5e9, low=-0.1, high=0.1):
    """A first-order step (zeta None) or an underdamped second-order one, from low to high at START."""
    t = np.clip(TIME - START, 0, None)
    if zeta is None:
        unit = 1 - np.exp(-t / tau)
    else:
        damped = natural * math.sqrt(1 - zeta ** 2)
        unit = 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    return low + (high - low) * unit


# peaking

def test_peaking_of_a_resonance():
    # a second-order low-pass of Q 2 peaks at Q / sqrt(1 - 1/(4 Q^2))
    expected = 20 * math.log10(2 / math.sqrt(1 - 1 / 16))
    assert stability.peaking_db(FREQUENCY, second_order(2)) == pytest.approx(expected, abs=0.02)


def test_peaking_of_a_falling_response_is_zero():
    assert stability.peaking_db(FREQUENCY, 3 / (1 + 1j * FREQUENCY / 10e9)) == 0
    assert stability.peaking_db(FREQUENCY, second_order(0.5)) == 0


def test_peaking_catches_a_factor_of_two():
    doubled = second_order(2) * np.where(FREQUENCY > 5e9, 2, 1)
    assert stability.peaking_db(FREQUENCY, doubled) - stability.peaking_db(FREQUENCY, second_order(2)) == \
        pytest.approx(20 * math.log10(2), abs=0.05)


def test_peaking_ignores_the_sign_of_the_gain():
    assert stability.peaking_db(FREQUENCY, -second_order(2)) == pytest.approx(
        stability.peaking_db(FREQUENCY, second_order(2)))


@pytest.mark.parametrize("frequency, response", [
    ([], []),
    (FREQUENCY, np.ones(FREQUENCY.size - 1)),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size)),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1.0)),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
    (FREQUENCY[FREQUENCY > 1e9], np.ones(np.count_nonzero(FREQUENCY > 1e9))),
])
def test_peaking_rejects_missing_or_garbled_input(frequency, response):
    with pytest.raises(ffe.BenchError):
        stability.peaking_db(frequency, response)


# step response

def test_overshoot_of_a_damped_step():
    # zeta 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 16.3%
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert stability.overshoot_pct(TIME, step(zeta=0.5), START) == pytest.approx(expected, abs=0.1)


def test_overshoot_of_a_first_order_step_is_zero():
    assert stability.overshoot_pct(TIME, step(), START) == pytest.approx(0, abs=1e-6)


def test_overshoot_of_a_falling_step_counts_its_undershoot():
    rising = stability.overshoot_pct(TIME, step(zeta=0.3), START)
    falling = stability.overshoot_pct(TIME, step(zeta=0.3, low=0.1, high=-0.1), START)
    assert rising > 30
    assert falling == pytest.approx(rising, rel=1e-9)


def test_overshoot_is_in_percent_of_the_step_not_of_the_level():
    small = stability.overshoot_pct(TIME, step(zeta=0.5, low=0.0, high=0.1), START)
    shifted = stability.overshoot_pct(TIME, step(zeta=0.5, low=0.5, high=0.6), START)
    assert shifted == pytest.approx(small, rel=1e-9)


def test_rise_time_of_a_first_order_step():
    # 10 to 90% of one pole is tau ln 9
    assert stability.rise_time(TIME, step(tau=50e-12), START) == pytest.approx(50e-12 * math.log(9), rel=0.01)
    assert stability.rise_time(TIME, step(tau=100e-12), START) == pytest.approx(100e-12 * math.log(9), rel=0.01)


def test_rise_time_of_a_falling_step():
    assert stability.rise_time(TIME, step(tau=50e-12, low=0.1, high=-0.1), START) == pytest.approx(
        50e-12 * math.log(9), rel=0.01)


@pytest.mark.parametrize("time, value", [
    (TIME, np.full(TIME.size, 0.1)),
    (TIME, step()[:-1]),
    (TIME[::-1], step()),
    (TIME, np.where(TIME > 1e-9, np.nan, step())),
    (TIME[TIME > START], step()[TIME > START]),
    ([], []),
])
def test_step_measurements_reject_missing_or_garbled_input(time, value):
    with pytest.raises(ffe.BenchError):
        stability.overshoot_pct(time, value, START)
    with pytest.raises(ffe.BenchError):
        stability.rise_time(time, value, START)


# sweeps up and down

UP = np.linspace(-0.1, 0.1, 201)
DOWN = UP[::-1]


def latch(inputs, width, state):
    """A comparator that flips at +width/2 going up and -width/2 going down, 0.2 V either way."""
    out = []
    for value in inputs:
        if value > width / 2:
            state = 1
        elif value < -width / 2:
            state = -1
        out.append(0.2 * state)
    return np.array(out)


def test_hysteresis_of_a_sound_stage_is_zero():
    assert stability.hysteresis((UP, np.tanh(UP / 0.05)), (DOWN, np.tanh(DOWN / 0.05))) == pytest.approx(0, abs=1e-12)


def test_hysteresis_reads_a_latch_at_its_full_swing():
    up = (UP, latch(UP, 0.02, -1))
    down = (DOWN, latch(DOWN, 0.02, 1))
    assert stability.hysteresis(up, down) == pytest.approx(0.4, abs=1e-9)


def test_hysteresis_reads_the_gap_between_shifted_curves():
    # a stage that lags by 10 mV of input either way with a gain of 2 leaves 40 mV between the sweeps
    up = (UP, 2 * (UP - 0.01))
    down = (DOWN, 2 * (DOWN + 0.01))
    assert stability.hysteresis(up, down) == pytest.approx(0.04, abs=1e-9)
    up_half = (UP, 2 * (UP - 0.005))
    assert stability.hysteresis(up_half, (DOWN, 2 * (DOWN + 0.005))) == pytest.approx(0.02, abs=1e-9)


def test_hysteresis_reads_the_same_in_either_order():
    up = (UP, 2 * (UP - 0.01))
    down = (DOWN, 2 * (DOWN + 0.003))
    assert stability.hysteresis(down, up) == pytest.approx(stability.hysteresis(up, down), abs=1e-12)
    assert stability.hysteresis(down, up) == pytest.approx(0.026, abs=1e-9)


def test_hysteresis_on_different_grids_compares_the_same_inputs():
    coarse = np.linspace(0.1, -0.1, 41)
    assert stability.hysteresis((UP, 3 * UP), (coarse, 3 * coarse)) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, second", [
    ((UP, UP), (UP, UP)),
    ((UP, UP), (DOWN, DOWN[:-1])),
    ((UP, UP), (DOWN, np.where(DOWN > 0, np.nan, DOWN))),
    ((UP, UP), (np.r_[DOWN[:50], DOWN[60:50:-1]], np.zeros(60))),
    ((UP[UP > 0.05], UP[UP > 0.05]), (DOWN[DOWN < 0], DOWN[DOWN < 0])),
    (([], []), (DOWN, DOWN)),
])
def test_hysteresis_rejects_missing_or_garbled_sweeps(first, second):
    with pytest.raises(ffe.BenchError):
        stability.hysteresis(first, second)


def test_against_input_counts_each_step_back():
    bent = 2 * UP
    bent[100] = bent[98]
    bent[150] = bent[148]
    assert stability.against_input(UP, 2 * UP) == 0
    assert stability.against_input(UP, bent) == 2
    # the same curve swept down, and an inverting stage
    assert stability.against_input(DOWN, bent[::-1]) == 2
    assert stability.against_input(UP, -2 * UP, rising=False) == 0
    assert stability.against_input(UP, 2 * UP, rising=False) == UP.size - 1


def test_against_input_leaves_a_flat_top_within_the_tolerance():
    flat = np.clip(2 * UP, -0.1, 0.1)
    flat[-1] -= stability.TOLERANCE / 2
    assert stability.against_input(UP, flat) == 0
    flat[-1] -= stability.TOLERANCE
    assert stability.against_input(UP, flat) == 1


@pytest.mark.parametrize("inputs, outputs", [([], []), (UP, UP[:-1]), (UP, np.where(UP > 0, np.inf, UP)),
                                             (np.r_[UP, UP], np.r_[UP, UP])])
def test_against_input_rejects_missing_or_garbled_sweeps(inputs, outputs):
    with pytest.raises(ffe.BenchError):
        stability.against_input(inputs, outputs)


# deck and files

def test_deck_sweeps_both_ways_and_steps_stiffly(signoff_files):
    (signoff_files / "cells.spice").write_text(".subckt gain\nNat aux vbn vss vss nmos_lvt l=20n nfin=32\n.ends\n")
    text = stability.deck(0.7, signoff_files)
    assert "dc vdiff -0.12 0.12 0.001" in text and "dc vdiff 0.12 -0.12 -0.001" in text
    for label, _ in stability.RUNS:
        for part in ("ac", "step", "up", "down"):
            assert f"wrdata {label}_{part}.txt" in text
    stiff = text.index("alter rx0p = 1\n")
    back = text.index(f"alter rx0p = {ffe.SOURCE_OHMS}\n")
    assert text.index("ac ") < stiff < text.index("tran ") < back < text.index("dc vdiff")
    # the strongest code first, with tap 1's sign bit high, then tap 0 alone
    first, second = text.split("wrdata strongest_down.txt")
    assert "alter vtap1_4 dc = 0.7" in first and "alter vtap1_4 dc = 0\n" in second


def test_cells_open_loop_moves_the_loop_tail_once(signoff_files, monkeypatch):
    cells = signoff_files / "cells.spice"
    cells.write_text(".subckt gain\nNat aux vbn vss vss nmos_lvt l=20n nfin=32\n.ends\n")
    include = stability.cells_open_loop(signoff_files)
    opened = pathlib.Path(include.split()[1]).read_text()
    assert "Nat aux vss vss vss nmos_lvt" in opened
    cells.write_text("* no gain stage\n")
    with pytest.raises(ffe.BenchError):
        stability.cells_open_loop(signoff_files)


def test_read_sweep_fails_on_a_missing_or_garbled_file(tmp_path):
    good = tmp_path / "up.txt"
    good.write_text("".join(f"{x:.4f} {2 * x:.6e}\n" for x in UP[:5]))
    inputs, outputs = stability.read_sweep(good)
    assert outputs == pytest.approx(2 * inputs)
    with pytest.raises(ffe.BenchError):
        stability.read_sweep(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("-0.1 0.2\n-0.09 oops\n")
    with pytest.raises(ffe.BenchError):
        stability.read_sweep(garbled)

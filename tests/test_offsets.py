import numpy as np
import pytest

from benches import lane, logic
from model import link


def flat(gain, count=400):
    frequency = np.linspace(100e6, 2e9, count)
    to_x = 0.3 * np.exp(-1j * frequency / 1e9)
    return frequency, gain * to_x, to_x


@pytest.mark.parametrize("gain", [0.8, 2.5])
def test_tap_gain_reads_a_known_ratio(gain):
    assert lane.tap_gain(*flat(gain)) == pytest.approx(gain, rel=1e-9)


def test_tap_gain_is_the_ratio_of_s_over_x_not_x_over_s():
    frequency, to_s, to_x = flat(2.0)
    assert lane.tap_gain(frequency, to_x, to_s) == pytest.approx(0.5)


def test_tap_gain_reads_only_its_band():
    frequency, to_s, to_x = flat(2.0)
    to_s = np.where(frequency > 1.2e9, 10 * to_s, to_s)
    assert lane.tap_gain(frequency, to_s, to_x) == pytest.approx(2.0)


@pytest.mark.parametrize("garble", ["short", "nan", "zero", "shape"])
def test_tap_gain_refuses_garbled_responses(garble):
    frequency, to_s, to_x = flat(2.0)
    if garble == "short":
        frequency, to_s, to_x = frequency[:12], to_s[:12], to_x[:12]
    elif garble == "nan":
        to_s[50] = np.nan
    elif garble == "zero":
        to_s[:] = 0
    else:
        to_x = to_x[:-1]
    with pytest.raises(lane.BenchError):
        lane.tap_gain(frequency, to_s, to_x)


def blocks(gains=(2.0, 1.0, 0.5, 0.25)):
    return {"facts": {"tap_gains": list(gains)}}


def test_offsets_in_sigmas_become_volts_at_s():
    found = logic.comparators([2.0, 1.0, 0.5, 0.25], (3.0, -1.5), (3.0, 0.0, -3.0, 0.0), (0.0, 3.0, 0.0, -3.0), 1)
    assert found["hi"] == pytest.approx(logic.MODULUS_3SIGMA)
    assert found["lo"] == pytest.approx(-logic.MODULUS_3SIGMA / 2)
    assert found["sign"] == pytest.approx([2 * logic.TAP_SIGN_3SIGMA, 0.0, -0.5 * logic.TAP_SIGN_3SIGMA, 0.0])
    assert found["fixed"] == pytest.approx([0.0, logic.TAP_DC_3SIGMA, 0.0, -0.25 * logic.TAP_DC_3SIGMA])
    assert found["chop"] == 1
    link.Comparators(**found)


def test_dies_repeat_and_differ():
    first, again, other = logic.die_draws(3), logic.die_draws(3), logic.die_draws(4)
    assert first == again
    assert first["modulus"] != other["modulus"] and first["chop"] != other["chop"]
    assert len(first["sign"]) == len(first["fixed"]) == 4


def test_die_cases_cover_the_dies_and_both_worst_directions():
    cases = logic.die_cases(blocks())
    assert [case.name for case in cases] == [f"die_{die}" for die in range(1, 9)] + ["die_worst_plus", "die_worst_minus"]
    assert all(case.expected == "locked" for case in cases)
    plus, minus = cases[-2].comparators, cases[-1].comparators
    # the pair's median moves down: hi fires lower, lo fires higher
    assert plus["hi"] == pytest.approx(-logic.MODULUS_3SIGMA) and plus["lo"] == pytest.approx(logic.MODULUS_3SIGMA)
    assert all(value > 0 for value in plus["sign"] + plus["fixed"])
    assert all(value < 0 for value in minus["sign"] + minus["fixed"])
    assert len({tuple(case.comparators["sign"]) for case in cases}) == len(cases)


def test_modulus_cases_move_the_pair_together_and_alone():
    cases = {case.name: case.comparators for case in logic.modulus_cases(blocks())}
    three = logic.MODULUS_3SIGMA
    assert (cases["modulus_common_plus"]["hi"], cases["modulus_common_plus"]["lo"]) == pytest.approx((three, three))
    assert (cases["modulus_common_minus"]["hi"], cases["modulus_common_minus"]["lo"]) == pytest.approx((-three, -three))
    assert (cases["modulus_hi_plus"]["hi"], cases["modulus_hi_plus"]["lo"]) == pytest.approx((three, 0.0))
    assert (cases["modulus_lo_minus"]["hi"], cases["modulus_lo_minus"]["lo"]) == pytest.approx((0.0, -three))
    assert all(value == 0 for offsets in cases.values() for value in offsets["sign"] + offsets["fixed"])


@pytest.mark.parametrize("gains", [None, [1.0, 1.0, 1.0], [1.0, 1.0, -1.0, 1.0], [1.0, float("nan"), 1.0, 1.0],
                                   "garbled"])
def test_missing_or_garbled_tap_gains_fail(gains):
    with pytest.raises(logic.BenchError):
        logic.die_cases({"facts": {} if gains is None else {"tap_gains": gains}})


# a reflection the taps can't reach

def test_echo_adds_a_delayed_copy():
    from model.pulse import Pulses
    pulse = np.zeros((2, 600))
    pulse[0, 10:72] = 1.0
    pulse[1, 20:40] = -2.0
    echoed = Pulses(1e-12, 62.5e-12, pulse).with_echo(500e-12, 0.5)
    assert echoed.taps[0, 10:72] == pytest.approx(1.0)
    assert echoed.taps[0, 510:572] == pytest.approx(0.5)
    assert echoed.taps[0, 572:] == pytest.approx(0.0)
    assert echoed.taps[1, 520:540] == pytest.approx(-1.0)
    assert echoed.taps[:, 72:500] == pytest.approx(0.0)


@pytest.mark.parametrize("delay, ratio", [(0.0, 0.5), (1e-6, 0.5), (5e-10, 1.0), (5e-10, float("nan")),
                                          (True, 0.5)])
def test_echo_refuses_bad_settings(delay, ratio):
    from model.pulse import Pulses
    with pytest.raises(ValueError):
        Pulses(1e-12, 62.5e-12, np.ones(600)).with_echo(delay, ratio)


def test_die_report_takes_the_least_eye_of_the_dies_that_locked(monkeypatch):
    eyes = {(9, -3, 3, -2): 0.080, (8, -2, 2, -1): 0.095}
    monkeypatch.setattr(logic, "combiner_eye", lambda blocks, taps: eyes[tuple(taps)])
    monkeypatch.setattr(logic, "LISTED_MISSES", {"die_worst_plus": {"ss": "a listed reason"}})
    offsets = logic.comparators([1.0] * 4)

    def result(name, passed, taps=(9, -3, 3, -2), comparators=offsets):
        return {"name": name, "passed": passed, "taps": list(taps), "comparators": comparators, "lock_us": 10.0,
                "reason": "why"}

    plain = [result("modulus_zero", False, comparators=None), result("die_1", True, (8, -2, 2, -1)),
             result("die_2", True), result("modulus_hi_plus", True, (8, -2, 2, -1))]
    assert logic.die_report({}, plain, "ss") == pytest.approx(0.080)
    assert logic.die_report({}, plain[::-1], "ss") == pytest.approx(0.080)
    listed = plain + [result("die_worst_plus", False)]
    assert logic.die_report({}, listed, "ss") == pytest.approx(0.080)
    assert logic.die_report({}, listed, "tt") is None
    assert logic.die_report({}, plain + [result("die_3", False)], "ss") is None
    assert logic.die_report({}, [plain[0]], "ss") is None


def test_a_listed_miss_holds_only_at_its_own_corner():
    assert logic.listed_miss("noise_alone", "ss")
    assert logic.listed_miss("noise_alone", "tt") is None
    assert logic.listed_miss("die_1", "ss") is None

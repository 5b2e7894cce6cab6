import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import cmp, lane

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEVEL = cmp.modulus_level(14)


def load(name):
    return np.loadtxt(CASES / name, ndmin=2)


def test_cases_are_what_their_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cmp_cases.py"), "--into", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("cmp_*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# modulus DAC

def test_dac_worst_error_and_its_code():
    error, code = cmp.dac_error(load("cmp_dac_levels.txt")[:, 1])
    assert error == pytest.approx(-0.003, abs=1e-6) and code == 20


def test_dac_worst_error_keeps_its_sign_in_the_other_order():
    error, code = cmp.dac_error(load("cmp_dac_levels_swapped.txt")[:, 1])
    assert error == pytest.approx(0.003, abs=1e-6) and code == 20


def test_dac_at_twice_the_step_is_far_off():
    error, code = cmp.dac_error(2 * load("cmp_dac_levels.txt")[:, 1])
    assert error == pytest.approx(0.300, abs=0.005) and code == 31


def test_dac_short_table_fails():
    with pytest.raises(cmp.BenchError):
        cmp.dac_error(load("cmp_dac_levels_short.txt")[:, 1])


def test_dac_garbled_table_fails():
    with pytest.raises(ValueError):
        load("cmp_dac_levels_garbled.txt")
    with pytest.raises(cmp.BenchError):
        cmp.dac_error(np.append(load("cmp_dac_levels.txt")[:31, 1], np.nan))


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_modulus_code_out_of_range_fails(code):
    with pytest.raises(cmp.BenchError):
        cmp.modulus_level(code)


def test_modulus_level_of_code_31_is_300_mv():
    assert cmp.modulus_level(31) == pytest.approx(0.300)
    assert cmp.modulus_level(14) == pytest.approx(0.13548, abs=1e-5)


# trip points

def test_trip_point_lies_midway_between_the_closest_levels_of_each_decision():
    levels = [0.100, 0.150, 0.125, 0.1375, 0.14375]
    decisions = [0, 1, 0, 0, 1]
    assert cmp.trip_point(levels, decisions) == pytest.approx(0.140625)
    assert cmp.trip_point(levels[::-1], decisions[::-1]) == pytest.approx(0.140625)


def test_trip_point_of_inverted_or_one_sided_decisions_fails():
    with pytest.raises(cmp.BenchError, match="decided low above"):
        cmp.trip_point([0.100, 0.150, 0.125], [1, 0, 0])
    with pytest.raises(cmp.BenchError, match="both ways"):
        cmp.trip_point([0.100, 0.150, 0.125], [0, 0, 0])


def test_trip_point_of_garbled_or_missing_runs_fails():
    with pytest.raises(cmp.BenchError):
        cmp.trip_point([0.100, np.nan, 0.125], [0, 1, 0])
    with pytest.raises(cmp.BenchError):
        cmp.trip_point([0.100, 0.150, 0.125], [0, 1])
    with pytest.raises(cmp.BenchError):
        cmp.trip_point([0.100, 0.150], [0, 2])


def test_signed_worst_keeps_the_sign_in_either_order():
    assert cmp.signed_worst([0.004, -0.009, 0.007]) == pytest.approx(-0.009)
    assert cmp.signed_worst([0.007, -0.009, 0.004][::-1]) == pytest.approx(-0.009)
    assert cmp.signed_worst([[0.002, 0.011], [-0.009, 0.0]]) == pytest.approx(0.011)
    with pytest.raises(cmp.BenchError):
        cmp.signed_worst([])
    with pytest.raises(cmp.BenchError):
        cmp.signed_worst([0.001, np.inf])


def trips(offset_low=0.0, offset_high=0.0):
    found = {}
    for kind, sign in (("hi", 1), ("lo", -1)):
        for code in cmp.TRIP_CODES:
            found[(kind, code, "low")] = cmp.modulus_level(code) + sign * offset_low * code / 14
            found[(kind, code, "high")] = cmp.modulus_level(code) + sign * offset_high * code / 14
    return found


def test_trip_errors_take_the_worse_history_at_each_code():
    errors = cmp.trip_errors(trips(0.004, -0.006))
    assert errors["hi"] == pytest.approx(np.array([-0.006 * 8 / 14, -0.006, -0.006 * 20 / 14]))
    assert errors["lo"] == pytest.approx(np.array([0.006 * 8 / 14, 0.006, 0.006 * 20 / 14]))
    swapped = cmp.trip_errors(trips(-0.006, 0.004))
    assert swapped["hi"] == pytest.approx(errors["hi"]) and swapped["lo"] == pytest.approx(errors["lo"])


def test_trip_errors_against_twice_r_are_r_off():
    found = {key: 2 * value for key, value in trips().items()}
    assert cmp.trip_errors(found)["hi"] == pytest.approx(np.array([cmp.modulus_level(code) for code in cmp.TRIP_CODES]))


def test_trip_errors_with_a_missing_history_fail():
    found = trips()
    del found[("lo", 14, "high")]
    with pytest.raises(cmp.BenchError, match="lo trip point at code 14"):
        cmp.trip_errors(found)


def test_trip_deck_gives_every_comparator_its_preset_and_test_level(tmp_path, signoff_files):
    instances = cmp.trip_instances()
    assert len(instances) == 2 * 2 * len(cmp.TRIP_CODES) + 2 * 4
    commons = {"y": 0.54, "x0": 0.60, "x1": 0.53, "x2": 0.53, "x3": 0.53}
    levels = {instance: (0.01, 0.02) for instance in instances}
    drive = {instance: 1.0 for instance in instances}
    analysis, vectors = cmp.trip_deck(0.7, levels, commons, drive)
    text = analysis("tran 0.5p 1n\n")
    assert len(vectors) == 3 * len(instances)
    assert len(re.findall(r"(?m)^xdac_\w+ ", text)) == 2 * 2 * len(cmp.TRIP_CODES)
    assert re.search(r"(?m)^xkick_hi14h refp_hi14h refn_hi14h kick_hi14h ", text)
    # hi sees s and lo sees -s, each on a DAC of its own that also carries the other kind on the same s
    assert re.search(r"(?m)^x_hi14l sp_hi14l sn_hi14l refp_hi14l refn_hi14l clk_hi14l ", text)
    assert re.search(r"(?m)^xpartner_hi14l sn_hi14l sp_hi14l refp_hi14l refn_hi14l clk_hi14l ", text)
    assert re.search(r"(?m)^x_lo14l sn_lo14l sp_lo14l refp_lo14l refn_lo14l clk_lo14l ", text)
    assert re.search(r"(?m)^xpartner_lo14l sp_lo14l sn_lo14l refp_lo14l refn_lo14l clk_lo14l ", text)
    assert len(re.findall(r"(?m)^x(?:_|partner_)\w+ .* cmp_mod$", text)) == 2 * 2 * 2 * len(cmp.TRIP_CODES)
    # tap 0 at its own common mode, 5 mV up at the preset and 10 mV at the test
    source = re.search(r"(?m)^vxp_sign0l sxp_sign0l 0 pwl\((.*)\)$", text).group(1).split()
    assert [float(value) for value in source[1::2]] == pytest.approx([0.60, 0.60, 0.605, 0.605, 0.61])


# offsets

def test_searched_trip_is_midway_between_the_closest_levels_of_each_decision():
    table = load("cmp_search.txt")
    levels, early, late = table[:, 0], table[:, 1].astype(int), table[:, 2].astype(int)
    assert cmp.searched_trip(levels, early, late) == pytest.approx(0.01025, abs=1e-9)
    assert cmp.searched_trip(2 * levels, early, late) == pytest.approx(0.0205, abs=1e-9)
    assert cmp.searched_trip(levels[::-1], early[::-1], late[::-1]) == pytest.approx(0.01025, abs=1e-9)


def test_search_with_inverted_decisions_fails():
    table = load("cmp_search.txt")
    decisions = 1 - table[:, 2].astype(int)
    with pytest.raises(cmp.BenchError, match="decided low above"):
        cmp.searched_trip(table[:, 0], decisions, decisions)


def test_search_whose_decision_changed_after_its_first_read_fails():
    table = load("cmp_search_changed.txt")
    with pytest.raises(cmp.BenchError, match="changed"):
        cmp.searched_trip(table[:, 0], table[:, 1].astype(int), table[:, 2].astype(int))


def test_search_with_a_missing_decision_fails():
    table = load("cmp_search.txt")
    with pytest.raises(cmp.BenchError):
        cmp.searched_trip(table[:, 0], table[:-1, 1].astype(int), table[:-1, 2].astype(int))
    with pytest.raises(cmp.BenchError):
        cmp.searched_trip(table[:-1, 0], table[:, 1].astype(int), table[:, 2].astype(int))


def test_search_drive_moves_each_integrator_by_its_step():
    text = cmp.search_drive()[4:-1].split()
    time, value = np.array(text[0::2], dtype=float), np.array(text[1::2], dtype=float)
    for index, step in enumerate(cmp.OFFSET_STEPS):
        start = cmp.STROBE_START + index * cmp.STROBE_PERIOD + cmp.OFFSET_WINDOW
        window = (time >= start - 1e-15) & (time <= start + 4 * cmp.EDGE + 1e-15)
        area = np.sum(np.diff(time[window]) * (value[window][1:] + value[window][:-1]) / 2)
        assert area == pytest.approx(1e-12 * step, rel=1e-6)
        assert start > cmp.STROBE_START + index * cmp.STROBE_PERIOD + cmp.OFFSET_READ
        assert start + 4 * cmp.EDGE < cmp.STROBE_START + (index + 1) * cmp.STROBE_PERIOD


def test_three_sigma_of_a_known_spread():
    values = np.array([-0.01, 0.0, 0.01])
    assert cmp.three_sigma(values) == pytest.approx(0.03)
    assert cmp.three_sigma(2 * values) == pytest.approx(0.06)
    with pytest.raises(cmp.BenchError):
        cmp.three_sigma([0.01, np.nan, 0.0])


# kickback

@pytest.mark.parametrize("name", ["cmp_kick.txt", "cmp_kick_swapped.txt"])
def test_kickback_takes_the_larger_excursion_of_either_sign(name):
    table = load(name)
    assert cmp.kickback(table[:, 0], table[:, 1], 100e-12) == pytest.approx(0.0015, abs=1e-7)


def test_kickback_before_the_second_kick_sees_only_the_first():
    table = load("cmp_kick.txt")
    assert cmp.kickback(table[:, 0], table[:, 1], 1000e-12) == pytest.approx(0.0008, abs=1e-7)


def test_kickback_of_a_short_or_garbled_wave_fails():
    table = load("cmp_kick.txt")
    with pytest.raises(cmp.BenchError):
        cmp.kickback(table[:, 0], table[:-1, 1], 100e-12)
    wave = table[:, 1].copy()
    wave[10] = np.nan
    with pytest.raises(cmp.BenchError):
        cmp.kickback(table[:, 0], wave, 100e-12)


# latency

def test_step_delay_of_a_falling_response():
    table = load("cmp_step.txt")
    assert cmp.step_delay(table[:, 0], table[:, 1], table[:, 2], 100e-12, 200e-12) == pytest.approx(17e-12, abs=0.05e-12)


def test_step_delay_runs_the_other_way_when_source_and_response_swap():
    table = load("cmp_step.txt")
    assert cmp.step_delay(table[:, 0], table[:, 2], table[:, 1], 100e-12, 200e-12) == pytest.approx(-17e-12, abs=0.05e-12)


def test_step_delay_of_a_ringing_response_fails():
    table = load("cmp_step_ringing.txt")
    with pytest.raises(cmp.BenchError):
        cmp.step_delay(table[:, 0], table[:, 1], table[:, 2], 100e-12, 200e-12)


def test_step_delay_of_a_flat_or_short_response_fails():
    table = load("cmp_step.txt")
    with pytest.raises(cmp.BenchError):
        cmp.step_delay(table[:, 0], table[:, 1], np.full(table.shape[0], 0.5), 100e-12, 200e-12)
    with pytest.raises(cmp.BenchError):
        cmp.step_delay(table[:, 0], table[:, 1], table[:, 2], 100e-12, 400e-12)


def test_lag_of_a_tap_behind_its_isolation_stage():
    table = load("cmp_lag.txt")
    assert cmp.lag(table[:, 0], table[:, 1], table[:, 2], 0.0, 60e-12) == pytest.approx(17e-12, abs=0.3e-12)


def test_lag_the_wrong_way_round_finds_no_delay_inside_the_span():
    table = load("cmp_lag.txt")
    with pytest.raises(cmp.BenchError):
        cmp.lag(table[:, 0], table[:, 2], table[:, 1], 0.0, 60e-12)


def test_lag_of_a_chopped_isolated_tap_with_the_swap_undone():
    table = load("cmp_lag_chopped.txt")
    isolated, valid = cmp.unchopped(table[:, 0], table[:, 2], table[:, 3], 0.35, 100e-12)
    assert not valid[:100].any() and not valid[500:600].any() and valid[700:1400].all()
    assert cmp.lag(table[:, 0], table[:, 1], isolated, 0.0, 60e-12, valid=valid) == pytest.approx(17e-12, abs=0.3e-12)


def test_lag_of_a_chopped_isolated_tap_left_swapped_is_not_its_latency():
    table = load("cmp_lag_chopped.txt")
    try:
        found = cmp.lag(table[:, 0], table[:, 1], table[:, 2], 0.0, 60e-12)
    except cmp.BenchError:
        return
    assert abs(found - 17e-12) > 1e-12


def test_unchopped_without_a_chop_change_fails():
    table = load("cmp_lag_chopped.txt")
    with pytest.raises(cmp.BenchError, match="never changes"):
        cmp.unchopped(table[:, 0], table[:, 2], np.zeros(table.shape[0]), 0.35, 100e-12)


def test_lag_with_a_short_or_empty_validity_fails():
    table = load("cmp_lag_chopped.txt")
    with pytest.raises(cmp.BenchError):
        cmp.lag(table[:, 0], table[:, 1], table[:, 2], 0.0, 60e-12, valid=np.ones(10, dtype=bool))
    with pytest.raises(cmp.BenchError, match="too little"):
        cmp.lag(table[:, 0], table[:, 1], table[:, 2], 0.0, 60e-12, valid=np.zeros(table.shape[0], dtype=bool))


# chop timing

def chop_settling(name="cmp_chop_timing.txt", order=(3, 4)):
    table = load(name)
    return cmp.chop_settling(table[:, 0], table[:, 2], table[:, 1], table[:, list(order)], 0.35)


def settling(tau):
    """When a 100 mV swing of time constant tau comes within 1 mV of its value 410 ps on."""
    return -tau * math.log(0.01 + math.exp(-410e-12 / tau))


def test_chop_changes_between_strobes():
    table = load("cmp_chop_timing.txt")
    after, before = cmp.chop_timing(table[:, 0], table[:, 2], table[:, 1], 0.35)
    assert after == pytest.approx(np.full(3, 590e-12), abs=1e-12)
    assert before == pytest.approx(np.full(3, 410e-12), abs=1e-12)


def test_chop_settling_is_set_by_the_slower_tap_in_either_order():
    assert chop_settling() == pytest.approx(np.full(3, settling(60e-12)), abs=2e-12)
    assert chop_settling(order=(4, 3)) == pytest.approx(chop_settling(), abs=1e-15)
    assert chop_settling(order=(3,)) == pytest.approx(np.full(3, settling(40e-12)), abs=2e-12)


def test_two_chop_changes_between_strobes_fail():
    table = load("cmp_chop_timing_twice.txt")
    with pytest.raises(cmp.BenchError, match="2 changes"):
        cmp.chop_timing(table[:, 0], table[:, 2], table[:, 1], 0.35)
    with pytest.raises(cmp.BenchError, match="2 changes"):
        chop_settling("cmp_chop_timing_twice.txt")


def test_chop_timing_without_a_strobe_or_with_a_garbled_tap_fails():
    table = load("cmp_chop_timing.txt")
    with pytest.raises(cmp.BenchError):
        cmp.chop_timing(table[:, 0], table[:, 2], np.zeros(table.shape[0]), 0.35)
    garbled = table[:, 3:5].copy()
    garbled[700, 0] = np.nan
    with pytest.raises(cmp.BenchError):
        cmp.chop_settling(table[:, 0], table[:, 2], table[:, 1], garbled, 0.35)


def test_chop_clock_starts_low_and_changes_midway_between_strobes():
    text = cmp.chop_clock(2, 300e-12)
    points = text[4:-1].split()
    assert points[2::2] == ["8.00000e-10", "8.10000e-10", "1.80000e-09", "1.81000e-09"]
    assert points[3::2] == ["{0.0*vdd}", "{1.0*vdd}", "{1.0*vdd}", "{0.0*vdd}"]


def test_lag_of_an_inverted_copy_fails():
    table = load("cmp_lag.txt")
    with pytest.raises(cmp.BenchError):
        cmp.lag(table[:, 0], table[:, 1], 1.0 - table[:, 2], 0.0, 60e-12)


# strobe skew

def test_strobe_skew_of_a_late_strobe():
    table = load("cmp_clocks.txt")
    skews = cmp.strobe_skew(table[:, 0], table[:, 1], table[:, 2], 0.35)
    assert skews.size == 4
    assert skews == pytest.approx(np.full(4, 1.2e-12), abs=0.02e-12)


def test_strobe_skew_of_an_early_strobe_is_negative():
    table = load("cmp_clocks.txt")
    shifted = np.interp(table[:, 0] + 2.4e-12, table[:, 0], table[:, 1])
    skews = cmp.strobe_skew(table[:, 0], shifted, table[:, 2], 0.35)
    assert skews == pytest.approx(np.full(4, -1.2e-12), abs=0.05e-12)


def test_strobe_every_fourth_clock_fails():
    table = load("cmp_clocks_every4.txt")
    with pytest.raises(cmp.BenchError):
        cmp.strobe_skew(table[:, 0], table[:, 1], table[:, 2], 0.35)


def test_strobe_without_a_clock_fails():
    table = load("cmp_clocks.txt")
    with pytest.raises(cmp.BenchError):
        cmp.strobe_skew(table[:, 0], table[:, 1], np.zeros(table.shape[0]), 0.35)


# comparator samples

def samples(name="cmp_samples.txt"):
    table = load(name)
    time = table[:, 0]
    instants, bits = cmp.read_samples(time, table[:, 1], table[:, 2], table[:, 3:11], table[:, 11], 0.35)
    return instants, bits, time, table[:, 12], table[:, 13:17]


def test_samples_are_read_at_the_clk2g_edge_with_their_strobe():
    instants, bits, *_ = samples()
    assert instants == pytest.approx(200e-12 + 1e-9 * np.arange(4), abs=1e-12)
    assert bits.tolist() == [[1, 0, 1, 0, 1, 1, 0, 1], [0, 1, 0, 1, 0, 1, 1, 0], [1, 0, 1, 0, 1, 1, 0, 1],
                             [0, 0, 0, 1, 0, 1, 1, 1]]


def test_samples_match_s_and_the_taps_taken_with_the_latency():
    instants, bits, time, s, taps = samples()
    assert cmp.compare_samples(instants, bits, time, s, taps, LEVEL, 17e-12) == (4, 6, 0)


def test_swapped_hi_and_lo_mismatch():
    instants, bits, time, s, taps = samples()
    swapped = bits[:, [1, 0, 2, 3, 4, 5, 6, 7]]
    assert cmp.compare_samples(instants, swapped, time, s, taps, LEVEL, 17e-12) == (4, 6, 5)


def test_s_of_the_wrong_sign_mismatches():
    instants, bits, time, s, taps = samples()
    assert cmp.compare_samples(instants, bits, time, -s, taps, LEVEL, 17e-12)[2] == 8


def test_twice_the_modulus_level_mismatches():
    instants, bits, time, s, taps = samples()
    assert cmp.compare_samples(instants, bits, time, s, taps, 2 * LEVEL, 17e-12) == (4, 5, 3)


def test_taps_read_without_the_latency_mismatch():
    instants, bits, time, s, taps = samples()
    assert cmp.compare_samples(instants, bits, time, s, taps, LEVEL, 0.0) == (4, 6, 4)


def test_tap_signs_with_the_chop_left_in_mismatch():
    instants, bits, time, s, taps = samples()
    stuck = bits.copy()
    stuck[:, cmp.CMA_NAMES.index("cma_chop")] = 0
    # three repeats of the chop bit and three clear tap signs wrong in each swapped sample
    assert cmp.compare_samples(instants, stuck, time, s, taps, LEVEL, 17e-12) == (4, 6, 9)


def test_an_inverted_chop_bit_turns_every_clear_tap_sign():
    instants, bits, time, s, taps = samples()
    inverted = bits.copy()
    column = cmp.CMA_NAMES.index("cma_chop")
    inverted[:, column] = 1 - inverted[:, column]
    assert cmp.compare_samples(instants, inverted, time, s, taps, LEVEL, 17e-12) == (4, 6, 12)


def test_wrong_decisions_name_the_comparator_and_its_input():
    instants, bits, time, s, taps = samples()
    swapped = bits[:, [1, 0, 2, 3, 4, 5, 6, 7]]
    decisions = cmp.sample_decisions(instants, swapped, time, s, taps, LEVEL, 17e-12)
    wrong = cmp.wrong_decisions(decisions, swapped)
    assert [(name, bit) for _, name, _, bit in wrong] == [("cma_hi", 0), ("cma_lo", 1), ("cma_hi", 1), ("cma_lo", 0),
                                                         ("cma_lo", 1)]
    assert [margin for *_, margin, _ in wrong] == pytest.approx(
        [0.2 - LEVEL, -0.2 - LEVEL, -0.2 - LEVEL, 0.2 - LEVEL, -0.15 - LEVEL], abs=1e-4)
    assert [strobe for strobe, *_ in wrong] == pytest.approx([200e-12] * 2 + [1.2e-9] * 2 + [2.2e-9], abs=1e-12)


def test_wrong_decisions_read_s_at_the_aperture():
    instants, bits, time, s, taps = samples()
    # 210 ps before the second sample's strobe s still holds the first sample's +200 mV
    decisions = cmp.sample_decisions(instants[1:], bits[1:], time, s, taps, LEVEL, 0.0, aperture=-210e-12)
    early = [entry for entry in decisions if entry[0] == pytest.approx(1.2e-9, abs=1e-12)]
    assert early[0][1:] == ("cma_hi", pytest.approx(0.2 - LEVEL, abs=1e-4), 0)


def test_a_repeated_chop_bit_is_a_wrong_decision_without_an_input():
    instants, bits, time, s, taps = samples()
    stuck = bits.copy()
    stuck[:, cmp.CMA_NAMES.index("cma_chop")] = 0
    wrong = cmp.wrong_decisions(cmp.sample_decisions(instants, stuck, time, s, taps, LEVEL, 17e-12), stuck)
    repeats = [(strobe, bit) for strobe, name, margin, bit in wrong if name == "cma_chop" and margin is None]
    assert [strobe for strobe, _ in repeats] == pytest.approx([1.2e-9, 2.2e-9, 3.2e-9], abs=1e-12)
    assert len(wrong) == 9


def test_wrong_decisions_of_other_samples_fail():
    instants, bits, time, s, taps = samples()
    decisions = cmp.sample_decisions(instants, bits, time, s, taps, LEVEL, 17e-12)
    with pytest.raises(cmp.BenchError):
        cmp.wrong_decisions(decisions, bits[:3])


def kicked_level(dips):
    time = np.arange(0, 3.2e-9, 1e-12)
    level = np.full(time.size, 0.15)
    for at, depth in dips:
        level -= depth * np.exp(-((time - at) / 3e-12) ** 2)
    return time, level


def test_level_kick_finds_each_strobes_least_level():
    time, level = kicked_level([(1.012e-9, 0.03), (2.008e-9, 0.05)])
    at, least = cmp.level_kick(time, level, [1e-9, 2e-9])
    assert at == pytest.approx([0.15, 0.15], abs=1e-4)
    assert least == pytest.approx([0.12, 0.10], abs=1e-4)
    time, level = kicked_level([(1.012e-9, 0.05), (2.008e-9, 0.03)])
    assert cmp.level_kick(time, level, [1e-9, 2e-9])[1] == pytest.approx([0.10, 0.12], abs=1e-4)


def test_level_kick_leaves_out_a_dip_past_its_span_and_before_its_strobe():
    time, level = kicked_level([(0.98e-9, 0.05), (1.04e-9, 0.05)])
    assert cmp.level_kick(time, level, [1e-9])[1] == pytest.approx([0.15], abs=1e-4)


def test_level_kick_without_strobes_or_past_the_run_fails():
    time, level = kicked_level([])
    with pytest.raises(cmp.BenchError):
        cmp.level_kick(time, level, [])
    with pytest.raises(cmp.BenchError):
        cmp.level_kick(time, level, [3.19e-9])
    level[100] = np.nan
    with pytest.raises(cmp.BenchError):
        cmp.level_kick(time, level, [1e-9])


def test_garbled_samples_fail():
    with pytest.raises(cmp.BenchError):
        samples("cmp_samples_garbled.txt")


def test_a_strobe_too_close_to_its_clk2g_edge_fails():
    with pytest.raises(cmp.BenchError, match="after its strobe"):
        samples("cmp_samples_late_strobe.txt")


def test_samples_with_a_missing_output_fail():
    table = load("cmp_samples.txt")
    with pytest.raises(cmp.BenchError):
        cmp.read_samples(table[:, 0], table[:, 1], table[:, 2], table[:, 3:10], table[:, 11], 0.35)


def test_samples_with_a_missing_tap_fail():
    instants, bits, time, s, taps = samples()
    with pytest.raises(cmp.BenchError):
        cmp.compare_samples(instants, bits, time, s, taps[:, :3], LEVEL, 17e-12)


def test_no_valid_sample_fails():
    table = load("cmp_samples.txt")
    with pytest.raises(cmp.BenchError, match="no valid"):
        cmp.read_samples(table[:, 0], table[:, 1], np.zeros(table.shape[0]), table[:, 3:11], table[:, 11], 0.35)


# decks

def test_offset_deck_mismatches_every_device_of_every_copy(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist = (ROOT / "build" / "netlist" / "cmp_mod.spice")
    sign = (ROOT / "build" / "netlist" / "cmp_sign.spice")
    if not netlist.is_file() or not sign.is_file():
        pytest.fail("run make netlist first")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.read_text() + sign.read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    analysis, stop, count, vectors = cmp.offset_deck(cells.read_text(), 0.7)
    text = analysis("tran 0.5p 1n\n")
    assert count == len(cmp.OFFSET_STEPS) + 1
    assert stop == pytest.approx(cmp.STROBE_START + count * cmp.STROBE_PERIOD)
    copies = re.findall(r"(?m)^\.subckt (cmp_(?:mod|sign)_\w+)", text)
    assert len(copies) == 2 * (len(cmp.SEEDS) + 1)
    assert len(vectors) == 1 + 3 * len(copies)
    devices = [line for line in text.splitlines() if line[:1] == "N" and "nfin=" in line and "l=20n" in line
               and not line.startswith("Nld_")]
    assert devices and all("delvtrand=" in line for line in devices)
    # each reference pair sees its own source resistance, as the input pair does
    assert re.search(rf"(?m)^rrp_m01 refps refp_m01 {cmp.SOURCE_OHMS}$", text)
    # a decision high moves the copy's level down, centred on R for the modulus comparators
    assert re.search(r"(?m)^bacc_m01 0 acc_m01 i=-v\(drive\)\*tanh\(10\*\(v\(outp_m01\)-v\(outn_m01\)\)/0\.7\)$", text)
    level = cmp.modulus_level(cmp.MODULUS_CODE)
    assert re.search(rf"(?m)^bip_m01 ips_m01 0 v=0\.537000\+\({level:.6f}\+v\(acc_m01\)\)/2$", text)
    assert re.search(r"(?m)^bin_s01 ins_s01 0 v=0\.500000-\(0\.000000\+v\(acc_s01\)\)/2$", text)


@pytest.fixture
def chain_cells(tmp_path, monkeypatch):
    """The chain deck's cells as signoff hands them to the bench, at tt."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    paths = [ROOT / "build" / "netlist" / f"{name}.spice" for name in cmp.CHAIN_CELLS]
    if not all(path.is_file() for path in paths):
        pytest.fail("run make netlist first")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in paths))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return cells


def test_chain_deck_swaps_the_tap_of_every_seed_in_both_states(chain_cells):
    cells = chain_cells
    analysis, stop, count, vectors = cmp.chain_offset_deck(cells.read_text(), 0.7)
    text = analysis("tran 0.5p 1n\n")
    copies = re.findall(r"(?m)^\.subckt (cmp_(?:sign|iso|chop)_c\w+)", text)
    assert len(copies) == 3 * (len(cmp.SEEDS) + 1)
    assert len(vectors) == 1 + 3 * 2 * (len(cmp.SEEDS) + 1)
    devices = [line for line in text.splitlines() if line[:1] == "N" and "nfin=" in line and "l=20n" in line
               and not line.startswith("Nld_")]
    assert devices and all("delvtrand=" in line for line in devices)
    # state 0 straight, state 1 swapped, and the integrator turns the other way when swapped
    assert re.search(r"(?m)^xchop_c001 xp_c001 xn_c001 0 cp_c001 cn_c001 vbn vdds 0 cmp_chop_c01$", text)
    assert re.search(r"(?m)^xchop_c101 xp_c101 xn_c101 vdds cp_c101 cn_c101 vbn vdds 0 cmp_chop_c01$", text)
    assert re.search(r"(?m)^bacc_c001 0 acc_c001 i=-v\(drive\)\*tanh", text)
    assert re.search(r"(?m)^bacc_c101 0 acc_c101 i=v\(drive\)\*tanh", text)
    assert re.search(r"(?m)^xiso_c101 cp_c101 cn_c101 ip_c101 in_c101 vbn vdds 0 cmp_iso_c01$", text)
    # a seed's sign comparator carries the same offsets as its copy in the offset deck
    sign = cmp.slicer.subckt_lines(text, "cmp_sign_c07")
    alone = cmp.slicer.subckt_lines(cmp.mismatched(cells.read_text(), "cmp_sign", [7]), "cmp_sign_m07")
    assert sign[1:] == alone[1:]


def ic_levels(text):
    return {name: float(value) for line in text.splitlines() if line.startswith(".ic ")
            for name, value in re.findall(r"v\(([\w.]+)\)=([-0-9.e]+)", line)}


def test_chain_start_sets_each_swap_by_its_state_and_every_comparator_low():
    levels = ic_levels(cmp.chain_start([("c007", 0), ("c107", 1)], 0.7))
    # a swap passes straight with chop low, and the stack of its idle nand has no path
    assert levels["xchop_c007.straight"] == 0.0 and levels["xchop_c007.cross"] == 0.7
    assert levels["xchop_c007.chopb"] == 0.7
    assert levels["xchop_c007.cmid"] == 0.0 and levels["xchop_c007.cstarve"] == 0.0
    assert "xchop_c007.smid" not in levels
    assert levels["xchop_c107.straight"] == 0.7 and levels["xchop_c107.cross"] == 0.0
    assert levels["xchop_c107.chopb"] == 0.0 and levels["xchop_c107.smid"] == 0.0
    assert "xchop_c107.cmid" not in levels
    for node in ("c007", "c107"):
        assert levels[f"outp_{node}"] == 0.0 and levels[f"outn_{node}"] == 0.7
        assert all(levels[f"x_{node}.{net}"] == 0.7 for net in ("dp", "dn", "setb", "rstb"))
        assert levels[f"x_{node}.set"] == 0.0 and levels[f"x_{node}.rst"] == 0.0
        assert levels[f"ld_{node}"] == 0.0


def test_chain_deck_starts_every_copy(chain_cells):
    cells = chain_cells
    analysis, _, _, _ = cmp.chain_offset_deck(cells.read_text(), 0.7)
    text = analysis("tran 0.5p 1n\n")
    levels = ic_levels(text)
    copies = re.findall(r"(?m)^x_(c[01]\w+) ", text)
    assert len(copies) == 2 * (len(cmp.SEEDS) + 1)
    assert all(levels[f"outn_{node}"] == 0.7 and f"xchop_{node}.straight" in levels for node in copies)
    assert levels["xchop_c1control.straight"] == 0.7 and levels["xchop_c0control.straight"] == 0.0
    assert text.index(".ic ") < text.index(".control")


@pytest.mark.parametrize("nodes", [[("c0 07", 0)], [("c007", 2)], [("c007", None)]])
def test_chain_start_fails_on_a_garbled_copy(nodes):
    with pytest.raises(cmp.BenchError):
        cmp.chain_start(nodes, 0.7)


@pytest.mark.parametrize("controls", [{0: -0.036, 1: 0.036}, {0: -0.02, 1: 0.03}])
def test_chain_controls_of_opposite_sign_pass(controls):
    cmp.check_chain_controls(controls)


@pytest.mark.parametrize("controls", [{0: -0.036, 1: -0.036}, {0: 0.036, 1: 0.036}, {0: 0.036, 1: -0.036},
                                      {0: -0.036, 1: 0.005}, {0: -0.036, 1: math.nan}, {0: -0.036}])
def test_chain_controls_without_the_swap_or_the_offset_fail(controls):
    with pytest.raises(cmp.BenchError):
        cmp.check_chain_controls(controls)


def test_kick_deck_swaps_each_tap_ahead_of_its_isolation_stage(signoff_files):
    text, vectors, start = cmp.kick_deck(0.7)
    assert vectors[:2] == ["v(clks)", "v(chop)"] and len(vectors) == 2 + 5 * (len(cmp.KICK_INPUTS) + 1)
    assert vectors[6::5] == [f"v(ip_k{index})-v(in_k{index})" for index in range(len(cmp.KICK_INPUTS) + 1)]
    assert re.search(rf"(?m)^vxp_k3 sxp_k3 0 {cmp.X_COMMON_MODE + cmp.SETTLE_TAP / 2:.6f}$", text)
    for index in range(len(cmp.KICK_INPUTS) + 1):
        assert re.search(rf"(?m)^xchop_k{index} xp_k{index} xn_k{index} chop cp_k{index} cn_k{index} vbn vdd 0 cmp_chop$",
                         text)
        assert re.search(rf"(?m)^xiso_k{index} cp_k{index} cn_k{index} ", text)
    # an ideal source straight on the switches' nands stopped the ss deck at its last step
    assert re.search(r"(?m)^vchop chops 0 pwl\(", text) and re.search(rf"(?m)^rchop chops chop {cmp.CLOCK_OHMS}$", text)


def test_lane_deck_holds_the_comparators_and_the_divider_level(tmp_path, signoff_files):
    deck = lane.lane_deck({"taps": [12, 0, 0, 0], "data_code": 0, "edge_code": 16}, {"trim": [3, 3, 3], "gain": [15, 15, 15]}, 0.7,
                          lane.lane_bits(), 25e-9, tmp_path)
    assert str(ROOT / "build" / "lane" / "comparators.sp") in deck
    assert re.search(r"(?m)^\.ic v\(xlane\.c\)=0\.7 v\(xlane\.cb\)=0$", deck)
    code = sum(1 << bit for bit in range(5) if re.search(rf"(?m)^vin_mod{bit} in_mod{bit} 0 dc 0\.0$", deck))
    assert code == lane.logic.RESET_MODULUS
    instance = [line for line in deck.splitlines() if line.startswith("xlane ")][0].split()
    level = (ROOT / "lane" / "rx_lane.sp").read_text()
    ports = " ".join(line[1:] if line.startswith("+") else line
                     for line in level.split("\n\n")[0].splitlines()).split()[2:]
    assert len(instance) - 2 == len(ports)
    assert instance[1 + ports.index("mod0")] == "mod0" and instance[1 + ports.index("cma_valid")] == "cma_valid"
    assert instance[1 + ports.index("cma_chop")] == "cma_chop"


def fake_search(monkeypatch, tmp_path, errors, gain=0.8, dac_error=0.002, loaded=0.985, limit=None):
    """trip_run and drive_run stand-ins: the gain stage gives gain times the asked level until the
    drive is corrected, or limit times the tanh of that over limit, and the whole deck a further
    factor loaded. Each DAC sits dac_error above R, and each comparator trips errors[kind] from its
    centre (from zero for a tap sign)."""
    runs, sizes = [], []

    def trip_of(instance):
        if instance[0] == "sign":
            return errors["sign"]
        return cmp.modulus_level(instance[1]) + dac_error + cmp.TRIP_LEAD + errors[instance[0]]

    def gain_stage(level, instance, drive):
        linear = gain * level * drive[instance] / cmp.TRIP_DRIVE
        return linear if limit is None else limit * math.tanh(linear / limit)

    def fake_drive(vdd, levels, commons, drive, folder):
        found = {instance: gain_stage(test, instance, drive) for instance, (_, test) in levels.items()}
        presets = {instance: gain_stage(preset, instance, drive) for instance, (preset, _) in levels.items()}
        return found, presets, {code: cmp.modulus_level(code) + dac_error for code in cmp.TRIP_CODES}

    def fake_run(vdd, levels, commons, drive, folder, name):
        runs.append(name)
        sizes.append(len(levels))
        found = {}
        for instance, (preset, test) in levels.items():
            if instance[0] == "sign":
                first, value = preset, test
            else:
                first, value = (loaded * gain_stage(level, instance, drive) for level in (preset, test))
            found[instance] = (value, first, int(first > trip_of(instance)), int(value > trip_of(instance)))
        return found

    monkeypatch.setattr(cmp, "drive_run", fake_drive)
    monkeypatch.setattr(cmp, "trip_run", fake_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return runs, sizes, trip_of


@pytest.mark.parametrize("errors", [{"hi": -0.0013, "lo": 0.0017, "sign": 0.0004},
                                    {"hi": 0.0017, "lo": -0.0013, "sign": -0.0004},
                                    {"hi": 0.0131, "lo": -0.0094, "sign": 0.0043}])
def test_trip_search_brackets_a_known_trip_to_the_asked_width(monkeypatch, tmp_path, errors):
    runs, sizes, trip_of = fake_search(monkeypatch, tmp_path, errors)
    for steps in (cmp.TRIP_STEPS - 1, cmp.TRIP_STEPS):
        runs.clear()
        found = cmp.trip_points(0.7, {}, steps=steps)
        assert len(found) == len(cmp.trip_instances())
        for instance, value in found.items():
            width = cmp.TRIP_FIRST_STEP / 2 ** steps
            assert abs(value - trip_of(instance)) <= width / 2 + 1e-9, instance
        assert len(runs) <= cmp.TRIP_RUNS


def test_trip_search_drops_a_comparator_once_it_is_bracketed(monkeypatch, tmp_path):
    runs, sizes, _ = fake_search(monkeypatch, tmp_path, {"hi": -0.0094, "lo": -0.0031, "sign": 0.0013})
    cmp.trip_points(0.7, {}, steps=cmp.TRIP_STEPS)
    assert sizes[0] == len(cmp.trip_instances())
    assert sizes[-1] < sizes[0] and sizes == sorted(sizes, reverse=True)


def test_trip_search_of_a_trip_out_of_reach_fails(monkeypatch, tmp_path):
    fake_search(monkeypatch, tmp_path, {"hi": 0.07, "lo": 0.0, "sign": 0.0})
    with pytest.raises(cmp.BenchError, match="no bracket"):
        cmp.trip_points(0.7, {}, taps=())


def test_trip_search_with_a_wrong_preset_fails(monkeypatch, tmp_path):
    fake_search(monkeypatch, tmp_path, {"hi": 0.0, "lo": 0.0, "sign": 0.1})
    with pytest.raises(cmp.BenchError, match="first strobe"):
        cmp.trip_points(0.7, {})


def test_trip_search_sets_its_presets_and_tests_at_s_through_a_compressing_gain_stage(monkeypatch, tmp_path):
    # s tops out near 290 mV, so a preset asked 80 mV past R at code 20 on the drive that puts s
    # at R would reach only 221 mV at s, short of a trip 41 mV past the DAC's level
    errors = {"hi": 0.041 - cmp.TRIP_LEAD, "lo": 0.017 - cmp.TRIP_LEAD, "sign": 0.0004}
    runs, _, trip_of = fake_search(monkeypatch, tmp_path, errors, limit=0.29)
    level = cmp.modulus_level(20)
    calibrated = 0.8 * level / (0.29 * math.tanh(0.8 * level / 0.29))
    asked = 0.985 * 0.29 * math.tanh(calibrated * (level + cmp.TRIP_HISTORY) / 0.29)
    assert asked == pytest.approx(0.2212, abs=1e-4) and asked < trip_of(("hi", 20, "high"))
    found = cmp.trip_points(0.7, {}, steps=0)
    for instance, value in found.items():
        assert abs(value - trip_of(instance)) <= cmp.TRIP_FIRST_STEP / 2 + 1e-9, instance
    assert len(runs) <= cmp.TRIP_RUNS


def test_trip_search_whose_preset_s_cannot_reach_fails(monkeypatch, tmp_path):
    fake_search(monkeypatch, tmp_path, {"hi": 0.0, "lo": 0.0, "sign": 0.0}, limit=0.26)
    with pytest.raises(cmp.BenchError, match="presets missed their level at s.*hi20h"):
        cmp.trip_points(0.7, {}, taps=())


def test_trip_search_with_a_dead_gain_stage_fails(monkeypatch, tmp_path):
    fake_search(monkeypatch, tmp_path, {"hi": 0.0, "lo": 0.0, "sign": 0.0}, gain=0.1)
    with pytest.raises(cmp.BenchError, match="times the intended level"):
        cmp.trip_points(0.7, {}, taps=())


def test_drive_for_interpolates_between_the_nearest_levels_either_side():
    pairs = [(0.10, 0.20), (0.04, 0.10), (0.06, 0.14), (0.08, 0.17)]
    assert cmp.drive_for(pairs, 0.155) == pytest.approx(0.07)
    assert cmp.drive_for(pairs[::-1], 0.155) == pytest.approx(0.07)
    assert cmp.drive_for(pairs, 0.12) == pytest.approx(0.05)


def test_drive_for_extrapolates_from_the_two_nearest_beyond_either_end():
    pairs = [(0.04, 0.10), (0.06, 0.14), (0.08, 0.17)]
    assert cmp.drive_for(pairs, 0.20) == pytest.approx(0.10)
    assert cmp.drive_for(pairs[::-1], 0.20) == pytest.approx(0.10)
    assert cmp.drive_for(pairs, 0.08) == pytest.approx(0.03)


def test_drive_for_one_pair_goes_through_zero():
    assert cmp.drive_for([(0.05, 0.10)], 0.20) == pytest.approx(0.10)
    assert cmp.drive_for([(-0.05, -0.10)], 0.02) == pytest.approx(0.01)
    assert cmp.drive_for([(0.05, 0.20)], 0.20) == pytest.approx(0.05)


def test_drive_for_of_no_falling_or_garbled_pairs_fails():
    with pytest.raises(cmp.BenchError):
        cmp.drive_for([], 0.1)
    with pytest.raises(cmp.BenchError, match="fell"):
        cmp.drive_for([(0.04, 0.14), (0.06, 0.10)], 0.12)
    with pytest.raises(cmp.BenchError, match="fell"):
        cmp.drive_for([(0.04, 0.10), (0.04, 0.14)], 0.12)
    with pytest.raises(cmp.BenchError):
        cmp.drive_for([(0.04, np.nan), (0.06, 0.14)], 0.12)
    with pytest.raises(cmp.BenchError):
        cmp.drive_for([(0.04, 0.10), (0.06, 0.14)], math.inf)


def test_next_test_widens_then_halves_from_either_side():
    assert cmp.next_test([], 0.1, 0.004) == pytest.approx(0.1)
    assert cmp.next_test([(0.1, 0)], 0.1, 0.004) == pytest.approx(0.104)
    assert cmp.next_test([(0.1, 0), (0.104, 0)], 0.1, 0.004) == pytest.approx(0.112)
    assert cmp.next_test([(0.1, 1), (0.096, 1)], 0.1, 0.004) == pytest.approx(0.088)
    assert cmp.next_test([(0.1, 1), (0.096, 0)], 0.1, 0.004) == pytest.approx(0.098)
    assert cmp.next_test([(0.096, 0), (0.1, 1)], 0.1, 0.004) == pytest.approx(0.098)


def test_bracket_is_open_until_both_decisions_occur():
    assert cmp.bracket([(0.1, 0), (0.104, 0)]) == math.inf
    assert cmp.bracket([(0.1, 0), (0.104, 1), (0.102, 1)]) == pytest.approx(0.002)
    assert cmp.bracket([(0.102, 1), (0.104, 1), (0.1, 0)]) == pytest.approx(0.002)


def test_every_part_a_bench_names_is_a_part_of_the_cmp_bench():
    import tomllib
    configuration = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    commands = [bench["command"].split() for bench in configuration["bench"]
                if bench["command"].split()[:2] == ["python3", "benches/cmp.py"]]
    parts = {words[2] for words in commands if len(words) > 2}
    assert parts == set(cmp.PARTS) == {"chains", "offsets"}


def test_an_unknown_part_of_the_cmp_bench_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp.py"), "nopart"], capture_output=True, text=True)
    assert result.returncode != 0 and "no part nopart" in result.stderr

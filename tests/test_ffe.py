import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ffe, logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.union1d(np.logspace(7, 11, 161), [100e6, 8e9])


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def equaliser(main, post, delay):
    """main + post * exp(-j w delay): a one-tap FIR with a flat main path."""
    return main + post * np.exp(-2j * math.pi * FREQUENCY * delay)


# boost

def test_boost_known_answer():
    # 15 - 12 z^-1 with a 62.5 ps delay is 27 at 8 GHz and near 3 at 100 MHz
    response = equaliser(15, -12, 62.5e-12)
    low = abs(15 - 12 * np.exp(-2j * math.pi * 100e6 * 62.5e-12))
    assert ffe.boost_db(FREQUENCY, response) == pytest.approx(20 * math.log10(27 / low), abs=1e-6)


def test_boost_flat_response_is_zero():
    assert ffe.boost_db(FREQUENCY, np.full(FREQUENCY.size, 3.0 + 0j)) == pytest.approx(0.0, abs=1e-9)


def test_boost_catches_a_factor_of_two():
    base = ffe.boost_db(FREQUENCY, equaliser(15, -12, 62.5e-12))
    doubled = ffe.boost_db(FREQUENCY, equaliser(15, -12, 62.5e-12) * np.where(FREQUENCY > 1e9, 2, 1))
    assert doubled - base == pytest.approx(20 * math.log10(2), abs=0.01)


def test_boost_sign_of_the_post_tap():
    # a post tap of the same sign as the main one cuts the top instead of boosting it
    assert ffe.boost_db(FREQUENCY, equaliser(15, -12, 62.5e-12)) > 15
    assert ffe.boost_db(FREQUENCY, equaliser(15, 12, 62.5e-12)) < -15


def test_boost_of_a_low_pass_is_negative():
    assert ffe.boost_db(FREQUENCY, single_pole(3, 8e9)) == pytest.approx(-3.01, abs=0.01)


def test_boost_swapped_frequencies_flip_the_sign():
    response = equaliser(15, -12, 62.5e-12)
    assert ffe.boost_db(FREQUENCY, response, high=100e6, low=8e9) == pytest.approx(
        -ffe.boost_db(FREQUENCY, response), abs=1e-9)


def test_boost_between_sweep_points_is_interpolated():
    coarse = np.array([50e6, 200e6, 4e9, 16e9])
    response = np.array([1.0, 1.0, 2.0, 4.0])
    # 8 GHz lies halfway between 4 and 16 GHz in log frequency
    assert ffe.boost_db(coarse, response) == pytest.approx(20 * math.log10(3.0), abs=1e-9)


def test_boost_needs_the_frequencies_in_the_sweep():
    narrow = FREQUENCY[FREQUENCY <= 5e9]
    with pytest.raises(ffe.BenchError):
        ffe.boost_db(narrow, np.ones(narrow.size))


@pytest.mark.parametrize("frequency, response", [
    ([], []),
    (FREQUENCY, np.ones(FREQUENCY.size - 1)),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size)),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1.0)),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
])
def test_boost_rejects_missing_or_garbled_input(frequency, response):
    with pytest.raises(ffe.BenchError):
        ffe.boost_db(frequency, response)


# bandwidth

def test_bandwidth_of_a_single_pole():
    assert ffe.bandwidth_hz(FREQUENCY, single_pole(3, 20e9)) == pytest.approx(20e9, rel=0.01)


def test_bandwidth_catches_a_factor_of_two():
    assert ffe.bandwidth_hz(FREQUENCY, single_pole(3, 10e9)) == pytest.approx(10e9, rel=0.01)


def test_bandwidth_ignores_the_gain():
    assert ffe.bandwidth_hz(FREQUENCY, single_pole(-7, 20e9)) == pytest.approx(20e9, rel=0.01)


def test_bandwidth_of_a_flat_response_fails():
    with pytest.raises(ffe.BenchError):
        ffe.bandwidth_hz(FREQUENCY, np.ones(FREQUENCY.size))


def test_bandwidth_rejects_a_garbled_response():
    with pytest.raises(ffe.BenchError):
        ffe.bandwidth_hz(FREQUENCY, np.where(FREQUENCY > 1e10, np.inf, 1.0))


# gain from x0 to s

def test_path_gain_is_the_product_at_the_reference():
    frequency, hy, hs = ffe.read_ac(CASES / "ffe_ac_four_points.txt")
    assert ffe.path_gain(frequency, hy, hs) == pytest.approx(7.5)


def test_path_gain_of_two_poles_and_a_factor_of_two():
    hy, hs = single_pole(3, 15e9), single_pole(2.5, 13e9)
    assert ffe.path_gain(FREQUENCY, hy, hs) == pytest.approx(7.5, rel=1e-3)
    assert ffe.path_gain(FREQUENCY, hy, 2 * hs) == pytest.approx(15, rel=1e-3)


@pytest.mark.parametrize("hs", [np.ones(FREQUENCY.size - 1), np.where(FREQUENCY > 1e9, np.nan, 1.0), np.array([])])
def test_path_gain_rejects_a_missing_or_garbled_stage(hs):
    with pytest.raises(ffe.BenchError):
        ffe.path_gain(FREQUENCY, single_pole(3, 15e9), hs)


# offset spread

def test_three_sigma_known_answer():
    assert ffe.three_sigma([0.003, -0.004]) == pytest.approx(3 * math.sqrt(12.5e-6), rel=1e-9)


def test_three_sigma_counts_a_systematic_offset():
    assert ffe.three_sigma([0.002, 0.002, 0.002]) == pytest.approx(0.006, rel=1e-9)


def test_three_sigma_catches_a_factor_of_two():
    assert ffe.three_sigma([0.006, -0.008]) == pytest.approx(2 * ffe.three_sigma([0.003, -0.004]))


@pytest.mark.parametrize("values", [[], [0.001], [0.001, float("nan")], [[0.001, 0.002]]])
def test_three_sigma_rejects_missing_or_garbled_input(values):
    with pytest.raises(ffe.BenchError):
        ffe.three_sigma(values)


# tap monotonicity

LINE = np.arange(-15, 16) * 1e-3


def test_nonmonotonic_steps_counts_each_fall():
    bent = LINE.copy()
    bent[16] = bent[15]
    bent[25] = bent[23]
    assert ffe.nonmonotonic_steps(LINE) == 0
    assert ffe.nonmonotonic_steps(bent) == 2


@pytest.mark.parametrize("values", [LINE[:-1], np.where(LINE > 0, np.nan, LINE), []])
def test_tap_tables_reject_garbled_input(values):
    with pytest.raises(ffe.BenchError):
        ffe.nonmonotonic_steps(values)


# tap transconductance deck

def gm_log(table):
    return "".join(f"g{tap}_{column} = {table[tap][column]:.6e}\n"
                   for column in range(len(ffe.CODES)) for tap in range(ffe.TAPS))


def test_tap_gm_table_puts_each_value_in_its_row_and_column():
    table = np.outer([1.0, 2.0, 3.0, 4.0], LINE)
    assert ffe.tap_gm_table(gm_log(table)) == pytest.approx(table)
    swapped = gm_log(table).replace("g0_", "gx_").replace("g1_", "g0_").replace("gx_", "g1_")
    assert ffe.tap_gm_table(swapped)[0] == pytest.approx(table[1])


def test_tap_gm_table_fails_on_a_missing_or_garbled_value():
    log = gm_log(np.outer(np.ones(ffe.TAPS), LINE))
    with pytest.raises(ffe.BenchError):
        ffe.tap_gm_table(log.replace("g3_30 =", "g3_30 :"))
    with pytest.raises(ffe.BenchError):
        ffe.tap_gm_table(log.replace("g2_7 = ", "g2_7 = x"))


def test_tap_gm_deck_holds_y_per_tap_and_steps_every_code(signoff_files):
    deck = ffe.tap_gm_deck((0, 0, 0, 0), 0.5376, 0.7)
    for tap in range(ffe.TAPS):
        assert f" yp{tap} yn{tap} vbn vdd 0 comb_tap" in deck
        assert f"Vyp{tap} yp{tap} 0 0.537600" in deck and f"Vyn{tap} yn{tap} 0 0.537600" in deck
        assert f"Vx{tap}p sx{tap}p 0 dc 0.6 ac 0.5" in deck
    assert deck.count("ac lin 1 1.0 1.0") == len(ffe.CODES)
    blocks = deck.split("ac lin")
    # code -12 is the fourth operating point: bits 2, 3 and the sign high on every tap
    assert all(f"alter vtap{tap}_{index} dc = {level}" in blocks[3] for tap in range(ffe.TAPS)
               for index, level in enumerate((0, 0, 0.7, 0.7, 0.7)))
    assert "let g2_3 = real(i(vyp2) - i(vyn2))" in blocks[4]


# reading what ngspice wrote

def test_read_ac_four_points():
    frequency, hy, hs = ffe.read_ac(CASES / "ffe_ac_four_points.txt")
    assert list(frequency) == [1e8, 1e9, 8e9, 2e10]
    assert hy[2] == pytest.approx(1.5 - 1.5j)
    assert hs[3] == pytest.approx(0.5 - 1.0j)


@pytest.mark.parametrize("name", ["ffe_ac_short_row.txt", "ffe_ac_nan.txt", "ffe_ac_reversed.txt",
                                  "ffe_ac_three_vectors.txt", "ffe_ac_text.txt", "ffe_ac_empty.txt",
                                  "ffe_ac_not_there.txt"])
def test_read_ac_rejects_garbled_files(name):
    with pytest.raises(ffe.BenchError):
        ffe.read_ac(CASES / name)


def test_printed_values_must_all_be_there():
    log = "v(sp) = 5.379780e-01\nv(sn) = 5.372e-01\n"
    found = ffe.printed(log, ("v(sp)", "v(sn)"))
    assert found["v(sp)"] - found["v(sn)"] == pytest.approx(0.778e-3, rel=1e-6)
    with pytest.raises(ffe.BenchError):
        ffe.printed(log, ("v(sp)", "v(yp)"))
    with pytest.raises(ffe.BenchError):
        ffe.printed("v(sp) = 5.3.7\n", ("v(sp)",))


def test_bits_sign_and_magnitude():
    assert ffe.bits(-12) == [0, 0, 1, 1, 1]
    assert ffe.bits(15) == [1, 1, 1, 1, 0]
    assert ffe.bits(0) == [0, 0, 0, 0, 0]
    for code in (16, -16, 1.5):
        with pytest.raises(ffe.BenchError):
            ffe.bits(code)


def test_tap_sources_follow_the_bits():
    lines = ffe.tap_sources((1, -2, 0, 0)).splitlines()
    assert "Vtap0_0 tap0_0 0 {vdd}" in lines
    assert "Vtap1_1 tap1_1 0 {vdd}" in lines
    assert "Vtap1_4 tap1_4 0 {vdd}" in lines
    assert "Vtap1_0 tap1_0 0 0" in lines
    assert len(lines) == 20


# flattening and mismatch

LIBRARY = """.subckt pair inp inn outp outn tail vss
N1 outn inp tail vss nmos_lvt l=20n nfin=4
N2 outp inn tail vss nmos_lvt l=20n nfin=16
Cwire_x x 0 {wire_c}
.ends
.subckt stage a b c d vbn vss
xpair a b c d t vss pair
Nt t vbn vss vss nmos_lvt l=20n nfin=2
Rl c d {1k*rfac} m=1
.ends
"""


def test_flatten_maps_ports_and_prefixes_internal_nets():
    lines = ffe.flatten(ffe.subckts(LIBRARY), "stage", ["ip", "in", "op", "on", "vbn", "0"], "xs")
    assert "Nxs_xpair_1 on ip xs_t 0 nmos_lvt l=20n nfin=4" in lines
    assert "Nxs_t xs_t vbn 0 0 nmos_lvt l=20n nfin=2" in lines
    assert "Cxs_xpair_wire_x xs_xpair_x 0 {wire_c}" in lines
    assert "Rxs_l op on {1k*rfac} m=1" in lines
    assert len(lines) == 5


def test_flatten_rejects_a_wrong_node_count_or_unknown_cell():
    library = ffe.subckts(LIBRARY)
    with pytest.raises(ffe.BenchError):
        ffe.flatten(library, "stage", ["ip", "in", "op", "on", "vbn"], "xs")
    with pytest.raises(ffe.BenchError):
        ffe.flatten(library, "latch", ["a"], "xl")
    with pytest.raises(ffe.BenchError):
        ffe.subckts(".subckt pair a b\nN1 a b 0 0 nmos_lvt l=20n nfin=1\n")


def test_mismatch_scales_with_fins_and_repeats_per_seed():
    lines = [f"N{index} d g s 0 nmos_lvt l=20n nfin={4 if index % 2 else 16}" for index in range(4000)]
    drawn = ffe.with_mismatch(lines, seed=7)
    values = np.array([float(line.split("delvtrand=")[1]) for line in drawn])
    assert np.std(values[1::2]) == pytest.approx(0.010, rel=0.05)
    assert np.std(values[0::2]) == pytest.approx(0.005, rel=0.05)
    assert drawn == ffe.with_mismatch(lines, seed=7)
    assert drawn != ffe.with_mismatch(lines, seed=8)


def test_mismatch_rejects_a_transistor_without_fins_or_twice_drawn():
    with pytest.raises(ffe.BenchError):
        ffe.with_mismatch(["N1 d g s 0 nmos_lvt l=20n"], seed=1)
    with pytest.raises(ffe.BenchError):
        ffe.with_mismatch(["N1 d g s 0 nmos_lvt l=20n nfin=2 delvtrand=0.01"], seed=1)


def test_open_loop_patches_the_loop_tail_once():
    text = "Nat aux vbn vss vss nmos_lvt l=20n nfin=32\nNtail tail vbn vss vss nmos_lvt l=20n nfin=36\n"
    patched = ffe.open_loop(text)
    assert "Nat aux vss vss vss nmos_lvt" in patched
    assert "Ntail tail vbn vss" in patched
    with pytest.raises(ffe.BenchError):
        ffe.open_loop("Ntail tail vbn vss vss nmos_lvt l=20n nfin=36\n")


# the tap schematic

def test_comb_tap_netlist_is_binary_weighted():
    path = ROOT / "build" / "netlist" / "comb_tap.spice"
    assert path.is_file(), f"{path} is missing; run make netlist"
    ports, lines = ffe.subckts(path.read_text())["comb_tap"]
    assert ports == ["inp", "inn", "b0", "b1", "b2", "b3", "sign", "outp", "outn", "vbn", "vdd", "vss"]

    devices = []
    for line in lines:
        words = line.split()
        if words[0][0] in "nN":
            fins = [int(word[5:]) for word in words if word.startswith("nfin=")]
            assert len(fins) == 1 and "m=" not in line, line
            devices.append((words[1:5], words[5], fins[0]))
    assert len(devices) == 2 + 19 * 4 + 1

    for bit in range(4):
        unit = 2 ** bit
        tails = [(model, fins) for nodes, model, fins in devices if nodes[:2] == [f"s{bit}", "vbc"]]
        pairs = sorted((nodes[0], model, fins) for nodes, model, fins in devices if nodes[2] == f"s{bit}")
        switches = sorted((*nodes[:3], model, fins) for nodes, model, fins in devices
                          if nodes[0] in (f"gp{bit}", f"gn{bit}") and nodes[2] in ("inp", "inn"))
        assert tails == [("nmos_lvt", 16 * unit)]
        assert pairs == [("outn", "nmos_lvt", 12 * unit), ("outp", "nmos_lvt", 12 * unit)]
        assert switches == sorted((drain, select, source, "pmos_slvt", 6 * unit) for drain, select, source in (
            (f"gp{bit}", f"st{bit}", "inp"), (f"gn{bit}", f"st{bit}", "inn"),
            (f"gp{bit}", f"cr{bit}", "inn"), (f"gn{bit}", f"cr{bit}", "inp")))
    assert sum(fins == 1 for _, _, fins in devices) == 2 + 12 * 4

    # the tails' own reference, one unit tail as a diode behind a filter to vbc
    assert [(model, fins) for nodes, model, fins in devices if nodes == ["vbd", "vbd", "vss", "vss"]] == \
        [("nmos_lvt", 16)]
    assert not any("vbn" in nodes for nodes, _, _ in devices)
    passives = {tuple(line.split()[1:3]) for line in lines if line[0] in "rRcC" and "wire_c" not in line}
    assert {("vdd", "vbd"), ("vbd", "vbc"), ("vbc", "vss")} <= passives


def test_comb_load_tails_take_the_cells_own_reference():
    path = ROOT / "build" / "netlist" / "comb_load.spice"
    assert path.is_file(), f"{path} is missing; run make netlist"
    ports, lines = ffe.subckts(path.read_text())["comb_load"]
    assert ports == ["yp", "yn", "vbn", "vdd", "vss"]
    devices = {line.split()[0].lower(): line.split()[1:6] for line in lines if line[0] in "nN"}
    assert not any("vbn" in nodes for nodes in devices.values())
    for name in ("npt", "nst", "ns6", "nbt", "nxtp", "nxtn"):
        assert devices[name][1] == "vbc", name
    assert devices["nref"] == ["vbd", "vbd", "vss", "vss", "nmos_lvt"]
    passives = {tuple(line.split()[1:3]) for line in lines if line[0] in "rRcC" and "wire_c" not in line}
    assert {("vdd", "vbd"), ("vbd", "vbc"), ("vbc", "vss")} <= passives


# y common mode over several code sets

def test_lowest_common_mode_in_either_order():
    high = {"v(yp)": 0.54, "v(yn)": 0.52}
    low = {"v(yp)": 0.49, "v(yn)": 0.47}
    assert ffe.lowest_common_mode([high, low]) == pytest.approx(0.48)
    assert ffe.lowest_common_mode([low, high]) == pytest.approx(0.48)


def test_lowest_common_mode_rejects_missing_or_garbled_points():
    with pytest.raises(ffe.BenchError):
        ffe.lowest_common_mode([])
    with pytest.raises(ffe.BenchError):
        ffe.lowest_common_mode([{"v(yp)": 0.5, "v(yn)": math.nan}])
    with pytest.raises(KeyError):
        ffe.lowest_common_mode([{"v(yp)": 0.5}])


# superposition of the taps

def tap_rows(*weights):
    """Flat tap responses with the given weights, zero for the taps left out."""
    rows = np.zeros((ffe.TAPS, FREQUENCY.size), dtype=complex)
    for tap, weight in enumerate(weights):
        rows[tap] = weight
    return rows


def test_superposition_of_equal_responses_is_zero():
    rows = tap_rows(15, -12)
    assert ffe.superposition_error_pct(FREQUENCY, rows, rows) == pytest.approx(0.0, abs=1e-9)


def test_superposition_of_a_scaled_response():
    rows = tap_rows(15, -12, 3, -1)
    assert ffe.superposition_error_pct(FREQUENCY, 1.1 * rows, rows) == pytest.approx(10.0, rel=1e-9)
    assert ffe.superposition_error_pct(FREQUENCY, 0.5 * rows, rows) == pytest.approx(50.0, rel=1e-9)


def test_superposition_known_answer_with_the_delay():
    # 1 - z^-1 alone against 1 - 0.5 z^-1 together: 0.5 apart everywhere, and the sum peaks at 2 at 8 GHz
    assert ffe.superposition_error_pct(FREQUENCY, tap_rows(1, -0.5), tap_rows(1, -1)) == pytest.approx(25.0, rel=1e-6)


def test_superposition_catches_swapped_taps():
    # 1 - 0.5 z^-1 against -0.5 + z^-1 either way round: 1.5 (1 - z^-1) apart, 3 at 8 GHz, where each sum is 1.5
    assert ffe.superposition_error_pct(FREQUENCY, tap_rows(-0.5, 1), tap_rows(1, -0.5)) == pytest.approx(200.0, rel=1e-6)
    assert ffe.superposition_error_pct(FREQUENCY, tap_rows(1, -0.5), tap_rows(-0.5, 1)) == pytest.approx(200.0, rel=1e-6)
    # with the taps' delays left out the swap would go unseen
    assert ffe.superposition_error_pct(FREQUENCY, tap_rows(-0.5, 1), tap_rows(1, -0.5), delay=0) == pytest.approx(0.0, abs=1e-9)


def test_superposition_counts_a_tap_the_model_leaves_out():
    # a tap at code 0 that still passes 0.3 adds 0.3 to a flat sum of 3
    assert ffe.superposition_error_pct(FREQUENCY, tap_rows(3, 0, 0, 0.3), tap_rows(3)) == pytest.approx(10.0, rel=1e-9)


def test_superposition_only_reads_the_band():
    alone = tap_rows(1)
    together = alone.copy()
    together[0, FREQUENCY > 9e9] = 5
    assert ffe.superposition_error_pct(FREQUENCY, together, alone) == pytest.approx(0.0, abs=1e-9)
    together[0, FREQUENCY == 8e9] = 1.2
    assert ffe.superposition_error_pct(FREQUENCY, together, alone) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("frequency, together, alone", [
    (FREQUENCY, tap_rows(1)[:3], tap_rows(1)),
    (FREQUENCY, tap_rows(1), tap_rows(1)[:, :-1]),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, 1.0) * tap_rows(1), tap_rows(1)),
    (FREQUENCY, tap_rows(1), tap_rows()),
    (FREQUENCY[::-1], tap_rows(1), tap_rows(1)),
    (FREQUENCY[FREQUENCY > 9e9], tap_rows(1)[:, FREQUENCY > 9e9], tap_rows(1)[:, FREQUENCY > 9e9]),
])
def test_superposition_rejects_missing_or_garbled_input(frequency, together, alone):
    with pytest.raises(ffe.BenchError):
        ffe.superposition_error_pct(frequency, together, alone)


def test_superposition_runs_drive_each_input_then_each_tap_alone():
    runs = ffe.superposition_runs((15, -12, 0, 0))
    assert runs == [("together0", (15, -12, 0, 0), 0), ("together1", (15, -12, 0, 0), 1),
                    ("together2", (15, -12, 0, 0), 2), ("together3", (15, -12, 0, 0), 3),
                    ("alone0", (15, 0, 0, 0), 0), ("alone1", (0, -12, 0, 0), 1)]
    assert len(ffe.superposition_runs(ffe.LARGEST)) == 2 * ffe.TAPS


def test_superposition_deck_drives_one_input_a_run(signoff_files):
    deck = ffe.superposition_deck((15, -12, 0, 0), 0.7)
    blocks = deck.split(f"ac {ffe.BOOST_SWEEP}")[:-1]
    assert len(blocks) == 6
    # alone1: tap 1 at -12 (bits 2, 3 and the sign), tap 0 off, and only x1 driven
    last = blocks[5]
    assert all(f"alter vtap0_{index} dc = 0" in last for index in range(5))
    assert all(f"alter vtap1_{index} dc = {level}" in last for index, level in enumerate((0, 0, 0.7, 0.7, 0.7)))
    assert "alter vx1p ac = 0.5" in last and "alter vx1n ac = -0.5" in last
    assert all(f"alter vx{tap}p ac = 0" in last for tap in (0, 2, 3))
    assert "let h = (v(yp) - v(yn)) / (v(x1p) - v(x1n))\nwrdata alone1.txt" in deck


def test_read_tap_response_three_points():
    frequency, response = ffe.read_tap_response(CASES / "ffe_tap_three_points.txt")
    assert list(frequency) == [1e8, 1e9, 8e9]
    assert response[2] == pytest.approx(1.0 - 1.0j)


@pytest.mark.parametrize("name", ["ffe_tap_nan.txt", "ffe_tap_three_columns.txt", "ffe_tap_short_row.txt",
                                  "ffe_tap_reversed.txt", "ffe_tap_not_there.txt"])
def test_read_tap_response_rejects_garbled_files(name):
    with pytest.raises(ffe.BenchError):
        ffe.read_tap_response(CASES / name)


def write_tap(path, frequency, response):
    columns = np.column_stack([frequency, response.real, frequency, response.imag])
    np.savetxt(path, columns)


def test_superposition_reads_what_the_deck_wrote(signoff_files, monkeypatch):
    frequency = np.array([1e8, 1e9, 4e9, 8e9])
    monkeypatch.setattr(ffe, "simulate", lambda deck, folder, name: "")
    folder = signoff_files
    for tap, (together, alone) in enumerate(((1, 1), (-0.5, -1), (0, None), (0, None))):
        write_tap(folder / f"together{tap}.txt", frequency, np.full(4, together, dtype=complex))
        if alone is not None:
            write_tap(folder / f"alone{tap}.txt", frequency, np.full(4, alone, dtype=complex))
    assert ffe.superposition((15, -12, 0, 0), folder) == pytest.approx(25.0, rel=1e-6)

    (folder / "alone1.txt").unlink()
    with pytest.raises(ffe.BenchError):
        ffe.superposition((15, -12, 0, 0), folder)
    write_tap(folder / "alone1.txt", frequency * 2, np.full(4, -1, dtype=complex))
    with pytest.raises(ffe.BenchError):
        ffe.superposition((15, -12, 0, 0), folder)


def test_comb_load_booster_moves_the_sources():
    path = ROOT / "build" / "netlist" / "comb_load.spice"
    assert path.is_file(), f"{path} is missing; run make netlist"
    _, lines = ffe.subckts(path.read_text())["comb_load"]
    devices = {line.split()[0].lower(): line.split()[1:6] for line in lines if line[0] in "nN"}
    # the booster's output reaches y only through the sources' reference
    assert not any(nodes[1] == "vb" and nodes[0] in ("yp", "yn") for nodes in devices.values())
    assert devices["nbv"][:3] == ["vpb", "bm", "vss"]
    assert devices["nlp"][:2] == ["yp", "vpb"] and devices["nln"][:2] == ["yn", "vpb"]


def test_largest_sets_sit_at_the_logic_code_sum_limit():
    for codes in (ffe.LARGEST, ffe.LARGEST_SAME_SIGN):
        assert sum(abs(code) for code in codes) == logic.SUM_LIMIT
        assert all(codes) and max(map(abs, codes)) - min(map(abs, codes)) <= 1
    assert [abs(code) for code in ffe.LARGEST] == list(ffe.LARGEST_SAME_SIGN)
    assert ffe.LARGEST[1] < 0 < ffe.LARGEST[2] and ffe.LARGEST[3] < 0
    assert ffe.LARGEST_ALONE == (ffe.LARGEST[0], 0, 0, 0)
    assert sum(abs(code) for code in ffe.STRONGEST) <= logic.SUM_LIMIT


def test_worst_ratio_is_the_one_farthest_from_one_in_either_order():
    assert ffe.worst_ratio([0.9, 1.15]) == 1.15
    assert ffe.worst_ratio([1.15, 0.9]) == 1.15
    assert ffe.worst_ratio([1.05, 0.8]) == 0.8
    assert ffe.worst_ratio([0.8, 1.05]) == 0.8


@pytest.mark.parametrize("ratios", [[], [1.0, math.nan], [0.0], [-1.0]])
def test_worst_ratio_rejects_missing_or_garbled_ratios(ratios):
    with pytest.raises(ffe.BenchError):
        ffe.worst_ratio(ratios)

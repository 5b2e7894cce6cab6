import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from tools import mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "mismatch_die.sp").read_text()
WRAPPED = {"wrapped": ("xinner", "xstage")}
ORDER = ["xstage.xfirst.Ninp", "xstage.xfirst.Ninn", "xstage.xfirst.Ntail",
         "xstage.xsecond.Ninp", "xstage.xsecond.Ninn", "xstage.xsecond.Ntail",
         "xlast.Ninp", "xlast.Ninn", "xlast.Ntail", "xbuf.Np", "xbuf.Nn"]


def build(seed=1, text=NETLIST):
    return mismatch.build(text, seed, wrappers=WRAPPED)


def offsets(library):
    """Every copy's transistor offsets by copy name and device."""
    found, current = {}, None
    for line in library.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
        elif words and words[0][0] == "N":
            found[(current, words[0])] = float(re.search(r"delvtrand=(\S+)", line).group(1))
    return found


# draws

def test_every_instance_gets_its_own_copy_and_draws():
    library, draws, paths = build()
    assert [path for path, _, _ in draws] == ORDER
    assert {path: name for path, (_, name) in paths.items()} == {
        "": "rx_lane_die", "xstage": "stage_die_xstage", "xstage.xfirst": "pair_die_xstage_xfirst",
        "xstage.xsecond": "pair_die_xstage_xsecond", "xlast": "pair_die_xlast", "xbuf": "buffer_die_xbuf",
        "<wrapped>": "wrapped_die"}
    found = offsets(library)
    assert len(found) == len(ORDER)
    pairs = ["pair_die_xstage_xfirst", "pair_die_xstage_xsecond", "pair_die_xlast"]
    inputs = [found[(name, "Ninp")] for name in pairs]
    assert len(set(inputs)) == 3
    assert found[(pairs[0], "Ninp")] != found[(pairs[0], "Ninn")]
    for path, fins, value in draws:
        *where, device = path.split(".")
        assert found[(mismatch.copy_name(paths[".".join(where)][0], tuple(where)), device)] == pytest.approx(value, rel=1e-5)
        assert fins in (1, 4, 16)


def test_copies_call_copies_and_the_wrapper_calls_the_die_instance():
    library, _, _ = build()
    assert re.search(r"(?m)^xfirst inp inn mp mn vdd vss pair_die_xstage_xfirst$", library)
    assert re.search(r"(?m)^xsecond mp mn outp outn vdd vss pair_die_xstage_xsecond$", library)
    assert re.search(r"(?m)^xstage inp inn ap an vdd vss stage_die_xstage$", library)
    assert re.search(r"(?m)^xinner inp inn outp outn vdd vss stage_die_xstage$", library)
    assert re.search(r"(?m)^Rloadp vdd outp 1k$", library)
    assert not re.search(r"(?m) (pair|stage|buffer)$", library)
    assert library.count(".subckt") == library.count(".ends") == 7


def test_a_seed_repeats_and_another_differs():
    first, draws_one, _ = build(1)
    again, _, _ = build(1)
    other, draws_two, _ = build(2)
    assert first == again
    assert [value for _, _, value in draws_one] != [value for _, _, value in draws_two]
    expected = np.random.default_rng(1).normal(0.0, mismatch.SIGMA_ONE_FIN / 4)
    assert draws_one[0][2] == pytest.approx(expected, rel=1e-12)


def test_sigma_scales_as_one_over_root_fins():
    wide, narrow, single = [], [], []
    for seed in range(1, 1201):
        _, draws, _ = mismatch.build(NETLIST, seed, wrappers={})
        wide.append(draws[0][2])
        narrow.append(draws[2][2])
        single.append(draws[9][2])
    assert np.std(wide) == pytest.approx(0.020 / 4, rel=0.08)
    assert np.std(narrow) == pytest.approx(0.020 / 2, rel=0.08)
    assert np.std(single) == pytest.approx(0.020, rel=0.08)


@pytest.mark.parametrize("case, message", [
    ("mismatch_die_drawn.sp", "already carries"),
    ("mismatch_die_no_fins.sp", "without a fin count"),
    ("mismatch_die_truncated.sp", "has no .ends"),
])
def test_a_bad_netlist_fails(case, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        build(text=(CASES / case).read_text())


def test_a_missing_top_or_cell_fails():
    with pytest.raises(mismatch.MismatchError, match="rx_lane is not"):
        build(text=NETLIST.replace("rx_lane", "other"))
    with pytest.raises(mismatch.MismatchError, match="buffer under xbuf"):
        build(text=NETLIST.replace(".subckt buffer", ".subckt buffer2"))
    with pytest.raises(mismatch.MismatchError, match="multiplier"):
        build(text=NETLIST.replace("nfin=1\n", "nfin=1 m=2\n"))


# placement

DECK = """* bench title
.include header.spice
vdd vdd 0 0.7
xlast a b c d vdd 0 pair
xfirst a b
+ c d vdd 0 pair
xlane a b c d vdd 0 rx_lane
xdrv 0 vddc in out INVx1_ASAP7_75t_R
.subckt local a b
xinside a b 0 0 vdd 0 pair
.ends local
.end
"""


def test_place_puts_each_instance_on_its_copy():
    _, _, paths = build()
    placed = mismatch.place(DECK, "/die/die_seed1.sp", paths).splitlines()
    assert placed[:2] == ["* bench title", ".include /die/die_seed1.sp"]
    assert "xlast a b c d vdd 0 pair_die_xlast" in placed
    assert placed[placed.index("xfirst a b") + 1] == "+ c d vdd 0 pair_die_xstage_xfirst"
    assert "xlane a b c d vdd 0 rx_lane_die" in placed
    assert "xdrv 0 vddc in out INVx1_ASAP7_75t_R" in placed
    assert "xinside a b 0 0 vdd 0 pair" in placed


def test_place_fails_on_an_instance_that_stands_for_none():
    _, _, paths = build()
    with pytest.raises(mismatch.MismatchError, match="xother of pair"):
        mismatch.place(DECK.replace("xlast", "xother"), "die.sp", paths)


def test_the_bench_names_reach_the_lane_instances():
    paths = {"": ("rx_lane", "rx_lane_die"), "xdeser.xsde": ("slicer", "s0"), "xdeser.xsdo": ("slicer", "s1"),
             "xdeser.xsee": ("slicer", "s2"), "xdeser.xseo": ("slicer", "s3"),
             "xcombiner": ("combiner", "c"), "xcomparators.xhi": ("cmp_mod", "hi"),
             "xcomparators.xlo": ("cmp_mod", "lo"), "<clocking>": ("clocking", "clocking_die")}
    assert [mismatch.die_name(f"xslicer{index}", "slicer", paths) for index in range(4)] == ["s0", "s1", "s2", "s3"]
    assert mismatch.die_name("xslicer", "slicer", paths) == "s0"
    assert mismatch.die_name("xcomb", "combiner", paths) == "c"
    assert mismatch.die_name("xhi", "cmp_mod", paths) == "hi"
    assert mismatch.die_name("xlo", "cmp_mod", paths) == "lo"
    assert mismatch.die_name("xclocking", "clocking", paths) == "clocking_die"
    assert mismatch.die_name("xchannel", "channel", paths) is None
    with pytest.raises(mismatch.MismatchError):
        mismatch.die_name("x_m01", "cmp_mod", paths)


# the hook

def test_the_hook_leaves_decks_alone_without_a_seed(monkeypatch, tmp_path):
    monkeypatch.delenv(mismatch.SEED_VARIABLE, raising=False)
    assert ngspice.on_die(DECK, tmp_path) == DECK


def test_the_hook_places_decks_and_spares_the_nominal_folders(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(mismatch.SEED_VARIABLE, "2")
    monkeypatch.setattr(mismatch, "LEVELS", ())
    monkeypatch.setattr(mismatch, "WRAPPERS", WRAPPED)
    monkeypatch.setattr(mismatch, "_built", {})
    placed = ngspice.on_die(DECK, tmp_path / "pulse_ac")
    assert f".include {tmp_path / 'die_seed2.sp'}" in placed
    assert "xlast a b c d vdd 0 pair_die_xlast" in placed
    assert (tmp_path / "die_seed2.sp").read_text().count("delvtrand=") == len(ORDER)
    assert ngspice.on_die(DECK, tmp_path / "trip") == DECK


@pytest.mark.parametrize("value", ["0", "one", "-1"])
def test_a_bad_seed_fails(monkeypatch, value):
    monkeypatch.setenv(mismatch.SEED_VARIABLE, value)
    with pytest.raises(mismatch.MismatchError, match="not a seed"):
        mismatch.seed()


# the die's comparators

LEVEL = 14 * 0.3 / 31
PAIRS = {"s": (), "ref": (), "x0": (), "x1": (), "x2": (), "x3": ()}


def test_operating_point_reads_offsets_and_commons():
    offsets, commons = mismatch.operating_point((CASES / "mismatch_operating.log").read_text(), PAIRS)
    assert offsets["ref"] - LEVEL == pytest.approx(0.002, abs=1e-6)
    assert [offsets[f"x{tap}"] for tap in range(4)] == [0.010, -0.020, 0.004, 0.0]
    assert [commons[f"x{tap}"] for tap in range(4)] == [0.520, 0.521, 0.522, 0.523]
    assert commons["s"] == 0.537


def test_operating_point_fails_on_a_missing_value():
    with pytest.raises(mismatch.MismatchError, match="common_x2"):
        mismatch.operating_point((CASES / "mismatch_operating_missing.log").read_text(), PAIRS)


OFFSETS = {"ref": LEVEL + 0.002, "s": 0.0, "x0": 0.010, "x1": -0.020, "x2": 0.004, "x3": 0.0}
TRIPS = {"hi": 0.005, "lo": -0.003, "sx0": 0.001, "sx1": -0.002, "sx2": 0.003, "sx3": -0.004}
NOMINAL_OFFSETS = {"ref": LEVEL - 0.001, "s": 0.0, "x0": 0.0005, "x1": 0.0, "x2": -0.0005, "x3": 0.0}
NOMINAL_TRIPS = {"hi": 0.0015, "lo": 0.0025, "sx0": 0.0, "sx1": 0.0005, "sx2": 0.0, "sx3": -0.0005}
GAINS = [2.0, 1.5, 1.0, 0.5]


def test_referred_offsets_are_the_die_less_nominal_through_each_tap_gain():
    found = mismatch.referred((OFFSETS, TRIPS), (NOMINAL_OFFSETS, NOMINAL_TRIPS), GAINS)
    assert found["hi"] == pytest.approx(0.003 + 0.0035)
    assert found["lo"] == pytest.approx(-(0.003 - 0.0055))
    assert found["sign"] == pytest.approx([-0.002, 0.00375, -0.003, 0.00175])
    assert found["fixed"] == pytest.approx([0.019, -0.030, 0.0045, 0.0])
    assert found["chop"] == 0
    swapped = mismatch.referred((NOMINAL_OFFSETS, NOMINAL_TRIPS), (OFFSETS, TRIPS), GAINS)
    assert swapped["hi"] == pytest.approx(-found["hi"])


def test_a_referred_die_fires_where_its_comparators_trip():
    from model.link import Comparators

    zero = ({name: LEVEL if name == "ref" else 0.0 for name in OFFSETS}, {name: 0.0 for name in TRIPS})
    die = Comparators(**mismatch.referred((OFFSETS, TRIPS), zero, GAINS))
    for tap in range(4):
        # the tap's signal at x_k just above and below the trip, less the tap's own DC offset
        for step, fires in ((1e-4, True), (-1e-4, False)):
            part = (TRIPS[f"sx{tap}"] + step - OFFSETS[f"x{tap}"]) * GAINS[tap]
            assert (part + die.fixed[tap] + die.sign[tap] >= 0) == fires
    # hi sees s against the die's DAC level plus its trip, lo sees -s the same way
    assert LEVEL + die.hi == pytest.approx(OFFSETS["ref"] + TRIPS["hi"])
    assert -LEVEL + die.lo == pytest.approx(-(OFFSETS["ref"] + TRIPS["lo"]))


def search_columns(trip_points, count=9):
    """The search deck's columns for comparators that trip at the given levels, the integrator
    stepping against each decision as the deck's drive moves it."""
    from benches import cmp

    time = np.arange(0, cmp.STROBE_START + count * cmp.STROBE_PERIOD, 1e-12)
    columns = [np.zeros_like(time)]
    for trip in trip_points:
        level, outp = np.zeros_like(time), np.zeros_like(time)
        value = 0.0
        for index in range(count):
            rise = cmp.STROBE_START + index * cmp.STROBE_PERIOD
            after = time >= rise
            level[after] = value
            high = value > trip
            outp[time >= rise + 30e-12] = 0.7 if high else 0.0
            if index < len(cmp.OFFSET_STEPS):
                value -= cmp.OFFSET_STEPS[index] if high else -cmp.OFFSET_STEPS[index]
        columns += [level, outp, 0.7 - outp]
    return time, np.column_stack(columns)


def test_trips_find_each_comparator_within_the_last_step():
    time, columns = search_columns([0.0137, -0.0421])
    found = mismatch.trips(time, columns, ["hi", "sx0"], 9, 0.7)
    assert found["hi"] == pytest.approx(0.0137, abs=0.0005)
    assert found["sx0"] == pytest.approx(-0.0421, abs=0.0005)


def test_trips_fail_on_swapped_outputs_or_a_missing_column():
    time, columns = search_columns([0.0137])
    swapped = columns[:, [0, 1, 3, 2]]
    with pytest.raises(mismatch.MismatchError, match="hi"):
        mismatch.trips(time, swapped, ["hi"], 9, 0.7)
    with pytest.raises(mismatch.MismatchError, match="columns"):
        mismatch.trips(time, columns[:, :3], ["hi"], 9, 0.7)


DIE_DECK = " ".join(["cmp_mod_die_xcomparators_xhi", "cmp_mod_die_xcomparators_xlo", "cmp_sign_die_xcomparators_xsx3",
                     "cmp_iso_die_xcomparators_xiso3"])


def fake_searches(monkeypatch, die, nominal):
    found = {"comparators_die": (*die, DIE_DECK), "comparators_nominal": (*nominal, "nominal deck")}
    monkeypatch.setattr(mismatch, "comparator_search", lambda vdd, section, name: found[name])


def test_comparator_offsets_take_the_nominal_decks_off(monkeypatch):
    fake_searches(monkeypatch, (OFFSETS, TRIPS), (NOMINAL_OFFSETS, NOMINAL_TRIPS))
    found = mismatch.comparator_offsets(0.7, {}, GAINS)
    assert found["model"]["hi"] == pytest.approx(0.0065)
    assert found["die"] == (OFFSETS, TRIPS) and found["nominal"] == (NOMINAL_OFFSETS, NOMINAL_TRIPS)


def test_comparator_offsets_fail_when_the_die_is_nominal(monkeypatch):
    fake_searches(monkeypatch, (NOMINAL_OFFSETS, NOMINAL_TRIPS), (NOMINAL_OFFSETS, NOMINAL_TRIPS))
    with pytest.raises(mismatch.MismatchError, match="not applied"):
        mismatch.comparator_offsets(0.7, {}, GAINS)


def test_comparator_offsets_fail_when_a_search_missed_the_die(monkeypatch):
    monkeypatch.setattr(mismatch, "comparator_search", lambda vdd, section, name: (OFFSETS, TRIPS, "plain deck"))
    with pytest.raises(mismatch.MismatchError, match="did not reach"):
        mismatch.comparator_offsets(0.7, {}, GAINS)

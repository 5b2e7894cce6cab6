import pathlib
import re

import numpy as np
import pytest

from benches import cmp, lane
from benches import pi as interpolator

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CIRCUITS = lane.subcircuits(CASES / "clock_start.sp")
COMPARATORS = lane.subcircuits(CASES / "comparator_start.sp")


def levels_of(text):
    return {node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", text)}


def start(clock, plus=0.57, minus=0.53):
    levels = {"0": False, "vdd": True, "ck": clock, "ckb": not clock, "sp": plus, "sn": minus}
    return levels_of(lane.latch_start("xtop sp sn ck ckb q0 vdd 0 top", 0.7, levels, CIRCUITS))


def deck_lines():
    ports = ["cki_p", "cki_n", "ckq_p", "ckq_n", *lane.PI_LINES, "dck_p", "dck_n", "eck_p", "eck_n",
             "vbn", "vdd", "0"]
    return ["xclocking " + " ".join(ports) + " clocking",
            "xdeser sp sn dck_p dck_n eck_p eck_n " + " ".join(lane.OUTPUTS) + " vdd 0 deser"]


def sample(strobe, s=(0.62, 0.42), reference=(0.60, 0.46), isolated=(0.51, 0.49)):
    levels = {"0": False, "vdd": True, "st": strobe}
    for names, values in ((("sp", "sn"), s), (("rp", "rn"), reference), (("ip", "in"), isolated)):
        if values is not None:
            levels.update(zip(names, values))
    return levels_of(lane.latch_start("xs sp sn rp rn ip in st hi sx vdd 0 sample", 0.7, levels, COMPARATORS))


def gated(enable, held=None, pair=False):
    levels = {"0": False, "vdd": True, "en": enable, "xg.xconv.cp": pair, **(held or {})}
    return lane.latch_start("xg en strobe idle vdd 0 gated", 0.7, levels, COMPARATORS)


def netlisted():
    if not (ROOT / "build" / "lane" / "deser.sp").is_file():
        pytest.fail("build/lane/deser.sp is missing; run make netlist")


def skew_start(monkeypatch):
    return levels_of("\n".join(line for line in skew_lines(monkeypatch) if line.startswith(".ic")))


def skew_lines(monkeypatch):
    netlisted()
    monkeypatch.setattr(lane, "library", lambda blocks: "")
    monkeypatch.setattr(lane, "inverter", lambda folder: "")
    return cmp.skew_deck(0.7, ROOT)[0].splitlines()


# known answers

def test_divider_closes_the_latch_its_clock_selects():
    high, low = start(True), start(False)
    assert high["xtop.xinner.xdiv.x1"] == 0.0 and high["xtop.half"] == 0.7
    assert low["xtop.xinner.xdiv.x1"] == 0.7 and low["xtop.half"] == 0.0
    for levels in (high, low):
        assert levels["xtop.xinner.quarter"] == 0.0 and levels["xtop.xinner.quarterb"] == 0.7
        assert levels["xtop.halfb"] == 0.7 - levels["xtop.half"]


def test_latches_hold_their_input_open_or_closed():
    for clock in (True, False):
        levels = start(clock)
        assert levels["xtop.xinner.held"] == levels["xtop.xinner.s"] == 0.7
        assert levels["xtop.xinner.xhold.x"] == 0.0
        assert levels["q0"] == 0.7 and levels["xtop.xinner.xpass.x"] == 0.0


def test_slicer_starts_on_its_input_sign():
    plus, minus = start(True, 0.57, 0.53), start(True, 0.53, 0.57)
    assert (plus["xtop.xinner.s"], plus["xtop.xinner.sb"]) == (0.7, 0.0)
    assert (minus["xtop.xinner.s"], minus["xtop.xinner.sb"]) == (0.0, 0.7)
    assert (plus["xtop.xinner.xsample.setb"], plus["xtop.xinner.xsample.rstb"]) == (0.0, 0.7)
    assert (minus["xtop.xinner.xsample.setb"], minus["xtop.xinner.xsample.rstb"]) == (0.7, 0.0)
    assert minus["q0"] == 0.0


def test_a_resetting_slicer_keeps_its_precharge():
    levels = start(False)
    assert "xtop.xinner.xsample.setb" not in levels and levels["xtop.xinner.s"] == 0.7


def test_a_slicer_line_starts_alone():
    levels = {"sp": 0.53, "sn": 0.57, "ck": True}
    text = lane.latch_start("xload sp sn ck outp outn vdd 0 slicer", 0.7, levels, CIRCUITS)
    assert levels_of(text) == {"outp": 0.0, "outn": 0.7, "xload.setb": 0.7, "xload.rstb": 0.0}


def test_a_strobed_comparator_decides_on_its_inputs():
    high = sample(True)
    assert (high["hi"], high["xs.hib"], high["xs.xhi.setb"], high["xs.xhi.rstb"]) == (0.7, 0.0, 0.0, 0.7)
    assert (high["sx"], high["xs.sxb"], high["xs.xsign.setb"], high["xs.xsign.rstb"]) == (0.7, 0.0, 0.0, 0.7)
    low = sample(True, s=(0.42, 0.62), isolated=(0.49, 0.51))
    assert (low["hi"], low["xs.hib"], low["xs.xhi.setb"]) == (0.0, 0.7, 0.7)
    assert (low["sx"], low["xs.sxb"], low["xs.xsign.setb"]) == (0.0, 0.7, 0.7)


def test_the_modulus_comparator_weighs_s_against_the_reference():
    assert sample(True, s=(0.57, 0.47))["hi"] == 0.0
    assert sample(True, s=(0.62, 0.42), reference=(0.68, 0.38))["hi"] == 0.0
    assert sample(True, s=(0.62, 0.42), reference=(0.38, 0.68))["hi"] == 0.7


def test_a_comparator_in_reset_starts_low_without_its_inputs():
    levels = sample(False, s=None, reference=None, isolated=None)
    assert (levels["hi"], levels["xs.hib"], levels["sx"], levels["xs.sxb"]) == (0.0, 0.7, 0.0, 0.7)
    assert not any(node.endswith(("setb", "rstb")) for node in levels)


def test_a_gate_passes_its_level_on_without_a_start():
    lines = ["xg en strobe idle vdd 0 gated", "xl strobe vdd 0 q vdd 0 hold", "xm idle vdd 0 r vdd 0 hold"]
    for enable, pair in ((True, False), (False, False), (True, True), (False, True)):
        levels = {"0": False, "vdd": True, "en": enable, "xg.xconv.cp": pair}
        started = levels_of(lane.latch_start(lines, 0.7, levels, COMPARATORS))
        assert "strobe" not in started and "idle" not in started
        # strobe gates clkb, the converter's low output, and idle gates clk
        assert started["q"] == (0.7 if enable and not pair else 0.0)
        assert started["r"] == (0.7 if enable and pair else 0.0)


def test_a_level_from_a_later_line_reaches_an_earlier_one():
    lines = ["xg en strobe idle vdd 0 gated", "xl d vdd 0 en vdd 0 hold", "xm strobe vdd 0 q vdd 0 hold"]
    for data in (True, False):
        levels = {"0": False, "vdd": True, "d": data, "xg.xconv.cp": False}
        started = levels_of(lane.latch_start(lines, 0.7, levels, COMPARATORS))
        assert started["en"] == started["q"] == (0.7 if data else 0.0)


# bad inputs

def test_a_leaf_that_holds_no_state_fails():
    with pytest.raises(lane.BenchError, match="no start for ckgate"):
        lane.latch_start("xgate ck vdd out vdd 0 ckgate", 0.7, {"ck": True}, CIRCUITS)


def test_a_net_without_a_level_fails():
    with pytest.raises(lane.BenchError, match="no start for"):
        lane.latch_start("xtop sp sn ck ckb q0 vdd 0 top", 0.7, {"ck": True, "ckb": False}, CIRCUITS)


def test_a_strobed_comparator_without_input_levels_fails():
    with pytest.raises(lane.BenchError, match=r"no start for xs\.xsign$"):
        sample(True, isolated=None)
    with pytest.raises(lane.BenchError, match=r"no start for xs\.xhi$"):
        sample(True, reference=None)
    with pytest.raises(lane.BenchError, match=r"no start for xs\.xhi, xs\.xsign$"):
        sample(None)


def test_a_gate_without_its_enable_fails():
    with pytest.raises(lane.BenchError, match=r"no start for xg\.xgate$"):
        gated(None)


def test_a_converter_without_its_pair_level_fails():
    with pytest.raises(lane.BenchError, match=r"no start for xg\.xconv, xg\.xgate, xg\.xidle$"):
        gated(True, pair=None)


def test_a_held_level_against_its_gate_fails():
    with pytest.raises(lane.BenchError, match="against its gate"):
        gated(True, {"strobe": False})
    assert "strobe" not in levels_of(gated(False, {"strobe": False}))


def test_a_wrong_port_count_fails():
    with pytest.raises(lane.BenchError, match="ports"):
        lane.latch_start("xtop sp sn ck ckb vdd 0 top", 0.7, {}, CIRCUITS)


def test_a_garbled_netlist_fails():
    with pytest.raises(lane.BenchError, match="continuation"):
        lane.subcircuits(CASES / "clock_start_garbled.sp")


# the deck's own start

def test_rest_levels_follow_the_converter_start():
    levels = levels_of(interpolator.converter_start(0.7))
    for converter, clock in (("xcmd", "dck"), ("xcme", "eck")):
        low = levels[f"xclocking.xstrobed.{converter}.cp"] == 0.0
        assert low and levels[f"xclocking.xstrobed.{converter}.cn"] == 0.7
        assert not lane.CLOCK_REST[f"{clock}_p"] and lane.CLOCK_REST[f"{clock}_n"]
    high = levels_of(interpolator.converter_start(0.7, "xclocking", high=True))
    assert high["xclocking.xcmd.cp"] == high["xclocking.xcme.cp"] == 0.7
    assert high["xclocking.xcmd.cn"] == high["xclocking.xcme.cn"] == 0.0


def test_every_latch_divider_and_slicer_of_the_deck_starts():
    netlisted()
    levels = levels_of(lane.clock_load_start(deck_lines(), 0.7))
    circuits = {**lane.subcircuits(ROOT / "build" / "lane" / "deser.sp"),
                **lane.subcircuits(ROOT / "build" / "lane" / "clocking.sp")}
    inner = {"dlatch": ["x"], "div2": ["x1", "x2"], "slicer": []}
    paths = {"deser": "xdeser.xphases", "clocking_strobed": "xclocking.xstrobed"}
    counted = 0
    for cell, path in paths.items():
        for instance, _, kind in circuits["deser_phases" if cell == "deser" else cell][1]:
            for node in inner.get(kind, []):
                assert f"{path}.{instance}.{node}" in levels
                counted += 1
    # divider nodes, phase latches, clk2g, word latches and the strobe latch
    assert counted == 4 + 4 + 1 + 32 + 1
    assert levels["dck_p"] == 0.0 and levels["dck_n"] == 0.7
    assert levels["xdeser.xphases.de"] == 0.7 and levels["xdeser.xphases.deb"] == 0.0


def test_every_comparator_latch_and_divider_of_the_skew_deck_starts(monkeypatch):
    levels = skew_start(monkeypatch)
    circuits = lane.subcircuits(ROOT / "build" / "lane" / "comparators.sp")
    inner = {"cmp_mod": ["hi", "lo"], "cmp_sign": [f"sx{tap}" for tap in range(4)], "slicer": ["kickp"],
             "div2": ["h", "k", "chop", "chopheld"]}
    kinds = {}
    for _, _, kind in circuits["comparators"][1]:
        kinds[kind] = kinds.get(kind, 0) + 1
    assert (kinds["cmp_mod"], kinds["cmp_sign"], kinds["slicer"], kinds["div2"], kinds["dlatch"]) == (2, 4, 1, 2, 9)
    for nodes in inner.values():
        assert all(f"xcmp.{node}" in levels for node in nodes)
    assert all(name in levels for name in cmp.CMA_NAMES + ("cma_valid",))
    assert "xclocking.strobe_enable" in levels and "xdeser.xd7a.x" in levels


def test_the_skew_deck_starts_with_the_strobe_at_rest(monkeypatch):
    levels = skew_start(monkeypatch)
    assert levels["xclocking.xcmd.cp"] == 0.7 and levels["xclocking.xcmd.cn"] == 0.0
    assert "xclocking.xstrobed.xcmd.cp" not in levels
    assert levels["dck_p"] == 0.7 and levels["dck_n"] == 0.0 and levels["c"] == 0.7 and levels["ab"] == 0.0
    assert levels["xcmp.h"] == 0.7 and levels["xcmp.k"] == 0.0 and levels["xcmp.chop"] == 0.7
    # ab is low, so the enable is low, and the closed strobe latch holds it
    assert levels["xclocking.strobe_enable"] == 0.0 and levels["xclocking.xstrobe_latch.x"] == 0.7
    assert levels["xcmp.hi"] == levels["xcmp.lo"] == levels["xcmp.sx0"] == 0.0
    # the kick copy holds the sign of the modulus level
    assert levels["xcmp.kickp"] == 0.7 and levels["xcmp.kickn"] == 0.0


def test_a_dropped_start_fails_the_skew_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    netlisted()
    monkeypatch.setattr(lane, "library", lambda blocks: "")
    monkeypatch.setattr(lane, "inverter", lambda folder: "")

    def transient(analysis, stop, folder, name, limits=lane.STEPS):
        assert "v(xcmp.hi)=0.0000" in analysis("tran 0.5p 1p\n")
        (folder / "skew.log").write_text("Warning : IC on non-existent node - xcmp.xhi.setb, ignored\n")

    monkeypatch.setattr(lane, "transient", transient)
    with pytest.raises(interpolator.ngspice.SimulationError, match="non-existent"):
        cmp.skew_and_function(0.7)


def test_start_nodes_are_nets_of_the_cells(monkeypatch):
    netlisted()
    text = lane.clock_load_start(deck_lines(), 0.7)
    text += "\n".join(line for line in skew_lines(monkeypatch) if line.startswith(".ic"))
    cells = {}
    for cell in ("dlatch", "div2", "slicer", "cml2cmos", "cmp_mod", "cmp_sign"):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlist")
        cells[cell] = set(re.findall(r"\S+", path.read_text().lower()))
    kinds = {"xcmd": "cml2cmos", "xcme": "cml2cmos"}
    for name in ("deser", "clocking", "comparators"):
        for _, instances in lane.subcircuits(ROOT / "build" / "lane" / f"{name}.sp").values():
            kinds.update({instance: kind for instance, _, kind in instances if kind in cells})
    for node in levels_of(text):
        parts = node.split(".")
        if len(parts) > 1 and parts[-2] in kinds:
            kind = kinds[parts[-2]]
            assert parts[-1] in cells[kind], node


def test_a_dropped_start_fails_the_clock_load(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(lane, "library", lambda blocks: "")
    monkeypatch.setattr(lane, "inverter", lambda folder: "")
    netlisted()

    def transient(analysis, stop, folder, name, limits):
        analysis("tran 0.5p 1p\n")
        (folder / "clocks.log").write_text("Warning : IC on non-existent node - xdeser.xphases.xd4a.x, ignored\n")
        time = np.arange(0, stop, 1e-12)
        (folder / "clocks.txt").write_text("".join(f"{t:e} 0 " * 4 + "\n" for t in time))

    monkeypatch.setattr(lane, "transient", transient)
    phases = {key: np.zeros(64) for key in ("data_rise", "data_fall", "edge_rise", "edge_fall")}
    with pytest.raises(interpolator.ngspice.SimulationError, match="non-existent"):
        lane.clock_offsets(phases, 0.7)

import pathlib
import re

import numpy as np
import pytest

from benches import lane
from benches import pi as interpolator

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CIRCUITS = lane.subcircuits(CASES / "clock_start.sp")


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


def netlisted():
    if not (ROOT / "build" / "lane" / "deser.sp").is_file():
        pytest.fail("build/lane/deser.sp is missing; run make netlist")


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


# bad inputs

def test_a_leaf_that_holds_no_state_fails():
    with pytest.raises(lane.BenchError, match="no start for ckgate"):
        lane.latch_start("xgate ck vdd out vdd 0 ckgate", 0.7, {"ck": True}, CIRCUITS)


def test_a_net_without_a_level_fails():
    with pytest.raises(lane.BenchError, match="no start for"):
        lane.latch_start("xtop sp sn ck ckb q0 vdd 0 top", 0.7, {"ck": True, "ckb": False}, CIRCUITS)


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


def test_start_nodes_are_nets_of_the_cells():
    netlisted()
    text = lane.clock_load_start(deck_lines(), 0.7)
    cells = {}
    for cell in ("dlatch", "div2", "slicer", "cml2cmos"):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlist")
        cells[cell] = set(re.findall(r"\S+", path.read_text().lower()))
    kinds = {"xcmd": "cml2cmos", "xcme": "cml2cmos"}
    for name in ("deser", "clocking"):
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

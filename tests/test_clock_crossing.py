import pathlib
import re

import pytest

from benches import budget

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HIGH = dict.fromkeys(budget.CLOCK_NETS, 0.64)
LOW = dict.fromkeys(budget.CLOCK_NETS, 0.08)


def netlisted():
    if not (ROOT / "build" / "lane" / "deser.sp").is_file():
        pytest.fail("build/lane/deser.sp is missing; run make netlist")


def held_levels(start):
    """Node voltage each hold gives: its current times its resistance."""
    currents = dict(re.findall(r"(?m)^ihold(\d+) 0 \S+ (\S+)$", start))
    nodes = re.findall(r"(?m)^rhold(\d+) (\S+) 0 (\S+)$", start)
    assert nodes and len(nodes) == len(currents)
    return {node: float(currents[index]) * float(ohms) for index, node, ohms in nodes}


# known answers

def test_holds_give_each_node_its_level():
    start = budget.holds(".ic v(a)=0.7000 v(xdeser.x1.q)=0.0000\n.ic v(b)=0.35\n")
    assert held_levels(start) == pytest.approx({"a": 0.7, "xdeser.x1.q": 0.0, "b": 0.35})
    assert budget.held_nodes(start) == {"a", "xdeser.x1.q", "b"}


def test_both_converters_are_tied_and_every_latch_divider_and_slicer_is_held():
    netlisted()
    start = budget.crossing_start(0.7, LOW)
    for converter in budget.CONVERTERS:
        path = f"xclocking.xstrobed.{converter}"
        assert re.search(rf"(?m)^rtie_{converter} {path}\.cp {path}\.cn \S+$", start)
    levels = held_levels(start)
    circuits = {**budget.lane.subcircuits(ROOT / "build" / "lane" / "deser.sp"),
                **budget.lane.subcircuits(ROOT / "build" / "lane" / "clocking.sp")}
    inner = {"dlatch": ["x"], "div2": ["x1", "x2"]}
    counted = 0
    for cell, path in (("deser_phases", "xdeser.xphases"), ("clocking_strobed", "xclocking.xstrobed")):
        for instance, _, kind in circuits[cell][1]:
            for node in inner.get(kind, []):
                assert f"{path}.{instance}.{node}" in levels
                counted += 1
    # divider nodes, phase latches, clk2g, word latches and the strobe latch
    assert counted == 4 + 4 + 1 + 32 + 1
    for net in budget.CLOCK_NETS:
        assert levels[net] == pytest.approx(0.08)
        # sp above sn
        assert levels[f"load_{net}p"] == pytest.approx(0.7) and levels[f"load_{net}n"] == 0.0


def test_slicers_start_as_their_clock_gives():
    netlisted()
    high, low = held_levels(budget.crossing_start(0.7, HIGH)), held_levels(budget.crossing_start(0.7, LOW))
    assert high["xload_dck_p.setb"] == 0.0 and high["xload_dck_p.rstb"] == pytest.approx(0.7)
    assert high["dck_n"] == pytest.approx(0.64)
    assert "xload_dck_p.setb" not in low and "xload_dck_p.rstb" not in low


def test_without_the_slicers_the_clock_nets_are_free():
    netlisted()
    levels = held_levels(budget.crossing_start(0.7, HIGH, loaded=False))
    assert not any(node in levels or node.startswith("load_") for node in budget.CLOCK_NETS)
    assert not any(node.startswith(("xload_", "load_")) for node in levels)


def test_clock_levels_and_node_sets_read_the_operating_point():
    levels = budget.clock_levels(CASES / "budget_op_clocks.raw")
    assert levels == pytest.approx({"dck_p": 0.6417528, "dck_n": 0.641792, "eck_p": 0.07749118, "eck_n": 0.0775})
    text = budget.node_sets(CASES / "budget_op_clocks.raw", skip={"dck_p", "xdeser.xphases.xd0a.x"})
    assert text.splitlines() == [".nodeset v(dck_n)=6.417920000e-01", ".nodeset v(eck_p)=7.749118000e-02",
                                 ".nodeset v(eck_n)=7.750000000e-02"]


def test_balance_passes_within_the_tolerance():
    budget.balance_check({"xcmd_balance": 7.6e-10, "xcme_balance": -0.9e-3})


@pytest.mark.parametrize("found", [{"xcmd_balance": 0.3, "xcme_balance": 0.0},
                                   {"xcmd_balance": 0.0, "xcme_balance": -0.3},
                                   {"xcmd_balance": 2e-3, "xcme_balance": 0.0}])
def test_a_converter_off_balance_fails(found):
    with pytest.raises(budget.BudgetError, match="off balance"):
        budget.balance_check(found)


# bad inputs

@pytest.mark.parametrize("starts", ["", ".ic v(a)=0.7 v(a)=0\n", ".ic v(a)=high\n", ".ic v(a)=0.7 v(b)\n"])
def test_bad_start_levels_fail(starts):
    with pytest.raises(budget.BudgetError):
        budget.holds(starts)


def test_a_missing_clock_level_fails():
    with pytest.raises(budget.BudgetError, match="eck_n"):
        budget.crossing_start(0.7, {"dck_p": 0.1, "dck_n": 0.1, "eck_p": 0.1})
    with pytest.raises(budget.BudgetError, match="no level"):
        budget.clock_levels(CASES / "budget_op_good.raw")


def test_a_hold_on_a_node_the_deck_lacks_fails():
    start = budget.holds(".ic v(dck_p)=0.7 v(xdeser.xphases.xd0a.x)=0\n")
    budget.check_held(start, CASES / "budget_op_clocks.raw")
    start = budget.holds(".ic v(dck_p)=0.7 v(xdeser.xphases.xd0a.held)=0\n")
    with pytest.raises(budget.BudgetError, match="xd0a.held"):
        budget.check_held(start, CASES / "budget_op_clocks.raw")


def test_a_missing_balance_fails():
    with pytest.raises(budget.BudgetError, match="xcme"):
        budget.balance_check({"xcmd_balance": 0.0})


def guessed_levels(start):
    return {node: float(level) for node, level in re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", start)}


def test_slicers_on_low_clocks_are_guessed_in_reset():
    netlisted()
    start = budget.crossing_start(0.7, LOW)
    guesses = guessed_levels(start)
    assert len(guesses) == 4 * 8
    for net in budget.CLOCK_NETS:
        for node in ("setb", "rstb", "dp", "dn", "clkm"):
            assert guesses[f"xload_{net}.{node}"] == pytest.approx(0.7)
        for node in ("set", "rst", "clkd"):
            assert guesses[f"xload_{net}.{node}"] == 0.0


def test_slicers_on_high_clocks_are_guessed_decided_and_never_where_held():
    netlisted()
    start = budget.crossing_start(0.7, {**HIGH, "eck_p": 0.08, "eck_n": 0.08})
    guesses, held = guessed_levels(start), held_levels(start)
    assert not set(guesses) & set(held)
    # sp above sn, so set rises and setb is held low
    assert guesses["xload_dck_p.set"] == pytest.approx(0.7) and guesses["xload_dck_p.rst"] == 0.0
    assert guesses["xload_dck_n.clkd"] == pytest.approx(0.7) and guesses["xload_dck_n.clkm"] == 0.0
    assert guesses["xload_dck_p.dp"] == 0.0 and "xload_dck_p.setb" not in guesses
    assert guesses["xload_eck_p.clkd"] == 0.0 and guesses["xload_eck_p.setb"] == pytest.approx(0.7)


def test_without_the_slicers_nothing_is_guessed():
    netlisted()
    assert not guessed_levels(budget.crossing_start(0.7, HIGH, loaded=False))

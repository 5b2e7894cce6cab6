import pathlib
import re
import tomllib
import types

import numpy as np
import pytest

from benches import lane
from tools.wireload import logical_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHOSEN = {"taps": [12, -5, 2, 0], "data_code": 40, "edge_code": 56}


@pytest.fixture
def deck(tmp_path, signoff_files):
    bits = lane.lane_bits()
    return lane.lane_deck(CHOSEN, {"trim": [3, 3, 3], "gain": [15, 15, 15]}, 0.7, bits, 25e-9, tmp_path)


def included(text):
    return [pathlib.Path(path) for path in re.findall(r"(?im)^\.include\s+(\S+)", text)]


def definitions(paths):
    """Subcircuits defined in the files and the subcircuits each of them instantiates."""
    used = {}
    for path in paths:
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                used[current] = set()
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                used[current].add(nodes[-1].lower())
    return used


def test_lane_deck_names_no_behavioural_file(deck):
    assert "behavioural" not in deck
    for path in included(deck):
        assert "behavioural" not in path.parts


def test_every_leaf_of_the_lane_is_a_cell_of_the_configuration(deck):
    configuration = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    cells = {name.lower() for name in configuration["library"]["cells"]}
    levels = [path for path in included(deck) if path.parent == ROOT / "build" / "lane"]
    assert ROOT / "build" / "lane" / "rx_lane.sp" in levels
    used = definitions(levels)
    leaves, pending = set(), ["rx_lane"]
    while pending:
        name = pending.pop()
        for child in used.get(name, ()):
            if child in used:
                pending.append(child)
            else:
                leaves.add(child)
    assert leaves
    assert leaves <= cells, f"not cells of the configuration: {sorted(leaves - cells)}"


def test_lane_deck_drives_every_control_line_through_an_inverter(deck):
    for name in lane.TAP_LINES + lane.SECTION_LINES + lane.PI_LINES + lane.MOD_LINES:
        assert re.search(rf"(?m)^xdrv_{name} 0 vddc in_{name} {name} {lane.INVERTER}$", deck)
    for name in lane.OUTPUTS + lane.CMA_OUTPUTS:
        assert re.search(rf"(?m)^xload_{name} 0 vddc {name} ", deck)
    assert re.search(r"(?m)^vlane vdd_lane 0 ", deck) and re.search(r"(?m)^vctl vddc 0 ", deck)


def test_no_node_past_the_hundredth_of_the_lane_bears_a_parameter_name(deck):
    header = (ROOT / "signoff" / "lane.limits.toml").read_text()
    names = {"vdd", "temp"} | set(re.findall(r"(\w+)\s*=", re.search(r"params = \{([^}]*)\}", header).group(1)))
    nodes = [line for line in deck.splitlines() if line.startswith("xlane ")][0].split()[1:-1]
    assert len(nodes) > 100
    assert not set(nodes[99:]) & names


def source_points(deck, name):
    """Time and value pairs of one source of the deck, from its logical line."""
    line = [line for line in logical_lines(deck) if line.split()[0] == name][0]
    numbers = [float(value) for value in re.findall(r"[-+]?\d+\.\d+e[-+]\d+|[-+]?\d+\.\d+", line.split("pwl(")[1])]
    return np.array(numbers).reshape(-1, 2)


def test_lane_deck_sources_set_no_breakpoints(deck):
    for name in ("vtxp", "vtxn", "vckip", "vckin", "vckqp", "vckqn"):
        assert re.search(rf"(?m)^{name} \S+ {name}_smooth dc [-0-9.]+$", deck)
        assert re.search(rf"(?m)^b{name[1:]} {name}_smooth 0 v = [-0-9.]+ \+ pwl\(time,", deck)


def test_smooth_source_keeps_every_point_in_order():
    points = [(0.0, 0.5), (52.2e-12, 0.5), (72.2e-12, 0.35), (115.1e-12, 0.35), (135.1e-12, 0.65),
              (177.6e-12, 0.65), (197.6e-12, 0.35)]
    text = lane.pwl("vckip", "cki_sp", "0", points, smooth=True)
    assert text.startswith("vckip cki_sp vckip_smooth dc 0.500000\nbckip vckip_smooth 0 v = -0.500000 + pwl(time,")
    found = source_points(text, "bckip")
    assert found.shape == (8, 2)
    assert np.allclose(found[:7, 0], [t for t, _ in points], rtol=1e-6)
    assert np.allclose(found[:7, 1], [v for _, v in points])
    assert np.allclose(source_points(lane.pwl("vckip", "cki_sp", "0", points), "vckip"), found[:7])


def test_smooth_source_holds_its_last_level():
    text = lane.pwl("vtxp", "txp", "0", [(0.0, 0.0), (1e-9, 0.0), (1.015e-9, 0.4)], smooth=True)
    found = source_points(text, "btxp")
    assert found[-1, 0] > 1e-7 and found[-1, 1] == pytest.approx(0.4)
    assert found[-2, 1] == pytest.approx(0.4)


@pytest.mark.parametrize("start", [0.0, 0.5, -0.4])
def test_smooth_source_and_its_dc_part_add_to_the_points(start):
    text = lane.pwl("vtxn", "txn", "0", [(0.0, start), (1e-9, 0.4)], smooth=True)
    level = float(re.search(r"(?m)^vtxn txn vtxn_smooth dc (\S+)$", text).group(1))
    offset = float(re.search(r"(?m)^btxn vtxn_smooth 0 v = (\S+) \+ pwl", text).group(1))
    assert level == pytest.approx(start) and level + offset == pytest.approx(0.0)


def test_smooth_source_takes_no_ac_value():
    with pytest.raises(lane.BenchError):
        lane.pwl("vtxp", "txp", "0", [(0.0, 0.0), (1e-9, 0.4)], " ac 0.5", smooth=True)


def test_inverter_copy_renames_its_devices_for_ngspice(tmp_path):
    lane.inverter(tmp_path)
    text = (tmp_path / "inverter.sp").read_text()
    devices = [line for line in text.splitlines() if line[:1] in ("N", "M", "n", "m")]
    assert len(devices) == 2 and all(line.startswith("N") for line in devices)
    assert not any(word.upper().startswith("W=") for line in devices for word in line.split())
    assert f".subckt {lane.INVERTER} VSS VDD A Y" in text


def test_inverter_copy_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(lane.BenchError):
        lane.inverter(tmp_path)


# sampling instants from the interpolator sweep

def linear_sweep(offset=10e-12, odd=0.0):
    codes = np.arange(64)
    return {"phase": offset + codes * lane.PERIOD / 64, "odd_skew": np.full(64, odd),
            "edge_minus_data": np.full(64, lane.PERIOD / 4)}


def test_edge_phases_of_an_ideal_interpolator_follow_the_data_ones_a_quarter_turn_on():
    phases = lane.sampling_phases(linear_sweep())
    assert phases["edge_rise"] == pytest.approx(phases["data_rise"], abs=1e-18)
    assert phases["data_rise"][40] == pytest.approx(10e-12 + 40 * lane.PERIOD / 64)
    assert phases["data_rise"][63] == pytest.approx(10e-12 + 63 * lane.PERIOD / 64 - lane.PERIOD)
    assert np.all((phases["data_rise"] >= 0) & (phases["data_rise"] < lane.PERIOD))


@pytest.mark.parametrize("odd", [2e-12, -2e-12])
def test_odd_skew_moves_the_falling_data_phase_its_own_way(odd):
    phases = lane.sampling_phases(linear_sweep(odd=odd))
    gap = (phases["data_fall"] - phases["data_rise"]) % lane.PERIOD
    assert gap == pytest.approx(np.full(64, lane.PERIOD / 2 + odd), abs=1e-18)


def test_sampling_phases_fail_on_a_missing_code():
    sweep = linear_sweep()
    sweep["phase"] = sweep["phase"][:63]
    with pytest.raises(lane.BenchError):
        lane.sampling_phases(sweep)


def test_samples_alternate_data_and_edge_half_a_ui_apart():
    phases = lane.sampling_phases(linear_sweep())
    data, edges = lane.sampling_instants(phases, 50, 10, 20)
    assert np.all(edges - data == pytest.approx(lane.UI / 2, abs=1e-18))
    assert np.diff(data) == pytest.approx(np.full(data.size - 1, lane.UI), abs=1e-18)


# section codes

def test_section_codes_fail_as_a_bench_error(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_RFAC", "0.85")
    monkeypatch.setenv("SIGNOFF_CFAC", "0.85")
    assert lane.section_codes("tt", CASES / "trims_good.toml") == {"trim": [2, 6, 0], "gain": [8, 9, 10]}
    with pytest.raises(lane.BenchError):
        lane.section_codes("tt", CASES / "trims_gain_out_of_range.toml")
    monkeypatch.delenv("SIGNOFF_RFAC")
    with pytest.raises(lane.BenchError):
        lane.section_codes("tt", CASES / "trims_good.toml")


def test_section_lines_refuse_a_short_set():
    with pytest.raises(lane.BenchError):
        lane.section_lines({"trim": [3, 3], "gain": [15, 15, 15]})
    with pytest.raises(lane.BenchError):
        lane.section_lines([3, 3, 3])


# codes and edge timing

def locked_result(**changes):
    return {"passed": True, "lock_us": 7.2, "reason": "locked", "taps": [9, -4, 4, -2], "data_code": 12,
            "edge_code": 28, "mean_phase": 9.033 * 1024, "phase_code": 9, "phase_words": 2048, **changes}


def voted(monkeypatch, votes):
    asked = []

    def vote(pulses, weights, phases, chosen):
        asked.append(chosen["data_code"])
        assert chosen["edge_code"] == (chosen["data_code"] + 16) % 64
        return votes[chosen["data_code"]]

    monkeypatch.setattr(lane, "model_vote", vote)
    return asked


BLOCKS = {"pulses": {"s": None}, "weights": None, "phases": None}


@pytest.mark.parametrize("votes, code", [({8: 0.14, 9: -0.455}, 8), ({8: 0.5, 9: -0.1}, 9)])
def test_deck_takes_the_code_nearer_balance_either_side_of_the_mean_applied_code(monkeypatch, votes, code):
    asked = voted(monkeypatch, votes)
    chosen = lane.logic_codes(locked_result(), BLOCKS)
    assert sorted(asked) == [8, 9]
    assert chosen["taps"] == [9, -4, 4, -2]
    assert chosen["data_code"] == code and chosen["edge_code"] == code + 16
    assert chosen["applied_code"] == pytest.approx(8.533)


def test_deck_code_across_the_wrap(monkeypatch):
    asked = voted(monkeypatch, {63: -0.3, 0: 0.2})
    chosen = lane.logic_codes(locked_result(mean_phase=0.2 * 1024), BLOCKS)
    assert sorted(asked) == [0, 63]
    assert chosen["data_code"] == 0 and chosen["edge_code"] == 16
    assert chosen["applied_code"] == pytest.approx(63.7)


@pytest.mark.parametrize("changes", [{"mean_phase": None}, {"passed": False}, {"lock_us": None}])
def test_deck_codes_fail_without_lock_or_a_mean_phase(monkeypatch, changes):
    voted(monkeypatch, {})
    with pytest.raises(lane.BenchError):
        lane.logic_codes(locked_result(**changes), BLOCKS)


def trapezoid_pulses(latency, edge=20e-12, length_ui=80):
    """Tap 0 alone: one UI between the midpoints of straight edges, so a bit stream crosses zero
    at latency + k * UI."""
    grid = lane.GRID * np.arange(int(round(length_ui * lane.UI / lane.GRID)))
    pulse = (np.clip((grid - latency + edge / 2) / edge, 0, 1)
             - np.clip((grid - latency - lane.UI + edge / 2) / edge, 0, 1))
    return lane.Pulses(lane.GRID, lane.UI, np.vstack([pulse, np.zeros((3, grid.size))]))


@pytest.mark.parametrize("code, error, balance", [(20, 0.0, None), (21, -lane.PERIOD / 64, -1.0),
                                                  (19, lane.PERIOD / 64, 1.0)])
def test_model_edge_timing_of_an_ideal_interpolator(code, error, balance):
    # edge instants fall at 10 ps + code * PERIOD / 64 + UI / 2 after each cki period, and the
    # crossings at LAUNCH + latency, so code 20 samples the crossings exactly
    latency = 8 * lane.UI + 10e-12 + 20 * lane.PERIOD / 64 + lane.UI / 2
    phases = lane.sampling_phases(linear_sweep())
    chosen = {"taps": [15, 0, 0, 0], "data_code": code, "edge_code": (code + 16) % 64}
    found = lane.model_edge_timing(trapezoid_pulses(latency), lane.Weights.linear(4), phases, chosen,
                                   lane.lane_bits())
    assert found["errors"] == 0
    assert found["phase_errors"].size > 100
    assert np.median(found["phase_errors"]) == pytest.approx(error, abs=0.05e-12)
    late = (found["crossings"] - lane.LAUNCH - latency) / lane.UI
    assert late == pytest.approx(np.round(late), abs=1e-3)
    assert set(found["directions"]) == {-1, 1}
    if balance is not None:
        assert found["balance"] == balance


def edge_run(delay=10.3e-12, vdd=0.7):
    """s crossing zero at (k + 1) UI plus up to 2 ps after bit k, eck_p and eck_n rising 10 ps ahead of
    alternate boundaries, four spare crossings ahead of the first edge bit, and each bit captured
    three UI after its crossing."""
    ui = lane.UI
    generator = np.random.default_rng(3)
    bits = lane.prbs.prbs7(160)
    shifts = generator.uniform(-2e-12, 2e-12, bits.size)
    time = np.arange(-6 * ui, (bits.size + 6) * ui, 0.25e-12)
    levels = 2.0 * bits - 1
    wave = np.full(time.size, levels[0])
    for index in range(1, bits.size):
        wave += (levels[index] - levels[index - 1]) * np.clip((time - index * ui - shifts[index - 1] + 10e-12) / 20e-12,
                                                             0, 1)
    first = -4 * ui - 10e-12
    eck_p = vdd / 2 * (1 + np.sin(2 * np.pi * (time - first) / lane.PERIOD))
    eck_n = vdd / 2 * (1 + np.sin(2 * np.pi * (time - first - ui) / lane.PERIOD))
    clocks = first + ui * np.arange(bits.size + 6)
    taken = clocks[5:5 + bits.size] + delay
    edges = (np.interp(taken, time, wave) > 0).astype(int)
    return time, wave, eck_p, eck_n, bits, edges, taken + 3 * ui, shifts


def test_edge_timing_finds_the_decision_delay_and_each_transitions_error():
    time, wave, eck_p, eck_n, bits, edges, captured, shifts = edge_run()
    found = lane.edge_timing(time, wave, eck_p, eck_n, bits, edges, captured, 0.7)
    assert found["delay"] == pytest.approx(10.3e-12, abs=0.15e-12)
    change = np.nonzero(bits[:-1] != bits[1:])[0]
    assert found["errors"] == pytest.approx(shifts[change] - (found["delay"] - 10e-12), abs=0.03e-12)
    assert abs(found["clocks"]["eck_n"][0] - found["clocks"]["eck_p"][0]) == pytest.approx(lane.UI, abs=0.1e-12)


def test_edge_timing_fails_with_the_edge_clocks_a_crossing_out():
    time, wave, eck_p, eck_n, bits, edges, captured, _ = edge_run()
    with pytest.raises(lane.measure.MeasureError):
        lane.edge_timing(time, wave, eck_p, eck_n, bits, np.roll(edges, 1), captured, 0.7)


def test_neighbour_balances_fall_as_the_edge_clock_moves_later():
    time, wave, eck_p, eck_n, bits, edges, captured, _ = edge_run()
    found = lane.edge_timing(time, wave, eck_p, eck_n, bits, edges, captured, 0.7)
    chosen = {"taps": [15, 0, 0, 0], "data_code": 63, "edge_code": 15}
    balances = lane.neighbour_balances(time, wave, found, lane.sampling_phases(linear_sweep()), chosen)
    assert list(balances) == [61, 62, 63, 0, 1]
    assert balances[63] == pytest.approx(lane.measure.votes(bits, edges)["balance"])
    assert balances[61] == 1.0 and balances[1] == -1.0
    assert all(np.diff(list(balances.values())) <= 0) and balances[62] > 0 > balances[0]


def test_lane_steps_start_at_three_picoseconds_at_ff_only():
    assert lane.lane_steps("ff") == (3e-12, 2e-12)
    assert lane.lane_steps("tt") == (4e-12, 3e-12, 2e-12)
    assert lane.lane_steps("ss") == lane.LANE_STEPS


def ports_of(path, name):
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    pytest.fail(f"no subckt {name} in {path.name}")


def instances(path, name):
    """Each instance line of the subckt as its name and nodes, the subckt it places last."""
    found, inside = {}, False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return found
        elif inside and words and words[0].startswith("x"):
            found[words[0]] = words[1:]
    pytest.fail(f"no subckt {name}")


def test_cma_chop_sits_after_cma_sx3_on_the_lane_and_its_comparators(deck):
    lane_ports = ports_of(ROOT / "lane" / "rx_lane.sp", "rx_lane")
    comparator_ports = ports_of(ROOT / "lane" / "comparators.sp", "comparators")
    for ports in (lane_ports, comparator_ports, lane.CMA_OUTPUTS):
        assert ports[ports.index("cma_sx3") + 1:ports.index("cma_sx3") + 4] == ["cma_chop", "cma_d", "cma_valid"]
    placed = instances(ROOT / "lane" / "rx_lane.sp", "rx_lane")["xcomparators"]
    assert placed[:-1] == comparator_ports
    line = [line for line in deck.splitlines() if line.startswith("xlane ")][0].split()
    assert line[1 + lane_ports.index("cma_chop")] == "cma_chop"


def test_chop_state_is_retimed_like_the_tap_signs_and_drives_every_swap():
    placed = instances(ROOT / "lane" / "comparators.sp", "comparators")
    divider = [nodes for nodes in placed.values() if nodes[-1] == "div2" and nodes[2] == "chop"]
    assert len(divider) == 1
    clock, clockb, state, _, held, _ = divider[0][:6]
    # toggled as h rises, held for the latch from h's fall
    assert (clock, clockb) == ("h", "hb")
    retime = placed["xrchop"]
    sign = placed["xrsx0"]
    assert retime[0] == held and retime[3] == "cma_chop"
    assert retime[1:3] == sign[1:3] and retime[4:] == sign[4:] and retime[-1] == "dlatch"
    for tap in range(4):
        swap = placed[f"xchop{tap}"]
        assert swap[:3] == [f"x{tap}p", f"x{tap}n", state] and swap[-1] == "cmp_chop"
        assert placed[f"xiso{tap}"][:2] == swap[3:5]


def test_lane_columns_name_every_saved_vector_once():
    assert len(lane.LANE_COLUMNS) == len(lane.LANE_SAVED) == len(set(lane.LANE_COLUMNS))
    assert lane.LANE_SAVED[lane.LANE_COLUMNS.index("chop")] == "v(xlane.xcomparators.chop)"
    assert lane.LANE_SAVED[lane.LANE_COLUMNS.index("cma_chop")] == "v(cma_chop)"
    assert lane.LANE_SAVED[lane.LANE_COLUMNS.index("i3n")] == "v(xlane.xcomparators.i3n)"


def test_evaluate_lane_refuses_a_run_short_of_a_vector():
    with pytest.raises(lane.BenchError, match="vectors"):
        lane.evaluate_lane(np.zeros(8), np.arange(10.0), np.zeros((10, len(lane.LANE_SAVED) - 1)), 0.7)


def test_front_end_holds_each_swap_straight_ahead_of_its_isolation_stage(signoff_files):
    text = lane.front_end([12, 0, 0, 0], {"trim": [3, 3, 3], "gain": [15, 15, 15]}, 0.7)
    for tap in range(4):
        assert re.search(rf"(?m)^xchop{tap} x{tap}p x{tap}n 0 c{tap}p c{tap}n vbn vdd 0 cmp_chop$", text)
        assert re.search(rf"(?m)^xiso{tap} c{tap}p c{tap}n i{tap}p i{tap}n vbn vdd 0 cmp_iso$", text)


def test_main_binds_no_name_of_an_imported_bench():
    # a local of that name hides the module in the whole of main, which then stops at its first use
    modules = {name for name, value in vars(lane).items() if isinstance(value, types.ModuleType)}
    assert {"margin", "logic", "ngspice"} <= modules
    assert not modules & set(lane.main.__code__.co_varnames)

import pathlib
import re
import tomllib

import numpy as np
import pytest

from benches import lane
from tools.wireload import logical_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHOSEN = {"taps": [12, -5, 2, 0], "data_code": 40, "edge_code": 56}


@pytest.fixture
def deck(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    bits = lane.lane_bits()
    return lane.lane_deck(CHOSEN, [3, 3, 3], 0.7, bits, 25e-9, tmp_path)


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
    for name in lane.TAP_LINES + lane.TRIM_LINES + lane.PI_LINES + lane.MOD_LINES:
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
        assert not re.search(rf"(?m)^{name} ", deck)
        assert re.search(rf"(?m)^b{name[1:]} \S+ 0 v = pwl\(time,", deck)


def test_smooth_source_keeps_every_point_in_order():
    points = [(0.0, 0.5), (52.2e-12, 0.5), (72.2e-12, 0.35), (115.1e-12, 0.35), (135.1e-12, 0.65),
              (177.6e-12, 0.65), (197.6e-12, 0.35)]
    text = lane.pwl("vckip", "cki_sp", "0", points, smooth=True)
    assert text.startswith("bckip cki_sp 0 v = pwl(time,")
    found = source_points(text, "bckip")
    assert found.shape == (7, 2)
    assert np.allclose(found[:, 0], [t for t, _ in points], rtol=1e-6)
    assert np.allclose(found[:, 1], [v for _, v in points])
    assert np.allclose(source_points(lane.pwl("vckip", "cki_sp", "0", points), "vckip"), found)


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


# trims

def test_trims_of_a_corner_in_order():
    assert lane.trims("tt", CASES / "lane_trims_short.toml") == [3, 4, 2]


@pytest.mark.parametrize("name, corner", [("lane_trims_short.toml", "ss"), ("lane_trims_short.toml", "ff"),
                                          ("lane_trims_out_of_range.toml", "tt"), ("lane_trims_garbled.toml", "tt"),
                                          ("lane_trims_absent.toml", "tt")])
def test_trims_that_are_short_out_of_range_garbled_or_missing_fail(name, corner):
    with pytest.raises(lane.BenchError):
        lane.trims(corner, CASES / name)

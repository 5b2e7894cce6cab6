import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import trims  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


GOOD = {"tt": {"trim": [3, 4, 5], "gain": [0, 17, 31]}, "ss": {"trim": [7, 0, 1], "gain": [30, 2, 9]},
        "tt_passives_085": {"trim": [2, 6, 0], "gain": [8, 9, 10]}}


@pytest.mark.parametrize("case", ["trims_good.toml", "trims_good_reversed.toml"])
def test_each_die_gets_its_own_entry_in_either_order(case):
    assert trims.load("tt", 1.0, 1.0, CASES / case) == GOOD["tt"]
    assert trims.load("tt", 0.85, 0.85, CASES / case) == GOOD["tt_passives_085"]
    assert trims.load("ss", 1.15, 1.15, CASES / case) == GOOD["ss"]


@pytest.mark.parametrize("case", ["trims_good.toml", "trims_good_reversed.toml"])
@pytest.mark.parametrize("factor, name", [("1.0", "tt"), ("0.85", "tt_passives_085"), ("0.8500000", "tt_passives_085")])
def test_the_simulated_die_is_read_from_signoff_settings(case, factor, name):
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_RFAC": factor, "SIGNOFF_CFAC": factor}
    assert trims.die(CASES / case, environment) == GOOD[name]
    assert trims.load("tt", path=CASES / case, environment=environment) == GOOD[name]


@pytest.mark.parametrize("corner, rfac, cfac", [("tt", 1.15, 1.15), ("ss", 0.85, 0.85), ("ff", 0.85, 0.85),
                                                ("tt", 0.85, 1.0), ("tt", 0.9, 0.9)])
def test_a_die_without_an_entry_fails(corner, rfac, cfac):
    with pytest.raises(trims.TrimError, match="no entry"):
        trims.load(corner, rfac, cfac, CASES / "trims_good.toml")


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_CORNER": "tt", "SIGNOFF_CFAC": "1.0"},
    {"SIGNOFF_CORNER": "tt", "SIGNOFF_RFAC": "1.0"},
    {"SIGNOFF_RFAC": "1.0", "SIGNOFF_CFAC": "1.0"},
    {"SIGNOFF_CORNER": "tt", "SIGNOFF_RFAC": "low", "SIGNOFF_CFAC": "1.0"},
    {"SIGNOFF_CORNER": "tt", "SIGNOFF_RFAC": "1.0", "SIGNOFF_CFAC": "-1.0"},
    {"SIGNOFF_CORNER": "tt", "SIGNOFF_RFAC": "nan", "SIGNOFF_CFAC": "1.0"}])
def test_unknown_or_garbled_passives_of_the_run_fail(environment):
    with pytest.raises(trims.TrimError):
        trims.die(CASES / "trims_good.toml", environment)


def test_codes_of_another_corner_than_the_run_fail():
    environment = {"SIGNOFF_CORNER": "ss", "SIGNOFF_RFAC": "1.15", "SIGNOFF_CFAC": "1.15"}
    with pytest.raises(trims.TrimError, match="simulates ss"):
        trims.load("tt", path=CASES / "trims_good.toml", environment=environment)


@pytest.mark.parametrize("rfac", ["0.85", True, float("nan"), 0.0])
def test_a_garbled_factor_asked_for_fails(rfac):
    with pytest.raises(trims.TrimError):
        trims.load("tt", rfac, 1.0, CASES / "trims_good.toml")


@pytest.mark.parametrize("case", ["trims_garbled.toml", "trims_trim_out_of_range.toml", "trims_gain_out_of_range.toml",
                                  "trims_gain_missing.toml", "trims_gain_not_integer.toml", "not_there.toml",
                                  "trims_factor_garbled.toml", "trims_factor_missing.toml", "trims_corner_missing.toml",
                                  "trims_duplicate_die.toml"])
def test_bad_tables_fail(case):
    with pytest.raises(trims.TrimError):
        trims.load("tt", 1.0, 1.0, CASES / case)


@pytest.mark.parametrize("corner, rfac", [("tt", 1.0), ("ss", 1.15), ("ff", 0.85), ("tt", 0.85), ("tt", 1.15),
                                          ("ss", 0.85), ("ff", 1.15)])
def test_committed_table_covers_every_die(corner, rfac):
    codes = trims.load(corner, rfac, rfac)
    assert len(codes["trim"]) == 3 and len(codes["gain"]) == 3


def test_lines_put_bit_zero_first_in_each_section():
    lines = trims.lines([1, 4, 6], [1, 16, 10])
    assert [lines[f"trim1_{bit}"] for bit in range(3)] == [1, 0, 0]
    assert [lines[f"trim2_{bit}"] for bit in range(3)] == [0, 0, 1]
    assert [lines[f"trim3_{bit}"] for bit in range(3)] == [0, 1, 1]
    assert [lines[f"gain1_{bit}"] for bit in range(5)] == [1, 0, 0, 0, 0]
    assert [lines[f"gain2_{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1]
    assert [lines[f"gain3_{bit}"] for bit in range(5)] == [0, 1, 0, 1, 0]
    assert sorted(lines) == sorted(trims.LINES)


def test_lines_keep_sections_apart():
    first, second = trims.lines([7, 0, 0], [31, 0, 0]), trims.lines([0, 0, 7], [0, 0, 31])
    assert first["trim1_2"] == 1 and first["trim3_2"] == 0 and first["gain1_4"] == 1 and first["gain3_4"] == 0
    assert second["trim1_2"] == 0 and second["trim3_2"] == 1 and second["gain1_4"] == 0 and second["gain3_4"] == 1


@pytest.mark.parametrize("trim, gain", [([8, 0, 0], [0, 0, 0]), ([0, 0], [0, 0, 0]), ([0, 0, 0], [0, 32, 0]),
                                        ([0, 0, 0], [0, -1, 0]), ([0, 0, 0], [0, 1.0, 0])])
def test_lines_refuse_codes_out_of_range(trim, gain):
    with pytest.raises(trims.TrimError):
        trims.lines(trim, gain)


def test_sources_drive_every_line_at_the_supply_or_ground():
    text = trims.sources([1, 0, 0], [0, 0, 2])
    assert "Vtrim1_0 trim1_0 0 {vdd*1}" in text and "Vgain3_1 gain3_1 0 {vdd*1}" in text
    assert "Vgain3_0 gain3_0 0 {vdd*0}" in text
    assert len(text.splitlines()) == len(trims.LINES)

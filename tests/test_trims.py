import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import trims  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_codes_are_read_per_corner_in_section_order():
    assert trims.load("tt", CASES / "trims_good.toml") == {"trim": [3, 4, 5], "gain": [0, 17, 31]}
    assert trims.load("ss", CASES / "trims_good.toml") == {"trim": [7, 0, 1], "gain": [30, 2, 9]}
    assert trims.delay("ss", CASES / "trims_good.toml") == [7, 0, 1]
    assert trims.gain("tt", CASES / "trims_good.toml") == [0, 17, 31]


@pytest.mark.parametrize("case", ["trims_garbled.toml", "trims_trim_out_of_range.toml", "trims_gain_out_of_range.toml",
                                  "trims_gain_missing.toml", "trims_gain_not_integer.toml", "not_there.toml"])
def test_bad_tables_fail(case):
    with pytest.raises(trims.TrimError):
        trims.load("tt", CASES / case)


def test_missing_corner_fails():
    with pytest.raises(trims.TrimError, match="ff"):
        trims.load("ff", CASES / "trims_good.toml")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_table_covers_every_corner(corner):
    codes = trims.load(corner)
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

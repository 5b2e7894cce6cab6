import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tools import crossed  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def place(tmp_path, name, bench, log, results=None):
    folder = tmp_path / f"crossed_{name}_{bench}" / "spec" / bench / "tt_temp_110"
    (folder / "logic").mkdir(parents=True)
    shutil.copy(CASES / log, folder / "command.log")
    if results:
        shutil.copy(CASES / results, folder / "logic" / "results.json")


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    return tmp_path


def test_ten_model_crossings_on_the_dies_of_the_table():
    assert len(crossed.MODEL_CROSSINGS) == 10
    for corner, vdd, temp, passives in crossed.MODEL_CROSSINGS.values():
        assert crossed.trims_table.load(corner, passives, passives)
        assert 0.665 <= vdd <= 0.735 and -10 <= temp <= 110
    assert crossed.MODEL_CROSSINGS["ff_hot_low_supply_passives_115"] == ("ff", 0.665, 110, 1.15)
    assert crossed.LANE_CROSSING in crossed.MODEL_CROSSINGS


def test_model_command_carries_the_die_and_the_wire_load():
    words = crossed.command("ss_cold_passives_085", "model", ("ss", 0.665, -10, 0.85))
    text = " ".join(words)
    assert "model --corner ss --at vdd=0.665 --at temp=-10 --at rfac=0.85 --at cfac=0.85 --at wire_c=1.5e-16" in text
    assert "wire_c" not in " ".join(crossed.command("x", "delay", ("ss", 0.665, -10, 0.85)))


def test_locked_dies_take_their_corner_conditions():
    dies = crossed.locked_dies(["ss_passives_085", "tt"])
    assert dies == {"ss_passives_085": ("ss", 0.665, 110, 0.85), "tt": ("tt", 0.70, 25, 1.0)}
    with pytest.raises(SystemExit):
        crossed.locked_dies(["ss_passives_120"])


def test_code_sum_adds_magnitudes():
    assert crossed.code_sum({"tap0_code": 13, "tap1_code": -7, "tap2_code": 9, "tap3_code": -9}) == 38
    with pytest.raises(crossed.SummaryError):
        crossed.code_sum({"tap0_code": 13, "tap1_code": -7, "tap2_code": 9})


def test_largest_code_sum_in_both_orders(tree):
    place(tree, "tt_hot", "model", "crossed_model_command.log")
    place(tree, "tt_cold", "model", "crossed_lane_command.log")
    assert crossed.largest_code_sum(["tt_hot", "tt_cold"]) == "tt_hot"
    assert crossed.largest_code_sum(["tt_cold", "tt_hot"]) == "tt_hot"
    assert crossed.largest_code_sum(["tt_cold", "ss_cold"]) == "tt_cold"
    with pytest.raises(crossed.SummaryError):
        crossed.largest_code_sum(["ss_cold"])


def test_ppm_cases_all_locked_or_not():
    every, table = crossed.ppm_lines(crossed.json.loads((CASES / "crossed_results_all_locked.json").read_text()))
    assert every and len(table) == 5
    every, table = crossed.ppm_lines(crossed.json.loads((CASES / "crossed_results_one_unlocked.json").read_text()))
    assert not every
    assert "| prbs_m100ppm | no | 28.00 | 267 | 267 PRBS31 errors after lock |" in table
    with pytest.raises(crossed.SummaryError):
        crossed.ppm_lines(crossed.json.loads((CASES / "crossed_results_no_ppm.json").read_text()))


def test_model_summary_reads_figures_and_cases(tree):
    place(tree, "tt_hot", "model", "crossed_model_command.log", "crossed_results_one_unlocked.json")
    lines, read = crossed.model_lines("tt_hot", "model", crossed.MODEL_CROSSINGS["tt_hot"], 0)
    assert read
    assert "Every ppm case locked: no." in lines
    assert "| taps | +13 -7 +9 -9 (code sum 38) |" in lines
    assert "| timing_margin_ui | 0.44 |" in lines and "| lock_us | 36.1 |" in lines
    assert not any(line.startswith("| code_sum") for line in lines)


def test_model_summary_lists_the_code_sum_figures_printed(tree):
    place(tree, "tt_hot", "model", "crossed_model_code_sum.log", "crossed_results_all_locked.json")
    lines, read = crossed.model_lines("tt_hot", "model", crossed.MODEL_CROSSINGS["tt_hot"], 0)
    assert read and "| code_sum_max | 27 |" in lines and "| code_sum_held | 2 |" in lines
    assert "| taps | +15 -7 +3 -2 (code sum 27) |" in lines


def test_lane_summary_gives_bits_errors_and_agreement(tree):
    place(tree, "tt_hot", "lane", "crossed_lane_command.log", "crossed_results_all_locked.json")
    lines, read = crossed.model_lines("tt_hot", "lane", crossed.MODEL_CROSSINGS["tt_hot"], 1)
    assert read and "Every ppm case locked: yes." in lines
    assert "| bits | 256 |" in lines and "| errors | 0 |" in lines
    assert "| model agreement, eye_height_error_pct | 69.6 |" in lines
    assert "| y's common mode | not printed |" in lines and "| timing_margin_ui | not printed |" in lines
    assert "Failure: lane bench failed: the eye at y is closed" in lines


def test_lane_summary_lists_a_common_mode_printed(tree):
    place(tree, "tt_hot", "lane", "crossed_lane_common_mode.log", "crossed_results_all_locked.json")
    lines, read = crossed.model_lines("tt_hot", "lane", crossed.MODEL_CROSSINGS["tt_hot"], 0)
    assert read and "| y_common_mode_mv | 537 |" in lines and "| model_agreement_pct | 12.5 |" in lines
    assert "| y's common mode | not printed |" not in lines


@pytest.mark.parametrize("results", [None, "crossed_results_garbled.json", "crossed_results_no_ppm.json"])
def test_model_summary_without_cases_is_not_read(tree, results):
    place(tree, "tt_hot", "model", "crossed_model_command.log", results)
    lines, read = crossed.model_lines("tt_hot", "model", crossed.MODEL_CROSSINGS["tt_hot"], 0)
    assert not read and lines[-2].startswith("Not read")


def test_model_summary_without_a_run_is_not_read(tree):
    lines, read = crossed.model_lines("tt_cold", "model", crossed.MODEL_CROSSINGS["tt_cold"], None)
    assert not read


def test_summary_of_missing_runs_fails(tree, capsys):
    assert crossed.main(["crossed.py", "--summary", "--bench", "model,lane", "tt_hot"]) == 1
    assert "tt_hot model" in capsys.readouterr().err


def place_block(tmp_path, name, bench, log, sim=None):
    folder = tmp_path / f"crossed_{name}_{bench}" / "spec" / bench / "ss_temp_-10"
    folder.mkdir(parents=True)
    shutil.copy(CASES / log, folder / "command.log")
    if sim:
        shutil.copy(CASES / sim, tmp_path / f"crossed_{name}_{bench}.log")


def test_block_crossings_span_both_temperature_ends_and_both_passive_ends():
    values = list(crossed.BLOCK_CROSSINGS.values())
    assert {temp for _, _, temp, _ in values} >= {-10, 110}
    assert {passives for *_, passives in values} >= {0.85, 1.15}
    assert crossed.BLOCK_CROSSINGS["ss_cold"] == ("ss", 0.665, -10, 1.15)
    assert crossed.BLOCK_CROSSINGS["ff_hot_low_supply"] == ("ff", 0.665, 110, 0.85)
    assert "wire_c" not in " ".join(crossed.command("ss_cold", "slicer", crossed.BLOCK_CROSSINGS["ss_cold"]))


def test_block_summary_gives_rows_and_figures(tree, monkeypatch):
    monkeypatch.setattr(crossed, "BLOCK_BENCHES", ("slicer",))
    place_block(tree, "ss_cold", "slicer", "crossed_slicer_command.log", "crossed_slicer_sim.log")
    missing = []
    lines = crossed.block_lines("ss_cold", crossed.BLOCK_CROSSINGS["ss_cold"], {("ss_cold", "slicer"): 1}, missing)
    text = "\n".join(lines)
    assert missing == []
    assert "### slicer, exit 1" in text
    assert "- row slicer_wrong, missed on the schematic: 3 (at most 0) at ss" in text
    assert "- resolve_ps = 41.2" in text and "- wrong_decisions = 3" in text
    assert "Not a sign-off" not in text


def test_block_summary_without_its_log_is_not_read(tree, monkeypatch):
    monkeypatch.setattr(crossed, "BLOCK_BENCHES", ("slicer",))
    place_block(tree, "ss_cold", "slicer", "crossed_slicer_command.log")
    missing = []
    lines = crossed.block_lines("ss_cold", crossed.BLOCK_CROSSINGS["ss_cold"], {}, missing)
    assert missing == ["ss_cold slicer"]
    assert any(line.startswith("Not read:") for line in lines)


def test_block_summary_of_a_run_that_printed_nothing_fails(tree, monkeypatch, capsys):
    monkeypatch.setattr(crossed, "BLOCK_BENCHES", ("slicer",))
    place_block(tree, "ss_cold", "slicer", "crossed_block_no_figures.log", "crossed_slicer_sim.log")
    status = crossed.main(["crossed.py", "--blocks", "--summary", "ss_cold"])
    assert status == 1
    assert "block runs without figures: ss_cold slicer" in capsys.readouterr().err


def test_unknown_block_crossing_or_bench_stops():
    with pytest.raises(SystemExit):
        crossed.main(["crossed.py", "--blocks", "--summary", "tt_hot"])
    with pytest.raises(SystemExit):
        crossed.main(["crossed.py", "--blocks", "--summary", "--bench", "model"])

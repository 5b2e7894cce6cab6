import pytest

from tools import ci_times


def tree(tmp_path, logs):
    for path, text in logs.items():
        folder = tmp_path / path
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_runs_are_read_with_their_paths(tmp_path):
    folder = tree(tmp_path, {"spec/lane/ss": "errors = 0\nlane bench time: wall 1250 s, cpu 2100 s\n",
                             "spec/delay/tt": "delay bench time: wall 300 s, cpu 290 s\n"})
    assert ci_times.runs(folder) == [("spec/delay/tt", "delay", 300, 290), ("spec/lane/ss", "lane", 1250, 2100)]


def test_table_gives_the_longest_wall_and_the_cpu_sum(tmp_path):
    folder = tree(tmp_path, {"a/x": "model bench time: wall 90 s, cpu 400 s\n",
                             "b/y": "pi bench time: wall 700 s, cpu 60 s\n"})
    text = ci_times.table(ci_times.runs(folder))
    assert "| a/x | model | 90 | 400 |" in text
    assert text.splitlines()[-1] == "| all | | 700 (longest) | 460 |"


@pytest.mark.parametrize("text", ["", "lane bench time: wall ten s, cpu 3 s\n",
                                  "lane bench time: wall 1 s, cpu 3 s\nlane bench time: wall 1 s, cpu 3 s\n"])
def test_a_log_without_one_time_line_fails(tmp_path, text):
    folder = tree(tmp_path, {"spec/lane/tt": text})
    with pytest.raises(ValueError):
        ci_times.runs(folder)


def test_a_folder_without_logs_fails(tmp_path):
    with pytest.raises(ValueError):
        ci_times.runs(tmp_path)
    assert ci_times.main(["ci_times.py", str(tmp_path)]) == 1


def test_decks_sum_cpu_by_run_folder_largest_first(tmp_path):
    folder = tree(tmp_path, {"spec/lane/tt": "ngspice trip/trip_0: cpu 40.0 s, wall 41.0 s\n"
                                             "ngspice lane/lane: cpu 700.5 s, wall 702.0 s\n",
                             "spec/model/ss": "ngspice trip/trip_1: cpu 60.0 s, wall 65.0 s\n"})
    assert ci_times.decks(folder) == [("lane", 700.5, 1), ("trip", 100.0, 2)]
    assert "| trip | 2 | 100 |" in ci_times.deck_table(ci_times.decks(folder))


@pytest.mark.parametrize("text", ["errors = 0\n", "ngspice trip/trip_0: cpu many s, wall 1 s\n"])
def test_decks_fail_without_a_readable_time_line(tmp_path, text):
    folder = tree(tmp_path, {"spec/lane/tt": text})
    with pytest.raises(ValueError):
        ci_times.decks(folder)

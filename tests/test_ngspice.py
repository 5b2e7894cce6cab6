import subprocess
import sys

import pytest

from benches import ngspice


def test_failures_skip_warnings_only():
    log = ("Warning: singular matrix:  check node n.xtap0.nan0#t\n"
           "Note: Dynamic gmin stepping completed\n")
    assert ngspice.failures(log) == []
    assert ngspice.failures(log + "Error: singular matrix in op\n") == ["Error: singular matrix in op"]
    assert ngspice.failures("doAnalyses: TRAN:  Timestep too small\n")


def test_wait_gives_the_childs_own_cpu_time_and_exit_code():
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\n"
    process = subprocess.Popen([sys.executable, "-c", busy + "raise SystemExit(3)"])
    code, usage = ngspice.wait(process)
    assert code == 3
    assert 0.25 < usage.ru_utime + usage.ru_stime < 1.5


def test_wait_reports_a_killed_child_as_failed():
    process = subprocess.Popen([sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGKILL)"])
    code, _ = ngspice.wait(process)
    assert code != 0


def test_usage_line_names_the_run():
    assert ngspice.usage_line("trip/trip_1", 51.46, 51.9) == "ngspice trip/trip_1: cpu 51.5 s, wall 51.9 s"


def test_run_fails_on_a_deck_that_ngspice_rejects(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("bad deck\nq1 a b c nomodel\n.tran 1n 10n\n.end\n", tmp_path, "bad")


def test_run_puts_ngspice_behind_the_lane(tmp_path, monkeypatch):
    started = []

    class Child:
        pid = 0
        args = None

    def popen(command, **options):
        started.append(command)
        return Child()

    monkeypatch.setattr(ngspice.subprocess, "Popen", popen)
    monkeypatch.setattr(ngspice, "wait", lambda process: (0, type("Usage", (), {"ru_utime": 0.0, "ru_stime": 0.0})()))
    ngspice.run("* empty\n.end\n", tmp_path, "niced")
    monkeypatch.setattr(ngspice, "NICE", 0)
    ngspice.run("* empty\n.end\n", tmp_path, "lane")
    assert started[0][:4] == ["nice", "-n", "10", "ngspice"]
    assert started[1][:4] == ["nice", "-n", "0", "ngspice"]


def test_run_stepped_falls_back_only_on_a_vanished_step(monkeypatch, tmp_path, capsys):
    tried = []

    def run(deck, folder, name):
        tried.append(deck)
        if deck == "limit 2e-12":
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 5e-06")
        if deck == "limit 3e-12":
            raise ngspice.SimulationError("singular matrix")
        return f"ran {deck}"

    monkeypatch.setattr(ngspice, "run", run)
    assert ngspice.run_stepped(lambda limit: f"limit {limit:g}", (2e-12, 1e-12), tmp_path, "part") == "ran limit 1e-12"
    assert tried == ["limit 2e-12", "limit 1e-12"]
    assert "part: the step vanished at a 2 ps limit, run again at 1 ps" in capsys.readouterr().err
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_stepped(lambda limit: f"limit {limit:g}", (3e-12, 1e-12), tmp_path, "part")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_stepped(lambda limit: f"limit {limit:g}", (2e-12,), tmp_path, "part")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_stepped(lambda limit: f"limit {limit:g}", (), tmp_path, "part")

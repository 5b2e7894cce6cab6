import pathlib
import shutil
import threading
import time

import numpy as np
import pytest

from benches import store
from model.pulse import Pulses, Weights

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "store"


def blocks(scale=1.0):
    taps = np.arange(4 * 50, dtype=float).reshape(4, 50) * 1e-4 * scale
    phases = {name: np.linspace(0, 120e-12, 64) + shift * 1e-12
              for shift, name in enumerate(("data_rise", "data_fall", "edge_rise", "edge_fall"))}
    return {"trims": [3, 0, 7], "gains": [21, 6, 30],
            "pulses": {"y": Pulses(0.5e-12, 62.5e-12, taps), "s": Pulses(0.5e-12, 62.5e-12, -taps)},
            "weights": Weights.linear(4), "phases": phases,
            "facts": {"splice_ui": np.float64(31.5), "splice_error": 0.002, "s_common": 0.551},
            "offsets": {"dck_p": np.float64(-1.66e-12), "dck_n": np.float64(-2.71e-12)},
            "aperture": np.float64(6.5e-12),
            "lags": {"sign_lag": -6e-14, "strobe_lag": 0.0, "trip_codes": [8, 14, 20],
                     "hi_error": [-2.3e-3, -4.0e-3, float("nan")], "lo_error": (-2.3e-3, None)}}


@pytest.fixture
def project(tmp_path):
    """A project root, a kit and the environment signoff gives a bench at tt."""
    root = tmp_path / "project"
    for name in ("benches/lane.py", "model/pulse.py", "tools/mismatch.py", "build/lane/combiner.sp", "lane/trims.toml",
                 "channel/channel.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"{name}\n")
    kit = tmp_path / "pdk"
    for name in store.PDK_FILES:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text(f"{name}\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n")
    (tools / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    for name in ("header.spice", "models.pm", "cells.spice"):
        shutil.copy(CASES / name, run / name)
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_RFAC": "1.0", "SIGNOFF_CFAC": "1.0", "SIGNOFF_WIRE_C": "1.5e-16", "SIGNOFF_SEED": "",
                   "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                   "SIGNOFF_NETLIST": str(run / "cells.spice"), "PDK_ROOT": str(kit), "PATH": str(tools)}
    return root, run, environment


def key(project):
    root, _, environment = project
    return store.key(store.inputs(environment, root))


def counted(value=None, error=None, delay=0.0):
    calls = []

    def measure():
        calls.append(threading.get_ident())
        time.sleep(delay)
        if error:
            raise error
        return blocks() if value is None else value

    return measure, calls


# encoding

def test_a_stored_set_reloads_equal(tmp_path):
    store.write(tmp_path / "blocks.npz", blocks(), "tt_1")
    loaded = store.read(tmp_path / "blocks.npz", "tt_1")
    assert store.same(loaded, blocks())
    assert type(loaded["aperture"]) is np.float64 and loaded["aperture"] == 6.5e-12
    assert type(loaded["lags"]["sign_lag"]) is float and loaded["lags"]["trip_codes"] == [8, 14, 20]
    assert loaded["lags"]["lo_error"] == (-2.3e-3, None)
    assert np.array_equal(loaded["pulses"]["s"].taps, -blocks()["pulses"]["y"].taps)
    assert list(loaded) == list(blocks())


@pytest.mark.parametrize("change", [
    lambda found: found["pulses"]["y"].taps.__setitem__((2, 7), 2 * found["pulses"]["y"].taps[2, 7]),
    lambda found: found["lags"].__setitem__("trip_codes", [8, 20, 14]),
    lambda found: found["lags"].__setitem__("lo_error", [-2.3e-3, None]),
    lambda found: found.__setitem__("aperture", 6.5e-12),
    lambda found: found["facts"].__setitem__("s_common", 0.552),
    lambda found: found.__setitem__("pulses", {"s": found["pulses"]["s"], "y": found["pulses"]["y"]}),
    lambda found: found["phases"].__setitem__("edge_fall", found["phases"]["edge_fall"][::-1]),
])
def test_same_sees_a_change_either_way(change):
    changed = blocks()
    change(changed)
    assert not store.same(blocks(), changed)
    assert not store.same(changed, blocks())
    assert store.same(changed, changed)


def test_what_cannot_be_stored_is_refused(tmp_path):
    with pytest.raises(store.StoreError):
        store.write(tmp_path / "blocks.npz", {"when": object()}, "tt_1")
    with pytest.raises(store.StoreError):
        store.write(tmp_path / "blocks.npz", {"codes": np.array([1, "a"], dtype=object)}, "tt_1")
    with pytest.raises(store.StoreError):
        store.write(tmp_path / "blocks.npz", {(1, 2): 0.5}, "tt_1")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("damage", ["garbled", "truncated", "other_key", "no_layout", "missing_array", "missing"])
def test_a_damaged_store_is_refused(tmp_path, damage):
    path = tmp_path / "blocks.npz"
    store.write(path, blocks(), "tt_1")
    if damage == "garbled":
        shutil.copy(CASES / "garbled.npz", path)
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    elif damage == "other_key":
        store.write(path, blocks(), "tt_2")
    elif damage == "no_layout":
        np.savez(path, format=np.int64(store.FORMAT), key=np.str_("tt_1"))
    elif damage == "missing_array":
        np.savez(path, format=np.int64(store.FORMAT), key=np.str_("tt_1"),
                 layout=np.str_('{"weights": {"array": "a0", "scalar": false}}'))
    else:
        path.unlink()
    with pytest.raises(store.StoreError):
        store.read(path, "tt_1")


# key

def test_the_key_names_the_corner_and_ignores_the_run_folder(project):
    root, run, environment = project
    first = key(project)
    assert first.startswith("tt_") and len(first) == 35
    moved = run.parent / "elsewhere"
    shutil.copytree(run, moved)
    environment.update({"SIGNOFF_DIR": str(moved), "SIGNOFF_HEADER": str(moved / "header.spice"),
                        "SIGNOFF_NETLIST": str(moved / "cells.spice")})
    (moved / "header.spice").write_text((moved / "header.spice").read_text().replace("* tt", "* tt wire_c=1.5e-16"))
    (moved / "cells.spice").write_text((moved / "cells.spice").read_text().replace("lane", "model"))
    assert key(project) == first


@pytest.mark.parametrize("change", [
    ("SIGNOFF_WIRE_C", "3e-16"), ("SIGNOFF_CFAC", "0.85"), ("SIGNOFF_TEMP", "-10"), ("SIGNOFF_VDD", "0.65"),
    ("SIGNOFF_CORNER", "ss"), ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_NEW", "1"), ("LANE_DIE_SEED", "1"),
    ("cells.spice", "nfin=2", "nfin=4"), ("header.spice", "vdd=0.7", "vdd=0.8"),
    ("models.pm", "nfin=1", "nfin=2"),
    ("benches/lane.py", None), ("model/pulse.py", None), ("tools/mismatch.py", None), ("build/lane/combiner.sp", None),
    ("lane/trims.toml", None), ("channel/channel.sp", None), ("model/cdr.py", None),
    ("pdk", store.PDK_FILES[0]), ("simulator",),
])
def test_a_changed_setting_or_file_gives_another_key(project, change):
    root, run, environment = project
    first = key(project)
    if change[0].startswith(("SIGNOFF_", "LANE_")):
        environment[change[0]] = change[1]
    elif change[0] == "simulator":
        path = pathlib.Path(environment["PATH"]) / "ngspice"
        path.write_text(path.read_text() + "exit 0\n")
    elif change[0] == "pdk":
        path = pathlib.Path(environment["PDK_ROOT"]) / change[1]
        path.write_text(path.read_text() + "changed\n")
    elif len(change) == 3:
        path = run / change[0]
        assert change[1] in path.read_text()
        path.write_text(path.read_text().replace(change[1], change[2]))
    else:
        path = root / change[0]
        path.write_text(path.read_text() + "# changed\n" if path.exists() else "new\n")
    assert key(project) != first


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT",
                                     "models.pm", "cells.spice", "ngspice"])
def test_a_missing_input_fails(project, missing):
    root, run, environment = project
    if missing == "ngspice":
        (pathlib.Path(environment["PATH"]) / "ngspice").unlink()
    elif missing.endswith((".pm", ".spice")):
        (run / missing).unlink()
    else:
        del environment[missing]
    with pytest.raises(store.StoreError):
        key(project)


# the shared store

def test_the_first_bench_measures_and_the_next_loads(project, tmp_path):
    root, _, environment = project
    measure, calls = counted()
    first = store.blocks(measure, environment, tmp_path / "blocks", root)
    second = store.blocks(measure, environment, tmp_path / "blocks", root)
    assert len(calls) == 1
    assert store.same(first, blocks()) and store.same(second, blocks())
    folder = tmp_path / "blocks" / key(project)
    assert sorted(path.name for path in folder.iterdir()) == ["blocks.npz", "inputs.json", "lock"]


def test_another_corner_measures_again(project, tmp_path):
    root, _, environment = project
    measure, calls = counted()
    store.blocks(measure, environment, tmp_path / "blocks", root)
    store.blocks(measure, {**environment, "SIGNOFF_WIRE_C": "3e-16"}, tmp_path / "blocks", root)
    assert len(calls) == 2


@pytest.mark.parametrize("damage", ["garbled", "truncated"])
def test_a_garbled_store_is_measured_again(project, tmp_path, damage):
    root, _, environment = project
    measure, calls = counted()
    store.blocks(measure, environment, tmp_path / "blocks", root)
    path = tmp_path / "blocks" / key(project) / store.NAME
    if damage == "garbled":
        shutil.copy(CASES / "garbled.npz", path)
    else:
        path.write_bytes(path.read_bytes()[:-100])
    again = store.blocks(measure, environment, tmp_path / "blocks", root)
    assert len(calls) == 2 and store.same(again, blocks())
    store.blocks(measure, environment, tmp_path / "blocks", root)
    assert len(calls) == 2


def test_a_failed_measurement_stores_nothing(project, tmp_path):
    root, _, environment = project
    measure, calls = counted(error=RuntimeError("the pulse transient of tap 2 stopped"))
    for attempt in range(2):
        with pytest.raises(RuntimeError, match="tap 2"):
            store.blocks(measure, environment, tmp_path / "blocks", root)
    assert len(calls) == 2
    assert [path.name for path in (tmp_path / "blocks" / key(project)).iterdir()] == ["lock"]


def test_a_measurement_that_cannot_be_stored_fails(project, tmp_path):
    root, _, environment = project
    measure, calls = counted(value={"pulses": object()})
    with pytest.raises(store.StoreError):
        store.blocks(measure, environment, tmp_path / "blocks", root)
    assert [path.name for path in (tmp_path / "blocks" / key(project)).iterdir()] == ["lock"]


def test_two_benches_at_once_measure_once(project, tmp_path):
    root, _, environment = project
    measure, calls = counted(delay=0.5)
    found = [None, None]

    def bench(index):
        found[index] = store.blocks(measure, environment, tmp_path / "blocks", root)

    threads = [threading.Thread(target=bench, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=20)
    assert not any(thread.is_alive() for thread in threads)
    assert len(calls) == 1
    assert all(store.same(value, blocks()) for value in found)


def test_a_bench_that_waited_on_a_failure_measures_itself(project, tmp_path):
    root, _, environment = project
    failing, failed = counted(error=RuntimeError("no operating point"), delay=0.5)
    measure, calls = counted()
    errors = []

    def first():
        try:
            store.blocks(failing, environment, tmp_path / "blocks", root)
        except RuntimeError as error:
            errors.append(error)

    thread = threading.Thread(target=first)
    thread.start()
    while not failed:
        time.sleep(0.01)
    second = store.blocks(measure, environment, tmp_path / "blocks", root)
    thread.join(timeout=20)
    assert len(errors) == 1 and len(failed) == 1 and len(calls) == 1
    assert store.same(second, blocks())


def test_a_store_that_reads_back_otherwise_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(store, "read", lambda path, name: {**blocks(), "aperture": np.float64(13e-12)})
    with pytest.raises(store.StoreError):
        store.write(tmp_path / "blocks.npz", blocks(), "tt_1")
    assert list(tmp_path.iterdir()) == []


def test_the_measurement_runs_unniced_whichever_bench_asks(project, tmp_path, monkeypatch):
    root, _, environment = project
    monkeypatch.setattr(store.ngspice, "NICE", 10)
    seen = []
    store.blocks(lambda: seen.append(store.ngspice.NICE) or blocks(), environment, tmp_path / "blocks", root)
    assert seen == [0] and store.ngspice.NICE == 10

"""Block measurements kept under build/blocks, so that the benches of one corner measure them once."""
import contextlib
import fcntl
import hashlib
import json
import os
import pathlib
import re
import shutil
import sys
import tempfile
import time as clock

import numpy as np

from benches import cputime, ngspice
from model.pulse import Pulses, Weights

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "blocks"
FORMAT = 1
NAME = "blocks.npz"

# signoff names the bench and the run in these, so they are read for their content alone
PATHS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
SOURCES = ("benches/*.py", "model/*.py", "tools/*.py", "build/lane/*.sp", "lane/behavioural/*.sp",
           "lane/trims.toml", "channel/channel.sp")
# make mismatch places every deck on the die of this seed
DIE = "LANE_DIE_SEED"
PDK_FILES = ("asap7/netlist/asap7sc7p5t_28_R.sp", "asap7/models/osdi/bsimcmg.osdi")
INCLUDE = re.compile(r"(?i)^\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)")


class StoreError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# key

def file_digest(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StoreError(f"{path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def spice_digest(path, seen=()):
    """Digest of a SPICE file and of everything it includes, with whole-line comments and blank lines left out."""
    path = pathlib.Path(path).resolve()
    if not path.is_file():
        raise StoreError(f"{path} is missing")
    if path in seen:
        raise StoreError(f"{path} includes itself")
    digest = hashlib.sha256()
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        digest.update(line.encode() + b"\n")
        found = INCLUDE.match(line)
        if found:
            included = path.parent / found.group(1).strip("\"'")
            digest.update(spice_digest(included, (*seen, path)).encode() + b"\n")
    return digest.hexdigest()


def inputs(environment=None, root=ROOT):
    """Everything a corner's block measurement depends on: its settings and the content of what it reads."""
    environment = os.environ if environment is None else environment
    settings = {name: value for name, value in sorted(environment.items())
                if name.startswith("SIGNOFF_") and name not in PATHS or name == DIE}
    if not settings.get("SIGNOFF_CORNER"):
        raise StoreError("SIGNOFF_CORNER is not set; run the bench through signoff")
    files = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise StoreError(f"{name} is not set; run the bench through signoff")
        files[name] = spice_digest(environment[name])
    root = pathlib.Path(root)
    for pattern in SOURCES:
        for path in sorted(root.glob(pattern)):
            files[path.relative_to(root).as_posix()] = file_digest(path)
    kit = environment.get("PDK_ROOT")
    if not kit:
        raise StoreError("PDK_ROOT is not set")
    for name in PDK_FILES:
        files[f"$PDK_ROOT/{name}"] = file_digest(pathlib.Path(kit) / name)
    simulator = shutil.which("ngspice", path=environment.get("PATH"))
    if not simulator:
        raise StoreError("ngspice is not on the PATH")
    tools = {"ngspice": file_digest(simulator), "python": sys.version, "numpy": np.__version__}
    return {"settings": settings, "files": files, "tools": tools}


def key(found):
    corner = re.sub(r"[^\w.-]", "_", found["settings"]["SIGNOFF_CORNER"])
    digest = hashlib.sha256(json.dumps(found, sort_keys=True).encode()).hexdigest()
    return f"{corner}_{digest[:32]}"


# encoding

def encode(value, arrays):
    """A JSON layout of value whose numpy parts go into arrays by name."""
    if isinstance(value, (np.ndarray, np.generic)):
        if np.asarray(value).dtype.hasobject:
            raise StoreError("an object array can't be stored")
        name = f"a{len(arrays)}"
        arrays[name] = np.asarray(value)
        return {"array": name, "scalar": isinstance(value, np.generic)}
    if isinstance(value, Pulses):
        return {"pulses": {name: encode(getattr(value, name), arrays) for name in ("step", "ui", "taps")}}
    if isinstance(value, Weights):
        return {"weights": encode(value.table, arrays)}
    if value is None or isinstance(value, (bool, int, float, str)):
        return {"plain": value, "kind": type(value).__name__}
    if isinstance(value, (list, tuple)):
        return {type(value).__name__: [encode(item, arrays) for item in value]}
    if isinstance(value, dict):
        if not all(type(name) in (str, int) for name in value):
            raise StoreError("a dictionary key is neither a string nor an integer")
        return {"dict": [[name, encode(item, arrays)] for name, item in value.items()]}
    raise StoreError(f"a {type(value).__name__} can't be stored")


PLAIN = {"NoneType": type(None), "bool": bool, "int": int, "float": float, "str": str}


def decode(layout, arrays):
    if not isinstance(layout, dict) or len(layout) not in (1, 2):
        raise StoreError("the layout is garbled")
    if "array" in layout:
        if layout["array"] not in arrays:
            raise StoreError(f"array {layout['array']} is missing")
        array = arrays[layout["array"]]
        return array[()] if layout.get("scalar") else array
    if "plain" in layout:
        value, kind = layout["plain"], PLAIN.get(layout.get("kind"))
        if kind is None or type(value) is not kind:
            raise StoreError(f"{value!r} is not a {layout.get('kind')}")
        return value
    (kind, content), = layout.items()
    if kind == "pulses" and isinstance(content, dict):
        return Pulses(**{name: decode(part, arrays) for name, part in content.items()})
    if kind == "weights":
        return Weights(decode(content, arrays))
    if kind in ("list", "tuple") and isinstance(content, list):
        items = [decode(item, arrays) for item in content]
        return items if kind == "list" else tuple(items)
    if kind == "dict" and isinstance(content, list):
        if not all(isinstance(pair, list) and len(pair) == 2 for pair in content):
            raise StoreError("a dictionary entry is garbled")
        return {name: decode(item, arrays) for name, item in content}
    raise StoreError(f"the layout holds an unknown {kind!r}")


def same(first, second):
    """Whether two values are equal in kind and content, NaN matching NaN."""
    if type(first) is not type(second):
        return False
    if isinstance(first, (np.ndarray, np.generic)):
        return (first.dtype == second.dtype and np.shape(first) == np.shape(second)
                and bool(np.array_equal(first, second, equal_nan=first.dtype.kind in "fc")))
    if isinstance(first, Pulses):
        return all(same(getattr(first, name), getattr(second, name)) for name in ("step", "ui", "taps"))
    if isinstance(first, Weights):
        return same(first.table, second.table)
    if isinstance(first, (list, tuple)):
        return len(first) == len(second) and all(same(a, b) for a, b in zip(first, second))
    if isinstance(first, dict):
        return list(first) == list(second) and all(same(first[name], second[name]) for name in first)
    if isinstance(first, float) and first != first:
        return second != second
    return first == second


# files

def write(path, value, name):
    """Write value to path under a temporary name, check that it reads back equal, then rename it."""
    path = pathlib.Path(path)
    arrays = {}
    layout = encode(value, arrays)
    handle, temporary = tempfile.mkstemp(prefix=".", suffix=".npz", dir=path.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, format=np.int64(FORMAT), key=np.str_(name), layout=np.str_(json.dumps(layout)), **arrays)
            stream.flush()
            os.fsync(stream.fileno())
        if not same(read(temporary, name), value):
            raise StoreError(f"{temporary} did not read back equal to what was measured")
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        pathlib.Path(temporary).unlink(missing_ok=True)


def read(path, name):
    """The value stored at path under the key name; anything missing, garbled or for another key raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StoreError(f"{path} is missing")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {entry: stored[entry] for entry in stored.files}
    except Exception as error:
        raise StoreError(f"{path} can't be read ({type(error).__name__}: {error})") from error
    for entry in ("format", "key", "layout"):
        if entry not in arrays:
            raise StoreError(f"{path} lacks {entry}")
    if arrays["format"].shape != () or int(arrays["format"]) != FORMAT:
        raise StoreError(f"{path} is not of format {FORMAT}")
    if str(arrays["key"]) != name:
        raise StoreError(f"{path} was stored under another key")
    try:
        layout = json.loads(str(arrays["layout"]))
        return decode(layout, arrays)
    except (json.JSONDecodeError, TypeError, ValueError, KeyError, AttributeError) as error:
        raise StoreError(f"{path}: the layout is garbled ({error})") from error


@contextlib.contextmanager
def locked(folder):
    """Hold the folder's lock, waiting for any other bench that holds it."""
    with open(pathlib.Path(folder) / "lock", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            note(f"another bench is measuring the blocks of {folder.name}, waiting for it")
            fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def blocks(measure, environment=None, base=FOLDER, root=ROOT):
    """The corner's blocks from the store, or from measure() where none is stored, which are stored then.

    A measurement that raises stores nothing, so a bench that waited for it measures for itself."""
    found = inputs(environment, root)
    name = key(found)
    folder = pathlib.Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NAME
    asked = clock.time()
    with locked(folder):
        try:
            value = read(path, name)
            note(f"blocks loaded from {path} after {clock.time() - asked:.0f} s")
            return value
        except StoreError as error:
            if path.exists():
                note(f"blocks store refused, measuring again: {error}")
                path.unlink()
        for stale in folder.glob(".*.npz"):
            stale.unlink()
        # a lane bench may be waiting for these runs, and its transient is the longest of the run, so
        # they run at its priority whichever bench measures
        niced, ngspice.NICE = ngspice.NICE, 0
        started, cpu = clock.time(), cputime.cpu_seconds()
        try:
            value = measure()
        finally:
            ngspice.NICE = niced
        note(f"blocks measured in {clock.time() - started:.0f} s wall, {cputime.cpu_seconds() - cpu:.0f} s cpu, "
             f"stored in {path}")
        write(path, value, name)
        described = folder / ".inputs.json"
        described.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
        described.replace(folder / "inputs.json")
        return read(path, name)

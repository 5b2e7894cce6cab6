"""Run ngspice decks for the benches and read what they write."""
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
FAILURES = re.compile(r"(?im)^.*\b(abort|aborted|fatal|timestep too small|singular matrix|"
                      r"no such vector|could not find|unknown (?:subckt|model|parameter)|"
                      r"simulation\(s\) aborted|error)\b.*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff gives through the environment."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise SimulationError("SIGNOFF_CORNER is not set; run the bench through signoff sim or signoff run")
    return name


def header():
    """The include lines that put the corner's models and parameters in a deck."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not os.path.isfile(path):
        raise SimulationError("SIGNOFF_HEADER is not set or missing")
    return f".include {path}\n"


def cells():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise SimulationError("SIGNOFF_NETLIST is not set or missing")
    return f".include {path}\n"


def levels(*names):
    """Include lines for the hand-written levels, as netlisted with their wire loads."""
    lines = []
    for name in names:
        path = ROOT / "build" / "lane" / f"{name}.sp"
        if not path.is_file():
            raise SimulationError(f"{path} is missing; run make netlist")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def workdir(name):
    """A run folder of its own under the bench's signoff folder."""
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    return folder


# signoff runs eight bench corners side by side on more processes than cores, and the lane
# transients are the longest single runs, so the lane bench runs at normal priority and every
# other ngspice run is niced behind it
NICE = 10


def run(deck, folder, name="deck"):
    """Run one deck in batch mode and return its log; any sign of failure raises."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(on_die(deck, folder))
    log = folder / f"{name}.log"
    started = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(["nice", "-n", str(NICE), "ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        returncode, usage = wait(process)
    print(usage_line(f"{folder.name}/{name}", usage.ru_utime + usage.ru_stime, time.time() - started),
          file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    bad = failures(text)
    if returncode != 0 or bad:
        raise SimulationError(f"{path}: exit {returncode}; " + "; ".join(bad[:5]))
    return text


def on_die(deck, folder):
    """The deck as given, or placed on a mismatched die when make mismatch sets LANE_DIE_SEED."""
    if not os.environ.get("LANE_DIE_SEED"):
        return deck
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from tools import mismatch
    return mismatch.on_die(deck, folder)


def run_stepped(deck, limits, folder, name):
    """Run deck(limit) at each step limit in turn until one keeps its step, and return its log.

    BSIM-CMG now and then loses the step of a transient, so only a vanished step moves on to the
    next limit; any other failure, or one at the last limit, raises."""
    if not limits:
        raise SimulationError(f"{name}: no step limit given")
    for index, limit in enumerate(limits):
        try:
            return run(deck(limit), folder, name)
        except SimulationError as error:
            if index == len(limits) - 1 or "timestep too small" not in str(error).lower():
                raise
            print(f"{name}: the step vanished at a {limit * 1e12:g} ps limit, run again at "
                  f"{limits[index + 1] * 1e12:g} ps", file=sys.stderr, flush=True)


def failures(text):
    """Lines of a log that report a failure; a warning that names a failure word is not one."""
    return [match.group(0).strip() for match in FAILURES.finditer(text) if "warning" not in match.group(0).lower()]


def wait(process):
    """Exit status and resource use of one child."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage


def usage_line(name, cpu, wall):
    return f"ngspice {name}: cpu {cpu:.1f} s, wall {wall:.1f} s"


def measures(text):
    """The 'name = value' lines of a log, as floats; a measure that failed is left out."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[name.lower()] = float(value)
    return found


def wrdata(path, columns):
    """Columns written by wrdata, which interleaves a scale before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns where {2 * columns} were expected")
    return data[:, 0], data[:, 1::2]

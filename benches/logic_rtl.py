"""Icarus runs of the lane's logic: its sources in order, and the reset test."""
import pathlib
import re
import shutil
import subprocess

from benches.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODULES = ("gearbox", "cma", "cdr", "prbs", "regs", "seq", "lane_logic")
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
RESET_LINE = re.compile(r"reset_unknown_outputs = (\d+)")
COMPILE_TROUBLE = re.compile(r"(?i)\b(error|sorry)\b")


def sources():
    """The RTL files, each module after the ones it instantiates."""
    paths = [RTL / f"{name}.sv" for name in MODULES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError("RTL source missing: " + ", ".join(missing))
    return paths


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not installed")
    return path


def simulate(files, folder, top, parameters=None, plusargs=(), name=None, timeout=600):
    """Compile with Icarus in SystemVerilog mode, run in folder, return what the run printed.

    A compile error, an unsupported construct, a non-zero exit or a missing tool raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or top
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [str(pathlib.Path(path).resolve()) for path in files]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    messages = compiled.stdout + compiled.stderr
    (folder / f"{name}.compile.log").write_text(messages)
    if compiled.returncode != 0 or COMPILE_TROUBLE.search(messages) or not image.is_file():
        raise SimulationError(f"iverilog {name}: exit {compiled.returncode}; {messages.strip()[:2000]}")

    ran = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=folder,
                         capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"vvp {name}: exit {ran.returncode}; {(ran.stdout + ran.stderr).strip()[-2000:]}")
    return ran.stdout


def parse_reset(text):
    lines = [line.strip() for line in text.splitlines() if "reset_unknown_outputs" in line]
    if len(lines) != 1:
        raise SimulationError(f"the reset test printed {len(lines)} reset_unknown_outputs lines, not one")
    match = RESET_LINE.fullmatch(lines[0])
    if match is None:
        raise SimulationError(f"garbled reset line: {lines[0]!r}")
    return int(match.group(1))


def reset_unknown_outputs(folder, bench=RESET_BENCH, rtl=None):
    """Output bits of lane_logic that are X or Z on the first clk2g edge after reset."""
    files = list(rtl) if rtl is not None else sources()
    return parse_reset(simulate([*files, bench], folder, "logic_reset"))

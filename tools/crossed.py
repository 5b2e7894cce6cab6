#!/usr/bin/env python3
"""Run the delay and equaliser benches once at each crossed corner and summarise what they printed."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import delay  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "signoff"
CONFIG = "signoff/lane.toml"
BENCHES = ("delay", "ffe")
WORKERS = min(4, int(os.environ.get("CROSSED_WORKERS", 4)))

# name: transistor corner, supply, temperature, passive factor
CROSSINGS = {
    "tt_passives_085": ("tt", 0.70, 25, 0.85),
    "tt_passives_115": ("tt", 0.70, 25, 1.15),
    "ss_passives_085": ("ss", 0.665, 110, 0.85),
    "ss_passives_115": ("ss", 0.665, 110, 1.15),
    "ss_cold_passives_115": ("ss", 0.665, -10, 1.15),
    "ff_passives_085": ("ff", 0.735, -10, 0.85),
    "ff_passives_115": ("ff", 0.735, -10, 1.15),
    "ff_hot_passives_085": ("ff", 0.665, 110, 0.85),
}

# the locked corners themselves, for the whole trim table that CI leaves out
LOCKED = {
    "tt": ("tt", 0.70, 25, 1.0),
    "ss": ("ss", 0.665, 110, 1.15),
    "ff": ("ff", 0.735, -10, 0.85),
}


def folder(name, bench):
    return OUT / f"crossed_{name}_{bench}"


def run(name, bench):
    corner, vdd, temp, passives = CROSSINGS[name]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "--at", f"rfac={passives}", "--at", f"cfac={passives}", "--out", str(folder(name, bench))]
    # every trim code, where CI times only the committed ones and both ends
    environment = {**os.environ, "DELAY_CODES": "every"}
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    return name, bench, result.returncode, result.stdout + result.stderr


def printed(name, bench):
    """The figures a bench printed at a crossing, from its command log."""
    logs = sorted(folder(name, bench).glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder(name, bench)}: expected one command log, found {len(logs)}")
    text = logs[0].read_text(errors="replace")
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|nan)$", text)}
    failures = [line for line in text.splitlines() if "failed" in line or "Error" in line]
    return figures, failures


def summary_lines(name, results, missing):
    corner, vdd, temp, passives = CROSSINGS[name]
    lines = [f"## {name}: {corner} transistors, {vdd} V, {temp} C, passives x{passives}"]
    for bench in BENCHES:
        code = results.get((name, bench))
        lines.append(f"{bench} exit {code}")
    try:
        figures, failures = printed(name, "delay")
        table = [[figures.get(f"code{code}_section{k}_ps", float("nan")) for k in (1, 2, 3)] for code in range(8)]
        held = [[figures[f"code{code}_section{k}_hysteresis_mv"] * 1e-3 for k in (1, 2, 3)] for code in range(8)]
        gains = [[figures[f"code{code}_section{k}_gain_60mv"] for k in (1, 2, 3)] for code in range(8)]
        timed = 0
        while timed < 8 and all(value == value for value in table[timed]):
            timed += 1
        if timed < 2:
            raise ValueError("fewer than two codes have a delay for every section")

        # latching is judged here from the printed probe figures, as the bench judges it
        stuck = [f"section {k + 1} at code {code}" for code in range(8) for k in delay.latched(held[code], gains[code])]
        for k, (code, value) in enumerate(delay.nearest_code(table[:timed], target=62.5), start=1):
            lines.append(f"section {k}: code {code} nearest 62.5 ps at {value:.2f} ps, "
                         f"codes 0 to {timed - 1} run {table[0][k - 1]:.2f} to {table[timed - 1][k - 1]:.2f} ps")
        lines.append(f"largest step next to the window {delay.window_step(table[:timed], 56.25, 68.75):.2f} ps, "
                     f"largest step {delay.code_steps(table[:timed])[0]:.2f} ps")
        lines.append(f"latch probe: largest hold {max(abs(v) for row in held for v in row) * 1e3:.2f} mV, "
                     f"gain at 60 mV {min(min(row) for row in gains):.4f} to {max(max(row) for row in gains):.4f}, "
                     + ("latched: " + ", ".join(stuck) if stuck else "no latch"))
        for key in ("gain1", "section1_gain", "section2_gain", "section3_gain", "large_signal_ratio", "compress_1db_mv",
                    "noise_x1_mv", "section_min_ps", "section_max_ps", "supply_ma"):
            lines.append(f"{key} = {figures[key]:.4g}" if key in figures else f"{key} not printed")
        lines += [f"delay: {line}" for line in failures]
    except (KeyError, ValueError, delay.MeasureError) as error:
        lines.append(f"delay figures not read: {error!r}")
        missing.append(name)
    try:
        figures, failures = printed(name, "ffe")
        for key in ("boost_db", "flat_boost_db", "boost_trim_down_db", "boost_trim_up_db"):
            lines.append(f"{key} = {figures[key]:.4g}" if key in figures else f"{key} not printed")
        lines += [f"ffe: {line}" for line in failures]
    except ValueError as error:
        lines.append(f"ffe figures not read: {error}")
        missing.append(name)
    return lines


def main(argv):
    options = argv[1:]
    if any(option not in ("--summary", "--locked") for option in options):
        raise SystemExit("usage: crossed.py [--locked] [--summary]")
    path = OUT / "crossed_summary.txt"
    if "--locked" in options:
        CROSSINGS.clear()
        CROSSINGS.update(LOCKED)
        path = OUT / "locked_summary.txt"

    # the long delay runs go first, so the short ones fill the gaps at the end
    jobs = [(name, bench) for bench in BENCHES for name in CROSSINGS]
    results = {}
    if "--summary" in options:
        results = {job: "not known" for job in jobs}
        if path.is_file():
            name = None
            for line in path.read_text().splitlines():
                if line.startswith("## "):
                    name = line[3:].split(":")[0]
                elif line.split(" exit ")[0] in BENCHES and name in CROSSINGS:
                    results[(name, line.split(" exit ")[0])] = line.split(" exit ")[1]
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for name, bench, code, _ in pool.map(lambda job: run(*job), jobs):
                results[(name, bench)] = code
                print(f"{name} {bench}: exit {code}", flush=True)
    lines, missing = [], []
    for name in CROSSINGS:
        lines += summary_lines(name, results, missing) + [""]
    path.write_text("\n".join(lines))
    print("\n".join(lines))
    if missing:
        print("crossed corners without figures: " + ", ".join(sorted(set(missing))), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Run the benches off the locked corners, each die on its own codes from the trim table, and
summarise what they printed."""
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import delay  # noqa: E402
from benches import trims as trims_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "signoff"
CONFIG = "signoff/lane.toml"
BENCHES = ("delay", "ffe")
WORKERS = max(1, min(4, int(os.environ.get("CROSSED_WORKERS", 4))))
WIRE_C = 1.5e-16

# supply and temperature of each locked corner, as the locked limits give them
CORNERS = {"tt": (0.70, 25), "ss": (0.665, 110), "ff": (0.735, -10)}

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

# the model bench on each die's codes; the die is its corner and passives, the rest is drift
MODEL_CROSSINGS = {
    "ss_cold": ("ss", 0.665, -10, 1.15),
    "ss_passives_085": ("ss", 0.665, 110, 0.85),
    "ss_cold_passives_085": ("ss", 0.665, -10, 0.85),
    "ff_hot_low_supply": ("ff", 0.665, 110, 0.85),
    "ff_passives_115": ("ff", 0.735, -10, 1.15),
    "ff_hot_low_supply_passives_115": ("ff", 0.665, 110, 1.15),
    "tt_passives_085": ("tt", 0.70, 25, 0.85),
    "tt_passives_115": ("tt", 0.70, 25, 1.15),
    "tt_cold": ("tt", 0.70, -10, 1.0),
    "tt_hot": ("tt", 0.70, 110, 1.0),
}

# the shortest bench of every other block and the line behind the front end, at the corners' dies
# off their own conditions and at the passives against the transistors
BLOCK_BENCHES = ("slicer", "cmp", "pi", "frontend", "dly_bias", "powerup", "delay_path")
BLOCK_CROSSINGS = {
    "ss_cold": ("ss", 0.665, -10, 1.15),
    "ss_cold_passives_085": ("ss", 0.665, -10, 0.85),
    "ss_passives_085": ("ss", 0.665, 110, 0.85),
    "ff_hot_low_supply": ("ff", 0.665, 110, 0.85),
    "ff_hot_low_supply_passives_115": ("ff", 0.665, 110, 1.15),
    "ff_passives_115": ("ff", 0.735, -10, 1.15),
    "tt_passives_085": ("tt", 0.70, 25, 0.85),
    "tt_passives_115": ("tt", 0.70, 25, 1.15),
}

# the lane bench on transistors at this crossing, and at the model crossing with the largest code sum
LANE_CROSSING = "tt_hot"
PPM_CASE = re.compile(r"^prbs_[mp]?\d+ppm$")


class SummaryError(ValueError):
    pass


def locked_dies(names=None):
    """Every die of the trim table, or the named ones, at its corner's supply and temperature."""
    entries = trims_table.table()
    names = list(names or entries)
    unknown = [name for name in names if name not in entries]
    if unknown:
        raise SystemExit(f"no entry in the trim table for {', '.join(unknown)}")
    dies = {}
    for name in names:
        entry = entries[name]
        if entry["rfac"] != entry["cfac"]:
            raise SystemExit(f"{name}: rfac and cfac differ, which a crossing cannot give")
        dies[name] = (entry["corner"], *CORNERS[entry["corner"]], entry["rfac"])
    return dies


def folder(name, bench):
    return OUT / f"crossed_{name}_{bench}"


def command(name, bench, crossing):
    corner, vdd, temp, passives = crossing
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
             "--at", f"rfac={passives}", "--at", f"cfac={passives}"]
    if bench in ("model", "lane"):
        words += ["--at", f"wire_c={WIRE_C:g}"]
    return words + ["--out", str(folder(name, bench))]


def sim_log(name, bench):
    return OUT / f"crossed_{name}_{bench}.log"


def run(name, bench, crossing):
    # every trim code, where CI times only the committed ones and both ends
    environment = {**os.environ, "DELAY_CODES": "every"}
    result = subprocess.run(command(name, bench, crossing), cwd=ROOT, capture_output=True, text=True, env=environment)
    # signoff empties the run folder first, so its own lines go beside it
    sim_log(name, bench).write_text(result.stdout + result.stderr)
    return name, bench, result.returncode


def run_all(jobs):
    """Exit status of every (name, bench, crossing) job, at most WORKERS side by side."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, bench, code in pool.map(lambda job: run(*job), jobs):
            results[(name, bench)] = code
            print(f"{name} {bench}: exit {code}", flush=True)
    return results


def run_folder(name, bench):
    folders = sorted(path.parent for path in folder(name, bench).glob(f"spec/{bench}/*/command.log"))
    if len(folders) != 1:
        raise SummaryError(f"{folder(name, bench)}: expected one command log, found {len(folders)}")
    return folders[0]


def printed(name, bench):
    """The figures a bench printed at a crossing, from its command log, and its failure lines."""
    text = (run_folder(name, bench) / "command.log").read_text(errors="replace")
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|nan)$", text)}
    failures = [line for line in text.splitlines() if "failed" in line or "Error" in line]
    return figures, failures


def cases(name, bench):
    """The logic cases that a model or lane run judged, from its results file."""
    path = run_folder(name, bench) / "logic" / "results.json"
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SummaryError(f"{path}: {error}") from error
    if not isinstance(results, list) or not all(isinstance(result, dict) and "name" in result for result in results):
        raise SummaryError(f"{path}: not a list of cases")
    return results


def code_sum(figures):
    """Sum of the magnitudes of the four tap codes a run printed."""
    try:
        return sum(abs(int(figures[f"tap{tap}_code"])) for tap in range(4))
    except KeyError as error:
        raise SummaryError(f"tap code {error} not printed") from error


def largest_code_sum(names, bench="model"):
    """The crossing whose run printed the largest code sum; the first one on a tie."""
    found = {}
    for name in names:
        try:
            found[name] = code_sum(printed(name, bench)[0])
        except SummaryError:
            continue
    if not found:
        raise SummaryError("no model run printed its tap codes")
    return max(found, key=lambda name: (found[name], -list(names).index(name)))


def ppm_lines(results):
    """Lock, lock time and PRBS31 errors after lock of each ppm case, and whether all locked."""
    ppm = [result for result in results if PPM_CASE.match(str(result["name"]))]
    if not ppm:
        raise SummaryError("no ppm case among the results")
    lines = []
    for result in ppm:
        locked = result.get("actual") == "locked" and bool(result.get("passed"))
        lock = result.get("lock_us")
        lines.append(f"| {result['name']} | {'yes' if locked else 'no'} | "
                     f"{'' if lock is None else f'{lock:.2f}'} | {result.get('checker_errors')} | "
                     f"{result.get('reason', '')} |")
    every = all(result.get("actual") == "locked" and result.get("passed") for result in ppm)
    return every, ["| case | locked | lock (us) | PRBS31 errors after lock | result |", "|---|---|---|---|---|", *lines]


def figure(figures, key, form="{:.4g}"):
    return form.format(figures[key]) if key in figures else "not printed"


def model_lines(name, bench, crossing, status):
    corner, vdd, temp, passives = crossing
    lines = [f"## {bench} at {name}", "",
             f"{corner} transistors, {vdd} V, {temp} C, passives x{passives}, exit {status}.", ""]
    try:
        figures, failures = printed(name, bench)
        every, table = ppm_lines(cases(name, bench))
    except SummaryError as error:
        return lines + [f"Not read: {error}.", ""], False
    taps = [figure(figures, f"tap{tap}_code", "{:+.0f}") for tap in range(4)]
    sum_text = str(code_sum(figures)) if all(text != "not printed" for text in taps) else "not known"
    lines += [f"Every ppm case locked: {'yes' if every else 'no'}.", "",
              "| figure | value |", "|---|---|",
              f"| taps | {' '.join(taps)} (code sum {sum_text}) |",
              f"| timing_margin_ui | {figure(figures, 'timing_margin_ui')} |",
              f"| lock_us | {figure(figures, 'lock_us')} |",
              f"| model_eye_height_mv | {figure(figures, 'model_eye_height_mv')} |"]
    # the code-sum bound, where the bench prints it
    lines += [f"| {key} | {figure(figures, key, '{:.0f}')} |" for key in sorted(figures) if key.startswith("code_sum_")]
    if bench == "lane":
        lines += [f"| bits | {figure(figures, 'bits', '{:.0f}')} |",
                  f"| errors | {figure(figures, 'errors', '{:.0f}')} |",
                  f"| eye_height_mv | {figure(figures, 'eye_height_mv')} |",
                  f"| model agreement, eye_height_error_pct | {figure(figures, 'eye_height_error_pct')} |"]
        # y's common mode and any agreement figure under whatever name the bench prints them
        extra = sorted(key for key in figures if "common_mode" in key or "agreement" in key)
        lines += [f"| {key} | {figure(figures, key)} |" for key in extra]
        if not any("common_mode" in key for key in extra):
            lines.append("| y's common mode | not printed |")
    lines += ["", *table, ""]
    lines += [f"Failure: {line}" for line in failures] + ([""] if failures else [])
    return lines, True


def delay_lines(name, crossing, results, missing, benches=BENCHES):
    corner, vdd, temp, passives = crossing
    lines = [f"## {name}: {corner} transistors, {vdd} V, {temp} C, passives x{passives}"]
    for bench in benches:
        lines.append(f"{bench} exit {results.get((name, bench))}")
    try:
        if "delay" not in benches:
            return ffe_lines(name, lines, missing)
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
    return ffe_lines(name, lines, missing) if "ffe" in benches else lines


def ffe_lines(name, lines, missing):
    try:
        figures, failures = printed(name, "ffe")
        for key in ("boost_db", "flat_boost_db", "boost_trim_down_db", "boost_trim_up_db"):
            lines.append(f"{key} = {figures[key]:.4g}" if key in figures else f"{key} not printed")
        lines += [f"ffe: {line}" for line in failures]
    except ValueError as error:
        lines.append(f"ffe figures not read: {error}")
        missing.append(name)
    return lines


def row_lines(name, bench):
    """The row lines that signoff printed for a run."""
    path = sim_log(name, bench)
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    return [line for line in path.read_text(errors="replace").splitlines() if line.startswith("row ")]


def block_lines(name, crossing, results, missing):
    corner, vdd, temp, passives = crossing
    lines = [f"## {name}: {corner} transistors, {vdd} V, {temp} C, passives x{passives}", ""]
    for bench in BLOCK_BENCHES:
        lines.append(f"### {bench}, exit {results.get((name, bench))}")
        try:
            figures, failures = printed(name, bench)
            rows = row_lines(name, bench)
        except (SummaryError, OSError) as error:
            lines += [f"Not read: {error}.", ""]
            missing.append(f"{name} {bench}")
            continue
        if not figures:
            missing.append(f"{name} {bench}")
        lines += [f"- {line}" for line in rows] or ["- no row of this bench is judged at this corner"]
        lines += [f"- {key} = {value:.6g}" for key, value in figures.items()]
        lines += [f"- failure: {line}" for line in failures] + [""]
    return lines


def blocks(options):
    """The block benches at the block crossings, for make crossed-blocks."""
    only = options["only"]
    if any(name not in BLOCK_CROSSINGS for name in only):
        raise SystemExit(f"unknown block crossing among {only}")
    benches = options["benches"] or list(BLOCK_BENCHES)
    if any(bench not in BLOCK_BENCHES for bench in benches):
        raise SystemExit(f"unknown block bench among {benches}")
    crossings = {name: crossing for name, crossing in BLOCK_CROSSINGS.items() if not only or name in only}
    jobs = [(name, bench, crossing) for bench in benches for name, crossing in crossings.items()]
    results = {(name, bench): "not run" for name, bench, _ in jobs} if options["summary"] else run_all(jobs)
    lines, missing = ["# Block benches at the crossings", ""], []
    for name, crossing in crossings.items():
        lines += block_lines(name, crossing, results, missing)
    (OUT / "crossed_blocks.md").write_text("\n".join(lines))
    print("\n".join(lines))
    if missing:
        print("block runs without figures: " + ", ".join(sorted(set(missing))), file=sys.stderr)
        return 1
    return 0


def summary_lines(name, results, missing):
    return delay_lines(name, CROSSINGS[name], results, missing)


def parse(argv):
    options = {"summary": False, "locked": False, "blocks": False, "only": [], "benches": None}
    words = list(argv[1:])
    while words:
        word = words.pop(0)
        if word in ("--summary", "--locked", "--blocks"):
            options[word[2:]] = True
        elif word == "--bench" and words:
            options["benches"] = words.pop(0).split(",")
        elif not word.startswith("-"):
            options["only"].append(word)
        else:
            raise SystemExit("usage: crossed.py [--summary] [--bench delay,ffe,model,lane] [NAME ...]\n"
                             "       crossed.py --locked [--summary] [DIE ...]\n"
                             "       crossed.py --blocks [--summary] [--bench slicer,cmp,...] [NAME ...]")
    return options


def locked(options):
    """The delay bench at every trim code on each die, for make trims."""
    dies = locked_dies(options["only"])
    CROSSINGS.clear()
    CROSSINGS.update(dies)
    jobs = [(name, "delay", crossing) for name, crossing in dies.items()]
    results = {(name, bench): "not run" for name, bench, _ in jobs} if options["summary"] else run_all(jobs)
    lines, missing = [], []
    for name, crossing in dies.items():
        lines += delay_lines(name, crossing, results, missing, ("delay",)) + [""]
    (OUT / "locked_summary.txt").write_text("\n".join(lines))
    print("\n".join(lines))
    if missing:
        print("dies without figures: " + ", ".join(sorted(set(missing))), file=sys.stderr)
        return 1
    return 0


def main(argv):
    options = parse(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if options["locked"]:
        return locked(options)
    if options["blocks"]:
        return blocks(options)
    benches = options["benches"] or ["delay", "ffe", "model", "lane"]
    if any(bench not in ("delay", "ffe", "model", "lane") for bench in benches):
        raise SystemExit(f"unknown bench among {benches}")
    only = options["only"]
    known = set(CROSSINGS) | set(MODEL_CROSSINGS)
    if any(name not in known for name in only):
        raise SystemExit(f"unknown crossing among {only}")
    crossings = {name: crossing for name, crossing in CROSSINGS.items() if not only or name in only}
    models = {name: crossing for name, crossing in MODEL_CROSSINGS.items() if not only or name in only}

    # the long model runs go first, so the delay and equaliser runs fill the gaps at the end
    jobs = [(name, "model", crossing) for name, crossing in models.items() if "model" in benches]
    jobs += [(name, bench, crossing) for bench in BENCHES if bench in benches for name, crossing in crossings.items()]
    results = {(name, bench): "not run" for name, bench, _ in jobs} if options["summary"] else run_all(jobs)

    # the lane runs need the model runs' tap codes
    lanes = {}
    if "lane" in benches:
        lanes = {name: MODEL_CROSSINGS[name] for name in (LANE_CROSSING,) if not only or name in only}
        try:
            largest = largest_code_sum(list(models))
            lanes[largest] = MODEL_CROSSINGS[largest]
            print(f"largest code sum of the model runs at {largest}", flush=True)
        except SummaryError as error:
            print(f"no lane run at the largest code sum: {error}", file=sys.stderr)
        lane_jobs = [(name, "lane", crossing) for name, crossing in lanes.items()]
        results.update({(name, bench): "not run" for name, bench, _ in lane_jobs} if options["summary"]
                       else run_all(lane_jobs))

    lines, missing = ["# Crossed runs", ""], []
    for name, crossing in models.items() if "model" in benches else ():
        found, read = model_lines(name, "model", crossing, results.get((name, "model")))
        lines += found
        missing += [] if read else [f"{name} model"]
    for name, crossing in lanes.items():
        found, read = model_lines(name, "lane", crossing, results.get((name, "lane")))
        lines += found
        missing += [] if read else [f"{name} lane"]
    chosen = [bench for bench in BENCHES if bench in benches]
    for name, crossing in crossings.items() if chosen else ():
        lines += delay_lines(name, crossing, results, missing, chosen) + [""]
    path = OUT / "crossed.md"
    path.write_text("\n".join(lines))
    print("\n".join(lines))
    if missing:
        print("crossed runs without figures: " + ", ".join(sorted(set(missing))), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

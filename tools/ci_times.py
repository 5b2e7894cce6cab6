#!/usr/bin/env python3
"""Wall and CPU time of every bench run of a signoff run, from the line each bench writes to its log,
or with --decks the CPU time of its ngspice runs summed by run folder."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "build" / "signoff" / "lane"
LINE = re.compile(r"(?m)^(\w+) bench time: wall (\d+) s, cpu (\d+) s$")
DECK = re.compile(r"(?m)^ngspice (\S+?)/\S+: cpu ([0-9.]+) s, wall ([0-9.]+) s$")


def runs(folder):
    """(run, bench, wall, cpu) for every command log under the folder, in path order."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.rglob("command.log"))
    if not logs:
        raise ValueError(f"{folder}: no command log")
    found = []
    for log in logs:
        times = LINE.findall(log.read_text(errors="replace"))
        if len(times) != 1:
            raise ValueError(f"{log}: {len(times)} bench time lines where one was expected")
        bench, wall, cpu = times[0]
        found.append((str(log.parent.relative_to(folder)), bench, int(wall), int(cpu)))
    return found


def decks(folder):
    """CPU seconds and run count of every ngspice run folder name, summed over the bench runs."""
    totals = {}
    for log in sorted(pathlib.Path(folder).rglob("command.log")):
        text = log.read_text(errors="replace")
        lines = [line for line in text.splitlines() if line.startswith("ngspice ")]
        found = DECK.findall(text)
        if len(found) != len(lines):
            raise ValueError(f"{log}: {len(lines) - len(found)} ngspice time lines could not be read")
        for name, cpu, _ in found:
            seconds, count = totals.get(name, (0.0, 0))
            totals[name] = (seconds + float(cpu), count + 1)
    if not totals:
        raise ValueError(f"{folder}: no ngspice time line")
    return sorted(((name, cpu, count) for name, (cpu, count) in totals.items()), key=lambda row: (-row[1], row[0]))


def deck_table(found):
    rows = ["| ngspice runs | Count | CPU (s) |", "|---|---|---|"]
    rows += [f"| {name} | {count} | {cpu:.0f} |" for name, cpu, count in found]
    return "\n".join(rows)


def table(found):
    rows = ["| Run | Bench | Wall (s) | CPU (s) |", "|---|---|---|---|"]
    rows += [f"| {run} | {bench} | {wall} | {cpu} |" for run, bench, wall, cpu in found]
    rows.append(f"| all | | {max(wall for _, _, wall, _ in found)} (longest) | {sum(cpu for *_, cpu in found)} |")
    return "\n".join(rows)


def main(argv):
    arguments = [argument for argument in argv[1:] if argument != "--decks"]
    folder = pathlib.Path(arguments[0]) if arguments else DEFAULT
    try:
        print(deck_table(decks(folder)) if "--decks" in argv else table(runs(folder)))
    except ValueError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

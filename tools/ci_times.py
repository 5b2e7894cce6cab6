#!/usr/bin/env python3
"""Wall and CPU time of every bench run of a signoff run, from the line each bench writes to its log."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "build" / "signoff" / "lane"
LINE = re.compile(r"(?m)^(\w+) bench time: wall (\d+) s, cpu (\d+) s$")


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


def table(found):
    rows = ["| Run | Bench | Wall (s) | CPU (s) |", "|---|---|---|---|"]
    rows += [f"| {run} | {bench} | {wall} | {cpu} |" for run, bench, wall, cpu in found]
    rows.append(f"| all | | {max(wall for _, _, wall, _ in found)} (longest) | {sum(cpu for *_, cpu in found)} |")
    return "\n".join(rows)


def main(argv):
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else DEFAULT
    try:
        print(table(runs(folder)))
    except ValueError as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Draw the eye plot at y from a finished lane bench run folder (build/signoff/lane/spec/lane/tt)."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import lane, measure, ngspice  # noqa: E402


def latency(folder):
    """Delay from launch to the peak of tap 0's pulse at y, from the run's pulse transient."""
    time, columns = ngspice.wrdata(pathlib.Path(folder) / "pulse_tran" / "tran_0.txt", 2)
    return float(time[np.argmax(np.abs(columns[:, 0] - columns[0, 0]))] - lane.LAUNCH)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: eye_plot.py RUN_FOLDER CORNER")
    folder, corner = pathlib.Path(argv[1]), argv[2]
    time, columns = ngspice.wrdata(folder / "lane" / "lane.txt", len(lane.LANE_SAVED))
    keep = np.append(np.diff(time) > 0, True)
    time, wave = time[keep], (columns[:, 0] - columns[:, 1])[keep]
    delay = latency(folder)
    start = lane.LAUNCH + lane.SETTLE_BITS * lane.UI
    checked = lane.lane_bits()[lane.SETTLE_BITS:lane.SETTLE_BITS + lane.CHECKED_BITS]
    found = measure.eye(time, wave, start, lane.UI, checked, max(delay - 8 * lane.UI, 0.0), delay + 8 * lane.UI)
    lane.plot_eye(lane.PLOT, time, wave, start, found["centre"], lane.CHECKED_BITS,
                  f"y at {corner}, {lane.CHECKED_BITS} PRBS7 bits, transistor schematics",
                  f"tools/eye_plot.py on the lane bench's run at {corner}")
    print(f"eye height {1000 * found['height']:.2f} mV, width {found['width']:.4f} UI")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (lane.BenchError, measure.MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"eye_plot failed: {error}", file=sys.stderr)
        sys.exit(1)

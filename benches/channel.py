#!/usr/bin/env python3
"""Differential insertion loss of the board channel from an ngspice AC run of its ladder."""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ngspice  # noqa: E402
from channel import line as model  # noqa: E402

NETLIST = ROOT / "channel" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
LOSS_FREQUENCY = 8e9
SWEEP_STOP = 20e9
SWEEP_POINTS = 400


def deck(netlist, sweep):
    analyses = [f"ac lin 1 {LOSS_FREQUENCY:g} {LOSS_FREQUENCY:g}",
                "let sdd21 = 2 * (v(outp) - v(outn))",
                "wrdata loss.txt sdd21"]
    if sweep:
        analyses += [f"ac lin {SWEEP_POINTS} {SWEEP_STOP / SWEEP_POINTS:g} {SWEEP_STOP:g}",
                     "let sdd21 = 2 * (v(outp) - v(outn))",
                     "wrdata sweep.txt sdd21"]
    return "\n".join([
        "* channel insertion loss, 50 ohm a side",
        f".include {netlist}",
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac -0.5",
        "rsourcep sp inp 50",
        "rsourcen sn inn 50",
        "xchannel inp inn outp outn channel",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
        ".control",
        "set num_threads=1",
        *analyses,
        ".endc",
        ".end",
    ]) + "\n"


def read_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        fields = text.split()
        if len(fields) != 3:
            raise ngspice.SimulationError(f"{path}:{number}: {len(fields)} columns where 3 were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ngspice.SimulationError(f"{path}:{number}: {error}") from None
    if not rows:
        raise ngspice.SimulationError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loss_db(frequency, response, at=LOSS_FREQUENCY):
    """Insertion loss in dB, a positive number, at a frequency that the sweep holds."""
    frequency = np.asarray(frequency, dtype=float)
    hits = np.flatnonzero(np.abs(frequency - at) <= 1e-6 * at)
    if hits.size != 1:
        raise ngspice.SimulationError(f"{hits.size} points at {at:g} Hz where exactly one was expected")
    magnitude = abs(response[hits[0]])
    if not magnitude > 0:
        raise ngspice.SimulationError(f"response at {at:g} Hz is {magnitude}")
    return -20 * np.log10(magnitude)


def plot(frequency, response, loss, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    continuous = model.insertion_loss_db(model.differential_transmission(model.load(), frequency))
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(frequency / 1e9, continuous, color="0.6", linewidth=1.0, linestyle="--",
              label="continuous line (model)")
    axes.plot(frequency / 1e9, -20 * np.log10(np.abs(response)), color="tab:blue", linewidth=1.2,
              label="ladder netlist (ngspice AC)")
    axes.plot([LOSS_FREQUENCY / 1e9], [loss], "o", color="tab:red")
    axes.annotate(f"{loss:.2f} dB at 8 GHz", (LOSS_FREQUENCY / 1e9, loss), xytext=(8, -14),
                  textcoords="offset points", fontsize=8)
    axes.set_xlim(0, SWEEP_STOP / 1e9)
    axes.set_ylim(bottom=0)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("board channel, 100 ohm differential, pads excluded", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, "python3 benches/channel.py --plot", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--plot", action="store_true", help=f"also write {PLOT.relative_to(ROOT)}")
    arguments = parser.parse_args(argv)

    os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build" / "channel_bench"))
    try:
        if not arguments.netlist.is_file():
            raise ngspice.SimulationError(f"{arguments.netlist} is missing")
        folder = ngspice.workdir("ac")
        for stale in ("loss.txt", "sweep.txt"):
            (folder / stale).unlink(missing_ok=True)
        ngspice.run(deck(arguments.netlist.resolve(), arguments.plot), folder, "channel_ac")
        loss = loss_db(*read_response(folder / "loss.txt"))
        if arguments.plot:
            plot(*read_response(folder / "sweep.txt"), loss)
    except (ngspice.SimulationError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    print(f"loss_db = {loss:.4f}")
    return 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report("channel")
    sys.exit(main())

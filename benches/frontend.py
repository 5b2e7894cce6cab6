#!/usr/bin/env python3
"""Front-end bench: termination, bias and input buffer driven by the bench transmitter."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import ngspice  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
SWING = 0.4
START = 100e-12
RUN = 31
SETTLE_BIT = 7
END_BIT = RUN - 2
WIRED = ["inp", "inn", "x0p", "x0n", "stagep", "stagen", "yp", "yn", "vbn", "vcm_in"]
STAGE_FINS = 28
CHANNEL = ngspice.ROOT / "channel" / "channel.sp"

# room for the channel's delay of about 3.1 ns; a longer line fails the run instead of skipping it
FLIGHT = 4e-9


class MeasureError(ValueError):
    pass


def _finite(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise MeasureError(f"{name}: expected a waveform of at least three points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} points where {length} were expected")
    return array


def _increasing(name, values):
    array = _finite(name, values)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


# frequency response

def gain_db(frequency, magnitude, at):
    """Gain in dB at one frequency, interpolated in log frequency."""
    frequency = _increasing("frequency", frequency)
    magnitude = _finite("magnitude", magnitude, frequency.size)
    if np.any(magnitude <= 0) or frequency[0] <= 0:
        raise MeasureError("magnitude and frequency must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(magnitude)))


def peak_frequency(frequency, magnitude):
    """Frequency of the largest gain, refined by a parabola through three points in log frequency."""
    frequency = _increasing("frequency", frequency)
    magnitude = _finite("magnitude", magnitude, frequency.size)
    if np.any(magnitude <= 0) or frequency[0] <= 0:
        raise MeasureError("magnitude and frequency must be positive")
    index = int(np.argmax(magnitude))
    if index in (0, frequency.size - 1):
        raise MeasureError("the gain has no peak inside the sweep")
    x = np.log10(frequency[index - 1:index + 2])
    y = 20 * np.log10(magnitude[index - 1:index + 2])
    curvature = (y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])
    if curvature >= 0:
        return float(frequency[index])
    a, b, _ = np.polyfit(x, y, 2)
    return float(10 ** (-b / (2 * a)))


# runs of equal bits

def arrival(time, x0, fraction=0.25):
    """First time that |x0| reaches a fraction of its largest value, the line's delay included."""
    time = _increasing("time", time)
    x0 = _finite("x0", x0, time.size)
    peak = np.max(np.abs(x0))
    if peak <= 0:
        raise MeasureError("x0 never moves")
    return float(time[np.argmax(np.abs(x0) >= fraction * peak)])


def run_levels(time, x0, start, sign, ui=UI, bits=RUN):
    """Mean of sign * x0 over the middle half of each bit of a run.

    `start` is when the edge that opens the run is expected at x0. Bits are timed from the
    last crossing of x0 in the run's direction between half a UI before and 1.5 UI after it,
    so neither the line's delay nor the buffer's latency has to be known exactly."""
    time = _increasing("time", time)
    x0 = _finite("x0", x0, time.size)
    if sign not in (1, -1):
        raise MeasureError("sign must be +1 or -1")
    signed = sign * x0
    window = (time >= start - ui / 2) & (time <= start + 1.5 * ui)
    index = np.nonzero(window[:-1] & (signed[:-1] <= 0) & (signed[1:] > 0))[0]
    if index.size == 0:
        raise MeasureError(f"x0 does not cross zero near the edge expected at {start:g} s")
    i = index[-1]
    crossing = time[i] - signed[i] * (time[i + 1] - time[i]) / (signed[i + 1] - signed[i])
    if crossing + (bits - 0.25) * ui > time[-1]:
        raise MeasureError("the waveform ends before the run does")
    levels = []
    for bit in range(bits):
        grid = crossing + ui * (bit + np.linspace(0.25, 0.75, 33))
        levels.append(float(np.mean(np.interp(grid, time, signed))))
    return np.array(levels)


def droop_pct(levels, settle_bit=SETTLE_BIT, end_bit=END_BIT):
    """Fall of a run's level from its settled bit to its end bit, in percent of the settled level.

    The end bit is the one before the last, because the last bit's window can already catch
    the start of the next edge where the buffer is slow."""
    levels = _finite("levels", levels)
    if not 0 <= settle_bit < end_bit < levels.size:
        raise MeasureError("the settled bit must lie inside the run, before its end bit")
    settled = levels[settle_bit]
    if settled <= 0:
        raise MeasureError("the run's settled level has the wrong sign")
    return float(100 * (settled - levels[end_bit]) / settled)


def worst_run(time, x0, runs):
    """Largest droop and largest settled level over runs given as (start, sign)."""
    if not runs:
        raise MeasureError("no run to measure")
    droops, settled = [], []
    for start, sign in runs:
        levels = run_levels(time, x0, start, sign)
        droops.append(droop_pct(levels))
        settled.append(levels[SETTLE_BIT])
    return max(droops), max(settled)


# stimulus

def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def pattern():
    """A PRBS7 history, then a run of ones and a run of zeros with PRBS7 between and after.

    Returns the bits and, for each run, the index of its first bit and its sign."""
    history = prbs7(160)
    bits = history[:127] + [0]
    ones = len(bits)
    bits += [1] * RUN + [0] + history[127:142] + [1]
    zeros = len(bits)
    bits += [0] * RUN + [1] + history[142:150]
    return bits, [(ones, 1), (zeros, -1)]


def pwl(bits, sign, ui=UI, edge=EDGE, swing=SWING, start=START):
    """Open-circuit voltage of one transmitter side, starting from zero differential."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = sign * swing * (1 if bit else -1)
        if target != level:
            edge_start = start + index * ui
            points += [(edge_start, level), (edge_start + edge, target)]
            level = target
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


# decks

def transmitter(source_p, source_n, channel):
    """The bench transmitter with its pads, the channel where asked, and the receiver's termination
    onto inp and inn."""
    if channel:
        line, near_p, near_n = "xchannel padtp padtn padp padn channel", "padtp", "padtn"
    else:
        line, near_p, near_n = "", "padp", "padn"
    return f"""vtxp txp 0 {source_p}
vtxn txn 0 {source_n}
rtxp txp {near_p} 50
rtxn txn {near_n} 50
ctxp {near_p} 0 150f
ctxn {near_n} 0 150f
{line}
xterm padp padn inp inn vcm_in 0 rx_term
"""


def front_end(source_p, source_n, channel):
    return f"""vsupply vdd 0 {{vdd}}
iref vdd ibias 50u
rref vdd ibias 1meg
cref vdd ibias 1p
xbias ibias vbn vcm_in vdd 0 bias

{transmitter(source_p, source_n, channel)}
vinbuf vdd vdd_inbuf 0
xinbuf inp inn x0p x0n vbn vdd_inbuf 0 inbuf

* combiner tap 0 at +15 into the combiner's load
xtap x0p x0n vdd vdd vdd vdd 0 yp yn vbn vdd 0 comb_tap
xload yp yn vbn vdd 0 comb_load

* the delay line's coupling network into a replica of its first stage's input pair, because the
* stage itself needs the servo that sets its control lines
ccouplep x0p stagep {{2p*cfac}}
ccouplen x0n stagen {{2p*cfac}}
rstagep stagep vcm_in {{2meg*rfac}}
rstagen stagen vcm_in {{2meg*rfac}}
nstagep vdd stagep stagetail 0 nmos_lvt l=20n nfin={STAGE_FINS}
nstagen vdd stagen stagetail 0 nmos_lvt l=20n nfin={STAGE_FINS}
nstagetail stagetail vbn 0 0 nmos_lvt l=20n nfin={2 * STAGE_FINS}

* a start for the 2 Mohm nodes, which gmin stepping otherwise reports as singular
.nodeset v(stagep)=0.6 v(stagen)=0.6

""" + "".join(f"cwire_{net} {net} 0 {{wire_c}}\n" for net in WIRED)


def library(channel):
    text = ngspice.header() + ngspice.cells()
    if channel:
        if not CHANNEL.is_file():
            raise ngspice.SimulationError(f"{CHANNEL} is missing")
        text += f".include {CHANNEL}\n"
    return text


def ac_deck():
    return f"""frontend ac
{library(True)}
{front_end("dc 0 ac 0.5", "dc 0 ac 0.5 180", True)}
.control
op
let inbuf_current = i(vinbuf)
let output_cm = (v(x0p) + v(x0n)) / 2
print inbuf_current output_cm
ac dec 50 10meg 40g
let source_gain = mag(v(x0p) - v(x0n))
let pad_gain = mag((v(x0p) - v(x0n)) / (v(padp) - v(padn)))
wrdata ac.txt source_gain pad_gain
.endc
.end
"""


def tran_deck(bits, channel):
    stop = START + (FLIGHT if channel else 0) + (len(bits) + 1) * UI
    return f"""frontend runs
{library(channel)}
{front_end(pwl(bits, 1), pwl(bits, -1), channel)}
* the coupling droop is a few tenths of a percent, below what the default reltol resolves
.option reltol=1e-4
.tran 1p {stop:.6e} 0 1p
.control
set numdgt=14
run
let x0 = v(x0p) - v(x0n)
wrdata tran.txt x0
.endc
.end
"""


def operating_point(text):
    found = ngspice.measures(text)
    missing = [name for name in ("inbuf_current", "output_cm") if name not in found]
    if missing:
        raise MeasureError("the log has no " + ", ".join(missing))
    return found["inbuf_current"], found["output_cm"]


def read_response(path):
    """Frequency and the magnitudes from the source and from the pads to x0."""
    frequency, columns = ngspice.wrdata(path, 2)
    frequency = _increasing("frequency", frequency)
    return frequency, _finite("source gain", columns[:, 0]), _finite("pad gain", columns[:, 1])


def read_x0(path):
    """Time and x0 from a transient.

    Steps shorter than the printed precision of time show up as repeated time stamps. The last
    point of each is kept, provided that x0 barely moved across it."""
    time, columns = ngspice.wrdata(path, 1)
    time = _finite("time", time)
    x0 = _finite("x0", columns[:, 0], time.size)
    again = np.nonzero(np.diff(time) == 0)[0]
    if np.any(np.abs(x0[again] - x0[again + 1]) > 1e-4 * np.max(np.abs(x0))):
        raise MeasureError("x0: two different values at one time")
    keep = np.ones(time.size, dtype=bool)
    keep[again] = False
    return _increasing("time", time[keep]), x0[keep]


def response_figures(frequency, source, pad):
    return {
        "source_gain_100mhz_db": gain_db(frequency, source, 100e6),
        "source_gain_8ghz_db": gain_db(frequency, source, 8e9),
        "pad_gain_100mhz_db": gain_db(frequency, pad, 100e6),
        "pad_gain_8ghz_db": gain_db(frequency, pad, 8e9),
        "peak_ghz": peak_frequency(frequency, pad) / 1e9,
    }


def measure_ac():
    folder = ngspice.workdir("ac")
    text = ngspice.run(ac_deck(), folder, "ac")
    current, common_mode = operating_point(text)
    figures = response_figures(*read_response(folder / "ac.txt"))
    figures.update(inbuf_ma=current * 1e3, output_cm_v=common_mode)
    return figures


def measure_runs(channel):
    """Worst droop and largest settled level of x0 over the pattern's two runs."""
    folder = ngspice.workdir("runs" if channel else "runs_direct")
    bits, runs = pattern()
    ngspice.run(tran_deck(bits, channel), folder, "tran")
    time, x0 = read_x0(folder / "tran.txt")
    delay = arrival(time, x0) - START
    return worst_run(time, x0, [(START + delay + index * UI, sign) for index, sign in runs])


def main():
    try:
        ngspice.corner()
        figures = measure_ac()
        droop, level = measure_runs(channel=True)
        figures.update(droop_pct=droop, long_run_mv=level * 1e3)
        figures["coupling_droop_pct"], _ = measure_runs(channel=False)
    except (ngspice.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report("frontend")
    sys.exit(main())

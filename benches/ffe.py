"""Equaliser boost, combiner and gain stage figures, tap weights and data-path offset."""
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import ngspice  # noqa: E402
from benches.logic import SUM_LIMIT  # noqa: E402
from benches import trims as trims_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

TAPS = 4
CODES = tuple(range(-15, 16))
FLATTEST = (15, 0, 0, 0)
STRONGEST = (15, -12, 0, 0)
# the logic's code-sum limit spread over all four taps in two sign patterns, since the taps'
# tails load y the same way in either and a difference between them would be a fault of its own.
# the strongest code is the third set at the limit
SPREAD = tuple(SUM_LIMIT // TAPS + (tap < SUM_LIMIT % TAPS) for tap in range(TAPS))
LARGEST = tuple(code if tap % 2 == 0 else -code for tap, code in enumerate(SPREAD))
LARGEST_SAME_SIGN = SPREAD
LARGEST_ALONE = (LARGEST[0], 0, 0, 0)
OFFSET_CODES = (12, -8, 0, 0)

# x0 stands in for the input buffer's output, near 0.6 V common mode
X_COMMON_MODE = 0.60
SOURCE_OHMS = 1000

BOOST_FREQUENCY = 8e9
UI = 62.5e-12
REFERENCE_FREQUENCY = 100e6
AC_SWEEP = "dec 40 1e7 1e11"
# 100 MHz steps from 100 MHz put both boost frequencies on the sweep itself
BOOST_SWEEP = "lin 80 100e6 8e9"

# gate replicas: two modulus comparators and four isolation stages on y, four slicers and two
# modulus comparators on s
Y_REPLICA_FINS = 64
S_REPLICA_FINS = 288

# small-signal transconductance is taken at 1 Hz, far below every pole and above no zero
DC_FREQUENCY = 1.0

SEEDS = tuple(range(1, 11))
SIGMA_ONE_FIN = 0.020

# the offset loop's output stage; removing its tail from a copy opens the loop
LOOP_TAIL = re.compile(r"(?im)^(Nat\s+aux\s+)vbn(\s+vss\s+vss\s+nmos_lvt\b)")


class BenchError(RuntimeError):
    pass


# running

def simulate(deck, folder, name):
    try:
        return ngspice.run(deck, folder, name)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from error


# measurements

def _response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or frequency.size < 2:
        raise BenchError("a response needs matching frequency and value vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise BenchError("a response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("frequencies must be positive and strictly increasing")
    return frequency, response


def magnitude_at(frequency, response, at):
    """|H| at one frequency of the sweep, or interpolated linearly in log frequency between two."""
    frequency, response = _response(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.3g} Hz lies outside the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    exact = np.flatnonzero(np.isclose(frequency, at, rtol=1e-9, atol=0))
    if exact.size:
        return float(np.abs(response[exact[0]]))
    return float(np.interp(math.log(at), np.log(frequency), np.abs(response)))


def boost_db(frequency, response, high=BOOST_FREQUENCY, low=REFERENCE_FREQUENCY):
    """|H(high)| over |H(low)| in dB."""
    reference = magnitude_at(frequency, response, low)
    if reference <= 0:
        raise BenchError(f"no response at {low:.3g} Hz")
    peak = magnitude_at(frequency, response, high)
    if peak <= 0:
        raise BenchError(f"no response at {high:.3g} Hz")
    return 20 * math.log10(peak / reference)


def bandwidth_hz(frequency, response, reference=REFERENCE_FREQUENCY):
    """First frequency above the reference where |H| falls to 1/sqrt(2) of |H(reference)|."""
    frequency, response = _response(frequency, response)
    level = magnitude_at(frequency, response, reference) / math.sqrt(2)
    if level <= 0:
        raise BenchError(f"no response at {reference:.3g} Hz")
    magnitude = np.abs(response)
    for index in range(1, frequency.size):
        if frequency[index] <= reference or magnitude[index] >= level:
            continue
        if magnitude[index - 1] < level:
            raise BenchError("the response is already below its 3 dB level at the reference")
        x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
        y0, y1 = magnitude[index - 1], magnitude[index]
        return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    raise BenchError("the response never falls 3 dB within the sweep")


def path_gain(frequency, hy, hs):
    """|s/x0| at the reference frequency, the combiner's response times the gain stage's."""
    frequency, hy = _response(frequency, hy)
    _, hs = _response(frequency, hs)
    return magnitude_at(frequency, hy * hs, REFERENCE_FREQUENCY)


def lowest_common_mode(ops):
    """The lowest y common mode over the operating points of several code sets."""
    levels = [(op["v(yp)"] + op["v(yn)"]) / 2 for op in ops]
    if not levels or not all(math.isfinite(level) for level in levels):
        raise BenchError("the y common mode needs one finite operating point or more")
    return min(levels)


def worst_ratio(ratios):
    """The gain ratio farthest from one."""
    ratios = list(ratios)
    if not ratios or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise BenchError("the gain ratios need one positive finite value or more")
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def _tap_rows(frequency, rows):
    rows = np.atleast_2d(np.asarray(rows, dtype=complex))
    if rows.shape != (TAPS, frequency.size):
        raise BenchError(f"tap responses need {TAPS} rows of {frequency.size} points")
    if not np.all(np.isfinite(rows)):
        raise BenchError("a tap response holds a value that is not finite")
    return rows


def superposition_error_pct(frequency, together, alone, delay=UI, low=REFERENCE_FREQUENCY, high=BOOST_FREQUENCY):
    """How far the sum of each tap's response alone lies from the combiner's response with every tap
    at its code, as the largest difference over the band in percent of the largest summed response.

    Row k of together is the response at y to x_k with the whole code set applied, row k of alone
    the response to x_k with tap k alone at its code (zero for a tap at code 0, as the model weights
    it). Tap k's input is taken k unit intervals late, as the delay line gives it."""
    frequency, _ = _response(frequency, np.ones(len(frequency)))
    together = _tap_rows(frequency, together)
    alone = _tap_rows(frequency, alone)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"the sweep holds fewer than two points from {low:.3g} to {high:.3g} Hz")
    late = np.exp(-2j * math.pi * np.outer(np.arange(TAPS), frequency[inside]) * delay)
    combined = np.sum(together[:, inside] * late, axis=0)
    summed = np.sum(alone[:, inside] * late, axis=0)
    scale = float(np.max(np.abs(summed)))
    if scale <= 0:
        raise BenchError("the taps alone give no response in the band")
    return 100 * float(np.max(np.abs(combined - summed))) / scale


def three_sigma(values):
    """Three times the rms about zero: an offset's mean is zero by symmetry, so with few seeds the
    rms is the better estimate, and a systematic offset counts against it."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("three sigma needs two finite values or more")
    return 3 * float(np.sqrt(np.mean(values ** 2)))


def _table(values):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(CODES),) or not np.all(np.isfinite(values)):
        raise BenchError(f"a tap table needs {len(CODES)} finite values, codes -15 to +15")
    return values


def nonmonotonic_steps(values):
    """Code steps where the weight does not rise."""
    return int(np.sum(np.diff(_table(values)) <= 0))


# decks

def read_vdd(header_path=None):
    path = header_path or os.environ.get("SIGNOFF_HEADER")
    if not path or not os.path.isfile(path):
        raise BenchError("SIGNOFF_HEADER is not set or missing")
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", pathlib.Path(path).read_text())
    if not match:
        raise BenchError(f"{path} sets no vdd")
    return float(match.group(1))


def bits(code):
    """Magnitude bits 0 to 3 and the sign bit of a tap code."""
    if not -15 <= code <= 15 or int(code) != code:
        raise BenchError(f"tap code {code} is outside -15 to +15")
    magnitude = abs(int(code))
    return [(magnitude >> index) & 1 for index in range(4)] + [1 if code < 0 else 0]


def tap_sources(codes):
    lines = []
    for tap, code in enumerate(codes):
        for index, bit in enumerate(bits(code)):
            lines.append(f"Vtap{tap}_{index} tap{tap}_{index} 0 {'{vdd}' if bit else '0'}")
    return "\n".join(lines) + "\n"


def tap_alters(codes, vdd):
    lines = []
    for tap, code in enumerate(codes):
        for index, bit in enumerate(bits(code)):
            lines.append(f"alter vtap{tap}_{index} dc = {vdd if bit else 0}")
    return "\n".join(lines) + "\n"


def tap_pins():
    return " ".join(f"tap{tap}_{index}" for tap in range(TAPS) for index in range(5))


BIAS = """Vsupply vdd 0 {vdd}
Iref 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 1p
xbias ibias vbn vcm_in vdd 0 bias
"""


def sources(drive_taps, common_mode=X_COMMON_MODE):
    """x0 to x3 (or only x0) from ideal sources through SOURCE_OHMS a side."""
    lines = []
    for tap in drive_taps:
        lines += [f"Vx{tap}p sx{tap}p 0 dc {common_mode} ac 0.5",
                  f"Vx{tap}n sx{tap}n 0 dc {common_mode} ac -0.5",
                  f"Rx{tap}p sx{tap}p x{tap}p {SOURCE_OHMS}",
                  f"Rx{tap}n sx{tap}n x{tap}n {SOURCE_OHMS}"]
    return "\n".join(lines) + "\n"


def loads(with_gain=True):
    """Wire loads on y and s (ports of their cells) and the gate replicas of the stages beyond."""
    # a replica with drain and source both at ground leaves ngspice a singular start, so its
    # drain sits 1 mV up on a source of its own
    lines = ["Cwire_yp yp 0 {wire_c}", "Cwire_yn yn 0 {wire_c}", "Vreplica replica 0 1m",
             f"Nrep_yp replica yp 0 0 nmos_lvt l=20n nfin={Y_REPLICA_FINS}",
             f"Nrep_yn replica yn 0 0 nmos_lvt l=20n nfin={Y_REPLICA_FINS}"]
    if with_gain:
        lines += ["Vsupply_gain vdd_gain 0 {vdd}",
                  "xgain yp yn sp sn vbn vdd_gain 0 gain",
                  "Cwire_sp sp 0 {wire_c}", "Cwire_sn sn 0 {wire_c}",
                  f"Nrep_sp replica sp 0 0 nmos_lvt l=20n nfin={S_REPLICA_FINS}",
                  f"Nrep_sn replica sn 0 0 nmos_lvt l=20n nfin={S_REPLICA_FINS}"]
    return "\n".join(lines) + "\n"


def combiner_instance():
    return ("Vsupply_comb vdd_comb 0 {vdd}\n"
            f"xcomb x0p x0n x1p x1n x2p x2n x3p x3n {tap_pins()} yp yn vbn vdd_comb 0 combiner\n")


def ac_block(label, codes, vdd, sweep=AC_SWEEP):
    return (tap_alters(codes, vdd) +
            "op\n"
            "print v(yp) v(yn) v(sp) v(sn) i(vsupply_comb) i(vsupply_gain)\n"
            f"ac {sweep}\n"
            "let hy = (v(yp) - v(yn)) / (v(x0p) - v(x0n))\n"
            "let hs = (v(sp) - v(sn)) / (v(yp) - v(yn))\n"
            f"wrdata {label}.txt real(hy) imag(hy) real(hs) imag(hs)\n")


def read_columns(path, count):
    """The frequency and count columns of a wrdata file; a missing or garbled file fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        return ngspice.wrdata(path, count)
    except (ValueError, ngspice.SimulationError) as error:
        raise BenchError(f"{path}: {error}") from error


def read_ac(path):
    """The y and s responses that an ac_block wrote."""
    frequency, columns = read_columns(path, 4)
    frequency, hy = _response(frequency, columns[:, 0] + 1j * columns[:, 1])
    _, hs = _response(frequency, columns[:, 2] + 1j * columns[:, 3])
    return frequency, hy, hs


def printed(log, names):
    """Values that ngspice printed as 'name = value', each of which must be there."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
        if not match:
            raise BenchError(f"{name} was not printed")
        try:
            found[name] = float(match.group(1))
        except ValueError as error:
            raise BenchError(f"{name} printed as {match.group(1)}") from error
    return found


OP_NAMES = ("v(yp)", "v(yn)", "v(sp)", "v(sn)", "i(vsupply_comb)", "i(vsupply_gain)")


def split_ops(log, count):
    """The operating-point prints of each ac_block, in order."""
    blocks = re.split(r"(?im)^(?=v\(yp\)\s*=)", log)[1:]
    if len(blocks) != count:
        raise BenchError(f"{len(blocks)} operating points printed where {count} were expected")
    return [printed(block, OP_NAMES) for block in blocks]


# the combiner with its own sources, and the gain stage

def combiner_figures(folder=None):
    vdd = read_vdd()
    folder = folder or ngspice.workdir("combiner_ac")
    runs = (("flat", FLATTEST), ("strong", STRONGEST), ("largest", LARGEST), ("same_sign", LARGEST_SAME_SIGN),
            ("alone", LARGEST_ALONE))
    deck = ["* combiner and gain stage, ideal sources on x0 to x3\n", ngspice.header(), ngspice.cells(),
            ngspice.levels("combiner"), BIAS, sources(range(TAPS)), tap_sources(FLATTEST),
            combiner_instance(), loads(), ".control\n"]
    for tap in range(1, TAPS):
        deck.append(f"alter vx{tap}p ac = 0\nalter vx{tap}n ac = 0\n")
    for label, codes in runs:
        deck.append(ac_block(label, codes, vdd))
    deck.append(".endc\n.end\n")
    log = simulate("".join(deck), folder, "combiner")
    ops = dict(zip((label for label, _ in runs), split_ops(log, len(runs))))
    figures = {}
    frequency, hy, hs = read_ac(folder / "flat.txt")
    figures["comb_gain"] = magnitude_at(frequency, hy, REFERENCE_FREQUENCY)
    figures["comb_bw_ghz"] = bandwidth_hz(frequency, hy) / 1e9
    figures["gain_gain"] = magnitude_at(frequency, hs, REFERENCE_FREQUENCY)
    figures["gain_bw_ghz"] = bandwidth_hz(frequency, hs) / 1e9
    figures["path_gain"] = path_gain(frequency, hy, hs)
    strong_frequency, strong_hy, _ = read_ac(folder / "strong.txt")
    figures["comb_gain_strongest"] = magnitude_at(strong_frequency, strong_hy, REFERENCE_FREQUENCY)
    gains = {}
    for label in ("largest", "same_sign", "alone"):
        label_frequency, label_hy, _ = read_ac(folder / f"{label}.txt")
        gains[label] = magnitude_at(label_frequency, label_hy, REFERENCE_FREQUENCY)
    figures["comb_gain_largest"] = gains["largest"]
    # tap 0 against itself alone at its own code, so the ratio shows only what the other taps do to y
    figures["tap0_gain_ratio_strongest"] = figures["comb_gain_strongest"] / figures["comb_gain"]
    figures["tap0_gain_ratio_largest"] = worst_ratio([gains["largest"] / gains["alone"],
                                                      gains["same_sign"] / gains["alone"],
                                                      figures["tap0_gain_ratio_strongest"]])
    figures["comb_ma"] = -1e3 * ops["flat"]["i(vsupply_comb)"]
    figures["comb_ma_strongest"] = -1e3 * ops["strong"]["i(vsupply_comb)"]
    figures["gain_ma"] = -1e3 * ops["flat"]["i(vsupply_gain)"]
    figures["y_cm_v"] = (ops["flat"]["v(yp)"] + ops["flat"]["v(yn)"]) / 2
    figures["y_cm_strongest_v"] = (ops["strong"]["v(yp)"] + ops["strong"]["v(yn)"]) / 2
    figures["y_cm_largest_v"] = lowest_common_mode([ops["largest"], ops["same_sign"], ops["strong"]])
    figures["y_cm_drop_largest_mv"] = 1e3 * (figures["y_cm_v"] - figures["y_cm_largest_v"])
    figures["comb_ma_largest"] = -1e3 * ops["largest"]["i(vsupply_comb)"]
    figures["s_cm_v"] = (ops["flat"]["v(sp)"] + ops["flat"]["v(sn)"]) / 2
    return figures


# superposition of the taps

def drive_alters(tap):
    """AC on tap's own input and on no other."""
    lines = []
    for other in range(TAPS):
        level = 0.5 if other == tap else 0
        lines += [f"alter vx{other}p ac = {level}", f"alter vx{other}n ac = {-level}"]
    return "\n".join(lines) + "\n"


def superposition_runs(codes):
    """(label, codes applied, driven tap): each input with the whole set, then each tap alone."""
    runs = [(f"together{tap}", tuple(codes), tap) for tap in range(TAPS)]
    for tap, code in enumerate(codes):
        if code:
            runs.append((f"alone{tap}", tuple(code if other == tap else 0 for other in range(TAPS)), tap))
    return runs


def superposition_deck(codes, vdd):
    deck = ["* combiner superposition, ideal sources on x0 to x3\n", ngspice.header(), ngspice.cells(),
            ngspice.levels("combiner"), BIAS, sources(range(TAPS)), tap_sources(codes), combiner_instance(),
            loads(), ".control\n"]
    for label, applied, tap in superposition_runs(codes):
        deck.append(tap_alters(applied, vdd) + drive_alters(tap) + f"ac {BOOST_SWEEP}\n"
                    f"let h = (v(yp) - v(yn)) / (v(x{tap}p) - v(x{tap}n))\n"
                    f"wrdata {label}.txt real(h) imag(h)\n")
    deck.append(".endc\n.end\n")
    return "".join(deck)


def read_tap_response(path):
    frequency, columns = read_columns(path, 2)
    return _response(frequency, columns[:, 0] + 1j * columns[:, 1])


def superposition(codes, folder):
    """The superposition error at one code set, in percent."""
    vdd = read_vdd()
    simulate(superposition_deck(codes, vdd), folder, "superposition")
    frequency = None
    together, alone = [], []
    for tap in range(TAPS):
        frequency, response = read_tap_response(folder / f"together{tap}.txt")
        together.append(response)
        if codes[tap]:
            other, response = read_tap_response(folder / f"alone{tap}.txt")
            if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9, atol=0):
                raise BenchError(f"alone{tap}.txt is not on the sweep of together{tap}.txt")
            alone.append(response)
        else:
            alone.append(np.zeros(frequency.size, dtype=complex))
    return superposition_error_pct(frequency, together, alone)


def superposition_figures():
    figures = {}
    for name, codes in (("strongest", STRONGEST), ("largest", LARGEST)):
        figures[f"superposition_{name}_pct"] = superposition(codes, ngspice.workdir(f"superposition_{name}"))
    return figures


# tap weights

def y_common_mode(codes, common_mode, folder):
    """The regulated y common mode with the gain stage in place."""
    deck = ["* y common mode\n", ngspice.header(), ngspice.cells(), ngspice.levels("combiner"), BIAS,
            sources(range(TAPS), common_mode), tap_sources(codes), combiner_instance(), loads(),
            ".control\nop\nprint v(yp) v(yn)\n.endc\n.end\n"]
    found = printed(simulate("".join(deck), folder, "y_common_mode"), ("v(yp)", "v(yn)"))
    return (found["v(yp)"] + found["v(yn)"]) / 2


def tap_gm_deck(codes, held, vdd, common_mode=X_COMMON_MODE):
    """The four taps, each into its own pair of sources holding y, stepped through every code together."""
    # the taps alone into held y, so the load's servos stay out of the sweep
    taps = "".join(f"xtap{tap} x{tap}p x{tap}n " + " ".join(f"tap{tap}_{index}" for index in range(5))
                   + f" yp{tap} yn{tap} vbn vdd 0 comb_tap\n" + f"Vyp{tap} yp{tap} 0 {held:.6f}\n"
                   + f"Vyn{tap} yn{tap} 0 {held:.6f}\n" for tap in range(TAPS))
    deck = ["* tap transconductance, y held\n", ngspice.header(), ngspice.cells(), BIAS,
            sources(range(TAPS), common_mode), tap_sources(codes), taps,
            # every operating point here starts singular at the taps' select logic, so go to gmin
            # stepping at once rather than fail a plain Newton start first
            ".option noopiter\n.control\n"]
    for code in CODES:
        deck.append(tap_alters([code] * TAPS, vdd) + f"ac lin 1 {DC_FREQUENCY} {DC_FREQUENCY}\n")
        for tap in range(TAPS):
            label = f"g{tap}_{code + 15}"
            deck.append(f"let {label} = real(i(vyp{tap}) - i(vyn{tap}))\nprint {label}\n")
    deck.append(".endc\n.end\n")
    return "".join(deck)


def tap_gm_table(log):
    """Row k is tap k and column c + 15 is code c, from the values the tap_gm deck printed."""
    table = np.zeros((TAPS, len(CODES)))
    for tap in range(TAPS):
        for column in range(len(CODES)):
            label = f"g{tap}_{column}"
            table[tap, column] = printed(log, (label,))[label]
    return table


def tap_transconductance(codes=(0, 0, 0, 0), common_mode=X_COMMON_MODE, folder=None):
    """DC transconductance of each tap at every code, in siemens, into y held at the common mode that
    the load regulates with the taps at codes. Row k is tap k, column c + 15 is code c; a positive
    code gives a positive value, adding x in phase to y."""
    if len(codes) != TAPS:
        raise BenchError(f"{TAPS} tap codes are needed")
    for code in codes:
        bits(code)
    vdd = read_vdd()
    folder = folder or ngspice.workdir("tap_gm")
    held = y_common_mode(codes, common_mode, folder)

    # with y held, a tap's current does not depend on the other taps' codes, so each tap gets its
    # own held y and all four step together, a quarter of the operating points of one tap at a time
    log = simulate(tap_gm_deck(codes, held, vdd, common_mode), folder, "tap_gm")

    # a source's current is positive into its + node; a tap adding x in phase draws more current
    # out of yn, so i(vyp) - i(vyn) rises with x
    return tap_gm_table(log)


# data-path offset over mismatch seeds

def subckts(text):
    """Every subcircuit of a netlist: name -> (ports, element lines), continuation lines joined."""
    found, current = {}, None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise BenchError("a continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"subckt {current[0]} has no .ends")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not head.startswith("."):
            current[2].append(line)
    if current is not None:
        raise BenchError(f"subckt {current[0]} has no .ends")
    return found


NODE_COUNTS = {"n": 4, "r": 2, "c": 2}


def flatten(library, name, nodes, prefix):
    """The element lines of one instance, with nets and names made unique by the prefix."""
    if name not in library:
        raise BenchError(f"subckt {name} is not in the netlist")
    ports, body = library[name]
    if len(ports) != len(nodes):
        raise BenchError(f"{prefix}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nodes))

    def net(node):
        node = node.lower()
        return "0" if node == "0" else mapping.get(node, f"{prefix}_{node}")

    out = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            pins = [word for word in words[1:] if "=" not in word]
            out += flatten(library, pins[-1].lower(), [net(pin) for pin in pins[:-1]], f"{prefix}_{words[0]}")
        elif kind in NODE_COUNTS:
            count = NODE_COUNTS[kind]
            nodes = [net(node) for node in words[1:1 + count]]
            out.append(" ".join([f"{words[0][0]}{prefix}_{words[0][1:]}"] + nodes + words[1 + count:]))
        else:
            raise BenchError(f"element kind not known to the flattener: {line}")
    return out


def with_mismatch(lines, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """delvtrand on every transistor, sigma scaled by 1/sqrt(fins), in the order of the lines."""
    rng = np.random.default_rng(seed)
    out = []
    for line in lines:
        if line[0] in "nN":
            match = re.search(r"\bnfin=(\d+)\b", line)
            if not match or int(match.group(1)) < 1:
                raise BenchError(f"transistor without a fin count: {line}")
            if "delvtrand" in line.lower():
                raise BenchError(f"transistor already carries a mismatch: {line}")
            offset = rng.normal(0.0, sigma_one_fin / math.sqrt(int(match.group(1))))
            line = f"{line} delvtrand={offset:.6e}"
        out.append(line)
    return out


def open_loop(text):
    """A copy of the netlist whose gain stage has no offset-loop output current."""
    patched, count = LOOP_TAIL.subn(r"\1vss\2", text)
    if count != 1:
        raise BenchError(f"the offset loop's tail was found {count} times in the gain stage")
    return patched


def flat_path(loop=True):
    """Element lines of bias, combiner and gain stage, flattened so that mismatch can be drawn."""
    cells_path = os.environ.get("SIGNOFF_NETLIST")
    if not cells_path or not os.path.isfile(cells_path):
        raise BenchError("SIGNOFF_NETLIST is not set or missing")
    combiner_path = ROOT / "build" / "lane" / "combiner.sp"
    if not combiner_path.is_file():
        raise BenchError(f"{combiner_path} is missing; run make netlist")
    text = pathlib.Path(cells_path).read_text() + "\n" + combiner_path.read_text()
    if not loop:
        text = open_loop(text)
    library = subckts(text)
    pins = ["x0p", "x0n", "x1p", "x1n", "x2p", "x2n", "x3p", "x3n"] + tap_pins().split() + \
        ["yp", "yn", "vbn", "vdd_comb", "0"]
    return (flatten(library, "bias", ["ibias", "vbn", "vcm_in", "vdd", "0"], "xbias")
            + flatten(library, "combiner", pins, "xcomb")
            + flatten(library, "gain", ["yp", "yn", "sp", "sn", "vbn", "vdd_gain", "0"], "xgain"))


FLAT_SUPPLIES = ("Vsupply vdd 0 {vdd}\nIref 0 ibias 50u\nRibias ibias 0 1meg\nCibias ibias 0 1p\n"
                 "Vsupply_comb vdd_comb 0 {vdd}\nVsupply_gain vdd_gain 0 {vdd}\n")


def offset_spread(codes=OFFSET_CODES, seeds=SEEDS, loop=True, common_mode=X_COMMON_MODE, folder=None):
    """sp - sn at the operating point of bias, combiner and gain with mismatch, one value per seed."""
    folder = folder or ngspice.workdir("offset_loop" if loop else "offset_open")
    flat = flat_path(loop)
    offsets = []
    for seed in seeds:
        deck = [f"* data-path offset, seed {seed}\n", ngspice.header(), FLAT_SUPPLIES,
                sources(range(TAPS), common_mode), tap_sources(codes),
                "\n".join(with_mismatch(flat, seed)) + "\n",
                ".control\nop\nprint v(sp) v(sn)\n.endc\n.end\n"]
        found = printed(simulate("".join(deck), folder, f"seed{seed}"), ("v(sp)", "v(sn)"))
        offsets.append(found["v(sp)"] - found["v(sn)"])
    return offsets


# the load's booster at the code-sum limit over mismatch seeds

BOOSTER_RUNS = (("flat", FLATTEST), ("strong", STRONGEST), ("largest", LARGEST), ("same_sign", LARGEST_SAME_SIGN),
                ("alone", LARGEST_ALONE))
# the reference frequency and a few points above it, so that the response reads as a sweep
# (ngspice wrote one point for lin 2)
BOOSTER_SWEEP = f"lin 11 {REFERENCE_FREQUENCY:g} {2 * REFERENCE_FREQUENCY:g}"


def flat_loads():
    """loads() for a deck whose gain stage is flattened: its wire and replica loads on y and s."""
    return loads(with_gain=False) + "".join(
        [f"Cwire_s{side} s{side} 0 {{wire_c}}\nNrep_s{side} replica s{side} 0 0 nmos_lvt l=20n nfin={S_REPLICA_FINS}\n"
         for side in "pn"])


def booster_deck(flat, seed, vdd):
    deck = [f"* combiner at the code-sum limit, seed {seed}\n", ngspice.header(), FLAT_SUPPLIES,
            sources(range(TAPS)), tap_sources(FLATTEST), "\n".join(with_mismatch(flat, seed)) + "\n",
            flat_loads(), ".control\n"]
    for tap in range(1, TAPS):
        deck.append(f"alter vx{tap}p ac = 0\nalter vx{tap}n ac = 0\n")
    for label, codes in BOOSTER_RUNS:
        deck.append(ac_block(f"{label}_seed{seed}", codes, vdd, BOOSTER_SWEEP))
    deck.append(".endc\n.end\n")
    return "".join(deck)


def booster_seed(ops, gains):
    """One seed's figures from its operating points and tap 0 gains, each keyed by BOOSTER_RUNS label."""
    for label, _ in BOOSTER_RUNS:
        if label not in ops or label not in gains:
            raise BenchError(f"the run {label} is missing")
    flat_cm = (ops["flat"]["v(yp)"] + ops["flat"]["v(yn)"]) / 2
    lowest = lowest_common_mode([ops["largest"], ops["same_sign"], ops["strong"]])
    return {"y_cm_v": flat_cm, "y_cm_largest_v": lowest, "y_cm_drop_largest_mv": 1e3 * (flat_cm - lowest),
            "tap0_gain_ratio_largest": worst_ratio([gains["largest"] / gains["alone"],
                                                    gains["same_sign"] / gains["alone"],
                                                    gains["strong"] / gains["flat"]])}


def booster_spread(seeds=SEEDS, folder=None):
    """booster_seed's figures for every seed, in order."""
    vdd = read_vdd()
    folder = folder or ngspice.workdir("booster")
    flat = flat_path()
    results = []
    for seed in seeds:
        log = simulate(booster_deck(flat, seed, vdd), folder, f"seed{seed}")
        ops = dict(zip((label for label, _ in BOOSTER_RUNS), split_ops(log, len(BOOSTER_RUNS))))
        gains = {}
        for label, _ in BOOSTER_RUNS:
            frequency, hy, _ = read_ac(folder / f"{label}_seed{seed}.txt")
            gains[label] = magnitude_at(frequency, hy, REFERENCE_FREQUENCY)
        results.append(booster_seed(ops, gains))
    return results


def booster_main():
    try:
        results = booster_spread()
    except (BenchError, ngspice.SimulationError, OSError) as error:
        print(f"booster: {error}", file=sys.stderr)
        return 1
    for seed, found in zip(SEEDS, results):
        print(f"seed {seed}: " + ", ".join(f"{name} {value:.4g}" for name, value in found.items()), file=sys.stderr)
    ratios = [found["tap0_gain_ratio_largest"] for found in results]
    print(f"booster_seeds = {len(results)}")
    print(f"tap0_gain_ratio_min = {min(ratios):.6g}")
    print(f"tap0_gain_ratio_max = {max(ratios):.6g}")
    print(f"y_cm_min_v = {min(found['y_cm_v'] for found in results):.6g}")
    print(f"y_cm_largest_min_v = {min(found['y_cm_largest_v'] for found in results):.6g}")
    print(f"y_cm_drop_largest_max_mv = {max(found['y_cm_drop_largest_mv'] for found in results):.6g}")
    return 0


# the delay line and combiner

def trim_alters(trims, vdd):
    lines = []
    for section, code in zip((1, 2, 3), trims):
        for index in range(3):
            lines.append(f"alter vtrim{section}_{index} dc = {vdd if (code >> index) & 1 else 0}")
    return "\n".join(lines) + "\n"


def boost_figures(folder=None):
    """Boost of the strongest and flattest codes through the trimmed delay line, and of the
    strongest code with every trim one step each way."""
    vdd = read_vdd()
    folder = folder or ngspice.workdir("boost")
    try:
        section = trims_table.load(ngspice.corner())
    except trims_table.TrimError as error:
        raise BenchError(str(error)) from error
    trims = section["trim"]
    runs = [("strongest", STRONGEST, trims), ("flattest", FLATTEST, trims), ("largest", LARGEST, trims)]
    for name, step in (("down", -1), ("up", 1)):
        moved = [code + step for code in trims]
        if all(0 <= code <= 7 for code in moved):
            runs.append((f"strongest_trim_{name}", STRONGEST, moved))
        else:
            print(f"boost_trim_{name}_db is not measured: the trims {trims} have no step {name}",
                  file=sys.stderr)
    deck = ["* delay line, combiner and gain stage\n", ngspice.header(), ngspice.cells(),
            ngspice.levels("delay_line", "combiner"), BIAS, sources([0]), tap_sources(STRONGEST),
            trims_table.sources(trims, section["gain"]) + "\n", "Vsupply_delay vdd_delay 0 {vdd}\n",
            f"xdelay x0p x0n x1p x1n x2p x2n x3p x3n {' '.join(trims_table.LINES)} vbn vdd_delay 0 delay_line\n",
            combiner_instance(), loads(), ".control\n"]
    for label, codes, setting in runs:
        deck.append(trim_alters(setting, vdd) + ac_block(label, codes, vdd, BOOST_SWEEP))
    deck.append(".endc\n.end\n")
    log = simulate("".join(deck), folder, "boost")
    split_ops(log, len(runs))
    figures = {**{f"trim{index}": code for index, code in zip(trims_table.SECTIONS, trims)},
               **{f"gain{index}": code for index, code in zip(trims_table.SECTIONS, section["gain"])}}
    for label, _, _ in runs:
        frequency, hy, _ = read_ac(folder / f"{label}.txt")
        name = {"strongest": "boost_db", "flattest": "flat_boost_db",
                "largest": "boost_largest_db"}.get(label, f"boost_{label[10:]}_db")
        figures[name] = boost_db(frequency, hy)
    return figures


def main():
    figures, errors = {}, []
    steps = [("combiner", combiner_figures), ("boost", boost_figures), ("superposition", superposition_figures)]
    for name, step in steps:
        try:
            figures.update(step())
        except (BenchError, ngspice.SimulationError, OSError) as error:
            errors.append(f"{name}: {error}")
    try:
        table = tap_transconductance()
        figures["tap_gm15_ms"] = 1e3 * float(np.min(table[:, -1]))
        figures["tap_nonmonotonic_steps"] = sum(nonmonotonic_steps(row) for row in table)
    except (BenchError, ngspice.SimulationError, OSError) as error:
        errors.append(f"tap weights: {error}")
    try:
        closed = offset_spread(loop=True)
        opened = offset_spread(loop=False)
        figures["offset_seeds"] = len(closed)
        figures["offset_3sigma_mv"] = 1e3 * three_sigma(closed)
        figures["offset_open_3sigma_mv"] = 1e3 * three_sigma(opened)
        figures["offset_worst_mv"] = 1e3 * max(abs(value) for value in closed)
    except (BenchError, ngspice.SimulationError, OSError) as error:
        errors.append(f"offset: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    from benches import cputime
    booster = sys.argv[1:] == ["booster"]
    cputime.report("comb_booster_mismatch" if booster else "ffe")
    sys.exit(booster_main() if booster else main())

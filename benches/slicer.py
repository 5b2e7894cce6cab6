"""Slicer bench over fixed mismatch seeds, and a transient check of the deserialiser."""
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import ngspice  # noqa: E402

SEEDS = tuple(range(1, 31))
SIGMA_ONE_FIN = 0.020
INPUT = 0.020
# input common mode at both ends of the gain stage's range; its top sits 30 mV under
# the supply at every corner, because a resistively loaded stage can't rise above vdd
COMMON_LOW = 0.50
COMMON_BELOW_SUPPLY = 0.03
SOURCE_OHMS = 1000
CLOCK_OHMS = 50
PERIOD = 125e-12
EDGE = 10e-12
FIRST_EDGE = 150e-12
SIGNS = (-1, 1, -1, 1, -1)
STOP = FIRST_EDGE + len(SIGNS) * PERIOD + 20e-12
STEP = 0.5e-12

# replica of the four deserialiser latch inputs that each slicer drives
LOADS = 4
LOAD_FINS = 2

# pair offset of the control slicer, far beyond the input, so it must always decide high
CONTROL_OFFSET = 0.040


class BenchError(RuntimeError):
    pass


# netlist handling

def subckt_lines(text, name):
    """The element lines of one subcircuit, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        if raw.startswith("+") and lines and inside:
            lines[-1] += " " + raw[1:].strip()
            continue
        words = raw.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, True
            lines.append(raw.strip())
        elif inside and head == ".ends":
            lines.append(raw.strip())
            return lines
        elif inside:
            lines.append(raw.strip())
    raise BenchError(f"subckt {name} {'has no .ends' if found else 'is not in the netlist'}")


def devices(lines):
    """Name and fin count of every transistor in a subcircuit."""
    found = []
    for line in lines:
        if line[0] not in "nN":
            continue
        match = re.search(r"\bnfin=(\d+)\b", line)
        if not match or int(match.group(1)) < 1:
            raise BenchError(f"transistor without a fin count: {line}")
        if "delvtrand" in line.lower():
            raise BenchError(f"transistor already carries a mismatch: {line}")
        found.append((line.split()[0], int(match.group(1))))
    if not found:
        raise BenchError("subckt holds no transistor")
    return found


def with_offsets(lines, name, offsets):
    """A renamed copy of the subcircuit with delvtrand (volts) on each transistor."""
    header = lines[0].split()
    out = [" ".join([header[0], name] + header[2:])]
    for line in lines[1:]:
        if line[0] in "nN":
            device = line.split()[0]
            out.append(f"{line} delvtrand={offsets[device]:.6e}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def draw_offsets(found, sigma_one_fin, seed):
    """Threshold offsets of one seed, sigma scaled by 1/sqrt(fins)."""
    rng = np.random.default_rng(seed)
    return {device: float(rng.normal(0.0, sigma_one_fin / math.sqrt(fins))) for device, fins in found}


def written_sigma(path, seeds=SEEDS):
    """Sample sigma of the offsets written into a deck's seed copies, each referred to one fin."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    scaled, counts, current = [], {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"{path}: a subckt has no .ends before {line}")
            match = re.fullmatch(r"slicer_m(\d+)", words[1].lower()) if len(words) > 1 else None
            current = int(match.group(1)) if match else ""
            if match:
                if current in counts:
                    raise BenchError(f"{path}: seed {current} is written twice")
                counts[current] = 0
        elif head == ".ends":
            current = None
        elif isinstance(current, int) and head[0] == "n":
            fins = re.search(r"\bnfin=(\d+)(?:\s|$)", line)
            offset = re.search(r"\bdelvtrand=(\S+)", line)
            if not fins or not offset:
                raise BenchError(f"{path}: transistor without a fin count or an offset: {line}")
            try:
                value = float(offset.group(1))
            except ValueError as error:
                raise BenchError(f"{path}: offset is not a number: {line}") from error
            if not math.isfinite(value) or int(fins.group(1)) < 1:
                raise BenchError(f"{path}: unusable offset or fin count: {line}")
            scaled.append(value * math.sqrt(int(fins.group(1))))
            counts[current] += 1
    if current is not None:
        raise BenchError(f"{path}: the last subckt has no .ends")
    if sorted(counts) != sorted(seeds):
        raise BenchError(f"{path}: seed copies {sorted(counts)} where {sorted(seeds)} were expected")
    if min(counts.values()) < 1 or len(scaled) < 2:
        raise BenchError(f"{path}: too few offsets to estimate a sigma")
    return float(np.std(scaled, ddof=1)), len(scaled)


# stimulus

def clock_pwl():
    points = ["0 0"]
    for cycle in range(len(SIGNS)):
        rise = FIRST_EDGE + cycle * PERIOD
        fall = rise + PERIOD / 2
        points += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {{vdd}}", f"{fall:.4e} {{vdd}}", f"{fall + EDGE:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def input_pwl(common, side):
    """One side of the input; the sign changes at each falling clock edge, well before the next sample."""
    level = [common + side * sign * INPUT / 2 for sign in SIGNS]
    points = [f"0 {level[0]:.5f}"]
    for cycle in range(1, len(SIGNS)):
        change = FIRST_EDGE + (cycle - 1) * PERIOD + PERIOD / 2
        points += [f"{change:.4e} {level[cycle - 1]:.5f}", f"{change + EDGE:.4e} {level[cycle]:.5f}"]
    return "pwl(" + " ".join(points) + ")"


def instance(tag, subckt, common_index):
    lines = [
        f"rclk_{tag} clks clk_{tag} {CLOCK_OHMS}",
        f"rinp_{tag} ips{common_index} inp_{tag} {SOURCE_OHMS}",
        f"rinn_{tag} ins{common_index} inn_{tag} {SOURCE_OHMS}",
        f"x_{tag} inp_{tag} inn_{tag} clk_{tag} outp_{tag} outn_{tag} vdds 0 {subckt}",
    ]
    for net in ("inp", "inn", "clk", "outp", "outn"):
        lines.append(f"cw{net}_{tag} {net}_{tag} 0 {{wire_c}}")
    for load in range(LOADS):
        lines.append(f"Nlp{load}_{tag} ld_{tag} outp_{tag} vddl vddl pmos_lvt l=20n nfin={LOAD_FINS}")
        lines.append(f"Nln{load}_{tag} ld_{tag} outp_{tag} 0 0 nmos_lvt l=20n nfin={LOAD_FINS}")
    lines.append(f"cwld_{tag} ld_{tag} 0 {{wire_c}}")
    return "\n".join(lines) + "\n"


def supply_voltage(header_text):
    match = re.search(r"(?im)^\s*\.param\b.*\bvdd\s*=\s*([-+0-9.eE]+)", header_text)
    if not match:
        raise BenchError("the corner header sets no vdd")
    return float(match.group(1))


def common_modes(vdd):
    return (COMMON_LOW, round(vdd - COMMON_BELOW_SUPPLY, 4))


def tags():
    """Instance tags: every seed at both common modes, then the control slicer."""
    names = [(f"s{seed:02d}c{index}", seed, index) for seed in SEEDS for index in range(2)]
    return names + [("control", None, 0)]


def deck(netlist_text, vdd):
    lines = subckt_lines(netlist_text, "slicer")
    found = devices(lines)
    names = dict(found)
    if "Ninp" not in names or "Ninn" not in names:
        raise BenchError("the slicer's input pair (Ninp, Ninn) is not where the control slicer expects it")
    draws = {seed: draw_offsets(found, SIGMA_ONE_FIN, seed) for seed in SEEDS}
    control = {device: 0.0 for device, _ in found}
    control["Ninp"], control["Ninn"] = CONTROL_OFFSET, -CONTROL_OFFSET

    text = ["slicer bench, 20 mV of either sign over fixed mismatch seeds", ngspice.header().strip(),
            ngspice.cells().strip()]
    for seed in SEEDS:
        text.append(with_offsets(lines, f"slicer_m{seed:02d}", draws[seed]))
    text.append(with_offsets(lines, "slicer_control", control))
    text += ["vsup vdds 0 {vdd}", "vload vddl 0 {vdd}", f"vclk clks 0 {clock_pwl()}"]
    for index, common in enumerate(common_modes(vdd)):
        text.append(f"vip{index} ips{index} 0 {input_pwl(common, 1)}")
        text.append(f"vin{index} ins{index} 0 {input_pwl(common, -1)}")
    vectors = ["v(vdds)", "i(vsup)"]
    for tag, seed, index in tags():
        subckt = "slicer_control" if seed is None else f"slicer_m{seed:02d}"
        text.append(instance(tag, subckt, index))
        vectors += [f"v(clk_{tag})", f"v(outp_{tag})", f"v(outn_{tag})"]
    text += [f".tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e}", ".control", "run",
             "wrdata slicer.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(text) + "\n", len(vectors)


# measurement

def _series(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise BenchError(f"{name}: expected a waveform of at least two points")
    if not np.all(np.isfinite(array)):
        raise BenchError(f"{name}: holds a value that is not finite")
    if length is not None and array.size != length:
        raise BenchError(f"{name}: {array.size} points where {length} were expected")
    return array


def crossings(time, wave, level, start, stop, direction=0):
    """Interpolated times in (start, stop] where the wave passes the level; direction +1 rising, -1 falling."""
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[(times > start) & (times <= stop)]


def evaluate(time, supply, clock, outp, outn, first_edge=FIRST_EDGE, period=PERIOD, signs=SIGNS):
    """Wrong decisions and resolve times of one slicer.

    The resolve time runs from the clock's rising 50% crossing to the later of the last
    50% crossings of outp and outn before the next sample. It is taken on every
    evaluation that flips a correct previous decision. A decision is read just before
    the next rising clock edge and counts as wrong unless outp - outn has the input's sign
    and at least half the supply."""
    time = _series("time", time)
    if np.any(np.diff(time) <= 0):
        raise BenchError("time: not strictly increasing")
    supply = _series("supply", supply, time.size)
    clock = _series("clock", clock, time.size)
    outp = _series("outp", outp, time.size)
    outn = _series("outn", outn, time.size)
    if time[-1] < first_edge + len(signs) * period - 2e-12:
        raise BenchError("the waveform ends before the last decision is read")

    wrong, resolve, previous = 0, [], False
    for cycle, sign in enumerate(signs):
        edge = first_edge + cycle * period
        read = edge + period - 2e-12
        half = float(np.interp(edge, time, supply)) / 2
        rising = crossings(time, clock, half, edge - period / 4, edge + period / 2, +1)
        if rising.size != 1:
            raise BenchError(f"cycle {cycle}: {rising.size} rising clock crossings where one was expected")
        difference = float(np.interp(read, time, outp) - np.interp(read, time, outn))
        correct = sign * difference >= half
        if not correct:
            wrong += 1
        elif previous:
            last = []
            for name, wave in (("outp", outp), ("outn", outn)):
                found = crossings(time, wave, half, rising[0], read)
                if found.size == 0:
                    raise BenchError(f"cycle {cycle}: {name} flipped without crossing half the supply")
                last.append(found[-1])
            resolve.append(max(last) - rising[0])
        previous = correct
    return wrong, resolve


def worst(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError("no resolve time to take the worst of")
    return max(values)


def decided_high(time, supply, outp, outn, first_edge=FIRST_EDGE, period=PERIOD, cycles=len(SIGNS)):
    """True when outp - outn exceeds half the supply at every read."""
    result = []
    for cycle in range(cycles):
        read = first_edge + cycle * period + period - 2e-12
        half = float(np.interp(read, time, supply)) / 2
        result.append(float(np.interp(read, time, outp) - np.interp(read, time, outn)) >= half)
    return all(result)


def distinct(time, columns):
    """Drop the repeated time points that ngspice writes at breakpoints and at the end."""
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(columns))):
        raise BenchError("the simulator output holds a value that is not finite")
    step = np.diff(time)
    if np.any(step < 0):
        raise BenchError("time runs backwards in the simulator output")
    keep = np.append(step > 0, True)
    return time[keep], columns[keep]


# deserialiser check

UI = 62.5e-12
WORD = 8
EDGE_OFFSET = 31.25e-12
DESER_START = 200e-12
DESER_STOP = 8e-9
DESER_SETTLE = 1.5e-9
DESER_STEP = 1e-12
DATA_SWING = 0.25
DATA_COMMON = 0.55
DATA_EDGE = 10e-12
# data changes 8 ps after each data clock crossing, so every edge sample sees the next bit
DATA_DELAY = 8e-12
SETUP_NEEDED = 100e-12
HOLD_NEEDED = 30e-12
OUTPUTS = [f"d{index}" for index in range(WORD)] + [f"e{index}" for index in range(WORD)]


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def corner_header(corner, limits_path, pdk_root):
    """Model include and parameters of a corner, from the limits file, for runs outside signoff."""
    limits = tomllib.loads(pathlib.Path(limits_path).read_text())
    found = [entry for entry in limits.get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise BenchError(f"corner {corner} is not in {limits_path}")
    entry = found[0]
    model = pathlib.Path(pdk_root) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    if not model.is_file():
        raise BenchError(f"{model} is missing")
    lines = [f".include {model}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def clock_crossings(count):
    return [DESER_START + DATA_EDGE / 2 + UI * index for index in range(count)]


def rail_clock(first, stop, vdd_text="{vdd}"):
    """A rail-to-rail clock of period 2 UI and 10 ps edges, rising through 50% at first, running from t = 0."""
    period = 2 * UI
    rise = first - DATA_EDGE / 2
    while rise - period >= DATA_EDGE:
        rise -= period
    fall = rise - period + UI
    points = [f"0 {vdd_text}", f"{fall:.5e} {vdd_text}", f"{fall + DATA_EDGE:.5e} 0"] if fall >= DATA_EDGE else ["0 0"]
    while rise < stop:
        fall = rise + UI
        points += [f"{rise:.5e} 0", f"{rise + DATA_EDGE:.5e} {vdd_text}", f"{fall:.5e} {vdd_text}",
                   f"{fall + DATA_EDGE:.5e} 0"]
        rise += period
    return "pwl(" + " ".join(points) + ")"


def data_pwl(bits, crossings, side):
    levels = [DATA_COMMON + side * (DATA_SWING / 2 if bit else -DATA_SWING / 2) for bit in bits]
    points = [f"0 {levels[0]:.5f}"]
    for index in range(1, len(bits)):
        start = crossings[index - 1] + DATA_DELAY
        points += [f"{start:.5e} {levels[index - 1]:.5f}", f"{start + DATA_EDGE:.5e} {levels[index]:.5f}"]
    return "pwl(" + " ".join(points) + ")"


def deser_deck(header_text, includes, bits):
    count = len(bits)
    crossings = clock_crossings(count)
    lines = ["deserialiser check, PRBS7 at 16 Gb/s on sp and sn", header_text.strip()]
    lines += [f".include {path}" for path in includes]
    lines += ["vsup vddd 0 {vdd}", "vload vddl 0 {vdd}"]
    for name, first in (("dck_p", crossings[0]), ("dck_n", crossings[1]),
                        ("eck_p", crossings[0] + EDGE_OFFSET), ("eck_n", crossings[1] + EDGE_OFFSET)):
        lines.append(f"v{name} {name}_s 0 {rail_clock(first, DESER_STOP)}")
        lines.append(f"r{name} {name}_s {name} {CLOCK_OHMS}")
    lines.append(f"vsp sp_s 0 {data_pwl(bits, crossings, 1)}")
    lines.append(f"vsn sn_s 0 {data_pwl(bits, crossings, -1)}")
    lines.append(f"rsp sp_s sp {SOURCE_OHMS}")
    lines.append(f"rsn sn_s sn {SOURCE_OHMS}")
    outputs = OUTPUTS + ["clk2g"]
    lines.append("xdeser sp sn dck_p dck_n eck_p eck_n " + " ".join(outputs) + " vddd 0 deser")
    for net in ["sp", "sn", "dck_p", "dck_n", "eck_p", "eck_n"] + outputs:
        lines.append(f"cw_{net} {net} 0 {{wire_c}}")
    # each output drives one logic input, taken as a 2-fin inverter
    for net in outputs:
        lines.append(f"Nlp_{net} ld_{net} {net} vddl vddl pmos_lvt l=20n nfin={LOAD_FINS}")
        lines.append(f"Nln_{net} ld_{net} {net} 0 0 nmos_lvt l=20n nfin={LOAD_FINS}")
    vectors = ["v(vddd)", "i(vsup)", "v(dck_p)"] + [f"v({net})" for net in outputs]
    lines += [".option numdgt=14", f".tran {DESER_STEP:.3e} {DESER_STOP:.4e} 0 {DESER_STEP:.3e}", ".control", "run",
              "wrdata deser.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", crossings, len(vectors)


def words_at_edges(time, clock, outputs, level, settle):
    """Rising clock crossings after settle, and every output read at each (0 or 1)."""
    time = _series("time", time)
    clock = _series("clock", clock, time.size)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != time.size or not np.all(np.isfinite(outputs)):
        raise BenchError("outputs: expected one finite column per output, one row per time point")
    edges = crossings(time, clock, level, settle, time[-1], +1)
    if edges.size < 2:
        raise BenchError("fewer than two rising clock edges after the settling time")
    values = np.column_stack([np.interp(edges, time, column) for column in outputs.T])
    return edges, (values > level).astype(int)


def align_words(data, edges, sent):
    """The bit index of d0 in the first word, with data and edge errors.

    Word j, output k holds sent bit first + 8j + k for d and first + 8j + k + 1 for e, because
    the check changes the data before every edge sample. The first index with the fewest errors wins."""
    data, edges = np.asarray(data, dtype=int), np.asarray(edges, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if data.ndim != 2 or data.shape != edges.shape or data.shape[1] != WORD:
        raise BenchError("expected one row of eight data and eight edge bits per word")
    words = data.shape[0]
    last = sent.size - words * WORD - 1
    if last < 0:
        raise BenchError("the sent pattern is shorter than the words read")
    best = None
    for first in range(last + 1):
        index = first + WORD * np.arange(words)[:, None] + np.arange(WORD)[None, :]
        errors = (int(np.count_nonzero(data != sent[index])), int(np.count_nonzero(edges != sent[index + 1])))
        if best is None or sum(errors) < sum(best[1]):
            best = (first, errors)
    return best[0], best[1][0], best[1][1]


def stable_window(time, outputs, edges, level):
    """Shortest time from any output's last crossing to a clock edge, and from the edge to the next."""
    time = _series("time", time)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != time.size or not np.all(np.isfinite(outputs)):
        raise BenchError("outputs: expected one finite column per output, one row per time point")
    before, after = math.inf, math.inf
    for column in outputs.T:
        moves = crossings(time, column, level, time[0], time[-1])
        for edge in edges:
            earlier = moves[moves < edge]
            later = moves[moves >= edge]
            if earlier.size:
                before = min(before, edge - earlier[-1])
            if later.size:
                after = min(after, later[0] - edge)
    return before, after


def check_deser(folder, header_text, includes):
    """Run deser on PRBS7 with ideal clocks through 50 ohm and check d and e at every clk2g edge."""
    count = int((DESER_STOP - DESER_START) / UI) + 8
    bits = prbs7(count)
    text, crossings_at, columns = deser_deck(header_text, includes, bits)
    ngspice.run(text, folder, "deser")
    time, values = distinct(*ngspice.wrdata(pathlib.Path(folder) / "deser.txt", columns))
    supply, current = values[:, 0], values[:, 1]
    vdd = float(np.median(supply))
    outputs, clk2g = values[:, 3:3 + len(OUTPUTS)], values[:, 3 + len(OUTPUTS)]
    edges, words = words_at_edges(time, clk2g, outputs, vdd / 2, DESER_SETTLE)
    first, data_errors, edge_errors = align_words(words[:, :WORD], words[:, WORD:], bits)
    before, after = stable_window(time, outputs, edges, vdd / 2)
    start = int(np.searchsorted(time, DESER_SETTLE))
    mean_current = -float(np.trapezoid(current[start:], time[start:]) / (time[-1] - time[start]))
    sample = np.array(crossings_at)
    return {
        "words": len(edges),
        "bits": len(edges) * 2 * WORD,
        "data_errors": data_errors,
        "edge_errors": edge_errors,
        "d0_on_dck_p": int(first % 2 == 0),
        "d0_latency_ps": (edges[0] - sample[first]) * 1e12,
        "d7_latency_ps": (edges[0] - sample[first + WORD - 1]) * 1e12,
        "e7_latency_ps": (edges[0] - sample[first + WORD - 1] - EDGE_OFFSET) * 1e12,
        "setup_ps": before * 1e12,
        "hold_ps": after * 1e12,
        "current_ua": mean_current * 1e6,
    }


def deser_main(corner):
    root = pathlib.Path(__file__).resolve().parent.parent
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    header_text = corner_header(corner, root / "signoff" / "lane.limits.toml", pdk_root)
    includes = [root / "build" / "netlist" / f"{cell}.spice" for cell in ("slicer", "dlatch", "div2")]
    includes.append(root / "build" / "lane" / "deser.sp")
    for path in includes:
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make netlist")
    folder = root / "build" / "deser_check" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {ngspice.OSDI}\n")
    result = check_deser(folder, header_text, includes)
    for name, value in result.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    missed = result["data_errors"] + result["edge_errors"] + (1 - result["d0_on_dck_p"])
    narrow = result["setup_ps"] < SETUP_NEEDED * 1e12 or result["hold_ps"] < HOLD_NEEDED * 1e12
    return 1 if missed or narrow else 0


def main():
    netlist = pathlib.Path(ngspice.cells().split(maxsplit=1)[1].strip()).read_text()
    vdd = supply_voltage(pathlib.Path(ngspice.header().split(maxsplit=1)[1].strip()).read_text())
    text, count = deck(netlist, vdd)
    folder = ngspice.workdir("seeds")
    ngspice.run(text, folder, "slicer")
    time, columns = distinct(*ngspice.wrdata(folder / "slicer.txt", count))
    supply, current = columns[:, 0], columns[:, 1]

    wrong, resolve, seeds = 0, [], set()
    modes = common_modes(vdd)
    per_common = {common: [] for common in modes}
    for position, (tag, seed, index) in enumerate(tags()):
        clock, outp, outn = (columns[:, 2 + 3 * position + offset] for offset in range(3))
        if seed is None:
            if not decided_high(time, supply, outp, outn):
                raise BenchError("the control slicer ignored its pair offset, so delvtrand is not applied")
            continue
        missed, times = evaluate(time, supply, clock, outp, outn)
        wrong += missed
        resolve += times
        per_common[modes[index]] += times
        seeds.add(seed)

    # read back from the deck that ran, so the figure is the mismatch applied
    sample, offsets = written_sigma(folder / "slicer.sp")
    if not 0.8 * SIGMA_ONE_FIN < sample < 1.25 * SIGMA_ONE_FIN:
        raise BenchError(f"the deck's offsets have a one-fin sigma of {sample * 1e3:.1f} mV")
    start = int(np.searchsorted(time, FIRST_EDGE))
    mean_current = -float(np.trapezoid(current[start:], time[start:]) / (time[-1] - time[start]))
    for common, times in per_common.items():
        print(f"common mode {common:.3f} V: resolve {min(times) * 1e12:.1f} to {worst(times) * 1e12:.1f} ps",
              file=sys.stderr)
    print(f"one-fin sigma {sample * 1e3:.2f} mV over {offsets} offsets in the deck", file=sys.stderr)
    print(f"supply current {mean_current / (len(tags())) * 1e6:.1f} uA per slicer at 8 GHz", file=sys.stderr)

    print(f"resolve_ps = {worst(resolve) * 1e12:.2f}")
    print(f"wrong_decisions = {wrong}")
    print(f"seeds = {len(seeds)}")
    print(f"sigma_one_fin_mv = {sample * 1e3:.2f}")


if __name__ == "__main__":
    from benches import cputime
    cputime.report("slicer")
    try:
        if sys.argv[1:2] == ["deser"]:
            sys.exit(deser_main(sys.argv[2] if len(sys.argv) > 2 else "tt"))
        main()
    except (BenchError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)

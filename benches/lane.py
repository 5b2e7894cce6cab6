"""Lane bench: block measurements, the model's codes, and the whole lane on transistors."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import time as clock

# one core a worker, numpy's matrix products included
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ffe, logic, margin, measure, ngspice  # noqa: E402
from benches import trims as trims_table  # noqa: E402
from benches import cmp as comparators  # noqa: E402
from benches import pi as interpolator  # noqa: E402
from model import cdr, picode, prbs  # noqa: E402
from model.eye import eye as model_eye  # noqa: E402
from model.pulse import Pulses, Weights, combine, contributions, waveform  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
BIT_RATE = 1 / UI
GRID = UI / 125

TX_SWING = 0.4
TX_EDGE = 15e-12
TX_PAD = 150e-15
SOURCE = 50.0
LAUNCH = 250e-12

CLOCK_LOW = 0.35
CLOCK_HIGH = 0.65
CLOCK_EDGE = 20e-12
QUADRATURE = PERIOD / 4
JITTER = 300e-15
JITTER_SEED = 20261220

SETTLE_BITS = 64
DIE_CORNERS = ("ss",)
NOMINAL_WIRE_C = 0.15e-15
# where a tap's path to s is flat, above the offset loops and below the combiner's peaking
TAP_GAIN_BAND = (150e6, 1e9)
CHECKED_BITS = 256
SPARE_BITS = 8
PULSE_UI = 1152
SPLICE_UI = 20
OVERLAP_UI = 6
SPLICE_TOLERANCE = 0.03
TAIL_WINDOW = 2e9

# step limits of the transients, each tried after the one before stalls. At tt a 4 ps limit moved
# the tap-0 pulse at y by 0.74% of its peak against 2 ps, in about half the time, and the lane,
# whose sources set no breakpoints, took half the Newton iterations of 2 ps with breakpoints.
STEPS = (2e-12, 1e-12)
PULSE_STEPS = (4e-12, 2e-12)
LANE_STEPS = (4e-12, 3e-12, 2e-12)
# the whole lane at ff lost its step at 4 ps about 3.07 ns into every whole run recorded
# (2026-12-21 and 22) and then ran at 3 ps, so it starts there at 3 ps
FIRST_LANE_STEP = {"ff": 3e-12}


def lane_steps(corner):
    """The step limits of the whole lane's transient at a corner, in the order they are tried."""
    first = FIRST_LANE_STEP.get(corner, LANE_STEPS[0])
    return tuple(limit for limit in LANE_STEPS if limit <= first)

# KLU gave the lane and the pulses the same waveforms as the sparse solver at tt (eye at y within
# 0.01 uV) for 17% less CPU in the lane and 20% less in a pulse
KLU = ".options klu\n"

SEARCH_WORDS = 2048
EDGE_SEARCH_UI = 48
LATE_UI = 64
DELAYS = np.arange(-UI / 2, UI / 2, 0.05e-12)
BUDGET_WORKERS = 3

INVERTER = "INVx1_ASAP7_75t_R"
INVERTER_LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"

# blocks that still come from lane/behavioural; a block leaves this list when its
# transistor version lands, and the lane bench fails while any is left
STAND_INS = ()
LEVELS = ("delay_line", "combiner", "clocking", "deser", "comparators")
CHANNEL = ROOT / "channel" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "eye_tt.png"
BATHTUB_PLOT = ROOT / "doc" / "plots" / "bathtub_tt.png"
TRAINING_PLOT = ROOT / "doc" / "plots" / "training_tt.png"
PLOT_LIMIT = 80_000

TAPS = 4
TAP_LINES = [f"tap{tap}_{bit}" for tap in range(TAPS) for bit in range(5)]
SECTION_LINES = trims_table.LINES
PI_LINES = [f"{side}_{kind}{index}" for side in ("pid", "pie")
            for kind, count in (("therm", 16), ("quad", 4)) for index in range(count)]
OUTPUTS = [f"d{index}" for index in range(8)] + [f"e{index}" for index in range(8)] + ["clk2g"]
MOD_LINES = [f"mod{bit}" for bit in range(5)]
CMA_OUTPUTS = ["cma_hi", "cma_lo", "cma_sx0", "cma_sx1", "cma_sx2", "cma_sx3", "cma_chop", "cma_d", "cma_valid"]
WIRED = ["inp", "inn", "x0p", "x0n", "x1p", "x1n", "x2p", "x2n", "x3p", "x3n",
         "yp", "yn", "sp", "sn", "vbn", "vcm_in"]


class BenchError(RuntimeError):
    pass


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("SIGNOFF_VDD is not set; run the bench through signoff")
    return float(value)


def note(text):
    print(text, file=sys.stderr, flush=True)


def transient(analysis, stop, folder, name, limits=STEPS):
    """Run a deck whose analysis lines analysis(tran) completes, and return the stop time used.

    A run whose step vanishes anywhere is run once more at the next limit, as BSIM-CMG now and
    then stalls a step. ngspice can also fail with a vanishing step right at a stop time on its
    step grid, so the stop is set off the picosecond grid."""
    stop = (np.floor(stop * 1e12) + 0.3217) * 1e-12
    ngspice.run_stepped(lambda limit: analysis(f"tran 0.5p {stop * 1e12:.4f}p 0 {limit * 1e12:g}p\n"),
                        limits, folder, name)
    return stop


# deck sources

def library(blocks):
    """Include lines for the named blocks: transistor cells and levels, or their stand-ins."""
    lines = [ngspice.header(), ngspice.cells()]
    levels = [name for name in LEVELS if name in blocks and name not in STAND_INS]
    if levels:
        lines.append(ngspice.levels(*levels))
    for name in STAND_INS:
        if name in blocks:
            lines.append(f".include {ROOT / 'lane' / 'behavioural' / (name + '.sp')}\n")
    if "channel" in blocks and "channel" not in STAND_INS:
        if not CHANNEL.is_file():
            raise BenchError(f"{CHANNEL} is missing")
        lines.append(f".include {CHANNEL}\n")
    if "rx_lane" in blocks:
        lines.append(ngspice.levels("rx_lane"))
    return "".join(lines)


def inverter(folder):
    """The kit's INVx1 with its parasitics, renamed for ngspice's OSDI devices."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    source = pathlib.Path(root) / INVERTER_LIBRARY
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    text = source.read_text().splitlines()
    wanted = {INVERTER, f"PM_{INVERTER}%A", f"PM_{INVERTER}%Y"}
    kept, inside = [], False
    for line in text:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in wanted:
            inside = True
            wanted.discard(words[1])
        if inside:
            if line[:1] in ("M", "m"):
                line = "N" + line[1:]
                line = " ".join(word for word in line.split() if not word.upper().startswith("W="))
            kept.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    if wanted:
        raise BenchError(f"{source} lacks {', '.join(sorted(wanted))}")
    path = pathlib.Path(folder) / "inverter.sp"
    path.write_text("\n".join(kept) + "\n")
    return f".include {path}\n"


def pwl(name, plus, minus, points, extra="", smooth=False):
    """A piecewise-linear voltage source. With smooth, the same points drive a behavioural source,
    which sets no breakpoints, because the clocks' corners every few picoseconds would each cut
    the lane transient's step to a tenth and let it grow back. Its starting level comes from a DC
    source in series, as the operating point of the lane at some codes was not found with the
    behavioural source alone carrying it."""
    if smooth:
        if extra:
            raise BenchError(f"{name}: a behavioural source takes no {extra.strip()!r}")
        # pwl() in a behavioural source runs on along its last segment, so a last point holds the level
        points = [*points, (points[-1][0] + 1e-6, points[-1][1])]
        start = points[0][1]
        pairs = [f"{t:.6e}, {v:.6f}" for t, v in points]
        rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        return (f"{name} {plus} {name}_smooth dc {start:.6f}\n"
                f"b{name[1:]} {name}_smooth {minus} v = {-start:.6f} + pwl(time,\n+ " + ",\n+ ".join(rows) + ")\n")
    pairs = [f"{t:.6e} {v:.6f}" for t, v in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(rows) + f"){extra}\n"


def transmitter(levels, start):
    """Points of one side's open-circuit voltage, per unit of TX_SWING, with 15 ps edges."""
    points = [(0.0, 0.0)]
    level = 0
    for index, value in enumerate(levels):
        if value != level:
            edge = start + index * UI
            points += [(edge, level), (edge + TX_EDGE, value)]
            level = value
    return points


def transmitter_deck(levels, start, ac=False, smooth=False):
    points = transmitter(levels, start)
    plus = [(t, TX_SWING * v) for t, v in points]
    minus = [(t, -TX_SWING * v) for t, v in points]
    return (pwl("vtxp", "txp", "0", plus, " ac 0.5" if ac else "", smooth)
            + pwl("vtxn", "txn", "0", minus, " ac 0.5 180" if ac else "", smooth)
            + f"rtxp txp padtp {SOURCE}\nrtxn txn padtn {SOURCE}\n"
            + f"ctxp padtp 0 {TX_PAD}\nctxn padtn 0 {TX_PAD}\n"
            + "xchannel padtp padtn padp padn channel\n")


def clock_edges(stop, delay, jitter, generator):
    """Crossing times of one 8 GHz pair, rising at delay + k * PERIOD, jittered."""
    nominal = delay + PERIOD * np.arange(int(stop / PERIOD) + 2)
    rising, falling = nominal.copy(), nominal + PERIOD / 2
    if jitter:
        rising = rising + generator.normal(0, jitter, rising.size)
        falling = falling + generator.normal(0, jitter, falling.size)
    return rising, falling


def clock_points(rising, falling, initial):
    """One side of a pair: a static level until the first whole edge, then the trapezoid."""
    half = CLOCK_EDGE / 2
    edges = sorted([(t, CLOCK_HIGH) for t in rising] + [(t, CLOCK_LOW) for t in falling])
    points = [(0.0, initial)]
    level = initial
    for t, value in edges:
        if t - half > 0 and value != level:
            points += [(t - half, level), (t + half, value)]
            level = value
    return points


def clocks_deck(stop, jitter, smooth=False):
    """Bench clocks through 50 ohm a side, from their crossing level: cki crossing upwards at
    k * PERIOD, ckq a quarter period later."""
    generator = np.random.default_rng(JITTER_SEED)
    text = ""
    for name, delay in (("cki", 0.0), ("ckq", QUADRATURE)):
        points = clock_points(*clock_edges(stop, delay, jitter, generator), (CLOCK_LOW + CLOCK_HIGH) / 2)
        text += pwl(f"v{name}p", f"{name}_sp", "0", points, smooth=smooth)
        text += pwl(f"v{name}n", f"{name}_sn", "0", [(t, CLOCK_LOW + CLOCK_HIGH - v) for t, v in points],
                    smooth=smooth)
        text += f"r{name}p {name}_sp {name}_p {SOURCE}\nr{name}n {name}_sn {name}_n {SOURCE}\n"
    return text


def clock_hold(prefix, vdd):
    """Clock nets held complementary for the operating point and released at t = 0.

    The clocking block's outputs both sit low at DC, and with both clock phases low ngspice
    finds no operating point for the deserialiser's latches."""
    levels = {"dck_p": vdd, "dck_n": 0.0, "eck_p": vdd, "eck_n": 0.0}
    return ".ic " + " ".join(f"v({prefix}{name})={level}" for name, level in levels.items()) + "\n"


# slicer inputs of the clock load deck
SLICER_INPUT = {"sp": 0.57, "sn": 0.53}

# rest levels of the clocks with both converters started as pi.converter_start leaves them
CLOCK_REST = {"dck_p": False, "dck_n": True, "eck_p": False, "eck_n": True}

# a converter whose pair a deck ties at its balance, as the level of its pair
TIED = "tied"

# leaf cells that hold a state
START_CELLS = ("dlatch", "div2", "slicer", "cmp_mod", "cmp_sign", "cml2cmos")


def subcircuits(path):
    """Ports and instances of every subcircuit in a hand-written level, as {name: (ports, instances)}."""
    try:
        library = ffe.subckts(pathlib.Path(path).read_text())
    except ffe.BenchError as error:
        raise BenchError(f"{path}: {error}") from error
    circuits = {}
    for name, (ports, elements) in library.items():
        words = [element.lower().split() for element in elements]
        circuits[name] = (ports, [(line[0], line[1:-1], line[-1]) for line in words if line[0].startswith("x")])
    return circuits


def latch_start(lines, vdd, levels, circuits):
    """Initial levels that put every latch, divider and comparator below the instance lines in a defined state.

    lines is one instance line or a list of them, started together, so a cell can take its input
    from a cell of another line, and a line may also be one of the START_CELLS itself. levels
    gives the top-level nets the start needs: logic levels as booleans and the comparator inputs
    as voltages. Every latch starts holding its own input, every slicer the decision its input
    gives, the closed latch of each divider with its output low, and each adaptation comparator
    as if it had decided low while its strobe is low, as after a settled power-up. A cell whose
    input has no level fails."""
    if isinstance(lines, str):
        lines = [lines]
    cells = []
    for line in lines:
        name, *nodes = line.lower().split()
        if nodes[-1] in circuits:
            _start_instance(name, nodes[:-1], nodes[-1], circuits, cells)
        elif nodes[-1] in START_CELLS:
            cells.append((name, nodes[:-1], nodes[-1]))
        else:
            raise BenchError(f"{name}: no start for {nodes[-1]}")
    levels = dict(levels)
    start = {}
    while cells:
        left = [cell for cell in cells if not _start_cell(*cell, levels, start)]
        if len(left) == len(cells):
            raise BenchError("no start for " + ", ".join(path for path, _, _ in left))
        cells = left
    return ".ic " + " ".join(f"v({node})={vdd if level else 0.0:.4f}" for node, level in start.items()) + "\n"


def _start_instance(path, nodes, cell, circuits, cells):
    ports, instances = circuits[cell]
    if len(ports) != len(nodes):
        raise BenchError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    names = dict(zip(ports, nodes))

    def net(node):
        return names.get(node, f"{path}.{node}")

    for instance, inner, kind in instances:
        where = f"{path}.{instance}"
        if kind in circuits:
            _start_instance(where, [net(node) for node in inner], kind, circuits, cells)
        else:
            cells.append((where, [net(node) for node in inner], kind))


def _start_cell(path, nodes, kind, levels, start):
    """Levels for one leaf cell, or False while an input it needs has none yet."""
    def level(node):
        value = levels.get(node)
        return value if isinstance(value, bool) else None

    def voltage(node):
        value = levels.get(node)
        return None if value is None or isinstance(value, bool) else value

    def put(pairs):
        for node, value in pairs:
            levels[node] = value
            start[node] = value

    if kind == "dlatch":
        data, clock, _, out = nodes[:4]
        if level(data) is None or level(clock) is None:
            return False
        put([(f"{path}.x", not level(data)), (out, level(data))])
    elif kind == "div2":
        clock, _, first, first_b, second, second_b = nodes[:6]
        if level(clock) is None:
            return False
        # with the clock high the second latch is closed, with it low the first
        first_level = level(clock)
        put([(f"{path}.x1", not first_level), (first, first_level), (first_b, not first_level),
             (f"{path}.x2", True), (second, False), (second_b, True)])
    elif kind == "slicer":
        plus, minus, clock, out_p, out_n = nodes[:5]
        if plus not in levels or minus not in levels or level(clock) is None:
            return False
        decision = levels[plus] > levels[minus]
        pairs = [(out_p, decision), (out_n, not decision)]
        if level(clock):
            pairs += [(f"{path}.setb", not decision), (f"{path}.rstb", decision)]
        put(pairs)
    elif kind in ("cmp_mod", "cmp_sign"):
        # While its strobe is low a comparator only holds its outputs, so it starts low. The isolated
        # taps ahead of the sign comparators have no level that the start could decide on.
        inputs, (clock, out_p, out_n) = nodes[:-5], nodes[-5:-2]
        if level(clock) is None:
            return False
        if not level(clock):
            put([(out_p, False), (out_n, True)])
            return True
        values = [voltage(node) for node in inputs]
        if None in values:
            return False
        decision = values[0] - values[1] > (values[2] - values[3] if kind == "cmp_mod" else 0.0)
        put([(out_p, decision), (out_n, not decision), (f"{path}.setb", not decision), (f"{path}.rstb", decision)])
    elif kind == "ckgate":
        clock, enable, out = nodes[:3]
        inputs = (level(clock), level(enable))
        if False not in inputs and None in inputs:
            # a gate whose output the deck holds has nothing to pass on; any other waits for its inputs
            return level(out) is not None
        # a gate holds no state, so its output takes a level but no initial condition
        value = None not in inputs and all(inputs)
        if level(out) is not None and level(out) != value:
            raise BenchError(f"{path}: {out} is held {'high' if level(out) else 'low'} against its gate")
        levels[out] = value
    elif kind == "cml2cmos":
        # interpolator.converter_start sets the pair, and levels carries the state it sets; a deck
        # that ties the pair at its balance marks it TIED and starts nothing behind it
        out_p, out_n = nodes[2:4]
        if levels.get(f"{path}.cp") is TIED:
            return True
        if level(f"{path}.cp") is None:
            return False
        levels[out_p], levels[out_n] = level(f"{path}.cp"), not level(f"{path}.cp")
    return True


def clock_load_start(lines, vdd, clocking="xclocking.xstrobed", inputs=SLICER_INPUT, high=False):
    """Start of every bistable element in a deck of the clocking level and its load.

    Without it the lane's clock load deck and the comparator bench's skew deck find no operating
    point at ss and -10 C, and starting only the converters or only the latches was not enough.
    The converters start as in the interpolator bench, or the other way round when high is set,
    and the clock nets are held at the levels they then give. clocking is the path of the
    clocking_strobed instance, and inputs gives the slicers' and comparators' input levels."""
    circuits = {}
    for name in ("clocking", "deser", "comparators"):
        circuits.update(subcircuits(ROOT / "build" / "lane" / f"{name}.sp"))
    rest = {name: level != high for name, level in CLOCK_REST.items()}
    pairs = {f"{clocking}.{converter}.cp": high for converter in ("xcmd", "xcme")}
    levels = {"0": False, "vdd": True, **rest, **pairs, **inputs}
    text = interpolator.converter_start(vdd, clocking, high) + "\n"
    text += ".ic " + " ".join(f"v({name})={vdd if level else 0.0:.4f}" for name, level in rest.items()) + "\n"
    return text + latch_start(lines, vdd, levels, circuits)


def bias_deck():
    return "ibias 0 ibias 50u\nrbias ibias 0 1meg\ncbias ibias 0 1p\n"


def drivers(lines, vdd):
    """Each control line from an INVx1 on the bench's own supply vddc, input from a source."""
    text = f"vctl vddc 0 {vdd}\n"
    for name, bit in lines.items():
        text += f"vin_{name} in_{name} 0 dc {0.0 if bit else vdd}\n"
        text += f"xdrv_{name} 0 vddc in_{name} {name} {INVERTER}\n"
    return text


def controls(lines, vdd):
    """Static control lines straight from sources, for the block measurements."""
    return "".join(f"vctl_{name} {name} 0 dc {vdd if bit else 0.0}\n" for name, bit in lines.items())


def set_controls(lines, vdd):
    return "".join(f"alter vctl_{name} dc = {vdd if bit else 0.0}\n" for name, bit in lines.items())


def loads(names):
    return "".join(f"xload_{name} 0 vddc {name} open_{name} {INVERTER}\n" for name in names)


def wires(names):
    return "".join(f"cwire_{name} {name} 0 {{wire_c}}\n" for name in names)


# control lines

def tap_lines(codes):
    lines = {}
    for tap, code in enumerate(codes):
        if not -15 <= code <= 15:
            raise BenchError(f"tap {tap} code {code} is outside -15 to +15")
        lines.update({f"tap{tap}_{bit}": value for bit, value in enumerate(ffe.bits(code))})
    return lines


def section_lines(codes):
    """Levels of the delay line's trim and gain lines for codes as trims.load gives them."""
    try:
        return trims_table.lines(codes["trim"], codes["gain"])
    except (trims_table.TrimError, KeyError, TypeError) as error:
        raise BenchError(f"section codes {codes!r}: {error}") from error


def interpolator_lines(data_code, edge_code):
    lines = {}
    for prefix, code in (("pid", data_code), ("pie", edge_code)):
        therm, quad = picode.lines(int(code))
        lines.update({f"{prefix}_therm{index}": int(bit) for index, bit in enumerate(therm)})
        lines.update({f"{prefix}_quad{index}": int(bit) for index, bit in enumerate(quad)})
    return lines


def section_codes(corner, path=None):
    """The committed delay trims and gain codes of the die the bench simulates at corner."""
    try:
        return trims_table.load(corner, path=path)
    except trims_table.TrimError as error:
        raise BenchError(str(error)) from error


# block measurements

def front_end(codes, section, vdd, ac=False, levels=(1, 0)):
    """Transmitter, channel and the lane's data path up to four slicers, with the comparators on x0 to
    x3 and s (strobe held low, swaps held straight, DAC at the reset modulus)."""
    lines = {**tap_lines(codes), **section_lines(section),
             **{line: (logic.RESET_MODULUS >> bit) & 1 for bit, line in enumerate(MOD_LINES)}}
    return (transmitter_deck(levels, LAUNCH, ac) + bias_deck()
            + f"vdd vdd 0 {vdd}\n" + controls(lines, vdd)
            + "xterm padp padn inp inn vcm_in 0 rx_term\n"
            + "xbias ibias vbn vcm_in vdd 0 bias\n"
            + "xinbuf inp inn x0p x0n vbn vdd 0 inbuf\n"
            + "xdelay x0p x0n x1p x1n x2p x2n x3p x3n " + " ".join(SECTION_LINES) + " vbn vdd 0 delay_line\n"
            + "xcombiner x0p x0n x1p x1n x2p x2n x3p x3n " + " ".join(TAP_LINES) + " yp yn vbn vdd 0 combiner\n"
            + "xgain yp yn sp sn vbn vdd 0 gain\n"
            + "".join(f"xslicer{index} sp sn {'vdd' if index % 2 else '0'} slicer{index}p slicer{index}n vdd 0 slicer\n"
                      for index in range(4))
            + "xdac " + " ".join(MOD_LINES) + " refp refn vbn vdd 0 mod_dac\n"
            + "xhi sp sn refp refn 0 hi hib vdd 0 cmp_mod\nxlo sn sp refp refn 0 lo lob vdd 0 cmp_mod\n"
            + "".join(f"xchop{tap} x{tap}p x{tap}n 0 c{tap}p c{tap}n vbn vdd 0 cmp_chop\n"
                      f"xiso{tap} c{tap}p c{tap}n i{tap}p i{tap}n vbn vdd 0 cmp_iso\n"
                      f"xsx{tap} i{tap}p i{tap}n 0 sx{tap} sx{tap}b vdd 0 cmp_sign\n" for tap in range(TAPS))
            + wires(WIRED + ["refp", "refn"] + [f"{net}{tap}{side}" for net in "ci" for tap in range(TAPS)
                                                 for side in "pn"]))


def single_tap(tap):
    return [15 if index == tap else 0 for index in range(TAPS)]


def measure_frequency_responses(section, vdd):
    """AC responses from the transmitter's open-circuit differential voltage to y and s, with
    each tap alone at full code."""
    folder = ngspice.workdir("pulse_ac")
    deck = ["* lane front end, frequency responses\n", library(
        {"channel", "inbuf", "delay_line", "combiner", "gain", "slicer"}),
        front_end(single_tap(0), section, vdd, ac=True),
        ".control\nop\nlet s_common = (v(sp) + v(sn)) / 2\nprint s_common\n"]
    for tap in range(TAPS):
        deck.append(set_controls(tap_lines(single_tap(tap)), vdd))
        for name, sweep in (("low", "dec 40 100 100e6"), ("high", "lin 395 120e6 8e9")):
            deck.append(f"ac {sweep}\nlet hy = v(yp) - v(yn)\nlet hs = v(sp) - v(sn)\n"
                        f"let hx = v(x{tap}p) - v(x{tap}n)\n")
            deck.append(f"wrdata ac_{tap}_{name}.txt real(hy) imag(hy) real(hs) imag(hs) real(hx) imag(hx)\n")
    deck.append(".endc\n.end\n")
    found = ngspice.measures(ngspice.run("".join(deck), folder, "ac"))
    if "s_common" not in found:
        raise BenchError("the common mode of s was not printed")
    responses = []
    for tap in range(TAPS):
        parts = []
        for name in ("low", "high"):
            frequency, columns = ngspice.wrdata(folder / f"ac_{tap}_{name}.txt", 6)
            parts.append((frequency, *(columns[:, pair] + 1j * columns[:, pair + 1] for pair in (0, 2, 4))))
        responses.append(tuple(np.concatenate([part[index] for part in parts]) for index in range(4)))
    return responses, found["s_common"]


def tap_gain(frequency, to_s, to_x, band=TAP_GAIN_BAND):
    """A tap's gain from its node x_k to s at full code, the median over a band where both are
    flat: what a tap-sign comparator's offset at x_k is worth in the tap's part of s."""
    frequency, to_s, to_x = (np.asarray(values) for values in (frequency, to_s, to_x))
    if not frequency.shape == to_s.shape == to_x.shape or frequency.ndim != 1:
        raise BenchError("the tap's responses do not share one frequency axis")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"fewer than five points of the tap's responses lie in {band[0]:.3g} to {band[1]:.3g} Hz")
    ratio = np.abs(to_s[inside]) / np.abs(to_x[inside])
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise BenchError("the tap's gain to s is not finite and positive")
    return float(np.median(ratio))


def measure_weights():
    """w_k(c): each tap's DC transconductance at every code over its own at +15."""
    table = np.asarray(ffe.tap_transconductance(), dtype=float)
    if table.shape != (TAPS, 31) or not np.all(np.isfinite(table)):
        raise BenchError("the tap transconductance table is malformed")
    full = table[:, 30:31]
    if np.any(full <= 0):
        raise BenchError("a tap at +15 has no positive transconductance")
    return Weights(table / full)


def measure_pulses(section, vdd):
    """Each tap's pulse at y and s: transient up to the splice, the AC response's tail after it."""
    responses, common_mode = measure_frequency_responses(section, vdd)
    grid = GRID * np.arange(int(round(PULSE_UI * UI / GRID)))
    coarse = np.arange(0, PULSE_UI * UI, UI / 4)
    tails = {"y": [], "s": []}
    peaks = []
    gains = [tap_gain(frequency, to_s, to_x) for frequency, _, to_s, to_x in responses]
    for frequency, to_y, to_s, _ in responses:
        pulses = measure.pulses_from_ac(frequency, [to_y, to_s], coarse, 2 * TX_SWING, UI, TX_EDGE, TAIL_WINDOW)
        for node, pulse in zip(("y", "s"), pulses):
            tails[node].append(np.interp(grid, coarse, pulse))
        peaks.append(grid[np.argmax(np.abs(tails["y"][-1]))])
    splice = max(peaks) + SPLICE_UI * UI
    stop = LAUNCH + splice + OVERLAP_UI * UI

    folder = ngspice.workdir("pulse_tran")
    include = library({"channel", "inbuf", "delay_line", "combiner", "gain", "slicer"})

    # one process per tap, side by side, because a second tran in one ngspice session fails at its stop time
    def one(tap):
        body = "* lane front end, one-bit pulse of one tap\n" + include + front_end(single_tap(tap), section, vdd)
        transient(lambda tran: body + KLU + ".control\n" + tran + "let py = v(yp) - v(yn)\n"
                  + f"let ps = v(sp) - v(sn)\nwrdata tran_{tap}.txt py ps\n.endc\n.end\n",
                  stop, folder, f"tran_{tap}", PULSE_STEPS)

    with concurrent.futures.ThreadPoolExecutor(max_workers=TAPS) as pool:
        list(pool.map(one, range(TAPS)))

    pulses = {"y": [], "s": []}
    worst = 0.0
    for tap in range(TAPS):
        time, columns = ngspice.wrdata(folder / f"tran_{tap}.txt", 2)
        if time[-1] < stop * 0.999:
            raise BenchError(f"the pulse transient of tap {tap} stopped at {time[-1]:.3e} s")
        for index, node in enumerate(("y", "s")):
            # the offset at the operating point is not part of the pulse
            moved = np.interp(grid, time - LAUNCH, columns[:, index] - columns[0, index], right=np.nan)
            tail = tails[node][tap]
            overlap = (grid > splice - OVERLAP_UI * UI) & (grid < splice + OVERLAP_UI * UI)
            peak = np.nanmax(np.abs(moved))
            worst = max(worst, float(np.nanmax(np.abs(moved[overlap] - tail[overlap])) / peak))
            joined = np.where(grid < splice, moved, tail)
            pulses[node].append(joined)
    return ({node: Pulses(GRID, UI, np.array(pulses[node])) for node in pulses},
            {"splice_ui": splice / UI, "splice_error": worst, "s_common": common_mode, "tap_gains": gains})


def sampling_phases(sweep):
    """Rising instants of dck_p, dck_n, eck_p and eck_n after each upward cki crossing, modulo
    the period, with the data interpolator at each code and the edge one at code + 16.

    The sweep gives dck_p after cki, dck_n after dck_p and eck_p after dck_p. The edge
    interpolator at code e is taken to split its phases as the data one does at code e."""
    rise = np.mod(np.asarray(sweep["phase"], dtype=float), PERIOD)
    odd = np.asarray(sweep["odd_skew"], dtype=float)
    edge_after = np.asarray(sweep["edge_minus_data"], dtype=float)
    for name, values in (("phase", rise), ("odd_skew", odd), ("edge_minus_data", edge_after)):
        if values.shape != (cdr.STEPS,) or not np.all(np.isfinite(values)):
            raise BenchError(f"the interpolator sweep gave no {name} for every code")
    edge_rise = np.zeros(cdr.STEPS)
    edge_rise[(np.arange(cdr.STEPS) + cdr.EDGE_OFFSET) % cdr.STEPS] = np.mod(rise + edge_after, PERIOD)
    return {"data_rise": rise, "data_fall": np.mod(rise + PERIOD / 2 + odd, PERIOD),
            "edge_rise": edge_rise, "edge_fall": np.mod(edge_rise + PERIOD / 2 + odd, PERIOD)}


def clock_offsets(phases, vdd, code=0):
    """How much later each clock rises in the lane's own load than in the interpolator sweep.

    The deck holds the clocking block loaded by the lane's deserialiser and driven as in the
    lane deck, from the same behavioural clock sources at the same step limit, with the data
    interpolator at one code and the edge one at code + 16. The offsets are taken as the same at
    every code."""
    folder = ngspice.workdir("clock_load")
    stop = 10 * PERIOD
    lines = interpolator_lines(code, cdr.edge_code(code))
    ports = ["cki_p", "cki_n", "ckq_p", "ckq_n", *PI_LINES, "dck_p", "dck_n", "eck_p", "eck_n", "vbn", "vdd", "0"]
    clocking = "xclocking " + " ".join(ports) + " clocking"
    deser = "xdeser sp sn dck_p dck_n eck_p eck_n " + " ".join(OUTPUTS) + " vdd 0 deser"
    body = ("* clocking in the lane's load\n" + library({"clocking", "deser"}) + inverter(folder)
            + clocks_deck(stop, 0.0, smooth=True) + clock_load_start([clocking, deser], vdd)
            + bias_deck() + f"vdd vdd 0 {vdd}\n" + drivers(lines, vdd)
            + "xbias ibias vbn vcm_in vdd 0 bias\n"
            + f"vsp sp_source 0 dc {SLICER_INPUT['sp']}\nvsn sn_source 0 dc {SLICER_INPUT['sn']}\n"
            + "rsp sp_source sp 300\nrsn sn_source sn 300\n"
            + clocking + "\n" + deser + "\n"
            + loads(OUTPUTS) + wires(["vbn", "vcm_in", "sp", "sn", "dck_p", "dck_n", "eck_p", "eck_n"]))
    names = ["dck_p", "dck_n", "eck_p", "eck_n"]
    transient(lambda tran: body + ".control\n" + tran + "wrdata clocks.txt " + " ".join(f"v({name})" for name in names)
              + "\n.endc\n.end\n", stop, folder, "clocks", LANE_STEPS)
    interpolator.check_start((folder / "clocks.log").read_text(errors="replace"))
    time, columns = ngspice.wrdata(folder / "clocks.txt", len(names))
    expected = {"dck_p": phases["data_rise"][code], "dck_n": phases["data_fall"][code],
                "eck_p": phases["edge_rise"][cdr.edge_code(code)], "eck_n": phases["edge_fall"][cdr.edge_code(code)]}
    offsets = {}
    for index, name in enumerate(names):
        edges = measure.rising_edges(time, columns[:, index], vdd / 2)
        edges = edges[edges > 5 * PERIOD]
        if edges.size < 3:
            raise BenchError(f"{name}: too few edges in the clock load run")
        measured = np.angle(np.mean(np.exp(2j * np.pi * edges / PERIOD))) / (2 * np.pi) * PERIOD
        offsets[name] = (measured - expected[name] + PERIOD / 2) % PERIOD - PERIOD / 2
    edges = measure.rising_edges(time, columns[:, 0], vdd / 2)
    lead = 30e-12
    window = (time >= edges[-2] - lead) & (time < edges[-2] - lead + PERIOD)
    return offsets, (time[window] - edges[-2] + lead, columns[window, 0])


def slicer_aperture(vdd, clock, common_mode, amplitude=0.12):
    """Delay from the rising clock crossing to the instant a slicer samples its input.

    A slicer clocked by the lane's recorded dck_p sees, in each period, its input step from
    -amplitude to +amplitude at a later offset from the clock crossing; the aperture is the
    offset where its decision stops seeing the step."""
    folder = ngspice.workdir("slicer_aperture")
    wave_time, wave = clock
    crossing = measure.rising_edges(wave_time, wave, vdd / 2)
    if crossing.size != 1:
        raise BenchError("the recorded clock period holds no single rising crossing")
    offsets = np.arange(-15e-12, 30.5e-12, 1e-12)
    start = 2 * PERIOD
    clock_points = [(0.0, float(wave[0]))]
    input_points = [(0.0, -amplitude)]
    for index, offset in enumerate(offsets):
        base = start + index * PERIOD - crossing[0]
        clock_points += [(base + t, float(v)) for t, v in zip(wave_time, wave) if base + t > clock_points[-1][0]]
        step = base + crossing[0] + offset
        input_points += [(step, -amplitude), (step + 5e-12, amplitude),
                         (base + crossing[0] + 45e-12, amplitude), (base + crossing[0] + 50e-12, -amplitude)]
    stop = start + offsets.size * PERIOD
    body = ("* slicer aperture against the lane's clock edge\n" + ngspice.header() + ngspice.cells()
            + f"vdd vdd 0 {vdd}\n" + pwl("vclk", "clk", "0", clock_points)
            + pwl("vinp", "inp", "0", [(t, common_mode + v / 2) for t, v in input_points])
            + pwl("vinn", "inn", "0", [(t, common_mode - v / 2) for t, v in input_points])
            + "xslicer inp inn clk outp outn vdd 0 slicer\n")
    transient(lambda tran: body + ".control\n" + tran + "wrdata slicer.txt v(outp) v(outn)\n.endc\n.end\n",
              stop, folder, "slicer")
    time, columns = ngspice.wrdata(folder / "slicer.txt", 2)
    read = start + np.arange(offsets.size) * PERIOD + PERIOD - 10e-12
    decisions = np.sign(np.interp(read, time, columns[:, 0] - columns[:, 1])).astype(int)
    return measure.decision_flip(offsets, decisions)


def shifted(phases, offsets):
    keys = {"data_rise": "dck_p", "data_fall": "dck_n", "edge_rise": "eck_p", "edge_fall": "eck_n"}
    return {key: np.mod(phases[key] + offsets[name], PERIOD) for key, name in keys.items()}


def measure_blocks(corner, vdd):
    """Everything the model takes from the corner: pulses at y and s, tap weights, and the
    sampling instant of every slicer at every interpolator code in the lane's own load."""
    section = section_codes(corner)

    # the pulses, the tap weights, the clock chain and the comparator lags run side by side
    def clock_chain():
        phases = sampling_phases(interpolator.sweep())
        return (phases, *clock_offsets(phases, vdd))

    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        started = {"pulses": pool.submit(measure_pulses, section, vdd), "weights": pool.submit(measure_weights),
                   "clocks": pool.submit(clock_chain), "lags": pool.submit(margin.comparator_lags, vdd)}
        done = {name: future.result() for name, future in started.items()}
    pulses, facts = done["pulses"]
    weights, lags = done["weights"], done["lags"]
    phases, offsets, clock_wave = done["clocks"]
    if facts["splice_error"] > SPLICE_TOLERANCE:
        raise BenchError(f"transient and AC pulses differ by {100 * facts['splice_error']:.1f}% of the peak "
                         f"around {facts['splice_ui']:.0f} UI")
    aperture = slicer_aperture(vdd, clock_wave, facts["s_common"])
    phases = shifted(phases, {name: offset + aperture for name, offset in offsets.items()})
    return {"trims": section["trim"], "gains": section["gain"], "pulses": pulses, "weights": weights, "phases": phases, "facts": facts,
            "offsets": offsets, "aperture": aperture, "lags": lags}


# model

def sampling_instants(phases, code, first_period, periods):
    """Deck times of the samples in time order, data first, as (data, edge) pairs."""
    edge = cdr.edge_code(code)
    streams = [(phases["data_rise"][code], 0), (phases["edge_rise"][edge], 1),
               (phases["data_fall"][code], 0), (phases["edge_fall"][edge], 1)]
    base = PERIOD * np.arange(first_period, first_period + periods)
    times = np.concatenate([phase + base for phase, _ in streams])
    kinds = np.concatenate([np.full(periods, kind) for _, kind in streams])
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    start = int(kinds[0])
    pairs = (times.size - start) // 2
    times = times[start:start + 2 * pairs].reshape(pairs, 2)
    kinds = kinds[start:start + 2 * pairs].reshape(pairs, 2)
    if np.any(kinds[:, 0] != 0) or np.any(kinds[:, 1] != 1):
        raise BenchError(f"interpolator code {code}: data and edge samples do not alternate")
    return times[:, 0], times[:, 1]


def vote_at(pulses, weights, codes, phases, bits, first_period):
    """Mean Alexander vote of the slicers on the search traffic, per data code."""
    traffic = prbs.symbols(bits)
    periods = int((LAUNCH + bits.size * UI) // PERIOD) - first_period - 1

    def vote(code):
        data_times, edge_times = sampling_instants(phases, code, first_period, periods)
        data = combine(contributions(pulses, traffic, data_times - LAUNCH), weights, codes)
        edges = combine(contributions(pulses, traffic, edge_times - LAUNCH), weights, codes)
        early_minus_late, transitions = cdr.alexander(data, edges)
        if transitions == 0:
            raise BenchError("no transitions in the search traffic")
        return early_minus_late / transitions

    return vote


def logic_codes(result, blocks):
    """The taps a run of the logic ended on and an interpolator code from its mean phase, for the lane deck.

    The code is not the one the logic ended on, because the loop dithers by about three steps and
    one step moves a noiseless vote balance by tens of points. The loop applies the top six bits
    of its phase accumulator, so the code it applied on average lies half a step below the
    accumulator's mean. Of the two codes either side of that average, the deck takes the one whose
    noiseless edge votes on the model lie nearer balance, because the model lane's noise and
    offset move the loop's balance away from that of a noiseless lane."""
    if not result["passed"] or result["lock_us"] is None:
        raise BenchError(f"the logic did not lock at 0 ppm on the model: {result['reason']}")
    if result["mean_phase"] is None:
        raise BenchError(f"the CDR's phase has no mean over the last {result['phase_words']} words at 0 ppm")
    applied = (result["mean_phase"] / logic.PHASE_STEP - 0.5) % cdr.STEPS
    below = int(np.floor(applied)) % cdr.STEPS
    votes = {}
    for code in (below, (below + 1) % cdr.STEPS):
        codes = {"taps": list(result["taps"]), "data_code": code, "edge_code": cdr.edge_code(code)}
        votes[code] = model_vote(blocks["pulses"]["s"], blocks["weights"], blocks["phases"], codes)
    code = min(votes, key=lambda candidate: abs(votes[candidate]))
    return {"taps": list(result["taps"]), "data_code": code, "edge_code": cdr.edge_code(code),
            "applied_code": applied, "votes": votes}


def model_vote(pulses, weights, phases, chosen):
    """The model's mean edge vote at the chosen codes, on PRBS31."""
    first_period = int(np.ceil((pulses.length + LAUNCH) / PERIOD)) + 1
    bits = prbs.prbs31(SEARCH_WORDS * 32 + int(first_period * 2) + PULSE_UI)
    return vote_at(pulses, weights, chosen["taps"], phases, bits, first_period)(chosen["data_code"])


def model_edge_timing(pulses, weights, phases, chosen, bits):
    """The model's noiseless decisions on the lane's bits at the chosen codes: the edge vote balance
    over the checked bits, and each checked transition's zero crossing of s less its edge instant."""
    duration = (bits.size + 2) * UI + pulses.length
    offsets, wave = waveform(pulses, weights, chosen["taps"], prbs.symbols(bits), duration)
    time = LAUNCH + offsets
    # samples run on past the last launch by the path's latency, so the checked bits stay in range
    periods = int((LAUNCH + (bits.size + LATE_UI) * UI) // PERIOD)
    data_times, edge_times = sampling_instants(phases, chosen["data_code"], 1, periods)
    data = (np.interp(data_times, time, wave) > 0).astype(int)
    edges = (np.interp(edge_times, time, wave) > 0).astype(int)
    aligned = measure.align(data, bits, SETTLE_BITS, CHECKED_BITS)
    start = SETTLE_BITS - aligned["offset"]
    window = slice(start, start + CHECKED_BITS)
    votes = measure.votes(data[window], edges[window])
    checked, instants = data[window], edge_times[window]
    change = np.nonzero(checked[:-1] != checked[1:])[0]
    directions = np.where(checked[change + 1] == 1, 1, -1)
    errors = measure.phase_errors(time, wave, instants[change], directions, UI / 2)
    return {"errors": aligned["errors"], "balance": votes["balance"], "phase_errors": errors,
            "crossings": instants[change] + errors, "directions": directions}


# lane deck

def lane_bits():
    return prbs.prbs7(SETTLE_BITS + CHECKED_BITS + SPARE_BITS)


LANE_BLOCKS = {"channel", "inbuf", "delay_line", "combiner", "gain", "clocking", "deser", "comparators", "rx_lane"}
LANE_SAVED = ["v(xlane.yp)", "v(xlane.yn)", "v(xlane.sp)", "v(xlane.sn)", *[f"v({name})" for name in OUTPUTS],
              "i(vlane)", "v(xlane.strobe)", *[f"v({name})" for name in CMA_OUTPUTS],
              *[f"v(xlane.x{tap}{side})" for tap in range(TAPS) for side in "pn"],
              *[f"v(xlane.xcomparators.i{tap}{side})" for tap in range(TAPS) for side in "pn"],
              "v(xlane.eck_p)", "v(xlane.eck_n)", "v(xlane.xcomparators.chop)",
              "v(xlane.xcomparators.refp)", "v(xlane.xcomparators.refn)"]
LANE_COLUMNS = ["yp", "yn", "sp", "sn", *OUTPUTS, "current", "strobe", *CMA_OUTPUTS,
                *[f"x{tap}{side}" for tap in range(TAPS) for side in "pn"],
                *[f"i{tap}{side}" for tap in range(TAPS) for side in "pn"], "eck_p", "eck_n", "chop", "refp", "refn"]


def lane_deck(chosen, section, vdd, bits, stop, folder):
    """The whole lane with its bench, up to the analysis."""
    lines = {**tap_lines(chosen["taps"]), **section_lines(section),
             **interpolator_lines(chosen["data_code"], chosen["edge_code"]),
             **{line: (logic.RESET_MODULUS >> bit) & 1 for bit, line in enumerate(MOD_LINES)}}
    # ngspice reads a node of an instance line past its hundredth as a parameter when it bears a
    # parameter's name, so the lane's supply must not be called vdd there
    ports = ["padp", "padn", "ibias", "cki_p", "cki_n", "ckq_p", "ckq_n", *TAP_LINES, *SECTION_LINES, *PI_LINES,
             *MOD_LINES, *OUTPUTS, *CMA_OUTPUTS, "vdd_lane", "0"]
    # the divider that times the comparator samples hangs on c and cb, and without a level on them
    # ngspice finds no operating point
    return ("* receive lane, PRBS7 through pads and channel\n"
            + library(LANE_BLOCKS) + inverter(folder)
            + transmitter_deck(prbs.symbols(bits), LAUNCH, smooth=True) + clocks_deck(stop, JITTER, smooth=True)
            + clock_hold("xlane.", vdd) + f".ic v(xlane.c)={vdd} v(xlane.cb)=0\n" + bias_deck()
            + f"vlane vdd_lane 0 {vdd}\n" + drivers(lines, vdd) + loads(OUTPUTS + CMA_OUTPUTS)
            + "xlane " + " ".join(ports) + " rx_lane\n")


def run_lane(chosen, section, vdd, latency):
    bits = lane_bits()
    stop = LAUNCH + (SETTLE_BITS + CHECKED_BITS) * UI + latency + 28 * UI
    folder = ngspice.workdir("lane")
    body = lane_deck(chosen, section, vdd, bits, stop, folder)
    transient(lambda tran: body + KLU + ".control\nsave " + " ".join(LANE_SAVED) + "\n" + tran
              + "wrdata lane.txt " + " ".join(LANE_SAVED) + "\n.endc\n.end\n", stop, folder, "lane",
              lane_steps(ngspice.corner()))
    time, columns = ngspice.wrdata(folder / "lane.txt", len(LANE_SAVED))
    if time[-1] < stop * 0.999:
        raise BenchError(f"the lane transient stopped at {time[-1]:.3e} s")
    return bits, time, columns


def evaluate_lane(bits, time, columns, vdd, aperture=0.0):
    """Bit errors, edge votes, energy, and the comparator samples against s and the taps.

    The comparator check reads s at each strobe plus the slicer aperture, and each tap earlier by
    its isolation stage's latency, which is the lag that best lines the isolated tap, its swap
    undone, up with the tap over the run, leaving out the settling after each swap."""
    if columns.ndim != 2 or columns.shape[1] != len(LANE_COLUMNS):
        raise BenchError(f"the lane run gave {columns.shape[-1]} vectors where {len(LANE_COLUMNS)} were saved")
    named = dict(zip(LANE_COLUMNS, columns.T))
    words = np.column_stack([named[f"d{index}"] for index in range(8)])
    edges = np.column_stack([named[f"e{index}"] for index in range(8)])
    data, captured = measure.serialise(time, named["clk2g"], words, vdd / 2)
    edge_bits, _ = measure.serialise(time, named["clk2g"], edges, vdd / 2)
    result = measure.align(data, bits, SETTLE_BITS, CHECKED_BITS)
    start = SETTLE_BITS - result["offset"]
    window = slice(start, start + CHECKED_BITS)
    votes = measure.votes(data[window], edge_bits[window])
    keep = np.append(np.diff(time) > 0, True)
    votes["timing"] = edge_timing(time[keep], (named["sp"] - named["sn"])[keep], named["eck_p"][keep],
                                  named["eck_n"][keep], data[window], edge_bits[window], captured[window], vdd)
    energy = measure.energy_per_bit(time, named["current"], vdd, captured[window][0] - 8 * UI,
                                    captured[window][-1], BIT_RATE)

    instants, samples = comparators.read_samples(
        time[keep], named["clk2g"][keep], named["cma_valid"][keep],
        np.column_stack([named[name][keep] for name in comparators.CMA_NAMES]), named["strobe"][keep], vdd / 2)
    tap_waves = np.column_stack([named[f"x{tap}p"][keep] - named[f"x{tap}n"][keep] for tap in range(TAPS)])
    latencies = []
    for tap in range(TAPS):
        isolated, valid = comparators.unchopped(time[keep], named[f"i{tap}p"][keep] - named[f"i{tap}n"][keep],
                                                named["chop"][keep], vdd / 2, comparators.CHOP_BLANK)
        latencies.append(comparators.lag(time[keep], tap_waves[:, tap], isolated, 0.0, 60e-12, valid=valid))
    level = comparators.modulus_level(logic.RESET_MODULUS)
    decisions = comparators.sample_decisions(instants, samples, time[keep], (named["sp"] - named["sn"])[keep],
                                             tap_waves, level, float(np.mean(latencies)), aperture)
    count, near, wrong = comparators.tally(decisions, samples)
    kick = comparators.level_kick(time[keep], (named["refp"] - named["refn"])[keep], instants)
    return result, votes, energy, {"counts": (count, near, len(wrong)), "latencies": latencies, "kick": kick,
                                   "wrong": wrong}


def edge_timing(time, wave, eck_p, eck_n, data, edges, captured, vdd):
    """The edge slicers' decision delay after eck's crossings, read from the checked bits, and
    each checked transition's zero crossing of s less its decision instant.

    An edge bit is taken at a rising crossing of eck_p or eck_n, in time order, and a bit sits on
    one of the crossings up to EDGE_SEARCH_UI before the clk2g edge that captured it."""
    if np.shape(data) != np.shape(edges) or np.shape(captured) != np.shape(edges):
        raise BenchError("edge timing: the data, edge bits and capture times must be equal rows")
    rising = {"eck_p": measure.rising_edges(time, eck_p, vdd / 2), "eck_n": measure.rising_edges(time, eck_n, vdd / 2)}
    clocks = np.sort(np.concatenate(list(rising.values())))
    before = np.searchsorted(clocks, captured) - 1 - np.arange(captured.size)
    latest = int(before.min())
    found = measure.decision_delay(time, wave, clocks, edges, range(latest - EDGE_SEARCH_UI, latest + 1),
                                   DELAYS)
    change = np.nonzero(data[:-1] != data[1:])[0]
    instants = clocks[found["shift"] + change] + found["delay"]
    errors = measure.phase_errors(time, wave, instants, np.where(data[change + 1] == 1, 1, -1), UI / 2)
    first, last = clocks[found["shift"]], clocks[found["shift"] + edges.size - 1]
    used = {name: times[(times >= first) & (times <= last)] for name, times in rising.items()}
    decisions = clocks[found["shift"] + np.arange(edges.size)] + found["delay"]
    return {**found, "errors": errors, "clocks": used, "decisions": decisions, "data": data}


def neighbour_balances(time, wave, timing, phases, chosen, span=2):
    """The edge vote balance that the sign of s gives with every edge decision moved as the model's
    phase table moves the edge clock at each code near the chosen one."""
    keep = np.append(np.diff(time) > 0, True)
    time, wave = time[keep], wave[keep]
    here = phases["edge_rise"][chosen["edge_code"]]
    balances = {}
    for other in range(chosen["data_code"] - span, chosen["data_code"] + span + 1):
        code = other % cdr.STEPS
        moved = measure.phase_offset([phases["edge_rise"][cdr.edge_code(code)]], here, PERIOD)
        edges = (np.interp(timing["decisions"] + moved, time, wave) > 0).astype(int)
        balances[code] = measure.votes(timing["data"], edges)["balance"]
    return balances


def plot_eye(path, time, wave, start, delay, count, title, source="python3 benches/lane.py lane --plot"):
    """Folded eye at y, two UI wide and centred on the middle of its open span."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    phase = np.linspace(-1.0, 1.0, 201)
    for index in range(count):
        centre = start + index * UI + delay
        # plain lines of one colour keep the file small
        axes.plot(phase, 1000 * np.interp(centre + phase * UI, time, wave), color="tab:blue", linewidth=0.5,
                  antialiased=False)
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("y (mV differential)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    if pathlib.Path(path).stat().st_size > PLOT_LIMIT:
        pathlib.Path(path).unlink()
        raise BenchError(f"the eye plot came out larger than {PLOT_LIMIT} bytes")


def die_run(corner):
    """Whether the model bench runs the comparator-offset dies: at the corner whose eye is least,
    and at the nominal wire load only."""
    wire = os.environ.get("SIGNOFF_WIRE_C")
    return corner in DIE_CORNERS and (wire is None or float(wire) <= NOMINAL_WIRE_C * 1.01)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("model", "lane"))
    parser.add_argument("--plot", action="store_true",
                        help="also write the eye plot (lane) or the bathtub and training plots (model)")
    arguments = parser.parse_args()
    from benches import store

    if arguments.mode == "lane":
        ngspice.NICE = 0
    started = clock.time()
    corner = ngspice.corner()
    vdd = supply()
    # the model's noise, offset, power-up and clock runs go on beside the block measurements
    with concurrent.futures.ProcessPoolExecutor(max_workers=BUDGET_WORKERS) as pool:
        started_budget = margin.start_budget(section_codes(corner), vdd, pool) if arguments.mode == "model" else None
        blocks = store.blocks(lambda: measure_blocks(corner, vdd))
        budget = None if started_budget is None else margin.collect_budget(started_budget)
    section = {"trim": blocks["trims"], "gain": blocks["gains"]}
    pulses, weights, phases = blocks["pulses"], blocks["weights"], blocks["phases"]
    facts, offsets, aperture = blocks["facts"], blocks["offsets"], blocks["aperture"]
    note(f"blocks ready in {clock.time() - started:.0f} s")

    cases = [logic.zero_ppm_case()]
    if os.environ.get("LANE_DIE_SEED"):
        from tools import mismatch
        die = mismatch.comparator_offsets(vdd, section, logic.tap_gains(blocks))
        mismatch.report(die)
        cases[0].comparators = die["model"]
    if arguments.mode == "model":
        note(f"noise, offsets, power-up and clock path measured by {clock.time() - started:.0f} s")
        cases = logic.ppm_cases()
        if die_run(corner):
            cases += logic.die_cases(blocks)
        for case in cases:
            case.stimulus.update(budget["stimulus"])
    everything = {result["name"]: result for result in logic.run_cases(blocks, cases, ngspice.workdir("logic"))}
    # the ppm cases set the lock time; the comparator-offset dies join the margin unless listed
    results = {name: result for name, result in everything.items() if not name.startswith("die_")}
    dies = {name: result for name, result in everything.items() if name.startswith("die_")}
    note(f"logic run on the model in {clock.time() - started:.0f} s")
    for name, result in results.items():
        note(f"{name}: {result['assumptions'][0]}; expected {result['expected']}, ended {result['actual']}: "
             f"{result['reason']}")
    note("model: the cases' lock times run from reset release with the bias, offset loops and trims already settled")
    if budget is not None:
        note(f"model: lock_us adds the power-up of the data path's loops, {1e6 * budget['powerup']['settling']:.3f} us "
             f"with {budget['powerup']['last']} last, to the worst case's lock time")
    for line in next(iter(results.values()))["assumptions"][1:]:
        note(f"model: {line}")
    chosen = logic_codes(results[logic.zero_ppm_case().name], blocks)
    vote = model_vote(pulses["s"], weights, phases, chosen)
    bits = lane_bits()
    latency = pulses["y"].step * int(np.argmax(np.abs(pulses["y"].taps[0])))
    earliest = max(latency - 8 * UI, 0.0)
    latest = latency + 8 * UI
    (model_result, _) = model_eye(pulses["y"], weights, chosen["taps"], bits, SETTLE_BITS, CHECKED_BITS,
                                  earliest, latest)
    note(f"model run in {clock.time() - started:.0f} s")

    for tap, code in enumerate(chosen["taps"]):
        print(f"tap{tap}_code = {code}")
    print(f"data_code = {chosen['data_code']}")
    print(f"edge_code = {chosen['edge_code']}")
    print(f"model_vote_balance_pct = {100 * vote:.2f}")
    print(f"mean_applied_code = {chosen['applied_code']:.3f}")
    note("model's noiseless edge votes on PRBS31 either side of the mean applied code: "
         + ", ".join(f"code {code} {100 * value:+.1f}%" for code, value in chosen["votes"].items()))
    print(f"latency_words = {next(iter(results.values()))['latency']}")
    for name, result in results.items():
        if result["lock_us"] is not None:
            print(f"{name}_lock_us = {result['lock_us']:.2f}")
    if arguments.mode == "model":
        largest, held = logic.code_sum_figures(list(everything.values()))
        print(f"code_sum_max = {largest}")
        print(f"code_sum_held = {held}")
        locks = [result["lock_us"] for result in results.values()]
        if all(result["passed"] for result in results.values()):
            print(f"lock_us = {max(locks) + 1e6 * budget['powerup']['settling']:.2f}")
        else:
            note("model: lock_us is not printed, because a ppm case did not lock as expected")
    for name, offset in offsets.items():
        print(f"{name}_load_offset_ps = {1e12 * offset:.2f}")
    print(f"slicer_aperture_ps = {1e12 * aperture:.2f}")
    print(f"sign_lag_ps = {1e12 * blocks['lags']['sign_lag']:.2f}")
    print(f"pulse_splice_error_pct = {100 * facts['splice_error']:.2f}")
    print(f"model_eye_height_mv = {1000 * model_result['height']:.2f}")
    print(f"model_eye_width_ui = {model_result['width']:.4f}")
    if arguments.mode == "model":
        # the model sums each tap's pulse taken alone, so check that sum on the combiner at the codes found
        superposition = ffe.superposition(tuple(chosen["taps"]), ngspice.workdir("superposition"))
        print(f"superposition_pct = {superposition:.2f}")
        if dies:
            least_eye = logic.die_report(blocks, list(dies.values()), corner)
            listed = {name for name, result in dies.items()
                      if not result["passed"] and logic.listed_miss(name, corner)}
            for name in sorted(listed):
                note(f"{name}: a listed miss, {logic.listed_miss(name, corner)}; left out of the timing margin")
            print(f"die_failures = {sum(not result['passed'] for result in dies.values()) - len(listed)}")
            print(f"die_listed_failures = {len(listed)}")
            if least_eye is not None:
                print(f"die_eye_min_mv = {1e3 * least_eye:.2f}")
            results.update({name: result for name, result in dies.items() if name not in listed})
        plots = {"corner": corner, "bathtub": BATHTUB_PLOT, "training": TRAINING_PLOT} if arguments.plot else None
        margin.report(blocks, results, budget, vdd, ngspice.workdir("margin"), plots,
                      f"python3 benches/lane.py model --plot, model at {corner}")
        note(f"model bench done in {clock.time() - started:.0f} s")
        return 0

    bits, time, columns = run_lane(chosen, section, vdd, latency)
    result, votes, energy, sampled = evaluate_lane(bits, time, columns, vdd, aperture)
    wave = columns[:, 0] - columns[:, 1]
    checked = bits[SETTLE_BITS:SETTLE_BITS + CHECKED_BITS]
    lane = measure.eye(time, wave, LAUNCH + SETTLE_BITS * UI, UI, checked, earliest, latest)
    if lane["height"] <= 0:
        raise BenchError("the eye at y is closed, so the model agreement cannot be measured")
    print(f"bits = {result['bits']}")
    print(f"errors = {result['errors']}")
    print(f"eye_height_mv = {1000 * lane['height']:.2f}")
    print(f"eye_width_ui = {lane['width']:.4f}")
    print(f"energy_pj_bit = {1e12 * energy:.4f}")
    print(f"eye_height_error_pct = {100 * abs(model_result['height'] - lane['height']) / lane['height']:.2f}")
    print(f"vote_balance_pct = {100 * votes['balance']:.2f}")
    timing, model_timing = votes["timing"], model_edge_timing(pulses["s"], weights, phases, chosen, bits)
    print(f"model_bits_vote_balance_pct = {100 * model_timing['balance']:.2f}")
    edge_error, model_edge_error = np.median(timing["errors"]), np.median(model_timing["phase_errors"])
    print(f"edge_phase_error_ps = {1e12 * edge_error:.2f}")
    print(f"model_edge_phase_error_ps = {1e12 * model_edge_error:.2f}")
    print(f"edge_phase_difference_ps = {1e12 * (edge_error - model_edge_error):.2f}")
    print(f"edge_decision_delay_ps = {1e12 * timing['delay']:.2f}")
    later = measure.phase_errors(time, columns[:, 2] - columns[:, 3], model_timing["crossings"],
                                 model_timing["directions"], UI / 2)
    print(f"s_crossing_offset_ps = {1e12 * np.median(later):.2f}")
    for name, key in (("eck_p", "edge_rise"), ("eck_n", "edge_fall")):
        expected = phases[key][chosen["edge_code"]] - aperture
        print(f"{name}_table_error_ps = {1e12 * measure.phase_offset(timing['clocks'][name], expected, PERIOD):.2f}")
    note("edge votes that the lane's own s gives at the neighbouring codes, moved by the model's phase steps: "
         + ", ".join(f"code {code} {100 * balance:+.1f}%" for code, balance in
                     neighbour_balances(time, columns[:, 2] - columns[:, 3], timing, phases, chosen).items()))
    note(f"edge timing: the sign of s gives {100 * timing['agreement']:.1f}% of the checked edge bits "
         f"({100 * timing['runner_up']:.1f}% a crossing away), decisions pinned within {1e12 * timing['spread']:.2f} ps, "
         f"{timing['errors'].size} transitions in the lane and {model_timing['phase_errors'].size} in the model, "
         f"{model_timing['errors']} model bit errors on the lane's bits")
    note("isolation latencies " + ", ".join(f"{1e12 * value:.1f}" for value in sampled["latencies"]) + " ps")
    at, least = sampled["kick"]
    note(f"DAC level at the comparator strobes {1000 * at.min():.1f} to {1000 * at.max():.1f} mV, least within "
         f"20 ps after them {1000 * least.min():.1f} to {1000 * least.max():.1f} mV")
    for strobe, name, level, bit in sampled["wrong"]:
        told = f"repeats the previous {bit}" if level is None else f"decided {bit} with {1000 * level:+.1f} mV at its input"
        note(f"comparator sample wrong: {name} at the strobe at {1e9 * strobe:.4f} ns {told}")
    samples, near, mismatches = sampled["counts"]
    print(f"cma_samples = {samples}")
    print(f"cma_near_threshold = {near}")
    print(f"cma_mismatches = {mismatches}")
    if arguments.plot:
        source = "transistor schematics" + (f", {', '.join(STAND_INS)} behavioural" if STAND_INS else "")
        plot_eye(PLOT, time, wave, LAUNCH + SETTLE_BITS * UI, lane["centre"], CHECKED_BITS,
                 f"y at {corner}, {CHECKED_BITS} PRBS7 bits, {source}")
    note(f"lane bench done in {clock.time() - started:.0f} s")
    if STAND_INS:
        raise BenchError("behavioural stand-ins in the lane deck: " + ", ".join(STAND_INS))
    return 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report((sys.argv[1:2] or ["lane"])[0])
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, measure.MeasureError, ValueError, RuntimeError) as error:
        note(f"lane bench failed: {error}")
        sys.exit(1)

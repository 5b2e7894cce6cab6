#!/usr/bin/env python3
import itertools
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ffe, lane, ngspice  # noqa: E402
from benches import pi  # noqa: E402
from benches.pi import MeasurementError  # noqa: E402
from model import picode  # noqa: E402

PERIOD = pi.PERIOD
CODES = picode.CODES
STEP = pi.STEP
UNITS = picode.UNITS
SKEWS = (0.0, 10e-12, 20e-12, 30e-12)
UPPER_CODES = (16, 32, 48, 0)
START_CODE = 15
PERIODS_PER_STEP = 2
PRE_ROLL = pi.PRE_ROLL
SETTLED_PERIODS = 4
# a 4 ps limit read the narrowest pulse 0.15 ps wider than 3 ps at ff, for about a fifth less CPU
STEP_LIMITS = (4e-12, 3e-12, 1e-12)
LINE_NAMES = [f"therm{unit}" for unit in range(UNITS)] + [f"quad{bit}" for bit in range(4)]
CLOCKS = ("dck_p", "dck_n", "eck_p", "eck_n")
WIRED = ["vbn", "vcm_in", "sp", "sn", *CLOCKS]
DATA_CLOCKS = ("dck_p", "dck_n")
CONVERTER = ("xclocking.xstrobed.dclk_p", "xclocking.xstrobed.dclk_n")
DIVIDED = "a"
LOAD_PORTS = ["sp", "sn", *DATA_CLOCKS, "a", "vdd", "vss"]

# div2 sweep: pulse widths at the clock gates' inputs, widest first
SWEEP_WIDTHS = tuple(width * 1e-12 for width in (40, 35, 32, 30, 29, 28, 27, 26, 25, 22, 20, 15))
SWEEP_EDGE = 12e-12
SWEEP_START = 4 * PERIOD
SWEEP_PRE_ROLL = 8
NORMAL, NARROW_HIGH, NARROW_LOW = "normal", "high", "low"


# control words as the cell decodes them

def word(code):
    therm, quad = picode.lines(code)
    return tuple(therm + quad)


def slot_phase(lines):
    """Phase in code steps of the phasor that a 20-line control word sets up.

    The pi cell steers each unit to slot b when its thermometer line is high, takes -i in slot a
    while quad1 or quad2 is high and -q in slot b while quad2 or quad3 is high, so quad0 never
    reaches the slots and a word with no quadrant line set reads as quadrant 0."""
    if len(lines) != UNITS + 4 or any(bit not in (0, 1) for bit in lines):
        raise ValueError(f"not a control word: {lines!r}")
    quad = lines[UNITS:]
    ones = sum(lines[:UNITS])
    sign_a = -1 if quad[1] or quad[2] else 1
    sign_b = -1 if quad[2] or quad[3] else 1
    return math.atan2(sign_b * ones, sign_a * (UNITS - ones)) / (2 * math.pi) * CODES % CODES


def circular_distance(first, second):
    return abs((first - second + CODES / 2) % CODES - CODES / 2)


def worst_split(before, after):
    """The lines of a one-code step that arrive early, so that the word held in between lies
    farthest in phase from both codes; None when one line changes.

    Among equal splits the one with fewer early lines, then the lower line numbers, is taken."""
    old, new = word(before), word(after)
    changed = [line for line in range(len(old)) if old[line] != new[line]]
    if len(changed) < 2:
        return None
    start, stop = slot_phase(old), slot_phase(new)
    best, farthest = None, -1.0
    for size in range(1, len(changed)):
        for early in itertools.combinations(changed, size):
            held = [new[line] if line in early else old[line] for line in range(len(old))]
            phase = slot_phase(held)
            departure = min(circular_distance(phase, start), circular_distance(phase, stop))
            if departure > farthest + 1e-9:
                best, farthest = early, departure
    return best


# schedule

@dataclass
class Step:
    crossing: float
    before: int
    after: int
    skew: float

    @property
    def change(self):
        return self.crossing + pi.CHANGE_AFTER


def path():
    """(code, skew) of every step from START_CODE: each boundary up and down at every skew, then
    one code at a time to the next boundary."""
    steps = []
    for index, upper in enumerate(UPPER_CODES):
        lower = (upper - 1) % CODES
        for skew in SKEWS:
            steps += [(upper, skew), (lower, skew)]
        if index < len(UPPER_CODES) - 1:
            following = (UPPER_CODES[index + 1] - 1) % CODES
            code = lower
            while code != following:
                code = (code + 1) % CODES
                steps.append((code, 0.0))
    return steps


def schedule(latency, steps=None):
    """Steps placed a quarter period after the data interpolator's upward crossing at the code
    before, as the pi bench places them; returns the steps and the crossing after the last."""
    code = START_CODE
    crossing = pi.START + latency + code * STEP + PRE_ROLL * PERIOD
    plan = []
    for after, skew in (path() if steps is None else steps):
        delta = (after - code + CODES // 2) % CODES - CODES // 2
        if abs(delta) != 1:
            raise ValueError(f"step from {code} to {after} is not one code")
        plan.append(Step(crossing, code, after, skew))
        crossing += PERIODS_PER_STEP * PERIOD + delta * STEP
        code = after
    return plan, crossing


def line_points(changes, start_code, vdd):
    """PWL points of the 20 lines of one interpolator, the early group of a skewed step half the
    skew ahead of the step's time and the late group half the skew behind it."""
    levels = word(start_code)
    points = [[(0.0, levels[line] * vdd)] for line in range(len(levels))]
    for time, before, after, skew in changes:
        old, new = word(before), word(after)
        early = worst_split(before, after) or ()
        for line in range(len(old)):
            if old[line] == new[line]:
                continue
            at = time - skew / 2 if line in early else time + skew / 2
            points[line] += [(at - pi.LINE_EDGE / 2, old[line] * vdd), (at + pi.LINE_EDGE / 2, new[line] * vdd)]
    return points


def code_sources(prefix, changes, start_code, vdd):
    lines = []
    for name, points in zip(LINE_NAMES, line_points(changes, start_code, vdd)):
        pwl = " ".join(f"{time * 1e12:.4f}p {level:.4f}" for time, level in points)
        lines.append(pi._wrap(f"v{prefix}_{name} {prefix}_{name}_source 0 pwl({pwl})"))
        lines.append(f"r{prefix}_{name} {prefix}_{name}_source {prefix}_{name} {pi.LINE_RESISTANCE}")
    return lines


# decks

def divider_load():
    """The deserialiser level cut down to the load of the clocks and the first divider.

    Every instance of deser_phases on dck_p, dck_n or an output of the div2 that dck_p clocks
    is kept as the level writes it, with the wires of the nets they reach (ab, c and cb carry
    theirs in the deser wrapper), and a ckgate on ab stands for the comparators' enable gate.
    The word latches and the edge slicers are left out, because none of them loads the data
    clocks or the first divider."""
    path = ROOT / "build" / "lane" / "deser.sp"
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing; run make netlist")
    try:
        library = ffe.subckts(path.read_text())
        _, elements = library["deser_phases"]
        _, outer = library["deser"]
    except (ffe.BenchError, KeyError) as error:
        raise ngspice.SimulationError(f"{path}: no deser or deser_phases ({error})") from error
    instances = [line for line in elements if line[:1] in "xX"]
    first = [line for line in instances if line.split()[-1] == "div2" and line.split()[1] == "dck_p"]
    if len(first) != 1:
        raise ngspice.SimulationError(f"{path}: {len(first)} dividers on dck_p where one was expected")
    outputs = first[0].split()[3:7]
    if "a" not in outputs:
        raise ngspice.SimulationError(f"{path}: the first divider has no output a")
    watched = set(DATA_CLOCKS) | set(outputs)
    kept = [line for line in instances if watched & set(line.split()[1:-1])]
    nets = {node for line in kept for node in line.split()[1:-1]}
    wires = [line for line in elements + outer if line.lower().startswith("cwire") and line.split()[1] in nets]
    lines = [".subckt divider_load " + " ".join(LOAD_PORTS), *kept, "xcomparator_enable ab vdd enable vdd vss ckgate",
             *wires, ".ends divider_load"]
    return "\n".join(lines) + "\n"


def load_line():
    return "xload " + " ".join(LOAD_PORTS[:-1]) + " 0 divider_load"


def clocking_line():
    ports = ["cki_p", "cki_n", "ckq_p", "ckq_n"]
    ports += [f"pid_{name}" for name in LINE_NAMES] + [f"pie_{name}" for name in LINE_NAMES]
    ports += [*CLOCKS, "vbn", "vdd", "0"]
    return "xclocking " + " ".join(ports) + " clocking"


def load_start(folder, lines, vdd, levels):
    """The load's subcircuit in the run folder, and the start of its latches and dividers."""
    path = pathlib.Path(folder) / "divider_load.sp"
    path.write_text(divider_load())
    circuits = lane.subcircuits(path)
    circuits.update(lane.subcircuits(ROOT / "build" / "lane" / "clocking.sp"))
    text = "".join(lane.latch_start(line, vdd, levels, circuits) for line in lines)
    return f".include {path}", text.rstrip()


def bias_lines(vdd):
    return [f"vsupply vdd 0 {vdd}", "ibias vdd ibias 50u", "rbias vdd ibias 1meg", "cbias vdd ibias 1p",
            "xbias ibias vbn vcm_in vdd 0 bias",
            f"vsp sp_source 0 dc {lane.SLICER_INPUT['sp']}", f"vsn sn_source 0 dc {lane.SLICER_INPUT['sn']}",
            "rsp sp_source sp 300", "rsn sn_source sn 300"]


def analysis(stop, limit, vectors):
    stop = (math.floor(stop * 1e12) + 0.3217) * 1e-12
    return [".save " + " ".join(vectors), f".tran 0.5p {stop * 1e12:.4f}p 0 {limit * 1e12:g}p",
            ".control", "run", "wrdata waves.dat " + " ".join(vectors), ".endc", ".end"]


def deck(plan, stop, vdd, limit, folder):
    rng = np.random.default_rng(pi.SEED)
    periods = int(stop / PERIOD) + 3
    in_rises, in_falls = pi.clock_edges(periods, 0.0, rng)
    q_rises, q_falls = pi.clock_edges(periods, PERIOD / 4, rng)
    data = [(step.change, step.before, step.after, step.skew) for step in plan]
    edge = [(step.change + PERIOD / 4, picode.edge_code(step.before), picode.edge_code(step.after), step.skew)
            for step in plan]
    # both converters start low, as pi.converter_start sets them below
    pairs = {f"xclocking.xstrobed.{converter}.cp": False for converter in ("xcmd", "xcme")}
    levels = {"0": False, "vdd": True, **lane.CLOCK_REST, **pairs, **lane.SLICER_INPUT}
    include, start = load_start(folder, [clocking_line(), load_line()], vdd, levels)
    lines = ["pi boundary steps", ngspice.header().rstrip(), ngspice.cells().rstrip(),
             ngspice.levels("clocking").rstrip(), include]
    lines += bias_lines(vdd)
    lines += pi.clock_source("cki", "cki_p", "cki_n", in_rises, in_falls)
    lines += pi.clock_source("ckq", "ckq_p", "ckq_n", q_rises, q_falls)
    lines += code_sources("pid", data, START_CODE, vdd)
    lines += code_sources("pie", edge, picode.edge_code(START_CODE), vdd)
    lines += [clocking_line(), load_line()]
    lines += [f"cwire_{name} {name} 0 {{wire_c}}" for name in WIRED]
    lines.append(pi.converter_start(vdd))
    lines.append(".ic " + " ".join(f"v({name})={vdd if high else 0.0:.4f}" for name, high in lane.CLOCK_REST.items()))
    lines.append(start)
    vectors = [f"v({net})" for net in (*CONVERTER, *DATA_CLOCKS, DIVIDED)]
    return "\n".join(lines + analysis(stop, limit, vectors)) + "\n"


def simulate(name, text_at, columns, stop):
    folder = ngspice.workdir(name)
    (folder / "waves.dat").unlink(missing_ok=True)
    log = ngspice.run_stepped(lambda limit: text_at(limit, folder), STEP_LIMITS, folder, name)
    pi.check_start(log)
    time, data = pi.read_waves(folder / "waves.dat", columns)
    if time[-1] < stop - 1e-12:
        raise ngspice.SimulationError(f"{folder}: transient ended at {time[-1] * 1e12:.1f} ps")
    return time, data


# waveform measurements

def transitions(time, values, level):
    """Times where a waveform crosses level either way, by linear interpolation, and whether each rises."""
    time, values = pi._checked(time, values)
    high = values >= level
    index = np.nonzero(high[1:] != high[:-1])[0]
    above = values - level
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), high[index + 1]


def pulses(time, values, level):
    """Start, width and level (True for high) of every whole pulse between two crossings."""
    times, rising = transitions(time, values, level)
    return times[:-1], np.diff(times), rising[:-1]


def _boundaries(boundaries):
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.ndim != 1 or boundaries.size < 2 or not np.all(np.isfinite(boundaries)):
        raise MeasurementError("windows need at least two finite boundaries")
    if np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("window boundaries do not increase")
    return boundaries


def counts(edges, boundaries):
    """Edges in each window [boundaries[k], boundaries[k + 1])."""
    boundaries = _boundaries(boundaries)
    edges = np.sort(np.asarray(edges, dtype=float))
    return np.diff(np.searchsorted(edges, boundaries, side="left"))


def edge_errors(counted, expected):
    """Edges missed or added, window by window, so a missing edge and an extra one never cancel."""
    counted = np.asarray(counted)
    if counted.size == 0:
        raise MeasurementError("no windows to count edges in")
    return int(np.abs(counted - expected).sum())


def narrowest(starts, widths, boundaries):
    """Narrowest pulse starting in each window; a window with no pulse fails."""
    boundaries = _boundaries(boundaries)
    starts = np.asarray(starts, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if starts.shape != widths.shape:
        raise MeasurementError("pulse starts and widths differ in length")
    found = []
    for opens, closes in zip(boundaries[:-1], boundaries[1:]):
        inside = widths[(starts >= opens) & (starts < closes)]
        if inside.size == 0:
            raise MeasurementError(f"no pulse starts between {opens * 1e12:.1f} and {closes * 1e12:.1f} ps")
        found.append(inside.min())
    return np.array(found)


def phase_after(edges, reference, settled):
    """Delay of edges after reference, modulo a period, from those in the settled span before it."""
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges >= reference - settled) & (edges < reference)]
    if chosen.size == 0:
        raise MeasurementError("no edge in the settled periods before the first step")
    return pi.circular_mean(chosen - reference, PERIOD)


# boundary run

def analyse(time, data, vdd, plan, end):
    """Figures from the run's waveforms: the converter's two outputs, the divider's two clock
    inputs and the first divider's output, in that order."""
    level = vdd / 2
    crossings = np.array([step.crossing for step in plan] + [end])
    first, settled = plan[0].crossing, SETTLED_PERIODS * PERIOD
    skews = np.array([step.skew for step in plan])

    # divider edges, windows half a period either side of the transition before each step
    changes, _ = transitions(time, data[:, 4], level)
    delay = phase_after(changes, first, settled)
    counted = counts(changes, crossings + delay - PERIOD / 2)
    clock_rises = pi.crossings(time, data[:, 2], level)
    clock_counted = counts(clock_rises, crossings + phase_after(clock_rises, first, settled) - PERIOD / 2)

    # narrowest pulse per step, windows a quarter period ahead of each net's rising edge
    narrow = {}
    for column, net in enumerate((*CONVERTER, *DATA_CLOCKS)):
        rises = pi.crossings(time, data[:, column], level)
        starts, widths, _ = pulses(time, data[:, column], level)
        narrow[net] = narrowest(starts, widths, crossings + phase_after(rises, first, settled) - PERIOD / 4)
    converter = np.minimum(*(narrow[net] for net in CONVERTER))
    divider = np.minimum(*(narrow[net] for net in DATA_CLOCKS))

    figures = {}
    for label, chosen in [("", np.ones(len(plan), bool)), ("_unskewed", skews == 0)] + [
            (f"_skew{round(skew * 1e12)}", skews == skew) for skew in SKEWS[1:]]:
        figures[f"pi_boundary_missed_edges{label}"] = edge_errors(counted[chosen], PERIODS_PER_STEP)
        figures[f"pi_boundary_min_pulse{label}_ps"] = min(converter[chosen].min(), divider[chosen].min()) * 1e12
    figures["pi_boundary_min_pulse_converter_ps"] = converter.min() * 1e12
    figures["pi_boundary_min_pulse_divider_ps"] = divider.min() * 1e12
    figures["pi_boundary_divider_edges"] = int(counted.sum())
    figures["pi_boundary_expected_edges"] = PERIODS_PER_STEP * len(plan)
    figures["pi_boundary_clock_edge_errors"] = edge_errors(clock_counted, PERIODS_PER_STEP)
    figures["pi_boundary_divider_delay_ps"] = delay * 1e12
    figures["pi_boundary_steps"] = len(plan)

    worst = np.argsort(np.minimum(converter, divider))[:4]
    for index in sorted(worst):
        step = plan[index]
        print(f"narrow step {step.before} -> {step.after} at {step.skew * 1e12:.0f} ps: converter "
              f"{converter[index] * 1e12:.1f} ps, divider input {divider[index] * 1e12:.1f} ps, "
              f"divider edges {counted[index]}", file=sys.stderr)
    return figures


def boundary_run(name="pi_boundary"):
    vdd = pi.supply()
    latency, _ = pi.interpolator_latency(name + "_probe")
    plan, end = schedule(latency)
    for step in plan:
        early = worst_split(step.before, step.after)
        if early and step.skew == SKEWS[-1]:
            names = [LINE_NAMES[line] for line in early]
            print(f"step {step.before} -> {step.after}: early {' '.join(names)}", file=sys.stderr)
    stop = end + 2 * PERIOD
    time, data = simulate(name, lambda limit, folder: deck(plan, stop, vdd, limit, folder), 5, stop)
    return analyse(time, data, vdd, plan, end)


# div2 with narrowing pulses

def sweep_slots():
    """(kind, width) of every clock period of the sweep: each width as a narrow high pulse twice
    and a narrow low pulse twice, each followed by two whole periods, so that the two pulses of a
    kind meet the divider in opposite states."""
    slots = [(NORMAL, 0.0)] * SWEEP_PRE_ROLL
    for width in SWEEP_WIDTHS:
        for kind in (NARROW_HIGH, NARROW_HIGH, NARROW_LOW, NARROW_LOW):
            slots += [(kind, width), (NORMAL, 0.0), (NORMAL, 0.0)]
    return slots


def sweep_edges(slots):
    """Rising and falling times of the gates' input for the slots; a narrow low pulse ends its slot early."""
    rises, falls, time = [], [], SWEEP_START
    for kind, width in slots:
        high = width if kind == NARROW_HIGH else PERIOD / 2
        low = width if kind == NARROW_LOW else PERIOD - high
        rises.append(time)
        falls.append(time + high)
        time += high + low
    return np.array(rises), np.array(falls), time


def sweep_deck(rises, falls, stop, vdd, limit, folder):
    half = SWEEP_EDGE / 2
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    levels = {"0": False, "vdd": True, **lane.CLOCK_REST, **lane.SLICER_INPUT}
    include, start = load_start(folder, [load_line()], vdd, levels)
    lines = ["div2 pulse sweep", ngspice.header().rstrip(), ngspice.cells().rstrip(), include]
    lines += bias_lines(vdd)
    for name, flip in (("dclk_p", False), ("dclk_n", True)):
        pwl = " ".join(f"{time * 1e12:.4f}p {vdd - level if flip else level:.4f}" for time, level in points)
        lines.append(pi._wrap(f"v{name} {name} 0 pwl({pwl})"))

    # the clocks' own gates drive the divider
    lines += ["xgdp dclk_p vdd dck_p vdd 0 ckgate", "xgdn dclk_n vdd dck_n vdd 0 ckgate", load_line()]
    lines += [f"cwire_{name} {name} 0 {{wire_c}}" for name in ("sp", "sn", *DATA_CLOCKS)]
    lines.append(f".ic v(dck_p)=0 v(dck_n)={vdd:.4f}")
    lines.append(start)
    vectors = ["v(dck_p)", "v(dck_n)", f"v({DIVIDED})"]
    return "\n".join(lines + analysis(stop, limit, vectors)) + "\n"


def sweep_events(slots, rises, falls, time, clock, divided, level):
    """Per narrow pulse: its kind, its width at the gates' input, its width at the divider's clock
    input (0 where it never crossed there) and the divider's transitions missed or added in its
    slot and the two after."""
    changes, _ = transitions(time, divided, level)
    settled = rises[SWEEP_PRE_ROLL - SETTLED_PERIODS:SWEEP_PRE_ROLL]
    delays = [changes[changes > rise][0] - rise for rise in settled if np.any(changes > rise)]
    if len(delays) != SETTLED_PERIODS:
        raise MeasurementError("the divider does not toggle in the settled periods")
    margin = min(PERIOD / 2 + min(SWEEP_WIDTHS), PERIOD) / 2
    boundaries = np.append(rises, rises[-1] + PERIOD) + float(np.median(delays)) - margin
    counted = counts(changes, boundaries)
    starts, widths, high = pulses(time, clock, level)
    events = []
    for index, (kind, width) in enumerate(slots):
        if kind == NORMAL:
            continue
        # the gate delays both edges alike, so the narrow pulse starts just after its input edge
        opens = (rises[index] if kind == NARROW_HIGH else falls[index]) - SWEEP_EDGE
        near = (starts > opens) & (starts < opens + width + PERIOD / 4) & (high == (kind == NARROW_HIGH))
        seen = widths[near].min() if np.any(near) else 0.0
        events.append((kind, width, seen, edge_errors(counted[index:index + 3], 1)))
    return events


def toggle_figures(events):
    """Per kind of pulse, the narrowest one at the divider's input with no miss at it or at any
    wider input pulse of that kind; the larger of the two is the pulse the divider toggles on
    whether it is high or low. The widest pulse with a miss is given beside it."""
    if not events:
        raise MeasurementError("no narrow pulse in the sweep")
    figures, reliable = {}, {}
    for kind in (NARROW_HIGH, NARROW_LOW):
        these = [event for event in events if event[0] == kind]
        if not these:
            raise MeasurementError(f"no narrow {kind} pulse in the sweep")
        passed = math.inf
        for width in sorted({event[1] for event in these}, reverse=True):
            same = [event for event in these if event[1] == width]
            tag = f"{width * 1e12:g}".replace(".", "p")
            figures[f"div2_{kind}_in{tag}_ps"] = min(event[2] for event in same) * 1e12
            figures[f"div2_{kind}_in{tag}_missed"] = sum(event[3] for event in same)
            if any(event[3] for event in same):
                break
            passed = min([passed] + [event[2] for event in same])
        if not math.isfinite(passed):
            raise MeasurementError(f"the divider missed at the widest {kind} pulse of the sweep")
        reliable[kind] = passed
        figures[f"div2_toggle_{kind}_ps"] = passed * 1e12
    missed = [event[2] for event in events if event[3]]
    figures["div2_toggle_min_ps"] = max(reliable.values()) * 1e12
    figures["div2_miss_max_ps"] = max(missed, default=0.0) * 1e12
    return figures


def div2_sweep(name="div2_pulse"):
    vdd = pi.supply()
    slots = sweep_slots()
    rises, falls, end = sweep_edges(slots)
    stop = end + PERIOD
    time, data = simulate(name, lambda limit, folder: sweep_deck(rises, falls, stop, vdd, limit, folder), 3, stop)
    events = sweep_events(slots, rises, falls, time, data[:, 0], data[:, 2], vdd / 2)
    return toggle_figures(events)


def main(argv):
    if argv[1:] not in ([], ["div2"]):
        raise SystemExit("usage: pi_boundary.py [div2]")
    ngspice.corner()
    figures = div2_sweep() if argv[1:] == ["div2"] else boundary_run()
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    from benches import cputime
    cputime.report("div2_pulse" if sys.argv[1:] == ["div2"] else "pi_boundary")
    try:
        main(sys.argv)
    except (MeasurementError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"pi_boundary bench failed: {error}", file=sys.stderr)
        sys.exit(1)

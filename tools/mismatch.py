"""The lane on a mismatched die: a netlist library per seed, and the decks of the lane bench placed on it."""
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from benches.slicer import SIGMA_ONE_FIN  # noqa: E402

SEED_VARIABLE = "LANE_DIE_SEED"
TOP = "rx_lane"
LEVELS = ("rx_lane", "clocking", "combiner", "comparators", "delay_line", "deser")

# bench instances that are not named as in the lane, and the die instance each one stands for
ALIASES = {("xslicer0", "slicer"): "xdeser.xsde", ("xslicer1", "slicer"): "xdeser.xsdo",
           ("xslicer2", "slicer"): "xdeser.xsee", ("xslicer3", "slicer"): "xdeser.xseo",
           ("xslicer", "slicer"): "xdeser.xsde", ("xcomb", "combiner"): "xcombiner"}

# wrappers that the block decks instantiate around a level of the lane
WRAPPERS = {"clocking": ("xstrobed", "xclocking"), "deser": ("xphases", "xdeser")}

# The comparator lag and trip decks keep nominal devices. The die's comparator offsets reach the
# model on their own, and a trip error measured on the die would count them a second time.
# The die's offsets are taken against the same decks on nominal devices for the same reason.
NOMINAL_FOLDERS = frozenset({"commons", "latency", "trip", "comparators_nominal"})


class MismatchError(RuntimeError):
    pass


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def subckts(text):
    """Every subcircuit: name -> (ports, element lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MismatchError(f"subckt {current[0]} has no .ends")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise MismatchError(f"subckt header not understood: {line}")
            current = (words[1].lower(), [word.lower() for word in words[2:]], [])
        elif head == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            if current[0] in found:
                raise MismatchError(f"subckt {current[0]} is defined twice")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            if head.startswith("."):
                raise MismatchError(f"{current[0]}: control line inside a subckt: {line}")
            current[2].append(line)
    if current is not None:
        raise MismatchError(f"subckt {current[0]} has no .ends")
    return found


def instance_cell(line):
    """The subckt an instance line calls: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise MismatchError(f"instance without nodes: {line}")
    return words[-1].lower()


def fins(line):
    match = re.search(r"(?i)\bnfin=(\d+)(?:\s|$)", line)
    if not match or int(match.group(1)) < 1:
        raise MismatchError(f"transistor without a fin count: {line}")
    if re.search(r"(?i)\b(?:m|mult)=", line):
        raise MismatchError(f"transistor with a multiplier, which one draw can't stand for: {line}")
    if "delvtrand" in line.lower():
        raise MismatchError(f"transistor already carries a mismatch: {line}")
    return int(match.group(1))


# the die

def copy_name(cell, path):
    return f"{cell}_die" + "".join(f"_{name}" for name in path)


def build(text, seed, sigma_one_fin=SIGMA_ONE_FIN, top=TOP, wrappers=WRAPPERS):
    """A library with a copy of every subckt instance under top, each transistor with its own
    threshold offset, and the draws as (path, fins, volts).

    The draws come from one generator seeded with seed, in netlist order from the top: a copy's
    transistors and instances in the order of their lines, each instance's whole subtree drawn
    where its line stands."""
    library = subckts(text)
    if top not in library:
        raise MismatchError(f"subckt {top} is not in the netlist")
    generator = np.random.default_rng(seed)
    copies, draws, paths = [], [], {}

    def walk(cell, path):
        if cell not in library:
            raise MismatchError(f"subckt {cell} under {'.'.join(path) or top} is not in the netlist")
        ports, body = library[cell]
        name = copy_name(cell, path)
        paths[".".join(path)] = (cell, name)
        lines = []
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                child = instance_cell(line)
                inner = walk(child, path + (words[0].lower(),))
                words = line.split()
                position = max(index for index, word in enumerate(words) if word.lower() == child)
                words[position] = inner
                lines.append(" ".join(words))
            elif kind == "n":
                count = fins(line)
                offset = float(generator.normal(0.0, sigma_one_fin / math.sqrt(count)))
                draws.append((".".join(path + (words[0],)), count, offset))
                lines.append(f"{line} delvtrand={offset:.6e}")
            else:
                lines.append(line)
        copies.append("\n".join([f".subckt {name} " + " ".join(ports), *lines, f".ends {name}"]))
        return name

    walk(top, ())
    if not draws:
        raise MismatchError(f"no transistor under {top}")

    for wrapper, (inner, path) in wrappers.items():
        if wrapper not in library or path not in paths:
            raise MismatchError(f"wrapper {wrapper} or die instance {path} is not in the netlist")
        ports, body = library[wrapper]
        lines = []
        for line in body:
            words = line.split()
            if words[0].lower() == inner:
                if instance_cell(line) != paths[path][0]:
                    raise MismatchError(f"{wrapper}.{inner} does not call {paths[path][0]}")
                words[-1] = paths[path][1]
            elif words[0][0].lower() in "xn":
                raise MismatchError(f"wrapper {wrapper} holds more than its inner instance: {line}")
            lines.append(" ".join(words))
        name = copy_name(wrapper, ())
        copies.append("\n".join([f".subckt {name} " + " ".join(ports), *lines, f".ends {name}"]))
        paths[f"<{wrapper}>"] = (wrapper, name)

    return "\n\n".join(copies) + "\n", draws, paths


def die_name(instance, cell, paths):
    """The die copy that a deck's top-level instance stands for, or None when the cell is not part
    of the die."""
    instance, cell = instance.lower(), cell.lower()
    if cell in WRAPPERS and f"<{cell}>" in paths:
        return paths[f"<{cell}>"][1]
    if (instance, cell) in ALIASES:
        return paths[ALIASES[(instance, cell)]][1]
    if cell == paths[""][0]:
        return paths[""][1]
    matches = [name for path, (kind, name) in paths.items()
               if kind == cell and path.rsplit(".", 1)[-1] == instance]
    if len(matches) == 1:
        return matches[0]
    if any(kind == cell for kind, _ in paths.values()):
        raise MismatchError(f"instance {instance} of {cell} stands for no single instance of the die")
    return None


def place(deck, library_path, paths):
    """The deck with every top-level instance of a lane cell on its die copy, and the die's
    library included after the title line."""
    lines = deck.splitlines()
    if not lines:
        raise MismatchError("empty deck")
    out, inside, index = [lines[0], f".include {library_path}"], False, 1
    while index < len(lines):
        line = lines[index]
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head.startswith(".ends"):
            inside = False
        if head[:1] == "x" and not inside:
            group = [line]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                group.append(lines[index])
            cell = instance_cell(" ".join(part.lstrip("+") for part in group))
            name = die_name(words[0], cell, paths)
            if name is not None:
                last = group[-1].split()
                position = max(spot for spot, word in enumerate(last) if word.lower() == cell)
                last[position] = name
                group[-1] = " ".join(last)
            out += group
        else:
            out.append(line)
        index += 1
    return "\n".join(out) + "\n"


# the bench's hook

_lock = threading.Lock()
_built = {}


def seed():
    """The die's seed from the environment, or None for the nominal die."""
    value = os.environ.get(SEED_VARIABLE)
    if not value:
        return None
    if not value.isdigit() or int(value) < 1:
        raise MismatchError(f"{SEED_VARIABLE}={value!r} is not a seed")
    return int(value)


def netlist_text():
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not cells or not os.path.isfile(cells):
        raise MismatchError("SIGNOFF_NETLIST is not set or missing")
    text = pathlib.Path(cells).read_text()
    for name in LEVELS:
        path = ROOT / "build" / "lane" / f"{name}.sp"
        if not path.is_file():
            raise MismatchError(f"{path} is missing; run make netlist")
        text += "\n" + path.read_text()
    return text


def die(number):
    """The library of seed number, written once a process into the bench's folder."""
    with _lock:
        if number not in _built:
            library, draws, paths = build(netlist_text(), number, wrappers=WRAPPERS)
            folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / f"die_seed{number}.sp"
            spare = folder / f".die_seed{number}.{os.getpid()}"
            spare.write_text(f"* die of seed {number}\n" + library)
            spare.replace(path)
            _built[number] = (path, draws, paths)
        return _built[number]


def on_die(deck, folder):
    """The deck placed on the die of the environment's seed; decks of the nominal folders and
    every deck without a seed are left alone."""
    number = seed()
    if number is None or pathlib.Path(folder).name in NOMINAL_FOLDERS:
        return deck
    path, _, paths = die(number)
    return place(deck, path, paths)


# the die's comparators

COMPARATOR_FOLDERS = ("comparators_die", "comparators_nominal")
MODULUS = ("hi", "lo")


def operating_deck(vdd, section):
    """The die's front end at the reset codes, with the offsets and common modes of s, the
    modulus DAC and x0 to x3 at its operating point."""
    from benches import lane, logic

    pairs = {"s": ("sp", "sn"), "ref": ("refp", "refn"), **{f"x{tap}": (f"x{tap}p", f"x{tap}n") for tap in range(4)}}
    deck = ["* die front end, offsets at the operating point\n",
            lane.library({"channel", "inbuf", "delay_line", "combiner", "gain", "slicer"}),
            lane.front_end(logic.RESET_TAPS, section, vdd), ".control\nop\n"]
    for name, (plus, minus) in pairs.items():
        deck.append(f"let offset_{name} = v({plus}) - v({minus})\nlet common_{name} = (v({plus}) + v({minus})) / 2\n"
                    f"print offset_{name} common_{name}\n")
    deck.append(".endc\n.end\n")
    return "".join(deck), pairs


def operating_point(log, pairs):
    """Offsets and common modes from the operating deck's log."""
    found = ngspice.measures(log)
    missing = [f"{kind}_{name}" for name in pairs for kind in ("offset", "common") if f"{kind}_{name}" not in found]
    if missing:
        raise MismatchError("the operating point printed no " + ", ".join(missing))
    return {name: found[f"offset_{name}"] for name in pairs}, {name: found[f"common_{name}"] for name in pairs}


def search_deck(vdd, commons, level):
    """The die's modulus comparators against ideal references at level, and each tap-sign comparator
    behind its isolation stage from an ideal tap, each with its own search integrator."""
    from benches import cmp

    count = len(cmp.OFFSET_STEPS) + 1
    stop = cmp.STROBE_START + count * cmp.STROBE_PERIOD
    lines = ["* die comparators, offset search", ngspice.header().strip(), ngspice.cells().strip(),
             "vdd vdd 0 {vdd}", "ibias 0 ibias 50u", "rbias ibias 0 1meg", "cbias ibias 0 1p",
             "xbias ibias vbn vcm_in vdd 0 bias", f"vclk clks 0 {cmp.strobe_train(count)}",
             f"vdrive drive 0 {cmp.search_drive()}",
             f"vrp refps 0 {commons['s'] + level / 2:.6f}", f"vrn refns 0 {commons['s'] - level / 2:.6f}"]
    nodes = [(name, level, commons["s"], cmp.SOURCE_OHMS) for name in MODULUS]
    nodes += [(f"sx{tap}", 0.0, commons[f"x{tap}"], cmp.TAP_OHMS) for tap in range(4)]
    vectors = ["v(clks)"]
    for node, centre, common, ohms in nodes:
        lines += [f"bacc_{node} 0 acc_{node} i=-v(drive)*tanh(10*(v(outp_{node})-v(outn_{node}))/{vdd})",
                  f"cacc_{node} acc_{node} 0 1p", f"racc_{node} acc_{node} 0 1g",
                  f"bip_{node} ips_{node} 0 v={common:.6f}+({centre:.6f}+v(acc_{node}))/2",
                  f"bin_{node} ins_{node} 0 v={common:.6f}-({centre:.6f}+v(acc_{node}))/2",
                  f"rclk_{node} clks clk_{node} {cmp.CLOCK_OHMS}",
                  f"rinp_{node} ips_{node} inp_{node} {ohms}", f"rinn_{node} ins_{node} inn_{node} {ohms}"]
        if node in MODULUS:
            lines += [f"rrp_{node} refps refp_{node} {cmp.SOURCE_OHMS}", f"rrn_{node} refns refn_{node} {cmp.SOURCE_OHMS}",
                      f"x{node} inp_{node} inn_{node} refp_{node} refn_{node} clk_{node} outp_{node} outn_{node} "
                      "vdd 0 cmp_mod"]
            wired = ("inp", "inn", "refp", "refn", "clk", "outp", "outn")
        else:
            tap = node[-1]
            lines += [f"xiso{tap} inp_{node} inn_{node} ip_{node} in_{node} vbn vdd 0 cmp_iso",
                      f"x{node} ip_{node} in_{node} clk_{node} outp_{node} outn_{node} vdd 0 cmp_sign"]
            wired = ("inp", "inn", "ip", "in", "clk", "outp", "outn")
        lines += [f"cw{net}_{node} {net}_{node} 0 {{wire_c}}" for net in wired]
        lines += [f"Nld_{node} ld_{node} outp_{node} 0 0 nmos_lvt l=20n nfin=2", f"cwld_{node} ld_{node} 0 {{wire_c}}"]
        vectors += [f"v(acc_{node})", f"v(outp_{node})", f"v(outn_{node})"]
    body = "\n".join(lines) + "\n.options klu\n"
    return (lambda tran: body + ".control\n" + tran + "wrdata search.txt " + " ".join(vectors) + "\n.endc\n.end\n"), \
        stop, count, [node for node, *_ in nodes]


def trips(time, columns, names, count, vdd):
    """Each searched comparator's trip, relative to its centre, from the search's columns."""
    from benches import cmp

    if columns.shape[1] != 1 + 3 * len(names):
        raise MismatchError(f"{columns.shape[1]} search columns where {1 + 3 * len(names)} were expected")
    rises = cmp.STROBE_START + np.arange(count) * cmp.STROBE_PERIOD
    found = {}
    for index, name in enumerate(names):
        level, outp, outn = (columns[:, 1 + 3 * index + offset] for offset in range(3))
        levels = np.interp(rises + cmp.EDGE / 2, time, level)
        early, late = ((np.interp(rises + delay, time, outp) - np.interp(rises + delay, time, outn) > vdd / 2).astype(int)
                       for delay in (cmp.OFFSET_READ, cmp.STROBE_PERIOD - 20e-12))
        try:
            found[name] = cmp.searched_trip(levels, early, late)
        except cmp.BenchError as error:
            raise MismatchError(f"{name}: {error}") from error
    return found


def referred(die, nominal, gains):
    """The die's comparator offsets at s as the model takes them, each the die's figure less the
    nominal one, whose part the model's trip errors already hold. die and nominal are (offsets,
    trips) pairs.

    hi fires when s > R + hi and lo when s < -R + lo. A tap-sign comparator fires when its tap's
    part of s plus fixed plus sign is above zero, so sign is its trip at x_k with the sign turned
    and fixed the tap's DC offset, both times the tap's gain to s."""
    (offsets, trip), (nominal_offsets, nominal_trip) = die, nominal
    moved = {name: offsets[name] - nominal_offsets[name] for name in offsets}
    shifted = {name: trip[name] - nominal_trip[name] for name in trip}
    return {"hi": moved["ref"] + shifted["hi"], "lo": -(moved["ref"] + shifted["lo"]),
            "sign": [-shifted[f"sx{tap}"] * gains[tap] for tap in range(4)],
            "fixed": [moved[f"x{tap}"] * gains[tap] for tap in range(4)], "chop": 0}


def comparator_search(vdd, section, folder_name):
    """Offsets at the operating point and comparator trips of the front end in one folder."""
    from benches import cmp, lane, logic

    folder = ngspice.workdir(folder_name)
    deck, pairs = operating_deck(vdd, section)
    offsets, commons = operating_point(ngspice.run(deck, folder, "operating"), pairs)
    level = cmp.modulus_level(logic.RESET_MODULUS)
    analysis, stop, count, names = search_deck(vdd, commons, level)
    lane.transient(analysis, stop, folder, "search", cmp.OFFSET_LIMITS)
    time, columns = cmp.slicer.distinct(*ngspice.wrdata(folder / "search.txt", 1 + 3 * len(names)))
    return offsets, trips(time, columns, names, count, vdd), (folder / "search.sp").read_text()


def comparator_offsets(vdd, section, gains):
    """The die's comparator offsets referred to s through the taps' gains, with what they were
    found from; the die and the nominal devices run side by side."""
    from benches import cmp, logic

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        die, nominal = pool.map(lambda name: comparator_search(vdd, section, name), COMPARATOR_FOLDERS)
    for name in ("cmp_mod_die_xcomparators_xhi", "cmp_mod_die_xcomparators_xlo", "cmp_sign_die_xcomparators_xsx3",
                 "cmp_iso_die_xcomparators_xiso3"):
        if name not in die[2]:
            raise MismatchError(f"the offset search did not reach the die's {name}")
        if name in nominal[2]:
            raise MismatchError(f"the nominal offset search ran on the die's {name}")
    if die[:2] == nominal[:2]:
        raise MismatchError("the die's offsets and trips are exactly the nominal ones, so its mismatch was not applied")
    return {"model": referred(die[:2], nominal[:2], gains), "die": die[:2], "nominal": nominal[:2],
            "gains": list(gains), "level": cmp.modulus_level(logic.RESET_MODULUS)}


def report(found):
    """The die's comparator figures, on the bench's standard error."""
    model = found["model"]
    (offsets, trip), (nominal_offsets, nominal_trip) = found["die"], found["nominal"]
    lines = [f"die comparators at s: hi {1e3 * model['hi']:+.2f} mV, lo {1e3 * model['lo']:+.2f} mV "
             f"(DAC {1e3 * (offsets['ref'] - found['level']):+.2f} mV from R = {1e3 * found['level']:.2f} mV, "
             f"nominal {1e3 * (nominal_offsets['ref'] - found['level']):+.2f} mV; trips hi {1e3 * trip['hi']:+.2f} "
             f"and lo {1e3 * trip['lo']:+.2f} mV, nominal {1e3 * nominal_trip['hi']:+.2f} and "
             f"{1e3 * nominal_trip['lo']:+.2f} mV)",
             "die tap-sign offsets at s: " + ", ".join(f"{1e3 * value:+.2f}" for value in model["sign"])
             + " mV (trips at x: " + ", ".join(f"{1e3 * trip[f'sx{tap}']:+.2f}" for tap in range(4))
             + " mV, nominal " + ", ".join(f"{1e3 * nominal_trip[f'sx{tap}']:+.2f}" for tap in range(4)) + " mV)",
             "die tap DC offsets at s: " + ", ".join(f"{1e3 * value:+.2f}" for value in model["fixed"])
             + " mV (at x: " + ", ".join(f"{1e3 * offsets[f'x{tap}']:+.2f}" for tap in range(4))
             + " mV, nominal " + ", ".join(f"{1e3 * nominal_offsets[f'x{tap}']:+.2f}" for tap in range(4)) + " mV)",
             "die tap gains to s at +15: " + ", ".join(f"{gain:.3f}" for gain in found["gains"])
             + f"; data-path offset at s with the reset taps {1e3 * offsets['s']:+.2f} mV "
             f"(nominal {1e3 * nominal_offsets['s']:+.2f} mV)"]
    for line in lines:
        print(line, file=sys.stderr, flush=True)
    return lines

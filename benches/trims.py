"""The committed codes of the delay line on each die: each section's delay trim and gain code."""
import math
import os
import pathlib
import sys
import tomllib

TABLE = pathlib.Path(__file__).resolve().parent.parent / "lane" / "trims.toml"
SECTIONS = (1, 2, 3)
TRIM_BITS = 3
GAIN_BITS = 5

# delay_line's code ports, in its port order
TRIM_LINES = [f"trim{section}_{bit}" for section in SECTIONS for bit in range(TRIM_BITS)]
GAIN_LINES = [f"gain{section}_{bit}" for section in SECTIONS for bit in range(GAIN_BITS)]
LINES = TRIM_LINES + GAIN_LINES

# a die's factors are matched to this, well inside the table's two decimals
FACTOR_TOLERANCE = 1e-6


class TrimError(ValueError):
    pass


def _codes(entry, key, bits, where):
    codes = [entry.get(f"{key}{section}") for section in SECTIONS]
    for section, code in zip(SECTIONS, codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << bits:
            raise TrimError(f"{where}: {key}{section} is {code!r}, not a code from 0 to {(1 << bits) - 1}")
    return codes


def _factor(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TrimError(f"{what} is {value!r}, not a positive number")
    return float(value)


def table(path=None):
    """Every entry of the table by name, each checked for its die and its codes."""
    path = pathlib.Path(path or TABLE)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    try:
        entries = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path}: {error}") from error
    found = {}
    for name, entry in entries.items():
        where = f"{path} at {name}"
        if not isinstance(entry, dict):
            raise TrimError(f"{where}: not a table")
        if not isinstance(entry.get("corner"), str):
            raise TrimError(f"{where}: corner is {entry.get('corner')!r}, not a corner's name")
        found[name] = {"corner": entry["corner"],
                       "rfac": _factor(entry.get("rfac"), f"{where}: rfac"),
                       "cfac": _factor(entry.get("cfac"), f"{where}: cfac"),
                       "trim": _codes(entry, "trim", TRIM_BITS, where),
                       "gain": _codes(entry, "gain", GAIN_BITS, where)}
    return found


def entry(corner, rfac, cfac, path=None):
    """Name and content of the one entry for the die of corner's transistors with passives rfac and cfac."""
    rfac, cfac = _factor(rfac, "the die's rfac"), _factor(cfac, "the die's cfac")
    entries = table(path)
    chosen = [(name, found) for name, found in entries.items() if found["corner"] == corner
              and abs(found["rfac"] - rfac) <= FACTOR_TOLERANCE and abs(found["cfac"] - cfac) <= FACTOR_TOLERANCE]
    if not chosen:
        raise TrimError(f"{path or TABLE} has no entry for the {corner} die with rfac {rfac:g} and cfac {cfac:g}")
    if len(chosen) > 1:
        raise TrimError(f"{path or TABLE} has {len(chosen)} entries for the {corner} die with rfac {rfac:g} "
                        f"and cfac {cfac:g}: " + ", ".join(name for name, _ in chosen))
    return chosen[0]


def simulated(environment=None):
    """Corner, rfac and cfac of the die a bench simulates, as signoff sets them, with any --at applied."""
    environment = os.environ if environment is None else environment
    corner = environment.get("SIGNOFF_CORNER")
    if not corner:
        raise TrimError("SIGNOFF_CORNER is not set; run the bench through signoff sim or signoff run")
    factors = []
    for name in ("SIGNOFF_RFAC", "SIGNOFF_CFAC"):
        text = environment.get(name)
        if text is None:
            raise TrimError(f"{name} is not set, so the die's passives are not known")
        try:
            factors.append(_factor(float(text), name))
        except ValueError as error:
            raise TrimError(f"{name} is {text!r}, not a number") from error
    return corner, *factors


def load(corner, rfac=None, cfac=None, path=None, environment=None):
    """The die's delay trims and gain codes, each a list in section order. Passives not given are
    those of the die the running bench simulates, which must be at the same corner."""
    if rfac is None or cfac is None:
        simulated_corner, simulated_rfac, simulated_cfac = simulated(environment)
        if simulated_corner != corner:
            raise TrimError(f"codes for the {corner} die were asked where the bench simulates {simulated_corner}")
        rfac = simulated_rfac if rfac is None else rfac
        cfac = simulated_cfac if cfac is None else cfac
    _, found = entry(corner, rfac, cfac, path)
    return {"trim": found["trim"], "gain": found["gain"]}


def die(path=None, environment=None):
    """The codes of the die that the running bench simulates."""
    corner, rfac, cfac = simulated(environment)
    return load(corner, rfac, cfac, path)


def lines(trim, gain):
    """Level (0 or 1) of every code line of the delay line for the given codes."""
    found = {}
    for key, codes, bits in (("trim", trim, TRIM_BITS), ("gain", gain, GAIN_BITS)):
        codes = list(codes)
        if len(codes) != len(SECTIONS):
            raise TrimError(f"{len(codes)} {key} codes where {len(SECTIONS)} were expected")
        for section, code in zip(SECTIONS, codes):
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << bits:
                raise TrimError(f"{key} {section} code {code!r} is outside 0 to {(1 << bits) - 1}")
            found.update({f"{key}{section}_{bit}": (code >> bit) & 1 for bit in range(bits)})
    return found


def sources(trim, gain, supply="vdd"):
    """A voltage source for every code line, at 0 or at the supply parameter."""
    return "\n".join(f"V{name} {name} 0 {{{supply}*{level}}}" for name, level in lines(trim, gain).items())


def main(argv):
    """signoff sim's options that put a bench on a named die, for the make targets."""
    if len(argv) != 3 or argv[1] != "options":
        raise SystemExit("usage: trims.py options DIE")
    found = table().get(argv[2])
    if found is None:
        raise SystemExit(f"{TABLE} has no entry {argv[2]}")
    print(f"--corner {found['corner']} --at rfac={found['rfac']:g} --at cfac={found['cfac']:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TrimError as error:
        sys.exit(f"trims: {error}")

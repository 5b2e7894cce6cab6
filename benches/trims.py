"""The committed per-corner codes of the delay line: each section's delay trim and gain code."""
import pathlib
import tomllib

TABLE = pathlib.Path(__file__).resolve().parent.parent / "lane" / "trims.toml"
SECTIONS = (1, 2, 3)
TRIM_BITS = 3
GAIN_BITS = 5

# delay_line's code ports, in its port order
TRIM_LINES = [f"trim{section}_{bit}" for section in SECTIONS for bit in range(TRIM_BITS)]
GAIN_LINES = [f"gain{section}_{bit}" for section in SECTIONS for bit in range(GAIN_BITS)]
LINES = TRIM_LINES + GAIN_LINES


class TrimError(ValueError):
    pass


def _codes(entry, key, bits, where):
    codes = [entry.get(f"{key}{section}") for section in SECTIONS]
    for section, code in zip(SECTIONS, codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << bits:
            raise TrimError(f"{where}: {key}{section} is {code!r}, not a code from 0 to {(1 << bits) - 1}")
    return codes


def load(corner, path=None):
    """The corner's delay trims and gain codes, each a list in section order."""
    path = pathlib.Path(path or TABLE)
    if not path.is_file():
        raise TrimError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path}: {error}") from error
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise TrimError(f"{path} has no table for corner {corner}")
    where = f"{path} at {corner}"
    return {"trim": _codes(entry, "trim", TRIM_BITS, where), "gain": _codes(entry, "gain", GAIN_BITS, where)}


def delay(corner, path=None):
    return load(corner, path)["trim"]


def gain(corner, path=None):
    return load(corner, path)["gain"]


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

"""Logic bench: lane_logic in Icarus through cocotb as the controller of the model lane."""
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field

# one core a worker, numpy's matrix products included
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic_rtl  # noqa: E402
from model import cdr, link, picode  # noqa: E402
from model.link import LAUNCH, PERIOD, STEPS, UI, WORD, Link, Stimulus  # noqa: E402
from model.pulse import Pulses, Weights  # noqa: E402

WORD_US = WORD * UI * 1e6
LOCK_TAIL = 1024
FAIL_TAIL = 512
CHECKED_WORDS = 512
STATISTICS_WORDS = 256
MEAN_WORDS = 2048
PHASE_SPAN = 1 << 16
PHASE_STEP = PHASE_SPAN // STEPS
# a mean resultant below this spreads the phase over more than about a quarter turn
LEAST_RESULTANT = 0.7
WORD_BOUND = 24576
SWEEP_WORDS = 64
SWEEP_SETTLE = 8
WRAP_TARGET = STEPS - 0.5
RESET_TAPS = (12, 0, 0, 0)
RESET_MODULUS = 14
# SUM_LIMIT at reset, the largest sum of |code| over the taps that adaptation may reach
SUM_LIMIT = 27
# 3-sigma offsets of the comparators, each the bound that a cmp bench row holds: a modulus
# comparator at s, a tap-sign comparator with its isolation stage at its tap, and a tap's DC
# leftover after the offset loops at x_k
MODULUS_3SIGMA = 0.0225
TAP_SIGN_3SIGMA = 0.020
TAP_DC_3SIGMA = 0.010
ECHO_UI = 8
ECHO_RATIO = 0.5
DIE_SEED = 20261222
DIES = tuple(range(1, 9))
# cases that fail today and stay in, counted apart from the bench's failures: case, then corner
LISTED_MISSES = {
    "noise_alone": {
        "ss": "noise alone ends with tap 0 at its rail (cause 4) before the inner-eye check can end it with "
              "cause 5, because the path gain from x0 to s is lowest at ss"},
}
# lane_logic inside the harness that clocks it and feeds it a word at a time
TOP = "logic_feed"
FEED = ROOT / "benches" / "logic_feed.sv"
LAGS = ("sign_lag", "strobe_lag")
TRIPS = ("trip_codes", "hi_error", "lo_error")

REGISTERS = {"CTRL": 0x00, "TRIM": 0x01, "MOD": 0x02, "CDR_TIMEOUT": 0x07, "CMA_TIMEOUT": 0x08,
             "PRBS_CTRL": 0x09, "PRBS_ERRORS": 0x0A, "GAIN": 0x0B, "INNER_EYE": 0x0C, "SUM_LIMIT": 0x0D, "STATUS": 0x10,
             "CODE": 0x11, "FREQUENCY": 0x14}
RESTART = 0x0001
# words from the last register write to the trim and gain lines it sets
TRIM_SETTLE = 2
SECTIONS = 3
TRIM_BITS = 3
GAIN_BITS = 5
PRBS31_CHECKING = 0x0003
SUM_HELD = 1 << 6
CAUSES = {0: "none", 1: "no signal", 2: "CDR time-out", 3: "CMA time-out", 4: "tap at a rail", 5: "closed eye"}
FACTS = {"name": str, "latency": int, "word_bound": int, "words": int, "locked": bool, "failed": bool,
         "cause": int, "lock_word": (int, type(None)), "fail_word": (int, type(None)), "lock_lost": bool,
         "checker_errors": (int, type(None)), "taps": list, "data_code": int, "edge_code": int,
         "code_pp": int, "taps_frozen": bool, "wrap_crossings": int, "edge_mismatches": int,
         "unknown_outputs": list, "bad_lines": int, "wrong_trims": int, "wrong_gains": int,
         "cdr_timeout": (int, type(None)), "cma_timeout": (int, type(None)), "prbs_ctrl": (int, type(None)),
         "code_dither": float, "mean_phase": (float, type(None)), "phase_code": (int, type(None)),
         "phase_words": int, "code_sum_max": int, "sum_held": bool, "model_word_ms": float, "seconds": float,
         "assumptions": list}


class BenchError(RuntimeError):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


# cases

@dataclass
class Case:
    name: str
    expected: str
    cause: int = 0
    stimulus: dict = field(default_factory=dict)
    modulus: int | None = None
    words: int = WORD_BOUND
    wrap: bool = False
    comparators: dict | None = None
    echo: tuple | None = None

    @property
    def expectation(self):
        return "locked" if self.expected == "locked" else f"failed, cause {self.cause} ({CAUSES[self.cause]})"


def ppm_cases():
    return [Case(f"prbs_{'m' if ppm < 0 else 'p' if ppm > 0 else ''}{abs(ppm)}ppm", "locked",
                 stimulus={"kind": "prbs31", "ppm": float(ppm)})
            for ppm in (-100, 0, 100)]


def zero_ppm_case():
    """Scrambled traffic at 0 ppm with the lane deck's own launch time."""
    return Case("prbs_0ppm", "locked", stimulus={"kind": "prbs31", "ppm": 0.0, "start": LAUNCH})


def unwrapped_rise(phases):
    rise = np.asarray(phases["data_rise"], dtype=float)
    return rise[0] + np.concatenate([[0.0], np.cumsum(link.wrapped(np.diff(rise)))])


def votes(blocks, taps, codes, start=LAUNCH):
    """Mean Alexander vote, early minus late over transitions, at fixed codes on 0 ppm traffic."""
    lane = Link(blocks["pulses"]["s"], blocks["weights"], blocks["phases"], Stimulus(start=start), SWEEP_WORDS)
    result = {}
    for code in codes:
        lane.restart()
        data, edges = [], []
        for index in range(SWEEP_WORDS):
            word = lane.word(taps, code, RESET_MODULUS)
            if index >= SWEEP_SETTLE:
                data.append(word.data)
                edges.append(word.edges)
        early_minus_late, transitions = cdr.alexander(np.concatenate(data), np.concatenate(edges))
        if transitions == 0:
            raise BenchError("no transitions in the code sweep")
        result[code] = early_minus_late / transitions
    return result


def balanced_code(vote):
    """Fractional codes where the vote falls through zero as the code rises."""
    found = []
    for code in range(STEPS):
        following = (code + 1) % STEPS
        if vote[code] > 0 >= vote[following]:
            found.append(code + vote[code] / (vote[code] - vote[following]))
    if not found:
        raise BenchError("the code sweep has no balanced code")
    return found


def wrap_start(blocks, taps=RESET_TAPS):
    """A launch time that puts the balanced code of the reset taps between 63 and 0."""
    phase = unwrapped_rise(blocks["phases"])
    steps = np.append(phase, phase[0] + PERIOD)
    balanced = balanced_code(votes(blocks, taps, range(STEPS)))[0]
    shift = np.mod(np.interp(WRAP_TARGET, np.arange(STEPS + 1), steps)
                   - np.interp(balanced, np.arange(STEPS + 1), steps), UI)
    start = LAUNCH + float(shift)
    check = votes(blocks, taps, (STEPS - 2, 1), start)
    if not check[STEPS - 2] > 0 > check[1]:
        raise BenchError(f"a launch at {start * 1e12:.2f} ps does not balance the votes across 63 and 0")
    return start


def wrap_case(start):
    return Case("prbs_wrap", "locked", stimulus={"kind": "prbs31", "ppm": 0.0, "start": start}, wrap=True)


def failure_cases():
    return [Case("zero_input", "failed", 1, {"kind": "zero"}),
            Case("stuck_line", "failed", 1, {"kind": "stuck", "level": -1}),
            # Noise alone casts balanced votes on plenty of transitions, so the CDR locks and the
            # taps settle much as they do on data. Its amplitudes fill the inner eye.
            Case("noise_alone", "failed", 5, {"kind": "noise"}),
            Case("modulus_zero", "failed", 3, {"kind": "prbs31"}, modulus=0),
            Case("modulus_full", "failed", 4, {"kind": "prbs31"}, modulus=link.MODULUS_STEPS),
            # A reflection past the last tap at half the pulse's size: the taps settle off their
            # rails and every other lock rule holds, while the bits fail.
            Case("closed_eye", "failed", 5, {"kind": "prbs31"}, echo=(ECHO_UI * UI, ECHO_RATIO))]


# comparator offsets

def tap_gains(blocks):
    """Each tap's gain from x_k to s at full code, as the pulse measurement found it."""
    gains = blocks.get("facts", {}).get("tap_gains")
    try:
        gains = [float(gain) for gain in gains]
    except (TypeError, ValueError) as error:
        raise BenchError("the blocks carry no tap gains to refer the tap-sign offsets with") from error
    if len(gains) != link.TAPS or not all(np.isfinite(gain) and gain > 0 for gain in gains):
        raise BenchError(f"the tap gains {gains} are not {link.TAPS} positive numbers")
    return gains


def comparators(gains, modulus=(0.0, 0.0), sign=(0.0,) * link.TAPS, fixed=(0.0,) * link.TAPS, chop=0):
    """The model's offsets for a die given in sigmas: hi and lo at s, and each tap's sign
    comparator and DC leftover at x_k, referred to the tap's part of s through its gain."""
    hi, lo = modulus
    return {"hi": hi * MODULUS_3SIGMA / 3, "lo": lo * MODULUS_3SIGMA / 3,
            "sign": [value * TAP_SIGN_3SIGMA / 3 * gain for value, gain in zip(sign, gains)],
            "fixed": [value * TAP_DC_3SIGMA / 3 * gain for value, gain in zip(fixed, gains)],
            "chop": int(chop)}


def die_draws(die):
    """A die's offsets in sigmas from its fixed seed: hi, lo, four tap signs, four DC leftovers,
    in that order, and the chop state of its first sample."""
    draws = np.random.default_rng((DIE_SEED, die)).standard_normal(2 + 2 * link.TAPS)
    return {"modulus": tuple(draws[:2]), "sign": tuple(draws[2:2 + link.TAPS]),
            "fixed": tuple(draws[2 + link.TAPS:]), "chop": die % 2}


def die_cases(blocks, dies=DIES):
    """Dies drawn at the comparators' sigmas, and the two worst directions: hi and lo 3 sigma
    inwards, which pulls |s| down, with every tap sign 3 sigma the same way."""
    gains = tap_gains(blocks)
    cases = [Case(f"die_{die}", "locked", stimulus={"kind": "prbs31"},
                  comparators=comparators(gains, **die_draws(die))) for die in dies]
    for name, side in (("plus", 3.0), ("minus", -3.0)):
        shifted = (side,) * link.TAPS
        cases.append(Case(f"die_worst_{name}", "locked", stimulus={"kind": "prbs31"},
                          comparators=comparators(gains, (-3.0, 3.0), shifted, shifted)))
    return cases


def modulus_cases(blocks):
    """The modulus comparators' common offset at +-3 sigma, and each one alone at +-3 sigma."""
    gains = tap_gains(blocks)
    shifts = {"common_plus": (3.0, 3.0), "common_minus": (-3.0, -3.0), "hi_plus": (3.0, 0.0),
              "hi_minus": (-3.0, 0.0), "lo_plus": (0.0, 3.0), "lo_minus": (0.0, -3.0)}
    return [Case(f"modulus_{name}", "locked", stimulus={"kind": "prbs31"}, comparators=comparators(gains, shift))
            for name, shift in shifts.items()]


def combiner_eye(blocks, taps):
    """The model's eye height at y on the lane bench's PRBS7 bits with the given taps, in volts,
    measured as the lane bench measures the transistor lane's."""
    from benches import lane
    from model.eye import eye

    pulses = blocks["pulses"]["y"]
    latency = pulses.step * int(np.argmax(np.abs(pulses.taps[0])))
    found, _ = eye(pulses, blocks["weights"], list(taps), lane.lane_bits(), lane.SETTLE_BITS, lane.CHECKED_BITS,
                   max(latency - 8 * UI, 0.0), latency + 8 * UI)
    return float(found["height"])


def listed_miss(name, corner):
    """Why a case is a listed miss at the corner, or None."""
    return LISTED_MISSES.get(name, {}).get(corner)


def die_report(blocks, results, corner):
    """Each comparator-offset case's line; returns the least combiner eye over the dies, None
    where a die that is not a listed miss did not end as expected."""
    eyes, missed = [], False
    for result in results:
        if result.get("comparators") is None:
            continue
        eye = combiner_eye(blocks, result["taps"]) if result["passed"] else None
        offsets = result["comparators"]
        note(f"{result['name']}: hi {1e3 * offsets['hi']:+.1f} mV, lo {1e3 * offsets['lo']:+.1f} mV, tap signs "
             + ", ".join(f"{1e3 * value:+.0f}" for value in offsets["sign"]) + " mV, taps' own "
             + ", ".join(f"{1e3 * value:+.0f}" for value in offsets["fixed"]) + f" mV at s; taps {result['taps']}, "
             + (f"locked at {result['lock_us']:.2f} us, combiner eye {1e3 * eye:.1f} mVppd" if eye is not None
                else result["reason"]))
        if result["name"].startswith("die_") and eye is not None:
            eyes.append(eye)
        elif result["name"].startswith("die_") and listed_miss(result["name"], corner) is None:
            missed = True
    return None if missed or not eyes else min(eyes)


def all_cases(blocks):
    return [*ppm_cases(), wrap_case(wrap_start(blocks)), *failure_cases(), *die_cases(blocks), *modulus_cases(blocks)]


# control lines

LINES = {}
for _code in range(STEPS):
    _therm, _quad = picode.lines(_code)
    LINES[(sum(bit << index for index, bit in enumerate(_therm)),
           sum(bit << index for index, bit in enumerate(_quad)))] = _code


def interpolator_code(therm, quad):
    """The code of an interpolator's thermometer and quadrant lines, None for a pattern no code makes."""
    return LINES.get((therm, quad))


def section_register(codes, bits, kind):
    """A register value with one field of the given width a section, section 1 in the lowest."""
    top = (1 << bits) - 1
    try:
        fields = list(codes)
    except TypeError:
        fields = []
    if len(fields) != SECTIONS or not all(type(code) is int and 0 <= code <= top for code in fields):
        raise BenchError(f"{kind} codes {codes!r} are not {SECTIONS} codes of 0 to {top}")
    return sum(code << bits * section for section, code in enumerate(fields))


def trim_register(trims):
    """The TRIM register's value for three section codes."""
    return section_register(trims, TRIM_BITS, "trim")


def gain_register(gains):
    """The GAIN register's value for three section codes."""
    return section_register(gains, GAIN_BITS, "gain")


def tap_code(lines):
    """A sign-magnitude tap code, None for a negative zero."""
    magnitude = lines & 0xF
    if lines & 0x10:
        return -magnitude if magnitude else None
    return magnitude


def circular_mode(codes):
    return int(np.bincount(np.asarray(codes, dtype=int) % STEPS, minlength=STEPS).argmax())


def unwrapped_codes(codes):
    """A code sequence with each step taken the short way round."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        return np.zeros(0)
    steps = (np.diff(codes) + STEPS // 2) % STEPS - STEPS // 2
    return np.concatenate([[0], np.cumsum(steps)])


def circular_range(codes):
    path = unwrapped_codes(codes)
    return int(path.max() - path.min()) if path.size else 0


def dither(codes):
    """Peak-to-peak of the code about its straight-line ramp, the loop's own wander at a clock offset."""
    path = unwrapped_codes(codes)
    if path.size < 2:
        return 0.0
    index = np.arange(path.size)
    residual = path - np.polyval(np.polyfit(index, path, 1), index)
    return float(np.ptp(residual))


def circular_mean(values, span):
    """Mean of values on a circle of the given span, in 0 to span."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise BenchError("circular mean: no values")
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values >= span):
        raise BenchError(f"circular mean: a value lies outside 0 to {span}")
    resultant = np.mean(np.exp(2j * np.pi * values / span))
    if abs(resultant) < LEAST_RESULTANT:
        raise BenchError(f"circular mean: the values spread round the circle (resultant {abs(resultant):.2f})")
    return float(np.mod(np.angle(resultant) * span / (2 * np.pi), span))


def mean_phase_code(phases):
    """The circular mean of the CDR's phase accumulator, and the code nearest it.

    The code is the accumulator's top six bits, so code c holds the accumulator anywhere in
    c * 1024 to c * 1024 + 1023 and stands for the middle of that span. The nearest code is the
    one whose span holds the mean, half a step below the mean rounded."""
    mean = circular_mean(phases, PHASE_SPAN)
    return mean, int(mean // PHASE_STEP) % STEPS


class Trace:
    """What the logic drove, word by word, and the facts a case is judged on."""

    def __init__(self, words, trims, gains):
        self.trims = list(trims)
        self.gains = list(gains)
        self.columns = {name: np.zeros(words, dtype=np.int16) for name in
                        ("tap0", "tap1", "tap2", "tap3", "data_code", "edge_code", "locked", "failed", "cause",
                         "mod", "state", "cdr_locked")}
        self.positions = np.full((words, 2), np.nan)
        self.phase = np.full(words, -1, dtype=np.int32)
        self.count = 0
        self.lock_word = None
        self.fail_word = None
        self.lock_lost = False
        self.taps_at_failure = None
        self.taps_frozen = True
        self.wrap_crossings = 0
        self.edge_mismatches = 0
        self.unknown = []
        self.bad_lines = 0
        self.wrong_trims = 0
        self.wrong_gains = 0
        self.trims_from = 0
        self.status = (0, 0)
        self.code_sum_max = 0
        self.sum_held = False

    def record(self, index, values, status=None, phase=None):
        """Decode one word's outputs; returns the codes for the model, or None where none can be had.

        phase is the CDR's phase accumulator, -1 where it was not read or held X or Z."""
        unknown = sorted(name for name, value in values.items() if value is None and name != "reg_rdata")
        if unknown:
            self.unknown = unknown
            return None
        taps = [tap_code(values[f"tap{tap}"]) for tap in range(4)]
        data_code = interpolator_code(values["pid_therm"], values["pid_quad"])
        edge_code = interpolator_code(values["pie_therm"], values["pie_quad"])
        if None in taps or data_code is None or edge_code is None:
            self.bad_lines += 1
            return None
        if edge_code != cdr.edge_code(data_code):
            self.edge_mismatches += 1
        checked = self.trims_from is not None and index >= self.trims_from
        if checked and [values["trim1"], values["trim2"], values["trim3"]] != self.trims:
            self.wrong_trims += 1
        if checked and [values["gain1"], values["gain2"], values["gain3"]] != self.gains:
            self.wrong_gains += 1
        if status is not None:
            self.status = ((status >> 8) & 7, (status >> 5) & 1)
            self.sum_held |= bool(status & SUM_HELD)
        self.code_sum_max = max(self.code_sum_max, sum(abs(tap) for tap in taps))
        locked, failed = bool(values["locked"]), bool(values["failed"])

        if locked and self.lock_word is None:
            self.lock_word = index
        if self.lock_word is not None and not locked:
            self.lock_lost = True
        if failed and self.fail_word is None:
            self.fail_word = index
            self.taps_at_failure = taps
        if self.taps_at_failure is not None and taps != self.taps_at_failure:
            self.taps_frozen = False
        if index and {int(self.columns["data_code"][index - 1]), data_code} == {0, STEPS - 1} and self.status[1]:
            self.wrap_crossings += 1

        row = {"data_code": data_code, "edge_code": edge_code, "locked": locked, "failed": failed,
               "cause": values["cause"], "mod": values["mod"], "state": self.status[0],
               "cdr_locked": self.status[1], **{f"tap{tap}": code for tap, code in enumerate(taps)}}
        for name, value in row.items():
            self.columns[name][index] = value
        self.phase[index] = -1 if phase is None else phase
        self.count = index + 1
        return {"taps": tuple(taps), "data_code": data_code, "mod": values["mod"]}

    def terminal(self, index):
        return self.lock_word is not None or self.fail_word is not None

    def place(self, index, positions):
        """Where in their bits the word's first even and odd data samples fell."""
        self.positions[index] = positions

    def arrays(self):
        return {"positions": self.positions[:self.count], "phase": self.phase[:self.count],
                **{name: column[:self.count] for name, column in self.columns.items()}}

    def mean_phase(self):
        """The mean phase and its code over the last MEAN_WORDS words, None for a case that did not
        lock or whose phase has no mean."""
        if self.lock_word is None:
            return None, None, 0
        window = self.phase[max(self.count - MEAN_WORDS, 0):self.count]
        try:
            mean, code = mean_phase_code(window)
        except BenchError:
            return None, None, int(window.size)
        return mean, code, int(window.size)

    def facts(self, read_back):
        last = slice(max(self.count - STATISTICS_WORDS, 0), self.count)
        final = self.count - 1
        columns = self.columns
        taps = [int(np.bincount(columns[f"tap{tap}"][last] + 15, minlength=31).argmax()) - 15 for tap in range(4)]
        mean, code, counted = self.mean_phase()
        return {"words": self.count,
                "locked": bool(self.count and columns["locked"][final]),
                "failed": bool(self.count and columns["failed"][final]),
                "cause": int(columns["cause"][final]) if self.count else 0,
                "lock_word": self.lock_word, "fail_word": self.fail_word, "lock_lost": self.lock_lost,
                "checker_errors": read_back.get("PRBS_ERRORS"),
                "taps": taps, "data_code": circular_mode(columns["data_code"][last]),
                "edge_code": circular_mode(columns["edge_code"][last]),
                "code_pp": circular_range(columns["data_code"][last]),
                "code_dither": dither(columns["data_code"][last]),
                "mean_phase": mean, "phase_code": code, "phase_words": counted,
                "taps_frozen": self.taps_frozen, "wrap_crossings": self.wrap_crossings,
                "edge_mismatches": self.edge_mismatches, "unknown_outputs": self.unknown,
                "bad_lines": self.bad_lines,
                "wrong_trims": self.wrong_trims if self.trims_from is not None else self.count,
                "wrong_gains": self.wrong_gains if self.trims_from is not None else self.count,
                "cdr_timeout": read_back.get("CDR_TIMEOUT"), "cma_timeout": read_back.get("CMA_TIMEOUT"),
                "prbs_ctrl": read_back.get("PRBS_CTRL"),
                "code_sum_max": self.code_sum_max, "sum_held": self.sum_held}


# results

def read_result(path):
    """A case's facts as the cocotb test wrote them; a missing, garbled or short file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        facts = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not JSON ({error})") from error
    if not isinstance(facts, dict):
        raise BenchError(f"{path} holds no result")
    for name, kind in FACTS.items():
        if name not in facts:
            raise BenchError(f"{path} lacks {name}")
        value = facts[name]
        if isinstance(value, bool) and kind is int or not isinstance(value, kind):
            raise BenchError(f"{path}: {name} = {value!r} is not of the kind expected")
    if len(facts["taps"]) != 4 or not all(isinstance(tap, int) and -15 <= tap <= 15 for tap in facts["taps"]):
        raise BenchError(f"{path}: the tap codes are garbled")
    if not 0 <= facts["data_code"] < STEPS or not 0 <= facts["edge_code"] < STEPS:
        raise BenchError(f"{path}: an interpolator code is out of range")
    if facts["cause"] not in CAUSES:
        raise BenchError(f"{path}: cause {facts['cause']} is not a cause code")
    if not 0 <= facts["code_sum_max"] <= 4 * 15:
        raise BenchError(f"{path}: a code sum of {facts['code_sum_max']} is out of range")
    return facts


def locked_positions(path, lock_word):
    """Positions in their bits of the even and odd data samples from the lock word on, as two
    rows. The last word that the logic drove is not stepped, so a trailing gap is dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        with np.load(path) as stored:
            positions = np.asarray(stored["positions"], dtype=float)
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{path} holds no sampling positions ({error})") from error
    if positions.ndim != 2 or positions.shape[1] != 2:
        raise BenchError(f"{path}: the positions are not two columns")
    if lock_word is None or not 0 <= lock_word < positions.shape[0]:
        raise BenchError(f"{path}: lock word {lock_word} is not within the trace")
    positions = positions[lock_word:]
    stepped = np.all(np.isfinite(positions), axis=1)
    last = int(np.flatnonzero(stepped)[-1]) + 1 if stepped.any() else 0
    if last < 2 or not stepped[:last].all():
        raise BenchError(f"{path}: positions are missing inside the locked span")
    return positions[:last].T


def lock_us(facts):
    return None if facts["lock_word"] is None else facts["lock_word"] * WORD_US


def judge(case, facts):
    """Whether a case ended as expected, and why not."""
    if facts["unknown_outputs"]:
        return False, "unknown outputs: " + ", ".join(facts["unknown_outputs"])
    if facts["bad_lines"]:
        return False, "a tap or interpolator output held a pattern that no code makes"
    if facts["edge_mismatches"]:
        return False, f"the edge code was not the data code + 16 in {facts['edge_mismatches']} words"
    if facts["wrong_trims"]:
        return False, "the trim outputs differ from the trims the blocks were measured with"
    if facts["wrong_gains"]:
        return False, "the gain outputs differ from the gain codes the blocks were measured with"
    if facts["code_sum_max"] > SUM_LIMIT:
        return False, f"the tap code sum reached {facts['code_sum_max']}, above its limit of {SUM_LIMIT}"

    if case.expected == "locked":
        if facts["failed"]:
            return False, f"failed with cause {facts['cause']} ({CAUSES[facts['cause']]})"
        if facts["lock_word"] is None:
            return False, f"not locked within {facts['words']} words"
        if facts["lock_lost"] or not facts["locked"]:
            return False, "lost lock after locking"
        checked = facts["words"] - 1 - facts["lock_word"]
        if facts["prbs_ctrl"] is None or facts["prbs_ctrl"] & PRBS31_CHECKING != PRBS31_CHECKING:
            return False, "the checker was not enabled for PRBS31"
        if checked < CHECKED_WORDS or facts["checker_errors"] is None:
            return False, f"the PRBS31 checker ran only {checked} words after lock"
        if facts["checker_errors"]:
            return False, f"{facts['checker_errors']} PRBS31 errors after lock"
        if case.wrap and not facts["wrap_crossings"]:
            return False, "the data code never stepped between 63 and 0 with the CDR locked"
        return True, f"locked at {lock_us(facts):.2f} us, no PRBS31 error in {checked} words"

    if facts["lock_word"] is not None:
        return False, f"locked at {lock_us(facts):.2f} us where calibration can't succeed"
    if not facts["failed"]:
        return False, f"neither locked nor failed within {facts['words']} words"
    if facts["cause"] != case.cause:
        return False, (f"failed with cause {facts['cause']} ({CAUSES[facts['cause']]}), "
                       f"not {case.cause} ({CAUSES[case.cause]})")
    if not facts["taps_frozen"]:
        return False, "the taps moved after the failure"
    return True, f"failed with cause {case.cause} ({CAUSES[case.cause]}) and frozen taps"


def code_sum_figures(results):
    """The largest code sum of any case and the count of cases in which the bound held a move."""
    if not results:
        raise BenchError("no case to take the code sums from")
    try:
        largest = max(int(result["code_sum_max"]) for result in results)
        held = sum(bool(result["sum_held"]) for result in results)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"a case carries no code sum ({error})") from error
    return largest, held


def summary(case, facts):
    passed, reason = judge(case, facts)
    actual = ("locked" if facts["locked"] else
              f"failed, cause {facts['cause']} ({CAUSES[facts['cause']]})" if facts["failed"] else "neither")
    return {**facts, "expected": case.expectation, "actual": actual, "lock_us": lock_us(facts),
            "passed": passed, "reason": reason, "comparators": case.comparators}


# simulation

def save_blocks(blocks, path):
    pulses, weights, phases = blocks["pulses"]["s"], blocks["weights"], blocks["phases"]
    np.savez(path, step=pulses.step, ui=pulses.ui, taps=pulses.taps, weights=weights.table,
             trims=np.asarray(blocks["trims"], dtype=int),
             **({"gains": np.asarray(blocks["gains"], dtype=int)} if "gains" in blocks else {}),
             **{name: float(blocks.get("lags", {}).get(name, 0.0)) for name in LAGS},
             **{name: np.asarray(blocks["lags"][name], dtype=float) for name in TRIPS if name in blocks.get("lags", {})},
             **{name: np.asarray(phases[name]) for name in
                                                               ("data_rise", "data_fall", "edge_rise", "edge_fall")})


def load_blocks(path):
    with np.load(path) as stored:
        pulses = Pulses(float(stored["step"]), float(stored["ui"]), stored["taps"])
        weights = Weights(stored["weights"])
        phases = {name: stored[name] for name in ("data_rise", "data_fall", "edge_rise", "edge_fall")}
        trims = [int(value) for value in stored["trims"]]
        gains = [int(value) for value in stored["gains"]]
    return pulses, weights, phases, trims, gains


def load_lags(path):
    """The comparators' lags that the blocks were stored with, zero where none was stored, and
    the modulus comparators' trip errors where they were stored."""
    with np.load(path) as stored:
        found = {name: float(stored[name]) if name in stored else 0.0 for name in LAGS}
        found.update({name: tuple(float(value) for value in stored[name]) for name in TRIPS if name in stored})
    return found


def build(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=[*logic_rtl.sources(), FEED], hdl_toplevel=TOP, build_dir=folder / "build",
                     always=True, timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"the RTL did not build: {error}; see {folder / 'build.log'}") from error
    return runner


def simulate(case, blocks_path, folder):
    """One case in Icarus on the built simulation; returns its facts, and raises where the
    simulation itself failed. Each case has a runner of its own, so cases can run side by side."""
    from cocotb_tools.runner import get_results, get_runner

    run = folder / case.name
    run.mkdir(parents=True, exist_ok=True)
    for stale in ("result.json", "trace.npz", "results.xml"):
        (run / stale).unlink(missing_ok=True)
    description = {"name": case.name, "blocks": str(blocks_path), "stimulus": case.stimulus,
                   "modulus": case.modulus, "words": case.words, "comparators": case.comparators,
                   "echo": case.echo}
    (run / "case.json").write_text(json.dumps(description, indent=1))
    # Assertion rewriting is off. cocotb otherwise hands every module it imports, scipy's
    # included, to pytest, which compiles each afresh from source for several seconds a case.
    try:
        xml = get_runner("icarus").test(
            test_module="benches.logic_cocotb", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
            build_dir=folder / "build", test_dir=run, results_xml=str(run / "results.xml"), log_file=run / "sim.log",
            extra_env={"LOGIC_CASE": str(run / "case.json"), "OPENBLAS_NUM_THREADS": "1",
                       "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1", "COCOTB_REWRITE_ASSERTION_FILES": ""})
        tests, failures = get_results(pathlib.Path(xml))
    except (Exception, SystemExit) as error:
        raise BenchError(f"{case.name}: the simulation did not finish ({error}); see {run / 'sim.log'}") from error
    if tests != 1 or failures:
        raise BenchError(f"{case.name}: the cocotb test failed; see {run / 'sim.log'}")
    return read_result(run / "result.json")


def workers(count):
    """One Icarus case a core."""
    return max(1, min(count, os.cpu_count() or 1))


def run_cases(blocks, cases, folder):
    """Each case with the RTL in the loop, side by side; a list of judged results in the order given."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_path = folder / "blocks.npz"
    # codes packed here first, so a missing or garbled one fails before any case starts
    trim_register(blocks.get("trims"))
    gain_register(blocks.get("gains"))
    save_blocks(blocks, blocks_path)
    build(folder)

    def one(case):
        started = clock.time()
        facts = summary(case, simulate(case, blocks_path, folder))
        facts["trace"] = str(folder / case.name / "trace.npz")
        note(f"{case.name}: expected {facts['expected']}, ended {facts['actual']}; "
             f"{'passed' if facts['passed'] else 'FAILED'}: {facts['reason']} "
             f"({facts['words']} words, {clock.time() - started:.0f} s)")
        return facts

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(len(cases))) as pool:
        results = list(pool.map(one, cases))
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    return results


def main():
    from benches import lane, ngspice, store

    started = clock.time()
    corner = ngspice.corner()
    vdd = lane.supply()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "logic"
    blocks = store.blocks(lambda: lane.measure_blocks(corner, vdd))
    note(f"blocks at {corner} ready in {clock.time() - started:.0f} s")

    cases = all_cases(blocks)
    results = run_cases(blocks, cases, folder)
    unknown = logic_rtl.reset_unknown_outputs(folder / "reset")

    note(f"lane_logic has LATENCY {results[0]['latency']} words")
    for line in results[0]["assumptions"][1:]:
        note(f"model: {line}")
    for result in results:
        note(f"{result['name']}: {result['assumptions'][0]}")
        note(f"{result['name']}: taps {result['taps']}, data code {result['data_code']}, edge code "
             f"{result['edge_code']}, code range {result['code_pp']} steps over the last {STATISTICS_WORDS} "
             f"words ({result['code_dither']:.1f} about its ramp)")
        note(f"{result['name']}: {result['words']} words, model {result['model_word_ms']:.3f} ms a word, "
             f"{result['seconds']:.0f} s in Icarus")
    least_eye = die_report(blocks, results, corner)
    listed = [result for result in results if not result["passed"] and listed_miss(result["name"], corner)]
    for result in listed:
        note(f"{result['name']}: a listed miss at {corner}, {listed_miss(result['name'], corner)}")
    print(f"cases = {len(results)}")
    print(f"failures = {sum(not result['passed'] for result in results) - len(listed)}")
    print(f"listed_failures = {len(listed)}")
    if least_eye is not None:
        print(f"die_eye_min_mv = {1e3 * least_eye:.2f}")
    for result in results:
        if result["lock_us"] is not None and not result["failed"]:
            print(f"{result['name']}_lock_us = {result['lock_us']:.2f}")
        else:
            print(f"{result['name']}_cause = {result['cause']}")
    largest, held = code_sum_figures(results)
    print(f"code_sum_max = {largest}")
    print(f"code_sum_held = {held}")
    # the cases on traffic that must lock, apart from those built to fail
    largest, held = code_sum_figures([result for result in results if result["expected"] == "locked"])
    print(f"code_sum_max_locking = {largest}")
    print(f"code_sum_held_locking = {held}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"latency_words = {results[0]['latency']}")
    note(f"logic bench done in {clock.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report("logic")
    try:
        sys.exit(main())
    except (BenchError, RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        note(f"logic bench failed: {error}")
        sys.exit(1)

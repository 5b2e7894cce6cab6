"""The analog lane as the logic sees it, one 32-UI word at a time.

For the codes in force during a word the lane returns its 32 data and 32 edge decisions and
the comparator samples at UIs 0 and 16. The slicer input is

    s(t) = sum_k w_k(c_k) * sum_n a_n * p_k(t - t_n) + offset + noise,   t_n = start + n * ui_tx

with ui_tx = UI / (1 + ppm * 1e-6). Sinusoidal jitter moves every launch by
j(t) = sj_uipp * ui_tx / 2 * sin(2 pi sj_hz (t - start)), taken at the sampling instant, which
holds while its period is long against the pulse's main cursors. Noise alone sends Gaussian amplitudes of unit variance
for the symbols a_n, so it reaches s through the same pulses and taps as data. Data sample i of word w is taken at m * PERIOD + phi, plus
the data_fall offset for odd i, with m = 16 * w + i // 2. phi is the data interpolator's
unwrapped phase: a code change from c to c' moves it by the measured phase difference wrapped
into (-PERIOD / 2, PERIOD / 2], so the recovered clock follows the transmitter at any ppm.
Edge i lies between data i and i + 1."""
from dataclasses import dataclass, field

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from model import prbs
from model.cdr import EDGE_OFFSET, STEPS
from model.pulse import Pulses, Weights

UI = 62.5e-12
PERIOD = 2 * UI
WORD = 32
PERIODS_PER_WORD = WORD // 2
LAUNCH = 250e-12
TAPS = 4
MODULUS_FULL = 0.300
MODULUS_STEPS = 31
SAMPLED_UIS = (0, 16)
TRIP_CODES = (8, 14, 20)
PHASE_NAMES = ("data_rise", "data_fall", "edge_rise", "edge_fall")

# data-path offset at s at its 3-sigma budget, and the rms noise at s
OFFSET = 0.015
NOISE = 0.003
PRBS_STATE = 0x2A5A5A5A
NOISE_SEED = 20261221
LINE_STREAM = 1
KINDS = ("prbs31", "zero", "stuck", "noise")
TAIL_CHUNK = 4096


class LinkError(ValueError):
    pass


@dataclass
class Stimulus:
    """What the transmitter sends and what the slicers add to it."""
    kind: str = "prbs31"
    ppm: float = 0.0
    start: float = LAUNCH
    state: int = PRBS_STATE
    level: int = 1
    offset: float = OFFSET
    noise: float = NOISE
    seed: int = NOISE_SEED
    sj_uipp: float = 0.0
    sj_hz: float = 10e6

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LinkError(f"unknown stimulus {self.kind!r}; one of {', '.join(KINDS)}")
        for name in ("ppm", "start", "offset", "noise", "sj_uipp", "sj_hz"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise LinkError(f"stimulus {name} must be a finite number, not {value!r}")
        if abs(self.ppm) >= 1e4:
            raise LinkError(f"a clock offset of {self.ppm} ppm is not a clock offset")
        if self.start < 0:
            raise LinkError("the transmitter must start at or after deck time 0")
        if self.noise < 0:
            raise LinkError("the rms noise must not be negative")
        if self.sj_uipp < 0 or self.sj_hz <= 0:
            raise LinkError("sinusoidal jitter needs an amplitude of zero or more and a positive frequency")
        if self.level not in (-1, 1):
            raise LinkError("a stuck transmitter sits at +1 or -1")

    @property
    def ui_tx(self):
        return UI / (1 + self.ppm * 1e-6)

    def jitter(self, instants):
        """How late the transmitter's launches are at the given deck times."""
        if not self.sj_uipp:
            return np.zeros(np.shape(instants))
        phase = 2 * np.pi * self.sj_hz * (np.asarray(instants, dtype=float) - self.start)
        return 0.5 * self.sj_uipp * self.ui_tx * np.sin(phase)

    def symbols(self, count):
        if self.kind == "prbs31":
            return prbs.symbols(prbs.prbs31(count, state=self.state)).astype(float)
        if self.kind == "stuck":
            return np.full(count, float(self.level))
        if self.kind == "noise":
            return np.random.default_rng((self.seed, LINE_STREAM)).standard_normal(count)
        return np.zeros(count)

    def describe(self):
        source = {"prbs31": f"scrambled PRBS31 from state 0x{self.state:08X}",
                  "zero": "no transmitter",
                  "stuck": f"transmitter stuck at {self.level:+d} from its first bit",
                  "noise": f"Gaussian line noise of unit variance a UI from seed {self.seed}"}[self.kind]
        jitter = (f", {self.sj_uipp:g} UIpp of sinusoidal jitter at {self.sj_hz / 1e6:g} MHz" if self.sj_uipp
                  else "")
        return (f"{source}, {self.ppm:+g} ppm{jitter}, first bit launched at {self.start * 1e12:.2f} ps; "
                f"at s a data-path offset of {self.offset * 1e3:+.1f} mV and {self.noise * 1e3:.1f} mV rms "
                f"of Gaussian noise from seed {self.seed}")


@dataclass
class Comparators:
    """Input-referred offsets of the adaptation comparators, in volts.

    hi fires for s above R + hi and lo for s below -R + lo. sign[k] is tap k's sign comparator
    with its isolation stage, and fixed[k] the tap's own DC leftover, both referred to the tap's
    full-code part of s. The sign comparators' inputs swap on alternate strobes, so sign[k]
    changes sign with the chop while fixed[k] does not. chop is the state of the word's first
    sample, and the second sample always has the other state."""
    hi: float = 0.0
    lo: float = 0.0
    sign: tuple = (0.0,) * TAPS
    fixed: tuple = (0.0,) * TAPS
    chop: int = 0

    def __post_init__(self):
        for name in ("hi", "lo"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not abs(value) < 0.1:
                raise LinkError(f"comparator offset {name} must be a number of volts under 100 mV, not {value!r}")
        for name in ("sign", "fixed"):
            values = getattr(self, name)
            try:
                values = tuple(float(value) for value in values)
            except (TypeError, ValueError) as error:
                raise LinkError(f"comparator offsets {name} must be {TAPS} numbers") from error
            # referred to a tap's part of s, which is several times its tap, so the bound is wide
            if len(values) != TAPS or not all(abs(value) < 1.0 for value in values):
                raise LinkError(f"comparator offsets {name} must be {TAPS} finite values under 1 V")
            setattr(self, name, values)
        if self.chop not in (0, 1) or isinstance(self.chop, bool):
            raise LinkError(f"the first sample's chop state must be 0 or 1, not {self.chop!r}")

    @property
    def states(self):
        return np.array([self.chop, 1 - self.chop], dtype=np.uint8)

    def describe(self):
        return ("comparator offsets at s: hi {:+.1f} mV, lo {:+.1f} mV; tap signs ".format(1e3 * self.hi, 1e3 * self.lo)
                + ", ".join(f"{1e3 * value:+.1f}" for value in self.sign) + " mV swapped with the chop, taps' own "
                + ", ".join(f"{1e3 * value:+.1f}" for value in self.fixed) + f" mV; first sample's chop {self.chop}")


@dataclass
class Word:
    """One word's decisions, bit 0 earliest, and the comparator samples at UIs 0 and 16.

    sx holds the tap-sign comparators' raw decisions, inverted on a sample whose chop is 1.
    positions holds where in its bit data samples 0 and 1 fell, from the bit's launch."""
    data: np.ndarray
    edges: np.ndarray
    hi: np.ndarray
    lo: np.ndarray
    sx: np.ndarray
    cma_d: np.ndarray
    chop: np.ndarray
    data_times: np.ndarray = field(repr=False)
    edge_times: np.ndarray = field(repr=False)
    s_data: np.ndarray = field(repr=False)
    positions: np.ndarray = field(default=None, repr=False)

    @property
    def signs(self):
        """The tap signs with the swap undone, as the logic reads them."""
        return self.sx ^ self.chop[:, None]


def wrapped(value, span=PERIOD):
    """A phase difference wrapped into (-span / 2, span / 2]."""
    return span / 2 - np.mod(span / 2 - np.asarray(value, dtype=float), span)


def check_phases(phases):
    """The four measured phase tables, 64 finite values each."""
    if not isinstance(phases, dict):
        raise LinkError("the sampling phases must be a dict of four tables")
    tables = {}
    for name in PHASE_NAMES:
        if name not in phases:
            raise LinkError(f"the sampling phases lack {name}")
        table = np.asarray(phases[name], dtype=float)
        if table.shape != (STEPS,) or not np.all(np.isfinite(table)):
            raise LinkError(f"{name} must hold {STEPS} finite phases")
        tables[name] = np.mod(table, PERIOD)
    return tables


def sampling_offsets(phases):
    """Delays of data_fall, edge_rise and edge_fall after data_rise, per data code.

    Each lies in [0, PERIOD), and in a period they must come in the order data_rise,
    edge_rise, data_fall, edge_fall or the slicers would not alternate."""
    tables = check_phases(phases)
    edge = (np.arange(STEPS) + EDGE_OFFSET) % STEPS
    rise = tables["data_rise"]
    offsets = {"edge_rise": np.mod(tables["edge_rise"][edge] - rise, PERIOD),
               "data_fall": np.mod(tables["data_fall"] - rise, PERIOD),
               "edge_fall": np.mod(tables["edge_fall"][edge] - rise, PERIOD)}
    order = np.column_stack([np.zeros(STEPS), offsets["edge_rise"], offsets["data_fall"], offsets["edge_fall"]])
    bad = np.flatnonzero(np.any(np.diff(order, axis=1) <= 0, axis=1))
    if bad.size:
        raise LinkError(f"data and edge samples do not alternate at data code {int(bad[0])}")
    return rise, offsets


def comparator_levels(codes, hi_error, lo_error):
    """The levels at which the modulus comparators fire at every modulus code: R plus the trip
    error measured on transistors, interpolated between the measured codes and held beyond them.
    hi fires for s above its level and lo for s below minus its level."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or np.any(np.diff(codes) <= 0) or codes[0] < 0 \
            or codes[-1] > MODULUS_STEPS:
        raise LinkError(f"the trip codes must rise within 0 to {MODULUS_STEPS}")
    every = np.arange(MODULUS_STEPS + 1)
    ideal = every * MODULUS_FULL / MODULUS_STEPS
    levels = []
    for name, errors in (("hi_error", hi_error), ("lo_error", lo_error)):
        errors = np.asarray(errors, dtype=float)
        if errors.shape != codes.shape or not np.all(np.isfinite(errors)) or np.any(np.abs(errors) >= 0.1):
            raise LinkError(f"{name} must hold one finite error under 100 mV for each trip code")
        levels.append(ideal + np.interp(every, codes, errors))
    return tuple(levels)


class CursorTable:
    """Each tap's cursors p_k(phase + i * ui_tx) on the pulse grid's phases, i = 0 .. L - 1.

    Rows run over phases 0, step, 2 step, ... up to ui_tx, and columns are stored oldest
    symbol first so that a row meets a symbol window directly."""

    def __init__(self, pulses, ui_tx):
        if not isinstance(pulses, Pulses):
            raise LinkError("the pulses must be a model.pulse.Pulses")
        if pulses.taps.shape[0] != TAPS:
            raise LinkError(f"the pulses hold {pulses.taps.shape[0]} taps, not {TAPS}")
        if pulses.step >= ui_tx / 4:
            raise LinkError("the pulse grid is too coarse for the unit interval")
        self.step = pulses.step
        self.ui_tx = ui_tx
        self.phases = int(np.ceil(ui_tx / pulses.step - 1e-9)) + 1
        span = pulses.step * (pulses.taps.shape[1] - self.phases)
        self.length = int(np.floor(span / ui_tx + 1e-9)) + 1
        grid = pulses.step * np.arange(pulses.taps.shape[1])
        instants = (pulses.step * np.arange(self.phases))[:, None] + ui_tx * np.arange(self.length)[None, :]
        self.rows = np.empty((TAPS, self.phases, self.length))
        for tap in range(TAPS):
            values = np.interp(instants.ravel(), grid, pulses.taps[tap], left=0.0, right=0.0)
            self.rows[tap] = values.reshape(instants.shape)[:, ::-1]

        # tail past the measured pulse: one pole that continues the last cursor and takes the
        # pulse's sum to zero at every phase, because the AC coupling passes no DC
        sums = self.rows.sum(axis=2)
        last = self.rows[:, :, 0].mean(axis=1)
        total = sums.mean(axis=1)
        ended = np.abs(last) <= 1e-6 * np.abs(pulses.taps).max(axis=1)
        self.poles = np.zeros(TAPS)
        for tap in np.flatnonzero(~ended):
            self.poles[tap] = total[tap] / (total[tap] - last[tap])
            if not 0 < self.poles[tap] < 1:
                raise LinkError(f"tap {tap}: the pulse's last cursor does not lead its sum back to zero, "
                                "so its tail can't be extended")
        self.tails = np.where(ended[:, None], 0.0, -sums * (1 - self.poles[:, None]))

    def combined(self, gains):
        return np.tensordot(np.asarray(gains, dtype=float), self.rows, axes=1)


class Link:
    """The lane from the transmitter to the slicers, stepped one word at a time."""

    def __init__(self, pulses, weights, phases, stimulus, words, sign_lag=0.0, strobe_lag=0.0,
                 trip_codes=TRIP_CODES, hi_error=(0.0, 0.0, 0.0), lo_error=(0.0, 0.0, 0.0), comparators=None):
        for name, value in (("sign_lag", sign_lag), ("strobe_lag", strobe_lag)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not abs(value) <= PERIOD:
                raise LinkError(f"{name} must be a number of seconds within a clock period, not {value!r}")
        self.sign_lag = float(sign_lag)
        self.strobe_lag = float(strobe_lag)
        self.trips = (tuple(trip_codes), tuple(hi_error), tuple(lo_error))
        self.hi_levels, self.lo_levels = comparator_levels(trip_codes, hi_error, lo_error)
        self.comparators = Comparators() if comparators is None else comparators
        if not isinstance(self.comparators, Comparators):
            raise LinkError("the comparators must be a model.link.Comparators")
        if not isinstance(weights, Weights) or weights.table.shape[0] != TAPS:
            raise LinkError(f"the weights must be a model.pulse.Weights of {TAPS} taps")
        if not isinstance(stimulus, Stimulus):
            raise LinkError("the stimulus must be a model.link.Stimulus")
        if isinstance(words, bool) or not isinstance(words, (int, np.integer)) or words < 1:
            raise LinkError("the word count must be a positive integer")
        self.weights = weights
        self.stimulus = stimulus
        self.rise, self.offsets = sampling_offsets(phases)
        odd = np.arange(WORD) % 2 == 1
        self.half_periods = np.arange(WORD) // 2
        self.data_shifts = np.where(odd, self.offsets["data_fall"][:, None], 0.0)
        self.edge_shifts = np.where(odd, self.offsets["edge_fall"][:, None], self.offsets["edge_rise"][:, None])
        self.sampled = np.array(SAMPLED_UIS)
        self.table = CursorTable(pulses, stimulus.ui_tx)
        self.words = int(words)

        # the receiver can run ahead of the bits by at most one interpolator step a word
        count = int(words * (WORD * (1 + abs(stimulus.ppm) * 1e-6) + 1)) + self.table.length + 128
        self.lead = self.table.length + int(np.ceil(stimulus.start / stimulus.ui_tx)) + 64
        self.history = np.zeros(self.lead + count)
        self.history[self.lead:] = stimulus.symbols(count)
        self.windows = sliding_window_view(self.history, self.table.length)
        self.filtered = np.zeros((TAPS, self.history.size))
        self.filtered_to = 0
        self.tail_states = [0.0] * TAPS
        self.silent = stimulus.kind == "zero"
        self._combined = {}
        self.restart()

    def restart(self):
        """Back to word 0 with no code in force and the noise generator reseeded."""
        self.index = 0
        self.phi = None
        self.code = None
        self.generator = np.random.default_rng(self.stimulus.seed)

    def describe(self):
        lines = [self.stimulus.describe(),
                 f"pulses of {self.table.length} UI with linear interpolation between phases "
                 f"{self.table.step * 1e12:.2f} ps apart; symbols before the first bit are 0",
                 f"modulus R = code * {MODULUS_FULL:.3f} V / {MODULUS_STEPS} at s; the comparators sample "
                 f"s at UIs {SAMPLED_UIS[0]} and {SAMPLED_UIS[1]} of every word, at the data slicer's instant",
                 "a tap-sign comparator reads the sign of its tap's full-code part of s, and zero reads "
                 "as positive; a decision of s = 0 reads as 1"]
        codes, hi_error, lo_error = self.trips
        if any(hi_error) or any(lo_error):
            lines.append("the modulus comparators fire at R plus their trip errors on transistors, hi "
                         + ", ".join(f"{1e3 * value:+.1f}" for value in hi_error) + " mV and lo "
                         + ", ".join(f"{1e3 * value:+.1f}" for value in lo_error) + " mV at codes "
                         + ", ".join(f"{code:.0f}" for code in codes) + ", interpolated between them")
        if self.comparators != Comparators(chop=self.comparators.chop):
            lines.append(self.comparators.describe())
        if self.sign_lag or self.strobe_lag:
            lines.append(f"the tap-sign comparators read their taps {self.sign_lag * 1e12:+.2f} ps late and the "
                         f"modulus comparators read s {self.strobe_lag * 1e12:+.2f} ps after the data slicer")
        extended = [f"{1 / (1 - pole):.0f}" for pole in self.table.poles if pole]
        if extended:
            lines.append("past the pulse's end one pole carries each tap's tail to a zero sum, time constants "
                         + ", ".join(extended) + " UI")
        return lines

    def _gains(self, taps):
        """The tap weights at the codes and the cursor table they combine to."""
        key = tuple(taps)
        if key not in self._combined:
            if len(self._combined) > 64:
                self._combined.clear()
            gains = np.array([self.weights(tap, code) for tap, code in enumerate(key)])
            self._combined[key] = gains, self.table.combined(gains)
        return self._combined[key]

    def _move(self, code):
        if self.phi is None:
            self.phi = float(self.rise[code])
        elif code != self.code:
            self.phi += float(wrapped(self.rise[code] - self.rise[self.code]))
        self.code = code

    def instants(self, code):
        """Deck times of the next word's data and edge samples at a data code."""
        base = PERIOD * (PERIODS_PER_WORD * self.index + self.half_periods) + self.phi
        return base + self.data_shifts[code], base + self.edge_shifts[code]

    def _locate(self, instants):
        """Symbol windows and grid phases of the instants."""
        ui_tx = self.stimulus.ui_tx
        elapsed = instants - self.stimulus.start
        if self.stimulus.sj_uipp:
            elapsed = elapsed - self.stimulus.jitter(instants)
        newest = np.floor(elapsed / ui_tx).astype(np.int64)
        position = (elapsed - newest * ui_tx) / self.table.step
        row = np.minimum(np.floor(position).astype(np.int64), self.table.phases - 2)
        fraction = position - row
        window = newest + self.lead - self.table.length + 1
        if window.min() < 1 or window.max() >= self.windows.shape[0]:
            raise LinkError("a sample lies outside the transmitted bits; the receiver ran away")
        return window, row, fraction

    def _filter(self, last):
        """Each tap's tail state through history index last, filtered on in chunks as the samples
        reach it.

        The recursion is scipy's lfilter for b = [1] and a = [1, -pole] step by step, so the states
        are the same to the bit. A tap-sign comparator's part on a stuck line sinks into rounding
        once the tail has nearly cancelled the cursors, and its sign then hangs on the last bit of
        every sum."""
        start = self.filtered_to
        if last < start:
            return
        stop = min(max(last + 1, start + TAIL_CHUNK), self.history.size)
        symbols = self.history[start:stop].tolist()
        for tap, pole in enumerate(self.table.poles):
            state = self.tail_states[tap]
            states = []
            for symbol in symbols:
                state = pole * state + symbol
                states.append(state)
            self.filtered[tap, start:stop] = states
            self.tail_states[tap] = state
        self.filtered_to = stop

    def _tails(self, window, row, fraction):
        """Every tap's full-code tail past the cursor table, one row per tap."""
        self._filter(int(window.max()) - 1)
        tails = self.table.tails
        return ((1 - fraction) * tails[:, row] + fraction * tails[:, row + 1]) * self.filtered[:, window - 1]

    def _dot(self, window, rows, row, fraction):
        """Symbol windows against cursor rows, interpolated between neighbouring phases."""
        values = np.empty(row.size)
        for phase in np.unique(row):
            chosen = row == phase
            pair = self.windows[window[chosen]] @ rows[phase:phase + 2].T
            values[chosen] = pair[:, 0] + fraction[chosen] * (pair[:, 1] - pair[:, 0])
        return values

    def positions(self, instants):
        """Time from the launch of the bit each instant falls in, in seconds."""
        elapsed = np.asarray(instants, dtype=float) - self.stimulus.start - self.stimulus.jitter(instants)
        return np.mod(elapsed, self.stimulus.ui_tx)

    def parts(self, instants):
        """Each tap's full-code part of s at the instants, one row per tap."""
        return self._parts(*self._locate(np.asarray(instants, dtype=float)))

    def _parts(self, window, row, fraction):
        windows = self.windows[window]
        below = np.einsum("sl,ksl->ks", windows, self.table.rows[:, row])
        above = np.einsum("sl,ksl->ks", windows, self.table.rows[:, row + 1])
        return below + fraction * (above - below) + self._tails(window, row, fraction)

    def word(self, taps, code, modulus):
        """Step one word with the tap codes, the data interpolator code and the modulus code."""
        taps = check_taps(taps)
        code = check_code(code, STEPS - 1, "data interpolator code")
        modulus = check_code(modulus, MODULUS_STEPS, "modulus code")
        if self.index >= self.words:
            raise LinkError(f"the link was built for {self.words} words")
        self._move(code)
        data_times, edge_times = self.instants(code)
        sampled = self.sampled
        # a slow isolation stage hands its comparator the tap as it was sign_lag earlier, and a
        # late strobe reads s strobe_lag after the data slicer
        if self.silent:
            signal = np.zeros(2 * WORD)
        else:
            window, row, fraction = self._locate(np.concatenate([data_times, edge_times,
                                                                 data_times[sampled] - self.sign_lag]))
            decided = slice(0, 2 * WORD)
            gains, combined = self._gains(taps)
            signal = (self._dot(window[decided], combined, row[decided], fraction[decided])
                      + gains @ self._tails(window[decided], row[decided], fraction[decided]))
        s = signal + self.stimulus.offset + self.generator.normal(0.0, self.stimulus.noise, 2 * WORD)
        decisions = (s >= 0).astype(np.uint8)
        data, edges = decisions[:WORD], decisions[WORD:]

        value = s[sampled]
        comparators = self.comparators
        if self.silent:
            parts = np.zeros((len(SAMPLED_UIS), TAPS))
        else:
            signs = slice(2 * WORD, None)
            parts = self._parts(window[signs], row[signs], fraction[signs]).T
            if self.strobe_lag:
                late = data_times[sampled] + self.strobe_lag
                value = value - signal[:WORD][sampled] + self.parts(late).T @ gains

        # swapped inputs invert the tap's part and its own offset, never the comparator's
        chop = comparators.states
        swap = np.where(chop[:, None] == 1, -1.0, 1.0)
        sx = (swap * (parts + np.asarray(comparators.fixed)) + np.asarray(comparators.sign) >= 0).astype(np.uint8)
        self.index += 1
        return Word(data=data, edges=edges, hi=(value > self.hi_levels[modulus] + comparators.hi).astype(np.uint8),
                    lo=(value < -self.lo_levels[modulus] + comparators.lo).astype(np.uint8), sx=sx,
                    cma_d=data[sampled].copy(), chop=chop, data_times=data_times, edge_times=edge_times,
                    s_data=s[:WORD], positions=self.positions(data_times[:2]))


def check_taps(taps):
    values = list(taps)
    if len(values) != TAPS:
        raise LinkError(f"{TAPS} tap codes are needed, not {len(values)}")
    return tuple(check_code(value, 15, f"tap {tap} code", low=-15) for tap, value in enumerate(values))


def check_code(value, high, name, low=0):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise LinkError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise LinkError(f"{name} {value} is outside {low} to {high}")
    return int(value)


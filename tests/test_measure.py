import pathlib

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError
from model import prbs

CASES = pathlib.Path(__file__).resolve().parent / "cases"
UI = 62.5e-12


def nrz(bits, amplitude, edge, start=0.0, step=UI / 250, tail=4, jitter=0.0):
    """Differential NRZ with straight edges of the given length, the first bit launched at start.

    Each edge is centred on its boundary, moved by +jitter at odd boundaries and -jitter at even."""
    time = np.arange(-UI, start + (len(bits) + tail) * UI, step)
    levels = amplitude * (2 * np.asarray(bits) - 1)
    wave = np.full(time.size, levels[0], dtype=float)
    for index in range(1, len(bits)):
        boundary = start + index * UI + (jitter if index % 2 else -jitter)
        ramp = np.clip((time - boundary + edge / 2) / edge, 0, 1)
        wave += (levels[index] - levels[index - 1]) * ramp
    return time, wave


def clocked_words(words, vdd=0.7, period=8 * UI, delay=3 * UI):
    """A clk2g waveform and parallel outputs that change half a period before each rising edge."""
    step = UI / 20
    time = np.arange(0, (len(words) + 2) * period, step)
    clock = np.where(((time - delay) % period) < period / 2, vdd, 0.0)
    clock[time < delay] = 0.0
    outputs = np.zeros((time.size, len(words[0])))
    for index, word in enumerate(words):
        held = (time >= delay + index * period - period / 2) & (time < delay + (index + 1) * period - period / 2)
        outputs[held] = vdd * np.asarray(word)
    return time, clock, outputs


# rising edges

def test_rising_edges_of_a_sine_fall_on_its_upward_crossings():
    time = np.linspace(0, 1e-9, 20001)
    wave = np.sin(2 * np.pi * 4e9 * time)
    edges = measure.rising_edges(time, wave, 0.0)
    assert edges[:3] == pytest.approx([250e-12, 500e-12, 750e-12], abs=0.05e-12)


def test_rising_edges_ignore_falling_ones():
    time = np.linspace(0, 1e-9, 1001)
    ramp_down = 1 - time / 1e-9
    assert measure.rising_edges(time, ramp_down, 0.5).size == 0
    assert measure.rising_edges(time, 1 - ramp_down, 0.5) == pytest.approx([0.5e-9], abs=1e-15)


# serialising and aligning

def test_serialise_reads_output_zero_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1]]
    time, clock, outputs = clocked_words(words)
    bits, captured = measure.serialise(time, clock, outputs, 0.35)
    assert bits[:16].tolist() == words[0] + words[1]
    assert captured[:8] == pytest.approx([3 * UI] * 8, abs=UI / 10)
    assert captured[8] - captured[0] == pytest.approx(8 * UI, abs=UI / 10)


def test_serialise_fails_without_a_clock_edge():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.serialise(time, np.zeros(time.size), np.zeros((time.size, 8)), 0.35)


def test_serialise_fails_on_a_nan_output():
    time, clock, outputs = clocked_words([[1] * 8, [0] * 8])
    outputs[5, 3] = np.nan
    with pytest.raises(MeasureError):
        measure.serialise(time, clock, outputs, 0.35)


def test_align_finds_the_offset_and_counts_errors():
    sent = prbs.prbs7(400)
    received = np.concatenate([[1, 0, 1], sent[20:380]])
    received[3 + 70 - 20] ^= 1
    received[3 + 300 - 20] ^= 1
    result = measure.align(received, sent, 64, 256)
    assert result == {"offset": 17, "bits": 256, "errors": 2}


@pytest.mark.parametrize("flipped", [(64, 65, 66), (317, 318, 319)])
def test_align_counts_errors_at_either_end_of_the_checked_bits(flipped):
    sent = prbs.prbs7(400)
    received = sent[10:390].copy()
    for index in flipped:
        received[index - 10] ^= 1
    assert measure.align(received, sent, 64, 256)["errors"] == 3


def test_align_reports_an_inverted_stream_as_errors():
    sent = prbs.prbs7(400)
    result = measure.align(1 - sent[10:390], sent, 64, 256)
    assert result["errors"] > 100


def test_align_fails_when_the_received_stream_is_too_short():
    sent = prbs.prbs7(400)
    with pytest.raises(MeasureError):
        measure.align(sent[100:200], sent, 64, 256)


def test_align_fails_on_a_bit_that_is_not_zero_or_one():
    sent = prbs.prbs7(400)
    received = sent.copy()
    received[100] = 2
    with pytest.raises(MeasureError):
        measure.align(received, sent, 64, 256)


# eye

def test_eye_of_straight_edges_has_its_known_height_width_and_delay():
    bits = prbs.prbs7(140)
    time, wave = nrz(bits, 0.05, UI / 4, tail=14, jitter=UI / 8)
    wave = np.interp(time, time + 10 * UI, wave)
    result = measure.eye(time, wave, 4 * UI, UI, bits[4:130], 9.6 * UI, 11.4 * UI)
    assert result["height"] == pytest.approx(0.100, abs=0.5e-3)
    assert result["width"] == pytest.approx(0.75, abs=0.01)
    assert result["delay"] == pytest.approx(10.5 * UI, abs=0.26 * UI)


def test_eye_width_of_edges_without_jitter_is_one_ui():
    bits = prbs.prbs7(140)
    time, wave = nrz(bits, 0.05, UI / 4)
    result = measure.eye(time, wave, 4 * UI, UI, bits[4:130], -0.4 * UI, 1.4 * UI)
    assert result["width"] == pytest.approx(1.0, abs=0.01)


def test_eye_of_an_inverted_waveform_is_closed():
    bits = prbs.prbs7(140)
    time, wave = nrz(bits, 0.05, UI / 4)
    result = measure.eye(time, -wave, 4 * UI, UI, bits[4:130], -0.4 * UI, 1.4 * UI)
    assert result["height"] < 0
    assert result["width"] == 0


@pytest.mark.parametrize("where", [5, 120])
def test_eye_height_is_set_by_the_lowest_one_wherever_it_sits(where):
    bits = prbs.prbs7(140)
    inside = [index for index in range(5, 129) if bits[index - 1] and bits[index] and bits[index + 1]]
    dip = min(inside, key=lambda index: abs(index - where))
    time, wave = nrz(bits, 0.05, UI / 4)
    wave -= np.where((time > (dip - 0.5) * UI) & (time < (dip + 1.5) * UI), 0.02, 0.0)
    result = measure.eye(time, wave, 4 * UI, UI, bits[4:130], -0.4 * UI, 1.4 * UI)
    assert result["height"] == pytest.approx(0.080, abs=0.5e-3)


@pytest.mark.parametrize("order", [(0.05, 0.03), (0.03, 0.05)])
def test_eye_height_is_the_inner_opening_for_unequal_levels_in_either_order(order):
    high, low = order
    bits = prbs.prbs7(140)
    time, upper = nrz(bits, high, UI / 4)
    _, lower = nrz(bits, low, UI / 4)
    wave = np.where(upper > 0, upper, lower)
    result = measure.eye(time, wave, 4 * UI, UI, bits[4:130], -0.4 * UI, 1.4 * UI)
    assert result["height"] == pytest.approx(high + low, abs=0.5e-3)


def test_eye_fails_when_the_waveform_does_not_cover_the_bits():
    bits = prbs.prbs7(140)
    time, wave = nrz(bits, 0.05, UI / 4)
    with pytest.raises(MeasureError):
        measure.eye(time[:2000], wave[:2000], 4 * UI, UI, bits[4:130], -0.4 * UI, 1.4 * UI)


def test_eye_fails_when_the_open_region_reaches_the_searched_edge():
    bits = prbs.prbs7(140)
    time, wave = nrz(bits, 0.05, UI / 4)
    with pytest.raises(MeasureError):
        measure.eye(time, wave, 4 * UI, UI, bits[4:130], 0.4 * UI, 0.6 * UI)


def test_eye_fails_on_bits_of_one_level():
    time, wave = nrz([1] * 40, 0.05, UI / 4)
    with pytest.raises(MeasureError):
        measure.eye(time, wave, 0.0, UI, [1] * 30, -0.4 * UI, 0.9 * UI)


# energy

def test_energy_of_a_steady_current():
    time = np.linspace(0, 20e-9, 2001)
    current = np.full(time.size, -10e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 2e-9, 18e-9, 16e9)
    assert energy == pytest.approx(10e-3 * 0.7 / 16e9, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-10e-3, -30e-3), (-30e-3, -10e-3)])
def test_energy_averages_a_step_in_either_order(first, second):
    time = np.linspace(0, 20e-9, 2001)
    current = np.where(time < 10e-9, first, second)
    energy = measure.energy_per_bit(time, current, 0.7, 5e-9, 15e-9, 16e9)
    assert energy == pytest.approx(20e-3 * 0.7 / 16e9, rel=1e-3)


def test_energy_fails_when_the_supply_absorbs_current():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.full(time.size, 5e-3), 0.7, 2e-9, 18e-9, 16e9)


def test_energy_fails_outside_the_waveform():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.full(time.size, -5e-3), 0.7, 2e-9, 25e-9, 16e9)


def test_energy_fails_on_a_garbled_waveform():
    data = np.loadtxt(CASES / "lane_current_garbled.txt", ndmin=2)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(data[:, 0], data[:, 1], 0.7, 1e-9, 2e-9, 16e9)


def test_energy_fails_when_time_runs_backwards():
    time = np.array([0.0, 1e-9, 0.5e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.full(4, -1e-3), 0.7, 0.1e-9, 1.9e-9, 16e9)


# votes

def test_votes_of_an_early_clock():
    data = [0, 1, 1, 0, 1, 0]
    edges = [0, 1, 1, 0, 1, 0]
    assert measure.votes(data, edges) == {"early": 4, "late": 0, "balance": 1.0}


def test_votes_of_a_late_clock():
    data = [0, 1, 1, 0, 1, 0]
    edges = [1, 1, 0, 1, 0, 0]
    assert measure.votes(data, edges) == {"early": 0, "late": 4, "balance": -1.0}


def test_votes_balance_in_either_order():
    data = [0, 1, 0, 1, 0, 1, 0]
    mostly_early = measure.votes(data, [0, 1, 0, 1, 0, 0, 0])
    mostly_late = measure.votes(data, [0, 0, 1, 0, 1, 0, 0])
    assert (mostly_early["early"], mostly_early["late"]) == (5, 1)
    assert (mostly_late["early"], mostly_late["late"]) == (1, 5)
    assert mostly_early["balance"] == pytest.approx(4 / 6)
    assert mostly_late["balance"] == pytest.approx(-4 / 6)


def test_votes_fail_without_transitions():
    with pytest.raises(MeasureError):
        measure.votes([1, 1, 1, 1], [1, 0, 1, 0])


def test_votes_fail_on_unequal_streams():
    with pytest.raises(MeasureError):
        measure.votes([0, 1, 0], [0, 1])


# pulses from AC responses

def ac_grid():
    return np.concatenate([np.logspace(2, 8, 241), np.arange(120e6, 8e9 + 1, 20e6)])


def test_pulse_through_a_pure_delay_keeps_its_area_and_centre():
    frequency = ac_grid()
    response = np.exp(-2j * np.pi * frequency * 1e-9)
    instants = np.arange(0, 3e-9, 0.25e-12)
    pulse = measure.pulses_from_ac(frequency, [response], instants, 0.8, UI, 15e-12, 2e9)[0]
    area = np.trapezoid(pulse, instants)
    assert area == pytest.approx(0.8 * UI, rel=0.01)
    assert np.trapezoid(pulse * instants, instants) / area == pytest.approx(1e-9 + (UI + 15e-12) / 2, abs=1e-12)
    assert np.abs(pulse[instants > 1.6e-9]).max() < 1e-4 * pulse.max()


def test_pulse_through_a_high_pass_has_its_exponential_tail():
    frequency = ac_grid()
    tau = 100e-9
    response = 2j * np.pi * frequency * tau / (1 + 2j * np.pi * frequency * tau)
    instants = np.array([20e-9, 60e-9])
    centre = (UI + 15e-12) / 2
    tail = measure.pulses_from_ac(frequency, [response], instants, 0.8, UI, 15e-12, 2e9)[0]
    expected = -0.8 * UI / tau * np.exp(-(instants - centre) / tau)
    assert tail == pytest.approx(expected, rel=0.01)


def test_pulses_of_two_responses_scale_independently():
    frequency = ac_grid()
    response = np.exp(-2j * np.pi * frequency * 1e-9) / (1 + 1j * frequency / 5e9)
    instants = np.arange(0.9e-9, 1.3e-9, 1e-12)
    one, other = measure.pulses_from_ac(frequency, [response, -2 * response], instants, 0.8, UI, 15e-12, 2e9)
    assert other == pytest.approx(-2 * one, abs=1e-9)


def test_pulse_fails_on_a_nan_in_the_response():
    frequency = ac_grid()
    response = np.ones(frequency.size, dtype=complex)
    response[300] = np.nan
    with pytest.raises(MeasureError):
        measure.pulses_from_ac(frequency, [response], np.array([1e-9]), 0.8, UI, 15e-12, 2e9)


def test_pulse_fails_on_a_sweep_that_stops_short():
    frequency = np.logspace(2, 9, 200)
    with pytest.raises(MeasureError):
        measure.pulses_from_ac(frequency, [np.ones(200, dtype=complex)], np.array([1e-9]), 0.8, UI, 15e-12, 2e9)


def test_pulse_fails_on_a_frequency_column_out_of_order():
    frequency = ac_grid()[::-1]
    with pytest.raises(MeasureError):
        measure.pulses_from_ac(frequency, [np.ones(frequency.size, dtype=complex)], np.array([1e-9]),
                               0.8, UI, 15e-12, 2e9)


# comparator aperture

def test_decision_flip_lies_between_the_last_seen_and_the_first_missed_step():
    offsets = np.arange(-5, 6) * 1e-12
    decisions = np.where(offsets < 2.5e-12, 1, -1)
    assert measure.decision_flip(offsets, decisions) == pytest.approx(2.5e-12)
    assert measure.decision_flip(offsets + 4e-12, decisions) == pytest.approx(6.5e-12)


@pytest.mark.parametrize("decisions", [[-1, -1, 1, 1], [1, -1, 1, -1], [1, 1, 1, 1], [1, 0, -1, -1]])
def test_decision_flip_fails_unless_decisions_go_once_from_seen_to_missed(decisions):
    with pytest.raises(MeasureError):
        measure.decision_flip([0.0, 1e-12, 2e-12, 3e-12], decisions)


# edge timing

def crossing_wave(bits, shifts, edge=20e-12, step=0.25e-12):
    """NRZ from bit 0 at t = 0 whose boundary after bit k crosses zero at (k + 1) * UI + shifts[k]."""
    time = np.arange(-UI, (len(bits) + 2) * UI, step)
    levels = 2.0 * np.asarray(bits) - 1
    wave = np.full(time.size, levels[0])
    for index in range(1, len(bits)):
        boundary = index * UI + shifts[index - 1]
        wave += (levels[index] - levels[index - 1]) * np.clip((time - boundary + edge / 2) / edge, 0, 1)
    return time, wave


def sampled(time, wave, instants):
    return (np.interp(instants, time, wave) > 0).astype(int)


@pytest.fixture
def edge_case():
    generator = np.random.default_rng(7)
    bits = prbs.prbs7(200)
    shifts = generator.uniform(-2e-12, 2e-12, bits.size)
    time, wave = crossing_wave(bits, shifts)
    # five spare clock crossings ahead of the first bit, each 10 ps ahead of its boundary
    clocks = (np.arange(-4, bits.size) * UI) - 10e-12
    decisions = clocks[5:5 + bits.size - 1] + 10.3e-12
    return {"bits": bits, "shifts": shifts, "time": time, "wave": wave, "clocks": clocks,
            "edges": sampled(time, wave, decisions)}


DELAYS = np.arange(-UI / 2, UI / 2, 0.05e-12)


def test_zero_crossings_of_a_sine_and_their_directions():
    time = np.linspace(0, 1e-9, 20001)
    found, sense = measure.zero_crossings(time, np.sin(2 * np.pi * 3e9 * time + 0.1))
    expected = (np.arange(1, 7) * np.pi - 0.1) / (2 * np.pi * 3e9)
    assert found == pytest.approx(expected, abs=1e-15)
    assert list(sense) == [-1, 1, -1, 1, -1, 1]


def test_decision_delay_finds_the_shift_and_delay_between_the_crossings(edge_case):
    found = measure.decision_delay(edge_case["time"], edge_case["wave"], edge_case["clocks"], edge_case["edges"],
                                   range(0, 11), DELAYS)
    assert found["shift"] == 5
    assert found["delay"] == pytest.approx(10.3e-12, abs=0.15e-12)
    assert found["agreement"] == 1.0 and found["runner_up"] < 0.9


def test_decision_delay_fails_on_an_inverted_wave(edge_case):
    with pytest.raises(MeasureError):
        measure.decision_delay(edge_case["time"], -edge_case["wave"], edge_case["clocks"], edge_case["edges"],
                               range(0, 11), DELAYS)


def test_decision_delay_fails_on_swapped_edge_bits(edge_case):
    edges = edge_case["edges"].copy()
    edges[:-1:2], edges[1::2] = edge_case["edges"][1::2], edge_case["edges"][:-1:2]
    with pytest.raises(MeasureError):
        measure.decision_delay(edge_case["time"], edge_case["wave"], edge_case["clocks"], edges, range(0, 11), DELAYS)


def test_decision_delay_fails_where_every_transition_votes_one_way(edge_case):
    edges = sampled(edge_case["time"], edge_case["wave"], edge_case["clocks"][5:5 + edge_case["bits"].size - 1] + 14e-12)
    with pytest.raises(MeasureError, match="pin"):
        measure.decision_delay(edge_case["time"], edge_case["wave"], edge_case["clocks"], edges, range(0, 11), DELAYS)


@pytest.mark.parametrize("change", ["nan", "bits", "clocks", "empty"])
def test_decision_delay_fails_on_garbled_input(edge_case, change):
    wave, edges, clocks = edge_case["wave"].copy(), edge_case["edges"].copy(), edge_case["clocks"].copy()
    if change == "nan":
        wave[100] = np.nan
    elif change == "bits":
        edges[3] = 2
    elif change == "clocks":
        clocks = clocks[::-1]
    else:
        edges = edges[:0]
    with pytest.raises(MeasureError):
        measure.decision_delay(edge_case["time"], wave, clocks, edges, range(0, 11), DELAYS)


def test_phase_errors_are_each_crossing_less_its_instant(edge_case):
    bits, shifts = edge_case["bits"], edge_case["shifts"]
    change = np.nonzero(bits[:-1] != bits[1:])[0]
    instants = (change + 1) * UI + 0.3e-12
    errors = measure.phase_errors(edge_case["time"], edge_case["wave"], instants,
                                  np.where(bits[change + 1] == 1, 1, -1), UI / 2)
    assert errors == pytest.approx(shifts[change] - 0.3e-12, abs=0.02e-12)


def test_phase_errors_fail_on_a_swapped_direction(edge_case):
    bits = edge_case["bits"]
    change = np.nonzero(bits[:-1] != bits[1:])[0]
    with pytest.raises(MeasureError, match="crossing"):
        measure.phase_errors(edge_case["time"], edge_case["wave"], (change + 1) * UI,
                             np.where(bits[change + 1] == 1, -1, 1), UI / 2)


@pytest.mark.parametrize("instants, directions", [([], []), ([np.nan], [1]), ([1e-10], [0]), ([1e-10, 2e-10], [1])])
def test_phase_errors_fail_on_garbled_instants(edge_case, instants, directions):
    with pytest.raises(MeasureError):
        measure.phase_errors(edge_case["time"], edge_case["wave"], instants, directions, UI / 2)


@pytest.mark.parametrize("expected, offset", [(10e-12, 3e-12), (120e-12, 8e-12), (3e-12, -5e-12)])
def test_phase_offset_wraps_round_the_period(expected, offset):
    period = 125e-12
    times = expected + offset + period * np.arange(20) + np.linspace(-0.2e-12, 0.2e-12, 20)
    assert measure.phase_offset(times, expected, period) == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("times", [[], [np.nan, 1e-12], np.linspace(0, 125e-12, 50, endpoint=False)])
def test_phase_offset_fails_without_a_common_phase(times):
    with pytest.raises(MeasureError):
        measure.phase_offset(times, 0.0, 125e-12)


# x3 against x0 delayed

LEVEL = 0.06
LINE_DELAY = 190e-12


def line_pair(scale=1.0, delay=LINE_DELAY):
    bits = prbs.prbs7(160)
    time, wave = nrz(bits, LEVEL, 20e-12, tail=8)
    return time, wave, scale * np.interp(time - delay, time, wave)


def checked(time, wave):
    return measure.bit_centres(time, wave, 10 * UI - 3e-12, UI, 127)


def test_bit_centres_sit_half_a_ui_after_the_crossings():
    time, wave, _ = line_pair()
    centres = checked(time, wave)
    assert centres.size == 127
    assert centres[0] == pytest.approx(10.5 * UI, abs=0.01e-12)
    assert np.diff(centres) == pytest.approx(np.full(126, UI))


def test_bit_centres_of_a_late_wave_move_with_it():
    time, wave, _ = line_pair()
    late = np.interp(time - 7e-12, time, wave)
    assert checked(time, late)[0] == pytest.approx(10.5 * UI + 7e-12, abs=0.01e-12)


def test_copy_delay_of_a_scaled_copy():
    time, wave, copy = line_pair(1.03)
    assert measure.copy_delay(time, wave, copy, 10 * UI, 137 * UI, 1.5 * UI, 4.5 * UI) == pytest.approx(
        LINE_DELAY, abs=0.05e-12)


def test_copy_delay_between_search_steps():
    time, wave, copy = line_pair(delay=LINE_DELAY + 0.2e-12)
    assert measure.copy_delay(time, wave, copy, 10 * UI, 137 * UI, 1.5 * UI, 4.5 * UI) == pytest.approx(
        LINE_DELAY + 0.2e-12, abs=0.05e-12)


@pytest.mark.parametrize("delay", [-LINE_DELAY, 6 * UI])
def test_copy_outside_the_search_fails(delay):
    time, wave, copy = line_pair(delay=delay)
    with pytest.raises(MeasureError):
        measure.copy_delay(time, wave, copy, 10 * UI, 137 * UI, 1.5 * UI, 4.5 * UI)


def test_inverted_copy_fails():
    time, wave, copy = line_pair(-1.0)
    with pytest.raises(MeasureError):
        measure.copy_delay(time, wave, copy, 10 * UI, 137 * UI, 1.5 * UI, 4.5 * UI)


@pytest.mark.parametrize("scale, error", [(1.03, 3.0), (0.97, 3.0), (2.0, 100.0), (0.5, 50.0), (1.0, 0.0)])
def test_copy_error_of_a_scaled_copy(scale, error):
    time, wave, copy = line_pair(scale)
    centres = checked(time, wave)
    scale_used = measure.peak(time, wave, centres[0] - UI / 2, centres[-1] + UI / 2)
    assert scale_used == pytest.approx(LEVEL)
    assert measure.copy_error_pct(time, wave, copy, LINE_DELAY, centres, scale_used) == pytest.approx(error, abs=0.01)


def test_copy_error_with_the_delay_of_the_wrong_sign_shows():
    time, wave, copy = line_pair()
    centres = checked(time, wave)
    assert measure.copy_error_pct(time, wave, copy, -LINE_DELAY, centres, LEVEL) > 100


@pytest.mark.parametrize("first, second", [(2e-3, -5e-3), (-5e-3, 2e-3), (5e-3, -2e-3)])
def test_copy_error_is_the_largest_in_either_order(first, second):
    time, wave, copy = line_pair()
    centres = checked(time, wave)
    for index, bump in ((20, first), (90, second)):
        copy = copy + bump * (np.abs(time - centres[index] - LINE_DELAY) < UI / 4)
    assert measure.copy_error_pct(time, wave, copy, LINE_DELAY, centres, LEVEL) == pytest.approx(
        100 * 5e-3 / LEVEL, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_takes_either_sign(sign):
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.03 * np.sin(2e10 * time)
    wave[400] = -sign * 0.05
    wave[600] = sign * 0.07
    assert measure.peak(time, wave, 0.1e-9, 0.9e-9) == pytest.approx(0.07)
    assert measure.peak(time, wave, 0.1e-9, 0.5e-9) == pytest.approx(0.05)


def garble(kind, time, wave, copy):
    if kind == "nan":
        copy = copy.copy()
        copy[len(copy) // 2] = np.nan
    elif kind == "short":
        copy = copy[:-5]
    elif kind == "backwards":
        time = time[::-1]
    return time, wave, copy


@pytest.mark.parametrize("kind", ["nan", "short", "backwards"])
def test_garbled_copies_fail(kind):
    time, wave, copy = garble(kind, *line_pair())
    centres = 10.5 * UI + UI * np.arange(127)
    with pytest.raises(MeasureError):
        measure.copy_delay(time, wave, copy, 10 * UI, 137 * UI, 1.5 * UI, 4.5 * UI)
    with pytest.raises(MeasureError):
        measure.copy_error_pct(time, wave, copy, LINE_DELAY, centres, LEVEL)


def test_instants_past_the_copy_fail():
    time, wave, copy = line_pair()
    with pytest.raises(MeasureError, match="outside"):
        measure.copy_error_pct(time, wave, copy, LINE_DELAY, [10 * UI, time[-1] - 10e-12], LEVEL)
    with pytest.raises(MeasureError, match="scale positive"):
        measure.copy_error_pct(time, wave, copy, LINE_DELAY, [10 * UI, 20 * UI], 0.0)


def test_flat_wave_has_no_bits_or_peak():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        measure.bit_centres(time, np.zeros(time.size), 1e-9, UI, 50)
    with pytest.raises(MeasureError):
        measure.peak(time, np.zeros(time.size), 1e-9, 5e-9)


# a wave against a run at a smaller swing

SWING_RATIO = 4.0


def swing_pair(bend=None):
    """A wave and a run at a quarter of its swing on its own time points, the first wave bent by
    bend * tanh(wave / bend) where bend is given."""
    bits = prbs.prbs7(160)
    time, wave = nrz(bits, LEVEL, 20e-12, tail=8)
    small_time, small = nrz(bits, LEVEL / SWING_RATIO, 20e-12, tail=8, step=UI / 170)
    if bend is not None:
        wave = bend * np.tanh(wave / bend)
    return time, wave, small_time, small


def test_a_linear_pair_has_no_scaled_error():
    time, wave, small_time, small = swing_pair()
    centres = checked(time, wave)
    assert measure.scaled_error_pct(time, wave, small_time, small, SWING_RATIO, centres, LEVEL) == pytest.approx(
        0.0, abs=1e-9)


def test_a_tanh_bend_gives_its_own_figure():
    time, wave, small_time, small = swing_pair(0.1)
    centres = checked(time, wave)
    top = measure.peak(time, wave, centres[0] - UI / 2, centres[-1] + UI / 2)
    assert top == pytest.approx(0.1 * np.tanh(0.6))
    expected = 100 * (LEVEL / (0.1 * np.tanh(0.6)) - 1)
    assert expected == pytest.approx(11.72, abs=0.01)
    assert measure.scaled_error_pct(time, wave, small_time, small, SWING_RATIO, centres, top) == pytest.approx(
        expected, abs=1e-6)


@pytest.mark.parametrize("ratio, error", [(SWING_RATIO / 2, 50.0), (2 * SWING_RATIO, 100.0)])
def test_a_wrong_swing_ratio_shows(ratio, error):
    time, wave, small_time, small = swing_pair()
    centres = checked(time, wave)
    assert measure.scaled_error_pct(time, wave, small_time, small, ratio, centres, LEVEL) == pytest.approx(
        error, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.5e-3, -1.25e-3), (-1.25e-3, 0.5e-3), (1.25e-3, -0.5e-3)])
def test_scaled_error_is_the_largest_in_either_order(first, second):
    time, wave, small_time, small = swing_pair()
    centres = checked(time, wave)
    for index, bump in ((20, first), (90, second)):
        small = small + bump * (np.abs(small_time - centres[index]) < UI / 4)
    assert measure.scaled_error_pct(time, wave, small_time, small, SWING_RATIO, centres, LEVEL) == pytest.approx(
        100 * SWING_RATIO * 1.25e-3 / LEVEL, abs=1e-6)


@pytest.mark.parametrize("kind", ["nan", "short", "backwards"])
def test_garbled_runs_have_no_scaled_error(kind):
    time, wave, small_time, small = swing_pair()
    centres = 10.5 * UI + UI * np.arange(127)
    with pytest.raises(MeasureError):
        measure.scaled_error_pct(*garble(kind, time, wave, wave)[::2], small_time, small, SWING_RATIO, centres, LEVEL)
    with pytest.raises(MeasureError):
        measure.scaled_error_pct(time, wave, *garble(kind, small_time, small, small)[::2], SWING_RATIO, centres,
                                 LEVEL)


@pytest.mark.parametrize("ratio, scale", [(0.0, LEVEL), (-SWING_RATIO, LEVEL), (np.nan, LEVEL), (SWING_RATIO, 0.0)])
def test_scaled_error_needs_a_positive_ratio_and_scale(ratio, scale):
    time, wave, small_time, small = swing_pair()
    with pytest.raises(MeasureError, match="finite and positive"):
        measure.scaled_error_pct(time, wave, small_time, small, ratio, checked(time, wave), scale)


def test_instants_past_the_small_run_fail():
    time, wave, small_time, small = swing_pair()
    keep = small_time < 100 * UI
    instants = [20 * UI, 120 * UI]
    assert measure.scaled_error_pct(time, wave, small_time, small, SWING_RATIO, instants, LEVEL) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.scaled_error_pct(time, wave, small_time[keep], small[keep], SWING_RATIO, instants, LEVEL)

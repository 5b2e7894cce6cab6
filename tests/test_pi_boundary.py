import pathlib
import random
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pi_boundary as bench  # noqa: E402
from benches.pi import MeasurementError  # noqa: E402

PERIOD = bench.PERIOD
VDD = 0.7
GRID = 0.5e-12
RAMP = 4e-12


def line(name):
    return bench.LINE_NAMES.index(name)


def wave(time, rises, falls, ramp=RAMP):
    """A 0 to VDD wave with linear edges centred on the given crossing times, low before the first rise."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    values = np.zeros_like(time)
    level = 0.0
    for (start, target), following in zip(edges, edges[1:] + [(np.inf, None)]):
        ramp_start, ramp_stop = start - ramp / 2, start + ramp / 2
        inside = (time >= ramp_start) & (time < following[0] - ramp / 2)
        fraction = np.clip((time[inside] - ramp_start) / ramp, 0, 1)
        values[inside] = level + (target - level) * fraction
        level = target
    return VDD * values


# control words

def test_decoded_phase_follows_the_code():
    phases = [bench.slot_phase(bench.word(code)) for code in range(64)]
    for code, phase in enumerate(phases):
        assert bench.circular_distance(phase, code) < 1.0
    assert phases[0] == pytest.approx(0.0) and phases[16] == pytest.approx(16.0)
    assert phases[32] == pytest.approx(32.0) and phases[48] == pytest.approx(48.0)


@pytest.mark.parametrize("bad", [(0,) * 19, (0,) * 19 + (2,)])
def test_decoded_phase_refuses_a_garbled_word(bad):
    with pytest.raises(ValueError):
        bench.slot_phase(bad)


def test_worst_split_at_the_shared_slot_boundaries_turns_the_output_over():
    # quad1 falling ahead of quad2 leaves slot a on +i with 16 units, half a turn from both codes
    early = bench.worst_split(31, 32)
    assert early == (line("therm0"), line("quad1"))
    held = list(bench.word(31))
    for index in early:
        held[index] = bench.word(32)[index]
    assert bench.circular_distance(bench.slot_phase(held), 32) == pytest.approx(32.0)
    assert bench.worst_split(32, 31) == (line("quad2"),)
    assert bench.worst_split(47, 48) == (line("quad2"),)
    assert bench.worst_split(48, 47) == (line("quad3"),)


def test_worst_split_at_the_other_boundaries_sends_the_sign_ahead_of_its_unit():
    assert bench.worst_split(15, 16) == (line("quad1"),)
    assert bench.worst_split(16, 15) == (line("therm15"),)
    assert bench.worst_split(63, 0) == (line("quad3"),)
    assert bench.worst_split(0, 63) == (line("therm0"),)


def test_a_step_inside_a_quadrant_has_no_split():
    assert bench.worst_split(20, 21) is None
    assert bench.worst_split(21, 20) is None


# schedule

def test_path_crosses_every_boundary_both_ways_at_every_skew():
    steps = bench.path()
    code = bench.START_CODE
    crossings = set()
    for after, skew in steps:
        assert (after - code) % 64 in (1, 63)
        if code // 16 != after // 16:
            crossings.add((code, after, skew))
        else:
            assert skew == 0.0
        code = after
    for upper in (16, 32, 48, 0):
        lower = (upper - 1) % 64
        for skew in bench.SKEWS:
            assert (lower, upper, skew) in crossings and (upper, lower, skew) in crossings
    assert len(steps) == 80


def test_schedule_tracks_the_phase_and_refuses_a_jump():
    plan, end = bench.schedule(30e-12, [(16, 0.0), (15, 0.0), (16, 10e-12)])
    gaps = np.diff([step.crossing for step in plan] + [end])
    step = PERIOD / 64
    assert gaps == pytest.approx([2 * PERIOD + step, 2 * PERIOD - step, 2 * PERIOD + step], abs=1e-16)
    assert plan[0].change - plan[0].crossing == pytest.approx(PERIOD / 4)
    with pytest.raises(ValueError):
        bench.schedule(30e-12, [(17, 0.0)])


def test_skewed_lines_split_about_the_step():
    change = 1e-9
    points = bench.line_points([(change, 31, 32, 30e-12)], 31, VDD)
    middle = {name: np.mean([t for t, _ in points[line(name)][1:]]) for name in ("therm0", "quad1", "quad2")}
    assert middle["therm0"] == pytest.approx(change - 15e-12)
    assert middle["quad1"] == pytest.approx(change - 15e-12)
    assert middle["quad2"] == pytest.approx(change + 15e-12)
    assert points[line("quad1")][-1][1] == 0.0 and points[line("quad2")][-1][1] == pytest.approx(VDD)
    assert len(points[line("therm5")]) == 1
    level = bench.line_points([(change, 31, 32, 0.0)], 31, VDD)
    assert np.mean([t for t, _ in level[line("quad2")][1:]]) == pytest.approx(change)


# waveform measurements

def test_pulses_read_widths_and_levels():
    time = np.arange(0, 1e-9, GRID)
    values = wave(time, [100e-12, 300e-12, 500e-12], [162.5e-12, 320e-12, 530e-12])
    starts, widths, high = bench.pulses(time, values, VDD / 2)
    assert starts == pytest.approx([100e-12, 162.5e-12, 300e-12, 320e-12, 500e-12], abs=0.05e-12)
    assert widths == pytest.approx([62.5e-12, 137.5e-12, 20e-12, 180e-12, 30e-12], abs=0.05e-12)
    assert list(high) == [True, False, True, False, True]


@pytest.mark.parametrize("order", ["narrow first", "narrow last"])
def test_narrowest_pulse_per_window_in_both_orders(order):
    time = np.arange(0, 1e-9, GRID)
    if order == "narrow first":
        rises, falls = [100e-12, 300e-12, 600e-12, 800e-12], [118e-12, 362.5e-12, 627e-12, 862.5e-12]
        expected = [18e-12, 27e-12]
    else:
        rises, falls = [100e-12, 300e-12, 600e-12, 800e-12], [162.5e-12, 327e-12, 662.5e-12, 818e-12]
        expected = [27e-12, 18e-12]
    starts, widths, _ = bench.pulses(time, wave(time, rises, falls), VDD / 2)
    found = bench.narrowest(starts, widths, [50e-12, 550e-12, 950e-12])
    assert found == pytest.approx(expected, abs=0.05e-12)


def test_narrow_low_pulse_is_found():
    time = np.arange(0, 600e-12, GRID)
    starts, widths, high = bench.pulses(time, wave(time, [100e-12, 174e-12], [160e-12, 400e-12]), VDD / 2)
    found = bench.narrowest(starts, widths, [50e-12, 500e-12])
    assert found == pytest.approx([14e-12], abs=0.05e-12)
    assert not high[np.argmin(widths)]


def test_a_window_without_a_pulse_fails():
    time = np.arange(0, 1e-9, GRID)
    starts, widths, _ = bench.pulses(time, wave(time, [100e-12, 300e-12], [150e-12, 350e-12]), VDD / 2)
    with pytest.raises(MeasurementError):
        bench.narrowest(starts, widths, [50e-12, 400e-12, 900e-12])


@pytest.mark.parametrize("garble", ["nan", "backwards", "length", "empty"])
def test_garbled_waveforms_fail(garble):
    time = np.arange(0, 1e-9, GRID)
    values = wave(time, [100e-12], [160e-12])
    if garble == "nan":
        values[300] = np.nan
    elif garble == "backwards":
        time[200], time[201] = time[201], time[200]
    elif garble == "length":
        values = values[:-1]
    else:
        time, values = time[:0], values[:0]
    with pytest.raises(MeasurementError):
        bench.pulses(time, values, VDD / 2)


@pytest.mark.parametrize("boundaries", [[1e-10], [2e-10, 1e-10, 3e-10], [0.0, np.nan]])
def test_bad_windows_fail(boundaries):
    with pytest.raises(MeasurementError):
        bench.counts([1e-10], boundaries)


def test_edge_count_catches_a_miss_and_an_extra_edge_apart():
    boundaries = np.arange(0, 6) * 250e-12
    edges = [50e-12, 175e-12, 300e-12, 425e-12, 550e-12, 675e-12, 800e-12, 925e-12, 1050e-12, 1175e-12]
    assert bench.edge_errors(bench.counts(edges, boundaries), 2) == 0
    missing = edges[:3] + edges[4:]
    assert bench.edge_errors(bench.counts(missing, boundaries), 2) == 1
    swapped = missing + [1100e-12]
    assert list(bench.counts(swapped, boundaries)) == [2, 1, 2, 2, 3]
    assert bench.edge_errors(bench.counts(swapped, boundaries), 2) == 2
    with pytest.raises(MeasurementError):
        bench.edge_errors([], 2)


# the boundary run's analysis on synthetic waves

def synthetic_run(glitch_step=None, glitch=(20e-12, 15e-12), missing_step=None, dead=False):
    """Ideal waves for the plan: each net rises at the interpolator's crossings plus its own delay;
    a glitch chops the high pulse after one step's crossing, and the divider can skip one edge."""
    plan, end = bench.schedule(40e-12)
    crossings = [plan[0].crossing - n * PERIOD for n in range(bench.PRE_ROLL, 0, -1)]
    for step, following in zip(plan, [s.crossing for s in plan[1:]] + [end]):
        crossings += [step.crossing, step.crossing + (following - step.crossing) / 2]
    crossings += [end, end + PERIOD]
    crossings = np.array(crossings)
    time = np.arange(0, end + 2 * PERIOD, GRID)
    columns = []
    for delay in (20e-12, 20e-12, 30e-12, 30e-12):
        rises, falls = list(crossings + delay), list(crossings + delay + PERIOD / 2)
        if glitch_step is not None:
            start = plan[glitch_step].crossing + delay
            high, low = glitch
            rises.append(start + high + low)
            falls.append(start + high)
        columns.append(wave(time, rises, falls))
    columns[1] = VDD - columns[1]
    columns[3] = VDD - columns[3]
    toggles = crossings + 30e-12 + 50e-12
    if missing_step is not None:
        toggles = toggles[np.abs(toggles - plan[missing_step].crossing - 80e-12 - PERIOD) > 5e-12]
    divided = wave(time, toggles[0::2], toggles[1::2])
    if dead:
        divided = np.zeros_like(time)
    columns.append(divided)
    return time, np.column_stack(columns), plan, end


def test_analysis_of_a_clean_run():
    time, data, plan, end = synthetic_run()
    figures = bench.analyse(time, data, VDD, plan, end)
    assert figures["pi_boundary_missed_edges"] == 0
    assert figures["pi_boundary_divider_edges"] == figures["pi_boundary_expected_edges"] == 160
    # a step of one code shortens the low half-period either side of it by half a code's 1.95 ps
    assert figures["pi_boundary_min_pulse_ps"] == pytest.approx(62.5 - 1.953 / 2, abs=0.1)
    assert figures["pi_boundary_divider_delay_ps"] == pytest.approx(80.0, abs=0.1)


def test_analysis_puts_a_glitch_and_a_miss_with_their_steps():
    steps = bench.path()
    glitch_step = steps.index((32, 30e-12))
    missing_step = steps.index((15, 10e-12))
    time, data, plan, end = synthetic_run(glitch_step=glitch_step, missing_step=missing_step)
    figures = bench.analyse(time, data, VDD, plan, end)
    assert figures["pi_boundary_min_pulse_ps"] == pytest.approx(15.0, abs=0.1)
    assert figures["pi_boundary_min_pulse_skew30_ps"] == pytest.approx(15.0, abs=0.1)
    assert figures["pi_boundary_min_pulse_unskewed_ps"] > 60
    assert figures["pi_boundary_missed_edges"] == 1
    assert figures["pi_boundary_missed_edges_skew10"] == 1
    assert figures["pi_boundary_missed_edges_unskewed"] == 0
    assert figures["pi_boundary_divider_edges"] == 159


def test_analysis_takes_the_narrower_of_a_high_and_a_low_pulse():
    steps = bench.path()
    time, data, plan, end = synthetic_run(glitch_step=steps.index((31, 20e-12)), glitch=(12e-12, 25e-12))
    figures = bench.analyse(time, data, VDD, plan, end)
    assert figures["pi_boundary_min_pulse_skew20_ps"] == pytest.approx(12.0, abs=0.1)
    time, data, plan, end = synthetic_run(glitch_step=steps.index((31, 20e-12)), glitch=(25e-12, 12e-12))
    figures = bench.analyse(time, data, VDD, plan, end)
    assert figures["pi_boundary_min_pulse_skew20_ps"] == pytest.approx(12.0, abs=0.1)


def test_analysis_of_a_dead_divider_fails():
    time, data, plan, end = synthetic_run(dead=True)
    with pytest.raises(MeasurementError):
        bench.analyse(time, data, VDD, plan, end)


# div2 sweep

def test_sweep_slots_meet_the_divider_in_both_states():
    slots = bench.sweep_slots()
    narrow = [index for index, (kind, _) in enumerate(slots) if kind != bench.NORMAL]
    assert len(narrow) == 4 * len(bench.SWEEP_WIDTHS)
    assert all(second - first == 3 for first, second in zip(narrow, narrow[1:]))
    rises, falls, _ = bench.sweep_edges(slots)
    index = narrow[0]
    assert falls[index] - rises[index] == pytest.approx(bench.SWEEP_WIDTHS[0])
    low = narrow[2]
    assert rises[low + 1] - falls[low] == pytest.approx(bench.SWEEP_WIDTHS[0])


def sweep_waves(high_limit, low_limit):
    """The sweep's clock, as driven, and a divider that skips the edge after a pulse below its limit."""
    slots = bench.sweep_slots()
    rises, falls, end = bench.sweep_edges(slots)
    time = np.arange(0, end + PERIOD, GRID)
    clock = wave(time, rises, falls, ramp=2e-12)
    toggles = []
    for index, rise in enumerate(rises):
        kind, width = slots[index - 1] if index else (bench.NORMAL, 0.0)
        if kind == bench.NARROW_LOW and width < low_limit:
            continue
        kind, width = slots[index]
        if kind == bench.NARROW_HIGH and width < high_limit:
            continue
        toggles.append(rise + 30e-12)
    divided = wave(time, toggles[0::2], toggles[1::2], ramp=2e-12)
    return slots, rises, falls, time, clock, divided


def test_sweep_events_find_the_misses():
    slots, rises, falls, time, clock, divided = sweep_waves(26.5e-12, 28.5e-12)
    events = bench.sweep_events(slots, rises, falls, time, clock, divided, VDD / 2)
    for kind, width, seen, errors in events:
        assert seen == pytest.approx(width, abs=0.05e-12)
        limit = 26.5e-12 if kind == bench.NARROW_HIGH else 28.5e-12
        assert (errors > 0) == (width < limit)
    figures = bench.toggle_figures(events)
    assert figures["div2_toggle_high_ps"] == pytest.approx(27.0, abs=0.05)
    assert figures["div2_toggle_low_ps"] == pytest.approx(29.0, abs=0.05)
    assert figures["div2_toggle_min_ps"] == pytest.approx(29.0, abs=0.05)
    assert figures["div2_miss_max_ps"] == pytest.approx(28.0, abs=0.05)


def event(kind, width, seen, errors):
    return (kind, width * 1e-12, seen * 1e-12, errors)


def test_toggle_figures_ignore_a_pass_below_a_miss_in_any_order():
    events = [event("high", 30, 29.0, 0), event("high", 28, 27.0, 1), event("high", 26, 25.0, 0),
              event("low", 30, 30.5, 0), event("low", 28, 28.4, 0), event("low", 26, 26.4, 1)]
    expected = bench.toggle_figures(events)
    assert expected["div2_toggle_high_ps"] == pytest.approx(29.0)
    assert expected["div2_toggle_low_ps"] == pytest.approx(28.4)
    assert expected["div2_toggle_min_ps"] == pytest.approx(29.0)
    assert expected["div2_miss_max_ps"] == pytest.approx(27.0)
    shuffled = list(events)
    random.Random(3).shuffle(shuffled)
    assert bench.toggle_figures(shuffled) == expected
    assert bench.toggle_figures(list(reversed(events))) == expected


@pytest.mark.parametrize("events", [[], [event("high", 30, 29.0, 0)],
                                    [event("high", 30, 29.0, 1), event("low", 30, 30.5, 0)]])
def test_toggle_figures_refuse_a_sweep_that_shows_nothing(events):
    with pytest.raises(MeasurementError):
        bench.toggle_figures(events)


def test_sweep_with_a_divider_that_never_toggles_fails():
    slots, rises, falls, time, clock, _ = sweep_waves(0.0, 0.0)
    with pytest.raises(MeasurementError):
        bench.sweep_events(slots, rises, falls, time, clock, np.zeros_like(time), VDD / 2)


# the load taken from the deserialiser level

def test_divider_load_keeps_what_hangs_on_the_first_divider():
    if not (ROOT / "build" / "lane" / "deser.sp").is_file():
        pytest.fail("build/lane/deser.sp is missing; run make netlist")
    text = bench.divider_load()
    names = [row.split()[0] for row in text.splitlines() if row[:1] in "xX"]
    assert sorted(names) == sorted(["xsde", "xsdo", "xdiva", "xdivb", "xphe", "xpheb", "xphf", "xphfb",
                                    "xclk2g", "xcomparator_enable"])
    assert "Cwire_ab ab 0 {wire_c}" in text and "Cwire_a a 0 {wire_c}" in text
    assert text.splitlines()[0] == ".subckt divider_load " + " ".join(bench.LOAD_PORTS)

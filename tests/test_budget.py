import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import budget  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
SWEEP = np.logspace(3, 11, 161)


# raw noise tables

def test_raw_reads_names_and_values():
    names, data = budget.read_raw(CASES / "budget_noise_good.raw")
    assert names[0] == "frequency" and names[-1] == "onoise_spectrum"
    assert data.shape == (4, len(names))
    assert data[:, 0] == pytest.approx([1e3, 1e6, 1e9, 1e11])
    assert data[2, names.index("onoise_rtxp_thermal")] == pytest.approx(1e-9)


@pytest.mark.parametrize("name", ["budget_noise_truncated.raw", "budget_noise_garbled.raw", "budget_missing.raw"])
def test_raw_fails_on_a_bad_file(name):
    with pytest.raises(budget.BudgetError):
        budget.read_raw(CASES / name)


def test_parts_sum_sources_and_ignore_device_totals():
    names, data = budget.read_raw(CASES / "budget_noise_good.raw")
    frequency, parts = budget.part_densities(names, data)
    # the gain's 5.49e3 device total is the simulator's, its sources give 5 nV
    assert parts["gain"] == pytest.approx(np.full(4, 5e-9))
    assert parts["input"] == pytest.approx(np.full(4, 2e-9))
    assert parts["line"] == pytest.approx(np.full(4, 1e-9))
    # a device whose name ends in _tail is not a source of another device
    assert parts["other"] == pytest.approx(np.full(4, 6e-9))
    assert "delay" not in parts
    # the static slicers are left out of the chain
    assert sum(parts[part][0] ** 2 for part in parts) == pytest.approx(25e-18 + 4e-18 + 1e-18 + 36e-18)


def test_parts_fail_on_a_device_without_sources():
    names, data = budget.read_raw(CASES / "budget_noise_no_sources.raw")
    with pytest.raises(budget.BudgetError, match="rtxp"):
        budget.part_densities(names, data)


def test_instances_and_parts():
    assert budget.instance("n.xgain.nip") == "xgain"
    assert budget.instance("r.xdelay.xservo1.rfilter_p") == "xdelay"
    assert budget.instance("rtxp") == "rtxp"
    assert budget.part_of("r.xterm.rtermp") == "input"
    assert budget.part_of("n.xslicer3.ninp") is None
    assert budget.part_of("n.xiso3.n1") == "comparators"
    assert budget.part_of("n.xsx2.ninp") is None
    assert budget.part_of("n.xslicer12.ninp") is None
    assert budget.part_of("n.xslicers.ninp") == "other"
    assert budget.part_of("n.xcmp_mod0.ninp") == "other"


# integration of a spectrum

def test_white_noise_integrates_to_density_times_root_bandwidth():
    density = np.full(SWEEP.size, 4e-9)
    assert budget.integrated_rms(SWEEP, density, 1e3, 1e11) == pytest.approx(4e-9 * math.sqrt(1e11 - 1e3), rel=1e-9)


def test_flicker_noise_integrates_to_a_logarithm():
    # 1e-14 V^2 at 1 Hz over f gives 1e-14 * ln(100) from 1 kHz to 100 kHz
    density = np.sqrt(1e-14 / SWEEP)
    assert budget.integrated_rms(SWEEP, density, 1e3, 1e5) == pytest.approx(math.sqrt(1e-14 * math.log(100)),
                                                                             rel=1e-9)


def test_band_edges_between_sweep_points():
    density = np.full(SWEEP.size, 1e-9)
    assert budget.integrated_rms(SWEEP, density, 2.5e6, 7.3e9) == pytest.approx(1e-9 * math.sqrt(7.3e9 - 2.5e6),
                                                                                rel=1e-9)


def test_integration_catches_a_factor_of_two_in_density():
    density = np.full(SWEEP.size, 1e-9)
    single = budget.integrated_rms(SWEEP, density, 1e3, 1e10)
    assert budget.integrated_rms(SWEEP, 2 * density, 1e3, 1e10) == pytest.approx(2 * single, rel=1e-9)


def test_single_pole_noise_is_kt_over_c():
    # a 1 kohm resistor on 1 pF: kT/C in total, nearly all below 100 GHz
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(3, 13, 801)
    density = np.sqrt(4 * BOLTZMANN * 300 * resistance) / np.sqrt(1 + (frequency / corner) ** 2)
    expected = math.sqrt(BOLTZMANN * 300 / capacitance)
    assert budget.integrated_rms(frequency, density, 1e3, 1e13) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("frequency, density, low, high", [
    (SWEEP, np.full(SWEEP.size, 1e-9), 1e2, 1e10),
    (SWEEP, np.full(SWEEP.size, 1e-9), 1e3, 1e12),
    (SWEEP[::-1], np.full(SWEEP.size, 1e-9), 1e3, 1e10),
    (SWEEP, np.where(SWEEP > 1e6, np.nan, 1e-9), 1e3, 1e10),
    (SWEEP, np.full(SWEEP.size, -1e-9), 1e3, 1e10),
    (SWEEP, np.full(SWEEP.size - 1, 1e-9), 1e3, 1e10),
    (SWEEP, np.full(SWEEP.size, 1e-9), 1e9, 1e6),
])
def test_integration_fails_on_bad_input(frequency, density, low, high):
    with pytest.raises(budget.BudgetError):
        budget.integrated_rms(frequency, density, low, high)


def test_window_passes_half_its_inverse_length():
    frequency = np.logspace(3, 13, 401)
    density = np.full(frequency.size, 3e-9)
    window = 10e-12
    assert budget.windowed_rms(frequency, density, window) == pytest.approx(3e-9 / math.sqrt(2 * window), rel=0.01)
    # twice the window passes half the power
    assert budget.windowed_rms(frequency, density, 2 * window) == pytest.approx(
        3e-9 / math.sqrt(4 * window), rel=0.01)


def test_window_fails_on_a_short_sweep_or_no_window():
    frequency = np.logspace(3, 11, 161)
    with pytest.raises(budget.BudgetError):
        budget.windowed_rms(frequency, np.full(frequency.size, 1e-9), 10e-12)
    with pytest.raises(budget.BudgetError):
        budget.windowed_rms(np.logspace(3, 13, 11), np.full(11, 1e-9), 0.0)


def test_root_sum_square():
    assert budget.root_sum_square([3e-3, 4e-3]) == pytest.approx(5e-3)
    with pytest.raises(budget.BudgetError):
        budget.root_sum_square([3e-3, float("nan")])
    with pytest.raises(budget.BudgetError):
        budget.root_sum_square([])


# slicer integration time

def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def slicer_waves(falls, vdd=0.7):
    """A 125 ps clock rising through vdd / 2 at 100 ps + k * period, setb falling after each edge
    by the given delays and rstb 5 ps later, both reset while the clock is low."""
    time = np.arange(0, 600e-12, 0.25e-12)
    clock_wave = np.zeros(time.size)
    setb = np.full(time.size, vdd)
    for cycle, delay in enumerate(falls):
        edge = 100e-12 + cycle * 125e-12
        high = (time >= edge - 5e-12) & (time < edge + 57.5e-12)
        clock_wave = np.maximum(clock_wave, np.where(high, vdd, 0.0) * np.clip((time - edge + 5e-12) / 10e-12, 0, 1))
        window = (time >= edge) & (time < edge + 62.5e-12)
        setb = np.where(window, ramp(time, edge + delay - 5e-12, edge + delay + 5e-12, vdd, 0.0), setb)
    rstb = np.interp(time - 5e-12, time, setb, left=vdd)
    return time, clock_wave, setb, rstb


@pytest.mark.parametrize("falls", [(20e-12, 30e-12), (30e-12, 20e-12)])
def test_integration_time_takes_the_shortest(falls):
    time, clock_wave, setb, rstb = slicer_waves(falls)
    assert budget.integration_time(time, clock_wave, setb, rstb, 0.7) == pytest.approx(20e-12, abs=0.3e-12)


def test_integration_time_takes_the_first_of_setb_and_rstb():
    time, clock_wave, setb, rstb = slicer_waves((25e-12, 25e-12))
    assert budget.integration_time(time, clock_wave, rstb, setb, 0.7) == pytest.approx(25e-12, abs=0.3e-12)


def test_integration_time_ignores_a_rise_of_setb():
    time, clock_wave, setb, rstb = slicer_waves((25e-12, 25e-12))
    assert budget.integration_time(time, clock_wave, setb, rstb, 0.7) == pytest.approx(25e-12, abs=0.3e-12)
    # the waves upside down: nothing falls after a rising clock crossing
    with pytest.raises(budget.BudgetError):
        budget.integration_time(time, clock_wave, 0.7 - setb, 0.7 - rstb, 0.7)


def test_integration_time_fails_on_bad_input():
    time, clock_wave, setb, rstb = slicer_waves((25e-12,))
    with pytest.raises(budget.BudgetError):
        budget.integration_time(time, np.zeros(time.size), setb, rstb, 0.7)
    with pytest.raises(budget.BudgetError):
        budget.integration_time(time, clock_wave, setb[:-1], rstb, 0.7)
    with pytest.raises(budget.BudgetError):
        budget.integration_time(time[::-1], clock_wave, setb, rstb, 0.7)


# sigma from seeds

def test_seed_sigma_is_the_rms_about_zero():
    assert budget.seed_sigma([3e-3, -3e-3, 3e-3, -3e-3]) == pytest.approx(3e-3)
    # a systematic offset counts
    assert budget.seed_sigma([2e-3, 2e-3]) == pytest.approx(2e-3)
    assert budget.seed_sigma([1e-3, -1e-3, 7e-3]) == pytest.approx(math.sqrt(51e-6 / 3))


def test_seed_sigma_catches_a_factor_of_two():
    values = np.array([1e-3, -4e-3, 2.5e-3, 0.5e-3])
    assert budget.seed_sigma(2 * values) == pytest.approx(2 * budget.seed_sigma(values))


@pytest.mark.parametrize("values", [[], [1e-3], [1e-3, float("nan")], [[1e-3, 2e-3]]])
def test_seed_sigma_fails_on_bad_input(values):
    with pytest.raises(budget.BudgetError):
        budget.seed_sigma(values)


def servo_waves(targets, steps=40, period=125e-12, step=0.5e-3):
    """Inputs that dither by one step around each target, sampled at rising clock crossings."""
    time = np.arange(0, (steps + 1) * period, 0.5e-12)
    clock_wave = np.where((time % period) < period / 2, 0.7, 0.0)
    columns = []
    for target in targets:
        cycle = np.floor(time / period)
        columns.append(target + np.where(cycle % 2 == 0, step, -step))
    return time, clock_wave, np.column_stack(columns)


def test_trip_points_average_the_dither():
    time, clock_wave, offsets = servo_waves([4e-3, -7e-3])
    assert budget.trip_points(time, clock_wave, offsets, 0.7, 16, 2e-3) == pytest.approx([4e-3, -7e-3], abs=1e-6)


def test_trip_points_fail_on_a_servo_still_moving():
    time, clock_wave, offsets = servo_waves([4e-3, -7e-3])
    offsets[:, 1] += time * 2e-3 / 125e-12
    with pytest.raises(budget.BudgetError, match="servo 1"):
        budget.trip_points(time, clock_wave, offsets, 0.7, 16, 2e-3)


def test_trip_points_fail_on_too_few_edges_or_bad_columns():
    time, clock_wave, offsets = servo_waves([4e-3], steps=8)
    with pytest.raises(budget.BudgetError):
        budget.trip_points(time, clock_wave, offsets, 0.7, 16, 2e-3)
    time, clock_wave, offsets = servo_waves([4e-3])
    with pytest.raises(budget.BudgetError):
        budget.trip_points(time, clock_wave, offsets[:-1], 0.7, 16, 2e-3)
    offsets[5, 0] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.trip_points(time, clock_wave, offsets, 0.7, 16, 2e-3)


def test_servo_rate_steps_down_after_the_first_decision():
    points = budget.servo_rate(100e-12)
    assert points[0] == (0.0, 0.0)
    levels = [value for _, value in points]
    assert levels[-1] == pytest.approx(budget.SERVO_STEPS[-1][1])
    assert max(levels) == pytest.approx(budget.SERVO_STEPS[0][1])
    assert all(later >= earlier for (earlier, _), (later, _) in zip(points, points[1:]))


# settling

TIME = np.linspace(0, 5e-6, 5001)


def test_exponential_settles_at_tau_times_log_of_ratio():
    tau, start = 300e-9, 10e-9
    wave = 0.4 + 0.05 * np.exp(-np.maximum(TIME - start, 0) / tau)
    expected = tau * math.log(0.05 / 1e-3)
    assert budget.settling_time(TIME, wave, 0.4, 1e-3, start) == pytest.approx(expected, rel=2e-3)


def test_settling_sees_the_sign_of_the_error():
    tau, start = 300e-9, 10e-9
    falling = 0.4 - 0.05 * np.exp(-np.maximum(TIME - start, 0) / tau)
    assert budget.settling_time(TIME, falling, 0.4, 1e-3, start) == pytest.approx(tau * math.log(50), rel=2e-3)
    # taken against the wrong final value it never comes into the band
    with pytest.raises(budget.BudgetError):
        budget.settling_time(TIME, falling, 0.45, 1e-3, start)


def test_settling_counts_the_last_excursion():
    wave = np.zeros(TIME.size)
    wave[(TIME > 1e-6) & (TIME < 1.2e-6)] = 5e-3
    assert budget.settling_time(TIME, wave, 0.0, 1e-3, 0.0) == pytest.approx(1.2e-6, abs=2e-9)


def test_settling_of_a_quiet_wave_is_zero():
    assert budget.settling_time(TIME, np.full(TIME.size, 0.3), 0.3, 1e-3, 10e-9) == 0.0


@pytest.mark.parametrize("time, wave", [
    (TIME, np.where(TIME > 4.9e-6, 0.01, 0.0)),
    (TIME, np.where(TIME > 1e-6, np.nan, 0.0)),
    (TIME[::-1], np.zeros(TIME.size)),
    (TIME, np.zeros(TIME.size - 1)),
])
def test_settling_fails_on_bad_input(time, wave):
    with pytest.raises(budget.BudgetError):
        budget.settling_time(time, wave, 0.0, 1e-3, 10e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_last_settled_in_both_orders(order):
    times = dict(list({"servo": 2e-6, "offset loop": 0.5e-6, "filter": 1e-6}.items())[::order])
    assert budget.last_settled(times) == ("servo", 2e-6)


def test_last_settled_fails_on_bad_input():
    with pytest.raises(budget.BudgetError):
        budget.last_settled({})
    with pytest.raises(budget.BudgetError):
        budget.last_settled({"servo": float("nan")})


# deck pieces

def test_idle_front_end_replaces_the_line_and_bias():
    text = budget.idle_front_end({"trim": [3, 3, 3], "gain": [15, 15, 15]}, [12, -8, 0, 0], 0.7, "pwl(0 0 1n 0 1.1n 50u)")
    assert "xchannel" not in text
    assert "vtxp txp 0 dc 0\n" in text and "vtxn txn 0 dc 0\n" in text
    assert "ibias 0 ibias pwl(0 0 1n 0 1.1n 50u)\n" in text
    assert "rlinep padtp padp 1\n" in text


def test_without_modulus_drops_the_comparators_on_s():
    text = budget.idle_front_end({"trim": [3, 3, 3], "gain": [15, 15, 15]}, [12, -8, 0, 0], 0.7, "50u")
    kept = budget.without_modulus(text)
    assert "mod_dac" not in kept and "cmp_mod" not in kept and "refp" not in kept
    assert "xslicer0 " in kept and "cmp_sign" in kept
    with pytest.raises(budget.BudgetError):
        budget.without_modulus(kept)


# clock jitter

CLOCK_TIME = np.arange(0, 500e-12, 0.5e-12)


def triangle(slope_up, slope_down, period=125e-12):
    """A wave that rises at slope_up from -0.1 to +0.1 V and falls back at slope_down, once a period."""
    rise = 0.2 / slope_up
    fall = 0.2 / slope_down
    phase = CLOCK_TIME % period
    return np.where(phase < rise, -0.1 + slope_up * phase,
                    np.where(phase < rise + fall, 0.1 - slope_down * (phase - rise), -0.1))


def test_crossing_slew_takes_the_last_crossing_before_the_edge():
    # rising at 20 mV/ps crosses zero 5 ps into each period, falling at 10 mV/ps crosses 15 ps later
    wave = triangle(20e9, 10e9)
    time, slew = budget.crossing_slew(CLOCK_TIME, wave, 0.0, 250e-12 + 10e-12)
    assert time == pytest.approx(255e-12, abs=0.1e-12)
    assert slew == pytest.approx(20e9, rel=1e-6)
    time, slew = budget.crossing_slew(CLOCK_TIME, wave, 0.0, 250e-12 + 30e-12)
    assert time == pytest.approx(270e-12, abs=0.1e-12)
    assert slew == pytest.approx(10e9, rel=1e-6)


def test_crossing_slew_fails_without_a_crossing_or_on_bad_input():
    with pytest.raises(budget.BudgetError):
        budget.crossing_slew(CLOCK_TIME, np.full(CLOCK_TIME.size, 0.3), 0.0, 400e-12)
    with pytest.raises(budget.BudgetError):
        budget.crossing_slew(CLOCK_TIME, triangle(20e9, 10e9)[:-1], 0.0, 400e-12)
    with pytest.raises(budget.BudgetError):
        budget.crossing_slew(CLOCK_TIME[::-1], triangle(20e9, 10e9), 0.0, 400e-12)


def test_node_sets_take_circuit_nodes_only():
    text = budget.node_sets(CASES / "budget_op_good.raw")
    assert text == ".nodeset v(xclocking.xstrobed.ip)=3.373809000e-01\n.nodeset v(dck_p)=7.000000000e-01\n"


@pytest.mark.parametrize("name", ["budget_op_two_points.raw", "budget_op_currents.raw", "budget_missing.raw",
                                  "budget_noise_truncated.raw"])
def test_node_sets_fail_on_a_bad_operating_point(name):
    with pytest.raises(budget.BudgetError):
        budget.node_sets(CASES / name)


def test_jitter_sum_divides_noise_by_slew():
    # 3 mV on 10 mV/ps and 4 mV on 10 mV/ps: 300 fs and 400 fs, 500 fs together
    total = budget.jitter_sum({"a": 3e-3, "b": 4e-3}, {"a": 10e9, "b": 10e9})
    assert total == pytest.approx(500e-15)
    assert budget.jitter_sum({"a": 3e-3}, {"a": 20e9}) == pytest.approx(150e-15)


def test_jitter_sum_fails_on_a_missing_or_flat_stage():
    with pytest.raises(budget.BudgetError):
        budget.jitter_sum({"a": 3e-3, "b": 4e-3}, {"a": 10e9})
    with pytest.raises(budget.BudgetError):
        budget.jitter_sum({"a": 3e-3}, {"a": 0.0})
    with pytest.raises(budget.BudgetError):
        budget.jitter_sum({}, {})


# split power-up run

def test_deck_nodes_lists_every_node_once():
    text = ("* title\nvdd vdd 0 0.7\nRxgain_lp vdd sp {950*rfac} m=1\nNxgain_ip sn yp xgain_tail 0 nmos_slvt nfin=48\n"
            "cwire_sp sp 0 {wire_c}\nibias 0 ibias pwl(0 0 1n 50u)\n.options method=gear\n")
    assert budget.deck_nodes(text) == ["ibias", "sn", "sp", "vdd", "xgain_tail", "yp"]


def test_deck_nodes_fails_on_an_unknown_element():
    with pytest.raises(budget.BudgetError):
        budget.deck_nodes("xgain yp yn sp sn vbn vdd 0 gain\n")
    with pytest.raises(budget.BudgetError):
        budget.deck_nodes("* nothing\n")


def test_last_values_reads_every_node():
    log = (CASES / "budget_state_good.log").read_text()
    values = budget.last_values(log, ["sp", "xgain_fp", "vdd"])
    assert values == {"sp": pytest.approx(0.537432), "xgain_fp": pytest.approx(0.540001), "vdd": pytest.approx(0.7)}


@pytest.mark.parametrize("name, nodes", [("budget_state_good.log", ["sp", "sn"]),
                                         ("budget_state_nan.log", ["sp", "xgain_fp"]),
                                         ("budget_state_garbled.log", ["sp", "xgain_fp"])])
def test_last_values_fail_on_a_missing_or_bad_value(name, nodes):
    with pytest.raises(budget.BudgetError):
        budget.last_values((CASES / name).read_text(), nodes)


# power-up windows

def test_loudest_takes_the_largest_deviation_of_either_sign():
    columns = np.array([[0.1003, 0.7], [0.1001, 0.6994]])
    assert budget.loudest(columns, [0.1, 0.7]) == pytest.approx(0.6e-3)
    assert budget.loudest(columns[:, ::-1], [0.7, 0.1]) == pytest.approx(0.6e-3)
    # against the wrong finals it is far out
    assert budget.loudest(columns, [0.7, 0.1]) == pytest.approx(0.6)


@pytest.mark.parametrize("columns, finals", [
    (np.zeros((3, 2)), [0.0]),
    (np.zeros((0, 2)), [0.0, 0.0]),
    (np.array([[0.0, np.nan]]), [0.0, 0.0]),
    (np.zeros(3), [0.0, 0.0, 0.0]),
])
def test_loudest_fails_on_bad_input(columns, finals):
    with pytest.raises(budget.BudgetError):
        budget.loudest(columns, finals)


# mismatch on a die with an ideal instance inside the line

SEED_DECK = "* die\nxline a b c d vdd 0 delay_line\nVdd vdd 0 0.7\n.end\n"


@pytest.fixture
def seed_paths(tmp_path, monkeypatch):
    lane = tmp_path / "build" / "lane"
    lane.mkdir(parents=True)
    (lane / "delay_line.sp").write_text((CASES / "seed_paths_line.sp").read_text())
    (lane / "combiner.sp").write_text((CASES / "seed_paths_combiner.sp").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "seed_paths_cells.sp"))
    monkeypatch.setattr(budget.ngspice, "ROOT", tmp_path)


def drawn(text):
    return {line.split()[0]: "delvtrand=" in line for line in text.splitlines() if line[:1] == "N"}


def test_seed_path_keeps_the_inner_instance_ideal(seed_paths):
    found = drawn(budget.with_seed(SEED_DECK, 3, ("xline.xcore",)))
    assert found == {"Nxline_xcore_1": False, "Nxline_xstage_1": True, "Nxline_xstage_2": True,
                     "Nxline_xstage_t": True}


def test_seed_without_paths_draws_every_device(seed_paths):
    assert all(drawn(budget.with_seed(SEED_DECK, 3, ())).values())
    assert len(drawn(budget.with_seed(SEED_DECK, None, ("xline.xcore",)))) == 4


@pytest.mark.parametrize("path", ["xline.xservo", "xcomb.xcore"])
def test_seed_path_that_names_nothing_fails(seed_paths, path):
    with pytest.raises(budget.BudgetError):
        budget.with_seed(SEED_DECK, 3, (path,))


# power-up seed

def test_powerup_seed_defaults_to_the_bench_seed():
    assert budget.powerup_seed("") == budget.POWERUP_SEED == 1
    assert budget.powerup_seed("7") == 7
    assert budget.powerup_seed(" 12 ") == 12


@pytest.mark.parametrize("text", ["0", "-3", "two", "1.5", "3 4"])
def test_powerup_seed_rejects_a_garbled_seed(text):
    with pytest.raises(budget.BudgetError):
        budget.powerup_seed(text)


def test_powerup_seed_reads_the_variable(monkeypatch):
    monkeypatch.setenv("POWERUP_SEED", "4")
    assert budget.powerup_seed() == 4
    monkeypatch.delenv("POWERUP_SEED")
    assert budget.powerup_seed() == budget.POWERUP_SEED

import numpy as np
import pytest

from benches import lane
from model import link, prbs
from model.link import LAUNCH, PERIOD, UI, Link, LinkError, Stimulus
from model.pulse import Pulses, Weights

STEP = UI / 125
QUIET = {"offset": 0.0, "noise": 0.0}
DRIFT_PER_PPM = 32e-6


def phases(first=10e-12, fall_skew=0.0, edge_skew=0.0):
    """Ideal interpolator phases: data_rise at first + code steps, edge code = data code + 16."""
    codes = np.arange(64)
    rise = np.mod(first + codes * PERIOD / 64, PERIOD)
    edge_rise = np.zeros(64)
    edge_rise[(codes + 16) % 64] = np.mod(rise + UI / 2 + edge_skew, PERIOD)
    return {"data_rise": rise, "data_fall": np.mod(rise + UI + fall_skew, PERIOD),
            "edge_rise": edge_rise, "edge_fall": np.mod(edge_rise + UI + fall_skew, PERIOD)}


def rectangles(heights, start=2 * UI, length=24):
    """Pulses that are flat for one UI from start and zero elsewhere, one height a tap."""
    grid = STEP * np.arange(int(length * UI / STEP))
    inside = (grid >= start) & (grid < start + UI)
    return Pulses(STEP, UI, np.array([height * inside for height in heights], dtype=float))


def ramp(length=16):
    """Tap 0 rises from 0 to 1 across its first UI, so a stuck line reads the phase of its bits."""
    grid = STEP * np.arange(int(length * UI / STEP))
    taps = np.zeros((4, grid.size))
    taps[0] = np.where(grid < UI, grid / UI, 0.0)
    return Pulses(STEP, UI, taps)


def make(pulses, stimulus=None, words=40, table=None):
    return Link(pulses, Weights.linear(4), table or phases(), stimulus or Stimulus(**QUIET), words)


# samples against known answers

def test_single_tap_rectangle_reads_each_bit():
    stimulus = Stimulus(**QUIET)
    model = make(rectangles([1.0, 0, 0, 0]), stimulus)
    bits = prbs.prbs31(4000, state=stimulus.state)
    for _ in range(20):
        word = model.word((15, 0, 0, 0), 5, 14)
    elapsed = word.data_times - stimulus.start - 2 * UI
    index = np.floor(elapsed / UI).astype(int)
    assert word.data.tolist() == bits[index].tolist()
    assert word.s_data == pytest.approx(2.0 * bits[index] - 1.0)


def test_tap_code_scales_the_sample_by_its_weight():
    model = make(rectangles([0, 0, 0.2, 0]))
    word = [model.word((0, 0, -6, 0), 5, 14) for _ in range(10)][-1]
    assert np.abs(word.s_data) == pytest.approx(np.full(32, 0.2 * 6 / 15))
    assert word.hi.tolist() == [0, 0] and word.lo.tolist() == [0, 0]


@pytest.mark.parametrize("ppm", [100.0, -100.0])
def test_clock_offset_drifts_the_sample_phase_by_its_sign(ppm):
    stimulus = Stimulus(kind="stuck", ppm=ppm, start=30e-12, **QUIET)
    model = make(ramp(), stimulus, words=60)
    phase = [model.word((15, 0, 0, 0), 20, 14).s_data[0] for _ in range(50)]
    drift = np.diff(phase[10:])
    assert drift == pytest.approx(np.full(drift.size, DRIFT_PER_PPM * ppm), rel=1e-3)


def test_zero_ppm_keeps_the_sample_phase():
    model = make(ramp(), Stimulus(kind="stuck", start=30e-12, **QUIET), words=30)
    phase = [model.word((15, 0, 0, 0), 20, 14).s_data[0] for _ in range(30)]
    assert np.ptp(phase[5:]) < 1e-12


def bumps(length=12):
    """Smooth pulses of four taps, each a sum of Gaussians a UI apart, that end well inside the grid."""
    grid = STEP * np.arange(int(length * UI / STEP))
    shapes = [(1.0, 0.35, -0.1), (-0.4, 0.8, 0.2), (0.3, -0.2, 0.5), (0.1, 0.1, -0.6)]
    taps = [sum(height * np.exp(-0.5 * ((grid - (2 + index) * UI) / (0.4 * UI)) ** 2)
                for index, height in enumerate(shape)) for shape in shapes]
    return Pulses(STEP, UI, np.array(taps))


def superposed(pulses, weights, taps, stimulus, instants):
    """s at the instants summed bit by bit, straight from the equation."""
    grid = pulses.step * np.arange(pulses.taps.shape[1])
    symbols = prbs.symbols(prbs.prbs31(int(instants.max() / stimulus.ui_tx) + 8, state=stimulus.state))
    launches = stimulus.start + stimulus.ui_tx * np.arange(symbols.size)
    total = np.zeros(instants.size)
    for tap, code in enumerate(taps):
        for index, instant in enumerate(instants):
            total[index] += weights(tap, code) * np.dot(
                symbols, np.interp(instant - launches, grid, pulses.taps[tap], left=0.0, right=0.0))
    return total


@pytest.mark.parametrize("ppm", [100.0, -100.0, 0.0])
def test_samples_match_the_superposition_through_code_changes(ppm):
    stimulus = Stimulus(ppm=ppm, start=0.27e-9, **QUIET)
    pulses = bumps()
    model = make(pulses, stimulus, words=200)
    rng = np.random.default_rng(5)
    code = 60
    taps = (13, -4, 2, -1)
    for _ in range(120):
        code = (code + int(rng.integers(-1, 2))) % 64
        word = model.word(taps, code, 14)
    parts = model.parts(word.data_times[[0, 16]])
    data = superposed(pulses, Weights.linear(4), taps, stimulus, word.data_times)
    edges = superposed(pulses, Weights.linear(4), taps, stimulus, word.edge_times)
    assert word.s_data == pytest.approx(data, abs=2e-3)
    assert word.edges.tolist() == (edges >= 0).astype(int).tolist()
    assert parts[1] == pytest.approx(superposed(pulses, Weights.linear(4), (0, 15, 0, 0), stimulus,
                                                word.data_times[[0, 16]]), abs=2e-3)


def test_ramp_reads_the_phase_of_each_sample():
    stimulus = Stimulus(kind="stuck", start=30e-12, **QUIET)
    model = make(ramp(), stimulus, words=4)
    word = model.word((15, 0, 0, 0), 20, 14)
    expected = np.mod(word.data_times - stimulus.start, UI) / UI
    assert word.s_data == pytest.approx(expected, abs=1e-9)


def test_coupled_step_follows_the_tail_past_the_pulse():
    """A pulse whose exponential tail takes its sum at the sampling phase to zero, cut at 300 UI:
    the stuck line's step must go on as the whole pulse would have it."""
    decay = 250 * UI
    phase = np.mod(phases()["data_rise"][5] - LAUNCH, UI)
    height = (np.exp(UI / decay) - 1) * np.exp(phase / decay)

    def pulse(time):
        return np.where(time < UI, 1.0, 0.0) - height * np.exp(-time / decay) * (time >= UI)

    grid = STEP * np.arange(int(300 * UI / STEP))
    pulses = Pulses(STEP, UI, np.array([pulse(grid), 0 * grid, 0 * grid, 0 * grid]))
    model = make(pulses, Stimulus(kind="stuck", **QUIET), words=100)
    words = [model.word((15, 0, 0, 0), 5, 14) for _ in range(100)]
    for index in (5, 12, 30, 60, 99):
        instant = words[index].data_times[0]
        launches = LAUNCH + UI * np.arange(int((instant - LAUNCH) / UI) + 1)
        assert words[index].s_data[0] == pytest.approx(pulse(instant - launches).sum(), abs=3e-3)
    assert abs(words[-1].s_data[0]) < 0.05


@pytest.mark.parametrize("kind", ["stuck", "prbs31", "noise"])
def test_tail_states_are_lfilter_to_the_bit(kind):
    from scipy.signal import lfilter

    grid = STEP * np.arange(int(300 * UI / STEP))
    decays = (250, 90, 400, 120)
    pulses = Pulses(STEP, UI, np.array([np.where(grid < UI, 1.0, 0.0) - 0.004 * np.exp(-grid / (decay * UI))
                                        for decay in decays]))
    model = make(pulses, Stimulus(kind=kind, **QUIET), words=400)
    assert np.all(model.table.poles > 0)
    for _ in range(300):
        model.word((15, -3, 2, 1), 5, 14)
    assert model.filtered_to > 300 * 32
    for tap, pole in enumerate(model.table.poles):
        expected = lfilter([1.0], [1.0, -pole], model.history[:model.filtered_to])
        assert np.array_equal(model.filtered[tap, :model.filtered_to], expected)


# phase unwrapping

@pytest.mark.parametrize("first, second, moved", [(63, 0, 1), (0, 63, -1), (62, 63, 1), (10, 10, 0)])
def test_code_change_moves_phi_by_its_steps(first, second, moved):
    model = make(rectangles([1.0, 0, 0, 0]), table=phases(first=0.3e-12))
    before = model.word((15, 0, 0, 0), first, 14)
    after = model.word((15, 0, 0, 0), second, 14)
    shift = after.data_times - before.data_times - 16 * PERIOD
    assert shift == pytest.approx(np.full(32, moved * PERIOD / 64), abs=1e-16)


def test_a_whole_turn_of_codes_moves_one_period():
    model = make(rectangles([1.0, 0, 0, 0]), words=70, table=phases(first=0.3e-12))
    first = model.word((15, 0, 0, 0), 60, 14).data_times[0]
    for code in list(range(61, 64)) + list(range(0, 61)):
        last = model.word((15, 0, 0, 0), code, 14).data_times[0]
    assert last - first == pytest.approx(64 * 16 * PERIOD + PERIOD, abs=1e-15)


@pytest.mark.parametrize("first", [10e-12, 50e-12, 110e-12])
@pytest.mark.parametrize("code", [0, 37, 63])
def test_zero_ppm_reproduces_the_lane_sampling_instants(first, code):
    table = phases(first, fall_skew=1.3e-12, edge_skew=-0.7e-12)
    model = make(rectangles([1.0, 0, 0, 0]), words=8, table=table)
    words = [model.word((15, 0, 0, 0), code, 14) for _ in range(8)]
    data = np.concatenate([word.data_times for word in words])
    edges = np.concatenate([word.edge_times for word in words])
    expected_data, expected_edges = lane.sampling_instants(table, code, 0, 8 * 16)
    start = int(np.argmin(np.abs(expected_data - data[0])))
    count = min(data.size, expected_data.size - start)
    assert count > 200
    assert data[:count] == pytest.approx(expected_data[start:start + count], abs=1e-18)
    assert edges[:count] == pytest.approx(expected_edges[start:start + count], abs=1e-18)


def test_edges_lie_between_their_data_samples():
    model = make(rectangles([1.0, 0, 0, 0]), table=phases(fall_skew=2e-12))
    word = model.word((15, 0, 0, 0), 45, 14)
    following = model.word((15, 0, 0, 0), 45, 14)
    data = np.append(word.data_times, following.data_times[0])
    assert np.all(data[:-1] < word.edge_times) and np.all(word.edge_times < data[1:])


# comparators

def test_comparator_signs_of_opposed_taps():
    model = make(rectangles([1.0, -0.5, 0, 0]), words=30)
    for _ in range(20):
        word = model.word((15, 15, 0, 0), 5, 31)
    sent = 2 * word.cma_d.astype(int) - 1
    assert word.cma_d.tolist() == word.data[[0, 16]].tolist()
    assert word.signs[:, 0].tolist() == word.cma_d.tolist()
    assert word.signs[:, 1].tolist() == (1 - word.cma_d).tolist()
    assert word.sx[:, 2].tolist() == [1, 1]
    assert word.hi.tolist() == (sent > 0).astype(int).tolist()
    assert word.lo.tolist() == (sent < 0).astype(int).tolist()


def test_tap_sign_ignores_the_tap_code():
    model = make(rectangles([1.0, -0.5, 0, 0]), words=30)
    for _ in range(20):
        word = model.word((15, -15, 0, 0), 5, 31)
    assert word.signs[:, 1].tolist() == (1 - word.cma_d).tolist()
    assert word.hi.sum() + word.lo.sum() == 2


@pytest.mark.parametrize("modulus, fires", [(31, 0), (15, 2), (0, 2)])
def test_modulus_level_against_a_known_sample(modulus, fires):
    model = make(rectangles([0.2, 0, 0, 0]))
    for _ in range(10):
        word = model.word((15, 0, 0, 0), 5, modulus)
    assert int(word.hi.sum() + word.lo.sum()) == fires


def test_zero_input_reads_the_offset():
    quiet = make(rectangles([1.0, 0, 0, 0]), Stimulus(kind="zero", offset=-0.01, noise=0.001))
    word = quiet.word((15, 0, 0, 0), 5, 14)
    assert word.data.sum() == 0 and word.edges.sum() == 0 and word.lo.sum() == 0


def test_line_noise_has_the_power_of_the_data_symbols():
    symbols = Stimulus(kind="noise").symbols(20000)
    assert abs(symbols.mean()) < 0.03
    assert symbols.var() == pytest.approx(1.0, abs=0.04)
    # Gaussian, not +-1: about 38% of the amplitudes lie within +-0.5
    assert 0.35 < np.mean(np.abs(symbols) < 0.5) < 0.41


@pytest.mark.parametrize("code, rms", [(15, 0.5), (6, 0.2)])
def test_line_noise_passes_the_pulses_and_taps(code, rms):
    model = make(rectangles([0.5, 0, 0, 0]), Stimulus(kind="noise", **QUIET), words=200)
    samples = np.concatenate([model.word((code, 0, 0, 0), 5, 14).s_data for _ in range(200)])
    assert samples.std() == pytest.approx(rms, rel=0.05)
    assert abs(samples.mean()) < 0.05 * rms
    assert 0.45 < np.mean(samples >= 0) < 0.55


def test_tap_signs_follow_line_noise():
    model = make(rectangles([1.0, -0.5, 0, 0]), Stimulus(kind="noise", **QUIET), words=60)
    words = [model.word((15, 15, 0, 0), 5, 31) for _ in range(60)][4:]
    sx = np.concatenate([word.sx for word in words])
    signs = np.concatenate([word.signs for word in words])
    decisions = np.concatenate([word.cma_d for word in words])
    assert 0.3 < decisions.mean() < 0.7
    assert signs[:, 0].tolist() == decisions.tolist()
    assert signs[:, 1].tolist() == (1 - decisions).tolist()
    assert sx[:, 2].all() and sx[:, 3].all()


def test_line_noise_repeats_with_its_seed():
    first = make(rectangles([1.0, 0, 0, 0]), Stimulus(kind="noise", **QUIET))
    second = make(rectangles([1.0, 0, 0, 0]), Stimulus(kind="noise", **QUIET))
    other = make(rectangles([1.0, 0, 0, 0]), Stimulus(kind="noise", seed=7, **QUIET))
    word = first.word((15, 0, 0, 0), 5, 14).s_data
    assert word.tolist() == second.word((15, 0, 0, 0), 5, 14).s_data.tolist()
    assert word.tolist() != other.word((15, 0, 0, 0), 5, 14).s_data.tolist()


def test_noise_repeats_with_its_seed():
    first = make(rectangles([1.0, 0, 0, 0]), Stimulus(noise=0.5))
    second = make(rectangles([1.0, 0, 0, 0]), Stimulus(noise=0.5))
    assert first.word((15, 0, 0, 0), 5, 14).s_data.tolist() == second.word((15, 0, 0, 0), 5, 14).s_data.tolist()


def test_stuck_transmitter_holds_its_level_through_a_flat_pulse():
    model = make(rectangles([0.3, 0, 0, 0]), Stimulus(kind="stuck", level=-1, **QUIET))
    for _ in range(5):
        word = model.word((15, 0, 0, 0), 5, 14)
    assert word.s_data == pytest.approx(np.full(32, -0.3))


# garbled or missing inputs

@pytest.mark.parametrize("name", ["data_rise", "edge_fall"])
def test_missing_phase_table_fails(name):
    table = phases()
    del table[name]
    with pytest.raises(LinkError, match=name):
        make(rectangles([1.0, 0, 0, 0]), table=table)


def test_short_or_nan_phase_table_fails():
    short = phases()
    short["data_fall"] = short["data_fall"][:63]
    with pytest.raises(LinkError):
        make(rectangles([1.0, 0, 0, 0]), table=short)
    broken = phases()
    broken["edge_rise"][7] = np.nan
    with pytest.raises(LinkError):
        make(rectangles([1.0, 0, 0, 0]), table=broken)


def test_phases_that_do_not_alternate_fail():
    with pytest.raises(LinkError, match="alternate"):
        make(rectangles([1.0, 0, 0, 0]), table=phases(edge_skew=40e-12))


@pytest.mark.parametrize("taps, code, modulus", [((16, 0, 0, 0), 5, 14), ((15, 0, 0), 5, 14),
                                                 ((15, 0, 0, 0), 64, 14), ((15, 0, 0, 0), -1, 14),
                                                 ((15, 0, 0, 0), 5, 32), ((15, 0, 0, 0), 5.0, 14),
                                                 ((15, 0, True, 0), 5, 14)])
def test_codes_out_of_range_fail(taps, code, modulus):
    model = make(rectangles([1.0, 0, 0, 0]))
    with pytest.raises(LinkError):
        model.word(taps, code, modulus)


def test_garbled_stimulus_and_blocks_fail():
    with pytest.raises(LinkError):
        Stimulus(kind="prbs7")
    with pytest.raises(LinkError):
        Stimulus(ppm=float("nan"))
    with pytest.raises(LinkError):
        Stimulus(noise=-0.001)
    with pytest.raises(LinkError):
        Link(Pulses(STEP, UI, np.zeros((3, 100))), Weights.linear(4), phases(), Stimulus(), 10)
    with pytest.raises(LinkError):
        Link(rectangles([1.0, 0, 0, 0]), Weights.linear(3), phases(), Stimulus(), 10)
    with pytest.raises(LinkError):
        Link(rectangles([1.0, 0, 0, 0]), Weights.linear(4), phases(), Stimulus(), 0)


def test_running_past_the_word_count_fails():
    model = make(rectangles([1.0, 0, 0, 0]), words=2)
    model.word((15, 0, 0, 0), 5, 14)
    model.word((15, 0, 0, 0), 5, 14)
    with pytest.raises(LinkError):
        model.word((15, 0, 0, 0), 5, 14)


def test_constants_agree_with_the_lane_bench():
    assert (link.UI, link.PERIOD, link.LAUNCH) == (lane.UI, lane.PERIOD, lane.LAUNCH)


# sinusoidal jitter and sampling positions

def test_jitter_peaks_at_a_quarter_period_with_half_the_amplitude():
    stimulus = Stimulus(sj_uipp=0.4, sj_hz=10e6, start=0.0, **QUIET)
    assert stimulus.jitter([25e-9, 75e-9, 50e-9]) == pytest.approx([0.2 * UI, -0.2 * UI, 0.0], abs=1e-18)
    assert np.all(Stimulus(**QUIET).jitter([1e-9, 3e-9]) == 0)


def test_positions_are_taken_from_the_jittered_launch():
    plain = make(rectangles([1.0, 0, 0, 0]), Stimulus(start=LAUNCH, **QUIET))
    assert plain.positions([LAUNCH + 3 * UI + 20e-12]) == pytest.approx([20e-12])
    moved = make(rectangles([1.0, 0, 0, 0]), Stimulus(start=LAUNCH, sj_uipp=0.2, sj_hz=10e6, **QUIET))
    instant = LAUNCH + 25e-9
    expected = np.mod(instant - LAUNCH - 0.1 * UI, UI)
    assert moved.positions([instant]) == pytest.approx([expected])


def test_word_reports_positions_of_its_first_two_samples():
    model = make(rectangles([1.0, 0, 0, 0]))
    word = model.word((15, 0, 0, 0), 5, 14)
    assert word.positions == pytest.approx(model.positions(word.data_times[:2]))


@pytest.mark.parametrize("values", [{"sj_uipp": -0.1}, {"sj_hz": 0.0}, {"sj_uipp": float("nan")}])
def test_bad_jitter_fails(values):
    with pytest.raises(LinkError):
        Stimulus(**values)


# comparator lags

def test_late_isolation_stage_reads_the_previous_tap_sign():
    # tap 0 alone on a rectangle: its part at the sample is this bit, one UI earlier the last bit
    stimulus = Stimulus(**QUIET)
    pulses = rectangles([1.0, 0, 0, 0])
    plain = make(pulses, stimulus)
    late = Link(pulses, Weights.linear(4), phases(), stimulus, 40, sign_lag=UI)
    for _ in range(20):
        word, lagged = plain.word((15, 0, 0, 0), 5, 14), late.word((15, 0, 0, 0), 5, 14)
    earlier = plain.parts(word.data_times[[0, 16]] - UI)[0] >= 0
    assert lagged.signs[:, 0].tolist() == earlier.astype(int).tolist()
    assert word.signs[:, 0].tolist() == word.data[[0, 16]].tolist()


@pytest.mark.parametrize("sj_uipp", [0.0, 0.3])
def test_tap_signs_are_those_of_the_parts_at_the_lagged_instants(sj_uipp):
    stimulus = Stimulus(ppm=60.0, start=0.27e-9, sj_uipp=sj_uipp, sj_hz=200e6, **QUIET)
    model = Link(bumps(), Weights.linear(4), phases(), stimulus, 60, sign_lag=0.3 * UI)
    flipped = 0
    for index in range(50):
        word = model.word((13, -4, 2, -1), (7 + index) % 64, 14)
        lagged = model.parts(word.data_times[[0, 16]] - 0.3 * UI).T
        assert np.array_equal(word.signs, (lagged >= 0).astype(np.uint8))
        flipped += int(np.any((model.parts(word.data_times[[0, 16]]).T >= 0) != (lagged >= 0)))
    assert flipped > 5


def test_late_strobe_reads_s_later():
    stimulus = Stimulus(**QUIET)
    pulses = rectangles([0.2, 0, 0, 0])
    late = Link(pulses, Weights.linear(4), phases(), stimulus, 40, strobe_lag=UI)
    for _ in range(20):
        word = late.word((15, 0, 0, 0), 5, 0)
    following = late.parts(word.data_times[[0, 16]] + UI)[0] > 0
    assert word.hi.tolist() == following.astype(int).tolist()


@pytest.mark.parametrize("lag", [2.5 * UI, -2.5 * UI, float("nan"), True])
def test_lag_outside_a_period_fails(lag):
    with pytest.raises(LinkError):
        Link(rectangles([1.0, 0, 0, 0]), Weights.linear(4), phases(), Stimulus(**QUIET), 4, sign_lag=lag)


# comparator trip errors

def test_trip_errors_interpolate_between_codes_and_hold_beyond_them():
    hi, lo = link.comparator_levels((8, 14, 20), (0.010, 0.020, 0.040), (-0.005, 0.0, 0.005))
    step = link.MODULUS_FULL / link.MODULUS_STEPS
    assert hi[11] == pytest.approx(11 * step + 0.015)
    assert hi[17] == pytest.approx(17 * step + 0.030)
    assert hi[2] == pytest.approx(2 * step + 0.010) and hi[31] == pytest.approx(31 * step + 0.040)
    assert lo[14] == pytest.approx(14 * step) and lo[0] == pytest.approx(-0.005)


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_a_raised_trip_point_stops_only_its_own_comparator(side):
    # |s| is 200 mV on every sample and R is 184 mV at code 19, so each sample fires hi or lo
    pulses, stimulus = rectangles([0.2, 0, 0, 0]), Stimulus(**QUIET)
    raised = {f"{side}_error": (0.02, 0.02, 0.02)}
    plain, late = make(pulses, stimulus), Link(pulses, Weights.linear(4), phases(), stimulus, 40, **raised)
    for _ in range(20):
        word, moved = plain.word((15, 0, 0, 0), 5, 19), late.word((15, 0, 0, 0), 5, 19)
    other = "lo" if side == "hi" else "hi"
    assert getattr(word, side).sum() > 0 and getattr(moved, side).sum() == 0
    assert getattr(moved, other).tolist() == getattr(word, other).tolist()
    assert any("trip errors" in line for line in late.describe())


@pytest.mark.parametrize("arguments", [
    {"hi_error": (0.01, 0.02)},
    {"lo_error": (0.01, float("nan"), 0.0)},
    {"hi_error": (0.01, 0.2, 0.0)},
    {"trip_codes": (14, 8, 20)},
    {"trip_codes": (8, 14, 40)},
])
def test_garbled_trip_errors_fail(arguments):
    with pytest.raises(LinkError):
        Link(rectangles([1.0, 0, 0, 0]), Weights.linear(4), phases(), Stimulus(**QUIET), 4, **arguments)


# comparator offsets

def offset_link(pulses, words=30, **offsets):
    return Link(pulses, Weights.linear(4), phases(), Stimulus(**QUIET), words, comparators=link.Comparators(**offsets))


def settled_words(model, taps, modulus, count=20):
    return [model.word(taps, 5, modulus) for _ in range(count)][4:]


@pytest.mark.parametrize("hi, lo, hits, lows", [(0.07, 0.0, 0, 1), (0.0, -0.07, 1, 0), (-0.07, 0.07, 1, 1),
                                                (0.08, -0.08, 0, 0)])
def test_modulus_offsets_move_each_threshold_on_its_own(hi, lo, hits, lows):
    # s is +-0.2 V and R = 135.5 mV at code 14, so an outward shift of 70 mV silences a comparator
    model = offset_link(rectangles([0.2, 0, 0, 0]), hi=hi, lo=lo)
    words = settled_words(model, (15, 0, 0, 0), 14)
    sent = np.concatenate([2 * word.cma_d.astype(int) - 1 for word in words])
    fired_hi = np.concatenate([word.hi for word in words])
    fired_lo = np.concatenate([word.lo for word in words])
    assert 0 < np.mean(sent > 0) < 1
    assert fired_hi.tolist() == (hits * (sent > 0)).astype(int).tolist()
    assert fired_lo.tolist() == (lows * (sent < 0)).astype(int).tolist()


def test_chopped_sign_offset_alternates_with_the_chop():
    # tap 1's part is +-10 mV, so a 20 mV comparator offset decides every sample alone
    for chop, offset in ((0, 0.02), (1, 0.02), (0, -0.02)):
        model = offset_link(rectangles([1.0, 0.01, 0, 0]), sign=(0.0, offset, 0.0, 0.0), chop=chop)
        words = settled_words(model, (15, 0, 0, 0), 14)
        signs = np.array([word.signs[:, 1] for word in words])
        chops = np.array([word.chop for word in words])
        assert chops.tolist() == [[chop, 1 - chop]] * len(words)
        favoured = int(offset > 0)
        assert signs[:, chop].tolist() == [favoured] * len(words)
        assert signs[:, 1 - chop].tolist() == [1 - favoured] * len(words)
        assert np.array_equal(np.array([word.sx for word in words])[:, :, 1], np.full((len(words), 2), favoured))


def test_fixed_tap_offset_is_not_chopped():
    for offset in (0.02, -0.02):
        model = offset_link(rectangles([1.0, 0.01, 0, 0]), fixed=(0.0, offset, 0.0, 0.0), chop=1)
        signs = np.array([word.signs[:, 1] for word in settled_words(model, (15, 0, 0, 0), 14)])
        assert np.all(signs == int(offset > 0))


def test_small_sign_offsets_leave_the_signs_alone():
    model = offset_link(rectangles([1.0, -0.5, 0, 0]), sign=(0.01, -0.01, 0.0, 0.0), fixed=(-0.01, 0.01, 0.0, 0.0))
    for word in settled_words(model, (15, 15, 0, 0), 31):
        assert word.signs[:, 0].tolist() == word.cma_d.tolist()
        assert word.signs[:, 1].tolist() == (1 - word.cma_d).tolist()


@pytest.mark.parametrize("offsets", [{"hi": 0.2}, {"lo": float("nan")}, {"hi": True}, {"sign": (0.0, 0.0, 0.0)},
                                     {"fixed": (0.0, 0.0, 0.0, 1.5)}, {"sign": "garbled"}, {"chop": 2},
                                     {"chop": True}])
def test_garbled_comparator_offsets_are_refused(offsets):
    with pytest.raises(LinkError):
        link.Comparators(**offsets)


def test_comparators_must_be_comparators():
    with pytest.raises(LinkError):
        Link(rectangles([1.0, 0, 0, 0]), Weights.linear(4), phases(), Stimulus(**QUIET), 4,
             comparators={"hi": 0.01})

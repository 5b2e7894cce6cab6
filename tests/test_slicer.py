import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice, slicer  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
STEP = 0.1e-12


def pwl_points(text):
    values = re.search(r"pwl\((.*)\)", text).group(1).replace("{vdd}", str(VDD)).split()
    pairs = np.array([float(value) for value in values]).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def clock_wave(time, inverted=False):
    wave = np.zeros_like(time)
    for cycle in range(len(slicer.SIGNS)):
        edge = slicer.FIRST_EDGE + cycle * slicer.PERIOD
        rise = np.clip((time - edge) / slicer.EDGE, 0, 1)
        fall = np.clip((time - edge - slicer.PERIOD / 2) / slicer.EDGE, 0, 1)
        wave += VDD * (rise - fall)
    return VDD - wave if inverted else wave


def output_waves(time, decisions, delay_p, delay_n, high=VDD, low=0.0):
    """outp and outn that settle to each decision, crossing half the supply at the clock's 50% point plus a delay."""
    outp = np.full_like(time, low if decisions[0] > 0 else high)
    outn = np.full_like(time, high if decisions[0] > 0 else low)
    for cycle, decision in enumerate(decisions):
        crossing = slicer.FIRST_EDGE + cycle * slicer.PERIOD + slicer.EDGE / 2
        for wave, delay, sign in ((outp, delay_p, decision), (outn, delay_n, -decision)):
            target = high if sign > 0 else low
            start = crossing + delay - 2e-12
            ramp = np.clip((time - start) / 4e-12, 0, 1)
            after = time >= start
            wave[after] = wave[after][0] + (target - wave[after][0]) * ramp[after]
    return outp, outn


def bench_time():
    return np.arange(0, slicer.STOP, STEP)


def evaluate(decisions, delay_p=30e-12, delay_n=30e-12, **options):
    time = bench_time()
    outp, outn = output_waves(time, decisions, delay_p, delay_n, **options)
    return slicer.evaluate(time, np.full_like(time, VDD), clock_wave(time), outp, outn)


# crossings

def test_crossing_of_a_ramp():
    time = np.linspace(0, 1, 11)
    found = slicer.crossings(time, time, 0.25, 0, 1)
    assert found == pytest.approx([0.25])


def test_crossings_keep_the_direction_asked_for():
    time = np.linspace(0, 4, 401)
    wave = np.abs(((time + 1) % 2) - 1)
    assert slicer.crossings(time, wave, 0.5, 0, 4, +1) == pytest.approx([0.5, 2.5], abs=1e-9)
    assert slicer.crossings(time, wave, 0.5, 0, 4, -1) == pytest.approx([1.5, 3.5], abs=1e-9)
    assert slicer.crossings(time, wave, 0.5, 1, 3) == pytest.approx([1.5, 2.5], abs=1e-9)


# resolve time and decisions

def test_resolve_time_of_a_known_delay():
    wrong, resolve = evaluate(slicer.SIGNS, 30e-12, 30e-12)
    assert wrong == 0
    assert len(resolve) == len(slicer.SIGNS) - 1
    assert resolve == pytest.approx([30e-12] * 4, abs=0.2e-12)


def test_resolve_time_doubles_with_the_delay():
    _, resolve = evaluate(slicer.SIGNS, 60e-12, 60e-12)
    assert resolve == pytest.approx([60e-12] * 4, abs=0.2e-12)


@pytest.mark.parametrize("delay_p, delay_n", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_resolve_time_waits_for_the_later_output(delay_p, delay_n):
    _, resolve = evaluate(slicer.SIGNS, delay_p, delay_n)
    assert resolve == pytest.approx([45e-12] * 4, abs=0.2e-12)


def test_decisions_of_the_wrong_sign_are_counted():
    wrong, resolve = evaluate([-sign for sign in slicer.SIGNS])
    assert wrong == len(slicer.SIGNS)
    assert resolve == []


def test_one_wrong_decision_and_the_flips_around_it():
    decisions = list(slicer.SIGNS)
    decisions[2] = -decisions[2]
    wrong, resolve = evaluate(decisions)
    assert wrong == 1
    assert len(resolve) == 2


def test_an_undecided_output_counts_as_wrong():
    wrong, _ = evaluate(slicer.SIGNS, high=0.45, low=0.25)
    assert wrong == len(slicer.SIGNS)


def test_the_reference_is_the_rising_clock_edge():
    time = bench_time()
    outp, outn = output_waves(time, slicer.SIGNS, 30e-12, 30e-12)
    with pytest.raises(slicer.BenchError, match="rising clock"):
        slicer.evaluate(time, np.full_like(time, VDD), clock_wave(time, inverted=True), outp, outn)


def test_a_stopped_clock_fails():
    time = bench_time()
    outp, outn = output_waves(time, slicer.SIGNS, 30e-12, 30e-12)
    with pytest.raises(slicer.BenchError):
        slicer.evaluate(time, np.full_like(time, VDD), np.zeros_like(time), outp, outn)


def test_garbled_waveforms_fail():
    time = bench_time()
    supply = np.full_like(time, VDD)
    clock = clock_wave(time)
    outp, outn = output_waves(time, slicer.SIGNS, 30e-12, 30e-12)
    broken = outp.copy()
    broken[500] = np.nan
    with pytest.raises(slicer.BenchError, match="not finite"):
        slicer.evaluate(time, supply, clock, broken, outn)
    with pytest.raises(slicer.BenchError, match="points where"):
        slicer.evaluate(time, supply, clock, outp[:-5], outn)
    backwards = time.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(slicer.BenchError, match="increasing"):
        slicer.evaluate(backwards, supply, clock, outp, outn)
    short = time < slicer.FIRST_EDGE + 3 * slicer.PERIOD
    with pytest.raises(slicer.BenchError, match="ends before"):
        slicer.evaluate(time[short], supply[short], clock[short], outp[short], outn[short])


@pytest.mark.parametrize("values", [[30e-12, 41e-12], [41e-12, 30e-12]])
def test_worst_is_the_longest_in_either_order(values):
    assert slicer.worst(values) == 41e-12


@pytest.mark.parametrize("values", [[], [30e-12, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(slicer.BenchError):
        slicer.worst(values)


def test_control_slicer_reads():
    time = bench_time()
    supply = np.full_like(time, VDD)
    outp, outn = output_waves(time, [1] * len(slicer.SIGNS), 30e-12, 30e-12)
    assert slicer.decided_high(time, supply, outp, outn)
    outp, outn = output_waves(time, [1, 1, -1, 1, 1], 30e-12, 30e-12)
    assert not slicer.decided_high(time, supply, outp, outn)


# stimulus

def test_input_has_the_stated_size_and_sign_at_every_sample():
    for common in (0.50, 0.635):
        time_p, plus = pwl_points(slicer.input_pwl(common, 1))
        time_n, minus = pwl_points(slicer.input_pwl(common, -1))
        for cycle, sign in enumerate(slicer.SIGNS):
            edge = slicer.FIRST_EDGE + cycle * slicer.PERIOD + slicer.EDGE / 2
            difference = np.interp(edge, time_p, plus) - np.interp(edge, time_n, minus)
            middle = (np.interp(edge, time_p, plus) + np.interp(edge, time_n, minus)) / 2
            assert difference == pytest.approx(sign * slicer.INPUT, abs=1e-6)
            assert middle == pytest.approx(common, abs=1e-6)


def test_input_is_flat_around_every_sample():
    time, plus = pwl_points(slicer.input_pwl(0.5, 1))
    for cycle in range(len(slicer.SIGNS)):
        edge = slicer.FIRST_EDGE + cycle * slicer.PERIOD + slicer.EDGE / 2
        assert not np.any(np.abs(time - edge) < 45e-12)


def test_clock_crosses_half_the_supply_at_each_edge():
    time, wave = pwl_points(slicer.clock_pwl())
    dense = np.arange(0, slicer.STOP, STEP)
    rising = slicer.crossings(dense, np.interp(dense, time, wave), VDD / 2, 0, slicer.STOP, +1)
    expected = slicer.FIRST_EDGE + slicer.EDGE / 2 + slicer.PERIOD * np.arange(len(slicer.SIGNS))
    assert rising == pytest.approx(expected, abs=0.05e-12)


def test_common_modes_follow_the_supply():
    assert slicer.common_modes(0.7) == (0.50, 0.67)
    assert slicer.common_modes(0.665) == (0.50, 0.635)


def test_supply_from_the_corner_header():
    assert slicer.supply_voltage((CASES / "slicer_header_ss.spice").read_text()) == 0.665
    with pytest.raises(slicer.BenchError, match="vdd"):
        slicer.supply_voltage((CASES / "slicer_header_no_vdd.spice").read_text())


# netlist and mismatch

def test_slicer_devices_are_read_with_continuations():
    lines = slicer.subckt_lines((CASES / "slicer_netlist.spice").read_text(), "slicer")
    assert slicer.devices(lines) == [("Ntail", 8), ("Ninp", 32), ("Ninn", 32), ("Nlatp", 16)]


@pytest.mark.parametrize("case, message", [("slicer_netlist_no_fins.spice", "fin count"),
                                           ("slicer_netlist_unterminated.spice", "no .ends")])
def test_broken_netlists_fail(case, message):
    with pytest.raises(slicer.BenchError, match=message):
        slicer.devices(slicer.subckt_lines((CASES / case).read_text(), "slicer"))


def test_missing_subckt_fails():
    with pytest.raises(slicer.BenchError, match="not in the netlist"):
        slicer.subckt_lines((CASES / "slicer_netlist.spice").read_text(), "dlatch")


def test_offsets_land_on_every_transistor_of_a_renamed_copy():
    lines = slicer.subckt_lines((CASES / "slicer_netlist.spice").read_text(), "slicer")
    offsets = {"Ntail": 0.001, "Ninp": -0.002, "Ninn": 0.003, "Nlatp": -0.004}
    text = slicer.with_offsets(lines, "slicer_m07", offsets)
    assert text.splitlines()[0].split()[:2] == [".subckt", "slicer_m07"]
    found = dict(re.findall(r"(?m)^(N\w+) .*delvtrand=(\S+)$", text))
    assert {name: float(value) for name, value in found.items()} == pytest.approx(offsets)
    assert "Cwire_tail tail 0 {wire_c}" in text
    with pytest.raises(slicer.BenchError, match="already"):
        slicer.devices(slicer.subckt_lines(text.replace("slicer_m07", "slicer"), "slicer"))


def test_offset_sigma_scales_with_one_over_root_fins():
    found = [(f"N{index}", 4) for index in range(4000)] + [(f"M{index}", 16) for index in range(4000)]
    draws = slicer.draw_offsets(found, 0.020, seed=3)
    four = np.std([draws[f"N{index}"] for index in range(4000)])
    sixteen = np.std([draws[f"M{index}"] for index in range(4000)])
    assert four == pytest.approx(0.010, rel=0.05)
    assert sixteen == pytest.approx(0.005, rel=0.05)


def test_offsets_repeat_for_a_seed_and_differ_between_seeds():
    found = [("Ninp", 32), ("Ninn", 32)]
    assert slicer.draw_offsets(found, 0.02, 5) == slicer.draw_offsets(found, 0.02, 5)
    assert slicer.draw_offsets(found, 0.02, 5) != slicer.draw_offsets(found, 0.02, 6)


# offsets read back from a written deck

def test_sigma_of_known_written_offsets():
    sigma, count = slicer.written_sigma(CASES / "slicer_deck_known.spice", seeds=(1, 2))
    assert count == 4
    assert sigma == pytest.approx(0.020 * math.sqrt(4 / 3), rel=1e-9)


def test_written_sigma_catches_doubled_offsets(tmp_path):
    text = (CASES / "slicer_deck_known.spice").read_text()
    doubled = re.sub(r"delvtrand=(\S+)", lambda match: f"delvtrand={2 * float(match.group(1)):.6e}", text)
    (tmp_path / "doubled.spice").write_text(doubled)
    sigma, _ = slicer.written_sigma(tmp_path / "doubled.spice", seeds=(1, 2))
    assert sigma == pytest.approx(0.040 * math.sqrt(4 / 3), rel=1e-9)


def test_written_sigma_is_what_the_bench_deck_carries(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "slicer_header_ss.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "slicer_netlist.spice"))
    text, _ = slicer.deck((CASES / "slicer_netlist.spice").read_text(), 0.665)
    (tmp_path / "slicer.sp").write_text(text)
    found = [("Ntail", 8), ("Ninp", 32), ("Ninn", 32), ("Nlatp", 16)]
    scaled = [offset * math.sqrt(dict(found)[device]) for seed in slicer.SEEDS
              for device, offset in slicer.draw_offsets(found, slicer.SIGMA_ONE_FIN, seed).items()]
    sigma, count = slicer.written_sigma(tmp_path / "slicer.sp")
    assert count == len(slicer.SEEDS) * len(found)
    assert sigma == pytest.approx(np.std(scaled, ddof=1), rel=1e-5)


def test_missing_deck_fails():
    with pytest.raises(slicer.BenchError, match="missing"):
        slicer.written_sigma(CASES / "slicer_deck_absent.spice", seeds=(1, 2))


@pytest.mark.parametrize("case, message", [("slicer_deck_no_offset.spice", "without a fin count or an offset"),
                                           ("slicer_deck_garbled_offset.spice", "not a number"),
                                           ("slicer_deck_missing_seed.spice", "seed copies"),
                                           ("slicer_deck_unterminated.spice", "no .ends")])
def test_garbled_decks_fail(case, message):
    with pytest.raises(slicer.BenchError, match=message):
        slicer.written_sigma(CASES / case, seeds=(1, 2))


def test_replica_load_matches_the_deserialiser():
    schematic = (ROOT / "cells" / "dlatch" / "dlatch.sch").read_text()
    inputs = dict(re.findall(r"name=(Nin_[pn]) model=\w+ nfin=(\d+)", schematic))
    assert inputs == {"Nin_p": str(slicer.LOAD_FINS), "Nin_n": str(slicer.LOAD_FINS)}
    level = (ROOT / "lane" / "deser.sp").read_text()
    latches = [line.split() for line in level.splitlines() if line.startswith("x") and line.split()[-1] == "dlatch"]
    slicers = [line.split() for line in level.splitlines() if line.startswith("x") and line.split()[-1] == "slicer"]
    assert len(slicers) == 4
    for words in slicers:
        outp, outn = words[4], words[5]
        assert sum(latch[1] == outp for latch in latches) == slicer.LOADS
        assert sum(outn in latch[1:] for latch in latches) == 0


# simulator output

def test_repeated_time_points_are_dropped():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    columns = np.array([[0.0], [1.0], [1.5], [2.0]])
    kept_time, kept = slicer.distinct(time, columns)
    assert list(kept_time) == [0.0, 1.0, 2.0]
    assert list(kept[:, 0]) == [0.0, 1.5, 2.0]


@pytest.mark.parametrize("case", ["slicer_wrdata_backwards.txt", "slicer_wrdata_nan.txt"])
def test_garbled_simulator_output_fails(case):
    with pytest.raises(slicer.BenchError):
        slicer.distinct(*ngspice.wrdata(CASES / case, 2))


def test_ragged_simulator_output_fails():
    with pytest.raises(ValueError):
        ngspice.wrdata(CASES / "slicer_wrdata_short_row.txt", 3)


def test_missing_simulator_output_fails():
    with pytest.raises(OSError):
        ngspice.wrdata(CASES / "slicer_wrdata_absent.txt", 3)


# deserialiser check

def reference_prbs7(count):
    history = [1] * 7
    for _ in range(count):
        history.append(history[-7] ^ history[-6])
    return history[7:]


def test_prbs7_matches_a_shift_register_and_repeats_every_127():
    bits = slicer.prbs7(300)
    assert bits == reference_prbs7(300)
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64


def test_rail_clocks_cross_where_asked_and_start_complementary():
    first_p, first_n = 205e-12, 267.5e-12
    time_p, wave_p = pwl_points(slicer.rail_clock(first_p, 1e-9))
    time_n, wave_n = pwl_points(slicer.rail_clock(first_n, 1e-9))
    dense = np.arange(0, 1e-9, STEP)
    rising = slicer.crossings(dense, np.interp(dense, time_p, wave_p), VDD / 2, 0, 1e-9, +1)
    assert rising[:3] == pytest.approx([80e-12, 205e-12, 330e-12], abs=0.05e-12)
    assert wave_p[0] + wave_n[0] == VDD
    both = np.interp(dense, time_p, wave_p) + np.interp(dense, time_n, wave_n)
    assert np.max(np.abs(both - VDD)) < 1e-9


def test_data_is_each_bit_at_its_clock_and_the_next_bit_at_its_edge_clock():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    crossings = slicer.clock_crossings(len(bits))
    time_p, plus = pwl_points(slicer.data_pwl(bits, crossings, 1))
    time_n, minus = pwl_points(slicer.data_pwl(bits, crossings, -1))
    for index, bit in enumerate(bits):
        difference = np.interp(crossings[index], time_p, plus) - np.interp(crossings[index], time_n, minus)
        assert difference == pytest.approx(slicer.DATA_SWING * (1 if bit else -1))
    for index in range(len(bits) - 1):
        at = crossings[index] + slicer.EDGE_OFFSET
        difference = np.interp(at, time_p, plus) - np.interp(at, time_n, minus)
        assert difference == pytest.approx(slicer.DATA_SWING * (1 if bits[index + 1] else -1))


def word_waves(words, period=500e-12, start=1e-9):
    """A clock rising at start + k period and outputs that change 200 ps before each edge."""
    time = np.arange(0, start + period * len(words) - 1e-12, 1e-12)
    clock = np.where(((time - start) % period) < period / 2, VDD, 0.0)
    clock[time < start] = 0.0
    outputs = np.zeros((time.size, len(words[0])))
    for index, word in enumerate(words):
        change = start + index * period - 200e-12
        outputs[time >= change] = np.array(word) * VDD
    return time, clock, outputs


def test_words_are_read_at_rising_edges():
    words = [[1, 0, 1, 1], [0, 0, 1, 0], [1, 1, 0, 0]]
    time, clock, outputs = word_waves(words)
    edges, read = slicer.words_at_edges(time, clock, outputs, VDD / 2, 0.5e-9)
    assert edges == pytest.approx([1e-9, 1.5e-9, 2e-9], abs=1.5e-12)
    assert read.tolist() == words


def test_reading_words_fails_on_garbled_outputs():
    time, clock, outputs = word_waves([[1, 0], [0, 1], [1, 1]])
    outputs[10, 1] = np.nan
    with pytest.raises(slicer.BenchError):
        slicer.words_at_edges(time, clock, outputs, VDD / 2, 0.5e-9)
    with pytest.raises(slicer.BenchError, match="fewer than two"):
        slicer.words_at_edges(time, clock, outputs[:, :1] * 0, VDD / 2, 2.4e-9)


def sent_and_words(first, words=6, length=80):
    sent = np.array(slicer.prbs7(length))
    index = first + 8 * np.arange(words)[:, None] + np.arange(8)[None, :]
    return sent, sent[index], sent[index + 1]


def test_alignment_finds_the_first_bit():
    sent, data, edges = sent_and_words(10)
    assert slicer.align_words(data, edges, sent) == (10, 0, 0)


def test_alignment_counts_a_wrong_bit_and_a_misplaced_edge():
    sent, data, edges = sent_and_words(12)
    data[2, 5] ^= 1
    assert slicer.align_words(data, edges, sent) == (12, 1, 0)
    sent, data, _ = sent_and_words(12)
    first, data_errors, edge_errors = slicer.align_words(data, data, sent)
    assert data_errors + edge_errors > 0


def test_alignment_fails_on_garbled_words():
    sent, data, edges = sent_and_words(4)
    with pytest.raises(slicer.BenchError):
        slicer.align_words(data[:, :7], edges[:, :7], sent)
    with pytest.raises(slicer.BenchError, match="shorter"):
        slicer.align_words(data, edges, sent[:40])


@pytest.mark.parametrize("order", [0, 1])
def test_stable_window_is_the_tightest_output(order):
    time = np.arange(0, 1e-9, 0.1e-12)
    edge = 500e-12
    first = np.where((time > edge - 120e-12) & (time < edge + 50e-12), VDD, 0.0)
    second = np.where((time > edge - 150e-12) & (time < edge + 40e-12), VDD, 0.0)
    outputs = np.column_stack([first, second] if order == 0 else [second, first])
    before, after = slicer.stable_window(time, outputs, [edge], VDD / 2)
    assert before == pytest.approx(120e-12, abs=0.2e-12)
    assert after == pytest.approx(40e-12, abs=0.2e-12)


def test_corner_header_from_the_limits(tmp_path):
    models = tmp_path / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").write_text("* models\n")
    header = slicer.corner_header("ss", ROOT / "signoff" / "lane.limits.toml", tmp_path)
    assert f".include {models / '7nm_SS.pm'}" in header
    assert ".param vdd=0.665" in header and ".temp 110" in header and ".param rfac=1.15" in header
    with pytest.raises(slicer.BenchError, match="missing"):
        slicer.corner_header("tt", ROOT / "signoff" / "lane.limits.toml", tmp_path)
    with pytest.raises(slicer.BenchError, match="not in"):
        slicer.corner_header("nokit", ROOT / "signoff" / "lane.limits.toml", tmp_path)

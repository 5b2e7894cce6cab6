import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic, logic_rtl  # noqa: E402
from benches.ngspice import SimulationError  # noqa: E402
from model import cdr as cdr_model  # noqa: E402
from model import cma as cma_model  # noqa: E402
from model import picode, prbs  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
FRACTION = 6
CHECKER_ERRORS_PER_FLIP = 3


def run(bench, folder, rtl=None, **options):
    files = logic_rtl.sources() if rtl is None else [logic_rtl.RTL / name for name in rtl]
    return logic_rtl.simulate([*files, CASES / bench], folder, pathlib.Path(bench).stem, **options)


def rows(text, label):
    return [line.split() for line in text.splitlines() if line.startswith(label + " ")]


def write_words(path, words, digits):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{word:0{digits}x}\n" for word in words))
    return path


# interpolator lines

CODE_OF_LINES = {}
for _code in range(64):
    _therm, _quad = picode.lines(_code)
    CODE_OF_LINES[(tuple(_therm), tuple(_quad))] = _code


def decode(therm_hex, quad_bits):
    therm = int(therm_hex, 16)
    quad = int(quad_bits, 2)
    key = (tuple((therm >> unit) & 1 for unit in range(16)), tuple((quad >> bit) & 1 for bit in range(4)))
    assert key in CODE_OF_LINES, f"lines {therm_hex} {quad_bits} are no interpolator code"
    return CODE_OF_LINES[key]


def test_interpolator_lines_follow_the_model_at_every_code(tmp_path):
    text = run("codes.sv", tmp_path)
    assert rows(text, "latency_parameter") == [["latency_parameter", "4"]]
    codes = []
    for _, data_therm, data_quad, edge_therm, edge_quad, _, register in rows(text, "lines"):
        data = decode(data_therm, data_quad)
        assert decode(edge_therm, edge_quad) == (data + 16) % 64
        if register != "65535":
            assert int(register) == data
        codes.append(data)

    assert set(codes) == set(range(64))
    assert {(after - before) % 64 for before, after in zip(codes, codes[1:])} <= {0, 1, 63}
    path = [code for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]]
    assert path == list(range(64)) + list(range(30))


# gearbox

@pytest.mark.parametrize("pattern", [0b01010101, 0b11111111, 0b00000100, 0])
def test_gearbox_words_and_comparator_samples(tmp_path, pattern):
    text = run("gearbox_bytes.sv", tmp_path, rtl=["gearbox.sv"], plusargs=[f"+pattern={pattern}"])
    words = [[int(value, 16) for value in row[1:]] for row in rows(text, "word")]
    assert words[:2] == [[0, 0, 0, 0]] * 2
    assert len(words) == 11
    for data, edge, first, second in words[2:]:
        counts = [(data >> (8 * k)) & 0xFF for k in range(4)]
        assert counts == [(counts[0] + k) % 256 for k in range(4)]
        assert edge == data ^ 0xFFFFFFFF
        # cma_chop follows bit 1 of the count, and the sign bits leave turned back
        samples = [0x80 | (count & 0x7F) ^ (0x0F if count & 2 else 0)
                   for count in counts if (pattern >> (count % 8)) & 1][:2]
        assert [first, second] == samples + [0] * (2 - len(samples))


# alexander votes and the loop filter

EARLY = (0x55555555, 0x55555555)
LATE = (0x55555555, 0xAAAAAAAA)


def run_votes(tmp_path, words, proportional=3, integral=4):
    path = write_words(tmp_path / "words.hex", [(data << 32) | edge for data, edge in words], 16)
    text = run("votes.sv", tmp_path, rtl=["cdr.sv"],
               plusargs=[f"+words={path}", f"+count={len(words)}",
                         f"+proportional={proportional}", f"+integral={integral}"])
    table = rows(text, "word")
    assert len(table) == len(words) + 8
    return [{key: int(value) for key, value in zip(row[2::2], row[3::2])} for row in table]


def test_votes_of_hand_made_words(tmp_path):
    words = [
        (0x00000000, 0x00000000),   # no transition
        (0x0000FFFF, 0x0000FFFF),   # rise from the last word and fall at bit 16, both edges early
        (0x0000FFFF, 0x00007FFF),   # early rise from the last word, late fall
        (0xFFFF0000, 0xFFFF8000),   # late rise, edge 31 high
        (0x00000000, 0x00000000),   # fall from the last word, caught by its edge 31: early
        EARLY,
        LATE,
    ]
    result = run_votes(tmp_path, words)
    assert [row["votes"] for row in result[:7]] == [0, 2, 0, -1, 1, 32, -30]
    assert [row["transitions"] for row in result[:7]] == [0, 2, 2, 1, 1, 32, 32]


def test_votes_of_random_words_match_the_model(tmp_path):
    generator = np.random.default_rng(5)
    words = [(int(data), int(edge)) for data, edge in generator.integers(0, 2 ** 32, size=(200, 2), dtype=np.uint64)]
    result = run_votes(tmp_path, words)
    last_data, last_edge = 0, 0
    for (data, edge), row in zip(words, result):
        data_bits = [last_data] + [(data >> i) & 1 for i in range(32)]
        edge_bits = [last_edge] + [(edge >> i) & 1 for i in range(32)]
        votes, transitions = cdr_model.alexander(data_bits, edge_bits)
        assert (row["votes"], row["transitions"]) == (votes, transitions)
        last_data, last_edge = data >> 31, edge >> 31


def test_early_votes_raise_the_code_and_late_votes_lower_it(tmp_path):
    early = run_votes(tmp_path / "early", [EARLY] * 24)
    late = run_votes(tmp_path / "late", [LATE] * 24)
    # 24 words and the edge into the all-ones tail vote alike, 16 LSB each into the integrator
    assert early[-1]["frequency"] == 25 * 16
    assert late[-1]["frequency"] == -25 * 16
    assert 1 <= early[-1]["code"] <= 8
    assert 56 <= late[-1]["code"] <= 63
    for result in (early, late):
        assert filter_reference(result, 3, 4) == [(row["code"], row["frequency"], row["phase"]) for row in result]


def filter_reference(result, proportional, integral, latency=4):
    """Code, frequency and phase a word, from the votes as the filter's numbers state them."""
    phase, frequency, trace = 0, 0, []
    for index in range(len(result)):
        source = index - (latency - 2)
        votes = result[source]["votes"] if source >= 0 else 0
        sign = (votes > 0) - (votes < 0)
        frequency = max(-32767, min(32767, frequency + sign * 2 ** integral))
        increment = sign * (1024 >> proportional) + (frequency >> 6)
        phase = (phase + max(-1023, min(1023, increment))) % 2 ** 16
        trace.append((phase >> 10, frequency, phase))
    return trace


def test_code_moves_one_step_a_word_across_the_wrap_at_the_largest_gains(tmp_path):
    result = run_votes(tmp_path, [LATE] * 40 + [EARLY] * 80, proportional=0, integral=7)
    assert filter_reference(result, 0, 7) == [(row["code"], row["frequency"], row["phase"]) for row in result]
    codes = [row["code"] for row in result]
    steps = [(after - before) % 64 for before, after in zip(codes, codes[1:])]
    assert set(steps) <= {0, 1, 63}
    assert (0, 63) in zip(codes, codes[1:])
    assert (63, 0) in zip(codes, codes[1:])
    # the clamp is what holds the late run to one step a word
    assert steps[2:38] == [63] * 36
    assert min(row["frequency"] for row in result) == -40 * 2 ** 7


@pytest.mark.parametrize("latency", [3, 4, 6])
def test_latency_from_the_word_on_rx_data_to_the_lines(tmp_path, latency):
    text = run("latency.sv", tmp_path, parameters={"LATENCY": latency})
    assert rows(text, "latency_parameter") == [["latency_parameter", str(latency)]]
    table = rows(text, "edge")
    first = table[0][5:9]
    assert decode(*first[:2]) == 0
    seen = next(int(row[1]) for row in table if row[3] == "aaaaaaaa")
    changed = next(row for row in table if row[5:9] != first)
    assert int(changed[1]) - seen == latency
    assert decode(changed[5], changed[6]) == 63
    assert decode(changed[7], changed[8]) == 15


# PRBS

def prbs_bits(prbs31, count):
    return prbs.prbs31(count) if prbs31 else prbs.prbs7(count)


def pack(bits):
    bits = np.asarray(bits, dtype=np.uint64).reshape(-1, 32)
    return [int(sum(int(bit) << i for i, bit in enumerate(word))) for word in bits]


def run_checker(tmp_path, prbs31, words):
    path = write_words(tmp_path / "words.hex", words, 8)
    text = run("prbs_words.sv", tmp_path, rtl=["prbs.sv"],
               plusargs=[f"+prbs31={int(prbs31)}", f"+words={path}", f"+count={len(words)}"])
    found = rows(text, "errors")
    assert len(found) == 1
    return int(found[0][1]), text


@pytest.mark.parametrize("prbs31", [False, True])
def test_generator_matches_the_model(tmp_path, prbs31):
    _, text = run_checker(tmp_path, prbs31, [])
    words = [int(row[2], 16) for row in rows(text, "generated")]
    bits = [(word >> i) & 1 for word in words for i in range(32)]
    assert bits[:200] == list(prbs_bits(prbs31, 200))


@pytest.mark.parametrize("prbs31", [False, True])
@pytest.mark.parametrize("offset", [0, 5, 77, 1234])
def test_checker_counts_nothing_on_clean_data_from_any_phase(tmp_path, prbs31, offset):
    bits = prbs_bits(prbs31, offset + 32 * 40)[offset:]
    errors, _ = run_checker(tmp_path, prbs31, pack(bits))
    assert errors == 0


@pytest.mark.parametrize("prbs31", [False, True])
@pytest.mark.parametrize("flips", [[32 * 6 + 3], [32 * 5 + 3, 32 * 12 + 31, 32 * 20 + 30]])
def test_checker_counts_three_errors_for_each_flipped_bit(tmp_path, prbs31, flips):
    bits = prbs_bits(prbs31, 32 * 30).copy()
    bits[flips] ^= 1
    errors, _ = run_checker(tmp_path, prbs31, pack(bits))
    assert errors == CHECKER_ERRORS_PER_FLIP * len(flips)


def test_checker_in_the_wrong_mode_counts_errors(tmp_path):
    errors, _ = run_checker(tmp_path, True, pack(prbs.prbs7(32 * 30)))
    assert errors > 200


def test_checker_count_saturates(tmp_path):
    generator = np.random.default_rng(9)
    errors, _ = run_checker(tmp_path, True, [int(word) for word in generator.integers(0, 2 ** 32, size=4600)])
    assert errors == 2 ** 16 - 1


# constant-modulus taps

def sample_byte(d, hi, lo, signs):
    return 0x80 | (d << 6) | (hi << 5) | (lo << 4) | signs


def sign_magnitude(code):
    return 0x10 | -code if code < 0 else code


def from_sign_magnitude(value):
    return -(value & 0xF) if value & 0x10 else value & 0xF


def record(samples=(), freeze=0, load=0, override=None):
    word = sum(sample << (8 * slot) for slot, sample in enumerate(samples))
    if override is not None:
        taps = sum(value << (5 * k) for k, value in enumerate(override))
        word |= (taps << 28) | (1 << 27)
    return word | (load << 26) | (freeze << 25)


def expected_codes(records, limit=None, held=None):
    """The model's codes after each word; held, a list, gets whether the bound held a move in each."""
    accumulators = cma_model.Accumulators([12, 0, 0, 0], FRACTION, limit)
    history = []
    for word in records:
        stopped = False
        if (word >> 27) & 1:
            taps = [(word >> (28 + 5 * k)) & 0x1F for k in range(4)]
            accumulators.values = [from_sign_magnitude(tap) << FRACTION for tap in taps]
        elif (word >> 26) & 1:
            accumulators = cma_model.Accumulators([12, 0, 0, 0], FRACTION, limit)
        elif not (word >> 25) & 1:
            for slot in range(2):
                sample = (word >> (8 * slot)) & 0xFF
                if not sample & 0x80:
                    continue
                error = (1 if sample & 0x40 else -1) * (1 if sample & 0x30 else -1)
                stopped |= accumulators.step([-error * (1 if (sample >> k) & 1 else -1) for k in range(4)])
        history.append(accumulators.current)
        if held is not None:
            held.append(int(stopped))
    return history


def run_cma(tmp_path, records, limit=None, held=None):
    path = write_words(tmp_path / "words.hex", records, 12)
    plusargs = [f"+words={path}", f"+count={len(records)}"] + ([] if limit is None else [f"+limit={limit}"])
    text = run("cma_words.sv", tmp_path, rtl=["cma.sv"], plusargs=plusargs)
    table = rows(text, "codes")
    assert len(table) == len(records) + 1
    codes = [[int(value) for value in row[1:5]] for row in table]
    for row, code in zip(table, codes):
        assert [int(value, 16) for value in row[6:10]] == [sign_magnitude(value) for value in code]
        assert row[10] == "held" and row[11] in ("0", "1")
    assert codes[0] == [12, 0, 0, 0]
    if held is not None:
        held.extend(int(row[11]) for row in table[1:])
    return codes[1:]


def test_taps_match_the_model_on_random_samples(tmp_path):
    generator = np.random.default_rng(3)
    records = []
    for index in range(1500):
        samples = [sample_byte(*generator.integers(0, 2, size=3), int(generator.integers(0, 16)))
                   for _ in range(int(generator.integers(0, 3)))]
        records.append(record(samples, freeze=int(index % 300 > 280)))
    assert run_cma(tmp_path, records) == expected_codes(records)


def test_taps_saturate_at_plus_and_minus_15_and_freeze(tmp_path):
    # d low and neither comparator: e = +1, so each tap moves against sgn(x), two samples a word
    outward = [sample_byte(0, 0, 0, 0b1010)] * 2
    # d high, |y| below R: e = -1, so each tap moves with sgn(x), one sample a word
    inward = [sample_byte(1, 0, 0, 0b1010)]
    records = ([record(outward)] * 520 + [record(inward)] * 80 + [record(outward, freeze=1)] * 50
               + [record(load=1)] + [record(override=[0x0F, 0x17, 0x10, 0x00])] + [record()] * 2)
    codes = run_cma(tmp_path, records)
    assert codes == expected_codes(records)

    tap0 = [code[0] for code in codes]
    tap1 = [code[1] for code in codes]
    assert tap0.index(15) == 95
    assert tap1.index(-15) == 448
    assert max(tap0) == 15 and min(tap1) == -15
    assert codes[519] == [15, -15, 15, -15]
    # from the top of the accumulator, 1023, the code leaves 15 on the 64th LSB down
    assert tap0[520:583] == [15] * 63 and tap0[583] == 14
    assert len({tuple(code) for code in codes[600:650]}) == 1
    assert codes[650] == [12, 0, 0, 0]
    assert codes[651] == [15, -7, 0, 0]


# code-sum bound

def code_sum(codes):
    return sum(abs(code) for code in codes)


def test_code_sum_stays_at_the_limit_with_every_tap_driven_outwards(tmp_path):
    outward = [sample_byte(0, 0, 0, 0b1010)] * 2
    records = [record(outward)] * 600
    held = []
    codes = run_cma(tmp_path, records, limit=27, held=held)
    expected_held = []
    assert codes == expected_codes(records, 27, expected_held)
    assert held == expected_held
    sums = [code_sum(code) for code in codes]
    assert max(sums) == 27 and sums[-1] == 27
    # tap 0 reaches its rail first, and taps 1 and 3 lead tap 2 by a code because a zero code
    # crosses to -1 on its first LSB down
    assert codes[-1] == [15, -4, 4, -4]
    first = sums.index(27)
    assert held[:first + 1] == [0] * (first + 1) and all(held[first + 1:])


def test_code_sum_is_unbounded_at_60(tmp_path):
    outward = [sample_byte(0, 0, 0, 0b1010)] * 2
    held = []
    codes = run_cma(tmp_path, [record(outward)] * 520, limit=60, held=held)
    assert codes[-1] == [15, -15, 15, -15] and not any(held)


# samples that move taps 1 to 3 down (taps 2 and 3 with SPLIT) and the others up. A negative
# override code sits on its outer edge, so its first LSB down raises it.
DOWN = sample_byte(0, 0, 0, 0b1110)
SPLIT = sample_byte(0, 0, 0, 0b1100)
ALL_DOWN = sample_byte(0, 0, 0, 0b1111)


@pytest.mark.parametrize("start, limit, samples, end, stopped", [
    # taps 2 and 3 cross on one sample with room for one, tap 2 first
    ((15, -11, 0, 0), 27, [SPLIT], [15, -11, -1, 0], 1),
    # tap 1 crosses too and goes first
    ((15, -11, 0, 0), 27, [DOWN], [15, -12, 0, 0], 1),
    # taps 0 and 1 take the two units left on the first sample, the second sample raises none
    ((-5, -5, -5, -5), 22, [ALL_DOWN, ALL_DOWN], [-6, -6, -5, -5], 1),
    # the first sample's crossing leaves no room for the second sample's
    ((-5, -5, -5, -5), 21, [ALL_DOWN, ALL_DOWN], [-6, -5, -5, -5], 1),
    # tap 0 moves towards zero at the limit and tap 1 takes the unit it frees on the same sample
    ((5, -5, -5, -5), 20, [ALL_DOWN], [4, -6, -5, -5], 1),
    # room for all three crossings
    ((15, -11, 0, 0), 29, [DOWN], [15, -12, -1, -1], 0),
])
def test_simultaneous_crossings_never_pass_the_limit(tmp_path, start, limit, samples, end, stopped):
    records = [record(override=[sign_magnitude(code) for code in start]), record(samples), record()]
    held = []
    codes = run_cma(tmp_path, records, limit=limit, held=held)
    expected_held = []
    assert codes == expected_codes(records, limit, expected_held)
    assert codes[0] == list(start) and codes[1] == end and codes[2] == end
    assert held == expected_held == [0, stopped, 0]


def test_moves_towards_zero_pass_at_the_limit(tmp_path):
    inward = [sample_byte(0, 0, 0, 0b0101)] * 2
    records = [record(override=[0x0F, 0x1C, 0x00, 0x00])] + [record(inward)] * 300
    held = []
    codes = run_cma(tmp_path, records, limit=27, held=held)
    assert codes == expected_codes(records, 27)
    assert codes[0] == [15, -12, 0, 0]
    assert codes[-1][:2] == [5, -3]
    assert not any(held)


def test_limit_below_the_sum_holds_every_raise(tmp_path):
    records = [record(override=[0x0F, 0x1C, 0x00, 0x00])] + [record([DOWN] * 2)] * 100
    held = []
    codes = run_cma(tmp_path, records, limit=10, held=held)
    assert codes == expected_codes(records, 10)
    assert codes[-1] == [15, -12, 0, 0]
    assert held == [0] + [1] * 100


def test_held_is_low_while_frozen_loaded_or_overridden(tmp_path):
    outward = [DOWN] * 2
    start = record(override=[0x0F, 0x1C, 0x00, 0x00])
    records = [start, record(outward), record(outward, freeze=1), record(outward, load=1),
               start | (outward[0] | outward[1] << 8)]
    held = []
    codes = run_cma(tmp_path, records, limit=27, held=held)
    assert codes == expected_codes(records, 27)
    assert held == [0, 1, 0, 0, 0]


def test_model_bound_takes_the_taps_in_order():
    accumulators = cma_model.Accumulators([0, 0, 0, 0], fraction=2, limit=1)
    assert accumulators.step([-1, -1, -1, -1]) is True
    assert accumulators.current == [-1, 0, 0, 0] and accumulators.held == 1
    assert accumulators.step([1, -1, 0, 0]) is False
    assert accumulators.current == [0, -1, 0, 0]
    free = cma_model.Accumulators([0, 0, 0, 0], fraction=2)
    assert free.step([-1, -1, -1, -1]) is False and free.current == [-1, -1, -1, -1]


# chop undo

def comparator_lines(chop, d, hi, lo, signs):
    """The raw comparator lines of one strobe as chop_words.sv reads them."""
    return chop << 7 | d << 6 | hi << 5 | lo << 4 | signs


def recovered(lines):
    return 0x80 | (lines & 0x70) | (lines & 0x0F) ^ (0x0F if lines & 0x80 else 0)


def run_chop(tmp_path, stream):
    path = write_words(tmp_path / "samples.hex", stream, 2)
    text = run("chop_words.sv", tmp_path, rtl=["gearbox.sv", "cma.sv"],
               plusargs=[f"+samples={path}", f"+count={len(stream)}"])
    table = rows(text, "word")
    pairs = [[int(value, 16) for value in row[1:3]] for row in table]
    codes = [[int(value) for value in row[4:8]] for row in table]
    seen = [sample for pair in pairs for sample in pair if sample & 0x80]
    return pairs, codes, seen


@pytest.mark.parametrize("kind", ["swapped", "straight", "alternate"])
def test_chop_turns_the_sign_bits_back_before_the_update(tmp_path, kind):
    # d low and neither comparator: e = +1, so with every x_k positive each tap moves down
    stream = {"swapped": [comparator_lines(1, 0, 0, 0, 0b0000)] * 200,
              "straight": [comparator_lines(0, 0, 0, 0, 0b1111)] * 200,
              "alternate": [comparator_lines(index % 2, 0, 0, 0, 0b0000 if index % 2 else 0b1111)
                            for index in range(200)]}[kind]
    _, codes, seen = run_chop(tmp_path, stream)
    assert seen == [0x8F] * 200
    # 768 - 200 and 0 - 200 LSB, 64 to a code
    assert codes[-1] == [8, -4, -4, -4]


def test_chop_undo_matches_the_model_on_random_samples(tmp_path):
    generator = np.random.default_rng(11)
    stream = []
    for index in range(1200):
        d, side, signs = (int(value) for value in (generator.integers(0, 2), generator.integers(0, 3),
                                                   generator.integers(0, 16)))
        stream.append(comparator_lines(index % 2, d, int(side == 1), int(side == 2), signs))
    pairs, codes, seen = run_chop(tmp_path, stream)
    assert seen == [recovered(lines) for lines in stream]
    assert codes[0] == [12, 0, 0, 0]
    assert codes[1:] == expected_codes([record(pair) for pair in pairs])[:-1]
    # the same samples with the swap left in would have steered the taps elsewhere
    lines = iter(stream)
    raw = [record([0x80 | next(lines) & 0x7F for sample in pair if sample & 0x80]) for pair in pairs]
    assert codes[1:] != expected_codes(raw)[:-1]


# sequencer

HIT = 0x80 | 0x20
LOW = 0x80 | 0x10
MISS = 0x80


def seq_line(votes=0, transitions=16, frequency=0, codes=(12, 0, 0, 0), samples=(), restart=0):
    packed = sum((code & 0x1F) << (5 * k) for k, code in enumerate(codes))
    first, second = (list(samples) + [0, 0])[:2]
    return f"{restart} {votes} {transitions} {frequency} {packed:x} {first:x} {second:x}"


def spread(total, count=256):
    """Per-word votes of one sign that add up to total."""
    sign = 1 if total >= 0 else -1
    values = [2 * sign] * (abs(total) // 2) + [sign] * (abs(total) % 2)
    return values + [0] * (count - len(values))


def run_seq(tmp_path, lines, **timeouts):
    path = tmp_path / "words.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    text = run("seq_words.sv", tmp_path, rtl=["seq.sv"],
               plusargs=[f"+words={path}"] + [f"+{key}={value}" for key, value in timeouts.items()])
    table = [dict(zip(row[2::2], map(int, row[3::2]))) for row in rows(text, "word")]
    assert len(table) == len(lines)
    return table


def acquired(votes=None, frequency_end=0, transitions=16, codes=(12, 0, 0, 0)):
    """The start word and one CDR window."""
    votes = votes if votes is not None else [0] * 256
    lines = [seq_line(frequency=1000, codes=codes)]
    for index, value in enumerate(votes):
        frequency = 1000 + frequency_end if index == 255 else 1000
        lines.append(seq_line(votes=value, transitions=transitions, frequency=frequency, codes=codes))
    return lines


@pytest.mark.parametrize("votes, move, locks", [
    (511, 0, True), (512, 0, False), (-511, 0, True), (-512, 0, False),
    (0, 512, True), (0, 513, False), (0, -512, True), (0, -513, False),
])
def test_cdr_lock_needs_votes_below_an_eighth_of_transitions_and_a_steady_integrator(tmp_path, votes, move, locks):
    table = run_seq(tmp_path, acquired(spread(votes), move))
    assert table[0]["state"] == 1 and table[0]["hold"] == 1
    assert table[255]["cdr_locked"] == 0
    assert table[256]["cdr_locked"] == int(locks)
    assert table[256]["state"] == (2 if locks else 1)


def test_cdr_lock_refuses_an_integrator_at_its_limit(tmp_path):
    lines = [seq_line(frequency=32767)] + [seq_line(frequency=32767)] * 256
    assert run_seq(tmp_path, lines)[256]["cdr_locked"] == 0


@pytest.mark.parametrize("transitions, locks", [(255, False), (256, True)])
def test_cdr_lock_needs_a_transition_a_word(tmp_path, transitions, locks):
    votes = [1, -1] * (transitions // 2) + [0] * (transitions % 2)
    lines = [seq_line()] + [seq_line(votes=vote, transitions=1) for vote in votes]
    lines += [seq_line(transitions=0)] * (256 - len(votes))
    table = run_seq(tmp_path, lines)
    assert (table[256]["cdr_locked"], table[256]["state"]) == ((1, 2) if locks else (0, 1))


def test_cdr_lock_refuses_two_transitions_whose_votes_cancel(tmp_path):
    """A line stuck behind the coupling caps: one transition against the reset bit, one at the step."""
    lines = [seq_line()] + [seq_line(votes=1, transitions=1)] + [seq_line(transitions=0)] * 99
    lines += [seq_line(votes=-1, transitions=1)] + [seq_line(transitions=0)] * 155
    table = run_seq(tmp_path, lines)
    assert (table[256]["cdr_locked"], table[256]["state"]) == (0, 1)


@pytest.mark.parametrize("transitions, cause", [(255, 1), (256, 2)])
def test_cdr_time_out_reads_no_signal_below_one_transition_a_word(tmp_path, transitions, cause):
    lines = [seq_line()] + [seq_line(votes=1, transitions=1)] * 255
    lines.append(seq_line(votes=transitions - 255, transitions=transitions - 255))
    table = run_seq(tmp_path, lines, cdr_timeout=256)
    assert table[255]["failed"] == 0
    assert (table[256]["state"], table[256]["failed"], table[256]["cause"]) == (4, 1, cause)
    assert table[256]["hold"] == 1


def adapting(high=512, low=512, codes=None, transitions=16, votes=0, mismatches=0, signs=0, extra=()):
    """A CDR lock on word 256, then 1024 words of two comparator samples each.

    The first `high` samples fire the high comparator and the next `low` the low one. The last
    `mismatches` samples have tap 0's sign against the decision, alternately with the decision
    set and with the sign set, and every sample carries `signs` in sx."""
    lines = acquired(codes=codes(0) if codes else (12, 0, 0, 0))
    for index in range(1024):
        samples = []
        for slot in range(2):
            place = 2 * index + slot
            sample = (HIT if place < high else LOW if place < high + low else MISS) | signs
            if place >= 2048 - mismatches:
                sample ^= 0x40 if place % 2 else 0x01
            samples.append(sample)
        lines.append(seq_line(votes=votes if 512 <= index < 768 else 0, transitions=transitions,
                              codes=codes(index) if codes else (12, 0, 0, 0), samples=samples))
    return lines + list(extra)


@pytest.mark.parametrize("settings, locks", [
    ({}, True),
    ({"high": 8, "low": 197}, True), ({"high": 197, "low": 8}, True),
    ({"high": 7, "low": 198}, False), ({"high": 198, "low": 7}, False),
    ({"high": 1835, "low": 8}, True), ({"high": 8, "low": 1835}, True),
    ({"high": 1836, "low": 8}, False), ({"high": 8, "low": 1836}, False),
    # a data-path offset splits the hits unevenly, which must still lock
    ({"high": 980, "low": 20}, True), ({"high": 20, "low": 980}, True),
    # one comparator on half the samples and the other on none, as a tap-sign offset leaves it
    ({"high": 1024, "low": 0}, False), ({"high": 0, "low": 1024}, False),
    ({"codes": lambda index: (12, -6, 3 + index % 2, 0)}, True),
    ({"codes": lambda index: (12, -6, 3 + index % 2 + (index == 701), 0)}, False),
    ({"codes": lambda index: (12, -15, 0, 0)}, False),
    ({"codes": lambda index: (15, 0, 0, 0)}, False),
    ({"transitions": 1}, True),
    ({"votes": 8}, False),
    # tap 0's sign against the decision, as a tap-sign offset leaves it, holds nothing up
    ({"mismatches": 65}, True), ({"mismatches": 1024}, True),
    ({"signs": 0x0E}, True), ({"signs": 0x0E, "mismatches": 1024}, True),
])
def test_lane_lock_rules_over_2048_samples(tmp_path, settings, locks):
    """A window whose rules hold leads to the inner-eye check, state 5."""
    table = run_seq(tmp_path, adapting(**settings))
    assert table[256]["state"] == 2 and table[257]["hold"] == 0
    assert table[1279]["state"] == 2
    assert [table[1280][name] for name in ("state", "locked", "hold", "halve")] == ([5, 0, 1, 1] if locks
                                                                                   else [2, 0, 0, 0])


@pytest.mark.parametrize("settings", [{"high": 980, "low": 20}, {"high": 512, "low": 7}])
def test_lane_locks_at_once_with_the_check_off(tmp_path, settings):
    table = run_seq(tmp_path, adapting(**settings), eye_check=0)
    locks = settings["low"] >= 8
    assert (table[1280]["state"], table[1280]["locked"], table[1280]["halve"]) == ((3, 1, 0) if locks else (2, 0, 0))


def test_lane_lock_needs_a_transition_a_word(tmp_path):
    lines = adapting(transitions=1)
    lines[257 + 100] = seq_line(transitions=0, samples=[HIT, LOW])
    assert run_seq(tmp_path, lines)[1280]["state"] == 2


@pytest.mark.parametrize("codes, transitions, sample, cause", [
    ((12, 0, 0, 0), 16, HIT, 3),
    ((12, 0, -15, 0), 16, HIT, 4),
    ((12, 0, 0, 0), 0, MISS, 1),
    ((-15, -15, -15, -15), 0, MISS, 1),
    ((12, 0, 0, 0), 0, HIT, 3),
    ((12, 0, 0, 0), 0, LOW, 3),
    ((-15, -15, -15, -15), 0, HIT, 4),
    ((12, 0, -15, 0), 16, MISS, 4),
])
def test_cma_time_out_causes(tmp_path, codes, transitions, sample, cause):
    """No signal needs both few transitions and few modulus hits; taps that adapt towards
    zero starve the transitions while the comparators still fire."""
    lines = acquired() + [seq_line(codes=codes, transitions=transitions, samples=[sample, sample])] * 2100
    table = run_seq(tmp_path, lines, cma_timeout=2000)
    assert table[2255]["failed"] == 0
    assert (table[2256]["state"], table[2256]["failed"], table[2256]["cause"]) == (4, 1, cause)
    assert table[2300]["state"] == 4 and table[2300]["hold"] == 1


@pytest.mark.parametrize("early, late, sample, cause", [(0, 1, MISS, 1), (4, 0, MISS, 1), (2, 1, MISS, 4),
                                                        (0, 1, HIT, 4), (4, 0, HIT, 4)])
def test_no_signal_in_either_last_window_outranks_a_tap_at_a_rail(tmp_path, early, late, sample, cause):
    """The time-out falls on the word that ends both the first CMA window and a CDR window.
    early transitions a word run up to that CDR window, late ones through it."""
    lines = acquired()
    for index in range(1100):
        transitions = early if index < 768 else late
        lines.append(seq_line(codes=(12, 0, -15, 0), transitions=transitions, samples=[sample, sample]))
    table = run_seq(tmp_path, lines, cma_timeout=1024)
    assert table[1279]["failed"] == 0
    assert (table[1280]["state"], table[1280]["failed"], table[1280]["cause"]) == (4, 1, cause)


def checking(inside=0, last=False, words=520, votes=()):
    """Words of the inner-eye check from its first word on. Its first 16 samples, which it skips,
    have neither comparator firing, and so do `inside` of the next 1024, the first or the last
    of them. The words listed in votes cast 8 early votes each."""
    lines = []
    for index in range(words):
        samples = []
        for slot in range(2):
            place = 2 * index + slot - 16
            counted = 1024 - inside <= place < 1024 if last else 0 <= place < inside
            samples.append(MISS if place < 0 or counted else HIT if place % 2 else LOW)
        lines.append(seq_line(votes=8 if index in votes else 0, samples=samples))
    return lines


@pytest.mark.parametrize("allowed", [64, 0, 1023, 300])
@pytest.mark.parametrize("extra", [0, 1])
@pytest.mark.parametrize("last", [False, True])
def test_inner_eye_check_allows_exactly_its_count(tmp_path, allowed, extra, last):
    lines = adapting(extra=checking(allowed + extra, last) + [seq_line()] * 40)
    table = run_seq(tmp_path, lines, eye_allowed=allowed)
    check = table[1280:1800]
    assert all(row["state"] == 5 and row["hold"] == 1 and row["halve"] == 1 for row in check)
    assert not any(row["locked"] or row["failed"] for row in check)
    end = [table[1800][name] for name in ("state", "locked", "failed", "cause", "hold", "halve")]
    after = [table[1839][name] for name in ("state", "locked", "failed", "cause", "hold", "halve")]
    expected = [3, 1, 0, 0, 0, 0] if extra == 0 else [4, 0, 1, 5, 1, 0]
    assert end == expected and after == expected


def test_inner_eye_check_returns_to_adapt_when_the_cdr_lost_lock(tmp_path):
    """The CDR window that ends on word 1792 is unbalanced, with the eye itself open."""
    lines = adapting(extra=checking(votes=range(256, 512)) + [seq_line()] * 8)
    table = run_seq(tmp_path, lines)
    assert table[1791]["cdr_locked"] == 1 and table[1792]["cdr_locked"] == 0
    assert table[1799]["state"] == 5
    assert [table[1800][name] for name in ("state", "locked", "failed", "hold", "halve")] == [2, 0, 0, 0, 0]


def test_cma_time_out_runs_on_through_the_inner_eye_check(tmp_path):
    table = run_seq(tmp_path, adapting(extra=checking()), cma_timeout=1300)
    assert table[1555]["state"] == 5
    assert [table[1556][name] for name in ("state", "failed", "cause", "hold", "halve")] == [4, 1, 3, 1, 0]


def test_restart_leaves_a_locked_lane(tmp_path):
    lines = adapting(extra=checking() + [seq_line()] * 4 + [seq_line(restart=1)] + [seq_line()] * 3)
    table = run_seq(tmp_path, lines)
    assert table[1800]["state"] == 3
    assert table[1804]["locked"] == 1
    assert (table[1805]["state"], table[1805]["locked"], table[1805]["load"]) == (0, 0, 1)
    assert table[1806]["state"] == 1


# registers and the reset test

RESET_VALUES = {0x00: 0x0000, 0x01: 0x00DB, 0x02: 0x000E, 0x03: 0x000C, 0x04: 0x0000, 0x05: 0x0000,
                0x06: 0x0043, 0x07: 0x1000, 0x08: 0x4000, 0x09: 0x0003, 0x0A: 0x0000, 0x0B: 0x3DEF,
                0x0C: 0x8040, 0x0D: logic.SUM_LIMIT, 0x11: 0x0000, 0x12: 0x000C, 0x13: 0x0000, 0x14: 0x0000}


def test_registers_reset_values_and_writes(tmp_path):
    text = run("registers.sv", tmp_path)
    reset = {int(row[1], 16): int(row[2], 16) for row in rows(text, "reset") if row[1] != "taps"}
    assert len(reset) == 64
    for address, value in reset.items():
        if address == 0x10:
            assert value & 0x00FF == 0 and value >> 8 in (0, 1)
        else:
            assert value == RESET_VALUES.get(address, 0), f"address {address:#04x}"
    lines = {row[0]: row[1:] for row in rows(text, "reset") + rows(text, "written") if row[1] == "taps"}
    assert lines["reset"] == ["taps", "0c", "00", "00", "00", "trims", "3", "3", "3", "gains", "15", "15", "15",
                              "mod", "14"]
    # GAIN was written with bit 15 set, which it must drop
    assert lines["written"] == ["taps", "0f", "1a", "00", "03", "trims", "2", "1", "7", "gains", "21", "6", "30",
                                "mod", "5"]
    assert ["written", "12", "1a0f"] in rows(text, "written")
    assert ["written", "13", "0300"] in rows(text, "written")
    assert ["written", "01", "01ca"] in rows(text, "written")
    assert ["written", "0b", "78d5"] in rows(text, "written")
    assert rows(text, "clean") == [["clean", "0a", "0000"]]
    assert rows(text, "injected") == [["injected", "0a", f"{2 * CHECKER_ERRORS_PER_FLIP:04x}"]]
    # the check enable in bit 15 and the allowed count in 9:0, back at 1 and 64 after a reset
    assert rows(text, "eye") == [["eye", "0c", "83ff"], ["eye", "0c", "0155"]]
    assert rows(text, "again") == [["again", "0c", "8040"], ["again", "0d", f"{logic.SUM_LIMIT:04x}"]]
    # six bits of SUM_LIMIT, and the field reaches the accumulators
    assert rows(text, "limit") == [["limit", "0d", "003f"], ["limit", "0d", "0014"]]
    assert rows(text, "cma_limit") == [["cma_limit", "20"]]
    # STATUS bit 6 set by one held move, kept over later words and writes, cleared by restart
    assert rows(text, "unbound") == [["unbound", "10", "0100"]]
    assert rows(text, "bound") == [["bound", "10", "0140"]] * 2
    assert rows(text, "restarted") == [["restarted", "10", "0000"]]


def test_sum_limit_reset_is_the_benches_constant():
    found = re.findall(r"localparam logic \[5:0\] SUM_LIMIT_RESET = 6'd(\d+);", (logic_rtl.RTL / "regs.sv").read_text())
    assert found == [str(logic.SUM_LIMIT)]
    assert logic.REGISTERS["SUM_LIMIT"] == 0x0D
    # the strongest code must stay reachable
    assert logic.SUM_LIMIT >= 15 + 12


def test_registers_catch_gain_lines_in_the_wrong_order(tmp_path):
    top = planted(tmp_path, logic_rtl.RTL / "lane_logic.sv", "            {gain3, gain2, gain1}    <= gains;\n",
                  "            {gain1, gain2, gain3}    <= gains;\n", "the gain lines leave in reverse order")
    rtl = [path for path in logic_rtl.sources() if path.name != "lane_logic.sv"] + [top]
    text = logic_rtl.simulate([*rtl, CASES / "registers.sv"], tmp_path / "run", "registers")
    written = next(row for row in rows(text, "written") if row[1] == "taps")
    assert written[written.index("gains") + 1:written.index("mod")] == ["30", "6", "21"]


def test_sources_are_listed_in_order():
    names = [path.name for path in logic_rtl.sources()]
    assert names[-1] == "lane_logic.sv"
    assert sorted(names) == sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))


def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic_rtl.reset_unknown_outputs(tmp_path) == 0


def planted(tmp_path, source, old, new, reason):
    text = source.read_text()
    assert text.count(old) == 1
    copy = tmp_path / source.name
    copy.write_text(f"// deliberate test bug: {reason}\n" + text.replace(old, new))
    return copy


@pytest.mark.parametrize("line, bits", [("            mod                      <= 5'd14;\n", 5),
                                        ("            {gain3, gain2, gain1}    <= GAIN_RESET;\n", 15)])
def test_reset_counts_an_output_left_without_reset(tmp_path, line, bits):
    top = planted(tmp_path, logic_rtl.RTL / "lane_logic.sv", line, "", "an output bank field loses its reset value")
    rtl = [path for path in logic_rtl.sources() if path.name != "lane_logic.sv"] + [top]
    assert logic_rtl.reset_unknown_outputs(tmp_path / "run", rtl=rtl) == bits


def test_reset_test_reads_every_output_of_lane_logic():
    source = (logic_rtl.RTL / "lane_logic.sv").read_text()
    ports = re.findall(r"^\s*output logic\s+(?:\[(\d+):0\]\s+)?(\w+),?$", source, re.M)
    bench = logic_rtl.RESET_BENCH.read_text()
    width = re.search(r"logic \[(\d+):0\] outputs;", bench)
    names = re.search(r"assign outputs = \{([^}]*)\};", bench)
    assert ports and width and names
    assert sorted(name.strip() for name in names.group(1).split(",")) == sorted(name for _, name in ports)
    assert int(width.group(1)) + 1 == sum(int(high or 0) + 1 for high, _ in ports)


@pytest.mark.parametrize("old, new", [
    ('$display("reset_unknown_outputs = %0d", unknown);', '$display("reset_unknown_outputs: %0d", unknown);'),
    ('$display("reset_unknown_outputs = %0d", unknown);', '$display("reset_unknown_outputs = x%0d", unknown);'),
    ('$display("reset_unknown_outputs = %0d", unknown);', ""),
    ('$display("reset_unknown_outputs = %0d", unknown);',
     '$display("reset_unknown_outputs = %0d", unknown); $display("reset_unknown_outputs = 0");'),
])
def test_reset_wrapper_fails_on_a_garbled_or_missing_line(tmp_path, old, new):
    bench = planted(tmp_path, logic_rtl.RESET_BENCH, old, new, "the result line is garbled or missing")
    with pytest.raises(SimulationError):
        logic_rtl.reset_unknown_outputs(tmp_path / "run", bench=bench)


def test_reset_wrapper_fails_on_a_compile_error(tmp_path):
    top = planted(tmp_path, logic_rtl.RTL / "lane_logic.sv", "endmodule", "", "the module is not closed")
    rtl = [path for path in logic_rtl.sources() if path.name != "lane_logic.sv"] + [top]
    with pytest.raises(SimulationError):
        logic_rtl.reset_unknown_outputs(tmp_path / "run", rtl=rtl)


def test_reset_wrapper_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        logic_rtl.reset_unknown_outputs(tmp_path / "run")


def test_reset_line_parser():
    assert logic_rtl.parse_reset("noise\nreset_unknown_outputs = 7\n") == 7
    for text in ["", "reset_unknown_outputs = \n", "reset_unknown_outputs = 1.5\n",
                 "reset_unknown_outputs = 1\nreset_unknown_outputs = 1\n"]:
        with pytest.raises(SimulationError):
            logic_rtl.parse_reset(text)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_rtl, "RTL", tmp_path)
    with pytest.raises(SimulationError):
        logic_rtl.sources()


# loops closed around a behavioural lane

def run_loop(tmp_path, **settings):
    text = run("lane_loop.sv", tmp_path, plusargs=[f"+{key}={value}" for key, value in settings.items()])
    found = rows(text, "result")
    assert len(found) == 1
    return dict(zip(found[0][1::2], found[0][2::2]))


@pytest.mark.parametrize("ppm, start", [(-100, 20.0), (0, 63.5), (100, 0.0)])
def test_lane_locks_on_prbs31_with_a_clean_count(tmp_path, ppm, start):
    result = run_loop(tmp_path, ppm=ppm, start=start, words=9000, flipped_words=300)
    assert result["locked"] == "1" and result["failed"] == "0" and result["cause"] == "0"
    assert 1000 < int(result["lock_word"]) < 9000
    assert result["jumps"] == "0"
    assert result["held_moves"] == "0"
    assert result["errors"] == "0"
    taps = [from_sign_magnitude(int(result[f"tap{k}"], 16)) for k in range(4)]
    assert abs(taps[0] - 12) <= 1 and abs(taps[1] + 6) <= 1 and abs(taps[2] - 3) <= 1
    # the check holds the modulus lines at half the reset code of 14 and the taps still
    assert result["check_words"] == "520" and result["check_moves"] == "0" and result["check_inside"] == "0"
    assert (result["check_mod_low"], result["check_mod_high"], result["mod"]) == ("7", "7", "14")
    assert int(result["code_sum_max"]) <= logic.SUM_LIMIT and result["sum_bound"] == "0"


def test_lane_bounds_its_code_sum_where_the_register_says(tmp_path):
    result = run_loop(tmp_path, words=6000, sum_limit=14)
    assert result["code_sum_max"] == "14"
    assert result["sum_bound"] == "1"


def test_lane_with_a_closed_inner_eye_fails_with_frozen_taps(tmp_path):
    """Noise of 0.4 on y puts well over 64 of the 1024 samples below half the level."""
    result = run_loop(tmp_path, words=9000, noise=0.4)
    assert (result["locked"], result["failed"], result["cause"], result["lock_word"]) == ("0", "1", "5", "-1")
    assert int(result["check_inside"]) > 100
    assert result["check_words"] == "520" and result["check_moves"] == "0" and result["failed_moves"] == "0"
    assert (result["check_mod_low"], result["check_mod_high"], result["mod"]) == ("7", "7", "14")


@pytest.mark.parametrize("settings, check_words", [({"eye_check": 0}, "0"), ({"eye_allowed": 1023}, "520")])
def test_lane_with_a_closed_inner_eye_locks_where_the_register_lets_it(tmp_path, settings, check_words):
    result = run_loop(tmp_path, words=9000, noise=0.4, **settings)
    assert (result["locked"], result["failed"], result["cause"]) == ("1", "0", "0")
    assert result["check_words"] == check_words


@pytest.mark.parametrize("settings, cause", [
    ({"quiet": 1, "cdr_timeout": 1024}, 1),
    ({"edges_early": 1, "cdr_timeout": 1024}, 2),
    ({"modulus": 0.05, "cma_timeout": 3000}, 3),
    ({"modulus": 5.0, "cma_timeout": 3000}, 4),
])
def test_lane_that_cannot_lock_fails_with_its_cause(tmp_path, settings, cause):
    result = run_loop(tmp_path, words=6000, **settings)
    assert result["locked"] == "0" and result["failed"] == "1"
    assert result["cause"] == str(cause)

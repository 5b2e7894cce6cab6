"""Timing margin, eye height and jitter tolerance of the model lane from the logic's own runs."""
import pathlib
import sys

import numpy as np

from benches import logic
from model import stat
from model.link import UI

SHORT_SPAN_UI = 64
BATHTUB_SPAN = 0.75 * UI
SJ_FREQUENCY = 10e6
SJ_AMPLITUDES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
SJ_START = 0.3
WORD_NS = logic.WORD * UI * 1e9
TAP_NAMES = ("tap0", "tap1", "tap2", "tap3")
BENCH_JITTER = 300e-15
# halvings of the trip search's first step for the model, which brackets each trip point to 2 mV
# against 1 mV in the cmp bench
MODEL_TRIP_STEPS = 0


class MarginError(RuntimeError):
    pass


def locked_words(result):
    """Tap codes a word and the even and odd positions of the words after lock."""
    if result["lock_word"] is None:
        raise MarginError(f"{result['name']}: the logic never locked, so there is no locked span")
    positions = logic.locked_positions(result["trace"], result["lock_word"])
    with np.load(result["trace"]) as stored:
        missing = [name for name in TAP_NAMES if name not in stored]
        if missing:
            raise MarginError(f"{result['trace']} lacks {', '.join(missing)}")
        taps = np.column_stack([stored[name][result["lock_word"]:result["lock_word"] + positions.shape[1]]
                                for name in TAP_NAMES])
    return taps, positions


def case_margin(blocks, result, budget, span_ui=None):
    """Bathtub, timing margin and eye height of one locked case."""
    taps, positions = locked_words(result)
    members = stat.ensemble(blocks["pulses"]["s"], blocks["weights"], UI, budget, taps, positions, span_ui)
    shifts, rates = stat.bathtub(members, BATHTUB_SPAN)
    width, edges = stat.opening(shifts, rates, budget.target)
    spread = max(slicer.spread[1] - slicer.spread[0] for _, slicer in members)
    return {"name": result["name"], "margin_ui": width / UI, "edges_ui": (edges[0] / UI, edges[1] / UI),
            "eye_height": stat.eye_height(members, budget.target), "shifts": shifts, "rates": rates,
            "code_sets": len(members) // 2, "position_spread": spread, "words": taps.shape[0]}


def worst(margins):
    """The case with the smallest timing margin, the first of equals."""
    if not margins:
        raise MarginError("no case to take a worst margin from")
    return min(margins, key=lambda found: found["margin_ui"])


def tolerated(result, found):
    """Whether a sinusoidal-jitter case stayed locked and error-free with an open bathtub."""
    return bool(result["passed"] and found is not None and found["margin_ui"] > 0)


def sj_case(amplitude, noise, offset):
    return logic.Case(f"sj_{round(1000 * amplitude):04d}m", "locked",
                      stimulus={"kind": "prbs31", "ppm": 0.0, "sj_uipp": float(amplitude),
                                "sj_hz": SJ_FREQUENCY, "noise": noise, "offset": offset})


def sj_tolerance(blocks, budget, folder, amplitudes=SJ_AMPLITUDES, start=SJ_START):
    """The largest amplitude of the list, in UIpp at 10 MHz, that ran locked with no PRBS31 error
    and an open bathtub. The search starts at the stretch row's amplitude and rises until the
    first failure, or falls until the first pass, so it takes every amplitude below a passing one
    to pass as well."""
    ordered = sorted(amplitudes)
    if start not in ordered:
        raise MarginError(f"the starting amplitude {start} UIpp is not among {ordered}")
    records = []

    def attempt(amplitude):
        case = sj_case(amplitude, budget.noise, budget.offset)
        result = logic.run_cases(blocks, [case], pathlib.Path(folder))[0]
        found = case_margin(blocks, result, budget) if result["passed"] else None
        ok = tolerated(result, found)
        records.append({"amplitude": amplitude, "passed": ok, "reason": result["reason"],
                        "margin_ui": None if found is None else found["margin_ui"]})
        return ok

    index = ordered.index(start)
    if attempt(start):
        passed = start
        for amplitude in ordered[index + 1:]:
            if not attempt(amplitude):
                break
            passed = amplitude
        return passed, records
    for amplitude in reversed(ordered[:index]):
        if attempt(amplitude):
            return amplitude, records
    return 0.0, records


def plot_bathtub(path, found, corner, source):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.semilogy(found["shifts"] / UI, np.maximum(found["rates"], 1e-30), color="tab:blue", linewidth=1.0)
    axes.axhline(stat.TARGET, color="0.5", linewidth=0.6, linestyle="--")
    for edge in found["edges_ui"]:
        axes.axvline(edge, color="tab:red", linewidth=0.6)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("shift of the sampling instant (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"bathtub at {corner}, {found['name']}, margin {found['margin_ui']:.3f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_training(path, trace_path, corner, source):
    """Taps and the data interpolator code against time from reset."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    with np.load(trace_path) as stored:
        columns = {name: np.asarray(stored[name]) for name in (*TAP_NAMES, "data_code", "locked")}
    time = WORD_NS * np.arange(columns["data_code"].size) / 1000
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    for name in TAP_NAMES:
        upper.step(time, columns[name], where="post", linewidth=0.8, label=name)
    upper.set_ylabel("tap code")
    upper.set_ylim(-16, 16)
    upper.legend(fontsize=6, ncol=4, loc="upper right")
    lower.step(time, columns["data_code"], where="post", linewidth=0.6, color="tab:purple")
    lower.set_ylabel("data interpolator code")
    lower.set_xlabel("time from reset release (us)")
    locked = np.flatnonzero(columns["locked"])
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        if locked.size:
            axes.axvline(time[locked[0]], color="0.4", linewidth=0.6, linestyle="--")
    upper.set_title(f"training from reset at {corner}", fontsize=9)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def assumed_offset(offsets):
    """Static offset at s that the eye assumes: the data path's and the slicer's sigmas summed
    in root-sum-square and taken at 3 sigma."""
    return 3 * float(np.hypot(offsets["data_path"], offsets["slicer"]))


def comparator_lags(vdd):
    """How much later the tap-sign comparators see a tap step than the modulus comparators see
    it at s, averaged over a rising and a falling step, and the modulus comparators' trip errors
    at the cmp bench's codes, each the worst over the previous decision."""
    from benches import cmp

    found = cmp.latencies(vdd)
    if len(found) != 2:
        raise MarginError("the latency run did not give a rising and a falling step")
    errors = cmp.trip_errors(cmp.trip_points(vdd, cmp.lane_commons(vdd), taps=(), steps=MODEL_TRIP_STEPS))
    return {"sign_lag": float(np.mean([isolated - to_s for to_s, isolated in found])), "strobe_lag": 0.0,
            "trip_codes": list(cmp.TRIP_CODES), "hi_error": [float(value) for value in errors["hi"]],
            "lo_error": [float(value) for value in errors["lo"]]}


def start_budget(trims, vdd, pool):
    """Start the noise, offset, power-up and clock-path runs in worker processes."""
    from benches import budget

    return {"noise_reset": pool.submit(budget.noise, trims, logic.RESET_TAPS, vdd),
            "powerup": pool.submit(budget.powerup, trims, logic.RESET_TAPS, vdd),
            "clock_path": pool.submit(budget.clock_jitter, vdd),
            "offsets": pool.submit(budget.offsets, vdd)}


def collect_budget(started):
    """The figures of start_budget's runs, and what the model's lane takes from them."""
    found = {name: future.result() for name, future in started.items()}
    found["offset"] = assumed_offset(found["offsets"])
    found["clock_rj"] = float(np.hypot(BENCH_JITTER, found["clock_path"]["total"]))
    found["stimulus"] = {"noise": float(found["noise_reset"]["total"]), "offset": found["offset"]}
    return found


def report(blocks, results, found, vdd, folder, plots=None, source=""):
    """Print the statistical model's figures for the locked ppm cases; returns them."""
    from benches import budget

    chosen = results["prbs_0ppm"]
    found["noise"] = budget.noise({"trim": blocks["trims"], "gain": blocks["gains"]}, chosen["taps"], vdd)
    clock_rj = found["clock_rj"]
    stats = stat.Budget(noise=float(found["noise"]["total"]), offset=found["offset"], clock_rj=clock_rj)
    margins = [case_margin(blocks, result, stats) for result in results.values() if result["passed"]]
    unlocked = [name for name, result in results.items() if not result["passed"]]
    tolerance, records = sj_tolerance(blocks, stats, pathlib.Path(folder) / "sj")

    lines = [f"estimated rates at a target of {stats.target:g} with {1e3 * stats.noise:.2f} mV rms of Gaussian "
             f"noise and a static offset of {1e3 * stats.offset:.2f} mV at s, and {1e15 * clock_rj:.0f} fs rms of "
             f"clock jitter on every sample (the bench clocks' {1e15 * BENCH_JITTER:.0f} fs and the clock path's "
             f"{1e15 * found['clock_path']['total']:.0f} fs in root-sum-square)",
             "symbols taken as independent and equally likely; the CDR's positions and the tap codes are those "
             "the logic drove after lock"]
    for line in lines:
        print(f"model: {line}", file=sys.stderr)
    for entry in margins:
        print(f"timing_margin_{entry['name']}_ui = {entry['margin_ui']:.4f}")
        print(f"eye_height_{entry['name']}_mv = {1e3 * entry['eye_height']:.2f}")
        print(f"position_spread_{entry['name']}_ps = {1e12 * entry['position_spread']:.2f}")
    least = short = None
    if unlocked:
        print(f"model: timing_margin_ui and eye_height_mv are not printed, because {', '.join(unlocked)} did not "
              "end locked and error-free", file=sys.stderr)
    else:
        least = worst(margins)
        short = case_margin(blocks, results[least["name"]], stats, span_ui=SHORT_SPAN_UI)
        print(f"timing_margin_ui = {least['margin_ui']:.4f}")
        print(f"timing_margin_left_ui = {least['edges_ui'][0]:.4f}")
        print(f"timing_margin_right_ui = {least['edges_ui'][1]:.4f}")
        print(f"timing_margin_short_pulse_ui = {short['margin_ui']:.4f}")
        print(f"wander_margin_change_ui = {least['margin_ui'] - short['margin_ui']:.4f}")
        print(f"eye_height_mv = {1e3 * min(entry['eye_height'] for entry in margins):.2f}")
    print(f"clock_rj_fs = {1e15 * clock_rj:.0f}")
    for stage, value in found["clock_path"].items():
        print(f"clock_path_{stage.replace(' ', '_')}_rj_fs = {1e15 * value:.0f}")
    for part, value in found["noise"].items():
        if part in ("band_low", "band_high", "slicer_window", "s_common"):
            continue
        print(f"noise_{part}_mv = {1e3 * value:.3f}")
    print(f"noise_band_ghz = {found['noise']['band_high'] / 1e9:.0f}")
    print(f"offset_data_path_sigma_mv = {1e3 * found['offsets']['data_path']:.2f}")
    print(f"offset_slicer_sigma_mv = {1e3 * found['offsets']['slicer']:.2f}")
    print(f"offset_assumed_mv = {1e3 * found['offset']:.2f}")
    print(f"powerup_us = {1e6 * found['powerup']['settling']:.3f}")
    for record in records:
        margin_text = "no margin" if record["margin_ui"] is None else f"margin {record['margin_ui']:.3f} UI"
        print(f"model: sinusoidal jitter {record['amplitude']:g} UIpp at {SJ_FREQUENCY / 1e6:g} MHz: "
              f"{'tolerated' if record['passed'] else 'not tolerated'}, {margin_text}, {record['reason']}",
              file=sys.stderr)
    print(f"sj_tolerance_uipp = {tolerance:.2f}")
    if plots and least is not None:
        plot_bathtub(plots["bathtub"], least, plots["corner"], source)
        plot_training(plots["training"], chosen["trace"], plots["corner"], source)
    return {"margins": margins, "least": least, "short": short, "sj": (tolerance, records)}

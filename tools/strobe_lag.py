#!/usr/bin/env python3
"""Run the logic on the model at 0 ppm with the modulus strobe and the tap-sign comparators late
by each lag, on the blocks a model bench run measured, and print how each run ended."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import logic  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "build" / "signoff" / "strobe" / "spec" / "model" / "tt" / "logic" / "blocks.npz"
LAGS_PS = (0, 10, 20, 30, 45, 62.5, 80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", type=pathlib.Path, default=BLOCKS)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "strobe_lag")
    arguments = parser.parse_args()
    if not arguments.blocks.is_file():
        print(f"{arguments.blocks} is missing; run the model bench at tt first", file=sys.stderr)
        return 1
    pulses, weights, phases, trims, gains = logic.load_blocks(arguments.blocks)
    failed = 0
    print("comparators lag (ps) | ended | taps | lock (us)")
    for lagged in ("strobe_lag", "sign_lag"):
        for lag in LAGS_PS:
            blocks = {"pulses": {"s": pulses}, "weights": weights, "phases": phases, "trims": trims, "gains": gains,
                      "lags": {lagged: lag * 1e-12}}
            folder = arguments.out / f"{lagged}_{lag:g}ps"
            result = logic.run_cases(blocks, [logic.zero_ppm_case()], folder)[0]
            failed += not result["passed"]
            lock = "-" if result["lock_us"] is None else f"{result['lock_us']:.2f}"
            print(f"{lagged} {lag:g} | {result['actual']}: {result['reason']} | {result['taps']} | {lock}",
                  flush=True)
    print(f"{failed} of {2 * len(LAGS_PS)} runs did not lock cleanly")
    return 0


if __name__ == "__main__":
    sys.exit(main())

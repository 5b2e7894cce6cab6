"""Power-up of the delay line's constant-gm core from zero current."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402

TEMPERATURES = {"cold": -10, "hot": 110}
RAMP = 100e-9
STOP = 2e-6
STEP = 0.2e-9
# one stage tail with its drain where a stage holds its source node
TAIL_FINS = 112
TAIL_DRAIN = 0.25
BAND = 0.01
MIN_TAIL = 50e-6


class PowerupError(RuntimeError):
    pass


def deck(temp):
    return "\n".join([
        "* dly_bias power-up",
        ngspice.header().rstrip(),
        ngspice.cells().rstrip(),
        f".temp {temp:g}",
        f"Vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        "xcore vtail vdd 0 dly_bias",
        f"Ntail drain vtail 0 0 nmos_lvt l=20n nfin={TAIL_FINS}",
        f"Vdrain drain 0 {TAIL_DRAIN:g}",
        ".control",
        f"tran {STEP:g} {STOP:g} uic",
        "let itail = -i(vdrain)",
        f"meas tran tail_current avg itail from={0.9 * STOP:g} to={STOP:g}",
        "meas tran tail_peak max itail",
        "let deviation = abs(itail - tail_current)",
        f"let band = tail_current*{BAND:g}",
        "meas tran settle_time when deviation=$&band fall=last",
        ".endc",
        ".end",
        "",
    ])


def figures(log):
    """Settled tail current and settling time of one run, from its log."""
    found = ngspice.measures(log)
    missing = [name for name in ("tail_current", "tail_peak", "settle_time") if name not in found]
    if missing:
        raise PowerupError(f"{', '.join(missing)} not printed")
    current, peak, settle = found["tail_current"], found["tail_peak"], found["settle_time"]
    if current < MIN_TAIL:
        raise PowerupError(f"the core did not start: {current * 1e6:.2f} uA in the tail")
    if not current <= peak < 2 * current:
        raise PowerupError(f"a peak of {peak * 1e6:.2f} uA does not fit a settled {current * 1e6:.2f} uA")
    if not 0 < settle < 0.9 * STOP:
        raise PowerupError(f"settling at {settle * 1e9:.1f} ns is outside the run")
    return {"tail_ua": current * 1e6, "settle_ns": settle * 1e9, "overshoot_pct": (peak / current - 1) * 100}


def worst(results):
    """The longest settling, the largest overshoot and the lowest and highest tail current over
    the temperatures."""
    if not results:
        raise PowerupError("no temperature was run")
    return {"settle_max_ns": max(r["settle_ns"] for r in results.values()),
            "overshoot_max_pct": max(r["overshoot_pct"] for r in results.values()),
            "tail_min_ua": min(r["tail_ua"] for r in results.values()),
            "tail_max_ua": max(r["tail_ua"] for r in results.values())}


def main():
    results = {}
    for label, temp in TEMPERATURES.items():
        folder = ngspice.workdir(f"dly_bias_{label}")
        results[label] = figures(ngspice.run(deck(temp), folder, label))
        for name, value in results[label].items():
            print(f"{label}_{name} = {value:.6g}")
    for name, value in worst(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    from benches import cputime
    cputime.report("dly_bias")
    try:
        sys.exit(main())
    except (ngspice.SimulationError, PowerupError, OSError) as error:
        print(f"dly_bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)

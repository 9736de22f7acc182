# Trim search, temperature sweep and the published f(T) curve

import argparse
import json
import math
import os
import sys

from . import measure
from .spicerun import SimulationError, session, ROOT

TARGET_KHZ = 100.0
TRIM_TEMP = 27.0
SWEEP_TEMPS = [-20.0, 27.0, 85.0]
RANGE_CODES = [0, 31, 32, 63]
CURVE = os.path.join(ROOT, "data", "ftemp_typical.json")
STOP_US = 30

# Trim step over f(32): 2 I1 split into 71 units, against 3 I1 + 36 units at code 32
DESIGN_STEP = (2.0 / 71.0) / (3.0 + 72.0 / 71.0)


def error_pct(freq_khz):
    return 100.0 * abs(freq_khz / TARGET_KHZ - 1.0)


def estimate(code_low, freq_low, code_high, freq_high):
    slope = (freq_high - freq_low) / (code_high - code_low)
    if slope <= 0:
        raise SimulationError(f"frequency does not rise with the code ({freq_low:.3f} kHz at "
                              f"{code_low}, {freq_high:.3f} kHz at {code_high})")
    return min(63, max(0, round(code_low + (TARGET_KHZ - freq_low) / slope)))


def search(name, first, supplies=None):
    """Return (code, kHz) nearest 100 kHz, having tried both neighbours of the estimate."""
    guess = estimate(*first)
    codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 63]
    found = session(name, [(code, TRIM_TEMP) for code in codes], STOP_US, supplies)
    best = min(zip(codes, found), key=lambda pair: error_pct(pair[1]))
    return best


def supplies_of_corner():
    return (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))


# Curve: ln(f / f27) = alpha x + curvature x^2, x = ln(T / 300.15 K)
def fit_curve(temps, freqs):
    import numpy as np
    reference = freqs[temps.index(TRIM_TEMP)]
    x = np.log((np.array(temps) + 273.15) / 300.15)
    y = np.log(np.array(freqs) / reference)
    design = np.column_stack([x, x * x])
    (alpha, curvature), *_ = np.linalg.lstsq(design, y, rcond=None)
    return {"alpha": float(alpha), "curvature": float(curvature)}


def curve_value(curve, temp):
    x = math.log((temp + 273.15) / 300.15)
    return math.exp(curve["alpha"] * x + curve["curvature"] * x * x)


def read_curve():
    try:
        with open(CURVE) as handle:
            curve = json.load(handle)
        return {"alpha": float(curve["alpha"]), "curvature": float(curve["curvature"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"cannot read the published curve {CURVE}: {error}")


def sweep(name, supplies):
    """Trim at 27 C from one run at code 32 and the designed step, then sweep the temperature."""
    (mid,) = session(f"{name}_mid", [(32, TRIM_TEMP)], STOP_US, supplies)
    code = estimate(32, mid, 33, mid * (1.0 + DESIGN_STEP))
    found = session(f"{name}_sweep", [(code, temp) for temp in SWEEP_TEMPS], STOP_US, supplies)
    return code, found


def command_trim(args):
    found = session("range", [(code, TRIM_TEMP) for code in RANGE_CODES], STOP_US)
    freqs = dict(zip(RANGE_CODES, found))
    mid = freqs[32]
    steps = [100.0 * (freqs[code + 1] - freqs[code]) / mid
             for code in RANGE_CODES if code + 1 in freqs]
    code, freq = search("search", (0, freqs[0], 63, freqs[63]))
    return [
        ("error_pct", error_pct(freq)),
        ("code", code),
        ("freq_khz", freq),
        ("mid_khz", mid),
        ("range_low_pct", 100.0 * (freqs[0] / mid - 1.0)),
        ("range_high_pct", 100.0 * (freqs[63] / mid - 1.0)),
        ("carry_step_max_pct", max(steps)),
        ("carry_step_min_pct", min(steps)),
    ]


def command_ftemp(args):
    # Check the curve first, so that a missing curve fails before the sweep's CPU time
    curve = None if args.sweep_only else read_curve()
    code, freqs = sweep("ftemp", supplies_of_corner())

    # Print the sweep first, so that a missing curve still leaves the data for publish
    print(f"code = {code}")
    for temp, freq in zip(SWEEP_TEMPS, freqs):
        print(f"freq_{int(temp)}c_khz = {freq:.6g}".replace("-", "m"), flush=True)
    if curve is None:
        return []
    deviation = [100.0 * abs(freq / (TARGET_KHZ * curve_value(curve, temp)) - 1.0)
                 for temp, freq in zip(SWEEP_TEMPS, freqs)]
    reference = freqs[SWEEP_TEMPS.index(TRIM_TEMP)]
    alpha = math.log(freqs[-1] / freqs[0]) / math.log((SWEEP_TEMPS[-1] + 273.15) / (SWEEP_TEMPS[0] + 273.15))
    power_law = [100.0 * abs(freq / (reference * ((temp + 273.15) / 300.15) ** alpha) - 1.0)
                 for temp, freq in zip(SWEEP_TEMPS, freqs)]
    fresh = fit_curve(SWEEP_TEMPS, freqs)
    staleness = max(100.0 * abs(curve_value(fresh, temp) / curve_value(curve, temp) - 1.0)
                    for temp in SWEEP_TEMPS)
    return [("deviation_pct", max(deviation)), ("powerlaw_deviation_pct", max(power_law)),
            ("curve_drift_pct", staleness)]


def command_publish(args):
    freqs = {}
    try:
        with open(args.log) as handle:
            for line in handle:
                name, _, value = line.partition(" = ")
                if name.startswith("freq_") and name.endswith("c_khz"):
                    freqs[float(name[5:-5].replace("m", "-"))] = float(value)
                if name == "code":
                    code = int(float(value))
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read the ftemp log {args.log}: {error}")
    missing = [temp for temp in SWEEP_TEMPS if temp not in freqs]
    if missing:
        raise SimulationError(f"{args.log} holds no frequency at {missing} C")
    values = [freqs[temp] for temp in SWEEP_TEMPS]
    curve = fit_curve(SWEEP_TEMPS, values)
    curve.update({
        "generator": "make curve (python3 -m mocwakeclock.trim publish on the ftemp run at tt, schematic)",
        "code": code,
        "temps_c": SWEEP_TEMPS,
        "freq_khz": [round(value, 4) for value in values],
    })
    with open(args.output, "w") as handle:
        json.dump(curve, handle, indent=2)
        handle.write("\n")
    return [("alpha", curve["alpha"]), ("curvature", curve["curvature"])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mocwakeclock.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("trim")
    ftemp = commands.add_parser("ftemp")
    ftemp.add_argument("--sweep-only", action="store_true",
                       default=os.environ.get("MOCWAKECLOCK_SWEEP_ONLY") == "1",
                       help="print the sweep without judging it against the published curve")
    publish = commands.add_parser("publish")
    publish.add_argument("log")
    publish.add_argument("--output", default=CURVE)
    args = parser.parse_args(argv)
    action = {"trim": command_trim, "ftemp": command_ftemp, "publish": command_publish}[args.command]
    try:
        figures = action(args)
    except (SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures, digits=6)
    return 0


if __name__ == "__main__":
    sys.exit(main())

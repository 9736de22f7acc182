# Trim search, temperature sweep and the published f(T) curve

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .spicerun import ROOT, Session, SimulationError, period_us, report

TARGET_KHZ = 100.0
TRIM_TEMP = 27.0
MID_CODE = 32
RANGE_CODES = [0, 31, 32, 63]
SCAN_CHUNKS = 16
SWEEP_TEMPS = [-20.0, 0.0, 27.0, 55.0, 85.0]
CURVE = os.path.join(ROOT, "data", "ftemp_typical.json")
GENERATOR = "python3 -m mocwakeclock.trim publish"
CONDITION = re.compile(r"^ftemp at corner (\S+), process (\S+), VDDA (\S+) V, VDDD (\S+) V, seed ?(\S*)$")
SEARCH_STEPS = 6

# The ftemp search starts at the code nearest 100 kHz on the typical schematic
# (trim at tt), so that a part near typical settles on one code only.
START_CODE = 28
QUARTER_STEP = 0.25

# Trim step over f(32): 2 I1 split into 71 units, against 3 I1 + 36 units at code 32
DESIGN_STEP = (2.0 / 71.0) / (3.0 + 72.0 / 71.0)


def error_pct(freq_khz):
    return 100.0 * abs(freq_khz / TARGET_KHZ - 1.0)


def clip_code(code):
    return min(63, max(0, int(round(code))))


def local_step(known, code):
    """Step over frequency near code, from the two measured codes nearest it, else the designed step."""
    codes = sorted(known, key=lambda other: (abs(other - code), other))
    if len(codes) >= 2 and codes[0] != codes[1] and known[codes[0]] != known[codes[1]]:
        low, high = sorted(codes[:2])
        step = (known[high] / known[low] - 1.0) / (high - low)
        if step > 0:
            return step
    return DESIGN_STEP


def target_offset(known, code):
    """Codes from code to the target, from its frequency and the local step."""
    return (TARGET_KHZ / known[code] - 1.0) / local_step(known, code)


def estimate_code(known):
    """Code expected nearest the target, from the frequencies known so far (code: kHz)."""
    codes = sorted(known)
    if not codes:
        raise SimulationError("no frequency known to estimate the trim code from")

    # Extrapolate one point with the designed step
    if len(codes) == 1:
        code = codes[0]
        return clip_code(code + (TARGET_KHZ / known[code] - 1.0) / DESIGN_STEP)

    # Interpolate inside the first bracketing pair, else take the nearest known code
    for low, high in zip(codes, codes[1:]):
        below, above = known[low] - TARGET_KHZ, known[high] - TARGET_KHZ
        if below * above <= 0 and known[low] != known[high]:
            return clip_code(low + (high - low) * below / (below - above))
    return min(codes, key=lambda code: (error_pct(known[code]), code))


def step_to(run, code):
    """Step a settled run to code and judge it after its first full period."""
    at = run.step_code(code)
    figures = run.settle(since_us=at, code=code, discard_first=True)
    report(run.name, code, run.temp, figures)
    return figures


def search(run, known, label):
    """Step from the estimate towards the target; return (best code, estimate, bracketed, confirmed).

    The search ends where the target lies within a quarter step of a measured
    code, or between two neighbouring measured codes."""
    freqs = lambda: {code: figures["freq_khz"] for code, figures in known.items()}
    guess = estimate_code(freqs())
    code = guess
    for _ in range(SEARCH_STEPS):
        if code not in known:
            known[code] = step_to(run, code)
        offset = target_offset(freqs(), code)
        if abs(offset) <= QUARTER_STEP:
            print(f"{label}: {TARGET_KHZ:g} kHz lies {offset:+.2f} step from code {code}", flush=True)
            return code, guess, int(False), int(True)
        neighbour = code + (1 if offset > 0 else -1)
        if not 0 <= neighbour <= 63:
            print(f"{label}: {TARGET_KHZ:g} kHz lies beyond code {code}, the end of the range", flush=True)
            return code, guess, int(False), int(False)
        if neighbour not in known:
            known[neighbour] = step_to(run, neighbour)
        pair = sorted([known[code]["freq_khz"], known[neighbour]["freq_khz"]])
        if pair[0] <= TARGET_KHZ <= pair[1]:
            best = min((code, neighbour), key=lambda one: (error_pct(known[one]["freq_khz"]), one))
            print(f"{label}: {TARGET_KHZ:g} kHz lies between codes {min(code, neighbour)} and "
                  f"{max(code, neighbour)}", flush=True)
            return best, guess, int(True), int(False)
        code = neighbour
    raise SimulationError(f"{label}: no code brackets {TARGET_KHZ:g} kHz after {SEARCH_STEPS} steps")


def settle_figures(runs, session):
    return [("settle_spread_pct", max(figures["settle_spread_pct"] for figures in runs)),
            ("settle_periods", min(figures["settle_periods"] for figures in runs)),
            ("codes", len(runs))] + session.cost_figures()


def corner_line(bench):
    names = ["CORNER", "PROCESS", "VDD", "VDDD", "SEED"]
    values = [os.environ.get(f"SIGNOFF_{name}") or "none" for name in names]
    return f"{bench} at corner " + "{}, process {}, VDDA {} V, VDDD {} V, seed {}".format(*values)


# Trim range and search

def trim_figures(freqs):
    """Range and carry figures from the frequencies at RANGE_CODES (code: kHz)."""
    mid = freqs[MID_CODE]
    steps = [100.0 * (freqs[code + 1] - freqs[code]) / mid for code in RANGE_CODES if code + 1 in freqs]
    return [
        ("mid_khz", mid),
        ("range_low_pct", 100.0 * (freqs[0] / mid - 1.0)),
        ("range_high_pct", 100.0 * (freqs[63] / mid - 1.0)),
        ("carry_step_max_pct", max(steps)),
        ("carry_step_min_pct", min(steps)),
    ]


def command_trim(args, session=None):
    session = session or Session("trim")
    print(corner_line("trim"), flush=True)

    # Measure the range codes in one run, from code 0 up
    run = session.start("trim range and search, cosim sequencer", "cosim", RANGE_CODES[0], TRIM_TEMP)
    known = {RANGE_CODES[0]: run.settle()}
    report(run.name, RANGE_CODES[0], TRIM_TEMP, known[RANGE_CODES[0]])
    for code in RANGE_CODES[1:]:
        known[code] = step_to(run, code)
    ranges = trim_figures({code: known[code]["freq_khz"] for code in RANGE_CODES})

    # Search from the estimate in the same run
    code, guess, bracketed, confirmed = search(run, known, "trim search")
    run.finish()
    freq = known[code]["freq_khz"]
    return [
        ("error_pct", error_pct(freq)),
        ("code", code),
        ("freq_khz", freq),
        ("estimate", guess),
        ("bracketed", bracketed),
        ("quarter_step", confirmed),
    ] + ranges + settle_figures(list(known.values()), session)


# Scan of every code

def scan_figures(freqs):
    """Steps and range from the frequencies of codes 0 to 63 (code: kHz)."""
    mid = freqs[MID_CODE]
    steps = [100.0 * (freqs[code + 1] - freqs[code]) / mid for code in range(63)]
    largest = max(range(63), key=lambda code: steps[code])
    smallest = min(range(63), key=lambda code: steps[code])
    return steps, [
        ("step_max_pct", steps[largest]),
        ("step_max_code", largest),
        ("step_min_pct", steps[smallest]),
        ("step_min_code", smallest),
        ("range_low_pct", 100.0 * (freqs[0] / mid - 1.0)),
        ("range_high_pct", 100.0 * (freqs[63] / mid - 1.0)),
    ]


def netlist_kind(path):
    """How the netlist that signoff wrote holds mobcore: extracted layout or schematic."""
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith("* mobcore"):
                    return "extracted by Magic" if "extracted" in line else "schematic"
    except OSError as error:
        raise SimulationError(f"cannot read the netlist {path}: {error.strerror}") from None
    raise SimulationError(f"{path} names no mobcore")


def split_codes(codes, count):
    """Contiguous chunks of nearly equal size, in order."""
    codes = list(codes)
    count = max(1, min(count, len(codes)))
    size, extra = divmod(len(codes), count)
    chunks, first = [], 0
    for index in range(count):
        last = first + size + (1 if index < extra else 0)
        chunks.append(codes[first:last])
        first = last
    return chunks


def scan_chunk(session, chunk):
    run = session.start(f"scan of codes {chunk[0]} to {chunk[-1]}, cosim sequencer", "cosim", chunk[0], TRIM_TEMP)
    found = [run.settle()]
    report(run.name, chunk[0], TRIM_TEMP, found[0])
    found += [step_to(run, code) for code in chunk[1:]]
    run.finish()
    return found


def scan_jobs():
    text = os.environ.get("MOCWAKECLOCK_SCAN_JOBS", "4")
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"MOCWAKECLOCK_SCAN_JOBS={text} is not a count of runs")
    return int(text)


def command_scan(args, session=None):
    session = session or Session("scan")
    print(corner_line("scan"), flush=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SimulationError("not run by signoff: SIGNOFF_NETLIST unset")
    print(f"scan: mobcore {netlist_kind(netlist)}", flush=True)

    # Step each chunk of codes through one run, a few chunks side by side
    chunks = split_codes(range(64), SCAN_CHUNKS)
    jobs = scan_jobs()
    print(f"scan: {len(chunks)} runs, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        found = [figures for part in pool.map(lambda chunk: scan_chunk(session, chunk), chunks)
                 for figures in part]
    if len(found) != 64:
        raise SimulationError(f"scan measured {len(found)} codes, not 64")
    freqs = {code: figures["freq_khz"] for code, figures in enumerate(found)}
    steps, figures = scan_figures(freqs)

    # Print the table
    print("scan: code, kHz, step to the next code in % of f(32)")
    for code in range(64):
        step = f"{steps[code]:+.4f}" if code < 63 else ""
        print(f"scan: {code:2d} {freqs[code]:10.4f} {step}")
    first = [figures["first_period_error_pct"] for figures in found
             if math.isfinite(figures.get("first_period_error_pct", math.nan))]
    if first:
        figures.append(("first_period_error_max_pct", max(first)))
    return figures + settle_figures(found, session)


# Published curve: ln(f / f27) = alpha x + curvature x^2, x = ln(T / 300.15 K)

def curve_x(temp):
    return math.log((temp + 273.15) / 300.15)


def fit_curve(temps, freqs):
    reference = freqs[temps.index(TRIM_TEMP)]
    x = np.array([curve_x(temp) for temp in temps])
    y = np.log(np.array(freqs) / reference)
    (alpha, curvature), *_ = np.linalg.lstsq(np.column_stack([x, x * x]), y, rcond=None)
    return {"alpha": float(alpha), "curvature": float(curvature)}


def curve_value(curve, temp):
    x = curve_x(temp)
    return math.exp(curve["alpha"] * x + curve["curvature"] * x * x)


def read_curve(path=None):
    path = path or CURVE
    try:
        with open(path) as handle:
            curve = json.load(handle)
        values = {"alpha": float(curve["alpha"]), "curvature": float(curve["curvature"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"cannot read the published curve {path}: {error}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise SimulationError(f"published curve {path} holds a value that is not finite: {values}")
    return values


def ftemp_figures(temps, freqs, curve):
    """Departures of a trimmed sweep from the published curve, a power law and a fresh fit."""
    reference = freqs[temps.index(TRIM_TEMP)]
    departures = [100.0 * abs(freq / (TARGET_KHZ * curve_value(curve, temp)) - 1.0)
                  for temp, freq in zip(temps, freqs)]

    # Fit a power law pinned at the 27 C frequency
    x = np.array([curve_x(temp) for temp in temps])
    y = np.log(np.array(freqs) / reference)
    alpha = float(np.dot(x, y) / np.dot(x, x))
    power_law = [100.0 * abs(freq / (reference * math.exp(alpha * curve_x(temp))) - 1.0)
                 for temp, freq in zip(temps, freqs)]

    # Compare a fresh fit with the published curve
    fresh = fit_curve(temps, freqs)
    drift = [100.0 * abs(curve_value(fresh, temp) / curve_value(curve, temp) - 1.0) for temp in temps]

    figures = [("deviation_pct", max(departures))]
    figures += [(temp_name("deviation", temp, "pct"), value) for temp, value in zip(temps, departures)]
    return figures + [
        ("powerlaw_deviation_pct", max(power_law)),
        ("powerlaw_alpha", alpha),
        ("curve_drift_pct", max(drift)),
    ]


def temp_name(prefix, temp, unit):
    return f"{prefix}_{temp:g}c_{unit}".replace("-", "m")


def command_ftemp(args, session=None):
    # Read the curve before spending CPU time on the sweep
    curve = None if args.sweep_only else read_curve()
    session = session or Session("ftemp")
    print(corner_line("ftemp"), flush=True)

    # Trim at 27 C at the corner's own supplies, in one run
    run = session.start("ftemp trim, cosim sequencer", "cosim", START_CODE, TRIM_TEMP)
    known = {START_CODE: run.settle()}
    report(run.name, START_CODE, TRIM_TEMP, known[START_CODE])
    code, guess, bracketed, confirmed = search(run, known, "ftemp search")
    run.finish()

    # Sweep the temperature at that code, one run each
    found = {TRIM_TEMP: known[code]}
    for temp in SWEEP_TEMPS:
        if temp == TRIM_TEMP:
            continue
        run = session.start("ftemp sweep, cosim sequencer", "cosim", code, temp)
        found[temp] = run.settle()
        report(run.name, code, temp, found[temp])
        run.finish()
    freqs = [found[temp]["freq_khz"] for temp in SWEEP_TEMPS]

    # Print the sweep first, so that publish can read it
    figures = [("code", code), ("estimate", guess), ("bracketed", bracketed), ("quarter_step", confirmed),
               ("trim_error_pct", error_pct(found[TRIM_TEMP]["freq_khz"])),
               ("start_code", START_CODE), ("start_freq_khz", known[START_CODE]["freq_khz"])]
    figures += [(temp_name("freq", temp, "khz"), freq) for temp, freq in zip(SWEEP_TEMPS, freqs)]
    figures += settle_figures(list(known.values()) + [found[temp] for temp in SWEEP_TEMPS
                                                      if temp != TRIM_TEMP], session)
    measure.print_figures(figures, digits=7)
    if curve is None:
        return []
    return ftemp_figures(SWEEP_TEMPS, freqs, curve)


# Publish the curve from a typical ftemp log

def read_sweep(path):
    freqs = {}
    code = condition = None
    try:
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                match = CONDITION.match(line)
                if match:
                    condition = match.groups()
                name, _, value = line.partition(" = ")
                if name == "code":
                    code = int(float(value))
                for temp in SWEEP_TEMPS:
                    if name == temp_name("freq", temp, "khz"):
                        freqs[temp] = float(value)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read the ftemp log {path}: {error}") from None
    if condition is None:
        raise SimulationError(f"{path} has no line naming the corner of the ftemp run")
    missing = [f"{temp:g}" for temp in SWEEP_TEMPS if temp not in freqs]
    if missing or code is None:
        raise SimulationError(f"{path} holds no trim code or no frequency at {', '.join(missing)} C")
    return condition, code, [freqs[temp] for temp in SWEEP_TEMPS]


def command_publish(args):
    condition, code, freqs = read_sweep(args.log)
    corner, process, vdda, vddd, seed = condition
    if corner != "tt" or process != "tt":
        raise SimulationError(f"{args.log} is an ftemp run at corner {corner}, process {process}; "
                              f"the published curve is fitted at tt only")
    curve = fit_curve(SWEEP_TEMPS, freqs)

    # The run's netlist lies beside its log
    kind = netlist_kind(os.path.join(os.path.dirname(os.path.abspath(args.log)), "cells.spice"))
    record = {
        "law": "ln(f/f27) = alpha x + curvature x^2, x = ln(T/300.15 K)",
        "alpha": curve["alpha"],
        "curvature": curve["curvature"],
        "generator": GENERATOR,
        "run": f"bench ftemp, corner {corner}, VDDA {vdda} V, VDDD {vddd} V, seed {seed or 'none'}, "
               f"netlist: mobcore {kind}, other blocks schematic, sequencer in Icarus co-simulation",
        "log": os.path.relpath(os.path.abspath(args.log), ROOT),
        "code": code,
        "temps_c": SWEEP_TEMPS,
        "freq_khz": [round(value, 5) for value in freqs],
    }
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")
    print(f"publish: wrote {args.output}")
    return [("alpha", curve["alpha"]), ("curvature", curve["curvature"])]


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m mocwakeclock.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("trim", help="range codes and the trim search at 27 C")
    commands.add_parser("scan", help="all 64 codes at 27 C, outside CI")
    ftemp = commands.add_parser("ftemp", help="trim at 27 C, then five temperatures")
    ftemp.add_argument("--sweep-only", action="store_true",
                       default=os.environ.get("MOCWAKECLOCK_SWEEP_ONLY") == "1",
                       help="print the sweep without judging it against the published curve")
    publish = commands.add_parser("publish", help="fit the typical curve from an ftemp log at tt")
    publish.add_argument("log")
    publish.add_argument("--output", default=CURVE)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    command = args.command

    # Let make scan reach the scan through the trim bench
    if command == "trim" and os.environ.get("MOCWAKECLOCK_SCAN") == "1":
        print("trim: MOCWAKECLOCK_SCAN=1, scanning all 64 codes in place of the trim search", flush=True)
        command = "scan"

    action = {"trim": command_trim, "scan": command_scan, "ftemp": command_ftemp,
              "publish": command_publish}[command]
    try:
        figures = action(args)
    except (SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures, digits=7)
    return 0


if __name__ == "__main__":
    sys.exit(main())

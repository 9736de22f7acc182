#!/usr/bin/env python3
# mocwakeclock crossings runner

import argparse
import hashlib
import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from crossings_table import load_rows

CONFIG = "crossings/mocwakeclock-crossings.toml"
# The reference's DC benches live in the reference configuration
CONFIGS = {"refdc": "crossings/reference-crossings.toml", "lshift": "crossings/shifters-crossings.toml"}
RESULTS = "crossings/results.json"
LOGS = "build/crossings"
CROSSINGS = ["ss_1v4_cold", "ss_1v4_hot", "ff_1v4_hot", "ff_1v6_cold", "ss_1v6_hot", "ss_rc_bcs", "ff_rc_wcs"]

# Short benches first, so that their verdicts come early
BENCHES = ["cmp", "lshift", "seqcells", "jitter", "start", "refwake", "loop", "osc", "refdc"]

# Time-outs well above the runs seen at the project's corners
TIMEOUT_MINUTES = {"osc": 45, "refdc": 60}
DEFAULT_TIMEOUT_MINUTES = 15

FIGURE_LINE = re.compile(r"^(\S+) (\S+): (\S+=.*)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in")


def parse_number(text):
    # A figure printed more than once comes as least..greatest
    try:
        values = [float(part) for part in text.split("..")]
    except ValueError:
        return None
    return values[-1] if all(math.isfinite(value) for value in values) else None


def parse_output(bench, crossing, text):
    figures = {}
    rows = []
    netlist = None
    for line in text.splitlines():
        line = line.strip()
        row = ROW_LINE.match(line)
        if row:
            rows.append({"name": row.group(1), "status": row.group(2), "detail": row.group(3)})
            continue
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) == bench and figure.group(2) == crossing:
            for pair in figure.group(3).split(", "):
                name, _, value = pair.partition("=")
                figures[name.strip()] = value.strip()
            continue
        found = NETLIST_LINE.match(line)
        if found:
            netlist = found.group(1)
    return figures, rows, netlist


def judge(run):
    # signoff sim also exits with 1 for a missed row, so the verdicts decide
    if run["timed_out"]:
        return f"time-out after {run['seconds']:.0f} s"
    unmeasured = [row for row in run["rows"] if row["status"].startswith("not measured")]
    if unmeasured:
        return unmeasured[0]["detail"]
    if not run["figures"]:
        return f"no figure line in the output, signoff sim exited with {run['returncode']}"
    bad = [name for name, value in run["figures"].items() if parse_number(value) is None]
    if bad:
        return "unreadable figure " + ", ".join(bad)
    if not run["rows"]:
        return f"no row verdict in the output, signoff sim exited with {run['returncode']}"
    unknown = [row["name"] for row in run["rows"] if not row["status"].startswith(("met", "missed"))]
    if unknown:
        return "unknown verdict for " + ", ".join(unknown)
    if run["returncode"] != 0 and not any(row["status"].startswith("missed") for row in run["rows"]):
        return f"signoff sim exited with {run['returncode']} with every row met"
    return None


def run_one(bench, crossing, layout, lock):
    out = os.path.join(LOGS, f"{bench}.{crossing}")
    log = os.path.join(LOGS, f"{bench}.{crossing}.log")
    command = ["signoff", "sim", CONFIGS.get(bench, CONFIG), bench, "--corner", crossing, "--out", out]

    # The reference benches probe devices by their schematic names, which a layout renumbers
    if not layout:
        command.append("--schematic")
    timeout = 60 * TIMEOUT_MINUTES.get(bench, DEFAULT_TIMEOUT_MINUTES)
    with lock:
        print(f"crossings: start {bench} at {crossing}", flush=True)
        head, changed = git_state()
    start = time.monotonic()
    timed_out = False

    # Start in a session of its own, so that a time-out ends ngspice too
    with open(log, "w", encoding="utf-8") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            timed_out = True
            os.killpg(process.pid, signal.SIGTERM)
            returncode = process.wait()
    seconds = time.monotonic() - start

    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    figures, rows, netlist = parse_output(bench, crossing, text)
    run = {
        "bench": bench,
        "crossing": crossing,
        "command": " ".join(command),
        "returncode": returncode,
        "timed_out": timed_out,
        "seconds": round(seconds, 1),
        "netlist": netlist,
        "schematic": not layout,
        "figures": figures,
        "rows": rows,
        "log": log,
        "commit": head,
        "changed": changed,
        "netlist_digest": netlist_digest(out),
        "when": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
    }
    run["failure"] = judge(run)
    if run["failure"]:
        run["tail"] = text.strip().splitlines()[-12:]

    # Report the verdicts as each run ends, and keep them at once
    with lock:
        save(run)
        missed = [row["name"] for row in run["rows"] if not row["status"].startswith("met")]
        state = run["failure"] or (("missed " + ", ".join(missed)) if missed else "rows met")
        print(f"crossings: done {bench} at {crossing} in {seconds:.0f} s: {state}", flush=True)
        for row in run["rows"]:
            print(f"crossings:   row {row['name']}, {row['status']}: {row['detail']}", flush=True)
    return run


def scoped_rows():
    # Rows whose specification names fewer corners are shown at a crossing, and do not fail it
    return {name for name, row in load_rows().items() if row.get("corners")}


def save(run):
    results = {"runs": []}
    if os.path.exists(RESULTS):
        with open(RESULTS, encoding="utf-8") as handle:
            results = json.load(handle)
    key = (run["bench"], run["crossing"])
    results["runs"] = [old for old in results["runs"] if (old["bench"], old["crossing"]) != key] + [run]
    with open(RESULTS + ".tmp", "w", encoding="utf-8") as handle:
        json.dump(results, handle, indent=1, sort_keys=True)
        handle.write("\n")
    os.replace(RESULTS + ".tmp", RESULTS)


def netlist_digest(out):
    digest = hashlib.sha256()
    folder = os.path.join(out, "netlists")
    if not os.path.isdir(folder):
        return None
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            digest.update(name.encode())
            with open(path, "rb") as handle:
                digest.update(handle.read())
    return digest.hexdigest()[:12]


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "python", "rtl", "signoff"],
                             capture_output=True, text=True).stdout.split("\n")
    return head, sorted(line[3:] for line in changed if line.strip())


def main():
    parser = argparse.ArgumentParser(description="run the block benches at the crossings")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=CROSSINGS, help="only this crossing (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=2,
                        help="simulations at once, at most the machine's cores (default 2)")
    parser.add_argument("--layout", action="store_true", help="simulate drawn blocks from their layout")
    args = parser.parse_args()
    jobs = max(1, min(args.jobs, os.cpu_count() or 1))
    benches = args.bench or BENCHES
    crossings = args.crossing or CROSSINGS
    os.makedirs(LOGS, exist_ok=True)

    # Run a few at a time, keeping the runs of an earlier call that this one does not repeat
    head, _ = git_state()
    work = [(bench, crossing) for bench in BENCHES if bench in benches for crossing in crossings]
    netlist = "layouts where drawn" if args.layout else "schematics"
    print(f"crossings: {len(work)} runs on the {netlist}, {jobs} at a time, at commit {head}", flush=True)
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda job: run_one(job[0], job[1], args.layout, lock), work))

    # Summarise
    scoped = scoped_rows()
    failed = [run for run in done if run["failure"]]
    missed = [run for run in done if not run["failure"]
              and any(not row["status"].startswith("met") and row["name"] not in scoped for row in run["rows"])]
    print(f"crossings: {len(done)} runs, {len(failed)} failed to run, {len(missed)} with a missed row", flush=True)
    for run in failed:
        print(f"crossings: FAILED {run['bench']} at {run['crossing']}: {run['failure']} ({run['log']})", flush=True)
    for run in missed:
        print(f"crossings: MISSED {run['bench']} at {run['crossing']}", flush=True)
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())

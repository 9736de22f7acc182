#!/usr/bin/env python3
# Trim scan page from the log of make scan

import glob
import os
import re
import sys
import textwrap

from crossings_run import git_state

GENERATOR = "scripts/scan_page.py"
CONDITION = re.compile(r"^scan at corner (\S+), process (\S+), VDDA (\S+) V, VDDD (\S+) V, seed (\S+)$")
NETLIST = re.compile(r"^scan: mobcore (extracted by Magic|schematic)$")
CODE = re.compile(r"^scan_\d+: code +(\d+) at (\S+) C: ([0-9.]+) kHz, settle_spread_pct (\S+) over (\d+) periods")
ROW = re.compile(r"^scan: +(\d+) +([0-9.]+) *([-+][0-9.]+)?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
JOBS = re.compile(r"^scan: (\d+) runs, (\d+) at a time$")
NEEDED = ["step_max_pct", "step_max_code", "step_min_pct", "step_min_code", "range_low_pct",
          "range_high_pct", "settle_spread_pct", "settle_periods", "runs", "cpu_s"]


class PageError(Exception):
    pass


def find_log(folder):
    logs = sorted(glob.glob(os.path.join(folder, "*", "command.log")))
    if len(logs) != 1:
        raise PageError(f"{folder}: {len(logs)} scan logs where one is expected")
    return logs[0]


def read_log(path):
    result = {"codes": {}, "rows": {}, "figures": {}}
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle]

    # Refuse a failed or cut-short scan
    errors = [line for line in lines if line.startswith("error:")]
    if errors:
        raise PageError(f"{path}: the scan failed: {errors[0]}")

    for line in lines:
        if match := CONDITION.match(line):
            result["condition"] = match.groups()
        elif match := NETLIST.match(line):
            result["netlist"] = match.group(1)
        elif match := JOBS.match(line):
            result["jobs"] = int(match.group(2))
        elif match := CODE.match(line):
            code = int(match.group(1))
            result["codes"][code] = (float(match.group(2)), float(match.group(4)), int(match.group(5)))
        elif match := ROW.match(line):
            step = float(match.group(3)) if match.group(3) else None
            result["rows"][int(match.group(1))] = (float(match.group(2)), step)
        elif match := FIGURE.match(line):
            result["figures"][match.group(1)] = float(match.group(2))

    # Check that the whole table is there
    for key, what in (("condition", "corner line"), ("netlist", "mobcore netlist line")):
        if key not in result:
            raise PageError(f"{path}: no {what}")
    missing = [code for code in range(64) if code not in result["rows"] or code not in result["codes"]]
    if missing:
        raise PageError(f"{path}: no result for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    if any(result["rows"][code][1] is None for code in range(63)):
        raise PageError(f"{path}: a table row below code 63 has no step")
    absent = [name for name in NEEDED if name not in result["figures"]]
    if absent:
        raise PageError(f"{path}: no figure {', '.join(absent)}")
    temps = {temp for temp, _, _ in result["codes"].values()}
    if len(temps) != 1:
        raise PageError(f"{path}: codes at several temperatures {sorted(temps)}")
    result["temp"] = temps.pop()
    return result


def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def read_blocks(path):
    """Blocks of the run's netlist, extracted and schematic, from its header lines."""
    extracted, schematic = [], []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\* (\w+)(, extracted by Magic)?$", line.strip())
            if match and not match.group(1).startswith("sg13g2_"):
                (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise PageError(f"{path}: no block named in the netlist")
    return extracted, schematic


def netlist_text(extracted, schematic):
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted by Magic")
    if schematic:
        parts.append(f"{', '.join(schematic)} as schematic{'s' if len(schematic) > 1 else ''}")
    return " and ".join(parts)


def side_by_side(result, runs):
    jobs = result.get("jobs")
    if jobs is None or jobs >= runs:
        return "All of them ran side by side."
    return f"Up to {jobs} of them ran side by side."


def commit_text():
    """Commit of the tree that the page is written in, and whether its sources were changed."""
    head, changed = git_state()
    if not head:
        raise PageError("cannot read the commit: not a git checkout")
    return head + (" with local changes to its sources" if changed else "")


def page(result, log):
    corner, process, vdda, vddd, seed = result["condition"]
    figures = result["figures"]
    rows = result["rows"]
    runs = int(figures["runs"])
    mid = rows[32][0]
    monotonic = figures["step_min_pct"] > 0
    run = (f"bench trim (scan), corner {corner}, process {process}, VDDA {vdda} V, VDDD {vddd} V, "
           f"{result['temp']:g} C, {netlist_text(*result['blocks'])}")

    paragraphs = [
        "The 6-bit trim code TRIM sets the frequency of the whole circuit through the trim array in "
        "mobcore. The scan measures every code from 0 to 63 on the whole circuit at the typical corner "
        "and 27 C, so that you can see the trim range, the size of each step and whether the frequency "
        "rises with every code.",
        "## Running the scan",
        "Run ``make scan``. It is not part of CI. The target runs the trim bench with "
        "``MOCWAKECLOCK_SCAN=1`` at tt without mismatch samples, writes its logs to ``build/scan`` and "
        "then writes this page with ``scripts/scan_page.py``. The verdict that signoff prints for the "
        "run is not used, because the scan leaves the carry rows of the trim bench unmeasured.",
        f"The codes are split into {runs} contiguous chunks, and each chunk is one ngspice transient "
        f"with the sequencer in Icarus co-simulation. {side_by_side(result, runs)} The first code "
        "of a chunk is held until its periods are shown settled. The host then steps TRIM to the next "
        "code, and the sequencer latches it at the next half-period boundary. The first full period "
        "after a step is discarded, because it can hold up to half a period on the old code. The run "
        "is checked once a period, and the code is judged on its last two full periods once they agree "
        "within 0.02 %. A code that has not settled by the run's cap fails the scan, which names it.",
        "## Result",
        f"The figures below come from one run at commit {result['commit']}: {run}. It took {figures['cpu_s'] / 3600:.1f} CPU-hours. "
        "Each frequency is the mean of the two judged periods of its code. Other corners, supplies "
        "and temperatures were not scanned.",
    ]
    lines = [".. Generated by scripts/scan_page.py from the log of make scan. Edits are overwritten.",
             "", "Trim scan", "=========", ""]
    for paragraph in paragraphs:
        if paragraph.startswith("## "):
            heading = paragraph[3:]
            lines += [heading, "-" * len(heading), ""]
        else:
            lines += textwrap.wrap(paragraph, 88, break_on_hyphens=False) + [""]
    lines += table(["Figure", "Value"], [
        ["f(32)", f"{mid:.3f} kHz"],
        ["f(0) against f(32)", f"{figures['range_low_pct']:+.2f} %"],
        ["f(63) against f(32)", f"{figures['range_high_pct']:+.2f} %"],
        ["Largest step", f"{figures['step_max_pct']:.3f} % (code {figures['step_max_code']:.0f} to "
                         f"{figures['step_max_code'] + 1:.0f})"],
        ["Smallest step", f"{figures['step_min_pct']:.3f} % (code {figures['step_min_code']:.0f} to "
                          f"{figures['step_min_code'] + 1:.0f})"],
        ["Monotonic", "yes" if monotonic else "no"],
        ["Worst settled spread", f"{figures['settle_spread_pct']:.4f} %"],
    ] + ([["Discarded period, largest error", f"{figures['first_period_error_max_pct']:.3f} %"]]
         if "first_period_error_max_pct" in figures else []))
    lines += [
        "",
        "The step of a code is the frequency of the next code less its own, in % of f(32). The",
        "frequency rises with every code when the smallest step is above zero.",
        "",
    ]
    lines += table(["Code", "Frequency (kHz)", "Step (%)", "Settled spread (%)"], [
        [str(code), f"{rows[code][0]:.4f}", f"{rows[code][1]:+.4f}" if code < 63 else "",
         f"{result['codes'][code][1]:.4f}"] for code in range(64)])
    lines += ["", f"The table was read from ``{log}``.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(f"usage: {GENERATOR} SCAN_FOLDER PAGE", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    print(f"scan_page: reading {folder}", flush=True)
    try:
        log = find_log(folder)
        result = read_log(log)
        result["commit"] = commit_text()
        result["blocks"] = read_blocks(os.path.join(os.path.dirname(log), "cells.spice"))
        if ("mobcore" in result["blocks"][0]) != (result["netlist"] == "extracted by Magic"):
            raise PageError(f"{log}: the scan names mobcore {result['netlist']}, its netlist does not")
    except (OSError, PageError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(page(result, os.path.relpath(log)))
    print(f"scan_page: wrote {output} from {log}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

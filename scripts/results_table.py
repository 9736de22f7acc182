#!/usr/bin/env python3
"""Write the README's results table from the report.json files of a sign-off run.

Each row gives the limit and the text that signoff printed for it (worst value,
where, and the spread over the corners or samples), the netlist the bench
simulated, and the status. Run it in the folder where the sign-off ran, after
`make ci`, and give the run's commit, wall time and CPU time:

    python3 scripts/results_table.py --commit 1234567 --wall-s 5000 --cpu-s 60000 \
        --date 2026-12-23 README.md
"""

import argparse
import json
import os
import re
import sys
import tomllib

from crossings_table import limit_text

CONFIGS = ["signoff/mocwakeclock.toml", "signoff/mobcore.toml", "signoff/shifters.toml"]
BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"

# Rows whose bench leaves out a known share of the figure, with the status they stand at
KNOWN_STATUS = {
    "period_jitter": "stretch row, failing: the estimate counts only the comparator's input noise, "
                     "and the ramp current's own noise takes the period jitter past 20 ns",
}


def load_config(path):
    """Rows, benches, drawn cells and library cells of a configuration, its includes merged."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows, benches, drawn, library = [], [], [], []
    for name in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        sub = load_config(name)
        rows += sub[0]
        benches += sub[1]
        drawn += sub[2]
        library += sub[3]
    rows += config.get("spec", [])
    benches += config.get("bench", [])
    library += config.get("library", {}).get("cells", [])
    drawn += [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    if config.get("library", {}).get("layout"):
        drawn += config["library"].get("cells", [])
    return rows, benches, drawn, library


def deck_text(bench):
    if "deck" not in bench:
        return ""
    with open(bench["deck"], encoding="utf-8") as handle:
        return handle.read()


def netlist(row, benches, drawn, library):
    """Which netlist the row's bench simulated: the drawn core extracted or the schematics."""
    bench_name = row.get("figure", "").split(".")[0]
    bench = next((bench for bench in benches if bench["name"] == bench_name), None)
    if bench is None:
        return "not built"
    text = deck_text(bench)
    cells = bench.get("cell", [])
    core = "wakeclock.spice" in text or "mobcore" in text or "mobcore" in cells
    others = "wakeclock.spice" in text or any(name in text for name in library if name != "mobcore") \
        or any(name != "mobcore" for name in cells)
    if "mobcore" in drawn and core:
        return "mobcore extracted, other blocks schematic" if others else "mobcore extracted"
    return "schematic"


def pending_keys(path="signoff/pending"):
    with open(path, encoding="utf-8") as handle:
        return {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}


def stretch_items(spec):
    """Rows that signoff reports in notes, as 'stretch row NAME, VERDICT: TEXT'."""
    items = {}
    for note in spec.get("notes", []):
        match = re.match(r"^stretch row (\S+), ([^:]+): (.*)$", note)
        if match:
            items[match.group(1)] = {"name": match.group(1), "text": match.group(3),
                                     "status": f"stretch row, {match.group(2)}"}
    return items


def status_text(item, config, row_name, pending):
    if item is None:
        return "not in the report"
    if row_name in KNOWN_STATUS:
        return KNOWN_STATUS[row_name]
    if f"{config}:spec:{row_name}" in pending:
        return f"open, listed in signoff/pending ({item['status']})"
    if item["status"] == "pass":
        return "met"
    return item["status"]


def cell(text):
    return text.replace("|", "/").strip()


def table(configs):
    lines = ["| Configuration | Row | Limit | Result as signoff printed it | Netlist | Status |",
             "|---|---|---|---|---|---|"]
    pending = pending_keys()
    for path in configs:
        rows, benches, drawn, library = load_config(path)
        name = os.path.splitext(os.path.basename(path))[0]
        report_path = os.path.join("build", "signoff", name, "report.json")
        with open(report_path, encoding="utf-8") as handle:
            report = json.load(handle)
        spec = report["checks"].get("spec", {})
        items = stretch_items(spec)
        items.update({item["name"]: item for item in spec.get("items", [])})
        for row in rows:
            item = items.get(row["name"])
            text = item["text"] if item else ""
            lines.append(f"| {name} | {cell(row.get('about', row['name']))} (`{row['name']}`) | "
                         f"{cell(limit_text(row))} | {cell(text)} | "
                         f"{netlist(row, benches, drawn, library)} | {status_text(item, name, row['name'], pending)} |")
        known = {row["name"] for row in rows}
        for item in items.values():
            if item["name"] not in known:
                lines.append(f"| {name} | `{item['name']}` | | {cell(item['text'])} | | "
                             f"{status_text(item, name, item['name'], pending)} |")
        lines.append(f"| {name} | verdict | | SIGNOFF {report['verdict']} | | |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("readme")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--wall-s", type=float, required=True, help="wall time of .ci/run")
    parser.add_argument("--cpu-s", type=float, required=True, help="CPU time of .ci/run and all it started")
    args = parser.parse_args()

    lines = [BEGIN, "",
             f"Clean-clone `.ci/run` of commit {args.commit} on {args.date}: "
             f"{args.wall_s / 60:.0f} minutes on 8 cores, {args.cpu_s / 60:.0f} CPU-minutes in all. "
             "Corners tt (1.5 V, 1.2 V, 27 C), slow (ss, 1.4 V, 1.08 V, -20 C), fast (ff, 1.6 V, 1.32 V, 85 C); "
             "mismatch rows over ten fixed-seed samples at tt.", ""]
    lines += table(CONFIGS)
    lines += ["", END]

    with open(args.readme, encoding="utf-8") as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        print(f"error: {args.readme} has no results table markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(args.readme, "w", encoding="utf-8") as handle:
        handle.write(head + "\n".join(lines) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# mocwakeclock crossings page

import argparse
import json
import os
import re
import sys
import tomllib

TEMPLATE = "crossings/crossings.rst.in"
CORNERS = "crossings/corners.toml"
SPEC_FILES = ["signoff/mocwakeclock.limits.toml", "signoff/mocwakeclock.toml", "reference/reference.toml"]
ORDER = ["cmp", "lshift", "seqcells", "refdc", "loop", "start", "refwake", "jitter", "osc"]

BLOCKS = {
    "cmp": "Comparator",
    "lshift": "Level shifter",
    "seqcells": "Sequencer cells and sense",
    "refdc": "Reference at DC",
    "loop": "Reference loop stability",
    "start": "Reference start-up from a supply ramp",
    "refwake": "Reference wake-up from power-down",
    "jitter": "Period jitter",
    "osc": "Whole circuit",
}

# Figures shown besides those that carry a row
FIGURES = {
    "cmp": ["delay_fall_ns", "delay_rise_ns", "idda_ua", "ipd_na", "wake_ns"],
    "lshift": ["delay_rise_ns", "delay_fall_ns", "idda_na", "safe_out_from_low", "safe_out_from_high"],
    "seqcells": ["ready_ok", "order_ok", "d_sel_to_pre_ns", "iddd_na", "iddd_pd_na"],
    "refdc": ["headroom_min_mv", "ia_supply_pct", "headroom_ramp_mv", "ia_na", "trim_low_pct", "trim_high_pct"],
    "loop": ["phase_margin_deg", "crossover_khz", "vg_v", "i1_na"],
    "start": ["current_ratio", "settled_i1_na", "ramped_i1_na"],
    "refwake": ["vg_overshoot_pct", "ia_settle_us", "preset_us", "ia_na", "pd_idda_na"],
    "jitter": ["period_rms_ns", "noise_rms_mv_estimate"],
    "osc": ["freq_khz", "duty_pct", "period_us", "period_spread_pct"],
}

# Benches whose figure is only part of what their row bounds
SECTION_NOTES = {
    "jitter": "These figures are the comparator's share alone. The ramp current's noise is not included, "
              "and with it the period jitter fails the stretch row.",
}
SHARE_WORDS = {"period_jitter": "comparator share"}


def load_rows():
    rows = {}
    for path in SPEC_FILES:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def number(text):
    if isinstance(text, str) and ".." in text:
        return "..".join(number(part) for part in text.split(".."))
    try:
        value = float(text)
    except (TypeError, ValueError):
        return text
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = ", ".join(parts) or "reported"
    return f"{text} {row.get('unit', '')}".strip()


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        first = True
        for cell in cells:
            lines.append(("   * - " if first else "     - ") + (cell or " "))
            first = False
    return "\n".join(lines) + "\n"


def crossings_table():
    with open(CORNERS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    body = []
    for corner in corners:
        body.append([
            f"``{corner['name']}``", corner["process"], number(corner["vdd"]),
            number(corner["params"]["vddd"]), number(corner["temp"]),
            corner["res"], corner["cap"], corner["hbt"],
        ])
    header = ["Crossing", "MOS", "VDDA (V)", "VDDD (V)", "T (C)", "res", "cap", "hbt"]
    return list_table(header, body), [corner["name"] for corner in corners]


def reason(text):
    text = re.sub(r"^\d+ of \d+ runs gave no value: at \S+, ", "", text)
    return text.replace(os.getcwd() + os.sep, "")


def verdict(row):
    if not row["status"].startswith("met"):
        return "**" + row["status"] + "**"
    return SHARE_WORDS.get(row["name"], "met")


def bench_section(bench, runs, names, rows):
    lines = []
    title = f"{BLOCKS.get(bench, bench)} ({bench})"
    lines += [title, "~" * len(title), ""]
    if bench in SECTION_NOTES:
        lines += [SECTION_NOTES[bench], ""]

    # Name the runs
    netlists = {run["netlist"] or "netlist not reported" for run in runs.values()}
    if all(netlist.startswith("Schematic of") for netlist in netlists):
        netlist = "schematic netlists"
    else:
        netlist = "; ".join(sorted(netlists))
    commits = sorted({run["commit"] for run in runs.values()})
    changed = sorted({path for run in runs.values() for path in run.get("changed") or []
                      if path.startswith(("cells/", "benches/include/", "signoff/", "python/"))
                      or path == f"benches/{bench}.sp"})
    sentence = f"Deck ``benches/{bench}.sp``, {netlist}, at commit {', '.join(commits)}"
    if changed:
        sentence += " with uncommitted changes in " + ", ".join(f"``{path}``" for path in changed)
    lines += [sentence + ".", ""]

    # Pick the columns
    row_names = []
    for run in runs.values():
        for row in run["rows"]:
            if row["name"] not in row_names:
                row_names.append(row["name"])
    figures = list(FIGURES.get(bench, []))
    for name in row_names:
        figure = rows.get(name, {}).get("figure", "").partition(".")[2]
        if figure and figure not in figures:
            figures.append(figure)

    header = ["Crossing"] + [f"``{figure}``" for figure in figures]
    for name in row_names:
        row = rows.get(name, {})
        label = f"``{name}`` ({limit_text(row)})" if row else f"``{name}``"
        if row.get("corners"):
            label += ", " + " and ".join(row["corners"]) + " only"
        header.append(label)

    body = []
    for name in names:
        run = runs.get(name)
        if run is None:
            body.append([f"``{name}``"] + ["not run"] * (len(figures) + len(row_names)))
            continue
        if run["failure"]:
            cells = [f"``{name}``"] + [number(run["figures"].get(figure, "-")) for figure in figures]
            cells += ["**failed**, see below"] * len(row_names)
            body.append(cells)
            continue
        cells = [f"``{name}``"] + [number(run["figures"].get(figure, "missing")) for figure in figures]
        by_name = {row["name"]: row for row in run["rows"]}
        for row_name in row_names:
            cells.append(verdict(by_name[row_name]) if row_name in by_name else "**no verdict**")
        body.append(cells)
    lines.append(list_table(header, body))
    return "\n".join(lines)


def misses(results, rows):
    items = []
    for run in results:
        where = f"``{run['bench']}`` at ``{run['crossing']}``"
        if run["failure"]:
            items.append(f"- {where} gave no verdict: {reason(run['failure'])}.")
            continue
        for row in run["rows"]:
            if not row["status"].startswith("met"):
                scope = rows.get(row["name"], {}).get("corners")
                note = f" The row applies at {' and '.join(scope)} only." if scope else ""
                items.append(f"- {where}: row ``{row['name']}`` {row['status']}, {reason(row['detail'])}.{note}")
    return "\n".join(items) if items else "Every run completed and every row held."


def main():
    parser = argparse.ArgumentParser(description="write the crossings page from the results file")
    parser.add_argument("results")
    parser.add_argument("page")
    args = parser.parse_args()

    try:
        with open(args.results, encoding="utf-8") as handle:
            results = json.load(handle)["runs"]
    except (OSError, ValueError, KeyError) as exc:
        print(f"crossings_table: cannot read {args.results}: {exc}", file=sys.stderr)
        return 1
    rows = load_rows()
    table, names = crossings_table()

    # Group the runs by bench
    by_bench = {}
    for run in results:
        by_bench.setdefault(run["bench"], {})[run["crossing"]] = run
    benches = [bench for bench in ORDER if bench in by_bench] + sorted(set(by_bench) - set(ORDER))
    sections = "\n".join(bench_section(bench, by_bench[bench], names, rows) for bench in benches)
    ordered = sorted(results, key=lambda run: (ORDER.index(run["bench"]) if run["bench"] in ORDER else 99,
                                               names.index(run["crossing"]) if run["crossing"] in names else 99))

    with open(TEMPLATE, encoding="utf-8") as handle:
        page = handle.read()
    page = page.replace("@CROSSINGS@", table).replace("@RESULTS@", sections).replace("@MISSES@", misses(ordered, rows))
    with open(args.page, "w", encoding="utf-8") as handle:
        handle.write(page)
    print(f"crossings_table: wrote {args.page} from {len(results)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Trim search, scan, temperature sweep and the published curve

import argparse
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "python"))
sys.path.insert(0, str(TESTS / "cases"))

from mocwakeclock import spicerun, trim  # noqa: E402
from mocwakeclock.spicerun import SimulationError  # noqa: E402
import pipe_bench  # noqa: E402
from pipe_bench import pair_khz, period_us  # noqa: E402

STEP = trim.DESIGN_STEP
TYPICAL = {"alpha": -1.6, "curvature": -1.2}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    standin = pipe_bench.install(tmp_path, monkeypatch)
    yield standin
    standin.end_leftovers()


def figures_of(pairs):
    return dict(pairs)


def law_khz(code, center, step, temp=27.0):
    return 1e3 / period_us(code, temp, center=center, step=step)


def settled_khz(code, center, step, temp=27.0, base=pipe_bench.PERIOD_US):
    """Frequency that a run judges on the code it starts with, on the first pair of periods settled."""
    return pair_khz(period_us(code, temp, center=center, step=step, base=base), 7)


def stepped(run):
    return [code for _, code in run.schedule[1:]]


# Code estimate

@pytest.mark.parametrize("offset", [3, -4])
def test_estimate_from_one_point_uses_the_designed_step_both_ways(offset):
    assert trim.estimate_code({32: 100.0 / (1 + offset * STEP)}) == 32 + offset


def test_estimate_interpolates_the_bracketing_pair():
    assert trim.estimate_code({0: 80.0, 31: 99.0, 32: 100.5, 63: 120.0}) == 32
    assert trim.estimate_code({0: 80.0, 63: 122.0}) == 30


@pytest.mark.parametrize("known, expected", [({0: 105.0, 63: 130.0}, 0), ({0: 70.0, 63: 95.0}, 63)])
def test_estimate_outside_the_range_takes_the_nearest_end(known, expected):
    assert trim.estimate_code(known) == expected


def test_estimate_of_a_non_monotonic_array_takes_the_first_bracket():
    assert trim.estimate_code({0: 80.0, 31: 110.0, 32: 90.0, 63: 120.0}) == 21


def test_estimate_without_any_frequency_fails():
    with pytest.raises(SimulationError, match="no frequency known"):
        trim.estimate_code({})


def test_local_step_comes_from_the_two_nearest_codes():
    known = {0: 70.0, 30: 99.0, 31: 100.0, 63: 130.0}
    assert trim.local_step(known, 30) == pytest.approx(100.0 / 99.0 - 1.0)
    assert trim.local_step(known, 63) == pytest.approx((130.0 / 100.0 - 1.0) / 32)
    assert trim.target_offset(known, 30) == pytest.approx((100.0 / 99.0 - 1.0) / (100.0 / 99.0 - 1.0))


@pytest.mark.parametrize("known", [{32: 100.0}, {31: 100.5, 32: 100.0}, {31: 100.0, 32: 100.0}])
def test_local_step_falls_back_to_the_designed_step(known):
    assert trim.local_step(known, 32) == STEP


# Search in one run

def seeded_run(bench, center, step, code=32, temp=27.0):
    bench.set(center=center, step=step)
    run = spicerun.Session("trim").start("trim search, cosim sequencer", "cosim", code, temp)
    return run, {code: run.settle()}


@pytest.mark.parametrize("center, step, codes, best", [
    (28.3, 0.01, [27, 28, 29], 28),
    (28.7, 0.01, [27, 28, 29], 29),
    (26.3, 0.005, [28, 27, 26], 26),
    (26.7, 0.005, [28, 27, 26], 27),
])
def test_search_walks_to_the_bracketing_pair_both_ways(bench, capsys, center, step, codes, best):
    run, known = seeded_run(bench, center, step)
    code, guess, bracketed, confirmed = trim.search(run, known, "trim search")
    assert (code, guess, bracketed, confirmed) == (best, codes[0], 1, 0)
    assert stepped(run) == codes
    for each in codes:
        assert known[each]["freq_khz"] == pytest.approx(law_khz(each, center, step), rel=1e-4)
        assert known[each]["first_period_error_pct"] == pytest.approx(100 * pipe_bench.STEP_ERROR, abs=0.005)
    low, high = sorted(codes[-2:])
    assert f"trim search: 100 kHz lies between codes {low} and {high}" in capsys.readouterr().out
    run.close()


def test_search_that_finds_no_bracket_fails(bench, monkeypatch):
    monkeypatch.setattr(trim, "SEARCH_STEPS", 2)
    run, known = seeded_run(bench, 20.0, 0.0005)
    with pytest.raises(SimulationError, match="trim search: no code brackets 100 kHz after 2 steps"):
        trim.search(run, known, "trim search")
    assert stepped(run) == [31, 30, 29]


def trim_run(bench, capsys, center, step):
    bench.set(center=center, step=step)
    session = spicerun.Session("trim")
    figures = figures_of(trim.command_trim(None, session))
    return figures, session, capsys.readouterr().out


@pytest.mark.parametrize("center, offset", [(30.2, 0.2), (29.8, -0.2)])
def test_trim_stops_within_a_quarter_step(bench, capsys, center, offset):
    figures, session, out = trim_run(bench, capsys, center, 0.01)
    assert stepped(session.runs[0]) == [31, 32, 63, 30]
    assert (figures["code"], figures["estimate"], figures["bracketed"], figures["quarter_step"]) == (30, 30, 0, 1)
    assert figures["freq_khz"] == pytest.approx(law_khz(30, center, 0.01), rel=1e-4)
    assert figures["error_pct"] == pytest.approx(abs(100 * 0.01 * offset), abs=1e-3)
    assert f"trim search: 100 kHz lies {offset:+.2f} step from code 30" in out


@pytest.mark.parametrize("center, codes, best", [
    (30.3, [31, 32, 63, 30], 30),
    (29.65, [31, 32, 63, 30, 29], 30),
    (29.3, [31, 32, 63, 29, 30], 29),
])
def test_trim_beyond_a_quarter_step_takes_the_neighbour(bench, capsys, center, codes, best):
    figures, session, out = trim_run(bench, capsys, center, 0.01)
    assert stepped(session.runs[0]) == codes
    assert (figures["code"], figures["bracketed"], figures["quarter_step"]) == (best, 1, 0)
    assert figures["error_pct"] == pytest.approx(100 * 0.01 * abs(best - center), abs=1e-3)


def test_trim_range_and_carry_figures(bench, capsys):
    figures, session, out = trim_run(bench, capsys, 30.2, 0.01)
    freqs = {code: law_khz(code, 30.2, 0.01) for code in (31, 32, 63)}
    freqs[0] = settled_khz(0, 30.2, 0.01)
    assert figures["mid_khz"] == pytest.approx(freqs[32], rel=1e-4)
    assert figures["range_low_pct"] == pytest.approx(100 * (freqs[0] / freqs[32] - 1), abs=1e-3)
    assert figures["range_high_pct"] == pytest.approx(100 * (freqs[63] / freqs[32] - 1), abs=1e-3)
    assert figures["carry_step_max_pct"] == pytest.approx(100 * (freqs[32] - freqs[31]) / freqs[32], abs=3e-3)
    assert figures["carry_step_min_pct"] == figures["carry_step_max_pct"]
    assert figures["codes"] == 5 and figures["runs"] == 1
    assert figures["settle_spread_pct"] <= 0.02 and figures["settle_periods"] == 2
    assert out.startswith("trim at corner tt, process tt, VDDA 1.5 V, VDDD 1.2 V, seed none\n")
    assert "trim_0: code  0 at 27 C: " in out and "trim_0: code 63 at 27 C: " in out


@pytest.mark.parametrize("center, end", [(80.0, 63), (-10.0, 0)])
def test_trim_stops_at_the_end_of_the_range(bench, capsys, monkeypatch, center, end):
    monkeypatch.setattr(spicerun, "CAP_US", 800.0)
    figures, session, out = trim_run(bench, capsys, center, 0.005)
    assert stepped(session.runs[0]) == [31, 32, 63]
    assert (figures["code"], figures["estimate"], figures["bracketed"], figures["quarter_step"]) == (end, end, 0, 0)
    freq = settled_khz(end, center, 0.005) if end == 0 else law_khz(end, center, 0.005)
    assert figures["error_pct"] == pytest.approx(100 * abs(1 - freq / 100), abs=1e-3)
    assert f"trim search: 100 kHz lies beyond code {end}, the end of the range" in out


def test_trim_figures_of_a_falling_carry():
    figures = figures_of(trim.trim_figures({0: 80.0, 31: 100.2, 32: 99.9, 63: 121.0}))
    assert figures["mid_khz"] == 99.9
    assert figures["range_low_pct"] == pytest.approx(100 * (80.0 / 99.9 - 1))
    assert figures["range_high_pct"] == pytest.approx(100 * (121.0 / 99.9 - 1))
    assert figures["carry_step_max_pct"] == figures["carry_step_min_pct"] == pytest.approx(-100 * 0.3 / 99.9)


# Scan

def test_split_covers_every_code_once_in_order():
    chunks = trim.split_codes(range(64), 4)
    assert [len(chunk) for chunk in chunks] == [16, 16, 16, 16]
    assert [code for chunk in chunks for code in chunk] == list(range(64))
    assert trim.split_codes(range(10), 4) == [[0, 1, 2], [3, 4, 5], [6, 7], [8, 9]]
    assert trim.split_codes(range(3), 8) == [[0], [1], [2]]
    assert trim.split_codes(range(3), 0) == [[0, 1, 2]]


@pytest.mark.parametrize("large, small", [(10, 50), (50, 10)])
def test_scan_finds_largest_and_smallest_steps_in_both_orders(large, small):
    freqs = {}
    value = 80.0
    for code in range(64):
        freqs[code] = value
        value += 1.5 if code == large else (-0.2 if code == small else 0.6)
    steps, pairs = trim.scan_figures(freqs)
    figures = figures_of(pairs)
    assert figures["step_max_code"] == large
    assert figures["step_max_pct"] == pytest.approx(150.0 / freqs[32])
    assert figures["step_min_code"] == small
    assert figures["step_min_pct"] == pytest.approx(-20.0 / freqs[32])
    assert figures["range_low_pct"] == pytest.approx(100 * (80.0 / freqs[32] - 1))
    assert len(steps) == 63


def short_periods(bench, monkeypatch, period=2.0):
    bench.set(period_us=period)
    monkeypatch.setattr(spicerun, "NOMINAL_PERIOD_US", period)
    monkeypatch.setattr(spicerun, "WAKE_US", 2.4)


def test_scan_steps_every_code_once_in_order_in_sixteen_runs(bench, capsys, monkeypatch):
    short_periods(bench, monkeypatch)
    session = spicerun.Session("scan")
    figures = figures_of(trim.command_scan(None, session))
    runs = sorted(session.runs, key=lambda run: run.schedule[0][1])
    assert [run.label for run in runs] == [f"scan of codes {first} to {first + 3}, cosim sequencer"
                                           for first in range(0, 64, 4)]
    assert [code for run in runs for _, code in run.schedule] == list(range(64))

    # Every code at its own frequency, in the table's order
    expected = {code: law_khz(code, 32, 0.01) * 5 for code in range(64)}
    expected.update({code: settled_khz(code, 32, 0.01, base=2.0) for code in range(0, 64, 4)})
    out = capsys.readouterr().out
    rows = [line.split() for line in out.splitlines() if re.match(r"scan: +\d+ +[0-9.]+", line)]
    assert [int(row[1]) for row in rows] == list(range(64))
    for code, row in enumerate(rows):
        assert float(row[2]) == pytest.approx(expected[code], rel=1e-4)
    assert "scan: mobcore extracted by Magic" in out
    for name, value in trim.scan_figures(expected)[1]:
        assert figures[name] == pytest.approx(value, abs=3e-3), name
    assert figures["step_min_pct"] == pytest.approx(1.0, abs=0.03)
    assert figures["range_low_pct"] == pytest.approx(-32.0, abs=0.02)
    assert figures["first_period_error_max_pct"] == pytest.approx(100 * pipe_bench.STEP_ERROR, abs=0.01)
    assert figures["codes"] == 64 and figures["runs"] == 16
    assert "scan: 16 runs, 4 at a time" in out


def test_scan_runs_as_many_chunks_at_once_as_it_is_given(monkeypatch):
    monkeypatch.setenv("MOCWAKECLOCK_SCAN_JOBS", "2")
    assert trim.scan_jobs() == 2
    monkeypatch.delenv("MOCWAKECLOCK_SCAN_JOBS")
    assert trim.scan_jobs() == 4


@pytest.mark.parametrize("text", ["0", "-1", "four", ""])
def test_scan_refuses_a_job_count_that_is_not_a_count(monkeypatch, text):
    monkeypatch.setenv("MOCWAKECLOCK_SCAN_JOBS", text)
    with pytest.raises(SimulationError, match="not a count of runs"):
        trim.scan_jobs()


def test_scan_chunk_fits_under_the_cap():
    for chunk in trim.split_codes(range(64), trim.SCAN_CHUNKS):
        end = spicerun.WAKE_US + spicerun.FIRST_CHECK_PERIODS * spicerun.period_us(chunk[0], trim.TRIM_TEMP)
        end += sum(0.1 + spicerun.FIRST_CHECK_PERIODS * spicerun.period_us(code, trim.TRIM_TEMP)
                   for code in chunk[1:])
        assert end <= spicerun.CAP_US, f"codes {chunk[0]} to {chunk[-1]}: first possible end {end:.0f} us"


def test_scan_at_the_estimated_periods_completes(bench):
    bench.set(period_us=spicerun.NOMINAL_PERIOD_US, step=spicerun.STEP_PER_CODE)
    figures = figures_of(trim.command_scan(None, spicerun.Session("scan")))
    assert figures["codes"] == 64


def test_scan_names_a_schematic_mobcore(bench, capsys, monkeypatch):
    (bench.root / "netlist.spice").write_text("* The cells of bench trim\n* mobcore\n")
    monkeypatch.setattr(trim, "scan_chunk", lambda session, chunk: [])
    with pytest.raises(SimulationError, match="measured 0 codes, not 64"):
        trim.command_scan(None, spicerun.Session("scan"))
    assert "scan: mobcore schematic" in capsys.readouterr().out


def test_scan_without_mobcore_in_the_netlist_fails_before_any_run(bench):
    (bench.root / "netlist.spice").write_text("* The cells of bench trim\n* opamp\n")
    with pytest.raises(SimulationError, match="names no mobcore"):
        trim.command_scan(None, spicerun.Session("scan"))
    assert not list(bench.folder.glob("*.sp"))


def test_scan_that_loses_a_code_fails(bench, monkeypatch):
    def short(session, chunk):
        return [{"freq_khz": 100.0}] * (len(chunk) - (chunk[-1] == 63))

    monkeypatch.setattr(trim, "scan_chunk", short)
    with pytest.raises(SimulationError, match="measured 63 codes, not 64"):
        trim.command_scan(None, spicerun.Session("scan"))


# Temperature sweep

def write_curve(path, curve):
    path.write_text(json.dumps(curve))
    return str(path)


def test_ftemp_trims_then_runs_four_more_temperatures(bench, tmp_path, monkeypatch, capsys):
    law = trim.fit_curve(trim.SWEEP_TEMPS, [law_khz(31, 30.6, 0.01, temp) for temp in trim.SWEEP_TEMPS])
    monkeypatch.setattr(trim, "CURVE", write_curve(tmp_path / "curve.json", law))
    monkeypatch.setattr(trim, "START_CODE", 28)
    bench.set(center=30.6, step=0.01)
    session = spicerun.Session("ftemp")
    figures = figures_of(trim.command_ftemp(argparse.Namespace(sweep_only=False), session))
    assert [(run.temp, run.schedule[0][1]) for run in session.runs] == [
        (27.0, 28), (-20.0, 31), (0.0, 31), (55.0, 31), (85.0, 31)]
    assert stepped(session.runs[0]) == [32, 31, 30]

    # Sweep figures, printed for publish
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert (printed["code"], printed["estimate"], printed["bracketed"], printed["quarter_step"]) == ("31", "32", "1", "0")
    for temp in trim.SWEEP_TEMPS:
        freq = law_khz(31, 30.6, 0.01) if temp == 27.0 else settled_khz(31, 30.6, 0.01, temp)
        assert float(printed[trim.temp_name("freq", temp, "khz")]) == pytest.approx(freq, rel=1e-5)
    assert float(printed["trim_error_pct"]) == pytest.approx(0.4, abs=1e-3)
    assert printed["start_code"] == "28"
    assert float(printed["start_freq_khz"]) == pytest.approx(settled_khz(28, 30.6, 0.01), rel=1e-5)
    assert float(printed["runs"]) == 5 and float(printed["codes"]) == 8

    # The trim residual of 0.4 % shows at every temperature
    assert figures["deviation_pct"] == pytest.approx(0.4, abs=0.03)
    assert figures["deviation_m20c_pct"] == pytest.approx(0.4, abs=0.03)
    assert figures["curve_drift_pct"] == pytest.approx(0.0, abs=0.03)


def test_ftemp_starts_from_its_own_start_code(bench, tmp_path, monkeypatch, capsys):
    bench.set(center=trim.START_CODE + 0.1, step=0.01)
    trim.command_ftemp(argparse.Namespace(sweep_only=True))
    out = capsys.readouterr().out
    assert f"ftemp_0: ftemp trim, cosim sequencer, code {trim.START_CODE} at 27 C" in out
    assert f"code = {trim.START_CODE}\nestimate = {trim.START_CODE}\nbracketed = 0\nquarter_step = 1\n" in out


def test_ftemp_without_a_published_curve_fails_before_any_run(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "CURVE", str(tmp_path / "absent.json"))
    with pytest.raises(SimulationError, match="cannot read the published curve"):
        trim.command_ftemp(argparse.Namespace(sweep_only=False))
    assert not list(bench.folder.glob("*.sp"))


@pytest.mark.parametrize("text", ['{"alpha": NaN, "curvature": 0}', '{"alpha": -1.5}', "alpha = -1.5"])
def test_curve_that_is_garbled_or_not_finite_fails(tmp_path, text):
    path = tmp_path / "curve.json"
    path.write_text(text)
    with pytest.raises(SimulationError, match="published curve"):
        trim.read_curve(str(path))


def sweep_of(curve, departures=(0, 0, 0, 0, 0), scale=1.0):
    return [100.0 * scale * trim.curve_value(curve, temp) * (1 + departure / 100)
            for temp, departure in zip(trim.SWEEP_TEMPS, departures)]


def test_sweep_on_the_curve_has_no_deviation_or_drift():
    figures = figures_of(trim.ftemp_figures(trim.SWEEP_TEMPS, sweep_of(TYPICAL), TYPICAL))
    assert figures["deviation_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["curve_drift_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["powerlaw_deviation_pct"] > 0.1


@pytest.mark.parametrize("departures, worst", [((0, 0.8, 0, -1.2, 0), 1.2), ((0, 1.2, 0, -0.8, 0), 1.2)])
def test_interior_temperatures_count_in_both_orders(departures, worst):
    figures = figures_of(trim.ftemp_figures(trim.SWEEP_TEMPS, sweep_of(TYPICAL, departures), TYPICAL))
    assert figures["deviation_pct"] == pytest.approx(worst, rel=1e-9)
    assert figures["deviation_0c_pct"] == pytest.approx(abs(departures[1]), rel=1e-9)
    assert figures["deviation_55c_pct"] == pytest.approx(abs(departures[3]), rel=1e-9)
    assert figures["deviation_m20c_pct"] == pytest.approx(0, abs=1e-9)


def test_trim_residual_counts_at_every_temperature():
    figures = figures_of(trim.ftemp_figures(trim.SWEEP_TEMPS, sweep_of(TYPICAL, scale=1.004), TYPICAL))
    assert figures["deviation_pct"] == pytest.approx(0.4)
    assert figures["curve_drift_pct"] == pytest.approx(0, abs=1e-9)


def test_pure_power_law_has_no_power_law_departure():
    law = {"alpha": -1.5, "curvature": 0.0}
    figures = figures_of(trim.ftemp_figures(trim.SWEEP_TEMPS, sweep_of(law), TYPICAL))
    assert figures["powerlaw_deviation_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["powerlaw_alpha"] == pytest.approx(-1.5)


@pytest.mark.parametrize("change", [0.3, -0.3])
def test_curve_drift_against_a_changed_curvature_both_ways(change):
    fresh = {"alpha": TYPICAL["alpha"], "curvature": TYPICAL["curvature"] + change}
    figures = figures_of(trim.ftemp_figures(trim.SWEEP_TEMPS, sweep_of(fresh), TYPICAL))
    expected = max(100 * abs(math.exp(change * trim.curve_x(temp) ** 2) - 1) for temp in trim.SWEEP_TEMPS)
    assert figures["curve_drift_pct"] == pytest.approx(expected, rel=1e-6)


# Publish

def sweep_log(tmp_path, corner="tt", seed="1", code=30, curve=TYPICAL, skip=None):
    lines = [f"ftemp at corner {corner}, process {'ss' if corner == 'slow' else corner}, VDDA 1.5 V, "
             f"VDDD 1.2 V, seed {seed}", f"code = {code}"]
    lines += [f"{trim.temp_name('freq', temp, 'khz')} = {freq:.7g}"
              for temp, freq in zip(trim.SWEEP_TEMPS, sweep_of(curve)) if temp != skip]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    cells_file(tmp_path)
    return path


def cells_file(tmp_path, mobcore="* mobcore"):
    """The netlist that signoff writes beside a command bench's log."""
    (tmp_path / "cells.spice").write_text(f"* The cells of bench ftemp\n{mobcore}\n.subckt mobcore a b\n.ends\n")


def test_publish_round_trip_from_an_ftemp_run(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    bench.set(center=30.6, step=0.01)
    trim.command_ftemp(argparse.Namespace(sweep_only=True))
    log = tmp_path / "command.log"
    log.write_text(capsys.readouterr().out)
    cells_file(tmp_path)
    output = tmp_path / "data" / "ftemp_typical.json"
    assert trim.main(["publish", str(log), "--output", str(output)]) == 0
    record = json.loads(output.read_text())
    assert record["generator"] == trim.GENERATOR and record["code"] == 31
    assert "bench ftemp, corner tt, VDDA 1.5 V, VDDD 1.2 V, seed 3," in record["run"]
    expected = trim.fit_curve(trim.SWEEP_TEMPS, [law_khz(31, 30.6, 0.01, temp) for temp in trim.SWEEP_TEMPS])
    assert record["alpha"] == pytest.approx(expected["alpha"], abs=0.005)
    assert record["curvature"] == pytest.approx(expected["curvature"], abs=0.02)
    assert trim.read_curve(str(output)) == pytest.approx(
        {"alpha": record["alpha"], "curvature": record["curvature"]})


@pytest.mark.parametrize("seed", ["1", ""])
def test_publish_names_its_generator_and_run(tmp_path, capsys, seed):
    log = sweep_log(tmp_path, seed=seed)
    output = tmp_path / "data" / "ftemp_typical.json"
    assert trim.main(["publish", str(log), "--output", str(output)]) == 0
    record = json.loads(output.read_text())
    assert "netlist: mobcore schematic, other blocks schematic, sequencer in Icarus co-simulation" in record["run"]
    assert f"seed {seed or 'none'}," in record["run"]
    assert record["code"] == 30 and record["temps_c"] == trim.SWEEP_TEMPS
    assert record["alpha"] == pytest.approx(TYPICAL["alpha"], rel=1e-4)
    assert record["curvature"] == pytest.approx(TYPICAL["curvature"], rel=1e-4)


def test_publish_names_an_extracted_core(tmp_path):
    log = sweep_log(tmp_path)
    cells_file(tmp_path, "* mobcore, extracted by Magic from build/layout/mobcore.gds")
    output = tmp_path / "curve.json"
    assert trim.main(["publish", str(log), "--output", str(output)]) == 0
    assert "netlist: mobcore extracted by Magic," in json.loads(output.read_text())["run"]


def test_publish_without_the_run_netlist_fails(tmp_path, capsys):
    log = sweep_log(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert not (tmp_path / "curve.json").exists()


def test_publish_refuses_a_run_at_another_corner(tmp_path, capsys):
    log = sweep_log(tmp_path, corner="slow")
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "fitted at tt only" in capsys.readouterr().err
    assert not (tmp_path / "curve.json").exists()


def test_publish_of_a_log_missing_a_temperature_fails(tmp_path, capsys):
    log = sweep_log(tmp_path, skip=55.0)
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "no frequency at 55 C" in capsys.readouterr().err


def test_publish_of_a_garbled_log_fails(tmp_path, capsys):
    log = sweep_log(tmp_path)
    log.write_text(log.read_text().replace("freq_0c_khz = ", "freq_0c_khz = nine"))
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "cannot read the ftemp log" in capsys.readouterr().err


def test_publish_of_a_log_without_its_corner_fails(tmp_path, capsys):
    log = sweep_log(tmp_path)
    log.write_text("\n".join(log.read_text().splitlines()[1:]) + "\n")
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "no line naming the corner" in capsys.readouterr().err


# Command line

def test_trim_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main(["trim"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_trim_run_that_fails_exits_with_its_error(bench, capsys):
    bench.set(fail="error")
    assert trim.main(["trim"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: trim_0 (trim range and search, cosim sequencer): 'Error: pretend")
    assert not bench.alive()


def test_scan_is_reached_through_the_trim_bench(monkeypatch, capsys):
    monkeypatch.setenv("MOCWAKECLOCK_SCAN", "1")
    monkeypatch.setattr(trim, "command_scan", lambda args: [("step_max_pct", 0.7)])
    assert trim.main(["trim"]) == 0
    out = capsys.readouterr().out
    assert "scanning all 64 codes" in out and "step_max_pct = 0.7" in out


# Scan page

def load_scan_page():
    path = Path(__file__).resolve().parents[1] / "scripts" / "scan_page.py"
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location("scan_page", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def linear_array(code, temp):
    return 80.0 + 0.64 * code


def scan_log(tmp_path, netlist="extracted by Magic", drop=None, error=None, jobs=None):
    freqs = {code: linear_array(code, 27.0) for code in range(64)}
    steps, figures = trim.scan_figures(freqs)
    lines = ["trim: MOCWAKECLOCK_SCAN=1, scanning all 64 codes in place of the trim search",
             "scan at corner tt, process tt, VDDA 1.5 V, VDDD 1.2 V, seed none",
             f"scan: mobcore {netlist}"]
    if jobs:
        lines.append(f"scan: 16 runs, {jobs} at a time")
    for code in range(64):
        lines.append(f"scan_{code // 4}: code {code:2d} at 27 C: {freqs[code]:.4f} kHz, "
                     f"settle_spread_pct 0.00{code % 9 + 1} over 2 periods, judged to 60.0 us")
    lines.append("scan: code, kHz, step to the next code in % of f(32)")
    lines += [f"scan: {code:2d} {freqs[code]:10.4f} {f'{steps[code]:+.4f}' if code < 63 else ''}"
              for code in range(64) if code != drop]
    lines += [f"{name} = {value:.7g}" for name, value in figures + [
        ("first_period_error_max_pct", 0.31), ("settle_spread_pct", 0.009), ("settle_periods", 2), ("runs", 16), ("cpu_s", 9000)]]
    if error:
        lines.append(f"error: {error}")
    return write_scan_folder(tmp_path, "\n".join(lines) + "\n", netlist)


def write_scan_folder(tmp_path, log, netlist="extracted by Magic"):
    folder = tmp_path / "spec" / "trim" / "tt_temp_27_vdd_1.5_vddd_1.2"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    header = "* mobcore, extracted by Magic" if netlist.startswith("extracted") else "* mobcore"
    (folder / "cells.spice").write_text(f"* The cells of bench trim\n{header}\n* sg13g2_buf_1\n"
                                        "* opamp\n* sequencer\n")
    return tmp_path / "spec" / "trim"


def test_scan_page_names_its_run_and_generator_and_lists_every_code(tmp_path, capsys):
    page = tmp_path / "trim-scan.rst"
    assert load_scan_page().main(["scan_page.py", str(scan_log(tmp_path)), str(page)]) == 0
    text = page.read_text()
    assert text.startswith(".. Generated by scripts/scan_page.py")
    words = " ".join(text.split())
    assert ("bench trim (scan), corner tt, process tt, VDDA 1.5 V, VDDD 1.2 V, 27 C, mobcore extracted "
            "by Magic and opamp, sequencer as schematics." in words)
    assert "2.5 CPU-hours" in words
    assert re.search(r"come from one run at commit [0-9a-f]{7,}", words)
    assert "All of them ran side by side." in words
    assert re.search(r"^Monotonic +yes$", text, re.MULTILINE)
    assert re.search(r"^63 +120\.3200 +0\.0010$", text, re.MULTILINE)
    assert re.search(r"^31 +99\.8400 +\+0\.6369 +0\.0050$", text, re.MULTILINE)
    assert "wrote" in capsys.readouterr().out


def test_scan_page_says_how_many_runs_went_side_by_side(tmp_path):
    page = tmp_path / "trim-scan.rst"
    assert load_scan_page().main(["scan_page.py", str(scan_log(tmp_path, jobs=4)), str(page)]) == 0
    assert "Up to 4 of them ran side by side." in " ".join(page.read_text().split())


def test_scan_page_of_a_schematic_run_says_so(tmp_path):
    page = tmp_path / "trim-scan.rst"
    assert load_scan_page().main(["scan_page.py", str(scan_log(tmp_path, netlist="schematic")), str(page)]) == 0
    assert "27 C, mobcore, opamp, sequencer as schematics." in " ".join(page.read_text().split())


@pytest.mark.parametrize("drop, error, fragment", [
    (17, None, "no result for codes [17]"),
    (None, "scan_2 (codes 30 to 44 at 27 C): code 33, held 100 to 146 us: period not settled",
     "the scan failed: error: scan_2"),
])
def test_scan_page_of_an_incomplete_or_failed_scan_fails_and_writes_nothing(tmp_path, capsys, drop, error, fragment):
    page = tmp_path / "trim-scan.rst"
    assert load_scan_page().main(["scan_page.py", str(scan_log(tmp_path, drop=drop, error=error)), str(page)]) == 1
    assert fragment in capsys.readouterr().err
    assert not page.exists()


def test_scan_page_refuses_a_log_that_disagrees_with_its_netlist(tmp_path, capsys):
    folder = scan_log(tmp_path)
    (folder / "tt_temp_27_vdd_1.5_vddd_1.2" / "cells.spice").write_text("* mobcore\n* opamp\n")
    assert load_scan_page().main(["scan_page.py", str(folder), str(tmp_path / "page.rst")]) == 1
    assert "its netlist does not" in capsys.readouterr().err


def test_scan_page_without_a_log_fails(tmp_path, capsys):
    assert load_scan_page().main(["scan_page.py", str(tmp_path), str(tmp_path / "page.rst")]) == 1
    assert "0 scan logs" in capsys.readouterr().err


def test_scan_page_reads_the_log_of_a_scan(bench, tmp_path, capsys, monkeypatch):
    short_periods(bench, monkeypatch)
    monkeypatch.setenv("MOCWAKECLOCK_SCAN", "1")
    assert trim.main(["trim"]) == 0
    folder = write_scan_folder(tmp_path / "out", capsys.readouterr().out)
    page = tmp_path / "trim-scan.rst"
    assert load_scan_page().main(["scan_page.py", str(folder), str(page)]) == 0, capsys.readouterr().err

# Trim search, scan, temperature figures and the published curve

import argparse
import json
import math
import sys
from pathlib import Path

import pytest

PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"
sys.path.insert(0, str(PYTHON_DIR))

from mocwakeclock import trim  # noqa: E402
from mocwakeclock.spicerun import SimulationError  # noqa: E402

STEP = trim.DESIGN_STEP
TYPICAL = {"alpha": -1.6, "curvature": -1.2}


class FakeSession:
    """Answers runs from a frequency function, as Session.run does, and keeps the calls."""

    def __init__(self, freq, spread=lambda code, temp: 0.001):
        self.freq = freq
        self.spread = spread
        self.calls = []

    def run(self, label, points):
        points = list(points)
        self.calls.append((label, points))
        return [{"freq_khz": self.freq(code, temp), "settle_spread_pct": self.spread(code, temp),
                 "settle_periods": 3, "cpu_s": 1.0} for code, temp in points]

    def points(self):
        return [point for _, points in self.calls for point in points]


def figures_of(pairs):
    return dict(pairs)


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


# Neighbour search

@pytest.mark.parametrize("table, best", [
    ({0: 80.0, 31: 99.3, 32: 100.3, 33: 100.1, 63: 120.0}, 33),
    ({0: 80.0, 30: 99.95, 31: 99.9, 32: 100.35, 63: 120.0}, 30),
])
def test_search_picks_the_best_neighbour_in_both_orders(capsys, table, best):
    session = FakeSession(lambda code, temp: table[code])
    known = {code: session.run("seed", [(code, 27.0)])[0] for code in (0, 31, 32, 63)}
    session.calls.clear()
    code, guess, bracketed = trim.search(session, "search", known)
    assert code == best
    assert bracketed
    assert abs(guess - best) == 1
    assert all(point not in [(0, 27.0), (31, 27.0), (32, 27.0), (63, 27.0)] for point in session.points())


def test_search_says_when_the_target_is_not_bracketed(capsys):
    session = FakeSession(lambda code, temp: 90.0 + 0.01 * code)
    known = {32: session.run("seed", [(32, 27.0)])[0]}
    code, guess, bracketed = trim.search(session, "search", known)
    assert not bracketed
    assert code == min(63, guess + 1)
    assert "100 kHz lies outside the codes tried" in capsys.readouterr().out


# Trim command

def linear_array(code, temp):
    return 80.0 + 0.64 * code


def test_trim_range_search_and_figures():
    session = FakeSession(linear_array, spread=lambda code, temp: 0.004 if code == 30 else 0.001)
    figures = figures_of(trim.command_trim(None, session))
    assert figures["code"] == 31
    assert figures["error_pct"] == pytest.approx(0.16, abs=1e-9)
    assert figures["freq_khz"] == pytest.approx(99.84)
    assert figures["mid_khz"] == pytest.approx(100.48)
    assert figures["range_low_pct"] == pytest.approx(100 * (80.0 / 100.48 - 1))
    assert figures["range_high_pct"] == pytest.approx(100 * (120.32 / 100.48 - 1))
    assert figures["carry_step_max_pct"] == pytest.approx(100 * 0.64 / 100.48)
    assert figures["carry_step_min_pct"] == figures["carry_step_max_pct"]
    assert figures["settle_spread_pct"] == 0.004
    assert figures["runs"] == 5
    assert session.points() == [(0, 27.0), (31, 27.0), (32, 27.0), (63, 27.0), (30, 27.0)]


@pytest.mark.parametrize("worst", [0, 63])
def test_trim_settle_figure_is_the_worst_run_in_both_orders(worst):
    session = FakeSession(linear_array, spread=lambda code, temp: 0.015 if code == worst else 0.002)
    assert figures_of(trim.command_trim(None, session))["settle_spread_pct"] == 0.015


def test_trim_carry_step_that_falls_is_negative():
    table = {code: 80.0 + 0.64 * code for code in range(64)}
    table[32] = table[31] - 0.3
    figures = figures_of(trim.command_trim(None, FakeSession(lambda code, temp: table[code])))
    assert figures["carry_step_min_pct"] == pytest.approx(-100 * 0.3 / table[32])


# Scan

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


def test_scan_command_runs_every_code_once_and_prints_the_table(capsys):
    session = FakeSession(linear_array)
    figures = figures_of(trim.command_scan(None, session))
    assert sorted(session.points()) == [(code, 27.0) for code in range(64)]
    out = capsys.readouterr().out
    assert "scan: 63   120.3200" in out
    assert figures["step_max_pct"] == pytest.approx(100 * 0.64 / 100.48)


# Temperature figures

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


# Temperature command and publish

def ftemp_array(code, temp):
    return 100.0 * (1 + STEP * (code - 30.2)) * trim.curve_value(TYPICAL, temp)


def write_curve(path, curve):
    path.write_text(json.dumps(curve))
    return str(path)


def test_ftemp_trims_by_neighbours_then_sweeps_five_temperatures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "CURVE", write_curve(tmp_path / "curve.json", TYPICAL))
    session = FakeSession(ftemp_array)
    figures = figures_of(trim.command_ftemp(argparse.Namespace(sweep_only=False), session))
    assert session.points() == [(32, 27.0), (29, 27.0), (30, 27.0), (31, 27.0),
                                (30, -20.0), (30, 0.0), (30, 55.0), (30, 85.0)]
    assert figures["deviation_pct"] == pytest.approx(20 * STEP, rel=1e-9)
    assert figures["curve_drift_pct"] == pytest.approx(0, abs=1e-9)
    out = capsys.readouterr().out
    assert "code = 30" in out and "freq_m20c_khz = " in out and "freq_55c_khz = " in out


def test_ftemp_without_a_published_curve_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "CURVE", str(tmp_path / "absent.json"))
    session = FakeSession(ftemp_array)
    with pytest.raises(SimulationError, match="cannot read the published curve"):
        trim.command_ftemp(argparse.Namespace(sweep_only=False), session)
    assert session.calls == []


def test_curve_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "curve.json"
    path.write_text('{"alpha": NaN, "curvature": 0}')
    with pytest.raises(SimulationError, match="not finite"):
        trim.read_curve(str(path))


def sweep_log(tmp_path, monkeypatch, capsys, corner="tt", seed="1"):
    for name, value in (("CORNER", corner), ("PROCESS", corner if corner != "slow" else "ss"),
                        ("VDD", "1.5"), ("VDDD", "1.2"), ("SEED", seed)):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    trim.command_ftemp(argparse.Namespace(sweep_only=True), FakeSession(ftemp_array))
    path = tmp_path / "command.log"
    path.write_text(capsys.readouterr().out)
    return path


@pytest.mark.parametrize("seed", ["1", ""])
def test_publish_round_trip_names_its_generator_and_run(tmp_path, monkeypatch, capsys, seed):
    log = sweep_log(tmp_path, monkeypatch, capsys, seed=seed)
    output = tmp_path / "data" / "ftemp_typical.json"
    assert trim.main(["publish", str(log), "--output", str(output)]) == 0
    record = json.loads(output.read_text())
    assert record["generator"] == trim.GENERATOR
    assert "bench ftemp, corner tt" in record["run"] and "netlist: schematic" in record["run"]
    assert f"seed {seed or 'none'}," in record["run"]
    assert record["code"] == 30
    assert record["alpha"] == pytest.approx(TYPICAL["alpha"], rel=1e-4)
    assert record["curvature"] == pytest.approx(TYPICAL["curvature"], rel=1e-4)
    assert trim.read_curve(str(output)) == pytest.approx(
        {"alpha": record["alpha"], "curvature": record["curvature"]})


def test_publish_refuses_a_run_at_another_corner(tmp_path, monkeypatch, capsys):
    log = sweep_log(tmp_path, monkeypatch, capsys, corner="slow")
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "fitted at tt only" in capsys.readouterr().err
    assert not (tmp_path / "curve.json").exists()


def test_publish_of_a_log_missing_a_temperature_fails(tmp_path, monkeypatch, capsys):
    log = sweep_log(tmp_path, monkeypatch, capsys)
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("freq_55c_khz")))
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "no frequency at 55 C" in capsys.readouterr().err


def test_publish_of_a_garbled_log_fails(tmp_path, monkeypatch, capsys):
    log = sweep_log(tmp_path, monkeypatch, capsys)
    log.write_text(log.read_text().replace("freq_0c_khz = ", "freq_0c_khz = nine"))
    assert trim.main(["publish", str(log), "--output", str(tmp_path / "curve.json")]) == 1
    assert "cannot read the ftemp log" in capsys.readouterr().err


# Command line

def test_trim_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main(["trim"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_scan_is_reached_through_the_trim_bench(monkeypatch, capsys):
    monkeypatch.setenv("MOCWAKECLOCK_SCAN", "1")
    monkeypatch.setattr(trim, "command_scan", lambda args: [("step_max_pct", 0.7)])
    assert trim.main(["trim"]) == 0
    out = capsys.readouterr().out
    assert "scanning all 64 codes" in out and "step_max_pct = 0.7" in out

# mocwakeclock measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"
sys.path.insert(0, str(PYTHON_DIR))

from mocwakeclock import measure  # noqa: E402

VDD = 1.2
RAMP = 20e-9


# Synthetic waveforms

def pulse_train(edges, initial=0.0, high=VDD, ramp=RAMP):
    """Breakpoints of a signal whose ramps are centred on the given (time, level) edges."""
    times = [0.0]
    values = [initial]
    level = initial
    for time, target in edges:
        times += [time - ramp / 2, time + ramp / 2]
        values += [level, target * high]
        level = target * high
    return np.array(times), np.array(values)


def square(period, duty, count, start=1e-6, delay=0.0, invert=False):
    edges = []
    for k in range(count):
        rise = start + k * period + delay
        edges += [(rise, 0 if invert else 1), (rise + duty * period, 1 if invert else 0)]
    return pulse_train(edges, initial=VDD if invert else 0.0)


def clock_from_rises(rises, duty=0.5):
    edges = []
    for rise, following in zip(rises[:-1], rises[1:]):
        edges += [(rise, 1), (rise + duty * (following - rise), 0)]
    return pulse_train(edges + [(rises[-1], 1)])


def write_wrdata(path, columns, stop, step=(20e-9, 400e-9), corners=True, seed=1):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames.

    The time grid is uneven. With corners set, it also holds every ramp corner,
    as ngspice hits source breakpoints; without, the grid must be finer than a ramp.
    """
    rng = np.random.default_rng(seed)
    grid = np.cumsum(rng.uniform(step[0], step[1], size=int(stop / step[0]) + 2))
    times = [np.array([0.0]), grid[grid < stop], np.array([stop])]
    if corners:
        for corner_times, _ in columns.values():
            times.append(corner_times)
    time = np.unique(np.concatenate(times))
    time = time[(time >= 0) & (time <= stop)]
    time = time[np.concatenate(([True], np.diff(time) > 1e-11))]

    names = ["time"] + list(columns)
    lines = ["".join(f" {name:<15}" for name in names)]
    values = [time] + [np.interp(time, *columns[name]) for name in columns]
    for row in zip(*values):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *args):
    code = measure.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def assert_error(code, figures, err, *fragments):
    assert code != 0
    assert figures == {}
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), err
    for fragment in fragments:
        assert fragment in lines[0], lines[0]


def osc_file(tmp_path, period=10e-6, duty=0.5, count=4, chop=None, name="osc.txt"):
    columns = {"v(clk)": square(period, duty, count)}
    if chop is not None:
        columns["v(sel)"] = chop
    stop = 1e-6 + count * period + 0.3 * period
    return write_wrdata(tmp_path / name, columns, stop)


# Oscillator frequency and duty

@pytest.mark.parametrize("period, freq_khz", [(10e-6, 100.0), (20e-6, 50.0), (5e-6, 200.0)])
def test_osc_frequency_within_0p1_percent(tmp_path, capsys, period, freq_khz):
    code, figures, err = run(capsys, "osc", osc_file(tmp_path, period=period), "--clock", "clk")
    assert code == 0, err
    assert figures["freq_khz"] == pytest.approx(freq_khz, rel=1e-3)
    assert figures["period_us"] == pytest.approx(period * 1e6, rel=1e-3)
    assert figures["period_spread_pct"] < 0.01


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_osc_duty_40_and_60_told_apart(tmp_path, capsys, duty):
    code, figures, err = run(capsys, "osc", osc_file(tmp_path, duty=duty), "--clock", "v(clk)")
    assert code == 0, err
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.1)


def test_osc_fine_grid_without_ramp_corners(tmp_path, capsys):
    columns = {"v(clk)": square(10e-6, 0.4, 3)}
    path = write_wrdata(tmp_path / "fine.txt", columns, 32e-6, step=(1e-9, 6e-9), corners=False)
    code, figures, err = run(capsys, "osc", path, "--clock", "clk")
    assert code == 0, err
    assert figures["freq_khz"] == pytest.approx(100.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)


def test_osc_threshold_option_moves_crossings_on_slow_ramps(tmp_path, capsys):
    # A 200 ns ramp crossed at a quarter of the swing widens the high time by 100 ns.
    edges = []
    for k in range(4):
        edges += [(1e-6 + k * 10e-6, 1), (6e-6 + k * 10e-6, 0)]
    path = write_wrdata(tmp_path / "slow.txt", {"clk": pulse_train(edges, ramp=200e-9)}, 42e-6)
    code, figures, err = run(capsys, "osc", path, "--clock", "clk", "--threshold", 0.3)
    assert code == 0, err
    assert figures["duty_pct"] == pytest.approx(51.0, abs=0.05)
    assert figures["freq_khz"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("last_three", [(10.0e-6, 10.0005e-6, 10.002e-6), (10.002e-6, 10.0005e-6, 10.0e-6)])
def test_osc_spread_of_settled_periods_in_both_orders(tmp_path, capsys, last_three):
    rises = np.cumsum([1e-6, 12e-6, *last_three])
    path = write_wrdata(tmp_path / "spread.txt", {"clk": clock_from_rises(rises)}, rises[-1] + 2e-6)
    code, figures, err = run(capsys, "osc", path, "--clock", "clk", "--periods", 3)
    assert code == 0, err
    assert figures["settle_spread_pct"] == pytest.approx(0.015, abs=1e-4)
    assert figures["period_spread_pct"] == pytest.approx(0.02, abs=1e-4)
    assert figures["period_us"] == pytest.approx(10.00083, rel=1e-6)
    assert figures["settle_periods"] == 3


@pytest.mark.parametrize("last_two", [(9.9e-6, 10.1e-6), (10.1e-6, 9.9e-6)])
def test_osc_unequal_periods_in_both_orders_fail_the_settled_rule(tmp_path, capsys, last_two):
    rises = np.cumsum([1e-6, 12e-6, *last_two])
    path = write_wrdata(tmp_path / "spread.txt", {"clk": clock_from_rises(rises)}, rises[-1] + 2e-6)
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, "period not settled", "settle_spread_pct = 2 over the last 2 full periods",
                 "limit 0.02", "last period off by 2%")


def test_osc_uses_only_the_last_n_periods(tmp_path, capsys):
    rises = np.cumsum([1e-6, 14e-6, 12e-6, 10e-6, 10e-6])
    path = write_wrdata(tmp_path / "start.txt", {"clk": clock_from_rises(rises)}, rises[-1] + 2e-6)
    code, figures, err = run(capsys, "osc", path, "--clock", "clk")
    assert code == 0, err
    assert figures["freq_khz"] == pytest.approx(100.0, rel=1e-3)
    assert figures["settle_spread_pct"] < 1e-6
    result = run(capsys, "osc", path, "--clock", "clk", "--periods", 4)
    assert_error(*result, "period not settled", "settle_spread_pct = 17.4 over the last 4 full periods")


def test_osc_prints_exactly_six_figures_without_chop(tmp_path, capsys):
    code, figures, err = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk")
    assert code == 0, err
    assert list(figures) == ["freq_khz", "duty_pct", "period_us", "period_spread_pct",
                             "settle_spread_pct", "settle_periods"]
    assert figures["settle_periods"] == 2
    assert err == ""


# Settled proof

@pytest.mark.parametrize("step, passes", [(0.0001, True), (0.0005, False)])
def test_osc_drift_of_0p01_percent_passes_and_0p05_percent_fails(tmp_path, capsys, step, passes):
    periods = 10e-6 * (1 + step) ** np.arange(6)
    rises = np.cumsum([1e-6, *periods])
    path = write_wrdata(tmp_path / "drift.txt", {"clk": clock_from_rises(rises)}, rises[-1] + 2e-6)
    result = run(capsys, "osc", path, "--clock", "clk", "--periods", 3)
    if passes:
        code, figures, err = result
        assert code == 0, err
        assert figures["settle_spread_pct"] == pytest.approx(0.01, abs=2e-4)
        assert figures["settle_periods"] == 3
    else:
        assert_error(*result, "period not settled", "settle_spread_pct = 0.05 over the last 3")


def test_osc_missed_edge_that_doubles_a_period_is_caught(tmp_path, capsys):
    rises = np.cumsum([1e-6, 10e-6, 10e-6, 20e-6])
    path = write_wrdata(tmp_path / "double.txt", {"clk": clock_from_rises(rises)}, rises[-1] + 2e-6)
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, "period not settled", "settle_spread_pct = 66.7")


def test_osc_single_period_cannot_prove_settling(tmp_path, capsys):
    result = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk", "--periods", 1)
    assert_error(*result, "settled proof needs at least 2 full periods, 1 judged")


# Chop phase

def test_osc_chop_in_phase_passes(tmp_path, capsys):
    chop = square(10e-6, 0.5, 4, delay=150e-9)
    code, figures, err = run(capsys, "osc", osc_file(tmp_path, chop=chop), "--clock", "clk", "--chop", "sel")
    assert code == 0, err
    assert figures["freq_khz"] == pytest.approx(100.0, rel=1e-3)


def test_osc_chop_inverted_fails(tmp_path, capsys):
    chop = square(10e-6, 0.5, 4, invert=True)
    result = run(capsys, "osc", osc_file(tmp_path, chop=chop), "--clock", "clk", "--chop", "sel")
    assert_error(*result, "chop phase swapped at t =")


def test_osc_chop_shifted_half_period_fails(tmp_path, capsys):
    chop = square(10e-6, 0.5, 4, start=6e-6)
    result = run(capsys, "osc", osc_file(tmp_path, chop=chop), "--clock", "clk", "--chop", "sel")
    assert_error(*result, "chop phase swapped at t =")


def test_osc_chop_swapped_in_last_period_only_fails(tmp_path, capsys):
    # Chop follows the clock except that it stays low from the third high half period on.
    edges = []
    for k in range(2):
        edges += [(1e-6 + k * 10e-6, 1), (6e-6 + k * 10e-6, 0)]
    chop = pulse_train(edges)
    result = run(capsys, "osc", osc_file(tmp_path, chop=chop), "--clock", "clk", "--chop", "sel")
    assert_error(*result, "chop phase swapped at t = 23.5000 us", "chop low while the clock is high")


def test_osc_chop_that_never_swings_fails(tmp_path, capsys):
    chop = (np.array([0.0, 1.0]), np.array([VDD, VDD]))
    result = run(capsys, "osc", osc_file(tmp_path, chop=chop), "--clock", "clk", "--chop", "sel")
    assert_error(*result, "chop column 'sel' never swings")


# Oscillator failures

def test_osc_truncated_mid_run_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "cut.txt", {"clk": square(10e-6, 0.5, 4)}, 18e-6)
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, "truncated waveform", "1 complete clock periods where 2")


def test_osc_fewer_periods_than_asked_fails(tmp_path, capsys):
    result = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk", "--periods", 4)
    assert_error(*result, "truncated waveform", "3 complete clock periods where 4")


def test_osc_flat_clock_fails(tmp_path, capsys):
    flat = (np.array([0.0, 1.0]), np.array([0.6, 0.65]))
    path = write_wrdata(tmp_path / "flat.txt", {"clk": flat}, 30e-6)
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, "clock column 'clk' never swings")


def test_osc_threshold_outside_swing_fails(tmp_path, capsys):
    result = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk", "--threshold", 1.5)
    assert_error(*result, "threshold 1.5 V lies outside the clock swing")


# Wake-up settling

def wake_file(tmp_path, amplitude, tau, stop_after, final=10e-6, release=5e-6, glitch=None,
              name="wake.txt"):
    """Clock whose period decays as final * (1 + amplitude * exp(-t / tau)) after release."""
    rises = [release + 2e-6]
    glitched = None
    while rises[-1] < release + stop_after:
        age = rises[-1] - release
        period = final * (1 + amplitude * math.exp(-age / tau))
        if glitch is not None and glitched is None and age > glitch[0]:
            period *= 1 + glitch[1]
            glitched = len(rises) - 1
        rises.append(rises[-1] + period)
    rises = np.array(rises)
    enable = pulse_train([(1e-6, 1), (release, 0)], high=1.5)
    clock = clock_from_rises(rises)
    stop = min(rises[-1] + 3e-6, release + stop_after)
    path = write_wrdata(tmp_path / name, {"v(cmp)": clock, "v(pd)": enable}, stop)
    return path, rises, glitched


@pytest.mark.parametrize("amplitude", [0.3, -0.3])
@pytest.mark.parametrize("tolerance", [0.5, 1.0])
def test_wake_settle_time_of_exponential_decay(tmp_path, capsys, amplitude, tolerance):
    tau = 20e-6
    path, _, _ = wake_file(tmp_path, amplitude, tau, stop_after=250e-6)
    expected = tau * math.log(abs(amplitude) * 100 / tolerance)
    code, figures, err = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd",
                             "--tolerance", tolerance)
    assert code == 0, err
    assert abs(figures["settle_us"] - expected * 1e6) <= 10.0 * (1 + tolerance / 100)
    assert figures["settled_period_us"] == pytest.approx(10.0, rel=1e-3)


def test_wake_settle_time_scales_with_time_constant(tmp_path, capsys):
    path, _, _ = wake_file(tmp_path, 0.3, 10e-6, stop_after=250e-6)
    code, figures, err = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert code == 0, err
    assert abs(figures["settle_us"] - 10 * math.log(60)) <= 10.0


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_wake_late_glitch_in_both_directions_delays_settling(tmp_path, capsys, step):
    path, rises, glitched = wake_file(tmp_path, 0.3, 20e-6, stop_after=250e-6,
                                      glitch=(150e-6, step))
    code, figures, err = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert code == 0, err
    assert figures["settle_us"] == pytest.approx((rises[glitched + 1] - 5e-6) * 1e6, abs=0.01)


def test_wake_still_drifting_at_end_never_settles(tmp_path, capsys):
    path, _, _ = wake_file(tmp_path, 0.3, 100e-6, stop_after=100e-6)
    result = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert_error(*result, "never settles within the record", "last period off by")


def test_wake_truncated_after_few_periods_fails(tmp_path, capsys):
    path, _, _ = wake_file(tmp_path, 0.3, 20e-6, stop_after=45e-6)
    result = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert_error(*result, "truncated waveform", "where 5 are needed")


def test_wake_without_enable_fall_fails(tmp_path, capsys):
    clock = square(10e-6, 0.5, 10)
    enable = pulse_train([(50e-6, 1)], high=1.5)
    path = write_wrdata(tmp_path / "nofall.txt", {"cmp": clock, "pd": enable}, 105e-6)
    result = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert_error(*result, "enable column 'pd' never falls")


def wake_record(tmp_path, period_at, stop_after, release=5e-6, name="wake.txt"):
    """Clock whose period is period_at(age after release, index) after release."""
    rises = [release + 2e-6]
    while rises[-1] < release + stop_after:
        rises.append(rises[-1] + period_at(rises[-1] - release, len(rises) - 1))
    rises = np.array(rises)
    enable = pulse_train([(1e-6, 1), (release, 0)], high=1.5)
    stop = min(rises[-1] + 3e-6, release + stop_after)
    path = write_wrdata(tmp_path / name, {"v(cmp)": clock_from_rises(rises), "v(pd)": enable}, stop)
    return path, rises[rises < stop]


def settle_by_hand(rises, final=10e-6, tolerance=0.5, release=5e-6):
    periods = np.diff(rises)
    outside = [index for index, period in enumerate(periods) if abs(period / final - 1) > tolerance / 100]
    return 1e6 * ((rises[outside[-1] + 1] if outside else rises[0]) - release)


@pytest.mark.parametrize("tau", [4e-6, 40e-6])
def test_wake_settles_early_and_late(tmp_path, capsys, tau):
    path, rises = wake_record(tmp_path, lambda age, _: 10e-6 * (1 + 0.3 * math.exp(-age / tau)),
                              stop_after=20 * tau + 100e-6)
    code, figures, err = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert code == 0, err
    assert figures["settle_us"] == pytest.approx(settle_by_hand(rises), abs=0.01)
    assert abs(figures["settle_us"] - 1e6 * tau * math.log(60)) <= 10.0
    assert figures["settled_period_us"] == pytest.approx(10.0, rel=1e-5)
    assert figures["settle_spread_pct"] < 0.02
    assert figures["settle_periods"] == 3


@pytest.mark.parametrize("amplitude", [0.04, -0.04])
def test_wake_ringing_reports_the_last_exit_from_tolerance(tmp_path, capsys, amplitude):
    def period_at(age, _):
        return 10e-6 * (1 + amplitude * math.exp(-age / 30e-6) * math.cos(2 * math.pi * age / 50e-6))

    path, rises = wake_record(tmp_path, period_at, stop_after=400e-6)
    code, figures, err = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert code == 0, err
    expected = settle_by_hand(rises)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.01)

    # The period passes through tolerance well before it stays there
    periods = np.diff(rises)
    first_inside = next(index for index, period in enumerate(periods) if abs(period / 10e-6 - 1) <= 0.005)
    assert 1e6 * (rises[first_inside] - 5e-6) < expected - 20


def test_wake_record_that_drifts_again_at_the_end_fails(tmp_path, capsys):
    def period_at(age, _):
        return 10e-6 * (1 + 0.0005 * max(0.0, age - 150e-6) / 10e-6)

    path, _ = wake_record(tmp_path, period_at, stop_after=200e-6)
    result = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    assert_error(*result, "period never settles within the record", "settle_spread_pct = 0.05")


@pytest.mark.parametrize("wobble, passes", [(0.00005, True), (0.00025, False)])
def test_wake_alternating_periods_against_the_settled_rule(tmp_path, capsys, wobble, passes):
    def period_at(age, index):
        return 10e-6 * (1 + 0.3 * math.exp(-age / 10e-6) + wobble * (-1) ** index)

    path, _ = wake_record(tmp_path, period_at, stop_after=250e-6)
    result = run(capsys, "wake", path, "--clock", "cmp", "--enable", "pd")
    if passes:
        code, figures, err = result
        assert code == 0, err
        assert figures["settle_spread_pct"] == pytest.approx(0.01, abs=5e-4)
    else:
        assert_error(*result, "period never settles within the record", "settle_spread_pct = 0.05")


@pytest.mark.parametrize("slow", ["code0", "code63"])
def test_wake_of_two_codes_reports_the_slower_and_each(tmp_path, capsys, slow):
    taus = {"code0": 10e-6, "code63": 10e-6}
    taus[slow] = 20e-6
    paths = [wake_file(tmp_path, 0.3, taus[label], stop_after=250e-6, name=f"{label}.txt")[0]
             for label in ("code0", "code63")]
    code, figures, err = run(capsys, "wake", *paths, "--labels", "code0", "code63",
                             "--clock", "cmp", "--enable", "pd")
    assert code == 0, err
    assert figures["settle_us"] == figures[f"settle_{slow}_us"]
    other = "code63" if slow == "code0" else "code0"
    assert figures[f"settle_{other}_us"] < figures["settle_us"]
    assert figures["settled_period_code0_us"] == pytest.approx(10.0, rel=1e-3)


def test_wake_of_two_codes_fails_when_one_never_settles(tmp_path, capsys):
    good, _, _ = wake_file(tmp_path, 0.3, 10e-6, stop_after=250e-6, name="good.txt")
    drifting, _, _ = wake_file(tmp_path, 0.3, 100e-6, stop_after=100e-6, name="drifting.txt")
    result = run(capsys, "wake", good, drifting, "--labels", "code0", "code63",
                 "--clock", "cmp", "--enable", "pd")
    assert_error(*result, "drifting.txt", "never settles within the record")


@pytest.mark.parametrize("labels", [[], ["code0"], ["code0", "code0"]])
def test_wake_of_two_records_needs_one_distinct_label_each(tmp_path, capsys, labels):
    paths = [wake_file(tmp_path, 0.3, 10e-6, stop_after=250e-6, name=f"w{index}.txt")[0] for index in range(2)]
    extra = ["--labels", *labels] if labels else []
    code, figures, err = run(capsys, "wake", *paths, *extra, "--clock", "cmp", "--enable", "pd")
    assert code != 0 and figures == {}
    assert "label" in err


# Supply pushing

def push_files(tmp_path, freqs_khz, steps=(0.0, 0.0, 0.0)):
    paths = []
    for index, (freq, step) in enumerate(zip(freqs_khz, steps)):
        periods = 1e-3 / freq * (1 + step) ** np.arange(5)
        rises = np.cumsum([1e-6, *periods])
        path = tmp_path / f"push{index}.txt"
        paths.append(write_wrdata(path, {"v(cmp)": clock_from_rises(rises)}, rises[-1] + 2e-6))
    return paths


@pytest.mark.parametrize("freqs", [(99.8, 100.0, 100.1), (100.1, 100.0, 99.8)])
def test_push_shift_of_unequal_frequencies_in_both_orders(tmp_path, capsys, freqs):
    paths = push_files(tmp_path, freqs)
    code, figures, err = run(capsys, "push", *paths, "--clock", "cmp", "--supplies", 1.4, 1.5, 1.6)
    assert code == 0, err
    assert figures["shift_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["freq_1v4_khz"] == pytest.approx(freqs[0], rel=1e-6)
    assert figures["freq_1v6_khz"] == pytest.approx(freqs[2], rel=1e-6)
    assert figures["settle_periods"] == 3


@pytest.mark.parametrize("steps", [(0.0001, 0.0, 0.00005), (0.00005, 0.0, 0.0001)])
def test_push_reports_the_worst_settled_spread_in_both_orders(tmp_path, capsys, steps):
    paths = push_files(tmp_path, (100.0, 100.0, 100.0), steps)
    code, figures, err = run(capsys, "push", *paths, "--clock", "cmp", "--supplies", 1.4, 1.5, 1.6)
    assert code == 0, err
    assert figures["settle_spread_pct"] == pytest.approx(0.01, abs=2e-4)


def test_push_unsettled_supply_fails_naming_its_file(tmp_path, capsys):
    paths = push_files(tmp_path, (100.0, 100.0, 100.0), (0.0, 0.0, 0.001))
    result = run(capsys, "push", *paths, "--clock", "cmp", "--supplies", 1.4, 1.5, 1.6)
    assert_error(*result, "push2.txt: period not settled", "settle_spread_pct = 0.1")


def test_push_needs_one_waveform_a_supply(tmp_path, capsys):
    paths = push_files(tmp_path, (100.0, 100.0))
    result = run(capsys, "push", *paths, "--clock", "cmp", "--supplies", 1.4, 1.5, 1.6)
    assert_error(*result, "2 waveforms for 3 supplies")


def test_push_supplies_must_differ(tmp_path, capsys):
    paths = push_files(tmp_path, (100.0, 100.0, 100.0))
    result = run(capsys, "push", *paths, "--clock", "cmp", "--supplies", 1.4, 1.5, 1.5)
    assert_error(*result, "supplies repeat a value")


def test_push_nominal_supply_must_be_swept(tmp_path, capsys):
    paths = push_files(tmp_path, (100.0, 100.0))
    result = run(capsys, "push", *paths, "--clock", "cmp", "--supplies", 1.4, 1.6)
    assert_error(*result, "nominal supply 1.5 V is not among")


# Input format

def test_columns_match_without_case_or_v_prefix(tmp_path, capsys):
    path = write_wrdata(tmp_path / "case.txt", {"V(CLK)": square(10e-6, 0.5, 4)}, 42e-6)
    for name in ("clk", "v(clk)", "CLK"):
        code, figures, err = run(capsys, "osc", path, "--clock", name)
        assert code == 0, err
        assert figures["freq_khz"] == pytest.approx(100.0, rel=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    result = run(capsys, "osc", tmp_path / "absent.txt", "--clock", "clk")
    assert_error(*result, "absent.txt: cannot read waveform")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, f"{path}:1: empty file")


def test_header_without_time_fails(tmp_path, capsys):
    path = osc_file(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, f"{path}:1: header does not start with a time column")


def test_text_row_in_the_middle_fails(tmp_path, capsys):
    path = osc_file(tmp_path)
    lines = path.read_text().splitlines()
    lines.insert(50, "Warning: timestep too small")
    path.write_text("\n".join(lines) + "\n")
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, f"{path}:51: 4 fields, header has 2")


def test_text_row_with_right_field_count_fails(tmp_path, capsys):
    path = osc_file(tmp_path)
    lines = path.read_text().splitlines()
    lines.insert(50, " 1.0e-06 high")
    path.write_text("\n".join(lines) + "\n")
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, f"{path}:51: row is not numbers")


def test_row_with_missing_column_fails(tmp_path, capsys):
    path = osc_file(tmp_path, chop=square(10e-6, 0.5, 4))
    lines = path.read_text().splitlines()
    lines[80] = " ".join(lines[80].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, f"{path}:81: 2 fields, header has 3")


def test_missing_column_name_fails(tmp_path, capsys):
    result = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk", "--chop", "sel")
    assert_error(*result, "no column 'sel'")


def test_time_not_increasing_fails(tmp_path, capsys):
    path = osc_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[30], lines[31] = lines[31], lines[30]
    path.write_text("\n".join(lines) + "\n")
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, f"{path}:32: time not increasing")


def test_nan_value_fails(tmp_path, capsys):
    path = osc_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    result = run(capsys, "osc", path, "--clock", "clk")
    assert_error(*result, f"{path}:41: nan in column v(clk)")


def test_bad_option_value_fails(tmp_path, capsys):
    result = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk", "--periods", 0)
    assert_error(*result, "must be at least 1")


# Command line

def command(*args, env_extra=None, cwd=None):
    env = dict(os.environ, PYTHONPATH=str(PYTHON_DIR))
    env.pop("SIGNOFF_DIR", None)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "mocwakeclock.measure", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=cwd, timeout=60)


def test_command_line_reads_file_relative_to_signoff_dir(tmp_path):
    osc_file(tmp_path, name="relative.txt")
    result = command("osc", "relative.txt", "--clock", "clk",
                     env_extra={"SIGNOFF_DIR": str(tmp_path)}, cwd="/")
    assert result.returncode == 0, result.stderr
    assert "freq_khz = 100" in result.stdout


def test_command_line_error_exits_nonzero_with_one_line(tmp_path):
    result = command("wake", tmp_path / "absent.txt", "--clock", "cmp", "--enable", "pd")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and result.stderr.count("\n") == 1


def test_osc_reads_real_ngspice_wrdata_output(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text(
        "wrdata reader check\n"
        "Vclk clk 0 PULSE(0 1.2 1u 20n 20n 3.98u 10u)\n"
        "Vsel sel 0 PULSE(0 1.2 1.1u 20n 20n 3.98u 10u)\n"
        "Rclk clk 0 10k\n"
        "Rsel sel 0 10k\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 50n 34u\n"
        "wrdata pulse.txt v(clk) v(sel)\n"
        ".endc\n"
        ".end\n")
    simulation = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = command("osc", tmp_path / "pulse.txt", "--clock", "clk", "--chop", "sel")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["freq_khz"]) == pytest.approx(100.0, rel=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(40.0, abs=0.1)


# Run cost

def cost_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_osc_cost_reads_steps_and_cpu(tmp_path, capsys):
    log = cost_log(tmp_path, ["No. of Data Rows : 1234", "elapsed time since last call (seconds) = 12.5 ",
                              "Accepted timepoints = 1234", "Rejected timepoints = 56"])
    path = osc_file(tmp_path)
    code, figures, err = run(capsys, "osc", path, "--clock", "clk", "--log", log)
    assert code == 0, err
    assert figures["accepted_points"] == 1234
    assert figures["rejected_points"] == 56
    wave = measure.read_wave(path)
    assert figures["steps"] == wave.time.size
    assert figures["cpu_s"] == pytest.approx(12.5)
    assert figures["cpu_s_per_us"] == pytest.approx(12.5 / (1e6 * wave.time[-1]), rel=1e-3)
    assert 0 < figures["event_steps"] < wave.time.size


def test_osc_cost_counts_the_busiest_event(tmp_path):
    times = np.concatenate([np.linspace(0, 20e-6, 200), 10e-6 + np.linspace(0, 100e-9, 500)])
    wave = measure.Wave("burst", ["time"], np.sort(times)[:, None])
    assert measure.event_steps(wave, [5e-6, 10e-6]) >= 500


@pytest.mark.parametrize("lines", [[], ["elapsed time since last call (seconds) = 1.0"] * 2,
                                   ["elapsed time since last call (seconds) = soon"]])
def test_osc_cost_fails_on_an_unreadable_log(tmp_path, capsys, lines):
    log = cost_log(tmp_path, lines)
    code, _, err = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk", "--log", log)
    assert code == 1
    assert "rusage" in err or "unreadable value" in err


def test_osc_cost_fails_without_its_log(tmp_path, capsys):
    code, _, err = run(capsys, "osc", osc_file(tmp_path), "--clock", "clk", "--log", str(tmp_path / "none.log"))
    assert code == 1
    assert "cannot read" in err


# Active power over settled periods

def power_file(tmp_path, rises, analog_ua, logic_ua, vdda=1.5, vddd=1.2, stop=None):
    """Clock with the given rising edges, constant supplies and piecewise supply currents."""
    stop = stop or rises[-1] + 2e-6
    columns = {
        "v(clk)": clock_from_rises(rises),
        "v(vdda)": (np.array([0.0, stop]), np.array([vdda, vdda])),
        "v(vddd)": (np.array([0.0, stop]), np.array([vddd, vddd])),
        "i(vsupa)": analog_ua,
        "i(vsupd)": logic_ua,
    }
    return write_wrdata(tmp_path / "power.txt", columns, stop)


POWER_ARGS = ["--clock", "clk", "--current", "i(vsupa)", "--supply", "vdda", "--name", "analog",
              "--current", "i(vsupd)", "--supply", "vddd", "--name", "logic"]


def test_power_of_constant_currents(tmp_path, capsys):
    rises = [1e-6 + 10e-6 * k for k in range(6)]
    flat = (np.array([0.0, 1.0]), np.array([4e-6, 4e-6]))
    logic = (np.array([0.0, 1.0]), np.array([1e-6, 1e-6]))
    path = power_file(tmp_path, rises, flat, logic)
    code, figures, err = run(capsys, "power", path, *POWER_ARGS)
    assert code == 0, err
    assert figures["analog_uw"] == pytest.approx(6.0, rel=1e-4)
    assert figures["logic_uw"] == pytest.approx(1.2, rel=1e-4)
    assert figures["active_uw"] == pytest.approx(7.2, rel=1e-4)
    assert figures["settle_periods"] == 2


def test_power_ignores_the_start_up_before_the_judged_periods(tmp_path, capsys):
    rises = [1e-6 + 10e-6 * k for k in range(6)]
    # 100 uA until 25 us, 4 uA from then on: the last two periods start at 31 us
    analog = (np.array([0.0, 25e-6, 25.1e-6, 1.0]), np.array([100e-6, 100e-6, 4e-6, 4e-6]))
    logic = (np.array([0.0, 1.0]), np.array([0.0, 0.0]))
    path = power_file(tmp_path, rises, analog, logic)
    code, figures, err = run(capsys, "power", path, *POWER_ARGS)
    assert code == 0, err
    assert figures["analog_uw"] == pytest.approx(6.0, rel=1e-4)


def test_power_weights_a_current_pulse_by_its_duration(tmp_path, capsys):
    rises = [1e-6 + 10e-6 * k for k in range(6)]
    # a 1 us pulse of 10 uA in each of the last two periods adds 1 uA on average
    times = [0.0]
    values = [0.0]
    for rise in rises[-3:-1]:
        times += [rise + 2e-6, rise + 2.001e-6, rise + 3e-6, rise + 3.001e-6]
        values += [0.0, 10e-6, 10e-6, 0.0]
    times.append(1.0)
    values.append(0.0)
    flat = (np.array([0.0, 1.0]), np.array([0.0, 0.0]))
    path = power_file(tmp_path, rises, flat, (np.array(times), np.array(values)))
    code, figures, err = run(capsys, "power", path, *POWER_ARGS)
    assert code == 0, err
    assert figures["logic_uw"] == pytest.approx(1.2, rel=2e-3)


def test_power_on_unsettled_periods_fails(tmp_path, capsys):
    rises = [1e-6, 11e-6, 21e-6, 31e-6, 41.05e-6]
    flat = (np.array([0.0, 1.0]), np.array([4e-6, 4e-6]))
    path = power_file(tmp_path, rises, flat, flat)
    code, figures, err = run(capsys, "power", path, *POWER_ARGS)
    assert_error(code, figures, err, "period not settled")


def test_power_with_too_few_periods_fails(tmp_path, capsys):
    rises = [1e-6, 11e-6]
    flat = (np.array([0.0, 1.0]), np.array([4e-6, 4e-6]))
    path = power_file(tmp_path, rises, flat, flat)
    code, figures, err = run(capsys, "power", path, *POWER_ARGS)
    assert_error(code, figures, err, "truncated waveform")


def flat_power_file(tmp_path):
    rises = [1e-6 + 10e-6 * k for k in range(6)]
    flat = (np.array([0.0, 1.0]), np.array([4e-6, 4e-6]))
    return power_file(tmp_path, rises, flat, flat)


def test_power_with_a_missing_current_column_fails(tmp_path, capsys):
    path = flat_power_file(tmp_path)
    args = [arg if arg != "i(vsupd)" else "i(vsupx)" for arg in POWER_ARGS]
    code, figures, err = run(capsys, "power", path, *args)
    assert_error(code, figures, err, "no column")


def test_power_with_unpaired_supplies_fails(tmp_path, capsys):
    path = flat_power_file(tmp_path)
    code, figures, err = run(capsys, "power", path, *POWER_ARGS[:-2])
    assert_error(code, figures, err, "2 currents, 2 supplies and 1 names")

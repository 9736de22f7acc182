# Whole-circuit command benches, against a stand-in ngspice in pipe mode

import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS))
sys.path.insert(0, str(TESTS.parent / "python"))
sys.path.insert(0, str(TESTS / "cases"))

from mocwakeclock import measure, spicerun, whole  # noqa: E402
import pipe_bench  # noqa: E402
from pipe_bench import pair_khz, period_us, wake_edges_us  # noqa: E402
from test_measure import VDD, clock_from_rises, pulse_train, write_wrdata  # noqa: E402

RELEASE = 5e-6
GATE = 0.85


@pytest.fixture
def bench(tmp_path, monkeypatch):
    standin = pipe_bench.install(tmp_path, monkeypatch)
    yield standin
    standin.end_leftovers()


# Agreement of successive periods

def test_agreement_ends_with_the_first_period_of_the_agreeing_run():
    edges = 1e-6 * np.array([1.0, 13.0, 23.4, 33.4, 43.4, 53.4])
    assert whole.agreement_us(edges, 0.0) == pytest.approx(33.4)
    assert whole.agreement_us(edges, 0.5e-6) == pytest.approx(32.9)


@pytest.mark.parametrize("limit, end", [(5.0, 23.4), (20.0, 13.0)])
def test_agreement_follows_its_limit(limit, end):
    edges = 1e-6 * np.array([1.0, 13.0, 23.4, 33.4, 43.4, 53.4])
    assert whole.agreement_us(edges, 0.0, limit) == pytest.approx(end)


@pytest.mark.parametrize("step", [0.003, -0.003])
def test_agreement_late_step_in_both_directions(step):
    periods = [12.0, 10.0, 10.0, 10.0 * (1 + step), 10.0 * (1 + step), 10.0 * (1 + step)]
    edges = 1e-6 * np.concatenate([[1.0], 1.0 + np.cumsum(periods)])
    assert whole.agreement_us(edges, 0.0) == pytest.approx(1e6 * edges[4])


# Wake-up figures on records written here

def wake_record(tmp_path, periods_us, ready_us=22.0, peak_pct=3.0, name="wake.txt"):
    rises = [RELEASE + 1e-6]
    for period in periods_us:
        rises.append(rises[-1] + 1e-6 * period)
    stop = rises[-1] + 0.4e-6 * periods_us[-1]
    gate = (np.array([0.0, RELEASE, RELEASE + 0.5e-6, RELEASE + 5e-6, stop]),
            np.array([0.0, 0.0, GATE * (1 + peak_pct / 100), GATE, GATE]))
    columns = {
        "v(xdut.cmp)": clock_from_rises(rises),
        "v(pd)": pulse_train([(RELEASE, 0)], initial=VDD),
        "v(ready)": pulse_train([(RELEASE + 1e-6 * ready_us, 1)]),
        "v(vg)": gate,
    }
    return measure.read_wave(write_wrdata(tmp_path / name, columns, stop)), rises


# Settling within 0.5 % from period settle, and successive periods within 0.02 % from period agree
@pytest.mark.parametrize("periods, settle, agree", [
    ([12.0, 10.4, 10.0, 10.0, 10.0, 10.0, 10.0, 10.0], 2, 2),
    ([12.0, 10.4, 10.0, 10.0, 10.0, 10.01, 10.0, 10.0, 10.0, 10.0], 2, 6),
    ([12.0, 10.4, 10.0, 10.0, 10.0, 10.0, 10.1, 10.0, 10.0, 10.0, 10.0], 7, 7),
    ([9.0, 9.7, 10.0, 10.0, 9.99, 10.0, 10.0, 10.0, 10.0], 2, 5),
])
def test_wake_figures_settle_early_and_late(tmp_path, periods, settle, agree):
    record, rises = wake_record(tmp_path, periods)
    figures = whole.wake_figures(record, "vg")
    assert figures["settle_us"] == pytest.approx(1e6 * (rises[settle] - RELEASE), abs=1e-3)
    assert figures["agree_0p02_us"] == pytest.approx(1e6 * (rises[agree + 1] - RELEASE), abs=1e-3)
    assert figures["settled_period_us"] == pytest.approx(10.0, abs=1e-3)
    assert figures["vg_peak_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(22.0, abs=0.011)


@pytest.mark.parametrize("peak, ready", [(1.5, 15.0), (8.0, 40.0)])
def test_wake_figures_report_the_gate_peak_and_ready(tmp_path, peak, ready):
    record, _ = wake_record(tmp_path, [12.0, 10.4] + [10.0] * 6, ready_us=ready, peak_pct=peak)
    figures = whole.wake_figures(record, "vg")
    assert figures["vg_peak_pct"] == pytest.approx(peak, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(ready, abs=0.011)


@pytest.mark.parametrize("periods, fragment", [
    ([12.0, 10.4, 10.0, 10.0, 10.0, 10.0, 10.01, 10.02, 10.03], "period never settles within the record"),
    ([12.0, 10.4, 10.0, 10.0], "truncated waveform"),
])
def test_wake_figures_of_a_record_that_never_settles_fail(tmp_path, periods, fragment):
    record, _ = wake_record(tmp_path, periods)
    with pytest.raises(measure.MeasureError, match=fragment):
        whole.wake_figures(record, "vg")


def test_wake_figures_without_the_gate_column_fail(tmp_path):
    record, _ = wake_record(tmp_path, [12.0, 10.4] + [10.0] * 6)
    with pytest.raises(measure.MeasureError, match="no column 'xdut.xana.vg'"):
        whole.wake_figures(record, "xdut.xana.vg")


# Oscillation, both ways

def test_osc_compares_the_cosim_run_with_the_transistor_run(bench, capsys):
    bench.set(cosim_pct=0.5, cosim_duty=1.5)
    figures = dict(whole.command_osc(None))
    period = period_us(32)
    for name, length in (("freq_khz", period), ("cosim_freq_khz", period * 1.005)):
        assert pair_khz(length, 7) <= figures[name] <= 1e3 / length
    assert figures["cosim_freq_diff_pct"] == pytest.approx(100 * (1 - 1 / 1.005), abs=0.01)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert figures["cosim_duty_pct"] == pytest.approx(51.5, abs=1e-3)
    assert figures["cosim_duty_diff_pts"] == pytest.approx(1.5, abs=1e-3)
    assert figures["settle_spread_pct"] <= 0.02 and figures["cosim_settle_spread_pct"] <= 0.02

    # Each run's own cost, the co-simulated one under its prefix
    edges = wake_edges_us(period, 14)
    assert edges[9] < figures["sim_us"] < edges[13]
    assert figures["cpu_s_per_us"] == pytest.approx(figures["cpu_s"] / figures["sim_us"])
    assert figures["accepted_points"] == bench.rows("osc_0")
    assert figures["cosim_accepted_points"] == bench.rows("osc_1")
    assert figures["cosim_rejected_points"] == bench.advances("osc_1")
    assert figures["event_steps"] == figures["cosim_event_steps"] == pipe_bench.EDGE_POINTS
    assert "save v(xdut.cmp) v(xdut.sel) v(clk) v(ready) v(xdut.xana.va) v(xdut.xana.vb)" in bench.transcript("osc_0")
    assert not any("xdut.xana.va" in line for line in bench.transcript("osc_1"))

    # The transistor run's capacitor overdrive: the ramps' lowest level above the device threshold
    assert figures["cap_vth_v"] == pytest.approx(0.64)
    assert figures["cap_gate_min_v"] == pytest.approx(1.13, abs=0.002)
    assert figures["cap_overdrive_v"] == pytest.approx(figures["cap_gate_min_v"] - 0.64)
    assert bench.transcript("osc_1")[0] == "set xtrtol=7"
    out = capsys.readouterr().out
    assert out.startswith("osc at corner tt, process tt, VDDA 1.5 V, VDDD 1.2 V, 27 C, seed none\n")
    assert "osc_0: osc, transistor sequencer, code 32 at 27 C" in out
    assert "osc_1: osc, cosim sequencer, code 32 at 27 C" in out


@pytest.mark.parametrize("cosim_pct", [0.3, -0.3])
def test_osc_difference_in_both_orders(bench, cosim_pct):
    bench.set(cosim_pct=cosim_pct)
    figures = dict(whole.command_osc(None))
    assert figures["cosim_freq_diff_pct"] == pytest.approx(100 * abs(1 / (1 + cosim_pct / 100) - 1), abs=0.01)
    assert figures["cosim_duty_diff_pts"] == pytest.approx(0.0, abs=1e-3)


def test_osc_runs_its_tail_on_until_its_last_two_periods_agree(bench):
    # A period 0.05 % long two periods after the first settled pair
    bench.set(glitch=10)
    figures = dict(whole.command_osc(None))
    edges = wake_edges_us(period_us(32), 16)
    assert edges[13] < figures["sim_us"] < edges[15]
    assert edges[13] < figures["cosim_sim_us"] < edges[15]
    assert figures["settle_spread_pct"] <= 0.02 and figures["cosim_settle_spread_pct"] <= 0.02
    assert figures["freq_khz"] == pytest.approx(pair_khz(period_us(32), 11), rel=1e-6)


def test_osc_without_the_capacitor_threshold_fails(bench, capsys):
    bench.set(fail="novth")
    assert whole.main(["osc"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: osc_0 (osc, transistor sequencer): no threshold read from "
                          "@n.xdut.xana.xcore.xca.nsg13_hv_nmos[vth]")
    assert not bench.alive()


def test_osc_fails_when_the_cosim_run_fails(bench, capsys):
    bench.set(fail="vvp", fail_deck="osc_1")
    assert whole.main(["osc"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: osc_1 (osc, cosim sequencer): 'This VVP simulation has already run.'")
    assert not bench.alive()


# Supply pushing

def test_push_shift_from_three_supplies(bench, capsys):
    figures = dict(whole.command_push(None))
    freqs = {vdda: pair_khz(period_us(32, vdda=vdda), 7) for vdda in (1.4, 1.5, 1.6)}
    assert figures["freq_1v4_khz"] == pytest.approx(freqs[1.4], rel=1e-6)
    assert figures["freq_1v5_khz"] == pytest.approx(freqs[1.5], rel=1e-6)
    assert figures["freq_1v6_khz"] == pytest.approx(freqs[1.6], rel=1e-6)
    assert figures["shift_pct"] == pytest.approx(100 * (freqs[1.4] - freqs[1.6]) / freqs[1.5], abs=1e-4)
    assert figures["shift_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["runs"] == 3 and figures["settle_spread_pct"] <= 0.02
    for index, vdda in enumerate((1.4, 1.5, 1.6)):
        assert f"alter @esupa[gain] = {vdda:g}" in bench.transcript(f"push_{index}")
    assert "push_2: push at VDDA 1.6 V, cosim sequencer, code 32 at 27 C, VDDA 1.6 V" in capsys.readouterr().out


def test_push_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert whole.main(["push"]) == 1
    assert "error: not run by signoff: SIGNOFF_TEMP unset or not a number" in capsys.readouterr().err


# Wake-up

def test_wake_of_codes_0_and_63(bench, capsys):
    figures = dict(whole.command_wake(None))
    release = 2.001
    for code in (0, 63):
        edges = wake_edges_us(period_us(code), 14, tpd_us=2.0)
        assert figures[f"settle_code{code}_us"] == pytest.approx(edges[3] - release, abs=1e-3)
        assert figures[f"agree_0p02_code{code}_us"] == pytest.approx(edges[8] - release, abs=1e-3)
        assert figures[f"ready_code{code}_us"] == pytest.approx(edges[1] - 2.0, abs=1e-3)
        assert figures[f"vg_peak_code{code}_pct"] == pytest.approx(4.0, abs=0.003)

    # The slower code 0 sets the bench's figures
    assert figures["settle_us"] == figures["settle_code0_us"]
    assert figures["agree_0p02_us"] == figures["agree_0p02_code0_us"]
    assert figures["runs"] == 3 and figures["settle_spread_pct"] <= 0.02
    deck = (bench.folder / "wake_0.sp").read_text()
    assert ".param pd0=1 tpd=2u " in deck
    assert "save v(xdut.cmp) v(xdut.sel) v(pd) v(ready) v(xdut.xana.vg)" in bench.transcript("wake_1")
    out = capsys.readouterr().out
    assert "wake_0: code 0 at 27 C settles within 0.5 % " in out

    # The typical corner runs code 0 hot as well, apart from its own figures
    hot = wake_edges_us(period_us(0, temp=85.0), 14, tpd_us=2.0)
    assert figures["settle_hot_us"] == pytest.approx(hot[3] - release, abs=1e-3)
    assert figures["agree_0p02_hot_us"] == pytest.approx(hot[8] - release, abs=1e-3)
    assert "option temp=85" in bench.transcript("wake_2")
    assert "wake_2: code 0 at 85 C settles within 0.5 % " in out


def test_wake_runs_hot_only_at_the_typical_corner(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    figures = dict(whole.command_wake(None))
    assert figures["runs"] == 2 and "settle_hot_us" not in figures
    assert not (bench.folder / "wake_2.sp").exists()


def test_wake_run_stops_once_three_periods_agree(bench):
    whole.command_wake(None)
    run_ends = []
    for name in ("wake_0", "wake_1"):
        stops = [line for line in bench.transcript(name) if line.startswith("stop when time > ")]
        run_ends.append(float(stops[-1].split("> ")[1].rstrip("u")))
    for code, end in zip((0, 63), run_ends):
        edges = wake_edges_us(period_us(code), 14, tpd_us=2.0)
        assert edges[10] < end < edges[11]


def test_wake_that_never_settles_fails_at_the_cap(bench, monkeypatch, capsys):
    monkeypatch.setattr(spicerun, "CAP_US", 150.0)
    bench.set(mode="drift")
    assert whole.main(["wake"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: wake_0 (wake, cosim sequencer): periods not shown settled by the cap of 150 us: ")
    assert "period never settles within the record" in err
    assert not bench.alive()


# Code step mid-run

def test_codestep_from_31_to_32(bench, capsys):
    figures = dict(whole.command_codestep(None))
    before, after = period_us(31), period_us(32)
    assert figures["freq_before_khz"] == pytest.approx(1e3 / before, rel=2e-4)
    assert figures["freq_after_khz"] == pytest.approx(1e3 / after, rel=2e-5)
    assert figures["step_pct"] == pytest.approx(100 * (before / after - 1), abs=0.02)
    assert figures["first_period_error_pct"] == pytest.approx(100 * pipe_bench.STEP_ERROR, abs=0.005)
    assert figures["vg_shift_mv"] == pytest.approx(2.0, abs=0.005)
    assert figures["runs"] == 1
    lines = bench.transcript("codestep_0")
    assert sum(line.startswith("alter @vsched") for line in lines) == 6
    assert "save v(xdut.cmp) v(xdut.sel) v(xdut.xana.vg) v(t5)" in lines
    out = capsys.readouterr().out
    assert "codestep_0: code 31 at 27 C: " in out and "codestep_0: code 32 at 27 C: " in out

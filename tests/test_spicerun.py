# Command-bench ngspice runs, against a stand-in ngspice in pipe mode

import math
import os
import re
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "python"))
sys.path.insert(0, str(TESTS / "cases"))

from mocwakeclock import spicerun  # noqa: E402
import pipe_bench  # noqa: E402
from pipe_bench import pair_khz, period_us, wake_edges_us  # noqa: E402


@pytest.fixture
def bench(tmp_path, monkeypatch):
    standin = pipe_bench.install(tmp_path, monkeypatch)
    yield standin
    standin.end_leftovers()


def alters(bench, name):
    return [line for line in bench.transcript(name) if line.startswith("alter @vsched")]


# Codes and decks

def test_code_bits_in_both_orders():
    assert spicerun.code_bits(1) == {"b0": 1, "b1": 0, "b2": 0, "b3": 0, "b4": 0, "b5": 0}
    assert spicerun.code_bits(32) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0, "b4": 0, "b5": 1}
    for code in (-1, 64):
        with pytest.raises(spicerun.SimulationError, match="outside 0 to 63"):
            spicerun.code_bits(code)


def test_pwl_points_step_only_the_bits_that_change_in_2ns_edges():
    schedule = [(0.0, 31), (50.0, 32), (80.0, 33)]
    ramp_down = [(50000.0 + 0.25 * index, 1.0 - index / 8) for index in range(9)]
    ramp_up = [(80000.0 + 0.25 * index, index / 8) for index in range(9)]
    assert spicerun.pwl_points(schedule, 0) == [(0.0, 1)] + ramp_down + ramp_up
    assert spicerun.pwl_points(schedule, 1) == [(0.0, 1)] + ramp_down
    assert spicerun.pwl_points(schedule, 5) == [(0.0, 0)] + [(time, 1.0 - level) for time, level in ramp_down]
    assert spicerun.pwl_points([(0.0, 32), (50.0, 32)], 5) == [(0.0, 1)]


def test_deck_holds_the_code_on_the_sched_sources(bench):
    env = spicerun.environment()
    deck = spicerun.deck_text("trim_0 range", env, "transistor", 37)
    assert deck.startswith("mocwakeclock trim_0 range\n")
    assert ".param pd0=1 tpd=200n b5=0 b4=0 b3=0 b2=0 b1=0 b0=0" in deck
    sources = dict(re.findall(r"^VSCHED(\d) SCHED\d 0 pwl\(([^)]*)\)$", deck, re.MULTILINE))
    assert sources == {"5": "0.0000n 1 1 1", "4": "0.0000n 0 1 0", "3": "0.0000n 0 1 0",
                       "2": "0.0000n 1 1 1", "1": "0.0000n 0 1 0", "0": "0.0000n 1 1 1"}
    assert deck.index("harness.sp") < deck.index("XDUT") < deck.index("VSCHED5")
    assert re.search(r"^XDUT .* CLK READY mocwakeclock$", deck, re.MULTILINE)
    assert "d_cosim" not in deck and deck.endswith(".end\n")
    assert deck.index("harness.sp") < deck.index(".options chgtol=1e-16\n") < deck.index("XDUT")


def test_cosim_deck_names_its_image_and_the_gate_delay_of_the_process(bench, monkeypatch, tmp_path):
    env = spicerun.environment()
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    folder = tmp_path / "Run.Folder"
    folder.mkdir()
    deck = spicerun.deck_text("osc_1", env, "cosim", 32, tpd="2u", folder=str(folder))
    assert re.search(r"^XDUT .* CLK READY mocwakeclock_cosim$", deck, re.MULTILINE)
    assert 'd_cosim simulation="ivlng" sim_args=["./sequencer_cosim.vvp" "+gate_ns=0.18"' in deck
    image = os.path.join(spicerun.ROOT, spicerun.COSIM_IMAGE)
    assert (folder / "sequencer_cosim.vvp").read_bytes() == open(image, "rb").read()
    assert "tpd=2u" in deck and "cells/mocwakeclock.spice" not in deck
    assert deck.index("harness.sp") < deck.index(".options chgtol=1e-14\n") < deck.index("XDUT")


@pytest.mark.parametrize("process", ["", "typical"])
def test_cosim_deck_without_a_known_process_fails(bench, monkeypatch, process):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    with pytest.raises(spicerun.SimulationError, match="no sequencer delay for process"):
        spicerun.deck_text("osc_1", spicerun.environment(), "cosim", 32)


def test_cosim_deck_without_its_image_fails(bench, monkeypatch):
    monkeypatch.setattr(spicerun, "COSIM_IMAGE", str(bench.root / "absent.vvp"))
    with pytest.raises(spicerun.SimulationError, match="absent.vvp is missing; make netlist builds it"):
        spicerun.deck_text("osc_1", spicerun.environment(), "cosim", 32)
    with pytest.raises(spicerun.SimulationError, match="unknown top 'gates'"):
        spicerun.deck_text("osc_1", spicerun.environment(), "gates", 32)


# Session set-up

def test_session_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spicerun.SimulationError, match="not run by signoff: .*SIGNOFF_DIR"):
        spicerun.Session("alone")


def test_missing_osdi_model_fails(bench):
    os.remove(bench.root / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi")
    with pytest.raises(spicerun.SimulationError, match="missing psp103.osdi"):
        spicerun.Session("kit")


def test_spiceinit_is_written_once_before_the_runs(bench):
    spicerun.Session("first")
    init = bench.folder / ".spiceinit"
    text = init.read_text()
    assert text.startswith("set num_threads=1\n")
    assert all(f"osdi {bench.root}/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" in text
               for name in spicerun.OSDI)
    init.write_text(text + "* kept\n")
    spicerun.Session("second")
    assert init.read_text().endswith("* kept\n")


# Settled runs

@pytest.mark.parametrize("code, temp", [(32, 27.0), (40, 85.0), (20, -20.0)])
def test_run_stops_soon_after_its_periods_settle(bench, capsys, code, temp):
    session = spicerun.Session("osc")
    run = session.start("osc", "transistor", code, temp)
    figures = run.settle()
    period = period_us(code, temp)
    edges = wake_edges_us(period, 12)

    # Periods 7 and 8 are the first pair within 0.02 %, complete at edge 9
    assert edges[9] < run.now_us < edges[10]
    assert figures["judged_to_us"] == run.now_us
    assert figures["freq_khz"] == pytest.approx(pair_khz(period, 7), rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert figures["settle_spread_pct"] <= 0.02 and figures["settle_periods"] == 2
    assert math.isnan(figures["first_period_error_pct"])
    assert run.event_steps == pipe_bench.EDGE_POINTS
    run.finish()
    assert f"option temp={temp:g}" in bench.transcript("osc_0")
    assert f"osc_0: osc, code {code} at {temp:g} C" in capsys.readouterr().out


def test_transient_starts_once_and_resumes_after(bench):
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    run.settle()
    lines = bench.transcript("osc_0")
    advances = [line for line in lines if line == "resume" or line.startswith("tran ")]
    assert advances[0] == f"tran 5n {spicerun.CAP_US:g}u 0 20n uic"
    assert set(advances[1:]) == {"resume"} and len(advances) >= 2
    stops = [line for line in lines if line.startswith("stop when time > ")]
    assert len(stops) == len(advances) == lines.count("delete all")
    assert stops[0] == f"stop when time > {spicerun.WAKE_US + 3 * spicerun.period_us(32, 27.0):g}u"
    run.close()


def test_run_that_never_settles_fails_at_the_cap(bench, monkeypatch):
    monkeypatch.setattr(spicerun, "CAP_US", 120.0)
    bench.set(mode="drift")
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    with pytest.raises(spicerun.SimulationError) as caught:
        run.settle()
    message = str(caught.value)
    assert message.startswith("osc_0 (osc): periods not shown settled by the cap of 120 us: ")
    spread = float(re.search(r"period not settled, settle_spread_pct = (\S+) over the last 2", message).group(1))
    assert spread == pytest.approx(0.1, abs=0.005)
    assert 120.0 - 1.1 * period_us(32) < run.now_us <= 120.0
    assert "last lines of" in message and "mocwakeclock_mark_" in message
    assert run.process.poll() is not None and not bench.alive()


def test_swapped_chop_never_passes(bench, monkeypatch):
    monkeypatch.setattr(spicerun, "CAP_US", 100.0)
    bench.set(mode="swap")
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    with pytest.raises(spicerun.SimulationError, match=r"cap of 100 us: .*chop phase swapped"):
        run.settle()


def test_advance_past_the_cap_is_refused(bench):
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    with pytest.raises(spicerun.SimulationError, match="would pass the cap of 400 us"):
        run.advance(400.5)
    assert not any(line.startswith("tran ") for line in bench.transcript("osc_0"))


# Failures in the log

@pytest.mark.parametrize("fail, at, top, fragment, last", [
    ("error", 1, "transistor", "'Error: pretend the transient cannot go on'", "Error: pretend"),
    ("timestep", 2, "transistor", "'doAnalyses: TRAN:  Timestep too small; time = 4.08", "Timestep too small"),
    ("crash", 2, "transistor", "ngspice ended (exit 139) before answering", "pretend the simulator crashes"),
    ("vvp", 1, "cosim", "'This VVP simulation has already run.'", "This VVP simulation"),
    ("short", 2, "transistor", "the transient ended at", None),
    ("noend", 1, "transistor", "no end time after the transient", None),
    ("garble", 1, "transistor", "fields, header has 3", None),
    ("nowave", 1, "cosim", "cannot read waveform", None),
])
def test_failed_run_ends_ngspice_and_shows_its_log(bench, fail, at, top, fragment, last):
    bench.set(fail=fail, fail_at=at)
    run = spicerun.Session("osc").start("osc run", top, 32, 27.0)
    with pytest.raises(spicerun.SimulationError) as caught:
        run.settle()
    message = str(caught.value)
    head, _, tail = message.partition(", last lines of ")
    assert head.startswith("osc_0 (osc run): ") and fragment in head
    assert tail.startswith(f"{bench.folder}/osc_0.log:\n")
    assert len(tail.splitlines()) == 1 + spicerun.LOG_LINES

    # An error line ends the reading, so the log stops at it
    final = tail.splitlines()[-1]
    assert last in final if last else re.fullmatch(r" +mocwakeclock_mark_\d+", final)
    assert run.process.poll() is not None and not bench.alive()


def test_short_transient_names_both_times(bench):
    bench.set(fail="short", fail_at=2)
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    with pytest.raises(spicerun.SimulationError, match=r"ended at 41\.\d{3} us before 4\d\.\d+ us"):
        run.settle()


def test_crash_on_the_first_command_fails(bench):
    bench.set(fail="crash")
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    with pytest.raises(spicerun.SimulationError, match=r"ngspice ended \(exit 139\) before answering"):
        run.advance(10.0)


def test_wrong_analysis_temperature_fails(bench):
    bench.set(fail="temp", fail_at=2)
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    run.settle()
    with pytest.raises(spicerun.SimulationError, match=r"analysis temperatures \[27\.0, 37\.0(, 27\.0)*\], not 27 C"):
        run.finish()


def test_rusage_without_point_counts_fails(bench):
    bench.set(fail="rusage")
    run = spicerun.Session("osc").start("osc", "transistor", 32, 27.0)
    run.settle()
    with pytest.raises(spicerun.SimulationError, match="no accepted and rejected time points in rusage"):
        run.finish()
    assert not bench.alive()


# Code steps

def test_code_step_alters_only_the_changed_bits_with_2ns_edges(bench):
    run = spicerun.Session("step").start("step", "transistor", 31, 27.0)
    run.settle()
    first = run.step_code(32)
    assert first == pytest.approx(run.now_us + 0.1, abs=1e-4)
    lines = alters(bench, "step_0")
    assert [int(re.match(r"alter @vsched(\d)", line).group(1)) for line in lines] == list(range(6))

    # Bit 0 falls and bit 5 rises at the step, each in eight 0.25 ns segments
    points = lines[0].split("[ ")[1].rstrip(" ]").split()
    assert points[:4] == ["0.000000e+00", "1", f"{first * 1e-6:.6e}", "1"]
    assert points[4:20:2] == [f"{(first * 1e3 + 0.25 * index) * 1e-9:.6e}" for index in range(1, 9)]
    assert points[5:21:2] == [f"{1 - index / 8:g}" for index in range(1, 9)]
    assert points[-2:] == ["1", "0"]
    assert lines[5].split("[ ")[1].split()[:2] == ["0.000000e+00", "0"] and lines[5].endswith(" 1 1 ]")

    # A step to 33 touches bit 0 alone, keeping its fall at the first step
    run.settle(since_us=first, code=32, discard_first=True)
    second = run.step_code(33)
    lines = alters(bench, "step_0")[6:]
    assert len(lines) == 1 and lines[0].startswith("alter @vsched0[pwl] = [ 0.000000e+00 1 ")
    values = lines[0].split("[ ")[1].rstrip(" ]").split()
    assert values[2] == f"{first * 1e-6:.6e}" and values[20] == f"{second * 1e-6:.6e}"
    assert values[19] == "0" and values[-4:] == [f"{(second * 1e3 + 2.0) * 1e-9:.6e}", "1", "1", "1"]

    # A step to the same code sends nothing
    run.step_code(33)
    assert len(alters(bench, "step_0")) == 7
    run.close()


@pytest.mark.parametrize("before, after", [(31, 32), (32, 20)])
def test_code_step_moves_the_frequency_both_ways(bench, before, after):
    run = spicerun.Session("step").start("step", "transistor", before, 27.0)
    settled = run.settle()
    assert settled["freq_khz"] == pytest.approx(pair_khz(period_us(before), 7), rel=1e-6)
    at = run.step_code(after)
    figures = run.settle(since_us=at, code=after, discard_first=True)
    assert figures["freq_khz"] == pytest.approx(1e3 / period_us(after), rel=1e-4)
    assert figures["first_period_error_pct"] == pytest.approx(100 * pipe_bench.STEP_ERROR, abs=0.005)
    assert figures["settle_spread_pct"] <= 0.02

    # Judged on the periods after the discarded one, and soon after they end
    assert run.now_us < at + 4.2 * period_us(after)
    run.close()


# Cost

def test_finished_runs_add_up_their_cost(bench, capsys):
    session = spicerun.Session("cost")
    with pytest.raises(spicerun.SimulationError, match="cost: no finished run to report"):
        session.cost_figures()
    runs = [session.start("cost", top, code, 27.0) for top, code in (("transistor", 32), ("cosim", 40))]
    for run in runs:
        run.settle()
        run.finish()
    for run in runs:
        assert run.accepted == bench.rows(run.name)
        assert run.rejected == bench.advances(run.name)
        assert run.cpu_s >= 0.02
    assert runs[0].reversals == 0 and runs[1].reversals == bench.advances("cost_1")

    figures = dict(session.cost_figures("cost_"))
    assert figures["cost_runs"] == 2
    assert figures["cost_cpu_s"] == pytest.approx(runs[0].cpu_s + runs[1].cpu_s)
    assert figures["cost_sim_us"] == pytest.approx(runs[0].now_us + runs[1].now_us)
    assert figures["cost_cpu_s_per_us"] == pytest.approx(figures["cost_cpu_s"] / figures["cost_sim_us"])
    assert figures["cost_accepted_points"] == bench.rows("cost_0") + bench.rows("cost_1")
    assert figures["cost_rejected_points"] == bench.advances("cost_0") + bench.advances("cost_1")
    assert figures["cost_event_steps"] == pipe_bench.EDGE_POINTS
    out = capsys.readouterr().out
    assert re.search(rf"cost_1: [\d.]+ us in \d+ s CPU .*, {bench.advances('cost_1')} co-simulation time reversals",
                     out)
    assert "co-simulation" not in out.split("cost_0: ", 2)[-1].splitlines()[0]


def test_cosim_run_sets_its_tolerance_first(bench):
    run = spicerun.Session("osc").start("osc", "cosim", 32, 27.0, vdda=1.4)
    lines = bench.transcript("osc_0")
    assert lines[:2] == ["set xtrtol=7", "set wr_singlescale"]
    assert "alter @esupa[gain] = 1.4" in lines
    assert "save v(xdut.cmp) v(xdut.sel)" in lines
    run.close()


def test_report_line(capsys):
    spicerun.report("trim_0", 7, -20.0, {"freq_khz": 99.123456, "settle_spread_pct": 0.0123,
                                         "settle_periods": 2, "judged_to_us": 123.45})
    assert capsys.readouterr().out == ("trim_0: code  7 at -20 C: 99.1235 kHz, settle_spread_pct 0.0123 "
                                       "over 2 periods, judged to 123.5 us\n")

# Command-bench ngspice runs, against a stand-in ngspice

import os
import sys
import textwrap
from pathlib import Path

import pytest

PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"
sys.path.insert(0, str(PYTHON_DIR))

from mocwakeclock import spicerun  # noqa: E402

# The stand-in reads the deck that spicerun writes and answers as ngspice would:
# a log, and a wrdata file of CMP and SEL whose period follows the trim code.
# FAKE_MODE picks a failure for one code (FAKE_CODE).
FAKE_NGSPICE = textwrap.dedent('''\
    #!{python}
    import os, re, sys, time
    deck = open(sys.argv[-1]).read()
    init = open(".spiceinit").read() if os.path.exists(".spiceinit") else ""
    if "set num_threads=1" not in init:
        print("Error: no .spiceinit before the run")
        sys.exit(3)

    # Count runs side by side
    running = os.environ["FAKE_RUNNING"]
    marker = os.path.join(running, str(os.getpid()))
    open(marker, "w").close()
    time.sleep(float(os.environ.get("FAKE_SLEEP", "0.2")))
    with open(os.path.join(running, "..", "peak.txt"), "a") as handle:
        handle.write(f"{{len(os.listdir(running))}}\\n")
    os.remove(marker)

    bits = dict(re.findall(r"\\b(b[0-5])=([01])", deck))
    code = sum(int(bits[f"b{{bit}}"]) << bit for bit in range(6))
    temp = float(re.search(r"option temp=(\\S+)", deck).group(1))
    stop = float(re.search(r"tran \\S+ (\\S+)u", deck).group(1)) * 1e-6
    wave = re.search(r"wrdata (\\S+)", deck).group(1)
    mode = os.environ.get("FAKE_MODE", "ok") if code == int(os.environ.get("FAKE_CODE", "-1")) else "ok"
    print(f"Doing analysis at TEMP = {{temp:f}} and TNOM = 27.000000")
    if mode == "exit":
        print("Error: pretend the deck is wrong")
        sys.exit(1)
    if mode == "nan":
        print("doAnalyses: TRAN:  Timestep too small; time = 2.1e-05, timestep = 1.25e-21")
        stop = 21e-6
    if mode == "short":
        stop = 0.5 * stop

    # Write CMP and SEL: 100 kHz at code 32, 1 % a code, drifting where asked
    period = 10e-6 / (1 + 0.01 * (code - 32)) * (1 + 0.002 * (temp - 27) / 58)
    rows = [(0.0, 0.0, 0.0)]
    start, index = 1e-6, 0
    while start < stop:
        length = period * (1 + (0.001 * index if mode == "drift" else 0.0))
        for t, level in ((start, 1.2), (start + length / 2, 0.0)):
            if t - 1e-8 > rows[-1][0] and t + 1e-8 < stop:
                rows += [(t - 1e-8, 1.2 - level, 1.2 - level), (t + 1e-8, level, level)]
        start += length
        index += 1
    rows.append((stop, rows[-1][1], rows[-1][2]))
    with open(wave, "w") as handle:
        handle.write(" time v(xdut.cmp) v(xdut.sel)\\n")
        for row in rows:
            handle.write(" ".join(f"{{value:.10e}}" for value in row) + "\\n")
    print("elapsed time since last call (seconds) = 1.5")
    ''').format(python=sys.executable)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    running = tmp_path / "running"
    running.mkdir()
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("FAKE_RUNNING", str(running))
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    for name in spicerun.OSDI:
        (kit / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    spicerun.write_spiceinit.cache_clear()
    return tmp_path


def peak(tmp_path):
    return max(int(line) for line in (tmp_path / "peak.txt").read_text().split())


def test_code_bits_in_both_orders():
    assert spicerun.code_bits(1) == {"b0": 1, "b1": 0, "b2": 0, "b3": 0, "b4": 0, "b5": 0}
    assert spicerun.code_bits(32) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0, "b4": 0, "b5": 1}
    with pytest.raises(spicerun.SimulationError, match="outside 0 to 63"):
        spicerun.code_bits(64)


def test_session_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spicerun.SimulationError, match="not run by signoff: .*SIGNOFF_DIR"):
        spicerun.Session("alone")


def test_runs_measure_settled_frequencies_in_order(signoff_env, capsys):
    session = spicerun.Session("range", stop_us=60, workers=2)
    found = session.run("range", [(31, 27.0), (32, 27.0), (33, 85.0)])
    assert [round(figures["freq_khz"], 3) for figures in found] == [99.0, 100.0, 100.798]
    assert all(figures["settle_periods"] == spicerun.SETTLED_PERIODS for figures in found)
    assert all(figures["settle_spread_pct"] < 1e-4 for figures in found)
    assert found[0]["cpu_s"] == 1.5
    out = capsys.readouterr().out
    assert "range: 3 runs of 60 us, 2 at a time" in out
    assert "range_2: code 33 at 85 C: 100.798" in out


def test_pool_never_exceeds_its_workers(signoff_env):
    session = spicerun.Session("pool", stop_us=40, workers=2)
    session.run("pool", [(32, 27.0)] * 6)
    assert peak(signoff_env) <= 2


def test_pool_never_exceeds_the_cores(signoff_env, monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 1)
    session = spicerun.Session("pool", stop_us=40, workers=8)
    assert session.workers == 1
    session.run("pool", [(32, 27.0)] * 3)
    assert peak(signoff_env) == 1


def test_spiceinit_is_written_once_before_the_runs(signoff_env):
    folder = signoff_env / "run"
    spicerun.Session("first", stop_us=40).run("first", [(32, 27.0)])
    init = folder / ".spiceinit"
    assert "set num_threads=1" in init.read_text()
    assert "psp103.osdi" in init.read_text()
    init.write_text(init.read_text() + "* kept\n")
    spicerun.Session("second", stop_us=40).run("second", [(32, 27.0), (33, 27.0)])
    assert init.read_text().endswith("* kept\n")


@pytest.mark.parametrize("mode, fragment", [
    ("exit", "ngspice exit 1 after 'Error: pretend the deck is wrong'"),
    ("nan", "(code 33 at 27 C): 'doAnalyses: TRAN:  Timestep too small"),
    ("short", "ends at 20.000 us of 40 us"),
])
def test_stopped_run_fails_once_with_its_log(signoff_env, monkeypatch, mode, fragment):
    monkeypatch.setenv("FAKE_MODE", mode)
    monkeypatch.setenv("FAKE_CODE", "33")
    session = spicerun.Session("stop", stop_us=40, workers=1)
    with pytest.raises(spicerun.SimulationError) as caught:
        session.run("stop", [(33, 27.0), (34, 27.0)])
    message = str(caught.value)
    assert "stop_0 (code 33 at 27 C)" in message and fragment in message
    assert "last lines of" in message and "Doing analysis at TEMP" in message

    # No retry, and the run queued behind the failure never starts
    decks = sorted(path.name for path in (signoff_env / "run").glob("*.sp"))
    assert decks == ["stop_0.sp"]


def test_unsettled_run_fails_with_its_figures(signoff_env, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "drift")
    monkeypatch.setenv("FAKE_CODE", "32")
    with pytest.raises(spicerun.SimulationError, match=r"period not settled, settle_spread_pct = 0\.0997 over the last 2"):
        spicerun.Session("drift", stop_us=60).run("drift", [(32, 27.0)])


@pytest.mark.parametrize("code, temp, length", [(32, 27.0, 62.7), (0, 85.0, 83.3), (63, -20.0, 51.6)])
def test_run_length_follows_the_period_estimate(code, temp, length):
    assert spicerun.run_length_us(code, temp) == pytest.approx(length, abs=0.15)


def test_wrong_analysis_temperature_fails(signoff_env, monkeypatch):
    real = spicerun.deck_text

    def wrong_temp(title, env, code, temp, stop_us, wave):
        return real(title, env, code, temp, stop_us, wave).replace("option temp=85", "option temp=27")

    monkeypatch.setattr(spicerun, "deck_text", wrong_temp)
    with pytest.raises(spicerun.SimulationError, match=r"analysis temperatures \[27\.0\], not 85 C"):
        spicerun.Session("temp", stop_us=40).run("temp", [(32, 85.0)])


def test_missing_osdi_model_fails(signoff_env):
    os.remove(signoff_env / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi")
    with pytest.raises(spicerun.SimulationError, match="missing psp103.osdi"):
        spicerun.Session("kit")

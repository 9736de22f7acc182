# Signoff folder and stand-in ngspice for the command-bench tests

import os
import signal
import sys
from pathlib import Path

from mocwakeclock import spicerun

STANDIN = Path(__file__).with_name("ngspice_pipe.py")
KNOBS = ["FAKE_PERIOD_US", "FAKE_CENTER", "FAKE_STEP", "FAKE_COSIM_PCT", "FAKE_COSIM_DUTY", "FAKE_MODE",
         "FAKE_FAIL", "FAKE_FAIL_AT", "FAKE_FAIL_DECK", "FAKE_GLITCH"]

# Law of the stand-in's settled period, as in ngspice_pipe.py
PERIOD_US = 10.0
WAKE_DELAY_US = 1.0
WAKE_ERROR = 0.03
WAKE_RATIO = 0.5
STEP_ERROR = 0.003
EDGE_POINTS = 4


def period_us(code, temp=27.0, vdda=1.5, center=32.0, step=0.01, base=PERIOD_US, cosim_pct=0.0):
    period = base / (1.0 + step * (code - center))
    return period * (1.0 + 0.001 * (temp - 27.0)) * (1.0 + 0.1 * (vdda - 1.5)) * (1.0 + cosim_pct / 100.0)


def wake_edges_us(period, count, tpd_us=0.2):
    """Rising edges of the stand-in's clock after the wake-up, all at one code.

    PD falls from tpd_us in 2 ns, so the release is read 1 ns after it."""
    edges = [tpd_us + WAKE_DELAY_US]
    for index in range(count - 1):
        edges.append(edges[-1] + period * (1.0 + WAKE_ERROR * WAKE_RATIO ** index))
    return edges


def pair_khz(period, first):
    """Frequency of the stand-in's periods first and first + 1 after the wake-up, at one code."""
    lengths = [period * (1.0 + WAKE_ERROR * WAKE_RATIO ** index) for index in (first, first + 1)]
    return 2e3 / sum(lengths)


class Bench:
    def __init__(self, root, monkeypatch):
        self.root = root
        self.folder = root / "run"
        self.pids = root / "pids"
        self.monkeypatch = monkeypatch

    def set(self, **knobs):
        for name, value in knobs.items():
            self.monkeypatch.setenv(f"FAKE_{name.upper()}", str(value))

    def transcript(self, name):
        return (self.folder / f"{name}.stdin").read_text().splitlines()

    def advances(self, name):
        return sum(1 for line in self.transcript(name) if line == "resume" or line.startswith("tran "))

    def rows(self, name):
        return len((self.folder / f"{name}.txt").read_text().splitlines()) - 1

    def alive(self):
        found = []
        for entry in self.pids.iterdir():
            try:
                os.kill(int(entry.name), 0)
                with open(f"/proc/{entry.name}/cmdline", "rb") as handle:
                    if str(self.root).encode() in handle.read():
                        found.append(int(entry.name))
            except (OSError, ValueError):
                pass
        return found

    def end_leftovers(self):
        for pid in self.alive():
            os.kill(pid, signal.SIGKILL)


def install(root, monkeypatch):
    """Signoff's environment around a run folder, with the stand-in first on PATH."""
    folder = root / "run"
    folder.mkdir()
    bin_dir = root / "bin"
    bin_dir.mkdir()
    (root / "pids").mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + STANDIN.read_text())
    fake.chmod(0o755)

    # Write the netlist and the kit's models
    (root / "header.spice").write_text("* stand-in header\n")
    (root / "netlist.spice").write_text("* The cells of bench trim\n* mobcore, extracted by Magic\n* opamp\n")
    kit = root / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    for name in spicerun.OSDI:
        (kit / name).write_text("")
    image = root / "sequencer_cosim.vvp"
    image.write_text("")

    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    for name, value in [("HEADER", root / "header.spice"), ("NETLIST", root / "netlist.spice"),
                        ("DIR", folder), ("PROCESS", "tt"), ("CORNER", "tt"), ("TEMP", "27"),
                        ("VDD", "1.5"), ("VDDD", "1.2")]:
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(root / "pdk"))
    monkeypatch.setenv("FAKE_PIDS", str(root / "pids"))
    for name in KNOBS:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(spicerun, "COSIM_IMAGE", str(image))
    spicerun.write_spiceinit.cache_clear()
    return Bench(root, monkeypatch)


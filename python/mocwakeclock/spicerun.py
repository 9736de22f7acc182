# Whole-circuit ngspice runs for command benches

import functools
import os
import re
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

from . import measure

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CLOCK = "xdut.cmp"
CHOP = "xdut.sel"

# Each run lasts the loop's settling time plus the judged periods and a little
# more, with the period estimated from the code and temperature. The settled
# proof at its end decides whether that was long enough, and a run that cannot
# show it fails.
SETTLE_US = 32.0
NOMINAL_PERIOD_US = 9.6
STEP_PER_CODE = 0.0069
STEP_LIMIT = "20n"
SETTLED_PERIODS = 2


def run_length_us(code, temp, periods=SETTLED_PERIODS):
    period = NOMINAL_PERIOD_US * ((temp + 273.15) / 300.15) ** 1.5 / (1.0 + STEP_PER_CODE * (code - 32))
    return round(SETTLE_US + (periods + 1.2) * period, 1)

# Start the circuit as benches/osc.sp does: PD held high while the supplies ramp
START = "pd0=1 tpd=200n"

# Runs side by side in one bench, because the sign-off runs several benches at once
WORKERS = 2
LOG_LINES = 12

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
CPU_TIME = re.compile(r"(?:Total CPU time|elapsed time since last call) \(seconds\) = ([0-9.]+)")
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class SimulationError(Exception):
    pass


class Stopped(SimulationError):
    pass


def code_bits(code):
    if not 0 <= code <= 63:
        raise SimulationError(f"trim code {code} is outside 0 to 63")
    return {f"b{bit}": (code >> bit) & 1 for bit in range(6)}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {' '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


@functools.lru_cache(maxsize=None)
def write_spiceinit(folder):
    """Write the run folder's .spiceinit once a process, before any ngspice starts."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset, so the kit's OSDI models cannot be loaded")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    missing = [name for name in OSDI if not os.path.isfile(os.path.join(osdi, name))]
    if missing:
        raise SimulationError(f"{osdi}: missing {' '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return True


def log_tail(path, count=LOG_LINES):
    try:
        with open(path, errors="replace") as handle:
            lines = [line.rstrip() for line in handle if line.strip()]
    except OSError as error:
        return f"    (no log: {error.strerror})"
    return "\n".join(f"    {line}" for line in lines[-count:])


def deck_text(title, env, code, temp, stop_us, wave):
    bits = " ".join(f"{key}={value}" for key, value in code_bits(code).items())
    lines = [
        f"mocwakeclock {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/wakeclock.spice",
        f".include {ROOT}/cells/mocwakeclock.spice",
        f".param {START} {bits}",
        f".include {ROOT}/benches/include/harness.sp",
        ".control",
        f"save v({CLOCK}) v({CHOP})",
        f"option temp={temp:g}",
        "rusage cputime",
        f"tran 5n {stop_us:g}u 0 {STEP_LIMIT} uic",
        "rusage cputime",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v({CLOCK}) v({CHOP})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Session:
    """One bench's ngspice runs, each of one code at one temperature."""

    def __init__(self, name, stop_us=None, workers=WORKERS, periods=SETTLED_PERIODS):
        self.name = name
        self.stop_us = stop_us
        self.periods = periods
        self.workers = max(1, min(workers, os.cpu_count() or 1))
        self.env = environment()
        self.stopping = threading.Event()
        self.lock = threading.Lock()
        self.processes = {}
        self.count = 0
        write_spiceinit(self.env["SIGNOFF_DIR"])

    def run(self, label, points):
        """Figures of each (code, temp) point, in order; SimulationError on the first failure."""
        names = []
        with self.lock:
            for _ in points:
                names.append(f"{self.name}_{self.count}")
                self.count += 1
        lengths = sorted({self.length_us(code, temp) for code, temp in points})
        span = f"{lengths[0]:g}" if len(lengths) == 1 else f"{lengths[0]:g} to {lengths[-1]:g}"
        print(f"{label}: {len(points)} runs of {span} us, {self.workers} at a time", flush=True)

        # Start runs, and stop the others at the first failure
        with ThreadPoolExecutor(self.workers) as pool:
            jobs = [pool.submit(self.simulate, name, code, temp)
                    for name, (code, temp) in zip(names, points)]
            done, _ = wait(jobs, return_when=FIRST_EXCEPTION)
            if any(job.exception() for job in done):
                self.stop()
                for job in jobs:
                    job.cancel()

        # Report the first failure in start order that was not a stopped run
        failures = [job.exception() for job in jobs if not job.cancelled() and job.exception()]
        if failures:
            real = [error for error in failures if not isinstance(error, Stopped)]
            raise (real or failures)[0]
        return [job.result() for job in jobs]

    def length_us(self, code, temp):
        return self.stop_us or run_length_us(code, temp, self.periods)

    def stop(self):
        self.stopping.set()
        with self.lock:
            running = list(self.processes.values())
        for process in running:
            if process.poll() is None:
                process.terminate()

    def simulate(self, name, code, temp):
        if self.stopping.is_set():
            raise Stopped(f"{name}: not started, another run failed")
        try:
            return self.simulate_once(name, code, temp)
        except SimulationError:
            self.stop()
            raise

    def simulate_once(self, name, code, temp):
        folder = self.env["SIGNOFF_DIR"]
        what = f"{name} (code {code} at {temp:g} C)"

        # Write the deck
        wave = f"{name}.txt"
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            stop_us = self.length_us(code, temp)
            handle.write(deck_text(name, self.env, code, temp, stop_us, wave))
        path = os.path.join(folder, wave)
        if os.path.exists(path):
            os.remove(path)

        # Run ngspice
        log = os.path.join(folder, f"{name}.log")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            with self.lock:
                self.processes[name] = process
            status = process.wait()
            with self.lock:
                del self.processes[name]
        if self.stopping.is_set() and status != 0:
            raise Stopped(f"{what}: stopped, another run failed")

        # Check the run
        with open(log, errors="replace") as handle:
            text = handle.read()
        fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
        if status != 0 or fatal:
            reasons = ([f"ngspice exit {status}"] if status != 0 else []) + [repr(line) for line in fatal[:1]]
            raise SimulationError(f"{what}: {' after '.join(reasons)}, last lines of {log}:\n{log_tail(log)}")
        temps = [float(value) for value in ANALYSIS_TEMP.findall(text)]
        if not temps or any(abs(value - temp) > 1e-6 for value in temps):
            raise SimulationError(f"{what}: {log} shows analysis temperatures {temps}, not {temp:g} C")
        try:
            record = measure.read_wave(path)
        except measure.MeasureError as error:
            raise SimulationError(f"{what}: {error}, last lines of {log}:\n{log_tail(log)}") from None
        end_us = 1e6 * record.time[-1]
        if end_us < 0.999 * stop_us:
            raise SimulationError(f"{what}: {path} ends at {end_us:.3f} us of {stop_us:g} us, "
                                  f"last lines of {log}:\n{log_tail(log)}")

        # Measure settled periods
        try:
            figures = dict(measure.measure_osc(record, CLOCK, CHOP, periods=self.periods))
        except measure.MeasureError as error:
            raise SimulationError(f"{what}: {error}") from None

        # Report the run
        cpu = CPU_TIME.findall(text)
        figures["cpu_s"] = float(cpu[-1]) if cpu else float("nan")
        print(f"{name}: code {code:2d} at {temp:g} C: {figures['freq_khz']:.4f} kHz, "
              f"settle_spread_pct {figures['settle_spread_pct']:.3g} over {figures['settle_periods']:.0f} "
              f"periods, {figures['cpu_s']:.0f} s CPU", flush=True)
        return figures

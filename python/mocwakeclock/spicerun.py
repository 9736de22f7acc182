# Whole-circuit ngspice runs for command benches

import functools
import os
import re
import shutil
import subprocess
import threading

import numpy as np

from . import measure

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CLOCK = "xdut.cmp"
CHOP = "xdut.sel"
COSIM_IMAGE = os.path.join("build", "rtl", "sequencer_cosim.vvp")

# Runs stop at whatever time their periods are shown settled. The first
# check comes after the wake-up and a few periods, and every later check one
# period on; a run that has not settled by its cap fails.
NOMINAL_PERIOD_US = 9.6
STEP_PER_CODE = 0.0069
# Step limit and charge tolerance of the truncation error, by top. The
# transistor sequencer keeps the 20 ns limit and the harness's 1e-16 C of its
# landed runs: at 40 ns its osc run at tt stopped at 7.63 us with a time step
# too small at VR, and at the default charge tolerance its logic cells switch
# inside a long step and the kit's PSP models return NaN (whole-circuit-nan.rst).
# In co-simulation no logic cell switches inside the comparator's decision,
# and the default 1e-14 C takes about two thirds of the steps of an event out.
# At 40 ns with it, 7 of the 13 ftemp benches of a sign-off (corners and
# samples) each had a run stop with NaN where the reference's preset ends,
# 1.6 to 2.6 us after PD falls, so the limit is 20 ns there too. The
# row cosim_frequency holds the co-simulated run to the transistor one within
# 0.05 % (whole-circuit-step-bursts.rst).
STEP_LIMIT = {"transistor": "20n", "cosim": "20n"}
CHARGE_TOLERANCE = {"transistor": "1e-16", "cosim": "1e-14"}
SETTLED_PERIODS = 2
WAKE_US = 12.0
FIRST_CHECK_PERIODS = 3
CAP_US = 400.0
CHECK_MARGIN = 0.03
CODE_EDGE_NS = 2.0

# Delays of the co-simulated sequencer's outputs, from the gate netlist.
# GATE: its own delay from a sensed input edge to its output cell, averaged over
# SEL_S to DIS_AN, DIS_BN and PRE_B (seqcells, schematic gate netlist). SELECT:
# CMP to SEL through the edge counters in osc with the transistor sequencer,
# less the 0.2 to 0.6 ns that the load inverter, the bridges and the output
# buffer add in the co-simulated osc run (tt, slow and fast, schematic).
GATE_DELAY_NS = {"tt": 0.11, "ss": 0.18, "ff": 0.076}
SELECT_DELAY_NS = {"tt": 0.71, "ss": 1.39, "ff": 0.38}

TOPS = {"transistor": "mocwakeclock", "cosim": "mocwakeclock_cosim"}

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"already run|can ?not be reused|mismatched xspice/co-simulator", re.IGNORECASE)
# The co-simulator cannot step back. When ngspice shortens a step to take an
# output that the sequencer made, the Icarus shim reports the few picoseconds
# it stays ahead, which costs nothing but a warning.
REVERSAL = re.compile(r"time reversal .* in Icarus Shim VPI", re.IGNORECASE)
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
COUNTS = re.compile(r"^\s*(Accepted|Rejected) timepoints\s*=\s*(\d+)")
LOG_LINES = 12


class SimulationError(Exception):
    pass


def period_us(code, temp):
    return NOMINAL_PERIOD_US * ((temp + 273.15) / 300.15) ** 1.5 / (1.0 + STEP_PER_CODE * (code - 32))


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


def sequencer_delays_ns():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in GATE_DELAY_NS:
        raise SimulationError(f"no sequencer delay for process {process or '(unset)'}; "
                              f"known: {' '.join(GATE_DELAY_NS)}")
    return GATE_DELAY_NS[process], SELECT_DELAY_NS[process]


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
            lines = [line.rstrip()[:300] for line in handle if line.strip()]
    except OSError as error:
        return f"    (no log: {error.strerror})"
    return "\n".join(f"    {line}" for line in lines[-count:])


def pwl_points(schedule, bit):
    """PWL points of one SCHED input for a code schedule [(time_us, code), ...], 2 ns edges."""
    level = code_bits(schedule[0][1])[f"b{bit}"]
    points = [(0.0, level)]
    for at_us, code in schedule[1:]:
        after = code_bits(code)[f"b{bit}"]
        if after == level:
            continue
        for segment in range(9):
            points.append((1e3 * at_us + segment * CODE_EDGE_NS / 8, level + (after - level) * segment / 8))
        level = after
    return points


def pwl_text(points):
    return " ".join(f"{time_ns:.4f}n {level:g}" for time_ns, level in points)


def place_image(image, folder):
    """Copy the co-simulation image into the run folder; the deck's name for it.

    ngspice lowercases the strings of a .model line, so an absolute path with
    capitals never reaches Icarus. The copy has a lowercase name in the folder
    where ngspice runs."""
    name = os.path.basename(image).lower()
    staged = os.path.join(folder, f".{name}.{threading.get_ident()}")
    shutil.copyfile(image, staged)
    os.replace(staged, os.path.join(folder, name))
    return f"./{name}"


def deck_text(title, env, top, code, tpd="200n", folder=None):
    if top not in TOPS:
        raise SimulationError(f"unknown top {top!r}")
    lines = [
        f"mocwakeclock {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/wakeclock.spice",
    ]
    if top == "cosim":
        image = os.path.join(ROOT, COSIM_IMAGE)
        if not os.path.isfile(image):
            raise SimulationError(f"{image} is missing; make netlist builds it")
        gate, select = sequencer_delays_ns()
        image = place_image(image, folder or os.getcwd())
        lines += [
            f".include {ROOT}/benches/cosim/mocwakeclock_cosim.spice",
            f".include {ROOT}/benches/cosim/bridges.sp",
            f'.model seq_logic d_cosim simulation="ivlng" sim_args=["{image}" '
            f'"+gate_ns={gate:g}" "+select_ns={select:g}"] delay=1p',
        ]
    else:
        lines.append(f".include {ROOT}/cells/mocwakeclock.spice")

    # Code on the SCHED inputs, so that a run can step it
    lines += [
        f".param pd0=1 tpd={tpd} b5=0 b4=0 b3=0 b2=0 b1=0 b0=0",
        f".include {ROOT}/benches/include/harness.sp",
        f".options chgtol={CHARGE_TOLERANCE[top]}",
        f"XDUT VDDA VDDD 0 VR VR1 VR2 PD T5 T4 T3 T2 T1 T0 CLK READY {TOPS[top]}",
    ]
    lines += [f"VSCHED{bit} SCHED{bit} 0 pwl({pwl_text(pwl_points([(0.0, code)], bit))} 1 {code_bits(code)[f'b{bit}']})"
              for bit in range(5, -1, -1)]
    return "\n".join(lines + [".end"]) + "\n"


class Session:
    """The runs of one bench, one ngspice process at a time, with their cost."""

    def __init__(self, name):
        self.name = name
        self.env = environment()
        self.folder = self.env["SIGNOFF_DIR"]
        self.count = 0
        self.runs = []
        self.lock = threading.Lock()
        write_spiceinit(self.folder)

    def start(self, label, top, code, temp, signals=(CLOCK, CHOP), vdda=None, tpd="200n"):
        with self.lock:
            name = f"{self.name}_{self.count}"
            self.count += 1
        run = Run(self, name, label, top, code, temp, signals, vdda, tpd)
        with self.lock:
            self.runs.append(run)
        return run

    def cost_figures(self, prefix=""):
        runs = [run for run in self.runs if run.cpu_s is not None]
        if not runs:
            raise SimulationError(f"{self.name}: no finished run to report")
        cpu = sum(run.cpu_s for run in runs)
        span = sum(run.now_us for run in runs)
        return [
            (f"{prefix}runs", len(runs)),
            (f"{prefix}cpu_s", cpu),
            (f"{prefix}sim_us", span),
            (f"{prefix}cpu_s_per_us", cpu / span),
            (f"{prefix}accepted_points", sum(run.accepted for run in runs)),
            (f"{prefix}rejected_points", sum(run.rejected for run in runs)),
            (f"{prefix}event_steps", max(run.event_steps for run in runs)),
        ]


class Run:
    """One ngspice process in pipe mode, advanced in stretches until its periods settle."""

    def __init__(self, session, name, label, top, code, temp, signals, vdda, tpd):
        self.session = session
        self.name = name
        self.label = label
        self.top = top
        self.temp = temp
        self.signals = list(dict.fromkeys([CLOCK, CHOP, *signals]))
        self.schedule = [(0.0, code)]
        self.now_us = 0.0
        self.started = False
        self.marks = 0
        self.reversals = 0
        self.cpu_s = None
        self.accepted = self.rejected = self.event_steps = 0
        folder = session.folder
        self.deck = os.path.join(folder, f"{name}.sp")
        self.log = os.path.join(folder, f"{name}.log")
        self.wave_path = os.path.join(folder, f"{name}.txt")
        with open(self.deck, "w") as handle:
            handle.write(deck_text(f"{name} {label}", session.env, top, code, tpd, folder))
        print(f"{name}: {label}, code {code} at {temp:g} C"
              + (f", VDDA {vdda:g} V" if vdda else ""), flush=True)

        # Start ngspice and set the run up
        self.log_handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace", bufsize=1)
        setup = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"option temp={temp:g}",
                 "save " + " ".join(f"v({signal})" for signal in self.signals)]
        if top == "cosim":
            setup.insert(0, "set xtrtol=7")
        if vdda:
            setup.append(f"alter @esupa[gain] = {vdda:g}")
        self.command(*setup)

    def what(self):
        return f"{self.name} ({self.label})"

    def fail(self, reason):
        self.close()
        raise SimulationError(f"{self.what()}: {reason}, last lines of {self.log}:\n{log_tail(self.log)}")

    def command(self, *lines):
        """Send control lines and read ngspice's answer up to a mark; fail on any error line."""
        self.marks += 1
        mark = f"mocwakeclock_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.fail("ngspice is no longer reading its commands")
        answer = []
        for line in self.process.stdout:
            self.log_handle.write(line)
            text = line.strip()
            if text == mark:
                self.log_handle.flush()
                return answer
            if REVERSAL.search(text):
                self.reversals += 1
                continue
            if FATAL.search(text):
                self.log_handle.flush()
                self.fail(repr(text[:200]))
            answer.append(text)
        self.log_handle.flush()
        self.fail(f"ngspice ended (exit {self.process.wait()}) before answering")

    def advance(self, until_us):
        """Run the transient on to until_us."""
        until_us = round(until_us, 3)
        if until_us > CAP_US:
            self.fail(f"would pass the cap of {CAP_US:g} us")
        lines = ["delete all", f"stop when time > {until_us:g}u"]
        lines.append("resume" if self.started else f"tran 5n {CAP_US:g}u 0 {STEP_LIMIT[self.top]} uic")
        self.started = True
        end_us = 1e6 * self.value("mocwakeclock_end", "time[length(time)-1]", "no end time after the transient",
                                  *lines)
        if end_us < until_us - 1e-3:
            self.fail(f"the transient ended at {end_us:.3f} us before {until_us:g} us")
        self.now_us = end_us

    def value(self, name, expression, failure, *before):
        """Send the lines before, then the value of an ngspice expression as a float; fail with failure."""
        answer = self.command(*before, f"let {name} = {expression}", f"echo {name} = $&{name}")
        values = [line.split("=", 1)[1] for line in answer if line.startswith(f"{name} =")]
        try:
            return float(values[-1])
        except (IndexError, ValueError):
            self.fail(failure)

    def wave(self):
        self.command(f"wrdata {os.path.basename(self.wave_path)} "
                     + " ".join(f"v({signal})" for signal in self.signals))
        try:
            return measure.read_wave(self.wave_path)
        except measure.MeasureError as error:
            self.fail(str(error))

    def step_code(self, code, delay_us=0.1):
        """Step the trim code shortly after the present time; the time of the step in us."""
        at_us = round(self.now_us + delay_us, 4)
        self.schedule.append((at_us, code))
        bits = [bit for bit in range(6)
                if code_bits(code)[f"b{bit}"] != code_bits(self.schedule[-2][1])[f"b{bit}"]]
        lines = []
        for bit in bits:
            points = pwl_points(self.schedule, bit)
            values = " ".join(f"{1e-9 * time_ns:.6e} {level:g}" for time_ns, level in points)
            lines.append(f"alter @vsched{bit}[pwl] = [ {values} 1 {points[-1][1]:g} ]")
        if lines:
            self.command(*lines)
        return at_us

    def settle(self, since_us=0.0, code=None, discard_first=False, first_check_us=None):
        """Advance one period at a time until the last full periods after since_us are settled.

        Returns the figures of measure.measure_osc on the part after since_us,
        with the first full period left out when discard_first is set, and the
        first period's error against the settled one."""
        code = self.schedule[-1][1] if code is None else code
        estimate = period_us(code, self.temp)
        first = first_check_us or since_us + (WAKE_US if since_us == 0 else 0) + FIRST_CHECK_PERIODS * estimate
        return self.until(lambda record: self.judge(record, since_us, discard_first), first, estimate)

    def until(self, judge, first_check_us, estimate_us):
        """Advance until judge(record) answers without a MeasureError, checking once a period."""
        check = first_check_us
        last = None
        while True:
            if check > CAP_US:
                self.fail(f"periods not shown settled by the cap of {CAP_US:g} us: {last}")
            self.advance(check)
            record = self.wave()
            try:
                figures = judge(record)
            except measure.MeasureError as error:
                last = error
                check = self.next_check(record, estimate_us)
                continue
            self.count_event_steps(record)
            return figures

    def count_event_steps(self, record):
        """Time points around the last judged clock edges, the busiest one kept for the run."""
        rising, falling = measure.clock_edges(record, CLOCK)
        edges = np.sort(np.concatenate([rising, falling]))[-2 * SETTLED_PERIODS - 1:]
        self.event_steps = max(self.event_steps, measure.event_steps(record, edges))

    def next_check(self, record, estimate_us):
        """Just after the next rising clock edge, where a new full period ends."""
        try:
            rising, _ = measure.clock_edges(record, CLOCK)
        except measure.MeasureError:
            rising = []
        if len(rising) >= 2:
            period = 1e6 * float(rising[-1] - rising[-2])
            if 0.5 * estimate_us < period < 2.0 * estimate_us:
                estimate_us = period
        if len(rising):
            check = 1e6 * float(rising[-1]) + (1.0 + CHECK_MARGIN) * estimate_us
            if check > self.now_us + CHECK_MARGIN * estimate_us:
                return check
        return self.now_us + estimate_us

    def judge(self, record, since_us, discard_first):
        rising, falling = measure.clock_edges(record, CLOCK)
        after = rising[rising > 1e-6 * since_us]
        first = None
        start_s = 1e-6 * since_us
        if discard_first:
            if after.size < 2:
                raise measure.MeasureError(f"{record.path}: no full period after the step at {since_us:g} us")
            fall = falling[(falling > after[0]) & (falling < after[1])]
            if fall.size != 1:
                raise measure.MeasureError(f"{record.path}: {fall.size} falling edges in the first period "
                                           f"after the step at {since_us:g} us")
            first = after[1] - after[0]
            start_s = 0.5 * (fall[0] + after[1])
        inside = record.time >= start_s
        part = measure.Wave(f"{record.path} after {1e6 * start_s:.3f} us", record.names, record.data[inside])
        figures = dict(measure.measure_osc(part, CLOCK, CHOP, periods=SETTLED_PERIODS))
        figures["first_period_error_pct"] = (
            float("nan") if first is None else 100.0 * abs(1e6 * first / figures["period_us"] - 1.0))
        figures["judged_to_us"] = self.now_us
        return figures

    def finish(self):
        """End ngspice, check its log and take the run's cost."""
        answer = self.command("rusage all")
        counts = dict(COUNTS.match(line).groups() for line in answer if COUNTS.match(line))
        if set(counts) != {"Accepted", "Rejected"}:
            self.fail("no accepted and rejected time points in rusage")
        self.accepted, self.rejected = int(counts["Accepted"]), int(counts["Rejected"])
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        for line in self.process.stdout:
            self.log_handle.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log_handle.close()
        self.cpu_s = usage.ru_utime + usage.ru_stime
        if self.process.returncode != 0:
            raise SimulationError(f"{self.what()}: ngspice exit {self.process.returncode}, "
                                  f"last lines of {self.log}:\n{log_tail(self.log)}")

        # Check the analysis temperature
        with open(self.log, errors="replace") as handle:
            temps = [float(value) for value in ANALYSIS_TEMP.findall(handle.read())]
        if not temps or any(abs(value - self.temp) > 1e-6 for value in temps):
            raise SimulationError(f"{self.what()}: {self.log} shows analysis temperatures {temps}, "
                                  f"not {self.temp:g} C")
        print(f"{self.name}: {self.now_us:.1f} us in {self.cpu_s:.0f} s CPU "
              f"({self.cpu_s / self.now_us:.2f} s/us), {self.accepted} accepted and {self.rejected} rejected "
              f"time points, busiest judged event {self.event_steps} steps"
              + (f", {self.reversals} co-simulation time reversals" if self.top == "cosim" else ""), flush=True)

    def close(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log_handle.closed:
            self.log_handle.close()


def report(name, code, temp, figures):
    print(f"{name}: code {code:2d} at {temp:g} C: {figures['freq_khz']:.4f} kHz, "
          f"settle_spread_pct {figures['settle_spread_pct']:.3g} over {figures['settle_periods']:.0f} "
          f"periods, judged to {figures['judged_to_us']:.1f} us", flush=True)

# Stand-in for ngspice in pipe mode

import bisect
import math
import os
import re
import sys
import time

NS = 1e-9
HIGH = 1.2
WAKE_DELAY = 1e-6
WAKE_ERROR = 0.03
WAKE_RATIO = 0.5
STEP_ERROR = 0.003
DRIFT = 0.0005
GRID = 0.5e-6
GATE = 0.85
GATE_PEAK = 0.04
GATE_TAU = 4e-6
KICK = 0.002
KICK_TAU = 1e-6
RAMP_TOP = 1.35
RAMP_LOW = 1.13
CAP_VTH = 0.64
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# The transient, its signals and its failures are set by FAKE_* variables.
# FAKE_FAIL picks one failure, at the FAKE_FAIL_AT-th advance or write of the
# run whose deck is FAKE_FAIL_DECK (every run when that is unset).
PERIOD = float(os.environ.get("FAKE_PERIOD_US", "10")) * 1e-6
CENTER = float(os.environ.get("FAKE_CENTER", "32"))
STEP = float(os.environ.get("FAKE_STEP", "0.01"))
COSIM_PCT = float(os.environ.get("FAKE_COSIM_PCT", "0"))
COSIM_DUTY = float(os.environ.get("FAKE_COSIM_DUTY", "0"))
MODE = os.environ.get("FAKE_MODE", "")
FAIL_AT = int(os.environ.get("FAKE_FAIL_AT", "1"))
GLITCH = int(os.environ.get("FAKE_GLITCH", "-1"))
GLITCH_ERROR = 0.0005


def say(text=""):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def number(text):
    text = text.strip().lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


class Pwl:
    """A signal given as (time, level) breakpoints, flat outside them."""

    def __init__(self, points):
        self.times = [at for at, _ in points]
        self.values = [value for _, value in points]

    def __call__(self, at):
        index = bisect.bisect_right(self.times, at)
        if index == 0:
            return self.values[0]
        if index == len(self.times):
            return self.values[-1]
        t0, t1 = self.times[index - 1], self.times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return v0 + (v1 - v0) * (at - t0) / (t1 - t0)


class Transient:
    def __init__(self, deck_path):
        with open(deck_path) as handle:
            self.deck = handle.read()
        self.name = os.path.splitext(os.path.basename(deck_path))[0]
        fail_deck = os.environ.get("FAKE_FAIL_DECK")
        self.fail = os.environ.get("FAKE_FAIL", "") if fail_deck in (None, "", self.name) else ""
        self.cosim = "mocwakeclock_cosim" in self.deck.split("XDUT", 1)[-1].splitlines()[0]
        self.tpd = number(re.search(r"^\.param pd0=1 tpd=(\S+)", self.deck, re.MULTILINE).group(1))
        self.start = self.tpd + WAKE_DELAY

        # Read the code from the SCHED sources
        self.pwls = {}
        for bit, body in re.findall(r"^VSCHED([0-5]) SCHED[0-5] 0 pwl\(([^)]*)\)", self.deck, re.MULTILINE):
            values = body.split()
            self.pwls[int(bit)] = [(0.0, Pwl([(number(values[index]), float(values[index + 1]))
                                              for index in range(0, len(values), 2)]))]
        if sorted(self.pwls) != list(range(6)):
            raise SystemExit(f"{self.name}: deck lacks the six VSCHED sources")

        self.flags = set()
        self.temp = 27.0
        self.vdda = 1.5
        self.saved = None
        self.variables = {}
        self.now = 0.0
        self.stop = None
        self.cap = None
        self.advances = 0
        self.writes = 0
        self.periods = []
        self.transcript = open(f"{self.name}.stdin", "a")

    # Code and periods

    def level(self, bit, at):
        return [pwl for since, pwl in self.pwls[bit] if since <= at][-1](at)

    def code_at(self, at):
        return sum(1 << bit for bit in range(6) if self.level(bit, at) > 0.5)

    def base_period(self, code):
        period = PERIOD / (1.0 + STEP * (code - CENTER))
        period *= (1.0 + 0.001 * (self.temp - 27.0)) * (1.0 + 0.1 * (self.vdda - 1.5))
        return period * (1.0 + COSIM_PCT / 100.0) if self.cosim else period

    def extend(self, until):
        duty = 0.5 + (COSIM_DUTY / 100.0 if self.cosim else 0.0)
        while not self.periods or self.periods[-1][2] <= until:
            begin = self.periods[-1][2] if self.periods else self.start
            code = self.code_at(begin)
            index = len(self.periods)
            error = WAKE_ERROR * WAKE_RATIO ** index
            if MODE == "drift":
                error += DRIFT * (-1) ** index
            if index == GLITCH:
                error += GLITCH_ERROR
            if self.periods and code != self.periods[-1][3]:
                error += STEP_ERROR
            length = self.base_period(code) * (1.0 + error)
            self.periods.append((begin, begin + duty * length, begin + length, code))

    # Signals

    def edges(self):
        found = []
        for begin, fall, _, _ in self.periods:
            found += [(begin, 1), (fall, 0)]
        return found

    def clock_breaks(self, invert=False):
        low, high = (HIGH, 0.0) if invert else (0.0, HIGH)
        breaks = [(0.0, low)]
        for at, rise in self.edges():
            before, after = (low, high) if rise else (high, low)
            breaks += [(at - NS, before), (at + NS, after)]
        return breaks

    def latches(self):
        return [begin for (begin, _, _, code), (_, _, _, last) in zip(self.periods[1:], self.periods)
                if code != last]

    def gate(self, at, latches):
        if at < self.tpd:
            return 0.0
        value = GATE * (1.0 + GATE_PEAK * math.exp(-(at - self.tpd) / GATE_TAU))
        return value + sum(KICK * math.exp(-(at - latch) / KICK_TAU) for latch in latches if at >= latch)

    def column(self, name, times):
        name = name.lower()
        if name in ("xdut.cmp", "clk"):
            breaks = self.clock_breaks()
        elif name == "xdut.sel":
            breaks = self.clock_breaks(invert=MODE == "swap")
        elif name == "pd":
            breaks = [(0.0, HIGH), (self.tpd, HIGH), (self.tpd + 2 * NS, 0.0)]
        elif name == "ready":
            ready = self.periods[1][0] if len(self.periods) > 1 else 1.0
            breaks = [(0.0, 0.0), (ready - NS, 0.0), (ready + NS, HIGH)]
        elif name == "xdut.xana.vg":
            latches = self.latches()
            return [self.gate(at, latches) for at in times]
        elif name in ("xdut.xana.va", "xdut.xana.vb"):
            return [self.ramp(at, name.endswith("vb")) for at in times]
        elif re.fullmatch(r"t[0-5]", name):
            return [HIGH * self.level(int(name[1]), at) for at in times]
        else:
            return [0.0 for _ in times]
        signal = Pwl(breaks)
        return [signal(at) for at in times]

    def ramp(self, at, second):
        """Capacitor A falls from RAMP_TOP to RAMP_LOW in the first half of each period, B in the second."""
        for begin, fall, end, _ in self.periods:
            start, stop = (fall, end) if second else (begin, fall)
            if start <= at < stop:
                return RAMP_TOP - (RAMP_TOP - RAMP_LOW) * (at - start) / (stop - start)
        return RAMP_TOP

    def row_times(self):
        edges = [at for at, _ in self.edges()]
        times = {0.0, self.now, self.tpd, self.tpd + 2 * NS}
        for at in edges:
            times.update(at + offset * NS for offset in (-2, -1, 1, 2))
        for bit in range(6):
            times.update(at for _, pwl in self.pwls[bit] for at in pwl.times if at < 1.0)

        # Keep the background grid clear of the clock edges
        for index in range(int(self.now / GRID) + 1):
            at = index * GRID
            near = bisect.bisect_left(edges, at)
            if all(abs(at - edge) > 0.25e-6 for edge in edges[max(near - 1, 0):near + 1]):
                times.add(at)
        return sorted({round(at, 13) for at in times if 0.0 <= at <= self.now})

    # Commands

    def advance(self, cap=None):
        self.advances += 1
        failing = self.advances == FAIL_AT
        if cap is not None and self.started():
            say("Error: tran is running already")
            return
        if cap is None and not self.started():
            say("Error: no simulation to resume")
            return
        if cap is not None:
            self.cap = cap
        temp = self.temp + (10.0 if failing and self.fail == "temp" else 0.0)
        say(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
        say()
        if failing and self.fail == "vvp":
            say("This VVP simulation has already run.")
        if failing and self.fail == "error":
            say("Error: pretend the transient cannot go on")
        if failing and self.fail == "timestep":
            say(f"doAnalyses: TRAN:  Timestep too small; time = {self.now:g}, timestep = 1.25e-21: "
                f"trouble with node \"xdut.cmp\"")
            say("tran simulation(s) aborted")
        if failing and self.fail == "crash":
            say("pretend the simulator crashes here")
            os._exit(139)
        if self.cosim:
            say("Warning: time reversal of 2 ps in Icarus Shim VPI")
        target = self.cap if self.stop is None else min(self.cap, max(self.stop, self.now) + NS)
        if failing and self.fail == "short":
            target = self.now + 0.5 * (target - self.now)
        self.now = target
        self.extend(self.now)
        if self.stop is not None and self.now < self.cap:
            say(f"{self.advances + 2} : condition met: stop  when time > {self.stop:g}")
            say("doAnalyses: pause requested")
            say()
            say("tran simulation interrupted")

    def started(self):
        return self.cap is not None

    def write(self, command):
        self.writes += 1
        failing = self.writes == FAIL_AT
        words = command.split()
        path, names = words[1], words[2:]
        bare = [name[2:-1] if name.lower().startswith("v(") else name for name in names]
        for name in bare:
            if self.saved is not None and name.lower() not in self.saved:
                say(f"Error: no such vector {name}")
                return
        if failing and self.fail == "nowave":
            return
        times = self.row_times()
        columns = [times] + [self.column(name, times) for name in bare]
        lines = []
        if "wr_vecnames" in self.flags:
            lines.append(" time " + " ".join(names))
        for row in zip(*columns):
            lines.append(" " + "  ".join(f"{value:.15e}" for value in row))
        if failing and self.fail == "garble":
            lines[-1] = " ".join(lines[-1].split()[:-1])
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def rusage(self):
        # Take a little CPU time so that the run's cost is never zero
        until = time.process_time() + 0.02
        while time.process_time() < until:
            pass
        say(f"Total elapsed time (seconds) = {time.process_time():.3f} ")
        say(f"Operating temperature = {self.temp:g}")
        if self.fail != "rusage":
            say(f"Transient timepoints = {len(self.row_times())}")
            say(f"Accepted timepoints = {len(self.row_times())}")
            say(f"Rejected timepoints = {self.advances}")
        say(f"Total analysis time (seconds) = {0.01 * self.advances:g}")

    def handle(self, command):
        if command.startswith("set "):
            self.flags.add(command[4:].split("=")[0].strip())
        elif match := re.fullmatch(r"option temp=(\S+)", command):
            self.temp = float(match.group(1))
        elif command.startswith("save "):
            self.saved = {name.lower() for name in re.findall(r"v\(([^)]*)\)", command)}
        elif match := re.fullmatch(r"alter @esupa\[gain\] = (\S+)", command):
            self.vdda = float(match.group(1))
        elif match := re.fullmatch(r"alter @vsched([0-5])\[pwl\] = \[ (.*) \]", command):
            values = match.group(2).split()
            points = [(float(values[index]), float(values[index + 1])) for index in range(0, len(values), 2)]
            self.pwls[int(match.group(1))].append((self.now, Pwl(points)))
        elif command == "delete all":
            self.stop = None
        elif match := re.fullmatch(r"stop when time > (\S+)", command):
            self.stop = number(match.group(1))
        elif match := re.fullmatch(r"tran 5n (\S+) 0 \S+ uic", command):
            self.advance(cap=number(match.group(1)))
        elif command == "resume":
            self.advance()
        elif match := re.fullmatch(r"let (\w+) = time\[length\(time\)-1\]", command):
            if not (self.fail == "noend" and self.advances >= FAIL_AT):
                self.variables[match.group(1)] = self.now
        elif match := re.fullmatch(r"let (\w+) = @n\.xdut\.xana\.xcore\.xca\.nsg13_hv_nmos\[vth\]", command):
            if self.fail != "novth":
                self.variables[match.group(1)] = CAP_VTH
        elif command.startswith("echo "):
            say(re.sub(r"\$&(\w+)", lambda found: f"{self.variables[found.group(1)]:G}"
                       if found.group(1) in self.variables else found.group(0), command[5:]))
        elif command.startswith("wrdata "):
            self.write(command)
        elif command == "rusage all":
            self.rusage()
        elif command == "quit":
            say("ngspice-45 done")
            sys.exit(0)
        elif command:
            say(f"{command.split()[0]}: no such command available in ngspice")


def main():
    if sys.argv[1:2] != ["-p"] or len(sys.argv) != 3:
        say(f"Error: the stand-in expects 'ngspice -p DECK', not {sys.argv[1:]}")
        return 2
    with open(os.path.join(os.environ["FAKE_PIDS"], str(os.getpid())), "w") as handle:
        handle.write(os.path.abspath(sys.argv[0]))
    init = open(".spiceinit").read() if os.path.exists(".spiceinit") else ""
    if "set num_threads=1" not in init:
        say("Error: no .spiceinit in the run folder")
        return 3

    transient = Transient(sys.argv[2])
    say()
    say("Note: No compatibility mode selected!")
    say()
    say(f"Circuit: {transient.deck.splitlines()[0]}")
    say()
    for count, line in enumerate(sys.stdin):
        command = line.strip()
        transient.transcript.write(command + "\n")
        transient.transcript.flush()
        say(command if count == 0 else f"ngspice {count + 138} -> {command}")
        transient.handle(command)
    say("ngspice-45 done")
    return 0


if __name__ == "__main__":
    sys.exit(main())

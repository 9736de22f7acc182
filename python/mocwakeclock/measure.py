# mocwakeclock waveform measurement

import argparse
import math
import os
import sys

import numpy as np

MIN_SWING = 0.1
HYSTERESIS = 0.05
SETTLE_LIMIT_PCT = 0.02
EVENT_BEFORE = 50e-9
EVENT_AFTER = 150e-9
CPU_MARK = "elapsed time since last call (seconds) ="


class MeasureError(Exception):
    pass


class UsageError(MeasureError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def bare_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    return name


class Wave:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        wanted = bare_name(name)
        matches = [index for index, known in enumerate(self.names) if bare_name(known) == wanted]
        if not matches:
            raise MeasureError(f"{self.path}:1: no column {name!r} (columns: {' '.join(self.names)})")
        if len(matches) > 1:
            raise MeasureError(f"{self.path}:1: column {name!r} is ambiguous (columns: {' '.join(self.names)})")
        return self.data[:, matches[0]]


def resolve(name):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(name):
        return os.path.join(base, name)
    return name


def read_wave(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read waveform ({exc.strerror})") from None

    # Split lines, keeping line numbers
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}:1: empty file, no header")

    # Check header
    header_line, names = numbered[0]
    if bare_name(names[0]) != "time":
        raise MeasureError(
            f"{path}:{header_line}: header does not start with a time column "
            f"(write it with wr_singlescale and wr_vecnames set)")
    if len(numbered) == 1:
        raise MeasureError(f"{path}:{header_line}: header but no data rows")

    # Parse rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            text = " ".join(fields)
            raise MeasureError(f"{path}:{number}: row is not numbers: {text[:60]!r}") from None
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {value} in column {name}")
        rows.append(values)
    data = np.array(rows, dtype=float)

    # Check time order
    backward = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if backward.size:
        index = backward[0] + 1
        raise MeasureError(
            f"{path}:{numbered[index + 1][0]}: time not increasing "
            f"({data[index, 0]:.9g} after {data[index - 1, 0]:.9g})")
    return Wave(path, names, data)


def levels(wave, name, role, threshold=None):
    values = wave.column(name)
    low = float(values.min())
    high = float(values.max())
    if high - low < MIN_SWING:
        raise MeasureError(
            f"{wave.path}: {role} column {name!r} never swings ({low:.4g} to {high:.4g} V)")
    if threshold is None:
        threshold = 0.5 * (low + high)
    band = HYSTERESIS * (high - low)
    if not low + band < threshold < high - band:
        raise MeasureError(
            f"{wave.path}: threshold {threshold:.4g} V lies outside the {role} swing "
            f"({low:.4g} to {high:.4g} V)")
    return values, threshold, band


def crossings(time, values, threshold, band):
    # Classify samples against a small hysteresis band so that ringing
    # near the threshold does not count as an edge. Each edge is then timed
    # where the signal last crosses the threshold itself.
    state = np.full(values.shape, -1, dtype=np.int8)
    state[values > threshold + band] = 1
    state[values < threshold - band] = 0
    banded = np.nonzero(state >= 0)[0]
    settled = state[banded]
    changes = np.nonzero(np.diff(settled))[0]

    rising = []
    falling = []
    for change in changes:
        start = banded[change]
        segment = values[start:banded[change + 1] + 1]
        if settled[change + 1] == 1:
            index = start + np.nonzero(segment <= threshold)[0][-1]
            edges = rising
        else:
            index = start + np.nonzero(segment >= threshold)[0][-1]
            edges = falling
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(rising), np.array(falling)


def successive_spread(periods):
    """Largest difference between neighbouring periods, in % of the mean period."""
    return 100.0 * float(np.max(np.abs(np.diff(periods)))) / float(np.mean(periods))


def prove_settled(path, periods, limit=SETTLE_LIMIT_PCT, failure="period not settled"):
    """Figures that show the judged full periods settled; MeasureError where they do not."""
    if periods.size < 2:
        raise MeasureError(
            f"{path}: settled proof needs at least 2 full periods, {periods.size} judged")
    spread = successive_spread(periods)
    if not spread <= limit:
        last = 100.0 * abs(periods[-1] - periods[-2]) / float(np.mean(periods))
        raise MeasureError(
            f"{path}: {failure}, settle_spread_pct = {spread:.3g} over the last "
            f"{periods.size} full periods (limit {limit:g}), last period off by {last:.3g}% "
            f"from the one before")
    return [("settle_spread_pct", spread), ("settle_periods", periods.size)]


def clock_edges(wave, clock, threshold=None):
    values, level, band = levels(wave, clock, "clock", threshold)
    return crossings(wave.time, values, level, band)


def measure_osc(wave, clock, chop=None, threshold=None, periods=2):
    time = wave.time
    rising, falling = clock_edges(wave, clock, threshold)

    # Take the last full periods, rising edge to rising edge
    complete = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size == 1:
            complete.append((start, inside[0], stop))
    if len(complete) < periods:
        raise MeasureError(
            f"{wave.path}: truncated waveform, {len(complete)} complete clock periods "
            f"where {periods} are needed")
    chosen = np.array(complete[-periods:])

    # Check chop phase
    if chop is not None:
        chop_values, chop_level, _ = levels(wave, chop, "chop")
        for start, fall, stop in chosen:
            for middle, clock_high in (((start + fall) / 2, True), ((fall + stop) / 2, False)):
                chop_high = np.interp(middle, time, chop_values) > chop_level
                if chop_high != clock_high:
                    raise MeasureError(
                        f"{wave.path}: chop phase swapped at t = {middle * 1e6:.4f} us "
                        f"(chop {'high' if chop_high else 'low'} "
                        f"while the clock is {'high' if clock_high else 'low'})")

    # Prove the judged periods settled
    period = chosen[:, 2] - chosen[:, 0]
    proof = prove_settled(wave.path, period)

    # Reduce periods
    high = chosen[:, 1] - chosen[:, 0]
    mean = period.mean()
    return [
        ("freq_khz", 1e-3 / mean),
        ("duty_pct", 100.0 * float(np.mean(high / period))),
        ("period_us", 1e6 * mean),
        ("period_spread_pct", 100.0 * (period.max() - period.min()) / mean),
    ] + proof


def event_steps(wave, edges):
    """Largest count of accepted time points around one clock edge."""
    time = wave.time
    counts = [int(np.count_nonzero((time > edge - EVENT_BEFORE) & (time < edge + EVENT_AFTER)))
              for edge in edges]
    return max(counts)


def log_lines(path):
    try:
        return open(path, encoding="utf-8", errors="replace").read().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read the simulator log ({exc.strerror})") from None


def log_values(path, mark):
    """Numbers after 'mark =' on the lines of an ngspice log that start with mark."""
    values = [line.split("=", 1)[1].strip() for line in log_lines(path) if line.strip().startswith(mark)]
    try:
        return [float(value) for value in values]
    except ValueError:
        raise MeasureError(f"{path}: unreadable value after {mark!r}: {values}") from None


def read_cpu_seconds(path, runs=1):
    """CPU seconds of the transients, from the rusage line that follows each in an ngspice log.

    The deck calls rusage before each transient, which resets the count and prints nothing.
    """
    values = log_values(path, CPU_MARK)
    if len(values) != runs:
        raise MeasureError(f"{path}: {len(values)} rusage lines where {runs} follow the transients")
    return sum(values)


def read_points(path, runs=1):
    """Accepted and rejected time points of the transients, from rusage all after each."""
    counts = []
    for kind in ("Accepted timepoints", "Rejected timepoints"):
        values = log_values(path, kind)
        if len(values) != runs:
            raise MeasureError(f"{path}: {len(values)} lines of {kind.lower()} where {runs} are needed")
        counts.append(int(sum(values)))
    return counts


def run_cost(log, sim_us, runs=1):
    """CPU time and time points of the transients of a deck, from its log."""
    cpu = read_cpu_seconds(log, runs)
    accepted, rejected = read_points(log, runs)
    return [
        ("cpu_s", cpu),
        ("sim_us", sim_us),
        ("cpu_s_per_us", cpu / sim_us),
        ("accepted_points", accepted),
        ("rejected_points", rejected),
    ]


def measure_cost(wave, clock, log, threshold=None, periods=2):
    """Time steps and CPU time of a run, and the steps of its busiest judged switching event."""
    rising, falling = clock_edges(wave, clock, threshold)
    edges = np.sort(np.concatenate([rising, falling]))[-2 * periods - 1:]
    span_us = 1e6 * float(wave.time[-1] - wave.time[0])
    return [("steps", wave.time.size), ("event_steps", event_steps(wave, edges))] + run_cost(log, span_us)


def measure_push(waves, supplies, nominal, clock, periods=3):
    if len(waves) != len(supplies):
        raise MeasureError(f"{len(waves)} waveforms for {len(supplies)} supplies")
    if len(set(supplies)) != len(supplies):
        raise MeasureError(f"supplies repeat a value: {supplies}")
    if nominal not in supplies:
        raise MeasureError(f"nominal supply {nominal:g} V is not among {supplies}")

    # Measure each supply on settled periods
    freqs = {}
    spreads = []
    for wave, supply in zip(waves, supplies):
        figures = dict(measure_osc(wave, clock, periods=periods))
        freqs[supply] = figures["freq_khz"]
        spreads.append(figures["settle_spread_pct"])

    # Reduce to the shift over the range
    values = list(freqs.values())
    shift = 100.0 * (max(values) - min(values)) / freqs[nominal]
    figures = [("shift_pct", shift)]
    figures += [(f"freq_{supply:g}_khz".replace(".", "v"), freq) for supply, freq in freqs.items()]
    return figures + [("settle_spread_pct", max(spreads)), ("settle_periods", periods)]


def measure_wake(wave, clock, enable, tolerance=0.5, settled=3):
    time = wave.time

    # Find power-down release
    enable_values, level, band = levels(wave, enable, "enable")
    enable_rising, enable_falling = crossings(time, enable_values, level, band)
    if not enable_falling.size:
        raise MeasureError(f"{wave.path}: enable column {enable!r} never falls, no power-down release")
    release = enable_falling[0]
    later = enable_rising[enable_rising > release]
    end = later[0] if later.size else time[-1]

    # Take full periods after release
    rising, _ = clock_edges(wave, clock)
    edges = rising[(rising > release) & (rising <= end)]
    periods = np.diff(edges)

    # Ask for two periods ahead of the settled tail, so that a record cut
    # short after start-up reads as truncated rather than as drifting.
    if periods.size < settled + 2:
        raise MeasureError(
            f"{wave.path}: truncated waveform, {periods.size} clock periods after "
            f"release at t = {release * 1e6:.4f} us where {settled + 2} are needed")

    # Prove the end of the record settled
    tail = periods[-settled:]
    proof = prove_settled(wave.path, tail, failure="period never settles within the record")
    final = tail.mean()

    # Find the edge after which every period stays in tolerance
    deviation = 100.0 * np.abs(periods / final - 1.0)
    outside = np.nonzero(deviation > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    if first > periods.size - settled:
        raise MeasureError(
            f"{wave.path}: period never settles within the record, last period off by "
            f"{deviation[-1]:.3g}% and worst of the last {settled} by "
            f"{deviation[-settled:].max():.3g}% (tolerance {tolerance:g}%)")
    return [
        ("settle_us", 1e6 * (edges[first] - release)),
        ("settled_period_us", 1e6 * final),
    ] + proof


def measure_wakes(waves, labels, clock, enable, tolerance=0.5, settled=3):
    """Wake-up of several records, one a trim code: the slowest, and each by its label."""
    if len(waves) != len(labels):
        raise MeasureError(f"{len(waves)} waveforms for {len(labels)} labels")
    if len(set(labels)) != len(labels):
        raise MeasureError(f"labels repeat a name: {labels}")
    each = {label: dict(measure_wake(wave, clock, enable, tolerance, settled))
            for wave, label in zip(waves, labels)}
    slowest = max(labels, key=lambda label: each[label]["settle_us"])
    figures = [("settle_us", each[slowest]["settle_us"]),
               ("settle_spread_pct", max(one["settle_spread_pct"] for one in each.values())),
               ("settle_periods", settled)]
    for label in labels:
        figures += [(f"settle_{label}_us", each[label]["settle_us"]),
                    (f"settled_period_{label}_us", each[label]["settled_period_us"])]
    return figures


def measure_power(wave, clock, currents, supplies, names, periods=2):
    """Mean power of each supply over the last full clock periods, shown settled."""
    if not len(currents) == len(supplies) == len(names):
        raise MeasureError(
            f"{len(currents)} currents, {len(supplies)} supplies and {len(names)} names given")
    time = wave.time
    rising, _ = clock_edges(wave, clock)
    if rising.size < periods + 1:
        raise MeasureError(
            f"{wave.path}: truncated waveform, {max(rising.size - 1, 0)} complete clock periods "
            f"where {periods} are needed")
    edges = rising[-periods - 1:]
    proof = prove_settled(wave.path, np.diff(edges))

    # P = (1/T) integral of v(t) i(t) dt over whole periods
    grid = np.linspace(edges[0], edges[-1], 20001)
    figures = []
    total = 0.0
    for current, supply, name in zip(currents, supplies, names):
        power = np.interp(grid, time, wave.column(supply)) * np.interp(grid, time, wave.column(current))
        energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
        mean_uw = 1e6 * energy / float(grid[-1] - grid[0])
        figures.append((f"{name}_uw", mean_uw))
        total += mean_uw
    return [("active_uw", total)] + figures + proof


def print_figures(figures, digits=7):
    for name, value in figures:
        print(f"{name} = {value:.{digits}g}")


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text!r}")
    return value


def positive_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be a positive number: {text!r}")
    return value


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be finite: {text!r}")
    return value


def build_parser():
    parser = Parser(prog="python3 -m mocwakeclock.measure",
                    description="Measure mocwakeclock waveforms written by ngspice wrdata.")
    commands = parser.add_subparsers(dest="command", required=True)

    osc = commands.add_parser("osc", help="frequency, duty cycle and chop phase on settled periods")
    osc.add_argument("file")
    osc.add_argument("--clock", required=True)
    osc.add_argument("--chop")
    osc.add_argument("--threshold", type=finite_float, help="clock threshold in V (default: mid-swing)")
    osc.add_argument("--periods", type=positive_int, default=2, help="full periods judged, at least 2")
    osc.add_argument("--log", help="ngspice log with rusage lines around the transient, for the run's cost")

    push = commands.add_parser("push", help="frequency change over the analog supply")
    push.add_argument("files", nargs="+", help="one waveform a supply, in the order of --supplies")
    push.add_argument("--clock", required=True)
    push.add_argument("--supplies", type=positive_float, nargs="+", required=True, help="V")
    push.add_argument("--nominal", type=positive_float, default=1.5, help="V")
    push.add_argument("--periods", type=positive_int, default=3, help="full periods judged, at least 2")

    wake = commands.add_parser("wake", help="settling time after power-down release")
    wake.add_argument("files", nargs="+", help="one waveform a trim code, in the order of --labels")
    wake.add_argument("--labels", nargs="+", help="figure name of each waveform, with more than one")
    wake.add_argument("--clock", required=True)
    wake.add_argument("--enable", required=True)
    wake.add_argument("--tolerance", type=positive_float, default=0.5, help="percent")
    wake.add_argument("--settled", type=positive_int, default=3,
                      help="full periods at the end of the record that prove it settled")

    power = commands.add_parser("power", help="mean supply power over settled clock periods")
    power.add_argument("file")
    power.add_argument("--clock", required=True)
    power.add_argument("--current", action="append", required=True,
                       help="supply current column, positive into the circuit; once a supply")
    power.add_argument("--supply", action="append", required=True, help="supply voltage column")
    power.add_argument("--name", action="append", required=True, help="figure name of the supply")
    power.add_argument("--periods", type=positive_int, default=2, help="full periods judged, at least 2")
    power.add_argument("--log", help="ngspice log with rusage lines around the transient, for the run's cost")

    cost = commands.add_parser("cost", help="CPU time and time points of a deck's transients")
    cost.add_argument("log")
    cost.add_argument("--sim-us", type=positive_float, required=True, help="simulated time of all transients")
    cost.add_argument("--runs", type=positive_int, default=1, help="transients in the log")
    return parser


def main(argv=None):
    try:
        options = build_parser().parse_args(argv)
        if options.command == "osc":
            wave = read_wave(resolve(options.file))
            figures = measure_osc(wave, options.clock, options.chop, options.threshold, options.periods)
            if options.log:
                figures += measure_cost(wave, options.clock, resolve(options.log), options.threshold,
                                        options.periods)
        elif options.command == "push":
            waves = [read_wave(resolve(name)) for name in options.files]
            figures = measure_push(waves, options.supplies, options.nominal, options.clock, options.periods)
        elif options.command == "power":
            wave = read_wave(resolve(options.file))
            figures = measure_power(wave, options.clock, options.current, options.supply, options.name,
                                    options.periods)
            if options.log:
                figures += measure_cost(wave, options.clock, resolve(options.log), periods=options.periods)
        elif options.command == "cost":
            figures = run_cost(resolve(options.log), options.sim_us, options.runs)
        elif len(options.files) == 1 and not options.labels:
            wave = read_wave(resolve(options.files[0]))
            figures = measure_wake(wave, options.clock, options.enable, options.tolerance, options.settled)
        else:
            if not options.labels:
                raise UsageError(f"{len(options.files)} waveforms need --labels, one each")
            waves = [read_wave(resolve(name)) for name in options.files]
            figures = measure_wakes(waves, options.labels, options.clock, options.enable,
                                    options.tolerance, options.settled)
    except UsageError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

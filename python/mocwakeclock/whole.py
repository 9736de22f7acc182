# Whole-circuit command benches: oscillation, supply pushing, wake-up and code step

import argparse
import os
import sys

import numpy as np

from . import codestep, measure
from .spicerun import CHOP, CLOCK, WAKE_US, Session, SimulationError, period_us, report

MID_CODE = 32
WAKE_CODES = [0, 63]
# At the typical corner wake also runs hot, so that the time to the 0.02 %
# agreement, from which every run's first check and cap are set, is known at
# tt, 85 C as well as at slow and fast. Code 0, the longer period, is the
# slower to agree at the hot fast corner.
HOT_CORNER = "tt"
HOT_TEMP = 85.0
HOT_CODE = 0
PUSH_SUPPLIES = [1.4, 1.5, 1.6]
NOMINAL_SUPPLY = 1.5
CODESTEP = (31, 32)
RELEASE = "2u"
RELEASE_US = 2.0
WAKE_TOLERANCE_PCT = 0.5
WAKE_SETTLED = 3
OSC_EXTRA_PERIODS = 2
RAMP_NODES = ("xdut.xana.va", "xdut.xana.vb")
CAP_VTH = "@n.xdut.xana.xcore.xca.nsg13_hv_nmos[vth]"


def corner_temp():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SimulationError("not run by signoff: SIGNOFF_TEMP unset or not a number") from None


def corner_line(bench):
    names = ["CORNER", "PROCESS", "VDD", "VDDD", "TEMP", "SEED"]
    values = [os.environ.get(f"SIGNOFF_{name}") or "none" for name in names]
    return f"{bench} at corner " + "{}, process {}, VDDA {} V, VDDD {} V, {} C, seed {}".format(*values)


def run_cost(run, prefix):
    return [
        (f"{prefix}cpu_s", run.cpu_s),
        (f"{prefix}sim_us", run.now_us),
        (f"{prefix}cpu_s_per_us", run.cpu_s / run.now_us),
        (f"{prefix}accepted_points", run.accepted),
        (f"{prefix}rejected_points", run.rejected),
        (f"{prefix}event_steps", run.event_steps),
    ]


# Oscillation, both ways

def osc_run(session, top, temp):
    """Frequency and duty of CLK on settled periods at the mid code.

    The transistor run also gives the capacitors' gate overdrive: the lowest
    level of VA and VB over its last two periods, comparator overshoot
    included, above the threshold of the capacitor device XCA at the corner."""
    ramps = RAMP_NODES if top == "transistor" else ()
    run = session.start(f"osc, {top} sequencer", top, MID_CODE, temp, signals=(CLOCK, CHOP, "clk", "ready", *ramps))
    settled = run.settle()
    report(run.name, MID_CODE, temp, settled)

    # Run at least two more periods, so that the two runs compare on tails that have settled further
    # A tail whose last two periods disagree by more than the settled limit runs on a period at a time.
    tail = lambda record: dict(measure.measure_osc(record, "clk", CHOP, periods=2))
    figures = run.until(tail, run.now_us + OSC_EXTRA_PERIODS * settled["period_us"], settled["period_us"])
    if ramps:
        try:
            figures.update(overdrive_figures(run.wave(), ramps, 2e-6 * figures["period_us"], capacitor_vth(run)))
        except measure.MeasureError as error:
            run.fail(str(error))
    run.finish()
    return run, figures


def capacitor_vth(run):
    """Threshold of the capacitor device at the run's last time point, from its PSP model."""
    return run.value("mocwakeclock_vth", CAP_VTH, f"no threshold read from {CAP_VTH}")


def overdrive_figures(record, ramps, span_s, vth):
    """Lowest ramp level over the last span_s of the record and its margin over vth."""
    last = record.time >= record.time[-1] - span_s
    lowest = min(float(record.column(name)[last].min()) for name in ramps)
    return {"cap_gate_min_v": lowest, "cap_vth_v": vth, "cap_overdrive_v": lowest - vth}


def command_osc(args):
    temp = corner_temp()
    session = Session("osc")
    print(corner_line("osc"), flush=True)

    # Run the transistor sequencer, then the co-simulated one
    transistor, gates = osc_run(session, "transistor", temp)
    cosim, digital = osc_run(session, "cosim", temp)
    return [
        ("freq_khz", gates["freq_khz"]),
        ("duty_pct", gates["duty_pct"]),
        ("settle_spread_pct", gates["settle_spread_pct"]),
        ("cosim_freq_khz", digital["freq_khz"]),
        ("cosim_duty_pct", digital["duty_pct"]),
        ("cosim_settle_spread_pct", digital["settle_spread_pct"]),
        ("cosim_freq_diff_pct", 100.0 * abs(digital["freq_khz"] / gates["freq_khz"] - 1.0)),
        ("cosim_duty_diff_pts", abs(digital["duty_pct"] - gates["duty_pct"])),
        ("cap_gate_min_v", gates["cap_gate_min_v"]),
        ("cap_vth_v", gates["cap_vth_v"]),
        ("cap_overdrive_v", gates["cap_overdrive_v"]),
    ] + run_cost(transistor, "") + run_cost(cosim, "cosim_")


# Supply pushing

def command_push(args):
    temp = corner_temp()
    session = Session("push")
    print(corner_line("push"), flush=True)

    # One run a supply, each its own ngspice process
    found = {}
    for supply in PUSH_SUPPLIES:
        run = session.start(f"push at VDDA {supply:g} V, cosim sequencer", "cosim", MID_CODE, temp, vdda=supply)
        found[supply] = run.settle()
        report(run.name, MID_CODE, temp, found[supply])
        run.finish()

    freqs = {supply: figures["freq_khz"] for supply, figures in found.items()}
    shift = 100.0 * (max(freqs.values()) - min(freqs.values())) / freqs[NOMINAL_SUPPLY]
    figures = [("shift_pct", shift)]
    figures += [(f"freq_{supply:g}_khz".replace(".", "v"), freq) for supply, freq in freqs.items()]
    figures += [("settle_spread_pct", max(figures["settle_spread_pct"] for figures in found.values()))]
    return figures + session.cost_figures()


# Wake-up

def agreement_us(edges, release, limit=measure.SETTLE_LIMIT_PCT):
    """Time from release to the end of the first period from which every next one agrees within limit."""
    periods = np.diff(edges)
    steps = 100.0 * np.abs(np.diff(periods)) / periods[1:]
    outside = np.nonzero(steps > limit)[0]
    first = outside[-1] + 1 if outside.size else 0
    return 1e6 * (edges[first + 1] - release)


def wake_figures(record, gate):
    """Wake-up figures of a record that the measurement shows settled."""
    figures = dict(measure.measure_wake(record, CLOCK, "pd", WAKE_TOLERANCE_PCT, WAKE_SETTLED))
    enable, level, band = measure.levels(record, "pd", "enable")
    _, falling = measure.crossings(record.time, enable, level, band)
    release = falling[0]
    rising, _ = measure.clock_edges(record, CLOCK)
    edges = rising[rising > release]
    figures["agree_0p02_us"] = agreement_us(edges, release)

    # VG's peak over its level in the last settled period
    values = record.column(gate)
    final = values[record.time > edges[-2]].mean()
    figures["vg_peak_pct"] = 100.0 * (values[record.time > release].max() / final - 1.0)
    ready = record.column("ready")
    high = record.time[(record.time > release) & (ready > 0.5 * ready.max())]
    figures["ready_us"] = 1e6 * (high[0] - release) if high.size else float("nan")
    return figures


def wake_run(session, code, temp):
    gate = "xdut.xana.vg"
    run = session.start(f"wake, cosim sequencer", "cosim", code, temp,
                        signals=(CLOCK, CHOP, "pd", "ready", gate), tpd=RELEASE)
    estimate = period_us(code, temp)
    first = RELEASE_US + WAKE_US + (WAKE_SETTLED + 2) * estimate
    figures = run.until(lambda record: wake_figures(record, gate), first, estimate)
    run.finish()
    print(f"{run.name}: code {code} at {temp:g} C settles within {WAKE_TOLERANCE_PCT:g} % {figures['settle_us']:.2f} us "
          f"after release, successive periods agree within 0.02 % from {figures['agree_0p02_us']:.2f} us, "
          f"VG peak {figures['vg_peak_pct']:.2f} % over its final level", flush=True)
    return figures


def command_wake(args):
    temp = corner_temp()
    session = Session("wake")
    print(corner_line("wake"), flush=True)
    each = {code: wake_run(session, code, temp) for code in WAKE_CODES}
    hot = wake_run(session, HOT_CODE, HOT_TEMP) if os.environ.get("SIGNOFF_CORNER") == HOT_CORNER else None
    slowest = max(WAKE_CODES, key=lambda code: each[code]["settle_us"])
    figures = [
        ("settle_us", each[slowest]["settle_us"]),
        ("agree_0p02_us", max(one["agree_0p02_us"] for one in each.values())),
        ("vg_peak_pct", max(one["vg_peak_pct"] for one in each.values())),
        ("settle_spread_pct", max(one["settle_spread_pct"] for one in each.values())),
    ]
    for code in WAKE_CODES:
        figures += [(f"settle_code{code}_us", each[code]["settle_us"]),
                    (f"agree_0p02_code{code}_us", each[code]["agree_0p02_us"]),
                    (f"vg_peak_code{code}_pct", each[code]["vg_peak_pct"]),
                    (f"ready_code{code}_us", each[code]["ready_us"])]
    if hot:
        # Printed beside the corner's own figures, which stay those of its temperature
        figures += [("settle_hot_us", hot["settle_us"]), ("agree_0p02_hot_us", hot["agree_0p02_us"]),
                    ("vg_peak_hot_pct", hot["vg_peak_pct"])]
    return figures + session.cost_figures()


# Trim code step mid-run

def command_codestep(args):
    temp = corner_temp()
    session = Session("codestep")
    print(corner_line("codestep"), flush=True)
    before, after = CODESTEP
    gate = "xdut.xana.vg"
    run = session.start(f"code step {before} to {after}, cosim sequencer", "cosim", before, temp, signals=(CLOCK, CHOP, gate, "t5"))
    settled = run.settle()
    report(run.name, before, temp, settled)
    at = run.step_code(after)
    settled = run.settle(since_us=at, code=after, discard_first=True)
    report(run.name, after, temp, settled)
    try:
        figures = codestep.measure_codestep(run.wave(), CLOCK, gate, "t5")
    except measure.MeasureError as error:
        run.fail(str(error))
    run.finish()
    return figures + session.cost_figures()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocwakeclock.whole")
    parser.add_argument("bench", choices=["osc", "push", "wake", "codestep"])
    args = parser.parse_args(argv)
    action = {"osc": command_osc, "push": command_push, "wake": command_wake,
              "codestep": command_codestep}[args.bench]
    try:
        figures = action(args)
    except (SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures, digits=7)
    return 0


if __name__ == "__main__":
    sys.exit(main())

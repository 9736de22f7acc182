# Trim code step measurement

import argparse
import sys

import numpy as np

from . import measure


def measure_codestep(wave, clock, gate, step):
    """Period before and after a code step, and the largest move of VG after it."""
    time = wave.time
    rising, _ = measure.clock_edges(wave, clock)
    step_values = wave.column(step)
    changed = time[step_values > 0.5 * (step_values.min() + step_values.max())]
    if step_values.max() - step_values.min() < 0.5 or not changed.size:
        raise measure.MeasureError(f"{wave.path}: column {step!r} never steps")
    at = changed[0]

    # Split the periods at the step
    periods = np.diff(rising)
    ends = rising[1:]
    before = periods[ends < at]
    after = periods[rising[:-1] > at]
    if before.size < 2 or after.size < 3:
        raise measure.MeasureError(
            f"{wave.path}: truncated waveform, {before.size} periods before the step at "
            f"{at * 1e6:.3f} us and {after.size} after, where 2 and 3 are needed")
    measure.prove_settled(wave.path, before[-2:], failure="period not settled before the step")
    proof = measure.prove_settled(wave.path, after[-2:], failure="period not settled after the step")

    # Track VG against its level before the step
    gate_values = wave.column(gate)
    quiet = (time > at - 5e-6) & (time < at)
    later = time > at
    reference = gate_values[quiet].mean()
    shift = np.abs(gate_values[later] - reference).max()
    settled_after = after[-1]
    return [
        ("freq_before_khz", 1e-3 / before[-1]),
        ("freq_after_khz", 1e-3 / settled_after),
        ("step_pct", 100.0 * (before[-1] / settled_after - 1.0)),
        ("first_period_error_pct", 100.0 * abs(after[0] / settled_after - 1.0)),
        ("vg_shift_mv", 1e3 * shift),
    ] + proof


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocwakeclock.codestep")
    parser.add_argument("file")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--gate", required=True)
    parser.add_argument("--step", required=True)
    options = parser.parse_args(argv)
    try:
        wave = measure.read_wave(measure.resolve(options.file))
        figures = measure_codestep(wave, options.clock, options.gate, options.step)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

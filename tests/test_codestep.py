# Trim code step measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from mocwakeclock import codestep, measure  # noqa: E402
from test_measure import clock_from_rises, write_wrdata  # noqa: E402

STEP_AT = 35e-6


def record(tmp_path, before=10e-6, after=9.9e-6, gate_kick=0.0, count_after=4, name="codestep.txt"):
    """Clock rises of period before, then after from the first rise past STEP_AT."""
    rises = [1e-6]
    while rises[-1] < STEP_AT:
        rises.append(rises[-1] + before)
    rises += [rises[-1] + after * (k + 1) for k in range(count_after)]
    stop = rises[-1] + 0.3 * after
    gate = (np.array([0.0, STEP_AT, STEP_AT + 1e-6, STEP_AT + 3e-6, stop]),
            np.array([0.85, 0.85, 0.85 + gate_kick, 0.85, 0.85]))
    step = (np.array([0.0, STEP_AT, STEP_AT + 2e-9, stop]), np.array([0.0, 0.0, 1.0, 1.0]))
    columns = {"v(xdut.cmp)": clock_from_rises(rises), "v(vg)": gate, "v(code)": step}
    return write_wrdata(tmp_path / name, columns, stop)


def figures_of(path):
    wave = measure.read_wave(path)
    return dict(codestep.measure_codestep(wave, "xdut.cmp", "vg", "code"))


@pytest.mark.parametrize("after, step_pct", [(9.9e-6, 1.0101), (10.1e-6, -0.9901)])
def test_step_up_and_down(tmp_path, after, step_pct):
    figures = figures_of(record(tmp_path, after=after))
    assert figures["freq_before_khz"] == pytest.approx(100.0, rel=1e-4)
    assert figures["freq_after_khz"] == pytest.approx(1e-3 / after, rel=1e-4)
    assert figures["step_pct"] == pytest.approx(step_pct, abs=0.01)
    assert figures["first_period_error_pct"] < 0.01


def test_gate_kick_is_reported(tmp_path):
    figures = figures_of(record(tmp_path, gate_kick=-0.012))
    assert figures["vg_shift_mv"] == pytest.approx(12.0, abs=0.1)


def test_too_few_periods_after_the_step_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="truncated"):
        figures_of(record(tmp_path, count_after=2))


def test_step_column_that_never_moves_fails(tmp_path):
    path = record(tmp_path)
    text = path.read_text().splitlines()
    flat = [text[0]] + [" ".join(line.split()[:3] + ["0.0"]) for line in text[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(measure.MeasureError, match="never steps"):
        figures_of(path)

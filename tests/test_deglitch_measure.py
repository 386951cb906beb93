import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import deglitch  # noqa: E402
from waveform import MeasureError, read_table  # noqa: E402

NS = 1e-9
VLOGIC = 1.8
TIME = np.arange(0.0, 14000.0, 0.5) * NS


def square(edges):
    """Logic level with 1 ns ramps at the given (time in ns, rising) edges."""
    points = [(0.0, 0.0)]
    for t, rising in edges:
        before, after = (0.0, VLOGIC) if rising else (VLOGIC, 0.0)
        points += [(t - 0.5, before), (t + 0.5, after)]
    points.append((14000.0, points[-1][1]))
    xs, ys = zip(*points)
    return np.interp(TIME, np.array(xs) * NS, ys)


def pulses(spans):
    return [edge for rise, fall in spans for edge in ((rise, True), (fall, False))]


GLITCHES = [(500.0, 520.0), (800.0, 805.0)]
CLEAN = [(2000.0, 3000.0), (5000.0, 6000.0)]
SWEEP = [(1000.0 * k, 1000.0 * k + width) for k, width in enumerate(range(40, 160, 10), start=1)]


def table(rise_ns=100.0, fall_ns=100.0, second_fall_ns=None, leak_glitch=False, sweep_pass_ns=80.0):
    falls = [fall_ns, fall_ns if second_fall_ns is None else second_fall_ns]
    out = [(r + rise_ns, f + d) for (r, f), d in zip(CLEAN, falls)]
    if leak_glitch:
        out.insert(0, (600.0, 700.0))
    passed = [(r + 100.0, f + 100.0) for r, f in SWEEP if f - r >= sweep_pass_ns]
    return {
        "time": TIME,
        "v(vdd18)": np.full_like(TIME, VLOGIC),
        "v(in)": square(pulses(GLITCHES + CLEAN)),
        "v(out_buf)": square(pulses(out)),
        "v(sweep)": square(pulses(SWEEP)),
        "v(sweep_buf)": square(pulses(passed)),
    }


def test_clean_filter_gives_its_delays_and_no_glitch():
    figures = deglitch.measure(table())
    assert figures["glitch_passed"] == 0
    assert figures["edges_missed"] == 0
    assert figures["delay_rise_ns"] == pytest.approx(100.0, abs=0.5)
    assert figures["delay_fall_ns"] == pytest.approx(100.0, abs=0.5)
    assert figures["width_error_abs_ns"] == pytest.approx(0.0, abs=0.5)
    assert figures["filter_min_ns"] == pytest.approx(80.0, abs=1.0)


def test_width_error_is_fall_minus_rise():
    assert deglitch.measure(table(fall_ns=104.0))["width_error_ns"] == pytest.approx(4.0, abs=0.5)
    assert deglitch.measure(table(fall_ns=96.0))["width_error_ns"] == pytest.approx(-4.0, abs=0.5)


@pytest.mark.parametrize("first, second", [(102.0, 94.0), (94.0, 102.0)])
def test_worst_width_error_is_kept_in_either_order(first, second):
    figures = deglitch.measure(table(fall_ns=first, second_fall_ns=second))
    assert figures["width_error_ns"] == pytest.approx(-6.0, abs=0.5)
    assert figures["width_error_abs_ns"] == pytest.approx(6.0, abs=0.5)
    assert figures["delay_fall_ns"] == pytest.approx(102.0, abs=0.5)


def test_a_glitch_reaching_the_output_is_counted():
    assert deglitch.measure(table(leak_glitch=True))["glitch_passed"] == 1


def test_shortest_pass_follows_the_sweep():
    assert deglitch.measure(table(sweep_pass_ns=120.0))["filter_min_ns"] == pytest.approx(120.0, abs=1.0)


def test_a_dead_output_fails():
    record = table()
    record["v(out_buf)"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        deglitch.measure(record)


def test_missing_or_garbled_record_fails(tmp_path):
    path = tmp_path / "deglitch.txt"
    path.write_text("time v(vdd18) v(in)\n0 1.8 0\n1e-9 1.8 0\n2e-9 1.8 zero\n")
    with pytest.raises(MeasureError):
        read_table(str(path), deglitch.COLUMNS)
    path.write_text("time v(vdd18) v(in)\n0 1.8 0\n1e-9 1.8 0\n2e-9 1.8 0\n")
    with pytest.raises(MeasureError):
        read_table(str(path), deglitch.COLUMNS)
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"), deglitch.COLUMNS)

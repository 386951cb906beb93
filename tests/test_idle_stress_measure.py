import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import idle_stress  # noqa: E402
from waveform import MeasureError, read_table  # noqa: E402

US = 1e-6
VDD = 5.0
VLOGIC = 1.8


def pwl(time, points):
    xs, ys = zip(*points)
    return np.interp(time, np.array(xs) * US, ys)


def step(time, start_us, stop_us, level=VLOGIC):
    return level * ((time > start_us * US) & (time < stop_us * US))


def record(bias=None):
    """The deck's sequence with every unit node parked: FEED and the drains at VDDS, the DAC at 0."""
    time = np.linspace(0, 1150 * US, 23001)
    vdd = pwl(time, [(0, 0), (40, 0), (50, VDD), (400, VDD), (410, 0), (730, 0), (740, VDD), (1150, VDD)])
    vdd18 = pwl(time, [(0, 0), (10, VLOGIC), (920, VLOGIC), (930, 0), (980, 0), (990, VLOGIC), (1150, VLOGIC)])
    if bias is None:
        bias = step(time, 202.5, 217.5) + step(time, 424.5, 704.5)
    table = {"time": time, "v(vdd)": vdd, "v(vdds)": vdd, "v(vdd18)": vdd18,
             "v(en)": step(time, 152, 215) + step(time, 422, 902),
             "v(range1)": step(time, 10, 202), "v(range0)": step(time, 10, 1150),
             "v(cal_done)": np.zeros_like(time), "v(xchan.bias_on18)": bias,
             "v(xchan.feed)": vdd.copy(), "v(xchan.vgn)": np.zeros_like(time)}
    trim = {5: step(time, 202.5, 422), 0: step(time, 700, 1000)}
    for bit, name in zip(range(5, -1, -1), idle_stress.TRIM):
        table[name] = trim.get(bit, np.zeros_like(time))
    for name in idle_stress.MIRROR_DRAINS + list(idle_stress.MIRROR_MIDDLES):
        table[idle_stress.MIRROR.format(name)] = vdd.copy()
    for name in idle_stress.DAC_DRAINS:
        table[idle_stress.DAC.format(name)] = np.zeros_like(time)
    return table


def bump(table, column, start_us, stop_us, volts):
    inside = (table["time"] >= start_us * US) & (table["time"] <= stop_us * US)
    table[column][inside] += volts


def test_parked_record_reads_zero():
    figures = idle_stress.measure(record())
    assert figures["thin_oxide_idle_peak_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_idle"] == 32
    assert figures["trim_locked"] == 1


def test_feed_pulled_down_in_idle():
    table = record()
    bump(table, "v(xchan.feed)", 300, 350, -2.4)
    figures = idle_stress.measure(table)
    assert figures["peak_idle_v"] == pytest.approx(2.4, rel=1e-6)
    assert figures["peak_range3_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["thin_oxide_idle_peak_v"] == pytest.approx(2.4, rel=1e-6)


def test_drain_below_source_in_locked():
    table = record()
    bump(table, idle_stress.MIRROR.format("t0_d"), 800, 850, -2.1)
    figures = idle_stress.measure(table)
    assert figures["peak_locked_v"] == pytest.approx(2.1, rel=1e-6)
    assert figures["peak_idle_v"] == pytest.approx(0.0, abs=1e-9)


def test_stack_middle_against_its_drain():
    table = record()
    bump(table, idle_stress.MIRROR.format("half_s1"), 1050, 1060, 1.5)
    figures = idle_stress.measure(table)
    assert figures["peak_vdd_first_v"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("mirror_volts, dac_volts", [(2.2, 1.1), (1.1, 2.2)])
def test_worse_of_mirror_and_dac(mirror_volts, dac_volts):
    table = record()
    bump(table, idle_stress.MIRROR.format("base_d"), 60, 70, -mirror_volts)
    bump(table, idle_stress.DAC.format("net13"), 100, 110, dac_volts)
    figures = idle_stress.measure(table)
    assert figures["peak_vdd18_first_v"] == pytest.approx(max(mirror_volts, dac_volts), rel=1e-6)


def test_gate_line_against_drain():
    table = record()
    bump(table, "v(xchan.vgn)", 60, 70, 0.8)
    bump(table, idle_stress.DAC.format("net20"), 60, 70, -1.3)
    assert idle_stress.measure(table)["peak_vdd18_first_v"] == pytest.approx(2.1, rel=1e-6)


def test_calibration_in_range3_fails():
    time = record()["time"]
    bias = step(time, 160, 170) + step(time, 202.5, 217.5) + step(time, 424.5, 704.5)
    with pytest.raises(MeasureError):
        idle_stress.measure(record(bias))


def test_search_that_never_locks_fails():
    time = record()["time"]
    bias = step(time, 202.5, 217.5) + step(time, 424.5, 904)
    with pytest.raises(MeasureError):
        idle_stress.measure(record(bias))


def test_lock_released_before_en_falls_fails():
    time = record()["time"]
    bias = step(time, 202.5, 217.5) + step(time, 424.5, 704.5) + step(time, 850, 904)
    with pytest.raises(MeasureError):
        idle_stress.measure(record(bias))


def test_missing_node_fails(tmp_path):
    table = record()
    path = tmp_path / "idle_stress.txt"
    names = [name for name in idle_stress.COLUMNS if name != idle_stress.DAC.format("net7")]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name][::50] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    with pytest.raises(MeasureError):
        read_table(str(path), idle_stress.COLUMNS)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "idle_stress.txt"
    path.write_text(" ".join(idle_stress.COLUMNS) + "\n" + " ".join(["0"] * len(idle_stress.COLUMNS)) + "\n"
                    + " ".join(["1e-6"] * (len(idle_stress.COLUMNS) - 1) + ["x"]) + "\n")
    with pytest.raises(MeasureError):
        read_table(str(path), idle_stress.COLUMNS)

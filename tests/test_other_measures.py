import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import dnl  # noqa: E402
import leakage  # noqa: E402
import startup  # noqa: E402
from waveform import MeasureError, read_table  # noqa: E402

US = 1e-6
VLOGIC = 1.8


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[n] for n in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def pwl(time, points):
    xs, ys = zip(*points)
    return np.interp(time, np.array(xs) * US, ys)


# DNL

LSB = 8e-6


def ramp():
    return LSB * np.arange(16)


def test_straight_line_has_no_dnl():
    value, lsb = dnl.dnl(ramp())
    assert value == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(LSB)


def test_one_wide_step_is_found():
    currents = ramp()
    currents[8:] += 0.3 * LSB          # the code 8 step is 1.3 LSB
    value, _ = dnl.dnl(currents)
    lsb = (currents[-1] - currents[0]) / 15
    assert value == pytest.approx(1.3 * LSB / lsb - 1, rel=1e-6)
    assert 0.25 < value < 0.35


def dnl_table(sink, source):
    codes = np.arange(16, dtype=float)
    return {"code": codes, "isink": sink, "code_again": codes, "isource": source}


@pytest.mark.parametrize("bad_phase", ["isink", "isource"])
def test_dnl_takes_worse_phase(bad_phase):
    table = dnl_table(ramp(), ramp())
    table[bad_phase] = ramp().copy()
    table[bad_phase][4:] += 0.2 * LSB
    figures = dnl.measure(table)
    assert figures["dnl_lsb"] == pytest.approx(figures[f"dnl_{bad_phase[1:]}_lsb"])
    assert figures["dnl_lsb"] > 0.15


def test_falling_current_is_refused():
    with pytest.raises(MeasureError):
        dnl.dnl(ramp()[::-1])


def test_wrong_code_count_is_refused():
    with pytest.raises(MeasureError):
        dnl.dnl(ramp()[:15])


def test_dnl_table_as_written_by_wrdata(tmp_path):
    path = tmp_path / "dnl.txt"
    rows = [f" {code:.10e}  {sink:.10e}  {code:.10e}  {sink * 1.001:.10e} " for code, sink in enumerate(ramp())]
    path.write_text("\n".join(rows) + "\n")
    figures = dnl.measure(read_table(str(path), dnl.COLUMNS, columns=dnl.COLUMNS))
    assert figures["lsb_sink_ua"] == pytest.approx(8.0, rel=1e-6)
    assert figures["lsb_source_ua"] == pytest.approx(8.008, rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_dnl_table_garbled_fails(tmp_path):
    path = tmp_path / "dnl.txt"
    path.write_text("0 1e-6 0 1e-6\n1 2e-6 1 nope\n2 3e-6 2 3e-6\n")
    with pytest.raises(MeasureError):
        read_table(str(path), dnl.COLUMNS, columns=dnl.COLUMNS)


def test_dnl_table_with_missing_codes_fails():
    table = dnl_table(ramp(), ramp())
    table["code"] = np.arange(1, 17, dtype=float)
    with pytest.raises(MeasureError):
        dnl.measure(table)


# LEAKAGE

MS = 1e-3
LEVEL_VOLTS = {"low": 0.9, "mid": 2.5, "high": 4.1}
ARMED_LEVELS = [(0.0004, 10.4, "mid"), (10.4, 20.4, "low"), (20.4, 30.4, "high")]
EN_LOW_LEVELS = [(30.4, 40.42, "mid"), (40.42, 50.42, "low"), (50.42, 60.42, "high")]


def leakage_record(tmp_path, armed_na, en_low_na, tail_na=0.0, tau_ms=1.0, pulse_ua=(120.0, 120.0),
                   done_ms=0.29):
    """Leakage levels are given as {level: nA}; each level starts with a tail decaying with tau."""
    time = np.unique(np.concatenate((np.linspace(0, 1 * MS, 1001), np.linspace(1 * MS, 60.42 * MS, 5943),
                                     [level[0] * MS + offset for level in ARMED_LEVELS + EN_LOW_LEVELS
                                      for offset in (-5e-9, 5e-9)])))
    force = np.full_like(time, 2.5)
    current = np.zeros_like(time)
    for levels, values in ((ARMED_LEVELS, armed_na), (EN_LOW_LEVELS, en_low_na)):
        for start, stop, name in levels:
            inside = (time > start * MS) & (time <= stop * MS)
            force[inside] = LEVEL_VOLTS[name]
            decay = np.exp(-(time[inside] - start * MS) / (tau_ms * MS))
            current[inside] = (values[name] + tail_na * decay) * 1e-9
    force[time < 5e-6] = 2.5 * time[time < 5e-6] / 5e-6
    cath = VLOGIC * ((time > 340 * US) & (time < 360 * US))
    anod = VLOGIC * ((time > 370 * US) & (time < 390 * US))
    current[cath > 0] = pulse_ua[0] * 1e-6        # into the pin
    current[anod > 0] = -pulse_ua[1] * 1e-6
    en = VLOGIC * ((time > 20 * US) & (time < 30.402 * MS))
    done = VLOGIC * ((time > done_ms * MS) & (time < 30.405 * MS))
    return write(tmp_path / "leakage.txt", {"time": time, "v(vdd18)": np.full_like(time, VLOGIC),
                                            "v(en)": en, "v(cal_done)": done, "v(ph_cath)": cath,
                                            "v(ph_anod)": anod, "v(force)": force, "i(velec)": current})


def leakage_figures(path):
    return leakage.measure(read_table(path, leakage.COLUMNS))


def test_leakage_known_values(tmp_path):
    path = leakage_record(tmp_path, {"low": 0.2, "mid": -3.0, "high": 1.5},
                          {"low": 1.0, "mid": -2.0, "high": 0.5}, tail_na=20.0)
    figures = leakage_figures(path)
    assert figures["leak_armed_low_na"] == pytest.approx(0.2, rel=0.01)
    assert figures["leak_armed_mid_na"] == pytest.approx(3.0, rel=0.01)
    assert figures["leak_armed_high_na"] == pytest.approx(1.5, rel=0.01)
    assert figures["leak_armed_na"] == pytest.approx(3.0, rel=0.01)
    assert figures["leak_en_low_na"] == pytest.approx(2.0, rel=0.01)
    assert figures["idle_leakage_na"] == pytest.approx(3.0, rel=0.01)
    assert figures["pulse_cath_ua"] == pytest.approx(120.0, rel=1e-3)


@pytest.mark.parametrize("armed, en_low, worst", [(4.0, 0.1, 4.0), (0.1, 4.0, 4.0)])
def test_leakage_worst_in_either_state(tmp_path, armed, en_low, worst):
    path = leakage_record(tmp_path, {"low": 0.1, "mid": 0.2, "high": armed},
                          {"low": en_low, "mid": 0.2, "high": 0.1})
    assert leakage_figures(path)["idle_leakage_na"] == pytest.approx(worst, rel=0.01)


def test_leakage_still_settling_fails(tmp_path):
    path = leakage_record(tmp_path, {"low": 0.1, "mid": 0.1, "high": 0.1},
                          {"low": 0.1, "mid": 0.1, "high": 0.1}, tail_na=50.0, tau_ms=4.0)
    with pytest.raises(MeasureError):
        leakage_figures(path)


def test_leakage_without_a_pulse_fails(tmp_path):
    path = leakage_record(tmp_path, {"low": 0.1, "mid": 0.1, "high": 0.1},
                          {"low": 0.1, "mid": 0.1, "high": 0.1}, pulse_ua=(0.0, 120.0))
    with pytest.raises(MeasureError):
        leakage_figures(path)


def test_leakage_without_armed_state_fails(tmp_path):
    path = leakage_record(tmp_path, {"low": 1.0, "mid": 1.0, "high": 1.0},
                          {"low": 1.0, "mid": 1.0, "high": 1.0}, done_ms=61.0)
    with pytest.raises(MeasureError):
        leakage_figures(path)


def test_leakage_garbled_fails(tmp_path):
    path = leakage_record(tmp_path, {"low": 1.0, "mid": 1.0, "high": 1.0},
                          {"low": 1.0, "mid": 1.0, "high": 1.0})
    lines = open(path).read().splitlines()
    lines[300] = lines[300].replace("e", "?", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_table(path, leakage.COLUMNS)


# STARTUP

def integrator_reset(time, en_us, shift_us=0.0):
    """Reset held through the settle and the first trial's reset, then set by each decision."""
    reset = ((time > (en_us + 2.5) * US) & (time < (en_us + 68.5 + shift_us) * US)).astype(float)
    for trial in range(8):
        decision = en_us + 84.5 + shift_us + 18 * trial
        reset[(time > decision * US) & (time < (decision + 4) * US)] = 1.0
    return VLOGIC * reset


def startup_record(tmp_path, stray_na=(0.0, 0.0, 0.0), done_us=(330, 770, 1210), hold_na=0.0,
                   trims=(33, 33, 33), shift_us=0.0, vdd_late_us=1006.0):
    time = np.linspace(0, 1240 * US, 124001)
    vdd = pwl(time, [(0, 0), (60, 0), (70, 5), (410, 5), (420, 0), (440, 0), (450, 5), (850, 5),
                     (860, 0), (vdd_late_us, 0), (vdd_late_us + 10, 5), (1240, 5)])
    logic = pwl(time, [(0, 0), (10, 1.8), (410, 1.8), (420, 0), (500, 0), (510, 1.8), (850, 1.8),
                       (860, 0), (880, 0), (890, 1.8), (1240, 1.8)])
    en = pwl(time, [(0, 0), (80, 0), (80.01, 1.8), (400, 1.8), (400.01, 0), (520, 0), (520.01, 1.8),
                    (840, 1.8), (840.01, 0), (920, 0), (920.01, 1.8), (1240, 1.8)])
    reset = integrator_reset(time, 80) + integrator_reset(time, 520) + integrator_reset(time, 920, shift_us)
    done = np.zeros_like(time)
    current = np.zeros_like(time)
    bits = {bit: np.zeros_like(time) for bit in range(6)}
    windows = [(70, 400), (510, 840), (vdd_late_us + 10, 1240)]
    holds = [(40, 60), (480, 500), (985, vdd_late_us)]
    for (start, stop), finish, stray, (h0, h1), trim in zip(windows, done_us, stray_na, holds, trims):
        inside = (time > finish * US) & (time < stop * US)
        done[inside] = 1.8
        for bit in range(6):
            bits[bit][inside] = 1.8 * (trim >> bit & 1)
        current[(time > start * US) & (time < finish * US)] = stray * 1e-9
        current[(time > h0 * US) & (time < h1 * US)] = hold_na * 1e-9
    columns = {"time": time, "v(vdd)": vdd, "v(vdd18)": logic, "v(en)": en, "v(cal_done)": done,
               "i(velec)": current, "v(xchan.int_rst18)": reset}
    for bit in range(6):
        columns[f"v(trim{bit})"] = bits[bit]
    return write(tmp_path / "startup.txt", columns)


def test_startup_known_charge(tmp_path):
    # 10 nA for 260 us from settled supplies to done is 2.6 pC.
    path = startup_record(tmp_path, stray_na=(10.0, 0.0, 0.0))
    figures = startup.measure(read_table(path, startup.COLUMNS))
    assert figures["stray_vdd18_first_pc"] == pytest.approx(2.6, rel=0.01)
    assert figures["stray_charge_pc"] == pytest.approx(2.6, rel=0.01)
    assert "stray_vdd18_first_en_early_pc" in figures
    assert "stray_vdd_first_pc" in figures


@pytest.mark.parametrize("strays", [(10.0, 30.0, 0.0), (30.0, 10.0, 0.0)])
def test_startup_takes_worse_case(tmp_path, strays):
    path = startup_record(tmp_path, stray_na=strays)
    figures = startup.measure(read_table(path, startup.COLUMNS))
    assert figures["stray_charge_pc"] == pytest.approx(30.0 * 260e-3, rel=0.01)


def test_startup_one_supply_current(tmp_path):
    path = startup_record(tmp_path, hold_na=-7.0)
    figures = startup.measure(read_table(path, startup.COLUMNS))
    assert figures["one_supply_leak_na"] == pytest.approx(7.0, rel=0.01)


def test_calibration_before_vdd_fails(tmp_path):
    path = startup_record(tmp_path, done_us=(330, 770, 1010))
    with pytest.raises(MeasureError):
        startup.measure(read_table(path, startup.COLUMNS))


@pytest.mark.parametrize("trims", [(33, 33, 36), (36, 33, 33)])
def test_startup_trim_spread(tmp_path, trims):
    path = startup_record(tmp_path, trims=trims)
    figures = startup.measure(read_table(path, startup.COLUMNS))
    assert figures["trim_spread_lsb"] == 3
    assert figures["trim_vdd_first"] == trims[1]


def test_vdd_between_the_first_two_decisions(tmp_path):
    figures = startup.measure(read_table(startup_record(tmp_path), startup.COLUMNS))
    assert figures["en_early_first_decision_us"] == pytest.approx(84.5, abs=0.05)
    assert figures["en_early_second_decision_us"] == pytest.approx(102.5, abs=0.05)
    assert figures["en_early_vdd_settled_us"] == pytest.approx(95.5, abs=0.05)


@pytest.mark.parametrize("shift_us, vdd_late_us", [(-20.0, 1006.0), (7.0, 1006.0), (0.0, 996.0),
                                                   (0.0, 1016.0)])
def test_vdd_outside_the_first_two_decisions_fails(tmp_path, shift_us, vdd_late_us):
    path = startup_record(tmp_path, shift_us=shift_us, vdd_late_us=vdd_late_us)
    with pytest.raises(MeasureError):
        startup.measure(read_table(path, startup.COLUMNS))


def test_startup_without_integrator_reset_fails(tmp_path):
    table = read_table(startup_record(tmp_path), startup.COLUMNS)
    table["v(xchan.int_rst18)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        startup.measure(table)


def test_startup_garbled_fails(tmp_path):
    path = tmp_path / "startup.txt"
    lines = open(startup_record(tmp_path)).read().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_table(str(path), startup.COLUMNS)

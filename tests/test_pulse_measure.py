import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import pulse  # noqa: E402
from waveform import MeasureError, read_table  # noqa: E402

US = 1e-6
VLOGIC = 1.8


EDGE = 0.1 * US


def step(time, start, stop):
    """1 from start to stop, with linear 100 ns edges centred on both."""
    return np.clip((time - start) / EDGE + 0.5, 0, 1) - np.clip((time - stop) / EDGE + 0.5, 0, 1)


def record(tmp_path, pulses, cal_done_us=140.0, trim=0b100101, supply_ua=40.0, gap_us=20.0,
           extra=(), delays=None, name="pulse.txt"):
    """A pulse-bench table: pulses are (code, cathodic uA, anodic uA, cathodic first).

    extra holds (start, stop, uA) blocks of electrode current in us from the first phase
    edge of each pulse. delays gives (rise, fall) delays in ns of each phase's current
    behind its enable, keyed "cath" and "anod", for every pulse or as a list by pulse.
    """
    if not isinstance(delays, list):
        delays = [delays or {}] * len(pulses)
    length = 160 + 260 * len(pulses)
    time = np.linspace(0, length * US, 40 * length + 1)
    en = step(time, 10 * US, 2 * length * US)
    done = step(time, cal_done_us * US, 2 * length * US)
    cath = np.zeros_like(time)
    anod = np.zeros_like(time)
    current = np.zeros_like(time)
    code_bits = {bit: np.zeros_like(time) for bit in range(4)}

    for index, (code, i_cath, i_anod, cathodic_first) in enumerate(pulses):
        base = (160 + 260 * index) * US
        first, second = (base, base + (100 + gap_us) * US)
        cath_start, anod_start = (first, second) if cathodic_first else (second, first)
        cath += step(time, cath_start, cath_start + 100 * US)
        anod += step(time, anod_start, anod_start + 100 * US)
        rise, fall = (value * 1e-9 for value in delays[index].get("cath", (0, 0)))
        current -= i_cath * US * step(time, cath_start + rise, cath_start + 100 * US + fall)
        rise, fall = (value * 1e-9 for value in delays[index].get("anod", (0, 0)))
        current += i_anod * US * step(time, anod_start + rise, anod_start + 100 * US + fall)
        for start, stop, amps in extra:
            current += amps * US * step(time, base + start * US, base + stop * US)
        for bit in range(4):
            if code >> bit & 1:
                code_bits[bit] += step(time, base - 20 * US, base + 240 * US)

    columns = {
        "time": time, "v(vdd18)": np.full_like(time, VLOGIC), "v(en)": VLOGIC * en,
        "v(cal_done)": VLOGIC * done, "v(ph_cath)": VLOGIC * cath, "v(ph_anod)": VLOGIC * anod,
        "v(range1)": np.zeros_like(time), "v(range0)": np.full_like(time, VLOGIC),
        "i(velec)": current, "i(vvdd)": np.full_like(time, -supply_ua * US * 0.75),
        "i(vvdd18)": np.full_like(time, -supply_ua * US * 0.25),
    }
    for bit in range(4):
        columns[f"v(code{bit})"] = VLOGIC * code_bits[bit]
    for bit in range(6):
        columns[f"v(trim{bit})"] = np.full_like(time, VLOGIC * (trim >> bit & 1))

    path = tmp_path / name
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[n] for n in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def measure(path):
    return pulse.measure(read_table(str(path), pulse.COLUMNS))


def test_balanced_pulse_known_mismatch(tmp_path):
    figures = measure(record(tmp_path, [(15, 120.0, 120.6, True)]))
    assert figures["mismatch_code15_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["amplitude_error_pct"] == pytest.approx(0.5, abs=0.01)


def test_calibration_time_supply_and_trim(tmp_path):
    figures = measure(record(tmp_path, [(15, 120.0, 120.0, True)], cal_done_us=140.0, supply_ua=40.0))
    assert figures["cal_done_us"] == pytest.approx(130.0, abs=0.1)
    assert figures["cal_supply_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["trim_code"] == 0b100101


def test_half_amplitude_is_fifty_percent_error(tmp_path):
    figures = measure(record(tmp_path, [(15, 60.0, 60.0, True)]))
    assert figures["amplitude_error_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["mismatch_code15_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("i_cath, i_anod", [(114.0, 120.0), (120.0, 114.0)])
def test_amplitude_error_takes_worse_phase(tmp_path, i_cath, i_anod):
    figures = measure(record(tmp_path, [(15, i_cath, i_anod, True)]))
    assert figures["amplitude_error_pct"] == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("order", [(0.6, 1.2), (1.2, 0.6)])
def test_worst_pulse_of_one_code_is_kept(tmp_path, order):
    pulses = [(15, 120.0, 120.0 * (1 + share / 100), True) for share in order]
    figures = measure(record(tmp_path, pulses))
    assert figures["mismatch_code15_pct"] == pytest.approx(1.2, abs=0.01)


def test_codes_are_read_from_the_pins(tmp_path):
    pulses = [(15, 120.0, 120.0, True), (8, 64.0, 64.32, True), (4, 32.0, 31.84, True)]
    figures = measure(record(tmp_path, pulses))
    assert figures["mismatch_code8_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["mismatch_code4_pct"] == pytest.approx(0.5, abs=0.01)


# CHARGE OUTSIDE THE PHASES
# 30 pC beside 12 nC phases is 0.25 %. A window held inside the enables misses each of them.

QUARTER = 30.0       # uA for 1 us


def test_charge_before_the_cathodic_edge_counts(tmp_path):
    extra = [(-1.5, -0.5, -QUARTER)]
    figures = measure(record(tmp_path, [(15, 120.0, 120.0, True)], extra=extra))
    assert figures["mismatch_code15_pct"] == pytest.approx(0.25, abs=0.005)


@pytest.mark.parametrize("gap_us, block", [(20.0, (105.0, 106.0)), (20.0, (113.0, 114.0)),
                                           (2.0, (100.5, 101.5)), (2.0, (100.1, 101.1))])
@pytest.mark.parametrize("sign", [1, -1])
def test_charge_in_the_gap_counts(tmp_path, gap_us, block, sign):
    extra = [(block[0], block[1], sign * QUARTER)]
    figures = measure(record(tmp_path, [(15, 120.0, 120.0, True)], gap_us=gap_us, extra=extra))
    assert figures["mismatch_code15_pct"] == pytest.approx(0.25, abs=0.005)


@pytest.mark.parametrize("gap_us", [20.0, 2.0])
def test_charge_after_the_anodic_edge_counts(tmp_path, gap_us):
    end = 200 + gap_us
    extra = [(end + 10.0, end + 11.0, QUARTER)]
    figures = measure(record(tmp_path, [(15, 120.0, 120.0, True)], gap_us=gap_us, extra=extra))
    assert figures["mismatch_code15_pct"] == pytest.approx(0.25, abs=0.005)


def test_tails_that_cancel_leave_no_mismatch(tmp_path):
    extra = [(-1.5, -0.5, -QUARTER), (100.5, 101.5, QUARTER), (212.0, 213.0, -QUARTER),
             (214.0, 215.0, QUARTER)]
    figures = measure(record(tmp_path, [(15, 120.0, 120.0, True)], gap_us=2.0, extra=extra))
    assert figures["mismatch_code15_pct"] == pytest.approx(0.0, abs=0.005)


# WIDTH ERRORS OF THE TWO PHASE PATHS

@pytest.mark.parametrize("gap_us", [20.0, 2.0])
def test_width_errors_known(tmp_path, gap_us):
    delays = {"cath": (30, 80), "anod": (40, 20)}
    figures = measure(record(tmp_path, [(15, 120.0, 120.0, True)], gap_us=gap_us, delays=delays))
    assert figures["width_error_cath_ns"] == pytest.approx(50.0, abs=1.0)
    assert figures["width_error_anod_ns"] == pytest.approx(-20.0, abs=1.0)
    assert figures["width_error_diff_ns"] == pytest.approx(70.0, abs=1.0)
    assert figures["width_error_skew_ns"] == pytest.approx(70.0, abs=1.0)


@pytest.mark.parametrize("delays, diff", [({"cath": (0, 60)}, 60.0), ({"anod": (0, 60)}, -60.0)])
def test_width_error_difference_sign(tmp_path, delays, diff):
    figures = measure(record(tmp_path, [(15, 120.0, 120.0, True)], delays=delays))
    assert figures["width_error_diff_ns"] == pytest.approx(diff, abs=1.0)
    assert figures["width_error_skew_ns"] == pytest.approx(abs(diff), abs=1.0)


def test_width_error_comes_from_code_15(tmp_path):
    pulses = [(15, 120.0, 120.0, True), (8, 64.0, 64.0, True)]
    delays = [{"cath": (0, 40)}, {"anod": (0, 90)}]
    figures = measure(record(tmp_path, pulses, delays=delays))
    assert figures["width_error_diff_ns"] == pytest.approx(40.0, abs=1.0)


def test_current_without_an_edge_pair_fails():
    time = np.linspace(0, 10 * US, 101)
    with pytest.raises(MeasureError):
        pulse.current_width(time, np.zeros_like(time), 0, 10 * US, 1e-6)


def test_anodic_first_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        measure(record(tmp_path, [(15, 120.0, 120.0, False)]))


def test_no_pulse_after_calibration_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        measure(record(tmp_path, [(15, 120.0, 120.0, True)], cal_done_us=400.0))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"), pulse.COLUMNS)


def test_garbled_line_fails(tmp_path):
    path = record(tmp_path, [(15, 120.0, 120.0, True)])
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_table(str(path), pulse.COLUMNS)


def test_short_line_fails(tmp_path):
    path = record(tmp_path, [(15, 120.0, 120.0, True)])
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_table(str(path), pulse.COLUMNS)


def test_missing_column_fails(tmp_path):
    path = record(tmp_path, [(15, 120.0, 120.0, True)])
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i(velec)", "i(vother)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_table(str(path), pulse.COLUMNS)


def test_record_cut_short_inside_a_pulse_fails(tmp_path):
    # A transient that stopped early leaves a partial table: no figure may come from it.
    path = record(tmp_path, [(15, 120.0, 120.0, True), (8, 64.0, 64.0, True)])
    lines = path.read_text().splitlines()
    cut = next(i for i, line in enumerate(lines[1:], start=1) if float(line.split()[0]) > 300e-6)
    path.write_text("\n".join(lines[:cut]) + "\n")
    with pytest.raises(MeasureError):
        measure(path)

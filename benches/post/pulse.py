"""Calibration and charge balance of the whole channel, from the pulse bench's record."""

import numpy as np

from waveform import MeasureError, crossings, integral, mean, run, table_in_run, value_at

UNIT_AMPS = 4e-6
BEFORE_US = 2.0          # window opens ahead of the phase-enable edge
AFTER_US = 15.0          # window closes after the anodic enable falls
SETTLE_US = 20.0         # plateau starts this long into a phase
TAIL_US = 10.0           # and ends this long before its end

COLUMNS = ["time", "v(vdd18)", "v(en)", "v(cal_done)", "v(ph_cath)", "v(ph_anod)",
           "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(range1)", "v(range0)",
           "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
           "i(velec)", "i(vvdd)", "i(vvdd18)"]


def edges(table, name, rising):
    level = table[name] - 0.5 * table["v(vdd18)"]
    return crossings(table["time"], level, 0.0, rising)


def first_after(times, after, what):
    later = times[times > after]
    if later.size == 0:
        raise MeasureError(f"no {what} after {after * 1e6:.1f} us")
    return float(later[0])


def word(table, names, when):
    value = 0
    for name in names:
        level = value_at(table["time"], table[name], when)
        half = 0.5 * value_at(table["time"], table["v(vdd18)"], when)
        value = 2 * value + (1 if level > half else 0)
    return value


def phases(table, start):
    """(cathodic rise, cathodic fall, anodic rise, anodic fall) of each pulse after start."""
    cath_rise = edges(table, "v(ph_cath)", True)
    cath_fall = edges(table, "v(ph_cath)", False)
    anod_rise = edges(table, "v(ph_anod)", True)
    anod_fall = edges(table, "v(ph_anod)", False)
    found = []
    for rise in cath_rise[cath_rise > start]:
        fall = first_after(cath_fall, rise, "cathodic enable fall")
        a_rise = first_after(anod_rise, fall, "anodic enable rise")
        a_fall = first_after(anod_fall, a_rise, "anodic enable fall")
        found.append((float(rise), fall, a_rise, a_fall))
    if not found:
        raise MeasureError("no pulse after calibration")
    return found


def current_width(time, current, start, stop, level):
    """From the first rise of current through level to its last fall, inside start..stop."""
    inside = (time >= start) & (time <= stop)
    rises = crossings(time[inside], current[inside], level, True)
    falls = crossings(time[inside], current[inside], level, False)
    if rises.size == 0 or falls.size == 0 or falls[-1] <= rises[0]:
        raise MeasureError(f"no current edge pair through {level:.3g} A in {start * 1e6:.1f}..{stop * 1e6:.1f} us")
    return float(falls[-1] - rises[0])


def measure_pulse(table, pulse, stop_limit):
    time = table["time"]
    current = table["i(velec)"]           # positive out of the channel into the electrode
    cath_rise, cath_fall, anod_rise, anod_fall = pulse
    us = 1e-6
    start = cath_rise - BEFORE_US * us
    middle = 0.5 * (cath_fall + anod_rise)     # the gap's charge counts either way
    stop = min(anod_fall + AFTER_US * us, stop_limit)

    q_cath = integral(time, current, start, middle)
    q_anod = integral(time, current, middle, stop)
    if q_cath >= 0 or q_anod <= 0:
        raise MeasureError(f"phase polarity wrong at {cath_rise / us:.1f} us "
                           f"(cathodic {q_cath:.3g} C, anodic {q_anod:.3g} C)")

    i_cath = -mean(time, current, cath_rise + SETTLE_US * us, cath_fall - TAIL_US * us)
    i_anod = mean(time, current, anod_rise + SETTLE_US * us, anod_fall - TAIL_US * us)
    code = word(table, ["v(code3)", "v(code2)", "v(code1)", "v(code0)"], cath_rise)
    span = word(table, ["v(range1)", "v(range0)"], cath_rise)
    nominal = UNIT_AMPS * 2 ** span * code
    if nominal == 0:
        raise MeasureError(f"pulse at {cath_rise / us:.1f} us has code 0")

    # Width errors: electrode current above half its plateau, less the enable's width.
    cath_width = current_width(time, -current, start, middle, 0.5 * i_cath)
    anod_width = current_width(time, current, middle, stop, 0.5 * i_anod)
    cath_error = cath_width - (cath_fall - cath_rise)
    anod_error = anod_width - (anod_fall - anod_rise)

    return {
        "code": code,
        "mismatch_pct": 100 * abs(q_cath + q_anod) / abs(q_cath),
        "error_pct": 100 * max(abs(i_cath - nominal), abs(i_anod - nominal)) / nominal,
        "cath_ua": i_cath * 1e6,
        "anod_ua": i_anod * 1e6,
        "edge_cath_pc": (abs(q_cath) - i_cath * (cath_fall - cath_rise)) * 1e12,
        "edge_anod_pc": (q_anod - i_anod * (anod_fall - anod_rise)) * 1e12,
        "width_error_cath_ns": cath_error * 1e9,
        "width_error_anod_ns": anod_error * 1e9,
    }


def measure(table):
    time = table["time"]
    en_rise = first_after(edges(table, "v(en)", True), time[0], "enable rise")
    cal_done = first_after(edges(table, "v(cal_done)", True), en_rise, "calibration done")
    supply = -(table["i(vvdd)"] + table["i(vvdd18)"])
    figures = {
        "cal_done_us": (cal_done - en_rise) * 1e6,
        "cal_supply_ua": mean(time, supply, en_rise, cal_done) * 1e6,
        "pre_cal_charge_pc": integral(time, np.abs(table["i(velec)"]), time[0], cal_done) * 1e12,
        "trim_code": word(table, ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"],
                          cal_done + 1e-6),
    }

    pulses = phases(table, cal_done)
    starts = [pulse[0] - BEFORE_US * 1e-6 for pulse in pulses[1:]] + [time[-1]]
    worst = {}
    for pulse, limit in zip(pulses, starts):
        result = measure_pulse(table, pulse, limit)
        code = result["code"]
        if code not in worst or result["mismatch_pct"] > worst[code]["mismatch_pct"]:
            worst[code] = result

    for code in sorted(worst, reverse=True):
        figures[f"mismatch_code{code}_pct"] = worst[code]["mismatch_pct"]
    if 15 not in worst:
        raise MeasureError("no pulse at code 15")
    full = worst[15]
    figures.update({
        "amplitude_error_pct": full["error_pct"],
        "cath_code15_ua": full["cath_ua"],
        "anod_code15_ua": full["anod_ua"],
        "edge_cath_pc": full["edge_cath_pc"],
        "edge_anod_pc": full["edge_anod_pc"],
        "width_error_cath_ns": full["width_error_cath_ns"],
        "width_error_anod_ns": full["width_error_anod_ns"],
        "width_error_diff_ns": full["width_error_cath_ns"] - full["width_error_anod_ns"],
        "width_error_skew_ns": abs(full["width_error_cath_ns"] - full["width_error_anod_ns"]),
    })
    return figures


if __name__ == "__main__":
    run(lambda: measure(table_in_run("pulse.txt", COLUMNS)))

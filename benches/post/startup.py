"""Electrode charge through power-up, from the startup bench's record."""

import numpy as np

from waveform import MeasureError, crossings, integral, mean, run, table_in_run, value_at

TRIM = ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
COLUMNS = ["time", "v(vdd)", "v(vdd18)", "v(en)", "v(cal_done)", "i(velec)"] + TRIM + ["v(xchan.int_rst18)"]
SETTLED = 0.95           # share of the final supply that counts as settled
STARTED = 0.05           # share that counts as the start of a ramp
HOLD_US = 10.0           # one supply alone: current averaged over this long
GUARD_US = 1.0           # and ending this long before the second ramp


def rises(table, name, share):
    signal = table[name]
    return crossings(table["time"], signal, share * np.max(signal), True)


def trim_at(table, when):
    code = 0
    for name in TRIM:
        high = value_at(table["time"], table[name], when) > 0.5 * value_at(table["time"], table["v(vdd18)"], when)
        code = 2 * code + int(high)
    return code


def logic_edges(table, name, rising):
    return crossings(table["time"], table[name] - 0.5 * table["v(vdd18)"], 0.0, rising)


def decisions(table, en_rise):
    """Times of the first two trial decisions after en_rise.

    The integrator reset is set on entry to the settle, released inside the first trial, and
    set again by every decision.
    """
    falls = logic_edges(table, "v(xchan.int_rst18)", False)
    falls = falls[falls > en_rise]
    if falls.size == 0:
        raise MeasureError(f"integrator reset never released after EN at {en_rise * 1e6:.1f} us")
    rises = logic_edges(table, "v(xchan.int_rst18)", True)
    rises = rises[rises > falls[0]]
    if rises.size < 2:
        raise MeasureError(f"fewer than two trial decisions after EN at {en_rise * 1e6:.1f} us")
    return float(rises[0]), float(rises[1])


def measure(table):
    time = table["time"]
    current = np.abs(table["i(velec)"])
    vdd_up, logic_up = rises(table, "v(vdd)", SETTLED), rises(table, "v(vdd18)", SETTLED)
    vdd_start, logic_start = rises(table, "v(vdd)", STARTED), rises(table, "v(vdd18)", STARTED)
    en_rise = crossings(time, table["v(en)"] - 0.5 * table["v(vdd18)"], 0.0, True)
    done_rise = crossings(time, table["v(cal_done)"] - 0.5 * table["v(vdd18)"], 0.0, True)
    if not len(vdd_up) == len(logic_up) == len(vdd_start) == len(logic_start) > 0:
        raise MeasureError("supply ramps do not pair up into power-up cases")

    figures = {}
    early_cases = 0
    strays, ramps, holds, trims = [], [], [], []
    for case in range(len(vdd_up)):
        start = min(vdd_start[case], logic_start[case])
        settled = max(vdd_up[case], logic_up[case])
        second_start = max(vdd_start[case], logic_start[case])
        done = done_rise[done_rise > start]
        if done.size == 0:
            raise MeasureError(f"case {case + 1}: calibration never done")
        if done[0] < settled:
            raise MeasureError(f"case {case + 1}: calibration done before both supplies settled")
        enabled = en_rise[(en_rise > start) & (en_rise < done[0])]
        early = enabled.size > 0 and enabled[0] < settled
        first = "vdd18_first" if logic_start[case] < vdd_start[case] else "vdd_first"
        label = f"{first}_en_early" if early else first

        # EN before VDD: VDD must come up between the first two decisions, so that the
        # first is taken dead and the verification runs on transistors.
        if early:
            early_cases += 1
            first_decision, second_decision = decisions(table, enabled[0])
            if not (first_decision < vdd_start[case] and vdd_up[case] < second_decision):
                raise MeasureError(f"case {case + 1}: VDD ramp {vdd_start[case] * 1e6:.1f}.."
                                   f"{vdd_up[case] * 1e6:.1f} us is not between the decisions at "
                                   f"{first_decision * 1e6:.1f} and {second_decision * 1e6:.1f} us")
            figures["en_early_first_decision_us"] = (first_decision - enabled[0]) * 1e6
            figures["en_early_second_decision_us"] = (second_decision - enabled[0]) * 1e6
            figures["en_early_vdd_settled_us"] = (vdd_up[case] - enabled[0]) * 1e6

        stray = integral(time, current, settled, done[0]) * 1e12
        ramp = integral(time, current, start, settled) * 1e12
        hold_end = second_start - GUARD_US * 1e-6
        hold = mean(time, current, hold_end - HOLD_US * 1e-6, hold_end) * 1e9
        figures[f"stray_{label}_pc"] = stray
        figures[f"ramp_{label}_pc"] = ramp
        figures[f"one_supply_{label}_na"] = hold
        trims.append(trim_at(table, done[0] + 1e-6))
        figures[f"trim_{label}"] = trims[-1]
        strays.append(stray)
        ramps.append(ramp)
        holds.append(hold)

    if early_cases != 1:
        raise MeasureError(f"{early_cases} power-up cases with EN before VDD, expected 1")
    figures["stray_charge_pc"] = max(strays)
    figures["ramp_charge_pc"] = max(ramps)
    figures["one_supply_leak_na"] = max(holds)
    figures["trim_spread_lsb"] = max(trims) - min(trims)
    return figures


if __name__ == "__main__":
    run(lambda: measure(table_in_run("startup.txt", COLUMNS)))

"""Idle electrode leakage, from the leakage bench's record."""

import numpy as np

from waveform import MeasureError, crossings, mean, run, table_in_run

COLUMNS = ["time", "v(vdd18)", "v(en)", "v(cal_done)", "v(ph_cath)", "v(ph_anod)", "v(force)", "i(velec)"]
PLATEAU_US = 2000.0      # a forced level must hold this long
AVERAGE_US = 1000.0      # current averaged over the end of each level
SETTLED_SHARE = 0.01     # largest change from the window before, as a share of the current
SETTLED_FLOOR = 2e-12    # and in amperes, for currents near zero
PULSE_UA = 60.0          # half of code 15 on the 120 uA range
LEVELS = ["low", "mid", "high"]


def plateaus(time, force):
    """(start, stop) of each stretch where the forced voltage holds still."""
    moving = np.abs(np.gradient(force, time)) > 1e3      # V/s
    found = []
    start = None
    for index, still in enumerate(~moving):
        if still and start is None:
            start = time[index]
        if (not still or index == len(time) - 1) and start is not None:
            stop = time[index - 1] if not still else time[index]
            if stop - start >= PLATEAU_US * 1e-6:
                found.append((start, stop))
            start = None
    return found


def phase_current(table, name, sign):
    """Mean electrode current in the middle half of the first phase on the named enable, in uA."""
    time = table["time"]
    level = table[name] - 0.5 * table["v(vdd18)"]
    rises, falls = crossings(time, level, 0.0, True), crossings(time, level, 0.0, False)
    if rises.size == 0 or falls.size == 0 or falls[0] <= rises[0]:
        raise MeasureError(f"no phase on {name}")
    width = falls[0] - rises[0]
    return sign * mean(time, table["i(velec)"], rises[0] + 0.25 * width, falls[0] - 0.25 * width) * 1e6


def settled_current(time, current, stop):
    """Mean current over the last AVERAGE_US before stop, refused if it still drifts."""
    window = AVERAGE_US * 1e-6
    last = mean(time, current, stop - window, stop)
    before = mean(time, current, stop - 2 * window, stop - window)
    if abs(last - before) > SETTLED_SHARE * abs(last) + SETTLED_FLOOR:
        raise MeasureError(f"current still moving at {stop * 1e3:.2f} ms: {before * 1e9:.4g} nA, then "
                           f"{last * 1e9:.4g} nA")
    return last


def measure(table):
    time = table["time"]
    half = 0.5 * table["v(vdd18)"]
    figures = {
        "pulse_cath_ua": phase_current(table, "v(ph_cath)", 1),       # i(velec) flows into the pin
        "pulse_anod_ua": phase_current(table, "v(ph_anod)", -1),
    }
    for name in ("pulse_cath_ua", "pulse_anod_ua"):
        if figures[name] < PULSE_UA:
            raise MeasureError(f"{name} = {figures[name]:.3g}: no code-15 pulse before the idle levels")
    pulse_end = crossings(time, table["v(ph_anod)"] - half, 0.0, False)[0]

    groups = {"armed": {}, "en_low": {}}
    for start, stop in plateaus(time, table["v(force)"]):
        at = np.searchsorted(time, stop) - 1
        if stop < pulse_end or table["v(vdd18)"][at] < 0.9 * np.max(table["v(vdd18)"]):
            continue
        enabled = table["v(en)"][at] > half[at]
        done = table["v(cal_done)"][at] > half[at]
        if not enabled and not done:
            state = "en_low"
        elif enabled and done:
            state = "armed"
        else:
            continue
        level = round(float(np.mean(table["v(force)"][(time > start) & (time < stop)])), 3)
        if level in groups[state]:
            raise MeasureError(f"level {level:.3g} V forced twice in state {state}")
        groups[state][level] = abs(settled_current(time, table["i(velec)"], stop))

    for state, currents in groups.items():
        if len(currents) != len(LEVELS):
            raise MeasureError(f"{len(currents)} forced levels in state {state}, expected {len(LEVELS)}")
        for name, level in zip(LEVELS, sorted(currents)):
            figures[f"leak_{state}_{name}_na"] = currents[level] * 1e9
        figures[f"leak_{state}_na"] = max(currents.values()) * 1e9
    figures["idle_leakage_na"] = max(figures["leak_armed_na"], figures["leak_en_low_na"])
    return figures


if __name__ == "__main__":
    run(lambda: measure(table_in_run("leakage.txt", COLUMNS)))

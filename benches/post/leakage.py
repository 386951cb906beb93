"""Idle electrode leakage, from the leakage bench's record."""

import numpy as np

from waveform import MeasureError, mean, run, table_in_run

COLUMNS = ["time", "v(vdd18)", "v(en)", "v(cal_done)", "v(force)", "i(velec)"]
PLATEAU_US = 15.0        # a forced level must hold this long
AVERAGE_US = 5.0         # current averaged over the end of each level
LEVELS = 3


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


def measure(table):
    time = table["time"]
    half = 0.5 * table["v(vdd18)"]
    groups = {"en_low": [], "armed": []}
    for start, stop in plateaus(time, table["v(force)"]):
        window = (stop - AVERAGE_US * 1e-6, stop)
        at = np.searchsorted(time, stop) - 1
        if table["v(vdd18)"][at] < 0.9 * np.max(table["v(vdd18)"]):
            continue
        enabled = table["v(en)"][at] > half[at]
        done = table["v(cal_done)"][at] > half[at]
        if not enabled and not done:
            state = "en_low"
        elif enabled and done:
            state = "armed"
        else:
            continue
        groups[state].append(abs(mean(time, table["i(velec)"], *window)))

    figures = {}
    for state, currents in groups.items():
        if len(currents) < LEVELS:
            raise MeasureError(f"{len(currents)} forced levels in state {state}, expected {LEVELS}")
        figures[f"leak_{state}_na"] = max(currents) * 1e9
    figures["idle_leakage_na"] = max(figures.values())
    return figures


if __name__ == "__main__":
    run(lambda: measure(table_in_run("leakage.txt", COLUMNS)))

"""Thin-oxide terminal voltages of the DAC and mirror units in the states that hold the bias down."""

import numpy as np

from waveform import MeasureError, crossings, run, table_in_run, value_at

MIRROR = "v(xchan.xmir.xcore.{})"
DAC = "v(xchan.xdac.xcore.{})"
MIRROR_DRAINS = ["diode_d", "base_d", "t5_d", "t4_d", "t3_d", "t2_d", "fine_d", "t1_d", "t0_d", "half_d"]
MIRROR_MIDDLES = {"fine_s1": "fine_d", "half_s1": "half_d"}  # stack middle and the drain above it
DAC_DRAINS = [f"net{k}" for k in range(1, 26)]
TRIM = ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
LOGIC = ["v(vdd)", "v(vdds)", "v(vdd18)", "v(en)", "v(range1)", "v(range0)", "v(cal_done)",
         "v(xchan.bias_on18)"] + TRIM + ["v(xchan.feed)", "v(xchan.vgn)"]
COLUMNS = (["time"] + LOGIC + [MIRROR.format(n) for n in MIRROR_DRAINS + list(MIRROR_MIDDLES)]
           + [DAC.format(n) for n in DAC_DRAINS])

SETTLED = 0.95     # share of a supply's final value that counts as up
DOWN = 0.05        # share that counts as down
SETTLE_US = 5.0    # after an EN edge, for the synchronisers and the bias to follow


def pairs():
    """Terminal pairs of every thin-oxide unit, as (label, first column, second column or None for VSS)."""
    feed, vdds, vgn = "v(xchan.feed)", "v(vdds)", "v(xchan.vgn)"
    found = [("mirror gate-source", vdds, feed), ("dac gate", vgn, None)]
    for name in MIRROR_DRAINS + list(MIRROR_MIDDLES):
        node = MIRROR.format(name)
        found.append((f"mirror {name} to source", vdds, node))
        found.append((f"mirror {name} to gate", feed, node))
    for middle, drain in MIRROR_MIDDLES.items():
        found.append((f"mirror {middle} to {drain}", MIRROR.format(middle), MIRROR.format(drain)))
    for name in DAC_DRAINS:
        node = DAC.format(name)
        found.append((f"dac {name} to source", node, None))
        found.append((f"dac {name} to gate", vgn, node))
    return found


def stress(table):
    """Largest |voltage| over the unit terminal pairs at each time point, and the pair behind it."""
    labels, values = [], []
    for label, first, second in pairs():
        difference = table[first] - (table[second] if second else 0.0)
        labels.append(label)
        values.append(np.abs(difference))
    values = np.array(values)
    return values.max(axis=0), [labels[k] for k in values.argmax(axis=0)]


# Logic levels are read against half the logic supply's highest value, not its value at the
# time: while VDD18 is down, a low output would otherwise cross a threshold that falls with it.
def threshold(table):
    return 0.5 * np.max(table["v(vdd18)"])


def high(table, name, time):
    return value_at(table["time"], table[name], time) > threshold(table)


def edges(table, name, rising):
    return crossings(table["time"], table[name], threshold(table), rising)


def trim_at(table, time):
    code = 0
    for name in TRIM:
        code = 2 * code + int(high(table, name, time))
    return code


def supply_edges(table, name, rising):
    signal = table[name]
    level = (SETTLED if rising else DOWN) * np.max(signal)
    return crossings(table["time"], signal, level, rising)


def windows(table):
    """The bias-down states of the record, checked against the controller's outputs.

    Returns (name, start, stop) for: power-up with VDD18 first and EN low, EN high with
    RANGE 3, IDLE after EN falls in a calibration, LOCKED after a refused calibration with a
    VDD ramp inside it, and power-up with VDD first and EN low.
    """
    time = table["time"]
    settle = SETTLE_US * 1e-6
    en_rise, en_fall = edges(table, "v(en)", True), edges(table, "v(en)", False)
    bias_rise, bias_fall = edges(table, "v(xchan.bias_on18)", True), edges(table, "v(xchan.bias_on18)", False)
    vdd_up, vdd_down = supply_edges(table, "v(vdd)", True), supply_edges(table, "v(vdd)", False)
    logic_up, logic_down = supply_edges(table, "v(vdd18)", True), supply_edges(table, "v(vdd18)", False)
    if len(en_rise) != 2 or len(en_fall) != 2:
        raise MeasureError(f"{len(en_rise)} EN rises and {len(en_fall)} falls, expected 2 of each")
    if len(vdd_up) != 2 or len(vdd_down) != 1 or len(logic_up) != 2 or len(logic_down) != 1:
        raise MeasureError("supply ramps are not VDD18, VDD, VDD down and up, VDD18 down and up")
    found = []

    # VDD18 first, EN low
    if not (logic_up[0] < vdd_up[0] < en_rise[0]):
        raise MeasureError("the first power-up is not VDD18, VDD, then EN")
    if np.any(bias_rise < en_rise[0]):
        raise MeasureError("bias up before the first EN")
    found.append(("vdd18_first", 0.0, en_rise[0]))

    # RANGE 3
    range_fall = edges(table, "v(range1)", False)
    range_fall = range_fall[range_fall > en_rise[0]]
    if range_fall.size == 0 or not (high(table, "v(range1)", en_rise[0] + settle)
                                    and high(table, "v(range0)", en_rise[0] + settle)):
        raise MeasureError("EN did not rise with RANGE 3")
    if np.any((bias_rise > en_rise[0]) & (bias_rise < range_fall[0])):
        raise MeasureError("RANGE 3 started a calibration")
    found.append(("range3", en_rise[0], range_fall[0]))

    # IDLE after EN falls in the settle
    started = bias_rise[(bias_rise > range_fall[0]) & (bias_rise < en_fall[0])]
    stopped = bias_fall[(bias_fall > en_fall[0]) & (bias_fall < en_fall[0] + settle)]
    if started.size != 1 or stopped.size != 1:
        raise MeasureError("RANGE 1 did not start a calibration that the EN fall stopped")
    if not vdd_down[0] > stopped[0]:
        raise MeasureError("VDD fell before the channel went idle")
    found.append(("idle", en_fall[0], vdd_down[0]))

    # LOCKED: the search with VDD down is refused while EN stays high, and VDD returns
    locked_start = en_rise[1]
    started = bias_rise[(bias_rise > locked_start) & (bias_rise < en_fall[1])]
    stopped = bias_fall[(bias_fall > locked_start) & (bias_fall < en_fall[1])]
    if not vdd_down[0] < locked_start:
        raise MeasureError("VDD was up when the refused search began")
    if started.size != 1 or stopped.size != 1 or high(table, "v(cal_done)", en_fall[1] - settle):
        raise MeasureError("the search with VDD down did not end refused")
    if not stopped[0] < vdd_up[1] < en_fall[1] - settle:
        raise MeasureError("VDD did not return while the controller was locked")
    if not high(table, "v(en)", stopped[0] + settle) or high(table, "v(xchan.bias_on18)", en_fall[1] - settle):
        raise MeasureError("the controller left the locked state before EN fell")
    found.append(("locked", stopped[0], en_fall[1]))

    # VDD first, EN low
    if not (en_fall[1] < logic_down[0] < logic_up[1]) or np.any(en_rise > en_fall[1]):
        raise MeasureError("the last power-up is not VDD18 returning after VDD with EN low")
    found.append(("vdd_first", logic_down[0], time[-1]))

    return found


def measure(table):
    peak, worst = stress(table)
    time = table["time"]
    figures = {}
    for name, start, stop in windows(table):
        index = np.nonzero((time >= start) & (time <= stop))[0]
        top = index[np.argmax(peak[index])]
        figures[f"peak_{name}_v"] = float(peak[top])
        print(f"{name}: {peak[top]:.3f} V, {worst[top]}, at {time[top] * 1e6:.1f} us")
        if name in ("idle", "locked"):
            figures[f"trim_{name}"] = trim_at(table, 0.5 * (start + stop))

    # The row takes the whole record, calibration starts and supply ramps included.
    top = int(np.argmax(peak))
    print(f"whole record: {peak[top]:.3f} V, {worst[top]}, at {time[top] * 1e6:.1f} us")
    figures["thin_oxide_idle_peak_v"] = float(peak[top])
    return figures


if __name__ == "__main__":
    run(lambda: measure(table_in_run("idle_stress.txt", COLUMNS)))

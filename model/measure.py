"""Figure reading, charge measures and the controller's trim search, for the model bench."""

import re

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(Exception):
    pass


LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# FIGURES PRINTED BY NGSPICE

def read_figures(text, names):
    """The named 'name = number' lines of an ngspice log; a missing or unparsed one fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} reads '{match.group(2)}'") from None
            if not np.isfinite(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A headerless wrdata table with the given columns (wrdata repeats the time before each vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected {2 * len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


# CHARGE OF ONE BIPHASIC PULSE

def integral(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(trapezoid(y, t))


BEFORE = 2e-6      # window opens ahead of the cathodic edge
AFTER = 15e-6      # and closes after the anodic edge
SETTLE = 20e-6     # plateau starts this long into a phase
TAIL = 10e-6       # and ends this long before its end


def pulse_charges(time, current, cath_rise, cath_fall, anod_rise, anod_fall):
    """Phase charges, plateau currents and the charge each edge adds to its phase.

    current is positive into the electrode. The gap is split at its middle, and each phase
    is split at its own middle into an opening and a closing half, whose charge beyond the
    plateau is the edge charge (signed as the current)."""
    if not cath_rise < cath_fall <= anod_rise < anod_fall:
        raise MeasureError("phase edges out of order")
    gap = 0.5 * (cath_fall + anod_rise)
    start = cath_rise - BEFORE
    stop = anod_fall + AFTER
    result = {"q_cath": integral(time, current, start, gap),
              "q_anod": integral(time, current, gap, stop)}
    for phase, rise, fall, left, right in (("cath", cath_rise, cath_fall, start, gap),
                                           ("anod", anod_rise, anod_fall, gap, stop)):
        plateau = integral(time, current, rise + SETTLE, fall - TAIL) / (fall - rise - SETTLE - TAIL)
        middle = 0.5 * (rise + fall)
        result[f"i_{phase}"] = plateau
        result[f"q_{phase}_open"] = integral(time, current, left, middle) - plateau * (middle - rise)
        result[f"q_{phase}_close"] = integral(time, current, middle, right) - plateau * (fall - middle)
    if result["q_cath"] >= 0 or result["q_anod"] <= 0 or result["i_cath"] >= 0 or result["i_anod"] <= 0:
        raise MeasureError("phase polarity wrong: cathodic charge must be negative, anodic positive")
    return result


def edge_parameters(high, low, span):
    """Fixed charge and time shift of each edge, from pulses at two codes of one range.

    Each edge charge is taken as q + shift x I, with I the phase's plateau current."""
    parameters = {}
    for phase in ("cath", "anod"):
        current_high = high[f"i_{phase}"]
        current_low = low[f"i_{phase}"]
        if abs(current_high - current_low) < 0.1 * abs(current_high):
            raise MeasureError(f"{phase} currents of the two codes are too close to separate the edge terms")
        for edge in ("open", "close"):
            charge_high = high[f"q_{phase}_{edge}"]
            charge_low = low[f"q_{phase}_{edge}"]
            shift = (charge_high - charge_low) / (current_high - current_low)
            parameters[f"shift_{phase}_{edge}_{span}"] = shift
            parameters[f"q_{phase}_{edge}_{span}"] = charge_high - shift * current_high
    return parameters


def mismatch_pct(q_cath, q_anod):
    """Net charge of a pulse over its cathodic charge, in %, signed (positive: anodic larger)."""
    if q_cath >= 0 or q_anod <= 0:
        raise MeasureError("phase polarity wrong")
    return 100 * (q_cath + q_anod) / -q_cath


def worst(values):
    """The key and value of largest magnitude."""
    if not values:
        raise MeasureError("nothing to compare")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


# TRIM SEARCH

CHECK_SIGNS = (1, 0, 0, 0, 1, 0)   # comparator answer expected at each end-code trial


def trim_search(sink_stronger):
    """The controller's search, verification and end-code check.

    sink_stronger(trim) is the comparator's answer with the half-step leg off. Returns the
    accepted trim code, or raises where the controller would refuse the calibration."""
    repeated = False
    while True:
        # successive approximation from the MSB
        trim = 0b100000
        for bit in range(5, -1, -1):
            result = trim & ~(1 << bit) | (int(sink_stronger(trim)) << bit)
            trim = result | (1 << (bit - 1)) if bit else result
        found = trim
        failed = found in (0, 63)

        # verifying pairs, with one step allowed in the first attempt
        stepped = False
        step_down = False
        accepted = None
        while not failed and accepted is None:
            low_read = bool(sink_stronger(found))
            high_read = bool(sink_stronger(found + 1))
            if low_read and not high_read:
                accepted = found
            elif stepped:
                if step_down and low_read and high_read:
                    accepted = found + 1
                elif not step_down and not low_read and not high_read:
                    accepted = found
                else:
                    failed = True
            elif not repeated and not low_read and not high_read and found != 1:
                found, stepped, step_down = found - 1, True, True
            elif not repeated and low_read and high_read and found != 62:
                found, stepped, step_down = found + 1, True, False
            else:
                failed = True

        if not failed:
            for sign in CHECK_SIGNS:
                if int(bool(sink_stronger(0 if sign else 63))) != sign:
                    raise MeasureError("end-code check fails: the comparator's signs at TRIM 0 and 63 are wrong")
            return accepted
        if repeated:
            raise MeasureError("trim search refused twice")
        repeated = True


# CONTROLLER AGAINST THE MODEL

LOGIC_FIGURES = ("failures", "unknown_outputs", "calibrations", "refused", "off_balance",
                 "trim_r0", "trim_r1", "trim_r2", "window_us")


def read_logic(text):
    """Figures of the controller's calibration bench; its FAIL lines must match its count."""
    lines = text.splitlines()
    if "bench complete" not in lines:
        raise MeasureError("the calibration bench did not finish")
    figures = read_figures("\n".join(lines[lines.index("bench complete"):]), LOGIC_FIGURES)
    reported = sum(line.startswith("FAIL") for line in lines)
    if reported != figures["failures"]:
        raise MeasureError(f"the calibration bench printed {reported} FAIL lines and counted "
                           f"{figures['failures']:.0f}")
    return figures


# PULSE SEQUENCE

def pulse_sequence(count, seed):
    """Codes 1 to 15 and ranges 0 to 2, uniform and independent, from a fixed seed."""
    generator = np.random.default_rng(seed)
    codes = generator.integers(1, 16, size=count)
    ranges = generator.integers(0, 3, size=count)
    return codes, ranges

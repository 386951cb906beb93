"""Glitches passed, edge delays and shortest pulse passed, from the deglitch bench's record."""

import numpy as np

from waveform import MeasureError, crossings, run, table_in_run

GLITCH_NS = 100.0        # input pulses and gaps shorter than this are glitches the filter must drop
MAX_DELAY_NS = 500.0     # an output edge later than this after its input edge belongs to none
CLEAN_NS = 500.0         # an edge this far from any glitch gives a delay figure
LONG_NS = 500.0          # pulses at least this long give the width error
SWEEP_WINDOW_NS = 900.0  # an output pulse within this of a sweep pulse's rise is that pulse passed

COLUMNS = ["time", "v(vdd18)", "v(in)", "v(out_buf)", "v(sweep)", "v(sweep_buf)"]


def edges(table, name):
    """Sorted (time, rising) crossings of half the supply."""
    level = table[name] - 0.5 * table["v(vdd18)"]
    time = table["time"]
    found = [(float(t), True) for t in crossings(time, level, 0.0, True)]
    found += [(float(t), False) for t in crossings(time, level, 0.0, False)]
    return sorted(found)


def drop_glitches(input_edges):
    """Remove the shortest pulse or gap below GLITCH_NS until none is left: (kept, removed)."""
    kept = list(input_edges)
    removed = []
    while len(kept) > 1:
        gaps = np.diff([t for t, _ in kept])
        shortest = int(np.argmin(gaps))
        if gaps[shortest] >= GLITCH_NS * 1e-9:
            break
        removed += kept[shortest:shortest + 2]
        del kept[shortest:shortest + 2]
    return kept, removed


def match(expected, output_edges):
    """Pair each output edge with the latest unpaired expected edge of its direction before it."""
    pairs = {}
    stray = 0
    for t_out, rising in output_edges:
        candidates = [i for i, (t_in, r) in enumerate(expected)
                      if r == rising and i not in pairs and 0.0 < t_out - t_in < MAX_DELAY_NS * 1e-9]
        if candidates:
            pairs[candidates[-1]] = t_out
        else:
            stray += 1
    return pairs, stray


def glitch_figures(table):
    input_edges = edges(table, "v(in)")
    if not input_edges:
        raise MeasureError("the input never switched")
    expected, removed = drop_glitches(input_edges)
    if not removed:
        raise MeasureError("no glitch found in the input")
    pairs, stray = match(expected, edges(table, "v(out_buf)"))
    missed = len(expected) - len(pairs)

    def clean(index):
        """Paired, with no glitch near it and no other edge shortly before it."""
        t_in = expected[index][0]
        near_glitch = any(abs(t_in - t) <= CLEAN_NS * 1e-9 for t, _ in removed)
        recent = any(0.0 < t_in - t <= CLEAN_NS * 1e-9 for t, _ in input_edges)
        return index in pairs and not near_glitch and not recent

    delays = {True: [], False: []}
    width_errors = []
    for index, (t_in, rising) in enumerate(expected):
        if clean(index):
            delays[rising].append(pairs[index] - t_in)
        if rising and index + 1 < len(expected) and clean(index) and clean(index + 1):
            t_fall = expected[index + 1][0]
            if t_fall - t_in >= LONG_NS * 1e-9:
                width_errors.append((pairs[index + 1] - t_fall) - (pairs[index] - t_in))
    if not delays[True] or not delays[False] or not width_errors:
        raise MeasureError("no clean edge pair passed the filter")
    worst = max(width_errors, key=abs)
    return {
        "glitch_passed": (stray + 1) // 2,     # a glitch passed leaves two stray edges
        "edges_missed": missed,
        "delay_rise_ns": max(delays[True]) * 1e9,
        "delay_fall_ns": max(delays[False]) * 1e9,
        "width_error_ns": worst * 1e9,
        "width_error_abs_ns": abs(worst) * 1e9,
    }


def shortest_passed(table):
    """Width of the shortest sweep pulse from which every wider one passed, in ns."""
    sweep = edges(table, "v(sweep)")
    output = edges(table, "v(sweep_buf)")
    rises = [t for t, r in sweep if r]
    falls = [t for t, r in sweep if not r]
    if len(rises) < 2 or len(rises) != len(falls):
        raise MeasureError("sweep pulses not found")
    passed = []
    for rise, fall in zip(rises, falls):
        answer = [t for t, r in output if r and 0.0 < t - rise < SWEEP_WINDOW_NS * 1e-9]
        passed.append((fall - rise, bool(answer)))
    if not passed[-1][1]:
        raise MeasureError(f"the widest sweep pulse ({passed[-1][0] * 1e9:.0f} ns) did not pass")
    if passed[0][1]:
        raise MeasureError(f"the narrowest sweep pulse ({passed[0][0] * 1e9:.0f} ns) passed")
    index = len(passed) - 1
    while index > 0 and passed[index - 1][1]:
        index -= 1
    return {"filter_min_ns": passed[index][0] * 1e9}


def measure(table):
    figures = glitch_figures(table)
    figures.update(shortest_passed(table))
    return figures


if __name__ == "__main__":
    run(lambda: measure(table_in_run("deglitch.txt", COLUMNS)))

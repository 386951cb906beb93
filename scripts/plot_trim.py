"""Plot the trim bench's table for the datasheet (doc/trim_transfer.png): source-to-sink ratio error
and trim step against TRIM at code 15 of the 120 uA range, half-step leg off, with the code that the
search finds marked, one run folder per corner.

Usage: python3 scripts/plot_trim.py build/signoff/<run>/spec/trim/<corner> [...] doc/trim_transfer.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
from waveform import MeasureError, read_table  # noqa: E402

COLUMNS = ["trim", "ratio_error_pct", "sink_ua", "search_result"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
CODES = 64
STEP_LIMITS_PCT = (0.15, 0.3)    # trim_monotonic and trim_step rows


def read_run(folder):
    table = read_table(os.path.join(folder, "trim.txt"), COLUMNS)
    if not np.array_equal(table["trim"], np.arange(CODES)):
        raise MeasureError(f"{folder}: column trim is not the codes 0 to {CODES - 1}")
    found = np.nonzero(table["search_result"] == 1)[0]
    if found.size != 1 or np.count_nonzero(table["search_result"]) != 1:
        raise MeasureError(f"{folder}: search_result does not mark exactly one code")
    return table, int(found[0])


def main(folders, target):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 6), dpi=90,
                                gridspec_kw={"height_ratios": [2, 1]})
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        colour = COLOURS.get(corner, "black")
        table, found = read_run(folder)
        code = table["trim"]
        error = table["ratio_error_pct"]

        axes[0].plot(code, error, ".-", color=colour, markersize=4, label=corner)
        axes[0].plot(code[found], error[found], "*", color=colour, markersize=12,
                     markeredgecolor="black", label=f"{corner} search result, TRIM {found}")
        axes[1].plot(code[1:], np.diff(error), ".-", color=colour, markersize=4, label=corner)

    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("source / sink - 1 (%)")
    axes[0].legend(fontsize=7, ncol=2)
    for limit in STEP_LIMITS_PCT:
        axes[1].axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes[1].set_ylim(0.1, 0.35)
    axes[1].set_ylabel("step from TRIM - 1 (%)")
    axes[1].set_xlabel("TRIM (code 15, 120 uA range, half-step leg off)")
    axes[1].set_xticks(np.arange(0, CODES + 1, 8))
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1:-1], sys.argv[-1])

"""Plot the model bench's curves for the datasheet (doc/model_codes.png, doc/model_residual.png).

Usage: python3 scripts/plot_model.py build/signoff/<run>/spec/model/tt doc
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

UNIT_UA = 4.0
COLOURS = ["tab:blue", "tab:orange", "tab:green"]
FULL_SCALE = ["60 uA", "120 uA", "240 uA"]


def read_rows(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def main(run, target):
    rows = read_rows(os.path.join(run, "model_codes.csv"))
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 6), dpi=90)
    for span in range(3):
        for source, style in (("model", "-"), ("transistor", "o")):
            points = [row for row in rows if row["source"] == source and int(row["range"]) == span]
            codes = [int(row["code"]) for row in points]
            error = [100 * (float(row["i_cath_ua"]) / (UNIT_UA * 2 ** span * int(row["code"])) - 1)
                     for row in points]
            mismatch = [float(row["mismatch_pct"]) for row in points]
            label = f"{FULL_SCALE[span]} {source}"
            axes[0].plot(codes, error, style, color=COLOURS[span], label=label)
            axes[1].plot(codes, mismatch, style, color=COLOURS[span], label=label)
    axes[0].set_ylabel("cathodic amplitude error (%)")
    axes[1].set_ylabel("net charge / phase charge (%)")
    axes[1].set_xlabel("code")
    axes[1].legend(fontsize=7, ncol=3)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(target, "model_codes.png"))

    trace = read_rows(os.path.join(run, "model_residual.csv"))
    figure, axis = plt.subplots(figsize=(7, 3), dpi=90)
    axis.plot([int(row["pulses"]) for row in trace], [float(row["residual_nc"]) for row in trace], "o-")
    axis.set_xlabel("pulses")
    axis.set_ylabel("residual charge (nC)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(target, "model_residual.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])

"""Plot the dnl bench's table for the datasheet (doc/amplitude_code.png).

Usage: python3 scripts/plot_code.py build/signoff/<run>/spec/dnl/tt/dnl.txt doc/amplitude_code.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
from dnl import COLUMNS  # noqa: E402
from waveform import read_table  # noqa: E402

NOMINAL_A = 8e-6   # one code of the 120 uA range


def main(source, target):
    table = read_table(source, COLUMNS, columns=COLUMNS)
    code = table["code"]
    sink = table["isink"]
    source_current = table["isource"]

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    axes[0].plot(code, sink * 1e6, "o-", label="sink (cathodic)")
    axes[0].plot(code, source_current * 1e6, "s--", label="source (anodic)")
    axes[0].plot(code, code * NOMINAL_A * 1e6, color="grey", linewidth=0.8, label="4 uA x 2 x code")
    axes[0].set_ylabel("current (uA)")
    axes[0].legend(fontsize=8)

    active = code > 0
    axes[1].plot(code[active], 100 * (sink[active] / (code[active] * NOMINAL_A) - 1), "o-", label="sink")
    axes[1].plot(code[active], 100 * (source_current[active] / (code[active] * NOMINAL_A) - 1), "s--",
                 label="source")
    axes[1].set_ylabel("error against nominal (%)")
    axes[1].set_xlabel("code (120 uA range)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[1].set_xticks(np.arange(16))
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])

"""Plot the headroom bench's tables for the datasheet (doc/compliance.png): amplitude against
electrode voltage at code 15 of the 120 uA and 240 uA ranges, both phases, one run folder per corner.

Usage: python3 scripts/plot_compliance.py build/signoff/<run>/spec/headroom/<corner> [...] doc/compliance.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
from waveform import MeasureError, read_table  # noqa: E402

RAMP = ["elec_ramp", "sink_120_ramp", "source_120_ramp", "sink_240_ramp", "source_240_ramp"]
SWEEP = ["elec_120", "sink_120", "source_120"]
LOADED = ["phase_240", "elec_240", "vref_240", "load_240"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
MIDDLE = 50         # ramp point at VDD/2
LIMIT_PCT = 1.0     # amplitude change of the headroom row


def read_run(folder):
    ramp = read_table(os.path.join(folder, "compliance.txt"), RAMP)
    sweep = read_table(os.path.join(folder, "headroom_120.txt"), SWEEP)
    loaded = read_table(os.path.join(folder, "headroom_240.txt"), LOADED)
    if ramp["elec_ramp"].size != 2 * MIDDLE + 1 or np.any(np.diff(ramp["elec_ramp"]) <= 0):
        raise MeasureError(f"{folder}: the ramp is not {2 * MIDDLE + 1} rising points")
    if loaded["phase_240"].tolist() != [0.0, 1.0]:
        raise MeasureError(f"{folder}: headroom_240.txt does not hold the sink and the source")
    return ramp, sweep, loaded


def main(folders, target):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(9, 6), dpi=90)
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        colour = COLOURS.get(corner, "black")
        ramp, sweep, loaded = read_run(folder)
        elec = ramp["elec_ramp"]

        # RAMPS
        for column, span in enumerate((120, 240)):
            for side, style in (("sink", "-"), ("source", "--")):
                current = ramp[f"{side}_{span}_ramp"]
                label = f"{corner} {side}"
                axes[0, column].plot(elec, current * 1e6, style, color=colour, label=label)
                axes[1, column].plot(elec, 100 * (current / current[MIDDLE] - 1), style, color=colour)

        # DC POINTS
        for side, marker in (("sink", "o"), ("source", "s")):
            current = sweep[f"{side}_120"]
            middle = ramp[f"{side}_120_ramp"][MIDDLE]
            axes[0, 0].plot(sweep["elec_120"], current * 1e6, marker, color=colour, markersize=3)
            axes[1, 0].plot(sweep["elec_120"], 100 * (current / middle - 1), marker, color=colour,
                            markersize=3)
        for index, (side, marker) in enumerate((("sink", "o"), ("source", "s"))):
            middle = ramp[f"{side}_240_ramp"][MIDDLE]
            points = [elec[MIDDLE], loaded["elec_240"][index]]
            currents = np.array([loaded["vref_240"][index], loaded["load_240"][index]])
            axes[0, 1].plot(points, currents * 1e6, marker, color=colour, markersize=4)
            axes[1, 1].plot(points, 100 * (currents / middle - 1), marker, color=colour, markersize=4)

    axes[0, 0].set_title("120 uA range, code 15", fontsize=9)
    axes[0, 1].set_title("240 uA range, code 15", fontsize=9)
    axes[0, 0].set_ylabel("phase current (uA)")
    axes[1, 0].set_ylabel("change against ELEC = VDD/2 (%)")
    for axis in axes[1]:
        axis.axhline(-LIMIT_PCT, color="grey", linewidth=0.8, linestyle=":")
        axis.set_ylim(-2 * LIMIT_PCT, 0.5 * LIMIT_PCT)
        axis.set_xlabel("ELEC (V)")
    axes[0, 1].plot([], [], "o", color="black", markersize=3, label="DC points (row figures)")
    axes[0, 1].legend(fontsize=7, ncol=2, loc="lower center")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1:-1], sys.argv[-1])

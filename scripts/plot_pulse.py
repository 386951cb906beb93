"""Plot the pulse bench's record for the README (doc/pulse_tt.png).

Usage: python3 scripts/plot_pulse.py build/signoff/<run>/spec/pulse/tt/pulse.txt doc/pulse_tt.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
from waveform import read_table  # noqa: E402


def main(source, target):
    table = read_table(source, ["time", "v(en)", "v(cal_done)", "i(velec)", "v(xchan.intout)"])
    time = table["time"] * 1e6
    trim = sum(2 ** bit * (table[f"v(trim{bit})"] > 0.9) for bit in range(6))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 6.4), dpi=90,
                                gridspec_kw={"height_ratios": [1, 1.4, 1, 2]})
    axes[0].plot(time, table["v(en)"], label="EN")
    axes[0].plot(time, table["v(cal_done)"], label="CAL_DONE")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="right", fontsize=8)

    axes[1].plot(time, table["v(xchan.intout)"], color="tab:purple")
    axes[1].set_ylabel("INTOUT (V)")

    axes[2].step(time, trim, where="post", color="tab:green")
    axes[2].set_ylabel("TRIM")

    axes[3].plot(time, table["i(velec)"] * 1e6, color="tab:red")
    axes[3].set_ylabel("I(ELEC) (uA)")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)

    figure.suptitle("pulse bench, tt corner, cores extracted: calibration, then codes 15, 8, 4", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])

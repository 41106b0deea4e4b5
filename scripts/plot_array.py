#!/usr/bin/env python3
"""Control lines, word lines and MATCH of one array-bench run: python3 scripts/plot_array.py RUN_FOLDER [PNG]"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import array, waves  # noqa: E402


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 1
    data = waves.load(os.path.join(sys.argv[1], array.DATA))
    target = sys.argv[2] if len(sys.argv) == 3 else "doc/array_match.png"
    time = data.time * 1e9

    figure, axes = plt.subplots(3, 1, figsize=(9, 5.5), sharex=True)
    axes[0].plot(time, data["v(clk)"], lw=0.6, color="grey", label="CLK")
    axes[0].plot(time, data["v(xcore.pre)"], lw=0.8, label="PRE")
    axes[0].plot(time, data["v(xcore.eval)"], lw=0.8, label="EVAL")
    axes[0].set_ylabel("V", fontsize=8)
    axes[0].legend(loc="upper right", fontsize=7, ncol=3)

    for word in range(array.WORDS):
        axes[1].plot(time, data[f"v(xcore.wl{word})"], lw=0.7)
    axes[1].set_ylabel("WL0..15 (V)", fontsize=8)

    # one trace a word, stacked upwards from MATCH0
    for word in range(array.WORDS):
        axes[2].plot(time, data[f"v(match{word})"] * 0.8 + 1.5 * word, lw=0.7)
    axes[2].set_ylabel("MATCH0..15", fontsize=8)
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (ns)")

    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())

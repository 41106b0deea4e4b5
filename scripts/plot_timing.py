#!/usr/bin/env python3
"""Timing diagram of one search cycle for the datasheet: python3 scripts/plot_timing.py [PNG]"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EDGE = 0.15
FALL = 5.0
RISE = 10.0
SETUP = 0.5
HOLD = 0.3


def digital(axis, row, points, stop, label):
    """A trace from (time, level) steps, each change drawn as a short ramp."""
    times, levels = [points[0][0]], [points[0][1]]
    for time, level in points[1:]:
        times += [time, time + EDGE]
        levels += [levels[-1], level]
    times.append(stop)
    levels.append(levels[-1])
    axis.plot(times, [row + 0.6 * level for level in levels], color="black", linewidth=1)
    axis.text(-0.3, row + 0.3, label, ha="right", va="center", fontsize=8)


def bus(axis, row, changes, stop, label, names):
    """A bus held between changes, drawn as crossed lines with the value written inside."""
    edges = [0.0] + changes + [stop]
    for start, end, name in zip(edges, edges[1:], names):
        left = start + (EDGE if start > 0 else 0)
        axis.plot([left, end], [row, row], color="black", linewidth=1)
        axis.plot([left, end], [row + 0.6, row + 0.6], color="black", linewidth=1)
        axis.text((left + end) / 2, row + 0.3, name, ha="center", va="center", fontsize=7)
    for time in changes:
        axis.plot([time, time + EDGE], [row, row + 0.6], color="black", linewidth=1)
        axis.plot([time, time + EDGE], [row + 0.6, row], color="black", linewidth=1)
    axis.text(-0.3, row + 0.3, label, ha="right", va="center", fontsize=8)


def main():
    target = sys.argv[1] if len(sys.argv) == 2 else "doc/datasheet_timing.png"
    stop = 21.0
    figure, axis = plt.subplots(figsize=(8, 3.4))

    digital(axis, 5, [(0, 1), (FALL, 0), (RISE, 1), (FALL + 10, 0), (RISE + 10, 1)], stop, "CLK")
    bus(axis, 4, [FALL - SETUP - 1.0, FALL + HOLD + 1.0], stop, "WE SE ADDR DIN", ["", "valid", ""])
    digital(axis, 3, [(0, 1), (FALL + 0.2, 0), (RISE + 0.5, 1)], stop, "PRE")
    digital(axis, 2, [(0, 0), (FALL + 0.6, 1), (RISE + 0.05, 0)], stop, "EVAL")
    bus(axis, 1, [RISE + 1.0, RISE + 11.0], stop, "MATCH", ["previous", "result of the search", ""])

    # input window
    axis.axvspan(FALL - SETUP, FALL + HOLD, ymin=0.0, ymax=1.0, color="tab:orange", alpha=0.15)
    axis.annotate("", xy=(FALL - SETUP, 4.85), xytext=(FALL, 4.85),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    axis.text(FALL - SETUP / 2, 4.95, "setup 0.5 ns", ha="right", fontsize=7)
    axis.annotate("", xy=(FALL, 3.85), xytext=(FALL + HOLD, 3.85),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    axis.text(FALL + HOLD + 0.1, 3.75, "hold 0.3 ns", ha="left", fontsize=7)
    axis.annotate("", xy=(RISE, 1.85), xytext=(RISE + 1.0, 1.85),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    axis.text(RISE + 1.1, 1.9, "MATCH valid after CLK rising", ha="left", fontsize=7)

    axis.axvline(FALL, color="0.7", linewidth=0.5, linestyle=":")
    axis.axvline(RISE, color="0.7", linewidth=0.5, linestyle=":")
    axis.set_xlim(-3.5, stop)
    axis.set_ylim(0.7, 5.9)
    axis.set_yticks([])
    axis.set_xlabel("time (ns); the PRE, EVAL and MATCH edges are placed by hand, their delays are in the tables",
                    fontsize=7)
    axis.tick_params(labelsize=7)
    for side in ("top", "right", "left"):
        axis.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())

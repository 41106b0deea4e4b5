#!/usr/bin/env python3
"""Match-line waveforms of one word-bench run: python3 scripts/plot_word.py RUN_FOLDER [PNG]"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import waves, word  # noqa: E402

SHOWN = {"sml0": "one miss in SML0", "four_sml": "one miss in each SML"}


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 1
    data = waves.load(os.path.join(sys.argv[1], word.DATA))
    target = sys.argv[2] if len(sys.argv) == 3 else "doc/word_waveforms.png"
    vdd = data.minimum("v(vdd)", data.time[0], data.time[-1])
    spans = dict(zip([name for name, _ in word.CASES], word.windows(data, vdd / 2)))

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (case, title) in zip(axes, SHOWN.items()):
        fall, rise = spans[case]
        start, stop = fall - 0.5e-9, fall + 3e-9
        inside = (data.time >= start) & (data.time <= stop)
        time = (data.time[inside] - fall) * 1e9
        axis.plot(time, data["v(xword.mml)"][inside], label="MML", color="tab:blue")
        for segment in range(4):
            axis.plot(time, data[f"v(xword.sml{segment})"][inside], color="tab:orange", linewidth=0.8,
                      label="SML0..3" if segment == 0 else None)
        axis.plot(time, data["v(xword.fml)"][inside], label="FML", color="tab:green")
        axis.plot(time, data["v(pre)"][inside], label="PRE", color="0.6", linestyle="--", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from PRE falling (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("V", fontsize=8)
    axes[1].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())

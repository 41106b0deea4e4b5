"""Writes the synthetic keeper-probe waveforms in this folder.

Run from the project root: python3 tests/cases/keeper_make_cases.py
"""

import os

import numpy as np

VDD = 1.2
EDGE = 0.1e-9
NAMES = ["time", "v(pre)", "v(xword.mml)", "v(miss)", "v(vdd)", "i(v.xword.xmml.vkeeper)",
         "i(v.xword.xmml.vsupply)", "i(v.xword.xmml.vprecharge)"]
CASES = ["match", "sml0", "sml1", "sml2", "sml3", "two_sml", "four_sml", "all_bits"]
FOLDER = os.path.dirname(os.path.abspath(__file__))
# the refill current flows for this long after PRE rises
REFILL = 1e-9


def ramp(points, time, old, new, width=EDGE):
    """A change from old to new centred on time."""
    points += [(time - width / 2, old), (time + width / 2, new)]


def waveforms(keeper, refill, miss_at, miss_rises=True):
    """keeper and refill in uA and miss_at in ns, each a dict over the all-miss cases.

    The keeper current flows at a constant level from PRE falling to MISS rising, and the
    precharge current at a constant level for REFILL after PRE rises, both through 1 ps edges.
    """
    pre, miss, keeper_current, precharge_current = [(0.0, VDD)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for index, name in enumerate(CASES):
        fall = (5 + 10 * index) * 1e-9
        rise = fall + 5e-9
        ramp(pre, fall, VDD, 0.0)
        ramp(pre, rise, 0.0, VDD)
        if name in miss_at:
            miss_edge = fall + miss_at[name] * 1e-9
            if miss_rises:
                ramp(miss, miss_edge, 0.0, VDD)
                ramp(miss, rise + 1e-9, VDD, 0.0)
            ramp(keeper_current, fall, 0.0, keeper[name] * 1e-6, 1e-12)
            ramp(keeper_current, miss_edge, keeper[name] * 1e-6, 0.0, 1e-12)
            ramp(precharge_current, rise, 0.0, refill[name] * 1e-6, 1e-12)
            ramp(precharge_current, rise + REFILL, refill[name] * 1e-6, 0.0, 1e-12)
    stop = 88e-9
    signals = {"v(pre)": pre, "v(miss)": miss, "i(v.xword.xmml.vkeeper)": keeper_current,
               "i(v.xword.xmml.vprecharge)": precharge_current}
    grid = np.array(sorted({0.0, stop} | {time for points in signals.values() for time, _ in points}))
    columns = {name: np.interp(grid, [time for time, _ in points] + [stop], [level for _, level in points]
                               + [points[-1][1]]) for name, points in signals.items()}
    columns["time"] = grid
    columns["v(xword.mml)"] = np.full_like(grid, VDD)
    columns["v(vdd)"] = np.full_like(grid, VDD)
    columns["i(v.xword.xmml.vsupply)"] = columns["i(v.xword.xmml.vkeeper)"] / 2
    return columns


def write(name, columns, names=NAMES):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[key] for key in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


if __name__ == "__main__":
    # 0.5 uA for 1.6 ns is 0.8 fC against 20 uA for 1 ns, 20 fC: 4%
    write("keeper_known.dat", waveforms({"four_sml": 0.5, "all_bits": 0.5}, {"four_sml": 20, "all_bits": 20},
                                        {"four_sml": 1.6, "all_bits": 1.2}))
    # 6% in the first all-miss search and 3% in the second, then the other way round
    write("keeper_first.dat", waveforms({"four_sml": 0.6, "all_bits": 0.3}, {"four_sml": 10, "all_bits": 10},
                                        {"four_sml": 1.0, "all_bits": 1.0}))
    write("keeper_second.dat", waveforms({"four_sml": 0.3, "all_bits": 0.6}, {"four_sml": 10, "all_bits": 10},
                                         {"four_sml": 1.0, "all_bits": 1.0}))
    write("keeper_no_miss.dat", waveforms({"four_sml": 0.5, "all_bits": 0.5}, {"four_sml": 20, "all_bits": 20},
                                          {"four_sml": 1.6, "all_bits": 1.2}, miss_rises=False))
    with open(os.path.join(FOLDER, "keeper_garbled.dat"), "w") as handle:
        handle.write(" ".join(NAMES) + "\n0 1.2 1.2 0\n1e-9 1.2 nan 0 1.2 0 0 0\n")

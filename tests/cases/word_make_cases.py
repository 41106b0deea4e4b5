"""Writes the synthetic word-bench waveforms in this folder.

Run from the project root: python3 tests/cases/word_make_cases.py
"""

import os

import numpy as np

VDD = 1.2
EDGE = 0.1e-9
NAMES = ["time", "v(clk)", "v(pre)", "v(preb)", "v(eval)", "v(xword.mml)", "v(xword.sml0)",
         "v(xword.sml1)", "v(xword.sml2)", "v(xword.sml3)", "v(xword.fml)", "v(miss)", "v(capturem)",
         "v(missq)", "v(vdd)"]
CASES = ["match", "sml0", "sml1", "sml2", "sml3", "two_sml", "four_sml", "all_bits"]
# the capture pulse closes this long before PRE rises, and PREB falls this long after
CAPTURE_OPEN = 0.7e-9
CAPTURE_CLOSE = 0.3e-9
PREB_LAG = 0.3e-9
# a dip of the MML after PREB has fallen, which the refill swing must leave out
LATE_DROOP = 0.9
FOLDER = os.path.dirname(os.path.abspath(__file__))


def steps(start_level, changes):
    """Breakpoints of a signal that ramps over EDGE at each (time, level)."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in changes:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def waveforms(delays, droops, match_floor=0.95, inverted_pre=False, windows=8, evals=None, prebs=None,
              inverted_eval=False, refills=None, captured=None, glitch=None, no_capture=None, stuck_preb=None):
    """delays in ns per miss case, droops as a fraction of VDD per case inside the window.

    evals and prebs, where given, hold for each window the delay in ns from PRE starting to fall
    to EVAL and to PREB starting to rise. Otherwise PREB rises with PRE falling and EVAL is PREB.
    PREB falls PREB_LAG after PRE rises, and the MML droops to refills (default the droop) between
    the two. captured gives the latch's verdict per case (default the expected one), glitch a case
    whose latch output flips in the middle of its hold, no_capture a case without a capture pulse
    and stuck_preb a case after which PREB stays high.
    """
    refills = {**droops, **(refills or {})}
    captured = {**dict(zip(CASES, [name != "match" for name in CASES])), **(captured or {})}
    pre, fml, mml, preb, evaluate, capture, latch = [], [], [], [], [], [], []
    for index, name in enumerate(CASES[:windows]):
        fall = (5 + 10 * index) * 1e-9
        rise = fall + 5e-9
        pre += [(fall, 0.0), (rise, VDD)]
        if evals is not None:
            evaluate += [(fall + evals[index] * 1e-9, VDD), (rise - 0.5e-9, 0.0)]
        preb += [(fall + (prebs[index] * 1e-9 if prebs else 0.0), VDD)]
        if name != stuck_preb:
            preb += [(rise + PREB_LAG, 0.0)]
        mml += [(fall + 0.2e-9, VDD * (1 - droops.get(name, 0.0))), (rise + EDGE, VDD * (1 - refills.get(name, 0.0))),
                (rise + PREB_LAG + 0.3e-9, VDD), (rise + 1.0e-9, VDD * (1 - LATE_DROOP)), (rise + 1.5e-9, VDD)]
        if name != no_capture:
            capture += [(rise - CAPTURE_OPEN, VDD), (rise - CAPTURE_CLOSE, 0.0)]
        latch += [(rise - CAPTURE_OPEN + 0.1e-9, VDD if captured[name] else 0.0)]
        if name == glitch:
            latch += [(rise + 2e-9, 0.0 if captured[name] else VDD)]
        if name == "match":
            fml += [(fall + 4e-9, VDD * match_floor), (rise, VDD)]
        else:
            # both PRE and FML ramp over EDGE, so their midpoints are the delay apart
            fml += [(fall + delays[name] * 1e-9, 0.0), (rise, VDD)]
    stop = (10 * windows + 8) * 1e-9
    signals = {
        "v(pre)": steps(VDD, pre),
        "v(preb)": steps(0.0, preb),
        "v(xword.mml)": steps(VDD, mml),
        "v(xword.fml)": steps(VDD, fml),
        "v(capturem)": steps(0.0, capture),
        "v(missq)": steps(0.0, latch),
        "v(vdd)": [(0.0, VDD)],
    }
    if evals is not None:
        signals["v(eval)"] = steps(0.0, evaluate)
        if inverted_eval:
            signals["v(eval)"] = [(time, VDD - level) for time, level in signals["v(eval)"]]
    if inverted_pre:
        signals["v(pre)"] = [(time, VDD - level) for time, level in signals["v(pre)"]]
    grid = sorted({0.0, stop} | {time for points in signals.values() for time, _ in points})
    grid = np.array(grid)

    def sample(points):
        times = np.array([time for time, _ in points] + [stop])
        levels = np.array([level for _, level in points] + [points[-1][1]])
        return np.interp(grid, times, levels)

    columns = {name: sample(points) for name, points in signals.items()}
    if evals is None:
        columns["v(eval)"] = columns["v(preb)"]
    columns["v(clk)"] = columns["v(pre)"]
    columns["v(miss)"] = VDD - columns["v(xword.fml)"]
    for segment in range(4):
        columns[f"v(xword.sml{segment})"] = np.zeros_like(grid)
    columns["time"] = grid
    return columns


def write(name, columns, names=NAMES):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[key] for key in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


OTHERS = {"two_sml": 0.7, "four_sml": 1.5, "all_bits": 0.5}
KNOWN = {"sml0": 0.8, "sml1": 1.1, "sml2": 0.9, "sml3": 1.0, **OTHERS}
DROOPS = {"four_sml": 0.5, "all_bits": 0.25}
# the MML falls further between PRE rising and PREB falling
REFILLS = {"four_sml": 0.58, "all_bits": 0.3}

if __name__ == "__main__":
    write("word_known.dat", waveforms(
        {"sml0": 0.8, "sml1": 1.1, "sml2": 0.9, "sml3": 1.0, **OTHERS},
        {"four_sml": 0.5, "all_bits": 0.25}, refills=REFILLS))
    write("word_rising.dat", waveforms(
        {"sml0": 0.6, "sml1": 0.7, "sml2": 0.8, "sml3": 1.3, **OTHERS},
        {"four_sml": 0.3, "all_bits": 0.55}, refills={"four_sml": 0.35, "all_bits": 0.6}))
    write("word_falling.dat", waveforms(
        {"sml0": 1.3, "sml1": 0.8, "sml2": 0.7, "sml3": 0.6, **OTHERS},
        {"four_sml": 0.55, "all_bits": 0.3}, refills={"four_sml": 0.6, "all_bits": 0.35}))
    # a full match that droops below VDD/2 reads as a miss, and the latch holds it
    write("word_false_miss.dat", waveforms(
        {"sml0": 0.8, "sml1": 1.1, "sml2": 0.9, "sml3": 1.0, **OTHERS},
        {"four_sml": 0.5, "all_bits": 0.25}, match_floor=0.3, captured={"match": True}))
    # FML falls in time but the latch holds a match for sml2, as a capture that closed early would
    write("word_late_capture.dat", waveforms(KNOWN, DROOPS, captured={"sml2": False}))
    # the latch output flips back while it holds sml1
    write("word_latch_glitch.dat", waveforms(KNOWN, DROOPS, glitch="sml1"))
    write("word_no_capture.dat", waveforms(KNOWN, DROOPS, no_capture="sml3"))
    write("word_stuck_preb.dat", waveforms(KNOWN, DROOPS, stuck_preb="two_sml"))
    write("word_no_latch.dat", waveforms(KNOWN, DROOPS), [name for name in NAMES if name != "v(missq)"])
    write("word_swapped_pre.dat", waveforms(
        {"sml0": 0.8, "sml1": 1.1, "sml2": 0.9, "sml3": 1.0, **OTHERS},
        {"four_sml": 0.5, "all_bits": 0.25}, inverted_pre=True))
    write("word_seven_windows.dat", waveforms(
        {"sml0": 0.8, "sml1": 1.1, "sml2": 0.9, "sml3": 1.0, **OTHERS},
        {"four_sml": 0.5}, windows=7))
    write("word_no_fml.dat", waveforms(
        {"sml0": 0.8, "sml1": 1.1, "sml2": 0.9, "sml3": 1.0, **OTHERS},
        {"four_sml": 0.5, "all_bits": 0.25}),
        [name for name in NAMES if name != "v(xword.fml)"])
    # EVAL 0.3 ns after PRE starts to fall, PREB rising with PRE falling
    write("word_interlock.dat", waveforms(KNOWN, DROOPS, evals=[0.3] * 8, prebs=[0.0] * 8))
    # the slowest EVAL and the latest PREB sit in different windows, first in one order, then the other
    write("word_interlock_rising.dat", waveforms(
        KNOWN, DROOPS, evals=[0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.4], prebs=[0.0, 0.1] + [0.0] * 6))
    write("word_interlock_falling.dat", waveforms(
        KNOWN, DROOPS, evals=[0.4, 0.32, 0.3, 0.28, 0.26, 0.24, 0.22, 0.2], prebs=[0.0] * 6 + [0.1, 0.0]))
    # EVAL rising ahead of PRE falling
    write("word_interlock_early.dat", waveforms(KNOWN, DROOPS, evals=[0.3] * 7 + [-0.2], prebs=[0.0] * 8))
    # EVAL upside down, so high through the precharge
    write("word_interlock_swapped.dat", waveforms(
        KNOWN, DROOPS, evals=[0.3] * 8, prebs=[0.0] * 8, inverted_eval=True))
    with open(os.path.join(FOLDER, "word_garbled.dat"), "w") as handle:
        handle.write(" ".join(NAMES) + "\n0 1.2 1.2\n1e-9 1.2 oops 0 0 0 0 0 0 0 0 0 0\n")

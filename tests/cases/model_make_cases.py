"""Writes the synthetic block-deck waveforms and model-run outputs of the model tests in this folder.

Run from the project root: python3 tests/cases/model_make_cases.py
"""

import os

import numpy as np

VDD = 1.2
EDGE = 0.1e-9
FIRST = 4.95e-9
PERIOD = 10e-9
FOLDER = os.path.dirname(os.path.abspath(__file__))


def ramps(start_level, changes):
    """Breakpoints of a signal that ramps over EDGE centred on each (time, level), so that it
    crosses the midpoint of each ramp at the given time."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in sorted(changes):
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    return points


def steps(values, cycles):
    """Breakpoints of a supply current that holds -values[k] mA through cycle k, with 1 ps steps
    centred on the cycle starts."""
    level = -1e-3 * values.get(0, 0.0)
    points = [(0.0, level)]
    for cycle in range(1, cycles):
        start = FIRST + cycle * PERIOD
        new = -1e-3 * values.get(cycle, 0.0)
        points += [(start - 0.5e-12, level), (start + 0.5e-12, new)]
        level = new
    return points


def columns(signals, stop):
    grid = sorted({0.0, stop} | {time for points in signals.values() for time, _ in points if time <= stop})
    grid = np.array(grid)
    found = {"time": grid}
    for name, points in signals.items():
        times = np.array([time for time, _ in points] + [stop])
        levels = np.array([level for _, level in points] + [points[-1][1]])
        found[name] = np.interp(grid, times, levels)
    return found


def write(name, found, names):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(found[key] for key in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# timing deck: delays in ns per search cycle 1 to 3, MATCH delays after cycles 1 to 4, and the
# supply currents in mA per cycle
TIMING_NAMES = ["time", "v(clk)", "v(pre)", "v(preb)", "v(eval)", "v(wlen)", "v(capturem)", "v(match0)",
                "v(vdd_timing)", "i(vtiming)", "i(vio)", "i(vsl)", "i(vbl)"]
TIMING_CURRENTS = {
    "i(vtiming)": {0: 0.03, 1: 0.1, 2: 0.1, 3: 0.1, 4: 0.05, 5: 0.03, 6: 0.03},
    "i(vio)": {1: 0.02, 2: 0.004, 3: 0.02, 4: 0.01, 5: 0.0025, 6: 0.0025},
    "i(vsl)": {1: 0.101, 2: 0.1, 3: 0.101},
    "i(vbl)": {1: 0.002, 3: 0.002, 4: 0.05},
}


def timing(interlock=(0.3, 0.25, 0.2), clk_pre=(0.45, 0.4, 0.42), match=(1.1, 0.7, 0.8, 0.9), inverted_eval=False):
    clk, pre, evaluate, capture, wlen, match_changes = [], [], [], [], [], []
    for cycle in range(7):
        fall = FIRST + cycle * PERIOD
        rise = fall + PERIOD / 2
        clk += [(fall, 0.0), (rise, VDD)]
        if cycle in (1, 2, 3):
            pre_fall = fall + clk_pre[cycle - 1] * 1e-9
            pre += [(pre_fall, 0.0), (rise + 1.0e-9, VDD)]
            evaluate += [(pre_fall + interlock[cycle - 1] * 1e-9, VDD), (rise + 0.2e-9, 0.0)]
            capture += [(rise + 0.3e-9, VDD), (rise + 0.8e-9, 0.0)]
        if cycle == 4:
            wlen += [(fall + 0.5e-9, VDD), (rise + 0.1e-9, 0.0)]
        if 1 <= cycle <= 4:
            match_changes.append((rise + match[cycle - 1] * 1e-9, VDD if cycle % 2 else 0.0))
    signals = {
        "v(clk)": ramps(VDD, clk), "v(pre)": ramps(VDD, pre), "v(eval)": ramps(0.0, evaluate),
        "v(wlen)": ramps(0.0, wlen), "v(capturem)": ramps(0.0, capture), "v(match0)": ramps(0.0, match_changes),
        "v(vdd_timing)": [(0.0, VDD)],
    }
    if inverted_eval:
        signals["v(eval)"] = [(time, VDD - level) for time, level in signals["v(eval)"]]
    signals.update({name: steps(values, 7) for name, values in TIMING_CURRENTS.items()})
    found = columns(signals, 66e-9)
    found["v(preb)"] = VDD - found["v(pre)"]
    return found


# row deck: delays in ns per segment, and the supply currents in mA per cycle
ROW_NAMES = ["time", "v(pre)", "v(eval)", "v(sl0)", "v(slb0)", "v(sl4)", "v(slb4)", "v(sl8)", "v(slb8)",
             "v(sl12)", "v(slb12)", "v(xword.sml0)", "v(xword.sml1)", "v(xword.sml2)", "v(xword.sml3)",
             "v(xword.fml)", "v(miss)", "v(vdd_word)", "v(xword.xcell0_d)", "v(xword.xcell15_d)",
             "i(vword)", "i(vsl)", "i(vbl)", "i(vwl)"]
ROW_CURRENTS = {
    "i(vword)": {1: 0.01, 3: 0.0001, 4: 0.005, 5: 0.005, 6: 0.005, 7: 0.005, 8: 0.008},
    "i(vsl)": {3: 0.04, 4: 0.04, 5: 0.04, 6: 0.04, 7: 0.04, 8: 0.12},
    "i(vbl)": {1: 0.05, 2: 0.045},
    "i(vwl)": {1: 0.007, 2: 0.007},
}
KNOWN_LINE = (0.15, 0.16, 0.14, 0.15)
KNOWN_SML = (0.2, 0.2, 0.22, 0.2)
KNOWN_FML = (0.5, 0.52, 0.5, 0.49)


def row(line=KNOWN_LINE, sml=KNOWN_SML, fml=KNOWN_FML, inverted_fml=False, two_lines=False):
    pre, evaluate, fml_changes = [], [], []
    lines = {f"v({name}{4 * segment})": [] for segment in range(4) for name in ("sl", "slb")}
    smls = {f"v(xword.sml{segment})": [] for segment in range(4)}
    for cycle in range(3, 9):
        start = FIRST + cycle * PERIOD
        eval_rise = start + 0.6e-9
        pre += [(start + 0.15e-9, 0.0), (start + 5.5e-9, VDD)]
        evaluate += [(eval_rise, VDD), (start + 5.1e-9, 0.0)]
        if 4 <= cycle <= 7:
            segment = cycle - 4
            name = "sl" if segment % 2 else "slb"
            line_rise = eval_rise + line[segment] * 1e-9
            lines[f"v({name}{4 * segment})"] += [(line_rise, VDD), (start + 5.2e-9, 0.0)]
            if two_lines:
                other = "slb" if name == "sl" else "sl"
                lines[f"v({other}{4 * segment})"] += [(line_rise, VDD), (start + 5.2e-9, 0.0)]
            sml_cross = line_rise + sml[segment] * 1e-9
            smls[f"v(xword.sml{segment})"] += [(sml_cross, 0.6), (start + 5.6e-9, 0.0)]
            fml_changes += [(sml_cross + fml[segment] * 1e-9, 0.0), (start + 5.8e-9, VDD)]
        if cycle == 8:
            fml_changes += [(eval_rise + 0.8e-9, 0.0), (start + 5.8e-9, VDD)]
    signals = {"v(pre)": ramps(VDD, pre), "v(eval)": ramps(0.0, evaluate), "v(xword.fml)": ramps(VDD, fml_changes),
               "v(vdd_word)": [(0.0, VDD)],
               "v(xword.xcell0_d)": ramps(0.0, [(FIRST + PERIOD + 1e-9, VDD)]),
               "v(xword.xcell15_d)": ramps(0.0, [(FIRST + PERIOD + 1e-9, VDD)])}
    signals.update({name: ramps(0.0, points) for name, points in lines.items()})
    signals.update({name: ramps(0.0, points) for name, points in smls.items()})
    if inverted_fml:
        signals["v(xword.fml)"] = [(time, VDD - level) for time, level in signals["v(xword.fml)"]]
    signals.update({name: steps(values, 9) for name, values in ROW_CURRENTS.items()})
    found = columns(signals, FIRST + 9 * PERIOD)
    found["v(miss)"] = VDD - found["v(xword.fml)"]
    return found


# model runs: MISS of word 0 in ns after PRE falls, per search, None for a match
KNOWN_RUN = (None, 0.8, 1.1, 0.9, 1.0, 0.7, 0.6, 0.5)


def model_run(misses=KNOWN_RUN, matches=None, done=True, extra=""):
    lines = ["writes 17 energy_pj 34.0"]
    for index, miss in enumerate(misses, start=1):
        pre_fall = 100.49 + 10 * index
        match = matches[index - 1] if matches else (1 if miss is None else 0)
        if miss is None:
            lines.append(f"search {index} pre_fall_ns {pre_fall:.4f} miss_ns none match {match}")
        else:
            lines.append(f"search {index} pre_fall_ns {pre_fall:.4f} miss_ns {pre_fall + miss:.4f} match {match}")
    lines += ["searches 6 energy_pj 27.0", "window_violations 0"]
    if extra:
        lines.append(extra)
    if done:
        lines.append("done")
    lines.append("word_tb.sv:111: $finish called at 372000 (1ps)")
    return "\n".join(lines) + "\n"


def text(name, content):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(content)


if __name__ == "__main__":
    write("model_timing_known.dat", timing(), TIMING_NAMES)
    write("model_timing_rising.dat", timing(interlock=(0.2, 0.25, 0.3), clk_pre=(0.4, 0.42, 0.45),
                                            match=(0.7, 0.8, 0.9, 1.1)), TIMING_NAMES)
    write("model_timing_swapped_eval.dat", timing(inverted_eval=True), TIMING_NAMES)
    write("model_timing_no_match.dat", timing(), [name for name in TIMING_NAMES if name != "v(match0)"])

    write("model_row_known.dat", row(), ROW_NAMES)
    # the slowest segment last, then first
    write("model_row_rising.dat", row(line=(0.14, 0.15, 0.15, 0.16), sml=(0.2, 0.2, 0.2, 0.22),
                                      fml=(0.49, 0.5, 0.5, 0.52)), ROW_NAMES)
    write("model_row_falling.dat", row(line=(0.16, 0.15, 0.15, 0.14), sml=(0.22, 0.2, 0.2, 0.2),
                                       fml=(0.52, 0.5, 0.5, 0.49)), ROW_NAMES)
    write("model_row_slow_fml.dat", row(fml=tuple(2 * value for value in KNOWN_FML)), ROW_NAMES)
    write("model_row_rising_fml.dat", row(inverted_fml=True), ROW_NAMES)
    write("model_row_two_lines.dat", row(two_lines=True), ROW_NAMES)
    with open(os.path.join(FOLDER, "model_row_garbled.dat"), "w") as handle:
        handle.write(" ".join(ROW_NAMES) + "\n0 1.2 0 0\n1e-9 1.2 0 nan 0 0 0 0 0 0 0 0 0 0 0 1.2 0 1.2 0 0 0 0 0 0\n")

    text("model_run_known.txt", model_run())
    text("model_run_rising.txt", model_run(misses=(None, 0.8, 0.9, 1.0, 1.3, 0.7, 0.6, 0.5)))
    text("model_run_falling.txt", model_run(misses=(None, 1.3, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5)))
    text("model_run_no_miss.txt", model_run(misses=(None, 0.8, None, 0.9, 1.0, 0.7, 0.6, 0.5)))
    text("model_run_false_match.txt", model_run(matches=(1, 0, 1, 0, 0, 0, 0, 0)))
    text("model_run_unfinished.txt", model_run(done=False))
    text("model_run_garbled.txt", model_run(extra="search 9 pre_fall_ns 190.49 miss_ns soon match 0"))

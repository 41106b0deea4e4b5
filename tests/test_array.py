import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import array_pattern
from measure import array

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PATTERN = CASES / "array_cycles.txt"
VDD = 1.2
NS = 1e-9
RAMP = 0.1 * NS

# LATCH opens 1 ns after CLK rises in the synthetic runs; the gaps are counted back from there
LATCH_OPENS = 1.0 * NS
CURRENTS = {"array": 10e-6, "sl": 20e-6, "bl": 30e-6, "timing": 40e-6, "io": 50e-6}
MATCH_DELAY = 1.2 * NS
REFILL_SWING = 0.55


def step(points, when, level):
    """Add a ramp centred on `when` to a list of (time, value) points."""
    points += [(when - RAMP / 2, points[-1][1]), (when + RAMP / 2, level)]


def synthetic(cycles, period, eval_gaps=None, wl_gaps=None, sl_gaps=None, wrong=None, drop=None, no_eval_fall=None,
              glitch=None, runt=None, late_latchb=None, fml_delays=None, no_fml_fall=(), droops=None):
    """Ideal waveforms of the named vectors for a cycle list, with chosen gaps and faults."""
    eval_gaps, wl_gaps, sl_gaps = eval_gaps or {}, wl_gaps or {}, sl_gaps or {}
    fml_delays, droops = fml_delays or {}, droops or {}
    stop = (len(cycles) + 1) * period
    signals = {"v(clk)": [(0.0, VDD)], "v(xcore.eval)": [(0.0, 0.0)], "v(xcore.latch)": [(0.0, VDD)],
               "v(xcore.latchb)": [(0.0, 0.0)], "v(xcore.pre)": [(0.0, VDD)]}
    signals.update({f"v(xcore.{name})": [(0.0, 0.0)] for name in ("capture", "capturem")})
    signals.update({f"v(xcore.{name})": [(0.0, VDD)] for name in ("captureb", "capturemb")})
    signals.update({f"v(match{word})": [(0.0, 0.0)] for word in range(array.WORDS)})
    signals.update({f"v(xcore.wl{word})": [(0.0, 0.0)] for word in range(array.WORDS)})
    for line in ("sl", "slb"):
        signals.update({f"v(xcore.{line}{bit})": [(0.0, 0.0)] for bit in range(array.BITS)})
    signals["v(xcore.preb)"] = [(0.0, 0.0)]
    for node in ("fml", "mml"):
        signals.update({f"v(xcore.xword{word}.{node})": [(0.0, VDD)] for word in range(array.WORDS)})

    stored = [None] * array.WORDS
    for cycle in cycles:
        start, fall, end = cycle.index * period, cycle.index * period + period / 2, (cycle.index + 1) * period
        step(signals["v(clk)"], fall, 0.0)
        step(signals["v(clk)"], end, VDD)
        step(signals["v(xcore.latch)"], fall + 0.1 * NS, 0.0)
        step(signals["v(xcore.latch)"], end + LATCH_OPENS, VDD)
        step(signals["v(xcore.latchb)"], fall + (late_latchb or {}).get(cycle.index, 0.05 * NS), VDD)
        step(signals["v(xcore.latchb)"], end + LATCH_OPENS - 0.05 * NS, 0.0)
        pairs = [("capture", "captureb")] + ([("capturem", "capturemb")] if cycle.search else [])
        for high, low in pairs:
            levels = {high: VDD, low: 0.0}
            levels.update((runt or {}).get((cycle.index, high), {}))
            levels.update((runt or {}).get((cycle.index, low), {}))
            for name, level in levels.items():
                rest = signals[f"v(xcore.{name})"][-1][1]
                step(signals[f"v(xcore.{name})"], end + 0.5 * NS, level)
                step(signals[f"v(xcore.{name})"], end + 0.8 * NS, rest)
        if cycle.search:
            step(signals["v(xcore.pre)"], fall + 0.2 * NS, 0.0)
            if cycle.index != no_eval_fall:
                step(signals["v(xcore.eval)"], fall + 0.5 * NS, VDD)
                step(signals["v(xcore.eval)"], end + LATCH_OPENS - eval_gaps.get(cycle.index, 0.5 * NS), 0.0)
            last = end + 0.3 * NS
            for bit in range(array.BITS):
                line = "sl" if cycle.din >> bit & 1 else "slb"
                points = signals[f"v(xcore.{line}{bit})"]
                points += [(fall + 0.6 * NS, 0.0), (fall + 0.7 * NS, VDD)]
                # a straight fall from VDD to zero in 120 ps passes 0.2 V after 100 ps
                below = end + 0.3 * NS + 0.01 * NS * bit
                points += [(below - 0.1 * NS, VDD), (below + 0.02 * NS, 0.0)]
                last = max(last, below)
            pre_rise = last + sl_gaps.get(cycle.index, 0.4 * NS)
            step(signals["v(xcore.pre)"], pre_rise, VDD)

            # PREB rises as CLK falls and falls once PRE is high again
            step(signals["v(xcore.preb)"], fall + 0.05 * NS, VDD)
            preb_fall = pre_rise + 0.1 * NS
            step(signals["v(xcore.preb)"], preb_fall, 0.0)
            for word, value in enumerate(stored):
                distance = bin(value ^ cycle.din).count("1")
                if not distance or (cycle.index, word) in no_fml_fall:
                    continue
                delay = fml_delays.get((cycle.index, word), MATCH_DELAY if distance == 1 else 0.6 * NS)
                fml = signals[f"v(xcore.xword{word}.fml)"]
                step(fml, fall + 0.2 * NS + delay, 0.0)
                step(fml, preb_fall + 0.2 * NS, VDD)

            # the MML droops further after the window, as the X nodes and PRE couple it down
            if cycle.note == "all_miss":
                for word in range(array.WORDS):
                    mml = signals[f"v(xcore.xword{word}.mml)"]
                    step(mml, fall + 1.5 * NS, 0.6 * VDD)
                    step(mml, pre_rise + 0.05 * NS, (1 - droops.get((cycle.index, word), REFILL_SWING)) * VDD)
                    step(mml, preb_fall + 0.3 * NS, VDD)
        if cycle.write:
            stored[cycle.addr] = cycle.din
            name = f"v(xcore.wl{cycle.addr})"
            step(signals[name], fall + 0.6 * NS, VDD)
            step(signals[name], end + LATCH_OPENS - wl_gaps.get(cycle.index, 0.6 * NS), 0.0)
        for word, peak in (glitch or {}).get(cycle.index, ()):
            signals[f"v(xcore.wl{word})"] += [(fall + 0.6 * NS, 0.0), (fall + 0.7 * NS, peak), (fall + 0.8 * NS, 0.0)]
        planted = (wrong or {}).get(cycle.index, 0)
        match = cycle.match ^ (planted if planted != "half" else 0)
        for word in range(array.WORDS):
            level = VDD * (match >> word & 1)
            if planted == "half" and word == 0:
                level = VDD / 2
            step(signals[f"v(match{word})"], end + 0.5 * NS, level)
    for points in signals.values():
        points.append((stop, points[-1][1]))

    power = [cycle.index for cycle in cycles if cycle.power]
    for name, current in CURRENTS.items():
        signals[f"v(vdd_{name})"] = [(0.0, VDD), (stop, VDD)]
        # ten times the current in the middle of every other cycle, which the average must leave out
        points = [(0.0, -current)]
        for cycle in cycles:
            if cycle.index not in power:
                middle = (cycle.index + 0.5) * period
                points += [(middle - NS, -current), (middle - NS + RAMP, -10 * current),
                           (middle + NS, -10 * current), (middle + NS + RAMP, -current)]
        points.append((stop, -current))
        signals[f"i(v{name})"] = points

    for name in drop or ():
        del signals[name]
    times = np.unique(np.concatenate([[when for when, _ in points] for points in signals.values()]))
    columns = [times] + [np.interp(times, *zip(*points)) for points in signals.values()]
    return ["time", *signals], np.column_stack(columns)


def write_run(folder, names, rows):
    with open(folder / array.DATA, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    return folder


def run(tmp_path, pattern=PATTERN, **faults):
    period, cycles = array.read_pattern(pattern)
    write_run(tmp_path, *synthetic(cycles, period, **faults))
    return array.measure(tmp_path, pattern)


def cycle(index, we=0, se=0, addr=0, din=0, rst_n=1):
    return array.Cycle(index, rst_n, we, se, addr, din, 0, 0, "")


def filled():
    return [cycle(word, we=1, addr=word, din=0x1000 + word) for word in range(array.WORDS)]


def test_reference_searches_and_write_wins():
    cycles = filled()
    cycles += [cycle(16, se=1, din=0x1003), cycle(17, we=1, se=1, addr=9, din=0x1003), cycle(18, se=1, din=0x1003),
               cycle(19, se=1, din=0x2000)]
    assert array.reference(cycles)[16:] == [0x0008, 0x0000, 0x0208, 0x0000]


def test_reference_reads_zero_after_idle_write_and_reset():
    cycles = filled()
    cycles += [cycle(16, se=1, din=0x1001), cycle(17), cycle(18, we=1, addr=1, din=0x1001),
               cycle(19, se=1, din=0x1001, rst_n=0), cycle(20, se=1, din=0x1001)]
    assert array.reference(cycles)[16:] == [0x0002, 0, 0, 0, 0x0002]


def test_reference_refuses_a_search_before_every_word_is_written():
    with pytest.raises(array.MeasureError):
        array.reference(filled()[:15] + [cycle(15, se=1, din=0x1000)])


def test_clean_run_gives_known_figures(tmp_path):
    figures = run(tmp_path)
    assert figures["errors"] == 0
    assert figures["stray_wl"] == 0
    for name, current in CURRENTS.items():
        assert figures[f"power_{name}_uw"] == pytest.approx(current * VDD * 1e6, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(180.0, rel=1e-3)
    assert figures["gap_eval_latch_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["gap_wl_latch_ns"] == pytest.approx(0.6, abs=1e-3)
    assert figures["gap_sl_pre_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["capture_swing_frac"] == pytest.approx(1.0, abs=1e-3)
    assert figures["latch_close_ns"] == pytest.approx(0.1, abs=1e-3)


def test_one_bit_misses_of_the_pattern():
    period, cycles = array.read_pattern(PATTERN)
    assert [(cycle.index, word) for cycle, word in array.one_miss_words(cycles)] == [(24, 3), (24, 5), (25, 7)]


def test_match_delay_and_refill_swing_known_answers(tmp_path):
    figures = run(tmp_path)
    assert figures["match_delay_ns"] == pytest.approx(1.2, abs=1e-3)
    assert figures["refill_swing_frac"] == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.9, 1.4), (1.4, 1.9)])
def test_slowest_one_bit_miss_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, fml_delays={(24, 5): first * NS, (25, 7): second * NS})
    assert figures["match_delay_ns"] == pytest.approx(1.9, abs=1e-3)


def test_slow_fall_of_a_word_missed_by_several_bits_is_left_out(tmp_path):
    figures = run(tmp_path, fml_delays={(25, 6): 3.0 * NS})
    assert figures["match_delay_ns"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.62, 0.58), (0.58, 0.62)])
def test_largest_refill_swing_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, droops={(21, 4): first, (23, 11): second})
    assert figures["refill_swing_frac"] == pytest.approx(0.62, abs=1e-3)


def test_one_bit_miss_without_fml_fall_fails(tmp_path):
    with pytest.raises(array.MeasureError, match="FML fall of word 7"):
        run(tmp_path, no_fml_fall={(25, 7)})


def test_missing_fml_or_mml_vector_fails(tmp_path):
    period, cycles = array.read_pattern(PATTERN)
    for name in ("v(xcore.xword5.fml)", "v(xcore.xword9.mml)", "v(xcore.preb)"):
        write_run(tmp_path, *synthetic(cycles, period, drop=[name]))
        with pytest.raises(array.MeasureError):
            array.measure(tmp_path, PATTERN)


def test_pattern_without_one_bit_miss_fails(tmp_path):
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(line for line in PATTERN.read_text().splitlines(keepends=True)
                           if not line.startswith(("24 ", "25 "))).replace("26 1 0 0", "24 1 0 0"))
    period, cycles = array.read_pattern(cut)
    write_run(tmp_path, *synthetic(cycles, period))
    with pytest.raises(array.MeasureError, match="one bit"):
        array.measure(tmp_path, cut)


def test_garbled_search_key_fails():
    with pytest.raises(array.MeasureError):
        array.read_pattern(CASES / "array_cycles_garbled.txt")


@pytest.mark.parametrize("first, second", [(0.9, 0.6), (0.6, 0.9)])
def test_smallest_capture_swing_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, runt={(19, "capturem"): {"capturem": first * VDD},
                                  (21, "capturemb"): {"capturemb": (1 - second) * VDD}})
    assert figures["capture_swing_frac"] == pytest.approx(0.6, abs=1e-3)


def test_runt_on_the_ungated_complement_counts(tmp_path):
    figures = run(tmp_path, runt={(3, "captureb"): {"captureb": 0.5 * VDD}})
    assert figures["capture_swing_frac"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.25, 0.15), (0.15, 0.25)])
def test_latest_latch_close_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, late_latchb={5: first * NS, 22: second * NS})
    assert figures["latch_close_ns"] == pytest.approx(0.25, abs=1e-3)


def test_word_line_pulse_of_another_word_is_stray(tmp_path):
    figures = run(tmp_path, glitch={3: [(5, 0.3)], 19: [(0, 1.2), (7, 0.1)]})
    assert figures["stray_wl"] == 2


def test_planted_wrong_bit_is_caught(tmp_path):
    assert run(tmp_path, wrong={19: 1 << 3})["errors"] == 1


def test_match_between_the_thresholds_is_wrong(tmp_path):
    assert run(tmp_path, wrong={17: "half"})["errors"] == 1


@pytest.mark.parametrize("first, second", [(0.7, 0.3), (0.3, 0.7)])
def test_smallest_gaps_in_either_order(tmp_path, first, second):
    figures = run(tmp_path, eval_gaps={17: first * NS, 19: second * NS}, wl_gaps={3: first * NS, 18: second * NS},
                  sl_gaps={21: first * NS, 22: second * NS})
    assert figures["gap_eval_latch_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["gap_wl_latch_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["gap_sl_pre_ns"] == pytest.approx(0.3, abs=1e-3)


def test_late_latch_gives_a_negative_gap(tmp_path):
    figures = run(tmp_path, eval_gaps={19: -0.2 * NS})
    assert figures["gap_eval_latch_ns"] == pytest.approx(-0.2, abs=1e-3)


def test_missing_vector_fails(tmp_path):
    period, cycles = array.read_pattern(PATTERN)
    write_run(tmp_path, *synthetic(cycles, period, drop=["v(xcore.wl5)"]))
    with pytest.raises(array.MeasureError):
        array.measure(tmp_path, PATTERN)


def test_missing_edge_fails(tmp_path):
    with pytest.raises(array.MeasureError):
        run(tmp_path, no_eval_fall=19)


def test_short_run_fails(tmp_path):
    period, cycles = array.read_pattern(PATTERN)
    names, rows = synthetic(cycles, period)
    write_run(tmp_path, names, rows[rows[:, 0] < 200 * NS])
    with pytest.raises(array.MeasureError):
        array.measure(tmp_path, PATTERN)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(array.MeasureError):
        array.measure(tmp_path, PATTERN)
    (tmp_path / array.DATA).write_text((CASES / "array_garbled.dat").read_text())
    with pytest.raises(array.MeasureError):
        array.measure(tmp_path, PATTERN)


def test_stale_pattern_fails(tmp_path):
    stale = tmp_path / "stale.txt"
    text = PATTERN.read_text()
    assert " 3333 0008 " in text
    stale.write_text(text.replace(" 3333 0008 ", " 3333 0000 "))
    with pytest.raises(array.MeasureError):
        array.read_pattern(stale)


def test_command_fails_without_data(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.array"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_generated_files_are_current(tmp_path, monkeypatch):
    monkeypatch.setattr(array_pattern, "STIMULUS", tmp_path / "stimulus.spice")
    monkeypatch.setattr(array_pattern, "EXPECTED", tmp_path / "expected.txt")
    array_pattern.main()
    assert (tmp_path / "stimulus.spice").read_text() == (ROOT / "benches" / "array_stimulus.spice").read_text()
    assert (tmp_path / "expected.txt").read_text() == (ROOT / "benches" / "array_expected.txt").read_text()


def test_bench_pattern_has_a_worst_column_search():
    period, cycles = array.read_pattern(ROOT / "benches" / "array_expected.txt")
    worst = [cycle for cycle in cycles if cycle.note == "worst_column"]
    assert len(worst) == 1
    found = [(cycle.index, word) for cycle, word in array.one_miss_words(cycles) if cycle.note == "worst_column"]
    assert found == [(worst[0].index, array_pattern.WORST_WORD)]
    assert len(array.one_miss_words(cycles)) >= 16


def test_bench_runs_exactly_the_pattern():
    period, cycles = array.read_pattern(ROOT / "benches" / "array_expected.txt")
    deck = (ROOT / "benches" / "array.sp").read_text().split()
    stop = deck[deck.index("tran") + 2]
    assert stop.endswith("n") and float(stop[:-1]) * NS == pytest.approx(len(cycles) * period)


def test_bench_pattern_ends_with_alternating_misses():
    period, cycles = array.read_pattern(ROOT / "benches" / "array_expected.txt")
    assert 42 <= len(cycles) <= 48
    misses = [cycle for cycle in cycles if cycle.note == "all_miss"]
    assert len(misses) >= 6 and all(cycle.search and cycle.match == 0 for cycle in misses)
    assert all(second.din == first.din ^ 0xFFFF for first, second in zip(misses, misses[1:]))
    assert [cycle.index for cycle in cycles if cycle.power] == [cycle.index for cycle in misses[1:]]


def test_window_levels_turn_to_their_complement_outside_the_window():
    period, setup, hold = array_pattern.PERIOD, array_pattern.SETUP, array_pattern.HOLD
    start, events = array_pattern.transitions([1, 1])
    fall0, fall1 = period / 2, 1.5 * period
    assert start == 0
    assert events == [(pytest.approx(fall0 - setup), 1), (pytest.approx(fall0 + hold), 0),
                      (pytest.approx(fall1 - setup), 1), (pytest.approx(fall1 + hold), 0)]


def test_held_levels_change_once_at_the_setup_limit():
    held = array_pattern.Held
    start, events = array_pattern.transitions([held(1), held(1), held(0), held(1)])
    fall = [(index + 0.5) * array_pattern.PERIOD for index in range(4)]
    assert start == 0
    assert events == [(pytest.approx(fall[0] - array_pattern.SETUP), 1), (pytest.approx(fall[2] - array_pattern.SETUP), 0),
                      (pytest.approx(fall[3] - array_pattern.SETUP), 1)]


def test_power_cycles_hold_the_controls():
    cycles = array_pattern.operations()
    streams = array_pattern.bit_streams(cycles)
    misses = [index for index, cycle in enumerate(cycles) if cycle[0] == "all_miss"]
    for name in ("we", "se", "din0"):
        assert all(isinstance(streams[name][index], array_pattern.Held) for index in misses)
    searches = [index for index, cycle in enumerate(cycles) if cycle[0] == "search"]
    assert not any(isinstance(streams["se"][index], array_pattern.Held) for index in searches)

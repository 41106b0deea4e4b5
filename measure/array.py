"""Post-processor of the array bench.

Run from the project root as `python3 -m measure.array` with SIGNOFF_DIR set
to the run folder.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import waves

WORDS = 16
BITS = 16
SUPPLIES = ("array", "sl", "bl", "timing", "io")
PATTERN = Path("benches/array_expected.txt")
DATA = "array.dat"

# MATCH is read this far into the cycle that holds it, just before the next capture
SAMPLE = 0.95
SEARCH_LINE_LOW = 0.2  # volts
WORD_LINE_STRAY = 0.2  # volts


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Cycle:
    index: int
    rst_n: int
    we: int
    se: int
    addr: int
    din: int
    match: int
    power: int
    note: str

    @property
    def search(self):
        return bool(self.rst_n and self.se and not self.we)

    @property
    def write(self):
        return bool(self.rst_n and self.we)


def reference(cycles):
    """MATCH held after each cycle, from a word-level model of the CAM."""
    stored = [None] * WORDS
    results = []
    for cycle in cycles:
        match = 0
        if cycle.write:
            stored[cycle.addr] = cycle.din
        elif cycle.search:
            for word, value in enumerate(stored):
                if value is None:
                    raise MeasureError(f"cycle {cycle.index} searches before word {word} was written")
                if value == cycle.din:
                    match |= 1 << word
        results.append(match)
    return results


def read_pattern(path):
    """The period in seconds and the cycle list of a pattern file."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = [words for words in lines if words and not words[0].startswith("#")]
    try:
        if lines[0][0] != "period_ns" or len(lines[0]) != 2:
            raise MeasureError(f"{path} does not start with the period")
        period = float(lines[0][1]) * 1e-9
        if lines[1] != ["cycle", "rst_n", "we", "se", "addr", "din", "match", "power", "note"]:
            raise MeasureError(f"{path} has no column header after the period")
        cycles = []
        for words in lines[2:]:
            if len(words) != 9:
                raise MeasureError(f"{path}: '{' '.join(words)}' has {len(words)} fields, not 9")
            index, rst_n, we, se, addr = (int(word) for word in words[:5])
            din, match = int(words[5], 16), int(words[6], 16)
            cycles.append(Cycle(index, rst_n, we, se, addr, din, match, int(words[7]), words[8]))
    except (IndexError, ValueError) as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if not cycles or [cycle.index for cycle in cycles] != list(range(len(cycles))):
        raise MeasureError(f"{path} does not number its cycles from 0")
    if not math.isfinite(period) or period <= 0:
        raise MeasureError(f"{path} gives no usable period")
    for cycle in cycles:
        if not 0 <= cycle.addr < WORDS or not 0 <= cycle.din < 1 << BITS:
            raise MeasureError(f"cycle {cycle.index} has an address or data word out of range")
    expected = reference(cycles)
    stale = [cycle.index for cycle, match in zip(cycles, expected) if cycle.match != match]
    if stale:
        raise MeasureError(f"{path} disagrees with the reference model in cycles {stale[:5]}; regenerate it")
    return period, cycles


def need(value, what):
    if value is None:
        raise MeasureError(f"no {what}")
    return value


def clock_edges(data, period, count):
    """The CLK edge that starts each cycle (the run starts with CLK high) and the one in its middle."""
    vdd = data.at("v(vdd_timing)", data.time[0])
    rises, falls = [float(data.time[0])], []
    for cycle in range(count):
        start = cycle * period
        if cycle:
            rises.append(need(data.crossing("v(clk)", vdd / 2, "rise", start - period / 2, start + period / 2),
                              f"CLK rise starting cycle {cycle}"))
        falls.append(need(data.crossing("v(clk)", vdd / 2, "fall", start, start + period), f"CLK fall in cycle {cycle}"))
    return rises, falls


def match_errors(data, cycles, rises, period):
    """Wrong MATCH bits, each result read late in the cycle after it was captured."""
    errors = 0
    for cycle in cycles[:-1]:
        when = rises[cycle.index + 1] + SAMPLE * period
        vdd = data.at("v(vdd_io)", when)
        seen = 0
        for word in range(WORDS):
            level = data.at(f"v(match{word})", when)
            wanted = cycle.match >> word & 1
            if 0.2 * vdd < level < 0.8 * vdd:
                errors += 1
                print(f"cycle {cycle.index}: MATCH{word} at {level / vdd:.2f} VDD", file=sys.stderr)
                continue
            bit = int(level >= 0.8 * vdd)
            seen |= bit << word
            errors += bit != wanted
        if seen != cycle.match:
            print(f"cycle {cycle.index} ({cycle.note}): MATCH {seen:04x}, expected {cycle.match:04x}", file=sys.stderr)
    return errors


def supply_power(data, start, stop):
    """Average power of each macro supply between two times, in watts."""
    inside = (data.time > start) & (data.time < stop)
    time = [start, *data.time[inside], stop]
    power = {}
    for name in SUPPLIES:
        voltage = data.window(f"v(vdd_{name})", start, stop)
        # a source's current is positive into its plus node, so a supply that delivers reads negative
        current = data.window(f"i(v{name})", start, stop)
        power[name] = -float(np.trapezoid(voltage * current, time)) / (stop - start)
    return power


def gaps(data, cycles, rises, falls):
    """Smallest EVAL-to-LATCH, WL-to-LATCH and search-line-to-PRE gaps, in seconds."""
    eval_latch, wl_latch, sl_pre = [], [], []
    for cycle in cycles[:-1]:
        start, stop = falls[cycle.index], falls[cycle.index + 1]
        vdd = data.at("v(vdd_timing)", rises[cycle.index + 1])
        half = vdd / 2
        if cycle.search or cycle.write:
            latch = need(data.crossing("v(xcore.latch)", half, "rise", start, stop), f"LATCH rise after cycle {cycle.index}")
        if cycle.search:
            evaluate = need(data.crossing("v(xcore.eval)", half, "fall", start, stop), f"EVAL fall in cycle {cycle.index}")
            eval_latch.append(latch - evaluate)
            last = -math.inf
            for bit in range(BITS):
                found = [data.crossing(f"v(xcore.{line}{bit})", SEARCH_LINE_LOW, "fall", start, stop) for line in ("sl", "slb")]
                found = [when for when in found if when is not None]
                if not found:
                    raise MeasureError(f"neither search line of column {bit} fell in cycle {cycle.index}")
                last = max(last, *found)
            precharge = need(data.crossing("v(xcore.pre)", half, "rise", start, stop), f"PRE rise after cycle {cycle.index}")
            sl_pre.append(precharge - last)
        if cycle.write:
            need(data.crossing(f"v(xcore.wl{cycle.addr})", half, "rise", start, stop), f"WL{cycle.addr} pulse in cycle {cycle.index}")
            ends = []
            for word in range(WORDS):
                name = f"v(xcore.wl{word})"
                if data.crossing(name, half, "rise", start, stop) is not None:
                    ends.append(need(data.crossing(name, half, "fall", start, stop), f"WL{word} fall in cycle {cycle.index}"))
            wl_latch.append(latch - max(ends))
    if not eval_latch or not wl_latch:
        raise MeasureError("the pattern has no search or no write cycle to time")
    return min(eval_latch), min(wl_latch), min(sl_pre)


def clocks(data, cycles, rises, falls, period):
    """Smallest swing of the capture clocks as a fraction of VDD, and the latest close of the input
    latches after CLK falls in seconds. The capture pulse after each cycle is read in the first half
    of the next, the gated pair only after a search."""
    swings, closes = [], []
    for cycle in cycles[:-1]:
        start = rises[cycle.index + 1]
        stop = start + period / 2
        vdd = data.at("v(vdd_timing)", start)
        pairs = [("capture", "captureb")] + ([("capturem", "capturemb")] if cycle.search else [])
        for high, low in pairs:
            swings.append(data.maximum(f"v(xcore.{high})", start, stop) / vdd)
            swings.append(1 - data.minimum(f"v(xcore.{low})", start, stop) / vdd)
        if cycle.index:
            fall = falls[cycle.index]
            half = data.at("v(vdd_timing)", fall) / 2
            window = (fall - period / 4, fall + period / 4)
            latch = need(data.crossing("v(xcore.latch)", half, "fall", *window), f"LATCH fall in cycle {cycle.index}")
            latchb = need(data.crossing("v(xcore.latchb)", half, "rise", *window), f"LATCHB rise in cycle {cycle.index}")
            closes.append(max(latch, latchb) - fall)
    return min(swings), max(closes)


def stray_word_lines(data, cycles, falls):
    """Word lines that rise above 0.2 V in a cycle that does not write their word."""
    stray = 0
    for cycle in cycles[:-1]:
        start, stop = falls[cycle.index], falls[cycle.index + 1]
        for word in range(WORDS):
            if cycle.write and word == cycle.addr:
                continue
            peak = data.maximum(f"v(xcore.wl{word})", start, stop)
            if peak > WORD_LINE_STRAY:
                stray += 1
                print(f"cycle {cycle.index} ({cycle.note}): WL{word} reached {peak:.2f} V", file=sys.stderr)
    return stray


def one_miss_words(cycles):
    """(cycle, word) for every word that a search misses by exactly one bit."""
    stored = [None] * WORDS
    found = []
    for cycle in cycles:
        if cycle.write:
            stored[cycle.addr] = cycle.din
        elif cycle.search:
            found += [(cycle, word) for word, value in enumerate(stored)
                      if value is not None and bin(value ^ cycle.din).count("1") == 1]
    return found


def search_window(data, cycle, falls):
    """PRE falling in a search, and PREB falling after it, when the precharge turns on again."""
    start = falls[cycle.index]
    stop = falls[cycle.index + 1] if cycle.index + 1 < len(falls) else float(data.time[-1])
    half = data.at("v(vdd_timing)", start) / 2
    pre = need(data.crossing("v(xcore.pre)", half, "fall", start, stop), f"PRE fall in cycle {cycle.index}")
    preb = need(data.crossing("v(xcore.preb)", half, "fall", pre, stop), f"PREB fall after cycle {cycle.index}")
    return pre, preb


def match_delay(data, cycles, falls):
    """Slowest PRE fall to FML fall, both at VDD/2, over the one-miss words of every search, in seconds."""
    slowest = None
    for cycle, word in one_miss_words(cycles):
        pre, preb = search_window(data, cycle, falls)
        half = data.at("v(vdd_array)", pre) / 2
        fml = need(data.crossing(f"v(xcore.xword{word}.fml)", half, "fall", pre, preb),
                   f"FML fall of word {word}, missed by one bit in cycle {cycle.index}")
        if slowest is None or fml - pre > slowest[0]:
            slowest = (fml - pre, cycle, word)
    if slowest is None:
        raise MeasureError("the pattern has no search that misses a word by one bit")
    delay, cycle, word = slowest
    print(f"slowest one-bit miss: word {word} in cycle {cycle.index} ({cycle.note}), {delay * 1e9:.3f} ns",
          file=sys.stderr)
    return delay


def refill_swing(data, cycles, falls):
    """Largest MML droop over VDD from PRE falling until PREB falls, over every word of the all-miss searches."""
    misses = [cycle for cycle in cycles if cycle.note == "all_miss"]
    if not misses:
        raise MeasureError("the pattern has no all-miss search")
    worst = None
    for cycle in misses:
        if not cycle.search or cycle.match:
            raise MeasureError(f"cycle {cycle.index} is marked all_miss but is not a search that misses every word")
        pre, preb = search_window(data, cycle, falls)
        vdd = data.at("v(vdd_array)", pre)
        for word in range(WORDS):
            droop = (vdd - data.minimum(f"v(xcore.xword{word}.mml)", pre, preb)) / vdd
            if worst is None or droop > worst[0]:
                worst = (droop, cycle, word)
    droop, cycle, word = worst
    print(f"largest refill swing: word {word} in cycle {cycle.index}, {droop:.4f} VDD", file=sys.stderr)
    return droop


def measure(folder, pattern=PATTERN):
    """Every figure of the bench as {name: value}. Raises MeasureError when one cannot be measured."""
    period, cycles = read_pattern(pattern)
    try:
        data = waves.load(Path(folder) / DATA)
        rises, falls = clock_edges(data, period, len(cycles))
        figures = {"errors": match_errors(data, cycles, rises, period)}
        window = [cycle.index for cycle in cycles if cycle.power]
        if not window or window != list(range(window[0], window[-1] + 1)):
            raise MeasureError("the pattern marks no run of consecutive power cycles")
        power = supply_power(data, rises[window[0]], rises[window[-1] + 1])
        figures["power_uw"] = sum(power.values()) * 1e6
        figures.update({f"power_{name}_uw": value * 1e6 for name, value in power.items()})
        eval_latch, wl_latch, sl_pre = gaps(data, cycles, rises, falls)
        figures["stray_wl"] = stray_word_lines(data, cycles, falls)
        capture_swing, latch_close = clocks(data, cycles, rises, falls, period)
        figures["match_delay_ns"] = match_delay(data, cycles, falls) * 1e9
        figures["refill_swing_frac"] = refill_swing(data, cycles, falls)
    except waves.WaveError as error:
        raise MeasureError(str(error)) from error
    figures["gap_eval_latch_ns"] = eval_latch * 1e9
    figures["gap_wl_latch_ns"] = wl_latch * 1e9
    figures["gap_sl_pre_ns"] = sl_pre * 1e9
    figures["capture_swing_frac"] = capture_swing
    figures["latch_close_ns"] = latch_close * 1e9
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import sys

from measure import waves

DATA = "word.dat"

# search cases in bench order, with whether the word must miss
CASES = [
    ("match", False),
    ("sml0", True),
    ("sml1", True),
    ("sml2", True),
    ("sml3", True),
    ("two_sml", True),
    ("four_sml", True),
    ("all_bits", True),
]

# the capture latch's output is judged from this long after CAPTUREM falls until it rises again
SETTLE = 0.1e-9
# The refill swing is read until PREB falls through this level after the window. The MML precharge
# then has 0.8 VDD of gate drive, above its threshold at every corner, so the MML is already
# refilling and the droop's lowest point, PREB's own coupling included, lies before.
PREB_REFILL = 0.2

# interlock levels, as fractions of VDD: PRE off at the SML resets, PREB off at the precharge
# devices, and the search lines starting to move
PRE_LOW = 0.05
PREB_HIGH = 0.95
EVAL_START = 0.1
# far below any bench time step, so a crossing is never found twice
RESOLUTION = 1e-15


class MeasureError(Exception):
    pass


def windows(data, half):
    """Evaluate windows, PRE falling to PRE rising, one per search cycle."""
    found = []
    start = 0.0
    while True:
        fall = data.crossing("v(pre)", half, "fall", after=start)
        if fall is None:
            break
        rise = data.crossing("v(pre)", half, "rise", after=fall)
        if rise is None:
            raise MeasureError(f"PRE falls at {fall * 1e9:.2f} ns and never rises again")
        found.append((fall, rise))
        start = rise
    if len(found) != len(CASES):
        raise MeasureError(f"{len(found)} search windows in the data, {len(CASES)} expected")
    return found


def interlock(data, vdd, windows_found):
    """Worst PRE-to-EVAL delay at VDD/2, and the smallest gap from PRE low and PREB high to EVAL leaving ground."""
    delays = []
    gaps = []
    for fall, rise in windows_found:
        # each search is read from the precharge before it, or from the start of the data
        start = data.time[0]
        for _ in range(len(data.time)):
            earlier = data.crossing("v(pre)", vdd / 2, "rise", after=start + RESOLUTION, before=fall)
            if earlier is None:
                break
            start = earlier
        if data.at("v(eval)", (start + fall) / 2) > EVAL_START * vdd:
            raise MeasureError(f"EVAL is high in the precharge before the window from {fall * 1e9:.2f} ns")
        eval_half = data.crossing("v(eval)", vdd / 2, "rise", after=start, before=rise)
        eval_start = data.crossing("v(eval)", EVAL_START * vdd, "rise", after=start, before=rise)
        pre_low = data.crossing("v(pre)", PRE_LOW * vdd, "fall", after=start, before=rise)
        preb_high = data.crossing("v(preb)", PREB_HIGH * vdd, "rise", after=start, before=rise)
        for name, value in (("EVAL", eval_half), ("PRE", pre_low), ("PREB", preb_high)):
            if value is None:
                raise MeasureError(f"{name} does not reach its level in the window from {fall * 1e9:.2f} ns")
        delays.append(eval_half - fall)
        gaps.append(eval_start - max(pre_low, preb_high))
    return max(delays), min(gaps)


def captures(data, half, windows_found):
    """CAPTUREM falling after each window's PRE falling, and the end of the time that the latch holds it."""
    closes = []
    opens = []
    for index, (fall, rise) in enumerate(windows_found):
        following = windows_found[index + 1][0] if index + 1 < len(windows_found) else data.time[-1]
        opened = data.crossing("v(capturem)", half, "rise", after=fall, before=following)
        closed = None if opened is None else data.crossing("v(capturem)", half, "fall", after=opened, before=following)
        if closed is None:
            raise MeasureError(f"no capture pulse after the window from {fall * 1e9:.2f} ns")
        opens.append(opened)
        closes.append(closed)
    ends = opens[1:] + [data.time[-1]]
    if not ends[-1] > closes[-1] + SETTLE:
        raise MeasureError("the data ends with the last capture")
    return list(zip(closes, ends))


def held(data, half, close, end):
    """The latch's verdict over the time it holds a search, None where Q crosses VDD/2 inside it."""
    low = data.minimum("v(missq)", close + SETTLE, end)
    high = data.maximum("v(missq)", close + SETTLE, end)
    if low > half:
        return True
    if high < half:
        return False
    return None


def refilled(data, vdd, windows_found):
    """Largest MML droop of each window, from PRE falling until PREB falls through PREB_REFILL."""
    droops = []
    for index, (fall, rise) in enumerate(windows_found):
        following = windows_found[index + 1][0] if index + 1 < len(windows_found) else data.time[-1]
        precharge = data.crossing("v(preb)", PREB_REFILL * vdd, "fall", after=rise, before=following)
        if precharge is None:
            raise MeasureError(f"PREB does not fall after the window from {fall * 1e9:.2f} ns")
        droops.append((vdd - data.minimum("v(xword.mml)", fall, precharge)) / vdd)
    return droops


def figures(data):
    vdd = data.minimum("v(vdd)", data.time[0], data.time[-1])
    if not vdd > 0.5:
        raise MeasureError(f"supply reads {vdd:.3f} V")
    half = vdd / 2
    result = {}
    delays = {}
    droops = {}
    errors = 0
    found = windows(data, half)
    holds = captures(data, half, found)
    swings = refilled(data, vdd, found)
    for (name, miss), (fall, rise), (close, end), swing in zip(CASES, found, holds, swings):
        errors += held(data, half, close, end) != miss
        droops[name] = swing
        if miss:
            crossing = data.crossing("v(xword.fml)", half, "fall", after=fall, before=rise)
            delays[name] = None if crossing is None else crossing - fall
        else:
            result["fml_match_frac"] = data.minimum("v(xword.fml)", fall, rise) / vdd

    one_miss = [delays[f"sml{segment}"] for segment in range(4)]
    for segment, delay in enumerate(one_miss):
        if delay is not None:
            result[f"delay_sml{segment}_ns"] = delay * 1e9
    for name in ("two_sml", "four_sml", "all_bits"):
        if delays[name] is not None:
            result[f"delay_{name}_ns"] = delays[name] * 1e9
    if None not in one_miss:
        result["match_delay_ns"] = max(one_miss) * 1e9
    result["refill_swing_frac"] = max(droops["four_sml"], droops["all_bits"])
    result["errors"] = errors
    pre_eval, gap = interlock(data, vdd, found)
    result["pre_eval_ns"] = pre_eval * 1e9
    result["gap_pre_eval_ns"] = gap * 1e9
    missing = [name for name, delay in delays.items() if delay is None]
    return result, missing


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result, missing = figures(waves.load(os.path.join(folder, DATA)))
    except (waves.WaveError, MeasureError) as error:
        print(f"word: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    # a miss whose FML never falls has no delay, so the run must not pass on it
    if missing:
        print(f"word: FML never crosses VDD/2 in {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

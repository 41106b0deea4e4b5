"""Figures for the datasheet, read from the run folders of a sign-off run."""

import os
import re

from measure import waves, word

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# MATCH moves only in the capture after CLK rises, so later edges belong to another cycle
MATCH_SPAN = 5e-9


class DatasheetError(Exception):
    pass


def read_figures(path):
    """Every `name = value` line of a post-processor log, as {name: float}."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no figures at {path}")
    figures = {}
    with open(path) as log:
        for line in log:
            line = line.strip()
            if " = " not in line:
                continue
            found = FIGURE.match(line)
            if not found:
                raise DatasheetError(f"unreadable figure line in {path}: {line!r}")
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DatasheetError(f"unreadable value in {path}: {line!r}") from None
    if not figures:
        raise DatasheetError(f"no figures in {path}")
    return figures


def match_timing(data, bits, supply="v(vdd_io)"):
    """Latest and earliest MATCH edge after CLK rising, in seconds, over every cycle of a run."""
    vdd = data.minimum(supply, data.time[0], data.time[-1])
    half = vdd / 2
    delays = []
    start = data.time[0]
    while True:
        rise = data.crossing("v(clk)", half, "rise", after=start)
        if rise is None:
            break
        for bit in range(bits):
            name = f"v(match{bit})"
            for edge in ("rise", "fall"):
                moved = data.crossing(name, half, edge, after=rise, before=rise + MATCH_SPAN)
                if moved is not None:
                    delays.append(moved - rise)
        start = rise + word.RESOLUTION
    if not delays:
        raise DatasheetError("MATCH never moves after CLK rises")
    return max(delays), min(delays)


def balance(data):
    """Lowest MML in each search window over VDD, by the number of SMLs that missed."""
    vdd = data.minimum("v(vdd)", data.time[0], data.time[-1])
    spans = dict(zip([name for name, _ in word.CASES], word.windows(data, vdd / 2)))
    levels = {}
    for count, cases in ((1, ["sml0", "sml1", "sml2", "sml3"]), (2, ["two_sml"]), (4, ["four_sml"])):
        lows = [data.minimum("v(xword.mml)", *spans[case]) / vdd for case in cases]
        levels[count] = min(lows)
    return levels


def load(folder, name):
    path = os.path.join(folder, name)
    try:
        return waves.load(path)
    except waves.WaveError as error:
        raise DatasheetError(f"{path}: {error}") from None

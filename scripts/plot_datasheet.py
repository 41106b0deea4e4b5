#!/usr/bin/env python3
"""Datasheet curves from a sign-off run: python3 scripts/plot_datasheet.py RUN_FOLDER [DOC_FOLDER]"""

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import array, datasheet, word  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SLOW_VDD = 1.08
GROUPS = {"array": "words", "sl": "search-line drivers", "bl": "bitline drivers",
          "timing": "timing block", "io": "latches, decoder, MATCH"}


def corner_figures(run, bench, corner):
    return datasheet.read_figures(os.path.join(run, "spec", bench, corner, "post.log"))


def supply_sweep(run):
    """Match delay at ss_cold against supply, from the corner run and its supply runs."""
    points = {SLOW_VDD: corner_figures(run, "word", "ss_cold")["match_delay_ns"]}
    for folder in glob.glob(os.path.join(run, "spec", "word", "ss_cold_vdd_*")):
        vdd = float(os.path.basename(folder).rsplit("_", 1)[1])
        points[vdd] = datasheet.read_figures(os.path.join(folder, "post.log"))["match_delay_ns"]
    if len(points) < 3:
        raise datasheet.DatasheetError("fewer than three supplies at ss_cold in the run")
    return sorted(points.items())


def plot_delay(run, target):
    delays = [corner_figures(run, "word", corner)["match_delay_ns"] for corner in CORNERS]
    sweep = supply_sweep(run)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.0))
    axes[0].bar(CORNERS, delays, color="tab:blue")
    axes[0].axhline(2.5, color="tab:red", linewidth=0.8, linestyle="--", label="limit 2.5 ns")
    axes[0].set_ylabel("match delay (ns)", fontsize=8)
    axes[0].set_title("one missed bit, each corner", fontsize=9)
    axes[0].legend(fontsize=7)
    axes[1].plot([vdd for vdd, _ in sweep], [delay for _, delay in sweep], marker="o", color="tab:blue")
    axes[1].axhline(2.5, color="tab:red", linewidth=0.8, linestyle="--")
    axes[1].axvspan(1.08, 1.32, color="0.92", label="supply range")
    axes[1].set_xlabel("VDD (V)", fontsize=8)
    axes[1].set_title("ss_cold against supply", fontsize=9)
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return dict(zip(CORNERS, delays)), sweep


def plot_balance(run, target):
    figure, axis = plt.subplots(figsize=(4.2, 3.0))
    levels = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        data = datasheet.load(os.path.join(run, "spec", "word", corner), word.DATA)
        levels[corner] = datasheet.balance(data)
        counts = sorted(levels[corner])
        axis.plot(counts, [levels[corner][count] for count in counts], marker="o", label=corner)
    axis.set_xticks([1, 2, 3, 4])
    axis.set_xlabel("missed SMLs", fontsize=8)
    axis.set_ylabel("lowest MML (VDD)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return levels


def plot_power(run, target):
    figures = corner_figures(run, "array", "tt")
    values = [figures[f"power_{group}_uw"] for group in GROUPS]
    figure, axis = plt.subplots(figsize=(5.0, 2.6))
    axis.barh(list(GROUPS.values()), values, color="tab:blue")
    for position, value in enumerate(values):
        axis.text(value, position, f" {value:.1f}", va="center", fontsize=7)
    axis.set_xlabel("supply power at tt, all-miss searches at 100 MHz (uW)", fontsize=8)
    axis.set_xlim(0, max(values) * 1.2)
    axis.tick_params(labelsize=7)
    axis.invert_yaxis()
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return dict(zip(GROUPS, values)), figures["power_uw"]


def spec_values(run):
    """The run's value of every row at each place, as {row: {where: (value, unit)}}."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise datasheet.DatasheetError(f"no {path}")
    rows = {}
    with open(path) as table:
        for record in csv.DictReader(table):
            rows.setdefault(record["row"], {})[record["where"]] = (float(record["value"]), record["unit"])
    if not rows:
        raise datasheet.DatasheetError(f"no rows in {path}")
    return rows


def match_valid(run):
    timing = {}
    for corner in CORNERS:
        data = datasheet.load(os.path.join(run, "spec", "array", corner), array.DATA)
        timing[corner] = datasheet.match_timing(data, array.WORDS)
    return timing


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 1
    run = sys.argv[1]
    doc = sys.argv[2] if len(sys.argv) == 3 else "doc"
    try:
        delays, sweep = plot_delay(run, os.path.join(doc, "datasheet_delay.png"))
        levels = plot_balance(run, os.path.join(doc, "datasheet_balance.png"))
        groups, total = plot_power(run, os.path.join(doc, "datasheet_power.png"))
        timing = match_valid(run)
        rows = spec_values(run)
    except (datasheet.DatasheetError, word.MeasureError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for corner, delay in delays.items():
        print(f"match delay at {corner}: {delay:.3f} ns")
    for vdd, delay in sweep:
        print(f"match delay at ss_cold, {vdd:.2f} V: {delay:.3f} ns")
    for corner, counts in levels.items():
        print(f"lowest MML at {corner}: " + ", ".join(f"{count} missed {level:.3f} VDD" for count, level in counts.items()))
    for group, value in groups.items():
        print(f"power of {group} at tt: {value:.1f} uW")
    print(f"power at tt: {total:.1f} uW")
    for corner, (latest, earliest) in timing.items():
        print(f"MATCH after CLK rising at {corner}: {earliest * 1e9:.3f} to {latest * 1e9:.3f} ns")
    for row, places in rows.items():
        print(f"row {row}: " + ", ".join(f"{where} {value:.4g} {unit}" for where, (value, unit) in places.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

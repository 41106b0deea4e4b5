import os

import numpy as np
import pytest

from measure import datasheet, waves

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2


def log(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    return str(path)


def test_figures_are_read(tmp_path):
    figures = datasheet.read_figures(log(tmp_path, "match_delay_ns = 1.1\nerrors = 0\nnote without figures\n"))
    assert figures == {"match_delay_ns": 1.1, "errors": 0.0}


@pytest.mark.parametrize("text", ["match_delay_ns = fast\n", "match delay = 1.1\n", "nothing here\n"])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(log(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(str(tmp_path / "post.log"))


def clocked(edges):
    """CLK rising at 10 and 30 ns; MATCH0 and MATCH1 move at the given delays (ns) after each rise."""
    time = np.linspace(0, 50e-9, 50001)
    clock = np.where((time % 20e-9) >= 10e-9, VDD, 0.0)
    columns = {"time": time, "v(clk)": clock, "v(vdd_io)": np.full_like(time, VDD)}
    for bit, delays in enumerate(edges):
        level = np.zeros_like(time)
        for cycle, delay in enumerate(delays):
            moved = (10 + 20 * cycle + delay) * 1e-9
            level = np.where(time >= moved, VDD if cycle % 2 == 0 else 0.0, level)
        columns[f"v(match{bit})"] = level
    return waves.Waves(columns)


def test_match_timing_known():
    latest, earliest = datasheet.match_timing(clocked([[0.6, 0.8], [0.7, 0.9]]), 2)
    assert latest == pytest.approx(0.9e-9, abs=0.01e-9)
    assert earliest == pytest.approx(0.6e-9, abs=0.01e-9)


@pytest.mark.parametrize("edges", [[[0.5, 1.6], [0.7, 0.9]], [[1.6, 0.9], [0.7, 0.5]]])
def test_match_timing_worst_in_both_orders(edges):
    latest, earliest = datasheet.match_timing(clocked(edges), 2)
    assert latest == pytest.approx(1.6e-9, abs=0.01e-9)
    assert earliest == pytest.approx(0.5e-9, abs=0.01e-9)


def test_still_match_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.match_timing(clocked([[], []]), 2)


def test_balance_known():
    levels = datasheet.balance(waves.load(os.path.join(CASES, "word_known.dat")))
    assert levels[4] == pytest.approx(0.5, abs=0.001)
    assert levels[1] == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("name, level", [("word_rising.dat", 0.7), ("word_falling.dat", 0.45)])
def test_balance_reads_the_four_miss_window(name, level):
    levels = datasheet.balance(waves.load(os.path.join(CASES, name)))
    assert levels[4] == pytest.approx(level, abs=0.001)

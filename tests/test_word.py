import os
import subprocess
import sys

import pytest

from measure import waves, word

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def measure(name):
    return word.figures(waves.load(os.path.join(CASES, name)))


def run_post(tmp_path, name):
    os.symlink(os.path.join(CASES, name), tmp_path / word.DATA)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "measure.word"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_known_delays_and_levels():
    result, missing = measure("word_known.dat")
    assert missing == []
    assert result["match_delay_ns"] == pytest.approx(1.1, abs=0.005)
    for segment, delay in enumerate([0.8, 1.1, 0.9, 1.0]):
        assert result[f"delay_sml{segment}_ns"] == pytest.approx(delay, abs=0.005)
    assert result["delay_two_sml_ns"] == pytest.approx(0.7, abs=0.005)
    assert result["delay_four_sml_ns"] == pytest.approx(1.5, abs=0.005)
    assert result["delay_all_bits_ns"] == pytest.approx(0.5, abs=0.005)
    # 0.5 VDD inside the window, 0.58 VDD once PRE has risen, and a dip after PREB has fallen left out
    assert result["refill_swing_frac"] == pytest.approx(0.58, abs=0.001)
    assert result["fml_match_frac"] == pytest.approx(0.95, abs=0.001)
    assert result["errors"] == 0


# 0.55 VDD at worst inside the windows, 0.6 VDD as refilled
@pytest.mark.parametrize("name, swing", [("word_rising.dat", 0.6), ("word_falling.dat", 0.6)])
def test_worst_of_in_both_orders(name, swing):
    result, _ = measure(name)
    assert result["match_delay_ns"] == pytest.approx(1.3, abs=0.005)
    assert result["refill_swing_frac"] == pytest.approx(swing, abs=0.001)


def test_a_drooping_match_counts_as_an_error():
    result, _ = measure("word_false_miss.dat")
    assert result["errors"] == 1
    assert result["fml_match_frac"] == pytest.approx(0.3, abs=0.001)


def test_errors_follow_the_latch_not_miss():
    # MISS rises in every missing window, but the latch holds a match for sml2
    result, missing = measure("word_late_capture.dat")
    assert missing == []
    assert result["errors"] == 1


def test_a_latch_that_flips_while_holding_counts_as_an_error():
    result, _ = measure("word_latch_glitch.dat")
    assert result["errors"] == 1


@pytest.mark.parametrize("name", ["word_no_capture.dat", "word_stuck_preb.dat"])
def test_missing_capture_or_precharge_fails(name):
    with pytest.raises(word.MeasureError):
        measure(name)


def test_the_post_prints_figures(tmp_path):
    done = run_post(tmp_path, "word_known.dat")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["match_delay_ns"]) == pytest.approx(1.1, abs=0.005)
    assert float(printed["errors"]) == 0


@pytest.mark.parametrize("name", ["word_swapped_pre.dat", "word_seven_windows.dat", "word_no_fml.dat",
                                  "word_no_latch.dat", "word_no_capture.dat", "word_garbled.dat",
                                  "word_absent.dat"])
def test_bad_inputs_fail_the_post(tmp_path, name):
    done = run_post(tmp_path, name)
    assert done.returncode != 0
    assert "match_delay_ns" not in done.stdout


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "measure.word"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_known_interlock():
    result, _ = measure("word_interlock.dat")
    assert result["pre_eval_ns"] == pytest.approx(0.3, abs=0.003)
    # EVAL at 0.1 VDD 0.31 ns after PRE starts to fall, PRE at 0.05 VDD and PREB at 0.95 VDD after 0.095 ns
    assert result["gap_pre_eval_ns"] == pytest.approx(0.215, abs=0.003)


@pytest.mark.parametrize("name", ["word_interlock_rising.dat", "word_interlock_falling.dat"])
def test_interlock_worst_of_in_both_orders(name):
    result, _ = measure(name)
    assert result["pre_eval_ns"] == pytest.approx(0.4, abs=0.003)
    # set by the window whose PREB is 0.1 ns late, not by the fastest EVAL
    assert result["gap_pre_eval_ns"] == pytest.approx(0.035, abs=0.003)


def test_eval_ahead_of_pre_gives_a_negative_gap():
    result, _ = measure("word_interlock_early.dat")
    assert result["gap_pre_eval_ns"] == pytest.approx(-0.285, abs=0.003)


def test_eval_upside_down_fails():
    with pytest.raises(word.MeasureError):
        measure("word_interlock_swapped.dat")

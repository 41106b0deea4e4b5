import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(__file__))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "word_caps.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import word_caps  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def test_known_capacitances():
    result = word_caps.figures(read("word_caps_known.spice"))
    # a coupling between two listed nets counts on both
    assert result["x"]["xcell0_x"] == pytest.approx(0.6)
    assert result["x"]["xcell15_x"] == pytest.approx(0.5)
    assert result["sml"] == pytest.approx({"sml0": 3.2, "sml1": 1.0, "sml2": 2.0, "sml3": 4.0})
    assert result["fml"] == pytest.approx(8.5)
    assert result["mml_wire"] == pytest.approx(30.5)
    # 10 um2 at 1.5 fF/um2 and 14 um of edge at 0.04 fF/um
    assert result["mml_mim"] == pytest.approx(15.56)
    # drain of the nMOS only: 0.1 um2, 1.2 um of edge and 0.3 um of gate edge
    assert result["mml_devices"] == pytest.approx(0.976 * 0.1 + 0.0253 * 1.2 + 0.030 * 0.3)


def test_verdicts_name_each_net_over_or_under():
    _, failed = word_caps.report(word_caps.figures(read("word_caps_known.spice")))
    assert failed == ["sml3", "mml"]


def test_report_exits_nonzero_on_a_miss():
    result = run(os.path.join(CASES, "word_caps_known.spice"))
    assert result.returncode == 1
    assert "sml3" in result.stderr and "mml" in result.stderr
    assert "sml0           3.20 fF  ok" in result.stdout


def test_garbled_value_fails():
    with pytest.raises(word_caps.CapsError):
        word_caps.figures(read("word_caps_garbled.spice"))


def test_missing_net_fails():
    with pytest.raises(word_caps.CapsError, match="fml"):
        word_caps.figures(read("word_caps_no_fml.spice"))


def test_missing_file_fails():
    result = run(os.path.join(CASES, "word_caps_absent.spice"))
    assert result.returncode == 1
    assert "word_caps" in result.stderr

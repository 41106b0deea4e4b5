import math

import numpy as np
import pytest

from measure import waves


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def ramp_file(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    up = np.clip((time - 2e-9) / 1e-9, 0, 1) * 1.2
    down = 1.2 - up
    path = tmp_path / "ramp.dat"
    write(path, ["time", "v(up)", "v(down)"], np.column_stack([time, up, down]))
    return path


def test_crossings_of_a_known_ramp(tmp_path):
    data = waves.load(ramp_file(tmp_path))
    assert data.crossing("v(up)", 0.6, "rise") == pytest.approx(2.5e-9, abs=1e-13)
    assert data.crossing("v(down)", 0.3, "fall") == pytest.approx(2.75e-9, abs=1e-13)
    assert data.crossing("v(up)", 0.6, "fall") is None
    assert data.crossing("v(up)", 0.6, "rise", after=3e-9) is None


def test_window_figures(tmp_path):
    data = waves.load(ramp_file(tmp_path))
    assert data.minimum("v(down)", 1e-9, 2.5e-9) == pytest.approx(0.6)
    assert data.maximum("v(up)", 0, 2.25e-9) == pytest.approx(0.3)
    assert data.mean("v(up)", 3e-9, 5e-9) == pytest.approx(1.2)
    assert data.mean("v(up)", 2e-9, 3e-9) == pytest.approx(0.6)


def test_names_are_case_blind_and_missing_ones_fail(tmp_path):
    data = waves.load(ramp_file(tmp_path))
    assert data.at("V(UP)", 2.5e-9) == pytest.approx(0.6)
    with pytest.raises(waves.WaveError):
        data["v(nothing)"]
    with pytest.raises(waves.WaveError):
        data.at("v(up)", 11e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(waves.WaveError):
        waves.load(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(a) v(b)\n0 1\n1e-9 2\n")
    with pytest.raises(waves.WaveError):
        waves.load(short)
    headless = tmp_path / "headless.dat"
    headless.write_text("0 1\n1e-9 2\n")
    with pytest.raises(waves.WaveError):
        waves.load(headless)

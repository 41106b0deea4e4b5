import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import array_pattern
from measure import power

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "power.sp"
VDD = 1.2
NS = 1e-9
STEP = 0.02 * NS
CURRENTS = {"array": 10e-6, "sl": 20e-6, "bl": 30e-6, "timing": 40e-6, "io": 50e-6}


def synthetic(tmp_path, cycles=power.CYCLES, settle=None, names=None):
    """A run from rest: the clock buffer rises at once, then CLK rises at every multiple of the period.
    Each supply delivers a constant current, or `settle` times as much before the measured cycles."""
    period = power.PERIOD
    time = np.arange(0, cycles * period + NS, STEP)
    phase = np.mod(time, period)
    clock = np.where(phase < period / 2, VDD, 0.0)
    clock[time < 0.05 * NS] = 0.0
    columns = {"time": time, "v(clk)": clock}
    start = (cycles - power.MEASURED) * period
    for name, current in CURRENTS.items():
        columns[f"v(vdd_{name})"] = np.full_like(time, VDD)
        early = current * (settle or 1.0)
        columns[f"i(v{name})"] = -np.where(time < start - period / 4, early, current)
    names = names or list(columns)
    with open(tmp_path / power.DATA, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return tmp_path


def test_known_currents_give_each_group_its_power(tmp_path):
    figures = power.measure(synthetic(tmp_path))
    for name, current in CURRENTS.items():
        assert figures[name] == pytest.approx(current * VDD, rel=1e-3)
    assert figures["total"] == pytest.approx(sum(CURRENTS.values()) * VDD, rel=1e-3)


def test_settling_cycles_are_left_out(tmp_path):
    figures = power.measure(synthetic(tmp_path, settle=5.0))
    assert figures["timing"] == pytest.approx(CURRENTS["timing"] * VDD, rel=1e-3)


def test_run_that_stopped_early_fails(tmp_path):
    with pytest.raises(power.MeasureError):
        power.measure(synthetic(tmp_path, cycles=power.CYCLES - 2))


def test_missing_vector_fails(tmp_path):
    names = ["time", "v(clk)", *(f"v(vdd_{name})" for name in CURRENTS), *(f"i(v{name})" for name in CURRENTS if name != "io")]
    with pytest.raises(power.MeasureError):
        power.measure(synthetic(tmp_path, names=names))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(power.MeasureError):
        power.measure(tmp_path)
    (tmp_path / power.DATA).write_text("time v(clk)\n0 1.2\n1e-9 nonsense\n")
    with pytest.raises(power.MeasureError):
        power.measure(tmp_path)


def test_command_fails_without_data(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.power", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_bench_stores_the_array_pattern():
    text = BENCH.read_text().replace("\n+", " ")
    stored = [0] * len(array_pattern.STORED)
    found = re.findall(r"v\(xcore\.xword(\d+)\.xcell(\d+)_d\)=(\{vdd\}|0) ", text)
    assert len(found) == 16 * 16
    for word, bit, level in found:
        stored[int(word)] |= (level == "{vdd}") << int(bit)
    assert stored == array_pattern.STORED


def test_bench_key_alternates_from_the_second_search():
    text = BENCH.read_text().replace("\n+", " ")
    key = 0
    for bit in range(16):
        points = re.search(rf"vdin{bit} source_din{bit} 0 pwl\(([^)]*)\)", text).group(1).split()
        levels = [VDD if level == "{vdd}" else 0.0 for level in points[1::2]]
        times = [float(when.rstrip("n")) * NS for when in points[0::2]]
        seen = [np.interp(cycle * power.PERIOD + power.PERIOD / 2, times, levels) for cycle in range(1, power.CYCLES)]
        key |= (seen[0] > VDD / 2) << bit
        assert all(abs(level - VDD * ((seen[0] > VDD / 2) ^ (index % 2))) < 1e-9 for index, level in enumerate(seen))
    assert key == array_pattern.KEY

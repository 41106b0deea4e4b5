import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import bist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def known_logs():
    return {name: (CASES / f"bist_{name}_output.txt").read_text() for name in bist.BENCHES}


def test_known_figures():
    result, missed = bist.figures(known_logs())
    # two failed checks of the testbench, one wrong reset value, one injection without a result
    assert result == {"failures": 4, "unknown_outputs": 3, "injections": 10, "caught": 7, "missed": 2,
                      "located": 5, "locatable": 6}
    assert missed == ["missed: cell word 3 bit 4 stuck at 1", "missed: word 7 always matches"]


def test_clean_logs_read_zero():
    logs = known_logs()
    logs["bench"] = "failures = 0\n"
    logs["reset"] = "reset_errors = 0\nunknown_outputs = 0\n"
    logs["inject"] = "injections = 5\ncaught = 5\nmissed = 0\nlocated = 4\nlocatable = 4\nerrors = 0\n"
    result, missed = bist.figures(logs)
    assert (result["failures"], result["unknown_outputs"], result["caught"], missed) == (0, 0, 5, [])


@pytest.mark.parametrize("bench, old, new", [
    ("bench", "failures = 2", "failures = two"),
    ("bench", "failures = 2", "failures = 2.5"),
    ("bench", "failures = 2", "failures = -2"),
    ("bench", "failures = 2\n", ""),
    ("bench", "failures = 2\n", "failures = 2\nfailures = 0\n"),
    ("reset", "unknown_outputs = 3\n", ""),
    ("reset", "reset_errors = 1", "reset_errors ="),
    ("inject", "caught = 7", "caught = 8"),
    ("inject", "missed: word 7 always matches\n", ""),
    ("inject", "located = 5", "located = 7"),
    ("inject", "errors = 1\n", ""),
])
def test_garbled_logs_fail(bench, old, new):
    logs = known_logs()
    assert old in logs[bench]
    logs[bench] = logs[bench].replace(old, new)
    with pytest.raises(bist.BenchError):
        bist.figures(logs)


def fake_benches(monkeypatch, source):
    benches = {name: ([source], wanted) for name, (_, wanted) in bist.BENCHES.items()}
    monkeypatch.setattr(bist, "BENCHES", benches)


def test_a_compile_error_fails(tmp_path, monkeypatch):
    fake_benches(monkeypatch, "tests/cases/bist_garbled.sv")
    with pytest.raises(bist.BenchError, match="iverilog exited"):
        bist.run(tmp_path, root=ROOT)


def test_a_bench_without_figures_fails(tmp_path, monkeypatch):
    fake_benches(monkeypatch, "tests/cases/bist_silent.sv")
    logs = bist.run(tmp_path, root=ROOT)
    with pytest.raises(bist.BenchError, match="no line for failures"):
        bist.figures(logs)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(bist.BenchError, match="not installed"):
        bist.run(tmp_path, root=ROOT)


def test_the_command_exits_non_zero_without_icarus(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "measure.bist"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures" not in done.stdout

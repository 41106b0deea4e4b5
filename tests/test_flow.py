import os
import shutil
import subprocess
import sys

import pytest

from flow import run

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def least(name):
    corner, check, path = run.worst(run.timing(case(name)))
    return corner, check, path["slack"]


def work_folder(tmp_path, report="flow_final_report.txt", constraints="flow_final_constraints.sdc",
                router="flow_final_drc.rpt", final=None):
    """A flow work folder holding the given cases in place of the run's reports."""
    reports = tmp_path / "reports" / run.PLATFORM / run.DESIGN / "base"
    reports.mkdir(parents=True)
    for name, target in ((report, tmp_path / run.REPORT), (constraints, tmp_path / run.REPORT_SDC),
                         (router, reports / run.ROUTER_DRC)):
        if name is not None:
            shutil.copy(os.path.join(CASES, name), target)
    (tmp_path / run.DRC).write_text("" if final is None else case(final))
    return tmp_path


def run_reports(folder):
    return subprocess.run([sys.executable, "-m", "flow.run", str(folder), "--reports-only"], cwd=ROOT,
                          capture_output=True, text=True)


def printed(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_final_report_of_the_run():
    corner, check, slack = least("flow_final_report.txt")
    assert (corner, check) == ("fast", "hold")
    assert slack == pytest.approx(0.1551, abs=1e-6)
    found = run.layout(case("flow_final_report.txt"))
    assert found == {"antenna_nets": 0, "unrouted_nets": 0, "cells": 1024, "core": (178.08, 173.88)}
    run.constraints(case("flow_final_report.txt"))
    run.derates(case("flow_final_constraints.sdc"))


def test_every_group_of_every_corner_is_read():
    checked = run.timing(case("flow_final_report.txt"))
    assert sorted(checked) == [("fast", "hold"), ("fast", "setup"), ("slow", "hold"), ("slow", "setup")]
    for paths in checked.values():
        assert sorted(path["group"] for path in paths) == ["asynchronous", "clk", "from_macro", "to_macro"]
    setup = {path["group"]: path["slack"] for path in checked["slow", "setup"]}
    assert setup["clk"] == pytest.approx(1.5354, abs=1e-6)
    assert setup["to_macro"] == pytest.approx(3.5058, abs=1e-6)


@pytest.mark.parametrize("name, corner, check, slack", [
    ("flow_slow_setup.txt", "slow", "setup", 0.35),
    ("flow_slow_hold.txt", "slow", "hold", 0.25),
    ("flow_fast_setup.txt", "fast", "setup", 0.2),
    ("flow_fast_hold.txt", "fast", "hold", 0.15),
])
def test_least_slack_in_any_corner_and_check(name, corner, check, slack):
    assert least(name) == (corner, check, pytest.approx(slack, abs=1e-6))


def test_violated_slack_reads_negative():
    assert least("flow_violated.txt") == ("fast", "setup", pytest.approx(-0.05, abs=1e-6))


def test_known_folder_prints_figures(tmp_path):
    done = run_reports(work_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert float(figures["worst_slack_ns"]) == pytest.approx(0.1551, abs=1e-6)
    assert int(figures["violations"]) == 0


def test_violations_add_up_by_kind(tmp_path):
    # 128 in the router's report, 128 in the final check, 1 antenna net, 2 unrouted nets
    folder = work_folder(tmp_path, report="flow_layout_faults.txt", router="flow_drc_iteration.rpt",
                         final="flow_drc_iteration.rpt")
    done = run_reports(folder)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert int(figures["violations"]) == 259
    assert float(figures["worst_slack_ns"]) == pytest.approx(0.6, abs=1e-6)


def test_drc_counts():
    assert run.drc(case("flow_drc_iteration.rpt")) == 128
    assert run.drc("") == 0


@pytest.mark.parametrize("name", ["flow_garbled_slack.txt", "flow_missing_section.txt", "flow_wrong_corner.txt",
                                  "flow_truncated.txt", "flow_no_paths.txt"])
def test_bad_timing_fails(name):
    with pytest.raises(run.ReportError):
        run.timing(case(name))


@pytest.mark.parametrize("name", ["flow_no_layout.txt", "flow_layout_garbled.txt"])
def test_bad_layout_fails(name):
    with pytest.raises(run.ReportError):
        run.layout(case(name))


def test_unconstrained_port_fails():
    with pytest.raises(run.ReportError, match="output ports missing"):
        run.constraints(case("flow_unconstrained.txt"))


def test_missing_derate_fails():
    with pytest.raises(run.ReportError, match="early"):
        run.derates(case("flow_no_early_derate.sdc"))


def test_garbled_drc_fails():
    with pytest.raises(run.ReportError):
        run.drc(case("flow_drc_garbled.rpt"))


@pytest.mark.parametrize("missing", ["report", "constraints", "router"])
def test_missing_report_fails_without_figures(tmp_path, missing):
    done = run_reports(work_folder(tmp_path, **{missing: None}))
    assert done.returncode != 0
    assert "worst_slack_ns" not in done.stdout
    assert "violations =" not in done.stdout


def test_garbled_report_fails_without_figures(tmp_path):
    done = run_reports(work_folder(tmp_path, report="flow_truncated.txt"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_rtl_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "flow.run", str(tmp_path), "--rtl", str(tmp_path / "none.sv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""

"""Stock OpenROAD flow on the self-test controller, routed, with its figures.

Run from the project root as `python3 -m flow.run [FOLDER]`. The flow works in
FOLDER, or in SIGNOFF_DIR when no folder is given.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
RTL = os.path.join(ROOT, "rtl", "peatag_bist.sv")
DESIGN = "peatag_bist"
PLATFORM = "ihp-sg13g2"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
DERATES = {"early": 0.95, "late": 1.05}

REPORT = "final_report.txt"
REPORT_SDC = "final_constraints.sdc"
DRC = "final_drc.rpt"
ROUTER_DRC = "5_route_drc.rpt"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class ReportError(Exception):
    pass


def sections(text):
    """Report text split at its header lines, as a dict of header to lines."""
    found = {}
    current = None
    for line in text.splitlines():
        header = line.strip()
        if re.fullmatch(r"timing \w+ \w+|constraints|layout", header):
            if header in found:
                raise ReportError(f"section '{header}' appears twice")
            current = header
            found[current] = []
        elif current is None:
            if header:
                raise ReportError(f"text ahead of the first section: '{header}'")
        else:
            found[current].append(line)
    return found


def paths(lines, corner, delay):
    """Slack, startpoint and endpoint of every path in one timing section."""
    found = []
    path = {}
    for line in lines:
        text = line.strip()
        if text.startswith("Startpoint:"):
            if path:
                raise ReportError(f"path from {path['start']} has no slack")
            path = {"start": text.split(":", 1)[1].split("(")[0].strip()}
        elif text.startswith("Endpoint:"):
            path["end"] = text.split(":", 1)[1].split("(")[0].strip()
        elif text.startswith("Path Group:"):
            path["group"] = text.split(":", 1)[1].strip()
        elif text.startswith("Corner:"):
            path["corner"] = text.split(":", 1)[1].strip()
        elif text.startswith("Path Type:"):
            path["type"] = text.split(":", 1)[1].strip()
        elif text.endswith(("slack (MET)", "slack (VIOLATED)")):
            if "start" not in path:
                raise ReportError("slack without a path")
            missing = [name for name in ("end", "group") if name not in path]
            if missing:
                raise ReportError(f"path from {path['start']} has no {missing[0]}")
            if path.get("corner") != corner or path.get("type") != delay:
                raise ReportError(f"path from {path['start']} is {path.get('type')} at "
                                  f"{path.get('corner')}, expected {delay} at {corner}")
            try:
                path["slack"] = float(text.split()[0])
            except ValueError:
                raise ReportError(f"unreadable slack line '{text}'") from None
            found.append(path)
            path = {}
        elif "slack" in text or text == "No paths found.":
            raise ReportError(f"unreadable slack line '{text}'")
    if path:
        raise ReportError(f"path from {path['start']} has no slack")
    return found


def timing(text):
    """Every reported path of each corner and check, keyed (corner, check)."""
    found = sections(text)
    result = {}
    for corner in CORNERS:
        for check, delay in CHECKS.items():
            header = f"timing {corner} {check}"
            if header not in found:
                raise ReportError(f"no section '{header}'")
            result[corner, check] = paths(found[header], corner, delay)
            if not result[corner, check]:
                raise ReportError(f"no path in section '{header}'")
    extra = [header for header in found if header.startswith("timing ")
             and tuple(header.split()[1:]) not in result]
    if extra:
        raise ReportError(f"unexpected section '{extra[0]}'")
    return result


def worst(result):
    """Corner, check and path of the least slack."""
    return min(((corner, check, path) for (corner, check), checked in result.items() for path in checked),
               key=lambda entry: entry[2]["slack"])


def constraints(text):
    """Fails on any complaint of check_setup, such as an unconstrained port."""
    found = sections(text)
    if "constraints" not in found:
        raise ReportError("no section 'constraints'")
    complaints = [line.strip() for line in found["constraints"] if line.strip()]
    if complaints:
        raise ReportError(f"constraints incomplete: {complaints[0]}")


def layout(text):
    """Antenna nets, unrouted nets, cells and core size from the layout section."""
    found = sections(text)
    if "layout" not in found:
        raise ReportError("no section 'layout'")
    patterns = {
        "antenna_nets": r"antenna nets (\d+)",
        "unrouted_nets": r"unrouted nets (\d+)",
        "cells": r"cells (\d+)",
        "core": r"core (\d+\.?\d*) (\d+\.?\d*)",
    }
    result = {}
    for line in found["layout"]:
        text = line.strip()
        if not text:
            continue
        for name, pattern in patterns.items():
            match = re.fullmatch(pattern, text)
            if match:
                if name in result:
                    raise ReportError(f"'{name}' appears twice")
                values = match.groups()
                result[name] = (float(values[0]), float(values[1])) if name == "core" else int(values[0])
                break
        else:
            raise ReportError(f"unreadable layout line '{text}'")
    missing = [name for name in patterns if name not in result]
    if missing:
        raise ReportError(f"no '{missing[0]}' in the layout section")
    return result


def drc(text):
    """Number of violations in a detailed router DRC report."""
    count = 0
    bounded = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith("\tsrcs:"):
            continue
        elif re.fullmatch(r"\tbbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+", line):
            bounded += 1
        else:
            raise ReportError(f"unreadable DRC line '{line.strip()}'")
    if bounded != count:
        raise ReportError(f"{count} violations but {bounded} boxes in the DRC report")
    return count


def derates(text):
    """Fails unless the constraints as read carry the early and late derates."""
    found = {}
    for match in re.finditer(r"^set_timing_derate -(early|late) (\S+)\s*$", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    for edge, value in DERATES.items():
        if found.get(edge) != value:
            raise ReportError(f"{edge} derate reads {found.get(edge)}, {value} expected")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def folder(work, kind):
    return os.path.join(work, kind, PLATFORM, DESIGN, "base")


def figures(work):
    report = read(os.path.join(work, REPORT))
    checked = timing(report)
    constraints(report)
    found = layout(report)
    derates(read(os.path.join(work, REPORT_SDC)))
    found["router_drc"] = drc(read(os.path.join(folder(work, "reports"), ROUTER_DRC)))
    found["final_drc"] = drc(read(os.path.join(work, DRC)))
    found["timing"] = checked
    return found


def run(command, log, environment, cwd):
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
        except OSError as error:
            raise ReportError(f"cannot start {command[0]}: {error.strerror}") from None
    if done.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise ReportError(f"{command[0]} exited with {done.returncode}, log in {log}")


def flow(work, rtl, cores):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    if not os.path.isfile(rtl):
        raise ReportError(f"no RTL at {rtl}")
    os.makedirs(work, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, name), ignore_errors=True)
    for name in (REPORT, REPORT_SDC, DRC):
        if os.path.exists(os.path.join(work, name)):
            os.remove(os.path.join(work, name))

    # yosys-abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}",
            f"BIST_RTL={rtl}", f"NUM_CORES={cores}", "finish"]
    run(make, os.path.join(work, "flow.log"), environment, work)

    library = os.path.join(os.environ["PDK_ROOT"], KIT_LIB)
    environment.update(
        RESULTS_DIR=folder(work, "results"),
        SLOW_LIB_FILES=os.path.join(library, SLOW_LIB),
        FAST_LIB_FILES=os.path.join(library, FAST_LIB),
        FLOW_SDC=os.path.join(FLOW, "constraint.sdc"),
        FLOW_REPORT=os.path.join(work, REPORT),
        FLOW_REPORT_SDC=os.path.join(work, REPORT_SDC),
        FLOW_DRC=os.path.join(work, DRC),
    )
    final = ["openroad", "-no_init", "-exit", "-threads", str(cores), os.path.join(FLOW, "final.tcl")]
    run(final, os.path.join(work, "final.log"), environment, work)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the folder")
    options = parser.parse_args(arguments)
    if not options.folder:
        print("flow: no work folder and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = os.path.abspath(options.folder)
    cores = os.environ.get("NUM_CORES", "2")

    start = time.monotonic()
    try:
        if not options.reports_only:
            flow(work, os.path.abspath(options.rtl), cores)
        found = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start

    corner, check, path = worst(found["timing"])
    counts = {name: found[name] for name in ("router_drc", "final_drc", "antenna_nets", "unrouted_nets")}
    violations = sum(counts.values())
    width, height = found["core"]
    print(f"worst_slack_ns = {path['slack']:.4f}")
    print(f"violations = {violations}")
    print(f"binding: {check} at the {corner} corner, {path['start']} to {path['end']}")
    for (each_corner, each_check), checked in sorted(found["timing"].items()):
        groups = ", ".join(f"{entry['group']} {entry['slack']:.4f}"
                           for entry in sorted(checked, key=lambda entry: entry["group"]))
        print(f"{each_check} slack at the {each_corner} corner by path group (ns): {groups}")
    print(f"violations by kind: {counts['router_drc']} in the router's report, {counts['final_drc']} in the check "
          f"of the final layout, {counts['antenna_nets']} antenna nets, {counts['unrouted_nets']} unrouted nets")
    print(f"cells {found['cells']}")
    print(f"core {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    if not options.reports_only:
        print(f"run time {elapsed:.0f} s on {cores} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes the flow report cases in this folder.

Run from the project root: python3 tests/cases/flow_make_cases.py [FOLDER]

The synthetic reports follow the layout of flow/final.tcl with made-up paths. With
FOLDER, a work folder of `python3 -m flow.run`, it also copies that run's final
report and constraints, and runs the detailed router for one iteration on its
global route to get a DRC report that still holds violations.
"""

import os
import shutil
import subprocess
import sys

FOLDER = os.path.dirname(os.path.abspath(__file__))
RESULTS = "results/ihp-sg13g2/peatag_bist/base"

PATH = """Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end} (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: {delay}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.2000    0.2000   clock network delay (propagated)
   0.0000    0.2000 ^ {start}/CLK (sg13g2_dfrbpq_1)
   0.4000    0.6000 ^ {start}/Q (sg13g2_dfrbpq_1)
   0.0001    0.6001 ^ {end}/D (sg13g2_dfrbpq_1)
             0.6001   data arrival time
-------------------------------------------------------------
{slack:>17.4f}   slack ({verdict})

"""

LAYOUT = """layout
antenna nets {antennas}
unrouted nets {unrouted}
cells 1000
core 180.00 170.00
"""

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}


def report(slacks, antennas=0, unrouted=0, constraints="", drop=None, swap_corner=None):
    """slacks maps (corner, check) to a list of (group, slack) in report order."""
    text = ""
    for corner in CORNERS:
        for check, delay in CHECKS.items():
            if (corner, check) == drop:
                continue
            text += f"timing {corner} {check}\n"
            for index, (group, slack) in enumerate(slacks[corner, check]):
                shown = corner
                if (corner, check) == swap_corner:
                    shown = "fast" if corner == "slow" else "slow"
                text += PATH.format(start=f"{group}_start[{index}]", end=f"{group}_end[{index}]", group=group,
                                    delay=delay, corner=shown, slack=slack,
                                    verdict="MET" if slack >= 0 else "VIOLATED")
    text += "constraints\n" + constraints
    return text + LAYOUT.format(antennas=antennas, unrouted=unrouted)


def slacks_with(corner, check, first, second):
    """Every section positive and above 0.5 ns but one, which holds the two given slacks."""
    base = {
        ("slow", "setup"): [("clk", 1.5), ("to_macro", 3.5)],
        ("slow", "hold"): [("clk", 0.9), ("asynchronous", 0.7)],
        ("fast", "setup"): [("clk", 3.6), ("from_macro", 3.5)],
        ("fast", "hold"): [("asynchronous", 0.8), ("clk", 0.6)],
    }
    base[corner, check] = [("clk", first), ("to_macro", second)]
    return base


def write(name, text):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(text)


def synthetic():
    # the least slack in each corner and check, listed second and then first
    write("flow_slow_setup.txt", report(slacks_with("slow", "setup", 0.45, 0.35)))
    write("flow_slow_hold.txt", report(slacks_with("slow", "hold", 0.25, 0.4)))
    write("flow_fast_setup.txt", report(slacks_with("fast", "setup", 0.3, 0.2)))
    write("flow_fast_hold.txt", report(slacks_with("fast", "hold", 0.15, 0.45)))

    # a violated setup beside a smaller positive hold slack
    violated = slacks_with("fast", "setup", 0.7, -0.05)
    violated["slow", "hold"] = [("clk", 0.03)]
    write("flow_violated.txt", report(violated))

    known = slacks_with("slow", "setup", 1.25, 2.5)
    write("flow_layout_faults.txt", report(known, antennas=1, unrouted=2))
    write("flow_unconstrained.txt",
          report(known, constraints="Warning: There are 1 output ports missing set_output_delay.\n  we\n"))
    write("flow_missing_section.txt", report(known, drop=("fast", "hold")))
    write("flow_wrong_corner.txt", report(known, swap_corner=("slow", "hold")))

    text = report(known)
    write("flow_garbled_slack.txt", text.replace("    1.2500   slack (MET)", "    1.25O0   slack (MET)"))
    write("flow_truncated.txt", text[:text.index("timing fast hold")] + "timing fast hold\n"
          + PATH.split("Path Type")[0].format(start="clk_start[0]", end="clk_end[0]", group="clk"))
    write("flow_no_paths.txt", text.replace("timing fast setup\n", "timing fast setup\nNo paths found.\n"))
    write("flow_no_layout.txt", text[:text.index("layout\n")])
    write("flow_layout_garbled.txt", text.replace("unrouted nets 0", "unrouted nets none"))


def from_run(work):
    results = os.path.join(work, RESULTS)
    shutil.copy(os.path.join(work, "final_report.txt"), os.path.join(FOLDER, "flow_final_report.txt"))
    shutil.copy(os.path.join(work, "final_constraints.sdc"), os.path.join(FOLDER, "flow_final_constraints.sdc"))
    shutil.copy(os.path.join(work, "reports/ihp-sg13g2/peatag_bist/base/5_route_drc.rpt"),
                os.path.join(FOLDER, "flow_final_drc.rpt"))

    with open(os.path.join(FOLDER, "flow_final_constraints.sdc")) as handle:
        constraints = handle.read()
    write("flow_no_early_derate.sdc", constraints.replace("set_timing_derate -early 0.9500\n", ""))

    drc = os.path.join(FOLDER, "flow_drc_iteration.rpt")
    script = os.path.join(work, "drc_iteration.tcl")
    with open(script, "w") as handle:
        handle.write(f"read_db {results}/5_1_grt.odb\n"
                     f"detailed_route -output_drc {drc} -droute_end_iter 1 -or_seed 1\n")
    subprocess.run(["openroad", "-no_init", "-exit", "-threads", "2", script], check=True,
                   stdout=subprocess.DEVNULL)
    with open(drc) as handle:
        lines = handle.read().splitlines(keepends=True)
    cut = lines[5][:lines[5].index(" on Layer")] + "\n"
    write("flow_drc_garbled.rpt", "".join(lines[:5] + [cut] + lines[6:]))


if __name__ == "__main__":
    synthetic()
    if len(sys.argv) > 1:
        from_run(os.path.abspath(sys.argv[1]))

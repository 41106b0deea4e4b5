"""Keeper charge in the all-miss searches of the word bench.

Run from the project root as `python3 -m measure.keeper RUN_FOLDER` on a word
run folder that `signoff sim` left. It copies the run with zero-volt sources
between the MML and its keeper and precharge, and between the keeper and VDD, runs ngspice and
prints the charge that the keeper gives the MML and draws from VDD from PRE
falling to MISS rising, against the refill charge that follows.
"""

import os
import re
import shutil
import subprocess
import sys

from measure import waves, word

DATA = "keeper.dat"
FOLDER = "keeper"
KEEPER = "i(v.xword.xmml.vkeeper)"
SUPPLY = "i(v.xword.xmml.vsupply)"
PRECHARGE = "i(v.xword.xmml.vprecharge)"
ALL_MISS = ("four_sml", "all_bits")


class ProbeError(Exception):
    pass


def probe_cells(text):
    """The cells with zero-volt sources where the keeper meets the MML and VDD, and where the
    MML precharge meets the MML."""
    match = re.search(r"^\.subckt mml_pre (.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise ProbeError("no mml_pre subcircuit in the cells")
    lines = match.group(1).splitlines()
    ports = lines[0].split()
    if ports[:5] != ["MML", "PREB", "MISS", "VDD", "VSS"]:
        raise ProbeError(f"mml_pre ports are {' '.join(ports)}")
    feeds = {("MISS", "MML"): "KEEPER_MML", ("MISS", "VDD"): "KEEPER_VDD", ("PREB", "MML"): "PRECHARGE_MML"}
    found = dict.fromkeys(feeds, 0)
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if len(fields) < 6 or "pmos" not in fields[5]:
            continue
        # drain and source of a MOS are interchangeable, so either may be the end in question
        for terminal in (1, 3):
            key = (fields[2], fields[terminal])
            if key in feeds:
                fields[terminal] = feeds[key]
                found[key] += 1
        lines[index] = " ".join(fields)
    if set(found.values()) != {1}:
        raise ProbeError("the keeper must meet the MML and VDD once each, and the precharge the MML once")
    lines += ["vkeeper KEEPER_MML MML 0", "vsupply VDD KEEPER_VDD 0", "vprecharge PRECHARGE_MML MML 0"]
    body = "\n".join(lines) + "\n"
    return text[:match.start(1)] + body + text[match.end(1):]


def probe_deck(text):
    """The word deck writing the two probe currents beside the signals the figures need."""
    names = f"v(pre) v(xword.mml) v(miss) v(vdd) {KEEPER} {SUPPLY} {PRECHARGE}"
    transient = re.findall(r"^tran .*$", text, flags=re.M)
    if len(transient) != 1:
        raise ProbeError(f"{len(transient)} tran lines in the deck, one expected")
    control = (f".control\nset wr_singlescale\nset wr_vecnames\nsave {names}\n"
               f"{transient[0]}\nwrdata {DATA} {names}\n.endc")
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, text, flags=re.M | re.S)
    if count != 1:
        raise ProbeError(f"{count} control sections in the deck, one expected")
    return text


def charge(data, name, start, stop):
    return data.mean(name, start, stop) * (stop - start)


def figures(data):
    """Keeper and refill charge of each all-miss search, and the worst keeper share."""
    vdd = data.minimum("v(vdd)", data.time[0], data.time[-1])
    if not vdd > 0.5:
        raise ProbeError(f"supply reads {vdd:.3f} V")
    half = vdd / 2
    found = word.windows(data, half)
    result = {}
    shares = []
    for index, ((name, _), (fall, rise)) in enumerate(zip(word.CASES, found)):
        if name not in ALL_MISS:
            continue
        miss = data.crossing("v(miss)", half, "rise", after=fall, before=rise)
        if miss is None:
            raise ProbeError(f"MISS never rises in the {name} search")
        # the refill runs from PRE rising to the next search, or to the end of the data
        following = found[index + 1][0] if index + 1 < len(found) else data.time[-1]
        keeper = charge(data, KEEPER, fall, miss)
        supply = charge(data, SUPPLY, fall, miss)
        refill = (charge(data, PRECHARGE, rise, following)
                  + charge(data, KEEPER, rise, following))
        if not refill > 0:
            raise ProbeError(f"no refill charge after the {name} search")
        result[f"keeper_{name}_fc"] = keeper * 1e15
        result[f"supply_{name}_fc"] = supply * 1e15
        result[f"refill_{name}_fc"] = refill * 1e15
        result[f"window_{name}_ns"] = (miss - fall) * 1e9
        shares.append(keeper / refill)
    result["keeper_share_pct"] = max(shares) * 100
    return result


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m measure.keeper RUN_FOLDER", file=sys.stderr)
        return 1
    run = sys.argv[1]
    probe = os.path.join(run, FOLDER)
    try:
        with open(os.path.join(run, "cells.spice")) as handle:
            cells = probe_cells(handle.read())
        with open(os.path.join(run, "run.sp")) as handle:
            deck = probe_deck(handle.read())
    except (OSError, ProbeError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    # signoff keeps the kit's ngspice set-up beside the run folders
    setup = os.path.join(run, os.pardir, os.pardir, os.pardir, "spice", ".spiceinit")
    if not os.path.isfile(setup):
        print(f"keeper: no ngspice set-up at {setup}", file=sys.stderr)
        return 1
    os.makedirs(probe, exist_ok=True)
    shutil.copy(setup, probe)
    with open(os.path.join(probe, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(probe, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(probe, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=probe, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print(f"keeper: ngspice failed, see {probe}/run.log", file=sys.stderr)
        return 1
    try:
        result = figures(waves.load(os.path.join(probe, DATA)))
    except (waves.WaveError, word.MeasureError, ProbeError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

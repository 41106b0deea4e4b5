import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

from measure import waves, word

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMING_DECK = "benches/model_timing.sp"
ROW_DECK = "benches/model_row.sp"
WORD_DECK = "benches/word.sp"
MODEL_SOURCES = ["model/peatag.sv", "model/word_tb.sv"]
PARAMETERS = "peatag_parameters.svh"
# the specification's input window, which the model checks and no block run sets
INPUT_WINDOW = {"T_SETUP", "T_HOLD"}

# the drawn row, whose extraction names the nodes of its cells flat (xcell0_d)
DRAWN_CELL = "peatag_word"

# every block deck starts its cycles 4.95 ns into the run, 10 ns apart
FIRST_CYCLE = 4.95e-9
PERIOD = 10e-9

# the SML level at which its FML pull-down conducts, as in the match-delay budget
SML_LEVEL = 0.3

# timing deck cycles
# The second and third searches differ only in the sixteen input bits that change for the next
# cycle, which gives the energy of a changed bit.
TIMING_SEARCHES = (1, 2, 3)
TIMING_WRITE = 4
TIMING_IDLE = 5
TIMING_STEADY = 2
TIMING_TOGGLED = 3
TOGGLED_BITS = 16
# MATCH of word 0 after the searches (match, miss, match) and the write
MATCH_EDGES = {1: "rise", 2: "fall", 3: "rise", 4: "fall"}

# row deck cycles, with the cells that each write flips
ROW_WRITES = {1: 16, 2: 0}
ROW_MATCH = 3
ROW_ONE_MISS = (4, 5, 6, 7)
ROW_ALL_BITS = 8
# The twelve columns on their own driver supply have no mismatched cell except in the all-bits
# search, where the drawn row and the fifteen load words of each column all mismatch.
LINE_COLUMNS = 12
COLUMN_WORDS = 16
EVALUATE = 5e-9

NGSPICE_MINUTES = 20
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|no such command|undefined parameter|ic on non-existent node|"
                        r"unknown subckt|could not find", re.I)
SEARCH_LINE = re.compile(r"search (\d+) pre_fall_ns (\S+) miss_ns (\S+) match ([01x])$")
ENERGY_LINE = re.compile(r"(writes|searches) (\d+) energy_pj (\S+)$")


class ModelError(Exception):
    pass


def crossing(data, name, level, edge, after, before):
    when = data.crossing(name, level, edge, after=after, before=before)
    if when is None:
        raise ModelError(f"{name} does not {edge} through {level:.3g} V between {after * 1e9:.2f} and "
                         f"{before * 1e9:.2f} ns")
    return when


def energy(data, current, vdd, start, stop):
    """Energy drawn from a supply between two times. ngspice counts a source's current into its
    positive node, so a supply that delivers power reads negative."""
    return -vdd * data.mean(current, start, stop) * (stop - start)


def fit_line(points):
    """Least-squares intercept and slope through (x, y) points."""
    xs = np.array([x for x, _ in points], dtype=float)
    ys = np.array([y for _, y in points], dtype=float)
    if len(set(xs.tolist())) < 2:
        raise ModelError("a fit needs points at two different abscissae at least")
    if not np.all(np.isfinite(ys)):
        raise ModelError("a fit was given a value that is not a number")
    slope, intercept = np.polyfit(xs, ys, 1)
    return float(intercept), float(slope)


def worst(values):
    """The key of the largest value, with the value."""
    if not values:
        raise ModelError("no values to take the worst of")
    key = max(values, key=values.get)
    return key, values[key]


def supply(data, name):
    vdd = data.minimum(name, data.time[0], data.time[-1])
    if not vdd > 0.5:
        raise ModelError(f"{name} reads {vdd:.3f} V")
    return vdd


def timing_terms(data):
    """Timing block terms in s and the periphery's energies in J, from the timing deck."""
    vdd = supply(data, "v(vdd_timing)")
    half = vdd / 2
    falls, rises = {}, {}
    for cycle in range(1, TIMING_IDLE + 2):
        nominal = FIRST_CYCLE + cycle * PERIOD
        falls[cycle] = crossing(data, "v(clk)", half, "fall", nominal - 1e-9, nominal + 1e-9)
        if cycle <= TIMING_IDLE:
            rises[cycle] = crossing(data, "v(clk)", half, "rise", falls[cycle], falls[cycle] + PERIOD)

    delays = {"t_clk_pre": {}, "t_interlock": {}, "t_eval_fall": {}, "t_capture": {}, "t_pre_rise": {}}
    for cycle in TIMING_SEARCHES:
        fall, rise = falls[cycle], rises[cycle]
        pre_fall = crossing(data, "v(pre)", half, "fall", fall, rise)
        eval_rise = crossing(data, "v(eval)", half, "rise", pre_fall, rise)
        delays["t_clk_pre"][cycle] = pre_fall - fall
        delays["t_interlock"][cycle] = eval_rise - pre_fall
        delays["t_eval_fall"][cycle] = crossing(data, "v(eval)", half, "fall", rise, rise + EVALUATE) - rise
        capture_open = crossing(data, "v(capturem)", half, "rise", rise, rise + EVALUATE)
        delays["t_capture"][cycle] = crossing(data, "v(capturem)", half, "fall", capture_open,
                                              rise + EVALUATE) - rise
        delays["t_pre_rise"][cycle] = crossing(data, "v(pre)", half, "rise", rise, rise + EVALUATE) - rise
    terms = {name: worst(values)[1] for name, values in delays.items()}

    write = TIMING_WRITE
    terms["t_clk_wl"] = crossing(data, "v(wlen)", half, "rise", falls[write], rises[write]) - falls[write]
    match = {}
    for cycle, edge in MATCH_EDGES.items():
        match[cycle] = crossing(data, "v(match0)", half, edge, rises[cycle], rises[cycle] + EVALUATE) - rises[cycle]
    terms["t_clk_match"] = worst(match)[1]

    def drawn(current, cycle):
        return energy(data, current, vdd, falls[cycle], falls[cycle + 1])

    terms["e_timing_search"] = drawn("i(vtiming)", TIMING_STEADY)
    terms["e_timing_write"] = drawn("i(vtiming)", TIMING_WRITE)
    terms["e_timing_idle"] = drawn("i(vtiming)", TIMING_IDLE)
    terms["e_latches"] = drawn("i(vio)", TIMING_IDLE)
    terms["e_capture"] = drawn("i(vio)", TIMING_STEADY) - drawn("i(vio)", TIMING_IDLE)
    terms["e_toggle"] = sum(drawn(current, TIMING_TOGGLED) - drawn(current, TIMING_STEADY)
                            for current in ("i(vio)", "i(vsl)", "i(vbl)")) / TOGGLED_BITS
    return terms


def row_terms(data):
    """Match-path terms in s of the worst SML, and the row's and lines' energies in J, from the row deck."""
    vdd = supply(data, "v(vdd_word)")
    half = vdd / 2

    def start(cycle):
        return FIRST_CYCLE + cycle * PERIOD

    segments = {}
    for segment, cycle in enumerate(ROW_ONE_MISS):
        column = 4 * segment
        begin, end = start(cycle), start(cycle) + EVALUATE
        eval_rise = crossing(data, "v(eval)", half, "rise", begin, end)
        lines = [data.crossing(f"v({line}{column})", half, "rise", after=begin, before=end) for line in ("sl", "slb")]
        risen = [when for when in lines if when is not None]
        if len(risen) != 1:
            raise ModelError(f"{len(risen)} search lines of column {column} rise in the search of cycle {cycle}")
        sml = crossing(data, f"v(xword.sml{segment})", SML_LEVEL, "rise", begin, end)
        fml = crossing(data, "v(xword.fml)", half, "fall", begin, end)
        segments[segment] = {"t_search_line": risen[0] - eval_rise, "t_sml": sml - risen[0], "t_fml": fml - sml}

    def path(segment):
        return sum(segments[segment].values())

    segment, _ = worst({segment: path(segment) for segment in segments})
    terms = dict(segments[segment])
    terms["segment"] = segment

    for cycle in (ROW_MATCH, *ROW_ONE_MISS, ROW_ALL_BITS):
        missed = data.at("v(miss)", start(cycle) + EVALUATE) > half
        if missed != (cycle != ROW_MATCH):
            raise ModelError(f"the row {'misses' if missed else 'matches'} in the search of cycle {cycle}")
    for cell in ("xcell0_d", "xcell15_d"):
        if data.at(f"v(xword.{cell})", start(ROW_MATCH)) < 0.9 * vdd:
            raise ModelError(f"the writes left {cell} low where the pattern holds a 1")

    def drawn(currents, cycle):
        return sum(energy(data, current, vdd, start(cycle), start(cycle + 1)) for current in currents)

    words = [(1, drawn(["i(vword)"], cycle)) for cycle in ROW_ONE_MISS] + [(4, drawn(["i(vword)"], ROW_ALL_BITS))]
    terms["e_word_miss"], terms["e_sml_miss"] = fit_line([(smls - 1, value) for smls, value in words])
    terms["e_word_match"] = drawn(["i(vword)"], ROW_MATCH)

    lines = [(0, drawn(["i(vsl)"], cycle)) for cycle in (ROW_MATCH, *ROW_ONE_MISS)]
    lines.append((LINE_COLUMNS * COLUMN_WORDS, drawn(["i(vsl)"], ROW_ALL_BITS)))
    base, terms["e_cell"] = fit_line(lines)
    terms["e_line"] = base / LINE_COLUMNS

    writes = [(flips, drawn(["i(vword)", "i(vbl)", "i(vwl)"], cycle)) for cycle, flips in ROW_WRITES.items()]
    terms["e_write"], terms["e_write_flip"] = fit_line(writes)
    return terms


def model_results(text):
    """Word 0's traced searches, the energies and the input-window count from the model's run."""
    searches, energies, violations, done = {}, {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish called" in line:
            continue
        if match := SEARCH_LINE.match(line):
            index = int(match[1])
            if index in searches:
                raise ModelError(f"search {index} is reported twice")
            miss = None if match[3] == "none" else _number(match[3])
            searches[index] = {"pre_fall": _number(match[2]), "miss": miss, "match": match[4]}
        elif match := ENERGY_LINE.match(line):
            count = int(match[2])
            if count <= 0:
                raise ModelError(f"the model counted {count} {match[1]}")
            energies[match[1]] = _number(match[3]) / count
        elif match := re.fullmatch(r"window_violations (\d+)", line):
            violations = int(match[1])
        elif line == "done":
            done = True
        else:
            raise ModelError(f"the model printed an unexpected line: {line[:80]}")
    if not done:
        raise ModelError("the model's run did not finish")
    if sorted(searches) != list(range(1, len(word.CASES) + 1)):
        raise ModelError(f"{len(searches)} traced searches, {len(word.CASES)} expected")
    if set(energies) != {"writes", "searches"} or violations is None:
        raise ModelError("the model's run reports no energy or no input-window count")
    if violations:
        raise ModelError(f"the bench broke the input window {violations} times")
    return searches, energies


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"'{text}' is not a number") from None
    if not np.isfinite(value):
        raise ModelError(f"'{text}' is not a finite number")
    return value


def model_delay(searches):
    """PRE falling to MISS rising in ns, worst of the four one-miss searches, and the wrong MATCH bits."""
    delays = {}
    errors = 0
    for (name, miss), index in zip(word.CASES, sorted(searches)):
        found = searches[index]
        errors += (found["miss"] is not None) != miss or found["match"] != ("0" if miss else "1")
        if name.startswith("sml"):
            if found["miss"] is None:
                raise ModelError(f"MISS of word 0 never rises in the {name} search of the model")
            delays[name] = found["miss"] - found["pre_fall"]
    return worst(delays)[1], errors


def error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"the transistor delay reads {transistors:.4g} ns")
    return abs(model - transistors) / transistors * 100


# decks

def deck_text(path, header, netlist, root=ROOT):
    """The deck as it runs in the run folder: the sign-off's models and cells, the project's other
    files by their full paths, and nodes inside the drawn row by its flat names."""
    lines = _read(path).splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    cells = _read(netlist).lower()
    defined = set(re.findall(r"(?m)^\.subckt\s+(\S+)", cells))
    if DRAWN_CELL not in defined or "xcell0_d" not in cells:
        raise ModelError(f"{netlist} does not hold the drawn row's extraction")

    body = []
    includes = set()
    for line in lines[1:]:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            body.append(line)
            continue
        name = match[1]
        if name in ("header.spice", "cells.spice"):
            includes.add(name)
            body.append(f".include {header if name == 'header.spice' else netlist}")
            continue
        full = os.path.join(root, name)
        if not os.path.isfile(full):
            raise ModelError(f"{path} includes {name}, which does not exist")
        own = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", _read(full))}
        # the netlist's cells stand in for the deck's own copies
        if own and own <= defined:
            continue
        body.append(f".include {full}")
    if not includes:
        body = [f".include {header}", f".include {netlist}"] + body
    elif includes != {"header.spice", "cells.spice"}:
        raise ModelError(f"{path} includes only one of header.spice and cells.spice")

    text = "\n".join([lines[0]] + body) + "\n"
    joined = re.sub(r"\n\+", " ", text)
    drawn = re.findall(rf"(?im)^(x\S*)\s.*\s{DRAWN_CELL}\s*$", joined)
    for instance in drawn:
        text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x\w*\.)+)(\w+)",
                      lambda match: match[1] + match[2].replace(".", "_") + match[3], text)
    return text


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None


def _run(command, folder, log, minutes):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{os.path.basename(command[0])} ran past {minutes} minutes; see {log}") from None
    except OSError as error:
        raise ModelError(f"cannot run {command[0]}: {error}") from None
    text = _read(log)
    if done.returncode != 0:
        raise ModelError(f"{os.path.basename(command[0])} exited with {done.returncode}; see {log}")
    return text


def simulate(deck, folder, header, netlist, data):
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(os.path.join(ROOT, deck), header, netlist))
    result = os.path.join(folder, data)
    if os.path.exists(result):
        os.remove(result)
    log = os.path.join(folder, f"{name}.log")
    text = _run(["ngspice", "-b", path], folder, log, NGSPICE_MINUTES)
    failed = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if failed:
        raise ModelError(f"ngspice on {name}: {failed[0][:160]}; see {log}")
    return waves.load(result)


def model_parameters():
    return re.findall(r"parameter real (\w+)", _read(os.path.join(ROOT, MODEL_SOURCES[0])))


def write_parameters(path, terms):
    """Parameter overrides for the model, delays in ns and energies in pJ."""
    lines = []
    for name, value in terms.items():
        scale = 1e9 if name.startswith("t_") else 1e12
        lines.append(f"    .{name.upper()}({value * scale:.6g})")
    with open(path, "w") as handle:
        handle.write(",\n".join(lines) + "\n")


def run_model(folder):
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    _run(["iverilog", "-g2012", "-I", folder, "-o", binary, *sources], folder,
         os.path.join(folder, "model_build.log"), 5)
    return model_results(_run(["vvp", "-n", binary], folder, os.path.join(folder, "model.log"), 5))


def simulate_all(folder, header, netlist):
    """The three decks side by side, each one ngspice thread in a folder of its own."""
    runs = {"timing": (TIMING_DECK, "model_timing.dat"), "row": (ROW_DECK, "model_row.dat"),
            "word": (WORD_DECK, word.DATA)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {}
        for name, (deck, data) in runs.items():
            place = os.path.join(folder, name)
            os.makedirs(place, exist_ok=True)
            futures[name] = pool.submit(simulate, deck, place, header, netlist, data)
        return {name: future.result() for name, future in futures.items()}


def characterise(folder, header, netlist):
    runs = simulate_all(folder, header, netlist)
    terms = timing_terms(runs["timing"])
    row = row_terms(runs["row"])
    segment = row.pop("segment")
    terms.update(row)
    unfitted = set(model_parameters()) - {name.upper() for name in terms} - INPUT_WINDOW
    if unfitted:
        raise ModelError(f"no block run gives the model's {', '.join(sorted(unfitted))}")
    write_parameters(os.path.join(folder, PARAMETERS), terms)

    searches, energies = run_model(folder)
    model_ns, errors = model_delay(searches)

    result, missing = word.figures(runs["word"])
    if missing or "match_delay_ns" not in result:
        raise ModelError(f"FML of the word never crosses VDD/2 in {', '.join(missing)}")
    word_ns = result["match_delay_ns"]

    figures = {"md_error_pct": error_pct(model_ns, word_ns), "match_delay_ns": model_ns, "word_delay_ns": word_ns,
               "model_errors": errors, "worst_sml": segment}
    for name, value in terms.items():
        figures[f"{name}_ns" if name.startswith("t_") else f"{name}_pj"] = value * (1e9 if name.startswith("t_") else 1e12)
    figures["search_energy_pj"] = energies["searches"]
    figures["write_energy_pj"] = energies["writes"]
    return figures


def main():
    try:
        folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
        if not (folder and header and netlist):
            raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        figures = characterise(folder, header, netlist)
    except (ModelError, waves.WaveError, word.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

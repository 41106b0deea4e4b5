"""Write and search pattern of the array bench.

Run from the project root as `python3 -m benches.array_pattern`. It writes
benches/array_stimulus.spice (the input sources) and benches/array_expected.txt
(the cycle list with the MATCH word expected after each cycle).
"""

from pathlib import Path

from measure.array import BITS, WORDS, Cycle, reference

PERIOD = 10e-9
SETUP = 0.5e-9
HOLD = 0.3e-9
EDGE = 100e-12
RESET_RELEASE = 7.5e-9
# The bus turns to the complement of the next value at the end of a cycle, while the latches are
# closed, so its edges fall on the clock's own rising edge and cost the solver no time points of their own.
TURN = 10e-9

BENCHES = Path(__file__).resolve().parent
STIMULUS = BENCHES / "array_stimulus.spice"
EXPECTED = BENCHES / "array_expected.txt"
ORIGIN = "python3 -m benches.array_pattern"

# Words 2j and 2j+1 differ in one bit, so a search for one is a one-bit miss of the other.
STORED = [
    0x8886, 0x8887, 0x0909, 0x0929, 0x4FB2, 0x4BB2, 0x0777, 0x8777,
    0x16D4, 0x16DC, 0xDD90, 0xDDD0, 0xD049, 0xD249, 0x4FED, 0x5FED,
]
# Every word holds 0 in this column, so a key with a 1 there mismatches all sixteen words on the
# same rising search line. The worst-column search misses one word by that bit alone.
WORST_COLUMN = 13
WORST_WORD = 0
WORST_KEY = STORED[WORST_WORD] ^ 1 << WORST_COLUMN
# No nibble of a stored word equals the key's or its complement's, so both keys miss all four SMLs of every word.
KEY = 0xC35A
MASK = (1 << BITS) - 1


def check():
    for first in range(WORDS):
        for second in range(first + 1, WORDS):
            distance = bin(STORED[first] ^ STORED[second]).count("1")
            assert distance == 1 if second == first + 1 and first % 2 == 0 else distance >= 4, (first, second)
    pair_bits = {(STORED[2 * pair] ^ STORED[2 * pair + 1]).bit_length() - 1 for pair in range(WORDS // 2)}
    assert {bit // 4 for bit in pair_bits} == {0, 1, 2, 3}
    for word in STORED:
        for segment in range(BITS // 4):
            nibble = word >> 4 * segment & 0xF
            assert nibble not in (KEY >> 4 * segment & 0xF, ~KEY >> 4 * segment & 0xF)

    # the words as the worst-column search finds them, after every write of the pattern
    contents = [None] * WORDS
    for note, rst_n, we, se, addr, din, power in operations():
        if we:
            contents[addr] = din
        elif note == "worst_column":
            break
    else:
        raise AssertionError("the pattern has no worst-column search")
    key_bit = din >> WORST_COLUMN & 1
    assert all(word >> WORST_COLUMN & 1 != key_bit for word in contents)
    distances = [bin(word ^ din).count("1") for word in contents]
    assert distances[WORST_WORD] == 1
    assert min(distances[:WORST_WORD] + distances[WORST_WORD + 1:]) >= 2


def operations():
    """One (note, rst_n, we, se, addr, din, power) a cycle; None where an input does not matter.

    Every word is written, then searched for with its own pattern. Words 2j and 2j+1 differ in one
    bit, so each search is also a single-bit-neighbour search of the other word of its pair. The
    first search follows the last write at once and looks for the word just written. The
    worst-column search follows, in which every word misses on the same rising search line.
    """
    cycles = [("reset", 0, 0, 0, None, None, 0)]
    cycles += [("write", 1, 1, 0, word, STORED[word], 0) for word in range(WORDS)]
    order = [15, *range(15)]
    for word in order:
        if word == 7:
            cycles.append(("idle", 1, 0, 0, None, None, 0))
        if word == 12:
            # Word 12 already holds the data, so a search that wrongly ran beside this write
            # would show as a hit; the search after it must find both words.
            cycles.append(("write_and_search", 1, 1, 1, 3, STORED[12], 0))
        cycles.append(("search", 1, 0, 1, None, STORED[word], 0))
    cycles.append(("worst_column", 1, 0, 1, None, WORST_KEY, 0))

    # all-miss power cycles, the first one left out of the average; WE and SE stay put through them
    cycles += [("all_miss", 1, 0, 1, None, KEY ^ MASK * (count % 2), int(count > 0)) for count in range(6)]
    cycles += [("idle", 1, 0, 0, None, None, 0)]
    return cycles


def bit_streams(cycles):
    """Per input pin, the level wanted in each cycle's window, or None where it does not matter.
    Every level of the all-miss cycles and the closing idle cycle is marked held: the power
    condition holds the controls and changes the search data once a cycle, so no complement is
    driven around those windows."""
    streams = {"we": [], "se": []}
    streams.update({f"addr{bit}": [] for bit in range(4)})
    streams.update({f"din{bit}": [] for bit in range(BITS)})
    for index, (note, rst_n, we, se, addr, din, power) in enumerate(cycles):
        kind = Held if note == "all_miss" or index == len(cycles) - 1 else int
        streams["we"].append(kind(we))
        streams["se"].append(kind(se))
        for bit in range(4):
            streams[f"addr{bit}"].append(None if addr is None else kind(addr >> bit & 1))
        for bit in range(BITS):
            streams[f"din{bit}"].append(None if din is None else kind(din >> bit & 1))
    return streams


class Held(int):
    """A level that stays on the pin around its window."""


def transitions(levels):
    """Times and new levels of one input. A level is valid from SETUP before CLK falls to HOLD after,
    and is the complement outside that window; a held level is set by the same SETUP and kept; an
    input that does not matter keeps what it had."""
    first = next((level for level in levels if level is not None), 0)
    start = 1 - first
    events = []
    current = start
    for index, level in enumerate(levels):
        if level is None:
            continue
        fall = index * PERIOD + PERIOD / 2
        edges = ((fall - SETUP, level),) if isinstance(level, Held) else \
            ((fall - PERIOD / 2 - (PERIOD - TURN), 1 - level), (fall - SETUP, level), (fall + HOLD, 1 - level))
        for when, wanted in edges:
            if wanted != current and when > 0:
                events.append((when, wanted))
                current = wanted
    return start, events


def held(levels):
    """The level each cycle's window actually sees, for the cycle list."""
    start, events = transitions(levels)
    seen = []
    for index in range(len(levels)):
        window = index * PERIOD + PERIOD / 2
        level = start
        for when, wanted in events:
            if when <= window:
                level = wanted
        seen.append(level)
    return seen


def pwl(name, start, events, stop):
    points = [(0.0, start)]
    for when, level in events:
        points += [(when - EDGE / 2, 1 - level), (when + EDGE / 2, level)]
    points.append((stop, points[-1][1]))
    words = [f"{when * 1e9:.3f}n {'{vdd}' if level else '0'}" for when, level in points]
    lines = [f"v{name} source_{name} 0 pwl("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines[-1] += ")"
    return lines


def main():
    check()
    cycles = operations()
    stop = len(cycles) * PERIOD
    streams = bit_streams(cycles)

    lines = [f"* generated by {ORIGIN}, do not edit", ""]

    # Every store starts at 0. The run starts from rest, where a store left free would sit with both
    # sides low and fall either way. The store nodes carry the extracted row's flat names, because
    # the sign-off renames probes only one level down and the words sit two levels down here.
    for word in range(WORDS):
        for bit in range(BITS):
            cell = f"xcore.xword{word}.xcell{bit}"
            lines.append(f".ic v({cell}_d)=0 v({cell}_db)={{vdd}}")
    lines.append("")

    lines += pwl("rst_n", 0, [(RESET_RELEASE, 1)], stop)
    for name, levels in streams.items():
        lines += pwl(name, *transitions(levels), stop)
    STIMULUS.write_text("\n".join(lines) + "\n")

    seen = {name: held(levels) for name, levels in streams.items()}
    rows = []
    for index, (note, rst_n, we, se, addr, din, power) in enumerate(cycles):
        addr = sum(seen[f"addr{bit}"][index] << bit for bit in range(4))
        din = sum(seen[f"din{bit}"][index] << bit for bit in range(BITS))
        rows.append(Cycle(index, rst_n, we, se, addr, din, 0, power, note))
    matches = reference(rows)

    table = [f"# generated by {ORIGIN}, do not edit", f"period_ns {PERIOD * 1e9:g}",
             "cycle rst_n we se addr din match power note"]
    for row, match in zip(rows, matches):
        table.append(f"{row.index} {row.rst_n} {row.we} {row.se} {row.addr} {row.din:04x} {match:04x} {row.power} {row.note}")
    EXPECTED.write_text("\n".join(table) + "\n")


if __name__ == "__main__":
    main()

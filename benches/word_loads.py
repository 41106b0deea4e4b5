"""Loads of the word bench: the fifteen other words of the critical word's column, from the extracted row.

Run from the project root as `python3 -m benches.word_loads [--energy-bits LIST] [EXTRACTED [OUTPUT]]`,
after `signoff extract signoff/peatag_word.toml peatag_word`; make word_loads does both, for the word
bench and for the model's row deck.
"""

import re
import sys
from pathlib import Path

EXTRACTED = "build/extracted/peatag_word.spice"
OUTPUT = "build/word_loads.spice"
# the array's netlists, whose wires on the row's control lines the benches copy
ARRAY = ("spice/peatag.spice", "spice/peatag_io.spice")
ARRAY_NETS = ("pre", "preb", "eval")
ORIGIN = "python3 -m benches.word_loads"

CELL = "peatag_word"
BITS = 16
LOAD_WORDS = 15
# the pattern that the word bench writes into the critical word
PATTERN = 0xA5C3

RAILS = {"vdd": "vdd", "vss": "0"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class LoadError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise LoadError(f"cannot read {text!r} as a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def logical_lines(text):
    """Lines with their continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoadError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Device:
    def __init__(self, name, model, nodes, parameters):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.parameters = parameters

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def body(self):
        return self.nodes[3]


def read_row(text):
    """Ports, MOS devices and capacitors (node pair and value) of the extracted row."""
    ports = None
    devices = []
    capacitors = []
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if inside:
                raise LoadError("a subcircuit inside the row")
            if len(fields) > 1 and fields[1].lower() == CELL:
                ports = [field.lower() for field in fields[2:]]
                inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            if len(fields) < 4:
                raise LoadError(f"capacitor line {line!r} is short")
            capacitors.append((fields[1].lower(), fields[2].lower(), number(fields[3])))
        elif head.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = [field for field in fields[1:] if "=" in field]
            if len(nodes) < 2:
                raise LoadError(f"device line {line!r} has no model")
            model = nodes.pop().lower()
            if model in MOS:
                if len(nodes) != 4:
                    raise LoadError(f"MOS {fields[0]} has {len(nodes)} terminals")
                devices.append(Device(fields[0], model, [node.lower() for node in nodes], parameters))
            elif model != "cap_cmim":
                raise LoadError(f"device {fields[0]} is a {model}, which the generator does not know")
        else:
            raise LoadError(f"cannot read the row's line {line!r}")
    if ports is None:
        raise LoadError(f"no subcircuit {CELL} in the extraction")
    for port in ("wl", "pre", "preb", "vdd", "vss"):
        if port not in ports:
            raise LoadError(f"the row has no port {port.upper()}")
    for bit in range(BITS):
        for line in ("sl", "slb", "bl", "blb"):
            if f"{line}{bit}" not in ports:
                raise LoadError(f"the row has no port {line.upper()}{bit}")
    return ports, devices, capacitors


def wire(capacitors, net):
    total = sum(value for first, second, value in capacitors if net in (first, second))
    if not total > 0:
        raise LoadError(f"no extracted capacitance on {net}")
    return total


def other_end(device, net):
    if device.drain == net:
        return device.source
    if device.source == net:
        return device.drain
    return None


def only(found, what):
    if len(found) != 1:
        raise LoadError(f"{what}: {len(found)} nets found, one expected ({', '.join(sorted(found)) or 'none'})")
    return next(iter(found))


def column(devices, bit):
    """Store nodes and compare node of one cell, found by their connections."""
    stores = []
    for line in (f"bl{bit}", f"blb{bit}"):
        ends = {other_end(device, line) for device in devices if device.gate == "wl" and other_end(device, line)}
        stores.append(only(ends, f"store node behind {line.upper()}"))
    compare = set()
    for line in (f"sl{bit}", f"slb{bit}"):
        ends = {other_end(device, line) for device in devices if other_end(device, line)}
        compare.add(only(ends, f"compare node behind {line.upper()}"))
    return stores[0], stores[1], only(compare, f"compare node of bit {bit}")


def instance(name, device, mapping):
    rail = RAILS.get(device.body)
    if rail is None:
        raise LoadError(f"{device.name} has its body on {device.body}")
    nodes = [mapping.get(node, rail) for node in device.nodes[:3]] + [rail]
    return f"{name} {' '.join(nodes)} {device.model} {' '.join(device.parameters)} m={LOAD_WORDS}"


def array_wires(texts):
    """Capacitance from each control net to VSS in the array's netlists."""
    totals = dict.fromkeys(ARRAY_NETS, 0.0)
    for text in texts:
        for line in logical_lines(text):
            fields = line.split()
            if not fields[0].lower().startswith("c") or len(fields) < 4:
                continue
            ends = {fields[1].lower(), fields[2].lower()}
            for net in ARRAY_NETS:
                if ends == {net, "vss"}:
                    totals[net] += number(fields[3])
    for net, total in totals.items():
        if not total > 0:
            raise LoadError(f"the array netlists carry no wire on {net.upper()}")
    return totals


def femto(value):
    return f"{value * 1e15:.4g}f"


def generate(row_text, array_texts, source=EXTRACTED, pattern=PATTERN, energy_bits=()):
    ports, devices, capacitors = read_row(row_text)
    wires = array_wires(array_texts)
    energy_bits = sorted(set(energy_bits))
    if any(bit not in range(BITS) for bit in energy_bits):
        raise LoadError(f"energy bits must lie between 0 and {BITS - 1}")
    origin = ORIGIN + (f" --energy-bits {','.join(map(str, energy_bits))}" if energy_bits else "")
    lines = [f"* generated by {origin} from {source} and {', '.join(ARRAY)}, do not edit", ""]
    lines += [
        f"* The other {LOAD_WORDS} words of the critical word's column, each holding the critical word's",
        "* pattern, so each of its misses is a miss of every load word on the same rising line. Each",
        "* load device stands for fifteen (m), the load words' share gates and the row ends' devices",
        "* have their channels on their body rail, and every extracted capacitor on a net is lumped",
        "* to ground, coupling to other nets included.",
    ]
    if energy_bits:
        lines += [
            "* In the energy bits the share gates' channels sit on VDD, because a missed word's MML",
            "* and SML share to 0.7 to 1.1 V and leave the gate little channel charge. X keeps its",
            "* coupling to its own SL and SLB as capacitors between the nets, since X follows one of",
            "* them in a miss.",
        ]

    used = set()
    count = 0

    def add(device, mapping):
        nonlocal count
        lines.append(instance(f"xload{count}", device, mapping))
        used.add(device.name)
        count += 1

    for bit in range(BITS):
        stored = pattern >> bit & 1
        store, store_bar, compare = column(devices, bit)
        node = f"load_x{bit}"
        mapping = {f"sl{bit}": f"sl{bit}", f"slb{bit}": f"slb{bit}", compare: node,
                   store: "vdd" if stored else "0", store_bar: "0" if stored else "vdd", "wl": "0"}
        mapping.update(RAILS)
        lines += ["", f"* bit {bit}, stored {stored}"]
        for device in devices:
            if compare in device.nodes:
                add(device, mapping)
        for line in (f"bl{bit}", f"blb{bit}"):
            for device in devices:
                if line in (device.drain, device.source):
                    add(device, {**mapping, line: line})
        own = {}
        if bit in energy_bits:
            share = [index for index, line in enumerate(lines)
                     if line.startswith("xload") and line.split()[1:5] == ["0", node, "0", "0"]]
            if len(share) != 1:
                raise LoadError(f"bit {bit}: {len(share)} share gates found, one expected")
            fields = lines[share[0]].split()
            fields[1], fields[3] = "vdd", "vdd"
            lines[share[0]] = " ".join(fields)
            for line in (f"sl{bit}", f"slb{bit}"):
                coupling = sum(value for first, second, value in capacitors if {first, second} == {compare, line})
                if coupling > 0:
                    own[line] = coupling
        for net in (node, f"sl{bit}", f"slb{bit}", f"bl{bit}", f"blb{bit}"):
            extracted = compare if net == node else net
            total = wire(capacitors, extracted) - (sum(own.values()) if net == node else own.get(net, 0.0))
            lines.append(f"cload_{net} {net} 0 {femto(LOAD_WORDS * total)}")
        for line, value in own.items():
            lines.append(f"ccouple_{line} {node} {line} {femto(LOAD_WORDS * value)}")

    lines += ["", "* SML resets and the row ends' precharges"]
    for net in ("pre", "preb"):
        for device in devices:
            if net in device.nodes and device.name not in used:
                add(device, {net: net, **RAILS})
        lines.append(f"cload_{net} {net} 0 {femto(LOAD_WORDS * wire(capacitors, net))}")

    shared = {f"{line}{bit}" for line in ("sl", "slb", "bl", "blb") for bit in range(BITS)} | {"pre", "preb"}
    left = [device.name for device in devices
            if device.name not in used and shared & set(device.nodes)]
    if left:
        raise LoadError(f"devices on the shared lines that no load covers: {', '.join(left)}")

    lines += ["", "* array wiring outside the rows"]
    for net in ARRAY_NETS:
        lines.append(f"cwire_{net} {net} 0 {femto(wires[net])}")
    return "\n".join(lines) + "\n"


def main(arguments):
    energy_bits = ()
    try:
        if arguments[:1] == ["--energy-bits"]:
            if len(arguments) < 2:
                raise LoadError("--energy-bits needs a list of bits")
            try:
                energy_bits = [int(bit) for bit in arguments[1].split(",")]
            except ValueError:
                raise LoadError(f"cannot read {arguments[1]!r} as a list of bits") from None
            arguments = arguments[2:]
        source = arguments[0] if arguments else EXTRACTED
        output = arguments[1] if len(arguments) > 1 else OUTPUT
        row_text = Path(source).read_text()
        array_texts = [Path(name).read_text() for name in ARRAY]
        text = generate(row_text, array_texts, source, energy_bits=energy_bits)
    except (OSError, LoadError) as error:
        print(f"word_loads: {error}", file=sys.stderr)
        return 1
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

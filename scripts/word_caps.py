import re
import sys

# wiring limits of the redrawn row in fF: (node, most, least)
LIMITS = [("X", 1.0, None), ("SML", 3.5, None), ("FML", 9.0, None), ("MML", None, 51.0)]

# kit MIM: 1.5 fF/um2 and 0.04 fF/um of edge
MIM_AREA = 1.5
MIM_EDGE = 0.04

# zero-bias junction of the lv devices: bottom fF/um2, STI edge and gate edge fF/um
JUNCTION = {
    "sg13_lv_nmos": (0.976, 0.0253, 0.030),
    "sg13_lv_pmos": (0.863, 0.0319, 0.0275),
}

NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CapsError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise CapsError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(fields):
    result = {}
    for field in fields:
        if "=" not in field:
            raise CapsError(f"not a parameter: {field}")
        key, text = field.split("=", 1)
        result[key.lower()] = text
    return result


def read(text):
    wire, mim, devices = {}, {}, {}
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CapsError("no subcircuit in the netlist")
    for line in lines:
        fields = line.split()
        first = fields[0].lower()
        if first.startswith("."):
            continue
        if first.startswith("c"):
            if len(fields) != 4:
                raise CapsError(f"unparsed capacitor: {line}")
            farads = value(fields[3]) * 1e15
            for net in {fields[1].lower(), fields[2].lower()}:
                wire[net] = wire.get(net, 0.0) + farads
        elif first.startswith("x"):
            model = next((field for field in fields[1:] if "=" not in field and field.startswith(("sg13_", "cap_"))), None)
            if model is None:
                raise CapsError(f"unparsed device: {line}")
            nets = [net.lower() for net in fields[1:fields.index(model)]]
            params = parameters(fields[fields.index(model) + 1:])
            if model == "cap_cmim":
                length, width = value(params["l"]) * 1e6, value(params["w"]) * 1e6
                farads = MIM_AREA * length * width + MIM_EDGE * 2 * (length + width)
                for net in nets[:2]:
                    mim[net] = mim.get(net, 0.0) + farads
            elif model in JUNCTION:
                bottom, edge, gate = JUNCTION[model]
                width = value(params["w"]) * 1e6
                for net, side in ((nets[0], "d"), (nets[2], "s")):
                    area = value(params["a" + side]) * 1e12
                    perimeter = value(params["p" + side]) * 1e6
                    farads = bottom * area + edge * perimeter + gate * width
                    devices[net] = devices.get(net, 0.0) + farads
            else:
                raise CapsError(f"unknown device: {model}")
        else:
            raise CapsError(f"unparsed line: {line}")
    return wire, mim, devices


def figures(text):
    wire, mim, devices = read(text)
    cells = sorted((net for net in wire if re.fullmatch(r"xcell\d+_x", net)), key=lambda net: int(net[5:-2]))
    if len(cells) != 16:
        raise CapsError(f"{len(cells)} X nodes in the netlist, not 16")
    for net in ("sml0", "sml1", "sml2", "sml3", "fml", "mml"):
        if net not in wire:
            raise CapsError(f"no net {net} in the netlist")
    if "mml" not in mim:
        raise CapsError("no MIM on mml")
    return {
        "x": {net: wire[net] for net in cells},
        "sml": {f"sml{i}": wire[f"sml{i}"] for i in range(4)},
        "fml": wire["fml"],
        "mml_wire": wire["mml"],
        "mml_mim": mim["mml"],
        "mml_devices": devices.get("mml", 0.0),
    }


def report(result):
    lines = []
    failed = []

    def check(name, farads, most, least):
        verdict = "ok"
        if most is not None and farads > most:
            verdict = f"over {most:g} fF"
        if least is not None and farads < least:
            verdict = f"under {least:g} fF"
        if verdict != "ok":
            failed.append(name)
        lines.append(f"{name:<10} {farads:8.2f} fF  {verdict}")

    lines.append("wiring of the extracted row (fF)")
    for net, farads in result["x"].items():
        check(net, farads, 1.0, None)
    for net, farads in result["sml"].items():
        check(net, farads, 3.5, None)
    check("fml", result["fml"], 9.0, None)
    total = result["mml_wire"] + result["mml_mim"] + result["mml_devices"]
    lines.append(f"{'mml wire':<10} {result['mml_wire']:8.2f} fF")
    lines.append(f"{'mml mim':<10} {result['mml_mim']:8.2f} fF")
    lines.append(f"{'mml dev':<10} {result['mml_devices']:8.2f} fF  (zero-bias junctions)")
    check("mml", total, None, 51.0)
    return "\n".join(lines), failed


def main():
    if len(sys.argv) != 2:
        print("usage: word_caps.py EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as handle:
            text = handle.read()
        result = figures(text)
    except (OSError, CapsError) as error:
        print(f"word_caps: {error}", file=sys.stderr)
        return 1
    lines, failed = report(result)
    print(lines)
    if failed:
        print(f"word_caps: over the row's wiring budget: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes the small extracted rows and array netlist that the load generator's tests read.

Run from the project root: python3 tests/cases/word_loads_make_cases.py
"""

import os

FOLDER = os.path.dirname(os.path.abspath(__file__))
BITS = 16
PORTS = ([f"BL{bit}" for bit in range(BITS)] + [f"BLB{bit}" for bit in range(BITS)]
         + [f"SL{bit}" for bit in range(BITS)] + [f"SLB{bit}" for bit in range(BITS)]
         + ["WL", "PRE", "PREB", "MISS", "VDD", "VSS"])
NMOS = "sg13_lv_nmos w=0.3u l=0.13u"
PMOS = "sg13_lv_pmos w=0.3u l=0.13u"


def row(skip_compare_wire=None):
    """A row whose nets have names unlike Magic's, so the generator must find them by their connections.

    Each compare node has 1.0 fF to VSS and 0.5 fF to its SL, each SL 0.2 fF more to VSS, each SLB
    0.3 fF to VSS, each BL 0.4 fF and each BLB 0.6 fF to VSS, PRE four 0.25 fF pieces and PREB 0.7 fF.
    """
    lines = ["* small row for the load generator's tests", ".subckt peatag_word"]
    for start in range(0, len(PORTS), 20):
        lines.append("+ " + " ".join(PORTS[start:start + 20]))
    device = 0

    def add(text):
        nonlocal device
        lines.append(f"X{device} {text}")
        device += 1

    for bit in range(BITS):
        store, store_bar, compare = f"s{bit}t", f"s{bit}f", f"n_cmp{bit}"
        segment = f"seg{bit // 4}"
        add(f"{store} WL BL{bit} VSS {NMOS}")
        add(f"BLB{bit} WL {store_bar} VSS {NMOS}")
        add(f"SLB{bit} {store} {compare} VSS {NMOS}")
        add(f"{compare} {store_bar} SLB{bit} VDD {PMOS}")
        add(f"SL{bit} {store_bar} {compare} VSS {NMOS}")
        add(f"{compare} {store} SL{bit} VDD {PMOS}")
        add(f"top {compare} {segment} VSS sg13_lv_nmos w=0.35u l=0.5u")
    for segment in range(4):
        add(f"seg{segment} PRE VSS VSS {NMOS}")
    add("top PREB VDD VDD sg13_lv_pmos w=1u l=0.13u")
    add("final PREB VDD VDD sg13_lv_pmos w=0.4u l=0.13u")
    lines.append("X99 top VSS cap_cmim l=1.55u w=3.9u")

    capacitor = 0

    def cap(first, second, value):
        nonlocal capacitor
        lines.append(f"Cw{capacitor} {first} {second} {value}")
        capacitor += 1

    for bit in range(BITS):
        if bit != skip_compare_wire:
            cap(f"n_cmp{bit}", "VSS", "1.0f")
            cap(f"n_cmp{bit}", f"SL{bit}", "5e-16")
        cap(f"SL{bit}", "VSS", "0.2f")
        cap(f"SLB{bit}", "VSS", "3e-16")
        cap(f"BL{bit}", "VSS", "0.4f")
        cap(f"BLB{bit}", "VSS", "0.6f")
    for _ in range(4):
        cap("PRE", "VSS", "0.25f")
    cap("PREB", "VSS", "0.7f")
    lines.append(".ends peatag_word")
    return "\n".join(lines) + "\n"


ARRAY = """* small array netlist for the load generator's tests
.subckt peatag_core PRE PREB EVAL CAPTUREM VSS
cpre PRE VSS 12f
cpre_feed PRE VSS 5f
cpreb PREB VSS 22.1f
ceval EVAL VSS 17f
ccapturem CAPTUREM VSS 17f
.ends
"""


def write(name, text):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    write("word_loads_row.spice", row())
    write("word_loads_no_wire.spice", row(skip_compare_wire=5))
    write("word_loads_array.spice", ARRAY)
    write("word_loads_no_eval.spice", ARRAY.replace("ceval EVAL VSS 17f\n", ""))
    write("word_loads_garbled.spice", row().replace("Cw3 ", "Q3 "))

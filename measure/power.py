"""Post-processor of the short power bench.

Run from the project root as `python3 -m measure.power [FOLDER]`, where FOLDER
(or SIGNOFF_DIR) holds the bench's power.dat.
"""

import os
import sys
from pathlib import Path

from measure import waves
from measure.array import SUPPLIES, MeasureError, supply_power

DATA = "power.dat"
PERIOD = 10e-9
# the bench runs eight cycles, and the last five are averaged
CYCLES = 8
MEASURED = 5


def clock_rises(data):
    """Every CLK rise through VDD/2, in seconds. The run starts from rest, so the clock buffer's
    first rise towards the high half of the first cycle does not count."""
    vdd = data.at("v(vdd_timing)", data.time[0])
    rises, after = [], float(data.time[0]) + PERIOD / 2
    while (when := data.crossing("v(clk)", vdd / 2, "rise", after)) is not None:
        rises.append(when)
        after = when + PERIOD / 2
    return rises


def measure(folder):
    """Power of each group and the total over the last cycles, in watts."""
    try:
        data = waves.load(Path(folder) / DATA)
        rises = clock_rises(data)
        if len(rises) != CYCLES:
            raise MeasureError(f"{len(rises)} CLK rises where the bench makes {CYCLES}")
        window = rises[-MEASURED - 1:]
        for start, stop in zip(window, window[1:]):
            if abs(stop - start - PERIOD) > 0.05 * PERIOD:
                raise MeasureError(f"a cycle of {(stop - start) * 1e9:.3g} ns where the bench makes {PERIOD * 1e9:g} ns")
        power = supply_power(data, window[0], window[-1])
    except waves.WaveError as error:
        raise MeasureError(str(error)) from error
    power["total"] = sum(power.values())
    return power


def main():
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 2 or not folder:
        print("usage: python3 -m measure.power FOLDER, or SIGNOFF_DIR set", file=sys.stderr)
        return 1
    try:
        power = measure(folder)
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name in (*SUPPLIES, "total"):
        label = "power_uw" if name == "total" else f"power_{name}_uw"
        print(f"{label} = {power[name] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

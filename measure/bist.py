"""Command bench of the self-test controller.

Run from the project root as `python3 -m measure.bist`. It compiles and runs
the three Icarus testbenches in SIGNOFF_DIR (build/bist when unset) and
prints their figures.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

CONTROLLER = "rtl/peatag_bist.sv"
MODEL = "model/peatag.sv"

# testbench sources, and the figures each must print exactly once
BENCHES = {
    "bench": ([CONTROLLER, MODEL, "tb/peatag_bist_tb.sv"], ("failures",)),
    "reset": ([CONTROLLER, "tb/peatag_bist_reset_tb.sv"], ("unknown_outputs", "reset_errors")),
    "inject": ([CONTROLLER, MODEL, "tb/peatag_bist_inject_tb.sv"],
               ("injections", "caught", "missed", "located", "locatable", "errors")),
}

# lines of the testbenches that name a failed check or a missed injection
REPORTED = ("failure: ", "unknown: ", "wrong", "error: ", "missed: ")

# seconds for one compile or one simulation; the injection run takes about 5 s
TIME_LIMIT = 600


class BenchError(Exception):
    pass


def parse(text, names):
    """The integer figures `names`, printed as 'name = value'."""
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        if not sign or name.strip() not in names:
            continue
        name = name.strip()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = int(value.strip())
        except ValueError:
            raise BenchError(f"unreadable figure: {line.strip()!r}") from None
        if found[name] < 0:
            raise BenchError(f"negative count: {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def figures(logs):
    """Figures of the bench from the logs of its three testbenches, and the missed injections."""
    counts = {name: parse(logs[name], wanted) for name, (_, wanted) in BENCHES.items()}
    bench, reset, inject = counts["bench"], counts["reset"], counts["inject"]

    settled = inject["caught"] + inject["missed"] + inject["errors"]
    if settled != inject["injections"]:
        raise BenchError(f"{inject['injections']} injections, but {settled} caught, missed or without result")
    missed = [line.strip() for line in logs["inject"].splitlines() if line.startswith("missed: ")]
    if len(missed) != inject["missed"]:
        raise BenchError(f"{inject['missed']} missed injections counted, {len(missed)} listed")
    if inject["located"] > inject["locatable"]:
        raise BenchError(f"{inject['located']} faults located out of {inject['locatable']}")

    result = {
        "failures": bench["failures"] + reset["reset_errors"] + inject["errors"],
        "unknown_outputs": reset["unknown_outputs"],
    }
    for name in ("injections", "caught", "missed", "located", "locatable"):
        result[name] = inject[name]
    return result, missed


def run(folder, root="."):
    """Compile and run every testbench in `folder`; the logs by bench name."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    logs = {}
    for name, (sources, _) in BENCHES.items():
        image = folder / f"bist_{name}.vvp"
        log = folder / f"bist_{name}.log"
        steps = (["iverilog", "-g2012", "-o", str(image)] + [str(Path(root) / source) for source in sources],
                 ["vvp", "-n", str(image)])
        output = ""
        for command in steps:
            try:
                done = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
            except subprocess.TimeoutExpired:
                raise BenchError(f"{name}: {command[0]} ran over {TIME_LIMIT} s") from None
            output += done.stdout + done.stderr
            log.write_text(output)
            if done.returncode != 0:
                raise BenchError(f"{name}: {command[0]} exited with {done.returncode}, log in {log}")
        logs[name] = output
    return logs


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "build/bist"
    try:
        logs = run(folder)
        result, _ = figures(logs)
    except BenchError as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1
    for name in BENCHES:
        for line in logs[name].splitlines():
            if line.startswith(REPORTED):
                print(line)
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

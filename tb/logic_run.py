#!/usr/bin/env python3
# Calibration logic benches in Icarus
"""Compile rtl/trim_sar.sv with each logic testbench, run it, and print its figure.

signoff starts this in the project's root, which under a planted fault is a patched
copy, so the RTL is compiled here from rtl/ and never taken from build/rtl/.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/trim_sar.sv"]
BENCHES = [
    ("trim_sar_tb", "tb/logic/trim_sar_tb.sv", "failures"),
    ("trim_sar_reset_tb", "tb/logic/trim_sar_reset_tb.sv", "unknown_outputs"),
]


def figure(output, name):
    """Return the count printed once as 'name = N', or None if it is missing, repeated or not a count."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.MULTILINE)
    if len(values) != 1 or not re.fullmatch(r"\d+", values[0].strip()):
        return None
    return int(values[0])


def run_bench(top, source, name, folder):
    """Compile and simulate one testbench, echo its progress and return its figure or None."""
    binary = folder / f"{top}.vvp"
    print(f"logic: compiling {source} with {' '.join(RTL)}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *RTL, source],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        print(f"logic: {top} did not compile (exit {compiled.returncode})")
        return None

    print(f"logic: running {top}", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    (folder / f"{top}.log").write_text(output)

    # Echo progress; the figure is printed once, at the end
    for line in output.splitlines():
        if not line.startswith(f"{name} ="):
            print(f"  {line}")
    if simulated.returncode != 0:
        print(f"logic: {top} stopped with exit {simulated.returncode}")
        return None

    value = figure(output, name)
    if value is None:
        print(f"logic: {top} printed no single count for {name}")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    results = [(name, run_bench(top, source, name, folder)) for top, source, name in BENCHES]

    # Print the figures that were measured
    for name, value in results:
        if value is not None:
            print(f"{name} = {value}")
    return 0 if all(value is not None for _, value in results) else 1


if __name__ == "__main__":
    sys.exit(main())

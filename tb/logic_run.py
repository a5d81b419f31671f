#!/usr/bin/env python3
# Calibration logic benches in Icarus
"""Compile the RTL with each logic testbench, run it, and print the figures.

signoff starts this in the project's root, which under a planted fault is a patched
copy, so the RTL is compiled here from rtl/ and never taken from build/rtl/. A figure
that several testbenches print is their sum, and a reported figure is printed as read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/trim_sar.sv", "rtl/dc_track.sv", "rtl/frontend_logic.sv"]
BENCHES = [
    ("trim_sar_tb", "tb/logic/trim_sar_tb.sv", "failures", ()),
    ("frontend_logic_tb", "tb/logic/frontend_logic_tb.sv", "failures", ("tracking_code_steps",)),
    ("frontend_logic_reset_tb", "tb/logic/frontend_logic_reset_tb.sv", "unknown_outputs", ()),
]


def figure(output, name):
    """Return the count printed once as 'name = N', or None if it is missing, repeated or not a count."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.MULTILINE)
    if len(values) != 1 or not re.fullmatch(r"\d+", values[0].strip()):
        return None
    return int(values[0])


def run_bench(top, source, name, folder, reported=(), readings=None):
    """Compile and simulate one testbench, echo its progress and return its figure or None.

    The reported figures found in its output go into readings, a dict, when one is given.
    """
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

    # Echo progress; the figures are printed once, at the end
    for line in output.splitlines():
        if not any(line.startswith(f"{figure_name} =") for figure_name in (name, *reported)):
            print(f"  {line}")
    if simulated.returncode != 0:
        print(f"logic: {top} stopped with exit {simulated.returncode}")
        return None

    value = figure(output, name)
    if value is None:
        print(f"logic: {top} printed no single count for {name}")
    for reported_name in reported:
        reading = figure(output, reported_name)
        if reading is None:
            print(f"logic: {top} printed no single count for {reported_name}")
        elif readings is not None:
            readings[reported_name] = reading
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    readings = {}
    results = [(name, run_bench(top, source, name, folder, reported, readings))
               for top, source, name, reported in BENCHES]

    # Sum each figure over its testbenches, and print none that a testbench missed
    totals = {}
    for name, value in results:
        if value is None or totals.get(name, 0) is None:
            totals[name] = None
        else:
            totals[name] = totals.get(name, 0) + value
    for name, total in totals.items():
        if total is not None:
            print(f"{name} = {total}")
    for name, reading in readings.items():
        print(f"{name} = {reading}")

    expected = sum(len(reported) for *_, reported in BENCHES)
    complete = all(total is not None for total in totals.values()) and len(readings) == expected
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())

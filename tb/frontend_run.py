#!/usr/bin/env python3
# Whole-circuit bench with its input noise from .noise
"""Run tb/noise.sp, then tb/frontend.sp with its input noise sized from that result.

signoff runs this once for each corner as a command bench. ngspice's Icarus
co-simulation runs once in a process, so the .noise analysis of the same circuit
takes a process of its own before the transient.
"""

import os
import subprocess
import sys
from pathlib import Path

from ngspice_run import failed, figures, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent


def inline(path):
    """Return a file's text with its project includes inlined and $ROOT and $PDK_ROOT resolved."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(inline(ROOT / words[1][len("$ROOT/"):]))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
    return "\n".join(lines)


def compose(deck, params):
    """Return the deck with the corner's header, the cells and the given parameters."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    title, body = inline(ROOT / deck).split("\n", 1)
    lines = [title, header, f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join(lines + [body])


def simulate(folder, name, text):
    """Run ngspice on one deck in the bench folder and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"frontend_run: simulating {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if failed(result.returncode, output):
        sys.stdout.write(output)
        raise SystemExit(f"frontend_run: {deck.name} failed, see {name}.log")
    return output


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)

    noise = figures(simulate(folder, "noise", compose("tb/noise.sp", {})))
    if "inoise_na" not in noise:
        raise SystemExit("frontend_run: tb/noise.sp printed no inoise_na")
    sigma = noise["inoise_na"] * 1e-9
    print(f"noise_sizing_na = {noise['inoise_na']}")

    output = simulate(folder, "frontend", compose("tb/frontend.sp", {"sigma_input": f"{sigma:.6e}"}))
    sys.stdout.write(output)


if __name__ == "__main__":
    main()

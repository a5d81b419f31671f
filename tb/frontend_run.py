#!/usr/bin/env python3
# Whole-circuit bench with its input noise from .noise
"""Run tb/noise.sp and the comparator's noise estimate, then a whole-circuit deck
(tb/frontend.sp, or the deck given) with its input and comparator noise sized from
those results.

signoff runs this once for each corner as a command bench. ngspice's Icarus
co-simulation runs once in a process, so the .noise analysis of the same circuit
takes a process of its own before the transient.
"""

import os
import sys
from pathlib import Path

import comparator_noise
from ngspice_run import compose, figures, simulate, stage_logic, write_spiceinit
from npn_probes import node_lines, npn_devices, probe_lines


def write_probes(folder, deck_text, subcircuits):
    """Write the npn13G2 probe and node includes of a deck into the bench folder."""
    devices = npn_devices(deck_text, subcircuits)
    (folder / "npn_nodes.inc").write_text(node_lines(devices, "the whole-circuit deck"))
    (folder / "npn_probes.inc").write_text(probe_lines(devices, "the whole-circuit deck"))
    print(f"frontend_run: {len(devices)} npn13G2 probed", file=sys.stderr, flush=True)


def main():
    deck_path = sys.argv[1] if len(sys.argv) > 1 else "tb/frontend.sp"
    name = Path(deck_path).stem
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)

    noise = figures(simulate(folder, "noise", compose("tb/noise.sp", {})[0], "frontend_run"))
    if "inoise_na" not in noise:
        raise SystemExit("frontend_run: tb/noise.sp printed no inoise_na")
    sigma = noise["inoise_na"] * 1e-9
    print(f"noise_sizing_na = {noise['inoise_na']}")

    comparator = comparator_noise.estimate(folder)
    print(f"comparator_t_int_ns = {comparator['t_int_s'] * 1e9:.4g}")
    print(f"comparator_noise_uv = {comparator['sigma_v'] * 1e6:.4g}")

    params = {"sigma_input": f"{sigma:.6e}", "comparator_noise_v": f"{comparator['sigma_v']:.6e}"}
    stage_logic(folder)
    deck, subcircuits = compose(deck_path, params)
    write_probes(folder, deck, subcircuits)
    output = simulate(folder, name, deck, "frontend_run")
    sys.stdout.write(output)


if __name__ == "__main__":
    main()

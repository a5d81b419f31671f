#!/usr/bin/env python3
# LOS detector bench with the front end's own transimpedance
"""Run tb/blocks/los_frontend.sp for the front end's transimpedance and output common mode,
then tb/blocks/los_detector.sp with the detector driven from those.

signoff runs this once for each corner and sample as a command bench. The front end is
simulated in a process of its own, so the detector's transient carries none of its devices.
"""

import os
import sys
from pathlib import Path

from ngspice_run import compose, figures, simulate, write_spiceinit
from npn_probes import node_lines, npn_devices, probe_lines

LABEL = "los_detector_run"


def sweep_probe_lines(devices):
    """Return the probes for the deck's common-mode sweep, under figure names of their own."""
    lines = probe_lines(devices, "the LOS deck's common-mode sweep")
    lines = lines.replace("vce_max_v", "sweep_vce_max_v").replace("vbc_max_v", "sweep_vbc_max_v")
    return lines.replace('echo "npn ', 'echo "npn sweep ')


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)

    # front end at the same corner
    deck, _ = compose("tb/blocks/los_frontend.sp", {})
    frontend = figures(simulate(folder, "los_frontend", deck, LABEL))
    for name in ("frontend_zt_ohm", "frontend_cm_v"):
        if name not in frontend:
            raise SystemExit(f"{LABEL}: tb/blocks/los_frontend.sp printed no {name}")
        print(f"{name} = {frontend[name]:.6g}")
    print(f"frontend_zt_dbohm = {frontend['frontend_zt_dbohm']:.6g}")

    # detector transient with its npn13G2 probes
    params = {"zt_ohm": f"{frontend['frontend_zt_ohm']:.6g}", "out_cm_v": f"{frontend['frontend_cm_v']:.6g}"}
    deck, subcircuits = compose("tb/blocks/los_detector.sp", params)
    devices = npn_devices(deck, subcircuits)
    (folder / "npn_nodes.inc").write_text(node_lines(devices, "the LOS deck"))
    (folder / "npn_probes.inc").write_text(probe_lines(devices, "the LOS deck"))
    (folder / "npn_sweep_probes.inc").write_text(sweep_probe_lines(devices))
    print(f"{LABEL}: {len(devices)} npn13G2 probed", file=sys.stderr, flush=True)
    sys.stdout.write(simulate(folder, "los_detector", deck, LABEL))


if __name__ == "__main__":
    main()

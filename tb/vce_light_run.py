#!/usr/bin/env python3
# Receiver headroom under steady light
"""Run tb/vce_light.sp dark and at each steady photocurrent, with the DC code that cancels
it, and print the largest npn13G2 Vce and Vbc of the receiver at each.

signoff runs this once for each corner as a command bench. Each light level is an ngspice
run of its own, so the npn13G2 probes read one operating point.
"""

import os
import re
import sys
from pathlib import Path

from ngspice_run import compose, figures, simulate, write_spiceinit
from npn_probes import npn_devices, probe_lines

LABEL = "vce_light_run"
DECK = "tb/vce_light.sp"
LEVELS = (("dark", 0.0), ("50ua", 50e-6), ("100ua", 100e-6))
LIGHT = ("50ua", "100ua")
BLOCKS = (("core", "xrx.xfe.xcore."), ("postamp", "xrx.xfe.xpost."), ("limiting_amp", "xrx.xla."),
          ("los_detector", "xrx.xlos."))
DEVICE = re.compile(r"^npn (\S+): vce ([-+0-9.eE]+) V, vbc ([-+0-9.eE]+) V$")


def device_vce(output):
    """Return {device: Vce} from a run's probe lines.

    Every probe line must carry numbers, so a device that printed nan fails the run.
    """
    devices = {}
    for line in output.splitlines():
        if not line.startswith("npn "):
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise SystemExit(f"{LABEL}: unreadable probe line: {line}")
        devices[match.group(1)] = float(match.group(2))
    if not devices:
        raise SystemExit(f"{LABEL}: a run printed no npn13G2 probe line")
    return devices


def block_vce(devices):
    """Return {block: largest Vce} for the receiver's blocks, failing on a block with no device."""
    found = {}
    for block, prefix in BLOCKS:
        values = [vce for name, vce in devices.items() if name.startswith(prefix)]
        if not values:
            raise SystemExit(f"{LABEL}: no npn13G2 probed in {block} ({prefix})")
        found[block] = max(values)
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)

    results = {}
    blocks = {}
    for name, light in LEVELS:
        deck, subcircuits = compose(DECK, {"light": f"{light:.6e}"})
        devices = npn_devices(deck, subcircuits)
        (folder / "npn_probes.inc").write_text(probe_lines(devices, "the receiver under steady light"))
        print(f"{LABEL}: {name}, {len(devices)} npn13G2 probed", file=sys.stderr, flush=True)
        output = simulate(folder, f"vce_light_{name}", deck, LABEL)
        found = figures(output)
        for figure in ("vce_max_v", "vbc_max_v", "dc_code", "out_cm_v"):
            if figure not in found:
                raise SystemExit(f"{LABEL}: the {name} run printed no {figure}")
        devices = device_vce(output)
        device = max(devices, key=devices.get)
        results[name] = found
        if name in LIGHT:
            for block, value in block_vce(devices).items():
                blocks[block] = max(value, blocks.get(block, value))
        print(f"{LABEL}: {name}: DC code {found['dc_code']:.0f}, output common mode "
              f"{found['out_cm_v']:.4f} V, largest Vce {devices[device]:.4f} V at {device}", file=sys.stderr, flush=True)
        for figure in ("vce_max_v", "vbc_max_v", "dc_code", "out_cm_v", "residual_mv"):
            if figure in found:
                print(f"{figure}_{name} = {found[figure]:.6g}")

    print(f"vce_max_v = {max(results[name]['vce_max_v'] for name in LIGHT):.6g}")
    print(f"vbc_max_v = {max(results[name]['vbc_max_v'] for name in LIGHT):.6g}")
    for block, value in blocks.items():
        print(f"vce_{block}_v = {value:.6g}")


if __name__ == "__main__":
    main()

# ngspice run helpers
"""Setup, failure test and figure reading shared by the bench command and the tests."""

import os
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def write_spiceinit(folder):
    """Write a .spiceinit that loads the PDK's OSDI models on one thread, or fail."""
    osdi_folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi = sorted(osdi_folder.glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models under {osdi_folder}")
    Path(folder, ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))


def failed(returncode, output):
    """Tell whether an ngspice run failed: a non-zero exit or any error line."""
    return returncode != 0 or re.search(r"^\s*Error", output, re.M) is not None


def figures(output):
    """Return the figures that a run printed as name = number, the last value of each."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found

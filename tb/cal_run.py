#!/usr/bin/env python3
# Calibration bench with its compiled logic
"""Run tb/cal.sp for one corner and sample, with the logic staged in the run folder.

The deck co-simulates the search through d_cosim, which loads the compiled logic by a
bare name from the folder that ngspice runs in, so the bench is a command.
"""

import os
import sys
from pathlib import Path

from ngspice_run import compose, simulate, stage_logic, write_spiceinit


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)
    stage_logic(folder)
    deck, _ = compose("tb/cal.sp", {})
    sys.stdout.write(simulate(folder, "cal", deck, "cal_run"))


if __name__ == "__main__":
    main()

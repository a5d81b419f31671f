#!/usr/bin/env python3
"""Long records of the model, from the block simulations of model/records.toml."""

import argparse
import csv
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402

SIGNOFF = ROOT / "build" / "signoff"
RECORDS = ROOT / "build" / "model"
FILTER_CAPACITANCE = 1e-12
SEED = 20261223


def say(text):
    print(f"records: {text}", flush=True)


def run_logs(folder, bench):
    """The log of each run of BENCH: run.log of a deck, command.log of a command bench."""
    logs = sorted(path for run in (folder / "spec" / bench).glob("*/") for path in
                  [run / "run.log", run / "command.log"] if path.is_file())
    if not logs:
        sys.exit(f"records: no runs of {bench} under {folder}; run its make target first")
    return logs


def printed(log, name):
    """The last value printed as NAME = number in a run log, or fail."""
    values = re.findall(rf"^\s*{name} = (\S+)\s*$", log.read_text(), re.M)
    if not values:
        sys.exit(f"records: {log} printed no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        sys.exit(f"records: {log} printed '{values[-1]}' for {name}")
    if not math.isfinite(value):
        sys.exit(f"records: {log} printed {value} for {name}")
    return value


def dac_curves(folder):
    """Output in mV at every code, one curve for each simulated DAC."""
    curves = []
    for log in run_logs(folder, "dac_linearity"):
        found = {int(code): float(level) for code, level in
                 re.findall(r"^code (\d+): output (\S+) mV", log.read_text(), re.M)}
        if sorted(found) != list(range(trim.CODES)):
            sys.exit(f"records: {log} holds {len(found)} of the 64 codes")
        curves.append(np.array([found[code] for code in range(trim.CODES)]))
    return curves


def trim_record(arguments):
    records = SIGNOFF / "records.sim"
    curves = dac_curves(Path(f"{records}.dac_linearity"))
    lsb = [printed(log, "lsb_mv") for log in run_logs(Path(f"{records}.dac_linearity"), "dac_linearity")]
    comparator = [printed(log, "offset_mv") for log in run_logs(Path(f"{records}.comparator_offset"), "comparator_offset")]
    noise_logs = sorted(Path(f"{records}.comparator_noise").glob("spec/comparator_noise/*/command.log"))
    if not noise_logs:
        sys.exit("records: no run of comparator_noise; run make trim-inputs first")
    comparator_noise = printed(noise_logs[0], "comparator_noise_uv") * 1e-3
    untrimmed = [printed(log, "offset_signed_untrimmed_mv") for log in run_logs(arguments.cal, "cal")]
    if len(comparator) < 2 or len(untrimmed) < 2:
        sys.exit("records: a spread needs at least two samples")

    kt_c = trim.filter_noise_mv(FILTER_CAPACITANCE, 27)
    decision = math.hypot(comparator_noise, kt_c)
    inputs = [
        ("DAC curves (model/records.toml dac_linearity, tt mismatch samples)", f"{len(curves)}"),
        ("LSB, mean of those runs", f"{np.mean(lsb):.4g} mV"),
        (f"untrimmed offset sigma ({len(untrimmed)} cal runs under {arguments.cal})", f"{np.std(untrimmed, ddof=1):.4g} mV"),
        (f"comparator offset sigma (comparator_offset, {len(comparator)} tt mismatch samples)", f"{np.std(comparator, ddof=1):.4g} mV"),
        ("comparator noise (comparator_noise, tt)", f"{comparator_noise * 1e3:.4g} uV"),
        ("filter kT/C, both 1 pF capacitors at 27 C", f"{kt_c * 1e3:.4g} uV"),
        ("decision noise", f"{decision * 1e3:.4g} uV"),
    ]
    lines = ["Trim residual record, written by model/records.py trim", ""]
    lines += [f"input: {name}: {value}" for name, value in inputs]
    say(f"drawing {arguments.draws} parts, seed {SEED}")

    # The decision noise is run as found and doubled, because noise that the record leaves
    # out (the TIA's own, low-passed by the filter) and silicon can raise it.
    for factor in (1, 2):
        figures = trim.summary(*trim.draw(np.std(untrimmed, ddof=1), np.std(comparator, ddof=1),
                                          factor * decision, curves, arguments.draws, SEED))
        lines.append("")
        lines.append(f"decision noise x{factor}:")
        lines += [f"  {name} = {value:.6g}" for name, value in figures.items()]
    text = "\n".join(lines) + "\n"
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "trim_record.txt").write_text(text)
    sys.stdout.write(text)
    say(f"wrote {(RECORDS / 'trim_record.txt').relative_to(ROOT)}")


def spectrum_record(arguments):
    runs = sorted((SIGNOFF / "frontend.sim.model" / "spec" / "model").glob(f"{arguments.corner}*/noise_spectrum.csv"))
    if not runs:
        sys.exit(f"records: no noise_spectrum.csv from the model bench at {arguments.corner}; run make noise-spectrum")
    with open(runs[0]) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if len(rows) < 10 or "transistors_pa_rthz" not in rows[0]:
        sys.exit(f"records: {runs[0]} holds no spectrum")
    RECORDS.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(runs[0], RECORDS / "noise_spectrum.csv")
    say(f"copied {runs[0].relative_to(ROOT)} to build/model/noise_spectrum.csv")
    for row in rows[:: max(1, len(rows) // 12)]:
        say(f"{float(row['frequency_hz']):10.3g} Hz: transistors {float(row['transistors_pa_rthz']):7.3f} "
            f"pA/rtHz, model {float(row['model_pa_rthz']):7.3f} pA/rtHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="record", required=True)
    trim_parser = commands.add_parser("trim", help="trimmed-offset distribution over fixed-seed draws")
    trim_parser.add_argument("--draws", type=int, default=10000)
    trim_parser.add_argument("--cal", type=Path, default=SIGNOFF / "frontend",
                             help="a signoff run folder whose cal runs give the untrimmed spread")
    spectrum_parser = commands.add_parser("spectrum", help="input-noise density with the model's terms")
    spectrum_parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    if arguments.record == "trim":
        trim_record(arguments)
    else:
        spectrum_record(arguments)


if __name__ == "__main__":
    main()

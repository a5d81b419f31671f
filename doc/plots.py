#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run of the front end."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
TEMP_STYLES = {"0": ":", "27": "-", "85": "--"}
UNIT_INTERVAL = 0.8e-9


def say(text):
    print(f"plots: {text}", flush=True)


def rerun(folder, deck_name, vectors, data_name, extra=""):
    """Run a kept deck again with its vectors written to a file after its first analysis.

    The deck is the one that signoff ran, with the corner's header and the cells, so the
    waveform belongs to the figure that the run printed.
    """
    deck = folder / deck_name
    text = deck.read_text()
    lines = text.split("\n")
    analyses = [index for index, line in enumerate(lines) if line.split()[:1] in (["tran"], ["ac"])]
    if not analyses:
        raise SystemExit(f"plots: {deck} runs no tran or ac analysis in its control block")
    lines.insert(analyses[0] + 1, f"wrdata {data_name} {vectors}\n{extra}".rstrip("\n"))
    text = "\n".join(lines)
    plot_deck = folder / f"plot_{deck_name}"
    plot_deck.write_text(text)

    # copy the configuration's .spiceinit where the run folder has none
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        shutil.copyfile(folder.parents[2] / "spice" / ".spiceinit", spiceinit)
    say(f"simulating {plot_deck.relative_to(ROOT) if plot_deck.is_relative_to(ROOT) else plot_deck}")
    result = subprocess.run(["ngspice", "-b", plot_deck.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"plot_{deck_name}.log").write_text(output)
    data = folder / data_name
    if result.returncode != 0 or not data.exists():
        raise SystemExit(f"plots: {plot_deck} failed, see plot_{deck_name}.log")
    return np.loadtxt(data), output


def run_folders(run, bench):
    folders = sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise SystemExit(f"plots: no {bench} runs under {run / 'spec' / bench}")
    return folders


def transimpedance(run):
    """Plot the core's transimpedance and the output's response at every corner and temperature."""
    figure, (core, output) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for folder in run_folders(run, "ac"):
        match = re.fullmatch(r"(tt|slow|fast)_temp_(\d+)", folder.name)
        if not match:
            raise SystemExit(f"plots: unexpected ac run {folder.name}")
        corner, temp = match.groups()

        # columns: frequency, dB(zt), frequency, dB(zo)
        data, _ = rerun(folder, "run.sp", "db(zt) db(zo)", "zt.dat")
        frequency = data[:, 0]
        reference = np.interp(np.log10(10e6), np.log10(frequency), data[:, 3])
        style = dict(color=CORNER_COLOURS[corner], linewidth=1, label=f"{corner} {temp} C")
        core.semilogx(frequency, data[:, 1], TEMP_STYLES[temp], **style)
        output.semilogx(frequency, data[:, 3] - reference, TEMP_STYLES[temp], **style)

    core.axhline(60, color="black", linewidth=0.6)
    core.set_ylim(40, 70)
    core.set_ylabel("TIA_OUT - REP_OUT (dBohm)")
    core.legend(fontsize=7, ncol=3, loc="lower left")
    output.axhline(-3, color="black", linewidth=0.6)
    output.axvline(900e6, color="black", linewidth=0.6)
    output.set_ylim(-20, 3)
    output.set_ylabel("OUTP - OUTN against 10 MHz (dB)")
    output.set_xlabel("frequency (Hz)")
    output.set_xlim(1e6, 20e9)
    for axes in (core, output):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "transimpedance.png")


def calibration(run, sample):
    """Plot the filtered residual at each comparator decision of one calibration."""
    log = run / "spec" / "cal" / sample / "run.log"
    if not log.exists():
        raise SystemExit(f"plots: {log} is missing")
    decisions = [(int(number), float(value) / 1e3) for number, value in
                 re.findall(r"^decision (\d+): residual (\S+) uV", log.read_text(), re.M)]
    if not decisions:
        raise SystemExit(f"plots: {log} holds no decisions")
    numbers, residuals = zip(*decisions)
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(numbers, residuals, ".-", linewidth=0.8, markersize=3)
    axes.set_yscale("symlog", linthresh=1.0)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("comparator decision (clock cycle after reset release)")
    axes.set_ylabel("filtered residual (mV)")
    axes.set_title(f"cal, {sample.replace('_', ' ')}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "calibration.png")


def eye(run, corner):
    """Fold the output of the 1.25 Gb/s PRBS-7 pattern over two unit intervals."""
    folder = run / "spec" / "frontend" / corner
    data, output = rerun(folder, "frontend.sp", "v(outp)-v(outn)", "eye.dat",
                         'echo "plot_t_prbs = $&t_prbs"\necho "plot_t_prbs_end = $&t_prbs_end"\n')
    times, volts = data[:, 0], data[:, 1]
    schedule = {name: float(value) for name, value in
                re.findall(r"^plot_(t_prbs|t_prbs_end) = (\S+)", output, re.M)}
    if set(schedule) != {"t_prbs", "t_prbs_end"}:
        raise SystemExit(f"plots: the eye run printed no t_prbs or t_prbs_end")
    grid = np.arange(schedule["t_prbs"], schedule["t_prbs_end"], 5e-12)
    trace = np.interp(grid, times, volts) * 1e3
    trace -= trace.mean()
    phase = (grid - schedule["t_prbs"]) % (2 * UNIT_INTERVAL)
    starts = np.flatnonzero(np.diff(phase) < 0) + 1
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for piece in np.split(np.arange(grid.size), starts):
        axes.plot(phase[piece] * 1e9, trace[piece], color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("OUTP - OUTN about its mean (mV)")
    axes.set_title(f"1.25 Gb/s PRBS-7, 20 uA peak-to-peak, {corner}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, "eye.png")


def noise(spectrum):
    """Plot the input-noise density of the .noise run beside the model's terms."""
    if not spectrum.exists():
        raise SystemExit(f"plots: {spectrum} is missing; run make noise-spectrum")
    with open(spectrum) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or "frequency_hz" not in rows[0]:
        raise SystemExit(f"plots: {spectrum} has no frequency_hz column")
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for name in rows[0]:
        if name == "frequency_hz":
            continue
        values = np.array([float(row[name]) for row in rows])
        label = name.replace("_pa_rthz", "").replace("_", " ")
        if name.startswith("transistors"):
            axes.loglog(frequency, values, "k-", linewidth=2.0, label=f"{label} (.noise)")
        elif name.startswith("model"):
            axes.loglog(frequency, values, "--", color="tab:red", linewidth=1.6, label=f"{label} (sum)")
        else:
            axes.loglog(frequency, values, "-", linewidth=0.9, label=label)
    axes.set_xlim(1e6, 1e9)
    axes.set_ylim(0.1, 20)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (pA/sqrt(Hz))")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    save(figure, "noise_density.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    say(f"wrote doc/{name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "frontend",
                        help="folder of a signoff run of signoff/frontend.toml")
    parser.add_argument("--spectrum", type=Path, default=ROOT / "build" / "model" / "noise_spectrum.csv")
    parser.add_argument("--cal-sample", default="tt_sample_1")
    parser.add_argument("--eye-corner", default="tt")
    parser.add_argument("plots", nargs="*", default=["transimpedance", "calibration", "eye", "noise"])
    arguments = parser.parse_args()
    if not (arguments.run / "spec").is_dir():
        sys.exit(f"plots: {arguments.run} holds no signoff run")

    say(f"reading {arguments.run}")
    for plot in arguments.plots:
        if plot == "transimpedance":
            transimpedance(arguments.run)
        elif plot == "calibration":
            calibration(arguments.run, arguments.cal_sample)
        elif plot == "eye":
            eye(arguments.run, arguments.eye_corner)
        elif plot == "noise":
            noise(arguments.spectrum)
        else:
            sys.exit(f"plots: unknown plot {plot}")


if __name__ == "__main__":
    main()

# ngspice run helpers
"""Setup, failure test and figure reading shared by the bench command and the tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from npn_probes import read_subcircuits, resolve_nodesets

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# compiled logic, and what ngspice prints when Icarus loads none
LOGIC = "frontend_logic.vvp"
NO_LOGIC = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator (input|output) counts")


def write_spiceinit(folder):
    """Write a .spiceinit that loads the PDK's OSDI models on one thread, or fail."""
    osdi_folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi = sorted(osdi_folder.glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models under {osdi_folder}")
    Path(folder, ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))


def stage_logic(folder, root=ROOT):
    """Copy the compiled logic into the run folder, where tb/cosim.sp loads it by its bare name.

    ngspice lowercases the netlist, the strings of sim_args included, so an absolute path
    under a folder with capitals names no file. A bare lowercase name keeps its meaning.
    """
    source = Path(root) / "build" / "rtl" / LOGIC
    if not source.is_file():
        raise SystemExit(f"co-simulation: no compiled logic at {source}; run make build")
    shutil.copyfile(source, Path(folder) / LOGIC)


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
    """Return the deck with the corner's header, the cells and the given parameters.

    Inner net names of node sets are resolved against the cells that signoff gives,
    which are flat where a cell is drawn and extracted.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    title, body = inline(ROOT / deck).split("\n", 1)
    subcircuits = read_subcircuits([body, Path(netlist).read_text()])
    body = resolve_nodesets(body, body, subcircuits)
    lines = [title, header, f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join(lines + [body]), subcircuits


def run_ngspice(folder, deck_name, log_name=None):
    """Run ngspice in batch mode and return its exit code and output, written to log_name as it comes.

    A co-simulation that loads no logic is stopped at its first such line, because the
    transient would go on for minutes with the logic's outputs stuck.
    """
    process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = open(Path(folder) / log_name, "w") if log_name else None
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if log:
                log.write(line)
                log.flush()
            if NO_LOGIC.search(line):
                process.kill()
                process.wait()
                lines.append("Error: the co-simulation loaded no logic, so the run was stopped\n")
                return 1, "".join(lines)
        return process.wait(), "".join(lines)
    finally:
        if log:
            log.close()


def simulate(folder, name, text, label):
    """Run ngspice on one deck in the bench folder and return its output, or fail."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"{label}: simulating {deck.name}", file=sys.stderr, flush=True)
    returncode, output = run_ngspice(folder, deck.name, f"{name}.log")
    (folder / f"{name}.log").write_text(output)
    if failed(returncode, output):
        sys.stdout.write(output)
        raise SystemExit(f"{label}: {deck.name} failed, see {name}.log")
    return output

# ngspice run helpers
"""Setup, failure test and figure reading shared by the bench command and the tests."""

import os
import re
import shutil
import subprocess
import sys
import threading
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
    """Tell whether an ngspice run failed: a non-zero exit, any error line or an aborted analysis."""
    return (returncode != 0 or re.search(r"^\s*Error", output, re.M) is not None
            or re.search(r"Timestep too small|simulation\(s\) aborted", output) is not None)


def figures(output):
    """Return the figures that a run printed as name = number, the last value of each."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def inline(path):
    """Return a file's text with its project includes inlined and $PDK_ROOT resolved.

    A project include names its file relative to the project's root, and its text takes
    the include's place, because ngspice splits an include path at a space and the
    project may sit under a folder whose name holds one. Any other include is kept.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if (len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith(("/", "$"))
                and (ROOT / words[1]).is_file()):
            lines.append(inline(ROOT / words[1]))
            continue
        lines.append(line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
    return "\n".join(lines)


def netlist_include(netlist, folder):
    """Return the include of the cell netlist for a deck that runs in FOLDER, or fail.

    The path is taken relative to the folder, where signoff writes the netlist, so that
    no folder above it can put a space into the include.
    """
    relative = os.path.relpath(netlist, folder)
    if any(character.isspace() for character in relative):
        raise SystemExit(f"ngspice_run: the netlist {netlist} lies on a path with a space, relative to {folder}")
    return f".include {relative}"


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
    lines = [title, header, netlist_include(netlist, os.environ["SIGNOFF_DIR"])]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join(lines + [body]), subcircuits


def run_ngspice(folder, deck_name, log_name=None):
    """Run ngspice in batch mode and return its exit code and output, stdout then stderr.

    stdout goes to log_name as it comes, and stderr to a file beside it, kept apart so
    that a note on stderr never splits a printed line. A co-simulation that loads no
    logic is stopped at the first such line, because the transient would go on for
    minutes with the logic's outputs stuck.
    """
    folder = Path(folder)
    errors_path = folder / f"{Path(deck_name).stem}.stderr"
    stopped = threading.Event()

    def watch(process):
        with open(errors_path) as reader:
            text = ""
            while process.poll() is None:
                text += reader.read()
                if NO_LOGIC.search(text):
                    stopped.set()
                    process.kill()
                    return
                stopped.wait(0.5)

    lines = []
    with open(errors_path, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=errors)
        watcher = threading.Thread(target=watch, args=(process,), daemon=True)
        watcher.start()
        log = open(folder / log_name, "w") if log_name else None
        try:
            for line in process.stdout:
                lines.append(line)
                if log:
                    log.write(line)
                    log.flush()
                if NO_LOGIC.search(line):
                    stopped.set()
                    process.kill()
                    break
            returncode = process.wait()
        finally:
            if log:
                log.close()
        watcher.join()
    output = "".join(lines) + errors_path.read_text()
    if stopped.is_set() or NO_LOGIC.search(output):
        return 1, output + "Error: the co-simulation loaded no logic, so the run was stopped\n"
    return returncode, output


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

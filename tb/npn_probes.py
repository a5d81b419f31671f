#!/usr/bin/env python3
# npn13G2 probes and inner net names of a deck
"""Write the ngspice lines that give vce_max_v and vbc_max_v over every npn13G2 of a deck,
and resolve the deck's inner net names against the netlist that is simulated.

The deck's subcircuit instances are followed through the cell netlists down to each
npn13G2, whether a cell is hierarchical (schematic) or flat (extracted, where the
inner net x1/n is named x1_n). With --nodes, the output instead sets the control
variable npn_nodes to the vectors that the deck must save before its transient.
"""

import argparse
import re
import sys
from pathlib import Path

DEVICE = "npn13g2"
GROUND = ("0", "gnd!")


class Subcircuit:
    """Ports, X instance lines and every word of the element lines of one subcircuit."""

    def __init__(self, ports):
        self.ports = ports
        self.instances = []
        self.words = set()


def logical_lines(text):
    """Yield the lines of SPICE text with continuations joined and comments dropped."""
    current = None
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is not None:
                current += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield current
        current = stripped
    if current is not None:
        yield current


class Cell:
    """Ports and element lines of one subcircuit."""

    def __init__(self, ports):
        self.ports = ports
        self.lines = []


def read_cells(texts):
    """Return {name: Cell} of every subcircuit in the SPICE texts."""
    cells = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = Cell([word.lower() for word in words[2:] if "=" not in word])
                cells[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                current.lines.append(line)
    return cells


def read_subcircuits(texts):
    """Return {name: Subcircuit} of every subcircuit in the SPICE texts."""
    subcircuits = {}
    for name, cell in read_cells(texts).items():
        subcircuit = Subcircuit(cell.ports)
        subcircuit.words.update(cell.ports)
        for line in cell.lines:
            words = line.split()
            subcircuit.words.update(word.lower() for word in words[1:] if "=" not in word)
            if words[0].lower().startswith("x"):
                subcircuit.instances.append(line)
        subcircuits[name] = subcircuit
    return subcircuits


def instance_parts(line):
    """Split an X line into its name, nets and subcircuit name."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def top_lines(deck_text):
    """Return the element lines at the top level of a deck, outside every subcircuit."""
    lines = []
    depth = 0
    for line in logical_lines(deck_text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and not keyword.startswith("."):
            lines.append(line)
    return lines


def top_instances(deck_text):
    """Return the X lines at the top level of a deck, outside every subcircuit."""
    return [line for line in top_lines(deck_text) if line.split()[0].lower().startswith("x")]


def walk(subcircuits, cell, nets, path, found):
    """Collect (path, collector, base, emitter) of every npn13G2 below one instance."""
    ports = subcircuits[cell].ports
    if len(ports) != len(nets):
        raise SystemExit(f"{path or cell}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))

    def resolve(net):
        if net in GROUND:
            return "0"
        return mapping.get(net, f"{path}.{net}")

    for line in subcircuits[cell].instances:
        name, inner, child = instance_parts(line)
        child_path = f"{path}.{name}"
        resolved = [resolve(net) for net in inner]
        if child == DEVICE:
            found.append((child_path, resolved[0], resolved[1], resolved[2]))
        elif child in subcircuits:
            walk(subcircuits, child, resolved, child_path, found)


def npn_devices(deck_text, subcircuits):
    """Return (path, collector, base, emitter) of every npn13G2 of a deck, or fail."""
    found = []
    for line in top_instances(deck_text):
        name, nets, cell = instance_parts(line)
        if cell == DEVICE:
            found.append((name, *nets[:3]))
        elif cell in subcircuits:
            walk(subcircuits, cell, nets, name, found)
    if not found:
        raise SystemExit(f"no {DEVICE} found in the deck")
    return found


def resolve_net(name, deck_text, subcircuits):
    """Return the name that ngspice gives the net NAME in this netlist.

    NAME may be written hierarchically (xcore.xsignal.x) or flat below a drawn cell
    (xcore.xsignal_x), and is returned as the netlist holds it: through each
    subcircuit instance that the netlist has, and joined with '_' inside a flat cell.
    A name that names no net fails.
    """
    parts = name.lower().split(".")
    if len(parts) == 1:
        return parts[0]
    instances = {instance_parts(line)[0]: instance_parts(line)[2] for line in top_instances(deck_text)}
    cell = instances.get(parts[0])
    if cell not in subcircuits:
        raise SystemExit(f"net {name}: no instance {parts[0]} of a known cell at the top of the deck")
    inner = _resolve_below(cell, ".".join(parts[1:]), subcircuits)
    if inner is None:
        raise SystemExit(f"net {name}: cell {cell} has no such net")
    return f"{parts[0]}.{inner}"


def _resolve_below(cell, rest, subcircuits):
    """Return REST resolved inside CELL, or None where no net matches."""
    flat = rest.replace(".", "_")
    if flat in subcircuits[cell].words and "." not in rest:
        return rest
    for line in subcircuits[cell].instances:
        instance, _, child = instance_parts(line)
        if child not in subcircuits:
            continue
        for separator in (".", "_"):
            if rest.startswith(instance + separator):
                inner = _resolve_below(child, rest[len(instance) + 1:], subcircuits)
                if inner is not None:
                    return f"{instance}.{inner}"
    if flat in subcircuits[cell].words:
        return flat
    return None


def resolve_nodesets(text, deck_text, subcircuits):
    """Return TEXT with every v(name) of its .nodeset and .ic lines resolved."""
    lines = []
    in_set = False
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith((".nodeset", ".ic")):
            in_set = True
        elif not stripped.startswith("+"):
            in_set = False
        if in_set:
            line = re.sub(
                r"v\(([^)]+)\)",
                lambda match: f"v({resolve_net(match.group(1), deck_text, subcircuits)})",
                line,
                flags=re.I,
            )
        lines.append(line)
    return "\n".join(lines)


def probe_lines(devices, title):
    """Return the control block that prints each device's worst Vce and Vbc and the maxima."""
    def volt(net):
        return "0" if net == "0" else f"v({net})"

    out = [f"* npn13G2 probes of {title}", ".control", "let vce_max_v = -100", "let vbc_max_v = -100"]
    for path, collector, base, emitter in devices:
        out += [
            f"* {path}",
            f"let vce_now = vecmax({volt(collector)} - {volt(emitter)})",
            f"let vbc_now = vecmax({volt(base)} - {volt(collector)})",
            f"echo \"npn {path}: vce $&vce_now V, vbc $&vbc_now V\"",
            "if vce_now gt vce_max_v",
            "  let vce_max_v = vce_now",
            "end",
            "if vbc_now gt vbc_max_v",
            "  let vbc_max_v = vbc_now",
            "end",
        ]
    out += [
        f"echo \"npn_count = {len(devices)}\"",
        "echo \"vce_max_v = $&vce_max_v\"",
        "echo \"vbc_max_v = $&vbc_max_v\"",
        ".endc",
    ]
    return "\n".join(out) + "\n"


def node_lines(devices, title):
    """Return the control block that sets npn_nodes to the vectors the probes read."""
    nets = sorted({net for _, c, b, e in devices for net in (c, b, e) if net != "0"})
    vectors = " ".join(f"v({net})" for net in nets)
    return "\n".join([f"* npn13G2 nodes of {title}", ".control", f"set npn_nodes = ( {vectors} )", ".endc"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck whose X instances are followed")
    parser.add_argument("--spice", default="spice", help="folder of the subcircuit files")
    parser.add_argument("--netlist", action="append", default=[], help="a cell netlist, in place of --spice")
    parser.add_argument("--nodes", action="store_true", help="write the list of vectors to save")
    parser.add_argument("--resolve", action="append", default=[], help="print the netlist name of a net")
    arguments = parser.parse_args()

    deck_text = Path(arguments.deck).read_text()
    files = [Path(path) for path in arguments.netlist] or sorted(Path(arguments.spice).glob("*.spice"))
    subcircuits = read_subcircuits([deck_text] + [path.read_text() for path in files])
    for name in arguments.resolve:
        print(f"{name} {resolve_net(name, deck_text, subcircuits)}")
    if arguments.resolve:
        return
    devices = npn_devices(deck_text, subcircuits)
    writer = node_lines if arguments.nodes else probe_lines
    sys.stdout.write(writer(devices, arguments.deck))
    print(f"npn_probes: {len(devices)} npn13G2 below {arguments.deck}", file=sys.stderr)


if __name__ == "__main__":
    main()

# Leaf elements of a deck and its cells
"""Flatten a deck through the cells that it instantiates into leaf elements with resolved nets.

A leaf is a primitive element (C, R, I, V ...) or an instance of a subcircuit that none of the
given texts defines, such as a kit device (npn13G2, rsil, cap_cmim). Nets are named as ngspice
names them: a port takes the net of its parent, an inner net is prefixed with its instance path,
and a flat extracted cell keeps its own flat names (x1/n appears there as x1_n).
"""

import re
from dataclasses import dataclass, field

from npn_probes import GROUND, instance_parts, top_lines

RESISTORS = ("rsil", "rppd", "rhigh")
CAPACITORS = ("cap_cmim",)


@dataclass
class Leaf:
    path: str
    kind: str
    nets: list
    params: list = field(default_factory=list)


def _expand(lines, cells, prefix, resolve, found):
    for line in lines:
        words = line.split()
        name = words[0].lower()
        path = f"{prefix}.{name}" if prefix else name
        if name.startswith("x"):
            _, nets, cell = instance_parts(line)
            nets = [resolve(net) for net in nets]
            if cell not in cells:
                params = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" in word]
                found.append(Leaf(path, cell, nets, params))
                continue
            ports = cells[cell].ports
            if len(ports) != len(nets):
                raise SystemExit(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
            mapping = dict(zip(ports, nets))

            def inner(net, mapping=mapping, path=path):
                if net in GROUND:
                    return "0"
                return mapping.get(net, f"{path}.{net}")

            _expand(cells[cell].lines, cells, path, inner, found)
        elif name[0] in "crlvi":
            found.append(Leaf(path, name[0], [resolve(word.lower()) for word in words[1:3]]))


def flatten(deck_text, cells):
    """Return every leaf of the deck's top level and of the cells below it.

    The deck's first line is its title.
    """
    found = []

    def top(net):
        return "0" if net in GROUND else net

    _expand(top_lines(deck_text.split("\n", 1)[-1]), cells, "", top, found)
    return found


def at_net(leaves, net, kinds):
    """Return the leaves of the given kinds that have a terminal (of the first two) on NET."""
    return [leaf for leaf in leaves if leaf.kind in kinds and net in leaf.nets[:2]]


def resistor_chain(leaves, start, end):
    """Return the resistor leaves in series from net START to net END, or fail.

    The chain may pass only through nets that join exactly two resistor terminals and no
    other DC path, as the unit segments of a drawn resistor do.
    """
    resistors = [leaf for leaf in leaves if leaf.kind in RESISTORS or leaf.kind == "r"]
    conducting = [leaf for leaf in leaves if leaf.kind not in CAPACITORS and leaf.kind != "c"]
    for first in at_net(resistors, start, {leaf.kind for leaf in resistors}):
        chain = [first]
        net = first.nets[1] if first.nets[0] == start else first.nets[0]
        while net != end:
            touching = [leaf for leaf in conducting if net in leaf.nets]
            if len(touching) != 2 or any(leaf not in resistors for leaf in touching):
                break
            following = next(leaf for leaf in touching if leaf is not chain[-1])
            chain.append(following)
            net = following.nets[1] if following.nets[0] == net else following.nets[0]
        if net == end:
            return chain
    raise SystemExit(f"no chain of resistors from {start} to {end}")

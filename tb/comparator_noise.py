#!/usr/bin/env python3
# Comparator noise estimate
"""Estimate the comparator's input-referred noise from two simulations of its block.

ngspice has no noise in a transient, so the noise of the clocked StrongARM is an estimate.
During integration the input pair's drain current noise charges the pair drains until the
latch takes over, so the noise seen at the decision is the pair's input-referred density
weighted by the integration window (a boxcar of length T_int, whose noise bandwidth is
1/(2 T_int)). A transient of the comparator block gives T_int and the pair's bias over the
window (tb/blocks/comparator_noise.sp), and a .noise of the pair's two devices, taken from
the netlist that is simulated and held at that bias, gives the density. The latch, reset and
neutralizer devices are left out: they act after the decision has grown far above the noise.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from ngspice_run import compose, figures, simulate, write_spiceinit
from netlist import flatten
from npn_probes import read_cells, read_subcircuits, resolve_net

NOISE_LOW = 1e5
NOISE_HIGH = 1e10
GAIN_FREQUENCY = 1e6
WINDOW_NODES = ("clock_high", "tail", "drain_a", "drain_b", "latch_a", "latch_b")


def window_text(names):
    """The transient and the measures of the third decision's integration window."""
    node = {key: f"v({name})" for key, name in names.items()}
    return f"""* integration window of the comparator, written by tb/comparator_noise.py
.control
set num_threads=1
save v(vcc) v(filter_p) v(filter_n) {' '.join(node[key] for key in WINDOW_NODES)}
tran 0.02n 130n 0 0.02n

* the tail switch turns on at the clock driver's half swing, and the integration ends
* when the latch nmos conduct and the latch common mode has fallen to 90% of VCC
meas tran supply avg v(vcc) from=100n to=110n > /dev/null
let half = supply / 2
let late = 0.9 * supply
meas tran t_start when {node['clock_high']}=$&half rise=3 > /dev/null
let latch_mean = ({node['latch_a']} + {node['latch_b']}) / 2
meas tran t_end when latch_mean=$&late fall=1 from=$&t_start > /dev/null

* pair bias over the window
let drain_mean = ({node['drain_a']} + {node['drain_b']}) / 2
let input_mean = (v(filter_p) + v(filter_n)) / 2
meas tran tail_v avg {node['tail']} from=$&t_start to=$&t_end > /dev/null
meas tran drain_v avg drain_mean from=$&t_start to=$&t_end > /dev/null
meas tran common_v avg input_mean from=$&t_start to=$&t_end > /dev/null
let t_int_ns = (t_end - t_start) * 1e9
echo "t_int_ns = $&t_int_ns"
echo "tail_v = $&tail_v"
echo "drain_v = $&drain_v"
echo "common_v = $&common_v"
.endc
"""


def input_pair(deck_text, netlist_text, instance="xcmp"):
    """Return the two input devices of the comparator instance, with the nets of its inputs."""
    leaves = flatten(deck_text, read_cells([deck_text, netlist_text]))
    inside = [leaf for leaf in leaves if leaf.path.startswith(instance + ".") and leaf.kind.startswith("sg13_")]
    inputs = ("filter_p", "filter_n")
    pair = []
    for net in inputs:
        found = [leaf for leaf in inside if leaf.nets[1] == net and leaf.nets[0] != leaf.nets[2]]
        if len(found) != 1:
            raise SystemExit(f"comparator_noise: {len(found)} input devices on {net}, expected one")
        pair.append(found[0])
    if pair[0].nets[2] != pair[1].nets[2]:
        raise SystemExit("comparator_noise: the input devices share no source")
    for leaf in pair:
        if any("{" in word or "'" in word for word in leaf.params):
            raise SystemExit(f"comparator_noise: {leaf.path} has parameters given by expressions")
    return pair


def pair_deck(header, pair, bias):
    """The .noise deck of the two input devices at the window's bias."""
    lines = ["Comparator input pair at its integration bias", header,
             f"Vtail tail 0 {bias['tail_v']:.6g}",
             f"Vdrain drain_source 0 {bias['drain_v']:.6g}",
             "* noiseless senses of the drain currents",
             "Rsense_p drain_source drain_p 1 noisy=0",
             "Rsense_n drain_source drain_n 1 noisy=0",
             f"Vcommon common 0 {bias['common_v']:.6g}",
             "Vinput input 0 dc 0 ac 1",
             "Egate_p gate_p common input 0 0.5",
             "Egate_n gate_n common input 0 -0.5"]
    for leaf, side in zip(pair, ("p", "n")):
        bulk = "0" if leaf.nets[3] == "0" else "tail"
        lines.append(f"Xpair_{side} drain_{side} gate_{side} tail {bulk} {leaf.kind} {' '.join(leaf.params)}")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"noise v(drain_p, drain_n) Vinput dec 100 {NOISE_LOW:g} {NOISE_HIGH:g}",
              "setplot noise1", "wrdata pair_noise.txt onoise_spectrum inoise_spectrum",
              "echo \"pair noise written\"", ".endc", ".end", ""]
    return "\n".join(lines)


def window_sigma(frequency, output_density, input_density, t_int):
    """Input-referred rms noise of the integration window, in V.

    The drain current noise density is referred to the input by the pair's
    transconductance at GAIN_FREQUENCY, and weighted by the boxcar's |sinc|^2.
    """
    index = int(np.argmin(np.abs(np.log(frequency / GAIN_FREQUENCY))))
    gain = output_density[index] / input_density[index]
    density = (output_density / gain) ** 2
    weight = np.sinc(frequency * t_int) ** 2
    weighted = density * weight
    return math.sqrt(float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(frequency))))


def read_pair_noise(path):
    if not path.exists():
        raise SystemExit(f"comparator_noise: {path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"comparator_noise: {path.name} is garbled ({error})")
    if data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise SystemExit(f"comparator_noise: {path.name} holds no usable noise spectrum")
    return data[:, 0], data[:, 1], data[:, 2]


def estimate(folder):
    """Run both decks at the corner of $SIGNOFF_HEADER and return the estimate and its parts."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # integration window from a transient of the block
    deck, subcircuits = compose("tb/blocks/comparator_noise.sp", {})
    names = {key: resolve_net(f"xcmp.{key}", deck, subcircuits) for key in WINDOW_NODES}
    (folder / "comparator_window.inc").write_text(window_text(names))
    output = simulate(folder, "comparator_window", deck, "comparator_noise")
    bias = figures(output)
    missing = [name for name in ("t_int_ns", "tail_v", "drain_v", "common_v") if name not in bias]
    if missing or "failed" in output or not 0 < bias.get("t_int_ns", 0) < 50:
        raise SystemExit(f"comparator_noise: the window transient gave no usable {', '.join(missing) or 't_int_ns'}")

    # pair density at that bias
    pair = input_pair(deck, netlist_text)
    simulate(folder, "comparator_pair", pair_deck(header, pair, bias), "comparator_noise")
    frequency, output_density, input_density = read_pair_noise(folder / "pair_noise.txt")
    t_int = bias["t_int_ns"] * 1e-9
    sigma = window_sigma(frequency, output_density, input_density, t_int)
    return {"sigma_v": sigma, "t_int_s": t_int, **bias}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(folder)
    result = estimate(folder)
    print(f"comparator_t_int_ns = {result['t_int_s'] * 1e9:.4g}")
    print(f"comparator_noise_uv = {result['sigma_v'] * 1e6:.4g}")


if __name__ == "__main__":
    sys.exit(main())

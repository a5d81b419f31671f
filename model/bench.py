#!/usr/bin/env python3
# Noise model against the transistors
"""Command bench: the input-noise model of the front end from its own operating point,
against the .noise figure of the same circuit at the same corner.

signoff runs this once for each corner with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

from ngspice_run import compose, figures, simulate, write_spiceinit  # noqa: E402
from npn_probes import read_cells, read_subcircuits, resolve_net  # noqa: E402

from model import noise  # noqa: E402
from netlist import CAPACITORS, RESISTORS, at_net, flatten, resistor_chain  # noqa: E402

# the transistors' input-noise density, for the spectrum record
DENSITY_CONTROL = """.control
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
"""
PRINTED = re.compile(r"^\s*(\S+) = (\S+)\s*$")
SIDES = {"signal": ("in", "xfe.xcore.xsignal.f"), "replica": ("xfe.rep_in", "xfe.xcore.xreplica.f")}


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# vectors of the operating point

def device_name(path):
    """ngspice's name of a primitive element at PATH."""
    if "." not in path:
        return path
    return f"{path.rsplit('.', 1)[1][0]}.{path}"


def value_of(leaf):
    """The operating-point expression that gives a passive leaf's value."""
    if leaf.kind in RESISTORS:
        return f"@n.{leaf.path}.nr1[r_dc]"
    if leaf.kind in CAPACITORS:
        return f"@c.{leaf.path}.c1[capacitance]"
    if leaf.kind == "r":
        return f"@{device_name(leaf.path)}[resistance]"
    if leaf.kind == "c":
        return f"@{device_name(leaf.path)}[capacitance]"
    raise SystemExit(f"model: no value for {leaf.kind} {leaf.path}")


DEVICE = ("ic", "ib", "gm", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep")
CARD = ("cbeo", "cbco", "rbx", "xrb", "re", "xre", "tnom")


def npn_expressions(path):
    device = f"@q.{path}.qnpn13g2"
    card = f"@{path}:npn13g2_nx_vbic"
    return ([f"{device}[{name}]" for name in DEVICE] + [f"{card}[{name}]" for name in CARD]
            + [f"v({path}.t)"])


class Circuit:
    """The leaves of the composed deck and the parts of the front end that the model reads."""

    def __init__(self, deck_text, netlist_text):
        cells = read_cells([deck_text, netlist_text])
        self.subcircuits = read_subcircuits([deck_text, netlist_text])
        self.deck_text = deck_text
        self.leaves = flatten(deck_text, cells)
        self.npn = [leaf for leaf in self.leaves if leaf.kind == "npn13g2"]
        self.expressions = []

    def net(self, name):
        return resolve_net(name, self.deck_text, self.subcircuits)

    def one(self, found, what):
        if len(found) != 1:
            raise SystemExit(f"model: {len(found)} devices found for {what}, expected one")
        return found[0]

    def passive(self, leaves):
        for leaf in leaves:
            self.expressions.append(value_of(leaf))
        return leaves

    def device(self, leaf):
        self.expressions += npn_expressions(leaf.path)
        return leaf

    def tia(self, input_name, tap_name):
        """Find Q1 to Q3 and the resistor chains of the TIA whose input is INPUT_NAME."""
        net_in = self.net(input_name)
        tap = self.net(tap_name)
        halves = [leaf for leaf in self.npn if leaf.nets[1] == net_in and leaf.nets[2] == "0"]
        if not halves:
            raise SystemExit(f"model: no Q1 on {net_in}")
        collector = halves[0].nets[0]
        if any(leaf.nets[0] != collector for leaf in halves):
            raise SystemExit(f"model: the Q1 halves on {net_in} do not share a collector")
        cascode = self.one([leaf for leaf in self.npn if leaf.nets[2] == collector], f"Q2 of {net_in}")
        follower = self.one([leaf for leaf in self.npn if leaf.nets[1] == cascode.nets[0]], f"Q3 of {net_in}")
        output = follower.nets[2]
        part = {
            "input": net_in,
            "output": output,
            "halves": [self.device(leaf) for leaf in halves],
            "rf": self.passive(resistor_chain(self.leaves, tap, net_in)),
            "rls": self.passive(resistor_chain(self.leaves, output, tap)),
            "rsink": self.passive(resistor_chain(self.leaves, tap, "0")),
            "rc": self.passive(resistor_chain(self.leaves, "vcc", cascode.nets[0])),
            "wiring": self.passive([leaf for leaf in at_net(self.leaves, net_in, {"c", *CAPACITORS})
                                    if leaf.nets[0] != leaf.nets[1]]),
        }
        return part

    def postamp(self, inputs):
        """Find each side of the post-amplifier driven from the TIA outputs."""
        tail = self.net("xfe.xpost.xstage.tail")
        top = self.net("xfe.xpost.xstage.top")
        sides = []
        for net in inputs:
            device = self.one([leaf for leaf in self.npn if leaf.nets[1] == net], f"post-amplifier input on {net}")
            cascode = self.one([leaf for leaf in self.npn if leaf.nets[2] == device.nets[0]],
                               f"post-amplifier cascode on {device.nets[0]}")
            sides.append({
                "device": self.device(device),
                "degeneration": self.passive(resistor_chain(self.leaves, device.nets[2], tail)),
                "load": self.passive(resistor_chain(self.leaves, cascode.nets[0], top)),
            })
        return sides

    def photodiode(self, net_in):
        series = self.passive(resistor_chain(self.leaves, "pd_inner", net_in))
        junction = self.passive([leaf for leaf in at_net(self.leaves, "pd_inner", {"c"})])
        if not junction:
            raise SystemExit("model: no photodiode junction capacitance on pd_inner")
        return {"series": series, "junction": junction}

    def probe_text(self):
        lines = ["* operating-point values for the noise model", ".control"]
        lines += [f"print {expression}" for expression in dict.fromkeys(self.expressions)]
        return "\n".join(lines + [".endc", ""])


def read_printed(output):
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


class Values:
    """Operating-point values by expression, failing on any that ngspice did not print."""

    def __init__(self, printed, temp_c):
        self.printed = printed
        self.temp_c = temp_c

    def __call__(self, expression):
        key = expression.lower()
        if key not in self.printed or not math.isfinite(self.printed[key]):
            raise SystemExit(f"model: the operating point gave no value for {expression}")
        return self.printed[key]

    def total(self, leaves):
        return sum(self(value_of(leaf)) for leaf in leaves)

    def npn(self, leaf):
        """One device: its currents, gm, capacitances and rb and re at its own temperature."""
        get = {name: self(expression) for name, expression in zip(DEVICE + CARD + ("rise",), npn_expressions(leaf.path))}
        device_k = noise.kelvin(self.temp_c) + get["rise"]
        return {
            "ic": get["ic"], "ib": get["ib"], "gm": get["gm"],
            "c_pi": get["cbe"] + get["cbex"],
            "c_mu": get["cbc"] + get["cbcx"] + get["cbep"],
            "c_overlap": get["cbeo"] + get["cbco"],
            "rb": noise.base_resistance(get["rbx"], get["xrb"], get["gx"], get["tnom"], device_k),
            "re": noise.emitter_resistance(get["re"], get["xre"], get["tnom"], device_k),
        }


def parallel(values):
    return 1 / sum(1 / value for value in values)


def q1_pair(devices):
    """Sum the Q1 halves, with rb and re of the halves in parallel."""
    pair = {name: sum(device[name] for device in devices) for name in ("ic", "ib", "gm", "c_pi", "c_mu", "c_overlap")}
    pair["rb"] = parallel(device["rb"] for device in devices)
    pair["re"] = parallel(device["re"] for device in devices)
    return pair


def read_transimpedance(path, frequency_count):
    if not path.exists():
        raise SystemExit(f"model: {path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"model: {path.name} is garbled ({error})")
    if data.shape != (frequency_count, 2) or not np.all(np.isfinite(data)):
        raise SystemExit(f"model: {path.name} holds {data.shape} values, expected {frequency_count} rows of two")
    return data[:, 0], data[:, 1]


def write_spectrum(folder, frequency, densities):
    """Write the model's densities by group beside the transistors' density from .noise."""
    path = folder / "noise_density.txt"
    if not path.exists():
        raise SystemExit("model: the .noise run wrote no noise_density.txt")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"model: noise_density.txt is garbled ({error})")
    simulated_frequency, simulated = data[:, 0], data[:, 1]
    groups = {
        "rf": ("_rf",), "base": ("_base",), "rb": ("_rb",), "collector": ("_collector",),
        "rc_rls_rsink_emitter": ("_rc", "_rls_rsink", "_emitter"),
        "photodiode_rs": ("photodiode_rs",), "postamp": ("postamp",),
    }
    columns = {"transistors_pa_rthz": simulated * 1e12}
    total = np.zeros_like(frequency)
    for group, endings in groups.items():
        density = sum(value for name, value in densities.items() if name.endswith(endings))
        total = total + density
        columns[f"{group}_pa_rthz"] = np.sqrt(np.interp(simulated_frequency, frequency, density)) * 1e12
    columns["model_pa_rthz"] = np.sqrt(np.interp(simulated_frequency, frequency, total)) * 1e12
    with open(folder / "noise_spectrum.csv", "w") as handle:
        handle.write("# input-noise density of both TIAs, written by model/bench.py at "
                     f"{os.environ.get('SIGNOFF_CORNER', 'its corner')}\n")
        handle.write(",".join(["frequency_hz", *columns]) + "\n")
        for index, value in enumerate(simulated_frequency):
            handle.write(",".join([f"{value:.6g}", *(f"{column[index]:.6g}" for column in columns.values())]) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    write_spiceinit(folder)
    frequency = noise.band()

    # find the parts in the composed deck
    deck, _ = compose("tb/model_op.sp", {})
    circuit = Circuit(deck, netlist_text)
    tias = {side: circuit.tia(*names) for side, names in SIDES.items()}
    post = circuit.postamp([tias["signal"]["output"], tias["replica"]["output"]])
    diode = circuit.photodiode(tias["signal"]["input"])
    (folder / "model_probes.inc").write_text(circuit.probe_text())
    say(f"{len(circuit.leaves)} leaves, {len(set(circuit.expressions))} operating-point values")

    # operating point and transimpedance
    values = Values(read_printed(simulate(folder, "model_op", deck, "model")), temp_c)
    simulated_frequency, transimpedance = read_transimpedance(folder / "transimpedance.txt", len(frequency))
    if not np.allclose(simulated_frequency, frequency, rtol=1e-6):
        raise SystemExit("model: the .ac grid is not the model's band")

    # transistors' integrated input noise
    noise_deck = compose("tb/noise.sp", {})[0]
    if noise_deck.rstrip().lower().endswith(".end"):
        noise_deck = noise_deck.rstrip()[:-4] + DENSITY_CONTROL + ".end\n"
    simulated = figures(simulate(folder, "noise", noise_deck, "model"))
    if "inoise_na" not in simulated:
        raise SystemExit("model: tb/noise.sp printed no inoise_na")

    # model terms of each TIA
    terms = {}
    densities = {}
    for side, part in tias.items():
        q1 = q1_pair([values.npn(leaf) for leaf in part["halves"]])
        resistance = {name: values.total(part[name]) for name in ("rf", "rls", "rsink", "rc")}
        c_d = values.total(part["wiring"]) + q1["c_overlap"]
        if side == "signal":
            c_d += values.total(diode["junction"])
        say(f"{side}: Ic {q1['ic'] * 1e3:.3f} mA, gm {q1['gm'] * 1e3:.1f} mS, beta {q1['ic'] / q1['ib']:.0f}, "
            f"C_pi {q1['c_pi'] * 1e15:.1f} fF, C_mu {q1['c_mu'] * 1e15:.1f} fF, C_d {c_d * 1e15:.1f} fF, "
            f"rb {q1['rb']:.2f} Ohm, re {q1['re']:.2f} Ohm, Rf {resistance['rf']:.1f} Ohm, "
            f"Rls {resistance['rls']:.1f} Ohm, Rsink {resistance['rsink']:.1f} Ohm, Rc {resistance['rc']:.1f} Ohm")
        print(f"{side}_rf_ohm = {resistance['rf']:.6g}")
        print(f"{side}_gm_ms = {q1['gm'] * 1e3:.6g}")
        print(f"{side}_beta = {q1['ic'] / q1['ib']:.6g}")
        print(f"{side}_rb_ohm = {q1['rb']:.6g}")
        print(f"{side}_c_t_ff = {(c_d + q1['c_pi'] + q1['c_mu']) * 1e15:.6g}")
        for name, density in noise.tia_terms(frequency, q1, resistance["rf"], resistance["rls"],
                                             resistance["rsink"], resistance["rc"], c_d, temp_c).items():
            terms[f"{side}_{name}"] = noise.integrate(density, frequency)
            densities[f"{side}_{name}"] = density

    # sources outside the TIAs
    rs = values.total(diode["series"])
    c_j = values.total(diode["junction"])
    densities["photodiode_rs"] = noise.photodiode_series_thermal(frequency, rs, c_j, temp_c)
    terms["photodiode_rs"] = noise.integrate(densities["photodiode_rs"], frequency)
    voltages = []
    for side in post:
        device = values.npn(side["device"])
        voltages.append(noise.postamp_side_voltage(device["rb"], device["re"], values.total(side["degeneration"]),
                                                   values.total(side["load"]), device["ic"], device["gm"], temp_c))
    densities["postamp"] = noise.postamp(frequency, voltages, transimpedance)
    terms["postamp"] = noise.integrate(densities["postamp"], frequency)
    write_spectrum(folder, frequency, densities)

    # totals and agreement
    for name, power in terms.items():
        print(f"{name}_na = {math.sqrt(power) * 1e9:.5g}")
    model_na = math.sqrt(sum(terms.values())) * 1e9
    simulated_na = simulated["inoise_na"]
    print(f"four_terms_na = {math.sqrt(sum(terms[f'{side}_{name}'] for side in SIDES for name in noise.FOUR_TERMS)) * 1e9:.5g}")
    print(f"model_na = {model_na:.5g}")
    print(f"simulated_na = {simulated_na:.5g}")
    print(f"noise_error_db = {abs(20 * math.log10(model_na / simulated_na)):.4f}")


if __name__ == "__main__":
    main()

# Noise model and comparator estimate on known answers
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, KIT_CORNER, ROOT, run_deck

sys.path.insert(0, str(ROOT))

import comparator_noise  # noqa: E402
from model import bench, noise  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FOUR_KT = 4 * BOLTZMANN * 300.15
FLAT = 1e9 - 1e6
SQUARE = (2 * math.pi) ** 2 * (1e27 - 1e18) / 3

# one TIA near its typical bias
Q1 = {"ic": 4.25e-3, "ib": 4.25e-3 / 785, "gm": 0.148, "c_pi": 83e-15, "c_mu": 25.6e-15,
      "rb": 5.1, "re": 1.42}
RF, RLS, RSINK, RC, C_D = 1300.0, 175.0, 700.0, 160.0, 1.04e-12
TAP = RLS * RSINK / (RLS + RSINK)
C_T = C_D + Q1["c_pi"] + Q1["c_mu"]

# each term integrated by hand from 1 MHz to 1 GHz
EXPECTED = {
    "rf": FOUR_KT / RF * (RF / (RF + TAP)) ** 2 * FLAT,
    "base": 2 * CHARGE * Q1["ib"] * FLAT,
    "rb": FOUR_KT * Q1["rb"] * C_D ** 2 * SQUARE,
    "collector": 2 * CHARGE * Q1["ic"] * (C_T / Q1["gm"]) ** 2 * SQUARE,
    "rc": FOUR_KT / RC * (C_T / Q1["gm"]) ** 2 * SQUARE,
    "rls_rsink": FOUR_KT * TAP / (RF + TAP) ** 2 * FLAT,
    "emitter": FOUR_KT * Q1["re"] * (C_D + Q1["c_mu"]) ** 2 * SQUARE,
}
FUNCTIONS = {
    "rf": "rf_thermal", "base": "base_shot", "rb": "rb_thermal", "collector": "collector_shot",
    "rc": "collector_load_thermal", "rls_rsink": "level_shift_thermal", "emitter": "emitter_thermal",
}


def integrated_terms():
    frequency = noise.band()
    densities = noise.tia_terms(frequency, Q1, RF, RLS, RSINK, RC, C_D, 27.0)
    return {name: noise.integrate(density, frequency) for name, density in densities.items()}


def mismatched(terms, tolerance=1e-3):
    return sorted(name for name, value in terms.items() if abs(value / EXPECTED[name] - 1) > tolerance)


# terms of the spectrum

def test_rf_term_alone_is_4kt_over_rf():
    frequency = noise.band()
    power = noise.integrate(noise.rf_thermal(frequency, 1.3e3, 27.0), frequency)
    assert math.sqrt(power) * 1e9 == pytest.approx(112.86, abs=0.01)
    assert power == pytest.approx(FOUR_KT / 1.3e3 * FLAT, rel=1e-6)


def test_every_term_against_its_integral():
    terms = integrated_terms()
    assert mismatched(terms) == []
    assert set(terms) == set(EXPECTED)


@pytest.mark.parametrize("term", sorted(FUNCTIONS))
def test_factor_of_two_in_a_term_is_seen(monkeypatch, term):
    original = getattr(noise, FUNCTIONS[term])
    monkeypatch.setattr(noise, FUNCTIONS[term], lambda *args: 2 * original(*args))
    assert mismatched(integrated_terms()) == [term]


def test_photodiode_series_resistance():
    frequency = noise.band()
    power = noise.integrate(noise.photodiode_series_thermal(frequency, 20.0, 1e-12, 27.0), frequency)
    assert power == pytest.approx(FOUR_KT * 20.0 * 1e-24 * SQUARE, rel=1e-4)
    assert math.sqrt(power) * 1e9 == pytest.approx(66.06, abs=0.01)


def test_postamp_over_a_flat_transimpedance():
    frequency = noise.band()
    side = noise.postamp_side_voltage(24.0, 7.0, 29.0, 150.0, 0.95e-3, 0.033, 27.0)
    emitter = 1 / 0.033 + 7.0 + 29.0
    assert side == pytest.approx(FOUR_KT * 60.0 + 2 * CHARGE * 0.95e-3 / 0.033 ** 2 + FOUR_KT / 150.0 * emitter ** 2)
    power = noise.integrate(noise.postamp(frequency, [side, side], np.full(frequency.shape, 1800.0)), frequency)
    assert power == pytest.approx(2 * side / 1800.0 ** 2 * FLAT, rel=1e-6)


def test_feedback_share_of_rf_noise():
    assert noise.feedback_share(1300.0, 175.0, 700.0) == pytest.approx((1300.0 / 1440.0) ** 2)


# rb of the card against one device

def input_impedance(frequency, device, rbx, rbi, re):
    """Input impedance of the VBIC small-signal network with the collector held.

    Nodes: base, its extrinsic and intrinsic parts, intrinsic emitter, intrinsic and
    extrinsic collector, and the parasitic pnp base. The overlap capacitances load the
    base terminal.
    """
    nodes = {name: index for index, name in enumerate(("b", "bx", "bi", "ei", "ci", "cx", "bp"))}
    result = []
    for omega in 2 * np.pi * frequency:
        matrix = np.zeros((7, 7), complex)

        def branch(first, second, admittance):
            for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
                if a is not None and b is not None:
                    matrix[nodes[a], nodes[b]] += sign * admittance

        branch("b", "bx", 1 / rbx)
        branch("bx", "bi", 1 / rbi)
        branch("ei", None, 1 / re)
        branch("ci", "cx", 1 / device["rci"])
        branch("cx", None, 1 / device["rcx"])
        branch("bp", "cx", 1 / device["rbp"])
        branch("bi", "ei", device["gpi"] + 1j * omega * device["cbe"])
        branch("bi", "ci", 1j * omega * device["cbc"])
        branch("bx", "bp", 1j * omega * device["cbep"])
        branch("bp", None, 1j * omega * device["cbcp"])
        branch("b", None, 1j * omega * (device["cbeo"] + device["cbco"]))
        for node, sign in (("ci", 1), ("ei", -1)):
            matrix[nodes[node], nodes["bi"]] += sign * device["gm"]
            matrix[nodes[node], nodes["ei"]] -= sign * device["gm"]
        current = np.zeros(7, complex)
        current[nodes["b"]] = 1
        result.append(np.linalg.solve(matrix, current)[nodes["b"]])
    return np.array(result)


def test_rb_against_input_impedance(tmp_path):
    run = run_deck("npn_input_impedance.sp", tmp_path, kit=True)
    assert not run.failed, run.output
    device = run.figures
    device_k = 300.15 + device["rise"]
    rb = noise.base_resistance(device["rbx"], device["xrb"], device["gx"], device["tnom"], device_k)
    re = noise.emitter_resistance(device["re"], device["xre"], device["tnom"], device_k)
    rbx = rb - 1 / device["gx"]
    assert 1.5e-3 < device["ic"] < 2.5e-3
    assert rbx == pytest.approx(2.9, rel=0.05)

    data = np.loadtxt(tmp_path / "input_impedance.txt")
    frequency, simulated = data[:, 0], data[:, 1] + 1j * data[:, 2]
    band = (frequency >= 10e9) & (frequency <= 100e9)
    with_rbx = input_impedance(frequency[band], device, rbx, 1 / device["gx"], re)
    without_rbx = input_impedance(frequency[band], device, 1e-6, 1 / device["gx"], re)
    print(f"Re(Zin) simulated {simulated[band].real.round(3)}, with rbx {with_rbx.real.round(3)}")
    assert np.allclose(with_rbx.real, simulated[band].real, rtol=0.02)
    assert np.allclose(with_rbx.imag, simulated[band].imag, rtol=0.02)
    assert np.all(without_rbx.real < 0.85 * simulated[band].real)


# missing or garbled simulator output

def test_missing_transimpedance_fails(tmp_path):
    with pytest.raises(SystemExit, match="was not written"):
        bench.read_transimpedance(tmp_path / "transimpedance.txt", 301)


@pytest.mark.parametrize("case", ["model_transimpedance_garbled.txt", "model_transimpedance_short.txt"])
def test_garbled_transimpedance_fails(case):
    with pytest.raises(SystemExit):
        bench.read_transimpedance(CASES / case, 301)


def test_value_not_printed_fails():
    values = bench.Values(bench.read_printed((CASES / "model_op_partial.log").read_text()), 27.0)
    assert values("@q.xfe.xcore.x68.qnpn13g2[ic]") == pytest.approx(2.124807e-03)
    with pytest.raises(SystemExit, match="no value"):
        values("@q.xfe.xcore.x68.qnpn13g2[gm]")
    with pytest.raises(SystemExit, match="no value"):
        values("@q.xfe.xcore.x68.qnpn13g2[gx]")


@pytest.mark.parametrize("case", ["comparator_pair_garbled.txt", "model_transimpedance_short.txt"])
def test_garbled_pair_noise_fails(case):
    with pytest.raises(SystemExit):
        comparator_noise.read_pair_noise(CASES / case)


# comparator window

def test_window_sigma_of_white_noise():
    frequency = np.logspace(5, 10, 501)
    gain = 2e-4
    output = np.full(frequency.shape, 2e-12)
    t_int = 4.6e-9
    sigma = comparator_noise.window_sigma(frequency, output, output / gain, t_int)
    expected = math.sqrt((2e-12 / gain) ** 2 / (2 * t_int))
    assert sigma == pytest.approx(expected, rel=0.01)
    assert comparator_noise.window_sigma(frequency, output, output / gain, 2 * t_int) == pytest.approx(
        expected / math.sqrt(2), rel=0.01)


# the bench on the extracted core at tt

def bench_environment(tmp_path, netlist):
    tmp_path = tmp_path / "New Clone"
    tmp_path.mkdir()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    header = [line.format(models=models) for line in KIT_CORNER]
    header += [".option seed=1 method=gear", ".temp 27", ".param vdd=2.5", ".param vddd=1.2"]
    (tmp_path / "header.spice").write_text("\n".join(header) + "\n")
    (tmp_path / "cells.spice").write_text(netlist)
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27",
                SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))


def front_end_cells():
    extracted = ROOT / "build" / "extracted" / "tia_core.spice"
    assert extracted.exists(), "no extraction of tia_core: run make extract"
    blocks = ("postamp", "level_shifter", "trim_dac", "dc_dac", "cal_filter", "comparator")
    return extracted.read_text() + "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in blocks)


def run_bench(environment):
    print("running model/bench.py", file=sys.stderr)
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_bench_terms_add_up(tmp_path):
    result = run_bench(bench_environment(tmp_path, front_end_cells()))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}
    terms = [value for name, value in printed.items() if name.endswith("_na") and name.startswith(
        ("signal_", "replica_", "photodiode_", "postamp"))]
    assert len(terms) == 16
    assert math.sqrt(sum(value ** 2 for value in terms)) == pytest.approx(printed["model_na"], rel=1e-3)
    error = abs(20 * math.log10(printed["model_na"] / printed["simulated_na"]))
    assert printed["noise_error_db"] == pytest.approx(error, abs=1e-3)
    assert printed["signal_rf_ohm"] == pytest.approx(1300, rel=0.01)


def test_bench_without_the_core_fails(tmp_path):
    cells = front_end_cells()
    without_core = cells[cells.index(".ends tia_core") + len(".ends tia_core"):]
    result = run_bench(bench_environment(tmp_path, without_core))
    assert result.returncode != 0
    assert "noise_error_db" not in result.stdout

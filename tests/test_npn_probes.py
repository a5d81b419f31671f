# npn13G2 probe generator on stand-in cells
import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_deck, run_text
from npn_probes import node_lines, npn_devices, probe_lines, read_subcircuits, resolve_net, resolve_nodesets

CASE = ROOT / "tests" / "cases" / "npn_probes"


def generate(tmp_path):
    command = [sys.executable, str(ROOT / "tb" / "npn_probes.py"), str(CASE / "deck.sp"), "--spice", str(CASE)]
    for extra, name in (([], "probes.inc"), (["--nodes"], "nodes.inc")):
        result = subprocess.run(command + extra, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        (tmp_path / name).write_text(result.stdout)
    return (tmp_path / "probes.inc").read_text() + (tmp_path / "nodes.inc").read_text()


@pytest.mark.parametrize(
    "voltages, vce, vbc",
    [
        # qa worst: 1.4 - 0.3; qb: 1.2 - 0.1; single: 0.9
        ({"vc1": 1.4, "vc2": 1.2, "vc3": 0.9}, 1.1, 0.6),
        # qb worst, single worst in base-collector voltage
        ({"vc1": 1.0, "vc2": 1.5, "vc3": 0.5}, 1.4, 1.0),
    ],
)
def test_worst_voltage_in_both_orders(tmp_path, voltages, vce, vbc):
    text = generate(tmp_path)
    assert "xpair.ea_inner" in text
    run = run_deck("npn_probes/deck.sp", tmp_path, voltages)
    assert not run.failed, run.output
    assert run.figures["npn_count"] == 3
    assert run.figures["vce_max_v"] == pytest.approx(vce, abs=1e-6)
    assert run.figures["vbc_max_v"] == pytest.approx(vbc, abs=1e-6)


def test_deck_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("No devices\nR1 a 0 1k\n.end\n")
    result = subprocess.run(
        [sys.executable, str(ROOT / "tb" / "npn_probes.py"), str(empty), "--spice", str(CASE)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0


# flat cells, named as in an extracted netlist

@pytest.mark.parametrize(
    "cell, inner",
    [("core_hier.spice", "xcore.xleft.ea_inner"), ("core_flat.spice", "xcore.xleft_ea_inner")],
)
def test_hierarchical_and_flat_cells(tmp_path, cell, inner):
    (tmp_path / "core.inc").write_text((CASE / "cells.spice").read_text() + (CASE / cell).read_text())
    deck_text = (CASE / "core_deck.sp").read_text()
    subcircuits = read_subcircuits([deck_text, (tmp_path / "core.inc").read_text()])
    for spelling in ("xcore.xleft.ea_inner", "xcore.xleft_ea_inner", "XCORE.XLEFT.EA_INNER"):
        assert resolve_net(spelling, deck_text, subcircuits) == inner
    assert resolve_net("xcore.b", deck_text, subcircuits) == "xcore.b"
    devices = npn_devices(deck_text, subcircuits)
    (tmp_path / "nodes.inc").write_text(node_lines(devices, "core_deck.sp"))
    (tmp_path / "probes.inc").write_text(probe_lines(devices, "core_deck.sp"))
    assert f"v({inner})" in (tmp_path / "nodes.inc").read_text()

    resolved = resolve_nodesets(deck_text, deck_text, subcircuits)
    assert f".nodeset v({inner})=0.3 v(b)=1.5" in resolved
    run = run_text("core_deck.sp", resolved, tmp_path)
    assert not run.failed, run.output
    # worst Vce: left qb, 1.3 - 0.1; worst Vbc: right qb, 1.5 - 0.9
    assert run.figures["npn_count"] == 4
    assert run.figures["vce_max_v"] == pytest.approx(1.2, abs=1e-6)
    assert run.figures["vbc_max_v"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("cell", ["core_hier.spice", "core_flat.spice"])
@pytest.mark.parametrize("name", ["xcore.xleft.missing", "xcore.xleft_missing", "xcore.xmiddle.ea_inner", "xnone.b"])
def test_unknown_inner_name_fails(tmp_path, cell, name):
    (tmp_path / "core.inc").write_text((CASE / "cells.spice").read_text() + (CASE / cell).read_text())
    result = subprocess.run(
        [sys.executable, str(ROOT / "tb" / "npn_probes.py"), str(CASE / "core_deck.sp"),
         "--netlist", str(tmp_path / "core.inc"), "--resolve", name],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert name in result.stderr


# the front end's node sets on the extracted core

def test_frontend_nodesets_name_extracted_nets():
    extracted = ROOT / "build" / "extracted" / "tia_core.spice"
    assert extracted.exists(), "no extraction of tia_core: run make extract"
    cells = [path for path in sorted((ROOT / "spice").glob("*.spice")) if path.stem not in ("tia", "tia_core")]
    deck_text = (ROOT / "tb" / "ac.sp").read_text()
    subcircuits = read_subcircuits([deck_text, extracted.read_text()] + [path.read_text() for path in cells])
    names = re.findall(r"v\(([^)]+)\)", (ROOT / "tb" / "frontend_nodeset.inc").read_text())
    assert len(names) == 34
    for name in names:
        assert resolve_net(name, deck_text, subcircuits) == name.lower(), name

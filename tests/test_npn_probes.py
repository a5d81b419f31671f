# npn13G2 probe generator on stand-in cells
import subprocess
import sys

import pytest

from conftest import ROOT, run_deck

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

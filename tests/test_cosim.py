# Co-simulation from a folder whose path holds capitals
import os
import sys
from pathlib import Path

import pytest

from conftest import CASES, KIT_CORNER, ROOT

sys.path.insert(0, str(ROOT / "tb"))
import ngspice_run  # noqa: E402


def run_search(folder, cmp_level):
    """Run the co-simulation case in folder with cmp held at cmp_level and return its figures."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ngspice_run.inline(CASES / "cosim_search.sp")
    text = text.replace(".param cmp_level = 1", f".param cmp_level = {cmp_level}")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = "\n".join(line.format(models=models) for line in KIT_CORNER)
    title, body = text.split("\n", 1)
    (folder / "search.sp").write_text("\n".join([title, header, body]))
    print(f"running the search with cmp at {cmp_level} in {folder}", file=sys.stderr)
    returncode, output = ngspice_run.run_ngspice(folder, "search.sp")
    return returncode, output, ngspice_run.figures(output)


@pytest.fixture
def capital_folder(tmp_path):
    folder = tmp_path / "New Clone" / "Run"
    folder.mkdir(parents=True)
    ngspice_run.write_spiceinit(folder)
    return folder


@pytest.mark.parametrize("cmp_level, code", [(1, 63), (0, 0)])
def test_search_runs_under_capitals(capital_folder, cmp_level, code):
    if not (ROOT / "build" / "rtl" / ngspice_run.LOGIC).is_file():
        pytest.fail("no compiled logic: run make build first")
    ngspice_run.stage_logic(capital_folder)
    returncode, output, found = run_search(capital_folder, cmp_level)
    assert not ngspice_run.failed(returncode, output), output[-2000:]
    assert found["done_level"] > 1.0
    assert found["code"] == code


def test_missing_logic_stops_at_once(capital_folder):
    returncode, output, found = run_search(capital_folder, 1)
    assert returncode != 0
    assert "loaded no logic" in output
    assert ngspice_run.failed(returncode, output)
    assert "code" not in found


def test_stage_without_build_fails(tmp_path):
    with pytest.raises(SystemExit, match="no compiled logic"):
        ngspice_run.stage_logic(tmp_path, root=tmp_path)


# the cell netlist's include, from a folder whose path holds a space

def test_netlist_include_is_relative(tmp_path):
    folder = tmp_path / "New Clone" / "Run"
    assert ngspice_run.netlist_include(folder / "cells.spice", folder) == ".include cells.spice"


def test_netlist_include_through_a_space_fails(tmp_path):
    folder = tmp_path / "Run"
    with pytest.raises(SystemExit, match="space"):
        ngspice_run.netlist_include(tmp_path / "Other Folder" / "cells.spice", folder)


def test_inline_takes_project_includes_only(tmp_path):
    deck = tmp_path / "deck.sp"
    absolute = ROOT / "tb" / "measure" / "stb.inc"
    deck.write_text(f"Title\n.include tb/measure/stb.inc\n.include {absolute}\n.include npn_probes.inc\n.end\n")
    text = ngspice_run.inline(deck)
    assert text.count("Worst margin of the two TIA loops") == 1
    assert f".include {absolute}" in text
    assert ".include npn_probes.inc" in text

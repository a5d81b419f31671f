# Reading of the OpenROAD flow's reports
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError, results  # noqa: E402

PLACES = {
    "6_report.json": "logs",
    "5_2_route.json": "logs",
    "6_corner_slack.rpt": "reports",
    "5_route_drc.rpt": "reports",
    "6_final.sdc": "results",
}


def folder(work, kind):
    return work / kind / "ihp-sg13g2" / run_flow.DESIGN / "base"


def make_work(tmp_path):
    """Lay out the case files as a flow work folder under tmp_path/orfs."""
    work = tmp_path / "orfs"
    for name, kind in PLACES.items():
        target = folder(work, kind)
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target / name)
    return work


def case_path(work, name):
    return folder(work, PLACES[name]) / name


def edit(work, name, old, new):
    path = case_path(work, name)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_figures(tmp_path):
    work = make_work(tmp_path)
    setup, hold, violations = results(work)
    assert setup == pytest.approx(8.5623)
    assert hold == pytest.approx(0.1265)
    assert violations == 2


@pytest.mark.parametrize("slow, fast", [("7.1000", "9.4041"), ("9.4041", "7.1000")])
def test_worst_setup_of_two_corners(tmp_path, slow, fast):
    work = make_work(tmp_path)
    edit(work, "6_corner_slack.rpt", "slow setup 8.5623", f"slow setup {slow}")
    edit(work, "6_corner_slack.rpt", "fast setup 9.4041", f"fast setup {fast}")
    assert results(work)[0] == pytest.approx(7.1)


@pytest.mark.parametrize("slow, fast", [("-0.0500", "0.1265"), ("0.1265", "-0.0500")])
def test_negative_hold_kept(tmp_path, slow, fast):
    work = make_work(tmp_path)
    edit(work, "6_corner_slack.rpt", "slow hold 0.3775", f"slow hold {slow}")
    edit(work, "6_corner_slack.rpt", "fast hold 0.1265", f"fast hold {fast}")
    assert results(work)[1] == pytest.approx(-0.05)


def test_flow_worst_below_corners_wins(tmp_path):
    work = make_work(tmp_path)
    edit(work, "6_report.json", '"finish__timing__hold__ws": 0.1265', '"finish__timing__hold__ws": 0.0400')
    assert results(work)[1] == pytest.approx(0.04)


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_file_fails(tmp_path, name):
    work = make_work(tmp_path)
    case_path(work, name).unlink()
    with pytest.raises(FlowError):
        results(work)


@pytest.mark.parametrize("name, old, new", [
    ("6_corner_slack.rpt", "fast hold 0.1265\n", ""),
    ("6_corner_slack.rpt", "slow setup 8.5623", "slow setup n/a"),
    ("6_corner_slack.rpt", "slow setup 8.5623", "slow setup nan"),
    ("6_corner_slack.rpt", "fast hold 0.1265", "typical hold 0.1265"),
    ("6_report.json", '"finish__timing__setup__ws": 8.5623', '"finish__timing__setup__ws": "8.5623"'),
    ("6_report.json", '"finish__timing__hold__ws": 0.1265,', ""),
    ("6_report.json", "{", "["),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 1'),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": NaN'),
    ("5_2_route.json", ',\n    "detailedroute__route__drc_errors": 2', ""),
    ("6_final.sdc", "set_timing_derate -late 1.0500\n", ""),
    ("6_final.sdc", "-early 0.9500", "-early 0.9000"),
])
def test_garbled_input_fails(tmp_path, name, old, new):
    work = make_work(tmp_path)
    edit(work, name, old, new)
    with pytest.raises(FlowError):
        results(work)


def test_clean_route_reads_zero(tmp_path):
    work = make_work(tmp_path)
    case_path(work, "5_route_drc.rpt").write_text("")
    edit(work, "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    assert results(work)[2] == 0


def test_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    work = make_work(tmp_path)
    case_path(work, "6_corner_slack.rpt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_flow, "run_stages", lambda work: None)
    assert run_flow.main() == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "6_corner_slack.rpt" in output.err


def test_success_prints_figures(tmp_path, monkeypatch, capsys):
    make_work(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_flow, "run_stages", lambda work: None)
    assert run_flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 8.5623" in lines
    assert "hold_slack_ns = 0.1265" in lines
    assert "violations = 2" in lines

# Logic bench runner on stand-in testbenches
import pytest

from conftest import ROOT
from logic_run import figure, run_bench

CASES = "tests/cases"


@pytest.mark.parametrize(
    "output, expected",
    [
        ("bench: done\nfailures = 0\n", 0),
        ("failures = 12\n", 12),
        ("bench: done\n", None),
        ("failures = 1\nfailures = 0\n", None),
        ("failures = x\n", None),
        ("failures = -1\n", None),
        ("failures = 2.5\n", None),
        ("unknown_failures = 0\n", None),
    ],
)
def test_figure(output, expected):
    assert figure(output, "failures") == expected


@pytest.mark.parametrize(
    "case, expected",
    [
        ("logic_figure", 3),
        ("logic_no_figure", None),
        ("logic_fatal", None),
        ("logic_syntax_error", None),
    ],
)
def test_run_bench(tmp_path, monkeypatch, case, expected):
    monkeypatch.chdir(ROOT)
    assert run_bench(case, f"{CASES}/{case}.sv", "failures", tmp_path) == expected


@pytest.mark.parametrize(
    "case, expected, readings",
    [
        ("logic_reported", 2, {"tracking_code_steps": 17}),
        ("logic_figure", 3, {}),
    ],
)
def test_reported_figures(tmp_path, monkeypatch, case, expected, readings):
    monkeypatch.chdir(ROOT)
    found = {}
    assert run_bench(case, f"{CASES}/{case}.sv", "failures", tmp_path,
                     ("tracking_code_steps",), found) == expected
    assert found == readings

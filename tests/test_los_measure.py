# LOS measurement include on a synthetic LOS waveform
import math

import pytest

from conftest import run_deck


def test_levels_times_and_power(tmp_path):
    run = run_deck("los_synthetic.sp", tmp_path)
    assert not run.failed, run.output
    assert run.figures["assert_ua"] == 1
    assert run.figures["deassert_ua"] == 3
    assert run.figures["hysteresis_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)
    assert run.figures["assert_time_us"] == pytest.approx(0.4, abs=2e-3)
    assert run.figures["deassert_time_us"] == pytest.approx(0.1, abs=2e-3)
    assert run.figures["time_us"] == pytest.approx(0.4, abs=2e-3)
    assert run.figures["power_mw"] == pytest.approx(6.25, rel=1e-3)


def test_longer_deassert_time_is_taken(tmp_path):
    run = run_deck("los_synthetic.sp", tmp_path, {"assert_delay": "0.2u", "deassert_delay": "0.6u"})
    assert not run.failed, run.output
    assert run.figures["assert_time_us"] == pytest.approx(0.2, abs=2e-3)
    assert run.figures["time_us"] == pytest.approx(0.6, abs=2e-3)


def test_deassert_at_the_first_up_step_fails(tmp_path):
    run = run_deck("los_synthetic.sp", tmp_path, {"last_deassert": "6.3u"})
    assert run.failed
    assert "deassert_ua" not in run.figures


def test_inverted_los_fails(tmp_path):
    run = run_deck("los_synthetic.sp", tmp_path, {"invert": 1})
    assert run.failed
    assert "assert_ua" not in run.figures and "time_us" not in run.figures


def test_missing_deassert_fails(tmp_path):
    run = run_deck("los_synthetic.sp", tmp_path, {"last_deassert": "9u"})
    assert run.failed
    assert "deassert_ua" not in run.figures


def test_missing_steps_fail(tmp_path):
    run = run_deck("los_missing_steps.sp", tmp_path)
    assert run.failed
    assert "assert_ua" not in run.figures

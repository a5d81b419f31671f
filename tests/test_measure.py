# Measurement includes on circuits with known answers
import math

import numpy as np
import pytest

from conftest import CASES, ROOT, inline, run_deck, run_text

BOLTZMANN = 1.380649e-23


def second_order(f, q, f0=1e9):
    x = f / f0
    return 1 / abs(1 - x * x + 1j * x / q)


def bandwidth(response, reference, low=1e7, high=1e11):
    """Return the first frequency above low where response falls 3 dB under reference."""
    grid = np.logspace(math.log10(low), math.log10(high), 200001)
    level = 20 * np.log10([response(f) for f in grid]) - reference
    index = np.argmax(level < -3)
    return grid[index]


def loop_margin(a0, p1, p2, rin, rout):
    gain = a0 * rin / (rin + rout)
    low, high = 1e3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / ((1 + 1j * middle / p1) * (1 + 1j * middle / p2))
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    value = gain / ((1 + 1j * low / p1) * (1 + 1j * low / p2))
    return 180 + math.degrees(math.atan2(value.imag, value.real))


# ac: transimpedance, bandwidth, peaking

def test_lowpass_bandwidth(tmp_path):
    run = run_deck("ac_lowpass.sp", tmp_path)
    assert not run.failed, run.output
    expected = bandwidth(lambda f: 1 / abs(1 + 1j * f / 1e9), 20 * math.log10(1 / abs(1 + 1j * 1e-2)))
    assert run.figures["bw_mhz"] == pytest.approx(expected / 1e6, rel=2e-3)
    assert run.figures["zt_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert run.figures["peaking_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("q", [0.7071067811865476, 2.0])
def test_second_order_peaking(tmp_path, q):
    run = run_deck("ac_second_order.sp", tmp_path, {"q": q})
    assert not run.failed, run.output
    reference = 20 * math.log10(second_order(1e7, q))
    peak = 20 * math.log10(max(second_order(f, q) for f in np.logspace(7, 11, 400001))) - reference
    assert run.figures["peaking_db"] == pytest.approx(peak, abs=0.02)
    expected = bandwidth(lambda f: second_order(f, q), reference)
    assert run.figures["bw_mhz"] == pytest.approx(expected / 1e6, rel=3e-3)


def test_missing_output_fails(tmp_path):
    run = run_deck("ac_missing_output.sp", tmp_path)
    assert run.failed
    assert "bw_mhz" not in run.figures and "peaking_db" not in run.figures


# noise

def test_resistor_noise(tmp_path):
    run = run_deck("noise_resistor.sp", tmp_path)
    assert not run.failed, run.output
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 1e3 * (1e9 - 1e6))
    assert expected * 1e9 == pytest.approx(128.7, abs=0.05)
    assert run.figures["inoise_na"] == pytest.approx(expected * 1e9, rel=2e-3)


def test_kit_resistor_makes_noise(tmp_path):
    run = run_deck("noise_kit_resistor.sp", tmp_path, kit=True)
    assert not run.failed, run.output
    resistance = run.figures["resistance_ohm"]
    assert 700 < resistance < 1300
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / resistance * (1e9 - 1e6))
    assert run.figures["inoise_na"] == pytest.approx(expected * 1e9, rel=0.02)


def test_wrong_band_fails(tmp_path):
    run = run_deck("noise_wrong_band.sp", tmp_path)
    assert run.failed
    assert "inoise_na" not in run.figures


# loop stability

@pytest.mark.parametrize("p2_sig, p2_rep", [(300e6, 100e6), (100e6, 300e6)])
def test_phase_margin_worst_of_two(tmp_path, p2_sig, p2_rep):
    run = run_deck("stb_two_loops.sp", tmp_path, {"p2_sig": p2_sig, "p2_rep": p2_rep})
    assert not run.failed, run.output
    signal = loop_margin(100, 1e6, p2_sig, 1e3, 10)
    replica = loop_margin(200, 1e6, p2_rep, 1e3, 1e3)
    assert run.figures["phase_margin_sig_deg"] == pytest.approx(signal, abs=0.2)
    assert run.figures["phase_margin_rep_deg"] == pytest.approx(replica, abs=0.2)
    assert run.figures["phase_margin_deg"] == pytest.approx(min(signal, replica), abs=0.2)
    assert abs(signal - replica) > 5


@pytest.mark.parametrize("sign_sig, sign_rep", [(-1, 1), (1, -1)], ids=["signal", "replica"])
def test_phase_margin_positive_feedback_fails(tmp_path, sign_sig, sign_rep):
    run = run_deck("stb_two_loops.sp", tmp_path, {"sign_sig": sign_sig, "sign_rep": sign_rep})
    assert "phase_margin_deg" not in run.figures
    assert "not that of negative feedback" in run.output
    wrong = "phase_margin_sig_deg" if sign_sig < 0 else "phase_margin_rep_deg"
    right = "phase_margin_rep_deg" if sign_sig < 0 else "phase_margin_sig_deg"
    assert wrong not in run.figures
    assert right in run.figures


# limiting amplifier

def bandpass(f, a0=300, f_low=200e3, f_high=2e9):
    s_low = 1j * f / f_low
    return a0 * abs(s_low / (1 + s_low) / (1 + 1j * f / f_high))


def crossing(response, reference, low, high, rising):
    """Return the frequency between low and high where response crosses reference - 3 dB."""
    grid = np.logspace(math.log10(low), math.log10(high), 200001)
    level = 20 * np.log10([response(f) for f in grid]) - reference
    index = np.argmax(level > -3) if rising else np.argmax(level < -3)
    return grid[index]


def test_limiting_amp_figures(tmp_path):
    run = run_deck("limiting_amp_synthetic.sp", tmp_path)
    assert not run.failed, run.output
    reference = 20 * math.log10(bandpass(100e6))
    assert run.figures["gain_db"] == pytest.approx(reference, abs=0.01)
    assert reference == pytest.approx(49.54, abs=0.01)
    assert run.figures["bw_mhz"] == pytest.approx(crossing(bandpass, reference, 100e6, 1e11, False) / 1e6, rel=3e-3)
    assert run.figures["corner_khz"] == pytest.approx(crossing(bandpass, reference, 10, 100e6, True) / 1e3, rel=3e-3)
    assert run.figures["input_ff"] == pytest.approx(50.0, rel=1e-3)
    assert run.figures["input_kohm"] == pytest.approx(20.0, rel=1e-3)
    assert run.figures["phase_margin_deg"] == pytest.approx(loop_margin(100, 1e3, 1e6, 1e3, 10), abs=0.2)
    assert run.figures["vce_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert run.figures["swing_mv"] == pytest.approx(600.0, abs=0.1)
    assert run.figures["rise_ps"] == pytest.approx(60.0, abs=1.0)
    assert run.figures["fall_ps"] == pytest.approx(90.0, abs=1.0)
    assert run.figures["edge_ps"] == pytest.approx(90.0, abs=1.0)
    assert run.figures["offset_mv"] == pytest.approx(7.0, abs=0.01)
    assert run.figures["hold_drift_mv_us"] == pytest.approx(0.04, rel=1e-3)
    assert run.figures["hold_ratio"] == pytest.approx(0.005, rel=1e-3)
    assert run.figures["power_mw"] == pytest.approx(6.25, rel=1e-6)


def test_limiting_amp_stuck_loop_gives_no_hold_ratio(tmp_path):
    run = run_deck("limiting_amp_synthetic.sp", tmp_path, {"free_rate": 0})
    assert not run.failed, run.output
    assert "hold_ratio" not in run.figures
    assert "does not move" in run.output
    assert run.figures["offset_mv"] == pytest.approx(7.0, abs=0.01)


def test_limiting_amp_hold_drift_either_way(tmp_path):
    run = run_deck("limiting_amp_synthetic.sp", tmp_path, {"free_rate": -8e3, "hold_rate": 400})
    assert not run.failed, run.output
    assert run.figures["hold_drift_mv_us"] == pytest.approx(0.4, rel=1e-3)
    assert run.figures["hold_ratio"] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(150e-12, 100e-12), (100e-12, 150e-12)])
def test_limiting_amp_slower_edge(tmp_path, rise, fall):
    run = run_deck("limiting_amp_synthetic.sp", tmp_path, {"rise": rise, "fall": fall})
    assert not run.failed, run.output
    assert run.figures["rise_ps"] == pytest.approx(0.6 * rise * 1e12, abs=1.0)
    assert run.figures["fall_ps"] == pytest.approx(0.6 * fall * 1e12, abs=1.0)
    assert run.figures["edge_ps"] == pytest.approx(90.0, abs=1.0)


def test_limiting_amp_offset_magnitude(tmp_path):
    run = run_deck("limiting_amp_synthetic.sp", tmp_path, {"settled": -0.012})
    assert not run.failed, run.output
    assert run.figures["offset_mv"] == pytest.approx(12.0, abs=0.01)


def test_limiting_amp_positive_feedback_has_no_margin(tmp_path):
    run = run_deck("limiting_amp_synthetic.sp", tmp_path, {"loop_sign": -1})
    assert not run.failed, run.output
    assert "phase_margin_deg" not in run.figures
    assert "not that of negative feedback" in run.output


def test_limiting_amp_no_edge_fails(tmp_path):
    run = run_deck("limiting_amp_synthetic.sp", tmp_path, {"first_edge": 20e-9})
    assert run.failed
    assert "edge_ps" not in run.figures
    assert run.figures["swing_mv"] == 0


# calibration

def test_calibration_figures(tmp_path):
    run = run_deck("cal_synthetic.sp", tmp_path)
    assert not run.failed, run.output
    assert run.figures["offset_untrimmed_mv"] == pytest.approx(23.0, abs=0.05)
    assert run.figures["offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert run.figures["cycles"] == 79
    assert run.figures["code"] == 37
    assert run.figures["code_plus"] == 47
    assert run.figures["code_minus"] == 27
    assert run.figures["polarity_errors"] == 0


def test_calibration_swapped_sign_counts(tmp_path):
    run = run_deck("cal_synthetic.sp", tmp_path, {"swap": 1})
    assert not run.failed, run.output
    assert run.figures["polarity_errors"] == 2


def test_calibration_without_done_fails(tmp_path):
    run = run_deck("cal_synthetic.sp", tmp_path, {"done_present": 0})
    assert run.failed
    assert "cycles" not in run.figures and "offset_mv" not in run.figures


# whole circuit

def test_frontend_clean(tmp_path):
    run = run_deck("frontend_synthetic.sp", tmp_path)
    assert not run.failed, run.output
    assert run.figures["errors"] == 0
    assert run.figures["power_mw"] == pytest.approx(26.2, rel=1e-3)
    assert run.figures["vcc_ma"] == pytest.approx(10, rel=1e-3)
    assert run.figures["vddd_ua"] == pytest.approx(1000, rel=1e-3)
    assert run.figures["code_first"] == 37 and run.figures["code_second"] == 37


@pytest.mark.parametrize(
    "params, expected",
    [
        ({"polarity": -1}, 127),
        ({"done_second": 0}, 1),
        ({"late_cycles": 1}, 1),
        ({"c2_0": 0}, 1),
    ],
    ids=["swapped_sign", "missing_done", "wrong_cycle_count", "code_mismatch"],
)
def test_frontend_errors_count(tmp_path, params, expected):
    run = run_deck("frontend_synthetic.sp", tmp_path, params)
    assert not run.failed, run.output
    assert run.figures["errors"] == expected


# start-up settling

def ramp_settling_ns(tau, ramp=1e-6, level=1.0, tolerance=5e-3):
    """Time after the end of a linear ramp until an RC low-pass stays within tolerance."""
    lag = level * tau / ramp * (1 - math.exp(-ramp / tau))
    return tau * math.log(lag / tolerance) * 1e9


@pytest.mark.parametrize("tau_first, tau_second", [(100e-9, 50e-9), (50e-9, 100e-9)])
def test_startup_rc_settling(tmp_path, tau_first, tau_second):
    run = run_deck("startup_rc.sp", tmp_path, {"tau_first": tau_first, "tau_second": tau_second})
    assert not run.failed, run.output
    slow = ramp_settling_ns(max(tau_first, tau_second))
    fast = ramp_settling_ns(min(tau_first, tau_second))
    assert slow == pytest.approx(299.57, abs=0.01)
    assert fast == pytest.approx(115.13, abs=0.01)
    assert run.figures["settle_ns"] == pytest.approx(slow, abs=1.5)


def test_startup_late_excursion_counts(tmp_path):
    run = run_deck("startup_glitch.sp", tmp_path)
    assert not run.failed, run.output
    assert run.figures["settle_ns"] == pytest.approx(1600.75, abs=1.5)


def test_startup_never_settles_gives_full_length(tmp_path):
    run = run_deck("startup_never.sp", tmp_path)
    assert not run.failed, run.output
    assert run.figures["settle_ns"] == pytest.approx(2000, abs=1e-6)
    assert run.figures["settle_ns"] > 1000


def test_startup_missing_node_fails(tmp_path):
    run = run_deck("startup_missing_node.sp", tmp_path)
    assert run.failed
    assert "settle_ns" not in run.figures


def test_dac_carries_ideal(tmp_path):
    run = run_deck("dc_dac_synthetic.sp", tmp_path)
    assert not run.failed, run.output
    assert run.figures["range_ua"] == pytest.approx(102.3, rel=1e-6)
    assert run.figures["first_step_ua"] == pytest.approx(0.1, rel=1e-6)
    assert run.figures["low_step_ua"] == pytest.approx(0.1, rel=1e-6)
    assert run.figures["nonmonotonic_steps"] == 0
    assert abs(run.figures["dnl_min_lsb"]) < 1e-6


def test_dac_short_msb_is_nonmonotonic(tmp_path):
    run = run_deck("dc_dac_synthetic.sp", tmp_path, {"bit9_error": 1.5})
    assert not run.failed, run.output
    assert run.figures["nonmonotonic_steps"] == 1
    assert run.figures["dnl_min_lsb"] == pytest.approx(-0.5 * 1023 / 1021.5 - 1, abs=1e-4)


def test_dac_sinking_current_reads_negative(tmp_path):
    run = run_deck("dc_dac_synthetic.sp", tmp_path, {"polarity": -1})
    assert not run.failed, run.output
    assert run.figures["range_ua"] == pytest.approx(-102.3, rel=1e-6)


def test_dac_missing_code_fails(tmp_path):
    run = run_deck("dc_dac_synthetic.sp", tmp_path, {"codes_given": 20})
    assert run.failed
    assert "range_ua" not in run.figures


def test_receiver_clean(tmp_path):
    run = run_deck("receiver_synthetic.sp", tmp_path)
    assert not run.failed, run.output
    assert run.figures["errors"] == 0
    assert run.figures["bit_errors"] == 0
    assert run.figures["dark_mv"] == pytest.approx(-0.5, abs=0.01)
    assert run.figures["centring_mv"] == pytest.approx(1.0, abs=0.02)
    assert run.figures["eye_opening_mv"] == pytest.approx(200, abs=1)
    assert run.figures["code_first"] == 37
    assert run.figures["power_mw"] == pytest.approx(25 + 1.2, rel=1e-3)
    assert run.figures["la_power_mw"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("tau, expected_us", [(0.3e-6, 0.3e-6 * 2.81 * 1e6), (0.6e-6, 0.6e-6 * 2.81 * 1e6)])
def test_receiver_acquisition_time(tmp_path, tau, expected_us):
    # 50 mV decays to 3 mV after tau * ln(50/3) = 2.81 tau; windows of 203.2 ns every 100 ns
    run = run_deck("receiver_synthetic.sp", tmp_path, {"tau": tau})
    assert not run.failed, run.output
    assert run.figures["acquisition_us"] == pytest.approx(expected_us, abs=0.25)


@pytest.mark.parametrize("params, errors", [
    ({"centring": 4e-3}, 1),
    ({"centring": -4e-3}, 1),
    ({"tau": 4e-6}, 1),
    ({"los_early": 20e-9}, 1),
])
def test_receiver_errors_count(tmp_path, params, errors):
    run = run_deck("receiver_synthetic.sp", tmp_path, params)
    assert not run.failed, run.output
    assert run.figures["errors"] == errors


def test_receiver_inverted_output_fails(tmp_path):
    # at its best latency an inverted PRBS-7 still disagrees on about half of the bits
    run = run_deck("receiver_synthetic.sp", tmp_path, {"polarity": -1})
    assert not run.failed, run.output
    assert run.figures["bit_errors"] >= 60


def test_receiver_latency_beyond_half_bit(tmp_path):
    run = run_deck("receiver_synthetic.sp", tmp_path, {"latency": 1.1e-9})
    assert not run.failed, run.output
    assert run.figures["bit_errors"] == 0


def test_receiver_without_done_counts(tmp_path):
    run = run_deck("receiver_synthetic.sp", tmp_path, {"done_present": 0})
    assert run.figures["errors"] >= 1


def test_receiver_missing_output_fails(tmp_path):
    text = inline(CASES / "receiver_synthetic.sp")
    text = text.replace("Blan la_outn 0", "Blan la_outn_elsewhere 0")
    run = run_text("receiver_missing.sp", text, tmp_path)
    # the bench command fails a run on its first error line, whatever was printed after it
    assert run.failed
    assert "la_outn" in run.output

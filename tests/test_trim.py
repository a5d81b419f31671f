# Trim residual model
import numpy as np
import pytest

from model import records, trim

LSB = 2.0
LINEAR = [np.array([-LSB * (code - 32) for code in range(64)])]


class Votes:
    """Stand-in generator whose noise turns the first WRONG of every 7 decisions."""

    def __init__(self, wrong):
        self.wrong = wrong

    def normal(self, mean, sigma, count):
        noise = np.zeros(count)
        noise[:self.wrong] = -1e3
        return noise


def offset_at(base):
    return lambda code: base + LINEAR[0][code] - LINEAR[0][32]


@pytest.mark.parametrize("base", [10.3, -10.3, 0.7, -0.7, 40.1, -40.1])
def test_search_without_noise_lands_below_one_step(base):
    print(f"trim: offset {base} mV")
    code = trim.search(offset_at(base), 0.0, 0.0, None)
    assert 0 <= offset_at(base)(code) < LSB


def test_higher_code_for_a_positive_offset():
    assert trim.search(offset_at(10.3), 0.0, 0.0, None) == 37
    assert trim.search(offset_at(-10.3), 0.0, 0.0, None) == 26


def test_comparator_offset_moves_the_result():
    code = trim.search(offset_at(0.0), 5.0, 0.0, None)
    assert offset_at(0.0)(code) == pytest.approx(5.0 - LSB / 2, abs=LSB)


def test_three_wrong_votes_of_seven_change_nothing():
    clean = trim.search(offset_at(10.3), 0.0, 0.0, None)
    assert trim.search(offset_at(10.3), 0.0, 1.0, Votes(3)) == clean


def test_four_wrong_votes_clear_every_bit():
    assert trim.search(offset_at(10.3), 0.0, 1.0, Votes(4)) == 0


def test_draws_repeat_with_their_seed():
    first = trim.summary(*trim.draw(10.0, 1.0, 0.2, LINEAR, 200, 5))
    second = trim.summary(*trim.draw(10.0, 1.0, 0.2, LINEAR, 200, 5))
    assert first == second
    assert first["trimmed_max_mv"] < 8
    assert 0 < first["share_disagreeing"] < 0.5


def test_kt_over_c_of_the_filter():
    # sqrt(2 kT / 1 pF) at 27 C
    assert trim.filter_noise_mv(1e-12, 27) == pytest.approx(0.09104, rel=1e-3)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("lsb_mv = 1.86\n")
    assert records.printed(log, "lsb_mv") == pytest.approx(1.86)
    with pytest.raises(SystemExit):
        records.printed(log, "offset_mv")


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = nan\n")
    with pytest.raises(SystemExit):
        records.printed(log, "offset_mv")


def test_dac_curve_with_a_code_missing_fails(tmp_path):
    run = tmp_path / "spec" / "dac_linearity" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"code {code}: output {-2 * code} mV\n" for code in range(63)))
    with pytest.raises(SystemExit):
        records.dac_curves(tmp_path)


def test_command_bench_logs_are_read(tmp_path):
    for sample, offset in ((1, -3.5), (2, 4.25)):
        run = tmp_path / "spec" / "cal" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"cal_run: simulating cal.sp\noffset_signed_untrimmed_mv = {offset}\n")
    logs = records.run_logs(tmp_path, "cal")
    assert [records.printed(log, "offset_signed_untrimmed_mv") for log in logs] == [-3.5, 4.25]


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "cal" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(SystemExit):
        records.run_logs(tmp_path, "cal")

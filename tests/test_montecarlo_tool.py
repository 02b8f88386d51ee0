"""tools/montecarlo.py: the worst and least per corner in both orders, peaks against nominal, misses kept,
bad records fail."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import montecarlo  # noqa: E402


def sample(run, corner, k, text):
    folder = Path(run) / "spec" / "match" / f"{corner}_sample_{k}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def nominal(run, corner, peak=100.0):
    folder = Path(run) / "spec" / "match" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(figures(0.3, peak=peak))


def figures(amp, skew=3.0, common=0.2, peak=100.0, bw10=600.0, errors=0):
    return (f"symbol_errors = {errors}\namp_mismatch_pct = {amp}\ncentroid_skew_ps = {skew}\n"
            f"f0_after_minus_p5_m6_amp_pct = {amp}\nsign_common_pct = {common}\n"
            f"sign_common_ns = 2.5\npeak_min_mv = {peak}\nbw10_min_mhz = {bw10}\n")


def summary_row(text, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {corner} |"))


@pytest.mark.parametrize("order", [[0.4, 1.0, 0.7], [1.0, 0.7, 0.4], [0.7, 0.4, 1.0]])
def test_worst_mismatch_and_least_peak_in_every_order(tmp_path, order):
    peaks = [95.0, 82.0, 101.0] if order[0] != 1.0 else [82.0, 95.0, 101.0]
    nominal(tmp_path, "slow")
    for k, (amp, peak) in enumerate(zip(order, peaks), 1):
        sample(tmp_path, "slow", k, figures(amp, skew=2.0 + k, common=0.1 * k, peak=peak))
    text = montecarlo.record([("slow", tmp_path)], 3)
    row = summary_row(text, "slow")
    worst = order.index(1.0) + 1
    least = peaks.index(82.0) + 1
    assert f"| 1.00 ({worst}) |" in row
    assert f"| 82.0 ({least}) |" in row
    # mean 0.70, sample sigma 0.30
    assert "| 0.70, 0.30 |" in row
    assert "| 5.0 |" in row and "| 0.30 |" in row
    assert row.startswith("| slow | 3 | 0 |")


def test_a_miss_is_kept_with_its_reason_and_not_read(tmp_path):
    nominal(tmp_path, "tt")
    sample(tmp_path, "tt", 1, figures(0.5))
    sample(tmp_path, "tt", 2, "symbol_errors = 2\nfile 0 slot 5 (+): peak 30 mV under half the mean 90 mV\n"
                               "measure.match: error: paired pulse(s) read wrong: file 0 slot 5; no mismatch figure\n")
    text = montecarlo.record([("tt", tmp_path)], 2)
    assert summary_row(text, "tt").startswith("| tt | 1 | 1 | 0.50 (1) |")
    assert "| 2 | miss: paired pulse(s) read wrong: file 0 slot 5; no mismatch figure |" in text


def test_missing_sample_fails(tmp_path):
    nominal(tmp_path, "fast")
    sample(tmp_path, "fast", 1, figures(0.5))
    code = montecarlo.main(["--samples", "2", f"fast={tmp_path}"])
    assert code == 1


@pytest.mark.parametrize("text", ["", "ngspice crashed\n", "amp_mismatch_pct = nan%\n", "amp_mismatch_pct = nan\n"])
def test_garbled_record_fails(tmp_path, text):
    nominal(tmp_path, "fast")
    sample(tmp_path, "fast", 1, text)
    with pytest.raises(montecarlo.RecordError):
        montecarlo.record([("fast", tmp_path)], 1)


def spread_row(text, corner):
    rows = [line for line in text.splitlines() if line.startswith(f"| {corner} |")]
    return rows[1]


@pytest.mark.parametrize("order", [[90.0, 120.0, 105.0], [120.0, 105.0, 90.0]])
def test_peaks_against_nominal_and_least_bw10_in_both_orders(tmp_path, order):
    nominal(tmp_path, "slow", peak=100.0)
    bw10 = [560.0, 640.0, 520.0] if order[0] == 90.0 else [520.0, 560.0, 640.0]
    for k, (peak, bw) in enumerate(zip(order, bw10), 1):
        sample(tmp_path, "slow", k, figures(0.5, peak=peak, bw10=bw))
    row = spread_row(montecarlo.record([("slow", tmp_path)], 3), "slow")
    assert row.startswith("| slow | 100.0 |")
    assert f"| -10.0 ({order.index(90.0) + 1}) | +20.0 ({order.index(120.0) + 1}) |" in row
    assert f"| 520 ({bw10.index(520.0) + 1}) | 0 |" in row


def test_peaks_are_read_against_the_corner_own_nominal(tmp_path):
    nominal(tmp_path, "slow", peak=80.0)
    sample(tmp_path, "slow", 1, figures(0.5, peak=100.0))
    assert "| 80.0 | +25.0 (1) | +25.0 (1) |" in spread_row(montecarlo.record([("slow", tmp_path)], 1), "slow")


def test_samples_with_a_symbol_error_are_counted_with_misses(tmp_path):
    nominal(tmp_path, "tt")
    sample(tmp_path, "tt", 1, figures(0.5, errors=1))
    sample(tmp_path, "tt", 2, figures(0.5))
    sample(tmp_path, "tt", 3, "measure.match: error: paired pulse(s) read wrong: file 0 slot 5; no mismatch figure\n")
    assert spread_row(montecarlo.record([("tt", tmp_path)], 3), "tt").endswith("| 2 |")


def test_missing_nominal_fails(tmp_path):
    sample(tmp_path, "slow", 1, figures(0.5))
    with pytest.raises(montecarlo.RecordError, match="nominal"):
        montecarlo.record([("slow", tmp_path)], 1)

"""measure.spectrum: lines, continuous PSD and margins of known signals."""

import numpy as np
import pytest

import synth
from helpers import case, case_file, case_path, run, run_case, write
from measure import DT, F_LO
from measure.spectrum import PADDING, PERIOD, dbm, random_symbols
from model.spectrum import psd_dbm_mhz


def figures(name):
    code, f, err = run_case("spectrum", name)
    assert code == 0, err
    return f


def at(f, name, want, tol):
    """name_db and name_mhz against (dB, MHz)."""
    assert f[f"{name}_db"] == pytest.approx(want[0], abs=tol["db"])
    assert f[f"{name}_mhz"] == pytest.approx(want[1], abs=tol["mhz"])


def test_random_bpsk_gaussian_reads_its_closed_form_psd():
    c = case("spectrum_gauss")
    want, tol = c["expect"], c["tolerance"]
    f = figures("spectrum_gauss")
    assert f["psd_peak_dbm_mhz"] == pytest.approx(want["psd_peak_dbm_mhz"], abs=tol["db"])
    assert f["psd_peak_mhz"] == pytest.approx(want["psd_peak_mhz"], abs=tol["mhz"])

    # past 400 MHz from fc the mask is 18 dB under the peak
    assert f["mask_margin_pulse_db"] == pytest.approx(want["mask_margin_pulse_db"], abs=tol["db"])
    assert abs(f["mask_margin_pulse_mhz"] - F_LO / 1e6) == pytest.approx(want["mask_offset_mhz"], abs=tol["mhz"])
    assert f["mask_margin_db"] == pytest.approx(f["mask_margin_pulse_db"], abs=0.01)
    assert f["mask_margin_lines_db"] > 60
    assert f["line_960_1610_dbm"] < -120 and f["line_off_960_1610_dbm"] < -120


@pytest.mark.parametrize("name", ["spectrum_gauss", "spectrum_mismatch"])
def test_plus_and_minus_swapped_read_the_same(name):
    c = case(name)
    f = figures(name)
    code, swapped, err = run("spectrum", ["--pattern", c["swapped"], case_file(name)])
    assert code == 0, err
    assert list(swapped) == list(f)
    for key in f:
        assert swapped[key] == pytest.approx(f[key], rel=1e-9, abs=1e-9), key


def test_each_sign_weighs_the_same_whatever_its_slots():
    # pooled over the slots, three + and one - would leave half the pulse
    # as lines and read the PSD 1.25 dB low
    c = case("spectrum_unequal")
    f = figures("spectrum_unequal")
    assert f["psd_peak_dbm_mhz"] == pytest.approx(c["expect"]["psd_peak_dbm_mhz"], abs=c["tolerance"]["db"])
    assert f["mask_margin_lines_db"] > c["expect"]["lines_margin_min_db"]


def test_amplitude_mismatch_is_a_line_on_the_continuous_psd():
    c = case("spectrum_mismatch")
    want, tol = c["expect"], c["tolerance"]
    f = figures("spectrum_mismatch")
    assert f["psd_peak_dbm_mhz"] == pytest.approx(want["psd_peak_dbm_mhz"], abs=tol["db"])
    assert f["fcc_3100_10600_margin_db"] == pytest.approx(want["fcc_3100_10600_margin_db"], abs=tol["db"])
    assert f["fcc_3100_10600_margin_mhz"] == pytest.approx(F_LO / 1e6, abs=0.01)
    assert f["mask_margin_lines_db"] == pytest.approx(want["mask_margin_lines_db"], abs=tol["db"])


def test_one_millivolt_at_ten_prf_is_a_minus_50_dbm_line():
    c = case("spectrum_line")
    want, tol = c["expect"], c["tolerance"]
    assert want["line_dbm"] == pytest.approx(-50.0, abs=1e-9)
    f = figures("spectrum_line")
    for name in ("line_960_1610", "line_off_960_1610"):
        assert f[f"{name}_dbm"] == pytest.approx(want["line_dbm"], abs=tol["db"])
        assert f[f"{name}_mhz"] == pytest.approx(want["line_mhz"], abs=tol["mhz"])
    for name in ("fcc_960_1610_margin", "oob_margin", "oob_margin_lines"):
        at(f, name, (want["margin_db"], want["line_mhz"]), tol)


@pytest.mark.parametrize("order", ["low", "high"])
def test_least_margin_over_frequencies_and_bands_in_both_orders(order):
    c = case(f"spectrum_oob_{order}")
    want, tol = c["expect"], c["tolerance"]
    f = figures(f"spectrum_oob_{order}")
    at(f, "oob_margin", want["oob"], tol)
    at(f, "oob_margin_lines", want["oob"], tol)
    for band in ("fcc_960_1610", "fcc_1610_1990", "fcc_1990_3100", "fcc_above_10600"):
        at(f, f"{band}_margin", want[band], tol)


@pytest.mark.parametrize("name", ["spectrum_off", "spectrum_signs"])
def test_lines_of_random_plus_minus_and_of_plus_minus_zero(name):
    c = case(name)
    want, tol = c["expect"], c["tolerance"]
    f = figures(name)
    for line in ("line_960_1610", "line_off_960_1610"):
        assert f[f"{line}_dbm"] == pytest.approx(want[line][0], abs=tol["db"])
        assert f[f"{line}_mhz"] == pytest.approx(want[line][1], abs=tol["mhz"])
    at(f, "oob_margin", want["oob"], tol)
    at(f, "oob_margin_lines", want["oob_lines"], tol)
    at(f, "fcc_960_1610_margin", want["oob"], tol)


@pytest.mark.parametrize("order", ["low", "high"])
def test_mask_lines_in_both_zones_and_orders(order):
    c = case(f"spectrum_mask_{order}")
    want, tol = c["expect"], c["tolerance"]
    f = figures(f"spectrum_mask_{order}")
    assert f["psd_peak_dbm_mhz"] == pytest.approx(want["psd_peak_dbm_mhz"], abs=tol["db"])
    at(f, "mask_margin", want["mask"], tol)
    at(f, "mask_margin_lines", want["mask_lines"], tol)
    assert f["mask_margin_pulse_db"] == pytest.approx(want["mask_pulse_db"], abs=tol["db"])
    assert abs(f["mask_margin_pulse_mhz"] - F_LO / 1e6) == pytest.approx(want["mask_pulse_offset_mhz"],
                                                                         abs=tol["mhz"])
    parts = min(f["mask_margin_lines_db"], f["mask_margin_pulse_db"])
    assert parts - 3.02 <= f["mask_margin_db"] <= parts


def test_gps_bands_count_one_kilohertz():
    c = case("spectrum_gps")
    want, tol = c["expect"], c["tolerance"]
    f = figures("spectrum_gps")
    for band in ("gps_1164_1240", "gps_1559_1610", "fcc_960_1610"):
        at(f, f"{band}_margin", want[band], tol)
    at(f, "oob_margin", want["fcc_960_1610"], tol)
    at(f, "oob_margin_pulse", want["fcc_960_1610"], tol)


def test_pulse_prints_the_same_figures():
    c = case("spectrum_mismatch")
    code, f, err = run("pulse", ["--pattern", c["pattern"], case_file("spectrum_mismatch")])
    assert code == 0, err
    own = figures("spectrum_mismatch")
    for key, value in own.items():
        assert f[key] == value, key


def test_pulse_without_a_minus_slot_prints_no_spectrum():
    code, f, err = run_case("pulse", "late_step")
    assert code == 0, err
    assert "peak_mv" in f and "oob_margin_db" not in f and "mask_margin_db" not in f


def test_record_shorter_than_its_slots_fails():
    c = case("spectrum_gauss")
    path = write(synth.signal(dict(c["signal"], tail_ns=-0.5)), "spectrum_short.wrdata")
    for module in ("spectrum", "pulse"):
        code, f, err = run(module, ["--pattern", c["pattern"], path])
        assert code == 1 and f == {} and "does not fit inside the data" in err


def test_record_without_rf_out_fails():
    c = case("spectrum_gauss")
    cols = synth.signal(c["signal"])
    del cols["rf_out"]
    code, f, err = run("spectrum", ["--pattern", c["pattern"], write(cols, "spectrum_no_rf.wrdata")])
    assert code == 1 and f == {} and "missing column 'rf_out'" in err


@pytest.mark.parametrize("argv, message", [
    (["--pattern", "h,h,w,+,+,-,-,0,+,0,-", case_path("garbled.wrdata")], "garbled"),
    (["--pattern", "h,h,w,+,+,-,-,0,+,0,-", case_path("truncated.wrdata")], "truncated"),
    (["--pattern", "h,h,w,+,+,+,0,+,0,+", None], "a judged + and a judged - slot"),
    (["--pattern", "h,h,w,+,+,-,-,0,+,0,-,+,-,+", None], "for 14 pattern tokens"),
])
def test_bad_input_fails(argv, message):
    argv = [a if a is not None else case_file("spectrum_gauss") for a in argv]
    code, f, err = run("spectrum", argv)
    assert code == 1 and f == {} and message in err


def test_random_symbols_agree_with_the_models_long_train():
    # classes +, -, 0 with parts that do not follow the sign, drawn as a
    # long train with as many of each and read by model.spectrum
    t = DT * np.arange(PERIOD)

    def burst(amp, centre, sigma, carrier, phase):
        return amp * np.exp(-0.5 * ((t - centre) / sigma) ** 2) * np.cos(2 * np.pi * carrier * t + phase)

    pulse = burst(0.1, 3.1e-9, 0.6e-9, F_LO, 0.3)
    common = burst(0.004, 2.0e-9, 0.3e-9, 1.1e9, 1.0) + burst(0.003, 3.0e-9, 0.5e-9, 2 * F_LO, 0.0)
    off = burst(0.002, 1.0e-9, 0.2e-9, 1.3e9, 2.0)
    classes = [np.array([pulse + common]), np.array([-pulse + common]), np.array([off])]
    order = np.repeat([0, 1, 2], 120)
    np.random.default_rng(7).shuffle(order)
    f, model = psd_dbm_mhz(np.concatenate([classes[k][0] for k in order]), DT, PERIOD)

    s = random_symbols(classes)
    k = np.rint(f / s.f[1]).astype(int)
    keep = k < s.f.size
    on_line = np.zeros(s.f.size)
    on_line[::PADDING][:s.lines.size] = s.lines
    ours = dbm(s.density[k[keep]] * 1e6 + on_line[k[keep]])
    diff = model[keep] - ours
    fk = f[keep]
    harmonic = np.abs(fk / (F_LO / 32) - np.rint(fk / (F_LO / 32))) < 1e-6
    for lo, hi in ((0.5e9, 2e9), (7e9, 9e9)):       # lines over the continuous PSD
        where = harmonic & (fk > lo) & (fk < hi)
        assert np.max(np.abs(diff[where])) < 0.01
    where = ~harmonic & (fk > 3e9) & (fk < 5e9)       # the continuous PSD, Welch's scatter averaged
    assert abs(np.mean(diff[where])) < 0.05

"""measure.core: known LO amplitudes in both orders, settling, bad input."""

import functools

import pytest

import synth
from helpers import case, case_path, run, write


@functools.lru_cache(maxsize=None)
def record(key):
    return write(synth.core_record(case("core_pair")["records"][key]), f"core-{key}.wrdata")


def test_known_amplitudes_in_both_orders():
    c = case("core_pair")
    tol = c["tolerance"]
    for order, files in (("high_first", ("high", "low")), ("low_first", ("low", "high"))):
        code, f, err = run("core", [record(k) for k in files])
        assert code == 0, err
        want = c["expect"][order]
        assert f["amp_pos_mv"] == pytest.approx(want["amp_pos_mv"], rel=tol["amp_rel"]), order
        assert f["amp_neg_mv"] == pytest.approx(want["amp_neg_mv"], rel=tol["amp_rel"]), order
        assert f["amp_mismatch_pct"] == pytest.approx(want["amp_mismatch_pct"], abs=tol["pct"]), order
        assert f["amp_diff_pct"] == pytest.approx(want["amp_diff_pct"], abs=tol["pct"]), order


def test_levels_and_currents():
    c = case("core_pair")
    code, f, err = run("core", [record("high"), record("low")])
    assert code == 0, err
    for name in ("r_centre", "voff_p", "voff_n", "ib_mix_ua", "ib_drv_ua"):
        assert f[name] == pytest.approx(c["expect"][name], abs=c["tolerance"]["level"] * max(1, c["expect"][name]))
    assert f["settle_pct"] < 0.01


def test_a_record_still_settling_fails():
    spec = dict(case("core_pair")["records"]["low"])
    spec["transient"] = {"amp_mv": 60.0, "tau_ns": 3.0}
    slow = write(synth.core_record(spec), "core-settling.wrdata")
    for files in ((record("high"), slow), (slow, record("high"))):
        code, f, err = run("core", list(files))
        assert code == 1 and f == {} and "still settling" in err


def test_record_shorter_than_the_window_fails():
    spec = dict(case("core_pair")["records"]["low"], stop_ns=3.0)
    short = write(synth.core_record(spec), "core-short.wrdata")
    code, f, err = run("core", [record("high"), short])
    assert code == 1 and f == {} and "shorter than 16 LO cycles" in err


@pytest.mark.parametrize("bad, why", [
    (case_path("no_such_file.wrdata"), "No such file"),
    (case_path("garbled.wrdata"), "garbled"),
    (case_path("truncated.wrdata"), "truncated"),
    (case_path("missing_column.wrdata"), "missing column 'out_p'"),
])
def test_missing_or_garbled_input_fails(bad, why):
    for files in ((record("high"), bad), (bad, record("high"))):
        code, f, err = run("core", list(files))
        assert code == 1 and f == {} and why in err


def test_a_missing_level_column_fails():
    cols = synth.core_record(case("core_pair")["records"]["low"])
    del cols["vt2"]
    code, f, err = run("core", [record("high"), write(cols, "core-no-vt2.wrdata")])
    assert code == 1 and f == {} and "missing column 'vt2'" in err

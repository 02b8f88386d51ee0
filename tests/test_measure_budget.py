"""measure.budget: signed pair figures in both orders, the spread over seeds, bad input."""

import math

import pytest

import synth
from helpers import case, case_file, case_path, run, write
from measure import MeasureError
from measure.budget import amp_diff_pct, budget, closure, spread

PATTERN = "x,x,w,+,-,+,-,0,+,-,0,-"
PAIRS = ("after_minus_p5_m6", "after_zero_p8_m11")


def signed(name, key):
    code, f, err = run("budget", ["--pattern", PATTERN, case_file(name, key)])
    assert code == 0, err
    return f


def test_amp_diff_keeps_its_sign():
    assert amp_diff_pct(126.0, 120.0) == pytest.approx(6 / 123 * 100)
    assert amp_diff_pct(120.0, 126.0) == pytest.approx(-6 / 123 * 100)


@pytest.mark.parametrize("key, sign", [("plus_high", 1), ("plus_low", -1)])
def test_signed_amplitude_in_both_orders(key, sign):
    c = case("match_amp_orders")
    f = signed("match_amp_orders", key)
    tol = c["tolerance"]["amp_pct"]
    assert f["after_zero_p8_m11_amp_diff_pct"] == pytest.approx(sign * c["expect"][key], abs=tol)
    assert f[f"{PAIRS[0]}_amp_diff_pct"] == pytest.approx(0, abs=tol)
    assert f["amp_diff_pct"] == pytest.approx(sign * c["expect"][key] / 2, abs=tol)
    assert f["symbol_errors"] == 0


def test_signed_amplitude_of_a_low_minus():
    c = case("match_amp_orders")
    f = signed("match_amp_orders", "worst_first")
    # the - after a + (slot 6) is the low one, so the + leads
    assert f["after_minus_p5_m6_amp_diff_pct"] == pytest.approx(c["expect"]["worst_first"], abs=c["tolerance"]["amp_pct"])
    assert f["after_zero_p8_m11_amp_diff_pct"] > 0


@pytest.mark.parametrize("key, sign", [("plus_late", 1), ("plus_early", -1)])
def test_signed_skew_in_both_orders(key, sign):
    c = case("match_skew_orders")
    f = signed("match_skew_orders", key)
    tol = c["tolerance"]["skew_ps"]
    assert f["after_zero_p8_m11_skew_diff_ps"] == pytest.approx(sign * c["expect"][key], abs=tol)
    assert f["after_minus_p5_m6_skew_diff_ps"] == pytest.approx(0, abs=tol)


def test_missing_or_garbled_record_fails():
    for path in (case_path("no_such_file.wrdata"), case_path("garbled.wrdata"), case_path("truncated.wrdata")):
        code, f, err = run("budget", ["--pattern", PATTERN, path])
        assert code == 1 and f == {}, path


def test_paired_pulse_with_the_wrong_sign_fails():
    sig = dict(case("match_amp_orders")["files"]["plus_high"])
    sig["pulses"] = [dict(p, sign=1) if p["slot"] == 11 else p for p in sig["pulses"]]
    code, f, err = run("budget", ["--pattern", PATTERN, write(synth.signal(sig), "budget_wrong_sign.wrdata")])
    assert code == 1 and f == {} and "11" in err


# ---- spread over seeds ----

def records(values):
    """{config: {seed: amp}} -> records with one pair and amp = skew / 10."""
    return {c: {s: {"pair": {"amp": v, "skew": 10 * v}} for s, v in by_seed.items()} for c, by_seed in values.items()}


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_spread_sigma_and_worst_in_both_orders(order):
    values = dict(zip(order, (1.0, -5.0, 4.0)))
    stats = spread(records({"all": values}))["all"]
    assert stats["amp"]["sigma"] == pytest.approx(math.sqrt(((1 - 0) ** 2 + 25 + 16) / 2))
    assert stats["amp"]["worst"] == 5.0
    assert stats["amp"]["mean"] == pytest.approx(0.0)
    assert stats["skew"]["sigma"] == pytest.approx(10 * stats["amp"]["sigma"])


def test_spread_takes_the_mean_of_the_pairs():
    one = {"all": {1: {"a": {"amp": 1.0}, "b": {"amp": 3.0}}, 2: {"a": {"amp": -1.0}, "b": {"amp": -7.0}}}}
    stats = spread(one)["all"]["amp"]
    assert stats["mean"] == pytest.approx(-1.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(2) * 3)
    assert stats["worst"] == 7.0


@pytest.mark.parametrize("bad", [
    {"all": {1: 1.0, 2: 2.0}, "mirror": {1: 1.0, 3: 2.0}},
    {"all": {1: 1.0}},
    {"all": {1: 1.0, 2: float("nan")}},
    {},
])
def test_spread_needs_the_same_seeds_and_finite_figures(bad):
    with pytest.raises(MeasureError):
        spread(records(bad))


def test_spread_needs_the_same_pairs():
    bad = records({"all": {1: 1.0, 2: 2.0}})
    bad["all"][2] = {"other": {"amp": 1.0, "skew": 1.0}}
    with pytest.raises(MeasureError):
        spread(bad)


@pytest.mark.parametrize("order", [("g1", "g2"), ("g2", "g1")])
def test_budget_shares_and_rss(order):
    stats = {"all": {"amp": {"sigma": 2.0}}, "g1": {"amp": {"sigma": 1.0}}, "g2": {"amp": {"sigma": math.sqrt(3)}}}
    out = budget(stats, list(order))["amp"]
    assert out["share"] == pytest.approx({"g1": 0.25, "g2": 0.75})
    assert out["rss"] == pytest.approx(2.0)


def test_budget_without_spread_or_group_fails():
    with pytest.raises(MeasureError):
        budget({"all": {"amp": {"sigma": 0.0}}, "g1": {"amp": {"sigma": 1.0}}}, ["g1"])
    with pytest.raises(MeasureError):
        budget({"all": {"amp": {"sigma": 1.0}}}, ["g1"])


@pytest.mark.parametrize("swap", [False, True])
def test_closure_of_shifts_that_add_and_that_do_not(swap):
    # g1 and g2 shift by +1 / +2 and -1 / +1 from the nominal 0.5; all adds them up exactly in seed 1, 0.3 over in seed 2
    values = {"none": {1: 0.5, 2: 0.5}, "g1": {1: 1.5, 2: 2.5}, "g2": {1: -0.5, 2: 1.5}, "all": {1: 0.5, 2: 3.8}}
    parts = ["g2", "g1"] if swap else ["g1", "g2"]
    out = closure(records(values), parts)
    assert out["amp"] == pytest.approx(math.sqrt((0 + 0.3 ** 2) / 2))
    assert out["skew"] == pytest.approx(10 * out["amp"])
    with pytest.raises(MeasureError):
        closure(records({k: v for k, v in values.items() if k != "none"}), parts)

"""measure.pulse: every worst picked in both orders, 0 slots, optional columns."""

import math

import numpy as np
import pytest

from types import SimpleNamespace

import synth
from measure import MeasureError
from measure.pulse import carrier
from helpers import case, case_file, run, run_case, write


@pytest.mark.parametrize("order", ["first", "last"])
def test_every_worst_in_both_orders(order):
    name = f"worst_{order}"
    c = case(name)
    want, tol = c["expect"], c["tolerance"]
    code, f, err = run_case("pulse", name)
    assert code == 0, err
    assert f["symbol_errors"] == 0

    judged = (2, 3, 5, 6)
    assert f["peak_mv"] == pytest.approx(want["peak_mv"], rel=tol["peak_rel"])
    assert f["peak_mv"] == min(f[f"p{k}_peak_mv"] for k in judged) == f[f"p{want['least_peak_slot']}_peak_mv"]

    assert f["sigma_ns"] == pytest.approx(want["sigma_ns"], rel=tol["sigma_rel"])
    assert f["sigma_ns"] == f[f"p{want['largest_sigma_slot']}_sigma_ns"]
    assert f["bw10_mhz"] == pytest.approx(want["bw10_mhz"], rel=tol["bw10_rel"])
    assert f["bw10_mhz"] == f[f"p{want['largest_sigma_slot']}_bw10_mhz"]

    least_corr = want["least_corr_slot"]
    assert f["gauss_corr"] == f[f"p{least_corr}_gauss_corr"] < want["corr_of_least_max"]
    assert all(f[f"p{k}_gauss_corr"] > want["corr_of_others_min"] for k in judged if k != least_corr)

    assert f["zero_slot_db"] == pytest.approx(want["zero_slot_db"], abs=tol["zero_db"])
    mean = np.mean([f[f"p{k}_peak_mv"] for k in judged])
    assert f["zero_slot_db"] == pytest.approx(20 * math.log10(f[f"p{want['largest_zero_slot']}_peak_mv"] / mean),
                                              abs=1e-4)

    assert f["supply_mw"] == pytest.approx(want["supply_mw"], rel=tol["supply_rel"])
    assert f["mirror_headroom_mv"] == pytest.approx(want["mirror_headroom_mv"], abs=tol["headroom_mv"])
    assert f["tail_min_ma"] == pytest.approx(want["tail_min_ma"], abs=tol["tail_ma"])


def test_optional_columns_absent_print_nothing():
    cols = synth.signal(case("worst_first")["signal"])
    for name in ("ptot", "hr_p", "hr_n", "it_p", "it_n"):
        del cols[name]
    code, f, err = run("pulse", ["--pattern", case("worst_first")["pattern"], write(cols, "bare.wrdata")])
    assert code == 0, err
    assert not {"supply_mw", "mirror_headroom_mv", "tail_min_ma"} & set(f)
    assert {"symbol_errors", "peak_mv", "bw10_mhz", "sigma_ns", "gauss_corr", "zero_slot_db"} <= set(f)


def test_optional_column_without_its_partner_fails():
    cols = synth.signal(case("worst_first")["signal"])
    del cols["hr_n"]
    code, f, err = run("pulse", ["--pattern", case("worst_first")["pattern"], write(cols, "hr_p_only.wrdata")])
    assert code == 1 and f == {} and "hr_n" in err


@pytest.mark.parametrize("name", ["zero_ring_under", "zero_ring_over"])
def test_zero_slot_ring_under_and_over_ten_percent(name):
    c = case(name)
    code, f, err = run_case("pulse", name)
    assert code == 0, err
    assert f["symbol_errors"] == c["expect"]["symbol_errors"]
    assert f["zero_slot_db"] == pytest.approx(c["expect"]["zero_slot_db"], abs=c["tolerance"]["zero_db"])
    assert ("slot 3 (0)" in err) == (c["expect"]["symbol_errors"] == 1)


def test_missing_pulse_and_wrong_sign_are_symbol_errors():
    c = case("worst_first")
    sig = dict(c["signal"])
    # slot 3 (-) sent as +; slot 5 (-) sent at a third of its size
    sig["pulses"] = [dict(p, sign=1) if p["slot"] == 3 else
                     dict(p, gauss=dict(p["gauss"], amp_mv=40.0)) if p["slot"] == 5 else p
                     for p in sig["pulses"]]
    code, f, err = run("pulse", ["--pattern", c["pattern"], write(synth.signal(sig), "two_errors.wrdata")])
    assert code == 0, err
    assert f["symbol_errors"] == 2
    assert f["p3_sign"] == 1 and "slot 3 (-): read +" in err and "slot 5 (-): peak" in err
    assert f["peak_mv"] == pytest.approx(f["p5_peak_mv"]) and f["p5_peak_mv"] < 41


@pytest.mark.parametrize("order", [(0.6, 1.4), (1.4, 0.6)])
def test_carrier_between_pulses_is_the_largest_steady_tone(order):
    c = case("worst_first")
    sig = dict(c["signal"])
    # a steady LO tone after the + of slot 2 and the - of slot 3, and a larger
    # one in the 0 slot 4, which is not a transmitting slot
    shelves = {2: order[0], 3: order[1], 4: 3.0}
    sig["pulses"] = [dict(p, shelf={"amp_mv": shelves[p["slot"]], "from_ns": 6.0, "to_ns": 8.0})
                     if p["slot"] in shelves else p for p in sig["pulses"]]
    code, f, err = run("pulse", ["--pattern", c["pattern"], write(synth.signal(sig), f"carrier_{order[0]}.wrdata")])
    assert code == 0, err
    assert f["carrier_mv"] == pytest.approx(1.4, rel=0.02)
    assert f["p2_carrier_mv"] == pytest.approx(order[0], rel=0.02)
    assert f["p3_carrier_mv"] == pytest.approx(order[1], rel=0.02)
    assert f["p5_carrier_mv"] < 0.01


def test_carrier_needs_a_window_inside_the_slot():
    # a 7 ns period leaves no room for the 6.5 to 7.5 ns window
    t = np.arange(0, 20e-9, 1e-12)
    slot = SimpleNamespace(index=0, edge=1e-9, stop=8e-9)
    train = SimpleNamespace(slots=[slot], t_env=t, e=np.ones_like(t) * 1e-3)
    with pytest.raises(MeasureError, match="no window"):
        carrier(train, [0])
    slot.stop = 9.013e-9
    assert carrier(train, [0])[0] == pytest.approx(1e-3)


# ---- edge glitch ----

def glitch(key):
    return run_case("pulse", "edge_glitch", key)


@pytest.mark.parametrize("key", ["large_first", "large_last"])
def test_edge_glitch_picks_the_largest_burst_in_both_orders(key):
    c = case("edge_glitch")
    want, tol = c["expect"], c["tolerance"]["mv_rel"]
    code, f, err = glitch(key)
    assert code == 0, err
    assert f["symbol_errors"] == 0
    large = want["large_slot"][key]
    assert f["edge_glitch_mv"] == f[f"p{large}_edge_glitch_mv"]
    assert f["edge_glitch_mv"] == pytest.approx(want["edge_glitch_mv"], rel=tol)
    # every other slot that is not x reads the 1.5 mV burst, pulse or not;
    # the 6 mV bursts of the x slots are not read at all
    others = [k for k, tok in enumerate(c["pattern"].split(",")) if tok != "x" and k != large]
    assert len(others) == 6
    for k in others:
        assert f[f"p{k}_edge_glitch_mv"] == pytest.approx(want["other_mv"], rel=tol), k
    assert "p0_edge_glitch_mv" not in f and "p1_edge_glitch_mv" not in f


def test_edge_glitch_of_pulses_alone_is_their_own_small_tail():
    c = case("edge_glitch")
    code, f, err = glitch("pulses_only")
    assert code == 0, err
    assert f["edge_glitch_mv"] < c["expect"]["pulses_only_max_mv"]
    assert f["p5_edge_glitch_mv"] < 1e-3 and f["p7_edge_glitch_mv"] < 1e-3


def test_edge_glitch_needs_its_window():
    c = case("edge_glitch")
    cols = synth.signal(c["files"]["large_last"])
    # the file stops 0.3 ns after the last edge: the last slot does not fit
    stop = synth.edges_of(dict(c["files"]["large_last"]))[8] + 0.3e-9
    cut = {n: v[cols["time"] <= stop] for n, v in cols.items()}
    code, f, err = run("pulse", ["--pattern", c["pattern"], write(cut, "glitch_cut.wrdata")])
    assert code == 1 and f == {}, err


def test_heating_slot_is_not_judged():
    # slot 0 of the gaussian case carries no pulse: as an h it is not read,
    # as a + it is read and fails
    code, f, err = run("pulse", ["--pattern", "h,w,+,-", case_file("gaussian")])
    assert code == 0, err
    assert f["symbol_errors"] == 0 and "p0_peak_mv" not in f and "p0_edge_glitch_mv" not in f
    code, f, err = run("pulse", ["--pattern", "+,w,+,-", case_file("gaussian")])
    assert code == 1 and f == {}

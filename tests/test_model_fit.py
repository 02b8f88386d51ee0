"""model.fit and model.bench's readers: known answers, both orders, bad input."""

import math

import numpy as np
import pytest

from measure import F_LO, T_LO, MeasureError
from model import bench, fit

VT2 = 0.0517


# ---------------------------------------------------------------- tones

def test_tone_reads_amplitude_phase_and_mean():
    t = np.linspace(0, 40 * T_LO, 40 * 97 + 1)
    x = 1e-3 + 2.5e-3 * np.cos(2 * np.pi * F_LO * t + 0.7)
    amp, mean = fit.settled_tone(t, x, 16)
    assert abs(amp) == pytest.approx(2.5e-3, rel=1e-3)
    assert np.angle(amp) == pytest.approx(0.7, abs=2e-3)
    assert mean == pytest.approx(1e-3, rel=1e-3)


def test_tone_fails_while_settling_and_outside_the_data():
    t = np.linspace(0, 40 * T_LO, 40 * 97 + 1)
    growing = (t / t[-1]) * np.cos(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError, match="settling"):
        fit.settled_tone(t, growing, 16)
    with pytest.raises(MeasureError):
        fit.settled_tone(t, np.cos(2 * np.pi * F_LO * t), 64)


# ---------------------------------------------------------------- pair law

def split(vd, current, ree):
    """y of VT2 atanh(y) + I R_ee y = vd, by bisection on atanh(y)."""
    lo, hi = -40.0, 40.0
    for _ in range(200):
        x = 0.5 * (lo + hi)
        if VT2 * x + current * ree * math.tanh(x) > vd:
            hi = x
        else:
            lo = x
    return math.tanh(0.5 * (lo + hi))


def test_the_synthetic_split_solves_the_law():
    y = split(1.0 * VT2, 3e-3, 5.0)
    assert VT2 * math.atanh(y) + 3e-3 * 5.0 * y == pytest.approx(1.0 * VT2, rel=1e-9)
    assert split(1.0 * VT2, 3e-3, 0.0) == pytest.approx(math.tanh(1.0), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_law_recovers_ree_and_voff_in_both_orders(order):
    points = [(1e-3, 4.2), (5e-3, 4.2)][::order]
    (i1, _), (i2, _) = points
    y1, y2 = split(0.95 * VT2, i1, 4.2), split(0.95 * VT2, i2, 4.2)
    ree, voff = fit.pair_law(i1, y1, i2, y2, VT2)
    assert ree == pytest.approx(4.2, rel=1e-6)
    assert voff == pytest.approx(0.95, rel=1e-6)


def test_pair_law_sign_for_pair_n():
    y1, y2 = split(-1.05 * VT2, 1e-3, 3.0), split(-1.05 * VT2, 5e-3, 3.0)
    ree, voff = fit.pair_law(1e-3, y1, 5e-3, y2, VT2)
    assert ree == pytest.approx(3.0, rel=1e-6) and voff == pytest.approx(-1.05, rel=1e-6)


@pytest.mark.parametrize("args", [(1e-3, 1.0, 5e-3, 0.6), (1e-3, 0.7, 1e-3, 0.7), (-1e-3, 0.7, 5e-3, 0.6),
                                  (1e-3, float("nan"), 5e-3, 0.6), (1e-3, 0.6, 5e-3, 0.7)])
def test_pair_law_rejects_bad_points(args):
    with pytest.raises(MeasureError):
        fit.pair_law(*args, VT2)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_law_at_bases_recovers_ree_and_the_own_offset(order):
    # bases carry 0.98 and 0.91 (units of 2kT/q) at the two currents; the pair adds -0.02
    points = [(1.2e-3, 0.98), (4.8e-3, 0.91)][::order]
    (i1, vd1), (i2, vd2) = points
    y1, y2 = split((vd1 - 0.02) * VT2, i1, 4.5), split((vd2 - 0.02) * VT2, i2, 4.5)
    ree, dv = fit.pair_law_at_bases(i1, y1, vd1, i2, y2, vd2, VT2)
    assert ree == pytest.approx(4.5, rel=1e-6)
    assert dv == pytest.approx(-0.02, abs=1e-9)


def test_pair_law_at_bases_for_pair_n_and_bad_offsets():
    y1, y2 = split((-1.0 + 0.06) * VT2, 1.2e-3, 4.2), split((-1.02 + 0.06) * VT2, 4.8e-3, 4.2)
    ree, dv = fit.pair_law_at_bases(1.2e-3, y1, -1.0, 4.8e-3, y2, -1.02, VT2)
    assert ree == pytest.approx(4.2, rel=1e-6) and dv == pytest.approx(0.06, abs=1e-9)
    with pytest.raises(MeasureError):
        fit.pair_law_at_bases(1.2e-3, y1, float("nan"), 4.8e-3, y2, -1.02, VT2)


# ---------------------------------------------------------------- tanks and driver

def rlc(f, r, l, c):
    w = 2 * np.pi * f
    return 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


def test_tank_rlc_known_answer():
    f = np.linspace(1e9, 8e9, 7001)
    got = fit.tank_rlc(f, rlc(f, 150.0, 2.0e-9, 0.8e-12))
    assert got["r"] == pytest.approx(150.0, rel=1e-4)
    assert got["l"] == pytest.approx(2.0e-9, rel=2e-3)
    assert got["c"] == pytest.approx(0.8e-12, rel=2e-3)
    assert got["f0"] == pytest.approx(1 / (2 * math.pi * math.sqrt(2.0e-9 * 0.8e-12)), rel=1e-4)


def test_tank_rlc_fails_at_the_sweep_edge_and_on_garbage():
    f = np.linspace(5e9, 8e9, 301)
    with pytest.raises(MeasureError):
        fit.tank_rlc(f, rlc(f, 150.0, 2.0e-9, 0.8e-12))
    g = np.linspace(1e9, 8e9, 301)
    z = rlc(g, 150.0, 2.0e-9, 0.8e-12)
    z[100] = np.nan
    with pytest.raises(MeasureError):
        fit.tank_rlc(g, z)


def test_chain_bandwidth_of_a_known_tank():
    f = np.linspace(0.5e9, 12e9, 23001)
    r, l, c = 100.0, 2.0e-9, 0.8e-12
    got = fit.chain(f, rlc(f, r, l, c))
    # |Z|^2 falls to a tenth where Q (f/f0 - f0/f) = +-3
    assert got["bw10"] == pytest.approx(3 / (2 * math.pi * r * c), rel=2e-3)
    assert got["peak"] == pytest.approx(r, rel=1e-4)


def test_follower_gain_inverts_the_highpass():
    network = dict(r_ef=5.0, c1=1.6e-12, l2=3.0e-9, r_l2=7.5, c_rf=100e-15)
    h = abs(fit.highpass(F_LO, **network))
    assert 0.5 < h < 2
    assert fit.follower_gain(0.9 * h, **network) == pytest.approx(0.9, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.follower_gain(float("nan"), **network)


# ---------------------------------------------------------------- triangle

def test_ramp_shape_known_answer():
    t = np.linspace(0, 8, 4001)
    r = fit.triangle(t, -4.7, 1.0, 2.5, 2.9, 2.7, -0.45, 0.3)
    got = fit.ramp_shape(t, r, -4.7)
    assert got["slope_up"] == pytest.approx(2.5, rel=1e-3)
    assert got["slope_down"] == pytest.approx(2.7, rel=1e-3)
    assert got["r_turn"] == pytest.approx(-4.7 + 2.5 * 1.9, abs=5e-3)
    assert got["r_top"] == pytest.approx(-0.45, abs=5e-3)
    assert got["w_top"] == pytest.approx(0.3, rel=1e-2)


def test_ramp_shape_rejects_two_triangles_and_flat_input():
    t = np.linspace(0, 16, 8001)
    one = fit.triangle(t, -4.7, 1.0, 2.5, 2.9, 2.7, -0.45, 0.3)
    two = np.maximum(one, fit.triangle(t, -4.7, 9.0, 2.5, 10.9, 2.7, -0.45, 0.3))
    with pytest.raises(MeasureError):
        fit.ramp_shape(t, two, -4.7)
    with pytest.raises(MeasureError):
        fit.ramp_shape(t, np.full(t.size, -4.7), -4.7)


# ---------------------------------------------------------------- bench readers

def split_text(skip=None, garble=None):
    lines = []
    for level in ("2.1", "7.8"):
        for config in ("both", "p", "n"):
            if (level, config) == skip:
                continue
            values = "1e-3 1.1e-3 0.05 -0.05 0.0517"
            if (level, config) == garble:
                values = "1e-3 x 0.05 -0.05 0.0517"
            lines.append(f"split_{level}_{config} = {values}")
    return "noise\n" + "\n".join(lines) + "\n"


def test_split_lines_read_six_points_and_fail_on_missing_or_garbled_ones():
    ops = bench.split_lines(split_text())
    assert len(ops) == 6 and ops[("7.8", "n")] == [1e-3, 1.1e-3, 0.05, -0.05, 0.0517]
    with pytest.raises(bench.BenchError):
        bench.split_lines(split_text(skip=("2.1", "p")))
    with pytest.raises(bench.BenchError):
        bench.split_lines(split_text(garble=("7.8", "both")))
    with pytest.raises(bench.BenchError):
        bench.split_lines(split_text() + "split_2.1_p = 1 2 3 4 5\n")


def test_lo_average_takes_out_the_lo_and_keeps_the_slope():
    t = fit.DT * np.arange(20 * 256)
    x = 3.0 * t / t[-1] + 0.2 * np.cos(2 * np.pi * F_LO * t)
    t_avg, avg = fit.lo_average(t, x)
    assert np.max(np.abs(avg - 3.0 * t_avg / t[-1])) < 1e-9
    with pytest.raises(MeasureError):
        fit.lo_average(t[::2], x[::2])


def test_read_sweep_fails_on_garbled_or_missing_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("frequency a b\n1e9 1 2\n2e9 3 4\n3e9 5 6\n")
    assert list(bench.read_sweep(good)["b"]) == [2, 4, 6]
    bad = tmp_path / "bad.dat"
    bad.write_text("frequency a b\n1e9 1 2\n2e9 x 4\n3e9 5 6\n")
    with pytest.raises(bench.BenchError):
        bench.read_sweep(bad)
    with pytest.raises(bench.BenchError):
        bench.read_sweep(tmp_path / "absent.dat")


def test_trouble_lines_pass_only_the_kit_nan_note():
    from model.bench import KIT_NAN_NOTE, trouble
    log = f"Note: Starting dynamic gmin stepping\n\n{KIT_NAN_NOTE}\nNo. of Data Rows : 10\n"
    assert trouble(log) == []
    assert trouble(log + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") != []
    assert trouble("v(x) = nan\n") == ["v(x) = nan"]
    assert trouble(f"{KIT_NAN_NOTE} Error: gmin stepping failed\n") != []

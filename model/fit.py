"""Parameters of the model from block simulations: tones, the pair law, the
tanks' R, L and C, and the driver's gain."""

import math

import numpy as np
from scipy import optimize

from measure import DT, F_LO, SAMPLES_PER_LO, T_LO, MeasureError
from measure.envelope import resample

R_LOAD = 50.0
SETTLE_PCT = 0.5


# ---------------------------------------------------------------- tones

def tone(t, x, start, cycles):
    """Complex amplitude of x at F_LO over `cycles` LO periods from start
    (x = a cos(w t + phi) gives a exp(j phi)), and the mean of x."""
    stop = start + cycles * T_LO
    if cycles < 1 or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"tone window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the data")
    n = cycles * SAMPLES_PER_LO
    tk = start + DT * np.arange(n)
    xk = resample(t, x, tk)
    return complex(2.0 / n * np.sum(xk * np.exp(-2j * np.pi * F_LO * tk))), float(np.mean(xk))


def lo_average(t, x):
    """x averaged over one LO period on the uniform grid t (DT steps), which
    takes out the LO's ripple; (times of the averages, averages)."""
    if t.size <= SAMPLES_PER_LO or abs((t[1] - t[0]) / DT - 1) > 1e-6:
        raise MeasureError("LO average: needs a DT grid longer than one LO period")
    csum = np.concatenate([[0.0], np.cumsum(x)])
    avg = (csum[SAMPLES_PER_LO:] - csum[:-SAMPLES_PER_LO]) / SAMPLES_PER_LO
    return t[:avg.size] + (SAMPLES_PER_LO - 1) / 2 * DT, avg


def settled_tone(t, x, cycles):
    """tone() over the last `cycles` LO periods; its two halves must agree
    within SETTLE_PCT of the whole."""
    if cycles < 2 or cycles % 2:
        raise MeasureError("cycles must be even and at least 2")
    start = t[-1] * (1 - 1e-12) - cycles * T_LO
    whole, mean = tone(t, x, start, cycles)
    if not abs(whole) > 0:
        raise MeasureError("no component at the LO")
    first, _ = tone(t, x, start, cycles // 2)
    second, _ = tone(t, x, start + cycles // 2 * T_LO, cycles // 2)
    if abs(abs(second) - abs(first)) / abs(whole) * 100 > SETTLE_PCT:
        raise MeasureError(f"LO amplitude still settling: halves {abs(first):.4g} and {abs(second):.4g}")
    return whole, mean


# ---------------------------------------------------------------- triangle

RAMP_FLOOR = -4.2       # fit only where r is above this, clear of the rest clamp
RAMP_RMS = 0.1          # largest rms misfit in r before the shape counts as wrong


def ceiling(s, r_top, w_top):
    """Smooth min(s, r_top) of width w_top: the transconductor's bend at the top."""
    return r_top - w_top * np.logaddexp(0.0, (r_top - s) / w_top)


def triangle(t, rest, t_start, slope_up, t_turn, slope_down, r_top, w_top):
    """r(t) of the model's ramp: from rest at t_start up at slope_up, turned
    at t_turn, down at slope_down to rest, seen through ceiling()."""
    s_turn = rest + slope_up * (t_turn - t_start)
    s = np.where(t < t_turn, rest + slope_up * (t - t_start), s_turn - slope_down * (t - t_turn))
    return ceiling(np.maximum(s, rest), r_top, w_top)


def ramp_shape(t, r, rest):
    """Slopes (per ns), turn level, ceiling and its width of one triangle
    r(t) (t in ns) above RAMP_FLOOR, by least squares."""
    t, r = np.asarray(t, dtype=float), np.asarray(r, dtype=float)
    if t.size != r.size or t.size < 20 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(r))):
        raise MeasureError("ramp: needs at least 20 finite samples")
    above = np.flatnonzero(r > RAMP_FLOOR)
    if above.size < 10 or not rest < RAMP_FLOOR:
        raise MeasureError("ramp: no triangle above the rest level")
    first, last = above[0], above[-1]
    if np.any(r[first:last + 1] <= RAMP_FLOOR) or last == t.size - 1 or first == 0:
        raise MeasureError("ramp: needs exactly one whole triangle in the window")
    tw, rw = t[first:last + 1], r[first:last + 1]
    k = int(np.argmax(rw))
    up = (rw[k] - rw[0]) / (tw[k] - tw[0])
    down = (rw[k] - rw[-1]) / (tw[-1] - tw[k])
    if not (up > 0 and down > 0):
        raise MeasureError("ramp: the triangle does not rise and fall")
    start = [tw[0] - (rw[0] - rest) / up, up, tw[k], down, rw[k] + 0.1, 0.2]

    def misfit(p):
        return triangle(tw, rest, p[0], p[1], p[2], p[3], p[4], abs(p[5]) + 1e-3) - rw

    res = optimize.least_squares(misfit, start, x_scale=[0.1, 1, 0.1, 1, 0.1, 0.1])
    t_start, slope_up, t_turn, slope_down, r_top, w_top = res.x
    w_top = abs(w_top) + 1e-3
    rms = float(np.sqrt(np.mean(res.fun ** 2)))
    if not res.success or rms > RAMP_RMS or slope_up <= 0 or slope_down <= 0:
        raise MeasureError(f"ramp: no clipped triangle fits (rms {rms:.3g})")
    return {"slope_up": slope_up, "slope_down": slope_down, "r_turn": rest + slope_up * (t_turn - t_start),
            "r_top": r_top, "w_top": w_top, "t_start": t_start, "rms": rms}


# ---------------------------------------------------------------- pair law

def pair_law(i1, y1, i2, y2, vt2, step=0.0):
    """(R_ee, Voff) from one pair's split y at two tail currents:
    vt2 atanh(y) + I R_ee y = Voff vt2 at the first point and
    (Voff + step) vt2 at the second. vt2 is 2kT/q. Voff takes the sign of y
    (negative for pair N)."""
    for name, v in (("i1", i1), ("i2", i2), ("vt2", vt2)):
        if not (math.isfinite(v) and v > 0):
            raise MeasureError(f"pair law: {name} = {v} is not a positive number")
    for name, y in (("y1", y1), ("y2", y2)):
        if not (math.isfinite(y) and abs(y) < 1):
            raise MeasureError(f"pair law: split {name} = {y} is outside (-1, 1)")
    den = i1 * y1 - i2 * y2
    if abs(den) < 1e-3 * max(abs(i1 * y1), abs(i2 * y2)):
        raise MeasureError("pair law: the two points do not separate R_ee (same I y)")
    ree = vt2 * (math.atanh(y2) - math.atanh(y1) - step) / den
    voff = math.atanh(y1) + i1 * ree * y1 / vt2
    if ree < 0:
        raise MeasureError(f"pair law: negative R_ee {ree:.4g} ohm (split grows with current)")
    return ree, voff


def pair_law_at_bases(i1, y1, vd1, i2, y2, vd2, vt2):
    """(R_ee, dv) from one pair's split y at two tail currents, with the
    offset vd measured at its bases (units of vt2) at each:
    vt2 atanh(y) + I R_ee y = (vd + dv) vt2  at both points. dv is the
    pair's own offset, beyond what its bases carry."""
    for name, v in (("vd1", vd1), ("vd2", vd2)):
        if not math.isfinite(v):
            raise MeasureError(f"pair law: {name} = {v} is not a number")
    ree, shift = pair_law(i1, y1, i2, y2, vt2, vd2 - vd1)
    return ree, shift - vd1


def split_of(line_current, tail_current):
    """y = 2 a - 1 of a pair whose a collector carries line_current of its tail."""
    if not tail_current > 0:
        raise MeasureError(f"tail current {tail_current} is not positive")
    return 2 * line_current / tail_current - 1


# ---------------------------------------------------------------- tanks

def peak_of(f, mag):
    """(f_pk, mag_pk): the largest sample refined by a parabola through it
    and its neighbours; fails at the sweep's edge."""
    k = int(np.argmax(mag))
    if k == 0 or k == mag.size - 1:
        raise MeasureError("the peak lies at the sweep's edge")
    y0, y1, y2 = mag[k - 1], mag[k], mag[k + 1]
    den = y0 - 2 * y1 + y2
    p = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    return float(f[k] + p * (f[k + 1] - f[k])), float(y1 - 0.25 * (y0 - y2) * p)


def band(f, mag, level):
    """(f_low, f_high) where mag crosses level on each side of its peak,
    interpolated linearly; fails if a side never crosses."""
    k = int(np.argmax(mag))
    below = mag < level
    hi = np.flatnonzero(below[k:])
    lo = np.flatnonzero(below[:k + 1][::-1])
    if hi.size == 0 or lo.size == 0:
        raise MeasureError("the response does not fall to the level inside the sweep")
    j = k + hi[0]
    f_hi = f[j - 1] + (f[j] - f[j - 1]) * (mag[j - 1] - level) / (mag[j - 1] - mag[j])
    j = k - lo[0]
    f_lo = f[j] + (f[j + 1] - f[j]) * (level - mag[j]) / (mag[j + 1] - mag[j])
    return float(f_lo), float(f_hi)


def tank_rlc(f, z):
    """Parallel R, L, C of a tank from its impedance: R the peak |Z|, C from
    the -3 dB width (1 / (2 pi R C)), L from the centre."""
    mag = np.abs(np.asarray(z))
    f = np.asarray(f, dtype=float)
    if f.size < 5 or mag.size != f.size or not np.all(np.isfinite(mag)) or np.any(np.diff(f) <= 0):
        raise MeasureError("tank: needs at least five finite points on a rising frequency grid")
    f0, zpk = peak_of(f, mag)
    f_lo, f_hi = band(f, mag, zpk / math.sqrt(2))
    width = f_hi - f_lo
    c = 1 / (2 * math.pi * zpk * width)
    l = 1 / ((2 * math.pi * f0) ** 2 * c)
    return {"r": zpk, "l": l, "c": c, "f0": f0, "bw3": width}


def at_lo(f, h):
    """h (complex) at F_LO, interpolated linearly between sweep points."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= F_LO <= f[-1]:
        raise MeasureError("the sweep does not cover the LO")
    h = np.asarray(h)
    return complex(np.interp(F_LO, f, h.real), np.interp(F_LO, f, h.imag))


def chain(f, h):
    """Centre, peak |h| and -10 dB bandwidth (power) of a transfer h(f)."""
    mag = np.abs(np.asarray(h))
    f0, pk = peak_of(np.asarray(f, dtype=float), mag)
    f_lo, f_hi = band(np.asarray(f, dtype=float), mag, pk / math.sqrt(10))
    return {"f0": f0, "peak": pk, "bw10": f_hi - f_lo}


# ---------------------------------------------------------------- driver

def highpass(f, r_ef, c1, l2, r_l2, c_rf, r_load=R_LOAD):
    """rf_out over the follower's open-circuit voltage: r_ef, then C1 in
    series, then L2 (with its series R), c_rf and the load to ground."""
    w = 2 * math.pi * f
    y_load = 1 / (r_l2 + 1j * w * l2) + 1j * w * c_rf + 1 / r_load
    z_load = 1 / y_load
    return z_load / (r_ef + 1 / (1j * w * c1) + z_load)


def follower_gain(drv_gain, **network):
    """The follower's voltage gain that gives the measured |rf_out / out_p|
    at F_LO through the model's own high-pass."""
    if not (math.isfinite(drv_gain) and drv_gain > 0):
        raise MeasureError(f"driver gain {drv_gain} is not a positive number")
    return drv_gain / abs(highpass(F_LO, **network))

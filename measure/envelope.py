"""Envelope, slots and pulse figures (architecture section 10, DR-2, DR-4).

Every function takes and returns plain numpy arrays in SI units (s, V, Hz).
"""

from dataclasses import dataclass

import numpy as np
from scipy import fft, optimize

from . import DT, F_LO, MeasureError

TOKENS = "xhw+-0"           # settling, heating (+, not read), warm-up (+), plus, minus, off
MIN_CLOCK_SWING = 0.05      # V: a prf_clk with less swing has no edges to find


# ---------------------------------------------------------------- grid

def uniform_grid(t_start, t_stop, dt=DT):
    """t_k = t_start + k dt for every k with t_k <= t_stop."""
    n = int(np.floor((t_stop - t_start) / dt)) + 1
    return t_start + dt * np.arange(n)


def resample(t, y, grid):
    """y linearly interpolated from the (non-uniform) times t onto grid."""
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError("resampling grid runs outside the data")
    return np.interp(grid, t, y)


# ---------------------------------------------------------------- clock

def rising_edges(t, v):
    """Times of the rising crossings of the clock's midpoint (min + max)/2.

    Each crossing is interpolated linearly between the two samples around
    it. A crossing counts only if the clock was in its lower quarter since
    the last edge and reaches its upper quarter before the next crossing,
    so a glitch at the midpoint makes no edge.
    """
    lo, hi = float(np.min(v)), float(np.max(v))
    swing = hi - lo
    if swing < MIN_CLOCK_SWING:
        raise MeasureError(f"prf_clk swings {swing * 1e3:.3g} mV: no edges")
    mid = lo + swing / 2
    low_q, high_q = lo + swing / 4, hi - swing / 4

    up = np.flatnonzero((v[:-1] < mid) & (v[1:] >= mid))
    down = np.flatnonzero((v[:-1] >= mid) & (v[1:] < mid))
    crossings = np.sort(np.concatenate([up, down]))
    edges, last = [], 0
    for i in up:
        nxt = crossings[crossings > i]
        stop = nxt[0] + 1 if nxt.size else v.size
        if np.min(v[last:i + 1]) <= low_q and np.max(v[i + 1:stop]) >= high_q:
            edges.append(t[i] + (mid - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
            last = i + 1
    return np.array(edges)


# ---------------------------------------------------------------- envelope

def demodulate(t, x, f_lo=F_LO):
    """Complex envelope e(t) = boxcar_T_LO( 2 x(t) exp(-j 2 pi f_lo t) ).

    t is a uniform grid whose step divides one LO period exactly; the
    boxcar spans exactly ONE LO period (N samples), which nulls the 2 f_lo
    term and the DC term of x. Output sample k is the mean of inputs
    k .. k+N-1 and sits at their centre, t_k + (N-1)/2 dt, so the envelope
    is not delayed. x = a cos(w t + phi) gives e = a exp(j phi).
    """
    dt = t[1] - t[0]
    n = int(round(1.0 / (f_lo * dt)))
    if abs(n * dt * f_lo - 1.0) > 1e-9:
        raise MeasureError("grid step does not divide the LO period")
    if t.size <= n:
        raise MeasureError("data shorter than one LO period")
    mixed = 2.0 * x * np.exp(-2j * np.pi * f_lo * t)
    csum = np.concatenate([[0.0], np.cumsum(mixed)])
    e = (csum[n:] - csum[:-n]) / n
    t_env = t[:e.size] + (n - 1) / 2 * dt
    return t_env, e


# ---------------------------------------------------------------- slots

@dataclass
class Slot:
    index: int      # position in the pattern, 0 = first edge
    token: str      # one of TOKENS
    edge: float     # s, the rising edge that opens the slot
    stop: float     # s, the next edge (or edge + median period)


def parse_pattern(text):
    """'x,w,+,-,0' -> ['x', 'w', '+', '-', '0']; exactly one warm-up w."""
    tokens = [tok.strip() for tok in text.split(",")]
    bad = [tok for tok in tokens if tok not in TOKENS or len(tok) != 1]
    if bad:
        raise MeasureError(f"pattern: unknown token(s) {bad}; use x, h, w, +, -, 0")
    if tokens.count("w") != 1:
        raise MeasureError("pattern: needs exactly one warm-up token w (the phase reference)")
    return tokens


def make_slots(edges, tokens, t_first, t_last):
    """One Slot per token: slot k runs from edge k to edge k+1.

    The last slot, if no edge follows it, ends one median period after its
    edge. Every slot must lie inside [t_first, t_last].
    """
    if edges.size < len(tokens) or edges.size < 2:
        raise MeasureError(f"prf_clk has {edges.size} rising edges for {len(tokens)} pattern tokens")
    period = float(np.median(np.diff(edges)))
    slots = []
    for k, token in enumerate(tokens):
        stop = edges[k + 1] if k + 1 < edges.size else edges[k] + period
        if edges[k] < t_first or stop > t_last:
            raise MeasureError(f"slot {k} ({edges[k] * 1e9:.3f} to {stop * 1e9:.3f} ns) does not fit inside the data")
        slots.append(Slot(k, token, float(edges[k]), float(stop)))
    return slots


def in_slot(t, slot):
    """Boolean mask of the times inside [slot.edge, slot.stop)."""
    return (t >= slot.edge) & (t < slot.stop)


# ---------------------------------------------------------------- pulse figures

@dataclass
class Pulse:
    slot: Slot
    peak: float         # V, max |e| in the slot (DR-2: never a projection)
    t_peak: float       # s from the slot's edge
    phasor: complex     # e at t_peak
    centroid: float     # s from the slot's edge, energy centroid (DR-4)


def energy_centroid(t, e):
    """sum(t |e|^2) / sum(|e|^2) (DR-4: never the amplitude-weighted one)."""
    w = np.abs(e) ** 2
    total = np.sum(w)
    if not total > 0:
        raise MeasureError("envelope has no energy: centroid undefined")
    return float(np.sum(t * w) / total)


def pulse_in_slot(t_env, e, slot):
    """Peak, its time and phasor, and the energy centroid of one slot."""
    m = in_slot(t_env, slot)
    if np.count_nonzero(m) < 2:
        raise MeasureError(f"slot {slot.index} holds no envelope samples")
    t, es = t_env[m] - slot.edge, e[m]
    k = int(np.argmax(np.abs(es)))
    peak = float(np.abs(es[k]))
    centroid = energy_centroid(t, es) if peak > 0 else float("nan")
    return Pulse(slot, peak, float(t[k]), complex(es[k]), centroid)


def projection_cos(phasor, ref):
    """cos of the angle between a pulse's phasor and the reference:
    Re(e(t_pk) conj(ref)) / (|e(t_pk)| |ref|)."""
    den = abs(phasor) * abs(ref)
    if den == 0:
        return float("nan")
    return (phasor * np.conj(ref)).real / den


def gaussian_fit(t, e):
    """(corr, t0, sigma): the Gaussian g = exp(-(t-t0)^2 / (2 sigma^2)) that
    maximises the energy-equalised correlation

        corr = sum(|e| g) / sqrt(sum(|e|^2) sum(g^2))

    over the given samples. A coarse grid over t0 (slot span, 25 ps) and
    sigma (50 ps to 4 ns) on every 16th sample picks the start; Nelder-Mead
    on all samples refines it.
    """
    a = np.abs(e)
    energy = np.sum(a ** 2)
    if not energy > 0:
        raise MeasureError("envelope has no energy: no Gaussian fit")
    ns = 1e-9

    def corr(ti, ai, t0, sigma):
        g = np.exp(-0.5 * ((ti - t0) / sigma) ** 2)
        gg = np.sum(g ** 2)
        return np.sum(ai * g) / np.sqrt(np.sum(ai ** 2) * gg) if gg > 0 else 0.0

    tc, ac = t[::16], a[::16]
    t0_grid = np.arange(t[0], t[-1], 25e-12)
    best = (-1.0, None, None)
    for sigma in np.geomspace(0.05 * ns, 4 * ns, 40):
        g = np.exp(-0.5 * ((tc[None, :] - t0_grid[:, None]) / sigma) ** 2)
        c = (g @ ac) / np.sqrt(np.sum(ac ** 2) * np.sum(g ** 2, axis=1))
        i = int(np.argmax(c))
        if c[i] > best[0]:
            best = (float(c[i]), float(t0_grid[i]), float(sigma))

    def cost(p):
        return -corr(t, a, p[0] * ns, np.exp(p[1]) * ns)

    res = optimize.minimize(cost, [best[1] / ns, np.log(best[2] / ns)], method="Nelder-Mead",
                            options={"xatol": 1e-7, "fatol": 1e-13, "maxiter": 2000})
    return float(-res.fun), float(res.x[0] * ns), float(np.exp(res.x[1]) * ns)


def bw10(e, dt=DT, df=1e6):
    """-10 dB bandwidth (Hz) of |FFT(e)|^2: the contiguous band around the
    spectrum's maximum where the power stays within 10 dB of it.

    e is zero-padded to a power of two of at least 1/(dt df) points, a
    frequency grid of df or finer; the two -10 dB crossings are
    interpolated linearly in dB between bins. A Gaussian envelope of sigma
    s gives sqrt(ln 10) / (pi s) = 0.4830 / s.
    """
    n = 1 << int(np.ceil(np.log2(max(1.0 / (dt * df), e.size))))
    spec = fft.fft(e, n)
    p = np.fft.fftshift(spec.real ** 2 + spec.imag ** 2)
    f = np.fft.fftshift(np.fft.fftfreq(n, dt))
    k = int(np.argmax(p))
    if not p[k] > 0:
        raise MeasureError("envelope has no energy: no bandwidth")
    below = p < p[k] / 10

    def crossing(side):
        """Frequency where the power falls to -10 dB, above (+1) or below (-1) the maximum."""
        out = np.flatnonzero(below[k:]) if side > 0 else k - np.flatnonzero(below[k::-1])
        if out.size == 0:
            raise MeasureError("spectrum stays within 10 dB up to the grid's edge")
        j_out = k + out[0] if side > 0 else out[0]
        j_in = j_out - side
        d_in, d_out = (10 * np.log10(p[j] / p[k]) + 10 for j in (j_in, j_out))
        return f[j_in] + (f[j_out] - f[j_in]) * d_in / (d_in - d_out)

    return float(crossing(+1) - crossing(-1))


# ---------------------------------------------------------------- worst-picking

def least(named):
    """(name, value) of the least value in {name: value}."""
    if not named:
        raise MeasureError("nothing to pick the least of")
    name = min(named, key=lambda n: named[n])
    return name, named[name]


def largest(named):
    """(name, value) of the largest value in {name: value}."""
    if not named:
        raise MeasureError("nothing to pick the largest of")
    name = max(named, key=lambda n: named[n])
    return name, named[name]

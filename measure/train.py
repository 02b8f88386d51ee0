"""A pulse train read slot by slot: peaks, signs and symbol errors.

Shared by measure.pulse, measure.match and measure.stress.
"""

from dataclasses import dataclass, field

import numpy as np

from . import MeasureError
from .envelope import (demodulate, make_slots, parse_pattern, projection_cos,
                       pulse_in_slot, resample, rising_edges, uniform_grid)
from .wrdata import column

HALF = 0.5              # a +/- pulse under half the mean +/- peak is an error
ZERO_LIMIT = 0.10       # a 0 slot over 10 % of the mean +/- peak is an error
UNDECIDABLE_COS = 0.5   # |cos| under this (within 30 deg of quadrature): no sign


@dataclass
class Train:
    tokens: list
    slots: list
    grid: np.ndarray            # uniform time grid, s
    columns: dict               # every column of the file on grid
    t_env: np.ndarray           # times of the envelope samples, s
    e: np.ndarray               # complex envelope of rf_out, V
    pulses: dict                # slot index -> Pulse, for w, +, - and 0 slots
    ref: complex                # the warm-up pulse's phasor at its peak
    mean_peak: float            # V, mean peak of the judged +/- slots
    signs: dict = field(default_factory=dict)   # slot index -> +1 / -1 (+/- slots)
    cos: dict = field(default_factory=dict)     # slot index -> projection cos
    errors: dict = field(default_factory=dict)  # slot index -> reason

    def judged(self, tokens="+-0"):
        """Indices of the slots whose token is in tokens."""
        return [s.index for s in self.slots if s.token in tokens]


def read_train(data, pattern, path="input"):
    """Demodulate rf_out, cut it into the pattern's slots and judge each.

    Judged + or - slot: wrong sign, or a peak under half the mean peak of
    the judged +/- slots, is a symbol error. Judged 0 slot: a peak over
    10 % of that mean is one. The sign is that of Re(e(t_pk) conj(ref)),
    ref being the warm-up pulse's e at its own peak (DR-2). A full-size
    pulse within 30 degrees of quadrature to ref has no decidable sign and
    raises, as does a warm-up pulse under half the mean peak.
    """
    tokens = parse_pattern(pattern)
    t_raw = data["time"]
    clk = column(data, "prf_clk", path)
    column(data, "rf_out", path)

    edges = rising_edges(t_raw, clk)
    grid = uniform_grid(t_raw[0], t_raw[-1])
    columns = {name: resample(t_raw, y, grid) for name, y in data.items() if name != "time"}
    t_env, e = demodulate(grid, columns["rf_out"])
    slots = make_slots(edges, tokens, t_env[0], t_env[-1])

    pulses = {s.index: pulse_in_slot(t_env, e, s) for s in slots if s.token not in "xh"}
    pm = [s.index for s in slots if s.token in "+-"]
    if not pm:
        raise MeasureError("pattern: no judged + or - slot")
    mean_peak = float(np.mean([pulses[k].peak for k in pm]))
    warm = next(s.index for s in slots if s.token == "w")
    ref = pulses[warm].phasor
    if not abs(ref) >= HALF * mean_peak or not mean_peak > 0:
        raise MeasureError(
            f"warm-up pulse peak {abs(ref) * 1e3:.3g} mV is under half the mean pulse "
            f"({mean_peak * 1e3:.3g} mV): no phase reference")

    train = Train(tokens, slots, grid, columns, t_env, e, pulses, ref, mean_peak)
    for k in pm:
        p, want = pulses[k], (1 if tokens[k] == "+" else -1)
        c = projection_cos(p.phasor, ref)
        small = p.peak < HALF * mean_peak
        if np.isfinite(c) and abs(c) >= UNDECIDABLE_COS:
            train.signs[k] = 1 if c > 0 else -1
            train.cos[k] = c
        elif not small:
            raise MeasureError(
                f"slot {k}: carrier at {np.degrees(np.arccos(c)):.0f} deg from the warm-up "
                f"reference: sign undecidable")
        if small:
            train.errors[k] = f"peak {p.peak * 1e3:.3g} mV under half the mean {mean_peak * 1e3:.3g} mV"
        elif train.signs[k] != want:
            train.errors[k] = f"read {'+' if train.signs[k] > 0 else '-'} where {tokens[k]} was sent"
    for k in train.judged("0"):
        if pulses[k].peak > ZERO_LIMIT * mean_peak:
            train.errors[k] = (f"0 slot peak {pulses[k].peak * 1e3:.3g} mV over 10 % of "
                               f"the mean {mean_peak * 1e3:.3g} mV")
    return train


def slot_mask(train, indices):
    """Mask of the uniform grid inside any of the given slots."""
    m = np.zeros(train.grid.size, dtype=bool)
    for k in indices:
        s = train.slots[k]
        m |= (train.grid >= s.edge) & (train.grid < s.stop)
    return m

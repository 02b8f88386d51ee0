#!/usr/bin/env python3
"""Datasheet curves from one pulse bench record.

Usage: plot_datasheet.py WRDATA PATTERN PLUS MINUS OUT_DIR CAPTION

PLUS and MINUS are slot indices (from the first edge) of a + and a - pulse.
Writes OUT_DIR/envelope_gauss.png (the + pulse's |e| against its best-fit
Gaussian) and OUT_DIR/pulse_pm.png (both pulses overlaid). Needs
matplotlib, which CI does not install.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")
from measure.envelope import gaussian_fit, in_slot  # noqa: E402
from measure.train import read_train  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402


def slot_envelope(train, k):
    s = train.slots[k]
    m = in_slot(train.t_env, s)
    return train.t_env[m] - s.edge, train.e[m]


def main(path, pattern, plus, minus, out_dir, caption):
    train = read_train(read_wrdata(path), pattern, path)
    plus, minus = int(plus), int(minus)
    for k, want in ((plus, "+"), (minus, "-")):
        if train.tokens[k] != want:
            sys.exit(f"slot {k} is {train.tokens[k]!r}, not {want!r}")

    # envelope against its Gaussian
    t, e = slot_envelope(train, plus)
    corr, t0, sigma = gaussian_fit(t, e)
    a = np.abs(e)
    g = np.exp(-0.5 * ((t - t0) / sigma) ** 2)
    g *= np.sqrt(np.sum(a ** 2) / np.sum(g ** 2))
    fig, ax = plt.subplots(figsize=(5.5, 3.0))
    ax.plot(t * 1e9, a * 1e3, lw=1.5, label="|envelope| at rf_out")
    ax.plot(t * 1e9, g * 1e3, "--", lw=1, label=f"Gaussian, sigma {sigma * 1e9:.2f} ns")
    ax.set_xlabel("time after the prf_clk edge (ns)")
    ax.set_ylabel("mV")
    ax.set_title(f"{caption}: correlation {corr:.4f}", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "envelope_gauss.png"), dpi=80)

    # + and - overlaid: the - pulse's in-phase part flipped onto the +
    ref = train.ref / abs(train.ref)
    fig, ax = plt.subplots(figsize=(5.5, 3.0))
    tp, ep = slot_envelope(train, plus)
    tm, em = slot_envelope(train, minus)
    n = min(tp.size, tm.size)
    xp = np.real(ep[:n] * np.conj(ref))
    xm = -np.real(em[:n] * np.conj(ref))
    ax.plot(tp[:n] * 1e9, xp * 1e3, lw=1.5, label=f"+ (slot {plus})")
    ax.plot(tp[:n] * 1e9, xm * 1e3, "--", lw=1.2, label=f"- (slot {minus}), sign flipped")
    ax.plot(tp[:n] * 1e9, (xp - xm) * 1e4, lw=0.8, label="difference x 10")
    ax.axhline(0, color="0.7", lw=0.5)
    ax.set_xlabel("time after the prf_clk edge (ns)")
    ax.set_ylabel("mV")
    ax.set_title(caption, fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "pulse_pm.png"), dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit(__doc__)
    main(*sys.argv[1:])

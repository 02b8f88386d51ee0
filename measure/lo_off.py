"""python3 -m measure.lo_off [--start T] FILE

LO leakage at rf_out in the off state (architecture section 10)."""

import numpy as np

from . import DT, F_LO, R_LOAD, SAMPLES_PER_LO, T_LO, MeasureError
from .cli import figure, note, parser, run
from .envelope import resample
from .wrdata import column, read_wrdata

CYCLES = 64     # two PRF periods: every PRF harmonic falls on a DFT null

HELP = """\
figure:
  lo_leak_dbm   A^2 / (2 * 50 ohm) in dBm, A = |2/N sum rf_out(t_k) exp(-j 2 pi f_LO t_k)|,
                t_k = T + k T_LO/256, k < N = 64 * 256: a DFT at 3993.6 MHz over
                exactly 64 LO cycles, absolute time. Without --start the window
                is the last 64 LO cycles of the file."""


def lo_amplitude(t, x, start, cycles=CYCLES):
    """Peak amplitude (V) of x at F_LO from a DFT over `cycles` LO periods from start."""
    stop = start + cycles * T_LO
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the data "
                           f"({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns)")
    n = cycles * SAMPLES_PER_LO
    tk = start + DT * np.arange(n)
    xk = resample(t, x, tk)
    return float(np.abs(2.0 / n * np.sum(xk * np.exp(-2j * np.pi * F_LO * tk))))


def dbm(amplitude, r=R_LOAD):
    """Power of a sine of peak amplitude into r, in dBm."""
    if not amplitude > 0:
        raise MeasureError("no LO component at all: leakage undefined in dB")
    return 10 * np.log10(amplitude ** 2 / (2 * r) / 1e-3)


def main(argv=None):
    return run("lo_off", body, argv)


def body(argv):
    ap = parser("lo_off", __doc__ + "\n\n" + HELP)
    ap.add_argument("--start", type=float, help="window start, s (default: the last 64 LO cycles)")
    ap.add_argument("file")
    args = ap.parse_args(argv)

    data = read_wrdata(args.file)
    t, x = data["time"], column(data, "rf_out", args.file)
    start = args.start if args.start is not None else t[-1] - CYCLES * T_LO
    note(f"lo_off: window from {start * 1e9:.4f} ns, {CYCLES} LO cycles")
    figure("lo_leak_dbm", dbm(lo_amplitude(t, x, start)))


if __name__ == "__main__":
    raise SystemExit(main())

"""python3 -m measure.core [--cycles N] POS NEG

The core bench: the LO amplitude at out_p with g_pos on (POS) against g_neg
on (NEG), the pair bases held at the window centre."""

import numpy as np

from . import DT, SAMPLES_PER_LO, T_LO, MeasureError
from .cli import Figures, note, parser, run
from .envelope import resample
from .lo_off import lo_amplitude
from .match import amp_mismatch_pct
from .wrdata import column, read_wrdata

CYCLES = 16
# The two halves of the window may differ by this much (%) before a record
# counts as still settling.
SETTLE_PCT = 0.2
LEVELS = ("bp_a", "bp_b", "bn_a", "bn_b", "vt2", "ib_mix", "ib_drv")

HELP = """\
Each file is read over its last N LO cycles (default 16): A = |2/n sum
out_p(t_k) exp(-j 2 pi f_LO t_k)|, a DFT at 3993.6 MHz on t_k = T + k T_LO/256,
absolute time. The two halves of that window must agree within 0.2 %, or
the record is still settling and the command exits 1.
figures:
  amp_pos_mv        A with g_pos on
  amp_neg_mv        A with g_neg on
  amp_mismatch_pct  |A+ - A-| / ((A+ + A-)/2) * 100, as measure.match
  amp_diff_pct      (A+ - A-) / ((A+ + A-)/2) * 100, signed
  settle_pct        largest difference between the two halves of a window
  r_centre          (bp_a - bn_b) / vt2, mean over both windows
  voff_p, voff_n    (bp_a - bp_b) / vt2 and (bn_b - bn_a) / vt2, the same way
  ib_mix_ua, ib_drv_ua  the bias currents, the same way
Columns: time, out_p, bp_a, bp_b, bn_a, bn_b, vt2 (2kT/q), ib_mix, ib_drv."""


def window(t, cycles):
    """Start of the last `cycles` LO periods of a record."""
    start = t[-1] - cycles * T_LO
    if start < t[0]:
        raise MeasureError(f"record of {(t[-1] - t[0]) * 1e9:.4g} ns is shorter than {cycles} LO cycles")
    return start


def read_record(path, cycles):
    """(A, settle %, {level: mean}) of one file over its last `cycles` LO periods."""
    data = read_wrdata(path)
    t, x = data["time"], column(data, "out_p", path)
    start = window(t, cycles)
    amp = lo_amplitude(t, x, start, cycles)
    if not amp > 0:
        raise MeasureError(f"{path}: no LO at out_p")

    half = cycles // 2
    first = lo_amplitude(t, x, start, half)
    second = lo_amplitude(t, x, start + half * T_LO, half)
    settle = abs(second - first) / amp * 100

    grid = start + DT * np.arange(cycles * SAMPLES_PER_LO)
    levels = {name: float(np.mean(resample(t, column(data, name, path), grid))) for name in LEVELS}
    return amp, settle, levels


def main(argv=None):
    return run("core", body, argv)


def body(argv):
    ap = parser("core", __doc__ + "\n\n" + HELP)
    ap.add_argument("--cycles", type=int, default=CYCLES, help="LO cycles read at the end of each file")
    ap.add_argument("pos", metavar="POS")
    ap.add_argument("neg", metavar="NEG")
    args = ap.parse_args(argv)
    if args.cycles < 2 or args.cycles % 2:
        raise MeasureError("--cycles must be even and at least 2")

    a_pos, settle_pos, lv_pos = read_record(args.pos, args.cycles)
    a_neg, settle_neg, lv_neg = read_record(args.neg, args.cycles)
    settle = max(settle_pos, settle_neg)
    if settle > SETTLE_PCT:
        raise MeasureError(f"still settling: the window's halves differ by {settle:.3g} % "
                           f"(g_pos {settle_pos:.3g} %, g_neg {settle_neg:.3g} %)")
    note(f"core: {args.cycles} LO cycles at the end of each file")

    lv = {name: (lv_pos[name] + lv_neg[name]) / 2 for name in LEVELS}
    if not lv["vt2"] > 0:
        raise MeasureError("vt2 (2kT/q) is not positive")
    out = Figures()
    out.add("amp_pos_mv", a_pos * 1e3)
    out.add("amp_neg_mv", a_neg * 1e3)
    out.add("amp_mismatch_pct", amp_mismatch_pct(a_pos, a_neg))
    out.add("amp_diff_pct", (a_pos - a_neg) / ((a_pos + a_neg) / 2) * 100)
    out.add("settle_pct", settle)
    out.add("r_centre", (lv["bp_a"] - lv["bn_b"]) / lv["vt2"])
    out.add("voff_p", (lv["bp_a"] - lv["bp_b"]) / lv["vt2"])
    out.add("voff_n", (lv["bn_b"] - lv["bn_a"]) / lv["vt2"])
    out.add("ib_mix_ua", lv["ib_mix"] * 1e6)
    out.add("ib_drv_ua", lv["ib_drv"] * 1e6)
    out.emit()


if __name__ == "__main__":
    raise SystemExit(main())

"""python3 -m measure.match --pattern h,h,w,+,-,+,-,0,+,-,0,- FILE [FILE ...]

Matching of + and - pulses of mirrored predecessor and recent history: the
worst amplitude mismatch, centroid skew and sign-independent part over
every pair in every file (the files are one circuit at several LO-to-prf_clk
phases), and the least peak and bandwidth of every judged pulse."""

import numpy as np

from . import DT, MeasureError
from .cli import Figures, figure, note, parser, run
from .envelope import bw10, in_slot, largest, least, parse_pattern
from .train import read_train
from .wrdata import read_wrdata

HELP = """\
pairs: a + whose predecessor is p is paired with every - whose predecessor
is the mirror of p (+ after - with - after +; + after + with - after -;
+ after 0 with - after 0) and whose three slots before it are on and off
in the same places as the +'s (on: h, w, + or -; off: x or 0). Predecessors and
history come from the pattern; h and w count as +, and a slot after x or within
three slots of the first edge is not paired.
figures (each `name = number` on stdout):
  symbol_errors      judged slots wrong in all files, as measure.pulse counts
  amp_mismatch_pct   worst |A+ - A-| / ((A+ + A-)/2) * 100, A = max|e|
  centroid_skew_ps   worst |c+ - c-|, c = energy centroid from the slot's edge
  sign_common_pct    worst max|e+(t) + e-(t)| / 2 over the pair's main lobe,
                     t from each slot's own edge, against (A+ + A-)/2, in %
  sign_common_ns     time from the edge of the worst pair's largest common part
  peak_min_mv        least max|e| of every judged + and - slot in every file
  bw10_min_mhz       least -10 dB bandwidth of |FFT(e)|^2 of every judged + and
                     - slot in every file, as measure.pulse reads bw10_mhz
  f<i>_bw10_min_mhz  the same in file i
  f<i>_<class>_p<k>_m<j>_amp_pct, ..._skew_ps, ..._common_pct
                     each pair: file i, + at slot k, - at slot j, class
                     after_minus, after_plus or after_zero (the + pulse's
                     predecessor)
The main lobe is the contiguous span around the peak of (|e+| + |e-|) / 2
where it stays at or above 10 % of its maximum.
Exits 1 without the matching figures if a paired pulse is a symbol error
(wrong sign, or under half the mean peak). An error in an unpaired slot is
counted in symbol_errors, and every figure is printed."""

MIRROR = {"+": "-", "-": "+", "0": "0"}
CLASS = {"+": "after_plus", "-": "after_minus", "0": "after_zero"}
HISTORY = 3             # slots before a pulse whose on/off state must agree
MAIN_LOBE = 0.10        # of the pair's mean |e| at its peak


def predecessor(tokens, k):
    """The symbol sent in the slot before k (w and h are a +), or None if unknown."""
    if k == 0:
        return None
    p = tokens[k - 1]
    return "+" if p in "wh" else (p if p in "+-0" else None)


def history(tokens, k):
    """On (True) or off of each of the HISTORY slots before k, or None when
    they reach before the first edge."""
    if k < HISTORY:
        return None
    return tuple(tok in "hw+-" for tok in tokens[k - HISTORY:k])


def pairs(tokens):
    """[(class, k_plus, k_minus)]: every + with every - of mirrored
    predecessor and like history."""
    out = []
    for kp, tok in enumerate(tokens):
        pp = predecessor(tokens, kp)
        if tok != "+" or pp is None or history(tokens, kp) is None:
            continue
        for km, tm in enumerate(tokens):
            if (tm == "-" and predecessor(tokens, km) == MIRROR[pp]
                    and history(tokens, km) == history(tokens, kp)):
                out.append((CLASS[pp], kp, km))
    return out


def pair_plan(pattern):
    """pairs() of a pattern string; a pattern with no pair is an error."""
    plan = pairs(parse_pattern(pattern))
    if not plan:
        raise MeasureError("pattern: no + and - of mirrored predecessor and like history to pair")
    return plan


def amp_mismatch_pct(a_plus, a_minus):
    return abs(a_plus - a_minus) / ((a_plus + a_minus) / 2) * 100


def from_edge(train, k, tau):
    """The envelope of slot k at times tau after its own edge."""
    t = train.slots[k].edge + tau
    return np.interp(t, train.t_env, train.e.real) + 1j * np.interp(t, train.t_env, train.e.imag)


def main_lobe(level, fraction=MAIN_LOBE):
    """Slice of the contiguous run around level's maximum where level stays
    at or above fraction of that maximum."""
    k = int(np.argmax(level))
    if not level[k] > 0:
        raise MeasureError("pair has no envelope: no main lobe")
    below = level < fraction * level[k]
    before = np.flatnonzero(below[:k])
    after = np.flatnonzero(below[k:])
    return slice(before[-1] + 1 if before.size else 0, k + after[0] if after.size else level.size)


def sign_common(train, kp, km):
    """(max |c| over the main lobe against (A+ + A-)/2 in %, its time from
    the edge in s), c = (e+ + e-) / 2 on one grid of time from each edge."""
    span = min(train.slots[k].stop - train.slots[k].edge for k in (kp, km))
    tau = DT * np.arange(int(np.floor(span / DT)))
    plus, minus = from_edge(train, kp, tau), from_edge(train, km, tau)
    lobe = main_lobe((np.abs(plus) + np.abs(minus)) / 2)
    common = np.abs(plus[lobe] + minus[lobe]) / 2
    i = int(np.argmax(common))
    mean_peak = (train.pulses[kp].peak + train.pulses[km].peak) / 2
    return common[i] / mean_peak * 100, float(tau[lobe][i])


def slot_bw10(train, k):
    """bw10 (Hz) of slot k's envelope, read as measure.pulse reads it."""
    m = in_slot(train.t_env, train.slots[k])
    return bw10(train.e[m], DT)


def main(argv=None):
    return run("match", body, argv)


def body(argv):
    ap = parser("match", __doc__ + "\n\n" + HELP)
    ap.add_argument("--pattern", required=True, help="one token a slot from the first edge: x w + - 0")
    ap.add_argument("files", nargs="+", metavar="FILE")
    args = ap.parse_args(argv)

    plan = pair_plan(args.pattern)
    paired = {k for _, kp, km in plan for k in (kp, km)}

    trains = [read_train(read_wrdata(f), args.pattern, f) for f in args.files]
    bad = []
    for i, train in enumerate(trains):
        for k, why in sorted(train.errors.items()):
            note(f"file {i} slot {k} ({train.tokens[k]}): {why}")
            if k in paired:
                bad.append(f"file {i} slot {k}")
    errors = sum(len(t.errors) for t in trains)
    if bad:
        figure("symbol_errors", errors)
        raise MeasureError(f"paired pulse(s) read wrong: {', '.join(bad)}; no mismatch figure")

    amp, skew, common, common_at, peaks, bands = {}, {}, {}, {}, {}, {}
    for i, train in enumerate(trains):
        for k in train.judged("+-"):
            peaks[(i, k)] = train.pulses[k].peak
            bands[(i, k)] = slot_bw10(train, k)
        for cls, kp, km in plan:
            p, m = train.pulses[kp], train.pulses[km]
            name = f"f{i}_{cls}_p{kp}_m{km}"
            amp[name] = amp_mismatch_pct(p.peak, m.peak)
            skew[name] = abs(p.centroid - m.centroid) * 1e12
            common[name], common_at[name] = sign_common(train, kp, km)
    worst_common, worst_common_pct = largest(common)
    out = Figures()
    out.add("symbol_errors", errors)
    out.add("amp_mismatch_pct", largest(amp)[1])
    out.add("centroid_skew_ps", largest(skew)[1])
    out.add("sign_common_pct", worst_common_pct)
    out.add("sign_common_ns", common_at[worst_common] * 1e9)
    out.add("peak_min_mv", least(peaks)[1] * 1e3)
    out.add("bw10_min_mhz", least(bands)[1] / 1e6)
    for i in range(len(trains)):
        out.add(f"f{i}_bw10_min_mhz", least({k: v for k, v in bands.items() if k[0] == i})[1] / 1e6)
    for name in amp:
        out.add(f"{name}_amp_pct", amp[name])
        out.add(f"{name}_skew_ps", skew[name])
        out.add(f"{name}_common_pct", common[name])
    out.emit()


if __name__ == "__main__":
    raise SystemExit(main())

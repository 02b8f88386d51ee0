"""python3 -m measure.pulse --pattern x,w,+,+,-,-,0,+,0,- FILE

Figures of one pulse train (architecture section 10, pulse bench)."""

import numpy as np

from . import DT, MeasureError
from .cli import Figures, note, parser, run
from .envelope import bw10, gaussian_fit, in_slot, largest, least
from .spectrum import emission
from .train import read_train, slot_mask
from .wrdata import read_wrdata

HELP = """\
figures (each `name = number` on stdout):
  symbol_errors       judged slots wrong: a + or - with the wrong sign or a peak
                      under half the mean +/- peak; a 0 slot over 10 % of it
  peak_mv             least peak max|e| of the judged + and - pulses, mV
  bw10_mhz            least -10 dB bandwidth of |FFT(e)|^2 over them, MHz
  sigma_ns            largest sigma of the best-fit Gaussian over them, ns
  gauss_corr          least energy-equalised correlation with that Gaussian
  zero_slot_db        largest 0-slot peak over the mean +/- peak, dB
                      (not printed when the pattern has no 0 slot)
  supply_mw           mean of column ptot over the judged slots, mW
  mirror_headroom_mv  least of columns hr_p, hr_n over the judged +/- slots, mV
  tail_min_ma         least of columns it_p, it_n over the judged +/- slots, mA
  carrier_mv          largest mean |e| from 6.5 to 7.5 ns after the edge of a
                      judged + or - slot: the LO that the steered tails leak
                      to rf_out once the pulse has died, before the next edge
  edge_glitch_mv      largest |e| in the first 0.5 ns after the edge of any
                      slot that is not x (w, +, - and 0): what the prf_clk
                      edge itself puts on rf_out ahead of the pulse
  ref_peak_mv         peak of the warm-up pulse (the phase reference), mV
  psd_peak_dbm_mhz, oob_margin_db, mask_margin_db and the rest of
                      measure.spectrum's figures (see its --help), when the
                      pattern has a judged + and a judged - slot
  p<k>_...            per slot k (0 = first edge): peak_mv for judged slots;
                      edge_glitch_mv for every slot that is not x; sign,
                      phase_deg, centroid_ps, carrier_mv, sigma_ns,
                      bw10_mhz and gauss_corr for + and - slots
Columns ptot, hr_p/hr_n and it_p/it_n are optional: when a file lacks them
their figure is not printed. rf_out and prf_clk are required.
The envelope is e = boxcar(2 rf_out exp(-j 2 pi f_LO t)) over ONE LO period."""


# between pulses: the triangle is back at rest by 5.3 ns after the edge at
# slow, and the next edge's steering starts after 8 ns
CARRIER_WINDOW = (6.5e-9, 7.5e-9)
EDGE_WINDOW = 0.5e-9


def carrier(train, indices):
    """{slot: mean |e| over CARRIER_WINDOW} for the given slots."""
    found = {}
    for k in indices:
        s = train.slots[k]
        lo, hi = s.edge + CARRIER_WINDOW[0], s.edge + CARRIER_WINDOW[1]
        if hi > s.stop:
            raise MeasureError(f"slot {k} ends {(s.stop - s.edge) * 1e9:.3g} ns after its edge: "
                               f"no window for the carrier between pulses")
        m = (train.t_env >= lo) & (train.t_env < hi)
        found[k] = float(np.mean(np.abs(train.e[m])))
    return found


def edge_glitch(train, indices):
    """{slot: max |e| over the EDGE_WINDOW after its edge} for the given slots."""
    found = {}
    for k in indices:
        s = train.slots[k]
        m = (train.t_env >= s.edge) & (train.t_env < s.edge + EDGE_WINDOW)
        if not np.any(m):
            raise MeasureError(f"slot {k} holds no envelope samples after its edge")
        found[k] = float(np.max(np.abs(train.e[m])))
    return found


def main(argv=None):
    return run("pulse", body, argv)


def body(argv):
    ap = parser("pulse", __doc__ + "\n\n" + HELP)
    ap.add_argument("--pattern", required=True, help="one token a slot from the first edge: x w + - 0")
    ap.add_argument("file")
    args = ap.parse_args(argv)

    data = read_wrdata(args.file)
    train = read_train(data, args.pattern, args.file)
    pm, zeros = train.judged("+-"), train.judged("0")

    peaks = {k: train.pulses[k].peak for k in pm}
    shape = {}
    for k in pm:
        s = train.slots[k]
        m = in_slot(train.t_env, s)
        corr, _t0, sigma = gaussian_fit(train.t_env[m] - s.edge, train.e[m])
        shape[k] = (corr, sigma, bw10(train.e[m], DT))

    out = Figures()
    out.add("symbol_errors", len(train.errors))
    out.add("peak_mv", least(peaks)[1] * 1e3)
    out.add("bw10_mhz", least({k: v[2] for k, v in shape.items()})[1] / 1e6)
    out.add("sigma_ns", largest({k: v[1] for k, v in shape.items()})[1] * 1e9)
    out.add("gauss_corr", least({k: v[0] for k, v in shape.items()})[1])
    if zeros:
        worst_zero = largest({k: train.pulses[k].peak for k in zeros})[1]
        if not worst_zero > 0:
            raise MeasureError("0 slots carry exactly no envelope: zero_slot_db undefined")
        out.add("zero_slot_db", 20 * np.log10(worst_zero / train.mean_peak))

    judged = slot_mask(train, train.judged("+-0"))
    judged_pm = slot_mask(train, pm)
    if "ptot" in train.columns:
        out.add("supply_mw", float(np.mean(train.columns["ptot"][judged])) * 1e3)
    for name, cols, scale in (("mirror_headroom_mv", ("hr_p", "hr_n"), 1e3),
                              ("tail_min_ma", ("it_p", "it_n"), 1e3)):
        present = [c for c in cols if c in train.columns]
        if len(present) == 1:
            raise MeasureError(f"column {present[0]!r} without its partner {set(cols) - set(present)}")
        if present:
            out.add(name, least({c: float(np.min(train.columns[c][judged_pm])) for c in cols})[1] * scale)
    between = carrier(train, pm)
    out.add("carrier_mv", largest(between)[1] * 1e3)
    glitch = edge_glitch(train, [s.index for s in train.slots if s.token not in "xh"])
    out.add("edge_glitch_mv", largest(glitch)[1] * 1e3)
    out.add("ref_peak_mv", abs(train.ref) * 1e3)
    if "+" in train.tokens and "-" in train.tokens:
        edges = [s.edge for s in train.slots]
        for name, value in emission(data["time"], data["rf_out"], edges, train.tokens).items():
            out.add(name, value)

    for k in glitch:
        out.add(f"p{k}_edge_glitch_mv", glitch[k] * 1e3)
    for k in train.judged("+-0"):
        p = train.pulses[k]
        out.add(f"p{k}_peak_mv", p.peak * 1e3)
        if k not in pm:
            continue
        if k in train.signs:
            out.add(f"p{k}_sign", train.signs[k])
            out.add(f"p{k}_phase_deg", float(np.degrees(np.angle(p.phasor / train.ref))))
        out.add(f"p{k}_centroid_ps", p.centroid * 1e12)
        out.add(f"p{k}_carrier_mv", between[k] * 1e3)
        out.add(f"p{k}_sigma_ns", shape[k][1] * 1e9)
        out.add(f"p{k}_bw10_mhz", shape[k][2] / 1e6)
        out.add(f"p{k}_gauss_corr", shape[k][0])
    for k, why in sorted(train.errors.items()):
        note(f"slot {k} ({train.tokens[k]}): {why}")
    out.emit()


if __name__ == "__main__":
    raise SystemExit(main())

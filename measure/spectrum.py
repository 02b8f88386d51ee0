"""python3 -m measure.spectrum --pattern h,h,w,+,+,-,-,0,+,0,- FILE

What rf_out sends outside the band (architecture section 18)."""

from dataclasses import dataclass

import numpy as np
from scipy import fft

from . import DT, F_LO, F_PRF, MeasureError, R_LOAD
from .cli import Figures, parser, run
from .envelope import least, parse_pattern, rising_edges
from .wrdata import column, read_wrdata

HELP = """\
figures (each `name = number` on stdout), EIRP at 0 dBi into 50 ohm:
  psd_peak_dbm_mhz      peak of the continuous PSD of random + and - from 3.1
                        to 10.6 GHz, dBm/MHz (psd_peak_mhz: where)
  oob_margin_db         least margin below 3.1 GHz and above 10.6 GHz to FCC
                        15.517(c) and (d) and to the GPS bands
  mask_margin_db        least margin to the HRP UWB transmit mask: 10 dB under
                        psd_peak_dbm_mhz for 325 < |f - fc| < 400 MHz, 18 dB
                        under it beyond, fc = 3993.6 MHz
  oob_margin_lines_db, oob_margin_pulse_db, mask_margin_lines_db,
  mask_margin_pulse_db  the same for the lines alone and for the continuous
                        PSD alone
  <band>_margin_db      least margin in each band: fcc_960_1610 (-75.3
                        dBm/MHz), fcc_1610_1990 (-53.3), fcc_1990_3100 (-51.3),
                        fcc_3100_10600 (-41.3), fcc_above_10600 (-51.3),
                        gps_1164_1240 and gps_1559_1610 (-85.3 dBm in 1 kHz)
  *_margin_mhz          where each of the margins above is least
  line_960_1610_dbm     largest line of random + and - from 960 to 1610 MHz
                        (line_960_1610_mhz: where); line_off_960_1610_dbm and
                        _mhz the same for random +, - and 0, printed only
                        when the pattern has a 0 slot
Each judged slot is rf_out over one PRF period from its own prf_clk edge, and
each symbol (+, -, and 0 where counted) weighs the same whatever the number of
its slots. Two random trains are judged: + and -, and +, - and 0 (only when the
pattern has a 0 slot). The lines are what their slots share, at multiples of
124.8 MHz; the rest is the continuous PSD. A line counts whole in its 1 MHz
(1 kHz in the GPS bands), on top of the continuous PSD there. The frequency
grid is 0.975 MHz from DC to 40 GHz."""

PERIOD = int(round(1 / (F_PRF * DT)))    # 8192 samples, exactly one PRF period
PADDING = 128                            # every PRF harmonic falls on the 0.975 MHz grid
F_TOP = 40e9                             # 47 CFR 15.33(a): tenth harmonic, at most 40 GHz
IN_BAND = (3.1e9, 10.6e9)
RBW = 1e6

# FCC 15.517(c), (d): name, from, to (Hz), limit (dBm in rbw), rbw (Hz)
BANDS = (
    ("fcc_960_1610", 960e6, 1610e6, -75.3, RBW),
    ("fcc_1610_1990", 1610e6, 1990e6, -53.3, RBW),
    ("fcc_1990_3100", 1990e6, 3100e6, -51.3, RBW),
    ("fcc_3100_10600", 3100e6, 10600e6, -41.3, RBW),
    ("fcc_above_10600", 10600e6, F_TOP, -51.3, RBW),
    ("gps_1164_1240", 1164e6, 1240e6, -85.3, 1e3),
    ("gps_1559_1610", 1559e6, 1610e6, -85.3, 1e3),
)
IN_BAND_NAME = "fcc_3100_10600"

# HRP UWB transmit mask, Tp = 2 ns: dB under the peak beyond 0.65/Tp and 0.8/Tp from fc
T_P = 2e-9
MASK = ((0.65 / T_P, -10.0), (0.8 / T_P, -18.0))


@dataclass
class Spectrum:
    f: np.ndarray           # Hz, PADDING points a PRF harmonic
    density: np.ndarray     # W/Hz one-sided into r_load, the continuous part
    lines: np.ndarray       # W, line n at n F_PRF = f[n * PADDING]; DC left out


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts) / 1e-3)


def line_powers(mean, r_load=R_LOAD):
    """One-sided power (W into r_load) at each harmonic of one period of a
    periodic waveform: 2 |c_n|^2 / r_load, DC left out."""
    lines = np.abs(np.fft.rfft(mean)) * 2 / mean.size
    power = lines ** 2 / 2 / r_load
    power[0] = 0.0
    return power


def slot_waves(t, x, edges, indices):
    """x over one PRF period from each listed edge: PERIOD samples DT apart."""
    rows = []
    for k in indices:
        if edges[k] < t[0] or edges[k] + PERIOD * DT > t[-1]:
            raise MeasureError(f"slot {k}: one PRF period from its edge at {edges[k] * 1e9:.3f} ns "
                               f"does not fit inside the data ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
        rows.append(np.interp(edges[k] + DT * np.arange(PERIOD), t, x))
    return np.array(rows)


def transform(rows, f_top=F_TOP):
    """DT sum(x e^(-j 2 pi f t)) of each row on the grid up to f_top, V s."""
    keep = int(np.floor(f_top * PERIOD * PADDING * DT)) + 1
    return fft.rfft(rows, PERIOD * PADDING, axis=1)[:, :keep] * DT


def random_symbols(classes, transforms=None, r_load=R_LOAD, f_top=F_TOP):
    """Spectrum of a train whose slots are drawn at random, every class
    (rows of slot waves) as likely as another and every slot of a class
    as likely as another. M, the mean over classes of each class's mean,
    repeats every period and makes the lines; the rest is the continuous
    density 2 F_PRF E|S - M|^2 / r_load."""
    if transforms is None:
        transforms = [transform(c, f_top) for c in classes]
    keep = transforms[0].shape[1]
    mean = sum(s.mean(axis=0) for s in transforms) / len(transforms)
    spread = sum(np.mean(np.abs(s - mean) ** 2, axis=0) for s in transforms) / len(transforms)
    period = sum(c.mean(axis=0) for c in classes) / len(classes)
    lines = line_powers(period, r_load)[:(keep - 1) // PADDING + 1]
    return Spectrum(np.arange(keep) / (PERIOD * PADDING * DT), 2 * F_PRF * spread / r_load, lines)


def least_at(f, margin, where):
    """(least margin, its frequency) over where."""
    if not np.any(where):
        raise MeasureError("no frequency to judge")
    k = int(np.argmin(np.where(where, margin, np.inf)))
    return float(margin[k]), float(f[k])


def judge(trains, limit, rbw):
    """{"total", "lines", "pulse": (least margin dB, Hz)} over the trains
    against limit (dBm in rbw at each frequency, inf where none): the
    lines whole on the continuous PSD, the lines alone (None if no line
    falls where judged), the continuous PSD alone."""
    found = {"total": [], "lines": [], "pulse": []}
    where = np.isfinite(limit)
    for s in trains:
        on_line = np.zeros(s.f.size)
        on_line[::PADDING][:s.lines.size] = s.lines
        power = s.density * rbw
        found["total"].append(least_at(s.f, limit - dbm(power + on_line), where))
        found["pulse"].append(least_at(s.f, limit - dbm(power), where))
        harmonic = where[::PADDING][:s.lines.size].copy()
        harmonic[0] = False
        if np.any(harmonic):
            found["lines"].append(least_at(s.f[::PADDING], limit[::PADDING] - dbm(s.lines), harmonic))
    return {part: min(found[part]) if found[part] else None for part in found}


def band_limit(f, lo, hi, limit):
    return np.where((f >= lo) & (f <= hi), limit, np.inf)


def mask_limit(f, peak):
    """The transmit mask, dBm/MHz, inf within 0.65/Tp of fc and at DC."""
    offset = np.abs(f - F_LO)
    limit = np.full(f.size, np.inf)
    limit[offset > MASK[0][0]] = peak + MASK[0][1]
    limit[offset >= MASK[1][0]] = peak + MASK[1][1]
    limit[f == 0] = np.inf
    return limit


def emission(t, x, edges, tokens):
    """{figure: value} of rf_out x at times t, slot k opened by edges[k]."""
    slots = {tok: [k for k, token in enumerate(tokens) if token == tok] for tok in "+-0"}
    if not slots["+"] or not slots["-"]:
        raise MeasureError("pattern: the spectrum needs a judged + and a judged - slot")
    if len(edges) < len(tokens):
        raise MeasureError(f"prf_clk has {len(edges)} rising edges for {len(tokens)} pattern tokens")
    waves = {tok: slot_waves(t, x, edges, ks) for tok, ks in slots.items() if ks}
    transforms = {tok: transform(w) for tok, w in waves.items()}

    signs = random_symbols([waves["+"], waves["-"]], [transforms["+"], transforms["-"]])
    trains = [signs]
    if "0" in waves:
        trains.append(random_symbols(list(waves.values()), list(transforms.values())))
    f = signs.f

    psd = dbm(signs.density * RBW)
    k = int(np.argmax(np.where((f >= IN_BAND[0]) & (f <= IN_BAND[1]), psd, -np.inf)))
    peak = float(psd[k])
    if not np.isfinite(peak):
        raise MeasureError("rf_out carries no power in band")
    out = {"psd_peak_dbm_mhz": peak, "psd_peak_mhz": f[k] / 1e6}

    bands = {name: judge(trains, band_limit(f, lo, hi, limit), rbw) for name, lo, hi, limit, rbw in BANDS}
    outside = {name: v for name, v in bands.items() if name != IN_BAND_NAME}
    mask = judge(trains, mask_limit(f, peak), RBW)
    for figure, parts in (("oob_margin", outside), ("mask_margin", {"mask": mask})):
        for part, suffix in (("total", ""), ("lines", "_lines"), ("pulse", "_pulse")):
            named = {name: v[part] for name, v in parts.items() if v[part] is not None}
            margin, at = named[least({name: v[0] for name, v in named.items()})[0]]
            out[f"{figure}{suffix}_db"], out[f"{figure}{suffix}_mhz"] = margin, at / 1e6
    for name, v in bands.items():
        out[f"{name}_margin_db"], out[f"{name}_margin_mhz"] = v["total"][0], v["total"][1] / 1e6

    lo, hi = BANDS[0][1:3]
    harmonic = f[::PADDING][:signs.lines.size]
    inside = (harmonic >= lo) & (harmonic <= hi)
    for name, s in zip(("line_960_1610", "line_off_960_1610"), trains):
        n = int(np.argmax(np.where(inside, s.lines, -np.inf)))
        out[f"{name}_dbm"], out[f"{name}_mhz"] = float(dbm(s.lines[n])), harmonic[n] / 1e6
    return out


def main(argv=None):
    return run("spectrum", body, argv)


def body(argv):
    ap = parser("spectrum", __doc__ + "\n\n" + HELP)
    ap.add_argument("--pattern", required=True, help="one token a slot from the first edge: x h w + - 0")
    ap.add_argument("file")
    args = ap.parse_args(argv)

    tokens = parse_pattern(args.pattern)
    data = read_wrdata(args.file)
    x = column(data, "rf_out", args.file)
    edges = rising_edges(data["time"], column(data, "prf_clk", args.file))
    out = Figures()
    for name, value in emission(data["time"], x, edges, tokens).items():
        out.add(name, value)
    out.emit()


if __name__ == "__main__":
    raise SystemExit(main())

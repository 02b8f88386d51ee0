"""python3 -m model.spectrum SIM_DIR OUT_DIR PNG

A long pseudo-random +/-/0 train through the model, and its power spectral
density at rf_out against the FCC's -41.3 dBm/MHz EIRP. SIM_DIR is a model
bench run (signoff sim ... model), whose parameters and header are used."""

import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from measure import DT, F_PRF, MeasureError
from measure.cli import Figures, note
from measure.envelope import resample, uniform_grid
from measure.spectrum import dbm, line_powers
from measure.wrdata import column, read_wrdata
from tools.gen_stim import LEVELS, pwl

from .bench import HERE, BenchError, compile_model, ngspice, write_deck

SEED = 802154
PERIODS = 400
SETTLE = 2                  # slots left out of the record
ANTENNA_DBI = 0.0
LIMIT_DBM_MHZ = -41.3
BAND = (3.1e9, 10.6e9)
RBW = 1e6


def symbols(periods=PERIODS, seed=SEED):
    """Two settling slots, the warm-up +, then equiprobable +, - and 0."""
    rng = np.random.default_rng(seed)
    return ["x", "x", "w"] + list(rng.choice(["+", "-", "0"], size=periods - 3))


def stimulus(tokens):
    """en and pol as PWL sources behind the harness's 50 ohm, set up at each falling edge."""
    en = [LEVELS[t][0] for t in tokens]
    pol = [LEVELS[t][1] for t in tokens]
    return (f"* Written by model/spectrum.py, seed {SEED}\n.param nslots={len(tokens)}\n"
            f"ven en_s 0 pwl({pwl(en)})\nvpol pol_s 0 pwl({pwl(pol)})\n")


def psd_dbm_mhz(v, dt, period, segment=8, r_load=50.0, rbw=RBW):
    """(f, dBm in rbw into r_load) of a PRF-periodic random train v on a
    uniform grid of step dt, `period` samples a PRF period. The part common
    to every period (lines at the PRF's harmonics) is read exactly by the
    mean period; the rest (the continuous spectrum) by Welch's average over
    `segment` periods with a Hann window, on the PRF-harmonic grid. Each
    line lands in one rbw."""
    n = v.size // period
    if n < 4 * segment:
        raise MeasureError(f"{n} PRF periods are too few for {segment}-period segments")
    rows = v[:n * period].reshape(n, period)
    mean = rows.mean(axis=0)
    rest = (rows - mean).ravel()
    f, density = signal.welch(rest, fs=1.0 / dt, window="hann", nperseg=segment * period,
                              noverlap=segment * period // 2, scaling="density")
    line_w = line_powers(mean, r_load)
    total = density / r_load * rbw
    harmonic = np.rint(f * dt * period).astype(int)
    on_line = np.abs(f - harmonic / (dt * period)) < rbw / 2
    total[on_line] += line_w[harmonic[on_line]]
    return f, dbm(total)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    sim_dir, out_dir, png = Path(argv[0]), Path(argv[1]).resolve(), Path(argv[2])
    try:
        model_inc = next(sim_dir.glob("spec/model/*/abipulse_model.inc"))
        header = model_inc.parent / "header.spice"
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "abipulse_model.inc").write_text(model_inc.read_text())
        tokens = symbols()
        (out_dir / "stim_spectrum.inc").write_text(stimulus(tokens))
        compile_model(out_dir)
        ngspice(write_deck("spectrum.sp", out_dir, header.resolve()), out_dir)

        data = read_wrdata(out_dir / "model_spectrum.dat")
        t = data["time"]
        start = 2e-9 + SETTLE / F_PRF
        grid = uniform_grid(start, t[-1], 4 * DT)
        v = resample(t, column(data, "rf_out"), grid)
        f, psd = psd_dbm_mhz(v, 4 * DT, int(round(1 / (F_PRF * 4 * DT))))
        band = (f >= BAND[0]) & (f <= BAND[1])
        eirp = psd + ANTENNA_DBI
        k = int(np.argmax(np.where(band, eirp, -np.inf)))
        margin = LIMIT_DBM_MHZ - eirp[k]

        out = Figures()
        out.add("psd_peak_dbm_mhz", float(psd[k]))
        out.add("psd_peak_mhz", float(f[k] / 1e6))
        out.add("margin_db", float(margin))
        out.add("periods", len(tokens))
        out.emit()
        note(f"model.spectrum: seed {SEED}, {len(tokens)} PRF periods, antenna {ANTENNA_DBI:g} dBi, "
             f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz")
        plot(f, eirp, png, margin, sim_dir.name)
    except (BenchError, MeasureError, OSError, StopIteration) as exc:
        print(f"model.spectrum: error: {exc!r}", file=sys.stderr)
        return 1
    return 0


def plot(f, eirp, png, margin, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    show = (f > 1e9) & (f < 11e9)
    ax.plot(f[show] / 1e9, eirp[show], lw=0.8, label="model, rf_out into 50 ohm, 0 dBi")
    ax.hlines(LIMIT_DBM_MHZ, BAND[0] / 1e9, BAND[1] / 1e9, colors="r", label="FCC -41.3 dBm/MHz EIRP")
    ax.set_xlabel("GHz")
    ax.set_ylabel("dBm/MHz")
    ax.set_ylim(-100, -30)
    ax.set_title(f"PSD, {PERIODS} PRF periods of +/-/0, margin {margin:.1f} dB", fontsize=9)
    ax.legend(fontsize=7, loc="lower center")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    raise SystemExit(main())

"""python3 -m model.bench

The model bench: block simulations at the corner, the model's parameters
from them, the model in the pulse bench's harness, and a short transient of
the whole circuit on transistors. Run by signoff as a command bench, in
$SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import F_LO, MeasureError
from measure.cli import Figures
from measure.envelope import resample, uniform_grid
from measure.wrdata import column, read_wrdata

from . import fit

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "model"
PULSE_PATTERN = "x,x,w,+,+,-,-,0,+,0,-"
SHORT_PATTERN = "x,w,+,-"
TAIL_CYCLES = 16
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|failed|abort|not found|no such|unknown|timestep too small|nan\b", re.I)
# The kit's self-heating npn13G2 prints this once when a Newton step of the
# operating point hands its thermal node a NaN, and the search goes on by
# gmin stepping; a search that fails still fails on its own lines.
KIT_NAN_NOTE = "The temperature limiting function received NaN."

# fixed parts of the driver's high-pass (circuit/driver.sp, abipulse.sp pad and wires)
NETWORK = {"r_ef": 5.0, "c1": 1.6e-12, "l2": 3.0e-9, "r_l2": 2 * math.pi * F_LO * 3.0e-9 / 10,
           "c_rf": 100e-15}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run me through signoff")
    return value


# ---------------------------------------------------------------- decks

def write_deck(template, run_dir, header, netlist=None, params=None):
    """The template's title, then the header (and netlist), then its body;
    includes of the project's files are made absolute, and params (a dict)
    are set after the template's own .param lines."""
    lines = (HERE / template).read_text().splitlines()
    out = [lines[0], f".include {header}"]
    if netlist:
        out.append(f".include {netlist}")
    for line in lines[1:]:
        m = re.match(r"^(\.include\s+)(\S+)\s*$", line, re.I)
        if m and (HERE / m.group(2)).is_file():
            line = f"{m.group(1)}{(HERE / m.group(2)).resolve()}"
        if params and line.strip().lower() == ".control":
            out.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
        out.append(line)
    path = Path(run_dir) / template
    path.write_text("\n".join(out) + "\n")
    return path


def trouble(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines()
            if TROUBLE.search(line) and line.strip() != KIT_NAN_NOTE]


def ngspice(deck, run_dir):
    """Run one deck; its log, or BenchError on a failed run or a trouble line."""
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=log,
                              stderr=subprocess.STDOUT, timeout=1200)
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {done.returncode} (see {log_path})")
    bad = trouble(text)
    if bad:
        raise BenchError(f"{deck.name}: {bad[0]!r} (see {log_path})")
    return text


def measure_pulse(path, pattern):
    """The pulse bench's own measurement of one train."""
    done = subprocess.run([sys.executable, "-m", "measure.pulse", "--pattern", pattern, str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure.pulse on {path.name}: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        m = FIGURE.match(line)
        if not m:
            raise BenchError(f"measure.pulse on {path.name}: unparsed line {line!r}")
        figures[m.group(1)] = float(m.group(2))
    return figures


def split_lines(text):
    """{(level, config): [i(vamp), i(vamn), vd_p, vd_n, 2kT/q]} of core.sp's
    six split operating points (two levels, configs both, p and n)."""
    ops = {}
    for line in text.splitlines():
        m = re.match(r"^\s*split_(\S+)_(both|p|n)\s*=\s*(.*)$", line)
        if m:
            try:
                values = [float(v) for v in m.group(3).split()]
            except ValueError:
                raise BenchError(f"core.sp: garbled split line {line.strip()!r}") from None
            if len(values) != 5 or not all(math.isfinite(v) for v in values) or m.group(1, 2) in ops:
                raise BenchError(f"core.sp: garbled or repeated split line {line.strip()!r}")
            ops[m.group(1, 2)] = values
    if len({k[0] for k in ops}) != 2 or len(ops) != 6:
        raise BenchError(f"core.sp: {len(ops)} split operating points, not 6 at two currents")
    return ops


def read_sweep(path):
    """{column: array} of an .ac wrdata file, whose first column is frequency."""
    text = path.read_text() if path.is_file() else ""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != "frequency":
        raise BenchError(f"{path.name}: missing, empty or without its frequency header")
    try:
        table = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path.name}: garbled line") from None
    if table.ndim != 2 or table.shape[1] != len(lines[0]) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: ragged or non-finite table")
    return {name: table[:, i] for i, name in enumerate(lines[0])}


# ---------------------------------------------------------------- blocks

def ramp(run_dir, header, netlist):
    """Rest, top and offsets of the second triangle, and its fitted shape,
    from r(t) averaged over one LO period."""
    ngspice(write_deck("ramp.sp", run_dir, header, netlist), run_dir)
    data = read_wrdata(Path(run_dir) / "ramp.dat")
    grid = uniform_grid(max(data["time"][0], 9.0e-9), min(data["time"][-1], 17.4e-9))
    smooth = {}
    for name in ("r", "vp", "vn"):
        t_avg, avg = fit.lo_average(grid, resample(data["time"], column(data, name), grid))
        smooth[name] = avg
    rest = float(np.mean(smooth["r"][t_avg < 10.0e-9]))
    k = int(np.argmax(smooth["r"]))
    out = {"ramp_r_rest": rest, "ramp_r_peak": float(smooth["r"][k]),
           "ramp_voff_p": float(smooth["vp"][k]), "ramp_voff_n": float(smooth["vn"][k])}
    after = t_avg > 10.0e-9
    out["shape"] = fit.ramp_shape(t_avg[after] * 1e9, smooth["r"][after], rest)
    return out


def core(run_dir, header, netlist):
    """Tail DC and LO currents, the LO inputs' admittance, and the pair law."""
    text = ngspice(write_deck("core.sp", run_dir, header, netlist), run_dir)
    data = read_wrdata(Path(run_dir) / "core_tails.dat")
    t = data["time"]
    lo_p, lo_n = column(data, "lo_p"), column(data, "lo_n")
    tone_p, i_p = fit.settled_tone(t, column(data, "i_p"), TAIL_CYCLES)
    tone_n, i_n = fit.settled_tone(t, column(data, "i_n"), TAIL_CYCLES)
    v_lo, _ = fit.settled_tone(t, lo_p - lo_n, TAIL_CYCLES)
    v_in, _ = fit.settled_tone(t, lo_p, TAIL_CYCLES)
    i_in, _ = fit.settled_tone(t, (column(data, "lo_src") - lo_p) / 50.0, TAIL_CYCLES)
    y_in = i_in / v_in

    out = {"i_b": (i_p + i_n) / 2, "i_lo": (abs(tone_p) + abs(tone_n)) / 2, "v_lo": abs(v_lo),
           "i_tail_p": i_p, "i_tail_n": i_n, "g_term": y_in.real, "c_term": y_in.imag / (2 * math.pi * F_LO)}
    if not (out["i_b"] > 0 and 0 < out["i_lo"] < out["i_b"]):
        raise BenchError(f"core: tail currents out of range (I_B {out['i_b']:.4g} A, i_lo {out['i_lo']:.4g} A)")
    out["g_lo"] = out["i_lo"] / out["v_lo"]

    ops = split_lines(text)
    levels = sorted({k[0] for k in ops}, key=float)
    points = {"p": [], "n": []}
    for level in levels:
        i_tail_p, i_tail_n = ops[(level, "both")][:2]
        ip_p, _, vdp, _, vt2 = ops[(level, "p")]
        ip_n, _, _, vdn, _ = ops[(level, "n")]
        points["p"].append((i_tail_p, fit.split_of(ip_p, i_tail_p), vdp / vt2))
        points["n"].append((i_tail_n, fit.split_of(ip_n, i_tail_n), vdn / vt2))
    for pair in "pn":
        (i1, y1, vd1), (i2, y2, vd2) = points[pair]
        ree, shift = fit.pair_law_at_bases(i1, y1, vd1, i2, y2, vd2, vt2)
        out[f"ree_{pair}"], out[f"dv_{pair}"] = ree, shift
        out[f"y_low_{pair}"], out[f"y_high_{pair}"] = y1, y2
        out[f"i_low_{pair}"], out[f"i_high_{pair}"] = i1, i2
        out[f"vd_low_{pair}"], out[f"vd_high_{pair}"] = vd1, vd2
    return out


def loads(run_dir, header, netlist, rp):
    """Tanks' R, L, C, the driver's gain and the loads' DR-5 figures, with
    the pair bases where trigen puts them at the top of the triangle."""
    top = {"dpa": -rp["ramp_r_peak"], "dpb": rp["ramp_voff_p"], "dna": rp["ramp_voff_n"] - rp["ramp_r_peak"], "dnb": 0.0}
    ngspice(write_deck("loads.sp", run_dir, header, netlist, top), run_dir)
    p = read_sweep(Path(run_dir) / "loads.dat")
    f_p = f_n = p["frequency"]
    z_p = column(p, "zp_re") + 1j * column(p, "zp_im")
    rf = column(p, "rf_re") + 1j * column(p, "rf_im")
    z_n = column(p, "zn_re") + 1j * column(p, "zn_im")
    out = {"tank_p": fit.tank_rlc(f_p, z_p), "tank_n": fit.tank_rlc(f_n, z_n)}
    out["drv_gain"] = abs(fit.at_lo(f_p, rf / z_p))
    out["chain"] = fit.chain(f_p, rf)
    out["chain_at_lo"] = abs(fit.at_lo(f_p, rf))
    return out


# ---------------------------------------------------------------- model

def model_parameters(rp, cp, lp):
    g_ef = fit.follower_gain(lp["drv_gain"], **NETWORK)
    return {
        "slope_up": rp["shape"]["slope_up"], "slope_down": rp["shape"]["slope_down"],
        "r_rest": rp["ramp_r_rest"], "r_turn": rp["shape"]["r_turn"],
        "r_top": rp["shape"]["r_top"], "w_top": rp["shape"]["w_top"],
        "voff_p": rp["ramp_voff_p"] + cp["dv_p"], "voff_n": rp["ramp_voff_n"] - cp["dv_n"],
        "ree_p": cp["ree_p"], "ree_n": cp["ree_n"],
        "i_b": cp["i_b"], "g_lo": cp["g_lo"], "g_term": cp["g_term"], "c_term": cp["c_term"],
        "r_tank_p": lp["tank_p"]["r"], "l_tank_p": lp["tank_p"]["l"], "c_tank_p": lp["tank_p"]["c"],
        "r_tank_n": lp["tank_n"]["r"], "l_tank_n": lp["tank_n"]["l"], "c_tank_n": lp["tank_n"]["c"],
        "g_ef": g_ef, **NETWORK,
    }


def write_model(run_dir, params):
    cards = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    (Path(run_dir) / "abipulse_model.inc").write_text(
        ".subckt abipulse vdd vddl vss lo_p lo_n prf_clk pol en rst_n rf_out\n"
        "ndut vdd vddl vss lo_p lo_n prf_clk pol en rst_n rf_out abipulse_va\n"
        ".ends abipulse\n"
        f".model abipulse_va abipulse {cards}\n")


def compile_model(run_dir):
    done = subprocess.run(["openvaf", str(HERE / "abipulse.va"), "-o", str(Path(run_dir) / "abipulse.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not (Path(run_dir) / "abipulse.osdi").is_file():
        raise BenchError(f"openvaf failed: {done.stdout.strip()} {done.stderr.strip()}")


# ---------------------------------------------------------------- main

def body():
    run_dir = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    out = Figures()

    rp = ramp(run_dir, header, netlist)
    cp = core(run_dir, header, netlist)
    lp = loads(run_dir, header, netlist, rp)
    params = model_parameters(rp, cp, lp)

    compile_model(run_dir)
    write_model(run_dir, params)
    ngspice(write_deck("pulse.sp", run_dir, header), run_dir)
    ngspice(write_deck("short.sp", run_dir, header), run_dir)
    own = measure_pulse(Path(run_dir) / "model_pulse.dat", PULSE_PATTERN)
    short = measure_pulse(Path(run_dir) / "model_short.dat", SHORT_PATTERN)

    start = time.monotonic()
    ngspice(write_deck("chip.sp", run_dir, header, netlist), run_dir)
    chip_s = time.monotonic() - start
    chip = measure_pulse(Path(run_dir) / "chip.dat", SHORT_PATTERN)
    if chip["symbol_errors"] != 0:
        raise BenchError(f"transistors: {chip['symbol_errors']:.0f} symbol errors in {SHORT_PATTERN}")

    out.add("peak_error_pct", abs(short["peak_mv"] - chip["peak_mv"]) / chip["peak_mv"] * 100)
    out.add("peak_mv", own["peak_mv"])
    out.add("bw10_mhz", own["bw10_mhz"])
    out.add("sigma_ns", own["sigma_ns"])
    out.add("symbol_errors", int(own["symbol_errors"]))
    out.add("short_peak_mv", short["peak_mv"])
    out.add("chip_peak_mv", chip["peak_mv"])
    out.add("chip_bw10_mhz", chip["bw10_mhz"])
    out.add("chip_sigma_ns", chip["sigma_ns"])
    out.add("chip_run_s", chip_s)

    for name in ("r_rest", "r_peak", "voff_p", "voff_n"):
        out.add(f"ramp_{name}", rp[f"ramp_{name}"])
    for name in ("slope_up", "slope_down", "r_turn", "r_top", "w_top", "rms"):
        out.add(f"ramp_fit_{name}", rp["shape"][name])
    out.add("tail_ib_ma", cp["i_b"] * 1e3)
    out.add("tail_ilo_ma", cp["i_lo"] * 1e3)
    out.add("tail_ilo_over_ib", cp["i_lo"] / cp["i_b"])
    out.add("lo_v_mv", cp["v_lo"] * 1e3)
    out.add("lo_g_ms", cp["g_lo"] * 1e3)
    out.add("lo_term_ohm", 1 / cp["g_term"])
    out.add("lo_term_ff", cp["c_term"] * 1e15)
    out.add("model_voff_p", params["voff_p"])
    out.add("model_voff_n", params["voff_n"])
    for pair in "pn":
        out.add(f"pair_{pair}_ree_ohm", cp[f"ree_{pair}"])
        out.add(f"pair_{pair}_dv", cp[f"dv_{pair}"])
        out.add(f"pair_{pair}_y_low", cp[f"y_low_{pair}"])
        out.add(f"pair_{pair}_y_high", cp[f"y_high_{pair}"])
        out.add(f"pair_{pair}_vd_low", cp[f"vd_low_{pair}"])
        out.add(f"pair_{pair}_vd_high", cp[f"vd_high_{pair}"])
        out.add(f"pair_{pair}_i_low_ma", cp[f"i_low_{pair}"] * 1e3)
        out.add(f"pair_{pair}_i_high_ma", cp[f"i_high_{pair}"] * 1e3)
    for side in "pn":
        tank = lp[f"tank_{side}"]
        out.add(f"tank_{side}_f0_mhz", tank["f0"] / 1e6)
        out.add(f"tank_{side}_r_ohm", tank["r"])
        out.add(f"tank_{side}_bw3_mhz", tank["bw3"] / 1e6)
        out.add(f"tank_{side}_l_nh", tank["l"] * 1e9)
        out.add(f"tank_{side}_c_pf", tank["c"] * 1e12)
    out.add("loads_gain_ohm", lp["chain_at_lo"])
    out.add("loads_peak_ohm", lp["chain"]["peak"])
    out.add("loads_f0_mhz", lp["chain"]["f0"] / 1e6)
    out.add("loads_bw10_mhz", lp["chain"]["bw10"] / 1e6)
    out.add("driver_gain", lp["drv_gain"])
    out.add("follower_gain", params["g_ef"])
    out.emit()


def main():
    try:
        body()
    except (BenchError, MeasureError, OSError, subprocess.TimeoutExpired) as exc:
        sys.stdout.flush()
        print(f"model.bench: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

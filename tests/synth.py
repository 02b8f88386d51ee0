"""Synthetic bench outputs for the measure tests: a prf_clk with 100 ps
edges and rf_out carrying Gaussian-enveloped 3993.6 MHz pulses (each with
optional bursts that do not follow its sign) and optional tones, sampled at
non-uniform times as a transient simulator would, from the parameters of a
case file in tests/cases/ (see tests/cases/generate.py)."""

import numpy as np

F_LO = 3993.6e6
T_PRF = 1 / 124.8e6
NS = 1e-9


def time_grid(t_stop, seed, step_min=1.0e-12, step_max=2.5e-12):
    """Non-uniform sample times from 0 to t_stop, steps uniform in [min, max]."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(t_stop / step_min) + 2)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_stop], t_stop)


def edges_of(sig):
    """True rising-edge (midpoint) times of the synthetic clock."""
    n = int(np.floor((file_stop(sig) - sig["first_edge_ns"] * NS) / T_PRF)) + 1
    return sig["first_edge_ns"] * NS + T_PRF * np.arange(n)


def file_stop(sig):
    return sig["first_edge_ns"] * NS + sig["slots"] * T_PRF + sig["tail_ns"] * NS


def clock(t, edges, duty, vhigh, rise=100e-12):
    """Trapezoid clock 0..vhigh: ramps of `rise` centred on each edge, high
    for duty * T_PRF (midpoint to midpoint)."""
    bt, bv = [], []
    for te in edges:
        tf = te + duty * T_PRF
        bt += [te - rise / 2, te + rise / 2, tf - rise / 2, tf + rise / 2]
        bv += [0.0, vhigh, vhigh, 0.0]
    return np.interp(t, bt, bv, left=0.0, right=0.0)


def envelope(tau, pulse):
    """Real envelope (V) of one pulse at times tau (s) from its slot's edge."""
    a = np.zeros_like(tau)
    if "gauss" in pulse:
        g = pulse["gauss"]
        a += g["amp_mv"] * 1e-3 * np.exp(-0.5 * ((tau - g["centre_ns"] * NS) / (g["sigma_ns"] * NS)) ** 2)
    if "shelf" in pulse:
        s = pulse["shelf"]
        a += s["amp_mv"] * 1e-3 * ((tau >= s["from_ns"] * NS) & (tau < s["to_ns"] * NS))
    if "ring" in pulse:
        r = pulse["ring"]
        x = tau - r["at_ns"] * NS
        a += r["amp_mv"] * 1e-3 * np.where(x < 0, np.exp(-0.5 * (x / (r["rise_ns"] * NS)) ** 2),
                                           np.exp(-np.maximum(x, 0) / (r["tau_ns"] * NS)))
    return a


def common_part(tau, part):
    """One Gaussian burst that keeps its own carrier phase whatever the
    pulse's sign: (real envelope, phase in rad) at times tau from the edge."""
    a = part["amp_mv"] * 1e-3 * np.exp(-0.5 * ((tau - part["centre_ns"] * NS) / (part["sigma_ns"] * NS)) ** 2)
    return a, np.radians(part["phase_deg"])


def column_wave(t, edges, spec):
    """A slow column: `base`, a constant level per slot (`levels`: {slot: V}),
    and triangular dips to `to` of half-width `width_ns` at `at_ns` in a slot."""
    y = np.full_like(t, spec["base"])
    for k, level in spec.get("levels", {}).items():
        k = int(k)
        y[(t >= edges[k]) & (t < edges[k + 1])] = level
    for d in spec.get("dips", []):
        tc = edges[d["slot"]] + d["at_ns"] * NS
        depth = np.clip(1 - np.abs(t - tc) / (d["width_ns"] * NS), 0, None)
        y -= depth * (spec["base"] - d["to"])
    return y


def signal(sig):
    """{column: array} for one synthetic file described by sig."""
    t = time_grid(file_stop(sig), sig["seed"])
    edges = edges_of(sig)
    phi = np.radians(sig["phase_deg"])
    rf = np.zeros_like(t)
    for p in sig["pulses"]:
        # a carrier other than the LO's starts at the slot's own edge, so
        # that every slot carries the same waveform
        start = edges[p["slot"]] if "carrier_hz" in p else 0.0
        rf += p.get("sign", 1) * envelope(t - edges[p["slot"]], p) * np.cos(
            2 * np.pi * p.get("carrier_hz", F_LO) * (t - start) + phi
            + np.radians(p.get("extra_phase_deg", 0.0)))
        for part in p.get("common", []):
            a, extra = common_part(t - edges[p["slot"]], part)
            rf += a * np.cos(2 * np.pi * F_LO * t + phi + extra)
    for tone in sig.get("tones", []):
        wave = tone["amp_mv"] * 1e-3 * np.cos(2 * np.pi * tone["f_hz"] * t + np.radians(tone["phase_deg"]))
        if "slots" in tone:
            wave *= sum((t >= edges[k]) & (t < edges[k] + T_PRF) for k in tone["slots"])
        rf += wave
    cols = {"time": t, "rf_out": rf,
            "prf_clk": clock(t, edges, sig.get("duty", 0.5), sig.get("vddl", 1.2))}
    for name, spec in sig.get("columns", {}).items():
        cols[name] = column_wave(t, edges, spec)
    return cols


def tones(spec):
    """{time, rf_out} of a sum of tones over 0..stop_ns (the lo_off cases)."""
    t = time_grid(spec["stop_ns"] * NS, spec["seed"])
    x = np.full_like(t, spec.get("dc_v", 0.0))
    for tone in spec["tones"]:
        x += tone["amp_v"] * np.cos(2 * np.pi * tone["f_hz"] * t + np.radians(tone["phase_deg"]))
    return {"time": t, "rf_out": x}


def core_record(spec):
    """{time, out_p, levels} of one core bench run: a DC level, the LO tone,
    a 2 f_LO tone and a decaying start-up tone off the LO frequency, and the
    constant level columns."""
    t = time_grid(spec["stop_ns"] * NS, spec["seed"])
    w = 2 * np.pi * F_LO
    x = spec["dc_v"] + spec["amp_mv"] * 1e-3 * np.cos(w * t + np.radians(spec["phase_deg"]))
    x += spec["second_mv"] * 1e-3 * np.cos(2 * w * t)
    start = spec["transient"]
    x += start["amp_mv"] * 1e-3 * np.exp(-t / (start["tau_ns"] * NS)) * np.cos(0.8 * w * t)
    cols = {"time": t, "out_p": x}
    for name, value in spec["levels"].items():
        cols[name] = np.full_like(t, value)
    return cols


def write_wrdata(path, cols):
    """Write cols as ngspice wrdata does under wr_singlescale and wr_vecnames."""
    names = list(cols)
    table = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" " + "".join(f"{n:<16}" for n in names).rstrip() + "\n")
        np.savetxt(f, table, fmt="% .8e", delimiter=" ")
    return path

#!/usr/bin/env python3
"""Pre-trim +/- mismatch by device group (make budget)."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.budget import budget, closure, signed_pairs, spread  # noqa: E402

# ---- device groups by subcircuit and instance ----
GROUPS = {
    "mirror": {"mixer_core": ["xmp", "xmn", "xmr", "xrsp", "xrsn", "xrsr"]},
    "pairs": {"mixer_core": [f"x{device}{unit}" for device in ("qpa", "qpb", "qna", "qnb") for unit in range(1, 9)]},
    "switches": {"mixer_core": ["xs1", "xs2", "xs3", "xs4", "xs5", "xs6"]},
    "dump": {"mixer_core": ["xqd1", "xqd2"]},
    "lo": {"mixer": ["xrtp1", "xrtp2", "xrtn1", "xrtn2", "xccp", "xccn", "xrbp", "xrbn"]},
}
REST = "rest"
CONFIGS = {"all": {*GROUPS, REST}, "none": set(), **{g: {g} for g in GROUPS}, REST: {REST}}

# ---- the kit's devices: probe of one drawn parameter ----
# A device that draws mismatch and is not listed here stops the run.
PROBES = {
    "npn13g2": ("q", "qnpn13g2", "area"),
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", "delvto"),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", "delvto"),
    "rppd": ("n", "nr1", "nsmm_rsh"),
    "cap_cmim": ("c", "c1", "scale"),
}
KIT_DEVICE = re.compile(r"(?i)sg13_(lv|hv)_[np]mos|npn13g2\w*|pnpmpa|rppd|rsil|rhigh|cap_\w*cmim|sg13_\w+|ntap1|ptap1|dantenna|dpantenna")

# ---- the benches ----
BENCHES = {
    "match": {"config": "signoff/abipulse.toml", "deck": "benches/match.sp", "first_run_only": True, "params": "lo_ph=0"},
    "core": {"config": "signoff/mixer_core.toml", "deck": "benches/core.sp", "first_run_only": False, "params": ""},
}


UNITS = {"amp": "pct", "skew": "ps"}
SHOWN = {"amp": "%", "skew": "ps"}


class BudgetError(Exception):
    pass


# ---------------------------------------------------------------- netlists

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.split("\n"):
        line = re.sub(r"\s+(\$\s|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def flatten(path, parents=(), title=True):
    """A deck's lines with the project's includes read in place, less its title and .end."""
    lines = path.read_text().split("\n")
    if title and not parents:
        lines = lines[1:]
    out = []
    for line in logical_lines("\n".join(lines)):
        match = re.match(r"""(?i)\.(include|inc|lib)\s+['"]?([^'"\s]+)""", line)
        if match:
            other = (path.parent / match[2]).resolve()
            if match[1].lower() == "lib" or not other.exists():
                raise BudgetError(f"{path}: cannot read in '{line}'")
            if other not in (*parents, path):
                out += flatten(other, (*parents, path))
        elif line.lower() != ".end":
            out.append(line)
    return out


def instance(line):
    """(name, nodes, model, parameters) of an x line."""
    words = line.split()
    params = [i for i, w in enumerate(words) if "=" in w or w.lower() == "params:"]
    end = params[0] if params else len(words)
    return words[0], words[1:end - 1], words[end - 1], words[end:]


def subcircuits(lines):
    """{name: [line indices]} with '' for the top level; each .subckt's own lines."""
    where, inside, control = {"": []}, [""], False
    for i, line in enumerate(lines):
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        if control or first == ".endc":
            continue
        if first == ".subckt":
            inside.append(line.split()[1].lower())
            if inside[-1] in where:
                # ngspice keeps the first definition
                inside[-1] = inside[-1] + "#shadowed"
            where.setdefault(inside[-1], [])
        elif first == ".ends":
            inside.pop()
        elif first[0] == "x":
            where[inside[-1]].append(i)
    return where


def group_of(subckt, name):
    for group, places in GROUPS.items():
        if name.lower() in places.get(subckt, []):
            return group
    return REST


def devices(lines):
    """[(path, model, group)] of every kit device below the top level."""
    where = subcircuits(lines)
    found = []

    def walk(subckt, prefix, above):
        for i in where[subckt]:
            name, _, model, _ = instance(lines[i])
            key = model.lower()
            if key in where:
                if key in above:
                    raise BudgetError(f"{key} holds itself")
                walk(key, f"{prefix}{name.lower()}.", (*above, key))
            elif key in PROBES:
                found.append((f"{prefix}{name.lower()}", key, group_of(subckt, name)))
            elif KIT_DEVICE.fullmatch(key):
                raise BudgetError(f"{prefix}{name}: no probe for the kit device {model}")
            else:
                raise BudgetError(f"{prefix}{name}: no subcircuit {model}")

    walk("", "", ())
    for group, places in GROUPS.items():
        for subckt, names in places.items():
            for name in names:
                hits = [p for p, _, g in found if g == group and p.split(".")[-1] == name]
                if len(hits) != 1:
                    raise BudgetError(f"group {group}: {subckt}.{name} is placed {len(hits)} times in the circuit")
    return found


def probe(path, model):
    letter, inner, parameter = PROBES[model]
    return f"@{letter}.{path}.{inner}[{parameter}]"


def configure(lines, on):
    """The lines with mm_ok=0 and a draw keeper on every kit device whose group is not in on."""
    # A device with mm_ok=0 draws no random number, and every later device
    # would then take its neighbour's draw. So each one is followed by a copy
    # with all its nodes on ground that takes the same draws in its place.
    where = subcircuits(lines)
    owner = {i: subckt for subckt, indices in where.items() for i in indices}
    out = []
    for i, line in enumerate(lines):
        out.append(line)
        if i not in owner:
            continue
        name, nodes, model, params = instance(line)
        if model.lower() not in PROBES or group_of(owner[i].split("#")[0], name) in on:
            continue
        if any(p.lower().startswith("mm_ok=") for p in params):
            raise BudgetError(f"{name} sets mm_ok already")
        out[-1] = f"{line} mm_ok=0"
        keep = [p for p in params if not p.lower().startswith("selft=")]
        if model.lower() == "npn13g2":
            # selft=0: the keeper sits at zero current, where self-heating stalls
            keep.append("selft=0")
        out.append(" ".join([f"{name}_draw", *["0"] * len(nodes), model, *keep]))
    return out


# ---------------------------------------------------------------- one sample

def control_lines(lines, first_run_only, probes):
    """The deck's circuit and its .control, cut after the first wrdata if asked, with the probes printed at its end."""
    start = [i for i, line in enumerate(lines) if line.lower().startswith(".control")]
    if len(start) != 1:
        raise BudgetError("the deck needs exactly one .control section")
    stop = next(i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".endc"))
    control = lines[start[0]:stop]
    if first_run_only:
        cut = next((i for i, line in enumerate(control) if line.lower().startswith("wrdata")), None)
        if cut is None:
            raise BudgetError("the deck's .control writes no wrdata")
        control = control[:cut + 1]
    return lines[:start[0]] + control + [f"print {p}" for p in probes] + [".endc"] + lines[stop + 1:]


def ngspice(deck, folder, minutes=30):
    log = folder / "run.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BudgetError(f"{deck}: ngspice ran over {minutes} minutes") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|^Undefined parameter|"
        r"Unable to open|no such vector|is not a valid .* line|Too (few|many) parameters", line)]
    if done.returncode or bad:
        raise BudgetError(f"{log}: ngspice " + (bad[0].strip() if bad else f"exit code {done.returncode}"))
    return text


def read_probes(text, probes):
    values = {}
    for name in probes:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(found) != 1:
            raise BudgetError(f"probe {name} printed {len(found)} times")
        values[name] = float(found[0])
    return values


def check_draws(found, probed):
    """Each device's draw against all-on (its group on) or none (off). Returns the count compared."""
    wrong = []
    for config, on in CONFIGS.items():
        for path, model, group in found:
            name = probe(path, model)
            want = probed["all" if group in on else "none"][name]
            if probed[config][name] != want:
                wrong.append(f"{config}: {name} = {probed[config][name]:.10g}, not {want:.10g}")
    if wrong:
        raise BudgetError(f"{len(wrong)} draws do not line up, e.g. " + "; ".join(wrong[:3]))
    return len(found) * len(CONFIGS)


def core_figures(folder):
    done = subprocess.run([sys.executable, "-m", "measure.core", str(folder / "core_pos.dat"), str(folder / "core_neg.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise BudgetError(f"{folder}: measure.core: {done.stderr.strip()[-300:]}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    if "amp_diff_pct" not in figures:
        raise BudgetError(f"{folder}: measure.core printed no amp_diff_pct")
    return {"window_centre": {"amp": float(figures["amp_diff_pct"])}}


def match_figures(folder, pattern):
    signed, _ = signed_pairs(str(folder / "match.dat"), pattern)
    return {pair: {"amp": amp, "skew": skew} for pair, (amp, skew) in signed.items()}


def pattern_of(config):
    """The match bench's pattern, from its post in the signoff configuration."""
    setup = tomllib.loads((ROOT / config).read_text())
    post = next(b["post"] for b in setup["bench"] if b["name"] == "match")
    return re.search(r"--pattern (\S+)", post)[1]


def sample(bench):
    settings = BENCHES[bench]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = logical_lines(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    deck = flatten(ROOT / settings["deck"])
    lines = cells + deck
    found = devices(lines)
    probes = [probe(path, model) for path, model, _ in found]
    # the corner's parameters last, as signoff's own decks have them
    told = {"CORNER", "PROCESS", "TEMP", "RES", "CAP", "HBT", "SEED", "DIR", "NETLIST", "HEADER"}
    params = " ".join([f"{key[8:].lower()}={value}" for key, value in sorted(os.environ.items())
                       if key.startswith("SIGNOFF_") and key[8:] not in told] + settings["params"].split())
    pattern = pattern_of(settings["config"]) if bench == "match" else None

    records, probed, seconds = {}, {}, {}
    for config, on in CONFIGS.items():
        place = folder / config
        place.mkdir(exist_ok=True)
        body = control_lines(configure(lines, on), settings["first_run_only"], probes)
        run = place / "run.sp"
        run.write_text(f"* budget {bench}, {config} on\n{header}" + "\n".join(body)
                       + (f"\n.param {params}" if params else "") + "\n.end\n")
        start = time.monotonic()
        text = ngspice(run, place)
        seconds[config] = time.monotonic() - start
        probed[config] = read_probes(text, probes)
        records[config] = match_figures(place, pattern) if bench == "match" else core_figures(place)
        for pair, values in records[config].items():
            for name, value in values.items():
                print(f"{config}_{pair}_{name}_diff_{UNITS[name]} = {value:.6g}")
        sys.stdout.flush()
    compared = check_draws(found, probed)
    print(f"draws_compared = {compared}")
    print(f"devices_probed = {len(found)}")
    summary = {"bench": bench, "corner": os.environ.get("SIGNOFF_CORNER"), "seed": int(os.environ["SIGNOFF_SEED"]),
               "configs": records, "seconds": seconds, "draws_compared": compared,
               "groups": {g: sorted(p for p, _, gg in found if gg == g) for g in GROUPS}}
    (folder / "budget.json").write_text(json.dumps(summary, indent=1) + "\n")


# ---------------------------------------------------------------- summary

def summarise(folders, bench):
    """One markdown table per corner from the samples' budget.json."""
    runs = sorted(p for f in folders for p in Path(f).glob("*/budget.json"))
    by_corner = {}
    for path in runs:
        one = json.loads(path.read_text())
        if one["bench"] == bench:
            by_corner.setdefault(one["corner"], []).append(one)
    if not by_corner:
        raise BudgetError(f"no sample of bench {bench} under {', '.join(map(str, folders))}")
    lines = []
    for corner, samples in sorted(by_corner.items()):
        missing = [c for c in CONFIGS for s in samples if c not in s["configs"]]
        if missing:
            raise BudgetError(f"{corner}: a sample lacks {missing[0]}")
        records = {c: {s["seed"]: s["configs"][c] for s in samples} for c in CONFIGS}
        stats = spread(records)
        groups = [*GROUPS]
        split, closed = budget(stats, groups), budget(stats, [*groups, REST])
        left = closure(records, [*groups, REST])
        names = [n for n in UNITS if n in stats["all"]]
        seeds = sorted(s["seed"] for s in samples)
        head = " | ".join(f"{n} sigma ({SHOWN[n]}) | {n} worst abs ({SHOWN[n]}) | {n} share" for n in names)
        lines += [f"## {bench} at {corner}, seeds {', '.join(map(str, seeds))}", "",
                  f"| mismatch on | {head} |", "|---" * (1 + 3 * len(names)) + "|"]
        for config in CONFIGS:
            cells = []
            for n in names:
                share = 1.0 if config == "all" else closed[n]["share"].get(config, math.nan)
                s = stats[config][n]
                cells.append(f"{s['sigma']:.3f} | {s['worst']:.3f} | " + ("" if math.isnan(share) else f"{share:.2f}"))
            lines.append(f"| {config} | " + " | ".join(cells) + " |")
        lines.append("")
        for n in names:
            lines.append(f"{n}: RSS of {', '.join(groups)} {split[n]['rss']:.3f} {SHOWN[n]}, with the rest "
                         f"{closed[n]['rss']:.3f}, all on {stats['all'][n]['sigma']:.3f}; nominal (none on) "
                         f"{stats['none'][n]['mean']:.3f}, all-on mean {stats['all'][n]['mean']:.3f}; all-on shift less "
                         f"the sum of the six groups' shifts, RMS over the seeds {left[n]:.3f}.")
        lines += ["", f"Draws compared: {sum(s['draws_compared'] for s in samples)}, all in line. Simulation time per "
                  f"configuration: {sum(sum(s['seconds'].values()) for s in samples) / len(samples) / len(CONFIGS):.0f} s.", ""]
    return "\n".join(lines)


def compare(plain, ours, tolerance):
    """Each seed's plain match run at phase 0 against the budget's all-on run."""
    pattern = pattern_of(BENCHES["match"]["config"])
    checked = []
    for path in sorted(Path(plain).glob("*_lo_ph_0.0_sample_*/match.dat")):
        seed = path.parent.name.rsplit("_", 1)[1]
        mine = Path(ours) / path.parent.name.replace("_lo_ph_0.0", "") / "all" / "match.dat"
        if not mine.exists():
            continue
        a, _ = signed_pairs(str(path), pattern)
        b, _ = signed_pairs(str(mine), pattern)
        same = path.read_bytes() == mine.read_bytes()
        worst = max(max(abs(a[p][0] - b[p][0]), abs(a[p][1] - b[p][1]) / 100) for p in a)
        checked.append(seed)
        for p in a:
            print(f"seed {seed} {p}: plain {a[p][0]:+.5f} % {a[p][1]:+.3f} ps, budget all-on {b[p][0]:+.5f} % {b[p][1]:+.3f} ps")
        print(f"seed {seed}: the two records are {'byte for byte the same' if same else 'not the same bytes'}")
        if worst > tolerance:
            raise BudgetError(f"seed {seed}: the budget's all-on run differs from the plain match run by {worst:.3g}")
    if not checked:
        raise BudgetError("no seed run both ways")
    print(f"seeds {', '.join(checked)}: the all-on runs reproduce the plain match bench at phase 0")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    one = sub.add_parser("sample", help="the command of a budget bench: one signoff sample")
    one.add_argument("bench", choices=BENCHES)
    table = sub.add_parser("summary", help="tables over the samples of signoff sim run folders")
    table.add_argument("bench", choices=BENCHES)
    table.add_argument("folders", nargs="+")
    check = sub.add_parser("compare", help="the all-on runs against a plain match run of the same seeds")
    check.add_argument("plain")
    check.add_argument("ours")
    check.add_argument("--tolerance", type=float, default=1e-6)
    args = ap.parse_args()
    try:
        if args.what == "sample":
            sample(args.bench)
        elif args.what == "summary":
            print(summarise(args.folders, args.bench))
        else:
            compare(args.plain, args.ours, args.tolerance)
    except (BudgetError, MeasureError, OSError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

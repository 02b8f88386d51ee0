"""python3 -m measure.budget --pattern x,w,+,-,+,-,0,+,0,- FILE

Signed +/- differences of one match record, and their spread over seeds
for the error budget by device group."""

import math
import statistics

import numpy as np

from . import MeasureError
from .cli import Figures, note, parser, run
from .match import pair_plan
from .train import read_train
from .wrdata import read_wrdata

HELP = """\
pairs as measure.match (a + and a - of mirrored predecessors and like history).
figures (each `name = number` on stdout):
  symbol_errors           judged slots wrong, as measure.pulse counts
  <class>_p<k>_m<j>_amp_diff_pct   (A+ - A-) / ((A+ + A-)/2) * 100, signed
  <class>_p<k>_m<j>_skew_diff_ps   c+ - c-, signed
  amp_diff_pct, skew_diff_ps       the mean of the pairs' signed figures
Exits 1 without the pair figures if a paired pulse is a symbol error."""


def amp_diff_pct(a_plus, a_minus):
    return (a_plus - a_minus) / ((a_plus + a_minus) / 2) * 100


def signed_pairs(path, pattern):
    """{pair name: (amp_diff_pct, skew_diff_ps)} of one record."""
    plan = pair_plan(pattern)
    train = read_train(read_wrdata(path), pattern, path)
    bad = [k for _, kp, km in plan for k in (kp, km) if k in train.errors]
    if bad:
        raise MeasureError(f"{path}: paired slot(s) {sorted(set(bad))} read wrong: "
                           + "; ".join(train.errors[k] for k in sorted(set(bad))))
    out = {}
    for cls, kp, km in plan:
        p, m = train.pulses[kp], train.pulses[km]
        out[f"{cls}_p{kp}_m{km}"] = (amp_diff_pct(p.peak, m.peak), (p.centroid - m.centroid) * 1e12)
    return out, len(train.errors)


def pair_mean(signed):
    """(mean amp_diff_pct, mean skew_diff_ps) over the pairs of one record."""
    if not signed:
        raise MeasureError("no pairs")
    return (float(np.mean([a for a, _ in signed.values()])), float(np.mean([s for _, s in signed.values()])))


# ---------------------------------------------------------------- spread over seeds

def spread(records):
    """records: {config: {seed: {pair: {figure: value}}}}, every config over
    the same seeds, pairs and figures. Returns {config: {figure: {mean,
    sigma, worst}}}: mean and sigma (n - 1) over the seeds of the pairs'
    mean, worst |.| over seeds and pairs."""
    if not records:
        raise MeasureError("no configurations")
    seeds = pairs_seen = figures = None
    for config, by_seed in records.items():
        seeds = set(by_seed) if seeds is None else seeds
        if set(by_seed) != seeds:
            raise MeasureError(f"configuration {config} has seeds {sorted(by_seed)}, others {sorted(seeds)}")
        for seed, by_pair in by_seed.items():
            pairs_seen = set(by_pair) if pairs_seen is None else pairs_seen
            if set(by_pair) != pairs_seen or not pairs_seen:
                raise MeasureError(f"configuration {config} seed {seed}: pairs {sorted(by_pair)}, others {sorted(pairs_seen)}")
            for pair, values in by_pair.items():
                figures = set(values) if figures is None else figures
                if set(values) != figures or not figures:
                    raise MeasureError(f"configuration {config} seed {seed} {pair}: figures {sorted(values)}, others {sorted(figures)}")
                if not all(math.isfinite(v) for v in values.values()):
                    raise MeasureError(f"configuration {config} seed {seed} {pair}: a figure is not finite")
    if len(seeds) < 2:
        raise MeasureError("a spread needs two seeds or more")
    out = {}
    for config, by_seed in records.items():
        out[config] = {}
        for name in sorted(figures):
            means = [statistics.fmean(v[name] for v in by_seed[s].values()) for s in sorted(by_seed)]
            every = [v[name] for s in by_seed for v in by_seed[s].values()]
            out[config][name] = {"mean": statistics.fmean(means), "sigma": statistics.stdev(means),
                                 "worst": max(abs(v) for v in every)}
    return out


def budget(stats, groups, whole="all"):
    """{figure: {"share": {group: sigma^2 / whole's sigma^2}, "rss": the
    groups' root-sum-square sigma}}."""
    missing = [name for name in (whole, *groups) if name not in stats]
    if missing:
        raise MeasureError(f"no figures for {', '.join(missing)}")
    out = {}
    for name, total in stats[whole].items():
        if not total["sigma"] > 0:
            raise MeasureError(f"{whole}: {name} does not spread over the seeds, so nothing shows that mismatch acts")
        out[name] = {"share": {g: stats[g][name]["sigma"] ** 2 / total["sigma"] ** 2 for g in groups},
                     "rss": math.sqrt(sum(stats[g][name]["sigma"] ** 2 for g in groups))}
    return out


def closure(records, parts, whole="all", nominal="none"):
    """{figure: RMS over the seeds of (whole - nominal) - sum over parts of
    (part - nominal)}, each the mean of the pairs: how far the groups' own
    shifts fall from adding up to the whole's in every seed."""
    spread(records)
    missing = [name for name in (whole, nominal, *parts) if name not in records]
    if missing:
        raise MeasureError(f"no figures for {', '.join(missing)}")

    def mean(config, seed, name):
        return statistics.fmean(v[name] for v in records[config][seed].values())

    seeds = sorted(records[whole])
    names = sorted(next(iter(next(iter(records[whole].values())).values())))
    out = {}
    for name in names:
        rest = [mean(whole, s, name) - mean(nominal, s, name)
                - sum(mean(p, s, name) - mean(nominal, s, name) for p in parts) for s in seeds]
        out[name] = math.sqrt(statistics.fmean(r * r for r in rest))
    return out


# ---------------------------------------------------------------- command

def main(argv=None):
    return run("budget", body, argv)


def body(argv):
    ap = parser("budget", __doc__ + "\n\n" + HELP)
    ap.add_argument("--pattern", required=True, help="one token a slot from the first edge: x w + - 0")
    ap.add_argument("file", metavar="FILE")
    args = ap.parse_args(argv)
    signed, errors = signed_pairs(args.file, args.pattern)
    if errors:
        note(f"{errors} unpaired slot(s) read wrong")
    out = Figures()
    out.add("symbol_errors", errors)
    for name, (amp, skew) in signed.items():
        out.add(f"{name}_amp_diff_pct", amp)
        out.add(f"{name}_skew_diff_ps", skew)
    amp, skew = pair_mean(signed)
    out.add("amp_diff_pct", amp)
    out.add("skew_diff_ps", skew)
    out.emit()


if __name__ == "__main__":
    raise SystemExit(main())

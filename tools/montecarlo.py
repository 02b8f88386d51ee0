#!/usr/bin/env python3
"""The match bench over many seeds, per corner, as a markdown record (make montecarlo)."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ERROR = re.compile(r"measure\.match: error: (.*)")
SHOWN = [("amp_mismatch_pct", "+/- mismatch, %", "{:.2f}"),
         ("centroid_skew_ps", "skew, ps", "{:.1f}"),
         ("sign_common_pct", "common part, %", "{:.2f}"),
         ("peak_min_mv", "least peak, mV", "{:.1f}"),
         ("bw10_min_mhz", "least bw10, MHz", "{:.0f}"),
         ("symbol_errors", "symbol errors", "{:.0f}")]


class RecordError(Exception):
    pass


def read_sample(folder):
    """({figure: value}, miss) of one sample's run folder. A sample whose
    measurement exited with an error is a miss (its reason, figures empty
    but for symbol_errors if printed); a folder without a post.log, or a
    post.log with neither figures nor an error, cannot be read."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise RecordError(f"{folder}: no post.log (the sample did not run)")
    figures, miss = {}, None
    for line in log.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RecordError(f"{log}: figure line {line!r} is not a finite number")
            figures[m.group(1)] = value
            continue
        e = ERROR.search(line)
        if e:
            miss = e.group(1)
    if miss is None and "amp_mismatch_pct" not in figures:
        raise RecordError(f"{log}: neither the match figures nor an error")
    return figures, miss


def sample_folders(run, corner, samples):
    """The run folders of samples 1..samples at a corner, in order; every one must exist."""
    base = Path(run) / "spec" / "match"
    out = []
    for k in range(1, samples + 1):
        folder = base / f"{corner}_sample_{k}"
        if not folder.is_dir():
            raise RecordError(f"{folder}: missing (sample {k} of {samples})")
        out.append(folder)
    return out


def nominal_folder(run, corner):
    """The run folder of the corner's nominal (mismatch-free) match run."""
    folder = Path(run) / "spec" / "match" / corner
    if not folder.is_dir():
        raise RecordError(f"{folder}: missing (the nominal run, against which the peaks are read)")
    return folder


def stats(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else 0.0
    return mean, sigma


def record(runs, samples):
    """Markdown: a summary table per corner and one row per sample."""
    lines = ["| Corner | samples read | misses | worst +/- mismatch, % (sample) | mean, sigma, % "
             "| worst skew, ps | worst common part, % | least peak, mV (sample) |",
             "|---|---|---|---|---|---|---|---|"]
    spread = ["| Corner | nominal peak, mV | least peak over the samples, % of nominal (sample) "
              "| largest, % of nominal (sample) | least bw10, MHz (sample) | samples with a symbol error |",
              "|---|---|---|---|---|---|"]
    detail = []
    for corner, run in runs:
        nominal, nominal_miss = read_sample(nominal_folder(run, corner))
        if nominal_miss is not None:
            raise RecordError(f"{corner}: the nominal run missed: {nominal_miss}")
        read = {}
        misses = {}
        for k, folder in enumerate(sample_folders(run, corner, samples), 1):
            figures, miss = read_sample(folder)
            if miss is not None:
                misses[k] = miss
            else:
                read[k] = figures
        if read:
            amp = {k: f["amp_mismatch_pct"] for k, f in read.items()}
            worst = max(amp, key=amp.get)
            least = min(read, key=lambda k: read[k]["peak_min_mv"])
            mean, sigma = stats(list(amp.values()))
            lines.append(f"| {corner} | {len(read)} | {len(misses)} | {amp[worst]:.2f} ({worst}) "
                         f"| {mean:.2f}, {sigma:.2f} | {max(f['centroid_skew_ps'] for f in read.values()):.1f} "
                         f"| {max(f['sign_common_pct'] for f in read.values()):.2f} "
                         f"| {read[least]['peak_min_mv']:.1f} ({least}) |")
            peak = {k: f["peak_min_mv"] / nominal["peak_min_mv"] * 100 - 100 for k, f in read.items()}
            low, high = min(peak, key=peak.get), max(peak, key=peak.get)
            narrow = min(read, key=lambda k: read[k]["bw10_min_mhz"])
            wrong = sum(1 for f in read.values() if f["symbol_errors"] > 0) + len(misses)
            spread.append(f"| {corner} | {nominal['peak_min_mv']:.1f} | {peak[low]:+.1f} ({low}) "
                          f"| {peak[high]:+.1f} ({high}) | {read[narrow]['bw10_min_mhz']:.0f} ({narrow}) "
                          f"| {wrong} |")
        else:
            lines.append(f"| {corner} | 0 | {len(misses)} | | | | | |")
            spread.append(f"| {corner} | {nominal['peak_min_mv']:.1f} | | | | {len(misses)} |")
        detail.append(f"\n### {corner}\n")
        detail.append("| Sample | " + " | ".join(name for _, name, _ in SHOWN) + " |")
        detail.append("|---|" + "---|" * len(SHOWN))
        for k in range(1, samples + 1):
            if k in misses:
                detail.append(f"| {k} | miss: {misses[k]} |" + " |" * (len(SHOWN) - 1))
            else:
                detail.append(f"| {k} | " + " | ".join(fmt.format(read[k][key]) for key, _, fmt in SHOWN) + " |")
    return "\n".join(lines + [""] + spread + detail) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("runs", nargs="+", metavar="CORNER=RUN_FOLDER")
    args = ap.parse_args(argv)
    runs = []
    for item in args.runs:
        corner, eq, folder = item.partition("=")
        if not eq or not corner or not folder:
            print(f"montecarlo: {item!r} is not CORNER=RUN_FOLDER", file=sys.stderr)
            return 2
        runs.append((corner, folder))
    try:
        sys.stdout.write(record(runs, args.samples))
    except RecordError as exc:
        print(f"montecarlo: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

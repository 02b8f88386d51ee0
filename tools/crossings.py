#!/usr/bin/env python3
"""Table of the crossings run: python3 tools/crossings.py FOLDER CASE.CONFIG.BENCH ..."""

import re
import sys
from pathlib import Path

# Rows that hold at every corner; the others name one corner and are shown
# for information only.
JUDGED = ("function", "bw10", "peak_out", "vce_max", "startup", "ptat_loop", "ctat_loop")
# per-pulse and per-pair figures of the whole-circuit benches
PER_SLOT = re.compile(r"^(p\d+_|f\d+_after_)")

ROW = re.compile(r"^row (\w+), ([^:]+): (\S+)(?: ([^\s(]\S*))?")
PAIR = re.compile(r"(\w+)=(\S+)")


def figures_of(line, bench, case):
    """{figure: text} of signoff's summary line 'BENCH CASE [SETTINGS]: a=1, b=2[ and N more]', or None."""
    head, colon, body = line.partition(": ")
    words = head.split()
    if not colon or words[:2] != [bench, case] or not all(PAIR.fullmatch(w) for w in words[2:]):
        return None
    pairs = [PAIR.fullmatch(p) for p in re.sub(r" and \d+ more$", "", body).split(", ")]
    if not all(pairs):
        return None
    return {m[1]: m[2] for m in pairs}


def read_run(folder, run):
    """({figure: text}, {row: (status, value)}, problem or None) of one run."""
    log, rc = folder / f"{run}.log", folder / f"{run}.rc"
    if not log.exists() or not rc.exists():
        return {}, {}, "not run"
    case, _, bench = run.split(".")
    figures, rows = {}, {}
    for line in log.read_text().splitlines():
        figures.update(figures_of(line, bench, case) or {})
        m = ROW.match(line)
        if m:
            rows[m[1]] = (m[2].split()[0], m[3] + (f" {m[4]}" if m[4] else ""))
    if not figures:
        return {}, rows, f"no figures (exit {rc.read_text().strip()}, see {log})"
    return figures, rows, None


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, runs = Path(argv[0]), argv[1:]
    cases = list(dict.fromkeys(run.split(".")[0] for run in runs))
    benches = list(dict.fromkeys(run.split(".", 1)[1] for run in runs))

    results, problems, missed, failed = {}, [], [], set()
    for run in runs:
        figures, rows, problem = read_run(folder, run)
        results[run] = (figures, rows)
        if problem:
            problems.append(f"{run}: {problem}")
            failed.add(run)
        for row, (status, value) in rows.items():
            if row in JUDGED and status != "met":
                missed.append(f"{run}: row {row} {status}, {value}")

    head = "| {} | " + " | ".join(cases) + " |"
    rule = "|---" * (len(cases) + 1) + "|"
    out = ["## Rows", "", head.format("Row"), rule]
    row_names = list(dict.fromkeys(r for f, rows in results.values() for r in rows))
    for row in row_names:
        cells = []
        for case in cases:
            found = [rows[row] for run, (f, rows) in results.items() if run.startswith(case + ".") and row in rows]
            cells.append(f"{found[0][0]} {found[0][1]}" if found else "")
        label = row if row in JUDGED else f"{row} (one-corner row)"
        out.append(f"| {label} | " + " | ".join(cells) + " |")

    for bench in benches:
        out += ["", f"## {bench}", "", head.format("Figure"), rule]
        names = []
        for case in cases:
            figures = results.get(f"{case}.{bench}", ({}, {}))[0]
            names += [n for n in figures if not PER_SLOT.match(n) and n not in names]
        for name in names or ["(no figures)"]:
            cells = []
            for case in cases:
                run = f"{case}.{bench}"
                if run not in results:
                    cells.append("")
                elif run in failed:
                    cells.append("FAILED")
                else:
                    cells.append(results[run][0].get(name, ""))
            out.append(f"| {name} | " + " | ".join(cells) + " |")

    if problems or missed:
        out += ["", "## Failed runs and missed rows", ""] + [f"- {p}" for p in problems + missed]
    text = "\n".join(out) + "\n"
    (folder / "table.md").write_text(text)
    print(text, end="")
    return 1 if problems or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""python3 -m measure.flow --corners RPT --drc RPT --route-log LOG --sdc SDC

The routed pulse_ctrl's figures from the ORFS flow's final reports."""

import re

from .cli import Figures, note, parser, run
from . import MeasureError

CORNERS = ("slow", "fast")
CLOCK = "prf_clk"
EARLY_MAX, LATE_MIN = 0.95, 1.05

HELP = f"""\
figures:
  setup_slack_ns  worst max-delay slack over every path group at the corners {', '.join(CORNERS)}
  hold_slack_ns   worst min-delay slack, likewise (recovery and removal included)
  violations      detailed-routing DRC markers plus nets that break the antenna rule
The final SDC must carry a derate of at most {EARLY_MAX} early and at least {LATE_MIN} late."""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"corner (\S+) (max|min)$")
ROW = re.compile(rf"(\S+)\s+({NUMBER})$")
ANTENNA = re.compile(r"antenna violating nets (\d+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DERATE = re.compile(rf"set_timing_derate\s+-(early|late)\s+({NUMBER})\s*$")


def read(path):
    with open(path) as f:
        return f.read()


def corner_slacks(text, corners=CORNERS):
    """{(corner, 'max'|'min'): {group: slack}} and the antenna net count."""
    tables, antenna, current = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        if m := SECTION.match(line):
            current = (m[1], m[2])
            if current in tables:
                raise MeasureError(f"line {number}: corner {m[1]} {m[2]} appears twice")
            tables[current] = {}
        elif m := ANTENNA.match(line):
            if antenna is not None:
                raise MeasureError(f"line {number}: a second antenna count")
            antenna = int(m[1])
        elif (m := ROW.match(line)) and current:
            tables[current][m[1]] = float(m[2])
        else:
            raise MeasureError(f"line {number} not understood: {line!r}")

    for corner in corners:
        for check in ("max", "min"):
            groups = tables.get((corner, check))
            if groups is None:
                raise MeasureError(f"no {check} slack at corner {corner}")
            if CLOCK not in groups:
                raise MeasureError(f"no {CLOCK} paths in the {check} slack at corner {corner}")
    extra = sorted({c for c, _ in tables} - set(corners))
    if extra:
        raise MeasureError(f"unexpected corners {extra}")
    if antenna is None:
        raise MeasureError("no antenna count")
    return tables, antenna


def worst(tables, check):
    """Worst slack of a check over every corner and group, and where it is."""
    return min((slack, corner, group) for (corner, c), groups in tables.items() if c == check
               for group, slack in groups.items())


def route_violations(drc_text, log_text):
    """DRC markers in the router's final report; the router's own last count must agree."""
    markers = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise MeasureError("the route log has no violation count")
    if int(counts[-1]) != markers:
        raise MeasureError(f"the DRC report lists {markers} violations, the router's last count is {counts[-1]}")
    return markers


def check_derate(sdc_text):
    derates = {}
    for line in sdc_text.splitlines():
        if m := DERATE.match(line.strip()):
            derates[m[1]] = float(m[2])
    if "early" not in derates or "late" not in derates:
        raise MeasureError("the final SDC has no early and late timing derate")
    if derates["early"] > EARLY_MAX or derates["late"] < LATE_MIN:
        raise MeasureError(f"derate early {derates['early']} late {derates['late']} is under 5 %")
    return derates


def main(argv=None):
    return run("flow", body, argv)


def body(argv):
    ap = parser("flow", __doc__ + "\n\n" + HELP)
    ap.add_argument("--corners", required=True, help="the flow's corner report (6_corners.rpt)")
    ap.add_argument("--drc", required=True, help="the detailed router's DRC report (5_route_drc.rpt)")
    ap.add_argument("--route-log", required=True, help="the detailed router's log (5_2_route.log)")
    ap.add_argument("--sdc", required=True, help="the final SDC (6_final.sdc)")
    args = ap.parse_args(argv)

    derates = check_derate(read(args.sdc))
    tables, antenna = corner_slacks(read(args.corners))
    drc = route_violations(read(args.drc), read(args.route_log))
    setup, hold = worst(tables, "max"), worst(tables, "min")
    note(f"flow: derate early {derates['early']} late {derates['late']}; worst setup at {setup[1]} "
         f"({setup[2]}), worst hold at {hold[1]} ({hold[2]}); {drc} DRC, {antenna} antenna")

    figures = Figures()
    figures.add("setup_slack_ns", setup[0])
    figures.add("hold_slack_ns", hold[0])
    figures.add("violations", drc + antenna)
    figures.emit()


if __name__ == "__main__":
    raise SystemExit(main())

# Error budget of the +/- mismatch before trim

The +/- amplitude mismatch and the centroid skew are split here between
the device groups that the design review (DR-14, DR-17) names. Each group
has its kit mismatch switched on alone, with every other device of the
whole circuit at its nominal draw, and the spread over the same seeds is
compared with the spread when every device draws (as in CI).

| Group | Devices | Block |
|---|---|---|
| mirror | xmp, xmn, xmr and their rppd xrsp, xrsn, xrsr | mixer_core |
| pairs | xqpa, xqpb, xqna, xqnb | mixer_core |
| switches | xs1 to xs6 | mixer_core |
| dump | xqd1, xqd2 | mixer_core |
| lo | taps xrtp1, xrtp2, xrtn1, xrtn2, coupling cmim xccp, xccn, gate bias xrbp, xrbn | mixer |
| rest | every other kit device: trigen, steer, ctrl's cells, driver, the collector loads, the neutralisation cmim xcnp and xcnn, the core's dummies, the top level's decoupling | all |

The dump is a group of its own. It carries current only in the off state
and at the changes into and out of it, so we expected it to act, if at
all, through the steering transients, and wanted to see that apart from
the switches. It does not act (below).

## Results

SUMMARY_PLACEHOLDER

## How the split is made

Every kit device takes the instance parameter mm_ok. With mm_ok=0 it
keeps its nominal values, but it also draws no random number, so every
device after it in the netlist would take its neighbour's draw and the
groups would no longer see the draws of the all-on run. tools/budget.py
therefore follows each device that it switches off with a copy of itself
on ground (all nodes on 0, named NAME_draw, selft=0 for an npn13G2), which
takes the same draws in its place and carries no current. A cheaper
keeper of another type (one small cmim for each draw) was tried on a test
deck and did not line up, so each keeper is of its device's own type.

Two checks show that the draws line up:

- Every configuration prints one drawn parameter of every kit device of
  the circuit (area of each npn13G2, delvto of each MOS, nsmm_rsh of each
  rppd, the scale of each cmim), 312 devices in the match bench and 66 in
  the core bench. Each value must equal the all-on run's where the
  device's group is on and the none run's where it is off, or the sample
  fails. Every sample of the runs below passed this check.
- The all-on deck is the plain match deck cut after its first LO phase.
  For seeds 1 and 2 its record is byte for byte the one of `signoff sim
  signoff/abipulse.toml match --schematic --samples 2 --corner tt`
  (`make budget-check` repeats that comparison).

The bench is the match bench at LO phase 0 only (the CI bench runs 0, 45,
90 and 135 degrees). The figures are the signed ones: for each pair of a +
and a - with like predecessors (as measure.match pairs them),
amp_diff = (A+ - A-) / ((A+ + A-) / 2) and skew_diff = c+ - c-. Each seed's
figure is the mean of the three pairs. Sigma is taken over the seeds, and
"worst abs" is the largest magnitude over the seeds and the three pairs,
which is the CI figure at this one phase. A group's share is its variance
over the all-on variance. If the groups act independently and linearly,
the shares of all six groups add up to one.

The core bench (the core in the mixer with its bases at the window
centre, g_pos against g_neg) was split the same way as a cross-check. Its
figure is amp_diff_pct from measure.core.

## Running it

    make budget          # core and match benches at tt, seeds 1 to 10
    make budget BUDGET_CORNERS="tt slow"
    make budget-check    # the all-on runs against the plain match bench

Each sample runs its deck eight times (all, none, five groups, rest). A
match run takes about 115 s on one thread with all devices drawing and
about 195 s with keepers, since each keeper is a device that is evaluated
at every time step. One seed of the match bench thus takes about 23
minutes, and ten seeds at two runs at a time about two hours. The core
bench takes about 9 s a run. The summary lands in build/budget/summary.md.

## What was not run

The match split ran at the typical corner only, on the schematic core,
at one LO phase. The extracted core renames its devices (Magic numbers
them), so mm_ok per group cannot be set there. The extracted whole-circuit
rows read about twice the schematic's spread at typical (0.96 % against
0.41 % worst over seeds 1 and 2), so the split gives the shares, not the
extracted magnitudes. Slow and fast, where the CI worst sits, were not run
for lack of time.

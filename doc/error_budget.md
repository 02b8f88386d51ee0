# Error budget of the +/- mismatch before trim

The +/- amplitude mismatch and the centroid skew are split here between
the device groups that the design review (DR-14, DR-17) names. Each group
has its kit mismatch switched on alone, with every other device of the
whole circuit at its nominal values, and the spread over the same seeds is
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

All figures in this section are from the schematic core (every block on
its schematic), typical corner (tt, 1.5 V, 27 C), signoff's mismatch
samples 1 to 10, from one `make budget` run started on commit 5314e34
(its summary, build/budget/summary.md, printed by tools/budget.py of
commit 6a6860d, whose changes touch only the summary). The run took 119
minutes, two samples at a time.

### Match bench, LO phase 0

The signed +/- figures, each seed's value the mean of the three pairs:

| Mismatch on | amp_diff sigma (%) | amp worst abs (%) | amp share | skew_diff sigma (ps) | skew worst abs (ps) | skew share |
|---|---|---|---|---|---|---|
| all (as in CI) | 0.187 | 0.399 | 1.00 | 1.397 | 4.722 | 1.00 |
| none (nominal) | 0 | 0.064 | | 0 | 3.927 | |
| mirror | 0.065 | 0.168 | 0.12 | 0.141 | 4.120 | 0.01 |
| pairs | 0.022 | 0.128 | 0.01 | 0.135 | 4.165 | 0.01 |
| switches | 0.034 | 0.114 | 0.03 | 0.015 | 3.944 | 0.00 |
| dump | 0.001 | 0.068 | 0.00 | 0.024 | 4.004 | 0.00 |
| lo | 0.061 | 0.157 | 0.11 | 0.006 | 3.944 | 0.00 |
| rest | 0.109 | 0.274 | 0.34 | 1.501 | 4.673 | 1.15 |

| Sum | amp_diff sigma (%) | skew_diff sigma (ps) |
|---|---|---|
| RSS of mirror, pairs, switches, dump, lo | 0.098 | 0.197 |
| RSS of those and the rest | 0.147 | 1.514 |
| all on | 0.187 | 1.397 |
| all-on shift less the sum of the six groups' shifts, RMS over the seeds | 0.078 | 0.647 |

The nominal run (none on) reads +0.013 % and +1.28 ps as pair means, and
0.055, -0.064 and 0.049 % by pair. Its worst |skew_diff|, 3.93 ps, is the
+ of slot 5 against the - of slot 4 (the first - after two + pulses). That
is the turn's ring and the steering's own asymmetry at this phase, and the
worst skew of every core group is this pair's.

In the core the mirror and the LO network carry most of the amplitude
spread, as DR-17 predicted: 0.065 and 0.061 % of sigma, 83 % of the
variance of the five core groups together. The switches follow at 0.034 %
and the pairs at 0.022 %. Through the factor of 1.47 of architecture
section 12, the five groups' 0.098 % is a sigma of 0.067 % in the LO+/LO-
gain ratio, far inside the 0.65 % that architecture section 9 allows for
the project's 2 % goal (mirror 0.044 % against its 0.45 %, LO network
0.041 % against 0.35 %, switches 0.023 % against 0.2 %).

On the whole circuit at one LO phase, though, the largest single share is
the rest (34 % of the amplitude variance, and the whole skew spread). Its
draws are mostly in trigen, and they move the whole pulse train: the
centroid of slot 5 sits from 43 ps earlier to 106 ps later than nominal
over seeds 1 to 6, and the peaks of both signs move by up to 10 %. That
changes the LO phase at the triangle's turn by up to 150 degrees, and the
nominal +/- figures depend on that phase (the reason why the nominal
match rows run four phases). We have not split the rest further. The groups do not
add up exactly seed by seed (0.078 % RMS left over in amplitude, 0.65 ps
in skew), which we read as the rest's shift of timing and peak acting on
the core groups' own shifts. With ten seeds, the sigmas themselves are
known to about 24 %.

The core groups hardly move the centroid: together 0.21 ps of sigma
against the rest's 1.5 ps, as architecture section 9 expects (the
triangle is symmetric in time, so epsilon moves no centroid to first
order). The dump acts on neither figure, so it can be budgeted with the
switches or left out.

### Core bench

The same groups on the core bench over samples 1 to 10 (schematic core,
tt, same `make budget` run). The core sits in the mixer with its bases at
the window centre, so neither trigen nor the steering is in it, and its
rest is only the loads, the neutralisation cmim, the dummies and the
bench's own passives.

| Mismatch on | amp_diff sigma (%) | amp worst abs (%) | amp share |
|---|---|---|---|
| all | 0.253 | 0.592 | 1.00 |
| none | 0 | 0.039 | |
| mirror | 0.211 | 0.419 | 0.70 |
| pairs | 0.009 | 0.048 | 0.00 |
| switches | 0.075 | 0.134 | 0.09 |
| dump | 0.000 | 0.039 | 0.00 |
| lo | 0.124 | 0.214 | 0.24 |
| rest | 0.001 | 0.040 | 0.00 |

The RSS of the six groups is 0.256 % against 0.253 % all on, so the
variances close here. Seed by seed the shifts add up less well (0.066 %
RMS left over, most of it in seed 6, where the mirror alone gives +0.37 %,
the switches alone -0.13 % and all devices +0.14 %). The all-on sigma and worst equal the schematic figures of the
core bench in doc/core.md (0.253 % and 0.592 %), which is a second check
that the all-on path reproduces the plain bench. On the core alone the
mirror leads clearly, and the pairs, whose offsets act alike on both
signs, are at 0.009 %.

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
and a - of mirrored predecessors (as measure.match pairs them),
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

The split ran at the typical corner only, on the schematic core, and the
match bench at LO phase 0 only. The extracted core renames its devices,
so mm_ok per group cannot be set there. The CI rows on the extracted core
read worse than this schematic run (amp_mismatch 0.96 % worst at tt over
ten seeds and four phases, against 0.40 % here at one phase), so the
split gives the shares of the schematic, not the extracted magnitudes.
Slow and fast, where the CI worst sits (2.39 and 2.41 %), were not run for
lack of time, and neither was the core bench at those corners.

Note that the kit's rppd mismatch draws each resistor's sheet, width and
length as gauss(1, 1, 1) standard deviations, so every rppd of a
mismatch run sits one local sigma high on average, and at exactly one
sigma with mm_ok=0. Matched resistors move alike, so the +/- figures do
not see it, but the none run is not quite the nominal run without the
mismatch library (0.055 against 0.057 % on the first pair).

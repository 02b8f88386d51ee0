# Match over mismatch seeds

The match bench (benches/match.sp: two h slots, a warm-up +, then
+ - + - 0 + - 0 -, at LO phases of 0, 45, 90 and 135 degrees, as it ran
before commit d708508) run over
mismatch seeds, extracted core with the pairs from 32 units, the core's
npn13G2 self-heating. The tables below are written by tools/montecarlo.py
from the seeded and nominal match runs of the CI run of commit 8af3850
(`.ci/run` on a clean clone, seeds 1 to 10 at slow, typical and fast),
that is `python3 tools/montecarlo.py --samples 10 slow=RUN tt=RUN fast=RUN`
with RUN that run's build/signoff/abipulse.

`make montecarlo MC_CORNERS=slow MC_JOBS=8` was run on commit e0745c5
(the circuits of 8af3850; later commits changed comments and documents)
and stopped after seeds 1 to 16 at slow, for lack of time in the session.
Its seeds 1 to 10 printed the CI run's figures exactly. The second record
below is its seeds 1 to 16 at slow, read by tools/montecarlo.py against
the nominal slow match run of the CI run (the 16-seed run had not reached
its own nominal run). Seeds 17 to 30 at slow, and 11 to 30 at typical and
fast, have not been run on this design. An earlier design's 30-seed
reading at slow (one seed under 80 mV, peaks from 71 to 102 mV) is quoted
in the design review, DR-36.

Every seed sends every symbol at the three corners. The least peak at
slow is 8.4 % under nominal and the largest 10.2 % over, against -24 %
and +7 % before the pairs were split into units. The worst +/- figure is
1.41 % at fast (seed 4), over the 1.2 % aimed at, and 0.75 % and 0.99 % at
slow and typical.

| Corner | samples read | misses | worst +/- mismatch, % (sample) | mean, sigma, % | worst skew, ps | worst common part, % | least peak, mV (sample) |
|---|---|---|---|---|---|---|---|
| slow | 10 | 0 | 0.75 (5) | 0.50, 0.20 | 3.6 | 0.82 | 90.7 (8) |
| tt | 10 | 0 | 0.99 (5) | 0.49, 0.20 | 3.2 | 0.88 | 104.4 (8) |
| fast | 10 | 0 | 1.41 (4) | 0.72, 0.36 | 3.2 | 1.07 | 111.3 (8) |

| Corner | nominal peak, mV | least peak over the samples, % of nominal (sample) | largest, % of nominal (sample) | least bw10, MHz (sample) | samples with a symbol error |
|---|---|---|---|---|---|
| slow | 99.0 | -8.4 (8) | +10.2 (4) | 574 (10) | 0 |
| tt | 112.4 | -7.1 (8) | +8.6 (4) | 713 (1) | 0 |
| fast | 118.4 | -6.0 (8) | +7.0 (4) | 883 (10) | 0 |

### slow

| Sample | +/- mismatch, % | skew, ps | common part, % | least peak, mV | least bw10, MHz | symbol errors |
|---|---|---|---|---|---|---|
| 1 | 0.17 | 3.2 | 0.51 | 106.2 | 576 | 0 |
| 2 | 0.29 | 3.1 | 0.53 | 95.5 | 642 | 0 |
| 3 | 0.29 | 3.0 | 0.55 | 97.6 | 653 | 0 |
| 4 | 0.55 | 3.3 | 0.57 | 109.1 | 690 | 0 |
| 5 | 0.75 | 3.6 | 0.82 | 99.1 | 592 | 0 |
| 6 | 0.64 | 3.1 | 0.52 | 98.1 | 629 | 0 |
| 7 | 0.58 | 3.0 | 0.53 | 92.8 | 605 | 0 |
| 8 | 0.40 | 3.2 | 0.57 | 90.7 | 599 | 0 |
| 9 | 0.70 | 3.3 | 0.49 | 96.0 | 609 | 0 |
| 10 | 0.67 | 3.1 | 0.53 | 91.2 | 574 | 0 |

### tt

| Sample | +/- mismatch, % | skew, ps | common part, % | least peak, mV | least bw10, MHz | symbol errors |
|---|---|---|---|---|---|---|
| 1 | 0.52 | 2.5 | 0.62 | 119.9 | 713 | 0 |
| 2 | 0.41 | 2.6 | 0.70 | 108.3 | 789 | 0 |
| 3 | 0.33 | 2.7 | 0.70 | 111.0 | 798 | 0 |
| 4 | 0.50 | 2.6 | 0.71 | 122.1 | 839 | 0 |
| 5 | 0.99 | 2.6 | 0.88 | 112.5 | 735 | 0 |
| 6 | 0.53 | 2.6 | 0.50 | 111.4 | 774 | 0 |
| 7 | 0.36 | 2.6 | 0.58 | 106.4 | 750 | 0 |
| 8 | 0.49 | 3.2 | 0.70 | 104.4 | 745 | 0 |
| 9 | 0.50 | 2.3 | 0.52 | 110.0 | 759 | 0 |
| 10 | 0.23 | 2.6 | 0.59 | 104.7 | 714 | 0 |

### fast

| Sample | +/- mismatch, % | skew, ps | common part, % | least peak, mV | least bw10, MHz | symbol errors |
|---|---|---|---|---|---|---|
| 1 | 0.83 | 2.4 | 0.73 | 125.7 | 884 | 0 |
| 2 | 0.82 | 2.4 | 0.92 | 114.2 | 958 | 0 |
| 3 | 0.41 | 2.4 | 1.05 | 117.2 | 964 | 0 |
| 4 | 1.41 | 2.9 | 1.07 | 126.7 | 1006 | 0 |
| 5 | 1.15 | 2.4 | 0.91 | 118.7 | 909 | 0 |
| 6 | 0.30 | 2.3 | 1.00 | 117.8 | 943 | 0 |
| 7 | 0.41 | 2.4 | 0.83 | 113.1 | 925 | 0 |
| 8 | 0.83 | 2.4 | 0.89 | 111.3 | 918 | 0 |
| 9 | 0.46 | 2.8 | 0.83 | 116.7 | 938 | 0 |
| 10 | 0.55 | 3.2 | 0.79 | 111.4 | 883 | 0 |

## Seeds 1 to 10 at each LO phase

Since commit d708508 a match run is one LO phase. CI runs the seeds at the
deck's 135 degrees and the nominal rows at 0, 45, 90 and 135;
`make match-phases` runs seeds 1 to 10 at all four, and `make montecarlo`
at 135 alone. The table splits the four-phase seeded runs of the CI run of
commit 16c0608 (the circuits of 8af3850 above) by phase: the worst pair of
each run's record at that phase, read from the per-phase figures that
measure.match printed in each sample's post.log, worst over the seeds
(sample in brackets).

| Corner | figure | 0 | 45 | 90 | 135 | worst of the four (sample, phase) |
|---|---|---|---|---|---|---|
| slow | +/- mismatch, % | 0.61 (5) | 0.56 (10) | 0.67 (10) | 0.75 (5) | 0.75 (5, 135) |
| slow | skew, ps | 3.63 (5) | 3.07 (4) | 3.28 (4) | 2.98 (8) | 3.63 (5, 0) |
| tt | +/- mismatch, % | 0.59 (5) | 0.90 (5) | 0.99 (5) | 0.95 (5) | 0.99 (5, 90) |
| tt | skew, ps | 3.19 (8) | 2.69 (3) | 2.65 (2) | 2.65 (8) | 3.19 (8, 0) |
| fast | +/- mismatch, % | 1.13 (5) | 1.15 (5) | 1.17 (4) | 1.41 (4) | 1.41 (4, 135) |
| fast | skew, ps | 2.38 (3) | 2.92 (10) | 3.17 (10) | 2.40 (8) | 3.17 (10, 90) |

At 135 degrees the seeds read the four-phase worst +/- mismatch at slow
and fast and 0.04 % under it at typical; the skew reads up to 0.77 ps
under it (fast). Seed by seed, 135 degrees reads up to 0.77 % (fast) under
that seed's worst phase on the +/- mismatch and up to 1.29 ps on the skew,
against limits of 5 % and 20 ps.

`make match-phases PH_CORNERS=fast MC_JOBS=3` ran on commit d708508 (the
same circuits; that commit's configuration still had KLU, which at fast
gave the earlier figures, doc/failures.md). Its seeds at fast printed
the fast rows above: worst +/- mismatch 1.13, 1.15, 1.17 and 1.41 % and
worst skew 2.38, 2.92, 3.17 and 2.40 ps at 0, 45, 90 and 135 degrees,
every symbol right, least peak 111.3 mV. It exited 1, because
sign_common (0.87 % at 135 degrees, nominal) is missed and pending. It
has not been run at slow or typical.

## Seeds 1 to 16 at slow (make montecarlo, stopped)

| Corner | samples read | misses | worst +/- mismatch, % (sample) | mean, sigma, % | worst skew, ps | worst common part, % | least peak, mV (sample) |
|---|---|---|---|---|---|---|---|
| slow | 16 | 0 | 0.75 (5) | 0.50, 0.17 | 3.6 | 0.82 | 90.7 (8) |

| Corner | nominal peak, mV | least peak over the samples, % of nominal (sample) | largest, % of nominal (sample) | least bw10, MHz (sample) | samples with a symbol error |
|---|---|---|---|---|---|
| slow | 99.0 | -8.4 (8) | +10.2 (4) | 574 (10) | 0 |

### slow

| Sample | +/- mismatch, % | skew, ps | common part, % | least peak, mV | least bw10, MHz | symbol errors |
|---|---|---|---|---|---|---|
| 1 | 0.17 | 3.2 | 0.51 | 106.2 | 576 | 0 |
| 2 | 0.29 | 3.1 | 0.53 | 95.5 | 642 | 0 |
| 3 | 0.29 | 3.0 | 0.55 | 97.6 | 653 | 0 |
| 4 | 0.55 | 3.3 | 0.57 | 109.1 | 690 | 0 |
| 5 | 0.75 | 3.6 | 0.82 | 99.1 | 592 | 0 |
| 6 | 0.64 | 3.1 | 0.52 | 98.1 | 629 | 0 |
| 7 | 0.58 | 3.0 | 0.53 | 92.8 | 605 | 0 |
| 8 | 0.40 | 3.2 | 0.57 | 90.7 | 599 | 0 |
| 9 | 0.70 | 3.3 | 0.49 | 96.0 | 609 | 0 |
| 10 | 0.67 | 3.1 | 0.53 | 91.2 | 574 | 0 |
| 11 | 0.63 | 3.3 | 0.43 | 105.9 | 643 | 0 |
| 12 | 0.43 | 3.4 | 0.53 | 97.1 | 601 | 0 |
| 13 | 0.45 | 2.9 | 0.62 | 96.8 | 599 | 0 |
| 14 | 0.32 | 2.9 | 0.47 | 102.7 | 645 | 0 |
| 15 | 0.57 | 3.1 | 0.52 | 105.0 | 620 | 0 |
| 16 | 0.49 | 3.2 | 0.53 | 100.4 | 649 | 0 |

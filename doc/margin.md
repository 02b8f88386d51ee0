# Margin at the slow corner

The slow corner (ss, wcs R, C and HBT, 1.425 V, -20 C) sets both the
bandwidth row (bw10, 500 MHz) and the peak row (peak_out, 80 mV). The
first cut met both on the schematic with little to spare: 524 MHz and
85.6 mV. Drawing the core will take some of that back (the plan's review,
DR-16), so we aimed for at least 550 MHz and 88 mV at slow on the
schematic, with the typical figures kept. Three changes get there:

| Change | Where | Why |
|---|---|---|
| Detector reference xmth 18 um -> 16 um | circuit/trigen.sp | the triangle turns earlier, which shortens the top at slow |
| LO tap 16/50 -> 17/50 of the termination | circuit/mixer.sp | 6 % more i_lo, so more peak |
| Tuning cmim 21.8 um -> 21.3 um square | circuit/mixer.sp | the tank is centred at 4.07 GHz at typical, 3.89 GHz at slow |

## Results

Schematic figures from `signoff sim signoff/abipulse.toml BENCH --corner C`
(match with `--samples 0`; stress at the row's 1.575 V). "Before" is the
design at commit 71517fa. For the fast corner the "before" figures are
from the CI run of 94b7f5d that the README quotes, as the circuit did not
change between the two.

| Figure | slow before | slow after | typical before | typical after | fast before | fast after |
|---|---|---|---|---|---|---|
| pulse: bw10_mhz | 523.6 | 574.0 | 745.5 | 815.7 | 1030 | 1120 |
| pulse: peak_mv | 85.57 | 92.05 | 91.28 | 92.44 | 83.9 | 79.71 |
| pulse: sigma_ns | 0.953 | 0.860 | 0.656 | 0.596 | 0.47 | 0.428 |
| pulse: gauss_corr | 0.9974 | 0.9985 | 0.9993 | 0.9995 | 0.9995 | 0.9992 |
| pulse: symbol_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| pulse: supply_mw | 16.81 | 16.86 | 21.47 | 21.52 | 27.5 | 27.56 |
| pulse: mirror_headroom_mv | 117.3 | 110.5 | 207.6 | 201.2 | 286 | 279.4 |
| pulse: tail_min_ma | 0.962 | 0.886 | 1.328 | 1.246 | 1.84 | 1.746 |
| match: amp_mismatch_pct, nominal (turn_ring_nominal) | | | 0.38 (CI) | 0.32 | | |
| stress: vce_max_v at 1.575 V | 1.233 | 1.218 | | | 1.261 | 1.233 |
| lo_off: lo_leak_dbm, nominal | | | | -80.7 | | |

trigen's other benches, rerun after the change at the three corners,
print what they printed before: startup no failed start, ptat_loop
-9.76 / -9.66 / -10.92 dB, ctat_loop 63.3 / 67.8 / 58.2 degrees
(typical / slow / fast), and trigen_ramp the table of doc/trigen.md,
where only the top's figures moved.

The fast corner's peak falls under 80 mV. The peak_out row holds at slow
only, so this is no failure, but note that the fast corner's triangle now
turns at r = -0.71 (doc/trigen.md), where the bell is 20 % under its top.

i_lo stays under 0.75 I_B: at slow the LO+ mirror's current has a mean of
2.74 mA and a fundamental of 2.00 mA during a pulse, 0.73 I_B (0.69 before).
These come from the pulse bench's columns it_p and it_n at slow, read by a
one-LO-period demodulation in a scratch script (not kept). The tank
centres are from an .ac run of the loads with the driver attached, on
signoff's netlist of the pulse deck in its off state with an AC current
into out_p (scratch, not kept): 3.99 / 3.81 GHz at typical / slow with
the old cmim, 4.07 / 3.89 GHz with the new one.

With the extraction stand-in of DR-16 (35 fF more on out_p, 1 fF from
out_p to bp_a and to bn_a), added to a scratch copy of signoff's pulse
deck at slow and run by ngspice, the peak is 87.9 mV and bw10 575 MHz
(the first cut gave 81.4 mV and 525 MHz the same way). That is 10 % over
the 80 mV row before the tuning is trimmed again on the extracted core.

## What limits the bandwidth at slow

We followed one + pulse (the pattern's fourth slot) through the chain at
slow, on the first cut, by saving more nodes in a scratch copy of the
pulse deck:

| Stage | sigma of the Gaussian fit |
|---|---|
| bell on the bases, tanh(r + 1) - tanh(r - 1) from trigen_ramp's r(t) | 0.72 ns |
| LO current in the pairs' a collectors (P.a + N.a) | 0.93 ns |
| out_p, after the tank | 0.94 ns |
| rf_out, after the driver | 0.95 ns |

The tank and the driver add little. The pairs widen the bell most: at the
top the LO current splits 0.63 : 0.37 in pair P where tanh(r + 1) gives
0.83 : 0.17. The a bases carry about 17 mV peak to peak of LO against
top. Their emitter and base resistances act at a 4.6 mA crest, and kT/q is
small when cold. This also costs peak. The a collectors' LO current peaks
at 0.93 mA, where (i_lo / 2) f(r) with the measured i_lo and r would give
1.41 mA. The split is the core's, so we did not change it. A core bench
that shows the split at both capacitor corners would tell how much a
different Nx or base drive could win.

What trigen sets is the top. The triangle turns after the detector's
delay, which is longest at slow, so the slow triangle dwelt near r = 0.
On the first cut det took 1.04 ns from 0.1 V to vdd/2 at slow and 0.86 ns
at typical, and the latch and the steering's RC took another 0.39 ns
against 0.27 ns (trigen_ramp on a scratch copy, with det and run saved).
A C_x 15 % smaller (a 14.5 um cmim) made the ramp 18 % faster at slow
but turned it later, at r = -0.12, and the time above r = -1 grew from
1.58 ns to 1.65 ns (same kind of run). The reference xmth moves the turn
steeply:

| xmth | r_peak slow / typical / fast | bell sigma at slow (bases) | pulse at slow: bw10, peak |
|---|---|---|---|
| 22 um | -0.08 / -0.10 / | 1.01 ns | |
| 18 um (first cut) | -0.18 / -0.31 / -0.51 | 0.72 ns | 524 MHz, 85.6 mV |
| 17 um | -0.23 / -0.39 / -0.61 | 0.67 ns | 550 MHz, 84.7 mV |
| 16 um | -0.29 / -0.48 / -0.71 | 0.62 ns | 577 MHz, 83.6 mV |
| 14 um | -0.44 / -0.67 / | 0.54 ns | |

The first cut's r_peak and pulse figures come from `signoff sim`
(trigen_ramp and pulse). The other figures come from scratch copies of
signoff's trigen_ramp and pulse decks with xmth edited and the first cut's
loads, and the bell's sigma from the bases' r(t) by the Gaussian fit of
measure.envelope (fast was not run for 14 and 22 um). At slow the bell is
flat near its top, so turning at -0.29 costs only 2 % of the peak there.
16 um gives bw10 margin and leaves the peak for the mixer to recover.

## Attempts

1. xmth 16 um, and the loads at 2.2 nH || 237 ohm (Q 3, 10 % more
   resistance) with 0.72 pF. Slow: bw10 576 MHz, peak 90.9 mV. Typical:
   93.7 mV, 814 MHz, 0.9995. But the nominal +/- mismatch rose to
   0.77 % (`signoff sim ... match --corner tt --samples 0`). With the
   loads alone it was 1.06 % at the LO phase of 90 degrees, against 0.39 %
   for the first cut (scratch match runs at that phase). Not kept.
2. As 1, with 200 fF instead of 90 fF on the a bases. The LO on the
   bases fell by 40 %, and slow gave 95.8 mV at 569 MHz and typical 95.5 mV. But
   the mismatch was 1.43 %, over the 1 % project row (same match
   command). With xmth at 16 um and the old loads, the 200 fF alone gave
   1.81 % at 90 degrees. Not kept.
3. xmth 16 um, the 17/50 LO tap, and the tuning cmim at 21.3 um (the
   table above). The mismatch is 0.32 % at its worst phase. Kept.

We did not find why larger loads or base capacitors raise the
mismatch. It shows only between a + and a - that follow a pulse of the
other sign (the pattern's "after_minus" pairs), and most at LO phase
90 degrees, so it is tied to the polarity change at the edge. That
mismatch row is worth watching when the drawn core's capacitances come in.

Not run for this change: the seeded rows (amp_mismatch, centroid_skew,
lo_leak_off with 10 seeds at each corner) and the match bench at slow and
fast.

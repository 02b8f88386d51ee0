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

## The crossing slow_fast_rc

slow_fast_rc is the slow corner (ss MOS, wcs HBT, 1.425 V, -20 C) with
the resistors and capacitors at their fast end (bcs). On the extracted
core the pulse peaked there at 75.1 mV, under the 80 mV of peak_out,
against 89.8 mV at slow. Every figure in this section is from the
extracted core in the whole circuit (the merged netlist of `make
extract`), and the "before" column is the design at commit 7c9ba35.

### Where the peak goes

The pulse keeps the same share of the steady LO amplitude at both cases,
so the loss splits between the core bench (out_p's LO amplitude with the
bases held at the window centre) and the tanks bench (the driver's gain
rf_out/out_p at 3993.6 MHz):

| Figure | slow | slow_fast_rc | Change |
|---|---|---|---|
| core: amp_pos_mv | 124.67 | 109.76 | -12.0 % |
| tanks: drv_gain | 0.743 | 0.708 | -4.7 % |
| pulse: peak_mv | 89.82 | 75.11 | -16.4 % |

Commands: `signoff sim crossings/mixer_core.toml core --corner C
--samples 0 -j 1`, the same with `tanks`, and `signoff sim
crossings/abipulse.toml pulse --corner C` (slow through
signoff/abipulse.toml). The two block figures multiply to -16.1 %, so the
pulse's shape costs nothing extra at the crossing. The narrower pulse there
(bw10 664 MHz) does not lose peak either.

The core's part is the resistor corner, as the first crossings run found.
The tank's rppd falls from about 235 to 193 ohm (214 ohm +-10 %), and the
LO terminations shrink against the 50 ohm source, while the larger I_B
(ib_mix 342 against 282 uA) wins little of it back. Every resistor on that path is an rppd,
so we left it.

The driver's part is the capacitor corner. A scratch .ac of the driver
alone, driven at its base and loaded as in abipulse.sp, gave:

| Figure | slow | slow_fast_rc |
|---|---|---|
| follower, emitter / base | 0.791 | 0.806 |
| C1-L2 network, rf_out / emitter | 0.917 | 0.858 |
| impedance shown to the emitter (typical) | 46 - j26 ohm | |
| follower's output impedance (slow) | 10.9 ohm | |

C1 at 1.11 pF set the network's corner at 2 GHz, so a 10 % smaller C1
lost 6 % at 3993.6 MHz. The follower lost another 20 % at both cases
because the network showed it 46 ohm against its own 11 ohm.

### The mend

C1 and L2 become an L-section that shows the emitter about 38 ohm at
3993.6 MHz (37.6 - j6.0 ohm at typical, with rf_out at 1.10 times the
emitter). Its gain peaks near the band, so the C corner hardly moves it.
The same scratch .ac, now fed from 100 ohm, gives the total gain
rf_out / base below. The corner is where the gain falls 3 dB under its
value at 3993.6 MHz.

| C1, L2 | slow | slow_fast_rc | typical | fast | -3 dB corner | Load current per 100 mV at rf_out |
|---|---|---|---|---|---|---|
| 1.11 pF, 5.7 nH (first cut) | 0.727 | 0.693 | 0.731 | 0.722 | 1.81-2.05 GHz | 2.12 mA |
| 1.5 pF, 7.6 nH (same Q, corner 1.5 GHz) | 0.743 | 0.723 | | | 1.42-1.62 GHz | |
| 1.6 pF, 3.0 nH (kept) | 0.817 | 0.810 | 0.842 | 0.855 | 1.78-2.01 GHz | 2.38 mA |
| 1.6 pF, 2.5 nH | 0.838 | 0.834 | 0.867 | 0.884 | 1.91-2.16 GHz | 2.53 mA |
| 1.6 pF, 2.0 nH | 0.866 | 0.866 | | | 2.11-2.35 GHz | |

We kept 3.0 nH because the class-A rule holds there. The follower's bias
(3.81 mA at slow in that run) must be at least 1.5 times the peak load
current, and at slow that is 1.64 times with the final 97.5 mV pulse.
With 2.5 nH it would have been about 1.5 times, with no room. Over the
seven cases below the bias is 1.64 (slow) to 3.0 (fast) times the peak
load current.

The follower's new input moved out_p's tank down by 10 MHz, so the tuning
cmims are re-trimmed (out_p 21.3 to 21.2 um, out_n 20.8 to 20.78 um). The
tanks bench again gives 3705 and 3890 MHz at typical (`signoff sim
crossings/mixer_core.toml tanks --corner tt --samples 0 -j 1`, in a finer
scratch sweep 3703 and 3888.5 MHz against 3704 and 3889.5 MHz before).
drv_gain is now 0.856 / 0.836 / 0.829 at typical / slow / slow_fast_rc,
against 0.743 / 0.743 / 0.708.

The residual coupling moved, and we left it. The core bench's c_res_bpa_ff
and c_res_bna_ff at typical are -5.55 and -6.30 fF, against -6.47 and -7.27
before. The follower now carries more LO current from vdd, whose ripple
reaches the a bases through top, and out_p's swing against out_n's rose by
2 %. The cmim trim does not undo it (0.04 fF a step), and the
neutralisation cmim is in the drawn core. It cost 0.4 % of out_p's
amplitude in the core bench (140.2 to 139.7 mV at typical, before the tap
change below), and the nominal mismatch fell.

### Attempts

1. C1 1.6 pF and L2 3.0 nH, with the cmim re-trim. slow_fast_rc 86.8 mV
   (bw10 664 MHz). slow 100.1 mV and 573 MHz, typical 102.7 mV, 816 MHz,
   21.51 mW and 0.9995, fast 90.6 mV. Crossings 101.6 / 103.2 / 88.3 mV
   (cold_high_supply / hot_low_supply / fast_slow_rc). The nominal
   mismatch was 0.356 % and vce_max 1.217 / 1.233 / 1.202 V (slow / fast /
   fast_slow_rc). But i_lo reached 0.750 I_B at slow. That figure was
   already 0.750 at 7c9ba35 (the schematic gave 0.73 before the core was
   drawn, read in a similar way). Not kept.
2. As 1, with the LO tap at 16.5 of 50 ohm instead of 17 (rppd 2.31 and
   1.0 um). This gives i_lo 3 % of room at slow for 3 % of the peak. Kept.

### Results

Attempt 2, from `signoff sim signoff/abipulse.toml pulse --corner C` for
tt, slow and fast and `signoff sim crossings/abipulse.toml pulse --corner
C` for the crossings, one thread each. The "before" figures are the same
commands at 7c9ba35.

| Case | peak_mv before | peak_mv after | bw10_mhz before | bw10_mhz after | mirror_headroom_mv after | tail_min_ma after | supply_mw after |
|---|---|---|---|---|---|---|---|
| slow | 89.82 | 97.54 | 574.2 | 574.2 | 112.8 | 0.917 | 16.83 |
| typical | 90.15 | 99.91 | 815.4 | 816.8 | 203.5 | 1.279 | 21.48 |
| fast | 77.51 | 87.97 | 1119 | 1122 | 282.1 | 1.781 | 27.52 |
| cold_high_supply | 91.23 | 98.89 | 673.3 | 673.4 | 246.8 | 1.011 | 19.74 |
| hot_low_supply | 89.00 | 100.37 | 904.0 | 905.9 | 148.0 | 1.621 | 22.31 |
| slow_fast_rc | 75.11 | 84.56 | 663.6 | 665.1 | 72.0 | 1.312 | 19.92 |
| fast_slow_rc | 78.15 | 85.65 | 944.8 | 945.0 | 299.1 | 1.321 | 23.77 |

Every run read every symbol right (symbol_errors 0). gauss_corr at
typical is 0.9995. Note that fast_slow_rc, too, was under 80 mV on the
extracted core before (78.1 mV), although no row holds the peak there.

Other figures of the final design:

| Figure | Command | Value |
|---|---|---|
| nominal +/- mismatch, typical (turn_ring_nominal, 1 %) | `signoff sim signoff/abipulse.toml match --corner tt --samples 0` | 0.350 % (0.523 % before) |
| vce_max_v at slow, fast | `signoff sim signoff/abipulse.toml stress --corner C` | 1.217, 1.233 V |
| vce_max_v at cold_high_supply, fast_slow_rc | `signoff sim crossings/abipulse.toml stress --corner C` | 1.217, 1.202 V |
| core: amp_pos_mv, slow / typical / slow_fast_rc | `signoff sim crossings/mixer_core.toml core --corner C --samples 0 -j 1` | 121.7 / 135.9 / 106.2 |

i_lo / I_B comes from the pulse runs' it_p column (the LO+ mirror's
replica), by a DFT at 3993.6 MHz over each LO period in a scratch script
(not kept), and is the largest over the symbol slots (slot 3 on):

| Case | before | after |
|---|---|---|
| slow | 0.750 | 0.731 |
| typical | 0.661 | 0.643 |
| fast | 0.568 | 0.553 |
| cold_high_supply | 0.732 | 0.713 |
| hot_low_supply | 0.585 | 0.570 |
| slow_fast_rc | 0.662 | 0.645 |
| fast_slow_rc | 0.643 | 0.625 |

In the bench's settling slots, while the bias still rises, slow reaches
0.750 (0.771 before).

Not run for this change: the seeded rows, lo_off, the match bench at slow
and fast, and trigen's own benches (trigen is unchanged).

## The a-base loop

out_p and out_n reach the a bases in three ways: through the a devices'
Cbc, through the neutralisation cmim from out_n, and through top, which
moves with vdd. trigen holds each a base through 1 kohm and 90 fF, and the
pairs turn the bases' swing back into out_p and out_n. The cmim is larger
than Cbc (the core bench reads -5.55 and -6.30 fF of residual coupling at
typical), so part of this loop is positive feedback at the carrier.
benches/abase_loop.sp measures the loop's gain T on the extracted core in
the core bench's surroundings: bases at r = 0, g_pos on, the mixer's
terminations, taps and tanks, and the driver into 50 ohm. The project row
abase_loop holds its largest magnitude from 2 to 8 GHz to -6 dB at every
corner.

### How the loop is opened

Cbc, the cmim and the pair's base all sit on one net inside the extracted
core, so no pin of the core lies on the loop alone. We first broke the
loop by double injection, as ptat_loop does, at the core's out_p pin and at
its bp_a pin. Both read only the paths round the core: -30 and -20 dB at
3993.6 MHz at typical, moving by less than 4 dB for cmim sides from 0.5 to
3.7 um (scratch decks made from the core bench's tt deck, not kept). The
bench therefore drives each a base from an ideal source, with the base
stage's impedances still on it, and reads the 2 x 2 admittance of the two
bases twice, with out_p and out_n free and with both held at AC ground.
The ratio of the two determinants is the loop's return difference, and T
is that ratio less one. T = -1 would oscillate, a phase of 0 is negative
feedback and 180 degrees positive feedback.

### Results

`signoff sim signoff/abipulse.toml abase_loop --corner C`, and `signoff sim
crossings/abipulse.toml abase_loop --corner C --samples 0 -j 1` for the
crossings, extracted core, on the core of commit 0e6eb39 (neutralisation
cmim 3.1 um). Re T and Im T are at 3993.6 MHz.

| Corner | gain_db | gain_lo_db | phase_lo_deg | Re T | Im T |
|---|---|---|---|---|---|
| tt | -11.18 | -11.23 | 123.5 | -0.152 | 0.229 |
| slow | -10.85 | -11.48 | 105.9 | -0.073 | 0.256 |
| fast | -11.51 | -11.63 | 140.4 | -0.202 | 0.167 |
| slow_fast_rc | -10.55 | -10.69 | 128.0 | -0.180 | 0.230 |
| cold_high_supply | -10.73 | -11.35 | 106.5 | | |
| hot_low_supply | -11.61 | -11.74 | 139.5 | | |
| fast_slow_rc | -11.62 | -12.22 | 118.2 | | |

The row is met with 4.5 dB to spare at the worst corner (slow_fast_rc).
The real part of T is the positive feedback that the over-neutralisation
gives, 7 to 20 % depending on the corner. The imaginary part, about 0.23,
hardly moves with the cmim, and it sets most of |T|. With vdd and top held
at AC ground in a scratch copy of the tt deck, |T| fell to -18 dB and T was
almost purely imaginary, so a good part of the loop runs through the
supply and top.

### Trimming the cmim

We resized both neutralisation cmim in the schematic and in the merged
extraction together (the drawn plates and straps unchanged, no new layout)
and reran the bench at the four corners:

| cmim side (um) | tt | slow | fast | slow_fast_rc |
|---|---|---|---|---|
| 1.8 | -12.47 | -12.35 | -12.54 | -10.74 |
| 2.2 | -12.59 | -12.44 | -12.70 | -11.08 |
| 2.5 | -12.41 | -12.21 | -12.57 | -11.16 |
| 2.8 | -11.93 | -11.66 | -12.17 | -10.99 |
| 3.1 (drawn) | -11.18 | -10.85 | -11.51 | -10.55 |
| 3.4 | -10.27 | -9.89 | -10.67 | -9.86 |

No size gains more than 0.6 dB at the worst corner. At 2.5 um the residual
coupling at typical is -0.98 and -1.74 fF (the core bench's .ac run on the
merged extraction, scratch), but the pulse loses 9 to 10 %
(`signoff sim signoff/abipulse.toml pulse --corner C`, same edit):

| Figure | cmim 3.1 um | cmim 2.5 um |
|---|---|---|
| pulse: peak_mv at tt | 99.91 | 91.01 |
| pulse: peak_mv at slow (peak_out, 80 mV) | 97.54 | 88.74 |
| pulse: peak_mv at slow_fast_rc (peak_crossing, 80 mV) | 84.56 | 76.10 |
| pulse: bw10_mhz at tt | 816.8 | 806.5 |
| pulse: bw10_mhz at slow | 574.2 | 565.3 |

T accounts for most of this loss. |1 + T| at the carrier rises from 0.879
to 0.958 at tt (8.2 %), from 0.962 to 1.034 at slow (7.0 %) and from 0.852
to 0.939 at slow_fast_rc (9.3 %), against the pulse's 8.9, 9.0 and 10.0 %.
A trim toward zero residual would take peak_crossing under its 80 mV and
buy the loop row almost nothing, so the cmim stays at 3.1 um and the layout
is unchanged. DR-27's other measure, a residual within 2 fF, is not met
(-5.7 and -6.4 fF on the merged extraction at typical).

Not run for this section: `signoff run signoff/mixer_core.toml` (the core
did not change), the match bench and the seeded rows. The 2.5 um cmim was
never drawn or extracted.

## The pairs as 32 units

Each pair device became eight npn13G2 units of Nx = 1 (doc/mixer_core.md,
doc/failures.md), drawn in an array that is 30 um wider than the quad.
Every figure in this section is from the extracted core in the whole
circuit (the merged netlist of `make extract`, in which each pair device
is eight units again) unless it names Magic's netlist. "Before" is the
quad at commit 291c6c4, from the CI run of 1f31039 that the README
quotes, or from doc/measure.md's runs at e49eb3e for the spectrum, where
the row says so.

### Tanks

The array adds wiring on both collector nets (out_p 31.5 fF against
16.5 fF, out_n 68.4 against 59.8), and eight units of Nx = 1 carry 1.5
times the collector-substrate junction of one Nx = 8 device (the kit
scales cjcp as Nx^0.8). The tuning cmims were trimmed on scratch copies
of the tanks bench's tt deck (`signoff sim signoff/mixer_core.toml tanks
--corner tt --samples 0 -j 1`) that include the merged netlist and sweep
in 1 MHz steps. On that sweep the quad (commit 291c6c4) gave 3703 and
3889 MHz.

| xctp, xctn (um) | f0_p (MHz) | f0_n (MHz) |
|---|---|---|
| 21.2, 20.78 (before) | 3694 | 3855 |
| 21.15, 20.6 | 3704 | 3882 |
| 21.1, 20.5 | 3712 | 3897 |
| 21.15, 20.55 (kept) | 3706 | 3890 |

With 21.15 and 20.55 um the bench's own 5 MHz sweep gives 3705 and
3890 MHz on the merged netlist, as before the change, and out_n's cmim is
still the smaller one because out_n carries more wiring. The bench as
signoff runs it (Magic's netlist, where each pair device is one nx = 8)
reads 3705 and 3900 MHz at tt, 3550 and 3730 MHz at slow and 3885 and
4095 MHz at fast (commit ae19943). drv_gain is unchanged (0.856 at tt).

### Neutralisation and the a-base loop

The kit scales the collector-base junction and its overlap linearly with
Nx, so the pairs' Cbc did not change, and the neutralisation cmim stays at
3.1 um. The core bench's residual coupling (`signoff sim
signoff/mixer_core.toml core --corner C --samples 0 -j 1`, Magic's
netlist, commit ae19943; the same command at 291c6c4 before) moved by
about 0.5 fF:

| Figure | tt before | tt after | slow after | fast after |
|---|---|---|---|---|
| c_res_bpa_ff | -5.55 | -5.07 | -5.13 | -4.97 |
| c_res_bna_ff | -6.30 | -5.75 | -5.78 | -5.68 |
| amp_pos_mv | 133.1 | 130.9 | 117.5 | 134.6 |

The same tt deck on the merged netlist (scratch) gives -5.08 and
-5.84 fF and 134.6 mV. The loop has more margin than before (`signoff sim
signoff/abipulse.toml abase_loop --corner C`, extracted core, commit
ae19943; the before column is the CI run of 1f31039):

| Corner | gain_db before | gain_db after | gain_lo_db after | phase_lo_deg after |
|---|---|---|---|---|
| tt | -11.42 | -11.87 | -11.94 | 118.6 |
| slow | -11.07 | -11.54 | -12.28 | 101.5 |
| fast | -11.75 | -12.18 | -12.27 | 135.4 |
| slow_fast_rc | -10.74 | -11.14 | -11.24 | 122.3 |

### Pulse

`signoff sim signoff/abipulse.toml pulse --corner C`, extracted core,
commit ae19943, nominal devices; each run read every symbol right.

| Figure | slow before | slow after | tt before | tt after | fast before | fast after | slow_fast_rc before | slow_fast_rc after |
|---|---|---|---|---|---|---|---|---|
| peak_mv | 101.8 | 98.82 | 114.4 | 111.71 | 118.2 | 116.29 | 86.2 | 83.99 |
| bw10_mhz | 609 | 600.1 | 771 | 757.7 | 958 | 942.0 | 705 | 688.8 |
| supply_mw | 17.1 | 17.03 | 21.9 | 21.83 | 28.2 | 28.07 | 20.3 | 20.19 |
| gauss_corr | 0.9950 | 0.9947 | 0.9965 | 0.9963 | 0.9971 | 0.9970 | 0.9932 | 0.9929 |
| psd_peak_dbm_mhz (e49eb3e before) | -42.03 | -42.10 | -43.24 | -43.26 | -44.98 | -44.96 | -44.62 | -44.57 |
| oob_margin_db (e49eb3e before) | -3.04 | -2.92 | -12.63 | -12.66 | -16.90 | -16.83 | -13.25 | -13.08 |
| oob_margin_pulse_db (e49eb3e before) | 18.24 | 18.37 | 14.79 | 14.74 | 11.70 | 11.65 | 13.00 | 13.13 |
| mask_margin_db (e49eb3e before) | -4.90 | -5.41 | -7.54 | -7.21 | -12.28 | -11.85 | -10.47 | -10.57 |
| mask_margin_pulse_db (e49eb3e before) | 0.53 | 0.93 | -7.54 | -7.21 | -12.28 | -11.85 | -5.36 | -4.29 |
| line_960_1610_dbm (e49eb3e before) | -73.59 | -72.89 | -62.67 | -62.65 | -58.40 | -58.47 | -62.05 | -62.22 |
| fcc_3100_10600_margin_db (e49eb3e before) | 0.73 | 0.80 | 1.94 | 1.96 | 3.68 | 3.66 | 3.32 | 3.27 |

The peak fell by 1.6 to 2.9 %, and peak_crossing keeps 4 mV over its
80 mV. A netlist trial, which split the six core
devices without drawing them, had already lost 0.9 % at slow (100.8
against 101.7 mV), so the rest goes with the array's wiring, which we did
not split further. The steady LO gain at the window centre did not fall
(the core bench's amp_pos, above). The emission rows oob_margin and
mask_margin, which are pending, stay missed by about the same margins.

### Mismatch at slow

`signoff sim signoff/abipulse.toml match --corner slow --samples 10 -j 3`,
extracted core, commit ae19943, about 28 minutes on three cores.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| peak_min_mv | 101.13 | 103.67 | 101.01 | 102.65 | 92.26 | 99.43 | 94.11 | 94.44 | 91.98 | 87.14 |
| amp_mismatch_pct | 0.90 | 0.42 | 0.45 | 0.63 | 1.00 | 0.26 | 1.35 | 1.18 | 0.63 | 0.59 |
| centroid_skew_ps | 2.64 | 2.38 | 2.75 | 3.44 | 3.20 | 2.07 | 3.16 | 2.83 | 3.74 | 3.78 |
| bw10_min_mhz | 579.1 | 626.0 | 579.7 | 556.5 | 570.8 | 608.3 | 549.2 | 623.4 | 512.3 | 582.0 |

The nominal run gives peak_min_mv 98.77, so the seeds lie from -11.8 %
to +5.0 % of it (-24 % to +7 % before), and peak_min_seeds (80 mV) is met
by 7.1 mV. The other figures over the seeds: amp_mismatch_pct 0.26 to
1.35 % (1.25 % before), centroid_skew_ps 2.07 to 3.78 (5.29 before),
symbol_errors 0, bw10_min_mhz 512.3 to 626.0 (row bw10_min_seeds,
500 MHz), sign_common_pct 0.55 to 1.08. With nominal devices
turn_ring_nominal reads 0.43 % (0.50 % before) and sign_common 0.54 %
(0.55 % before, a pending row). Seed 10's shortfall is mostly trigen's
(doc/failures.md): 87.1 mV with every draw, 91.3 mV with the pairs' draws
off and 98.8 mV with the whole core's and trigen's off.

### Mismatch at tt and fast

The seeded rows amp_mismatch and centroid_skew also hold at tt and fast.
Four `signoff sim signoff/abipulse.toml match --corner C --samples 10
-j 3` runs (one at tt, three at fast) were ended from outside the
session (exit 143) before their
tables, so these figures come from the decks that signoff wrote for them
(extracted core, commit ae19943), run by ngspice one by one with the same
.spiceinit and read by `python3 -m measure.match` with the bench's
pattern. At tt that is samples 1 to 9 of the signoff run and seed 10
run alone, and at fast seeds 1 to 10 from sample 1's deck with the seed
changed, which is the only line in which signoff's sample decks differ.
The nominal runs are the same decks on the kit's libraries without
mismatch.

| Figure | tt | tt before | fast | fast before |
|---|---|---|---|---|
| amp_mismatch_pct, worst seed (5 %, stretch 2.5 %) | 1.03 | 0.90 | 1.08 | 1.13 |
| centroid_skew_ps, worst seed (20 ps) | 3.21 | 4.04 | 3.00 | 3.78 |
| symbol_errors, every seed | 0 | | 0 | |
| peak_min_mv, least seed | 98.96 | | 103.94 | |
| peak_min_mv, nominal | 111.68 | | 115.97 | |
| turn_ring_nominal (amp_mismatch_pct, nominal, 1 %) | 0.30 | 0.43 | 0.41 | 0.41 |
| sign_common_pct, nominal | 0.68 | 0.76 | 1.31 | 1.33 |

The least seed lies 11.4 % under nominal at tt and 10.4 % at fast.

### Stress

`signoff sim signoff/abipulse.toml stress --corner fast` (at the row's
1.575 V), extracted core, commit ae19943: vce_max_v 1.320 V (1.325 V
before), icnx_max_ma 1.245 mA, symbol_errors 0. The pair units each carry
an eighth of their device's current, and the eight units of a device are
equal in a nominal run, so the bench reads unit 1 of each device.

### Thermal start

benches/thermal.inc still starts every b unit at the dump's rise. The kit
gives an Nx = 1 unit 8^0.9 = 6.5 times the thermal resistance of an Nx = 8
device, at an eighth of the power, so a b unit settles about 20 % lower. A
scratch copy of the pulse bench's tt deck (extracted core, commit ae19943)
that writes the thermal nodes shows it: the b units start at 4.68 K, read
3.93 K at the first slot's edge and 3.50 to 3.76 K from slot 3, the first
judged slot, to the end. The a units rise to 0.49 K (qpa) and 0.07 K (qna)
while sending. The h slots absorb the difference, so the start was left as
it was.

The pulse, match and stress benches save all 34 thermal nodes, and their
check reads every unit's start (a unit that was not read adds 1 K). The
same tt pulse deck ran 110 s with these saves and 106 s without the 32
unit saves (one pair of runs side by side on a loaded host, scratch), and
without them the check reported the missed start as it should.

### Model

`signoff sim signoff/abipulse.toml model --corner slow` (extracted core,
commit f7c5a3d, with model/env.inc holding every unit's thermal node):
model_agreement 5.05 % (7.27 % before, 10 % allowed) and model_peak_slow
104.2 mV (108.0 mV before), with the whole circuit's short run at
99.2 mV.

### LO leakage

`signoff sim signoff/abipulse.toml lo_off --corner tt` (10 seeds,
extracted core, commit f7c5a3d): lo_leak_dbm -78.7 to -69.7 dBm (row
lo_leak_off, -45 dBm; -69.5 dBm before).

Not run for this change: lo_off at slow and fast, the model bench at the
other corners, trigen's benches (trigen is unchanged) and the crossings
other than slow_fast_rc.

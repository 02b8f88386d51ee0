# The core bench

mixer_core has its own configuration, signoff/mixer_core.toml, whose one
row (core_amp_mismatch) holds the core alone to 5 % of positive/negative
LO amplitude mismatch at the window centre, before trim, over 10 seeds at
tt, slow and fast. benches/core.sp is that row's bench. A run takes about
5 s on one thread.

## What the bench does

The core sits inside `mixer`, so its LO comes through the mixer's own
terminations, taps and gate bias, and its collectors see the mixer's
tanks. The driver's follower hangs on out_p, as in the whole circuit. The
pair bases are held at the window centre, r = 0, behind the impedances
that trigen's base stage gives them. Everything else is the bench's edge:

| Node | In the bench | In the whole circuit |
|---|---|---|
| vdd | {vdd} through 1 nH and 0.5 ohm, with the top level's decoupling (20 pF behind 2.5 ohm, and 4 pF) | the same |
| lo_p, lo_n | 0 dBm each from 50 ohm, antiphase, 3993.6 MHz, 80 fF pads | the same |
| g_pos, g_neg | vdd or 0 V through 1 kohm | steer's drivers |
| g_off | 1 kohm to ground | steer's driver |
| ib_mix | 5 V through a 14 kohm rppd | trigen's flat-voltage-over-rppd copy |
| ib_drv | a level proportional to absolute temperature through a 9.7 kohm rppd | trigen's PTAT copy |
| bn_b (top) | 54 ohm rppd from vdd, 2 pF to vdd, 5.1 kohm rppd to ground | trigen's top |
| bp_a | 1 kohm rppd from top, 90 fF to top | the same |
| bn_a | as bp_a, with a sink of 2kT/q / R_a | the same, with trigen's I_o |
| bp_b | 250 ohm rppd from top, 2 pF to top, with a sink of 4 times that | the same |
| out_p | the mixer's tank, the driver (follower, C1, L2) into 50 ohm and an 80 fF pad | the same |
| out_n | the mixer's tank | the same |

Each offset sink is an rppd 20 times as long as its base's resistor, at the
same width, down to a level of top less 21 (2kT/q). The ratio of the two
rppd holds at every resistor corner and temperature, so the drop across
R_a stays 2kT/q. That level, and the one behind ib_drv, are DC sources
whose values are set from the simulator's temperature (`temper` in a B
source). With those, the bench's currents land on trigen's:

| | slow | typical | fast |
|---|---|---|---|
| ib_mix in the core bench, uA | 281.6 | 312.0 | 348.1 |
| ib_mix from trigen (doc/trigen.md), uA | 283 | 311 | 348 |
| ib_drv in the core bench, uA | 376.5 | 497.1 | 657.6 |
| ib_drv from trigen, uA | 378 | 494 | 639 |

The base levels are set at their sources; the pairs' own base currents
then pull the bases a little. At typical the bases read r = -0.063,
Voff = 0.936 for pair P and 1.008 for pair N (figures r_centre, voff_p,
voff_n). The mismatch does not depend on them to first order, because a
pair's offset moves both signs alike.

## How it is read

The deck runs two transients of 10.03 ns with a 2 ps maximum step: g_pos
on, then g_neg on. `alterparam` and `reset` between them keep the same
mismatch draw. measure/core.py reads out_p over the last 16 LO cycles of
each (from 6 ns on) with a DFT at 3993.6 MHz, and prints

- amp_pos_mv and amp_neg_mv, the two LO amplitudes A+ and A-,
- amp_mismatch_pct = 100 |A+ - A-| / ((A+ + A-) / 2), as measure.match
  normalises it,
- amp_diff_pct, the same difference with its sign (+ minus -), so that the
  spread over seeds can be compared between the schematic and the
  extracted core (DR-22),
- settle_pct, the difference between the two halves of the window. Above
  0.2 % the command fails. On the schematic it is under 0.005 %.

An .ac run at 3993.6 MHz then prints the out_p-to-a-base coupling that is
left after neutralisation (DR-16). Both a bases are held at AC ground
through 0 V ammeters into 1 uF, which the transients do not see (the
capacitor is 1 aF there). out_p and out_n are driven by AC currents of
equal size in antiphase, as the collectors drive the tanks, and

    c_res = Im(i_base / v(out_p)) / (2 pi 3993.6 MHz)

is printed signed as c_res_bpa_ff and c_res_bna_ff. A positive value acts
like a capacitor from out_p, and a negative one means the base is
over-neutralised. It takes in the devices' Cbc, the neutralisation cmim
from out_n, whatever reaches the base through top, and on an extracted
core the wiring.

## Results on the schematic

Commands, all on commit 670549f, schematic (no layout exists yet):

    signoff sim signoff/mixer_core.toml core --corner tt --schematic --samples 0 -j 1
    signoff sim signoff/mixer_core.toml core --corner slow --schematic --samples 0 -j 1
    signoff sim signoff/mixer_core.toml core --corner fast --schematic --samples 0 -j 1
    signoff sim signoff/mixer_core.toml core --corner tt --schematic --samples 10 -j 2
    signoff sim signoff/mixer_core.toml core --corner slow --schematic --samples 10 -j 2
    signoff sim signoff/mixer_core.toml core --corner fast --schematic --samples 10 -j 2

Nominal devices:

| Figure | slow | typical | fast |
|---|---|---|---|
| amp_pos_mv | 114.88 | 131.81 | 138.71 |
| amp_neg_mv | 114.90 | 131.84 | 138.76 |
| amp_mismatch_pct | 0.019 | 0.019 | 0.042 |
| c_res_bpa_ff | -5.89 | -5.98 | -6.11 |
| c_res_bna_ff | -6.56 | -6.66 | -6.79 |

Ten mismatch seeds at each corner (signoff's samples 1 to 10):

| Figure | slow | typical | fast |
|---|---|---|---|
| amp_mismatch_pct, worst (row: 5 %) | 0.466 | 0.370 | 0.568 |
| amp_diff_pct, mean and sigma | 0.111, 0.226 | 0.071, 0.179 | 0.083, 0.268 |
| amp_pos_mv, least to largest | 93.1 to 122.9 | 109.9 to 140.3 | 118.5 to 146.4 |
| c_res_bpa_ff, least to largest | -8.70 to -4.44 | -8.62 to -4.69 | -8.60 to -5.00 |
| c_res_bna_ff, least to largest | -7.57 to -4.77 | -7.65 to -4.93 | -7.74 to -5.09 |

The row is met on the schematic by a factor of about 9. The worst seed
is sample 8 at every corner. Note that the amplitude itself spreads by
about 8 % (one sigma, 10 mV at typical) over the seeds, for both signs
alike. The likely cause is the npn13G2 area draw moving the pairs' split,
which cancels in the mismatch but not in the peak (not isolated by device
group). No row holds the peak over seeds.

## The residual coupling

On the schematic each a base is over-neutralised by about 6 fF at every
corner. A one-off split of the typical figure (the tt deck run by hand in
ngspice, with one side driven at a time, not kept) showed where it comes
from:

- out_p alone puts 13.6 fF into bp_a. out_n then moves by a tenth of
  out_p's swing and takes back about 2 fF, so the a device's Cbc is about
  15.6 fF.
- out_n alone puts 20.7 fF per volt of out_n into bp_a. Of that, 15.4 fF
  is the neutralisation cmim. The rest comes through top, which moved by
  6 % of out_p's swing in that run (vdd moved by 4.7 %) and reaches each a
  base through its 90 fF.
- out_n swings at 0.987 of out_p's amplitude, 166 degrees from it, because
  its tank carries more capacitance.

So the cmim matches Cbc, but top's own LO swing adds about 5 fF from the
out_n side. Whether to trim the cmim for it belongs with the re-trim on the
extracted core (DR-16).

## On the extracted core

signoff/mixer_core.toml simulates Magic's extraction of the drawn core
(capacitance only, every MOS finger a device of its own), so this is the
row's own figure. The neutralisation cmim was re-trimmed on it from
3.2 um to 3.1 um, and out_n's tuning cmim from 21.3 um to 20.8 um (the
extraction put about 48 fF more on out_n than the schematic's estimate),
so that the residual coupling and both tanks' centres came back to where
the schematic had them. The driver's L-section and the 16.5/50 LO tap came
later (doc/margin.md), and moved the residual coupling by about 1 fF,
because the follower now draws more LO current through vdd, which reaches
the a bases through top.

Figures from the CI run named in the README (`signoff run
signoff/mixer_core.toml`, 10 seeds at each corner, extracted):

| Figure | slow | typical | fast |
|---|---|---|---|
| amp_mismatch_pct, worst of 10 seeds (row: 5 %) | 0.346 | 0.387 | 0.645 |
| amp_pos_mv, least to largest over the seeds | 113.5 to 143.6 | 129.0 to 157.9 | 133.8 to 160.2 |

With nominal devices (`signoff sim signoff/mixer_core.toml core --corner C
--samples 0`, extracted, the same design):

| Figure | slow | typical | fast |
|---|---|---|---|
| amp_pos_mv | 121.66 | 135.87 | 139.69 |
| amp_mismatch_pct | 0.014 | 0.059 | 0.135 |
| c_res_bpa_ff | -5.34 | -5.55 | -5.66 |
| c_res_bna_ff | -6.05 | -6.30 | -6.43 |

## Mismatch of finger instances

The extraction writes every MOS finger as a device, and each draws its own
width and length sample, which the kit does not scale with the device's
area. The fingers therefore average part of the draw that the schematic's
single device takes whole (the plan's review, DR-22). The spread of the
signed +/- difference over the same ten seeds shows how much:

standard deviation of amp_diff_pct over samples 1 to 10, in %, schematic
from `signoff sim signoff/mixer_core.toml core --corner C --samples 10
--schematic` and extracted from the CI run, both on the same design:

| | slow | typical | fast |
|---|---|---|---|
| schematic, sigma (worst) | 0.177 (0.355) | 0.253 (0.592) | 0.406 (0.903) |
| extracted, sigma (worst) | 0.174 (0.346) | 0.243 (0.387) | 0.377 (0.645) |

The extracted spread is 2 to 7 % smaller, as the finger averaging
predicts, and the worst seeds move more than the spread does. Only the
MOS are split into fingers; the npn13G2, rppd and cmim draws are one a
device in both netlists, so a small drop is what we expect.

The whole-circuit benches simulate the same extraction with each device's
fingers merged back into one (make extract), which draws one sample per
device, as the schematic does. That is the larger spread of the two, so the
seeded whole-circuit rows are not flattered by the finger split.

## Loads and driver (tanks bench)

benches/tanks.sp puts a 1 A test current into out_p, then out_n, in the
core bench's surroundings (pairs at the window centre, g_pos on) and
prints each collector node's driving-point impedance: its peak (z_p_ohm,
z_n_ohm), where it lies (f0_p_mhz, f0_n_mhz) and its -3 dB width, with
the driver's gain from out_p to rf_out at 3993.6 MHz (drv_gain). slow has
the wcs capacitors and fast the bcs ones, so the three corners give both
capacitor corners that the plan's review asks for (DR-5). The impedance
seen at out_p includes the follower's input and the pairs' feedback through
the a bases, so its peak is lower and wider than the bare tank's.

`signoff sim signoff/mixer_core.toml tanks --corner C`, extracted core,
on the design of the README's CI run:

| Figure | slow | typical | fast |
|---|---|---|---|
| f0_p_mhz | 3545 | 3705 | 3885 |
| z_p_ohm | 98.0 | 98.1 | 97.4 |
| bw_p_mhz | 1986 | 2107 | 2269 |
| f0_n_mhz | 3715 | 3890 | 4085 |
| z_n_ohm | 182.4 | 175.6 | 167.4 |
| bw_n_mhz | 1019 | 1143 | 1305 |
| drv_gain | 0.836 | 0.856 | 0.866 |

The tuning cmims were chosen from whole-circuit pulse runs (doc/margin.md),
not from these driving-point centres, which lie 3 % (out_n) and 7 %
(out_p) under the carrier at typical.

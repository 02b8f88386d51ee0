# Crossings

The three locked corners pair the slow process with the low supply and the
cold end, and the fast process with the high supply and the hot end. The
specification's ranges allow other pairings, and every block's shortest
bench is run once at four of them before the corners count as closed:

| Case | MOS | HBT | R, C | vdd | vddl | Temperature |
|---|---|---|---|---|---|---|
| cold_high_supply | ss | wcs | wcs | 1.575 V | 1.08 V | -20 C |
| hot_low_supply | ff | bcs | bcs | 1.425 V | 1.32 V | 85 C |
| slow_fast_rc | ss | wcs | bcs | 1.425 V | 1.08 V | -20 C |
| fast_slow_rc | ff | bcs | wcs | 1.575 V | 1.32 V | 85 C |

The cases are corners of crossings/corners.toml, which
crossings/abipulse.toml and crossings/mixer_core.toml add to the project's
configurations. CI never reads them, because adding corners to
signoff/abipulse.toml would run every row at them.

## Running it

    make crossings

runs, two at a time and one thread each, `signoff sim crossings/CONFIG.toml
BENCH --corner CASE --samples 0` (extracted core) for every case and bench
below, then tools/crossings.py gathers what each run printed into
build/crossings/table.md. The command fails if a run printed no figures or
if a row that holds at every corner was missed.

| Block | Bench | Rows |
|---|---|---|
| whole circuit | pulse | function, bw10, peak_out |
| steer | steer_xfade | |
| trigen | trigen_ramp, startup, ptat_loop, ctat_loop | startup, ptat_loop, ctat_loop |
| mixer_core | core (nominal only, so its seeded row is left out), tanks | |
| stress | stress, at the two cases with vdd = 1.575 V | vce_max |

signoff judges every row of a bench at the case it is given, so the pulse
bench also prints power, gauss_corr and function_typ. The specification
holds those at typical only, and they are marked "one-corner row" below.

## Results

The last run was on 2026-12-23 on commit 01cfcdf, on the extracted core
(mixer_core with its fingers merged, as the whole-circuit benches run it),
with `make crossings`. It took 15.6 minutes beside a CI run. The case
slow_fast_rc is now also a corner of signoff/abipulse.toml, with its own
row (peak_crossing), so CI holds it.

Every pulse train reads right at every case, every start-up starts, steer
settles with no error, the CTAT loop keeps 59 degrees or more, and every
row that holds at every corner is met, with two findings at fast_slow_rc
(ff MOS, bcs HBT, wcs R and C, 1.575 V, 85 C):

- **ptat_loop found no operating point** ("timestep too small", gmin
  stepping failed), while startup and ctat_loop, with the same circuit,
  did. The bench now gives the search a first guess at q1's Vbe
  (`.nodeset`, benches/ptat_loop.sp), and then reads -11.38 dB there, and
  the same figures as before at tt, slow, fast and the other cases
  (`signoff sim crossings/abipulse.toml ptat_loop --corner CASE`).
- **trigen turns at r = -1.02**, where the design turns at 0 (-0.71 at
  fast, -0.48 at typical). trigen_ramp's measures at r = -1 then find
  nothing, so that bench fails there. The whole circuit still meets every
  row at that case (peak 85.6 mV, bw10 945 MHz). This is listed in
  signoff/pending (crossing_fast_slow_rc_turn): the turn detector's
  reference does not yet track the corners. Since commit f45629e the
  detector is a replica of the transconductor and the top lands at
  r = -0.119 there, -0.097 at cold_high_supply and -0.060 at
  hot_low_supply (`signoff sim crossings/abipulse.toml trigen_ramp
  --corner CASE`, schematic trigen, doc/trigen.md); the pending row went.
  The rest of this page is the earlier design's `make crossings` and was
  not rerun.

steer's mirror-drain dip during a handover reaches 65 mV at slow_fast_rc
and 51 mV at cold_high_supply, and stays under 4 mV at the two fast cases.

The first run (2026-12-22, commit 670549f, schematic, before the driver's
L-section) missed peak_out at slow_fast_rc with 72.5 mV, because the
resistor corner takes gain from the tanks and the terminations (a core
bench split at the slow corner's process, supply and temperature: bcs R
gave 102.9 mV of out_p amplitude, bcs C 117.9 mV, against 114.9 mV). On
the extracted core the case gave 75.1 mV. The driver's L-section and a
16.5/50 LO tap mended it (doc/margin.md, "The crossing slow_fast_rc").

The tables below are build/crossings/table.md of the last run, less
trigen_ramp's intermediate measures. The tanks bench's centres (f0_p_mhz,
f0_n_mhz) were dropped by the table's filter for per-pulse figures in that
run; they were read back from the same logs after the filter was fixed.

### Rows

| Row | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| bw10 | met 673.421 MHz | met 905.928 MHz | met 665.133 MHz | met 944.952 MHz |
| peak_out | met 98.888 mV | met 100.369 mV | met 84.5615 mV | met 85.6486 mV |
| power (one-corner row) | met 19.7428 mW | met 22.3126 mW | met 19.9197 mW | met 23.7688 mW |
| gauss_corr (one-corner row) | met 0.998975 | met 0.999417 | met 0.996842 | met 0.998935 |
| function_typ (one-corner row) | met 0 | met 0 | met 0 | met 0 |
| function | met 0 | met 0 | met 0 | met 0 |
| peak_crossing (one-corner row) | met 98.888 mV | met 100.369 mV | met 84.5615 mV | met 85.6486 mV |
| startup | met 0 | met 0 | met 0 | met 0 |
| ptat_loop | met -9.69516 dB | met -10.088 dB | met -9.612268 dB | no value (see below); -11.38 dB after the fix |
| ctat_loop | met 66.8513 deg | met 59.1842 deg | met 63.184 deg | met 63.1142 deg |
| vce_max | met 1.2169 V |  |  | met 1.20189 V |

### abipulse.pulse

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 |
| peak_mv | 98.888 | 100.37 | 84.561 | 85.649 |
| bw10_mhz | 673.42 | 905.93 | 665.13 | 944.95 |
| sigma_ns | 0.72633 | 0.53796 | 0.74274 | 0.50506 |
| gauss_corr | 0.99897 | 0.99942 | 0.99684 | 0.99894 |
| zero_slot_db | -32.09 | -32.559 | -30.524 | -30.352 |
| supply_mw | 19.743 | 22.313 | 19.92 | 23.769 |
| mirror_headroom_mv | 246.79 | 148.03 | 72.012 | 299.05 |
| tail_min_ma | 1.011 | 1.6212 | 1.3124 | 1.321 |
| ref_peak_mv | 98.864 | 99.697 | 84.594 | 84.792 |

### abipulse.steer_xfade

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| xfade_min_ns | 0.2343 | 0.2754 | 0.18731 | 0.26491 |
| settle_max_ns | 0.98946 | 0.82308 | 0.99706 | 0.82193 |
| dip_max_mv | 50.511 | 3.974 | 64.883 | 1.5074 |
| clka_delay_ns | 0.08874 | 0.05621 | 0.09221 | 0.05429 |
| steer_errors | 0 | 0 | 0 | 0 |

### abipulse.trigen_ramp

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| r_rest | -4.8447 | -4.6496 | -4.357 | FAILED |
| r_peak | -0.52148 | -0.3153 | -0.1666 | FAILED |
| slope_rpns | 2.2866 | 2.7184 | 2.7684 | FAILED |
| t_start_ns | 1.3007 | 0.96534 | 0.93283 | FAILED |
| t_top_ns | 2.5182 | 2.1322 | 2.27 | FAILED |
| t_rest_ns | 4.5328 | 3.596 | 4.1087 | FAILED |
| width_r1_ns | 0.81282 | 0.83694 | 1.1712 | FAILED |
| voff_p | 1.0828 | 0.99811 | 1.0257 | FAILED |
| voff_n | 1.0506 | 0.9873 | 0.97861 | FAILED |
| ib_mix_ua | 283.68 | 343.7 | 345.13 | FAILED |
| ib_drv_ua | 388.16 | 562.65 | 454.75 | FAILED |

### abipulse.startup

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| failed_starts | 0 | 0 | 0 | 0 |
| ib_drv_min_ua | 388.71 | 563.08 | 455.49 | 554.75 |
| ib_mix_min_ua | 283.76 | 343.86 | 345.3 | 285.48 |

### abipulse.ptat_loop

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| ib_drv_ua | 388.71 | 563.08 | 455.49 | FAILED |
| gain_peak_db | -9.6952 | -10.088 | -9.6123 | FAILED |

### abipulse.ctat_loop

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| ib_mix_ua | 283.76 | 343.86 | 345.3 | 285.48 |
| dc_gain_db | 63.878 | 62.458 | 61.399 | 64.375 |
| crossover_mhz | 71.588 | 91.917 | 95.553 | 69.986 |
| phase_margin_deg | 66.851 | 59.184 | 63.184 | 63.114 |

### abipulse.stress

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| symbol_errors | 0 |  |  | 0 |
| vce_max_v | 1.2169 |  |  | 1.2019 |
| icnx_max_ma | 0.86032 |  |  | 1.0361 |

### mixer_core.core

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| c_res_bpa_ff | -5.1475 | -5.6521 | -3.5406 | -7.6798 |
| c_res_bna_ff | -5.8137 | -6.4406 | -4.2741 | -8.3912 |
| amp_pos_mv | 122.8 | 137.34 | 106.18 | 156.05 |
| amp_neg_mv | 122.77 | 137.53 | 106.33 | 156.06 |
| amp_mismatch_pct | 0.022549 | 0.13803 | 0.14129 | 0.0070181 |
| amp_diff_pct | 0.022549 | -0.13803 | -0.14129 | -0.0070181 |
| settle_pct | 0.043419 | 0.030858 | 0.055176 | 0.022974 |
| r_centre | -0.086031 | -0.044431 | -0.080717 | -0.047578 |
| voff_p | 0.91448 | 0.95241 | 0.92644 | 0.9432 |
| voff_n | 1.0132 | 1.0022 | 1.0193 | 0.9965 |
| ib_mix_ua | 281.62 | 348.14 | 342.36 | 286.44 |
| ib_drv_ua | 376.51 | 657.6 | 452.78 | 546.71 |

### mixer_core.tanks

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| drv_gain | 0.85485 | 0.83869 | 0.82859 | 0.87213 |
| f0_p_mhz | 3525 | 3900 | 3760 | 3640 |
| z_p_ohm | 96.476 | 98.801 | 87.114 | 108.88 |
| bw_p_mhz | 2036.8 | 2219.9 | 2579.9 | 1754.4 |
| f0_n_mhz | 3720 | 4085 | 4025 | 3765 |
| z_n_ohm | 184.69 | 165.57 | 163.75 | 185.51 |
| bw_n_mhz | 1012.5 | 1313.5 | 1318.2 | 1008.5 |

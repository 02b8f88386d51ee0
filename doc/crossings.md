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
BENCH --corner CASE --schematic --samples 0` for every case and bench
below, then tools/crossings.py gathers what each run printed into
build/crossings/table.md. The command fails if a run printed no figures or
if a row that holds at every corner was missed.

| Block | Bench | Rows |
|---|---|---|
| whole circuit | pulse | function, bw10, peak_out |
| steer | steer_xfade | |
| trigen | trigen_ramp, startup, ptat_loop (ctat_loop once benches/ctat_loop.sp exists) | startup, ptat_loop |
| mixer_core | core | (nominal only, so its seeded row is left out) |
| stress | stress, at the two cases with vdd = 1.575 V | vce_max |

signoff judges every row of a bench at the case it is given, so the pulse
bench also prints power, gauss_corr and function_typ. The specification
holds those at typical only, and they are marked "one-corner row" below.

## Results

Run on 2026-12-22 on commit 670549f, on the schematic (nothing is drawn
yet), with `make crossings`. It took about 8 minutes. ctat_loop was not
run, because benches/ctat_loop.sp did not exist in this commit.

Every block works at every case: every pulse train reads right, every
start-up starts, steer settles with no error and the PTAT loop stays below
-9.6 dB. One row is missed:

- **peak_out at slow_fast_rc: 72.5 mV against at least 80 mV.** The loss is
  already at the collector. The core bench's out_p amplitude there is
  103.5 mV, against 114.9 mV at slow. Two more core-bench runs at the slow
  corner's process, supply and temperature, each with one passive corner
  swapped, split it: bcs R with wcs C gave 102.9 mV and wcs R with bcs C
  gave 117.9 mV, so the resistor corner does it. (Those two were `signoff
  sim CONFIG core --corner NAME --schematic --samples 0` on a scratch
  configuration under build/ that added the two corners to
  signoff/mixer_core.toml, not kept.) The pulse bench there also shows the least
  mirror headroom of any case, 82 mV (249 mV at cold_high_supply), with
  ib_mix at 345 uA, because ib_mix is a flat voltage over rppd. The
  circuit was not changed here.

  On the extracted core the case gave 75.1 mV, and fast_slow_rc 78.1 mV.
  A driver with C1 and L2 as an L-section, and a 16.5/50 LO tap, now give
  84.6 and 85.6 mV (`signoff sim crossings/abipulse.toml pulse --corner
  CASE`, extracted core; doc/margin.md, "The crossing slow_fast_rc").

Also worth a look, though no row is missed:

- At fast_slow_rc trigen turns early. r peaks at -0.76 and stays above
  -1 for only 0.45 ns, against -0.31 and 0.97 ns at typical. The pulse is
  still 86.8 mV with bw10 at 884 MHz.
- steer's mirror-drain dip during a handover reaches 74 mV at
  slow_fast_rc and 49 mV at cold_high_supply (under 7 mV at the two fast
  cases).

The tables are build/crossings/table.md of that run, less trigen_ramp's
intermediate measures (tpk, t3, t1, t1f, t42, vpb, vpa, vna, vnb, imix,
idrv).

### Rows

| Row | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| bw10 | met 614.401 MHz | met 813.577 MHz | met 603.054 MHz | met 883.576 MHz |
| peak_out | met 89.1155 mV | met 90.4583 mV | missed 72.5027 mV | met 86.8101 mV |
| power (one-corner row) | met 19.7241 mW | met 22.3066 mW | met 19.9083 mW | met 23.7629 mW |
| gauss_corr (one-corner row) | met 0.998293 | met 0.998862 | met 0.995015 | met 0.999505 |
| function_typ (one-corner row) | met 0 | met 0 | met 0 | met 0 |
| function | met 0 | met 0 | met 0 | met 0 |
| startup | met 0 | met 0 | met 0 | met 0 |
| ptat_loop | met -9.69516 dB | met -10.088 dB | met -9.612268 dB | met -11.38127 dB |
| vce_max | met 1.23331 V |  |  | met 1.23615 V |

### abipulse.pulse

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| symbol_errors | 0 | 0 | 0 | 0 |
| peak_mv | 89.115 | 90.458 | 72.503 | 86.81 |
| bw10_mhz | 614.4 | 813.58 | 603.05 | 883.58 |
| sigma_ns | 0.8051 | 0.60509 | 0.82753 | 0.54607 |
| gauss_corr | 0.99829 | 0.99886 | 0.99501 | 0.9995 |
| zero_slot_db | -32.137 | -31.431 | -29.603 | -29.991 |
| supply_mw | 19.724 | 22.307 | 19.908 | 23.763 |
| mirror_headroom_mv | 248.96 | 152.08 | 82.422 | 303.29 |
| tail_min_ma | 1.0586 | 1.673 | 1.3707 | 1.3691 |
| ref_peak_mv | 88.983 | 90.25 | 72.801 | 86.572 |

### abipulse.steer_xfade

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| xfade_min_ns | 0.21589 | 0.30554 | 0.19727 | 0.30859 |
| settle_max_ns | 1.0934 | 0.95377 | 1.0986 | 0.95187 |
| dip_max_mv | 49.366 | 6.7365 | 74.362 | 6.2792 |
| clka_delay_ns | 0.08874 | 0.05621 | 0.09221 | 0.05429 |
| steer_errors | 0 | 0 | 0 | 0 |

### abipulse.trigen_ramp

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| r_rest | -4.8522 | -4.656 | -4.3639 | -5.1994 |
| r_peak | -0.31961 | -0.17196 | -0.10028 | -0.76375 |
| slope_rpns | 2.2881 | 2.7205 | 2.7717 | 2.1754 |
| t_start_ns | 1.2884 | 0.95494 | 0.92344 | 1.4052 |
| t_top_ns | 2.6742 | 2.2661 | 2.4095 | 2.5078 |
| t_rest_ns | 4.8116 | 3.808 | 4.3441 | 4.1178 |
| width_r1_ns | 1.1348 | 1.0764 | 1.4238 | 0.44962 |
| voff_p | 1.0846 | 0.99996 | 1.0273 | 1.0736 |
| voff_n | 1.0397 | 0.97827 | 0.97028 | 1.0569 |
| ib_mix_ua | 283.61 | 343.8 | 345.16 | 285.26 |
| ib_drv_ua | 388.11 | 562.59 | 454.66 | 553.95 |

### abipulse.startup

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| failed_starts | 0 | 0 | 0 | 0 |
| ib_drv_min_ua | 388.71 | 563.08 | 455.49 | 554.75 |
| ib_mix_min_ua | 283.76 | 343.86 | 345.3 | 285.48 |

### abipulse.ptat_loop

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| ib_drv_ua | 388.71 | 563.08 | 455.49 | 554.75 |
| gain_peak_db | -9.6952 | -10.088 | -9.6123 | -11.381 |

### abipulse.stress

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| symbol_errors | 0 |  |  | 0 |
| vce_max_v | 1.2333 |  |  | 1.2362 |
| icnx_max_ma | 0.8033 |  |  | 1.0186 |

### mixer_core.core

| Figure | cold_high_supply | hot_low_supply | slow_fast_rc | fast_slow_rc |
|---|---|---|---|---|
| c_res_bpa_ff | -5.6787 | -6.0786 | -3.9558 | -8.2039 |
| c_res_bna_ff | -6.3093 | -6.7767 | -4.614 | -8.8632 |
| amp_pos_mv | 115.62 | 136.64 | 103.49 | 148.65 |
| amp_neg_mv | 115.63 | 136.7 | 103.52 | 148.69 |
| amp_mismatch_pct | 0.012457 | 0.048125 | 0.034793 | 0.025841 |
| amp_diff_pct | -0.012457 | -0.048125 | -0.034793 | -0.025841 |
| settle_pct | 0.00076731 | 0.0043716 | 0.0031467 | 0.0019413 |
| r_centre | -0.082289 | -0.042802 | -0.076757 | -0.046052 |
| voff_p | 0.91837 | 0.95414 | 0.93057 | 0.94483 |
| voff_n | 1.0142 | 1.0027 | 1.0204 | 0.99694 |
| ib_mix_ua | 281.62 | 348.14 | 342.36 | 286.44 |
| ib_drv_ua | 376.51 | 657.61 | 452.79 | 546.71 |

# abipulse

abipulse is the BPSK pulse-shaping mixer of an IEEE 802.15.4z UWB ranging
transmitter in IHP SG13G2, for channel 2 (3993.6 MHz) at a pulse
repetition frequency of 124.8 MHz. Each rising edge of prf_clk sends a
positive, a negative or no pulse at rf_out (50 ohm), as pol and en say.
The pulse is shaped by tanh: a triangle r(t) drives two offset npn13G2
pairs whose tails carry the LO current, so the LO reaches out_p as the
bell tanh(r + 1) - tanh(r - 1), a near-Gaussian envelope; the sign is the
LO's phase in the tails, swapped by steering switches. Its main figure is
the matching of positive and negative pulses. This is the first cut: every
block is transistors; nothing is drawn yet.

```
 prf_clk  pol en rst_n   (vddl domain)
    |      |
    |   [ctrl: pulse_ctrl in kit cells] -- s_pos s_neg s_off
    |                                        |
 [steer: vddl->vdd level shifters, crossfade drivers]
    | clk_a                                  | g_pos g_neg g_off
    v                                        v
 [trigen: PTAT core + start-up; bias     [mixer: LO terminations and taps,
  ib_mix, ib_drv; ramp on a cmim,         mirror bias, de-Q'd L loads
  transconductor clipped at both ends,    on out_p and out_n]
  turn detector and latch; base stage]       [mixer_core: pairs P, N;
    | bp_a bp_b bn_a bn_b  ---------------->  tail mirror ref + LO+ and LO-
                                              outputs; 6 switches; dump]
 lo_p lo_n (50 ohm, 0 dBm each) ---------->  | out_p
                                   [driver: EF (class A) -> C1 -> L2 shunt]
                                              | rf_out -> 50 ohm
```

## Results

Every figure below is from one run: `.ci/run` on a clean clone of commit
94b7f5d on 2026-12-22 (`signoff run signoff/abipulse.toml`, every row at
every corner it names, 10 mismatch seeds where the row asks for them), on
the **schematic**: no block is drawn or extracted yet, although the
specification asks for the extracted core on the mismatch, leakage and
peak rows (see Open items). Corners: typical (tt, 1.5 V, 27 C), slow (ss,
wcs R, C and HBT, 1.425 V, -20 C, vddl 1.08 V), fast (ff, bcs, 1.575 V,
85 C, vddl 1.32 V). The verdict of that run was SIGNOFF OPEN: every row
that failed is one whose parts are not built and stands in signoff/pending.

| Row (limit) | slow | typical | fast | Status |
|---|---|---|---|---|
| function_typ, function: symbols wrong in + + - - 0 + 0 - (0) | 0 | 0 | 0 | met |
| amp_mismatch: +/- peak mismatch, worst of 10 seeds and 4 LO phases (5 %; stretch 2.5 %) | 1.82 % | 1.07 % | 1.57 % | met, stretch met |
| centroid_skew: worst of 10 seeds and 4 LO phases (20 ps) | 6.99 ps | 5.21 ps | 4.97 ps | met |
| lo_leak_off: LO at rf_out, off state, worst of 10 seeds (-45 dBm) | -76.1 dBm | -74.8 dBm | -71.5 dBm | met |
| bw10: pulse -10 dB bandwidth (500 MHz) | 524 MHz | 746 MHz | 1030 MHz | met |
| peak_out: peak into 50 ohm, slow (80 mV) | 85.6 mV | 91.3 mV | 83.9 mV | met (row at slow only) |
| power: both supplies, transmitting, typical (30 mW) | 16.8 mW | 21.5 mW | 27.5 mW | met (row at typical only) |
| gauss_corr: envelope against a Gaussian, typical (stretch, 0.98) | 0.9974 | 0.9993 | 0.9995 | met |
| vce_max: largest npn13G2 Vce at 1.575 V (1.4 V) | 1.233 V | 1.245 V | 1.261 V | met |
| startup: failed starts over 10 ns, 1 us, 100 us ramps (0) | 0 | 0 | 0 | met |
| ptat_loop: peak loop gain of the PTAT core (-3 dB) | -9.66 dB | -9.76 dB | -10.92 dB | met |
| turn_ring_nominal (project row): nominal +/- mismatch, worst of 4 LO phases, typical (1 %) | | 0.38 % | | met |
| model_agreement, logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | | | not built (pending) |

The row ctat_loop was built after that run: its phase margin is 67.8 /
63.3 / 58.2 degrees at slow / typical / fast (`signoff sim
signoff/abipulse.toml ctat_loop --corner C`, schematic; doc/trigen.md).
Also after that run, the detector reference, the LO tap and the tank's
tuning changed to give the slow corner margin before the core is drawn
(doc/margin.md). The pulse bench now gives bw10 574 / 816 / 1120 MHz and
peak 92.1 / 92.4 / 79.7 mV at slow / typical / fast, and the nominal
+/- mismatch is 0.32 % (`signoff sim signoff/abipulse.toml pulse --corner
C`, and match with `--samples 0` at typical, schematic). The seeded rows
were not rerun.

Other figures of the same run (pulse bench): sigma of the Gaussian fit
0.95 / 0.66 / 0.47 ns, zero slots -33.1 / -34.3 / -29.8 dB under the
pulses, mirror headroom 117 / 208 / 286 mV, least tail current over an LO
cycle 0.96 / 1.33 / 1.84 mA (slow / typical / fast). The planted fault
(trigen's start-up source left unconnected) was caught by the startup row.
One whole-circuit transient (the pulse bench, 11 PRF slots, typical) takes
76 s on one thread (ngspice alone, the same deck); the CI run took 2076 s
on 8 cores. doc/pulse_tt.png shows the typical pulse train
(`signoff sim signoff/abipulse.toml pulse --corner tt`, schematic).


## Setting up a fresh machine

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk),
ngspice 45, Yosys with read_slang, Python 3 with numpy, scipy and pytest
(`requirements.txt`), make, and **signoff**, the sign-off command that
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on
the pending list (`signoff/pending`), which is not a sign-off.

The main job, the whole circuit at the typical corner, printing its
results table:

    make typical

The tests (the measurements' tests, and every generated file compared with
a fresh copy from its generator):

    make test

CI (`.ci/run`) installs what these use, runs `make test`, then `signoff run
signoff/abipulse.toml` whole (every row at every corner and seed, the
planted fault) and prints `signoff/pending`.

## What is here

| Path | What |
|---|---|
| circuit/trigen.sp | PTAT core and start-up, ib_mix (flat V over rppd) and ib_drv (PTAT), the triangle and the base stage |
| circuit/steer.sp | vddl -> vdd level shifters, the crossfade gate drivers, clk_a |
| circuit/mixer.sp, circuit/mixer_core.sp | LO terminations and taps, collector loads; the pairs, tail mirror, switches and dump |
| circuit/driver.sp | class-A emitter follower, C1, L2 |
| circuit/inductor.sp | L with the series R for Q = 10 at 3993.6 MHz (the kit has no inductor) |
| circuit/abipulse.sp | the top level: blocks, decoupling, pad and wire estimates |
| rtl/pulse_ctrl.sv, circuit/ctrl.sp | the control logic, and its netlist in sg13g2 cells (generated: `make ctrl`) |
| benches/ | plain ngspice decks: pulse, match, lo_off, stress, startup, ptat_loop, ctat_loop (rows); core (mixer_core's own row, doc/core.md); trigen_ramp, steer_xfade (block benches) |
| crossings/ | the four crossing corners and the configurations that add them, for `make crossings` outside CI (doc/crossings.md) |
| measure/ | the measurements (Python), with their tests in tests/ |
| signoff/ | the configuration, the locked limits' copy, the pending list |
| doc/ | review table, design failures, trigen's runs, the margin at slow, the measurements |

## Open items

Everything not met or not built is in `signoff/pending`, which CI prints.
Not built yet: the Verilog-A model and its bench (row model_agreement), the
logic's own bench, reset test and flow (rows logic_bench, logic_reset,
setup_slack, hold_slack, route_violations), the drawn and extracted core
(mixer_core_layout: amp_mismatch, centroid_skew, lo_leak_off and peak_out
come from the schematic until it is drawn), and three planted faults (a
second circuit fault that moves a figure of the model, a layout fault, a
logic fault). doc/review.md lists the review findings still open.

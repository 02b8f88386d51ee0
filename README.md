# abipulse

abipulse is the BPSK pulse-shaping mixer of an IEEE 802.15.4z UWB ranging
transmitter in IHP SG13G2, for channel 2 (3993.6 MHz) at a pulse
repetition frequency of 124.8 MHz. Each rising edge of prf_clk sends a
positive, a negative or no pulse at rf_out (50 ohm), as pol and en say.
The pulse is shaped by tanh: a triangle r(t) drives two offset npn13G2
pairs whose tails carry the LO current, so the LO reaches out_p as the
bell tanh(r + 1) - tanh(r - 1), a near-Gaussian envelope; the sign is the
LO's phase in the tails, swapped by steering switches. Its main figure is
the matching of positive and negative pulses. Every block is transistors,
and the mixer core (the pairs, their tail mirror, the steering switches
and the dump) is drawn and extracted.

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
1f31039 with an empty HOME (`signoff run` whole on signoff/abipulse.toml
and signoff/mixer_core.toml), 42 minutes on 8 cores. Its verdicts are
SIGNOFF OPEN for abipulse, where the two project rows sign_common and
peak_min_seeds are missed and listed in signoff/pending, and SIGNOFF PASS
for mixer_core. Every locked row is met.
The whole-circuit rows simulate the **extracted core** (Magic's capacitance
extraction of the drawn mixer_core, each MOS's fingers merged back into
one device) with every other block on its schematic; signoff's own table
calls these "met on the schematic" because the other blocks are. The
core's six npn13G2 run with the kit's self-heating, started at the
transmitting state. Corners: slow (ss, wcs R, C and HBT, 1.425 V, -20 C,
vddl 1.08 V), typical (tt, 1.5 V, 27 C), fast (ff, bcs, 1.575 V, 85 C,
vddl 1.32 V), and the crossing slow_fast_rc (ss MOS, wcs HBT, bcs R and C,
1.425 V, -20 C), which the project keeps as a corner of its own
(doc/crossings.md).

| Row (limit) | slow | typical | fast | slow_fast_rc | Status |
|---|---|---|---|---|---|
| function_typ, function: symbols wrong in + + - - 0 + 0 - (0) | 0 | 0 | 0 | 0 | met |
| amp_mismatch: +/- peak mismatch, worst of 10 seeds and 4 LO phases (5 %; stretch 2.5 %) | 1.25 % | 0.90 % | 1.13 % | | met, stretch met |
| centroid_skew: worst of 10 seeds and 4 LO phases (20 ps) | 5.29 ps | 4.04 ps | 3.78 ps | | met |
| lo_leak_off: LO at rf_out, off state, worst of 10 seeds (-45 dBm) | -71.7 dBm | -69.5 dBm | -70.3 dBm | | met |
| bw10: pulse -10 dB bandwidth (500 MHz) | 609 MHz | 771 MHz | 958 MHz | 705 MHz | met |
| peak_out: peak into 50 ohm, slow (80 mV) | 101.8 mV | 114.4 mV | 118.2 mV | | met (row at slow only) |
| peak_crossing (project row, 80 mV) | | | | 86.2 mV | met |
| power: both supplies, transmitting, typical (30 mW) | 17.1 mW | 21.9 mW | 28.2 mW | 20.3 mW | met (row at typical only) |
| gauss_corr: envelope against a Gaussian, typical (stretch, 0.98) | 0.9950 | 0.9965 | 0.9971 | 0.9932 | met |
| vce_max: largest npn13G2 Vce at 1.575 V (1.4 V) | 1.260 V | 1.286 V | 1.325 V | 1.261 V | met |
| startup: failed starts over 10 ns, 1 us, 100 us ramps (0) | 0 | 0 | 0 | 0 | met |
| ptat_loop: peak loop gain of the PTAT core (-3 dB) | -9.66 dB | -9.76 dB | -10.91 dB | -9.61 dB | met |
| ctat_loop: phase margin of the Vbe-over-R loop (45 degrees) | 68.0 | 63.5 | 58.4 | 63.4 | met |
| model_agreement: Verilog-A model against the transistors on the peak (10 %) | 7.27 % | 7.46 % | 5.72 % | 5.11 % | met |
| model_peak_slow (project row): the model's own peak at slow (80 mV) | 108.0 mV | | | | met |
| turn_ring_nominal (project row): nominal +/- mismatch, worst of 4 LO phases (1 %) | 0.50 % | 0.43 % | 0.41 % | 0.24 % | met |
| sign_common (project row): sign-independent part of a +/- pair, nominal (0.5 %) | 0.55 % | 0.76 % | 1.33 % | 0.79 % | missed, pending |
| peak_min_seeds (project row): least pulse over 10 seeds, slow (80 mV) | 77.6 mV | | | | missed, pending |
| turn_top (project row): r at the top of the triangle (-0.15) | -0.092 | -0.077 | -0.063 | -0.067 | met |
| abase_loop (project row): loop gain from the collectors through the a bases (-6 dB) | -11.07 dB | -11.42 dB | -11.75 dB | -10.74 dB | met |
| core_amp_mismatch (mixer_core alone, Magic's netlist as it is): worst of 10 seeds (5 %) | 0.37 % | 0.43 % | 0.70 % | | met |
| logic_bench, logic_reset: failures, unknown outputs (0) | | 0, 0 | | | met (RTL, Icarus) |
| setup_slack, hold_slack (0 ns), route_violations (0): routed pulse_ctrl, slow and fast Liberty, 5 % derate | | 0.043 ns, 0.097 ns, 0 | | | met |
| mixer_core DRC, LVS, extraction | | | | | pass |
| planted faults: start-up source unconnected, star return cut, LO taps at half their resistance, pulse_ctrl's resets all 0 | | | | | all four caught |

The +/- figure is what mismatch leaves. With nominal devices a + and a -
pulse differ by 0.24 to 0.50 % at every corner, and the worst of 10 seeds
and four LO phases is 1.25 % (slow, seed 7). In the earlier design the
nominal pulses already differed by 1.6 % at fast, which set the seeded
worst of 2.41 %: the triangle turned on the bell's slope at r = -0.3 to
-0.7, and the mirror gates' slow bias remembered the last pulse's sign.
trigen now turns the triangle where the transconductor has let go of the
bases (r = -0.06 to -0.12 at every corner and crossing), and the gate
bias settles within a period (doc/trigen.md, doc/failures.md). The
sign-independent part of a pair, which no LO phase can hide, is still
0.55 to 1.33 %; at fast about half of it is rf_out's second harmonic and
baseband, which the envelope's one-period boxcar passes.

One whole-circuit transient (the pulse bench, 11 PRF slots, typical)
takes about 90 s on one thread on the extracted core with self-heating.
doc/pulse_tt.png shows the typical pulse train of an earlier design
(extracted core, CI of 01cfcdf); it has not been redrawn:

![typical pulse train](doc/pulse_tt.png)

## Setting up a fresh machine

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk),
ngspice 45, OpenVAF (for the Verilog-A model), Yosys with read_slang,
Icarus Verilog 13 or later (the logic's bench), the OpenROAD flow scripts
under `FLOW_HOME` (default /opt/orfs/flow) with OpenROAD, Python 3 with
numpy, scipy and pytest (`requirements.txt`), KLayout's Python module
(`PYTHON_EXE`, default /opt/eda/bin/python3) for drawing the core, make,
and **signoff**, the sign-off command that runs DRC, LVS and extraction
(KLayout, Magic, Netgen) and judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
all that failed is on the pending list (`signoff/pending`), which is not a
sign-off. The datasheet's plots need matplotlib, which CI does not
install.

The main job, the whole circuit at the typical corner, printing its
results table (it installs the Python packages, draws and extracts the
core first):

    make typical

The tests (the measurements' tests, and every generated file compared with
a fresh copy from its generator):

    make test

CI (`.ci/run`) checks for the tools, runs `make test`, draws and extracts
the core (`make extract`), then runs `signoff run` whole on
signoff/abipulse.toml (every row at every corner and seed, including the
model bench, the logic's bench and reset test and the OpenROAD flow, and
the planted faults) and signoff/mixer_core.toml (DRC, LVS, extraction,
the core's own row over 10 seeds, the layout fault), and prints
`signoff/pending`. Outside CI: `make crossings` runs each block's shortest
bench at the four crossings of the supply, temperature and passive
corners (doc/crossings.md), `make budget` the error budget by device group
(doc/error_budget.md), `make model-spectrum` the model's long record and
its spectrum (doc/model.md), and `make montecarlo` the match bench over
seeds 1 to 30 at slow, typical and fast (doc/montecarlo.md).

## What is here

| Path | What |
|---|---|
| circuit/trigen.sp | PTAT core and start-up, ib_mix (flat V over rppd) and ib_drv (PTAT), the triangle and the base stage |
| circuit/steer.sp | vddl -> vdd level shifters, the crossfade gate drivers, clk_a |
| circuit/mixer.sp, circuit/mixer_core.sp | LO terminations and taps, collector loads; the pairs, tail mirror, switches and dump |
| circuit/driver.sp | class-A emitter follower, C1, L2 |
| circuit/inductor.sp | L with the series R for Q = 10 at 3993.6 MHz (the kit has no inductor) |
| circuit/abipulse.sp | the top level: blocks, decoupling, pad and wire estimates |
| layout/mixer_core.py | the drawn core, KLayout with the kit's PCells (`make layout`; doc/mixer_core.md) |
| tools/merge_fingers.py | the extracted core with each MOS's fingers merged and each npn13G2's name and selft from the schematic, which the whole-circuit benches simulate (`make extract`) |
| rtl/pulse_ctrl.sv, circuit/ctrl.sp | the control logic, and its netlist in sg13g2 cells (generated: `make ctrl`) |
| tb/ | the logic's self-checking bench and its reset test (Icarus, `make logic`; doc/logic.md) |
| flow/ | pulse_ctrl through the stock OpenROAD flow (`make flow`; doc/logic.md) |
| model/ | the Verilog-A model, its bench and block decks, and the long record's spectrum (doc/model.md) |
| tools/budget.py, measure/budget.py, crossings/budget.toml | the error budget by device group, outside CI (`make budget`; doc/error_budget.md) |
| tools/montecarlo.py | the record of the match bench over 30 seeds, outside CI (`make montecarlo`; doc/montecarlo.md) |
| benches/ | plain ngspice decks: pulse, match, lo_off, stress, startup, ptat_loop, ctat_loop, abase_loop, trigen_ramp (rows); core (mixer_core's own row, doc/core.md); steer_xfade, tanks (block benches); thermal.inc (the core's thermal start) |
| crossings/ | the four crossing corners and the configurations that add them, for `make crossings` outside CI (doc/crossings.md), and the error budget's configuration |
| measure/ | the measurements (Python), with their tests in tests/ |
| signoff/ | the two configurations (abipulse, kind models; mixer_core, kind analog), the locked limits' copies, the pending list |
| doc/ | the datasheet (datasheet.md), the review table (design_review.rst), design failures, the blocks' runs (trigen, steer, core, mixer_core layout), the margin at slow, the crossings, the measurements, the model, the logic, the error budget |

## Open items

Everything not met is in `signoff/pending`, which CI prints:
- sign_common: the sign-independent part of a +/- pair is 0.55 to 1.33 %
  against the project's 0.5 %;
- peak_min_seeds: one seed of ten at slow sends a 77.6 mV pulse, under
  80 mV, with a wide pulse and a short triangle (doc/montecarlo.md has 30
  seeds);
- edge_glitch: each prf_clk edge puts 2.0 to 4.0 mV of carrier on rf_out
  against a 0.3 mV goal;
- steer's crossfade is shorter than the plan's (the rows it serves are
  met).
The polarity-symmetric routes of the core, the simulated logic as routed
and the crossings in full (match, lo_off and the model bench at the
crossings outside the corners) are the next issue's. doc/design_review.rst
lists every review finding with its status.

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
8585657 with an empty HOME (`signoff run` whole on signoff/abipulse.toml
and signoff/mixer_core.toml), whose verdicts were SIGNOFF PASS for both.
The same command on a clean clone of a8e482c, which changed documents and
the error budget's tools, gave the same verdicts and every figure the
same.
The whole-circuit rows simulate the **extracted core** (Magic's
capacitance extraction of the drawn mixer_core, each MOS's fingers merged
back into one device) with every other block on its schematic; signoff's
own table calls these "met on the schematic" because the other blocks
are. Corners: slow (ss, wcs R, C and HBT, 1.425 V, -20 C, vddl 1.08 V),
typical (tt, 1.5 V, 27 C), fast (ff, bcs, 1.575 V, 85 C, vddl 1.32 V),
and the crossing slow_fast_rc (ss MOS, wcs HBT, bcs R and C, 1.425 V,
-20 C), which the project keeps as a corner of its own
(doc/crossings.md).

| Row (limit) | slow | typical | fast | slow_fast_rc | Status |
|---|---|---|---|---|---|
| function_typ, function: symbols wrong in + + - - 0 + 0 - (0) | 0 | 0 | 0 | 0 | met |
| amp_mismatch: +/- peak mismatch, worst of 10 seeds and 4 LO phases (5 %; stretch 2.5 %) | 2.39 % | 0.96 % | 2.41 % | | met, stretch met |
| centroid_skew: worst of 10 seeds and 4 LO phases (20 ps) | 8.15 ps | 6.04 ps | 7.62 ps | | met |
| lo_leak_off: LO at rf_out, off state, worst of 10 seeds (-45 dBm) | -78.2 dBm | -75.5 dBm | -73.5 dBm | | met |
| bw10: pulse -10 dB bandwidth (500 MHz) | 574 MHz | 817 MHz | 1122 MHz | 665 MHz | met |
| peak_out: peak into 50 ohm, slow (80 mV) | 97.5 mV | 99.9 mV | 88.0 mV | | met (row at slow only) |
| peak_crossing (project row, 80 mV) | | | | 84.6 mV | met |
| power: both supplies, transmitting, typical (30 mW) | 16.8 mW | 21.5 mW | 27.5 mW | 19.9 mW | met (row at typical only) |
| gauss_corr: envelope against a Gaussian, typical (stretch, 0.98) | 0.9987 | 0.9995 | 0.9991 | 0.9968 | met |
| vce_max: largest npn13G2 Vce at 1.575 V (1.4 V) | 1.217 V | 1.222 V | 1.233 V | 1.236 V | met |
| startup: failed starts over 10 ns, 1 us, 100 us ramps (0) | 0 | 0 | 0 | 0 | met |
| ptat_loop: peak loop gain of the PTAT core (-3 dB) | -9.66 dB | -9.76 dB | -10.91 dB | -9.61 dB | met |
| ctat_loop: phase margin of the Vbe-over-R loop (45 degrees) | 67.8 | 63.4 | 58.2 | 63.2 | met |
| model_agreement: Verilog-A model against the transistors on the peak (10 %) | 8.38 % | 8.39 % | 7.43 % | 6.27 % | met |
| model_peak_slow (project row): the model's own peak at slow (80 mV) | 106.0 mV | | | | met |
| turn_ring_nominal (project row): nominal +/- mismatch, worst of 4 LO phases, typical (1 %) | | 0.35 % | | | met |
| core_amp_mismatch (mixer_core alone, Magic's netlist as it is): worst of 10 seeds (5 %) | 0.35 % | 0.39 % | 0.64 % | | met |
| logic_bench, logic_reset: failures, unknown outputs (0) | | 0, 0 | | | met (RTL, Icarus) |
| setup_slack, hold_slack (0 ns), route_violations (0): routed pulse_ctrl, slow and fast Liberty, 5 % derate | | 0.043 ns, 0.097 ns, 0 | | | met |
| mixer_core DRC, LVS, extraction | | | | | pass |
| planted faults: start-up source unconnected, star return cut, LO taps at half their resistance, pulse_ctrl's resets all 0 | | | | | all four caught |

The datasheet (doc/datasheet.md) explains the design and gives the other
figures of the same run, the error budget by device group, the carrier
between pulses, the self-heating runs, the model and its spectrum, and the
logic. The +/- mismatch over seeds comes out at 2.4 % at slow and fast,
close to the 2.5 % stretch row, while the core alone stays under 0.7 %:
the error budget (`make budget`, schematic, typical) finds the largest
share in trigen's draws, which move the pulse in time against the LO.

One whole-circuit transient (the pulse bench, 11 PRF slots, typical)
takes 87 s on one thread on the extracted core. CI took 44 minutes on
8 cores (the run of a8e482c, alone on the machine); the run of 8585657
took 59 minutes with two cores busy with the error budget's runs for its
first 40 minutes. doc/pulse_tt.png shows the typical pulse train
(extracted core, CI of 01cfcdf, the same figures):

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
(doc/error_budget.md), and `make model-spectrum` the model's long record
and its spectrum (doc/model.md).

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
| benches/ | plain ngspice decks: pulse, match, lo_off, stress, startup, ptat_loop, ctat_loop, abase_loop (rows); core (mixer_core's own row, doc/core.md); trigen_ramp, steer_xfade, tanks (block benches) |
| crossings/ | the four crossing corners and the configurations that add them, for `make crossings` outside CI (doc/crossings.md), and the error budget's configuration |
| measure/ | the measurements (Python), with their tests in tests/ |
| signoff/ | the two configurations (abipulse, kind models; mixer_core, kind analog), the locked limits' copies, the pending list |
| doc/ | the datasheet (datasheet.md), the review table (design_review.rst), design failures, the blocks' runs (trigen, steer, core, mixer_core layout), the margin at slow, the crossings, the measurements, the model, the logic, the error budget |

## Open items

Everything not met is in `signoff/pending`, which CI prints: steer's
crossfade is shorter than the plan's (the rows it serves are met), and
trigen's turn comes early at one crossing outside the corners, where the
whole circuit still meets every row. The rows now run with the kit's
self-heating on the core's six npn13G2, and the table above is from the
CI run before that change: the datasheet's Self-heating section has the
runs with it, and the benches' leading off slots still undo most of the
thermal start (doc/failures.md). doc/design_review.rst lists every review
finding with its status.

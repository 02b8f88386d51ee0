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
c804af7 with an empty HOME (`signoff run` whole on signoff/abipulse.toml
and signoff/mixer_core.toml), 57 minutes on 8 cores with nothing else
running (the spec stage alone 47 minutes). Its verdicts are SIGNOFF OPEN
for abipulse, where the project rows sign_common, oob_margin and
mask_margin are missed and listed in signoff/pending, and SIGNOFF PASS for
mixer_core. Every locked row is met.
The whole-circuit rows simulate the **extracted core** (Magic's capacitance
extraction of the drawn mixer_core, each MOS's fingers merged back into
one device, each pair device as eight npn13G2 units) with every other
block on its schematic; signoff's own table calls these "met on the
schematic" because the other blocks are. The core's npn13G2 run with the
kit's self-heating, started at the transmitting state. Corners: slow (ss,
wcs R, C and HBT, 1.425 V, -20 C, vddl 1.08 V), typical (tt, 1.5 V, 27 C),
fast (ff, bcs, 1.575 V, 85 C, vddl 1.32 V), and the crossing slow_fast_rc
(ss MOS, wcs HBT, bcs R and C, 1.425 V, -20 C), which the project keeps as
a corner of its own (doc/crossings.md). A seeded figure names its seed.

| Row (limit) | slow | typical | fast | slow_fast_rc | Status |
|---|---|---|---|---|---|
| function_typ, function: symbols wrong in + + - - 0 + 0 - (0) | 0 | 0 | 0 | 0 | met |
| amp_mismatch: +/- peak mismatch, + against - of mirrored history, worst of 10 seeds at LO phase 135 degrees (5 %; stretch 2.5 %) | 0.75 % (5) | 0.95 % (5) | 1.41 % (4) | | met, stretch met |
| centroid_skew: + against - of mirrored history, worst of 10 seeds at LO phase 135 degrees (20 ps) | 2.98 ps (8) | 2.65 ps (8) | 2.40 ps (8) | | met |
| lo_leak_off: LO at rf_out, off state, worst of 10 seeds (-45 dBm) | -74.4 dBm | -72.7 dBm | -71.3 dBm | | met |
| bw10: pulse -10 dB bandwidth (500 MHz) | 624 MHz | 770 MHz | 941 MHz | 682 MHz | met |
| peak_out: peak into 50 ohm, slow (80 mV) | 99.2 mV | 112.5 mV | 118.8 mV | | met (row at slow only) |
| peak_crossing (project row, 80 mV) | | | | 84.7 mV | met |
| power: both supplies, transmitting, typical (30 mW) | 17.1 mW | 22.0 mW | 28.4 mW | 20.3 mW | met (row at typical only) |
| gauss_corr: envelope against a Gaussian, typical (stretch, 0.98) | 0.9959 | 0.9968 | 0.9971 | 0.9931 | met |
| vce_max: largest npn13G2 Vce at 1.575 V (1.4 V) | 1.257 V | 1.282 V | 1.324 V | 1.255 V | met |
| startup: failed starts over 10 ns, 1 us, 100 us ramps (0) | 0 | 0 | 0 | 0 | met |
| ptat_loop: peak loop gain of the PTAT core (-3 dB) | -9.81 dB | -9.96 dB | -11.43 dB | -9.80 dB | met |
| ctat_loop: phase margin of the Vbe-over-R loop (45 degrees) | 68.2 | 63.7 | 58.3 | 63.7 | met |
| model_agreement: Verilog-A model against the transistors on the peak (10 %) | 7.44 % | 5.53 % | 3.91 % | 3.49 % | met |
| model_peak_slow (project row): the model's own peak at slow (80 mV) | 107.3 mV | | | | met |
| turn_ring_nominal (project row): nominal +/- mismatch, worst of 4 LO phases (1 %) | 0.42 % | 0.29 % | 0.49 % | 0.29 % | met |
| sign_common (project row): sign-independent part of a +/- pair, nominal (0.5 %) | 0.46 % | 0.59 % | 0.87 % | 0.65 % | missed, pending |
| peak_min_seeds (project row): least pulse over 10 seeds at LO phase 135 degrees, slow (80 mV) | 90.7 mV (8) | | | | met |
| bw10_min_seeds (project row): least bw10 over 10 seeds at LO phase 135 degrees, slow (500 MHz) | 575 MHz (10) | | | | met |
| symbol_errors_seeds (project row): symbols wrong over 10 seeds at LO phase 135 degrees (0) | 0 | 0 | 0 | | met |
| turn_top (project row): r at the top of the triangle (-0.15) | -0.097 | -0.077 | -0.059 | -0.065 | met |
| abase_loop (project row): loop gain from the collectors through the a bases (-6 dB) | -11.54 dB | -11.87 dB | -12.18 dB | -11.14 dB | met |
| oob_margin (project row): least margin to FCC 15.517 outside 3.1 to 10.6 GHz, lines included (3 dB) | -3.3 dB | -12.7 dB | -16.2 dB | -12.9 dB | missed, pending |
| mask_margin (project row): least margin to the HRP UWB transmit PSD mask (0 dB) | -5.7 dB | -7.6 dB | -11.9 dB | -10.5 dB | missed, pending |
| in-band PSD peak, 0 dBi into 50 ohm (no row) | -42.5 dBm/MHz | -43.4 dBm/MHz | -44.8 dBm/MHz | -44.4 dBm/MHz | |
| core_amp_mismatch (mixer_core alone, Magic's netlist as it is): worst of 10 seeds (5 %) | 0.49 % | 0.67 % | 1.03 % | | met |
| logic_bench, logic_reset: failures, unknown outputs (0) | | 0, 0 | | | met (RTL, Icarus) |
| setup_slack, hold_slack (0 ns), route_violations (0): routed pulse_ctrl, slow and fast Liberty, 5 % derate | | 0.043 ns, 0.097 ns, 0 | | | met |
| mixer_core DRC, LVS, extraction | | | | | pass |
| planted faults: start-up source unconnected, star return cut, LO taps at half their resistance, pulse_ctrl's resets all 0 | | | | | all four caught |

The +/- figure is what mismatch leaves. With nominal devices a + and a -
pulse differ by 0.29 to 0.49 % at every corner, and the worst of 10 seeds
at LO phase 135 degrees is 0.75 / 0.95 / 1.41 % at slow / typical / fast
(0.75 / 0.99 / 1.41 % over four phases, CI of 16c0608, doc/montecarlo.md).
Two changes took the seeded worst from 1.25 %
(CI of 1f31039) to this. The pairs' offsets come from the npn13G2 area
draws, one 10 % draw per instance whatever its size, and the pulse's
peak is steep in them: each pair device is now eight Nx = 1 units in a
common-centroid array, which averages its draw by about 2.8. trigen's
PTAT core comes from 4 and 32 instances and its tail's bias diode from
eight fingers, which narrows the spread of I_p and I_T. Over the seeds at
slow the least pulse went from 77.6 mV (seed 9, -24 % of nominal) to
90.7 mV (-8.4 %, seed 8), and the largest to +10.2 % (doc/montecarlo.md) (doc/failures.md, the peak over mismatch). The sign-independent
part of a pair, which no LO phase can hide, is still 0.46 to 0.87 % with
nominal devices. About half of it at fast is baseband near 1 to 1.3 GHz
that the one-period demodulator passes, the same content that rf_out
emits as lines at multiples of 124.8 MHz (oob_margin).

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
its spectrum (doc/model.md), `make montecarlo` the match bench over
seeds 1 to 30 at slow, typical and fast (MC_CORNERS, MC_SAMPLES; the
record of what has run is doc/montecarlo.md), and `make match-phases`
seeds 1 to 10 at the four LO phases that CI runs only with nominal
devices (PH_CORNERS; doc/montecarlo.md).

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
| tools/montecarlo.py | the record of the match bench over many seeds, outside CI (`make montecarlo`; doc/montecarlo.md) |
| benches/ | plain ngspice decks: pulse, match, lo_off, stress, startup, ptat_loop, ctat_loop, abase_loop, trigen_ramp (rows); core (mixer_core's own row, doc/core.md); steer_xfade, tanks (block benches); thermal.inc (the core's thermal start) |
| crossings/ | the four crossing corners and the configurations that add them, for `make crossings` outside CI (doc/crossings.md), and the error budget's configuration |
| measure/ | the measurements (Python), with their tests in tests/; measure/spectrum.py reads rf_out's spectrum against FCC 15.517 and the transmit mask |
| signoff/ | the two configurations (abipulse, kind models; mixer_core, kind analog), the locked limits' copies, the pending list |
| doc/ | the datasheet (datasheet.md), the review table (design_review.rst), design failures, the blocks' runs (trigen, steer, core, mixer_core layout), the margin at slow, the crossings, the measurements, the model, the logic, the error budget |

## Open items

Everything not met is in `signoff/pending`, which CI prints:
- sign_common: the sign-independent part of a +/- pair is 0.46 to 0.87 %
  against the project's 0.5 %;
- oob_margin and mask_margin: rf_out's lines at multiples of 124.8 MHz
  break FCC 15.517 in 960 to 1610 MHz at every corner, and the second
  harmonic's lines and, at typical and fast, the pulse's own width break
  the standard's transmit mask (the out-of-band work, architecture 18);
- edge_glitch: each prf_clk edge puts 2.3 to 4.5 mV of carrier on rf_out
  against a 0.3 mV goal;
- steer's crossfade is shorter than the plan's (the rows it serves are
  met);
- CI takes about 57 minutes against its 30-minute aim (DR-35);
- det_start: the whole circuit's operating point has two ways at trigen's
  det at slow, which move the nominal match figures (doc/failures.md).
`make montecarlo` has been run on this design only for seeds 1 to 16 at
slow; doc/montecarlo.md holds that record and CI's seeds 1 to 10 at three
corners. The
polarity-symmetric routes of the core, the simulated logic as routed and
the crossings in full are the next issue's. doc/design_review.rst lists
every review finding with its status.

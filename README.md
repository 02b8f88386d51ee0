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

@@RESULTS@@

## Setting up a fresh machine

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk),
ngspice 45, Yosys with read_slang, Python 3 with numpy, scipy and pytest
(`requirements.txt`), make, and **signoff**, the sign-off command that
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on
the pending list (`signoff/pending`), which is not a sign-off.

The main job, the whole circuit at the typical corner, printing its
results table (it installs the Python packages, draws and extracts the
core first):

    make typical

The tests (the measurements' tests, and every generated file compared with
a fresh copy from its generator):

    make test

CI (`.ci/run`) installs what these use, runs `make test`, draws and
extracts the core (`make extract`), then runs `signoff run` whole on
signoff/abipulse.toml (every row at every corner and seed, the planted
fault) and signoff/mixer_core.toml (DRC, LVS, extraction, the core's own
row over 10 seeds, the layout fault), and prints `signoff/pending`.
`make crossings` runs each block's shortest bench at the four crossings
of the supply, temperature and passive corners (doc/crossings.md), outside
CI.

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
| tools/merge_fingers.py | the extracted core with each MOS's fingers merged, which the whole-circuit benches simulate (`make extract`) |
| rtl/pulse_ctrl.sv, circuit/ctrl.sp | the control logic, and its netlist in sg13g2 cells (generated: `make ctrl`) |
| benches/ | plain ngspice decks: pulse, match, lo_off, stress, startup, ptat_loop, ctat_loop (rows); core (mixer_core's own row, doc/core.md); trigen_ramp, steer_xfade, tanks (block benches) |
| crossings/ | the four crossing corners and the configurations that add them, for `make crossings` outside CI (doc/crossings.md) |
| measure/ | the measurements (Python), with their tests in tests/ |
| signoff/ | the two configurations (abipulse, kind models; mixer_core, kind analog), the locked limits' copies, the pending list |
| doc/ | the review table (design_review.rst), design failures, the blocks' runs (trigen, steer, core, mixer_core layout), the margin at slow, the crossings, the measurements |

## Open items

Everything not met or not built is in `signoff/pending`, which CI prints.
Not built yet: the Verilog-A model and its bench (row model_agreement), the
logic's own bench, reset test and flow (rows logic_bench, logic_reset,
setup_slack, hold_slack, route_violations), two planted faults (a circuit
fault that moves a figure of the model, a logic fault) and the error
budget by device group. Self-heating is left out of every row's figure
(selft=0 on every npn13G2), and steer's crossfade is shorter than the
plan's. doc/design_review.rst lists every review finding with its status.

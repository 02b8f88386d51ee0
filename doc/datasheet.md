# abipulse datasheet

abipulse is the BPSK pulse-shaping mixer of an IEEE 802.15.4z UWB ranging
transmitter in IHP SG13G2. It sends one pulse on channel 2 (3993.6 MHz)
at each rising edge of a 124.8 MHz clock, positive, negative or none, into
50 ohm. The pulse's envelope is close to a Gaussian with a -10 dB
bandwidth of 500 MHz or more, and the figure that matters most is how well
the positive and negative pulses match. The whole IP is transistors on
the kit's devices, and the mixer core is drawn and extracted.

## How it works

We shape the pulse with two differential pairs of npn13G2 and a triangle.
A triangle r(t), in units of 2kT/q, drives pair P with a differential
input (r + Voff) 2kT/q and pair N with (r - Voff) 2kT/q, with Voff = 1.
The a collectors of both pairs join on out_p. When the tail of P carries
I_B + i_lo and the tail of N carries I_B - i_lo, the LO part of out_p is

    i_out(t) = (i_lo / 2) [tanh(r + 1) - tanh(r - 1)] cos(w_LO t)

whose envelope is a bell in r. The triangle rises from its rest at about
r = -4.5 to a turn near r = 0 and falls back, so the bell is traced once
on the way up and once on the way down and comes out as a near-Gaussian
pulse in time. At rest both pairs send all of their current to out_n,
where the LO halves cancel. A negative pulse swaps the LO between the
tails, which turns the phase of the carrier by 180 degrees and leaves the
envelope alone. For no pulse (en = 0) both tails' current goes into a dump
device.

The pair law in silicon is not an ideal tanh. About 8.8 mV of the 51.7 mV
offset drops in the emitter and base resistance, so each pair splits its
tail 0.84 : 0.16 at r = 0 where tanh(1) gives 0.88 : 0.12, and the split
compresses as the tail current grows. The model of the pair therefore
solves 2VT atanh(y) + I R_ee y = Voff 2VT rather than the plain tanh.

### One period

| Time after the prf_clk edge (typical) | What happens |
|---|---|
| 0 | ctrl registers en and pol |
| 0.3 ns | steer's level shifters and gate drivers start the handover of the mirror outputs to their new switches |
| 1.0 ns | the handover has settled (1.2 ns at slow) |
| 1.1 ns | the triangle leaves its rest (r = -3) |
| 2.3 ns | the triangle turns near r = -0.5, the pulse peaks at rf_out |
| 3.9 ns | the triangle is back at rest (5.3 ns at slow) |
| 8.0 ns | next edge |

The steering changes while the triangle rests, so a change of symbol does
not cut into a pulse.

### Blocks

| Block | Circuit | What it does |
|---|---|---|
| ctrl | circuit/ctrl.sp, from rtl/pulse_ctrl.sv | Registers en and pol at each prf_clk edge into one-hot s_pos, s_neg, s_off (vddl domain, kit standard cells) |
| steer | circuit/steer.sp | Shifts s_pos, s_neg, s_off and prf_clk up to vdd, and drives the six switch gates with a make-before-break handover |
| trigen | circuit/trigen.sp | PTAT bias, the mixer's bias current ib_mix and the driver's ib_drv, and the triangle on the four pair bases |
| mixer | circuit/mixer.sp | LO terminations and taps, gate bias of the LO mirror, and the two collector tanks |
| mixer_core | circuit/mixer_core.sp, layout/mixer_core.py | The two pairs, the LO tail mirror, six steering switches and the dump (drawn and extracted) |
| driver | circuit/driver.sp | Class-A emitter follower on out_p, with C1 and L2 into rf_out |

**trigen.** A self-biased delta-Vbe core (q1 against eight separate q2,
R_p = 2.69 kohm) gives I_p = kT/q ln 8 / R_p, 20.5 uA at 27 C. Copies of
I_p give ib_drv (25 I_p, PTAT, 0.50 mA) and the PTAT part of ib_mix, and a
Vbe-over-R loop adds the CTAT part, so ib_mix is a temperature-flat 1.08 V
over rppd (283, 311 and 348 uA at slow, typical and fast). The triangle
comes from a ramp capacitor x (0.38 pF of cmim) that swings the base of a
degenerated npn transconductor. Its collectors pull i/2 through equal rppd
R_a from the top of the base stage into bp_a and bn_a. The transconductor
shares its tail I_T with an undegenerated npn on a fixed vref, so i stays
between 0 and I_T by construction. At rest i = I_T, and I_T/2 R_a sets the
rest at r = -4.4 from a PTAT current times a resistor ratio. The ramp's
charge current I_r and its 2 I_r discharge come from the same PTAT source,
so both slopes track. A clk_a edge sets a latch that starts the ramp. A
copy of the undegenerated device's current against a fixed reference trips
a detector near r = -2, and its delay puts the turn near r = 0. The
current steering at the turn is slowed to about one LO period (5 kohm and
50 fF on the steering gates), because a sharp turn rang the output tank
with a sign that does not follow the data. A bipolar clamp holds x at rest.
The slope is 2.0, 2.5 and 3.0 per ns at slow, typical and fast
(doc/trigen.md).

**steer.** Each level shifter is a DCVS pair whose fast edge is the
falling one, so every action starts on a falling edge. A gate driver turns
its switch on with a 16 um nmos follower that lifts the gate to just under
the switch's threshold in about 0.1 ns, and a current-limited 4 um pmos
that carries it through the window where the switch conducts. It turns
the switch off through an rppd (2.6 kohm, 2.2 kohm for g_off), so the
outgoing gate falls slowly while the incoming one rises. Both switches of
a mirror output conduct during the handover, and the mirror drain never
collapses. The crossfade is 0.2 to 0.3 ns, shorter than the plan's three
LO periods (doc/steer.md).

**mixer.** Each LO input is a 50 ohm rppd termination to vss, split 33.5 +
16.5 ohm. The 16.5 ohm tap carries 0.316 V x 16.5/50 = 0.10 V peak at
0 dBm, coupled by a 3 pF cmim into the gate of its mirror output, so the
degenerated mirror keeps its headroom at the LO crest. The gate is biased
from the mirror reference through 5 kohm. Each collector tank is a 2.0 nH
inductor (Q = 10) in parallel with a 214 ohm rppd and tuning cmim to vdd,
150 ohm at resonance with a loaded Q of 3, centred above 3993.6 MHz at
typical because peak_out binds at slow, where the cmim corner pulls it
down (doc/margin.md).

**mixer_core.** I_B is 3 mA per mirror output at typical (ten times ib_mix,
by the ratio of the outputs to the reference, 120 um against 12 um, with
12 and 120 ohm of rppd degeneration). The LO at the gate, about 0.09 V
peak, gives i_lo = Gm v_g with Gm = 1/(1/gm + R_s) = 1/(33 + 12) ohm, about
2.0 mA or 0.67 I_B. The pairs are Nx = 8, four separate instances, so that
each draws its own mismatch. The switches are six equal 160 um nmos, so a
switch turning off releases its channel charge into the tail from which
the switch turning on takes it. The dump's two Nx = 8 devices carry 2 I_B
at the current density of a pair device, with their bases on bp_b, so the
switches' far ends do not jump at an on/off change. The dump's collector
is on out_n, which then carries 2 I_B in every state. Small cmim from
out_n to each a base neutralise the a devices' collector-base capacitance.
The drawn core is described in doc/mixer_core.md.

**driver.** An Nx = 8 emitter follower biased by a 12:1 nmos mirror from
ib_drv drives an L-section (C1 = 1.6 pF in series, L2 = 3.0 nH to vss) that
shows the emitter about 38 ohm for rf_out's 50 ohm and pad. L2 is also
rf_out's DC path to vss.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.5 V +-5 % | analog supply |
| vddl | supply | 1.2 V +-10 % | control logic supply |
| vss | supply | 0 V | ground |
| lo_p, lo_n | input | 0 dBm each from 50 ohm, antiphase | LO at 3993.6 MHz, phase-locked to prf_clk (32 x 124.8 MHz) |
| prf_clk | input | vddl CMOS | 124.8 MHz; each rising edge starts a period |
| en | input | vddl CMOS | sampled at the rising edge: 1 sends a pulse in that period, 0 none |
| pol | input | vddl CMOS | sampled at the rising edge: the pulse's sign (1 is +) |
| rst_n | input | vddl CMOS, active low | asynchronous, holds the off state |
| rf_out | output | 50 ohm, single-ended | pulses of about 0.1 V peak; DC path to vss through L2 |

The sign of a pulse is relative: + is the carrier phase of a pulse sent
with pol = 1 at the LO phase in use.

## Results

Every figure in this table is from one run, `.ci/run` on a clean clone of
commit 8585657 with an empty HOME (`signoff run` whole on
signoff/abipulse.toml and signoff/mixer_core.toml; both SIGNOFF PASS).
The CI run of a8e482c gave every figure the same.
The whole-circuit rows simulate the extracted core (Magic's capacitance
extraction of the drawn mixer_core, each MOS's fingers merged back into
one device) with every other block on its schematic. Corners: slow (ss,
wcs R, C and HBT, 1.425 V, -20 C, vddl 1.08 V), typical (tt, 1.5 V, 27 C),
fast (ff, bcs, 1.575 V, 85 C, vddl 1.32 V), and slow_fast_rc (ss MOS, wcs
HBT, bcs R and C, 1.425 V, -20 C).

| Row (limit) | View | slow | typical | fast | slow_fast_rc |
|---|---|---|---|---|---|
| function: symbols wrong in + + - - 0 + 0 - (0) | extracted core | 0 | 0 | 0 | 0 |
| amp_mismatch: +/- peak mismatch, worst of 10 seeds and 4 LO phases (5 %, stretch 2.5 %) | extracted core | 2.39 % | 0.96 % | 2.41 % | |
| centroid_skew, worst of 10 seeds and 4 LO phases (20 ps) | extracted core | 8.15 ps | 6.04 ps | 7.62 ps | |
| lo_leak_off: LO at rf_out in the off state, worst of 10 seeds (-45 dBm) | extracted core | -78.2 dBm | -75.5 dBm | -73.5 dBm | |
| bw10: -10 dB bandwidth (500 MHz) | extracted core | 574 MHz | 817 MHz | 1122 MHz | 665 MHz |
| peak_out: peak into 50 ohm (80 mV, at slow) | extracted core | 97.5 mV | 99.9 mV | 88.0 mV | 84.6 mV |
| power: both supplies, transmitting (30 mW, at typical) | extracted core | 16.8 mW | 21.5 mW | 27.5 mW | 19.9 mW |
| gauss_corr: correlation with a Gaussian (stretch 0.98, at typical) | extracted core | 0.9987 | 0.9995 | 0.9991 | 0.9968 |
| vce_max: largest npn13G2 Vce at 1.575 V (1.4 V) | extracted core | 1.217 V | 1.222 V | 1.233 V | 1.236 V |
| startup: failed starts (0) | schematic (trigen) | 0 | 0 | 0 | 0 |
| ptat_loop: peak loop gain (-3 dB) | schematic (trigen) | -9.66 dB | -9.76 dB | -10.91 dB | -9.61 dB |
| ctat_loop: phase margin (45 degrees) | schematic (trigen) | 67.8 | 63.4 | 58.2 | 63.2 |
| model_agreement: model against transistors on the peak (10 %) | model, extracted core | 8.38 % | 8.39 % | 7.43 % | 6.27 % |
| model_peak_slow (project row, 80 mV) | model | 106.0 mV | 108.1 mV | 94.2 mV | 90.1 mV |
| turn_ring_nominal (project row, 1 %, at typical) | extracted core | | 0.35 % | | |
| core_amp_mismatch: the core alone, worst of 10 seeds (5 %) | extracted core | 0.35 % | 0.39 % | 0.64 % | |
| logic_bench failures, logic_reset unknown outputs (0, 0) | RTL | | 0, 0 | | |
| setup_slack, hold_slack (0 ns), route_violations (0) | routed logic, slow and fast Liberty, 5 % derate | | 0.043 ns, 0.097 ns, 0 | | |

mixer_core's own configuration also passes DRC, LVS and extraction, and
each of the four planted faults was caught: trigen's start-up source left
unconnected (startup), the core's star return cut short (LVS), the LO
taps' 16.5 ohm legs at half their resistance (model_peak_slow, 59.8 mV),
and every register of pulse_ctrl reset to 0 (logic_bench, 1212 failures).

Other figures of the same run:

| Figure | slow | typical | fast | slow_fast_rc |
|---|---|---|---|---|
| sigma of the best-fit Gaussian | 0.86 ns | 0.59 ns | 0.43 ns | 0.74 ns |
| 0 slots under the pulses (zero_slot_db) | -33.2 dB | -34.5 dB | -30.7 dB | -30.5 dB |
| carrier between pulses (carrier_mv) | 0.91 mV | 0.40 mV | 0.19 mV | 1.15 mV |
| mirror headroom | 113 mV | 203 mV | 282 mV | 72 mV |
| least tail current over an LO cycle | 0.92 mA | 1.28 mA | 1.78 mA | 1.31 mA |
| model bw10 / sigma | 572 MHz / 0.86 ns | 826 MHz / 0.59 ns | 1161 MHz / 0.42 ns | 670 MHz / 0.74 ns |
| loads: gain at 3993.6 MHz, centre, -10 dB width (model bench) | 110.4 ohm, 3786 MHz, 3716 MHz | 112.7 ohm, 3960 MHz, 4176 MHz | 105.7 ohm, 4163 MHz, 4777 MHz | 94.2 ohm, 4099 MHz, 5124 MHz |

The largest collector current per emitter finger is 1.16 mA (the driver's
follower), against ICMAX 3.5 mA. The core is 120 x 92 um.

![the + pulse's envelope against its Gaussian, typical](envelope_gauss.png)

![a + and a - pulse overlaid, the - with its sign flipped, typical](pulse_pm.png)


## Matching and the pre-trim error budget

A + pulse goes as g+ a_P - g- a_N and a - pulse as g- a_P - g+ a_N, where
g+ and g- are the gains of the LO+ and LO- paths and a_P, a_N the pairs'
a-side shares. With the split 0.84 : 0.16 the +/- mismatch is 1.47 times
the relative difference of g+ and g-. Pair offsets and tail differences
move both signs alike and cancel to first order, so the mirror outputs,
their degeneration and return, and the LO taps set the mismatch. The
drawn core therefore puts MP and MN about one star return with equal
3.46 mohm returns, and the pairs in one common-centroid quad.

The budget below switches the kit's mismatch on in one device group at a
time (mm_ok=0 on every other device of the circuit), over the same seeds
as CI, and compares the groups with the run where every device draws
(`make budget`, schematic core, typical corner, seeds 1 to 10; the match
bench at LO phase 0 and the core bench). Each figure is the sigma over the
seeds of the signed +/- difference, the mean of the match bench's three
pairs. doc/error_budget.md has the method and the worst values.

| Mismatch on | match amplitude sigma | share | match skew sigma | share | core bench amplitude sigma | share |
|---|---|---|---|---|---|---|
| every device (as in CI) | 0.187 % | 1.00 | 1.40 ps | 1.00 | 0.253 % | 1.00 |
| tail mirrors (MP, MN, MR and their rppd) | 0.065 % | 0.12 | 0.14 ps | 0.01 | 0.211 % | 0.70 |
| pairs | 0.022 % | 0.01 | 0.14 ps | 0.01 | 0.009 % | 0.00 |
| switches | 0.034 % | 0.03 | 0.02 ps | 0.00 | 0.075 % | 0.09 |
| dump | 0.001 % | 0.00 | 0.02 ps | 0.00 | 0.000 % | 0.00 |
| LO network (taps, coupling cmim, gate bias) | 0.061 % | 0.11 | 0.01 ps | 0.00 | 0.124 % | 0.24 |
| the rest (trigen, steer, ctrl, driver, loads, decoupling) | 0.109 % | 0.34 | 1.50 ps | 1.15 | 0.001 % | 0.00 |
| root-sum-square of the four groups and the dump | 0.098 % | | 0.20 ps | | | |
| root-sum-square of every group | 0.147 % | | 1.51 ps | | 0.256 % | |

Within the core the mirrors and the LO network dominate, as expected: 83 %
of the core groups' amplitude variance on the match bench and 94 % on the
core bench. The pairs' offsets cancel between the signs (0.009 % on the
core bench), and the switches act only through the 4 GHz division at the
tail nodes. Together the core groups are a sigma of 0.067 % in the
LO+/LO- gain ratio, far inside the 0.65 % that the plan's matching budget gives it.

On the whole circuit the largest single share is the rest, mostly
trigen. Its draws move the whole pulse train in time (by -43 to +106 ps
over seeds 1 to 6) and its peak, which changes the LO phase at the
triangle's turn, and the nominal +/- figures depend on that phase. That
is why the match bench runs four LO phases, and why the whole circuit's
worst mismatch (2.41 % over 30 draws on the extracted core, CI) is far
above the core bench's (0.64 %). The groups close to within 0.08 % and
0.65 ps seed by seed on the match bench. With ten seeds each sigma is
known to about 25 %, and slow, fast and the other LO phases were not run.
A trim of the gain ratio would take out the core's part, and the phase
dependence would remain.

## Carrier between pulses

While abipulse transmits, the tails carry the LO all the time, and the
pairs at rest leave a small carrier at rf_out between pulses. The pulse
bench reads it as carrier_mv, the mean envelope from 6.5 to 7.5 ns after
each + or - edge, after the pulse has died and before the next edge's
steering. It is 0.91 mV at slow, 0.40 mV at typical, 0.19 mV at fast and
1.15 mV at slow_fast_rc (extracted core, CI of 8585657). As a steady tone
into 50 ohm, 0.91 mV is -50.8 dBm and 1.15 mV is -48.8 dBm. It is a line
at 3993.6 MHz under the pulses' spectrum, and it stops in the off state,
where the tails go to the dump (lo_leak_off).

## Self-heating

The rows run with the kit's self-heating on the core's six npn13G2, the
pairs and the dump (selft=1). The driver's follower keeps selft=0: its
dissipation is steady, about 5 mW whatever the data, so its rise only
shifts its Vbe by a constant, and with selft=1 its operating point failed
for three seeds at fast (doc/failures.md).

The kit gives an Nx = 8 device a thermal resistance of 3.26 K/mW x
(4/8)^0.9 = 1.75 K/mW and a capacitance of 3.1 pJ/K, a time constant of
5.4 ns, so a pair's temperature follows the last two or three slots. While
pulses are sent, each b device carries its pair's whole tail except during
the pulse, and the a device conducts only during the pulse, so the b
devices run about 5 K over the a devices. Both signs heat the pairs alike,
since each tail's mean current is I_B whatever the sign. A 0 slot sends
the tails to the dump, which warms while the pairs cool. The thermal nodes
at the clock edges of a long train (ten pulses ahead of the pattern,
nominal devices, extracted core) are:

| Device | typical | fast |
|---|---|---|
| qpb, qnb, in a train of pulses | 4.59 to 4.74 K | 5.23 to 5.39 K |
| qpa | 0.31 K | 0.20 K |
| qna | 0.02 K | 0.01 K |
| qd1, qd2, in a train of pulses | 0.00 K | 0.00 K |
| qpb, qnb, at the edge after a 0 slot | 0.98 to 1.21 K | 1.09 to 1.33 K |
| qd1, qd2, at the edge after a 0 slot | 3.67 to 3.89 K | 4.17 to 4.41 K |
| qd1, qd2, in the off state (lo_off) | 4.92 K | 5.55 K |

### Thermal start

A train long enough to settle these nodes costs about ten slots per run,
so the benches start the nodes at their state in a train instead. The
pulse, match and stress decks first solve their own operating point,
which is the off state: there each dump device carries one tail's current
at a b device's collector and emitter levels, so its rise is that of a b
device at rest. Both b devices start at the dump's rise (4.68 K at
typical, 5.35 K at fast), and the a devices and the dump start at the
die's temperature (benches/thermal.inc). The start follows the corner and
the seed, and each deck checks that its transient begins there. lo_off
needs no start, since its operating point already is the off state's
steady state: over its window every node is within 0.005 K of a train of
fourteen off slots.

The leading x slots undo most of this start. From the start to the
warm-up pulse the circuit is off for 18 ns, the b devices cool to 0.17 K
and the dump warms to 4.8 K, so the first judged slot starts 1.22 K
(typical) and 1.33 K (fast) away from the long train's state and the
second 0.28 and 0.30 K. From the third judged slot on every node is within
0.07 K. If the two leading slots send a + and a - that are not judged,
every judged slot starts within 0.042 K (typical) and 0.031 K (fast) of
the long train. These figures come from scratch copies of the pulse and
match decks that save the six thermal nodes (nominal, extracted core),
and doc/failures.md keeps the case.

### Figures with self-heating

Nominal devices, extracted core, the decks as they stand, with the thermal
start and the match pattern x,x,w,+,-,+,-,0,+,0,- (`signoff sim
signoff/abipulse.toml BENCH --corner C --samples 0`):

| Figure | slow | typical | fast |
|---|---|---|---|
| pulse: peak_mv, least of the judged pulses | 98.2 mV | 98.6 mV | 85.4 mV |
| pulse: bw10 | 586 MHz | 829 MHz | 1133 MHz |
| pulse: sigma of the best-fit Gaussian | 0.84 ns | 0.59 ns | 0.42 ns |
| pulse: supply_mw | 16.9 mW | 21.6 mW | 27.6 mW |
| pulse: carrier_mv | 0.79 mV | 0.34 mV | 0.16 mV |
| match: nominal amp_mismatch_pct, worst of 4 LO phases | 0.98 % | 0.69 % | 2.17 % |
| match: nominal centroid_skew_ps | 5.4 ps | 4.7 ps | 5.5 ps |
| stress: vce_max_v at 1.575 V | 1.218 V | 1.227 V | 1.238 V |
| stress: icnx_max_ma (the follower) | 0.87 mA | 1.03 mA | 1.15 mA |

With seeds, at fast, before the thermal start was added (the runs then
started from the operating point, where the b devices are cold, and the x
slots bring both starts within 0.17 K of each other by the warm-up edge):
match over samples 1 to 10 reads
amp_mismatch_pct 1.14 to 2.80 % (sample 5) and centroid_skew_ps 4.79 to
6.95 ps, and lo_off reads lo_leak_dbm -82.8 to -73.5 dBm (`signoff sim
signoff/abipulse.toml match --corner fast --samples 10 -j 2`, and the same
for lo_off). Every operating point converged. The binding rows hold, but
2.80 % misses the 2.5 % stretch row, which read 2.41 % without
self-heating (Results). The worst nominal pair at fast is the + of slot
5 against the - of slot 4, which starts 0.3 K away from a train. How much
of the 2.17 % that accounts for was not run.

Self-heating costs little run time. One nominal match run (four LO
phases, one thread) took 335 s at fast against 312 s with selft=0, run
side by side, and 341 against 335 s at typical; the pulse bench at fast
took 90 against 84 s and lo_off 50 against 53 s. The selft=0 runs sat in
the other operating point of trigen (below), so these are estimates. For
CI's match and lo_off at 10 seeds and three corners and pulse and stress
at four corners this adds about 10 core-minutes to about 290, close to
one minute on 8 cores.

The Results table is from the CI run before self-heating was switched on,
and the next CI run replaces it. Note that the same decks with selft=0 on
this machine do not reproduce that table: their operating point puts
trigen's det node at 0.69 V (typical) and 0.77 V (fast) instead of near
0 V, and then turn_ring_nominal reads 1.20 % at typical against 0.35 %,
and the pulse at fast comes out at 120 mV and sigma 0.57 ns against
88.0 mV and 0.43 ns (nominal). Every run with self-heating has det under
0.01 V at the operating point, the state that the CI figures point to.

## Behavioural model

model/abipulse.va is the IP as its equations, in Verilog-A for OpenVAF with
no events: the triangle is an integrator whose direction is a bistable
state set by prf_clk's rising edge and reset at the turn, each pair solves
2VT atanh(y) + I R_ee y = (r +- Voff) 2VT, the tails carry I_B +- i_lo as
the registered symbol says, the tanks are R, L and C, and the driver is a
gain into C1 and L2. The model bench takes every parameter from block
simulations at the same corner (trigen's ramp, the core's tail currents
and splits at two tail currents, an .ac run of the loads and driver), runs
the model, and compares its peak with a short whole-circuit transient on
transistors. doc/model.md gives the equations, the fits and the attempts
behind the agreement.

The model reads 6 to 8.5 % high on the peak with the transistors' width.
We think the rest is the pairs' 4 GHz split through the 1 kohm a-base
impedance, which a quasi-static pair law cannot hold. The model's own peak
at slow is a project row (model_peak_slow, at least 80 mV), so that a slip
in a block that both views share, such as an LO tap drawn at half its
resistance, fails CI even though the agreement row would not see it.

The long record runs on the model only (`make model-spectrum`): 400 PRF
periods of random +, - and 0 (seed 802154) at typical, with a 0 dBi
antenna, peak at -46.4 dBm/MHz at 3947 MHz, 5.1 dB under the FCC limit of
-41.3 dBm/MHz EIRP (commit 7e63529). The model's 8 % excess is about
0.7 dB of that.

![PSD of the model's output, 400 periods of random +, - and 0](model_spectrum.png)

## Control logic

pulse_ctrl (rtl/pulse_ctrl.sv) registers {en, pol} at each rising edge of
prf_clk into one-hot s_pos, s_neg and s_off, each from its own flip-flop,
and rst_n holds the off state. circuit/ctrl.sp is the same RTL mapped onto
the kit's standard cells (`make ctrl`), which the analog benches use. The
logic bench (tb/pulse_ctrl_tb.sv, Icarus) checks the RTL against its own
model over directed cases and 10,000 random periods, and the reset test
(tb/pulse_ctrl_reset_tb.sv) counts every unknown output bit from power-up.
flow/run.sh takes the block through the stock OpenROAD flow at the slow
and fast Liberty corners with a 5 % derate. The outputs must arrive
0.5 ns after the clock edge, so that steer settles within 1.2 ns at slow.
A clock tree cost 0.25 ns of that, so the flow's tree is taken out and the
clock port drives the three flip-flops, as in circuit/ctrl.sp. doc/logic.md
gives the settings and the attempts.

## Layout of the core

![mixer_core layout](mixer_core_layout.png)

The core is 120 x 92 um (11,106 um2). Pairs P and N form one
common-centroid quad, the six switches stand in one row mirrored about the
centre line, and the LO mirror is a cross quad about a Metal1 star return,
each output's return 3.46 mohm by the layout script's own geometry
(doc/mixer_core.md). Extraction is capacitance only, and each MOS's
fingers are merged back into one device for the whole-circuit benches.

## Testbenches

Every bench is a plain ngspice deck in benches/ that signoff runs at each
corner, feeding the IP through 50 ohm sources with 100 ps edges and its
supplies through 1 nH and 0.5 ohm. The whole-circuit benches share
benches/harness.inc. A PRF slot is read from its prf_clk edge to the next,
as a complex envelope demodulated at 3993.6 MHz over one LO period, and
the sign of a pulse is its projection on a warm-up + pulse
(doc/measure.md). The pulse, match and stress decks start the core's six
thermal nodes at their state in a train of pulses (benches/thermal.inc,
section Self-heating).

| Bench | Stimulus | Figures |
|---|---|---|
| pulse | two settling slots, a warm-up +, then + + - - 0 + 0 - | symbol_errors, peak_mv, bw10_mhz, sigma_ns, gauss_corr, zero_slot_db, supply_mw, mirror_headroom_mv, tail_min_ma, carrier_mv |
| match | two settling slots, a warm-up +, then + - + - 0 + 0 -, at LO phases of 0, 45, 90 and 135 degrees with one mismatch sample | amp_mismatch_pct and centroid_skew_ps, worst over pairs of + and - with like predecessors and over the phases |
| lo_off | en = 0, clock and triangle running | lo_leak_dbm, the DFT of rf_out at 3993.6 MHz over 64 LO cycles |
| stress | + - 0 at vdd = 1.575 V | vce_max_v over every npn13G2 (only when every symbol was right), icnx_max_ma |
| startup | trigen and its loads on vdd ramps of 10 ns, 1 us and 100 us | failed_starts |
| ptat_loop, ctat_loop | double injection into each loop of trigen, at its operating point with its real loads | gain_peak_db; phase_margin_deg |
| trigen_ramp | trigen with the mixer and driver as loads, pairs drawing base current as in a + pulse | r_rest, r_peak, slope_rpns, t_start_ns, t_top_ns, t_rest_ns, voff_p, voff_n, ib_mix_ua, ib_drv_ua |
| steer_xfade | ctrl and steer driving the mixer with its LO running, bases held at rest, every transition between +, - and 0 | xfade_min_ns, settle_max_ns, dip_max_mv, clka_delay_ns, steer_errors |
| core (mixer_core's configuration) | the core in the mixer, bases at the window centre, g_pos against g_neg | core amp_mismatch_pct |
| tanks (mixer_core's configuration) | small-signal currents into out_p and out_n with the driver attached | each tank's centre, impedance and width, the driver's gain |

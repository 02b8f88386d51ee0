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
r = -4.5 to a turn at r = -0.06 to -0.12, the flat top of the bell, and
falls back, so the bell is traced once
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
| 1.6 ns | the triangle leaves its rest (r = -3), 0.6 ns after an RC delay |
| 2.8 ns | the triangle turns at r = -0.08, the pulse peaks at rf_out |
| 4.3 ns | the triangle is back at rest (5.3 ns at slow) |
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

**trigen.** A self-biased delta-Vbe core (q1 from four npn13G2 against
q2 from 32, R_p = 2.69 kohm) gives I_p = kT/q ln 8 / R_p, 20.5 uA at
27 C. The kit draws one area factor per instance, so the many instances
keep I_p's spread over mismatch near 2 %. Copies of
I_p give ib_drv (25 I_p, PTAT, 0.50 mA) and the PTAT part of ib_mix, and a
Vbe-over-R loop adds the CTAT part, so ib_mix is a temperature-flat 1.08 V
over rppd (283, 311 and 348 uA at slow, typical and fast). The triangle
comes from a ramp capacitor x (0.21 pF of cmim) that swings the base of a
degenerated npn transconductor. Its collectors pull i/2 through equal rppd
R_a from the top of the base stage into bp_a and bn_a. The transconductor
shares its tail I_T with an undegenerated npn on a fixed vref, so i stays
between 0 and I_T by construction. At rest i = I_T, and I_T/2 R_a sets the
rest at r = -4.4 from a PTAT current times a resistor ratio. The ramp's
charge current I_r and its 2 I_r discharge come from the same PTAT source,
so both slopes track. A clk_a edge, delayed 0.6 ns by an RC of the ramp's
own R and C, sets a latch that starts the ramp. The top is where i dies
out (r = 0). A replica of the transconductor at half its tail carries i/2
into a 1 kohm rppd from vdd, loaded as the transconductor itself is, so
the replica stays out of saturation (Vbc 0.09 to 0.17 V at rest). A
common-gate pmos passes current from that node into the trip node against
a 2 I_p sink once i/2 is under about 4 I_p, a threshold set by a ratio of
resistors and I_p copies. By then r has nearly stopped following x,
so the few kT/q that x travels in the detector's delay land the turn at
r = -0.06 to -0.14 at every corner and crossing, where the bell is flat.
The peak then hardly follows the detector's delay, the pairs' offsets or
their temperature. The current steering at the turn is slowed to about
one LO period (5 kohm and 50 fF on the steering gates). A bipolar clamp
holds x at rest. The slope is 3.2, 3.9 and 4.6 per ns at slow, typical
and fast, and the top dwells 0.5 to 0.95 ns above r = -0.3 (doc/trigen.md).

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
from the mirror reference through 560 ohm, a 1.7 ns time constant with
the coupling cmim. A slower bias (5 kohm) held each gate's kick from the
last pulse, which lands on MP's gate after a + and on MN's after a -, and
read as 1.3 % of +/- mismatch at one LO phase. Each collector tank is a 2.0 nH
inductor (Q = 10) in parallel with a 214 ohm rppd and tuning cmim to vdd,
150 ohm at resonance with a loaded Q of 3, centred above 3993.6 MHz at
typical because peak_out binds at slow, where the cmim corner pulls it
down (doc/margin.md).

**mixer_core.** I_B is 3 mA per mirror output at typical (ten times ib_mix,
by the ratio of the outputs to the reference, 120 um against 12 um, with
12 and 120 ohm of rppd degeneration). The LO at the gate, about 0.09 V
peak, gives i_lo = Gm v_g with Gm = 1/(1/gm + R_s) = 1/(33 + 12) ohm, about
2.0 mA or 0.67 I_B. Each pair device is eight npn13G2 of Nx = 1, 32 units
in a common-centroid array. The kit draws one 10 % area factor per
instance whatever its size, and the pulse's peak is steep in the pairs'
offsets: with one Nx = 8 instance a device, one seed in ten lost 24 % of
the peak at slow (doc/failures.md). The switches are six equal 160 um nmos, so a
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

After vdd is up, allow 2 us before the first pulse. The startup bench
(schematic trigen with its loads) judges trigen's bias 1.8 to 2.0 us after
the end of vdd's ramp, and pulses asked for before the bias has started
are lost.

The sign of a pulse is relative: + is the carrier phase of a pulse sent
with pol = 1 at the LO phase in use.

## Results

Every figure in this table is from one run, `.ci/run` on a clean clone of
commit c804af7 with an empty HOME (`signoff run` whole on
signoff/abipulse.toml and signoff/mixer_core.toml: SIGNOFF OPEN for
abipulse, with the project rows sign_common, oob_margin and mask_margin
pending, and SIGNOFF PASS for mixer_core).
The whole-circuit rows simulate the extracted core (Magic's capacitance
extraction of the drawn mixer_core, each MOS's fingers merged back into
one device, each pair device eight npn13G2 units) with every other block
on its schematic, and the core's npn13G2 self-heating from the
transmitting state. Corners: slow (ss, wcs R, C and HBT, 1.425 V, -20 C,
vddl 1.08 V), typical (tt, 1.5 V, 27 C), fast (ff, bcs, 1.575 V, 85 C,
vddl 1.32 V), and slow_fast_rc (ss MOS, wcs HBT, bcs R and C, 1.425 V,
-20 C).

| Row (limit) | View | slow | typical | fast | slow_fast_rc |
|---|---|---|---|---|---|
| function: symbols wrong in + + - - 0 + 0 - (0) | extracted core | 0 | 0 | 0 | 0 |
| amp_mismatch: +/- peak mismatch, + against - of mirrored history, worst of 10 seeds at LO phase 135 degrees (5 %, stretch 2.5 %) | extracted core | 0.75 % | 0.95 % | 1.41 % | |
| centroid_skew: + against - of mirrored history, worst of 10 seeds at LO phase 135 degrees (20 ps) | extracted core | 2.98 ps | 2.65 ps | 2.40 ps | |
| lo_leak_off: LO at rf_out in the off state, worst of 10 seeds (-45 dBm) | extracted core | -74.4 dBm | -72.7 dBm | -71.3 dBm | |
| bw10: -10 dB bandwidth (500 MHz) | extracted core | 624 MHz | 770 MHz | 941 MHz | 682 MHz |
| peak_out: peak into 50 ohm (80 mV, at slow) | extracted core | 99.2 mV | 112.5 mV | 118.8 mV | 84.7 mV |
| power: both supplies, transmitting (30 mW, at typical) | extracted core | 17.1 mW | 22.0 mW | 28.4 mW | 20.3 mW |
| gauss_corr: correlation with a Gaussian (stretch 0.98, at typical) | extracted core | 0.9959 | 0.9968 | 0.9971 | 0.9931 |
| vce_max: largest npn13G2 Vce at 1.575 V (1.4 V) | extracted core | 1.257 V | 1.282 V | 1.324 V | 1.255 V |
| startup: failed starts (0) | schematic (trigen) | 0 | 0 | 0 | 0 |
| ptat_loop: peak loop gain (-3 dB) | schematic (trigen) | -9.81 dB | -9.96 dB | -11.43 dB | -9.80 dB |
| ctat_loop: phase margin (45 degrees) | schematic (trigen) | 68.2 | 63.7 | 58.3 | 63.7 |
| model_agreement: model against transistors on the peak (10 %) | model, extracted core | 7.44 % | 5.53 % | 3.91 % | 3.49 % |
| model_peak_slow (project row, 80 mV) | model | 107.3 mV | 119.2 mV | 124.0 mV | 88.2 mV |
| turn_ring_nominal (project row, 1 %) | extracted core | 0.42 % | 0.29 % | 0.49 % | 0.29 % |
| sign_common (project row, 0.5 %, pending) | extracted core | 0.46 % | 0.59 % | 0.87 % | 0.65 % |
| peak_min_seeds: least pulse over 10 seeds at LO phase 135 degrees (project row, 80 mV) | extracted core | 90.7 mV | | | |
| bw10_min_seeds: least bw10 over 10 seeds at LO phase 135 degrees (project row, 500 MHz) | extracted core | 575 MHz | | | |
| symbol_errors_seeds: symbols wrong over 10 seeds at LO phase 135 degrees (project row, 0) | extracted core | 0 | 0 | 0 | |
| turn_top: r at the triangle's top (project row, -0.15) | schematic (trigen) | -0.097 | -0.077 | -0.059 | -0.065 |
| abase_loop: loop gain through the a bases (project row, -6 dB) | extracted core | -11.54 dB | -11.87 dB | -12.18 dB | -11.14 dB |
| oob_margin: margin to FCC 15.517 outside 3.1 to 10.6 GHz (project row, 3 dB, pending) | extracted core | -3.3 dB | -12.7 dB | -16.2 dB | -12.9 dB |
| mask_margin: margin to the HRP UWB transmit mask (project row, 0 dB, pending) | extracted core | -5.7 dB | -7.6 dB | -11.9 dB | -10.5 dB |
| core_amp_mismatch: the core alone, worst of 10 seeds (5 %) | extracted core (Magic's netlist, one draw a pair device) | 0.49 % | 0.67 % | 1.03 % | |
| logic_bench failures, logic_reset unknown outputs (0, 0) | RTL | | 0, 0 | | |
| setup_slack, hold_slack (0 ns), route_violations (0) | routed logic, slow and fast Liberty, 5 % derate | | 0.043 ns, 0.097 ns, 0 | | |

mixer_core's own configuration also passes DRC, LVS and extraction, and
each of the four planted faults was caught: trigen's start-up source left
unconnected (startup, 3 failed starts), the core's star return cut
short (LVS), the LO taps' 16.5 ohm legs at half their resistance
(model_peak_slow, 61.0 mV), and every register of pulse_ctrl reset to 0
(logic_bench, 1212 failures).

Other figures of the same run (the pulse bench, nominal):

| Figure | slow | typical | fast | slow_fast_rc |
|---|---|---|---|---|
| sigma of the best-fit Gaussian | 0.83 ns | 0.65 ns | 0.52 ns | 0.72 ns |
| 0 slots under the pulses (zero_slot_db) | -34.1 dB | -33.9 dB | -33.3 dB | -31.4 dB |
| carrier between pulses (carrier_mv) | 0.66 mV | 0.30 mV | 0.15 mV | 0.86 mV |
| carrier in the first 0.5 ns after an edge (edge_glitch_mv) | 1.99 mV | 2.62 mV | 4.01 mV | 2.01 mV |
| mirror headroom | 112 mV | 204 mV | 287 mV | 69 mV |
| least tail current over an LO cycle | 0.95 mA | 1.32 mA | 1.83 mA | 1.35 mA |
| model bw10 / sigma | 598 MHz / 0.85 ns | 765 MHz / 0.66 ns | 952 MHz / 0.53 ns | 704 MHz / 0.72 ns |
| loads: gain at 3993.6 MHz, centre, -10 dB width (model bench) | 111.2 ohm, 3785 MHz, 3682 MHz | 114.3 ohm, 3959 MHz, 4112 MHz | 107.6 ohm, 4160 MHz, 4679 MHz | 94.5 ohm, 4098 MHz, 5104 MHz |

The largest npn13G2 Vce at 1.575 V is now trigen's qv1a at fast (1.325 V):
at the top of the triangle its collector (bp_a) sits at the top of the
base stage while its current has died out. The core is 120 x 92 um. The
two plots below are of the earlier design (CI of 8585657) and have not
been redrawn.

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

The budget was run on the earlier design (the turn at r = -0.3 to -0.7,
the 5 kohm gate bias, no self-heating) and has not been rerun since. Its
largest whole-circuit share, the rest of the circuit, was read then as
trigen's draws moving the pulse against the LO. That reading does not
hold. With the LO locked to prf_clk a time shift is only another LO phase,
which the nominal four-phase sweep already covers. What set the seeded
figures was the design's own asymmetry: with nominal devices a + and a -
pulse differed by 1.6 % at fast, through the turn on the bell's slope and
the mirror gates' memory of the last pulse's sign (doc/failures.md). With
the turn at the top and a 1.7 ns gate bias the nominal figure is 0.24 to
0.50 % at every corner and the worst of 10 seeds 1.25 % (CI below).

## Carrier between pulses

While abipulse transmits, the tails carry the LO all the time, and the
pairs at rest leave a small carrier at rf_out between pulses. The pulse
bench reads it as carrier_mv, the mean envelope from 6.5 to 7.5 ns after
each + or - edge, after the pulse has died and before the next edge's
steering. It is 0.66 mV at slow, 0.30 mV at typical, 0.15 mV at fast and
0.86 mV at slow_fast_rc (extracted core, CI of 1f31039). As a steady tone
into 50 ohm, 0.86 mV is -51.3 dBm. It is a line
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

The benches open with two h slots, pulses that are sent and not read
(the pulse, match and stress patterns begin h,h,w). With two off slots
there instead, the first judged slot started 1.22 K (typical) and 1.33 K
(fast) away from the long train, because from the start to the warm-up
pulse the circuit was off for 18 ns. With the h slots every judged slot
starts within 0.042 K (typical) and 0.031 K (fast) of the long train
(scratch copies of the pulse and match decks that save the six thermal
nodes, nominal, extracted core). The match bench also pairs only pulses
whose three slots before them were on and off alike.

### Figures with self-heating

Every row in Results runs with self-heating on and the thermal start.
Self-heating costs little run time: one nominal match run (four LO
phases, as the bench then ran, one thread) took 335 s at fast against
312 s with selft=0, run side by side. With the turn at the top of the bell the peak hardly moves with the
b devices' rise: the b devices run about 5 K over the a devices, which
shifts the pairs' effective r by about 0.16, and at the top the bell
changes by about 1 % for that, against 8 % on its slope where the old
design turned. The sign-independent part grew with self-heating (0.39 to
0.76 % at typical, match bench, nominal), which we have not explained
(doc/failures.md).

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

The model reads 5 to 7.5 % high on the peak with the transistors' width
(CI of 1f31039). We think the rest is the pairs' 4 GHz split through the
1 kohm a-base impedance, which a quasi-static pair law cannot hold. The
block decks hold the core's npn13G2 at the die's temperature, because a
DC split would heat them to its own steady state, which a 1 ns pulse never
reaches (with self-heating in the splits the model read 16 % high). The model's own peak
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
thermal nodes at their state in a train of pulses (benches/thermal.inc)
and open with two h slots, pulses that are sent and not read (section
Self-heating).

| Bench | Stimulus | Figures |
|---|---|---|
| pulse | two h slots, a warm-up +, then + + - - 0 + 0 - | symbol_errors, peak_mv, bw10_mhz, sigma_ns, gauss_corr, zero_slot_db, supply_mw, mirror_headroom_mv, tail_min_ma, carrier_mv, edge_glitch_mv |
| match | two h slots, a warm-up +, then + - + - 0 + - 0 -, at one LO phase and one mismatch sample a run: 135 degrees for the seeded rows, 0, 45, 90 and 135 for the nominal rows turn_ring_nominal and sign_common | amp_mismatch_pct, centroid_skew_ps and sign_common_pct, worst over pairs of + and - of mirrored predecessor (+ after + against - after -, + after - against - after +, + after 0 against - after 0) and like on/off history over the three slots before (signoff takes the worst over phases and seeds); peak_min_mv |
| lo_off | en = 0, clock and triangle running | lo_leak_dbm, the DFT of rf_out at 3993.6 MHz over 64 LO cycles |
| stress | two h slots, a warm-up +, then + - 0 at vdd = 1.575 V | vce_max_v over every npn13G2 (only when every symbol was right), icnx_max_ma |
| startup | trigen and its loads on vdd ramps of 10 ns, 1 us and 100 us | failed_starts |
| ptat_loop, ctat_loop | double injection into each loop of trigen, at its operating point with its real loads | gain_peak_db; phase_margin_deg |
| trigen_ramp | trigen with the mixer and driver as loads, pairs drawing base current as in a + pulse | r_rest, r_peak, dwell_ns, slope_rpns, t_start_ns, t_top_ns, t_rest_ns, voff_p, voff_n, ib_mix_ua, ib_drv_ua |
| abase_loop | the core at the pulse's peak in the mixer with the driver, each a base driven in turn with the collectors free and held | gain_db, the largest loop gain from 2 to 8 GHz through the a bases; gain_lo_db, phase_lo_deg at 3993.6 MHz |
| steer_xfade | ctrl and steer driving the mixer with its LO running, bases held at rest, every transition between +, - and 0 | xfade_min_ns, settle_max_ns, dip_max_mv, clka_delay_ns, steer_errors |
| core (mixer_core's configuration) | the core in the mixer, bases at the window centre, g_pos against g_neg | core amp_mismatch_pct |
| tanks (mixer_core's configuration) | small-signal currents into out_p and out_n with the driver attached | each tank's centre, impedance and width, the driver's gain |

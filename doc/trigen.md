# trigen: the triangle and the bias, as simulated

Schematic figures from `signoff sim signoff/abipulse.toml trigen_ramp
--corner C` (and `crossings/abipulse.toml` for the three crossings that are
not corners of abipulse.toml), benches/trigen_ramp.sp: trigen with the
mixer and the driver as its loads, the pairs drawing base current as in a
+ pulse, no LO. Run on commit 6c3fe13 (turn detector with qr1's collector
on R_c, DR-39; C_x 11.9 um), schematic trigen and driver, extracted core.
r is (bp_a - bn_b) in units of 2kT/q at the corner's temperature; the
dwell is the time with r above -0.3.

| Figure | slow | typical | fast | slow_fast_rc | fast_slow_rc | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|---|---|
| r at rest (r_rest) | -4.48 | -4.81 | -5.15 | -4.45 | -5.27 | -4.94 | -4.72 |
| r at the top (r_peak) | -0.100 | -0.079 | -0.060 | -0.066 | -0.139 | -0.110 | -0.059 |
| dwell, r above -0.3 (dwell_ns) | 0.85 | 0.72 | 0.62 | 0.93 | 0.52 | 0.80 | 0.64 |
| slope, r from -3 to -1, per ns | 3.28 | 3.95 | 4.62 | 4.40 | 3.48 | 3.71 | 4.24 |
| clk_a edge to r = -3 (t_start_ns) | 1.84 | 1.57 | 1.36 | 1.39 | 1.85 | 1.81 | 1.35 |
| clk_a edge to the top (t_top_ns) | 3.21 | 2.73 | 2.36 | 2.61 | 2.98 | 3.03 | 2.43 |
| clk_a edge to rest again, r < -4.2 (t_rest_ns) | 5.13 | 4.20 | 3.50 | 4.11 | 4.44 | 4.80 | 3.65 |
| Voff of pair P / N at the top | 1.08 / 1.03 | 1.07 / 1.04 | 1.07 / 1.06 | 1.07 / 1.01 | 1.10 / 1.09 | 1.12 / 1.08 | 1.03 / 1.02 |
| ib_mix, uA | 283 | 311 | 348 | 345 | 286 | 284 | 344 |
| ib_drv, uA | 384 | 501 | 644 | 463 | 559 | 394 | 564 |
| qr1's Vbc at rest (vbc_qr1_rest), V | 0.093 | 0.123 | 0.163 | 0.093 | 0.167 | 0.105 | 0.147 |
| r where trip rises through vdd/2 (r_trip) | -0.43 | -0.38 | -0.35 | -0.26 | -0.57 | -0.42 | -0.35 |

Against the PMOS-diode detector (f45629e, and e49eb3e rerun here): qr1's
Vbc at rest was +0.64 to +0.72 V; r_peak was -0.092 / -0.077 / -0.063
(slow / typical / fast), -0.067, -0.122, -0.098, -0.061 at the other four
cases, the dwell 0.96 / 0.76 / 0.61, 0.93, 0.61, 0.94, 0.64 ns. The ramp
now turns (x at its lowest) as early or earlier at all seven cases: 2.58 /
3.03 / 2.26 ns after the edge against 2.62 / 3.11 / 2.27 (scratch copies of
the bench with x and run saved).

How the top is made. The transconductor sends i into the a bases, and r is
-R_a i/2 over 2kT/q, so r = 0 is where i has died out. Near the top i
falls exponentially with x, by e for every kT/q that x falls (0.1 to 0.15
ns), and r follows it ever more weakly. The detector is a replica of the
transconductor at half its tail (qr1 against qr2, the same R_e), so qr1
carries i/2 exactly as qv1a does. Its collector det is loaded as qv1a's
is, by R_c = 1.00 kohm (R_a's geometry) from vdd: det rests 0.20 to 0.33 V
under vdd and x 0.11 to 0.16 V, so qr1 sits 0.09 to 0.17 V from
saturation's edge instead of 0.7 V into it. A common-gate pmos (xmcg) from
det into the trip node compares: its gate gb is the same device at I_b = 2
I_p under R_b = 3.4 R_c from vdd, so it passes more than the trip node's 2
I_p sink once R_c (i/2 + I_s) falls under I_b R_b (0.12 to 0.18 V), that
is once i/2 is under about 4.1 I_p (4.0 to 4.6 I_p at the seven cases, of
11.7 to 14.2 I_p at rest). The threshold is a ratio of resistors and of
I_p copies, and at rest xmcg passes 5 to 11 uA against the sink's 2.7 to
3.0 I_p (43 to 72 uA). One inverter squares trip into resetb, and the
latch turns the ramp. Trip rises through vdd/2 at r = -0.26 to -0.57,
resetb falls near r = -0.25, and x runs a few kT/q further before its
slope reverses, where r has all but stopped moving. The turn therefore
lands at r = -0.06 to -0.14 at every corner and crossing, and the top does
not follow the detector's delay, which varies with the MOS corner. What
the delay does set is the dwell, 0.5 to 0.9 ns.

Over ten mismatch draws of trigen (scratch copies of the bench with the
kit's mismatch sections) r_peak spans -0.093 to -0.127 at slow and -0.11
to -0.19 at fast_slow_rc; the PMOS-diode detector gave -0.080 to -0.116
and -0.09 to -0.18 on the same draws.

The PMOS-diode detector it replaces (f45629e to e49eb3e) held det on a
diode-connected pmos and tripped when a 0.9 copy of it fell under about
3 I_p (xmtn, 2 I_p by ratio); det sat 0.79 to 0.85 V under vdd, so qr1
stood at Vbc = +0.64 to +0.72 V, in saturation, with 0.65 uA of base
current against qv1a's 0.36 uA at fast (DR-39). Its trip node fell through vdd/2 at
r = -0.32 to -0.33 at slow, typical and fast.

The earlier detector compared a PTAT copy of qv2's current (I_T - i)
against a reference and tripped near r = -2.6. Its delay after the trip
was 0.5 to 0.9 ns on the steep part of the ramp, so the top landed at
-0.29 / -0.48 / -0.71 (slow / typical / fast) and -1.02 at fast_slow_rc.
The bell then peaked on its slope, where the peak followed every shift of
r: the turn's timing, the pairs' offsets over mismatch and the b devices'
self-heating (doc/failures.md).

The ramp is 60 % steeper than it was (C_x 11.9 um square, 0.21 pF, from 16
um), because the dwell widens the pulse: with the slope raised by 20 %
sigma at slow read 0.91 ns, and it takes this slope to hold sigma at slow
under 0.85 ns (pulse bench at slow: 0.83 ns, bw10 609 MHz with the PMOS-
diode detector; 0.79 ns and 640 MHz with qr1 on R_c, 6c3fe13, whose dwell
at slow is 0.1 ns shorter). The ramp's start is delayed by about 0.6 ns
(10 kohm and 70 fF ahead of the edge detector, the same R and C as the
ramp), so that the pulse rises clear of the steering's handover at the
edge.

The PTAT core's loop gain (ptat_loop bench, Middlebrook's double
injection) is -9.76 dB at typical, its peak at low frequency, as the hand
figure 1/(1 + ln 8) says. Start-up (startup bench) at typical: all three
ramps start; with the planted fault (start-up source unconnected,
tests/faults/startup_unconnected.patch) the 10 ns ramp does not start
(ib_drv 6 uA) while the 1 us and 100 us ramps start on leakage
(failed_starts 1, typical, run in a copy of the project).

## The CTAT loop

ib_mix's CTAT part comes from a Vbe-over-R loop: q5 at I_p holds e5 at
its Vbe, m12 turns q5's collector voltage (c5) into a current, and the
PMOS pair m15/m13 returns it to e5 through R_c. The loop has 62 to 64 dB
of gain at low frequency. Its dominant pole is at c5 and its second pole
at d12, where three 100/0.5 um PMOS gates and m13's Miller capacitance sit
on 1/gm of m15. With 1 pF at c5 the loop crossed 0 dB right on that second
pole, so we raised c5 to 3 pF, which puts the crossover at about a third of
it. More source degeneration on m12 (3.3 kohm instead of 1 kohm) gives a
similar crossover, but it lifts c5 by 0.47 V and the loop gain at slow fell
to 35 dB in the same runs, so we kept the capacitor.

The ctat_loop bench (benches/ctat_loop.sp) breaks the loop between c5 and
m12's gate, which trigen brings out as the ports c5 and g12, and measures
it by Middlebrook's double injection with the mixer and the driver as
loads. It prints no margin unless ib_mix is within 25 % of 300 uA, the
gain at 1 Hz is positive with a phase near zero, and |T| crosses 0 dB.
Figures from `signoff sim signoff/abipulse.toml ctat_loop --corner C`
(schematic), before and after the change of c5:

| Corner | ib_mix, uA | gain at 1 Hz, dB | crossover, MHz (1 pF / 3 pF) | phase margin, deg (1 pF / 3 pF) |
|---|---|---|---|---|
| tt | 310.9 | 63.3 | 196.5 / 81.2 | 32.3 / 63.3 |
| slow | 282.9 | 61.8 | 173.3 / 68.2 | 38.5 / 67.8 |
| fast | 347.7 | 64.0 | 221.1 / 96.0 | 26.0 / 58.2 |
| slow at 1.575 V (`--at vdd=1.575`) | 283.8 | 63.9 | 180.0 / 71.6 | 37.1 / 66.9 |
| fast at 1.425 V (`--at vdd=1.425`) | 343.9 | 62.5 | 213.4 / 91.9 | 27.2 / 59.2 |

The before column of the two crossing cases comes from the same deck run
by hand on signoff's netlist with the old capacitor. The capacitor moves
no operating point. Run right after the change, before the changes of
doc/margin.md, ptat_loop (-9.76 / -9.66 / -10.92 dB), startup (no failed
start), trigen_ramp (ib_mix 311 / 283 / 348 uA and every other figure of
the first cut) and pulse at tt (peak 91.3 mV, bw10 746 MHz, gauss_corr
0.9993, 21.5 mW) printed the figures they printed before, at tt / slow /
fast. The changes of doc/margin.md leave the loop's figures as they are.

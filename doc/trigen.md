# trigen: the triangle and the bias, as simulated

Schematic figures from `signoff sim signoff/abipulse.toml trigen_ramp
--corner C` (and `crossings/abipulse.toml` for the three crossings that are
not corners of abipulse.toml), benches/trigen_ramp.sp: trigen with the
mixer and the driver as its loads, the pairs drawing base current as in a
+ pulse, no LO. Run on commit f45629e (turn detector on the replica,
C_x 11.9 um). r is (bp_a - bn_b) in units of 2kT/q at the corner's
temperature; the dwell is the time with r above -0.3.

| Figure | slow | typical | fast | slow_fast_rc | fast_slow_rc | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|---|---|
| r at rest (r_rest) | -4.44 | -4.75 | -5.08 | -4.39 | -5.23 | -4.89 | -4.67 |
| r at the top (r_peak) | -0.092 | -0.076 | -0.061 | -0.068 | -0.119 | -0.097 | -0.060 |
| dwell, r above -0.3 (dwell_ns) | 0.99 | 0.78 | 0.62 | 0.95 | 0.62 | 0.96 | 0.65 |
| slope, r from -3 to -1, per ns | 3.24 | 3.90 | 4.57 | 4.34 | 3.44 | 3.65 | 4.19 |
| clk_a edge to r = -3 (t_start_ns) | 1.82 | 1.56 | 1.35 | 1.38 | 1.83 | 1.80 | 1.34 |
| clk_a edge to the top (t_top_ns) | 3.31 | 2.77 | 2.36 | 2.63 | 3.04 | 3.09 | 2.44 |
| clk_a edge to rest again, r < -4.2 (t_rest_ns) | 5.29 | 4.28 | 3.52 | 4.16 | 4.54 | 4.97 | 3.68 |
| Voff of pair P / N at the top | 1.04 / 0.99 | 1.03 / 1.00 | 1.04 / 1.02 | 1.02 / 0.97 | 1.07 / 1.05 | 1.08 / 1.03 | 1.00 / 0.98 |
| ib_mix, uA | 283 | 311 | 347 | 345 | 285 | 284 | 344 |
| ib_drv, uA | 378 | 494 | 639 | 455 | 554 | 388 | 563 |

How the top is made. The transconductor sends i into the a bases, and r
is -R_a i/2 over 2kT/q, so r = 0 is where i has died out. Near the top i
falls exponentially with x, by e for every kT/q that x falls (0.1 to
0.15 ns), and r follows it ever more weakly. The detector is a replica of
the transconductor at half its tail (qr1 against qr2, the same R_e), so
qr1 carries i/2 exactly as qv1a does. Its collector sits on a PMOS diode,
and a copy of that diode against I_p pulls the trip node down once i/2 has
fallen under about 2 I_p. Two inverters square that into resetb, and the
latch turns the ramp. By then r is about -0.4, and x runs a few kT/q
further before its slope reverses, where r has all but stopped moving. The
turn therefore lands at r = -0.06 to -0.12 at every corner and crossing,
and the top does not follow the detector's delay, which varies with the
MOS corner. What the delay does set is the dwell, 0.6 to 1.0 ns.

The earlier detector compared a PTAT copy of qv2's current (I_T - i)
against a reference and tripped near r = -2.6. Its delay after the trip
was 0.5 to 0.9 ns on the steep part of the ramp, so the top landed at
-0.29 / -0.48 / -0.71 (slow / typical / fast) and -1.02 at fast_slow_rc.
The bell then peaked on its slope, where the peak followed every shift of
r: the turn's timing, the pairs' offsets over mismatch and the b devices'
self-heating (doc/failures.md).

The ramp is 60 % steeper than it was (C_x 11.9 um square, 0.21 pF, from
16 um), because the dwell widens the pulse: with the slope raised by 20 %
sigma at slow read 0.91 ns, and it takes this slope to hold sigma at slow
under 0.85 ns (pulse bench at slow: 0.83 ns, bw10 609 MHz). The ramp's
start is delayed by about 0.6 ns (10 kohm and 70 fF ahead of the edge
detector, the same R and C as the ramp), so that the pulse rises clear of
the steering's handover at the edge.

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

# trigen: the triangle and the bias, as simulated

Schematic figures from `signoff sim signoff/abipulse.toml trigen_ramp
--corner C` (benches/trigen_ramp.sp: trigen with the mixer and the driver
as its loads, the pairs drawing base current as in a + pulse, no LO), run
on the design as committed with this file (detector reference xmth
16 um, doc/margin.md). r is (bp_a - bn_b) in units of 2kT/q at the
corner's temperature.

| Figure | slow | typical | fast | Design |
|---|---|---|---|---|
| r at rest (r_rest) | -4.40 | -4.72 | -5.06 | -4.4 |
| r at the top (r_peak) | -0.29 | -0.48 | -0.71 | 0 |
| slope, r from -3 to -1 (slope_rpns), per ns | 2.03 | 2.47 | 2.95 | 2.1 (plan, 2.8 ns rise) |
| clk_a edge to r = -3 (t_start_ns) | 1.25 | 1.12 | 1.01 | |
| clk_a edge to the top (t_top_ns) | 2.83 | 2.28 | 1.86 | 3.1 (architecture 7) |
| clk_a edge to rest again, r < -4.2 (t_rest_ns) | 5.26 | 3.94 | 3.02 | at rest by 7.3 of 8.01 ns |
| time with r above -1 (width_r1_ns) | 1.25 | 0.73 | 0.35 | 0.95 (2.1 /ns) |
| Voff of pair P at the top (voff_p) | 1.05 | 1.04 | 1.04 | 1.0 |
| Voff of pair N at the top (voff_n) | 1.00 | 1.01 | 1.03 | 1.0 |
| ib_mix, uA | 283 | 311 | 348 | 300, flat V over rppd |
| ib_drv, uA | 378 | 494 | 640 | 500, PTAT |

What these say:
- The top stops short of r = 0 by 0.29 to 0.71. The turn comes from the
  detector's delay after it trips near r = -2, and that delay is longest
  at slow, where the ramp also dwells longest near the top. The
  reference is set so that the slow corner turns at r = -0.29: with
  18 um it turned at -0.18 / -0.31 / -0.51 (slow / typical / fast), which
  left bw10 at slow at 524 MHz (doc/margin.md). At r = -0.71 (fast) the
  bell's peak f(r) is 20 % under f(0), which the fast corner's peak shows.
- The slope moves -17 % at slow and +20 % at fast against typical, about
  what R C alone gives (+-20 %, architecture 1); the first cuts, with a
  vss-referred rest clamp, moved -28 / +41 % (doc/failures.md). The
  pulse bench's bw10 is 574 MHz at slow, against a 500 MHz row.
- The ramp starts 1.0-1.25 ns after the clk_a edge: x first falls from
  the clamp (vcl) to where i leaves I_T, which gives the steering its
  time (it settles within 1.2 ns of prf_clk, doc/steer.md).
- The triangle is back at rest 2.7 ns before the next edge at slow.
- ib_mix moves -9 % / +12 %: flatter than ib_drv (PTAT, -23 % / +28 %),
  the rest is the rppd corner (wcs +10 % R at slow).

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

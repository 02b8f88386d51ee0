# trigen: the triangle and the bias, as simulated

Schematic figures from `signoff sim signoff/abipulse.toml trigen_ramp
--corner C` (benches/trigen_ramp.sp: trigen with the mixer and the driver
as its loads, the pairs drawing base current as in a + pulse, no LO), run
on 2026-12-22 on the design as committed with this file (after the
rest clamp became a pair against vcl). r is
(bp_a - bn_b) in units of 2kT/q at the corner's temperature.

| Figure | slow | typical | fast | Design |
|---|---|---|---|---|
| r at rest (r_rest) | -4.41 | -4.73 | -5.06 | -4.4 |
| r at the top (r_peak) | -0.18 | -0.31 | -0.51 | 0 |
| slope, r from -3 to -1 (slope_rpns), per ns | 2.04 | 2.47 | 2.96 | 2.1 (plan, 2.8 ns rise) |
| clk_a edge to r = -3 (t_start_ns) | 1.25 | 1.12 | 1.01 | |
| clk_a edge to the top (t_top_ns) | 3.01 | 2.41 | 1.96 | 3.1 (architecture 7) |
| clk_a edge to rest again, r < -4.2 (t_rest_ns) | 5.58 | 4.17 | 3.20 | at rest by 7.3 of 8.01 ns |
| time with r above -1 (width_r1_ns) | 1.58 | 0.97 | 0.57 | 0.95 (2.1 /ns) |
| Voff of pair P at the top (voff_p) | 1.05 | 1.04 | 1.04 | 1.0 |
| Voff of pair N at the top (voff_n) | 1.00 | 1.01 | 1.03 | 1.0 |
| ib_mix, uA | 283 | 311 | 348 | 300, flat V over rppd |
| ib_drv, uA | 378 | 494 | 639 | 500, PTAT |

What these say:
- The top stops short of r = 0 by 0.18 to 0.51: the pairs' base
  currents through R_a (the bench's loads) and the detector turning
  early at fast. At r = -0.51 the bell's peak f(r) is 11 % under f(0).
  The turn is set early on purpose: a later one widened the top at slow
  (1.77 ns above r = -1 against 1.40, before the steering's 0.25 ns
  crossfade was added) and cost bandwidth there.
- The slope moves -17 % at slow and +20 % at fast against typical, about
  what R C alone gives (+-20 %, architecture 1); the first cuts, with a
  vss-referred rest clamp, moved -28 / +41 % (doc/failures.md). The
  pulse bench's bw10 is 524 MHz at slow, against a 500 MHz row.
- The ramp starts 1.0-1.25 ns after the clk_a edge: x first falls from
  the clamp (vcl) to where i leaves I_T, which gives the steering its
  time (it settles within 1.2 ns of prf_clk, doc/steer.md).
- The triangle is back at rest 2.4 ns before the next edge at slow.
- ib_mix moves -9 % / +12 %: flatter than ib_drv (PTAT, -23 % / +28 %),
  the rest is the rppd corner (wcs +10 % R at slow).

The PTAT core's loop gain (ptat_loop bench, Middlebrook's double
injection) is -9.76 dB at typical, its peak at low frequency, as the hand
figure 1/(1 + ln 8) says. Start-up (startup bench) at typical: all three
ramps start; with the planted fault (start-up source unconnected,
tests/faults/startup_unconnected.patch) the 10 ns ramp does not start
(ib_drv 6 uA) while the 1 us and 100 us ramps start on leakage
(failed_starts 1, typical, run in a copy of the project).

# abipulse: the project's review table

One row per finding of the plan's review ("abipulse plan review", findings
DR-1 to DR-15 and its "also noted" list, and of its later findings DR-16
and DR-20 so far) and of the second review of the
plan (issue 4; the issue asks for doc/design_review.rst, the project keeps
its one review table here instead). Each row names the bench, test or run
that shows the finding closed, and its status on 2026-12-22. "Met" means
met on the schematic by the run named, at the corners named; the core is
not drawn yet (signoff/pending, mixer_core_layout), so no figure here is
extracted. Figures are from the whole CI run of commit 94b7f5d
(`.ci/run` on a clean clone, `signoff run signoff/abipulse.toml`, verdict
SIGNOFF OPEN) unless a row names another run; the README's table has the
same run's rows.

| Finding | What shows it | Status |
|---|---|---|
| DR-1 Off/on hand-over rings the tank | pulse bench: zero_slot_db, symbol_errors (0 slots after - and before +) | met: symbol_errors 0 at every corner, zero_slot_db -33.1 (slow), -34.3 (tt), -29.8 (fast); single-direction triangle with rest at r = -4.4..-5.1 (doc/trigen.md). The steering crossfade is 0.28-0.48 ns, not the plan's 0.75 ns (doc/steer.md; pending: steer_crossfade); its effect is in these figures |
| DR-2 Sign read against the LO phase | tests/test_measure_pulse.py, cases sign_phase_90 and sign_phase_250 (both signs) | met: the tests pass (make test) |
| DR-3 Degenerated mirror's headroom | pulse bench: mirror_headroom_mv at every corner | met: 117 mV (slow), 208 mV (tt), 286 mV (fast); LO tap to 0.1 V at the gate (mixer.sp) |
| DR-4 Centroid definition | tests/test_measure_match.py and the case late_step (Gaussian plus a late step; amplitude and energy centroids differ) | met: the tests pass |
| DR-5 Bandwidth budget and the tank | pulse bench: bw10_mhz at slow | met: 524 MHz at slow (row 500), 746 tt, 1030 fast; loads of loaded Q 3. The block bench of loads and driver at both capacitor corners is not built (pending: dr5_loads_bench) |
| DR-6 Mirror saturation, PTAT I_B | pulse bench: mirror_headroom_mv, tail_min_ma at every corner; trigen_ramp: ib_mix | met: tail_min_ma 0.96 (slow), 1.33 (tt), 1.84 (fast) mA; ib_mix from a flat voltage over rppd, 283 / 311 / 348 uA slow / typical / fast (trigen_ramp runs, doc/trigen.md) |
| DR-7 Centroid at slow | match bench at slow with 10 seeds (row centroid_skew) | met: 6.99 ps worst at slow (row 20 ps) |
| DR-8 Output LC at slow | pulse bench at slow: peak_mv, bw10_mhz | met: 85.6 mV and 524 MHz at slow; the crossings run (passives against transistors) is not built (pending: dr8_crossings) |
| DR-9 Steering edges and the match pattern | match bench (+ - + - 0 + 0 -, like predecessors), pulse zero_slot_db | met: amp_mismatch 1.82 % worst of 30 draws (slow), skew 6.99 ps; steer_xfade block bench prints every transition (doc/steer.md) |
| DR-10 vddl low against vdd high | stress bench at slow (vdd 1.575 V, vddl 1.08 V): vce_max_v only with every symbol right | met: every symbol right and vce_max 1.233 V at slow, 1.261 V at fast |
| DR-11 Mirror headroom and the gate crest | pulse bench: mirror_headroom_mv > 0 at slow | met: 117 mV at slow |
| DR-12 ICMAX and Nx | stress bench: icnx_max_ma (collector current per Nx: pairs, dump, follower) | met: the largest is the follower's, 1.12 mA per Nx at fast, 0.98 typical, 0.80 slow, against ICMAX 3.5 mA; pair devices are Nx = 8. trigen's npn13G2 (under 0.5 mA each) are not in icnx |
| DR-13 Bandwidth through the RF path | as DR-5 | as DR-5 |
| DR-14 Centroid and amplitude over 30 draws; error budget by device group | match bench, 10 seeds x 3 corners (rows amp_mismatch, centroid_skew) | met: 1.82 % and 6.99 ps worst of 30. The error budget by device group (mm_ok) is not built (pending: dr14_error_budget) |
| DR-15 Ramp-direction skew from pair offsets | match bench with seeds; pulse bench's per-pulse centroid from its own edge | met: the triangle always runs the same way; skew 6.99 ps worst of 30 draws |
| Also: self-heating history | none: the pairs carry selft=0 (the kit's self-heating node stalls at zero current) | not simulated; stated in mixer_core.sp (pending: self_heating) |
| Also: CI time | closing note of each issue: CI wall time and one whole-circuit transient | CI 2076 s (34.6 min) on 8 cores; one pulse transient (11 PRF slots, typical) 76 s on one thread |
| Also: timing margin at slow | trigen_ramp: t_rest_ns at slow | met: at rest 5.58 ns after the clk_a edge, 2.4 ns before the next (trigen_ramp, slow, doc/trigen.md) |
| Also: off-state leakage | lo_off bench (row lo_leak_off) | met: -71.5 dBm worst of 30 draws (fast; row -45) |
| DR-16 Extraction takes peak_out under 80 mV at slow | pulse bench at slow, schematic, and with the extraction stand-in (35 fF on out_p, 1 fF out_p to each a base) in a scratch copy | schematic margin made: 92.1 mV and 574 MHz at slow (from 85.6 mV, 524 MHz), 87.9 mV with the stand-in (doc/margin.md). The extracted core is not drawn yet (pending: mixer_core_layout) |
| DR-20 The Vbe-over-R loop's phase margin | ctat_loop bench (row ctat_loop) | met: 67.8 / 63.3 / 58.2 degrees at slow / typical / fast with c5 = 3 pF, 38.5 / 32.3 / 26.0 with 1 pF (doc/trigen.md) |
| Second review, case 1: the turn's ring on both signs, one LO phase | match bench at LO-to-prf_clk phases 0, 45, 90, 135 degrees, worst reported; trigen's smooth turn; project row turn_ring_nominal | fixed: 0.97 % before, 0.28 % after (nominal, worst phase, tt, `signoff sim ... match --corner tt --samples 0`); 0.38 % in the CI run; see below |

Second review, case 1, in short: a sharp turn of the triangle reverses
the slope of the baseband current on out_p, which rings the tank at about
4 GHz with a sign that does not follow the data, so it adds to one polarity
and takes from the other by an amount that depends on the LO's phase at
the turn; a bench at one phase can miss it. Now: trigen's top is rounded
by its transconductor (r above -1 for 1.1 ns, typical) and the bases' RC;
the ramp current moves between its two paths over 0.25 ns (an RC on the
steering gates), so the slope reverses smoothly; the match bench runs the
whole pattern at four LO phases and reports the worst; the project row
turn_ring_nominal holds the nominal (no device mismatch) figure under 1 %
at typical. The case held: with the latch's sharp edge the nominal
mismatch was 0.97 % worst and 0.14 % best over the four phases; with the
smooth reversal it is 0.28 % worst (`signoff sim signoff/abipulse.toml
match --corner tt --samples 0`, before and after; doc/failures.md).

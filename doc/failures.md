# Design failures

One section per block: what failed, its cause and its fix.

## measure

- **Figures printed before a later failure.** measure.pulse printed each
  figure as soon as it was computed, so a file with hr_p but no hr_n
  printed the shape figures and then exited 1: a failed run left figures
  on stdout that a reader could take for a result. Cause: printing while
  measuring. Fix: measure.cli.Figures gathers every figure (refusing
  non-finite ones) and prints them together once all are measured; the
  only figure printed before a non-zero exit is symbol_errors in match and
  stress, which is the reason for the exit. Shown by
  test_optional_column_without_its_partner_fails.
- **The one-period boxcar does not null the 2 f_LO term of a pulse.** For a
  moving envelope it leaves a ripple of |a'| / (2 w) at 2 f_LO, whatever
  the boxcar's length (1.8 % of the peak for sigma 0.66 ns); an exact
  Gaussian then correlates at 0.99989, not 1. Cause: the definition
  (architecture section 10, the brief's boxcar). Not changed: it is below
  the test bound (0.999) and far below the row (0.98), and it is the same
  for + and - pulses; stated in doc/measure.md.

## mixer_core

- **Pairs at Nx = 4 split 0.81 : 0.19, not tanh(1)'s 0.88 : 0.12.** At
  3 mA the emitter and base resistances of an Nx = 4 npn13G2 (about
  30 ohm / Nx) took 14 mV of the 51.7 mV offset. Cause: the plan's Nx
  counted only Vbe and ICMAX. Fix: Nx = 8 for every pair device (split
  0.84 : 0.16), which also halves the ICMAX stress at fast (DR-12) and
  lowers Vbe for the headroom. Run: a plain ngspice run of the core with
  ideal base sources, typical, before the first whole-circuit bench (not
  kept).
- **The LO gain halved once trigen drove the bases (57 mV at rf_out, not
  about 100).** The a devices' collector-base capacitance (15 fF at Nx = 8,
  from an .ac run of one device) carried out_p's swing back into bp_a and
  bn_a, which trigen drives through 1 kohm with 90 fF to top: about 25 mV
  of LO on the bases, against the pairs. Cause: the first cut was tried
  with ideal base sources only. Fix: neutralisation, an equal cmim from
  out_n (which swings in antiphase) to each a base; bp_b, which is static,
  got 2 pF and a quarter of the resistance. Run: `signoff sim
  signoff/abipulse.toml pulse --corner tt`, schematic: peak_mv 56.3 before,
  92.6 after.
- **Double injection at a pin of the core does not open the a-base
  loop.** Broken at the core's out_p pin or at its bp_a pin, the loop gain
  read -30 and -20 dB at typical and moved by less than 4 dB between a
  0.5 um and a 3.7 um neutralisation cmim. Cause: Cbc, the cmim and the
  pair's base are one net inside the extracted core, so the whole loop
  stays on one side of any pin and the probe sees only the paths round the
  core. Fix: benches/abase_loop.sp drives the a bases and compares their
  admittance with out_p and out_n free and held at AC ground. Its T follows
  the cmim, and |1 + T| gives the pulse's loss at a 2.5 um cmim to within
  2 points. Runs: scratch decks made from the core bench's tt deck,
  extracted core (doc/margin.md).
- **A neutralisation trimmed to zero residual loses the crossing's peak.**
  A 2.5 um cmim leaves -1.0 and -1.7 fF at typical, but the pulse's peak
  falls by 9 to 10 %, to 76.1 mV at slow_fast_rc against the 80 mV of
  peak_crossing, for a loop gain only 0.6 dB lower at the worst corner.
  Cause: the over-neutralisation's positive feedback is part of the peak
  (Re T about -0.15 at typical). Not kept: the cmim stays at 3.1 um, where
  the loop row holds with 4.5 dB to spare. Runs: `signoff sim
  signoff/abipulse.toml pulse --corner C` with the cmim edited in the
  schematic and the merged extraction (doc/margin.md).
- **One seed of ten at slow sent a 77.6 mV pulse (peak_min_seeds, 80 mV),
  against 101.7 mV nominal.** Cause: the kit draws one 10 % (one sigma)
  area factor per npn13G2 instance whatever its Nx, so each Nx = 8 pair
  device carried one full-size draw, and the peak is steep in the pairs'
  offsets, which the a/b area ratio shifts. It was traced on
  seed 9's match deck (extracted core, slow, LO phase 0) by switching
  mismatch off group by group from the end of the draw order backwards:
  77.4 mV with the driver off, 96.5 mV with the core's six npn13G2 off as
  well, 96.6 mV with the whole core off, 96.3 mV with the mixer's passives
  off too and 101.9 mV with trigen off as well. Within the core qnb's draw
  alone (area 0.787) cost 11.3 mV (88.7 mV with it nominal). qpa, qpb and
  qna drew 0.944, 1.070 and 1.090. The neutralisation is not the cause:
  with a 2.5 um cmim seed 9 still gave 76 % of nominal. On a netlist edit
  (not drawn) the six core devices split into 8 x Nx = 1 gave -10.6 % to
  +2.4 % about nominal over seeds 1 to 10 at slow (least 90.2 mV), and 4 x
  Nx = 2 gave 85.8 to 105.1 mV. Fix: each pair device is eight Nx = 1
  units, drawn as a common-centroid array (doc/mixer_core.md). The match
  bench at slow (`signoff sim signoff/abipulse.toml match --corner slow
  --samples 10 -j 3`, extracted core, commit ae19943) now gives 87.1 to
  103.7 mV against 98.8 mV nominal (-11.8 % to +5.0 %), seed 9 92.0 mV.
  With the same group switching (phase 0, scratch decks made from that run
  with tools/budget.py's draw keepers), seed 10 gives 87.1 mV, 91.3 with
  the pairs off, 91.7 with the whole core off and 98.8 with trigen off as
  well. Seed 9 gives 92.0, 94.7, 94.4 and 100.0. trigen's draws are now
  the larger part of the least peak, and all of seed 9's bw10_min (512.9
  MHz, 599.3 with trigen off).

## mixer_core layout

- **Vias off the 5 nm grid.** The first GDS failed DRC with 1,272
  via2_drw_Offgrid markers. Cause: via arrays were centred in their metal
  in floating point. Fix: the script snaps every array to the 5 nm grid.
- **Two via arrays on one landing.** Where a pair's emitter strap and a
  switch's riser of the same tail share a track, both drew Via3 arrays on
  their own pitch, and the overlapping cuts failed V3.a (138 markers).
  Cause: one array per strap. Fix: the shared landings (qpa and xs4 on
  tp, qna and xs3 on tn, the mirror's row B and xs4 and xs3 on dn and dp)
  get the switch's array only.
- **Left-hand switch risers drawn on the right.** LVS found the tails and
  dp unmatched, with floating source/drain nets at the switches. Cause: the
  mirrored riser ranges were negated for the left half too. Fix: negate
  them only for the right half.
- **P and N units in one column coupled the tails.** The first array put
  the b units of the other pair under the a units, so each a unit's
  emitter lane ran 0.28 um from the other tail's b strap for about 10 um.
  The extraction gave 57.8 fF from tp to tn (12.0 fF on the quad). Fix:
  each column holds one pair's a and b units, 23.4 fF. Runs: `make
  extract`, the Cw lines of build/extracted/mixer_core.spice summed by
  net (scratch script).
- **signoff without -j took eight cores.** `signoff run
  signoff/mixer_core.toml` ran eight ngspice runs at once on this host;
  it was stopped after a minute and rerun with `-j 3`. A later `signoff
  sim signoff/abipulse.toml lo_off --corner tt`, whose row has 10 samples,
  did the same for about a minute and a half. Every seeded run needs -j.

## extracted core in the whole circuit

- **A whole-circuit transient took 2.6 times as long on the extracted
  core.** Magic writes every MOS finger as a device of its own, so the
  core's 11 MOS came out as 261 (`signoff extract signoff/mixer_core.toml
  mixer_core`), and the pulse bench at tt took 206 s on one thread against
  78 s on the schematic. With about 1,600 slot-runs of whole-circuit
  transients in CI, that would have taken CI past an hour (the plan's
  review, DR-19). Fix: `make extract` merges the fingers that share all
  four nets back into one device of ng fingers, summing widths and
  junction areas side by side (tools/merge_fingers.py), and
  signoff/abipulse.toml simulates that netlist (87 s for the same run,
  peak_mv 89.9 against 85.4 mV finger by finger with self-heating on).
  The core's own configuration keeps Magic's netlist as it is. The
  merged device draws one mismatch sample, as the schematic's does, where
  the fingers averaged the kit's per-instance width and length draws.
- **The extraction dropped selft=0 on the core's npn13G2.** Magic writes
  geometry only, so the extracted pairs and dump ran with the kit's
  self-heating on, unlike the schematic. Fix: tools/merge_fingers.py
  carries selft from the schematic, device by device (the dump's two
  devices, which Magic numbers, are named back by their nets). The same pulse run at tt with self-heating on
  the six core devices gave peak_mv 88.3 against 89.9 mV (a scratch
  configuration, not kept).
- **The extraction gave the eight units of a device as one npn13g2 of
  nx = 8.** The first `make extract` of the drawn units stopped in
  tools/merge_fingers.py with xqpa2 to xqnb8 "not in the extraction".
  Cause: signoff's extraction writes the emitters of one set of nets as
  one device (its LVS compares those sums), so the units came out as four
  devices of nx = 8, which would again draw one area factor each. Fix:
  merge_fingers replaces each set of nets by the schematic's devices on
  those nets once the emitter counts agree, with their names, Nx and
  selft. The split comes from the schematic, since LVS cannot see it.
  signoff/mixer_core.toml still simulates Magic's netlist, where the core
  and tanks benches see one device of nx = 8 per pair. Its tanks bench
  reads out_n 10 MHz higher than the merged netlist, and core_amp_mismatch
  draws one area factor per pair device there.

## core bench

- **First run read 6.3 % mismatch at one seed, with r at +10.6.** The
  bench's stand-in for trigen's top node was a net named top, never joined
  to bn_b, so pair N's b base floated. Cause: a bench wiring slip. Fix:
  top is bn_b, as in trigen. The bench prints r_centre, voff_p and voff_n
  from the bases' own voltages, which is how it showed. Run: `signoff sim
  signoff/mixer_core.toml core --corner tt --schematic` (10 seeds), before
  the first commit of benches/core.sp.

## mixer loads and driver

- **A 75 ohm tank gave too little peak.** The first loads (75 ohm, loaded
  Q near 1.5) made the collector swing too small for 80 mV at slow. Fix:
  150 ohm (2.0 nH || 214 ohm rppd), loaded Q 3, the most that DR-5 allows.
  Run: the plain-ngspice core run above, typical.
- **The emitter follower at Nx = 4 had a gain of 0.77.** Its re and the
  base resistance against the 50 ohm load behind C1. Fix: Nx = 8 at 6 mA
  (12 sink fingers from ib_drv). Same run.

- **The operating point failed at fast for 3 of 10 mismatch draws.** The
  first whole CI run (`.ci/run`, 2026-12-22) lost match and lo_off at
  fast, samples 1, 8 and 10: 'The temperature limiting function received
  NaN', then gmin and source stepping failed. Cause: the follower's
  self-heating node (selft=1, the kit's default) in the Newton search.
  Fix: selft=0 on the follower, whose dissipation is steady; the three
  draws' operating points converge (lo_off decks of that run, op only).

- **Larger loads raised the +/- mismatch.** To gain peak at slow we tried
  2.2 nH || 237 ohm (loaded Q 3, 10 % more resistance): peak 90.9 mV at
  slow, but the nominal mismatch at typical rose from 0.38 % to 0.77 %
  (`signoff sim signoff/abipulse.toml match --corner tt --samples 0`;
  1.06 % at LO phase 90 degrees with the loads alone, scratch run). Cause:
  not found. It appears only between pulses that follow a pulse of the
  other sign, so it goes with the polarity change at the edge. Fix: the
  loads stay at 2.0 nH and 150 ohm; the peak comes from the LO tap and the
  tuning instead (doc/margin.md).

- **peak_out missed at the crossing slow_fast_rc: 75.1 mV on the extracted
  core** (`signoff sim crossings/abipulse.toml pulse --corner
  slow_fast_rc`). Cause: bcs R took 12 % off out_p's LO amplitude (tank
  rppd and LO terminations), and bcs C shrank C1, whose 2 GHz high-pass
  then passed 6 % less at 3993.6 MHz. The network also showed the emitter
  46 ohm against the follower's 11 ohm, so the driver's gain was only 0.74.
  Fix: C1 1.6 pF and L2 3.0 nH, an L-section that shows the emitter
  38 ohm and peaks near the band (drv_gain 0.83 to 0.86 at every case),
  with the tuning cmims re-trimmed: 84.6 mV there, 97.5 mV at slow
  (doc/margin.md).
- **i_lo at 0.750 I_B at slow on the extracted core.** The schematic gave
  0.73 with the 17/50 LO tap, and the extracted core took it to the limit
  (pulse bench at slow, the LO+ mirror replica's current read by a
  one-period DFT, scratch script). Fix: the tap at 16.5/50, 0.731 I_B,
  paid from the driver's new gain (doc/margin.md).

## trigen

- **A triangle rising for 2.8 ns (PW 5.6 ns, the plan) was too wide
  after the tanks.** With a stand-in triangle (ideal sources) the pulse
  came out at sigma 0.90 ns and bw10 539 MHz at typical, before the slow
  corner's 20 % and more. Cause: the plan's envelope budget (735 MHz) left
  too little for two tanks of loaded Q 3. Fix: a faster ramp, rest to top
  in about 2 ns (sigma 0.745 ns, bw10 649 MHz with the stand-in). Run: plain
  ngspice with a stand-in triangle, typical (not kept).
- **NMOS copies at 0.5 um ran 60 % over their ratio.** The bias diode sat in
  weak inversion (Vgs 0.38 V) and the copies whose drains sit near 1.4 V
  (the offset sinks, the ramp sink, the detector reference) gained from
  drain-induced barrier lowering: Voff came out 1.68, not 1.0. Fix: a
  second diode and copies at L = 2 um for the high drains, widths trimmed
  at typical; the tail (drain near 0.2 V) keeps L = 0.5 um. Run: trigen
  alone, operating point, typical (scratch deck).
- **The turn detector never fired.** Its reference copy's drain swing
  kicked the shared NMOS gate line through the drain-gate capacitance (a
  triode device of 272 um2), which raised the reference as det rose, and
  the comparison had too little current to move det quickly. Fix: the
  reference on its own diode, 1 pF on the other gate lines, a half-size
  PMOS copy of qv2's current, and a weak regenerative pmos on det. Run:
  trigen alone, transient, typical (scratch deck).
- **The rest clamp leaked the ramp.** A diode onto a 5.7 kohm resistor
  conducted 50 uA already 0.3 V under its clamp level, so x climbed back
  ever more slowly and the triangle missed the next edge. Fix: the diode
  onto an nmos diode (a decade per 150 mV). Same runs.
- **The top of the ramp is rounded over about 1 ns of r above -1, not
  0.25 ns.** The transconductor's degeneration is 0.2 V for the whole
  range (headroom at 1.425 V), so below i/2 = 30 uA it follows kT/q. Not
  changed: the pulse shape still correlates at 0.998-0.999 with a
  Gaussian and bw10 is met at every corner in the pulse runs; the turn
  time is faster where the top is rounder. Recorded in doc/trigen.md.
- **The ramp's slope moves -26 % at slow and +40 % at fast, not the plan's
  -17 / +23 % (R C alone).** The ramp current is PTAT over C_x, and the
  transconductor's gain in r per volt does not scale as 1/T. Consequence:
  bw10 at slow came out at 491 MHz on the first cut (`signoff sim ... pulse
  --corner slow`). Fix for now: C_x 10 % smaller (bw10 507 MHz at slow).
  Better, not done: the ramp current from the flat ib_mix reference, so
  that only R C moves it. (After the rest clamp became a pair against vcl,
  below, trigen_ramp gives -17 % and +20 %; doc/trigen.md.)
- **qv1a stood 1.41 V from collector to emitter at 1.575 V and -20 C.** At
  the top of the ramp qv1a's collector is at top (vdd - 30 mV) and its
  emitter at the tail node, which a ground-referenced vref (Vbe + I R)
  left at 0.16 V when cold: over BVCEO (1.4 V). Run: `signoff sim
  signoff/abipulse.toml stress --corner slow`, vce_max_v 1.410 in column
  vce_tqv1a. Fix: vref hung from vdd (vdd - I_p R_v), so the tail node
  rises with vdd: vce_max_v 1.236 V in the same run after the change
  (still qv1a's, 0.16 V under the limit).
- **The latch's edge rang the tank: nominal +/- mismatch 0.97 %, from
  0.14 % to 0.97 % with the LO phase.** The ramp's 2 I_r moved onto and off
  x in one latch edge, so r's slope reversed within tens of ps and the
  baseband current on out_p carried a 4 GHz kink, the same for both
  signs, adding to one and taking from the other by an amount set by the
  LO's phase at the turn (second review, case 1). Run: `signoff sim
  signoff/abipulse.toml match --corner tt --samples 0` (four LO phases).
  Fix: 5 kohm and 30 fF on each steering gate, a 0.25 ns crossfade of the
  ramp current: 0.28 % worst over the four phases in the same run after
  the change (project row turn_ring_nominal, 1 %).
- **Missed edges and 21.6 % mismatch for one mismatch draw at fast.** The
  second whole CI run (2026-12-22) failed amp_mismatch and centroid_skew at
  fast, sample 10: the pulse after the warm-up was missing (symbol_errors
  4, one a phase) and the next pulses differed by 21.6 % and 78 ps. A
  rerun of that draw's deck (fast process and temperature, but at 1.5 V:
  the copy lost signoff's closing .param lines) showed why: x rested at
  1.29 V with r at -3.7, so qv2 still carried a fifth of I_T at rest, det
  stayed high and the latch, whose reset wins, ignored every other edge.
  Cause: vref had been hung from vdd (the stress fix above) while the rest
  clamp (npn diode onto an nmos diode) stayed referred to vss, which ate
  the clamp's margin. Fix: the clamp is a bipolar pair against
  vcl = vref + 0.36 V, a tap of vref's own resistor; the same deck then
  pulsed at every edge (r at rest -4.8 to -5.1).
- **The CTAT loop had 26 to 39 degrees of phase margin.** c5 (1 pF)
  was meant as the dominant pole, but the loop crossed 0 dB at 170 to
  220 MHz, on top of the pole at d12 (the PMOS mirror's gates): 32.3 /
  38.5 / 26.0 degrees at tt / slow / fast (`signoff sim
  signoff/abipulse.toml ctat_loop --corner C`, schematic). Cause: the
  compensation was sized without the d12 pole. Fix: c5 = 3 pF, crossover
  68 to 96 MHz, 63.3 / 67.8 / 58.2 degrees in the same runs.
- **The slow corner's triangle dwelt near its top: bw10 524 MHz at slow.**
  The turn comes a fixed detector delay after det trips, and that delay is
  longest at slow, where the triangle turned at r = -0.18 against -0.31 at
  typical (trigen_ramp). Cause: the detector reference was chosen at the
  typical corner. Fix: xmth 16 um instead of 18 um, so slow turns at
  r = -0.29: bw10 577 MHz at slow for 2 % less peak (a scratch copy of
  signoff's pulse deck at slow, with the first cut's loads; doc/margin.md). A smaller C_x did not help, because the ramp then turned
  later.
- **200 fF on the a bases raised the +/- mismatch to 1.43 %.** More
  capacitance from bp_a and bn_a to top cut the LO on the bases by 40 % and
  gave 5 % more peak at slow, but the nominal mismatch at typical was
  1.43 %, over the 1 % project row (`signoff sim signoff/abipulse.toml
  match --corner tt --samples 0`). Cause: not found (as for the larger
  loads). Fix: the bases keep 90 fF.
- **ptat_loop found no operating point at ff MOS with wcs R and C,
  1.575 V, 85 C.** `make crossings` (2026-12-23): "timestep too small" and
  failed gmin stepping, while startup and ctat_loop with the same circuit
  found it. Cause: the search started from zero on a core that also has a
  zero-current state. Fix: `.nodeset v(qbs)=0.7` in benches/ptat_loop.sp
  (the bench still refuses a core that has not started); -11.38 dB there,
  unchanged figures at every other case.
- **At the same crossing the triangle turned at r = -1.02.** trigen_ramp's
  measures at r = -1 found nothing and the bench failed (make crossings).
  Mended with the replica detector: r = -0.12 there (doc/trigen.md).

- **qr1, the turn detector's replica, sat 0.7 V into saturation at rest
  (DR-39).** Its collector det was held by a PMOS diode at about I_T/2, so
  det sat 0.79 to 0.85 V under vdd while x, qr1's base, rests at vcl 0.11
  to 0.16 V under vdd: Vbc +0.64 to +0.72 V at the seven cases (scratch
  copies of trigen_ramp at e49eb3e, x and det saved), qr1's base current
  0.65 uA against qv1a's 0.36 uA at fast, and the model bench's ramp deck
  ran only with a 1.9 ps step cap (entry below, under the turn). The old
  comment called it out of saturation. Cause: a diode's Vsg (over 0.5 V at
  slow for any width) cannot hold a collector within 0.44 V of vdd. Fix:
  det on R_c = 1.00 kohm from vdd (R_a's geometry, as qv1a is loaded) and a
  common-gate pmos from det into the trip node against a 2 I_p sink, its
  gate from a copy of it under R_b = 3.4 R_c (doc/trigen.md):
  vbc_qr1_rest 0.09 to 0.17 V, the turn at r = -0.06 to -0.14 and no
  later than before at any case, model/ramp.sp without its step cap
  (`signoff sim signoff/abipulse.toml model --corner tt`, 7.63 %).
- **The folded load made the threshold a difference of two large
  currents.** qr1 at a quarter of the tail (R_e doubled) on a PMOS source
  of 9 to 10 I_p, a common-gate pmos from there into the trip node against
  an NMOS sink of about 7 I_p: the trip point is I_f - I_sink, and between
  sink widths of 32 and 38 um the top moved from r = -0.18 to -0.04 at
  fast, and at 44 um the detector tripped at rest at typical and slow and
  the ramp stopped; between those widths the dwell was 0.2 to 3 ns over
  tt, slow and fast. The cascode's gate bias (17 kohm) also followed the fold node
  through the cascode's gate capacitance until it had its own 0.5 pF
  (scratch copies of trigen_ramp at tt, slow, fast). Not kept.
- **A level-shifted PMOS diode left the load in triode at the top.** The
  diode's gate hung under det by a resistor or a pmos diode at I_p, so
  det could sit 0.25 V under vdd at rest; but as i/2 fell the load's Vsg
  fell under the shift, the load went into triode (Vsd under 0.1 V), the
  copy no longer followed, and the top landed at r = -0.03 to -0.07 with
  dwells of 1 to 3 ns; with a resistor shift, PTAT, the fast corner never
  tripped and the ramp stopped at its top. Not kept.
- **A regulated PMOS load let qr1 saturate on the ramp's return.** A
  common-gate servo held det at a fixed level by moving the load's gate,
  but on the return the gate node slewed on its 2 I_p sink and qr1 went
  0.75 V into saturation for about 1 ns at typical. Not kept.
- **Four narrow fingers moved the turn.** The two 2 I_p nb2 copies of the
  chosen detector (the gate bias and the trip sink), 12.8 um in four
  fingers of 3.2 um as xmv's, carry about 15 % less than in two fingers,
  and the trip came at r = -0.22 instead of -0.32 at typical (dwell 1.0 ns,
  1.3 ns at slow_fast_rc; signoff's trigen_ramp after the first cut).
  Cause: the MOS model's narrow-width effect; the scratch copies that set
  R_b had used two fingers. Fix: two fingers, R_b retuned.
- **With 0.5 pF on the comparator's gate the fast corner turned 15 ps
  later than before.** The gate follows det a little through xmcg's
  gate-source capacitance, which holds the trip back by an amount that
  follows the cap corner, so no R_b put every case no later than the
  PMOS-diode detector without fast_slow_rc's top going under -0.15. Fix:
  1 pF (xcgb 25.8 um): every case turns as early or earlier, fast_slow_rc
  at r = -0.139 (was -0.122). A scratch variant with R_b 2 um x 27 um once
  found no operating point at cold_high_supply ('timestep too small' on
  q1 at the initial point); the chosen design finds it at all seven cases.

## trigen's turn and the sign-independent pulse

- **A pulse part that does not follow the sign, 1.4 % of +/- at fast.**
  We split c(t) = (e+ + e-)/2 of the pulse bench's + after + and - after -
  pair in time (commit 0e6eb39, fast, extracted core, scratch copies of
  signoff's deck): 2.4 mV at 0.15 ns after the edge, 1.6 to 1.8 mV from 1.5
  to 2.1 ns, 1.2 mV from 2.1 to 2.4 ns, against a peak of 88 mV at 2.15 ns.
  Candidates were ruled in or out one run each:
  - vdd from an ideal source: the edge part went (0.05 mV), the part in the
    pulse stayed (1.7 mV). The supply carries the edge feed-through only.
  - trigen on its own ideal supply: the pulse part stayed (1.5 mV). steer
    on its own ideal supply: the edge part fell to 1.25 mV.
  - trigen's old detector reference 20, 24 and 28 um instead of 16 um (the
    turn at r = -0.41, -0.14, -0.05): the pulse part 0.75, 0.59 and 0.83
    mV, the +/- figure 0.16, 0.14 and 0.12 %. The turn is the cause.
  - The turn's crossfade RC doubled: 1.4 mV. Twice the a bases'
    capacitance: 1.3 mV. Rounding alone does not remove it.
  Fix: the turn moved to the top of the bell, below.
- **Detectors that did not make the top.** Each was run with trigen_ramp at
  the seven corners and crossings:
  - an NMOS comparator of x against vref less a PTAT step: its output could
    fall no lower than its tail node (0.94 V at slow), which read as reset,
    so the ramp never started; with a sink on its output the old
    regenerative PMOS held it high; with wide input devices it tripped
    1.4 ns late, because x moves only 0.15 to 0.3 V/ns and the comparator
    integrates that;
  - the replica with a PMOS cascode folding I_f - i/2 onto the output: the
    fold node collapsed while i/2 exceeded I_f and took 1.5 ns to charge
    back, a dwell of 1.4 to 2.7 ns; with that node clamped from vcl it
    tripped too early at fast (r = -0.3);
  - the replica's collector straight onto the trip node with a clamp from
    vcl: the top landed at r = -0.07 to -0.11, but qr1 sat 0.6 V into
    saturation at rest and the model bench's ramp deck stopped with
    'timestep too small' on qr1 at its last point, at every corner (a
    1 kohm base resistor and a clamp from x did not cure it).
  Fix: qr1's collector on a PMOS diode, a copy of it against I_p, two
  inverters (doc/trigen.md). The model's ramp deck still stopped at its last
  point with both its print step and its step cap at 2 ps; with the cap at
  1.9 ps it runs (a collector on vdd also ran, so the diode node is
  involved).
- **A 20 % steeper ramp left sigma at slow at 0.91 ns.** The top's dwell
  (0.8 to 1.0 ns at slow) widens the pulse more than DR-31's 17 %. Fix:
  C_x 11.9 um, 60 % steeper than the first cut, sigma 0.83 ns and bw10
  609 MHz at slow (pulse bench, self-heating on, extracted core).
- **The mirror gates remembered the last pulse's sign.** With the turn at
  the top the nominal +/- figure at typical still read 1.3 % at LO phase 90
  (0.05 % at phase 0). The mirror gates sit on 3 pF to the taps and 5 kohm
  to the reference, a 15 ns time constant, and the tail's swing kicks the
  gate of whichever mirror drives tail P: MP's after a +, MN's after a -.
  The same run with 560 ohm read 0.19 % (scratch copies of the pulse deck,
  typical, phase 90; the schematic core gave the same 1.6 % as the
  extracted one, so it is not the layout). Fix: 560 ohm, 1.7 ns.
- **The steering's handover reached into the pulse.** With the steeper ramp
  the pulse rose 1.2 ns after the edge, and the common part of the after-0
  pair read 1.18 % at slow, at 1.33 ns, the tail of the off-to-on handover
  (match bench, nominal). Fix: the ramp's start 0.6 ns later (an RC of the
  ramp's own R and C ahead of the edge detector): 0.38 % at slow.
- **The common part at fast sits out of band.** At fast the common part
  reads 0.8 % without self-heating and 1.3 % with it, on the pulse's
  falling side. The sign-independent part of rf_out there holds a second
  harmonic (1.4 to 1.6 mV at 7.99 GHz) and baseband (0.6 to 0.8 mV near 1
  to 1.3 GHz). What the one-period demodulator passes of it is the
  baseband: a 1 mV burst at 1.0 / 1.15 / 1.3 GHz (Gaussian, sigma 2 ns)
  reads 0.48 / 0.55 / 0.61 mV through it, and a 1 mV pulse at 7.99 GHz
  (sigma 0.6 ns) reads 0.053 mV (synthetic signals through
  measure.envelope.demodulate), so the second harmonic adds about 0.1 mV and
  the baseband most of the rest. That baseband repeats in every slot and
  is emitted as lines at multiples of 124.8 MHz (the out-of-band figures
  of the pulse bench). sign_common keeps its definition, the envelope of
  rf_out as it is. With rf_out band-limited to 2.5 to
  5.5 GHz before demodulation the same pairs read 0.56 / 0.39 / 0.65 % at
  typical / slow / fast (scratch readings of the match bench's files). A
  steeper output high-pass (C1 25 um square, L2 2.2 nH) took the fast
  figure only from 0.76 to 0.68 % for 10 % of the peak and was not kept.
  Self-heating raised the figure at every corner (0.39 to 0.76 % at
  typical); we have not found why. The row stays in signoff/pending.

## the peak over mismatch

- **One seed at slow lost 24 % of the peak, and the pairs' area draws did
  most of it.** The runs and the fix are in the mixer_core section above.
  Before the group switching, seed 9's trigen levels were read against
  nominal: the tails' DC and LO currents within 1 % (the mirror's source
  nodes), the driver's gain out_p to rf_out 0.82 as in every seed, r at
  the top 0.08 against 0.11, while the LO at out_p was 95.9 mV against
  125.4 mV, so the loss sat between the tails and the collectors.
  Self-heating is not the cause either (75.4 mV with selft=0 on the
  core).
- **trigen's bias draws spread the peak and the width.** On the same
  seeds trigen's draws cost seed 9 about 5.6 mV (96.3 against 101.9 mV
  above). The PTAT core's single q1 and eight q2 spread I_p by about 5 %
  and the nb diode's one finger spread I_T by about 4 % (design review).
  Fix: q1 and q2 from 4 and 32 instances at the same density ratio, and
  nb from eight 4.4 um fingers at 8 I_p, the copies' density (140 uA
  more from vdd). With the split-core netlist above, seeds 1 to 10 at slow
  then read 92.2 to 112.2 mV around 99.9 mV nominal (-7.8 % to +12.3 %)
  and bw10 539 to 643 MHz. The peak now follows Voff, which moves with
  I_p R_a and the R_a ladder's draws (the highest seed has I_p R_p 8 %
  over nominal). trigen_ramp, startup, ptat_loop and ctat_loop met their
  rows at tt, slow, fast and slow_fast_rc after the change (schematic
  trigen, extracted core, commit 501954e and the merge of the new
  detector).

## emission outside the band

- **The supply's resonance sits in FCC's 960 to 1610 MHz band.** The
  bench's 1 nH bond wire and the 24 pF of on-chip decoupling resonate near
  1.03 GHz, and out_p is vdd plus the tank's voltage. At slow the least
  out-of-band margin is an off slot's line at 1497.6 MHz (oob_margin_db
  -3.0 dB against the 3 dB row, pulse bench, extracted core). A first
  attempt, not kept: 20 pF more cmim in the damped branch (four more
  57.7 um squares behind the 2.5 ohm), which moves the resonance to about
  0.76 GHz. With it the pulse bench read oob_margin_db +1.27 dB at slow
  and -11.1 dB at typical (a scratch copy of the tree of 501954e with the
  extracted core of e49eb3e), against -3.04 and -12.6 dB without it on
  e49eb3e, which differs only in trigen's bias draws; at typical the
  core's own lines at 998.4 to 1248 MHz set the margin. The peak at slow
  read 100.3 mV. The
  lines at typical and fast need the output network, which is costed
  against peak_out at slow first (the out-of-band work's next step).

## logic and flow

- **The power grid did not build.** A core sized from utilisation (about
  30 um) is too small for the platform's stock stripes (13.6 um offset and
  40 um of straps). Fix: a fixed die of 95 x 94.5 um.
- **Routing took 8.3 minutes and left one violation.** The clock tree's
  non-default rule gave the root a wider Metal3 wire at the clk pin, which
  left a 0.02 um notch the router could not clear in 64 passes. Fix: the
  tree is built with `-apply_ndr none`, and the flow takes under a minute.
- **Setup missed by 0.30 ns.** Port buffers and a two-level tree of
  sg13g2_buf_2 sat between prf_clk and the outputs. Fix: no port buffers
  and sg13g2_buf_8 in the tree gave -0.17 ns. The rest is still open
  (signoff/pending, doc/logic.md).
- **The logic bench compared too little.** Under Icarus 13,
  `!$isunknown({en, pol})` read as false on known inputs, so the bench made
  only 1,324 checks. Its own minimum count of checks reported this as a
  failure. Fix: unknowns are tested with `^{...} !== 1'bx`.
- **A reset release could meet a clock edge.** The random run could
  release rst_n exactly on a rising edge, a race in a zero-delay
  simulation. Fix: releases come 0.5 to 0.8 periods after an edge.

## model

- **A sharp triangle read 24 % low.** The first model ramped linearly to
  the measured top, and its pulse came out 20 % narrow, because trigen's
  transconductor bends over near the top. Fix: the rounded top is fitted
  to trigen's r(t) as a soft ceiling (17 %).
- **Tanks driven from one side.** The out_p impedance at the LO read
  92 ohm instead of 135 ohm, because the a bases' coupling to out_p goes
  uncancelled without out_n's antiphase swing. Fix: the loads' .ac run
  drives both collectors with equal currents in antiphase.
- **Stiff bases in the core's block run.** trigen's 1 kohm a-base
  impedance changes how the 4 GHz LO current splits in the pairs. Fix:
  the block runs hold the bases behind trigen's base-stage impedances.
- **Pair law from each pair's 4 GHz split.** It gave R_ee of 7.8 and
  3.5 ohm and a pulse 11 % too wide. Fix: the pair law is fitted to DC
  splits, with the offset read at the bases.
- **Triangle read with no LO.** Its top came out 0.05 high in r. Fix: it
  is read with the LO running, averaged over one LO period.
- **Loads read at r = 0.** The impedance was 1.5 % higher than at the
  triangle's top. Fix: the loads' run sets the bases at the top, which
  took typical from 10.9 % to 8.4 %.
- **The long model run stopped** with "timestep too small" at 975 ns on
  near-coincident breakpoints of the clock train. Fix: `.option
  minbreak=1e-13` in the spectrum deck, the direction state clamped and
  the soft ceiling made safe from overflow.
- **Spectrum 6 dB high.** A single periodogram's peak is its largest
  random fluctuation. Fix: the lines from the mean PRF period, the rest
  from Welch's average.
- **7 to 8.5 % excess left.** With the LO on and the bases held still,
  the transistors lose 9.8 % of out_p between r = -0.06 and -0.6, the
  model 4.8 %. We think the pairs' 4 GHz split through the 1 kohm a bases
  causes it, which a quasi-static pair law cannot hold. Not fixed; the row
  is met with 1.5 % to spare.

## self-heating

- **The match bench reads thermal history as +/- mismatch.** With the
  kit's self-heating on the core's npn13G2 the peak falls by about 2 %
  over the first pulses of a train at typical, and the bench's worst pair
  (the third pulse against the fourth) reads 1.15 % nominal, over the
  project's 1 % row, which is judged with selft=0. Cause: the bench pairs
  pulses by their immediate predecessor only. Fix: the benches start the
  pairs' thermal nodes at their state in a long train (next entry), and
  the match bench's pattern is to pair pulses of like history over three
  slots.
- **The leading off slots undo the thermal start.** The pulse, match and
  stress benches start both b devices' thermal nodes at the dump's rise in
  the operating point, 4.68 K at tt and 5.35 K at fast, where a long train
  has them at 4.59 to 4.74 K and 5.23 to 5.39 K at the edges. But the first
  edge comes 2 ns after the start and the two x slots follow, all in the
  off state, where the pairs carry no current and cool with the kit's
  5.4 ns time constant while the dump warms. At the warm-up pulse's edge
  the b devices are down to 0.17 K and the dump is at 4.8 K, so the first
  judged slot starts 1.22 K (tt) and 1.33 K (fast) away from the long
  train's state and the second 0.28 and 0.30 K; from the third on every
  slot is within 0.07 K. Runs: scratch copies of the pulse and match decks
  (the match deck with the pattern x,x,w,+,-,+,-,0,+,-,0,-) that save the
  six thermal nodes, nominal, extracted core, tt and fast, against the
  same decks with ten more pulses ahead of the warm-up. Cause: the x slots
  are off. Not fixed here, because the stimulus and its measurement are
  not part of this change. Proposed fix: the two leading slots send a +
  and a - that are not judged, so that three pulses come before the first
  judged slot. The same runs then put every judged slot within 0.042 K
  (tt) and 0.031 K (fast) of the long train.
- **The kit's NaN warning with self-heating on the core.** With selft=1
  on the pairs and the dump, the whole circuit's operating point prints
  'The temperature limiting function received NaN' once, also with the
  pairs alone or the dump alone on (operating points of match, fast,
  sample 1). Dynamic gmin stepping then converges, as it has to without
  self-heating too. All 40 operating points of match and the 10 of lo_off
  at fast, samples 1 to 10, converged (`signoff sim signoff/abipulse.toml
  match --corner fast --samples 10 -j 2`, the same for lo_off, extracted
  core). Cause: not traced past the first Newton pass. Fix: none needed,
  so no core device keeps selft=0 for it.

- **Without self-heating the operating point leaves trigen's det half
  up.** The decks of the CI run of a8e482c, run here as they stand
  (selft=0), put det at 0.69 V at typical and 0.77 V at fast in the
  operating point, where every run with self-heating has it under 0.01 V.
  The whole run then differs: turn_ring_nominal 1.20 % at typical against
  CI's 0.35 %, and at fast a pulse of 120 mV and sigma 0.57 ns against
  88.0 mV and 0.43 ns (`signoff sim signoff/abipulse.toml match --corner
  tt --samples 0` and pulse at fast, nominal, extracted core, a copy of
  main). A .nodeset of det to 0 V did not move it. Cause: not traced; the
  detector's regeneration makes its rest level a choice of the operating
  point. Not fixed (trigen is outside this change).

## error budget

- **mm_ok=0 shifted every later device's draw.** With mm_ok=0 a kit device
  skips its random call, so in a test deck the next npn13G2 took the
  switched-off one's area draw. Fix: tools/budget.py follows each
  switched-off device with a copy of itself on ground that takes the same
  draws, and every sample compares one drawn parameter of each device
  with the all-on and nominal runs.
- **Keepers of another type did not line up.** One small cmim per draw
  was tried as a cheaper keeper, and the draws no longer matched the
  all-on run. Fix: each keeper is of its device's own type, at about 70 %
  more run time.

## CI's time

- **CI ran past the landing's two-hour limit.** `.ci/run` on a clean clone
  of 16c0608 took 126 minutes on 8 cores here, and the landing's CI
  stopped it at 7,200 s. The spec stage of signoff/abipulse.toml was 107
  of those minutes. Its match deck ran the four LO phases one after
  another, 17 to 21 minutes a run, and CI ran it 34 times (10 seeds at
  three corners, the nominal run at four): about 647 of the stage's 790
  core-minutes, from the file times of that run's folders. The nominal
  runs came last and kept four cores busy for 17 minutes while the rest
  stood idle. Fix: one phase a run. The seeded rows run at the deck's 135
  degrees, where seeds 1 to 10 read their worst +/- mismatch at slow and
  fast (doc/montecarlo.md). The nominal rows turn_ring_nominal and
  sign_common run 0, 45, 90 and 135 through signoff's at, each phase its
  own run. `make match-phases` runs the seeds at all four. `.ci/run` on a
  clean clone of c804af7, nothing else running, then took 57 minutes
  (spec stage 47, faults 2).
- **Options tried on one phase.** These runs used scratch copies of that
  CI run's tt match deck, phase 0 alone, one ngspice thread each, six
  side by side. As it was, the deck took 271 s: 25,032 time points at
  about 3.5 ms an iteration. The variants:
  - KLU: 235 s, every figure the same to six digits.
  - 8 ps steps: 198 s, peak_min 1.2 % lower. Not kept.
  - no step limit: 236 s, peak_min 1.4 % lower. Not kept.
  - reltol 1e-3: no faster.
  - without the 32 unit saves: 256 s. The saves stay, because the
    thermal start's check reads them.
  - without self-heating: 251 s.

  lo_off with 4 slots in place of 6 read -76.50 against -76.93 dBm (tt,
  seed 1), because its window had not yet settled. Not kept.
- **KLU took the slow corner's operating point another way.** KLU went
  into CI at first, and the CI run of d708508 gave the nominal match runs
  at slow a centroid skew of 7.2 to 7.9 ps at every phase. The run of
  16c0608 gave 2.5 to 3.2 ps there. The + and - pulses were of the same
  size, peak_min 98.8 to 99.0 mV. The slow lo_ph 0 deck of that run,
  run again here: with KLU, 7.63 ps, 0.262 % and a sign-independent part
  of 0.537 % at 4.56 ns. Without it, 3.24 ps, 0.121 % and 0.457 % at
  3.19 ns.

  With KLU the operating point warns of a singular matrix at trigen's
  det and goes through gmin stepping; without KLU it does neither. At
  tt, fast and slow_fast_rc the nominal runs gave the earlier figures at
  every phase, and the seeded rows' worst figures (amp_mismatch,
  centroid_skew, peak_min_seeds, bw10_min_seeds) were the earlier ones;
  the seeds were not compared one by one. Cause: the detector's regeneration leaves its rest level to
  the operating point's path, as without self-heating (the self-heating
  section above), and the choice lasts through the judged slots. Fix: KLU
  is out, and CI keeps the solver that every recorded figure came from.
  The whole circuit's two starting states are not traced further
  (signoff/pending: det_start).
- **The startup bench ran its 10 ns ramp for 2 us at 20 ps steps.** In a
  scratch copy of that CI run's slow deck, this ramp took 273 of the
  bench's 315 s. The planted fault startup_unconnected runs this bench
  too, and took 6.8 of the faults stage's 9 minutes. Fix: steps of at
  most 1, 5 and 100 ns for the three ramps. The deck now takes 21 s and
  gives the same currents to four digits, with the same start-up
  waveform (ib_mix read at 0.1 to 1.5 us).

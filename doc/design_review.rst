Design review
=============

The plan was reviewed twice before design work and once more on the first
cut, each time by reading the requirements and the plan alone. Every fault
found is a row below, with its severity, the fix (or why there is none) and
the run or test that shows it closed. A run named as ``signoff sim BENCH
--corner C`` is ``signoff sim signoff/abipulse.toml BENCH --corner C``;
"CI" is the whole ``.ci/run`` on a clean clone named in the README's results
section, which gives the figures quoted here unless a row names another
run. Schematic, extracted core or model is said for every figure.

.. list-table::
   :header-rows: 1
   :widths: 22 7 27 20 24

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1. An off/on hand-over stepped out_p by 6 mA and rang the Q = 10
       tank, read as a pulse in a 0 slot.
     - high
     - Single-direction triangle resting at r = -A, where out_p carries no
       current; steering handed over as a crossfade; dump base at the
       tails' rest level.
     - pulse bench: zero_slot_db, symbol_errors (0 slots after - and
       before +)
     - closed: symbol_errors 0 at every corner and at slow_fast_rc; zero_slot_db -33.2 / -34.5 / -30.7 dB at slow / typical / fast (extracted core, CI). The crossfade is 0.18-0.25 ns, not the plan's 0.75 ns (signoff/pending: steer_crossfade)
   * - DR-2. The sign, read against the bench's LO phase, flips a + that
       arrives near 250 degrees.
     - high
     - Phase reference from the warm-up pulse, sign by projection on it,
       peak from the envelope's magnitude.
     - tests/test_measure_pulse.py, cases sign_phase_90 and sign_phase_250
     - closed: the tests pass in ``make test``
   * - DR-3, DR-11. The degenerated MOS mirror cannot hold 0 dBm on its
       gate within the drain room at slow (gate crest not budgeted).
     - high
     - LO tap to about 0.1 V at the gate, a wide lightly degenerated
       output, bases hung from vdd - 30 mV.
     - pulse bench: mirror_headroom_mv at every corner (from labelled nets
       through a replica, so it runs on the extracted core)
     - closed: mirror_headroom_mv 113 / 203 / 282 at slow / typical / fast, 72 at slow_fast_rc (extracted core, CI)
   * - DR-4. The centroid's definition decides the skew (68 ps against
       26 ps for the same pulses).
     - medium
     - Energy centroid, fixed in the plan and in measure/.
     - tests/test_measure_match.py, case late_step
     - closed: the tests pass
   * - DR-5, DR-13. The bandwidth budget left out the Q = 10 collector
       tank (457 MHz at slow).
     - high
     - rppd across each load for a loaded Q of 3 or less; C1-L2 a Q = 0.7
       high-pass at or below 3 GHz.
     - pulse bench: bw10_mhz at every corner; block bench of the loads and
       driver at both capacitor corners
     - closed: bw10 574 / 817 / 1122 MHz at slow / typical / fast, 665 MHz at slow_fast_rc (extracted core, CI); the tanks bench prints both tanks' centre, impedance and width and the driver's gain at both capacitor corners (doc/core.md); the model bench's .ac run of the loads and driver prints the loads' gain, centre and -10 dB width, 110.4 ohm, 3786 MHz, 3716 MHz at slow (wcs C) and 105.7 ohm, 4163 MHz, 4777 MHz at fast (bcs C) (doc/model.md)
   * - DR-6. The mirror left saturation at every LO crest, and I_B was
       PTAT while i_lo was flat.
     - high
     - ib_mix from a temperature-flat voltage over rppd; i_lo <= 0.75 I_B.
     - pulse bench: mirror_headroom_mv, tail_min_ma; trigen_ramp: ib_mix
     - closed: tail_min_ma 0.92 / 1.28 / 1.78 at slow / typical / fast (extracted core, CI); ib_mix 283 / 311 / 348 uA (trigen_ramp, doc/trigen.md)
   * - DR-7, DR-14. The centroid and amplitude budgets were set at typical
       and one draw; the rows bind at slow over 30 draws.
     - medium
     - Single-direction triangle (epsilon moves no centroid to first
       order); amplitude budget per device group.
     - match bench, 10 seeds at three corners (rows amp_mismatch,
       centroid_skew); error budget by device group
     - closed for the rows: centroid_skew 8.15 ps and amp_mismatch 2.41 % worst of 30 draws (extracted core, CI); the error budget by device group (``make budget``, schematic core, tt, seeds 1 to 10, match bench at LO phase 0 and core bench; doc/error_budget.md) puts the core's groups at 0.098 % of amplitude sigma and 0.20 ps of skew sigma together, against 0.187 % and 1.40 ps with every device on; the rest of the circuit, mostly trigen, carries the largest share of the amplitude spread (0.109 %) and nearly all of the skew spread (1.50 ps); slow and fast were not run
   * - DR-8. The output LC narrows and detunes at slow (cmim and junctions
       at wcs).
     - medium
     - As DR-5; both capacitor corners checked.
     - pulse bench at slow (peak_mv, bw10_mhz); ``make crossings``
     - closed: peak 97.5 mV and bw10 574 MHz at slow (extracted core, CI); at the crossing slow_fast_rc peak_out was missed (75.1 mV) and mended with the driver's L-section (84.6 mV, project row peak_crossing)
   * - DR-9. Steering edges inject charge, and no measured pulse of the
       match pattern followed a 0.
     - medium
     - Equal switches handing over by crossfade; match compares + and -
       of mirrored predecessors in + - + - 0 + 0 -.
     - match bench; pulse bench zero_slot_db
     - closed: amp_mismatch 2.41 % and centroid_skew 8.15 ps worst of 30 draws over the mirrored-predecessor pairs (extracted core, CI)
   * - DR-10. vddl at 1.08 V against vdd at 1.575 V half-turns a switch,
       and the stress bench could report a circuit that does not pulse.
     - high
     - Every vddl-to-vdd signal shifted in steer; vce_max_v printed only
       when every symbol was right.
     - stress bench at slow (vdd 1.575 V, vddl 1.08 V)
     - closed: every symbol right and vce_max 1.217 V at slow at 1.575 V, 1.236 V at slow_fast_rc (extracted core, CI)
   * - DR-12. ICMAX of the pair and dump devices at fast.
     - medium
     - Nx = 8 on every pair and dump device.
     - stress bench: icnx_max_ma
     - closed: icnx_max 1.16 mA per Nx at fast against ICMAX 3.5 mA (extracted core, CI); the dump's current comes from a replica at its labelled nets
   * - DR-15. An alternating ramp turned pair offsets into up/down timing
       skew.
     - high
     - The triangle always runs the same way.
     - match bench with seeds; pulse bench's per-pulse centroids
     - closed: centroid_skew 8.15 ps worst of 30 draws (extracted core, CI)
   * - Also noted: self-heating history between pulses; DR-26, the rows
       ran with selft=0 while the silicon self-heats.
     - medium
     - The rows run with selft=1 on the core's six npn13G2 (the follower
       keeps selft=0, DR-34). The pulse, match and stress decks start the
       thermal nodes at the train's state from their own operating point
       (benches/thermal.inc) and open with two h slots, pulses that are
       sent and not read; the match bench pairs pulses whose three slots
       before them are alike.
     - thermal nodes saved in scratch decks against a train of ten more
       pulses (tt, fast); every row in CI
     - closed: with the h slots every judged slot starts within 0.04 K of
       the long train (scratch decks, tt and fast); match and lo_off
       converge for all 10 seeds at fast; in CI (extracted core, self-heating
       on) the nominal +/- figure is 0.50 / 0.43 / 0.41 % at slow / typical
       / fast and 0.24 % at slow_fast_rc, the seeded worst 1.25 %
   * - Also noted: CI time.
     - medium
     - Whole-circuit transients timed; faults aimed at short benches.
     - the closing note's CI wall time
     - open: CI took 44 minutes on 8 cores in the run of a8e482c, 126 minutes in the run of 16c0608 (past the landing's two-hour limit) and 57 minutes in the run of c804af7, with the match bench at one LO phase a run, each alone on the machine, against the 30-minute aim (signoff/pending: DR-35)
   * - Also noted: timing margin at slow.
     - low
     - None needed.
     - trigen_ramp at slow: t_rest_ns
     - closed: at rest 5.58 ns after the clk_a edge, 2.4 ns before the
       next (trigen_ramp, slow, schematic)
   * - Second review, case 1: the triangle's sharp turn rang the tank with
       a sign that does not follow the data (0.97 % nominal mismatch at one
       LO phase).
     - medium
     - The ramp current crosses over 0.25 ns at the turn; the match bench
       runs at four LO phases and the row takes the worst.
     - match bench at tt with nominal devices (project row
       turn_ring_nominal, 1 %)
     - closed: the row now holds every corner (DR-23 below); 0.43 % at tt (CI, extracted core, self-heating on; 0.97 % before the crossfade, schematic)
   * - DR-16. Extraction takes peak_out under 80 mV at slow (35 fF more on
       out_p and 1 fF to each a base gave 81.4 mV).
     - high
     - At least 10 % margin at slow before drawing; a-base lines symmetric
       or shielded; tuning and neutralisation cmim re-trimmed on the
       extracted core.
     - pulse bench at slow on the extracted core; core bench:
       c_res_bpa_ff, c_res_bna_ff
     - closed: after the slow margin (doc/margin.md) and the re-trim on the extracted core, peak 97.5 mV and bw10 574 MHz at slow (extracted core, CI); the core bench's residual coupling is -5.6 / -6.3 fF (bp_a / bn_a, typical, extracted), against -6.3 / -7.0 fF on the schematic before the driver changed; out_p couples 0.14 fF to each a base in the drawing (doc/mixer_core.md)
   * - DR-17. A longer source return on one mirror output sets the
       mismatch, and a capacitance-only extraction cannot see it.
     - high
     - MP, MN, the reference and their rppd mirror-symmetric about one
       star return; each return under 50 mohm, printed by the layout
       script from its geometry; the LO network as a fourth group of the
       error budget.
     - ``make layout`` (printed returns); error budget by device group
     - closed: each mirror output's return is 3.46 mohm (4.24 mohm with the high-end Metal1 sheet), equal by construction (``make layout`` prints them); in the error budget (schematic core, tt, seeds 1 to 10) the mirror and the LO network carry 83 % of the core groups' amplitude variance on the match bench (0.065 and 0.061 % of sigma) and 94 % on the core bench (0.211 and 0.124 %), as predicted (doc/error_budget.md)
   * - DR-18. An ideal-tanh model reads 27 % high, and a model fitted to
       the compared peak cannot fail.
     - high
     - The model's pairs solve 2VT atanh(y) + I R_ee y = Voff 2VT; every
       parameter from a block simulation of another quantity.
     - model bench (row model_agreement); the circuit fault that moves
       the model's peak (lo_tap_half, project row model_peak_slow)
     - closed: peak_error_pct 8.38 / 8.39 / 7.43 % at slow / typical /
       fast and 6.27 % at slow_fast_rc, model against the whole circuit
       on the extracted core (``signoff sim model --corner C``,
       doc/model.md); the LO taps' 16.5 ohm legs at half their resistance
       take the model's own peak at slow from 106.0 to 59.8 mV (row
       model_peak_slow caught) while the transistors fall from 97.8 to
       56.4 mV and the agreement stays at 6.0 %
   * - DR-19. An extracted core can double each whole-circuit transient and
       CI's time.
     - medium
     - One extracted transient timed before the rows moved onto it;
       faults aimed at short benches.
     - timed pulse run on the extracted core; CI wall time
     - closed: a pulse run at tt took 206 s on Magic's netlist finger by finger, so the whole-circuit benches simulate it with each MOS's fingers merged (87 s, 78 s on the schematic); CI 44 minutes; the faults aim at the startup, model (slow only), logic and lvs checks and take 196 s together
   * - DR-20. The Vbe-over-R loop had its second pole at the crossover
       (about 26 degrees of phase margin).
     - high
     - c5 from 1 pF to 3 pF, which puts the crossover (68-96 MHz) well under the pole at d12. A 3.3 kohm degeneration of m12 gave only 51 degrees at fast and was not kept.
     - ctat_loop bench (locked row ctat_loop, at least 45 degrees) at
       every corner
     - closed: 67.8 / 63.4 / 58.2 degrees at slow / typical / fast and 63.2 at slow_fast_rc (extracted core, CI); 38.5 / 32.3 / 26.0 with 1 pF (schematic)
   * - DR-21. Mirror probes by device name stop working on the extracted
       core.
     - low
     - mirror_headroom_mv and tail_min_ma from labelled nets, through a
       nominal replica held at the outputs' terminal voltages.
     - pulse bench on the extracted core
     - closed: the pulse bench reads both figures from labelled nets through nominal replicas; on the schematic the replica gave the device's own figures (205.74 mV and 1.328 mA at tt, a scratch run with both); stress reads the dump's current and steer_xfade the switches' currents the same way
   * - DR-22. A device extracted as finger instances averages its
       mismatch draw.
     - low
     - Compare the +/- spread over the seeds, schematic against extracted.
     - core bench, 10 seeds, ``--schematic`` against extracted
     - closed: sigma of the signed core mismatch 0.174 / 0.243 / 0.377 % extracted against 0.177 / 0.253 / 0.406 % on the schematic (slow / typical / fast, doc/core.md); the whole-circuit benches use one draw per device, as the schematic
   * - Crossings: slow and cold at 1.575 V, fast and hot at 1.425 V, and
       passives against transistors.
     - medium
     - Each block's shortest bench run once at each crossing.
     - ``make crossings`` (doc/crossings.md)
     - met at every case on the extracted core after the driver's fix (``make crossings`` of the earlier design, doc/crossings.md); trigen's turn at fast_slow_rc, r = -1.02 then, is r = -0.12 with the replica detector (trigen_ramp at all seven cases, schematic trigen, doc/trigen.md); ptat_loop's operating point there needed a first guess. match, lo_off and the model bench have not been run at the crossings that are not corners (the next issue)
   * - DR-23. A pulse part that does not follow the sign (1.42 % of +/- at
       fast, nominal).
     - high
     - Found by splitting c(t) in time and by scratch runs (doc/failures.md):
       the turn on the bell's slope; the turn moved to the top (DR-25), the
       mirror gates' bias time constant cut from 15 ns to 1.7 ns (it
       remembered the last pulse's sign), the ramp's start moved 0.6 ns
       clear of the steering's handover.
     - match bench at every corner: turn_ring_nominal (1 %) and
       sign_common (0.5 %), project rows
     - turn_ring_nominal closed: 0.50 / 0.43 / 0.41 % at slow / typical /
       fast, 0.24 % at slow_fast_rc (CI, extracted core, self-heating on).
       sign_common open: 0.55 / 0.76 / 1.33 %, 0.79 % at slow_fast_rc; at
       fast about half is rf_out's baseband near 1 to 1.3 GHz, which the
       one-period demodulator passes (the second harmonic adds about
       0.1 mV; DR-40), and the rest in band (signoff/pending)
   * - DR-25. The turn comes early at every corner (r = -0.29 / -0.48 /
       -0.71, -1.02 at fast_slow_rc).
     - high
     - A replica of the transconductor at half its tail, whose collector
       current i/2 trips the latch once it has died out, so the turn lands
       where r no longer follows x.
     - trigen_ramp at every corner (project row turn_top, r at least -0.15)
       and at the three other crossings
     - closed: r at the top -0.092 / -0.076 / -0.061 at slow / typical /
       fast and -0.068 at slow_fast_rc (CI); -0.119 / -0.097 / -0.060 at
       fast_slow_rc / cold_high_supply / hot_low_supply (signoff sim,
       schematic trigen); the pending row crossing_fast_slow_rc_turn went
   * - DR-27. The a bases over-neutralised: positive feedback at 4 GHz.
     - medium
     - Measured first: the loop's gain is -10.5 to -11.7 dB, and a trim to
       zero residual costs peak_crossing; the cmim stays at 3.1 um.
     - abase_loop bench, project row (at most -6 dB, every corner)
     - closed: -10.74 dB worst, at slow_fast_rc (CI, extracted core); the
       bench reads the loop's return difference from the a bases'
       admittance with the collectors free and held (doc/margin.md)
   * - DR-29. Each prf_clk edge puts 1.2 to 1.7 mV of carrier on rf_out.
     - low
     - Found, not fixed: after a pulse it is vdd bounce from steer's edges
       through the tanks (gone with vdd on an ideal source, 1.25 mV with
       steer on its own); after a 0, the tails' step at the handover.
     - pulse bench: edge_glitch_mv
     - open: 1.99 / 2.62 / 4.01 mV at slow / typical / fast against a
       0.3 mV goal (CI, signoff/pending: edge_glitch)
   * - DR-30. The standard's reference-pulse correlation spreads with sigma
       over the corners.
     - low
     - The pulse-width code and the reference-pulse measurement (the next
       issue but one).
     - none yet
     - open: sigma is 0.83 / 0.65 / 0.52 ns at slow / typical / fast (CI)
   * - DR-31. A turn at r = 0 costs bandwidth at slow.
     - medium
     - The ramp made steeper in the same step: 60 % (C_x 11.9 um), not the
       15 to 20 % estimated, because the top dwells 0.6 to 1.0 ns.
     - pulse bench at slow: bw10, sigma
     - closed: bw10 609 MHz and sigma 0.83 ns at slow (CI), against the
       issue's 550 MHz and 0.85 ns
   * - DR-34. Self-heating on the follower broke seeded runs at fast.
     - medium
     - The follower keeps selft=0, with its reason in circuit/driver.sp.
     - match and lo_off at fast over 10 seeds with the core's six
       npn13G2 self-heating
     - closed: every seed converges (CI)
   * - DR-36. Peak and function over mismatch at slow.
     - medium
     - The turn at the top (DR-25); the match bench prints its least peak
       over the seeds (project row peak_min_seeds, 80 mV at slow); make
       montecarlo records seeds 1 to 30 (doc/montecarlo.md).
     - match bench, 10 seeds at slow in CI; make montecarlo
     - closed in CI: every seed sends every symbol at slow, typical and
       fast (symbol_errors_seeds), and the least peak over seeds 1 to 10 at
       slow is 90.7 mV with the pairs from 32 units (DR-38). The 30-seed
       record is not complete (doc/montecarlo.md)
   * - DR-37. A seed that flips or drops an unpaired pulse passed every
       seeded row.
     - medium
     - measure.match counts every judged slot, paired or not, and prints
       every figure when only an unpaired slot is wrong; the project row
       symbol_errors_seeds holds match.symbol_errors at 0 over the seeded
       runs that CI already makes (no new simulation).
     - tests/test_measure_match.py (slot 3 or 9 flipped or missing gives
       symbol_errors = 1); match bench, 10 seeds at slow, typical and fast
     - closed: 0 symbol errors over seeds 1 to 10 at slow, typical and fast
       (CI, extracted core); the tests pass in ``make test``
   * - DR-38. The least peak over seeds at slow is not set by trigen's nb
       diode.
     - high
     - Cause found by switching groups' mismatch off on seed 9
       (doc/failures.md): the pairs' npn13G2 area draws, one 10 % draw per
       instance, to which the peak is steep. Each pair device is now eight
       Nx = 1 units in a common-centroid array (doc/mixer_core.md); trigen's
       q1 and q2 come from 4 and 32 instances and nb from eight fingers.
       measure.match prints bw10_min_mhz, held by the project row
       bw10_min_seeds (500 MHz, 10 seeds at slow).
     - match bench, 10 seeds at slow (peak_min_seeds, bw10_min_seeds);
       make montecarlo (doc/montecarlo.md)
     - closed for the rows: the least pulse over seeds 1 to 10 at slow is
       90.7 mV (seed 8, 77.6 mV before) and the largest 109.1 mV, -8.4 %
       and +10.2 % of the nominal match run's 99.0 mV; the least bw10 is
       574 MHz (seed 10); peak_min_seeds and bw10_min_seeds met (CI,
       extracted core). Open: the 30-seed record of make montecarlo was not
       run to its end (doc/montecarlo.md)
   * - DR-39. The detector's replica sat in saturation (Vbc +0.68 V).
     - medium
     - qr1's collector on a 1 kohm rppd from vdd, loaded as qv1a is, and a
       common-gate pmos comparator against a 2 I_p sink; the model's ramp
       deck runs without its step cap.
     - trigen_ramp at every corner and the three other crossings
       (vbc_qr1_rest, turn_top); model bench
     - closed: Vbc at rest 0.09 to 0.17 V, r at the top -0.06 to -0.14
       (schematic trigen, doc/trigen.md); the model bench runs without the
       cap (model_agreement 7.44 / 5.53 / 3.91 % at slow / typical / fast, CI)
   * - DR-40. The sign-independent part is baseband, and it is emitted.
     - high
     - sign_common keeps its definition; the pending reason and
       doc/failures.md say that the one-period demodulator passes the
       baseband near 1 to 1.3 GHz and little of the second harmonic. The
       emission is measured on the pulse bench (measure/spectrum.py):
       project rows oob_margin (3 dB) and mask_margin (0 dB). Its removal
       by design is the out-of-band work's.
     - pulse bench at every corner: oob_margin_db, mask_margin_db;
       tests/test_measure_spectrum.py
     - open: oob_margin_db -3.3 / -12.7 / -16.2 dB at slow / typical /
       fast and -12.9 dB at slow_fast_rc, mask_margin_db -5.7 / -7.6 / -11.9
       and -10.5 dB (CI, extracted core; signoff/pending)
   * - DR-41. Records that disagreed with the circuit.
     - low
     - doc/montecarlo.md holds the record of a run; trigen.sp's detector
       comment gives the threshold's ratio, the comparison current at rest
       and where the trip node falls.
     - make montecarlo; reading of circuit/trigen.sp
     - partly closed: the detector comment is corrected; doc/montecarlo.md
       holds the record of CI's own seeded match runs (seeds 1 to 10 at
       slow, typical and fast) and of make montecarlo at slow, seeds 1 to
       16; the 30-seed run was not completed
   * - Also noted: documents called the match pairs like-predecessor and
       gave no power-up wait.
     - low
     - Datasheet and README name the mirrored pairing; the datasheet asks
       2 us before the first pulse.
     - reading of measure/match.py, benches/startup.sp
     - closed

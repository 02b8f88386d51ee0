# Measurements (measure/)

The benches' transients are read by seven commands, Python with numpy and
scipy only. Each prints its figures on stdout as `name = number` and nothing
else; notes go to stderr and never contain `=`. Each exits 1 with a message
on stderr on a missing file, a missing column, a garbled or truncated line,
a non-finite value, too few clock edges, a slot that does not fit inside the
data, or an undecidable result, and then prints no figure that could not be
measured (a run that fails part-way prints none).

    python3 -m measure.pulse  --pattern h,h,w,+,+,-,-,0,+,0,- FILE
    python3 -m measure.match  --pattern h,h,w,+,-,+,-,0,+,-,0,- FILE [FILE ...]
    python3 -m measure.lo_off [--start T] FILE
    python3 -m measure.stress --pattern h,h,w,+,-,0 FILE
    python3 -m measure.startup [--window T] FILE [FILE ...]
    python3 -m measure.core [--cycles N] POS NEG
    python3 -m measure.spectrum --pattern h,h,w,+,+,-,-,0,+,0,- FILE

`--help` on each lists its figures. Tests: `python3 -m pytest -q tests`.

## Input

An ngspice `wrdata` file written under `set wr_singlescale` and
`set wr_vecnames`: a header of column names, the first `time`, then one row
of numbers a time point. The reader (`measure.wrdata.read_wrdata`) fails on a
missing or empty file, a header not starting with `time`, a repeated name, a
row with another number of fields, a token that is not a number, nan or inf,
time running backwards, fewer than two rows, and a file whose last line has
no newline (a truncated write). Columns are named exactly: `rf_out` and
`prf_clk`, and `ptot`, `hr_p`, `hr_n`, `it_p`, `it_n`, `vce_*`. ngspice
names a column after the vector as written: `wrdata f rf_out prf_clk`
gives `rf_out`, `wrdata f v(rf_out)` gives `v(rf_out)`, which is refused
with a hint.

Every column is resampled by linear interpolation onto a uniform grid of
step dt = T_LO / 256 = 0.978 ps (T_LO = 1 / 3993.6 MHz), so that one LO
period is a whole number of samples. Linear interpolation between the
simulator's points reads the carrier low by about sinc^2(f_LO h) for a
step h: a steady carrier sampled at random steps around h read 0.007 %,
0.027 %, 0.16 % and 0.66 % low at h = 1, 2, 5 and 10 ps (a one-off check
with measure.envelope on a synthetic carrier, not a test). The same for
+ and - pulses; a bench that bounds its step (tran's tmax) to 2 ps or less
keeps it under 0.03 %.

## Slots

- Edges: the rising crossings of prf_clk's midpoint (min + max) / 2, each
  interpolated linearly between the two raw samples around it. A crossing
  counts only if the clock was in its lower quarter since the last edge and
  reaches its upper quarter before its next crossing (a glitch at the
  midpoint is no edge). A clock swinging under 50 mV has no edges.
- Slot k runs from edge k to edge k + 1; the last slot, if no edge follows
  it, ends one median period after its edge. Every slot must lie inside the
  envelope's data. Fewer edges than pattern tokens is an error.
- Pattern tokens, one a slot from the first edge: `x` settling (not read),
  `h` a + sent to keep the core's npn13G2 at their transmitting temperature
  (not read; on, and a + predecessor, for the pairing), `w` the warm-up pulse (a known +, the phase reference; exactly one), `+`,
  `-`, `0` (judged). Per-slot figures are numbered by this index k.

## Envelope and pulse figures

- Complex envelope: e(t) = boxcar(2 x(t) exp(-j 2 pi f_LO t)), x = rf_out,
  t absolute time, f_LO = 3993.6 MHz, the boxcar exactly ONE LO period (256
  samples), centred (each output sits at the middle of its 256 inputs, so
  the envelope is not delayed). It nulls the DC and 2 f_LO terms of a
  steady carrier; x = a cos(w t + phi) gives e = a exp(j phi).
- Known biases of that definition, the same for + and - pulses: the boxcar
  smooths a Gaussian of sigma 0.66 ns to a peak 0.60 % lower and a sigma
  0.6 % wider (peak ratio sqrt(2 pi) sigma / T erf(T / (2 sqrt 2 sigma))),
  and leaves a ripple at 2 f_LO of |a'| / (2 w) (1.8 % of the peak at the
  steepest point of that pulse), whatever the boxcar's length; the ripple
  costs the Gaussian correlation 1.1e-4.
- peak: max |e| over the slot (DR-2: never a projection). t_pk: its time.
- Sign: that of Re(e(t_pk) conj(ref)), ref = e of the warm-up pulse at its
  own peak. A + or - pulse of full size whose phasor lies within 30 degrees
  of quadrature to ref (|cos| < 0.5) has no decidable sign: the command
  exits 1. A warm-up pulse under half the mean +/- peak gives no reference:
  exits 1. `p<k>_phase_deg` is the angle of e(t_pk) from ref.
- Centroid: the energy centroid sum(t |e|^2) / sum(|e|^2) over the slot,
  t measured from the slot's own edge (DR-4; never amplitude-weighted).
- Gaussian fit: gauss_corr = max over (t0, sigma) of
  sum(|e| g) / sqrt(sum |e|^2 sum g^2), g = exp(-(t - t0)^2 / (2 sigma^2)),
  over the slot's samples; sigma_ns is that fit's sigma. The search: a
  coarse grid (t0 in 25 ps steps over the slot, 40 sigmas from 50 ps to
  4 ns, every 16th sample), then Nelder-Mead on all samples.
- bw10: |FFT(e)|^2 of the slot's envelope, zero-padded to 2^20 points (a
  0.975 MHz grid); the contiguous band around the maximum where the power
  stays within 10 dB of it, its two ends interpolated linearly in dB between
  bins. A Gaussian of sigma s gives sqrt(ln 10) / (pi s) = 0.4830 / s.

## Figures of measure.pulse

| Figure | Definition |
|---|---|
| symbol_errors | judged slots wrong: a + or - slot with the wrong sign or a peak under half the mean peak of the judged +/- slots; a 0 slot whose peak is over 10 % of that mean |
| peak_mv | least peak of the judged +/- pulses |
| bw10_mhz | least bw10 of the judged +/- pulses |
| sigma_ns | largest fitted sigma of the judged +/- pulses |
| gauss_corr | least gauss_corr of the judged +/- pulses |
| zero_slot_db | 20 log10(largest 0-slot peak / mean +/- peak); not printed when the pattern has no 0 slot |
| supply_mw | mean of ptot over all judged slots (+, -, 0); only with column ptot |
| mirror_headroom_mv | least of hr_p and hr_n over the judged +/- slots; only with both columns |
| tail_min_ma | least of it_p and it_n over the judged +/- slots; only with both columns |
| edge_glitch_mv | largest \|e\| in the first 0.5 ns after the edge of every slot that is not x (w, +, - and 0) |
| ref_peak_mv | peak of the warm-up pulse |
| p\<k\>_peak_mv | each judged slot's peak |
| p\<k\>_edge_glitch_mv | each slot's edge figure, for every slot that is not x |
| p\<k\>_sign, _phase_deg, _centroid_ps, _sigma_ns, _bw10_mhz, _gauss_corr | each + or - slot |

A column of a pair given without its partner (hr_p without hr_n, it_p
without it_n) is an error.

edge_glitch_mv reads whatever the envelope holds in its window. The
prf_clk feed-through sits about 0.15 ns after the edge in every slot. Note
that in a slot after a 0 or x slot the off-to-on handover reaches into the
window too (see the fast run below).

## Figures of measure.match

Pairs: a + whose predecessor is p goes with every - whose predecessor is the
mirror of p: + after - with - after +, + after + with - after -, + after 0
with - after 0. The three slots before the two pulses must also agree slot
by slot in being on (h, w, + or -) or off (x or 0), because with self-heating a
pulse's amplitude depends on whether the slots before it sent a pulse (a
thermal time constant of about 5.4 ns against the 8.01 ns period).
Predecessors and history are read from the pattern; h and w count as a +;
a slot after x, or one whose three slots reach back before the first edge,
is not paired. The bench's pattern h,h,w,+,-,+,-,0,+,-,0,- gives three
pairs: (+5, -4) and (+5, -6) after_minus, all after on, on, on, and
(+8, -11) after_zero, both after on, on, off. A pattern without such a pair
is an error. With x,x in place of h,h the pair (+5, -4) goes, because slot 1
is then off.

The sign-independent part of a pair is read on one grid of time t from each
slot's own rising edge. The LO is locked to prf_clk at 32 times the PRF, so
the LO phase at every edge is the same and the two envelopes compare
directly. We take c(t) = (e+(t) + e-(t)) / 2 (both envelopes linearly
interpolated onto the grid) over the pair's main lobe, which is the
contiguous span around the peak of (|e+| + |e-|) / 2 where it stays at or
above 10 % of its maximum. A carrier that follows the sign cancels in c,
so no LO phase can hide what is left. For example, e+ = 1.05 g and
e- = -g give c = 0.025 g, half the amplitude mismatch.

| Figure | Definition |
|---|---|
| symbol_errors | judged slots read wrong in all files, paired or not, counted as measure.pulse does |
| amp_mismatch_pct | worst over all pairs of all files of abs(A+ - A-) / ((A+ + A-)/2) * 100, A the peak |
| centroid_skew_ps | worst over the same pairs of abs(c+ - c-), c the energy centroid from its own edge |
| sign_common_pct | worst over the same pairs of max \|c(t)\| over the main lobe / ((A+ + A-)/2) * 100 |
| sign_common_ns | t of that largest \|c\| in the worst pair, from the edge |
| peak_min_mv | least peak of every judged + and - slot in every file, paired or not |
| bw10_min_mhz | least bw10 of every judged + and - slot in every file, paired or not |
| f\<i\>_bw10_min_mhz | the same in file i |
| f\<i\>_\<class\>_p\<k\>_m\<j\>_amp_pct, _skew_ps, _common_pct | each pair: file i, + at slot k, - at slot j; class after_minus, after_plus or after_zero named by the + pulse's predecessor |

If any paired pulse is a symbol error (wrong sign, or under half the mean
peak), match prints symbol_errors only and exits 1: a mismatch against a
wrong or missing pulse is not a figure. An error in an unpaired slot is
counted and the matching figures are still printed. In the bench's pattern
the + of slot 3 and the - of slot 9 are never paired, so the project row
symbol_errors_seeds holds symbol_errors at 0 on the seeded runs at tt, slow
and fast.

bw10_min_mhz takes each slot's bw10 from the slot's own envelope, as
measure.pulse does for p\<k\>_bw10_mhz, so the two agree on one file. A
slot whose pulse is missing is read too. It then holds a tail or the LO
leak rather than a pulse, and symbol_errors counts it. The project row
bw10_min_seeds holds the least over the 10 seeds at slow, where the pulse
is widest, to 500 MHz.

## Figures of measure.lo_off and measure.stress

- lo_leak_dbm: A = abs(2/N sum x(t_k) exp(-j 2 pi f_LO t_k)), t_k = T + k dt,
  N = 64 * 256 (exactly 64 LO cycles, two PRF periods, absolute time), and
  10 log10(A^2 / (2 * 50 ohm) / 1 mW). T is --start (s), or the file's end
  less 64 LO cycles. The window must lie inside the data. Every tone on the
  62.4 MHz grid (DC, the PRF's harmonics, 2 f_LO) falls on a null of that
  window; the off state's output is periodic in the PRF, so its spectrum
  sits on that grid.
- vce_max_v: the largest value of every column named vce_* over the whole
  record, printed (with symbol_errors = 0) only when the same file's rf_out
  reads with no symbol error; otherwise symbol_errors is printed and the
  command exits 1 (DR-10).

## Figures of measure.core

The core bench (benches/core.sp, doc/core.md) writes two records of a
steady LO at out_p, one with g_pos on (POS) and one with g_neg on (NEG).
Each is read over its last N LO cycles (16 unless --cycles says otherwise)
with the same DFT as lo_leak_dbm, giving the peak amplitudes A+ and A-.

- amp_mismatch_pct: |A+ - A-| / ((A+ + A-) / 2) * 100, the normalisation
  of measure.match (it calls the same function).
- amp_diff_pct: (A+ - A-) / ((A+ + A-) / 2) * 100, signed, for the spread
  over seeds.
- amp_pos_mv, amp_neg_mv: A+ and A-.
- settle_pct: the largest difference between the DFTs of the two halves of
  a window, in % of A. Over 0.2 % the record is still settling and the
  command exits 1.
- r_centre, voff_p, voff_n: (bp_a - bn_b), (bp_a - bp_b) and (bn_b - bn_a)
  over the column vt2 (2kT/q at the simulated temperature), each a mean
  over both windows; ib_mix_ua and ib_drv_ua the same way.

## Figures of measure.spectrum

The spectrum is read from the pulse bench's record (architecture section
18). measure.pulse calls the same code and prints the same figures whenever
its pattern holds a judged + and a judged - slot, so the rows oob_margin and
mask_margin judge pulse.oob_margin_db and pulse.mask_margin_db.

Each judged slot (+, - and 0) is rf_out over exactly one PRF period from
its own prf_clk edge (the edges of measure.pulse), 8192 samples of dt
interpolated linearly from the simulator's points. The LO is 32 times the
PRF, so the carrier has the same phase at every edge, and whatever the
slots share repeats every period. We read the record as a train of symbols
drawn at random, every class as likely as any other whatever the number of
its slots, and every slot of a class as likely as another. With S_k(f) the
transform of slot k over its period and M(f) the mean over the classes of
each class's mean:

- The lines: the mean period m(t) has Fourier coefficients c_n, and the
  line at n x 124.8 MHz carries 2 |c_n|^2 / 50 ohm (DC is left out).
- The continuous PSD: 2 F_PRF E|S_k - M|^2 / 50 ohm, one-sided, in W/Hz.

Two trains are read. Random + and - give the continuous PSD of the figures
and the lines of what does not follow the sign. Random +, - and 0 (only when
the pattern has a 0 slot) add the off slot, whose lines differ. For example,
a tone that only the 0 slots carry is a third of itself in the second
train's lines and absent from the first. model.spectrum's psd_dbm_mhz reads
a long random train instead, and shares the line sum (line_powers). On a
balanced random train of the same slots the two agree to 0.01 dB on the
lines and 0.05 dB on the mean of the continuous PSD (a test). On the typical
record below, a random train of 2400 periods drawn from its own slots read
the lines within 0.27 dB and the continuous PSD with a median difference
under 0.1 dB (a one-off check, not a test).

The transforms are zero-padded to 128 periods, a 0.975 MHz grid on which
every PRF harmonic falls exactly, and run from DC to 40 GHz. That is the top
of the FCC's measurement range for a device under 10 GHz (47 CFR 15.33(a),
the tenth harmonic or 40 GHz). The pulse bench's step of at most 4 ps reads
a tone at 40 GHz up to about 0.7 dB low through the linear interpolation, and
in the runs below every band above 10.6 GHz clears its limit by 29 dB or
more.

EIRP is the power into the 50 ohm load at 0 dBi. At every frequency the
power in the band's resolution bandwidth is the continuous PSD times that
bandwidth, plus the whole line where one falls. Each train is judged on its
own, and each figure is the least over both.

| Band | Limit |
|---|---|
| 960 to 1610 MHz | -75.3 dBm in 1 MHz |
| 1610 to 1990 MHz | -53.3 dBm in 1 MHz |
| 1990 to 3100 MHz | -51.3 dBm in 1 MHz |
| 3100 to 10600 MHz | -41.3 dBm in 1 MHz |
| 10600 MHz to 40 GHz | -51.3 dBm in 1 MHz |
| 1164 to 1240 MHz and 1559 to 1610 MHz (GPS) | -85.3 dBm in 1 kHz |
| mask, 325 MHz < \|f - 3993.6 MHz\| < 400 MHz | psd_peak_dbm_mhz - 10 dB in 1 MHz |
| mask, \|f - 3993.6 MHz\| of 400 MHz or more | psd_peak_dbm_mhz - 18 dB in 1 MHz |

These are 47 CFR 15.517(c) and (d) and the IEEE 802.15.4 HRP UWB transmit
PSD mask (Tp = 2 ns). The bands are closed, so a frequency on a shared edge
meets the stricter limit. Below 960 MHz 47 CFR 15.209 applies, which is not
read here. The mask is read at every frequency of the grid but DC, below
960 MHz too. No PRF harmonic falls inside either GPS band, so only the
continuous PSD meets them.

| Figure | Definition |
|---|---|
| psd_peak_dbm_mhz, psd_peak_mhz | peak of the continuous PSD of random + and - from 3.1 to 10.6 GHz, in dBm/MHz, and where (the mask's reference) |
| oob_margin_db | least margin below 3.1 GHz and above 10.6 GHz, every FCC and GPS band |
| mask_margin_db | least margin to the transmit mask |
| oob_margin_lines_db, oob_margin_pulse_db, mask_margin_lines_db, mask_margin_pulse_db | the same for the lines alone and for the continuous PSD alone; the figure itself lies between the lesser of its parts and 3.01 dB under it |
| \<band\>_margin_db | least margin in each band: fcc_960_1610, fcc_1610_1990, fcc_1990_3100, fcc_3100_10600, fcc_above_10600, gps_1164_1240, gps_1559_1610 |
| *_margin_mhz | the frequency of each margin above |
| line_960_1610_dbm, _mhz | largest line of random + and - from 960 to 1610 MHz |
| line_off_960_1610_dbm, _mhz | the same for random +, - and 0 (only with a 0 slot) |

A pattern without a judged + or - slot gives no spectrum (measure.spectrum
exits 1, measure.pulse leaves the figures out). A slot whose period from
its edge runs past the data is an error. measure.spectrum takes the
pattern's signs as sent and does not read them, so on the bench a pulse of
the wrong sign shows in measure.pulse's symbol_errors, not here.

## On the benches

Two runs read sign_common, peak_min and edge_glitch on real records, both
on commit 830068c with the extracted mixer core and every other cell on its
schematic, nominal devices, one ngspice thread each. They are runs of the
measurements, not of the design's rows.

`signoff sim signoff/abipulse.toml match --corner tt --samples 0` (5.5
minutes, four LO phases):

| Figure | Value |
|---|---|
| amp_mismatch_pct | 0.350 % (after_minus, LO phase 90) |
| centroid_skew_ps | 3.0 ps |
| sign_common_pct | 1.49 % (after_minus, LO phase 90) |
| sign_common_ns | 2.24 ns |
| peak_min_mv | 99.3 mV |

Each pair's common part reads 1.16 to 1.49 % at every LO phase, always at
2.24 to 2.26 ns, on the rising side of a pulse that peaks at about 2.6 ns.
It is narrow (0.02 to 0.37 mV at 2.0 ns), and the main lobe runs from about
1.37 to 3.9 ns. The clock feed-through, 1.6 mV at 0.2 ns, lies outside the
lobe.

`signoff sim signoff/abipulse.toml pulse --corner fast` (1.4 minutes):
edge_glitch_mv = 5.04 mV, in the warm-up slot 2. In the slots after a
pulse it is 1.8 to 2.4 mV, about 0.15 to 0.3 ns after the edge, and
2.5 to 2.6 mV in the 0 slots. In slots 2, 8 and 10, which follow an x or
a 0 slot, the window's largest |e| sits at its very end (0.499 ns). It is
4.2 to 5.0 mV there, with the same phase for the + of slot 8 and the - of
slot 10. We read it as the start of the off-to-on handover rather than the
pulse. A Gaussian of the pulse's fitted sigma (0.43 ns) about its energy
centroid (2.13 ns) is about 0.06 mV at 0.5 ns.

### Emission at four corners

`signoff sim signoff/abipulse.toml pulse --corner C --out build/spec/C` at
slow, tt, fast and slow_fast_rc, the design of commit e49eb3e read by
measure.pulse of this change, with the extracted mixer core and every other
cell on its schematic, nominal devices (about 1.5 minutes each). Each run
had no symbol error.

| Figure | slow | typical | fast | slow_fast_rc |
|---|---|---|---|---|
| psd_peak_dbm_mhz | -42.03 at 3979.0 MHz | -43.24 at 3993.6 MHz | -44.98 at 4025.8 MHz | -44.62 at 4005.3 MHz |
| oob_margin_db | -3.04 at 1497.6 MHz | -12.63 at 998.4 MHz | -16.90 at 1248.0 MHz | -13.25 at 998.4 MHz |
| oob_margin_lines_db | -3.02 | -12.63 | -16.90 | -13.25 |
| oob_margin_pulse_db | 18.24 at 1054.0 MHz | 14.79 at 960.4 MHz | 11.70 at 1100.8 MHz | 13.00 at 994.5 MHz |
| mask_margin_db | -4.90 at 7987.2 MHz | -7.54 at 3592.9 MHz | -12.28 at 4394.3 MHz | -10.47 at 7987.2 MHz |
| mask_margin_lines_db | -4.90 at 7987.2 MHz | -6.78 at 7987.2 MHz | -8.72 at 7987.2 MHz | -10.47 at 7987.2 MHz |
| mask_margin_pulse_db | 0.53 at 3668.0 MHz | -7.54 at 3592.9 MHz | -12.28 at 4394.3 MHz | -5.36 at 4394.3 MHz |
| line_960_1610_dbm | -73.59 at 1372.8 MHz | -62.67 at 998.4 MHz | -58.40 at 1248.0 MHz | -62.05 at 998.4 MHz |
| line_off_960_1610_dbm | -72.28 at 1497.6 MHz | -64.80 at 998.4 MHz | -59.89 at 1248.0 MHz | -65.39 at 998.4 MHz |
| fcc_3100_10600_margin_db | 0.73 | 1.94 | 3.68 | 3.32 |
| fcc_above_10600_margin_db | 29.56 | 32.33 | 33.98 | 35.02 |
| gps_1164_1240_margin_db | 39.06 | 36.64 | 32.20 | 37.74 |

A reading of CI's records of e49eb3e gave the largest line in 960 to 1610
MHz as -73.6 / -62.7 / -58.4 / -62.0 dBm and the in-band peak as -42.0 /
-43.2 / -45.0 / -44.6 dBm/MHz at slow / typical / fast / slow_fast_rc. These
runs agree to 0.05 dB.

The out-of-band margin is set by lines in 960 to 1610 MHz at every corner.
At slow the off slot's line at 1497.6 MHz binds, 1.3 dB over the worst line
of random + and -. The mask is set by the LO's second harmonic at 7987.2 MHz
(-52.2 to -55.1 dBm at the four corners) at slow and slow_fast_rc, and by
the pulse's own width 400 MHz from fc at typical and fast. At slow the
pulse alone clears the mask by 0.5 dB, in the -10 dB zone 325.7 MHz below
fc.

## Tests and what they show

Run: `python3 -m pytest -q tests`, 264 tests, about 75 s on one core (the
whole project's tests, of which the rows below are measure's).
All signals are synthetic (tests/synth.py from the parameters in
tests/cases/*.json, written by tests/cases/generate.py, with answers worked
out there in closed form or by plain sums over the analytic envelope); no
schematic, model or bench output was measured. Raw samples are spaced 1 to
2.5 ps at random, as a transient simulator's are. The numbers below are
what that run printed.

| Shows | Test | Result on the synthetic case |
|---|---|---|
| peak, centroid, sigma, bw10, gauss_corr of a 120 mV, sigma 0.66 ns Gaussian at 3.1 ns after the edge | test_measure_envelope::test_gaussian_pulse_figures | 119.17 mV (1 % allowed, and within 0.1 % of the boxcar's exact loss), 3100.0 ps (5 ps), 0.6641 ns (3 %), 727.5 MHz against 731.8 (3 %), 0.99989 (> 0.999) |
| edges are the rising ones (clock duty 0.35: a falling edge would move every centroid by 2.8 ns) | test_rising_edges_are_the_rising_midpoint_crossings, ..._ignore_a_glitch_at_the_midpoint | within 1 ps of the true edges |
| DR-2: + reads +, - reads - at carrier phases 90 and 250 degrees, at full size | test_signs_at_any_carrier_phase, test_a_minus_warm_up_flips_every_sign | all signs right; peaks within 1 % of 120 mV; a - warm-up flips all four |
| undecidable sign, missing reference | test_quadrature_pulse_has_no_decidable_sign, test_small_warm_up_gives_no_reference | exit 1 |
| DR-4: energy centroid, not amplitude-weighted, on a Gaussian plus an 8 % late step | test_centroid_is_the_energy_one_dr4 | 3131.3 ps against 3132.3 (energy) and 3355.7 (amplitude-weighted) |
| every worst of pulse, first and last (least peak, largest sigma, least bw10, least gauss_corr, largest 0 slot, least hr, least it; deeper dips outside the judged slots ignored) | test_measure_pulse::test_every_worst_in_both_orders | picks the right slot in both orders; supply 20.001 mW against 20.000 |
| 0 slot with a ring of 7 % and of 13 % | test_zero_slot_ring_under_and_over_ten_percent | 0 and 1 symbol errors; zero_slot_db -23.44 and -18.07 (ring of 7 % and 13 %: -23.10 and -17.72 before the boxcar smooths its onset) |
| wrong sign and a pulse at a third of its size | test_missing_pulse_and_wrong_sign_are_symbol_errors | 2 symbol errors |
| match: A+ > A-, A+ < A-, worst pair first or last, over one or two files | test_measure_match::test_worst_pair_in_every_order | 4.881 / 5.130 / 8.697 / 8.695 % against 4.878 / 5.128 / 8.696 / 8.696 % |
| match: c+ later and earlier, worst pair first or last | same | 18.00 / 18.00 / 25.00 / 25.00 ps against 18 / 18 / 25 / 25 |
| match pairing by predecessor and history, in the bench's pattern, the older one and others; a pattern with no such pair exits 1 | test_pairs_have_mirrored_predecessors_and_like_history, test_pattern_without_like_history_fails | as stated |
| a paired pulse wrong or missing exits 1; an unpaired error does not; a garbled, truncated, missing or short file exits 1 | test_paired_pulse_read_with_the_wrong_sign_fails, test_missing_paired_pulse_fails, test_unpaired_error_is_counted_and_figures_still_printed, test_garbled_or_truncated_file_fails_with_no_figure, test_file_cut_inside_a_pair_fails_with_no_figure | as stated, no figure printed on exit 1 |
| sign_common: e+ = g + c, e- = -g + c, g 120 mV (sigma 0.66 ns at 3.1 ns), c 1.5 mV (sigma 0.3 ns at 2.4 ns, 70 degrees from g), carrier at 30 and 200 degrees | test_common_part_at_two_lo_phases | 1.2246 / 1.2255 % at 2.399 / 2.398 ns against 1.2219 % (both Gaussians' boxcar losses) at 2.4 ns (1 % and 20 ps allowed) |
| sign_common: 1.5 mV in one pair and 0.8 mV in the other, worst first or last, over one or two files | test_common_part_worst_pair_in_both_orders, ..._worst_over_files_in_both_orders | 1.2245 and 0.6536 % against 1.2219 and 0.6517 % |
| sign_common: a 15 mV burst at 0.7 ns, outside the main lobe (1.68 to 4.52 ns); no common part at all | test_common_part_outside_the_main_lobe_does_not_count | 1.2247 % (11 % if it counted); 0.0013 % |
| sign_common of an amplitude mismatch alone is half of it; main lobe contiguous, in both orders | test_amplitude_mismatch_alone_is_half_common, test_main_lobe_is_contiguous_around_the_peak | within 0.01 % |
| peak_min: the low pulse paired early or late, unpaired early or late, over one or two files | test_least_peak_in_a_pair_in_both_orders, test_least_peak_over_unpaired_slots_and_files_in_both_orders | 109.24 / 109.24 mV against 109.34 (110 mV through the boxcar); 95.33 / 95.34 against 95.43 (0.2 % allowed) |
| match in the bench's pattern (h,h,w,...): the unpaired + of slot 3 or - of slot 9 flipped or missing, alone and over three files in both orders; the paired - of slot 4 flipped | test_bench_pattern_leaves_slots_3_and_9_unpaired, test_unpaired_slot_flipped_or_missing_is_one_error_with_every_figure, test_symbol_errors_add_up_over_files_in_both_orders, test_paired_slot_of_the_bench_pattern_flipped_fails | symbol_errors 1 (2 over the three files) with every figure printed and the pairs' figures those of the sound file (amp_mismatch 4.880 % against 4.878); a missing pulse takes peak_min to its empty slot (under 0.003 mV); slot 4 flipped exits 1 with symbol_errors alone |
| bw10_min: Gaussians of sigma 0.66 ns; the widest judged pulse (0.90 ns in slot 3, or 0.80 ns in slot 11 with a 0.95 ns warm-up pulse that is not judged) in one file or over two in both orders | test_bw10_of_gaussians_of_known_sigma, test_least_bw10_over_slots_and_files_in_both_orders | 727.47 MHz against 727.47 through the boxcar (731.84 for the bare Gaussian, 0.4830 / sigma); 534.95 and 601.31 against 534.95 and 601.31 (0.2 % allowed) |
| bw10_min is measure.pulse's bw10_mhz on the same file | test_bw10_is_read_as_measure_pulse_reads_it | equal as printed, on all three files |
| edge_glitch: a 1.5 mV burst (sigma 0.15 ns) 0.15 ns after every edge, a 2.4 mV one in the first or last slot that is not x, 6 mV ones in the x slots | test_measure_pulse::test_edge_glitch_picks_the_largest_burst_in_both_orders | 2.173 / 2.165 mV against 2.148; the other slots 1.352 to 1.360 mV against 1.343 (1.5 % allowed: the 2 f_LO ripple on so short a burst reads about 1 % high); x slots not read |
| edge_glitch of the pulses alone (their envelope is 0.05 mV at 0.5 ns) | test_edge_glitch_of_pulses_alone_is_their_own_small_tail | 0.061 mV; 0 slots under 0.001 mV |
| lo_off: 1.778 mV at f_LO under 80 mV at 374.4 MHz, 20 mV at 3868.8 MHz, 50 mV at 2 f_LO and 0.2 V DC | test_measure_lo_off | -45.002 dBm against -45.001 (0.05 dB allowed); the strong tones alone read > 30 dB lower; 2x and 0.5x move it by 6.02 dB |
| stress: largest Vce in either column; withheld on a symbol error | test_measure_stress | 1.3099 V against 1.31 (1 mV allowed: the raw samples straddle the apex) |
| missing file, garbled line, missing column, truncated file, nan, time backwards, too few edges, last slot cut, flat clock, bad pattern | test_measure_reader, and for match test_garbled_or_truncated_file_fails_with_no_figure | each exits 1 or raises, printing no figure (bw10_min_mhz included) |
| core: A+ 132 mV and A- 128 mV over a DC level, a 2 f_LO tone and a dying start-up tone, in both orders | test_measure_core::test_known_amplitudes_in_both_orders | amplitudes within 0.1 %, mismatch 3.077 % and amp_diff +3.077 / -3.077 % within 0.01 |
| core: a record still settling, one shorter than the window, a missing, garbled or truncated file, a missing column | test_measure_core | each exits 1, printing no figure |
| spectrum: random +/- of a 120 mV Gaussian of sigma 0.66 ns; PSD peak 2 F_PRF (a sqrt(2 pi) sigma / 2)^2 / 50 ohm, and the mask 400.7 MHz from fc (the grid's first point past 400 MHz), where the PSD is 171.45 sigma^2 df^2 dB (ns, GHz) under its peak | test_measure_spectrum::test_random_bpsk_gaussian_reads_its_closed_form_psd | -43.083 dBm/MHz at 3993.6 MHz against -43.082; mask -6.007 dB against -6.007; no line over -120 dBm |
| spectrum: the pattern's + and - swapped, on the Gaussian and on + 120 mV with - 110 mV | test_plus_and_minus_swapped_read_the_same | every figure equal within 1e-9 |
| spectrum: three + and one - (pooled over the slots they would leave half the pulse in the lines and read the PSD 1.25 dB low) | test_each_sign_weighs_the_same_whatever_its_slots | -43.083 against -43.082 dBm/MHz; lines 67 dB under the mask |
| spectrum: + 120 mV and - 110 mV, a 5 mV Gaussian line on the 115 mV PSD | test_amplitude_mismatch_is_a_line_on_the_continuous_psd | peak -43.453 against -43.451 dBm/MHz; margin at fc 1.233 against 1.231 dB; mask lines 6.740 against 6.741 dB |
| spectrum: 1 mV at 10 x PRF in every slot | test_one_millivolt_at_ten_prf_is_a_minus_50_dbm_line | -50.000 dBm at 1248.0 MHz in both trains; margin -25.300 dB (0.02 dB allowed throughout) |
| spectrum: tones at 1123.2, 1497.6 and 1622.4 MHz, the least first at the lower then at the higher frequency and band, and tones just either side of 3100 and 10600 MHz | test_least_margin_over_frequencies_and_bands_in_both_orders | -2.000 dB at 1123.2 MHz and -3.000 dB at 1622.4 MHz against -2.0 and -3.0; 1.001 dB at 2995.2 MHz and 2.012 dB at 10608 MHz against 1.0 and 2.0 (the tones at 3120.0 and 10483.2 MHz stay in band) |
| spectrum: a tone in the 0 slots alone (a third of it in the +/-/0 lines) and one in the +/- slots alone (two thirds) | test_lines_of_random_plus_minus_and_of_plus_minus_zero | -70.000 and -75.521 dBm against -70.0 and -75.522; margins -5.369 and -3.300 dB against -5.369 and -3.3 (the continuous PSD of the gated tone adds 0.069 dB) |
| spectrum: lines 374.4 MHz (-10 dB zone) and 499.2 MHz (-18 dB zone) from fc over a Gaussian of sigma 1.0 ns, the least below fc then above it | test_mask_lines_in_both_zones_and_orders | -4.007 dB at 3494.4 MHz and -3.006 dB at 4492.8 MHz against -4.006 and -3.007; the pulse alone 8.179 dB at 325.65 MHz from fc against 8.182 |
| spectrum: random +/- of a Gaussian on 1200 MHz at -60 dBm/MHz, judged in 1 kHz in the GPS bands | test_gps_bands_count_one_kilohertz | 4.701 dB at 1200.2 MHz and 26.792 dB at 1559.0 MHz against 4.700 and 26.800; -15.299 dB in 960 to 1610 MHz against -15.300 |
| spectrum: a balanced random train of 360 periods read by model.spectrum's psd_dbm_mhz | test_random_symbols_agree_with_the_models_long_train | lines within 0.002 dB (0.01 allowed), continuous PSD from 3 to 5 GHz 0.002 dB apart on average (0.05 allowed) |
| spectrum: measure.pulse prints the same figures; a pattern without a - prints none of them | test_pulse_prints_the_same_figures, test_pulse_without_a_minus_slot_prints_no_spectrum | as stated |
| spectrum: a record 0.5 ns short of the last slot's period (spectrum and pulse), no rf_out, a garbled or truncated file, no - slot, more tokens than edges | test_record_shorter_than_its_slots_fails, test_record_without_rf_out_fails, test_bad_input_fails | each exits 1, printing no figure |
| the committed case files are the generator's | test_measure_cases | byte-equal |

One end-to-end check of the file format was run outside the repository
and is not kept: a scratch ngspice 45 deck (a behavioural source, which is
no part of the IP) drove rf_out through 50 ohm into 50 ohm with Gaussian
bursts (120 mV, sigma 0.66 ns, 3.1 ns after each edge, carrier at 250
degrees), a 100 ps-edge prf_clk from t0 = 2 ns, `tran 2p` with a 2 ps
maximum step, and wrote `wrdata e2e.dat rf_out prf_clk` under
wr_singlescale and wr_vecnames. `python3 -m measure.pulse --pattern
x,w,+,- e2e.dat` printed symbol_errors = 0, peak_mv = 119.181,
p2/p3_centroid_ps = 3100, sigma_ns = 0.664111, bw10_mhz = 727.473,
gauss_corr = 0.999887, signs +1 and -1.

On equal synthetic pulses the floor of the method is about 0.005 % of
amplitude mismatch and 0.01 ps of centroid skew.

Each test was checked to fail when its code was broken on purpose (outside
the repository: envelope without the factor 2, falling edges, flipped sign,
amplitude-weighted centroid, every least/largest swapped, a 1/N DFT, power
into 100 ohm, -3 dB for -10 dB, 20 % zero limit, 25 % missing-pulse limit,
pairing by equal predecessor, mismatch without abs, centroid from absolute
time, an undelayed envelope time axis, real-part peak, two-period boxcar):
each made at least one test fail. The same was done for sign_common,
peak_min and edge_glitch: (e+ - e-) for (e+ + e-), no halving, no main lobe, a lobe at
5 %, the least for the largest pair, the largest peak for the least, the
history ignored, 0 counted as on, the time taken without the lobe's
offset, normalised to A+ alone, x slots read for the glitch, a 1 ns window,
a window before the edge, the real part for |e|, and a common part in the
synthetic signal that follows the sign. The same again for symbol_errors and bw10_min
(the largest bw10 for the least, bw10 doubled, the warm-up pulse judged,
every file's figure taken from file 0, errors counted only in paired slots
or only in the last file, an unpaired error taken as paired): each made a
test fail.

The same was done for the spectrum: the continuous PSD at half its
density, the lines at half their power, the mean pooled over the slots, the
960 to 1610 MHz band to 1650 MHz, the 1990 to 3100 MHz band to 3200 MHz,
the band above 10.6 GHz from 10.4 GHz, the second GPS band from 1575 MHz,
the GPS bands in 1 MHz, -18 dB from 325 MHz, -10 dB beyond 400 MHz, the
largest margin for the least, the larger of line and continuous PSD for
their sum, the +/-/0 train left out, the first train's margin for the
least of both, the mask's reference from the +/-/0 train, the slot taken
from the falling edge, and no check that the last period fits.

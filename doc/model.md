# The Verilog-A model

model/abipulse.va is the whole IP as its equations, with the top level's
ports in the top level's order. OpenVAF compiles it for ngspice (`make
model` puts it in build/model/). It has no events: every state is a node
with a `ddt`, so it runs in the pulse bench's own harness and in long
records that the transistors cannot afford.

## Equations

The triangle is a ramp integrator on the node `ramp`, in units of 2kT/q:

    d ramp/dt = slope_up u - slope_down (1 - u) tanh((ramp - r_rest) / w_rest)

The direction u is a bistable state with stable points 0 (down or at rest)
and 1 (up), and its unstable point at theta = 0.8:

    tau_up du/dt = -16 u (u - theta)(u - 1) - 10 turn u + tau_up k_set rise (1 - u)

`rise` is the rectified derivative of prf_clk over vddl, which integrates
to 1 over one rising edge, so the edge sets u. `turn` is a steep step at
ramp = r_turn, which resets it. With theta above 1/2, rest is the only DC
solution, and the operating point needs no initial condition. The pairs
see r, the ramp through the transconductor's soft ceiling:

    r = r_top - w_top ln(1 + exp((r_top - ramp) / w_top))

The symbol register holds en and pol as nodes that follow their inputs
only while `rise` is non-zero, and rst_n low drives en to 0:

    dq/dt = k_set rise (d - q)          (q = en_q, pol_q; d the input's level)

The steering puts the tails at

    I_P = en_q I_B + s i_lo,   I_N = en_q I_B - s i_lo,   s = en_q (2 pol_q - 1),
    i_lo = g_lo (v(lo_p) - v(lo_n))

so g_pos sends LO+ into P, g_neg into N, and the off state sends both
tails to the dump (2 I_B (1 - en_q) on out_n). Each LO input is loaded by
its termination, g_term and c_term to vss. Each pair solves its law on an
internal node that holds atanh(y), which keeps |y| < 1 through every
Newton step:

    2VT atanh(y_P) + I_P R_ee,P y_P = (r + Voff_P) 2VT
    2VT atanh(y_N) + I_N R_ee,N y_N = (r - Voff_N) 2VT
    out_p = I_P (1 + y_P)/2 + I_N (1 + y_N)/2
    out_n = I_P (1 - y_P)/2 + I_N (1 - y_N)/2 + dump

Each collector line drives a parallel R, L and C to vdd. The driver is a
follower of gain g_ef on v(out_p) - v(vdd) with 5 ohm of output
resistance, then C1 (1.6 pF) in series and L2 (3.0 nH with its Q = 10
series resistance) with 100 fF of pad and wire to vss at rf_out. L2 is
rf_out's DC path to vss.

## Where the parameters come from

The model bench (`signoff sim signoff/abipulse.toml model --corner C`, run
by `python3 -m model.bench`) simulates three blocks at the corner, then
the model, then a short transient of the whole circuit on transistors.
No parameter is taken from the compared peak.

| Parameters | Block simulation | How |
|---|---|---|
| r_rest, slope_up, slope_down, r_turn, r_top, w_top | model/ramp.sp: trigen with the mixer and the driver as loads, g_pos on, the LO running | r(t) = (bp_a - bn_b)/(2kT/q), averaged over one LO period, fitted by least squares above r = -4.2 |
| Voff_P, Voff_N | the same run | (bp_a - bp_b) and (bn_b - bn_a) less r at the top, plus each pair's own offset dv (below) |
| I_B, g_lo, g_term, c_term | model/core.sp: the core in the mixer, collectors held at vdd by ammeters, P switched fully to out_p and N to out_n | DC and 3993.6 MHz component of each collector line over 16 LO cycles, over the LO voltage; the LO inputs' admittance |
| R_ee, dv for each pair | model/core.sp, LO off, tail currents near 1 mA and 5 mA, each pair alone at r = 0 (the other switched off) | the split y from the line currents, the offset vd read at the bases; the pair law at the two points gives R_ee and dv |
| R, L, C of each tank | model/loads.sp: .ac with equal currents in antiphase into out_p and out_n, the bases at the triangle's top | R is the peak impedance, C from the -3 dB width, L from the centre |
| g_ef | the same run | abs(v(rf_out)/v(out_p)) at 3993.6 MHz over the model's own high-pass |

The bases in core.sp and loads.sp sit behind the impedances of trigen's
base stage (the a bases 1 kohm, the b bases much lower), because at
4 GHz those impedances change how the LO current splits in the pairs.
The whole-circuit reference is model/chip.sp: the pulse bench's harness,
stimulus, netlist and measurement with the slots x, w, +, - (the fewest
that give a + and a - after the warm-up). The model runs the same
stimulus (model/short.sp) for peak_error_pct, and the pulse bench's own
pattern (model/pulse.sp) for its peak_mv, bw10_mhz and sigma_ns.

The loads' run is also the block bench of the loads and the driver: it
prints each tank's centre, peak and -3 dB width, and the chain from
collector current to rf_out (loads_gain_ohm at 3993.6 MHz, loads_f0_mhz,
loads_bw10_mhz, the -10 dB width of that transfer) and the driver's gain.
The bench runs at every corner, so slow and fast give both capacitor
corners.

## Results

Figures from CI of commit 1f31039 (`signoff run`, the model bench at each
corner), the model against the whole circuit with the extracted core, its
six npn13G2 self-heating, and every other block on its schematic. The
block decks hold those six at the die's temperature (model/env.inc): a DC
split heats them to the split's own steady state, which a pulse of 1 ns
never reaches, and with that heat in the splits the model read 16 % high
at typical (`signoff sim`, a scratch run before the change). The
transistor run takes 31 to 32 s.

| Figure | slow | typical | fast | slow_fast_rc |
|---|---|---|---|---|
| peak_error_pct (row: 10 %) | 7.27 | 7.46 | 5.72 | 5.11 |
| model peak_mv | 108.0 | 121.5 | 123.7 | 89.5 |
| transistors' peak (chip_peak_mv) | 100.7 | 113.1 | 117.0 | 85.2 |
| model bw10_mhz / transistors' | 598.1 / 607.8 | 764.7 / 769.9 | 951.7 / 957.6 | 704.0 / 705.7 |
| model sigma_ns / transistors' | 0.849 / 0.831 | 0.659 / 0.650 | 0.527 / 0.521 | 0.725 / 0.716 |
| r_rest, r at the top | -4.49, -0.100 | -4.81, -0.092 | -5.14, -0.095 | -4.46, -0.080 |
| slope_up, slope_down (fit), per ns | 3.20, 3.02 | 4.07, 4.06 | 4.98, 5.47 | |
| r_turn, r_top, w_top (fit) | 1.61, -0.12, 0.40 | 1.81, -0.09, 0.55 | 2.03, -0.06, 0.68 | |
| model Voff_P, Voff_N | 1.056, 0.943 | 1.037, 0.941 | 1.028, 0.942 | |
| I_B, i_lo, mA | 2.76, 1.81 | 3.21, 1.86 | 3.80, 1.90 | 3.28, 1.92 |
| R_ee P, N, ohm | 5.74, 5.23 | 4.61, 4.12 | 3.64, 3.24 | |
| tank out_p: centre MHz, R ohm, -3 dB MHz | 3794, 138.2, 1304 | 3971, 133.5, 1458 | 4174, 127.5, 1660 | |
| tank out_n: centre MHz, R ohm, -3 dB MHz | 3624, 142.2, 1175 | 3785, 138.2, 1317 | 3967, 132.9, 1503 | |
| loads: gain at 3993.6 MHz, ohm | 111.2 | 114.3 | 107.6 | 94.5 |
| loads: centre, -10 dB width, MHz | 3785, 3682 | 3959, 4112 | 4160, 4679 | 4098, 5104 |
| driver gain at 3993.6 MHz | 0.836 | 0.857 | 0.866 | 0.829 |

The model's pulse has the transistors' width at every corner (sigma within
2.2 %), and its peak reads 5 to 7.5 % high. With the triangle's turn now
at the top of the bell (r_top -0.06 to -0.12), the internal ramp turns
well above the soft ceiling (r_turn 1.6 to 2.0), and the ceiling's
rounding w_top carries the top's dwell. The agreement was 6 to 8.5 % with the earlier triangle, which
turned on the bell's slope.

## The planted fault

tests/faults/lo_tap_half.patch draws the LO taps' 16.5 ohm legs at twice
their width (about 8 ohm), which halves the LO at the mirror gates. In
CI's fault run (commit 1f31039, slow):

| Figure, slow | design | with the fault |
|---|---|---|
| model peak_mv (row model_peak_slow: 80 mV) | 108.0 | 61.4 |
| transistors' peak | 100.7 | 58.9 |
| peak_error_pct | 7.27 | 4.16 |
| i_lo, mA | 1.81 | 1.02 |

The model follows the transistors down, so the agreement row alone would
not see the slip. The row on the model's own peak at slow does.

## Spectrum

`make model-spectrum` runs the model bench at typical (for its
parameters), then 400 PRF periods through the model: two settling slots,
the warm-up +, then +, - and 0 drawn with equal probability from numpy's
generator with seed 802154. The power spectral density of rf_out into
50 ohm is the continuous part (Welch's average over 8-period Hann
segments of the record less its mean period) plus the lines at the PRF's
harmonics (the mean period's Fourier series), each line in one 1 MHz
bandwidth. With a 0 dBi antenna it is held to the FCC's -41.3 dBm/MHz
EIRP from 3.1 to 10.6 GHz.

From `make model-spectrum` on commit 7e63529 (the model at typical, whose
own peak in that run was 108.1 mV): the highest density in the band is
-46.4 dBm/MHz at 3947 MHz, a margin of 5.1 dB under the limit. The lines
near 8 GHz (LO harmonics on the pulses' common part) stay under
-70 dBm/MHz. This is the model's spectrum only, and it carries the
model's 8 % excess in peak (about 0.7 dB): on the transistors' peak the
margin would be near 5.8 dB. No transistor run this long was made.

![PSD of the model's output](model_spectrum.png)

## What the agreement took

Each attempt below is a full model bench at typical (peak_error_pct, the
model's peak against 99.8 mV on transistors).

| Attempt | peak_error_pct, typical |
|---|---|
| Plain triangle (linear up to the measured top), pair law from DC splits with the bases driven through 10 ohm, tanks from one collector driven alone | 24.2 (model 75.7 mV, pulse 20 % narrow) |
| The triangle's rounded top fitted from trigen's r(t) | 17.2 |
| Tanks from both collectors driven in antiphase | 15.6 (a scratch run of the model alone on the same block figures) |
| Pair law from the 3993.6 MHz split behind trigen's base impedances | 10.9 (pulse 11 % wide) |
| The triangle read with the LO on | 10.0 (fast 14.4) |
| Pair law from DC splits behind trigen's base impedances, offset read at the bases | 10.9 (fast 11.4, widths right) |
| Loads read with the bases at the triangle's top | 8.4 (slow 8.4, fast 7.4) |

What is left is a gain excess of 7 to 8.5 % with the right shape. In a
scratch comparison at typical with the LO running and the bases held
still, the transistors lost 9.8 % of out_p between r = -0.06 and r = -0.6,
and the model 4.8 %. We think the cause is the 4 GHz split in pair P: the
a bases' 1 kohm, seen through the devices' falling current gain, takes LO
current from the a side, which cancels between P and N at r = 0 but not
away from it. The quasi-static pair law has no place for it.

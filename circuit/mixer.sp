* mixer: LO terminations and taps, mirror gate bias, collector tanks
.include inductor.sp
.subckt mixer vdd vss lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n

* ---- LO+ termination and tap ----
* 33.5 ohm: rppd 20 um x 2.31 um; 16.5 ohm: 20 um x 1.0 um (heads included).
* On the extracted core the 17 ohm tap took i_lo to 0.750 I_B at slow; 16.5
* ohm leaves 3 % of room, paid from the driver's gain (doc/margin.md).
xrtp1 lo_p tap_p vss rppd w=20u l=2.31u
xrtp2 tap_p vss vss rppd w=20u l=1.0u
* 3 pF coupling (45 um square): 13 ohm at 4 GHz against the gate's 0.3 pF
xccp tap_p gp cap_cmim w=44.7u l=44.7u
* gate bias: 560 ohm rppd 5 um x 9.35 um from the reference. With the 3 pF
* coupling cmim that is a 1.7 ns time constant. A 5 kohm bias (15 ns) kept
* each gate's kick from the tail's swing under the last pulses, which go to
* MP's gate after a + and to MN's after a -: the nominal +/- mismatch read
* 1.3 % at LO phase 90 with it, 0.2 % with this one (doc/failures.md).
xrbp ib_mix gp vss rppd w=5u l=9.35u

* ---- LO- termination and tap (the mirror image) ----
xrtn1 lo_n tap_n vss rppd w=20u l=2.31u
xrtn2 tap_n vss vss rppd w=20u l=1.0u
xccn tap_n gn cap_cmim w=44.7u l=44.7u
xrbn ib_mix gn vss rppd w=5u l=9.35u

* ---- Collector loads ----
* 2.0 nH (Q = 10: 502 ohm parallel at 4 GHz) || 214 ohm rppd (5 um x 3.85
* um) = 150 ohm, loaded Q = 3.0 (a 1.33 GHz wide tank). Tuning cmim to vdd:
* 0.79 pF less the collectors, the driver's input and wiring, trimmed in an
* .ac run of the loads with the driver attached. The tank is centred at
* 4.07 GHz at the typical corner, not 3.99: peak_out binds at slow, where
* the high cmim corner puts it at 3.89 GHz (3.81 GHz when centred), and
* the drawn collector buses will pull it down further. On the extracted core
* with the driver's L-section and the pairs drawn as 32 units, 21.15 um on
* out_p and 20.55 um on out_n put the tanks' centres at 3705 and 3890 MHz,
* typical (doc/margin.md).
xlp vdd out_p ind_q10 l=2.0n
xrlp vdd out_p vss rppd w=5u l=3.85u
xctp out_p vdd cap_cmim w=21.15u l=21.15u
xln vdd out_n ind_q10 l=2.0n
xrln vdd out_n vss rppd w=5u l=3.85u
xctn out_n vdd cap_cmim w=20.55u l=20.55u

xcore out_p out_n bp_a bp_b bn_a bn_b g_pos g_neg g_off ib_mix gp gn vss mixer_core

* estimated wire load: LO feeds from the pads to the taps, 150 um each
cw_lop lo_p vss 30f
cw_lon lo_n vss 30f
* estimated wire load: collector lines from the core to the loads, 100 um
cw_outp out_p vss 20f
cw_outn out_n vss 20f
.ends mixer

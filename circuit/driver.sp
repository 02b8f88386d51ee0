* driver: class-A npn13G2 emitter follower from out_p into 50 ohm, through a
* series cmim C1 and a shunt inductor L2 at rf_out (architecture 4, "driver").
*
* C1 and L2 with the 50 ohm load form a second-order high-pass of Q about
* 0.7 (Q = R sqrt(C/L)) with its corner at 2.0 GHz (at or below 3 GHz, pad
* included): C1 = 1.11 pF, L2 = 5.7 nH. At 3993.6 MHz the follower then sees
* about 50 ohm and rf_out is about 0.95 of the emitter's swing. L2 also gives
* rf_out its DC path to vss.
* Bias: ib_drv (0.5 mA PTAT from trigen) into a diode-connected reference,
* mirrored 12x into the emitter: 6 mA, at least 1.5 x the peak load current
* (about 2.6 mA for 130 mV peak into 50 ohm) at every corner.
.include inductor.sp
.subckt driver vdd vss in ib_drv rf_out

* Follower: Nx = 8 carries 6 mA at 0.75 mA per Nx (ICMAX 3.5 mA/Nx): 1/gm
* about 4 ohm and the emitter and base resistances halved against Nx = 4
* (which gave a gain of only 0.77 into the 50 ohm network). Vce = Vbe +
* swing, under 1.2 V.
* selft=0: the kit's self-heating node returned NaN in the operating-point
* search at 85 C for 3 of 10 mismatch draws (CI run of 2026-12-22: match
* and lo_off at fast, samples 1, 8, 10; doc/failures.md), and all three
* converge without it. The follower's dissipation is steady (6 mA at about
* 0.8 V, 5 mW, whatever the data), so its temperature rise only shifts its
* Vbe by a constant few mV; leaving it out moves no pulse figure.
xqef vdd in e vss npn13G2 Nx=8 selft=0

* Emitter sink: 48 um / 0.5 um (12 fingers of 4 um), reference 4 um / 0.5 um
* (1 finger): ratio 12. L = 0.5 um for output resistance and matching; a
* 50 ohm / 600 ohm rppd degeneration sets the ratio by resistors as well.
* Drain at vdd - Vbe: 0.5 V (slow) to 0.85 V (fast), Vdsat about 0.15 V.
xmef e gb sb vss sg13_lv_nmos w=48u l=0.5u ng=12 as=1.032e-11 ad=9.12e-12 ps=61.16u pd=52.56u
xmrf ib_drv ib_drv sr vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
* rppd 6 um x 0.885 um = 50 ohm; 0.5 um x 0.885 um = 600 ohm (the same
* squares at a twelfth of the width, heads included)
xrsb sb vss vss rppd w=6u l=0.885u
xrsr sr vss vss rppd w=0.5u l=0.885u
* gate: the sink's gate hangs on the reference through 2 kohm, and a 2 pF cmim
* holds it still against the emitter's 4 GHz swing coupled through Cgd.
xrg ib_drv gb vss rppd w=0.5u l=3.6u
xcg gb vss cap_cmim w=36.5u l=36.5u

* High-pass: C1 1.11 pF (27.2 um square), L2 5.7 nH to vss.
xc1 e rf_out cap_cmim w=27.2u l=27.2u
xl2 rf_out vss ind_q10 l=5.7n

* estimated wire load: out_p to the follower's base, 50 um
cw_in in vss 10f
* estimated wire load: emitter to C1 and the sink, 40 um
cw_e e vss 8f
* estimated wire load: rf_out from C1 and L2 to the pad, 100 um (pad itself
* is estimated in abipulse.sp)
cw_rf rf_out vss 20f
.ends driver

* driver: class-A npn13G2 emitter follower, C1 and L2 into 50 ohm at rf_out
.include inductor.sp
.subckt driver vdd vss in ib_drv rf_out

* Follower: Nx = 8 carries at most 6.4 mA, 0.8 mA per Nx (ICMAX 3.5 mA/Nx): 1/gm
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
* (1 finger): ratio 12, 3.8 mA at slow to 6.4 mA at fast, at least 1.5 x the
* peak load current (doc/margin.md). L = 0.5 um for output resistance and
* matching; a 50 ohm / 600 ohm rppd degeneration sets the ratio by resistors
* as well.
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

* L-section: C1 1.6 pF (32.7 um square) and L2 3.0 nH to vss show the
* emitter about 38 ohm for rf_out's 50 ohm and pad at 3993.6 MHz, so rf_out
* swings 1.1 times the emitter. The gain peaks near the band, so the C corner
* moves it by about 1 %, and the corner sits near 1.9 GHz. The first cut's
* 2 GHz high-pass (1.11 pF, 5.7 nH) showed the emitter 46 ohm and lost 6 %
* at bcs C (doc/margin.md). L2 is also rf_out's DC path to vss.
xc1 e rf_out cap_cmim w=32.7u l=32.7u
xl2 rf_out vss ind_q10 l=3.0n

* estimated wire load: out_p to the follower's base, 50 um
cw_in in vss 10f
* estimated wire load: emitter to C1 and the sink, 40 um
cw_e e vss 8f
* estimated wire load: rf_out from C1 and L2 to the pad, 100 um (pad itself
* is estimated in abipulse.sp)
cw_rf rf_out vss 20f
.ends driver

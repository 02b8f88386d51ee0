* trigen: PTAT bias, ib_mix and ib_drv, and the triangle on the pair bases
* qbs/qbd and c5/g12 break the PTAT and CTAT loops for their probes; the top
* level joins each pair into one net.
* selft=0 on every npn13G2 here: none carries over 0.48 mA, and several sit
* at zero current, where the kit's self-heating node stalls.

.subckt trigen vdd vss clk_a ib_mix ib_drv bp_a bp_b bn_a bn_b qbs qbd c5 g12

* ==== PTAT core =================================================================
* q1: four npn13G2 Nx = 1, diode-connected, 5 uA each
* q1 and q2 from 4 and 32 instances, not 1 and 8: the kit draws one 10 %
* area factor per instance, and one draw each spread I_p by 5.1 % over
* the seeds, which the pulse's peak follows; four times the instances
* halve it at the same density ratio (doc/failures.md)
xq1a qbs qbs vss vss npn13G2 Nx=1 selft=0
xq1b qbs qbs vss vss npn13G2 Nx=1 selft=0
xq1c qbs qbs vss vss npn13G2 Nx=1 selft=0
xq1d qbs qbs vss vss npn13G2 Nx=1 selft=0
* q2: 32 npn13G2 Nx = 1 (ratio 8), 0.63 uA each, emitters on R_p;
* collectors on the PMOS diode
xq2_1 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_2 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_3 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_4 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_5 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_6 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_7 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_8 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_9 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_10 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_11 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_12 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_13 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_14 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_15 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_16 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_17 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_18 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_19 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_20 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_21 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_22 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_23 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_24 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_25 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_26 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_27 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_28 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_29 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_30 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_31 pg qbd ep vss npn13G2 Nx=1 selft=0
xq2_32 pg qbd ep vss npn13G2 Nx=1 selft=0
* R_p = kT/q ln 8 / 20 uA = 2.69 kohm: rppd 2 um x 20.4 um
xrp ep vss vss rppd w=2u l=20.4u
* PMOS mirror, 20 um / 1 um (Vov about 0.16 V at 20 uA: the PMOS diode keeps
* q2's collector within 0.45 V of its base at slow). L = 1 um for matching
* and output resistance of every copy below.
xm3 pg pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05
xm4 qbs pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05
* start-up: while the core is off, pg sits near vdd and qbs at 0, so this
* nmos (gate pg, source qbs) pushes a few uA into q1/q2's bases. Running,
* pg = vdd - Vsg = 1.0 V (typical) against qbs = Vbe = 0.75 V: Vgs is
* 0.25 V, under Vth with the body effect of a 0.75 V source (20 nA).
* 0.5/2 um keeps the leak small at fast (85 C, 1.575 V).
xms vdd pg qbs vss sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
* the mirror gate line carries about 6 pF of copies; 0.5 pF more to vdd
* holds it against the drains' switching
xcpg pg vdd cap_cmim w=18.3u l=18.3u

* ==== Copies of I_p (PMOS, source vdd, gate pg) ===================================
* ib_drv: 25 I_p = 0.50 mA PTAT (driver class-A bias, architecture 4)
xmdrv ib_drv pg vdd vdd sg13_lv_pmos w=500u l=1u ng=50 as=9.8e-11 ad=9.5e-11 ps=0.0005396 pd=0.000519
* ib_mix, PTAT part: 4.7 I_p = 94 uA
xmmixp ib_mix pg vdd vdd sg13_lv_pmos w=94u l=1u ng=12 as=2.021e-11 ad=1.786e-11 ps=0.0001148 pd=9.856e-05
* ramp charge current I_r = 4.8 I_p = 96 uA into x
xmr x pg vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=2.064e-11 ad=1.824e-11 ps=0.0001172 pd=0.0001006
* the NMOS bias diodes: 8 I_p into nb, I_p into nb2
xmnf nb pg vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=3.19e-11 ad=3.04e-11 ps=0.0001828 pd=0.0001722
xmnf2 nb2 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05
* the CTAT loop's collector feed: I_p
xm5f c5 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05

* ==== NMOS copies ===============================================================
* Two diodes: nb (0.5 um, moderate inversion) for the tail, whose drain sits
* near 0.2 V, and nb2 (2 um long) for the copies whose drains sit near 1 V,
* where a 0.5 um device's drain-induced barrier lowering added 60 % (first
* simulation, doc/failures.md).
* nb: eight 4.4 um fingers at 8 I_p, the copies' density: one finger's
* Vth draw spread I_T by 4.2 % over the seeds
xmnd nb nb vss vss sg13_lv_nmos w=35.2u l=0.5u ng=8 as=8.008e-12 ad=6.688e-12 ps=4.764e-05 pd=3.824e-05
* tail I_T = 22.7 I_p = 470 uA, 100 um / 0.5 um against 35.2 um at 8 I_p:
* saturated down to 0.12 V
xmt t nb vss vss sg13_lv_nmos w=100u l=0.5u ng=20 as=2.05e-11 ad=1.9e-11 ps=0.0001182 pd=0.0001076
xmnd2 nb2 nb2 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06
* I_o into bn_a: 16 um against the 8 um diode, 2 I_p by ratio, 53 uA at
* its 1.4 V drain (the ratio that a 0.5 um pair gave was 60 % high)
xmo1 bn_a nb2 vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05
* bp_b's sink is 4 I_o through R_a/4: bp_b also feeds the dump's bases
* (2 I_B in the off state) and pair P's b device; a quarter of the
* resistance takes a quarter of their base currents' error on Voff
xmo2 bp_b nb2 vss vss sg13_lv_nmos w=64u l=2u ng=16 as=1.336e-11 ad=1.216e-11 ps=7.868e-05 pd=7.008e-05
* ramp discharge 2 I_r: 60 um against the 8 um diode (7.5, not 9.6: the
* copy sits at 0.8 V against the diode's 0.4 V and runs 25 % above its
* ratio; trimmed so that x falls and rises at the same rate, typical)
xmrs s nb2 vss vss sg13_lv_nmos w=60u l=2u ng=12 as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05
* gate lines nb and nb2 held by 1 pF each against the drains' swings
xcnb nb vss cap_cmim w=25.8u l=25.8u
xcnb2 nb2 vss cap_cmim w=25.8u l=25.8u

* ==== Ramp ======================================================================
* C_x: 11.9 um square cmim, 0.21 pF, plus about 70 fF of bases and drains:
* the slope that holds sigma at slow under 0.85 ns with the top's dwell
xcx x vss cap_cmim w=11.9u l=11.9u
* steering of 2 I_r: onto x while run = 1, else to vdd (both stay saturated).
* The gates are fed through 5 kohm with about 50 fF (30 fF cmim and the
* gate): the current moves over about 0.25 ns (one LO period), so x's
* slope, and r's, reverses smoothly at the turn instead of in one latch
* edge, whose 4 GHz content rang the output tank with a sign that does not
* follow the data (second review, case 1; doc/failures.md).
xmdon x gon s vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
xmdoff vdd goff s vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
xrgon run gon vss rppd w=0.5u l=9.35u
xrgoff runb goff vss rppd w=0.5u l=9.35u
xcgon gon vss cap_cmim w=4.5u l=4.5u
xcgoff goff vss cap_cmim w=4.5u l=4.5u
* rest clamp: a bipolar pair, qcc (diode-connected on x) against qcd (base
* on vcl = vref + 0.36 V, typical), tail 2 I_r: once x passes vcl, qcc
* takes the I_r that charges x and x stops at vcl within a few kT/q. vcl
* comes from the same resistor as vref, so the clamp's margin over the
* point where i reaches I_T (about vref + 0.3 V) holds at every vdd. (An
* npn diode onto an nmos diode, referred to vss, lost that margin once
* vref hung from vdd: for one mismatch draw at fast r rested at -3.7, det
* stayed up and edges were missed; before that a diode onto a resistor
* leaked the ramp: doc/failures.md.)
xqcc x x ecc vss npn13G2 Nx=1 selft=0
xqcd vdd vcl ecc vss npn13G2 Nx=1 selft=0
xmcc ecc nb2 vss vss sg13_lv_nmos w=60u l=2u ng=12 as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05

* ==== Transconductor: i from x ==================================================
* vref = vdd - I_p R_v, hung from vdd: 1.0 V at typical and at slow, so
* that the tail node t keeps 0.12 V or more at 1.425 V and -20 C, and rises
* with vdd. A ground-referenced vref (Vbe + I_p R) left t at 0.16 V at
* 1.575 V and -20 C, where qv1a then stood 1.41 V from collector to
* emitter at the top of the ramp, over BVCEO (stress bench, slow;
* doc/failures.md). R_v 24.3 kohm in two rppd: 6.7 kohm (1 um x 25.5 um)
* from vdd to vcl, the clamp's level, and 17.6 kohm (1 um x 67.4 um) from
* vcl to vref (0.36 V at typical, PTAT); the sink is an nb2 copy (6.4 um:
* 1.0 I_p at its 1 V drain)
xrv1 vdd vcl vss rppd w=1u l=25.5u
xrv2 vcl vref vss rppd w=1u l=67.4u
xmv vref nb2 vss vss sg13_lv_nmos w=6.4u l=2u ng=2 as=2.176e-12 ad=1.216e-12 ps=1.416e-05 pd=7.16e-06
* qv2's and qcd's base currents flow in R_v; 1 pF holds vref to vdd,
* 0.5 pF holds vcl
xcvref vref vdd cap_cmim w=25.8u l=25.8u
xcvcl vcl vdd cap_cmim w=18.3u l=18.3u
* qv1a -> bp_a, qv1b -> bn_a: i/2 each, R_e 880 ohm each (I_T/2 R_e = 0.2 V)
xqv1a bp_a x ea vss npn13G2 Nx=1 selft=0
xrea ea t vss rppd w=2u l=6.5u
xqv1b bn_a x eb vss npn13G2 Nx=1 selft=0
xreb eb t vss rppd w=2u l=6.5u
* qv2: carries I_T - i into the detector's PMOS diode
xqv2 dq vref t vss npn13G2 Nx=2 selft=0

* ==== Turn detector =============================================================
* A replica of the transconductor at half its tail: qr1 carries i/2 exactly
* as qv1a does (same R_e, the same law against qr2 as qv1a against qv2).
* qr1's collector det is loaded as qv1a's is: R_c from vdd, R_a's geometry
* (1.00 kohm), so det rests R_c i/2 = 0.20 to 0.33 V under vdd while x rests
* at vcl, 0.11 to 0.16 V under vdd: qr1's Vbc at rest is 0.09 to 0.17 V, out
* of saturation (trigen_ramp, vbc_qr1_rest, at the corners and crossings).
* (A PMOS diode on det held it 0.8 V under vdd: Vbc +0.68 V.)
* The comparison is a current: the common-gate pmos xmcg passes current from
* det into trip once det rises to its source level, against a 2 I_p sink
* (xmtn, 2.7 to 3.0 I_p at the trip's mid-rail drain). Its gate gb comes from
* xmcb, the same device at I_b = 2 I_p, under R_b = 3.4 R_c from vdd, so
* xmcg passes the sink's current where R_c (i/2 + I_s) falls to I_b R_b
* (0.12 to 0.18 V): once i/2 is under about 4.1 I_p (4.0 to 4.6 I_p over
* the corners and crossings, against 11.7 to 14.2 I_p at rest). That is a
* ratio of resistors and of I_p copies, not a difference of large currents.
* At rest xmcg passes 5 to 11 uA, a fifth of the sink's current or less,
* and trip sits at ground; one inverter gives resetb.
* Near the top i/2 falls by e every 0.1 to 0.15 ns (kT/q of x), so trip
* rises through vdd/2 at r = -0.43 at slow and -0.35 at fast (-0.38
* typical, -0.26 to -0.57 at slow_fast_rc and the crossings; schematic,
* trigen_ramp's r_trip), resetb falls near r = -0.25, and the ramp turns a
* few kT/q of x later, where r no longer follows x: the top lands at
* r = -0.06 to -0.14.
xqr1 det x er vss npn13G2 Nx=1 selft=0
xrer er tr vss rppd w=2u l=6.5u
xqr2 dr vref tr vss npn13G2 Nx=1 selft=0
* tail I_T/2 from nb, 50 um / 0.5 um
xmtr tr nb vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=1.1e-11 ad=9.5e-12 ps=6.22e-05 pd=5.19e-05
* qr2's collector load, as qv2's
xmpr dr dr vdd vdd sg13_lv_pmos w=50u l=0.3u ng=6 as=1.2e-11 ad=9.5e-12 ps=6.955e-05 pd=5.228e-05
* R_c: qr1's collector load, 2 um x 7.42 um as R_a
xrdt vdd det vss rppd w=2u l=7.42u
* gb: R_b 2 um x 25 um, xmcb at I_b = 2 I_p; 1 pF to vdd holds gb against
* xmcg's gate-source capacitance as det moves. The two 2 I_p nb2 copies are
* 12.8 um in two fingers: in four (3.2 um, as xmv's) they carry 15 % less
* and the trip came 0.1 in r later.
xrdb vdd sb vss rppd w=2u l=25u
xmcb gb gb sb vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
xmdb gb nb2 vss vss sg13_lv_nmos w=12.8u l=2u ng=2 as=4.352e-12 ad=2.432e-12 ps=2.696e-05 pd=1.356e-05
xcgb gb vdd cap_cmim w=25.8u l=25.8u
* the comparator: xmcg from det into trip against xmtn (2 I_p, nb2 copy)
xmcg trip gb det vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
xmtn trip nb2 vss vss sg13_lv_nmos w=12.8u l=2u ng=2 as=4.352e-12 ad=2.432e-12 ps=2.696e-05 pd=1.356e-05
xt1n resetb trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xt1p resetb trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* qv2's collector load
xmpd dq dq vdd vdd sg13_lv_pmos w=100u l=0.3u ng=10 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038

* ==== Latch and edge detector (vdd CMOS) =========================================
* start delay: clk_a through 10 kohm and 70 fF, squared by two inverters,
* puts the ramp's start about 0.5 ns later, clear of the steering's handover
* (its tail on rf_out does not follow the sign). The same R and C as the ramp,
* so the delay follows the ramp's time scale over the corners.
xrcd clk_a cd vss rppd w=0.5u l=18.7u
xccd cd vss cap_cmim w=6.8u l=6.8u
xi0n cdb cd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xi0p cdb cd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xi00n clk_d cdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xi00p clk_d cdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* clk_d rising edge -> setb low for three inverter delays (about 0.2 ns)
xi1n ca1 clk_d vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xi1p ca1 clk_d vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xi2n ca2 ca1 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xi2p ca2 ca1 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xi3n ca3 ca2 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
xi3p ca3 ca2 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* setb = NAND(clk_d, ca3)
xs1p setb clk_d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xs2p setb ca3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xs1n setb clk_d sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xs2n sn ca3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* run = NAND(setb, runb); runb = NAND(resetb, run)
xl1p run setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl2p run runb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl1n run setb l1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl2n l1 runb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl3p runb resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl4p runb run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl3n runb resetb l2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
xl4n l2 run vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* ==== Base stage ================================================================
* top = bn_b = vdd - R_t (i + 2 I_o): 30 mV at rest with R_t = 54 ohm
xrt vdd bn_b vss rppd w=10u l=1.8u
* R_a = 1.00 kohm, three equal rppd 2 um x 7.42 um
xrap bn_b bp_a vss rppd w=2u l=7.42u
xran bn_b bn_a vss rppd w=2u l=7.42u
xrab bn_b bp_b vss rppd w=8u l=7.42u
* LO decoupling of the bases (the pairs' base currents and collector-base
* capacitance carry the LO; mixer_core neutralises the latter on the a
* bases): 90 fF on bp_a and bn_a to top (R_a C = 90 ps, the same lag on
* both); bp_b is static: 2 pF (20 ohm at 4 GHz); top 2 pF to vdd.
* 200 fF on the a bases gave 5 % more peak at slow but raised the nominal
* +/- mismatch at typical to 1.4 %, over its 1 % row (doc/margin.md).
xcpa bp_a bn_b cap_cmim w=7.75u l=7.75u
xcna bn_a bn_b cap_cmim w=7.75u l=7.75u
xcpb bp_b bn_b cap_cmim w=36.5u l=36.5u
xctop bn_b vdd cap_cmim w=36.5u l=36.5u

* ==== ib_mix, CTAT part: Vbe(q5) / R_c ==========================================
* q5 at I_p holds e5 at its Vbe; m12 turns q5's collector voltage into the
* current that the 1:1 PMOS pair m15/m13 returns to e5 (negative feedback);
* m14 copies it to ib_mix. 206 uA at 27 C with R_c = 3.61 kohm.
xq5 c5 e5 vss vss npn13G2 Nx=1 selft=0
xrc e5 vss vss rppd w=1u l=13.6u
xm12 d12 g12 s12 vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2e-12 ad=5.7e-12 ps=4.288e-05 pd=3.228e-05
* 1 kohm source degeneration of m12 lowers the loop's gain-bandwidth
xr12 s12 vss vss rppd w=1u l=3.6u
xm15 d12 d12 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038
xm13 e5 d12 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038
xm14 ib_mix d12 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038
* compensation: the dominant pole at c5. 3 pF puts the crossover at 70 to
* 95 MHz, a third of the pole at d12 (three 100 um PMOS gates and m13's
* Miller capacitance): 58 to 68 degrees of phase margin. With 1 pF it
* crossed at 170 to 220 MHz, on top of that pole (26 to 39 degrees).
* More degeneration on m12 would do the same but costs c5's headroom and
* the loop's gain at slow.
xcc5 c5 vss cap_cmim w=44.7u l=44.7u

* ==== Estimated wire loads ======================================================
* estimated wire load: x and the transconductor, 50 um
cw_x x vss 10f
* estimated wire load: base lines inside trigen, 60 um each
cw_bpa bp_a vss 12f
cw_bna bn_a vss 12f
cw_bpb bp_b vss 12f
* estimated wire load: the mirror gate lines, 200 um and 100 um
cw_pg pg vss 40f
cw_nb nb vss 20f
cw_nb2 nb2 vss 20f
* estimated wire load: det beside x, 15 um; latch, 30 um each
cw_det det vss 3f
cw_trip trip vss 2f
cw_run run vss 6f
* estimated wire load: the start delay, local
cw_cd cd vss 2f
cw_clkd clk_d vss 3f
cw_runb runb vss 6f
.ends trigen

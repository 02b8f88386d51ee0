* mixer_core: offset pairs, LO tail mirror, steering switches and dump
.subckt mixer_core out_p out_n bp_a bp_b bn_a bn_b g_pos g_neg g_off ref gp gn vss

* ---- Pairs P and N: four devices of eight npn13G2, Nx = 1 ----------------
* Nx = 8 a device, not the plan's 4: at 3 mA on Nx = 4 the emitter and base
* resistances (about 30 ohm / Nx) took 14 mV of the 51.7 mV offset, so the
* pairs split 0.81 : 0.19 where tanh(1) gives 0.88 : 0.12 (doc/failures.md).
* Nx = 8 splits 0.84 : 0.16, halves ICMAX stress (6.5 mA crest at fast against
* 3.5 mA/Nx, DR-12) and lowers Vbe (headroom, architecture 6).
* Eight separate Nx = 1 instances a device: npn13G2 mismatch is one 10 % area
* draw per instance whatever Nx (kit notes), so eight draws average the
* device's area error by sqrt(8). As one Nx = 8 instance each, one seed at
* slow lost 24 % of the peak (doc/failures.md).
* Self-heating on: the b devices run about 5 K over the a devices while
* sending. The operating point at zero current prints the kit's NaN warning
* once and converges by gmin stepping (doc/failures.md).
xqpa1 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpa2 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpa3 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpa4 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpa5 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpa6 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpa7 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpa8 out_p bp_a tp vss npn13G2 Nx=1 selft=1
xqpb1 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqpb2 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqpb3 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqpb4 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqpb5 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqpb6 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqpb7 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqpb8 out_n bp_b tp vss npn13G2 Nx=1 selft=1
xqna1 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqna2 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqna3 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqna4 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqna5 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqna6 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqna7 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqna8 out_p bn_a tn vss npn13G2 Nx=1 selft=1
xqnb1 out_n bn_b tn vss npn13G2 Nx=1 selft=1
xqnb2 out_n bn_b tn vss npn13G2 Nx=1 selft=1
xqnb3 out_n bn_b tn vss npn13G2 Nx=1 selft=1
xqnb4 out_n bn_b tn vss npn13G2 Nx=1 selft=1
xqnb5 out_n bn_b tn vss npn13G2 Nx=1 selft=1
xqnb6 out_n bn_b tn vss npn13G2 Nx=1 selft=1
xqnb7 out_n bn_b tn vss npn13G2 Nx=1 selft=1
xqnb8 out_n bn_b tn vss npn13G2 Nx=1 selft=1
* Neutralisation: the a devices' collector-base capacitance (about 15 fF a
* device, linear in Nx) feeds out_p's LO swing back into bp_a and bn_a, which
* trigen drives through 1 kohm: without it the LO gain halved (doc/failures.md).
* out_n swings in antiphase to out_p, so an equal cmim from out_n to each
* a base cancels it. 3.1 um square: 14.4 fF, trimmed on the extracted core so
* that the residual out_p-to-a-base coupling equals the schematic's.
* That leaves about -6 fF, positive feedback worth about 9 % of the peak.
* A trim to zero residual lost peak_crossing, and the a-base loop gain is
* -11.1 dB or less at every corner without it (doc/margin.md).
xcnp out_n bp_a cap_cmim w=3.1u l=3.1u
xcnn out_n bn_a cap_cmim w=3.1u l=3.1u

* ---- Dump: takes both mirror outputs in the off state -----------------------
* Two Nx = 8 devices carry 2 I_B at the current density of a pair device at
* I_B, so with their bases on bp_b their emitters sit at tail P's rest level
* (DR-1): the switches' far ends do not jump at an on/off change. Collector on out_n:
* out_n then carries 2 I_B in every state (no step on the out_n tank or on
* vdd at an on/off change), and the dump's residual LO lands away from out_p.
* Self-heating on: the dump warms in the off state and cools while sending.
xqd1 out_n bp_b dmp vss npn13G2 Nx=8 selft=1
xqd2 out_n bp_b dmp vss npn13G2 Nx=8 selft=1

* ---- Steering switches: six equal sg13_lv_nmos ------------------------------
* In triode when on. 160 um / 0.13 um (32 fingers of 5 um): about 5 ohm at
* Vgs = 1.05 V, slow and cold, so <= 30 mV at the 5.25 mA crest (architecture
* 6). Equal sizes: in a polarity change the switch turning off releases its
* channel charge into the tail from which the one turning on takes it, so the
* crossfade from steer balances the charge on each tail (DR-9).
* Drain on the tail side, source on the mirror side (even fingers: the source
* has both end diffusions).
* g_pos: LO+ -> tail P, LO- -> tail N
xs1 tp g_pos dp vss sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u
xs2 tn g_pos dn vss sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u
* g_neg: LO+ -> tail N, LO- -> tail P
xs3 tn g_neg dp vss sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u
xs4 tp g_neg dn vss sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u
* g_off: both into the dump
xs5 dmp g_off dp vss sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u
xs6 dmp g_off dn vss sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u

* ---- LO tail mirror: reference between the LO+ and LO- outputs -------------
* Outputs 120 um / 0.13 um (30 fingers of 4 um): gm about 30 mS at 3 mA
* (1/gm 33 ohm), Vdsat about 0.1 V; light degeneration R_s = 12 ohm keeps
* V_s + V_dsat at the crest (5 mA) within 0.27 V of drain room at slow
* (architecture 6, DR-3, DR-11). Reference: 3 fingers of the same 4 um, R_s
* ten times larger, so I_B = 10 x ib_mix with equal Vgs.
xmp dp gp sp vss sg13_lv_nmos w=120u l=0.13u ng=30 as=2.4e-11 ad=2.28e-11 ps=140u pd=131.4u
xmn dn gn sn vss sg13_lv_nmos w=120u l=0.13u ng=30 as=2.4e-11 ad=2.28e-11 ps=140u pd=131.4u
xmr ref ref sr vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88e-12 ad=2.88e-12 ps=17.44u pd=17.44u
* R_s: rppd 20 um x 0.65 um = 12 ohm (heads included); reference 2 um x 0.65
* um = 120 ohm: the same squares at a tenth of the width. xrsp and xrsn are
* drawn as two 10 um halves in parallel, one beside each half of MP or MN
* (LVS merges them).
xrsp sp vss vss rppd w=20u l=0.65u
xrsn sn vss vss rppd w=20u l=0.65u
xrsr sr vss vss rppd w=2u l=0.65u

* ---- Dummies: one shorted finger at each end of the mirror rows and of the
* switch row (drawn in layout/mixer_core.py; LVS drops shorted devices)
xdm1 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
xdm2 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
xdm3 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
xdm4 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
xds1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u
xds2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u
.ends mixer_core

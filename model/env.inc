* mixer_core in the mixer with its next stage, for the model's block decks:
* supply, LO, gates (g_pos on), ib_mix scaled by vibm, and each base a level
* below top in units of 2kT/q (dpa, dpb, dna, dnb) behind the impedances of
* trigen's base stage. The collectors are the nodes cp and cn.
.include ../circuit/inductor.sp
.include ../circuit/mixer.sp
.include ../circuit/driver.sp

* supply and the top level's decoupling
vvdd vsup 0 {vdd}
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5
xcdd1 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd2 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd3 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd4 vdd dcd cap_cmim w=57.7u l=57.7u
xrdd1 dcd 0 0 rppd w=40u l=0.5u
xrdd2 dcd 0 0 rppd w=40u l=0.5u
xcdd5 vdd 0 cap_cmim w=51.6u l=51.6u

* LO, 0 dBm per side from 50 ohm, antiphase
vlop lop_s 0 sin(0 {vlo} 3993.6e6 0 0 0)
rlop lop_s lo_p 50
vlon lon_s 0 sin(0 {vlo} 3993.6e6 0 0 180)
rlon lon_s lo_n 50
cw_pad_lop lo_p 0 80f
cw_pad_lon lo_n 0 80f

* switch gates: g_pos on
rgpos g_pos vdd 1k
rgneg g_neg 0 1k
rgoff g_off 0 1k

* ib_mix through a 14 kohm rppd, scaled by vibm
vibm ibm_s 0 {vibm}
xribm ibm_s ibm_r 0 rppd w=2u l=107.7u
vmmix ibm_r ib_mix 0
cw_ibmix ib_mix 0 40f

* ib_drv, PTAT over rppd as in the core bench
bvdrv idrv_s 0 v=6*(temper+273.15)/300.15
xridrv idrv_s idrv_r 0 rppd w=2u l=74.0u
vmdrv idrv_r ib_drv 0
cw_ibdrv ib_drv 0 40f

* bases
bvt vt2 0 v=2*1.380649e-23*(temper+273.15)/1.602176634e-19
bpa spa 0 v={vdd}-30m-{dpa}*v(vt2)
bpb spb 0 v={vdd}-30m-{dpb}*v(vt2)
bna sna 0 v={vdd}-30m-{dna}*v(vt2)
bnb snb 0 v={vdd}-30m-{dnb}*v(vt2)
* The a bases' 1 kohm and the b bases' lower impedances set how the LO
* tail current splits at 4 GHz, so they are those of trigen's base stage.
xrnb snb bn_b 0 rppd w=10u l=1.8u
xctop bn_b vdd cap_cmim w=36.5u l=36.5u
xrpa spa bp_a 0 rppd w=2u l=7.42u
xrna sna bn_a 0 rppd w=2u l=7.42u
xrpb spb bp_b 0 rppd w=8u l=7.42u
xcpa bp_a bn_b cap_cmim w=7.75u l=7.75u
xcna bn_a bn_b cap_cmim w=7.75u l=7.75u
xcpb bp_b bn_b cap_cmim w=36.5u l=36.5u
cw_bpa bp_a 0 12f
cw_bna bn_a 0 12f
cw_bpb bp_b 0 12f

* the blocks
xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off cp cn mixer
* The core's npn13G2 held at the die's temperature (each thermal node at
* 0 K of rise). The splits are operating points, in which a self-heated
* device would sit at the split's own steady rise, which a pulse of 1 ns
* never reaches; the model's pairs follow the electrical law alone.
vth_qpa1 xmix.xcore.xqpa1.t 0 0
vth_qpa2 xmix.xcore.xqpa2.t 0 0
vth_qpa3 xmix.xcore.xqpa3.t 0 0
vth_qpa4 xmix.xcore.xqpa4.t 0 0
vth_qpa5 xmix.xcore.xqpa5.t 0 0
vth_qpa6 xmix.xcore.xqpa6.t 0 0
vth_qpa7 xmix.xcore.xqpa7.t 0 0
vth_qpa8 xmix.xcore.xqpa8.t 0 0
vth_qpb1 xmix.xcore.xqpb1.t 0 0
vth_qpb2 xmix.xcore.xqpb2.t 0 0
vth_qpb3 xmix.xcore.xqpb3.t 0 0
vth_qpb4 xmix.xcore.xqpb4.t 0 0
vth_qpb5 xmix.xcore.xqpb5.t 0 0
vth_qpb6 xmix.xcore.xqpb6.t 0 0
vth_qpb7 xmix.xcore.xqpb7.t 0 0
vth_qpb8 xmix.xcore.xqpb8.t 0 0
vth_qna1 xmix.xcore.xqna1.t 0 0
vth_qna2 xmix.xcore.xqna2.t 0 0
vth_qna3 xmix.xcore.xqna3.t 0 0
vth_qna4 xmix.xcore.xqna4.t 0 0
vth_qna5 xmix.xcore.xqna5.t 0 0
vth_qna6 xmix.xcore.xqna6.t 0 0
vth_qna7 xmix.xcore.xqna7.t 0 0
vth_qna8 xmix.xcore.xqna8.t 0 0
vth_qnb1 xmix.xcore.xqnb1.t 0 0
vth_qnb2 xmix.xcore.xqnb2.t 0 0
vth_qnb3 xmix.xcore.xqnb3.t 0 0
vth_qnb4 xmix.xcore.xqnb4.t 0 0
vth_qnb5 xmix.xcore.xqnb5.t 0 0
vth_qnb6 xmix.xcore.xqnb6.t 0 0
vth_qnb7 xmix.xcore.xqnb7.t 0 0
vth_qnb8 xmix.xcore.xqnb8.t 0 0
vth_qd1 xmix.xcore.xqd1.t 0 0
vth_qd2 xmix.xcore.xqd2.t 0 0
xdrv vdd 0 cp ib_drv rf_out driver
cw_pad_rf rf_out 0 80f
rload rf_out 0 50

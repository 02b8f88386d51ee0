stress: npn13G2 collector-emitter voltages of the whole abipulse at vdd = 1.575 V
* vdd (1.575 V, the row's "at") and vddl: set by signoff
.param tper={1/124.8e6} t0=2n lo_ph=0
.include stim_stress.inc
.include harness.inc
.include ../circuit/abipulse.sp
.include thermal.inc
.tran 4p {t0+(nslots+0.1)*tper} 0 4p

.control
set wr_singlescale
set wr_vecnames
* thermal start (thermal.inc)
op
let rest = (v(xdut.xmix.xcore.xqd1.t) + v(xdut.xmix.xcore.xqd2.t)) / 2
set tq_b = $&rest
alterparam tq_b=$tq_b
reset
save v(rf_out) v(prf_clk) v(vdd)
+ v(xdut.out_p) v(xdut.out_n) v(xdut.xmix.xcore.tp) v(xdut.xmix.xcore.tn) v(xdut.xmix.xcore.dmp) v(xdut.xdrv.e)
+ @q.xdut.xmix.xcore.xqpa1.qnpn13g2[ic] @q.xdut.xmix.xcore.xqpb1.qnpn13g2[ic]
+ @q.xdut.xmix.xcore.xqna1.qnpn13g2[ic] @q.xdut.xmix.xcore.xqnb1.qnpn13g2[ic]
+ @q.xdut.xmix.xcore.xqd1.qnpn13g2[ic] @q.xdut.xmix.xcore.xqd2.qnpn13g2[ic]
+ @q.xdut.xdrv.xqef.qnpn13g2[ic]
+ v(xdut.trig_qb) v(xdut.xtrig.pg) v(xdut.xtrig.ep) v(xdut.bp_a) v(xdut.bn_a) v(xdut.xtrig.ea)
+ v(xdut.xtrig.eb) v(xdut.xtrig.dq) v(xdut.xtrig.t) v(xdut.xtrig.x) v(xdut.xtrig.ecc)
+ v(xdut.trig_c5) v(xdut.xtrig.det) v(xdut.xtrig.er) v(xdut.xtrig.dr) v(xdut.xtrig.tr)
+ v(xdut.xmix.xcore.xqd1.t) v(xdut.xmix.xcore.xqd2.t)
foreach u 1 2 3 4 5 6 7 8
  save v(xdut.xmix.xcore.xqpa{$u}.t) v(xdut.xmix.xcore.xqpb{$u}.t) v(xdut.xmix.xcore.xqna{$u}.t) v(xdut.xmix.xcore.xqnb{$u}.t)
end
run
* check the thermal start: d stays 1 for a unit that was not read
let start_k = abs(v(xdut.xmix.xcore.xqd1.t)[0]) + abs(v(xdut.xmix.xcore.xqd2.t)[0])
foreach u 1 2 3 4 5 6 7 8
  let d = 1
  let d = abs(v(xdut.xmix.xcore.xqpa{$u}.t)[0]) + abs(v(xdut.xmix.xcore.xqna{$u}.t)[0])
  + + abs(v(xdut.xmix.xcore.xqpb{$u}.t)[0] - $tq_b) + abs(v(xdut.xmix.xcore.xqnb{$u}.t)[0] - $tq_b)
  let start_k = start_k + d
end
if start_k > 1e-3
  echo Error: the thermal start missed the core npn13G2 nodes
end
* mixer_core: pairs P and N, the dump; driver: the follower
let vce_qpa = v(xdut.out_p) - v(xdut.xmix.xcore.tp)
let vce_qpb = v(xdut.out_n) - v(xdut.xmix.xcore.tp)
let vce_qna = v(xdut.out_p) - v(xdut.xmix.xcore.tn)
let vce_qnb = v(xdut.out_n) - v(xdut.xmix.xcore.tn)
let vce_qd = v(xdut.out_n) - v(xdut.xmix.xcore.dmp)
let vce_qef = v(vdd) - v(xdut.xdrv.e)
* trigen: the PTAT core (q1a-d, q2_1-32), the transconductor (qv1a, qv1b, qv2),
* the rest clamp, the turn detector's replica (qr1, qr2) and the CTAT loop's q5
let vce_tq1 = v(xdut.trig_qb)
let vce_tq2 = v(xdut.xtrig.pg) - v(xdut.xtrig.ep)
let vce_tqv1a = v(xdut.bp_a) - v(xdut.xtrig.ea)
let vce_tqv1b = v(xdut.bn_a) - v(xdut.xtrig.eb)
let vce_tqv2 = v(xdut.xtrig.dq) - v(xdut.xtrig.t)
let vce_tqcc = v(xdut.xtrig.x) - v(xdut.xtrig.ecc)
let vce_tqcd = v(vdd) - v(xdut.xtrig.ecc)
let vce_tq5 = v(xdut.trig_c5)
let vce_tqr1 = v(xdut.xtrig.det) - v(xdut.xtrig.er)
let vce_tqr2 = v(xdut.xtrig.dr) - v(xdut.xtrig.tr)
* one unit (Nx = 1) of each pair device: its eight units are equal here
let icnx_qpa = @q.xdut.xmix.xcore.xqpa1.qnpn13g2[ic]
let icnx_qpb = @q.xdut.xmix.xcore.xqpb1.qnpn13g2[ic]
let icnx_qna = @q.xdut.xmix.xcore.xqna1.qnpn13g2[ic]
let icnx_qnb = @q.xdut.xmix.xcore.xqnb1.qnpn13g2[ic]
let icnx_qd1 = @q.xdut.xmix.xcore.xqd1.qnpn13g2[ic]/8
let icnx_qd2 = @q.xdut.xmix.xcore.xqd2.qnpn13g2[ic]/8
let icnx_qef = @q.xdut.xdrv.xqef.qnpn13g2[ic]/8
wrdata stress.dat rf_out prf_clk vce_qpa vce_qpb vce_qna vce_qnb vce_qd vce_qef
+ vce_tq1 vce_tq2 vce_tqv1a vce_tqv1b vce_tqv2 vce_tqcc vce_tqcd vce_tq5 vce_tqr1 vce_tqr2
+ icnx_qpa icnx_qpb icnx_qna icnx_qnb icnx_qd1 icnx_qd2 icnx_qef
.endc
.end

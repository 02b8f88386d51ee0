pulse: the whole abipulse sends a warm-up + then + + - - 0 + 0 -
* vdd and vddl: the corner's, set by signoff
.param tper={1/124.8e6} t0=2n lo_ph=0
.include stim_pulse.inc
.include harness.inc
.include ../circuit/abipulse.sp
.include thermal.inc
* Mirror outputs, read from labelled nets (the extracted core renumbers its
* devices): a nominal replica of each output is held at the output's gate,
* source and drain voltages by sensing sources, which load nothing, and gives
* V_ds - V_dsat and the current.
egp_rep gp_rep 0 xdut.xmix.gp 0 1
esp_rep sp_rep 0 xdut.xmix.xcore.sp 0 1
edp_rep dp_rep 0 xdut.xmix.xcore.dp 0 1
xrep_p dp_rep gp_rep sp_rep 0 sg13_lv_nmos w=120u l=0.13u ng=30 as=2.4e-11 ad=2.28e-11 ps=140u pd=131.4u mm_ok=0
egn_rep gn_rep 0 xdut.xmix.gn 0 1
esn_rep sn_rep 0 xdut.xmix.xcore.sn 0 1
edn_rep dn_rep 0 xdut.xmix.xcore.dn 0 1
xrep_n dn_rep gn_rep sn_rep 0 sg13_lv_nmos w=120u l=0.13u ng=30 as=2.4e-11 ad=2.28e-11 ps=140u pd=131.4u mm_ok=0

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
save v(rf_out) v(prf_clk) v(vsup) v(vsupl) i(vvdd) i(vvddl)
+ @n.xrep_p.nsg13_lv_nmos[vds] @n.xrep_p.nsg13_lv_nmos[vdss] @n.xrep_p.nsg13_lv_nmos[ids]
+ @n.xrep_n.nsg13_lv_nmos[vds] @n.xrep_n.nsg13_lv_nmos[vdss] @n.xrep_n.nsg13_lv_nmos[ids]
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
let ptot = -(v(vsup)*i(vvdd) + v(vsupl)*i(vvddl))
let hr_p = @n.xrep_p.nsg13_lv_nmos[vds] - @n.xrep_p.nsg13_lv_nmos[vdss]
let hr_n = @n.xrep_n.nsg13_lv_nmos[vds] - @n.xrep_n.nsg13_lv_nmos[vdss]
let it_p = @n.xrep_p.nsg13_lv_nmos[ids]
let it_n = @n.xrep_n.nsg13_lv_nmos[ids]
wrdata pulse.dat rf_out prf_clk ptot hr_p hr_n it_p it_n
.endc
.end

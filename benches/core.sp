core: mixer_core in the mixer, bases at the window centre, g_pos against g_neg
* vdd: the corner's, set by signoff
.param pos=1 hold=0 tlo={1/3993.6e6} tsettle=6n ncyc=16
.include core_env.inc

* ---- .ac only: a bases held at AC ground through ammeters ----
* hold = 0 in the transients leaves an attofarad on each base.
vhpa bp_a hpa 0
chpa hpa 0 {1a+hold*1u}
vhna bn_a hna 0
chna hna 0 {1a+hold*1u}
* out_p and out_n driven in antiphase, as the core's collectors drive them
iacp 0 out_p dc 0 ac 1
iacn 0 out_n dc 0 ac 1 180

.tran 2p {tsettle+ncyc*tlo+20p} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(bp_a) v(bp_b) v(bn_a) v(bn_b) v(vt2) i(vmmix) i(vmdrv) i(vhpa) i(vhna)
run
let ib_mix = i(vmmix)
let ib_drv = i(vmdrv)
wrdata core_pos.dat out_p out_n bp_a bp_b bn_a bn_b vt2 ib_mix ib_drv
alterparam pos=0
reset
run
let ib_mix = i(vmmix)
let ib_drv = i(vmdrv)
wrdata core_neg.dat out_p out_n bp_a bp_b bn_a bn_b vt2 ib_mix ib_drv

* residual coupling: C = Im(i_base / v(out_p)) / w, signed
alterparam hold=1
reset
ac lin 1 3993.6e6 3993.6e6
let w = 2*pi*3993.6e6
let c_res_bpa_ff = imag(i(vhpa)/v(out_p))/w*1e15
let c_res_bna_ff = imag(i(vhna)/v(out_p))/w*1e15
echo c_res_bpa_ff = $&c_res_bpa_ff
echo c_res_bna_ff = $&c_res_bna_ff
.endc
.end

core: mixer_core's tail currents and pair splits for the model
* Both collector lines are held at vdd by ammeters (vamp, vamn). Each base
* sits a level below top (vdd - 30 mV) in units of 2kT/q (dpa, dpb, dna,
* dnb), behind the impedances of trigen's base stage. First a transient
* with the LO on and each pair switched fully (P to out_p, N to out_n,
* g_pos on), so that each line carries one tail. Then operating points with
* the LO off at two tail currents (vibm): both pairs switched, and each pair
* alone at r = 0 with the other switched off.
* vdd: the corner's, set by signoff
.param vlo=0.632 vibm=5 dpa=0 dpb=12 dna=12 dnb=0
.param tlo={1/3993.6e6} tsettle=6n ncyc=16
.include env.inc

* collectors on the ammeters
vamp vdd cp 0
vamn vdd cn 0

.tran 2p {tsettle+ncyc*tlo+20p} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vamp) i(vamn) v(lo_p) v(lo_n) v(lop_s) v(vt2)
run
let i_p = i(vamp)
let i_n = i(vamn)
let lo_src = v(lop_s)
wrdata core_tails.dat i_p i_n lo_p lo_n lo_src vt2

* splits, LO off
alterparam vlo=0
foreach vb 2.1 7.8
  alterparam vibm = $vb
  alterparam dpa=0
  alterparam dpb=12
  alterparam dna=12
  alterparam dnb=0
  reset
  op
  let ip = i(vamp)
  let in = i(vamn)
  let vdp = v(bp_a) - v(bp_b)
  let vdn = v(bn_a) - v(bn_b)
  let vtk = v(vt2)
  echo split_{$vb}_both = $&ip $&in $&vdp $&vdn $&vtk
  alterparam dpb=1.0
  reset
  op
  let ip = i(vamp)
  let in = i(vamn)
  let vdp = v(bp_a) - v(bp_b)
  let vdn = v(bn_a) - v(bn_b)
  let vtk = v(vt2)
  echo split_{$vb}_p = $&ip $&in $&vdp $&vdn $&vtk
  alterparam dpa=12
  alterparam dpb=0
  alterparam dna=1.0
  reset
  op
  let ip = i(vamp)
  let in = i(vamn)
  let vdp = v(bp_a) - v(bp_b)
  let vdn = v(bn_a) - v(bn_b)
  let vtk = v(vt2)
  echo split_{$vb}_n = $&ip $&in $&vdp $&vdn $&vtk
end
.endc
.end

ramp: trigen's triangle for the model, with the mixer and driver as loads
* The trigen_ramp block bench, which also writes r(t) for the model's fit
* of the triangle. clk_a rises at 2 ns and 10.013 ns; the figures come from
* the second triangle.
* vdd: the corner's, set by signoff
vvdd vsup 0 {vdd}
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5
vck ck 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8.013n)
rck ck clk_a 200
xtg vdd 0 clk_a ib_mix ib_drv bp_a bp_b bn_a bn_b qb qb c5 c5 trigen
xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer
xdrv vdd 0 out_p ib_drv rf_out driver
rgpos g_pos vdd 1k
rgneg g_neg 0 1k
rgoff g_off 0 1k
rlop lo_p 0 50
rlon lo_n 0 50
rload rf_out 0 50
.include ../circuit/inductor.sp
.include ../circuit/mixer.sp
* 2kT/q at the simulated temperature, for the measures only
bvt vt2n 0 v=2*1.380649e-23*(temper+273.15)/1.602176634e-19
.tran 5p 19n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bp_a) v(bp_b) v(bn_a) v(bn_b) v(vt2n)
run
let r = (v(bp_a) - v(bn_b))/v(vt2n)
wrdata ramp_r.dat r
meas tran r_rest avg r from=9n to=10n
meas tran r_peak max r from=10n to=18n
meas tran tpk when r='r_peak-0.001' rise=1 from=10n
meas tran t3 when r=-3 rise=1 from=10n
meas tran t1 when r=-1 rise=1 from=10n
meas tran t1f when r=-1 fall=1 from=10n
meas tran t3f when r=-3 fall=1 from=10n
meas tran vpb find v(bp_b) at=tpk
meas tran vpa find v(bp_a) at=tpk
meas tran vna find v(bn_a) at=tpk
meas tran vnb find v(bn_b) at=tpk
let vtk = v(vt2n)[0]
let slope_up = 2/((t1 - t3)*1e9)
let slope_down = 2/((t3f - t1f)*1e9)
let voff_p = (vpa - vpb)/vtk - r_peak
let voff_n = (vnb - vna)/vtk + r_peak
echo ramp_r_rest = $&r_rest
echo ramp_r_peak = $&r_peak
echo ramp_slope_up = $&slope_up
echo ramp_slope_down = $&slope_down
echo ramp_voff_p = $&voff_p
echo ramp_voff_n = $&voff_n
.endc
.end

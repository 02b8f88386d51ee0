ramp: trigen's triangle for the model, with the mixer and driver as loads and the LO on
* A copy of the trigen_ramp block bench with the LO running (0 dBm per side
* from 50 ohm) and g_pos on, as in a + pulse: the LO reaches the pair bases
* and the a bases' ripple moves the top of the triangle. clk_a rises at
* 2 ns and 10.013 ns; model.bench reads the second triangle from ramp.dat.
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
vlop lop_s 0 sin(0 0.632 3993.6e6 0 0 0)
rlop lop_s lo_p 50
vlon lon_s 0 sin(0 0.632 3993.6e6 0 0 180)
rlon lon_s lo_n 50
cw_pad_lop lo_p 0 80f
cw_pad_lon lo_n 0 80f
cw_pad_rf rf_out 0 80f
rload rf_out 0 50
.include ../circuit/inductor.sp
.include ../circuit/mixer.sp
* 2kT/q at the simulated temperature, for the reading only
bvt vt2n 0 v=2*1.380649e-23*(temper+273.15)/1.602176634e-19
* No step cap: with the turn detector's replica qr1 in saturation (DR-39)
* ngspice stopped on its last point ('timestep too small' at 17.5 ns, on
* qr1) unless the cap sat a hair under the print step (1.9 ps); with qr1's
* collector on R_c it runs without one.
.tran 2p 17.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bp_a) v(bp_b) v(bn_a) v(bn_b) v(vt2n)
run
let r = (v(bp_a) - v(bn_b))/v(vt2n)
let vp = (v(bp_a) - v(bp_b))/v(vt2n) - r
let vn = (v(bn_b) - v(bn_a))/v(vt2n) + r
wrdata ramp.dat r vp vn
.endc
.end

trigen_ramp: trigen's triangle and bias currents with the mixer and driver as loads
* vdd and vddl: the corner's, set by signoff
vvdd vsup 0 {vdd}
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5
vck ck 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8.013n)
rck ck clk_a 200
xtg vdd 0 clk_a ib_mix_t ib_drv_t bp_a bp_b bn_a bn_b qb qb c5 c5 trigen
vmmix ib_mix_t ib_mix 0
vmdrv ib_drv_t ib_drv 0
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
* 2kT/q at the simulated temperature, as a node for the measures (no part
* of the circuit)
bvt vt2n 0 v=2*1.380649e-23*(temper+273.15)/1.602176634e-19
.tran 5p 19n

.control
save v(bp_a) v(bp_b) v(bn_a) v(bn_b) v(clk_a) v(vt2n) i(vmmix) i(vmdrv)
+ v(vdd) v(xtg.x) v(xtg.det) v(xtg.trip)
run
let r = (v(bp_a) - v(bn_b))/v(vt2n)
let edge = 10.013e-9 + 50e-12
meas tran r_rest avg r from=9n to=10n
meas tran r_peak max r from=10n to=18n
meas tran tpk when r='r_peak-0.001' rise=1 from=10n
meas tran t3 when r=-3 rise=1 from=10n
meas tran t1 when r=-1 rise=1 from=10n
meas tran t1f when r=-1 fall=1 from=10n
meas tran t42 when r=-4.2 fall=1 from=10n
meas tran td1 when r=-0.3 rise=1 from=10n
meas tran td2 when r=-0.3 fall=1 from=10n
meas tran vpb find v(bp_b) at=tpk
meas tran vpa find v(bp_a) at=tpk
meas tran vna find v(bn_a) at=tpk
meas tran vnb find v(bn_b) at=tpk
meas tran imix avg i(vmmix) from=9n to=10n
meas tran idrv avg i(vmdrv) from=9n to=10n
* the turn detector: qr1's base-collector voltage at rest (x against det),
* and r where the trip node rises through vdd/2 (DR-39, DR-41); a measure
* that finds nothing leaves its name undefined and the let below fails
let vbc_qr1 = v(xtg.x) - v(xtg.det)
meas tran vbcr avg vbc_qr1 from=9n to=10n
let trip_mid = v(xtg.trip) - v(vdd)/2
meas tran ttrip when trip_mid=0 rise=1 from=10n
meas tran rtrip find r at=ttrip
let slope_rpns = 2/((t1 - t3)*1e9)
let t_start_ns = (t3 - edge)*1e9
let t_top_ns = (tpk - edge)*1e9
let t_rest_ns = (t42 - edge)*1e9
let width_r1_ns = (t1f - t1)*1e9
let dwell_ns = (td2 - td1)*1e9
let vtk = v(vt2n)[0]
let voff_p = (vpa - vpb)/vtk - r_peak
let voff_n = (vnb - vna)/vtk + r_peak
let ib_mix_ua = imix*1e6
let ib_drv_ua = idrv*1e6
let vbc_qr1_rest = vbcr
let r_trip = rtrip
echo slope_rpns = $&slope_rpns
echo t_start_ns = $&t_start_ns
echo t_top_ns = $&t_top_ns
echo t_rest_ns = $&t_rest_ns
echo width_r1_ns = $&width_r1_ns
echo dwell_ns = $&dwell_ns
echo voff_p = $&voff_p
echo voff_n = $&voff_n
echo ib_mix_ua = $&ib_mix_ua
echo ib_drv_ua = $&ib_drv_ua
echo vbc_qr1_rest = $&vbc_qr1_rest
echo r_trip = $&r_trip
.endc
.end

ptat_loop: loop gain of trigen's self-biased PTAT core
* Middlebrook double injection: T = (Tv Ti - 1) / (2 + Tv + Ti)
* vdd and vddl: the corner's, set by signoff

vvdd vsup 0 {vdd}
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5
xtg vdd 0 clk_a ib_mix ib_drv_t bp_a bp_b bn_a bn_b qbs qbd c5 c5 trigen
vinj qbd qbs dc 0 ac 1
iinj 0 qbd dc 0 ac 0
* The operating-point search failed at ff MOS with wcs R and C, 1.575 V,
* 85 C (make crossings); a first guess at q1's Vbe lets it land on the
* running state, which the control block below still checks.
.nodeset v(qbs)=0.7
vmdrv ib_drv_t ib_drv 0
xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer
xdrv vdd 0 out_p ib_drv rf_out driver
rclka clk_a 0 1k
rgoff g_off vdd 1k
rgpos g_pos 0 1k
rgneg g_neg 0 1k
rlop lo_p 0 50
rlon lo_n 0 50
rload rf_out 0 50

.include ../circuit/inductor.sp
.include ../circuit/mixer.sp

.control
op
let ib_drv_ua = i(vmdrv)*1e6
if ib_drv_ua < 100
  echo ptat_loop: the core has not started at the operating point: no loop gain
  quit 1
end
echo ib_drv_ua = $&ib_drv_ua
* voltage injection
ac dec 20 1k 100g
let tv = -v(qbs)/v(qbd)
* current injection: i(vinj) flows from qbd through vinj to qbs, so the
* current returning from qbs is i_y = -i(vinj) and the current into qbd's
* side is i_x = 1 - i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 100g
let ti = i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(2 + ac1.tv + ti)
let tdb = db(t)
meas ac gain_peak_db max tdb
.endc
.end

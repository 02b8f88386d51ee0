startup: trigen with its loads starts on vdd ramps of 10 ns, 1 us and 100 us
* vdd and vddl: the corner's, set by signoff
.param tramp=10n

vvdd vsup 0 pwl(0 0 {tramp} {vdd})
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5

xtg vdd 0 clk_a ib_mix_t ib_drv_t bp_a bp_b bn_a bn_b qb qb c5 c5 trigen
vmmix ib_mix_t ib_mix 0
vmdrv ib_drv_t ib_drv 0
xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer
xdrv vdd 0 out_p ib_drv rf_out driver
* clk_a low from steer's inverter (a 1 kohm stand-in for its nmos)
rclka clk_a 0 1k
* off state: g_off follows vdd, g_pos and g_neg low, each through 1 kohm
rgoff g_off vdd 1k
rgpos g_pos 0 1k
rgneg g_neg 0 1k
rlop lo_p 0 50
rlon lo_n 0 50
rload rf_out 0 50

.include ../circuit/inductor.sp
.include ../circuit/mixer.sp

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vmmix) i(vmdrv)
* steps of at most 1 ns, 5 ns and 100 ns: the core starts in 0.2 to 0.7 us
* and nothing is clocked; at 20 ps, 1 ns and 10 ns the slow corner took
* 5.2 minutes, against 21 s, for the same currents (doc/failures.md)
tran 20p 2.01u 0 1n
let ib_mix = i(vmmix)
let ib_drv = i(vmdrv)
wrdata startup_10n.dat vdd ib_drv ib_mix
alterparam tramp=1u
reset
save v(vdd) i(vmmix) i(vmdrv)
tran 1n 3u 0 5n
let ib_mix = i(vmmix)
let ib_drv = i(vmdrv)
wrdata startup_1u.dat vdd ib_drv ib_mix
alterparam tramp=100u
reset
save v(vdd) i(vmmix) i(vmdrv)
tran 10n 102u 0 100n
let ib_mix = i(vmmix)
let ib_drv = i(vmdrv)
wrdata startup_100u.dat vdd ib_drv ib_mix
.endc
.end

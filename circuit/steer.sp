* steer: vddl-to-vdd level shifters and the gate drivers of the steering switches

* ---- vddl -> vdd level shifter ----------------------------------------------
.subckt steer_ls vdd vddl vss in x xb
* complement of the input, in the vddl domain (small: it loads ctrl's output)
xni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
xpi inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
* DCVS: x = not in, xb = in. The nmos (Vgs = vddl, 1.08 V at slow) must
* overpower the cross-coupled pmos (Vgs = vdd, up to 1.575 V): 4 um against
* 0.42 um pulls x below the pmos' threshold in about 50 ps at slow and cold.
xn1 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36u pd=4.76u
xn2 xb inb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36u pd=4.76u
xp1 x xb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=1.428e-13 ad=1.428e-13 ps=1.52u pd=1.52u
xp2 xb x vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=1.428e-13 ad=1.428e-13 ps=1.52u pd=1.52u
* estimated wire load: inb inside the cell
cw_inb inb vss 1f
.ends steer_ls

* ---- gate driver --------------------------------------------------------------
* Parameter lrd: length of the pull-down rppd (1 um wide, 260 ohm/sq, about
* 70 ohm of heads): 9.7 um = 2.6 kohm, 8.2 um = 2.2 kohm.
.subckt steer_drv vdd vss x xb g lrd=9.7u
* pull-up, current-limited: 4 um pmos, on while x is low (about 1 V/ns on
* the switches' gate once their channel forms)
xmp g x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36u pd=4.76u
* follower precharge: c = not x; 16 um nmos lifts g to vdd - Vth(body)
* (0.75-0.9 V) in about 0.1 ns, below the switch's turn-on level
xnc c x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
xpc c x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmf vdd c g vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
* pull-down: ob = not xb rises as soon as the command falls; the nmos
* switch (2 um) then discharges g through the rppd
xn4 ob xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
xp4 ob xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmn nd ob vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=6.8e-13 ad=3.8e-13 ps=5.36u pd=2.76u
xrd g nd vss rppd w=1u l={lrd}
* estimated wire load: local nets of the driver, about 5 um each
cw_c c vss 1f
cw_ob ob vss 1f
cw_nd nd vss 1f
.ends steer_drv

* ---- steer ----------------------------------------------------------------------
.subckt steer vdd vddl vss s_pos s_neg s_off prf_clk clk_a g_pos g_neg g_off
* prf_clk -> clk_a: shifter, then one inverter (2 um / 4 um) for trigen's
* input and its wire; clk_a rises on xc's fast falling edge
xlsc vdd vddl vss prf_clk xc xcb steer_ls
xn7 clk_a xc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xp7 clk_a xc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36u pd=4.76u
* commands: three equal shifters and drivers (separate instances)
xlsp vdd vddl vss s_pos xp xbp steer_ls
xlsn vdd vddl vss s_neg xn xbn steer_ls
xlso vdd vddl vss s_off xo xbo steer_ls
xdp vdd vss xp xbp g_pos steer_drv lrd=9.7u
xdn vdd vss xn xbn g_neg steer_drv lrd=9.7u
xdo vdd vss xo xbo g_off steer_drv lrd=8.2u

* estimated wire load: g_* from the drivers to mixer_core's edge, 50 um of
* wide Metal2 (its gate lines inside the core are loaded in mixer_core.sp)
cw_gpos g_pos vss 10f
cw_gneg g_neg vss 10f
cw_goff g_off vss 10f
* estimated wire load: clk_a to trigen, about 150 um
cw_clka clk_a vss 30f
* estimated wire load: x, xb from the shifters (beside ctrl) to the drivers
* (beside the switches), about 50 um each
cw_xp xp vss 10f
cw_xbp xbp vss 10f
cw_xn xn vss 10f
cw_xbn xbn vss 10f
cw_xo xo vss 10f
cw_xbo xbo vss 10f
* estimated wire load: the clock shifter's nodes, local
cw_xc xc vss 2f
cw_xcb xcb vss 1f
* estimated wire load: s_* from ctrl's flip-flops to the shifters beside
* them, about 25 um; prf_clk from the pad past ctrl and steer, about 100 um
cw_spos s_pos vss 5f
cw_sneg s_neg vss 5f
cw_soff s_off vss 5f
cw_prf prf_clk vss 20f
.ends steer

* abipulse: top level, with supply decoupling and estimated pad loads
* The leaf blocks come from the signoff configuration; the levels above
* them and the generated logic are included here.
.include inductor.sp
.include mixer.sp
.include ctrl.sp

.subckt abipulse vdd vddl vss lo_p lo_n prf_clk pol en rst_n rf_out

* ---- Blocks -------------------------------------------------------------------
xctrl vddl vss prf_clk en pol rst_n s_pos s_neg s_off ctrl
xsteer vdd vddl vss s_pos s_neg s_off prf_clk clk_a g_pos g_neg g_off steer
* trigen's loop-break ports are one net each here: qbs with qbd, c5 with g12
xtrig vdd vss clk_a ib_mix ib_drv bp_a bp_b bn_a bn_b trig_qb trig_qb trig_c5 trig_c5 trigen
xmix vdd vss lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer
xdrv vdd vss out_p ib_drv rf_out driver

* ---- Supply decoupling --------------------------------------------------------
* vdd: 20 pF of cmim (four 57.7 um squares) behind 2.5 ohm of rppd, which damps
* the 1.1 GHz resonance with a 1 nH bond wire (sqrt(L/C) = 7 ohm), plus 4 pF
* undamped next to the blocks for the fastest edges.
xcdd1 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd2 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd3 vdd dcd cap_cmim w=57.7u l=57.7u
xcdd4 vdd dcd cap_cmim w=57.7u l=57.7u
* the damping: two rppd 40 um x 0.5 um (5 ohm each) in parallel, 2.5 ohm
xrdd1 dcd vss vss rppd w=40u l=0.5u
xrdd2 dcd vss vss rppd w=40u l=0.5u
xcdd5 vdd vss cap_cmim w=51.6u l=51.6u
* vddl: 5 pF (57.7 um square) for the logic's clock edges
xcdl vddl vss cap_cmim w=57.7u l=57.7u

* ---- Estimated pad loads --------------------------------------------------------
* The kit's bondpad model carries no capacitance: 80 fF a pad (a 60 um pad on
* the top metals over the substrate, with its ESD diodes left out).
cw_pad_lop lo_p vss 80f
cw_pad_lon lo_n vss 80f
cw_pad_rf rf_out vss 80f
cw_pad_clk prf_clk vss 80f
cw_pad_pol pol vss 80f
cw_pad_en en vss 80f
cw_pad_rst rst_n vss 80f

* ---- Estimated wire loads between blocks ----------------------------------------
* estimated wire load: bias lines from trigen to the mixer and driver, 200 um
cw_ibmix ib_mix vss 40f
cw_ibdrv ib_drv vss 40f
* estimated wire load: clk_a from steer to trigen, 100 um
cw_clka clk_a vss 20f
.ends abipulse

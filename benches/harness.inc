* the whole abipulse in its bench surroundings; the deck sets t0, tper, lo_ph and its stimulus
vvdd vsup 0 {vdd}
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5
vvddl vsupl 0 {vddl}
lvddl vsupl vddl_b 1n
rvddl vddl_b vddl 0.5
* LO: 0 dBm per side from 50 ohm (0.632 V open circuit, 0.316 V into a
* match), antiphase, 3993.6 MHz = 32 x 124.8 MHz, so phase-locked to prf_clk;
* lo_ph is the LO's phase at prf_clk's rising edges (t0 + k tper), in
* degrees; the LO runs from t = 0.
vlop lop_s 0 sin(0 0.632 3993.6e6 0 0 {lo_ph-360*3993.6e6*t0})
rlop lop_s lo_p 50
vlon lon_s 0 sin(0 0.632 3993.6e6 0 0 {lo_ph+180-360*3993.6e6*t0})
rlon lon_s lo_n 50
* prf_clk: 124.8 MHz, 100 ps edges, from 50 ohm; its 50 % point crosses at
* t0 + k tper.
vclk clk_s 0 pulse(0 {vddl} {t0-50p} 100p 100p {tper/2-100p} {tper})
rclk clk_s prf_clk 50
* rst_n: held low for the first 0.5 ns, then released, from 50 ohm.
vrst rst_s 0 pwl(0 0 0.5n 0 0.6n {vddl})
rrst rst_s rst_n 50
* en and pol from the deck's stimulus, from 50 ohm.
ren en_s en 50
rpol pol_s pol 50

xdut vdd vddl 0 lo_p lo_n prf_clk pol en rst_n rf_out abipulse
* rf_out into 50 ohm (the pad's capacitance is estimated in abipulse.sp).
rload rf_out 0 50

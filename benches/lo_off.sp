lo_off: LO leakage at rf_out in the off state, clock and ramp running
* vdd and vddl: the corner's, set by signoff
.param tper={1/124.8e6} t0=2n lo_ph=0
.include stim_lo_off.inc
.include harness.inc
.include ../circuit/abipulse.sp
* No thermal start: the operating point, with the core's self-heating on, is
* already the off state's thermal steady state (dump warm, pairs cold).
.tran 4p {t0+(nslots+0.1)*tper} 0 4p

.control
set wr_singlescale
set wr_vecnames
save v(rf_out) v(prf_clk)
run
wrdata lo_off.dat rf_out prf_clk
.endc
.end

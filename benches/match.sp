match: positive/negative matching of the whole abipulse, + - + - 0 + 0 -
* one mismatch sample across the four LO phases (alterparam and reset)
* vdd and vddl: the corner's, set by signoff
.param tper={1/124.8e6} t0=2n lo_ph=0
.include stim_match.inc
.include harness.inc
.include ../circuit/abipulse.sp
.tran 4p {t0+(nslots+0.1)*tper} 0 4p

.control
set wr_singlescale
set wr_vecnames
save v(rf_out) v(prf_clk)
run
wrdata match_ph0.dat rf_out prf_clk
alterparam lo_ph=45
reset
run
wrdata match_ph45.dat rf_out prf_clk
alterparam lo_ph=90
reset
run
wrdata match_ph90.dat rf_out prf_clk
alterparam lo_ph=135
reset
run
wrdata match_ph135.dat rf_out prf_clk
.endc
.end

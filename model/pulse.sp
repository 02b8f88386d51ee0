pulse on the model: the Verilog-A abipulse in the pulse bench's harness
* vdd and vddl: the corner's, set by signoff
.param tper={1/124.8e6} t0=2n lo_ph=0
.include ../benches/stim_pulse.inc
.include ../benches/harness.inc
.include abipulse_model.inc

.tran 4p {t0+(nslots+0.1)*tper} 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi abipulse.osdi
save v(rf_out) v(prf_clk)
run
wrdata model_pulse.dat rf_out prf_clk
.endc
.end

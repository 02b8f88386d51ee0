spectrum: a long pseudo-random +/-/0 train through the Verilog-A abipulse
* vdd and vddl: the corner's, from the model bench's header
.param tper={1/124.8e6} t0=2n lo_ph=0
.include stim_spectrum.inc
.include ../benches/harness.inc
.include abipulse_model.inc

* Breakpoints of the long clock train come within rounding of each other
* after about 150 periods, which stopped the run with a timestep too small.
.option minbreak=1e-13
.tran 4p {t0+(nslots+0.1)*tper} 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi abipulse.osdi
save v(rf_out) v(prf_clk)
run
wrdata model_spectrum.dat rf_out prf_clk
.endc
.end

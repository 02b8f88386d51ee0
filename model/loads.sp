loads: the collector tanks and the driver around the core, small signal
* The loads' block bench: AC currents of equal size in antiphase into out_p
* and out_n, as the core's collectors drive them, with the core at the
* window centre (g_pos on) and the driver into 50 ohm. Driving one side
* alone reads out_p about a third low at typical, because the a bases'
* residual coupling to the collectors then goes uncancelled.
* vdd: the corner's, set by signoff
.param pos=1
.include ../benches/core_env.inc

iacp 0 out_p dc 0 ac 1
iacn 0 out_n dc 0 ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 951 0.5e9 10e9
let zp_re = real(v(out_p))
let zp_im = imag(v(out_p))
let zn_re = -real(v(out_n))
let zn_im = -imag(v(out_n))
let rf_re = real(v(rf_out))
let rf_im = imag(v(rf_out))
wrdata loads.dat zp_re zp_im zn_re zn_im rf_re rf_im
.endc
.end

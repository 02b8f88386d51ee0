loads: the collector tanks and the driver around the core, small signal
* The loads' block bench: an AC current into out_p, then into out_n, with
* the core at the window centre (g_pos on) and the driver into 50 ohm.
* vdd: the corner's, set by signoff
.param pos=1 ip=1 in=0
.include ../benches/core_env.inc

iacp 0 out_p dc 0 ac {ip}
iacn 0 out_n dc 0 ac {in}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 951 0.5e9 10e9
let zp_re = real(v(out_p))
let zp_im = imag(v(out_p))
let rf_re = real(v(rf_out))
let rf_im = imag(v(rf_out))
wrdata loads_p.dat zp_re zp_im rf_re rf_im
alterparam ip=0
alterparam in=1
reset
ac lin 951 0.5e9 10e9
let zn_re = real(v(out_n))
let zn_im = imag(v(out_n))
wrdata loads_n.dat zn_re zn_im
.endc
.end

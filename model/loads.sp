loads: the collector tanks and the driver around the core, small signal
* The loads' block bench: AC currents of equal size in antiphase into out_p
* and out_n, as the core's collectors drive them, with the pair bases at
* the top of the triangle (dpa, dpb, dna from trigen's run, LO off) and the
* driver into 50 ohm. Driving one side alone reads out_p about a third low
* at typical, because the a bases' coupling to the collectors then goes
* uncancelled.
* vdd: the corner's, set by signoff
.param vlo=0 vibm=5 dpa=0 dpb=1 dna=1 dnb=0
.include env.inc

iacp 0 cp dc 0 ac 1
iacn 0 cn dc 0 ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 951 0.5e9 10e9
let zp_re = real(v(cp))
let zp_im = imag(v(cp))
let zn_re = -real(v(cn))
let zn_im = -imag(v(cn))
let rf_re = real(v(rf_out))
let rf_im = imag(v(rf_out))
wrdata loads.dat zp_re zp_im zn_re zn_im rf_re rf_im
.endc
.end

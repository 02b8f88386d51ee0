tanks: the collector tanks and the driver around the core, small signal
* vdd: the corner's, set by signoff
.param pos=1 ip=1 in=0
.include core_env.inc

* test currents into the collectors, one tank at a time
iacp 0 out_p dc 0 ac {ip}
iacn 0 out_n dc 0 ac {in}

.control
set num_threads=1
ac lin 801 2e9 6e9
let z = mag(v(out_p))
let g = mag(v(rf_out)/v(out_p))
alterparam ip=0
alterparam in=1
reset
ac lin 801 2e9 6e9
let z = mag(v(out_n))

* centre, peak and -3 dB width of each tank's impedance
foreach plot ac1 ac2
  setplot $plot
  let k = 0
  let kmax = 0
  while k lt length(z)
    if z[k] gt z[kmax]
      let kmax = k
    end
    let k = k + 1
  end
  if kmax eq 0 or kmax eq length(z) - 1
    echo tanks: the peak of $plot lies at the sweep's edge
    quit 1
  end
  let f0 = real(frequency[kmax])
  let zpk = z[kmax]
  meas ac flo when z=zpk/sqrt(2) rise=1 > /dev/null
  meas ac fhi when z=zpk/sqrt(2) fall=1 > /dev/null
end
setplot ac1
let f0_p_mhz = f0/1e6
let z_p_ohm = zpk
let bw_p_mhz = (fhi - flo)/1e6
meas ac drv_gain find g at=3993.6e6
setplot ac2
let f0_n_mhz = f0/1e6
let z_n_ohm = zpk
let bw_n_mhz = (fhi - flo)/1e6
echo f0_p_mhz = $&ac1.f0_p_mhz
echo z_p_ohm = $&ac1.z_p_ohm
echo bw_p_mhz = $&ac1.bw_p_mhz
echo f0_n_mhz = $&f0_n_mhz
echo z_n_ohm = $&z_n_ohm
echo bw_n_mhz = $&bw_n_mhz
.endc
.end

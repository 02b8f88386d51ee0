abase_loop: loop gain from out_p through the a bases and back, pulse peak
* vdd: the corner's, set by signoff
.param pos=1 ap=1 an=0 hold=0
.include core_env.inc

* The loop is opened at the collectors, not at a pin. Cbc, the cmim and the
* pairs' bases sit on the a-base nets inside the extracted core, so a
* series break at any pin of the core leaves the whole loop on one side and
* reads only the paths round it (-20 to -30 dB whatever the cmim).
* Instead each a base is driven from an ideal source, with trigen's
* base-stage impedances still on it, and the 2 x 2 admittance of the two
* bases is read with out_p and out_n free, then held at AC ground. T is
* det(Y_free) / det(Y_held) - 1, the loop's return difference less one.
* T = -1 oscillates, phase 0 is negative feedback and 180 positive.
vtpa bp_a hpa dc 0 ac {ap}
chpa hpa 0 1u
vtna bn_a hna dc 0 ac {an}
chna hna 0 1u
vhop out_p hop 0
chop hop 0 {1a+hold*1u}
vhon out_n hon 0
chon hon 0 {1a+hold*1u}

.control
set num_threads=1
op
let ib_mix_ua = i(vmmix)*1e6
let r_a = (v(bp_a) - v(bn_b))/v(vt2)
echo ib_mix_ua = $&ib_mix_ua
echo r_a = $&r_a
if (ib_mix_ua < 200) or (ib_mix_ua > 450) or (r_a < -0.3) or (r_a > 0.1)
  echo abase_loop: the core is not at the pulse's peak: no loop gain
  quit 1
end

* loop closed through the tanks: bp_a driven, then bn_a
ac lin 601 2e9 8e9
let ypp = -i(vtpa)
let ynp = -i(vtna)
alterparam ap=0
alterparam an=1
reset
ac lin 601 2e9 8e9
let ypn = -i(vtpa)
let ynn = -i(vtna)

* loop open: out_p and out_n held
alterparam hold=1
reset
ac lin 601 2e9 8e9
let hpn = -i(vtpa)
let hnn = -i(vtna)
alterparam ap=1
alterparam an=0
reset
ac lin 601 2e9 8e9
let hpp = -i(vtpa)
let hnp = -i(vtna)

let t = (ac1.ypp*ac2.ynn - ac2.ypn*ac1.ynp)/(hpp*ac3.hnn - ac3.hpn*hnp) - 1
let tdb = db(t)
let tph = cph(t)*180/pi
let gain_db = vecmax(tdb)
let lo_db = 1e9
let lo_deg = 1e9
meas ac lo_db find tdb at=3993.6e6 > /dev/null
meas ac lo_deg find tph at=3993.6e6 > /dev/null
let gain_lo_db = lo_db
let phase_lo_deg = lo_deg
* a NaN fails every comparison, so the figures are tested for being read
if (gain_db > -300) and (gain_db < 300) and (gain_lo_db < 1e8) and (phase_lo_deg < 1e8)
  echo abase_loop: T read
else
  echo abase_loop: T not read from 2 to 8 GHz or at 3993.6 MHz
  quit 1
end

* phase into (-180, 180]
while phase_lo_deg > 180
  let phase_lo_deg = phase_lo_deg - 360
end
while phase_lo_deg <= -180
  let phase_lo_deg = phase_lo_deg + 360
end
echo gain_db = $&gain_db
echo gain_lo_db = $&gain_lo_db
echo phase_lo_deg = $&phase_lo_deg
.endc
.end

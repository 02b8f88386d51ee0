ctat_loop: loop gain of trigen's Vbe-over-R loop (ib_mix, CTAT part)
* Middlebrook double injection, as in ptat_loop
* vdd and vddl: the corner's, set by signoff

vvdd vsup 0 {vdd}
lvdd vsup vdd_b 1n
rvdd vdd_b vdd 0.5
xtg vdd 0 clk_a ib_mix_t ib_drv bp_a bp_b bn_a bn_b qb qb c5 g12 trigen
vinj g12 c5 dc 0 ac 1
iinj 0 g12 dc 0 ac 0
vmmix ib_mix_t ib_mix 0
xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer
xdrv vdd 0 out_p ib_drv rf_out driver
rclka clk_a 0 1k
rgoff g_off vdd 1k
rgpos g_pos 0 1k
rgneg g_neg 0 1k
rlop lo_p 0 50
rlon lo_n 0 50
rload rf_out 0 50

.include ../circuit/inductor.sp
.include ../circuit/mixer.sp

.control
set num_threads=1
op
let ib_mix_ua = i(vmmix)*1e6
echo ib_mix_ua = $&ib_mix_ua
if (ib_mix_ua < 225) or (ib_mix_ua > 375)
  echo ctat_loop: ib_mix is not at its operating point: no loop gain
  quit 1
end

* voltage injection
ac dec 40 1 100g
let tv = -v(c5)/v(g12)

* current injection: i(vinj) flows from g12 through vinj to c5
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 100g
let ti = i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(2 + ac1.tv + ti)
let tdb = db(t)
let tph = cph(t)*180/pi
let lf = log10(real(frequency))

let dc_gain_db = tdb[0]
if (dc_gain_db < 0) or (abs(tph[0]) > 30)
  echo ctat_loop: no negative-feedback gain at low frequency
  quit 1
end

* every 0 dB crossing, interpolated in log frequency
let n = length(tdb)
let k = 1
let crossings = 0
let pm = 1e3
let fc = 0
while k < n
  if tdb[k-1]*tdb[k] <= 0
    let u = tdb[k-1]/(tdb[k-1] - tdb[k])
    let ph = tph[k-1] + u*(tph[k] - tph[k-1])
    if 180 + ph < pm
      let pm = 180 + ph
      let fc = 10^(lf[k-1] + u*(lf[k] - lf[k-1]))
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if crossings = 0
  echo ctat_loop: the loop gain never crosses 0 dB
  quit 1
end
let crossover_mhz = fc/1e6
let phase_margin_deg = pm
echo dc_gain_db = $&dc_gain_db
echo crossover_mhz = $&crossover_mhz
echo phase_margin_deg = $&phase_margin_deg
.endc
.end

steer_xfade: ctrl + steer + the mixer, every steering transition

* vdd and vddl: the corner's, set by signoff
.param tl={1/3993.6e6} prf={32/3993.6e6} hp={16/3993.6e6} t0=2n
* fixture steps: 2kT/q, scaled with absolute temperature
.param ich=1m

.include circuit/inductor.sp
.include circuit/mixer.sp
.include circuit/ctrl.sp

* ---- supplies: 1 nH + 0.5 ohm each, on-chip decoupling of the top level ----
vvdd vdd_s 0 {vdd}
lvdd vdd_s vdd_r 1n
rvdd vdd_r vdd 0.5
vvddl vddl_s 0 {vddl}
lvddl vddl_s vddl_r 1n
rvddl vddl_r vddl 0.5
* decoupling assumed at the top level (abipulse.sp): 15 pF on vdd, 3.4 pF on vddl
xcdv vdd 0 cap_cmim w=100u l=100u
xcdl vddl 0 cap_cmim w=47.6u l=47.6u

* ---- LO: 0 dBm per side into 50 ohm, antiphase, phase-locked to prf_clk ----
vlop lo_ps 0 sin(0 0.6325 3993.6e6 0 0 0)
vlon lo_ns 0 sin(0 0.6325 3993.6e6 0 0 180)
rlop lo_ps lo_p 50
rlon lo_ns lo_n 50

* ---- logic inputs at vddl levels from 50 ohm, 100 ps edges ----
* prf_clk: rising at t0 + k prf (50 % point), k = 0..6
vclk clk_s 0 pulse(0 {vddl} {t0-50p} 100p 100p {hp-100p} {prf})
rclk clk_s prf_clk 50
* en, pol change on prf_clk's falling edge (t0 + (k-1) prf + hp for edge k)
* edge:  0  1  2  3  4  5  6
* en:    0  1  1  1  0  1  0
* pol:   1  1  0  1  1  0  0
ven en_s 0 pwl(0 0 {t0+hp} 0 {t0+hp+100p} {vddl}
+ {t0+3*prf+hp} {vddl} {t0+3*prf+hp+100p} 0
+ {t0+4*prf+hp} 0 {t0+4*prf+hp+100p} {vddl}
+ {t0+5*prf+hp} {vddl} {t0+5*prf+hp+100p} 0)
ren en_s en 50
vpol pol_s 0 pwl(0 {vddl} {t0+prf+hp} {vddl} {t0+prf+hp+100p} 0
+ {t0+2*prf+hp} 0 {t0+2*prf+hp+100p} {vddl}
+ {t0+4*prf+hp} {vddl} {t0+4*prf+hp+100p} 0)
rpol pol_s pol 50
vrst rst_s 0 pwl(0 0 1n 0 1.1n {vddl})
rrst rst_s rst_n 50

* ---- the blocks ----
xctrl vddl 0 prf_clk en pol rst_n s_pos s_neg s_off ctrl
xdut vdd vddl 0 s_pos s_neg s_off prf_clk clk_a g_pos g_neg g_off steer
xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer

* ---- trigen's clk_a input (its next stage): a vdd inverter, about 20 fF ----
xtn ta clk_a 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36u pd=4.76u
xtp ta clk_a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12e-12 ad=1.52e-12 ps=14.12u pd=9.52u

* ---- fixture: ib_mix 0.3 mA from vdd through rppd (2.9 kohm at tt) ----
xrib vdd ib_mix 0 rppd w=1u l=10.9u

* ---- fixture: pair bases at the triangle's rest (stands in for trigen) ----
* top = vdd - 30 mV = bn_b, bp_b = top - 2kT/q, bp_a = top - 4.4 (2kT/q),
* bn_a = bp_a - 2kT/q; 2kT/q = 51.7 mV at 27 C, scaled with absolute
* temperature (temper). A 1 mA string of plain resistors (fixture, not IP)
* with cmim decoupling for the base currents' LO part.
rf0 vdd bn_b r={30m/ich}
rf1 bn_b bp_b r={51.7m*(temper+273.15)/300.15/ich}
rf2 bp_b bp_a r={3.4*51.7m*(temper+273.15)/300.15/ich}
rf3 bp_a bn_a r={51.7m*(temper+273.15)/300.15/ich}
rf4 bn_a 0 r={(vdd-30m)/ich-5.4*51.7m*(temper+273.15)/300.15/ich}
xcf1 bn_b 0 cap_cmim w=60u l=60u
xcf2 bp_b 0 cap_cmim w=60u l=60u
xcf3 bp_a 0 cap_cmim w=60u l=60u
xcf4 bn_a 0 cap_cmim w=60u l=60u

* ---- switch currents, read from labelled nets ----
* The extracted core renumbers its devices: a nominal replica of each switch
* is held at that switch's tail, gate and mirror-drain voltages by sensing
* sources, which load nothing.
es_tp s_tp 0 xmix.xcore.tp 0 1
es_tn s_tn 0 xmix.xcore.tn 0 1
es_dmp s_dmp 0 xmix.xcore.dmp 0 1
es_dp s_dp 0 xmix.xcore.dp 0 1
es_dn s_dn 0 xmix.xcore.dn 0 1
es_gpos s_gpos 0 g_pos 0 1
es_gneg s_gneg 0 g_neg 0 1
es_goff s_goff 0 g_off 0 1
xrs1 s_tp s_gpos s_dp 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u mm_ok=0
xrs2 s_tn s_gpos s_dn 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u mm_ok=0
xrs3 s_tn s_gneg s_dp 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u mm_ok=0
xrs4 s_tp s_gneg s_dn 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u mm_ok=0
xrs5 s_dmp s_goff s_dp 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u mm_ok=0
xrs6 s_dmp s_goff s_dn 0 sg13_lv_nmos w=160u l=0.13u ng=32 as=3.19e-11 ad=3.04e-11 ps=182.8u pd=172.2u mm_ok=0

.tran {tl/50} {t0+6*prf+6n} 0 {tl/50}

.control
set num_threads=1
save v(prf_clk) v(clk_a) v(g_pos) v(g_neg) v(g_off) v(vdd) v(vddl)
+ v(xmix.xcore.dp) v(xmix.xcore.dn)
+ @n.xrs1.nsg13_lv_nmos[ids] @n.xrs2.nsg13_lv_nmos[ids]
+ @n.xrs3.nsg13_lv_nmos[ids] @n.xrs4.nsg13_lv_nmos[ids]
+ @n.xrs5.nsg13_lv_nmos[ids] @n.xrs6.nsg13_lv_nmos[ids]
run
linearize
* one LO period, as in the .param lines
let tl = 1/3993.6e6
* supplies as seen, for the thresholds
meas tran vddm avg v(vdd) from=1n to=2n > /dev/null
meas tran vddlm avg v(vddl) from=1n to=2n > /dev/null
let vh = vddm/2
let vlh = vddlm/2

* ---- edges, clk_a delay, mirror-drain dips, gate levels (raw waveforms) ----
let te = vector(7)
let dly = vector(7)
let dip = vector(13)
let errs = 0
let k = 0
while k lt 7
  let kk = k + 1
  meas tran te_$&k when v(prf_clk)=$&vlh rise=$&kk > /dev/null
  meas tran ca_$&k when v(clk_a)=$&vh rise=$&kk > /dev/null
  let te[k] = te_$&k
  let dly[k] = ca_$&k - te_$&k
  let tg = te_$&k + 5n
  meas tran gp_$&k find v(g_pos) at=$&tg > /dev/null
  meas tran gn_$&k find v(g_neg) at=$&tg > /dev/null
  meas tran go_$&k find v(g_off) at=$&tg > /dev/null
  let k = k + 1
end
* expected settled state after edge k: 0 + - + 0 - 0 (1 = pos, 2 = neg, 3 = off)
let st = vector(7)
let st[0] = 3
let st[1] = 1
let st[2] = 2
let st[3] = 1
let st[4] = 3
let st[5] = 2
let st[6] = 3
let k = 0
while k lt 7
  let on_p = (st[k] eq 1)
  let on_n = (st[k] eq 2)
  let on_o = (st[k] eq 3)
  let bad = (abs(gp_$&k - on_p*vddm) gt 0.05*vddm) + (abs(gn_$&k - on_n*vddm) gt 0.05*vddm) + (abs(go_$&k - on_o*vddm) gt 0.05*vddm)
  let errs = errs + bad
  let k = k + 1
end
* dips: handover window [te, te + 3 ns] against settled windows before and after
let k = 1
while k lt 7
  let tb0 = te[k] - 3n
  let tb1 = te[k] - 0.3n
  let th1 = te[k] + 3n
  let ta1 = te[k] + 6n
  let tek = te[k]
  meas tran bp_$&k min v(xmix.xcore.dp) from=$&tb0 to=$&tb1 > /dev/null
  meas tran hp_$&k min v(xmix.xcore.dp) from=$&tek to=$&th1 > /dev/null
  meas tran ap_$&k min v(xmix.xcore.dp) from=$&th1 to=$&ta1 > /dev/null
  meas tran bn_$&k min v(xmix.xcore.dn) from=$&tb0 to=$&tb1 > /dev/null
  meas tran hn_$&k min v(xmix.xcore.dn) from=$&tek to=$&th1 > /dev/null
  meas tran an_$&k min v(xmix.xcore.dn) from=$&th1 to=$&ta1 > /dev/null
  let rp = bp_$&k*(bp_$&k lt ap_$&k) + ap_$&k*(bp_$&k ge ap_$&k)
  let rn = bn_$&k*(bn_$&k lt an_$&k) + an_$&k*(bn_$&k ge an_$&k)
  let dip[2*k-1] = rp - hp_$&k
  let dip[2*k] = rn - hn_$&k
  let k = k + 1
end

* ---- switch currents averaged over one LO period (boxcar, centred) ----
let n = 50
let len = length(time)
let tav = time[n, len-1] - tl/2
let q = integ(@n.xrs1.nsg13_lv_nmos[ids])
let a1 = (q[n, len-1] - q[0, len-1-n])/tl
let q = integ(@n.xrs2.nsg13_lv_nmos[ids])
let a2 = (q[n, len-1] - q[0, len-1-n])/tl
let q = integ(@n.xrs3.nsg13_lv_nmos[ids])
let a3 = (q[n, len-1] - q[0, len-1-n])/tl
let q = integ(@n.xrs4.nsg13_lv_nmos[ids])
let a4 = (q[n, len-1] - q[0, len-1-n])/tl
let q = integ(@n.xrs5.nsg13_lv_nmos[ids])
let a5 = (q[n, len-1] - q[0, len-1-n])/tl
let q = integ(@n.xrs6.nsg13_lv_nmos[ids])
let a6 = (q[n, len-1] - q[0, len-1-n])/tl
* shares of each mirror output's current: dp (LO+) and dn (LO-)
let sp1 = a1/(a1 + a3 + a5)
let sp2 = a3/(a1 + a3 + a5)
let sp3 = a5/(a1 + a3 + a5)
let sn1 = a2/(a2 + a4 + a6)
let sn2 = a4/(a2 + a4 + a6)
let sn3 = a6/(a2 + a4 + a6)
setscale tav

* settled shares: the right switch carries >= 98 %
let k = 0
while k lt 7
  let tg = te[k] + 5n
  let shp = sp1*(st[k] eq 1) + sp2*(st[k] eq 2) + sp3*(st[k] eq 3)
  let shn = sn1*(st[k] eq 1) + sn2*(st[k] eq 2) + sn3*(st[k] eq 3)
  meas tran shp_$&k find shp at=$&tg > /dev/null
  meas tran shn_$&k find shn at=$&tg > /dev/null
  let errs = errs + (shp_$&k lt 0.98) + (shn_$&k lt 0.98)
  let k = k + 1
end

* crossfade and settling of each transition, both outputs
let xf = vector(13)
let stl = vector(13)
let k = 1
while k lt 7
  let shp = sp1*(st[k] eq 1) + sp2*(st[k] eq 2) + sp3*(st[k] eq 3)
  let shn = sn1*(st[k] eq 1) + sn2*(st[k] eq 2) + sn3*(st[k] eq 3)
  let t1 = te[k]
  let t2 = te[k] + 4n
  meas tran p10_$&k when shp=0.1 rise=last from=$&t1 to=$&t2 > /dev/null
  meas tran p90_$&k when shp=0.9 rise=1 from=$&t1 to=$&t2 > /dev/null
  meas tran p98_$&k when shp=0.98 rise=last from=$&t1 to=$&t2 > /dev/null
  meas tran n10_$&k when shn=0.1 rise=last from=$&t1 to=$&t2 > /dev/null
  meas tran n90_$&k when shn=0.9 rise=1 from=$&t1 to=$&t2 > /dev/null
  meas tran n98_$&k when shn=0.98 rise=last from=$&t1 to=$&t2 > /dev/null
  let xf[2*k-1] = p90_$&k - p10_$&k
  let xf[2*k] = n90_$&k - n10_$&k
  let stl[2*k-1] = p98_$&k - te[k]
  let stl[2*k] = n98_$&k - te[k]
  let e0 = st[k]
  let e1 = 1e9*xf[2*k-1]
  let e2 = 1e9*xf[2*k]
  let e3 = 1e9*stl[2*k-1]
  let e4 = 1e9*stl[2*k]
  let e5 = 1e3*dip[2*k-1]
  let e6 = 1e3*dip[2*k]
  echo "edge $&k to state $&e0 (1 +, 2 -, 3 off): xfade dp $&e1 dn $&e2 ns, settle dp $&e3 dn $&e4 ns, dip dp $&e5 dn $&e6 mV"
  let k = k + 1
end

let xs = xf[1,12]
let ss = stl[1,12]
let ds = dip[1,12]
let xfade_min_ns = 1e9*vecmin(xs)
let settle_max_ns = 1e9*vecmax(ss)
let dip_max_mv = 1e3*vecmax(ds)
let clka_delay_ns = 1e9*vecmax(dly)
let steer_errors = errs
print xfade_min_ns settle_max_ns dip_max_mv clka_delay_ns steer_errors
.endc
.end

match: positive/negative matching of the whole abipulse, + - + - 0 + 0 -
* one mismatch sample at one LO phase
* vdd and vddl: the corner's, set by signoff
* lo_ph: 135 degrees for the seeded rows, where seeds 1 to 10 read their
* worst +/- mismatch at slow and fast with four phases run (doc/montecarlo.md);
* the nominal rows set 0, 45, 90 and 135 through signoff's at
.param tper={1/124.8e6} t0=2n lo_ph=135
.include stim_match.inc
.include harness.inc
.include ../circuit/abipulse.sp
.include thermal.inc
.tran 4p {t0+(nslots+0.1)*tper} 0 4p

.control
set wr_singlescale
set wr_vecnames
* thermal start (thermal.inc)
op
let rest = (v(xdut.xmix.xcore.xqd1.t) + v(xdut.xmix.xcore.xqd2.t)) / 2
set tq_b = $&rest
alterparam tq_b=$tq_b
reset
save v(rf_out) v(prf_clk)
+ v(xdut.xmix.xcore.xqd1.t) v(xdut.xmix.xcore.xqd2.t)
foreach u 1 2 3 4 5 6 7 8
  save v(xdut.xmix.xcore.xqpa{$u}.t) v(xdut.xmix.xcore.xqpb{$u}.t) v(xdut.xmix.xcore.xqna{$u}.t) v(xdut.xmix.xcore.xqnb{$u}.t)
end
run
* check the thermal start: d stays 1 for a unit that was not read
let start_k = abs(v(xdut.xmix.xcore.xqd1.t)[0]) + abs(v(xdut.xmix.xcore.xqd2.t)[0])
foreach u 1 2 3 4 5 6 7 8
  let d = 1
  let d = abs(v(xdut.xmix.xcore.xqpa{$u}.t)[0]) + abs(v(xdut.xmix.xcore.xqna{$u}.t)[0])
  + + abs(v(xdut.xmix.xcore.xqpb{$u}.t)[0] - $tq_b) + abs(v(xdut.xmix.xcore.xqnb{$u}.t)[0] - $tq_b)
  let start_k = start_k + d
end
if start_k > 1e-3
  echo Error: the thermal start missed the core npn13G2 nodes
end
wrdata match.dat rf_out prf_clk
.endc
.end

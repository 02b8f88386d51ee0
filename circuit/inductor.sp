* ind_q10: on-chip spiral as L with the series R for Q = 10 at 3993.6 MHz
* The kit has no inductor model, and its device takes the name inductor.
.subckt ind_q10 a b l=1n
l1 a m {l}
r1 m b {2*3.14159265*3993.6e6*l/10}
.ends ind_q10

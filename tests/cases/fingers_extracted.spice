* three fingers of m1 (one drawn the other way round), a dummy of two, an npn
* by its name, two that Magic numbered, and the four units of xu as one device
.subckt blk d g s vss c b e
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=3p pd=12u as=0 ps=0 w=2u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0 ps=0 as=0.5p
+ pd=0 w=2u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.13u pre_layout=0
Xq c b e vss npn13g2 nx=8
X5 c b dmp vss npn13g2 nx=8
X6 c b dmp vss npn13g2 nx=8
X7 c bu e vss npn13g2 nx=4
Cw0 d g 1.5e-15
.ends blk

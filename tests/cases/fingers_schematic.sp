* the schematic of blk, whose npn carries selft=0
.subckt blk d g s vss c b e
xm1 d g s vss sg13_lv_nmos w=6u l=0.13u ng=3
xdm vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xq c b e vss npn13G2 Nx=8 selft=0
.ends blk

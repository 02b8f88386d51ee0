* the schematic of blk: xq with selft=0, the twins xd1 and xd2 with selft=1,
* and a device of four Nx = 1 units xu1 to xu4
.subckt blk d g s vss c b e
xm1 d g s vss sg13_lv_nmos w=6u l=0.13u ng=3
xdm vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xq c b e vss npn13G2 Nx=8 selft=0
xd1 c b dmp vss npn13G2 Nx=8 selft=1
xd2 c b dmp vss npn13G2 Nx=8 selft=1
xu1 c bu e vss npn13G2 Nx=1 selft=1
xu2 c bu e vss npn13G2 Nx=1 selft=1
xu3 c bu e vss npn13G2 Nx=1 selft=1
xu4 c bu e vss npn13G2 Nx=1 selft=1
.ends blk

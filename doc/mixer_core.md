# mixer_core layout

![mixer_core layout](mixer_core_layout.png)

The core is drawn by `layout/mixer_core.py`, a KLayout script that places
the kit's PCells one by one and draws the straps for this block only
(`make layout` writes build/layout/mixer_core.gds, `make layout-png` the
picture above). Everything is mirrored about the vertical axis x = 0, and
the mirror turns pair P into pair N, tail P into tail N and LO+ into LO-.
From the top down the block holds the out_p bus, the pair quad, the out_n
bus, the three tail tracks, the row of six switches, the dp and dn tracks
and, in the stem of the T, the LO tail mirror with its star.

## Pairs and dump

The four pair devices form a 2 x 2 quad, with P on one diagonal (qpa top
left, qpb bottom right) and N on the other (qna top right, qnb bottom
left), so both pairs share one centroid. The top row holds the a devices,
whose collectors go up to the out_p bus. The bottom row is flipped, so its
collectors go down to the out_n bus and every base faces the channel
between the rows. The a-base line (bp_a on the left, bn_a on the right)
runs in that channel, about as far from out_p as from out_n, and ends on
the Metal5 plate of its neutralisation cmim at the end of the top row. The
cmim's TopMetal1 plate drops straight down to the out_n bus. The dump
devices qd1 and qd2 sit at the ends of the bottom row, next to the b
devices whose base (bp_b) they share.

Each npn13G2 keeps its own instance (its own mismatch draw). Its substrate
ring is contacted and tied to vss, and the emitters leave on Metal3 straps
down to the tail tracks: the a device uses the inner half of its column,
the b device below it the outer half.

## Switches

The six sg13_lv_nmos switches stand in one row, xs5 xs1 xs4 | xs3 xs2 xs6,
so the pair on each tail (xs1/xs4 on tail P, xs3/xs2 on tail N) and the
dump pair xs5/xs6 are mirror images. Drains rise on Metal2 to a bar and
on Metal3 to the tail tracks (Metal4), sources fall to the dp and dn tracks
(Metal4). The gate lines g_pos, g_neg and g_off run on Metal5 over the row.
A shorted one-finger dummy closes each end of the row.

## LO mirror and its returns

The mirror is a cross quad about the star. Row A holds MP_a, the reference
MR and MN_a, row B (rotated by 180 degrees) holds MN_b and MP_b, so MP and
MN share one centroid and each half of MP is the mirror image of a half of
MN. Each half (60 um, 15 fingers) has its own 10 um rppd right beside the
star bar, so xrsp and xrsn are drawn as two halves each, which LVS merges.
The rppd are turned so that their 10 um heads run along the star bar, with
the vss head towards it. The star is the Metal1 bar on the axis. The
return of MP_a meets the return of MN_a there, mirrored, so the bar is the
point where the LO currents cancel. The vss label sits on the bar, and
from the bar's centre a via stack and a TopMetal1 strap tie it to the
guard ring. The two halves of sp are joined on Metal4 and those of sn on
Metal5; these links carry only the halves' imbalance. The reference's own
rppd (xrsr) sits above the bar, between MR and the star.

The script prints each return, from the contact bar of the rppd's vss head
across Metal1 to the axis, after checking that the Metal1 is there
(`make layout`, drawn geometry, Metal1 sheet resistance from the kit's
Magic technology file, typical and high-end variants):

| Return | Typical (mohm) | High-end (mohm) |
|---|---|---|
| each half (rsp_a, rsn_a, rsn_b, rsp_b) | 6.92 | 8.49 |
| xrsp, halves in parallel | 3.46 | 4.24 |
| xrsn, halves in parallel | 3.46 | 4.24 |

The returns are equal by construction because every half is a mirror or a
rotation of the others. Note that the bar from a half's return down to the
vss tap at its centre carries the sum of MP_a and MN_a (or MP_b and MN_b),
which is DC only. By hand (3 mA over 10 um of the 1.54 um bar, high-end
Metal1) that is about 1.3 mV, and xrsr's return at the top of the bar sits
a little higher still, which raises I_B by under 1 % for MP and MN alike.

## Ports and probed nets

| Net | Metal | Place |
|---|---|---|
| out_p, out_n | Metal2 | collector buses above and below the quad |
| bp_a, bn_a | Metal2 | base channel, left and right |
| bp_b, bn_b | Metal2 | base channel, qnb's base |
| g_pos, g_neg, g_off | Metal5 | gate lines over the switch row |
| ref | Metal2 | MR's drain bar |
| gp, gn | Metal4, Metal5 | gate loops round the mirror, bottom |
| vss | Metal1 | star bar |
| tp, tn, dmp (not ports) | Metal4 | tail tracks |
| dp, dn (not ports) | Metal4 | tracks between the switches and the mirror |
| sp, sn (not ports) | Metal2 | source plates of the mirror |

The inner labels keep their names in the extracted netlist, so the
benches can probe v(xdut.xmix.xcore.dp) and the like.

## Extraction

`signoff extract signoff/mixer_core.toml mixer_core` (extracted layout,
capacitance only) gives 274 devices: 261 sg13_lv_nmos fingers (every MOS
comes out finger by finger, 192 for the switches, 60 for MP and MN, 3 for
MR and the 6 dummies), 6 npn13g2, 5 rppd and 2 cap_cmim. A finger carries
its own mismatch draw in a Monte Carlo run, so the spread of the +/- rows
should be compared between the schematic and the extracted core.

The wiring capacitances below are the Cw lines of
build/extracted/mixer_core.spice summed by net.

| Net | Total wiring C (fF) | Of it to vss (fF) | Schematic estimate (fF) |
|---|---|---|---|
| out_p | 16.5 | 9.6 | 12 |
| out_n | 59.8 | 21.3 | 12 |
| tp, tn | 92.7, 95.5 | 7.1, 6.5 | 10 |
| dmp | 94.6 | 13.8 | 8 |
| dp, dn | 131.3, 129.4 | 25.0, 23.7 | 8 |
| g_pos, g_neg, g_off | 36.0, 27.4, 37.0 | 11.7, 11.5, 14.2 | 15 |

Most of the tail and dp/dn figures is the wiring across each switch
(about 20 fF from drain to source stripes), in parallel with the
switch's own capacitance. The coupling from out_p to each a base is
0.14 fF, which at the plan's review figure (DR-16, about 4 % of the peak
per fF) costs about 0.6 % of the peak.
out_n couples 0.84 fF to each a base, mostly where the cmim's TopMetal1
strap crosses its own bottom plate. (These figures are from the first
drawing, with 3.2 um cmim.) Once out_n's tank was re-tuned for its extra
48 fF, out_n swung closer to antiphase and the a bases came out about
1 fF more over-neutralised than on the schematic, so the cmim was cut to
3.1 um (14.4 fF), which brought the core bench's residual coupling back
to within 0.3 fF of the schematic's (doc/core.md).

The whole-circuit benches do not simulate this netlist as it is: `make
extract` merges each MOS's fingers back into one device of ng fingers
(tools/merge_fingers.py), which cut a pulse run at tt from 206 s to 87 s
(doc/failures.md). signoff/mixer_core.toml keeps Magic's netlist.

## Area

The bounding box is 120.2 x 92.4 um, 11,106 um2 (signoff's
mixer_core.area_um2, `signoff run signoff/mixer_core.toml --only
drc,lvs,pex`). The guard ring is a T, so the two corners beside the
mirror (about 43 x 46 um each) are free for the mixer's terminations and
taps.

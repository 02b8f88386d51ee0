# mixer_core layout

![mixer_core layout](mixer_core_layout.png)

The core is drawn by `layout/mixer_core.py`, a KLayout script that places
the kit's PCells one by one and draws the straps for this block only
(`make layout` writes build/layout/mixer_core.gds, `make layout-png` the
picture above). Everything is mirrored about the vertical axis x = 0, and
the mirror turns pair P into pair N, tail P into tail N and LO+ into LO-.
From the top down the block holds the out_p bus, the pair array, the out_n
bus, the three tail tracks, the row of six switches, the dp and dn tracks
and, in the stem of the T, the LO tail mirror with its star.

## Pairs and dump

Each pair device is eight npn13G2 units of Nx = 1, each its own PCell and
its own instance, so each unit draws its own mismatch. The 32 units stand
in two rows of 16 at a pitch of 6.7 um, where the units' pSD edges meet.
The top row holds the a units, whose collectors go up to the out_p bus.
The bottom row is flipped, so its collectors go down to the out_n bus and
every base faces the channel between the rows. Each column holds one
pair's a unit over its b unit, and the columns run

    N P P N N P P N | P N N P P N N P

from left to right, with the axis x = 0 at the bar. The mirror about the
axis turns every P column into an N column. Every device has its centroid
on the axis and one unit at each distance from it, from 0.5 to 7.5
pitches, and one unit at an end of its row. A gradient along the rows
therefore moves no device against another to first order. Because a
pair's a and b units share their columns, the a/b area ratio, which sets
the pair's offset, sees no gradient along the rows at all. A gradient
across the rows moves the a units of both pairs against their b units
alike. Note that the kit's mismatch model has no gradient. In simulation
the gain comes from the eight independent area draws of a device, which
average its area error by sqrt(8). The placement is for the silicon.

The channel holds four Metal3 tracks. Each row has a near track under its
base plates, reached by Via2 straight down, and a far one reached by a
Metal2 stub. The a tracks cross over at the axis (bp_a jumps on Metal4
over 3.8 um), so that bp_a runs near on the left and far on the right and
bn_a the other way round, and both a bases see nearly the same wiring. bp_b runs on
the far b track, which goes on to the dump, and bn_b on the near one.

Every emitter plate carries a via stack up to Metal5. A b unit drops on
Metal5 straight to its tail track. An a unit leaves sideways to a lane
1.2 to 2.7 um from its column's centre (right for P, left for N) and drops
there, beside the b strap of its own tail. The straps land on the Metal4
tail tracks through Via4 and cross the other tracks and the switches'
Metal3 risers without contact. The tail tracks now span the array. They
are 107 um of 1.6 um Metal4, about 6 ohm end to end at 88 mohm/sq (by
hand), which no simulation sees since the extraction is capacitance only.
A pair's a and b units land in the same column, so the track's drop moves
the a and b units of a column alike and only shifts current between
columns.

`make layout` finds each unit's routes on the drawn shapes and prints
them. The emitter route is the unit's own Metal5 polygon, followed from
its pad's Via4 to its landing's Via4 on the right tail, and it must touch
no other unit's pad. The collector route is the Metal2 from the plate's
Via1 to the bus edge. A difference over 1 nm within a device stops the
script. The centroids are taken over the emitter windows of the kit's
cells. The table is that print (`make layout`, drawn layout, commit
fc493cc), with x = 0 on the axis and y = 0 at the star.

| Device | Units | Centroid x, y (um) | Emitter to tail (um) | Collector to bus (um) | Largest difference (um) |
|---|---|---|---|---|---|
| qpa | 8 | 0.000, 58.900 | 23.64 | 2.45 | 0.000 / 0.000 |
| qpb | 8 | 0.000, 49.100 | 11.91 | 2.45 | 0.000 / 0.000 |
| qna | 8 | 0.000, 58.900 | 21.44 | 2.45 | 0.000 / 0.000 |
| qnb | 8 | 0.000, 49.100 | 9.71 | 2.45 | 0.000 / 0.000 |

The P units land on tp, the lowest track, so their straps are 2.2 um
longer than the N units'. The rows carry no dummy units. Every unit sits
in the substrate ring of the kit's cell, whose contacts and Metal1 the
script adds and joins to the neighbours', and every device has one unit at
a row end.

The dump devices qd1 and qd2 (Nx = 8) sit beyond the ends of the b row,
next to the b units whose base (bp_b) they share. Their bases rise on
Metal2 to bp_b's track and their emitters leave on Metal3 straps over
their outer part down to the dmp track. The neutralisation cmim sits at
each end of the a row, its Metal5 plate straight on the near a track
(bp_a on the left, bn_a on the right), and its TopMetal1 plate drops over
the dump to the out_n bus.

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
| out_p, out_n | Metal2 | collector buses above and below the array |
| bp_a, bn_a | Metal3 | near a track in the base channel, left and right of the axis |
| bp_b, bn_b | Metal3 | far and near b tracks in the base channel |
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
MR and the 6 dummies), 6 npn13g2, 5 rppd and 2 cap_cmim. The extraction
writes the emitters of one set of nets as one npn13g2, so the eight units
of a pair device come out as one device of nx = 8 (the dump, two Nx = 8
devices on one set of nets, as two). A finger carries its own mismatch
draw in a Monte Carlo run, so the spread of the +/- rows should be
compared between the schematic and the extracted core.

The wiring capacitances below are the Cw lines of
build/extracted/mixer_core.spice summed by net (`make extract` at commit
acba6fb, scratch script). The quad's figures are the same sum at commit
291c6c4.

| Net | Total wiring C (fF) | Of it to vss (fF) | On the quad (fF) | Schematic estimate (fF) |
|---|---|---|---|---|
| out_p | 31.5 | 22.5 | 16.5 | 12 |
| out_n | 68.4 | 33.5 | 59.8 | 12 |
| tp, tn | 124.9, 131.4 | 16.7, 16.1 | 92.7, 95.5 | 10 |
| dmp | 120.2 | 14.3 | 94.6 | 8 |
| dp, dn | 131.4, 129.5 | 25.0, 23.7 | 131.3, 129.4 | 8 |
| g_pos, g_neg, g_off | 36.1, 27.3, 37.1 | 11.4, 11.3, 14.1 | 36.0, 27.4, 37.0 | 15 |
| bp_a, bn_a | 27.8, 27.7 | 8.4, 8.4 | 13.1, 13.1 | |
| bp_b, bn_b | 40.7, 25.6 | 14.2, 6.6 | 29.4, 6.4 | |

Most of the tail and dp/dn figures is the wiring across each switch
(about 20 fF from drain to source stripes), in parallel with the
switch's own capacitance. The tails gained the tracks' length and the
Metal5 straps, and tp and tn couple by 23.4 fF (12.0 fF on the quad).
11.1 fF of the a bases' wiring lies between bp_a and bn_a, which trigen
moves together (its transconductor feeds both the same i/2), so it hardly
loads either. The coupling from out_p to each a base is 0.20 fF (0.14 fF on
the quad), which at the plan's review figure (DR-16, about 4 % of the
peak per fF) costs about 0.8 % of the peak. out_n couples 0.40 fF to each
a base (0.85 fF on the quad). The core bench's residual coupling moved by
less than 0.6 fF, so the neutralisation cmim stays at 3.1 um
(doc/margin.md).

The whole-circuit benches do not simulate this netlist as it is: `make
extract` merges each MOS's fingers back into one device of ng fingers and
splits each pair device back into its eight units with their schematic
names and selft (tools/merge_fingers.py). signoff/mixer_core.toml keeps
Magic's netlist, so its core and tanks benches see each pair device as one
npn13g2 of nx = 8, with one area draw.

## Area

The bounding box is 150.2 x 92.4 um, 13,878 um2 (signoff's
mixer_core.area_um2, `signoff run signoff/mixer_core.toml -j 3` at commit
ae19943), against 11,106 um2 for the quad of Nx = 8 devices. The 16
columns at 6.7 um take 107 um, and the dump devices beyond them widen the
block by 30 um. The guard ring is a T, so the two corners beside the
mirror (about 58 x 46 um each) are free for the mixer's terminations and
taps.

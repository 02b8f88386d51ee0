# steer: the steering handover, as simulated

Schematic figures from `signoff sim signoff/abipulse.toml steer_xfade
--corner C` (benches/steer_xfade.sp: ctrl in kit cells and steer driving
the real mixer with its LO running; the pair bases held at the triangle's
rest levels by a fixture, so the triangle is not running), run on
2026-12-22. The symbols sampled at edges 1 to 6 make the transitions
0->+, +->-, -->+, +->0, 0->-, -->0.

| Figure | slow | typical | fast | Plan |
|---|---|---|---|---|
| least crossfade, 10-90 % of a mirror output's current (xfade_min_ns) | 0.28 | 0.28 | 0.29 | at least 0.75 (3 LO periods) |
| latest settling to 98 % after the prf_clk edge (settle_max_ns) | 1.18 | 0.96 | 0.87 | within 1.2 |
| largest dip of a mirror drain in a handover (dip_max_mv) | 47 | 22 | 16 | |
| prf_clk -> clk_a (clka_delay_ns) | 0.092 | 0.072 | 0.054 | |
| settled states wrong (steer_errors) | 0 | 0 | 0 | 0 |

The trade: the plan (architecture 4 and 7, DR-1, DR-9) asks for a
crossfade of at least 3 LO periods, settled within 1.2 ns of the edge, so
that the steering has changed while the envelope is under 2.5 % of its
peak. Behind ctrl's clock-to-output (0.25-0.38 ns) and the level shifter,
a 0.75 ns crossfade does not end by 1.2 ns at slow; the drivers give
0.28-0.48 ns instead and keep the 1.2 ns. This is not met as planned and
stands in signoff/pending (steer_crossfade). What the plan wanted from the
slow crossfade, a quiet 0 slot and equal + and - pulses whatever came
before, is measured directly by the pulse and match benches: zero_slot_db
-33.7 dB (typical) and the nominal +/- mismatch 0.28 % at the worst of four
LO phases (doc/design_review.rst). The other way out, latching the steering when
the ramp reaches rest (one period of latency, architecture 7), was not
needed for these figures and is not built.

## On the extracted core

Once the core was drawn, the same bench was run on its extraction
(`signoff sim signoff/abipulse.toml steer_xfade --corner C`, extracted
core with merged fingers, 2026-12-22). The switch currents are now read
from nominal replicas held at the switches' labelled nets, because the
extraction renumbers the devices.

| Figure | slow | typical | fast |
|---|---|---|---|
| xfade_min_ns | 0.18 | 0.21 | 0.25 |
| settle_max_ns | 1.06 | 0.85 | 0.76 |
| dip_max_mv | 34 | 21 | 9 |
| clka_delay_ns | 0.092 | 0.072 | 0.054 |
| steer_errors | 0 | 0 | 0 |

The handover is a little shorter than on the schematic and still settles
within 1.2 ns of the edge at every corner.

# fst

fst is the fully symmetrical 1:1 transformer at the least-area point of the search. Its layout is `build/gds/fst.gds`. This datasheet was written by `python3 -m novwind.views.datasheet fst` from the sign-off run `1.6c-OPEN-20261225T150003Z-cc93c1b7` and is rebuilt, never edited by hand.

The run's verdict was SIGNOFF OPEN.

## Ports

| port | role |
|---|---|
| P1 | primary, outer end (dotted), north-west corner, TopMetal2 |
| P2 | secondary, outer end (dotted), south-east corner, TopMetal2 |
| P3 | primary, inner end through the underpass, north-west corner west of P1, TopMetal2 |
| P4 | secondary, inner end through the underpass, south-east corner east of P2, TopMetal2 |

## Corners

Every row is simulated at each corner unless the row names fewer.

| corner | process | VDD (V) | temperature (C) | res | cap | parameters |
|---|---|---|---|---|---|---|
| nominal | tt | 1.2 | 27 | typ | typ | stack = 0 |
| thin | tt | 1.2 | 27 | wcs | wcs | stack = -1 |
| thick | tt | 1.2 | 27 | bcs | bcs | stack = 1 |

## Specification

Values are in the unit of the row's limit. The margin is the distance to the nearer limit, negative where a value misses it, taken at the value of least margin over the corners, samples and conditions. A binding row gates sign-off and a stretch row does not. Every value was taken on the layout netlist by the run in the last column.

| row | definition | limit | kind | nominal | thin | thick | worst margin | status | run |
|---|---|---|---|---|---|---|---|---|---|
| l_primary | primary inductance P1-P3 at 1 GHz, Im(1/Y11)/(2 pi f), secondary open | at least 2.5 nH | binding | 3.6644 | 3.6222 | 3.6861 | 1.1222 nH (44.9 % of the limit) at thin | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| l_secondary | secondary inductance P2-P4 at 1 GHz, primary open | at least 2.5 nH | binding | 3.6644 | 3.6222 | 3.6861 | 1.1222 nH (44.9 % of the limit) at thin | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| width | bounding box width of the drawn cell | at most 180 um | binding | 153.99 | 153.99 | 153.99 | 26.01 um (14.4 % of the limit) at the layout | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| height | bounding box height of the drawn cell | at most 180 um | binding | 152.98 | 152.98 | 152.98 | 27.02 um (15.0 % of the limit) at the layout | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| l_mismatch | 100 \|L_pri - L_sec\| / mean, at 1 GHz, each coil from its own drawn polygons | at most 1 % | binding | 7.8753e-07 | 3.6457e-06 | 7.5666e-09 | 1 % at thin | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| rdc_mismatch | 100 \|R_DC,pri - R_DC,sec\| / mean, vias included, each coil from its own drawn polygons | at most 1 % | binding | 0 | 0 | 0 | 1 % at nominal | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| coupling | coupling coefficient at 1 GHz from Z-parameters | at least 0.7 | binding | 0.78803 | 0.84384 | 0.7297 | 0.029703 (4.2 % of the limit) at thick | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| srf_primary | self-resonance of the primary, secondary open | at least 6 GHz | binding | 13.254 | 12.292 | 14.47 | 6.2917 GHz (104.9 % of the limit) at thin | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| srf_secondary | self-resonance of the secondary, primary open | at least 6 GHz | binding | 13.254 | 12.292 | 14.47 | 6.2918 GHz (104.9 % of the limit) at thin | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| q_primary | peak Im(1/Y11)/Re(1/Y11) of the primary below its SRF | at least 6 | stretch | 3.3855 | 2.6036 | 4.3455 | -3.3964 (-56.6 % of the limit) at thin | missed | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| q_secondary | peak quality factor of the secondary below its SRF | at least 6 | stretch | 3.3855 | 2.6036 | 4.3455 | -3.3964 (-56.6 % of the limit) at thin | missed | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |
| l_per_area | lower of the two coil inductances at 1 GHz over the bounding-box area; the transformer paper's FST1 reaches 0.1146 (2.933 nH in 160 x 160 um) | at least 0.115 pH/um2 | stretch | 0.15555 | 0.15376 | 0.15647 | 0.038762 pH/um2 (33.7 % of the limit) at thin | met | `1.6c-OPEN-20261225T150003Z-cc93c1b7` |

width is taken from the bounding box of fst and holds at every corner.
height is taken from the bounding box of fst and holds at every corner.

## Unmet rows

| row | kind | worst | limit | at | pending row |
|---|---|---|---|---|---|
| q_primary | stretch | 2.6036 | at least 6 | thin | `stretch:fst:q_primary` |
| q_secondary | stretch | 2.6036 | at least 6 | thin | `stretch:fst:q_secondary` |

## Open items

The rows of the project's pending list that name fst, as the list gives them.

| key | reason |
|---|---|
| `fst:lvs:fst` | tool: signoff's lvs refuses cells/fst.cdl itself, before any extraction is compared: "the schematic holds ideal elements, which can't be drawn: R1, R2"; Magic extracts each TopMetal2 marker as a bare resistor; the kit's KLayout LVS (make lvs-kit) and novwind.checks.connectivity stand in |
| `stretch:fst:q_primary` | best figure 4.35 at the thick corner, worst 2.60 at the thin corner (signoff run signoff/fst.toml, 2026-12-25, bench rf); the least-area point has R_DC 20.9 to 40.3 ohm per coil, up to 15.1 ohm of it in the crossing via arrays, and the budget review put a peak Q of 6 out of reach in 180 um by about 2x; the point of highest peak Q that make search-q found (designs/fst_q.toml, signoff/fst_q.toml) reaches 2.96 at the thin corner |
| `stretch:fst:q_secondary` | best figure 4.35 at the thick corner, worst 2.60 at the thin corner (signoff run signoff/fst.toml, 2026-12-25, bench rf); as q_primary |
| `missing:fst:draw/via_drop_both` | 6 of the 9 vias (4 TopVia1, 2 TopVia2) of the same crossing dropped in both coils, coil P2-P4's drop being coil P1-P3's turned 180 degrees (tests/cases/draw/via_drop_both.toml); each coil's R_DC from 20.857 to 21.580 ohm at the thick corner (+3.5 %), 29.113 to 30.645 at nominal (+5.3 %) and 40.285 to 43.160 at thin (+7.1 %), peak Q from 3.385 to 3.267 at nominal (studies/esd_pad_draw.txt, 2026-12-25 13:41 UTC); no row bounds R_DC itself, rdc_mismatch compares the coils, which change alike (0 %), the q rows are stretch rows already open, and the symmetry check compares coil P2-P4 with coil P1-P3 turned, which the drop keeps |

## Plots

L and Q of each coil (Im(1/Y11) / (2 pi f) and Im(1/Y11) / Re(1/Y11), the other coil open) and k (Im Z21 / sqrt(Im Z11 Im Z22) of P1 against P2 with P3 and P4 grounded) against frequency from 0.1 to 20 GHz at the three stack corners, from the model of build/gds/fst.gds. L and Q end at each coil's self-resonance, and k where it first leaves 0 to 1 or Z11 or Z22 stops being inductive, which happens just below resonance. At every corner L, k at 1 GHz and the peak Q of these sweeps agree with the run's rows within 0.01 %.

![L of each coil against frequency](fst_inductance.png)

![Q of each coil against frequency](fst_quality.png)

![k against frequency](fst_coupling.png)

## Run

The run id `1.6c-OPEN-20261225T150003Z-cc93c1b7` joins signoff's version (1.6c), the verdict (OPEN), the UTC time at which the run wrote its report.json (2026-12-25 15:00:03) and the first 8 hex digits of a SHA-256 over the run's input hashes (cc93c1b7), one `path hash` line per input in path order. The datasheet read build/signoff/fst/report.json and spec/values.csv. The run read these inputs (first 16 hex digits of each SHA-256):

| input | SHA-256 |
|---|---|
| `build/gds/fst.gds` | `1aa0f4eb37da4368` |
| `build/views/fst.lef` | `85dc97d371f2f5f2` |
| `build/views/fst.spice` | `88305febeef4d909` |
| `build/views/fst.sym` | `1333504ad043863a` |
| `cells/fst.cdl` | `8d331261d3758c78` |
| `tests/faults/coils_shorted.patch` | `6cd5200bbfba99ca` |
| `tests/faults/crossing_via_deleted.patch` | `54d7dbd1dd890cb6` |
| `tests/faults/reverse_quadrant.patch` | `285a7a1c0175e304` |
| `tests/faults/underpass_thinner.patch` | `678bc6a69b88e1ce` |
| `views/fst.lef` | `85dc97d371f2f5f2` |
| `views/fst.spice` | `88305febeef4d909` |
| `views/fst.sym` | `1333504ad043863a` |

# fst_q

fst_q is the fully symmetrical 1:1 transformer at the point of highest peak Q. Its layout is `build/gds/fst_q.gds`. This datasheet was written by `python3 -m novwind.views.datasheet fst_q` from the sign-off run `1.6c-OPEN-20261225T150024Z-1f76de3c` and is rebuilt, never edited by hand.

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
| l_primary | primary inductance P1-P3 at 1 GHz, Im(1/Y11)/(2 pi f), secondary open | at least 2.5 nH | binding | 2.9872 | 2.9667 | 2.998 | 0.46667 nH (18.7 % of the limit) at thin | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| l_secondary | secondary inductance P2-P4 at 1 GHz, primary open | at least 2.5 nH | binding | 2.9872 | 2.9667 | 2.998 | 0.46667 nH (18.7 % of the limit) at thin | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| width | bounding box width of the drawn cell | at most 180 um | binding | 180 | 180 | 180 | 0 um (0.0 % of the limit) at the layout | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| height | bounding box height of the drawn cell | at most 180 um | binding | 177 | 177 | 177 | 3 um (1.7 % of the limit) at the layout | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| l_mismatch | 100 \|L_pri - L_sec\| / mean, at 1 GHz, each coil from its own drawn polygons | at most 1 % | binding | 4.8835e-07 | 0 | 1.6602e-07 | 1 % at nominal | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| rdc_mismatch | 100 \|R_DC,pri - R_DC,sec\| / mean, vias included, each coil from its own drawn polygons | at most 1 % | binding | 0 | 0 | 0 | 1 % at nominal | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| coupling | coupling coefficient at 1 GHz from Z-parameters | at least 0.7 | binding | 0.79325 | 0.83597 | 0.74506 | 0.045056 (6.4 % of the limit) at thick | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| srf_primary | self-resonance of the primary, secondary open | at least 6 GHz | binding | 13.155 | 12.209 | 14.341 | 6.209 GHz (103.5 % of the limit) at thin | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| srf_secondary | self-resonance of the secondary, primary open | at least 6 GHz | binding | 13.155 | 12.209 | 14.341 | 6.209 GHz (103.5 % of the limit) at thin | met | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| q_primary | peak Im(1/Y11)/Re(1/Y11) of the primary below its SRF | at least 6 | stretch | 3.7399 | 2.9644 | 4.6813 | -3.0356 (-50.6 % of the limit) at thin | missed | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| q_secondary | peak quality factor of the secondary below its SRF | at least 6 | stretch | 3.7399 | 2.9644 | 4.6813 | -3.0356 (-50.6 % of the limit) at thin | missed | `1.6c-OPEN-20261225T150024Z-1f76de3c` |
| l_per_area | lower of the two coil inductances at 1 GHz over the bounding-box area; the transformer paper's FST1 reaches 0.1146 (2.933 nH in 160 x 160 um) | at least 0.115 pH/um2 | stretch | 0.093759 | 0.093116 | 0.094099 | -0.021884 pH/um2 (-19.0 % of the limit) at thin | missed | `1.6c-OPEN-20261225T150024Z-1f76de3c` |

width is taken from the bounding box of fst and holds at every corner.
height is taken from the bounding box of fst and holds at every corner.

## Unmet rows

| row | kind | worst | limit | at | pending row |
|---|---|---|---|---|---|
| q_primary | stretch | 2.9644 | at least 6 | thin | `stretch:fst_q:q_primary` |
| q_secondary | stretch | 2.9644 | at least 6 | thin | `stretch:fst_q:q_secondary` |
| l_per_area | stretch | 0.093116 | at least 0.115 pH/um2 | thin | `stretch:fst_q:l_per_area` |

## Open items

The rows of the project's pending list that name fst_q, as the list gives them.

| key | reason |
|---|---|
| `fst_q:lvs:fst` | tool: signoff's lvs refuses cells/fst_q.cdl itself, before any extraction is compared: "the schematic holds ideal elements, which can't be drawn: R1, R2"; Magic extracts each TopMetal2 marker as a bare resistor; the kit's KLayout LVS (make lvs-kit) and novwind.checks.connectivity stand in |
| `stretch:fst_q:q_primary` | best figure 4.68 at the thick corner, worst 2.96 at the thin corner (signoff run signoff/fst_q.toml, 2026-12-25, bench rf); the point of highest peak Q that make search-q found under the binding rows, 4 turns of 6 um at 5 um space in 180.00 x 177.00 um |
| `stretch:fst_q:q_secondary` | best figure 4.68 at the thick corner, worst 2.96 at the thin corner (signoff run signoff/fst_q.toml, 2026-12-25, bench rf); as q_primary |
| `stretch:fst_q:l_per_area` | best figure 0.0941 pH/um2 at the thick corner, worst 0.0931 at the thin corner (signoff run signoff/fst_q.toml, 2026-12-25, bench rf); the Q point spends area for Q, so it misses what the least-area point meets |

## Plots

L and Q of each coil (Im(1/Y11) / (2 pi f) and Im(1/Y11) / Re(1/Y11), the other coil open) and k (Im Z21 / sqrt(Im Z11 Im Z22) of P1 against P2 with P3 and P4 grounded) against frequency from 0.1 to 20 GHz at the three stack corners, from the model of build/gds/fst_q.gds. L and Q end at each coil's self-resonance, and k where it first leaves 0 to 1 or Z11 or Z22 stops being inductive, which happens just below resonance. At every corner L, k at 1 GHz and the peak Q of these sweeps agree with the run's rows within 0.01 %.

![L of each coil against frequency](fst_q_inductance.png)

![Q of each coil against frequency](fst_q_quality.png)

![k against frequency](fst_q_coupling.png)

## Run

The run id `1.6c-OPEN-20261225T150024Z-1f76de3c` joins signoff's version (1.6c), the verdict (OPEN), the UTC time at which the run wrote its report.json (2026-12-25 15:00:24) and the first 8 hex digits of a SHA-256 over the run's input hashes (1f76de3c), one `path hash` line per input in path order. The datasheet read build/signoff/fst_q/report.json and spec/values.csv. The run read these inputs (first 16 hex digits of each SHA-256):

| input | SHA-256 |
|---|---|
| `build/gds/fst_q.gds` | `d0cc6a7348acc47b` |
| `build/views/fst_q.lef` | `6ecf4d49c4084a80` |
| `build/views/fst_q.spice` | `15dffed80f2b149b` |
| `build/views/fst_q.sym` | `967697bd1bedf2af` |
| `cells/fst_q.cdl` | `b571633847a27d90` |
| `tests/faults/coils_shorted.patch` | `6cd5200bbfba99ca` |
| `tests/faults/crossing_via_deleted.patch` | `54d7dbd1dd890cb6` |
| `tests/faults/reverse_quadrant.patch` | `285a7a1c0175e304` |
| `tests/faults/underpass_thinner.patch` | `678bc6a69b88e1ce` |
| `views/fst_q.lef` | `6ecf4d49c4084a80` |
| `views/fst_q.spice` | `15dffed80f2b149b` |
| `views/fst_q.sym` | `967697bd1bedf2af` |

# esd_pad

esd_pad is the ESD-protected RF pad before the balun. Its layout is `build/gds/esd_pad.gds`. This datasheet was written by `python3 -m novwind.views.datasheet esd_pad` from the sign-off run `1.6c-PASS-20261226T023028Z-0dc6dab6` and is rebuilt, never edited by hand.

The run's verdict was SIGNOFF PASS.

## Ports

| port | role |
|---|---|
| PAD | RF signal, the bond pad |
| VDD | 3.3 V IO supply, the rail that the clamp holds |
| VSS | ground and substrate |

## Corners

Every row is simulated at each corner unless the row names fewer.

| corner | process | VDD (V) | temperature (C) | res | cap | parameters |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 25 | typ | typ | none |
| ss | ss | 3 | 125 | wcs | wcs | none |
| ff | ff | 3.6 | -40 | bcs | bcs | none |

VDD must ramp from 0 V to its supply in 20 us or longer; a faster ramp can turn the clamp on for the length of the ramp.

## Specification

Values are in the unit of the row's limit. The margin is the distance to the nearer limit, negative where a value misses it, taken at the value of least margin over the corners, samples and conditions. A binding row gates sign-off and a stretch row does not. Every value was taken on the layout netlist by the run in the last column.

| row | definition | limit | kind | tt | ss | ff | worst margin | status | run |
|---|---|---|---|---|---|---|---|---|---|
| v_pad_pos | peak pad voltage while +1 A is forced into PAD for 100 ns (10 ns edges), VSS grounded, VDD unpowered | at most 6 V | stretch | 5.5204 | 5.8444 | 5.2865 | 0.15564 V (2.6 % of the limit) at ss | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| v_pad_neg | peak pad voltage magnitude while -1 A is forced out of PAD for 100 ns, VSS grounded, VDD unpowered | at most 6 V | stretch | 4.6254 | 4.6567 | 4.6006 | 1.3433 V (22.4 % of the limit) at ss | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| leakage | worst pad current magnitude with PAD at 0 V and at 3.3 V, rails at 0 and 3.3 V | at most 50 nA | stretch | 0.013308 | 0.013308 | 0.013308 | 49.987 nA (100.0 % of the limit) at tt temp=85 vdd=3.3 | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| c_pad | pad capacitance, Im(Y)/(2 pi f) at 1 GHz, worst over PAD bias 0 to 3.3 V, rails powered | at most 300 fF | stretch | 335.46 | 402.71 | 314.36 | -102.71 fF (-34.2 % of the limit) at ss | missed | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| supply_current | VDD current with PAD at 0 V and the clamp off, at the corner's supply and temperature | at most 10 uA | binding | 0.00046303 | 0.056203 | 0.00077084 | 9.9438 uA (99.4 % of the limit) at ss | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| ramp_trigger | peak clamp current while VDD ramps from 0 V to the corner's supply in 20 us, PAD floating | at most 1 mA | binding | 0.0035566 | 0.0016116 | 0.0062422 | 0.99376 mA (99.4 % of the limit) at ff | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_rail_pos_vss | peak \|VDD - VSS\| in a 2 kV HBM discharge into PAD through 1.5 kohm and 7.5 uH (8.6 ns rise into a short), VSS grounded, VDD open; BVDSSNHV045, SG13G2 Process Specification, section 2.4 | at most 5.3 V | binding | 3.5472 | 3.993 | 3.0999 | 1.307 V (24.7 % of the limit) at ss | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_rail_neg_vss | peak \|VDD - VSS\| in a -2 kV HBM discharge into PAD through 1.5 kohm and 7.5 uH (8.6 ns rise into a short), VSS grounded, VDD open; BVDSSNHV045, SG13G2 Process Specification, section 2.4 | at most 5.3 V | binding | 0.21461 | 0.20604 | 0.21396 | 5.0854 V (96.0 % of the limit) at tt | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_rail_pos_vdd | peak \|VDD - VSS\| in a 2 kV HBM discharge into PAD through 1.5 kohm and 7.5 uH (8.6 ns rise into a short), VDD grounded, VSS open; BVDSSNHV045, SG13G2 Process Specification, section 2.4 | at most 5.3 V | binding | 0.19932 | 0.19319 | 0.20028 | 5.0997 V (96.2 % of the limit) at ff | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_rail_neg_vdd | peak \|VDD - VSS\| in a -2 kV HBM discharge into PAD through 1.5 kohm and 7.5 uH (8.6 ns rise into a short), VDD grounded, VSS open; BVDSSNHV045, SG13G2 Process Specification, section 2.4 | at most 5.3 V | binding | 3.5343 | 4.0062 | 3.1111 | 1.2938 V (24.4 % of the limit) at ss | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_pad_pos_vss | peak PAD voltage in a 2 kV HBM discharge into PAD, VSS grounded, VDD open | at most 6 V | stretch | 6.2369 | 6.6064 | 5.9728 | -0.60644 V (-10.1 % of the limit) at ss | missed | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_pad_neg_vss | peak PAD voltage magnitude in a -2 kV HBM discharge into PAD, VSS grounded, VDD open | at most 6 V | stretch | 5.4009 | 5.4529 | 5.3627 | 0.54708 V (9.1 % of the limit) at ss | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_pad_pos_vdd | peak PAD voltage over VDD in a 2 kV HBM discharge into PAD, VDD grounded, VSS open | at most 6 V | stretch | 4.0077 | 3.9983 | 4.0078 | 1.9922 V (33.2 % of the limit) at ff | met | `1.6c-PASS-20261226T023028Z-0dc6dab6` |
| hbm_pad_neg_vdd | peak PAD voltage magnitude under VDD in a -2 kV HBM discharge into PAD, VDD grounded, VSS open | at most 6 V | stretch | 7.598 | 8.0241 | 7.2987 | -2.0241 V (-33.7 % of the limit) at ss | missed | `1.6c-PASS-20261226T023028Z-0dc6dab6` |

leakage is simulated at temp = 85, vdd = 3.3 at each corner.

## Unmet rows

| row | kind | worst | limit | at | pending row |
|---|---|---|---|---|---|
| c_pad | stretch | 402.71 | at most 300 fF | ss | `stretch:esd_pad:c_pad` |
| hbm_pad_pos_vss | stretch | 6.6064 | at most 6 V | ss | `stretch:esd_pad:hbm_pad_pos_vss` |
| hbm_pad_neg_vdd | stretch | 8.0241 | at most 6 V | ss | `stretch:esd_pad:hbm_pad_neg_vdd` |

## Open items

The rows of the project's pending list that name esd_pad, as the list gives them.

| key | reason |
|---|---|
| `stretch:esd_pad:c_pad` | best figure 402.7 fF at ss against 300 fF, 314.4 at ff, 335.5 at tt (signoff run signoff/esd_pad.toml on the extraction from the GDS, 2026-12-25 19:06 UTC, unchanged from 12:23 UTC); the diodes alone read 227.5 fF at ss and the pad's wiring adds 175.2 fF, of which about 75 fF is the ESD PCells' own Metal1 and Metal2 combs; three attempts (as drawn 402.7, exit without TopMetal1 about 395.7, and with a 60 um pad about 380.7) leave it out of reach with four VDD and two VSS 2 kV units |
| `stretch:esd_pad:hbm_pad_pos_vss` | best figure 6.606 V at ss against 6 V, 6.237 at tt, 5.973 at ff (signoff run signoff/esd_pad.toml on the extraction from the GDS, 2026-12-25 19:06 UTC, bench hbm); the 6 V bound was set for the 1 A event and the HBM peak is 1.22 A, and the schematic meets it by 25 mV at ss, so the drawn path's wiring (0.573 ohm PAD to VSS at 125 C with the PCells' metal and cuts, studies/esd_pad_network.txt) takes it over |
| `stretch:esd_pad:hbm_pad_neg_vdd` | best figure 7.299 V at ff against 6 V, 7.598 at tt, 8.024 at ss (signoff run signoff/esd_pad.toml on the extraction from the GDS, 2026-12-25 19:06 UTC, bench hbm); with VDD grounded and VSS open the event passes through the clamp and then the two VSS units in series, so the pad carries the rail and a diode drop; it misses on the schematic too (7.04 V at ss) |
| `missing:esd_pad:draw/timer_bridged_3` | 3 of the 10 timer segments bridged (tests/cases/draw/timer_bridged_3.patch); the HBM rail after the clamp gate falls below 1 V, from 1.004 to 2.381 V at tt with PAD negative and VDD grounded, and from 1.728 to 2.782 V at ss with PAD positive and VSS grounded (studies/esd_pad_draw.txt, 2026-12-25 13:41 UTC); the 100 ns event ends well inside the shorter timer, and the HBM rows bound the rail's peak, which the first nanoseconds of the discharge set (3.904 V at ss, unchanged), so no row bounds the timer's RC or the rail left once the gate falls; 7 bridged segments take that rail to 7.16 V at ss |
| `missing:esd_pad:draw/timer_cap_half` | the timer capacitor at half its width, 15 x 30 um (tests/cases/draw/timer_cap_half.patch); the HBM rail after the clamp gate falls below 1 V, from 1.004 to 3.068 V at tt with PAD negative and VDD grounded, and from 1.728 to 3.676 V at ss with PAD positive and VSS grounded (studies/esd_pad_draw.txt, 2026-12-25 13:41 UTC); as timer_bridged_3, the HBM rows bound the rail's peak (3.906 V at ss) and no row bounds the timer's RC, while the ramp current falls (0.00124 to 0.00107 mA at ss), the safe way for ramp_trigger |
| `missing:esd_pad:draw/pulldown_removed` | the clamp gate's 20 kohm pull-down removed (tests/cases/draw/pulldown_removed.patch); esd.i_ramp_peak_ma from 0.0028 to 0.0136 mA at tt, from 0.0047 to 0.0225 mA at ff, and from 0.0034 to 0.0347 mA at ff, 125 C, 3.0 V, wcs (studies/esd_pad_draw.txt, 2026-12-25 13:41 UTC); the skewed first inverter holds the clamp off on the ramp by itself, so the ramp stays 29 times under the 1 mA of ramp_trigger, and in every event the last inverter drives the gate, so no event figure moves by as much as 3 % |
| `missing:esd_pad:draw/first_nmos_half` | the first inverter's nmos at half its width, 30 um (tests/cases/draw/first_nmos_half.patch); esd.i_ramp_peak_ma from 0.00124 to 0.00140 mA at ss, and from 0.0034 to 2.26 mA, over the 1 mA of ramp_trigger, at ff, 125 C, 3.0 V, wcs (studies/esd_pad_draw.txt, 2026-12-25 13:41 UTC); the weaker skew lets the clamp fire on the ramp only where hot fast devices at the low supply meet the long timer of wcs passives (0.00137 mA at ff, 125 C, 3.0 V with bcs), and the locked corners hold ff only at -40 C, 3.6 V, bcs, so ramp_trigger never runs that crossing |
| `missing:esd_pad:draw/contact_drop` | 21 contacts and 7 Via1 taken from the three easternmost strips of the east column's lowest clamp unit, 7 of the 29 contacts of each (tests/cases/draw/layout_cases.toml); on the extraction from the GDS at wcs and 125 C the drain strip at x = 214.58 um reads 6.088 to 7.695 ohm from VDD (+26.4 %) and the unit 1.50553 to 1.50597 ohm (+0.029 %) and v_pad_pos at ss 5.84436 to 5.84437 V (studies/esd_pad_network.txt, 2026-12-25 19:51 UTC); the kit's DRC and LVS, the guard-ring check and the rule script pass it, and no row bounds a finger's contacts, because the other 477 fingers carry the event |

## Plots

The pad and the VDD rail while +1 A is forced into PAD for 100 ns with 10 ns edges, VSS grounded and VDD unpowered, at tt, ss and ff on build/extract/esd_pad.spice, by the first event of the esd bench. The peak of each trace agrees with the run's v_pad_pos within 0.01 %.

![v_pad and VDD against time during the +1 A event](esd_pad_v_pad.png)

## Run

The run id `1.6c-PASS-20261226T023028Z-0dc6dab6` joins signoff's version (1.6c), the verdict (PASS), the UTC time at which the run wrote its report.json (2026-12-26 02:30:28) and the first 8 hex digits of a SHA-256 over the run's input hashes (0dc6dab6), one `path hash` line per input in path order. The datasheet read build/signoff/esd_pad/report.json and spec/values.csv. The run read these inputs (first 16 hex digits of each SHA-256):

| input | SHA-256 |
|---|---|
| `benches/esd_pad/ac.sp` | `660da0c8d918a732` |
| `benches/esd_pad/dc.sp` | `25b75e83d356a977` |
| `benches/esd_pad/esd.sp` | `b9fc8971c474c41d` |
| `benches/esd_pad/hbm.sp` | `c6aff54ff74def68` |
| `build/extract/esd_pad.spice` | `ed853437b8db582b` |
| `build/gds/esd_pad.gds` | `16209e62152d0e01` |
| `build/views/esd_pad.lef` | `7024ea5cbed792ee` |
| `build/views/esd_pad.spice` | `c90ae916ee58c3c4` |
| `build/views/esd_pad.sym` | `f795bf464fd2bf07` |
| `cells/esd_pad.spice` | `33cfc8cd329f29fc` |
| `tests/faults/clamp_narrow.patch` | `4e93971f18e170ff` |
| `tests/faults/clamp_ring_broken.patch` | `416154ccc530fa14` |
| `views/esd_pad.lef` | `7024ea5cbed792ee` |
| `views/esd_pad.spice` | `c90ae916ee58c3c4` |
| `views/esd_pad.sym` | `f795bf464fd2bf07` |

# esd_pad

esd_pad is the ESD-protected RF pad before the balun. Its layout is `build/gds/esd_pad.gds`. This datasheet was written by `python3 -m novwind.views.datasheet esd_pad` from the sign-off run `1.6c-PASS-20261225T131723Z-b0675469` and is rebuilt, never edited by hand.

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

## Specification

Values are in the unit of the row's limit. The margin is the distance to the nearer limit, negative where a value misses it, taken at the value of least margin over the corners, samples and conditions. A binding row gates sign-off and a stretch row does not. Every value was taken on the layout netlist by the run in the last column.

| row | definition | limit | kind | tt | ss | ff | worst margin | status | run |
|---|---|---|---|---|---|---|---|---|---|
| v_pad_pos | peak pad voltage while +1 A is forced into PAD for 100 ns (10 ns edges), VSS grounded, VDD unpowered | at most 6 V | stretch | 5.2923 | 5.6 | 5.0686 | 0.39998 V (6.7 % of the limit) at ss | met | `1.6c-PASS-20261225T131723Z-b0675469` |
| v_pad_neg | peak pad voltage magnitude while -1 A is forced out of PAD for 100 ns, VSS grounded, VDD unpowered | at most 6 V | stretch | 4.2584 | 4.2622 | 4.2514 | 1.7378 V (29.0 % of the limit) at ss | met | `1.6c-PASS-20261225T131723Z-b0675469` |
| leakage | worst pad current magnitude with PAD at 0 V and at 3.3 V, rails at 0 and 3.3 V | at most 50 nA | stretch | 0.024954 | 0.024954 | 0.024954 | 49.975 nA (100.0 % of the limit) at tt temp=85 vdd=3.3 | met | `1.6c-PASS-20261225T131723Z-b0675469` |
| c_pad | pad capacitance, Im(Y)/(2 pi f) at 1 GHz, worst over PAD bias 0 to 3.3 V, rails powered | at most 300 fF | stretch | 335.46 | 402.71 | 314.36 | -102.71 fF (-34.2 % of the limit) at ss | missed | `1.6c-PASS-20261225T131723Z-b0675469` |
| supply_current | VDD current with PAD at 0 V and the clamp off, at the corner's supply and temperature | at most 10 uA | binding | 0.00045555 | 0.056202 | 0.00077034 | 9.9438 uA (99.4 % of the limit) at ss | met | `1.6c-PASS-20261225T131723Z-b0675469` |
| ramp_trigger | peak clamp current while VDD ramps from 0 V to the corner's supply in 20 us, PAD floating | at most 1 mA | binding | 0.0029992 | 0.0014028 | 0.0051803 | 0.99482 mA (99.5 % of the limit) at ff | met | `1.6c-PASS-20261225T131723Z-b0675469` |

leakage is simulated at temp = 85, vdd = 3.3 at each corner.

## Unmet rows

| row | kind | worst | limit | at | pending row |
|---|---|---|---|---|---|
| c_pad | stretch | 402.71 | at most 300 fF | ss | `stretch:esd_pad:c_pad` |

## Open items

The rows of the project's pending list that name esd_pad, as the list gives them.

| key | reason |
|---|---|
| `stretch:esd_pad:c_pad` | best figure 402.7 fF at ss against 300 fF, 314.4 at ff, 335.5 at tt (signoff run signoff/esd_pad.toml on the extraction, 2026-12-25 12:23 UTC); the diodes alone read 227.5 fF at ss and the pad's wiring adds 175.2 fF, of which about 75 fF is the ESD PCells' own Metal1 and Metal2 combs; three attempts (as drawn 402.7, exit without TopMetal1 about 395.7, and with a 60 um pad about 380.7) leave it out of reach with four VDD and two VSS 2 kV units |

## Plots

The pad and the VDD rail while +1 A is forced into PAD for 100 ns with 10 ns edges, VSS grounded and VDD unpowered, at tt, ss and ff on build/extract/esd_pad.spice, by the first event of the esd bench. The peak of each trace agrees with the run's v_pad_pos within 0.01 %.

![v_pad and VDD against time during the +1 A event](esd_pad_v_pad.png)

## Run

The run id `1.6c-PASS-20261225T131723Z-b0675469` joins signoff's version (1.6c), the verdict (PASS), the UTC time at which the run wrote its report.json (2026-12-25 13:17:23) and the first 8 hex digits of a SHA-256 over the run's input hashes (b0675469), one `path hash` line per input in path order. The datasheet read build/signoff/esd_pad/report.json and spec/values.csv. The run read these inputs (first 16 hex digits of each SHA-256):

| input | SHA-256 |
|---|---|
| `benches/esd_pad/ac.sp` | `660da0c8d918a732` |
| `benches/esd_pad/dc.sp` | `25b75e83d356a977` |
| `benches/esd_pad/esd.sp` | `b9fc8971c474c41d` |
| `build/extract/esd_pad.spice` | `5ba9c6183f938cb6` |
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

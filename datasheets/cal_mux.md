# cal_mux

cal_mux is the 2:1 transmission-gate mux that routes the balun to a calibration port. Its layout is `build/gds/cal_mux.gds`. This datasheet was written by `python3 -m novwind.views.datasheet cal_mux` from the sign-off run `1.6c-PASS-20261225T191451Z-a01fec19` and is rebuilt, never edited by hand.

The run's verdict was SIGNOFF PASS.

## Ports

| port | role |
|---|---|
| IN_A | RF input from the balun, selected while SEL is low |
| IN_B | calibration input, selected while SEL is high |
| OUT | RF output to the receiver |
| SEL | select, VSS or VDD |
| VDD | 3.3 V IO supply, bulk of every pmos |
| VSS | ground, bulk of every nmos |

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
| r_on | worst on-resistance of either path, input swept 0 to 3.3 V | at most 50 ohm | stretch | 31.744 | 49.172 | 21.609 | 0.8276 ohm (1.7 % of the limit) at ss | met | `1.6c-PASS-20261225T191451Z-a01fec19` |
| r_on_mismatch | worst on-resistance over 30 mismatch samples with fixed seeds | at most 50 ohm | stretch | 31.719 to 31.833 over 30 samples | not run | not run | 18.167 ohm (36.3 % of the limit) at tt sample 29 | met | `1.6c-PASS-20261225T191451Z-a01fec19` |
| insertion_loss | on path at 1 GHz between 50 ohm source and load, input biased at VDD/2, either path selected | at most 6 dB | binding | 2.4192 | 3.25 | 2.0338 | 2.75 dB (45.8 % of the limit) at ss | met | `1.6c-PASS-20261225T191451Z-a01fec19` |
| isolation | from the deselected input to OUT at 1 GHz, 50 ohm terminations, positive dB | at least 20 dB | binding | 34.87 | 33.629 | 35.65 | 13.629 dB (68.1 % of the limit) at ss | met | `1.6c-PASS-20261225T191451Z-a01fec19` |

r_on_mismatch runs at tt only, because mismatch is sampled at the typical corner.

## Unmet rows

Every row is met at every corner.

## Open items

The project's pending list holds no row for cal_mux.

## Plots

R_on of each path against its input from 0 to 3.3 V at tt, ss and ff, on the run's extraction build/signoff/cal_mux/netlists/cal_mux.spice, by the ron bench with OUT held 5 mV above and below the input. The highest point at each corner agrees with the run's r_on within 0.01 %.

![R_on of each path against V_in](cal_mux_r_on.png)

## Run

The run id `1.6c-PASS-20261225T191451Z-a01fec19` joins signoff's version (1.6c), the verdict (PASS), the UTC time at which the run wrote its report.json (2026-12-25 19:14:51) and the first 8 hex digits of a SHA-256 over the run's input hashes (a01fec19), one `path hash` line per input in path order. The datasheet read build/signoff/cal_mux/report.json and spec/values.csv. The run read these inputs (first 16 hex digits of each SHA-256):

| input | SHA-256 |
|---|---|
| `benches/cal_mux/ac.sp` | `4bbb11ba7311af22` |
| `benches/cal_mux/ron.sp` | `8f866f95d28f4fd2` |
| `build/gds/cal_mux.gds` | `a00f62b38d1e08fd` |
| `build/views/cal_mux.lef` | `5af4b8389113e636` |
| `build/views/cal_mux.spice` | `73fde3480a6fdfdb` |
| `build/views/cal_mux.sym` | `477d939c0d28b393` |
| `cells/cal_mux.spice` | `faf871ff9d50b4dc` |
| `views/cal_mux.lef` | `5af4b8389113e636` |
| `views/cal_mux.spice` | `73fde3480a6fdfdb` |
| `views/cal_mux.sym` | `477d939c0d28b393` |

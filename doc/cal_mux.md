# cal_mux

The calibration mux connects OUT either to the balun (IN_A) or to the calibration port (IN_B). Each
path is a transmission gate, an sg13_hv_nmos and an sg13_hv_pmos in parallel, and an sg13_hv
inverter makes the complement of SEL for the gates. SEL low selects IN_A, SEL high selects IN_B. The
mux passes its inputs' DC level to OUT, so the RF side sets the bias.

`designs/cal_mux.toml` holds every size, and `cells/cal_mux_spice.py` writes the subcircuit
`cells/cal_mux.spice` and its CDL `cells/cal_mux.cdl` from it. The CDL is the same netlist with each
device written by its element letter, which is how the kit's KLayout LVS deck reads devices.

| port | role |
|---|---|
| IN_A | RF input from the balun, selected while SEL is low |
| IN_B | calibration input, selected while SEL is high |
| OUT | RF output to the receiver |
| SEL | select, VSS or VDD |
| VDD | 3.3 V IO supply, bulk of every pmos |
| VSS | ground, bulk of every nmos |

## Circuit

| part | devices | drain, gate, source, bulk | size |
|---|---|---|---|
| select inverter | XMNINV, XMPINV | SELB, SEL, VSS or VDD | 40 / 80 um in 10 um fingers, L 0.6 / 0.5 um |
| gate A | XMNA, XMPA | OUT, SELB (nmos) or SEL (pmos), IN_A, VSS or VDD | 360 / 360 um, 36 fingers each, L 0.6 / 0.5 um |
| gate B | XMNB, XMPB | OUT, SEL (nmos) or SELB (pmos), IN_B, VSS or VDD | as gate A |

Every gate holds up to the full supply across its oxide, so every device takes the length at which
the SG13G2 Process Specification rates the gate for 3.3 V: 0.6 um for the HV-NMOS (section 2.4) and
0.5 um for the HV-PMOS (section 2.5). The design check reads both from the specification and refuses
a shorter gate. It also refuses a finger outside 0.3 to 10 um, the widths for which the header of
the kit's sg13_hv model cards states the model valid. The ff corner's 3.6 V lies over the 3.3 V
rating at any length.

The devices' drains face OUT and their sources face the inputs. With an even finger count the kit's
model puts the two outer diffusions on the source, so OUT, which carries both gates, gets the
slightly smaller share of junction.

## Layout

`make` draws the mux into `build/gds/cal_mux.gds` with `python3 -m novwind.blocks.cal_mux
designs/cal_mux.toml build/gds/cal_mux.gds`. Every device is an SG13_dev PCell placed by
`novwind.geometry.mos_array`, with its fingers strapped. The drawing is 107.76 x 57.00 um.

| row | west to east | guard ring |
|---|---|---|
| pmos, turned over | gate A, gate B, inverter | N+ to VDD, the well filled under it |
| nmos | gate A, gate B, inverter | one P+ ring to VSS round both rows |

Each gate's drains meet in the gap between the rows on a Metal3 block, and OUT joins the two gates
there. Each source bar carries via stacks to Metal5 along its whole length and is widened on Metal3
to Metal5 away from the gate. Two Metal5 straps at the gate's ends join its nmos and pmos sources to
the input. No input metal lies over the OUT block, because an input plate over the whole gate cost
2.1 dB of isolation at ss on the extraction (31.5 against 33.6 dB) for 0.8 ohm less on-resistance.
SEL and SELB run on Metal4 in the gap. The pmos of each gate sits 2.5 um east of its nmos, so that
the two gate landings of a gate reach different lines. The inverter's output meets SELB from its
Metal3 drain block. Ports are labelled on their metal in the top cell: IN_A and IN_B on Metal5, OUT
on Metal3, SEL on Metal4, and VDD and VSS on the rings' Metal1.

`signoff run signoff/cal_mux.toml` of 2026-12-25 12:54 UTC ends SIGNOFF PASS. drc finds no
violation of the kit's deck (density and antenna rules are not run by signoff). lvs passes, and
Magic's extraction with resistance (`parasitics = "rc"`) is the netlist that the benches run on. The kit's KLayout LVS in deep mode matches `cells/cal_mux.cdl` (`make
lvs-kit`). The guard-ring check finds both rings closed and the rule script finds no wide-line space
and no N+ area further than 20 um from a substrate tie (`make checks`).

## Specification on the layout

The same run, on the extraction, with the schematic's figures beside it.

| row | kind | limit | layout tt | layout ss | layout ff | layout margin | schematic margin |
|---|---|---|---|---|---|---|---|
| r_on (ohm) | stretch | <= 50 | 31.74 | 49.17 | 21.61 | 0.83 at ss | 3.11 at ss |
| r_on_mismatch (ohm, 30 samples at tt) | stretch | <= 50 | 31.72 to 31.83 | | | 18.17 | 19.91 |
| insertion_loss (dB) | binding | <= 6 | 2.419 | 3.250 | 2.034 | 2.750 at ss | 2.515 at ss |
| isolation (dB) | binding | >= 20 | 34.87 | 33.63 | 35.65 | 13.63 at ss | 20.11 at ss |

The wiring adds 2.3 ohm to the on-resistance at ss and 0.2 dB less loss, and its capacitance from
each input to OUT takes 6.5 dB of isolation. Both binding rows are met with margin, and r_on meets
its stretch bound by 0.83 ohm at ss.

## Benches

The benches are plain ngspice decks in `benches/cal_mux/`. Each instantiates `cal_mux` and prints
`name = number` lines. signoff supplies the models, temperature and `vdd` of each corner, and
`novwind.sim` does the same for the studies and the hand figures. SEL comes from an ideal source in
both benches.

| bench | figure | how it is measured |
|---|---|---|
| ron.sp | r_on_max_ohm | the larger of both paths' on-resistance, largest over the input 0 to 3.3 V in 25 mV steps (133 points) |
| ron.sp | r_on_peak_v | the input at which that largest value lies |
| ron.sp | r_on_mid_ohm | the worse path's on-resistance at the input VDD/2 |
| ron.sp | r_on_a_max_ohm, r_on_b_max_ohm | each path's own largest value |
| ac.sp | il_db | -20 log10 abs(2 V(OUT)/V_source) at 1 GHz from the selected input's 50 ohm port into OUT's 50 ohm load, every port biased at VDD/2; the worse path |
| ac.sp | iso_db | the same figure from the deselected input, the selected one on its port; the worse of both selections |
| ac.sp | il_a_db, il_b_db, iso_a_db, iso_b_db | each path's own figures; iso_a_db is IN_A deselected |
| ac.sp | c_on_in_a_ff, c_on_in_b_ff | Im(Y)/(2 pi f) at 1 GHz into the selected input, OUT and the other input held at VDD/2 through 1 Mohm |
| ac.sp | c_off_in_a_ff, c_off_in_b_ff | the same into the deselected input |
| ac.sp | c_on_out_a_ff, c_on_out_b_ff | the same into OUT, with IN_A or IN_B selected |

The ron bench holds OUT 5 mV below and then 5 mV above the swept input, through a source that
follows it, and divides the 10 mV by the difference of the two input currents. The leakage of the
junctions at the input, which is the same in both sweeps, drops out. The deselected input sits at 0
V. At ss the sweep reaches 3.3 V while the supply is 3.0 V, as the r_on row asks, so the top of the
sweep puts the pmos junctions 0.3 V forward, which the difference also removes. The peak search
starts from the first point, so a sign error reads as a negative figure and never as 0.

Both benches stop with an `Error:` line and exit status 1 when a figure is missing, infinite or
not a number, for instance when an open OUT leaves no current to divide by, so such a run is void
for signoff and for `novwind.sim` (`tests/test_cal_mux.py`, with the stand-ins
`tests/cases/cal_mux_open_out.spice` and `cal_mux_short_in_a.spice`). signoff still only notes a void
run of a stretch row, and both ron rows are stretch rows, so a broken path that only the ron bench
sees gives a note and not a failure. A drawn copy whose Metal3 landing on gate A's via stack is
deleted fails the kit's DRC and LVS and signoff's drc, while signoff's lvs passes it
(`doc/esd_pad.md`, layout changes).

## Specification on the schematic

`signoff sim` of the ron and ac benches on `cells/cal_mux.spice` (2026-12-25, 12:48 UTC). The margin
is the worst corner's.

| row | kind | limit | tt | ss | ff | worst margin |
|---|---|---|---|---|---|---|
| r_on (ohm) | stretch | <= 50 | 29.44 | 46.89 | 19.28 | 3.11 at ss |
| r_on_mismatch (ohm, 30 samples at tt) | stretch | <= 50 | 29.14 to 30.09 | | | 19.91 |
| insertion_loss (dB) | binding | <= 6 | 2.526 | 3.485 | 2.075 | 2.515 at ss |
| isolation (dB) | binding | >= 20 | 42.00 | 40.11 | 43.69 | 20.11 at ss |

The on-resistance peaks at an input of 2.25 V at tt, 1.975 V at ss and 2.55 V at ff. There the nmos,
its source raised above its bulk, has reached its threshold, while the pmos has only the input less
its own raised threshold as drive. At VDD/2 the worse path reads 13.52 ohm at tt and 25.98 ohm at
ss. Both paths are built alike, and their on-resistance agrees to the printed digit.

The capacitance that the RF side sees, from the same runs:

| figure (fF) | tt | ss | ff |
|---|---|---|---|
| c_on_in_a | 2072 | 1821 | 2258 |
| c_off_in_a | 239 | 248 | 232 |
| c_on_in_b | 2288 | 2054 | 2437 |
| c_off_in_b | 239 | 248 | 232 |
| c_on_out_a | 2093 | 1863 | 2269 |
| c_on_out_b | 2310 | 2103 | 2448 |

c_on_in_a with a 2.5 nH coil resonates at 2.21 GHz at tt and 2.12 GHz at ff. IN_B reads more than
IN_A because the gates of A and B are driven differently at 1 GHz: gate A's nmos and gate B's pmos
hang on SELB, which the inverter holds only through its own on-resistance, while SEL is held by the
bench's ideal source. Part of a gate's capacitance on a soft line moves with the signal and does not
load the input (see the inverter table below).

## Sizing

The gates are sized on the full on-resistance sweep at ss, 125 C, 3.0 V, the corner where the r_on
row is hardest. `studies/cal_mux_width.py` runs both benches over the gate width, with equal nmos
and pmos widths in 10 um fingers and the committed 40 / 80 um inverter (`studies/cal_mux_width.txt`,
run of 2026-12-25 12:48 UTC). f_res is the resonance of c_on_in_a at tt, and at ff where it is
largest, with 2.5 nH:

| W (um) | r_on ss (ohm) | r_on tt (ohm) | il ss (dB) | iso ss (dB) | c_on_in_a tt (fF) | c_on_in_a ff (fF) | c_off_in_a tt (fF) | f_res tt (GHz) | f_res ff (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| 100 | 168.8 | 106.0 | 6.00 | 57.9 | 692 | 729 | 71 | 3.83 | 3.73 |
| 160 | 105.5 | 66.2 | 4.51 | 50.9 | 1065 | 1133 | 110 | 3.09 | 2.99 |
| 200 | 84.4 | 53.0 | 4.03 | 47.7 | 1294 | 1386 | 136 | 2.80 | 2.70 |
| 240 | 70.3 | 44.2 | 3.73 | 45.3 | 1508 | 1624 | 162 | 2.59 | 2.50 |
| 280 | 60.3 | 37.9 | 3.55 | 43.3 | 1708 | 1849 | 188 | 2.44 | 2.34 |
| 320 | 52.8 | 33.1 | 3.48 | 41.6 | 1896 | 2060 | 213 | 2.31 | 2.22 |
| 340 | 49.6 | 31.2 | 3.48 | 40.9 | 1986 | 2160 | 226 | 2.26 | 2.17 |
| 360 | 46.9 | 29.4 | 3.48 | 40.1 | 2072 | 2258 | 239 | 2.21 | 2.12 |
| 400 | 42.2 | 26.5 | 3.53 | 38.7 | 2238 | 2444 | 265 | 2.13 | 2.04 |
| 480 | 35.2 | 22.1 | 3.70 | 36.4 | 2541 | 2784 | 316 | 2.00 | 1.91 |

The on-resistance falls as 1/W, but the capacitance grows with W, so the insertion loss at ss has a
flat minimum of 3.48 dB from 320 to 360 um and rises again beyond. 340 um meets 50 ohm by 0.4 ohm,
which leaves nothing for the resistance of the drawn wiring. The mux therefore uses 360 um per
device, which meets the r_on row by 3.1 ohm and both binding rows with more than 2.5 dB and 20 dB to
spare. A narrower gate buys resonance frequency at the cost of the stretch row only: 240 um moves
the resonance with 2.5 nH from 2.21 to 2.59 GHz at tt, at 70 ohm and 0.25 dB more loss at ss.

The width of about 240 um in the plan holds for the gates' shortest lengths. The same study runs 240
um gates at 0.45 / 0.4 um (rules Gat.a3 and Gat.a4) by editing the netlist, because the design check
refuses those lengths. They read 50.8 ohm at 2.025 V, 2.55 dB and 46.2 dB at ss, and 1306 fF on IN_A
at tt, close to the design review's 50.2 ohm and 2.37 dB. Its 58.5 dB of isolation is not reproduced
with this inverter. At the rated lengths of 0.6 / 0.5 um the same 240 um read 70.3 ohm.

At the committed gates the select inverter sets how firmly SELB holds at 1 GHz:

| inverter nmos / pmos (um) | il_a ss (dB) | il_b ss (dB) | iso_a ss (dB) | iso_b ss (dB) | c_on_in_a tt (fF) | c_on_in_b tt (fF) |
|---|---|---|---|---|---|---|
| 10 / 20 | 3.08 | 3.41 | 35.5 | 37.4 | 1717 | 1960 |
| 20 / 40 | 3.26 | 3.51 | 37.2 | 38.4 | 1869 | 2150 |
| 40 / 80 | 3.40 | 3.48 | 40.1 | 40.2 | 2072 | 2288 |
| 100 / 200 | 3.41 | 3.36 | 44.7 | 43.9 | 2267 | 2363 |

A weak inverter lowers the capacitance on both inputs, most on IN_A, whose nmos hangs on SELB, but
it leaves the two paths 0.3 dB apart in loss and costs isolation. The 40 / 80 um inverter brings the
paths within 0.1 dB of each other at ss. The figures assume an ideal SEL driver. A real driver's
output resistance acts on gate A's pmos and gate B's nmos as the inverter's acts on the other two.

## Second opinions

`python3 -m novwind.mux_hand designs/cal_mux.toml cells/cal_mux.spice` sets a hand figure beside
each bench figure at tt and fails where they disagree by more than the tolerance. The run of
2026-12-25 12:48 UTC:

| figure | second opinion | bench | difference | tolerance |
|---|---|---|---|---|
| r_on at the peak input, 2.25 V (ohm) | 26.24 | 29.44 | 10.9 % | 25 % |
| il (dB) | 2.647 | 2.526 | 0.121 dB | 0.4 dB |
| iso (dB) | 42.08 | 42.00 | 0.079 dB | 1 dB |

The tests also swap IN_A and IN_B in the subcircuit's port line. The ron bench then reads an open
path (over 10 kohm), which the on-resistance opinion fails, and the ac bench reads over 20 dB of
loss and under 6 dB of isolation.

### On-resistance

At the peak input each device conducts beta (V_GS - V_T), the nmos with its gate at VDD and the pmos
with its gate at VSS. V_T is the target threshold of the process specification (0.70 V for the
HV-NMOS, row VTNHV10x045 of section 2.4, and 0.65 V for the HV-PMOS, row VTPHV10x04 of section 2.5),
raised by the body effect gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F)). gamma and 2 phi_F come from
the substrate doping and oxide thickness of the kit's model cards at the typical corner (gamma 0.534
and 0.753 V^0.5, 2 phi_F 0.866 and 0.908 V for the nmos and the pmos). At 2.25 V the nmos is 0.095 V
under its raised threshold and is left out, and the pmos has 1.264 V of overdrive. The specification
gives no current factor, so beta comes from a second simulation: one 10 um finger at zero body bias
and the same overdrive, with 5 mV across it, scaled by the gate's 36 fingers.

By hand the pmos conducts 38.1 mS, and in an operating-point run at the same input 32.4 mS (a run
made while writing the hand figure, not kept as a script). Its threshold there is 1.046 V against
0.986 V by hand, 5 % of the overdrive, and the rest lies in the current factor taken at zero body
bias. The nmos, which the hand leaves out, still conducts 1.4 mS. A factor of 2 either way is 50 %
or more.

### Insertion loss

The on-resistance at VDD/2 from the ron bench sits between two halves of the on gate's shunt
admittance, with 50 ohm on each side. The shunt admittance comes from a run of its own with OUT open
(the on input's current per volt at 1 GHz), and the worse path is taken. It must be taken whole: at
tt the worse path's shunt (IN_B) is 4.82 mS beside 2288 fF, and the on-resistance with 50 ohm
terminations alone gives 1.10 dB against the bench's 2.53 dB. Halving or doubling the on-resistance
moves the figure by 0.60 or 1.09 dB, and the shunt by 0.85 or 1.86 dB.

### Isolation

The deselected input's port drives the off gate's feed-through admittance, measured into a shorted
OUT with the selected input on its 50 ohm port. The current arrives at OUT, which is loaded by its
own 50 ohm port, half the on gate's shunt, and the on gate in series with the selected input's port
and shunt. The feed-through at tt is not a plain capacitance: its real part, -0.137 mS, is larger
than its imaginary part, 14.0 fF, so the figure uses its magnitude, 26.0 fF as |Y|/(2 pi f).
Isolation rises with the inverter's width (table above), so much of the coupling runs through the
gate lines. A factor of 2 in the feed-through is 6 dB.

## Corner crossings

`make mux-studies` runs `python3 studies/cal_mux_crossings.py
build/signoff/cal_mux/netlists/cal_mux.spice`, the ron and ac benches at the crossings that the
locked corners leave out, on Magic's extraction and on the schematic (`studies/cal_mux_crossings.txt`,
run of 2026-12-25 12:54 UTC). Every figure is met at every crossing.

| crossing | view | r_on (ohm) | peak input (V) | il (dB) | iso (dB) |
|---|---|---|---|---|---|
| ss, -40 C, 3.0 V | layout | 42.47 | 1.925 | 2.688 | 34.89 |
| ss, -40 C, 3.0 V | schematic | 40.16 | 1.925 | 2.786 | 41.31 |
| ff, 125 C, 3.0 V | layout | 34.91 | 2.100 | 2.813 | 33.95 |
| ff, 125 C, 3.0 V | schematic | 32.64 | 2.075 | 3.010 | 40.68 |
| ff, -40 C, 3.6 V, res and cap wcs | layout | 21.61 | 2.550 | 2.034 | 35.65 |
| ff, -40 C, 3.6 V, res and cap wcs | schematic | 19.28 | 2.550 | 2.075 | 43.69 |
| ss, 125 C, 3.0 V, res and cap bcs | layout | 49.17 | 2.000 | 3.250 | 33.63 |
| ss, 125 C, 3.0 V, res and cap bcs | schematic | 46.89 | 1.975 | 3.485 | 40.11 |

Neither netlist holds a kit resistor or capacitor, and Magic's wiring resistance and capacitance are
fixed values, so the passive corners change nothing, and the last two rows equal ff and ss. ss at
125 C stays the worst case of the on-resistance.

# esd_pad

The ESD-protected RF pad sits between the bond pad and the balun. A positive event on PAD is
carried by four diodevdd_2kv units into VDD, where an RC-triggered rail clamp sinks it to VSS. A
negative event is carried by two diodevss_2kv units from VSS. In normal operation every diode is
reverse-biased, the clamp is off, and the pad adds only the diodes' junction capacitance to the
RF line.

The circuit uses kit devices only: the ESD diode units of the kit's ESD library, rppd, cap_cmim,
sg13_hv_nmos and sg13_hv_pmos. `designs/esd_pad.toml` holds every size, and
`cells/esd_pad_spice.py` writes the subcircuit `cells/esd_pad.spice` from it. Repeated devices
are repeated instances, never `m=`.

| port | role |
|---|---|
| PAD | RF signal, the bond pad |
| VDD | 3.3 V IO supply, the rail that the clamp holds |
| VSS | ground and substrate |

## Circuit

| part | devices | size |
|---|---|---|
| VDD diodes | 4 x diodevdd_2kv, PAD to VDD | 35 um2 each, about 8.3 ohm forward series resistance |
| VSS diodes | 2 x diodevss_2kv, VSS to PAD | 35 um2 each, about 5.7 ohm |
| timer resistor | 10 x rppd in series, VDD to the timer node | 0.5 x 192.3 um each, 0.99 Mohm in all |
| timer capacitor | cap_cmim, timer node to VSS | 30 x 30 um, 1.35 pF |
| inverter 1 | sg13_hv nmos / pmos | 60 / 10 um, L 0.6 / 0.5 um |
| inverter 2 | sg13_hv nmos / pmos | 40 / 80 um, L 0.6 / 0.5 um |
| inverter 3 | sg13_hv nmos / pmos, drives the clamp gate | 200 / 400 um, L 0.6 / 0.5 um |
| gate pull-down | rppd, clamp gate to VSS | 0.5 x 38.5 um, about 20 kohm |
| rail clamp | 12 x sg13_hv_nmos, VDD to VSS | 40 fingers of 10 um each, 4.8 mm, L 0.45 um |

During a fast event the timer node stays near VSS, so the three inverters drive the clamp gate to
the rail and the clamp conducts. On a normal power-up the timer node follows VDD with a lag of RC
dV/dt (about 0.25 V on a 20 us ramp), and the clamp must stay off. VDD must ramp from 0 V to its
supply in 20 us or longer; a faster ramp can turn the clamp on for the length of the ramp. The
first inverter is skewed to its nmos, so its threshold sits low and it keeps its output low while
the timer node lags. The pull-down holds the clamp gate at VSS while VDD is too low for the
inverters to drive it. The timer's RC is 1.33 us at nominal values, 1.07 us at ff, -40 C, bcs and
1.64 us at ss, 125 C, wcs (hand values from the kit's sheet resistance, its temperature coefficient
and the MIM area capacitance, in `studies/esd_pad_timer.txt`), so even at the low corner the timer
lasts ten times the 100 ns event.

The inverters hold VDD across their gates in operation, so they take the lengths at which the
SG13G2 Process Specification rates the gate for 3.3 V (0.6 um for the HV-NMOS in section 2.4,
0.5 um for the HV-PMOS in section 2.5). The clamp's gate sits at VSS except during an event, so
the clamp keeps the shortest length, 0.45 um, for its drive. Note that the ff corner's 3.6 V
supply lies over that rating at any length.

The clamp's gate is driven from the rail that it clamps, so Vgs = Vds and the clamp is sized from
its saturation current. The rail must stay under 5.3 V, the minimum drain breakdown of the
sg13_hv_nmos (SG13G2 Process Specification, section 2.4, row BVDSSNHV045), which the PSP model
does not contain.

## Layout

`make` draws the pad into `build/gds/esd_pad.gds` from `designs/esd_pad.toml` (`python3 -m
novwind.blocks.esd_pad designs/esd_pad.toml build/gds/esd_pad.gds`). Every device is a kit PCell of
the SG13_dev library, placed by a script that KLayout runs in batch mode and read back into gdstk.
The pad, the guard rings, the finger straps, the via stacks and the wiring are drawn by the library.
The drawing as committed is 341.38 x 191.39 um, 65,337 um2 (run of `studies/esd_pad_path.py`,
2026-12-25 12:25 UTC, which also wrote the plot below).

![the drawn esd_pad](esd_pad_layout.png)

| group | devices | placement | guard ring |
|---|---|---|---|
| pad | none | 80 x 80 um of TopMetal2, the opening 2.1 um inside it, at the west | none |
| VDD diodes | 4 x diodevdd_2kv | one row east of the pad, to the north | P+ to VSS |
| VSS diodes | 2 x diodevss_2kv | one row under the VDD units | P+ to VSS |
| clamp | 12 x sg13_hv_nmos, 40 fingers of 10 um | two columns of six, a substrate tie between them | P+ to VSS |
| chain nmos | the three stages' nmos | one row east of the clamp | P+ to VSS |
| chain pmos | the three stages' pmos, turned over | one row above the nmos, in one N-well | N+ to VDD |
| timer | 10 + 1 rppd segments, the cap_cmim | under the VSS bus, the capacitor at the east end | P+ to VSS |

Every Activ lies at least 11.2 um from the opening (the kit's recommended Pad.d1R), and no TopVia2
lies under it. The diode units come in pairs, one the mirror of the other, that share their rail
spine on Metal2. Neighbouring pairs stand apart by what puts their PAD spines exactly on each other
(0.64 um for diodevdd_2kv, 0.56 um for diodevss_2kv, where NWell fills the gap to keep NW.b).
Each MOS unit has its sources joined on a Metal1 and Metal2 bar under the fingers, its drains
through Via1 columns to a Metal2 bar above them, and its gates on a poly strap with a Metal1 strap
that reaches west to a Via1 landing. Each clamp column lies within 19.2 um of a substrate tie, the
ring on one side and the tie between the columns on the other, so LU.b holds without a ring per
unit.

The 1 A path runs on the upper metals. The pad's exit is TopMetal2 over TopMetal1, joined by
TopVia2 outside the opening, with a finger over each PAD spine, and each PAD comb is taken to
TopMetal1 by via stacks over its whole area. The VDD spines rise on Metal3 to TopMetal1 to a plate
per spine under the 20 um VDD bus along the top, and the clamp's drain bars reach the same bus
through a rail over the west half of each column. The source bars reach the VSS bus along the
bottom through rails over the east half. No bus, rail or plate is wider than 28 um, under the 30 um
at which the kit asks for slits (Slt.c). The VSS port is labelled at the middle of the VSS bus, and
VDD at the middle of the VDD bus.

The plan puts the VDD units in an N+ ring. The kit's KLayout LVS deck does not take a diodevdd unit
that lies inside a hole of NWell as a device, and the NWell of an N+ ring round the units is such a
hole: on a test structure of two diodevdd_2kv units inside one, the deck extracted no device at all,
and without the ring it extracted both. The VDD units therefore sit in a P+ ring like the VSS units.
Each unit keeps the kit's own N+ ring round its emitter and the P+ ring outside that.

### Resistance of the drawn 1 A path

`studies/esd_pad_path.py` sums the drawn wires of each segment of the budget, with every unit taking
an equal share of the 1 A and each figure the drop to the worst unit per ampere. A run of metal
counts as its sheet resistance times length over width, with stacked metals in parallel. A via
array counts as the kit's resistance per via over its count, from the arrays as drawn. A rail that
feeds several units is summed tap by tap. The sheet and via resistances are the process
specification's target (nominal) and maximum (wcs), sections 2.13 and 2.14, and at 125 C each metal
takes its temperature coefficient from section 2.13. The PCells' own metal lies outside the sum.
Run of 2026-12-25 12:25 UTC (`studies/esd_pad_path.txt`):

| segment of the 1 A path | drawn, nominal, 25 C (ohm) | drawn, wcs, 125 C (ohm) | budget (ohm) |
|---|---|---|---|
| pad metal and its exit to the VDD diode anodes | 0.0590 | 0.1155 | 0.15 |
| VDD diode cathodes to the clamp drains | 0.0911 | 0.1570 | 0.20 |
| clamp sources to the VSS pin | 0.0530 | 0.0910 | 0.15 |
| whole path | 0.2032 | 0.3635 | 0.50 |

Each segment of the hand sum lies inside its budget at wcs and 125 C. The first drawing of the exit
took each PAD spine to TopMetal2 through one column of TopVia2 and read 0.287 ohm for the pad
segment at wcs and 125 C, so the combs now stop at TopMetal1.

The extraction (below) holds what the hand sum leaves out: the PCells' own Metal1 and Metal2, the
contacts and the Via1 over the diffusion. `python3 studies/esd_pad_network.py` solves its network
with each segment's ends joined, and the whole path with the diodes and the clamp as resistors
(`studies/esd_pad_network.txt`, run of 2026-12-25 19:51 UTC, thin-corner sheets, vias and
contacts):

| segment of the 1 A path | network, 25 C (ohm) | network, 125 C (ohm) | hand sum, wcs, 125 C (ohm) | budget (ohm) |
|---|---|---|---|---|
| pad metal and its exit to the VDD diode anodes | 0.2193 | 0.2391 | 0.1155 | 0.15 |
| VDD diode cathodes to the clamp drains | 0.1901 | 0.2232 | 0.1570 | 0.20 |
| clamp sources to the VSS pin | 0.0778 | 0.0906 | 0.0910 | 0.15 |
| whole path, PAD to VSS | 0.5046 | 0.5733 | 0.3635 | 0.50 |
| -1 A: pad metal to the VSS diode cathodes | 0.3751 | 0.4091 | | |
| -1 A: VSS diode anodes to the VSS pin | 0.2807 | 0.3270 | | |

The pad and rail segments and the whole path are over their budgets at 125 C. In the pad segment
the 231 contacts and 72 Via1 over each of the four anodes take 0.024 and 0.07 ohm, and the VDD
diodes' N+ rings reach the rail spines through their own contacts and Metal1 in the same way. The
budget was written for the wires outside the PCells, and the pad's figures below are what the
whole path gives: v_pad_pos at ss reads 5.844 V, inside 6 V, with the rail at 3.344 V.

### Sign-off of the drawing

`signoff run signoff/esd_pad.toml` of 2026-12-25 19:06 UTC (run `1.6c-PASS-20261225T190605Z-0dc6dab6`)
ends SIGNOFF PASS:

| check | result |
|---|---|
| drc | no violation of the kit's KLayout deck (density and antenna rules are not run by signoff) |
| lvs | 36 devices and 3 ports match; signoff extracts the pad with the kit's KLayout deck, for its ESD units |
| pex | the project's own extraction (below) matches the schematic and holds 1,252 fF and 12,465 resistors of wiring, against Magic's 2,000 fF |
| spec | every row measured on the extraction at tt, ss and ff; every binding row met; c_pad, hbm_pad_pos_vss and hbm_pad_neg_vdd missed (stretch) |
| faults | clamp_narrow and clamp_ring_broken caught |

The kit's KLayout LVS deck in deep mode matches the drawing against `cells/esd_pad.cdl` as well
(`make lvs-kit`). The CDL is the same netlist as `cells/esd_pad.spice` with each device written by
its element letter, which is how that deck reads devices. The guard-ring check finds all six rings
closed, with contacts and Metal1 all the way round, and the rule script finds no wide-line space
and no N+ area further than 20 um from a substrate tie (`make checks`). The fault
clamp_ring_broken cuts a 2 um slot through the clamp's ring, and the guard-ring check fails it.

## Extraction

Magic has no ESD diode device, so signoff simulates the pad on the project's own extraction,
`build/extract/esd_pad.spice`, which `make` writes from the GDS alone with `python3 -m
novwind.extract.esd_pad build/gds/esd_pad.gds build/extract/esd_pad.spice`. Nothing in it comes from
the design file or the schematic. It holds three parts.

- The devices are those that the kit's KLayout LVS deck extracts from the GDS, run flat with
  `--no_simplify --no_series_res --no_parallel_res` so that every finger, diode unit and resistor
  segment stays a device of its own with its drawn sizes (W, L, AS, AD, PS and PD of each finger),
  read from the deck's database. The deck writes that database only after a comparison, so it is
  given `cells/esd_pad.cdl`. Its verdict is not read, because signoff's lvs judges the extraction
  against the schematic. The pad holds 510 sg13_hv_nmos and 49 sg13_hv_pmos fingers, 4
  diodevdd_2kv and 2 diodevss_2kv units, 11 rppd segments and the cap_cmim. Nets the drawing does
  not label keep the deck's numbers (net2 and so on).
- The wiring of PAD, VDD and VSS is a resistor network from KLayout's resistance extractor
  (`klayout.pex.RNetExtractor`, square counting) over the net's own shapes on Metal1 to TopMetal2,
  with every via layer at the kit's resistance per via and every contact at the kit's resistance to
  nSD or pSD diffusion. Each diffusion terminal of a finger or diode unit on those nets is a port of
  the network: the diffusion shape it stands on, reached through its own contacts, with the
  diffusion's sheet taken as 1 mohm/sq because the device model holds its resistance. At 1 uohm/sq a
  whole signoff run (2026-12-25, 18:36 to 18:51 UTC, report not kept) read the supply current at tt
  as -0.0008 uA and the leakage row as 1.545 nA, ngspice's rounding over conductances 18 decades
  apart; at 1 mohm/sq the dc bench at tt reads 0.00046 uA and 0.013 nA at 25 C, as the schematic
  does. The ports
  PAD, VDD and VSS are the pad opening and the points of the VDD and VSS labels on the buses (a
  line across the bus, as the extractor takes a point). Inner nodes of up to 16 neighbours are then
  removed by star-mesh transforms, which are exact at DC, and links above 1 Gohm are dropped. The
  sheets, vias and contacts are the process specification's maximum (the thin corner), sections
  2.13 and 2.14, at 27 C. Each net takes one temperature coefficient as `tc1`, set so that its
  resistance from the port to every terminal joined is exact at 27 and 127 C, because KLayout joins
  the raw elements in an order that changes from run to run and a coefficient per element cannot
  be matched between two extractions. Bulk, gate and resistor terminals on PAD, VDD and VSS sit on
  the port node.
- The wiring capacitance comes from `novwind.extract.capacitance`. Nets are found through Cont
  and the vias, and named by the labels of the top cell (PAD, VDD, VSS, gate, stage1, stage2 and
  timer). A wire couples to the substrate (VSS) or to the NWell (VDD) where nothing lies below it,
  by its plate and an edge term for a wire over a plane. It couples to another net's wire below with
  nothing between them by Palmer's plate pair. It also couples to the facing edges of other nets'
  wires on its own layer or the one below, by Sakurai and Tamaru's formula, out to 2 um. The
  dielectric heights are those of the thin corner. Diffusion counts only as a plate under wires,
  and the gate over its channel, the resistor bodies and the MIM's plates are left to the device
  models, which hold them. The capacitors sit on the port nodes of PAD, VDD and VSS.

The extraction refuses a missing or unreadable GDS, a GDS whose top cell is not esd_pad, a device
of a model it does not know, a terminal that stands on no diffusion shape or on several, and a
terminal node that no wire of its net reaches. The Makefile removes the old netlist before the
extraction runs, and the pad's drawing rule removes it too, so that a failed drawing or extraction
leaves no netlist for signoff to simulate (`tests/test_make.py`).

The own extraction reads 1,252 fF and Magic 2,000 fF. Most of the difference is on the clamp gate
(683 fF in Magic, 380 fF here) and on the timer's inner nodes (22.5 fF each in Magic, under 0.2 fF
here). Those are the nets of the gate fingers' edges over their diffusion and of the rppd bodies,
whose capacitance the PSP model's overlap terms and the rppd model's own area and edge terms hold.
This was read from which nets carry the difference, not traced shape by shape in Magic. PAD carries 175.2 fF of it, about 44 fF in the TopMetal2 of the pad and
its exit and about 75 fF in the Metal1 and Metal2 combs of the ESD PCells.

## Specification on the layout

`signoff run signoff/esd_pad.toml` on the extraction of 2026-12-25 19:06 UTC, beside the schematic's
run of 09:54 UTC and the previous extraction's run of 12:23 UTC, whose network came from the design
file and whose devices were the schematic's. The margin is the worst corner's.

| row | kind | limit | layout tt | layout ss | layout ff | layout margin | previous layout margin | schematic margin |
|---|---|---|---|---|---|---|---|---|
| v_pad_pos (V) | stretch | <= 6 | 5.520 | 5.844 | 5.287 | 0.156 at ss | 0.400 at ss | 0.684 at ss |
| v_pad_neg (V) | stretch | <= 6 | 4.625 | 4.657 | 4.601 | 1.343 at ss | 1.738 at ss | 2.003 at ff |
| leakage (nA, 85 C, 3.3 V) | stretch | <= 50 | 0.0133 | 0.0133 | 0.0133 | 49.99 | 49.98 | 49.99 |
| c_pad (fF) | stretch | <= 300 | 335.5 | 402.7 | 314.4 | missed by 102.7 at ss | missed by 102.7 at ss | 72.5 at ss |
| supply_current (uA) | binding | <= 10 | 0.00046 | 0.0562 | 0.00077 | 9.944 at ss | 9.944 at ss | 9.944 at ss |
| ramp_trigger (mA) | binding | <= 1 | 0.0036 | 0.0016 | 0.0062 | 0.994 at ff | 0.995 at ff | 0.995 at ff |

Both binding rows are met on the layout. The rows that moved by more than 1 % from the previous
extraction moved for these reasons:

- v_pad_pos rises 4.3 % at ss (5.600 to 5.844 V), because the network now holds the PCells' metal,
  contacts and Via1: the pad segment reads 0.239 ohm at 125 C where the previous network's was
  close to the hand sum's 0.116, and the rail segment 0.223 against 0.157.
- v_pad_neg rises 9 % (4.262 to 4.657 V at ss). Its path runs through the two VSS units alone, whose
  PCell metal and cuts read 0.409 ohm from the pad to their cathodes and 0.327 ohm from their anodes
  to the VSS pin at 125 C, each over only two units.
- leakage falls from 0.025 to 0.0133 nA, the schematic's figure. The previous extraction's excess
  was put down to gmin on its extra nodes, which this far larger network does not show, so that
  reading was wrong; its cause was not traced. Both figures lie on the simulator's gmin floor.
- ramp_trigger rises 15 to 20 % (0.0014 to 0.0016 mA at ss), from the devices as drawn: the clamp
  and chain as 559 separate fingers charge more junction on the ramp than 12 units of 40 fingers
  with the model's own junction areas. The esd bench on a copy of the previous extraction with each
  clamp unit split into its 40 fingers read 8.7 % more at ss, and on this extraction with the deck's
  AS, AD, PS and PD taken out 1.5 % less at tt (single runs of 2026-12-25 at about 17:45 and 19:10
  UTC, not kept).

c_pad is the stretch row that the drawing misses; its wiring capacitance comes from the same GDS
as before and did not change. The own esd check runs the esd bench on the extraction at ss in
`make test` and reads 5.844 V on the pad and 3.344 V on the rail.

### c_pad

The diodes alone give 227.5 fF at ss, so the pad's whole wiring would have to fit in 72.5 fF. The
80 um square of TopMetal2 takes 37.7 fF of that by hand, and the PCells' combs about 75 fF. Three
drawings were tried, each extracted with `novwind.extract.capacitance` and added to the schematic's
227.5 fF (the sum reproduces the run above within 0.1 fF):

| attempt | PAD wiring (fF) | c_pad at ss (fF) |
|---|---|---|
| as drawn (signoff runs of 12:23 and 19:06 UTC) | 175.2 | 402.7 |
| exit in TopMetal2 alone, without the TopMetal1 under it | 168.2 | about 395.7 |
| as the second, with a 60 um pad | 153.5 | about 380.7 |

None comes near 300 fF, and the second and third cost resistance or pad size for under 25 fF. The
row stays on `signoff/pending` with its best figure. The figures of the second and third attempts
come from copies of the generator changed for the trial, which are not kept. Meeting the row would
take fewer diode units, which the 1 A row cannot spare at ss.

### Corner crossings

`python3 studies/esd_pad_crossings.py` runs the esd and dc benches at the crossings that the locked
corners leave out, on the extraction and on the schematic (`studies/esd_pad_crossings.txt`, run of
2026-12-25 19:12 UTC on the extraction from the GDS). Every figure is met at every crossing.

| crossing | view | v_pad_pos (V) | rail (V) | v_pad_neg (V) | ramp (mA) | supply (uA) |
|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V | layout | 5.567 | 3.105 | 4.601 | 0.0061 | 0.00003 |
| ss, -40 C, 3.0 V | schematic | 5.143 | 3.127 | 3.997 | 0.0048 | 0.00003 |
| ff, 125 C, 3.0 V | layout | 5.565 | 2.860 | 4.657 | 0.0015 | 0.538 |
| ff, 125 C, 3.0 V | schematic | 5.039 | 2.791 | 3.921 | 0.0012 | 0.538 |
| ff, -40 C, 3.6 V, res and cap wcs | layout | 5.286 | 2.690 | 4.601 | 0.0054 | 0.0008 |
| ff, -40 C, 3.6 V, res and cap wcs | schematic | 4.863 | 2.669 | 3.997 | 0.0048 | 0.0008 |
| ss, 125 C, 3.0 V, res and cap bcs | layout | 5.845 | 3.345 | 4.657 | 0.0016 | 0.0562 |
| ss, 125 C, 3.0 V, res and cap bcs | schematic | 5.317 | 3.371 | 3.921 | 0.0012 | 0.0562 |

The extraction's resistors take the thin corner's sheets at every corner, so the passive crossings
move only the devices' resistors and capacitors on the layout.

### HBM

`benches/esd_pad/hbm.sp` discharges the human-body network of the ANSI/ESDA/JEDEC joint standard for
HBM testing into PAD: a 100 pF capacitor at 2 kV through 1.5 kohm and 7.5 uH. The standard's text was
not at hand here. The current window into a short at 2 kV (1.20 to 1.48 A peak, 2 to 10 ns rise,
130 to 170 ns decay) was taken from a secondary source, and the inductance was chosen to fall inside
it. With 7.5 uH the pulse into a short peaks at 1.22 A, rises in 8.6 ns and decays in 150 ns, which
also reproduces the 1.22 A of the review's run. The source is a 2 kV step, 0.1 ns
long, into the uncharged capacitor, which is the same discharge as the charged capacitor switched
onto PAD. The tester's stray capacitances are left out. The rail rows hold for this network. With the
fastest rise that the window allows (2 ns into a short), the rail passes 5.3 V at ss and at tt at
125 C, so that case is failing.

The deck runs four stress modes in turn with `alterparam`. The grounded supply is tied to ground
through 1 milliohm and the other is left open through 1 Gohm.

| mode | event | grounded | open |
|---|---|---|---|
| pos_vss | +2 kV into PAD | VSS | VDD |
| neg_vss | -2 kV into PAD | VSS | VDD |
| pos_vdd | +2 kV into PAD | VDD | VSS |
| neg_vdd | -2 kV into PAD | VDD | VSS |

Each mode is a 3 us transient with a 0.5 ns step, and the four take about 4 s a corner on one
thread. A 0.1 ns step moves the peaks by under 1 mV and the late rail at ss by 15 mV. The figures
of each mode are:

| figure | meaning |
|---|---|
| hbm_pad_MODE_v | peak PAD voltage against the grounded supply, in the sense of the event |
| hbm_rail_MODE_v | peak magnitude of VDD less VSS, the clamp's drain-source voltage |
| hbm_gate_fall_MODE_us | last time point with the clamp gate (v(xdut.gate), a label of the drawn pad) 1 V or more above VSS, 0 where it never got there |
| hbm_rail_late_MODE_v | peak magnitude of the rail from that time on |
| hbm_current_MODE_a | peak source current, in the sense of the event |

The rail is read as a magnitude because in neg_vss and pos_vdd the diodes carry the event straight
to the grounded supply, VDD dips only 0.06 to 0.22 V under VSS, and the signed peak would be the
0 V of the start. A mode whose clamp gate is still at 1 V or more at the end of the run prints
`clamp-still-on` in place of its figures, so its rows go unmeasured and fail rather than pass.

The rail rows are binding at 5.3 V, the minimum drain breakdown of the sg13_hv_nmos (row
BVDSSNHV045, SG13G2 Process Specification, section 2.4). The pad rows are stretch rows at 6 V, the
specification's pad bound for the 1 A event. The layout's figures are those of `signoff run
signoff/esd_pad.toml` on the extraction of 2026-12-25 19:06 UTC (SIGNOFF PASS), and the schematic's
are from `signoff sim signoff/esd_pad.toml hbm --corner C --schematic` of 13:27 UTC. The previous
extraction's run of 13:33 UTC is beside them:

| row | kind | limit | layout tt | layout ss | layout ff | layout margin | previous layout margin | schematic margin |
|---|---|---|---|---|---|---|---|---|
| hbm_rail_pos_vss (V) | binding | <= 5.3 | 3.547 | 3.993 | 3.100 | 1.307 at ss | 1.461 at ss | 1.396 at ss |
| hbm_rail_neg_vss (V) | binding | <= 5.3 | 0.215 | 0.206 | 0.214 | 5.085 at tt | 5.084 at ff | 5.148 at ff |
| hbm_rail_pos_vdd (V) | binding | <= 5.3 | 0.199 | 0.193 | 0.200 | 5.100 at ff | 5.096 at ff | 5.229 at ff |
| hbm_rail_neg_vdd (V) | binding | <= 5.3 | 3.534 | 4.006 | 3.111 | 1.294 at ss | 1.387 at ss | 1.401 at ss |
| hbm_pad_pos_vss (V) | stretch | <= 6 | 6.237 | 6.606 | 5.973 | missed by 0.606 at ss | missed by 0.319 at ss | 0.025 at ss |
| hbm_pad_neg_vss (V) | stretch | <= 6 | 5.401 | 5.453 | 5.363 | 0.547 at ss | 1.026 at ss | 1.371 at ff |
| hbm_pad_pos_vdd (V) | stretch | <= 6 | 4.008 | 3.998 | 4.008 | 1.992 at ff | 2.223 at ff | 2.410 at ff |
| hbm_pad_neg_vdd (V) | stretch | <= 6 | 7.598 | 8.024 | 7.299 | missed by 2.024 at ss | missed by 1.505 at ss | missed by 1.043 at ss |

Every rail row is met with at least 1.29 V to spare. The pad rows rise by 0.24 to 0.52 V and the
rails by up to 0.15 V against the previous extraction, for the reasons given for v_pad_pos and
v_pad_neg above: the PCells' metal and cuts in the network, at 1.22 A here. hbm_pad_pos_vss now
misses at tt too (6.237 V). The rail's peak comes about 0.4 ns into the
event, before the inverters have lifted the clamp gate, and by the current's peak at 18 ns the rail
has fallen to 2.5 V (schematic, ss). Two pad rows miss. In neg_vdd the event passes through the
clamp and then the two VSS units, which share 1.22 A, so the pad carries the rail and a diode drop
in series at every corner. In pos_vss the extraction at ss adds its wiring to a schematic figure
that meets 6 V by only 25 mV. The 6 V bound was set for 1 A, and the HBM peak is 1.22 A.

The clamp releases in pos_vss and neg_vdd only, where it carries the event (run of 19:06 UTC):

| mode | gate falls, layout tt / ss / ff (us) | rail after it, layout tt / ss / ff (V) |
|---|---|---|
| pos_vss | 0.392 / 0.451 / 0.326 | 1.004 / 1.584 / 1.004 |
| neg_vdd | 0.390 / 0.449 / 0.324 | 1.004 / 1.570 / 1.004 |

In both modes the gate follows the rail down through 1 V. At tt and ff the rail never rises past
that 1 V again. At ss the clamp stays off while the tail of the source charges the open rail back
up, to its late peak at about 1 us (1.73 V on the schematic).

The review of the pad's circuit ran the same network into PAD on the schematic in pos_vss. Its
figures beside this bench's:

| figure | review tt / ss / ff | hbm.sp, schematic tt / ss / ff |
|---|---|---|
| peak current (A) | 1.22 | 1.217 / 1.217 / 1.217 |
| pad (V) | 5.68 / 5.97 / 5.46 | 5.680 / 5.975 / 5.463 |
| rail (V) | 3.39 / 3.86 / 3.07 | 3.380 / 3.904 / 3.036 |
| gate falls (us) | 0.38 / 0.44 / 0.32 | 0.384 / 0.444 / 0.316 |

The pad, the current and the gate agree to the review's rounding. The rail differs by up to 44 mV
because its peak is set in the first nanosecond, by how fast the source current starts. The same
network with the capacitor charged and switched in at once reads 3.428 and 3.872 V at tt and ss,
and with a 1 ns step 2.99 and 3.38 V, while the pad and the gate move by under 1 mV and 1 ns.
The review's run does not record the front of its source.

A copy of the schematic with XRT1 to XRT7 bridged by a 1 milliohm resistor from VDD to timer_r7,
7 of the 10 timer segments, reads the rail at 9.372 V (pos_vss) and 9.434 V (neg_vdd) at ss, against
the review's 9.43 V, and 6.903 / 7.032 V at tt and 7.003 / 6.776 V at ff. The same bridge in a
copy of the extraction reads 9.299 / 8.999 V at ss, and its tt and ff runs stop with ngspice's
"timestep too small". On the schematic at ss the short timer first lets the gate fall at 0.26 us,
while the source still drives about 0.23 A into the open rail, so the pos_vss and neg_vdd rail rows
fail on the copy. It is a study of this bench, not a fault of CI.

## Benches

The benches are plain ngspice decks in `benches/esd_pad/`. Each instantiates `esd_pad` and prints
`name = number` lines. signoff supplies the models, temperature and `vdd` of each corner, and
`novwind.sim` does the same for the studies and the own checks.

| bench | figure | how it is measured |
|---|---|---|
| esd.sp | v_pad_pos_v | peak V(PAD) while +1 A is forced into PAD for 100 ns with 10 ns edges, VSS grounded, VDD open |
| esd.sp | v_rail_peak_v | peak V(VDD) during the same event |
| esd.sp | v_pad_neg_v | peak magnitude of V(PAD) while -1 A is drawn out of PAD |
| esd.sp | i_ramp_peak_ma | peak current drawn from VDD while it ramps from 0 V to the corner's supply in 20 us, PAD open |
| dc.sp | i_vdd_ua | VDD current with PAD at 0 V, at the corner's supply |
| dc.sp | i_leak_na | the larger pad current magnitude of PAD at 0 V and at the supply, VDD at the supply |
| ac.sp | c_pad_ff | Im(Y)/(2 pi f) at 1 GHz, the largest over PAD 0 to 3.3 V in 0.1 V steps, rails powered |
| charge.sp | c_ramp_*_ff | pad current over dV/dt on a 1 V/us ramp of PAD, a second opinion on ac.sp |

The ramp figure is the whole current drawn from the supply, so it bounds the clamp's drain
current from above. It also holds the current that charges the rail's own capacitance, so it
overstates the clamp's drain current by that much. The leakage row runs the dc bench at its own
85 C and 3.3 V, where the supply and the high pad level are both 3.3 V. The ac bench keeps its
pad sweep at 3.3 V at every corner, so at ss (3.0 V supply) the VDD diodes are 0.3 V forward at
the top of the sweep.

## Specification on the schematic

`signoff run signoff/esd_pad.toml` on `cells/esd_pad.spice` (2026-12-25, 09:54 UTC, verdict
SIGNOFF OPEN), a run from before the pad was drawn, with every row measured on the schematic:

| row | kind | limit | tt | ss | ff | worst margin |
|---|---|---|---|---|---|---|
| v_pad_pos (V) | stretch | <= 6 | 5.056 | 5.316 | 4.864 | 0.684 at ss |
| v_pad_neg (V) | stretch | <= 6 | 3.970 | 3.921 | 3.997 | 2.003 at ff |
| leakage (nA, 85 C, 3.3 V) | stretch | <= 50 | 0.0133 | 0.0133 | 0.0133 | 49.99 |
| c_pad (fF) | stretch | <= 300 | 160.3 | 227.5 | 139.2 | 72.5 at ss |
| supply_current (uA) | binding | <= 10 | 0.00045 | 0.0562 | 0.00077 | 9.944 at ss |
| ramp_trigger (mA) | binding | <= 1 | 0.0028 | 0.0012 | 0.0047 | 0.995 at ff |
| rail during +1 A (V) | own check | <= 5.3 | 2.918 | 3.370 | 2.671 | 1.930 at ss |

The rail figure is v_rail_peak_v, which the own esd check judges at ss. Its peak comes 0.4 to
0.5 ns into the event, before the clamp gate has risen. At the ff, 125 C, 3.0 V crossing with wcs
passives, which no locked corner covers, the ramp reads 0.0034 mA, of which 0.0010 mA flows in the
clamp (`studies/esd_pad_timer.txt`).

The leakage figure sits on the simulator's floor. ngspice puts its gmin of 1e-12 S across every
junction, and the four reverse-biased VDD diodes at 3.3 V give the 13 pA seen at every corner. With
gmin at 1e-15 S the same bench reads 0.14 pA at every corner (`studies/esd_pad_leakage.txt`, run of
09:56 UTC), so the kit's diode model puts the true leakage far below the row, and the figure is an
upper bound. The kit's ESD diode models are the same at every process corner, so the diode figures
move with temperature only.

Every figure is on the schematic with ideal wiring. The layout's figures are above.

## Studies

Each study is a script in `studies/` that writes its table beside itself (`make esd-studies`,
outside `make test`). The tables below are copied from the runs of 2026-12-25 named in each.

### Diode family

The kit has two diode families for a pad. The antenna diodes (dantenna, dpantenna) carry a model
whose own remark says it is made for the reverse direction, fitted from -15 V to 1 V, with an
area series resistance of about 2e5 ohm um2. The ESD diodes (diodevdd_2kv, diodevss_2kv) carry a
forward model with 289.6 and 200 ohm um2. One unit of each at 35 um2, the kit analog pad's finger
size for the antenna diodes (`studies/esd_pad_diodes.txt`, run of 09:30 UTC, tt):

| unit | 1 mA | 10 mA | 100 mA | 250 mA | 1 A |
|---|---|---|---|---|---|
| diodevdd_2kv | 0.865 V | 1.004 V | 1.82 V | 3.09 V | 9.36 V |
| dpantenna | 5.02 V | 41.5 V | 405 V | 1010 V | 4036 V |
| diodevss_2kv | 0.847 V | 0.981 V | 1.60 V | 2.51 V | 6.86 V |
| dantenna | 5.92 V | 50.5 V | 496 V | 1237 V | 4946 V |

The antenna diodes read 5 V at 1 mA and kilovolts at the quarter ampere that each of four units
carries, far outside the range that their model was fitted on. Their v_pad figure is the model's
series resistance and nothing of the junction, so it cannot be judged, and the pad uses the ESD
units.

### Diode units a side

The VDD units set v_pad_pos and the VSS units set v_pad_neg. At ss with PAD at 3.3 V, where the
VDD diodes are forward-biased, each VDD unit adds about 47 fF and each VSS unit about 19 fF
(`studies/esd_pad_units.txt`, run of 09:54 UTC):

| VDD units | VSS units | c_pad at ss (fF) | v_pad_pos at ss (V) | v_pad_neg at ss (V) | v_pad_neg at ff (V) |
|---|---|---|---|---|---|
| 2 | 2 | 133.1 | 7.420 | 3.921 | 3.997 |
| 3 | 2 | 180.3 | 6.020 | 3.921 | 3.997 |
| 4 | 2 | 227.5 | 5.316 | 3.921 | 3.997 |
| 5 | 2 | 274.7 | 4.891 | 3.921 | 3.998 |
| 6 | 2 | 321.9 | 4.607 | 3.921 | 3.998 |
| 4 | 1 | 208.2 | 5.316 | 6.826 | 6.883 |
| 4 | 3 | 246.9 | 5.316 | 2.940 | 3.029 |
| 4 | 4 | 266.3 | 5.316 | 2.444 | 2.541 |

Four units a side read 266.3 fF at ss, as the fourth design review found (266 fF). Three VDD
units miss 6 V, and one VSS unit misses it on the negative side, so the pad takes four and two,
which leaves 72.5 fF of the 300 fF row for the pad metal and the routing.

### Clamp width

The rail, and with it the pad, falls with clamp width, which costs no pad capacitance
(`studies/esd_pad_clamp.txt`, run of 09:54 UTC, +1 A at ss, 125 C, wcs):

| width (mm) | units x fingers | v_pad_pos (V) | rail peak (V) | rail 20 to 100 ns (V) | i_vdd at ss (uA) |
|---|---|---|---|---|---|
| 1.45 | 5 x 29 | 7.494 | 4.470 | 4.453 | 0.0359 |
| 2.90 | 10 x 29 | 5.973 | 3.509 | 2.927 | 0.0447 |
| 4.30 | 10 x 43 | 5.435 | 3.372 | 2.387 | 0.0532 |
| 4.80 | 12 x 40 | 5.316 | 3.370 | 2.266 | 0.0562 |
| 5.00 | 10 x 50 | 5.275 | 3.299 | 2.224 | 0.0574 |

2.9 mm meets 6 V by 27 mV, which leaves nothing for wiring. The pad takes 4.8 mm, twelve
units of 40 fingers that the layout can place as equal blocks, for 0.684 V of margin at ss. The
early rail peak depends on how the width is split into devices (3.37 V as 12 x 40 fingers,
2.59 V as one device of 480 fingers in a run outside the table), because the split changes the
drain junction capacitance that the event charges before the gate rises, so the drawn clamp's
figure will come from its extraction.

### Timer and chain

The current on the 20 us ramp at the two hot corners with wcs passives, and the clamp gate during
the +1 A event at ff, -40 C, bcs (`studies/esd_pad_timer.txt`, run of 09:54 UTC). A plain chain
has a 10/20 um first inverter, a skewed one 60/10 um, both at the chain's lengths, and no
pull-down is a 20 Mohm one. The supply current is what the esd bench reads, and the clamp's own
drain current, read through a 0 V source in series with the drains, stands beside it:

| rppd segments | RC at the low..high corner (us) | chain | ramp at ss, supply / clamp (mA) | ramp at ff, 125 C, 3.0 V, supply / clamp (mA) | least gate/rail |
|---|---|---|---|---|---|
| 8 | 0.85..1.31 | plain, no pull-down | 0.0058 / 0.0041 | 6.844 / 6.842 | 0.943 |
| 8 | 0.85..1.31 | skewed, pull-down | 0.0012 / 0.0004 | 0.0013 / 0.0007 | 0.950 |
| 10 | 1.07..1.64 | plain, no pull-down | 5.418 / 5.416 | 14.26 / 14.26 | 0.943 |
| 10 | 1.07..1.64 | skewed, no pull-down | 0.0028 / 0.0017 | 0.0128 / 0.0115 | 0.944 |
| 10 | 1.07..1.64 | plain, pull-down | 0.0224 / 0.0069 | 12.02 / 11.99 | 0.950 |
| 10 | 1.07..1.64 | skewed, pull-down | 0.0012 / 0.0004 | 0.0034 / 0.0010 | 0.950 |
| 12 | 1.28..1.97 | skewed, pull-down | 0.0014 / 0.0004 | 4.806 / 4.780 | 0.950 |

The plain chain at 10 segments reproduces the fourth design review's finding F1 (5.42 mA here,
4.3 mA there). The skew does most of the work and the pull-down the rest. Eight segments would
hold the ramp further, but their RC falls to 0.85 us at the low corner, under ten times the
event, and twelve segments fire at the ff, 125 C, 3.0 V crossing. The pad takes ten. Where the
clamp conducts milliamperes the supply current lies within 1 % of its drain current, and where it
is off the supply figure is mostly the rail's charging current. The first inverter was 40/10 um
at 0.45 um before the chain took its rated lengths; at 0.6 / 0.5 um that skew let 0.058 mA through
at the crossing, so its nmos grew to 60 um. The gate stays within 55 mV of the rail from 2 to
100 ns of the event at ff, -40 C, bcs (gate/rail at least 0.950), because the last inverter alone
drives it, and it passes 1 V 1.6 ns into the event, when the rail, past its first spike, is
itself only about 1.05 V.

### Resistance budget of the 1 A path

Wiring resistance was added in one place at a time at ss, 125 C, wcs (`studies/esd_pad_budget.txt`,
run of 09:54 UTC). Resistance between the pad and the diodes, or between the diodes and the
clamp, adds 1.0 V per ohm to the pad. Resistance in the clamp's source adds 1.17 V per ohm,
because it also takes gate drive from the clamp, whose gate is driven against VSS.

| place | 0 ohm | 0.25 ohm | 0.5 ohm | 1 ohm | ohm to reach 6 V |
|---|---|---|---|---|---|
| pad metal to the diodes | 5.316 | 5.566 | 5.816 | 6.316 | 0.684 |
| VDD rail, diodes to clamp | 5.316 | 5.566 | 5.816 | 6.316 | 0.684 |
| clamp source to VSS | 5.316 | 5.612 | 5.905 | 6.484 | 0.584 |

The layout draws to this budget, which reads 5.844 V at ss with all three in place and keeps
0.156 V for what the extraction adds beyond the drawn wires:

| segment of the 1 A path | budget (ohm) |
|---|---|
| pad metal and its exit to the VDD diode anodes | 0.15 |
| VDD diode cathodes to the clamp drains | 0.20 |
| clamp sources to the VSS pin | 0.15 |

A square of Metal1 is about 0.11 ohm, so each segment needs wide upper metal or several metals in
parallel.

### Changes that no row sees

The review's random draw changed the schematic sixteen times and judged each copy by every esd_pad
row at tt, ss and ff and by the own esd check. Nine changes were caught. Of the other seven, the HBM
bench catches the timer with 7 of its 10 segments bridged. `python3 studies/esd_pad_draw.py` runs
four more, each a patch in `tests/cases/draw/`, beside the clean pad with every bench of
`signoff/esd_pad.toml` (`studies/esd_pad_draw.txt`, run of 2026-12-25 13:41 UTC). None of the four
fails a row or the check, so each stands on `signoff/pending` as `missing:esd_pad:draw/NAME`, a
row that the specification lacks (the locked pending list takes project rows only under its
`missing:` and `stretch:` keys).

| change | figure | clean | changed | corner |
|---|---|---|---|---|
| 3 of the 10 timer segments bridged | HBM rail after the gate falls, PAD positive, VSS grounded (V) | 1.728 | 2.782 | ss |
| timer capacitor at half its width | the same (V) | 1.728 | 3.676 | ss |
| clamp-gate pull-down removed | ramp current (mA) | 0.0028 | 0.0136 | tt |
| first inverter's nmos at half its width | ramp current (mA) | 0.0034 | 2.26 | ff, 125 C, 3.0 V, wcs |
| 7 of the 10 segments bridged (control) | HBM rail, PAD positive, VSS grounded (V) | 3.904 | 7.160 | ss |

Both timer changes leave the HBM rail's peak where it was, because the peak falls in the first
nanoseconds while the clamp is fully on. The rail rises again once the clamp gate falls below 1 V,
and the rows bound only the peak, so no row holds the timer's margin over the discharge. Without the
pull-down the skewed first inverter still holds the clamp off on the ramp, and the ramp current
stays at least 29 times under the 1 mA of ramp_trigger. Halving the first inverter's nmos moves the
ramp current by 12 % at the locked corners, but at ff, 125 C, 3.0 V with wcs passives, a crossing
that the locked corners leave out, it reads 2.26 mA against 0.00137 mA with bcs passives. The
control with 7 of 10 segments bridged reads 7.16 V here against the review's 9.43 V; the bridging
of the two runs was not compared.

### Layout changes and what each check sees

A seeded random draw of sixteen changes to the built GDS (outside CI) found two that the checks did
not all see. Each is now a case in `tests/cases/draw/layout_cases.toml`, applied to a fresh drawing
by `tests/draw_edits.py` and judged in `tests/test_draw_cases.py`, `tests/test_esd_extract.py` and
`studies/esd_pad_network.py`.

| change | kit DRC | kit LVS | signoff drc | signoff lvs | own checks | extraction and rows |
|---|---|---|---|---|---|---|
| contact_drop: 21 contacts and 7 Via1 taken from the three easternmost strips of the east column's lowest clamp unit, 7 of the 29 contacts of each strip | clean | match | not run | not run | guard ring and rule script pass | the strip's resistance from VDD rises 26.4 %, the unit's 0.029 %; v_pad_pos at ss moves by 0.01 mV |
| gate_via_cut: the Metal3 landing of the via stack from cal_mux's gate A nmos gate to the SELB line deleted | M3.c1 and V3.c1 | no match | fails (M3.c1, V3.c1) | passes ("6 devices and 6 ports match") | not run | not extracted by the project |

For contact_drop the extraction now follows the drawing: the drain strip at x = 214.58 um reads
6.088 ohm from the VDD port as drawn and 7.695 ohm with 22 of its contacts left and its Via1 column
cut, at wcs and 125 C (`studies/esd_pad_network.txt`, run of 2026-12-25 19:51 UTC). The hand figure of the contacts alone is
22 / 22 - 22 / 29 = 0.241 ohm, and the test holds the rise above 0.9 of that. The clamp unit as a
whole, from VDD to its 20 drain strips and from its 21 source strips to VSS, rises from 1.50553 to
1.50597 ohm, because the current of three fingers out of 480 finds its way round. The esd bench at
ss reads v_pad_pos 5.84437 V against 5.84436 V as drawn, and its other figures do not move in the
sixth digit. No row of the specification bounds a finger's contacts, so the case stands on
`signoff/pending` as
`missing:esd_pad:draw/contact_drop` with these figures. For gate_via_cut, the kit's DRC and LVS
fail the copy and signoff's drc fails it, while signoff's lvs on Magic's extraction still finds
every device and port matched (runs of 2026-12-25 on a scratch copy, outside CI).

## The kit's analog pad

The kit's sg13g2_IOPadAnalog, included from the kit's IO library at run time, was run on the same
benches at tt and ss (`studies/esd_pad_kit.txt`). It uses antenna diodes, gate-off nmos and pmos
clamps to the rails and a secondary rppd and diode stage, and it has no rail clamp of its own,
which the kit places in its IO supply pad. Each 1 A event was therefore also run with the kit's
sg13g2_IOPadIOVdd on the same rails.

Every transient of the kit pad's runs stops after 10000 time points, five times the 2019 points
that a 200 ns event takes when it finishes. A transient that stops short of its end time, on the
count or because ngspice gives up on its time step, is listed with its count and the time it
reached, and its figures are dropped. The table is therefore the same on any machine with the same
ngspice and kit. The kit pad's runs are of 2026-12-25, 14:30 to 14:51 UTC, and esd_pad's figures
are those of the schematic's signoff run above.

| figure | esd_pad, tt | kit pad, tt | esd_pad, ss | kit pad, ss |
|---|---|---|---|---|
| v_pad_pos_v (V) | 5.056 | 79.1 alone, unfinished with the supply pad | 5.316 | unfinished in both forms |
| v_rail_peak_v (V) | 2.918 | 78.9 alone, unfinished with the supply pad | 3.370 | unfinished in both forms |
| v_pad_neg_v (V) | 3.970 | 20.5 alone, unfinished with the supply pad | 3.921 | 20.4 alone, unfinished with the supply pad |
| i_ramp_peak_ma (mA) | 0.0028 | unfinished | 0.0012 | unfinished |
| i_leak_na at 85 C, 3.3 V (nA) | 0.0133 | 4.40 | 0.0133 | 4.35 |
| i_vdd_ua (uA) | 0.00045 | 0.00008 | 0.0562 | 0.0037 |
| c_pad_ff (fF) | 160.3 | 243.2 | 227.5 | 373.9 |

| unfinished event | corner | form | points | reached | reason |
|---|---|---|---|---|---|
| +1 A | tt | with the supply pad | 1265 | 123.9 ns | time step too small at the supply pad's clamp |
| -1 A | tt | with the supply pad | 10000 | 118.3 ns | count |
| ramp | tt | both | 10000 | 0.778 us | count |
| +1 A | ss | alone | 12 | 0.229 ns | time step too small at a kit pad diode |
| +1 A | ss | with the supply pad | 10000 | 0.085 ns | count |
| -1 A | ss | with the supply pad | 10000 | 119.6 ns | count |
| ramp | ss | both | 10000 | 1.097 us | count |

The transients that stop on the count have stalled. The ramps reach the same time after 300 and
after 20000 points, and the -1 A event with the supply pad at tt reaches 118.3 ns after 20000
points and 118.4 ns after 60000. The earlier table of this study, limited to 900 s of wall clock,
showed 9.63 V at ss and 17.8 V with the supply pad at tt, which were values of transients that
ngspice had given up on, not peaks. Alone, the kit pad lets the open rail charge with the pad,
because nothing clamps it, so its +1 A figures at tt are the rail's. With the supply pad no event
finishes at either corner, so the supply pad's clamp stands unmeasured. The kit pad leaks at the
nanoampere level, and it loads the RF line with 1.5 to 1.6 times the capacitance of esd_pad. The
kit pad was not run under HBM.

## Second opinions

`python3 -m novwind.esd_hand designs/esd_pad.toml cells/esd_pad.spice` sets three figures beside
the benches at tt and fails when one differs by more than 3 %. A factor of 2 fails it, and so do
VSS units in place of the VDD units (32 % on c_pad and 61 % on the pad voltage in
`test_swapped_diodes_disagree`). Run of 2026-12-25 (`make esd-checks`):

| figure | second opinion | bench | difference |
|---|---|---|---|
| c_pad at PAD 3.3 V | 160.6 fF, the junction sum 4 x 35 um2 x 0.8716 fF/um2 at zero bias plus 2 x 35 um2 x 0.942 fF/um2 at 3.3 V reverse | 160.3 fF | 0.19 % |
| c_pad at PAD 3.28 V | 159.1 fF, charge.sp | 160.3 fF | 0.76 % |
| v_pad_pos | 5.028 V, the clamp alone at 1 A with gate at drain (1.943 V) plus one diodevdd unit's drop at 0.25 A by hand from its model card with its knee current (3.085 V) | 5.056 V | 0.57 % |

The extraction has second opinions of its own in `tests/test_esd_extract.py`:

| figure | second opinion | extraction | agreement |
|---|---|---|---|
| wiring of the 1 A path at 125 C | 0.3635 ohm, the hand sum of the drawn wires at wcs, worst unit with equal shares, without the PCells' metal, contacts and Via1 (`studies/esd_pad_path.txt`) | 0.573 ohm, a nodal solve of the extracted resistors with 8.3 ohm per VDD diode and 12 ohm per clamp unit | 1.58, inside the test's 1.0 to 2.0 |
| contacts and Via1 under the four VDD diode anodes at 125 C | 0.0238 and 0.0694 ohm by hand, 231 contacts at 22 ohm and 72 Via1 at 20 ohm over each anode, shared equally | the drop in the PAD segment when the extractor's contacts or Via1 are made a ten-thousandth | within the test's 20 % |
| the VSS bus as a strap | its sheets (Metal3, Metal4, Metal5 and TopMetal1 in parallel) times length over width | KLayout's extractor on the bus's own shapes between two points 20 um from its ends | within the test's 10 % |
| one drain strip with 7 of 29 contacts gone | 22 / 22 - 22 / 29 = 0.241 ohm more, from the contacts alone | 1.606 ohm more, the contacts and the Via1 cut over them | above the test's 0.9 of the hand figure |
| c_pad at ss | the schematic's c_pad plus the extracted capacitors on PAD | ac.sp on the extraction | within 5 % |
| PAD's TopMetal2 to everything | 45.7 fF by hand, the 80 um square and the exit's two strips over the substrate at the thin corner | 50.7 fF, the rest in the spine fingers | inside the test's 1.0 to 1.25 |

The single-structure cases of `tests/test_capacitance.py` hold the capacitance extractor against
hand figures: a lone square over the substrate, two plates, the Sakurai and Tamaru figure for two
lines and Hammerstad's for a strip over a plane.


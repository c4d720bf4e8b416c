# novwind

novwind draws RF blocks for the IHP SG13G2 open PDK from parameters: a fully symmetrical 1:1
transformer (fst), an ESD-protected RF pad (esd_pad) and a 2:1 calibration mux (cal_mux). The
blocks are built from a small set of layout primitives (via stacks, octagonal spiral segments,
guard rings, diode and MOS finger arrays), so a coil or a pad is regenerated rather than redrawn.

fst is drawn and signed off. esd_pad is drawn and signed off on the project's own extraction of the
drawing, and cal_mux is drawn and signed off on Magic's. Every cell ships a LEF, an xschem symbol,
a SPICE view and a datasheet. The high-turn-ratio transformer (htr) and the pad-plus-balun tile of
the next release are not built yet. Every part of the specification that is not built or not met
yet is a row of `signoff/pending`.

## Set-up

    make         # installs the Python packages, builds every layout and the pad's extraction into build/
    make test    # pytest, the own checks, the kit LVS runs on every block, and signoff run on every block

Both need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, and the `klayout` binary on
the path. `make` installs the packages listed in `pyproject.toml` into the Python that runs it
(`PYTHON`, default `python3`). The stack model reads the metal and dielectric extremes, the via
resistances and the substrate resistivity from the kit's process specification with the `pypdf`
package, which `make` installs with the rest. `make test` runs its parts side by side on every core
(`JOBS`, default the machine's count), each one's output kept together, and one `signoff run` per
configuration. On the project's 8-core machine, `.ci/run` on a clean clone of commit 0b90261 took
11 min 16 s, of which pytest took 10 min 15 s beside the signoff runs.

### Sign-off

The project's sign-off is `signoff`, a tool that must be installed on the machine. It runs the
kit's DRC, LVS, extraction and the specification benches on each block. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, which `make test` accepts while blocks are being built.

## fst

The transformer has N turns per coil on N concentric octagonal tracks. Both coils share every
track: wherever coil 1 runs on TopMetal2, coil 2 runs directly below it on the lower turn metal,
and the two exchange layers at the east and west crossings of every track. Coil 2 is coil 1
turned 180 degrees about the centre, so the two coils have the same length, the same via count
on each via layer and the same surroundings.

| port | coil | place | layer |
|---|---|---|---|
| P1 | primary, outer end | north-west corner of the box | TopMetal2 |
| P3 | primary, inner end (through the underpass) | north-west corner, west of P1 | TopMetal2 |
| P2 | secondary, outer end | south-east corner | TopMetal2 |
| P4 | secondary, inner end (through the underpass) | south-east corner, east of P2 | TopMetal2 |

Both coils run inward in the same rotational sense from P1 and from P2. Coil 1 is on TopMetal2
in the north half and steps inward there, one pitch apart along the north side, with the last
step at the east end of the innermost track. Its P1 lead leaves the outermost track's
north-west diagonal straight up into the corner that the octagon leaves free in its square. Its
inner end drops to TopMetal1 there, runs north under the turns and then west under the outermost
track, with the turns and never against them, and rises to P3 in the same corner. The ports
therefore add nothing to the box, which is the octagon's (the crossing lanes stand 0.5 um out of
the east and west sides).

The steps are fanned along the north side rather than spread over the whole north half. A step
leaves its track empty between the step and the turn's start, and there coil 1's TopMetal2 no
longer covers coil 2 below. Spread over 140 degrees, that costs about 0.03 in k at the thick
corner (`studies/step_spread.py`, recorded in `studies/step_spread.txt`: 0.7267 fanned against
0.6941 spread for 5 turns at 80 um inner diameter, on ideal centrelines). Set against the east
end of the innermost track instead of the middle, the fan needs an inner diameter of 54 um for
4 turns and 66 um for 5, where the first drawing needed 108.6 um for 5.

The crossing cell splits a track into an outer and an inner lane of 2 um with 2 um between. One
coil rises through a via stack in one lane while the other drops in the other lane, and every
metal between is landed. The cell needs a track pitch of 8 um. The parameters live in
`designs/fst.toml`, written by the least-area search below:

| parameter | value | note |
|---|---|---|
| turns | 5 | per coil |
| width_um | 4.99 | 4.992 um on 45-degree sides, so TM2.bR (lines wider than 5 um) never applies |
| space_um | 3.01 | pitch 8.0 um for the crossing cell |
| inner_diameter_um | 79.0 | across flats |
| lower_metal | Metal5 | chosen on the Neumann coupling (see below) |
| underpass_metal | TopMetal1 | |
| crossing_vias | 3 | TopVia2 per lane |

Edges at 45 degrees come from offset lines snapped outward to the 5 nm grid, so a 45-degree
width or space is never under the axis-aligned one. The via stacks of the turns sit on
axis-aligned sides only. The port pads' stacks sit in the corners, off the tracks.

The lower metal is Metal5, not the Metal3 first planned. A Neumann sum over the ideal centre
lines of both coils at each stack corner (the run of `studies/coupling_neumann.py` recorded in
`studies/coupling_neumann.txt`) gives, for 4 turns of 5 um at 3 um in a 160 um octagon:

| lower metal | k nominal | k thick | k from 0.9 - d_s/d_avg, thick | L1 nominal (nH) |
|---|---|---|---|---|
| Metal3 | 0.721 | 0.674 | 0.808 | 3.13 |
| Metal4 | 0.745 | 0.699 | 0.817 | 3.14 |
| Metal5 | 0.770 | 0.726 | 0.827 | 3.14 |

The closed form 0.9 - d_s/d_avg of the transformer paper overstates k at every corner, because
the centre planes of the two turn metals lie further apart than the track pitch allows for, so it
is printed beside and never used. The model sums both coils' recovered centrelines with their
lanes, leads and underpasses, and every crossing via stack as vertical filaments between the
metal mid-planes. The via stacks, each about 9.5 um tall at the thick corner and 4 um from a
stack of the other coil that carries current the other way, cost about 0.02 in k. On the first
drawing (4 turns, ports outside the box) that left the magnetic K at 0.694 at the thick corner,
under 0.7, as the third design review had found (0.695, finding R1). On the drawing of
`designs/fst.toml` (run: `make model`, 2026-12-25, recorded in `doc/fst_model.md`):

| stack corner | K with the via stacks | K without them | closed form |
|---|---|---|---|
| nominal | 0.7666 | 0.7819 | 0.8363 |
| thin | 0.7974 | 0.8084 | 0.8476 |
| thick | 0.7202 | 0.7433 | 0.8178 |

### Least-area search

`make search` (`python3 -m novwind.search`, outside `make test`) searches whole turn counts from
3 to 7 and each lower metal (Metal3, Metal4, Metal5). For each pair it minimises the box over the
track width (scipy's bounded scalar search, 2 to 4.99 um, the space keeping the pitch at 8 um),
and for each width it finds the least inner diameter on a 1 um grid by bisection. Every
candidate is drawn by the generator and read back from its GDS as the checks read it, and it
must meet the design margins at the thick corner, where k is lowest: Neumann K >= 0.72 with the
via stacks, L >= 2.6 nH by Wheeler and by the Neumann sum, and a box within 180 x 180 um. The best
point of each pair is then modelled and extracted at all three corners, where SRF >= 6.5 GHz
joins the margins, and the point with the least box is stepped outward by 1 um until its drawing
meets every margin at every corner. Only then is it written to `designs/fst.toml`, with the
table of the run in `designs/fst_search.txt`. Its run of 2026-12-25 07:10 UTC judged 201 candidates in
160 s on one core and chose 5 turns on Metal5 at 79 um, a 153.99 x 152.98 um box against the
first drawing's 158.99 x 175.96 um. Four turns on Metal5 meet the margins at 106 um in a
164.99 x 163.98 um box, and six turns on Metal4 or Metal5 do so in a box of 163.5 um or more.
Metal3 meets K >= 0.72 at no turn count within 180 um.

### The command

`make` installs the `novwind` command (`novwind.cli`). It draws a transformer from parameters
or from a design file and writes the GDS, the subcircuit of each stack corner, the Touchstone
files of each corner's three two-ports and a short report into the folder named by `--out`:

    novwind fst --turns 5 --width 4.99 --space 3.01 --inner 79 --lower Metal5 --out build/fst5
    novwind fst --design designs/fst.toml --out build/fst5

`--kit` names the kit (ihp-sg13g2, the default and the only one) and `PDK_ROOT` locates it. The
first command prints a line for each step and then the report (run of 2026-12-25):

    fst: 5 turns of 4.99 um at 3.01 um, inner diameter 79 um, Metal5 under TopMetal2
    box 153.99 x 152.98 um
    corner      L nH       k  R_DC ohm  SRF GHz  peak Q
    nominal    3.664  0.7880     29.11    13.25    3.39
    thin       3.622  0.8438     40.28    12.29    2.60
    thick      3.686  0.7297     20.86    14.47    4.35
    L, SRF and peak Q of the weaker coil, R_DC of the larger, k from Z at 1 GHz

Every output is made in a scratch folder and copied into `--out` only when all of them are made.
A width or space under a rule, a value off the grid, an unknown metal, a pitch under 8 um, an
inner diameter too small for the steps, a turn count outside 1 to 10, a missing kit and an
unknown kit name each end the command with one line naming the rule or value, and nothing is
written. The same parameters give the same bytes on every run, because the GDS carries a fixed
library date.

`make` installs the command with setuptools' develop mode. pip cannot make an editable install
on this machine without the wheel package, which the project does not import.

### Quality-factor point

`make search-q` runs the search with the worst corner's peak Q as the objective under the same
margins, each turn count from 3 to 6 on Metal5 with the area point's track and with 6, 8 and
10 um tracks at the 5 um space that TM2.bR asks, each at the largest inner diameter that fits.
It wrote `designs/fst_q.toml` and `designs/fst_q_search.txt`. `make` builds it as
`build/gds/fst_q.gds`, and `signoff/fst_q.toml` signs it off against the same locked limits
(run of 2026-12-25, `signoff run signoff/fst_q.toml`, verdict SIGNOFF OPEN, open only on the
`fst_q:lvs:fst` tool row):

| figure | least area (`designs/fst.toml`) | highest Q (`designs/fst_q.toml`) |
|---|---|---|
| turns, track, space, inner diameter | 5, 4.99 um, 3.01 um, 79 um | 4, 6 um, 5 um, 99 um |
| box (um) | 153.99 x 152.98 | 180.00 x 177.00 |
| L at 1 GHz, worst corner (nH) | 3.622 | 2.967 |
| k at 1 GHz, thick corner | 0.7297 | 0.7451 |
| SRF, thin corner (GHz) | 12.29 | 12.21 |
| peak Q, thin / nominal / thick | 2.60 / 3.39 / 4.35 | 2.96 / 3.74 / 4.68 |
| l_per_area, worst corner (pH/um2) | 0.1538 | 0.0931 |

The Q point buys 0.36 of peak Q at the thin corner for 35 % more area, and it stays far from the
stretch row's 6. Its box width sits exactly on the 180 um row.

### Specification

`signoff run signoff/fst.toml` (or `make signoff`) measures every row at the nominal, thin and
thick stack corners. The `rf` bench (`python3 -m novwind.model.bench build/gds/fst.gds`, the
corner from `SIGNOFF_STACK`) builds the model of the GDS at that corner's stack, extracts it as
below, and prints Magic's capacitance from the pex netlist beside the model's. Run of 2026-12-25
(`signoff run signoff/fst.toml` on `designs/fst.toml`, verdict SIGNOFF OPEN, open only on the
`fst:lvs:fst` tool row, 17 s):

| row | limit | nominal | thin | thick | worst margin |
|---|---|---|---|---|---|
| l_primary, l_secondary (nH) | >= 2.5 | 3.664 | 3.622 | 3.686 | 1.122 at thin |
| l_mismatch (%) | <= 1 | 0.000 | 0.000 | 0.000 | 1.000 |
| rdc_mismatch (%) | <= 1 | 0.000 | 0.000 | 0.000 | 1.000 |
| coupling | >= 0.7 | 0.7880 | 0.8438 | 0.7297 | 0.0297 at thick |
| srf_primary, srf_secondary (GHz) | >= 6 | 13.25 | 12.29 | 14.47 | 6.29 at thin |
| width, height (um) | <= 180 | 153.99, 152.98 | | | 26.01 (width) |
| q_primary, q_secondary (stretch) | >= 6 | 3.39 | 2.60 | 4.35 | missed by 3.40 at thin |
| l_per_area (stretch, pH/um2) | >= 0.115 | 0.1556 | 0.1538 | 0.1565 | met, 0.0388 at thin |

Both coils give the same figures at every corner, each from its own polygons. The coupling row
reads k from Z-parameters at 1 GHz, which also holds the capacitance between the coils. The
magnetic K under it is 0.7202 at the thick corner, and with the model's coil-to-coil capacitance
scaled to Magic's the bench reads the same 0.7297 there. The faults check holds a second entry
for the thinner secondary underpass, which the rdc_mismatch row catches (7.6 to 8.1 % across the
corners). The least area costs quality factor: the peak Q is 2.60 at the thin corner, where R_DC
is 40.3 ohm per coil and 15.1 ohm of it lies in the crossing via arrays.

## esd_pad

The ESD-protected RF pad puts four diodevdd_2kv units from PAD to VDD and two diodevss_2kv units
from VSS to PAD, and clamps VDD to VSS with a 4.8 mm sg13_hv_nmos that an RC timer and three
sg13_hv inverters turn on during a fast event. `designs/esd_pad.toml` holds its parameters, and
`cells/esd_pad_spice.py` writes `cells/esd_pad.spice` from them (`make netlists`). The circuit, its
benches in `benches/esd_pad/`, the studies that sized it and its figures at every corner are in
`doc/esd_pad.md`.

`make` draws the pad into `build/gds/esd_pad.gds` (`python3 -m novwind.blocks.esd_pad
designs/esd_pad.toml build/gds/esd_pad.gds`). The kit's PCells (the ESD units, sg13_hv MOS, rppd
and cap_cmim) are placed by a script that `klayout -zz` runs and read back into gdstk. Each group of
devices sits in a guard ring of `novwind.geometry.guard_ring`, the diode units are placed by
`novwind.geometry.diode_array` and the MOS devices, with their fingers strapped, by
`novwind.geometry.mos_array`. The floorplan, the resistance of the drawn 1 A path against its
budget and the sign-off of the drawing are in `doc/esd_pad.md`.

Magic cannot extract the ESD units, so `make` also writes the project's own extraction,
`build/extract/esd_pad.spice` (`python3 -m novwind.extract.esd_pad build/gds/esd_pad.gds
build/extract/esd_pad.spice`), from the GDS alone. It holds every device as the kit's KLayout LVS
deck extracts it, finger by finger, the resistance of the PAD, VDD and VSS wiring down to every
contact from KLayout's resistance extractor at the thin corner, and the wiring capacitance that
`novwind.extract.capacitance` finds in the GDS. A failed drawing or extraction leaves no netlist
behind (the Makefile removes its target before each rule runs). signoff/esd_pad.toml names it as
the pad's `extracted` netlist, and `signoff run signoff/esd_pad.toml` measures every row on it at
tt, ss and ff and ends SIGNOFF PASS. The c_pad stretch row is missed at 402.7 fF and stands on
`signoff/pending`. The hbm bench (`benches/esd_pad/hbm.sp`) discharges a 2 kV human-body model
into PAD in the four stress modes. The project's own rows in `signoff/esd_pad.toml` hold the
clamp's drain under 5.3 V in each with the 8.6 ns network; a 2 ns rise, the fast end of the
standard's window, takes it over 5.3 V at ss. Further rows print the pad's voltage as stretch rows,
two of which miss.
`studies/esd_pad_crossings.py` runs the esd and dc benches at the corner crossings outside CI, and
`studies/esd_pad_draw.py` runs the changes of the review's random draw that no row sees, each a
patch in `tests/cases/draw/` with its row in `signoff/pending` (`make esd-studies`). `cells/esd_pad.cdl` is the same netlist as `cells/esd_pad.spice`
written by device letter, which the kit's KLayout LVS deck reads (`make lvs-kit`). The own esd
check (`python3 -m novwind.checks.esd build/extract/esd_pad.spice`) runs the esd bench at ss and
fails when the pad passes 6 V or the rail passes 5.3 V, the minimum drain breakdown of the
sg13_hv_nmos in section 2.4 of the SG13G2 Process Specification, which the check reads from the
kit through `novwind.process_spec`, the reader of the specification that the model and the checks
share. `python3 -m novwind.esd_hand designs/esd_pad.toml cells/esd_pad.spice` sets hand figures and
a charge-ramp run beside the benches. `make test` runs both (`make esd-checks`).

## cal_mux

The calibration mux connects OUT to the balun (IN_A) while SEL is low and to the calibration port
(IN_B) while SEL is high. Each path is a transmission gate of a 360 um sg13_hv_nmos and a 360 um
sg13_hv_pmos at the lengths rated for 3.3 V, and an sg13_hv inverter (40 / 80 um) drives the gates'
complement. `designs/cal_mux.toml` holds the sizes, and `cells/cal_mux_spice.py` writes
`cells/cal_mux.spice` and `cells/cal_mux.cdl` from them (`make netlists`). The benches are in
`benches/cal_mux/`, and the circuit, its width study, its figures at every corner and crossing and
its layout are in `doc/cal_mux.md`.

| port | role |
|---|---|
| IN_A | RF input from the balun, selected while SEL is low |
| IN_B | calibration input, selected while SEL is high |
| OUT | RF output |
| SEL | select, VSS or VDD |
| VDD, VSS | 3.3 V supply and ground, the bulks of the pmos and nmos |

`make` draws the mux into `build/gds/cal_mux.gds` (`python3 -m novwind.blocks.cal_mux
designs/cal_mux.toml build/gds/cal_mux.gds`) from `novwind.geometry.mos_array` devices, the pmos in
an N+ ring and the whole block in one P+ ring. `signoff run signoff/cal_mux.toml` runs drc, lvs and
Magic's extraction with resistance, and every row on the extraction at tt, ss and ff, r_on_mismatch
over 30 samples at tt, and ends SIGNOFF PASS. `python3 -m novwind.mux_hand designs/cal_mux.toml
cells/cal_mux.spice` sets hand figures for R_on, the insertion loss and the isolation beside the
benches at tt and fails when one is off by more than its bound (`make mux-checks`, in `make test`).
`make mux-studies` reruns the width study and the corner crossings.

## Views

Every cell ships the views that a designer places it with. They are committed in `views/` and
`datasheets/`, and `make` builds the views again into `build/views/`, where signoff's rebuilt check
compares them with the committed ones. `make views` copies the built views over the committed ones
after a change.

| view | fst, fst_q | esd_pad | cal_mux | written by |
|---|---|---|---|---|
| `views/CELL.lef` | CLASS BLOCK; P1 and P2 the leads above the metal-resistor markers, P3 and P4 the whole coils; the markers' metal under OBS | PAD, VDD and VSS with every metal of their nets; the inner nets under OBS | the six ports on their own metal | `python3 -m novwind.views.lef GDS OUT --ports "..."` |
| `views/CELL.sym` | xschem symbol, P1 P3 left, P2 P4 right, SUB below; its `corner` picks the model subcircuit | PAD left, VDD above, VSS below | IN_A, IN_B and SEL left, OUT right, VDD above, VSS below | `python3 -m novwind.views.symbol CELL OUT --ports "..."` |
| `views/CELL.spice` | the model subcircuits `CELL_nominal`, `CELL_thin` and `CELL_thick` (ports P1 P2 P3 P4 SUB) | the schematic with the kit's device names | the schematic with the kit's device names | `python3 -m novwind.views.spice CELL OUT` |
| `datasheets/CELL.md` | ports, every row at every corner with its margin and run, the open rows, plots | as fst | as fst | `python3 -m novwind.views.datasheet CELL` |

`make datasheets` runs `signoff run` on each cell and writes its datasheet right after, because
every run empties the cell's folder under `build/signoff/`. A datasheet names its run by signoff's
version, the verdict, the time of the run's report and a short hash over its inputs, and refuses a
run whose values miss a row or a corner. signoff's lef check passes on every cell's LEF (`lef` in
each `[[cell]]`). The symbols include the
SPICE view from the library path, so `views/` goes on `XSCHEM_LIBRARY_PATH`. A LEF places every
port's pins in the GDS's own coordinates, with ORIGIN at minus the lower-left corner, which is how
signoff and KLayout read it.

## fst model

`make model` writes one ngspice subcircuit per stack corner, `build/model/fst_nominal.sp`,
`fst_thin.sp` and `fst_thick.sp`, from `build/gds/fst.gds` alone, and prints the table below. It
runs `python3 -m novwind.model.fst GDS --out DIR --magic NETLIST`, with the netlist that
signoff's pex check extracts from the same GDS as the capacitance comparison. Each subcircuit has
the ports P1 P2 P3 P4 SUB, with P1 and P2 the dotted ends.

Each coil is read from its own polygons through the coil recovery of the checks. Its turn count
is the number of tracks that a ray from the centre crosses on the side away from its ports, and
its outer and inner diameters are those of its tracks. Its leads are the runs before its first
run along the octagon on a turn metal and after its last one, with the via arrays among them. The
centre is that of the windings, so a lead that sticks out of the box cannot move it. The parts
of the model are:

| part | how it is made |
|---|---|
| series L | the transformer paper's modified Wheeler expression, equation (1), plus the Neumann partial inductance of the coil's own leads and underpass |
| K | Neumann M / sqrt(L1 L2) over both coils' drawn centrelines at each metal's mid-height, via stacks as vertical filaments, one per via row with its share of the current |
| R_DC | sheet resistance times length over drawn width of every straight run of the centreline, plus each via array's resistance per via over its via count |
| skin ladder | the paper's two-branch ladder, equation (3), K_Rp = 1.1, K_Lp = 0.3, in two halves per coil, every ladder inductor coupled to its counterpart by K |
| C between the coils | plate area of each overlap with nothing between, plus an edge term after Palmer's fringe correction, spread over each coil's ends and centre by where the overlap lies along it |
| C to substrate | each coil's exposed metal with the spaces between its turns closed (the paper's ring area of equation (5), taken from the drawing) at that metal's height, plus the same edge term |
| substrate | six blocks, one under each port and coil centre, sharing the paper's C_sub and R_sub of equations (8) and (9) |

Stack values come from the kit (SG13G2 Process Specification, sections 2.13, 2.14 and 2.17 and
Fig. 1.1.2, and the kit's typical interconnect technology file). `--sources` prints each value
with its source. The substrate resistivity is the RSBLK target at every stack corner.

Run `make model` on `designs/fst.toml` as committed with this text (2026-12-25), per coil (both
coils give the same figures):

| figure | nominal | thin | thick |
|---|---|---|---|
| L_DC, Wheeler (nH) | 3.627 | 3.627 | 3.627 |
| lead and underpass term (nH) | 0.069 | 0.069 | 0.069 |
| Neumann L (nH) | 3.840 | 3.858 | 3.812 |
| Neumann M (nH) | 2.944 | 3.077 | 2.745 |
| R_DC (ohm) | 29.11 | 40.28 | 20.86 |
| R_DC in the via arrays (ohm) | 7.88 | 15.10 | 3.58 |
| C between the coils (fF) | 149.6 | 167.9 | 130.6 |
| C from each coil to substrate (fF) | 69.9 | 79.1 | 60.0 |

Magic's extraction of the same GDS reads 131.0 fF between the coils and 118.5 and 118.9 fF from
the coils to substrate, so the model holds 1.14 times Magic's coil-to-coil capacitance and 0.59
times its substrate capacitance at the nominal corner. The ratio is printed, not bounded. The via
arrays of the crossings carry a quarter of R_DC at the nominal corner and more than a third at
the thin one. The Neumann L lies 4 % over the series L, because the underpass runs 70 um under
the outermost track with the turns and adds its mutual inductance, which Wheeler does not see.

Two second opinions are checked on every run of the command, and the command writes no subcircuit
when either fails. The Neumann L of each coil must lie within 15 % of its series L, which a factor
of two in the turn count cannot meet. An ngspice DC run of each emitted subcircuit must give each
coil's R_DC within 1 % of the hand sum.

### Extraction

`python3 -m novwind.model.twoport SUBCKT` reads a subcircuit the way a measured device is read.
It runs ngspice AC sweeps from 0.1 to 20 GHz (on to 100 GHz for a coil that has not resonated
by 20 GHz) in a run folder of its own, one thread each, and prints one `name = number` line for
each figure of the transformer's specification. It writes a Touchstone file of each two-port
beside the subcircuit.

| figure | how it is read |
|---|---|
| l_pri_nh, l_sec_nh | Im(1/Y11) / (2 pi f) at 1 GHz of each coil as its own two-port against SUB, the other coil open |
| l_mismatch_pct | 100 \|a - b\| over their mean |
| k | Im Z21 / sqrt(Im Z11 Im Z22) at 1 GHz of P1 against P2 with P3 and P4 grounded, signed |
| srf_pri_ghz, srf_sec_ghz | the first zero crossing of Im(1/Y11) |
| q_pri_peak, q_sec_peak | the largest Im(1/Y11) / Re(1/Y11) below the SRF |

A missing or garbled file, a port list that is not P1 P2 P3 P4 SUB, an ngspice failure, a value
that is not a number and a coil with no resonance below 100 GHz each end the command with its
reason and no figure. The paper's equation (15), a magnitude, is printed beside k as a comment.

`make model` runs the extraction on each corner and writes `doc/fst_model.md`, the model report
with every stack value and its source, the second opinions and the rerun of the paper's own coil,
and the plots `build/model/fst_l.png` and `build/model/fst_q.png`. From the run of 2026-12-25
recorded in that report:

| figure | nominal | thin | thick |
|---|---|---|---|
| L at 1 GHz, each coil (nH) | 3.664 | 3.622 | 3.686 |
| k at 1 GHz | 0.788 | 0.844 | 0.730 |
| SRF, each coil (GHz) | 13.3 | 12.3 | 14.5 |
| peak Q, each coil | 3.39 | 2.60 | 4.35 |

The capacitance between the coils adds to Im Z21 at 1 GHz, so the extracted k lies above the
magnetic K of the subcircuit (0.7202 at the thick corner). The model's capacitance to substrate
is about 0.6 of Magic's, but it sits behind the paper's R_sub in six lumped substrate blocks and
loads the coil little. With every coil-to-coil and coil-to-substrate capacitance scaled to
Magic's totals, the rf bench reads an SRF of 13.57 GHz at the thin corner against the model's
12.29 GHz, because Magic reads less capacitance between the coils, which dominates.

The paper's published coil (inner diameter 100 um, 6 um track, 160 um outer diameter), drawn on
the project's octagon tracks and modelled on the paper's 0.13 um technology table, gives 3.01 nH
by Wheeler and 3.06 nH by the Neumann sum, beside the 3 to 3.5 nH the paper drew it for (its
Table II computes 2.999 nH and measures 2.933 nH). The Neumann k is 0.855 beside the paper's 0.86.

### Known misses

| test | what is missed |
|---|---|
| `test_low_frequency_inductance_at_the_thin_corner` | At low frequency Im(1/Y11) / (2 pi f) tends to L - R^2 C, and R is highest at the thin corner, so the subcircuit's L at 0.1 GHz reads 2.4 % under its series L on the 4-turn drawing of the tests, past the 2 % bound (3.1 % on `designs/fst.toml`, in `doc/fst_model.md`). Without capacitors the same extraction gives the series L at every corner. |
| `test_substrate_edge_term_of_a_strip_over_a_plane` | The model's coil-to-substrate capacitors use Palmer's edge term for two plates a height apart, which is about half that of a wire over a plane (its image lies twice the height down). A 3 x 200 um Metal1 strip reads 27.1 fF against 36.1 fF by Hammerstad's formula. The pad's extraction (`novwind.extract.capacitance`) takes the doubled term; the transformer's model keeps the old one, so its substrate capacitance reads low, which may be part of why it reads 0.6 of Magic's above. |

## Checks

Every check reads the GDS alone. The symmetry and direction checks share `novwind.layout.coils`,
which takes each coil's own net from the connectivity extraction (the net of P1 and the net of
P2), keeps its polygons per layer and its via count per via layer, and recovers its centreline
from those polygons. Each pair of facing parallel sides of a trace gives the midline between
them. Midlines are joined at their bends, jogs and tees, each via stack becomes a vertical hop at
the centroid of its vias, and the shortest walk through the result runs from the coil's first
port (P1 or P2) to its second (P3 or P4). Where a link is shorter than half its width, its sides
pair with nothing, so the walk is tried once more with every pair of facing sides, which cuts
the corners of such a link. The generator's own segment list is never read.

| check | what it reads | fails when |
|---|---|---|
| `novwind.checks.connectivity` | the nets of the GDS | the nets are not exactly {P1, P3} and {P2, P4} |
| `novwind.checks.symmetry` | each coil's own net and centreline | coil 2 is not coil 1 turned 180 degrees about the octagon's centre on any layer (XOR), the centreline length on a metal differs by more than 5 nm, a via count differs, a port does not land on its partner, or a coil is open |
| `novwind.checks.direction` | each coil's centreline, walked from its first port | a segment turns against its coil's sense, the two coils turn opposite ways, or a coil runs outward from its first port |
| `novwind.checks.rules` | the metal layers of the GDS | a wide-line space rule is broken (see below) |
| `novwind.checks.rules` (LU.b) | Activ, pSD, NWell and Cont | a part of an N+ area outside NWell lies more than 20 um from every substrate tie (Activ under pSD, outside NWell, with a Cont) |
| `novwind.checks.guard_ring` | every Metal1 label of the top cell and the ring of tap Activ under it | no ring is labelled, a Metal1 label lies on no Activ, or a ring's Activ is not one closed loop, is neither a ptap nor an ntap, has two neighbouring contacts more than one contact pitch (0.34 um) apart, or its Metal1 is not a closed loop that covers every contact |
| `novwind.checks.kit_lvs` | the kit's KLayout LVS deck on the GDS and `cells/fst.cdl` or `cells/esd_pad.cdl` | the deck's verdict line is not a match |
| `novwind.checks.esd` | the esd bench on a pad netlist at ss, in `make test` the extraction | v_pad_pos_v passes 6 V or v_rail_peak_v passes 5.3 V |
| `novwind.mux_hand` | the ron and ac benches on `cells/cal_mux.spice` at tt | R_on off its hand figure by more than 25 %, the insertion loss by more than 0.4 dB or the isolation by more than 1 dB |
| kit DRC | the crossing cell alone at 2 and 4 tracks | the kit's deck reports anything |
| `signoff run signoff/fst.toml` | kit DRC, LVS, extraction, the specification rows, the faults | see `signoff help` |

Each own check of a layout runs as `python3 -m novwind.checks.NAME GDS` (the esd check takes a netlist), prints its table and a last line
ending in PASS or FAIL, and exits non-zero on a failure. `make checks` runs the connectivity,
symmetry, direction and rule checks on both transformers and the guard-ring and rule checks on
`build/gds/esd_pad.gds` and `build/gds/cal_mux.gds`, and `make test` runs `make checks` between
pytest and the kit LVS runs.

The direction check takes the sense of a segment from the cross product of its midpoint (about
the octagon's centre) and its direction. A segment within 5 degrees of the normal of the octagon
side nearest its midpoint is radial and carries no sense, which is how the steps, the underpass's
northward leg and the lane jogs run. The P1 lead and the underpass's westward leg carry the
coil's own sense. The sense of a coil is the one that most of its length takes. The centre is
that of the lower turn metal's box, which a lead or a detour on another metal cannot shift.

The rule script measures the wide-line spaces of the kit's layout rules, with every value read
from the DRC deck's rule table:

| rule | layer | space (um) | beside a line wider than (um) | over a parallel run above (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 | 0.3 | 1 |
| M1.f | Metal1 | 0.6 | 10 | 10 |
| Mn.e | Metal2 to Metal5 | 0.24 | 0.39 | 1 |
| Mn.f | Metal2 to Metal5 | 0.6 | 10 | 10 |
| TM2.bR | TopMetal2 | 5 | 5 | 50 |

The same script measures LU.b. Ties are grown by a disc rather than sized, so the distance is
Euclidean round their corners, and the table gives the farthest corner or centre of the part
left uncovered. The kit's deck flags only an N+ area that no grown tie touches, so this check is
the stricter of the two.

Each deliberate test bug is a patch in `tests/faults/` that signoff applies to a copy of the
project. The copy is rebuilt, and the named check must fail on it with a fixed message.

| fault | what the patched copy draws | caught by |
|---|---|---|
| crossing_via_deleted | coil 1 without the via stack of its east riser on the second track | connectivity (open) |
| coils_shorted | TopMetal2 across both lanes of the outermost east crossing | connectivity (short), kit LVS |
| reverse_quadrant | coil 1's north-east quarter of the outer track fed from its north end by a TopMetal2 detour round the outside, with a TopMetal1 return to the step, so it carries current clockwise | direction |
| underpass_thinner | coil 2's underpass on Metal4 instead of TopMetal1, its inner stack on a TopMetal2 tab inside the innermost track, clear of coil 1's Metal5 | symmetry |
| underpass_thinner_rdc | the same copy | the rdc_mismatch row through the rf bench |
| clamp_narrow | the pad's clamp with 4 units instead of 12 (1.6 mm), drawn and extracted, so +1 A drives the pad to 7.60 V at ss | the own esd check (`pad voltage over 6 V`) |
| clamp_ring_broken | the pad's clamp ring with a 2 um slot through every layer of its north side | the guard-ring check (`ring VSS at (179.49, -3) um is open`) |

The patch `tests/faults/secondary_lead_longer.patch`, which draws coil 2's outer lead 80 um
longer, is applied by `tests/test_bench.py` rather than by signoff. The rf bench reads 1.90 %
of L mismatch on that copy at the nominal corner and the symmetry check fails it too.

Both of the last two copies keep exactly two nets and leave the other coil unchanged
(`tests/test_faults.py`). The underpass_thinner copy passes the kit's DRC in the same tests, and
the reverse_quadrant copy passed it in one run outside them. The test inputs of the own checks are in `tests/cases/`: the
edited copies of the built transformer that the symmetry and direction checks must fail, the
wide-line and LU.b cases of the rule script, and the guard-ring cases.

signoff's own LVS refuses `cells/fst.cdl` itself, before any extraction is compared ("the
schematic holds ideal elements, which can't be drawn: R1, R2"), and Magic extracts each marker
as a bare resistor. Until signoff can compare the coils, the kit's LVS deck and the connectivity
check stand in, and `signoff/pending` holds the row `fst:lvs:fst`. The kit's deck exits with
status 0 on a mismatch, so `novwind.checks.kit_lvs` judges only by the deck's verdict line.

## Layout

| folder | contents |
|---|---|
| novwind/ | the library: kit facts, geometry primitives, blocks, layout reader, checks, models |
| designs/ | the parameter set of each block |
| cells/ | schematics of each block, and the script that writes the pad's from its design |
| benches/ | the ngspice benches that signoff runs on each block |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| tests/ | pytest; deliberate test bugs in tests/faults/, test inputs in tests/cases/ |
| studies/ | design studies that chose a parameter, each with its table |
| doc/ | the review table, the fst model report and the pad's design report |

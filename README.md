# novwind

novwind draws RF blocks for the IHP SG13G2 open PDK from parameters: a fully symmetrical 1:1
transformer (fst), an ESD-protected RF pad (esd_pad) and a 2:1 calibration mux (cal_mux). The
blocks are built from a small set of layout primitives (via stacks, octagonal spiral segments,
guard rings, diode and MOS finger arrays), so a coil or a pad is regenerated rather than redrawn.

Only fst is drawn so far. Every part of the specification that is not built or not met yet is a
row of `signoff/pending`.

## Set-up

    make         # installs the Python packages, builds every layout into build/
    make test    # pytest, the kit LVS run on fst, and signoff run on every block

Both need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, and the `klayout` binary on
the path. `make` installs the packages listed in `pyproject.toml` into the Python that runs it
(`PYTHON`, default `python3`). The stack model reads the metal and dielectric extremes, the via
resistances and the substrate resistivity from the kit's process specification with the `pypdf`
package, which `make` installs with the rest.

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

| port | coil | side | layer |
|---|---|---|---|
| P1 | primary, outer end | north | TopMetal2 |
| P3 | primary, inner end (through the underpass) | north | TopMetal2 |
| P2 | secondary, outer end | south | TopMetal2 |
| P4 | secondary, inner end (through the underpass) | south | TopMetal2 |

Both coils run inward in the same rotational sense from P1 and from P2. Coil 1 steps inward on
TopMetal2 on the north side, coil 2 on the south side, where the other coil lies below on the
lower metal. Each inner end leaves under the turns on TopMetal1 and rises to its port beside the
outer end.

The crossing cell splits a track into an outer and an inner lane of 2 um with 2 um between. One
coil rises through a via stack in one lane while the other drops in the other lane, and every
metal between is landed. The cell needs a track pitch of 8 um. The parameters live in
`designs/fst.toml`:

| parameter | value | note |
|---|---|---|
| turns | 4 | per coil |
| width_um | 4.99 | 4.992 um on 45-degree sides, so TM2.bR (lines wider than 5 um) never applies |
| space_um | 3.01 | pitch 8.0 um for the crossing cell |
| inner_diameter_um | 100.0 | across flats; set by the steps and the underpass via |
| lower_metal | Metal5 | chosen on the Neumann coupling (see below) |
| underpass_metal | TopMetal1 | |
| crossing_vias | 3 | TopVia2 per lane |

Edges at 45 degrees come from offset lines snapped outward to the 5 nm grid, so a 45-degree
width or space is never under the axis-aligned one. Via stacks sit on axis-aligned sides only.

The lower metal is Metal5, not the Metal3 first planned. A Neumann sum over the ideal centre
lines of both coils at each stack corner (the run of `studies/coupling_neumann.py` recorded in
`studies/coupling_neumann.txt`) gives, for 4 turns of 5 um at 3 um in a 160 um octagon:

| lower metal | k nominal | k thick | k from 0.9 - d_s/d_avg, thick | L1 nominal (nH) |
|---|---|---|---|---|
| Metal3 | 0.721 | 0.674 | 0.808 | 3.13 |
| Metal4 | 0.745 | 0.699 | 0.817 | 3.14 |
| Metal5 | 0.770 | 0.726 | 0.827 | 3.14 |

For the tracks that `designs/fst.toml` draws (Metal5, d_avg 129 um), the same run gives
k = 0.725 and L1 = 3.04 nH at the thick corner, and k = 0.768 and L1 = 3.07 nH nominal.

The closed form 0.9 - d_s/d_avg of the transformer paper overstates k at every corner, because
the centre planes of the two turn metals lie further apart than the track pitch allows for, so it
is printed beside and never used. On the drawn coil the Neumann sum tells a different story from
the ideal centre lines above. Summed over both coils' recovered centrelines with their lanes, leads
and underpasses, and with every crossing via stack as vertical filaments between the metal
mid-planes, the drawn coil gives (run: `make model` on `designs/fst.toml` as committed with this
text, 2026-12-25):

| stack corner | k with the via stacks | k without them | closed form |
|---|---|---|---|
| nominal | 0.743 | 0.757 | 0.843 |
| thin | 0.776 | 0.787 | 0.853 |
| thick | 0.694 | 0.715 | 0.826 |

The via stacks, each about 9.5 um tall at the thick corner and 4 um from a stack of the other coil
that carries current the other way, cost 0.02 in k. The magnetic coupling of four turns on Metal5
is therefore under 0.7 at the thick corner, as the third design review found (0.695, finding R1).
The coupling row itself reads k from Z-parameters at 1 GHz, which also holds the capacitance
between the coils, and that lifts it to 0.7006 (see the table below). The row is met by 0.0006,
a margin that rests on the model's coil-to-coil capacitance. With that capacitance scaled to
Magic's the bench reads 0.7003, so the row still holds, but the redesign with more turns is
what gives it margin.

### Specification

`signoff run signoff/fst.toml` (or `make signoff`) measures every row at the nominal, thin and
thick stack corners. The `rf` bench (`python3 -m novwind.model.bench build/gds/fst.gds`, the
corner from `SIGNOFF_STACK`) builds the model of the GDS at that corner's stack, extracts it as
below, and prints Magic's capacitance from the pex netlist beside the model's. Run of 2026-12-25
(`signoff run signoff/fst.toml`, verdict SIGNOFF OPEN, open only on the `fst:lvs:fst` tool row):

| row | limit | nominal | thin | thick | worst margin |
|---|---|---|---|---|---|
| l_primary, l_secondary (nH) | >= 2.5 | 3.021 | 2.995 | 3.035 | 0.495 at thin |
| l_mismatch (%) | <= 1 | 0.000 | 0.000 | 0.000 | 1.000 |
| rdc_mismatch (%) | <= 1 | 0.000 | 0.000 | 0.000 | 1.000 |
| coupling | >= 0.7 | 0.7587 | 0.8100 | 0.7006 | 0.0006 at thick |
| srf_primary, srf_secondary (GHz) | >= 6 | 23.06 | 21.57 | 24.95 | 15.57 at thin |
| width, height (um) | <= 180 | 158.99, 175.96 | | | 4.04 (height) |
| q_primary, q_secondary (stretch) | >= 6 | 4.22 | 3.39 | 5.24 | missed by 2.61 at thin |
| l_per_area (stretch, pH/um2) | >= 0.115 | 0.1080 | 0.1071 | 0.1085 | missed by 0.0079 at thin |

Both coils give the same figures at every corner, each from its own polygons. The faults check
holds a second entry for the thinner secondary underpass, which the rdc_mismatch row catches
(4.9 to 6.6 % across the corners).

## fst model

`make model` writes one ngspice subcircuit per stack corner, `build/model/fst_nominal.sp`,
`fst_thin.sp` and `fst_thick.sp`, from `build/gds/fst.gds` alone, and prints the table below. It
runs `python3 -m novwind.model.fst GDS --out DIR --magic NETLIST`, with the netlist that
signoff's pex check extracts from the same GDS as the capacitance comparison. Each subcircuit has
the ports P1 P2 P3 P4 SUB, with P1 and P2 the dotted ends.

Each coil is read from its own polygons through the coil recovery of the checks. Its turn count
is the number of tracks that a ray from the centre crosses on the side away from its ports, and
its outer and inner diameters are those of its tracks. The parts of the model are:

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
| L_DC, Wheeler (nH) | 3.023 | 3.023 | 3.023 |
| lead and underpass term (nH) | 0.023 | 0.023 | 0.024 |
| Neumann L (nH) | 3.070 | 3.083 | 3.049 |
| Neumann M (nH) | 2.281 | 2.393 | 2.116 |
| R_DC (ohm) | 24.98 | 34.33 | 18.01 |
| R_DC in the via arrays (ohm) | 6.42 | 12.30 | 2.92 |
| C between the coils (fF) | 117.1 | 131.3 | 102.2 |
| C from each coil to substrate (fF) | 61.8 | 69.8 | 53.3 |

Magic's extraction of the same GDS reads 96.8 fF between the coils and 104.0 and 104.2 fF from
the coils to substrate, so the model holds 1.21 times Magic's coil-to-coil capacitance and 0.59
times its substrate capacitance at the nominal corner. The ratio is printed, not bounded. The via
arrays of the crossings carry a quarter of R_DC at the nominal corner and a third at the thin one.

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
| L at 1 GHz, each coil (nH) | 3.021 | 2.995 | 3.035 |
| k at 1 GHz | 0.759 | 0.810 | 0.701 |
| SRF, each coil (GHz) | 23.1 | 21.6 | 25.0 |
| peak Q, each coil | 4.22 | 3.39 | 5.24 |

The capacitance between the coils adds to Im Z21 at 1 GHz, so the extracted k lies above the
magnetic K of the subcircuit (0.694 at the thick corner). The margin of 0.0006 over 0.7 there
therefore rests on the model's coil-to-coil capacitance, which is 1.06 times Magic's at that
corner. The SRF comes from six lumped substrate blocks behind the paper's R_sub, and the model's
capacitance to substrate is about 0.6 of Magic's, so the SRF is read high rather than low.

The paper's published coil (inner diameter 100 um, 6 um track, 160 um outer diameter), drawn on
the project's octagon tracks and modelled on the paper's 0.13 um technology table, gives 3.01 nH
by Wheeler and 3.06 nH by the Neumann sum, beside the 3 to 3.5 nH the paper drew it for (its
Table II computes 2.999 nH and measures 2.933 nH). The Neumann k is 0.855 beside the paper's 0.86.

### Known misses

| test | what is missed |
|---|---|
| `test_low_frequency_inductance_at_the_thin_corner` | At low frequency Im(1/Y11) / (2 pi f) tends to L - R^2 C, and R is highest at the thin corner, so the subcircuit's L at 0.1 GHz reads 2.1 % under its series L, past the 2 % bound. Without capacitors the same extraction gives the series L at every corner. |

## Checks

Every check reads the GDS alone. The symmetry and direction checks share `novwind.checks.coils`,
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
| `novwind.checks.symmetry` | each coil's own net and centreline | coil 2 is not coil 1 turned 180 degrees about the cell centre on any layer (XOR), the centreline length on a metal differs by more than 5 nm, a via count differs, a port does not land on its partner, or a coil is open |
| `novwind.checks.direction` | each coil's centreline, walked from its first port | a segment turns against its coil's sense, the two coils turn opposite ways, or a coil runs outward from its first port |
| `novwind.checks.rules` | the metal layers of the GDS | a wide-line space rule is broken (see below) |
| `novwind.checks.kit_lvs` | the kit's KLayout LVS deck on the GDS and `cells/fst.cdl` | the deck's verdict line is not a match |
| kit DRC | the crossing cell alone at 2 and 4 tracks | the kit's deck reports anything |
| `signoff run signoff/fst.toml` | kit DRC, LVS, extraction, the specification rows, the faults | see `signoff help` |

Each own check runs as `python3 -m novwind.checks.NAME GDS`, prints its table and a last line
ending in PASS or FAIL, and exits non-zero on a failure. `make checks` runs the four own checks
on `build/gds/fst.gds`, and `make test` runs `make checks` between pytest and the kit LVS run.

The direction check takes the sense of a segment from the cross product of its midpoint (about
the cell centre) and its direction. A segment within 5 degrees of the normal of the octagon side
nearest its midpoint is radial and carries no sense, which is how the steps, the leads, the
underpass and the lane jogs run. The sense of a coil is the one that most of its length takes.

The rule script measures the wide-line spaces of the kit's layout rules, with every value read
from the DRC deck's rule table:

| rule | layer | space (um) | beside a line wider than (um) | over a parallel run above (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 | 0.3 | 1 |
| M1.f | Metal1 | 0.6 | 10 | 10 |
| Mn.e | Metal2 to Metal5 | 0.24 | 0.39 | 1 |
| Mn.f | Metal2 to Metal5 | 0.6 | 10 | 10 |
| TM2.bR | TopMetal2 | 5 | 5 | 50 |

LU.b (N+ areas outside NWell within 20 um of a substrate tie) comes with the pad, the first block
that draws N+ areas.

Each deliberate test bug is a patch in `tests/faults/` that signoff applies to a copy of the
project. The copy is rebuilt, and the named check must fail on it with a fixed message.

| fault | what the patched copy draws | caught by |
|---|---|---|
| crossing_via_deleted | coil 1 without the via stack of its east riser on the second track | connectivity (open) |
| coils_shorted | TopMetal2 across both lanes of the outermost east crossing | connectivity (short), kit LVS |
| reverse_quadrant | coil 1's north-east quarter of the outer track fed from its north end by a TopMetal2 detour round the outside, with a TopMetal1 return to the step, so it carries current clockwise | direction |
| underpass_thinner | coil 2's underpass on Metal4 instead of TopMetal1, its inner stack on a TopMetal2 tab inside the innermost track, clear of coil 1's Metal5 | symmetry |
| underpass_thinner_rdc | the same copy | the rdc_mismatch row through the rf bench |

The patch `tests/faults/secondary_lead_longer.patch`, which draws coil 2's outer lead 80 um
longer, is applied by `tests/test_bench.py` rather than by signoff. The rf bench reads 1.73 %
of L mismatch on that copy at the nominal corner and the symmetry check fails it too.

Both of the last two copies keep exactly two nets and leave the other coil unchanged
(`tests/test_faults.py`). The underpass_thinner copy passes the kit's DRC in the same tests, and
the reverse_quadrant copy passed it in one run outside them. The test inputs of the own checks are in `tests/cases/`: the
edited copies of the built transformer that the symmetry and direction checks must fail, and the
wide-line cases of the rule script.

signoff's own LVS refuses `cells/fst.cdl` itself, before any extraction is compared ("the
schematic holds ideal elements, which can't be drawn: R1, R2"), and Magic extracts each marker
as a bare resistor. Until signoff can compare the coils, the kit's LVS deck and the connectivity
check stand in, and `signoff/pending` holds the row `fst:lvs:fst`. The kit's deck exits with
status 0 on a mismatch, so `novwind.checks.kit_lvs` judges only by the deck's verdict line.

## Layout

| folder | contents |
|---|---|
| novwind/ | the library: kit facts, geometry primitives, blocks, checks, models |
| designs/ | the parameter set of each block |
| cells/ | schematics of each block for LVS |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| tests/ | pytest; deliberate test bugs in tests/faults/, test inputs in tests/cases/ |
| studies/ | design studies that chose a parameter |
| doc/ | the project's review table |

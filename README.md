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
(`PYTHON`, default `python3`). `pdftotext` (Debian package poppler-utils) is needed by the stack
model, which reads the metal and dielectric extremes from the kit's process specification.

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

At the thick corner the closed-form estimate overstates k by 0.10 to 0.13, because the centre
planes of the two turn metals lie further apart than the track pitch allows for, so it is not
used to choose the design. On ideal centre lines, Metal5 is the only lower metal that keeps k
above the 0.7 of the coupling row at the thick corner with 4 turns. The third design review
summed the drawn coil with its eight crossing via stacks per coil and found 0.695 there
(Design review, third review, finding R1), so the coupling row stays on `signoff/pending` until the
redesign with more turns. The cost of Metal5 is that the TopMetal1 underpasses pass only about
0.85 um above the Metal5 half-turns of the other coil (nominal stack), a capacitance that no
model of this project contains yet.

Built from `designs/fst.toml`, the cell measures 158.99 x 175.96 um (run `signoff run
signoff/fst.toml`, figures spec.width and spec.height).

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

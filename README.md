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

The closed-form estimate overstates k by 0.10 to 0.13 because the centre planes of the two turn
metals lie further apart than the track pitch allows for, so it is not used to choose the
design. Metal5 is the only lower metal that keeps k above the 0.7 of the coupling row at the
thick corner with 4 turns. Its cost is that the TopMetal1 underpasses pass only about 0.85 um
above the Metal5 half-turns of the other coil (nominal stack), a capacitance that no model of
this project contains yet.

Built from `designs/fst.toml`, the cell measures 158.99 x 175.96 um (run `signoff run
signoff/fst.toml`, figures spec.width and spec.height).

## Checks

| check | what it reads | run by |
|---|---|---|
| `novwind.checks.connectivity` | the GDS: exactly the nets {P1, P3} and {P2, P4} | pytest, faults |
| `novwind.checks.rules` | TopMetal2 wide-line space (TM2.bR), measured on the GDS | pytest |
| `novwind.checks.kit_lvs` | the kit's KLayout LVS deck on the GDS and `cells/fst.cdl` | `make lvs-kit`, faults |
| kit DRC | the crossing cell alone at 2 and 4 tracks | pytest |
| `signoff run signoff/fst.toml` | kit DRC, LVS, extraction, the specification rows, the faults | `make signoff` |

signoff's own LVS cannot match the coils yet, because Magic reads each res_topmetal2 link as a
bare resistor with no model. Until it can, the kit's LVS deck and the connectivity check stand
in, and `signoff/pending` holds the row `fst:lvs:fst`. The kit's deck exits with status 0 on a
mismatch, so `novwind.checks.kit_lvs` judges only by the deck's verdict line.

## Layout

| folder | contents |
|---|---|
| novwind/ | the library: kit facts, geometry primitives, blocks, checks, models |
| designs/ | the parameter set of each block |
| cells/ | schematics of each block for LVS |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| tests/ | pytest; deliberate test bugs in tests/faults/ |
| studies/ | design studies that chose a parameter |
| doc/ | the project's review table |

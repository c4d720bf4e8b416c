Design review
=============

The plan of novwind was reviewed once before any design work, for ordinary operation, for limits
and errors, and for budgets. A second review of the plan followed later, a third worked the drawn
transformer through the changed plan, and a fourth built the ESD pad's timer, chain and clamp at
schematic level. A fifth reviewed the pad's circuit once more, with a seeded random draw of
changes, and a sixth drew changes into the built layouts. This table keeps every finding of all
six, with the case that fails, how serious it is, what was done about it and the test or run that
now covers it. Where the part a finding concerns is not drawn or written yet, the row says so and
the part stands on ``signoff/pending``.

fst (the transformer), its geometry checks, its subcircuit model per stack corner, the
two-port extraction, the rf bench and the least-area search are built. esd_pad is designed,
drawn and signed off on the project's own extraction of the drawing. cal_mux is drawn and signed
off on Magic's extraction. Every cell ships its views. htr and the tile are not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - Turning coil 1 by 180 degrees keeps every radius, so both coils share every track and
       a side-by-side half never exists; a plain layer swap would put both coils on one layer
       at one place.
     - high
     - Each turn is half on TopMetal2 and half on the lower metal. Both coils exchange layers
       at the east and west crossings of every track through a crossing cell with two lanes
       and side-by-side via stacks that land on every metal between.
     - ``test_crossing_cell_alone_is_drc_clean_and_connected`` (the cell alone at 2 and 4
       tracks, kit DRC and connectivity), ``test_transformer_nets_at_two_and_four_turns``,
       faults ``crossing_via_deleted`` and ``coils_shorted`` in ``signoff run
       signoff/fst.toml``. The symmetry check compares each coil's own net with the other's
       turned 180 degrees, layer by layer (``test_built_transformer_is_symmetrical``, the
       edited copies of ``tests/cases/fst_layout_edits.toml``, fault ``underpass_thinner``),
       and the direction check walks both coils (``test_built_transformer_runs_one_way``,
       fault ``reverse_quadrant``). Both pass on drawn variants at 2, 3, 5, 6 and 7 turns on
       Metal5, Metal4 and Metal3.
   * - O2
     - Wheeler's formula sees only n, OD and ID, which both coils share, so a coil 2 with a
       lead 2 % of L longer still shows no L mismatch.
     - high
     - Each coil's series L in the subcircuit is Wheeler's L_DC plus the Neumann partial
       inductance of its own drawn leads and underpass, inside the coupled ladder. The rf bench
       takes l_mismatch from each coil's own two-port of that subcircuit.
     - ``test_a_longer_lead_on_one_coil_reaches_its_own_inductance``,
       ``test_longer_secondary_lead_fails_l_mismatch_and_symmetry`` (coil 2's lead drawn 80 um
       longer reads 1.90 % on the rf bench, over the 1 % row, and fails the symmetry check).
   * - O3
     - A magnitude formula for k passes a secondary wound the other way.
     - high
     - k is signed, Im Z21 / sqrt(Im Z11 Im Z22) of the transformer two-port with P1 and P2
       dotted (``novwind.model.twoport``). The paper's equation (15) is printed beside it.
     - ``test_coupling_keeps_its_sign`` (K = +0.8 and -0.8 come back within 0.01 with their
       sign, while equation (15) reads +0.8 for both), ``test_swapped_secondary_reverses_k``,
       ``test_extracted_figures_of_the_built_transformer`` (sign of k against the Neumann M),
       ``test_reversing_a_coil_flips_the_mutual``, and the rf bench in ``signoff run
       signoff/fst.toml``.
   * - O4
     - ESD diodes sized for 1 A need 35 to 44 pF, about 100 times the pad budget.
     - high
     - The pad uses the kit's ESD diode units, whose model conducts forward at about 8.3 and
       5.7 ohm a unit, sized from the capacitance budget at ss: four diodevdd_2kv and two
       diodevss_2kv units (227.5 fF at ss). The antenna diodes read kilovolts at a quarter
       ampere, outside the range their model was fitted on, so they were not used.
     - ``studies/esd_pad_diodes.txt``, ``studies/esd_pad_units.txt``, the c_pad row in
       ``signoff run signoff/esd_pad.toml``, the junction-sum second opinion in
       ``make esd-checks`` and ``test_swapped_diodes_disagree``.
   * - O5
     - The clamp's RC window had no width, so the spread of rppd and cap_cmim always misses
       it.
     - high
     - The locked limits hold the ramp_trigger row. The timer is 1.07 us at ff, -40 C, bcs and
       1.64 us at ss, 125 C, wcs, and the chain holds the clamp off on the ramp (finding F1).
     - ``studies/esd_pad_timer.txt``, the ramp_trigger row in ``signoff run
       signoff/esd_pad.toml`` (met on the schematic at tt, ss and ff).
   * - L1
     - A configuration with only stretch rows cannot pass signoff's spec check.
     - high
     - Binding rows were added to the locked limits of esd_pad and cal_mux. For fst, the run
       shows the spec check working with its binding rows (width and height pass).
     - ``signoff run signoff/fst.toml``, and ``signoff run signoff/esd_pad.toml``, whose spec
       check runs with its two binding rows. cal_mux waits (``cal_mux:*``).
   * - L2
     - A fault judged by a stretch row never turns an item from pass to fail.
     - high
     - clamp_narrow is a command fault. ``tests/faults/clamp_narrow.patch`` cuts the clamp to
       1.6 mm, and the own esd check (``novwind.checks.esd``) fails it with "pad voltage over
       6 V" (7.2 V at ss).
     - Fault ``clamp_narrow`` in ``signoff run signoff/esd_pad.toml``, and the patched copy in
       ``test_fault_fails_the_check`` in ``tests/test_esd_sim.py``.
   * - L3
     - A pending row keyed by corner covers no item, so the run fails.
     - high
     - Rows are keyed by row name only, with the corner in the reason.
     - ``signoff run signoff/fst.toml`` reports every ``fst:spec:*`` row as covering its
       item.
   * - L4
     - 45-degree edges rounded segment by segment fall 2.4 nm under the width rule, a
       TopVia2 on a diagonal needs more track than the rule gives, and a search that lands
       on k = 0.7000 misses it by one grid step.
     - high
     - 45-degree edges come from offset lines snapped outward on the 5 nm grid, and the via
       stacks of the turns sit on axis-aligned sides only. The search (``novwind.search``)
       takes whole turn counts and each lower metal outright, snaps every candidate to the
       grid and draws it before it is judged, holds K >= 0.72, L >= 2.6 nH and SRF >= 6.5 GHz
       as margins, and steps the chosen point outward until its drawing meets every margin at
       every corner.
     - ``test_45_degree_width_and_space_hold_the_rule_at_several_radii``,
       ``test_per_segment_rounding_would_break_the_rule``,
       ``test_via_stacks_sit_on_axis_aligned_sides_only``,
       ``test_variants_recover_every_crossing``, ``test_drawn_variants_are_drc_clean`` (3, 5
       and 6 turns), ``tests/test_search.py`` (a candidate just past each margin is refused,
       the least box is chosen in either order), ``make search`` (run of 2026-12-25 in
       ``designs/fst_search.txt``).
   * - L5
     - The rule source lacked TM2.bR, so a coil of 6 um lines at 2 um over 60 um runs would
       pass the generator and fail the kit's DRC.
     - medium
     - Rules are read from the DRC deck's own JSON. The design keeps W under 5 um on every
       side (4.992 um on 45-degree sides) with S of 3 um. The own rule script
       (``novwind.checks.rules``) measures TM2.bR and the Metal1 to Metal5 wide-line spaces
       (M1.e, M1.f, Mn.e, Mn.f) on the drawn GDS in ``make test``.
     - ``test_wide_topmetal2_rule_comes_from_the_deck_json``, ``tests/test_rules.py`` (cases
       just inside and just past each rule's width, run and space, both orders of the two
       lines), ``make checks``, kit DRC in ``signoff run signoff/fst.toml``.
   * - B1
     - L read from Y11 of the transformer two-port is that of a shorted secondary and reads
       a third of the true L.
     - high
     - L, Q and SRF come from 1/Y11 of each coil as its own two-port with the other coil
       open (``novwind.model.twoport``).
     - ``test_known_coupled_coils_and_tank_come_back`` (L of a 2.5 nH coil coupled by K = 0.8
       back within 2 %, where the shorted-secondary reading would give 0.9 nH),
       ``test_low_frequency_inductance_against_the_series_inductance``, and the rf bench in
       ``signoff run signoff/fst.toml``.
   * - B2
     - A clamp sized from on-resistance is about 3.7 times too narrow, because it saturates.
     - high
     - The clamp is sized from its saturation current with the gate at the rail: 4.8 mm holds
       the rail at 2.27 V and the pad at 5.32 V at ss, 125 C, wcs, and 1.45 mm lets the pad
       reach 7.49 V. The esd bench prints the rail beside the pad, and the own esd check fails a
       rail over 5.3 V, read from the process specification.
     - ``studies/esd_pad_clamp.txt``, ``make esd-checks``, the v_pad_pos row in ``signoff run
       signoff/esd_pad.toml``.
   * - B3
     - The mux's R_on peaks near 2.0 V rather than at mid-rail, and the width that meets
       50 ohm puts about 1.4 pF on IN_A.
     - medium
     - The ron bench sweeps the input in 25 mV steps and the gates are sized on the full sweep
       at ss, 125 C, 3.0 V. At the lengths rated for 3.3 V (0.6 / 0.5 um) 240 um reads 70.3 ohm,
       so each device is 360 um: 46.9 ohm on the schematic and 49.2 ohm on the extraction, about
       2.1 pF on IN_A at tt, resonating with 2.5 nH at 2.21 GHz. The width table is in the
       report.
     - ``studies/cal_mux_width.txt``, ``doc/cal_mux.md``, the r_on row of ``signoff run
       signoff/cal_mux.toml``.
   * - B4
     - The clamp-width fault was missing (as L2).
     - medium
     - As L2.
     - As L2.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The closed form k = 0.9 - d_s/d_avg assumes d_s well under the track pitch. With
       Metal3 under TopMetal2, d_s is 9.45 um nominal and 12.08 um at the thick corner,
       above the 8 um pitch, and the formula gives k = 0.81 at thick where the Neumann sum
       over the centre lines gives 0.674. The case held.
     - high
     - The lower metal was moved to Metal5, which the same Neumann sum puts at k = 0.725 at
       the thick corner for the tracks that ``designs/fst.toml`` draws. The margin over 0.7
       is small and does not yet include the crossings and leads as drawn (the third review
       found that they take it under 0.7, finding R1). The model, the rf bench and the search
       will take K from the Neumann M over sqrt(L1 L2) at each stack corner, never from the
       formula, summed over the centrelines and via hops that ``novwind.layout.coils``
       recovers from the GDS. The model, the rf bench and the search do so
       (``novwind.model.fst``, ``novwind.model.bench``, ``novwind.search``).
     - The run of ``studies/coupling_neumann.py`` recorded in
       ``studies/coupling_neumann.txt``, ``test_closed_form_overstates_the_neumann_coupling``,
       ``test_subcircuit_couples_every_ladder_inductor_with_the_neumann_k``, ``make search``.

Both figures above come from ideal centre lines of the planned geometry at each stack corner,
with the loop columns of the same study (coaxial circles, Maxwell's formula) as the second
calculation. At the points quoted they agree within 0.011 in k. The model's sum over the drawn
GDS is in the third review's table (finding R1).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The Neumann sum over the drawn coil with its lanes, leads and underpass gives k 0.717
       at the thick corner, and 0.695 once the eight crossing via stacks per coil are summed
       as vertical segments. Five turns do not fit while every step sits on the north side.
     - high
     - The model sums every via stack as vertical filaments between the metal mid-planes, one
       per via row with its share of the current. On the first drawing it gave 0.715 without
       the stacks and 0.694 with them at the thick corner. The ports moved into the corners
       of the box, the steps were set against the east end of the innermost track, and the
       search chose 5 turns on Metal5 at 79 um in a 153.99 x 152.98 um box, where the drawn K
       is 0.7202 with the stacks at the thick corner and the coupling row reads 0.7297.
       Spreading the steps over the whole TopMetal2 half was studied and not drawn, because it
       costs about 0.03 in k (``studies/step_spread.txt``).
     - ``test_via_stacks_lower_the_coupling_at_every_corner``, ``make search``, the rf bench
       in ``signoff run signoff/fst.toml``.
   * - R2
     - With K on the first ladder branch only, the second branch's 6.4 % of L_DC is
       uncoupled and rf.k reads 0.679 where the Neumann K is 0.725.
     - medium
     - Every ladder inductor is coupled to its counterpart in the other coil with the same K,
       and the lead term is part of the ladder's inductance.
     - ``test_subcircuit_couples_every_ladder_inductor_with_the_neumann_k``,
       ``test_capacitors_removed_give_the_neumann_k`` (k of each corner's subcircuit without
       capacitors within 0.002 of its Neumann K; 0.0003 at most in the run of
       ``doc/fst_model.md``).
   * - R3
     - signoff refuses a configuration whose ``extracted`` key points at the model ("Lp is no
       kit device, resistor or capacitor"), and that route would make the capacitance second
       opinion read the model back.
     - medium
     - ``signoff/fst.toml`` holds no ``extracted`` key, so Magic's netlist stays the pex
       netlist.
     - ``signoff run signoff/fst.toml`` (pex passes on Magic's netlist, and the rf bench prints
       the model's capacitance beside Magic's from ``SIGNOFF_NETLIST`` with their ratio at every
       corner), ``test_bench_prints_magic_beside_the_model``,
       ``test_command_prints_magic_beside_the_model``.
   * - R4
     - With Metal5 as the lower metal, a thinner underpass must go to Metal4 or lower, and
       coil 2's inner via stack left in place lands on coil 1's Metal5, so the fault copy
       shorts the coils and is caught by the connectivity check for the wrong reason.
     - medium
     - The patch ``tests/faults/underpass_thinner.patch`` puts coil 2's inner Metal4 to
       TopMetal2 stack on a TopMetal2 tab inside the innermost track, clear of coil 1's
       Metal5, and changes coil 2 alone.
     - ``tests/test_faults.py`` (the copy has exactly two nets, coil 1 is unchanged, the kit
       DRC is clean), fault ``underpass_thinner`` in ``signoff run signoff/fst.toml``, caught
       by the symmetry check, and fault ``underpass_thinner_rdc``, caught by the rdc_mismatch
       row (7.6 to 8.1 % on ``designs/fst.toml``).
   * - R5
     - The plan said that the closed form overstates k by 0.10 to 0.13 on Metal5, where the
       study shows 0.054, 0.075 and 0.101 at the thin, nominal and thick corners, and it
       blamed Magic's bare resistors for signoff's LVS refusal, which comes from the
       schematic itself.
     - low
     - The README and the ``fst:lvs:fst`` row state what was computed and seen: 0.10 to 0.13
       at the thick corner across Metal3 to Metal5, and the refusal of the schematic before
       any extraction is compared.
     - The README's fst and Checks sections, ``signoff/pending``.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - With a plain chain (10/20, 40/80, 200/400 um) and RC 1.67 us at wcs and 125 C, the clamp
       drew 4.3 mA on the 20 us power-up ramp at ss, because the timer node lags VDD by about
       0.25 V. The ff, 125 C, 3.0 V crossing failed at every passive corner.
     - high
     - The first inverter is skewed to its nmos (60/10 um at 0.6 / 0.5 um) and a 20 kohm rppd
       holds the clamp gate at VSS. With ten timer segments (1.07 to 1.64 us) the ramp reads
       0.0012 mA at ss and 0.0034 mA at the crossing. The plain chain reads 5.42 mA at ss on the
       same timer, which reproduces the finding. The gate still stays within 55 mV of the rail
       during the 1 A event at ff, -40 C, bcs.
     - ``studies/esd_pad_timer.txt`` (the crossing and the gate), the ramp_trigger row in
       ``signoff run signoff/esd_pad.toml``.
   * - F2
     - At ss the supply is 3.0 V while the c_pad row sweeps PAD to 3.3 V, so the VDD diodes
       are forward-biased, and four units a side read 266 fF, which leaves under 20 fF for the
       pad metal and the routing.
     - medium
     - c_pad is budgeted at ss with PAD at 3.3 V. The pad takes four VDD units and two VSS
       units, 227.5 fF at ss, with v_pad_neg at 3.92 to 4.00 V. Four a side read 266.3 fF in
       the same study.
     - ``studies/esd_pad_units.txt``, the c_pad row in ``signoff run signoff/esd_pad.toml``.
   * - F3
     - A 3 mm clamp at ss, 125 C leaves 89 mV of margin under 6 V, less than one square of
       Metal1 in the 1 A path.
     - medium
     - The clamp is 4.8 mm, 0.684 V under 6 V at ss, 125 C, wcs. A written budget of 0.15 ohm
       from the pad to the diodes, 0.20 ohm from the diodes to the clamp and 0.15 ohm from the
       clamp to VSS reads 5.84 V. The drawn pad's hand sum reads 0.116, 0.157 and 0.091 ohm
       at wcs and 125 C, each inside its budget. The extraction carries the drawn path as a
       resistor network at the thin corner (0.303 ohm at 125 C), and the esd bench on it reads
       5.600 V at ss, 0.400 V under 6 V.
     - ``studies/esd_pad_path.txt``, ``tests/test_esd_extract.py``, the v_pad_pos row of
       ``signoff run signoff/esd_pad.toml`` on the extraction and the own esd check in
       ``make test``.

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - No bench held the clamp's drain through a whole HBM event, so a timer that ends too soon
       went unseen. A copy with 7 of 10 timer segments bridged puts the rail at 9.43 V at ss in a
       2 kV HBM discharge, against the 5.3 V drain breakdown of the sg13_hv_nmos.
     - high
     - ``benches/esd_pad/hbm.sp`` runs the human-body network (100 pF, 1.5 kohm, 7.5 uH) in
       four modes, PAD positive and negative against grounded VSS with VDD open and against
       grounded VDD with VSS open. The project's own binding rows hold the rail at 5.3 V in
       every mode, the worst 3.913 V (neg_vdd, ss) on the extraction. The stretch pad rows at
       6 V miss in neg_vdd at every corner (up to 7.505 V) and in pos_vss at ss (6.319 V), and
       both stand on ``signoff/pending``.
     - The ``hbm_rail_*`` and ``hbm_pad_*`` rows of ``signoff run signoff/esd_pad.toml``,
       ``tests/test_esd_hbm.py``, the bridged-timer line of the HBM section of
       ``doc/esd_pad.md``.
   * - G2
     - The kit pad's study stopped each run at 900 s of wall clock, so which events finished
       depended on the machine, and figures printed before the stop were shown as results. Two
       came from transients that ngspice had given up on (9.63 V at ss after 0.23 ns, and 17.8 V
       with the supply pad at tt).
     - medium
     - Study transients are limited by a count of time points (``stop after`` before each
       transient, ``novwind.sim.run_counted``). A transient that stops short of its end time is
       reported unfinished with its count and the time it reached, and its figures are dropped.
       The wall-clock limit is only a hang guard, which fails the run. At 10000 points, 3 of the
       kit study's 12 events finish.
     - ``tests/test_sim_count.py``, ``studies/esd_pad_kit.txt``.
   * - G3
     - A random draw of sixteen changes to the pad's schematic, judged by every esd_pad row at
       tt, ss and ff and by the own esd check, let seven through. The HBM bench catches one, the
       timer with 7 of 10 segments bridged. A drop of 6 vias in one crossing of both transformer
       coils breaks no row.
     - medium
     - The other four pad changes and the via drop are cases in ``tests/cases/draw`` run beside
       the clean design, each on ``signoff/pending`` with the figure that moved and why no row
       sees it. Halving the first inverter's nmos fails ramp_trigger only at ff, 125 C, 3.0 V,
       wcs (2.26 mA), outside the locked corners. The timer changes raise the HBM rail after the
       gate falls (3.68 V at ss) but not its peak. The via drop raises R_DC by 3.5 % (thick) to
       7.1 % (thin), and no row bounds R_DC.
     - ``studies/esd_pad_draw.txt`` (run of 2026-12-25 13:41 UTC), ``tests/test_draw.py``, the
       ``missing:esd_pad:draw/*`` and ``missing:fst:draw/via_drop_both`` rows of
       ``signoff/pending``.
   * - G4
     - ``novwind/checks/esd.py`` read the drain-breakdown bound through
       ``novwind/model/stack.py``, an import from the checks up into the model.
     - low
     - The reading of the process specification (its pages, section headings and rows) moved
       to ``novwind/process_spec.py`` beside the kit module. The model, the checks, the blocks
       and the extraction read it from there. The transformer's outputs did not change.
     - ``tests/test_layering.py``, the byte-identity tests of the transformer.


Review of the pad's extraction
------------------------------

A seeded random draw of sixteen layout changes to the built GDS (a score, outside CI) judged the
pad's extraction and the mux's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The pad's extraction refused any GDS that was not the generator's output, built its
       resistor network from the design file and copied its devices from the schematic, so only
       the wiring capacitance read the drawing. A GDS with 21 contacts and 7 Via1 gone from three
       strips of one clamp unit passed every check.
     - high
     - The extraction reads the GDS alone. The devices are those of the kit's KLayout LVS deck,
       finger by finger, and the PAD, VDD and VSS wiring is KLayout's resistance extractor over
       the drawn metals, vias and contacts, down to every contact. The guard is gone. The drawn
       1 A path now reads 0.573 ohm at wcs and 125 C against the hand sum's 0.3635, which leaves
       out the PCells' metal, the contacts and Via1.
     - ``tests/test_esd_extract.py`` (the strap, the cuts under the anodes and the path against
       hand sums), ``studies/esd_pad_network.txt``, ``signoff run signoff/esd_pad.toml``.
   * - E2
     - Where ``make build/extract/esd_pad.spice`` failed, the previous netlist stayed and
       signoff simulated it.
     - medium
     - Every rule that writes a file removes it first, the pad's drawing rule removes the
       extraction too, and ``.DELETE_ON_ERROR`` is set.
     - ``tests/test_make.py``.
   * - E3
     - The contact drop of E1 moves no row on the new extraction either: the strip's own
       resistance from VDD rises by a quarter, the clamp unit's by 0.03 %.
     - medium
     - No row bounds a finger's contacts. The change is a case and stands on
       ``signoff/pending`` with its figures.
     - ``tests/cases/draw/layout_cases.toml``, ``tests/test_draw_cases.py``,
       ``tests/test_esd_extract.py``, ``missing:esd_pad:draw/contact_drop``.
   * - E4
     - cal_mux with the Metal3 landing of gate A's via stack deleted passes signoff's lvs, which
       runs on Magic's extraction.
     - medium
     - The kit's DRC and LVS fail it, and so does signoff's drc. The case is kept, and the
       doc's table of what each check sees records signoff's lvs passing it.
     - ``tests/test_draw_cases.py``, the layout-changes section of ``doc/esd_pad.md``.
   * - E5
     - cal_mux's ron bench gave no value on a copy with OUT's Metal3 cut (a division error),
       and signoff only noted the missing stretch figure.
     - medium
     - Both mux benches stop with an error when a figure is missing or not finite. signoff
       still only notes a void run of a stretch row, and both ron rows are stretch rows.
     - ``tests/test_cal_mux.py`` (open and shorted stand-ins).


Review of the pad's documents
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The rail rows claimed any 2 kV discharge; a 2 ns rise passes 5.3 V at ss. No document
       bounded the VDD ramp.
     - medium
     - The documents name the 8.6 ns network and the 20 us ramp.
     - ``doc/esd_pad.md``, the datasheet.

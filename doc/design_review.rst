Design review
=============

The plan of novwind was reviewed once before any design work, for ordinary operation, for
limits and errors, and for budgets. A second review of the plan followed later. This table
keeps every finding of both, with the case that fails, how serious it is, what was done about
it and the test or run that now covers it. Where the part a finding concerns is not drawn or
written yet, the row says so and the part stands on ``signoff/pending``.

Only fst (the transformer) is built so far. esd_pad, cal_mux, the fst model, the rf bench, the
least-area search and the views are not.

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
       signoff/fst.toml``.
   * - O2
     - Wheeler's formula sees only n, OD and ID, which both coils share, so a coil 2 with a
       lead 2 % of L longer still shows no L mismatch.
     - high
     - Not built yet. The model must add each coil's own Neumann lead and underpass
       inductance and take the mismatch from each coil's whole Neumann sum. The Neumann
       integration itself exists (``novwind.model.neumann``).
     - ``test_neumann.py`` for the integration only. The lengthened-lead copy waits for the
       model (``missing:fst:model``).
   * - O3
     - A magnitude formula for k passes a secondary wound the other way.
     - high
     - Not built yet. k will be signed, from Im Z21 of the transformer two-port, and its
       sign must equal that of the Neumann M.
     - ``test_reversing_a_coil_flips_the_mutual`` checks the Neumann sign. The extraction
       and its known-K netlist wait for the rf bench (``missing:fst:bench/rf``).
   * - O4
     - ESD diodes sized for 1 A need 35 to 44 pF, about 100 times the pad budget.
     - high
     - Not built yet (esd_pad). The diodes will be sized from the capacitance budget.
     - ``esd_pad:*`` on the pending list.
   * - O5
     - The clamp's RC window had no width, so the spread of rppd and cap_cmim always misses
       it.
     - high
     - Not built yet (esd_pad). The locked limits now hold the ramp_trigger row.
     - ``esd_pad:*`` on the pending list.
   * - L1
     - A configuration with only stretch rows cannot pass signoff's spec check.
     - high
     - Binding rows were added to the locked limits of esd_pad and cal_mux. For fst, the run
       shows the spec check working with its binding rows (width and height pass).
     - ``signoff run signoff/fst.toml``. esd_pad and cal_mux wait (``esd_pad:*``,
       ``cal_mux:*``).
   * - L2
     - A fault judged by a stretch row never turns an item from pass to fail.
     - high
     - Not built yet. clamp_narrow will be a command fault running an own esd check.
     - ``missing:esd_pad:fault/clamp_narrow``.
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
     - 45-degree edges come from offset lines snapped outward on the 5 nm grid, and via
       stacks sit on axis-aligned sides only. The search, its margin and its re-check of the
       drawn point are not built yet.
     - ``test_45_degree_width_and_space_hold_the_rule_at_several_radii``,
       ``test_per_segment_rounding_would_break_the_rule``,
       ``test_via_stacks_sit_on_axis_aligned_sides_only``. The search waits
       (``missing:fst:search``).
   * - L5
     - The rule source lacked TM2.bR, so a coil of 6 um lines at 2 um over 60 um runs would
       pass the generator and fail the kit's DRC.
     - medium
     - Rules are read from the DRC deck's own JSON. The design keeps W under 5 um on every
       side (4.992 um on 45-degree sides) with S of 3 um, and an own klayout.db measurement
       checks TM2.bR on the drawn coil.
     - ``test_wide_topmetal2_rule_comes_from_the_deck_json``,
       ``test_drawn_topmetal2_keeps_the_wide_line_space``,
       ``test_wide_line_measurement_just_inside_and_just_past_the_rule``, kit DRC in
       ``signoff run signoff/fst.toml``.
   * - B1
     - L read from Y11 of the transformer two-port is that of a shorted secondary and reads
       a third of the true L.
     - high
     - Not built yet. L, Q and SRF will come from each coil as its own two-port with the
       other floating.
     - ``missing:fst:bench/rf``.
   * - B2
     - A clamp sized from on-resistance is about 3.7 times too narrow, because it saturates.
     - high
     - Not built yet (esd_pad).
     - ``esd_pad:*``.
   * - B3
     - The mux's R_on peaks near 2.0 V rather than at mid-rail, and the width that meets
       50 ohm puts about 1.4 pF on IN_A.
     - medium
     - Not built yet (cal_mux).
     - ``cal_mux:*``.
   * - B4
     - The clamp-width fault was missing (as L2).
     - medium
     - Not built yet, as L2.
     - ``missing:esd_pad:fault/clamp_narrow``.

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
       is small and does not yet include the crossings and leads as drawn. The model, the rf bench and the
       search will take K from the Neumann M over sqrt(L1 L2) at each stack corner, never
       from the formula. They are not built yet.
     - The run of ``studies/coupling_neumann.py`` recorded in
       ``studies/coupling_neumann.txt``. ``fst:spec:coupling`` and
       ``missing:fst:model/k_from_neumann`` on the pending list.

Neither figure above comes from the drawn GDS yet. Both come from ideal centre lines of the
planned geometry at each stack corner, with the loop columns of the same study (coaxial
circles, Maxwell's formula) as the second calculation. At the points quoted they agree within
0.011 in k.

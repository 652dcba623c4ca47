==================================================
Design review: findings and what shows each fix
==================================================

1. Scope
========

This document maps each finding of the design review of the plan to the test or run that shows its
fix. The findings are those of *kappa-slice: design review of the plan*, which reviews *kappa-slice:
architecture*. They are findings F1 to F15 of the first review, cases S1 to S3 of the second review, R1
to R3 of the review of revision 3, R4 to R8 of the review of revision 4, M1 to M5 measured on the drawn
ks_sablxor2, and R9 to R13 of the review of revision 5. Section 8 gives faults found in the library
after those reviews.

Each row gives the finding in a line and the test or run that shows the fix holds. Where the fix is not
made yet, the row gives the step of the plan (architecture section 14, revision 5) that will bring it.
"Step 1" is the rule table, the template, ks_tap and ks_inv_2.

A test is named by its pytest path and name. A name that begins with ``::`` is in the test file named
last before it. Where a row gives a measured figure, it names the run report that the figure was taken
from.

2. First review
===============

The table below gives findings F1 to F15 of the first review and what shows each fix.

.. list-table:: First review: findings F1 to F15
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - F1
     - A fault's copy rebuilt nothing that its check reads. There was no ``gds`` target, and benches
       read ``build/extracted``.
     - ``make gds`` draws GDS, LEF, CDL and Verilog of every cell and the site and technology LEF, and
       nothing else (Makefile, target ``gds``).
       ``tests/test_spec_names.py::test_gds_target_serves_a_closed_fault`` reads the Makefile's targets
       and finds ``gds`` for the fault ``sablxor2_no_balance``. From the first bench on (``state_c2``,
       step 3), benches take their devices from signoff and never from ``build/extracted``. A deck
       names its cells, and a command bench reads ``$SIGNOFF_NETLIST``. The first fault,
       ``sablxor2_no_balance``, came with step 5, and its build is ``make gds``.
       ``signoff run signoff/kslib.toml --only faults`` rebuilds and extracts the copy and catches the
       fault on ``spec:sablxor2_nsd`` (``runs/energy-sablxor2.md``, section 3).
   * - F2
     - The state test could not see a cut feedback.
     - Step 3 (ks_c2) brings the fix, and ks_c2p comes with step 18. The held node is the internal net
       ``state`` (S1). The bench ``state_c2`` (``benches/state_c2.sp``) starts ``state`` a quarter of
       the supply off its rail (an .ic) in each held state, so a cut feedback shows. On the schematic,
       ``tests/test_c2.py::test_state_bench_holds_on_the_schematic`` requires that ``signoff sim
       signoff/kslib.toml state_c2 --schematic`` gives held = 1 at tt and ss.
       ``tests/test_c2.py::test_state_bench_sees_a_cut_keeper`` requires that a copy with the drains of
       MPK and MNK moved off ``state`` gives held = 0 at tt and ss. On the extraction, inside
       ``signoff run``, spec row ``c2_state`` passes (held = 1 at tt and ss). ``runs/state-c2.md``
       gives each case's end values, schematic and extracted, real and cut.
   * - F3
     - Removing the balancing transistor might not move NSD.
     - Step 4 (the energy method) brings the fix. MBAL is the always-on nfet ``XMBAL dx VPWR dy`` in
       ``cells/ks_sablxor2.spice`` (``tests/test_energy.py::test_mbal_in_schematic``).
       ``runs/energy-schematic.md`` gives ``signoff sim signoff/kslib.toml energy_sablxor2_dc
       --schematic`` at tt and ss, with MBAL and on a copy without it (``tests/nombal.py`` applies
       ``tests/study/sablxor2_no_mbal.patch``). With MBAL, NSD is 0.0017% (tt) and 0.0022% (ss).
       Without MBAL, NSD is 0.41% and 0.42%, and NED 1.36% and 1.58%. So on the schematic the copy
       without MBAL passes the earlier binding rows (NSD 0.5%, NED 2.0%), against the review's probe
       (0.7 to 0.8%). Revision 4 of the plan set the rows at NSD 0.2% and NED 0.5%, so on the
       schematic the copy now fails sablxor2_nsd.
       ``tests/test_energy.py::test_no_mbal_copy_fails_nsd_limit`` reads the limit from
       ``signoff/kslib.limits.toml`` and passes. ``::test_no_mbal_copy_is_less_flat`` passes, with
       more than ten times the cell's NSD at tt. On the drawn cell (step 5), ``signoff run
       signoff/kslib.toml --only faults`` catches the planted fault ``sablxor2_no_balance`` on
       sablxor2_nsd. Its patch, ``tests/faults/sablxor2_no_balance.patch``, removes MBAL from
       schematic and drawing (``tests/test_faults.py::test_no_balance_patch_removes_mbal``). After
       extraction the fault gives NSD 0.71% and 0.80%, against 0.10% and 0.16% for the cell
       (``runs/energy-sablxor2.md``).
   * - F4
     - ``access`` could not count pins on special nets.
     - Step 13 brings the fix. ``access`` counts on placed databases where every signal net is
       regular, on both sides of ``compare``, and a test checks that the SABL data pins are among
       those counted. Step 12 writes the slice's signal nets as regular ROUTED nets. The routed block
       of step 7 has no special nets but VPWR and VGND (``scripts/allcells.tcl``).
   * - F5
     - SABL's ``legal`` forbade the spacer.
     - Step 4 brings the fix. ``[[cell]] ks_sablxor2`` in ``signoff/kslib.toml`` carries
       ``precharge = "!CLK"`` and ``legal = "!(A & A_N) & !(B & B_N)"``.
       ``tests/test_energy.py::test_sabl_keys_allow_the_spacer`` requires that the spacer (0,0) is
       legal and (1,1) is not, and that every input state of the energy bench, at every instant, is
       legal. ``::test_dual_rail_never_one_one_and_values_in_evaluation`` requires that the bench
       drives the spacer in precharge and the value 1 ns after CLK rises. Step 6 characterises
       ks_sablxor2 under the same protocol. Its cell module names ``PRECHARGE = "!CLK"`` and the same
       ``LEGAL``, and every vector that the characteriser simulates is legal
       (``tests/test_precharged.py::test_no_illegal_vector_is_simulated``). A side state with
       A = A_N = 1 is refused before ngspice starts
       (``::test_illegal_vector_refused_before_any_run``). In ``signoff run``, the logic, liberty and
       arcs checks pass every ks_sablxor2 item at tt and ss under these keys. ks_sablnand2 comes with
       step 15.
   * - F6
     - A locked figure that no bench printed.
     - ``tests/test_spec_names.py::test_project_names_every_figure_and_target`` requires that every
       figure of the locked limits has its ``[[bench]]`` or its spec row open, and that every fault's
       ``make`` target exists or the fault is open. A misspelt figure and a misspelt target each fail,
       in ``tests/test_spec_names.py::test_misspelt_figure_fails`` and
       ``tests/test_spec_names.py::test_misspelt_target_fails``.
   * - F7
     - One pending pattern covered two cells.
     - ``signoff/pending`` kept the locked rows ``ks_c2`` and ``ks_c2/*`` for drc, lvs, pex, lef,
       original, logic, liberty and arcs, and ``ks_c2`` for abutment. Step 3 dropped all of them and
       ``kslib:spec:c2_state``, once every ks_c2 item of those checks passed in ``signoff run
       signoff/kslib.toml``. Every ``ks_c2p*`` row stays. Step 5 dropped the ks_sablxor2 rows of drc,
       lvs, pex, lef, original and abutment, the rows sablxor2_nsd and sablxor2_ned and the fault row
       sablxor2_no_balance. Step 6 dropped ks_sablxor2's logic, liberty and arcs rows, once every
       ks_sablxor2 item of those checks passed. Step 7 replaced the locked row ``kslib:routed`` by one
       row for each cell not yet drawn and the row ``kslib:routed:uses/ks_sablxor2``, so the routed
       block's ``lvs``, ``drc`` and ``uses`` items of every other drawn cell gate CI. Item
       ``lock:pending`` passes.
   * - F8
     - Benches holding cells from later steps voided their own figures.
     - There is one bench per SABL cell. ``energy_sablxor2_dc`` (step 4) is a command bench with
       ``cell = "ks_sablxor2"`` alone. ks_sablxor2's schematic landed before its drawing, so
       ``signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic`` gives its figures now
       (``runs/energy-schematic.md``), and
       ``tests/test_energy.py::test_signoff_sim_schematic_meets_rows`` runs it at tt and ss in every
       ``make test``. Since step 5, ``signoff run`` runs the bench on the drawn cell's extraction and
       passes the rows sablxor2_nsd and sablxor2_ned. The ``_pc`` benches come with the power clock
       in step 8, and ``energy_sablnand2_dc`` with ks_sablnand2 in step 15. ``energy_xor_*`` and
       ``energy_nand_*`` wait for all their cells, in steps 16 and 17.
   * - F9
     - The first steps were several issues each.
     - The steps of architecture section 14 are one issue each. Steps 1, 2 (the characteriser), 3
       (ks_c2), 4 (the energy method), 5 (ks_sablxor2 drawn), 6 (Liberty of precharged cells) and 7
       (the routed block) each landed alone. The house-style repair that followed step 5 landed alone
       too.
   * - F10
     - The slice's default routing stalls the router.
     - Step 12 brings the fix for the slice, which routes every net itself and writes regular ROUTED
       nets, with no SPECIALNETS and no FIXED. In step 14, both columns of ``compare`` count
       violations with the kit's KLayout deck (R6). The routed block of step 7 is routed by drt,
       with no FIXED wires. Its openroad call has the count limit ``-droute_end_iter 64``, and its
       openroad and klayout calls each have a time-out of 1200 s that fails with the log named
       (``src/kappa_slice/block.py``). ``tests/test_block.py::test_tcl_error_fails`` and
       ``::test_pin_without_access_names_drt_0073`` require that a failing run ends with one line and
       leaves no ``allcells.odb`` or ``allcells.gds``.
   * - F11
     - Liberty was costed ten times low, and CI re-made it.
     - Step 2 (the characteriser) brings the fix. ``make lib`` writes ``lib/kslib__tt_025C_1v80.lib``
       and ``lib/kslib__ss_100C_1v60.lib``, which are committed and named by the corners in
       ``signoff/kslib.toml``. ``make test`` and ``.ci/run`` call ``make gds`` and never ``make lib``
       (Makefile). In every run, signoff's arcs check simulates the committed tables again on a fresh
       extraction. At 7adb9cb, 60 of its 80 items passed, those of ks_inv_2 and ks_c2 at tt and ss
       (``runs/ci-time.md``, section 1.4). Each arc's grid runs in one ngspice session with ``destroy
       all`` after every transient (``characterise.arc_deck``).
       ``tests/test_characterise.py::test_unchanged_cell_is_kept`` requires that a cell whose
       schematic, drawing and characteriser are unchanged is kept from the committed Liberty without a
       simulation, and that a changed schematic makes it stale.
       ``tests/test_datasheet.py::test_committed_datasheet_follows_lib`` fails a committed datasheet
       that lib/ has moved past. As measured, ks_inv_2 takes 24.4 s at tt and 21.3 s at ss, of which
       about 6.6 s a session is the model load, and ks_sablxor2 takes 433 s at tt and 485 s at ss.
       Extrapolated to twelve cells from these, characterisation takes 35 to 80 CPU minutes
       (``runs/ci-time.md``, section 2, Characterisation). The precharged tables are checked against
       runs that share no code with the characteriser. ``tests/test_sablxor2_crosscheck.py`` compares
       CLK to X at one grid point with its own deck, and the data arcs' evaluation energy with the
       16-transition bench's supply integral over the evaluation.
   * - F12
     - Fault rebuilds were unbounded.
     - ``make gds`` draws only, with no Liberty and no extraction. In the fault copy of the run at
       d6f6d9b it took 2.7 s for the four cells (``runs/ci-time.md``, section 1.2). ``make allcells``
       (step 7) needs only ``make gds`` (Makefile), and ``slice`` (step 12) will need only GDS and
       LEF. ``runs/ci-time.md`` times the first fault copy,
       ``sablxor2_no_balance``, through its patch, ``make gds``, extraction and the energy bench at tt
       and ss.
   * - F13
     - The abutment check's cost was unknown.
     - ``runs/ci-time.md``, section 1.6, gives the abutment check from its report at each landing.
       With three row cells at 7adb9cb it found 21 side-by-side junctions in 7 rows (item
       ``rows_5.44um``) and took 11 s on 8 cores and 20 s on 2 cores. Twelve row cells, extrapolated
       and not measured, give about 360 junctions and at most about 3 minutes on 8 cores and 6 on 2.
       The real figure is measured at each landing that adds a row cell.
   * - F14
     - The 0.36 um nfet is legal under areaid.sc but is extracted as special_nfet_01v8, and it has no
       nfet_01v8 bin.
     - ``rules/t16.py`` holds ``nfet_w_min_sc = 0.36`` and ``nfet_w_min_used = 0.42`` with their
       sources. ``tests/test_rules.py::test_nfet_w_min_sc_source`` checks the first against
       sky130A.tech, and ``tests/test_rules.py::test_nfet_w_min_used_source`` the second against
       libs.tech/combined. ``tests/test_cells.py::test_nfet_width_floor`` requires that the generator
       refuses W = 0.415 um and takes 0.42 um. ``tests/test_bins.py::test_every_cell_size_has_a_bin``
       requires that every size of every schematic simulates at tt and ss.
       ``tests/test_bins.py::test_under_floor_nfet_has_no_bin`` requires that nfet_01v8 at
       W = 0.36 um reports no bin at both corners.
   * - F15
     - Smaller corrections.
     - li1.pin 67/16 and li1.label 67/5 are in ``rules/t16.py`` ``LAYERS``, checked against
       sky130A.tech's calma lines by ``tests/test_rules.py::test_layer_pair`` (``[li1.pin]``,
       ``[li1.label]``). ks_c2p's function (Y rises on A and B, falls on not B) comes with step 18.
       Pair match on ``$SIGNOFF_NETLIST`` comes with step 13, and ``TMPDIR=/tmp`` for ``compare``
       with step 14.

3. Second review
================

The cases of the second review were found by reading the plan and were filed as an issue after the
first landing. Each holds for revision 2, and revision 3 takes the fix. The reviewer simulated none of
them. S1 is simulated in this project for ks_c2 (step 3). S2 and S3 wait for the slice (step 12), whose
rows (xorkey4, ``kslib:spec:xorkey4_pairs``) stay on ``signoff/pending`` until then, as do the ks_c2p
rows and ``kslib:spec:c2p_state``.

The table below gives cases S1 to S3 and what shows each fix.

.. list-table:: Second review: cases S1 to S3
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - S1
     - A C-element's held node is its output Y. A routed neighbour with 6 fF of coupling to DONE
       (2 fF to ground, about 1.1 fF of the cell's own) kicks DONE by 1.8 V x 6/9.1 = 1.2 V, past the
       keeper's trip point, while the 2 fF state rows still pass.
     - Step 3 (ks_c2) brings the fix, and ks_c2p comes with step 18. ``cells/ks_c2.spice`` holds the
       state on ``state`` by the loop MPI/MNI, MPK/MNK wholly inside the cell, and drives Y by its own
       inverter MPO/MNO. ``tests/test_cells.py::test_c2_state_labelled_not_a_pin`` requires that
       ``state`` is an li1 label in the top cell and no pin, and ``signoff extract`` keeps the name.
       The bench's rows b kick Y through 6 fF against its level. ``state`` moves by 0.022 V at most at
       tt and ss on the schematic and by 0.014 V on the extraction, and Y comes back
       (``runs/state-c2.md``). Spec row ``c2_state`` passes in ``signoff run``.
   * - S2
     - With DONE_IN tied high, DONE sticks at 1 after the first evaluation, because in precharge each
       C-element sees (0, 1) and holds. Tied low, DONE never rises.
     - Step 12 brings the fix. DONE_IN returns to 0 in every precharge. A lone or first slice takes it
       from CLK, joined outside the slice (R2). A two-cycle slice test with different data requires
       that DONE falls in each precharge and rises only after every X/Y pair is valid.
   * - S3
     - The slice has no metal joining its VPWR rails (or its VGND rails) and no supply pins. Abutment
       shares a rail between two rows but joins no rail to the next of its net, and the block LEF had
       pins only on met3 and met2. Extraction that joins by label name passes LVS on a block that
       cannot be powered.
     - Step 12 brings the fix. Vertical met4 VPWR and VGND straps, at least two of each, have via
       stacks (mcon, via, via2, via3) to every rail and are written as power and ground pins in the
       DEF and the block LEF. A project check extracts the slice's GDS with labels only on the strap
       pins and requires one VPWR and one VGND net touching every rail, so a supply joined only by
       name fails.

4. Review of revision 3
=======================

One reader reviewed what revision 3 changed, which was the C-element's held node, DONE_IN, the
supplies and the order of work. The review found three serious faults, and revision 3 takes each fix.
The table below gives R1 to R3 and what shows each fix.

.. list-table:: Review of revision 3: R1 to R3
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - R1
     - The probed keepers are 0.42/1.0 um (W/L), but the generator drew every gate at L = 0.15 um on
       the 0.46 um poly pitch. A 0.42/0.15 um keeper wins against the 0.84/0.15 um series pfets.
     - Step 3 (ks_c2) brings the fix. The keeper MPK/MNK is 0.42/1.0 um, drawn by
       ``draw.diffusion_row`` with a long gate on ``draw.long_gate_pitch`` (1.28 um needed, 1.38 um
       drawn, three sites). The drawing is tested by
       ``tests/test_cells.py::test_c2_keeper_pitch_and_offset`` and
       ``::test_long_gate_moves_away_from_step``. A series stack of minimum devices needs about seven
       0.15 um gates for the same 1.0 um, about 3 um on the 0.46 um pitch (counted, not drawn), which
       is more than the 1.38 um of the long gate. ``tests/test_c2.py::test_switching_schematic`` and
       ``::test_switching_extracted`` run the switching test ``benches/switch_c2.sp`` and pass at tt
       and ss. Y follows the second input within 1 ns and holds after the first, in both orders.
       ``::test_switching_short_keeper_fails`` fails the same bench at tt and ss on a copy with the
       keeper at 0.42/0.15 um. ks_c2p keeps the same two tests at step 18.
   * - R2
     - DONE_IN joined to CLK inside the slice breaks logic or LVS, because signoff's logic check drives
       every port of xorkey4 freely.
     - Step 12 brings the fix. DONE_IN stays a true port in layout, schematic and Verilog, and benches
       and a parent tie it to CLK. xorkey4's entry in ``signoff/kslib.toml`` carries
       ``precharge = "!CLK"`` and
       ``legal = "!(DONE_IN ^ CLK) & !(D[0] & D_N[0]) & !(K[0] & K_N[0]) & ..."`` over all eight
       pairs.
   * - R3
     - Equal length on adjacent tracks does not match a pair within 2%. Sidewall coupling on met3 is
       about 0.1 fF/um at the 0.38 um gap, so about 1 um of one-sided neighbour is 2% of a pair net of
       a few fF.
     - In ks_sablxor2 (step 5) the pin pairs (A, A_N), (B, B_N) and (X, Y) sit on adjacent li1 tracks
       with equal spans, mirrored about the cell's axis, and each pin's outer neighbour is alike on
       both halves. ``src/kappa_slice/pairs.py`` gives each pair's wiring capacitance and mismatch
       from the extraction (``tests/test_pairs.py``, on a hand netlist with either net larger).
       ``src/kappa_slice/symmetry.py`` gives each pair's drawn li1, poly and diffusion area
       (``tests/test_symmetry.py``, where a copy with one sx li1 stub 0.1 um longer fails). Three
       pair/layer cases differ and are listed misses in ``tests/misses.md``. They are dx/dy li1 at
       their crossing, and A/A_N li1 and poly, which the mirror does not swap. Step 12 routes both
       rails of a slice's pair with the same surroundings over their whole run (shield, D, D_N,
       shield, K, K_N, shield, and the same for X, Y) and with the same crossings. In step 13,
       ``pairs.py`` names the neighbour nets behind each difference, and the clean slice passes
       ``pairs_xorkey4`` before the long-false-rail fault lands.

5. Review of revision 4
=======================

One reader reviewed ks_sablxor2's limits, the routed block and the budgets. R4, R6 and R7 are serious,
and R5 and R8 minor. Revision 4 takes each fix. The table below gives R4 to R8 and what shows each fix.

.. list-table:: Review of revision 4: R4 to R8
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - R4
     - A mirror does not balance the input pair that it leaves in place. A coupled 0.05 fF to sx and
       sy with nothing on A_N fails both rows.
     - Step 5 brought the fix. A carries a met1 line and a stub up the axis so that A
       and A_N couple alike to sx + sy and X + Y (``src/kappa_slice/cells/sablxor2.py``).
       ``kappa-slice pairs ks_sablxor2`` prints each rail's coupling and exits 2 past 0.01 fF.
       ``tests/test_pairs.py::test_input_rails_couple_alike`` passes on the extraction, where A and
       A_N couple 0.0633 and 0.0687 fF to sx + sy, and 0 and 0.0034 fF to X + Y.
       ``::test_added_a_to_sx_is_caught`` fails a copy with 0.05 fF added between A and sx.
       ``::test_rail_limit`` takes cases just inside and just past 0.01 fF with either rail heavier.
       ``runs/energy-sablxor2.md``, section 2, gives the rails' couplings.
   * - R5
     - Mismatches on one half add. sx and X each 0.03 fF larger give 0.27%.
     - Step 5 brought the fix, and the budget is taken on the whole cell after
       extraction. sx/sy differ by 0.4% (0.012 fF) and X/Y by 0.05%. ``signoff run`` passes
       sablxor2_nsd and sablxor2_ned at tt and ss, with NSD 0.10% and 0.16% and NED 0.32% and 0.47%
       (``runs/energy-sablxor2.md``).
   * - R6
     - OpenROAD 26Q2 has no ``check_drc``.
     - Steps 12 and 14 bring the fix. Both columns of ``compare`` count violations by rule with the
       kit's KLayout deck on each final GDS. This is tested on a copy with one planted met2 spacing
       error. The routed block of step 7 calls no ``check_drc``. Its detailed-route violations are
       read from drt's own report (``block.drt_violations``), whose count must agree with drt's log,
       and signoff's routed check runs the kit's KLayout deck and Magic on its GDS.
   * - R7
     - The CI budget was twice the requirement.
     - ``runs/ci-time.md`` records every landing's ``.ci/run`` time against the 60-minute limit and
       the targets of 20 minutes on 8 cores and 45 on 2.
   * - R8
     - The power-clock rows could not see a missing MBAL.
     - sablxor2_nsd_pc and sablxor2_ned_pc are 0.2% and 0.5%. ``signoff sim signoff/kslib.toml
       energy_sablxor2_pc --schematic`` on a copy without MBAL (``tests/study/sablxor2_no_mbal.patch``)
       gives NSD over 0.2% at tt and ss, and on the schematic with MBAL NSD within it. Both are held
       by ``tests/test_energy.py::test_powerclock_no_mbal_copy_fails_nsd_row`` and
       ``test_powerclock_schematic_meets_rows``. ``runs/energy-powerclock.md`` gives the figures of
       the schematic and the extraction, each with and without MBAL, in both modes.

6. Measured on the drawn ks_sablxor2
====================================

The fourth review measured the drawn ks_sablxor2 with decks of its own and turned what it found into
revision 5. M1 is serious, M3 and M4 set work for later steps, and M2 and M5 change reports only. The
table below gives M1 to M5 and what shows each fix.

.. list-table:: Measured on the drawn ks_sablxor2: M1 to M5
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - M1
     - A carries 0.78 fF of wiring and A_N 1.82 fF, so a ks_sablxor2 that drives another's A and A_N
       has NSD 3.4% and NED 8.3% at tt.
     - Steps 9 and 10 bring the fix. Step 9 draws ks_sablxor2 again with every rail pair alike in
       wiring and pin capacitance, and step 10 brings the bench ``pairs_cells`` for the row
       ``cells_pairs``, which stays on ``signoff/pending`` until then.
   * - M2
     - NED at ss passes by the window's phase. The bench's windows start the closing edges at the
       boundary and give 0.467%, and windows that end them there give 0.514%.
     - The bench keeps the plan's phase, and no limit or phase has moved. Each table that
       ``kappa-slice energy`` prints states its window in a line of its own
       (``tests/test_energy.py::test_good_log_gives_table`` and
       ``test_powerclock_table_states_supply_and_window``), and
       ``runs/energy-schematic.md``, ``runs/energy-sablxor2.md`` and ``runs/energy-powerclock.md``
       state it in their text.
   * - M3
     - The drawn cell is over both power-clock rows on a held-out deck (NSD 0.21% and NED 0.78% at
       tt).
     - Step 8 measured it, and step 9 brings the fix. ``signoff sim signoff/kslib.toml
       energy_sablxor2_pc`` gives NSD 0.213% and NED 0.787% at tt, and 0.206% and 0.742% at ss.
       ``runs/energy-powerclock.md`` names what is behind it. The present and the previous value
       of A set most of the spread, and a copy of the extraction without the six capacitors between
       A or A_N and the floating nodes u, v and cm meets both rows at tt and ss. sablxor2_nsd_pc and
       sablxor2_ned_pc stay on ``signoff/pending`` with these figures until step 9 draws the cell
       again.
   * - M4
     - A plain enhanced SABL NAND misses its own row on the schematic (NSD 0.54% at tt).
     - Step 15 brings the fix, with a study of balancing devices before ks_sablnand2 is drawn. Its
       rows stay on ``signoff/pending`` until then.
   * - M5
     - With local mismatch (tt_mm, 24 seeds) the drawn cell's median NSD is 0.70%.
     - No fix is made before the first release. The nominal rows judge the systematic balance only.

7. Review of revision 5
=======================

One reader worked cases through revision 5 and the first drafts of its issues. R9 to R12 are serious
and R13 minor. The table below gives R9 to R13 and what shows each fix.

.. list-table:: Review of revision 5: R9 to R13
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - R9
     - ks_sablxor2's pins have no access point. Its data and output pins are li1 stubs that each
       cross one met1 track under other nets' met1, and detailed_route stops at DRT-0073.
     - Step 7 leaves ks_sablxor2 out of the routed block, by the list ``block.LEFT_OUT`` with its
       reason, under the pending row ``kslib:routed:uses/ks_sablxor2``. Built with ks_sablxor2,
       ``kappa-slice allcells --cells ks_tap,ks_inv_2,ks_c2,ks_sablxor2`` ends with
       ``[ERROR DRT-0073] No access point for sablxor2_0/A (ks_sablxor2).`` (``runs/allcells.md``,
       section 2). ``tests/test_block.py::test_pin_without_access_names_drt_0073`` lays met1 OBS
       over ks_inv_2's A pin in a copy of its LEF and requires the same line, naming the cell. The
       LEF writes each signal pin's own li1 and met1 as its PORT and only other nets' metal as OBS
       (``tests/test_lef.py::test_pin_writes_its_own_metal``). ks_inv_2's A pin spans the tracks
       at 1.87, 2.21 and 2.55 um (``tests/test_lef.py::test_inv_2_a_pin_spans_three_tracks``).
       Step 9 draws ks_sablxor2 again with every signal pin across three met1 tracks and brings the
       LEF test that counts them for every cell.
   * - R10
     - One command bench cannot see several cells, so ``pairs_cells`` over every dual-rail cell has
       no netlist for all but one.
     - Step 10 brings the fix, with a deck that instantiates every declaring cell and a test in
       which a second cell at 3% shows in ``worst_pct``.
   * - R11
     - The power clock after the slice forces a second redraw.
     - The order of work puts the power clock (step 8) before the one redraw (step 9), and both
       before the slice (step 12).
   * - R12
     - A coupling tolerance of 0.01 fF is looser than the NED margin at ss.
     - Step 9 brings the fix, at 0.003 fF. Until then ``kappa-slice pairs`` exits 2 past 0.01 fF
       (``tests/test_pairs.py::test_rail_limit``).
   * - R13
     - A delay hand check of C V / 2 I fails a buffer as good as the kit's buf_8.
     - The check is dropped from step 11. signoff's arcs check simulates every Liberty delay again.

8. Found after the reviews
==========================

The table below gives each fault found in the library after the reviews and what shows its fix.

.. list-table:: Faults found after the reviews
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - fault
     - test or run that shows the fix
   * - L1
     - ks_sablxor2's precharge delays at ss were up to 5.5% fast, taken after a 1 ns evaluation.
     - ``tests/test_sablxor2_crosscheck.py::test_precharge_after_evaluation`` simulates a 10 ns
       evaluation, and ``tests/test_precharged.py::test_inner_node_still_moving_fails`` checks settling.

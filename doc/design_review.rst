==================================================
Design review: findings and what shows each fix
==================================================

This table follows the design review of the plan (design-review.md beside architecture.md): findings
F1 to F15 of the first review, cases S1 to S3 of the second review, R1 to R3 of the review of
revision 3 and R4 to R8 of the review of revision 4. For each: the finding in a line, and the test or
run that shows the fix holds, or the step of the plan (architecture section 14, revision 4) that will
bring it. A test is named by its pytest
path and name. "Step 1" is the rule table, the template, ks_tap and ks_inv_2.

First review
============

.. list-table:: First review: findings F1 to F15
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - F1
     - A fault's copy rebuilt nothing that its check reads: no ``gds`` target, benches read
       ``build/extracted``.
     - ``make gds`` draws GDS, LEF, CDL and Verilog of every cell and the site and technology LEF, and
       nothing else (Makefile, target ``gds``). ``tests/test_spec_names.py::test_gds_target_serves_a_closed_fault``
       reads the Makefile's targets and finds ``gds`` for the fault ``sablxor2_no_balance``.
       Benches take their devices from signoff (cells by name in a deck, ``$SIGNOFF_NETLIST`` in a
       command bench), never from ``build/extracted``: from the first bench on (``state_c2``, step 3).
       The first fault, ``sablxor2_no_balance`` (step 5): its build is ``make gds``, and
       ``signoff run signoff/kslib.toml --only faults`` rebuilds and extracts the copy and catches it on
       ``spec:sablxor2_nsd`` (``runs/energy-sablxor2.md``, section 3).
   * - F2
     - The state test could not see a cut feedback.
     - Step 3 (ks_c2); ks_c2p comes with step 11. The held node is the internal net
       ``state`` (S1). The bench ``state_c2`` (``benches/state_c2.sp``) starts ``state`` a quarter of the
       supply off its rail (an .ic) in each held state, so a cut feedback shows. On the schematic:
       ``tests/test_c2.py::test_state_bench_holds_on_the_schematic`` (``signoff sim signoff/kslib.toml
       state_c2 --schematic`` gives held = 1 at tt and ss) and
       ``tests/test_c2.py::test_state_bench_sees_a_cut_keeper`` (a copy with the drains of MPK and MNK
       moved off ``state`` gives held = 0 at tt and ss). On the extraction, inside ``signoff run``:
       spec row ``c2_state`` passes (held = 1 at tt and ss). Each case's end values, schematic and
       extracted, real and cut: ``runs/state-c2.md``.
   * - F3
     - Removing the balancing transistor might not move NSD.
     - Step 4 (the energy method): MBAL is the always-on nfet ``XMBAL dx VPWR dy`` in
       ``cells/ks_sablxor2.spice`` (``tests/test_energy.py::test_mbal_in_schematic``).
       ``signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic`` at tt and ss, with MBAL and on
       a copy without it (``tests/nombal.py`` applies ``tests/study/sablxor2_no_mbal.patch``):
       ``runs/energy-schematic.md``. With MBAL, NSD 0.0017% (tt) and 0.0022% (ss); without, 0.41% and
       0.42%, NED 1.36% and 1.58%. So on the schematic the copy without MBAL passes the binding rows
       (NSD 0.5%, NED 2.0%), against the review's probe (0.7 to 0.8%):
       Revision 4 of the plan set the rows at NSD 0.2% and NED 0.5%, so on the schematic the copy now
       fails sablxor2_nsd: ``tests/test_energy.py::test_no_mbal_copy_fails_nsd_limit`` reads the limit
       from ``signoff/kslib.limits.toml`` and passes; ``::test_no_mbal_copy_is_less_flat`` passes (more
       than ten times the cell's NSD at tt). On the drawn cell (step 5) the planted fault
       ``sablxor2_no_balance`` (``tests/faults/sablxor2_no_balance.patch`` removes MBAL from schematic
       and drawing, ``tests/test_faults.py::test_no_balance_patch_removes_mbal``) is caught by
       ``signoff run signoff/kslib.toml --only faults`` on sablxor2_nsd: NSD 0.71% and 0.80% after
       extraction, against 0.10% and 0.16% for the cell (``runs/energy-sablxor2.md``).
   * - F4
     - ``access`` could not count pins on special nets.
     - Step 14: ``access`` counts on placed databases where every signal net is regular, on both sides
       of ``compare``; a test checks that the SABL data pins are among those counted. Step 13 writes
       the slice's signal nets as regular ROUTED nets.
   * - F5
     - SABL's ``legal`` forbade the spacer.
     - Step 4: ``[[cell]] ks_sablxor2`` in ``signoff/kslib.toml`` carries
       ``precharge = "!CLK"`` and ``legal = "!(A & A_N) & !(B & B_N)"``.
       ``tests/test_energy.py::test_sabl_keys_allow_the_spacer``: the spacer (0,0) is legal and (1,1)
       is not, and every input state of the energy bench, at every instant, is legal;
       ``::test_dual_rail_never_one_one_and_values_in_evaluation``: the bench drives the spacer in
       precharge and the value 1 ns after CLK rises. signoff's logic check of ks_sablxor2 under these
       keys, and Liberty with the same protocol: step 6. ks_sablnand2: step 8.
   * - F6
     - A locked figure that no bench printed.
     - ``tests/test_spec_names.py::test_project_names_every_figure_and_target``: every figure of the
       locked limits has its ``[[bench]]`` or its spec row open; every fault's ``make`` target exists or
       the fault is open. A misspelt figure and a misspelt target each fail:
       ``tests/test_spec_names.py::test_misspelt_figure_fails``,
       ``tests/test_spec_names.py::test_misspelt_target_fails``.
   * - F7
     - One pending pattern covered two cells.
     - ``signoff/pending`` kept the locked rows ``ks_c2`` and ``ks_c2/*`` for drc, lvs, pex, lef,
       original, logic, liberty and arcs, and ``ks_c2`` for abutment. Step 3 dropped all
       of them and ``kslib:spec:c2_state``, once every ks_c2 item of those checks passed in
       ``signoff run signoff/kslib.toml``; every ``ks_c2p*`` row stays. Step 5 dropped the
       ks_sablxor2 rows of drc, lvs, pex, lef, original and abutment, the rows sablxor2_nsd and
       sablxor2_ned and the fault row sablxor2_no_balance; its logic, liberty and arcs rows stay until the
       dynamic characteriser. Item ``lock:pending`` passes.
   * - F8
     - Benches holding cells from later steps voided their own figures.
     - One bench per SABL cell. ``energy_sablxor2_dc`` (step 4) is a command bench
       with ``cell = "ks_sablxor2"`` alone; ks_sablxor2's schematic landed before its drawing, so
       ``signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic`` gives its figures now
       (``runs/energy-schematic.md``) and
       ``tests/test_energy.py::test_signoff_sim_schematic_meets_rows`` runs it at tt and ss in every
       ``make test``. Since step 5 ``signoff run`` runs the bench on the drawn cell's extraction and
       passes the rows sablxor2_nsd and sablxor2_ned. The ``_pc`` benches with
       powerclock mode and ``energy_sablnand2_dc`` with ks_sablnand2: step 8. ``energy_xor_*`` and
       ``energy_nand_*`` wait for all their cells: steps 9 and 10.
   * - F9
     - The first steps were several issues each.
     - The steps of architecture section 14, one issue each. Steps 1, 2 (the characteriser) and 3
       (ks_c2) and 4 (the energy method) each landed alone; this landing is step 5 (ks_sablxor2
       drawn) alone.
   * - F10
     - The slice's default routing stalls the router.
     - Step 13: the slice routes every net itself and writes regular ROUTED nets (no SPECIALNETS, no
       FIXED); count limits and time-outs on every openroad, magic and klayout call. Step 15: drt's
       ``check_drc`` counts violations on both sides of ``compare``.
   * - F11
     - Liberty was costed ten times low, and CI re-made it.
     - Step 2 (the characteriser). ``make lib`` writes ``lib/kslib__tt_025C_1v80.lib``
       and ``lib/kslib__ss_100C_1v60.lib``, which are committed and named by the corners in
       ``signoff/kslib.toml``; ``make test`` and ``.ci/run`` call ``make gds`` and never ``make lib``
       (Makefile). signoff's arcs check simulates the committed tables again on a fresh extraction in
       every run: 30 items pass for ks_inv_2 at tt and ss (``runs/ci-time.md``). Each arc's grid runs in
       one ngspice session with ``destroy all`` after every transient (``characterise.arc_deck``).
       ``tests/test_characterise.py::test_unchanged_cell_is_kept``: a cell whose schematic, drawing and
       characteriser are unchanged is kept from the committed Liberty without a simulation, and a
       changed schematic makes it stale. Measured: ks_inv_2 takes 24.4 s at tt and 21.3 s at ss, of
       which about 6.6 s a session is the model load; extrapolated to twelve cells, 30 to 80 CPU
       minutes (``runs/ci-time.md``, section Characterisation).
   * - F12
     - Fault rebuilds were unbounded.
     - ``make gds`` draws only (no Liberty, no extraction): 1.1 s for ks_tap and ks_inv_2 on 8 cores at
       commit a8aa941 (``runs/ci-time.md``). ``allcells`` (step 7) and ``slice`` (step 13) need only
       GDS and LEF. The first fault copy, ``sablxor2_no_balance`` (patch, ``make gds``, extraction and
       the energy bench at tt and ss), is timed in ``runs/ci-time.md``.
   * - F13
     - The abutment check's cost was unknown.
     - ``runs/ci-time.md``: the abutment check with two row cells (ks_tap, ks_inv_2), from its report:
       10 side-by-side junctions in 6 rows (item ``rows_5.44um``), 9 s on 8 cores, 14 s on 2 cores.
       Twelve row cells, extrapolated and not measured: about 360 junctions, at most about 6 minutes on
       8 cores. The real figure is measured at each landing that adds a row cell.
   * - F14
     - The 0.36 um nfet: legal under areaid.sc but extracted as special_nfet_01v8, and no nfet_01v8
       bin.
     - ``rules/t16.py`` holds ``nfet_w_min_sc = 0.36`` and ``nfet_w_min_used = 0.42`` with their
       sources, checked by ``tests/test_rules.py::test_nfet_w_min_sc_source`` (sky130A.tech) and
       ``tests/test_rules.py::test_nfet_w_min_used_source`` (libs.tech/combined).
       ``tests/test_cells.py::test_nfet_width_floor``: the generator refuses W = 0.415 um and takes
       0.42 um. ``tests/test_bins.py::test_every_cell_size_has_a_bin``: every size of every schematic
       simulates at tt and ss. ``tests/test_bins.py::test_under_floor_nfet_has_no_bin``: nfet_01v8 at
       W = 0.36 um reports no bin at both.
   * - F15
     - Smaller corrections.
     - li1.pin 67/16 and li1.label 67/5: ``rules/t16.py`` ``LAYERS``, checked against sky130A.tech's
       calma lines by ``tests/test_rules.py::test_layer_pair`` (``[li1.pin]``, ``[li1.label]``).
       ks_c2p's function (Y rises on A and B, falls on not B): step 11. Pair match on
       ``$SIGNOFF_NETLIST``: step 14. ``TMPDIR=/tmp`` for ``compare``: step 15.

Second review
=============

Cases found by reading the plan, filed as an issue after the first landing. Each holds for revision 2;
revision 3 takes the fix. The reviewer simulated none of them. S1 is simulated in this project for
ks_c2 (step 3); S2 and S3 wait for the slice (step 13), whose rows (xorkey4,
``kslib:spec:xorkey4_pairs``) stay on ``signoff/pending`` until then, as do the ks_c2p rows and
``kslib:spec:c2p_state``.

.. list-table:: Second review: cases S1 to S3
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - S1
     - A C-element whose held node is its output Y: a routed neighbour with 6 fF of coupling to DONE
       (2 fF to ground, about 1.1 fF of the cell's own) kicks DONE by 1.8 V x 6/9.1 = 1.2 V, past the
       keeper's trip point, while the 2 fF state rows still pass.
     - Step 3 (ks_c2); ks_c2p with step 11. ``cells/ks_c2.spice`` holds the state on
       ``state`` by the loop MPI/MNI, MPK/MNK wholly inside the cell, and drives Y by its own inverter
       MPO/MNO. ``tests/test_cells.py::test_c2_state_labelled_not_a_pin``: ``state`` is an li1 label in
       the top cell and no pin; ``signoff extract`` keeps the name. The bench's rows b kick Y through
       6 fF against its level: ``state`` moves by 0.022 V at most at tt and ss on the schematic and by
       0.014 V on the extraction, and Y comes back (``runs/state-c2.md``); spec row ``c2_state`` passes in
       ``signoff run``.
   * - S2
     - With DONE_IN tied high, DONE sticks at 1 after the first evaluation: in precharge each C-element
       sees (0, 1) and holds. Tied low, DONE never rises.
     - Step 13: DONE_IN returns to 0 in every precharge; a lone or first slice takes it from CLK,
       joined outside the slice (R2). A two-cycle slice test with different data: DONE falls in each
       precharge and rises only after every X/Y pair is valid.
   * - S3
     - The slice has no metal joining its VPWR rails (or its VGND rails) and no supply pins: abutment
       shares a rail between two rows but joins no rail to the next of its net, and the block LEF had
       pins only on met3 and met2. Extraction that joins by label name passes LVS on a block that
       cannot be powered.
     - Step 13: vertical met4 VPWR and VGND straps, at least two of each, with via stacks (mcon, via,
       via2, via3) to every rail, written as power and ground pins in the DEF and the block LEF. A
       project check extracts the slice's GDS with labels only on the strap pins and requires one VPWR
       and one VGND net touching every rail: a supply joined only by name fails.

Review of revision 3
====================

One reader, on what revision 3 changed (the C-element's held node, DONE_IN, supplies, the order of
work). Three serious faults; revision 3 takes each fix.

.. list-table:: Review of revision 3: R1 to R3
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - R1
     - The probed keepers are 0.42/1.0 um (W/L), but the generator drew every gate at L = 0.15 um on
       the 0.46 um poly pitch; a 0.42/0.15 um keeper wins against the 0.84/0.15 um series pfets.
     - Step 3 (ks_c2): the keeper MPK/MNK is 0.42/1.0 um, drawn by ``draw.diffusion_row``
       with a long gate on ``draw.long_gate_pitch`` (1.28 um needed, 1.38 um drawn, three sites);
       ``tests/test_cells.py::test_c2_keeper_pitch_and_offset`` and ``::test_long_gate_moves_away_from_step``.
       A series stack of minimum devices needs about seven 0.15 um gates for the same 1.0 um, about
       3 um on the 0.46 um pitch (counted, not drawn), more than the 1.38 um of the long gate. The switching
       test ``benches/switch_c2.sp``: ``tests/test_c2.py::test_switching_schematic`` and
       ``::test_switching_extracted`` pass at tt and ss (Y follows the second input within 1 ns and holds
       after the first, both orders), and ``::test_switching_short_keeper_fails`` fails the same bench on
       a copy with the keeper at 0.42/0.15 um at tt and ss. ks_c2p keeps the same two tests at step 11.
   * - R2
     - DONE_IN joined to CLK inside the slice breaks logic or LVS: signoff's logic check drives every
       port of xorkey4 freely.
     - Step 13: DONE_IN stays a true port in layout, schematic and Verilog; benches and a parent tie it
       to CLK. xorkey4's entry in ``signoff/kslib.toml`` carries ``precharge = "!CLK"`` and
       ``legal = "!(DONE_IN ^ CLK) & !(D[0] & D_N[0]) & !(K[0] & K_N[0]) & ..."`` over all eight pairs.
   * - R3
     - Equal length on adjacent tracks does not match a pair within 2%: met3 sidewall coupling is about
       0.1 fF/um at the 0.38 um gap, so about 1 um of one-sided neighbour is 2% of a pair net of a few
       fF.
     - In ks_sablxor2 (step 5) the pin pairs (A, A_N), (B, B_N) and (X, Y) sit on adjacent li1 tracks
       with equal spans, mirrored about the cell's axis, and each pin's outer neighbour is alike on both
       halves. ``src/kappa_slice/pairs.py`` gives each pair's wiring capacitance and mismatch from the
       extraction (``tests/test_pairs.py``, a hand netlist with either net larger) and
       ``src/kappa_slice/symmetry.py`` each pair's drawn li1, poly and diffusion area
       (``tests/test_symmetry.py``; a copy with one sx li1 stub 0.1 um longer fails). Three pair/layer
       cases differ and are listed misses (``tests/misses.md``): dx/dy li1 at their crossing, and A/A_N
       li1 and poly, which the mirror does not swap. Step 13 routes both rails of a slice's pair with the
       same surroundings over their whole run (shield, D, D_N, shield, K, K_N, shield; the same for X, Y)
       and the same crossings. Step 14: ``pairs.py`` names the neighbour nets behind each difference, and
       the clean slice passes ``pairs_xorkey4`` before the long-false-rail fault lands.

Review of revision 4
====================

One reader, on ks_sablxor2's limits, the routed block and the budgets. R4, R6 and R7 are serious, R5
and R8 minor; revision 4 takes each fix.

.. list-table:: Review of revision 4: R4 to R8
   :header-rows: 1
   :widths: 5 35 60

   * - id
     - finding
     - test or run that shows the fix, or the step that brings it
   * - R4
     - A mirror does not balance the input pair that it leaves in place: A coupled 0.05 fF to sx and sy
       with nothing on A_N fails both rows.
     - Step 5 (this landing): A carries a met1 line and a stub up the axis so that A and A_N couple
       alike to sx + sy and X + Y (``src/kappa_slice/cells/sablxor2.py``). ``kappa-slice pairs
       ks_sablxor2`` prints each rail's coupling and exits 2 past 0.01 fF.
       ``tests/test_pairs.py::test_input_rails_couple_alike`` passes on the extraction (A 0.0633 and
       A_N 0.0687 fF to sx + sy; 0 and 0.0034 fF to X + Y) and
       ``::test_added_a_to_sx_is_caught`` fails a copy with 0.05 fF added between A and sx;
       ``::test_rail_limit`` takes cases just inside and just past 0.01 fF with either rail heavier.
       The rails' couplings: ``runs/energy-sablxor2.md``, section 2.
   * - R5
     - Mismatches on one half add: sx and X each 0.03 fF larger give 0.27%.
     - Step 5 (this landing): the budget is taken on the whole cell after extraction. sx/sy differ by
       0.4% (0.012 fF) and X/Y by 0.05%; ``signoff run`` passes sablxor2_nsd and sablxor2_ned at tt and
       ss (NSD 0.10% and 0.16%, NED 0.32% and 0.47%, ``runs/energy-sablxor2.md``).
   * - R6
     - OpenROAD 26Q2 has no ``check_drc``.
     - Steps 13 and 15: both columns of ``compare`` count violations with the kit's KLayout deck on
       each final GDS, by rule, tested on a copy with one planted met2 spacing error.
   * - R7
     - The CI budget was twice the requirement.
     - ``runs/ci-time.md`` records every landing's ``.ci/run`` time against the 60-minute limit and
       the targets of 20 minutes on 8 cores and 45 on 2.
   * - R8
     - The power-clock rows could not see a missing MBAL.
     - Step 8: sablxor2_nsd_pc and sablxor2_ned_pc (0.2% and 0.5%) run with and without MBAL in
       power-clock mode; both rows stay on ``signoff/pending`` until then.

# Design review: findings and what shows each fix

The plan's review (findings F1 to F15, in the shared design-review notes) and a second review of the
plan (cases S1 to S3, filed as an issue). For each: the finding in a line, and the test or run that shows
the fix holds, or the step of the plan (architecture section 14) that will bring it. "Step 1" is the
rule table, the template, ks_tap and ks_inv_2.

## First review

| id | finding | test or run that shows the fix, or the step that brings it |
|---|---|---|
| F1 | A fault's copy rebuilt nothing that its check reads: no `gds` target, benches read build/extracted | `make gds` draws GDS, LEF, CDL and Verilog and nothing else (Makefile). tests/test_spec_names.py::test_gds_target_serves_a_closed_fault reads the Makefile's targets. Benches taking devices from signoff: step 5, with the first fault and `signoff run --only faults`. |
| F2 | The state test could not see a cut feedback | Step 3 (ks_c2) and step 9 (ks_c2p). See also S1 below, which changes where the held node is. |
| F3 | Removing the balancing transistor might not move NSD | Step 5: schematic runs with and without MBAL at tt and ss before drawing. |
| F4 | `access` could not count pins on special nets | Step 12. |
| F5 | SABL's `legal` forbade the spacer | Step 5: `legal = "!(A & A_N) & !(B & B_N)"` in signoff/kslib.toml with ks_sablxor2. |
| F6 | A locked figure that no bench printed | tests/test_spec_names.py: every figure of the locked limits has its [[bench]] or its spec row open; every fault's `make` target exists or the fault is open; a misspelt figure and a misspelt target each fail (test_misspelt_figure_fails, test_misspelt_target_fails). |
| F7 | One pending pattern covered two cells | signoff/pending keeps the locked rows `ks_c2` and `ks_c2/*` for every check; `signoff run` item lock:pending passes (0 rows off the locked list). Step 3 narrows them. |
| F8 | Benches holding cells from later steps voided their own figures | Steps 5 and 6: one bench per SABL cell; energy_xor_* and energy_nand_* wait for all their cells. |
| F9 | The first steps were several issues each | The fourteen steps; this landing is step 1 alone. |
| F10 | The slice's default routing stalls the router | Step 11: regular ROUTED nets, count limits and time-outs on every tool call. |
| F11 | Liberty was costed ten times low, and CI re-made it | Step 2: Liberty committed, `destroy all` in every loop, the cost of ks_inv_2 in runs/ci-time.md. |
| F12 | Fault rebuilds were unbounded | `make gds` draws only (no Liberty, no extraction): 0.4 s for both cells (runs/ci-time.md). One fault copy is timed when the first fault lands (step 5). |
| F13 | The abutment check's cost was unknown | runs/ci-time.md: the abutment check with two row cells (ks_tap, ks_inv_2), from its report. |
| F14 | The 0.36 um nfet: legal under areaid.sc but extracted as special_nfet_01v8, and no nfet_01v8 bin | rules/t16.py holds nfet_w_min_sc = 0.36 and nfet_w_min_used = 0.42 with their sources. tests/test_cells.py::test_nfet_width_floor: the generator refuses W = 0.415 um and takes 0.42 um. tests/test_bins.py: every size of every schematic simulates at tt and ss; nfet_01v8 at W = 0.36 um reports no bin at both. |
| F15 | Smaller corrections | li1.pin 67/16 and li1.label 67/5: rules/t16.py LAYERS, checked against sky130A.tech's calma lines by tests/test_rules.py. ks_c2p's function: step 9. Pair match on $SIGNOFF_NETLIST: step 12. TMPDIR=/tmp for `compare`: step 13. |

## Second review (cases found by reading the plan; none simulated by the reviewer)

Each case below was checked by reasoning on the plan's own figures; no simulation was run here, because
no part it names is built yet. Each is a rule for the step that builds the part. The locked open rows of
those parts (the ks_c2 and ks_c2p rows, kslib:spec:c2_state, kslib:spec:c2p_state, the xorkey4 rows and
kslib:spec:xorkey4_pairs) stay on signoff/pending until then.

| id | case | holds for the plan? | rule for the step that builds it |
|---|---|---|---|
| S1 | A C-element whose held node is its output Y: a routed neighbour with 6 fF of coupling to DONE (2 fF to ground, about 1.1 fF of the cell's own) kicks DONE by 1.8 V x 6/9.1 = 1.2 V, past the keeper's trip point, while the 2 fF state rows still pass. | Yes, by the plan's own 0.7 V kick figure. | Step 3 (ks_c2) and step 9 (ks_c2p): the state is held on an internal node, labelled in the top cell, and buffered to Y. The state bench kicks that internal node in the extracted netlist (signoff probes nets labelled in the top cell), so a cut feedback still shows; a second row kicks Y with the 6 fF neighbour and must leave the state unchanged. |
| S2 | With DONE_IN tied high, DONE sticks at 1 after the first evaluation: in precharge each C-element sees (0, 1) and holds. Tied low, DONE never rises. | Yes, from the C-element's function. | Step 11: DONE_IN must return to 0 in every precharge; the first slice's DONE_IN is driven from CLK. A two-cycle slice test: DONE falls in precharge and rises only after every X/Y pair is valid. |
| S3 | The slice has no metal joining its VPWR rails (or its VGND rails) and no supply pins: abutment shares a rail between two rows but joins no rail to the next of its net; the block LEF has pins only on met3 and met2. Extraction that joins by label name passes LVS on a block that cannot be powered. | Yes, from the row plan (five rows, six alternating rails). | Step 11: vertical met4 VPWR and VGND straps with via stacks to every rail, written as power and ground pins in the DEF and the block LEF; a check that each supply is one piece of metal without joining by name. |

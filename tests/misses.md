# Listed misses

Test cases that fail and stay in, each with its reason. They do not fail CI (pytest marks them
xfail(strict=True), so a case that starts to pass is reported too).

| test | what fails | reason |
|---|---|---|
| tests/test_rules.py, the two-deck check of licon.15 | rules/t16.py's licon.15 (npc enclosure of a poly licon, 0.10 um) is found in neither deck that the table is checked against | sky130A_mr.drc has only licon.6 (npc over a poly licon inside areaid:core, 0.045 um); Magic writes npc itself as poly contacts grown by 100 nm and ignores npc on input. The 0.10 um value stands in libs.tech/klayout/drc/sky130A.lydrc (licon.15), a third deck that the brief does not name. The template's npc band encloses the poly licon of ks_inv_2 by 0.15 um. |
| tests/test_energy.py::test_no_mbal_copy_fails_nsd_limit | a copy of ks_sablxor2's schematic without MBAL (tests/study/sablxor2_no_mbal.patch) is expected to fail the 0.5% NSD row, as the review's probe did (0.7 to 0.8%); `signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic` on the copy gives NSD 0.41% at tt and 0.42% at ss, NED 1.36% and 1.58% | on the schematic, the binding rows do not catch a missing MBAL (runs/energy-schematic.md). The cell is not unbalanced so that the fault shows; the fault row kslib:faults:sablxor2_no_balance stays open until the drawn cell's fault copy is run (step 5). tests/test_energy.py::test_no_mbal_copy_is_less_flat passes: the copy's NSD is more than ten times the cell's. |

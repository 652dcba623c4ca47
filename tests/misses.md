# Listed misses

Test cases that fail and stay in, each with its reason. They do not fail CI (pytest marks them
xfail(strict=True), so a case that starts to pass is reported too).

| test | what fails | reason |
|---|---|---|
| tests/test_rules.py, the two-deck check of licon.15 | rules/t16.py's licon.15 (npc enclosure of a poly licon, 0.10 um) is found in neither deck that the table is checked against | sky130A_mr.drc has only licon.6 (npc over a poly licon inside areaid:core, 0.045 um); Magic writes npc itself as poly contacts grown by 100 nm and ignores npc on input. The 0.10 um value stands in libs.tech/klayout/drc/sky130A.lydrc (licon.15), a third deck that the brief does not name. The template's npc band encloses the poly licon of ks_inv_2 by 0.15 um. |

# Listed misses

## 1. Summary

The test cases below fail and stay in. Each section after this one gives what fails and why. They do
not fail CI, because pytest marks them xfail(strict=True), so a case that starts to pass is reported
too.

| section | test | what is compared |
|---|---|---|
| 2 | tests/test_rules.py::test_rule_matches_decks[licon.15], the two-deck check of licon.15 | rules/t16.py against the kit's decks |
| 3 | tests/test_symmetry.py::test_pair_agrees[dx/dy-li1] | drawn li1 of dx and dy |
| 4 | tests/test_symmetry.py::test_pair_agrees[A/A_N-li1] | drawn li1 of A and A_N |
| 5 | tests/test_symmetry.py::test_pair_agrees[A/A_N-poly] | drawn poly of A and A_N |

## 2. licon.15 in the two-deck check

rules/t16.py's licon.15 (npc enclosure of a poly licon, 0.10 um) is found in neither deck that the table
is checked against. sky130A_mr.drc has only licon.6 (npc over a poly licon inside areaid:core,
0.045 um). Magic writes npc itself as poly contacts grown by 100 nm and ignores npc on input.

The 0.10 um value stands in libs.tech/klayout/drc/sky130A.lydrc (licon.15), a third deck that the rule test
does not read. The template's npc band encloses the poly licon of ks_inv_2 by 0.15 um.

## 3. dx/dy in li1

dx has 691900 nm² of li1 and dy 547400 nm². At the axis dx crosses dy in li1 while dy hops over it in
met1, so the two nets do not carry the same li1.

The extracted dx/dy mismatch is 13% (runs/energy-sablxor2.md, section 2). An exploratory run on the
schematic, which is not committed, put 0.05 fF on dx at 0.025% NSD. The drawn cell meets
sablxor2_nsd.

## 4. A/A_N in li1

A has 164900 nm² of li1 and A_N 593300 nm². The mirror maps A and A_N each onto itself. A's gates sit in
the legs with one contact on the axis, and A_N's sit in the main strips with a contact and a run to its
pin on each half. A is balanced in met1 instead (runs/energy-sablxor2.md, section 2).

## 5. A/A_N in poly

A has 291600 nm² of poly and A_N 376200 nm². The reason is as for li1 (section 4). A has one poly line
across the legs, and A_N a line out to a poly contact on each half.

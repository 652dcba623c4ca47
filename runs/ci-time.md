# CI time: `make test` on a clean clone, and characterisation

## 1. CI on a clean clone

### 1.1 Method

Each CI figure below comes from the command `git clone main ci-clone && cd ci-clone && CI=true
HOME=$(mktemp -d) bash .ci/run`, with a copy of shared/ beside the clone. The runs were made on this
machine (8 cores, 23 GiB) on 2026-12-20, except that of step 1, whose date is given with it. The 2-core
figures come from the same command under `taskset -c 0,1`. Check times are the seconds that `signoff run
signoff/kslib.toml` printed for each check.

CI must end within 60 minutes. The targets are 20 minutes on 8 cores and 45 minutes on 2 cores, and
every run below is within them.

### 1.2 Step 5 (ks_sablxor2 drawn), at commit d6f6d9b

Step 5 was run at commit d6f6d9b on 8 cores only. The 2-core run was not made for this step. The table
below gives its times.

| what | 8 cores |
|---|---|
| whole `.ci/run` (pip install, `make gds`, pytest, signoff, pending) | 342 s |
| pytest | 263 s (422 passed, 4 xfailed) |

The signoff checks of the same run took the times below, as printed by `signoff run`. The verdict was
SIGNOFF OPEN.

| check | 8 cores |
|---|---|
| lock | 2 s |
| lvs | 2 s |
| pex | 2 s |
| rebuilt | 2 s |
| original | 4 s |
| liberty | 4 s |
| lef | 5 s |
| arcs | 14 s |
| spec | 15 s |
| drc | 16 s |
| logic | 16 s |
| abutment | 22 s |
| faults | 25 s |
| routed | 0 s |

The spec check now runs energy_sablxor2_dc on the drawn cell's extraction at tt and ss, and the faults
check builds and runs one copy.

The time of one fault copy, sablxor2_no_balance, is taken from the file times of signoff's fault folder
in the same run, as below.

| stage of the fault copy | time |
|---|---|
| the patch | under 0.01 s |
| `make gds` | 2.7 s |
| the copy's extraction and energy bench at tt and ss (`signoff run --only =spec -j 1` in the copy) | 21.0 s |
| in all | 24 s |

`signoff run signoff/kslib.toml --only faults` alone also runs the clean project's spec check for
comparison. It took 78 s in all at e628113.

pytest grew by three files, each timed alone at c8703fe, as below.

| file | tests | time alone |
|---|---|---|
| tests/test_pairs.py | 12 | 5.4 s, with one `signoff extract` of ks_sablxor2 |
| tests/test_symmetry.py | 27 | 0.9 s |
| tests/test_faults.py | 1 | 1.3 s |

A `pytest --durations=25` run in the CI clone at d6f6d9b took 259 s in all. Its slowest tests are those
of steps 2 to 4, led by tests/test_bins.py::test_every_cell_size_has_a_bin (23.7 s). The slowest new one
is the extraction fixture of tests/test_pairs.py (2.6 s).

### 1.3 Step 4 (the energy method, ks_sablxor2's schematic), at commit 4b2c7fb

Step 4 was run at commit 4b2c7fb on 8 and 2 cores, with the times below.

| what | 8 cores | 2 cores |
|---|---|---|
| whole `.ci/run` (pip install, `make gds`, pytest, signoff, pending) | 202 s | 281 s |
| pytest | 169 s (382 passed, 2 xfailed) | 242 s (382 passed, 2 xfailed) |

pytest grew by tests/test_energy.py (51 tests) and by two tests of tests/test_spec_names.py and
tests/test_bins.py. The times of its ngspice work below are from `pytest --durations` on the 8-core
machine at fcee82c, and were not taken alone.

| ngspice work | time |
|---|---|
| two RC decks | under 0.1 s each |
| one 18-cycle run of ks_sablxor2's schematic at tt, and a second 4-cycle deck | about 17 s together |
| one 18-cycle run of ks_c2's extraction at tt | about 8 s |
| `signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic` at tt and ss on a copy | about 8 s |
| the same at tt on the copy without MBAL | about 9 s |

The bin test reads one more schematic, and took 17 s in all on 8 cores.

The signoff checks at 4b2c7fb took the times below, as printed by `signoff run`. The verdict was
SIGNOFF OPEN. For routed the run gave one time, 0 s.

| check | 8 cores | 2 cores |
|---|---|---|
| lock | 1 s | 0 s |
| drc | 8 s | 7 s |
| abutment | 10 s | 18 s |
| lvs | 2 s | 3 s |
| pex | 2 s | 3 s |
| lef | 3 s | 3 s |
| original | 2 s | 1 s |
| logic | 5 s | 15 s |
| liberty | 2 s | 1 s |
| arcs | 6 s | 18 s |
| spec | 10 s | 13 s |
| rebuilt | 2 s | 0 s |
| faults | 1 s | 0 s |
| routed | 0 s | |

The spec check now starts the bench energy_sablxor2_dc at tt and ss, which stops at once on the missing
layout of ks_sablxor2. The items that passed are those that passed at step 3.

The energy command was also timed alone at 2817676 on the quiet 8-core machine. The table below gives
its wall times, and beside them the times of the same commands earlier in the session, while other runs
shared the machine.

| command | wall, quiet machine | wall, machine shared earlier |
|---|---|---|
| `kappa-slice energy ks_sablxor2 --mode dc --corner tt,ss --schematic -o /tmp/et` | 10.8 s | 18.1 s |
| `kappa-slice energy sky130_fd_sc_hd__xor2_1 --corner tt,ss -o /tmp/et` | 8.5 s | 11.6 s |

The first command ran both corners at once, one ngspice session each, with 18 cycles of 20 ns, a 5 ps
step and a 10 ps largest step. The second ran with the extraction already made.

### 1.4 Step 3 (ks_c2), at commit 7adb9cb

Step 3 was run at commit 7adb9cb on 8 and 2 cores, with the times below.

| what | 8 cores | 2 cores |
|---|---|---|
| whole `.ci/run` (pip install, `make gds`, pytest, signoff, pending) | 176 s | 260 s |
| pytest | 141 s (330 passed, 1 xfailed) | 209 s (330 passed, 1 xfailed) |

The same command was run again on 8 cores after each of two refactors of the characteriser and the
Liberty writer. lib/ was characterised again each time, with identical tables. Each run had 330 passed
and 1 xfailed and the same signoff verdict, and took the times below.

| commit | whole `.ci/run` | pytest |
|---|---|---|
| a99afb7 | 182 s | 143 s |
| 09c3021 | 146 s | 114 s |

pytest grew by tests/test_c2.py (26 tests). These run the switching bench on the schematic, on the
extraction and on the short-keeper copy at tt and ss (6 ngspice runs, and one more on an empty netlist).
They also run `signoff sim signoff/kslib.toml state_c2 --schematic` twice, on the real and on the cut
copy, with both corners each. The other ngspice runs are those of step 2. Per-test times were not taken
alone.

The signoff checks at 7adb9cb took the times below. The verdict was SIGNOFF OPEN, with every open item
on signoff/pending.

| check | 8 cores | 2 cores | items passed |
|---|---|---|---|
| lock | 1 s | 2 s | 3 of 3 |
| drc (KLayout sky130A_mr.drc and Magic full rules) | 10 s | 16 s | 3 of 13 |
| abutment (rows_5.44um, 21 side-by-side junctions in 7 rows, three row cells) | 11 s | 20 s | 1 of 10 |
| lvs | 2 s | 3 s | 6 of 16 |
| pex | 2 s | 3 s | 3 of 13 |
| lef | 3 s | 4 s | 9 of 19 |
| original | 2 s | 3 s | 2 of 12 |
| logic (Liberty and Verilog of ks_inv_2 and ks_c2 at tt and ss) | 4 s | 22 s | 9 of 29 |
| liberty (OpenSTA, Yosys, pins, area, senses, specify) | 2 s | 3 s | 36 of 56 |
| arcs (ks_inv_2 and ks_c2 at tt and ss) | 6 s | 24 s | 60 of 80 |
| spec (c2_state on the extraction at tt and ss) | 9 s | 24 s | 1 of 23 |
| rebuilt (lef/ and verilog/ against a fresh drawing) | 1 s | 0 s | 7 of 7 |
| faults | 1 s | 1 s | none, as there is no patch yet |
| routed | 0 s | 0 s | none, as there is no block yet |

### 1.5 Steps 1 and 2

The first two steps gave the times below. A blank cell is a figure that was not recorded.

| step | commit | 8 cores | 2 cores | pytest |
|---|---|---|---|---|
| 2 (the characteriser) | 28c8f6d | 95 s | 103 s | 277 passed, 1 xfailed |
| 2 (the characteriser) | e5c9c17 | 106 s | | |
| 1 | 279a44d, 2026-12-19 | 52 s | | |

### 1.6 Abutment

The abutment check answers design review F13. At step 3, three row cells gave 21 junctions in 11 s on 8
cores and 20 s on 2 cores. At step 2, two row cells gave 10 junctions in 8 to 14 s.

Twelve row cells, extrapolated and not measured, give about 360 junctions, under the check's 500. Scaled
with the junctions from these figures, the check takes at most about 3 minutes on 8 cores and 6 on 2.
The real figure is measured at each landing that adds a row cell.

### 1.7 House-style repair, at commit 21f1239

The house-style repair, which added no check and no bench, was run at commit 21f1239 on 8 cores only.
The table below gives its times. The verdict was SIGNOFF OPEN, with every open item on signoff/pending.

| what | 8 cores |
|---|---|
| whole `.ci/run` (pip install, `make gds`, pytest, signoff, pending) | 221 s |
| pytest | 170 s (427 passed, 4 xfailed) |
| faults, as printed by `signoff run` | 20 s |

### 1.8 Step 6 (Liberty of precharged cells), at commit 52ae85a

Step 6 was run at commit 52ae85a on 8 cores only. The 2-core run was not made for this step. The table
below gives its times. The verdict was SIGNOFF OPEN, with every open item on signoff/pending.

| what | 8 cores |
|---|---|
| whole `.ci/run` (pip install, `make gds`, pytest, signoff, pending) | 277 s |
| pytest | 223 s (456 passed, 4 xfailed) |

pytest grew by tests/test_precharged.py (24 tests, under 1 s) and tests/test_sablxor2_crosscheck.py (4
tests, about 60 s with its two ngspice decks and two bench runs), and by two tests of
tests/test_characterise.py and the datasheet freshness test's case for ks_sablxor2. Two tests of
tests/test_cells.py went with the static characteriser.

The signoff checks of the same run took the times below, as printed by `signoff run`. logic, liberty and
arcs now judge ks_sablxor2 at tt and ss as well.

| check | 8 cores |
|---|---|
| lock | 0 s |
| rebuilt | 1 s |
| original | 2 s |
| liberty | 2 s |
| pex | 2 s |
| lvs | 2 s |
| lef | 3 s |
| logic | 7 s |
| drc | 8 s |
| spec | 10 s |
| arcs | 11 s |
| abutment | 12 s |
| faults | 19 s |
| routed | 0 s |

### 1.9 Step 7 (the routed block), at commits e688862 and e6b8731

Step 7 was run on 8 cores at commit e688862 and on 2 cores at commit e6b8731, which adds the openroad
and FLOW_HOME checks to .ci/run and three tests of tests/test_block.py. The table below gives their
times. Both verdicts were SIGNOFF OPEN, with every open item on signoff/pending, and `.ci/run` exited
0 on 2 cores.

| what | 8 cores (e688862) | 2 cores (e6b8731) |
|---|---|---|
| whole `.ci/run` (pip install, `make allcells`, pytest, signoff, pending) | 356 s | 461 s |
| pytest | 282 s (496 passed, 4 xfailed) | 358 s (499 passed, 4 xfailed) |

`make test` now calls `make allcells`, which draws and then builds the routed block. The block's
OpenROAD run took under 1.2 s in each run, with detailed_route 0.80 s (8 cores) and 0.97 s (2 cores),
and the KLayout merge about 3.1 s (build/allcells/allcells.json of each clone). pytest grew by
tests/test_block.py, whose runs of the block, two of them failing on purpose, take about 7 s.

The signoff checks of the same runs took the times below, as printed by `signoff run`. The routed
check now judges the block's uses, lvs and drc items.

| check | 8 cores | 2 cores |
|---|---|---|
| lock | 1 s | 1 s |
| rebuilt | 1 s | 0 s |
| original | 2 s | 3 s |
| pex | 2 s | 5 s |
| lvs | 2 s | 5 s |
| liberty | 2 s | 3 s |
| lef | 4 s | 4 s |
| drc | 10 s | 10 s |
| routed | 11 s | 38 s |
| logic | 12 s | 29 s |
| arcs | 14 s | 46 s |
| spec | 14 s | 46 s |
| abutment | 17 s | 20 s |
| faults | 27 s | 22 s |

### 1.10 Step 8 (the power clock), at commits 1c8e585 and 44a0d49

Step 8 was run on 8 cores at commit 1c8e585 and on 2 cores at commit 44a0d49, which adds the test of
the DC table's supply and window lines and this section. The table below gives their times. Both
verdicts were SIGNOFF OPEN, with every open item on signoff/pending, and `.ci/run` exited 0 each time.

| what | 8 cores (1c8e585) | 2 cores (44a0d49) |
|---|---|---|
| whole `.ci/run` (pip install, `make allcells`, pytest, signoff, pending) | 298 s | 432 s |
| pytest | 236 s (542 passed, 4 xfailed) | 343 s (542 passed, 4 xfailed) |

pytest grew by the power-clock tests of tests/test_energy.py and by tests/test_powerclock_study.py.
Their slowest part is the fixture that runs signoff's power-clock bench on the schematic with and
without MBAL, which took 15.7 s when timed alone with `pytest --durations` at commit 440bbb1. The
spec check now also runs energy_sablxor2_pc at tt and ss on the extracted cell.

The signoff checks of the same runs took the times below, as printed by `signoff run`.

| check | 8 cores | 2 cores |
|---|---|---|
| lock | 0 s | 1 s |
| original | 1 s | 3 s |
| rebuilt | 1 s | 1 s |
| lvs | 2 s | 6 s |
| pex | 2 s | 6 s |
| lef | 4 s | 5 s |
| liberty | 4 s | 5 s |
| drc | 10 s | 10 s |
| spec | 13 s | 47 s |
| logic | 13 s | 36 s |
| routed | 13 s | 27 s |
| arcs | 17 s | 46 s |
| faults | 19 s | 19 s |
| abutment | 19 s | 27 s |

### 1.11 Precharge after a whole evaluation, at commit da3a392

This run was made on 8 cores at commit da3a392, in which the characteriser holds a precharged cell's
clock high for 10 ns before its precharge edge. The verdict was SIGNOFF OPEN, with every open item on
signoff/pending, and `.ci/run` exited 0. The table below gives its times.

| what | 8 cores |
|---|---|
| whole `.ci/run` (pip install, `make allcells`, pytest, signoff, pending) | 271 s |
| pytest | 219 s (564 passed, 4 xfailed) |

The signoff checks took from 0 s (lock) to 15 s (faults) each, as printed by `signoff run`.

## 2. Characterisation

CI never characterises (design review F11). `make test` and `.ci/run` call `make gds`, not `make lib`.

### 2.1 Measured

The times below were measured with `python3 -m kappa_slice.cli char ks_inv_2 --corner C -o /tmp/ct
--force`, one run after the other on the quiet 8-core machine, on 2026-12-20 at commit 28c8f6d. The
ks_c2 rows come from step 3, at commit 4241f07, with the command given below the table.

| cell, corner | wall | sessions | what the sessions run | transients |
|---|---|---|---|---|
| ks_inv_2, tt | 24.4 s | 2 | leakage (2 states), arc A to Y | 98 (49 points, 2 edges) |
| ks_inv_2, ss | 21.3 s | 2 | | 98 |
| ks_tap, tt and ss | under 1 s | none | no output | 0 |
| ks_c2, tt (step 3, at 4241f07) | 66.8 s | 4 | leakage states (6 transients), leakage (op), arcs A to Y and B to Y | 196 (49 points, 2 edges, 2 arcs) |
| ks_c2, ss (step 3, at 4241f07) | 76.0 s | 4 | | 196 |

Of the tt figure of ks_inv_2, loading the libs.tech/combined models takes about 6.6 s a session.
Measured alone, an `op` deck of the cell took 7.3 s and the leakage session 6.6 s. The 98 transients
take about 8 s, 75 ms each, at a max step of the ramp over 10. `kappa-slice lib --corner tt,ss -j 4
--force` with both cells took 21.4 s wall, with the four fragments at once. Each ngspice session stays
under 80 MB.

ks_c2 was measured with `PYTHONPATH=src python3 -m kappa_slice.cli char ks_c2 --corner C -o /tmp/ct
--force`, one corner after the other on the quiet machine, on 2026-12-20 at commit 4241f07 (the
characteriser as at 0461420). Its tables hash as the committed ones. Each of its transients takes about
0.2 s. Four model loads take about 26 s of the 67 s, and each transient first sets the held state with
one more input step of 0.5 ns. `make lib` with all three cells at both corners took 91 s wall under
make -j8. The fragments of ks_inv_2 and ks_tap were characterised again, as characterise.py changed.

### 2.2 ks_sablxor2, the first precharged cell

ks_sablxor2 was measured with `/usr/bin/time -v env PYTHONPATH=src python3 -m kappa_slice.cli char
ks_sablxor2 --corner C -o build/lib`, at tt and ss at once on the quiet 8-core machine, on 2026-12-20 at
commit 7958d6c. The table below gives both runs.

| corner | wall | CPU (user + system) | largest resident set | sessions | transients |
|---|---|---|---|---|---|
| tt | 432.6 s | 431.3 s | 260 MB | 13 | 825 |
| ss | 484.5 s | 478.6 s | 260 MB | 13 | 825 |

The 825 transients of a corner are the 784 arc points, 28 data inputs falling in precharge and 13
leakage states. Each data arc holds 49 points of one edge, and each CLK arc 196 points, two data vectors
by two edges. The sessions' times below were taken from the file times of the run folders
build/lib/CORNER/ks_sablxor2/.

| session | tt | ss |
|---|---|---|
| arc_CLK_X, 196 transients | 89 s | 98 s |
| arc_CLK_Y, 196 transients | 102 s | 120 s |
| each of the 8 data arcs, 49 transients | 22 to 29 s | 25 to 33 s |
| release, 28 transients | 18 s | 14 s |
| leakage_states and leakage | 16 s | 13 s |

Less 6.6 s of model load a session, a transient of ks_sablxor2 takes about 0.42 s at tt and 0.48 s at
ss, about six times the inverter's 75 ms. The extracted netlist holds 18 devices and 102
capacitors, and CLK's falling edge first waits out a whole evaluation into the load.

`make lib` runs the two corners' fragments at once with the other cells. Its wall time is therefore
that of ks_sablxor2 at ss, about 8 minutes. The other cells' fragments take 21 to 76 s each (section
2.1).

### 2.3 Extrapolated to twelve cells

The figures of this section are extrapolated, not measured. An arc state is 98 transients: one arc
under one side state with both edges, or two data arcs of one edge. The table below counts the arc
states of each cell from the cells' functions in the architecture's section 4 (Cells). The counts of
ks_inv_2, ks_c2 and ks_sablxor2 are those of their characterisation.

| cell | arc states a corner |
|---|---|
| ks_inv_2 | 1 |
| ks_buf_8 | 1 |
| ks_cd2 | 2 |
| ks_c2 | 2 |
| ks_c2p | about 2 to 3 |
| ks_dnand2 | about 2 (CLK under one data vector, two data arcs) |
| ks_dcvslxor2 | about 8 to 16 (each rail pair switching together, under the other pair's two values, two outputs) |
| ks_sablnand2 | about 7 (CLK under one data vector to X and three to Y, six data arcs) |
| ks_sablxor2 | 8 (CLK under two data vectors an output, eight data arcs) |
| ks_tie, ks_tap and ks_fill | 0 |

This is about 33 to 42 arc states a corner, 66 to 84 for tt and ss, and 6,500 to 8,200 transients. At
the 0.42 to 0.48 s of a ks_sablxor2 transient they take 45 to 66 CPU minutes, and at the 0.2 s of a ks_c2
transient 22 to 27. About 110 sessions add about 12 CPU minutes of model loads. So characterisation takes
35 to 80 CPU minutes in all. Under `make -j8` the wall time is set by the largest fragment, one of the
three dual-rail cells at ss, at about 8 to 15 minutes. Under `make -j2` it is 20 to 45 minutes. Each cell
is measured when it is characterised (steps 8 to 12), and the figure here is replaced.

### 2.4 Every fragment again, step 8

Step 8 added KIND to every cell module and a check of the corners to src/kappa_slice/simulation.py.
Both are among each fragment's inputs, so `make lib` at commit cb8d197 with these changes
characterised all eight fragments again. It took 614 s wall under make -j8 on the quiet 8-core machine.
Every table came out as before, and only the line that names the commit and the inputs' hash changed
in each group.

### 2.5 Every fragment again, precharge after a whole evaluation

The characteriser is among each fragment's inputs, so `make lib` at commit 660c6d4 with the changes of
da3a392 characterised all eight fragments again. It took 394 s wall under make -j8 on the quiet 8-core
machine. Only ks_sablxor2's tables moved by more than rounding: its CLK fall tables at ss by up to
5.4%. Those of ks_inv_2 and ks_c2 moved by at most 0.015%, as times are now echoed from the edge's start.

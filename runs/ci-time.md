# CI time: `make test` on a clean clone, and characterisation

## CI

Command: `git clone main ci-clone && cd ci-clone && CI=true HOME=$(mktemp -d) bash .ci/run`, with a copy
of shared/ beside the clone, on this machine (8 cores, 23 GiB), 2026-12-20, at commit 28c8f6d (step 2,
the characteriser). The 2-core column is the same command under `taskset -c 0,1`. Check times are the
seconds that `signoff run signoff/kslib.toml` printed for each check. The step-1 figures (commit
279a44d, 2026-12-19) stand beside them.

| what | 8 cores, 28c8f6d | 2 cores, 28c8f6d | 8 cores, 279a44d (step 1) |
|---|---|---|---|
| whole `.ci/run` (pip install, `make gds`, pytest, signoff, pending) | 95 s | 103 s | 52 s |
| pytest | 64 s: 277 passed, 1 xfailed | 68 s: 277 passed, 1 xfailed | 19.5 s: 188 passed, 1 xfailed |

The same command at e5c9c17, the last commit of this landing (five more tests: the commands' refusals),
on 8 cores: 106 s in all, pytest 68 s with 282 passed and 1 xfailed, the same signoff verdict.

pytest now runs ngspice in tests/test_bins.py (10 runs), tests/test_characterise.py (2 sessions),
tests/test_lib_crosscheck.py (2 decks) and reads the kit's 12.8 MB Liberty files in
tests/test_libread.py and tests/test_datasheet.py. The slowest items, from `pytest --durations=8` in
the clone afterwards (51 s in all): the crosscheck decks 8.4 s (ss) and 7.5 s (tt), the bin check 6.7 s
and 5.8 s, the wrong-sense session 6.0 s, the one-point session 5.7 s.

signoff checks (verdict SIGNOFF OPEN, every open item on signoff/pending):

| check | 8 cores | 2 cores | items passed |
|---|---|---|---|
| lock | 1 s | 1 s | 3 of 3 |
| drc (KLayout sky130A_mr.drc and Magic full rules) | 7 s | 7 s | 2 of 13 |
| abutment (rows_5.44um: 10 side-by-side junctions in 6 rows, two row cells) | 8 s | 12 s | 1 of 11 |
| lvs | 2 s | 3 s | 4 of 15 |
| pex | 2 s | 3 s | 2 of 13 |
| lef | 3 s | 3 s | 6 of 17 |
| original | 2 s | 2 s | 1 of 12 |
| logic (ks_inv_2 at tt and ss: Liberty and Verilog) | 3 s | 4 s | 5 of 27 |
| liberty (OpenSTA, Yosys, pins, area, senses, specify) | 2 s | 2 s | 25 of 47 |
| arcs (ks_inv_2 at tt and ss: delay, slew, bends, energy, capacitance, leakage) | 4 s | 9 s | 30 of 52 |
| rebuilt (lef/ and verilog/ against a fresh drawing) | 1 s | 0 s | 5 of 5 |
| spec, faults, routed | 0 s each | 0 s each | none: no bench, patch or block yet |

Abutment with twelve row cells (design review F13), extrapolated and not measured: two row cells give
10 junctions in 8 to 14 s. Twelve give about 144/4 = 36 times the pairs, about 360 junctions (under the
check's 500). If the whole time scaled with the junctions, that is 5 to 8 minutes; part of it is
start-up, so this is an upper bound. The real figure is measured at each landing that adds a row cell.

## Characterisation

CI never characterises (design review F11): `make test` and `.ci/run` call `make gds`, not `make lib`.

Measured: `python3 -m kappa_slice.cli char ks_inv_2 --corner C -o /tmp/ct --force`, one after the other
on the quiet 8-core machine, 2026-12-20, at commit 28c8f6d:

| cell, corner | wall | sessions | transients |
|---|---|---|---|
| ks_inv_2, tt | 24.4 s | 2: leakage (2 states), arc A to Y | 98 (49 points, 2 edges) |
| ks_inv_2, ss | 21.3 s | 2 | 98 |
| ks_tap, tt and ss | under 1 s | none: no output | 0 |

Of the tt figure, loading the libs.tech/combined models takes about 6.6 s a session (measured alone:
an `op` deck of the cell, 7.3 s; the leakage session, 6.6 s); the 98 transients take about 8 s, 75 ms
each, at a max step of the ramp over 10. `kappa-slice lib --corner tt,ss -j 4 --force` with both cells
took 21.4 s wall (the four fragments at once). Each ngspice session stays under 80 MB.

Extrapolated to the twelve cells, not measured. An arc state is one arc under one side state: 98
transients in one session. Counted from the cells' functions in architecture section 4:
ks_inv_2 1, ks_buf_8 1, ks_cd2 2, ks_c2 about 2 to 4, ks_c2p about 3, ks_dnand2 about 4 (CLK and two
inputs), ks_dcvslxor2 about 8, ks_sablnand2 about 20, ks_sablxor2 about 24 (CLK under each legal
data state, each data pin under the other pair's states, two outputs), ks_tie, ks_tap and ks_fill 0:
about 67 arc states a corner, 134 for tt and ss, 13,000 transients. At the inverter's 75 ms a
transient that is 16 CPU minutes; the review's probe gave 0.3 s a grid point for 24 devices, which
gives 66 CPU minutes, plus about 15 minutes of model loads (134 sessions). So 30 to 80 CPU minutes in
all, 5 to 15 minutes of wall time under `make -j8`, 15 to 40 under `make -j2`. Each cell is measured
when it is characterised (steps 3, 6, 8 to 12), and the figure here is replaced.

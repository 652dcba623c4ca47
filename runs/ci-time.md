# CI time: `make test` on a clean clone

Command: `git clone main ci-clone && cd ci-clone && CI=true HOME=$(mktemp -d) bash .ci/run`, on this
machine (8 cores, 23 GiB), 2026-12-19. The 8-core column is the run at commit 279a44d; the 2-core column
is the same command under `taskset -c 0,1` at commit a8aa941 (two tests fewer; the same cells and
configuration). Check times are the seconds that `signoff run signoff/kslib.toml` printed for each check.

| what | 8 cores (279a44d) | 2 cores (a8aa941) |
|---|---|---|
| whole `.ci/run` (pip install, pytest, `make gds`, signoff, pending) | 52 s | 75 s |
| pytest (tests/test_bins.py runs ngspice 10 times) | 19.5 s: 188 passed, 1 xfailed | 39 s: 186 passed, 1 xfailed |
| `make gds` (ks_tap and ks_inv_2: GDS, LEF, CDL, Verilog, site and technology LEF), a8aa941 | 1.1 s | not timed |

signoff checks (verdict SIGNOFF OPEN both times, every open item on signoff/pending):

| check | 8 cores | 2 cores | items passed |
|---|---|---|---|
| lock | 2 s | 0 s | 3 of 3 |
| drc (KLayout sky130A_mr.drc and Magic full rules, ks_inv_2 and ks_tap between taps) | 8 s | 8 s | 2 of 13 |
| abutment (rows_5.44um: 10 side-by-side junctions in 6 rows, two row cells) | 9 s | 14 s | 1 of 11 |
| lvs | 2 s | 3 s | 4 of 15 |
| pex | 2 s | 3 s | 2 of 13 |
| lef | 3 s | 4 s | 6 of 17 |
| original | 2 s | 3 s | 1 of 12 |
| logic | 2 s | 1 s | 1 of 27 |
| liberty, arcs, spec, faults, routed | 0 to 2 s each | 0 to 1 s each | none: no Liberty, bench, patch or block yet |
| rebuilt (lef/ and verilog/ against a fresh drawing) | 1 s | 0 s | 5 of 5 |

Abutment with twelve row cells (design review F13), extrapolated and not measured: two row cells gave
10 junctions in 9 to 10 s. Twelve give about 144/4 = 36 times the pairs, about 360 junctions (under the check's
500). If the whole 10 s scaled with the junctions, that is 6 minutes on 8 cores; part of it is start-up,
so this is an upper bound. The real figure is measured at each landing that adds a row cell.

Not measured yet: characterisation (step 2), the routed block (step 4), the benches (steps 3 and 5 on).

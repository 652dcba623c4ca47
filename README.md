# kappa-slice

kappa-slice is a Python tool and a standard-cell library, kslib, for SKY130 (sky130A, sky130_fd_pr
devices). It draws SABL, DCVSL, dynamic and C-element cells from a design-rule table with gdstk, and will
build from them a 4-bit dual-rail key-addition slice whose energy per transition is flatter than the same
function from sky130_fd_sc_hd. Built so far: the rule table, the t16 template, ks_tap and ks_inv_2
(step 1); the characteriser with the Liberty of both cells at tt and ss (step 2); ks_c2, the Muller
C-element, with its held net `state`, its state bench and its switching test (step 3); ks_sablxor2's
schematic and the energy method, `kappa-slice energy` (step 4); ks_sablxor2 drawn on 16 sites, with its
pair match and the no-balance fault (step 5).

## Two commands on a fresh machine

    make          # installs the package (gdstk, numpy, pytest from the registry), draws every cell,
                  # and brings lib/ up to date: a cell is characterised again only when its schematic,
                  # drawing or the characteriser changed
    make test     # `make gds`, pytest, `signoff run signoff/kslib.toml`, then the open items

The last line of `make test` before the open items is signoff's verdict. Only `SIGNOFF PASS` is signed
off; today it ends `SIGNOFF OPEN`, with every failing item on signoff/pending.

## What it needs

- `PDK_ROOT` holding sky130A (the rule test reads `libs.tech/magic/sky130A.tech` and
  `libs.tech/klayout/drc/sky130A_mr.drc` there; the bin test reads `libs.tech/combined`).
- Magic, Netgen, KLayout and ngspice on PATH.
- `signoff`, the sign-off command of this machine. It judges what the project builds (drc, lvs, pex, lef,
  original, abutment, logic, liberty, arcs, spec, faults); the project does not write or wrap its checks.
  Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item
  that fails is on the open list, signoff/pending, which `make test` prints after the verdict.

## Commands

    kappa-slice cell ks_inv_2 --rules rules/t16.py -o build/cells   # GDS, LEF, CDL, Verilog of one cell
    kappa-slice cell all --rules rules/t16.py -o build/cells        # every cell
    kappa-slice techlef --rules rules/t16.py -o build/cells         # SITE ks_t16 LEF, and the kit's
                                                                    # sky130_fd_sc_hd__nom.tlef with it added
    kappa-slice char ks_inv_2 --corner tt -o build/lib              # one cell at one corner
    kappa-slice lib --corner tt,ss -j 8                             # lib/kslib__tt_025C_1v80.lib and
                                                                    # lib/kslib__ss_100C_1v60.lib
    kappa-slice datasheet ks_inv_2 -o doc/datasheets                # the cell beside sky130_fd_sc_hd__inv_2
    kappa-slice cells [--static]                                    # every cell, or those that the static
                                                                    # characteriser models (no precharged cell)
    kappa-slice pairs ks_sablxor2                                   # true/false capacitance and input-rail
                                                                    # coupling of build/extracted/CELL.spice
    python3 scripts/state_c2_runs.py                                # runs/state-c2.md: the state bench on
                                                                    # ks_c2, schematic and extracted, real
                                                                    # and with the keeper cut
    signoff sim signoff/kslib.toml state_c2 --schematic             # the state bench on the schematic
    kappa-slice energy ks_sablxor2 --mode dc --corner tt,ss --schematic   # 16-transition energy, a
                                                                    # table a corner (section below)
    kappa-slice energy sky130_fd_sc_hd__xor2_1 --corner tt,ss       # a kit cell, on its extraction
    signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic   # signoff's bench, same code
    python3 scripts/energy_schematic_runs.py                        # runs/energy-schematic.md: with and
                                                                    # without MBAL, and the kit's xor2_1
    python3 scripts/energy_sablxor2_runs.py                         # runs/energy-sablxor2.md: schematic
                                                                    # against extraction, pairs, the fault

Each exits 2 with one line naming what is missing or wrong (an unknown cell, a rule table that does not
load, PDK_ROOT unset, a tool not on PATH, an ngspice session that fails or stops early, a measure that
fails) and leaves no half-written view.

`make lib` runs `kappa-slice char` for every static cell and corner under `make -j$(nproc)`, then
`kappa-slice lib`, then `make views`. What `char` prints:

    ks_inv_2 at tt: characterising 1 arcs of 7 x 7 points in build/lib/tt/ks_inv_2
    ks_inv_2 at tt: characterised (sha256 c989418ff337695d)

or, when the cell's inputs are those that the committed Liberty names,

    ks_inv_2 at tt: inputs unchanged (sha256 c989418ff337695d), group kept from lib/kslib__tt_025C_1v80.lib

## Characterisation

- The netlist is the one that `signoff extract signoff/kslib.toml CELL` writes (build/extracted/CELL.spice),
  with libs.tech/combined models, at the corners of signoff/kslib.limits.toml: tt (tt, 1.80 V, 25 C) and
  ss (ss, 1.60 V, 100 C).
- Tables are 7 input slews by 7 loads, on the kit's sky130_fd_sc_hd__inv_2 grid of each corner: 0.01 to
  1.5 ns and 0.5 to 331 fF at tt, 0.01 to 5 ns and 0.5 to 705 fF at ss.
- Thresholds as the kit's: delay at 50%, slew 20% to 80%, slew_derate_from_library 1.0. The input is a
  straight ramp rail to rail; its whole length is slew / 0.6.
- Internal energy: rise_power is the energy that VPWR and VPB deliver over an output-rising edge less
  C V^2 of the load; fall_power is the supply energy over an output-falling edge. Leakage of both states
  over the window is taken off. Pin capacitance is charge over swing of the input source. Leakage is the
  power of every source at DC, per input state.
- One ngspice session an arc (`alter`, `tran`, `meas`, `destroy all`), one thread, one run folder a cell
  and corner (build/lib/CORNER/CELL/). Where an output depends on other inputs, the delay table holds the
  slowest side state, with that state's slew; energy is the mean over side states.
- Each cell group in lib/ opens with a comment naming the commit and date of its characterisation and
  the sha256 of its inputs (schematic, GDS, cell module, characterise.py, liberty.py, logic.py, corner
  and grid). `make` keeps a group whose inputs are unchanged. CI never characterises: signoff's arcs
  check simulates the committed tables again on a fresh extraction.
- verilog/CELL.v carries a specify block with the tt tables' middle point (slew 0.122 ns, load 12.9 fF).
- A latch (ks_c2: `LATCH` in its cell module) is a Liberty `latch ("IQ", "IQ_N")` with its enable and
  data_in, and its output's function is IQ. Each arc starts from a state that the cell holds: the deck
  sets it first (a DC point where the latch is enabled with the wanted data, then one input at a time,
  0.5 ns apart) and then moves the arc's input. Each output edge is its own combinational_rise or
  combinational_fall group under `when` of the side state that makes it (for ks_c2, A to Y rising when
  B, falling when !B). Leakage is given for each input vector and, where the latch holds, for each state
  (`when : "A&!B&IQ"`): a transient sets the state, and its node voltages seed the DC point where the
  power is read.

## ks_c2, the Muller C-element

- Y follows A when A = B and holds otherwise. Nine sites, 4.14 by 5.44 um, 22.52 um2.
- C-core onto the internal net `state` (pfets 1.0/0.15 um in series, nfets 0.65/0.15 um in series); the
  keeper loop wholly inside the cell: MPI/MNI (0.42/0.15 um) from `state` to fb, then the weak keeper
  MPK/MNK (0.42/1.0 um) back onto `state`; Y from `state` by its own inverter MPO/MNO (1.0/0.65 um).
  `state` is labelled in the top cell, so signoff keeps its name in every extraction.
- The keeper is long rather than a stack of short devices: its gate takes the contacted pitch 1.38 um
  (1.28 um needed). A 0.42/0.15 um keeper overpowers the core: tests/test_c2.py runs the switching bench
  benches/switch_c2.sp on a copy with it and requires a failure at tt and ss.
- The state bench benches/state_c2.sp (spec row c2_state): each of the four held states, `state` a
  quarter of the supply off its rail and 1 us of hold, then a 6 fF kick on Y against its level;
  held = 1 at tt and ss, on the schematic and the extraction, and 0 with the keeper's drive cut
  (runs/state-c2.md).

## ks_sablxor2 and the energy method

- ks_sablxor2 (cells/ks_sablxor2.spice): SABL XOR/XNOR. X = A^B and
  Y = !(A^B) while CLK = 1, both 0 while CLK = 0. A sense amplifier (cross-coupled MPX/MNX, MPY/MNY)
  over the DPDN's outputs dx and dy, precharge pfets MPPX/MPPY and a foot MF on CLK, the six-nfet
  fully connected XOR DPDN, the always-on MBAL between dx and dy, and output inverters. Every nfet
  is 0.42 um but the output nfets (0.65 um); output pfets 1.0 um; L = 0.15 um. signoff keys:
  precharge = "!CLK", legal = "!(A & A_N) & !(B & B_N)" (the spacer 0,0 is legal).
- `kappa-slice energy CELL --mode dc --corner tt,ss [--schematic] [--load 2f]` simulates the netlist
  that `signoff extract signoff/kslib.toml CELL` writes (or cells/CELL.spice with --schematic; a kit
  cell by its full name, from the kit's GDS). One ngspice session a corner, one thread, in
  build/energy/CELL/MODE/CORNER/ (energy16.sp, energy16.log, values.csv). The stimulus follows
  architecture section 7: 18 cycles (20 ns; 10 ns for a single-rail clocked cell), the first a warm-up,
  then the de Bruijn order; 50 ps edges; the spacer in precharge and new dual-rail values 1 ns after CLK
  rises; 2 fF on every output. E_k is the energy that VPWR (VPB tied to it) delivers over the cycle
  that ends transition k; the CLK source and the input sources are integrated apart. `--mode
  powerclock` exits 2: it is step 8.
- What it prints, a table a corner (`kappa-slice energy ks_sablxor2 --corner tt --schematic` at commit
  d0d805f on 2026-12-20, the same energy code as at the next commits; rows 3 to 15 left out here):

        ks_sablxor2, mode dc, corner tt (1.80 V, 25 C): schematic cells/ks_sablxor2.spice
          dual-rail, precharged; 20 ns a cycle; 2 fF on X, Y
            k     AB      E_k fJ     CLK fJ  inputs fJ  X, Y at end
            1  00>00     27.3427     0.2765     1.2592  0 1
            2  00>01     27.3421     0.2773     1.2593  1 0
           16  11>00     27.3434     0.2767     1.2585  0 1
          Emin   27.3416 fJ
          Emax   27.3435 fJ
          mean   27.3425 fJ
          sigma  0.000469 fJ
          NED    0.0069 %
          NSD    0.0017 %
          CLK source, mean of the 16 cycles     0.2766 fJ
          input sources, mean of the 16 cycles  1.2591 fJ

- The command bench energy_sablxor2_dc in signoff/kslib.toml runs the same code on `$SIGNOFF_NETLIST`
  with `$SIGNOFF_HEADER` (`kappa-slice energy ks_sablxor2 --mode dc --signoff`) and prints ned_pct,
  nsd_pct, emin_fj, emax_fj and mean_fj for the spec rows sablxor2_nsd and sablxor2_ned. On the
  schematic it gives NSD 0.0017% at tt and 0.0022% at ss, and 0.41% and 0.42% on a copy without MBAL
  (runs/energy-schematic.md).

### The drawing

- 16 sites, 7.36 by 5.44 um (src/kappa_slice/cells/sablxor2.py). The true half (MB, MANX, MNX, MAY,
  MPX, MPPX, the X inverter) is drawn left of the cell's vertical axis and mirrored into the false half
  under the false names. MF and MBAL sit on the axis. The DPDN's gates are horizontal on vertical
  diffusion strips: each main strip holds cm, B's gate, u, A_N's gate, dx, the sense nfet and sx; A's
  gates cross the legs that join u and v to the top bar, where MBAL joins dx and dy.
- Where the XOR crosses the axis, each net takes the same shapes. The sense nodes' met1 lanes cross
  twice, and sx and sy each jog once in met1 and dive once in li1; dx and dy cross once over the top
  bar, one in li1 and one hopping in met1.
- The mirror maps A and A_N each onto itself, and only A_N's gates face the sense gates. A therefore
  carries a met1 line and a short stub up the axis, sized so that A and A_N couple alike to sx + sy
  and to the nodes that VPWR recharges: a falling rail draws that coupling's charge from VPWR in every
  precharge, so an unequal coupling makes the energy depend on the previous value of A.
- Pins: B and B_N, X and Y on the li1 tracks either side of the axis; A on those tracks and A_N on the
  next ones out, both halves alike; CLK on both halves.
- What `kappa-slice cell ks_sablxor2 --rules rules/t16.py -o build/cells` prints:

        build/cells/ks_sablxor2.gds
        build/cells/ks_sablxor2.lef
        build/cells/ks_sablxor2.cdl
        build/cells/ks_sablxor2.v

- The Verilog view is behavioural with precharge (X = Y = 0 while CLK = 0). ks_sablxor2 has no
  Liberty yet: `kappa-slice cells --static` leaves it out of `make lib`, and `kappa-slice char
  ks_sablxor2` exits 2. Its logic, liberty and arcs rows stay on signoff/pending until the dynamic
  characteriser.

### After extraction

- `kappa-slice energy ks_sablxor2 --corner tt` on build/extracted/ks_sablxor2.spice at commit 5f93645
  on 2026-12-20 (rows 3 to 15 left out here):

        ks_sablxor2, mode dc, corner tt (1.80 V, 25 C): extracted build/extracted/ks_sablxor2.spice (signoff extract)
          dual-rail, precharged; 20 ns a cycle; 2 fF on X, Y
            k     AB      E_k fJ     CLK fJ  inputs fJ  X, Y at end
            1  00>00     49.0544     0.6866     1.8497  0 1
            2  00>01     49.1929     0.6927     1.8502  1 0
           16  11>00     49.1336     0.5228     2.8300  0 1
          Emin   49.0506 fJ
          Emax   49.2067 fJ
          mean   49.1140 fJ
          sigma  0.050867 fJ
          NED    0.3172 %
          NSD    0.1036 %
          CLK source, mean of the 16 cycles     0.7671 fJ
          input sources, mean of the 16 cycles  1.7507 fJ

- `kappa-slice pairs ks_sablxor2` prints each true/false pair's wiring capacitance and mismatch and each
  input rail's coupling to sx, sy, X and Y, and exits 2 when a rail pair couples to sx + sy or to X + Y
  more than 0.01 fF apart. Both corners, every pair and the fault's figures: runs/energy-sablxor2.md.
- The fault sablxor2_no_balance (tests/faults/sablxor2_no_balance.patch, a deliberate test bug) removes
  MBAL from schematic and drawing; `signoff run signoff/kslib.toml --only faults` catches it on
  sablxor2_nsd.

## The template t16

- 5.44 um high: 16 horizontal met1 tracks of 0.34 um. SITE ks_t16, 0.46 by 5.44 um; widths are whole sites.
- met1 rails 0.48 um wide centred on the bottom (VGND) and top (VPWR) edges, li1 0.17 um under them, an
  mcon on every vertical track.
- nwell over the upper half, 0.19 um past the top edge and the sides; nsdm under it, psdm over it; npc in
  one band for poly contacts, 2.065 to 2.535 um unless the cell asks for its own (ks_c2: 1.24 to 2.965 um).
- areaid.sc (81/4) and prBoundary (235/4) over the cell. Pins on li1 (67/16 with 67/5 text), over a
  vertical li1 track (0.46 um pitch, offset 0.23 um). Body pins VPB (nwell) and VNB (substrate).
- Every nfet at least 0.42 um wide (design review F14); L = 0.15 um, but for a keeper's long gate
  (L = 1.0 um), which takes the contacted pitch that licon.1, licon.11 and its length need, in whole sites.

## Layout of the repository

    rules/t16.py          the rule table: kit rules with their deck locators, GDS layers, template constants
    cells/*.spice         schematics, written from the circuit
    benches/*.sp          SPICE benches: state_c2 (signoff's spec row c2_state), switch_c2 (tests),
                          energy16 (the template of `kappa-slice energy` and energy_sablxor2_dc)
    scripts/              state_c2_runs.py, energy_schematic_runs.py and energy_sablxor2_runs.py, the
                          generators of runs/state-c2.md, runs/energy-schematic.md and runs/energy-sablxor2.md
    src/kappa_slice/      cli, rules, rulecheck, spice, draw, template, build, views, bins, tools, cells/,
                          characterise, liberty, libcmd, libread, logic, datasheet, energy, pairs, symmetry
    signoff/              kslib.toml (ours), kslib.limits.toml and pending (locked copies)
    lef/ verilog/         committed small views, generated by `make views`; signoff checks that they equal
                          a fresh drawing
    lib/                  committed Liberty, generated by `make lib`; signoff's arcs check simulates it
    tests/                pytest; tests/misses.md lists cases that fail and stay in; tests/nombal.py and
                          tests/study/ make the study copy without MBAL; tests/faults/ holds the planted
                          faults that `signoff run` applies to copies
    doc/design_review.rst design-review findings and the test or run that shows each fix
    doc/datasheets/       datasheets of each cell beside its nearest sky130_fd_sc_hd cell (steps 6 and 16)
    runs/                 short reports, each naming its command, commit and date

Not committed: build/, GDS, waveforms, extraction output, .def, .spef, .log.

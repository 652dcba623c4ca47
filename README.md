# kappa-slice

## 1. Design

kappa-slice is a Python tool and a standard-cell library, kslib, for SKY130 (sky130A, sky130_fd_pr
devices). It draws SABL, DCVSL, dynamic and C-element cells from a design-rule table with gdstk. From
these cells it will build a 4-bit dual-rail key-addition slice whose energy per transition is flatter
than that of the same function built from sky130_fd_sc_hd.

The work lands in the steps of the architecture's section 14 (Order of work). The table below lists what
each step built so far.

| step | what it built |
|---|---|
| 1 | the rule table, the t16 template, ks_tap and ks_inv_2 |
| 2 | the characteriser, with the Liberty of both cells at tt and ss |
| 3 | ks_c2, the Muller C-element, with its held net `state`, its state bench and its switching test |
| 4 | ks_sablxor2's schematic and the energy method, `kappa-slice energy` |
| 5 | ks_sablxor2 drawn on 16 sites, with the no-balance fault. Its A/A_N and dx/dy pairs miss cells_pairs (runs/energy-sablxor2.md). |
| 6 | the Liberty of precharged cells, with ks_sablxor2 at tt and ss and its datasheet beside sky130_fd_sc_hd__xor2_1 |
| 7 | the routed block build/allcells, which signoff's routed check judges (section 9) |
| 8 | the power clock, `kappa-slice energy --mode powerclock`, with ks_sablxor2's power-clock rows and its study (section 8.9) |

## 2. Two commands on a fresh machine

A fresh machine needs two commands.

    make          # set-up and the main job
    make test     # drawing, pytest, signoff, then the open items

`make` installs the package with gdstk, numpy and pytest from the registry, draws every cell, builds the
routed block build/allcells and brings lib/ up to date. A cell is characterised again only when its
schematic, its drawing or the characteriser changed.

`make test` runs `make allcells` (which draws first), pytest and `signoff run signoff/kslib.toml`, and
then prints the open items.
The last line before the open items is signoff's verdict, which section 3 explains. In the latest run
recorded in runs/ci-time.md (step 8, at commit 1c8e585) the verdict was `SIGNOFF OPEN`.

## 3. What it needs

The project needs the following on the machine.

- `PDK_ROOT` holds sky130A. The rule test reads `libs.tech/magic/sky130A.tech` and
  `libs.tech/klayout/drc/sky130A_mr.drc` there, and the bin test reads `libs.tech/combined`.
- Magic, Netgen, KLayout, ngspice and OpenROAD are on PATH.
- `FLOW_HOME` holds OpenROAD-flow-scripts, whose platforms/sky130hd/make_tracks.tcl the routed block
  reads.
- `signoff`, the sign-off command of this machine, is installed.

signoff judges what the project builds in its checks drc, lvs, pex, lef, original, abutment, logic,
liberty, arcs, spec and faults. The project does not write or wrap these checks. The last line that
signoff prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
item that fails is on the open list, signoff/pending, which `make test` prints after the verdict.

## 4. Commands

### 4.1 kappa-slice and the run scripts

The table below gives each command with what it writes or prints. `kappa-slice` is the package's entry
point, and the Makefile calls the same program as `PYTHONPATH=src python3 -m kappa_slice.cli`.

| command | what it writes or prints |
|---|---|
| `kappa-slice cell ks_inv_2 --rules rules/t16.py -o build/cells` | GDS, LEF, CDL and Verilog of one cell |
| `kappa-slice cell all --rules rules/t16.py -o build/cells` | the same views of every cell |
| `kappa-slice techlef --rules rules/t16.py -o build/cells` | the LEF of SITE ks_t16, and the kit's sky130_fd_sc_hd__nom.tlef with the site added |
| `kappa-slice allcells -o build/allcells` | the routed block of every drawn row cell, and a summary (section 9) |
| `kappa-slice char ks_inv_2 --corner tt -o build/lib` | the characterisation of one cell at one corner |
| `kappa-slice lib --corner tt,ss -j 8` | lib/kslib__tt_025C_1v80.lib and lib/kslib__ss_100C_1v60.lib |
| `kappa-slice datasheet ks_inv_2 -o doc/datasheets` | the cell's datasheet beside sky130_fd_sc_hd__inv_2 (ks_sablxor2: beside sky130_fd_sc_hd__xor2_1) |
| `kappa-slice cells` | every cell |
| `kappa-slice pairs ks_sablxor2` | the true/false capacitance and input-rail coupling of build/extracted/CELL.spice |
| `kappa-slice energy ks_sablxor2 --mode dc --corner tt,ss --schematic` | the 16-transition energy, a table a corner (section 8.2) |
| `kappa-slice energy ks_sablxor2 --mode powerclock --corner tt,ss` | the same under the power clock (section 8.9) |
| `kappa-slice energy sky130_fd_sc_hd__xor2_1 --corner tt,ss` | the same for a kit cell, on its extraction |
| `signoff sim signoff/kslib.toml state_c2 --schematic` | the state bench on the schematic |
| `signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic` | signoff's energy bench, which runs the same code |
| `signoff sim signoff/kslib.toml energy_sablxor2_pc` | signoff's power-clock bench on the extracted cell |
| `python3 scripts/state_c2_runs.py` | runs/state-c2.md, the state bench on ks_c2, schematic and extracted, real and with the keeper cut |
| `python3 scripts/energy_schematic_runs.py` | runs/energy-schematic.md, the schematic with and without MBAL, and the kit's xor2_1 |
| `python3 scripts/energy_sablxor2_runs.py` | runs/energy-sablxor2.md, the schematic against the extraction, the pairs and the fault |
| `python3 scripts/energy_powerclock_runs.py` | runs/energy-powerclock.md, ks_sablxor2 with and without MBAL in both modes, and the nodes behind its spread |
| `python3 scripts/allcells_runs.py` | runs/allcells.md, the routed block and signoff's routed check |

Each of these commands exits 2 with one line naming what is missing or wrong, and leaves no half-written
view. The causes are an unknown cell, a rule table that does not load, PDK_ROOT or FLOW_HOME unset, a
tool not on PATH, an ngspice session that fails or stops early, and a measure that fails.

### 4.2 Make targets

Besides `make` and `make test`, the Makefile has the targets below.

| target | what it does |
|---|---|
| `make gds` | draws GDS, LEF, CDL and Verilog of every cell and the site and technology LEF, and nothing else |
| `make views` | copies the drawn LEF and Verilog into the committed lef/ and verilog/ |
| `make allcells` | draws, then builds the routed block build/allcells (section 9) |
| `make extract` | runs `signoff extract signoff/kslib.toml` on every cell |
| `make lib` | runs `kappa-slice char` for every cell and corner under `make -j$(nproc)`, then `kappa-slice lib`, then `make views` |

`kappa-slice char` prints two lines for a cell that it characterises.

    ks_inv_2 at tt: characterising 1 arcs of 7 x 7 points in build/lib/tt/ks_inv_2
    ks_inv_2 at tt: characterised (sha256 c989418ff337695d)

When the cell's inputs are those that the committed Liberty names, it prints one line instead.

    ks_inv_2 at tt: inputs unchanged (sha256 c989418ff337695d), group kept from lib/kslib__tt_025C_1v80.lib

## 5. The template t16

Every cell is drawn on the template t16, whose features are given below.

| feature | value |
|---|---|
| height | 5.44 um, 16 horizontal met1 tracks of 0.34 um |
| site | SITE ks_t16, 0.46 by 5.44 um, and cell widths are whole sites |
| rails | met1 0.48 um wide, centred on the bottom (VGND) and top (VPWR) edges, with li1 0.17 um under them and an mcon on every vertical track |
| wells and implants | nwell over the upper half, 0.19 um past the top edge and the sides, with nsdm under it and psdm over it |
| npc | one band for poly contacts, 2.065 to 2.535 um unless the cell asks for its own (1.24 to 2.965 um in ks_c2) |
| markers | areaid.sc (81/4) and prBoundary (235/4) over the cell |
| pins | li1 (67/16 with 67/5 text), over a vertical li1 track (0.46 um pitch, offset 0.23 um) |
| LEF pins | each signal pin's own li1 and met1 as PORT shapes, other nets' metal as OBS, and VPWR and VGND as their met1 rails |
| body pins | VPB (nwell) and VNB (substrate) |
| nfet width | at least 0.42 um, the narrowest nfet_01v8 with a model bin at every corner |
| gate length | 0.15 um, but 1.0 um for a keeper's long gate |

A long gate takes the contacted pitch that licon.1, licon.11 and its length need, in whole sites.

## 6. Characterisation

### 6.1 Netlist and corners

The characteriser simulates the netlist that `signoff extract signoff/kslib.toml CELL` writes
(build/extracted/CELL.spice), with the libs.tech/combined models. It runs at the corners of
signoff/kslib.limits.toml. Tables are 7 input slews by 7 loads, on the kit's sky130_fd_sc_hd__inv_2
grid of each corner, as below.

| corner | process | supply | temperature | input slews | loads |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | 0.01 to 1.5 ns | 0.5 to 331 fF |
| ss | ss | 1.60 V | 100 C | 0.01 to 5 ns | 0.5 to 705 fF |

### 6.2 What is measured

Thresholds are those of the kit. Delay is taken at 50%, slew from 20% to 80%, and
slew_derate_from_library is 1.0. The input is a straight ramp from rail to rail, whose whole length is
slew / 0.6.

Internal energy is booked as follows. rise_power is the energy that VPWR and VPB deliver over an
output-rising edge, less C V^2 of the load. fall_power is the supply energy over an output-falling edge.
The leakage of both states over the window is taken off. Pin capacitance is the charge over the swing of
the input source. Leakage is the power of every source at DC, for each input state.

Each arc runs in one ngspice session (`alter`, `tran`, `meas`, `destroy all`) with one thread, and each
cell and corner has one run folder, build/lib/CORNER/CELL/. Where an output depends on other inputs, the
delay table holds the slowest side state with that state's slew, and the energy is the mean over the
side states.

verilog/CELL.v carries a specify block with the middle point of the tt tables (slew 0.122 ns, load
12.9 fF).

### 6.3 Kept groups and CI

Each cell group in lib/ opens with a comment naming the commit and date of its characterisation and the
sha256 of its inputs. The inputs are the schematic, the GDS, the cell module, characterise.py,
liberty.py, logic.py, simulation.py, the corner and the grid. `make` keeps a group whose inputs are unchanged. CI never
characterises. Instead, signoff's arcs check simulates the committed tables again on a fresh extraction.

### 6.4 Latches

A latch (ks_c2, marked `LATCH` in its cell module) is a Liberty `latch ("IQ", "IQ_N")` with its enable
and data_in, and its output's function is IQ. Each arc starts from a state that the cell holds. The deck
first sets that state at a DC point where the latch is enabled with the wanted data, then moves one
input at a time, 0.5 ns apart, and then moves the arc's input.

Each output edge is its own combinational_rise or combinational_fall group, under `when` of the side
state that makes it. For ks_c2, A to Y rises when B and falls when !B. Leakage is given for each input
vector and, where the latch holds, for each state (`when : "A&!B&IQ"`). For a held state, a transient
sets the state, and its node voltages seed the DC point where the power is read.

### 6.5 Precharged cells

A precharged cell (ks_sablxor2) names `FUNCTION`, `PRECHARGE` and `LEGAL` in its cell module. Its
outputs rest while CLK = 0. While CLK = 1 its data inputs may only rise, and a vector that `LEGAL`
refuses, such as A = A_N = 1, is never simulated. Its Liberty function says what its Verilog model says,
precharge included, as `(CLK & ((A & B_N) | (A_N & B)))`.

The arcs are of two kinds, as below.

| arc | side states | edges | Liberty groups |
|---|---|---|---|
| CLK to an output | each legal data vector that evaluates the output | CLK rising (evaluation) and falling (precharge) | one combinational group and one internal_power group a data vector, each under its `when` |
| a data input to an output | the other inputs with CLK = 1, where the input's rise moves the output | the input rising | one combinational_rise group under `when` of its side states |

Each transient starts at a DC point in precharge with the side state's data. An evaluating edge of a
data input then follows one step of CLK to 1. CLK's falling edge follows an evaluation of 10 ns, half the
cycle, or a whole settling window of the load where that is longer. Charge left on the pull-down
network would make the precharge faster than in use, so each CLK arc checks that no inner node of the
cell moves more than 2% of the rail in the nanosecond before its edge. Every arc checks that the output
is within 2% of its rail when the input edge starts.

A data input's rise capacitance comes from its arcs. Its fall capacitance comes from its fall back to the
spacer in precharge, one transient a slew, in which the outputs must stay at rest. Leakage is given for
each legal data vector in precharge and for each vector that evaluates an output while CLK = 1. A vector
that leaves the outputs at rest while CLK = 1 floats the sense nodes, so it has no steady leakage and is
not listed. Where a data edge starts in such a vector, its window takes the leakage of the vector after
the edge.

verilog/CELL.v gives each CLK path the slowest of its data vectors at the middle point, and each data
path its one delay.

The energy booked on a CLK arc holds the data valid through precharge, which charges the DPDN's inner
nodes as well. In the 16-transition bench the data return to the spacer as CLK falls, so its cycle takes
less. The Liberty books no energy for a CLK cycle that moves no output, nor for a data input's fall in
precharge.

## 7. ks_c2, the Muller C-element

### 7.1 Function and size

Y follows A when A = B and holds otherwise. The cell is nine sites wide, 4.14 by 5.44 um, 22.52 um2.
At power-up the cell holds 0 only when both inputs are low. Powered up with A != B it can come up
holding 1, while the Verilog model starts at 0.

### 7.2 Circuit

The C-core drives the internal net `state`, with pfets of 1.0/0.15 um in series and nfets of
0.65/0.15 um in series. The keeper loop lies wholly inside the cell. MPI/MNI (0.42/0.15 um) drive fb
from `state`, and the weak keeper MPK/MNK (0.42/1.0 um) drives `state` back from fb. Y is driven from
`state` by its own inverter, MPO/MNO (1.0/0.65 um). `state` is labelled in the top cell, so signoff
keeps its name in every extraction.

The keeper is long rather than a stack of short devices. Its gate takes the contacted pitch of 1.38 um,
where 1.28 um is needed. A 0.42/0.15 um keeper overpowers the core. tests/test_c2.py runs the switching
bench benches/switch_c2.sp on a copy with such a keeper and requires a failure at tt and ss.

### 7.3 State bench

The state bench benches/state_c2.sp serves the spec row c2_state. In each of the four held states it
starts `state` a quarter of the supply off its rail and holds for 1 us, and it then kicks Y with 6 fF
against its level. The bench gives held = 1 at tt and ss, on the schematic and on the extraction, and
held = 0 with the keeper's drive cut (runs/state-c2.md).

## 8. ks_sablxor2 and the energy method

### 8.1 Function

ks_sablxor2 (cells/ks_sablxor2.spice) is a SABL XOR/XNOR. While CLK = 1, X = A^B and Y = !(A^B). While
CLK = 0, both are 0.

A sense amplifier (cross-coupled MPX/MNX and MPY/MNY) sits over the DPDN's outputs dx and dy. The cell
has precharge pfets MPPX/MPPY, a foot MF on CLK, the six-nfet fully connected XOR DPDN, the always-on
MBAL between dx and dy, and output inverters. Every nfet is 0.42 um wide but the output nfets, which are
0.65 um. The output pfets are 1.0 um wide, and L = 0.15 um.

The cell's signoff keys are precharge = "!CLK" and legal = "!(A & A_N) & !(B & B_N)", so the spacer
0,0 is legal.

Every figure and check here is for nominal devices. With local device mismatch the energy spread is
several times larger (design review M5), and the sense amplifier can resolve to the wrong output, most
often when the A pair arrives before the B pair.

### 8.2 The energy command

`kappa-slice energy CELL --mode dc|powerclock --corner tt,ss [--schematic] [--load 2f]` simulates the
netlist that `signoff extract signoff/kslib.toml CELL` writes. With `--schematic` it simulates
cells/CELL.spice instead. A kit cell is named in full and is extracted from the kit's GDS. The command
runs one ngspice session a corner, with one thread, in build/energy/CELL/MODE/CORNER/ (energy16.sp,
energy16.log, values.csv).

The method is that of "Resistance against power analysis of adiabatic, dynamic and differential
logics", section III. The bench runs 18 cycles, the first a warm-up and the rest in the de Bruijn
order. The cycle follows the kind that the cell's module declares as KIND: 20 ns for a differential or
a static cell, 10 ns for a single-rail dynamic one. A kit cell is static. Edges are 50 ps and every
output carries 2 fF. E_k is the energy that VPWR (with VPB tied to it) delivers over the cycle that
ends transition k, and Q_k is the charge that it delivers. The CLK source and the input sources are
integrated apart.

In DC mode each cycle's window starts as CLK falls and the dual-rail inputs return to the spacer, so
it holds one whole precharge, the one after the previous evaluation, and then one evaluation. The new
dual-rail values arrive 1 ns after CLK rises at the middle of the cycle. A cell without CLK takes its
inputs at that same instant. The outputs are read 0.1 ns before the cycle ends.

The command prints a table a corner, and the table states the supply and the window. The output below
is from `kappa-slice energy ks_sablxor2 --corner tt --schematic` at commit fae56ef on
2026-12-20. Rows 3 to 15 are left out here.

        ks_sablxor2, mode dc, corner tt (1.80 V, 25 C): schematic cells/ks_sablxor2.spice
          differential cell, dual-rail, precharged; 20 ns a cycle; 2 fF on X, Y
          supply: DC 1.80 V
          window: each starts as CLK falls and the inputs return to the spacer; one whole precharge, then one evaluation
            k     AB      E_k fJ     Q_k fC     CLK fJ  inputs fJ  X, Y at 19.9 ns
            1  00>00     27.3427    15.1904     0.2765     1.2592  0 1
            2  00>01     27.3421    15.1901     0.2773     1.2593  1 0
           16  11>00     27.3434    15.1908     0.2767     1.2585  0 1
          Emin   27.3416 fJ
          Emax   27.3435 fJ
          mean   27.3425 fJ
          sigma  0.000469 fJ
          NED    0.0069 %
          NSD    0.0017 %
          CLK source, mean of the 16 cycles     0.2766 fJ
          input sources, mean of the 16 cycles  1.2591 fJ

A module without KIND, a physical cell such as ks_tap, an unknown mode, a corner without a supply
voltage and a session that stops before its last cycle each end the command with one line and exit 2.

### 8.3 signoff's energy bench

The command bench energy_sablxor2_dc in signoff/kslib.toml runs the same code on `$SIGNOFF_NETLIST`
with `$SIGNOFF_HEADER`, as `kappa-slice energy ks_sablxor2 --mode dc --signoff`. It prints ned_pct,
nsd_pct, emin_fj, emax_fj and mean_fj for the spec rows sablxor2_nsd and sablxor2_ned. On the schematic
it gives NSD 0.0017% at tt and 0.0022% at ss, and 0.41% and 0.42% on a copy without MBAL
(runs/energy-schematic.md).

### 8.4 The drawing

ks_sablxor2 is 16 sites wide, 7.36 by 5.44 um (src/kappa_slice/cells/sablxor2.py). The true half (MB,
MANX, MNX, MAY, MPX, MPPX and the X inverter) is drawn left of the cell's vertical axis and mirrored into
the false half under the false names. MF and MBAL sit on the axis.

The DPDN's gates are horizontal on vertical diffusion strips. Each main strip holds cm, B's gate, u,
A_N's gate, dx, the sense nfet and sx. A's gates cross the legs that join u and v to the top bar, where
MBAL joins dx and dy.

Where the XOR crosses the axis, each net takes the same shapes. The sense nodes' met1 lanes cross twice,
and sx and sy each jog once in met1 and dive once in li1. dx and dy cross once over the top bar, one in
li1 and one hopping in met1.

The mirror maps A and A_N each onto itself, and only A_N's gates face the sense gates. A therefore
carries a met1 line and a short stub up the axis, sized so that A and A_N couple alike to sx + sy and to
the nodes that VPWR recharges. A falling rail draws that coupling's charge from VPWR in every precharge,
so an unequal coupling would make the energy depend on the previous value of A.

B and B_N, and X and Y, are pins on the li1 tracks either side of the axis. A is on those tracks and A_N
on the next ones out, both halves alike. CLK is a pin on both halves.

`kappa-slice cell ks_sablxor2 --rules rules/t16.py -o build/cells` prints the four views that it writes.

        build/cells/ks_sablxor2.gds
        build/cells/ks_sablxor2.lef
        build/cells/ks_sablxor2.cdl
        build/cells/ks_sablxor2.v

### 8.5 After extraction

The output below is from `kappa-slice energy ks_sablxor2 --corner tt` on
build/extracted/ks_sablxor2.spice at commit fae56ef on 2026-12-20. Rows 3 to 15 are left out
here.

        ks_sablxor2, mode dc, corner tt (1.80 V, 25 C): extracted build/extracted/ks_sablxor2.spice (signoff extract)
          differential cell, dual-rail, precharged; 20 ns a cycle; 2 fF on X, Y
          supply: DC 1.80 V
          window: each starts as CLK falls and the inputs return to the spacer; one whole precharge, then one evaluation
            k     AB      E_k fJ     Q_k fC     CLK fJ  inputs fJ  X, Y at 19.9 ns
            1  00>00     49.0544    27.2525     0.6866     1.8497  0 1
            2  00>01     49.1929    27.3294     0.6927     1.8502  1 0
           16  11>00     49.1336    27.2965     0.5228     2.8300  0 1
          Emin   49.0506 fJ
          Emax   49.2067 fJ
          mean   49.1140 fJ
          sigma  0.050867 fJ
          NED    0.3172 %
          NSD    0.1036 %
          CLK source, mean of the 16 cycles     0.7671 fJ
          input sources, mean of the 16 cycles  1.7507 fJ

`kappa-slice pairs ks_sablxor2` prints each true/false pair's wiring capacitance and mismatch, and each
input rail's coupling to sx, sy, X and Y. It exits 2 when a rail pair couples to sx + sy or to X + Y
more than 0.01 fF apart. runs/energy-sablxor2.md gives both corners, every pair and the fault's
figures.

### 8.6 The fault sablxor2_no_balance

The fault sablxor2_no_balance (tests/faults/sablxor2_no_balance.patch, a deliberate test bug) removes
MBAL from the schematic and the drawing. `signoff run signoff/kslib.toml --only faults` catches it on
sablxor2_nsd.

### 8.7 Views and Liberty

The Verilog view is behavioural with precharge (X = Y = 0 while CLK = 0). The Liberty of ks_sablxor2
follows section 6.5, and its datasheet sets it beside sky130_fd_sc_hd__xor2_1
(doc/datasheets/ks_sablxor2.md).

### 8.8 Out of the routed block

ks_sablxor2 is not in the routed block (section 9). Its data and output pins are li1 stubs that each
cross one met1 track, and that track lies under met1 of other nets. detailed_route stops at DRT-0073
with no access point for A. The cell joins the block when it is drawn again with every signal pin
across three free met1 tracks, and until then the row `kslib:routed:uses/ks_sablxor2` stays on
signoff/pending.

### 8.9 The power clock

With `--mode powerclock` the supply VPWR, and VPB with it, is a trapezoid of four equal quarters of the
cycle: a wait at 0 V, a ramp up to the corner's supply (1.8 V at tt, 1.6 V at ss), a hold and a ramp
down. The first paper states only that its supplies are trapezoidal, at 50 MHz for differential gates
and 100 MHz for dynamic ones. The phases below are the project's own.

- CLK is 0 through wait and ramp up, so the precharge follows the rising supply, and 1 through hold
  and ramp down.
- Dual-rail inputs sit at the spacer through wait and hold the cycle's value from the start of ramp up
  to the end of ramp down. A dual-rail cell without CLK sees the spacer too.
- Single-rail inputs take the cycle's value as ramp up starts.
- The window starts with the wait quarter, as CLK falls and the inputs return to the spacer. E_k
  integrates -v i over the whole window, so the energy returned on the ramp down counts against what
  was drawn.
- The outputs are read 0.1 ns before the hold quarter ends, since the ramp down takes every node
  to 0 V.

The output below is from `kappa-slice energy ks_sablxor2 --mode powerclock --corner tt,ss` on the
extraction at commit fae56ef on 2026-12-20. Rows 3 to 15 of each corner are left out here.

        ks_sablxor2, mode powerclock, corner tt (1.80 V, 25 C): extracted build/extracted/ks_sablxor2.spice (signoff extract)
          differential cell, dual-rail, precharged; 20 ns a cycle; 2 fF on X, Y
          supply: power clock from 0 to 1.80 V in four quarters of 5 ns (wait, ramp up, hold, ramp down)
          window: each starts with the wait quarter, as CLK falls and the inputs return to the spacer; precharge on ramp up, evaluation on hold, recovery on ramp down
            k     AB      E_k fJ     Q_k fC     CLK fJ  inputs fJ  X, Y at 14.9 ns
            1  00>00     27.9166    17.3694     5.6558    -0.3875  0 1
            2  00>01     27.9856    17.3841     5.6562    -0.3740  1 0
           16  11>00     27.8466    17.3345     5.4929     0.6074  0 1
          Emin   27.8466 fJ
          Emax   28.0680 fJ
          mean   27.9655 fJ
          sigma  0.059885 fJ
          NED    0.7888 %
          NSD    0.2141 %
          CLK source, mean of the 16 cycles     5.5747 fJ
          input sources, mean of the 16 cycles  -0.3023 fJ

        ks_sablxor2, mode powerclock, corner ss (1.60 V, 100 C): extracted build/extracted/ks_sablxor2.spice (signoff extract)
          differential cell, dual-rail, precharged; 20 ns a cycle; 2 fF on X, Y
          supply: power clock from 0 to 1.60 V in four quarters of 5 ns (wait, ramp up, hold, ramp down)
          window: each starts with the wait quarter, as CLK falls and the inputs return to the spacer; precharge on ramp up, evaluation on hold, recovery on ramp down
            k     AB      E_k fJ     Q_k fC     CLK fJ  inputs fJ  X, Y at 14.9 ns
            1  00>00     23.6496    16.3942     4.4238    -0.3027  0 1
            2  00>01     23.7028    16.4010     4.4234    -0.2880  1 0
           16  11>00     23.5987    16.3746     4.2939     0.4793  0 1
          Emin   23.5987 fJ
          Emax   23.7757 fJ
          mean   23.6958 fJ
          sigma  0.048831 fJ
          NED    0.7445 %
          NSD    0.2061 %
          CLK source, mean of the 16 cycles     4.3588 fJ
          input sources, mean of the 16 cycles  -0.2377 fJ

The bench energy_sablxor2_pc in signoff/kslib.toml runs the same code as `kappa-slice energy
ks_sablxor2 --mode powerclock --signoff` for the rows sablxor2_nsd_pc (0.2%) and sablxor2_ned_pc
(0.5%). The drawn cell misses both, as the table above shows, and both rows stay on signoff/pending
with their figures until ks_sablxor2 is drawn again.

runs/energy-powerclock.md gives the study, which scripts/energy_powerclock_runs.py writes. It holds the
schematic and the extraction, each with and without MBAL, in both modes at tt and ss. It also holds the
16 energies of the extracted cell by previous and present input, a probe that removes groups of wiring
capacitors from a copy of the extraction, and the kit's xor2_1 under the power clock. The table below
gives its NSD in percent.

| netlist | MBAL | tt, DC | tt, power clock | ss, DC | ss, power clock |
|---|---|---|---|---|---|
| schematic | with | 0.0017 | 0.0550 | 0.0027 | 0.0200 |
| schematic | without | 0.4091 | 0.4502 | 0.4210 | 0.2894 |
| extracted | with | 0.1036 | 0.2141 | 0.1637 | 0.2061 |
| extracted | without | 0.7128 | 0.6659 | 0.7981 | 0.5860 |

The study finds the following.

- On the schematic, MBAL keeps NSD under the power clock at 0.055% (tt), and without it NSD is over
  the row at both corners. tests/test_energy.py holds both on every `make test`.
- On the drawn cell, the present and the previous value of A set most of the spread. Removing the six
  wiring capacitors between A or A_N and the floating DPDN nodes u, v and cm from a copy of the
  extraction brings both rows within their limits at tt and ss. A couples to these nodes with
  0.0223 fF and A_N with 0.0584 fF.

## 9. The routed block allcells

### 9.1 Design

build/allcells is the block that signoff's routed check judges. It holds every drawn row cell but
those that src/kappa_slice/block.py lists in LEFT_OUT, each with its reason. A cell drawn later joins the
block with no change to the code, because the netlist is written from each cell's LEF.

The netlist has three instances of each row cell but ks_tap. They are dealt in turn over four rows.
Input m of an instance is driven by the first output of the instance m + 1 places before it, which lies
in another row. An input with no such driver is a block port, and so is an output that drives nothing.

The placer packs each row from the core's left edge with no gap, because a one-site gap leaves an nwell
notch that fails nwell.2a. Each row has ks_tap at both ends and taps at most 15 um apart, centre to
centre. Rows are flipped N and FS in turn, and every x lies on whole sites from the die's origin. The
core's lower edge is two rows above the die's, and the core is at least wide enough for two met4 straps
of each supply. A shorter row ends in empty sites.

### 9.2 The run

`make allcells` runs `kappa-slice allcells`, which writes allcells.v and placement.tcl and runs
OpenROAD once on scripts/allcells.tcl, with one thread. The script sets the floorplan on SITE ks_t16,
reads the kit's make_tracks.tcl, places each instance with place_inst, and builds the supply grid with
met1 rails and met4 straps of 1.6 um at a 7.36 um pitch, which are the block's VPWR and VGND pins. Then
it places the signal pins on met2 and met3 and routes on met1 to met3 with global_route and
detailed_route (-droute_end_iter 64). KLayout (scripts/allcells_gds.py) merges the cells' GDS into the
routed DEF, and the top-level pins get drawn metal under their pin shapes.

The command prints what it built, as below (from `kappa-slice allcells` at commit e6b8731 on
2026-12-20).

    allcells: 14 instances in 4 rows
      ks_c2          3
      ks_inv_2       3
      ks_tap         8
      core 360.35 um2, die 1601.54 um2, utilisation 30.6%
      routed wire 92.0 um, 33 vias, 0 detailed-route violations
      left out: ks_sablxor2, its data and output pins are li1 stubs that each cross one met1 track under other metal, and detailed_route stops at DRT-0073 (no access point)
    build/allcells/allcells.v
    build/allcells/allcells.def
    build/allcells/allcells.odb
    build/allcells/allcells.gds

build/allcells/ also holds allcells.json (the figures), openroad.log, klayout.log and drt's
5_route_drc.rpt. runs/allcells.md gives the block's figures, the time of each stage and signoff's
routed items.

### 9.3 Failures

The command exits 2 with one line, and leaves no allcells.odb or allcells.gds, on an unknown cell, a
cell without LEF or GDS, a placement that overlaps or leaves a gap inside a row, taps more than 15 um
apart, openroad or klayout missing, FLOW_HOME unset, an ERROR line or a Tcl error in OpenROAD's log, a
run that stops before its last stage, and a drt report that cannot be read or whose count differs from
drt's log. A pin with no access point ends it with drt's own line, which names the cell, as below.

    kappa-slice: [ERROR DRT-0073] No access point for sablxor2_0/A (ks_sablxor2).

A run that leaves detailed-route violations fails too. The run folder build/allcells/run/ keeps the
logs of a failed run.

## 10. Layout of the repository

The repository holds the following.

| path | contents |
|---|---|
| rules/t16.py | the rule table, with the kit rules and their deck locators, the GDS layers and the template constants |
| cells/*.spice | schematics, written from the circuit |
| benches/*.sp | SPICE benches state_c2 (signoff's spec row c2_state), switch_c2 (tests) and energy16 (the template of `kappa-slice energy`, energy_sablxor2_dc and energy_sablxor2_pc) |
| scripts/ | state_c2_runs.py, energy_schematic_runs.py, energy_sablxor2_runs.py, energy_powerclock_runs.py and allcells_runs.py, the generators of runs/state-c2.md, runs/energy-schematic.md, runs/energy-sablxor2.md, runs/energy-powerclock.md and runs/allcells.md; allcells.tcl (OpenROAD) and allcells_gds.py (KLayout), the routed block's scripts |
| src/kappa_slice/ | cli, rules, rulecheck, spice, draw, template, build, views, bins, tools, cells/, characterise, simulation, liberty, libcmd, libread, logic, datasheet, energy, pairs, symmetry, block |
| signoff/ | kslib.toml (ours), and kslib.limits.toml and pending (locked copies) |
| lef/, verilog/ | committed small views, generated by `make views`, and signoff checks that they equal a fresh drawing |
| lib/ | committed Liberty, generated by `make lib`, which signoff's arcs check simulates |
| tests/ | pytest. tests/misses.md lists cases that fail and stay in. tests/nombal.py and tests/study/ make the study copy without MBAL. tests/faults/ holds the planted faults that `signoff run` applies to copies, and tests/planted/ the deliberate bugs that pytest applies to copies. tests/fixtures/drt/ holds excerpts of drt's violation report. |
| doc/design_review.rst | the design-review findings and the test or run that shows each fix |
| doc/datasheets/ | datasheets of each cell beside its nearest sky130_fd_sc_hd cell (steps 6 and 16) |
| runs/ | short reports, each naming its command, commit and date |

build/, GDS files, waveforms, extraction output, .def, .spef and .log files are not committed.

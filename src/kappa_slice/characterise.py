"""Characterise a kslib cell at one corner in ngspice: NLDM delay, slew and internal energy tables,
pin capacitance and leakage per state, from the netlist that `signoff extract` writes.

Conventions, as the kit's sky130_fd_sc_hd Liberty has them:
- delay from 50% of the input to 50% of the output; slew is the 20% to 80% time (slew_derate 1.0);
- the input is a straight ramp from rail to rail whose 20-80% time is the table's slew, so the whole
  ramp takes slew / 0.6;
- units: ns, pF, V, pJ (internal energy), nW (leakage).

Energy: E_sup is the energy that VPWR and VPB deliver over the window, less the leakage of the states
before and after the edge over that time. rise_power (output rising) is E_sup less C V^2 of the load,
which the supply charges; fall_power is E_sup. Their sum is the cell's own energy for one cycle.
Pin capacitance is charge over swing: the input source's charge over a whole settled edge, over VDD.
Leakage is the power of every source (supplies and inputs) at DC in each input state.

Latches (the C-elements): the cell module gives LATCH = {"out": ..., "enable": ..., "data_in": ...}
and the output's function is the latch state IQ. An arc is an input edge that moves the output from
a state that the cell holds: for each side state, the deck first sets the state (a DC point where the
latch is enabled with the wanted data, then one input at a time to the vector before the edge, each
step keeping the state), then the measured edge. Each output edge has its own side states, which
Liberty writes as combinational_rise and combinational_fall groups under `when`. Leakage in a held
input vector is measured for either state (`when` with IQ or !IQ): such a sequence sets the state,
and its node voltages are the nodesets of a DC point (op), where the power is read.

One ngspice session an arc (input pin to output pin): every side state, slew, load and edge of the
arc runs there in turn (`alter`, `tran`, `meas`, `destroy all`), one thread. The run folder is
build/lib/CORNER/CELL/. Each point echoes one record line; a missing record, a value that is not a
number, an output that has not settled at the end of its window, an ngspice error or a session that
stops before its last line each fail the characterisation with one line naming what.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, logic, spice, tools

# The grid of each corner: input slew (ns) by output load (pF), the index_1 and index_2 of the
# sky130_fd_sc_hd__inv_2 timing tables in the kit's Liberty of that corner
# (sky130_fd_sc_hd__tt_025C_1v80.lib, sky130_fd_sc_hd__ss_100C_1v60.lib); tests/test_characterise.py
# reads them there and compares.
GRIDS = {
    "tt": ((0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5),
           (0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431)),
    "ss": ((0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0),
           (0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966)),
}

DELAY_PCT = 50.0
SLEW_LO_PCT, SLEW_HI_PCT = 20.0, 80.0
SETTLE_PCT = 2.0          # the output must be within 2% of its rail at the end of each window
T_START_NS = 0.05         # DC before the input edge (or before the first step that sets a latch)
STEP_NS = 0.5             # a latch's state-setting steps: one input edge every STEP_NS
STEP_RAMP_NS = 0.05       # each such step's ramp, 0 to 100%
LEAK_SETTLE_NS = 20.0     # a latch's held state: settling after its last step before leakage is read
SETTLE_BASE_NS = 1.0      # window after the input ramp: base + per pF of load
SETTLE_NS_PER_PF = 40.0
TIMEOUT_S = 1800          # far above a normal session (seconds); a time-out is a failure

POWER_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SUPPLIES = ("VPWR", "VPB")  # the sources whose energy is booked; VGND and VNB sit at 0 V

SOURCES = ("src/kappa_slice/characterise.py", "src/kappa_slice/liberty.py", "src/kappa_slice/logic.py")


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def grid(self) -> tuple[tuple, tuple]:
        """(slews in ns, loads in pF) of this corner."""
        if self.name not in GRIDS:
            raise CharError(f"corner {self.name} has no grid; characterise.GRIDS has {', '.join(GRIDS)}")
        return GRIDS[self.name]

    @property
    def lib_name(self) -> str:
        """kslib__tt_025C_1v80, as the kit names its corners."""
        t = int(round(self.temp))
        temp = f"n{abs(t):02d}C" if t < 0 else f"{t:03d}C"
        v = f"{self.vdd:.2f}".replace(".", "v")
        return f"kslib__{self.process}_{temp}_{v}"


def load_corners(root: Path, names: list[str] | None = None) -> list[Corner]:
    """Corners from the locked limits, signoff/kslib.limits.toml; names pick and order them."""
    path = root / "signoff/kslib.limits.toml"
    try:
        lim = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharError(f"{path}: {e}") from None
    have = {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
            for c in lim.get("corner", [])}
    if not have:
        raise CharError(f"{path} names no corner")
    if names is None:
        return list(have.values())
    out = []
    for n in names:
        if n not in have:
            raise CharError(f"unknown corner {n}; {path} has {', '.join(have)}")
        out.append(have[n])
    return out


# --- the cell ----------------------------------------------------------------------------------

@dataclass
class Arc:
    pin: str                       # input
    out: str                       # output
    sense: str                     # positive_unate or negative_unate
    sides: list[dict[str, int]]    # side states of the other inputs under which pin moves out
    # a latch's arcs: the side states for the input rising (True) and falling (False), which differ;
    # None for a combinational arc, whose every side state serves both edges
    edge_sides: dict[bool, list[dict[str, int]]] | None = None

    def sides_for(self, rise: bool) -> list[dict[str, int]]:
        return self.sides if self.edge_sides is None else self.edge_sides[rise]


@dataclass(frozen=True)
class Latch:
    """A level latch: while enable is 1 the state IQ follows data_in; else it holds."""

    out: str
    enable: logic.Expr
    data_in: logic.Expr
    enable_text: str
    data_text: str

    def next(self, v: dict[str, int], q: int) -> int:
        return self.data_in.eval(v) if self.enable.eval(v) else q

    def held(self, v: dict[str, int]) -> bool:
        return not self.enable.eval(v)

    def leak_key(self, v: dict[str, int], q: int) -> str:
        """The `when` of a leakage state: the inputs, and the state where the latch holds."""
        w = logic.when(v)
        return f"{w}&{'IQ' if q else '!IQ'}" if self.held(v) else w


@dataclass
class CellSpec:
    name: str
    ports: list[str]               # schematic order
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, logic.Expr]
    arcs: list[Arc] = field(default_factory=list)
    settle_ns_per_pf: float = SETTLE_NS_PER_PF
    latch: Latch | None = None

    @property
    def signal(self) -> list[str]:
        return self.inputs + self.outputs


def cell_spec(name: str, root: Path) -> CellSpec | None:
    """The cell as the characteriser sees it: None for a cell with no output (a tap)."""
    mod = cells.module(name)
    sch = spice.read(root / mod.SCHEMATIC)
    pins = getattr(mod, "PINS", {})
    outputs = [p for p in sch.ports if pins.get(p) == "OUTPUT"]
    inputs = [p for p in sch.ports if pins.get(p) == "INPUT"]
    for p in sch.ports:
        if p not in pins and p not in POWER_PORTS:
            raise CharError(f"{name}: port {p} is neither a signal pin of the cell module nor a supply")
    if not outputs:
        return None
    settle = getattr(mod, "SETTLE_NS_PER_PF", SETTLE_NS_PER_PF)
    latch = getattr(mod, "LATCH", None)
    if latch is not None:
        return latch_spec(name, sch.ports, inputs, outputs, latch, settle)
    funcs = getattr(mod, "FUNCTION", None)
    if not funcs:
        raise CharError(f"{name}: the cell module gives no FUNCTION")
    spec = CellSpec(name, sch.ports, inputs, outputs, {o: logic.parse(funcs[o]) for o in outputs},
                    settle_ns_per_pf=settle)
    for o in outputs:
        f = spec.functions[o]
        extra = f.pins() - set(inputs)
        if extra:
            raise CharError(f"{name}: the function of {o} reads {sorted(extra)}, which are not inputs")
        spec.arcs += arcs_of(f, inputs, o, name)
    return spec


def latch_spec(name: str, ports: list[str], inputs: list[str], outputs: list[str], latch: dict,
               settle: float) -> CellSpec:
    """A latch cell: one output, which is the state IQ (LATCH = {"out", "enable", "data_in"})."""
    try:
        out, en, d = latch["out"], latch["enable"], latch["data_in"]
    except KeyError as e:
        raise CharError(f"{name}: LATCH lacks {e}") from None
    if outputs != [out]:
        raise CharError(f"{name}: a latch cell has one output, {out}; the pins give {outputs}")
    lt = Latch(out, logic.parse(en), logic.parse(d), en, d)
    for what, e in (("enable", lt.enable), ("data_in", lt.data_in)):
        extra = e.pins() - set(inputs)
        if extra:
            raise CharError(f"{name}: the latch's {what} reads {sorted(extra)}, which are not inputs")
    spec = CellSpec(name, ports, inputs, outputs, {out: logic.parse("IQ")}, settle_ns_per_pf=settle,
                    latch=lt)
    spec.arcs = latch_arcs(lt, inputs, name)
    return spec


def latch_arcs(lt: Latch, inputs: list[str], cell: str = "") -> list[Arc]:
    """The arcs of a latch: for each input, the side states under which its rising and its falling
    edge move the output out of a state that the cell holds before the edge. An input whose edges
    move the output both ways is refused (not unate), as is a held state that no edge leaves."""
    arcs = []
    for p in inputs:
        others = [q for q in inputs if q != p]
        edge_sides: dict[bool, list] = {True: [], False: []}
        senses = set()
        for rise in (True, False):
            for s in logic.states(others):
                before, after = {**s, p: 0 if rise else 1}, {**s, p: 1 if rise else 0}
                moves = set()
                for q in (0, 1):
                    if lt.next(before, q) == q and lt.next(after, q) != q:
                        moves.add(lt.next(after, q))
                if not moves:
                    continue
                if len(moves) > 1:
                    raise CharError(f"{cell}: {p} moves {lt.out} both ways in side state {logic.when(s)}")
                out_rises = moves.pop() == 1
                edge_sides[rise].append(s)
                senses.add("positive_unate" if out_rises == rise else "negative_unate")
        if not edge_sides[True] and not edge_sides[False]:
            continue
        if len(senses) > 1:
            raise CharError(f"{cell}: {p} to {lt.out} is not unate; non-unate arcs are not characterised yet")
        if not edge_sides[True] or not edge_sides[False]:
            one = "rising" if edge_sides[True] else "falling"
            raise CharError(f"{cell}: only the {one} edge of {p} moves {lt.out}; such an arc is not "
                            "characterised yet")
        union = [s for s in logic.states(others) if s in edge_sides[True] or s in edge_sides[False]]
        arcs.append(Arc(p, lt.out, senses.pop(), union, edge_sides))
    return arcs


def state_path(lt: Latch, inputs: list[str], target: dict[str, int], q: int) -> list[dict[str, int]]:
    """Input vectors that bring the latch to state q at the vector target: the first is a vector
    where the latch is enabled with data q (a DC point with one solution), each next one differs in
    one input, and every step keeps the state q. The shortest such path; an error where none is."""
    starts = [v for v in logic.states(inputs) if lt.enable.eval(v) and lt.data_in.eval(v) == q]
    key = lambda v: tuple(v[p] for p in inputs)
    prev: dict[tuple, tuple | None] = {key(v): None for v in starts}
    queue = deque(starts)
    while queue:
        v = queue.popleft()
        if v == target:
            path = [v]
            k = prev[key(v)]
            while k is not None:
                path.append(dict(zip(inputs, k)))
                k = prev[k]
            return path[::-1]
        for p in inputs:
            w = {**v, p: 1 - v[p]}
            if key(w) not in prev and lt.next(w, q) == q:
                prev[key(w)] = key(v)
                queue.append(w)
    raise CharError(f"no sequence of single input steps sets state {q} at {logic.when(target)}")


def arcs_of(f: logic.Expr, inputs: list[str], out: str, cell: str = "") -> list[Arc]:
    """One arc for each input that moves the output: the side states under which it does, and its
    sense. An input that moves the output both ways (xor) is refused here: such arcs need `when`
    groups, which come with the dynamic differential characteriser."""
    arcs = []
    for p in inputs:
        others = [q for q in inputs if q != p]
        sides, senses = [], set()
        for s in logic.states(others):
            lo, hi = f.eval({**s, p: 0}), f.eval({**s, p: 1})
            if lo != hi:
                sides.append(s)
                senses.add("positive_unate" if hi > lo else "negative_unate")
        if not sides:
            continue
        if len(senses) > 1:
            raise CharError(f"{cell}: {p} to {out} is not unate; non-unate arcs are not characterised yet")
        arcs.append(Arc(p, out, senses.pop(), sides))
    return arcs


# --- decks -------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    k: int          # record number
    side: int       # index into the arc's side states for this edge (Arc.sides_for)
    i: int          # slew index
    j: int          # load index
    rise: bool      # the input rises
    t0: float       # s: the input ramp starts
    ramp: float     # s: whole ramp, 0 to 100%
    tstop: float    # s
    seq: tuple = () # input vectors before the edge: seq[0] at DC, seq[m] from T_START + (m-1) STEP


def _vector(spec: CellSpec, side: dict[str, int], pin: str, level: int) -> dict[str, int]:
    """The input vector of a side state with the arc's pin at level, in the cell's input order."""
    v = {**side, pin: level}
    return {p: v[p] for p in spec.inputs}


def _before_edge(spec: CellSpec, arc: Arc, side: dict[str, int], rise: bool) -> list[dict[str, int]]:
    """The vectors that lead to the edge: the vector before it alone for a combinational cell; for
    a latch, the path that sets the state which the edge leaves."""
    target = _vector(spec, side, arc.pin, 0 if rise else 1)
    if spec.latch is None:
        return [target]
    out_rises = rise == (arc.sense == "positive_unate")
    return state_path(spec.latch, spec.inputs, target, 0 if out_rises else 1)


def points(spec: CellSpec, arc: Arc, slews, loads) -> list[Point]:
    out, k = [], 0
    for rise in (True, False):
        for side, st in enumerate(arc.sides_for(rise)):
            seq = tuple(_before_edge(spec, arc, st, rise))
            t0 = (T_START_NS + (len(seq) - 1) * STEP_NS) * 1e-9
            for i, s in enumerate(slews):
                ramp = s * 1e-9 / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)
                for j, c in enumerate(loads):
                    settle = (SETTLE_BASE_NS + spec.settle_ns_per_pf * c) * 1e-9
                    out.append(Point(k, side, i, j, rise, t0, ramp, t0 + ramp + settle, seq))
                    k += 1
    return out


def _g(v: float) -> str:
    return f"{v:.6g}"


def header(corner: Corner, netlist: Path) -> list[str]:
    lib = tools.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise CharError(f"{lib} does not exist")
    return [f'.lib "{lib}" {corner.process}', f".temp {_g(corner.temp)}", f".param vdd={_g(corner.vdd)}",
            f'.include "{netlist}"',
            ".option method=gear reltol=1e-4 chgtol=1e-16"]


def _supplies(spec: CellSpec, vdd: float) -> list[str]:
    out = []
    for p in spec.ports:
        if p in POWER_PORTS:
            v = vdd if POWER_PORTS[p] == "vdd" else 0.0
            out.append(f"v{p.lower()} {p} 0 {_g(v)}")
    return out


def _prologue(spec: CellSpec, corner: Corner, netlist: Path, what: str, source: str,
              extra: tuple[str, ...] = ()) -> list[str]:
    """A deck's first lines: the title, the models, the cell as xdut, its supplies, one source an
    input (its value `source`), any extra lines, and the opening of the control block."""
    lines = [f"* {spec.name}: {what} at {corner.name} ({corner.process}, {corner.vdd:.2f} V, "
             f"{_g(corner.temp)} C)",
             *header(corner, netlist),
             f"xdut {' '.join(spec.ports)} {spec.name}",
             *_supplies(spec, corner.vdd)]
    lines += [f"v{p.lower()} {p} 0 {source}" for p in spec.inputs]
    return lines + list(extra) + [".control", "set num_threads=1", "set noaskquit"]


def _sources_on(spec: CellSpec, v: dict[str, int]) -> list[str]:
    """The ports whose source stands at vdd in input vector v: the supplies and the high inputs.
    Leakage is the power of all of them."""
    return [p for p in spec.ports if POWER_PORTS.get(p) == "vdd"] + [p for p in spec.inputs if v[p]]


def _pwl(rise: bool, t0: float, ramp: float, vdd: float) -> str:
    a, b = (0.0, vdd) if rise else (vdd, 0.0)
    return f"[ 0 {_g(a)} {_g(t0)} {_g(a)} {_g(t0 + ramp)} {_g(b)} 1 {_g(b)} ]"


def _seq_pwl(seq, p: str, vdd: float, edge: tuple[float, float, bool] | None = None) -> str:
    """The PWL of input p through the vectors seq (each step STEP_RAMP_NS long, from T_START_NS
    on STEP_NS apart), then the measured edge (t0, ramp, rise) where p is the arc's pin."""
    pts = [(0.0, seq[0][p] * vdd)]
    for m in range(1, len(seq)):
        if seq[m][p] != seq[m - 1][p]:
            t = (T_START_NS + (m - 1) * STEP_NS) * 1e-9
            pts += [(t, seq[m - 1][p] * vdd), (t + STEP_RAMP_NS * 1e-9, seq[m][p] * vdd)]
    last = seq[-1][p] * vdd
    if edge is not None:
        t0, ramp, rise = edge
        if last != (0.0 if rise else vdd):
            raise CharError(f"input {p} is not at the rail its edge starts from")
        last = vdd if rise else 0.0
        pts += [(t0, 0.0 if rise else vdd), (t0 + ramp, last)]
    pts.append((max(1.0, pts[-1][0] * 2), last))
    return "[ " + " ".join(f"{_g(t)} {_g(v)}" for t, v in pts) + " ]"


def arc_deck(spec: CellSpec, arc: Arc, corner: Corner, netlist: Path, pts: list[Point],
             loads) -> str:
    vdd = corner.vdd
    lines = _prologue(spec, corner, netlist, f"arc {arc.pin} to {arc.out}", "pwl(0 0 1 0)",
                      tuple(f"cload_{o.lower()} {o} 0 1f" for o in spec.outputs))
    lines[0] += f": {len(pts)} transients"
    half, lo, hi = vdd * DELAY_PCT / 100, vdd * SLEW_LO_PCT / 100, vdd * SLEW_HI_PCT / 100
    out, vin = arc.out, arc.pin
    for pt in pts:
        out_rises = pt.rise == (arc.sense == "positive_unate")
        for q in spec.inputs:
            edge = (pt.t0, pt.ramp, pt.rise) if q == vin else None
            lines.append(f"alter @v{q.lower()}[pwl] = {_seq_pwl(pt.seq, q, vdd, edge)}")
        lines.append(f"alter cload_{out.lower()} = {_g(loads[pt.j] * 1e-12)}")
        tmax = max(min(pt.ramp / 10, pt.tstop / 2000), 0.2e-12)
        lines.append(f"tran {_g(tmax)} {_g(pt.tstop)} 0 {_g(tmax)}")
        ein = "rise" if pt.rise else "fall"
        oe = "rise" if out_rises else "fall"
        first, second = (lo, hi) if out_rises else (hi, lo)
        lines += [
            f"meas tran tin when v({vin})={_g(half)} {ein}=1",
            f"meas tran tout when v({out})={_g(half)} {oe}=1",
            f"meas tran ts1 when v({out})={_g(first)} {oe}=1",
            f"meas tran ts2 when v({out})={_g(second)} {oe}=1",
            f"let vend = v({out})[length(v({out})) - 1]",
            f"meas tran qin integ i(v{vin.lower()}) from={_g(pt.t0)} to={_g(pt.tstop)}",
        ]
        sup = []
        for s in SUPPLIES:
            if s in spec.ports:
                lines.append(f"meas tran q{s.lower()} integ i(v{s.lower()}) from={_g(pt.t0)} "
                             f"to={_g(pt.tstop)}")
                sup.append(f"q{s.lower()}=$&q{s.lower()}")
        lines.append(f'echo "KS {pt.k} tin=$&tin tout=$&tout ts1=$&ts1 ts2=$&ts2 vend=$&vend '
                     f'qin=$&qin {" ".join(sup)}"')
        lines.append("destroy all")
    lines += [f'echo "KS end {len(pts)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(spec: CellSpec, corner: Corner, netlist: Path) -> tuple[str, list[dict[str, int]]]:
    vdd = corner.vdd
    sts = list(logic.states(spec.inputs))
    lines = _prologue(spec, corner, netlist, "leakage in each input state", "0")
    for k, s in enumerate(sts):
        for p in spec.inputs:
            lines.append(f"alter v{p.lower()} dc = {_g(vdd if s[p] else 0.0)}")
        lines.append("op")
        terms = [f"{_g(vdd)}*i(v{p.lower()})" for p in _sources_on(spec, s)]
        lines.append(f"let pleak = -({' + '.join(terms)})")
        outs = " ".join(f"v_{o}=$&v({o})" for o in spec.outputs)
        lines.append(f'echo "KS {k} pleak=$&pleak {outs}"')
        lines.append("destroy all")
    lines += [f'echo "KS end {len(sts)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), sts


def latch_states(spec: CellSpec) -> list[tuple[dict[str, int], int]]:
    """(input vector, state) pairs whose leakage a latch cell has: one state where the latch is
    enabled (its data), both where it holds."""
    lt = spec.latch
    out = []
    for v in logic.states(spec.inputs):
        qs = (0, 1) if lt.held(v) else (lt.data_in.eval(v),)
        out += [(v, q) for q in qs]
    return out


def inner_nodes(netlist: Path, cell: str) -> list[str]:
    """The nets of subckt CELL in netlist that are not its ports, in the order they first appear:
    from the nodes of its X (device) lines, before the model name, and of its C and R lines."""
    ports, nodes, inside = None, [], False
    for raw in netlist.read_text().splitlines():
        w = raw.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".subckt" and len(w) > 1 and w[1] == cell:
            ports, inside = set(w[2:]), True
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        if key[0] == "x":
            model = next((i for i, t in enumerate(w) if t.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise CharError(f"{netlist}: cannot read the nodes of {w[0]}")
            terms = w[1:model]
        elif key[0] in "cr":
            terms = w[1:3]
        else:
            raise CharError(f"{netlist}: cannot read {raw.strip()!r} in subckt {cell}")
        nodes += [t for t in terms if t not in ports and t not in nodes]
    if ports is None:
        raise CharError(f"{netlist} has no subckt {cell}")
    return nodes


def latch_leakage_decks(spec: CellSpec, corner: Corner, netlist: Path):
    """Leakage of a latch cell, in two decks. The first sets each (vector, state) by a transient
    (the steps of state_path, then LEAK_SETTLE_NS) and reads every inner node at its end; a node
    that leaks slowly (a series node between off devices) is still moving then, so the second deck
    takes those voltages as nodesets of one instance a state and finds the DC point (op), where
    every source's power is read. Returns (first deck, the record keys it prints, function that
    makes the second from its records, states)."""
    vdd = corner.vdd
    sts = latch_states(spec)
    nodes = inner_nodes(netlist, spec.name)
    lines = _prologue(spec, corner, netlist, "each input vector and held state set by a transient",
                      "pwl(0 0 1 0)")
    probes = [(f"n{i}", f"xdut.{n}") for i, n in enumerate(nodes)] + [(f"o_{o}", o) for o in spec.outputs]
    for k, (v, q) in enumerate(sts):
        seq = state_path(spec.latch, spec.inputs, v, q)
        tend = (T_START_NS + (len(seq) - 1) * STEP_NS + LEAK_SETTLE_NS) * 1e-9
        for p in spec.inputs:
            lines.append(f"alter @v{p.lower()}[pwl] = {_seq_pwl(seq, p, vdd)}")
        lines.append(f"tran 10p {_g(tend)}")
        for key, node in probes:
            lines.append(f"let {key} = v({node})[length(v({node})) - 1]")
        lines.append(f'echo "KS {k} {" ".join(f"{key}=$&{key}" for key, _ in probes)}"')
        lines.append("destroy all")
    lines += [f'echo "KS end {len(sts)}"', "quit", ".endc", ".end", ""]

    def second(recs: dict[int, dict[str, float]]) -> str:
        out = [f"* {spec.name}: leakage in each input vector and held state at {corner.name} "
               f"({corner.process}, {vdd:.2f} V, {_g(corner.temp)} C), one instance a state",
               *header(corner, netlist)]
        for k, (v, q) in enumerate(sts):
            out.append(f".subckt ks_state{k}")
            out.append(f"xdut {' '.join(spec.ports)} {spec.name}")
            out += _supplies(spec, vdd)
            out += [f"v{p.lower()} {p} 0 {_g(vdd if v[p] else 0.0)}" for p in spec.inputs]
            out.append(".ends")
            out.append(f"xs{k} ks_state{k}")
            sets = [f"v(xs{k}.xdut.{n})={_g(recs[k][f'n{i}'])}" for i, n in enumerate(nodes)]
            sets += [f"v(xs{k}.{o})={_g(recs[k][f'o_{o}'])}" for o in spec.outputs]
            out.append(".nodeset " + " ".join(sets))
        out += [".control", "set num_threads=1", "set noaskquit", "op"]
        for k, (v, q) in enumerate(sts):
            terms = [f"{_g(vdd)}*i(v.xs{k}.v{p.lower()})" for p in _sources_on(spec, v)]
            out.append(f"let pleak = -({' + '.join(terms)})")
            outs = " ".join(f"v_{o}=$&v(xs{k}.{o})" for o in spec.outputs)
            out.append(f'echo "KS {k} pleak=$&pleak {outs}"')
        out += [f'echo "KS end {len(sts)}"', "quit", ".endc", ".end", ""]
        return "\n".join(out)

    return "\n".join(lines), [key for key, _ in probes], second, sts


# --- running and reading -----------------------------------------------------------------------

RECORD = re.compile(r"^KS (\d+|end) ?(.*)$")
FATAL = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|timestep too small|"
                   r"singular matrix|no such vector|meas\S* failed|\bfailed\b",
                   re.I | re.M)


def run_ngspice(deck: str, folder: Path, stem: str) -> str:
    """Write FOLDER/STEM.sp, run ngspice in batch mode there, keep STEM.log; return the log."""
    ngspice = tools.require("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    sp, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    sp.write_text(deck)
    try:
        r = subprocess.run([ngspice, "-b", sp.name], cwd=folder, capture_output=True, text=True,
                           timeout=TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise CharError(f"{sp}: ngspice timed out after {TIMEOUT_S} s") from None
    text = r.stdout + r.stderr
    log.write_text(text)
    if r.returncode != 0:
        raise CharError(f"{sp}: ngspice exited {r.returncode}; see {log}")
    return text


def read_records(text: str, n: int, keys: list[str], where: str) -> dict[int, dict[str, float]]:
    """Records 0..n-1, each with every key a number, and the end line: or a CharError."""
    m = FATAL.search(text)
    if m:
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.end())].strip()
        raise CharError(f"{where}: ngspice says {line!r}")
    recs: dict[int, dict[str, float]] = {}
    ended = None
    for line in text.splitlines():
        mm = RECORD.match(line.strip())
        if not mm:
            continue
        if mm.group(1) == "end":
            ended = mm.group(2).strip()
            continue
        k = int(mm.group(1))
        if k in recs:
            raise CharError(f"{where}: record {k} appears twice")
        vals = {}
        for item in mm.group(2).split():
            name, eq, v = item.partition("=")
            if not eq:
                raise CharError(f"{where}: record {k}: cannot read {item!r}")
            try:
                x = float(v)
            except ValueError:
                raise CharError(f"{where}: record {k}: {name} is {v!r}, not a number") from None
            if not math.isfinite(x):
                raise CharError(f"{where}: record {k}: {name} is {v}")
            vals[name] = x
        missing = [key for key in keys if key not in vals]
        if missing:
            raise CharError(f"{where}: record {k} lacks {', '.join(missing)}")
        recs[k] = vals
    if ended != str(n):
        raise CharError(f"{where}: the session stopped early ({len(recs)} of {n} records, "
                        f"{'no end line' if ended is None else 'end line ' + ended})")
    absent = [k for k in range(n) if k not in recs]
    if absent:
        raise CharError(f"{where}: records {absent[:5]} are missing")
    return recs


@dataclass
class ArcResult:
    arc: Arc
    # [side][i][j] for the input rising (True) and falling (False)
    delay: dict[bool, list] = field(default_factory=dict)       # ns
    slew: dict[bool, list] = field(default_factory=dict)        # ns
    energy: dict[bool, list] = field(default_factory=dict)      # pJ supplied, leakage taken off
    cin: dict[bool, list] = field(default_factory=dict)         # pF, charge over swing


def measure_arc(spec: CellSpec, arc: Arc, corner: Corner, netlist: Path, folder: Path,
                leak_nw: dict[str, float], slews=None, loads=None) -> ArcResult:
    """One session for the arc; slews and loads default to the corner's grid."""
    slews, loads = slews or corner.grid[0], loads or corner.grid[1]
    pts = points(spec, arc, slews, loads)
    stem = f"arc_{arc.pin}_{arc.out}"
    text = run_ngspice(arc_deck(spec, arc, corner, netlist, pts, loads), folder, stem)
    keys = ["tin", "tout", "ts1", "ts2", "vend", "qin"] + [f"q{s.lower()}" for s in SUPPLIES
                                                         if s in spec.ports]
    recs = read_records(text, len(pts), keys, str(folder / f"{stem}.sp"))
    return reduce_arc(spec, arc, corner, pts, recs, leak_nw, slews, loads)


def reduce_arc(spec, arc, corner, pts, recs, leak_nw, slews, loads) -> ArcResult:
    vdd = corner.vdd
    res = ArcResult(arc)
    ni, nj = len(slews), len(loads)
    for rise in (True, False):
        ns = len(arc.sides_for(rise))
        for d in (res.delay, res.slew, res.energy, res.cin):
            d[rise] = [[[None] * nj for _ in range(ni)] for _ in range(ns)]
    for pt in pts:
        r = recs[pt.k]
        out_rises = pt.rise == (arc.sense == "positive_unate")
        target = vdd if out_rises else 0.0
        if abs(r["vend"] - target) > vdd * SETTLE_PCT / 100:
            raise CharError(f"{spec.name} {arc.pin}->{arc.out} at {corner.name}: the output is at "
                            f"{r['vend']:.3f} V, not within {SETTLE_PCT}% of {target} V, at the end of "
                            f"the window of slew {slews[pt.i]} ns, load {loads[pt.j]} pF")
        side = arc.sides_for(pt.rise)[pt.side]
        before = _vector(spec, side, arc.pin, 0 if pt.rise else 1)
        after = _vector(spec, side, arc.pin, 1 if pt.rise else 0)
        if spec.latch is None:
            k_before, k_after = logic.when(before), logic.when(after)
        else:
            k_before = spec.latch.leak_key(before, 0 if out_rises else 1)
            k_after = spec.latch.leak_key(after, 1 if out_rises else 0)
        p_leak = 0.5 * (leak_nw[k_before] + leak_nw[k_after]) * 1e-9                    # W
        e_sup = -vdd * sum(r[f"q{s.lower()}"] for s in SUPPLIES if s in spec.ports)      # J
        e_sup -= p_leak * (pt.tstop - pt.t0)
        q_in = -r["qin"] if pt.rise else r["qin"]                                        # C
        res.delay[pt.rise][pt.side][pt.i][pt.j] = (r["tout"] - r["tin"]) * 1e9
        res.slew[pt.rise][pt.side][pt.i][pt.j] = (r["ts2"] - r["ts1"]) * 1e9   # 20-80%, derate 1.0
        res.energy[pt.rise][pt.side][pt.i][pt.j] = e_sup * 1e12
        res.cin[pt.rise][pt.side][pt.i][pt.j] = q_in / vdd * 1e12
    return res


def measure_leakage(spec: CellSpec, corner: Corner, netlist: Path, folder: Path) -> dict[str, float]:
    """Leakage in nW by `when` string."""
    if spec.latch is not None:
        return measure_latch_leakage(spec, corner, netlist, folder)
    deck, sts = leakage_deck(spec, corner, netlist)
    text = run_ngspice(deck, folder, "leakage")
    cases = [(logic.when(s), {o: spec.functions[o].eval(s) for o in spec.outputs}) for s in sts]
    return _leakage(spec, corner, text, folder, cases)


def _leakage(spec: CellSpec, corner: Corner, text: str, folder: Path,
             cases: list[tuple[str, dict[str, int]]]) -> dict[str, float]:
    """Leakage in nW by `when` from a leakage deck's records, one a case (its `when` and the level
    each output must hold there); an output off that level fails."""
    keys = ["pleak"] + [f"v_{o}" for o in spec.outputs]
    recs = read_records(text, len(cases), keys, str(folder / "leakage.sp"))
    out = {}
    for k, (when, levels) in enumerate(cases):
        r = recs[k]
        for o, level in levels.items():
            want = level * corner.vdd
            if abs(r[f"v_{o}"] - want) > corner.vdd * SETTLE_PCT / 100:
                raise CharError(f"{spec.name} at {corner.name}: in state {when} {o} is at "
                                f"{r[f'v_{o}']:.3f} V, not {want} V")
        out[when] = r["pleak"] * 1e9
    return out


def measure_latch_leakage(spec: CellSpec, corner: Corner, netlist: Path, folder: Path) -> dict[str, float]:
    first, keys, second, sts = latch_leakage_decks(spec, corner, netlist)
    text = run_ngspice(first, folder, "leakage_states")
    recs = read_records(text, len(sts), keys, str(folder / "leakage_states.sp"))
    text = run_ngspice(second(recs), folder, "leakage")
    cases = [(spec.latch.leak_key(v, q), {spec.latch.out: q}) for v, q in sts]
    return _leakage(spec, corner, text, folder, cases)


def when_of(sides: list[dict[str, int]], others: list[str]) -> str | None:
    """The `when` of a group that holds for these side states: None where they are every state of
    the other inputs, else one term a state, joined by |."""
    every = list(logic.states(others))
    if all(s in sides for s in every):
        return None
    terms = [logic.when(s) for s in sides]
    return terms[0] if len(terms) == 1 else " | ".join(f"({t})" for t in terms)


# --- worst and mean over side states ----------------------------------------------------------

def worst(delays: list, slews: list) -> tuple[list, list]:
    """Elementwise over side states: the largest delay, and the slew of the state that gave it.
    delays and slews are [side][i][j]."""
    ni, nj = len(delays[0]), len(delays[0][0])
    d = [[None] * nj for _ in range(ni)]
    s = [[None] * nj for _ in range(ni)]
    for i in range(ni):
        for j in range(nj):
            k = max(range(len(delays)), key=lambda n: delays[n][i][j])
            d[i][j], s[i][j] = delays[k][i][j], slews[k][i][j]
    return d, s


def mean(tables: list) -> list:
    ni, nj = len(tables[0]), len(tables[0][0])
    return [[sum(t[i][j] for t in tables) / len(tables) for j in range(nj)] for i in range(ni)]


def median(values: list[float]) -> float:
    v = sorted(values)
    n = len(v)
    return v[n // 2] if n % 2 else 0.5 * (v[n // 2 - 1] + v[n // 2])


# --- one cell at one corner --------------------------------------------------------------------

@dataclass
class CellResult:
    name: str
    corner: Corner
    spec: CellSpec | None
    leakage: dict[str, float]                  # nW by when
    slews: tuple = ()                          # ns, index_1 of the tables
    loads: tuple = ()                          # pF, index_2
    timing: list = field(default_factory=list)  # dicts: pin, out, sense, cell_rise, rise_transition, ...
    cap: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall) pF
    cap_spread: dict[str, float] = field(default_factory=dict)          # pin -> (max - min) / median


def characterise(spec: CellSpec, corner: Corner, netlist: Path, folder: Path,
                 slews=None, loads=None) -> CellResult:
    slews, loads = slews or corner.grid[0], loads or corner.grid[1]
    leak = measure_leakage(spec, corner, netlist, folder)
    res = CellResult(spec.name, corner, spec, leak, tuple(slews), tuple(loads))
    cins: dict[str, dict[bool, list[float]]] = {p: {True: [], False: []} for p in spec.inputs}
    for arc in spec.arcs:
        a = measure_arc(spec, arc, corner, netlist, folder, leak, slews, loads)
        in_for_out_rise = arc.sense == "positive_unate"
        cr, rt = worst(a.delay[in_for_out_rise], a.slew[in_for_out_rise])
        cf, ft = worst(a.delay[not in_for_out_rise], a.slew[not in_for_out_rise])
        e_rise = mean(a.energy[in_for_out_rise])
        e_fall = mean(a.energy[not in_for_out_rise])
        cv2 = [[c * corner.vdd ** 2 for c in loads] for _ in slews]        # pF V^2 = pJ
        rp = [[e_rise[i][j] - cv2[i][j] for j in range(len(loads))] for i in range(len(slews))]
        t = {"pin": arc.pin, "out": arc.out, "sense": arc.sense,
             "cell_rise": cr, "rise_transition": rt, "cell_fall": cf,
             "fall_transition": ft, "rise_power": rp, "fall_power": e_fall}
        if arc.edge_sides is not None:
            others = [q for q in spec.inputs if q != arc.pin]
            t["when_rise"] = when_of(arc.sides_for(in_for_out_rise), others)
            t["when_fall"] = when_of(arc.sides_for(not in_for_out_rise), others)
        res.timing.append(t)
        for rise in (True, False):
            for side in a.cin[rise]:
                cins[arc.pin][rise] += [v for row in side for v in row]
    for p in spec.inputs:
        if not cins[p][True]:
            raise CharError(f"{spec.name}: input {p} moves no output; its capacitance is not measured")
        rise, fall = median(cins[p][True]), median(cins[p][False])
        every = cins[p][True] + cins[p][False]
        res.cap[p] = (rise, fall)
        res.cap_spread[p] = (max(every) - min(every)) / median(every)
    return res


# --- inputs, extraction and provenance ---------------------------------------------------------

def input_hash(name: str, corner: Corner, root: Path, gds: Path) -> str:
    """sha256 over what the tables follow: the schematic, the drawing (GDS bytes), the cell module,
    the characteriser's sources, the corner and the grid. 16 hex digits."""
    mod = cells.module(name)
    h = hashlib.sha256()
    files = [root / mod.SCHEMATIC, gds, Path(mod.__file__)] + [root / s for s in SOURCES]
    for f in files:
        if not f.is_file():
            raise CharError(f"{f} does not exist")
        h.update(f.name.encode() + b"\0" + f.read_bytes() + b"\0")
    h.update(json.dumps([corner.name, corner.process, corner.vdd, corner.temp, corner.grid]).encode())
    return h.hexdigest()[:16]


def extract(name: str, root: Path, gds: Path | None = None) -> Path:
    """build/extracted/CELL.spice from `signoff extract signoff/kslib.toml CELL`, made again when it
    is missing or older than the cell's GDS (build/cells/CELL.gds, or the kit's library GDS for a
    kit cell). One extraction at a time (a lock file), as make -j may ask for the same cell at two
    corners."""
    gds = gds or root / "build/cells" / f"{name}.gds"
    if not gds.is_file():
        raise CharError(f"{gds} does not exist: run `make gds` first")
    out = root / "build/extracted" / f"{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f".{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not out.is_file() or out.stat().st_mtime < gds.stat().st_mtime:
            signoff = tools.require("signoff")
            r = subprocess.run([signoff, "extract", "signoff/kslib.toml", name], cwd=root,
                               capture_output=True, text=True, timeout=TIMEOUT_S)
            if r.returncode != 0 or not out.is_file():
                tail = (r.stdout + r.stderr).strip().splitlines()[-1:] or ["no output"]
                raise CharError(f"signoff extract signoff/kslib.toml {name} failed: {tail[0]}")
    return out


def git_commit(root: Path, files: list[Path]) -> str:
    """The short commit, with '+changes' when any of the files differs from it."""
    try:
        c = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True,
                           text=True, check=True).stdout.strip()
        rel = [str(f.relative_to(root)) for f in files if f.is_relative_to(root)]
        d = subprocess.run(["git", "status", "--porcelain", "--", *rel], cwd=root,
                           capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise CharError(f"git cannot name the commit: {e}") from None
    return c + ("+changes" if d else "")

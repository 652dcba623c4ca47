# ------------------------------------------------------------------------------------------
# characterise.py   NLDM tables, pin capacitance and leakage of one cell
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import json
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, logic, spice
from .simulation import (Corner, SimulationError, deck_header, inner_nodes, read_records,
                         run_ngspice, spice_number)

# thresholds of the kit's Liberty
DELAY_PCT                = 50.0
SLEW_LO_PCT, SLEW_HI_PCT = 20.0, 80.0
SETTLE_PCT               = 2.0     # of the rail, at the end of each window

# timing of a transient
T_START_NS       = 0.05    # DC before the input edge, or before a latch's first setting step
STEP_NS          = 0.5     # one setting step of a latch every STEP_NS
STEP_RAMP_NS     = 0.05    # each setting step's ramp, 0 to 100%
LEAK_SETTLE_NS   = 20.0    # after a latch's last setting step, before its leakage is read
SETTLE_BASE_NS   = 1.0     # window after the input ramp: base, plus per pF of load
SETTLE_NS_PER_PF = 40.0

POWER_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SUPPLIES    = ("VPWR", "VPB")   # the sources whose energy is booked; VGND and VNB sit at 0 V

SOURCES = ("src/kappa_slice/characterise.py", "src/kappa_slice/liberty.py", "src/kappa_slice/logic.py",
           "src/kappa_slice/simulation.py")


class CharError(SimulationError):
    pass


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
        """The `when` of a leakage state, with IQ or !IQ where the latch holds."""
        inputs = logic.when(v)
        return f"{inputs}&{'IQ' if q else '!IQ'}" if self.held(v) else inputs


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
    """None for a cell with no output (a tap)."""
    module = cells.module(name)
    schematic = spice.read(root / module.SCHEMATIC)

    # pins
    pins = getattr(module, "PINS", {})
    outputs = [p for p in schematic.ports if pins.get(p) == "OUTPUT"]
    inputs = [p for p in schematic.ports if pins.get(p) == "INPUT"]
    for p in schematic.ports:
        if p not in pins and p not in POWER_PORTS:
            raise CharError(f"{name}: port {p} is neither a signal pin of the cell module nor a supply")
    if not outputs:
        return None

    # latch
    settle = getattr(module, "SETTLE_NS_PER_PF", SETTLE_NS_PER_PF)
    latch = getattr(module, "LATCH", None)
    if latch is not None:
        return latch_spec(name, schematic.ports, inputs, outputs, latch, settle)

    # combinational
    functions = getattr(module, "FUNCTION", None)
    if not functions:
        raise CharError(f"{name}: the cell module gives no FUNCTION")
    spec = CellSpec(name, schematic.ports, inputs, outputs,
                    {o: logic.parse(functions[o]) for o in outputs}, settle_ns_per_pf=settle)
    for o in outputs:
        function = spec.functions[o]
        extra = function.pins() - set(inputs)
        if extra:
            raise CharError(f"{name}: the function of {o} reads {sorted(extra)}, which are not inputs")
        spec.arcs += arcs_of(function, inputs, o, name)
    return spec


def latch_spec(name: str, ports: list[str], inputs: list[str], outputs: list[str], latch: dict,
               settle: float) -> CellSpec:
    # LATCH = {"out", "enable", "data_in"}; the one output's function is the state IQ.
    try:
        out, enable, data_in = latch["out"], latch["enable"], latch["data_in"]
    except KeyError as e:
        raise CharError(f"{name}: LATCH lacks {e}") from None
    if outputs != [out]:
        raise CharError(f"{name}: a latch cell has one output, {out}; the pins give {outputs}")
    cell_latch = Latch(out, logic.parse(enable), logic.parse(data_in), enable, data_in)
    for what, expression in (("enable", cell_latch.enable), ("data_in", cell_latch.data_in)):
        extra = expression.pins() - set(inputs)
        if extra:
            raise CharError(f"{name}: the latch's {what} reads {sorted(extra)}, which are not inputs")
    spec = CellSpec(name, ports, inputs, outputs, {out: logic.parse("IQ")}, settle_ns_per_pf=settle,
                    latch=cell_latch)
    spec.arcs = latch_arcs(cell_latch, inputs, name)
    return spec


def latch_arcs(latch: Latch, inputs: list[str], cell: str = "") -> list[Arc]:
    # An arc of a latch is an input edge that moves the output out of a state that the cell holds,
    # and each edge has its own side states.
    arcs = []
    for p in inputs:
        others = [q for q in inputs if q != p]
        edge_sides: dict[bool, list] = {True: [], False: []}
        senses = set()

        # side states of each edge
        for rise in (True, False):
            for s in logic.states(others):
                before, after = {**s, p: 0 if rise else 1}, {**s, p: 1 if rise else 0}
                moves = set()
                for q in (0, 1):
                    if latch.next(before, q) == q and latch.next(after, q) != q:
                        moves.add(latch.next(after, q))
                if not moves:
                    continue
                if len(moves) > 1:
                    raise CharError(f"{cell}: {p} moves {latch.out} both ways in side state {logic.when(s)}")
                out_rises = moves.pop() == 1
                edge_sides[rise].append(s)
                senses.add("positive_unate" if out_rises == rise else "negative_unate")

        # unate, with both edges
        if not edge_sides[True] and not edge_sides[False]:
            continue
        if len(senses) > 1:
            raise CharError(f"{cell}: {p} to {latch.out} is not unate; non-unate arcs are not "
                            "characterised yet")
        if not edge_sides[True] or not edge_sides[False]:
            one = "rising" if edge_sides[True] else "falling"
            raise CharError(f"{cell}: only the {one} edge of {p} moves {latch.out}; such an arc is not "
                            "characterised yet")
        union = [s for s in logic.states(others) if s in edge_sides[True] or s in edge_sides[False]]
        arcs.append(Arc(p, latch.out, senses.pop(), union, edge_sides))
    return arcs


def state_path(latch: Latch, inputs: list[str], target: dict[str, int], q: int) -> list[dict[str, int]]:
    # The shortest path of input vectors to state q at the vector target. It starts where the latch
    # is enabled with data q, so that its DC point has one solution, then changes one input a step,
    # each step keeping the state.
    starts = [v for v in logic.states(inputs) if latch.enable.eval(v) and latch.data_in.eval(v) == q]
    key = lambda v: tuple(v[p] for p in inputs)
    previous: dict[tuple, tuple | None] = {key(v): None for v in starts}
    queue = deque(starts)
    while queue:
        v = queue.popleft()

        # path back to a start
        if v == target:
            path = [v]
            link = previous[key(v)]
            while link is not None:
                path.append(dict(zip(inputs, link)))
                link = previous[link]
            return path[::-1]

        # steps that keep the state
        for p in inputs:
            step = {**v, p: 1 - v[p]}
            if key(step) not in previous and latch.next(step, q) == q:
                previous[key(step)] = key(v)
                queue.append(step)
    raise CharError(f"no sequence of single input steps sets state {q} at {logic.when(target)}")


def arcs_of(function: logic.Expr, inputs: list[str], out: str, cell: str = "") -> list[Arc]:
    # An input that moves the output both ways (xor) is refused, as its arcs need `when` groups.
    arcs = []
    for p in inputs:
        others = [q for q in inputs if q != p]
        sides, senses = [], set()
        for s in logic.states(others):
            low, high = function.eval({**s, p: 0}), function.eval({**s, p: 1})
            if low != high:
                sides.append(s)
                senses.add("positive_unate" if high > low else "negative_unate")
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
    """In the cell's input order."""
    vector = {**side, pin: level}
    return {p: vector[p] for p in spec.inputs}


def _before_edge(spec: CellSpec, arc: Arc, side: dict[str, int], rise: bool) -> list[dict[str, int]]:
    """The vectors that lead to the edge."""
    target = _vector(spec, side, arc.pin, 0 if rise else 1)
    if spec.latch is None:
        return [target]

    # latch: the state first
    out_rises = rise == (arc.sense == "positive_unate")
    return state_path(spec.latch, spec.inputs, target, 0 if out_rises else 1)


def points(spec: CellSpec, arc: Arc, slews, loads) -> list[Point]:
    out, k = [], 0
    for rise in (True, False):
        for side, side_state in enumerate(arc.sides_for(rise)):
            sequence = tuple(_before_edge(spec, arc, side_state, rise))
            t0 = (T_START_NS + (len(sequence) - 1) * STEP_NS) * 1e-9
            for i, slew in enumerate(slews):
                # A straight ramp from rail to rail whose 20-80% time is the slew, so the whole ramp
                # takes slew / 0.6.
                ramp = slew * 1e-9 / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)
                for j, load in enumerate(loads):
                    settle = (SETTLE_BASE_NS + spec.settle_ns_per_pf * load) * 1e-9
                    out.append(Point(k, side, i, j, rise, t0, ramp, t0 + ramp + settle, sequence))
                    k += 1
    return out


def _supplies(spec: CellSpec, vdd: float) -> list[str]:
    out = []
    for p in spec.ports:
        if p in POWER_PORTS:
            volts = vdd if POWER_PORTS[p] == "vdd" else 0.0
            out.append(f"v{p.lower()} {p} 0 {spice_number(volts)}")
    return out


def _prologue(spec: CellSpec, corner: Corner, netlist: Path, what: str, source: str,
              extra: tuple[str, ...] = ()) -> list[str]:
    # title, models, cell, supplies
    lines = [f"* {spec.name}: {what} at {corner.name} ({corner.process}, {corner.vdd:.2f} V, "
             f"{spice_number(corner.temp)} C)",
             *deck_header(corner, netlist),
             f"xdut {' '.join(spec.ports)} {spec.name}",
             *_supplies(spec, corner.vdd)]

    # one source an input
    lines += [f"v{p.lower()} {p} 0 {source}" for p in spec.inputs]

    # One thread a session, so that make -j can share the cores among sessions.
    return lines + list(extra) + [".control", "set num_threads=1", "set noaskquit"]


def _sources_on(spec: CellSpec, v: dict[str, int]) -> list[str]:
    # Leakage is the power of every source at vdd in input vector v: the supplies and the high
    # inputs.
    return [p for p in spec.ports if POWER_PORTS.get(p) == "vdd"] + [p for p in spec.inputs if v[p]]


def _seq_pwl(sequence, pin: str, vdd: float, edge: tuple[float, float, bool] | None = None) -> str:
    """The pin's PWL through the vectors, then the measured edge (t0, ramp, rise) of the arc's pin."""
    # setting steps
    knots = [(0.0, sequence[0][pin] * vdd)]
    for m in range(1, len(sequence)):
        if sequence[m][pin] != sequence[m - 1][pin]:
            time = (T_START_NS + (m - 1) * STEP_NS) * 1e-9
            knots += [(time, sequence[m - 1][pin] * vdd),
                      (time + STEP_RAMP_NS * 1e-9, sequence[m][pin] * vdd)]
    last = sequence[-1][pin] * vdd

    # measured edge
    if edge is not None:
        t0, ramp, rise = edge
        if last != (0.0 if rise else vdd):
            raise CharError(f"input {pin} is not at the rail its edge starts from")
        last = vdd if rise else 0.0
        knots += [(t0, 0.0 if rise else vdd), (t0 + ramp, last)]
    knots.append((max(1.0, knots[-1][0] * 2), last))
    return "[ " + " ".join(f"{spice_number(time)} {spice_number(v)}" for time, v in knots) + " ]"


def arc_deck(spec: CellSpec, arc: Arc, corner: Corner, netlist: Path, arc_points: list[Point],
             loads) -> str:
    # One session an arc: each point runs in turn (alter, tran, meas, destroy all) and echoes one
    # record line, which read_records checks.
    vdd = corner.vdd
    lines = _prologue(spec, corner, netlist, f"arc {arc.pin} to {arc.out}", "pwl(0 0 1 0)",
                      tuple(f"cload_{o.lower()} {o} 0 1f" for o in spec.outputs))
    lines[0] += f": {len(arc_points)} transients"
    half, low, high = vdd * DELAY_PCT / 100, vdd * SLEW_LO_PCT / 100, vdd * SLEW_HI_PCT / 100
    output, pin = arc.out, arc.pin
    for point in arc_points:
        out_rises = point.rise == (arc.sense == "positive_unate")

        # stimulus and load
        for name in spec.inputs:
            edge = (point.t0, point.ramp, point.rise) if name == pin else None
            lines.append(f"alter @v{name.lower()}[pwl] = {_seq_pwl(point.seq, name, vdd, edge)}")
        lines.append(f"alter cload_{output.lower()} = {spice_number(loads[point.j] * 1e-12)}")

        # transient
        max_step = max(min(point.ramp / 10, point.tstop / 2000), 0.2e-12)
        lines.append(f"tran {spice_number(max_step)} {spice_number(point.tstop)} 0 {spice_number(max_step)}")

        # delay, slew, settling and input charge
        input_edge = "rise" if point.rise else "fall"
        output_edge = "rise" if out_rises else "fall"
        first, second = (low, high) if out_rises else (high, low)
        lines += [
            f"meas tran tin when v({pin})={spice_number(half)} {input_edge}=1",
            f"meas tran tout when v({output})={spice_number(half)} {output_edge}=1",
            f"meas tran ts1 when v({output})={spice_number(first)} {output_edge}=1",
            f"meas tran ts2 when v({output})={spice_number(second)} {output_edge}=1",
            f"let vend = v({output})[length(v({output})) - 1]",
            f"meas tran qin integ i(v{pin.lower()}) from={spice_number(point.t0)} "
            f"to={spice_number(point.tstop)}",
        ]

        # supply charge
        supply_items = []
        for supply in SUPPLIES:
            if supply in spec.ports:
                lines.append(f"meas tran q{supply.lower()} integ i(v{supply.lower()}) "
                             f"from={spice_number(point.t0)} to={spice_number(point.tstop)}")
                supply_items.append(f"q{supply.lower()}=$&q{supply.lower()}")

        # record
        lines.append(f'echo "KS {point.k} tin=$&tin tout=$&tout ts1=$&ts1 ts2=$&ts2 vend=$&vend '
                     f'qin=$&qin {" ".join(supply_items)}"')
        lines.append("destroy all")
    lines += [f'echo "KS end {len(arc_points)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(spec: CellSpec, corner: Corner, netlist: Path) -> tuple[str, list[dict[str, int]]]:
    # one op a state
    vdd = corner.vdd
    states = list(logic.states(spec.inputs))
    lines = _prologue(spec, corner, netlist, "leakage in each input state", "0")
    for k, state in enumerate(states):
        for p in spec.inputs:
            lines.append(f"alter v{p.lower()} dc = {spice_number(vdd if state[p] else 0.0)}")
        lines.append("op")
        terms = [f"{spice_number(vdd)}*i(v{p.lower()})" for p in _sources_on(spec, state)]
        lines.append(f"let pleak = -({' + '.join(terms)})")
        output_items = " ".join(f"v_{o}=$&v({o})" for o in spec.outputs)
        lines.append(f'echo "KS {k} pleak=$&pleak {output_items}"')
        lines.append("destroy all")
    lines += [f'echo "KS end {len(states)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), states


def latch_states(spec: CellSpec) -> list[tuple[dict[str, int], int]]:
    """(input vector, state): the data where the latch is enabled, both states where it holds."""
    latch = spec.latch
    out = []
    for v in logic.states(spec.inputs):
        levels = (0, 1) if latch.held(v) else (latch.data_in.eval(v),)
        out += [(v, q) for q in levels]
    return out


def latch_leakage_decks(spec: CellSpec, corner: Corner, netlist: Path):
    """(first deck, its record keys, the function that makes the second from its records, states)"""
    vdd = corner.vdd
    states = latch_states(spec)
    nodes = inner_nodes(netlist, spec.name)

    # first deck: states set by transients
    lines = _prologue(spec, corner, netlist, "each input vector and held state set by a transient",
                      "pwl(0 0 1 0)")
    probes = [(f"n{i}", f"xdut.{node}") for i, node in enumerate(nodes)]
    probes += [(f"o_{o}", o) for o in spec.outputs]
    for k, (v, q) in enumerate(states):
        sequence = state_path(spec.latch, spec.inputs, v, q)
        end_time = (T_START_NS + (len(sequence) - 1) * STEP_NS + LEAK_SETTLE_NS) * 1e-9
        for p in spec.inputs:
            lines.append(f"alter @v{p.lower()}[pwl] = {_seq_pwl(sequence, p, vdd)}")
        lines.append(f"tran 10p {spice_number(end_time)}")
        for key, node in probes:
            lines.append(f"let {key} = v({node})[length(v({node})) - 1]")
        lines.append(f'echo "KS {k} {" ".join(f"{key}=$&{key}" for key, _ in probes)}"')
        lines.append("destroy all")
    lines += [f'echo "KS end {len(states)}"', "quit", ".endc", ".end", ""]

    # Second deck: the first deck's node voltages are nodesets of one op, one instance a state. A
    # node between two off devices leaks slowly and is still moving at the end of the transient.
    def second(records: dict[int, dict[str, float]]) -> str:
        deck = [f"* {spec.name}: leakage in each input vector and held state at {corner.name} "
                f"({corner.process}, {vdd:.2f} V, {spice_number(corner.temp)} C), one instance a state",
                *deck_header(corner, netlist)]
        for k, (v, q) in enumerate(states):
            deck.append(f".subckt ks_state{k}")
            deck.append(f"xdut {' '.join(spec.ports)} {spec.name}")
            deck += _supplies(spec, vdd)
            deck += [f"v{p.lower()} {p} 0 {spice_number(vdd if v[p] else 0.0)}" for p in spec.inputs]
            deck.append(".ends")
            deck.append(f"xs{k} ks_state{k}")
            nodesets = [f"v(xs{k}.xdut.{node})={spice_number(records[k][f'n{i}'])}"
                        for i, node in enumerate(nodes)]
            nodesets += [f"v(xs{k}.{o})={spice_number(records[k][f'o_{o}'])}" for o in spec.outputs]
            deck.append(".nodeset " + " ".join(nodesets))
        deck += [".control", "set num_threads=1", "set noaskquit", "op"]
        for k, (v, q) in enumerate(states):
            terms = [f"{spice_number(vdd)}*i(v.xs{k}.v{p.lower()})" for p in _sources_on(spec, v)]
            deck.append(f"let pleak = -({' + '.join(terms)})")
            output_items = " ".join(f"v_{o}=$&v(xs{k}.{o})" for o in spec.outputs)
            deck.append(f'echo "KS {k} pleak=$&pleak {output_items}"')
        deck += [f'echo "KS end {len(states)}"', "quit", ".endc", ".end", ""]
        return "\n".join(deck)

    return "\n".join(lines), [key for key, _ in probes], second, states


# --- running and reading -----------------------------------------------------------------------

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
    """Slews and loads default to the corner's grid."""
    slews, loads = slews or corner.grid[0], loads or corner.grid[1]

    # session
    arc_points = points(spec, arc, slews, loads)
    stem = f"arc_{arc.pin}_{arc.out}"
    text = run_ngspice(arc_deck(spec, arc, corner, netlist, arc_points, loads), folder, stem)

    # records
    keys = ["tin", "tout", "ts1", "ts2", "vend", "qin"] + [f"q{s.lower()}" for s in SUPPLIES
                                                         if s in spec.ports]
    records = read_records(text, len(arc_points), keys, str(folder / f"{stem}.sp"))
    return reduce_arc(spec, arc, corner, arc_points, records, leak_nw, slews, loads)


def reduce_arc(spec, arc, corner, arc_points, records, leak_nw, slews, loads) -> ArcResult:
    vdd = corner.vdd

    # empty tables
    result = ArcResult(arc)
    rows, columns = len(slews), len(loads)
    for rise in (True, False):
        sides = len(arc.sides_for(rise))
        for table in (result.delay, result.slew, result.energy, result.cin):
            table[rise] = [[[None] * columns for _ in range(rows)] for _ in range(sides)]
    for point in arc_points:
        record = records[point.k]

        # settled output
        out_rises = point.rise == (arc.sense == "positive_unate")
        target = vdd if out_rises else 0.0
        if abs(record["vend"] - target) > vdd * SETTLE_PCT / 100:
            raise CharError(f"{spec.name} {arc.pin}->{arc.out} at {corner.name}: the output is at "
                            f"{record['vend']:.3f} V, not within {SETTLE_PCT}% of {target} V, at the end of "
                            f"the window of slew {slews[point.i]} ns, load {loads[point.j]} pF")

        # leakage before and after the edge
        side = arc.sides_for(point.rise)[point.side]
        before = _vector(spec, side, arc.pin, 0 if point.rise else 1)
        after = _vector(spec, side, arc.pin, 1 if point.rise else 0)
        if spec.latch is None:
            when_before, when_after = logic.when(before), logic.when(after)
        else:
            when_before = spec.latch.leak_key(before, 0 if out_rises else 1)
            when_after = spec.latch.leak_key(after, 1 if out_rises else 0)
        p_leak = 0.5 * (leak_nw[when_before] + leak_nw[when_after]) * 1e-9                  # W

        # Energy is what VPWR and VPB deliver over the window, less the leakage of the states
        # before and after the edge over that time. Pin capacitance is the input's charge over the
        # whole settled edge, over vdd.
        e_sup = -vdd * sum(record[f"q{s.lower()}"] for s in SUPPLIES if s in spec.ports)  # J
        e_sup -= p_leak * (point.tstop - point.t0)
        q_in = -record["qin"] if point.rise else record["qin"]                             # C

        # tables
        result.delay[point.rise][point.side][point.i][point.j] = (record["tout"] - record["tin"]) * 1e9
        result.slew[point.rise][point.side][point.i][point.j] = (record["ts2"] - record["ts1"]) * 1e9
        result.energy[point.rise][point.side][point.i][point.j] = e_sup * 1e12
        result.cin[point.rise][point.side][point.i][point.j] = q_in / vdd * 1e12
    return result


def measure_leakage(spec: CellSpec, corner: Corner, netlist: Path, folder: Path) -> dict[str, float]:
    """Leakage in nW by `when` string."""
    if spec.latch is not None:
        return measure_latch_leakage(spec, corner, netlist, folder)
    deck, states = leakage_deck(spec, corner, netlist)
    text = run_ngspice(deck, folder, "leakage")

    # the outputs' levels in each state
    cases = [(logic.when(s), {o: spec.functions[o].eval(s) for o in spec.outputs}) for s in states]
    return _leakage(spec, corner, text, folder, cases)


def _leakage(spec: CellSpec, corner: Corner, text: str, folder: Path,
             cases: list[tuple[str, dict[str, int]]]) -> dict[str, float]:
    """Leakage in nW by `when`, each case's outputs checked at their levels."""
    keys = ["pleak"] + [f"v_{o}" for o in spec.outputs]
    records = read_records(text, len(cases), keys, str(folder / "leakage.sp"))
    out = {}
    for k, (when, levels) in enumerate(cases):
        record = records[k]
        for o, level in levels.items():
            want = level * corner.vdd
            if abs(record[f"v_{o}"] - want) > corner.vdd * SETTLE_PCT / 100:
                raise CharError(f"{spec.name} at {corner.name}: in state {when} {o} is at "
                                f"{record[f'v_{o}']:.3f} V, not {want} V")
        out[when] = record["pleak"] * 1e9
    return out


def measure_latch_leakage(spec: CellSpec, corner: Corner, netlist: Path, folder: Path) -> dict[str, float]:
    first, keys, second, states = latch_leakage_decks(spec, corner, netlist)

    # states set, then held at op
    text = run_ngspice(first, folder, "leakage_states")
    records = read_records(text, len(states), keys, str(folder / "leakage_states.sp"))
    text = run_ngspice(second(records), folder, "leakage")
    cases = [(spec.latch.leak_key(v, q), {spec.latch.out: q}) for v, q in states]
    return _leakage(spec, corner, text, folder, cases)


def when_of(sides: list[dict[str, int]], others: list[str]) -> str | None:
    """None where the sides are every state of the other inputs, else their terms joined by |."""
    every = list(logic.states(others))
    if all(s in sides for s in every):
        return None
    terms = [logic.when(s) for s in sides]
    return terms[0] if len(terms) == 1 else " | ".join(f"({t})" for t in terms)


# --- worst and mean over side states -----------------------------------------------------------

def worst(delays: list, slews: list) -> tuple[list, list]:
    """Elementwise over [side][i][j]: the largest delay, and the slew of its side state."""
    rows, columns = len(delays[0]), len(delays[0][0])
    delay = [[None] * columns for _ in range(rows)]
    slew = [[None] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            k = max(range(len(delays)), key=lambda side: delays[side][i][j])
            delay[i][j], slew[i][j] = delays[k][i][j], slews[k][i][j]
    return delay, slew


def mean(tables: list) -> list:
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[sum(t[i][j] for t in tables) / len(tables) for j in range(columns)] for i in range(rows)]


def median(values: list[float]) -> float:
    ordered = sorted(values)
    count = len(ordered)
    middle = count // 2
    return ordered[middle] if count % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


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
    leakage = measure_leakage(spec, corner, netlist, folder)
    result = CellResult(spec.name, corner, spec, leakage, tuple(slews), tuple(loads))
    capacitances: dict[str, dict[bool, list[float]]] = {p: {True: [], False: []} for p in spec.inputs}
    for arc in spec.arcs:
        measured = measure_arc(spec, arc, corner, netlist, folder, leakage, slews, loads)
        raising_edge = arc.sense == "positive_unate"      # the input edge that raises the output

        # worst delay, mean energy
        cell_rise, rise_transition = worst(measured.delay[raising_edge], measured.slew[raising_edge])
        cell_fall, fall_transition = worst(measured.delay[not raising_edge],
                                           measured.slew[not raising_edge])
        e_rise = mean(measured.energy[raising_edge])
        e_fall = mean(measured.energy[not raising_edge])

        # The supply charges the load on the rising edge: rise_power is the supply energy less
        # C V^2 of the load, fall_power the supply energy. Their sum is the cell's own energy for
        # one cycle.
        load_energy = [[c * corner.vdd ** 2 for c in loads] for _ in slews]        # pF V^2 = pJ
        rise_power = [[e_rise[i][j] - load_energy[i][j] for j in range(len(loads))]
                      for i in range(len(slews))]

        timing = {"pin": arc.pin, "out": arc.out, "sense": arc.sense,
                  "cell_rise": cell_rise, "rise_transition": rise_transition, "cell_fall": cell_fall,
                  "fall_transition": fall_transition, "rise_power": rise_power, "fall_power": e_fall}

        # latch: when of each edge
        if arc.edge_sides is not None:
            others = [q for q in spec.inputs if q != arc.pin]
            timing["when_rise"] = when_of(arc.sides_for(raising_edge), others)
            timing["when_fall"] = when_of(arc.sides_for(not raising_edge), others)
        result.timing.append(timing)
        for rise in (True, False):
            for side in measured.cin[rise]:
                capacitances[arc.pin][rise] += [v for row in side for v in row]

    # pin capacitance, median
    for p in spec.inputs:
        if not capacitances[p][True]:
            raise CharError(f"{spec.name}: input {p} moves no output; its capacitance is not measured")
        rise, fall = median(capacitances[p][True]), median(capacitances[p][False])
        every = capacitances[p][True] + capacitances[p][False]
        result.cap[p] = (rise, fall)
        result.cap_spread[p] = (max(every) - min(every)) / median(every)
    return result


# --- inputs ------------------------------------------------------------------------------------

def input_hash(name: str, corner: Corner, root: Path, gds: Path) -> str:
    # what the tables follow
    module = cells.module(name)
    digest = hashlib.sha256()
    files = [root / module.SCHEMATIC, gds, Path(module.__file__)] + [root / s for s in SOURCES]
    for f in files:
        if not f.is_file():
            raise CharError(f"{f} does not exist")
        digest.update(f.name.encode() + b"\0" + f.read_bytes() + b"\0")
    digest.update(json.dumps([corner.name, corner.process, corner.vdd, corner.temp, corner.grid]).encode())
    return digest.hexdigest()[:16]

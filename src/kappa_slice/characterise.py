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
EVALUATE_NS      = 10.0    # a precharged cell's evaluation before its clock's precharge edge
NODE_SPAN_NS     = 1.0     # inner nodes move less than SETTLE_PCT over this span before a clock edge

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
    # a precharged cell's arcs: "clock", one Liberty group a side state and both edges, or "data",
    # the input's rising edge while the cell evaluates
    role: str = ""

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


@dataclass(frozen=True)
class Precharge:
    """A precharged cell: while the clock is at its precharge level every output rests."""

    clock: str
    evaluate: int                  # the clock level that evaluates
    legal: logic.Expr              # the input vectors that may occur
    rest: dict[str, int]           # each output's level in precharge

    def is_legal(self, v: dict[str, int]) -> bool:
        return bool(self.legal.eval(v))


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
    precharge: Precharge | None = None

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
        extra = spec.functions[o].pins() - set(inputs)
        if extra:
            raise CharError(f"{name}: the function of {o} reads {sorted(extra)}, which are not inputs")

    # precharged
    if hasattr(module, "PRECHARGE"):
        spec.precharge = precharge_of(name, module.PRECHARGE, getattr(module, "LEGAL", "1"), inputs,
                                      spec.functions)
        spec.arcs = precharged_arcs(spec.functions, inputs, spec.precharge, name)
        return spec
    for o in outputs:
        spec.arcs += arcs_of(spec.functions[o], inputs, o, name)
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
        sides, sense = unate_sides(function, p, [q for q in inputs if q != p], out, cell)
        if sides:
            arcs.append(Arc(p, out, sense, sides))
    return arcs


def unate_sides(function: logic.Expr, pin: str, others: list[str], out: str, cell: str = "",
                allowed=None) -> tuple[list[dict[str, int]], str | None]:
    """(side states in which pin moves out, sense), over the states that allowed(low, high) keeps."""
    sides, senses = [], set()
    for s in logic.states(others):
        low_vector, high_vector = {**s, pin: 0}, {**s, pin: 1}
        if allowed is not None and not allowed(low_vector, high_vector):
            continue
        low, high = function.eval(low_vector), function.eval(high_vector)
        if low != high:
            sides.append(s)
            senses.add("positive_unate" if high > low else "negative_unate")
    if len(senses) > 1:
        raise CharError(f"{cell}: {pin} to {out} is not unate; non-unate arcs are not characterised yet")
    return sides, (senses.pop() if senses else None)


def clock_pin(cell: str, precharge: str) -> str:
    """The one pin that a PRECHARGE condition reads, the clock."""
    pins = logic.parse(precharge).pins()
    if len(pins) != 1:
        raise CharError(f"{cell}: PRECHARGE {precharge!r} must read one input, the clock")
    return pins.pop()


def precharge_of(cell: str, precharge: str, legal: str, inputs: list[str],
                 functions: dict[str, logic.Expr]) -> Precharge:
    # The precharge condition reads one input, the clock, and holds at one of its levels.
    clock = clock_pin(cell, precharge)
    if clock not in inputs:
        raise CharError(f"{cell}: PRECHARGE {precharge!r} must read one input, the clock")
    condition = logic.parse(precharge)
    levels = [condition.eval({clock: level}) for level in (0, 1)]
    if levels[0] == levels[1]:
        raise CharError(f"{cell}: PRECHARGE {precharge!r} does not depend on {clock}")
    evaluate = 0 if levels[1] else 1

    # legal vectors
    legal_expression = logic.parse(legal)
    extra = legal_expression.pins() - set(inputs)
    if extra:
        raise CharError(f"{cell}: LEGAL reads {sorted(extra)}, which are not inputs")

    # Each output rests at one level in precharge, whatever the legal data.
    data = [p for p in inputs if p != clock]
    rest = {}
    for out, function in functions.items():
        levels_at_rest = {function.eval({**s, clock: 1 - evaluate}) for s in logic.states(data)
                          if legal_expression.eval({**s, clock: 1 - evaluate})}
        if len(levels_at_rest) != 1:
            raise CharError(f"{cell}: {out} does not rest at one level in precharge")
        rest[out] = levels_at_rest.pop()
    return Precharge(clock, evaluate, legal_expression, rest)


def precharged_arcs(functions: dict[str, logic.Expr], inputs: list[str], precharge: Precharge,
                    cell: str = "") -> list[Arc]:
    # The clock moves an output where the legal data evaluate it, one side state a data vector.
    # A data input only rises while the cell evaluates, so its arc has that one edge; a data
    # vector that is not legal before or after the edge is never a side state.
    clock, evaluate = precharge.clock, precharge.evaluate
    data = [p for p in inputs if p != clock]
    arcs = []
    for out, function in functions.items():
        # clock arc
        sides, senses = [], set()
        for s in logic.states(data):
            evaluated = {**s, clock: evaluate}
            if not precharge.is_legal(evaluated):
                continue
            level = function.eval(evaluated)
            if level != precharge.rest[out]:
                sides.append(s)
                senses.add("positive_unate" if (level > precharge.rest[out]) == (evaluate == 1)
                           else "negative_unate")
        if not sides:
            raise CharError(f"{cell}: {clock} moves {out} in no legal data vector")
        if len(senses) > 1:
            raise CharError(f"{cell}: {clock} to {out} is not unate")
        arcs.append(Arc(clock, out, senses.pop(), sides, role="clock"))

        # data arcs
        def evaluating(before, after):
            return before[clock] == evaluate and precharge.is_legal(before) and precharge.is_legal(after)

        for p in data:
            sides, sense = unate_sides(function, p, [q for q in inputs if q != p], out, cell, evaluating)
            if sides:
                arcs.append(Arc(p, out, sense, sides, {True: sides, False: []}, "data"))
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
    seq: tuple = () # input vectors before the edge: seq[0] at DC, seq[m] from T_START + (m-1) step
    step: float = STEP_NS   # ns: one setting step


def _vector(spec: CellSpec, side: dict[str, int], pin: str, level: int) -> dict[str, int]:
    """In the cell's input order."""
    vector = {**side, pin: level}
    return {p: vector[p] for p in spec.inputs}


def _before_edge(spec: CellSpec, arc: Arc, side: dict[str, int], rise: bool) -> list[dict[str, int]]:
    """The vectors that lead to the edge."""
    target = _vector(spec, side, arc.pin, 0 if rise else 1)
    if spec.precharge is not None:
        return _precharged_path(spec, target, _vector(spec, side, arc.pin, 1 if rise else 0))
    if spec.latch is None:
        return [target]

    # latch: the state first
    out_rises = rise == (arc.sense == "positive_unate")
    return state_path(spec.latch, spec.inputs, target, 0 if out_rises else 1)


def _precharged_path(spec: CellSpec, target: dict[str, int],
                     after: dict[str, int] | None = None) -> list[dict[str, int]]:
    # A precharged cell starts in precharge with the target's data, where its DC point has one
    # solution; a target that evaluates is then reached by the clock's one step. The vector after
    # the measured edge must be legal too.
    clock, evaluate = spec.precharge.clock, spec.precharge.evaluate
    for vector in ({**target, clock: 1 - evaluate}, target, after or target):
        if not spec.precharge.is_legal(vector):
            raise CharError(f"{spec.name}: the input vector {logic.when(vector)} is not legal, and is "
                            "not simulated")
    if target[clock] != evaluate:
        return [target]
    return [{**target, clock: 1 - evaluate}, target]


def _ramp(slew: float) -> float:
    """s: a straight ramp from rail to rail whose 20-80% time is slew ns, so slew / 0.6."""
    return slew * 1e-9 / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)


def _max_step(ramp: float, tstop: float) -> float:
    """s: the largest transient step, a tenth of the ramp within 2000 steps a window."""
    return max(min(ramp / 10, tstop / 2000), 0.2e-12)


def _moves_an_output(spec: CellSpec, sequence) -> bool:
    """Some output's function changes along the setting steps; a latch's state path keeps its state."""
    if spec.latch is not None:
        return False
    return any(spec.functions[o].eval(sequence[m]) != spec.functions[o].eval(sequence[m - 1])
               for o in spec.outputs for m in range(1, len(sequence)))


def _clock_arc(spec: CellSpec, arc: Arc) -> bool:
    return spec.precharge is not None and arc.pin == spec.precharge.clock


def _probed_nodes(spec: CellSpec, arc: Arc, netlist: Path) -> list[str]:
    """The inner nodes whose movement before the edge an arc's records hold: a clock arc's only."""
    return inner_nodes(netlist, spec.name) if _clock_arc(spec, arc) else []


def points(spec: CellSpec, arc: Arc, slews, loads) -> list[Point]:
    out, k = [], 0
    for rise in (True, False):
        for side, side_state in enumerate(arc.sides_for(rise)):
            sequence = tuple(_before_edge(spec, arc, side_state, rise))
            moves = _moves_an_output(spec, sequence)
            for i, slew in enumerate(slews):
                ramp = _ramp(slew)
                for j, load in enumerate(loads):
                    # A setting step that moves an output into the load lasts a settling window.
                    # A precharged cell's pull-down nodes settle long after its outputs, and the
                    # charge left on them speeds up the precharge, so its clock edge follows a
                    # whole evaluation.
                    settle_ns = SETTLE_BASE_NS + spec.settle_ns_per_pf * load
                    step = settle_ns if moves else STEP_NS
                    if _clock_arc(spec, arc) and len(sequence) > 1:
                        step = max(step, EVALUATE_NS)
                    t0 = (T_START_NS + (len(sequence) - 1) * step) * 1e-9
                    out.append(Point(k, side, i, j, rise, t0, ramp, t0 + ramp + settle_ns * 1e-9,
                                     sequence, step))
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


def _seq_pwl(sequence, pin: str, vdd: float, edge: tuple[float, float, bool] | None = None,
             step: float = STEP_NS) -> str:
    """The pin's PWL through the vectors, then the measured edge (t0, ramp, rise) of the arc's pin."""
    # setting steps, step ns apart
    knots = [(0.0, sequence[0][pin] * vdd)]
    for m in range(1, len(sequence)):
        if sequence[m][pin] != sequence[m - 1][pin]:
            time = (T_START_NS + (m - 1) * step) * 1e-9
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
    nodes = _probed_nodes(spec, arc, netlist)
    for point in arc_points:
        out_rises = point.rise == (arc.sense == "positive_unate")

        # stimulus and load
        for name in spec.inputs:
            edge = (point.t0, point.ramp, point.rise) if name == pin else None
            wave = _seq_pwl(point.seq, name, vdd, edge, point.step)
            lines.append(f"alter @v{name.lower()}[pwl] = {wave}")
        lines.append(f"alter cload_{output.lower()} = {spice_number(loads[point.j] * 1e-12)}")

        # transient
        max_step = _max_step(point.ramp, point.tstop)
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
            f"meas tran vstart find v({output}) at={spice_number(point.t0)}",
            f"let vend = v({output})[length(v({output})) - 1]",
            f"meas tran qin integ i(v{pin.lower()}) from={spice_number(point.t0)} "
            f"to={spice_number(point.tstop)}",
        ]

        # Times are echoed from the edge's start, as echo keeps six digits: 0.1 ps at 10 ns.
        lines += [f"let {time} = {time} - {spice_number(point.t0)}"
                  for time in ("tin", "tout", "ts1", "ts2")]

        # inner nodes' movement over the span before the edge
        node_items = []
        before = max(point.t0 - NODE_SPAN_NS * 1e-9, 0.0)
        for n, node in enumerate(nodes):
            lines += [f"meas tran na{n} find v(xdut.{node}) at={spice_number(before)}",
                      f"meas tran nb{n} find v(xdut.{node}) at={spice_number(point.t0)}",
                      f"let dn{n} = nb{n} - na{n}"]
            node_items.append(f"dn{n}=$&dn{n}")

        # supply charge
        supply_items = []
        for supply in SUPPLIES:
            if supply in spec.ports:
                lines.append(f"meas tran q{supply.lower()} integ i(v{supply.lower()}) "
                             f"from={spice_number(point.t0)} to={spice_number(point.tstop)}")
                supply_items.append(f"q{supply.lower()}=$&q{supply.lower()}")

        # record
        lines.append(f'echo "KS {point.k} tin=$&tin tout=$&tout ts1=$&ts1 ts2=$&ts2 vstart=$&vstart '
                     f'vend=$&vend qin=$&qin {" ".join(supply_items + node_items)}"')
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


@dataclass(frozen=True)
class HeldState:
    """A leakage state that a transient sets: its `when`, its vectors and its outputs' levels."""

    when: str
    sequence: tuple
    levels: dict[str, int]


def latch_held_states(spec: CellSpec) -> list[HeldState]:
    return [HeldState(spec.latch.leak_key(v, q), tuple(state_path(spec.latch, spec.inputs, v, q)),
                      {spec.latch.out: q}) for v, q in latch_states(spec)]


def precharged_states(spec: CellSpec) -> list[HeldState]:
    # Every legal data vector in precharge, and each one that the cell evaluates to outputs away
    # from rest. A vector that leaves the outputs at rest while the cell evaluates floats the sense
    # nodes, and has no steady leakage.
    precharge = spec.precharge
    clock, evaluate = precharge.clock, precharge.evaluate
    data = [p for p in spec.inputs if p != clock]
    out = []
    for level in (1 - evaluate, evaluate):
        for s in logic.states(data):
            v = _vector(spec, s, clock, level)
            if not precharge.is_legal(v):
                continue
            levels = {o: spec.functions[o].eval(v) for o in spec.outputs}
            if level == evaluate and levels == precharge.rest:
                continue
            out.append(HeldState(logic.when(v), tuple(_precharged_path(spec, v)), levels))
    return out


def held_leakage_decks(spec: CellSpec, corner: Corner, netlist: Path, states: list[HeldState]):
    """(first deck, its record keys, the function that makes the second from its records)"""
    vdd = corner.vdd
    nodes = inner_nodes(netlist, spec.name)

    # first deck: states set by transients
    lines = _prologue(spec, corner, netlist, "each input vector and held state set by a transient",
                      "pwl(0 0 1 0)")
    probes = [(f"n{i}", f"xdut.{node}") for i, node in enumerate(nodes)]
    probes += [(f"o_{o}", o) for o in spec.outputs]
    for k, state in enumerate(states):
        end_time = (T_START_NS + (len(state.sequence) - 1) * STEP_NS + LEAK_SETTLE_NS) * 1e-9
        for p in spec.inputs:
            lines.append(f"alter @v{p.lower()}[pwl] = {_seq_pwl(state.sequence, p, vdd)}")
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
        for k, state in enumerate(states):
            v = state.sequence[-1]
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
        for k, state in enumerate(states):
            terms = [f"{spice_number(vdd)}*i(v.xs{k}.v{p.lower()})"
                     for p in _sources_on(spec, state.sequence[-1])]
            deck.append(f"let pleak = -({' + '.join(terms)})")
            output_items = " ".join(f"v_{o}=$&v(xs{k}.{o})" for o in spec.outputs)
            deck.append(f'echo "KS {k} pleak=$&pleak {output_items}"')
        deck += [f'echo "KS end {len(states)}"', "quit", ".endc", ".end", ""]
        return "\n".join(deck)

    return "\n".join(lines), [key for key, _ in probes], second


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
    keys = ["tin", "tout", "ts1", "ts2", "vstart", "vend", "qin"] + [f"q{s.lower()}" for s in SUPPLIES
                                                         if s in spec.ports]
    nodes = _probed_nodes(spec, arc, netlist)
    keys += [f"dn{n}" for n in range(len(nodes))]
    records = read_records(text, len(arc_points), keys, str(folder / f"{stem}.sp"))
    return reduce_arc(spec, arc, corner, arc_points, records, leak_nw, slews, loads, nodes)


def release_deck(spec: CellSpec, corner: Corner, netlist: Path, slews) -> tuple[str, list[tuple[str, float]]]:
    # Each data input falls in precharge, back to the spacer, at each slew; the outputs rest.
    precharge, vdd = spec.precharge, corner.vdd
    clock = precharge.clock
    lines = _prologue(spec, corner, netlist, "data inputs falling in precharge", "pwl(0 0 1 0)")
    cases = []
    for pin in spec.inputs:
        if pin == clock:
            continue
        start = next((v for v in logic.states(spec.inputs)
                      if v[pin] == 1 and v[clock] != precharge.evaluate and precharge.is_legal(v)
                      and precharge.is_legal({**v, pin: 0})), None)
        if start is None:
            raise CharError(f"{spec.name}: no legal vector in precharge lets {pin} fall")
        for slew in slews:
            ramp = _ramp(slew)
            t0 = T_START_NS * 1e-9
            tstop = t0 + ramp + SETTLE_BASE_NS * 1e-9
            for name in spec.inputs:
                edge = (t0, ramp, False) if name == pin else None
                lines.append(f"alter @v{name.lower()}[pwl] = {_seq_pwl((start,), name, vdd, edge)}")
            max_step = _max_step(ramp, tstop)
            lines.append(f"tran {spice_number(max_step)} {spice_number(tstop)} 0 {spice_number(max_step)}")
            lines.append(f"meas tran qin integ i(v{pin.lower()}) from={spice_number(t0)} "
                         f"to={spice_number(tstop)}")
            output_items = []
            for o in spec.outputs:
                lines.append(f"let v_{o} = v({o})[length(v({o})) - 1]")
                output_items.append(f"v_{o}=$&v_{o}")
            lines.append(f'echo "KS {len(cases)} qin=$&qin {" ".join(output_items)}"')
            lines.append("destroy all")
            cases.append((pin, slew))
    lines += [f'echo "KS end {len(cases)}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), cases


def measure_release(spec: CellSpec, corner: Corner, netlist: Path, folder: Path,
                    slews) -> dict[str, list[float]]:
    """Each data input's capacitance in pF as it falls in precharge, one value a slew."""
    deck, cases = release_deck(spec, corner, netlist, slews)
    text = run_ngspice(deck, folder, "release")
    keys = ["qin"] + [f"v_{o}" for o in spec.outputs]
    records = read_records(text, len(cases), keys, str(folder / "release.sp"))
    out: dict[str, list[float]] = {}
    for k, (pin, slew) in enumerate(cases):
        for o in spec.outputs:
            want = spec.precharge.rest[o] * corner.vdd
            if abs(records[k][f"v_{o}"] - want) > corner.vdd * SETTLE_PCT / 100:
                raise CharError(f"{spec.name} at {corner.name}: {o} leaves its precharge level as {pin} "
                                f"falls at slew {slew} ns")
        out.setdefault(pin, []).append(records[k]["qin"] / corner.vdd * 1e12)
    return out


def reduce_arc(spec, arc, corner, arc_points, records, leak_nw, slews, loads, nodes=()) -> ArcResult:
    """nodes: the inner nodes whose movement before the edge the records hold as dn0, dn1 and on."""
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

        # output at its rail before the edge
        out_rises = point.rise == (arc.sense == "positive_unate")
        start = 0.0 if out_rises else vdd
        if abs(record["vstart"] - start) > vdd * SETTLE_PCT / 100:
            raise CharError(f"{spec.name} {arc.pin}->{arc.out} at {corner.name}: the output is at "
                            f"{record['vstart']:.3f} V, not within {SETTLE_PCT}% of {start} V, when the "
                            f"input edge starts at slew {slews[point.i]} ns, load {loads[point.j]} pF")

        # settled inner nodes
        moved = [(abs(record[f"dn{n}"]), node) for n, node in enumerate(nodes)]
        if moved and max(moved)[0] > vdd * SETTLE_PCT / 100:
            volts, node = max(moved)
            raise CharError(f"{spec.name} {arc.pin}->{arc.out} at {corner.name}: inner node {node} moves "
                            f"{volts * 1e3:.1f} mV in the {NODE_SPAN_NS} ns before the input edge, more "
                            f"than {SETTLE_PCT}% of the rail, at slew {slews[point.i]} ns, load "
                            f"{loads[point.j]} pF")

        # settled output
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
        # A precharged cell has no leakage for a vector that evaluates incomplete data, as its sense
        # nodes float there; the window then takes the leakage of the state on the other side.
        known = [leak_nw[when] for when in (when_before, when_after) if when in leak_nw]
        if not known or (spec.precharge is None and len(known) < 2):
            raise CharError(f"{spec.name}: no leakage for the states {when_before} and {when_after}")
        p_leak = sum(known) / len(known) * 1e-9                                             # W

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
        return measure_held_leakage(spec, corner, netlist, folder, latch_held_states(spec))
    if spec.precharge is not None:
        return measure_held_leakage(spec, corner, netlist, folder, precharged_states(spec))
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


def measure_held_leakage(spec: CellSpec, corner: Corner, netlist: Path, folder: Path,
                         states: list[HeldState]) -> dict[str, float]:
    first, keys, second = held_leakage_decks(spec, corner, netlist, states)

    # states set, then held at op
    text = run_ngspice(first, folder, "leakage_states")
    records = read_records(text, len(states), keys, str(folder / "leakage_states.sp"))
    text = run_ngspice(second(records), folder, "leakage")
    return _leakage(spec, corner, text, folder, [(state.when, state.levels) for state in states])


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
    # dicts of pin, out, sense, groups [(timing_type, when, tables)] and powers [(when, tables)]
    timing: list = field(default_factory=list)
    cap: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall) pF
    cap_spread: dict[str, float] = field(default_factory=dict)          # pin -> (max - min) / median


def characterise(spec: CellSpec, corner: Corner, netlist: Path, folder: Path,
                 slews=None, loads=None) -> CellResult:
    slews, loads = slews or corner.grid[0], loads or corner.grid[1]
    leakage = measure_leakage(spec, corner, netlist, folder)
    result = CellResult(spec.name, corner, spec, leakage, tuple(slews), tuple(loads))
    capacitances: dict[str, dict[bool, list[float]]] = {p: {True: [], False: []} for p in spec.inputs}

    # The supply charges the load on the rising edge: rise_power is the supply energy less C V^2 of
    # the load, fall_power the supply energy. Their sum is the cell's own energy for one cycle.
    load_energy = [[c * corner.vdd ** 2 for c in loads] for _ in slews]           # pF V^2 = pJ

    def less_load(energy):
        return [[energy[i][j] - load_energy[i][j] for j in range(len(loads))] for i in range(len(slews))]

    for arc in spec.arcs:
        measured = measure_arc(spec, arc, corner, netlist, folder, leakage, slews, loads)
        raising_edge = arc.sense == "positive_unate"      # the input edge that raises the output
        for rise in (True, False):
            for side in measured.cin[rise]:
                capacitances[arc.pin][rise] += [v for row in side for v in row]
        if arc.role:
            result.timing.append(precharged_timing(spec, arc, measured, less_load))
            continue

        # worst delay, mean energy
        cell_rise, rise_transition = worst(measured.delay[raising_edge], measured.slew[raising_edge])
        cell_fall, fall_transition = worst(measured.delay[not raising_edge],
                                           measured.slew[not raising_edge])
        rise_power = less_load(mean(measured.energy[raising_edge]))
        e_fall = mean(measured.energy[not raising_edge])
        timing = {"pin": arc.pin, "out": arc.out, "sense": arc.sense,
                  "powers": [(None, {"rise_power": rise_power, "fall_power": e_fall})]}

        # A latch's arc goes out as one group an output edge, under the side states that make it:
        # OpenSTA reads a latch's plain combinational arc as a D-to-Q arc with no enable, and warns.
        if spec.latch is not None:
            others = [q for q in spec.inputs if q != arc.pin]
            timing["groups"] = [
                ("combinational_rise", when_of(arc.sides_for(raising_edge), others),
                 {"cell_rise": cell_rise, "rise_transition": rise_transition}),
                ("combinational_fall", when_of(arc.sides_for(not raising_edge), others),
                 {"cell_fall": cell_fall, "fall_transition": fall_transition})]
        else:
            tables = {"cell_rise": cell_rise, "rise_transition": rise_transition, "cell_fall": cell_fall,
                      "fall_transition": fall_transition}
            timing["groups"] = [("combinational", None, tables)]
        result.timing.append(timing)

    # data inputs falling in precharge
    if spec.precharge is not None:
        for p, values in measure_release(spec, corner, netlist, folder, slews).items():
            capacitances[p][False] += values

    # pin capacitance, median
    for p in spec.inputs:
        if not capacitances[p][True] or not capacitances[p][False]:
            raise CharError(f"{spec.name}: input {p} moves no output; its capacitance is not measured")
        rise, fall = median(capacitances[p][True]), median(capacitances[p][False])
        every = capacitances[p][True] + capacitances[p][False]
        result.cap[p] = (rise, fall)
        result.cap_spread[p] = (max(every) - min(every)) / median(every)
    return result


def precharged_timing(spec: CellSpec, arc: Arc, measured: ArcResult, less_load) -> dict:
    """An arc of a precharged cell as timing and internal_power groups, each with its `when`."""
    raising_edge = arc.sense == "positive_unate"
    timing = {"pin": arc.pin, "out": arc.out, "sense": arc.sense, "groups": [], "powers": []}

    # clock: one group a data vector, both edges
    if arc.role == "clock":
        for k, side in enumerate(arc.sides):
            up, down = measured.delay[raising_edge][k], measured.delay[not raising_edge][k]
            up_slew, down_slew = measured.slew[raising_edge][k], measured.slew[not raising_edge][k]
            when = logic.when(side)
            timing["groups"].append(("combinational", when, {
                "cell_rise": up, "rise_transition": up_slew, "cell_fall": down, "fall_transition": down_slew}))
            timing["powers"].append((when, {"rise_power": less_load(measured.energy[raising_edge][k]),
                                            "fall_power": measured.energy[not raising_edge][k]}))
        return timing

    # data: the input's rising edge, worst over its side states
    others = [q for q in spec.inputs if q != arc.pin]
    when = when_of(arc.sides, others)
    delay, slew = worst(measured.delay[True], measured.slew[True])
    energy = mean(measured.energy[True])
    if raising_edge:
        timing["groups"].append(("combinational_rise", when, {"cell_rise": delay, "rise_transition": slew}))
        timing["powers"].append((when, {"rise_power": less_load(energy)}))
    else:
        timing["groups"].append(("combinational_fall", when, {"cell_fall": delay, "fall_transition": slew}))
        timing["powers"].append((when, {"fall_power": energy}))
    return timing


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

# ------------------------------------------------------------------------------------------
# pairs.py   true/false net capacitance from an extracted netlist
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import simulation

GROUND      = "0"
INPUT_LIMIT = 0.01e-15                 # F, a rail pair's coupling to sx + sy or to X + Y

# ks_sablxor2's true/false pairs and the nodes that the input rails must see alike
SABLXOR2_PAIRS = (("sx", "sy"), ("dx", "dy"), ("u", "v"), ("X", "Y"), ("A", "A_N"), ("B", "B_N"))
SABLXOR2_RAILS = (("A", "A_N"), ("B", "B_N"))
SENSED         = (("sx", "sy"), ("X", "Y"))

SCALE  = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class PairsError(Exception):
    pass


# --- reading ---------------------------------------------------------------------------------

@dataclass
class Capacitance:
    """The wiring capacitors of one extracted cell; device capacitance stays in the models."""

    cell:     str
    path:     str
    coupling: dict[frozenset, float]   # F, a pair of nets, or a net and GROUND
    nets:     set[str]

    def between(self, a: str, b: str) -> float:
        self.need(a)
        self.need(b)
        return self.coupling.get(frozenset((a, b)), 0.0)

    def total(self, net: str) -> float:
        """To ground and to every other net."""
        self.need(net)
        return sum(c for pair, c in self.coupling.items() if net in pair)

    def need(self, net: str) -> None:
        if net not in self.nets:
            raise PairsError(f"{self.path}: no net {net} in the capacitors of {self.cell}")


def _farads(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise PairsError(f"{where}: cannot read the value {text!r}")
    unit = match.group(2).lower()
    if unit == "":
        scale = 1.0
    elif unit.startswith("meg"):
        scale = 1e6
    elif unit[0] in SCALE:
        scale = SCALE[unit[0]]
    else:
        raise PairsError(f"{where}: cannot read the unit of {text!r}")
    value = float(match.group(1)) * scale
    if value < 0:
        raise PairsError(f"{where}: negative capacitance {text}")
    return value


def read(path: Path, cell: str) -> Capacitance:
    """Every C card inside `.subckt CELL`; any other card but a device (X, M) is an error."""
    path = Path(path)
    try:
        ports, body = simulation.subckt(path, cell)
    except simulation.NoSubckt:
        raise PairsError(f"{path} holds no .subckt {cell}") from None
    except simulation.SimulationError as e:
        raise PairsError(str(e)) from None
    coupling: dict[frozenset, float] = {}
    nets: set[str] = set(ports)
    for n, line in body:
        where = f"{path}:{n}"
        words = line.split()
        head = words[0].lower()

        # devices, then capacitors
        if head[0] in "xm":
            continue
        if head[0] != "c":
            raise PairsError(f"{where}: a card that is neither a device nor a capacitor: {line}")
        if len(words) < 4:
            raise PairsError(f"{where}: a capacitor without two nets and a value: {line}")
        a, b = words[1], words[2]
        if a == b:
            continue
        key = frozenset((a, b))
        coupling[key] = coupling.get(key, 0.0) + _farads(words[3], where)
        nets.update(x for x in (a, b) if x != GROUND)
    return Capacitance(cell, str(path), coupling, nets)


# --- figures ---------------------------------------------------------------------------------

@dataclass
class Pair:
    true:    str
    false:   str
    c_true:  float
    c_false: float

    @property
    def mismatch(self) -> float:
        """|C_true - C_false| over the larger."""
        big = max(self.c_true, self.c_false)
        if big <= 0:
            raise PairsError(f"{self.true} and {self.false} have no capacitance")
        return abs(self.c_true - self.c_false) / big


def pairs(capacitance: Capacitance, names=SABLXOR2_PAIRS) -> list[Pair]:
    return [Pair(t, f, capacitance.total(t), capacitance.total(f)) for t, f in names]


@dataclass
class RailCoupling:
    rail:     str
    nodes:    tuple[str, ...]
    coupling: dict[str, float]         # F, to each node

    def to(self, group: tuple[str, ...]) -> float:
        return sum(self.coupling[n] for n in group)


def rail_coupling(capacitance: Capacitance, rails=SABLXOR2_RAILS, sensed=SENSED) -> list[RailCoupling]:
    nodes = tuple(n for group in sensed for n in group)
    return [RailCoupling(r, nodes, {n: capacitance.between(r, n) for n in nodes})
            for pair in rails for r in pair]


def unbalanced(capacitance: Capacitance, rails=SABLXOR2_RAILS, sensed=SENSED,
               limit: float = INPUT_LIMIT) -> list[str]:
    """Each rail pair whose two rails couple to a sensed group more than limit apart."""
    faults = []
    for a, b in rails:
        for group in sensed:
            to_a = sum(capacitance.between(a, n) for n in group)
            to_b = sum(capacitance.between(b, n) for n in group)
            if abs(to_a - to_b) > limit:
                faults.append(f"{a} and {b} couple to {' + '.join(group)} with {to_a * 1e15:.4f} and "
                              f"{to_b * 1e15:.4f} fF, more than {limit * 1e15:g} fF apart")
    return faults


# --- report ----------------------------------------------------------------------------------

def report(capacitance: Capacitance, faults: list[str] | None = None) -> str:
    lines = [f"{capacitance.cell}: wiring capacitance from {capacitance.path}", "",
             "| true | false | C true fF | C false fF | mismatch % |", "|---|---|---|---|---|"]
    for p in pairs(capacitance):
        lines.append(f"| {p.true} | {p.false} | {p.c_true * 1e15:.4f} | {p.c_false * 1e15:.4f} | "
                     f"{100 * p.mismatch:.2f} |")
    rails = rail_coupling(capacitance)
    nodes = rails[0].nodes
    lines += ["", "| rail | " + " | ".join(f"{n} fF" for n in nodes) + " | sx + sy fF | X + Y fF |",
              "|---|" + "---|" * (len(nodes) + 2)]
    for r in rails:
        cells = " | ".join(f"{r.coupling[n] * 1e15:.4f}" for n in nodes)
        lines.append(f"| {r.rail} | {cells} | {r.to(SENSED[0]) * 1e15:.4f} | "
                     f"{r.to(SENSED[1]) * 1e15:.4f} |")
    if faults is None:
        faults = unbalanced(capacitance)
    lines += [""] + (faults or [f"Each rail pair couples to sx + sy and to X + Y within "
                                f"{INPUT_LIMIT * 1e15:g} fF."])
    return "\n".join(lines)

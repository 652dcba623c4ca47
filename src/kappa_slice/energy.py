"""The first paper's energy method (architecture section 7), after "Resistance against power analysis
of adiabatic, dynamic and differential logics", section III: all 16 transitions of a 2-input gate in
one ngspice session, E per cycle from the cell's supply, then Emin, Emax, mean, sigma (population),
NED = (Emax - Emin)/Emax and NSD = sigma/mean.

    kappa-slice energy ks_sablxor2 --mode dc --corner tt,ss --schematic
    kappa-slice energy sky130_fd_sc_hd__xor2_1 --corner tt,ss
    kappa-slice energy ks_sablxor2 --mode dc --signoff      (signoff's command bench, one corner)

The deck is benches/energy16.sp filled here. Inputs come from the cell's pins: CLK is the precharge
clock (precharge while CLK = 0); P and P_N together are a dual-rail input; any other pin but the
supplies and the outputs X and Y is a single-rail input. A gate has two logical inputs.
- Period: 20 ns for a cell with a dual-rail input or without CLK, 10 ns for a clocked cell whose
  inputs are all single-rail (the dynamic ks_dnand2).
- Cycle c starts at c T with CLK falling; CLK rises at T/2. Dual-rail inputs of a clocked cell sit at
  the spacer (0,0) from the start of the cycle to 1 ns after CLK rises, then take the cycle's value.
  A cell without CLK takes each new value at that same instant. Single-rail inputs of a clocked cell
  take theirs at the start of the cycle, in precharge (the project's choice: the plan names none).
- Cycle 0 is the warm-up and holds the first value of the de Bruijn order; cycle k + 1 ends
  transition k (k = 1 to 16) from SEQUENCE[k - 1] to SEQUENCE[k].
- E_k = - integral of v(VPWR) i(vvpwr) over cycle k + 1, VPB tied to VPWR. The CLK source's and the
  input sources' energies are integrated apart and never added.
- E_k is kept with its sign. A mean or an Emax at or below zero is an error, not a figure.

Every failure is an EnergyError with one line: a cell that is neither a kslib schematic nor a kit
cell, an unknown mode, a netlist without the cell, pins that are not a 2-input gate, an ngspice
error, a record missing or not a number, a session that stops early.
"""
from __future__ import annotations

import csv
import io
import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import characterise, tools

TEMPLATE = "benches/energy16.sp"
# The de Bruijn order of section 7 (AB): each of the 16 ordered pairs once, 17 values.
SEQUENCE = ("00", "00", "01", "00", "10", "00", "11", "01", "01", "10", "01", "11", "10", "10",
            "11", "11", "00")
CYCLES = len(SEQUENCE) + 1          # the warm-up, then one cycle a value
EDGE_NS = 0.05
DATA_AFTER_CLK_NS = 1.0
PERIOD_NS = 20.0                    # differential and static cells
DYNAMIC_PERIOD_NS = 10.0            # single-rail clocked cells
TSTEP_NS, TMAX_NS = 0.005, 0.01     # transient step and largest step
TAIL_NS = 0.5                       # simulated past the last cycle, so that its end is inside
LOAD_F = 2e-15
CLOCK = "CLK"
OUTPUTS = ("X", "Y")
SUPPLY_NODES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "0", "VNB": "0"}
KIT_PREFIX = "sky130_fd_sc_hd__"
MODES = ("dc", "powerclock")
FIGURES = ("ned_pct", "nsd_pct", "emin_fj", "emax_fj", "mean_fj")


class EnergyError(Exception):
    pass


# --- the figures ----------------------------------------------------------------------------------

def figures(e_fj: list[float]) -> dict[str, float]:
    """Emin, Emax, mean, sigma (population), NED and NSD (percent) of the measured energies, kept
    with their signs. A mean or an Emax at or below zero is an EnergyError."""
    if not e_fj:
        raise EnergyError("no energy to take figures of")
    n = len(e_fj)
    lo, hi = min(e_fj), max(e_fj)
    mean = sum(e_fj) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in e_fj) / n)
    if hi <= 0:
        raise EnergyError(f"Emax is {hi:.6g} fJ, at or below zero: no NED can be taken")
    if mean <= 0:
        raise EnergyError(f"the mean energy is {mean:.6g} fJ, at or below zero: no NSD can be taken")
    return {"emin_fj": lo, "emax_fj": hi, "mean_fj": mean, "sigma_fj": sigma,
            "ned_pct": 100.0 * (hi - lo) / hi, "nsd_pct": 100.0 * sigma / mean}


# --- the cell's pins and the stimulus ---------------------------------------------------------------

@dataclass
class Pins:
    ports: list[str]
    outputs: list[str]
    clock: str | None
    inputs: list[tuple[str, ...]]    # the two logical inputs: (P,) single-rail or (P, P_N) dual-rail

    @property
    def dual(self) -> bool:
        return any(len(i) == 2 for i in self.inputs)

    @property
    def period_ns(self) -> float:
        return DYNAMIC_PERIOD_NS if self.clock and not self.dual else PERIOD_NS

    @property
    def kind(self) -> str:
        if self.clock:
            return "dual-rail, precharged" if self.dual else "single-rail, precharged"
        return "dual-rail, static" if self.dual else "single-rail, static"


def pins_of(ports: list[str], cell: str) -> Pins:
    if "VPWR" not in ports or "VGND" not in ports:
        raise EnergyError(f"{cell}: no VPWR or no VGND among its ports {' '.join(ports)}")
    outputs = [p for p in ports if p in OUTPUTS]
    if not outputs:
        raise EnergyError(f"{cell}: no output X or Y among its ports {' '.join(ports)}")
    clock = CLOCK if CLOCK in ports else None
    rest = [p for p in ports if p not in SUPPLY_NODES and p not in OUTPUTS and p != CLOCK]
    inputs: list[tuple[str, ...]] = []
    for p in rest:
        if p.endswith("_N") and p[:-2] in rest:
            continue
        inputs.append((p, f"{p}_N") if f"{p}_N" in rest else (p,))
    if len(inputs) != 2:
        raise EnergyError(f"{cell}: {len(inputs)} logical inputs ({' '.join('/'.join(i) for i in inputs)}); "
                          "the 16-transition method is for 2-input gates")
    return Pins(list(ports), outputs, clock, inputs)


def transitions() -> list[tuple[str, str]]:
    """The 16 measured transitions, in order: (from, to)."""
    return list(zip(SEQUENCE, SEQUENCE[1:]))


def cycle_values() -> list[str]:
    """The value of each cycle: the warm-up holds the first value of the order."""
    return [SEQUENCE[0], *SEQUENCE]


def levels(pins: Pins) -> dict[str, list[tuple[float, int]]]:
    """For every driven pin, its level changes as (start of the edge in ns, 0 or 1), the first at
    t = 0 being the level that the DC point sees."""
    t, half = pins.period_ns, pins.period_ns / 2
    vals = cycle_values()
    out: dict[str, list[tuple[float, int]]] = {}
    if pins.clock:
        ev = [(0.0, 0)]
        for c in range(CYCLES):
            ev += [(c * t, 0), (c * t + half, 1)]
        out[pins.clock] = ev
    for i, rails in enumerate(pins.inputs):
        bit = [int(v[i]) for v in vals]
        if len(rails) == 2 and pins.clock:
            ev_t, ev_f = [(0.0, 0)], [(0.0, 0)]
            for c in range(CYCLES):
                td = c * t + half + DATA_AFTER_CLK_NS
                ev_t += [(c * t, 0), (td, bit[c])]
                ev_f += [(c * t, 0), (td, 1 - bit[c])]
            out[rails[0]], out[rails[1]] = ev_t, ev_f
        else:
            at = (lambda c: c * t) if pins.clock else (lambda c: c * t + half + DATA_AFTER_CLK_NS)
            ev = [(0.0, bit[0])] + [(at(c), bit[c]) for c in range(CYCLES)]
            out[rails[0]] = ev
            if len(rails) == 2:
                out[rails[1]] = [(tt, 1 - b) for tt, b in ev]
    return out


def pwl(events: list[tuple[float, int]], vdd: float) -> str:
    """A PWL source text from level changes: each change ramps over EDGE_NS from its start."""
    level = events[0][1]
    pts = [f"0 {_g(level * vdd)}"]
    for t, b in events[1:]:
        if b != level:
            pts += [f"{_g(t)}n {_g(level * vdd)}", f"{_g(t + EDGE_NS)}n {_g(b * vdd)}"]
            level = b
    return f"pwl({' '.join(pts)})"


def _g(v: float) -> str:
    return f"{v:.6g}"


# --- the deck ----------------------------------------------------------------------------------------

FIELD = re.compile(r"@([A-Z_]+)@")


def fill(template: str, fields: dict[str, str]) -> str:
    """The template with every @FIELD@ replaced; a field that the template names and fields lack, or
    one given that the template lacks, is an error."""
    named = set(FIELD.findall(template))
    if named != set(fields):
        raise EnergyError(f"{TEMPLATE}: fields {sorted(named ^ set(fields))} are not both in the "
                          "template and given")
    return FIELD.sub(lambda m: fields[m.group(1)], template)


def deck(template: str, title: str, header: list[str], cell: str, nodes: list[str], supply: str,
         loads: list[str], sources: list[str], p_clk: str, p_in: str, period_ns: float,
         outputs: list[str], cycles: int = CYCLES) -> str:
    return fill(template, {
        "OUT_MEAS": "\n".join(f"  meas tran o_{o.lower()} find v({o}) at=$&to" for o in outputs),
        "OUT_ECHO": "".join(f" v_{o}=$&o_{o.lower()}" for o in outputs),
        "TITLE": title, "HEADER": "\n".join(header), "CELL": cell, "NODES": " ".join(nodes),
        "SUPPLY": supply, "LOADS": "\n".join(loads), "SOURCES": "\n".join(sources),
        "P_CLK": p_clk, "P_IN": p_in, "CYCLES": str(cycles), "PERIOD_NS": _g(period_ns),
        "PERIOD": f"{_g(period_ns)}e-9", "TSTEP": f"{_g(TSTEP_NS)}n",
        "TSTOP": f"{_g(cycles * period_ns + TAIL_NS)}n", "TMAX": f"{_g(TMAX_NS)}n"})


def cell_deck(template: str, cell: str, pins: Pins, header: list[str], vdd: float, load_f: float,
              title: str) -> str:
    nodes = [SUPPLY_NODES.get(p, p) for p in pins.ports]
    driven = levels(pins)
    sources = [f"v{p.lower()} {p} 0 {pwl(ev, vdd)}" for p, ev in driven.items()]
    p_clk = f"-v({pins.clock})*i(v{pins.clock.lower()})" if pins.clock else "0*time"
    ins = [p for p in driven if p != pins.clock]
    p_in = "-(" + " + ".join(f"v({p})*i(v{p.lower()})" for p in ins) + ")"
    loads = [f"cload_{o.lower()} {o} 0 {load_f:.6g}" for o in pins.outputs]
    return deck(template, title, header, cell, nodes, f"vvpwr VPWR 0 {_g(vdd)}", loads, sources,
                p_clk, p_in, pins.period_ns, pins.outputs)


# --- running and reading -----------------------------------------------------------------------------

def read_log(text: str, where: str, outputs: list[str], cycles: int = CYCLES) -> list[dict[str, float]]:
    """The cycles' records (e, eclk, ein in J; v_OUT in V for each output) from an ngspice log;
    every fault is an EnergyError."""
    keys = ["e", "eclk", "ein"] + [f"v_{o}" for o in outputs]
    try:
        recs = characterise.read_records(text, cycles, keys, where)
    except characterise.CharError as e:
        raise EnergyError(str(e)) from None
    return [recs[c] for c in range(cycles)]


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The ports of `.subckt CELL` in a netlist ('+' lines joined)."""
    if not netlist.is_file():
        raise EnergyError(f"netlist {netlist} does not exist")
    lines = netlist.read_text().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            ports = w[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise EnergyError(f"{netlist} holds no .subckt {cell}")


@dataclass
class Result:
    cell: str
    mode: str
    corner: str
    vdd: float
    temp: float
    source: str
    pins: Pins
    load_f: float
    records: list[dict[str, float]]

    @property
    def measured(self) -> list[dict[str, float]]:
        return self.records[2:]

    @property
    def e_fj(self) -> list[float]:
        return [r["e"] * 1e15 for r in self.measured]

    @property
    def figures(self) -> dict[str, float]:
        return figures(self.e_fj)

    def table(self) -> str:
        """The corner's table: no '=' in it, as signoff reads every name=value line as a figure."""
        f = self.figures
        outs = ", ".join(self.pins.outputs)
        lines = [f"{self.cell}, mode {self.mode}, corner {self.corner} ({self.vdd:.2f} V, "
                 f"{self.temp:g} C): {self.source}",
                 f"  {self.pins.kind}; {self.pins.period_ns:g} ns a cycle; "
                 f"{self.load_f * 1e15:g} fF on {outs}",
                 f"  {'k':>3}  {'AB':>5}  {'E_k fJ':>10}  {'CLK fJ':>9}  {'inputs fJ':>9}  {outs} at end"]
        for k, ((a, b), r) in enumerate(zip(transitions(), self.measured), 1):
            clk = f"{r['eclk'] * 1e15:>9.4f}" if self.pins.clock else f"{'no CLK':>9}"
            lines.append(f"  {k:>3}  {a}>{b}  {r['e'] * 1e15:>10.4f}  {clk}  {r['ein'] * 1e15:>9.4f}  "
                         f"{self.bits(r)}")
        lines += [f"  Emin   {f['emin_fj']:.4f} fJ",
                  f"  Emax   {f['emax_fj']:.4f} fJ",
                  f"  mean   {f['mean_fj']:.4f} fJ",
                  f"  sigma  {f['sigma_fj']:.6f} fJ",
                  f"  NED    {f['ned_pct']:.4f} %",
                  f"  NSD    {f['nsd_pct']:.4f} %",
                  f"  CLK source, mean of the 16 cycles     {_mean(r['eclk'] for r in self.measured):.4f} fJ"
                  if self.pins.clock else "  CLK source: none, the cell has no CLK",
                  f"  input sources, mean of the 16 cycles  {_mean(r['ein'] for r in self.measured):.4f} fJ"]
        return "\n".join(lines)

    def bits(self, r: dict[str, float]) -> str:
        """Each output late in the cycle as 1 (above vdd/2) or 0."""
        return " ".join("1" if r[f"v_{o}"] > self.vdd / 2 else "0" for o in self.pins.outputs)

    def csv_text(self, command: str) -> str:
        s = io.StringIO()
        s.write(f"# generated by {command} (src/kappa_slice/energy.py): {self.cell}, mode {self.mode}, "
                f"corner {self.corner}, {self.source}\n")
        w = csv.writer(s, lineterminator="\n")
        w.writerow(["name", "transition", "value", "unit"])
        for (a, b), r in zip(transitions(), self.measured):
            for key, name in (("e", "e"), ("eclk", "e_clk"), ("ein", "e_in")):
                w.writerow([name, f"{a}>{b}", f"{r[key] * 1e15:.6g}", "fJ"])
            for o in self.pins.outputs:
                w.writerow([f"v_{o}", f"{a}>{b}", f"{r[f'v_{o}']:.6g}", "V"])
        for k, v in self.figures.items():
            w.writerow([k, "", f"{v:.6g}", "%" if k.endswith("_pct") else "fJ"])
        return s.getvalue()


def _mean(xs) -> float:
    xs = [x * 1e15 for x in xs]
    return sum(xs) / len(xs)


def simulate(cell: str, mode: str, corner: str, vdd: float, temp: float, header: list[str],
             netlist: Path, source: str, folder: Path, load_f: float, root: Path) -> Result:
    """One corner in one ngspice session (one thread) in folder: energy16.sp, energy16.log."""
    check_mode(mode)
    pins = pins_of(subckt_ports(netlist, cell), cell)
    tpl = root / TEMPLATE
    if not tpl.is_file():
        raise EnergyError(f"{tpl} does not exist")
    title = f"{cell}, mode {mode}, corner {corner}: {source}"
    text = cell_deck(tpl.read_text(), cell, pins, header, vdd, load_f, title)
    try:
        log = characterise.run_ngspice(text, folder, "energy16")
    except characterise.CharError as e:
        raise EnergyError(str(e)) from None
    recs = read_log(log, str(folder / "energy16.log"), pins.outputs)
    res = Result(cell, mode, corner, vdd, temp, source, pins, load_f, recs)
    res.figures     # a mean or Emax at or below zero fails here
    return res


def check_mode(mode: str) -> None:
    if mode == "powerclock":
        raise EnergyError("--mode powerclock is step 8 of the plan and not built yet; "
                          "the *_pc rows stay open on signoff/pending")
    if mode not in MODES:
        raise EnergyError(f"unknown mode {mode}; the modes are {', '.join(MODES)}")


def parse_load(text: str) -> float:
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fp]?)", text.strip().lower())
    if not m:
        raise EnergyError(f"cannot read the load {text!r}; give it as 2f or 0.002p")
    v = float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[m.group(2)]
    if not 0 < v < 1e-9:
        raise EnergyError(f"load {text} is out of range")
    return v


# --- which netlist ----------------------------------------------------------------------------------

def kit_file(*parts: str) -> Path:
    return tools.pdk_root().joinpath("sky130A/libs.ref/sky130_fd_sc_hd", *parts)


def netlist_for(cell: str, root: Path, schematic: bool) -> tuple[Path, str]:
    """The netlist to simulate and its description: cells/CELL.spice with schematic; else the one
    that `signoff extract signoff/kslib.toml CELL` writes, made again when missing or older than the
    drawing (a kslib cell's build/cells/CELL.gds, or the kit's library GDS for a kit cell)."""
    if cell.startswith(KIT_PREFIX):
        cdl = kit_file("cdl/sky130_fd_sc_hd.cdl")
        if not cdl.is_file():
            raise EnergyError(f"{cdl} does not exist")
        if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", cdl.read_text(), re.I | re.M):
            raise EnergyError(f"unknown cell {cell}: sky130_fd_sc_hd has no such cell")
        if schematic:
            raise EnergyError(f"{cell} is a kit cell: it is simulated from its extraction, without "
                              "--schematic")
        gds = kit_file("gds/sky130_fd_sc_hd.gds")
    else:
        sch = root / "cells" / f"{cell}.spice"
        if not sch.is_file():
            have = ", ".join(sorted(p.stem for p in (root / "cells").glob("ks_*.spice")))
            raise EnergyError(f"unknown cell {cell}; kslib's schematics are {have}, and kit cells are "
                              f"named {KIT_PREFIX}*")
        if schematic:
            return sch, f"schematic {sch.relative_to(root)}"
        gds = root / "build/cells" / f"{cell}.gds"
        if not gds.is_file():
            raise EnergyError(f"{cell} is not drawn ({gds.relative_to(root)} does not exist); "
                              "--schematic simulates cells/" f"{cell}.spice")
    try:
        net = characterise.extract(cell, root, gds)
    except characterise.CharError as e:
        raise EnergyError(str(e)) from None
    return net, f"extracted {net.relative_to(root)} (signoff extract)"


def run_corner(cell: str, mode: str, corner, root: Path, out: Path, netlist: tuple[Path, str],
               load_f: float, command: str) -> Result:
    """One corner on netlist (a path and its description, from netlist_for) into
    out/CELL/MODE/CORNER/: the deck, the log and values.csv, written in a .CORNER.partial folder that
    is renamed at the end."""
    net, source = netlist
    final = out / cell / mode / corner.name
    work = final.parent / f".{corner.name}.partial"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    header = [h for h in characterise.header(corner, net) if not h.startswith(".option")]
    res = simulate(cell, mode, corner.name, corner.vdd, corner.temp, header, net, source, work,
                   load_f, root)
    tools.write_atomic(work / "values.csv", res.csv_text(command))
    if final.exists():
        shutil.rmtree(final)
    os.replace(work, final)
    return res


def run_signoff(cell: str, mode: str, root: Path, load_f: float) -> Result:
    """signoff's command bench: one corner on $SIGNOFF_NETLIST with $SIGNOFF_HEADER, in $SIGNOFF_DIR."""
    env = {k: os.environ.get(f"SIGNOFF_{k}", "") for k in ("NETLIST", "HEADER", "CORNER", "VDD", "TEMP", "DIR")}
    missing = [f"SIGNOFF_{k}" for k, v in env.items() if not v]
    if missing:
        raise EnergyError(f"--signoff needs {', '.join(missing)}, which signoff sets for a command bench")
    try:
        vdd, temp = float(env["VDD"]), float(env["TEMP"])
    except ValueError:
        raise EnergyError(f"SIGNOFF_VDD {env['VDD']!r} or SIGNOFF_TEMP {env['TEMP']!r} is not a number") from None
    net, hdr = Path(env["NETLIST"]), Path(env["HEADER"])
    if not hdr.is_file():
        raise EnergyError(f"SIGNOFF_HEADER {hdr} does not exist")
    header = [f'.include "{hdr.resolve()}"', f'.include "{net.resolve()}"']
    return simulate(cell, mode, env["CORNER"], vdd, temp, header, net, f"signoff's netlist {net.name}",
                    Path(env["DIR"]) / "energy16", load_f, root)

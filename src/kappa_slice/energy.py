# ------------------------------------------------------------------------------------------
# energy.py   supply energy per cycle over 16 transitions
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import io
import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import cells, simulation, tools
from .simulation import SimulationError, spice_number

TEMPLATE = "benches/energy16.sp"

# The method of "Resistance against power analysis of adiabatic, dynamic and differential logics",
# section III, measures all 16 transitions of a 2-input gate in one session. SEQUENCE is a de Bruijn
# order of AB that holds each ordered pair once in 17 values.
SEQUENCE = ("00", "00", "01", "00", "10", "00", "11", "01", "01", "10", "01", "11", "10", "10",
            "11", "11", "00")
CYCLES   = len(SEQUENCE) + 1        # the warm-up, then one cycle a value

EDGE_NS           = 0.05
DATA_AFTER_CLK_NS = 1.0
TSTEP_NS, TMAX_NS = 0.005, 0.01     # transient step and largest step
TAIL_NS           = 0.5             # simulated past the last cycle, so that its end is inside
LOAD_F            = 2e-15

# period in ns of each kind that a cell module declares
PERIOD_NS = {"differential": 20.0, "dynamic": 10.0, "static": 20.0}

CLOCK        = "CLK"
OUTPUTS      = ("X", "Y")
SUPPLY_NODES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "0", "VNB": "0"}
KIT_PREFIX   = "sky130_fd_sc_hd__"
MODES        = ("dc", "powerclock")
FIGURES      = ("ned_pct", "nsd_pct", "emin_fj", "emax_fj", "mean_fj")


class EnergyError(Exception):
    pass


# --- figures -----------------------------------------------------------------------------------

def figures(energies_fj: list[float]) -> dict[str, float]:
    # E_k, the energy that vvpwr delivers over the cycle that ends transition k, keeps its sign, as
    # a static gate can take charge back in a cycle. A mean or Emax at or below zero is refused.
    if not energies_fj:
        raise EnergyError("no energy to take figures of")
    count = len(energies_fj)
    lowest, highest = min(energies_fj), max(energies_fj)
    mean = sum(energies_fj) / count

    # population sigma
    sigma = math.sqrt(sum((x - mean) ** 2 for x in energies_fj) / count)

    if highest <= 0:
        raise EnergyError(f"Emax is {highest:.6g} fJ, at or below zero: no NED can be taken")
    if mean <= 0:
        raise EnergyError(f"the mean energy is {mean:.6g} fJ, at or below zero: no NSD can be taken")
    return {"emin_fj": lowest, "emax_fj": highest, "mean_fj": mean, "sigma_fj": sigma,
            "ned_pct": 100.0 * (highest - lowest) / highest, "nsd_pct": 100.0 * sigma / mean}


# --- pins and stimulus -------------------------------------------------------------------------

@dataclass
class Pins:
    ports:   list[str]
    outputs: list[str]
    clock:   str | None
    inputs:  list[tuple[str, ...]]   # two logical inputs, each (P,) or (P, P_N)
    kind:    str                     # as the cell's module declares it

    @property
    def dual(self) -> bool:
        return any(len(rails) == 2 for rails in self.inputs)

    @property
    def period_ns(self) -> float:
        return PERIOD_NS[self.kind]

    @property
    def style(self) -> str:
        if self.clock:
            return "dual-rail, precharged" if self.dual else "single-rail, precharged"
        return "dual-rail, no clock" if self.dual else "single-rail, no clock"


def kind_of(cell: str) -> str:
    """The cell's kind: a kit cell is static, and a kslib cell's module declares it."""
    if cell.startswith(KIT_PREFIX):
        return "static"
    try:
        kind = cells.kind(cell)
    except cells.UnknownCell as e:
        raise EnergyError(str(e)) from None
    if kind not in PERIOD_NS:
        raise EnergyError(f"{cell} is a {kind} cell, and the energy bench measures only "
                          f"{', '.join(PERIOD_NS)} cells")
    return kind


def pins_of(ports: list[str], cell: str, kind: str) -> Pins:
    # CLK precharges while low. P with P_N is one dual-rail input, and any other pin is a
    # single-rail input.
    if kind not in PERIOD_NS:
        raise EnergyError(f"{cell}: unknown kind {kind!r}; the kinds are {', '.join(PERIOD_NS)}")
    if "VPWR" not in ports or "VGND" not in ports:
        raise EnergyError(f"{cell}: no VPWR or no VGND among its ports {' '.join(ports)}")
    outputs = [port for port in ports if port in OUTPUTS]
    if not outputs:
        raise EnergyError(f"{cell}: no output X or Y among its ports {' '.join(ports)}")
    clock = CLOCK if CLOCK in ports else None

    # logical inputs
    rest = [port for port in ports
            if port not in SUPPLY_NODES and port not in OUTPUTS and port != CLOCK]
    inputs: list[tuple[str, ...]] = []
    for port in rest:
        if port.endswith("_N") and port[:-2] in rest:
            continue
        inputs.append((port, f"{port}_N") if f"{port}_N" in rest else (port,))
    if len(inputs) != 2:
        raise EnergyError(f"{cell}: {len(inputs)} logical inputs "
                          f"({' '.join('/'.join(rails) for rails in inputs)}); "
                          "the 16-transition method is for 2-input gates")
    pins = Pins(list(ports), outputs, clock, inputs, kind)

    # the declared kind against the ports
    fits = {"differential": pins.dual, "dynamic": bool(clock) and not pins.dual, "static": not clock}
    if not fits[kind]:
        raise EnergyError(f"{cell} is declared {kind}, but its ports make it {pins.style}")
    return pins


def transitions() -> list[tuple[str, str]]:
    """The 16 measured transitions in order, each as (from, to)."""
    return list(zip(SEQUENCE, SEQUENCE[1:]))


def cycle_values() -> list[str]:
    # the warm-up holds the first value of the order
    return [SEQUENCE[0], *SEQUENCE]


def levels(pins: Pins, mode: str = "dc") -> dict[str, list[tuple[float, int]]]:
    """Each driven pin's level changes as (start of the edge in ns, 0 or 1), the DC level first."""
    # Cycle c starts at c T with CLK falling, and CLK rises at T/2 in both modes. On a DC supply
    # the dual-rail inputs of a clocked cell sit at the spacer (0, 0) until 1 ns after CLK rises
    # and then take the cycle's value. A cell without CLK takes each value at that same instant,
    # and this project changes the single-rail inputs of a clocked cell at the start of the cycle,
    # in precharge. Under the power clock the quarters are wait, ramp up, hold and ramp down. Every
    # dual-rail input sits at the spacer through wait, and every input takes the cycle's value as
    # ramp up starts.
    check_mode(mode)
    period = pins.period_ns
    if mode == "dc":
        spacer    = bool(pins.clock)
        dual_at   = period / 2 + DATA_AFTER_CLK_NS
        single_at = 0.0 if pins.clock else dual_at
    else:
        spacer    = True
        dual_at   = period / 4
        single_at = period / 4
    values = cycle_values()
    changes: dict[str, list[tuple[float, int]]] = {}

    # clock
    if pins.clock:
        events = [(0.0, 0)]
        for c in range(CYCLES):
            events += [(c * period, 0), (c * period + period / 2, 1)]
        changes[pins.clock] = events

    # inputs
    for i, rails in enumerate(pins.inputs):
        bit = [int(value[i]) for value in values]
        if len(rails) == 2 and spacer:
            true_events, false_events = [(0.0, 0)], [(0.0, 0)]
            for c in range(CYCLES):
                true_events += [(c * period, 0), (c * period + dual_at, bit[c])]
                false_events += [(c * period, 0), (c * period + dual_at, 1 - bit[c])]
            changes[rails[0]], changes[rails[1]] = true_events, false_events
        else:
            at = dual_at if len(rails) == 2 else single_at
            events = [(0.0, bit[0])] + [(c * period + at, bit[c]) for c in range(CYCLES)]
            changes[rails[0]] = events
            if len(rails) == 2:
                changes[rails[1]] = [(time, 1 - level) for time, level in events]
    return changes


def supply(mode: str, vdd: float, period_ns: float, cycles: int = CYCLES) -> str:
    """The vvpwr card: a DC source, or the power clock's trapezoid of four equal quarters."""
    check_mode(mode)
    if not vdd > 0:
        raise EnergyError(f"supply voltage {vdd:g} V: the corner needs one above zero")
    if mode == "dc":
        return f"vvpwr VPWR 0 {spice_number(vdd)}"
    quarter = period_ns / 4
    points = []
    for c in range(cycles):
        start = c * period_ns
        points += [(start, 0.0), (start + quarter, 0.0), (start + 2 * quarter, vdd),
                   (start + 3 * quarter, vdd)]
    points.append((cycles * period_ns, 0.0))
    text = " ".join(f"{spice_number(at)}n {spice_number(volts)}" for at, volts in points)
    return f"vvpwr VPWR 0 pwl({text})"


def pwl(events: list[tuple[float, int]], vdd: float) -> str:
    # Each change ramps over EDGE_NS from the start of its edge.
    level = events[0][1]
    points = [f"0 {spice_number(level * vdd)}"]
    for at, new in events[1:]:
        if new != level:
            points += [f"{spice_number(at)}n {spice_number(level * vdd)}",
                       f"{spice_number(at + EDGE_NS)}n {spice_number(new * vdd)}"]
            level = new
    return f"pwl({' '.join(points)})"


# --- deck --------------------------------------------------------------------------------------

FIELD = re.compile(r"@([A-Z_]+)@")


def fill(template: str, fields: dict[str, str]) -> str:
    named = set(FIELD.findall(template))
    if named != set(fields):
        raise EnergyError(f"{TEMPLATE}: fields {sorted(named ^ set(fields))} are not both in the "
                          "template and given")
    return FIELD.sub(lambda match: fields[match.group(1)], template)


def read_at_ns(mode: str, period_ns: float) -> float:
    """When the outputs are read, from the window's start: 0.1 ns before evaluation ends."""
    check_mode(mode)
    return (period_ns if mode == "dc" else 0.75 * period_ns) - 0.1


def deck(template: str, title: str, header: list[str], cell: str, nodes: list[str], supply: str,
         loads: list[str], sources: list[str], p_clk: str, p_in: str, period_ns: float,
         outputs: list[str], cycles: int = CYCLES, mode: str = "dc") -> str:
    return fill(template, {
        "OUT_AT":    f"{spice_number(read_at_ns(mode, period_ns))}e-9",
        "OUT_MEAS":  "\n".join(f"  meas tran o_{o.lower()} find v({o}) at=$&to" for o in outputs),
        "OUT_ECHO":  "".join(f" v_{o}=$&o_{o.lower()}" for o in outputs),
        "TITLE":     title,
        "HEADER":    "\n".join(header),
        "CELL":      cell,
        "NODES":     " ".join(nodes),
        "SUPPLY":    supply,
        "LOADS":     "\n".join(loads),
        "SOURCES":   "\n".join(sources),
        "P_CLK":     p_clk,
        "P_IN":      p_in,
        "CYCLES":    str(cycles),
        "PERIOD_NS": spice_number(period_ns),
        "PERIOD":    f"{spice_number(period_ns)}e-9",
        "TSTEP":     f"{spice_number(TSTEP_NS)}n",
        "TSTOP":     f"{spice_number(cycles * period_ns + TAIL_NS)}n",
        "TMAX":      f"{spice_number(TMAX_NS)}n"})


def cell_deck(template: str, cell: str, pins: Pins, header: list[str], vdd: float, load_f: float,
              title: str, mode: str = "dc") -> str:
    nodes = [SUPPLY_NODES.get(port, port) for port in pins.ports]
    driven = levels(pins, mode)
    sources = [f"v{pin.lower()} {pin} 0 {pwl(events, vdd)}" for pin, events in driven.items()]

    # The CLK source's and the input sources' energies are integrated apart from the supply's and
    # never added to it.
    p_clk = f"-v({pins.clock})*i(v{pins.clock.lower()})" if pins.clock else "0*time"
    inputs = [pin for pin in driven if pin != pins.clock]
    p_in = "-(" + " + ".join(f"v({pin})*i(v{pin.lower()})" for pin in inputs) + ")"

    loads = [f"cload_{o.lower()} {o} 0 {load_f:.6g}" for o in pins.outputs]
    return deck(template, title, header, cell, nodes, supply(mode, vdd, pins.period_ns), loads,
                sources, p_clk, p_in, pins.period_ns, pins.outputs, mode=mode)


# --- running and reading -----------------------------------------------------------------------

def read_log(text: str, where: str, outputs: list[str], cycles: int = CYCLES) -> list[dict[str, float]]:
    # e, eclk and ein are in J, q in C, and each output's v_OUT is in V.
    keys = ["e", "q", "eclk", "ein"] + [f"v_{o}" for o in outputs]
    try:
        records = simulation.read_records(text, cycles, keys, where)
    except SimulationError as e:
        raise EnergyError(str(e)) from None
    return [records[c] for c in range(cycles)]


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    try:
        return simulation.subckt_ports(netlist, cell)
    except SimulationError as e:
        raise EnergyError(str(e)) from None


@dataclass
class Result:
    cell:    str
    mode:    str
    corner:  str
    vdd:     float
    temp:    float
    source:  str
    pins:    Pins
    load_f:  float
    records: list[dict[str, float]]

    @property
    def measured(self) -> list[dict[str, float]]:
        # Cycle 0 is the warm-up and cycle 1 sets the first value, so cycle k + 1 ends transition k.
        return self.records[2:]

    @property
    def e_fj(self) -> list[float]:
        return [record["e"] * 1e15 for record in self.measured]

    @property
    def q_fc(self) -> list[float]:
        return [record["q"] * 1e15 for record in self.measured]

    @property
    def figures(self) -> dict[str, float]:
        return figures(self.e_fj)

    def table(self) -> str:
        # The table holds no '=', as signoff reads every name=value line as a figure.
        summary = self.figures
        outputs = ", ".join(self.pins.outputs)
        lines = [f"{self.cell}, mode {self.mode}, corner {self.corner} ({self.vdd:.2f} V, "
                 f"{self.temp:g} C): {self.source}",
                 f"  {self.pins.kind} cell, {self.pins.style}; {self.pins.period_ns:g} ns a cycle; "
                 f"{self.load_f * 1e15:g} fF on {outputs}",
                 f"  supply: {supply_words(self.mode, self.vdd, self.pins.period_ns)}",
                 f"  window: {phase(self.pins, self.mode)}",
                 f"  {'k':>3}  {'AB':>5}  {'E_k fJ':>10}  {'Q_k fC':>9}  {'CLK fJ':>9}  "
                 f"{'inputs fJ':>9}  {outputs} at {read_at_ns(self.mode, self.pins.period_ns):g} ns"]
        for k, ((a, b), record) in enumerate(zip(transitions(), self.measured), 1):
            clock = f"{record['eclk'] * 1e15:>9.4f}" if self.pins.clock else f"{'no CLK':>9}"
            lines.append(f"  {k:>3}  {a}>{b}  {record['e'] * 1e15:>10.4f}  {record['q'] * 1e15:>9.4f}  "
                         f"{clock}  {record['ein'] * 1e15:>9.4f}  {self.bits(record)}")

        # figures and source means
        if self.pins.clock:
            clock_mean = _mean_fj(record["eclk"] for record in self.measured)
            clock_line = f"  CLK source, mean of the 16 cycles     {clock_mean:.4f} fJ"
        else:
            clock_line = "  CLK source: none, the cell has no CLK"
        input_mean = _mean_fj(record["ein"] for record in self.measured)
        lines += [f"  Emin   {summary['emin_fj']:.4f} fJ",
                  f"  Emax   {summary['emax_fj']:.4f} fJ",
                  f"  mean   {summary['mean_fj']:.4f} fJ",
                  f"  sigma  {summary['sigma_fj']:.6f} fJ",
                  f"  NED    {summary['ned_pct']:.4f} %",
                  f"  NSD    {summary['nsd_pct']:.4f} %",
                  clock_line,
                  f"  input sources, mean of the 16 cycles  {input_mean:.4f} fJ"]
        return "\n".join(lines)

    def bits(self, record: dict[str, float]) -> str:
        """Each output late in the cycle as 1 (above vdd/2) or 0."""
        return " ".join("1" if record[f"v_{o}"] > self.vdd / 2 else "0" for o in self.pins.outputs)

    def csv_text(self, command: str) -> str:
        text = io.StringIO()
        text.write(f"# generated by {command} (src/kappa_slice/energy.py): {self.cell}, mode "
                   f"{self.mode}, corner {self.corner}, {self.source}\n")
        writer = csv.writer(text, lineterminator="\n")
        writer.writerow(["name", "transition", "value", "unit"])
        for (a, b), record in zip(transitions(), self.measured):
            for key, name in (("e", "e"), ("eclk", "e_clk"), ("ein", "e_in")):
                writer.writerow([name, f"{a}>{b}", f"{record[key] * 1e15:.6g}", "fJ"])
            writer.writerow(["q", f"{a}>{b}", f"{record['q'] * 1e15:.6g}", "fC"])
            for o in self.pins.outputs:
                writer.writerow([f"v_{o}", f"{a}>{b}", f"{record[f'v_{o}']:.6g}", "V"])
        for name, value in self.figures.items():
            writer.writerow([name, "", f"{value:.6g}", "%" if name.endswith("_pct") else "fJ"])
        return text.getvalue()


def supply_words(mode: str, vdd: float, period_ns: float) -> str:
    if mode == "dc":
        return f"DC {vdd:.2f} V"
    return (f"power clock from 0 to {vdd:.2f} V in four quarters of {period_ns / 4:g} ns "
            "(wait, ramp up, hold, ramp down)")


def phase(pins: Pins, mode: str) -> str:
    """Where each cycle's window starts, and what it holds."""
    if mode == "powerclock":
        start = "each starts with the wait quarter"
        if pins.clock:
            start += (", as CLK falls" + (" and the inputs return to the spacer" if pins.dual else ""))
            return f"{start}; precharge on ramp up, evaluation on hold, recovery on ramp down"
        if pins.dual:
            start += ", as the inputs return to the spacer"
        return f"{start}; the inputs take the cycle's value as ramp up starts"
    if pins.clock:
        closing = "the inputs return to the spacer" if pins.dual else "the inputs change"
        return f"each starts as CLK falls and {closing}; one whole precharge, then one evaluation"
    return f"each starts {pins.period_ns / 2 + DATA_AFTER_CLK_NS:g} ns before the inputs change"


def _mean_fj(energies_j) -> float:
    energies_fj = [x * 1e15 for x in energies_j]
    return sum(energies_fj) / len(energies_fj)


def simulate(cell: str, mode: str, corner: str, vdd: float, temp: float, header: list[str],
             netlist: Path, source: str, folder: Path, load_f: float, root: Path) -> Result:
    """One corner in one ngspice session, as energy16.sp and energy16.log in folder."""
    check_mode(mode)
    pins = pins_of(subckt_ports(netlist, cell), cell, kind_of(cell))
    template = root / TEMPLATE
    if not template.is_file():
        raise EnergyError(f"{template} does not exist")
    title = f"{cell}, mode {mode}, corner {corner}: {source}"
    text = cell_deck(template.read_text(), cell, pins, header, vdd, load_f, title, mode)
    try:
        log = simulation.run_ngspice(text, folder, "energy16")
    except SimulationError as e:
        raise EnergyError(str(e)) from None
    records = read_log(log, str(folder / "energy16.log"), pins.outputs)
    result = Result(cell, mode, corner, vdd, temp, source, pins, load_f, records)
    result.figures      # a mean or Emax at or below zero fails here
    return result


def check_mode(mode: str) -> None:
    if mode not in MODES:
        raise EnergyError(f"unknown mode {mode}; the modes are {', '.join(MODES)}")


def parse_load(text: str) -> float:
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fp]?)", text.strip().lower())
    if not match:
        raise EnergyError(f"cannot read the load {text!r}; give it as 2f or 0.002p")
    farads = float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[match.group(2)]
    if not 0 < farads < 1e-9:
        raise EnergyError(f"load {text} is out of range")
    return farads


# --- netlists ----------------------------------------------------------------------------------

def kit_file(*parts: str) -> Path:
    return tools.pdk_root().joinpath("sky130A/libs.ref/sky130_fd_sc_hd", *parts)


def netlist_for(cell: str, root: Path, schematic: bool) -> tuple[Path, str]:
    """The netlist to simulate and its description."""
    # A kit cell is extracted from the kit's library GDS, a kslib cell from build/cells/CELL.gds,
    # each again when the netlist is missing or older than the drawing.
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
        schematic_file = root / "cells" / f"{cell}.spice"
        if not schematic_file.is_file():
            have = ", ".join(sorted(path.stem for path in (root / "cells").glob("ks_*.spice")))
            raise EnergyError(f"unknown cell {cell}; kslib's schematics are {have}, and kit cells are "
                              f"named {KIT_PREFIX}*")
        if schematic:
            return schematic_file, f"schematic {schematic_file.relative_to(root)}"
        gds = root / "build/cells" / f"{cell}.gds"
        if not gds.is_file():
            raise EnergyError(f"{cell} is not drawn ({gds.relative_to(root)} does not exist); "
                              "--schematic simulates cells/" f"{cell}.spice")
    try:
        extracted = simulation.extract(cell, root, gds)
    except SimulationError as e:
        raise EnergyError(str(e)) from None
    return extracted, f"extracted {extracted.relative_to(root)} (signoff extract)"


# --- runs --------------------------------------------------------------------------------------

def run_corner(cell: str, mode: str, corner, root: Path, out: Path, netlist: tuple[Path, str],
               load_f: float, command: str) -> Result:
    """One corner's deck, log and values.csv, in out/CELL/MODE/CORNER/."""
    path, source = netlist

    # The corner is written in .CORNER.partial and renamed into place at the end.
    final = out / cell / mode / corner.name
    work = final.parent / f".{corner.name}.partial"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    header = [line for line in simulation.deck_header(corner, path) if not line.startswith(".option")]
    result = simulate(cell, mode, corner.name, corner.vdd, corner.temp, header, path, source, work,
                      load_f, root)
    tools.write_atomic(work / "values.csv", result.csv_text(command))
    if final.exists():
        shutil.rmtree(final)
    os.replace(work, final)
    return result


def run_signoff(cell: str, mode: str, root: Path, load_f: float) -> Result:
    """signoff's command bench, one corner on $SIGNOFF_NETLIST with $SIGNOFF_HEADER, in $SIGNOFF_DIR."""
    settings = {key: os.environ.get(f"SIGNOFF_{key}", "")
                for key in ("NETLIST", "HEADER", "CORNER", "VDD", "TEMP", "DIR")}
    missing = [f"SIGNOFF_{key}" for key, value in settings.items() if not value]
    if missing:
        raise EnergyError(f"--signoff needs {', '.join(missing)}, which signoff sets for a "
                          "command bench")
    try:
        vdd, temp = float(settings["VDD"]), float(settings["TEMP"])
    except ValueError:
        raise EnergyError(f"SIGNOFF_VDD {settings['VDD']!r} or SIGNOFF_TEMP {settings['TEMP']!r} "
                          "is not a number") from None
    netlist, header_file = Path(settings["NETLIST"]), Path(settings["HEADER"])
    if not header_file.is_file():
        raise EnergyError(f"SIGNOFF_HEADER {header_file} does not exist")
    header = [f'.include "{header_file.resolve()}"', f'.include "{netlist.resolve()}"']
    return simulate(cell, mode, settings["CORNER"], vdd, temp, header, netlist,
                    f"signoff's netlist {netlist.name}", Path(settings["DIR"]) / "energy16", load_f,
                    root)

# ------------------------------------------------------------------------------------------
# energy_powerclock_runs.py   writes runs/energy-powerclock.md, ks_sablxor2 under the power clock
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import datetime
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "scripts"))

import nombal  # noqa: E402
from energy_schematic_runs import limit  # noqa: E402
from kappa_slice import energy, pairs, simulation  # noqa: E402

CELL    = "ks_sablxor2"
KIT     = "sky130_fd_sc_hd__xor2_1"
CORNERS = ("tt", "ss")
MODES   = ("dc", "powerclock")
OUT     = ROOT / "runs/energy-powerclock.md"
FAULT   = ROOT / "tests/faults/sablxor2_no_balance.patch"
PARTS   = ("signoff", "cells", "benches", "src", "rules")
SOURCES = ["cells/ks_sablxor2.spice", "src/kappa_slice/cells/sablxor2.py", "src/kappa_slice/energy.py",
           "src/kappa_slice/simulation.py", "src/kappa_slice/pairs.py", "benches/energy16.sp",
           "rules/t16.py", "signoff/kslib.toml", "signoff/kslib.limits.toml",
           "tests/faults/sablxor2_no_balance.patch", "tests/study/sablxor2_no_mbal.patch",
           "tests/nombal.py", "scripts/energy_powerclock_runs.py"]
SIGNOFF = re.compile(r"^(energy_sablxor2_pc \w+: .*|row sablxor2_n[se]d_pc, .*)$", re.M)

# factors of a transition (previous AB, present AB)
FACTORS = {
    "present A":    lambda before, after: after[0] == "1",
    "present B":    lambda before, after: after[1] == "1",
    "previous A":   lambda before, after: before[0] == "1",
    "previous B":   lambda before, after: before[1] == "1",
    "present A^B":  lambda before, after: after[0] != after[1],
    "previous A^B": lambda before, after: before[0] != before[1],
}
RAIL_NETS = (("VPWR", "VPB"), ("VGND", "VNB"), ("CLK",), ("dx",), ("dy",), ("u",), ("v",), ("cm",))

# Groups of wiring capacitors that a probe removes from a copy of the extraction, each as the nets
# of one end and the nets of the other; None is any net.
A_PAIR   = {"A", "A_N"}
B_PAIR   = {"B", "B_N"}
REMOVED  = {
    "none":                     None,
    "every wiring capacitor":   (None, None),
    "A or A_N to any net":      (A_PAIR, None),
    "B or B_N to any net":      (B_PAIR, None),
    "dx or dy to any net":      ({"dx", "dy"}, None),
    "A or A_N to u, v, cm":     (A_PAIR, {"u", "v", "cm"}),
    "A or A_N to sx, sy":       (A_PAIR, {"sx", "sy"}),
    "A or A_N to dx, dy":       (A_PAIR, {"dx", "dy"}),
    "A or A_N to VPWR, VPB":    (A_PAIR, {"VPWR", "VPB"}),
}


def die(message: str) -> None:
    raise SystemExit(f"energy_powerclock_runs: {message}")


# --- runs --------------------------------------------------------------------------------------

def run(args: list[str], cwd: Path, what: str) -> str:
    result = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=3600,
                            env={**os.environ, "PYTHONPATH": str(cwd / "src")})
    if result.returncode != 0:
        tail = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:] or ["no output"]
        die(f"{what} in {cwd}: {tail[0]}")
    return result.stdout


def extracted_copy_without_mbal(folder: Path) -> Path:
    """A project copy with the fault patch, drawn again; its extraction follows on first use."""
    try:
        nombal.copy_patched(folder, FAULT, PARTS)
    except RuntimeError as e:
        die(str(e))
    run([sys.executable, "-m", "kappa_slice.cli", "cell", CELL, "--rules", "rules/t16.py", "-o",
         "build/cells"], folder, "drawing the copy without MBAL")
    return folder


def values(path: Path) -> dict[str, dict[str, float]]:
    """values.csv of one corner: e and q by transition, and the figures."""
    if not path.is_file():
        die(f"{path} does not exist")
    table: dict[str, dict[str, float]] = {"e": {}, "q": {}, "figures": {}}
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    for name, transition, value, _ in list(csv.reader(lines))[1:]:
        if name in ("e", "q"):
            table[name][transition] = float(value)
        elif not transition:
            table["figures"][name] = float(value)
    figures = set(energy.FIGURES) | {"sigma_fj"}
    if len(table["e"]) != 16 or len(table["q"]) != 16 or set(table["figures"]) != figures:
        die(f"{path}: not 16 energies, 16 charges and the figures")
    return table


def energy_runs(cell: str, project: Path, schematic: bool, out: Path) -> dict:
    """Both modes at both corners: runs[mode][corner] is the corner's values.csv."""
    runs = {}
    for mode in MODES:
        args = [sys.executable, "-m", "kappa_slice.cli", "energy", cell, "--mode", mode, "--corner",
                ",".join(CORNERS), "-j", "2", "-o", str(out)] + (["--schematic"] if schematic else [])
        run(args, project, f"kappa-slice energy {cell} --mode {mode}")
        runs[mode] = {corner: values(out / cell / mode / corner / "values.csv") for corner in CORNERS}
    return runs


def removes(group, a: str, b: str) -> bool:
    if group is None:
        return False
    one, other = group
    for x, y in ((a, b), (b, a)):
        if (one is None or x in one) and (other is None or y in other):
            return True
    return False


def stripped_run(name: str, corner, folder: Path) -> dict[str, float]:
    """The power-clock figures of a copy of the extraction without one group of capacitors."""
    netlist = ROOT / "build/extracted" / f"{CELL}.spice"
    kept, dropped = [], 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and removes(REMOVED[name], words[1], words[2]):
            dropped += 1
            continue
        kept.append(line)
    if (REMOVED[name] is None) != (dropped == 0):
        die(f"the probe '{name}' removed {dropped} capacitors")
    folder.mkdir(parents=True)
    copy = folder / f"{CELL}.spice"
    copy.write_text("\n".join(kept) + "\n")
    header = [line for line in simulation.deck_header(corner, copy) if not line.startswith(".option")]
    result = energy.simulate(CELL, "powerclock", corner.name, corner.vdd, corner.temp, header, copy,
                             f"probe: {name}", folder, energy.LOAD_F, ROOT)
    return {**result.figures, "dropped": dropped}


# --- analysis ----------------------------------------------------------------------------------

def effects(table: dict) -> list[tuple[str, float, float]]:
    """Each factor's mean over its 8 transitions at 1 less its mean at 0, for E (fJ) and Q (fC)."""
    found = []
    for name, test in FACTORS.items():
        split = {key: {True: [], False: []} for key in ("e", "q")}
        for transition in table["e"]:
            before, after = transition.split(">")
            for key in ("e", "q"):
                split[key][test(before, after)].append(table[key][transition])
        difference = {key: sum(split[key][True]) / 8 - sum(split[key][False]) / 8 for key in ("e", "q")}
        found.append((name, difference["e"], difference["q"]))
    return sorted(found, key=lambda item: -abs(item[1]))


def grid(table: dict, key: str) -> list[str]:
    """A table of E or Q with the previous AB down and the present AB across."""
    codes = ("00", "01", "10", "11")
    lines = ["| previous \\ present | " + " | ".join(codes) + " |", "|---|---|---|---|---|"]
    for before in codes:
        lines.append(f"| {before} | " + " | ".join(f"{table[key][f'{before}>{after}']:.4f}"
                                                    for after in codes) + " |")
    return lines


def rail_lines(capacitance: pairs.Capacitance) -> list[str]:
    names = [" + ".join(group) for group in RAIL_NETS]
    lines = ["| rail | " + " | ".join(f"{name} fF" for name in names) + " | total fF |",
             "|---|" + "---|" * (len(names) + 1)]
    for rail in ("A", "A_N", "B", "B_N"):
        cells = [sum(capacitance.between(rail, net) for net in group) * 1e15 for group in RAIL_NETS]
        lines.append(f"| {rail} | " + " | ".join(f"{c:.4f}" for c in cells)
                     + f" | {capacitance.total(rail) * 1e15:.4f} |")
    return lines


# --- document ----------------------------------------------------------------------------------

def main() -> None:
    commit = simulation.git_commit(ROOT, [ROOT / source for source in SOURCES])
    date = datetime.date.today().isoformat()
    made = f"at commit {commit} on {date}"
    nsd_max, ned_max = limit("sablxor2_nsd_pc"), limit("sablxor2_ned_pc")

    # runs, one thread a corner
    run(["make", "gds"], ROOT, "make gds")
    run(["signoff", "extract", "signoff/kslib.toml", CELL, KIT], ROOT, "signoff extract")

    # signoff sim exits 1 when a row is missed, so its lines are read whatever its status.
    signoff_run = subprocess.run(["signoff", "sim", "signoff/kslib.toml", "energy_sablxor2_pc"],
                                 cwd=ROOT, capture_output=True, text=True, timeout=3600)
    signoff_lines = SIGNOFF.findall(signoff_run.stdout + signoff_run.stderr)
    if len(signoff_lines) != 4:
        die(f"signoff sim printed {len(signoff_lines)} figure and row lines, not 4")
    with tempfile.TemporaryDirectory(prefix="energy-powerclock-") as scratch:
        scratch = Path(scratch)
        projects = {
            ("schematic", "with"):    (ROOT, True),
            ("schematic", "without"): (nombal.copy_without_mbal(scratch / "schematic"), True),
            ("extracted", "with"):    (ROOT, False),
            ("extracted", "without"): (extracted_copy_without_mbal(scratch / "extracted"), False),
        }
        jobs = {key: (CELL, project, schematic, scratch / "out" / "-".join(key))
                for key, (project, schematic) in projects.items()}
        jobs[("kit", "")] = (KIT, ROOT, False, scratch / "out/kit")
        with ThreadPoolExecutor(max_workers=4) as executor:
            futures = {key: executor.submit(energy_runs, *job) for key, job in jobs.items()}
            results = {key: future.result() for key, future in futures.items()}
        shutil.rmtree(scratch / "out")

        # probes on copies of the extraction
        corners = simulation.load_corners(ROOT, list(CORNERS))
        probes = [(name, corner) for name in REMOVED for corner in corners]
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as executor:
            stripped = list(executor.map(
                lambda job: stripped_run(*job[1], scratch / "probe" / str(job[0])), enumerate(probes)))
    capacitance = pairs.read(ROOT / "build/extracted" / f"{CELL}.spice", CELL)

    # the comparison table
    rows = []
    for (netlist, mbal), runs in results.items():
        if netlist == "kit":
            continue
        for corner in CORNERS:
            for mode in MODES:
                f = runs[mode][corner]["figures"]
                rows.append(f"| {netlist} | {mbal} | {corner} | {mode} | {f['mean_fj']:.3f} | "
                            f"{f['ned_pct']:.4f} | {f['nsd_pct']:.4f} |")
    drawn = results[("extracted", "with")]["powerclock"]
    worst_nsd = max(drawn[c]["figures"]["nsd_pct"] for c in CORNERS)
    worst_ned = max(drawn[c]["figures"]["ned_pct"] for c in CORNERS)
    missed = [f"sablxor2_nsd_pc ({nsd_max}%)"] * (worst_nsd > nsd_max) + \
             [f"sablxor2_ned_pc ({ned_max}%)"] * (worst_ned > ned_max)
    no_mbal = results[("schematic", "without")]["powerclock"]
    no_mbal_nsd = min(no_mbal[c]["figures"]["nsd_pct"] for c in CORNERS)

    # signoff's figures against the table's
    gap = 0.0
    for corner in CORNERS:
        head = f"energy_sablxor2_pc {corner}:"
        line = next((found for found in signoff_lines if found.startswith(head)), None)
        if line is None:
            die(f"signoff sim printed no figures at {corner}")
        for key in ("nsd_pct", "ned_pct"):
            found = re.search(rf"\b{key}=([-0-9.e]+)", line)
            if not found:
                die(f"signoff sim printed no {key} at {corner}")
            gap = max(gap, abs(float(found.group(1)) - drawn[corner]["figures"][key]))

    # grids, effects and transitions of the drawn cell
    grids, effect_rows, top = [], [], {}
    for corner in CORNERS:
        table = drawn[corner]
        grids += [f"At {corner}, E_k in fJ:", "", *grid(table, "e"), "",
                  f"At {corner}, Q_k in fC:", "", *grid(table, "q"), ""]
        ranked = effects(table)
        top[corner] = ranked[:2]
        for name, de, dq in ranked:
            mean = table["figures"]["mean_fj"]
            effect_rows.append(f"| {corner} | {name} | {de:+.4f} | {100 * de / mean:+.3f} | {dq:+.4f} |")
    extremes = []
    for corner in CORNERS:
        e = drawn[corner]["e"]
        low, high = min(e, key=e.get), max(e, key=e.get)
        extremes.append(f"| {corner} | {low} | {e[low]:.4f} | {high} | {e[high]:.4f} |")

    # probe rows
    probe_rows = []
    for (name, corner), figures in zip(probes, stripped):
        probe_rows.append(f"| {name} | {figures['dropped']} | {corner.name} | "
                          f"{figures['mean_fj']:.3f} | {figures['ned_pct']:.4f} | "
                          f"{figures['nsd_pct']:.4f} |")
    by_probe = {(name, corner.name): figures for (name, corner), figures in zip(probes, stripped)}
    under = [name for name in REMOVED
             if all(by_probe[(name, c)]["nsd_pct"] <= nsd_max
                    and by_probe[(name, c)]["ned_pct"] <= ned_max for c in CORNERS)]

    dpdn = {rail: sum(capacitance.between(rail, net) for net in ("u", "v", "cm")) * 1e15
            for rail in ("A", "A_N")}

    # pair match of the drawing
    pair_table = pairs.report(capacitance).split("\n\n")[1]

    # the kit's xor2_1
    kit_rows = []
    for corner in CORNERS:
        for mode in MODES:
            f = results[("kit", "")][mode][corner]["figures"]
            kit_rows.append(f"| {corner} | {mode} | {f['emin_fj']:.3f} | {f['emax_fj']:.3f} | "
                            f"{f['mean_fj']:.3f} | {f['ned_pct']:.2f} | {f['nsd_pct']:.2f} |")
    kit_nsd = min(results[("kit", "")]["powerclock"][c]["figures"]["nsd_pct"] for c in CORNERS)

    # verdicts
    if missed:
        verdict = (f"The drawn cell misses {' and '.join(missed)} under the power clock. Its worst "
                   f"corner gives NSD {worst_nsd:.4f}% and NED {worst_ned:.4f}%.")
    else:
        verdict = (f"The drawn cell meets sablxor2_nsd_pc ({nsd_max}%) and sablxor2_ned_pc ({ned_max}%) "
                   f"under the power clock. Its worst corner gives NSD {worst_nsd:.4f}% and NED "
                   f"{worst_ned:.4f}%.")
    mbal_verdict = (f"Without MBAL the schematic's NSD under the power clock is at least "
                    f"{no_mbal_nsd:.4f}%, {'over' if no_mbal_nsd > nsd_max else 'within'} the "
                    f"{nsd_max}% of sablxor2_nsd_pc at both corners.")
    leading = "; ".join(f"at {corner}, {top[corner][0][0]} ({top[corner][0][1]:+.4f} fJ) and "
                        f"{top[corner][1][0]} ({top[corner][1][1]:+.4f} fJ)" for corner in CORNERS)

    command = f"`kappa-slice energy {CELL} --mode MODE --corner tt,ss`"
    lines = [
        "<!-- Generated by scripts/energy_powerclock_runs.py; do not edit. -->",
        f"# {CELL} under the power clock",
        "",
        f"{CELL} is a sense-amplifier based XOR/XNOR with dual-rail inputs and the always-on balancing "
        "nfet MBAL between dx and dy. Under the power clock its supply VPWR, and the n-well with it, is "
        "a trapezoid of four equal quarters of the 20 ns cycle: a wait at 0 V, a ramp up to the "
        "corner's supply, a hold and a ramp down. CLK is 0 through wait and ramp up and 1 through hold "
        "and ramp down. The dual-rail inputs sit at the spacer through wait and hold the cycle's value "
        "from the start of ramp up to the end of ramp down. Each cycle's window starts with the wait "
        "quarter, as CLK falls and the inputs return to the spacer, so it holds one precharge on ramp "
        "up and one evaluation on hold. E_k is the integral of -v i of VPWR over the window, so the "
        "energy returned on the ramp down counts against what the ramp up drew. Q_k is the integral "
        "of -i over the same window, the net charge that the supply gives the transition. Each output "
        "carries 2 fF.",
        "",
        "## 1. Schematic and extraction, with and without MBAL",
        "",
        f"The table below comes from {command} with MODE dc and powerclock, {made}. The schematic "
        "runs with `--schematic`. The copy without MBAL is tests/study/sablxor2_no_mbal.patch on a "
        "copy of the project for the schematic, and tests/faults/sablxor2_no_balance.patch on a copy "
        "drawn again and extracted with `signoff extract` for the extraction.",
        "",
        "| netlist | MBAL | corner | mode | mean fJ | NED % | NSD % |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        verdict,
        mbal_verdict,
        "",
        "The lines below are what `signoff sim signoff/kslib.toml energy_sablxor2_pc` printed "
        f"{made}. They come from signoff's own extraction and header, and their NSD and NED differ "
        f"from the extracted cell's in the table by at most {gap:.4f} percentage points.",
        "",
        *[f"    {line}" for line in signoff_lines],
        "",
        "## 2. The 16 transitions of the extracted cell",
        "",
        f"The tables below give E_k and Q_k of the extracted cell under the power clock, from the same "
        f"run of `kappa-slice energy {CELL} --mode powerclock --corner tt,ss` {made}. The previous "
        "input AB runs down and the present input AB runs across.",
        "",
        *grids,
        "The next table gives the transitions with the least and the greatest E_k.",
        "",
        "| corner | least | E_k fJ | greatest | E_k fJ |",
        "|---|---|---|---|---|",
        *extremes,
        "",
        "## 3. What sets the spread",
        "",
        "Each factor below splits the 16 transitions into the 8 where it is 1 and the 8 where it is 0. "
        "The effect is the mean of the first less the mean of the second, in E_k and in Q_k, and the "
        "table is ordered by the size of the effect on E_k.",
        "",
        "| corner | factor | effect on E_k fJ | % of the mean | effect on Q_k fC |",
        "|---|---|---|---|---|",
        *effect_rows,
        "",
        f"The two largest effects are {leading}. An effect on Q_k is charge that goes to ground or to "
        "the input sources in the cycle and is not returned to VPWR on the ramp down. An effect of "
        "the previous input is charge that an internal node holds through the wait quarter, when "
        "VPWR is at 0 V and the foot is off.",
        "",
        "The probe below removes one group of wiring capacitors from a copy of the extraction and "
        "runs the power-clock bench on it at each corner, in the same run. It shows which wiring "
        "carries the spread, and it is no drawing: a drawn cell keeps some capacitance on every "
        "net.",
        "",
        "| capacitors removed | count | corner | mean fJ | NED % | NSD % |",
        "|---|---|---|---|---|---|",
        *probe_rows,
        "",
        ("Removing " + ", or ".join(f"'{name}'" for name in under) + " brings both rows within their "
         f"limits at tt and ss." if under else "No group removed brings both rows within their limits."),
        "",
        f"The next table gives each input rail's coupling capacitance in build/extracted/{CELL}.spice "
        f"{made}, to the nets that swing with the supply, to ground, to CLK and to the nodes of the "
        "pull-down network. Device capacitance is in the models and is not counted.",
        "",
        *rail_lines(capacitance),
        "",
        f"A couples to u, v and cm with {dpdn['A']:.4f} fF in all, and A_N with {dpdn['A_N']:.4f} fF. "
        "These nodes float while the foot is off, so the step that they take as ramp up starts "
        "depends on which rail of A rose.",
        "",
        f"The next table gives each true and false pair's wiring capacitance from `kappa-slice pairs "
        f"{CELL}` on the same extraction. The mismatch is |C_true - C_false| over the larger.",
        "",
        pair_table,
        "",
        f"## 4. The kit's {KIT}",
        "",
        f"The table below comes from `kappa-slice energy {KIT} --mode MODE --corner tt,ss` with MODE dc "
        f"and powerclock, on its extraction by `signoff extract`, {made}. Under the power clock its "
        "inputs take the cycle's value as ramp up starts, and its cycle is 20 ns.",
        "",
        "| corner | mode | Emin fJ | Emax fJ | mean fJ | NED % | NSD % |",
        "|---|---|---|---|---|---|---|",
        *kit_rows,
        "",
        f"Under the power clock the kit's cell is at least {kit_nsd / worst_nsd:.0f} times less flat "
        f"in NSD than the drawn {CELL} at its worst corner.",
        "",
    ]
    OUT.write_text("\n".join(lines))
    print(OUT)


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------------------
# energy_schematic_runs.py   writes runs/energy-schematic.md, the schematic with and without MBAL
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import datetime
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests"))

import nombal  # noqa: E402
from kappa_slice import simulation  # noqa: E402

SIM = nombal.SIM

# The limits of the rows sablxor2_nsd and sablxor2_ned, and of their stretch rows, when this study
# was made on the schematic; signoff/kslib.limits.toml has lowered them since.
NSD_MAX, NED_MAX         = 0.5, 2.0
NSD_STRETCH, NED_STRETCH = 0.1, 0.3

SOURCES = ["cells/ks_sablxor2.spice", "benches/energy16.sp", "src/kappa_slice/energy.py",
           "src/kappa_slice/simulation.py", "src/kappa_slice/cli.py", "signoff/kslib.toml",
           "tests/nombal.py", "tests/study/sablxor2_no_mbal.patch", "scripts/energy_schematic_runs.py"]


def die(message: str) -> None:
    raise SystemExit(f"energy_schematic_runs: {message}")


def limit(name: str) -> float:
    rows = tomllib.loads((ROOT / "signoff/kslib.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    return float(row["max"])


# --- tables ------------------------------------------------------------------------------------

def tables(text: str) -> list[str]:
    """Each table that energy.Result.table() printed, from its title line to its last line."""
    found = re.findall(r"^(\S+, mode \w+, corner .*?\n(?:  .*\n?)+)", text, re.M)
    return [table.rstrip() for table in found]


def numbers(table: str) -> dict[str, float]:
    figures = {}
    for key, name in (("Emin", "emin_fj"), ("Emax", "emax_fj"), ("mean", "mean_fj"),
                      ("NED", "ned_pct"), ("NSD", "nsd_pct")):
        match = re.search(rf"^  {key}\s+([-0-9.]+) ", table, re.M)
        if not match:
            die(f"no {key} in a table")
        figures[name] = float(match.group(1))
    return figures


# --- runs --------------------------------------------------------------------------------------

def signoff_sim(project: Path) -> dict[str, tuple[dict[str, float], str]]:
    # the figures that signoff prints, and the table from each corner's command.log
    figures, text = nombal.signoff_energy(project)
    if set(figures) != {"tt", "ss"}:
        die(f"`{' '.join(SIM)}` in {project} gave figures for {sorted(figures)}: "
            + (text.strip().splitlines() or ["no output"])[-1])
    runs = {}
    for corner, values in figures.items():
        log = nombal.command_log(project, corner)
        found = tables(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            die(f"{log}: {len(found)} tables, not one")
        runs[corner] = (values, found[0])
    return runs


def command(args: list[str], out: Path) -> dict[str, tuple[dict[str, float], str]]:
    # the figures and the table of each corner from the command's standard output
    result = subprocess.run([sys.executable, "-m", "kappa_slice.cli", *args, "-o", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=3600,
                            env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    if result.returncode != 0:
        die(f"kappa-slice {' '.join(args)}: {result.stderr.strip().splitlines()[-1:]}")
    runs = {}
    for table in tables(result.stdout):
        corner = re.match(r"\S+, mode \w+, corner (\w+)", table).group(1)
        runs[corner] = (numbers(table), table)
    if set(runs) != {"tt", "ss"}:
        die(f"kappa-slice {' '.join(args)} printed tables for {sorted(runs)}")
    return runs


def verdict(figures: dict[str, float]) -> str:
    nsd = "meets" if figures["nsd_pct"] <= NSD_MAX else "misses"
    ned = "meets" if figures["ned_pct"] <= NED_MAX else "misses"
    return f"NSD {nsd} {NSD_MAX}%, NED {ned} {NED_MAX}%"


# --- document ----------------------------------------------------------------------------------

def main() -> None:
    commit = simulation.git_commit(ROOT, [ROOT / source for source in SOURCES])
    date = datetime.date.today().isoformat()
    with tempfile.TemporaryDirectory(prefix="energy-study-") as scratch:
        scratch = Path(scratch)
        real = signoff_sim(nombal.copy_project(scratch / "real"))
        cut = signoff_sim(nombal.copy_without_mbal(scratch / "nombal"))
        kit = command(["energy", "sky130_fd_sc_hd__xor2_1", "--corner", "tt,ss"], scratch / "kit")
        own = command(["energy", "ks_sablxor2", "--mode", "dc", "--corner", "tt,ss", "--schematic"],
                      scratch / "own")
    sim = f"`{' '.join(SIM)}`"
    kit_command = "`kappa-slice energy sky130_fd_sc_hd__xor2_1 --corner tt,ss`"
    own_command = "`kappa-slice energy ks_sablxor2 --mode dc --corner tt,ss --schematic`"
    made = f"at commit {commit} on {date}"

    # figures
    rows = []
    for name, runs in (("ks_sablxor2, schematic", real), ("copy without MBAL, schematic", cut)):
        for c in ("tt", "ss"):
            figures = runs[c][0]
            rows.append(f"| {name} | {c} | {figures['emin_fj']:.3f} | {figures['emax_fj']:.3f} | "
                        f"{figures['mean_fj']:.3f} | {figures['ned_pct']:.4g} | {figures['nsd_pct']:.4g} | "
                        f"{verdict(figures)} |")
    for c in ("tt", "ss"):
        figures = kit[c][0]
        rows.append(f"| sky130_fd_sc_hd__xor2_1, extracted | {c} | {figures['emin_fj']:.3f} | "
                    f"{figures['emax_fj']:.3f} | {figures['mean_fj']:.3f} | {figures['ned_pct']:.4g} | "
                    f"{figures['nsd_pct']:.4g} | (static reference) |")

    nsd_now, ned_now = limit("sablxor2_nsd"), limit("sablxor2_ned")

    # with MBAL
    inside = all(real[c][0]["nsd_pct"] <= NSD_STRETCH and real[c][0]["ned_pct"] <= NED_STRETCH
                 for c in ("tt", "ss"))
    stretch_limits = f"NSD {NSD_STRETCH}% and NED {NED_STRETCH}%"
    if inside:
        with_mbal = (f"With MBAL the schematic is inside the stretch limits too, {stretch_limits}, "
                     "at both corners.")
    else:
        with_mbal = (f"With MBAL the schematic is outside the stretch limits, {stretch_limits}, "
                     "at one corner or both.")

    # without MBAL
    nsd_cut = [cut[c][0]["nsd_pct"] for c in ("tt", "ss")]
    ned_cut = [cut[c][0]["ned_pct"] for c in ("tt", "ss")]
    passes = all(x <= NSD_MAX for x in nsd_cut)
    stretch = all(x > NSD_STRETCH for x in nsd_cut) and all(x > NED_STRETCH for x in ned_cut)
    without_mbal = (f"The copy without MBAL {'passes' if passes else 'fails'} the {NSD_MAX}% NSD limit on "
                    f"the schematic, with NSD {nsd_cut[0]:.3f}% at tt and {nsd_cut[1]:.3f}% at ss. Its NED "
                    f"is {ned_cut[0]:.2f}% and {ned_cut[1]:.2f}% against {NED_MAX}%. ")
    if passes:
        without_mbal += "These limits would therefore not catch the missing MBAL on the schematic. "
    without_mbal += (f"Against the {nsd_now}% that the row sablxor2_nsd sets now, it "
                     f"{'passes' if all(x <= nsd_now for x in nsd_cut) else 'fails'}. "
                     f"The copy {'misses' if stretch else 'does not miss'} the stretch limits, which "
                     "gate nothing. An earlier probe with every nfet 0.42 um wide and 2 fF loads gave "
                     "an NSD of 0.7 to 0.8% without the always-on nfet. This cell's output inverters "
                     "(1.0/0.65 um) and some of its other sizes differ from that probe's.")

    # the kit's static cell
    reference = kit["tt"][0]
    static = (f"The kit's static xor2_1 has E_k from {reference['emin_fj']:.2f} to "
              f"{reference['emax_fj']:.2f} fJ at tt. VPWR takes charge back in some cycles, and such E_k "
              "are kept with their sign, so its NED passes 100%.")

    # the command against signoff's bench
    own_rows = []
    for c in ("tt", "ss"):
        mine, theirs = own[c][0], real[c][0]
        difference = 100 * (mine["mean_fj"] - theirs["mean_fj"]) / theirs["mean_fj"]
        own_rows.append(f"| {c} | {mine['mean_fj']:.3f} | {theirs['mean_fj']:.3f} | {difference:+.3f} | "
                        f"{mine['nsd_pct']:.4g} | {theirs['nsd_pct']:.4g} |")

    def block(number: str, title: str, run: str, runs) -> list[str]:
        lines = [f"### {number} {title}", "",
                 f"The tables below are the output of {run}, {made}.", ""]
        for c in ("tt", "ss"):
            lines += ["```", runs[c][1], "```", ""]
        return lines

    lines = [
        "<!-- Generated by scripts/energy_schematic_runs.py; do not edit. -->",
        "# Energy on the schematic: ks_sablxor2 with and without MBAL, and sky130_fd_sc_hd__xor2_1",
        "",
        "## 1. Design",
        "",
        "ks_sablxor2 is a sense-amplifier based XOR/XNOR with dual-rail inputs. While CLK = 1, X = A^B "
        "and Y = !(A^B), and while CLK = 0 both are 0. The always-on nfet MBAL joins dx and dy, so that "
        "the side that did not evaluate discharges every cycle. This study measures the energy of the "
        "schematic with MBAL and of a copy without it, with the kit's static sky130_fd_sc_hd__xor2_1 as "
        "a reference.",
        "",
        "## 2. Method",
        "",
        "Each netlist runs the method of \"Resistance against power analysis of adiabatic, dynamic and "
        "differential logics\", section III, in one ngspice session of benches/energy16.sp, which "
        "src/kappa_slice/energy.py fills. The session runs 18 cycles of 20 ns. The first is a warm-up, "
        "and the inputs then follow a de Bruijn order. E_k is the energy that VPWR, with VPB tied to it, "
        "delivers over the cycle that ends transition k. Every output carries 2 fF and every edge takes "
        "50 ps. The energies of the CLK source and of the input sources are integrated apart and are "
        "not added.",
        "",
        "Each cycle's window starts as CLK falls and the dual-rail inputs return to the spacer, so it "
        "holds one whole precharge, the one after the previous evaluation, and then one evaluation. "
        "The new values arrive 1 ns after CLK rises at the middle of the cycle.",
        "",
        "ks_sablxor2 and its copy without MBAL each run in their own copy of signoff/, cells/, benches/ "
        "and src/, where signoff supplies the models (libs.tech/combined), the corner and the schematic. "
        "tests/nombal.py makes the copy without MBAL by applying tests/study/sablxor2_no_mbal.patch to "
        "it. The project itself is never patched.",
        "",
        "sky130_fd_sc_hd__xor2_1 runs on the netlist that `signoff extract signoff/kslib.toml "
        "sky130_fd_sc_hd__xor2_1` writes from the kit's GDS. Its inputs A and B change once a cycle, "
        "1 ns after the SABL cell's CLK would rise.",
        "",
        "The corners are tt (1.80 V, 25 C) and ss (1.60 V, 100 C).",
        "",
        "## 3. Figures",
        "",
        f"The figures below come from {sim} for ks_sablxor2 and its copy, and from {kit_command} for the "
        f"kit cell, {made}. The verdicts hold them against the limits that the rows sablxor2_nsd and "
        f"sablxor2_ned had when the schematic was studied, NSD {NSD_MAX}% and NED {NED_MAX}%. "
        f"signoff/kslib.limits.toml now sets NSD {nsd_now}% and NED {ned_now}%, which `signoff run` "
        "applies to the extracted cell.",
        "",
        "| netlist | corner | Emin fJ | Emax fJ | mean fJ | NED % | NSD % | against the study's limits |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        with_mbal,
        "",
        without_mbal,
        "",
        static,
        "",
        "tests/test_energy.py::test_signoff_sim_schematic_meets_rows runs the same `signoff sim` on the "
        "schematic in every `make test` and holds its figures against the rows as they are now.",
        "",
        "## 4. The command against signoff's bench",
        "",
        f"{own_command} reads the models by `.lib libs.tech/combined/sky130.lib.spice CORNER`, while "
        "signoff's header includes the same kit's continuous parameter files. The schematic, the "
        f"template and the code are the same. The table below sets the output of {own_command} against "
        f"that of {sim}, {made}.",
        "",
        "| corner | mean fJ, command | mean fJ, signoff sim | difference % | NSD %, command "
        "| NSD %, signoff sim |",
        "|---|---|---|---|---|---|",
        *own_rows,
        "",
        "## 5. Tables",
        "",
        "Each table is the bench's own output, read from signoff's command.log of the corner or from the "
        "command's standard output.",
        "",
        *block("5.1", "ks_sablxor2, schematic", sim, real),
        *block("5.2", "ks_sablxor2 without MBAL, schematic copy", sim + " in the copy", cut),
        *block("5.3", "sky130_fd_sc_hd__xor2_1, extracted", kit_command, kit),
    ]
    out = ROOT / "runs/energy-schematic.md"
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(out)


if __name__ == "__main__":
    main()

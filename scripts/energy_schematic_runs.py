"""Write runs/energy-schematic.md: the study of architecture section 4 (design review F3), before
ks_sablxor2 is drawn. The 16-transition energy (architecture section 7) of

- ks_sablxor2's schematic: `signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic`, in a
  copy of signoff/, cells/, benches/ and src/ (so that the project's build/ is left alone);
- the same on a copy without MBAL (tests/nombal.py applies tests/study/sablxor2_no_mbal.patch, a
  deliberate test bug, to the copy);
- sky130_fd_sc_hd__xor2_1 on its extraction: `kappa-slice energy sky130_fd_sc_hd__xor2_1 --corner
  tt,ss`, the static reference;
- ks_sablxor2's schematic through `kappa-slice energy ks_sablxor2 --mode dc --corner tt,ss
  --schematic`, whose model header (libs.tech/combined by .lib) differs from signoff's.

    python3 scripts/energy_schematic_runs.py          (from the project's root)

Each table is the bench's own output, read from signoff's command.log or the command's stdout.
Fails with one line when a run gives no figure or no table.
"""
from __future__ import annotations

import datetime
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tests"))

import nombal  # noqa: E402
from kappa_slice import characterise as ch  # noqa: E402

SIM = nombal.SIM
NSD_MAX, NED_MAX = 0.5, 2.0           # spec rows sablxor2_nsd and sablxor2_ned
NSD_STRETCH, NED_STRETCH = 0.1, 0.3   # the stretch rows
SOURCES = ["cells/ks_sablxor2.spice", "benches/energy16.sp", "src/kappa_slice/energy.py",
           "src/kappa_slice/cli.py", "signoff/kslib.toml", "tests/nombal.py",
           "tests/study/sablxor2_no_mbal.patch", "scripts/energy_schematic_runs.py"]


def die(msg: str) -> None:
    raise SystemExit(f"energy_schematic_runs: {msg}")


def tables(text: str) -> list[str]:
    """Each table that energy.Result.table() printed: from its title line to its last line."""
    out = re.findall(r"^(\S+, mode \w+, corner .*?\n(?:  .*\n?)+)", text, re.M)
    return [t.rstrip() for t in out]


def numbers(table: str) -> dict[str, float]:
    f = {}
    for key, name in (("Emin", "emin_fj"), ("Emax", "emax_fj"), ("mean", "mean_fj"),
                      ("NED", "ned_pct"), ("NSD", "nsd_pct")):
        m = re.search(rf"^  {key}\s+([-0-9.]+) ", table, re.M)
        if not m:
            die(f"no {key} in a table")
        f[name] = float(m.group(1))
    return f


def signoff_sim(project: Path) -> dict[str, tuple[dict[str, float], str]]:
    figs, text = nombal.signoff_energy(project)
    if set(figs) != {"tt", "ss"}:
        die(f"`{' '.join(SIM)}` in {project} gave figures for {sorted(figs)}: "
            + (text.strip().splitlines() or ["no output"])[-1])
    out = {}
    for corner, f in figs.items():
        log = nombal.command_log(project, corner)
        tb = tables(log.read_text()) if log.is_file() else []
        if len(tb) != 1:
            die(f"{log}: {len(tb)} tables, not one")
        out[corner] = (f, tb[0])
    return out


def command(args: list[str], out: Path) -> dict[str, tuple[dict[str, float], str]]:
    r = subprocess.run([sys.executable, "-m", "kappa_slice.cli", *args, "-o", str(out)], cwd=ROOT,
                       capture_output=True, text=True, timeout=3600,
                       env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    if r.returncode != 0:
        die(f"kappa-slice {' '.join(args)}: {r.stderr.strip().splitlines()[-1:]}")
    res = {}
    for tb in tables(r.stdout):
        corner = re.match(r"\S+, mode \w+, corner (\w+)", tb).group(1)
        res[corner] = (numbers(tb), tb)
    if set(res) != {"tt", "ss"}:
        die(f"kappa-slice {' '.join(args)} printed tables for {sorted(res)}")
    return res


def verdict(f: dict[str, float]) -> str:
    nsd = "meets" if f["nsd_pct"] <= NSD_MAX else "misses"
    ned = "meets" if f["ned_pct"] <= NED_MAX else "misses"
    return f"NSD {nsd} {NSD_MAX}%, NED {ned} {NED_MAX}%"


def main() -> None:
    commit = ch.git_commit(ROOT, [ROOT / s for s in SOURCES])
    date = datetime.date.today().isoformat()
    with tempfile.TemporaryDirectory(prefix="energy-study-") as tmp:
        tmp = Path(tmp)
        real = signoff_sim(nombal.copy_project(tmp / "real"))
        cut = signoff_sim(nombal.copy_without_mbal(tmp / "nombal"))
        kit = command(["energy", "sky130_fd_sc_hd__xor2_1", "--corner", "tt,ss"], tmp / "kit")
        own = command(["energy", "ks_sablxor2", "--mode", "dc", "--corner", "tt,ss", "--schematic"],
                      tmp / "own")

    sim = f"`{' '.join(SIM)}`"
    rows = []
    for name, runs in (("ks_sablxor2, schematic", real), ("copy without MBAL, schematic", cut)):
        for c in ("tt", "ss"):
            f = runs[c][0]
            rows.append(f"| {name} | {c} | {f['emin_fj']:.3f} | {f['emax_fj']:.3f} | {f['mean_fj']:.3f} | "
                        f"{f['ned_pct']:.4g} | {f['nsd_pct']:.4g} | {verdict(f)} |")
    for c in ("tt", "ss"):
        f = kit[c][0]
        rows.append(f"| sky130_fd_sc_hd__xor2_1, extracted | {c} | {f['emin_fj']:.3f} | {f['emax_fj']:.3f} | "
                    f"{f['mean_fj']:.3f} | {f['ned_pct']:.4g} | {f['nsd_pct']:.4g} | (static reference) |")

    nsd_cut = [cut[c][0]["nsd_pct"] for c in ("tt", "ss")]
    ned_cut = [cut[c][0]["ned_pct"] for c in ("tt", "ss")]
    passes = all(x <= NSD_MAX for x in nsd_cut)
    stretch = all(x > NSD_STRETCH for x in nsd_cut) and all(x > NED_STRETCH for x in ned_cut)
    answer = (f"**The copy without MBAL {'passes' if passes else 'fails'} the {NSD_MAX}% NSD limit** "
              f"on the schematic: NSD {nsd_cut[0]:.3f}% at tt and {nsd_cut[1]:.3f}% at ss; NED "
              f"{ned_cut[0]:.2f}% and {ned_cut[1]:.2f}% against {NED_MAX}%. ")
    if passes:
        answer += ("So on the schematic the binding rows sablxor2_nsd and sablxor2_ned would not catch "
                   "the missing MBAL. That is this study's answer: the fault row "
                   "kslib:faults:sablxor2_no_balance stays open with it until the drawn cell's fault copy is "
                   "run (step 5), and the cell is not unbalanced so that the fault shows. ")
    answer += (f"The copy {'misses' if stretch else 'does not miss'} the stretch rows (NSD "
               f"{NSD_STRETCH}%, NED {NED_STRETCH}%), which gate nothing. The review's probe (architecture "
               "section 4: all nfets 0.42 um, 2 fF loads) gave 0.7 to 0.8% without the always-on nfet; "
               "this cell's output inverters (1.0/0.65 um) and its other sizes differ from the probe's, "
               "which the plan does not give in full.")

    inside = all(real[c][0]["nsd_pct"] <= NSD_STRETCH and real[c][0]["ned_pct"] <= NED_STRETCH
                 for c in ("tt", "ss"))
    k = kit["tt"][0]
    with_mbal = (f"With MBAL the schematic is {'inside' if inside else 'not inside'} both stretch rows as "
                 f"well (NSD {NSD_STRETCH}%, NED {NED_STRETCH}%). The kit's static xor2_1 has E_k from "
                 f"{k['emin_fj']:.2f} to {k['emax_fj']:.2f} fJ at tt: in some cycles VPWR takes charge "
                 "back, and such E_k are kept with their sign (section 7), so its NED passes 100%.")
    own_rows = []
    for c in ("tt", "ss"):
        a, b = own[c][0], real[c][0]
        d = 100 * (a["mean_fj"] - b["mean_fj"]) / b["mean_fj"]
        own_rows.append(f"| {c} | {a['mean_fj']:.3f} | {b['mean_fj']:.3f} | {d:+.3f} | "
                        f"{a['nsd_pct']:.4g} | {b['nsd_pct']:.4g} |")

    def block(title: str, cmd: str, runs) -> list[str]:
        out = [f"### {title}", "", f"Command: {cmd}", ""]
        for c in ("tt", "ss"):
            out += ["```", runs[c][1], "```", ""]
        return out

    lines = [
        "<!-- Generated by scripts/energy_schematic_runs.py; do not edit. -->",
        "# Energy on the schematic: ks_sablxor2 with and without MBAL, and sky130_fd_sc_hd__xor2_1",
        "",
        f"Run at commit {commit} on {date} with `python3 scripts/energy_schematic_runs.py`. The method is "
        "architecture section 7 (benches/energy16.sp, filled by src/kappa_slice/energy.py): 18 cycles of "
        "20 ns, the first a warm-up, then the de Bruijn order; E_k is the energy that VPWR (with VPB tied "
        "to it) delivers over the cycle that ends transition k; 2 fF on every output; 50 ps edges. The "
        "CLK source's and the input sources' energies are apart and not added.",
        "",
        "- ks_sablxor2 and its copy: " + sim + ", each in its own copy of signoff/, cells/, benches/ and "
        "src/. The copy without MBAL is made by tests/nombal.py, which applies "
        "tests/study/sablxor2_no_mbal.patch (a deliberate test bug) to the copy; the product is never "
        "patched. signoff supplies the models (libs.tech/combined), the corner and the netlist "
        "(the schematic).",
        "- sky130_fd_sc_hd__xor2_1: `kappa-slice energy sky130_fd_sc_hd__xor2_1 --corner tt,ss`, on the "
        "netlist that `signoff extract signoff/kslib.toml sky130_fd_sc_hd__xor2_1` writes from the "
        "kit's GDS; its inputs A and B change once a cycle, 1 ns after the SABL cell's CLK would rise.",
        "- Corners: tt (1.80 V, 25 C) and ss (1.60 V, 100 C).",
        "",
        "## Figures",
        "",
        "| netlist | corner | Emin fJ | Emax fJ | mean fJ | NED % | NSD % | against the binding rows |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        answer,
        "",
        with_mbal,
        "",
        "`signoff run signoff/kslib.toml` gives no item sablxor2_nsd/schematic while build/cells/"
        "ks_sablxor2.gds is missing: the rows sablxor2_nsd and sablxor2_ned report that the layout is "
        "missing, and stay on signoff/pending until step 5. The schematic figures above come from "
        "`signoff sim`; tests/test_energy.py::test_signoff_sim_schematic_meets_rows runs the same on "
        "every `make test`.",
        "",
        "## The command against signoff's bench",
        "",
        "`kappa-slice energy ks_sablxor2 --mode dc --corner tt,ss --schematic` reads the models by "
        "`.lib libs.tech/combined/sky130.lib.spice CORNER`; signoff's header includes the same kit's "
        "continuous parameter files. Same schematic, template and code:",
        "",
        "| corner | mean fJ, command | mean fJ, signoff sim | difference % | NSD %, command | NSD %, signoff sim |",
        "|---|---|---|---|---|---|",
        *own_rows,
        "",
        "## Tables",
        "",
        *block("ks_sablxor2, schematic", sim, real),
        *block("ks_sablxor2 without MBAL, schematic copy", sim + " in the copy", cut),
        *block("sky130_fd_sc_hd__xor2_1, extracted", "`kappa-slice energy sky130_fd_sc_hd__xor2_1 "
               "--corner tt,ss`", kit),
    ]
    out = ROOT / "runs/energy-schematic.md"
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(out)


if __name__ == "__main__":
    main()

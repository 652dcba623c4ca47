"""Write runs/state-c2.md: the state bench state_c2 (benches/state_c2.sp) on ks_c2 at tt and ss,
on the schematic and on the extraction, with the keeper as drawn and with its drive onto `state` cut.

    python3 scripts/state_c2_runs.py          (from the project's root, after `make gds`)

- schematic, real: `signoff sim signoff/kslib.toml state_c2 --schematic` in a copy of signoff/,
  cells/ and benches/;
- schematic, cut: the same in a copy whose cells/ks_c2.spice has the drains of MPK and MNK on a net
  of their own (kcut);
- extracted, real: `signoff sim signoff/kslib.toml state_c2` in the project (signoff extracts the
  drawing itself);
- extracted, cut: no layout copy is drawn for this; signoff's deck and netlist of the extracted run
  are copied with the keeper's terminals on `state` moved to kcut (the keeper is the two devices with
  l = 1) and run again in ngspice; the same copy uncut must give signoff's figures within AGREE_V.
Each case's figures are read from the runs' logs ("name = value" lines). Fails with one line when a
run gives no figure.
"""
from __future__ import annotations

import datetime
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from kappa_slice import characterise as ch  # noqa: E402

FIG = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)
CASES = [
    ("a1", "Y = 1, A = 1, B = 0: state from 0.25 VDD", "a1_state_end", "state at 1 us"),
    ("a2", "Y = 1, A = 0, B = 1: state from 0.25 VDD", "a2_state_end", "state at 1 us"),
    ("a3", "Y = 0, A = 1, B = 0: state from 0.75 VDD", "a3_state_end", "state at 1 us"),
    ("a4", "Y = 0, A = 0, B = 1: state from 0.75 VDD", "a4_state_end", "state at 1 us"),
    ("b1", "Y = 1, A = 1, B = 0: 6 fF kick on Y", "b1_state_max", "state, highest"),
    ("b1", "", "b1_y_end", "Y at the end"),
    ("b2", "Y = 1, A = 0, B = 1: 6 fF kick on Y", "b2_state_max", "state, highest"),
    ("b2", "", "b2_y_end", "Y at the end"),
    ("b3", "Y = 0, A = 1, B = 0: 6 fF kick on Y", "b3_state_min", "state, lowest"),
    ("b3", "", "b3_y_end", "Y at the end"),
    ("b4", "Y = 0, A = 0, B = 1: 6 fF kick on Y", "b4_state_min", "state, lowest"),
    ("b4", "", "b4_y_end", "Y at the end"),
    ("", "cases passed (of 8)", "cases_passed", ""),
    ("", "held", "held", ""),
]


def figures(log: Path) -> dict[str, float]:
    if not log.is_file():
        raise SystemExit(f"state_c2_runs: {log} does not exist")
    return {m.group(1): float(m.group(2)) for m in FIG.finditer(log.read_text())}


def signoff_sim(project: Path, schematic: bool) -> dict[str, dict[str, float]]:
    cmd = ["signoff", "sim", "signoff/kslib.toml", "state_c2"] + (["--schematic"] if schematic else [])
    r = subprocess.run(cmd, cwd=project, capture_output=True, text=True, timeout=3600)
    out = {}
    for c in CORNERS:
        out[c.name] = figures(project / f"build/signoff/kslib.sim.state_c2/spec/state_c2/{c.name}/run.log")
        if "held" not in out[c.name]:
            raise SystemExit(f"state_c2_runs: {' '.join(cmd)} in {project} gave no held at {c.name}: "
                             f"{(r.stdout + r.stderr).strip()[-300:]}")
    return out


def copy_project(dst: Path) -> Path:
    for d in ("signoff", "cells", "benches"):
        shutil.copytree(ROOT / d, dst / d)
    return dst


def cut_schematic(path: Path) -> None:
    text, n = re.subn(r"^(XM[NP]K) state ", r"\1 kcut ", path.read_text(), flags=re.M)
    if n != 2:
        raise SystemExit(f"state_c2_runs: {path}: the keeper's drains are not on state")
    path.write_text(text)


def cut_extracted(src: Path, dst: Path) -> None:
    """The keeper (the two devices with l=1) with its terminals on state moved to kcut."""
    out, n = [], 0
    for line in src.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and any(w == "l=1" for w in words) and "state" in words[1:5]:
            words[1:5] = ["kcut" if w == "state" else w for w in words[1:5]]
            line, n = " ".join(words), n + 1
        out.append(line)
    if n != 2:
        raise SystemExit(f"state_c2_runs: {src}: found {n} keeper devices on state, not 2")
    dst.write_text("\n".join(out) + "\n")


def own_run(cut: bool, folder: Path) -> dict[str, dict[str, float]]:
    """signoff's own deck of the extracted run (build/signoff/kslib.sim.state_c2/spec/state_c2/CORNER:
    run.sp with its cells.spice) copied and run again in ngspice, with the keeper cut in cells.spice
    or as it is."""
    out = {}
    for c in CORNERS:
        src = ROOT / f"build/signoff/kslib.sim.state_c2/spec/state_c2/{c.name}"
        d = folder / c.name
        d.mkdir(parents=True)
        for f in ("run.sp", "cells.spice"):
            if not (src / f).is_file():
                raise SystemExit(f"state_c2_runs: {src / f} does not exist")
            shutil.copy(src / f, d / f)
        if cut:
            cut_extracted(src / "cells.spice", d / "cells.spice")
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True, timeout=3600)
        (d / "run.log").write_text(r.stdout + r.stderr)
        out[c.name] = figures(d / "run.log")
        if "held" not in out[c.name]:
            raise SystemExit(f"state_c2_runs: ngspice on {d / 'run.sp'} gave no held")
    return out


AGREE_V = 1e-3   # V: the own run and signoff's on the same netlist


def agree(own: dict, theirs: dict) -> float:
    """The largest difference between two runs' figures over the cases; over AGREE_V fails."""
    worst = 0.0
    for c in CORNERS:
        for _, _, name, _ in CASES:
            if name not in own[c.name] or name not in theirs[c.name]:
                raise SystemExit(f"state_c2_runs: {name} at {c.name} is missing from a run")
            d = abs(own[c.name][name] - theirs[c.name][name])
            if d > AGREE_V:
                raise SystemExit(f"state_c2_runs: {name} at {c.name}: {own[c.name][name]} in the own run, "
                                 f"{theirs[c.name][name]} from signoff on the same netlist")
            worst = max(worst, d)
    return worst


def fmt(v: float | None, name: str) -> str:
    if v is None:
        return "-"
    if name in ("held", "cases_passed"):
        return f"{v:.0f}"
    if abs(v) >= 0.001:
        return f"{v:.3f} V"
    return f"{v * 1e6:.2f} uV"


CORNERS = ch.load_corners(ROOT)


def main() -> None:
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "src", "signoff", "scripts"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += "+changes"
    with tempfile.TemporaryDirectory(prefix="state_c2.") as tmp:
        tmp = Path(tmp)
        sch_real = signoff_sim(copy_project(tmp / "real"), True)
        cut = copy_project(tmp / "cut")
        cut_schematic(cut / "cells/ks_c2.spice")
        sch_cut = signoff_sim(cut, True)
        ext_real = signoff_sim(ROOT, False)
        ext_cut = own_run(True, tmp / "own_cut")
        # the same deck run again outside signoff, uncut, must give signoff's extracted figures
        worst = agree(own_run(False, tmp / "own_real"), ext_real)
    runs = [("schematic", sch_real), ("schematic, keeper cut", sch_cut), ("extracted", ext_real),
            ("extracted, keeper cut", ext_cut)]
    lines = [
        "# ks_c2: the state bench, real and with the keeper cut",
        "",
        "Generated by `python3 scripts/state_c2_runs.py` (scripts/state_c2_runs.py); do not edit.",
        f"Run at commit {commit} on {datetime.date.today().isoformat()}.",
        "",
        "The bench is benches/state_c2.sp (architecture section 10, design review F2 and S1). Rows a:",
        "`state` starts a quarter of the supply off its rail (.ic), then 1 us of hold; it must end within",
        "10% of the supply of its rail. Rows b: a rail-to-rail aggressor with 50 ps edges kicks Y through",
        "6 fF against its level; `state` must stay within 10% of the supply of its rail and Y must end",
        "within 10% of its rail. Y carries 2 fF throughout. held = 1 when all eight cases pass.",
        "",
        "Commands, each run by the generator:",
        "- schematic: `signoff sim signoff/kslib.toml state_c2 --schematic`, in a copy of signoff/, cells/",
        "  and benches/;",
        "- schematic, keeper cut: the same in a copy whose cells/ks_c2.spice has the drains of MPK and MNK",
        "  on the net kcut (tests/test_c2.py::test_state_bench_sees_a_cut_keeper makes the same copy);",
        "- extracted: `signoff sim signoff/kslib.toml state_c2`, on signoff's own extraction of the drawing;",
        "- extracted, keeper cut: signoff's deck and extracted netlist of the run above (its run.sp and",
        "  cells.spice), copied, with the keeper's terminals on `state` moved to kcut in cells.spice, run",
        "  again with `ngspice -b run.sp` (no drawing of the cut was made). The same copy uncut gives",
        f"  signoff's extracted figures within {worst * 1e3:.3f} mV (the generator fails past",
        f"  {AGREE_V * 1e3:g} mV).",
        "",
    ]
    for c in CORNERS:
        lines += [f"## {c.name} ({c.process}, {c.vdd:.2f} V, {c.temp:g} C)", "",
                  "| case | figure | " + " | ".join(n for n, _ in runs) + " |",
                  "|---|---|" + "---|" * len(runs)]
        for _, case, name, what in CASES:
            cells = [fmt(r[c.name].get(name), name) for _, r in runs]
            lines.append(f"| {case} | {what or name} | " + " | ".join(cells) + " |")
        lines.append("")
    (ROOT / "runs/state-c2.md").write_text("\n".join(lines))
    print("wrote runs/state-c2.md")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------------------
# state_c2_runs.py   writes runs/state-c2.md, the state bench on ks_c2
# ------------------------------------------------------------------------------------------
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

from kappa_slice import simulation  # noqa: E402

CORNERS = simulation.load_corners(ROOT)
SIGNOFF = "build/signoff/kslib.sim.state_c2/spec/state_c2"
AGREE_V = 1e-3   # the own run against signoff's on the same netlist

FIG   = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)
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


# --- runs ----------------------------------------------------------------------------------------

def figures(log: Path) -> dict[str, float]:
    # the "name = value" lines of a run's log
    if not log.is_file():
        raise SystemExit(f"state_c2_runs: {log} does not exist")
    return {match.group(1): float(match.group(2)) for match in FIG.finditer(log.read_text())}


def signoff_sim(project: Path, schematic: bool) -> dict[str, dict[str, float]]:
    command = ["signoff", "sim", "signoff/kslib.toml", "state_c2"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=3600)
    runs = {}
    for c in CORNERS:
        runs[c.name] = figures(project / SIGNOFF / c.name / "run.log")
        if "held" not in runs[c.name]:
            raise SystemExit(f"state_c2_runs: {' '.join(command)} in {project} gave no held at "
                             f"{c.name}: {(result.stdout + result.stderr).strip()[-300:]}")
    return runs


def copy_project(destination: Path) -> Path:
    for part in ("signoff", "cells", "benches"):
        shutil.copytree(ROOT / part, destination / part)
    return destination


def cut_schematic(path: Path) -> None:
    text, count = re.subn(r"^(XM[NP]K) state ", r"\1 kcut ", path.read_text(), flags=re.M)
    if count != 2:
        raise SystemExit(f"state_c2_runs: {path}: the keeper's drains are not on state")
    path.write_text(text)


def cut_extracted(source: Path, destination: Path) -> None:
    """The keeper (the two devices with l=1) with its terminals on state moved to kcut."""
    lines, count = [], 0
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and any(w == "l=1" for w in words) and "state" in words[1:5]:
            words[1:5] = ["kcut" if w == "state" else w for w in words[1:5]]
            line, count = " ".join(words), count + 1
        lines.append(line)
    if count != 2:
        raise SystemExit(f"state_c2_runs: {source}: found {count} keeper devices on state, not 2")
    destination.write_text("\n".join(lines) + "\n")


def own_run(cut: bool, folder: Path) -> dict[str, dict[str, float]]:
    """signoff's deck and netlist of the extracted run, run again in ngspice, cut or as they are."""
    runs = {}
    for c in CORNERS:
        source = ROOT / SIGNOFF / c.name
        work = folder / c.name
        work.mkdir(parents=True)
        for name in ("run.sp", "cells.spice"):
            if not (source / name).is_file():
                raise SystemExit(f"state_c2_runs: {source / name} does not exist")
            shutil.copy(source / name, work / name)
        if cut:
            cut_extracted(source / "cells.spice", work / "cells.spice")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                timeout=3600)
        (work / "run.log").write_text(result.stdout + result.stderr)
        runs[c.name] = figures(work / "run.log")
        if "held" not in runs[c.name]:
            raise SystemExit(f"state_c2_runs: ngspice on {work / 'run.sp'} gave no held")
    return runs


def agree(own: dict, theirs: dict) -> float:
    """The largest difference between two runs' figures over the cases; over AGREE_V fails."""
    worst = 0.0
    for c in CORNERS:
        for _, _, name, _ in CASES:
            if name not in own[c.name] or name not in theirs[c.name]:
                raise SystemExit(f"state_c2_runs: {name} at {c.name} is missing from a run")
            difference = abs(own[c.name][name] - theirs[c.name][name])
            if difference > AGREE_V:
                raise SystemExit(f"state_c2_runs: {name} at {c.name}: {own[c.name][name]} in the own "
                                 f"run, {theirs[c.name][name]} from signoff on the same netlist")
            worst = max(worst, difference)
    return worst


# --- document ------------------------------------------------------------------------------------

def shown(value: float | None, name: str) -> str:
    if value is None:
        return "-"
    if name in ("held", "cases_passed"):
        return f"{value:.0f}"
    if abs(value) >= 0.001:
        return f"{value:.3f} V"
    return f"{value * 1e6:.2f} uV"


def main() -> None:
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "src", "signoff",
                              "scripts"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if changed:
        commit += "+changes"
    with tempfile.TemporaryDirectory(prefix="state_c2.") as scratch:
        scratch = Path(scratch)
        schematic_real = signoff_sim(copy_project(scratch / "real"), True)
        cut = copy_project(scratch / "cut")
        cut_schematic(cut / "cells/ks_c2.spice")
        schematic_cut = signoff_sim(cut, True)
        extracted_real = signoff_sim(ROOT, False)
        extracted_cut = own_run(True, scratch / "own_cut")
        # the same deck run again outside signoff, uncut, must give signoff's extracted figures
        worst = agree(own_run(False, scratch / "own_real"), extracted_real)
    runs = [("schematic", schematic_real), ("schematic, keeper cut", schematic_cut),
            ("extracted", extracted_real), ("extracted, keeper cut", extracted_cut)]
    date = datetime.date.today().isoformat()
    made = f"by `python3 scripts/state_c2_runs.py` at commit {commit} on {date}"

    lines = [
        "# ks_c2: the state bench, real and with the keeper cut",
        "",
        "Generated by `python3 scripts/state_c2_runs.py` (scripts/state_c2_runs.py); do not edit.",
        "",
        "## 1. Design",
        "",
        "ks_c2 is a two-input Muller C-element. Y follows A when A = B and holds its value otherwise.",
        "The core drives the internal node `state`, the complement of Y, and a keeper loop holds it.",
        "The keeper's devices MPK and MNK are weak by their length, L = 1 um.",
        "",
        "## 2. Bench",
        "",
        "The state bench benches/state_c2.sp holds ks_c2 in each of its four held states. In rows",
        "a, `state` starts a quarter of the supply off its rail (.ic) and is then held for 1 us. It",
        "must end within 10% of the supply of its rail. In rows b, a rail-to-rail aggressor with 50 ps",
        "edges kicks Y through 6 fF against its level. `state` must stay within 10% of the supply of",
        "its rail, and Y must end within 10% of its rail. Y carries 2 fF throughout. held is 1 when",
        "all eight cases pass.",
        "",
        "## 3. Runs",
        "",
        "The schematic runs with `signoff sim signoff/kslib.toml state_c2 --schematic`, in a copy of",
        "signoff/, cells/ and benches/. With the keeper cut, the same command runs in a copy whose",
        "cells/ks_c2.spice has the drains of MPK and MNK on the net kcut.",
        "tests/test_c2.py::test_state_bench_sees_a_cut_keeper makes the same copy.",
        "",
        "The extracted cell runs with `signoff sim signoff/kslib.toml state_c2`, on signoff's own",
        "extraction of the drawing. No drawing of the cut is made. Instead, signoff's deck and",
        "extracted netlist of that run (run.sp and cells.spice) are copied, the keeper's terminals on",
        "`state` are moved to kcut in cells.spice, and the copy runs again with `ngspice -b run.sp`.",
        f"The same copy uncut gives signoff's extracted figures within {worst * 1e3:.3f} mV, and the",
        f"generator fails past {AGREE_V * 1e3:g} mV.",
        "",
    ]
    for number, c in enumerate(CORNERS, 4):
        lines += [f"## {number}. {c.name} ({c.process}, {c.vdd:.2f} V, {c.temp:g} C)", "",
                  f"The table below gives the four runs at {c.name}, made {made}.", "",
                  "| case | figure | " + " | ".join(name for name, _ in runs) + " |",
                  "|---|---|" + "---|" * len(runs)]
        for _, case, name, what in CASES:
            cells = [shown(run[c.name].get(name), name) for _, run in runs]
            lines.append(f"| {case} | {what or name} | " + " | ".join(cells) + " |")
        lines.append("")
    (ROOT / "runs/state-c2.md").write_text("\n".join(lines))
    print("wrote runs/state-c2.md")


if __name__ == "__main__":
    main()

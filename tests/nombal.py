# ------------------------------------------------------------------------------------------
# nombal.py   project copies, and the study copy without MBAL
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/study/sablxor2_no_mbal.patch"
PARTS = ("signoff", "cells", "benches", "src")   # what `signoff sim` and the energy bench read
BENCH = "energy_sablxor2_dc"
SIM = ["signoff", "sim", "signoff/kslib.toml", BENCH, "--schematic"]
FIG = re.compile(rf"^{BENCH} (\w+): (.*)$", re.M)


def copy_project(dst: Path, parts: tuple[str, ...] = PARTS) -> Path:
    """The named parts of the project (signoff/, cells/, benches/ and src/) under dst."""
    dst.mkdir(parents=True, exist_ok=True)
    for part in parts:
        shutil.copytree(ROOT / part, dst / part, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def copy_without_mbal(dst: Path) -> Path:
    """The project's copy under dst with the patch applied; fails when the patch does not apply or
    MBAL is still in the copy's schematic."""
    copy_project(dst)
    r = subprocess.run(["git", "apply", str(PATCH)], cwd=dst, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"git apply {PATCH.name} failed: {r.stderr.strip()}")
    sch = (dst / "cells/ks_sablxor2.spice").read_text()
    if any(line.split()[0] == "XMBAL" for line in sch.splitlines() if line.strip()):
        raise RuntimeError("the copy's ks_sablxor2 still has XMBAL")
    return dst


def signoff_energy(project: Path, *extra: str) -> tuple[dict[str, dict[str, float]], str]:
    """`signoff sim signoff/kslib.toml energy_sablxor2_dc --schematic [extra]` in a project copy: the
    figures of each corner that printed them (none when the run gave none), and the run's output."""
    r = subprocess.run([*SIM, *extra], cwd=project, capture_output=True, text=True, timeout=3600)
    text = r.stdout + r.stderr
    figs = {c: {k: float(v) for k, v in (kv.split("=") for kv in line.split(", "))}
            for c, line in FIG.findall(text)}
    return figs, text


def command_log(project: Path, corner: str) -> Path:
    """The command bench's log of one corner, which holds the energy table."""
    return project / f"build/signoff/kslib.sim.{BENCH}/spec/{BENCH}/{corner}/command.log"

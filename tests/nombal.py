# ------------------------------------------------------------------------------------------
# nombal.py   project copies, and the study copy without MBAL
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/study/sablxor2_no_mbal.patch"
PARTS = ("signoff", "cells", "benches", "src")   # what `signoff sim` and the energy bench read
BENCH = "energy_sablxor2_dc"


def sim_command(bench: str = BENCH) -> list[str]:
    """signoff's run of one bench on the schematic."""
    return ["signoff", "sim", "signoff/kslib.toml", bench, "--schematic"]


SIM = sim_command()


# --- copies -------------------------------------------------------------------------------

def copy_project(dst: Path, parts: tuple[str, ...] = PARTS) -> Path:
    """The named parts of the project under dst."""
    dst.mkdir(parents=True, exist_ok=True)
    for part in parts:
        shutil.copytree(ROOT / part, dst / part, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def copy_patched(dst: Path, patch: Path, parts: tuple[str, ...] = PARTS) -> Path:
    """A project copy under dst with one patch applied."""
    copy_project(dst, parts)
    result = subprocess.run(["git", "apply", str(patch)], cwd=dst, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git apply {patch.name} failed: {result.stderr.strip()}")
    return dst


def copy_without_mbal(dst: Path) -> Path:
    """A project copy under dst with the study patch applied."""
    copy_patched(dst, PATCH)

    # MBAL gone from the schematic
    schematic = (dst / "cells/ks_sablxor2.spice").read_text()
    if any(line.split()[0] == "XMBAL" for line in schematic.splitlines() if line.strip()):
        raise RuntimeError("the copy's ks_sablxor2 still has XMBAL")
    return dst


# --- signoff runs -------------------------------------------------------------------------

def signoff_energy(project: Path, *extra: str,
                   bench: str = BENCH) -> tuple[dict[str, dict[str, float]], str]:
    """The figures of each corner that printed them, and the run's output."""
    result = subprocess.run([*sim_command(bench), *extra], cwd=project, capture_output=True, text=True, timeout=3600)
    text = result.stdout + result.stderr
    line = re.compile(rf"^{bench} (\w+): (.*)$", re.M)
    figures = {c: {k: float(v) for k, v in (kv.split("=") for kv in found.split(", "))}
               for c, found in line.findall(text)}
    return figures, text


def command_log(project: Path, corner: str, bench: str = BENCH) -> Path:
    """The command bench's log of one corner, which holds the energy table."""
    return project / f"build/signoff/kslib.sim.{bench}/spec/{bench}/{corner}/command.log"

# ------------------------------------------------------------------------------------------
# bins.py   a model bin for every transistor size and corner
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import tools
from .simulation import MODELS, Corner

TIMEOUT_S = 300    # a model load takes about 7 s here; a run this long has hung
CURRENT   = re.compile(r"^i\(vd\)\s*=\s*(\S+)", re.M | re.I)


@dataclass(frozen=True)
class Size:
    model: str
    w_um:  float
    l_um:  float


# --- probe -------------------------------------------------------------------------------------

def deck(size: Size, corner: Corner, lib: Path) -> str:
    # the device biased on, gate on drain
    nfet = "nfet" in size.model
    drain = corner.vdd if nfet else -corner.vdd
    return "\n".join([
        f"* model bin probe: {size.model} W = {size.w_um} um L = {size.l_um} um at {corner.name}",
        f".lib {lib} {corner.process}",
        f".temp {corner.temp}",
        f"vd d 0 {drain}",
        f"xm d d 0 0 {size.model} w={size.w_um} l={size.l_um}",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vd)",
        ".endc",
        ".end",
        "",
    ])


def probe(size: Size, corner: Corner, lib: Path, ngspice: str) -> str | None:
    """None when the size simulates, else the reason."""
    with tempfile.TemporaryDirectory(prefix="ks_bins_") as folder:
        path = Path(folder) / "bin.sp"
        path.write_text(deck(size, corner, lib))
        try:
            result = subprocess.run([ngspice, "-b", str(path)], cwd=folder, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            return f"ngspice timed out after {TIMEOUT_S} s"
    return judge(result.returncode, result.stdout + result.stderr)


def judge(code: int, text: str) -> str | None:
    # a missing bin, a failed run, no current
    if "could not find a valid modelname" in text:
        return "no model bin (could not find a valid modelname)"
    if code != 0:
        return f"ngspice exited {code}"
    match = CURRENT.search(text)
    if not match:
        return "ngspice printed no drain current"
    try:
        current = float(match.group(1))
    except ValueError:
        return f"unreadable drain current {match.group(1)!r}"
    if current == 0.0:
        return "zero drain current"
    return None


# --- check -------------------------------------------------------------------------------------

def check(sizes: list[Size], corners: list[Corner]) -> dict[tuple[Size, str], str]:
    """Every size at every corner; returns the failures by (size, corner name)."""
    lib = tools.pdk_root() / MODELS
    if not lib.is_file():
        raise tools.ToolError(f"{lib} does not exist")
    ngspice = tools.require("ngspice")
    jobs = [(size, corner) for size in sizes for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1))) as executor:
        results = list(executor.map(lambda job: probe(job[0], job[1], lib, ngspice), jobs))
    return {(size, corner.name): reason
            for (size, corner), reason in zip(jobs, results) if reason is not None}

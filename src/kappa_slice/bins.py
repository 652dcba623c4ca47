"""Model bins: every transistor size that a schematic uses must simulate at every corner.

One ngspice run a size and a corner (libs.tech/combined, one thread, batch mode): the device is
biased on and its drain current printed. A run that names no valid model ('could not find a valid
modelname', design review F14), exits non-zero, or prints no current is a missing bin.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import tools
from .characterise import Corner  # one corner type for the bin check and the characteriser

TIMEOUT_S = 300  # a model load takes about 7 s here; a run this long has hung
CURRENT = re.compile(r"^i\(vd\)\s*=\s*(\S+)", re.M | re.I)


@dataclass(frozen=True)
class Size:
    model: str
    w_um: float
    l_um: float


def deck(size: Size, corner: Corner, lib: Path) -> str:
    n = "nfet" in size.model
    v = corner.vdd if n else -corner.vdd
    return "\n".join([
        f"* model bin probe: {size.model} W = {size.w_um} um L = {size.l_um} um at {corner.name}",
        f".lib {lib} {corner.process}",
        f".temp {corner.temp}",
        f"vd d 0 {v}",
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
    with tempfile.TemporaryDirectory(prefix="ks_bins_") as d:
        p = Path(d) / "bin.sp"
        p.write_text(deck(size, corner, lib))
        try:
            r = subprocess.run([ngspice, "-b", str(p)], cwd=d, capture_output=True, text=True,
                               timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            return f"ngspice timed out after {TIMEOUT_S} s"
    return judge(r.returncode, r.stdout + r.stderr)


def judge(code: int, text: str) -> str | None:
    if "could not find a valid modelname" in text:
        return "no model bin (could not find a valid modelname)"
    if code != 0:
        return f"ngspice exited {code}"
    m = CURRENT.search(text)
    if not m:
        return "ngspice printed no drain current"
    try:
        i = float(m.group(1))
    except ValueError:
        return f"unreadable drain current {m.group(1)!r}"
    if i == 0.0:
        return "zero drain current"
    return None


def check(sizes: list[Size], corners: list[Corner]) -> dict[tuple[Size, str], str]:
    """Every size at every corner; returns the failures by (size, corner name)."""
    lib = tools.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise tools.ToolError(f"{lib} does not exist")
    ngspice = tools.require("ngspice")
    jobs = [(s, c) for s in sizes for c in corners]
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1))) as ex:
        results = list(ex.map(lambda j: probe(j[0], j[1], lib, ngspice), jobs))
    return {(s, c.name): r for (s, c), r in zip(jobs, results) if r is not None}

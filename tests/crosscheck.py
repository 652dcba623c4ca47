# ------------------------------------------------------------------------------------------
# crosscheck.py   decks of the Liberty cross-checks, run apart
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/kslib.limits.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

_MEAS = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# models, netlist, temperature and one thread, after a deck's title
DECK_HEAD = """\
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.options num_threads=1
"""


def corner_of(name: str) -> dict:
    """The locked [[corner]] entry named name."""
    if not LIMITS.is_file():
        pytest.fail(f"{LIMITS} does not exist")
    hit = [c for c in tomllib.loads(LIMITS.read_text()).get("corner", []) if c.get("name") == name]
    if len(hit) != 1:
        pytest.fail(f"{LIMITS}: {len(hit)} [[corner]] entries named {name!r}, where one is needed")
    return hit[0]


def models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / MODELS


def run_deck(deck: str, folder: Path, measures: tuple[str, ...]) -> dict[str, float]:
    """Every name of measures from `ngspice -b deck.sp` in folder."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")

    # one-thread run
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        pytest.fail(f"ngspice -b deck.sp exited {result.returncode} in {folder}:\n{output[-2000:]}")

    # name = value lines
    got: dict[str, list[str]] = {}
    for line in output.splitlines():
        m = _MEAS.match(line)
        if m and m.group(1).lower() in measures:
            got.setdefault(m.group(1).lower(), []).append(m.group(2))
    values = {}
    for name in measures:
        if len(got.get(name, [])) != 1:
            pytest.fail(f"{folder}/deck.log: {len(got.get(name, []))} lines '{name} = ...', "
                        f"where one is needed:\n{output[-2000:]}")
        try:
            values[name] = float(got[name][0])
        except ValueError:
            pytest.fail(f"{folder}/deck.log: '{name} = {got[name][0]}' does not read as a number")
    return values


def check(rows: list[tuple[str, float, float, float]], corner: str) -> None:
    """Fails naming every row of (figure, Liberty, other run, bound) that is outside its bound."""
    bad = [f"{corner} {f}: Liberty {lib:.6g}, other run {ours:.6g}, difference {ours - lib:+.4g}, "
           f"bound {bound:.4g}" for f, lib, ours, bound in rows if not abs(ours - lib) <= bound]
    assert not bad, "\n".join(bad)

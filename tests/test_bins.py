# ------------------------------------------------------------------------------------------
# test_bins.py   a model bin for every transistor size
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from kappa_slice import bins, cells, spice
from kappa_slice.tools import ToolError

ROOT = Path(__file__).resolve().parents[1]


# --- corners and sizes --------------------------------------------------------------------

def corners():
    limits = tomllib.loads((ROOT / "signoff/kslib.limits.toml").read_text())
    return [bins.Corner(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits["corner"]]


def schematics() -> list[Path]:
    # drawn cells, and schematics that land before their drawing
    drawn = {ROOT / cells.module(n).SCHEMATIC for n in cells.names()}
    return sorted(drawn | set((ROOT / "cells").glob("ks_*.spice")))


def test_drawn_cells_schematics_are_listed():
    assert ROOT / "cells/ks_sablxor2.spice" in schematics()
    assert ROOT / "cells/ks_inv_2.spice" in schematics()


def cell_sizes():
    sizes = set()
    for path in schematics():
        for d in spice.read(path).devices:
            sizes.add(bins.Size(d.model, d.w_um, d.l_um))
    return sorted(sizes, key=lambda s: (s.model, s.w_um, s.l_um))


def test_corners_are_tt_and_ss():
    assert [c.name for c in corners()] == ["tt", "ss"]


# --- the bin check ------------------------------------------------------------------------

def test_every_cell_size_has_a_bin():
    sizes = cell_sizes()
    assert sizes, "no transistor in any schematic"
    assert bins.check(sizes, corners()) == {}


def test_under_floor_nfet_has_no_bin():
    """nfet_01v8 at W = 0.36 um has no bin at either corner; W = 0.42 um beside it passes."""
    bad = bins.Size("sky130_fd_pr__nfet_01v8", 0.36, 0.15)
    good = bins.Size("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    fails = bins.check([bad, good], corners())
    assert set(fails) == {(bad, "tt"), (bad, "ss")}
    assert all("no model bin" in r for r in fails.values())


@pytest.mark.parametrize("code, text, why", [
    (0, "i(vd) = -1.234e-04\n", None),
    (1, "Error on line 3\ncould not find a valid modelname\n", "no model bin"),
    (1, "i(vd) = 1e-4\n", "exited 1"),
    (0, "Doing analysis at TEMP = 25\n", "no drain current"),
    (0, "i(vd) = 1.2.3e-4\n", "unreadable"),
    (0, "i(vd) = 0.000000e+00\n", "zero drain current"),
])
def test_judge(code, text, why):
    r = bins.judge(code, text)
    assert (r is None) if why is None else (why in r)


def test_no_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        bins.check(cell_sizes(), corners())

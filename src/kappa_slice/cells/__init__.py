# ------------------------------------------------------------------------------------------
# cells/__init__.py   kslib's cells, one drawing module each
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from importlib import import_module

# cell name -> module under kappa_slice.cells
MODULES = {
    "ks_tap": "tap",
    "ks_inv_2": "inv_2",
    "ks_c2": "c2",
    "ks_sablxor2": "sablxor2",
}


class UnknownCell(Exception):
    pass


def module(name: str):
    try:
        return import_module(f"kappa_slice.cells.{MODULES[name]}")
    except KeyError:
        raise UnknownCell(f"unknown cell {name}; kslib has {', '.join(sorted(MODULES))}") from None


def names() -> list[str]:
    return sorted(MODULES)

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


class Precharged(Exception):
    pass


def module(name: str):
    try:
        return import_module(f"kappa_slice.cells.{MODULES[name]}")
    except KeyError:
        raise UnknownCell(f"unknown cell {name}; kslib has {', '.join(sorted(MODULES))}") from None


def names() -> list[str]:
    return sorted(MODULES)


def precharged(name: str) -> bool:
    return hasattr(module(name), "PRECHARGE")


def static_names() -> list[str]:
    """The cells that the static characteriser models: all but the precharged ones."""
    return [n for n in names() if not precharged(n)]


def check_static(name: str) -> None:
    if not precharged(name):
        return
    raise Precharged(f"{name} is precharged (CLK = 0 precharges it); its Liberty and timing arcs "
                     f"come from the dynamic characteriser, which is not built yet")

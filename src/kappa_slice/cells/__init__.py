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


# The kind that each module declares as KIND. The energy bench takes its period from it.
KINDS = ("differential", "dynamic", "static", "physical")


class UnknownCell(Exception):
    pass


def module(name: str):
    try:
        return import_module(f"kappa_slice.cells.{MODULES[name]}")
    except KeyError:
        raise UnknownCell(f"unknown cell {name}; kslib has {', '.join(sorted(MODULES))}") from None


def names() -> list[str]:
    return sorted(MODULES)


def kind(name: str) -> str:
    declared = getattr(module(name), "KIND", None)
    if declared is None:
        raise UnknownCell(f"{name}: its module kappa_slice.cells.{MODULES[name]} declares no KIND")
    if declared not in KINDS:
        raise UnknownCell(f"{name}: KIND {declared!r} is not one of {', '.join(KINDS)}")
    return declared

# ------------------------------------------------------------------------------------------
# test_spec_names.py   every limits figure and fault target is defined
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import fnmatch
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NAME = "kslib"


# --- readers ------------------------------------------------------------------------------

def pending_rows(text: str) -> list[str]:
    return [l.split()[0] for l in text.splitlines() if l.strip() and not l.lstrip().startswith("#")]


def is_open(rows: list[str], check: str, item: str) -> bool:
    for r in rows:
        parts = r.split(":")
        if len(parts) < 2 or not fnmatch.fnmatch(NAME, parts[0]) or parts[1] != check:
            continue
        if len(parts) == 2 or fnmatch.fnmatch(item, parts[2]):
            return True
    return False


def make_targets(text: str) -> set[str]:
    targets = set()
    for line in text.splitlines():
        m = re.match(r"^([A-Za-z0-9_.%/ -]+?)\s*:(?!=)", line)
        if m and not line.startswith("\t"):
            targets.update(m.group(1).split())
    return targets


# --- the check ----------------------------------------------------------------------------

def problems(limits: str, config: str, pending: str, makefile: str) -> list[str]:
    limit_table, config_table = tomllib.loads(limits), tomllib.loads(config)
    rows = pending_rows(pending)
    benches = {b["name"] for b in config_table.get("bench", []) + limit_table.get("bench", [])}
    targets = make_targets(makefile)
    found = []

    # spec rows
    specs = limit_table.get("spec", [])
    if not specs:
        found.append("the limits hold no [[spec]] row")
    for s in specs:
        figure = s.get("figure", "")
        bench, _, value = figure.partition(".")
        if not bench or not value:
            found.append(f"spec {s.get('name')}: figure {figure!r} is not BENCH.NAME")
        elif bench not in benches and not is_open(rows, "spec", s["name"]):
            # A stretch row gates nothing: its figure is covered where a binding row of the same
            # figure is pending.
            twins = [t["name"] for t in specs if t.get("figure") == figure and not t.get("stretch")]
            if not (s.get("stretch") and any(is_open(rows, "spec", n) for n in twins)):
                found.append(f"spec {s['name']}: bench {bench} is not defined and the row is not pending")

    # fault rows
    for f in limit_table.get("fault", []):
        build = f.get("build", "")
        m = re.fullmatch(r"make\s+(\S+)", build)
        if not m:
            found.append(f"fault {f.get('name')}: build {build!r} is not 'make TARGET'")
        elif m.group(1) not in targets and not is_open(rows, "faults", f["name"]):
            found.append(f"fault {f['name']}: make target {m.group(1)} is not in the Makefile "
                         "and the fault is not pending")
    return found


def files():
    return ((ROOT / "signoff/kslib.limits.toml").read_text(), (ROOT / "signoff/kslib.toml").read_text(),
            (ROOT / "signoff/pending").read_text(), (ROOT / "Makefile").read_text())


# --- the project and its copies -----------------------------------------------------------

def test_project_names_every_figure_and_target():
    assert problems(*files()) == []


def test_make_targets_read():
    t = make_targets((ROOT / "Makefile").read_text())
    assert {"gds", "test", "all"} <= t
    assert "PYTHON" not in t and "RULES" not in t  # variable assignments are not targets


def _without_row(pending: str, key: str) -> str:
    return "\n".join(l for l in pending.splitlines() if not l.startswith(key + " "))


def test_misspelt_figure_fails():
    limits, config, pending, makefile = files()
    limits = limits.replace('figure = "energy_sablxor2_dc.nsd_pct"', 'figure = "energy_sablxr2_dc.nsd_pct"', 1)
    pending = _without_row(pending, "kslib:spec:sablxor2_nsd")
    config += '\n[[bench]]\nname = "energy_sablxor2_dc"\ndeck = "benches/none.sp"\n'
    assert any("sablxor2_nsd" in p for p in problems(limits, config, pending, makefile))


def test_defined_bench_closes_the_row():
    # energy_sablnand2_dc is not defined yet; energy_sablxor2_dc is
    limits, config, pending, makefile = files()
    pending = _without_row(pending, "kslib:spec:sablnand2_nsd")
    assert any("sablnand2_nsd:" in p for p in problems(limits, config, pending, makefile))
    config += '\n[[bench]]\nname = "energy_sablnand2_dc"\ndeck = "benches/none.sp"\n'
    assert not any("sablnand2_nsd:" in p for p in problems(limits, config, pending, makefile))


def test_defined_bench_needs_no_row():
    limits, config, pending, makefile = files()
    assert "energy_sablxor2_dc" in {b["name"] for b in tomllib.loads(config)["bench"]}
    pending = _without_row(pending, "kslib:spec:sablxor2_nsd")
    assert not any("sablxor2_nsd:" in p for p in problems(limits, config, pending, makefile))


def test_misspelt_target_fails():
    limits, config, pending, makefile = files()
    limits = limits.replace('build = "make gds"', 'build = "make gsd"', 1)
    pending = _without_row(pending, "kslib:faults:sablxor2_no_balance")
    assert any("sablxor2_no_balance" in p for p in problems(limits, config, pending, makefile))


def test_gds_target_serves_a_closed_fault():
    limits, config, pending, makefile = files()
    pending = _without_row(pending, "kslib:faults:sablxor2_no_balance")
    assert not any("sablxor2_no_balance" in p for p in problems(limits, config, pending, makefile))


def test_stretch_row_follows_its_binding_row():
    limits, config, pending, makefile = files()
    assert not any("sablnand2_nsd_stretch" in p for p in problems(limits, config, pending, makefile))
    pending = _without_row(pending, "kslib:spec:sablnand2_nsd")
    assert any("sablnand2_nsd_stretch" in p for p in problems(limits, config, pending, makefile))


def test_garbled_limits_fail():
    limits, config, pending, makefile = files()
    with pytest.raises(tomllib.TOMLDecodeError):
        problems(limits.replace("[[spec]]", "[[spec]", 1), config, pending, makefile)
    assert problems("", config, pending, makefile) == ["the limits hold no [[spec]] row"]

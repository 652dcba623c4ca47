# ------------------------------------------------------------------------------------------
# test_block.py   the routed block allcells: rows, netlist, reports, runs
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from kappa_slice import block, cells, cli, rules, tools
from kappa_slice.block import BlockError, Master, Placed

ROOT     = Path(__file__).resolve().parents[1]
CELLS    = ROOT / "build/cells"
FIXTURES = ROOT / "tests/fixtures/drt"
TABLE    = rules.load(ROOT / "rules/t16.py")
SITE     = TABLE.nm("site_width")
HEIGHT   = TABLE.nm("height")
TAP_MAX  = TABLE.nm("tap_distance_max")


@pytest.fixture(scope="module")
def found():
    return block.masters(block.row_cells(), CELLS)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """One run of the real block, into its own folder."""
    out = tmp_path_factory.mktemp("allcells")
    return block.run(ROOT, out, CELLS, TABLE), out


def tap(x: int, row: int = 0, name: str | None = None) -> Placed:
    return Placed(name or f"tap_{x}", "ks_tap", row, x, SITE, tap=True)


def cell(x: int, width: int, row: int = 0, name: str | None = None) -> Placed:
    return Placed(name or f"u_{x}", "ks_logic", row, x, width)


# --- masters -------------------------------------------------------------------------------

def test_lef_read_for_every_row_cell(found):
    assert set(found) == set(cells.names()) - set(block.LEFT_OUT)
    assert found["ks_c2"].inputs == ("A", "B") and found["ks_c2"].outputs == ("Y",)
    assert found["ks_tap"].tap and not found["ks_inv_2"].tap
    assert found["ks_inv_2"].width == 3 * SITE and found["ks_inv_2"].height == HEIGHT


def test_unknown_cell_and_missing_views_fail(tmp_path):
    with pytest.raises(BlockError, match="unknown cell nocell"):
        block.masters(["ks_tap", "nocell"], CELLS)
    shutil.copy(CELLS / "ks_tap.lef", tmp_path / "ks_tap.lef")
    with pytest.raises(BlockError, match="ks_tap.gds does not exist"):
        block.masters(["ks_tap"], tmp_path)
    shutil.copy(CELLS / "ks_tap.gds", tmp_path / "ks_tap.gds")
    shutil.copy(CELLS / "ks_inv_2.gds", tmp_path / "ks_inv_2.gds")
    with pytest.raises(BlockError, match="ks_inv_2.lef does not exist"):
        block.masters(["ks_tap", "ks_inv_2"], tmp_path)


def test_garbled_lef_fails(tmp_path):
    text = (CELLS / "ks_inv_2.lef").read_text()
    path = tmp_path / "ks_inv_2.lef"
    path.write_text(text.replace("SIZE 1.380 BY 5.440 ;", "SIZE 1.380 5.440 ;"))
    with pytest.raises(BlockError, match="cannot read 'SIZE 1.380 5.440 ;'"):
        block.read_lef(path, "ks_inv_2")
    path.write_text(text.replace("DIRECTION INPUT ;", "DIRECTION IN ;"))
    with pytest.raises(BlockError, match="cannot read 'DIRECTION IN ;'"):
        block.read_lef(path, "ks_inv_2")
    path.write_text(text.replace("MACRO ks_inv_2", "MACRO ks_inv_4"))
    with pytest.raises(BlockError, match="the MACRO is ks_inv_4"):
        block.read_lef(path, "ks_inv_2")


# --- netlist -------------------------------------------------------------------------------

def test_every_row_cell_at_least_twice(found):
    design = block.netlist(found)
    for name, master in found.items():
        if not master.tap:
            assert sum(i.master == name for i in design.instances) >= 2, name
    assert not any(found[i.master].tap for i in design.instances)


def test_every_pin_connected(found):
    design = block.netlist(found)
    ports = set(design.inputs) | set(design.outputs)
    drivers = {f"{i.name}_{p}" for i in design.instances for p in found[i.master].outputs}
    for instance in design.instances:
        master = found[instance.master]
        assert set(instance.pins) == set(master.inputs) | set(master.outputs), instance.name
        for pin in master.inputs:
            assert instance.pins[pin] in ports or instance.pins[pin] in drivers


def test_nets_cross_rows(found):
    design = block.netlist(found)
    placed = block.place(design, found, block.ROWS, TAP_MAX)
    row = {p.name: p.row for p in placed}
    crossing = 0
    for instance in design.instances:
        for pin in found[instance.master].inputs:
            source = instance.pins[pin].rsplit("_", 1)[0]
            if source in row and row[source] != row[instance.name]:
                crossing += 1
    assert crossing >= len(design.instances) - 1


def test_a_cell_added_to_the_list_joins_the_block(tmp_path, monkeypatch):
    # a copy of ks_inv_2 under a new name, in a copy of the cell list
    for name in block.row_cells():
        for extension in ("lef", "gds"):
            shutil.copy(CELLS / f"{name}.{extension}", tmp_path / f"{name}.{extension}")
    lef = (CELLS / "ks_inv_2.lef").read_text().replace("ks_inv_2", "ks_inv_2x")
    (tmp_path / "ks_inv_2x.lef").write_text(lef)
    shutil.copy(CELLS / "ks_inv_2.gds", tmp_path / "ks_inv_2x.gds")
    monkeypatch.setattr(cells, "MODULES", {**cells.MODULES, "ks_inv_2x": "inv_2"})

    found = block.masters(block.row_cells(), tmp_path)
    design = block.netlist(found)
    added = [i for i in design.instances if i.master == "ks_inv_2x"]
    assert len(added) >= 2 and all(set(i.pins) == {"A", "Y"} for i in added)
    assert "ks_inv_2x " in block.verilog(design)


def test_one_copy_refused(found):
    with pytest.raises(BlockError, match="at least two instances"):
        block.netlist(found, copies=1)


# --- rows ----------------------------------------------------------------------------------

def test_rows_abut_and_alternate(found):
    placed = block.place(block.netlist(found), found, block.ROWS, TAP_MAX)
    block.check_rows(placed, SITE, TAP_MAX)
    assert {p.row for p in placed} == set(range(block.ROWS)) and block.ROWS >= 4
    for row in range(block.ROWS):
        members = sorted((p for p in placed if p.row == row), key=lambda p: p.x)
        assert all(a.right == b.x for a, b in zip(members, members[1:]))
        assert {p.orient for p in members} == {"R0" if row % 2 == 0 else "MX"}


def test_tap_spacing_limit():
    # taps whose centres lie exactly 15 um apart, then one site further
    block.check_tap_spacing(0, [tap(0), cell(SITE, 15000 - SITE), tap(15000)], TAP_MAX)
    with pytest.raises(BlockError, match="15.46 um apart, over 15.0 um"):
        block.check_tap_spacing(0, [tap(0), cell(SITE, 15000), tap(15000 + SITE)], TAP_MAX)


def test_placer_adds_taps_within_the_limit():
    found = {"ks_tap": Master("ks_tap", SITE, HEIGHT, (), (), tap=True),
             "ks_wide": Master("ks_wide", 10 * SITE, HEIGHT, ("A",), ("Y",))}
    placed = block.place(block.netlist(found, copies=8), found, 1, TAP_MAX)
    block.check_rows(placed, SITE, TAP_MAX)
    assert sum(p.tap for p in placed) > 2


def test_gap_overlap_and_end_taps_refused():
    with pytest.raises(BlockError, match="a gap of 460 nm"):
        block.check_row(0, [tap(0), cell(SITE, 3 * SITE), tap(5 * SITE)])
    with pytest.raises(BlockError, match="overlaps"):
        block.check_row(0, [tap(0), cell(SITE, 3 * SITE), tap(3 * SITE)])
    with pytest.raises(BlockError, match="does not have a tap at each end"):
        block.check_row(0, [tap(0), cell(SITE, 3 * SITE)])
    with pytest.raises(BlockError, match="starts at x = 460 nm"):
        block.check_row(0, [tap(SITE), cell(2 * SITE, 3 * SITE), tap(5 * SITE)])


def test_off_site_and_missing_row_refused():
    with pytest.raises(BlockError, match="off the 460 nm sites"):
        block.check_rows([tap(0), cell(SITE, 1000), tap(SITE + 1000)], SITE, TAP_MAX)
    with pytest.raises(BlockError, match="not numbered from 0"):
        block.check_rows([tap(0, row=0), tap(0, row=2)], SITE, TAP_MAX)


def test_core_holds_two_straps_a_supply(found):
    placed = block.place(block.netlist(found), found, block.ROWS, TAP_MAX)
    plan = block.floorplan(placed, SITE, HEIGHT)
    width = plan.core[2] - plan.core[0]
    assert plan.core[1] % HEIGHT == 0 and plan.core[0] % SITE == 0 and width % SITE == 0
    # VPWR at offset and offset + pitch, VGND half a pitch after each
    last_strap = plan.strap_offset + 3 * plan.strap_pitch // 2 + block.STRAP_WIDTH_NM
    assert last_strap <= width
    assert plan.strap_pitch // 2 - block.STRAP_WIDTH_NM >= 300    # met4 spacing


@pytest.mark.parametrize("widths", [(60, 10), (10, 60)])
def test_core_width_is_the_longest_row(widths):
    # rows of unequal length in both orders, each longer than the straps need
    placed = [cell(0, sites * SITE, row=row) for row, sites in enumerate(widths)]
    plan = block.floorplan(placed, SITE, HEIGHT)
    assert plan.core[2] - plan.core[0] == 60 * SITE


def test_core_width_holds_the_straps_over_short_rows():
    plan = block.floorplan([cell(0, 4 * SITE, row=0), cell(0, 2 * SITE, row=1)], SITE, HEIGHT)
    straps = 2 * block.STRAP_EDGE_NM + 3 * block.STRAP_PITCH_NM // 2 + block.STRAP_WIDTH_NM
    assert straps <= plan.core[2] - plan.core[0] < straps + SITE


# --- reports -------------------------------------------------------------------------------

def test_drt_report_with_no_violation():
    assert block.drt_violations((FIXTURES / "zero_violations.rpt").read_text()) == {}


def test_drt_report_with_three_violations():
    counts = block.drt_violations((FIXTURES / "three_violations.rpt").read_text())
    assert counts == {"Short": 2, "Metal Spacing": 1}


def test_garbled_drt_report_fails():
    text = (FIXTURES / "three_violations.rpt").read_text()
    with pytest.raises(BlockError, match=r":6: cannot read"):
        block.drt_violations(text.replace("bbox = (25.0000, 18.4600)", "bbox = (25.0000 18.4600)"))
    with pytest.raises(BlockError, match=r":1: cannot read 'Tool failed'"):
        block.drt_violations("Tool failed\n" + text)


LOG = """allcells: stage start 1000 ms
allcells: stage read 1100 ms
allcells: stage floorplan 1200 ms
allcells: stage place 1300 ms
allcells: stage power 1500 ms
allcells: stage pins 1600 ms
allcells: stage global_route 2000 ms
[INFO DRT-0199]   Number of violations = 0.
Total wire length = 92 um.
Total number of vias = 33.
allcells: stage detailed_route 4000 ms
allcells: stage write 4100 ms
"""


def test_log_figures():
    figures = block.read_log(LOG, "log")
    assert figures["wire_um"] == 92 and figures["vias"] == 33 and figures["drt_violations"] == 0
    assert figures["seconds"]["detailed_route"] == 2.0 and figures["seconds"]["read"] == 0.1


def test_log_of_a_run_that_stopped_early_fails():
    with pytest.raises(BlockError, match="stopped early; no stage line for write"):
        block.read_log(LOG.replace("allcells: stage write 4100 ms\n", ""), "log")
    with pytest.raises(BlockError, match="printed no via count"):
        block.read_log(LOG.replace("Total number of vias = 33.\n", ""), "log")


def test_log_error_lines_fail():
    with pytest.raises(BlockError, match=r"\[ERROR PDN-0108\] Spacing"):
        block.errors(LOG + "[ERROR PDN-0108] Spacing (-0.68 um) for met4\n", {}, "log")
    line = "[ERROR DRT-0073] No access point for inv_2_0/A."
    with pytest.raises(BlockError, match=re.escape(line + " (ks_inv_2)")):
        block.errors(line + "\n", {"inv_2_0": "ks_inv_2"}, "log")


# --- runs ----------------------------------------------------------------------------------

def test_block_routes_clean(built):
    figures, out = built
    for suffix in ("v", "def", "odb", "gds", "json"):
        assert (out / f"{block.NAME}.{suffix}").is_file(), suffix
    assert figures["drt_violations"] == 0 and figures["rows"] == block.ROWS
    assert set(figures["left_out"]) == set(block.LEFT_OUT)
    assert set(figures["seconds"]) == set(block.STAGES) | {"gds"}
    assert not (out / "run").exists()


def test_areas_against_the_cells(built, found):
    # cell area from each instance's LEF size
    figures, out = built
    area = sum(found[name].width * found[name].height * count
               for name, count in figures["instances"].items()) / 1e6
    assert figures["cell_area_um2"] == pytest.approx(area)
    x0, y0, x1, y1 = figures["core_um"]
    assert figures["utilisation"] == pytest.approx(area / ((x1 - x0) * (y1 - y0)))
    components = re.search(r"^COMPONENTS (\d+) ;", (out / "allcells.def").read_text(), re.M)
    assert int(components.group(1)) == sum(figures["instances"].values())


SEGMENT = re.compile(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)")


def def_wiring(text: str) -> tuple[float, int]:
    """Wire length (um) and vias of the regular nets, read from the DEF's NETS section."""
    section = text[text.index("\nNETS "):text.index("\nEND NETS")]
    length, vias = 0.0, 0
    for statement in re.split(r"\+ ROUTED|\bNEW\b", section)[1:]:
        statement = statement.split(";")[0].split("+")[0]
        points = SEGMENT.findall(statement)
        last = None
        for x, y in points:
            point = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y))
            if last is not None:
                length += abs(point[0] - last[0]) + abs(point[1] - last[1])
            last = point
        if len(points) == 1 and re.search(r"\)\s+\w+\s*$", statement.strip()):
            vias += 1
    return length / 1000, vias


def test_wire_length_and_vias_against_the_def(built):
    # a second reading of the routed wiring, from the DEF rather than drt's log
    figures, out = built
    length, vias = def_wiring((out / "allcells.def").read_text())
    assert vias == figures["vias"]
    assert abs(length - figures["wire_um"]) <= max(1.0, 0.02 * length)


def test_pin_without_access_names_drt_0073(tmp_path):
    # ks_inv_2's LEF with met1 OBS over its A pin, in a block of ks_tap and ks_inv_2
    cells_dir = tmp_path / "cells"
    shutil.copytree(CELLS, cells_dir)
    lef = cells_dir / "ks_inv_2.lef"
    text = lef.read_text()
    assert "RECT 0.145 1.745 0.435 2.775 ;" in text
    lef.write_text(text.replace("  OBS\n", "  OBS\n      LAYER met1 ;\n"
                                           "        RECT 0.000 1.500 1.380 3.100 ;\n", 1))
    out = tmp_path / "out"
    out.mkdir()
    for suffix in ("odb", "gds"):
        (out / f"allcells.{suffix}").write_text("from an earlier run\n")
    with pytest.raises(BlockError, match=r"^\[ERROR DRT-0073\] No access point for inv_2_\d/A "
                                         r"\(ks_inv_2\)"):
        block.run(ROOT, out, cells_dir, TABLE, ["ks_tap", "ks_inv_2"])
    assert not (out / "allcells.odb").exists() and not (out / "allcells.gds").exists()


def test_tcl_error_fails(tmp_path):
    root = tmp_path / "root"
    (root / "scripts").mkdir(parents=True)
    shutil.copy(ROOT / block.SCRIPT_GDS, root / block.SCRIPT_GDS)
    script = (ROOT / block.SCRIPT_TCL).read_text().replace("global_route\n", "global_routes\n")
    (root / block.SCRIPT_TCL).write_text(script)
    with pytest.raises(BlockError, match=r"openroad exited 1 .*global_routes"):
        block.run(root, tmp_path / "out", CELLS, TABLE, ["ks_tap", "ks_inv_2"])
    assert not (tmp_path / "out/allcells.odb").exists()


def test_cli_one_line_on_bad_input(tmp_path, capsys):
    assert cli.main(["allcells", "--cells", "ks_tap,nocell", "-o", str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0 and "unknown cell nocell" in error


def test_missing_tools_fail(tmp_path, monkeypatch):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(tools.ToolError, match="openroad is not on PATH"):
        block.run(ROOT, tmp_path / "out", CELLS, TABLE)
    (bin_dir / "openroad").symlink_to(openroad)
    with pytest.raises(tools.ToolError, match="klayout is not on PATH"):
        block.run(ROOT, tmp_path / "out", CELLS, TABLE)


def test_flow_home_unset_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(tools.ToolError, match="FLOW_HOME is not set"):
        block.run(ROOT, tmp_path / "out", CELLS, TABLE)

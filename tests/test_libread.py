# ------------------------------------------------------------------------------------------
# test_libread.py   the Liberty reader on kit and hand-written files
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import time
from pathlib import Path

import pytest

from kappa_slice import libread
from kappa_slice.libread import LibertyError

KIT_TT       = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
READ_LIMIT_S = 15.0      # the reader takes about 2 s on this machine; the limit catches a slow rewrite


def kit_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's Liberty is needed")
    path = Path(root) / KIT_TT
    if not path.is_file():
        pytest.fail(f"{path} does not exist")
    return path


@pytest.fixture(scope="module")
def kit():
    path = kit_path()
    start = time.perf_counter()
    lib = libread.read(path)
    return lib, time.perf_counter() - start


# --- the kit's file -----------------------------------------------------------------------

def test_kit_reads_in_a_few_seconds(kit):
    lib, seconds = kit
    assert seconds < READ_LIMIT_S, f"{KIT_TT} took {seconds:.1f} s"
    assert lib.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(lib.cells) == 428


def test_kit_library_attributes(kit):
    lib, _ = kit
    assert lib.attrs["time_unit"] == "1ns"                 # quotes stripped
    assert lib.attrs["leakage_power_unit"] == "1nW"
    assert float(lib.attrs["nom_voltage"]) == 1.8
    assert lib.attrs["default_wire_load_mode"] == "top"    # an unquoted value
    assert lib.group.complex("capacitive_load_unit") == ["1.0000000000", "pf"]
    assert lib.group.complex_all("voltage_map")[1][0] == ["KAPWR", "1.8000000000"]
    assert lib.group.comments == ["Wire load tables"]


def test_kit_inv_2(kit):
    lib, _ = kit
    c = lib.cells["sky130_fd_sc_hd__inv_2"]
    assert c.name == "sky130_fd_sc_hd__inv_2"
    assert c.area == 3.7536
    assert c.leakage == [("A", 0.0079423), ("!A", 0.0005535)]
    assert c.cell_leakage_power == 0.004247907
    assert c.pg_pins == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    assert list(c.pins) == ["A", "Y"]
    a, y = c.pins["A"], c.pins["Y"]
    assert (a.direction, a.function) == ("input", None)
    assert (a.capacitance, a.rise_capacitance, a.fall_capacitance) == (0.004459, 0.004642, 0.004276)
    assert a.max_transition == 1.5
    assert (y.direction, y.function, y.max_capacitance, y.capacitance) == ("output", "(!A)", 0.331431, None)
    t = y.timing("A")
    assert (t.related_pin, t.when, t.sense, t.type) == ("A", None, "negative_unate", "combinational")
    assert sorted(t.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    fall = t.tables["cell_fall"]
    assert fall.at(0, 0) == 0.0119446
    assert fall.at(3, 3) == 0.0689207
    assert t.tables["cell_rise"].at(3, 3) == 0.1075488
    assert fall.index_1[3] == 0.122474 and fall.index_2[3] == 0.012873
    assert len(fall.index_1) == len(fall.index_2) == len(fall.values) == 7
    assert all(len(r) == 7 for r in fall.values)
    assert fall.values[6][0] == -0.0275597                  # the kit's negative delay, kept as it is
    p = y.power("A")
    assert (p.related_pin, p.when) == ("A", None)
    assert p.tables["rise_power"].at(3, 3) == 0.0328509
    assert p.tables["fall_power"].at(3, 3) == -0.0249378


def test_kit_one_dimensional_and_scalar_tables(kit):
    lib, _ = kit
    one_d = scalar = 0
    for c in lib.cells.values():
        for pin in c.pins.values():
            for pw in pin.internal_powers:
                for t in pw.tables.values():
                    if t.index_1 and not t.index_2:
                        assert len(t.values) == len(t.index_1) and all(len(r) == 1 for r in t.values)
                        one_d += 1
                    elif not t.index_1:
                        assert t.template == "scalar" and len(t.values) == 1 == len(t.values[0])
                        scalar += 1
    assert one_d > 0 and scalar > 0


def test_kit_arc_lookup_errors(kit):
    lib, _ = kit
    y = lib.cells["sky130_fd_sc_hd__inv_2"].pins["Y"]
    with pytest.raises(LibertyError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib:\d+: .*none timing"):
        y.timing("B")
    with pytest.raises(LibertyError, match=r"none internal_power .* when 'A'"):
        y.power("A", when="A")


# --- hand-written texts -------------------------------------------------------------------

SMALL = r"""/* a hand-written library */
library (small) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf);
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
  }
  cell ("c1") {
    /* characterised by kappa-slice lib at 0123abc, 2026-12-20 */
    area : 2.5;
    cell_leakage_power : 1.5e-3 ;
    leakage_power () { value : 0.001; when : "A & B"; }
    leakage_power () { value : 0.002; }
    pg_pin (VPWR) { pg_type : primary_power; }
    pin (A, B) { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output ;
      function : "(A \
 & B)";
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02, 0.03");
          values ("1, 2, 3", \
                  "4, 5, 6");
        }
        cell_fall (t2) {
          values ("7, 8");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise (scalar) { values ("0.5"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (scalar) { values ("0.25"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (scalar) { values ("0.75"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p) { index_1 ("0.1, 0.2, 0.3"); values ("0.1, -0.2, 3e-1"); }
      }
    }
    /* a second comment */
  }
}
"""


def write(tmp_path: Path, text: str, name: str = "small.lib") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def test_small_library(tmp_path):
    lib = libread.read(write(tmp_path, SMALL))
    assert lib.name == "small"
    assert lib.attrs == {"time_unit": "1ns"}
    c = lib.cells["c1"]
    assert c.comments == ["characterised by kappa-slice lib at 0123abc, 2026-12-20", "a second comment"]
    assert lib.group.comments == []                        # the file's first comment is outside the library
    assert (c.area, c.cell_leakage_power) == (2.5, 0.0015)
    assert c.leakage == [("A & B", 0.001), (None, 0.002)]
    assert c.pg_pins == {"VPWR": "primary_power"}
    assert list(c.pins) == ["A", "B", "Y"]
    assert c.pins["B"].capacitance == 0.002 and c.pins["B"].direction == "input"
    y = c.pins["Y"]
    assert y.function == "(A  & B)"                         # the continuation is removed from the string
    t = y.timing("A")
    rise = t.tables["cell_rise"]
    assert (rise.index_1, rise.index_2) == ([0.1, 0.2], [0.01, 0.02, 0.03])
    assert rise.values == [[1, 2, 3], [4, 5, 6]]
    assert (rise.at(1, 2), rise.template) == (6, "t")
    fall = t.tables["cell_fall"]                           # index_1 from the template t2
    assert (fall.index_1, fall.index_2, fall.values, fall.at(1)) == ([0.1, 0.2], [], [[7], [8]], 8)
    assert y.timing("B", when="A").tables["cell_rise"].at(0) == 0.5
    pw = y.power("A").tables["rise_power"]
    assert pw.values == [[0.1], [-0.2], [0.3]]


def test_two_matching_arcs_are_refused(tmp_path):
    lib = libread.read(write(tmp_path, SMALL))
    with pytest.raises(LibertyError, match=r"small\.lib:\d+: cell c1 pin Y: 2 timing groups from B with no when"):
        lib.cells["c1"].pins["Y"].timing("B")


def test_continuation_between_tokens(tmp_path):
    lib = libread.read(write(tmp_path, 'library (x) {\n  cell (c) {\n    area \\\n  : 3.0;\n  }\n}\n'))
    assert lib.cells["c"].area == 3.0


# --- failures: one line naming the file and the line --------------------------------------

def raises_at(path: Path, line: int, match: str) -> str:
    with pytest.raises(LibertyError) as caught:
        libread.read(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}:{line}: "), message
    assert match in message, message
    return message


def small_with(tmp_path: Path, old: str, new: str) -> Path:
    assert SMALL.count(old) == 1, old
    return write(tmp_path, SMALL.replace(old, new))


def line_of(text: str, needle: str) -> int:
    return text[:text.index(needle)].count("\n") + 1


def test_missing_file(tmp_path):
    raises_at(tmp_path / "nothing.lib", 0, "no such file")


def test_garbled_line(tmp_path):
    p = small_with(tmp_path, "area : 2.5;", "area 2.5;")
    raises_at(p, line_of(SMALL, "area : 2.5;"), "cannot parse the statement 'area 2.5;'")


def test_garbled_line_no_semicolon(tmp_path):
    p = small_with(tmp_path, "max_transition : 1.5;", "max_transition : 1.5")
    raises_at(p, line_of(SMALL, "max_transition"), "cannot parse the statement")


def test_unbalanced_brace_unclosed(tmp_path):
    p = write(tmp_path, SMALL.rstrip()[:-1])               # the library's closing brace removed
    raises_at(p, 2, "unbalanced braces: group library (small)")


def test_unbalanced_brace_extra(tmp_path):
    p = small_with(tmp_path, "    /* a second comment */\n  }\n", "    /* a second comment */\n  }\n  }\n")
    # the extra brace closes the library early; the error shows at its own closing brace
    closed = line_of(SMALL, "/* a second comment */") + 2
    raises_at(p, SMALL.count("\n") + 1,
              f"unbalanced braces: '}}' with no group open; the library group closed at line {closed}")


def test_bad_number_attribute(tmp_path):
    p = small_with(tmp_path, "area : 2.5;", "area : 2.5x;")
    raises_at(p, line_of(SMALL, "area : 2.5;"), "area : '2.5x' is not a number")


def test_bad_number_in_table(tmp_path):
    p = small_with(tmp_path, '"4, 5, 6"', '"4, 5q, 6"')
    raises_at(p, line_of(SMALL, '"4, 5, 6"'), "cell_rise values: '5q' is not a number")


@pytest.mark.parametrize("word", ["nan", "inf", "1_0"])
def test_words_float_takes_are_not_numbers(tmp_path, word):
    p = small_with(tmp_path, '"4, 5, 6"', f'"4, {word}, 6"')
    raises_at(p, line_of(SMALL, '"4, 5, 6"'), f"'{word}' is not a number")


def test_values_row_of_wrong_length(tmp_path):
    p = small_with(tmp_path, '"4, 5, 6"', '"4, 5"')
    raises_at(p, line_of(SMALL, 'values ("1, 2, 3"'),
              "cell_rise values: rows of 3 2 values, where index_1 and index_2 ask for 2 rows of 3")


def test_values_rows_fewer_than_index_1(tmp_path):
    p = small_with(tmp_path, '"1, 2, 3", \\\n                  "4, 5, 6"', '"1, 2, 3"')
    raises_at(p, line_of(SMALL, 'values ("1, 2, 3"'), "rows of 3 values, where index_1")


def test_one_dimensional_values_of_wrong_length(tmp_path):
    p = small_with(tmp_path, 'values ("0.1, -0.2, 3e-1")', 'values ("0.1, -0.2")')
    raises_at(p, line_of(SMALL, 'values ("0.1, -0.2, 3e-1")'), "2 values, where index_1 asks for 3")

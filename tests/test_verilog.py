# ============================================================================
# test_verilog.py    Verilog models written from Liberty
# ============================================================================

import copy
import shutil

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import characterise, liberty, logic, netlist, spice, verilog

from conftest import ROOT
from test_characterise import copy_inputs

CASES = ROOT / "tests" / "cases"
SCHEMATIC = netlist.Subcircuit("fast", ["A", "Y", "VDD", "VSS"], {"A": "I", "Y": "O"}, [])


@pytest.fixture(scope="module")
def fast():
    return liberty.read(CASES / "small.lib").child("cell", "fast")


def test_module_of_an_inverter(fast):
    text = "\n".join(verilog.module("fast", fast, SCHEMATIC.ports, SCHEMATIC.directions))
    assert "module fast (A, Y);" in text
    assert "buf" not in text
    # the not of a bare pin drives the output directly
    assert "not (Y, A);" in text
    assert "(A -=> Y) = (0.020, 0.021);" in text


@pytest.mark.parametrize("text, lines", [
    ("A", ["buf (Y, A);"]),
    ("A | B | C", ["or (Y, A, B, C);"]),
    ("!(A & B) | C", ["and (net_1, A, B);", "not (net_0, net_1);", "or (Y, net_0, C);"]),
    ("A ^ !B", ["not (net_0, B);", "xor (Y, A, net_0);"]),
])
def test_gates_follow_the_function(text, lines):
    assert verilog.gates(logic.parse(text), "Y", []) == lines


def test_missing_function_or_table_fails(fast):
    broken = copy.deepcopy(fast)
    del broken.child("pin", "Y").attributes["function"]
    with pytest.raises(verilog.VerilogError, match="no function"):
        verilog.module("fast", broken, SCHEMATIC.ports, SCHEMATIC.directions)
    broken = copy.deepcopy(fast)
    timing = broken.child("pin", "Y").children("timing")[0]
    timing.groups = [group for group in timing.groups if group.kind != "cell_fall"]
    with pytest.raises(verilog.VerilogError, match="no cell_fall"):
        verilog.module("fast", broken, SCHEMATIC.ports, SCHEMATIC.directions)


def test_arc_from_an_unknown_pin_fails(fast):
    broken = copy.deepcopy(fast)
    broken.child("pin", "Y").children("timing")[0].attributes["related_pin"] = "B"
    with pytest.raises(verilog.VerilogError, match="unknown pin"):
        verilog.module("fast", broken, SCHEMATIC.ports, SCHEMATIC.directions)


# ----------------------------------------------------------------------------
# Liberty against the function table
# ----------------------------------------------------------------------------

def verilog_build(tmp_path, library):
    """ted_or4err's inputs, with library recorded as the typical Liberty that characterise wrote."""
    build = copy_inputs(tmp_path / "build", ["ted_or4err"], records=["tt"])
    corner = spice.load_corners(characterise.CORNERS)["tt"]
    path = liberty.library_path(build, corner)
    path.parent.mkdir()
    shutil.copy(library, path)
    record = liberty.record_path(build, corner)
    record.parent.mkdir()
    record.write_text(liberty.record_text(build, corner, ["ted_or4err"], path.read_text()))
    return build


@pytest.mark.parametrize("case, message", [
    ("ted_or4err_without_b_arc.lib", "missing B (positive_unate), extra none"),
    ("ted_or4err_and_function.lib", "differs from the function table's A|B|C|D"),
])
def test_liberty_that_differs_from_the_function_table_stops(tmp_path, capsys, case, message):
    build = verilog_build(tmp_path, CASES / case)
    assert cli.main(["verilog", "ted_or4err", "--build", str(build)]) == 1
    assert message in capsys.readouterr().err
    assert not (build / "verilog").exists()


def test_liberty_of_this_build_matches_the_function_table(tmp_path):
    build = verilog_build(tmp_path, ROOT / "build" / "lib" / "ted_tt_1p20V_25C.lib")
    assert cli.main(["verilog", "ted_or4err", "--build", str(build)]) == 0
    assert "(B +=> X)" in (build / "verilog" / "ted_or4err.v").read_text()


def test_extra_arc_or_wrong_sense_stops(tmp_path):
    group = liberty.read(CASES / "ted_or4err_and_function.lib").child("cell", "ted_or4err")
    group.child("pin", "X").attributes["function"] = "(A|B|C|D)"
    function = logic.Function("ted_or4err", list("ABCD"), {"X": logic.parse("A|B|C")})
    with pytest.raises(verilog.VerilogError, match="differs from the function table"):
        verilog.check_against("ted_or4err", group, function, "case")
    function = logic.Function("ted_or4err", list("ABCD"), {"X": logic.parse("A|B|C|D")})
    verilog.check_against("ted_or4err", group, function, "case")
    group.child("pin", "X").children("timing")[0].attributes["timing_sense"] = "negative_unate"
    with pytest.raises(verilog.VerilogError, match="missing A .positive_unate., "
                                                   "extra A .negative_unate."):
        verilog.check_against("ted_or4err", group, function, "case")

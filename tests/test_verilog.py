# ============================================================================
# test_verilog.py    Verilog models written from Liberty
# ============================================================================

import copy

import pytest

from ibslicegen import liberty, logic, netlist, verilog

from conftest import ROOT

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

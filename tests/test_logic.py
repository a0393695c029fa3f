# ============================================================================
# test_logic.py    cell functions, sensitising states and senses
# ============================================================================

import pytest

from ibslicegen import logic

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def truth(text, names):
    tree = logic.parse(text)
    rows = []
    for state in logic.Function("cell", names, {}).states():
        rows.append(int(logic.evaluate(tree, state)))
    return rows


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

def test_precedence_is_not_and_xor_or():
    # A | B & C is A | (B & C); !A ^ B is (!A) ^ B
    assert truth("A | B & C", ["A", "B", "C"]) == [0, 0, 0, 1, 1, 1, 1, 1]
    assert truth("!A ^ B", ["A", "B"]) == [1, 0, 0, 1]
    assert truth("!(A & B)", ["A", "B"]) == [1, 1, 1, 0]


def test_liberty_text_keeps_the_meaning():
    for text in ("A | B | C | D", "!(A & B) | C", "(A | B) & !C", "A ^ (B | C)"):
        tree = logic.parse(text)
        again = logic.parse(logic.liberty_text(tree))
        names = logic.pins(tree)
        for state in logic.Function("cell", names, {}).states():
            assert logic.evaluate(tree, state) == logic.evaluate(again, state)


@pytest.mark.parametrize("text", ["", "A |", "| A", "(A | B", "A B", "A + B", "A & )", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


# ----------------------------------------------------------------------------
# Senses
# ----------------------------------------------------------------------------

def test_or4_has_one_side_state_per_pin():
    function = logic.Function("or4", "ABCD", {"X": logic.parse("A | B | C | D")})
    arcs = function.arcs()
    assert [arc[1] for arc in arcs] == list("ABCD")
    for _, pin, unate, states in arcs:
        assert unate == "positive_unate"
        assert states == [({name: 0 for name in "ABCD" if name != pin}, "positive")]


def test_senses_of_nand_and_xor():
    nand = logic.Function("nand", "AB", {"Y": logic.parse("!(A & B)")})
    assert {arc[1]: arc[2] for arc in nand.arcs()} == {"A": "negative_unate",
                                                      "B": "negative_unate"}
    xor = logic.Function("xor", "AB", {"Y": logic.parse("A ^ B")})
    _, _, unate, states = xor.arcs()[0]
    assert unate == "non_unate"
    assert [sense for _, sense in states] == ["positive", "negative"]


def test_when_text():
    assert logic.when_text({"A": 1, "B": 0, "C": 1}) == "A&!B&C"


# ----------------------------------------------------------------------------
# Function table
# ----------------------------------------------------------------------------

def test_library_table_loads_every_built_cell():
    table = ROOT / "cells" / "functions.toml"
    assert logic.load(table, "ted_or4err", list("ABCD"), ["X"]).arcs()
    assert logic.load(table, "ted_dly_2", ["A"], ["X"]).arcs()


@pytest.mark.parametrize("inputs, outputs, message", [
    (["A"], ["X", "Y"], "outputs are X, Y"),
    (["B"], ["X"], "not inputs of the schematic"),
    (["A", "B", "C"], ["X"], "no function of bad reads input C"),
])
def test_table_that_disagrees_with_the_schematic_fails(tmp_path, inputs, outputs, message):
    table = tmp_path / "functions.toml"
    table.write_text('[bad]\nX = "A | B"\n')
    with pytest.raises(logic.LogicError, match=message):
        logic.load(table, "bad", inputs, outputs)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.load(tmp_path / "none.toml", "ted_dly_2", ["A"], ["X"])
    with pytest.raises(logic.LogicError, match="not valid TOML"):
        logic.load(CASES / "garbled_functions.toml", "ted_dly_2", ["A"], ["X"])
    other = tmp_path / "other.toml"
    other.write_text('[ted_or4err]\nX = "A | B | C | D"\n')
    with pytest.raises(logic.LogicError, match="no functions for ted_dly_2"):
        logic.load(other, "ted_dly_2", ["A"], ["X"])

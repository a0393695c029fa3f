# ============================================================================
# test_liberty.py    Liberty reader, writer and the kit comparison
# ============================================================================

import copy

import pytest

from ibslicegen import characterise, compare, liberty, spice

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def small():
    return liberty.read(CASES / "small.lib")


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_groups_attributes_and_tables(small):
    cell = small.child("cell", "fast")
    assert cell.number("area") == 4.5
    timing = cell.child("pin", "Y").children("timing")[0]
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert liberty.table_value(timing.children("cell_rise")[0]) == 0.020
    assert liberty.table_value(timing.children("cell_fall")[0], 0.0966, 0.001) == 0.031


def test_point_off_the_index_fails(small):
    timing = small.child("cell", "fast").child("pin", "Y").children("timing")[0]
    with pytest.raises(liberty.LibertyError, match="no index point"):
        liberty.table_value(timing.children("cell_rise")[0], 0.05, 0.0234)


@pytest.mark.parametrize("text, message", [
    ("library (x) { area : 1 }", "missing ';'"),
    ("library (x) { cell (y) { area : 1; }", "ends inside"),
    ("cell (y) { area : 1; }", "no library group"),
    ("library (x) { a : 1; } extra : 2;", "text after"),
    ("library (x) { a : 1; } \x00", "cannot read"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text)


def test_missing_cell_and_attribute_fail(small, tmp_path):
    with pytest.raises(liberty.LibertyError, match="no cell slow"):
        small.child("cell", "slow")
    with pytest.raises(liberty.LibertyError, match="no cell_footprint"):
        small.child("cell", "fast").number("cell_footprint")
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read(tmp_path / "none.lib")


def test_lef_area_and_its_failures(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n  SIZE 4.32 BY 3.78 ;\nEND cell\n")
    assert liberty.lef_area(lef) == pytest.approx(16.3296)
    lef.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.lef_area(lef)
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.lef_area(tmp_path / "none.lef")


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def record():
    grid = [[0.1 + i + j / 10 for j in range(len(characterise.LOADS))]
            for i in range(len(characterise.SLEWS))]
    arc = {"output": "X", "pin": "A", "unate": "positive_unate"}
    for key in ("rise_delay", "rise_slew", "rise_energy", "fall_delay", "fall_slew",
                "fall_energy"):
        arc[key] = grid
    return {"cell": "ted_demo", "leakage": [("!A", 10.0), ("A", 30.0)], "arcs": [arc],
            "pins": {"A": {"rise_capacitance": 0.002, "fall_capacitance": 0.003,
                           "rise_capacitance_range": [0.002, 0.0025],
                           "fall_capacitance_range": [0.001, 0.004]}},
            "functions": {"X": "A"}}


MODELS = {"libs.tech/ngspice/osdi/psp103.osdi": "sha256:" + "1" * 64,
          "libs.tech/ngspice/models/cornerMOSlv.lib": "sha256:" + "2" * 64}


def test_written_library_reads_back():
    corner = spice.Corner("tt", "tt", 1.2, 25)
    text = liberty.write(corner, [record()], {"ted_demo": 4.32 * 3.78}, MODELS)
    library = liberty.parse(text)
    assert library.args == ["ted_tt_1p20V_25C"]
    cell = library.child("cell", "ted_demo")
    assert cell.number("area") == pytest.approx(16.3296)
    assert cell.number("cell_leakage_power") == 20.0
    pin = cell.child("pin", "A")
    # capacitance is the larger of rise and fall
    assert pin.number("capacitance") == 0.003
    assert "fall_capacitance_range (0.001, 0.004);" in text
    timing = cell.child("pin", "X").children("timing")[0]
    assert liberty.table_value(timing.children("cell_rise")[0]) == pytest.approx(0.2)
    assert liberty.table_value(timing.children("fall_transition")[0], 2.5074, 0.3) == \
        pytest.approx(6.7)


def test_header_lists_the_model_digests():
    text = liberty.write(spice.Corner("tt", "tt", 1.2, 25), [record()],
                         {"ted_demo": 4.32 * 3.78}, MODELS)
    header = text.split("\n */")[0].splitlines()
    assert header[-2:] == [
        " *   libs.tech/ngspice/models/cornerMOSlv.lib  sha256:" + "2" * 64,
        " *   libs.tech/ngspice/osdi/psp103.osdi        sha256:" + "1" * 64,
    ]


def test_header_without_model_digests_fails():
    with pytest.raises(liberty.LibertyError, match="no digests of the kit's model files"):
        liberty.write(spice.Corner("tt", "tt", 1.2, 25), [record()],
                      {"ted_demo": 4.32 * 3.78}, {})


# ----------------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------------

def test_figures_take_the_worst_arc_in_both_orders(small):
    cell = small.child("cell", "fast")
    found = compare.figures(cell)
    # rise 20 ps and fall 21 ps at the reference point; energy 2 + 3 fJ
    assert found["delay_ps"] == pytest.approx(21)
    assert found["energy_fj"] == pytest.approx(5)
    swapped = copy.deepcopy(cell)
    timing = swapped.child("pin", "Y").children("timing")[0]
    rise, fall = timing.children("cell_rise")[0], timing.children("cell_fall")[0]
    rise.kind, fall.kind = "cell_fall", "cell_rise"
    assert compare.figures(swapped)["delay_ps"] == pytest.approx(21)


def test_cell_without_arcs_fails(small):
    cell = copy.deepcopy(small.child("cell", "fast"))
    cell.groups = [group for group in cell.groups if group.args != ["Y"]]
    with pytest.raises(liberty.LibertyError, match="no delay of fast"):
        compare.figures(cell)

# ============================================================================
# test_second_simulation.py    Liberty entries against separate decks
# ============================================================================

import re
import subprocess

import pytest

from ibslicegen import characterise, liberty, spice

from conftest import ROOT

BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
TYPICAL = BUILD / "lib" / "ted_tt_1p20V_25C.lib"
SLOW = BUILD / "lib" / "ted_ss_1p08V_125C.lib"


def run_deck(tmp_path, deck, cell, names):
    models, osdi = spice.kit_files()
    netlist = BUILD / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"run make first: {netlist} is missing"
    text = deck.read_text().format(models=models, netlist=netlist,
                                   osdi="\npre_osdi ".join(str(path) for path in osdi))
    (tmp_path / deck.name).write_text(text)
    result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=tmp_path,
                            capture_output=True, text=True)
    pattern = rf"^({'|'.join(names)})\s*=\s*(\S+)"
    found = dict(re.findall(pattern, result.stdout, re.MULTILINE))
    assert sorted(found) == sorted(names), result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def timing(library, cell, pin):
    for group in liberty.read(library).child("cell", cell).child("pin", "X").children("timing"):
        if group.attributes.get("related_pin") == pin:
            return group
    raise AssertionError(f"{library} has no arc from {pin} of {cell}")


# ----------------------------------------------------------------------------
# Delays of ted_dly_2 at 18.6 ps and 300 fF, tt
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("point"), CASES / "ted_dly_2_point.sp",
                    "ted_dly_2", ["delay_rise", "delay_fall"])


def test_delays_at_one_grid_point_agree(measured):
    arc = timing(TYPICAL, "ted_dly_2", "A")
    rise = liberty.table_value(arc.children("cell_rise")[0], 0.0186, 0.3)
    fall = liberty.table_value(arc.children("cell_fall")[0], 0.0186, 0.3)
    # rise and fall differ by about a quarter here, so a swapped edge cannot pass
    assert abs(rise - fall) / fall > 0.15
    assert rise == pytest.approx(measured["delay_rise"] * 1e9, rel=0.02)
    assert fall == pytest.approx(measured["delay_fall"] * 1e9, rel=0.02)


# ----------------------------------------------------------------------------
# Output transitions at slow inputs and the lightest load, ss
# ----------------------------------------------------------------------------

# The output edge lasts 34 to 56 ps here while the input ramp lasts 1 to 2 ns.
SLOW_POINTS = [
    ("ted_dly_2_slow_input.sp", "ted_dly_2", "A", "rise_transition", 0.6408, 0.001),
    ("ted_or4err_slow_input.sp", "ted_or4err", "C", "fall_transition", 1.263, 0.001),
]


def test_slow_decks_are_written_for_the_ss_corner():
    corner = spice.load_corners(characterise.CORNERS)["ss"]
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.08, 125)


@pytest.mark.parametrize("deck, cell, pin, table, slew, load", SLOW_POINTS,
                         ids=[point[0].removesuffix(".sp") for point in SLOW_POINTS])
def test_output_transition_at_a_slow_input_agrees(tmp_path, deck, cell, pin, table, slew, load):
    found = run_deck(tmp_path, CASES / deck, cell, [table])[table] * 1e9
    entry = liberty.table_value(timing(SLOW, cell, pin).children(table)[0], slew, load)

    # signoff's arcs bar, 5 % or 2 ps, whichever is larger
    allowed = max(0.05 * found, 0.002)
    assert abs(entry - found) <= allowed, \
        f"{table} {entry * 1e3:.2f} ps against {found * 1e3:.2f} ps, {allowed * 1e3:.2f} ps allowed"

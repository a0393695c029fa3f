# ============================================================================
# test_second_simulation.py    Liberty delays against a separate deck
# ============================================================================

import re
import subprocess

import pytest

from ibslicegen import liberty, spice

from conftest import ROOT

BUILD = ROOT / "build"
DECK = ROOT / "tests" / "cases" / "ted_dly_2_point.sp"
TYPICAL = BUILD / "lib" / "ted_tt_1p20V_25C.lib"


def run_deck(tmp_path):
    models, osdi = spice.kit_files()
    netlist = BUILD / "extracted" / "ted_dly_2.spice"
    assert netlist.is_file(), "run make first: the extracted netlist is missing"
    text = DECK.read_text().format(models=models, netlist=netlist,
                                   osdi="\npre_osdi ".join(str(path) for path in osdi))
    (tmp_path / "point.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-n", "point.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    found = dict(re.findall(r"^(delay_rise|delay_fall)\s*=\s*(\S+)", result.stdout,
                            re.MULTILINE))
    assert sorted(found) == ["delay_fall", "delay_rise"], result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("point"))


@pytest.fixture(scope="module")
def cell():
    return liberty.read(TYPICAL).child("cell", "ted_dly_2")


def test_delays_at_one_grid_point_agree(measured, cell):
    timing = cell.child("pin", "X").children("timing")[0]
    rise = liberty.table_value(timing.children("cell_rise")[0], 0.0186, 0.3)
    fall = liberty.table_value(timing.children("cell_fall")[0], 0.0186, 0.3)
    # rise and fall differ by about a quarter here, so a swapped edge cannot pass
    assert abs(rise - fall) / fall > 0.15
    assert rise == pytest.approx(measured["delay_rise"] * 1e9, rel=0.02)
    assert fall == pytest.approx(measured["delay_fall"] * 1e9, rel=0.02)

# ============================================================================
# test_characterise.py    characteriser runs on the extracted ted_dly_2
# ============================================================================

import shutil

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import characterise, liberty, spice

from conftest import ROOT

BUILD = ROOT / "build"


@pytest.fixture
def build(tmp_path):
    """A build folder holding only what the characteriser reads for ted_dly_2."""
    for folder, suffix in (("cdl", "cdl"), ("extracted", "spice"), ("lef", "lef")):
        source = BUILD / folder / f"ted_dly_2.{suffix}"
        assert source.is_file(), f"run make first: {source} is missing"
        (tmp_path / "build" / folder).mkdir(parents=True)
        shutil.copy(source, tmp_path / "build" / folder)
    return tmp_path / "build"


def typical():
    return spice.load_corners(characterise.CORNERS)["tt"]


# ----------------------------------------------------------------------------
# Grid points
# ----------------------------------------------------------------------------

def test_ramp_is_the_slew_over_the_threshold_span():
    # 20 to 80 % of a straight ramp is 0.6 of it
    assert characterise.ramp(0.0186) == pytest.approx(31e-12)
    assert characterise.ramp(2.5074) == pytest.approx(4.179e-9)


def test_step_limits_hold_at_the_grid_corners():
    assert characterise.max_step(0.0186, 0.001) == characterise.STEP_LIMITS[0]
    assert characterise.max_step(2.5074, 0.3) == characterise.STEP_LIMITS[1]


def test_row_groups_cover_every_slew_once():
    rows = sorted(i for group in characterise.ROW_GROUPS for i in group)
    assert rows == list(range(len(characterise.SLEWS)))


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_wrong_sense_fails_in_the_pool(build, tmp_path):
    table = tmp_path / "functions.toml"
    table.write_text('[ted_dly_2]\nX = "!A"\n')
    with pytest.raises(characterise.CharacteriseError, match="X before the edge"):
        characterise.characterise(["ted_dly_2"], [typical()], build, 2, functions=table)
    assert not (build / "char" / "tt" / "ted_dly_2.json").exists()


def test_deck_that_ngspice_refuses_fails(build):
    netlist = build / "extracted" / "ted_dly_2.spice"
    netlist.write_text(netlist.read_text().replace(".subckt ted_dly_2", ".subckt other"))
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        characterise.characterise(["ted_dly_2"], [typical()], build, 2)


def test_missing_extracted_netlist_fails_and_writes_nothing(build, capsys):
    (build / "extracted" / "ted_dly_2.spice").unlink()
    assert cli.main(["characterise", "ted_dly_2", "--build", str(build)]) == 1
    assert "run signoff extract first" in capsys.readouterr().err
    assert not (build / "lib").exists()


def test_unknown_corner_fails(build, capsys):
    assert cli.main(["characterise", "ted_dly_2", "--corners", "nocorner",
                     "--build", str(build)]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Kit name and corners
# ----------------------------------------------------------------------------

def test_leakage_is_the_same_with_pdk_naming_another_kit(build, monkeypatch):
    function, jobs = characterise.cell_jobs("ted_dly_2", typical(), build)
    job = next(job for job in jobs if job.kind == "leakage")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    expected = characterise.run_leakage(job, function)["states"]
    monkeypatch.setenv("PDK", "nokit")
    assert characterise.run_leakage(job, function)["states"] == expected


def test_added_corner_reruns_only_the_characteriser(build, tmp_path):
    table = tmp_path / "corners.toml"
    shutil.copy(characterise.CORNERS, table)
    assert cli.main(["corner", "ff", "--process", "ff", "--vdd", "1.32", "--temp", "-40",
                     "--corner-table", str(table)]) == 0
    assert cli.main(["characterise", "ted_dly_2", "--corners", "ff", "--corner-table",
                     str(table), "--build", str(build)]) == 0
    assert sorted(path.name for path in (build / "lib").iterdir()) == \
        ["ted_ff_1p32V_m40C.lib"]
    fast = liberty.read(build / "lib" / "ted_ff_1p32V_m40C.lib").child("cell", "ted_dly_2")
    slow = liberty.read(BUILD / "lib" / "ted_tt_1p20V_25C.lib").child("cell", "ted_dly_2")

    def delay(cell):
        timing = cell.child("pin", "X").children("timing")[0]
        return liberty.table_value(timing.children("cell_rise")[0])

    assert fast.number("area") == slow.number("area")
    assert delay(fast) < 0.9 * delay(slow)


def test_verilog_without_the_typical_liberty_fails(build, capsys):
    assert cli.main(["verilog", "ted_dly_2", "--build", str(build)]) == 1
    assert "ted_tt_1p20V_25C.lib is missing" in capsys.readouterr().err
    assert not (build / "verilog").exists()

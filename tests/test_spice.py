# ============================================================================
# test_spice.py    corner table, kit files, ngspice runs and output tables
# ============================================================================

import tomllib

import pytest

from ibslicegen import spice

from conftest import ROOT

CORNERS = ROOT / "cells" / "corners.toml"


def table(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_are_the_specification_corners():
    locked = tomllib.loads((ROOT / "signoff" / "ted.limits.toml").read_text())["corner"]
    corners = spice.load_corners(CORNERS)
    assert sorted(corners) == sorted(row["name"] for row in locked)
    for row in locked:
        corner = corners[row["name"]]
        assert (corner.process, corner.vdd, corner.temp) == (row["process"], row["vdd"],
                                                             row["temp"])


def test_library_names_follow_the_kit():
    assert spice.Corner("tt", "tt", 1.2, 25).library() == "ted_tt_1p20V_25C"
    assert spice.Corner("ss", "ss", 1.08, 125).library() == "ted_ss_1p08V_125C"
    assert spice.Corner("ff", "ff", 1.32, -40).library() == "ted_ff_1p32V_m40C"


@pytest.mark.parametrize("text, message", [
    ("", "holds no corner"),
    ("[tt]\nprocess = \"tt\"\nvdd = 1.2\n", "exactly process, vdd and temp"),
    ("[tt]\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\nlib = \"x\"\n", "exactly"),
    ("[tt]\nprocess = \"xx\"\nvdd = 1.2\ntemp = 25\n", "process 'xx'"),
    ("[tt]\nprocess = \"tt\"\nvdd = 1.66\ntemp = 25\n", "vdd 1.66"),
    ("[tt]\nprocess = \"tt\"\nvdd = 0.49\ntemp = 25\n", "vdd 0.49"),
    ("[tt]\nprocess = \"tt\"\nvdd = \"1.2\"\ntemp = 25\n", "vdd '1.2'"),
    ("[tt]\nprocess = \"tt\"\nvdd = 1.2\ntemp = 175.5\n", "temp 175.5"),
    ("[Typical]\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n", "lower-case"),
    ("[tt\nprocess = \"tt\"\n", "not valid TOML"),
])
def test_bad_corner_table_fails(tmp_path, text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.load_corners(table(tmp_path, text))


def test_corner_values_at_the_limits_load(tmp_path):
    path = table(tmp_path, "[lo]\nprocess = \"ss\"\nvdd = 0.5\ntemp = -55\n"
                           "[hi]\nprocess = \"ff\"\nvdd = 1.65\ntemp = 175\n")
    assert sorted(spice.load_corners(path)) == ["hi", "lo"]


def test_added_corner_is_appended_and_a_bad_one_changes_nothing(tmp_path):
    path = table(tmp_path, CORNERS.read_text())
    spice.add_corner(path, "ff", "ff", 1.32, -40)
    assert spice.load_corners(path)["ff"] == spice.Corner("ff", "ff", 1.32, -40.0)
    before = path.read_text()
    with pytest.raises(spice.SpiceError, match="already has corner ff"):
        spice.add_corner(path, "ff", "ff", 1.32, -40)
    with pytest.raises(spice.SpiceError, match="vdd 3.3"):
        spice.add_corner(path, "hv", "tt", 3.3, 25)
    assert path.read_text() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["corners.toml"]


# ----------------------------------------------------------------------------
# Kit and ngspice
# ----------------------------------------------------------------------------

def test_kit_comes_from_pdk_root_and_never_from_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    models, osdi = spice.kit_files()
    assert "ihp-sg13g2" in str(models) and all("ihp-sg13g2" in str(path) for path in osdi)


def test_missing_kit_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(spice.SpiceError, match="cornerMOSlv.lib is missing"):
        spice.kit_files(tmp_path)


def test_deck_with_an_error_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 nosuchmodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* deck\n.end\n", tmp_path)


# ----------------------------------------------------------------------------
# Output tables
# ----------------------------------------------------------------------------

def test_table_is_read_by_column(tmp_path):
    path = tmp_path / "point"
    path.write_text(" time v(A) i(vdd)\n 0 0 -1e-9\n 1e-12 0.5 -2e-9\n 2e-12 1.2 -1e-9\n")
    data = spice.read_table(path, ["v(A)", "i(vdd)"])
    assert list(data["v(A)"]) == [0, 0.5, 1.2]


@pytest.mark.parametrize("text, message", [
    (" time v(A)\n 0 0\n 1 1\n", "columns"),
    (" time v(A) i(vdd)\n", "no data"),
    (" time v(A) i(vdd)\n 0 0 0\n 1 x 0\n", "unreadable"),
    (" time v(A) i(vdd)\n 0 0 0\n 1 1\n", "unequal"),
    (" time v(A) i(vdd)\n 0 0 0\n 1 nan 0\n", "non-finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "point"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(path, ["v(A)", "i(vdd)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_table(tmp_path / "point", ["v(A)"])

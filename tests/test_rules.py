# ============================================================================
# test_rules.py    rule table generator and loader tests
# ============================================================================

import pathlib
import re
import subprocess
import sys

import pytest

from ibslicegen import rules, ruletable
from ibslicegen.rules import KitError, RuleError

from conftest import kit_copy

REPO = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
TABLE = rules.DEFAULT_TABLE


def edited_table(tmp_path, name, value=None):
    # Copy the packaged table with one [rule] line removed or given a new value.
    pattern = re.compile(rf'^"{re.escape(name)}"(\s*)= .*$', re.M)
    text, count = pattern.subn("" if value is None else rf'"{name}"\1= {value}',
                               TABLE.read_text())
    assert count == 1
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def test_committed_table_matches_fresh_run(tmp_path):
    out = tmp_path / TABLE.name
    result = subprocess.run(
        [sys.executable, "-m", "ibslicegen.ruletable", "--out", str(out)],
        cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == TABLE.read_bytes()


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    out = tmp_path / "rules.toml"
    assert ruletable.main(["--out", str(out), "--kit", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_missing_kit_folder_writes_nothing(tmp_path, capsys):
    pdk = tmp_path / "pdk"
    pdk.mkdir()
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    assert ruletable.main(["--out", str(out_dir / "rules.toml"), "--pdk-root", str(pdk)]) != 0
    assert str(pdk / "ihp-sg13g2") in capsys.readouterr().err
    assert list(out_dir.iterdir()) == []


def test_missing_kit_file_writes_nothing(tmp_path, capsys):
    pdk = tmp_path / "pdk"
    (pdk / "ihp-sg13g2").mkdir(parents=True)
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    assert ruletable.main(["--out", str(out_dir / "rules.toml"), "--pdk-root", str(pdk)]) != 0
    drc_values = pdk / "ihp-sg13g2" / rules.KITS["ihp-sg13g2"]["drc_values"]
    assert str(drc_values) in capsys.readouterr().err
    assert list(out_dir.iterdir()) == []


def test_kit_root_errors(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="nokit"):
        rules.kit_root("nokit")
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "ihp-sg13g2"))):
        rules.kit_root(pdk_root=tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        rules.kit_root()


# ----------------------------------------------------------------------------
# Model files followed from the model library
# ----------------------------------------------------------------------------

MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"
INCLUDE = ".include sg13g2_moslv_mod.lib"


def edited_models(tmp_path, new):
    """A kit copy whose model library has its first include of the model file replaced."""
    pdk = kit_copy(tmp_path)
    library = pdk / "ihp-sg13g2" / rules.KITS["ihp-sg13g2"]["models"]
    text = library.read_text()
    assert INCLUDE in text
    library.unlink()
    library.write_text(text.replace(INCLUDE, new, 1))
    return pdk


def test_model_files_of_the_kit():
    files = ruletable.model_files(rules.kit_root())
    assert sorted(files) == [
        f"{MODELS}/cornerMOSlv.lib", f"{MODELS}/sg13g2_moslv_mismatch.lib",
        f"{MODELS}/sg13g2_moslv_mod.lib", f"{MODELS}/sg13g2_moslv_mod_mismatch.lib",
        f"{MODELS}/sg13g2_moslv_parm.lib", f"{MODELS}/sg13g2_moslv_stat.lib",
        f"{OSDI}/mosvar.osdi", f"{OSDI}/psp103.osdi", f"{OSDI}/psp103_nqs.osdi",
        f"{OSDI}/r3_cmc.osdi",
    ]


def test_library_call_is_followed(tmp_path):
    pdk = edited_models(tmp_path, ".LIB extra.lib mos_tt")
    extra = pdk / "ihp-sg13g2" / MODELS / "extra.lib"
    extra.write_text(".lib mos_tt\n.include sg13g2_moslv_mod.lib\n.endl mos_tt\n")
    files = ruletable.model_files(pdk / "ihp-sg13g2")
    assert files[f"{MODELS}/extra.lib"] == extra
    assert f"{MODELS}/sg13g2_moslv_parm.lib" in files


@pytest.mark.parametrize("new, message", [
    (".include sg13g2_moslv_none.lib", "cannot read kit file .*sg13g2_moslv_none.lib"),
    (".INC ../../../../../outside.lib", "outside.lib lies outside the kit"),
    (".include $PDK_ROOT/sg13g2_moslv_mod.lib", "names a variable"),
])
def test_model_file_that_cannot_be_followed_writes_nothing(tmp_path, capsys, new, message):
    pdk = edited_models(tmp_path, new)
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    assert ruletable.main(["--out", str(out_dir / "rules.toml"), "--pdk-root", str(pdk)]) != 0
    assert re.search(message, capsys.readouterr().err)
    assert list(out_dir.iterdir()) == []


def test_missing_osdi_file_writes_nothing(tmp_path, capsys):
    pdk = kit_copy(tmp_path)
    missing = pdk / "ihp-sg13g2" / OSDI / "r3_cmc.osdi"
    missing.unlink()
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    assert ruletable.main(["--out", str(out_dir / "rules.toml"), "--pdk-root", str(pdk)]) != 0
    assert f"kit file {missing} does not exist" in capsys.readouterr().err
    assert list(out_dir.iterdir()) == []


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

def test_garbled_table():
    path = CASES / "garbled_rules.toml"
    with pytest.raises(RuleError, match=re.escape(str(path))):
        rules.load(path)


def test_missing_table(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError, match=re.escape(str(path))):
        rules.load(path)


def test_missing_required_rule(tmp_path):
    path = edited_table(tmp_path, "Cnt.f")
    with pytest.raises(RuleError, match=r"lacks Cnt\.f") as caught:
        rules.load(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("value", ["0", "-0.16", '"0.16"'])
def test_bad_width(tmp_path, value):
    with pytest.raises(RuleError, match=r"M1\.a"):
        rules.load(edited_table(tmp_path, "M1.a", value))


def test_absent_rule_named():
    with pytest.raises(RuleError, match=r"lacks Gat\.zz"):
        rules.load().rule("Gat.zz")


def test_rule_values():
    table = rules.load()
    assert table.rule("Cnt.f") == 0.11
    assert table.rule("NW.f1.digibnd") == 0.24
    assert all(table.rule(name) > 0 for name in rules.REQUIRED)


@pytest.mark.parametrize("name, purpose, expected", [
    ("Activ",      "drawing",  (1, 0)),
    ("GatPoly",    "drawing",  (5, 0)),
    ("Cont",       "drawing",  (6, 0)),
    ("pSD",        "drawing",  (14, 0)),
    ("NWell",      "drawing",  (31, 0)),
    ("Metal1",     "drawing",  (8, 0)),
    ("Metal1",     "pin",      (8, 2)),
    ("Metal1",     "text",     (8, 25)),
    ("Metal2",     "drawing",  (10, 0)),
    ("prBoundary", "boundary", (189, 4)),
])
def test_layers(name, purpose, expected):
    assert rules.load().layer(name, purpose) == expected


def test_absent_layer_purpose():
    with pytest.raises(RuleError, match="pSD"):
        rules.load().layer("pSD", "pin")


def test_site_and_grid():
    table = rules.load()
    assert table.kit == "ihp-sg13g2"
    assert table.site_height == 3.78
    assert table.site_width == 0.48
    assert table.grid == 0.005
    assert table.path == TABLE


def test_routing_and_cut():
    table = rules.load()
    assert table.routing("Metal1")["pitch"] == 0.42
    assert table.cut("Via1")["enclosure_below"] == (0.01, 0.05)
    assert table.cut("Cont")["enclosure"] == (0.0, 0.05)


def test_snap():
    table = rules.load()
    assert table.snap(0.1234) == 0.125
    assert table.snap(-0.1234) == -0.125
    assert table.snap(0.1224) == 0.12
    assert table.snap(3.78) == 3.78

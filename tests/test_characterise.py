# ============================================================================
# test_characterise.py    characteriser runs on the extracted ted_dly_2
# ============================================================================

import itertools
import json
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import time

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import characterise, liberty, spice

from conftest import ROOT

BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
INPUTS = (("cdl", "cdl"), ("extracted", "spice"), ("lef", "lef"))


def copy_inputs(build, names, records=()):
    """What the characteriser reads for names, and their records at the given corners."""
    for name in names:
        for folder, suffix in INPUTS:
            source = BUILD / folder / f"{name}.{suffix}"
            assert source.is_file(), f"run make first: {source} is missing"
            (build / folder).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, build / folder)
        for corner in records:
            source = BUILD / "char" / corner / f"{name}.json"
            assert source.is_file(), f"run make first: {source} is missing"
            (build / "char" / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, build / "char" / corner)
    return build


@pytest.fixture
def build(tmp_path):
    """A build folder holding only what the characteriser reads for ted_dly_2."""
    return copy_inputs(tmp_path / "build", ["ted_dly_2"])


@pytest.fixture
def both(tmp_path):
    """Both cells, with the typical records that make wrote."""
    return copy_inputs(tmp_path / "build", ["ted_dly_2", "ted_or4err"], records=["tt"])


def typical():
    return spice.load_corners(characterise.CORNERS)["tt"]


# ----------------------------------------------------------------------------
# Grid points
# ----------------------------------------------------------------------------

def test_ramp_is_the_slew_over_the_threshold_span():
    # 20 to 80 % of a straight ramp is 0.6 of it
    assert characterise.ramp(0.0186) == pytest.approx(31e-12)
    assert characterise.ramp(2.5074) == pytest.approx(4.179e-9)


def test_step_limits_hold_just_past_each_end():
    # a hundredth of 4 ns/pF: 1 ps at 25 fF and 20 ps at 500 fF
    low, high = characterise.STEP_LIMITS
    assert characterise.max_step(0.0249) == low
    assert characterise.max_step(0.0251) > low
    assert characterise.max_step(0.499) < high
    assert characterise.max_step(0.501) == high


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_step_resolves_every_output_edge_of_the_liberty(corner):
    """Each output edge of the built Liberty, taken from 0 to 100 %, gets a hundred steps
    or the least step."""
    path = liberty.library_path(BUILD, spice.load_corners(characterise.CORNERS)[corner])
    assert path.is_file(), f"run make first: {path} is missing"
    low, high = characterise.THRESHOLDS["slew"]
    coarse = []
    for cell in liberty.read(path).children("cell"):
        arcs = [arc for pin in cell.children("pin") for arc in pin.children("timing")]
        for arc, kind in itertools.product(arcs, ("rise_transition", "fall_transition")):
            table = arc.children(kind)[0]
            for slew, load in itertools.product(characterise.SLEWS, characterise.LOADS):
                edge = liberty.table_value(table, slew, load) * 1e-9 / (high - low)
                if characterise.max_step(load) > max(characterise.STEP_LIMITS[0],
                                                     edge * characterise.STEP_SHARE):
                    coarse.append(f"{cell.args[0]} {arc.attributes['related_pin']} {kind} "
                                  f"{slew} ns {load} pF")
    assert coarse == []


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
    # a parasitic, which the device check passes over
    netlist = build / "extracted" / "ted_dly_2.spice"
    netlist.write_text(netlist.read_text().replace("Cw0 A VDD 1.2274e-16", "Cw0 A VDD {nosuch}"))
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
                     "--corner-table", str(table), "--build", str(build)]) == 0
    assert sorted(path.name for path in (build / "lib").iterdir()) == \
        ["ted_ff_1p32V_m40C.lib"]
    assert spice.load_corners(table)["ff"] == spice.Corner("ff", "ff", 1.32, -40.0)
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


# ----------------------------------------------------------------------------
# Extracted ports
# ----------------------------------------------------------------------------

def test_extracted_ports_in_another_order_stop(tmp_path, capsys):
    build = copy_inputs(tmp_path / "build", ["ted_or4err"])
    extracted = build / "extracted" / "ted_or4err.spice"
    swapped = (CASES / "ted_or4err_subckt_b_first.txt").read_text().strip()
    lines = [swapped if line.lower().startswith(".subckt ted_or4err") else line
             for line in extracted.read_text().splitlines()]
    extracted.write_text("\n".join(lines) + "\n")
    assert cli.main(["characterise", "ted_or4err", "--corners", "tt", "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert "B A C D X VDD VSS" in error and "A B C D X VDD VSS" in error
    assert not (build / "lib").exists()


# ----------------------------------------------------------------------------
# Runs for some cells
# ----------------------------------------------------------------------------

def cell_names(path):
    return sorted(group.args[0] for group in liberty.read(path).children("cell"))


def test_one_cell_run_keeps_the_other_cells(both, capsys):
    # one job at a time is the least count that --jobs takes
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build", str(both),
                     "--jobs", "1"]) == 0
    library = both / "lib" / "ted_tt_1p20V_25C.lib"
    assert cell_names(library) == ["ted_dly_2", "ted_or4err"]
    kept = liberty.read(library).child("cell", "ted_or4err")
    made = liberty.read(BUILD / "lib" / "ted_tt_1p20V_25C.lib").child("cell", "ted_or4err")
    timing = [cell.child("pin", "X").children("timing")[1] for cell in (kept, made)]
    assert liberty.table_value(timing[0].children("cell_rise")[0]) == \
        liberty.table_value(timing[1].children("cell_rise")[0])

    # progress, one line per finished run
    lines = [line for line in capsys.readouterr().out.splitlines()
             if line.startswith("characterise")]
    assert [line.split()[1:4] for line in lines] == \
        [[str(count), "of", "5"] for count in range(1, 6)]


def test_one_cell_run_without_the_other_record_stops(both, capsys):
    (both / "char" / "tt" / "ted_or4err.json").unlink()
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build", str(both)]) == 1
    assert "would lack ted_or4err" in capsys.readouterr().err
    assert not (both / "lib").exists()
    assert not (both / "char" / "tt" / "ted_dly_2").exists()


def test_one_cell_run_with_a_stale_record_stops(both, capsys):
    extracted = both / "extracted" / "ted_or4err.spice"
    extracted.write_text(extracted.read_text() + "* extracted again\n")
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build", str(both)]) == 1
    assert "another netlist" in capsys.readouterr().err
    assert not (both / "lib").exists()


@pytest.mark.parametrize("key, value, message", [
    ("models", {"libs.tech/ngspice/models/cornerMOSlv.lib": "sha256:" + "0" * 64},
     "other model files"),
    ("corner", {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27.0}, "another tt corner"),
    ("format", characterise.RECORD_FORMAT - 1, "another version of the characteriser"),
])
def test_one_cell_run_with_a_record_of_other_inputs_stops(both, capsys, key, value, message):
    path = both / "char" / "tt" / "ted_or4err.json"
    record = json.loads(path.read_text())
    record[key] = value
    path.write_text(json.dumps(characterise.seal(record)))
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build", str(both)]) == 1
    assert message in capsys.readouterr().err
    assert not (both / "lib").exists()


def test_one_cell_run_with_a_garbled_record_stops(both, capsys):
    (both / "char" / "tt" / "ted_or4err.json").write_text('{"cell": "ted_or4err",')
    assert cli.main(["characterise", "ted_dly_2", "--corners", "tt", "--build", str(both)]) == 1
    assert "not a readable record" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def ngspice_under(folder):
    found = []
    for entry in pathlib.Path("/proc").iterdir():
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and \
                    os.readlink(entry / "cwd").startswith(str(folder)):
                found.append(entry.name)
        except OSError:
            continue
    return found


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_a_signal_ends_every_run_and_writes_no_liberty(build, number):
    command = [sys.executable, "-m", "ibslicegen", "characterise", "ted_dly_2", "--build",
               str(build), "--jobs", "2"]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    try:
        # wait for the first decks, polled a bounded number of times
        for _ in range(400):
            if list((build / "char").glob("*/ted_dly_2/*/deck.sp")):
                break
            time.sleep(0.05)
        process.send_signal(number)
        _, error = process.communicate(timeout=30)
    finally:
        process.kill()
        process.wait()
    assert process.returncode == 128 + number
    assert error.splitlines() == [f"ibslicegen: stopped by {signal.Signals(number).name}; "
                                  f"no Liberty written"]
    assert not list(build.glob("lib/*.lib"))
    assert ngspice_under(build) == []


# ----------------------------------------------------------------------------
# make corner
# ----------------------------------------------------------------------------

def test_make_corner_that_fails_leaves_the_table_as_it_was(build, tmp_path):
    table = tmp_path / "corners.toml"
    shutil.copy(characterise.CORNERS, table)
    before = table.read_text()
    (build / "extracted" / "ted_dly_2.spice").unlink()
    command = ["make", "--no-print-directory", "corner", "CORNER=ff", "PROCESS=ff", "VDD=1.32",
               "TEMP=-40", f"BUILD={build}", f"CORNERS={table}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "run signoff extract first" in result.stderr
    assert table.read_text() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "corners.toml"]

# ============================================================================
# test_sizing.py    pre-layout sizing decks and their runner
# ============================================================================

import dataclasses
import importlib.util
import re
import shutil

import pytest

from ibslicegen import characterise, netlist, spice

from conftest import ROOT, change_one_byte, kit_copy

DECKS = ROOT / "benches" / "sizing"
LOG = ROOT / "tests" / "cases" / "sizing_ted_dly_2.txt"
NAMES = ["a_x_rise_sizes", "a_x_fall_sizes", "a_x_rise_slow300nm", "a_x_fall_slow300nm"]


def load_runner():
    spec = importlib.util.spec_from_file_location("sizing_run", DECKS / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_runner()


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    build = tmp_path_factory.mktemp("sizing")
    runner.make_schematics(["ted_dly_2", "ted_errlat_1", "ted_or4err"], build)
    return build


def figures(rows):
    return {(arc, edge, variant): delay for _, arc, edge, variant, delay in rows}


# ----------------------------------------------------------------------------
# Kit name
# ----------------------------------------------------------------------------

def test_deck_gives_the_same_delays_with_pdk_naming_another_kit(schematics, monkeypatch):
    deck = DECKS / "ted_dly_2.sp"
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    expected = runner.run_deck(deck, schematics)
    monkeypatch.setenv("PDK", "nokit")
    assert runner.run_deck(deck, schematics) == expected
    assert len(expected) == len(NAMES)


@pytest.mark.parametrize("root", [None, "empty"])
def test_deck_without_the_kit_fails(schematics, tmp_path, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.SizingError, match="ngspice failed"):
        runner.run_deck(DECKS / "ted_dly_2.sp", schematics)


# ----------------------------------------------------------------------------
# Altered sizes
# ----------------------------------------------------------------------------

def test_altered_slow_stages_match_a_schematic_generated_with_them(schematics, tmp_path):
    deck = DECKS / "ted_dly_2.sp"
    altered = figures(runner.run_deck(deck, schematics))
    sizes = netlist.load_sizes(ROOT / "cells" / "sizes.toml", "ted_dly_2", 1)
    text = netlist.fill_template(ROOT / "cells" / "ted_dly_2.cdl.tmpl", dict(sizes, l_slow=0.30))
    (tmp_path / "cdl").mkdir()
    (tmp_path / "cdl" / "ted_dly_2.cdl").write_text(text)
    runner.prelayout("ted_dly_2", tmp_path)
    generated = figures(runner.run_deck(deck, tmp_path))
    for edge in ("rise", "fall"):
        slow = altered[("A to X", edge, "slow300nm")]
        assert slow > 1.2 * altered[("A to X", edge, "sizes")]
        assert generated[("A to X", edge, "sizes")] == pytest.approx(slow, rel=1e-3)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def test_bench_delays_agree_with_the_characteriser(schematics, tmp_path, monkeypatch):
    bench = figures(runner.run_deck(DECKS / "ted_or4err.sp", schematics))
    rise, fall = bench[("D to X", "rise", "sizes")], bench[("D to X", "fall", "sizes")]

    # cell_jobs takes its netlist from extracted/, so the pre-layout one is put there
    build = tmp_path / "build"
    (build / "cdl").mkdir(parents=True)
    (build / "extracted").mkdir()
    shutil.copy(schematics / "cdl" / "ted_or4err.cdl", build / "cdl")
    shutil.copy(schematics / "spice" / "ted_or4err.spice", build / "extracted")
    corner = spice.load_corners(characterise.CORNERS)["tt"]
    _, jobs = characterise.cell_jobs("ted_or4err", corner, build)
    job = next(job for job in jobs if job.kind == "arc" and job.pin == "D" and 0 in job.rows)
    assert not any(value for _, value in job.side)

    # the first slew row at the bench's load only
    monkeypatch.setattr(characterise, "LOADS", (characterise.LOADS[1],))
    job = dataclasses.replace(job, rows=(0,), folder=str(tmp_path / "arc"))
    point = characterise.run_arc(job)["points"][(0, 0)]

    # rise and fall differ by about 5 %, so a swapped edge cannot pass
    assert abs(rise - fall) / fall > 0.04
    assert rise == pytest.approx(point["rise"]["delay"] * 1e3, rel=0.01)
    assert fall == pytest.approx(point["fall"]["delay"] * 1e3, rel=0.01)


# ----------------------------------------------------------------------------
# Error latch
# ----------------------------------------------------------------------------

LATCH = DECKS / "ted_errlat_1.sp"
LATCH_ARCS = [("D to Q", "rise"), ("D to Q", "fall"), ("GATE to Q", "rise"),
              ("GATE to Q", "fall"), ("RESETB to Q", "fall")]
LATCH_CHECKS = [("GATE to Q", "rise", "afterclear"), ("RESETB to Q", "fall", "gatehigh"),
                ("RESETB to Q", "rise", "gatehigh")]
D_RISE_TRIGGER = 0.5155       # ns, 50 % point of the first D edge


def latch_deck(tmp_path, windows, *changes):
    """The latch deck cut after a number of windows, with text replaced."""
    text = LATCH.read_text()
    cut = text.find(f"* Window {windows + 1},")
    if cut > 0:
        text = text[:cut] + ".endc\n\n.end\n"
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    deck = tmp_path / "ted_errlat_1.sp"
    deck.write_text(text)
    return deck


def latch_build(schematics, tmp_path, cdl):
    build = tmp_path / "build"
    (build / "cdl").mkdir(parents=True)
    (build / "cdl" / "ted_errlat_1.cdl").write_text(cdl)
    runner.prelayout("ted_errlat_1", build)
    return build


def rewired(text, device, position, net=None):
    """The schematic with one terminal of a device moved to net, or the device left out."""
    def change(match):
        if net is None:
            return ""
        words = match.group(0).split()
        words[position] = net
        return " ".join(words) + "\n"
    text, count = re.subn(rf"^{device} .*\n", change, text, flags=re.MULTILINE)
    assert count == 1
    return text


def test_latch_deck_gives_every_arc_at_both_loads_and_every_check(schematics):
    found = figures(runner.run_deck(LATCH, schematics))
    expected = {(arc, edge, variant) for arc, edge in LATCH_ARCS
                for variant in ("sizes", "load2ff")} | set(LATCH_CHECKS)
    assert set(found) == expected
    for arc, edge in LATCH_ARCS:
        assert found[(arc, edge, "load2ff")] < found[(arc, edge, "sizes")]


@pytest.mark.parametrize("device, position, net, message", [
    # input PMOS of the transmission gate on while GATE is low, so D reaches Q before
    # GATE rises in window 3
    ("MP1", 2, "VSS", r"gate_q_rise_sizes is -[0-9.]+e-10, not a delay"),
    # reset NMOS of the NAND always on, so a stored 1 holds Q high against RESET_B in
    # window 4
    ("MN3", 2, "VDD", "measure +resetb_q_fall_sizes"),
    # no reset PMOS, so RESET_B low leaves Q high in window 4
    ("MP3", None, None, "measure +resetb_q_fall_sizes"),
])
def test_latch_fault_fails_the_deck(schematics, tmp_path, device, position, net, message):
    good = (schematics / "cdl" / "ted_errlat_1.cdl").read_text()
    build = latch_build(schematics, tmp_path, rewired(good, device, position, net))
    with pytest.raises(runner.SizingError, match=message):
        runner.run_deck(LATCH, build)


def test_latch_window_that_ends_before_its_edge_fails(schematics, tmp_path):
    rise = figures(runner.run_deck(latch_deck(tmp_path, 1), schematics))
    edge = D_RISE_TRIGGER + rise[("D to Q", "rise", "sizes")] / 1000
    stop = "tran 1p 1.1n 0 1p"
    late = latch_deck(tmp_path, 1, (stop, f"tran 1p {edge + 0.005:.4f}n 0 1p"))
    assert figures(runner.run_deck(late, schematics)) == pytest.approx(rise, rel=1e-3)
    early = latch_deck(tmp_path, 1, (stop, f"tran 1p {edge - 0.005:.4f}n 0 1p"))
    with pytest.raises(runner.SizingError, match="measure +d_q_rise_sizes"):
        runner.run_deck(early, schematics)


def test_latch_window_that_opens_before_an_earlier_edge_fails(schematics, tmp_path):
    found = figures(runner.run_deck(latch_deck(tmp_path, 3), schematics))
    edge = D_RISE_TRIGGER + found[("D to Q", "rise", "sizes")] / 1000
    opening = "targ v(q_load)  val=0.6 rise=1 td=2.8n"
    after = latch_deck(tmp_path, 3, (opening, opening.replace("2.8n", f"{edge + 0.005:.4f}n")))
    assert figures(runner.run_deck(after, schematics)) == pytest.approx(found, rel=1e-3)
    before = latch_deck(tmp_path, 3, (opening, opening.replace("2.8n", f"{edge - 0.005:.4f}n")))
    with pytest.raises(runner.SizingError, match=r"gate_q_rise_sizes is -[0-9.]+e-09"):
        runner.run_deck(before, schematics)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def test_measures_are_read_in_ps():
    found = runner.measures(LOG.read_text(), NAMES, LOG)
    assert found == pytest.approx({"a_x_rise_sizes": 198.0277, "a_x_fall_sizes": 198.1485,
                                   "a_x_rise_slow300nm": 275.3294,
                                   "a_x_fall_slow300nm": 283.0908})


FALL = "a_x_fall_sizes      =  1.981485e-10 targ=  2.546649e-09 trig=  2.348500e-09\n"


@pytest.mark.parametrize("old, new, message", [
    ("1.981485e-10", "1.98l485e-10", "unreadable value"),
    ("1.981485e-10", "nan", "not a delay"),
    ("1.981485e-10", "-1.981485e-10", "not a delay"),
    (FALL, "", "no figure for a_x_fall_sizes"),
    (FALL, FALL.replace("=  1.98", "= failed 1.98"), "no figure for a_x_fall_sizes"),
    (FALL, FALL + FALL, "printed twice"),
])
def test_garbled_or_missing_measure_fails(old, new, message):
    text = LOG.read_text()
    assert old in text
    with pytest.raises(runner.SizingError, match=message):
        runner.measures(text.replace(old, new), NAMES, LOG)


@pytest.mark.parametrize("text, message", [
    ("* deck\n.control\ntran 1p 1n\n.endc\n.end\n", "measures nothing"),
    ("* deck\n.control\nmeas tran a_rise trig v(A) val=0.6 rise=1\n.endc\n", "pin_output"),
    ("* deck\n.control\nmeas tran a_x_up_sizes trig v(A) val=0.6 rise=1\n.endc\n", "pin_output"),
])
def test_deck_without_proper_measures_fails(text, message):
    with pytest.raises(runner.SizingError, match=message):
        runner.declared(text, "deck.sp")


def test_measure_that_is_never_met_fails(tmp_path, capsys):
    text = (DECKS / "ted_dly_2.sp").read_text()
    unmet = text.replace("fall=1 targ v(X) val=0.6 fall=1", "fall=1 targ v(X) val=1.3 fall=1", 1)
    assert unmet != text
    deck = tmp_path / "ted_dly_2.sp"
    deck.write_text(unmet)
    assert runner.main([str(deck), "--build", str(tmp_path / "build")]) == 1
    captured = capsys.readouterr()
    assert "a_x_fall_sizes" in captured.err and captured.out == ""


# ----------------------------------------------------------------------------
# Missing decks, schematics and tools
# ----------------------------------------------------------------------------

def test_missing_deck_fails_and_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    assert runner.main([str(tmp_path / "ted_dly_2.sp"), "--build", str(build)]) == 1
    assert "ted_dly_2.sp is missing" in capsys.readouterr().err
    assert not build.exists()


def test_deck_of_a_cell_without_a_template_fails(tmp_path, capsys):
    deck = tmp_path / "nocell.sp"
    shutil.copy(DECKS / "ted_dly_2.sp", deck)
    assert runner.main([str(deck), "--build", str(tmp_path / "build")]) == 1
    assert "no schematic template for nocell" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(runner.SizingError, match="ted_dly_2.cdl is missing"):
        runner.prelayout("ted_dly_2", tmp_path)
    with pytest.raises(runner.SizingError, match="include file"):
        runner.run_deck(DECKS / "ted_dly_2.sp", tmp_path)


def test_changed_model_file_stops_the_runner(tmp_path, monkeypatch, capsys):
    pdk = kit_copy(tmp_path)
    changed = pdk / "ihp-sg13g2" / spice.MODELS
    change_one_byte(changed)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    build = tmp_path / "build"
    assert runner.main(["--build", str(build)]) == 1
    assert f"kit file {changed} differs" in capsys.readouterr().err
    assert not build.exists()


def test_missing_ngspice_fails(schematics, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.SizingError, match="not on PATH"):
        runner.run_deck(DECKS / "ted_dly_2.sp", schematics)

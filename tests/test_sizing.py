# ============================================================================
# test_sizing.py    pre-layout sizing decks and their runner
# ============================================================================

import dataclasses
import importlib.util
import re
import shutil
import subprocess

import pytest

from ibslicegen import characterise, netlist, spice

from conftest import ROOT, change_one_byte, kit_copy

DECKS = ROOT / "benches" / "sizing"
CASES = ROOT / "tests" / "cases"
LOG = CASES / "sizing_ted_dly_2.txt"
NAMES = ["a_x_rise_sizes", "a_x_fall_sizes", "a_x_rise_slow300nm", "a_x_fall_slow300nm"]


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_module("sizing_run", DECKS / "run.py")
detector = load_module("sizing_detector", DECKS / "detector.py")


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    build = tmp_path_factory.mktemp("sizing")
    runner.make_schematics(["ted_dfrbp_1", "ted_dly_2", "ted_errlat_1", "ted_or4err"], build)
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
    stop = "tran 1p 1.1n 0 5p"
    late = latch_deck(tmp_path, 1, (stop, f"tran 1p {edge + 0.005:.4f}n 0 5p"))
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
# Double-sampling flop
# ----------------------------------------------------------------------------

FLOP = DECKS / "ted_dfrbp_1.sp"
FLOP_LOG = ROOT / "tests" / "cases" / "sizing_ted_dfrbp_1.txt"
FLOP_DELAYS = [("CLK to Q", "rise"), ("CLK to Q", "fall"), ("CLK to QN", "rise"),
               ("CLK to QN", "fall")]


@pytest.fixture(scope="module")
def flop_rows(schematics):
    return runner.run_deck(FLOP, schematics)


def test_flop_deck_gives_the_delays_and_meets_every_check(flop_rows):
    found = figures(flop_rows)
    for arc, edge in FLOP_DELAYS:
        assert 150 < found[(arc, edge, "sizes")] < 350
    levels = [key for key in found if key[1] in runner.LEVELS]
    assert len(levels) == 21
    assert ("ERR at STROBE", "high", "held") in levels
    assert ("MASTER at RESETB", "low", "clkhigh") in levels
    assert ("SHADOW at RESETB", "low", "clkdhigh") in levels


def test_flop_bisection_deck_agrees_with_the_sizing_deck(flop_rows, schematics):
    values = detector.run_edge(detector.ON_TIME, detector.STROBE, schematics, "agree")
    sizing = figures(flop_rows)[("CLK to Q", "rise", "sizes")]
    assert values[detector.Q_DELAY] == pytest.approx(sizing, rel=0.01)
    assert values[detector.ERR] < 0.1 * runner.VDD


@pytest.mark.parametrize("device, position, net, message", [
    # STROBE never reaches the flag, so ERR follows the XNOR and falls once the master
    # takes the late value in cycle 10
    ("MN29", 2, "VSS", r"strobe_err_high_held = 0\.[0-9]+ V, not above"),
    # no reset PMOS on the shadow, so RESET_B leaves the stored 1 in it while CLKD is
    # high in cycle 6
    ("MP20", None, None, r"resetb_shadow_low_clkdhigh = 1\.[0-9]+ V, not below"),
])
def test_flop_fault_fails_the_deck(schematics, tmp_path, device, position, net, message):
    good = (schematics / "cdl" / "ted_dfrbp_1.cdl").read_text()
    build = tmp_path / "build"
    (build / "cdl").mkdir(parents=True)
    (build / "cdl" / "ted_dfrbp_1.cdl").write_text(rewired(good, device, position, net))
    runner.prelayout("ted_dfrbp_1", build)
    with pytest.raises(runner.SizingError, match=message):
        runner.run_deck(FLOP, build)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="for the edge whose Q is first past the limit, slave_b is near "
                   "its midpoint when STROBE rises one output-stage delay ahead of the limit, "
                   "and the set-reset latch of ERR does not set")
def test_detector_catches_the_late_q_edge(schematics, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(schematics / "spice", build / "spice")
    rows, limit, problems = detector.sweep(build)
    assert problems == []


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

FLOP_NAMES = [line.split("=")[0].strip() for line in FLOP_LOG.read_text().splitlines()
              if "=" in line and not line.startswith("No.")]
HELD = "strobe_err_high_held=  1.195557e+00\n"


def test_levels_are_read_in_volts_beside_delays():
    found = runner.measures(FLOP_LOG.read_text(), FLOP_NAMES, FLOP_LOG)
    assert found["clk_q_rise_sizes"] == pytest.approx(249.9912)
    assert found["strobe_err_high_held"] == pytest.approx(1.195557)
    assert found["resetb_master_low_clklow"] == pytest.approx(8.378125e-05)
    assert list(found) == FLOP_NAMES


@pytest.mark.parametrize("old, new, message", [
    (HELD, HELD.replace("1.195557e+00", "1.19S557e+00"), "unreadable value"),
    (HELD, HELD.replace("1.195557e+00", "nan"), "not a level"),
    (HELD, "", "no figure for strobe_err_high_held"),
    (HELD, HELD + HELD, "printed twice"),
    # a level printed like a delay, and a delay printed like a level
    (HELD, HELD.replace("\n", " targ=  4.8e-08 trig=  4.7e-08\n"),
     "no figure for strobe_err_high_held"),
    ("clk_q_rise_sizes    =  2.499912e-10 targ=  1.265491e-09 trig=  1.015500e-09\n",
     "clk_q_rise_sizes    =  2.499912e-10\n", "no figure for clk_q_rise_sizes"),
])
def test_garbled_or_missing_level_fails(old, new, message):
    text = FLOP_LOG.read_text()
    assert old in text
    with pytest.raises(runner.SizingError, match=message):
        runner.measures(text.replace(old, new), FLOP_NAMES, FLOP_LOG)


def test_minimum_with_its_time_is_read_as_a_level():
    log = "clk_same_low_edge   =  1.188e+00 at=  1.2e-09\n"
    assert runner.measures(log, ["clk_same_low_edge"], "log") == {"clk_same_low_edge": 1.188}


@pytest.mark.parametrize("name, value, passes", [
    ("strobe_err_low_x", 0.119, True),
    ("strobe_err_low_x", 0.121, False),
    ("strobe_err_high_x", 1.081, True),
    ("strobe_err_high_x", 1.079, False),
    ("clk_q_rise_x", 0.05, True),
])
def test_level_just_past_its_limit_fails(name, value, passes):
    assert (runner.judge({name: value}) == []) == passes


def test_every_failed_level_is_named():
    failed = runner.judge({"a_b_low_one": 0.5, "a_b_high_two": 1.19, "a_b_high_three": 0.2})
    assert [line.split()[0] for line in failed] == ["a_b_low_one", "a_b_high_three"]


def test_table_gives_levels_in_volts_and_delays_in_ps():
    text = runner.table([("ted_dfrbp_1", "CLK to Q", "rise", "sizes", 249.99),
                         ("ted_dfrbp_1", "ERR at STROBE", "high", "held", 1.1956)])
    assert text.splitlines()[1].endswith("250.0 ps")
    assert text.splitlines()[2].endswith("1.196 V")


# ----------------------------------------------------------------------------
# Bisection of the late-Q edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("late_err, earlier_err, problems", [
    (1.081, 0.119, 0),
    (1.079, 0.119, 1),
    (1.081, 0.121, 1),
    (0.0, 1.2, 2),
])
def test_verdict_just_past_each_limit(late_err, earlier_err, problems):
    assert len(detector.verdict(late_err, earlier_err)) == problems


def model_run(boundary, err_from, lead=40.0):
    """A stand-in for ngspice: Q 250 ps on time, pushed out near a setup boundary, with
    slave_b falling lead ps ahead of Q."""
    def run(arrival, strobe, build, index, deck):
        if arrival <= boundary:
            delay = 5250.0
        else:
            delay = 250.0 + 2000.0 / (arrival - boundary)
        err = 1.2 if arrival < err_from else 0.0
        return {detector.Q_DELAY: delay, detector.ERR: err, detector.SAME: 1.2,
                detector.MASTER: 1.2, detector.SLAVE_B: delay - lead}
    return run


@pytest.mark.parametrize("err_from, problems", [
    # the late edge is near 195 ps, so ERR reaches it and not the edge at 245 ps
    (220.0, 0),
    # ERR only where Q never comes, as in the template
    (130.0, 1),
    # ERR also 50 ps ahead of the late edge
    (260.0, 1),
])
def test_sweep_finds_the_late_edge_and_judges_err(tmp_path, err_from, problems):
    rows, limit, found = detector.sweep(tmp_path, steps=8, run=model_run(130.0, err_from))
    assert rows[0][0] == "on time"
    assert limit == pytest.approx(1.1 * rows[0][3][detector.Q_DELAY])
    what, late, strobe, values = rows[-1]
    assert what == "late edge"
    assert strobe == pytest.approx(rows[0][3][detector.SLAVE_B] + (limit - rows[0][3][detector.Q_DELAY]) / 2)
    assert values[detector.Q_DELAY] > limit
    assert late < 130.0 + 2000 / (limit - 250.0) <= late + 500 / 2 ** 8
    assert [row[0] for row in rows].count("bisection") == 8 + 2
    assert rows[-2][1] == pytest.approx(late + 50.0)
    assert len(found) == problems


@pytest.mark.parametrize("lead", [0.0, -5.0, 300.0])
def test_slave_b_not_ahead_of_q_fails(tmp_path, lead):
    with pytest.raises(detector.DetectorError, match="not ahead of Q"):
        detector.sweep(tmp_path, run=model_run(130.0, 220.0, lead))


def test_sweep_without_a_late_bound_fails(tmp_path):
    with pytest.raises(detector.DetectorError, match="nothing is bracketed"):
        detector.sweep(tmp_path, run=model_run(-100.0, 0.0))


@pytest.mark.parametrize("text, message", [
    (".param arrival = 1p\n", "one .param strobe"),
    (".param arrival = 1p\n.param strobe = 2p\n.param strobe = 3p\n", "one .param strobe"),
    (".param strobe = 2p\n", "one .param arrival"),
])
def test_deck_without_its_parameters_fails(text, message):
    with pytest.raises(detector.DetectorError, match=message):
        detector.deck_for(text, 100.0, 275.0, "deck.sp")


def test_bisection_deck_without_a_measure_fails(tmp_path):
    deck = tmp_path / "ted_dfrbp_1.sp"
    text = detector.DECK.read_text()
    line = "meas tran strobe_err_high_edge find v(ERR)         at=3.39n\n"
    assert line in text
    deck.write_text(text.replace(line, ""))
    with pytest.raises(detector.DetectorError, match="no measure strobe_err_high_edge"):
        detector.run_edge(100.0, 275.0, tmp_path, 0, deck)
    with pytest.raises(detector.DetectorError, match="is missing"):
        detector.run_edge(100.0, 275.0, tmp_path, 0, tmp_path / "none.sp")


def test_bisection_with_garbled_output_fails(tmp_path, monkeypatch):
    def garbled(text, folder):
        return ("clk_q_rise_edge = 2.5e-10 targ= 1e-09 trig= 1e-09\n"
                "clk_slaveb_fall_edge = 1.5e-10 targ= 1e-09 trig= 1e-09\n"
                "strobe_err_high_edge = x\n")
    monkeypatch.setattr(detector.spice, "run", garbled)
    with pytest.raises(detector.DetectorError, match="unreadable value"):
        detector.run_edge(100.0, 275.0, tmp_path, 0)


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
    ("* deck\n.control\nmeas tran a_x_middle_v find v(X) at=1n\n.endc\n", "pin_output"),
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
# Extracted netlists
# ----------------------------------------------------------------------------

EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def extracted_dly():
    path = EXTRACTED / "ted_dly_2.spice"
    if not path.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/ted.toml", "ted_dly_2"],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return path


def test_extracted_run_leaves_out_the_altered_devices(extracted_dly, tmp_path, capsys):
    build = tmp_path / "build"
    assert runner.main([str(DECKS / "ted_dly_2.sp"), "--build", str(build),
                        "--extracted", str(extracted_dly.parent)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("ted_dly_2.sp: Slow stages at L 0.30 um left out, as it alters "
                        "devices by name")
    assert lines[1] == f"netlists: extracted, {extracted_dly.parent}/CELL.spice"
    assert [line.split()[-4:-2] for line in lines[3:]] == [["rise", "sizes"], ["fall", "sizes"]]
    copied = (build / "spice" / "ted_dly_2.spice").read_text()
    assert copied.endswith(extracted_dly.read_text())


def test_missing_extracted_netlist_fails_with_one_line(tmp_path, capsys):
    build = tmp_path / "build"
    assert runner.main([str(DECKS / "ted_dly_2.sp"), "--build", str(build),
                        "--extracted", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"sizing: extracted netlist {tmp_path}/ted_dly_2.spice is missing\n"
    assert not build.exists()


def test_extracted_ports_in_another_order_fail_with_one_line(tmp_path, capsys):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(CASES / "ted_dly_2_ports_swapped.spice", folder / "ted_dly_2.spice")
    build = tmp_path / "build"
    assert runner.main([str(DECKS / "ted_dly_2.sp"), "--build", str(build),
                        "--extracted", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == (f"sizing: {folder}/ted_dly_2.spice lists the ports of ted_dly_2 as "
                            f"X A VDD VSS, but its schematic as A X VDD VSS\n")
    assert not (build / "ted_dly_2").exists()


def test_extracted_ports_in_the_schematic_order_pass(schematics, tmp_path):
    (tmp_path / "cdl").mkdir()
    shutil.copy(schematics / "cdl" / "ted_dly_2.cdl", tmp_path / "cdl")
    source = tmp_path / "ted_dly_2.spice"
    source.write_text((CASES / "ted_dly_2_ports_swapped.spice").read_text()
                      .replace("ted_dly_2 X A VDD VSS", "ted_dly_2 A X VDD VSS"))
    target = runner.use_extracted("ted_dly_2", tmp_path, tmp_path)
    assert target == tmp_path / "spice" / "ted_dly_2.spice"
    assert target.read_text().endswith(source.read_text())


ALTERED = """\
title
vsrc A 0 0
.control
* ----------------------------------------------------------------------------
* Plain
* ----------------------------------------------------------------------------
alter @vsrc[dc] = 1
meas tran a_x_rise_plain trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
* ----------------------------------------------------------------------------
* Wider
* ----------------------------------------------------------------------------
alter @n.xdut.xmn1.nsg13_lv_nmos[w] = 1u
meas tran a_x_rise_wider trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1
* ----------------------------------------------------------------------------
* Last
* ----------------------------------------------------------------------------
meas tran a_x_fall_last trig v(A) val=0.6 fall=1 targ v(X) val=0.6 fall=1
.endc
.end
"""


def test_sections_altering_devices_are_left_out():
    text, dropped = runner.without_device_alters(ALTERED, "deck")
    assert dropped == ["Wider"]
    assert runner.declared(text, "deck") == ["a_x_rise_plain", "a_x_fall_last"]
    assert "@vsrc[dc]" in text and text.endswith(".endc\n.end\n")
    plain = ALTERED.replace("@n.xdut.xmn1.nsg13_lv_nmos[w]", "@vsrc[ac]")
    assert runner.without_device_alters(plain, "deck") == (plain, [])


@pytest.mark.parametrize("text, message", [
    (ALTERED.replace(".control\n", ".control\nalter @n.xdut.xmn0.nsg13_lv_nmos[w] = 1u\n"),
     "ahead of its first ruled section"),
    (ALTERED.replace(".endc\n", ""), "exactly one .control block"),
    (ALTERED.replace(".control\n", ""), "exactly one .control block"),
    (ALTERED + ".control\n.endc\n", "exactly one .control block"),
])
def test_deck_that_cannot_be_cut_fails(text, message):
    with pytest.raises(runner.SizingError, match=message):
        runner.without_device_alters(text, "deck")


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


@pytest.mark.parametrize("under", ["", "sub"])
def test_build_on_a_file_fails_with_one_line(tmp_path, capsys, under):
    taken = tmp_path / "taken.txt"
    taken.write_text("kept\n")
    build = taken / under if under else taken
    assert runner.main(["--build", str(build)]) == 1
    assert detector.main(["--build", str(build)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    prefixes = [line.split(": --build ")[0] for line in captured.err.splitlines()]
    assert prefixes == ["sizing", "detector"], captured.err
    assert str(taken) in captured.err and "is a file, not a folder" in captured.err
    assert taken.read_text() == "kept\n"


def test_deck_that_is_a_folder_fails(tmp_path, capsys):
    assert runner.main([str(tmp_path), "--build", str(tmp_path / "build")]) == 1
    assert capsys.readouterr().err == f"sizing: deck {tmp_path} is a folder, not a file\n"


def test_paths_just_inside_pass(tmp_path):
    assert runner.folder_path(tmp_path / "new" / "deeper", "--build") == \
        tmp_path / "new" / "deeper"
    assert runner.folder_path(tmp_path, "--build") == tmp_path
    (tmp_path / "deck.sp").write_text("* deck\n")
    assert runner.file_path(tmp_path / "deck.sp", "deck") == tmp_path / "deck.sp"
    with pytest.raises(runner.SizingError, match="is missing"):
        runner.file_path(tmp_path / "other.sp", "deck")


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

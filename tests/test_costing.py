# ============================================================================
# test_costing.py    costing draft of ted_dfrbp_1 and its runner
# ============================================================================

import importlib.util
import re

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import flow, netlist, placement

from conftest import ROOT

BENCH = ROOT / "benches" / "costing"
CASES = ROOT / "tests" / "cases"
PORTS = ["D", "CLK", "CLKD", "RESET_B", "Q", "Q_N", "ERR", "VDD", "VSS"]


def load_runner():
    spec = importlib.util.spec_from_file_location("costing_run", BENCH / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_runner()


def cell_with(changes, cell="ted_dfrbp_1_draft"):
    sizes = dict(netlist.load_sizes(runner.SIZES, cell, 1), **changes)
    text = netlist.fill_template(runner.TEMPLATES / f"{cell}.cdl.tmpl", sizes)
    return netlist.parse_cdl(text, cell)[cell]


# ----------------------------------------------------------------------------
# Templates and sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", runner.VARIANTS)
def test_template_passes_the_schematic_checks(cell):
    text, subcircuit = runner.filled(cell)
    assert subcircuit.ports == PORTS
    assert runner.limit_problems(subcircuit) == []


def test_variant_is_the_draft_without_its_detector():
    text, full = runner.filled("ted_dfrbp_1_draft")
    _, variant = runner.filled("ted_dfrbp_1_nodetector")
    detector = {name for title, names in runner.sections(text, "draft")
                if title.startswith("Detector") for name in names}
    kept = [device for device in full.transistors if device.name not in detector]
    rewired = [device.__class__(**{**device.__dict__,
                                   "source": "VSS" if device.source == "err_foot"
                                   else device.source})
               for device in kept]
    assert rewired == variant.transistors


@pytest.mark.parametrize("name", ["ted_dfrbp_1_nodetector", "ted_dfrbp_1_headerstrobe"])
def test_variant_sizes_are_those_of_the_draft(name):
    full = netlist.load_sizes(runner.SIZES, "ted_dfrbp_1_draft", 1)
    variant = netlist.load_sizes(runner.SIZES, name, 1)
    assert variant == {key: full[key] for key in variant}


def test_header_strobe_variant_is_the_draft_without_its_strobe_delay():
    _, full = runner.filled("ted_dfrbp_1_draft")
    _, variant = runner.filled("ted_dfrbp_1_headerstrobe")
    delay = {"MN27", "MP27", "MN45", "MP45", "MN28", "MP28"}
    assert {device.gate for device in full.transistors if device.name in delay} == \
        {"clk_b", "delay_1", "delay_2"}

    def renamed(device):
        fields = {key: ("STROBE" if value == "strobe" else value)
                  for key, value in device.__dict__.items()}
        return device.__class__(**fields)

    assert [renamed(d) for d in full.transistors if d.name not in delay] == variant.transistors
    assert variant.ports == full.ports[:4] + ["STROBE"] + full.ports[4:]


# ----------------------------------------------------------------------------
# Layout limits
# ----------------------------------------------------------------------------

def test_clocked_devices_are_gates_and_their_series_partners():
    names = runner.clocked(cell_with({}))
    assert {"MN4", "MP4", "MN5", "MP5", "MN10", "MP10", "MN13", "MN14"} <= names
    assert not {"MN8", "MN9", "MP9", "MN15", "MP15", "MN11", "MN23"} & names


@pytest.mark.parametrize("key, inside, past, message", [
    ("wn_out", 0.96, 0.965, "widest NMOS limit"),
    ("wp_out", 1.24, 1.245, "widest PMOS limit"),
    ("wn_tg", 0.56, 0.565, "clocked NMOS limit"),
    ("wp_tg", 0.98, 0.985, "clocked PMOS limit"),
    ("wn_in", 0.56, 0.565, "clocked NMOS limit"),
    ("wn_delay", 0.15, 0.145, "under 0.15 um"),
    ("l_delay", 0.36, 0.365, "outside 0.13 to 0.36 um"),
    ("l_min", 0.13, 0.125, "outside 0.13 to 0.36 um"),
    ("wn_err", 0.40, 0.402, "off the 5 nm grid"),
])
def test_limit_just_past_fails(key, inside, past, message):
    assert runner.limit_problems(cell_with({key: inside})) == []
    problems = runner.limit_problems(cell_with({key: past}))
    assert problems and all(message in line for line in problems)


def test_off_grid_size_stops_the_schematic(tmp_path):
    sizes = tmp_path / "sizes.toml"
    table = runner.SIZES.read_text().replace("wn_err     = 0.40", "wn_err     = 0.402", 1)
    sizes.write_text(table)
    with pytest.raises(runner.CostingError, match="grid"):
        runner.filled("ted_dfrbp_1_draft", sizes=sizes)


# ----------------------------------------------------------------------------
# Pairs and sections
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pairs, nmos, pmos", [
    ("ted_dfrbp_1_draft", 47, 47, 43),
    ("ted_dfrbp_1_nodetector", 28, 28, 28),
])
def test_pair_counts(cell, pairs, nmos, pmos):
    text, subcircuit = runner.filled(cell)
    rows = runner.costing(subcircuit, text, cell)
    assert sum(row.pairs for row in rows) == pairs
    assert (sum(row.nmos for row in rows), sum(row.pmos for row in rows)) == (nmos, pmos)


LONE = """.SUBCKT lone A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* ----------------------------------------------------------------------------
* Only
* ----------------------------------------------------------------------------
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
M{side}1 Y A {rail} {rail} sg13_lv_{kind} m=1 w=0.3u l=0.13u ng=1
.ENDS
"""


@pytest.mark.parametrize("side, kind, rail", [("N", "nmos", "VSS"), ("P", "pmos", "VDD")])
def test_lone_device_counts_as_one_pair_on_either_side(side, kind, rail):
    text = LONE.format(side=side, kind=kind, rail=rail)
    cell = netlist.parse_cdl(text)["lone"]
    rows = runner.costing(cell, text, "lone")
    assert [row.pairs for row in rows] == [2]
    table = runner.costing_table("lone", rows, cell)
    assert "least columns, any NMOS beside any PMOS: 2" in table


def test_column_across_two_sections_fails():
    text = (CASES / "ted_dfrbp_1_split_column.cdl").read_text()
    cell = netlist.parse_cdl(text)["split"]
    with pytest.raises(runner.CostingError, match="column 0 lies in two sections"):
        runner.costing(cell, text, "split")


@pytest.mark.parametrize("text, message", [
    ("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1\n", "before any section"),
    ("* ----------------------------------------------------------------------------\n"
     "* Open\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1\n", "not closed"),
    ("* nothing\n", "no ruled section"),
])
def test_garbled_sections_fail(text, message):
    with pytest.raises(runner.CostingError, match=message):
        runner.sections(text, "case")


def test_device_outside_the_column_names_fails():
    text = LONE.format(side="N", kind="nmos", rail="VSS").replace("MN1 ", "MX1 ")
    cell = netlist.parse_cdl(text.replace("MX1 ", "MN1 "))["lone"]
    cell.transistors[-1] = cell.transistors[-1].__class__(
        **{**cell.transistors[-1].__dict__, "name": "MNX"})
    with pytest.raises(runner.CostingError, match="not MNk or MPk"):
        runner.costing(cell, text, "lone")


# ----------------------------------------------------------------------------
# Placement by the cost command
# ----------------------------------------------------------------------------

COSTED = cli.costing_templates()
DRAFT_TEMPLATE = runner.TEMPLATES / "ted_dfrbp_1_draft.cdl.tmpl"


def test_every_costing_template_is_costed():
    assert set(COSTED) == {"ted_dfrbp_1_draft", "ted_dfrbp_1_headerstrobe",
                           "ted_dfrbp_1_nodetector"}


@pytest.mark.parametrize("name", COSTED)
def test_cost_command_places_the_template(name, capsys):
    assert cli.main(["cost", name]) == 0
    assert re.match(rf"{name}: \d+ sites \(", capsys.readouterr().out)


def merged_detector(tmp_path):
    """The draft with its three detector sections under the first title alone."""
    text = DRAFT_TEMPLATE.read_text()
    for title in ("Detector sampling latch, transparent while the strobe is low",
                  "Detector comparator and keeper"):
        ruled = re.search(rf"^\* -+\n\* {title}\n\* -+\n", text, re.MULTILINE)
        text = text[:ruled.start()] + text[ruled.end():]
    (tmp_path / DRAFT_TEMPLATE.name).write_text(text)
    return tmp_path / DRAFT_TEMPLATE.name


def test_section_over_the_limit_names_template_and_section(tmp_path):
    path = merged_detector(tmp_path)
    with pytest.raises(flow.FlowError) as caught:
        flow.cost("ted_dfrbp_1_draft", folder=tmp_path)
    message = str(caught.value)
    assert message.startswith(f"{path}, section \"Detector of a slowly settling master, "
                              f"strobe delay\": a section of 20 gate columns, MN27 to MP44,")
    assert "\n" not in message


@pytest.mark.parametrize("limit, fails", [(7, True), (8, False)])
def test_section_just_past_the_limit_fails(monkeypatch, limit, fails):
    monkeypatch.setattr(placement, "MAX_PAIRS", limit)
    if fails:
        with pytest.raises(flow.FlowError, match='section "Slave latch, transparent while CLK '
                                                 'is high": a section of 8 gate columns'):
            flow.cost("ted_dfrbp_1_nodetector")
    else:
        assert flow.cost("ted_dfrbp_1_nodetector")["columns"] == 29


def test_section_title_of_a_device():
    text = DRAFT_TEMPLATE.read_text()
    assert flow.section_title(text, "MN44") == "Detector comparator and keeper"
    assert flow.section_title(text, "MN0") == "Clock phases"
    assert flow.section_title("MN0 Y A VSS VSS nmos\n" + text, "MN0") is None
    assert flow.section_title(text, "MN99") is None


# ----------------------------------------------------------------------------
# Deck and measures
# ----------------------------------------------------------------------------

DECK_TEXT = runner.DECK.read_text()


def test_deck_takes_the_variant_in_both_lines():
    text = runner.deck_for(DECK_TEXT, "ted_dfrbp_1_nodetector", "deck")
    assert ".include ../spice/ted_dfrbp_1_nodetector.spice" in text
    assert re.search(r"^xdut .* ted_dfrbp_1_nodetector$", text, re.MULTILINE)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".include ../spice/ted_dfrbp_1_draft.spice", ""),
    lambda text: text.replace("VSS ted_dfrbp_1_draft\n", "VSS other\n"),
    lambda text: text + ".include ../spice/ted_dfrbp_1_draft.spice\n",
])
def test_deck_without_one_marked_line_fails(change):
    with pytest.raises(runner.CostingError, match="exactly one"):
        runner.deck_for(change(DECK_TEXT), "ted_dfrbp_1_draft", "deck")


@pytest.mark.parametrize("deck", [runner.DECK, runner.DETECTOR_DECK, runner.ENERGY_DECK,
                                  runner.KIT_DECK])
def test_deck_never_reads_pdk(deck):
    text = deck.read_text()
    assert "$PDK/" not in text and "$PDK_ROOT/ihp-sg13g2/" in text


def test_detector_deck_runs_on_the_draft_with_its_detector_only():
    assert runner.DECKS == {
        "ted_dfrbp_1_draft": (runner.DECK, runner.DETECTOR_DECK, runner.ENERGY_DECK),
        "ted_dfrbp_1_nodetector": (runner.DECK, runner.ENERGY_DECK)}


NAMES = ["q_low", "q_high", "clk_q_rise_delay", "idle_zero_energy"]
LOG = ("q_low               =  1.000000e-03\n"
       "q_high              =  1.190000e+00\n"
       "clk_q_rise_delay    =  2.500000e-10 targ=  6.2e-09 trig=  6.0e-09\n"
       "idle_zero_energy    =  5.233000e-14 from=  5.9e-09 to=  1.09e-08\n")


def test_measures_are_read():
    values = runner.measures(LOG, NAMES, "log")
    assert values == pytest.approx({"q_low": 0.001, "q_high": 1.19, "clk_q_rise_delay": 250.0,
                                    "idle_zero_energy": 52.33})
    assert runner.judge(values) == []


@pytest.mark.parametrize("log, message", [
    (LOG.replace("q_high              =  1.190000e+00\n", ""), "no figure for q_high"),
    (LOG.replace("1.190000e+00", "failed"), "unreadable value"),
    (LOG.replace("1.190000e+00", "nan"), "q_high is nan"),
    (LOG + "q_low = 2.0e-03\n", "printed twice"),
    ("", "no figure"),
])
def test_missing_or_garbled_measure_fails(log, message):
    with pytest.raises(runner.CostingError, match=message):
        runner.measures(log, NAMES, "log")


@pytest.mark.parametrize("name, value, fails", [
    ("q_low", 0.119, False), ("q_low", 0.121, True),
    ("q_high", 1.081, False), ("q_high", 1.079, True),
    ("clk_q_rise_delay", 0.1, False), ("clk_q_rise_delay", -5.0, True),
    ("idle_zero_energy", 0.01, False), ("idle_zero_energy", -0.01, True),
])
def test_judge_just_past_each_rule(name, value, fails):
    assert bool(runner.judge({name: value})) == fails


@pytest.mark.parametrize("text, message", [
    ("meas tran q_value find v(Q) at=1n\n", "ends in none of"),
    ("meas tran q_low find v(Q) at=1n\nmeas tran q_low find v(Q) at=2n\n", "twice"),
    ("* nothing\n", "measures nothing"),
])
def test_bad_declarations_fail(text, message):
    with pytest.raises(runner.CostingError, match=message):
        runner.declared(text, "deck")


# ----------------------------------------------------------------------------
# Idle clock energy beside the kit flop
# ----------------------------------------------------------------------------

KIT = {"idle_zero_energy": 20.0, "idle_one_energy": 25.0, "kit_q_high": 1.2}


def test_energy_ratios_per_state():
    table = runner.energy_ratios({"draft": {"idle_zero_energy": 50.0,
                                            "idle_one_energy": 40.0}}, KIT)
    assert re.search(r"draft\s+one\s+40.00\s+25.00\s+1.60", table)
    assert re.search(r"draft\s+zero\s+50.00\s+20.00\s+2.50", table)


@pytest.mark.parametrize("draft, kit, message", [
    ({"idle_zero_energy": 50.0}, KIT, "no figure idle_one_energy"),
    ({"idle_zero_energy": 50.0, "idle_one_energy": 40.0}, dict(KIT, idle_one_energy=0.0),
     "not an energy drawn"),
])
def test_energy_ratio_without_a_figure_fails(draft, kit, message):
    with pytest.raises(runner.CostingError, match=message):
        runner.energy_ratios({"draft": draft}, kit)


def test_kit_schematic_is_copied_with_x_calls(tmp_path):
    target = runner.kit_schematic(tmp_path)
    text = target.read_text()
    assert ".SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS" in text
    assert not re.search(r"^M", text, re.MULTILINE)
    assert len(re.findall(r"^XM", text, re.MULTILINE)) == 34


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("* nothing\n", "holds 0 subcircuits"),
    (".SUBCKT sg13g2_dfrbp_1 Q VDD VSS\nMN0 Q Q VSS VSS nfet w=1u l=1u\n.ENDS\n",
     "unknown device model"),
])
def test_missing_or_garbled_kit_schematic_fails(tmp_path, text, message):
    source = tmp_path / "kit.cdl"
    if text is not None:
        source.write_text(text)
    with pytest.raises(runner.CostingError, match=message):
        runner.kit_schematic(tmp_path / "build", source)


# ----------------------------------------------------------------------------
# Pre-layout run
# ----------------------------------------------------------------------------

def test_draft_works_before_layout(tmp_path):
    text, _ = runner.filled("ted_dfrbp_1_draft")
    runner.write_schematic("ted_dfrbp_1_draft", text, tmp_path)
    values = runner.run_variant("ted_dfrbp_1_draft", tmp_path)
    assert runner.judge(values) == []
    assert 150 < values["clk_q_rise_delay"] < 400
    assert 150 < values["clk_q_fall_delay"] < 400


def test_detector_flags_late_q_and_no_early_one(tmp_path):
    text, _ = runner.filled("ted_dfrbp_1_draft")
    runner.write_schematic("ted_dfrbp_1_draft", text, tmp_path)
    values = runner.run_variant("ted_dfrbp_1_draft", tmp_path, runner.DETECTOR_DECK)
    assert runner.judge(values) == []
    for late, early in (("late_50_fall_delay", "early_200_fall_delay"),
                        ("late_100_rise_delay", "early_200_rise_delay")):
        assert values[late] > 1.1 * values[early]


@pytest.mark.parametrize("under", ["", "sub"])
def test_build_on_a_file_fails_with_one_line(tmp_path, capsys, under):
    taken = tmp_path / "taken.txt"
    taken.write_text("kept\n")
    build = taken / under if under else taken
    assert runner.main(["ted_dfrbp_1_nodetector", "--build", str(build)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"costing: --build {build} ")
    assert len(captured.err.splitlines()) == 1
    assert taken.read_text() == "kept\n"


def test_run_without_the_kit_fails(tmp_path, monkeypatch):
    text, _ = runner.filled("ted_dfrbp_1_nodetector")
    runner.write_schematic("ted_dfrbp_1_nodetector", text, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.CostingError, match="ngspice failed"):
        runner.run_variant("ted_dfrbp_1_nodetector", tmp_path)

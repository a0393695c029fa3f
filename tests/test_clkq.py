# ============================================================================
# test_clkq.py    clock-to-Q bench beside the kit flop
# ============================================================================

import importlib.util
import re
import subprocess

import pytest

from ibslicegen import characterise, liberty, rules, spice

from conftest import ROOT

BENCH = ROOT / "benches" / "clkq"

# Agreement of the extracted kit flop with the kit's typical Liberty: each
# edge within 10 %, and rise over fall within 10 % of the table's ratio. The
# flop runs 9.3 % fast on Q rising and 4.6 % on Q falling, which puts rise
# over fall 5.0 % low. Swapped edges would put rise 14 % and the split 15 %
# off, so the split bound catches them with a margin the edge bound lacks.
EDGE_BOUND = 0.10
SPLIT_BOUND = 0.10

STAND_IN = """\
* ted_dfrbp_1 stand-in: the kit flop behind the ports of ted_dfrbp_1
.subckt ted_dfrbp_1 D CLK CLKD RESET_B STROBE Q Q_N ERR VDD VSS
xflop Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
rerr ERR VSS 1meg
.ends
"""


def load_runner():
    spec = importlib.util.spec_from_file_location("clkq_run", BENCH / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_runner()


def against_liberty(measured, table):
    """Lines for every edge, and the split of the two, outside the bounds."""
    problems = []
    for edge, deviation in runner.deviations(measured, table).items():
        if not abs(deviation) <= EDGE_BOUND:
            problems.append(f"{edge}: {measured[edge]:.1f} ps is {deviation:+.1%} off "
                            f"the table's {table[edge]:.1f} ps")
    split = (measured["rise"] / measured["fall"]) / (table["rise"] / table["fall"]) - 1
    if not abs(split) <= SPLIT_BOUND:
        problems.append(f"rise over fall is {split:+.1%} off the table's")
    return problems


def signoff_files(folder, process="tt", vdd=1.2, temp=25):
    """A header like the one signoff writes, and the stand-in netlist."""
    models, _ = spice.kit_files()
    header = folder / "header.spice"
    header.write_text(f"* {process}\n.lib {models} mos_{process}\n.temp {temp:g}\n"
                      f".param vdd={vdd:g}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(STAND_IN)
    return {"SIGNOFF_CORNER": process, "SIGNOFF_VDD": f"{vdd:g}",
            "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}


@pytest.fixture(scope="module")
def kit_netlist():
    if not runner.KIT_NETLIST.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/ted.toml", runner.KIT_CELL],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return runner.KIT_NETLIST


@pytest.fixture(scope="module")
def stand_in_run(kit_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("clkq")
    bench = runner.settings(signoff_files(folder))
    return runner.run(bench, kit_netlist)


def log_with(changes=(), dropped=()):
    values = {}
    for prefix in runner.PREFIX.values():
        values.update({f"{prefix}_rise_delay": "2.3e-10", f"{prefix}_fall_delay": "2.1e-10",
                       f"{prefix}_zero_energy": "2.4e-14", f"{prefix}_one_energy": "2.4e-14"})
        for name, _, level in runner.levels(prefix, 1.2):
            values[name] = f"{level:g}"
    values.update(dict(changes))
    return "\n".join(f"{name} = {value} from= 0 to= 1" for name, value in values.items()
                     if name not in dropped)


# ----------------------------------------------------------------------------
# Kit flop against the kit's Liberty
# ----------------------------------------------------------------------------

def kit_table():
    return runner.liberty_clock_to_q(rules.kit_root() / runner.KIT_LIBRARY)


def test_kit_liberty_uses_the_characteriser_thresholds():
    library = liberty.read(rules.kit_root() / runner.KIT_LIBRARY)
    low, high = characterise.THRESHOLDS["slew"]
    for edge in ("rise", "fall"):
        assert library.number(f"slew_lower_threshold_pct_{edge}") == low * 100
        assert library.number(f"slew_upper_threshold_pct_{edge}") == high * 100
        assert library.number(f"input_threshold_pct_{edge}") == \
            characterise.THRESHOLDS["delay"] * 100
    assert library.number("slew_derate_from_library") == 1


def test_deck_ramps_are_the_characteriser_ramp(tmp_path):
    files = signoff_files(tmp_path)
    bench = runner.settings(files)
    ports = runner.PORTS
    text = runner.deck(bench, ports[runner.CELL], ports[runner.KIT_CELL], tmp_path / "kit.spice")
    edge = f"{characterise.ramp(0.0186) * 1e12:.6g}p"
    assert edge == "31p"
    assert len(re.findall(rf"pulse\(0 1\.2 \S+ {edge} {edge} 2469p 5000p\)", text)) == 4
    assert "cq_ted q_ted 0 23.4f" in text and "cq_kit q_kit 0 23.4f" in text


def test_kit_flop_meets_its_liberty(stand_in_run):
    measured = {edge: stand_in_run[f"{runner.KIT_CELL}_{edge}_ps"] for edge in ("rise", "fall")}
    assert against_liberty(measured, kit_table()) == []


def test_stand_in_is_the_kit_flop_itself(stand_in_run):
    for edge in ("rise", "fall"):
        assert stand_in_run[f"ratio_dfrbp_{edge}"] == pytest.approx(1, abs=1e-3)
    for state in ("zero", "one"):
        assert stand_in_run[f"clock_energy_ratio_{state}"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("change", ["swapped", "rise doubled", "fall doubled", "both doubled",
                                    "both halved"])
def test_comparison_fails_swapped_or_scaled_delays(change):
    table = kit_table()
    measured = {"rise": table["rise"] * 0.907, "fall": table["fall"] * 0.954}
    assert against_liberty(measured, table) == []
    if change == "swapped":
        measured = {"rise": measured["fall"], "fall": measured["rise"]}
    else:
        factor = 0.5 if change == "both halved" else 2
        edges = ("rise", "fall") if change.startswith("both") else (change.split()[0],)
        measured = {edge: value * (factor if edge in edges else 1)
                    for edge, value in measured.items()}
    assert against_liberty(measured, table) != []


@pytest.mark.parametrize("scale, passes", [(1.099, True), (1.101, False),
                                           (0.901, True), (0.899, False)])
def test_edge_bound_just_inside_and_past(scale, passes):
    table = {"rise": 250.0, "fall": 220.0}
    measured = {edge: value * scale for edge, value in table.items()}
    assert (against_liberty(measured, table) == []) == passes


@pytest.mark.parametrize("split, passes", [(1.099, True), (1.101, False),
                                           (0.901, True), (0.899, False)])
def test_split_bound_just_inside_and_past(split, passes):
    table = {"rise": 250.0, "fall": 220.0}
    measured = {"rise": 250.0 * split ** 0.5, "fall": 220.0 / split ** 0.5}
    problems = against_liberty(measured, table)
    assert not any(line.startswith(("rise:", "fall:")) for line in problems)
    assert (problems == []) == passes


def test_liberty_without_the_arc_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text('library (kit) {\n  cell (sg13g2_dfrbp_1) {\n    pin (Q) {\n'
                    '      direction : "output";\n    }\n  }\n}\n')
    with pytest.raises(runner.BenchError, match="0 rising CLK to Q arcs"):
        runner.liberty_clock_to_q(path)


# ----------------------------------------------------------------------------
# Figures from the ngspice log
# ----------------------------------------------------------------------------

def test_printout_gives_the_ratio_once_per_edge(stand_in_run):
    lines = runner.printout(stand_in_run).splitlines()
    assert [line for line in lines if line.startswith("ratio_dfrbp =")] == \
        [f"ratio_dfrbp = {stand_in_run['ratio_dfrbp_rise']:.4f}",
         f"ratio_dfrbp = {stand_in_run['ratio_dfrbp_fall']:.4f}"]
    assert all(re.fullmatch(r"\w+ = -?[0-9.]+", line) for line in lines)


@pytest.mark.parametrize("ted, kit", [(("3e-10", "1e-10"), ("2e-10", "2e-10")),
                                      (("1e-10", "3e-10"), ("2e-10", "2e-10"))])
def test_ratio_takes_each_edge_of_both_flops(ted, kit):
    found = runner.figures(log_with({"ted_rise_delay": ted[0], "ted_fall_delay": ted[1],
                                     "kit_rise_delay": kit[0], "kit_fall_delay": kit[1]}),
                           1.2)
    assert found["ratio_dfrbp_rise"] == pytest.approx(float(ted[0]) / float(kit[0]))
    assert found["ratio_dfrbp_fall"] == pytest.approx(float(ted[1]) / float(kit[1]))


@pytest.mark.parametrize("ted, kit", [("3e-14", "1e-14"), ("1e-14", "3e-14")])
def test_energy_ratio_takes_both_flops(ted, kit):
    found = runner.figures(log_with({"ted_one_energy": ted, "kit_one_energy": kit}), 1.2)
    assert found["clock_energy_ratio_one"] == pytest.approx(float(ted) / float(kit))
    assert found["clock_energy_ratio_zero"] == pytest.approx(1)
    assert found["ted_dfrbp_1_clock_one_fj"] == pytest.approx(float(ted) * 1e15)


@pytest.mark.parametrize("changes, dropped, message", [
    ({"kit_fall_delay": "failed"}, (), "unreadable value"),
    ({"ted_rise_delay": "2.1e-10garbage"}, (), "unreadable value"),
    ({}, ("kit_rise_delay",), "no figure for kit_rise_delay"),
    ({}, ("ted_zero_energy",), "no figure for ted_zero_energy"),
    ({"ted_fall_delay": "0"}, (), "is 0 ps"),
    ({"kit_rise_delay": "-2e-10"}, (), "is -200 ps"),
    ({"kit_zero_energy": "-1e-15"}, (), "not an energy drawn"),
    ({"ted_one_energy": "nan"}, (), "is nan"),
    ({"kit_q_one_end": "1.07"}, (), "Q of kit is 1.070 V"),
    ({"ted_q_fall_after": "0.13"}, (), "Q of ted is 0.130 V"),
])
def test_garbled_or_missing_measure_fails(changes, dropped, message):
    with pytest.raises(runner.BenchError, match=re.escape(message)):
        runner.figures(log_with(changes, dropped), 1.2)


def test_level_just_inside_passes():
    found = runner.figures(log_with({"kit_q_one_end": "1.081", "ted_q_fall_after": "0.119"}),
                           1.2)
    assert found["ratio_dfrbp_rise"] == pytest.approx(1)


def test_measure_printed_twice_fails():
    text = log_with() + "\nkit_rise_delay = 2.2e-10"
    with pytest.raises(runner.BenchError, match="printed twice"):
        runner.figures(text, 1.2)


def test_ngspice_output_without_figures_fails():
    with pytest.raises(runner.BenchError, match="no figure for"):
        runner.figures("Note: no compatibility mode selected!\n\x00\x1b[0m garbled\n", 1.2)


# ----------------------------------------------------------------------------
# Inputs of the bench
# ----------------------------------------------------------------------------

def test_missing_kit_netlist_fails_with_its_message(tmp_path, capsys):
    files = signoff_files(tmp_path)
    code = runner.main(["--kit-netlist", str(tmp_path / "sg13g2_dfrbp_1.spice")], files)
    error = capsys.readouterr()
    assert code == 1
    assert error.out == ""
    assert "the extracted kit flop" in error.err and "is missing" in error.err
    assert "signoff extract signoff/ted.toml sg13g2_dfrbp_1" in error.err
    assert not (tmp_path / "run").exists()


KIT_STAND_IN = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n"


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "--kit-netlist"])
def test_path_of_the_wrong_kind_fails_with_one_line(tmp_path, capsys, name):
    files = signoff_files(tmp_path)
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT_STAND_IN)
    (tmp_path / "taken.txt").write_text("kept\n")
    wrong = tmp_path / "taken.txt" if name == "SIGNOFF_DIR" else tmp_path
    if name == "--kit-netlist":
        kit = wrong
    else:
        files[name] = str(wrong)
    assert runner.main(["--kit-netlist", str(kit)], files) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.splitlines()) == 1
    kind = "file, not a folder" if name == "SIGNOFF_DIR" else "folder, not a file"
    assert f"{wrong} is a {kind}" in captured.err
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_VDD", "SIGNOFF_CORNER"])
def test_bench_outside_signoff_fails(tmp_path, capsys, name):
    files = signoff_files(tmp_path)
    del files[name]
    assert runner.main([], files) == 1
    assert f"{name} not set" in capsys.readouterr().err


@pytest.mark.parametrize("vdd, message", [("1.2V", "is not a number"), ("0.49", "outside")])
def test_bad_supply_fails(tmp_path, vdd, message):
    files = signoff_files(tmp_path)
    files["SIGNOFF_VDD"] = vdd
    with pytest.raises(runner.BenchError, match=message):
        runner.settings(files)


def test_ports_are_wired_by_name_in_any_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ted_dfrbp_1 Q Q_N ERR D CLK\n+ CLKD RESET_B STROBE VDD VSS\n"
                    "rerr ERR VSS 1meg\n.ends\n")
    ports = runner.subckt_ports(path, "ted_dfrbp_1")
    assert runner.instance("ted_dfrbp_1", ports, "ted") == \
        "xted q_ted q_n_ted err_ted d clk_ted clkd_ted reset_b strobe_ted vdd_ted vss_ted " \
        "ted_dfrbp_1"


@pytest.mark.parametrize("text, message", [
    (".subckt ted_dfrbp_1 D CLK CLKD RESET_B Q Q_N ERR VDD VSS\n.ends\n", "expected"),
    (".subckt ted_dfrbp_1_draft D CLK CLKD RESET_B STROBE Q Q_N ERR VDD VSS\n.ends\n",
     "0 subcircuits"),
    (STAND_IN + STAND_IN, "2 subcircuits"),
])
def test_wrong_cell_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(runner.BenchError, match=message):
        runner.subckt_ports(path, "ted_dfrbp_1")


def test_failed_simulation_exits_non_zero(kit_netlist, tmp_path, capsys):
    files = signoff_files(tmp_path)
    (tmp_path / "cells.spice").write_text(STAND_IN.replace("sg13g2_dfrbp_1", "no_such_cell"))
    assert runner.main(["--kit-netlist", str(kit_netlist)], files) == 1
    assert "ngspice failed" in capsys.readouterr().err

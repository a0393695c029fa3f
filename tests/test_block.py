# ============================================================================
# test_block.py    row cells and figures of the routed block
# ============================================================================

import json

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import block

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "ted.toml"
RUN = ROOT / "build" / "block" / "ted_pipe_soft"
TOP = "ted_pipe_soft"


# ----------------------------------------------------------------------------
# Row cells of the configuration
# ----------------------------------------------------------------------------

def test_row_cells_are_the_library_of_the_configuration():
    assert sorted(block.row_cells(CONFIG)) == sorted(cli.library_cells())


def test_a_cell_that_is_not_a_row_cell_is_left_out(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('[library]\ncells = ["ted_a", "ted_b"]\n'
                      '[[cell]]\nname = "ted_b"\nrow = false\n')
    assert block.row_cells(config) == ["ted_a"]


@pytest.mark.parametrize("text", ['[library\ncells = ["ted_a"]\n', '[library]\ncells = []\n',
                                  'name = "lib"\n', 'library = 3\n', '[library]\ncells = [3]\n',
                                  'cell = 3\n[library]\ncells = ["ted_a"]\n'])
def test_a_garbled_or_empty_configuration_fails(tmp_path, text):
    config = tmp_path / "lib.toml"
    config.write_text(text)
    with pytest.raises(block.BlockError, match="lib.toml"):
        block.row_cells(config)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(block.BlockError, match="nothing.toml"):
        block.row_cells(tmp_path / "nothing.toml")


# ----------------------------------------------------------------------------
# Instances of the netlist
# ----------------------------------------------------------------------------

def test_escaped_and_plain_instances_are_counted():
    counts = block.instances(CASES / "block_netlist.v", TOP)
    assert counts == {"ted_dly_2": 1, "sg13g2_dfrbp_1": 1, "ted_or4err": 2, "sg13g2_fill_1": 1}


def test_a_netlist_with_every_row_cell_passes():
    counts = block.check_row_cells(CASES / "block_netlist.v", TOP, ["ted_dly_2", "ted_or4err"])
    assert counts == {"ted_dly_2": 1, "ted_or4err": 2}


def test_a_netlist_without_one_row_cell_fails():
    # ted_dly_2 is in another module of the file, which does not count
    with pytest.raises(block.BlockError, match="no instance of ted_dly_2$"):
        block.check_row_cells(CASES / "block_netlist_missing.v", TOP, ["ted_or4err", "ted_dly_2"])


def modelled_row_cells():
    # the block is synthesised against Liberty, so a cell without one is not in it yet
    return [name for name in block.row_cells(CONFIG) if name in cli.modelled_cells()]


def test_row_cells_left_out_of_the_block_stand_on_the_pending_list():
    pending = (ROOT / "signoff" / "pending").read_text()
    for name in block.row_cells(CONFIG):
        if name not in modelled_row_cells():
            assert f"ted:routed:uses/{name} " in pending, name


def test_the_block_source_instantiates_every_modelled_row_cell():
    source = ROOT / "block" / TOP / f"{TOP}.v"
    block.check_row_cells(source, TOP, modelled_row_cells())


@pytest.mark.parametrize("text, message", [
    ("module other (a);\nendmodule\n", "no module ted_pipe_soft"),
    ("module ted_pipe_soft (a);\n  ted_dly_2 u (.A(a), .X());\n", "no endmodule"),
    ("module ted_pipe_soft (a);\n  input a;\nendmodule\n", "no instances"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "final.v"
    netlist.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.instances(netlist, TOP)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="final.v"):
        block.instances(tmp_path / "final.v", TOP)


# ----------------------------------------------------------------------------
# Figures of the final report
# ----------------------------------------------------------------------------

def report(tmp_path, **changes):
    metrics = {key: 1.5 for _, key in block.FIGURES}
    metrics.update(changes)
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    return path


def test_every_figure_is_read(tmp_path):
    values = block.figures(report(tmp_path, finish__design__core__area=11583.1))
    assert values["core area (um2)"] == 11583.1
    assert len(values) == len(block.FIGURES)


@pytest.mark.parametrize("value", [None, "12", True])
def test_a_missing_or_garbled_figure_fails(tmp_path, value):
    with pytest.raises(block.BlockError, match="finish__design__core__area"):
        block.figures(report(tmp_path, finish__design__core__area=value))


def test_a_report_that_is_not_json_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__design__die__area": 22500,')
    with pytest.raises(block.BlockError, match="not JSON"):
        block.figures(path)


# ----------------------------------------------------------------------------
# The routed block of this build
# ----------------------------------------------------------------------------

def test_the_routed_block_instantiates_every_modelled_row_cell():
    files = block.run_files(RUN, TOP)
    assert files["netlist"].is_file(), f"run make block first: {files['netlist']} is missing"
    counts = block.check_row_cells(files["netlist"], TOP, modelled_row_cells())
    assert counts == {"ted_dly_2": 8, "ted_or4err": 5}


def test_the_block_command_fails_on_a_run_without_a_netlist(tmp_path, capsys):
    assert cli.main(["block", str(tmp_path / "run"), "--config", str(CONFIG)]) == 1
    assert "6_final.v" in capsys.readouterr().err
    assert not (tmp_path / f"{TOP}.txt").exists()


def test_the_block_figures_agree_with_a_hand_calculation():
    # CORE_AREA of config.mk is 110 um square, cut to whole 3.78 um rows and 0.48 um sites
    files = block.run_files(RUN, TOP)
    values = block.figures(files["report"])
    core = values["core area (um2)"]
    assert (110 - 2 * 3.78) * (110 - 2 * 0.48) <= core <= 110 * 110
    assert values["die area (um2)"] == pytest.approx(150 * 150)
    assert values["utilisation"] == pytest.approx(values["cell area (um2)"] / core, rel=1e-4)
    row_cells = 8 * 16.3296 + 5 * 21.7728
    assert row_cells < values["cell area (um2)"] < core


@pytest.mark.parametrize("case, key", [
    ("block_report_nan.json", "finish__timing__setup__ws is nan"),
    ("block_report_minus_infinity.json", "finish__timing__hold__ws is -inf"),
])
def test_a_figure_that_is_not_finite_fails(case, key):
    with pytest.raises(block.BlockError, match=f"{key}, not a finite number"):
        block.figures(CASES / case)

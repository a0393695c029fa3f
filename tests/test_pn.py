# ============================================================================
# test_pn.py    P/N ratio study of ted_dfrbp_1
# ============================================================================

import importlib.util
import re

import pytest

from ibslicegen import netlist, spice

from conftest import ROOT

BENCH = ROOT / "benches" / "pn"
CASES = ROOT / "tests" / "cases"
CAPACITOR_DECK = CASES / "pn_capacitor_supply.sp"
SUPPLY = 5e-12


def load_runner():
    spec = importlib.util.spec_from_file_location("pn_run", BENCH / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_runner()
TT = spice.load_corners(runner.CORNERS)["tt"]


def found(rise, fall, energy):
    return runner.Result(rise=rise, fall=fall, energy=energy, vdd_energy=energy - 1.0,
                         clk_energy=1.0)


def log_of(values):
    return "\n".join(f"{name:<20}=  {value} targ=  1.6e-08" for name, value in values.items())


GOOD = {
    "clk_q_rise_delay": "2.6e-10",
    "clk_q_fall_delay": "2.5e-10",
    "zero_vdd_energy": "1.8e-14",
    "zero_clk_energy": "1.1e-15",
    "one_vdd_energy": "1.9e-14",
    "one_clk_energy": "1.1e-15",
    "zero_q_low": "1e-6",
    "one_q_high": "1.2",
}


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def test_edp_takes_the_slower_edge():
    assert found(200, 300, 10).product == pytest.approx(3.0)
    assert found(300, 200, 10).product == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)])
def test_choice_is_the_closest_edges_in_either_order(order):
    rows = {1.2: found(250, 260, 20), 1.4: found(250, 255, 21)}
    rows = {ratio: rows[ratio] for ratio in order}
    assert runner.choose(rows) == 1.4
    rows[1.2] = found(250, 252, 20)
    assert runner.choose(rows) == 1.2


@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)])
def test_equal_differences_go_to_the_least_product(order):
    rows = {1.2: found(250, 260, 21), 1.4: found(250, 260, 20)}
    assert runner.choose({ratio: rows[ratio] for ratio in order}) == 1.4
    rows[1.2] = found(250, 260, 19)
    assert runner.choose({ratio: rows[ratio] for ratio in order}) == 1.2


@pytest.mark.parametrize("order", [(1.1, 1.3, 1.5), (1.5, 1.3, 1.1)])
def test_equal_differences_and_products_go_to_the_smaller_ratio(order):
    rows = {ratio: found(250, 250, 20) for ratio in order}
    rows[1.5] = found(200, 250, 20)
    assert runner.choose(rows) == 1.1


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_equal_edges_between_grid_points(order):
    rows = {1.0: found(300, 240, 15), 1.2: found(260, 280, 17)}
    assert runner.equal_edges({ratio: rows[ratio] for ratio in order}) == pytest.approx(1.15)


def test_edges_that_never_cross_give_none():
    assert runner.equal_edges({1.0: found(300, 240, 15), 1.2: found(280, 250, 17)}) is None
    assert runner.equal_edges({1.0: found(240, 300, 15), 1.2: found(250, 280, 17)}) is None


@pytest.mark.parametrize("order", [(1.2, 1.4), (1.4, 1.2)])
def test_ratio_that_failed_its_levels_is_never_chosen(order):
    rows = {1.2: runner.FunctionError("err_low = 0.124 V"), 1.4: found(250, 260, 20)}
    assert runner.choose({ratio: rows[ratio] for ratio in order}) == 1.4
    text = runner.table(spice.Corner("tt", "tt", 1.2, 25.0), rows, 1.4)
    assert "1.20    fails: err_low = 0.124 V" in text and "chosen" in text


def test_only_failed_ratios_fail():
    with pytest.raises(runner.PnError, match="no ratio"):
        runner.choose({1.2: runner.FunctionError("err_low = 0.124 V")})


def test_level_past_its_limit_is_a_function_error():
    log = log_of(dict(GOOD, zero_q_low="0.121"))
    with pytest.raises(runner.FunctionError, match="zero_q_low = 0.121 V, not below 0.120 V"):
        runner.result(log, list(GOOD), 1.2, "log")


def test_no_ratio_fails():
    with pytest.raises(runner.PnError, match="no ratio"):
        runner.choose({})


# ----------------------------------------------------------------------------
# Sizes and limits
# ----------------------------------------------------------------------------

def test_ratio_scales_the_pmos_of_its_groups_only():
    base = runner.base_sizes()
    sizes = runner.ratio_sizes(1.5, base)
    for group in runner.GROUPS:
        assert sizes[f"wn_{group}"] == base[f"wn_{group}"]
        assert sizes[f"wp_{group}"] == pytest.approx(runner.snapped(1.5 * base[f"wn_{group}"]))
    kept = {key for key in base if not key.endswith(tuple(f"_{g}" for g in runner.GROUPS))}
    assert {"wp_nand", "wp_xor", "wp_err", "wp_flag", "wn_in", "l_min"} <= kept
    assert all(sizes[key] == base[key] for key in kept)


def test_widths_are_on_the_grid():
    base = runner.base_sizes()
    for ratio in (1.05, 1.33, 1.47):
        for value in runner.ratio_sizes(ratio, base).values():
            steps = value / runner.LIMITS.grid
            assert abs(steps - round(steps)) < 1e-6


def test_every_grid_ratio_fits_and_fills_the_template():
    base = runner.base_sizes()
    for ratio in runner.RATIOS:
        text = runner.schematic(runner.ratio_sizes(ratio, base))
        cell = netlist.parse_cdl(text, "pn")["ted_dfrbp_1"]
        output = {device.name: device.width for device in cell.transistors}
        assert output["MP15"] == pytest.approx(runner.snapped(ratio * base["wn_out"]))
        assert output["MP22"] == base["wp_xor"]


@pytest.mark.parametrize("ratio, inside", [(1.675, True), (1.68, False)])
def test_widest_pmos_just_past_fails(ratio, inside):
    base = runner.base_sizes()
    if inside:
        assert runner.ratio_sizes(ratio, base)["wp_out"] == pytest.approx(1.24)
    else:
        with pytest.raises(runner.PnError, match=r"wp_out 1.245 um is over the row's widest"):
            runner.ratio_sizes(ratio, base)


def test_narrowest_pmos_just_past_fails():
    base = dict(runner.base_sizes(), wn_fb=0.30)
    assert runner.ratio_sizes(0.5, base)["wp_fb"] == pytest.approx(0.15)
    with pytest.raises(runner.PnError, match=r"wp_fb 0.145 um is under the least width"):
        runner.ratio_sizes(0.49, base)


def test_widest_nmos_past_fails():
    base = dict(runner.base_sizes(), wn_stg=0.965)
    with pytest.raises(runner.PnError, match="wn_stg 0.965 um is over the row's widest NMOS"):
        runner.ratio_sizes(1.0, base)


def test_missing_group_size_fails():
    base = runner.base_sizes()
    del base["wp_sh"]
    with pytest.raises(runner.PnError, match="no wp_sh"):
        runner.ratio_sizes(1.2, base)


def test_ratio_must_be_positive():
    with pytest.raises(runner.PnError, match="not positive"):
        runner.ratio_sizes(0, runner.base_sizes())


# ----------------------------------------------------------------------------
# Deck and measures
# ----------------------------------------------------------------------------

def test_deck_fills_every_field(tmp_path):
    text = runner.deck(runner.CELL, tmp_path / "flop.spice", TT)
    assert "{" not in text and "}" not in text
    assert "pulse(0 1.2 1n   31p 31p 2.469n 5n)" in text
    assert "mos_tt" in text and "val=0.6 rise=4" in text
    assert runner.INSTANCES[runner.CELL] in text


def test_deck_with_an_unknown_field_fails(tmp_path):
    text = runner.DECK.read_text() + "* {unknown}\n"
    with pytest.raises(runner.PnError, match="fields"):
        runner.deck(runner.CELL, tmp_path / "flop.spice", TT, text=text)


def test_good_log_gives_means_in_ps_and_fj():
    result = runner.result(log_of(GOOD), list(GOOD), 1.2, "log")
    assert result.rise == pytest.approx(260) and result.fall == pytest.approx(250)
    assert result.vdd_energy == pytest.approx(18.5)
    assert result.energy == pytest.approx(19.6)
    assert result.product == pytest.approx(19.6 * 0.26)


@pytest.mark.parametrize("name, value, message", [
    ("clk_q_fall_delay", "garbled", "unreadable"),
    ("clk_q_rise_delay", "nan", "is nan"),
    ("clk_q_rise_delay", "-1e-11", "not a delay"),
    ("zero_vdd_energy", "-3e-14", "not drawn"),
    ("one_q_high", "0.9", "not above"),
    ("zero_q_low", "0.5", "not below"),
])
def test_bad_value_fails(name, value, message):
    with pytest.raises(runner.PnError, match=message):
        runner.result(log_of(dict(GOOD, **{name: value})), list(GOOD), 1.2, "log")


def test_missing_measure_fails():
    values = dict(GOOD)
    del values["one_clk_energy"]
    with pytest.raises(runner.PnError, match="no figure for one_clk_energy"):
        runner.result(log_of(values), list(GOOD), 1.2, "log")


def test_measure_the_deck_lacks_fails():
    names = [name for name in GOOD if name != "zero_clk_energy"]
    values = {name: GOOD[name] for name in names}
    with pytest.raises(runner.PnError, match="no measure zero_clk_energy"):
        runner.result(log_of(values), names, 1.2, "log")


def test_garbled_log_fails():
    with pytest.raises(runner.PnError, match="no figure"):
        runner.result("ngspice: simulation interrupted\n\x00\x13", list(GOOD), 1.2, "log")


def test_printed_twice_fails():
    with pytest.raises(runner.PnError, match="twice"):
        runner.result(log_of(GOOD) + "\n" + log_of(GOOD), list(GOOD), 1.2, "log")


def test_signoff_corner_needs_every_variable(monkeypatch):
    for name, value in (("SIGNOFF_CORNER", "ss"), ("SIGNOFF_PROCESS", "ss"),
                        ("SIGNOFF_VDD", "1.08")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(runner.PnError, match="SIGNOFF_TEMP"):
        runner.signoff_corner()
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert runner.signoff_corner() == spice.Corner("ss", "ss", 1.08, 125.0)


@pytest.mark.parametrize("under", ["", "sub"])
def test_build_on_a_file_fails_with_one_line(tmp_path, capsys, under):
    taken = tmp_path / "README.md"
    taken.write_text("kept\n")
    build = taken / under if under else taken
    assert runner.main(["--build", str(build), "--no-kit"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"pn: --build {build} ")
    assert len(captured.err.splitlines()) == 1
    assert taken.read_text() == "kept\n"


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_signoff_path_of_the_wrong_kind_fails(tmp_path, monkeypatch, capsys, name):
    folder, taken = tmp_path / "run", tmp_path / "taken.spice"
    taken.write_text("* taken\n")
    paths = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": taken, "SIGNOFF_NETLIST": taken}
    paths[name] = taken if name == "SIGNOFF_DIR" else tmp_path
    for key, value in dict(paths, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2",
                           SIGNOFF_TEMP="25").items():
        monkeypatch.setenv(key, str(value))
    assert runner.main(["--signoff"]) == 1
    captured = capsys.readouterr()
    kind = "file, not a folder" if name == "SIGNOFF_DIR" else "folder, not a file"
    assert captured.err == f"pn: {name} {paths[name]} is a {kind}\n"
    assert not folder.exists()


# ----------------------------------------------------------------------------
# Second reading of the clock energy
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    build = tmp_path_factory.mktemp("pn")
    sizes = runner.ratio_sizes(1.0, runner.base_sizes())
    return build, runner.write_schematic(runner.ratio_name(1.0), runner.schematic(sizes), build)


def test_vdd_energy_agrees_with_a_supply_capacitor(flop):
    build, path = flop
    bench = runner.run_one(runner.CELL, path, TT, build / "bench")
    text = runner.deck(runner.CELL, path, TT, text=CAPACITOR_DECK.read_text())
    log = spice.run(text, build / "capacitor")
    volts = {name: float(value) for name, value in
             re.findall(r"^(\w+_supply)\s*=\s*(\S+)", log, re.MULTILINE)}
    assert len(volts) == 4, log[-2000:]
    drawn = [SUPPLY * (volts[f"{state}_start_supply"] ** 2 - volts[f"{state}_end_supply"] ** 2)
             / 2 * 1e15 for state in ("zero", "one")]
    # The capacitor sags some tens of mV over the run, which lowers its reading
    # by a few per cent, far inside the 10 % kept.
    assert sum(drawn) / 2 == pytest.approx(bench.vdd_energy, rel=0.10)
    assert 0 < bench.clk_energy < bench.vdd_energy
    assert bench.energy == pytest.approx(bench.vdd_energy + bench.clk_energy)

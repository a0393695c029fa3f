# ============================================================================
# test_netlist.py    templates, sizes and the CDL reader
# ============================================================================

import pytest

from ibslicegen import flow, netlist

from conftest import ROOT

INVERTER = """.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w={wn}u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
"""


def test_template_fill(tmp_path):
    path = tmp_path / "inv.cdl.tmpl"
    path.write_text(INVERTER)
    cell = netlist.parse_cdl(netlist.fill_template(path, {"wn": 0.42}))["inv"]
    assert cell.transistors[0].width == pytest.approx(0.42)
    assert cell.inputs() == ["A"] and cell.outputs() == ["Y"]


def test_missing_size_is_named(tmp_path):
    path = tmp_path / "inv.cdl.tmpl"
    path.write_text(INVERTER)
    with pytest.raises(netlist.NetlistError, match="wn"):
        netlist.fill_template(path, {})


def test_unused_size_is_named(tmp_path):
    path = tmp_path / "inv.cdl.tmpl"
    path.write_text(INVERTER)
    with pytest.raises(netlist.NetlistError, match="wp"):
        netlist.fill_template(path, {"wn": 0.42, "wp": 0.6})


def test_non_positive_size_fails(tmp_path):
    path = tmp_path / "inv.cdl.tmpl"
    path.write_text(INVERTER)
    with pytest.raises(netlist.NetlistError, match="positive"):
        netlist.fill_template(path, {"wn": 0})


def test_missing_drive_fails():
    with pytest.raises(netlist.NetlistError, match="drive 9"):
        netlist.load_sizes(flow.SIZES, "ted_or4err", 9)


def test_garbled_size_table_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[ted_or4err.1\nl_min = ")
    with pytest.raises(netlist.NetlistError, match="not valid TOML"):
        netlist.load_sizes(path, "ted_or4err", 1)


@pytest.mark.parametrize("text, message", [
    ("MN0 Y A VSS VSS nfet m=1 w=1u l=0.13u", "unknown device model"),
    ("MN0 Y A VSS VSS sg13_lv_nmos m=2 w=1u l=0.13u", "m=1"),
    ("MN0 Y A VSS VSS sg13_lv_nmos m=1 l=0.13u", "no w"),
    ("MN0 Y A VSS", "short device line"),
    ("R0 Y A 1k", "only MOS"),
])
def test_bad_device_lines_fail(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse_cdl(f".SUBCKT x A Y VDD VSS\n{text}\n.ENDS\n")


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no .ENDS"):
        netlist.parse_cdl(".SUBCKT x A\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u\n")


@pytest.mark.parametrize("text, microns", [("0.42u", 0.42), ("420n", 0.42), ("4.2e-7", 0.42)])
def test_lengths_in_every_unit(text, microns):
    assert netlist.parse_length(text, text) == pytest.approx(microns)


def test_wrong_bulk_fails():
    text = INVERTER.format(wn=0.4).replace("Y A VSS VSS sg13_lv_nmos", "Y A VSS VDD sg13_lv_nmos")
    with pytest.raises(netlist.NetlistError, match="bulk"):
        netlist.check_cell(netlist.parse_cdl(text)["inv"], "inv")


# ----------------------------------------------------------------------------
# Ports of a SPICE netlist
# ----------------------------------------------------------------------------

LINES = ROOT / "tests" / "cases" / "subckt_lines.spice"


@pytest.mark.parametrize("cell, ports", [
    ("plain", ["A", "B", "X", "VDD", "VSS"]),
    ("upper", ["A", "X", "VDD", "VSS"]),
])
def test_subckt_ports_are_read_in_order(cell, ports):
    assert netlist.subckt_ports(LINES, cell) == ports


@pytest.mark.parametrize("cell, message", [("twice", "2 .subckt lines"),
                                           ("absent", "0 .subckt lines")])
def test_subckt_ports_need_exactly_one_line(cell, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subckt_ports(LINES, cell)


def test_subckt_ports_of_a_missing_or_unreadable_netlist_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="is missing"):
        netlist.subckt_ports(tmp_path / "none.spice", "plain")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe.subckt plain A\n")
    with pytest.raises(netlist.NetlistError, match="cannot be read"):
        netlist.subckt_ports(garbled, "plain")

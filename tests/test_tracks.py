# ============================================================================
# test_tracks.py    z3 track assignment limits and failures
# ============================================================================

import pytest

from ibslicegen import flow, netlist, placement, tracks


def placed(name, row, **changes):
    sizes = dict(netlist.load_sizes(flow.SIZES, name, 1), **changes)
    text = netlist.fill_template(flow.CELLS / f"{name}.cdl.tmpl", sizes)
    cell = netlist.parse_cdl(text, name)[name]
    columns, _ = placement.place(cell.transistors, row)
    return cell, columns


def test_library_cells_route(row):
    for name in ("ted_or4err", "ted_dly_2"):
        cell, columns = placed(name, row)
        routing = tracks.route(cell, columns, row)
        assert set(routing.pins) == set(cell.signal_ports())
        for port, ((c0, r0), (c1, r1)) in routing.pins.items():
            assert c0 == c1 and r1 == r0 + 1
            assert routing.metal1[c0, r0] == port and routing.metal1[c1, r1] == port


def test_tiny_resource_limit_fails_loudly(row):
    cell, columns = placed("ted_or4err", row)
    with pytest.raises(tracks.TrackError, match="unknown"):
        tracks.route(cell, columns, row, rlimit=2000)


def test_crowded_gate_rows_are_unsatisfiable(row):
    # a 1.00 um NAND PMOS leaves its poly contacts a single row, where both NOR outputs meet
    cell, columns = placed("ted_or4err", row, wp_nand=1.00)
    with pytest.raises(tracks.TrackError, match="no track assignment"):
        tracks.route(cell, columns, row)


def test_metal2_keeps_clear_of_pins(row):
    cell, columns = placed("ted_or4err", row)
    routing = tracks.route(cell, columns, row)
    for port, edge in routing.pins.items():
        for c, r in edge:
            for near in (c - 1, c, c + 1):
                assert (near, r) not in routing.metal2, port


def test_supply_on_wrong_diffusion_is_refused(row):
    text = """.SUBCKT odd A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VDD VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
.ENDS
"""
    cell = netlist.parse_cdl(text)["odd"]
    columns, _ = placement.place(cell.transistors, row)
    with pytest.raises(tracks.TrackError, match="not supported"):
        tracks.route(cell, columns, row)

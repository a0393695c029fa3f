# ============================================================================
# test_tracks.py    z3 track assignment limits and failures
# ============================================================================

import pathlib

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import draw, flow, frame, geomcheck, netlist, placement, tracks

CASES = pathlib.Path(__file__).parent / "cases"


def placed(name, row, **changes):
    sizes = dict(netlist.load_sizes(flow.SIZES, name, 1), **changes)
    text = netlist.fill_template(flow.CELLS / f"{name}.cdl.tmpl", sizes)
    cell = netlist.parse_cdl(text, name)[name]
    columns, _ = placement.place(cell.transistors, row, kept=cell.ports)
    return cell, columns


def grid_of(routing, row):
    return frame.build(routing.columns, row, {index for index, _ in routing.contacts},
                       routing.relaxed).grid


def test_library_cells_route(row):
    for name in cli.library_cells():
        cell, columns = placed(name, row)
        routing = tracks.route(cell, columns, row)
        assert set(routing.pins) == set(cell.signal_ports())
        grid = grid_of(routing, row)
        for port, ((c0, r0), (c1, r1)) in routing.pins.items():
            beside = c0 == c1 and r1 == r0 + 1
            along = r0 == r1 and grid.index(c1) == grid.index(c0) + 1
            assert beside or along, port
            assert routing.metal1[c0, r0] == port and routing.metal1[c1, r1] == port


def test_tiny_resource_limit_fails_loudly(row):
    cell, columns = placed("ted_or4err", row)
    with pytest.raises(tracks.TrackError, match="unknown"):
        tracks.route(cell, columns, row, rlimit=2000)


def test_stacked_pads_on_one_row_are_unsatisfiable(row):
    # Devices of the widest NMOS and PMOS leave a single poly pad row, and two series
    # gates at the uncontacted pitch need their pads two rows apart.
    cell = netlist.parse_cdl((CASES / "leaf_stacked_wide.cdl").read_text())["leaf_stacked_wide"]
    columns, _ = placement.place(cell.transistors, row, kept=cell.ports)
    contacts, layout = tracks.layout_frame(cell, columns, row)
    assert {key: rows for key, rows in layout.pad_rows.items()} == {(1, "g"): [3], (3, "g"): [3]}
    with pytest.raises(tracks.TrackError, match="no track assignment"):
        tracks.route(cell, columns, row)


def test_metal2_keeps_clear_of_pins(row):
    for name in cli.library_cells():
        cell, columns = placed(name, row)
        routing = tracks.route(cell, columns, row)
        grid = grid_of(routing, row)
        for port, edge in routing.pins.items():
            for c, r in edge:
                position = grid.index(c)
                for near in grid[max(0, position - 1):position + 2]:
                    assert (near, r) not in routing.metal2, port


def test_split_columns_keep_their_pads_apart(row):
    cell, columns = placed("ted_errlat_1", row)
    routing = tracks.route(cell, columns, row)
    split = [index for index, column in enumerate(columns)
             if column.kind == "gate" and len(frame.halves(column)) == 2]
    assert split
    for index in split:
        low, high = routing.gate_rows[index, "n"], routing.gate_rows[index, "p"]
        assert row.row_y(high) - row.row_y(low) >= row.pad + row.rule["Gat.b"]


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


def test_devices_narrower_than_a_contact_draw_clean(row, rule_table, tmp_path):
    path = CASES / "narrow_devices.cdl"
    cell = netlist.parse_cdl(path.read_text())["narrow_devices"]
    columns, _ = placement.place(cell.transistors, row, kept=cell.ports)
    routing = tracks.route(cell, columns, row)
    drawn = draw.draw("narrow_devices", routing, row, rule_table)
    gds = tmp_path / "narrow_devices.gds"
    drawn.layout.write(str(gds))
    report = geomcheck.check(gds, path, "narrow_devices", rule_table)
    assert report.clean, report.text()

    # the contacts of a 0.15 um device sit on a diffusion widened to a contact
    layout = frame.build(columns, row, {index for index, _ in routing.contacts}, routing.relaxed)
    reach = row.contact_reach()
    for (index, side), (_, rows) in routing.contacts.items():
        low, high = row.contact_span(columns, index, side)
        assert high - low >= 2 * reach
        assert any(shape[0] == side and shape[1] == layout.xs[index] - reach
                   for shape in layout.activ)

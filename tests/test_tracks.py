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


ROW_ROUTED = ("ted_dly_2", "ted_errlat_1", "ted_or4err")


def built_routing(built, name):
    """The cell and routing that the session's build of a library cell wrote."""
    files = flow.paths(built, name)
    cell = netlist.read_cell(files["schematic"], name)
    return cell, flow.read_routing(files["route"], flow.read_placement(files["place"]))


def test_library_cells_route(row, built):
    for name in cli.library_cells():
        cell, routing = built_routing(built, name)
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


def test_metal2_keeps_clear_of_pins(row, built):
    for name in ROW_ROUTED:
        cell, routing = built_routing(built, name)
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


# ----------------------------------------------------------------------------
# Metal2 on its own tracks
# ----------------------------------------------------------------------------

def track_routing(name, row):
    cell, columns = placed(name, row)
    return cell, columns, tracks.route_with(tracks.TrackModel, cell, columns, row)


def test_library_cells_route_with_metal2_on_the_rows(row, built):
    for name in ROW_ROUTED:
        assert built_routing(built, name)[1].tracks is None, name


def test_flop_routes_with_metal2_on_its_own_tracks(row, built):
    assert sorted(set(cli.library_cells()) - set(ROW_ROUTED)) == ["ted_dfrbp_1"]
    assert built_routing(built, "ted_dfrbp_1")[1].tracks is not None


def test_metal2_tracks_keep_the_metal2_pitch_inside_the_cell(row):
    ys, outer = tracks.metal2_tracks(row)
    rule = row.rule
    assert all(b - a >= rule["Mn.a"] + rule["Mn.b"] for a, b in zip(ys, ys[1:]))
    inner = [y for k, y in enumerate(ys) if k not in outer]
    assert row.ys[0] < inner[0] and inner[-1] < row.ys[-1]
    assert outer == {0, len(ys) - 1}
    assert ys[0] - rule["Mn.a"] // 2 >= rule["Mn.b"] // 2
    assert row.height - ys[-1] - rule["Mn.a"] // 2 >= rule["Mn.b"] // 2

    # one more inner track would reach an outer row
    pitch = ys[2] - ys[1]
    assert inner[0] - pitch <= row.ys[0] or inner[-1] + pitch >= row.ys[-1]


@pytest.mark.parametrize("name", ["ted_or4err", "ted_errlat_1"])
def test_metal2_tracks_route_and_draw_clean(name, row, rule_table, tmp_path):
    cell, columns, routing = track_routing(name, row)
    assert routing.tracks == tracks.metal2_tracks(row)[0]
    assert routing.metal2 and routing.vias
    text = flow.routing_to_json(routing)
    routing = flow.routing_from_json(text, columns)
    drawn = draw.draw(name, routing, row, rule_table)
    gds = tmp_path / f"{name}.gds"
    drawn.layout.write(str(gds))
    schematic = tmp_path / f"{name}.cdl"
    schematic.write_text(netlist.fill_template(flow.CELLS / f"{name}.cdl.tmpl",
                                               netlist.load_sizes(flow.SIZES, name, 1)))
    report = geomcheck.check(gds, schematic, name, rule_table)
    assert report.clean, report.text()


def test_landing_meets_metal1_area_just_past_the_limit(row):
    cell, columns = placed("ted_or4err", row)
    contacts, layout = tracks.layout_frame(cell, columns, row)
    model = tracks.TrackModel(cell, row, contacts, layout, tracks.RLIMIT, tracks.SEED)
    rule = row.rule
    pad = tracks.Terminal("x", 0, "g", [2], pad=True)
    wire = rule["M1.a"]
    extra = (row.via_pad[0] - wire) * row.via_pad[1]
    least = -(-(rule["M1.d"] - extra) // wire) - row.gate_pad[1] // 2 - row.via_pad[1] // 2
    y = row.row_y(2)
    ys = list(model.track_ys)

    # a track just past the least distance lands, one just short does not
    model.track_ys = tuple(ys[:1] + [y + least] + ys[2:])
    assert model.landing_fits(pad, 2, 1)
    model.track_ys = tuple(ys[:1] + [y + least - 1] + ys[2:])
    assert not model.landing_fits(pad, 2, 1)

    # a row between the anchor and the track always lands
    model.track_ys = tuple(ys[:1] + [row.row_y(4)] + ys[2:])
    assert model.landing_fits(pad, 2, 1)


def test_metal2_tracks_fail_loudly_under_a_tiny_limit(row):
    cell, columns = placed("ted_or4err", row)
    with pytest.raises(tracks.TrackError, match="unknown.*own tracks"):
        tracks.route_with(tracks.TrackModel, cell, columns, row, rlimit=2000)


def test_routing_without_tracks_keeps_its_json(row):
    cell, columns = placed("ted_dly_2", row)
    routing = tracks.route(cell, columns, row)
    assert "tracks" not in flow.routing_to_json(routing)
    assert flow.routing_from_json(flow.routing_to_json(routing), columns).tracks is None


def test_relaxed_space_clears_a_via_pad_beside_a_wire_and_no_less(row):
    rule = row.rule
    space = tracks.relaxed_space(row)
    via = (row.via_pad[0] // 2, row.via_pad[1] // 2)
    wire = (rule["M1.a"] // 2, rule["M1.a"] // 2)
    assert not tracks.clash(space, 0, via, wire, rule["M1.b"])
    assert tracks.clash(space - row.grid, 0, via, wire, rule["M1.b"])

    # a wide via pad and two cuts still clash there, so their pairs are never relaxed
    wide = (row.via_wide[0] // 2, row.via_wide[1] // 2)
    cut = (rule["V1.a"] // 2, rule["V1.a"] // 2)
    assert tracks.clash(space, 0, wide, wire, rule["M1.b"])
    assert tracks.clash(space, 0, cut, cut, rule["V1.b"])


def test_relaxed_pairs_are_spaced_by_the_given_space(row):
    cell, columns = placed("ted_or4err", row)
    contacts, layout = tracks.layout_frame(cell, columns, row)
    pair = layout.near[0]
    contacted = {index for index, _ in contacts}
    for apart in (None, tracks.relaxed_space(row)):
        widened = frame.build(columns, row, contacted, [pair], apart)
        assert widened.xs[pair[1]] - widened.xs[pair[0]] >= (apart or row.near)
    narrow = frame.build(columns, row, contacted, [pair], tracks.relaxed_space(row))
    assert narrow.xs[pair[1]] - narrow.xs[pair[0]] < row.near

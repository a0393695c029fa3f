# ============================================================================
# test_frame.py    column spacing, rows and the router's spacing predicate
# ============================================================================

import pytest

from ibslicegen import flow, frame, netlist, placement, tracks


# ----------------------------------------------------------------------------
# Spacing of the template
# ----------------------------------------------------------------------------

def test_column_spacing_follows_the_rule_table(row):
    rule = row.rule
    assert row.contacted_space(130) == 65 + rule["Cnt.f"] + rule["Cnt.a"] // 2
    assert row.uncontacted_space(130, 130) == 65 + rule["Gat.b"] + row.pad // 2
    assert row.pair_space() == row.via_pad_metal2[0] + rule["Mn.b"]
    assert row.near == max(row.via_pad[0] + rule["M1.b"], rule["V1.a"] + rule["V1.b"])


def test_rows_clear_the_rails_and_a_via_pad_of_the_outer_rows(row):
    rule = row.rule
    ys = [row.row_y(r) for r in row.rows]
    assert ys == sorted(ys) and len(ys) == 8
    assert ys[0] - row.via_pad[1] // 2 - 220 >= rule["M1.b"]
    assert row.height - 220 - ys[-1] - row.via_pad[1] // 2 >= rule["M1.b"]
    for low, high in zip(ys[1:-2], ys[2:-1]):
        assert high - low == rule["M1.a"] + rule["M1.b"]
    for outer, inner in ((ys[0], ys[1]), (ys[-1], ys[-2])):
        assert abs(inner - outer) - row.via_pad[1] // 2 - rule["M1.a"] // 2 >= rule["M1.b"]


def columns_of(text, row):
    cell = netlist.parse_cdl(text)["cell"]
    columns, _ = placement.place(cell.transistors, row, kept=cell.ports)
    contacts = tracks.contact_plan(cell, columns, row)
    return columns, frame.build(columns, row, {index for index, _ in contacts})


STACK = """.SUBCKT cell A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w={na}u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w={nb}u l=0.13u ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
.ENDS
"""


@pytest.mark.parametrize("na, nb", [(0.5, 0.5), (0.5, 0.7), (0.7, 0.5)])
def test_series_gates_sit_at_the_uncontacted_space(row, na, nb):
    columns, layout = columns_of(STACK.format(na=na, nb=nb), row)
    gates = [index for index, column in enumerate(columns) if column.kind == "gate"]
    assert len(gates) == 2 and columns[gates[0] + 1].kind == "sd"
    apart = layout.xs[gates[1]] - layout.xs[gates[0]]
    rule = row.rule
    if na == nb:
        assert apart == row.uncontacted_space(130, 130)
    else:
        # a step in the diffusion between them, in either order
        assert apart == 65 + rule["Act.c"] + rule["Gat.d"] + 65


def test_series_gate_beside_a_split_column_keeps_two_pads_apart(row):
    text = """.SUBCKT cell A CK CK_N Y VDD VSS
*.PININFO A:I CK:I CK_N:I Y:O VDD:B VSS:B
MN0 Y CK n1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 Y CK_N p1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
.ENDS
"""
    columns, layout = columns_of(text, row)
    gates = [index for index, column in enumerate(columns) if column.kind == "gate"]
    assert sorted(len(frame.halves(columns[index])) for index in gates) == [1, 2]
    assert layout.xs[gates[1]] - layout.xs[gates[0]] == row.pad + row.rule["Gat.b"]


def test_split_column_offers_pads_only_between_its_devices(row):
    text = STACK.replace("MP0 Y A p1", "MP0 Y C p1").replace("A:I B:I", "A:I B:I C:I") \
                .replace("cell A B Y", "cell A B C Y").format(na=0.5, nb=0.5)
    columns, layout = columns_of(text, row)
    split = [(index, half) for (index, half) in layout.pad_rows if half != "g"]
    assert split
    for index, half in split:
        n_top = row.device_span(columns[index].n_device, "n")[1]
        p_bottom = row.device_span(columns[index].p_device, "p")[0]
        for r in layout.pad_rows[index, half]:
            assert n_top < row.row_y(r) < p_bottom


# ----------------------------------------------------------------------------
# Spacing predicate of the router
# ----------------------------------------------------------------------------

WIRE = (80, 80)
PAD = (80, 145)


@pytest.mark.parametrize("first, second", [(WIRE, PAD), (PAD, WIRE)])
def test_clash_in_one_column_just_past_and_at_the_space(first, second):
    at = 180 + 80 + 145
    assert not tracks.clash(0, at, first, second, 180)
    assert tracks.clash(0, at - 5, first, second, 180)


@pytest.mark.parametrize("first, second", [(WIRE, PAD), (PAD, WIRE)])
def test_clash_side_by_side_just_past_and_at_the_space(first, second):
    at = 180 + 80 + 80
    assert not tracks.clash(at, 0, first, second, 180)
    assert tracks.clash(at - 5, 0, first, second, 180)


def test_clash_across_a_corner_is_euclidean():
    # gaps of 108 and 144 nm make exactly 180 nm across the corner
    assert not tracks.clash(108 + 160, 144 + 160, WIRE, WIRE, 180)
    assert tracks.clash(108 + 160, 144 + 155, WIRE, WIRE, 180)
    assert tracks.clash(103 + 160, 144 + 160, WIRE, WIRE, 180)


def test_overlapping_shapes_clash():
    assert tracks.clash(0, 0, WIRE, WIRE, 180)
    assert tracks.clash(100, 0, WIRE, PAD, 0.5)


def test_least_positions_bound_every_relaxed_frame(row):
    sizes = netlist.load_sizes(flow.SIZES, "ted_errlat_1", 1)
    text = netlist.fill_template(flow.CELLS / "ted_errlat_1.cdl.tmpl", sizes)
    cell = netlist.parse_cdl(text, "ted_errlat_1")["ted_errlat_1"]
    columns, _ = placement.place(cell.transistors, row, kept=cell.ports)
    contacts, layout = tracks.layout_frame(cell, columns, row)
    contacted = {index for index, _ in contacts}
    least = layout.least
    choices = [[pair] for pair in layout.near] + [layout.near, []]
    for relaxed in choices:
        for apart in (None, tracks.relaxed_space(row)):
            xs = frame.build(columns, row, contacted, relaxed, apart).xs
            for a, b in zip(layout.grid, layout.grid[1:]):
                assert xs[b] - xs[a] >= least[b] - least[a], (relaxed, a, b)


# ============================================================================
# test_placement.py    leaf ordering against brute force
# ============================================================================

import itertools
import pathlib

import pytest

from ibslicegen import __main__ as cli
from ibslicegen import flow, netlist, placement

CASES = pathlib.Path(__file__).parent / "cases"


def leaves_of(cell, row):
    devices = placement.fold(cell.transistors, row.max_width, row.grid)
    return placement.split_leaves(devices, cell.ports)


def library_and_case_leaves(row):
    found = []
    for name in cli.library_cells():
        sizes = netlist.load_sizes(flow.SIZES, name, 1)
        text = netlist.fill_template(flow.CELLS / f"{name}.cdl.tmpl", sizes)
        cell = netlist.parse_cdl(text, name)[name]
        found += [(name, leaf) for leaf in leaves_of(cell, row)]
    for path in sorted(CASES.glob("leaf_*.cdl")):
        for name, cell in netlist.parse_cdl(path.read_text(), str(path)).items():
            found += [(name, leaf) for leaf in leaves_of(cell, row)]
    return found


def test_cp_sat_equals_brute_force_on_small_leaves(row):
    checked = 0
    for name, leaf in library_and_case_leaves(row):
        if len(leaf) > 6:
            continue
        result = placement.order_leaf(leaf)
        assert result.status == "OPTIMAL"
        assert result.objective == placement.brute_force(leaf), name
        assert placement.score(result.chain) == result.objective
        checked += 1
    assert checked >= 6


def test_brute_force_cases_hold_split_columns(row):
    split = [name for name, leaf in library_and_case_leaves(row)
             if len(leaf) <= 6 and any(pair.split for pair in leaf)]
    assert {"ted_errlat_1", "leaf_clocked_inverter", "leaf_latch_core",
            "leaf_two_clocked"} <= set(split)


def test_clocked_inverter_pairs_its_stacks_from_the_output():
    cell = netlist.parse_cdl((CASES / "leaf_split.cdl").read_text())["leaf_clocked_inverter"]
    (leaf,) = placement.split_leaves(cell.transistors, cell.ports)
    assert [(pair.n.gate, pair.p.gate) for pair in leaf] == [("CK", "CK_N"), ("A", "A")]


def test_opposite_clocked_inverters_keep_their_enables_whole():
    # the enables of two clocked inverters on one node pair by gate, and the data split,
    # so that no clock pair crosses between two neighbouring split columns
    cell = netlist.parse_cdl((CASES / "leaf_split.cdl").read_text())["leaf_two_clocked"]
    (leaf,) = placement.split_leaves(cell.transistors, cell.ports)
    gates = sorted((pair.n.gate, pair.p.gate) for pair in leaf)
    assert gates == [("D", "Q"), ("G", "G"), ("G_N", "G_N"), ("Q", "D")]


def test_series_chain_stops_at_a_port():
    text = """.SUBCKT tapped A B T Y VDD VSS
*.PININFO A:I B:I T:O Y:O VDD:B VSS:B
MN0 Y A T VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN1 T B VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP1 T B VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
.ENDS
"""
    cell = netlist.parse_cdl(text)["tapped"]
    n_devices = [d for d in cell.transistors if d.kind == "n"]
    assert len(placement.stacks(n_devices, set(cell.ports))) == 2
    assert len(placement.stacks(n_devices, set())) == 1


def test_six_pair_case_is_present(row):
    sizes = [len(leaf) for _, leaf in library_and_case_leaves(row)]
    assert 6 in sizes


def test_tiny_deterministic_limit_fails_loudly(row):
    cell = netlist.parse_cdl((CASES / "leaf_six_pairs.cdl").read_text())["leaf_six_pairs"]
    leaf = max(leaves_of(cell, row), key=len)
    with pytest.raises(placement.PlacementError, match="CP-SAT ended"):
        placement.order_leaf(leaf, limit=1e-9)


def test_shares_needs_both_diffusions():
    n = netlist.Transistor("MN0", "n", "a", "g", "VSS", "VSS", 0.5, 0.13)
    p = netlist.Transistor("MP0", "p", "a", "g", "VDD", "VDD", 0.5, 0.13)
    n2 = netlist.Transistor("MN1", "n", "VSS", "h", "b", "VSS", 0.5, 0.13)
    p2 = netlist.Transistor("MP1", "p", "c", "h", "b", "VDD", 0.5, 0.13)
    left = placement.Placed(placement.Pair("g", n, p), False, True)
    assert left.ends("n") == ("a", "VSS") and left.ends("p") == ("VDD", "a")

    # NMOS ends meet (VSS), PMOS ends differ (a against c, then b)
    right = placement.Placed(placement.Pair("h", n2, p2), False, False)
    assert not placement.shares(left, right)
    right = placement.Placed(placement.Pair("h", n2, p2), False, True)
    assert not placement.shares(left, right)

    # a lone NMOS leaves the PMOS side free
    lone = placement.Placed(placement.Pair("h", n2, None), False, False)
    assert placement.shares(left, lone)
    flipped = placement.Placed(placement.Pair("h", n2, None), True, False)
    assert not placement.shares(left, flipped)


def test_wide_device_is_folded_into_equal_fingers(row):
    wide = netlist.Transistor("MP0", "p", "y", "a", "VDD", "VDD", 2.0, 0.13)
    fingers = placement.fold([wide], row.max_width, row.grid)
    assert len(fingers) == 2
    assert all(f.width == pytest.approx(1.0) for f in fingers)
    assert sum(f.width for f in fingers) == pytest.approx(2.0)


def test_join_of_seven_leaves_under_a_tiny_limit_fails_loudly():
    chains = [[placement.Placed(placement.Pair(f"g{i}", netlist.Transistor(
        f"MN{i}", "n", f"d{i}", f"g{i}", "VSS", "VSS", 0.5, 0.13)), False, False)]
        for i in range(7)]
    with pytest.raises(placement.PlacementError, match="joining 7 leaves"):
        placement.join_leaves(chains, limit=1e-9)


def test_cp_sat_join_equals_the_exhaustive_join(row):
    for name in cli.library_cells():
        sizes = netlist.load_sizes(flow.SIZES, name, 1)
        text = netlist.fill_template(flow.CELLS / f"{name}.cdl.tmpl", sizes)
        cell = netlist.parse_cdl(text, name)[name]
        chains = [placement.order_leaf(leaf).chain for leaf in leaves_of(cell, row)]
        exhaustive = placement.score(placement.join_leaves(chains))
        joined = placement.join_by_cp_sat(chains)
        assert sorted(p.pair.n.name if p.pair.n else p.pair.p.name for p in joined) == \
            sorted(p.pair.n.name if p.pair.n else p.pair.p.name for c in chains for p in c)
        assert placement.score(joined) == exhaustive, name


def test_more_than_six_leaves_join_by_cp_sat():
    # eight inverters on their own outputs share every supply boundary when mirrored in turn
    devices = []
    for index in range(8):
        devices += [netlist.Transistor(f"MN{index}", "n", f"y{index}", f"a{index}", "VSS",
                                       "VSS", 0.5, 0.13),
                    netlist.Transistor(f"MP{index}", "p", f"y{index}", f"a{index}", "VDD",
                                       "VDD", 0.5, 0.13)]
    leaves = placement.split_leaves(devices)
    assert len(leaves) == 8
    joined = placement.join_leaves([placement.order_leaf(leaf).chain for leaf in leaves])
    assert len(joined) == 8
    assert sum(placement.shares(a, b) for a, b in zip(joined, joined[1:])) == 4


# ----------------------------------------------------------------------------
# Sections placed as blocks
# ----------------------------------------------------------------------------

def small_sections():
    text = (CASES / "sections_small.cdl").read_text()
    cell = netlist.parse_cdl(text, "sections_small")["sections_small"]
    return cell, netlist.sections(text)


def section_pairs(cell, row, names):
    by_name = {device.name: device for device in cell.transistors}
    devices = placement.fold([by_name[name] for name in names], row.max_width, row.grid)
    return [pair for leaf in placement.split_leaves(devices, cell.ports) for pair in leaf]


def reference_value(chain, left=(), right=()):
    """The arrangement value of a chain, counted column by column."""
    placed = [column for column in placement.columns(chain) if column.kind != "gap"]
    nets = [placement.column_nets(column) for column in placed]
    gaps = sum(not placement.shares(a, b) for a, b in zip(chain, chain[1:]))
    profile, over, total = placement.EMPTY, 0, 0
    for index, column in enumerate(placed):
        before = set(left).union(*nets[:index + 1]) - set(placement.SUPPLIES)
        after = set(right).union(*nets[index + 1:]) - set(placement.SUPPLIES)
        crossing = before & after
        profile = placement.counted(profile, len(crossing))
        total += len(crossing)
        if column.kind == "sd" and placement.wall(column.n, column.p):
            over += len(crossing - {column.n})
    return gaps, profile, over, total


def every_arrangement(pairs):
    for order in itertools.permutations(pairs):
        for flips in itertools.product(*(placement.orientations(pair) for pair in order)):
            yield [placement.Placed(pair, fn, fp) for pair, (fn, fp) in zip(order, flips)]


def test_sections_follow_the_ruled_titles():
    _, sections = small_sections()
    assert sections == [["MN9"], ["MN0", "MP0"],
                        ["MN1", "MP1", "MN2", "MN3", "MP2", "MP3", "MN4", "MN5", "MP4", "MP5"],
                        ["MN6", "MP6", "MP9"]]


def test_a_text_without_titles_is_one_section():
    text = (CASES / "leaf_split.cdl").read_text()
    assert len(netlist.sections(text)) == 1


@pytest.mark.parametrize("left, right", [((), ()), (("G", "D"), ("y",)), (("y",), ("G",))])
def test_arrangement_equals_brute_force(row, left, right):
    cell, sections = small_sections()
    for names in sections:
        pairs = section_pairs(cell, row, names)
        if len(pairs) > 5:
            pairs = pairs[:5]
        chain, value = placement.arrange(pairs, left, right)
        assert value == reference_value(chain, left, right)
        best = min(reference_value(other, left, right) for other in every_arrangement(pairs))
        assert value == best, names


def test_block_order_equals_brute_force(row):
    cell, sections = small_sections()
    blocks = [placement.arrange(section_pairs(cell, row, names))[0] for names in sections]
    order = placement.arrange_blocks(blocks)

    def value(arrangement):
        chains = [placement.mirrored(blocks[index]) if mirror else blocks[index]
                  for index, mirror in arrangement]
        gaps = sum(not placement.shares(a[-1], b[0]) for a, b in zip(chains, chains[1:]))
        profile, total = placement.EMPTY, 0
        for position, chain in enumerate(chains):
            left = set().union(*map(placement.section_nets, chains[:position]))
            right = set().union(*map(placement.section_nets, chains[position + 1:]))
            _, part, _, part_total = reference_value(chain, left, right)
            for level, number in enumerate(part):
                for _ in range(number):
                    profile = placement.counted(profile, placement.PROFILE_TOP - level)
            total += part_total
        return gaps, profile, total

    every = [list(zip(order_, mirrors))
             for order_ in itertools.permutations(range(len(blocks)))
             for mirrors in itertools.product((0, 1), repeat=len(blocks))]
    assert value(order) == min(value(arrangement) for arrangement in every)


def test_profile_counts_from_the_floor_and_clamps_at_the_top():
    empty = placement.EMPTY
    assert placement.counted(empty, placement.PROFILE_FLOOR - 1) == empty
    assert placement.counted(empty, placement.PROFILE_FLOOR)[-1] == 1
    assert placement.counted(empty, placement.PROFILE_TOP)[0] == 1
    assert placement.counted(empty, placement.PROFILE_TOP + 1)[0] == 1


def test_more_crossings_rank_worse_in_both_orders():
    many = placement.counted(placement.EMPTY, 7)
    few = placement.counted(placement.counted(placement.EMPTY, 6), 6)
    assert few < many
    assert not many < few


def test_section_over_the_pair_limit_fails_loudly(row, monkeypatch):
    cell, sections = small_sections()
    pairs = section_pairs(cell, row, sections[2])
    monkeypatch.setattr(placement, "MAX_PAIRS", len(pairs) - 1)
    with pytest.raises(placement.PlacementError, match="arranged exactly"):
        placement.arrange(pairs)
    monkeypatch.setattr(placement, "MAX_PAIRS", len(pairs))
    placement.arrange(pairs)


def test_device_outside_every_section_fails(row):
    cell, sections = small_sections()
    with pytest.raises(placement.PlacementError, match="MN9 lie in no section"):
        placement.place(cell.transistors, row, kept=cell.ports, sections=sections[1:])


def test_sections_place_every_device_once(row):
    cell, sections = small_sections()
    columns, results = placement.place(cell.transistors, row, kept=cell.ports,
                                       sections=sections)
    placed = [device.name for column in columns if column.kind == "gate"
              for device in (column.n_device, column.p_device) if device is not None]
    assert sorted(placed) == sorted(device.name for device in cell.transistors)
    assert len(results) == len(sections)

# ============================================================================
# compare.py    datasheet figures against the kit's cells
# ============================================================================

from . import liberty

KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PAIRS = (("ted_or4err", "sg13g2_or4_1"), ("ted_dly_2", "sg13g2_dlygate4sd1_1"))


def worst(values, what):
    if not values:
        raise liberty.LibertyError(f"no {what} to take the worst of")
    return max(values)


def figures(cell):
    """Area, worst delay, mean leakage and worst switching energy at the reference point."""
    delays, energies = [], []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            for kind in ("cell_rise", "cell_fall"):
                delays += [liberty.table_value(table) for table in timing.children(kind)]
        for power in pin.children("internal_power"):
            pair = [liberty.table_value(table) for kind in ("rise_power", "fall_power")
                    for table in power.children(kind)]
            if len(pair) != 2:
                raise liberty.LibertyError(f"{cell.args[0]}: internal_power of "
                                           f"{pin.args[0]} lacks rise_power or fall_power")
            energies.append(sum(pair))
    name = cell.args[0]
    return {
        "area_um2": cell.number("area"),
        "delay_ps": worst(delays, f"delay of {name}") * 1000,
        "leakage_pw": cell.number("cell_leakage_power"),
        "energy_fj": worst(energies, f"energy of {name}") * 1000,
    }


def table(ours, kit, pairs=PAIRS):
    """Markdown rows of each cell beside its kit counterpart."""
    lines = ["| Cell | Area (um2) | Worst delay (ps) | Leakage (pW) | Energy (fJ) |",
             "|---|---|---|---|---|"]
    for own, reference in pairs:
        for name, library in ((own, ours), (reference, kit)):
            found = figures(library.child("cell", name))
            lines.append(f"| {name} | {found['area_um2']:.2f} | {found['delay_ps']:.0f} | "
                         f"{found['leakage_pw']:.0f} | {found['energy_fj']:.1f} |")
    return "\n".join(lines)

# ============================================================================
# template.py    row template and column grid from the rule table
# ============================================================================

import dataclasses
import math

# Kit template values that are conventions of the row, not design rules
RAIL_WIDTH = 440
TIE_HALF = 150
NWELL_BOTTOM = 1750
NWELL_OVERHANG = 240
PSD_BOTTOM = 1760
PSD_TOP = 3600
PSD_OVERHANG = 70
TIE_PSD_HALF = 180


def nm(value):
    return int(round(value * 1000))


def snap_up(value, step):
    return int(math.ceil(value / step) * step)


class TemplateError(Exception):
    pass


@dataclasses.dataclass
class Template:
    """Column grid, rows and diffusion bounds of one row cell, in nm."""
    grid: int
    site: int
    height: int
    half_pitch: int
    row_pitch: int
    rows: tuple
    ys: tuple                  # y of every row
    rule: dict
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    tie_low_top: int
    tie_high_bottom: int
    max_length: int
    pad: int                   # poly contact pad, square
    near: int                  # columns closer than this share no Metal1 row
    gap: int                   # contacted columns either side of a diffusion break
    margin: int                # outer contacted column to the cell edge
    via_pad: tuple             # Metal1 around Via1, x and y
    gate_pad: tuple            # Metal1 around a poly contact, x and y
    via_wide: tuple            # Metal1 around Via1 on a lone diffusion contact, x and y
    via_pad_metal2: tuple      # Metal2 around Via1, x and y

    # rows and columns
    def row_y(self, row):
        return self.ys[row]

    def contacted_space(self, length, narrow=False):
        """Centre of a gate of this length to the centre of a diffusion contact.

        Beside a device narrower than a contact, the wider diffusion of the contact keeps
        Gat.d from the gate's poly.
        """
        rule = self.rule
        space = length / 2 + rule["Cnt.f"] + rule["Cnt.a"] / 2
        if narrow:
            space = max(space, length / 2 + rule["Gat.d"] + self.contact_reach())
        return snap_up(space, self.grid)

    def uncontacted_space(self, left, right):
        """Centre to centre of two series gates with no contact between them.

        Each gate keeps its own square poly pad centred on it, so a pad must clear the
        other gate line by Gat.b. Pads of the two gates keep apart by their rows.
        """
        rule = self.rule
        lines = left / 2 + rule["Gat.b"] + right / 2
        pad_to_line = self.pad / 2 + rule["Gat.b"] + max(left, right) / 2
        return snap_up(max(lines, pad_to_line), self.grid)

    def pair_space(self):
        """Least distance of two contacted diffusion columns, set by their Metal2 via pads."""
        return self.via_pad_metal2[0] + self.rule["Mn.b"]

    # device diffusion
    def contact_reach(self):
        return self.rule["Cnt.a"] // 2 + self.rule["Cnt.c"]

    def narrow(self, width):
        """Whether a device is narrower than the diffusion of a contact."""
        return width < 2 * self.contact_reach()

    def n_span(self, width):
        """Diffusion y range of an NMOS of the given width, anchored to the first row."""
        first = self.row_y(self.rows[0])
        top = max(first + self.contact_reach(), self.n_bottom + width)
        bottom = top - width
        if bottom < self.n_bottom or top > self.n_top:
            raise TemplateError(f"NMOS width {width / 1000:.3f} um does not fit the row")
        return bottom, top

    def p_span(self, width):
        """Diffusion y range of a PMOS of the given width, anchored to the last row."""
        last = self.row_y(self.rows[-1])
        bottom = min(last - self.contact_reach(), self.p_top - width)
        top = bottom + width
        if bottom < self.p_bottom or top > self.p_top:
            raise TemplateError(f"PMOS width {width / 1000:.3f} um does not fit the row")
        return bottom, top

    def device_span(self, device, side):
        width = round(device.width * 1000)
        return self.n_span(width) if side == "n" else self.p_span(width)

    def shared_span(self, columns, index, side):
        """Diffusion y range common to every device beside an S/D column."""
        low, high = None, None
        for neighbour in (index - 1, index + 1):
            if not 0 <= neighbour < len(columns):
                continue
            device = getattr(columns[neighbour], f"{side}_device")
            if device is None:
                continue
            bottom, top = self.device_span(device, side)
            low = bottom if low is None else max(low, bottom)
            high = top if high is None else min(high, top)
        return low, high

    def contact_span(self, columns, index, side):
        """Diffusion y range of an S/D column, widened to a contact on the outer row where
        its devices are narrower than one."""
        low, high = self.shared_span(columns, index, side)
        reach = self.contact_reach()
        if low is not None and high - low < 2 * reach:
            y = self.row_y(self.rows[0] if side == "n" else self.rows[-1])
            low, high = min(low, y - reach), max(high, y + reach)
        return low, high

    def max_width(self, kind):
        if kind == "n":
            return self.n_top - self.n_bottom
        return self.p_top - self.p_bottom

    def contact_rows(self, low, high):
        reach = self.contact_reach()
        return [r for r in self.rows
                if self.row_y(r) - reach >= low and self.row_y(r) + reach <= high]


def build(rules):
    rule = {}
    for name in ("Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b",
                 "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2", "NW.c", "NW.d",
                 "NW.e", "M1.a", "M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c", "V1.c1",
                 "Mn.a", "Mn.b", "Mn.d", "pSD.c", "pSD.d", "pSD.i", "pSD.j"):
        value = rules.rule(name)
        rule[name] = nm(value * 1000) if name in ("M1.d", "Mn.d") else nm(value)

    # Metal2 enclosure of Via1 comes from the technology LEF
    side, end = rules.cut("Via1")["enclosure_above"]
    rule["Mn.c"], rule["Mn.c1"] = nm(side), nm(end)
    grid = nm(rules.grid)
    site = nm(rules.site_width)
    height = nm(rules.site_height)
    # Metal1 rows at the least pitch of two plain wires, so that as many rows as the
    # rules allow fit between the rails
    row_pitch = snap_up(rule["M1.a"] + rule["M1.b"], grid)

    # column pitch: a via pad beside a plain Metal1 line
    via_pad = rule["V1.a"] + 2 * rule["V1.c"]
    half_pitch = snap_up(via_pad / 2 + rule["M1.b"] + rule["M1.a"] / 2, 10)
    max_length = 2 * (half_pitch - rule["Cnt.f"] - rule["Cnt.a"] // 2)

    # dense columns
    pad = rule["Cnt.a"] + 2 * rule["Cnt.d"]
    metal1_via = (via_pad, rule["V1.a"] + 2 * rule["V1.c1"])
    metal2_via = (rule["V1.a"] + 2 * (rule["Mn.c1"] + 10), rule["V1.a"] + 2 * rule["Mn.c"])

    # a poly pad with a wire to the next row is an input pin, and must meet M1.d alone
    least = rule["M1.d"] / rule["M1.a"] - row_pitch - rule["M1.a"] / 2
    gate_pad = (rule["Cnt.a"], max(rule["Cnt.a"] + 2 * rule["M1.c1"],
                                   2 * snap_up(least, grid) if least > 0 else 0))

    # a lone diffusion contact under a via meets M1.d by a wider landing
    via_wide = (2 * snap_up(rule["M1.d"] / metal1_via[1] / 2, grid), metal1_via[1])
    near = max(via_pad + rule["M1.b"], rule["V1.a"] + rule["V1.b"])
    reach = rule["Cnt.a"] // 2 + rule["Cnt.c"]
    gap = max(2 * reach + rule["Act.b"], metal2_via[0] + rule["Mn.b"])
    margin = max(reach + rule["Act.b"] // 2,
                 metal2_via[0] // 2 + rule["Mn.b"] // 2 + rule["Mn.b"] % 2,
                 via_pad // 2 + rule["M1.b"] // 2)

    # diffusion bounds from ties, wells and poly end caps
    tie_low_top = TIE_HALF
    tie_high_bottom = height - TIE_HALF
    n_bottom = max(tie_low_top + rule["Gat.d"] + rule["Gat.c"], TIE_PSD_HALF + rule["pSD.j"])
    n_top = min(NWELL_BOTTOM - rule["NW.d"], PSD_BOTTOM - rule["pSD.j"])
    p_bottom = max(NWELL_BOTTOM + rule["NW.c"], PSD_BOTTOM + rule["pSD.i"])
    p_top = min(tie_high_bottom - rule["Gat.d"] - rule["Gat.c"], PSD_TOP - rule["pSD.i"])

    # Routing rows. The outer two take the diffusion contacts next to the diffusion
    # edges, and the inner rows follow at the plain wire pitch, far enough from a
    # contact pad that a wire of another net may run beside it.
    reach = rule["Cnt.a"] // 2 + rule["Cnt.c"]
    via_long = rule["V1.a"] + 2 * rule["V1.c1"]
    rail_edge = RAIL_WIDTH // 2 + rule["M1.b"] + via_long // 2
    low = snap_up(max(n_bottom + reach, rail_edge), grid)
    high = min(p_top - reach, height - rail_edge) // grid * grid
    step = snap_up(via_long / 2 + rule["M1.b"] + rule["M1.a"] / 2, grid)
    ys = [low]
    while ys[-1] + row_pitch <= high - step or len(ys) == 1 and low + step <= high - step:
        ys.append(ys[-1] + (step if len(ys) == 1 else row_pitch))
    ys.append(high)
    if len(ys) < 4:
        raise TemplateError("fewer than four routing rows fit between the rails")
    rows = tuple(range(len(ys)))
    return Template(grid, site, height, half_pitch, row_pitch, rows, tuple(ys), rule,
                    n_bottom, n_top, p_bottom, p_top, tie_low_top, tie_high_bottom,
                    max_length, pad, near, gap, margin, metal1_via, gate_pad, via_wide,
                    metal2_via)

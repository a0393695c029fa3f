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
    rule: dict
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    tie_low_top: int
    tie_high_bottom: int
    max_length: int

    # rows and columns
    def row_y(self, row):
        return row * self.row_pitch

    # device diffusion
    def contact_reach(self):
        return self.rule["Cnt.a"] // 2 + self.rule["Cnt.c"]

    def n_span(self, width):
        """Diffusion y range of an NMOS of the given width, anchored to row 2."""
        first = self.row_y(self.rows[0])
        top = max(first + self.contact_reach(), self.n_bottom + width)
        bottom = top - width
        if bottom < self.n_bottom or top > self.n_top:
            raise TemplateError(f"NMOS width {width / 1000:.3f} um does not fit the row")
        if bottom > first - self.contact_reach():
            raise TemplateError(f"NMOS width {width / 1000:.3f} um is too narrow for a contact")
        return bottom, top

    def p_span(self, width):
        """Diffusion y range of a PMOS of the given width, anchored to the top row."""
        last = self.row_y(self.rows[-1])
        bottom = min(last - self.contact_reach(), self.p_top - width)
        top = bottom + width
        if bottom < self.p_bottom or top > self.p_top:
            raise TemplateError(f"PMOS width {width / 1000:.3f} um does not fit the row")
        if top < last + self.contact_reach():
            raise TemplateError(f"PMOS width {width / 1000:.3f} um is too narrow for a contact")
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

    def max_width(self, kind):
        if kind == "n":
            return self.n_top - self.n_bottom
        return self.p_top - self.p_bottom

    def contact_rows(self, low, high):
        reach = self.contact_reach()
        return [r for r in self.rows
                if self.row_y(r) - reach >= low and self.row_y(r) + reach <= high]

    def gate_contact_rows(self, n_top, p_bottom):
        """Rows where a poly contact clears every diffusion of the cell."""
        clear = self.rule["Cnt.a"] // 2 + self.rule["Cnt.e"]
        pad = self.rule["Cnt.a"] // 2 + self.rule["Cnt.d"] + self.rule["Gat.d"]
        reach = max(clear, pad)
        return [r for r in self.rows
                if self.row_y(r) - reach >= n_top and self.row_y(r) + reach <= p_bottom]


def build(rules):
    rule = {}
    for name in ("Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b",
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
    row_pitch = nm(rules.routing("Metal1")["pitch"])

    # column pitch: a via pad beside a plain Metal1 line
    via_pad = rule["V1.a"] + 2 * rule["V1.c"]
    half_pitch = snap_up(via_pad / 2 + rule["M1.b"] + rule["M1.a"] / 2, 10)
    max_length = 2 * (half_pitch - rule["Cnt.f"] - rule["Cnt.a"] // 2)

    # routing rows clear of the rails
    via_long = rule["V1.a"] + 2 * rule["V1.c1"]
    rail_edge = RAIL_WIDTH // 2 + rule["M1.b"] + via_long // 2
    rows = tuple(r for r in range(1, height // row_pitch + 1)
                 if r * row_pitch >= rail_edge and r * row_pitch <= height - rail_edge)
    if len(rows) < 4:
        raise TemplateError("fewer than four routing rows fit between the rails")

    # diffusion bounds from ties, wells and poly end caps
    tie_low_top = TIE_HALF
    tie_high_bottom = height - TIE_HALF
    n_bottom = max(tie_low_top + rule["Gat.d"] + rule["Gat.c"], TIE_PSD_HALF + rule["pSD.j"])
    n_top = min(NWELL_BOTTOM - rule["NW.d"], PSD_BOTTOM - rule["pSD.j"])
    p_bottom = max(NWELL_BOTTOM + rule["NW.c"], PSD_BOTTOM + rule["pSD.i"])
    p_top = min(tie_high_bottom - rule["Gat.d"] - rule["Gat.c"], PSD_TOP - rule["pSD.i"])
    return Template(grid, site, height, half_pitch, row_pitch, rows, rule,
                    n_bottom, n_top, p_bottom, p_top, tie_low_top, tie_high_bottom,
                    max_length)

# ============================================================================
# frame.py    column positions, diffusion and poly pad rows
# ============================================================================

import dataclasses
import math

from .template import TemplateError, snap_up

HALVES = ("g", "n", "p")


@dataclasses.dataclass
class Frame:
    xs: list                   # centre of every column, nm
    width: int
    grid: list                 # columns that carry Metal1 and Metal2
    activ: list                # (side, x0, y0, x1, y1)
    pad_rows: dict             # (column, half) -> rows a poly pad may take
    near: list                 # grid column pairs that share no Metal1 row
    pad_pairs: list            # close poly pads and their distance in x
    metal2_pairs: list         # grid column pairs whose Metal2 via pads may clash
    least: list = None         # column centres at their least distances, before centring


def gate_length(column):
    devices = [d for d in (column.n_device, column.p_device) if d is not None]
    return max(round(d.length * 1000) for d in devices)


def halves(column):
    """Poly pads of a gate column: one, or one per side in a split column."""
    n, p = column.n_device, column.p_device
    if n is not None and p is not None and n.gate != p.gate:
        return [("n", n.gate), ("p", p.gate)]
    return [("g", (n or p).gate)]


def spans_differ(left, right, t):
    """Whether two gate columns have diffusions of different extent on either side."""
    for side in ("n", "p"):
        devices = [getattr(column, f"{side}_device") for column in (left, right)]
        if None in devices:
            if devices != [None, None]:
                return True
        elif t.device_span(devices[0], side) != t.device_span(devices[1], side):
            return True
    return False


def chain_end(columns, index):
    return (index == 0 or index == len(columns) - 1
            or columns[index - 1].kind == "gap" or columns[index + 1].kind == "gap")


# ----------------------------------------------------------------------------
# Column positions
# ----------------------------------------------------------------------------

def positions(columns, t, contacted, relaxed=(), apart=None, paired=True):
    """Column centres from the left cell edge, before centring.

    A relaxed gate and contact pair is spaced so that the two columns may carry Metal1
    of different nets on one row, by apart or else by the near distance of the template.
    Without paired, contacted columns are not held apart for their Metal2 via pads, which
    gives the least distance of every two columns under any relaxed pairs.
    """
    spread = apart or t.near

    def space(left, right, gate):
        tight = t.contacted_space(gate_length(columns[gate]), narrow(columns[gate]))
        return max(tight, spread) if (left, right) in relaxed else tight

    def narrow(column):
        return any(t.narrow(round(device.width * 1000))
                   for device in (column.n_device, column.p_device) if device is not None)

    xs = [None] * len(columns)
    last_contact = None
    for index, column in enumerate(columns):
        if index == 0:
            xs[index] = t.margin
            last_contact = xs[index]
            continue
        previous = columns[index - 1]
        if column.kind == "gap":
            xs[index] = xs[index - 1] + t.gap // 2
        elif column.kind == "sd" and previous.kind == "gap":
            xs[index] = xs[index - 2] + t.gap
            last_contact = xs[index]
        elif column.kind == "sd":
            gate = xs[index - 1]
            if index in contacted or chain_end(columns, index):
                xs[index] = max(gate + space(index - 1, index, index - 1),
                                last_contact + t.pair_space() if paired else 0)
                last_contact = xs[index]
            else:
                # placed halfway once the next gate is known
                xs[index] = gate
        else:
            length = gate_length(column)
            sd = index - 1
            if sd in contacted or chain_end(columns, sd):
                xs[index] = xs[sd] + space(sd, index, index)
            else:
                gate = xs[sd - 1]
                apart = t.uncontacted_space(gate_length(columns[sd - 1]), length)

                # beside a split column the pads cannot stagger, so they keep Gat.b across
                if len(halves(column)) > 1 or len(halves(columns[sd - 1])) > 1:
                    apart = max(apart, t.pad + t.rule["Gat.b"])

                # a step in the diffusion lies Act.c past one gate and Gat.d before the other
                if spans_differ(columns[sd - 1], column, t):
                    apart = max(apart, snap_up(gate_length(columns[sd - 1]) / 2 + t.rule["Act.c"]
                                               + t.rule["Gat.d"] + length / 2, t.grid))
                if (sd - 1, index) in relaxed:
                    apart = max(apart, spread)
                xs[index] = gate + apart
                xs[sd] = (gate + xs[index]) // 2 // t.grid * t.grid
    return xs


# ----------------------------------------------------------------------------
# Diffusion rectangles
# ----------------------------------------------------------------------------

def diffusion(columns, xs, t, contacted):
    reach = t.contact_reach()
    shapes = []
    for index, column in enumerate(columns):
        if column.kind == "gate":
            # each device's diffusion runs Act.c past its gate at least
            extension = snap_up(gate_length(column) / 2 + t.rule["Act.c"], t.grid)
            left = min(xs[index - 1], xs[index] - extension)
            right = max(xs[index + 1], xs[index] + extension)
            for side in ("n", "p"):
                device = getattr(column, f"{side}_device")
                if device is not None:
                    low, high = t.device_span(device, side)
                    shapes.append((side, left, low, right, high))
        elif column.kind == "sd" and (index in contacted or chain_end(columns, index)):
            for side in ("n", "p"):
                if getattr(column, side) is None:
                    continue
                low, high = t.contact_span(columns, index, side)
                shapes.append((side, xs[index] - reach, low, xs[index] + reach, high))
    return shapes


def box_distance(a, b):
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def pad_rows(column, x, t, shapes, half):
    """Rows where a poly pad and its contact clear every diffusion of the cell."""
    rule = t.rule
    n, p = column.n_device, column.p_device
    rows = []
    for row in t.rows:
        y = t.row_y(row)
        pad = (x - t.pad // 2, y - t.pad // 2, x + t.pad - t.pad // 2, y + t.pad - t.pad // 2)
        cut = (x - rule["Cnt.a"] // 2, y - rule["Cnt.a"] // 2,
               x + rule["Cnt.a"] - rule["Cnt.a"] // 2, y + rule["Cnt.a"] - rule["Cnt.a"] // 2)
        if any(overlaps(pad, s[1:]) or box_distance(pad, s[1:]) < rule["Gat.d"]
               or box_distance(cut, s[1:]) < rule["Cnt.e"] for s in shapes):
            continue

        # the pad must lie on its own poly, between its devices
        if half in ("g", "n") and n is not None and y < t.device_span(n, "n")[1]:
            continue
        if half in ("g", "p") and p is not None and y > t.device_span(p, "p")[0]:
            continue
        if half == "n" and y > t.device_span(p, "p")[0]:
            continue
        if half == "p" and y < t.device_span(n, "n")[1]:
            continue
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------------

def build(columns, t, contacted, relaxed=(), apart=None):
    """Positions, diffusion and pad rows of a placed row; contacted lists sd columns."""
    contacted = set(contacted)
    xs = positions(columns, t, contacted, {tuple(pair) for pair in relaxed}, apart)
    span = xs[-1] + t.margin
    width = snap_up(span, t.site)
    shift = (width - span) // 2 // t.grid * t.grid
    xs = [x + shift for x in xs]

    shapes = diffusion(columns, xs, t, contacted)
    rows = {}
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        for half, net in halves(column):
            rows[index, half] = pad_rows(column, xs[index], t, shapes, half)
            if not rows[index, half]:
                raise TemplateError(f"no row of gate column {index} ({net}) takes a poly pad")

    grid = [index for index, column in enumerate(columns)
            if column.kind == "gate" or index in contacted]
    near = [(a, b) for a, b in zip(grid, grid[1:]) if xs[b] - xs[a] < t.near]
    keys = sorted(rows)
    pad_pairs = [(a, b, abs(xs[a[0]] - xs[b[0]])) for i, a in enumerate(keys)
                 for b in keys[i + 1:] if abs(xs[a[0]] - xs[b[0]]) < t.pad + t.rule["Gat.b"]]
    rule = t.rule
    metal2_pairs = [(a, b) for i, a in enumerate(grid) for b in grid[i + 1:]
                    if xs[b] - xs[a] < t.via_pad_metal2[0] + rule["Mn.b"]]
    least = positions(columns, t, contacted, paired=False)
    return Frame(xs, width, grid, shapes, rows, near, pad_pairs, metal2_pairs, least)

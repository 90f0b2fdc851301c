"""Register columns."""

from dataclasses import dataclass

import gdstk
import hdl21 as h

from busk import circuits
from busk.rules import MET2_PAD, SPINE_HALF
from busk.sticks import nm

# Spine pins at the bottom end cap, each with the spine track it sits on
SPINE_PINS = {"CK": "CLK", "SE": "SE", "DE": "DE", "RESET_B": "RESET_B"}

DRIVER_OUTPUTS = ("CLK", "CLKB")

# Spine bridges reach this far onto the spine of each row
BRIDGE_OVERLAP = 70
STITCH_HALF = 70


class ColumnError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    kind: str
    drive: int
    bits: int

    @property
    def name(self) -> str:
        return f"{self.slice_name}_col{self.bits}"

    @property
    def slice_name(self) -> str:
        return circuits.cell_name(self.kind, self.drive)

    def parts(self) -> dict:
        # Name the cell that fills each role of the column
        return {"slice": self.slice_name, "driver": circuits.cell_name("clkdrv", None), "endcap": circuits.cell_name("endcap", None)}

    def ports(self) -> tuple:
        # Buses run most significant bit first, as the CDL writes them
        bus = lambda name: tuple(f"{name}[{bit}]" for bit in reversed(range(self.bits)))
        return ("CK", "SE", "DE", "RESET_B", "SI", *bus("D"), *bus("Q"), "VPWR", "VGND")

    def rows(self) -> list:
        # Stack from the bottom, and flip every odd row so neighbours share a rail
        names = ["endcap", "driver", *(f"bit{bit}" for bit in range(self.bits)), "endcap"]
        return [(name, row % 2 == 1) for row, name in enumerate(names)]


def check(column: Column) -> None:
    slice_ = circuits.SLICES.get(column.kind)
    if slice_ is None:
        raise ColumnError(f"column of unknown slice '{column.kind}'")
    if not {"D", "SI", "Q"} <= set(slice_.ports):
        raise ColumnError(f"column of '{column.kind}': only a scan slice with D, SI and Q can be stitched")
    if column.drive not in slice_.drives:
        raise ColumnError(f"column of {column.kind} has no drive X{column.drive}")
    if isinstance(column.bits, bool) or not isinstance(column.bits, int) or column.bits < 2:
        raise ColumnError(f"column of {column.slice_name}: bits must be a whole number of at least 2, not {column.bits!r}")


# Schematic

def schematic(column: Column, slice_module, driver_module, endcap_module) -> h.Module:
    check(column)
    module = h.Module(name=column.name)
    for name in ("CK", "SE", "DE", "RESET_B", "SI"):
        module.add(h.Port(name=name))
    module.add(h.Port(name="D", width=column.bits))
    module.add(h.Port(name="Q", width=column.bits))
    for name in ("VPWR", "VGND"):
        module.add(h.Port(name=name))
    m = module
    clk = m.add(h.Signal(name="CLK"))
    clkb = m.add(h.Signal(name="CLKB"))

    # Place the rows bottom to top, as the layout does
    m.add(endcap_module(VPWR=m.VPWR, VGND=m.VGND), name="cap_bottom")
    m.add(driver_module(CK=m.CK, CLK=clk, CLKB=clkb, VPWR=m.VPWR, VGND=m.VGND), name="driver")
    for bit in range(column.bits):
        scan_in = m.SI if bit == 0 else m.Q[bit - 1]
        m.add(slice_module(D=m.D[bit], SI=scan_in, SE=m.SE, CLK=clk, CLKB=clkb, Q=m.Q[bit], VPWR=m.VPWR, VGND=m.VGND), name=f"bit{bit}")
    m.add(endcap_module(VPWR=m.VPWR, VGND=m.VGND), name="cap_top")
    return module


# Layout

@dataclass
class _Row:
    name: str
    cell: gdstk.Cell
    sticks: object
    flipped: bool
    bottom: int

    def y(self, value: int) -> int:
        return self.bottom + (self.sticks.height - value if self.flipped else value)

    def rect(self, x0, y0, x1, y1):
        low, high = sorted((self.y(y0), self.y(y1)))
        return (x0, low, x1, high)


def layout(column: Column, cells: dict, sticks: dict, template) -> gdstk.Library:
    # cells and sticks map "slice", "driver" and "endcap" to a drawn cell and its sticks
    check(column)
    height = nm(template.site.height)
    for role in ("slice", "driver", "endcap"):
        if sticks[role].height != height:
            raise ColumnError(f"{cells[role].name} is {sticks[role].height} nm high, not the bit pitch {height} nm")

    library = gdstk.Library("busk", unit=1e-6, precision=1e-9)
    top = library.new_cell(column.name)
    for role in ("endcap", "driver", "slice"):
        library.add(cells[role])

    # Place the rows
    rows = []
    for index, (name, flipped) in enumerate(column.rows()):
        role = "slice" if name.startswith("bit") else name
        row = _Row(name, cells[role], sticks[role], flipped, index * height)
        origin = (0, (row.bottom + (height if flipped else 0)) / 1000)
        top.add(gdstk.Reference(row.cell, origin, x_reflection=flipped))
        rows.append(row)
    width = max(row.sticks.width for row in rows)
    shapes = []
    labels = []

    def add(layer, rect):
        shapes.append((layer, rect))

    add("boundary", (0, 0, width, len(rows) * height))

    # Bridge the spines over every junction, and join spine pieces into nets
    groups = _bridge(column, rows, template, add)

    # Label the spine ends of the bottom end cap
    for pin, track in SPINE_PINS.items():
        piece = _piece_at_edge(rows[0], track, low=True)
        found = groups[(0, track, piece.y0)]
        if found - {pin}:
            raise ColumnError(f"{column.name}: the {track} track at the bottom end cap carries {sorted(found)}, not {pin}")
        labels.append(("met2", pin, rows[0].rect(piece.x - SPINE_HALF, piece.y0, piece.x + SPINE_HALF, piece.y1)))

    # Stitch each Q to the next SI on met2, jogging over the shared rail
    bits = [row for row in rows if row.name.startswith("bit")]
    for lower, upper in zip(bits, bits[1:]):
        _stitch(lower, upper, template, add)

    # Label data pins, the scan input and the scan output
    for bit, row in enumerate(bits):
        for pin in row.sticks.pins:
            if pin.name in ("D", "Q") or (pin.name == "SI" and bit == 0):
                name = "SI" if pin.name == "SI" else f"{pin.name}[{bit}]"
                labels.append(("li1", name, row.rect(*pin.rect)))
    labels.append(("met2", "SI", _landing(bits[0], "SI", template)))
    labels.append(("met2", f"Q[{column.bits - 1}]", _landing(bits[-1], "Q", template)))

    # Label every rail piece, each as wide as the wider row beside it
    half = nm(template.rails.met1_width) // 2
    for junction in range(len(rows) + 1):
        beside = rows[max(junction - 1, 0) : junction + 1]
        rail = _rail(beside[0], junction * height)
        y = junction * height
        labels.append(("met1", rail, (0, y - half, max(row.sticks.width for row in beside), y + half)))

    # Draw
    for layer, rect in shapes:
        number, datatype = template.layer(layer)
        top.add(_rectangle(rect, number, datatype))
    for metal, name, rect in labels:
        number, datatype = template.layer(metal, "pin")
        top.add(_rectangle(rect, number, datatype))
        number, datatype = template.layer(metal, "label")
        top.add(gdstk.Label(name, ((rect[0] + rect[2]) / 2000, (rect[1] + rect[3]) / 2000), layer=number, texttype=datatype))
    return library


def _rail(row, y):
    # VGND sits at the bottom of an unflipped cell
    at_bottom = y == row.bottom
    return "VGND" if at_bottom != row.flipped else "VPWR"


def _bridge(column, rows, template, add):
    # Every spine piece starts as its own group, named by its cell's net,
    # because the cells name their spine nets as the column does
    groups = {}
    owner = {}
    for index, row in enumerate(rows):
        for piece in row.sticks.spines:
            groups[(index, piece.name, piece.y0)] = {piece.net} if piece.net else set()
            owner[(index, piece.name, piece.y0)] = (index, piece.name, piece.y0)

    def find(key):
        while owner[key] != key:
            key = owner[key]
        return key

    driver_row = next(index for index, row in enumerate(rows) if row.name == "driver")
    inset = nm(template.spines.end_inset)
    for junction in range(1, len(rows)):
        below, above = rows[junction - 1], rows[junction]
        y = junction * below.sticks.height
        for name in template.spine_names:
            lower = _piece_at_edge(below, name, low=False)
            upper = _piece_at_edge(above, name, low=True)
            reach = (y - max(below.y(lower.y0), below.y(lower.y1)), min(above.y(upper.y0), above.y(upper.y1)) - y)
            if max(reach) > inset:
                raise ColumnError(f"{column.name}: the {name} spine stops {max(reach) / 1000:.3f} um from junction {junction}, more than its end inset")

            # Keep the driver's outputs off the end cap below it
            if junction == driver_row and upper.net in DRIVER_OUTPUTS:
                continue
            first = find((junction - 1, name, lower.y0))
            second = find((junction, name, upper.y0))
            nets = groups[first] | groups[second]
            if len(nets) > 1:
                raise ColumnError(f"{column.name}: a bridge of {name} at junction {junction} would join {' and '.join(sorted(nets))}")
            owner[second] = first
            groups[first] = nets
            add("met2", (lower.x - SPINE_HALF, y - inset - BRIDGE_OVERLAP, lower.x + SPINE_HALF, y + inset + BRIDGE_OVERLAP))
    return {key: groups[find(key)] for key in owner}


def _piece_at_edge(row, name, low):
    # Find the piece of a spine that reaches the row's lower or upper edge
    pieces = [piece for piece in row.sticks.spines if piece.name == name]
    if not pieces:
        raise ColumnError(f"{row.cell.name} has no {name} spine")
    ends = [(row.y(piece.y0), row.y(piece.y1), piece) for piece in pieces]
    if low:
        return min(ends, key=lambda end: min(end[0], end[1]))[2]
    return max(ends, key=lambda end: max(end[0], end[1]))[2]


def _landing_point(row, net, template):
    vias = [via for via in row.sticks.vias if via.net == net and via.spine.startswith("stitch")]
    if len(vias) != 1:
        raise ColumnError(f"{row.cell.name} has {len(vias)} stitch landings for {net}, expected 1")
    via = vias[0]
    return via.x, row.y(nm(template.met1_track_y(via.track)))


def _landing(row, net, template):
    x, y = _landing_point(row, net, template)
    return (x - MET2_PAD[0], y - MET2_PAD[1], x + MET2_PAD[0], y + MET2_PAD[1])


def _stitch(lower, upper, template, add):
    out_x, out_y = _landing_point(lower, "Q", template)
    in_x, in_y = _landing_point(upper, "SI", template)
    junction = upper.bottom
    if not out_y < junction < in_y:
        raise ColumnError(f"stitch from {lower.name} to {upper.name} does not cross their shared rail")
    left, right = sorted((out_x, in_x))
    add("met2", (out_x - STITCH_HALF, out_y, out_x + STITCH_HALF, junction + STITCH_HALF))
    add("met2", (left - STITCH_HALF, junction - STITCH_HALF, right + STITCH_HALF, junction + STITCH_HALF))
    add("met2", (in_x - STITCH_HALF, junction - STITCH_HALF, in_x + STITCH_HALF, in_y))


def _rectangle(rect, layer, datatype):
    x0, y0, x1, y1 = rect
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype)

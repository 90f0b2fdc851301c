"""Slice layout from sticks."""

import gdstk

from busk.placement import implant_edge
from busk.routing import Geometry, npc_groups, on_met1, served_by_jumper
from busk.rules import (
    LI_HALF,
    LICON_HALF,
    MCON_HALF,
    MCON_PAD,
    MET1_SPACE,
    MET2_PAD,
    NPC_ENCLOSURE,
    POLY_ENDCAP,
    POLY_HALF,
    POLY_PAD,
    PSDM_SPACE,
    SPINE_HALF,
    VIA_HALF,
    VIA_PAD,
    WIRE_HALF,
)
from busk.sticks import Sticks, nm

# psdm stands 5 nm past its enclosure rule, and rail mcons sit one per site
PSDM_ENCLOSURE = 130
RAIL_MCON_PITCH = 460


class LayoutError(ValueError):
    pass


def draw(sticks: Sticks, template) -> gdstk.Library:
    library = gdstk.Library("busk", unit=1e-6, precision=1e-9)
    cell = library.new_cell(sticks.cell)
    _Drawing(sticks, template, cell).run()
    return library


class _Drawing:
    def __init__(self, sticks, template, cell):
        self.sticks = sticks
        self.template = template
        self.cell = cell
        self.geometry = Geometry(sticks, template)
        self.width = sticks.width
        self.height = sticks.height
        self.shapes = {}
        self.polygons = {}

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.sticks.cell}: empty {layer} rectangle at ({x0}, {y0})")
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    def run(self):
        self.boundary()
        self.wells()
        self.rails()
        self.tap()
        self.diffusion()
        self.gates()
        self.contacts()
        self.jumpers()
        self.pins()
        self.wires()
        self.spines()
        self.implants()
        self.emit()
        self.labels()

    # Frame
    def boundary(self):
        self.rect("boundary", 0, 0, self.width, self.height)

    def wells(self):
        wells = self.template.wells
        overhang = nm(wells.nwell_overhang)
        self.rect("nwell", -overhang, nm(wells.nwell[0]), self.width + overhang, nm(wells.nwell[1]))
        self.rect("hvtp", 0, nm(wells.hvtp[0]), self.width, nm(wells.hvtp[1]))

    def rails(self):
        half_li = nm(self.template.rails.li1_width) // 2
        half_met1 = nm(self.template.rails.met1_width) // 2
        for y in (0, self.height):
            self.rect("li1", 0, y - half_li, self.width, y + half_li)
            self.rect("met1", 0, y - half_met1, self.width, y + half_met1)
            x = RAIL_MCON_PITCH // 2
            while x + MCON_HALF <= self.width:
                self.rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
                x += RAIL_MCON_PITCH

    def tap(self):
        tap = self.template.tap
        x = nm(tap.x)
        half = nm(tap.width) // 2
        ptap = [nm(v) for v in tap.ptap_y]
        ntap = [nm(v) for v in tap.ntap_y]
        self.rect("tap", x - half, ptap[0], x + half, ptap[1])
        self.rect("tap", x - half, ntap[0], x + half, ntap[1])
        for licon in (self.geometry.ptap_licon(), self.geometry.ntap_licon()):
            self.rect("licon", x - LICON_HALF, licon[0], x + LICON_HALF, licon[1])
        for _, rect in self.geometry.tap_li1():
            self.rect("li1", *rect)

        # Implants of the tap column meet those of a neighbour on the same edges
        site = implant_edge(self.template)
        nsdm_top = nm(self.template.wells.nsdm[0])
        self.rect("nsdm", 0, nsdm_top, site, -nsdm_top)
        self.rect("psdm", 0, -nsdm_top, site, ptap[1] + PSDM_ENCLOSURE)
        self.rect("nsdm", 0, ntap[0] - PSDM_ENCLOSURE, site, ntap[1] + PSDM_ENCLOSURE)
        self.rect("psdm", 0, ntap[1] + PSDM_ENCLOSURE, site, nm(self.template.wells.psdm[1]))

    # Devices
    def diffusion(self):
        for diff in self.sticks.diffs:
            low, high = self.geometry.band(diff.row, diff.width)
            self.rect("diff", diff.x0, low, diff.x1, high)

    def gates(self):
        geometry = self.geometry
        for gate in self.sticks.gates:
            x = gate.x
            low_end = geometry.n_bottom - POLY_ENDCAP
            high_end = geometry.p_top + POLY_ENDCAP
            n_top = geometry.n_bottom + (gate.n.width if gate.n else 0)
            p_bottom = geometry.p_top - (gate.p.width if gate.p else 0)
            if gate.split:
                pads = [("n", gate.n_track), ("p", gate.p_track)]
            else:
                track = gate.p_track if gate.p else gate.n_track
                pads = [("both" if gate.p and gate.n else (gate.p or gate.n).row, track)]
            pads = [(row, track) for row, track in pads if track]
            centres = {}
            for row, track in pads:
                centre = geometry.pad_centre(gate, row, track)
                if centre is None:
                    raise LayoutError(f"{self.sticks.cell}: gate at {x} has no room for its contact")
                centres[row] = centre
                self.gate_pad(x + gate.shift, centre, track)

            # Run the poly over the diffusion it gates and into its pads
            if gate.split:
                self.rect("poly", x - POLY_HALF, low_end, x + POLY_HALF, centres["n"] + POLY_PAD[1])
                self.rect("poly", x - POLY_HALF, centres["p"] - POLY_PAD[1], x + POLY_HALF, high_end)
            elif not centres:
                if not gate.full:
                    raise LayoutError(f"{self.sticks.cell}: gate at {x} has no contact and no bar")
                self.rect("poly", x - POLY_HALF, low_end, x + POLY_HALF, high_end)
            else:
                centre = next(iter(centres.values()))
                bottom = low_end if gate.n else min(p_bottom - POLY_ENDCAP, centre - POLY_PAD[1])
                top = high_end if gate.p else max(n_top + POLY_ENDCAP, centre + POLY_PAD[1])
                self.rect("poly", x - POLY_HALF, bottom, x + POLY_HALF, top)

        # Join the gates of each group with a poly bar
        for link in self.sticks.links:
            self.rect("poly", link.x0 - POLY_HALF, link.y - POLY_HALF, link.x1 + POLY_HALF, link.y + POLY_HALF)

    def gate_pad(self, x, centre, track):
        y = self.geometry.track_y(track)
        self.rect("poly", *self.geometry.gate_poly(x, centre))
        self.rect("licon", x - LICON_HALF, centre - LICON_HALF, x + LICON_HALF, centre + LICON_HALF)
        self.rect("npc", x - LICON_HALF - NPC_ENCLOSURE, centre - LICON_HALF - NPC_ENCLOSURE,
                  x + LICON_HALF + NPC_ENCLOSURE, centre + LICON_HALF + NPC_ENCLOSURE)
        self.rect("li1", *self.geometry.gate_li1(x, centre, y))
        self.mcon(x, track)

    def contacts(self):
        geometry = self.geometry
        by_place = {}
        straps = {(strap.x, strap.net) for strap in self.sticks.straps}
        for contact in self.sticks.contacts:
            by_place.setdefault((contact.x, contact.net), []).append(contact)
        for (x, net), contacts in sorted(by_place.items()):
            for contact in contacts:
                for licon in geometry.contact_licons(contact):
                    self.rect("licon", x - LICON_HALF, licon, x + LICON_HALF, licon + 2 * LICON_HALF)

            # Join the two rows where the stick diagram straps them, and draw
            # each contact on its own elsewhere
            groups = [contacts] if (x, net) in straps else [[contact] for contact in contacts]
            for group in groups:
                tracks = sorted({contact.track for contact in group if contact.track})
                levels = [geometry.track_y(track) for track in tracks]
                for track in tracks:
                    self.mcon(x, track)
                x0, y0, x1, y1 = geometry.column_li1(x, group, levels[0] if levels else None)
                if levels:
                    y0, y1 = min(y0, min(levels) - LI_HALF), max(y1, max(levels) + LI_HALF)
                self.rect("li1", x0, y0, x1, y1)

    def jumpers(self):
        for jumper in self.sticks.jumpers:
            self.rect("li1", jumper.x0, jumper.y0, jumper.x1, jumper.y1)

    def pins(self):
        for pin in self.sticks.pins:
            y = self.geometry.track_y(pin.track) if pin.track else None
            if pin.track:
                self.mcon((pin.rect[0] + pin.rect[2]) // 2, pin.track)
            self.rect("li1", *self.geometry.pin_li1(pin.rect, y))

    # Metal
    def mcon(self, x, track):
        # Leave out the mcons that a jumper already serves, and every mcon of an li1 level
        if not on_met1(track):
            return
        y = self.geometry.track_y(track)
        for jumper in self.sticks.jumpers:
            if jumper.track == track and served_by_jumper(x, jumper.x0, jumper.x1):
                return
        self.rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
        self.rect("met1", x - MCON_PAD[0], y - MCON_PAD[1], x + MCON_PAD[0], y + MCON_PAD[1])

    def wires(self):
        for wire in self.sticks.wires:
            y = self.geometry.track_y(wire.track)
            if not on_met1(wire.track):
                self.rect("li1", wire.x0 - LI_HALF, y - LI_HALF, wire.x1 + LI_HALF, y + LI_HALF)
            elif wire.x1 > wire.x0:
                self.rect("met1", wire.x0, y - WIRE_HALF, wire.x1, y + WIRE_HALF)

        for via in self.sticks.vias:
            y = self.geometry.track_y(via.track)
            self.rect("via", via.x - VIA_HALF, y - VIA_HALF, via.x + VIA_HALF, y + VIA_HALF)
            self.rect("met1", via.x - VIA_PAD[0], y - VIA_PAD[1], via.x + VIA_PAD[0], y + VIA_PAD[1])
            self.rect("met2", via.x - MET2_PAD[0], y - MET2_PAD[1], via.x + MET2_PAD[0], y + MET2_PAD[1])

        # Fill the notch between two pads of one track that sit closer than the met1 spacing
        pads = [rect for rect in self.shapes["met1"] if rect[3] - rect[1] in (2 * MCON_PAD[1], 2 * VIA_PAD[1])]
        pads.sort(key=lambda rect: (rect[1] + rect[3], rect[0]))
        for first, second in zip(pads, pads[1:]):
            if first[1] + first[3] != second[1] + second[3]:
                continue
            if 0 < second[0] - first[2] < MET1_SPACE:
                half = min(first[3] - first[1], second[3] - second[1]) // 2
                y = (first[1] + first[3]) // 2
                self.rect("met1", first[2] - 5, y - half, second[0] + 5, y + half)

    def spines(self):
        for spine in self.sticks.spines:
            self.rect("met2", spine.x - SPINE_HALF, spine.y0, spine.x + SPINE_HALF, spine.y1)

    # Implants
    def implants(self):
        site = implant_edge(self.template)
        nsdm = [nm(v) for v in self.template.wells.nsdm]
        psdm_top = nm(self.template.wells.psdm[1])
        self.rect("nsdm", site, nsdm[0], self.width, nsdm[1])

        # Cover each pfet diffusion, then close gaps narrower than the psdm spacing
        p_diffs = []
        for diff in self.sticks.diffs:
            if diff.row == "p":
                low, high = self.geometry.band("p", diff.width)
                p_diffs.append((diff.x0 - PSDM_ENCLOSURE, low - PSDM_ENCLOSURE, diff.x1 + PSDM_ENCLOSURE, psdm_top))
        # Run a full-width strip along the top, clear of every gate contact
        strip = self.geometry.p_top - nm(self.template.devices.min_width) - PSDM_ENCLOSURE
        p_diffs.append((site, strip, self.width, psdm_top))
        region = _region(p_diffs)
        region = gdstk.offset(region, PSDM_SPACE / 2 / 1000, join="miter", use_union=True)
        region = gdstk.offset(region, -PSDM_SPACE / 2 / 1000, join="miter", use_union=True)
        frame = gdstk.rectangle((site / 1000, 0), (self.width / 1000, psdm_top / 1000))
        region = gdstk.boolean(region, frame, "and")
        self.polygons.setdefault("psdm", []).extend(region)

        # Stretch the psdm to the right edge, so an abutting cell meets it
        last = max(p_diffs[:-1], key=lambda rect: rect[2], default=None)
        if last is not None and last[2] < self.width:
            self.rect("psdm", last[2] - PSDM_ENCLOSURE, last[1], self.width, psdm_top)

        # Join the npc of gate contacts closer than its spacing
        self.shapes["npc"] = npc_groups(self.shapes.pop("npc", []))

    def emit(self):
        layer = self.template.layer
        polygons = self.polygons
        for name in sorted(set(self.shapes) | set(polygons)):
            number, datatype = layer(name)
            merged = gdstk.boolean(_region(sorted(self.shapes.get(name, []))), polygons.get(name, []), "or")
            for polygon in merged:
                polygon.layer = number
                polygon.datatype = datatype
                self.cell.add(polygon)

    def labels(self):
        layer = self.template.layer
        pins = []
        for pin in self.sticks.pins:
            pins.append(("li1", pin.name, pin.rect))

            # Offer the met1 of a data pin's own wire too, because that wire
            # can cover the li1 pin and leave a router no place for an mcon
            if on_met1(pin.track):
                x = (pin.rect[0] + pin.rect[2]) // 2
                y = self.geometry.track_y(pin.track)
                pins.append(("met1", pin.name, (x - WIRE_HALF, y - WIRE_HALF, x + WIRE_HALF, y + WIRE_HALF)))
        for spine in self.sticks.spines:
            if spine.net:
                pins.append(("met2", spine.net, (spine.x - SPINE_HALF, spine.y0, spine.x + SPINE_HALF, spine.y1)))

        # Offer each stitch landing as a met2 pin too
        for via in self.sticks.vias:
            if via.spine.startswith("stitch"):
                y = self.geometry.track_y(via.track)
                pins.append(("met2", via.net, (via.x - MET2_PAD[0], y - MET2_PAD[1], via.x + MET2_PAD[0], y + MET2_PAD[1])))
        half = nm(self.template.rails.met1_width) // 2
        pins.append(("met1", "VGND", (0, -half, self.width, half)))
        pins.append(("met1", "VPWR", (0, self.height - half, self.width, self.height + half)))
        for metal, name, (x0, y0, x1, y1) in pins:
            number, datatype = layer(metal, "pin")
            self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
            number, datatype = layer(metal, "label")
            self.cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=datatype))


def _region(rects):
    return [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in rects]

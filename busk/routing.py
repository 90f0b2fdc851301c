"""Routing of a placed stick diagram on li1 and met1."""

import itertools
from dataclasses import dataclass

from busk.rules import (
    LI_HALF,
    LI_SPACE,
    LI_WIDTH,
    LICON_ENCLOSURE,
    LICON_HALF,
    LICON_NPC_SPACE,
    LICON_PITCH,
    CONTACT_LICON_INSET,
    MCON_PAD,
    MCON_PITCH,
    MET1_SPACE,
    NEAR_DIFF,
    NPC_ENCLOSURE,
    NPC_SPACE,
    PAD_LICON_HIGH,
    PAD_LICON_LOW,
    POLY_PAD,
    POLY_SPACE,
    SPLIT_PAD_SPACE,
    TAP_LICON_INSET,
    VIA_PAD,
)
from busk.sticks import LI1_LEVELS, ROW_SUPPLY, ROUTING_TRACKS, SUPPLIES, Jumper, Link, Pin, Spine, SticksError, Strap, Via, Wire, nm, um

# A gate contact moves this far away from a strap closer than the li1
# spacing allows, when the gate on its other side leaves room
PAD_SHIFT = 85
SHIFT_ROOM = 520
STRAP_NEAR = 345

# Rail contacts offered to a gate tied to a supply, nearest first
TIE_CANDIDATES = 3

# Pairs of half routes kept for each way of joining a net's two halves, and
# the straps or vias tried as the join
HALF_PAIRS = 30
JOIN_CANDIDATES = 4

# Track search effort, counted in placements of one net
SEARCH_STEPS = 2000

# Relative cost of li1 and met1 area, to order each net's choices
LI1_COST = 1.0
MET1_COST = 0.7


@dataclass
class Terminal:
    kind: str
    x: int
    owner: object
    row: str = ""


@dataclass
class Part:
    track: int
    shapes: dict
    items: list
    side: str = None

    @property
    def cost(self):
        return _cost(self.shapes)


class Option:
    """One way to route a net: a part, or two halves that its join connects."""

    def __init__(self, parts):
        self.parts = parts
        self.cost = sum(part.cost for part in parts)
        self.key = tuple(part.track for part in parts)


def on_met1(track: int) -> bool:
    return track > 0


def shift_pads(sticks) -> None:
    # Move a gate contact half a pitch away from a strap that stands closer
    # than the li1 spacing allows, when the other side has room
    places = {}
    for contact in sticks.contacts:
        places.setdefault((contact.x, contact.net), []).append(contact)
    signal = [x for (x, net), contacts in places.items() if len(contacts) == 2 and net not in SUPPLIES]
    xs = [gate.x for gate in sticks.gates]
    for index, gate in enumerate(sticks.gates):
        left_contact = any(0 < gate.x - x < STRAP_NEAR for x in signal)
        right_contact = any(0 < x - gate.x < STRAP_NEAR for x in signal)
        left_room = index == 0 or gate.x - xs[index - 1] >= SHIFT_ROOM
        right_room = index == len(xs) - 1 or xs[index + 1] - gate.x >= SHIFT_ROOM
        if right_contact and not left_contact and left_room:
            gate.shift = -PAD_SHIFT
        elif left_contact and not right_contact and right_room:
            gate.shift = PAD_SHIFT


def route(sticks, nets: dict, template) -> None:
    """Give every net a met1 track or an li1 level, or raise SticksError."""
    shift_pads(sticks)
    geometry = Geometry(sticks, template)
    terminals = {}

    def add(net, terminal):
        terminals.setdefault(net, []).append(terminal)

    pad_members = {id(_pad_member(group, sticks)) for group in link_groups(sticks)}
    for gate in sticks.gates:
        if gate.group and id(gate) not in pad_members:
            continue
        if gate.split:
            add(gate.p.gate, Terminal("gate", gate.x, gate, "p"))
            add(gate.n.gate, Terminal("gate", gate.x, gate, "n"))
        else:
            device = gate.p or gate.n
            add(device.gate, Terminal("gate", gate.x, gate, "both" if gate.p and gate.n else device.row))
    straps = {}
    for contact in sticks.contacts:
        if contact.net in SUPPLIES and ROW_SUPPLY[contact.row] == contact.net:
            continue
        straps.setdefault((contact.x, contact.net), []).append(contact)
    for (x, net), contacts in straps.items():
        add(net, Terminal("strap" if len(contacts) == 2 else "contact", x, contacts))
    for name, net in nets["pins"].items():
        pin = Pin(name, tuple(nm(v) for v in getattr(template.pins, name).rect))
        sticks.pins.append(pin)
        add(net, Terminal("pin", (pin.rect[0] + pin.rect[2]) // 2, pin))

    # Land the column's scan stitch on met2 over SI and Q
    for net, line in nets["stitch"].items():
        add(net, Terminal("via", nm(getattr(template.stitch, line)), (f"stitch{line}", "full")))
    spine_ends = {}
    for net, (spine, end) in nets["spines"].items():
        if net not in terminals:
            raise SticksError(f"{sticks.cell}: spine net {net} reaches no device")
        add(net, Terminal("via", nm(template.spine_x(spine)), (spine, end)))
        spine_ends[net] = (spine, end)

    # Split a net whose split gates face both ways into two wires, joined by
    # its strap or its spine
    def both_ways(net):
        return {"p", "n"} <= {t.row for t in terminals[net] if t.kind == "gate" and t.owner.split}

    def partners(net):
        found = set()
        for t in terminals[net]:
            if t.kind == "gate" and t.owner.split:
                found.add(t.owner.n.gate if t.row == "p" else t.owner.p.gate)
        return found

    # A net whose split gates face both rows may also run in two halves, one
    # reaching the pfet side and one the nfet side, joined at one strap or
    # spine via. Its other straps then leave their two contacts apart, which
    # frees the band between them.
    halves = {}
    for net in sorted(terminals):
        items = terminals[net]
        joins = [t for t in items if t.kind in ("strap", "via")]
        if net in SUPPLIES or not joins:
            continue
        if not both_ways(net):
            continue
        variants = []
        for join in joins[:JOIN_CANDIDATES]:
            for spare in ("p", "n"):
                sides = {"p": [join], "n": [join]}
                for terminal in items:
                    if terminal is join:
                        continue
                    if terminal.kind == "strap":
                        for contact in terminal.owner:
                            sides[contact.row].append(Terminal("contact", terminal.x, [contact]))
                    elif terminal.kind == "contact":
                        sides[terminal.owner[0].row].append(terminal)
                    elif terminal.kind == "gate" and terminal.row in ("p", "n"):
                        sides[terminal.row].append(terminal)
                    else:
                        sides[spare].append(terminal)
                if len(sides["p"]) > 1 and len(sides["n"]) > 1 and sides not in variants:
                    variants.append(sides)
        if variants:
            halves[net] = variants

    # Keep nets that meet in one strap off the tracks
    routed = {}
    for net, items in terminals.items():
        places = {(t.x, t.row if t.kind == "gate" else "") for t in items}
        if len(places) == 1 and any(t.kind == "strap" for t in items) and not any(t.kind == "via" for t in items):
            continue
        if len(items) < 2 and net not in SUPPLIES:
            raise SticksError(f"{sticks.cell}: net {net} has a single terminal")
        routed[net] = items
    for net, items in terminals.items():
        for terminal in items:
            if terminal.kind == "pin":
                geometry.static.append((net, terminal.owner.rect))
        if net in routed:
            continue
        for terminal in items:
            if terminal.kind == "strap":
                geometry.static.append((net, geometry.column_li1(terminal.x, terminal.owner)))
                sticks.straps.append(Strap(terminal.x, net))

    # Offer each gate tied to a supply the nearest rail contacts of that supply
    choices_of = {}
    for net, items in routed.items():
        if net in SUPPLIES:
            middle = sum(t.x for t in items) // len(items)
            rails = [c for c in sticks.contacts if c.net == net and ROW_SUPPLY[c.row] == net]
            rails.sort(key=lambda c: (abs(c.x - middle), c.x))
            if not rails:
                raise SticksError(f"{sticks.cell}: gates tied to {net} have no {net} contact to reach")
            choices_of[net] = [items + [Terminal("contact", c.x, [c])] for c in rails[:TIE_CANDIDATES]]
        else:
            choices_of[net] = [items]

    # Find each net's choices and the shapes of each choice
    options = {}
    for net, sets in choices_of.items():
        found = [Option([part]) for items in sets for part in _parts(geometry, net, items)]
        for sides in halves.get(net, []):
            found += _halves(geometry, net, sides)
        if not found:
            raise SticksError(f"{sticks.cell}: net {net} can reach no track")
        found.sort(key=lambda option: (option.cost, option.key))
        options[net] = found

    # Spine nets sharing one spine take tracks in the order of their ends
    order = sorted(options, key=lambda net: (len(options[net]), -_span(choices_of[net][0]), net))
    chosen = search(order, options, geometry, spine_ends)
    if chosen is None:
        raise SticksError(f"{sticks.cell}: no track assignment fits the floorplan")
    _record(sticks, chosen, geometry, template)
    _links(sticks, geometry, pad_members)
    check_npc(sticks, geometry)


def link_groups(sticks):
    """Runs of neighbouring gates of one net, whose poly a bar joins."""
    groups = []
    for gate in sticks.gates:
        gate.group = None
        if groups and gate.full and groups[-1][-1] is not None and groups[-1][-1].full and groups[-1][-1].p.gate == gate.p.gate:
            groups[-1].append(gate)
        else:
            groups.append([gate])
    groups = [group for group in groups if len(group) > 1]
    for group in groups:
        for gate in group:
            gate.group = group
    return groups


def _pad_member(group, sticks):
    # The gate contact goes on the member with the fewest straps of other
    # nets beside it, the first on a tie
    places = {}
    for contact in sticks.contacts:
        places.setdefault((contact.x, contact.net), []).append(contact)
    straps = [x for (x, net), contacts in places.items() if len(contacts) == 2 and net not in SUPPLIES and net != group[0].p.gate]
    return min(group, key=lambda gate: (sum(1 for x in straps if abs(x - gate.x) < STRAP_NEAR), group.index(gate)))


def _links(sticks, geometry, pad_members):
    # Join each group at the height of its gate contact
    for gate in sticks.gates:
        if gate.group and id(gate) in pad_members and gate.p_track:
            y = geometry.pad_centre(gate, "both", gate.p_track)
            sticks.links.append(Link(gate.p.gate, gate.group[0].x, gate.group[-1].x, y))


def _parts(geometry, net, items, side=None):
    # Every met1 track, and every li1 level for a net on no via
    has_via = any(t.kind == "via" for t in items)
    levels = list(ROUTING_TRACKS) + ([] if has_via else [-level for level in LI1_LEVELS])
    parts = []
    for track in levels:
        shapes = geometry.shapes(net, items, track)
        if shapes is not None and not geometry.blocked(net, shapes):
            parts.append(Part(track, shapes, items, side))
    return parts


def _halves(geometry, net, halves):
    # Pair the choices of the two halves that fit each other, cheapest first
    pairs = []
    for first in _parts(geometry, net, halves["p"], "p"):
        for second in _parts(geometry, net, halves["n"], "n"):
            if geometry.compatible_parts(net, first, net, second):
                pairs.append(Option([first, second]))
    pairs.sort(key=lambda option: (option.cost, option.key))
    return pairs[:HALF_PAIRS]


def _cost(shapes):
    area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in shapes["li1"]) * LI1_COST
    if shapes["met1"] is not None:
        low, high = shapes["met1"]
        area += (high - low) * 2 * MCON_PAD[1] * MET1_COST
    return area / 1e6


def _record(sticks, chosen, geometry, template):
    for net, option in sorted(chosen.items()):
        for part in option.parts:
            track = part.track
            if part.shapes["bar"] is not None:
                x0, _, x1, _ = part.shapes["bar"]
                sticks.wires.append(Wire(net, track, x0 + LI_HALF, x1 - LI_HALF))
            else:
                xs = [t.x for t in part.items]
                sticks.wires.append(Wire(net, track, min(xs), max(xs)))
            for x0, y0, x1, y1 in part.shapes["jumpers"]:
                sticks.jumpers.append(Jumper(net, track, x0, y0, x1, y1))
            for terminal in part.items:
                if terminal.kind == "gate":
                    if terminal.row in ("p", "both"):
                        terminal.owner.p_track = track
                    if terminal.row in ("n", "both"):
                        terminal.owner.n_track = track
                elif terminal.kind in ("strap", "contact"):
                    if terminal.kind == "strap" and Strap(terminal.x, net) not in sticks.straps:
                        sticks.straps.append(Strap(terminal.x, net))
                    for contact in terminal.owner:
                        if part.side in (None, contact.row):
                            contact.track = track
                elif terminal.kind == "pin":
                    if not terminal.owner.track or track > 0:
                        terminal.owner.track = track
                elif terminal.kind == "via":
                    sticks.vias.append(Via(net, terminal.owner[0], terminal.x, track))
    sticks.straps.sort(key=lambda strap: (strap.x, strap.net))
    sticks.wires.sort(key=lambda w: (abs(w.track), w.track, w.x0))
    sticks.jumpers.sort(key=lambda j: (j.x0, j.y0, j.track))
    sticks.vias.sort(key=lambda v: (v.x, v.track))
    sticks.pins.sort(key=lambda p: p.name)

    # Draw the spines, splitting a shared one between its nets
    height = nm(template.site.height)
    inset = nm(template.spines.end_inset)
    for name in template.spine_names:
        x = nm(template.spine_x(name))
        users = [via for via in sticks.vias if via.spine == name]
        nets = sorted({via.net for via in users}, key=lambda net: min(via.track for via in users if via.net == net))
        if len(nets) == 2:
            low = max(geometry.track_y(via.track) for via in users if via.net == nets[0])
            high = min(geometry.track_y(via.track) for via in users if via.net == nets[1])
            if high - low < 2 * MET1_SPACE:
                raise SticksError(f"{sticks.cell}: {nets[0]} and {nets[1]} overlap on the {name} spine")
            middle = (low + high) // 2
            sticks.spines.append(Spine(name, nets[0], x, inset, middle - MET1_SPACE // 2))
            sticks.spines.append(Spine(name, nets[1], x, middle + MET1_SPACE // 2, height - inset))
        elif len(nets) > 2:
            raise SticksError(f"{sticks.cell}: {len(nets)} nets on the {name} spine")
        else:
            sticks.spines.append(Spine(name, nets[0] if nets else "", x, inset, height - inset))


def _span(items):
    xs = [t.x for t in items]
    return max(xs) - min(xs)


def search(order, options, geometry, spine_ends):
    """A choice per net that fits every other, or None.

    The most constrained net goes next, and each choice strikes the choices
    of the other nets that it rules out, so a dead end shows at once.
    """
    # Each option belongs to one net and lives through the search, so a pair
    # of options is known by their ids
    pair_cache = {}
    rank = {net: number for number, net in enumerate(order)}

    def fits(net, option, other, other_option):
        key = (id(option), id(other_option))
        found = pair_cache.get(key)
        if found is None:
            found = geometry.compatible(net, option, other, other_option) and _spine_order(net, option, other, other_option, spine_ends)
            pair_cache[key] = pair_cache[(key[1], key[0])] = found
        return found

    steps = [0]

    def solve(chosen, remaining):
        if not remaining:
            return chosen
        steps[0] += 1
        if steps[0] > SEARCH_STEPS:
            raise SticksError(f"track search gave up after {SEARCH_STEPS} steps")
        net = min(remaining, key=lambda name: (len(remaining[name]), rank[name]))
        for option in remaining[net]:
            narrowed = {}
            for other, choices in remaining.items():
                if other == net:
                    continue
                kept = [choice for choice in choices if fits(net, option, other, choice)]
                if not kept:
                    break
                narrowed[other] = kept
            else:
                found = solve({**chosen, net: option}, narrowed)
                if found is not None:
                    return found
        return None

    return solve({}, {net: list(options[net]) for net in order})


def _spine_order(net, option, other, other_option, spine_ends):
    # Two nets on one spine take tracks in the order of their ends, two apart
    spine = spine_ends.get(net)
    mate = spine_ends.get(other)
    if not spine or not mate or spine[0] != mate[0] or spine[1] == "full" or mate[1] == spine[1]:
        return True
    mine = [part.track for part in option.parts if any(t.kind == "via" and t.owner[0] == spine[0] for t in part.items)]
    theirs = [part.track for part in other_option.parts if any(t.kind == "via" and t.owner[0] == mate[0] for t in part.items)]
    for track in mine:
        for other_track in theirs:
            low, high = (track, other_track) if spine[1] == "low" else (other_track, track)
            if high - low < 2:
                return False
    return True


class Geometry:
    """Shapes that a track choice makes, and the spacing checks between them."""

    def __init__(self, sticks, template):
        self.sticks = sticks
        self.template = template
        self.track_ys = {}
        self.height = nm(template.site.height)
        self.n_bottom = nm(template.devices.nfet_band_bottom)
        self.p_top = nm(template.devices.pfet_band_top)
        self.static = self._static_li1()
        self.licons = self.diffusion_licons()
        self.ranges = {}
        self.cache = {}

        # Gates that a poly bar joins share the contact range of their group
        for link in sticks.links:
            members = [gate for gate in sticks.gates if link.x0 <= gate.x <= link.x1]
            for gate in members:
                gate.group = members

    def track_y(self, track):
        found = self.track_ys.get(track)
        if found is None:
            found = self.track_ys[track] = self._track_y(track)
        return found

    def _track_y(self, track):
        if track < 0:
            return nm(self.template.tracks.met1_offset) + (-track) * nm(self.template.tracks.met1_pitch) // 2
        return nm(self.template.met1_track_y(track))

    # Fixed shapes
    def _static_li1(self):
        shapes = []
        for contact in self.sticks.contacts:
            if contact.net in SUPPLIES and ROW_SUPPLY[contact.row] == contact.net:
                shapes.append((contact.net, self.column_li1(contact.x, [contact])))
        shapes.extend(self.tap_li1())
        return shapes

    def tap_li1(self):
        tap = nm(self.template.tap.x)
        return [
            ("VGND", (tap - LI_HALF, 0, tap + LI_HALF, self.ptap_licon()[1] + LICON_ENCLOSURE)),
            ("VPWR", (tap - LI_HALF, self.ntap_licon()[0] - LICON_ENCLOSURE, tap + LI_HALF, self.height)),
        ]

    def ptap_licon(self):
        bottom = nm(self.template.tap.ptap_y[0]) + TAP_LICON_INSET
        return bottom, bottom + 2 * LICON_HALF

    def ntap_licon(self):
        bottom = nm(self.template.tap.ntap_y[1]) - TAP_LICON_INSET - 2 * LICON_HALF
        return bottom, bottom + 2 * LICON_HALF

    def band(self, row, width):
        if row == "n":
            return self.n_bottom, self.n_bottom + width
        return self.p_top - width, self.p_top

    def contact_licons(self, contact):
        low, high = self.band(contact.row, contact.width)
        rail_side, far_side = CONTACT_LICON_INSET
        licons = []
        if contact.row == "n":
            y = low + rail_side
            while y + 2 * LICON_HALF <= high - far_side:
                licons.append(y)
                y += LICON_PITCH
        else:
            y = high - rail_side - 2 * LICON_HALF
            while y >= low + far_side:
                licons.append(y)
                y -= LICON_PITCH
        if not licons:
            raise SticksError(f"{self.sticks.cell}: contact at {um(contact.x)} has no room for a licon")
        return sorted(licons)

    def contact_li1(self, contact):
        licons = self.contact_licons(contact)
        return licons[0] - LICON_ENCLOSURE, licons[-1] + 2 * LICON_HALF + LICON_ENCLOSURE

    # li1 and poly of each kind of terminal, for the track search and the drawing alike
    def column_li1(self, x, contacts, y=None):
        spans = []
        for contact in contacts:
            low, high = self.contact_li1(contact)
            if contact.net in SUPPLIES and ROW_SUPPLY[contact.row] == contact.net:
                low, high = (0, high) if contact.row == "n" else (low, self.height)
            spans.append((low, high))
        low = min(span[0] for span in spans)
        high = max(span[1] for span in spans)
        if y is not None:
            low, high = min(low, y - LI_HALF), max(high, y + LI_HALF)
        return x - LI_HALF, low, x + LI_HALF, high

    def gate_li1(self, x, centre, y):
        low = min(centre - LICON_HALF - LICON_ENCLOSURE, y - LI_HALF)
        high = max(centre + LICON_HALF + LICON_ENCLOSURE, y + LI_HALF)
        return x - LI_HALF, low, x + LI_HALF, high

    def gate_poly(self, x, centre):
        return x - POLY_PAD[0], centre - POLY_PAD[1], x + POLY_PAD[0], centre + POLY_PAD[1]

    def pin_li1(self, rect, y=None):
        x0, y0, x1, y1 = rect
        if y is None:
            return rect
        return x0, min(y0, y - LI_HALF), x1, max(y1, y + LI_HALF)

    def pad_range(self, gate):
        # Keep the gate contact clear of every diffusion near it, not only its own
        key = (id(gate), gate.shift)
        if key not in self.ranges:
            self.ranges[key] = self._pad_range(gate)
        return self.ranges[key]

    def _pad_range(self, gate):
        # A gate contact that serves a group keeps its poly bar clear of the
        # diffusion of every member
        minimum = nm(self.template.devices.min_width)
        n_width = p_width = minimum
        for member in gate.group or [gate]:
            x = member.x + (gate.shift if member is gate else 0)
            n_width = max([n_width, member.n.width if member.n else minimum] + self.near_widths(x, "n"))
            p_width = max([p_width, member.p.width if member.p else minimum] + self.near_widths(x, "p"))
        return self.n_bottom + n_width + PAD_LICON_LOW, self.p_top - p_width - PAD_LICON_HIGH

    def near_widths(self, x, row):
        return [d.width for d in self.sticks.diffs if d.row == row and d.x0 - NEAR_DIFF < x < d.x1 + NEAR_DIFF]

    def diffusion_licons(self):
        rects = []
        for contact in self.sticks.contacts:
            for y in self.contact_licons(contact):
                rects.append((contact.x - LICON_HALF, y, contact.x + LICON_HALF, y + 2 * LICON_HALF))
        return rects

    def npc_clear(self, first, second):
        # Two npc boxes closer than their spacing are drawn as their bounding
        # box, which must stay licon.4 clear of every diffusion licon
        if not too_close(first, second, NPC_SPACE):
            return True
        box = npc_merge(first, second)
        return not any(too_close(box, licon, LICON_NPC_SPACE) for licon in self.licons)

    def pad_centre(self, gate, row, track):
        low, high = self.pad_range(gate)
        y = self.track_y(track)
        if gate.split:
            if row == "n":
                high -= SPLIT_PAD_SPACE
            else:
                low += SPLIT_PAD_SPACE
        if low > high:
            return None
        return min(max(y, low), high)

    # Shapes of one choice
    def shapes(self, net, items, track):
        key = (net, track, tuple((t.kind, t.x, t.row, id(t.owner)) for t in items))
        if key not in self.cache:
            self.cache[key] = self._shapes(net, items, track)
        return self.cache[key]

    def _shapes(self, net, items, track):
        y = self.track_y(track)
        metal = on_met1(track)
        li1 = []
        poly = []
        npc = []
        pads = []
        for terminal in items:
            x = terminal.x
            if terminal.kind == "gate":
                rows = ["p", "n"] if terminal.row == "both" else [terminal.row]
                centre = self.pad_centre(terminal.owner, rows[0] if len(rows) == 1 else "both", track)
                if centre is None:
                    return None
                x += terminal.owner.shift
                li1.append(self.gate_li1(x, centre, y))
                poly.append(self.gate_poly(x, centre))
                npc.append(npc_box(x, centre))
                pads.append((x, "mcon"))
            elif terminal.kind in ("strap", "contact"):
                li1.append(self.column_li1(x, terminal.owner, y))
                pads.append((x, "mcon"))
            elif terminal.kind == "pin":
                li1.append(self.pin_li1(terminal.owner.rect, y))
                pads.append((x, "mcon"))
            elif terminal.kind == "via":
                pads.append((x, "via"))

        # Poly pads of one net must keep their spacing too
        for first, second in itertools.combinations(poly, 2):
            if too_close(first, second, POLY_SPACE) and not touch(first, second):
                return None
        for first, second in itertools.combinations(npc, 2):
            if not self.npc_clear(first, second):
                return None
        shapes = self._met1_shapes(track, li1, pads, poly) if metal else self._li1_shapes(track, y, li1, poly)
        if shapes is not None:
            shapes["npc"] = npc
        return shapes

    def _met1_shapes(self, track, li1, pads, poly):
        # Join this net's strips that stand closer than one mcon pitch with an
        # li1 jumper over their common height, and keep one mcon for the group
        strips = sorted((rect for rect in li1 if rect[2] - rect[0] == LI_WIDTH), key=lambda rect: rect[0])
        jumpers = []
        group = []
        for strip in strips + [None]:
            if group and (strip is None or strip[0] - group[-1][0] >= MCON_PITCH):
                if len(group) > 1:
                    low = max(rect[1] for rect in group)
                    high = min(rect[3] for rect in group)
                    if high - low < LI_WIDTH:
                        return None
                    jumpers.append((group[0][0], low, group[-1][2], high))
                group = []
            if strip is not None:
                group.append(strip)
        skipped = {x for x, kind in pads if kind == "mcon" and any(served_by_jumper(x, j[0], j[2]) for j in jumpers)}
        pads = [(x, kind) for x, kind in pads if not (kind == "mcon" and x in skipped)]

        # Keep the rest of this net's li1 apart, since it is not merged
        for first, second in itertools.combinations(li1, 2):
            joined = any(touch(first, j) and touch(second, j) for j in jumpers)
            if too_close(first, second, LI_SPACE) and not touch(first, second) and not joined:
                return None
        li1 = li1 + jumpers

        # Pads closer than the met1 spacing are drawn as one
        spans = sorted((x - (MCON_PAD if kind == "mcon" else VIA_PAD)[0], x + (MCON_PAD if kind == "mcon" else VIA_PAD)[0]) for x, kind in pads)
        merged = [list(spans[0])]
        for low, high in spans[1:]:
            if low < merged[-1][1] + MET1_SPACE:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        met1 = (spans[0][0], max(s[1] for s in spans))
        return {"track": track, "li1": li1, "met1": met1, "pads": merged, "jumpers": jumpers, "poly": poly, "bar": None}

    def _li1_shapes(self, track, y, li1, poly):
        # Join every strip with one li1 bar at the level, and fill between
        # strips closer than the li1 pitch so that no notch is left
        bar = (min(r[0] for r in li1), y - LI_HALF, max(r[2] for r in li1), y + LI_HALF)
        ordered = sorted(li1, key=lambda rect: (rect[0], rect[1]))
        jumpers = []
        for first, second in zip(ordered, ordered[1:]):
            if 0 < second[0] - first[2] < LI_SPACE:
                low = max(first[1], second[1])
                high = min(first[3], second[3])
                if high - low < LI_WIDTH:
                    return None
                jumpers.append((first[2], low, second[0], high))
        return {"track": track, "li1": li1 + [bar] + jumpers, "met1": None, "pads": [], "jumpers": jumpers, "poly": poly, "bar": bar}

    def blocked(self, net, shapes):
        if "blocked" not in shapes:
            shapes["blocked"] = {}
        if net not in shapes["blocked"]:
            # Pass over the fixed shapes that are clear of every li1 shape of the choice
            bounds = _bounds(shapes, "li1")
            near = [rect for owner, rect in self.static if owner != net and too_close(bounds, rect, LI_SPACE)]
            shapes["blocked"][net] = any(too_close(shape, rect, LI_SPACE) for rect in near for shape in shapes["li1"])
        return shapes["blocked"][net]

    def compatible(self, net, option, other, other_option):
        for part in option.parts:
            for other_part in other_option.parts:
                if not self.compatible_parts(net, part, other, other_part):
                    return False
        return True

    def compatible_parts(self, net, part, other, other_part):
        track, shapes = part.track, part.shapes
        other_track, other_shapes = other_part.track, other_part.shapes
        same = net == other
        if on_met1(track) and on_met1(other_track):
            if track == other_track:
                left, right = shapes["met1"]
                other_left, other_right = other_shapes["met1"]
                overlap = left <= other_right and other_left <= right
                if left < other_right + MET1_SPACE and other_left < right + MET1_SPACE and not (same and overlap):
                    return False
            elif abs(self.track_y(track) - self.track_y(other_track)) < 2 * MCON_PAD[1] + MET1_SPACE:
                for low, high in shapes["pads"]:
                    for other_low, other_high in other_shapes["pads"]:
                        if low < other_high + MET1_SPACE and other_low < high + MET1_SPACE:
                            return False
        other_bounds = _bounds(other_shapes, "li1")
        if too_close(_bounds(shapes, "li1"), other_bounds, LI_SPACE):
            for shape in shapes["li1"]:
                if not too_close(shape, other_bounds, LI_SPACE):
                    continue
                x0, y0, x1, y1 = shape
                for other_shape in other_shapes["li1"]:
                    # Inline too_close, since this loop is the router's hottest
                    if (
                        x0 - other_shape[2] < LI_SPACE
                        and other_shape[0] - x1 < LI_SPACE
                        and y0 - other_shape[3] < LI_SPACE
                        and other_shape[1] - y1 < LI_SPACE
                        and not (same and touch(shape, other_shape))
                    ):
                        return False
        if same:
            return True
        if not too_close(_bounds(shapes, "poly"), _bounds(other_shapes, "poly"), NPC_SPACE + POLY_SPACE):
            return True
        for shape in shapes["poly"]:
            for other_shape in other_shapes["poly"]:
                if too_close(shape, other_shape, POLY_SPACE):
                    return False
        for shape in shapes["npc"]:
            for other_shape in other_shapes["npc"]:
                if not self.npc_clear(shape, other_shape):
                    return False
        return True


def gate_pads(sticks, geometry):
    """Each gate contact as (gate, row, track, x, centre), as the layout draws it."""
    found = []
    for gate in sticks.gates:
        if gate.split:
            pads = [("n", gate.n_track), ("p", gate.p_track)]
        else:
            pads = [("both" if gate.p and gate.n else (gate.p or gate.n).row, gate.p_track if gate.p else gate.n_track)]
        for row, track in pads:
            if track:
                found.append((gate, row, track, gate.x + gate.shift, geometry.pad_centre(gate, row, track)))
    return found


def npc_groups(boxes):
    # Merge npc boxes closer than their spacing into the bounding box of the
    # group, again and again, so the drawn npc is rectangles with no notch
    boxes = sorted(boxes)
    merged = True
    while merged:
        merged = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                if too_close(boxes[first], boxes[second], NPC_SPACE):
                    boxes[first] = npc_merge(boxes[first], boxes[second])
                    del boxes[second]
                    merged = True
                    break
            if merged:
                break
    return boxes


def check_npc(sticks, geometry):
    # Keep every drawn npc box licon.4 clear of the diffusion licons
    boxes = [npc_box(x, centre) for _, _, _, x, centre in gate_pads(sticks, geometry) if centre is not None]
    for box in npc_groups(boxes):
        if any(too_close(box, licon, LICON_NPC_SPACE) for licon in geometry.licons):
            raise SticksError(f"{sticks.cell}: the npc of the gate contacts at x {um(box[0])} to {um(box[2])} reaches a diffusion licon")


def _bounds(shapes, layer):
    # Keep the box around a part's shapes of one layer with the shapes
    key = _BOUNDS_KEYS[layer]
    found = shapes.get(key)
    if found is None:
        rects = shapes[layer]
        if rects:
            found = (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))
        else:
            found = (0, -10**9, 0, -10**9)
        shapes[key] = found
    return found


_BOUNDS_KEYS = {"li1": "li1 bounds", "poly": "poly bounds"}


def npc_box(x, centre):
    reach = LICON_HALF + NPC_ENCLOSURE
    return x - reach, centre - reach, x + reach, centre + reach


def npc_merge(first, second):
    return min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]), max(first[3], second[3])


def served_by_jumper(x, x0, x1):
    # A jumper keeps the mcon of its leftmost strip only
    return x0 + LI_HALF < x <= x1 - LI_HALF


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def too_close(a, b, space):
    return a[0] - b[2] < space and b[0] - a[2] < space and a[1] - b[3] < space and b[1] - a[3] < space

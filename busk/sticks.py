"""Stick diagrams."""

import itertools
import math
import random
from dataclasses import dataclass, field

import hdl21 as h
from hdl21.external_module import ExternalModuleCall

from busk.circuits import NFET, PFET

# Lengths are whole nanometres, so every coordinate stays on the 5 nm grid
NM = 1000

WIDE_GAPS = (345, 430)
GAP_ORDERS = 8
PAD_SHIFT = 85
SHIFT_ROOM = 520
POLY_PAD = (135, 165)
POLY_SPACE = 210
GAP_SEED = 1
TIE_SPACE = 345
CONTACT_HALF = 125
DIFF_SPACE = 270
IMPLANT_ENCLOSURE = 125
TAP_LICON_INSET = 120
LI_WIDTH = 170
LI_SPACE = 170
LI_HALF = 85
MCON_PAD = (145, 115)
VIA_PAD = (160, 130)
MET1_SPACE = 140
MCON_PITCH = 360
NEAR_DIFF = 325
OVERHANG = 325
PAD_LICON_LOW = 275
PAD_LICON_HIGH = 325
SPLIT_PAD_SPACE = 540
LICON_ENCLOSURE = 80
LICON_HALF = 85
SUPPLIES = ("VPWR", "VGND")
ROW_SUPPLY = {"p": "VPWR", "n": "VGND"}
ROUTING_TRACKS = range(1, 7)


class SticksError(ValueError):
    pass


# Floorplans: gate columns left to right as (pfet, nfet) instance names.
# "tie NET" runs an li1 tie from the NET rail, on the shared rail contact
# before the next gate or else in the diffusion break there, and "align"
# places the first gate so that its Q contact lands on stitch line B.
PLANS = {
    "sdff": [
        "align",
        ("mp_out", "mn_out"),
        ("mp_seb", "mn_seb"),
        ("mp_mux_se", None),
        (None, "mn_mux_seb"),
        ("mp_mux_d", "mn_mux_d"),
        ("mp_mux_si", "mn_mux_si"),
        ("mp_mux_seb", None),
        (None, "mn_mux_se"),
        (None, "mn_master_fb_d"),
        ("mp_master_in", "mn_master_fb_c"),
        ("mp_master_fb_c", "mn_master_in"),
        ("mp_master_fb_d", None),
        ("mp_master", "mn_master"),
        (None, "mn_slave_fb_d"),
        ("mp_slave_in", "mn_slave_fb_c"),
        ("mp_slave_fb_c", "mn_slave_in"),
        ("mp_slave_fb_d", None),
        ("mp_slave", "mn_slave"),
    ],
    "clkdrv": [
        ("mp_clk0", "mn_clk0"),
        ("mp_clk1", "mn_clk1"),
        ("mp_clk2", "mn_clk2"),
        ("mp_clk3", "mn_clk3"),
        "tie VGND",
        ("mp_in0", "mn_in0"),
        ("mp_clk_pass0", "mn_clk_pass0"),
        ("mp_clk_pass1", "mn_clk_pass1"),
        ("mp_in1", "mn_in1"),
        "tie VPWR",
        ("mp_clkb_pre0", "mn_clkb_pre0"),
        ("mp_clkb_pre1", "mn_clkb_pre1"),
        ("mp_clkb0", "mn_clkb0"),
        ("mp_clkb1", "mn_clkb1"),
        ("mp_clkb2", "mn_clkb2"),
        ("mp_clkb3", "mn_clkb3"),
    ],
}

# Cells with no device: only rails, the tap and the spines
EMPTY = ("endcap",)

# Nets that leave on a spine: the spine name and, for a spine shared by two
# nets, which end of it the net takes. The column flips the driver, so its
# CK part sits at the top of the cell and faces the bottom end cap.
SPINE_NETS = {
    "sdff": {"SE": ("SE", "full"), "CLK": ("CLK", "full"), "CLKB": ("CLKB", "full")},
    "clkdrv": {"CK": ("CLK", "high"), "CLK": ("CLK", "low"), "CLKB": ("CLKB", "full")},
}

# Nets that leave on a template pin
PIN_NETS = {"sdff": {"D": "D", "SI": "SI", "Q": "Q"}, "clkdrv": {}}

# Nets that the column stitches from slice to slice, and their stitch lines
STITCH_NETS = {"sdff": {"SI": "A", "Q": "B"}, "clkdrv": {}}

# Clearance of the last spine from the right edge of an empty cell
SPINE_EDGE_SPACE = 140


@dataclass(frozen=True)
class Device:
    name: str
    row: str
    gate: str
    source: str
    drain: str
    width: int


@dataclass
class Gate:
    x: int
    p: Device | None
    n: Device | None
    p_track: int = 0
    n_track: int = 0
    shift: int = 0
    ends: dict = field(default=None, compare=False, repr=False)

    @property
    def split(self):
        return self.p is not None and self.n is not None and self.p.gate != self.n.gate


@dataclass
class Contact:
    x: int
    row: str
    net: str
    width: int
    track: int = 0


@dataclass
class Diff:
    row: str
    x0: int
    x1: int
    width: int


@dataclass
class Tie:
    x: int
    net: str
    track: int = 0


@dataclass
class Pin:
    name: str
    rect: tuple
    track: int = 0


@dataclass
class Wire:
    net: str
    track: int
    x0: int
    x1: int


@dataclass
class Jumper:
    net: str
    track: int
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Via:
    net: str
    spine: str
    x: int
    track: int


@dataclass
class Spine:
    name: str
    net: str
    x: int
    y0: int
    y1: int


@dataclass
class Sticks:
    cell: str
    width: int
    height: int
    gates: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    diffs: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    spines: list = field(default_factory=list)

    def to_text(self) -> str:
        return write_text(self)


def nm(value: float) -> int:
    return int(round(value * NM))


def um(value: int) -> str:
    return f"{value / NM:.3f}"


# Netlist

def devices(module: h.Module) -> dict:
    found = {}
    for name, instance in module.instances.items():
        call = instance.of
        if not isinstance(call, ExternalModuleCall) or call.module.name not in (NFET, PFET):
            raise SticksError(f"{module.name}.{name}: not a {NFET} or {PFET}")
        nets = {port: _net_name(instance.conns[port]) for port in ("d", "g", "s", "b")}
        row = "p" if call.module.name == PFET else "n"
        width = nm(float(call.params.w.number))
        found[name] = Device(name, row, nets["g"], nets["s"], nets["d"], width)
    return found


def implant_edge(template) -> int:
    # The tap's implants end one enclosure past its diffusion; the devices' begin there
    return nm(template.tap.x) + nm(template.tap.width) // 2 + IMPLANT_ENCLOSURE


def first_diff(template) -> int:
    # Keep the first diffusion inside its implant and clear of the tap
    tap_right = nm(template.tap.x) + nm(template.tap.width) // 2
    return max(implant_edge(template) + IMPLANT_ENCLOSURE, tap_right + DIFF_SPACE)


def _check_bands(cell, found, template):
    bands = template.devices
    room = {
        "n": nm(bands.nfet_band_max) - nm(bands.nfet_band_bottom),
        "p": nm(bands.pfet_band_top) - nm(bands.pfet_band_min),
    }
    for device in found.values():
        if device.width > room[device.row]:
            raise SticksError(f"{cell}: {device.name} is {um(device.width)} um wide, more than its {device.row} band")


def _net_name(connection) -> str:
    name = getattr(connection, "name", None)
    if not isinstance(name, str):
        raise SticksError(f"cannot name the net {connection!r}")
    return name


# Placement

def generate(module: h.Module, template) -> Sticks:
    kind = _kind(module.name)
    if kind in EMPTY:
        return _empty(module, template)
    plan = PLANS[kind]
    found = devices(module)
    _check_bands(module.name, found, template)
    planned = [name for entry in plan if isinstance(entry, tuple) for name in entry if name]
    missing = sorted(set(found) - set(planned))
    unknown = sorted(set(planned) - set(found))
    if missing or unknown:
        raise SticksError(f"{module.name}: floorplan and netlist differ (unplaced {missing}, unknown {unknown})")

    ports = {port.name for port in module.ports.values()}
    columns = sum(1 for entry in plan if isinstance(entry, tuple))

    def attempt(gaps):
        sticks = Sticks(module.name, 0, nm(template.site.height))
        _place(sticks, plan, found, template, ports, gaps)
        _route(sticks, kind, found, template)
        _check_connections(sticks, found)
        return sticks

    # Start from the widest contact gaps and narrow each one that still
    # routes. The result depends on the order, so try a fixed set of orders
    # and keep the narrowest cell.
    choices = sorted({nm(template.devices.gate_pitch) // 2, *WIDE_GAPS})
    shuffler = random.Random(GAP_SEED)
    orders = [list(range(columns + 1)), list(range(columns, -1, -1))]
    for _ in range(GAP_ORDERS - len(orders)):
        order = list(range(columns + 1))
        shuffler.shuffle(order)
        orders.append(order)
    best = None
    for order in orders:
        gaps = [max(choices)] * (columns + 1)
        sticks = attempt(gaps)
        for index in order:
            for gap in choices:
                if gap >= gaps[index]:
                    break
                trial = gaps[:index] + [gap] + gaps[index + 1 :]
                try:
                    sticks = attempt(trial)
                except SticksError:
                    continue
                gaps = trial
                break
        key = (sticks.width, max(contact.x for contact in sticks.contacts))
        if best is None or key < best[0]:
            best = (key, sticks)
    return best[1]


def _empty(module: h.Module, template) -> Sticks:
    if module.instances:
        raise SticksError(f"{module.name}: an empty cell must have no device, found {len(module.instances)}")

    # Take the fewest sites that keep every spine clear of the right edge
    site = nm(template.site.width)
    half = nm(template.spines.width) // 2
    reach = max(nm(template.spine_x(name)) for name in template.spine_names) + half + SPINE_EDGE_SPACE
    sticks = Sticks(module.name, -(-reach // site) * site, nm(template.site.height))

    # Run every spine with no net, so the column decides what each carries
    inset = nm(template.spines.end_inset)
    for name in template.spine_names:
        sticks.spines.append(Spine(name, "", nm(template.spine_x(name)), inset, sticks.height - inset))
    return sticks


def _kind(cell: str) -> str:
    for kind in (*PLANS, *EMPTY):
        if cell == f"busk_{kind}" or cell.startswith(f"busk_{kind}_"):
            return kind
    raise SticksError(f"{cell}: no floorplan")


def _orient_row(devices_: list) -> list:
    # Choose each device's left and right nets so the row breaks its diffusion
    # as seldom as possible, preferring the netlist's own order on a tie
    options = [((d.source, d.drain), (d.drain, d.source)) for d in devices_]
    costs = [(0, 1)]
    choices = []
    for index in range(1, len(devices_)):
        row_costs, row_choices = [], []
        for current in options[index]:
            candidates = [
                (costs[-1][number] + 2 * (previous[1] != current[0]), number)
                for number, previous in enumerate(options[index - 1])
            ]
            best = min(candidates)
            row_costs.append(best[0] + (current is options[index][1]))
            row_choices.append(best[1])
        costs.append(tuple(row_costs))
        choices.append(row_choices)
    picked = [min(range(2), key=lambda number: costs[-1][number])] if devices_ else []
    for row_choices in reversed(choices):
        picked.append(row_choices[picked[-1]])
    picked.reverse()
    return [options[index][number] for index, number in enumerate(picked)]


def _place(sticks: Sticks, plan: list, found: dict, template, ports: set, gaps: list) -> None:
    # Count the places where each net meets a device, to find internal nodes
    uses = {}
    for device in found.values():
        for net in (device.source, device.drain, device.gate):
            uses[net] = uses.get(net, 0) + 1

    def internal(net):
        return net not in ports and net not in SUPPLIES and uses.get(net, 0) == 2

    # Orient each device from its neighbours in its own row
    columns = []
    pending = []
    for entry in plan:
        if isinstance(entry, str):
            pending.append(entry)
            continue
        columns.append((tuple(pending), entry))
        pending = []
    if pending:
        raise SticksError(f"{sticks.cell}: floorplan ends with {pending}")

    oriented = []
    for row, index in (("p", 0), ("n", 1)):
        names = [entry[index] for _, entry in columns]
        chosen = iter(_orient_row([found[name] for name in names if name]))
        oriented.append([next(chosen) if name else None for name in names])

    # Walk the columns and place gates and contacts
    x = None
    last_right = {"p": None, "n": None}
    for position, (markers, entry) in enumerate(columns):
        gap = gaps[position]
        gate = Gate(0, *(found[name] if name else None for name in entry))
        ends = {"p": oriented[0][position], "n": oriented[1][position]}

        # Decide what each row needs before this gate
        needs = {}
        for row in ("p", "n"):
            here = ends[row]
            before = last_right[row]
            if here is None and before is None:
                needs[row] = "none"
            elif here is None:
                # Carry on past a gate of the other row when the next device shares the net
                following = _next_left(oriented, row, position)
                needs[row] = "through" if following == before else "end"
            elif before is None:
                needs[row] = "start"
            elif before == here[0]:
                needs[row] = "plain" if internal(here[0]) else "contact"
            else:
                needs[row] = "break"

        # Pick the pitch from the gate before
        breaks = any(need == "break" for need in needs.values())
        if x is None:
            if "align" in markers:
                lefts = {end[0] for end in ends.values() if end}
                x = nm(template.stitch.B) + (gap if "Q" in lefts else -gap)
            else:
                x = first_diff(template) + CONTACT_HALF + gap
            if x - gap < first_diff(template) + CONTACT_HALF:
                raise SticksError(f"{sticks.cell}: stitch line B at {template.stitch.B} leaves no room after the tap")
            left_contact = None
        else:
            ties = [marker for marker in markers if marker.startswith("tie ")]
            if breaks:
                step = 2 * gap + max(2 * CONTACT_HALF + DIFF_SPACE, (len(ties) + 1) * TIE_SPACE)
            elif any(need in ("contact", "start", "end") for need in needs.values()):
                step = 2 * gap
            else:
                step = nm(template.devices.stack_pitch)
            previous_x = x
            x += step
            left_contact = previous_x + gap

            # Put a tie into a diffusion break, or onto the shared rail contact
            if ties and not breaks:
                nets = {ends[row][0] for row in ("p", "n") if ends[row]}
                if len(ties) != 1 or ties[0].split()[1] not in nets or needs["p"] != "contact" or needs["n"] != "contact":
                    raise SticksError(f"{sticks.cell}: {ties} needs a diffusion break or a shared rail contact")
                sticks.ties.append(Tie(x - gap, ties[0].split()[1]))
            elif ties:
                for number, marker in enumerate(ties, 1):
                    sticks.ties.append(Tie(previous_x + gap + number * TIE_SPACE, marker.split()[1]))

        gate.x = x
        for row in ("p", "n"):
            need = needs[row]
            if need in ("end", "break"):
                sticks.contacts.append(Contact(left_contact, row, last_right[row], 0))
            if need in ("contact", "start", "break"):
                sticks.contacts.append(Contact(x - gap, row, ends[row][0], 0))
        for row in ("p", "n"):
            if ends[row] is not None:
                last_right[row] = ends[row][1]
            elif needs[row] in ("none", "end"):
                last_right[row] = None
        gate.ends = ends
        sticks.gates.append(gate)

    # Close each row with a contact
    for row in ("p", "n"):
        if last_right[row] is not None:
            sticks.contacts.append(Contact(x + gaps[-1], row, last_right[row], 0))

    # Fix the widths of shared contacts from both neighbours
    _contact_widths(sticks)
    _check_overhang(sticks)
    _diffusion(sticks)

    # Close the cell on the site grid
    right = max([c.x for c in sticks.contacts] + [t.x for t in sticks.ties])
    right += CONTACT_HALF + DIFF_SPACE // 2
    site = nm(template.site.width)
    sticks.width = -(-right // site) * site


def _next_left(oriented, row, position):
    index = 0 if row == "p" else 1
    for ends in oriented[index][position + 1 :]:
        if ends is not None:
            return ends[0]
    return None


def _contact_widths(sticks):
    # A contact takes the narrower of the devices on its two sides
    for contact in sticks.contacts:
        widths = []
        for gate in sticks.gates:
            device = gate.p if contact.row == "p" else gate.n
            if device is None or abs(gate.x - contact.x) > 2 * max(WIDE_GAPS):
                continue
            if contact.net in (device.source, device.drain):
                widths.append(device.width)
        if not widths:
            raise SticksError(f"{sticks.cell}: contact of {contact.net} at {um(contact.x)} touches no device")
        contact.width = min(widths)


def _midpoint(gate, other):
    return set() if other is None else {(other + gate.x) // 2}


def _check_overhang(sticks):
    # A wider device next to a narrower one needs its full overhang before the contact
    for contact in sticks.contacts:
        for gate in sticks.gates:
            device = gate.p if contact.row == "p" else gate.n
            if device is None or abs(gate.x - contact.x) >= OVERHANG:
                continue
            if device.width > contact.width:
                raise SticksError(f"{sticks.cell}: {device.name} is too close to its contact at {um(contact.x)}")


def _diffusion(sticks):
    # Draw each row as rectangles from boundary to boundary, one width each
    for row in ("p", "n"):
        contacts = sorted((c for c in sticks.contacts if c.row == row), key=lambda c: c.x)
        gates = [g for g in sticks.gates if (g.p if row == "p" else g.n) is not None]
        for gate in gates:
            device = gate.p if row == "p" else gate.n
            left = max((c.x for c in contacts if c.x < gate.x), default=None)
            right = min((c.x for c in contacts if c.x > gate.x), default=None)
            neighbours = [g.x for g in gates]
            before = max((x for x in neighbours if x < gate.x), default=None)
            after = min((x for x in neighbours if x > gate.x), default=None)
            if before is not None and (left is None or before > left):
                left = (before + gate.x) // 2
            if after is not None and (right is None or after < right):
                right = (after + gate.x) // 2
            if left is None or right is None:
                raise SticksError(f"{sticks.cell}: {device.name} has an open diffusion end")

            # Carry a wider device past its gate by the overhang rule, where its contact is near
            left = min(left, gate.x - OVERHANG) if left not in _midpoint(gate, before) else left
            right = max(right, gate.x + OVERHANG) if right not in _midpoint(gate, after) else right
            sticks.diffs.append(Diff(row, left, right, device.width))
        for contact in contacts:
            sticks.diffs.append(Diff(row, contact.x - CONTACT_HALF, contact.x + CONTACT_HALF, contact.width))
    sticks.diffs.sort(key=lambda d: (d.row, d.x0, d.x1))


# Routing

@dataclass
class _Terminal:
    kind: str
    x: int
    owner: object
    row: str = ""


def _shift_pads(sticks: Sticks) -> None:
    # Move a gate contact half a pitch away from a strap that stands closer
    # than the li1 spacing allows, when the other side has room
    places = {}
    for contact in sticks.contacts:
        places.setdefault((contact.x, contact.net), []).append(contact)
    signal = [x for (x, net), contacts in places.items() if len(contacts) == 2 and net not in SUPPLIES]
    xs = [gate.x for gate in sticks.gates]
    for index, gate in enumerate(sticks.gates):
        left_contact = any(0 < gate.x - x < WIDE_GAPS[0] for x in signal)
        right_contact = any(0 < x - gate.x < WIDE_GAPS[0] for x in signal)
        left_room = index == 0 or gate.x - xs[index - 1] >= SHIFT_ROOM
        right_room = index == len(xs) - 1 or xs[index + 1] - gate.x >= SHIFT_ROOM
        if right_contact and not left_contact and left_room:
            gate.shift = -PAD_SHIFT
        elif left_contact and not right_contact and right_room:
            gate.shift = PAD_SHIFT


def _route(sticks: Sticks, kind: str, found: dict, template) -> None:
    _shift_pads(sticks)
    geometry = _Geometry(sticks, template)
    terminals = {}

    def add(net, terminal):
        terminals.setdefault(net, []).append(terminal)

    for gate in sticks.gates:
        if gate.split:
            add(gate.p.gate, _Terminal("gate", gate.x, gate, "p"))
            add(gate.n.gate, _Terminal("gate", gate.x, gate, "n"))
        else:
            device = gate.p or gate.n
            add(device.gate, _Terminal("gate", gate.x, gate, "both" if gate.p and gate.n else device.row))
    straps = {}
    for contact in sticks.contacts:
        if contact.net in SUPPLIES and ROW_SUPPLY[contact.row] == contact.net:
            continue
        straps.setdefault((contact.x, contact.net), []).append(contact)
    for (x, net), contacts in straps.items():
        add(net, _Terminal("strap" if len(contacts) == 2 else "contact", x, contacts))
    for tie in sticks.ties:
        add(tie.net, _Terminal("tie", tie.x, tie))
    for name, net in PIN_NETS[kind].items():
        pin = Pin(name, tuple(nm(v) for v in getattr(template.pins, name).rect))
        sticks.pins.append(pin)
        add(net, _Terminal("pin", (pin.rect[0] + pin.rect[2]) // 2, pin))
    # Land the column's scan stitch on met2 over SI and Q
    for net, line in STITCH_NETS[kind].items():
        add(net, _Terminal("via", nm(getattr(template.stitch, line)), (f"stitch{line}", "full")))
    spine_ends = {}
    for net, (spine, end) in SPINE_NETS[kind].items():
        if net not in terminals:
            raise SticksError(f"{sticks.cell}: spine net {net} reaches no device")
        add(net, _Terminal("via", nm(template.spine_x(spine)), (spine, end)))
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

    facing = [net for net in sorted(terminals) if both_ways(net)]
    joined = [net for net in facing if any(t.kind in ("strap", "via") for t in terminals[net])]
    for net in facing:
        if net not in joined and not partners(net) <= set(joined):
            raise SticksError(f"{sticks.cell}: net {net} has split gates facing both ways and no strap or spine to join them")
    for net in joined:
        items = terminals[net]
        del terminals[net]
        for row in ("p", "n"):
            half = [t for t in items if t.kind == "gate" and t.owner.split and t.row == row]
            half += [t for t in items if t.kind == "gate" and not t.owner.split and row == "n"]
            half += [t for t in items if t.kind != "gate" and (t.kind in ("strap", "via") or row == "n")]
            terminals[f"{net}@{row}"] = half
            if net in spine_ends:
                spine_ends[f"{net}@{row}"] = spine_ends[net]
        spine_ends.pop(net, None)

    # Keep nets that meet in one strap off the tracks
    routed = {}
    for net, items in terminals.items():
        places = {(t.x, t.row if t.kind == "gate" else "") for t in items}
        if len(places) == 1 and any(t.kind == "strap" for t in items) and not any(t.kind == "via" for t in items):
            continue
        if len(items) < 2:
            raise SticksError(f"{sticks.cell}: net {net} has a single terminal")
        routed[net] = items
    for net, items in terminals.items():
        if net in routed:
            continue
        for terminal in items:
            if terminal.kind == "strap":
                geometry.static.append((net, geometry.column_li1(terminal.x, terminal.owner)))
            elif terminal.kind == "pin":
                geometry.static.append((net, terminal.owner.rect))

    # Find each net's choices and the shapes of each choice
    options = {}
    for net, items in routed.items():
        choices = []
        for track in ROUTING_TRACKS:
            shapes = geometry.shapes(net, items, track)
            if shapes is not None and not geometry.blocked(net, shapes):
                choices.append((track, shapes))
        if not choices:
            raise SticksError(f"{sticks.cell}: net {net} can reach no track")
        options[net] = choices

    # Spine nets sharing one spine take tracks in the order of their ends
    order = sorted(options, key=lambda net: (len(options[net]), -_span(routed[net]), net))
    chosen = _search(order, options, geometry, spine_ends)
    if chosen is None:
        raise SticksError(f"{sticks.cell}: no track assignment fits the floorplan")

    # Record the choices
    for name, (track, shapes) in sorted(chosen.items()):
        net = name.partition("@")[0]
        xs = [t.x for t in routed[name]]
        sticks.wires.append(Wire(net, track, min(xs), max(xs)))
        for x0, y0, x1, y1 in shapes["jumpers"]:
            sticks.jumpers.append(Jumper(net, track, x0, y0, x1, y1))
        for terminal in routed[name]:
            if terminal.kind == "gate":
                if terminal.row in ("p", "both"):
                    terminal.owner.p_track = track
                if terminal.row in ("n", "both"):
                    terminal.owner.n_track = track
            elif terminal.kind in ("strap", "contact"):
                for contact in terminal.owner:
                    contact.track = track
            elif terminal.kind == "tie":
                terminal.owner.track = track
            elif terminal.kind == "pin":
                terminal.owner.track = track
            elif terminal.kind == "via":
                sticks.vias.append(Via(net, terminal.owner[0], terminal.x, track))
    sticks.wires.sort(key=lambda w: (w.track, w.x0))
    sticks.jumpers.sort(key=lambda j: (j.x0, j.y0))
    sticks.vias.sort(key=lambda v: (v.x, v.track))
    sticks.pins.sort(key=lambda p: p.name)

    # Draw the spines, splitting a shared one between its nets
    height = nm(template.site.height)
    inset = nm(template.spines.end_inset)
    for name in template.spine_names:
        x = nm(template.spine_x(name))
        users = [via for via in sticks.vias if via.spine == name]
        if len(users) == 2:
            low, high = sorted(users, key=lambda via: via.track)
            middle = (geometry.track_y(low.track) + geometry.track_y(high.track)) // 2
            sticks.spines.append(Spine(name, low.net, x, inset, middle - MET1_SPACE // 2))
            sticks.spines.append(Spine(name, high.net, x, middle + MET1_SPACE // 2, height - inset))
        else:
            net = users[0].net if users else ""
            sticks.spines.append(Spine(name, net, x, inset, height - inset))


def _span(items):
    xs = [t.x for t in items]
    return max(xs) - min(xs)


def _search(order, options, geometry, spine_ends):
    chosen = {}
    pair_cache = {}

    def fits(net, option):
        for other, other_option in chosen.items():
            key = (net, option[0], other, other_option[0])
            if key not in pair_cache:
                pair_cache[key] = geometry.compatible(net, option, other, other_option)
            if not pair_cache[key]:
                return False
        spine = spine_ends.get(net)
        if spine and spine[1] != "full":
            for other, other_option in chosen.items():
                mate = spine_ends.get(other)
                if mate and mate[0] == spine[0] and mate[1] != spine[1]:
                    low, high = (option[0], other_option[0]) if spine[1] == "low" else (other_option[0], option[0])
                    if high - low < 2:
                        return False
        return True

    steps = [0]

    def solve(index):
        if index == len(order):
            return True
        steps[0] += 1
        if steps[0] > 200000:
            raise SticksError("track search gave up after 200000 steps")
        net = order[index]
        for option in options[net]:
            if fits(net, option):
                chosen[net] = option
                if solve(index + 1):
                    return True
                del chosen[net]
        return False

    return dict(chosen) if solve(0) else None


class _Geometry:
    """Shapes that a track choice makes, and the spacing checks between them."""

    def __init__(self, sticks, template):
        self.sticks = sticks
        self.template = template
        self.height = nm(template.site.height)
        self.n_bottom = nm(template.devices.nfet_band_bottom)
        self.p_top = nm(template.devices.pfet_band_top)
        self.static = self._static_li1()

    def track_y(self, track):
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
        licons = []
        if contact.row == "n":
            y = low + 110
            while y + 2 * LICON_HALF <= high - 60:
                licons.append(y)
                y += 340
        else:
            y = high - 110 - 2 * LICON_HALF
            while y >= low + 60:
                licons.append(y)
                y -= 340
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

    def tie_li1(self, x, net, y):
        if net == "VPWR":
            return x - LI_HALF, y - LI_HALF, x + LI_HALF, self.height
        return x - LI_HALF, 0, x + LI_HALF, y + LI_HALF

    def pin_li1(self, rect, y=None):
        x0, y0, x1, y1 = rect
        if y is None:
            return rect
        return x0, min(y0, y - LI_HALF), x1, max(y1, y + LI_HALF)

    def pad_range(self, gate):
        # Keep the gate contact clear of every diffusion near it, not only its own
        minimum = nm(self.template.devices.min_width)
        x = gate.x + gate.shift
        n_width = max([gate.n.width if gate.n else minimum] + self.near_widths(x, "n"))
        p_width = max([gate.p.width if gate.p else minimum] + self.near_widths(x, "p"))
        return self.n_bottom + n_width + PAD_LICON_LOW, self.p_top - p_width - PAD_LICON_HIGH

    def near_widths(self, x, row):
        return [d.width for d in self.sticks.diffs if d.row == row and d.x0 - NEAR_DIFF < x < d.x1 + NEAR_DIFF]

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
        y = self.track_y(track)
        li1 = []
        poly = []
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
                pads.append((x, "mcon"))
            elif terminal.kind in ("strap", "contact"):
                li1.append(self.column_li1(x, terminal.owner, y))
                pads.append((x, "mcon"))
            elif terminal.kind == "tie":
                li1.append(self.tie_li1(x, net, y))
                pads.append((x, "mcon"))
            elif terminal.kind == "pin":
                li1.append(self.pin_li1(terminal.owner.rect, y))
                pads.append((x, "mcon"))
            elif terminal.kind == "via":
                pads.append((x, "via"))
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
            joined = any(_touch(first, j) and _touch(second, j) for j in jumpers)
            if _too_close(first, second, LI_SPACE) and not _touch(first, second) and not joined:
                return None
        li1 = li1 + jumpers
        for first, second in itertools.combinations(poly, 2):
            if _too_close(first, second, POLY_SPACE) and not _touch(first, second):
                return None

        # Pads closer than the met1 spacing are drawn as one
        spans = sorted((x - (MCON_PAD if kind == "mcon" else VIA_PAD)[0], x + (MCON_PAD if kind == "mcon" else VIA_PAD)[0]) for x, kind in pads)
        merged = [list(spans[0])]
        for low, high in spans[1:]:
            if low < merged[-1][1] + MET1_SPACE:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        return {"track": track, "li1": li1, "met1": (spans[0][0], max(s[1] for s in spans)), "pads": merged, "jumpers": jumpers, "poly": poly}

    def blocked(self, net, shapes):
        for owner, rect in self.static:
            if owner == net:
                continue
            for shape in shapes["li1"]:
                if _too_close(shape, rect, LI_SPACE):
                    return True
        return False

    def compatible(self, net, option, other, other_option):
        track, shapes = option
        other_track, other_shapes = other_option
        same = net.partition("@")[0] == other.partition("@")[0]
        if same and track == other_track:
            return True
        if track == other_track:
            left, right = shapes["met1"]
            other_left, other_right = other_shapes["met1"]
            if left < other_right + MET1_SPACE and other_left < right + MET1_SPACE:
                return False
        elif abs(self.track_y(track) - self.track_y(other_track)) < 2 * MCON_PAD[1] + MET1_SPACE:
            for low, high in shapes["pads"]:
                for other_low, other_high in other_shapes["pads"]:
                    if low < other_high + MET1_SPACE and other_low < high + MET1_SPACE:
                        return False
        if same:
            return True
        for shape in shapes.get("poly", ()):
            for other_shape in other_shapes.get("poly", ()):
                if _too_close(shape, other_shape, POLY_SPACE):
                    return False
        for shape in shapes["li1"]:
            for other_shape in other_shapes["li1"]:
                if _too_close(shape, other_shape, LI_SPACE):
                    return False
        return True


def served_by_jumper(x, x0, x1):
    # A jumper keeps the mcon of its leftmost strip only
    return x0 + LI_HALF < x <= x1 - LI_HALF


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _too_close(a, b, space):
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    return dx < space and dy < space


def _check_connections(sticks, found):
    # Every device terminal must land on a contact, a shared diffusion or an internal node
    for gate in sticks.gates:
        for device in (gate.p, gate.n):
            if device is None:
                continue
            if {device.source, device.drain} != set(gate.ends[device.row]):
                raise SticksError(f"{sticks.cell}: {device.name} is placed with the wrong nets")


# Text form

def write_text(sticks: Sticks) -> str:
    lines = [
        f"# {sticks.cell} stick diagram, written by busk.sticks from the Hdl21 netlist",
        "# Lengths in um. Rows: p and n. Tracks count met1 pitches up from VGND.",
        f"cell {sticks.cell} width {um(sticks.width)} height {um(sticks.height)}",
        "",
        "# gate x pfet pnet pwidth ptrack nfet nnet nwidth ntrack padshift",
    ]
    for gate in sticks.gates:
        fields_ = [um(gate.x)]
        for device, track in ((gate.p, gate.p_track), (gate.n, gate.n_track)):
            if device is None:
                fields_ += ["-", "-", "-", "-"]
            else:
                fields_ += [device.name, device.gate, um(device.width), str(track)]
        fields_.append(um(gate.shift))
        lines.append("gate " + " ".join(fields_))
    lines += ["", "# contact x row net width track"]
    for contact in sorted(sticks.contacts, key=lambda c: (c.x, c.row)):
        lines.append(f"contact {um(contact.x)} {contact.row} {contact.net} {um(contact.width)} {contact.track or '-'}")
    lines += ["", "# diff row x0 x1 width"]
    for diff in sticks.diffs:
        lines.append(f"diff {diff.row} {um(diff.x0)} {um(diff.x1)} {um(diff.width)}")
    if sticks.ties:
        lines += ["", "# tie x net track"]
        for tie in sticks.ties:
            lines.append(f"tie {um(tie.x)} {tie.net} {tie.track}")
    if sticks.pins:
        lines += ["", "# pin name x0 y0 x1 y1 track"]
        for pin in sticks.pins:
            lines.append(f"pin {pin.name} {' '.join(um(v) for v in pin.rect)} {pin.track or '-'}")
    lines += ["", "# wire net track x0 x1"]
    for wire in sticks.wires:
        lines.append(f"wire {wire.net} {wire.track} {um(wire.x0)} {um(wire.x1)}")
    if sticks.jumpers:
        lines += ["", "# jumper net track x0 y0 x1 y1"]
        for jumper in sticks.jumpers:
            lines.append(f"jumper {jumper.net} {jumper.track} {um(jumper.x0)} {um(jumper.y0)} {um(jumper.x1)} {um(jumper.y1)}")
    lines += ["", "# via net spine x track"]
    for via in sticks.vias:
        lines.append(f"via {via.net} {via.spine} {um(via.x)} {via.track}")
    lines += ["", "# spine name net x y0 y1"]
    for spine in sticks.spines:
        lines.append(f"spine {spine.name} {spine.net or '-'} {um(spine.x)} {um(spine.y0)} {um(spine.y1)}")
    return "\n".join(lines) + "\n"


def read_text(text: str, source: str = "sticks") -> Sticks:
    sticks = None
    for number, line in enumerate(text.splitlines(), 1):
        fields_ = line.split()
        if not fields_ or fields_[0].startswith("#"):
            continue
        where = f"{source}:{number}"
        try:
            record, values = fields_[0], fields_[1:]
            if record == "cell":
                if sticks is not None or len(values) != 5 or values[1] != "width" or values[3] != "height":
                    raise ValueError("expected one 'cell NAME width W height H'")
                sticks = Sticks(values[0], _length(values[2]), _length(values[4]))
                continue
            if sticks is None:
                raise ValueError(f"'{record}' before the cell line")
            _read_record(sticks, record, values)
        except (ValueError, IndexError) as error:
            raise SticksError(f"{where}: {error}") from None
    if sticks is None:
        raise SticksError(f"{source}: no cell line")
    return sticks


def _track(text):
    if text == "-":
        return 0
    track = int(text)
    if track not in ROUTING_TRACKS:
        raise ValueError(f"track {track} is not one of {ROUTING_TRACKS.start} to {ROUTING_TRACKS.stop - 1}")
    return track


def _length(text):
    value = float(text)
    if not math.isfinite(value) or "_" in text:
        raise ValueError(f"'{text}' is not a length")
    return nm(value)


def _read_record(sticks, record, values):
    counts = {"gate": 10, "contact": 5, "diff": 4, "tie": 3, "pin": 6, "wire": 4, "jumper": 6, "via": 4, "spine": 5}
    if record not in counts:
        raise ValueError(f"unknown record '{record}'")
    if len(values) != counts[record]:
        raise ValueError(f"{record} needs {counts[record]} fields, got {len(values)}")
    if record == "gate":
        devices_ = []
        for row, (name, gate, width, track) in (("p", values[1:5]), ("n", values[5:9])):
            if name == "-":
                devices_.append((None, 0))
            else:
                devices_.append((Device(name, row, gate, "", "", _length(width)), _track(track)))
        (p, p_track), (n, n_track) = devices_
        if p is None and n is None:
            raise ValueError("gate without a device")
        shift = int(round(float(values[9]) * NM))
        if shift not in (-PAD_SHIFT, 0, PAD_SHIFT):
            raise ValueError(f"pad shift must be 0 or {um(PAD_SHIFT)} either way, not {values[9]}")
        sticks.gates.append(Gate(_length(values[0]), p, n, p_track, n_track, shift))
    elif record == "contact":
        if values[1] not in ("p", "n"):
            raise ValueError(f"row must be p or n, not '{values[1]}'")
        sticks.contacts.append(Contact(_length(values[0]), values[1], values[2], _length(values[3]), _track(values[4])))
    elif record == "diff":
        if values[0] not in ("p", "n"):
            raise ValueError(f"row must be p or n, not '{values[0]}'")
        sticks.diffs.append(Diff(values[0], *(_length(v) for v in values[1:])))
    elif record == "tie":
        sticks.ties.append(Tie(_length(values[0]), values[1], _track(values[2])))
    elif record == "pin":
        sticks.pins.append(Pin(values[0], tuple(_length(v) for v in values[1:5]), _track(values[5])))
    elif record == "wire":
        sticks.wires.append(Wire(values[0], _track(values[1]), _length(values[2]), _length(values[3])))
    elif record == "jumper":
        sticks.jumpers.append(Jumper(values[0], _track(values[1]), *(_length(v) for v in values[2:])))
    elif record == "via":
        sticks.vias.append(Via(values[0], values[1], _length(values[2]), _track(values[3])))
    elif record == "spine":
        net = "" if values[1] == "-" else values[1]
        sticks.spines.append(Spine(values[0], net, *(_length(v) for v in values[2:])))


# Drawing

SVG_SCALE = 60
SVG_COLOURS = {"n": "#3a9d23", "p": "#b5651d", "poly": "#d62728", "met1": "#1f77b4", "met2": "#9467bd", "li1": "#7f7f7f"}


def to_svg(sticks: Sticks, template) -> str:
    geometry = _Geometry(sticks, template)
    height = sticks.height

    def px(value):
        return f"{value * SVG_SCALE / NM:.1f}"

    def py(value):
        return f"{(height - value) * SVG_SCALE / NM:.1f}"

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{px(sticks.width)}" height="{px(height)}" '
        f'viewBox="0 0 {px(sticks.width)} {px(height)}">',
        f"<!-- {sticks.cell} stick diagram, drawn by busk.sticks -->",
        f'<rect x="0" y="0" width="{px(sticks.width)}" height="{px(height)}" fill="white" stroke="black"/>',
    ]

    # Draw the diffusion rows
    for diff in sticks.diffs:
        low, high = geometry.band(diff.row, diff.width)
        lines.append(
            f'<rect x="{px(diff.x0)}" y="{py(high)}" width="{px(diff.x1 - diff.x0)}" height="{px(high - low)}" '
            f'fill="{SVG_COLOURS[diff.row]}" fill-opacity="0.35"/>'
        )

    # Draw gates, contacts and ties as sticks
    for gate in sticks.gates:
        low = geometry.n_bottom if gate.n else geometry.p_top - gate.p.width
        high = geometry.p_top if gate.p else geometry.n_bottom + gate.n.width
        lines.append(
            f'<line x1="{px(gate.x)}" y1="{py(low)}" x2="{px(gate.x)}" y2="{py(high)}" '
            f'stroke="{SVG_COLOURS["poly"]}" stroke-width="3"/>'
        )
    for contact in sticks.contacts:
        low, high = geometry.band(contact.row, contact.width)
        y = (low + high) // 2
        lines.append(f'<circle cx="{px(contact.x)}" cy="{py(y)}" r="4" fill="black"/>')
        lines.append(f'<text x="{px(contact.x)}" y="{py(y - 150)}" font-size="9" text-anchor="middle">{contact.net}</text>')
    for tie in sticks.ties:
        end = height if tie.net == "VPWR" else 0
        lines.append(
            f'<line x1="{px(tie.x)}" y1="{py(end)}" x2="{px(tie.x)}" y2="{py(geometry.track_y(tie.track))}" '
            f'stroke="{SVG_COLOURS["li1"]}" stroke-width="2"/>'
        )

    # Draw the met1 tracks and met2 spines
    for wire in sticks.wires:
        y = geometry.track_y(wire.track)
        lines.append(
            f'<line x1="{px(wire.x0)}" y1="{py(y)}" x2="{px(wire.x1)}" y2="{py(y)}" '
            f'stroke="{SVG_COLOURS["met1"]}" stroke-width="2"/>'
        )
        lines.append(f'<text x="{px(wire.x0)}" y="{py(y + 40)}" font-size="9">{wire.net}</text>')
    for spine in sticks.spines:
        lines.append(
            f'<line x1="{px(spine.x)}" y1="{py(spine.y0)}" x2="{px(spine.x)}" y2="{py(spine.y1)}" '
            f'stroke="{SVG_COLOURS["met2"]}" stroke-width="2" stroke-dasharray="4 2"/>'
        )
        lines.append(f'<text x="{px(spine.x)}" y="{py(spine.y1 - 60)}" font-size="9">{spine.net or spine.name}</text>')
    for pin in sticks.pins:
        x0, y0, x1, y1 = pin.rect
        lines.append(
            f'<rect x="{px(x0)}" y="{py(y1)}" width="{px(x1 - x0)}" height="{px(y1 - y0)}" '
            f'fill="none" stroke="black" stroke-width="1.5"/>'
        )
        lines.append(f'<text x="{px(x0)}" y="{py(y1 + 40)}" font-size="10">{pin.name}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"

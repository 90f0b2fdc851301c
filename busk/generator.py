"""Stick diagram generator."""

import hdl21 as h

from busk import circuits, placement, routing
from busk.placement import ROWS, Column, Hints
from busk.rules import LI_HALF, LI_SPACE
from busk.sticks import (
    EMPTY,
    KINDS,
    PIN_NETS,
    SHORT_NETS,
    SPINE_EDGE_SPACE,
    SPINE_NETS,
    STITCH_NETS,
    Spine,
    Sticks,
    SticksError,
    _check_bands,
    devices,
    nm,
)

def hints(kind: str, template) -> Hints:
    anchors = []
    for net, (spine, _) in SPINE_NETS[kind].items():
        anchors.append((net, template.spine_x(spine)))
    for name, net in PIN_NETS[kind].items():
        rect = getattr(template.pins, name).rect
        anchors.append((net, (rect[0] + rect[2]) / 2))
    for net, line in STITCH_NETS[kind].items():
        anchors.append((net, getattr(template.stitch, line)))
    first = tuple((net, line) for net, line in STITCH_NETS[kind].items() if net in PIN_NETS[kind] and line == "B")
    return Hints(short=SHORT_NETS[kind], anchors=tuple(anchors), first_contact=first)


def nets_of(kind: str) -> dict:
    return {"spines": SPINE_NETS[kind], "pins": PIN_NETS[kind], "stitch": STITCH_NETS[kind]}


def generate(module: h.Module, template) -> Sticks:
    kind = _kind(module.name)
    if kind in EMPTY:
        return _empty(module, template)
    found = devices(module)
    if not found:
        raise SticksError(f"{module.name}: no device to place")
    _check_bands(module.name, found, template)
    ports = {port.name for port in module.ports.values()}
    slice_hints = hints(kind, template)

    # Take a further drive's order from the first drive's, because the
    # drives differ only in the fingers of the output stage
    first = _first_drive(kind, module.name)
    if first is not None:
        sticks = _from_first_drive(module.name, first, found, template, ports, slice_hints, kind)
        if sticks is not None:
            return sticks

    # Route the orders of the placement search from the narrowest they could
    # become, and stop once no order left can beat those that routed
    narrowest = [nm(template.devices.gate_pitch) // 2]
    entries = []
    for rank, oriented in enumerate(placement.search(found, slice_hints, template, ports)):
        columns = [Column(*pair) for pair in oriented["columns"]]
        try:
            bound = placement.walk(module.name, columns, oriented, found, template, ports, narrowest * (len(columns) + 1), slice_hints, check=False).width
        except SticksError:
            bound = 0
        entries.append((bound, rank, columns, oriented))
    entries.sort(key=lambda entry: entry[:2])
    routable = []
    failures = []
    for bound, rank, columns, oriented in entries:
        if len(routable) >= ROUTED_CANDIDATES and bound > sorted(routable, key=lambda entry: entry[:2])[ROUTED_CANDIDATES - 1][0]:
            break
        try:
            wide = widest(module.name, columns, oriented, found, template, ports, slice_hints, kind)
        except SticksError as error:
            failures.append(f"order {rank}: {error}")
            continue
        width = compact(module.name, columns, oriented, found, template, ports, slice_hints, kind, wide)
        routable.append((width, rank, columns, oriented, wide.lead))
    if not routable:
        raise SticksError(f"{module.name}: no placement routes ({'; '.join(failures[:3])})")
    routable.sort(key=lambda entry: entry[:2])

    # Narrow the best of them and keep the narrowest cell
    best = None
    for _, rank, columns, oriented, lead in routable[:ROUTED_CANDIDATES]:
        sticks = fit(module.name, columns, oriented, found, template, ports, slice_hints, kind, lead)
        key = (sticks.width, routing_cost(sticks), rank)
        if best is None or key < best[0]:
            best = (key, sticks)
    _ORDERS[_search_key(module.name, found, template)] = [(gate.p, gate.n) for gate in best[1].gates]
    return best[1]


# Column orders that the search found, by cell, devices and template
_ORDERS = {}


def _search_key(cell, found, template):
    return cell, tuple(sorted(found.items())), template


def _first_drive(kind, cell):
    drives = circuits.SLICES[kind].drives if kind in circuits.SLICES else ()
    if len(drives) < 2 or cell == circuits.cell_name(kind, drives[0]):
        return None
    return drives[0]


def _from_first_drive(cell, drive, found, template, ports, slice_hints, kind):
    """The narrowest cell of the first drive's order with the further fingers beside their stage."""
    module = circuits.build(kind, drive)
    key = _search_key(module.name, devices(module), template)
    if key not in _ORDERS:
        generate(module, template)
    opening = placement.SUPPLIES + tuple(net for net, _ in slice_hints.first_contact)
    best = None
    for rank, columns in enumerate(widened(_ORDERS[key], found)):
        oriented = {row: placement.orient_row([column.device(row) for column in columns], opening) for row in ROWS}
        try:
            wide = widest(cell, columns, oriented, found, template, ports, slice_hints, kind)
            sticks = fit(cell, columns, oriented, found, template, ports, slice_hints, kind, wide.lead)
        except SticksError:
            continue
        ranking = (sticks.width, routing_cost(sticks), rank)
        if best is None or ranking < best[0]:
            best = (ranking, sticks)
    return None if best is None else best[1]


def widened(order, found) -> list:
    """Column orders of found from another drive's order, with each further finger after or before its stage."""
    fingers = {}
    for device in sorted(found.values(), key=lambda device: device.name):
        fingers.setdefault(placement.signature(device), []).append(device)
    orders = []
    for side in ("after", "before"):
        left = {signature: list(devices_) for signature, devices_ in fingers.items()}
        columns = []
        for p, n in order:
            pair = []
            for device in (p, n):
                if device is None:
                    pair.append(None)
                    continue
                matching = left.get(placement.signature(device))
                if not matching:
                    return []
                pair.append(matching.pop(0))
            columns.append(Column(*pair))

        # Put the fingers left over beside the last or first column of their stage
        extra = [device for devices_ in left.values() for device in devices_]
        while extra:
            device = extra[0]
            signature = placement.signature(device)
            places = [index for index, column in enumerate(columns) if placement.signature(column.device(device.row)) == signature]
            if not places:
                return []
            partner = next((other for other in extra[1:] if other.row != device.row and other.gate == device.gate), None)
            added = Column(device, partner) if device.row == "p" else Column(partner, device)
            at = places[-1] + 1 if side == "after" else places[0]
            columns.insert(at, added)
            extra = [other for other in extra if other not in (device, partner)]
        if all(placement.order_key(columns) != placement.order_key(other) for other in orders):
            orders.append(columns)
    return orders


# Orders of the placement search that are narrowed, of those that route
ROUTED_CANDIDATES = 4


def compact(cell, columns, oriented, found, template, ports, slice_hints, kind, wide) -> int:
    """Width at the narrowest uniform contact gap that routes, a guide to the narrowed width."""
    for gap in sorted({nm(template.devices.gate_pitch) // 2, *GAPS})[:-1]:
        try:
            sticks = placement.walk(cell, columns, oriented, found, template, ports, [gap] * (len(columns) + 1), slice_hints, wide.lead)
            routing.route(sticks, nets_of(kind), template)
        except SticksError:
            continue
        return sticks.width
    return wide.width


def widest(cell, columns, oriented, found, template, ports, slice_hints, kind) -> Sticks:
    # Start the diffusion at the tap, or clear of the data pins when a strap
    # would meet them
    gaps = [max(GAPS)] * (len(columns) + 1)
    pins = [getattr(template.pins, name).rect for name in PIN_NETS[kind]]
    leads = [0] + ([nm(max(rect[2] for rect in pins)) + LEAD_CLEARANCE] if pins else [])
    error = None
    for lead in leads:
        sticks = placement.walk(cell, columns, oriented, found, template, ports, gaps, slice_hints, lead)
        try:
            routing.route(sticks, nets_of(kind), template)
        except SticksError as failure:
            error = failure
            continue
        check_connections(sticks)
        sticks.lead = lead
        return sticks
    raise error


def fit(cell, columns, oriented, found, template, ports, slice_hints, kind, lead) -> Sticks:
    """Narrow each contact gap of one column order, left to right, while the cell still routes."""
    choices = sorted({nm(template.devices.gate_pitch) // 2, *GAPS})

    def attempt(gaps):
        sticks = placement.walk(cell, columns, oriented, found, template, ports, gaps, slice_hints, lead)
        routing.route(sticks, nets_of(kind), template)
        check_connections(sticks)
        return sticks

    gaps = [max(choices)] * (len(columns) + 1)
    sticks = attempt(gaps)
    for index in range(len(gaps)):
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
    return sticks


# Contact gaps beside a gate, in nm: the narrowest comes from the template's
# gate pitch. A first contact that must clear the data pins stands one li1
# strap and its spacing right of them.
GAPS = (345, 430)
LEAD_CLEARANCE = LI_SPACE + LI_HALF


def routing_cost(sticks) -> int:
    # Wire length on met1 counts twice, li1 once
    return sum((wire.x1 - wire.x0) * (2 if wire.track > 0 else 1) for wire in sticks.wires)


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
    for kind in (*KINDS, *EMPTY):
        if cell == f"busk_{kind}" or cell.startswith(f"busk_{kind}_"):
            return kind
    raise SticksError(f"{cell}: no slice kind")


def check_connections(sticks):
    # Every device terminal must land on a contact, a shared diffusion or an internal node
    for gate in sticks.gates:
        for device in (gate.p, gate.n):
            if device is None:
                continue
            if {device.source, device.drain} != set(gate.ends[device.row]):
                raise SticksError(f"{sticks.cell}: {device.name} is placed with the wrong nets")

"""Stick diagram text format."""

import math

from busk.sticks import LI1_LEVELS, NM, ROUTING_TRACKS, Contact, Device, Diff, Gate, Jumper, Link, Pin, Spine, Strap, Sticks, SticksError, Via, Wire, nm, um

PAD_SHIFT = 85
LI1_PREFIX = "li"


def write_text(sticks: Sticks) -> str:
    lines = [
        f"# {sticks.cell} stick diagram, written by busk.generator from the Hdl21 netlist",
        "# Lengths in um. Rows: p and n. Tracks count met1 pitches up from VGND;",
        "# liK is the li1 level at the height of met1 track K / 2.",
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
                fields_ += [device.name, device.gate, um(device.width), _track_text(track)]
        fields_.append(um(gate.shift))
        lines.append("gate " + " ".join(fields_))
    lines += ["", "# contact x row net width track"]
    for contact in sorted(sticks.contacts, key=lambda c: (c.x, c.row)):
        lines.append(f"contact {um(contact.x)} {contact.row} {contact.net} {um(contact.width)} {_track_text(contact.track)}")
    if sticks.links:
        lines += ["", "# link net x0 x1 y"]
        for link in sticks.links:
            lines.append(f"link {link.net} {um(link.x0)} {um(link.x1)} {um(link.y)}")
    if sticks.straps:
        lines += ["", "# strap x net"]
        for strap in sticks.straps:
            lines.append(f"strap {um(strap.x)} {strap.net}")
    lines += ["", "# diff row x0 x1 width"]
    for diff in sticks.diffs:
        lines.append(f"diff {diff.row} {um(diff.x0)} {um(diff.x1)} {um(diff.width)}")
    if sticks.pins:
        lines += ["", "# pin name x0 y0 x1 y1 track"]
        for pin in sticks.pins:
            lines.append(f"pin {pin.name} {' '.join(um(v) for v in pin.rect)} {_track_text(pin.track)}")
    lines += ["", "# wire net track x0 x1"]
    for wire in sticks.wires:
        lines.append(f"wire {wire.net} {_track_text(wire.track)} {um(wire.x0)} {um(wire.x1)}")
    if sticks.jumpers:
        lines += ["", "# jumper net track x0 y0 x1 y1"]
        for jumper in sticks.jumpers:
            lines.append(f"jumper {jumper.net} {_track_text(jumper.track)} {um(jumper.x0)} {um(jumper.y0)} {um(jumper.x1)} {um(jumper.y1)}")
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


def _track_text(track):
    if not track:
        return "-"
    return f"{LI1_PREFIX}{-track}" if track < 0 else str(track)


def _track(text):
    if text == "-":
        return 0
    if text.startswith(LI1_PREFIX):
        digits = text[len(LI1_PREFIX):]
        if not digits.isdigit() or int(digits) not in LI1_LEVELS:
            raise ValueError(f"'{text}' is not an li1 level from {LI1_PREFIX}{LI1_LEVELS.start} to {LI1_PREFIX}{LI1_LEVELS.stop - 1}")
        return -int(digits)
    if not text.isdigit():
        raise ValueError(f"'{text}' is not a track")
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
    counts = {"gate": 10, "contact": 5, "diff": 4, "strap": 2, "link": 4, "pin": 6, "wire": 4, "jumper": 6, "via": 4, "spine": 5}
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
        if (p_track or n_track) and p is not None and n is not None and p.gate == n.gate and p_track != n_track:
            raise ValueError("a gate of one net has one track")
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
    elif record == "link":
        sticks.links.append(Link(values[0], *(_length(v) for v in values[1:])))
    elif record == "strap":
        sticks.straps.append(Strap(_length(values[0]), values[1]))
    elif record == "pin":
        sticks.pins.append(Pin(values[0], tuple(_length(v) for v in values[1:5]), _track(values[5])))
    elif record == "wire":
        sticks.wires.append(Wire(values[0], _track(values[1]), _length(values[2]), _length(values[3])))
    elif record == "jumper":
        sticks.jumpers.append(Jumper(values[0], _track(values[1]), *(_length(v) for v in values[2:])))
    elif record == "via":
        track = _track(values[3])
        if track <= 0:
            raise ValueError(f"a via lands on a met1 track, not '{values[3]}'")
        sticks.vias.append(Via(values[0], values[1], _length(values[2]), track))
    elif record == "spine":
        net = "" if values[1] == "-" else values[1]
        sticks.spines.append(Spine(values[0], net, *(_length(v) for v in values[2:])))



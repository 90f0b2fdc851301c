"""Stick generator tests."""

import collections
import copy
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import hdl21 as h
import pytest

from busk import circuits, generator, sticks, template
from busk.sticks import LI1_LEVELS, ROUTING_TRACKS, ROW_SUPPLY, SUPPLIES, Device, SticksError
from busk.sticks_svg import to_svg
from busk.sticks_text import read_text, write_text

REPOSITORY = Path(__file__).resolve().parents[1]
COMMITTED = REPOSITORY / "sticks" / "busk_sdff_1.sticks"

SLICES = {"sdff": ("sdff", 1), "sdff_2": ("sdff", 2), "clkdrv": ("clkdrv", None)}


@pytest.fixture(scope="module")
def kit_template():
    return template.load()


@pytest.fixture(scope="module")
def generated(slice_cache):
    return lambda kind: slice_cache(*SLICES[kind])


@pytest.fixture(params=sorted(SLICES))
def built(request, generated):
    return generated(request.param)


def terminals(diagram, net, track):
    # A gate counts at its poly and at its shifted contact, since an li1
    # level runs to the contact and a met1 track to the poly
    places = set()
    for gate in diagram.gates:
        for device, gate_track in ((gate.p, gate.p_track), (gate.n, gate.n_track)):
            if device is not None and device.gate == net and gate_track == track:
                places.add(("gate", gate.x, gate.x + gate.shift))
    for contact in diagram.contacts:
        if contact.net == net and contact.track == track:
            places.add(("contact", contact.x))
    for pin in diagram.pins:
        if pin.name == net and pin.track == track:
            places.add(("pin", (pin.rect[0] + pin.rect[2]) // 2))
    for via in diagram.vias:
        if via.net == net and via.track == track:
            places.add(("via", via.x))
    return places


def covers(wire, place):
    return any(wire.x0 <= x <= wire.x1 for x in place[1:])


# Generated cells

def test_every_device_placed_once(built):
    module, diagram = built
    print(f"{diagram.cell}: devices against the netlist")
    placed = collections.Counter(device.name for gate in diagram.gates for device in (gate.p, gate.n) if device)
    assert all(count == 1 for count in placed.values()), placed
    assert set(placed) == set(module.instances)

    # Compare gate nets and widths with the netlist
    found = sticks.devices(module)
    for gate in diagram.gates:
        for device in (gate.p, gate.n):
            if device is not None:
                assert (device.gate, device.width, device.row) == (found[device.name].gate, found[device.name].width, found[device.name].row)


def test_gates_left_to_right(built):
    _, diagram = built
    xs = [gate.x for gate in diagram.gates]
    print(f"{diagram.cell}: {len(xs)} gate columns")
    assert all(first < second for first, second in zip(xs, xs[1:]))
    assert 0 < xs[0] and xs[-1] < diagram.width


def test_width_on_site_grid(built, kit_template):
    _, diagram = built
    site = round(kit_template.site.width * 1000)
    print(f"{diagram.cell}: width {diagram.width} nm")
    assert diagram.width > 0 and diagram.width % site == 0
    assert diagram.height == round(kit_template.site.height * 1000)


def test_wires_join_terminals(built):
    _, diagram = built
    levels = sum(1 for wire in diagram.wires if wire.track < 0)
    print(f"{diagram.cell}: {len(diagram.wires)} wires, {levels} of them on li1 levels")
    for wire in diagram.wires:
        assert wire.track in ROUTING_TRACKS or -wire.track in LI1_LEVELS, wire
        places = terminals(diagram, wire.net, wire.track)
        assert len(places) >= 2, wire
        assert all(covers(wire, place) for place in places), wire

    # Give every gate contact and via a wire on its track
    def covered(net, track, place):
        return any(w.net == net and w.track == track and covers(w, place) for w in diagram.wires)

    for gate in diagram.gates:
        for device, track in ((gate.p, gate.p_track), (gate.n, gate.n_track)):
            if device is not None and track:
                assert covered(device.gate, track, ("gate", gate.x, gate.x + gate.shift)), (gate.x, device.name)

    # Join a gate without a contact by a poly link to one gate of its net that has one
    for gate in diagram.gates:
        for device, track in ((gate.p, gate.p_track), (gate.n, gate.n_track)):
            if device is None or track:
                continue
            links = [link for link in diagram.links if link.net == device.gate and link.x0 <= gate.x <= link.x1]
            assert len(links) == 1, (gate.x, device.name)
            served = [other for other in diagram.gates if links[0].x0 <= other.x <= links[0].x1
                      and other.p and other.p.gate == device.gate and other.p_track]
            assert len(served) == 1, links[0]
    for via in diagram.vias:
        assert via.track > 0, via
        assert covered(via.net, via.track, ("via", via.x)), via


def test_tied_gates_reach_rail_contact(generated):
    _, diagram = generated("clkdrv")
    tied = [(gate, device, track) for gate in diagram.gates
            for device, track in ((gate.p, gate.p_track), (gate.n, gate.n_track))
            if device is not None and device.gate in SUPPLIES]
    print(f"{diagram.cell}: {len(tied)} gates tied to a supply")
    assert tied

    # Join each to a contact of its supply in the row that supply feeds
    for gate, device, track in tied:
        net = device.gate
        rails = [c for c in diagram.contacts if c.net == net and ROW_SUPPLY[c.row] == net and c.track == track]
        assert rails, device.name
        wires = [w for w in diagram.wires if w.net == net and w.track == track and covers(w, ("gate", gate.x, gate.x + gate.shift))]
        assert any(covers(wire, ("contact", rail.x)) for wire in wires for rail in rails), device.name


def test_x2_follows_x1_order(generated):
    _, first = generated("sdff")
    _, second = generated("sdff_2")
    print(f"{second.cell}: {len(second.gates)} gate columns in {second.width} nm, {first.cell}: {len(first.gates)} in {first.width} nm")

    # Double the output column of X1 and keep every other column in its place
    stage = lambda device: None if device is None else device.name.rstrip("0123456789")
    expected = []
    for gate in first.gates:
        expected.append((stage(gate.p), stage(gate.n)))
        if gate.p and gate.p.name == "mp_out":
            expected.append((stage(gate.p), stage(gate.n)))
    assert [(stage(gate.p), stage(gate.n)) for gate in second.gates] == expected
    assert second.width <= first.width + 460


def test_spines_on_met2_grid(built, kit_template):
    _, diagram = built
    inset = round(kit_template.spines.end_inset * 1000)
    print(f"{diagram.cell}: spines {sorted({spine.name for spine in diagram.spines})}")
    assert {spine.name for spine in diagram.spines} == set(kit_template.spine_names)
    for spine in diagram.spines:
        assert kit_template.is_on_vertical_grid(spine.x / 1000), spine
        assert spine.x == round(kit_template.spine_x(spine.name) * 1000), spine
        assert inset <= spine.y0 < spine.y1 <= diagram.height - inset, spine


def test_connections_checked(built):
    _, diagram = built
    broken = copy.deepcopy(diagram)
    gate = next(gate for gate in broken.gates if gate.n is not None)
    left, right = gate.ends["n"]
    gate.ends["n"] = (left, f"{right}_elsewhere")
    print(f"{diagram.cell}: {gate.n.name} given a net it does not have")
    generator.check_connections(diagram)
    with pytest.raises(SticksError, match=rf"^{diagram.cell}: {gate.n.name} is placed with the wrong nets"):
        generator.check_connections(broken)


def test_text_names_writer(built):
    _, diagram = built
    first = write_text(diagram).splitlines()[0]
    print(f"{diagram.cell}: {first}")
    assert first.startswith("#") and "busk.generator" in first and diagram.cell in first


def test_text_round_trip(built):
    _, diagram = built
    text = write_text(diagram)
    print(f"{diagram.cell}: read back {len(text.splitlines())} lines")
    again = read_text(text, f"{diagram.cell}.sticks")
    assert write_text(again) == text
    assert (again.cell, again.width, again.height) == (diagram.cell, diagram.width, diagram.height)


def test_svg_parses(built, kit_template):
    _, diagram = built
    svg = to_svg(diagram, kit_template)
    print(f"{diagram.cell}: svg of {len(svg)} characters")
    parser = ElementTree.XMLParser(target=ElementTree.TreeBuilder(insert_comments=True))
    root = ElementTree.fromstring(svg, parser=parser)
    assert root.tag == "{http://www.w3.org/2000/svg}svg"
    comments = [node.text for node in root.iter() if node.tag is ElementTree.Comment]
    assert any(diagram.cell in comment for comment in comments)

    # Label every routed net
    texts = {node.text for node in root.iter("{http://www.w3.org/2000/svg}text")}
    assert {wire.net for wire in diagram.wires} <= texts


# Netlists that cannot be placed

def test_other_instance_rejected(kit_template):
    module = circuits.build("sdff", 1)
    module.add(h.Module(name="spare")(), name="x_spare")
    print("sdff with a non-fet instance")
    with pytest.raises(SticksError, match=r"busk_sdff_1\.x_spare"):
        generator.generate(module, kit_template)


def test_unknown_slice_rejected(kit_template):
    module = h.Module(name="busk_dff_1")
    print("cell of no slice kind")
    with pytest.raises(SticksError, match=r"^busk_dff_1: no slice kind"):
        generator.generate(module, kit_template)


@pytest.mark.parametrize("row", ["n", "p"])
def test_device_wider_than_band(kit_template, row):
    bands = kit_template.devices
    low, high = (bands.nfet_band_bottom, bands.nfet_band_max) if row == "n" else (bands.pfet_band_min, bands.pfet_band_top)
    room = round(high * 1000) - round(low * 1000)
    fits = {"m_fits": Device("m_fits", row, "g", "a", "b", room)}
    print(f"{row} device {room} nm in a band {room} nm high")
    sticks._check_bands("busk_sdff_1", fits, kit_template)

    # Reject a device 5 nm wider, naming the cell
    wide = dict(fits, m_wide=Device("m_wide", row, "g", "a", "b", room + 5))
    print(f"{row} device {room + 5} nm in the same band")
    with pytest.raises(SticksError, match=r"^busk_sdff_1: m_wide is"):
        sticks._check_bands("busk_sdff_1", wide, kit_template)


# Text reader

def committed_lines():
    return COMMITTED.read_text().splitlines()


def first_index(lines, prefix):
    return next(index for index, line in enumerate(lines) if line.startswith(prefix))


def replace_field(lines, prefix, position, value):
    index = first_index(lines, prefix)
    fields = lines[index].split()
    if value is None:
        del fields[position]
    else:
        fields[position] = value
    lines[index] = " ".join(fields)
    return index + 1


def garbled(case):
    lines = committed_lines()
    if case == "unknown record":
        index = first_index(lines, "diff ")
        lines[index] = lines[index].replace("diff", "diffusion", 1)
        number = index + 1
    elif case == "field count":
        number = replace_field(lines, "contact ", 5, None)
    elif case == "bad number":
        number = replace_field(lines, "gate ", 1, "1.9.55")
    elif case == "bad track":
        number = replace_field(lines, "wire ", 2, "two")
    elif case == "contact row":
        number = replace_field(lines, "contact ", 2, "q")
    elif case == "diff row":
        number = replace_field(lines, "diff ", 1, "x")
    elif case == "second cell":
        index = first_index(lines, "cell ")
        lines.insert(index + 1, lines[index])
        number = index + 2
    elif case == "empty gate":
        index = first_index(lines, "gate ")
        lines[index] = "gate 1.955 - - - - - - - - 0.000"
        number = index + 1
    elif case == "before cell":
        index = first_index(lines, "gate ")
        lines.insert(0, lines.pop(index))
        number = 1
    else:
        raise ValueError(case)
    return "\n".join(lines) + "\n", number


def test_committed_text_round_trip():
    text = COMMITTED.read_text()
    print(f"read {COMMITTED.name}")
    assert write_text(read_text(text, COMMITTED.name)) == text


@pytest.mark.parametrize(
    "case",
    ["unknown record", "field count", "bad number", "bad track", "contact row", "diff row", "second cell", "empty gate", "before cell"],
)
def test_garbled_line_named(case):
    text, number = garbled(case)
    print(f"garbled text ({case}) at line {number}")
    with pytest.raises(SticksError) as error:
        read_text(text, "case.sticks")
    print(error.value)
    assert str(error.value).startswith(f"case.sticks:{number}: ")


@pytest.mark.parametrize("text", ["", "\n\n", "# comment only\n"])
def test_no_cell_line(text):
    print(f"text without a cell line: {text!r}")
    with pytest.raises(SticksError, match=r"^case\.sticks: no cell line"):
        read_text(text, "case.sticks")


def test_cell_line_missing_from_committed():
    lines = committed_lines()
    del lines[first_index(lines, "cell ")]
    print("committed text without its cell line")
    with pytest.raises(SticksError, match=r"^case\.sticks:\d+: 'gate' before the cell line"):
        read_text("\n".join(lines) + "\n", "case.sticks")


@pytest.mark.parametrize(
    "record, position, value, message",
    [
        ("contact ", 4, "inf", "is not a length"),
        ("contact ", 4, "1e400", "is not a length"),
        ("contact ", 4, "1_0", "is not a length"),
        ("wire ", 2, "0", "track 0"),
        ("wire ", 2, "7", "track 7"),
        ("wire ", 2, "-1", "'-1' is not a track"),
        ("wire ", 2, f"li{LI1_LEVELS.start - 1}", "is not an li1 level"),
        ("wire ", 2, f"li{LI1_LEVELS.stop}", "is not an li1 level"),
        ("wire ", 2, "li", "is not an li1 level"),
        ("wire ", 2, "li-3", "is not an li1 level"),
        ("wire ", 2, "m1", "'m1' is not a track"),
        ("via ", 4, f"li{LI1_LEVELS.start}", "a via lands on a met1 track"),
        ("via ", 4, "-", "a via lands on a met1 track"),
        ("gate ", 10, "0.040", "pad shift"),
        ("gate ", 10, "0.170", "pad shift"),
    ],
)
def test_garbled_field_named(record, position, value, message):
    lines = committed_lines()
    number = replace_field(lines, record, position, value)
    print(f"{record.strip()} field {position} set to {value} at line {number}")
    with pytest.raises(SticksError, match=rf"^case\.sticks:{number}: .*{message}"):
        read_text("\n".join(lines) + "\n", "case.sticks")


@pytest.mark.parametrize("record, position", [("wire ", 2), ("contact ", 5)])
def test_li1_level_read(record, position):
    lines = committed_lines()
    level = f"li{LI1_LEVELS.start}"
    number = replace_field(lines, record, position, level)
    print(f"{record.strip()} field {position} set to {level} at line {number}")
    written = write_text(read_text("\n".join(lines) + "\n", "case.sticks"))
    assert lines[number - 1] in written.splitlines()

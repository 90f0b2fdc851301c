"""Stick generator tests."""

import collections
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import hdl21 as h
import pytest

from busk import circuits, sticks, template
from busk.sticks import Contact, Device, Diff, Gate, Sticks, SticksError

REPOSITORY = Path(__file__).resolve().parents[1]
COMMITTED = REPOSITORY / "sticks" / "busk_sdff_1.sticks"

SLICES = {"sdff": ("sdff", 1), "clkdrv": ("clkdrv", None)}


@pytest.fixture(scope="module")
def kit_template():
    return template.load()


@pytest.fixture(scope="module", params=sorted(SLICES))
def built(request, kit_template):
    kind, drive = SLICES[request.param]
    module = circuits.build(kind, drive)
    print(f"generate {module.name}")
    return module, sticks.generate(module, kit_template)


def terminals(diagram, net, track):
    places = set()
    for gate in diagram.gates:
        for device, gate_track in ((gate.p, gate.p_track), (gate.n, gate.n_track)):
            if device is not None and device.gate == net and gate_track == track:
                places.add(("gate", gate.x))
    for contact in diagram.contacts:
        if contact.net == net and contact.track == track:
            places.add(("contact", contact.x))
    for tie in diagram.ties:
        if tie.net == net and tie.track == track:
            places.add(("tie", tie.x))
    for pin in diagram.pins:
        if pin.name == net and pin.track == track:
            places.add(("pin", (pin.rect[0] + pin.rect[2]) // 2))
    for via in diagram.vias:
        if via.net == net and via.track == track:
            places.add(("via", via.x))
    return places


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
    print(f"{diagram.cell}: {len(diagram.wires)} met1 wires")
    for wire in diagram.wires:
        assert wire.track in sticks.ROUTING_TRACKS, wire
        places = terminals(diagram, wire.net, wire.track)
        assert len(places) >= 2, wire
        assert all(wire.x0 <= x <= wire.x1 for _, x in places), wire

    # Give every gate contact, tie, pin and via a wire on its track
    def covered(net, track, x):
        return any(w.net == net and w.track == track and w.x0 <= x <= w.x1 for w in diagram.wires)

    for gate in diagram.gates:
        for device, track in ((gate.p, gate.p_track), (gate.n, gate.n_track)):
            if device is not None:
                assert covered(device.gate, track, gate.x), (gate.x, device.name)
    for tie in diagram.ties:
        assert covered(tie.net, tie.track, tie.x), tie
    for via in diagram.vias:
        assert covered(via.net, via.track, via.x), via


def test_spines_on_met2_grid(built, kit_template):
    _, diagram = built
    inset = round(kit_template.spines.end_inset * 1000)
    print(f"{diagram.cell}: spines {sorted({spine.name for spine in diagram.spines})}")
    assert {spine.name for spine in diagram.spines} == set(kit_template.spine_names)
    for spine in diagram.spines:
        assert kit_template.is_on_vertical_grid(spine.x / 1000), spine
        assert spine.x == round(kit_template.spine_x(spine.name) * 1000), spine
        assert inset <= spine.y0 < spine.y1 <= diagram.height - inset, spine


def test_text_names_writer(built):
    _, diagram = built
    first = diagram.to_text().splitlines()[0]
    print(f"{diagram.cell}: {first}")
    assert first.startswith("#") and "busk.sticks" in first and diagram.cell in first


def test_text_round_trip(built):
    _, diagram = built
    text = diagram.to_text()
    print(f"{diagram.cell}: read back {len(text.splitlines())} lines")
    again = sticks.read_text(text, f"{diagram.cell}.sticks")
    assert again.to_text() == text
    assert (again.cell, again.width, again.height) == (diagram.cell, diagram.width, diagram.height)


def test_svg_parses(built, kit_template):
    _, diagram = built
    svg = sticks.to_svg(diagram, kit_template)
    print(f"{diagram.cell}: svg of {len(svg)} characters")
    parser = ElementTree.XMLParser(target=ElementTree.TreeBuilder(insert_comments=True))
    root = ElementTree.fromstring(svg, parser=parser)
    assert root.tag == "{http://www.w3.org/2000/svg}svg"
    comments = [node.text for node in root.iter() if node.tag is ElementTree.Comment]
    assert any(diagram.cell in comment for comment in comments)

    # Label every routed net
    texts = {node.text for node in root.iter("{http://www.w3.org/2000/svg}text")}
    assert {wire.net for wire in diagram.wires} <= texts


# Netlists that do not fit the floorplan

def test_extra_device_rejected(kit_template):
    module = circuits.build("sdff", 1)
    module.add(circuits.nfet(0.42)(d=module.Q, g=module.D, s=module.VGND, b=module.VGND), name="mn_spare")
    print("sdff with an extra nfet")
    with pytest.raises(SticksError, match=r"busk_sdff_1.*mn_spare"):
        sticks.generate(module, kit_template)


@pytest.mark.parametrize("kind, name", [("sdff", "mn_out"), ("clkdrv", "mp_clkb3")])
def test_missing_device_rejected(kit_template, kind, name):
    module = circuits.build(*SLICES[kind])
    del module.instances[name]
    print(f"{module.name} without {name}")
    with pytest.raises(SticksError, match=rf"{module.name}.*{name}"):
        sticks.generate(module, kit_template)


def test_other_instance_rejected(kit_template):
    module = circuits.build("sdff", 1)
    module.add(h.Module(name="spare")(), name="x_spare")
    print("sdff with a non-fet instance")
    with pytest.raises(SticksError, match=r"busk_sdff_1\.x_spare"):
        sticks.generate(module, kit_template)


def test_unknown_slice_rejected(kit_template):
    module = h.Module(name="busk_dff_1")
    print("slice with no floorplan")
    with pytest.raises(SticksError, match=r"busk_dff_1: no floorplan"):
        sticks.generate(module, kit_template)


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
        lines[index] = "gate 1.955 - - - - - - - -"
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
    assert sticks.read_text(text, COMMITTED.name).to_text() == text


@pytest.mark.parametrize(
    "case",
    ["unknown record", "field count", "bad number", "bad track", "contact row", "diff row", "second cell", "empty gate", "before cell"],
)
def test_garbled_line_named(case):
    text, number = garbled(case)
    print(f"garbled text ({case}) at line {number}")
    with pytest.raises(SticksError) as error:
        sticks.read_text(text, "case.sticks")
    print(error.value)
    assert str(error.value).startswith(f"case.sticks:{number}: ")


@pytest.mark.parametrize("text", ["", "\n\n", "# comment only\n"])
def test_no_cell_line(text):
    print(f"text without a cell line: {text!r}")
    with pytest.raises(SticksError, match=r"^case\.sticks: no cell line"):
        sticks.read_text(text, "case.sticks")


def test_cell_line_missing_from_committed():
    lines = committed_lines()
    del lines[first_index(lines, "cell ")]
    print("committed text without its cell line")
    with pytest.raises(SticksError, match=r"^case\.sticks:\d+: 'gate' before the cell line"):
        sticks.read_text("\n".join(lines) + "\n", "case.sticks")


@pytest.mark.parametrize(
    "record, position, value, message",
    [
        ("contact ", 4, "inf", "is not a length"),
        ("contact ", 4, "1e400", "is not a length"),
        ("contact ", 4, "1_0", "is not a length"),
        ("wire ", 2, "0", "track 0"),
        ("wire ", 2, "7", "track 7"),
        ("wire ", 2, "-1", "track -1"),
        ("gate ", 10, "0.040", "pad shift"),
        ("gate ", 10, "0.170", "pad shift"),
    ],
)
def test_garbled_field_named(record, position, value, message):
    lines = committed_lines()
    number = replace_field(lines, record, position, value)
    print(f"{record.strip()} field {position} set to {value} at line {number}")
    with pytest.raises(SticksError, match=rf"^case\.sticks:{number}: .*{message}"):
        sticks.read_text("\n".join(lines) + "\n", "case.sticks")


# Spacing checks

@pytest.mark.parametrize("gap, close", [(165, True), (170, False)])
def test_li1_spacing_limit(gap, close):
    left = (0, 0, 170, 500)
    right = (170 + gap, 200, 340 + gap, 700)
    print(f"li1 gap {gap} nm across")
    assert sticks._too_close(left, right, sticks.LI_SPACE) is close
    assert sticks._too_close(right, left, sticks.LI_SPACE) is close

    # Measure the same gap upwards
    below = (0, 0, 170, 500)
    above = (100, 500 + gap, 270, 900)
    print(f"li1 gap {gap} nm upwards")
    assert sticks._too_close(below, above, sticks.LI_SPACE) is close
    assert sticks._too_close(above, below, sticks.LI_SPACE) is close


def test_li1_spacing_square_metric():
    # A corner 165 nm off in both directions is too close, although it is
    # 233 nm away on the diagonal
    corner = (0, 0, 170, 170)
    print("li1 corners 165 and 170 nm apart in x and y")
    assert sticks._too_close(corner, (335, 335, 505, 505), sticks.LI_SPACE)
    assert sticks._too_close((335, 335, 505, 505), corner, sticks.LI_SPACE)
    assert not sticks._too_close(corner, (340, 335, 510, 505), sticks.LI_SPACE)
    assert not sticks._too_close((335, 340, 505, 510), corner, sticks.LI_SPACE)


def empty_sticks(kit_template, gates=(), contacts=(), diffs=()):
    return Sticks("busk_sdff_1", 4600, round(kit_template.site.height * 1000), list(gates), list(contacts), list(diffs))


def option(track, left, right, li1=()):
    return track, {"track": track, "li1": list(li1), "met1": (left, right), "pads": [[left, right]]}


@pytest.fixture
def geometry(kit_template):
    return sticks._Geometry(empty_sticks(kit_template), kit_template)


@pytest.mark.parametrize("gap, fits", [(135, False), (140, True)])
def test_met1_spacing_one_track(geometry, gap, fits):
    first = option(3, 1000, 2000)
    second = option(3, 2000 + gap, 3000)
    print(f"met1 gap {gap} nm on one track")
    assert geometry.compatible("a", first, "b", second) is fits
    assert geometry.compatible("b", second, "a", first) is fits


@pytest.mark.parametrize("gap, fits", [(135, False), (140, True)])
def test_pad_clearance_next_track(geometry, gap, fits):
    first = option(3, 1000, 1290)
    second = option(4, 1290 + gap, 1580)
    print(f"pad gap {gap} nm on neighbouring tracks")
    assert geometry.compatible("a", first, "b", second) is fits
    assert geometry.compatible("b", second, "a", first) is fits

    # Leave pads two tracks apart alone
    print("overlapping pads two tracks apart")
    assert geometry.compatible("a", option(3, 1000, 1290), "b", option(5, 1000, 1290))


def test_same_net_shares_track(geometry):
    print("one net split in two halves on one track")
    assert geometry.compatible("CLK@p", option(1, 1000, 2000), "CLK@n", option(1, 1500, 2500))
    assert not geometry.compatible("CLK", option(1, 1000, 2000), "CLKB", option(1, 1500, 2500))


@pytest.mark.parametrize("gap, fits", [(165, False), (170, True)])
def test_li1_spacing_between_nets(geometry, gap, fits):
    first = option(2, 1000, 1290, [(1060, 500, 1230, 1000)])
    second = option(5, 3000, 3290, [(1230 + gap, 600, 1400 + gap, 1900)])
    print(f"li1 gap {gap} nm between two nets")
    assert geometry.compatible("a", first, "b", second) is fits
    assert geometry.compatible("b", second, "a", first) is fits


def n_device(name, gate, source, drain, width):
    return Device(name, "n", gate, source, drain, width)


def p_device(name, gate, source, drain, width):
    return Device(name, "p", gate, source, drain, width)


@pytest.mark.parametrize("left, right", [(650, 420), (420, 650)])
def test_contact_takes_narrower_device(kit_template, left, right):
    gates = [Gate(1000, None, n_device("mn_a", "g", "x", "y", left)), Gate(1520, None, n_device("mn_b", "g", "y", "z", right))]
    contact = Contact(1260, "n", "y", 0)
    diagram = empty_sticks(kit_template, gates, [contact])
    print(f"contact between widths {left} and {right}")
    sticks._contact_widths(diagram)
    assert contact.width == 420


@pytest.mark.parametrize("far", ["left", "right"])
def test_contact_ignores_distant_device(kit_template, far):
    near_x, far_x = (1260, -1000) if far == "left" else (740, 3000)
    gates = sorted(
        [Gate(near_x, None, n_device("mn_near", "g", "y", "z", 650)), Gate(far_x, None, n_device("mn_far", "g", "x", "y", 420))],
        key=lambda gate: gate.x,
    )
    contact = Contact(1000, "n", "y", 0)
    print(f"narrow device 2 um away on the {far}, wide one 260 nm away")
    sticks._contact_widths(empty_sticks(kit_template, gates, [contact]))
    assert contact.width == 650


def test_contact_without_device(kit_template):
    gates = [Gate(1000, None, n_device("mn_a", "g", "x", "y", 420))]
    contacts = [Contact(1260, "p", "y", 0)]
    print("p contact beside an nfet only")
    with pytest.raises(SticksError, match=r"busk_sdff_1: contact of y at 1\.260"):
        sticks._contact_widths(empty_sticks(kit_template, gates, contacts))


def pair(p_width, n_width, p_gate="g", n_gate="g"):
    return Gate(2000, Device("mp", "p", p_gate, "a", "b", p_width), Device("mn", "n", n_gate, "a", "b", n_width))


def test_pad_centre_clamps(kit_template):
    geometry = sticks._Geometry(empty_sticks(kit_template), kit_template)
    gate = pair(420, 420)
    low, high = geometry.pad_range(gate)
    print(f"pad range {low} to {high} nm")
    assert geometry.track_y(1) < low < high < geometry.track_y(6)
    assert geometry.pad_centre(gate, "both", 1) == low
    assert geometry.pad_centre(gate, "both", 6) == high
    inside = next(track for track in sticks.ROUTING_TRACKS if low <= geometry.track_y(track) <= high)
    assert geometry.pad_centre(gate, "both", inside) == geometry.track_y(inside)


def test_pad_centre_split_gate(kit_template):
    geometry = sticks._Geometry(empty_sticks(kit_template), kit_template)
    gate = pair(420, 420, "VGND", "VPWR")
    low, high = geometry.pad_range(gate)
    print("split gate pads keep apart")
    n_centre = geometry.pad_centre(gate, "n", 6)
    p_centre = geometry.pad_centre(gate, "p", 1)
    assert n_centre == high - sticks.SPLIT_PAD_SPACE
    assert p_centre == low + sticks.SPLIT_PAD_SPACE


@pytest.mark.parametrize("n_width, room", [(650, True), (655, False)])
def test_pad_centre_no_room(kit_template, n_width, room):
    geometry = sticks._Geometry(empty_sticks(kit_template), kit_template)
    low, high = geometry.pad_range(pair(1000, n_width))
    print(f"pfet 1000 nm over nfet {n_width} nm: range {low} to {high}")
    assert (geometry.pad_centre(pair(1000, n_width), "both", 3) is not None) is room

    # Give a split gate no room at all between such wide devices
    split = pair(1000, n_width, "VGND", "VPWR")
    assert geometry.pad_centre(split, "n", 3) is None
    assert geometry.pad_centre(split, "p", 3) is None


@pytest.mark.parametrize("diff_width, gate_width", [(650, 420), (420, 650)])
def test_pad_range_widest_near_diffusion(kit_template, diff_width, gate_width):
    gate = Gate(2000, None, n_device("mn", "g", "a", "b", gate_width))
    near = Diff("n", 1000, 2000 - sticks.NEAR_DIFF + 5, diff_width)
    diagram = empty_sticks(kit_template, [gate], diffs=[near])
    geometry = sticks._Geometry(diagram, kit_template)
    print(f"nfet {gate_width} nm beside diffusion {diff_width} nm")
    low, _ = geometry.pad_range(gate)
    assert low == geometry.n_bottom + 650 + sticks.PAD_LICON_LOW

    # Ignore diffusion one overhang or more away
    near.x1 = 2000 - sticks.NEAR_DIFF
    low, _ = geometry.pad_range(gate)
    assert low == geometry.n_bottom + gate_width + sticks.PAD_LICON_LOW


# Track search

def test_search_moves_second_net(geometry):
    options = {"a": [option(1, 1000, 2000)], "b": [option(1, 1500, 2500), option(3, 1500, 2500)]}
    print("two overlapping nets, one with a second track")
    for order in (["a", "b"], ["b", "a"]):
        chosen = sticks._search(order, options, geometry, {})
        assert {net: choice[0] for net, choice in chosen.items()} == {"a": 1, "b": 3}


def test_search_without_fit(geometry):
    options = {"a": [option(1, 1000, 2000)], "b": [option(1, 1500, 2500)]}
    print("two overlapping nets on one track only")
    assert sticks._search(["a", "b"], options, geometry, {}) is None


@pytest.mark.parametrize("order", [["CK", "CLK"], ["CLK", "CK"]])
def test_search_shared_spine_ends(geometry, order):
    options = {"CK": [option(2, 1000, 1300)], "CLK": [option(1, 5000, 5300), option(3, 5000, 5300), option(4, 5000, 5300)]}
    ends = {"CK": ("CLK", "low"), "CLK": ("CLK", "high")}
    print(f"shared spine, nets searched as {order}")
    chosen = sticks._search(order, options, geometry, ends)
    assert {net: choice[0] for net, choice in chosen.items()} == {"CK": 2, "CLK": 4}


# Gate contact shift and poly pads

@pytest.mark.parametrize("gap, fits", [(205, False), (210, True)])
def test_poly_pad_spacing_between_nets(geometry, gap, fits):
    first = option(2, 1000, 1290)
    second = option(5, 3000, 3290)
    first[1]["poly"] = [(1000, 900, 1270, 1230)]
    second[1]["poly"] = [(1270 + gap, 900, 1540 + gap, 1230)]
    print(f"poly pad gap {gap} nm between two nets")
    assert geometry.compatible("a", first, "b", second) is fits
    assert geometry.compatible("b", second, "a", first) is fits


def strap(x, net):
    return [Contact(x, "p", net, 420), Contact(x, "n", net, 420)]


@pytest.mark.parametrize("side", ["left", "right"])
def test_pad_moves_away_from_near_strap(kit_template, side):
    gate = Gate(2000, p_device("mp_a", "g", "VPWR", "y", 420), n_device("mn_a", "g", "VGND", "y", 420))
    x = 2000 + (260 if side == "right" else -260)
    diagram = empty_sticks(kit_template, [gate], strap(x, "y"))
    print(f"strap on the {side}")
    sticks._shift_pads(diagram)
    assert gate.shift == (-sticks.PAD_SHIFT if side == "right" else sticks.PAD_SHIFT)


@pytest.mark.parametrize("distance, moved", [(340, True), (345, False)])
def test_pad_shift_limit(kit_template, distance, moved):
    gate = Gate(2000, p_device("mp_a", "g", "VPWR", "y", 420), n_device("mn_a", "g", "VGND", "y", 420))
    diagram = empty_sticks(kit_template, [gate], strap(2000 + distance, "y"))
    print(f"strap {distance} nm away")
    sticks._shift_pads(diagram)
    assert (gate.shift != 0) is moved


@pytest.mark.parametrize("neighbour, moved", [(515, False), (520, True)])
def test_pad_shift_needs_room(kit_template, neighbour, moved):
    gate = Gate(2000, p_device("mp_a", "g", "VPWR", "y", 420), n_device("mn_a", "g", "VGND", "y", 420))
    other = Gate(2000 - neighbour, p_device("mp_b", "h", "VPWR", "z", 420), n_device("mn_b", "h", "VGND", "z", 420))
    diagram = empty_sticks(kit_template, [other, gate], strap(2260, "y"))
    print(f"neighbour gate {neighbour} nm to the left")
    sticks._shift_pads(diagram)
    assert (gate.shift == -sticks.PAD_SHIFT) is moved


def test_pad_stays_between_two_straps(kit_template):
    gate = Gate(2000, p_device("mp_a", "g", "VPWR", "y", 420), n_device("mn_a", "g", "VGND", "y", 420))
    diagram = empty_sticks(kit_template, [gate], strap(1740, "w") + strap(2260, "y"))
    print("straps on both sides")
    sticks._shift_pads(diagram)
    assert gate.shift == 0

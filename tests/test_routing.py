"""Router tests."""

import itertools

import hdl21 as h
import pytest

from busk import circuits, generator, layout, routing, sticks, template
from busk.circuits import MIN_WIDTH, nfet, pfet
from busk.rules import (
    LI_HALF,
    LI_SPACE,
    LI_WIDTH,
    LICON_HALF,
    LICON_NPC_SPACE,
    MCON_PAD,
    MET1_SPACE,
    NEAR_DIFF,
    NPC_ENCLOSURE,
    NPC_SPACE,
    PAD_LICON_HIGH,
    PAD_LICON_LOW,
    POLY_PAD,
    POLY_SPACE,
    SPINE_HALF,
    SPLIT_PAD_SPACE,
    VIA_PAD,
)
from busk.sticks import Contact, Device, Diff, Gate, Sticks, SticksError
from busk.sticks_text import read_text, write_text

PORTS = ("CK", "CLK", "CLKB", "VPWR", "VGND")

# Distances at a rule's limit pass, and 5 nm closer fail
LIMITS = [pytest.param(0, True, id="at-limit"), pytest.param(5, False, id="5nm-closer")]


@pytest.fixture(scope="module")
def kit_template():
    return template.load()


def new_module(name, signals):
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    for signal in signals:
        module.add(h.Signal(name=signal))
    return module


def split_gates(name="busk_clkdrv_split") -> h.Module:
    # No pfet shares its gate net with an nfet, so every column that holds
    # both is split. One gate of each row is tied on.
    m = new_module(name, ("a", "b"))
    m.add(pfet(MIN_WIDTH)(d=m.a, g=m.CK, s=m.VPWR, b=m.VPWR), name="mp_a")
    m.add(pfet(MIN_WIDTH)(d=m.CLK, g=m.a, s=m.VPWR, b=m.VPWR), name="mp_b")
    m.add(pfet(MIN_WIDTH)(d=m.CLKB, g=m.VGND, s=m.VPWR, b=m.VPWR), name="mp_c")
    m.add(nfet(MIN_WIDTH)(d=m.a, g=m.b, s=m.VGND, b=m.VGND), name="mn_a")
    m.add(nfet(MIN_WIDTH)(d=m.CLK, g=m.CLKB, s=m.VGND, b=m.VGND), name="mn_b")
    m.add(nfet(MIN_WIDTH)(d=m.b, g=m.VPWR, s=m.VGND, b=m.VGND), name="mn_c")
    return m


def mesh(name="busk_clkdrv_mesh") -> h.Module:
    # Five nets, every pair of them joined by an nfet and a pfet, so that no
    # column order keeps them apart. CK, CLK and CLKB also reach their
    # spines, which keeps them off the li1 levels.
    nets = ("CK", "CLK", "CLKB", "n3", "n4")
    m = new_module(name, nets[3:])
    for first, second in itertools.combinations(range(len(nets)), 2):
        low, high = getattr(m, nets[first]), getattr(m, nets[second])
        m.add(nfet(MIN_WIDTH)(d=high, g=low, s=m.VGND, b=m.VGND), name=f"mn_{first}_{second}")
        m.add(pfet(MIN_WIDTH)(d=low, g=high, s=m.VPWR, b=m.VPWR), name=f"mp_{first}_{second}")
    return m


# Split columns

@pytest.fixture(scope="module")
def split_placed(kit_template):
    module = split_gates()
    print(f"generate {module.name}")
    return module, generator.generate(module, kit_template)


def test_split_every_device_placed(split_placed):
    module, diagram = split_placed
    names = sorted(device.name for gate in diagram.gates for device in (gate.p, gate.n) if device)
    print(f"{diagram.cell}: {len(diagram.gates)} columns, {len(names)} devices")
    assert names == sorted(module.instances)
    generator.check_connections(diagram)


def test_split_gate_contact_per_half(split_placed, kit_template):
    _, diagram = split_placed
    geometry = routing.Geometry(diagram, kit_template)
    split = [gate for gate in diagram.gates if gate.p and gate.n]
    print(f"{diagram.cell}: {len(split)} columns hold a pfet and an nfet")
    assert split
    for gate in split:
        assert gate.split, gate
        print(f"  {gate.p.name} on {gate.p_track}, {gate.n.name} on {gate.n_track}")
        assert gate.p_track != 0 and gate.n_track != 0, gate

        # Keep the two poly pads one poly spacing apart
        p_centre = geometry.pad_centre(gate, "p", gate.p_track)
        n_centre = geometry.pad_centre(gate, "n", gate.n_track)
        assert p_centre - n_centre >= SPLIT_PAD_SPACE, gate


def test_split_drawn(split_placed, kit_template):
    _, diagram = split_placed
    again = read_text(write_text(diagram), f"{diagram.cell}.sticks")
    print(f"{diagram.cell}: draw from the text form")
    cell = layout.draw(again, kit_template).cells[0]
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == template.layer("licon")]
    centres = [(low[0] + high[0]) / 2 for low, high in boxes]

    # Draw two gate licons in every split column, one per half
    for gate in again.gates:
        count = sum(1 for x in centres if abs(x * 1000 - (gate.x + gate.shift)) < 1)
        print(f"  gate at {gate.x} nm: {count} licons")
        assert count == (2 if gate.split else 1), gate


def test_split_cell_holds_spines(split_placed):
    _, diagram = split_placed
    reach = max([spine.x + SPINE_HALF for spine in diagram.spines] + [via.x + VIA_PAD[0] for via in diagram.vias])
    print(f"{diagram.cell}: {diagram.width} nm wide, spines and vias reach {reach} nm")
    assert reach <= diagram.width


# A floorplan that cannot route

def test_mesh_refused(kit_template):
    module = mesh()
    print(f"generate {module.name}")
    with pytest.raises(SticksError) as error:
        generator.generate(module, kit_template)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{module.name}: no placement routes (")
    assert "no track assignment fits the floorplan" in message
    assert "\n" not in message


def test_mesh_refused_by_command(busk_inline, monkeypatch, tmp_path):
    monkeypatch.setitem(circuits.BUILDERS, "clkdrv", lambda drive=None: mesh(circuits.cell_name("clkdrv", drive)))
    out = tmp_path / "out"
    result = busk_inline("--slice", "clkdrv", "--out", out)
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, lines
    assert lines[0].startswith("busk: busk_clkdrv: no placement routes"), lines[0]
    assert not out.exists() or not any(out.iterdir()), sorted(out.rglob("*"))


# Nets in two halves

@pytest.mark.xfail(strict=True, raises=AssertionError, reason="_record gives both rows of an unsplit gate the track of the last half, so halves joined at such a gate leave the pfet half open; route offers only straps and vias as joins for that reason")
def test_halves_joined_at_gate(kit_template):
    join = Gate(2000, p_device("mp_join", "g", "VPWR", "y", 420), n_device("mn_join", "g", "VGND", "y", 420))
    upper = Gate(3000, p_device("mp_upper", "g", "VPWR", "z", 420), None)
    lower = Gate(4000, None, n_device("mn_lower", "g", "VGND", "w", 420))
    diagram = empty_sticks(kit_template, [join, upper, lower])
    geometry = routing.Geometry(diagram, kit_template)
    both = routing.Terminal("gate", join.x, join, "both")
    halves = {
        "p": routing._parts(geometry, "g", [both, routing.Terminal("gate", upper.x, upper, "p")], "p"),
        "n": routing._parts(geometry, "g", [both, routing.Terminal("gate", lower.x, lower, "n")], "n"),
    }
    first, second = next((p, n) for p in halves["p"] for n in halves["n"] if p.track != n.track)
    print(f"net g in halves on tracks {first.track} and {second.track}, joined at the gate at {join.x}")
    routing._record(diagram, {"g": routing.Option([first, second])}, geometry, kit_template)

    # Reach two gates from each half's wire
    for wire in diagram.wires:
        reached = {gate.x for gate in diagram.gates for device, track in ((gate.p, gate.p_track), (gate.n, gate.n_track))
                   if device is not None and track == wire.track and wire.x0 <= gate.x <= wire.x1}
        print(f"  wire on {wire.track} from {wire.x0} to {wire.x1} reaches gates at {sorted(reached)}")
        assert len(reached) >= 2, wire


# Spacing rules of the track search

def empty_sticks(kit_template, gates=(), contacts=(), diffs=()):
    return Sticks("busk_sdff_1", 4600, round(kit_template.site.height * 1000), list(gates), list(contacts), list(diffs))


def option(track, li1=(), poly=(), met1=None, items=()):
    # A met1 choice here has one pad group over its whole span
    shapes = {
        "track": track,
        "li1": list(li1),
        "poly": list(poly),
        "npc": [],
        "met1": met1,
        "pads": [list(met1)] if met1 is not None else [],
        "jumpers": [],
        "bar": None,
    }
    return routing.Option([routing.Part(track, shapes, list(items))])


@pytest.fixture
def geometry(kit_template):
    return routing.Geometry(empty_sticks(kit_template), kit_template)


def both_ways(geometry, first, second):
    forward = geometry.compatible("a", first, "b", second)
    backward = geometry.compatible("b", second, "a", first)
    print(f"compatible: {forward} one way, {backward} the other")
    return forward, backward


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_li1_spacing_across(geometry, closer, fits):
    # Two gate strips side by side, on tracks far enough apart for met1
    x = 2000
    other = x + LI_WIDTH + LI_SPACE - closer
    first = option(1, li1=[geometry.gate_li1(x, 1300, geometry.track_y(1))], met1=(x - MCON_PAD[0], x + MCON_PAD[0]))
    second = option(6, li1=[geometry.gate_li1(other, 1300, geometry.track_y(6))], met1=(other - MCON_PAD[0], other + MCON_PAD[0]))
    print(f"li1 strips {LI_SPACE - closer} nm apart")
    assert both_ways(geometry, first, second) == (fits, fits)


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_li1_spacing_upwards(geometry, closer, fits):
    below = (2000 - LI_HALF, 400, 2000 + LI_HALF, 900)
    above = (2000 - LI_HALF, 900 + LI_SPACE - closer, 2000 + LI_HALF, 1600)
    print(f"li1 strips {LI_SPACE - closer} nm apart, one above the other")
    assert both_ways(geometry, option(-3, li1=[below]), option(-9, li1=[above])) == (fits, fits)


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_poly_pad_spacing_across(geometry, closer, fits):
    x = 2000
    other = x + 2 * POLY_PAD[0] + POLY_SPACE - closer
    first = option(-3, poly=[geometry.gate_poly(x, 1300)])
    second = option(-9, poly=[geometry.gate_poly(other, 1300)])
    print(f"poly pads {POLY_SPACE - closer} nm apart")
    assert both_ways(geometry, first, second) == (fits, fits)


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_poly_pad_spacing_split(geometry, closer, fits):
    # The two pads of a split column share an x
    low = 1000
    high = low + SPLIT_PAD_SPACE - closer
    first = option(-3, poly=[geometry.gate_poly(2000, low)])
    second = option(-9, poly=[geometry.gate_poly(2000, high)])
    print(f"split pads {SPLIT_PAD_SPACE - closer} nm between centres")
    assert SPLIT_PAD_SPACE == 2 * POLY_PAD[1] + POLY_SPACE
    assert both_ways(geometry, first, second) == (fits, fits)


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_met1_spacing_one_track(geometry, closer, fits):
    first = option(3, met1=(1000, 2000))
    second = option(3, met1=(2000 + MET1_SPACE - closer, 3000))
    print(f"met1 {MET1_SPACE - closer} nm apart on one track")
    assert both_ways(geometry, first, second) == (fits, fits)


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_mcon_pads_next_track(geometry, closer, fits):
    # Pads on neighbouring tracks stand closer than m1.2 upwards, so they
    # must keep it sideways
    assert geometry.track_y(4) - geometry.track_y(3) < 2 * MCON_PAD[1] + MET1_SPACE
    x = 1000
    other = x + 2 * MCON_PAD[0] + MET1_SPACE - closer
    first = option(3, met1=(x - MCON_PAD[0], x + MCON_PAD[0]))
    second = option(4, met1=(other - MCON_PAD[0], other + MCON_PAD[0]))
    print(f"mcon pads {MET1_SPACE - closer} nm apart on tracks 3 and 4")
    assert both_ways(geometry, first, second) == (fits, fits)


def test_mcon_pads_two_tracks_apart(geometry):
    print("overlapping pads two tracks apart")
    assert both_ways(geometry, option(3, met1=(1000, 1290)), option(5, met1=(1000, 1290))) == (True, True)


def test_same_net_shares_track(geometry):
    print("one net in two parts on one track, then two nets")
    first, second = option(1, met1=(1000, 2000)), option(1, met1=(1500, 2500))
    assert geometry.compatible("CLK", first, "CLK", second)
    assert not geometry.compatible("CLK", first, "CLKB", second)


@pytest.fixture
def licon_geometry(kit_template):
    # One diffusion contact gives the licons that a merged npc must clear
    contact = Contact(2000, "n", "y", sticks.nm(MIN_WIDTH))
    geometry = routing.Geometry(empty_sticks(kit_template, contacts=[contact]), kit_template)
    licon = max(geometry.licons, key=lambda rect: rect[3])
    return geometry, licon


def npc_at(x0, y0):
    reach = LICON_HALF + NPC_ENCLOSURE
    box = routing.npc_box(x0 + reach, y0 + reach)
    assert box[:2] == (x0, y0)
    return box


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_npc_spacing(licon_geometry, closer, fits):
    # One box beside the licon and one above it, each clear of it by
    # licon.4; their bounding box covers the licon
    geometry, licon = licon_geometry
    size = 2 * (LICON_HALF + NPC_ENCLOSURE)
    first = npc_at(licon[0] - LICON_NPC_SPACE - size, licon[3] - size)
    second = npc_at(first[2] + NPC_SPACE - closer, licon[3] + LICON_NPC_SPACE)
    assert not routing.too_close(first, licon, LICON_NPC_SPACE)
    assert not routing.too_close(second, licon, LICON_NPC_SPACE)
    print(f"npc boxes {NPC_SPACE - closer} nm apart around a licon")
    assert (geometry.npc_clear(first, second), geometry.npc_clear(second, first)) == (fits, fits)


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_merged_npc_clears_licon(licon_geometry, closer, fits):
    # Two abutting boxes over the licon are drawn as one
    geometry, licon = licon_geometry
    size = 2 * (LICON_HALF + NPC_ENCLOSURE)
    bottom = licon[3] + LICON_NPC_SPACE - closer
    first = npc_at(licon[0] - size // 2, bottom)
    second = npc_at(first[2], bottom)
    print(f"merged npc {LICON_NPC_SPACE - closer} nm above a licon")
    assert (geometry.npc_clear(first, second), geometry.npc_clear(second, first)) == (fits, fits)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("closer, fits", LIMITS)
def test_blocked_by_rail_contact(kit_template, side, closer, fits):
    rail = Contact(2000, "n", "VGND", sticks.nm(MIN_WIDTH))
    geometry = routing.Geometry(empty_sticks(kit_template, contacts=[rail]), kit_template)
    assert ("VGND", geometry.column_li1(2000, [rail])) in geometry.static
    step = (LI_WIDTH + LI_SPACE - closer) * (1 if side == "right" else -1)
    strip = (2000 + step - LI_HALF, 300, 2000 + step + LI_HALF, 700)
    print(f"li1 strip {LI_SPACE - closer} nm {side} of a VGND rail contact")
    assert geometry.blocked("a", {"li1": [strip]}) is not fits

    # Let the rail's own net touch it
    assert not geometry.blocked("VGND", {"li1": [strip]})


@pytest.mark.parametrize("closer, fits", LIMITS)
def test_too_close_square_metric(closer, fits):
    # A corner off in both directions is too close below the spacing on
    # each axis, whatever the diagonal
    corner = (0, 0, LI_WIDTH, LI_WIDTH)
    start = LI_WIDTH + LI_SPACE - closer
    away = (start, start, start + LI_WIDTH, start + LI_WIDTH)
    print(f"li1 corners {LI_SPACE - closer} nm apart in x and y")
    assert routing.too_close(corner, away, LI_SPACE) is not fits
    assert routing.too_close(away, corner, LI_SPACE) is not fits


# Track search

def via(spine, end):
    return routing.Terminal("via", 8000, (spine, end))


def test_search_moves_second_net(geometry):
    options = {"a": [option(1, met1=(1000, 2000))], "b": [option(1, met1=(1500, 2500)), option(3, met1=(1500, 2500))]}
    print("two overlapping nets, one with a second track")
    for order in (["a", "b"], ["b", "a"]):
        chosen = routing.search(order, options, geometry, {})
        assert {net: choice.key for net, choice in chosen.items()} == {"a": (1,), "b": (3,)}


def test_search_without_fit(geometry):
    options = {"a": [option(1, met1=(1000, 2000))], "b": [option(1, met1=(1500, 2500))]}
    print("two overlapping nets on one track only")
    assert routing.search(["a", "b"], options, geometry, {}) is None


@pytest.mark.parametrize("order", [["CK", "CLK"], ["CLK", "CK"]])
def test_search_shared_spine_ends(geometry, order):
    options = {
        "CK": [option(2, met1=(1000, 1300), items=[via("CLK", "low")])],
        "CLK": [option(track, met1=(5000, 5300), items=[via("CLK", "high")]) for track in (1, 3, 4)],
    }
    ends = {"CK": ("CLK", "low"), "CLK": ("CLK", "high")}
    print(f"shared spine, nets searched as {order}")
    chosen = routing.search(order, options, geometry, ends)
    assert {net: choice.key for net, choice in chosen.items()} == {"CK": (2,), "CLK": (4,)}


# Gate contacts

def n_device(name, gate, source, drain, width):
    return Device(name, "n", gate, source, drain, width)


def p_device(name, gate, source, drain, width):
    return Device(name, "p", gate, source, drain, width)


def pair(p_width, n_width, p_gate="g", n_gate="g"):
    return Gate(2000, Device("mp", "p", p_gate, "a", "b", p_width), Device("mn", "n", n_gate, "a", "b", n_width))


def test_pad_centre_clamps(geometry):
    gate = pair(420, 420)
    low, high = geometry.pad_range(gate)
    print(f"pad range {low} to {high} nm")
    assert geometry.track_y(1) < low < high < geometry.track_y(6)
    assert geometry.pad_centre(gate, "both", 1) == low
    assert geometry.pad_centre(gate, "both", 6) == high
    inside = next(track for track in sticks.ROUTING_TRACKS if low <= geometry.track_y(track) <= high)
    assert geometry.pad_centre(gate, "both", inside) == geometry.track_y(inside)


def test_pad_centre_split_gate(geometry):
    gate = pair(420, 420, "VGND", "VPWR")
    low, high = geometry.pad_range(gate)
    print("split gate pads keep apart")
    assert geometry.pad_centre(gate, "n", 6) == high - SPLIT_PAD_SPACE
    assert geometry.pad_centre(gate, "p", 1) == low + SPLIT_PAD_SPACE


@pytest.mark.parametrize("closer, room", LIMITS)
def test_pad_centre_no_room(geometry, closer, room):
    # Widen the nfet under a 1 um pfet until the contact has no height left
    limit = geometry.p_top - 1000 - PAD_LICON_HIGH - PAD_LICON_LOW - geometry.n_bottom
    gate = pair(1000, limit + closer)
    low, high = geometry.pad_range(gate)
    print(f"pfet 1000 nm over nfet {limit + closer} nm: range {low} to {high}")
    assert (geometry.pad_centre(gate, "both", 3) is not None) is room

    # Give a split gate no room at all between such wide devices
    split = pair(1000, limit + closer, "VGND", "VPWR")
    assert geometry.pad_centre(split, "n", 3) is None
    assert geometry.pad_centre(split, "p", 3) is None


@pytest.mark.parametrize("diff_width, gate_width", [(650, 420), (420, 650)])
@pytest.mark.parametrize("apart, near", [pytest.param(NEAR_DIFF - 5, True, id="near"), pytest.param(NEAR_DIFF, False, id="one-overhang")])
def test_pad_range_widest_near_diffusion(kit_template, diff_width, gate_width, apart, near):
    # Diffusion one overhang or more from the contact is ignored
    gate = Gate(2000, None, n_device("mn", "g", "a", "b", gate_width))
    beside = Diff("n", 1000, 2000 - apart, diff_width)
    geometry = routing.Geometry(empty_sticks(kit_template, [gate], diffs=[beside]), kit_template)
    print(f"nfet {gate_width} nm with diffusion {diff_width} nm ending {apart} nm away")
    low, _ = geometry.pad_range(gate)
    widest = max(diff_width, gate_width) if near else gate_width
    assert low == geometry.n_bottom + widest + PAD_LICON_LOW


def strap(x, net):
    return [Contact(x, "p", net, 420), Contact(x, "n", net, 420)]


def inverter_gate(x, net, name):
    return Gate(x, p_device(f"mp_{name}", net, "VPWR", "y", 420), n_device(f"mn_{name}", net, "VGND", "y", 420))


@pytest.mark.parametrize("side", ["left", "right"])
def test_pad_moves_away_from_near_strap(kit_template, side):
    gate = inverter_gate(2000, "g", "a")
    x = 2000 + (260 if side == "right" else -260)
    print(f"strap on the {side}")
    routing.shift_pads(empty_sticks(kit_template, [gate], strap(x, "y")))
    assert gate.shift == (-routing.PAD_SHIFT if side == "right" else routing.PAD_SHIFT)


@pytest.mark.parametrize("closer, moved", [pytest.param(5, True, id="inside"), pytest.param(0, False, id="at-limit")])
def test_pad_shift_limit(kit_template, closer, moved):
    gate = inverter_gate(2000, "g", "a")
    distance = routing.STRAP_NEAR - closer
    print(f"strap {distance} nm away")
    routing.shift_pads(empty_sticks(kit_template, [gate], strap(2000 + distance, "y")))
    assert (gate.shift != 0) is moved


@pytest.mark.parametrize("closer, moved", [pytest.param(5, False, id="cramped"), pytest.param(0, True, id="at-limit")])
def test_pad_shift_needs_room(kit_template, closer, moved):
    neighbour = routing.SHIFT_ROOM - closer
    gate = inverter_gate(2000, "g", "a")
    other = Gate(2000 - neighbour, p_device("mp_b", "h", "VPWR", "z", 420), n_device("mn_b", "h", "VGND", "z", 420))
    print(f"neighbour gate {neighbour} nm to the left")
    routing.shift_pads(empty_sticks(kit_template, [other, gate], strap(2260, "y")))
    assert (gate.shift == -routing.PAD_SHIFT) is moved


def test_pad_stays_between_two_straps(kit_template):
    gate = inverter_gate(2000, "g", "a")
    print("straps on both sides")
    routing.shift_pads(empty_sticks(kit_template, [gate], strap(1740, "w") + strap(2260, "y")))
    assert gate.shift == 0

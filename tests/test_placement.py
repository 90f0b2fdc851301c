"""Placement tests."""

import collections
import itertools

import hdl21 as h
import pytest

from busk import generator, placement, sticks, template
from busk.circuits import MIN_WIDTH, nfet, pfet
from busk.sticks import Contact, Device, Gate, Sticks, SticksError
from busk.sticks_text import write_text


@pytest.fixture(scope="module")
def kit_template():
    return template.load()


def logic_gates() -> h.Module:
    # Two inverters, a NAND2 and a NOR2 on the clock driver's ports. Each
    # row has four nodes of odd degree (a supply, a, b and one output), so
    # neither row is one diffusion chain.
    module = h.Module(name="busk_clkdrv_gates")
    for name in ("CK", "CLK", "CLKB", "VPWR", "VGND"):
        module.add(h.Port(name=name))
    for name in ("a", "b", "nand_n", "nor_p"):
        module.add(h.Signal(name=name))
    m = module

    # Invert CK twice
    m.add(pfet(MIN_WIDTH)(d=m.a, g=m.CK, s=m.VPWR, b=m.VPWR), name="mp_inv_a")
    m.add(nfet(MIN_WIDTH)(d=m.a, g=m.CK, s=m.VGND, b=m.VGND), name="mn_inv_a")
    m.add(pfet(MIN_WIDTH)(d=m.b, g=m.a, s=m.VPWR, b=m.VPWR), name="mp_inv_b")
    m.add(nfet(MIN_WIDTH)(d=m.b, g=m.a, s=m.VGND, b=m.VGND), name="mn_inv_b")

    # Drive CLKB from a NAND2 of a and b
    m.add(pfet(MIN_WIDTH)(d=m.CLKB, g=m.a, s=m.VPWR, b=m.VPWR), name="mp_nand_a")
    m.add(pfet(MIN_WIDTH)(d=m.CLKB, g=m.b, s=m.VPWR, b=m.VPWR), name="mp_nand_b")
    m.add(nfet(MIN_WIDTH)(d=m.nand_n, g=m.a, s=m.VGND, b=m.VGND), name="mn_nand_a")
    m.add(nfet(MIN_WIDTH)(d=m.CLKB, g=m.b, s=m.nand_n, b=m.VGND), name="mn_nand_b")

    # Drive CLK from a NOR2 of a and b
    m.add(pfet(MIN_WIDTH)(d=m.nor_p, g=m.a, s=m.VPWR, b=m.VPWR), name="mp_nor_a")
    m.add(pfet(MIN_WIDTH)(d=m.CLK, g=m.b, s=m.nor_p, b=m.VPWR), name="mp_nor_b")
    m.add(nfet(MIN_WIDTH)(d=m.CLK, g=m.a, s=m.VGND, b=m.VGND), name="mn_nor_a")
    m.add(nfet(MIN_WIDTH)(d=m.CLK, g=m.b, s=m.VGND, b=m.VGND), name="mn_nor_b")
    return module


def fewest_breaks(found, row):
    # Count one chain per pair of odd-degree nodes in each connected part of
    # the row, and at least one, with a break between neighbouring chains
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    degree = collections.Counter()
    for device in found.values():
        if device.row == row:
            degree[device.source] += 1
            degree[device.drain] += 1
            parent[root(device.source)] = root(device.drain)
    odd = collections.Counter(root(net) for net, count in degree.items() if count % 2)
    parts = {root(net) for net in degree}
    return sum(max(1, odd[part] // 2) for part in parts) - 1, sum(odd.values())


def breaks_drawn(diagram, row):
    # Count the gaps between runs of touching diffusion rectangles
    runs = []
    for diff in sorted((d for d in diagram.diffs if d.row == row), key=lambda d: d.x0):
        if runs and diff.x0 <= runs[-1]:
            runs[-1] = max(runs[-1], diff.x1)
        else:
            runs.append(diff.x1)
    return len(runs) - 1


def row_breaks(ends):
    present = [pair for pair in ends if pair is not None]
    return sum(1 for first, second in zip(present, present[1:]) if first[1] != second[0])


# Rows without a single diffusion chain

@pytest.fixture(scope="module")
def gates_placed(kit_template):
    module = logic_gates()
    print(f"generate {module.name}")
    return module, generator.generate(module, kit_template)


def test_gates_every_device_placed_once(gates_placed):
    module, diagram = gates_placed
    placed = collections.Counter(device.name for gate in diagram.gates for device in (gate.p, gate.n) if device)
    print(f"{diagram.cell}: {sum(placed.values())} devices in {len(diagram.gates)} columns")
    assert set(placed) == set(module.instances)
    assert all(count == 1 for count in placed.values()), placed
    generator.check_connections(diagram)


@pytest.mark.parametrize("row", ["p", "n"])
def test_gates_breaks_cover_odd_nodes(gates_placed, row):
    module, diagram = gates_placed
    needed, odd = fewest_breaks(sticks.devices(module), row)
    drawn = breaks_drawn(diagram, row)
    print(f"{diagram.cell}: {row} row has {odd} odd nodes, needs {needed} breaks, has {drawn}")
    assert odd > 2 and needed >= 1
    assert drawn >= needed


def test_gates_routed(gates_placed):
    _, diagram = gates_placed
    print(f"{diagram.cell}: {len(diagram.wires)} wires, {len(diagram.vias)} vias")
    assert {via.net for via in diagram.vias} == {"CK", "CLK", "CLKB"}
    # A gate that a poly bar joins to its group's contact has no track of its own
    for gate in diagram.gates:
        linked = any(link.x0 <= gate.x <= link.x1 for link in diagram.links)
        for device, track in ((gate.p, gate.p_track), (gate.n, gate.n_track)):
            if device is not None and not linked:
                assert track != 0, device.name


# Search

def test_search_deterministic(kit_template):
    module = logic_gates()
    found = sticks.devices(module)
    ports = {port.name for port in module.ports.values()}
    hints = generator.hints("clkdrv", kit_template)
    print(f"{module.name}: search twice")
    first = placement.search(found, hints, kit_template, ports)
    second = placement.search(found, hints, kit_template, ports)
    print(f"{len(first)} column orders")
    assert first
    assert first == second

    # Place every device once in each order
    for order in first:
        names = [device.name for pair in order["columns"] for device in pair if device is not None]
        assert sorted(names) == sorted(found)


def test_generate_deterministic(kit_template):
    # tests/test_rebuild.py builds the whole library twice and compares every
    # file, so this runs the small netlist to keep the search itself in view
    texts = []
    for run in (1, 2):
        module = logic_gates()
        print(f"generate {module.name}, run {run}")
        texts.append(write_text(generator.generate(module, kit_template)))
    assert texts[0] == texts[1]


# Row orientation

def device_row(pairs):
    return [Device(f"mn_{index}", "n", "g", source, drain, MIN_WIDTH) for index, (source, drain) in enumerate(pairs)]


def least_breaks(devices):
    options = [((d.source, d.drain), (d.drain, d.source)) for d in devices]
    return min(row_breaks(ends) for ends in itertools.product(*options))


ROWS = {
    "first flipped": [("b", "a"), ("b", "c"), ("c", "d")],
    "one rail": [("x", "VGND"), ("y", "VGND"), ("y", "z")],
    "flips against a break": [("c", "a"), ("d", "c"), ("c", "a"), ("d", "c")],
}


@pytest.mark.parametrize(
    "name, order",
    [
        ("first flipped", "listed"),
        ("first flipped", "reversed"),
        ("one rail", "listed"),
        ("one rail", "reversed"),
        pytest.param(
            "flips against a break",
            "listed",
        ),
        ("flips against a break", "reversed"),
    ],
)
def test_orient_row_fewest_breaks(name, order):
    devices = device_row(ROWS[name])
    if order == "reversed":
        devices.reverse()
    ends = placement.orient_row(devices)
    best = least_breaks(devices)
    print(f"{name}, {order}: {ends}, {row_breaks(ends)} breaks, fewest {best}")
    assert all({device.source, device.drain} == set(pair) for device, pair in zip(devices, ends))
    assert row_breaks(ends) == best


def test_orient_row_keeps_gaps():
    devices = device_row([("a", "b"), ("c", "b")])
    row = [None, devices[0], None, None, devices[1], None]
    ends = placement.orient_row(row)
    print(f"row with gaps: {ends}")
    assert [pair is None for pair in ends] == [device is None for device in row]
    assert row_breaks(ends) == 0


# Contact widths

def empty_sticks(kit_template, gates=(), contacts=()):
    return Sticks("busk_sdff_1", 4600, round(kit_template.site.height * 1000), list(gates), list(contacts))


def n_device(name, gate, source, drain, width):
    return Device(name, "n", gate, source, drain, width)


@pytest.mark.parametrize("left, right", [(650, 420), (420, 650)])
def test_contact_takes_narrower_device(kit_template, left, right):
    gates = [Gate(1000, None, n_device("mn_a", "g", "x", "y", left)), Gate(1520, None, n_device("mn_b", "g", "y", "z", right))]
    contact = Contact(1260, "n", "y", 0)
    print(f"contact between widths {left} and {right}")
    placement.contact_widths(empty_sticks(kit_template, gates, [contact]))
    assert contact.width == 420


@pytest.mark.parametrize("side", ["left", "right"])
def test_contact_takes_nearest_device(kit_template, side):
    # A narrower device of the same net further out on the same side is hidden by the near one
    sign = -1 if side == "left" else 1
    near = n_device("mn_near", "g", "y", "z", 650)
    far = n_device("mn_far", "g", "x", "y", 420)
    gates = sorted([Gate(1000 + sign * 260, None, near), Gate(1000 + sign * 2000, None, far)], key=lambda gate: gate.x)
    contact = Contact(1000, "n", "y", 0)
    print(f"wide device 260 nm and narrow one 2 um away on the {side}")
    placement.contact_widths(empty_sticks(kit_template, gates, [contact]))
    assert contact.width == 650


def test_contact_without_device(kit_template):
    gates = [Gate(1000, None, n_device("mn_a", "g", "x", "y", 420))]
    contacts = [Contact(1260, "p", "y", 0)]
    print("p contact beside an nfet only")
    with pytest.raises(SticksError, match=r"busk_sdff_1: contact of y at 1\.260"):
        placement.contact_widths(empty_sticks(kit_template, gates, contacts))

"""Layout drawer tests."""

import copy
import dataclasses
import datetime

import pytest

from busk import layout, template
from busk.layout import LayoutError
from busk.sticks import Diff, Spine
from busk.sticks_text import read_text, write_text

SLICES = {
    "sdff": (("sdff", 1), ("D", "SI", "SE", "CLK", "CLKB", "Q", "VPWR", "VGND")),
    "sdff_2": (("sdff", 2), ("D", "SI", "SE", "CLK", "CLKB", "Q", "VPWR", "VGND")),
    "clkdrv": (("clkdrv", None), ("CK", "CLK", "CLKB", "VPWR", "VGND")),
    "endcap": (("endcap", None), ("VPWR", "VGND")),
}
GRID = 0.005
EDGE = 0.19
STAMP = datetime.datetime(2000, 1, 1)


@pytest.fixture(scope="module")
def kit_template():
    return template.load()


@pytest.fixture(scope="module")
def generated(slice_cache):
    return lambda kind: slice_cache(*SLICES[kind][0])[1]


@pytest.fixture(scope="module", params=sorted(SLICES))
def drawn(request, generated, kit_template):
    diagram = generated(request.param)
    print(f"draw {diagram.cell}")
    return diagram, layout.draw(diagram, kit_template), SLICES[request.param][1]


def top_cell(library):
    (cell,) = library.top_level()
    return cell


def inside(point, box, slack=1e-9):
    (x0, y0), (x1, y1) = box
    return x0 - slack <= point[0] <= x1 + slack and y0 - slack <= point[1] <= y1 + slack


def test_one_cell_named_like_slice(drawn):
    diagram, library, _ = drawn
    print(f"{diagram.cell}: cells {[cell.name for cell in library.cells]}")
    assert [cell.name for cell in library.cells] == [diagram.cell]
    assert top_cell(library).name == diagram.cell


def test_boundary(drawn, kit_template):
    diagram, library, _ = drawn
    number, datatype = template.layer("boundary")
    assert (number, datatype) == (235, 4)
    shapes = [p for p in top_cell(library).polygons if (p.layer, p.datatype) == (number, datatype)]
    print(f"{diagram.cell}: {len(shapes)} boundary shape")
    assert len(shapes) == 1
    (x0, y0), (x1, y1) = shapes[0].bounding_box()
    assert (x0, y0) == pytest.approx((0, 0), abs=1e-9)
    assert (x1, y1) == pytest.approx((diagram.width / 1000, kit_template.site.height), abs=1e-9)
    assert shapes[0].area() == pytest.approx(x1 * y1)


def test_vertices_on_grid(drawn):
    diagram, library, _ = drawn
    polygons = top_cell(library).polygons
    print(f"{diagram.cell}: {sum(len(p.points) for p in polygons)} vertices")
    off = [(p.layer, p.datatype, tuple(point)) for p in polygons for point in p.points
           if any(abs(value / GRID - round(value / GRID)) > 1e-6 for value in point)]
    assert not off, off[:5]


def test_pin_labels(drawn):
    diagram, library, ports = drawn
    cell = top_cell(library)
    labels = {label.text: label for label in cell.labels}
    print(f"{diagram.cell}: labels {sorted(labels)}")
    assert set(labels) == set(ports)

    # Allow one label of a port on each metal, such as SI and Q on li1 and on their stitch landing
    placed = [(label.text, label.layer) for label in cell.labels]
    assert len(placed) == len(set(placed))

    # Check that each label sits on a pin shape of its metal
    purposes = {metal: (template.layer(metal, "label"), template.layer(metal, "pin")) for metal in ("li1", "met1", "met2")}
    for label in cell.labels:
        metal = next((m for m, (text, _) in purposes.items() if (label.layer, label.texttype) == text), None)
        assert metal is not None, (label.text, label.layer, label.texttype)
        pin = purposes[metal][1]
        assert pin[1] == 16 and label.texttype == 5
        boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == pin]
        assert any(inside(label.origin, box) for box in boxes), label.text


def test_shapes_within_edges(drawn):
    diagram, library, _ = drawn
    cell = top_cell(library)
    low, high = -EDGE, diagram.width / 1000 + EDGE
    print(f"{diagram.cell}: shapes between x = {low} and {high:.3f}")
    outside = [(p.layer, p.datatype, p.bounding_box()) for p in cell.polygons
               if p.bounding_box()[0][0] < low - 1e-9 or p.bounding_box()[1][0] > high + 1e-9]
    assert not outside, outside[:5]
    assert all(low <= label.origin[0] <= high for label in cell.labels)


def test_same_bytes_twice(drawn, kit_template, tmp_path):
    diagram, _, _ = drawn
    paths = [tmp_path / f"{diagram.cell}_{number}.gds" for number in (1, 2, 3)]
    print(f"{diagram.cell}: draw twice and once from the text form")
    layout.draw(diagram, kit_template).write_gds(paths[0], timestamp=STAMP)
    layout.draw(diagram, kit_template).write_gds(paths[1], timestamp=STAMP)
    again = read_text(write_text(diagram), f"{diagram.cell}.sticks")
    layout.draw(again, kit_template).write_gds(paths[2], timestamp=STAMP)
    first = paths[0].read_bytes()
    assert len(first) > 0
    assert paths[1].read_bytes() == first
    assert paths[2].read_bytes() == first


def test_draw_leaves_sticks_alone(drawn, kit_template):
    diagram, _, _ = drawn
    text = write_text(diagram)
    print(f"{diagram.cell}: sticks unchanged by drawing")
    layout.draw(diagram, kit_template)
    assert write_text(diagram) == text


@pytest.mark.parametrize("length, empty", [(0, True), (-5, True), (5, False)])
def test_empty_diffusion(drawn, kit_template, length, empty):
    diagram, _, _ = drawn
    broken = copy.deepcopy(diagram)
    x = broken.width // 2
    broken.diffs.append(Diff("n", x, x + length, 420))
    print(f"{diagram.cell}: diffusion {length} nm long")
    if empty:
        with pytest.raises(LayoutError, match=rf"^{diagram.cell}: empty diff rectangle"):
            layout.draw(broken, kit_template)
    else:
        layout.draw(broken, kit_template)


def test_empty_spine(drawn, kit_template):
    diagram, _, _ = drawn
    broken = copy.deepcopy(diagram)
    broken.spines.append(Spine("DE", "", broken.spines[0].x, 1000, 1000))
    print(f"{diagram.cell}: spine of no length")
    with pytest.raises(LayoutError, match=rf"^{diagram.cell}: empty met2 rectangle"):
        layout.draw(broken, kit_template)


@pytest.mark.parametrize("kind", ["sdff", "clkdrv"])
def test_gate_without_pad_room(kind, generated, kit_template):
    diagram = generated(kind)
    broken = copy.deepcopy(diagram)
    gate = next(gate for gate in broken.gates if gate.p and gate.n)
    gate.p = dataclasses.replace(gate.p, width=1000)
    gate.n = dataclasses.replace(gate.n, width=1000)
    print(f"{diagram.cell}: gate at {gate.x} between two 1 um devices")
    with pytest.raises(LayoutError, match=rf"^{diagram.cell}: gate at {gate.x} has no room"):
        layout.draw(broken, kit_template)

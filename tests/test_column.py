"""Register column tests."""

import shutil
import subprocess

import gdstk
import pytest

from busk import cdl, circuits, cli, column, lef, template, verilog
from busk.column import Column, ColumnError
from busk.sticks_text import write_text

SDFF_COLUMN = Column("sdff", 1, 16)
PITCH = 2.72


@pytest.fixture(scope="module")
def kit_template():
    return template.load()


@pytest.fixture(scope="module")
def parts(kit_template, slice_cache):
    cells = {}
    for kind, drive in (("sdff", 1), ("clkdrv", None), ("endcap", None)):
        cell = cli.Cell(kind, drive, circuits.cell_name(kind, drive))
        print(f"build {cell.name}")

        # Take the stick diagram that the session generated, since the search is deterministic
        generated = slice_cache(kind, drive)[1]
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(cli, "generate_sticks", lambda module, template: generated)
            cli._build(cell, kit_template)
        cells[cell.name] = cell
    return cells


@pytest.fixture(scope="module")
def built(parts, kit_template):
    build = cli.ColumnBuild(SDFF_COLUMN)
    print(f"tile {SDFF_COLUMN.name}")
    cli._build_column(build, parts, kit_template)
    return build


def top_cell(build):
    return next(cell for cell in build.layout.cells if cell.name == build.column.name)


def labels(build, layer):
    number, texttype = template.layer(layer, "label")
    return {(label.text, round(label.origin[0], 3), round(label.origin[1], 3)) for label in top_cell(build).get_labels(depth=0, layer=number, texttype=texttype)}


def met2_nets(build):
    # Merge every piece of met2 in the flattened column into connected shapes
    number, datatype = template.layer("met2")
    shapes = top_cell(build).get_polygons(layer=number, datatype=datatype)
    return gdstk.boolean(shapes, [], "or", precision=1e-4)


def net_at(nets, point):
    found = [index for index, net in enumerate(nets) if net.contain(point)]
    assert len(found) == 1, f"{len(found)} met2 shapes at {point}"
    return found[0]


# Rows

def test_rows_bottom_to_top():
    rows = SDFF_COLUMN.rows()
    assert [name for name, _ in rows] == ["endcap", "driver", *(f"bit{bit}" for bit in range(16)), "endcap"]
    print("every odd row is flipped, so the driver is and bit 0 is not")
    assert [flipped for _, flipped in rows] == [row % 2 == 1 for row in range(19)]
    assert dict(rows)["driver"] is True and dict(rows)["bit0"] is False and dict(rows)["bit1"] is True


def test_size(built, parts):
    # The column is as wide as its widest row and 19 rows high
    number, datatype = template.layer("boundary")
    (boundary,) = top_cell(built).get_polygons(layer=number, datatype=datatype, depth=0)
    (x0, y0), (x1, y1) = boundary.bounding_box()
    width = max(cell.sticks.width for cell in parts.values()) / 1000
    print(f"{SDFF_COLUMN.name}: {x1:.3f} by {y1:.3f} um, widest row {width:.3f} um")
    assert (x0, y0, round(x1, 3), round(y1, 3)) == (0, 0, width, round(19 * PITCH, 3))
    assert f"SIZE {width:.3f} BY 51.680 ;" in built.files["lef/busk_sdff_1_col16.lef"]


# Spines and bridges

def test_spines_run_straight(built, kit_template):
    nets = met2_nets(built)
    for name in ("SE", "DE", "RESET_B"):
        x = kit_template.spine_x(name)
        print(f"{name} is one met2 shape from the bottom end cap to the top one")
        ends = {net_at(nets, (x, row * PITCH + PITCH / 2)) for row in range(19)}
        assert len(ends) == 1


def test_clock_lines(built, kit_template):
    nets = met2_nets(built)
    clk_x, clkb_x = kit_template.spine_x("CLK"), kit_template.spine_x("CLKB")
    bits = [net_at(nets, (clk_x, row * PITCH + PITCH / 2)) for row in range(2, 19)]
    assert len(set(bits)) == 1, "CLK is not one line through the bits and the top end cap"

    # Find CK from the bottom end cap to the driver's input, apart from CLK
    ck = net_at(nets, (clk_x, PITCH / 2))
    assert ck == net_at(nets, (clk_x, PITCH + 0.5))
    assert ck != bits[0]

    print("the driver's CLK output reaches bit 0, and its CK part reaches the bottom end cap")
    assert net_at(nets, (clk_x, 2 * PITCH - 0.3)) == bits[0]

    # Leave the CLKB piece of the bottom end cap unbridged
    clkb = [net_at(nets, (clkb_x, row * PITCH + PITCH / 2)) for row in range(19)]
    assert len(set(clkb[1:])) == 1
    assert clkb[0] != clkb[1]


def test_bridges_at_junctions(built, kit_template):
    number, datatype = template.layer("met2")
    rects = [polygon.bounding_box() for polygon in top_cell(built).get_polygons(layer=number, datatype=datatype, depth=0)]
    for junction in range(1, 19):
        y = junction * PITCH
        bridged = sorted(name for name in kit_template.spine_names if any(abs((box[0][0] + box[1][0]) / 2 - kit_template.spine_x(name)) < 1e-6 and box[0][1] < y < box[1][1] for box in rects))
        expected = sorted(set(kit_template.spine_names) - ({"CLKB"} if junction == 1 else set()))
        assert bridged == expected, f"junction {junction}"


def test_spine_pins(built, kit_template):
    found = {text: (x, y) for text, x, y in labels(built, "met2") if text in column.SPINE_PINS}
    assert sorted(found) == sorted(column.SPINE_PINS)
    for pin, track in column.SPINE_PINS.items():
        x, y = found[pin]
        assert x == pytest.approx(kit_template.spine_x(track)) and 0 < y < PITCH, pin


# Scan stitches

def test_stitches(built, parts, kit_template):
    nets = met2_nets(built)
    a, b = kit_template.stitch.A, kit_template.stitch.B
    track = lambda k: kit_template.met1_track_y(k)

    # Find each landing: SI on line A and Q on line B, on the tracks the slice gives them
    vias = {via.spine: via.track for via in parts["busk_sdff_1"].sticks.vias if via.spine.startswith("stitch")}
    print(f"SI lands on track {vias['stitchA']}, Q on track {vias['stitchB']}")
    landings = {}
    for bit in range(16):
        row = bit + 2
        flipped = row % 2 == 1
        place = lambda y: row * PITCH + (PITCH - y if flipped else y)
        landings[bit] = (net_at(nets, (a, place(track(vias["stitchA"])))), net_at(nets, (b, place(track(vias["stitchB"])))))
    for bit in range(15):
        print(f"Q of bit {bit} meets SI of bit {bit + 1} and nothing else")
        assert landings[bit][1] == landings[bit + 1][0]
        others = [index for other, pair in landings.items() for index in pair if other not in (bit, bit + 1)]
        assert landings[bit][1] not in others
    assert landings[0][0] not in [landings[bit][1] for bit in range(16)]


def test_data_pins(built):
    texts = [text for text, _, _ in labels(built, "li1")]
    expected = sorted([f"D[{bit}]" for bit in range(16)] + [f"Q[{bit}]" for bit in range(16)] + ["SI"])
    assert sorted(texts) == expected
    assert sorted(text for text, _, _ in labels(built, "met2") if text not in column.SPINE_PINS) == ["Q[15]", "SI"]


def test_rail_pieces(built):
    rails = sorted((y, text) for text, _, y in labels(built, "met1"))
    assert len(rails) == 20
    for junction, (y, text) in enumerate(rails):
        assert y == pytest.approx(junction * PITCH)
        assert text == ("VGND" if junction % 2 == 0 else "VPWR")


# Views

def test_column_cdl(built, parts):
    text = cdl.write([cell.module for cell in parts.values()] + [built.module])
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".SUBCKT busk_sdff_1_col16 ")))
    body = lines[start + 1 : lines.index(".ENDS busk_sdff_1_col16")]
    assert lines[start].split()[2:] == list(SDFF_COLUMN.ports())
    print("instances are positional subcircuit calls, bottom to top")
    assert body[0] == "Xcap_bottom VPWR VGND busk_endcap"
    assert body[1] == "Xdriver CK CLK CLKB VPWR VGND busk_clkdrv"
    assert body[2] == "Xbit0 D[0] SI SE CLK CLKB Q[0] VPWR VGND busk_sdff_1"
    assert body[3] == "Xbit1 D[1] Q[0] SE CLK CLKB Q[1] VPWR VGND busk_sdff_1"
    assert body[17] == "Xbit15 D[15] Q[14] SE CLK CLKB Q[15] VPWR VGND busk_sdff_1"
    assert body[18] == "Xcap_top VPWR VGND busk_endcap"
    assert len(body) == 19
    assert ".SUBCKT busk_endcap VPWR VGND\n.ENDS busk_endcap" in text


def test_column_lef(built):
    text = built.files["lef/busk_sdff_1_col16.lef"]
    assert "  CLASS BLOCK ;" in text and "SITE" not in text
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == list(SDFF_COLUMN.ports())

    # Offer Q[15] to the next column's SI on met2 as well as on li1
    block = text.split("  PIN Q[15]\n", 1)[1].split("  END Q[15]", 1)[0]
    assert "LAYER li1 ;" in block and "LAYER met2 ;" in block and "DIRECTION OUTPUT ;" in block


def test_x2_column(parts, kit_template):
    # Take the X2 slice from the X1 order already searched for parts
    cell = cli.Cell("sdff", 2, "busk_sdff_2")
    print(f"build {cell.name}")
    cli._build(cell, kit_template)
    build = cli.ColumnBuild(Column("sdff", 2, 16))
    print(f"tile {build.column.name}")
    cli._build_column(build, {**parts, cell.name: cell}, kit_template)

    # Keep the size of the X1 column and tile the X2 slice in every bit
    width = max(part.sticks.width for part in (*parts.values(), cell)) / 1000
    assert f"SIZE {width:.3f} BY 51.680 ;" in build.files["lef/busk_sdff_2_col16.lef"]
    lines = cdl.write([cell.module, parts["busk_clkdrv"].module, parts["busk_endcap"].module, build.module]).splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".SUBCKT busk_sdff_2_col16 ")))
    body = lines[start + 1 : lines.index(".ENDS busk_sdff_2_col16")]
    assert body[2] == "Xbit0 D[0] SI SE CLK CLKB Q[0] VPWR VGND busk_sdff_2"
    assert sum(line.endswith(" busk_sdff_2") for line in body) == 16
    assert "busk_sdff_2 bit15 (" in build.files["verilog/busk_sdff_2_col16.v"]


def test_column_verilog_shifts(tmp_path, built):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    files = {name: verilog.write(kind, drive) for name, (kind, drive) in {"sdff": ("sdff", 1), "clkdrv": ("clkdrv", None), "endcap": ("endcap", None)}.items()}
    files["column"] = built.files["verilog/busk_sdff_1_col16.v"]
    for name, text in files.items():
        (tmp_path / f"{name}.v").write_text(text)
    (tmp_path / "bench.v").write_text(BENCH)
    print("compile the column model with the slice models")
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "sim"), *sorted(str(path) for path in tmp_path.glob("*.v"))], check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert "scan pattern 1011001110001111 reached Q" in result.stdout
    assert "data 0101101001011010 loaded" in result.stdout
    assert "FAIL" not in result.stdout


BENCH = """`timescale 1ns/1ps
module bench;
    reg CK = 0, SE = 1, SI = 0;
    reg [15:0] D = 16'h0000;
    wire [15:0] Q;
    reg [15:0] pattern = 16'b1011001110001111;
    integer index;

    busk_sdff_1_col16 column (.CK(CK), .SE(SE), .DE(1'b0), .RESET_B(1'b1), .SI(SI), .D(D), .Q(Q));

    task pulse; begin #5 CK = 1; #5 CK = 0; end endtask

    initial begin
        // Shift the pattern in from its top bit, which ends in Q[15]
        for (index = 15; index >= 0; index = index - 1) begin
            SI = pattern[index];
            pulse;
        end
        if (Q === pattern) $display("scan pattern %b reached Q", Q);
        else $display("FAIL scan gave %b", Q);

        SE = 0;
        D = 16'h5a5a;
        pulse;
        if (Q === 16'h5a5a) $display("data %b loaded", Q);
        else $display("FAIL data gave %b", Q);
        $finish;
    end
endmodule
"""


# Refusals

@pytest.mark.parametrize(
    "spec, reason",
    [
        (Column("sdff", 1, 1), "bits must be a whole number of at least 2, not 1"),
        (Column("sdff", 1, True), "bits must be a whole number of at least 2, not True"),
        (Column("sdff", 1, "16"), "bits must be a whole number of at least 2, not '16'"),
        (Column("sdff", 4, 16), "column of sdff has no drive X4"),
        (Column("clkdrv", None, 16), "only a scan slice with D, SI and Q can be stitched"),
        (Column("nokit", 1, 16), "column of unknown slice 'nokit'"),
    ],
)
def test_bad_column(spec, reason):
    with pytest.raises(ColumnError, match=reason.replace("(", r"\(").replace("?", r"\?")):
        column.check(spec)


def test_bridge_refuses_to_join_two_nets(parts, kit_template, monkeypatch):
    # Leave the driver unflipped, so its CK part faces bit 0's CLK spine
    rows = [("endcap", False), ("driver", False), *((f"bit{bit}", bit % 2 == 0) for bit in range(16)), ("endcap", True)]
    monkeypatch.setattr(Column, "rows", lambda self: rows)
    with pytest.raises(ColumnError, match="would join CK and CLK"):
        cli.layout_column(cli.ColumnBuild(SDFF_COLUMN), parts, kit_template)


def test_short_refused_by_lef(built, kit_template):
    # Strap two rails in a copy of the column, as the rail strap fault does
    top = top_cell(built).copy("strapped")
    number, datatype = template.layer("boundary")
    (boundary,) = top.get_polygons(layer=number, datatype=datatype, depth=0)
    (_, _), (right, _) = boundary.bounding_box()
    number, datatype = template.layer("met1")
    top.add(gdstk.rectangle((right, 9 * PITCH - 0.24), (right + 0.3, 10 * PITCH + 0.24), layer=number, datatype=datatype))
    with pytest.raises(lef.LefError, match="is under both VPWR and VGND"):
        lef.write(top, kit_template, SDFF_COLUMN.ports(), row=False)


@pytest.mark.parametrize(
    "text, reason",
    [
        ('[[column]]\nkind = "sdff"\ndrive = 1\n', "column 1: bits is missing"),
        ('[[column]]\nkind = "sdff"\ndrive = 1\nbits = 16\nwidth = 2\n', "column 1: unknown key 'width'"),
        ('[[column]]\nkind = "sdff"\ndrive = 1\nbits = 1\n', "column 1: column of busk_sdff_1: bits must be"),
        ('column = [1]\n', "column 1: expected a table, got 1"),
        ('column = 1\n', "column must be a list of tables"),
        ('[[column]]\nkind = "sdff"\ndrive = 1\nbits = 16\n[[column]]\nkind = "sdff"\ndrive = 1\nbits = 16\n', "column 2: busk_sdff_1_col16 is listed twice"),
    ],
)
def test_bad_library_column(busk_inline, tmp_path, text, reason):
    library = tmp_path / "library.toml"
    cells = "".join(f'[[cell]]\nkind = "{kind}"\n{drive}' for kind, drive in (("sdff", "drive = 1\n"), ("clkdrv", ""), ("endcap", "")))
    library.write_text(cells + text if text.startswith("[[") else text + cells)
    out = tmp_path / "out"
    result = busk_inline("--library", library, "--out", out)
    assert result.returncode == 2
    assert result.stderr.startswith(f"busk: {library}: {reason}"), result.stderr
    assert not out.exists()


def test_column_needs_end_cap(busk_inline, tmp_path):
    library = tmp_path / "library.toml"
    library.write_text('[[cell]]\nkind = "sdff"\ndrive = 1\n[[cell]]\nkind = "clkdrv"\n[[column]]\nkind = "sdff"\ndrive = 1\nbits = 16\n')
    out = tmp_path / "out"
    result = busk_inline("--library", library, "--out", out)
    assert result.returncode == 2
    assert "busk_sdff_1_col16 needs busk_endcap, which is not a [[cell]] of the library" in result.stderr
    assert not out.exists()


def test_bridge_refuses_a_short_spine(parts, kit_template):
    # Stop bit 0's SE spine 5 nm further from its edges than the end inset allows
    cells = dict(parts)
    drawn = cli.read_sticks(write_text(parts["busk_sdff_1"].sticks))
    piece = next(piece for piece in drawn.spines if piece.name == "SE")
    piece.y0 += 5
    cells["busk_sdff_1"] = cli.Cell("sdff", 1, "busk_sdff_1", parts["busk_sdff_1"].module, drawn=drawn, layout=parts["busk_sdff_1"].layout)
    with pytest.raises(ColumnError, match="the SE spine stops 0.335 um from junction 2, more than its end inset"):
        cli.layout_column(cli.ColumnBuild(SDFF_COLUMN), cells, kit_template)

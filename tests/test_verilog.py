"""Verilog model tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from busk import verilog

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "liberty"
STANDIN = CASES / "standin_tt.lib"
GRIDDED = CASES / "gridded_tt.lib"

SDFF_BENCH = """`timescale 1ns/1ps
module bench;
    reg D = 0, SI = 0, SE = 0, CLK = 0;
    wire Q;
`ifdef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    busk_sdff_1 dut (.D(D), .SI(SI), .SE(SE), .CLK(CLK), .CLKB(~CLK), .Q(Q), .VPWR(VPWR), .VGND(VGND));
`else
    busk_sdff_1 dut (.D(D), .SI(SI), .SE(SE), .CLK(CLK), .CLKB(~CLK), .Q(Q));
`endif

    task edge_and_sample(input [8*16-1:0] label);
        begin
            #5 CLK = 1;
            #1 $display("sample %0s %b", label, Q);

            // Flip the data while CLK is high, so a falling-edge capture shows
            #1 D = ~D; SI = ~SI;
            #3 CLK = 0;
        end
    endtask

    initial begin
        #1 $display("sample start %b", Q);
        D = 1; SI = 0; SE = 0; edge_and_sample("d1_si0_se0");
        D = 0; SI = 1; SE = 0; edge_and_sample("d0_si1_se0");
        D = 0; SI = 1; SE = 1; edge_and_sample("d0_si1_se1");
        D = 1; SI = 0; SE = 1; edge_and_sample("d1_si0_se1");
        D = 1; SI = 1; SE = 0; edge_and_sample("d1_si1_se0");

        // Change every input away from the captured value between edges
        #1 D = 0; SI = 0; SE = 1;
        #1 $display("sample hold_low %b", Q);
        #5 CLK = 1;
        #1 D = 1; SI = 1; SE = 0;
        #1 $display("sample hold_high %b", Q);
        #1 CLK = 0;
        #1 $display("sample hold_fall %b", Q);
        $display("done");
        $finish;
    end
endmodule
"""

SDFF_EXPECTED = {
    "start": "x",
    "d1_si0_se0": "1",
    "d0_si1_se0": "0",
    "d0_si1_se1": "1",
    "d1_si0_se1": "0",
    "d1_si1_se0": "1",
    "hold_low": "1",
    "hold_high": "0",
    "hold_fall": "0",
}

CLKDRV_BENCH = """`timescale 1ns/1ps
module bench;
    reg CK = 0;
    wire CLK, CLKB;
`ifdef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    busk_clkdrv dut (.CK(CK), .CLK(CLK), .CLKB(CLKB), .VPWR(VPWR), .VGND(VGND));
`else
    busk_clkdrv dut (.CK(CK), .CLK(CLK), .CLKB(CLKB));
`endif

    initial begin
        #1 $display("sample ck0 %b%b", CLK, CLKB);
        CK = 1;
        #1 $display("sample ck1 %b%b", CLK, CLKB);
        CK = 0;
        #1 $display("sample ck0_again %b%b", CLK, CLKB);
        $display("done");
        $finish;
    end
endmodule
"""

CLKDRV_EXPECTED = {"ck0": "01", "ck1": "10", "ck0_again": "01"}


def simulate(tmp_path, model, bench, defines, options=()):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "bench.v").write_text(bench)
    flags = [f"-D{name}" for name in defines]
    compile_run = subprocess.run(
        ["iverilog", "-g2005", "-Wall", *options, *flags, "-o", "bench.vvp", "model.v", "bench.v"],
        cwd=tmp_path, capture_output=True, text=True, timeout=60,
    )
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "done" in run.stdout.splitlines(), run.stdout
    return dict(re.findall(r"^sample (\w+) (\S+)$", run.stdout, re.MULTILINE))


@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_sdff_captures_on_rising_clk(tmp_path, defines):
    print(f"iverilog: busk_sdff_1 with defines {defines}")
    samples = simulate(tmp_path, verilog.write("sdff", 1), SDFF_BENCH, defines)
    assert samples == SDFF_EXPECTED


@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_clkdrv_follows_ck(tmp_path, defines):
    print(f"iverilog: busk_clkdrv with defines {defines}")
    samples = simulate(tmp_path, verilog.write("clkdrv"), CLKDRV_BENCH, defines)
    assert samples == CLKDRV_EXPECTED


def test_model_shape():
    text = verilog.write("sdff", 1)
    lines = text.splitlines()
    assert lines[0] == verilog.HEADER
    assert lines[1] == "`timescale 1ns/1ps"
    assert "module busk_sdff_1 (" in lines
    assert "    output reg Q" in lines
    assert "specify" not in text
    supplies = lines[lines.index("`ifdef USE_POWER_PINS") + 1 : lines.index("`endif")]
    assert supplies == ["  , inout wire VPWR", "  , inout wire VGND"]


def test_rebuild_is_byte_identical():
    assert verilog.write("sdff", 1) == verilog.write("sdff", 1)
    assert verilog.write("clkdrv") == verilog.write("clkdrv")


@pytest.mark.parametrize("kind, drive", [("latch", 1), ("sdff", 4), ("sdff", None), ("clkdrv", 1)])
def test_unknown_cell_fails(kind, drive):
    with pytest.raises(verilog.VerilogError):
        verilog.write(kind, drive)


# Specify blocks from the typical Liberty

STANDIN_SPECIFY = {
    "sdff": [
        "    // Delays and limits from busk__tt_025C_1v80, at the slew nearest 0.04 ns and load 2 of each grid",
        "    specify",
        "        (posedge CLK => (Q +: D)) = (0.300, 0.300);",
        "        $setuphold(posedge CLK, posedge D, 0.200, -0.050);",
        "        $setuphold(posedge CLK, negedge D, 0.400, -0.050);",
        "        $setuphold(posedge CLK, posedge SI, 0.200, -0.050);",
        "        $setuphold(posedge CLK, negedge SI, 0.400, -0.050);",
        "        $setuphold(posedge CLK, posedge SE, 0.300, -0.050);",
        "        $setuphold(posedge CLK, negedge SE, 0.400, -0.050);",
        "    endspecify",
    ],
    "clkdrv": [
        "    // Delays and limits from busk__tt_025C_1v80, at the slew nearest 0.04 ns and load 2 of each grid",
        "    specify",
        "        (CK => CLK) = (0.100, 0.100);",
        "        (CK => CLKB) = (0.100, 0.100);",
        "    endspecify",
    ],
}

# Slew 0.045 ns and load 0.002 pF of the delay grids, related slew 0.06 ns and
# constrained slew 0.035 ns of the constraint grid, and slew 0.05 ns of the width grid
GRIDDED_SPECIFY = {
    "sdff": [
        "(posedge CLK => (Q +: D)) = (0.521, 0.571);",
        "$setuphold(posedge CLK, posedge D, 1.130, -0.390);",
        "$setuphold(posedge CLK, negedge D, 1.230, -0.290);",
        "$setuphold(posedge CLK, posedge SI, 1.330, -0.190);",
        "$setuphold(posedge CLK, negedge SI, 1.430, -0.090);",
        "$setuphold(posedge CLK, posedge SE, 1.530, -0.590);",
        "$setuphold(posedge CLK, negedge SE, 1.630, -0.490);",
        "$width(posedge CLK, 0.720);",
        "$width(negedge CLK, 0.820);",
    ],
    # The CLKB tables put the load first
    "clkdrv": ["(CK => CLK) = (0.121, 0.171);", "(CK => CLKB) = (0.312, 0.362);"],
}


def specify_lines(text):
    lines = text.splitlines()
    start = lines.index("    specify")
    return lines[start + 1 : lines.index("    endspecify")]


@pytest.mark.parametrize("kind, drive", [("sdff", 1), ("clkdrv", None)])
def test_specify_of_standin(kind, drive):
    print(f"specify: {kind} from the stand-in Liberty")
    text = verilog.write(kind, drive, verilog.read_timing(STANDIN))
    lines = text.splitlines()
    start = lines.index(STANDIN_SPECIFY[kind][0])
    assert lines[start : start + len(STANDIN_SPECIFY[kind])] == STANDIN_SPECIFY[kind]
    assert lines[start - 1] == "" and lines[start + len(STANDIN_SPECIFY[kind])] == ""
    assert lines[-3] == "endmodule"


@pytest.mark.parametrize("kind, drive", [("sdff", 1), ("clkdrv", None)])
def test_specify_at_table_point(kind, drive):
    print(f"specify: {kind} from a gridded Liberty")
    text = verilog.write(kind, drive, verilog.read_timing(GRIDDED))
    assert specify_lines(text) == [f"        {line}" for line in GRIDDED_SPECIFY[kind]]


def test_endcap_has_no_specify():
    print("specify: none for the end cap")
    text = verilog.write("endcap", None, verilog.read_timing(GRIDDED))
    assert "specify" not in text
    assert text == verilog.write("endcap")


def test_table_point_nearest_slew():
    print("table point: nearest slew below and above, in a library of 1 ps")
    timing = verilog.read_timing(CASES / "points.lib")
    (arc,) = timing.cell("points").pin("A").timings()
    assert verilog.table_value(timing, arc.all("rise_constraint")[0]) == "0.200"
    assert verilog.table_value(timing, arc.all("fall_constraint")[0]) == "0.600"


def test_table_point_needs_a_second_load():
    print("table point: one load and an axis without a point")
    timing = verilog.read_timing(CASES / "points.lib")
    (arc,) = timing.cell("points").pin("Y").timings()
    with pytest.raises(verilog.VerilogError, match=r"points\.lib:\d+: cell_rise has 1 loads, fewer than 2$"):
        verilog.table_value(timing, arc.all("cell_rise")[0])
    with pytest.raises(verilog.VerilogError, match="cell_fall has the axis output_net_length, which has no table point"):
        verilog.table_value(timing, arc.all("cell_fall")[0])


def test_cell_missing_from_liberty():
    print("specify: a cell that the Liberty lacks")
    timing = verilog.read_timing(CASES / "points.lib")
    with pytest.raises(verilog.VerilogError, match=r"points\.lib: no cell busk_sdff_1$"):
        verilog.write("sdff", 1, timing)


@pytest.mark.parametrize("name", ["missing.lib", "unclosed_group.lib", "short_row.lib"])
def test_unreadable_liberty(name):
    print(f"specify: unreadable Liberty {name}")
    with pytest.raises(verilog.VerilogError) as caught:
        verilog.read_timing(CASES / name)
    assert str(caught.value).startswith(f"{CASES / name}:")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("options", [(), ("-gspecify",)])
@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_sdff_with_specify(tmp_path, defines, options):
    print(f"iverilog: busk_sdff_1 with specify, defines {defines}, options {options}")
    model = verilog.write("sdff", 1, verilog.read_timing(GRIDDED))
    assert simulate(tmp_path, model, SDFF_BENCH, defines, options) == SDFF_EXPECTED


@pytest.mark.parametrize("options", [(), ("-gspecify",)])
@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_clkdrv_with_specify(tmp_path, defines, options):
    print(f"iverilog: busk_clkdrv with specify, defines {defines}, options {options}")
    model = verilog.write("clkdrv", None, verilog.read_timing(GRIDDED))
    assert simulate(tmp_path, model, CLKDRV_BENCH, defines, options) == CLKDRV_EXPECTED


def test_specify_rebuild_is_byte_identical():
    print("specify: two writes of busk_sdff_1")
    assert verilog.write("sdff", 1, verilog.read_timing(GRIDDED)) == verilog.write("sdff", 1, verilog.read_timing(GRIDDED))


def package_copy(folder, liberty=None):
    """A copy of the package and spec/, with this file as its typical Liberty, for builds that must not touch lib/."""
    for name in ("busk", "spec"):
        shutil.copytree(REPOSITORY / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    typical = folder / verilog.TYPICAL_LIBERTY.relative_to(REPOSITORY)
    if liberty is not None:
        typical.parent.mkdir()
        shutil.copyfile(liberty, typical)
    return typical


def build_copy(folder, *arguments):
    # Import the copy's package, which reads the copy's lib/
    result = subprocess.run(
        [sys.executable, "-m", "busk", *map(str, arguments)],
        cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True, text=True, timeout=300,
    )
    print(result.stdout, result.stderr)
    return result


def test_build_writes_new_cell_without_specify(tmp_path):
    print("build: busk_endcap with a typical Liberty that does not hold it")
    typical = package_copy(tmp_path, CASES / "points.lib")
    result = build_copy(tmp_path, "--out", tmp_path / "out", "--slice", "endcap")
    assert result.returncode == 0, result.stderr
    assert f"busk_endcap: {typical} has no busk_endcap, so its model has no specify block" in result.stdout.splitlines()
    assert (tmp_path / "out" / "verilog" / "busk_endcap.v").read_text() == verilog.write("endcap")


@pytest.mark.parametrize("name", [None, "unclosed_group.lib"])
def test_build_stops_without_liberty(tmp_path, name):
    print(f"build: typical Liberty {name or 'missing'}")
    typical = package_copy(tmp_path, CASES / name if name else None)
    out = tmp_path / "out"
    result = build_copy(tmp_path, "--out", out)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1, lines
    if name:
        assert lines[0] == f"busk: {typical}:2: unbalanced braces, library (busk__tt_025C_1v80) is not closed"
    else:
        assert lines[0] == f"busk: {typical}: cannot read: No such file or directory"
    assert not out.exists()

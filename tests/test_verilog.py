"""Verilog model tests."""

import re
import shutil
import subprocess

import pytest

from busk import verilog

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


def simulate(tmp_path, model, bench, defines):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "bench.v").write_text(bench)
    flags = [f"-D{name}" for name in defines]
    compile_run = subprocess.run(
        ["iverilog", "-g2005", "-Wall", *flags, "-o", "bench.vvp", "model.v", "bench.v"],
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


@pytest.mark.parametrize("kind, drive", [("latch", 1), ("sdff", 2), ("sdff", None), ("clkdrv", 1)])
def test_unknown_cell_fails(kind, drive):
    with pytest.raises(verilog.VerilogError):
        verilog.write(kind, drive)

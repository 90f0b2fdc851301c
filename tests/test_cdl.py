"""CDL writer tests."""

import os
import re
import shutil
import subprocess

import hdl21 as h
import pytest
from sky130_hdl21.pdk_data import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_LOW, NMOS_1p8V_STD, PMOS_1p8V_STD

from busk import cdl, circuits
from busk.corners import Corner, model_lines

DEVICE_LINE = re.compile(r"^M\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__(nfet_01v8|pfet_01v8_hvt) W=[0-9.]+ L=[0-9.]+$")


def library_text(device_prefix="M"):
    return cdl.write([circuits.build("sdff", 1), circuits.build("clkdrv")], device_prefix)


def one_device(device, width=0.42, length=0.15, connect_bulk=True, **extra):
    module = h.Module(name="probe")
    for name in ("A", "Y", "VGND"):
        module.add(h.Port(name=name))
    ports = dict(d=module.Y, g=module.A, s=module.VGND)
    if connect_bulk:
        ports["b"] = module.VGND
    module.add(device(MosParams(w=width, l=length, **extra))(**ports), name="mn")
    return module


def subckt_lines(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".SUBCKT {name} ")))
    end = lines.index(f".ENDS {name}", start)
    return lines[start : end + 1]


def test_sdff_subckt():
    lines = subckt_lines(library_text(), "busk_sdff_1")
    assert lines[0] == ".SUBCKT busk_sdff_1 D SI SE CLK CLKB Q VPWR VGND"
    devices = lines[1:-1]
    assert len(devices) == 28
    assert all(DEVICE_LINE.match(line) for line in devices), devices
    assert devices[0] == "Mmp_seb seb SE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15"
    assert "Mmn_out Q s2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15" in devices
    assert "Mmp_out Q s2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15" in devices


def test_clkdrv_subckt():
    lines = subckt_lines(library_text(), "busk_clkdrv")
    assert lines[0] == ".SUBCKT busk_clkdrv CK CLK CLKB VPWR VGND"
    devices = lines[1:-1]
    assert len(devices) == 38
    assert all(DEVICE_LINE.match(line) for line in devices), devices
    assert "Mmn_clk_pass0 clk_pre VPWR ckb VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15" in devices
    assert "Mmp_clk_pass3 clk_pre VGND ckb VPWR sky130_fd_pr__pfet_01v8_hvt W=0.6 L=0.15" in devices
    assert "Mmn_clkb_pre1 clkb_pre ckb VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15" in devices
    assert "Mmp_clk5 CLK clk_pre VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.88 L=0.15" in devices


def test_header_and_no_global():
    text = library_text()
    assert text.splitlines()[0] == cdl.HEADER
    assert ".GLOBAL" not in text.upper()
    assert "nf=" not in text and "ad=" not in text


def test_rebuild_is_byte_identical():
    assert library_text() == library_text()


def test_prefixed_width_in_milli():
    text = cdl.write([one_device(NMOS_1p8V_STD, width=650 * h.prefix.m, length=150 * h.prefix.m)])
    assert "Mmn Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15" in text


@pytest.mark.parametrize("width, length", [(0.42, 0.15), (1, 0.15), (0.42, 0.5)])
def test_sizes_at_and_over_limits_pass(width, length):
    cdl.write([one_device(NMOS_1p8V_STD, width=width, length=length)])


@pytest.mark.parametrize("width, length, message", [(0.419, 0.15, "W 0.419"), (0.42, 0.149, "L 0.149")])
def test_sizes_just_under_limits_fail(width, length, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.write([one_device(NMOS_1p8V_STD, width=width, length=length)])


@pytest.mark.parametrize("device", [NMOS_1p8V_LOW, PMOS_1p8V_STD])
def test_other_device_fails(device):
    with pytest.raises(cdl.CdlError, match="is not one of"):
        cdl.write([one_device(device)])


def test_unconnected_port_fails():
    with pytest.raises(cdl.CdlError, match="port b is not connected"):
        cdl.write([one_device(NMOS_1p8V_STD, connect_bulk=False)])


def test_fingers_fail():
    with pytest.raises(cdl.CdlError, match="nf must be 1"):
        cdl.write([one_device(NMOS_1p8V_STD, nf=2)])


def test_expression_width_fails():
    with pytest.raises(cdl.CdlError, match="parameter w is not a number"):
        cdl.write([one_device(NMOS_1p8V_STD, width=h.Literal("2*wmin"))])


def test_not_a_module_fails():
    with pytest.raises(cdl.CdlError, match="not an Hdl21 module"):
        cdl.write(["busk_sdff_1"])


def test_unknown_device_prefix_fails():
    with pytest.raises(cdl.CdlError, match="prefix"):
        library_text("R")


def test_submodule_calls_are_positional():
    flop = circuits.build("sdff", 1)
    column = h.Module(name="column")
    for name in ("CLK", "CLKB", "SE", "SI", "VPWR", "VGND"):
        column.add(h.Port(name=name))
    column.add(h.Port(name="D", width=2))
    column.add(h.Port(name="Q", width=2))
    stitch = column.add(h.Signal(name="stitch"))
    common = dict(SE=column.SE, CLK=column.CLK, CLKB=column.CLKB, VPWR=column.VPWR, VGND=column.VGND)
    column.add(flop(D=column.D[0], SI=column.SI, Q=column.Q[0], **common), name="bit0")
    column.add(flop(D=column.D[1], SI=stitch, Q=column.Q[1], **common), name="bit1")
    text = cdl.write([flop, column])
    lines = subckt_lines(text, "column")
    assert lines[0] == ".SUBCKT column CLK CLKB SE SI VPWR VGND D[1] D[0] Q[1] Q[0]"
    assert lines[1] == "Xbit0 D[0] SI SE CLK CLKB Q[0] VPWR VGND busk_sdff_1"
    assert lines[2] == "Xbit1 D[1] stitch SE CLK CLKB Q[1] VPWR VGND busk_sdff_1"


def run_netgen(tmp_path, first, second, cell):
    assert shutil.which("netgen"), "netgen is not on PATH"
    setup = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/netgen/sky130A_setup.tcl")
    report = tmp_path / f"{cell}.out"
    command = ["netgen", "-batch", "lvs", f"{first} {cell}", f"{second} {cell}", setup, str(report)]
    subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return report.read_text()


@pytest.mark.parametrize("cell", ["busk_sdff_1", "busk_clkdrv"])
def test_netgen_reads_devices_and_sizes(tmp_path, cell):
    # Compare the CDL with a copy, then with one finger widened
    text = library_text()
    (tmp_path / "first.cdl").write_text(text)
    (tmp_path / "second.cdl").write_text(text)
    print(f"netgen: {cell} against a copy")
    report = run_netgen(tmp_path, "first.cdl", "second.cdl", cell)
    assert "Circuits match uniquely." in report
    assert "Property errors" not in report

    start = text.index(f".SUBCKT {cell} ")
    line = re.compile(r"(sky130_fd_pr__nfet_01v8 W=)([0-9.]+)").search(text, start)
    widened = text[: line.start(2)] + "1.3" + text[line.end(2) :]
    (tmp_path / "second.cdl").write_text(widened)
    print(f"netgen: {cell} against a copy with one wider nfet")
    report = run_netgen(tmp_path, "first.cdl", "second.cdl", cell)
    assert "Property errors were found." in report


def test_ngspice_runs_subcircuit_form(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # Include the tt section's files directly, which ngspice reads far faster than .lib
    models = "\n".join(model_lines(Corner.parse("lay_tt_025C_1v80"), os.environ["PDK_ROOT"]))
    (tmp_path / "busk.spi").write_text(library_text("X"))
    deck = f"""* busk CDL operating point
{models}
.include busk.spi
vvpwr VPWR 0 1.8
vvgnd VGND 0 0
vck CK 0 0
vd D 0 1.8
vsi SI 0 0
vse SE 0 0
xdriver CK CLK CLKB VPWR VGND busk_clkdrv
xflop D SI SE CLK CLKB Q VPWR VGND busk_sdff_1
.control
op
print v(clk) v(clkb) v(xflop.m2)
quit
.endc
.end
"""
    (tmp_path / "op.sp").write_text(deck)
    print("ngspice: operating point of clkdrv and sdff with CK low and D high")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(v\([\w.]+\)) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"v(clk)", "v(clkb)", "v(xflop.m2)"}, result.stdout + result.stderr

    # CK low holds CLK low, so the master follows D
    assert float(values["v(clk)"]) < 0.05
    assert float(values["v(clkb)"]) > 1.75
    assert float(values["v(xflop.m2)"]) > 1.75

"""Clock capacitance cross-check."""

import importlib.util
import os
from pathlib import Path

import pytest

from busk import libread

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("clock_capacitance", REPOSITORY / "benches" / "clock_capacitance.py")
capacitance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(capacitance)

CASES = Path(__file__).resolve().parent / "cases" / "clock_capacitance"
HAND = Path(__file__).resolve().parent / "cases" / "crosscheck" / "hand.spice"
CapacitanceError = capacitance.CapacitanceError


@pytest.fixture(scope="module")
def cases():
    return libread.read(CASES / "cells.lib")


# Pins from the Liberty


def test_a_slice_switches_its_clock_pair_and_holds_its_data(cases):
    print("pins: pair_flop")
    pins = capacitance.cell_pins(cases, "pair_flop")
    assert pins.switched == ("CLK", "CLKB")
    assert pins.held == ("D", "SE")
    assert pins.outputs == ("Q",)


def test_the_driver_switches_ck_and_loads_its_outputs(cases):
    print("pins: driver")
    pins = capacitance.cell_pins(cases, "driver")
    assert pins.switched == ("CK",)
    assert pins.held == ()
    assert pins.outputs == ("CLK", "CLKB")
    text, copies = capacitance.deck("driver", ["CK", "CLK", "CLKB", "VPWR", "VGND"], pins, 1.8, [])
    assert copies == 1
    assert "x0 ck clk_0 clkb_0 vpwr 0 driver" in text
    assert "cload_clk_0 clk_0 0 5e-15" in text
    assert "cload_clkb_0 clkb_0 0 5e-15" in text


def test_a_cell_without_a_clock_is_refused(cases):
    print("pins: no_clock")
    with pytest.raises(CapacitanceError, match="no_clock has no clock input"):
        capacitance.cell_pins(cases, "no_clock")
    with pytest.raises(CapacitanceError, match="no cell absent"):
        capacitance.cell_pins(cases, "absent")


def test_listed_values_are_read_in_farads(cases):
    print("liberty: CLK of pair_flop")
    assert capacitance.listed(cases, "pair_flop", "CLK") == pytest.approx({"mean": 4e-15, "rise": 3e-15, "fall": 5e-15})
    with pytest.raises(CapacitanceError, match="no readable rise_capacitance"):
        capacitance.listed(cases, "no_value", "CK")
    with pytest.raises(CapacitanceError, match="no readable rise_capacitance"):
        capacitance.listed(cases, "pair_flop", "D")


def test_liberty_of_each_corner():
    print("liberty: path by corner name")
    assert capacitance.liberty_path("lay_ss_100C_1v60") == REPOSITORY / "lib" / "busk__ss_100C_1v60.lib"
    with pytest.raises(CapacitanceError, match="not named"):
        capacitance.liberty_path("nokit")


# Deck


def test_one_copy_in_each_state_of_the_held_inputs(cases):
    print("deck: pair_flop")
    pins = capacitance.cell_pins(cases, "pair_flop")
    ports = capacitance.subcircuit_ports(CASES / "cells.spice", "pair_flop")
    text, copies = capacitance.deck("pair_flop", ports, pins, 1.8, [".include models"])
    assert copies == 4
    lines = text.splitlines()
    assert lines[0].startswith("* busk clock pin capacitance of pair_flop")
    assert [line for line in lines if line.startswith("x")] == [
        "x0 0 0 clk clkb q_0 vpwr 0 pair_flop",
        "x1 0 vpwr clk clkb q_1 vpwr 0 pair_flop",
        "x2 vpwr 0 clk clkb q_2 vpwr 0 pair_flop",
        "x3 vpwr vpwr clk clkb q_3 vpwr 0 pair_flop",
    ]

    # CLK is set high, then falls and rises; CLKB goes the other way
    clk = next(line for line in lines if line.startswith("vclk "))
    clkb = next(line for line in lines if line.startswith("vclkb "))
    assert [float(value) for value in clk.split("pwl(")[1].rstrip(")").split()[1::2]] == [0, 0, 1.8, 1.8, 0, 0, 1.8]
    assert [float(value) for value in clkb.split("pwl(")[1].rstrip(")").split()[1::2]] == [1.8, 1.8, 0, 0, 1.8, 1.8, 0]
    assert sum(line.startswith(".meas tran charge_") for line in lines) == 4


def test_a_port_outside_the_liberty_is_refused(cases):
    print("deck: extra_port")
    pins = capacitance.cell_pins(cases, "driver")
    ports = capacitance.subcircuit_ports(CASES / "cells.spice", "extra_port")
    with pytest.raises(CapacitanceError, match="port TEST is neither a supply nor a pin"):
        capacitance.deck("extra_port", ports, pins, 1.8, [])


def test_continued_subcircuit_line():
    print("deck: driver ports on two lines")
    assert capacitance.subcircuit_ports(CASES / "cells.spice", "driver") == ["CK", "CLK", "CLKB", "VPWR", "VGND"]
    with pytest.raises(CapacitanceError, match="no subcircuit absent"):
        capacitance.subcircuit_ports(CASES / "cells.spice", "absent")


# Charges


def test_each_pin_takes_the_charge_of_its_own_edge(cases):
    print("charges: CLKB rises while CLK falls")
    pins = capacitance.cell_pins(cases, "pair_flop")
    charges = capacitance.read_charges((CASES / "measures.txt").read_text(), pins)
    edges = capacitance.pin_edges(charges, pins, copies=2, vdd=2.0)
    assert edges["CLK"] == pytest.approx({"rise": 5e-15, "fall": 1.5e-15})
    assert edges["CLKB"] == pytest.approx({"rise": 2.5e-15, "fall": 1e-15})


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("charge_clkb_rise", "charge_other"), "no charge_clkb_rise"),
        (lambda text: text.replace("4.000000e-15", "failed"), "printed 'failed' for charge_clkb_rise"),
        (lambda text: text.replace("4.000000e-15", "nan"), "printed 'nan' for charge_clkb_rise"),
        (lambda text: text + "charge_clk_fall = 1e-15\n", "charge_clk_fall twice"),
        (lambda text: text + "Error: no such vector i(vclk)\n", "ngspice: Error: no such vector"),
        (lambda text: text + "charge_clk_fall             failed!\n", "ngspice: charge_clk_fall"),
        (lambda text: "", "no charge_clk_fall"),
    ],
)
def test_missing_or_garbled_charges_fail(cases, change, message):
    print(f"charges: {message}")
    pins = capacitance.cell_pins(cases, "pair_flop")
    with pytest.raises(CapacitanceError, match=message):
        capacitance.read_charges(change((CASES / "measures.txt").read_text()), pins)


# Limits


@pytest.mark.parametrize("ratio, held", [(0.9, True), (0.8999, False), (1.1, True), (1.1001, False), (1.0, True)])
def test_agreement_within_ten_percent(ratio, held):
    print(f"limit: ratio {ratio}")
    assert capacitance.within(ratio) is held


# Hand sum


def test_hand_sum():
    print("hand sum: gates and wiring on one net")
    gate, wiring = capacitance.hand_capacitance(HAND, "pair", "A")
    oxide = capacitance.OXIDE
    assert gate == pytest.approx(0.5 * 0.15e-12 * oxide["sky130_fd_pr__nfet_01v8"] + 0.15e-12 * oxide["sky130_fd_pr__pfet_01v8_hvt"])
    assert wiring == pytest.approx(3e-16)
    assert capacitance.hand_capacitance(HAND, "pair", "A", ("Y",))[1] == pytest.approx(4e-16)


@pytest.mark.parametrize(
    "cell, net, message",
    [
        ("pair", "B", "hand.spice: pair has no gate or wiring capacitance on B"),
        ("unsized", "A", "hand.spice: X0 has no readable w and l"),
        ("thick", "A", "hand.spice: X0 is a sky130_fd_pr__nfet_g5v0d10v5, whose oxide capacitance is not known"),
        ("smudged", "A", "hand.spice: Cw0 has the value '1e-16x'"),
        ("open", "A", "hand.spice: no whole subcircuit open"),
        ("absent", "A", "hand.spice: no whole subcircuit absent"),
    ],
)
def test_hand_sum_refuses(cell, net, message):
    print(f"hand sum: {cell} {net}")
    with pytest.raises(CapacitanceError) as error:
        capacitance.hand_capacitance(HAND, cell, net)
    assert str(error.value) == message


def test_hand_sum_missing_netlist():
    print("hand sum: no netlist")
    with pytest.raises(CapacitanceError, match="absent.spice: No such file or directory"):
        capacitance.hand_capacitance(HAND.parent / "absent.spice", "pair", "A")


# Command line


def test_signoff_mode_needs_its_variables(monkeypatch, capsys):
    print("command line: --signoff outside signoff")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert capacitance.main(["busk_sdff_1", "--signoff"]) == 2
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER not set" in capsys.readouterr().err


def test_a_run_by_hand_needs_the_kit(monkeypatch, capsys):
    print("command line: no PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert capacitance.main(["busk_sdff_1", "--netlist", str(CASES / "cells.spice")]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    print("run: no ngspice on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CapacitanceError, match="ngspice is not on the PATH"):
        capacitance.simulate("* empty\n.end\n", tmp_path / "run")

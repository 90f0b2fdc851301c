"""Clock gates, clock energy and the column's bench nodes."""

from pathlib import Path

import numpy
import pytest

from busk import clock_report
from busk.benches import SDFF
from busk.characterise import CharacterisationError, subcircuit_ports
from busk.clock_report import NetlistError
from busk.measure import MeasureError
from busk.spice import SimulationError, Waves, read_waves

CASES = Path(__file__).parent / "cases" / "kit_reference"
NS = 1e-9
PS = 1e-12
VDD = 1.8
COLUMN_SIGNALS = clock_report.COLUMN_SIGNALS


# Gates on clock nets


def test_gates_follow_the_clock_through_its_inverters():
    print("gates: CLK, then the nets that two inverters drive from it")
    parts = clock_report.devices((CASES / "flop.spice").read_text(), "tinyflop")
    assert len(parts) == 12
    assert clock_report.clock_gates(parts, ["CLK"]) == {"CLK": 2, "clkn": 4, "clkp": 3}


def test_a_lone_pull_up_is_no_inverter():
    print("gates: clkp drives a pull-up with no pull-down")
    parts = clock_report.devices((CASES / "flop.spice").read_text(), "tinyflop")
    assert clock_report.inverted_nets(parts, "clkp") == []
    assert clock_report.inverted_nets(parts, "clkn") == ["clkp"]


def test_a_clock_pin_without_gates_fails():
    print("gates: D named as a clock that reaches no gate")
    parts = clock_report.devices((CASES / "flop.spice").read_text(), "tinyflop")
    with pytest.raises(NetlistError, match="no gate is connected to Q"):
        clock_report.clock_gates(parts, ["CLK", "Q"])


@pytest.mark.parametrize(
    "case, cell, message",
    [
        ("flop.spice", "nokit_flop", "no subcircuit nokit_flop"),
        ("flop.spice", "unended", "has no .ends line"),
        ("short_line.spice", "tinyflop", "is not name, drain, gate, source, body and model"),
        ("column_ports.spice", "busk_sdff_1_col16", "holds no transistor"),
    ],
)
def test_a_missing_or_garbled_netlist_fails(case, cell, message):
    print(f"gates: {case} {cell}")
    with pytest.raises(NetlistError, match=message):
        clock_report.devices((CASES / case).read_text(), cell)


# Energy per cycle


def pulses(time, starts, peak, width=100 * PS):
    """Triangles of a given peak, each width long."""
    values = numpy.zeros_like(time)
    for start in starts:
        inside = (time >= start) & (time <= start + width)
        values[inside] += peak * (1 - numpy.abs(time[inside] - start - 0.5 * width) / (0.5 * width))
    return values


def test_energy_counts_vpwr_less_leakage_and_the_source_while_high():
    print("energy: 0.05 pC from VPWR and 5 fC from the clock each cycle, over 16 bits")
    time = numpy.arange(0, 10.001 * NS, 1 * PS)
    rises = [0.5 * NS, 4.5 * NS]
    supply = -1e-6 + pulses(time, rises, -1e-3)
    clock = pulses(time, rises, -1e-4) + pulses(time, [2.5 * NS, 6.5 * NS], 1e-4)
    result = clock_report.cycle_energy(time, supply, {"CK": (clock, 0.0)}, VDD, 0.5 * NS, 4 * NS, 2, 16)
    assert result["vpwr"] == pytest.approx(VDD * 5e-14 / 16, rel=1e-6)
    assert result["CK"] == pytest.approx(VDD * 5e-15 / 16, rel=1e-6)
    assert result["total"] == pytest.approx(result["vpwr"] + result["CK"])


def test_energy_of_the_falling_phase_source_uses_its_own_high_half():
    print("energy: a CLKB source rises half a period after CLK")
    time = numpy.arange(0, 9.001 * NS, 1 * PS)
    supply = numpy.full_like(time, -1e-6)
    bar = pulses(time, [2.5 * NS, 6.5 * NS], -2e-4) + pulses(time, [4.5 * NS], 2e-4)
    result = clock_report.cycle_energy(time, supply, {"CLKB": (bar, 2 * NS)}, VDD, 0.5 * NS, 4 * NS, 2)
    assert result["vpwr"] == pytest.approx(0.0, abs=1e-22)
    assert result["CLKB"] == pytest.approx(VDD * 1e-14, rel=1e-6)


def test_energy_window_past_the_waveform_fails():
    print("energy: two cycles asked of a waveform one cycle long")
    time = numpy.arange(0, 4.6 * NS, 10 * PS)
    supply = numpy.zeros_like(time)
    with pytest.raises(MeasureError, match="outside the waveform"):
        clock_report.cycle_energy(time, supply, {}, VDD, 0.5 * NS, 4 * NS, 2)


def steps(time, edges, start_level=0.0):
    """Output that ramps in 100 ps between rails at each edge."""
    values = numpy.full_like(time, start_level)
    level = start_level
    for edge in edges:
        target = VDD - level
        ramp = numpy.clip((time - edge) / (100 * PS), 0, 1)
        values = numpy.where(time >= edge, level + (target - level) * ramp, values)
        level = target
    return values


@pytest.mark.parametrize(
    "edges, toggling, message",
    [
        ([], False, None),
        ([1 * NS, 5 * NS], True, None),
        ([1 * NS], False, "crossed mid-swing 1 times in counted cycle 1, not 0"),
        ([1 * NS], True, "crossed mid-swing 0 times in counted cycle 2, not 1"),
        ([1 * NS, 1.5 * NS, 5 * NS], True, "crossed mid-swing 2 times in counted cycle 1, not 1"),
    ],
)
def test_output_must_hold_or_toggle_once_a_cycle(edges, toggling, message):
    print(f"output: edges at {edges}, toggling {toggling}")
    time = numpy.arange(0, 8.501 * NS, 5 * PS)
    output = steps(time, edges)
    if message is None:
        clock_report.check_output(time, output, VDD, 0.5 * NS, 4 * NS, 2, toggling)
    else:
        with pytest.raises(MeasureError, match=message):
            clock_report.check_output(time, output, VDD, 0.5 * NS, 4 * NS, 2, toggling)


def test_output_left_off_the_rails_fails():
    print("output: Q stops at 1.0 V")
    time = numpy.arange(0, 8.501 * NS, 5 * PS)
    output = numpy.where(time > 1 * NS, 1.0, 0.0)
    with pytest.raises(MeasureError, match="off both rails"):
        clock_report.check_output(time, output, VDD, 0.5 * NS, 4 * NS, 1, True)


def test_flop_energy_counts_clk_and_clkb():
    print("flop energy: ideal CLK and CLKB sources, data held")
    period, first = clock_report.PERIOD, clock_report.FIRST_EDGE
    time = numpy.arange(0, first + 4 * period + clock_report.OVERRUN, 1 * PS)
    rises = [first + k * period for k in range(4)]
    falls = [rise + 0.5 * period for rise in rises]
    waves = Waves(time, {
        "v(q)": numpy.zeros_like(time),
        "i(vvpwr)": numpy.full_like(time, -1e-9),
        "i(vclk)": pulses(time, rises, -1e-4) + pulses(time, falls, 1e-4),
        "i(vclkb)": pulses(time, falls, -1e-4) + pulses(time, rises, 1e-4),
    })
    result = clock_report.flop_energy(waves, SDFF, VDD, False)
    assert result["CLK"] == pytest.approx(VDD * 5e-15, rel=1e-6)
    assert result["CLKB"] == pytest.approx(VDD * 5e-15, rel=1e-6)
    assert result["vpwr"] == pytest.approx(0.0, abs=1e-22)


# Column bench


def test_column_nodes_follow_the_port_order():
    print("column: port order of the .subckt line")
    nodes = clock_report.column_nodes(subcircuit_ports(CASES / "column_ports.spice", "busk_sdff_1_col16"))
    assert nodes[:6] == ["ck", "se", "vpwr", "vpwr", "si", "d15"]
    assert nodes[20:22] == ["d0", "q15"]
    assert nodes[-3:] == ["q0", "vpwr", "vgnd"]


@pytest.mark.parametrize("cell, message", [("short_column", r"missing \['Q\[0\]'\]"), ("twice_column", r"repeated \['Q\[0\]'\]")])
def test_column_ports_missing_or_repeated_fail(cell, message):
    print(f"column: ports of {cell}")
    with pytest.raises(CharacterisationError, match=message):
        clock_report.column_nodes(subcircuit_ports(CASES / "column_ports.spice", cell))


def test_column_figures_from_a_canned_transient():
    print("column: energy and CK to Q from column.txt")
    waves = read_waves(CASES / "column.txt", COLUMN_SIGNALS)
    energy = clock_report.column_energy(waves, VDD, True)
    assert energy["vpwr"] == pytest.approx(VDD * 5e-14 / 16, rel=1e-4)
    assert energy["CK"] == pytest.approx(VDD * 5e-15 / 16, rel=1e-4)
    delays = clock_report.column_clock_to_q(waves, VDD)
    assert delays["fall"] == pytest.approx(308.33 * PS, abs=0.05 * PS)
    assert delays["rise"] == pytest.approx(308.33 * PS, abs=0.05 * PS)


def test_column_held_energy_refuses_a_toggling_q():
    print("column: column.txt read as data held")
    waves = read_waves(CASES / "column.txt", COLUMN_SIGNALS)
    with pytest.raises(MeasureError, match="not 0"):
        clock_report.column_energy(waves, VDD, False)


@pytest.mark.parametrize(
    "case, error, message",
    [
        ("column_garbled.txt", SimulationError, "not a row of numbers"),
        ("column_absent.txt", SimulationError, "ngspice wrote no waveform"),
        ("column_short.txt", MeasureError, "outside the waveform"),
    ],
)
def test_missing_or_garbled_column_output_fails(case, error, message):
    print(f"column: {case}")
    with pytest.raises(error, match=message):
        waves = read_waves(CASES / case, COLUMN_SIGNALS)
        clock_report.column_energy(waves, VDD, True)

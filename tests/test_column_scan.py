"""Column scan test."""

import importlib.util
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("column_scan", REPOSITORY / "benches" / "column_scan.py")
scan = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(scan)

CASES = Path(__file__).resolve().parent / "cases" / "column_scan"
ScanError = scan.ScanError
BITS = 16
VDD = 1.8
SDFF_PINS = ("D", "SI", "SE", "CLK", "CLKB", "Q", "VPWR", "VGND")
SEDFF_PINS = ("D", "DE", "SI", "SE", "CLK", "CLKB", "Q", "VPWR", "VGND")


def expected_samples(cycles, bits):
    """Q after each cycle, from bit 0 up: Q+ = SE ? SI : (DE ? D : Q)."""
    state = None
    samples = []
    for cycle in cycles:
        inputs = cycle.inputs
        chain = [inputs["SI"], *(state or [None] * bits)[:-1]]
        if inputs["SE"]:
            state = chain
        elif inputs.get("DE", 1):
            state = list(inputs["D"])
        samples.append("".join(str(level) for level in state))
    return samples


def volts_of(samples):
    return [[VDD if bit == "1" else 0.0 for bit in sample] for sample in samples]


# Stimulus


def test_stimulus_shifts_a_pattern_through_and_loads_twice():
    print("stimulus: sdff column of 16 bits")
    cycles = scan.stimulus(BITS, SDFF_PINS)
    assert cycles == scan.stimulus(BITS, SDFF_PINS)
    assert [cycle.phase for cycle in cycles] == ["load"] + ["shift"] * (2 * BITS - 1) + ["load"]
    assert all(set(cycle.inputs) == {"SE", "SI", "D"} for cycle in cycles)
    assert [cycle.inputs["SE"] for cycle in cycles] == [0] + [1] * (2 * BITS - 1) + [0]

    # D toggles underneath the shift
    shifted = [tuple(cycle.inputs["D"]) for cycle in cycles if cycle.phase == "shift"]
    assert len(set(shifted)) > BITS


def test_the_pattern_leaves_the_last_bit_whole():
    print("stimulus: Q[15] gives back the pattern shifted in")
    cycles = scan.stimulus(BITS, SDFF_PINS)
    pattern = [cycle.inputs["SI"] for cycle in cycles[1 : BITS + 1]]
    samples = expected_samples(cycles, BITS)
    assert [int(sample[BITS - 1]) for sample in samples[BITS : 2 * BITS]] == pattern

    # The last load is seen whole in the last sample
    assert samples[-1] == "".join(str(level) for level in cycles[-1].inputs["D"])


def test_a_column_with_de_holds_its_word_while_de_is_low():
    print("stimulus: a slice with DE adds a hold phase")
    cycles = scan.stimulus(BITS, SEDFF_PINS)
    phases = [cycle.phase for cycle in cycles]
    assert phases[-5:] == ["load", "hold", "hold", "hold", "load"]
    assert [cycle.inputs["DE"] for cycle in cycles] == [1] * (len(cycles) - 4) + [0, 0, 0, 1]
    holds = [cycle.inputs["D"] for cycle in cycles if cycle.phase == "hold"]
    assert len({tuple(word) for word in holds}) == 3
    samples = expected_samples(cycles, BITS)
    assert samples[-4] == samples[-3] == samples[-2]


def test_stimulus_text_lists_every_cycle():
    print("stimulus: the written table")
    cycles = scan.stimulus(BITS, SDFF_PINS)
    lines = scan.stimulus_text(cycles, BITS).splitlines()
    assert lines[1] == "cycle phase SE SI D[15:0]"
    assert len(lines) == len(cycles) + 2
    first = cycles[0]
    assert lines[2] == f"0 load 0 {first.inputs['SI']} {''.join(str(level) for level in reversed(first.inputs['D']))}"


# Times


def test_samples_lie_clear_of_every_edge():
    print("times: samples, input changes and CK ramps")
    cycles = scan.stimulus(BITS, SDFF_PINS)
    ramp = scan.slowest_ck_ramp()
    assert ramp == 2500
    times = scan.sample_times(cycles)
    assert len(times) == len(cycles)
    for index, at in enumerate(times, 1):
        previous = scan.edge_start(index - 1)
        assert at > previous + scan.PERIOD // 2 + ramp
        assert at > previous + scan.INPUT_AT + scan.DATA_RAMP
        assert at < scan.edge_start(index)


def test_the_grid_must_give_slews(tmp_path):
    print("times: settings without slews, with garbled slews and missing")
    text = (REPOSITORY / "spec" / "characterisation.toml").read_text()
    assert "slews_ns = [0.01, 0.04, 0.15, 0.5, 1.5]" in text
    (tmp_path / "none.toml").write_text(text.replace("slews_ns = [0.01, 0.04, 0.15, 0.5, 1.5]", ""))
    with pytest.raises(ScanError, match="missing slews_ns"):
        scan.slowest_ck_ramp(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text(text.replace("slews_ns = [0.01, 0.04, 0.15, 0.5, 1.5]", "slews_ns = [1.5, 0.01]"))
    with pytest.raises(ScanError, match="slews_ns must rise"):
        scan.slowest_ck_ramp(tmp_path / "garbled.toml")
    with pytest.raises(ScanError, match="No such file"):
        scan.slowest_ck_ramp(tmp_path / "absent.toml")


# Deck


def test_deck_binds_every_port_and_caps_the_step_at_the_data_ramp():
    print("deck: sdff column")
    cycles = scan.stimulus(BITS, SDFF_PINS)
    ports = scan.column_ports(CASES / "column.spice", "col")
    text = scan.deck("col", ports, cycles, BITS, VDD, 2500, [".include models"])
    lines = text.splitlines()
    instance = next(line for line in lines if line.startswith("xcolumn "))
    nodes = instance.split()[1:-1]
    assert nodes[:5] == ["ck", "se", "vpwr", "vpwr", "si"]
    assert nodes[5:21] == [f"d{bit}" for bit in reversed(range(BITS))]
    assert nodes[21:37] == [f"q{bit}" for bit in reversed(range(BITS))]
    assert nodes[37:] == ["vpwr", "0"]
    assert f".tran 5p {scan.seconds(scan.sample_times(cycles)[-1] + scan.SAMPLE_LEAD // 2)} 0 2.500000e-10" in lines
    assert sum(line.startswith(".meas tran q") for line in lines) == BITS * len(cycles)
    assert scan.SHUNT in lines


def test_deck_refuses_an_unknown_or_missing_port():
    print("deck: ports that the bench cannot bind")
    cycles = scan.stimulus(BITS, SDFF_PINS)
    with pytest.raises(ScanError, match="column port TEST has no bench node"):
        scan.deck("odd", scan.column_ports(CASES / "column.spice", "odd"), cycles, BITS, VDD, 2500, [])
    with pytest.raises(ScanError, match=r"the column has no port Q\[15\]"):
        scan.deck("short", scan.column_ports(CASES / "column.spice", "short"), cycles, BITS, VDD, 2500, [])
    with pytest.raises(ScanError, match="no subcircuit absent"):
        scan.column_ports(CASES / "column.spice", "absent")


def test_inputs_ramp_only_where_they_change():
    print("deck: PWL of one input")
    points = scan.level_points([0, 0, 1, 1, 0], VDD)
    change = scan.edge_start(1) + scan.INPUT_AT
    back = scan.edge_start(3) + scan.INPUT_AT
    assert points == [(0, 0.0), (change, 0.0), (change + scan.DATA_RAMP, VDD), (back, VDD), (back + scan.DATA_RAMP, 0.0)]


# Outputs


def measures(samples, bits=BITS):
    return "".join(f"q{bit}_{index}                =  {volts:.6e}\n" for index, row in enumerate(samples, 1) for bit, volts in enumerate(row[:bits]))


def test_ngspice_samples_are_read_in_order():
    print("outputs: ngspice measures")
    rows = [[0.0] * BITS, [VDD] * BITS]
    rows[1][15] = 0.5
    assert scan.read_samples(measures(rows), BITS, 2) == rows


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("q15_2 ", "q16_2 "), "no value for q15_2"),
        (lambda text: text.replace("q0_1                =  0.000000e+00", "q0_1                =  failed"), "printed 'failed' for q0_1"),
        (lambda text: text.replace("q0_1                =  0.000000e+00", "q0_1                =  nan"), "printed 'nan' for q0_1"),
        (lambda text: text + "q3_1 = 0\n", "q3_1 twice"),
        (lambda text: text + "q3_3 = 0\n", "unexpected samples q3_3"),
        (lambda text: text + "Error: timestep too small\n", "ngspice: Error: timestep too small"),
        (lambda text: "", "no value for q0_1"),
    ],
)
def test_missing_or_garbled_ngspice_output_fails(change, message):
    print(f"outputs: {message}")
    text = change(measures([[0.0] * BITS, [VDD] * BITS]))
    with pytest.raises(ScanError, match=message):
        scan.read_samples(text, BITS, 2)


def test_icarus_samples_are_read_from_bit_zero_up():
    print("outputs: vvp samples")
    text = "VCD info: none\nsample 1 1000000000000000\nsample 2 0000000000000001\n"
    assert scan.read_icarus(text, BITS, 2) == ["0000000000000001", "1000000000000000"]


@pytest.mark.parametrize(
    "text, message",
    [
        ("sample 1 0000000000000000\n", "printed 1 of 2 samples, not sample 2"),
        ("sample 1 000000000000000\nsample 2 0000000000000000\n", "not 16 bits"),
        ("sample 1 00000000000000q0\nsample 2 0000000000000000\n", "'00000000000000q0' for sample 1"),
        ("sample 1 0000000000000000\nsample 1 0000000000000000\nsample 2 0000000000000000\n", "sample 1 twice"),
        ("", "printed 0 of 2 samples"),
    ],
)
def test_missing_or_garbled_vvp_output_fails(text, message):
    print(f"outputs: {message}")
    with pytest.raises(ScanError, match=message):
        scan.read_icarus(text, BITS, 2)


# Verdict


@pytest.mark.parametrize(
    "volts, want, reason",
    [
        (0.1 * VDD - 0.001, "0", None),
        (0.1 * VDD + 0.001, "0", "undecided"),
        (0.9 * VDD + 0.001, "1", None),
        (0.9 * VDD - 0.001, "1", "undecided"),
        (0.1 * VDD - 0.001, "1", "differs"),
        (0.9 * VDD + 0.001, "0", "differs"),
    ],
)
def test_each_threshold_just_inside_and_outside(volts, want, reason):
    print(f"verdict: {volts:.4f} V against {want}")
    wrong = scan.compare([[volts]], [want], VDD)
    assert [item.reason for item in wrong] == ([reason] if reason else [])


@pytest.mark.parametrize("sample, bit", [(1, 0), (1, BITS - 1), (3, 0), (3, BITS - 1)])
def test_a_mismatch_in_the_first_or_last_bit(sample, bit):
    print(f"verdict: sample {sample}, Q[{bit}] wrong")
    expected = ["0101010101010101", "1111111111111111", "0000000000000000"]
    volts = volts_of(expected)
    volts[sample - 1][bit] = VDD - volts[sample - 1][bit]
    wrong = scan.compare(volts, expected, VDD)
    assert [(item.sample, item.bit, item.reason) for item in wrong] == [(sample, bit, "differs")]


def test_an_unknown_icarus_bit_fails():
    print("verdict: Icarus gives x")
    wrong = scan.compare([[0.0, 0.0]], ["0x"], VDD)
    assert [(item.bit, item.reason) for item in wrong] == [(1, "Icarus gave x")]


def test_sample_counts_must_agree():
    print("verdict: fewer ngspice samples than vvp samples")
    with pytest.raises(ScanError, match="1 ngspice samples against 2 from vvp"):
        scan.compare([[0.0]], ["0", "0"], VDD)
    with pytest.raises(ScanError, match="sample 1 has 1 bits from ngspice and 2 from vvp"):
        scan.compare([[0.0]], ["00"], VDD)


# Icarus Verilog on the committed models


@pytest.mark.parametrize("cell", ["busk_sdff_1_col16", "busk_sdff_2_col16"])
def test_icarus_runs_the_models_as_the_reference_expects(cell, tmp_path):
    print(f"icarus: {cell}")
    column = scan.find_column(cell)
    cycles = scan.stimulus(column.bits, SDFF_PINS)
    text = scan.testbench(cell, cycles, column.bits, scan.slowest_ck_ramp())
    got = scan.read_icarus(scan.run_icarus(text, column, tmp_path), column.bits, len(cycles))
    assert got == expected_samples(cycles, column.bits)


def test_icarus_missing_fails(tmp_path, monkeypatch):
    print("icarus: no iverilog on the PATH")
    column = scan.find_column("busk_sdff_1_col16")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ScanError, match="iverilog is not on the PATH"):
        scan.run_icarus("module scan_bench; endmodule\n", column, tmp_path)


def test_an_unknown_column_is_refused():
    print("column: nokit_col16")
    with pytest.raises(ScanError, match="nokit_col16 is not a column"):
        scan.find_column("nokit_col16")


# Command line


def test_signoff_mode_needs_its_variables(monkeypatch, capsys):
    print("command line: --signoff outside signoff")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert scan.main(["busk_sdff_1_col16", "--signoff"]) == 2
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_VDD not set" in capsys.readouterr().err


def test_a_run_by_hand_needs_a_netlist(tmp_path, capsys):
    print("command line: no extracted netlist")
    assert scan.main(["busk_sdff_1_col16", "--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "no netlist" in capsys.readouterr().err


# Comparison of two runs


def test_two_runs_compare_bit_by_bit(tmp_path):
    print("runs: the step check's comparison, both orders")
    first = [[0.0, 1.8], [0.17, 1.63]]
    second = [[0.0, 1.8], [0.19, 1.61]]
    assert scan.compare_runs(first, second, VDD) == (2, pytest.approx(0.02))
    assert scan.compare_runs(second, first, VDD) == (2, pytest.approx(0.02))
    assert scan.compare_runs(first, first, VDD) == (0, 0.0)
    with pytest.raises(ScanError, match="different samples"):
        scan.compare_runs(first, first[:1], VDD)


def test_sample_files_are_read_strictly(tmp_path):
    print("runs: samples.txt")
    path = tmp_path / "samples.txt"
    path.write_text("1 0.000000 1.800000\n2 1.800000 0.000000\n")
    assert scan.read_sample_file(path) == [[0.0, 1.8], [1.8, 0.0]]
    path.write_text("1 0.000000 1.800000\n3 1.800000 0.000000\n")
    with pytest.raises(ScanError, match="samples.txt:2: not a sample line"):
        scan.read_sample_file(path)
    path.write_text("1 0.000000 high\n")
    with pytest.raises(ScanError, match="samples.txt:1: not a sample line"):
        scan.read_sample_file(path)
    path.write_text("")
    with pytest.raises(ScanError, match="no samples"):
        scan.read_sample_file(path)
    with pytest.raises(ScanError, match="No such file"):
        scan.read_sample_file(tmp_path / "absent.txt")

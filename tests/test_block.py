"""Routed block tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from busk import block, template
from busk.block import BlockError, Instance

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "block"
FACTS = (CASES / "facts.txt").read_text()
LINES = FACTS.splitlines()


def edit(text=FACTS, drop=(), swap=(), add=()):
    lines = [line for line in text.splitlines() if not (drop and line.startswith(tuple(drop)))]
    for old, new in swap:
        lines[lines.index(old)] = new
    if add:
        end = lines.index("end")
        lines[end:end] = add
    return "\n".join(lines) + "\n"


def line_number(line):
    return LINES.index(line) + 1


def two_slices(first, second):
    # Give each slice its (CLK rise, CLK fall, CLKB rise, CLKB fall) arrivals in ns
    lines = ["die 0.000 0.000 20.000 20.000", "core 2.000 2.000 18.000 18.000"]
    for index, (name, arrivals) in enumerate((("bit0", first), ("bit1", second))):
        clk_rise, clk_fall, clkb_rise, clkb_fall = arrivals
        lines.append(f"inst {name} busk_sdff_1 2.000 {2 + 2.72 * index:.3f} R0")
        lines.append(f"arrival {name} CLK {clk_rise:.6f} {clk_fall:.6f}")
        lines.append(f"arrival {name} CLKB {clkb_rise:.6f} {clkb_fall:.6f}")
    lines += ["slack 1.000", "end"]
    return "\n".join(lines) + "\n"


def with_skew(picoseconds):
    # Set both edges of a slice to the same skew
    return (0.2, 2.3, 2.3 + picoseconds / 1000, 0.2 + picoseconds / 1000)


@pytest.fixture(scope="module")
def slice_template():
    return template.load()


# Facts file

def test_real_facts_parse():
    print("facts: the file from the flow")
    facts = block.read_facts(FACTS)
    assert block.slices(facts) == [f"bit{index}" for index in range(8)]
    assert facts.slack == pytest.approx(1.590)
    assert facts.die == (0.0, 0.0, 56.12, 54.4) and len(facts.rows) == 16 and len(facts.stripes) == 3
    assert block.cell_counts(facts) == [
        ("busk_clkdrv", 1), ("busk_endcap", 2), ("busk_sdff_1", 8),
        ("kit fill", 213), ("kit logic", 32), ("kit taps", 23),
    ]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("arrival bit0 CLK 0.191260 2.257008", "arrival bit0 CLK abc 2.2", "could not convert"),
        ("arrival bit0 CLK 0.191260 2.257008", "arrival bit0 CLK nan 2.257008", "nan is not a finite number"),
        ("arrival bit2 CLKB 2.222152 0.168033", "arrival bit2 CLKB 2.222152 inf", "inf is not a finite number"),
        ("row ROW_3 13.600 MX", "row ROW_3 13.600", "not enough values"),
        ("die 0.000 0.000 56.120 54.400", "die 0.000 0.000 56.120 54.400 1.000", "4 fields expected, 5 found"),
        ("netpin CLK bit0 busk_sdff_1 CLK INPUT", "netpin CLK bit0 busk_sdff_1 CLK INPUT extra", "netpin CLK bit0"),
        ("master busk_endcap 8.740 2.720 CORE 2", "master busk_endcap 8.740 2.720 CORE two", "invalid literal"),
        ("stripe VDD met4 31.860 33.460", "strap VDD met4 31.860 33.460", "unknown record strap"),
        ("end", "end now", "end takes no fields"),
        ("die 0.000 0.000 56.120 54.400", "die 0.000 0.000 nan 54.400", "nan is not a finite number"),
        ("stripe VDD met4 31.860 33.460", "stripe VDD met4 31.860 inf", "inf is not a finite number"),
        ("inst bit0 busk_sdff_1 24.380 19.040 MX", "inst bit0 busk_sdff_1 nan 19.040 MX", "nan is not a finite number"),
    ],
    ids=["garbled", "nan", "inf", "few", "many", "netpin", "count", "unknown", "end", "die nan", "stripe inf", "inst nan"],
)
def test_bad_record_names_its_line(old, new, message):
    print("facts: refuse", new)
    with pytest.raises(BlockError, match=f"line {line_number(old)}: .*{message}"):
        block.read_facts(edit(swap=[(old, new)]))


def test_text_after_end():
    print("facts: a record after end")
    with pytest.raises(BlockError, match=f"line {len(LINES) + 1}: text after end"):
        block.read_facts(FACTS + "slack 1.000\n")


@pytest.mark.parametrize("text", ["", edit(drop=["end"])], ids=["empty", "cut"])
def test_missing_end(text):
    print("facts: no end record")
    with pytest.raises(BlockError, match="no end record"):
        block.read_facts(text)


@pytest.mark.parametrize("record", ["die", "core", "slack"])
def test_missing_record(record):
    print("facts: no", record)
    with pytest.raises(BlockError, match=f"no {record} record"):
        block.read_facts(edit(drop=[f"{record} "]))


# Clock pair

def test_real_clock_pair_is_clean():
    print("clock pair: the file from the flow")
    assert block.check_clock_pair(block.read_facts(FACTS)) == []


@pytest.mark.parametrize(
    "text, expected",
    [
        (
            # CTS keeps CLK on the driver and a buffer, then moves the slices to the buffer's net
            edit(
                drop=["netpin CLK bit"],
                swap=[(f"slicepin bit{index} busk_sdff_1 CLK CLK", f"slicepin bit{index} busk_sdff_1 CLK clknet_0_CLK") for index in range(8)],
                add=["netpin CLK clkbuf_0_CLK sky130_fd_sc_hd__clkbuf_16 A INPUT"],
            ),
            ["CLK reaches clkbuf_0_CLK/A (sky130_fd_sc_hd__clkbuf_16), which is no slice CLK pin", "bit0/CLK is on net clknet_0_CLK"],
        ),
        (
            edit(add=["netpin CLKB hold1 sky130_fd_sc_hd__buf_1 X OUTPUT"]),
            ["CLKB is driven by driver/CLKB (busk_clkdrv), hold1/X (sky130_fd_sc_hd__buf_1), not by"],
        ),
        (
            edit(swap=[("netpin CLKB driver busk_clkdrv CLKB OUTPUT", "netpin CLK driver busk_clkdrv CLKB OUTPUT")]),
            ["CLK is driven by driver/CLK (busk_clkdrv), driver/CLKB (busk_clkdrv)", "CLKB is driven by nothing"],
        ),
        (
            edit(add=["netpin CLKB fanout1 sky130_fd_sc_hd__inv_1 A INPUT"]),
            ["CLKB reaches fanout1/A (sky130_fd_sc_hd__inv_1), which is no slice CLKB pin"],
        ),
        (edit(add=["netport CLK CLK"]), ["CLK reaches the block port CLK"]),
        (
            edit(drop=["netpin CLKB bit3"], swap=[("slicepin bit3 busk_sdff_1 CLKB CLKB", "slicepin bit3 busk_sdff_1 CLKB net7")]),
            ["bit3/CLKB is on net net7, not on CLKB"],
        ),
        (edit(drop=["netpin CLKB "]), ["net CLKB is missing or joins nothing"]),
        (
            edit(drop=["inst bit", "slicepin bit", "arrival bit", "netpin CLK bit", "netpin CLKB bit"]),
            ["the block holds no slice"],
        ),
    ],
    ids=["buffered", "second driver", "crossed driver", "kit input", "port", "stray slice", "no CLKB", "no slices"],
)
def test_clock_pair_fault(text, expected):
    problems = block.check_clock_pair(block.read_facts(text))
    print("clock pair:", "; ".join(problems))
    for part in expected:
        assert any(part in problem for problem in problems), part


# Skew

def test_skew_by_hand():
    print("skew: rise 25.0 ps at bit1, fall -50.0 ps at bit0")
    facts = block.read_facts(two_slices((0.200, 2.300, 2.250, 0.190), (0.200, 2.300, 2.330, 0.225)))
    assert block.skews(facts) == [block.Skew("rise", "bit1", 25.0), block.Skew("fall", "bit0", -50.0)]


@pytest.mark.parametrize(
    "first, second, worst",
    [(-30, 10, "bit0"), (10, -30, "bit1"), (30, -10, "bit0"), (-10, 30, "bit1")],
)
def test_worst_skew_is_the_greatest_magnitude(first, second, worst):
    print(f"skew: {first} and {second} ps, worst at {worst}")
    facts = block.read_facts(two_slices(with_skew(first), with_skew(second)))
    expected = first if worst == "bit0" else second
    assert block.skews(facts) == [block.Skew("rise", worst, expected), block.Skew("fall", worst, expected)]


def test_skew_without_clkb_arrival():
    print("skew: bit3 has no CLKB arrival")
    with pytest.raises(BlockError, match="no arrival at bit3/CLKB"):
        block.skews(block.read_facts(edit(drop=["arrival bit3 CLKB"])))


# Flow inputs

def test_missing_input_names_file_and_variable(tmp_path):
    print("inputs: a GDS that was never built")
    present = tmp_path / "busk_sdff_1.lef"
    present.write_text("")
    variables = {"ADDITIONAL_LEFS": [str(present)], "ADDITIONAL_GDS": [str(tmp_path / "build/gds/busk_sdff_1.gds")], "ADDITIONAL_LIBS": [str(present)]}
    with pytest.raises(BlockError) as raised:
        block.check_inputs(variables, tmp_path)
    message = str(raised.value)
    assert "\n" not in message and "build/gds/busk_sdff_1.gds is missing (ADDITIONAL_GDS" in message


def test_empty_input_list(tmp_path):
    print("inputs: ADDITIONAL_LEFS is empty")
    with pytest.raises(BlockError, match="ADDITIONAL_LEFS names no file"):
        block.check_inputs({"ADDITIONAL_LEFS": []}, tmp_path)


def test_present_inputs_pass(tmp_path):
    print("inputs: every view is present")
    variables = {}
    for name in block.INPUTS:
        path = tmp_path / f"{name}.view"
        path.write_text("")
        variables[name] = [str(path)]
    assert block.check_inputs(variables, tmp_path) is None


# Spines and report

def test_report_of_real_facts(slice_template):
    print("report: the file from the flow")
    text = block.report(block.read_facts(FACTS), {"synth": 12.0}, slice_template, "test run")
    bit0 = next(line for line in text.splitlines() if line.startswith("| bit0 |"))
    assert bit0.endswith("| CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |")
    assert "| bit3 | bit4 | +0.46 |" in text
    assert "| utilisation (cells and taps over the core) | 35.7 % |" in text


def test_report_refuses_turned_instance(slice_template):
    print("report: bit2 placed R90")
    facts = block.read_facts(edit(swap=[("inst bit2 busk_sdff_1 24.380 24.480 MX", "inst bit2 busk_sdff_1 24.380 24.480 R90")]))
    with pytest.raises(BlockError, match="bit2 is placed R90"):
        block.report(facts, {}, slice_template, "test run")


@pytest.mark.parametrize("x0, under", [(32.5, []), (32.499, ["CLK"])])
def test_stripe_at_spine_right_edge(slice_template, x0, under):
    # bit0's CLK spine runs from 32.36 to 32.50
    print(f"spines: stripe from {x0} over bit0")
    facts = block.Facts(stripes=[("VDD", "met4", x0, x0 + 0.2)])
    found = block.spines_under_stripes(facts, Instance("bit0", "busk_sdff_1", 24.38, 19.04, "MX"), slice_template)
    assert [entry.split()[0] for entry in found] == under


def test_stripe_at_spine_left_edge(slice_template):
    # bit0's DE spine runs from 27.76 to 27.90
    print("spines: stripe ending at 27.76 beside bit0")
    facts = block.Facts(stripes=[("VSS", "met4", 27.5, 27.76)])
    assert block.spines_under_stripes(facts, Instance("bit0", "busk_sdff_1", 24.38, 19.04, "MX"), slice_template) == []


# Flow calls

def fake_flow(tmp_path, recipe):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text(recipe)
    return flow


def test_flow_command(tmp_path):
    print("flow: make command line")
    assert block.flow_command("/flow", tmp_path, "synth") == [
        "make", "-f", "/flow/Makefile", f"DESIGN_CONFIG={tmp_path}/block/config.mk", f"WORK_HOME={tmp_path}/build/block", "synth",
    ]


def test_failed_stage_names_log(tmp_path):
    print("flow: synth exits 2")
    flow = fake_flow(tmp_path, "synth:\n\t@echo synthesising\n\t@exit 2\n")
    log = tmp_path / "build/block/synth.log"
    log.parent.mkdir(parents=True)
    with pytest.raises(BlockError, match="stage synth failed, see build/block/synth.log"):
        block.run_stage("synth", flow, tmp_path, log)
    assert "synthesising" in log.read_text()


def test_passed_stage_gives_time(tmp_path):
    print("flow: synth passes")
    flow = fake_flow(tmp_path, "synth:\n\t@echo $(DESIGN_CONFIG)\n")
    log = tmp_path / "synth.log"
    assert isinstance(block.run_stage("synth", flow, tmp_path, log), float)
    # Make run from make adds its directory lines, so look for the line alone
    assert f"{tmp_path}/block/config.mk" in log.read_text().splitlines()


def test_flow_variables_split(tmp_path):
    print("flow: print-% gives two words for each name")
    flow = fake_flow(tmp_path, "print-%:\n\t@echo '$*: a b'\n")
    names = ("ADDITIONAL_LEFS", "RESULTS_DIR")
    assert block.flow_variables(flow, tmp_path, names) == {name: ["a", "b"] for name in names}


def test_flow_variables_silent_name(tmp_path):
    print("flow: LOG_DIR prints nothing")
    flow = fake_flow(tmp_path, "print-RESULTS_DIR:\n\t@echo 'RESULTS_DIR: results'\nprint-%:\n\t@true\n")
    with pytest.raises(BlockError, match="no value for LOG_DIR"):
        block.flow_variables(flow, tmp_path, ("RESULTS_DIR", "LOG_DIR"))


def test_flow_variables_without_rule(tmp_path):
    print("flow: make has no print rule")
    flow = fake_flow(tmp_path, "all:\n\t@true\n")
    with pytest.raises(BlockError, match="make could not read block/config.mk: .*print-RESULTS_DIR"):
        block.flow_variables(flow, tmp_path, ("RESULTS_DIR",))


# Whole command

def test_missing_lef_stops_the_block(tmp_path):
    # Copy the block and its Liberty, but no build
    print("command: make block's entry point on a project without build/")
    for folder in ("block", "lib", "spec"):
        shutil.copytree(REPOSITORY / folder, tmp_path / folder)
    result = subprocess.run(
        [sys.executable, "-m", "busk.block", "--root", str(tmp_path)],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(REPOSITORY)),
    )
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 1
    assert result.stderr.splitlines() == ["block: build/lef/busk_sdff_1.lef is missing (ADDITIONAL_LEFS of block/config.mk); run make first"]
    assert not (tmp_path / "build").exists()


def test_missing_flow_stops_the_block(tmp_path):
    print("command: make block's entry point without FLOW_HOME")
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run(
        [sys.executable, "-m", "busk.block", "--root", str(tmp_path)],
        capture_output=True, text=True, env=dict(environment, PYTHONPATH=str(REPOSITORY)),
    )
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["block: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"]


def test_report_pairs_only_overlapping_cells(slice_template):
    # Move bit5 clear of bit4's x span, one site past its right edge
    print("report: neighbours in x only")
    moved = edit(swap=[("inst bit5 busk_sdff_1 24.840 32.640 R0", "inst bit5 busk_sdff_1 38.180 32.640 R0")])
    text = block.report(block.read_facts(moved), {}, slice_template, "test")
    assert "| bit4 | bit5 |" not in text and "| bit3 | bit4 | +0.46 |" in text


def test_report_needs_master_widths(slice_template):
    print("report: no master record of busk_sdff_1")
    facts = block.read_facts(edit(drop=["master busk_sdff_1"]))
    with pytest.raises(BlockError, match="no master record of busk_sdff_1"):
        block.report(facts, {}, slice_template, "test")


def test_stage_runs_given_targets_with_environment(tmp_path):
    print("flow: the report stage runs make run with its own environment")
    flow = fake_flow(tmp_path, "run:\n\t@echo $(RUN_SCRIPT) $$BLOCK_FACTS\n")
    log = tmp_path / "report.log"
    environment = dict(os.environ, BLOCK_FACTS="facts.txt")
    block.run_stage("report", flow, tmp_path, log, ("run", "RUN_SCRIPT=report.tcl"), environment)
    assert "report.tcl facts.txt" in log.read_text().splitlines()

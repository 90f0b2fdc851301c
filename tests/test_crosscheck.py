"""Liberty cross-checks."""

import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from busk import block, libread
from busk.corners import Corner, model_lines

# The hand sum is the clock capacitance bench's own
SPEC = importlib.util.spec_from_file_location("clock_capacitance", Path(__file__).resolve().parents[1] / "benches" / "clock_capacitance.py")
clock_capacitance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock_capacitance)
hand_capacitance = clock_capacitance.hand_capacitance

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "crosscheck"
LIBERTY = REPOSITORY / "lib" / "busk__tt_025C_1v80.lib"
EXTRACTED = REPOSITORY / "build" / "extracted"
CORNER = Corner.parse("lay_tt_025C_1v80")
FLOP = "busk_sdff_1"
DRIVER = "busk_clkdrv"

NS = 1e-9
PS = 1e-12
FF = 1e-15

# Seconds that one ngspice run may take
TIMEOUT = 120

# Units that the figures are read in, so energy is in pJ
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW"}
LOAD_UNIT = ["1.0", "pf"]

# A straight ramp spans 0.6 of the swing in one 20 to 80 % slew
SLEW_SPAN = 0.6

# Clock and data slew of the constraint checks, a point of every table
SLEW = 0.04 * NS

# A constraint must pass PASS_MARGIN above its Liberty value and fail
# FAIL_MARGIN below it. Both are far below the 450 ps between the two setup
# edges and below half of any value, so a swapped edge or a factor of 2 fails.
PASS_MARGIN = 5 * PS
FAIL_MARGIN = 10 * PS

# Capture rules: CLK to Q at most 10 % over a capture with the data far from
# the edge, and Q within 10 % of its rail over the last 0.2 ns
PUSHOUT = 0.1
SETTLED = 0.1

# Stimulus: clock edge, data far from it, a wide pulse and the settling time
CLOCK_AT = 2.5 * NS
FAR_SETUP = -2 * NS
FAR_HOLD = 10 * NS
FAR_PULSE = 2 * NS
SETTLE = 1.5 * NS

# AC analysis frequency, low enough that every inner node follows
FREQUENCY = 1e6

# Energy point: CLK slew and Q load, indices of the table
ENERGY_SLEW = 0.04 * NS
ENERGY_LOAD = 0.002e-12

# Agreement of the second methods, relative to the Liberty value. The AC
# analysis holds the pin's first inner node at a rail, while a full swing moves
# that node the other way, so the AC value lacks the Miller charge of the
# overlap and wiring to it (about 0.75 fF of the 6.2 fF at CK in the layout before the placement search). The hand sum
# takes every gate at W L Cox and leaves out overlap and Miller charge, and
# it overstates pass gates, whose channel forms for part of the swing only.
CAPACITANCE_AC_TOLERANCE = 0.20
CAPACITANCE_HAND_TOLERANCE = 0.25
LEAKAGE_TOLERANCE = 0.10
ENERGY_TOLERANCE = 0.10

# Routed skew: OpenSTA's figure from make block against a transient of the
# extracted driver into lumped loads of the routed nets' capacitance. 5 ps is
# under half the 11.6 ps between the two edges' skews of the run of
# 2026-12-20 (-23.5 and -35.1 ps), so a swapped edge, a factor of 2 or a
# flipped sign fails.
BLOCK_FACTS = REPOSITORY / "build" / "block" / "facts.txt"
SKEW_TOLERANCE = 5 * PS
SKEW_CK_SLEW = 0.01 * NS

MEASURE = re.compile(r"(?im)^\s*\.meas(?:ure)?\s+(?:tran|ac|dc)\s+(\w+)")
REPORTED = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"(?im)^\s*\.meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!\s*$")
ABORTED = re.compile(r"(?im)^.*(simulation\(s\) aborted|timestep too small|singular matrix|fatal error).*$")


class CrosscheckError(Exception):
    pass


# Read the Liberty


def read_liberty(path=LIBERTY):
    library = libread.read(path)
    for key, unit in UNITS.items():
        found = library.root.attributes.get(key)
        if (found or "").replace(" ", "") != unit:
            raise CrosscheckError(f"{Path(path).name}: {key} is {found!r}, not {unit}")
    found = library.root.complex.get("capacitive_load_unit")
    if found != [LOAD_UNIT]:
        raise CrosscheckError(f"{Path(path).name}: capacitive_load_unit is {found!r}, not {LOAD_UNIT}")
    return library


def single(groups, what):
    if len(groups) != 1:
        raise CrosscheckError(f"{len(groups)} {what} in the Liberty, expected 1")
    return groups[0]


def table_value(library, group, *point):
    table = library.table(group)
    if len(point) != len(table.indices):
        raise CrosscheckError(f"{group.where}: a table of {len(table.indices)} indices read at {len(point)}")
    positions = []
    for variable, axis, value in zip(table.variables, table.indices, point):
        found = [position for position, index in enumerate(axis) if math.isclose(index, value, rel_tol=1e-6)]
        if not found:
            raise CrosscheckError(f"{group.where}: {variable} has no point {value:g}, only {list(axis)}")
        positions.append(found[0])
    return table.at(positions)


def constraint_value(library, pin, timing_type, edge, point):
    timing = single(library.cell(FLOP).pin(pin).timings("CLK", timing_type), f"{timing_type} timings of {pin}")
    group = single(timing.all(f"{edge}_constraint"), f"{edge}_constraint tables of {pin} {timing_type}")
    return table_value(library, group, *[value / NS for value in point]) * NS


def leakage_value(library, when):
    groups = [group for group in library.cell(FLOP).all("leakage_power") if group.attributes.get("when") == when]
    return float(single(groups, f"leakage_power groups when {when}").attributes["value"]) * 1e-9


def capacitance_value(library, cell, pin):
    return float(library.cell(cell).pin(pin).attributes["capacitance"]) * 1e-12


def energy_value(library, slew, load):
    powers = [group for group in library.cell(FLOP).pin("Q").all("internal_power") if group.attributes.get("related_pin") == "CLK"]
    group = single(single(powers, "internal_power groups of Q to CLK").all("rise_power"), "rise_power tables of Q")
    return table_value(library, group, slew / NS, load / 1e-12) * 1e-12


# Run plain ngspice decks


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.exists():
        raise CrosscheckError(f"no extracted netlist {path.name}; run signoff extract signoff/busk.toml {FLOP} {DRIVER}")
    return path


def deck(template, netlists, parameters):
    title, _, body = Path(template).read_text().partition("\n")
    lines = [title, *model_lines(CORNER, os.environ.get("PDK_ROOT"))]
    lines += [f".include {path}" for path in netlists]
    lines.append(f".temp {CORNER.temperature:g}")
    lines += [f".param {name}={value:.12g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + body


def measure_names(text):
    names = [name.lower() for name in MEASURE.findall(text)]
    if not names:
        raise CrosscheckError("the deck measures nothing")
    return names


def read_measures(output, names, source):
    """Values of the named measures, None for one that ngspice reported as failed."""
    reported = {match[1].lower(): match[2] for match in REPORTED.finditer(output)}
    failed = {match[1].lower() for match in FAILED.finditer(output)}
    values = {}
    for name in names:
        if name in failed or reported.get(name) == "failed":
            values[name] = None
            continue
        if name not in reported:
            raise CrosscheckError(f"{source}: ngspice printed no result for {name}")
        try:
            values[name] = float(reported[name])
        except ValueError:
            raise CrosscheckError(f"{source}: ngspice printed {reported[name]!r} for {name}") from None
        if not math.isfinite(values[name]):
            raise CrosscheckError(f"{source}: ngspice printed {reported[name]!r} for {name}")
    return values


def required(measures, name):
    if measures[name] is None:
        raise CrosscheckError(f"ngspice could not measure {name}")
    return measures[name]


def simulate(template, parameters, folder, cells=(FLOP,)):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(CASES / template, [netlist(cell) for cell in cells], parameters)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, env=environment
        )
    except FileNotFoundError:
        raise CrosscheckError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CrosscheckError(f"{template}: ngspice ran past {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise CrosscheckError(f"{template}: ngspice exited with status {result.returncode}; see {folder / 'ngspice.log'}")
    problem = ABORTED.search(output)
    if problem:
        raise CrosscheckError(f"{template}: {problem.group().strip()}")
    return read_measures(output, measure_names(text), template)


# Judge captures


def flop_name(point, side):
    return f"{point}_{side}" if side else point


def clean_delay(measures, flop, expected, vdd):
    """CLK to Q delay of a clean capture of the expected level, or None."""
    delay = measures[f"delay_{flop}"]
    if delay is None or measures[f"again_{flop}"] is not None:
        return None
    least, most = measures[f"least_{flop}"], measures[f"most_{flop}"]
    if least is None or most is None:
        raise CrosscheckError(f"ngspice gave no final level of Q for {flop}")
    if max(abs(least - expected), abs(most - expected)) > SETTLED * vdd:
        return None
    return delay


def judge(measures, sides, expected, vdd):
    """Whether every side state passes at the pass point, and whether the worst fails at the fail point."""
    passing, failing = True, False
    report = []
    for side in sides:
        reference = clean_delay(measures, flop_name("far", side), expected, vdd)
        if reference is None:
            raise CrosscheckError(f"no clean capture with the data far from the edge ({side or 'only state'})")
        limit = (1 + PUSHOUT) * reference
        delays = {point: clean_delay(measures, flop_name(point, side), expected, vdd) for point in ("pass", "fail")}
        passing = passing and delays["pass"] is not None and delays["pass"] <= limit
        failing = failing or delays["fail"] is None or delays["fail"] > limit
        report.append((side, reference, delays["pass"], delays["fail"]))
    return passing, failing, report


def describe(delay):
    return "no clean capture" if delay is None else f"{delay / PS:.1f} ps"


def show(report):
    for side, reference, at_pass, at_fail in report:
        label = f"SI {side}: " if side else ""
        print(f"  {label}far {reference / PS:.1f} ps, limit {(1 + PUSHOUT) * reference / PS:.1f} ps, "
              f"pass point {describe(at_pass)}, fail point {describe(at_fail)}")


def agrees(measured, listed, tolerance):
    return abs(measured - listed) <= tolerance * abs(listed)


# Run the shared decks once


@pytest.fixture(scope="module")
def library():
    return read_liberty()


@pytest.fixture(scope="module")
def workspace(tmp_path_factory):
    return tmp_path_factory.mktemp("crosscheck")


@pytest.fixture(scope="module")
def pin_currents(workspace):
    print("capacitance: AC analysis of D, CLK and CK at both rails")
    return simulate("capacitance.sp", {"vdd": CORNER.vdd, "frequency": FREQUENCY}, workspace / "capacitance", (FLOP, DRIVER))


@pytest.fixture(scope="module")
def leakage_run(workspace):
    print("leakage: operating points of Q low and Q high")
    return simulate("leakage.sp", {"vdd": CORNER.vdd}, workspace / "leakage")


# Check constraints


def constraint_run(kind, rising, listed, folder):
    """Run the six flops of a setup or hold check at the Liberty value."""
    vdd = CORNER.vdd
    ramp = SLEW / SLEW_SPAN
    after = vdd if rising else 0.0
    before = vdd - after
    sign = -1 if kind == "setup" else 1
    offsets = {
        "far": FAR_SETUP if kind == "setup" else FAR_HOLD,
        "pass": sign * (listed + PASS_MARGIN),
        "fail": sign * (listed - FAIL_MARGIN),
    }
    near = max(0.0, offsets["pass"], offsets["fail"])
    parameters = {
        "vdd": vdd,
        "clock_ramp": ramp,
        "data_ramp": ramp,
        "clock_at": CLOCK_AT,
        "stop": CLOCK_AT + near + 2 * ramp + SETTLE,
        "d_before": before,
        "d_after": after,
        "q_start": before if kind == "setup" else after,
        **offsets,
    }
    measures = simulate("constraint.sp", parameters, folder)
    expected = after if kind == "setup" else before
    return judge(measures, ("low", "high"), expected, vdd)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_of_d(library, workspace, edge):
    listed = constraint_value(library, "D", "setup_rising", edge, (SLEW, SLEW))
    print(f"setup of D {edge} at {SLEW / NS:g} ns slews: Liberty {listed / PS:.1f} ps, "
          f"checked at {(listed + PASS_MARGIN) / PS:.1f} ps (pass) and {(listed - FAIL_MARGIN) / PS:.1f} ps (fail)")
    passing, failing, report = constraint_run("setup", edge == "rise", listed, workspace / f"setup_{edge}")
    show(report)
    assert passing, f"setup of D {edge}: no clean capture {PASS_MARGIN / PS:g} ps above the Liberty value"
    assert failing, f"setup of D {edge}: still a clean capture {FAIL_MARGIN / PS:g} ps below the Liberty value"


def test_hold_of_d_rise(library, workspace):
    listed = constraint_value(library, "D", "hold_rising", "rise", (SLEW, SLEW))
    print(f"hold of D rise at {SLEW / NS:g} ns slews: Liberty {listed / PS:.1f} ps, "
          f"checked at {(listed + PASS_MARGIN) / PS:.1f} ps (pass) and {(listed - FAIL_MARGIN) / PS:.1f} ps (fail)")
    passing, failing, report = constraint_run("hold", True, listed, workspace / "hold_rise")
    show(report)
    assert passing, f"hold of D rise: no clean capture {PASS_MARGIN / PS:g} ps above the Liberty value"
    assert failing, f"hold of D rise: still a clean capture {FAIL_MARGIN / PS:g} ps below the Liberty value"


def pulse_run(listed, folder):
    """Run the three flops of a CLK high pulse check at the Liberty value."""
    ramp = SLEW / SLEW_SPAN
    parameters = {
        "vdd": CORNER.vdd,
        "clock_ramp": ramp,
        "clock_at": CLOCK_AT,
        "stop": CLOCK_AT + FAR_PULSE + 2 * ramp + SETTLE,
        "far": FAR_PULSE,
        "pass": listed + PASS_MARGIN,
        "fail": listed - FAIL_MARGIN,
    }
    measures = simulate("pulse.sp", parameters, folder)
    return judge(measures, (None,), CORNER.vdd, CORNER.vdd)


def test_min_pulse_width_clk_high(library, workspace):
    timing = single(library.cell(FLOP).pin("CLK").timings("CLK", "min_pulse_width"), "min_pulse_width timings of CLK")
    group = single(timing.all("rise_constraint"), "rise_constraint tables of the CLK pulse width")
    listed = table_value(library, group, SLEW / NS) * NS
    print(f"CLK high pulse at {SLEW / NS:g} ns slew: Liberty {listed / PS:.1f} ps, "
          f"checked at {(listed + PASS_MARGIN) / PS:.1f} ps (pass) and {(listed - FAIL_MARGIN) / PS:.1f} ps (fail)")
    passing, failing, report = pulse_run(listed, workspace / "pulse")
    show(report)
    assert passing, f"CLK high pulse: no clean capture {PASS_MARGIN / PS:g} ps above the Liberty value"
    assert failing, f"CLK high pulse: still a clean capture {FAIL_MARGIN / PS:g} ps below the Liberty value"


# Check pin capacitance


PINS = [(FLOP, "D", "d", ()), (FLOP, "CLK", "clk", ("CLKB",)), (DRIVER, "CK", "ck", ())]


@pytest.mark.parametrize("cell, pin, probe, opposite", PINS, ids=[pin for _, pin, _, _ in PINS])
def test_capacitance_by_ac(library, pin_currents, cell, pin, probe, opposite):
    listed = capacitance_value(library, cell, pin)
    rails = [-required(pin_currents, f"{probe}_{level}") / (2 * math.pi * FREQUENCY) for level in ("low", "high")]
    measured = sum(rails) / 2
    print(f"capacitance of {cell} {pin}: Liberty {listed / FF:.3f} fF, AC {measured / FF:.3f} fF "
          f"(low rail {rails[0] / FF:.3f} fF, high rail {rails[1] / FF:.3f} fF), "
          f"{100 * (measured / listed - 1):+.1f} % against {CAPACITANCE_AC_TOLERANCE:.0%}")
    assert agrees(measured, listed, CAPACITANCE_AC_TOLERANCE)


@pytest.mark.parametrize("cell, pin, probe, opposite", PINS, ids=[pin for _, pin, _, _ in PINS])
def test_capacitance_by_hand(library, cell, pin, probe, opposite):
    listed = capacitance_value(library, cell, pin)
    gate, wiring = hand_capacitance(netlist(cell), cell, pin, opposite)
    print(f"capacitance of {cell} {pin}: Liberty {listed / FF:.3f} fF, hand sum {(gate + wiring) / FF:.3f} fF "
          f"(gates {gate / FF:.3f} fF, wiring {wiring / FF:.3f} fF), "
          f"{100 * ((gate + wiring) / listed - 1):+.1f} % against {CAPACITANCE_HAND_TOLERANCE:.0%}")
    assert agrees(gate + wiring, listed, CAPACITANCE_HAND_TOLERANCE)


# Check leakage and energy


@pytest.mark.parametrize("level, when", [("low", "!CLK&D&!SE&!SI&!Q"), ("high", "!CLK&D&!SE&!SI&Q")])
def test_leakage(library, leakage_run, level, when):
    vdd = CORNER.vdd
    listed = leakage_value(library, when)
    q = required(leakage_run, f"q_{level}")
    if abs(q - (vdd if level == "high" else 0.0)) > SETTLED * vdd:
        raise CrosscheckError(f"the flop did not hold Q {level}: Q is at {q:.3f} V")
    supplied = -vdd * sum(required(leakage_run, f"{source}_{level}") for source in ("supply", "data", "clock_bar"))
    print(f"leakage when {when}: Liberty {listed / 1e-12:.3f} pW, operating point {supplied / 1e-12:.3f} pW, "
          f"{100 * (supplied / listed - 1):+.1f} % against {LEAKAGE_TOLERANCE:.0%}")
    assert agrees(supplied, listed, LEAKAGE_TOLERANCE)


def test_clk_to_q_rise_energy(library, workspace):
    vdd = CORNER.vdd
    listed = energy_value(library, ENERGY_SLEW, ENERGY_LOAD)
    ramp = ENERGY_SLEW / SLEW_SPAN
    parameters = {"vdd": vdd, "clock_ramp": ramp, "clock_at": 1 * NS, "load": ENERGY_LOAD, "stop": 3 * NS}
    measures = simulate("energy.sp", parameters, workspace / "energy")
    if measures["delay"] is None or measures["again"] is not None or required(measures, "final") < (1 - SETTLED) * vdd:
        raise CrosscheckError("Q did not make one clean rise at the clock edge")
    energy = -vdd * required(measures, "supply_charge") - ENERGY_LOAD * vdd**2
    print(f"CLK to Q rise energy at {ENERGY_SLEW / NS:g} ns and {ENERGY_LOAD / 1e-12:g} pF: "
          f"Liberty {listed / FF:.3f} fJ, transient {energy / FF:.3f} fJ (CLK to Q {measures['delay'] / PS:.1f} ps), "
          f"{100 * (energy / listed - 1):+.1f} % against {ENERGY_TOLERANCE:.0%}")
    assert agrees(energy, listed, ENERGY_TOLERANCE)


# Test the capture rules


def capture(delay, again=None, least=1.8, most=1.8, name="pass_low"):
    return {f"delay_{name}": delay, f"again_{name}": again, f"least_{name}": least, f"most_{name}": most}


def sides(far, passes, fails):
    measures = {}
    for side, at_pass, at_fail in zip(("low", "high"), passes, fails):
        measures |= capture(far, name=f"far_{side}")
        measures |= capture(at_pass, name=f"pass_{side}")
        measures |= capture(at_fail, name=f"fail_{side}")
    return measures


def test_clean_delay_limits():
    print("judge: settling band and second crossing")
    assert clean_delay(capture(200e-12, least=1.63), "pass_low", 1.8, 1.8) == 200e-12
    assert clean_delay(capture(200e-12, least=1.61), "pass_low", 1.8, 1.8) is None
    assert clean_delay(capture(200e-12, most=0.17, least=0.0), "pass_low", 0.0, 1.8) == 200e-12
    assert clean_delay(capture(200e-12, most=0.19, least=0.0), "pass_low", 0.0, 1.8) is None
    assert clean_delay(capture(200e-12, again=3e-9), "pass_low", 1.8, 1.8) is None
    assert clean_delay(capture(None), "pass_low", 1.8, 1.8) is None


def test_clean_delay_without_level():
    print("judge: no final level of Q")
    with pytest.raises(CrosscheckError, match="no final level of Q for pass_low"):
        clean_delay(capture(200e-12, least=None), "pass_low", 1.8, 1.8)


def test_judge_pushout_limit():
    print("judge: CLK to Q at and just past 10 % over the far capture")
    assert judge(sides(200e-12, (220e-12, 220e-12), (250e-12, 250e-12)), ("low", "high"), 1.8, 1.8)[:2] == (True, True)
    assert judge(sides(200e-12, (220.1e-12, 220e-12), (250e-12, 250e-12)), ("low", "high"), 1.8, 1.8)[:2] == (False, True)
    assert judge(sides(200e-12, (210e-12, 210e-12), (220e-12, 220e-12)), ("low", "high"), 1.8, 1.8)[:2] == (True, False)
    assert judge(sides(200e-12, (210e-12, 210e-12), (220.1e-12, 220e-12)), ("low", "high"), 1.8, 1.8)[:2] == (True, True)


def test_judge_worst_side_in_both_orders():
    print("judge: the worst side state decides, whichever it is")
    assert judge(sides(200e-12, (210e-12, 230e-12), (230e-12, 230e-12)), ("low", "high"), 1.8, 1.8)[0] is False
    assert judge(sides(200e-12, (230e-12, 210e-12), (230e-12, 230e-12)), ("low", "high"), 1.8, 1.8)[0] is False
    assert judge(sides(200e-12, (210e-12, 210e-12), (230e-12, 215e-12)), ("low", "high"), 1.8, 1.8)[1] is True
    assert judge(sides(200e-12, (210e-12, 210e-12), (215e-12, 230e-12)), ("low", "high"), 1.8, 1.8)[1] is True
    assert judge(sides(200e-12, (210e-12, 210e-12), (None, 215e-12)), ("low", "high"), 1.8, 1.8)[1] is True


def test_judge_refuses_unclean_reference():
    print("judge: no clean capture with the data far from the edge")
    with pytest.raises(CrosscheckError, match=r"far from the edge \(high\)"):
        judge(sides(200e-12, (210e-12, 210e-12), (230e-12, 230e-12)) | capture(None, name="far_high"), ("low", "high"), 1.8, 1.8)


def test_agreement_limits():
    print("agreement: just inside and just past the tolerance, on either side")
    assert agrees(1.099, 1.0, 0.1)
    assert agrees(0.901, 1.0, 0.1)
    assert not agrees(1.101, 1.0, 0.1)
    assert not agrees(0.899, 1.0, 0.1)
    assert not agrees(2.0, 1.0, 0.25)
    assert not agrees(0.5, 1.0, 0.25)


# Test the readers


def test_read_measures():
    print("measures: values and failed measures of an ngspice log")
    output = (CASES / "measures.txt").read_text()
    values = read_measures(output, ["delay_pass_low", "again_pass_low", "least_pass_low", "total"], "measures.txt")
    assert values == {"delay_pass_low": 2.366731e-10, "again_pass_low": None, "least_pass_low": 1.8, "total": None}
    assert required(values, "least_pass_low") == 1.8
    with pytest.raises(CrosscheckError, match="ngspice could not measure total"):
        required(values, "total")


@pytest.mark.parametrize(
    "name, measure, message",
    [
        ("measures.txt", "most_pass_low", "measures.txt: ngspice printed no result for most_pass_low"),
        ("garbled.txt", "delay_pass_low", "garbled.txt: ngspice printed '2.36e-1O' for delay_pass_low"),
        ("garbled.txt", "least_pass_low", "garbled.txt: ngspice printed 'nan' for least_pass_low"),
    ],
)
def test_read_measures_refuses(name, measure, message):
    print(f"measures: {name} {measure}")
    with pytest.raises(CrosscheckError) as error:
        read_measures((CASES / name).read_text(), [measure], name)
    assert str(error.value) == message


def test_measure_names_of_templates():
    print("measures: names in every deck template")
    assert measure_names((CASES / "energy.sp").read_text()) == ["supply_charge", "delay", "again", "final"]
    assert len(measure_names((CASES / "constraint.sp").read_text())) == 24
    with pytest.raises(CrosscheckError, match="measures nothing"):
        measure_names("* no measures\n.end\n")


def test_simulate_refuses_broken_deck(tmp_path):
    print("simulate: a deck that ngspice cannot run")
    with pytest.raises(CrosscheckError, match="broken.sp: ngspice exited with status 1"):
        simulate("broken.sp", {"vdd": 1.8}, tmp_path, cells=())


def test_missing_netlist(tmp_path, monkeypatch):
    print("simulate: no extracted netlist")
    monkeypatch.setitem(globals(), "EXTRACTED", tmp_path)
    with pytest.raises(CrosscheckError, match="no extracted netlist busk_clkdrv.spice; run signoff extract"):
        simulate("capacitance.sp", {"vdd": 1.8, "frequency": FREQUENCY}, tmp_path, (DRIVER,))


def test_missing_liberty():
    print("liberty: no file")
    with pytest.raises(libread.LibertyError, match="absent.lib: cannot read"):
        read_liberty(CASES / "absent.lib")


def test_liberty_units():
    print("liberty: units other than those the checks read in")
    with pytest.raises(CrosscheckError, match=r"units.lib: time_unit is '1ps', not 1ns"):
        read_liberty(CASES / "units.lib")


def test_liberty_point_off_the_grid(library):
    print("liberty: a point that is not on the table's grid")
    with pytest.raises(CrosscheckError, match="related_pin_transition has no point 0.05"):
        constraint_value(library, "D", "setup_rising", "rise", (0.05 * NS, SLEW))
    with pytest.raises(CrosscheckError, match="0 hold_falling timings of D"):
        constraint_value(library, "D", "hold_falling", "rise", (SLEW, SLEW))


# Routed skew of the block


def routed_skew(folder, facts_path=BLOCK_FACTS):
    """OpenSTA's routed skews of the block beside ngspice's, in seconds, by edge."""
    if not Path(facts_path).exists():
        raise CrosscheckError(f"no {Path(facts_path).name}; run make block")
    facts = block.read_facts(Path(facts_path).read_text())
    timed = {skew.edge: skew.picoseconds * PS for skew in block.skews(facts)}
    for net in ("CLK", "CLKB"):
        if net not in facts.capacitance:
            raise CrosscheckError(f"{Path(facts_path).name} gives no capacitance of {net}")

    # Drive the extracted driver into the routed loads
    parameters = {
        "vdd": CORNER.vdd,
        "ck_ramp": SKEW_CK_SLEW / SLEW_SPAN,
        "rise_at": 1 * NS,
        "fall_at": 3 * NS,
        "stop": 5 * NS,
        "clk_load": facts.capacitance["CLK"],
        "clkb_load": facts.capacitance["CLKB"],
    }
    measures = simulate("skew.sp", parameters, folder, cells=(DRIVER,))
    simulated = {
        "rise": required(measures, "clkb_fall") - required(measures, "clk_rise"),
        "fall": required(measures, "clkb_rise") - required(measures, "clk_fall"),
    }
    return timed, simulated


def test_routed_skew(tmp_path):
    timed, simulated = routed_skew(tmp_path)
    for edge in ("rise", "fall"):
        print(f"routed {edge} skew: OpenSTA {timed[edge] / PS:+.1f} ps, ngspice {simulated[edge] / PS:+.1f} ps")
    for edge in ("rise", "fall"):
        assert abs(simulated[edge] - timed[edge]) <= SKEW_TOLERANCE, edge


def test_routed_skew_needs_facts(tmp_path):
    with pytest.raises(CrosscheckError, match="no missing.txt; run make block"):
        routed_skew(tmp_path, tmp_path / "missing.txt")


def test_routed_skew_needs_capacitance(tmp_path):
    case = Path(__file__).resolve().parent / "cases" / "block" / "facts.txt"
    text = "\n".join(line for line in case.read_text().splitlines() if not line.startswith("netcap CLKB"))
    (tmp_path / "facts.txt").write_text(text + "\n")
    with pytest.raises(CrosscheckError, match="gives no capacitance of CLKB"):
        routed_skew(tmp_path / "run", tmp_path / "facts.txt")

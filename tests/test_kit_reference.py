"""Kit reference: checks of the figures, report tables and the CI rerun."""

import time
from pathlib import Path

import pytest

from busk import kit_reference
from busk.kit_reference import CheckError, ReportError

CASES = Path(__file__).parent / "cases" / "kit_reference"
REPOSITORY = Path(__file__).resolve().parents[1]
PS = 1e-12
TT = "lay_tt_025C_1v80"


# Rerun of one point in CI


def test_rerun_of_the_kit_clock_energy_matches_the_report():
    reported = kit_reference.reported_kit_energy()
    print(f"rerun: the report gives {reported * 1e15:.2f} fJ for sdfxtp_1 at {TT}, data held")
    started = time.monotonic()
    measured = kit_reference.rerun_kit_energy(REPOSITORY / "build", TT)
    drift = kit_reference.compare_rerun(reported, measured)
    print(f"rerun: {measured * 1e15:.2f} fJ, {drift:+.2%}, in {time.monotonic() - started:.1f} s")


@pytest.mark.parametrize(
    "measured, passes",
    [(50.99, True), (51.01, False), (49.01, True), (48.99, False)],
)
def test_rerun_tolerance_is_two_percent(measured, passes):
    print(f"rerun: {measured} fJ against 50 fJ")
    if passes:
        kit_reference.compare_rerun(50e-15, measured * 1e-15)
    else:
        with pytest.raises(CheckError, match="past 2%"):
            kit_reference.compare_rerun(50e-15, measured * 1e-15)


def test_rerun_refuses_a_report_of_no_energy():
    print("rerun: a report of 0 fJ")
    with pytest.raises(CheckError, match="no energy"):
        kit_reference.compare_rerun(0.0, 50e-15)


# Report tables


def test_a_figure_is_read_from_its_section_row_and_column():
    print("report: report.rst")
    text = (CASES / "report.rst").read_text()
    assert kit_reference.read_figure(text, TT, kit_reference.KIT_ENERGY_ROW, "sdfxtp_1") == 48.6
    assert kit_reference.read_figure(text, "lay_ss_100C_1v60", kit_reference.KIT_ENERGY_ROW, "busk_sdff_1") == 23.0
    assert kit_reference.reported_kit_energy(CASES / "report.rst") == pytest.approx(48.6e-15)


def test_written_tables_read_back():
    print("report: a table written and read again")
    rows = [("First row (ps)", "1", "2"), ("Second, longer row (fF)", "none", "3.25")]
    text = "\n".join(["Title", "-----", "", *kit_reference.simple_table(("Figure", "a", "b"), rows), ""])
    table = kit_reference.read_table(text, "Title")
    assert table["Second, longer row (fF)"] == {"Figure": "Second, longer row (fF)", "a": "none", "b": "3.25"}
    assert kit_reference.read_figure(text, "Title", "First row (ps)", "b") == 2.0


@pytest.mark.parametrize(
    "case, section, row, column, message",
    [
        ("report.rst", "lay_ff_n40C_1v95", kit_reference.KIT_ENERGY_ROW, "sdfxtp_1", "no section lay_ff_n40C_1v95"),
        ("report.rst", TT, "Clock energy per cycle, data lost (fJ)", "sdfxtp_1", "no row"),
        ("report.rst", TT, kit_reference.KIT_ENERGY_ROW, "nokit", "no column 'nokit'"),
        ("report.rst", TT, "Capacitance of CLKB (fF)", "sdfxtp_1", "holds 'none', not a number"),
        ("report_word.rst", TT, kit_reference.KIT_ENERGY_ROW, "sdfxtp_1", "holds '48.6fJ', not a number"),
        ("report_border.rst", TT, kit_reference.KIT_ENERGY_ROW, "sdfxtp_1", "no whole table"),
        ("report_cut.rst", TT, kit_reference.KIT_ENERGY_ROW, "sdfxtp_1", "no whole table"),
        ("report_twice.rst", TT, kit_reference.KIT_ENERGY_ROW, "sdfxtp_1", "has no label of its own"),
    ],
)
def test_a_missing_or_garbled_report_fails(case, section, row, column, message):
    print(f"report: {case}, {section}, {row}, {column}")
    with pytest.raises(ReportError, match=message):
        kit_reference.read_figure((CASES / case).read_text(), section, row, column)


def test_a_missing_report_fails(tmp_path):
    print("report: no file")
    with pytest.raises(ReportError, match="No such file"):
        kit_reference.reported_kit_energy(tmp_path / "kit_reference.rst")


# Fixed-step check of the setup search


def threshold(value):
    return lambda point: point >= value - 1e-18


def test_steps_find_the_first_passing_point():
    print("steps: constraint at 212 ps, grid of 5 ps around 210 ps")
    assert kit_reference.stepped_search(threshold(212 * PS), 210 * PS, 5 * PS, 10) == pytest.approx((215 * PS, 210 * PS))


def test_steps_lie_on_whole_steps_whatever_the_centre():
    print("steps: constraint at 212 ps, grid of 5 ps around 211.4 ps")
    assert kit_reference.stepped_search(threshold(212 * PS), 211.4 * PS, 5 * PS, 10) == pytest.approx((215 * PS, 210 * PS))


def test_steps_below_or_above_the_window():
    print("steps: a constraint below the window, and one above it")
    value, below = kit_reference.stepped_search(threshold(100 * PS), 210 * PS, 5 * PS, 10)
    assert value == pytest.approx(160 * PS) and below is None
    with pytest.raises(CheckError, match="no step from 160 to 260 ps passes"):
        kit_reference.stepped_search(threshold(261 * PS), 210 * PS, 5 * PS, 10)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stepped_side_is_the_greatest_in_either_order(order):
    print(f"steps: two side states, order {order}")
    results = dict(list({"SE low, SI low": (160 * PS, None), "SE low, SI high": (215 * PS, 210 * PS)}.items())[::order])
    assert kit_reference.worst_stepped(results) == pytest.approx((215 * PS, 210 * PS))
    results = dict(list({"a": (190 * PS, 185 * PS), "b": (215 * PS, 210 * PS)}.items())[::order])
    assert kit_reference.worst_stepped(results) == pytest.approx((215 * PS, 210 * PS))


def test_worst_stepped_side_needs_a_failing_step():
    print("steps: every side passes at the first step")
    with pytest.raises(CheckError, match="window holds no failing step"):
        kit_reference.worst_stepped({"a": (160 * PS, None), "b": (160 * PS, None)})


@pytest.mark.parametrize(
    "stepped, passes",
    [(215.99, True), (216.01, False), (204.01, True), (203.99, False)],
)
def test_setup_agreement_is_one_step_plus_the_resolution(stepped, passes):
    print(f"steps: stepped {stepped} ps against searched 210 ps")
    if passes:
        kit_reference.compare_setup(210 * PS, stepped * PS, 5 * PS, 1 * PS)
    else:
        with pytest.raises(CheckError, match="more than one 5 ps step plus the 1 ps resolution"):
            kit_reference.compare_setup(210 * PS, stepped * PS, 5 * PS, 1 * PS)


# Energy against C VDD^2


@pytest.mark.parametrize("ratio, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_energy_agreement_tolerance(ratio, passes):
    print(f"energy: {ratio} times C VDD^2")
    capacitance, vdd = 9e-15, 1.8
    energy = ratio * capacitance * vdd**2
    if passes:
        assert kit_reference.compare_energy(energy, capacitance, vdd, kit_reference.ENERGY_TOLERANCE) == pytest.approx(ratio)
    else:
        with pytest.raises(CheckError, match="outside 1 plus or minus 0.1"):
            kit_reference.compare_energy(energy, capacitance, vdd, kit_reference.ENERGY_TOLERANCE)


def test_energy_agreement_refuses_no_capacitance():
    print("energy: a capacitance of zero")
    with pytest.raises(CheckError, match="must be positive"):
        kit_reference.compare_energy(27e-15, 0.0, 1.8, kit_reference.ENERGY_TOLERANCE)


# Verdicts


@pytest.mark.parametrize("value, word", [(419.9, "pass"), (420.0, "pass"), (420.1, "miss")])
def test_verdict_against_the_target(value, word):
    print(f"verdict: {value} ps against at most 420 ps")
    assert kit_reference.verdict(value * PS, 420 * PS) == word


def test_mean_pin_capacitance_of_rise_and_fall():
    print("capacitance: rise 4 fF, fall 5 fF")
    pins = {("CLK", kit_reference.SLEW): {"rise": {"capacitance": 4e-15}, "fall": {"capacitance": 5e-15}}}
    assert kit_reference.capacitance(pins, "CLK") == pytest.approx(4.5e-15)

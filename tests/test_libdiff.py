"""Liberty comparison tests."""

import math
from pathlib import Path

import pytest

from busk import libdiff, libread

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "libdiff"
BASE = CASES / "base.lib"
TYPICAL = REPOSITORY / "lib" / "busk__tt_025C_1v80.lib"

DELAY = "combinational Y cell_rise"
ENERGY = "internal_power A rise_power"
CAPACITANCE = "pin capacitance"


def variant(old, new, name="after.lib", text=None):
    # Edit the base library in memory
    text = BASE.read_text() if text is None else text
    assert old in text, old
    return libread.parse(text.replace(old, new), name)


def base(name="before.lib"):
    return libread.parse(BASE.read_text(), name)


def row_of(rows, kind):
    (row,) = [row for row in rows if row.kind == kind]
    print(f"  {row}")
    return row


# Limits


@pytest.mark.parametrize(
    "old, new, kind, beyond",
    [
        # 1 % of 0.02 ns is 0.2 ps, so the 0.5 ps floor applies
        ('"0.02, 0.1"', '"0.02049, 0.1"', DELAY, 0),
        ('"0.02, 0.1"', '"0.02051, 0.1"', DELAY, 1),
        # 1 % of 0.2 ns is 2 ps, well above the floor
        ('"0.15, 0.2"', '"0.15, 0.20198"', DELAY, 0),
        ('"0.15, 0.2"', '"0.15, 0.20202"', DELAY, 1),
        # Capacitance and energy have no floor
        ("capacitance : 0.004;", "capacitance : 0.0040396;", CAPACITANCE, 0),
        ("capacitance : 0.004;", "capacitance : 0.0040404;", CAPACITANCE, 1),
        ('"0.01, 0.0"', '"0.010099, 0.0"', ENERGY, 0),
        ('"0.01, 0.0"', '"0.010101, 0.0"', ENERGY, 1),
    ],
)
def test_limits(old, new, kind, beyond):
    print(f"limit: {kind} {old} to {new}, {beyond} beyond")
    rows = libdiff.compare(base(), variant(old, new))
    assert row_of(rows, kind).beyond == beyond
    assert sum(row.beyond for row in rows) == beyond
    assert all(not row.difference for row in rows)


def test_time_in_picoseconds():
    print("limit: a library in ps takes the floor as 0.5 of its units")
    text = BASE.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    before = variant('"0.02, 0.1"', '"20, 100"', "before.lib", text)
    rows = libdiff.compare(before, variant('"0.02, 0.1"', '"20.49, 100"', text=text))
    assert row_of(rows, DELAY).beyond == 0
    rows = libdiff.compare(before, variant('"0.02, 0.1"', '"20.51, 100"', text=text))
    row = row_of(rows, DELAY)
    assert row.beyond == 1
    assert row.largest == pytest.approx(0.00051)


# Largest deviation


@pytest.mark.parametrize(
    "new, position, largest, relative",
    [
        ('"0.0204, 0.1", "0.15, 0.2001"', "[0, 0]", 0.0004, 0.02),
        ('"0.0201, 0.1", "0.15, 0.2015"', "[1, 1]", 0.0015, 0.0075),
    ],
)
def test_largest(new, position, largest, relative):
    print(f"largest: {new} at {position}")
    rows = libdiff.compare(base(), variant('"0.02, 0.1", "0.15, 0.2"', new))
    row = row_of(rows, DELAY)
    assert row.position == position
    assert row.largest == pytest.approx(largest)
    assert row.relative == pytest.approx(relative)
    assert row.entries == 4 and row.within
    assert f"largest +{largest:.4g} ns ({100 * relative:.2f} %) at {position}, within" in str(row)


# Zero before


def test_zero_to_zero():
    print("zero: an energy of 0 stays 0")
    row = row_of(libdiff.compare(base(), base("after.lib")), ENERGY)
    assert row.beyond == 0 and row.within


def test_zero_to_nonzero():
    print("zero: an energy of 0 becomes 1e-6")
    row = row_of(libdiff.compare(base(), variant('"0.01, 0.0"', '"0.01, 0.000001"')), ENERGY)
    assert row.beyond == 1
    assert math.isinf(row.relative)
    assert row.position == "[1]"
    assert "(from 0) at [1], 1 beyond" in str(row)


def test_zero_delay_keeps_floor():
    print("zero: a delay of 0 may move by 0.5 ps")
    before = variant('"0.02, 0.1"', '"0.0, 0.1"', "before.lib")
    assert row_of(libdiff.compare(before, variant('"0.02, 0.1"', '"0.0004, 0.1"')), DELAY).beyond == 0
    assert row_of(libdiff.compare(before, variant('"0.02, 0.1"', '"0.0006, 0.1"')), DELAY).beyond == 1


# Differences in content


REMOVALS = {
    ENERGY: '        rise_power ("energy_2") { values ("0.01, 0.0"); }\n',
    "pin B": '    pin ("B") { direction : input; capacitance : 0.002; }\n',
    'leakage_power when "!A"': '    leakage_power () { value : 0.03; when : "!A"; }\n',
}


@pytest.mark.parametrize("kind", REMOVALS)
@pytest.mark.parametrize("lacking", ["after", "before"])
def test_missing(kind, lacking):
    print(f"missing: {kind} lacking in {lacking}")
    whole = base("whole.lib")
    cut = variant(REMOVALS[kind], "", "cut.lib")
    rows = libdiff.compare(whole, cut) if lacking == "after" else libdiff.compare(cut, whole)
    row = row_of(rows, kind)
    assert row.difference.startswith("only in whole.lib")
    assert not row.within
    assert [other for other in rows if not other.within] == [row]
    assert "1 difference in content" in libdiff.summary(rows)


def test_other_indices():
    print("missing: a delay table over another load index")
    rows = libdiff.compare(base(), variant('index_2 ("0.001, 0.05")', 'index_2 ("0.001, 0.06")'))
    row = row_of(rows, DELAY)
    assert row.difference == "index_2 differs between before.lib and after.lib"
    assert not row.within


def test_other_time_unit():
    print("missing: a change of time unit is flagged")
    rows = libdiff.compare(base(), variant('time_unit : "1ns"', 'time_unit : "100ps"'))
    assert not row_of(rows, "time_unit").within


# Command line


@pytest.mark.parametrize(
    "name, reason",
    [
        ("none.lib", "cannot read: No such file or directory"),
        ("truncated.lib", "unbalanced braces, pin (A) is not closed"),
        ("no_cell.lib", "holds no cell"),
    ],
)
@pytest.mark.parametrize("position", [0, 1])
def test_unreadable(capsys, name, reason, position):
    print(f"command: {name} as file {position + 1}")
    paths = [str(BASE), str(BASE)]
    paths[position] = str(CASES / name)
    assert libdiff.main(paths) == 2
    captured = capsys.readouterr()
    print(captured.err, end="")
    assert captured.err.startswith(f"libdiff: {CASES / name}")
    assert captured.err.rstrip().endswith(reason)
    assert captured.err.count("\n") == 1
    assert "figures" not in captured.out


def test_beyond_exits_one(capsys, tmp_path):
    print("command: one delay 1.01 % off")
    capsys.readouterr()
    after = tmp_path / "after.lib"
    after.write_text(BASE.read_text().replace('"0.15, 0.2"', '"0.15, 0.20202"'))
    assert libdiff.main([str(BASE), str(after)]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[:2] == [f"libdiff: read {BASE}", f"libdiff: read {after}"]
    assert lines[-1] == "libdiff: 14 figures, 1 beyond 1 % or 0.5 ps"


def test_typical_against_itself(capsys):
    print("command: the committed typical Liberty against itself")
    assert libdiff.main([str(TYPICAL), str(TYPICAL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines[-3:]))
    assert lines[-1].endswith("figures, all within 1 % or 0.5 ps")
    assert not any(line.endswith("beyond") for line in lines)
    rows = libdiff.compare(TYPICAL, TYPICAL)
    assert sum(row.beyond for row in rows) == 0
    assert {row.cell for row in rows} == {"busk_sdff_1", "busk_sdff_2", "busk_clkdrv", "busk_endcap"}

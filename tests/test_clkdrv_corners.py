"""Clock driver bench at the skewed corners."""

import importlib.util
import os
import stat
from pathlib import Path

import pytest

from busk.corners import Corner

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("clkdrv_corners", REPOSITORY / "benches" / "clkdrv_corners.py")
corners = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corners)

SLEW = {"name": "clk_rise_slew_tt", "figure": "clk_rise_slew", "max": 80, "at": {"ck_slew": [0.01, 1.5]}}
SKEW = {"name": "rise_skew_tt", "figure": "rise_skew", "min": -25, "max": 25, "at": {"ck_slew": [0.01, 1.5]}}
NAMES = {"clk_rise_slew", "rise_skew"}


# Read the limits
def test_limit_rows_are_the_typical_clkdrv_rows():
    print("clkdrv corners: typical rows of signoff/busk.toml")
    rows = {row["name"]: row for row in corners.limit_rows()}
    assert set(rows) == {f"{figure}_tt" for figure in (
        "clk_rise_slew", "clk_fall_slew", "clkb_rise_slew", "clkb_fall_slew", "rise_skew", "fall_skew")}
    assert rows["clk_rise_slew_tt"]["max"] == 80
    assert (rows["fall_skew_tt"]["min"], rows["fall_skew_tt"]["max"]) == (-25, 25)


# Judge at and just past each limit
@pytest.mark.parametrize(
    "row, value, held",
    [
        (SLEW, 80.0, True),
        (SLEW, 80.01, False),
        (SKEW, 25.0, True),
        (SKEW, 25.01, False),
        (SKEW, -25.0, True),
        (SKEW, -25.01, False),
    ],
)
def test_limit_edges(row, value, held):
    print(f"clkdrv corners: {row['figure']} at {value}")
    assert corners.judge(row, {0.01: value})[2] is held


# Pick the worst in both orders
@pytest.mark.parametrize("values", [{0.01: 60.0, 1.5: 85.0}, {0.01: 85.0, 1.5: 60.0}])
def test_worst_slew_either_order(values):
    print(f"clkdrv corners: worst of {values}")
    slew, value, held = corners.judge(SLEW, values)
    assert value == 85.0 and not held and values[slew] == 85.0


@pytest.mark.parametrize("values", [{0.01: 20.0, 1.5: -24.0}, {0.01: -24.0, 1.5: 20.0}])
def test_worst_skew_either_order(values):
    print(f"clkdrv corners: worst of {values}")
    assert corners.judge(SKEW, values)[1] == -24.0


def test_no_value_fails():
    with pytest.raises(corners.BenchError, match="has no value"):
        corners.judge(SLEW, {})


# Refuse missing or garbled ngspice output
@pytest.mark.parametrize(
    "text, message",
    [
        ("clk_rise_slew = 70.1\n", "printed no rise_skew"),
        ("clk_rise_slew = 70.1\nrise_skew = 7.0e\n", "not a number"),
        ("clk_rise_slew = 70.1\nrise_skew = nan\n", "is nan"),
        ("Error: measure rise_skew failed\nclk_rise_slew = 70.1\nrise_skew = 3\n", "ngspice reported an error"),
        ("", "printed no"),
    ],
)
def test_bad_output(text, message):
    print(f"clkdrv corners: output {text!r}")
    with pytest.raises(corners.BenchError, match=message):
        corners.read_figures(text, NAMES)


@pytest.mark.parametrize(
    "script, message",
    [
        ("echo 'clk_rise_slew = 70.1'", "printed no rise_skew"),
        ("echo 'clk_rise_slew = 70.1'; echo 'rise_skew = 3'; exit 1", "exited with status 1"),
    ],
)
def test_bad_ngspice_run(tmp_path, monkeypatch, script, message):
    print(f"clkdrv corners: ngspice that runs {script!r}")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    corner = Corner.parse("lay_sf_025C_1v80")
    with pytest.raises(corners.BenchError, match=message):
        corners.simulate(corner, tmp_path / "column.spice", 0.01, NAMES, tmp_path / "run", os.environ["PDK_ROOT"])


def test_deck_sets_the_corner_last():
    print("clkdrv corners: deck at sf")
    corner = Corner.parse("lay_sf_025C_1v80")
    text = corners.deck_text(corner, Path("column.spice"), 1.5, os.environ["PDK_ROOT"])
    lines = text.splitlines()
    assert lines[0] == "* Clock driver bench"
    assert lines[-3:] == [".param vdd=1.8", ".param ck_slew=1.5", ".end"]
    assert any(line.endswith("corners/sf.spice") for line in lines)
    assert ".temp 25" in lines and ".include column.spice" in lines

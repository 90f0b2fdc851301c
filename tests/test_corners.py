"""Corner name tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from busk.corners import Corner, CornerError, model_lines

KITS = Path(__file__).resolve().parent / "cases" / "corners" / "kits"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIBRARY = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def error_of(call, *arguments):
    with pytest.raises(CornerError) as error:
        call(*arguments)
    message = str(error.value)
    print("refused:", message)
    assert "\n" not in message
    return message


# Read and write names


@pytest.mark.parametrize(
    "name, general, process, temperature, vdd",
    [
        ("lay_tt_025C_1v80", "lay", "tt", 25.0, 1.80),
        ("sch_ss_100C_1v60", "sch", "ss", 100.0, 1.60),
        ("lay_ff_n40C_1v95", "lay", "ff", -40.0, 1.95),
        ("sch_sf_000C_1v05", "sch", "sf", 0.0, 1.05),
        ("lay_fs_999C_9v99", "lay", "fs", 999.0, 9.99),
        ("lay_tt_n99C_0v01", "lay", "tt", -99.0, 0.01),
    ],
)
def test_parse_and_round_trip(name, general, process, temperature, vdd):
    print("corner:", name)
    corner = Corner.parse(name)
    assert (corner.general, corner.process) == (general, process)
    assert corner.temperature == temperature and isinstance(corner.temperature, float)
    assert corner.vdd == pytest.approx(vdd, abs=1e-12) and isinstance(corner.vdd, float)
    assert corner.name == name
    assert corner.liberty_name == name.split("_", 1)[1]
    assert Corner.parse(corner.name) == corner


def test_written_from_values():
    print("corner: from values")
    assert Corner("lay", "tt", 25, 1.8).name == "lay_tt_025C_1v80"
    assert Corner("sch", "ss", 100, 1.6).liberty_name == "ss_100C_1v60"
    assert Corner("lay", "ff", -5, 1.95).name == "lay_ff_n05C_1v95"
    assert Corner("lay", "tt", 25, 1.8) == Corner.parse("lay_tt_025C_1v80")


def test_frozen():
    corner = Corner.parse("lay_tt_025C_1v80")
    with pytest.raises(AttributeError):
        corner.vdd = 1.6


@pytest.mark.parametrize(
    "name, message",
    [
        ("lay_tt_025C", "corner 'lay_tt_025C' has 3 positions, expected 4 (general_process_temperature_supply)"),
        ("lay_tt_025C_1v80_x", "corner 'lay_tt_025C_1v80_x' has 5 positions, expected 4 (general_process_temperature_supply)"),
        ("", "corner '' has 1 positions, expected 4 (general_process_temperature_supply)"),
        ("pex_tt_025C_1v80", "corner 'pex_tt_025C_1v80': general 'pex' is not one of sch, lay"),
        ("LAY_tt_025C_1v80", "corner 'LAY_tt_025C_1v80': general 'LAY' is not one of sch, lay"),
        ("lay_hh_025C_1v80", "corner 'lay_hh_025C_1v80': process 'hh' is not one of tt, ss, ff, sf, fs"),
        ("lay_tt_mm_025C", "corner 'lay_tt_mm_025C': temperature 'mm' is not three digits and C, or n, two digits and C (025C, n40C)"),
    ],
)
def test_parse_refuses_positions(name, message):
    assert error_of(Corner.parse, name) == message


@pytest.mark.parametrize("temperature", ["25C", "0025C", "1000C", "n4C", "n100C", "n00C", "-40C", "025c", "025", "025K", "\u0660\u0662\u0665C"])
def test_parse_refuses_temperature(temperature):
    name = f"lay_tt_{temperature}_1v80"
    message = f"corner '{name}': temperature '{temperature}' is not three digits and C, or n, two digits and C (025C, n40C)"
    assert error_of(Corner.parse, name) == message


@pytest.mark.parametrize("supply", ["1v8", "1v800", "10v00", "v80", "1.80", "1V80", "1v8x"])
def test_parse_refuses_supply(supply):
    name = f"lay_tt_025C_{supply}"
    assert error_of(Corner.parse, name) == f"corner '{name}': supply '{supply}' is not volts, v and two decimals (1v80)"


def test_parse_refuses_zero_supply():
    message = error_of(Corner.parse, "lay_tt_025C_0v00")
    assert message == "corner 'lay_tt_025C_0v00': vdd 0 V is not a value above 0 and below 10 with two decimals"


@pytest.mark.parametrize("name", [None, 25, b"lay_tt_025C_1v80"])
def test_parse_refuses_other_types(name):
    assert error_of(Corner.parse, name).startswith("corner name must be a string, not ")


@pytest.mark.parametrize(
    "values, message",
    [
        (("lay", "tt", -100, 1.8), "temperature -100 C is not a whole number from -99 to 999"),
        (("lay", "tt", 1000, 1.8), "temperature 1000 C is not a whole number from -99 to 999"),
        (("lay", "tt", 25.5, 1.8), "temperature 25.5 C is not a whole number from -99 to 999"),
        (("lay", "tt", float("nan"), 1.8), "temperature nan C is not a whole number from -99 to 999"),
        (("lay", "tt", 25, 1.805), "vdd 1.805 V is not a value above 0 and below 10 with two decimals"),
        (("lay", "tt", 25, 10.0), "vdd 10 V is not a value above 0 and below 10 with two decimals"),
        (("lay", "tt", 25, -1.8), "vdd -1.8 V is not a value above 0 and below 10 with two decimals"),
        (("lay", "tt", 25, float("inf")), "vdd inf V is not a value above 0 and below 10 with two decimals"),
        (("lay", "tt", "25", 1.8), "temperature must be a number, not '25'"),
        (("lay", "tt", 25, True), "vdd must be a number, not True"),
        (("lay", "xx", 25, 1.8), "process 'xx' is not one of tt, ss, ff, sf, fs"),
    ],
)
def test_values_refused(values, message):
    assert error_of(Corner, *values) == message


def test_error_is_a_value_error():
    assert issubclass(CornerError, ValueError)


# Load the models of a small kit


def test_model_lines_of_a_small_kit():
    print("models: tt and ss of the small case kit")
    folder = KITS / "small" / "libs.tech" / "combined"
    assert model_lines(Corner.parse("lay_tt_025C_1v80"), KITS, "small") == [
        ".param corner_factor=1",
        f".include {folder / 'models' / 'tt.spice'}",
        f".include {folder / 'models' / 'common.spice'}",
    ]
    assert model_lines(Corner.parse("sch_ss_100C_1v60"), str(KITS), "small") == [
        ".param corner_factor=1",
        f".include {folder / 'models' / 'ss.spice'}",
        f".include {folder / 'models' / 'common.spice'}",
    ]


def test_model_lines_relative_root(monkeypatch):
    monkeypatch.chdir(KITS.parent)
    lines = model_lines(Corner.parse("lay_tt_025C_1v80"), "kits", "small")
    assert lines[1] == f".include {KITS / 'small' / 'libs.tech' / 'combined' / 'models' / 'tt.spice'}"


@pytest.mark.parametrize(
    "pdk, process, message",
    [
        ("small", "ff", "{library} has no section ff"),
        ("unended", "tt", "{library}: section tt has no .endl"),
        ("stray", "tt", "{library}:5: section tt has a line that is neither .param nor .include: .lib models/common.spice tt"),
        ("lost", "tt", "{library}:5: section tt includes {folder}/models/fast.spice, which does not exist"),
        ("bare", "tt", "{library}: section tt includes no files"),
    ],
)
def test_model_lines_refuses_a_bad_library(pdk, process, message):
    folder = KITS / pdk / "libs.tech" / "combined"
    expected = message.format(library=folder / "sky130.lib.spice", folder=folder)
    assert error_of(model_lines, Corner(process=process, general="lay", temperature=25, vdd=1.8), KITS, pdk) == expected


def test_model_lines_refuses_a_missing_kit(tmp_path):
    corner = Corner.parse("lay_tt_025C_1v80")
    library = Path(PDK_ROOT) / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert error_of(model_lines, corner, PDK_ROOT, "nokit") == f"no model library {library}"
    assert error_of(model_lines, corner, tmp_path) == f"no model library {tmp_path}/sky130A/libs.tech/combined/sky130.lib.spice"
    assert error_of(model_lines, corner, "") == "PDK_ROOT is not set"
    assert error_of(model_lines, corner, None) == "PDK_ROOT is not set"


# Load the kit's models


def kit_section(process):
    # Read the section's own lines, with relative paths and without comments
    text = KIT_LIBRARY.read_text()
    body = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.MULTILINE | re.DOTALL)[1]
    return [line for line in body.splitlines() if line.strip() and not line.startswith("*")]


def test_kit_model_lines_differ_where_the_sections_differ():
    assert KIT_LIBRARY.is_file(), f"no model library {KIT_LIBRARY}"
    typical = model_lines(Corner.parse("lay_tt_025C_1v80"), PDK_ROOT)
    slow = model_lines(Corner.parse("lay_ss_100C_1v60"), PDK_ROOT)
    print(f"models: {len(typical)} lines at tt, {len(slow)} at ss")

    # Match the kit's sections line for line
    sections = kit_section("tt"), kit_section("ss")
    assert len(typical) == len(slow) == len(sections[0]) == len(sections[1])
    differ = [index for index, (first, second) in enumerate(zip(typical, slow)) if first != second]
    assert differ == [index for index, (first, second) in enumerate(zip(*sections)) if first != second]
    for index in differ:
        print(f"  {typical[index]}\n  {slow[index]}")
    assert [Path(typical[index].split()[1]).relative_to(KIT_LIBRARY.parent).as_posix() for index in differ] == [
        "continuous/parameters_fet_tt.spice",
        "corners/tt.spice",
        "corners/tt/specialized_cells.spice",
    ]

    # Include every file by its absolute path
    for line in typical + slow:
        keyword, argument = line.split(maxsplit=1)
        assert keyword in (".param", ".include"), line
        if keyword == ".include":
            assert Path(argument).is_absolute() and Path(argument).is_file(), line


def drain_current(corner, folder):
    deck = "\n".join(
        ["* nfet drain current"]
        + model_lines(corner, PDK_ROOT)
        + [
            f".temp {corner.temperature}",
            f"vd d 0 {corner.vdd}",
            f"vg g 0 {corner.vdd}",
            "xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            ".control",
            "op",
            "print -i(vd)",
            ".endc",
            ".end",
        ]
    )
    # Run in a folder of its own, because ngspice writes its model check there
    result = subprocess.run(["ngspice", "-b"], input=deck, cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"-i\(vd\) = (\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return float(found[1])


def test_ngspice_loads_the_kit_models(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    typical = drain_current(Corner.parse("lay_tt_025C_1v80"), tmp_path)
    slow = drain_current(Corner.parse("lay_ss_100C_1v60"), tmp_path)
    print(f"ngspice: nfet 0.42/0.15 on current {typical * 1e6:.1f} uA at tt, {slow * 1e6:.1f} uA at ss")
    assert 50e-6 < slow < typical < 500e-6

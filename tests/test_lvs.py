"""Per-slice LVS tests."""

import os
import shutil
import time
from pathlib import Path

import gdstk
import pytest

from busk import circuits, lvs
from busk.cli import load_library

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "lvs"
SDFF = "busk_sdff_1"
SDFF_PORTS = ["D", "SI", "SE", "CLK", "CLKB", "Q", "VPWR", "VGND"]


def case(name):
    return (CASES / name).read_text()


# Read netgen reports


def test_verdict_clean_match():
    print("verdict: clean match of busk_sdff_1")
    assert lvs.verdict(CASES / "match.out") == (True, "")


@pytest.mark.parametrize(
    "name, reason",
    [
        ("mismatch.out", "netlists do not match at nets CLK, CLKB"),
        ("property.out", "property errors: mn_out w 0.65 in the layout, 0.42 in the schematic"),
        ("pins.out", "pin mismatch: a_435_47# only in the layout, DE only in the schematic"),
        ("truncated.out", "netgen output has no final result"),
        ("ending.out", "netgen output ends without a verdict"),
        ("garbled.out", "unrecognised netgen result: Circ\ufffdts m#tch un"),
    ],
)
def test_verdict_failures(name, reason):
    print(f"verdict: {name}")
    assert lvs.verdict(CASES / name) == (False, reason)


def test_verdict_missing_file(tmp_path):
    print("verdict: no report")
    assert lvs.verdict(tmp_path / "comp.out") == (False, "no netgen output comp.out")


def test_verdict_cell_without_devices():
    # netgen leaves an empty cell unchecked, so the device counts decide
    print("verdict: end cap without devices")
    assert lvs.verdict(CASES / "empty.out", (0, 0)) == (True, "")
    assert lvs.verdict(CASES / "empty.out", (28, 0)) == (
        False,
        "netgen did not compare: 28 devices in the layout, 0 in the schematic",
    )
    assert lvs.verdict(CASES / "empty.out") == (False, "netgen did not compare a cell without devices")


def test_setup_problem():
    print("netgen log: setup that did not load")
    problem = lvs.setup_problem(case("setup_error.txt"))
    assert problem.startswith("Error busk_setup.tcl:4 (ignoring), couldn't read file")
    assert lvs.setup_problem(case("setup_clean.txt")) is None


# Reorder extracted ports


def test_reorder_ports():
    print("ports: magic order to schematic order")
    text = lvs.reorder_ports(case("extracted.spice"), SDFF, SDFF_PORTS)
    lines = text.splitlines()
    assert ".subckt busk_sdff_1 D SI SE CLK CLKB Q VPWR VGND" in lines
    assert "* Ports in schematic order. Magic wrote: D Q SI CLK CLKB SE VGND VPWR" in lines
    assert [line for line in lines if line.startswith("X")] == [
        line for line in case("extracted.spice").splitlines() if line.startswith("X")
    ]
    assert lvs.subckt_ports(text, SDFF) == SDFF_PORTS


def test_reorder_continued_line():
    print("ports: .subckt line continued with +")
    ports = ["CK", "CLK", "CLKB", "VPWR", "VGND"]
    text = lvs.reorder_ports(case("continued.spice"), "busk_clkdrv", ports)
    assert ".subckt busk_clkdrv CK CLK CLKB VPWR VGND" in text.splitlines()
    assert "+ CK VGND VPWR" not in text
    assert lvs.count_devices(text, "busk_clkdrv") == 2


@pytest.mark.parametrize(
    "name, message",
    [
        ("promoted.spice", "layout port a_2553_47# is not in the schematic"),
        ("missing_port.spice", "schematic port SE is missing from the layout"),
        ("split.spice", "layout port SI_uq0 is not in the schematic (SI is in unconnected parts)"),
        ("endcap.spice", "no subcircuit busk_sdff_1 in the extraction"),
    ],
)
def test_reorder_refuses(name, message):
    print(f"ports: {name}")
    with pytest.raises(lvs.PortError) as error:
        lvs.reorder_ports(case(name), SDFF, SDFF_PORTS)
    assert str(error.value) == message


def test_count_devices():
    assert lvs.count_devices(case("extracted.spice"), SDFF) == 7
    assert lvs.count_devices(case("endcap.spice"), "busk_endcap") == 0


# Take the cells from the library


def test_slices_are_the_row_cells():
    names = lvs.slices()
    print("slices:", " ".join(names))
    assert names == [circuits.cell_name(kind, drive) for kind, drive in load_library(REPOSITORY / "spec" / "library.toml")]
    assert SDFF in names and "busk_clkdrv" in names
    assert not any(name.endswith("_col16") for name in names)


def test_slices_of_another_library(tmp_path):
    library = tmp_path / "library.toml"
    library.write_text('[[cell]]\nkind = "clkdrv"\n')
    assert lvs.slices(library) == ["busk_clkdrv"]


# Fail the checks that cannot run


def executable(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/bash\n" + body + "\n")
    path.chmod(0o755)
    return path


@pytest.fixture
def dummy_build(tmp_path):
    # The fake tools never read the GDS, so any bytes will do
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "gds" / f"{SDFF}.gds").write_bytes(b"\0")
    return build


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", os.pathsep.join([str(folder), os.environ["PATH"]]))
    return folder


def run_one(build, out, cell=SDFF):
    results = lvs.run([cell], build, out)
    assert list(results) == [cell]
    return results[cell]


def failure(build, out, cell=SDFF):
    ok, line = run_one(build, out, cell)
    assert not ok
    prefix = f"{cell} [ LVS FAIL ] "
    assert line.startswith(prefix)
    return line[len(prefix) :]


def test_magic_not_on_path(dummy_build, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert failure(dummy_build, tmp_path / "lvs") == "magic is not on PATH"


def test_netgen_not_on_path(dummy_build, tmp_path, monkeypatch):
    folder = tmp_path / "only"
    executable(folder, "magic", "exit 0")
    monkeypatch.setenv("PATH", str(folder))
    assert failure(dummy_build, tmp_path / "lvs") == "netgen is not on PATH"


def test_wrong_kit(dummy_build, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert failure(dummy_build, tmp_path / "lvs") == "PDK is nokit, but the slices are drawn for sky130A"


def test_kit_not_installed(dummy_build, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    reason = failure(dummy_build, tmp_path / "lvs")
    assert reason == "sky130A is not installed under PDK_ROOT (libs.tech/magic/sky130A.magicrc is missing)"


def test_no_layout(tmp_path):
    assert failure(tmp_path / "build", tmp_path / "lvs") == f"no layout {tmp_path / 'build' / 'gds' / SDFF}.gds"


def test_not_a_slice(dummy_build, tmp_path):
    assert failure(dummy_build, tmp_path / "lvs", "busk_sdff_1_col16") == "busk_sdff_1_col16 is not a busk slice"


def test_magic_timeout(dummy_build, fake_tools, tmp_path, monkeypatch):
    # The wrapper's child must be stopped too, or the run would wait for it
    executable(fake_tools, "magic", "sleep 60\nexit 0")
    monkeypatch.setattr(lvs, "TIMEOUT", 1)
    start = time.monotonic()
    assert failure(dummy_build, tmp_path / "lvs") == "magic timed out after 1 s"
    assert time.monotonic() - start < 20


def test_magic_crash(dummy_build, fake_tools, tmp_path):
    executable(fake_tools, "magic", "bash -c 'kill -SEGV $$'\nexit $?")
    assert failure(dummy_build, tmp_path / "lvs") == "magic crashed (SIGSEGV)"


def test_magic_writes_nothing(dummy_build, fake_tools, tmp_path):
    executable(fake_tools, "magic", "exit 0")
    assert failure(dummy_build, tmp_path / "lvs") == f"magic wrote no {SDFF}.ext"


def test_magic_writes_no_spice(dummy_build, fake_tools, tmp_path):
    executable(fake_tools, "magic", f"touch {SDFF}.ext")
    assert failure(dummy_build, tmp_path / "lvs") == f"magic wrote no {SDFF}.spice"


def test_old_run_is_not_read(dummy_build, fake_tools, tmp_path):
    # Files of an earlier run must not stand in for a missing extraction
    old = tmp_path / "lvs" / SDFF
    old.mkdir(parents=True)
    (old / f"{SDFF}.ext").write_text("old\n")
    (old / f"{SDFF}.spice").write_text(case("extracted.spice"))
    (old / "comp.out").write_text(case("match.out"))
    executable(fake_tools, "magic", "exit 0")
    assert failure(dummy_build, tmp_path / "lvs") == f"magic wrote no {SDFF}.ext"
    assert not (old / "comp.out").exists()


def test_magic_script_error(dummy_build, fake_tools, tmp_path):
    executable(fake_tools, "magic", 'echo \'Error parsing "extract.tcl": invalid command name "gds"\'')
    assert failure(dummy_build, tmp_path / "lvs") == 'magic: Error parsing "extract.tcl": invalid command name "gds"'


def fake_extraction(fake_tools):
    executable(fake_tools, "magic", f"touch {SDFF}.ext\ncp {CASES / 'extracted.spice'} {SDFF}.spice")


def test_netgen_writes_nothing(dummy_build, fake_tools, tmp_path):
    fake_extraction(fake_tools)
    executable(fake_tools, "netgen", "echo 'LVS Done.'")
    assert failure(dummy_build, tmp_path / "lvs") == "no netgen output comp.out"


def test_netgen_crash(dummy_build, fake_tools, tmp_path):
    fake_extraction(fake_tools)
    executable(fake_tools, "netgen", f"cp {CASES / 'match.out'} comp.out\nbash -c 'kill -SEGV $$'\nexit $?")
    assert failure(dummy_build, tmp_path / "lvs") == "netgen crashed (SIGSEGV)"


def test_netgen_setup_error(dummy_build, fake_tools, tmp_path):
    # A clean report does not count when the setup did not load
    fake_extraction(fake_tools)
    executable(fake_tools, "netgen", f"cat {CASES / 'setup_error.txt'}\ncp {CASES / 'match.out'} comp.out")
    reason = failure(dummy_build, tmp_path / "lvs")
    assert reason.startswith("netgen setup: Error busk_setup.tcl:4 (ignoring)")


def test_netgen_unfinished(dummy_build, fake_tools, tmp_path):
    fake_extraction(fake_tools)
    executable(fake_tools, "netgen", f"cp {CASES / 'match.out'} comp.out")
    assert failure(dummy_build, tmp_path / "lvs") == "netgen did not finish the comparison"


def test_command_line_lines(tmp_path, capsys):
    # One line per slice and a summary, with no layout in the build
    code = lvs.main(["--build", str(tmp_path / "build"), "--out", str(tmp_path / "lvs")])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    names = lvs.slices()
    assert code == 1
    assert len(lines) == len(names) + 1
    for name, line in zip(names, lines):
        assert line.startswith(f"{name} [ LVS FAIL ] ")
    assert lines[-1].startswith(f"lvs: {len(names)} of {len(names)} slices fail ({', '.join(names)}), ")


# Run the real flow on a fresh build


@pytest.fixture(scope="module")
def fresh_build(library_build):
    # Read the session's build of the whole library, which holds both sdff drives
    print("build:", library_build.build)
    assert library_build.result.returncode == 0, library_build.result.stderr
    return library_build.build


def test_sdff_passes(fresh_build, tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    assert shutil.which("netgen"), "netgen is not on PATH"
    print(f"lvs: {SDFF} from a fresh build")
    start = time.monotonic()
    assert run_one(fresh_build, tmp_path / "lvs") == (True, f"{SDFF} [ LVS OK ]")
    print(f"lvs: {time.monotonic() - start:.1f} s")

    # Keep the script, the logs and both netlists
    folder = tmp_path / "lvs" / SDFF
    for name in ("extract.tcl", "magic.log", f"{SDFF}.ext", f"{SDFF}.spice", f"{SDFF}.cdl", "netgen.log", "comp.out"):
        assert (folder / name).is_file(), name
    script = (folder / "extract.tcl").read_text()
    assert "ext2spice hierarchy on" in script and "{CELL}" not in script and "{GDS}" not in script
    assert lvs.subckt_ports((folder / f"{SDFF}.spice").read_text(), SDFF) == SDFF_PORTS
    assert lvs.count_devices((folder / f"{SDFF}.cdl").read_text(), SDFF) == 28
    assert "Property errors" not in (folder / "comp.out").read_text()


def test_sdff_2_passes(fresh_build, tmp_path):
    print("lvs: busk_sdff_2 from a fresh build")
    assert run_one(fresh_build, tmp_path / "lvs", "busk_sdff_2") == (True, "busk_sdff_2 [ LVS OK ]")
    folder = tmp_path / "lvs" / "busk_sdff_2"
    assert lvs.count_devices((folder / "busk_sdff_2.cdl").read_text(), "busk_sdff_2") == 30
    assert "Property errors" not in (folder / "comp.out").read_text()


def copy_without_label(build, tmp_path, label):
    copy = tmp_path / "build"
    (copy / "gds").mkdir(parents=True)
    library = gdstk.read_gds(str(build / "gds" / f"{SDFF}.gds"))
    top = next(cell for cell in library.cells if cell.name == SDFF)
    labels = [item for item in top.labels if item.text == label]
    assert labels, f"no {label} label"
    top.remove(*labels)
    library.write_gds(str(copy / "gds" / f"{SDFF}.gds"))
    return copy


def test_sdff_lost_label(fresh_build, tmp_path):
    print(f"lvs: {SDFF} without its SE label")
    copy = copy_without_label(fresh_build, tmp_path, "SE")
    assert failure(copy, tmp_path / "lvs") == "schematic port SE is missing from the layout"


def test_sdff_property_error(fresh_build, tmp_path, monkeypatch):
    print(f"lvs: {SDFF} against a schematic with a narrower output nfet")
    monkeypatch.setattr(circuits, "OUT_NFET_WIDTH", 0.42)
    assert failure(fresh_build, tmp_path / "lvs") == "property errors: mn_out w 0.65 in the layout, 0.42 in the schematic"


def test_sdff_connection_error(fresh_build, tmp_path, monkeypatch):
    print(f"lvs: {SDFF} against a schematic with the master nfet gate on CLK")
    build = circuits.build

    def swapped(kind, drive=None):
        module = build(kind, drive)
        module.instances["mn_master_in"].connect("g", module.CLK)
        return module

    monkeypatch.setattr(circuits, "build", swapped)
    reason = failure(fresh_build, tmp_path / "lvs")
    print("reason:", reason)
    assert reason.startswith("netlists do not match"), reason

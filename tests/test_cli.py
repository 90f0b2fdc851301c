"""Command line tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]

TEMPLATE = REPOSITORY / "spec" / "template.toml"


def assert_refused(result, out, message=None, prefix=None):
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, lines
    if message is not None:
        assert lines[0] == message
    if prefix is not None:
        assert lines[0].startswith(prefix), lines[0]
    assert not out.exists() or not any(out.iterdir()), sorted(out.rglob("*"))


# Slice and drive

def test_unknown_slice(busk, tmp_path):
    out = tmp_path / "out"
    assert_refused(busk("--slice", "sdfx", "--out", out), out, "busk: unknown slice 'sdfx'")


def test_unknown_drive(busk, tmp_path):
    out = tmp_path / "out"
    assert_refused(busk("--slice", "sdff", "--drive", "4", "--out", out), out, "busk: sdff has no drive X4")


@pytest.mark.parametrize(
    "kind, drive, message",
    [
        ("sdff", "X3", "busk: sdff has no drive X3"),
        ("sdff", "x4", "busk: sdff has no drive X4"),
        ("sdff", "0", "busk: sdff has no drive X0"),
        ("clkdrv", "1", "busk: clkdrv has no drive X1"),
        ("sdff", "fast", "busk: bad drive 'fast', give a number such as 1 or X1"),
        ("sdff", "", "busk: bad drive '', give a number such as 1 or X1"),
    ],
)
def test_bad_drive(busk_inline, tmp_path, kind, drive, message):
    out = tmp_path / "out"
    assert_refused(busk_inline("--slice", kind, "--drive", drive, "--out", out), out, message)


def test_drive_without_slice(busk_inline, tmp_path):
    out = tmp_path / "out"
    assert_refused(busk_inline("--drive", "1", "--out", out), out, "busk: --drive needs --slice")


def test_views_of_one_slice(busk_inline, tmp_path):
    out = tmp_path / "out"
    assert_refused(busk_inline("--slice", "sdff", "--views", "--out", out), out, prefix="busk: --views ")


def test_unknown_option(busk_inline, tmp_path):
    out = tmp_path / "out"
    assert_refused(busk_inline("--sliec", "sdff", "--out", out), out, prefix="busk: unrecognized arguments")


def test_out_is_a_file(busk_inline, tmp_path):
    out = tmp_path / "out"
    out.write_text("keep\n")
    result = busk_inline("--slice", "sdff", "--out", out)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"busk: {out}: not a folder"]
    assert out.read_text() == "keep\n"


# Template

def garble_syntax(text):
    return text[: len(text) // 2] + "\n[tracks\n"


def garble_value(text):
    assert "bit_pitch = 2.72" in text
    return text.replace("bit_pitch = 2.72", 'bit_pitch = "wide"')


def garble_encoding(text):
    return text.replace("# busk", "# \xff busk", 1).encode("latin-1")


def write_garbled(tmp_path, garble):
    template = tmp_path / "template.toml"
    text = garble(TEMPLATE.read_text())
    if isinstance(text, bytes):
        template.write_bytes(text)
    else:
        template.write_text(text)
    return template


def test_garbled_template(busk, tmp_path):
    template = write_garbled(tmp_path, garble_syntax)
    out = tmp_path / "out"
    assert_refused(busk("--template", template, "--out", out), out, prefix=f"busk: {template}: not valid TOML")


@pytest.mark.parametrize("garble, reason", [(garble_value, "tracks.bit_pitch"), (garble_encoding, "not valid TOML")])
def test_bad_template(busk_inline, tmp_path, garble, reason):
    template = write_garbled(tmp_path, garble)
    out = tmp_path / "out"
    assert_refused(busk_inline("--template", template, "--out", out), out, prefix=f"busk: {template}: {reason}")


def test_missing_template(busk_inline, tmp_path):
    template = tmp_path / "nokit.toml"
    out = tmp_path / "out"
    assert_refused(busk_inline("--template", template, "--out", out), out, prefix=f"busk: {template}: ")


# Library

@pytest.mark.parametrize(
    "text, reason",
    [
        ('[[cell]]\nkind = "sdff"\ndrive = 1\n[[cell\n', "not valid TOML"),
        ("", "no [[cell]] tables"),
        ('cell = [1]\n', "cell 1: expected a table, got 1"),
        ('[[cell]]\nkind = "sdfx"\ndrive = 1\n', "cell 1: unknown slice 'sdfx'"),
        ('[[cell]]\nkind = "sdff"\ndrive = 4\n', "cell 1: sdff has no drive X4"),
        ('[[cell]]\nkind = "sdff"\n', "cell 1: sdff needs a drive (X1, X2)"),
        ('[[cell]]\nkind = "clkdrv"\ndrive = 1\n', "cell 1: clkdrv has no drive X1"),
        ('[[cell]]\nkind = "sdff"\ndrive = "1"\n', "cell 1: drive must be a whole number"),
        ('[[cell]]\nkind = "sdff"\ndrive = true\n', "cell 1: drive must be a whole number"),
        ('[[cell]]\ndrive = 1\n', "cell 1: kind must be a string"),
        ('[[cell]]\nkind = "sdff"\ndrive = 1\nfingers = 2\n', "cell 1: unknown key 'fingers'"),
        ('[[cell]]\nkind = "clkdrv"\n[[cell]]\nkind = "clkdrv"\n', "cell 2: busk_clkdrv is listed twice"),
        ('kit = "nokit"\n[[cell]]\nkind = "clkdrv"\n', "unknown key 'kit'"),
    ],
)
def test_bad_library(busk_inline, tmp_path, text, reason):
    library = tmp_path / "library.toml"
    library.write_text(text)
    out = tmp_path / "out"
    assert_refused(busk_inline("--library", library, "--out", out), out, prefix=f"busk: {library}: {reason}")


def test_bad_library_with_slice(busk_inline, tmp_path):
    library = tmp_path / "library.toml"
    library.write_text('[[cell]]\nkind = "sdfx"\n')
    out = tmp_path / "out"
    assert_refused(busk_inline("--library", library, "--slice", "clkdrv", "--out", out), out, prefix=f"busk: {library}: ")


def test_missing_library(busk_inline, tmp_path):
    library = tmp_path / "library.toml"
    out = tmp_path / "out"
    assert_refused(busk_inline("--library", library, "--out", out), out, prefix=f"busk: {library}: cannot read")


# Builds

def test_one_slice(clkdrv_build):
    out, result = clkdrv_build.out, clkdrv_build.result
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    for step in ("netlist", "sticks", "layout", "views", "write"):
        assert f"busk_clkdrv: {step}" in result.stdout.splitlines()
    files = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    assert files == [
        "cdl/busk.cdl",
        "gds/busk_clkdrv.gds",
        "lef/busk_clkdrv.lef",
        "sticks/busk_clkdrv.sticks",
        "svg/busk_clkdrv.svg",
        "verilog/busk_clkdrv.v",
    ]
    assert ".SUBCKT busk_clkdrv " in (out / "cdl" / "busk.cdl").read_text()


def test_one_slice_outside_the_repository(clkdrv_build):
    print("build: installed busk command in", clkdrv_build.out.parent)
    assert clkdrv_build.result.command.startswith(str(Path(sys.executable).parent / "busk") + " ")
    assert REPOSITORY not in clkdrv_build.out.parents
    assert not (clkdrv_build.out.parent / "spec").exists()


# Output folder

def test_out_under_a_file(busk_inline, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("keep\n")
    out = blocker / "out"
    result = busk_inline("--slice", "endcap", "--out", out)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"busk: {out}: cannot write the output folder: Not a directory"]
    assert result.stdout == ""
    assert blocker.read_text() == "keep\n"
    assert sorted(tmp_path.iterdir()) == [blocker]


def without_file_permission_override(arguments):
    # Drop the capabilities that let root write into any folder, so that a
    # folder's mode holds for this run as it does for other users
    return ["setpriv", "--bounding-set=-dac_override,-dac_read_search", "--inh-caps=-all", "--", *arguments]


@pytest.mark.parametrize("where", ["below", "itself"])
def test_out_in_a_read_only_folder(tmp_path, where):
    locked = tmp_path / "locked"
    locked.mkdir()
    (locked / "old.txt").write_text("keep\n")
    out = locked / "out" / "build" if where == "below" else locked
    print("build: --out", out, "with", locked, "read-only")
    locked.chmod(0o555)
    try:
        result = subprocess.run(
            without_file_permission_override([sys.executable, "-m", "busk", "--slice", "endcap", "--out", str(out)]),
            cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(REPOSITORY)), capture_output=True, text=True, timeout=300,
        )
    finally:
        locked.chmod(0o755)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"busk: {out}: cannot write the output folder: Permission denied"]
    assert result.stdout == ""
    assert sorted(path.name for path in locked.iterdir()) == ["old.txt"]


def test_probe_refuses_a_read_only_folder(tmp_path):
    print("probe: the permission override is dropped for the read-only tests")
    locked = tmp_path / "locked"
    locked.mkdir(mode=0o555)
    script = "import os, sys\ntry:\n    os.mkdir(sys.argv[1])\nexcept PermissionError:\n    sys.exit(3)\n"
    result = subprocess.run(without_file_permission_override([sys.executable, "-c", script, str(locked / "x")]), capture_output=True, text=True)
    assert result.returncode == 3, result.stderr


def test_views_copied(library_build):
    project, result = library_build.folder, library_build.result
    assert result.returncode == 0, result.stderr

    # Only the committed kinds of view are copied
    copied = sorted(
        str(path.relative_to(project))
        for folder in ("cdl", "sticks", "lef", "verilog")
        for path in (project / folder).iterdir()
    )
    assert copied == [
        "cdl/busk.cdl",
        "lef/busk_clkdrv.lef",
        "lef/busk_endcap.lef",
        "lef/busk_sdff_1.lef",
        "lef/busk_sdff_1_col16.lef",
        "lef/busk_sdff_2.lef",
        "lef/busk_sdff_2_col16.lef",
        "sticks/busk_clkdrv.sticks",
        "sticks/busk_endcap.sticks",
        "sticks/busk_sdff_1.sticks",
        "sticks/busk_sdff_2.sticks",
        "verilog/busk_clkdrv.v",
        "verilog/busk_endcap.v",
        "verilog/busk_sdff_1.v",
        "verilog/busk_sdff_1_col16.v",
        "verilog/busk_sdff_2.v",
        "verilog/busk_sdff_2_col16.v",
    ]
    assert not (project / "gds").exists()
    assert not (project / "svg").exists()
    for name in copied:
        assert (project / name).read_bytes() == (project / "build" / name).read_bytes()


# Atomic writes

def test_failed_write_keeps_old_file(tmp_path):
    from busk.cli import _replace, _write_text

    target = tmp_path / "view.lef"
    _write_text(target, "old\n")

    def fail(name):
        with open(name, "w") as file:
            file.write("half")
        raise RuntimeError("disk gone")

    with pytest.raises(RuntimeError):
        _replace(target, fail)
    assert target.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["view.lef"]

    _write_text(target, "new\n")
    assert target.read_text() == "new\n"
    assert [path.name for path in tmp_path.iterdir()] == ["view.lef"]

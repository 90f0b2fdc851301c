"""Generation benchmark tests."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from busk import bench_generate

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "bench_generate"
LIBRARY = REPOSITORY / "spec" / "library.toml"


# Median and table

def test_median_of_odd_count():
    assert bench_generate.median([3.0, 1.0, 2.0]) == 2.0


def test_median_of_even_count():
    assert bench_generate.median([4.0, 1.0, 3.0, 2.0]) == 2.5


def test_table_of_made_up_timings():
    with open(CASES / "timings.toml", "rb") as file:
        data = tomllib.load(file)
    rounds = [bench_generate.Round(entry["cells"], entry["total"]) for entry in data["round"]]
    lines = bench_generate.table(rounds, target=10.0)
    print("\n".join(lines))
    assert lines == (CASES / "table.txt").read_text().splitlines()


# Arguments

@pytest.mark.parametrize("rounds", ["0", "-1", "three"])
def test_bad_rounds(capsys, rounds):
    code = bench_generate.main(["--rounds", rounds])
    captured = capsys.readouterr()
    print(captured.err, end="")
    lines = captured.err.splitlines()
    assert code == 2
    assert len(lines) == 1, lines
    assert lines[0].startswith("bench-generate:"), lines[0]
    assert captured.out == ""


# Builds

def test_failed_build(capsys, monkeypatch, tmp_path):
    from busk import circuits

    def broken(kind, drive=None):
        raise circuits.CircuitError(f"no netlist for {kind}")

    # Break the netlist step, which every cell passes through first
    monkeypatch.setattr(circuits, "build", broken)
    monkeypatch.chdir(REPOSITORY)
    code = bench_generate.main(["--rounds", "3", "--out", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out, end="")
    print(captured.err, end="")
    lines = captured.err.splitlines()
    assert code == 1
    assert len(lines) == 1, lines
    assert lines[0].startswith("bench-generate: round 1 of 3 failed"), lines[0]
    assert "no netlist for sdff" in lines[0]
    assert len(list(tmp_path.iterdir())) == 1



def test_one_round_of_library(tmp_path):
    from busk.cli import load_columns, load_library
    from busk.circuits import cell_name

    # Run the module as make bench-generate does, with the repository importable
    command = [sys.executable, "-m", "busk.bench_generate", "--rounds", "1", "--out", str(tmp_path)]
    print("run:", " ".join(command[1:]))
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPOSITORY), environment.get("PYTHONPATH")]))
    result = subprocess.run(command, cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=900)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    assert result.returncode == 0, result.stderr

    # Check that the table names every cell and column, and the total
    lines = result.stdout.splitlines()
    header = next(number for number, line in enumerate(lines) if line.startswith("cell "))
    rows = [line.split()[0] for line in lines[header + 1 :]]
    expected = [cell_name(kind, drive) for kind, drive in load_library(LIBRARY)]
    expected += [column.name for column in load_columns(LIBRARY)]
    assert rows == expected + ["library"]
    assert len(list(tmp_path.glob("round1-*/gds/*.gds"))) == len(expected)

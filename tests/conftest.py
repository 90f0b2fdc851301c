"""Shared test fixtures."""

import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.fixture
def busk():
    def run(*arguments, cwd=REPOSITORY):
        # Run the command line as a user would, with the repository importable
        command = [sys.executable, "-m", "busk", *map(str, arguments)]
        print("run:", " ".join(command[2:]), "in", cwd)
        environment = dict(os.environ)
        environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPOSITORY), environment.get("PYTHONPATH")]))
        result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=900)
        print(result.stdout, end="")
        print(result.stderr, end="", file=sys.stderr)
        return result

    return run


@pytest.fixture
def busk_inline(capsys, monkeypatch):
    from busk.cli import main

    def run(*arguments, cwd=REPOSITORY):
        # Call the command line in this process, which saves the Hdl21 import
        monkeypatch.chdir(cwd)
        capsys.readouterr()
        code = main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        print(captured.out, end="")
        print(captured.err, end="", file=sys.stderr)
        return SimpleNamespace(returncode=code, stdout=captured.out, stderr=captured.err)

    return run


@pytest.fixture(scope="session")
def slice_cache():
    # Generate each slice once for the whole session, because the placement
    # search takes seconds
    from busk import circuits, generator, template

    kit_template = template.load()
    cache = {}

    def get(kind, drive):
        if (kind, drive) not in cache:
            module = circuits.build(kind, drive)
            print(f"generate {module.name}")
            cache[(kind, drive)] = (module, generator.generate(module, kit_template))
        return cache[(kind, drive)]

    return get

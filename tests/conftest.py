"""Shared test fixtures."""

import os
import shutil
import subprocess
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]

# Seconds that one run of the command line may take
TIMEOUT = 900


def command_line(arguments):
    # Run the command line as a user would, with the repository importable
    command = [sys.executable, "-m", "busk", *map(str, arguments)]
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPOSITORY), environment.get("PYTHONPATH")]))
    return command, environment


def report(result):
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


@pytest.fixture
def busk():
    def run(*arguments, cwd=REPOSITORY):
        command, environment = command_line(arguments)
        print("run:", " ".join(command[2:]), "in", cwd)
        return report(subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=TIMEOUT))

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


# Runs that tests read


class Background:
    """Commands run once, one after another, beside the tests, for the tests that read their results."""

    def __init__(self, name, steps, prepare=None):
        # steps(folder) gives each command as (arguments, cwd, environment)
        self.name = name
        self.steps = steps
        self.prepare = prepare
        self.folder = None
        self.process = None
        self.results = []
        self.stopped = False
        self.lock = threading.Lock()
        self.done = threading.Event()

    def set_up(self, tmp_path_factory):
        if self.folder is None:
            self.folder = tmp_path_factory.mktemp(self.name)
            if self.prepare:
                self.prepare(self.folder)

    def run(self):
        try:
            for arguments, cwd, environment in self.steps(self.folder):
                command = " ".join(map(str, arguments))
                with self.lock:
                    if self.stopped:
                        raise RuntimeError("the session ended first")
                    self.process = subprocess.Popen(arguments, cwd=cwd, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                try:
                    stdout, stderr = self.process.communicate(timeout=TIMEOUT)
                except subprocess.TimeoutExpired:
                    self.process.kill()
                    stdout, stderr = self.process.communicate()
                    stderr += f"\n{self.name}: stopped after {TIMEOUT} s"
                self.results.append(SimpleNamespace(command=f"{command} in {cwd}", returncode=self.process.returncode, stdout=stdout, stderr=stderr))
        except Exception as error:
            self.results.append(SimpleNamespace(command=self.name, returncode=None, stdout="", stderr=f"{self.name}: {error}\n"))
        finally:
            self.done.set()

    def wait(self, tmp_path_factory):
        # Run here if the session did not start it, as for a test picked by name
        if self.folder is None:
            self.set_up(tmp_path_factory)
            self.run()
        print(f"{self.name}: wait for the background run")
        self.done.wait()
        return self.results

    def stop(self):
        with self.lock:
            self.stopped = True
            if self.process is not None and self.process.poll() is None:
                self.process.kill()


def show(result):
    # Print one step of a background run as the test reads it
    print("ran:", result.command)
    return report(result)


def copy_inputs(folder):
    # Give the build its own package, spec and typical Liberty, so that
    # --views copies into this folder and not into the repository
    for name in ("busk", "spec", "lib"):
        shutil.copytree(REPOSITORY / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))


def copy_steps(folder):
    # Import the copy's package, which sends the views into the copy
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return [([sys.executable, "-m", "busk", "--out", "build", "--views"], folder, environment)]


def installed_steps(folder):
    # Run the installed command from a folder outside the repository, as a
    # new user would, with nothing on PYTHONPATH
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    command = Path(sys.executable).parent / "busk"
    return [([str(command), "--slice", "clkdrv", "--out", "out"], folder, environment)]


def strap_copy(folder):
    # Copy what a build and the per-slice LVS read, for tests/test_faults.py
    for name in ("busk", "spec", "magic", "netgen", "tests/faults", "cdl", "lib"):
        shutil.copytree(REPOSITORY / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))


def busk_step(arguments, cwd=REPOSITORY):
    command, environment = command_line(arguments)
    return command, cwd, environment


def strap_steps(copy):
    # Patch the copy, build each slice, draw the column GDS alone from the
    # slices' stick diagrams, then try the full build that the LEF writer refuses
    environment = dict(os.environ, PYTHONPATH=str(copy))
    steps = [(["patch", "-p1", "-i", str(REPOSITORY / "tests" / "faults" / "rail_strap.patch")], copy, environment)]
    for kind in ("sdff", "clkdrv", "endcap"):
        steps.append(([sys.executable, "-m", "busk", "--slice", kind, "--out", "build"], copy, environment))
    steps.append(([sys.executable, "tests/faults/column_layout.py", "--sticks", "build/sticks"], copy, environment))
    steps.append(([sys.executable, "-m", "busk", "--out", "full"], copy, environment))
    return steps


# In the order that the tests first read them
BACKGROUND = {
    "clkdrv_build": Background("clkdrv", installed_steps),
    "library_build": Background("library", copy_steps, prepare=copy_inputs),
    "strapped_copy": Background("strapped", strap_steps, prepare=strap_copy),
    "second_build": Background("second", lambda folder: [busk_step(["--out", folder / "build"])]),
}


def pytest_collection_modifyitems(session, config, items):
    # Run the tests that read a background run last, in their own order, so
    # that the runs go on beside every other test
    waiting = [item for item in items if BACKGROUND.keys() & set(getattr(item, "fixturenames", ()))]
    items[:] = [item for item in items if item not in waiting] + waiting


@pytest.fixture(scope="session", autouse=True)
def start_background(request, tmp_path_factory):
    # Run the background runs that the selected tests read one after another
    # beside the tests, and stop any still running when the session ends
    wanted = {name for item in request.session.items for name in getattr(item, "fixturenames", ()) if name in BACKGROUND}
    runs = [run for name, run in BACKGROUND.items() if name in wanted]
    for run in runs:
        run.set_up(tmp_path_factory)
        print(f"{run.name}: run in the background")
    worker = threading.Thread(target=lambda: [run.run() for run in runs], daemon=True)
    worker.start()
    yield
    for run in runs:
        run.stop()
    worker.join()


@pytest.fixture(scope="session")
def library_build(tmp_path_factory):
    """The whole library, built with --views in a folder that holds copies of busk/, spec/ and lib/."""
    (result,) = BACKGROUND["library_build"].wait(tmp_path_factory)
    show(result)
    folder = BACKGROUND["library_build"].folder
    return SimpleNamespace(folder=folder, build=folder / "build", result=result)


@pytest.fixture(scope="session")
def second_build(tmp_path_factory):
    """The whole library, built again from the repository."""
    (result,) = BACKGROUND["second_build"].wait(tmp_path_factory)
    show(result)
    return SimpleNamespace(build=BACKGROUND["second_build"].folder / "build", result=result)


@pytest.fixture(scope="session")
def clkdrv_build(tmp_path_factory):
    """busk_clkdrv alone, built by the installed busk command run from an empty folder outside the repository."""
    (result,) = BACKGROUND["clkdrv_build"].wait(tmp_path_factory)
    show(result)
    return SimpleNamespace(out=BACKGROUND["clkdrv_build"].folder / "out", result=result)


@pytest.fixture(scope="session")
def strapped_copy(tmp_path_factory):
    """A copy of the project with tests/faults/rail_strap.patch applied, and the results of its builds in order."""
    steps = BACKGROUND["strapped_copy"].wait(tmp_path_factory)
    return SimpleNamespace(copy=BACKGROUND["strapped_copy"].folder, steps=steps)

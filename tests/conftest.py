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


# Builds that several tests read


class SharedBuild:
    """One run of the command line, made once in the background for every test that reads it."""

    def __init__(self, name, arguments, inside=False, prepare=None):
        # The arguments are given the build's folder. The command runs in
        # that folder when inside is set, or else in the repository.
        self.name = name
        self.arguments = arguments
        self.inside = inside
        self.prepare = prepare
        self.folder = None
        self.command = None
        self.process = None
        self.result = None
        self.stopped = False
        self.lock = threading.Lock()
        self.done = threading.Event()

    def set_up(self, tmp_path_factory):
        if self.folder is None:
            self.folder = tmp_path_factory.mktemp(self.name)
            if self.prepare:
                self.prepare(self.folder)

    def run(self):
        command, environment = command_line(self.arguments(self.folder))
        cwd = self.folder if self.inside else REPOSITORY
        self.command = f"{' '.join(command[2:])} in {cwd}"
        try:
            with self.lock:
                if self.stopped:
                    raise RuntimeError("the session ended first")
                self.process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            try:
                stdout, stderr = self.process.communicate(timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                self.process.kill()
                stdout, stderr = self.process.communicate()
                stderr += f"\n{self.name}: stopped after {TIMEOUT} s"
            self.result = SimpleNamespace(returncode=self.process.returncode, stdout=stdout, stderr=stderr)
        except Exception as error:
            self.result = SimpleNamespace(returncode=None, stdout="", stderr=f"{self.name}: {error}\n")
        finally:
            self.done.set()

    def wait(self, tmp_path_factory):
        # Build here if no background run was started, as for a test picked by name
        if self.folder is None:
            self.set_up(tmp_path_factory)
            self.run()
        print(f"{self.name}: wait for busk {' '.join(map(str, self.arguments(self.folder)))}")
        self.done.wait()
        print(f"{self.name}: ran {self.command}")
        report(self.result)
        return SimpleNamespace(folder=self.folder, result=self.result)

    def stop(self):
        with self.lock:
            self.stopped = True
            if self.process is not None and self.process.poll() is None:
                self.process.kill()


def copy_inputs(folder):
    # Give the build its own spec and typical Liberty, so that --views copies
    # into this folder and not into the repository
    shutil.copytree(REPOSITORY / "spec", folder / "spec")
    shutil.copytree(REPOSITORY / "lib", folder / "lib")


SHARED = {
    "library_build": SharedBuild("library", lambda folder: ["--out", "build", "--views"], inside=True, prepare=copy_inputs),
    "clkdrv_build": SharedBuild("clkdrv", lambda folder: ["--slice", "clkdrv", "--out", folder / "out"]),
}


@pytest.fixture(scope="session", autouse=True)
def start_shared_builds(request, tmp_path_factory):
    # Run the shared builds that the selected tests read one after another
    # beside the tests, and stop any still running when the session ends
    wanted = sorted({name for item in request.session.items for name in getattr(item, "fixturenames", ()) if name in SHARED})
    builds = [SHARED[name] for name in wanted]
    for build in builds:
        build.set_up(tmp_path_factory)
        print(f"{build.name}: build in the background")
    worker = threading.Thread(target=lambda: [build.run() for build in builds], daemon=True)
    worker.start()
    yield
    for build in builds:
        build.stop()
    worker.join()


@pytest.fixture(scope="session")
def library_build(tmp_path_factory):
    """The whole library, built with --views in a folder that holds copies of spec/ and lib/."""
    shared = SHARED["library_build"].wait(tmp_path_factory)
    return SimpleNamespace(folder=shared.folder, build=shared.folder / "build", result=shared.result)


@pytest.fixture(scope="session")
def clkdrv_build(tmp_path_factory):
    """busk_clkdrv alone, built with --slice clkdrv into an empty folder."""
    shared = SHARED["clkdrv_build"].wait(tmp_path_factory)
    return SimpleNamespace(out=shared.folder / "out", result=shared.result)

"""Generation benchmark."""

import argparse
import contextlib
import importlib
import io
import os
import platform
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path
from statistics import median

# Target for one build of the whole library on the 8-core build machine
TARGET_SECONDS = 10.0

LIBRARY_ROW = "library"


class UsageError(ValueError):
    pass


class RoundError(RuntimeError):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


@dataclass
class Round:
    cells: dict
    total: float


def main(argv=None) -> int:
    try:
        arguments = _arguments(argv)
    except UsageError as error:
        print(f"bench-generate: {error}", file=sys.stderr, flush=True)
        return 2
    _say(f"python {platform.python_version()}, os.cpu_count() {os.cpu_count()}")

    # Import the generator here, so its import time stays out of the rounds
    start = time.perf_counter()
    try:
        cli = importlib.import_module("busk.cli")
    except Exception as error:
        print(f"bench-generate: cannot import busk.cli: {_one_line(error)}", file=sys.stderr, flush=True)
        return 1
    _say(f"import busk.cli: {time.perf_counter() - start:.2f} s, not counted in the rounds")

    # Build the library once per round
    rounds = []
    for number in range(1, arguments.rounds + 1):
        try:
            rounds.append(run_round(cli, number, arguments.rounds, arguments.out))
        except RoundError as error:
            print(f"bench-generate: {error}", file=sys.stderr, flush=True)
            return 1

    # Report the medians
    _say("")
    for line in table(rounds):
        _say(line)
    return 0


def _arguments(argv):
    parser = _Parser(prog="python -m busk.bench_generate", description="Time builds of the whole busk library.")
    parser.add_argument("--rounds", default="3", help="builds of the library (default %(default)s)")
    parser.add_argument("--out", help="folder that keeps each round's build (default: a temporary folder, removed)")
    arguments = parser.parse_args(argv)

    # Check the round count and the folder
    try:
        rounds = int(arguments.rounds)
    except ValueError:
        rounds = 0
    if rounds < 1:
        raise UsageError(f"bad --rounds '{arguments.rounds}', give a whole number of 1 or more")
    arguments.rounds = rounds
    if arguments.out is not None:
        arguments.out = Path(arguments.out)
        if arguments.out.exists() and not arguments.out.is_dir():
            raise UsageError(f"{arguments.out}: not a folder")
    return arguments


def run_round(cli, number: int, rounds: int, parent: Path | None = None) -> Round:
    # Make a fresh folder for the round
    if parent is not None:
        parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"round{number}-", dir=parent))
    label = f"round {number} of {rounds}"
    _say(f"{label}: build into {folder}")

    # Time each cell and column as cli builds it
    cells = {}
    stdout = sys.stdout

    def timed(build, name_of):
        def wrapper(item, *arguments, **keywords):
            start = time.perf_counter()
            build(item, *arguments, **keywords)
            seconds = time.perf_counter() - start
            cells[name_of(item)] = seconds
            print(f"{label}: {name_of(item)} {seconds:.2f} s", file=stdout, flush=True)

        return wrapper

    # Run cli.run itself, so a round builds exactly what python -m busk builds,
    # with cli's two build helpers wrapped for the round and put back after.
    # busk's step lines are held back from the report, and the last one names
    # the step that failed.
    steps = io.StringIO()
    try:
        with (
            _replaced(cli, "_build", timed(cli._build, lambda cell: cell.name)),
            _replaced(cli, "_build_column", timed(cli._build_column, lambda build: build.column.name)),
            contextlib.redirect_stdout(steps),
        ):
            start = time.perf_counter()
            cli.run(["--out", str(folder)])
            total = time.perf_counter() - start
    except Exception as error:
        last = steps.getvalue().strip().rpartition("\n")[2]
        where = f" after '{last}'" if last else ""
        raise RoundError(f"{label} failed{where}: {_one_line(error)}") from error
    finally:
        if parent is None:
            shutil.rmtree(folder, ignore_errors=True)

    _say(f"{label}: {LIBRARY_ROW} {total:.2f} s")
    return Round(cells, total)


@contextlib.contextmanager
def _replaced(module, name: str, replacement):
    original = getattr(module, name)
    setattr(module, name, replacement)
    try:
        yield
    finally:
        setattr(module, name, original)


def table(rounds: list, target: float = TARGET_SECONDS) -> list:
    names = list(dict.fromkeys(name for round_ in rounds for name in round_.cells))
    rows = [(name, median([round_.cells[name] for round_ in rounds]), "") for name in names]
    rows.append((LIBRARY_ROW, median([round_.total for round_ in rounds]), f"< {target:g}"))

    # Align the columns to the longest cell name
    width = max(len(name) for name, _, _ in rows + [("cell", 0, "")])
    count = f"{len(rounds)} round" + ("" if len(rounds) == 1 else "s")
    lines = [f"median of {count}", f"{'cell':<{width}}  {'median (s)':>10}  {'target (s)':>10}"]
    for name, seconds, goal in rows:
        lines.append(f"{name:<{width}}  {seconds:>10.3f}  {goal:>10}".rstrip())
    return lines


def _one_line(error: Exception) -> str:
    # Name the type of anything that is not the project's own error, because
    # its message alone often says too little (a KeyError gives only the key)
    message = " ".join(str(error).split())
    if type(error).__module__.partition(".")[0] != "busk":
        message = f"{type(error).__name__}: {message}"
    return message


def _say(line: str) -> None:
    print(line, flush=True)


if __name__ == "__main__":
    sys.exit(main())

"""ngspice sessions and waveforms."""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy

MARKER = "@@busk-done"

# Lines that mean a command did not finish, so no point may be read from it
FAILURE = re.compile(
    r"(?i)^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|"
    r".*singular matrix|.*could not find a valid modelname|.*unknown (subckt|model|parameter))"
)

# Options of every bench: one thread, Gear integration and a tight relative tolerance
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 klu"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10")


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, with its own folder and one thread."""

    def __init__(self, deck: Path, folder: Path, command="ngspice", limit=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        self.log = open(self.folder / "session.log", "w")
        self.limit = limit
        self.count = 0
        self.cpu = 0.0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(
                [command, "-p", str(Path(deck).resolve())],
                cwd=self.folder,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
                env=environment,
            )
        except OSError as error:
            self.log.close()
            raise SimulationError(f"cannot start {command}: {error}") from None
        self.command(["echo loaded"], what="loading the deck")

    def command(self, lines, what="a command") -> list:
        """Send lines, wait for the marker and fail on any error line."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice stopped before {what}; see {self.log.name}")
        self.process.stdin.write("\n".join(lines) + f"\necho {MARKER}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulationError(f"ngspice ended during {what}; see {self.log.name}")
            if line.strip() == MARKER:
                break
            output.append(line)
        self.log.write("".join(output))
        self.log.flush()
        for line in output:
            if FAILURE.match(line):
                raise SimulationError(f"ngspice failed during {what}: {line.strip()}")
        return output

    def transient(self, step: float, stop: float, settings, signals, name="wave", largest=None) -> "Waves":
        """Apply settings, run one transient and read the signals back."""
        if self.limit is not None and self.count >= self.limit:
            raise SimulationError(f"more than {self.limit} transients in one table")
        self.count += 1
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.command(
            [*settings, f"tran {step:.9g} {stop:.12g}" + (f" 0 {largest:.9g}" if largest else ""), "set wr_singlescale", "set wr_vecnames",
             f"wrdata {path.name} {' '.join(signals)}", "destroy all"],
            what=f"transient {self.count}",
        )
        return read_waves(path, signals)

    def close(self):
        """Quit ngspice and read the CPU seconds that the process used."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            deadline = time.monotonic() + 30
            while time.monotonic() < deadline:
                pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
                if pid:
                    self.process.returncode = os.waitstatus_to_exitcode(status)
                    self.cpu = usage.ru_utime + usage.ru_stime
                    break
                time.sleep(0.01)
            else:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


class Waves:
    """Sampled signals of one transient, by name."""

    def __init__(self, time, columns: dict):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]


def read_waves(path: Path, signals) -> Waves:
    """Read a wrdata file written with one time column and vector names."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path.name}: waveform has no points")

    # Check the header against the signals asked for
    header = lines[0].split()
    if header[1:] != list(signals):
        raise SimulationError(f"{path.name}: columns {header[1:]} are not {list(signals)}")
    try:
        data = numpy.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path.name}: a line is not a row of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(signals) + 1:
        raise SimulationError(f"{path.name}: rows do not hold {len(signals) + 1} numbers")
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path.name}: waveform holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path.name}: time does not rise")
    return Waves(data[:, 0], {name: data[:, index + 1] for index, name in enumerate(signals)})


def pwl(points) -> str:
    """Format time and value pairs for an alter of a pwl source."""
    return "[ " + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + " ]"

"""Per-slice LVS."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import traceback
from pathlib import Path

from busk import cdl, circuits
from busk.cli import LibraryError, load_library
from busk.repository import LIBRARY, REPOSITORY
MAGIC_TEMPLATE = REPOSITORY / "magic" / "lvs.tcl"
NETGEN_SETUP = REPOSITORY / "netgen" / "busk_setup.tcl"

KIT = "sky130A"
MAGIC_RC = "libs.tech/magic/sky130A.magicrc"
KIT_SETUP = "libs.tech/netgen/sky130A_setup.tcl"

# Seconds that one run of magic or netgen may take before it is killed
TIMEOUT = 300

REPORT = "comp.out"
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FINAL = "Final result:"


class LvsFailure(Exception):
    pass


class PortError(LvsFailure):
    pass


def slices(library=LIBRARY) -> list:
    # Take the [[cell]] tables only, which hold the row cells. A column is a
    # [[column]] table and is no slice, so it is not checked here.
    return [circuits.cell_name(kind, drive) for kind, drive in load_library(Path(library))]


def run(cells, build_dir, out_dir, say=print) -> dict:
    """Check each cell's GDS in build_dir against its Hdl21 netlist, in out_dir/CELL.

    The schematic comes from the busk package that is imported here. To check
    another copy of the project, run python -m busk.lvs in that copy.
    """
    build_dir, out_dir = Path(build_dir), Path(out_dir)
    results = {}
    for cell in dict.fromkeys(cells):
        if not CELL_NAME.fullmatch(cell):
            line = f"{cell} [ LVS FAIL ] not a cell name"
            results[cell] = (False, line)
            say(line)
            continue
        folder = out_dir / cell
        timings = {}
        start = time.monotonic()
        try:
            _check(cell, build_dir, folder, timings)
            line = f"{cell} [ LVS OK ]"
        except LvsFailure as failure:
            line = f"{cell} [ LVS FAIL ] {_one_line(str(failure))}"
        except Exception as error:
            # Record a bug in the flow as a failed cell and keep its traceback
            line = f"{cell} [ LVS FAIL ] {type(error).__name__}: {_one_line(str(error))}"
            _record(folder, "traceback.txt", traceback.format_exc())
        timings["total"] = time.monotonic() - start
        results[cell] = (line.startswith(f"{cell} [ LVS OK ]"), line)
        times = "".join(f"{step} {seconds:.2f} s\n" for step, seconds in timings.items())
        _record(folder, "result.txt", line + "\n" + times)
        say(line)
    return results


def _check(cell: str, build_dir: Path, folder: Path, timings: dict) -> None:
    kind, drive = _circuit(cell)

    # Check the tools, the kit and the layout
    magic = _tool("magic")
    netgen = _tool("netgen")
    kit = _kit()
    gds = build_dir / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise LvsFailure(f"no layout {gds}")

    # Clear the last run
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        if path.is_file() and (path.suffix in (".ext", ".spice", ".cdl", ".tcl", ".log", ".out") or path.name == "traceback.txt"):
            path.unlink()

    # Write the schematic with the kit devices as subcircuit calls
    start = time.monotonic()
    schematic = cdl.write([circuits.build(kind, drive)], device_prefix="X")
    (folder / f"{cell}.cdl").write_text(schematic)
    timings["schematic"] = time.monotonic() - start

    # Extract the layout
    start = time.monotonic()
    script = MAGIC_TEMPLATE.read_text().replace("{GDS}", _tcl_word(gds.resolve())).replace("{CELL}", cell)
    (folder / "extract.tcl").write_text(script)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit / MAGIC_RC), "extract.tcl"]
    _run_tool("magic", command, folder, folder / "magic.log")
    timings["magic"] = time.monotonic() - start
    _check_extraction(cell, folder)

    # Put the extracted ports in schematic order
    extracted = folder / f"{cell}.spice"
    layout = extracted.read_text(errors="replace")
    extracted.write_text(reorder_ports(layout, cell, subckt_ports(schematic, cell)))

    # Compare with property checking
    start = time.monotonic()
    command = [netgen, "-batch", "lvs", f"{cell}.spice {cell}", f"{cell}.cdl {cell}", str(NETGEN_SETUP), REPORT]
    _run_tool("netgen", command, folder, folder / "netgen.log")
    timings["netgen"] = time.monotonic() - start
    log = (folder / "netgen.log").read_text(errors="replace")
    problem = setup_problem(log)
    if problem:
        raise LvsFailure(f"netgen setup: {problem}")
    if not (folder / REPORT).is_file():
        causes = [line.strip() for line in log.splitlines() if line.startswith("Cannot")]
        raise LvsFailure(f"no netgen output {REPORT}" + (f" ({causes[0]})" if causes else ""))

    # Judge the report
    ok, reason = verdict(folder / REPORT, (count_devices(layout, cell), count_devices(schematic, cell)))
    if not ok:
        raise LvsFailure(reason)
    if "LVS Done." not in log:
        raise LvsFailure("netgen did not finish the comparison")


def _circuit(cell: str) -> tuple:
    for kind, slice_ in circuits.SLICES.items():
        for drive in slice_.drives:
            if circuits.cell_name(kind, drive) == cell:
                return kind, drive
    raise LvsFailure(f"{cell} is not a busk slice")


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise LvsFailure(f"{name} is not on PATH")
    return path


def _kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsFailure("PDK_ROOT is not set")
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT:
        raise LvsFailure(f"PDK is {pdk}, but the slices are drawn for {KIT}")
    kit = Path(root) / KIT
    for relative in (MAGIC_RC, KIT_SETUP):
        if not (kit / relative).is_file():
            raise LvsFailure(f"{KIT} is not installed under PDK_ROOT ({relative} is missing)")
    return kit


def _tcl_word(path: Path) -> str:
    text = str(path)
    if any(character in text for character in "{}\\"):
        raise LvsFailure(f"cannot pass the path {text} to magic")
    return "{" + text + "}"


def _run_tool(name: str, command: list, folder: Path, log: Path) -> None:
    # Run in a session of its own, because magic and netgen are shell
    # wrappers and a timeout must also stop the program that they start
    with open(log, "w") as handle:
        process = subprocess.Popen(
            command, cwd=folder, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True
        )
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise LvsFailure(f"{name} timed out after {TIMEOUT} s") from None
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    crash = _crash_signal(code)
    if crash:
        raise LvsFailure(f"{name} crashed ({crash})")
    if code != 0:
        raise LvsFailure(f"{name} exited with status {code}")


def _crash_signal(code: int):
    # A shell wrapper reports a signal as 128 plus its number
    number = -code if code < 0 else code - 128 if code > 128 else 0
    try:
        return signal.Signals(number).name if number else None
    except ValueError:
        return None


def _check_extraction(cell: str, folder: Path) -> None:
    log = (folder / "magic.log").read_text(errors="replace")

    # Report what stopped the script
    for line in log.splitlines():
        if line.startswith("Error parsing") or line.startswith("lvs: "):
            raise LvsFailure(f"magic: {line.removeprefix('lvs: ')}")
    shorted = re.search(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', log)
    if shorted:
        raise LvsFailure(f"ports {shorted[1]} and {shorted[2]} are shorted in the layout")

    # Expect both extraction files
    for name in (f"{cell}.ext", f"{cell}.spice"):
        if not (folder / name).is_file():
            raise LvsFailure(f"magic wrote no {name}")


def setup_problem(log: str):
    # netgen skips a setup line that fails and compares without it
    for line in log.splitlines():
        if line.startswith("Error") or "errors reading the setup file" in line:
            return line.strip()
    return None


def _subckt_span(lines: list, cell: str):
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            return index, end
    return None


def subckt_ports(text: str, cell: str) -> list:
    lines = text.splitlines()
    span = _subckt_span(lines, cell)
    if span is None:
        raise PortError(f"no subcircuit {cell} in the netlist")
    words = " ".join(line.lstrip("+") for line in lines[span[0] : span[1]]).split()
    return [word for word in words[2:] if "=" not in word]


def reorder_ports(text: str, cell: str, ports: list) -> str:
    """Rewrite the .subckt line of cell in the extracted text with the ports in the given order."""
    lines = text.splitlines()
    span = _subckt_span(lines, cell)
    if span is None:
        raise PortError(f"no subcircuit {cell} in the extraction")
    extracted = subckt_ports(text, cell)

    # Name every port that only one side has
    problems = []
    for port in extracted:
        if port in ports:
            continue
        split = re.fullmatch(r"(.+)_uq\d+", port)
        if split and split[1] in ports:
            problems.append(f"layout port {port} is not in the schematic ({split[1]} is in unconnected parts)")
        else:
            problems.append(f"layout port {port} is not in the schematic")
    for port in ports:
        if port not in extracted:
            problems.append(f"schematic port {port} is missing from the layout")
    if problems:
        raise PortError("; ".join(problems))

    # Keep the extracted order as a comment
    new = [f"* Ports in schematic order. Magic wrote: {' '.join(extracted)}", f".subckt {cell} {' '.join(ports)}"]
    lines[span[0] : span[1]] = new
    return "\n".join(lines) + "\n"


def count_devices(text: str, cell: str) -> int:
    lines = text.splitlines()
    span = _subckt_span(lines, cell)
    if span is None:
        return 0
    count = 0
    for line in lines[span[1] :]:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".ends", ".subckt"):
            break
        if word and word[0].isalpha():
            count += 1
    return count


def verdict(report, devices=None) -> tuple:
    """Read a netgen report and return (ok, reason).

    devices is (layout, schematic), the number of instances of each side. netgen
    does not compare a cell without devices, so such a cell passes only when
    both counts are 0.
    """
    report = Path(report)
    if not report.is_file():
        return False, f"no netgen output {report.name}"
    text = report.read_text(errors="replace")
    if FINAL not in text:
        return False, "netgen output has no final result"
    final = text[text.rindex(FINAL) + len(FINAL) :].strip()
    first = final.splitlines()[0].strip() if final else ""

    # Report the weightiest failure first. netgen can print the mismatch of
    # the netlists before a final line about the pins, which it then forced
    if "Netlists do not match" in final or "Netlists do not match" in text[: text.rindex(FINAL)]:
        nets = list(dict.fromkeys(re.findall(r"^Net: (\S+)", text, re.MULTILINE)))
        summary = _summary(text)
        if summary:
            return False, f"netlists do not match ({summary})"
        if nets:
            return False, f"netlists do not match at nets {', '.join(nets[:4])}"
        return False, "netlists do not match"
    if "failed pin matching" in final or "port errors" in first:
        return False, _pin_reason(text)
    if "failed to match" in final or "failed matching" in final:
        return False, "subcells failed matching"
    if re.search(r"property errors", text, re.IGNORECASE):
        return False, _property_reason(text)

    # Judge a cell without devices
    if "has no elements and/or nodes" in first:
        if devices is None:
            return False, "netgen did not compare a cell without devices"
        if tuple(devices) != (0, 0):
            return False, f"netgen did not compare: {devices[0]} devices in the layout, {devices[1]} in the schematic"
        return True, ""

    # Accept a match
    if first == "Circuits match uniquely." or re.fullmatch(r"Circuits match with \d+ symmetr(y|ies)\.", first):
        return True, ""
    if not first:
        return False, "netgen output ends without a verdict"
    return False, f"unrecognised netgen result: {first[:60]}"


def _summary(text: str) -> str:
    devices = re.findall(r"Number of devices: (\d+)\s*\|Number of devices: (\d+)", text)
    nets = re.findall(r"Number of nets: (\d+)\s*\|Number of nets: (\d+)", text)
    parts = []
    if devices and devices[-1][0] != devices[-1][1]:
        parts.append(f"devices {devices[-1][0]} in the layout, {devices[-1][1]} in the schematic")
    if nets and nets[-1][0] != nets[-1][1]:
        parts.append(f"nets {nets[-1][0]} in the layout, {nets[-1][1]} in the schematic")
    return ", ".join(parts)


def _pin_reason(text: str) -> str:
    # Read the last pin table, layout on the left
    tables = text.split("Subcircuit pins:")
    only = []
    if len(tables) > 1:
        for line in tables[-1].splitlines():
            if "|" not in line:
                continue
            left, right = (side.strip() for side in line.split("|", 1))
            if left.startswith("(no ") and right and not right.startswith("("):
                only.append(f"{right} only in the schematic")
            elif right.startswith("(no ") and left and not left.startswith("("):
                only.append(f"{left} only in the layout")
    if only:
        return "pin mismatch: " + ", ".join(only[:4])
    return "pin mismatch"


def _property_reason(text: str) -> str:
    errors = re.findall(
        r"^\S+ vs\. [^:\n]+:(\S+?):\s*\n\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)", text, re.MULTILINE
    )
    if not errors:
        return "property errors"
    instance, name, layout, schematic = errors[0]
    more = f", {len(errors)} in all" if len(errors) > 1 else ""
    return f"property errors: {instance} {name} {layout} in the layout, {schematic} in the schematic{more}"


def _one_line(text: str) -> str:
    return " ".join(text.split())


def _record(folder: Path, name: str, text: str) -> None:
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    except OSError:
        pass


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m busk.lvs", description="Run LVS on every busk slice.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default: every slice of the library)")
    parser.add_argument("--library", default=str(LIBRARY), help="library cell list (default: spec/library.toml of the repository)")
    parser.add_argument("--build", default="build", help="build folder with gds/ (default %(default)s)")
    parser.add_argument("--out", default="build/lvs", help="folder for the runs (default %(default)s)")
    arguments = parser.parse_args(argv)

    # Take the slices from the library
    try:
        cells = arguments.cells or slices(arguments.library)
    except LibraryError as error:
        print(f"lvs: {error}", file=sys.stderr, flush=True)
        return 2

    # Check each slice
    start = time.monotonic()
    results = run(cells, arguments.build, arguments.out, say=lambda line: print(line, flush=True))
    failed = [cell for cell, (ok, _) in results.items() if not ok]
    seconds = time.monotonic() - start
    if failed:
        print(f"lvs: {len(failed)} of {len(results)} slices fail ({', '.join(failed)}), {seconds:.1f} s")
        return 1
    print(f"lvs: {len(results)} of {len(results)} slices pass, {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

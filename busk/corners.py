"""Corner names."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

GENERALS = ("sch", "lay")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_LIBRARY = Path("libs.tech/combined/sky130.lib.spice")

TEMPERATURE = re.compile(r"(n[0-9]{2}|[0-9]{3})C")
SUPPLY = re.compile(r"([0-9])v([0-9]{2})")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    general: str
    process: str
    temperature: float
    vdd: float

    def __post_init__(self):
        if self.general not in GENERALS:
            raise CornerError(f"general '{self.general}' is not one of {', '.join(GENERALS)}")
        if self.process not in PROCESSES:
            raise CornerError(f"process '{self.process}' is not one of {', '.join(PROCESSES)}")
        object.__setattr__(self, "temperature", _number("temperature", self.temperature))
        object.__setattr__(self, "vdd", _number("vdd", self.vdd))

        # Refuse values that the kit's spelling cannot carry
        temperature, vdd = self.temperature, self.vdd
        if not math.isfinite(temperature) or temperature != int(temperature) or not -99 <= temperature <= 999:
            raise CornerError(f"temperature {temperature:g} C is not a whole number from -99 to 999")
        if not math.isfinite(vdd) or abs(vdd * 100 - round(vdd * 100)) > 1e-6 or not 0 < vdd < 10:
            raise CornerError(f"vdd {vdd:g} V is not a value above 0 and below 10 with two decimals")

    @classmethod
    def parse(cls, name) -> "Corner":
        if not isinstance(name, str):
            raise CornerError(f"corner name must be a string, not {type(name).__name__}")
        positions = name.split("_")
        if len(positions) != 4:
            raise CornerError(f"corner '{name}' has {len(positions)} positions, expected 4 (general_process_temperature_supply)")
        general, process, temperature, supply = positions

        # Read the kit's spelling of temperature and supply
        match = TEMPERATURE.fullmatch(temperature)
        if not match or match[1] == "n00":
            raise CornerError(f"corner '{name}': temperature '{temperature}' is not three digits and C, or n, two digits and C (025C, n40C)")
        degrees = -int(match[1][1:]) if match[1].startswith("n") else int(match[1])
        match = SUPPLY.fullmatch(supply)
        if not match:
            raise CornerError(f"corner '{name}': supply '{supply}' is not volts, v and two decimals (1v80)")
        volts = int(match[1]) + int(match[2]) / 100

        try:
            return cls(general, process, float(degrees), volts)
        except CornerError as error:
            raise CornerError(f"corner '{name}': {error}") from None

    @property
    def name(self) -> str:
        return f"{self.general}_{self.liberty_name}"

    @property
    def liberty_name(self) -> str:
        degrees = int(self.temperature)
        temperature = f"n{-degrees:02d}C" if degrees < 0 else f"{degrees:03d}C"
        hundredths = round(self.vdd * 100)
        return f"{self.process}_{temperature}_{hundredths // 100}v{hundredths % 100:02d}"


def _number(what: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{what} must be a number, not {value!r}")
    return float(value)


def model_lines(corner: Corner, pdk_root, pdk: str = "sky130A") -> list:
    """Return the .param and .include lines of the corner's section of the kit's model library.

    The files are included directly, with absolute paths, because ngspice
    reads a .lib section far slower than the same files by .include.
    """
    if not pdk_root:
        raise CornerError("PDK_ROOT is not set")
    library = Path(pdk_root) / pdk / MODEL_LIBRARY
    if not library.is_file():
        raise CornerError(f"no model library {library}")
    lines = library.read_text(errors="replace").splitlines()

    # Find the section
    section = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == corner.process:
            section = number + 1
            break
    if section is None:
        raise CornerError(f"{library} has no section {corner.process}")

    # Take its parameters and files
    result = []
    for number, line in enumerate(lines[section:], section + 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not keyword or keyword.startswith("*"):
            continue
        if keyword == ".endl":
            break
        if keyword == ".param":
            result.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("\"'")
            if not path.is_file():
                raise CornerError(f"{library}:{number}: section {corner.process} includes {path}, which does not exist")
            result.append(f".include {os.path.abspath(path)}")
        else:
            raise CornerError(f"{library}:{number}: section {corner.process} has a line that is neither .param nor .include: {line.strip()}")
    else:
        raise CornerError(f"{library}: section {corner.process} has no .endl")
    if not any(line.startswith(".include") for line in result):
        raise CornerError(f"{library}: section {corner.process} includes no files")
    return result

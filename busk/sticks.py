"""Stick diagrams."""

from dataclasses import dataclass, field

import hdl21 as h
from hdl21.external_module import ExternalModuleCall

from busk.circuits import NFET, PFET

# Lengths are whole nanometres, so every coordinate stays on the 5 nm grid
NM = 1000

SUPPLIES = ("VPWR", "VGND")
ROW_SUPPLY = {"p": "VPWR", "n": "VGND"}
ROUTING_TRACKS = range(1, 7)

# li1 levels run on half the met1 pitch, from just above the nfet contacts
# to the pfet contacts: level K is at the height of met1 track K / 2
LI1_LEVELS = range(3, 13)

# Clearance of the last spine from the right edge of an empty cell
SPINE_EDGE_SPACE = 140


class SticksError(ValueError):
    pass


# Nets that leave on a spine: the spine name and, for a spine shared by two
# nets, which end of it the net takes. The column flips the driver, so its
# CK part sits at the top of the cell and faces the bottom end cap.
SPINE_NETS = {
    "sdff": {"SE": ("SE", "full"), "CLK": ("CLK", "full"), "CLKB": ("CLKB", "full")},
    "clkdrv": {"CK": ("CLK", "high"), "CLK": ("CLK", "low"), "CLKB": ("CLKB", "full")},
}

# Nets that leave on a template pin
PIN_NETS = {"sdff": {"D": "D", "SI": "SI", "Q": "Q"}, "clkdrv": {}}

# Nets that the column stitches from slice to slice, and their stitch lines
STITCH_NETS = {"sdff": {"SI": "A", "Q": "B"}, "clkdrv": {}}

# Nets whose wires the placement keeps short: the clocks and the latch nodes
SHORT_NETS = {"sdff": ("CLK", "CLKB", "m1", "m2", "s1", "s2"), "clkdrv": ("ckb", "clk_pre", "clkb_pre", "CLK", "CLKB")}

# Cells with no device: only rails, the tap and the spines
EMPTY = ("endcap",)
KINDS = ("sdff", "clkdrv")


@dataclass(frozen=True)
class Device:
    name: str
    row: str
    gate: str
    source: str
    drain: str
    width: int


@dataclass
class Gate:
    x: int
    p: Device | None
    n: Device | None
    p_track: int = 0
    n_track: int = 0
    shift: int = 0
    ends: dict = field(default=None, compare=False, repr=False)
    group: list = field(default=None, compare=False, repr=False)

    @property
    def split(self):
        return self.p is not None and self.n is not None and self.p.gate != self.n.gate

    @property
    def full(self):
        return self.p is not None and self.n is not None and self.p.gate == self.n.gate


# Gates of one net in neighbouring columns share one gate contact, and a
# poly bar at the height of that contact joins them
@dataclass
class Link:
    net: str
    x0: int
    x1: int
    y: int


@dataclass
class Contact:
    x: int
    row: str
    net: str
    width: int
    track: int = 0


@dataclass
class Diff:
    row: str
    x0: int
    x1: int
    width: int


@dataclass
class Strap:
    x: int
    net: str


@dataclass
class Pin:
    name: str
    rect: tuple
    track: int = 0


# A track above zero is a met1 track; below zero, an li1 level
@dataclass
class Wire:
    net: str
    track: int
    x0: int
    x1: int


@dataclass
class Jumper:
    net: str
    track: int
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Via:
    net: str
    spine: str
    x: int
    track: int


@dataclass
class Spine:
    name: str
    net: str
    x: int
    y0: int
    y1: int


@dataclass
class Sticks:
    cell: str
    width: int
    height: int
    gates: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    diffs: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    links: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    spines: list = field(default_factory=list)


def nm(value: float) -> int:
    return int(round(value * NM))


def um(value: int) -> str:
    return f"{value / NM:.3f}"


# Netlist

def devices(module: h.Module) -> dict:
    found = {}
    for name, instance in module.instances.items():
        call = instance.of
        if not isinstance(call, ExternalModuleCall) or call.module.name not in (NFET, PFET):
            raise SticksError(f"{module.name}.{name}: not a {NFET} or {PFET}")
        nets = {port: _net_name(instance.conns[port]) for port in ("d", "g", "s", "b")}
        row = "p" if call.module.name == PFET else "n"
        width = nm(float(call.params.w.number))
        found[name] = Device(name, row, nets["g"], nets["s"], nets["d"], width)
    return found


def _check_bands(cell, found, template):
    bands = template.devices
    room = {
        "n": nm(bands.nfet_band_max) - nm(bands.nfet_band_bottom),
        "p": nm(bands.pfet_band_top) - nm(bands.pfet_band_min),
    }
    for device in found.values():
        if device.width > room[device.row]:
            raise SticksError(f"{cell}: {device.name} is {um(device.width)} um wide, more than its {device.row} band")


def _net_name(connection) -> str:
    name = getattr(connection, "name", None)
    if not isinstance(name, str):
        raise SticksError(f"cannot name the net {connection!r}")
    return name

"""Slice template loader."""

import difflib
import functools
import math
import tomllib
from dataclasses import dataclass, fields, is_dataclass
from typing import ClassVar, NewType, get_args, get_origin

from busk.repository import TEMPLATE as DEFAULT_PATH

# Value kinds: a Length must be positive, an Interval must run from low to high
Length = NewType("Length", float)
Interval = tuple[float, float]
Rect = tuple[float, float, float, float]

TOLERANCE = 1e-6
SPINE_NAMES = ("CLK", "CLKB", "SE", "DE", "RESET_B")
PIN_EDGE_CLEARANCE = 0.085
PIN_MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14}

FIXED = {
    "devices.nfet": "sky130_fd_pr__nfet_01v8",
    "devices.pfet": "sky130_fd_pr__pfet_01v8_hvt",
    "dummy_poly.rule": "tied",
    "dummy_poly.nfet_tie": "VGND",
    "dummy_poly.pfet_tie": "VPWR",
}

# Slices carry no areaid.standardc, so the device limits are the general ones
MINIMUMS = {
    "devices.length": (0.15, "minimum gate length"),
    "devices.min_width": (0.42, "minimum device width"),
    "spines.width": (0.14, "met2 minimum width"),
    "spines.end_inset": (0.33, "met2 of the power grid's via stacks reaches 0.185 from a rail's centre"),
}

LAYERS = {
    "drawing": {
        "diff": (65, 20),
        "tap": (65, 44),
        "nwell": (64, 20),
        "poly": (66, 20),
        "licon": (66, 44),
        "npc": (95, 20),
        "li1": (67, 20),
        "mcon": (67, 44),
        "met1": (68, 20),
        "via": (68, 44),
        "met2": (69, 20),
        "nsdm": (93, 44),
        "psdm": (94, 20),
        "hvtp": (78, 44),
        "boundary": (235, 4),
    },
    "label": {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)},
    "pin": {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16)},
}


class TemplateError(ValueError):
    pass


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    try:
        return LAYERS[purpose][name]
    except KeyError:
        raise ValueError(f"no sky130 {purpose} layer {name!r}") from None


@dataclass(frozen=True)
class Site:
    name: str
    width: Length
    height: Length


@dataclass(frozen=True)
class Tracks:
    met1_pitch: Length
    met1_offset: float
    met1_count: int
    vertical_pitch: Length
    vertical_offset: float
    bit_pitch: Length


@dataclass(frozen=True)
class Rails:
    met1_width: Length
    li1_width: Length
    vgnd_y: float
    vpwr_y: float


@dataclass(frozen=True)
class Wells:
    nwell: Interval
    nwell_overhang: float
    nsdm: Interval
    psdm: Interval
    hvtp: Interval


@dataclass(frozen=True)
class Devices:
    nfet: str
    pfet: str
    length: Length
    min_width: Length
    nfet_band_bottom: float
    pfet_band_top: float
    nfet_band_max: float
    pfet_band_min: float
    gate_pitch: Length
    stack_pitch: Length


@dataclass(frozen=True)
class Spines:
    width: Length
    end_inset: Length
    CLK: float
    CLKB: float
    SE: float
    DE: float
    RESET_B: float


@dataclass(frozen=True)
class Stitch:
    A: float
    B: float


@dataclass(frozen=True)
class Pin:
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Pins:
    D: Pin
    SI: Pin
    Q: Pin


@dataclass(frozen=True)
class Tap:
    x: float
    width: Length
    ptap_y: Interval
    ntap_y: Interval


@dataclass(frozen=True)
class DummyPoly:
    rule: str
    nfet_tie: str
    pfet_tie: str


@dataclass(frozen=True)
class Template:
    site: Site
    tracks: Tracks
    rails: Rails
    wells: Wells
    devices: Devices
    spines: Spines
    stitch: Stitch
    pins: Pins
    tap: Tap
    dummy_poly: DummyPoly

    spine_names: ClassVar[tuple[str, ...]] = SPINE_NAMES
    layer = staticmethod(layer)

    def met1_track_y(self, k: int) -> float:
        return self.tracks.met1_offset + k * self.tracks.met1_pitch

    def vertical_track_x(self, k: int) -> float:
        return self.tracks.vertical_offset + k * self.tracks.vertical_pitch

    def vertical_track(self, x: float) -> int | None:
        k = round((x - self.tracks.vertical_offset) / self.tracks.vertical_pitch)
        return k if abs(self.vertical_track_x(k) - x) <= TOLERANCE else None

    def is_on_vertical_grid(self, x: float) -> bool:
        return self.vertical_track(x) is not None

    def spine_x(self, name: str) -> float:
        if name not in SPINE_NAMES:
            raise ValueError(f"no spine {name!r}")
        return getattr(self.spines, name)


def load(path=DEFAULT_PATH) -> Template:
    # Read and parse the file
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise TemplateError(f"{path}: cannot read: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: not valid TOML: {error}") from None

    # Build and check the template
    try:
        template = _build(Template, data, "")
        _check(template)
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}") from None
    return template


def _fail(key: str, text: str):
    raise TemplateError(f"{key}: {text}")


def _join(key: str, name: str) -> str:
    return f"{key}.{name}" if key else name


def _build(cls, table, key: str):
    if not isinstance(table, dict):
        _fail(key, f"expected a table, got {table!r}")

    # Reject unknown keys, so a misspelt key cannot pass
    names = [f.name for f in fields(cls)]
    for name in table:
        if name not in names:
            close = difflib.get_close_matches(name, names, n=1)
            _fail(_join(key, name), "unknown key" + (f" (did you mean {close[0]}?)" if close else ""))

    # Convert every required key
    values = {}
    for f in fields(cls):
        if f.name not in table:
            _fail(_join(key, f.name), "missing " + ("table" if is_dataclass(f.type) else "key"))
        values[f.name] = _convert(f.type, table[f.name], _join(key, f.name))
    return cls(**values)


def _convert(kind, value, key: str):
    if is_dataclass(kind):
        return _build(kind, value, key)

    if get_origin(kind) is tuple:
        count = len(get_args(kind))
        if not isinstance(value, list) or len(value) != count:
            _fail(key, f"expected a list of {count} numbers, got {value!r}")
        numbers = tuple(_number(item, key) for item in value)
        if kind == Interval and numbers[0] >= numbers[1]:
            _fail(key, f"low {numbers[0]!r} is not below high {numbers[1]!r}")
        return numbers

    if kind is str:
        if not isinstance(value, str):
            _fail(key, f"expected a string, got {value!r}")
        return value

    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            _fail(key, f"expected a positive integer, got {value!r}")
        return value

    number = _number(value, key)
    if kind is Length and number <= 0:
        _fail(key, f"{number!r} must be positive")
    return number


def _number(value, key: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(key, f"expected a number, got {value!r}")
    return float(value)


def _get(template: Template, key: str):
    return functools.reduce(getattr, key.split("."), template)


def _check(t: Template) -> None:
    height = t.site.height
    tracks = t.tracks

    # Make the bit pitch a whole number of met1 tracks and the cell height
    count = round(tracks.bit_pitch / tracks.met1_pitch)
    if abs(count * tracks.met1_pitch - tracks.bit_pitch) > TOLERANCE:
        _fail("tracks.bit_pitch", f"{tracks.bit_pitch!r} is not a whole number of met1 tracks ({tracks.met1_pitch!r})")
    if tracks.met1_count != count:
        _fail("tracks.met1_count", f"{tracks.met1_count} differs from tracks.bit_pitch / tracks.met1_pitch ({count})")
    if abs(height - tracks.bit_pitch) > TOLERANCE:
        _fail("site.height", f"{height!r} differs from tracks.bit_pitch ({tracks.bit_pitch!r})")

    # Centre the rails on the bottom and top edges
    if abs(t.rails.vgnd_y) > TOLERANCE:
        _fail("rails.vgnd_y", f"{t.rails.vgnd_y!r} is not on the bottom edge (0)")
    if abs(t.rails.vpwr_y - height) > TOLERANCE:
        _fail("rails.vpwr_y", f"{t.rails.vpwr_y!r} is not on the top edge (site.height {height!r})")

    # Check fixed names and minimums
    for key, expected in FIXED.items():
        value = _get(t, key)
        if value != expected:
            _fail(key, f"{value!r} is not allowed, only {expected!r}")
    for key, (limit, reason) in MINIMUMS.items():
        value = _get(t, key)
        if value < limit - TOLERANCE:
            _fail(key, f"{value!r} is below {limit} ({reason})")

    # Stack the device bands from bottom to top
    bands = ("nfet_band_bottom", "nfet_band_max", "pfet_band_min", "pfet_band_top")
    for low, high in zip(bands, bands[1:]):
        if getattr(t.devices, low) >= getattr(t.devices, high):
            _fail(f"devices.{high}", f"{getattr(t.devices, high)!r} is not above devices.{low} ({getattr(t.devices, low)!r})")

    # Leave some spine between the two end insets
    if height - 2 * t.spines.end_inset <= TOLERANCE:
        _fail("spines.end_inset", f"{t.spines.end_inset!r} at both ends leaves no spine in a cell {height!r} high")

    # Give every spine and stitch line a met2 track of its own
    owners = {}
    lines = [(f"spines.{name}", t.spine_x(name)) for name in SPINE_NAMES]
    lines += [("stitch.A", t.stitch.A), ("stitch.B", t.stitch.B)]
    for key, x in lines:
        track = t.vertical_track(x)
        if track is None or track < 0:
            grid = f"{tracks.vertical_offset!r} + k * {tracks.vertical_pitch!r} for k = 0, 1, 2 ..."
            _fail(key, f"{x!r} is off the met2 grid ({grid})")
        if track in owners:
            _fail(key, f"{x!r} shares met2 track {track} with {owners[track]}")
        owners[track] = key

    # Keep every pin legal and clear of the left, bottom and top edges
    for f in fields(Pins):
        key = f"pins.{f.name}"
        pin = getattr(t.pins, f.name)
        x0, y0, x1, y1 = pin.rect
        rect = list(pin.rect)
        if pin.layer not in PIN_MIN_WIDTH:
            _fail(f"{key}.layer", f"{pin.layer!r} is not a pin layer ({', '.join(PIN_MIN_WIDTH)})")
        if x0 >= x1 or y0 >= y1:
            _fail(f"{key}.rect", f"{rect} is not [x0, y0, x1, y1] with x0 < x1 and y0 < y1")
        if min(x1 - x0, y1 - y0) < PIN_MIN_WIDTH[pin.layer] - TOLERANCE:
            _fail(f"{key}.rect", f"{rect} is narrower than the {pin.layer} minimum width {PIN_MIN_WIDTH[pin.layer]}")
        for edge, gap in (("left", x0), ("bottom", y0), ("top", height - y1)):
            if gap < PIN_EDGE_CLEARANCE - TOLERANCE:
                _fail(f"{key}.rect", f"{rect} is not at least {PIN_EDGE_CLEARANCE} inside the {edge} cell edge")

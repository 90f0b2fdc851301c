"""Slice template loader tests."""

import dataclasses
import functools
import json
import tomllib
from pathlib import Path

import pytest

from busk import template
from busk.template import TemplateError

SPEC = Path(__file__).resolve().parents[1] / "spec" / "template.toml"
CASES = Path(__file__).resolve().parent / "cases" / "template"
REAL_TEXT = SPEC.read_text()
REAL_DATA = tomllib.loads(REAL_TEXT)


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return repr(round(value, 9))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    return str(value)


def find_key(lines: list[str], dotted: str) -> int:
    section, key = dotted.rsplit(".", 1)
    current = None
    for index, line in enumerate(lines):
        text = line.strip()
        if text.startswith("["):
            current = text.strip("[]")
        elif current == section and text.split("=")[0].strip() == key:
            return index
    raise LookupError(f"{SPEC} has no {dotted}")


def set_values(text: str, values: dict) -> str:
    lines = text.splitlines()
    for dotted, value in values.items():
        key = dotted.rsplit(".", 1)[1]
        lines[find_key(lines, dotted)] = f"{key} = {toml_value(value)}"
    return "\n".join(lines) + "\n"


def drop_key(text: str, dotted: str) -> str:
    lines = text.splitlines()
    del lines[find_key(lines, dotted)]
    return "\n".join(lines) + "\n"


def add_line(text: str, table: str, line: str) -> str:
    lines = text.splitlines()
    lines.insert(lines.index(f"[{table}]") + 1, line)
    return "\n".join(lines) + "\n"


def drop_table(text: str, table: str) -> str:
    kept, inside = [], False
    for line in text.splitlines():
        if line.startswith("["):
            name = line.strip().strip("[]")
            inside = name == table or name.startswith(table + ".")
        if not inside:
            kept.append(line)
    return "\n".join(kept) + "\n"


def dotted_keys(table: dict, tables: bool, prefix: str = "") -> list[str]:
    """Every key of a parsed file, either the tables or the values."""
    keys = []
    for name, value in table.items():
        if isinstance(value, dict):
            keys += [prefix + name] if tables else []
            keys += dotted_keys(value, tables, f"{prefix}{name}.")
        elif not tables:
            keys.append(prefix + name)
    return keys


def attribute(t, dotted: str):
    value = functools.reduce(getattr, dotted.split("."), t)
    return list(value) if isinstance(value, tuple) else value


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def assert_rejected(path: Path, start: str) -> str:
    with pytest.raises(TemplateError) as caught:
        template.load(path)
    message = str(caught.value)
    assert "\n" not in message, message
    assert message.startswith(f"{path}: {start}"), message
    return message


def pin_rect(t, name, x0=None, y0=None, y1=None, width=None, height=None) -> list[float]:
    """Rect of one pin with one edge moved or its size changed, keeping the rest."""
    old = getattr(t.pins, name).rect
    width = old[2] - old[0] if width is None else width
    height = old[3] - old[1] if height is None else height
    x0 = old[0] if x0 is None else x0
    y0 = old[1] if y0 is None else y0
    if y1 is not None:
        y0 = y1 - height
    return [x0, y0, x0 + width, y0 + height]


def swapped(t, name, axis: int) -> list[float]:
    rect = list(getattr(t.pins, name).rect)
    rect[axis], rect[axis + 2] = rect[axis + 2], rect[axis]
    return rect


def free_track_x(t) -> float:
    used = {t.vertical_track(t.spine_x(name)) for name in t.spine_names}
    used |= {t.vertical_track(t.stitch.A), t.vertical_track(t.stitch.B)}
    return t.vertical_track_x(min(set(range(len(used) + 1)) - used))


# Small edits of the real file, each a function of the loaded template so that
# the cases follow value changes. A row is (case, edit, key named in the message).
REJECTED = [
    # Tracks and height
    ("bit pitch 0.001 off the met1 tracks", lambda t: {"tracks.bit_pitch": t.tracks.bit_pitch + 0.001}, "tracks.bit_pitch"),
    ("bit pitch half a track off", lambda t: {"tracks.bit_pitch": t.tracks.bit_pitch + t.tracks.met1_pitch / 2}, "tracks.bit_pitch"),
    ("met1 count one short", lambda t: {"tracks.met1_count": t.tracks.met1_count - 1}, "tracks.met1_count"),
    ("site height one track over the bit pitch", lambda t: {"site.height": t.site.height + t.tracks.met1_pitch}, "site.height"),
    ("site height 0.001 off the bit pitch", lambda t: {"site.height": t.site.height - 0.001}, "site.height"),

    # Rails
    ("VGND rail on the VPWR rail", lambda t: {"rails.vgnd_y": t.rails.vpwr_y}, "rails.vgnd_y"),
    ("VPWR rail 0.001 off the top edge", lambda t: {"rails.vpwr_y": t.rails.vpwr_y + 0.001}, "rails.vpwr_y"),

    # Intervals
    ("nwell low above high", lambda t: {"wells.nwell": t.wells.nwell[::-1]}, "wells.nwell"),
    ("nsdm low above high", lambda t: {"wells.nsdm": t.wells.nsdm[::-1]}, "wells.nsdm"),
    ("psdm low above high", lambda t: {"wells.psdm": t.wells.psdm[::-1]}, "wells.psdm"),
    ("hvtp low equal to high", lambda t: {"wells.hvtp": [t.wells.hvtp[1]] * 2}, "wells.hvtp"),
    ("ptap low above high", lambda t: {"tap.ptap_y": t.tap.ptap_y[::-1]}, "tap.ptap_y"),
    ("ntap low equal to high", lambda t: {"tap.ntap_y": [t.tap.ntap_y[0]] * 2}, "tap.ntap_y"),

    # Devices
    ("device width 0.419", lambda t: {"devices.min_width": 0.419}, "devices.min_width"),
    ("device length 0.149", lambda t: {"devices.length": 0.149}, "devices.length"),
    ("nfet of another flavour", lambda t: {"devices.nfet": "sky130_fd_pr__nfet_01v8_lvt"}, "devices.nfet"),
    ("pfet without hvt", lambda t: {"devices.pfet": "sky130_fd_pr__pfet_01v8"}, "devices.pfet"),
    ("pfet name in the nfet key", lambda t: {"devices.nfet": t.devices.pfet}, "devices.nfet"),
    ("nfet band reaching the pfet band", lambda t: {"devices.nfet_band_max": t.devices.pfet_band_min}, "devices.pfet_band_min"),

    # Spines and stitch tracks
    ("spine width 0.139", lambda t: {"spines.width": 0.139}, "spines.width"),
    ("spine end inset 0", lambda t: {"spines.end_inset": 0.0}, "spines.end_inset"),
    ("spine end inset negative", lambda t: {"spines.end_inset": -0.33}, "spines.end_inset"),
    ("spine end inset 0.07", lambda t: {"spines.end_inset": 0.07}, "spines.end_inset"),
    ("spine end inset 0.329", lambda t: {"spines.end_inset": 0.329}, "spines.end_inset"),
    ("spine end insets meeting", lambda t: {"spines.end_inset": t.site.height / 2}, "spines.end_inset"),
    ("spine end insets crossing", lambda t: {"spines.end_inset": t.site.height / 2 + 0.001}, "spines.end_inset"),
    *[
        (f"{name} spine 0.001 off the grid", lambda t, name=name: {f"spines.{name}": t.spine_x(name) + 0.001}, f"spines.{name}")
        for name in template.SPINE_NAMES
    ],
    ("SE spine left of the first track", lambda t: {"spines.SE": t.vertical_track_x(-1)}, "spines.SE"),
    ("stitch A 0.001 off the grid", lambda t: {"stitch.A": t.stitch.A + 0.001}, "stitch.A"),
    ("stitch B 0.001 off the grid", lambda t: {"stitch.B": t.stitch.B - 0.001}, "stitch.B"),
    ("SE spine on the CLK track", lambda t: {"spines.SE": t.spines.CLK}, "spines.SE"),
    ("RESET_B spine on the CLKB track", lambda t: {"spines.RESET_B": t.spines.CLKB}, "spines.RESET_B"),
    ("stitch A on the DE spine", lambda t: {"stitch.A": t.spines.DE}, "stitch.A"),
    ("stitch B on the CLK spine", lambda t: {"stitch.B": t.spines.CLK}, "stitch.B"),
    ("stitch B on stitch A", lambda t: {"stitch.B": t.stitch.A}, "stitch.B"),

    # Dummy poly
    ("floating dummy poly", lambda t: {"dummy_poly.rule": "floating"}, "dummy_poly.rule"),
    ("nfet dummy tied to VPWR", lambda t: {"dummy_poly.nfet_tie": "VPWR"}, "dummy_poly.nfet_tie"),
    ("pfet dummy tied to VGND", lambda t: {"dummy_poly.pfet_tie": "VGND"}, "dummy_poly.pfet_tie"),

    # Types
    ("width as a string", lambda t: {"site.width": "0.46"}, "site.width"),
    ("site name as a number", lambda t: {"site.name": 1}, "site.name"),
    ("met1 count as a float", lambda t: {"tracks.met1_count": float(t.tracks.met1_count)}, "tracks.met1_count"),
    ("VGND rail as a boolean", lambda t: {"rails.vgnd_y": True}, "rails.vgnd_y"),
    ("tap x not a number", lambda t: {"tap.x": float("nan")}, "tap.x"),
    ("nwell as one number", lambda t: {"wells.nwell": t.wells.nwell[0]}, "wells.nwell"),
    ("D rect with three numbers", lambda t: {"pins.D.rect": t.pins.D.rect[:3]}, "pins.D.rect"),
    ("D rect holding a string", lambda t: {"pins.D.rect": [*t.pins.D.rect[:3], "1.275"]}, "pins.D.rect"),
    ("pin layer as a number", lambda t: {"pins.Q.layer": 67}, "pins.Q.layer"),
    ("site width 0", lambda t: {"site.width": 0.0}, "site.width"),
    ("met1 pitch 0", lambda t: {"tracks.met1_pitch": 0.0}, "tracks.met1_pitch"),
    ("vertical pitch negative", lambda t: {"tracks.vertical_pitch": -0.46}, "tracks.vertical_pitch"),
]

# Pin edits, run on every pin.
# A row is (case, edit of the pin table, key under the pin, part of the message).
PIN_NAMES = [field.name for field in dataclasses.fields(template.Pins)]
PIN_REJECTED = [
    ("touching the left edge", lambda t, p: {"rect": pin_rect(t, p, x0=0.0)}, "rect", "0.085 inside the left"),
    ("crossing the left edge", lambda t, p: {"rect": pin_rect(t, p, x0=-0.1)}, "rect", "0.085 inside the left"),
    ("0.084 inside the left edge", lambda t, p: {"rect": pin_rect(t, p, x0=0.084)}, "rect", "0.085 inside the left"),
    ("touching the bottom edge", lambda t, p: {"rect": pin_rect(t, p, y0=0.0)}, "rect", "0.085 inside the bottom"),
    ("0.084 inside the bottom edge", lambda t, p: {"rect": pin_rect(t, p, y0=0.084)}, "rect", "0.085 inside the bottom"),
    ("0.084 inside the top edge", lambda t, p: {"rect": pin_rect(t, p, y1=t.site.height - 0.084)}, "rect", "0.085 inside the top"),
    ("crossing the top edge", lambda t, p: {"rect": pin_rect(t, p, y1=t.site.height + 0.1)}, "rect", "0.085 inside the top"),
    ("x0 above x1", lambda t, p: {"rect": swapped(t, p, 0)}, "rect", "x0 < x1"),
    ("y0 above y1", lambda t, p: {"rect": swapped(t, p, 1)}, "rect", "y0 < y1"),
    ("zero wide", lambda t, p: {"rect": pin_rect(t, p, width=0.0)}, "rect", "x0 < x1"),
    ("0.169 wide", lambda t, p: {"rect": pin_rect(t, p, width=0.169)}, "rect", "minimum width 0.17"),
    ("0.169 high", lambda t, p: {"rect": pin_rect(t, p, height=0.169)}, "rect", "minimum width 0.17"),
    ("on met3", lambda t, p: {"layer": "met3"}, "layer", "not a pin layer"),
]

# Edits just inside a limit, which must still load
ACCEPTED = [
    ("nine-track bit pitch", lambda t: {
        "tracks.bit_pitch": 9 * t.tracks.met1_pitch,
        "site.height": 9 * t.tracks.met1_pitch,
        "tracks.met1_count": 9,
        "rails.vpwr_y": 9 * t.tracks.met1_pitch,
    }),
    ("VGND rail at integer 0", lambda t: {"rails.vgnd_y": 0}),
    ("device width 0.42", lambda t: {"devices.min_width": 0.42}),
    ("device length 0.15", lambda t: {"devices.length": 0.15}),
    ("spine width 0.14", lambda t: {"spines.width": 0.14}),
    ("spine end inset 0.33", lambda t: {"spines.end_inset": 0.33}),
    ("spine end insets 0.001 short of meeting", lambda t: {"spines.end_inset": t.site.height / 2 - 0.001}),
    ("SE spine on a free track", lambda t: {"spines.SE": free_track_x(t)}),
    ("SE spine 1e-7 off its track", lambda t: {"spines.SE": t.spines.SE + 1e-7}),
    *[
        (f"{name} pin {case}", lambda t, name=name, edit=edit: {f"pins.{name}.rect": edit(t, name)})
        for name in PIN_NAMES
        for case, edit in [
            ("0.085 inside the left edge", lambda t, p: pin_rect(t, p, x0=0.085)),
            ("0.085 inside the bottom edge", lambda t, p: pin_rect(t, p, y0=0.085)),
            ("0.085 inside the top edge", lambda t, p: pin_rect(t, p, y1=t.site.height - 0.085)),
            ("0.17 square", lambda t, p: pin_rect(t, p, width=0.17, height=0.17)),
        ]
    ],
    ("D pin on met1", lambda t: {"pins.D.layer": "met1"}),
]


def test_real_template_loads():
    t = template.load(SPEC)
    assert t.tracks.met1_count == 8
    assert t.tracks.met1_pitch == pytest.approx(0.34)
    assert t.tracks.bit_pitch == pytest.approx(8 * 0.34)
    assert t.tracks.bit_pitch == pytest.approx(2.72)
    assert t.site.height == pytest.approx(t.tracks.bit_pitch)
    assert template.load() == t
    print("template: spec/template.toml loads, bit pitch 8 tracks of 0.34 (2.72 um)")


def test_typed_access_and_helpers():
    t = template.load(SPEC)

    # Compare every value with the parsed file
    for dotted in dotted_keys(REAL_DATA, tables=False):
        assert attribute(t, dotted) == functools.reduce(dict.get, dotted.split("."), REAL_DATA), dotted

    # Exercise the helpers
    assert t.spine_names == ("CLK", "CLKB", "SE", "DE", "RESET_B")
    assert [t.spine_x(name) for name in t.spine_names] == [REAL_DATA["spines"][name] for name in t.spine_names]
    assert t.met1_track_y(0) == pytest.approx(t.tracks.met1_offset)
    assert t.met1_track_y(3) == pytest.approx(t.tracks.met1_offset + 3 * t.tracks.met1_pitch)
    assert t.vertical_track_x(2) == pytest.approx(t.tracks.vertical_offset + 2 * t.tracks.vertical_pitch)
    assert t.is_on_vertical_grid(t.spines.CLK)
    assert t.is_on_vertical_grid(t.spines.CLK + 0.9e-6)
    assert not t.is_on_vertical_grid(t.spines.CLK + 0.001)
    with pytest.raises(ValueError):
        t.spine_x("Q")

    # Refuse changes to a loaded template
    with pytest.raises(dataclasses.FrozenInstanceError):
        t.site.height = 3.06
    print("template: every key reachable, helpers agree with the file")


def test_layer_numbers():
    t = template.load(SPEC)
    assert t.layer("diff") == (65, 20)
    assert t.layer("tap") == (65, 44)
    assert t.layer("poly") == (66, 20)
    assert t.layer("hvtp") == (78, 44)
    assert t.layer("boundary") == (235, 4)
    assert template.layer("li1", "label") == (67, 5)
    assert template.layer("met2", "label") == (69, 5)
    assert template.layer("met1", "pin") == (68, 16)
    with pytest.raises(ValueError):
        template.layer("met3")
    with pytest.raises(ValueError):
        template.layer("poly", "pin")
    print("template: sky130 layer numbers")


@pytest.mark.parametrize("case, edit, key", REJECTED, ids=[row[0] for row in REJECTED])
def test_rejected(tmp_path, case, edit, key):
    path = write(tmp_path, set_values(REAL_TEXT, edit(template.load(SPEC))))
    assert_rejected(path, f"{key}: ")
    print(f"template: {case} rejected")


@pytest.mark.parametrize("name", PIN_NAMES)
@pytest.mark.parametrize("case, edit, key, part", PIN_REJECTED, ids=[row[0] for row in PIN_REJECTED])
def test_pin_rejected(tmp_path, name, case, edit, key, part):
    values = {f"pins.{name}.{field}": value for field, value in edit(template.load(SPEC), name).items()}
    message = assert_rejected(write(tmp_path, set_values(REAL_TEXT, values)), f"pins.{name}.{key}: ")
    assert part in message, message
    print(f"template: {name} pin {case} rejected")


@pytest.mark.parametrize("case, edit", ACCEPTED, ids=[row[0] for row in ACCEPTED])
def test_accepted(tmp_path, case, edit):
    values = edit(template.load(SPEC))
    loaded = template.load(write(tmp_path, set_values(REAL_TEXT, values)))
    for dotted, value in values.items():
        assert attribute(loaded, dotted) == pytest.approx(value), dotted
    print(f"template: {case} accepted")


@pytest.mark.parametrize("key", dotted_keys(REAL_DATA, tables=False))
def test_missing_key(tmp_path, key):
    assert_rejected(write(tmp_path, drop_key(REAL_TEXT, key)), f"{key}: missing key")
    print(f"template: missing {key} rejected")


@pytest.mark.parametrize("table", dotted_keys(REAL_DATA, tables=True))
def test_missing_table(tmp_path, table):
    assert_rejected(write(tmp_path, drop_table(REAL_TEXT, table)), f"{table}: missing table")
    print(f"template: missing [{table}] rejected")


# Structural edits of the real file. A row is (case, edit of the text, start of the message).
STRUCTURE = [
    (
        "misspelt key",
        lambda text: add_line(drop_key(text, "tracks.bit_pitch"), "tracks", "bit_pich = 2.72"),
        "tracks.bit_pich: unknown key (did you mean bit_pitch?)",
    ),
    ("extra key in a pin", lambda text: add_line(text, "pins.D", 'net = "D"'), "pins.D.net: unknown key"),
    ("extra pin", lambda text: text + '[pins.E]\nlayer = "li1"\nrect = [1.0, 1.0, 1.2, 1.2]\n', "pins.E: unknown key"),
    ("extra table", lambda text: text + "[spine]\nwidth = 0.14\n", "spine: unknown key (did you mean spines?)"),
    ("site as a number", lambda text: "site = 3\n" + drop_table(text, "site"), "site: expected a table"),
    ("pin as a string", lambda text: drop_table(text, "pins.Q") + '[pins]\nQ = "li1"\n', "pins.Q: expected a table"),
]


@pytest.mark.parametrize("case, edit, start", STRUCTURE, ids=[row[0] for row in STRUCTURE])
def test_structure_rejected(tmp_path, case, edit, start):
    assert_rejected(write(tmp_path, edit(REAL_TEXT)), start)
    print(f"template: {case} rejected")


@pytest.mark.parametrize(
    "case, start, part",
    [
        ("garbled.toml", "not valid TOML: ", "line 4"),
        ("missing_key.toml", "site.height: missing key", ""),
        ("missing_table.toml", "tracks: missing table", ""),
    ],
)
def test_case_files(case, start, part):
    message = assert_rejected(CASES / case, start)
    assert part in message, message
    print(f"template: {case} rejected")


def test_unreadable(tmp_path):
    assert_rejected(tmp_path / "absent.toml", "cannot read: ")
    assert_rejected(tmp_path, "cannot read: ")
    path = tmp_path / "latin1.toml"
    path.write_bytes(REAL_TEXT.replace("unithd", "unith\xe9").encode("latin-1"))
    assert_rejected(path, "not valid TOML: ")
    print("template: missing, directory and non-UTF-8 files rejected")

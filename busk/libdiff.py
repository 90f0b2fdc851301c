"""Liberty comparison."""

import argparse
import itertools
import math
import sys
from collections import Counter
from dataclasses import dataclass, field

from busk import libread
from busk.libread import DEFAULT_TIMING_TYPE, LibertyError

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
CELL_FIGURES = ("area", "cell_leakage_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TABLE_GROUPS = ("timing", "internal_power")
RELATIVE = 0.01
ABSOLUTE_NS = 0.0005
LIMITS = "1 % or 0.5 ps"

# Deviations that meet a limit exactly can land a rounding step past it
ROUNDING = 1e-9


@dataclass
class Row:
    cell: str
    kind: str
    entries: int = 0
    beyond: int = 0
    largest: float = 0.0
    relative: float = 0.0
    position: str = ""
    unit: str = ""
    difference: str = ""

    @property
    def within(self) -> bool:
        return not self.difference and self.beyond == 0

    def __str__(self) -> str:
        name = " ".join(filter(None, (self.cell, self.kind)))
        if self.difference:
            return f"{name}: {self.difference}"
        count = f"{self.entries} {'entry' if self.entries == 1 else 'entries'}"
        unit = f" {self.unit}" if self.unit else ""
        share = "from 0" if math.isinf(self.relative) else f"{100 * self.relative:.2f} %"
        where = f" at {self.position}" if self.position else ""
        verdict = "within" if self.within else f"{self.beyond} beyond"
        return f"{name}: {count}, largest {self.largest:+.4g}{unit} ({share}){where}, {verdict}"


@dataclass
class Kind:
    time: bool
    indices: tuple = None
    values: dict = field(default_factory=dict)


@dataclass
class Figures:
    path: str
    time_unit: str
    scale: float
    scopes: dict = field(default_factory=dict)
    kinds: dict = field(default_factory=dict)

    def scope(self, scope: tuple):
        for depth in range(1, len(scope) + 1):
            self.scopes.setdefault(scope[:depth], 0)

    def add(self, key: tuple, position, value: float, scope: tuple, time=False, indices=None):
        kind = self.kinds.setdefault(key, Kind(time, indices))
        kind.values[position] = value
        self.scope(scope)
        for depth in range(1, len(scope) + 1):
            self.scopes[scope[:depth]] += 1


def gather(library: libread.Library) -> Figures:
    cells = library.root.all("cell")
    if not cells:
        raise LibertyError(f"{library.path}: holds no cell")
    figures = Figures(library.path, library.root.attributes.get("time_unit", ""), library.time_unit_ns)
    names = set()
    for cell in cells:
        if cell.name in names:
            raise LibertyError(f"{cell.where}: cell {cell.name} is given twice")
        names.add(cell.name)
        _gather_cell(library, cell, figures)
    return figures


def _gather_cell(library, cell, figures):
    name = cell.name
    figures.scope((name,))

    # Take the cell's own figures
    for attribute in CELL_FIGURES:
        if attribute in cell.attributes:
            figures.add((name, attribute), (), _number(cell, attribute), (name, attribute))

    # Match leakage states by their condition
    seen = Counter()
    for leakage in cell.all("leakage_power"):
        when = leakage.attributes.get("when", "")
        seen[when] += 1
        state = ("leakage_power", when, seen[when])
        figures.add((name, "leakage_power"), state, _number(leakage, "value"), (name, state))

    # Walk the pins and their timing and power groups
    pins = set()
    for pin in cell.all("pin"):
        if pin.name in pins:
            raise LibertyError(f"{pin.where}: pin {pin.name} of cell {name} is given twice")
        pins.add(pin.name)
        pin_scope = (name, ("pin", pin.name))
        figures.scope(pin_scope)
        for attribute in CAPACITANCES:
            if attribute in pin.attributes:
                figures.add((name, "pin capacitance"), (pin.name, attribute), _number(pin, attribute), pin_scope + (attribute,))

        seen = Counter()
        for group in pin.groups:
            if group.kind not in TABLE_GROUPS:
                continue
            label = group.attributes.get("timing_type", DEFAULT_TIMING_TYPE) if group.kind == "timing" else group.kind
            base = (label, group.attributes.get("related_pin", ""), group.attributes.get("when", ""))
            seen[base] += 1
            group_scope = pin_scope + (("group", *base, seen[base]),)
            figures.scope(group_scope)
            for table_group in group.groups:
                if "values" not in table_group.complex:
                    continue
                table = library.table(table_group)
                table_scope = group_scope + (table_group.kind,)
                time = table_group.kind in TIME_TABLES
                for position in itertools.product(*(range(len(index)) for index in table.indices)):
                    figures.add(table_scope, position, table.at(position), table_scope, time, table.indices)


def _number(group, attribute: str) -> float:
    text = group.attributes.get(attribute)
    if text is None:
        owner = " ".join(filter(None, (group.kind, group.name)))
        raise LibertyError(f"{group.where}: {owner} has no {attribute}")
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{group.where}: {attribute} '{text}' is not a number") from None


def compare(before, after) -> list:
    old, new = _figures(before), _figures(after)
    shown = _shown_related(old, new)
    rows = []

    # Flag a change of time unit, though the tables are compared in ns
    if old.time_unit.replace(" ", "") != new.time_unit.replace(" ", ""):
        rows.append(Row("", "time_unit", difference=f"{old.time_unit} in {old.path}, {new.time_unit} in {new.path}"))

    # Find what one file holds and the other lacks, at its outermost level
    missing = []
    for figures, other in ((old, new), (new, old)):
        for scope, count in figures.scopes.items():
            if scope not in other.scopes and (len(scope) == 1 or scope[:-1] in other.scopes):
                missing.append((scope, figures.path, count))

    # Compare cell by cell, then list what the cell lacks in either file
    cells = list(dict.fromkeys(scope[0] for scope in itertools.chain(old.scopes, new.scopes)))
    keys = list(dict.fromkeys(itertools.chain(old.kinds, new.kinds)))
    for cell in cells:
        for key in keys:
            if key[0] == cell and key in old.kinds and key in new.kinds:
                row = _compare_kind(key, old, new, shown)
                if row is not None:
                    rows.append(row)
        for scope, path, count in missing:
            if scope[0] == cell:
                rows.append(Row(cell, _describe(scope, shown), entries=count, difference=f"only in {path}{_count(count)}"))
    return rows


def _figures(item) -> Figures:
    if isinstance(item, Figures):
        return item
    return gather(item if isinstance(item, libread.Library) else libread.read(item))


def _compare_kind(key, old, new, shown):
    before, after = old.kinds[key], new.kinds[key]
    cell, label = key[0], _describe(key, shown)

    # Refuse to compare tables over different grids
    if before.indices != after.indices:
        return Row(cell, label, entries=max(len(before.values), len(after.values)), difference=_index_difference(before.indices, after.indices, old.path, new.path))

    floor = ABSOLUTE_NS if before.time else 0.0
    row = Row(cell, label, unit="ns" if before.time else "")
    worst = -1.0
    for position, first in before.values.items():
        if position not in after.values:
            continue
        second = after.values[position]
        if before.time:
            first, second = first * old.scale, second * new.scale
        deviation = second - first
        limit = max(RELATIVE * abs(first), floor)
        if abs(deviation) > limit * (1 + ROUNDING):
            row.beyond += 1
        row.entries += 1

        # Keep the entry nearest its limit, or furthest past it
        ratio = abs(deviation) / limit if limit else (math.inf if deviation else 0.0)
        if ratio > worst:
            worst = ratio
            row.largest = deviation
            row.relative = abs(deviation) / abs(first) if first else (math.inf if deviation else 0.0)
            row.position = _position(position)
    return row if row.entries else None


def _count(count: int) -> str:
    if not count:
        return ""
    return f" ({count} {'figure' if count == 1 else 'figures'})"


def _index_difference(first, second, first_path, second_path) -> str:
    if len(first) != len(second):
        return f"{len(first)} indices in {first_path}, {len(second)} in {second_path}"
    number = next(number for number, (one, other) in enumerate(zip(first, second)) if one != other)
    return f"index_{number + 1} differs between {first_path} and {second_path}"


def _shown_related(old, new) -> set:
    # Name the related pin only where a pin has groups of one type from several pins
    related = {}
    for scope in itertools.chain(old.scopes, new.scopes):
        if len(scope) >= 3 and scope[2][0] == "group":
            _, label, pin_related, when, _ = scope[2]
            related.setdefault((scope[0], scope[1][1], label, when), set()).add(pin_related)
    return {group for group, pins in related.items() if len(pins) > 1}


def _describe(scope: tuple, shown: set) -> str:
    words = []
    pin = None
    for element in scope[1:]:
        if isinstance(element, str):
            words.append(element)
        elif element[0] == "pin":
            pin = element[1]
            words += ["pin", pin]
        elif element[0] == "leakage_power":
            words.append(f"leakage_power {_position(element)}")
        else:
            _, label, related, when, count = element
            words = [label, pin]
            if (scope[0], pin, label, when) in shown:
                words.append(f"({related})")
            if when:
                words.append(f'when "{when}"')
            if count > 1:
                words.append(f"#{count}")
    return " ".join(words)


def _position(position) -> str:
    if not position:
        return ""
    if position[0] == "leakage_power":
        _, when, count = position
        return f'when "{when}"' + (f" #{count}" if count > 1 else "")
    if isinstance(position[0], str):
        return " ".join(position)
    return f"[{', '.join(map(str, position))}]"


def summary(rows: list) -> str:
    figures = sum(row.entries for row in rows)
    beyond = sum(row.beyond for row in rows)
    differences = sum(1 for row in rows if row.difference)
    if not beyond and not differences:
        return f"libdiff: {figures} figures, all within {LIMITS}"
    line = f"libdiff: {figures} figures, {beyond} beyond {LIMITS}"
    if differences:
        line += f", {differences} {'difference' if differences == 1 else 'differences'} in content"
    return line


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m busk.libdiff", description=f"Compare two Liberty files of one library, entry by entry, within {LIMITS}.")
    parser.add_argument("before", help="Liberty file taken as the reference")
    parser.add_argument("after", help="Liberty file compared against it")
    arguments = parser.parse_args(argv)

    # Read both files before printing any row
    files = []
    for path in (arguments.before, arguments.after):
        print(f"libdiff: read {path}", flush=True)
        try:
            files.append(gather(libread.read(path)))
        except LibertyError as error:
            print(f"libdiff: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
            return 2

    rows = compare(*files)
    cell = None
    for row in rows:
        if row.cell != cell and cell is not None:
            print()
        cell = row.cell
        print(row)
    print(summary(rows))
    return 0 if all(row.within for row in rows) else 1


if __name__ == "__main__":
    raise SystemExit(main())

"""Liberty reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\f]+|\\[ \t\r\f]*\n)
    | (?P<newline>\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<open_comment>/\*)
    | (?P<string>"(?:[^"\\\n]|\\.)*")
    | (?P<mark>[{}():;,])
    | (?P<word>[^\s{}():;,"]+)
    """,
    re.DOTALL | re.VERBOSE,
)
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001, "1us": 1000.0}
DEFAULT_TIMING_TYPE = "combinational"


class LibertyError(ValueError):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Group:
    kind: str
    arguments: list
    source: str
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.arguments[0] if self.arguments else ""

    @property
    def where(self) -> str:
        return f"{self.source}:{self.line}"

    def all(self, kind: str) -> list:
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind: str, name: str):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        return found[0] if found else None

    def pin(self, name: str) -> "Group":
        pin = self.find("pin", name)
        if pin is None:
            raise LibertyError(f"{self.where}: {self.kind} {self.name} has no pin {name}")
        return pin

    def timings(self, related_pin=None, timing_type=None) -> list:
        found = []
        for timing in self.all("timing"):
            if related_pin is not None and related_pin not in timing.attributes.get("related_pin", "").split():
                continue
            if timing_type is not None and timing.attributes.get("timing_type", DEFAULT_TIMING_TYPE) != timing_type:
                continue
            found.append(timing)
        return found


@dataclass
class Table:
    variables: tuple
    indices: tuple
    values: list

    def at(self, positions) -> float:
        if len(positions) != len(self.indices):
            raise LibertyError(f"a table of {len(self.indices)} indices cannot be read at {len(positions)}")
        value = self.values
        for position in positions:
            value = value[position]
        return value


@dataclass
class Library:
    root: Group
    path: str

    @property
    def name(self) -> str:
        return self.root.name

    @property
    def time_unit_ns(self) -> float:
        unit = self.root.attributes.get("time_unit")
        if unit is None:
            raise LibertyError(f"{self.root.where}: library {self.name} has no time_unit")
        scale = TIME_UNITS.get(unit.replace(" ", ""))
        if scale is None:
            raise LibertyError(f"{self.root.where}: unknown time_unit '{unit}'")
        return scale

    def holds(self, name: str) -> bool:
        return self.root.find("cell", name) is not None

    def cell(self, name: str) -> Group:
        cell = self.root.find("cell", name)
        if cell is None:
            raise LibertyError(f"{self.path}: no cell {name}")
        return cell

    def table(self, group: Group) -> Table:
        where = f"{group.where}: {group.kind}"
        if len(group.arguments) != 1:
            raise LibertyError(f"{where} names no template")
        template_name = group.name
        values = [_numbers(text, where) for text in _complex(group, "values", where)]

        # Take the axes from the template, and any index from the table itself
        if template_name == "scalar":
            variables = ()
            indices = ()
        else:
            template = self._template(template_name)
            if template is None:
                raise LibertyError(f"{where} uses the unknown template {template_name}")
            variables = []
            indices = []
            for number in range(1, 4):
                variable = template.attributes.get(f"variable_{number}")
                if variable is None:
                    break
                key = f"index_{number}"
                own = group.complex.get(key) or template.complex.get(key)
                if not own:
                    raise LibertyError(f"{where} has no {key} for {variable}")
                indices.append(tuple(_numbers(" ".join(own[-1]), f"{where} {key}")))
                variables.append(variable)
            variables, indices = tuple(variables), tuple(indices)

        return Table(variables, indices, _shape(values, indices, where))

    def tables(self) -> list:
        """Every table of the library. Reading them all checks that each one is whole."""
        found = []
        waiting = [self.root]
        while waiting:
            group = waiting.pop()
            if "values" in group.complex and not group.kind.endswith("_template"):
                found.append(self.table(group))
            waiting += reversed(group.groups)
        return found

    def _template(self, name: str):
        for group in self.root.groups:
            if group.kind.endswith("_template") and group.name == name:
                return group
        return None


def read(path) -> Library:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not text: {error.reason} at byte {error.start}") from error
    return parse(text, str(path))


def parse(text: str, source: str = "<liberty>") -> Library:
    groups = _Parser(_tokens(text, source), source).statements(None)
    if not groups:
        raise LibertyError(f"{source}: no library group")
    if len(groups) != 1 or groups[0].kind != "library":
        raise LibertyError(f"{source}: expected one library group at the top, found {', '.join(group.kind for group in groups)}")
    return Library(groups[0], source)


def _tokens(text: str, source: str) -> list:
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: a string is not closed on its line")
        kind = match.lastgroup
        if kind == "open_comment":
            raise LibertyError(f"{source}:{line}: a comment is not closed")
        if kind in ("word", "mark", "string"):
            tokens.append(Token(kind, match.group(), line))
        elif kind == "newline":
            tokens.append(Token("newline", "\n", line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, tokens: list, source: str):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def statements(self, parent):
        items = []
        while True:
            token = self._next_significant()
            if token is None:
                if parent is not None:
                    raise LibertyError(
                        f"{self.source}:{parent.line}: unbalanced braces, {parent.kind} ({', '.join(parent.arguments)}) is not closed"
                    )
                return items
            if token.text == "}" and token.kind == "mark":
                if parent is None:
                    raise LibertyError(f"{self.source}:{token.line}: unbalanced braces, '}}' closes no group")
                return items
            if token.kind == "mark" and token.text == ";":
                continue
            if token.kind != "word":
                raise LibertyError(f"{self.source}:{token.line}: expected a name, found '{token.text}'")
            items.append(self._statement(token, parent))

    def _statement(self, name: Token, parent):
        follow = self._next_significant()
        if follow is None:
            raise LibertyError(f"{self.source}:{name.line}: {name.text} ends the file")

        # Simple attribute, ended by a semicolon or the end of its line
        if follow.text == ":" and follow.kind == "mark":
            words = []
            while True:
                token = self._peek()
                if token is None or token.kind == "newline" or (token.kind == "mark" and token.text in ";}"):
                    if token is not None and token.text == ";":
                        self.position += 1
                    break
                if token.kind == "mark":
                    raise LibertyError(f"{self.source}:{token.line}: unexpected '{token.text}' in {name.text}")
                words.append(_unquote(token.text))
                self.position += 1
            if not words:
                raise LibertyError(f"{self.source}:{name.line}: {name.text} has no value")
            self._owner(parent, name).attributes[name.text] = " ".join(words)
            return None

        if not (follow.text == "(" and follow.kind == "mark"):
            raise LibertyError(f"{self.source}:{follow.line}: expected ':' or '(' after {name.text}, found '{follow.text}'")
        arguments = self._arguments(name)

        # Group, or else a complex attribute
        token = self._peek_significant()
        if token is not None and token.kind == "mark" and token.text == "{":
            self._next_significant()
            group = Group(name.text, arguments, self.source, name.line)
            for item in self.statements(group):
                if isinstance(item, Group):
                    group.groups.append(item)
            return group
        self._owner(parent, name).complex.setdefault(name.text, []).append(arguments)
        return None

    def _arguments(self, name: Token) -> list:
        arguments = []
        words = []
        while True:
            token = self._next_significant()
            if token is None:
                raise LibertyError(f"{self.source}:{name.line}: the arguments of {name.text} are not closed")
            if token.kind == "mark" and token.text == ")":
                if words:
                    arguments.append(" ".join(words))
                elif arguments:
                    raise LibertyError(f"{self.source}:{token.line}: empty argument in {name.text}")
                return arguments
            if token.kind == "mark" and token.text == ",":
                if not words:
                    raise LibertyError(f"{self.source}:{token.line}: empty argument in {name.text}")
                arguments.append(" ".join(words))
                words = []
                continue
            if token.kind == "mark":
                raise LibertyError(f"{self.source}:{token.line}: unexpected '{token.text}' in the arguments of {name.text}")
            words.append(_unquote(token.text))

    def _owner(self, parent, name: Token) -> Group:
        if parent is None:
            raise LibertyError(f"{self.source}:{name.line}: {name.text} lies outside the library group")
        return parent

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _peek_significant(self):
        position = self._significant()
        return self.tokens[position] if position < len(self.tokens) else None

    def _next_significant(self):
        position = self._significant()
        if position >= len(self.tokens):
            self.position = position
            return None
        self.position = position + 1
        return self.tokens[position]

    def _significant(self) -> int:
        position = self.position
        while position < len(self.tokens) and self.tokens[position].kind == "newline":
            position += 1
        return position


def _unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return re.sub(r"\\\n", "", text[1:-1])
    return text


def _complex(group: Group, key: str, where: str) -> list:
    found = group.complex.get(key)
    if not found:
        raise LibertyError(f"{where} has no {key}")
    if len(found) > 1:
        raise LibertyError(f"{where} has {key} {len(found)} times")
    return found[0]


def _numbers(text: str, where: str) -> list:
    numbers = []
    for word in re.split(r"[,\s]+", text):
        if not word:
            continue
        try:
            numbers.append(float(word))
        except ValueError:
            raise LibertyError(f"{where} holds '{word}', which is not a number") from None
    return numbers


def _shape(rows: list, indices: tuple, where: str):
    sizes = [len(index) for index in indices]
    expected = 1
    for size in sizes:
        expected *= size
    flat = [value for row in rows for value in row]

    # Rows of the last index, or one flat list
    shape = f"{' x '.join(map(str, sizes))} points" if sizes else "scalar point"
    if len(rows) > 1:
        width = sizes[-1] if sizes else 1
        if len(rows) * width != expected or any(len(row) != width for row in rows):
            lengths = ", ".join(str(len(row)) for row in rows)
            raise LibertyError(f"{where} has rows of {lengths} values where its {shape} need {expected // width} rows of {width}")
    elif len(flat) != expected:
        raise LibertyError(f"{where} has {len(flat)} values where its {shape} need {expected}")

    if not sizes:
        return flat[0]
    return _nest(flat, sizes)


def _nest(flat: list, sizes: list):
    if len(sizes) == 1:
        return list(flat)
    step = len(flat) // sizes[0]
    return [_nest(flat[start : start + step], sizes[1:]) for start in range(0, len(flat), step)]

"""A small Liberty reader: groups, simple and complex attributes, and table lookup."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {label}")
        return found[0]

    def number(self, name):
        try:
            return float(self.attributes[name])
        except (KeyError, TypeError, ValueError) as error:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): no number {name}") from error


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty at {text[position:position + 40]!r}")
            return
        position = match.end()
        comment, string, _, punctuation, word = match.groups()
        if comment is not None or (string is None and punctuation is None and word is None):
            continue
        yield string[1:-1] if string is not None else (punctuation or word), string is not None


def parse(text):
    stream = list(tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(stream):
            raise LibertyError("Liberty ends inside a group")
        position += 1
        return stream[position - 1]

    def arguments():
        values, current = [], ""
        while True:
            token, quoted = take()
            if token == ")" and not quoted:
                if current:
                    values.append(current)
                return values
            if token == "," and not quoted:
                values.append(current)
                current = ""
            else:
                current = f"{current} {token}".strip() if current and not quoted else current + token
    def body(group):
        while True:
            token, quoted = take()
            if token == "}" and not quoted:
                return group
            name = token
            mark, _ = take()
            if mark == ":":
                value, _ = take()
                end, _ = take()
                if end != ";":
                    raise LibertyError(f"{name}: expected ';' after {value!r}, found {end!r}")
                group.attributes[name] = value
            elif mark == "(":
                args = arguments()
                after, _ = take()
                if after == "{":
                    group.groups.append(body(Group(name, args)))
                elif after == ";":
                    group.attributes[name] = args
                else:
                    raise LibertyError(f"{name}: expected '{{' or ';', found {after!r}")
            else:
                raise LibertyError(f"{name}: expected ':' or '(', found {mark!r}")

    kind, _ = take()
    if take()[0] != "(":
        raise LibertyError("no library group")
    args = arguments()
    if take()[0] != "{":
        raise LibertyError("no library body")
    library = body(Group(kind, args))
    if position != len(stream):
        raise LibertyError("text after the library group")
    return library


def read(path):
    try:
        return parse(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from error


def numbers(text):
    try:
        return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]
    except ValueError as error:
        raise LibertyError(f"not a list of numbers: {text!r}") from error


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def lookup(self, first, second=None):
        """Bilinear in the grid, linear beyond its ends, as STA extrapolates."""
        def place(axis, value):
            if len(axis) == 1:
                return 0, 0.0
            index = 0
            while index < len(axis) - 2 and value > axis[index + 1]:
                index += 1
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
        i, x = place(self.index_1, first)
        if not self.index_2:
            row = [line[0] for line in self.values]
            return row[i] + x * (row[min(i + 1, len(row) - 1)] - row[i])
        j, y = place(self.index_2, second)
        i1, j1 = min(i + 1, len(self.index_1) - 1), min(j + 1, len(self.index_2) - 1)
        low = self.values[i][j] + y * (self.values[i][j1] - self.values[i][j])
        high = self.values[i1][j] + y * (self.values[i1][j1] - self.values[i1][j])
        return low + x * (high - low)


def table(group, templates=None):
    """A table group, with indices from the group or its template."""
    template = (templates or {}).get(group.args[0] if group.args else "")
    index_1 = group.attributes.get("index_1") or (template.attributes.get("index_1") if template else None)
    index_2 = group.attributes.get("index_2") or (template.attributes.get("index_2") if template else None)
    values = group.attributes.get("values")
    if not index_1 or not values:
        raise LibertyError(f"{group.kind}: no index_1 or values")
    rows = [numbers(line) for line in values]
    first = numbers(index_1[0])
    second = numbers(index_2[0]) if index_2 else []
    if len(rows) == 1 and len(first) > 1 and len(rows[0]) == len(first) and not second:
        rows = [[value] for value in rows[0]]
    if len(rows) != len(first) or any(len(line) != max(len(second), 1) for line in rows):
        raise LibertyError(f"{group.kind}: values do not fit the indices")
    return Table(first, second, rows)


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.find(kind):
            found[group.args[0]] = group
    return found

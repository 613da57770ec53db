"""Reader of Liberty libraries in the style of the kit's sg13g2_stdcell files.

read() returns the library as a tree of groups, each with its arguments, its
simple and complex attributes and its child groups in file order. Lookup tables
are read as floats with table() and evaluated with interpolate(). Whatever the
reader cannot parse raises LibertyError with the file and line.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

_SPACE = re.compile(r"[ \t\r\f]+")
_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
_STRING = re.compile(r'"((?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*)"')
# A bus subscript such as A[8:0] is part of its word
_WORD = re.compile(r'(?:[^\s{}():;,"\\/\[]|/(?!\*)|\[[^\]\n]*\])+')
_PUNCTUATION = "{}():;,"

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")

# Table attributes, read as lists of numbers when the file is read
NUMERIC_ATTRIBUTES = re.compile(r"index_\d|values")


class LibertyError(Exception):
    """A Liberty file is missing, cannot be parsed or lacks what was asked of it."""


_REQUIRED = object()


@dataclass
class Attribute:
    name: str
    value: object
    line: int


@dataclass
class ComplexAttribute:
    name: str
    values: list
    lines: list
    line: int
    numbers: list = None


@dataclass
class Group:
    kind: str
    arguments: list
    path: str
    line: int
    parent: "Group | None" = None
    attributes: dict = field(default_factory=dict)
    complex_attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.arguments)})"

    def attribute(self, name, default=_REQUIRED):
        """Value of a simple attribute; a missing one is an error unless a default is given."""
        if name in self.attributes:
            return self.attributes[name].value
        if default is _REQUIRED:
            raise LibertyError(f"{self.where}: {self.title()} has no attribute {name}")
        return default

    def complex_attribute(self, name):
        """The one complex attribute of that name, or None."""
        found = [attribute for attribute in self.complex_attributes if attribute.name == name]
        if len(found) > 1:
            raise LibertyError(f"{self.path}:{found[1].line}: {self.title()} has {name} twice")
        return found[0] if found else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


@dataclass
class Table:
    """A lookup table in floats.

    values[i][j] belongs to index_1[i] and index_2[j]. A one-dimensional table
    has one row over index_1, and a scalar one a single value.
    """

    kind: str
    template: str
    variables: list
    index_1: list
    index_2: list
    values: list
    where: str

    def value_range(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)


# Tokens

def _tokens(text, path):
    """Tokens (kind, text, line) with kind 'string', 'word' or the punctuation character."""
    tokens = []
    position = 0
    line = 1
    length = len(text)
    while position < length:
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
            continue
        match = _SPACE.match(text, position)
        if match:
            position = match.end()
            continue
        if character == "\\":
            match = _CONTINUATION.match(text, position)
            if not match:
                raise LibertyError(f"{path}:{line}: backslash that does not end the line")
            line += 1
            position = match.end()
            continue
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is not closed")
            line += text.count("\n", position, end)
            position = end + 2
            continue
        if character == '"':
            match = _STRING.match(text, position)
            if not match:
                raise LibertyError(f"{path}:{line}: string is not closed on its line")
            tokens.append(("string", _CONTINUATION.sub("", match.group(1)), line))
            line += match.group(0).count("\n")
            position = match.end()
            continue
        if character in _PUNCTUATION:
            tokens.append((character, character, line))
            position += 1
            continue
        match = _WORD.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: unexpected character {character!r}")
        tokens.append(("word", match.group(0), line))
        position = match.end()
    return tokens


def _value(kind, text):
    """A quoted string stays text, an unquoted number becomes a float."""
    if kind == "word" and NUMBER.fullmatch(text):
        return float(text)
    return text


def _numbers(attribute, text, line, path):
    if not isinstance(text, str):
        return [text]
    numbers = []
    for item in text.split(","):
        item = item.strip()
        if not NUMBER.fullmatch(item):
            raise LibertyError(f"{path}:{line}: {attribute.name} has {item!r}, which is not a number")
        numbers.append(float(item))
    return numbers


# Parser

class _Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self, expected, context):
        token = self.peek()
        if token is None:
            raise LibertyError(f"{self.path}: file ends inside {context}")
        if token[0] not in expected:
            wanted = " or ".join(f"'{kind}'" if kind in _PUNCTUATION else f"a {kind}" for kind in expected)
            raise LibertyError(f"{self.path}:{token[2]}: expected {wanted} in {context}, found {token[1]!r}")
        self.position += 1
        return token

    def arguments(self, name, line):
        """Arguments between the brackets after name, the opening bracket already taken."""
        context = f"{name} at line {line}"
        values = []
        token = self.take(("string", "word", ")"), context)
        while token[0] != ")":
            values.append(token)
            token = self.take((",", ")"), context)
            if token[0] == ",":
                token = self.take(("string", "word"), context)
        return values

    def group(self, kind, arguments, line, parent):
        group = Group(kind, [text for _, text, _ in arguments], self.path, line, parent)
        context = f"{group.title()} opened at line {line}"
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(f"{self.path}: {context} is not closed")
            if token[0] == "}":
                self.position += 1
                return group
            _, name, name_line = self.take(("word",), context)
            token = self.take((":", "("), f"{name} at line {name_line}")
            if token[0] == ":":
                kind_of_value, text, _ = self.take(("string", "word"), f"{name} at line {name_line}")
                self.take((";",), f"{name} at line {name_line}")
                if name in group.attributes:
                    raise LibertyError(f"{self.path}:{name_line}: {group.title()} has {name} twice, "
                                       f"first at line {group.attributes[name].line}")
                group.attributes[name] = Attribute(name, _value(kind_of_value, text), name_line)
                continue
            values = self.arguments(name, name_line)
            token = self.take((";", "{"), f"{name} at line {name_line}")
            if token[0] == ";":
                attribute = ComplexAttribute(name, [_value(kind_of_value, text) for kind_of_value, text, _ in values],
                                             [value_line for _, _, value_line in values], name_line)
                if NUMERIC_ATTRIBUTES.fullmatch(name):
                    attribute.numbers = [_numbers(attribute, value, value_line, self.path)
                                         for value, value_line in zip(attribute.values, attribute.lines)]
                group.complex_attributes.append(attribute)
            else:
                group.groups.append(self.group(name, values, name_line, group))


def parse(text, path="<text>"):
    """The library group of a Liberty text."""
    parser = _Parser(_tokens(text, path), path)
    _, kind, line = parser.take(("word",), "the file")
    if kind != "library":
        raise LibertyError(f"{path}:{line}: file starts with {kind!r}, not a library group")
    parser.take(("(",), "the library header")
    arguments = parser.arguments(kind, line)
    parser.take(("{",), "the library header")
    library = parser.group(kind, arguments, line, None)
    token = parser.peek()
    if token is not None:
        raise LibertyError(f"{path}:{token[2]}: {token[1]!r} after the end of the library")
    return library


def read(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"Liberty file {path} is not a text file") from None
    return parse(text, str(path))


# Cells, pins and timing groups

def cells(library):
    return library.children("cell")


def cell(library, name):
    found = [group for group in cells(library) if group.name == name]
    if not found:
        names = ", ".join(group.name for group in cells(library)) or "none"
        raise LibertyError(f"{library.path}: no cell {name} (cells: {names})")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where}: cell {name} is defined twice")
    return found[0]


def pins(cell_group):
    return cell_group.children("pin")


def pin(cell_group, name):
    found = [group for group in pins(cell_group) if group.name == name]
    if not found:
        raise LibertyError(f"{cell_group.where}: cell {cell_group.name} has no pin {name}")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where}: pin {name} of {cell_group.name} is defined twice")
    return found[0]


def timing_type(timing):
    """The timing group's type; Liberty's default is combinational."""
    return timing.attribute("timing_type", "combinational")


def timings(pin_group, kind=None, related_pin=None):
    """Timing groups of a pin, optionally of one type and from one related pin."""
    found = []
    for timing in pin_group.children("timing"):
        if kind is not None and timing_type(timing) != kind:
            continue
        if related_pin is not None and related_pin not in str(timing.attribute("related_pin", "")).split():
            continue
        found.append(timing)
    return found


# Tables

def _index(group, name):
    attribute = group.complex_attribute(name)
    if attribute is None:
        return []
    if len(attribute.values) != 1:
        raise LibertyError(f"{group.path}:{attribute.line}: {name} of {group.kind} has {len(attribute.values)} "
                           f"arguments, not one string")
    index = attribute.numbers[0]
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{group.path}:{attribute.line}: {name} of {group.kind} does not rise strictly")
    return index


def _template_variables(group):
    """Variables of the table's template, found in its library."""
    name = group.name
    if name == "scalar":
        return []
    library = group.library()
    for kind in TEMPLATE_KINDS:
        for template in library.children(kind):
            if template.name == name:
                return [template.attribute(f"variable_{number}")
                        for number in (1, 2, 3) if f"variable_{number}" in template.attributes]
    raise LibertyError(f"{group.where}: {group.kind} uses template {name}, which the library does not define")


def read_table(group):
    """A table group as floats, checked against its template and its own indexes."""
    variables = _template_variables(group)
    index_1 = _index(group, "index_1")
    index_2 = _index(group, "index_2")
    if group.complex_attribute("index_3") is not None:
        raise LibertyError(f"{group.where}: {group.kind} has index_3, and only tables of up to two indexes are read")
    attribute = group.complex_attribute("values")
    if attribute is None:
        raise LibertyError(f"{group.where}: {group.kind} has no values")
    values = attribute.numbers

    where = group.where
    if index_2 and not index_1:
        raise LibertyError(f"{where}: {group.kind} has index_2 but no index_1")
    dimensions = 2 if index_2 else 1 if index_1 else 0
    if len(variables) != dimensions:
        raise LibertyError(f"{where}: {group.kind} has {dimensions} indexes, its template {group.name} "
                           f"{len(variables)} variables")
    if dimensions == 2:
        shape = (len(index_1), len(index_2))
    else:
        shape = (1, len(index_1) or 1)
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        found = " x ".join(str(len(row)) for row in values)
        raise LibertyError(f"{where}: {group.kind} values are {len(values)} rows ({found} numbers), "
                           f"not {shape[0]} rows of {shape[1]}")
    return Table(group.kind, group.name, variables, index_1, index_2, values, where)


def describe(group):
    """A group as a message names it, a timing group by its pin, type and related pin."""
    if group.kind == "timing" and group.parent is not None:
        return (f"pin {group.parent.name}: {timing_type(group)} timing from "
                f"{group.attribute('related_pin', 'no related pin')}")
    return group.title()


def table(parent, kind):
    """The one table group of that kind (cell_rise, rise_constraint ...) in a timing or power group."""
    found = parent.children(kind)
    if not found:
        raise LibertyError(f"{parent.where}: {describe(parent)} has no {kind} table")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where}: {describe(parent)} has {kind} twice")
    return read_table(found[0])


def _interval(index, x):
    """Lower grid position and weight of x in index, with x clamped to the index range."""
    if len(index) == 1:
        return 0, 0.0
    x = min(max(x, index[0]), index[-1])
    lower = 0
    while lower < len(index) - 2 and x > index[lower + 1]:
        lower += 1
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(lookup_table, x=None, y=None):
    """Bilinear value of a table at (x, y) on (index_1, index_2), clamped to the index ranges."""
    dimensions = 2 if lookup_table.index_2 else 1 if lookup_table.index_1 else 0
    given = sum(value is not None for value in (x, y))
    if given != dimensions or (dimensions == 1 and x is None):
        raise LibertyError(f"{lookup_table.where}: {lookup_table.kind} has {dimensions} indexes, "
                           f"{given} coordinates given")
    if dimensions == 0:
        return lookup_table.values[0][0]
    if dimensions == 1:
        row = lookup_table.values[0]
        lower, weight = _interval(lookup_table.index_1, x)
        upper = min(lower + 1, len(row) - 1)
        return row[lower] * (1 - weight) + row[upper] * weight

    row, row_weight = _interval(lookup_table.index_1, x)
    column, column_weight = _interval(lookup_table.index_2, y)
    next_row = min(row + 1, len(lookup_table.index_1) - 1)
    next_column = min(column + 1, len(lookup_table.index_2) - 1)
    values = lookup_table.values
    return ((1 - row_weight) * (1 - column_weight) * values[row][column]
            + (1 - row_weight) * column_weight * values[row][next_column]
            + row_weight * (1 - column_weight) * values[next_row][column]
            + row_weight * column_weight * values[next_row][next_column])

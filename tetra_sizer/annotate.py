from dataclasses import dataclass, field
from pathlib import Path

from tetra_sizer import passives
from tetra_sizer.emit import write_atomic

SIZED_KEYS = ("W", "L", "nf", "mult")


class AnnotateError(Exception):
    pass


@dataclass(frozen=True)
class Change:
    instance: str
    key: str
    old: str | None  # None when the attribute was absent
    new: str

    def __str__(self):
        old = "absent" if self.old is None else self.old
        return f"{self.instance} {self.key} {old} -> {self.new}"


@dataclass
class Result:
    path: Path
    text: str
    instances: list = field(default_factory=list)
    changes: list = field(default_factory=list)


def format_number(value):
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") else text


def sized_values(entry):
    if isinstance(entry, passives.Capacitor):
        return {"W": format_number(entry.w), "L": format_number(entry.l), "MF": "1"}
    if isinstance(entry, passives.Resistor):
        return {"L": format_number(entry.l), "mult": "1"}
    return {
        "W": format_number(entry.w),
        "L": format_number(entry.l),
        "nf": str(entry.nf),
        "mult": str(entry.units),
    }


# XSCHEM FILE TOKENS

def _line(text, index):
    return text.count("\n", 0, index) + 1


def _tokens(text, label):
    """Yield (kind, start, end) for brace strings and bare words of an xschem file."""
    index = 0
    size = len(text)
    while index < size:
        if text[index].isspace():
            index += 1
            continue

        if text[index] == "{":
            start = index + 1
            index = start
            while index < size and text[index] != "}":
                index += 2 if text[index] == "\\" else 1
            if index >= size:
                raise AnnotateError(f"{label}: unterminated brace opened at line {_line(text, start)}")
            yield "brace", start, index
            index += 1
            continue

        start = index
        while index < size and not text[index].isspace() and text[index] != "{":
            index += 1
        yield "word", start, index


def _instances(text, label):
    """Yield (start, end) of the attribute string of every C record."""
    tokens = list(_tokens(text, label))
    position = 0
    while position < len(tokens):
        kind, start, end = tokens[position]
        if kind == "word" and text[start:end] == "C":
            record = tokens[position + 1:position + 7]
            kinds = [item[0] for item in record]
            if kinds != ["brace", "word", "word", "word", "word", "brace"]:
                raise AnnotateError(f"{label}: malformed instance record at line {_line(text, start)}")
            yield record[5][1], record[5][2]
            position += 7
            continue
        position += 1


# ATTRIBUTE STRINGS

def _unescape(text, start, end):
    """Drop the file-level escapes, keeping the raw span of every character."""
    chars = []
    spans = []
    index = start
    while index < end:
        width = 2 if text[index] == "\\" and index + 1 < end else 1
        chars.append(text[index + width - 1])
        spans.append((index, index + width))
        index += width
    return "".join(chars), spans


def _attributes(text, start, end):
    """Yield (key, value, raw_start, raw_end) for every key=value of an attribute string."""
    plain, spans = _unescape(text, start, end)
    size = len(plain)

    def raw(position):
        return spans[position][0] if position < size else end

    index = 0
    while index < size:
        if plain[index].isspace():
            index += 1
            continue

        key_start = index
        while index < size and not plain[index].isspace() and plain[index] != "=":
            index += 1
        key = plain[key_start:index]

        probe = index
        while probe < size and plain[probe].isspace():
            probe += 1
        if probe >= size or plain[probe] != "=":
            continue
        index = probe + 1
        while index < size and plain[index] in " \t":
            index += 1

        value_start = index
        quoted = False
        while index < size and (quoted or not plain[index].isspace()):
            if plain[index] == "\\":
                index += 1
            elif plain[index] == '"':
                quoted = not quoted
            index += 1
        index = min(index, size)

        if key:
            yield key, plain[value_start:index], raw(value_start), raw(index)


def _bare(value):
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return value[1:-1]
    return value


# ANNOTATION

def annotate_text(text, pairs, label="schematic"):
    """Return a Result whose text carries the sizing of every instance with a sizing attribute."""
    result = Result(path=Path(label), text=text)
    edits = []

    for start, end in _instances(text, label):
        found = {}
        last_raw = start
        for key, value, raw_start, raw_end in _attributes(text, start, end):
            found.setdefault(key, []).append((value, raw_start, raw_end))
            last_raw = max(last_raw, raw_end)
        if "sizing" not in found:
            continue

        name = _bare(found["name"][0][0]) if "name" in found else "?"
        entry = _bare(found["sizing"][0][0])
        if entry not in pairs:
            raise AnnotateError(f"{label}: instance {name} names unknown sizing entry [{entry}]")
        result.instances.append(name)

        separator = "\n" if "\n" in text[start:end] else " "
        for key, new in sized_values(pairs[entry]).items():
            if key not in found:
                edits.append((last_raw, last_raw, f"{separator}{key}={new}"))
                result.changes.append(Change(name, key, None, new))
                continue
            for value, raw_start, raw_end in found[key]:
                if value != new:
                    edits.append((raw_start, raw_end, new))
                    result.changes.append(Change(name, key, value, new))

    # Apply edits from the end so earlier offsets stay valid.
    pieces = []
    tail = len(text)
    order = sorted(range(len(edits)), key=lambda number: (edits[number][0], edits[number][1], number))
    for number in reversed(order):
        raw_start, raw_end, new = edits[number]
        pieces.append(text[raw_end:tail])
        pieces.append(new)
        tail = raw_start
    pieces.append(text[:tail])
    result.text = "".join(reversed(pieces))
    return result


def read_schematic(path):
    path = Path(path)
    try:
        with open(path, encoding="utf-8", errors="surrogateescape", newline="") as stream:
            return stream.read()
    except OSError as error:
        raise AnnotateError(f"{path}: cannot read ({error.strerror or error})") from None


def annotate_file(path, pairs):
    """Annotate one schematic in memory; the caller decides whether to write it."""
    path = Path(path)
    result = annotate_text(read_schematic(path), pairs, label=str(path))
    result.path = path
    if not result.instances:
        raise AnnotateError(f"{path}: no instance carries a sizing attribute")
    return result


def write(result):
    write_atomic(result.path, result.text)

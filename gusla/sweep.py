# Primitive sweep reader

import re
import tomllib
from pathlib import Path

from gusla.primitives.diffpair import DiffPair
from gusla.primitives.guardring import GuardRing
from gusla.primitives.mim import MimArray
from gusla.primitives.mirror import Mirror
from gusla.primitives.mos import Mos
from gusla.primitives.resistor import ResistorArray

# Name each kind's class, its keys and the keys that may be left out
KINDS = {
    "mos": (Mos, ("type", "w", "l", "fingers"), ("fingers",)),
    "guard_ring": (GuardRing, ("type", "inner_width", "inner_height"), ()),
    "diffpair": (DiffPair, ("type", "w", "l", "fingers", "dummies"), ("fingers", "dummies")),
    "mirror": (Mirror, ("type", "w", "l", "ratio", "dummies"), ("ratio", "dummies")),
    "resistor_array": (ResistorArray, ("w", "l", "resistors", "dummies"), ("dummies",)),
    "mim_array": (MimArray, ("w", "l", "rows", "columns", "capacitors", "ring"), ("capacitors", "ring")),
}


class SweepError(Exception):
    """A sweep file that can't be read, with its file and line."""


def table_lines(text):
    """Return the line number of each [[kind]] header, in order, by kind."""
    lines = {}
    for number, line in enumerate(text.splitlines(), start=1):
        found = re.match(r"\s*\[\[\s*([A-Za-z_]+)\s*\]\]", line)
        if found:
            lines.setdefault(found.group(1), []).append(number)
    return lines


def key_line(text, kind):
    """Return the first line that names a table or key, or 1."""
    for number, line in enumerate(text.splitlines(), start=1):
        if re.match(rf"\s*(\[\[\s*)?{re.escape(kind)}\b", line):
            return number
    return 1


def read_sweep(path):
    """Read a sweep file and return its primitives in file order.

    Raises SweepError naming the file and line for a missing file, bad TOML, an unknown
    table or key, or a size that the primitive refuses.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: can't read the sweep: {error.strerror}") from None
    return parse_sweep(text, path)


def parse_sweep(text, path):
    """Return the primitives of a sweep's text in order, or raise SweepError naming the path and line."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        where = re.search(r"\(at line (\d+), column \d+\)", str(error))
        line = f":{where.group(1)}" if where else ""
        raise SweepError(f"{path}{line}: not valid TOML: {error}") from None

    # Check every table and key before building any cell
    headers = table_lines(text)
    found = []
    for kind, entries in data.items():
        first = key_line(text, kind)
        if kind not in KINDS:
            raise SweepError(f"{path}:{first}: unknown table [[{kind}]]: allowed {', '.join(KINDS)}")
        if not isinstance(entries, list) or len(headers.get(kind, [])) != len(entries):
            raise SweepError(f"{path}:{first}: write each {kind} as its own [[{kind}]] table")
        cls, fields, optional = KINDS[kind]
        for line, entry in zip(headers[kind], entries):
            unknown = sorted(set(entry) - set(fields))
            missing = [field for field in fields if field not in entry and field not in optional]
            if unknown:
                raise SweepError(f"{path}:{line}: unknown key {unknown[0]!r} in [[{kind}]]: "
                                 f"allowed {', '.join(fields)}")
            if missing:
                raise SweepError(f"{path}:{line}: [[{kind}]] lacks {missing[0]!r}")
            try:
                found.append((line, cls(**entry)))
            except ValueError as error:
                raise SweepError(f"{path}:{line}: {error}") from None
    if not found:
        raise SweepError(f"{path}: the sweep lists no cell")

    # Refuse two entries that make the same cell
    seen = {}
    for line, primitive in sorted(found, key=lambda item: item[0]):
        if primitive.name in seen:
            raise SweepError(f"{path}:{line}: {primitive.name} is listed again (first at line {seen[primitive.name]})")
        seen[primitive.name] = line
    return [primitive for _, primitive in sorted(found, key=lambda item: item[0])]

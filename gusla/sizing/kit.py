# Passive corners of the kit

import ast
import math
import operator
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from gusla.primitive import require_number

KIT_MODELS = Path("sky130A/libs.tech/combined/continuous")
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"

# Name the kit's corners of the passives and of the transistors
PASSIVE_CORNERS = ("nom", "high", "low")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# Set the switches as signoff's header of a corner does
HEADER = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0,
          "mc_pr_switch": 0.0, "mc_mm_switch": 0.0}

# Use ngspice's nominal temperature for a model without tnom, as the header sets none
DEFAULT_TNOM = 27.0

# Match a number, and a corner parameter {A+corner_factor*B} with its Monte Carlo term
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLAIN = re.compile(rf"({NUMBER})")
CORNER = re.compile(rf"\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
                    r"(?:\s*\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*.*)?", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=(?!=)")

# Allow the operators and functions of the kit's expressions.  A random draw is taken at its
# mean, which is safe because every draw is multiplied by one of the header's zero switches.
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"max": max, "min": min, "abs": abs, "floor": math.floor, "sqrt": math.sqrt, "exp": math.exp,
             "agauss": lambda mean, *spread: mean, "gauss": lambda mean, *spread: mean}


class KitError(ValueError):
    """A kit file that is missing or can't be read, with its path."""


def kit_folder(folder=None):
    """Return the folder of the kit's continuous models, under $PDK_ROOT unless another is given."""
    if folder is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"PDK_ROOT is not set, so $PDK_ROOT/{KIT_MODELS} can't be found")
        folder = Path(root) / KIT_MODELS
    folder = Path(folder)
    if not folder.is_dir():
        raise KitError(f"{folder}: the folder of the kit's continuous models is missing")
    return folder


@lru_cache(maxsize=None)
def statements(path):
    """Return the statements of a SPICE file as (line, text), continuations joined and comments cut."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise KitError(f"{path}: the kit file is missing") from None
    except OSError as error:
        raise KitError(f"{path}: can't be read ({error.strerror})") from None
    found = []
    for number, line in enumerate(lines, start=1):
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise KitError(f"{path}:{number}: a continuation line with no statement before it")
            start, text = found[-1]
            found[-1] = (start, f"{text} {line[1:]}")
        else:
            found.append((number, line))
    return tuple(found)


def split_statement(text):
    """Split a statement into its leading words and its NAME = VALUE pairs, values as written."""
    # Mark the depth of braces, brackets and quotes, so that only outer pairs are split
    depth = []
    level = 0
    quoted = False
    for char in text:
        depth.append(level + quoted)
        if char == "'":
            quoted = not quoted
        elif char in "{(":
            level += 1
        elif char in "})":
            level -= 1

    # Cut at each outer NAME =
    starts = [match for match in ASSIGNMENT.finditer(text) if depth[match.start()] == 0]
    words = text[:starts[0].start()].split() if starts else text.split()
    pairs = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return words, pairs


@lru_cache(maxsize=None)
def file_parameters(path):
    """Return the top-level .param values of a kit file as {name: [(line, value text)]}."""
    found = {}
    inside = False
    for number, text in statements(path):
        keyword = text.split()[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword == ".param" and not inside:
            for name, value in split_statement(text)[1].items():
                found.setdefault(name, []).append((number, value))
    return found


def corner_value(text):
    """Return a parameter's value at a corner, or None if its text is of no known form.

    The value is A + B of {A+corner_factor*B}, because the header sets corner_factor to 1 and
    MC_PR_SWITCH to 0, or else a plain number.
    """
    found = CORNER.fullmatch(text)
    if found:
        return float(found.group(1)) + float(found.group(2))
    found = PLAIN.fullmatch(text)
    if found:
        return float(found.group(1))
    return None


def read_parameter(path, name):
    """Return a top-level .param of a kit file at a corner, or raise KitError naming the file and parameter."""
    found = file_parameters(Path(path)).get(name.lower(), [])
    if not found:
        raise KitError(f"{path}: no .param {name}")
    if len(found) > 1:
        lines = ", ".join(str(number) for number, _ in found)
        raise KitError(f"{path}: .param {name} appears {len(found)} times, on lines {lines}")
    number, text = found[0]
    value = corner_value(text)
    if value is None:
        raise KitError(f"{path}:{number}: .param {name} = {text!r} is neither a number nor {{A+corner_factor*B}}")
    return value


@dataclass(frozen=True)
class Subcircuit:
    """One subcircuit of a kit file, as written: its defaults, parameters, elements and models."""
    name: str
    path: Path
    defaults: dict
    parameters: dict
    elements: dict
    models: dict

    def element(self, name):
        """Return an element's line, leading words and parameters, or raise KitError."""
        if name not in self.elements:
            raise KitError(f"{self.path}: {self.name} has no element {name}")
        return self.elements[name]


@lru_cache(maxsize=None)
def read_subcircuit(path, name):
    """Read one subcircuit of a kit file, or raise KitError if it is missing or written twice."""
    blocks = []
    block = None
    for number, text in statements(path):
        words, pairs = split_statement(text)
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            block = Subcircuit(name, Path(path), pairs, {}, {}, {})
            blocks.append(block)
        elif keyword == ".ends":
            block = None
        elif block is None:
            continue
        elif keyword == ".param":
            block.parameters.update({key: (number, value) for key, value in pairs.items()})
        elif keyword == ".model" and len(words) == 3:
            block.models[words[1].lower()] = (number, words[2].lower(), pairs)
        elif keyword.startswith("."):
            raise KitError(f"{path}:{number}: {name} holds a statement {words[0]} that is not read")
        else:
            block.elements[keyword] = (number, [word.lower() for word in words[1:]], pairs)
    if len(blocks) != 1:
        raise KitError(f"{path}: {len(blocks)} subcircuits {name}, not one")
    return blocks[0]


class Scope:
    """Values seen inside one instance of a subcircuit.

    A name is the instance's size, else a parameter of the subcircuit, else a switch of the
    header, else a top-level parameter of exactly one of the kit files given.
    """

    def __init__(self, subcircuit, sizes, files):
        self.subcircuit = subcircuit
        self.files = files
        self.known = {name: float(value) for name, value in sizes.items()}
        self.pending = set()

    def value(self, name):
        """Return the value of a name, evaluating what it needs."""
        if name in self.known:
            return self.known[name]
        if name in self.pending:
            raise KitError(f"{self.subcircuit.path}: {name} of {self.subcircuit.name} depends on itself")

        # Look in the subcircuit, the header and the kit files in turn
        self.pending.add(name)
        if name in self.subcircuit.parameters:
            number, text = self.subcircuit.parameters[name]
            value = self.evaluate(text, number)
        elif name in self.subcircuit.defaults:
            value = self.evaluate(self.subcircuit.defaults[name], None)
        elif name in HEADER:
            value = HEADER[name]
        else:
            value = self.global_value(name)
        self.pending.discard(name)
        self.known[name] = value
        return value

    def global_value(self, name):
        """Return a parameter defined at the top level of exactly one kit file."""
        holders = [path for path in self.files if name in file_parameters(path)]
        if len(holders) != 1:
            names = ", ".join(path.name for path in self.files)
            where = "none" if not holders else " and ".join(path.name for path in holders)
            raise KitError(f"{self.files[0].parent}: {name} of {self.subcircuit.name} must be defined in one of "
                           f"{names}, and is in {where}")
        return read_parameter(holders[0], name)

    def evaluate(self, text, number):
        """Evaluate one expression of the subcircuit, or raise KitError naming its line."""
        where = f"{self.subcircuit.path}:{number}" if number else str(self.subcircuit.path)
        expression = text.strip()
        if len(expression) > 1 and (expression[0], expression[-1]) in (("{", "}"), ("'", "'")):
            expression = expression[1:-1]
        try:
            tree = ast.parse(expression.lower(), mode="eval")
        except SyntaxError:
            raise KitError(f"{where}: can't parse the expression {text!r}") from None
        return self.node_value(tree.body, where, text)

    def node_value(self, node, where, text):
        """Return the value of one node of a parsed expression."""
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node_value(node.left, where, text),
                                            self.node_value(node.right, where, text))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node_value(node.operand, where, text))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(self.node_value(part, where, text) for part in node.args)))
        raise KitError(f"{where}: can't evaluate {ast.unparse(node)!r} in {text!r}")


def check_size(field, value):
    """Reject a size that is not a positive number of um."""
    require_number(field, value, "a size in um above 0")
    if value <= 0:
        raise ValueError(f"{field} = {value!r} is out of range: allowed a size in um above 0")


def check_choice(field, value, allowed):
    """Reject a corner name that the kit has no file for."""
    if value not in allowed:
        raise ValueError(f"{field} = {value!r} is not a corner of the kit: allowed {', '.join(allowed)}")


def mim_capacitance(w, l, cap="nom", folder=None):
    """Return the capacitance in F of one cap_mim_m3_1 of w x l um at a capacitor corner."""
    check_size("w", w)
    check_size("l", l)
    check_choice("cap", cap, PASSIVE_CORNERS)
    folder = kit_folder(folder)
    models = folder / "models_capacitors.spice"
    files = (folder / f"parameters_cap_{cap}.spice", folder / "models_global.spice", models)
    subcircuit = read_subcircuit(models, MIM)

    # Follow the kit's subcircuit: one capacitor c1 from c0 to c1 of value c
    capacitors = sorted(name for name in subcircuit.elements if name.startswith("c"))
    number, words, values = subcircuit.element("c1")
    if capacitors != ["c1"] or words != ["c0", "c1"] or list(values) != ["c"]:
        raise KitError(f"{models}:{number}: {MIM} is no longer one capacitor c1 c0 c1 c = ..., as read here")
    scope = Scope(subcircuit, {"w": w, "l": l}, files)
    return scope.evaluate(values["c"], number)


def resistor_value(w, l, res="nom", process="tt", temp=27, folder=None):
    """Return the resistance in Ohm of one res_high_po of w x l um at a corner and temperature in C."""
    check_size("w", w)
    check_size("l", l)
    check_choice("res", res, PASSIVE_CORNERS)
    check_choice("process", process, PROCESSES)
    require_number("temp", temp, "a temperature in C")
    folder = kit_folder(folder)
    models = folder / "models_resistors.spice"
    files = (folder / f"parameters_fet_{process}.spice", folder / f"parameters_res_{res}.spice",
             folder / "models_global.spice", models)
    subcircuit = read_subcircuit(models, RESISTOR)
    scope = Scope(subcircuit, {"w": w, "l": l}, files)

    # Follow the kit's subcircuit: the head rhead from r0 to rb in series with the body rbody
    # from rb to r1; its capacitors to the substrate carry no current at DC
    resistors = sorted(name for name in subcircuit.elements if name.startswith("r"))
    if resistors != ["rbody", "rhead"]:
        raise KitError(f"{models}: {RESISTOR} holds the resistors {', '.join(resistors)}, not rhead and rbody")
    total = 0.0
    for name, nodes in (("rhead", ["r0", "rb"]), ("rbody", ["rb", "r1"])):
        total += element_resistance(scope, name, nodes, temp)
    return total


def element_resistance(scope, name, nodes, temp):
    """Return rsh l / w of one resistor element, scaled by its model's tc1 and tc2 about tnom."""
    subcircuit = scope.subcircuit
    number, words, values = subcircuit.element(name)
    if words[:2] != nodes or len(words) != 3 or sorted(values) != ["l", "w"]:
        raise KitError(f"{subcircuit.path}:{number}: {name} is no longer {name} {' '.join(nodes)} MODEL w = ... "
                       f"l = ..., as read here")
    model = words[2]
    if model not in subcircuit.models:
        raise KitError(f"{subcircuit.path}:{number}: {name} uses the model {model}, which {subcircuit.name} lacks")
    line, kind, parameters = subcircuit.models[model]
    if kind != "r" or "rsh" not in parameters or not set(parameters) <= {"rsh", "tc1", "tc2", "tnom"}:
        raise KitError(f"{subcircuit.path}:{line}: the model {model} holds {', '.join(parameters)}; "
                       f"only rsh, tc1, tc2 and tnom are read here")

    # Scale the resistance by the temperature coefficients, which default to none
    sheet = scope.evaluate(parameters["rsh"], line)
    first = scope.evaluate(parameters["tc1"], line) if "tc1" in parameters else 0.0
    second = scope.evaluate(parameters["tc2"], line) if "tc2" in parameters else 0.0
    nominal = scope.evaluate(parameters["tnom"], line) if "tnom" in parameters else DEFAULT_TNOM
    rise = temp - nominal
    width = scope.evaluate(values["w"], number)
    length = scope.evaluate(values["l"], number)
    return sheet * length / width * (1 + first * rise + second * rise * rise)


def mim_factor(w, l, cap, folder=None):
    """Return a MIM unit's capacitance at a capacitor corner relative to nominal."""
    return mim_capacitance(w, l, cap, folder) / mim_capacitance(w, l, "nom", folder)


def resistor_factor(w, l, res, process, temp, folder=None):
    """Return a res_high_po's resistance at a corner relative to nominal at tt and 27 C."""
    return resistor_value(w, l, res, process, temp, folder) / resistor_value(w, l, "nom", "tt", 27, folder)


@dataclass(frozen=True)
class Passives:
    """A resistor unit's and a MIM unit's values at one corner, relative to nominal at tt and 27 C."""
    resistor: float
    capacitor: float


def corner_passives(corner, resistor, capacitor, folder=None):
    """Return the Passives of a resistor unit and a MIM unit, each (w, l) in um, at a corner of the limits.

    The corner is a [[corner]] table of the limits files; res and cap are nominal when left out.
    """
    name = corner.get("name", "?")
    unknown = [key for key in corner if key not in CORNER_KEYS]
    if unknown:
        raise ValueError(f"corner {name}: unknown keys {', '.join(unknown)}: allowed {', '.join(CORNER_KEYS)}")
    missing = [key for key in ("name", "process", "temp") if key not in corner]
    if missing:
        raise ValueError(f"corner {name}: no {', '.join(missing)}")
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    return Passives(resistor_factor(*resistor, res, corner["process"], corner["temp"], folder),
                    mim_factor(*capacitor, cap, folder))

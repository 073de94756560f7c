# Netlist check for ideal elements

import re
import sys
from pathlib import Path

# Name the element letters of ideal parts: resistors, capacitors, inductors, sources and
# controlled sources.  Kit devices are subcircuit calls (X) in this project.
IDEAL = {"R": "resistor", "C": "capacitor", "L": "inductor", "V": "voltage source", "I": "current source",
         "E": "voltage-controlled voltage source", "F": "current-controlled current source",
         "G": "voltage-controlled current source", "H": "current-controlled voltage source",
         "B": "behavioural source"}

MULTIPLIER = re.compile(r"(?i)(?:^|\s)m\s*=")


def logical_lines(text):
    """Join continuation lines, and return (first line number, text) without comments."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if stripped.startswith("+"):
            if not joined:
                joined.append((number, stripped[1:].strip()))
            else:
                first, previous = joined[-1]
                joined[-1] = (first, f"{previous} {stripped[1:].strip()}")
            continue
        joined.append((number, stripped))
    return joined


def check_text(text):
    """Return one message for each refused line: an ideal element, or m= on an own subcircuit."""
    lines = logical_lines(text)
    own = {line.split()[1].lower() for _, line in lines
           if line.lower().startswith(".subckt") and len(line.split()) > 1}
    refused = []
    for number, line in lines:
        letter = line[0].upper()
        if letter in IDEAL:
            refused.append(f"line {number}: {line}: an ideal {IDEAL[letter]}")
        elif letter == "X":
            words = [word for word in line.split() if "=" not in word]
            called = words[-1].lower() if len(words) > 1 else ""
            if called in own and MULTIPLIER.search(line):
                refused.append(f"line {number}: {line}: m= on the own subcircuit {called}, which ngspice can drop")
    return refused


def run_check(paths):
    """Check netlist files, print each refused line, and return the exit status."""
    failed = 0
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            print(f"{path}: ERROR: can't read the netlist ({error.strerror})", file=sys.stderr)
            failed += 1
            continue
        refused = check_text(text)
        if not [line for line in logical_lines(text) if line[1].lower().startswith(".subckt")]:
            refused.append("no .subckt in the file")
        for message in refused:
            print(f"{path}: {message}")
        if refused:
            failed += 1
        else:
            print(f"{path}: no ideal element and no m= on an own subcircuit")
    return 1 if failed else 0

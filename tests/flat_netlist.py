#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flat_netlist.py    Flat stand-in for an extracted subcircuit
# ------------------------------------------------------------------------------
"""Writes one subcircuit of a schematic netlist flat, in the form that
'signoff extract' gives a drawn cell: the same ports, the inner net x1/n named
x1_n, and every device renumbered directly inside the subcircuit."""

import argparse
import re
import sys
from pathlib import Path


def logical_lines(paths):
    lines = []
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            text = re.sub(r"(^|\s)\$.*", "", raw).strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text)
    return lines


def subcircuits(paths):
    """(ports, body lines as words) by lower-case name; the first definition wins, as in ngspice."""
    found, current, body = {}, None, None
    for line in logical_lines(paths):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            body = None if current in found else []
            if body is not None:
                found[current] = ([word for word in words[2:] if "=" not in word], body)
        elif head == ".ends":
            current = None
        elif current is not None and body is not None:
            body.append(words)
    return found


def flatten(cells, name):
    """Lines of the flat subcircuit name."""
    ports, _ = cells[name]
    counts = {"x": 0, "c": 0, "r": 0}
    lines = [f".subckt {name} {' '.join(ports)}"]

    def expand(cell, prefix, nets):
        cell_ports, body = cells[cell]
        outside = dict(zip(cell_ports, nets))

        def net(word):
            if word in outside:
                return outside[word]
            if word.lower() in ("0", "gnd"):
                return "0"
            return prefix + word

        for words in body:
            kind = words[0][0].lower()
            plain = [word for word in words[1:] if "=" not in word]
            values = [word for word in words[1:] if "=" in word]
            if kind == "x" and plain[-1].lower() in cells:
                expand(plain[-1].lower(), f"{prefix}{words[0].lower()}_", [net(word) for word in plain[:-1]])
            elif kind == "x":
                counts["x"] += 1
                lines.append(" ".join([f"X{counts['x']}", *(net(word) for word in plain[:-1]), plain[-1], *values]))
            elif kind in "cr":
                counts[kind] += 1
                lines.append(" ".join([f"{kind.upper()}{counts[kind]}", net(plain[0]), net(plain[1]), *plain[2:], *values]))
            else:
                raise ValueError(f"{cell}: line not understood: {' '.join(words)}")

    expand(name, "", ports)
    lines.append(f".ends {name}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="one subcircuit written flat, as an extraction would")
    parser.add_argument("cell")
    parser.add_argument("netlist", nargs="+")
    arguments = parser.parse_args(argv)
    cells = subcircuits(arguments.netlist)
    if arguments.cell.lower() not in cells:
        print(f"flat_netlist: no subcircuit {arguments.cell}", file=sys.stderr)
        return 1
    try:
        print("\n".join(flatten(cells, arguments.cell.lower())))
    except ValueError as error:
        print(f"flat_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py    Worst held voltage across every device
# ------------------------------------------------------------------------------
"""Worst voltage held for 1 ns between two terminals of any lv and any hv
transistor under the macro instance, from the run's netlist (schematic, or
with the core extracted flat) and the node voltages its deck saved. A netlist
line, device or node that cannot be accounted for ends the check with status 1
and no figure."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure

HOLD = 1e-9        # s, shortest stress that counts
STEP = 5e-12       # s, resampling grid of the sliding window
INSTANCE = "xdut"  # macro instance in the bench

KINDS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = [(a, b) for index, a in enumerate(TERMINALS) for b in TERMINALS[index + 1:]]


class StressError(Exception):
    pass


# ------------------------------------------------------------------ netlist

def logical_lines(paths):
    """(file, line number, lower-case text) with continuations joined and comments removed."""
    lines = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StressError(f"{path}: no such file")
        for number, raw in enumerate(path.read_text().splitlines(), 1):
            text = re.sub(r"(^|\s)\$.*", "", raw).strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise StressError(f"{path}:{number}: continuation without a line")
                lines[-1][2] += " " + text[1:].strip()
                continue
            lines.append([str(path), number, text.lower()])
    return lines


def read_netlist(paths):
    """Subcircuits by name as (ports, body lines), and the top-level lines.
    A subcircuit defined twice keeps its first definition, as in ngspice."""
    subcircuits, top, current, body = {}, [], None, None
    for where, number, text in logical_lines(paths):
        words = text.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"{where}:{number}: nested .subckt")
            if len(words) < 2:
                raise StressError(f"{where}:{number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current, body = words[1], []
            if current in subcircuits:
                print(f"stress: {where}:{number}: second definition of {current} ignored", file=sys.stderr)
            else:
                subcircuits[current] = (ports, body)
        elif words[0] == ".ends":
            if current is None:
                raise StressError(f"{where}:{number}: .ends without .subckt")
            current = None
        elif current is not None:
            body.append((where, number, words))
        else:
            top.append((where, number, words))
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def instance(words, where, number):
    """Nets and subcircuit name of an x line."""
    plain = [word for word in words[1:] if "=" not in word]
    if any("=" in word for word in words[1:1 + len(plain)]) or len(plain) < 2:
        raise StressError(f"{where}:{number}: cannot read instance line: {' '.join(words)}")
    return plain[:-1], plain[-1]


def flatten(subcircuits, top, root=INSTANCE):
    """Every transistor under the root instance as (path, model, {terminal: node})."""
    for where, number, words in top:
        if words[0] == root:
            nets, name = instance(words, where, number)
            break
    else:
        raise StressError(f"no instance {root} at the top level")
    devices = []
    walk(subcircuits, name, root, nets, devices, where, number)
    return devices


def walk(subcircuits, name, path, nets, devices, where, number):
    if name not in subcircuits:
        raise StressError(f"{where}:{number}: subcircuit {name} is not defined")
    ports, body = subcircuits[name]
    if len(ports) != len(nets):
        raise StressError(f"{where}:{number}: {name} has {len(ports)} ports, {len(nets)} nets given")
    outside = dict(zip(ports, nets))

    def node(net):
        if net in outside:
            return outside[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{path}.{net}"

    for line_where, line_number, words in body:
        kind = words[0][0]
        if kind == "x":
            inner, model = instance(words, line_where, line_number)
            if model in KINDS:
                if len(inner) != 4:
                    raise StressError(f"{line_where}:{line_number}: {model} needs 4 terminals")
                terminals = dict(zip(TERMINALS, (node(net) for net in inner)))
                devices.append((f"{path}.{words[0]}", model, terminals))
            elif model in PASSIVES:
                continue
            else:
                walk(subcircuits, model, f"{path}.{words[0]}", [node(net) for net in inner],
                     devices, line_where, line_number)
        elif kind in "rc" and len(words) >= 4:
            continue
        elif words[0] == ".param":
            continue
        else:
            raise StressError(f"{line_where}:{line_number}: line not understood: {' '.join(words)}")


# ------------------------------------------------------------------ raw file

def read_raw(path):
    """The vectors of an ngspice binary raw file, by lower-case name without v()."""
    try:
        waves = measure.read_raw(path)
    except measure.MeasureError as error:
        raise StressError(str(error)) from None
    nodes = {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: values
             for name, values in waves.items()}
    if len(nodes) != len(waves):
        raise StressError(f"{path}: a node appears twice")
    return nodes


# ------------------------------------------------------------------ held level

def sliding_minimum(values, width):
    """Minimum over every run of width consecutive samples (doubling table)."""
    result, span = values.copy(), 1
    while 2 * span <= width:
        result = np.minimum(result[:-span], result[span:])
        span *= 2
    if span < width:
        result = np.minimum(result[:len(values) - width + 1], result[width - span:len(values) - span + 1])
    return result[:len(values) - width + 1]


def held(time, difference, hold=HOLD, step=STEP):
    """Largest level that |difference| stays at or above for a continuous hold,
    and the start of that window."""
    if time[-1] - time[0] < hold:
        raise StressError("run shorter than the hold time")
    grid = np.arange(time[0], time[-1] + step / 2, step)
    magnitude = np.abs(np.interp(grid, time, difference))
    width = int(round(hold / step)) + 1
    minimum = sliding_minimum(magnitude, width)
    best = int(np.argmax(minimum))
    return float(minimum[best]), float(grid[best])


def worst(devices, waves, cell=measure.FLAT_CELL):
    """Worst (level, device, pair, start) of each kind."""
    time = waves.get("time")
    if time is None:
        raise StressError("raw file has no time vector")

    def voltage(node):
        if node == "0":
            return np.zeros_like(time)
        try:
            return measure.node(waves, node, cell)
        except measure.MeasureError as error:
            raise StressError(f"{error} in the raw file") from None

    levels, result = {}, {}
    for path, model, terminals in devices:
        kind = KINDS[model]
        for a, b in PAIRS:
            key = tuple(sorted((terminals[a], terminals[b])))
            if key[0] == key[1]:
                continue
            if key not in levels:
                levels[key] = held(time, voltage(key[0]) - voltage(key[1]))
            level, start = levels[key]
            if kind not in result or level > result[kind][0]:
                result[kind] = (level, path, f"{a}{b}", start)
    for kind in ("lv", "hv"):
        if kind not in result:
            raise StressError(f"no {kind} device found")
    return result


# ------------------------------------------------------------------ command line

def save_lines(devices, cell=measure.FLAT_CELL, per_line=6):
    """The .save block of every device node, under its schematic name and its
    name in the flat extracted cell. ngspice ignores the one it does not find."""
    nodes = {node for _, _, terminals in devices for node in terminals.values() if node != "0"}
    nodes = sorted(nodes | {measure.flat_name(node, cell) for node in nodes})
    lines = []
    for index in range(0, len(nodes), per_line):
        lead = ".save" if index == 0 else "+    "
        lines.append(lead + " " + " ".join(f"v({node})" for node in nodes[index:index + per_line]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst held voltage across the devices of one bench run")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", nargs="+", help="netlist files (default: cells.spice and run.sp of the run)")
    parser.add_argument("--raw", help="raw file (default: waves.raw of the run)")
    parser.add_argument("--instance", default=INSTANCE)
    parser.add_argument("--flat", default=measure.FLAT_CELL, help="instance path of the cell that may be extracted flat")
    parser.add_argument("--save-lines", action="store_true", help="print the .save block of the device nodes")
    arguments = parser.parse_args(argv)

    # cells.spice, which holds every extracted cell, is included at the top of
    # run.sp. It is read first so that its definition of a subcircuit wins, as
    # in ngspice.
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", "."))
    netlist = arguments.netlist or [folder / "cells.spice", folder / "run.sp"]
    try:
        devices = flatten(*read_netlist(netlist), root=arguments.instance)
        if arguments.save_lines:
            print("\n".join(save_lines(devices, arguments.flat)))
            return 0
        result = worst(devices, read_raw(arguments.raw or folder / "waves.raw"), arguments.flat)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for kind in ("lv", "hv"):
        level, path, pair, start = result[kind]
        print(f"stress: worst {kind} {path} {pair[0]}-{pair[1]} {level:.4f} V from {start * 1e9:.2f} ns",
              file=sys.stderr)
    for kind in ("lv", "hv"):
        print(f"stress_{kind}_v = {result[kind][0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

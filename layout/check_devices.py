#!/usr/bin/env python3
# Drawn devices against the schematic

import re
import sys
from pathlib import Path

PREFIX = "sky130_fd_pr__"
NETS = {"nfet": 4, "pfet": 4, "res_high_po": 3, "cap_mim_m3_1": 2}


class CheckError(Exception):
    """A file is missing or garbled, or the two lists of devices differ."""


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{where}: '{text}' is not a number") from None


def kind(model):
    for name in NETS:
        if model.startswith(name):
            return name
    return None


def read_drawn(path):
    """Devices that the layout script drew: {name: (model, W, L, fingers)}."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no device list {path}")
    drawn = {}
    for number_of_line, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path} line {number_of_line}"
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise CheckError(f"{where} has {len(fields)} fields, 5 are expected")
        name, model, width, length, fingers = fields
        if kind(model) is None:
            raise CheckError(f"{where}: unknown model {model}")
        if name in drawn:
            raise CheckError(f"{where}: {name} is drawn twice")
        drawn[name] = (model, number(width, where), number(length, where), int(number(fingers, where)))
    if not drawn:
        raise CheckError(f"{path} lists no device")
    return drawn


def read_schematic(path, cell):
    """Instances of the kit's devices in one subcircuit: {name: (model, W, L, fingers)}."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic netlist {path}")

    # Join continuation lines
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path} starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Instances inside the cell's subcircuit
    devices = {}
    inside = found = False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] != "x":
            raise CheckError(f"{path}: {fields[0]} is not an instance of the kit's devices")
        models = [index for index, field in enumerate(fields) if field.startswith(PREFIX)]
        if len(models) != 1:
            raise CheckError(f"{path}: {fields[0]} names no model of the kit")
        model = fields[models[0]][len(PREFIX):]
        if kind(model) is None:
            raise CheckError(f"{path}: {fields[0]} is a {model}, which has no drawn form")
        if models[0] != NETS[kind(model)] + 1:
            raise CheckError(f"{path}: {fields[0]} has {models[0] - 1} nets, a {model} has {NETS[kind(model)]}")
        values = {}
        for field in fields[models[0] + 1:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise CheckError(f"{path}: {fields[0]} has a parameter '{field}' without a value")
            values[key.lower()] = value
        where = f"{path}: {fields[0]}"
        for key in ("w", "l"):
            if key not in values:
                raise CheckError(f"{where} has no {key.upper()}")
        for key in ("m", "mult", "mf"):
            if number(values.get(key, "1"), where) != 1:
                raise CheckError(f"{where} has {key}={values[key]}; draw each copy as its own instance")
        name = fields[0][1:]
        if name in devices:
            raise CheckError(f"{where} appears twice")
        devices[name] = (model, number(values["w"], where), number(values["l"], where),
                         int(number(values.get("nf", "1"), where)))
    if not found:
        raise CheckError(f"{path} has no subcircuit {cell}")
    if not devices:
        raise CheckError(f"{path}: subcircuit {cell} holds no device")
    return devices


def differences(drawn, schematic):
    """Lines naming every device drawn but not in the schematic, the reverse, and every size that differs."""
    found = []
    for name in sorted(set(drawn) - set(schematic)):
        found.append(f"{name} is drawn but not in the schematic")
    for name in sorted(set(schematic) - set(drawn)):
        found.append(f"{name} is in the schematic but not drawn")
    for name in sorted(set(drawn) & set(schematic)):
        mine, theirs = drawn[name], schematic[name]
        if mine[0] != theirs[0] or any(abs(a - b) > 1e-6 for a, b in zip(mine[1:3], theirs[1:3])) or mine[3] != theirs[3]:
            found.append(f"{name} is drawn as {describe(mine)}, the schematic has {describe(theirs)}")
    return found


def describe(device):
    model, width, length, fingers = device
    return f"{model} W={width:g} L={length:g} nf={fingers}"


def main(arguments):
    if len(arguments) != 3:
        print("usage: check_devices.py DRAWN_LIST SCHEMATIC CELL", file=sys.stderr)
        return 2
    listing, netlist, cell = arguments
    print(f"{cell}: comparing the drawn devices with {netlist}")
    try:
        drawn = read_drawn(listing)
        schematic = read_schematic(netlist, cell)
        found = differences(drawn, schematic)
    except CheckError as error:
        print(f"{cell}: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"{cell}: {line}")
    if found:
        print(f"{cell}: {len(found)} devices differ between the layout and the schematic")
        return 1
    print(f"{cell}: all {len(drawn)} drawn devices match the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

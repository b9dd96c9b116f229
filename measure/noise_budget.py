"""Excess noise factor by block from ngspice device noise."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

from measure import MeasureError, emit, fail, progress
from measure.noise import BOLTZMANN, EDGE, T0, noise_factor

BLOCKS = ["cs", "r_cg", "sink", "buffers", "r_cs", "cg", "other"]
LABELS = {
    "cs": "CS", "r_cg": "R_CG", "sink": "sink", "buffers": "buffers",
    "r_cs": "R_CS", "cg": "CG", "other": "other",
}
RAILS = {"vdd", "vss", "0"}

# Largest gap between the parts and the total, as a fraction of the total
TOLERANCE = 0.01

# Primitives keep their first two nodes unless listed here
PRIMITIVE_NODES = {"m": 4}


# ngspice ASCII raw file

def read_raw(path):
    """Vectors of the single real plot of an ngspice ASCII raw file, keyed by name."""
    path = os.fspath(path)
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: empty file")

    # Read the header up to the variable list
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, colon, value = lines[number].partition(":")
        if not colon:
            raise MeasureError(f"{path}:{number + 1}: '{lines[number]}' is not a header line")
        if key.strip() == "Binary":
            raise MeasureError(f"{path}: binary raw file (set filetype=ascii before write)")
        header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise MeasureError(f"{path}: no 'Variables:' line")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex plot where noise densities belong")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable 'No. Variables' and 'No. Points'") from None
    if count < 2 or points < 1:
        raise MeasureError(f"{path}: {count} variables and {points} points")

    # Read the names
    names = []
    for offset in range(count):
        number += 1
        fields = lines[number].split() if number < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset):
            raise MeasureError(f"{path}:{number + 1}: variable {offset} is missing or garbled")
        names.append(fields[1])
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: vector names repeated: {' '.join(duplicates)}")
    number += 1
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasureError(f"{path}:{number + 1}: 'Values:' expected")

    # Read the points, each an index followed by one value a variable
    tokens = " ".join(lines[number + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(
            f"{path}: {len(tokens)} numbers where {points} points of {count} variables need "
            f"{points * (count + 1)}")
    columns = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered '{row[0]}'")
        for name, token in zip(names, row[1:]):
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}: '{token}' of {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is {token} at point {point}")
            columns[name].append(value)
    return columns


def spot_row(columns, spot, path="noise file"):
    """Values of every vector at the point at spot Hz."""
    scale = next(iter(columns))
    for index, frequency in enumerate(columns[scale]):
        if abs(frequency - spot) <= EDGE * spot:
            return {name: values[index] for name, values in columns.items()}
    raise MeasureError(f"{path}: no point at {spot:.6g} Hz")


def device_totals(row):
    """Output noise density of each device, without its separate generators."""
    names = set(row)
    totals = {}
    for name in row:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue

        # Skip a generator, which is its device's name followed by . or _ and a suffix
        if any(name[index] in "._" and name[:index] in names for index in range(len(name))):
            continue
        element = name[len("onoise") + 1:]
        if not element:
            raise MeasureError(f"vector '{name}' names no device")
        totals[element] = row[name]
    if not totals:
        raise MeasureError("no device noise in the file (pts_per_summary missing from .noise)")
    return totals


# SPICE netlists

@dataclass
class Element:
    name: str
    nodes: list
    subckt: str = None


@dataclass
class Scope:
    name: str
    elements: dict = field(default_factory=dict)


def _statements(path):
    path = os.fspath(path)
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # Join continuation lines and drop comments
    statements = []
    for number, line in enumerate(lines, start=1):
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise MeasureError(f"{path}:{number}: continuation with nothing to continue")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))
    return statements


def _element(line):
    # Close up quoted and braced expressions and the spaces around = before splitting
    line = re.sub(r"'[^']*'|\{[^}]*\}", "expr", line)
    line = re.sub(r"\s*=\s*", "=", line)
    positional = [token.lower() for token in line.split() if "=" not in token]
    name = positional[0]
    if name.startswith("x"):
        if len(positional) < 2:
            raise MeasureError(f"instance '{name}' names no subcircuit")
        return Element(name, positional[1:-1], positional[-1])
    return Element(name, positional[1:1 + PRIMITIVE_NODES.get(name[0], 2)])


def read_netlist(path, title=False):
    """Top-level elements and subcircuit definitions of one SPICE file."""
    statements = _statements(path)
    if title and statements and statements[0][0] == 1:
        statements = statements[1:]

    top = Scope(None)
    definitions = {}
    scope = top
    control = False
    for number, line in statements:
        word = line.split()[0].lower()
        if control:
            control = word != ".endc"
        elif word == ".control":
            control = True
        elif word == ".subckt":
            fields = line.split()
            if len(fields) < 2 or scope is not top:
                raise MeasureError(f"{path}:{number}: subcircuit inside a subcircuit or unnamed")
            scope = Scope(fields[1].lower())
            definitions[scope.name] = scope
        elif word == ".ends":
            if scope is top:
                raise MeasureError(f"{path}:{number}: .ends outside a subcircuit")
            scope = top
        elif not word.startswith("."):
            element = _element(line)
            scope.elements[element.name] = element
    if scope is not top:
        raise MeasureError(f"{path}: subcircuit {scope.name} has no .ends")
    return top, definitions


# Device classification

@dataclass
class Device:
    path: str
    cell: str
    kind: str
    nodes: list
    leaf: bool
    nested: bool = False


def locate(element, top, definitions, leaves):
    """Leaf instance that holds a noisy element named as ngspice names it (m.xdut.xcs.xm1.m...)."""
    if len(element) > 2 and element[1] == ".":
        kind, path = element[0], element[2:].split(".")
    else:
        kind, path = element[0], [element]

    # Walk down the instances to the first one that is not a subcircuit of the netlists
    scope = top
    nested = False
    for depth, name in enumerate(path):
        found = scope.elements.get(name)
        if found is None:
            raise MeasureError(
                f"noise of {element}: no '{name}' in {scope.name or 'the top level'}")
        if found.subckt in definitions:
            nested = nested or scope.name in leaves
            scope = definitions[found.subckt]
            continue
        return Device(".".join(path[:depth + 1]), scope.name, kind, found.nodes,
                      scope.name in leaves, nested)
    raise MeasureError(f"noise of {element}: its path ends on a subcircuit of the netlists")


def _gate(device):
    return device.nodes[1] if device.kind == "m" and len(device.nodes) >= 2 else None


def _ends(device):
    return set(device.nodes[:2]) if device.kind == "r" else set()


def classify(device, neighbours):
    """Block of one device, and whether a rule placed it."""
    # Put fixtures in other, and name a device in a subcircuit of a leaf cell, which no rule reads
    if not device.leaf:
        return "other", not device.nested
    if device.cell == "aitenna_bias":
        return "other", True
    if device.cell == "aitenna_buffer":
        return "buffers", True

    if device.cell == "aitenna_cs":
        if _gate(device) == "gcs":
            return "cs", True
        if _ends(device) == {"ncs", "vdd"}:
            return "r_cs", True
        if _gate(device) == "vb_casc" or _ends(device) == {"gcs", "vb_cs"}:
            return "other", True

    if device.cell == "aitenna_cg":
        if _gate(device) == "vg_cg":
            return "cg", True
        if _ends(device) == {"ncg", "vdd"}:
            return "r_cg", True
        if _gate(device) == "vb_sink":
            return "sink", True

        # Place a resistor from a sink source to a rail with the sink
        sources = {other.nodes[2] for other in neighbours
                   if _gate(other) == "vb_sink" and len(other.nodes) >= 3} - RAILS
        ends = _ends(device)
        if ends & sources and ends - sources <= RAILS:
            return "sink", True

    return "other", False


def cell_devices(cell, definitions):
    """Every element of a cell as a device, for the rules that look at its neighbours."""
    devices = []
    for element in definitions[cell].elements.values():
        kind = element.name[0]
        if element.subckt and "fet" in element.subckt:
            kind = "m"
        elif element.subckt and "res" in element.subckt:
            kind = "r"
        devices.append(Device(element.name, cell, kind, element.nodes, True))
    return devices


# Budget

def budget(row, top, definitions, leaves, rs=50.0):
    """F - 1 of each block and of the whole, and the devices no rule placed."""
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in row:
            raise MeasureError(f"no vector {name}")
    if row["inoise_spectrum"] <= 0 or row["onoise_spectrum"] <= 0:
        raise MeasureError("total noise densities must be positive")

    # Refer output powers to the source EMF, then to the source resistor at 290 K
    power_gain = (row["onoise_spectrum"] / row["inoise_spectrum"]) ** 2
    reference = 4 * BOLTZMANN * T0 * rs
    total = float(noise_factor(row["inoise_spectrum"], rs)) - 1

    parts = dict.fromkeys(BLOCKS, 0.0)
    counts = {block: set() for block in BLOCKS}
    unplaced = {}
    neighbours = {}
    for element, density in sorted(device_totals(row).items()):
        device = locate(element, top, definitions, leaves)
        if device.leaf and device.cell not in neighbours:
            neighbours[device.cell] = cell_devices(device.cell, definitions)
        block, placed = classify(device, neighbours.get(device.cell, []))
        share = density ** 2 / power_gain / reference
        parts[block] += share
        counts[block].add(device.path)
        if not placed:
            unplaced[device.path] = unplaced.get(device.path, 0.0) + share

    # Check that the parts add up to the total
    summed = sum(parts.values())
    if abs(summed - total) > TOLERANCE * total:
        raise MeasureError(
            f"parts add up to F - 1 = {summed:.6g} against {total:.6g} from the input noise, "
            f"more than {TOLERANCE:.0%} apart")
    return parts, total, {block: len(paths) for block, paths in counts.items()}, unplaced


def table(parts, total, counts):
    lines = ["| block | devices | F - 1 | share |", "|---|---|---|---|"]
    for block in BLOCKS:
        lines.append(f"| {LABELS[block]} | {counts[block]} | {parts[block]:.3f} | "
                     f"{parts[block] / total:.1%} |")
    lines.append(f"| total | {sum(counts.values())} | {total:.3f} | 100% |")
    return lines


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise_budget",
        description="Excess noise factor F - 1 split by block, source noise at 290 K.")
    parser.add_argument("file", help="ASCII raw file of the noise1 plot, with device noise")
    parser.add_argument("--deck", required=True, help="deck that was simulated")
    parser.add_argument("--cells", required=True, help="netlist of the leaf cells")
    parser.add_argument("--spot", type=float, default=500e6, help="frequency in Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        # Read the netlists
        top, definitions = read_netlist(args.deck, title=True)
        cells_top, leaves = read_netlist(args.cells)
        if cells_top.elements:
            raise MeasureError(f"{args.cells}: elements outside the cells")
        if not leaves:
            raise MeasureError(f"{args.cells}: no cells")
        definitions.update(leaves)

        # Split the noise
        row = spot_row(read_raw(args.file), args.spot, args.file)
        parts, total, counts, unplaced = budget(row, top, definitions, set(leaves), args.rs)
        progress(f"{args.file}: {sum(counts.values())} noisy devices at {args.spot:.6g} Hz")
        for path, share in sorted(unplaced.items()):
            progress(f"no rule places {path}, counted in other (F - 1 {share:.4g})")

        # Print the table and the figures
        for line in table(parts, total, counts):
            print(line, flush=True)
        for block in BLOCKS:
            emit(f"budget_{block}", parts[block])
        emit("budget_total", total)
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

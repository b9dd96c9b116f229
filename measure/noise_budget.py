"""Excess noise factor by block from ngspice device noise."""

import argparse
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field

from measure import MeasureError, emit, fail, progress
from measure.noise import BOLTZMANN, EDGE, T0, noise_factor

BLOCKS = ["cs", "r_cg", "sink", "buffers", "r_cs", "cg", "r_gate", "wiring", "other"]
LABELS = {
    "cs": "CS", "r_cg": "R_CG", "sink": "sink", "buffers": "buffers",
    "r_cs": "R_CS", "cg": "CG", "r_gate": "R_G", "wiring": "wiring", "other": "other",
}

# Rows printed only when a run has such devices
OPTIONAL = {"r_gate", "wiring"}

RAILS = {"vdd", "vss", "0"}

# Cells whose devices are placed by their terminals: the flat extracted core and its schematic leaves
CORE_CELLS = {"aitenna_core", "aitenna_cg", "aitenna_cs"}
EXTRACTED_CELL = "aitenna_core"

# Nets that an ideal gate resistor may split in a schematic leaf
GATE_NETS = {"gcs", "vg_cg"}

# Largest gap between the parts and the total, as a fraction of the total
TOLERANCE = 0.01

# Primitives keep their first two nodes unless listed here
PRIMITIVE_NODES = {"m": 4}


# ngspice ASCII raw file

def _read_lines(path):
    """Lines of a text file, or a MeasureError that names it."""
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def read_raw(path):
    """Vectors of the single real plot of an ngspice ASCII raw file, keyed by name."""
    path = os.fspath(path)
    lines = _read_lines(path)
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
    duplicates = sorted(name for name, times in Counter(names).items() if times > 1)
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


def spot_name(spot):
    """Suffix of the figures at spot Hz, in MHz with p for the point (500mhz, 1000mhz, 437p5mhz)."""
    return f"{spot / 1e6:.6f}".rstrip("0").rstrip(".").replace(".", "p") + "mhz"


def spot_text(spot):
    if spot >= 1e9:
        return f"{spot / 1e9:g} GHz"
    return f"{spot / 1e6:g} MHz"


def check_spots(spots):
    """Refuse spot frequencies that are not positive or that would print the same figure names."""
    names = {}
    for spot in spots:
        if not math.isfinite(spot) or spot <= 0:
            raise MeasureError(f"spot frequency {spot} Hz must be positive")
        name = spot_name(spot)
        if name in names:
            raise MeasureError(
                f"spot frequencies {names[name]:.9g} and {spot:.9g} Hz both name their figures {name}")
        names[name] = spot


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
    lines = _read_lines(path)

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

    @property
    def primitive(self):
        """An ideal element of the netlist rather than an instance of a kit subcircuit."""
        return not self.path.rsplit(".", 1)[-1].startswith("x")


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


def net(node):
    """Schematic net of a node, without the piece that extraction appends after a double underscore."""
    return node.split("__", 1)[0]


def _gate(device):
    return net(device.nodes[1]) if device.kind == "m" and len(device.nodes) >= 2 else None


def _diffusions(device):
    # Extraction may swap drain and source, so the rules read them as a pair
    if device.kind != "m" or len(device.nodes) < 3:
        return set()
    return {net(device.nodes[0]), net(device.nodes[2])}


def _ends(device):
    return {net(node) for node in device.nodes[:2]} if device.kind == "r" else set()


def wire_net(device):
    """Net of an ideal resistor whose two ends are pieces of one net."""
    if len(device.nodes) < 2:
        raise MeasureError(f"resistor {device.path} has fewer than two nodes")
    first, second = (net(node) for node in device.nodes[:2])
    if first != second:
        raise MeasureError(f"wiring resistor {device.path} joins nets {first} and {second}")
    return first


def sink_sources(neighbours):
    """Source nets of the sink units (gate vb_sink, drain rfin), rails left out."""
    sources = set()
    for other in neighbours:
        diffusions = _diffusions(other)
        if _gate(other) == "vb_sink" and "rfin" in diffusions:
            sources |= diffusions - {"rfin"}
    return sources - RAILS


def classify(device, neighbours):
    """Block of one device, and whether a rule placed it."""
    # Put fixtures in other, and name a device in a subcircuit of a leaf cell, which no rule reads
    if not device.leaf:
        return "other", not device.nested
    if device.cell in ("aitenna_bias", "aitenna_biasgen"):
        return "other", True
    if device.cell == "aitenna_buffer":
        return "buffers", True
    if device.cell not in CORE_CELLS:
        return "other", False
    if (device.kind == "m" and len(device.nodes) != 4) or (device.kind == "r" and len(device.nodes) < 2):
        raise MeasureError(f"{device.path} in {device.cell} has {len(device.nodes)} nodes")

    # Place ideal resistors: wiring in the extracted core, the added gate resistors in a leaf
    if device.primitive and device.kind == "r":
        if device.cell == EXTRACTED_CELL:
            wire_net(device)
            return "wiring", True
        ends = _ends(device)
        if len(ends) == 1 and ends <= GATE_NETS:
            return "r_gate", True
        return "other", False

    # Count a shorted dummy in other
    nets = {net(node) for node in device.nodes[:4 if device.kind == "m" else 2]}
    if len(nets) == 1:
        return "other", True

    gate = _gate(device)
    diffusions = _diffusions(device)
    if device.kind == "m":
        if gate == "gcs":
            return "cs", True
        if gate == "vg_cg":
            return "cg", True
        if gate == "vb_sink" and "rfin" in diffusions:
            return "sink", True
        if gate == "vb_buf" or (gate in ("ncg", "ncs") and "vdd" in diffusions):
            return "buffers", True
        if gate == "vb_casc":
            return "other", True

    ends = _ends(device)
    if device.kind == "r":
        if ends == {"ncg", "vdd"}:
            return "r_cg", True
        if ends == {"ncs", "vdd"}:
            return "r_cs", True
        if ends == {"gcs", "vb_cs"}:
            return "other", True

        # Place a resistor from a sink source to a rail with the sink
        sources = sink_sources(neighbours)
        if ends & sources and ends - sources <= RAILS:
            return "sink", True

    return "other", False


def cell_devices(cell, definitions):
    """Every kit transistor and resistor of a cell as a device, for the rules that look at its neighbours."""
    devices = []
    for element in definitions[cell].elements.values():
        if element.subckt and "fet" in element.subckt:
            devices.append(Device(element.name, cell, "m", element.nodes, True))
        elif element.subckt and "res" in element.subckt:
            devices.append(Device(element.name, cell, "r", element.nodes, True))
    return devices


# Budget

@dataclass
class Budget:
    parts: dict
    total: float
    counts: dict
    unplaced: dict
    wiring: dict
    wires: dict


def budget(row, top, definitions, leaves, rs=50.0):
    """F - 1 of each block, of each wired net and of the whole, and the devices no rule placed."""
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
    wiring = {}
    wires = {}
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
        if block == "wiring":
            wired = wire_net(device)
            wiring[wired] = wiring.get(wired, 0.0) + share
            wires.setdefault(wired, set()).add(device.path)
        if not placed:
            unplaced[device.path] = unplaced.get(device.path, 0.0) + share

    # Check that the parts add up to the total
    summed = sum(parts.values())
    if abs(summed - total) > TOLERANCE * total:
        raise MeasureError(
            f"parts add up to F - 1 = {summed:.6g} against {total:.6g} from the input noise, "
            f"more than {TOLERANCE:.0%} apart")
    return Budget(parts, total, {block: len(paths) for block, paths in counts.items()}, unplaced,
                  wiring, {wired: len(paths) for wired, paths in wires.items()})


def table(result):
    lines = ["| block | devices | F - 1 | share |", "|---|---|---|---|"]
    for block in BLOCKS:
        if block in OPTIONAL and not result.counts[block]:
            continue
        lines.append(f"| {LABELS[block]} | {result.counts[block]} | {result.parts[block]:.3f} | "
                     f"{result.parts[block] / result.total:.1%} |")

        # List the wiring by net, largest first
        if block == "wiring":
            for wired, share in sorted(result.wiring.items(), key=lambda item: (-item[1], item[0])):
                lines.append(f"| wiring of {wired} | {result.wires[wired]} | {share:.3f} | "
                             f"{share / result.total:.1%} |")
    lines.append(f"| total | {sum(result.counts.values())} | {result.total:.3f} | 100% |")
    return lines


# Comparison of two runs

def logged_total(path, spot):
    """F - 1 at spot Hz that one run of this script printed into a log."""
    path = os.fspath(path)
    lines = _read_lines(path)
    name = f"budget_total_{spot_name(spot)}"
    found = [line for line in lines if line.startswith(f"{name} = ")]
    if not found:
        raise MeasureError(f"{path}: no split at {spot_text(spot)} (no line '{name} = ...')")
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines '{name} = ...' where one belongs")
    try:
        value = float(found[0].split(" = ", 1)[1])
    except ValueError:
        raise MeasureError(f"{path}: '{found[0]}' holds no number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: F - 1 = {value} is not a positive number")
    return value


def comparison(base, changed, label):
    """Rows of F - 1 and NF for a base run, a changed run and their difference."""
    def figure(excess):
        return 10 * math.log10(1 + excess)

    return [
        "| run | F - 1 | NF |", "|---|---|---|",
        f"| without {label} | {base:.3f} | {figure(base):.3f} dB |",
        f"| with {label} | {changed:.3f} | {figure(changed):.3f} dB |",
        f"| {label} | {changed - base:+.3f} | {figure(changed) - figure(base):+.3f} dB |",
    ]


def parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise_budget",
        description="Excess noise factor F - 1 split by block, source noise at 290 K.")
    parser.add_argument("file", nargs="?", help="ASCII raw file of the noise1 plot, with device noise")
    parser.add_argument("--deck", help="deck that was simulated")
    parser.add_argument("--cells", help="netlist of the cells")
    parser.add_argument("--spot", type=float, nargs="+", default=[500e6],
                        help="one or more frequencies in Hz, each split in its own table")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--compare", nargs=2, metavar=("BASE", "CHANGED"),
                        help="logs of two runs of this script, to print their difference instead")
    parser.add_argument("--label", default="change", help="name of the change in --compare")
    return parser


def compare(args):
    # Read every frequency from both logs before printing, so a log short of one prints nothing
    totals = [[logged_total(path, spot) for path in args.compare] for spot in args.spot]

    for spot, (base, changed) in zip(args.spot, totals):
        print(f"F - 1 with and without {args.label} at {spot_text(spot)}", flush=True)
        for line in comparison(base, changed, args.label):
            print(line, flush=True)


def split(args):
    # Read the netlists
    top, definitions = read_netlist(args.deck, title=True)
    cells_top, leaves = read_netlist(args.cells)
    if cells_top.elements:
        raise MeasureError(f"{args.cells}: elements outside the cells")
    if not leaves:
        raise MeasureError(f"{args.cells}: no cells")
    definitions.update(leaves)

    # Split the noise at every frequency before printing, so a missing one prints nothing
    columns = read_raw(args.file)
    results = [budget(spot_row(columns, spot, args.file), top, definitions, set(leaves), args.rs)
               for spot in args.spot]

    # Print a table and its figures for each frequency
    for spot, result in zip(args.spot, results):
        suffix = spot_name(spot)
        print(f"F - 1 by block at {spot_text(spot)}", flush=True)
        progress(f"{args.file}: {sum(result.counts.values())} noisy devices at {spot:.6g} Hz")
        for path, share in sorted(result.unplaced.items()):
            progress(f"no rule places {path}, counted in other (F - 1 {share:.4g})")
        for line in table(result):
            print(line, flush=True)
        for block in BLOCKS:
            emit(f"budget_{block}_{suffix}", result.parts[block])
        for wired, share in sorted(result.wiring.items()):
            emit(f"budget_wiring_{wired}_{suffix}", share)
        emit(f"budget_total_{suffix}", result.total)


def main(argv=None):
    arguments = parser()
    args = arguments.parse_args(argv)
    if args.compare and (args.file or args.deck or args.cells):
        arguments.error("--compare takes no raw file, --deck or --cells")
    if not args.compare and not (args.file and args.deck and args.cells):
        arguments.error("a raw file, --deck and --cells are needed")
    try:
        check_spots(args.spot)
        if args.compare:
            compare(args)
        else:
            split(args)
    except MeasureError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Common-centroid check of matched devices

import argparse
import math
import os
import re
import signal
import struct
import sys
from fractions import Fraction

# Keep numpy's linear algebra to one thread, which the check never uses, before loading it
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# Load the geometry libraries, failing in one line when they are absent
try:
    import gdstk
    import numpy
except ImportError as missing:
    print(f"CENTROID FAIL: cannot import {missing.name}; install numpy and gdstk", flush=True)
    sys.exit(2)


# Name the drawing layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
VIAS = {
    "Cont": (CONT, ("diffusion", "GatPoly"), "Metal1"),
    "Via1": ((19, 0), ("Metal1",), "Metal2"),
    "Via2": ((29, 0), ("Metal2",), "Metal3"),
    "Via3": ((49, 0), ("Metal3",), "Metal4"),
    "Via4": ((66, 0), ("Metal4",), "Metal5"),
    "TopVia1": ((125, 0), ("Metal5",), "TopMetal1"),
    "TopVia2": ((133, 0), ("TopMetal1",), "TopMetal2"),
}
TEXT_DATATYPE = 25

# Subdivide each database unit so that cut points of slanted edges stay exact to a thousandth
GRID_PER_DATABASE_UNIT = 1000

# Name each GDSII record type with the data type it carries (0 none, 1 bits, 2 int16, 3 int32, 5 real64, 6 string)
RECORDS = {
    0x00: ("HEADER", 2), 0x01: ("BGNLIB", 2), 0x02: ("LIBNAME", 6), 0x03: ("UNITS", 5),
    0x04: ("ENDLIB", 0), 0x05: ("BGNSTR", 2), 0x06: ("STRNAME", 6), 0x07: ("ENDSTR", 0),
    0x08: ("BOUNDARY", 0), 0x09: ("PATH", 0), 0x0A: ("SREF", 0), 0x0B: ("AREF", 0),
    0x0C: ("TEXT", 0), 0x0D: ("LAYER", 2), 0x0E: ("DATATYPE", 2), 0x0F: ("WIDTH", 3),
    0x10: ("XY", 3), 0x11: ("ENDEL", 0), 0x12: ("SNAME", 6), 0x13: ("COLROW", 2),
    0x15: ("NODE", 0), 0x16: ("TEXTTYPE", 2), 0x17: ("PRESENTATION", 1), 0x19: ("STRING", 6),
    0x1A: ("STRANS", 1), 0x1B: ("MAG", 5), 0x1C: ("ANGLE", 5), 0x1F: ("REFLIBS", 6),
    0x20: ("FONTS", 6), 0x21: ("PATHTYPE", 2), 0x22: ("GENERATIONS", 2), 0x23: ("ATTRTABLE", 6),
    0x26: ("ELFLAGS", 1), 0x2A: ("NODETYPE", 2), 0x2B: ("PROPATTR", 2), 0x2C: ("PROPVALUE", 6),
    0x2D: ("BOX", 0), 0x2E: ("BOXTYPE", 2), 0x2F: ("PLEX", 3), 0x30: ("BGNEXTN", 3),
    0x31: ("ENDEXTN", 3), 0x34: ("STRCLASS", 1), 0x36: ("FORMAT", 2), 0x37: ("MASK", 6),
    0x38: ("ENDMASKS", 0), 0x39: ("LIBDIRSIZE", 2), 0x3A: ("SRFNAME", 6), 0x3B: ("LIBSECUR", 2),
}
DATA_SIZES = {1: 2, 2: 2, 3: 4, 5: 8}
FIXED_LENGTHS = {
    "HEADER": 2, "BGNLIB": 24, "UNITS": 16, "BGNSTR": 24, "LAYER": 2, "DATATYPE": 2, "TEXTTYPE": 2,
    "NODETYPE": 2, "BOXTYPE": 2, "WIDTH": 4, "COLROW": 4, "STRANS": 2, "MAG": 8, "ANGLE": 8,
    "PATHTYPE": 2, "PRESENTATION": 2, "ELFLAGS": 2, "PLEX": 4, "BGNEXTN": 4, "ENDEXTN": 4,
    "PROPATTR": 2, "STRCLASS": 2,
}
HEADER_RECORDS = {
    "LIBDIRSIZE", "SRFNAME", "LIBSECUR", "LIBNAME", "REFLIBS", "FONTS", "ATTRTABLE", "GENERATIONS",
    "FORMAT", "MASK", "ENDMASKS", "UNITS",
}
COMMON_ELEMENT_RECORDS = {"ELFLAGS", "PLEX", "PROPATTR", "PROPVALUE", "XY"}
TRANSFORM_RECORDS = {"STRANS", "MAG", "ANGLE"}

# Give each element kind its allowed records, its required records and its point count range
ELEMENTS = {
    "BOUNDARY": ({"LAYER", "DATATYPE"}, {"LAYER", "DATATYPE", "XY"}, (4, None)),
    "PATH": ({"LAYER", "DATATYPE", "PATHTYPE", "WIDTH", "BGNEXTN", "ENDEXTN"}, {"LAYER", "DATATYPE", "XY"}, (2, None)),
    "SREF": ({"SNAME"} | TRANSFORM_RECORDS, {"SNAME", "XY"}, (1, 1)),
    "AREF": ({"SNAME", "COLROW"} | TRANSFORM_RECORDS, {"SNAME", "COLROW", "XY"}, (3, 3)),
    "TEXT": (
        {"LAYER", "TEXTTYPE", "PRESENTATION", "PATHTYPE", "WIDTH", "STRING"} | TRANSFORM_RECORDS,
        {"LAYER", "TEXTTYPE", "XY", "STRING"}, (1, 1),
    ),
    "NODE": ({"LAYER", "NODETYPE"}, {"LAYER", "NODETYPE", "XY"}, (1, 50)),
    "BOX": ({"LAYER", "BOXTYPE"}, {"LAYER", "BOXTYPE", "XY"}, (5, 5)),
}


class CheckFailure(Exception):
    def __init__(self, message, code=1):
        super().__init__(message)
        self.code = code


class QuietParser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckFailure(f"bad arguments: {message}", code=2)


def say(line):
    print(line, flush=True)


def figure(value, decimals=3):
    # Round an exact value half away from zero and print it with fixed decimals
    scale = 10 ** decimals
    scaled = Fraction(value) * scale
    magnitude = (abs(scaled.numerator) * 2 + scaled.denominator) // (2 * scaled.denominator)
    sign = "-" if scaled < 0 and magnitude else ""
    return f"{sign}{magnitude // scale}.{magnitude % scale:0{decimals}d}"


def parse_arguments(argv):
    parser = QuietParser(
        prog="centroid.py",
        description="Check that matched devices of a GDS layout share one area-weighted gate centroid.",
    )
    parser.add_argument("layout", help="GDSII file")
    parser.add_argument("--cell", help="top cell (default: the single top-level cell)")
    parser.add_argument(
        "--match", action="append", default=[], metavar="GATE:SD1,SD2",
        help="a device named by its gate net and its two diffusion nets; give at least two",
    )
    parser.add_argument("--tol-um", default="0.001", help="largest centroid distance in um (default 0.001)")
    arguments = parser.parse_args(argv)

    # Parse the tolerance as an exact decimal
    try:
        tolerance = Fraction(arguments.tol_um.strip())
    except (ValueError, ZeroDivisionError):
        raise CheckFailure(f"bad arguments: --tol-um {arguments.tol_um!r} is not a number", code=2)
    if tolerance < 0:
        raise CheckFailure(f"bad arguments: --tol-um {arguments.tol_um} is negative", code=2)

    # Split each match into its gate net and its unordered diffusion nets
    matches = []
    for text in arguments.match:
        gate, colon, diffusions = text.partition(":")
        parts = diffusions.split(",")
        names = [gate.strip()] + [part.strip() for part in parts]
        if not colon or len(parts) != 2 or not all(names):
            raise CheckFailure(f"bad arguments: --match {text!r} is not GATE:SD1,SD2", code=2)
        key = (names[0], tuple(sorted(names[1:])))
        if any(key == earlier[1] for earlier in matches):
            raise CheckFailure(f"bad arguments: --match {text} names a device already matched", code=2)
        matches.append((text.strip(), key))
    if len(matches) < 2:
        raise CheckFailure("bad arguments: at least two --match are needed", code=2)
    return arguments, tolerance, matches


def validate_stream(path):
    # Read the whole file, failing in one line when it cannot be read
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError:
        raise CheckFailure(f"no such file: {path}")
    except IsADirectoryError:
        raise CheckFailure(f"{path} is a folder, not a GDS file")
    except OSError as error:
        raise CheckFailure(f"cannot read {path}: {error.strerror}")
    if not data:
        raise CheckFailure(f"{path} is empty")

    # Walk the records up to ENDLIB, checking their framing and their order
    offset = 0
    index = 0
    state = "start"
    saw_units = False
    element = None
    seen = set()
    while True:
        if offset + 4 > len(data):
            raise CheckFailure(f"{path} is truncated: it ends at byte {len(data)} before ENDLIB")
        length, record_type, data_type = struct.unpack_from(">HBB", data, offset)
        where = f"{path} is not a GDSII stream: record {index} at byte {offset}"
        if index == 0 and (record_type, data_type, length) != (0x00, 2, 6):
            raise CheckFailure(f"{path} is not a GDSII stream: it does not begin with a HEADER record")
        if length < 4 or length % 2:
            raise CheckFailure(f"{where} has length {length}")
        if record_type not in RECORDS:
            raise CheckFailure(f"{where} has unexpected type 0x{record_type:02x}")
        name, expected = RECORDS[record_type]
        size = length - 4
        where = f"{where} ({name})"
        if data_type != expected:
            raise CheckFailure(f"{where} carries data type {data_type}, not {expected}")
        if (expected == 0 and size) or (expected in DATA_SIZES and size % DATA_SIZES[expected]):
            raise CheckFailure(f"{where} has {size} bytes of data")
        if name in FIXED_LENGTHS and size != FIXED_LENGTHS[name]:
            raise CheckFailure(f"{where} has {size} bytes of data, not {FIXED_LENGTHS[name]}")
        if offset + length > len(data):
            raise CheckFailure(f"{path} is truncated: record {index} at byte {offset} runs past the end")

        # Follow the grammar: header, then structures of elements, then ENDLIB
        if state == "start":
            if name != "HEADER":
                raise CheckFailure(f"{path} is not a GDSII stream: it does not begin with a HEADER record")
            state = "bgnlib"
        elif state == "bgnlib":
            if name != "BGNLIB":
                raise CheckFailure(f"{path} is not a GDSII stream: its second record is not BGNLIB")
            state = "header"
        elif state in ("header", "library"):
            if state == "header" and name in HEADER_RECORDS:
                saw_units = saw_units or name == "UNITS"
            elif name in ("BGNSTR", "ENDLIB"):
                if not saw_units:
                    raise CheckFailure(f"{where} comes before any UNITS record")
                state = "strname" if name == "BGNSTR" else "end"
            else:
                raise CheckFailure(f"{where} is out of place between structures")
        elif state == "strname":
            if name != "STRNAME":
                raise CheckFailure(f"{where} follows BGNSTR instead of STRNAME")
            state = "structure"
        elif state == "structure":
            if name in ELEMENTS:
                state, element, seen, points = "element", name, set(), 0
            elif name == "ENDSTR":
                state = "library"
            elif name != "STRCLASS":
                raise CheckFailure(f"{where} is out of place in a structure")
        elif state == "element":
            allowed, required, (fewest, most) = ELEMENTS[element]
            if name == "ENDEL":
                if not required <= seen:
                    missing = ", ".join(sorted(required - seen))
                    raise CheckFailure(f"{where} ends a {element} that lacks {missing}")
                state = "structure"
            elif name not in allowed and name not in COMMON_ELEMENT_RECORDS:
                raise CheckFailure(f"{where} is out of place in a {element}")
            elif name in seen and name not in ("PROPATTR", "PROPVALUE"):
                raise CheckFailure(f"{where} is repeated in one {element}")
            else:
                seen.add(name)
            if name == "XY":
                points = size // 8
                if size % 8 or points < fewest or (most is not None and points > most):
                    raise CheckFailure(f"{where} gives {size / 8:g} points to a {element}")
            if name == "COLROW":
                columns, rows = struct.unpack_from(">hh", data, offset + 4)
                if columns < 1 or rows < 1:
                    raise CheckFailure(f"{where} gives an array of {columns} x {rows}")
        offset += length
        index += 1
        if state == "end":
            break


def to_grid(points):
    return numpy.rint(numpy.asarray(points, dtype=float) * GRID_PER_DATABASE_UNIT).astype(numpy.int64)


class Layer:
    # Hold the merged pieces of one conductor with their bounding boxes
    def __init__(self, name, polygons):
        self.name = name
        self.polygons = polygons
        self.points = [numpy.rint(polygon.points).astype(numpy.int64) for polygon in polygons]
        self.boxes = numpy.zeros((len(polygons), 4), dtype=numpy.int64)
        self.rectangle = numpy.zeros(len(polygons), dtype=bool)
        for index, points in enumerate(self.points):
            low = points.min(axis=0)
            high = points.max(axis=0)
            self.boxes[index] = (low[0], low[1], high[0], high[1])
            self.rectangle[index] = is_rectangle(points)
        self.first_node = 0

    def overlapping(self, box):
        # Select pieces whose box overlaps the given box with positive area
        if not len(self.polygons):
            return []
        boxes = self.boxes
        mask = (boxes[:, 0] < box[2]) & (boxes[:, 2] > box[0]) & (boxes[:, 1] < box[3]) & (boxes[:, 3] > box[1])
        return numpy.nonzero(mask)[0].tolist()

    def touching(self, box):
        # Select pieces whose box meets the given box, edges included
        if not len(self.polygons):
            return []
        boxes = self.boxes
        mask = (boxes[:, 0] <= box[2]) & (boxes[:, 2] >= box[0]) & (boxes[:, 1] <= box[3]) & (boxes[:, 3] >= box[1])
        return numpy.nonzero(mask)[0].tolist()


def is_rectangle(points):
    if len(points) != 4:
        return False
    if len(set(points[:, 0].tolist())) != 2 or len(set(points[:, 1].tolist())) != 2:
        return False
    return all(
        points[index][0] == points[(index + 1) % 4][0] or points[index][1] == points[(index + 1) % 4][1]
        for index in range(4)
    )


def merge(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=1)


def overlap_positive(first, second):
    return any(abs(piece.area()) > 0.25 for piece in gdstk.boolean(first, second, "and", precision=1))


def area_moments(points):
    # Sum twice the signed area and six times the first moments with exact integers
    twice_area = 0
    moment_x = 0
    moment_y = 0
    for start_x, start_y, end_x, end_y in edges(points):
        cross = start_x * end_y - end_x * start_y
        twice_area += cross
        moment_x += (start_x + end_x) * cross
        moment_y += (start_y + end_y) * cross
    if twice_area < 0:
        return -twice_area, -moment_x, -moment_y
    return twice_area, moment_x, moment_y


def edges(points):
    # List the closed outline's edges as Python integers, which never overflow
    corners = [(int(x), int(y)) for x, y in points.tolist()]
    return [corners[index - 1] + corners[index] for index in range(len(corners))]


def share_edge(first_edges, second_edges):
    # Find a pair of collinear edges that overlap over a positive length
    for origin_x, origin_y, tip_x, tip_y in first_edges:
        step_x = tip_x - origin_x
        step_y = tip_y - origin_y
        if step_x == 0 and step_y == 0:
            continue
        length_squared = step_x * step_x + step_y * step_y
        for start_x, start_y, end_x, end_y in second_edges:
            if step_x * (start_y - origin_y) - step_y * (start_x - origin_x):
                continue
            if step_x * (end_y - origin_y) - step_y * (end_x - origin_x):
                continue

            # Project the second edge on the first and compare the spans
            start = step_x * (start_x - origin_x) + step_y * (start_y - origin_y)
            end = step_x * (end_x - origin_x) + step_y * (end_y - origin_y)
            if min(max(start, end), length_squared) > max(min(start, end), 0):
                return True
    return False


class UnionFind:
    def __init__(self, size):
        self.parent = list(range(size))

    def find(self, node):
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first = self.find(first)
        second = self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)


def read_layout(path, cell_name):
    validate_stream(path)

    # Read the units, then the library with coordinates in database units
    try:
        unit, precision = gdstk.gds_units(path)
        library = gdstk.read_gds(path, unit=precision)
    except (OSError, RuntimeError, ValueError) as error:
        raise CheckFailure(f"gdstk cannot read {path}: {error}")
    if not (precision > 0 and unit > 0):
        raise CheckFailure(f"{path} has units {unit} and {precision}, which are not positive")
    say(f"centroid: {path}, user unit {unit:g} m, database unit {precision:g} m")

    # Refuse references to cells that the file does not hold
    for cell in library.cells:
        for reference in cell.references:
            if isinstance(reference.cell, str):
                raise CheckFailure(f"cell {cell.name} places cell {reference.cell}, which is not in {path}")

    # Pick the top cell
    if cell_name is not None:
        chosen = [cell for cell in library.cells if cell.name == cell_name]
        if not chosen:
            names = ", ".join(sorted(cell.name for cell in library.cells)) or "none"
            raise CheckFailure(f"no cell {cell_name} in {path} (cells: {names})")
        top = chosen[0]
    else:
        tops = library.top_level()
        if not tops:
            raise CheckFailure(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckFailure(f"{path} has several top cells ({names}); name one with --cell")
        top = tops[0]
    return library, top, precision


def cell_box(cell):
    # Bound the shapes of a cell and its subcells, leaving labels out
    polygons = cell.get_polygons()
    if not polygons:
        return None
    points = to_grid(numpy.concatenate([polygon.points for polygon in polygons]))
    low = points.min(axis=0)
    high = points.max(axis=0)
    return int(low[0]), int(low[1]), int(high[0]), int(high[1])


def report_boxes(library, top, grid_per_um):
    # Print the bounding area of the top cell first, then of every other cell
    cells = [top] + sorted((cell for cell in library.cells if cell is not top), key=lambda cell: cell.name)
    say(f"top cell: {top.name}")
    for cell in cells:
        box = cell_box(cell)
        if box is None:
            say(f"cell {cell.name}: no shapes")
            width = height = 0
        else:
            width = Fraction(box[2] - box[0]) / grid_per_um
            height = Fraction(box[3] - box[1]) / grid_per_um
        say(f"width_um.{cell.name} = {figure(width)}")
        say(f"height_um.{cell.name} = {figure(height)}")
        say(f"area_um2.{cell.name} = {figure(width * height)}")


def build_layers(top):
    # Flatten the top cell and sort the shapes of the traced layers, on the fine grid
    wanted = {ACTIV, GATPOLY} | set(METALS.values()) | {spec[0] for spec in VIAS.values()}
    shapes = {}
    count = 0
    for polygon in top.get_polygons():
        count += 1
        key = (polygon.layer, polygon.datatype)
        if key in wanted:
            shapes.setdefault(key, []).append(gdstk.Polygon(to_grid(polygon.points).astype(float)))
    if not count:
        raise CheckFailure(f"top cell {top.name} is empty")
    say(f"shapes = {count}")

    # Cut Activ by GatPoly into gates and diffusion pieces
    activ = merge(shapes.get(ACTIV, []))
    gatpoly = merge(shapes.get(GATPOLY, []))
    gates = gdstk.boolean(activ, gatpoly, "and", precision=1) if activ and gatpoly else []
    diffusion = gdstk.boolean(activ, gatpoly, "not", precision=1) if activ else []
    layers = {"diffusion": Layer("diffusion", diffusion), "GatPoly": Layer("GatPoly", gatpoly)}
    for name, key in METALS.items():
        layers[name] = Layer(name, merge(shapes.get(key, [])))
    vias = {name: Layer(name, merge(shapes.get(spec[0], []))) for name, spec in VIAS.items()}
    return layers, vias, Layer("gate", gates)


def connect(layers, vias):
    # Number every conductor piece as a node
    total = 0
    for layer in layers.values():
        layer.first_node = total
        total += len(layer.polygons)
    union = UnionFind(total)

    # Join, through each via piece, every piece it overlaps below and above
    for via_name, (_, lower_names, upper_name) in VIAS.items():
        via_layer = vias[via_name]
        joined = 0
        for via_index, via_polygon in enumerate(via_layer.polygons):
            box = via_layer.boxes[via_index]
            nodes = []
            for name in lower_names + (upper_name,):
                layer = layers[name]
                for index in layer.overlapping(box):
                    if (via_layer.rectangle[via_index] and layer.rectangle[index]) or overlap_positive(
                        via_polygon, layer.polygons[index]
                    ):
                        nodes.append(layer.first_node + index)
            for node in nodes[1:]:
                union.join(nodes[0], node)
            joined += len(nodes) > 1
        if via_layer.polygons:
            say(f"vias.{via_name} = {len(via_layer.polygons)}")
            say(f"joining_vias.{via_name} = {joined}")
    return union


def name_nets(top, layers, union, grid_per_um):
    # Attach each metal text label of the top cell to the metal piece under its origin
    texts = {(key[0], TEXT_DATATYPE): name for name, key in METALS.items()}
    names = {}
    labelled = set()
    count = 0
    for label in top.labels:
        metal = texts.get((label.layer, label.texttype))
        if metal is None:
            continue
        count += 1
        text = label.text.strip()
        point = to_grid([label.origin])[0]
        where = f"({figure(Fraction(int(point[0])) / grid_per_um)}, {figure(Fraction(int(point[1])) / grid_per_um)}) um"
        if not text:
            raise CheckFailure(f"an empty label on {metal} text {label.layer}/{label.texttype} at {where}")
        layer = layers[metal]
        box = (point[0], point[1], point[0], point[1])
        hits = [
            index for index in layer.touching(box)
            if layer.polygons[index].contain((float(point[0]), float(point[1])))
        ]
        if not hits:
            raise CheckFailure(
                f"label {text} on {metal} text {label.layer}/{label.texttype} at {where} lies on no {metal} shape"
            )
        for index in hits:
            root = union.find(layer.first_node + index)
            if names.get(root, text) != text:
                first, second = sorted((names[root], text))
                raise CheckFailure(f"labels {first} and {second} are on one net (a short, seen at {where})")
            names[root] = text
        labelled.add(text)
    say(f"labels = {count}")
    return names, labelled


def net_namer(names, labelled):
    # Give unlabelled nets stable names that no label uses
    counter = [0]

    def name_of(root):
        if root not in names:
            while True:
                counter[0] += 1
                candidate = f"?net{counter[0]}"
                if candidate not in labelled:
                    break
            names[root] = candidate
        return names[root]

    return name_of


def find_devices(layers, gates, union, name_of):
    # Sort every gate into a device by its gate net and its pair of diffusion nets
    diffusion = layers["diffusion"]
    gatpoly = layers["GatPoly"]
    diffusion_edges = {}
    devices = {}
    odd_gates = 0
    for gate_index, gate_polygon in enumerate(gates.polygons):
        box = gates.boxes[gate_index]
        gate_points = gates.points[gate_index]

        # Take the gate net from the GatPoly piece holding the gate
        holders = [
            index for index in gatpoly.overlapping(box)
            if gatpoly.rectangle[index] and gates.rectangle[gate_index]
            or overlap_positive(gate_polygon, gatpoly.polygons[index])
        ]
        gate_net = name_of(union.find(gatpoly.first_node + holders[0])) if holders else "?nopoly"

        # Take the diffusion nets from the pieces that share an edge with the gate
        gate_edges = edges(gate_points)
        pieces = []
        for index in diffusion.touching(box):
            if index not in diffusion_edges:
                diffusion_edges[index] = edges(diffusion.points[index])
            if share_edge(gate_edges, diffusion_edges[index]):
                pieces.append(index)
        nets = sorted(name_of(union.find(diffusion.first_node + index)) for index in pieces)
        if len(pieces) == 1:
            nets = nets * 2
        elif len(pieces) > 2:
            nets = sorted(set(nets))
            if len(nets) == 1:
                nets = nets * 2
        if len(pieces) != 2:
            odd_gates += 1
        key = (gate_net, tuple(nets))

        # Add the gate's exact area and moments to its device
        twice_area, moment_x, moment_y = area_moments(gate_points)
        device = devices.setdefault(key, [0, 0, 0, 0])
        device[0] += 1
        device[1] += twice_area
        device[2] += moment_x
        device[3] += moment_y
    if odd_gates:
        say(f"note: {odd_gates} gates do not touch exactly two diffusion pieces")
    return devices


def natural_order(name):
    # Sort labelled names first and number runs by value, so ?net2 comes before ?net10
    return (name.startswith("?"), [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)])


def device_name(key):
    gate, diffusions = key
    return f"{gate}:{','.join(diffusions) if diffusions else '?nodiffusion'}"


def centroid_of(device):
    # Divide the summed moments by three times the summed doubled area (grid units)
    _, twice_area, moment_x, moment_y = device
    return Fraction(moment_x, 3 * twice_area), Fraction(moment_y, 3 * twice_area)


def run(argv):
    arguments, tolerance, matches = parse_arguments(argv)
    library, top, precision = read_layout(arguments.layout, arguments.cell)

    # Count grid steps per um exactly from the database unit
    database_per_um = Fraction(1e-6 / precision).limit_denominator(1000)
    grid_per_um = database_per_um * GRID_PER_DATABASE_UNIT
    report_boxes(library, top, grid_per_um)

    layers, vias, gates = build_layers(top)
    say(f"gates = {len(gates.polygons)}")
    if not gates.polygons:
        raise CheckFailure(f"top cell {top.name} has no gate (no GatPoly over Activ)")
    union = connect(layers, vias)
    names, labelled = name_nets(top, layers, union, grid_per_um)
    devices = find_devices(layers, gates, union, net_namer(names, labelled))

    # Print every device found
    say(f"devices = {len(devices)}")
    for key in sorted(devices, key=lambda key: natural_order(device_name(key))):
        device = devices[key]
        x, y = centroid_of(device)
        say(
            f"device {device_name(key)}: fingers {device[0]}, gate area {figure(Fraction(device[1], 2) / grid_per_um ** 2)} um2, "
            f"centroid ({figure(x / grid_per_um)}, {figure(y / grid_per_um)}) um"
        )

    # Find each matched device, naming the first net that no label gives
    found = []
    for text, key in matches:
        for net in (key[0],) + key[1]:
            if net not in labelled:
                known = ", ".join(sorted(labelled)) or "none"
                raise CheckFailure(f"--match {text}: no label names net {net} (labels: {known})")
        if key not in devices:
            alike = ", ".join(sorted(device_name(other) for other in devices if other[0] == key[0])) or "none"
            raise CheckFailure(
                f"--match {text}: no device has gate {key[0]} and diffusions {key[1][0]} and {key[1][1]} "
                f"(devices with gate {key[0]}: {alike})"
            )
        device = devices[key]
        x, y = centroid_of(device)
        say(f"fingers.{text} = {device[0]}")
        say(f"gate_area_um2.{text} = {figure(Fraction(device[1], 2) / grid_per_um ** 2)}")
        say(f"centroid_x_um.{text} = {figure(x / grid_per_um)}")
        say(f"centroid_y_um.{text} = {figure(y / grid_per_um)}")
        found.append((text, x, y))

    # Compare every pair of matched centroids exactly against the tolerance
    tolerance_grid = tolerance * grid_per_um
    nm_per_grid = 1000 / grid_per_um
    say(f"tol_nm = {figure(tolerance * 1000)}")
    failures = []
    for first in range(len(found)):
        for second in range(first + 1, len(found)):
            first_name, first_x, first_y = found[first]
            second_name, second_x, second_y = found[second]
            squared = (first_x - second_x) ** 2 + (first_y - second_y) ** 2
            distance_nm = math.sqrt(squared * nm_per_grid ** 2)
            say(f"offset_nm.{first_name}~{second_name} = {distance_nm:.3f}")
            if squared > tolerance_grid ** 2:
                failures.append(
                    f"centroids of {first_name} and {second_name} differ by {distance_nm:.3f} nm, "
                    f"more than the tolerance of {figure(tolerance * 1000)} nm"
                )
    for failure in failures:
        say(f"CENTROID FAIL: {failure}")
    if failures:
        return 1
    say("CENTROID PASS")
    return 0


def guarded(argv):
    try:
        return run(argv)
    except CheckFailure as failure:
        say(f"CENTROID FAIL: {failure}")
        return failure.code
    except KeyboardInterrupt:
        say("CENTROID FAIL: interrupted")
        return 130
    except SystemExit as stop:
        # Pass on the exit of --help
        return stop.code if isinstance(stop.code, int) else 0
    except BrokenPipeError:
        # Stop quietly when the reader of the output has gone
        sys.stdout = open(os.devnull, "w")
        return 1
    except Exception as error:
        detail = " ".join(str(error).split())
        say(f"CENTROID FAIL: internal error: {type(error).__name__}: {detail}")
        return 3


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # Run the check in a child process, so that a crash inside gdstk still ends in a FAIL line
    if not hasattr(os, "fork"):
        return guarded(argv)
    sys.stdout.flush()
    child = os.fork()
    if child == 0:
        code = guarded(argv)
        try:
            sys.stdout.flush()
        finally:
            os._exit(code)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    _, status = os.waitpid(child, 0)
    if os.WIFSIGNALED(status):
        number = os.WTERMSIG(status)
        try:
            say(f"CENTROID FAIL: the check died on signal {number} ({signal.Signals(number).name}), "
                "perhaps on a malformed layout")
        except (BrokenPipeError, ValueError):
            pass
        return 3
    return os.WEXITSTATUS(status)


if __name__ == "__main__":
    sys.exit(main())

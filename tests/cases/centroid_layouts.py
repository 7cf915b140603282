# NMOS row layouts for the centroid check

import math
import pathlib
import random

import gdstk

# Name the drawing layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
BOUNDARY = (189, 4)
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# Size the row in nm, as drawn
PITCH = 600
LENGTH = 130
WIDTH = 1000
BUS_PITCH = 600
BUS_HEIGHT = 300

# Spell the ABBA cross-coupled pair with a dummy at each end: A has gate OUTN, B has gate OUTP
ABBA_GATES = ["VSS", "OUTN", "OUTN", "OUTP", "OUTP", "OUTP", "OUTP", "OUTN", "OUTN", "VSS"]
ABBA_DIFFUSIONS = ["VSS", "VSS", "OUTP", "VSS", "OUTN", "VSS", "OUTN", "VSS", "OUTP", "VSS", "VSS"]
A_FINGERS = [1, 2, 7, 8]
B_FINGERS = [3, 4, 5, 6]
DUMMY_FINGERS = [0, 9]


def rectangle(cell, layer, x0, y0, x1, y1):
    # Draw a rectangle given in nm on a 1 um user unit
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def finger_center(index, shifts):
    return (index + 1) * PITCH + shifts.get(index, 0)


def make_finger_cell(library):
    # Draw one gate finger with its origin at the finger's left edge, poly head to the right
    cell = gdstk.Cell("finger")
    rectangle(cell, GATPOLY, 0, -180, LENGTH, WIDTH + 600)
    rectangle(cell, GATPOLY, LENGTH // 2 - 150, WIDTH + 300, LENGTH // 2 + 150, WIDTH + 600)
    rectangle(cell, ACTIV, -150, 0, LENGTH + 150, WIDTH)
    rectangle(cell, CONT, LENGTH // 2 - 80, WIDTH + 370, LENGTH // 2 + 80, WIDTH + 530)
    rectangle(cell, METAL1, LENGTH // 2 - 120, WIDTH + 330, LENGTH // 2 + 120, WIDTH + 570)
    library.add(cell)
    return cell


def draw_row(cell, gates, diffusions, shifts=None, links=None, finger_cell=None, finger_arrays=False):
    # Lay out one NMOS row and return where each net's metal can take a label
    shifts = shifts or {}
    count = len(gates)
    if len(diffusions) != count + 1:
        raise ValueError("a row of n fingers needs n + 1 diffusion nets")
    nets = list(dict.fromkeys(diffusions + gates))
    if links is None:
        links = [net for net in nets if net in gates and net in diffusions]
    right = (count + 1) * PITCH
    bus_end = right + 600 + BUS_PITCH * len(nets)
    places = {"Metal1": {}, "Metal2": {}, "gate": {}, "Metal3": {}}

    # Draw the active area under every finger
    rectangle(cell, ACTIV, 0, 0, right, WIDTH)

    # Place each run of fingers on one gate net as one array of the finger cell
    if finger_arrays:
        first = 0
        while first < count:
            last = first
            while last + 1 < count and gates[last + 1] == gates[first]:
                last += 1
            left = finger_center(first, shifts) - LENGTH // 2
            cell.add(gdstk.Reference(
                finger_cell, (left / 1000, 0), columns=last - first + 1, rows=1, spacing=(PITCH / 1000, 0),
            ))
            first = last + 1

    # Draw each gate finger with its poly head, contact, Metal1 strap and Via1 to its gate bus
    for index, net in enumerate(gates):
        center = finger_center(index, shifts)
        left = center - LENGTH // 2
        if finger_cell is None:
            rectangle(cell, GATPOLY, left, -180, left + LENGTH, WIDTH + 600)
            rectangle(cell, GATPOLY, center - 150, WIDTH + 300, center + 150, WIDTH + 600)
            rectangle(cell, CONT, center - 80, WIDTH + 370, center + 80, WIDTH + 530)
            rectangle(cell, METAL1, center - 120, WIDTH + 330, center + 120, WIDTH + 570)
        elif finger_arrays:
            # Leave the finger to its array
            pass
        elif index % 2:
            # Mirror odd fingers about their own vertical axis
            cell.add(gdstk.Reference(finger_cell, ((left + LENGTH) / 1000, 0), rotation=math.pi, x_reflection=True))
        else:
            cell.add(gdstk.Reference(finger_cell, (left / 1000, 0)))
        bus = WIDTH + 1000 + BUS_PITCH * nets.index(net)
        rectangle(cell, METAL1, center - 100, WIDTH + 330, center + 100, bus + BUS_HEIGHT)
        rectangle(cell, VIA1, center - 95, bus + 55, center + 95, bus + 245)

    # Draw each diffusion strip's contacts, Metal1 strap and Via1 to its diffusion bus
    for index, net in enumerate(diffusions):
        center = index * PITCH + PITCH // 2
        bus = -700 - BUS_PITCH * nets.index(net)
        for bottom in (200, 600):
            rectangle(cell, CONT, center - 80, bottom, center + 80, bottom + 160)
        rectangle(cell, METAL1, center - 120, bus, center + 120, WIDTH - 50)
        rectangle(cell, VIA1, center - 95, bus + 55, center + 95, bus + 245)
        places["Metal1"].setdefault(net, (center, WIDTH // 2))

    # Draw a Metal2 bus per net, below the row for diffusions and above it for gates
    for order, net in enumerate(nets):
        if net in diffusions:
            bus = -700 - BUS_PITCH * order
            rectangle(cell, METAL2, -600, bus, bus_end, bus + BUS_HEIGHT)
            places["Metal2"][net] = (-300, bus + BUS_HEIGHT // 2)
        if net in gates:
            bus = WIDTH + 1000 + BUS_PITCH * order
            rectangle(cell, METAL2, -600, bus, bus_end, bus + BUS_HEIGHT)
            places["gate"][net] = (-300, bus + BUS_HEIGHT // 2)

    # Link a net's gate bus to its diffusion bus with a Metal3 strap and two Via2
    for net in links:
        order = nets.index(net)
        strap = right + 600 + BUS_PITCH * order
        low = -700 - BUS_PITCH * order
        high = WIDTH + 1000 + BUS_PITCH * order
        rectangle(cell, METAL3, strap, low, strap + BUS_HEIGHT, high + BUS_HEIGHT)
        for bus in (low, high):
            rectangle(cell, VIA2, strap + 55, bus + 55, strap + 245, bus + 245)
        places["Metal3"][net] = (strap + BUS_HEIGHT // 2, (low + high) // 2)
    return places


def place(point, origin, rotation, mirror):
    # Map a row point to the top cell: mirror across x, rotate by a multiple of 90 degrees, then move
    x, y = point
    if mirror:
        y = -y
    for _ in range((rotation // 90) % 4):
        x, y = -y, x
    return x + origin[0], y + origin[1]


def write_row(
    folder, name, gates, diffusions, shifts=None, links=None, labels=None, extra_labels=(),
    hierarchy=False, finger_cells=False, rotation=0, mirror=False, origin=(1000, 2000), boundary=None,
    extra_shapes=(), labels_in_row=False, precision=1e-9, finger_arrays=False,
):
    # Build the library with the row drawn flat in the top cell or as a placed subcell
    library = gdstk.Library(unit=1e-6, precision=precision)
    top = gdstk.Cell(name)
    library.add(top)
    finger_cell = make_finger_cell(library) if finger_cells or finger_arrays else None
    if hierarchy or finger_cell or rotation or mirror:
        row = gdstk.Cell(f"{name}_row")
        library.add(row)
        top.add(gdstk.Reference(
            row, (origin[0] / 1000, origin[1] / 1000), rotation=math.radians(rotation), x_reflection=mirror,
        ))
        transform = (origin, rotation, mirror)
    else:
        row = top
        transform = ((0, 0), 0, False)
    places = draw_row(
        row, gates, diffusions, shifts=shifts, links=links, finger_cell=finger_cell, finger_arrays=finger_arrays,
    )
    for layer, box in extra_shapes:
        rectangle(row, layer, *box)

    # Draw the boundary box in the row cell, checking that the row fits inside it
    if boundary is not None:
        rectangle(row, BOUNDARY, *boundary)
        (low_x, low_y), (high_x, high_y) = row.bounding_box()
        if low_x * 1000 < boundary[0] - 0.5 or low_y * 1000 < boundary[1] - 0.5 \
                or high_x * 1000 > boundary[2] + 0.5 or high_y * 1000 > boundary[3] + 0.5:
            raise ValueError("the row does not fit in the boundary box")

    # Label each net on the metal asked for, in the top cell
    if labels is None:
        labels = {net: "Metal2" for net in dict.fromkeys(diffusions + gates)}
    wanted = [(net, metal, net) for net, metal in labels.items()] + list(extra_labels)
    for text, metal, where in wanted:
        if metal == "gate":
            layer, point = TEXTS["Metal2"], places["gate"][where]
        elif isinstance(where, tuple):
            layer, point = TEXTS[metal], where
        else:
            layer, point = TEXTS[metal], places[metal][where]
        x, y = point if labels_in_row else place(point, *transform)
        holder = row if labels_in_row else top
        holder.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))

    path = pathlib.Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return str(path)


def abba_pair(folder, name="abba", **options):
    # Write the ABBA cross-coupled pair with dummies at both ends
    return write_row(folder, name, ABBA_GATES, ABBA_DIFFUSIONS, **options)


def abba_array(folder, name="array", repeats=8, rows=8):
    # Write many ABBA units in one long row cell placed several times, labelled on the first row only
    gates = ["VSS"] + ABBA_GATES[1:-1] * repeats + ["VSS"]
    diffusions = ["VSS"] + ABBA_DIFFUSIONS[1:9] * repeats + ["VSS", "VSS"]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    row = gdstk.Cell(f"{name}_row")
    library.add(top, row)
    places = draw_row(row, gates, diffusions)
    for order in range(rows):
        top.add(gdstk.Reference(row, (0, order * 8.0)))
    for net in ("OUTN", "OUTP", "VSS"):
        x, y = places["Metal2"][net]
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=10, texttype=25))
    path = pathlib.Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return str(path), len(top.get_polygons())


def two_tops(folder):
    # Write a file with two unrelated top cells
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        cell = gdstk.Cell(name)
        rectangle(cell, METAL1, 0, 0, 1000, 1000)
        library.add(cell)
    path = pathlib.Path(folder) / "two_tops.gds"
    library.write_gds(path)
    return str(path)


def empty_top(folder):
    # Write a file whose only cell holds nothing
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(gdstk.Cell("empty"))
    path = pathlib.Path(folder) / "empty.gds"
    library.write_gds(path)
    return str(path)


def no_gates(folder):
    # Write a cell with metal and a label but no GatPoly over Activ
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = gdstk.Cell("metal_only")
    rectangle(cell, METAL1, 0, 0, 5000, 300)
    rectangle(cell, ACTIV, 0, 1000, 2000, 2000)
    cell.add(gdstk.Label("VSS", (1.0, 0.15), layer=8, texttype=25))
    library.add(cell)
    path = pathlib.Path(folder) / "no_gates.gds"
    library.write_gds(path)
    return str(path)


def garbled(folder, size=4096, seed=7):
    # Write random bytes under a GDS name
    path = pathlib.Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(seed).randbytes(size))
    return str(path)


def truncated(folder, keep=0.6):
    # Write a good ABBA file, then cut it short
    good = pathlib.Path(abba_pair(folder, name="whole"))
    data = good.read_bytes()
    path = pathlib.Path(folder) / "truncated.gds"
    path.write_bytes(data[: int(len(data) * keep)])
    return str(path)

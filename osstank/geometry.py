# Rectangles, cuts, labels and bounding area
from dataclasses import dataclass

import klayout.db as db

DBU_UM = 0.001

# Cut layers with the rule names of their size, space and wider space in large arrays
CUTS = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr"),
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr"),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
}

# Metal stack from Metal1 up, with the cut above each metal
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# Enclosure of every cut by the metals on both sides, on all four sides
CUT_ENCLOSURE_UM = 0.05


def dbu(value_um):
    return int(round(value_um / DBU_UM))


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def area(self):
        return self.width * self.height

    @property
    def center(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def shifted(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def to_db(self):
        return db.Box(dbu(self.x1), dbu(self.y1), dbu(self.x2), dbu(self.y2))

    @classmethod
    def from_db(cls, box):
        return cls(box.left * DBU_UM, box.bottom * DBU_UM, box.right * DBU_UM, box.top * DBU_UM)


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: Box


class Canvas:
    def __init__(self, tech, layout=None):
        self.tech = tech
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sg13g2"

        # Create every kit layer up front in number order. The GDS writer orders layers by index, and the
        # kit's PCells otherwise bring theirs in the order that their process-wide library first drew them
        for number, datatype in sorted(set(tech.layers.values())):
            self.layout.layer(number, datatype)

    def index(self, name, purpose="drawing"):
        number, datatype = self.tech.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def rect(self, cell, name, box, purpose="drawing"):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {name} rectangle {box}")
        cell.shapes(self.index(name, purpose)).insert(box.to_db())
        return box

    def label(self, cell, name, text, box):
        # Put the text on the metal's text purpose and its pin shape beneath it
        x, y = box.center
        cell.shapes(self.index(name, "text")).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        cell.shapes(self.index(name, "pin")).insert(box.to_db())
        return Port(text, name, box)

    def cut_array(self, cell, cut, box):
        # Fill a box with a centred array of cuts at the kit's size and space
        size_rule, space_rule, wide_rule, wide_count = CUTS[cut]
        size = self.tech.rule(size_rule)
        space = self.tech.rule(space_rule)
        columns = int((box.width + space + 1e-9) // (size + space))
        rows = int((box.height + space + 1e-9) // (size + space))
        if columns >= self.tech.rule(wide_count) and rows >= self.tech.rule(wide_count):
            space = self.tech.rule(wide_rule)
            columns = int((box.width + space + 1e-9) // (size + space))
            rows = int((box.height + space + 1e-9) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no {cut} fits in {box.width:.3f} x {box.height:.3f} um")
        used_x = columns * size + (columns - 1) * space
        used_y = rows * size + (rows - 1) * space
        x0 = self.tech.snap(box.x1 + (box.width - used_x) / 2)
        y0 = self.tech.snap(box.y1 + (box.height - used_y) / 2)
        for row in range(rows):
            for column in range(columns):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.rect(cell, cut, Box(x, y, x + size, y + size))
        return columns * rows

    def via_stack(self, cell, box, bottom, top):
        # Join two metals through every cut between them, each level enclosing its cuts
        lower, upper = STACK.index(bottom), STACK.index(top)
        if upper <= lower:
            raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
        inner = box.grown(-CUT_ENCLOSURE_UM)
        for metal in STACK[lower:upper + 1]:
            self.rect(cell, metal, box)
        for metal in STACK[lower:upper]:
            self.cut_array(cell, CUT_ABOVE[metal], inner)
        return box


def bounding_box(cell):
    return Box.from_db(cell.bbox())


def bounding_area_um2(cell):
    return bounding_box(cell).area


def write_gds(layout, cell, path):
    # Leave out timestamps, so the same parameters give the same bytes, and KLayout's PCell context cell
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_all_cells()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)

# Result of a cell generator
from dataclasses import dataclass, field

import klayout.db as db

from .geometry import Box, bounding_box


@dataclass
class Built:
    cell: db.Cell
    ports: list
    box: Box
    figures: dict = field(default_factory=dict)
    slots: list = field(default_factory=list)

    @property
    def area_um2(self):
        return self.box.area

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.cell.name} has no port {name}")


def finish(cell, ports, figures=None, slots=None):
    # Measure the bounding box once everything is drawn
    return Built(cell, list(ports), bounding_box(cell), dict(figures or {}), list(slots or []))

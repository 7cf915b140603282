# Paired PMOS rows with n+ tap strips in one n-well
from dataclasses import dataclass

import klayout.db as db

from . import pcells
from .geometry import Box, dbu


@dataclass(frozen=True)
class RowShapes:
    columns: list
    gates: list
    activ: Box
    implant: Box
    pitch: float
    fingers: int

    @property
    def endcap_um(self):
        return round(self.activ.y1 - self.gates[0].y1, 6)

    @property
    def implant_over_um(self):
        return round(self.activ.y1 - self.implant.y1, 6)

    @property
    def column_top_um(self):
        return round(self.columns[0].y2 - self.activ.y2, 6)

    def row_end_um(self, fingers_per_row):
        # Right edge of abutted PCells
        return round(fingers_per_row * self.pitch + self.activ.width - self.fingers * self.pitch, 6)


def finger_pitch_um(gate_l_um, tech):
    return round(gate_l_um + 2 * tech.rule("Cnt_f") + tech.rule("Cnt_a"), 6)


def measure(canvas, pcell, fingers, gate_l_um):
    # Measure the row PCell
    columns = pcells.shapes_um(canvas, pcell, "Metal1")
    gates = pcells.shapes_um(canvas, pcell, "GatPoly")
    activ = pcells.shapes_um(canvas, pcell, "Activ")
    implant = pcells.shapes_um(canvas, pcell, "pSD")
    if len(columns) != fingers + 1 or len(gates) != fingers or len(activ) != 1 or len(implant) != 1:
        raise RuntimeError(f"pmos PCell gave {len(columns)} columns and {len(gates)} gates for ng={fingers}")
    activ, implant = activ[0], implant[0]
    if abs(activ.x1) > 1e-9 or abs(activ.y1) > 1e-9:
        raise RuntimeError(f"pmos PCell diffusion does not start at the origin: {activ}")
    pitch = round(columns[1].center[0] - columns[0].center[0], 6)
    if abs(pitch - finger_pitch_um(gate_l_um, canvas.tech)) > 1e-6:
        raise RuntimeError(f"pmos PCell finger pitch {pitch} um differs from l + 2 Cnt_f + Cnt_a")
    return RowShapes(columns, gates, activ, implant, pitch, fingers)


def tap_width_um(tech):
    return max(tech.rule("NBL_a"), tech.device_um("ntap1_minLW"))


def tap_gap_um(tech, shapes):
    return tech.snap_up(max(shapes.endcap_um + tech.rule("Gat_d"), shapes.implant_over_um + tech.rule("pSD_d1"),
                            tech.rule("Act_b")))


def stack(pairs, tap_w, tap_gap, row_h, gate_gap):
    # Stack taps, rows and gaps
    tap_rails, gaps, row_y = [], [], []
    y = 0.0
    for _ in range(pairs):
        tap_rails.append((y, round(y + tap_w, 6)))
        lower = round(y + tap_w + tap_gap, 6)
        upper = round(lower + row_h + gate_gap, 6)
        row_y += [lower, upper]
        gaps.append((round(lower + row_h, 6), upper))
        y = round(upper + row_h + tap_gap, 6)
    tap_rails.append((y, round(y + tap_w, 6)))
    return tap_rails, gaps, row_y


def gap_implant(canvas, cell, shapes, row_x2, gap):
    # Implant a gate gap
    low, high = gap
    canvas.rect(cell, "pSD", Box(shapes.implant.x1, low, row_x2 - shapes.activ.x2 + shapes.implant.x2, high))


def place_taps(canvas, cell, row_x2, tap_w, tap_rails):
    strip = pcells.ntap1(canvas, row_x2, tap_w)
    for low, _ in tap_rails:
        cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(0, dbu(low))))


def cover_well(canvas, cell, shapes, row_x2, tap_rails):
    margin = canvas.tech.rule("NW_c")
    well = Box(shapes.activ.x1 - margin, tap_rails[0][0] - margin, row_x2 + margin, tap_rails[-1][1] + margin)
    return canvas.rect(cell, "NWell", well)


def well_figures(canvas, cell):
    # Measure the merged n-well
    nwell = db.Region(cell.begin_shapes_rec(canvas.index("NWell"))).merged()
    return {
        "nwell_area_um2": round(nwell.area() * canvas.layout.dbu ** 2, 4),
        "nwell_edge_um": round(nwell.perimeter() * canvas.layout.dbu, 4),
        "nwell_pieces": nwell.count(),
    }

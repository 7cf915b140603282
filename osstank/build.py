# Build every cell's layout and netlist
import argparse
import sys
from pathlib import Path

from . import netlist
from .geometry import Canvas, write_gds
from .primitives import (band_switch, cmim_array, mos_cap_array, rppd_array, tail_mirror, varactor_array,
                         xpair)
from .tech import layer_data, load

# First cuts of the plan, each with a small variant that tests its generator quickly
CELLS = {
    "xpair": (xpair, xpair.XpairParams(finger_w_um=5.0, finger_l_um=0.13, fingers_per_device=32,
                                       dummies_per_side=2)),
    "xpair_small": (xpair, xpair.XpairParams(finger_w_um=1.0, finger_l_um=0.13, fingers_per_device=4,
                                             dummies_per_side=1)),
    # 3 pF coupling capacitor as 2 x 2 units of 0.75 pF, and two 0.15 pF units
    "cmim_array": (cmim_array, cmim_array.CmimArrayParams(target_pf=3.0, unit_um=22.3)),
    "cmim_array_small": (cmim_array, cmim_array.CmimArrayParams(target_pf=0.3, unit_um=10.0)),
    # Bias resistor's first cut at the narrowest body, since it carries no current and needs no
    # matching; ten units give a near-square field with A and B on the lower edge
    "rppd_array": (rppd_array, rppd_array.RppdArrayParams(target_kohm=30.0, w_um=0.5, units=10)),
    "rppd_array_small": (rppd_array, rppd_array.RppdArrayParams(target_kohm=4.0, w_um=0.5, units=3)),
    # Band switch blocking capacitor, near square, and a small one for quick runs
    "mos_cap_array": (mos_cap_array, mos_cap_array.MosCapArrayParams(
        capacitance_pf=64.0, gate_l_um=0.5, finger_w_um=5.0, fingers_per_row=116)),
    "mos_cap_array_small": (mos_cap_array, mos_cap_array.MosCapArrayParams(
        capacitance_pf=1.5, gate_l_um=0.5, finger_w_um=5.0, fingers_per_row=25)),
    # Band switch: 900 um at the shortest gate, the 64 pF capacitor as listed above, and 20 kohm bias resistors
    # so that the ss and ff corners stay within 15 to 30 kohm; three units put A and B at opposite ends
    "band_switch": (band_switch, band_switch.BandSwitchParams(
        finger_w_um=5.0, fingers=180, gate_l_um=0.13,
        capacitor=mos_cap_array.MosCapArrayParams(capacitance_pf=64.0, gate_l_um=0.5, finger_w_um=5.0,
                                                  fingers_per_row=116),
        resistor=rppd_array.RppdArrayParams(target_kohm=20.0, w_um=0.5, units=3))),
    "band_switch_small": (band_switch, band_switch.BandSwitchParams(
        finger_w_um=5.0, fingers=10, gate_l_um=0.13,
        capacitor=mos_cap_array.MosCapArrayParams(capacitance_pf=1.5, gate_l_um=0.5, finger_w_um=5.0,
                                                  fingers_per_row=25),
        resistor=rppd_array.RppdArrayParams(target_kohm=4.0, w_um=0.5, units=3))),
    # Tail mirror 1:8 for 2.6 mA out of 0.325 mA in, at l 1 um so that the output stays in
    # saturation down to 0.39 V at ss (studies/tail_mirror)
    "tail_mirror": (tail_mirror, tail_mirror.TailMirrorParams(
        finger_w_um=5.0, fingers_per_unit=4, finger_l_um=1.0, ratio=8, dummies_per_side=1)),
    "tail_mirror_small": (tail_mirror, tail_mirror.TailMirrorParams(
        finger_w_um=2.0, fingers_per_unit=2, finger_l_um=0.5, ratio=2, dummies_per_side=1)),
    # Varactor halves of at most 0.59 pF extracted at tt, a fifth of the 3 pF coupling capacitor
    "varactor_array": (varactor_array, varactor_array.VaractorArrayParams(
        finger_w_um=2.0, gate_l_um=0.3, fingers_per_half=80, fingers_per_row=40, dummies=2, pattern="ABBA")),
    "varactor_array_small": (varactor_array, varactor_array.VaractorArrayParams(
        finger_w_um=2.0, gate_l_um=0.3, fingers_per_half=8, fingers_per_row=8, dummies=1, pattern="ABBA")),
}
MODEL_FILES = {"mos_cap_array.lib": mos_cap_array, "band_switch.lib": band_switch}


def build_cell(name, gds_folder=None, spice_folder=None, tech=None):
    generator, params = CELLS[name]
    tech = tech or load()
    canvas = Canvas(tech)
    built = generator.build(canvas, params, name)
    if gds_folder is not None:
        Path(gds_folder).mkdir(parents=True, exist_ok=True)
        write_gds(canvas.layout, built.cell, Path(gds_folder) / f"{name}.gds")
    if spice_folder is not None:
        Path(spice_folder).mkdir(parents=True, exist_ok=True)
        netlist.write(name, generator.netlist_lines(name, params, tech), spice_folder)
    return built


def write_models(folder, tech=None, built=None):
    # Write each generated include from every variant of its generator
    tech = tech or load()
    built = dict(built or {})
    paths = []
    for file_name, generator in MODEL_FILES.items():
        variants = []
        for name, (owner, params) in CELLS.items():
            if owner is generator:
                result = built.get(name) or generator.build(Canvas(tech), params, name)
                variants.append((name, params, result))
        lines = generator.model_lines(variants, layer_data.load(tech))
        Path(folder).mkdir(parents=True, exist_ok=True)
        path = Path(folder) / file_name
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osstank.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--gds", default="build/gds", help="layout folder")
    parser.add_argument("--spice", default="cells", help="netlist folder")
    parser.add_argument("--models", default="models", help="folder of generated model includes")
    parser.add_argument("--only", choices=("gds", "spice"), help="write one view only")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    tech = load()
    built = {}
    for name in args.cells or CELLS:
        gds = None if args.only == "spice" else args.gds
        spice = None if args.only == "gds" else args.spice
        built[name] = build_cell(name, gds, spice, tech)
        box = built[name].box
        print(f"{name}: area_um2 = {built[name].area_um2:.3f} ({box.width:.3f} x {box.height:.3f} um)")

    # Write the model includes with the netlists, from every variant whichever cells were asked for
    if args.only != "gds":
        for path in write_models(args.models, tech, built):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

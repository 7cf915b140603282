# Resized drawn varactor as a study variant
import argparse
import re
import subprocess
import sys

import tank
from osstank import netlist  # noqa: E402
from osstank.geometry import Canvas, write_gds  # noqa: E402
from osstank.primitives import varactor_array  # noqa: E402
from osstank.tech import load  # noqa: E402

ROOT = tank.ROOT
FOLDER = ROOT / "build" / "resize"
CONFIG = ROOT / "signoff" / "lc_vco.toml"

# Two pairs of 60-finger rows keep the 80-finger cell's four rows, spines and straps; only the rows grow longer
VARIANTS = {
    "varactor_array_resize": varactor_array.VaractorArrayParams(
        finger_w_um=2.0, gate_l_um=0.3, fingers_per_half=120, fingers_per_row=60, dummies=2, pattern="ABBA"),
}


def build(cell):
    # Write the layout into build/gds and the schematic into build/resize
    params = VARIANTS[cell]
    tech = load()
    canvas = Canvas(tech)
    built = varactor_array.build(canvas, params, cell)
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    write_gds(canvas.layout, built.cell, gds)
    FOLDER.mkdir(parents=True, exist_ok=True)
    schematic = netlist.write(cell, varactor_array.netlist_lines(cell, params, tech), FOLDER)
    print(f"{cell}: area_um2 = {built.area_um2:.3f} ({built.box.width:.3f} x {built.box.height:.3f} um), "
          f"nwell_area_um2 = {built.figures['nwell_area_um2']}, gate_area_um2 = {built.figures['gate_area_um2']}",
          flush=True)
    return gds, schematic, built


def config(cell):
    # Copy the sign-off configuration with this cell alone in the library, its schematic from build/resize
    text = CONFIG.read_text()
    head = text.split("[library]")[0]
    if "include" not in head:
        raise RuntimeError(f"{CONFIG}: no include line before [library]")
    cells = re.search(r'(?ms)^\[\[cell\]\]\s*\nname = "varactor_array"\s*\n(.*?)(?=^\[|\Z)', text)
    if not cells:
        raise RuntimeError(f"{CONFIG}: no [[cell]] entry for varactor_array")
    head = head.replace('name = "lc_vco"', 'name = "lc_vco_resize"')
    lines = ["# LC VCO sign-off copy: the resized varactor alone, written by studies/tank_spread/drawn_resize.py",
             *head.rstrip().splitlines()[1:], "",
             "[library]", f'cells = ["{cell}"]', 'layout = "build/gds/{cell}.gds"',
             f'schematic = "{FOLDER.relative_to(ROOT)}/{{cell}}.spice"', "",
             "[[cell]]", f'name = "{cell}"', cells.group(1).strip(), ""]
    path = FOLDER / "lc_vco_resize.toml"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}", flush=True)
    return path


def extract(cell, path):
    command = ["signoff", "extract", str(path.relative_to(ROOT)), cell]
    print("running:", " ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    extracted = tank.EXTRACTED / f"{cell}.spice"
    if run.returncode != 0 or not extracted.is_file():
        raise RuntimeError(f"signoff extract failed ({run.returncode}): {run.stdout[-800:]} {run.stderr[-800:]}")
    print(f"extracted {extracted.relative_to(ROOT)}", flush=True)
    return extracted


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build, list and extract a resized drawn varactor")
    parser.add_argument("--cell", default="varactor_array_resize", choices=sorted(VARIANTS))
    parser.add_argument("--no-extract", action="store_true", help="build and write the configuration only")
    args = parser.parse_args(argv)
    build(args.cell)
    path = config(args.cell)
    if not args.no_extract:
        extract(args.cell, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

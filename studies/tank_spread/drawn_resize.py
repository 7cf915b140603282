# Resized drawn varactor as a study variant
import argparse
import json
import re
import subprocess
import sys

import tank
import sizing  # noqa: E402
from osstank import build as cells  # noqa: E402
from osstank import netlist  # noqa: E402
from osstank.geometry import Canvas, write_gds  # noqa: E402
from osstank.primitives import varactor_array  # noqa: E402
from osstank.tech import load  # noqa: E402

ROOT = tank.ROOT
FOLDER = ROOT / "build" / "resize"
CONFIG = ROOT / "signoff" / "lc_vco.toml"
CV_RESULTS = ROOT / "studies" / "varactor_unit" / "results"
COUPLING_PF = 3.0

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


def read_cv(path):
    # Take Cmin and Cmax in antiphase at each corner, and the series resistance and loss of a half at 4.9 GHz
    if not path.is_file():
        raise sizing.TableError(f"{path}: no such table; run studies/varactor_unit/array_cv.py")
    ends, loss, resistance = {}, {}, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        resistance = resistance or line.startswith("Series resistance")
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if len(fields) != 9 or fields[0] not in sizing.CORNERS:
            continue
        if resistance:
            loss[fields[0]] = {"ohm": sizing._number(fields[6], path, number),
                               "ms": sizing._number(fields[8], path, number)}
        elif fields[1] in ("0.00", "1.20"):
            value = sizing._number(fields[5], path, number)
            ends.setdefault(fields[0], {})["cmin" if fields[1] == "0.00" else "cmax"] = value
    for corner in sizing.CORNERS:
        if set(ends.get(corner, {})) != {"cmin", "cmax"} or corner not in loss:
            raise sizing.TableError(f"{path}: no Cmin, Cmax or series resistance row at {corner}")
    return ends, loss


def read_sizing(path, offsets):
    # Worst margin over both bands and corners, and each band's least given ratio
    study = sizing.Study(sizing.read_resonances(path), sizing.read_offsets(offsets))
    c_fix = [line.split()[1] for line in path.read_text().splitlines() if line.startswith("c_fix_fF")]
    if len(c_fix) != 1:
        raise sizing.TableError(f"{path}: no single c_fix_fF line")
    worst = min(study.worst_margin("bottom"), study.worst_margin("top"))
    return {"worst": worst, "c_fix_ff": float(c_fix[0]), "passed": study.passed(),
            "given": {band: study.least_given(band) for band in sizing.BANDS},
            "needed": {band: study.needed(band) for band in sizing.BANDS}}


def read_checks(report):
    # Verdict of drc and lvs on the resized cell from signoff's report
    if not report.is_file():
        raise RuntimeError(f"{report} is missing; run signoff run build/resize/lc_vco_resize.toml --only drc,lvs")
    checks = json.loads(report.read_text()).get("checks", {})
    missing = [name for name in ("drc", "lvs") if name not in checks]
    if missing:
        raise RuntimeError(f"{report}: no {', '.join(missing)} check")
    return {name: checks[name]["status"].upper() for name in ("drc", "lvs")}


def record(cell, command, offsets):
    # Write the attempt's figures beside the 80-finger cell's
    drawn = {"varactor_array": cells.CELLS["varactor_array"][1], cell: VARIANTS[cell]}
    tables = {"varactor_array": (tank.RESULTS / "resonance_chosen_real.txt", CV_RESULTS / "array_cv.txt"),
              cell: (tank.RESULTS / "resonance_chosen_real_resize.txt", CV_RESULTS / "array_cv_resize.txt")}
    checks = read_checks(ROOT / "build" / "signoff" / "lc_vco_resize" / "report.json")
    lines = [f"# written by studies/tank_spread/drawn_resize.py (python3 {command})",
             f"# {cell}: varactor_array generator at {drawn[cell].fingers_per_half} fingers a half, "
             f"{drawn[cell].rows // 2} pairs of rows of {drawn[cell].fingers_per_row}, "
             f"{drawn[cell].finger_w_um:g} x {drawn[cell].gate_l_um:g} um, VBIAS {tank.DECIDED.vbias_v:g} V; "
             "not in osstank/build.py or signoff/lc_vco.toml",
             f"# {cell}: signoff run build/resize/lc_vco_resize.toml --only drc,lvs: "
             + ", ".join(f"{name} {status}" for name, status in checks.items()),
             f"# tank: python3 sweep.py --real --tag resize --varactor-cell {cell} --coils chosen --offsets {offsets}, "
             f"then python3 sizing.py results/resonance_chosen_real_resize.txt --offsets {offsets}",
             f"# C-V and loss: python3 array_cv.py --config build/resize/lc_vco_resize.toml --cell {cell} "
             f"--schematic build/resize/{cell}.spice --out results/array_cv_resize.txt (studies/varactor_unit)",
             "# Cmin, Cmax: a half in antiphase, extracted, VTUNE 0 and 1.2 V, 4.9 GHz; loss: a half's wiring, channel",
             "# and poly terms at ss, VTUNE 1.2 V, behind the 3 pF coupling capacitor, differential",
             "# worst: least edge margin over both bands and every corner after the closed-loop offsets",
             f"{'cell':<22} {'fingers':>7} {'area_um2':>8} {'corner':>6} {'Cmin_fF':>7} {'Cmax_fF':>7} {'ratio':>6} "
             f"{'3pF/Cmax':>8}"]
    figures = {}
    for name, params in drawn.items():
        area = varactor_array.build(Canvas(load()), params, name).area_um2
        ends, loss = read_cv(tables[name][1])
        figures[name] = (area, ends, loss, read_sizing(tables[name][0], tank.HERE / offsets))
        for corner in sizing.CORNERS:
            low, high = ends[corner]["cmin"], ends[corner]["cmax"]
            lines.append(f"{name:<22} {params.fingers_per_half:7d} {area:8.1f} {corner:>6} {low:7.1f} {high:7.1f} "
                         f"{high / low:6.3f} {COUPLING_PF * 1e3 / high:8.2f}")
    lines += ["", f"{'cell':<22} {'R_ss_ohm':>8} {'loss_ss_mS':>10} {'c_fix_fF':>8} {'worst_%':>7} "
              f"{'high_given':>10} {'high_needed':>11} {'low_given':>9} {'low_needed':>10}  verdict"]
    for name, (area, ends, loss, found) in figures.items():
        given, needed = found["given"], found["needed"]
        lines.append(f"{name:<22} {loss['ss']['ohm']:8.3f} {loss['ss']['ms']:10.3f} {found['c_fix_ff']:8.2f} "
                     f"{found['worst'] * 100:7.2f} {given['high'][0]:10.4f} {needed['high']:11.4f} "
                     f"{given['low'][0]:9.4f} {needed['low']:10.4f}  {'PASS' if found['passed'] else 'FAIL'}")
    out = tank.RESULTS / "resize_drawn_real.txt"
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {out.relative_to(ROOT)}", flush=True)
    return 0 if figures[cell][3]["passed"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build, list and extract a resized drawn varactor")
    parser.add_argument("--cell", default="varactor_array_resize", choices=sorted(VARIANTS))
    parser.add_argument("--no-extract", action="store_true", help="build and write the configuration only")
    parser.add_argument("--record", action="store_true",
                        help="write results/resize_drawn_real.txt from the tables that the runs left")
    parser.add_argument("--offsets", default="results/closed_loop_real.txt")
    args = parser.parse_args(argv)
    if args.record:
        command = " ".join(["drawn_resize.py", *(argv if argv is not None else sys.argv[1:])])
        try:
            return record(args.cell, command, args.offsets)
        except (sizing.TableError, RuntimeError) as error:
            print(f"unreadable: {error}\nRECORD FAIL")
            return 2
    build(args.cell)
    path = config(args.cell)
    if not args.no_extract:
        extract(args.cell, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

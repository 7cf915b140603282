# Varactor array C-V, extracted against schematic
import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import unit_cv
from osstank.tech.sg13g2 import ngspice_folder

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RUNS = ROOT / "build" / "study" / "varactor_array"
CELL = "varactor_array"
VBIAS = unit_cv.CHOSEN["vbias"]
NAMES = ("vtune", "c_gp_ext_ff", "c_gp_sch_ff", "q_gp_ext", "c_gn_ext_ff", "c_antiphase_ext_ff", "c_antiphase_sch_ff",
         "q_antiphase_ext")


def set_cell(name):
    global CELL
    CELL = name


def fingers_of(schematic):
    # Take the fingers a half from the generator's parameter line, which the channel and poly terms scale with
    found = re.search(r"^\*.*\bfingers_per_half=(\d+)\b", schematic.read_text(), re.MULTILINE)
    if not found or int(found[1]) < 1:
        raise RuntimeError(f"{schematic}: no fingers_per_half in its parameter line")
    return int(found[1])


def extract(config):
    # Write build/extracted/CELL.spice with signoff's extraction
    command = ["signoff", "extract", config, CELL]
    print("running:", " ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if run.returncode != 0 or not path.is_file():
        raise RuntimeError(f"signoff extract failed ({run.returncode}): {run.stdout[-800:]} {run.stderr[-800:]}")
    return path


def run_corner(corner, extracted, schematic):
    # Run the deck with the extracted cell renamed beside the schematic, both under the deck's names
    folder = RUNS / CELL / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = ngspice_folder()
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    shutil.copy(HERE / "array_cv.sp", folder / "array_cv.sp")
    renamed = extracted.read_text().replace(f".subckt {CELL} ", ".subckt varactor_array_extracted ", 1)
    if ".subckt varactor_array_extracted " not in renamed:
        raise RuntimeError(f"{extracted}: no .subckt {CELL}")
    (folder / "extracted.spice").write_text(renamed)
    text = schematic.read_text()
    if CELL != "varactor_array":
        text = text.replace(f".subckt {CELL} ", ".subckt varactor_array ", 1)
    if ".subckt varactor_array " not in text:
        raise RuntimeError(f"{schematic}: no .subckt {CELL}")
    (folder / "schematic.spice").write_text(text)
    (folder / "run.inc").write_text(
        f".lib {kit}/models/cornerMOSlv.lib {unit_cv.CORNERS[corner]}\n.temp {unit_cv.TEMP_C}\n"
        f".param vdd={unit_cv.VDD} vbias={VBIAS}\n.include extracted.spice\n.include schematic.spice\n")
    env = dict(unit_cv.os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "array_cv.sp", "-o", "run.log"], cwd=folder, env=env,
                         capture_output=True, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if run.returncode != 0 or errors or not log:
        raise RuntimeError(f"{folder}: ngspice exit {run.returncode}; {errors[:3]}")
    return corner, parse(log, folder)


def parse(log, source):
    return unit_cv.parse(log, source, NAMES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the extracted varactor_array's C-V at tt, ss and ff")
    parser.add_argument("--config", default="signoff/lc_vco.toml", help="signoff configuration that lists the cell")
    parser.add_argument("--cell", default=CELL, help="a varactor_array variant that the configuration lists")
    parser.add_argument("--schematic", help="its schematic netlist (default: cells/CELL.spice)")
    parser.add_argument("--out", default="results/array_cv.txt", help="table, relative to this study")
    args = parser.parse_args(argv)
    set_cell(args.cell)
    schematic = Path(args.schematic) if args.schematic else ROOT / "cells" / f"{CELL}.spice"
    if not schematic.is_absolute():
        schematic = ROOT / schematic
    fingers = fingers_of(schematic)
    extracted = extract(args.config)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(lambda corner: run_corner(corner, extracted, schematic), unit_cv.CORNERS))

    # Write the table: each half alone with the other gate grounded, and both in antiphase as in the tank
    command = "python3 " + " ".join(["array_cv.py", *(argv if argv is not None else sys.argv[1:])])
    lines = [f"# written by studies/varactor_unit/array_cv.py (signoff extract of {CELL}, ngspice, "
             f"{unit_cv.TEMP_C} C, VBIAS {VBIAS} V, C at 4.9 GHz)",
             "| corner | VTUNE (V) | GP alone, extracted (fF) | GN alone, extracted (fF) | GP alone, schematic (fF) "
             "| antiphase, extracted (fF) | antiphase, schematic (fF) | Q of GP alone, extracted "
             "| Q in antiphase, extracted |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        for row in rows[::6]:
            lines.append(f"| {corner} | {row['vtune']:.2f} | {row['c_gp_ext_ff']:.1f} | {row['c_gn_ext_ff']:.1f} "
                         f"| {row['c_gp_sch_ff']:.1f} | {row['c_antiphase_ext_ff']:.1f} "
                         f"| {row['c_antiphase_sch_ff']:.1f} | {row['q_gp_ext']:.1f} | {row['q_antiphase_ext']:.1f} |")
    lines += ["", "| corner | antiphase ratio, extracted | antiphase ratio, schematic | rising at every step (extracted) "
              "| GP against GN at VTUNE 1.2 | differential C behind 3 pF, extracted (pF) |", "|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        values = [row["c_antiphase_ext_ff"] for row in rows]
        rising = all(b > a for a, b in zip(values, values[1:]))
        ext = rows[-1]["c_antiphase_ext_ff"] / rows[0]["c_antiphase_ext_ff"]
        sch = rows[-1]["c_antiphase_sch_ff"] / rows[0]["c_antiphase_sch_ff"]
        mismatch = rows[-1]["c_gp_ext_ff"] / rows[-1]["c_gn_ext_ff"] - 1
        behind = [1 / (1 / (rows[index]["c_antiphase_ext_ff"] * 1e-15) + 1 / (unit_cv.COUPLING_PF * 1e-12)) / 2 * 1e12
                  for index in (0, -1)]
        lines.append(f"| {corner} | {ext:.3f} | {sch:.3f} | {'yes' if rising else 'no'} | {mismatch * 100:+.3f} % "
                     f"| {behind[0]:.4f} to {behind[1]:.4f} |")
        print(f"{corner}: c_antiphase_ext_ff = {rows[0]['c_antiphase_ext_ff']:.1f} to "
              f"{rows[-1]['c_antiphase_ext_ff']:.1f}, rising = {rising}", flush=True)
    # Add the channel and in-device poly terms, which the extraction does not hold, to the wiring that it does
    data = unit_cv.layer_data.load(unit_cv.load())
    poly_ohm_sq = data.conductor("GatPoly").sheet_ohm
    chosen = [(corner, unit_cv.CHOSEN["l"], VBIAS, unit_cv.CHOSEN["w"]) for corner in unit_cv.CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        units = dict(pool.map(unit_cv.run_one, chosen))
    omega = 2 * math.pi * unit_cv.F_HI_HZ
    area = fingers * unit_cv.CHOSEN["l"] * unit_cv.CHOSEN["w"]
    lines += ["", "Series resistance of a half at VTUNE 1.2 V, 4.9 GHz: the extracted wiring from the antiphase Q, plus "
              "R_sq l^2 / (12 A) and R_poly W^2 / (3 A)", "",
              "| corner | C (pF) | wiring (ohm) | R_sq (kohm) | channel (ohm) | poly in the device (ohm) | total (ohm) "
              "| Q | tank loss, differential (mS) |", "|---|---|---|---|---|---|---|---|---|"]
    for case, rows in units.items():
        corner = case[0]
        top = results[corner][-1]
        c = top["c_antiphase_ext_ff"] * 1e-15
        wiring = 1 / (top["q_antiphase_ext"] * omega * c)
        r_sq = rows[-1]["r_sq_ohm"]
        channel = r_sq * unit_cv.CHOSEN["l"] ** 2 / (12 * area)
        poly = poly_ohm_sq * unit_cv.CHOSEN["w"] ** 2 / (3 * area)
        total = wiring + channel + poly
        c_eff = 1 / (1 / c + 1 / (unit_cv.COUPLING_PF * 1e-12))
        loss_ms = omega ** 2 * c_eff ** 2 * total / 2 * 1e3
        lines.append(f"| {corner} | {c * 1e12:.4f} | {wiring:.3f} | {r_sq / 1e3:.2f} | {channel:.3f} | {poly:.3f} "
                     f"| {total:.3f} | {1 / (omega * c * total):.1f} | {loss_ms:.3f} |")
        print(f"{corner}: series_ohm = {total:.3f}, loss_ms = {loss_ms:.3f}", flush=True)
    if CELL != "varactor_array":
        lines.insert(1, f"# command: {command}; {fingers} fingers a half")
    out = HERE / args.out
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

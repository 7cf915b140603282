# Varactor unit study
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RUNS = ROOT / "build" / "study" / "varactor_unit"
sys.path.insert(0, str(ROOT))

from osstank.tech import layer_data, load  # noqa: E402
from osstank.tuning import VBIAS_V  # noqa: E402
from osstank.tech.sg13g2 import ngspice_folder  # noqa: E402

CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
VDD = 1.2
TEMP_C = 27
STEPS = 24
F_HI_HZ = 4.9e9

# Gate bias resistor of the study's fixture, large enough to look open at 2.4 GHz
RBIAS_OHM = 1e6

# Core values the choice is made against
COUPLING_PF = 3.0
CMAX_TARGET_PF = 0.6
SWING_PEAK_V = 0.45
TANK_LOSS_MS = (4.5, 5.2)

# Kit model's safe-operating limits on V_GS, V_GD and V_GB (sg13g2_moslv_parm.lib)
V_LIMIT = 1.6

GRID = {
    "gate_l_um": (0.13, 0.18, 0.25, 0.3, 0.35, 0.5),
    "vbias_v": (0.0, 0.1, 0.2, 0.3),
    "finger_w_um": (5.0,),
}
NARROW = ({"gate_l_um": (0.13,), "vbias_v": (0.0, 0.2), "finger_w_um": (1.0, 2.0, 3.0)},
          {"gate_l_um": (0.25, 0.3, 0.35), "vbias_v": (0.2,), "finger_w_um": (2.0,)})
# Size taken for varactor_array: l, finger w, VBIAS and fingers per half
CHOSEN = {"l": 0.3, "w": 2.0, "vbias": VBIAS_V, "fingers": 80}

LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
NAMES = ("vtune", "gate_v", "r_sq_ohm", "c_2g4_ff", "c_4g9_ff", "c_sd_4g9_ff", "q_model_2g4", "q_model_4g9",
         "rs_4g9_ohm")


def run_one(case, rfmode=0):
    # Run the deck in its own folder with one thread
    corner, l, vbias, w = case
    folder = RUNS / f"{corner}_l{l}_w{w}_vb{vbias}_rf{rfmode}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = ngspice_folder()
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    shutil.copy(HERE / "unit_cv.sp", folder / "unit_cv.sp")
    (folder / "run.inc").write_text(
        f".lib {kit}/models/cornerMOSlv.lib {CORNERS[corner]}\n.temp {TEMP_C}\n"
        f".param vdd={VDD} vbias={vbias} wf={w} lg={l} rbias={RBIAS_OHM:g} rfmode={rfmode}\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "unit_cv.sp", "-o", "run.log"], cwd=folder, env=env,
                         capture_output=True, text=True)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise RuntimeError(f"{folder}: ngspice left no run.log (exit {run.returncode})")
    log = log_path.read_text(errors="replace")
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if run.returncode != 0 or errors:
        raise RuntimeError(f"{folder}: ngspice exit {run.returncode}; {errors[:3]}")
    return case, parse(log, folder)


def parse(log, source, names=NAMES):
    # Collect one row per VTUNE step; a garbled or missing value fails
    rows, row = [], None
    for line in log.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names + ("step",):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{source}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}: {name} = {text} is not finite")
        if name == "step":
            row = {}
            rows.append(row)
        elif row is None:
            raise ValueError(f"{source}: {name} before the first step")
        else:
            row[name] = value
    if len(rows) != STEPS + 1 or any(set(row) != set(names) for row in rows):
        raise ValueError(f"{source}: expected {STEPS + 1} complete VTUNE steps, found {len(rows)}")
    return rows


def summarize(case, rows, poly_ohm_sq, contact_ohm, fingers=None):
    corner, l, vbias, w = case
    low, high = rows[0], rows[-1]
    c_values = [row["c_4g9_ff"] for row in rows]
    rising = all(b > a for a, b in zip(c_values, c_values[1:]))
    fingers = fingers or math.ceil(CMAX_TARGET_PF * 1000 / high["c_4g9_ff"] - 1e-9)

    # Add the channel, poly and contact terms from their formulas, because the quasi-static model holds none of them
    channel = high["r_sq_ohm"] * l / (12 * w)
    poly = poly_ohm_sq * w / (3 * l)
    finger_ohm = channel + poly + contact_ohm
    omega = 2 * math.pi * F_HI_HZ
    c_max = fingers * high["c_4g9_ff"] * 1e-15
    model_ohm = 1 / (high["q_model_4g9"] * omega * c_max)
    series_ohm = finger_ohm / fingers + model_ohm
    q = 1 / (omega * c_max * series_ohm)

    # Refer the loss to the tank: each side's varactor behind its coupling capacitor, the two sides in series
    c_eff = 1 / (1 / c_max + 1 / (COUPLING_PF * 1e-12))
    loss_ms = omega ** 2 * c_eff ** 2 * series_ohm / 2 * 1e3
    c_min = fingers * low["c_4g9_ff"] * 1e-15
    c_eff_min = 1 / (1 / c_min + 1 / (COUPLING_PF * 1e-12))
    return {
        "half_min_pf": c_min * 1e12, "half_max_pf": c_max * 1e12, "q_2g4": 1 / (1 / high["q_model_2g4"] + 2 * math.pi * 2.4e9 * c_max * finger_ohm / fingers),
        "series_ohm": series_ohm, "finger_ohm": finger_ohm, "rf_ohm": high["rs_4g9_ohm"], "c_finger": high["c_4g9_ff"], "diff_min_pf": c_eff_min / 2 * 1e12, "diff_max_pf": c_eff / 2 * 1e12,
        "min_step_ff": min(b - a for a, b in zip(c_values, c_values[1:])),
        "corner": corner, "l": l, "vbias": vbias, "w": w,
        "c_min": low["c_4g9_ff"], "c_max": high["c_4g9_ff"], "ratio": high["c_4g9_ff"] / low["c_4g9_ff"],
        "rising": rising, "r_sq": high["r_sq_ohm"], "fingers": fingers, "channel": channel, "poly": poly,
        "q": q, "q_model": high["q_model_4g9"], "loss_ms": loss_ms,
        "v_peak": VDD - vbias + SWING_PEAK_V,
    }


def table(results):
    head = ("| corner | l (um) | w (um) | VBIAS (V) | C at VTUNE 0 (fF) | C at VTUNE 1.2 (fF) | ratio | rising "
            "| R_sq (kohm) | fingers for 0.6 pF | Q at 4.9 GHz | loss (mS) | peak abs V_GS (V) |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in results:
        lines.append(
            f"| {r['corner']} | {r['l']:.2f} | {r['w']:.0f} | {r['vbias']:.1f} | {r['c_min']:.3f} | {r['c_max']:.3f} "
            f"| {r['ratio']:.3f} | {'yes' if r['rising'] else 'no'} | {r['r_sq'] / 1e3:.2f} | {r['fingers']} "
            f"| {r['q']:.1f} | {r['loss_ms']:.3f} | {r['v_peak']:.2f} |")
    return lines


def chosen(results, poly_ohm_sq, contact_ohm, rf_rows):
    # Give the taken size per half, and the differential capacitance it adds behind the coupling capacitor
    lines = [f"Taken: l {CHOSEN['l']} um, finger w {CHOSEN['w']} um, VBIAS {CHOSEN['vbias']} V, "
             f"{CHOSEN['fingers']} fingers a half",
             "",
             "| corner | Cmin a half (pF) | Cmax a half (pF) | series R at Cmax (ohm) | Q at 2.4 GHz | Q at 4.9 GHz "
             "| loss at 4.9 GHz (mS) | differential C (pF) | least step of C (fF a finger) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = [r for r in results if (r["corner"], r["l"], r["w"], r["vbias"])
                 == (corner, CHOSEN["l"], CHOSEN["w"], CHOSEN["vbias"])]
        if len(found) != 1:
            raise RuntimeError(f"the taken size has {len(found)} runs at {corner}")
        r = summarize((corner, CHOSEN["l"], CHOSEN["vbias"], CHOSEN["w"]), found[0]["rows"], poly_ohm_sq,
                      contact_ohm, CHOSEN["fingers"])
        lines.append(f"| {corner} | {r['half_min_pf']:.4f} | {r['half_max_pf']:.4f} | {r['series_ohm']:.3f} "
                     f"| {r['q_2g4']:.1f} | {r['q']:.1f} | {r['loss_ms']:.3f} "
                     f"| {r['diff_min_pf']:.4f} to {r['diff_max_pf']:.4f} | {r['min_step_ff']:.4f} |")

    # Compare the hand series terms with the kit's rfmode 1 (non-quasi-static channel and gate network) on one finger
    lines += ["", "Second method: one finger at VTUNE 1.2 V with rfmode 1, against the hand terms on the rfmode 0 finger",
              "", "| corner | hand R a finger (ohm) | hand C a finger (fF) | hand Q | rfmode 1 R (ohm) | rfmode 1 C (fF) "
              "| rfmode 1 Q |", "|---|---|---|---|---|---|---|"]
    omega = 2 * math.pi * F_HI_HZ
    for corner in CORNERS:
        hand = [r for r in results if (r["corner"], r["l"], r["w"], r["vbias"])
                == (corner, CHOSEN["l"], CHOSEN["w"], CHOSEN["vbias"])][0]
        rf = rf_rows[corner][-1]
        hand_q = 1 / (omega * hand["c_finger"] * 1e-15 * hand["finger_ohm"])
        rf_q = 1 / (omega * rf["c_4g9_ff"] * 1e-15 * rf["rs_4g9_ohm"])
        lines.append(f"| {corner} | {hand['finger_ohm']:.1f} | {hand['c_finger']:.3f} | {hand_q:.1f} "
                     f"| {rf['rs_4g9_ohm']:.1f} | {rf['c_4g9_ff']:.3f} | {rf_q:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the varactor unit's C-V at tt, ss and ff")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (at most 2)")
    args = parser.parse_args(argv)
    tech = load()
    data = layer_data.load(tech)
    poly_ohm_sq, contact_ohm = data.conductor("GatPoly").sheet_ohm, data.via("Cont").ohm

    # Run every corner of the grid and of the narrow fingers
    cases = []
    for grid in (GRID, *NARROW):
        for w in grid["finger_w_um"]:
            for l in grid["gate_l_um"]:
                for vbias in grid["vbias_v"]:
                    cases += [(corner, l, vbias, w) for corner in CORNERS]
    cases = sorted(set(cases), key=lambda case: (case[3] != 5.0, case[1], case[2], case[3], list(CORNERS).index(case[0])))
    print(f"running {len(cases)} decks", flush=True)
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        for case, rows in pool.map(run_one, cases):
            results.append(dict(summarize(case, rows, poly_ohm_sq, contact_ohm), rows=rows))
            r = results[-1]
            print(f"{r['corner']} l={r['l']} w={r['w']} vbias={r['vbias']}: c_min_ff = {r['c_min']:.3f}, "
                  f"c_max_ff = {r['c_max']:.3f}, q_4g9 = {r['q']:.1f}, rising = {r['rising']}", flush=True)

    # Write the table with its provenance
    out = HERE / "results" / "unit_cv.txt"
    out.parent.mkdir(exist_ok=True)
    head = [f"# written by studies/varactor_unit/unit_cv.py (ngspice, {TEMP_C} C, VDD {VDD} V, C at 4.9 GHz)",
            f"# R_poly {poly_ohm_sq} ohm/sq and R_contact {contact_ohm} ohm from {data.path.name}",
            f"# Q and loss are for one half sized to {CMAX_TARGET_PF} pF behind {COUPLING_PF} pF, "
            f"with {SWING_PEAK_V} V peak on the gate; the kit limit on V_GS is {V_LIMIT} V"]
    # Run the taken size once more with the kit's RF mode
    rf_cases = [(corner, CHOSEN["l"], CHOSEN["vbias"], CHOSEN["w"]) for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        rf_rows = {case[0]: rows for case, rows in pool.map(lambda case: run_one(case, rfmode=1), rf_cases)}
    out.write_text("\n".join(head + table(results) + [""] + chosen(results, poly_ohm_sq, contact_ohm, rf_rows)) + "\n")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

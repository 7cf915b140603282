# Shared set-up of the band switch study runs
import argparse
import concurrent.futures
import contextlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from osstank.tech.sg13g2 import ngspice_folder

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RUNS = ROOT / "build" / "study" / "band_switch"
CONFIG = "signoff/lc_vco.toml"

# Coil of the study's first cut: outer 2.19 nH, inner 1.22 nH, k 0.6, each whole coil at Q 22.5 at 5 GHz.
# Q 22.5 a whole coil gives each half the resistance that Q 15 on its own inductance gave at k_half 0.5.
COIL = {"l_outer": 2.19e-9, "l_inner": 1.22e-9, "k_coil": 0.6, "q_whole": 22.5, "f_q_hz": 5e9, "k_half": 0.5}

# Model sections of each corner, as the sign-off benches take them (27 C, 1.2 V)
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "dio": "dio_tt"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "dio": "dio_ss"},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "dio": "dio_ff"},
}
VDD = 1.2
TEMP_C = 27


def model_lines(corner):
    # Write the corner's model sections and conditions
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    models = ngspice_folder() / "models"
    sections = CORNERS[corner]
    return [
        f"* models at {corner}, {VDD} V, {TEMP_C} C",
        f".lib {models}/cornerMOSlv.lib {sections['mos']}",
        f".lib {models}/cornerRES.lib {sections['res']}",
        f".lib {models}/cornerCAP.lib {sections['cap']}",
        f".lib {models}/cornerDIO.lib {sections['dio']}",
        f".temp {TEMP_C}",
        f".param vdd={VDD}",
    ]


def q_text(coil=None):
    values = dict(COIL, **(coil or {}))
    return f"Q {values['q_whole']:g} a whole coil at {values['f_q_hz'] / 1e9:g} GHz"


def coil_lines(**overrides):
    unknown = set(overrides) - set(COIL)
    if unknown:
        raise ValueError(f"unknown coil parameters {sorted(unknown)}; known: {sorted(COIL)}")
    values = dict(COIL, **overrides)
    lines = [f".param {name}={value:.6g}" for name, value in values.items()]
    return lines + [f".include {HERE / 'coil.inc'}"]


def spiceinit(folder):
    init = (ngspice_folder() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder


def run_folder(name):
    # Give each run its own folder with the kit's .spiceinit and one thread
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return spiceinit(folder)


@contextlib.contextmanager
def own_folder(name):
    # Give a run whose files are read at once a folder that no other worker can share; a failed run keeps it
    parent = RUNS / "own"
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name.replace('/', '_')}_", dir=parent))
    yield spiceinit(folder)
    shutil.rmtree(folder)


def run_ngspice(folder, deck_lines, deck="run.sp"):
    # Run one deck in batch mode; any error or a missing log fails the run
    folder = Path(folder)
    (folder / deck).write_text("\n".join(deck_lines) + "\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck, "-o", "run.log"], cwd=folder, env=env,
                         capture_output=True, text=True)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise RuntimeError(f"{folder}: ngspice left no run.log (exit {run.returncode}): {run.stderr[-500:]}")
    log = log_path.read_text(errors="replace")
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if run.returncode != 0 or errors:
        raise RuntimeError(f"{folder}: ngspice exit {run.returncode}; {errors[:3] or run.stderr[-500:]}")
    return log


def extract(cells, config=CONFIG):
    # Write build/extracted/CELL.spice for each cell with signoff's extraction
    command = ["signoff", "extract", config, *cells]
    print("running:", " ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"signoff extract failed ({run.returncode}): {run.stdout[-1000:]} {run.stderr[-1000:]}")
    paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells]
    for path in paths:
        if not path.is_file():
            raise RuntimeError(f"signoff extract wrote no {path}")
    return paths


def figures(log, source="ngspice log"):
    # Read every "name = number" line of a log; a value that is not a number fails
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{source}: {match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(found[match.group(1)]):
            raise ValueError(f"{source}: {match.group(1)} = {match.group(2)} is not finite")
    if not found:
        raise ValueError(f"{source}: no 'name = number' line")
    return found


def run_decks(jobs, workers=2):
    # Run (name, folder, deck_lines) jobs, at most two ngspice processes at a time
    def one(job):
        name, folder, lines = job
        print(f"start {name}", flush=True)
        log = run_ngspice(folder, lines)
        print(f"done {name}", flush=True)
        return name, log

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, 2)) as pool:
        return dict(pool.map(one, jobs))


def _variant_parser(description):
    # Take --standin or --real, one of them
    parser = argparse.ArgumentParser(description=description)
    which = parser.add_mutually_exclusive_group(required=True)
    which.add_argument("--standin", dest="variant", action="store_const", const="standin",
                       help="band_switch composed from the extracted arrays and a kit switch")
    which.add_argument("--real", dest="variant", action="store_const", const="real",
                       help="band_switch as extracted from its own layout")
    return parser


def variant_of(argv=None, description=""):
    # Parse --standin or --real
    return _variant_parser(description).parse_args(argv).variant


def variant_and_coil(description=""):
    # Parse --standin or --real and, for a re-split, a coil of its own in nH that replaces the chosen one
    parser = _variant_parser(description)
    parser.add_argument("--l-outer-nh", type=float)
    parser.add_argument("--l-inner-nh", type=float)
    parser.add_argument("--k-coil", type=float)
    args = parser.parse_args()
    given = (args.l_outer_nh, args.l_inner_nh, args.k_coil)
    if all(value is None for value in given):
        return args.variant, None
    if any(value is None for value in given):
        parser.error("a re-split takes all of --l-outer-nh, --l-inner-nh and --k-coil")
    if not (0.1 <= args.l_outer_nh <= 10 and 0.1 <= args.l_inner_nh <= 10 and 0 < args.k_coil < 1):
        parser.error("the coils lie between 0.1 and 10 nH and k between 0 and 1")
    return args.variant, {"l_outer": args.l_outer_nh * 1e-9, "l_inner": args.l_inner_nh * 1e-9, "k_coil": args.k_coil}


def variant_folder(variant, name):
    # Keep each variant's runs apart; return an empty folder with the kit's .spiceinit
    return run_folder(f"{variant}/{name}")


def results_path(variant, table):
    folder = HERE / "results"
    folder.mkdir(exist_ok=True)
    return folder / f"{table}_{variant}.txt"


def write_table(variant, table, script, lines):
    # Write a results table whose first lines name its command and netlist
    netlist = {"standin": "stand-in band_switch (extracted mos_cap_array and rppd_array, kit switch)",
               "real": "real band_switch (signoff extraction of the drawn cell)"}[variant]
    path = results_path(variant, table)
    options = " ".join(sys.argv[1:]) if Path(sys.argv[0]).name == script else f"--{variant}"
    head = [f"# written by studies/band_switch/{script} {options}", f"# netlist: {netlist}"]
    path.write_text("\n".join(head + list(lines)) + "\n")
    print(f"wrote {path.relative_to(ROOT)}", flush=True)
    return path


def save_json(variant, name, data):
    import json
    path = RUNS / variant / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def load_json(variant, name, target):
    # Read a figure set an earlier target wrote; a missing one names the target to run
    import json
    path = RUNS / variant / f"{name}.json"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; run make -C studies/band_switch {target} VARIANT={variant}")
    return json.loads(path.read_text())


def read_columns(path, columns):
    # Read a wrdata file of complex vectors into (frequency, [vector, ...])
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * columns or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: expected {1 + 2 * columns} finite columns, found shape {data.shape}")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]

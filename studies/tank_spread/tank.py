# Tank spread set-up: the switched tank with the varactor branch
import argparse
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "studies" / "band_switch"))
sys.path.insert(0, str(ROOT))

import common  # noqa: E402
import netlists  # noqa: E402
from osstank.tuning import VBIAS_V, VTUNE_V  # noqa: E402

RUNS = ROOT / "build" / "study" / "tank_spread"
RESULTS = HERE / "results"
EXTRACTED = ROOT / "build" / "extracted"
REDUCED = common.RUNS / "reduce" / "reduced.json"

# Every run of this study, the band switch study's helpers included, goes in its own folder
common.RUNS = RUNS

# Coils: the band switch study's chosen split and the plan's first cut
COILS = {
    "chosen": {"l_outer": 2.0154e-9, "l_inner": 1.0077e-9, "k_coil": 0.55},
    "first_cut": {"l_outer": 2.19e-9, "l_inner": 1.22e-9, "k_coil": 0.6},
}
BANDS = {"high": "on", "low": "off"}
EDGES_HZ = {"high": (4.80e9, 5.00e9), "low": (2.40e9, 2.48e9)}
WINDOWS_HZ = {"high": (3.9e9, 6.1e9), "low": (1.9e9, 3.1e9)}
TAIL_A = 2.6e-3

# The varactor's bias and coupling as in the core
BIAS_OHM_CELL = "rppd_array"
COUPLING_CELL = "cmim_array"
REAL_CELLS = ("varactor_array", COUPLING_CELL, BIAS_OHM_CELL, "band_switch", "xpair")
STANDIN_CELLS = (COUPLING_CELL, BIAS_OHM_CELL, "band_switch", "xpair")
VARACTOR_PORTS = "GP GN VTUNE VDD"


@dataclass(frozen=True)
class StandIn:
    finger_w_um: float
    gate_l_um: float
    fingers_per_half: int
    vbias_v: float

    def refuse(self):
        # Keep the stand-in inside what the kit's device and the varactor generator can draw
        if not 0.15 <= self.finger_w_um <= 5.0:
            raise ValueError(f"finger_w_um {self.finger_w_um:g}: the varactor's fingers are 0.15 to 5 um wide")
        if not 0.13 <= self.gate_l_um <= 0.5:
            raise ValueError(f"gate_l_um {self.gate_l_um:g}: the varactor's gate is 0.13 to 0.5 um long")
        if self.fingers_per_half < 1:
            raise ValueError(f"fingers_per_half {self.fingers_per_half}: at least one finger a half")
        if not 0.0 <= self.vbias_v <= 1.2:
            raise ValueError(f"vbias_v {self.vbias_v:g}: VBIAS lies between VSS and VDD")
        return self


# Varactor size of the drawn cell (each half)
DECIDED = StandIn(finger_w_um=2.0, gate_l_um=0.3, fingers_per_half=80, vbias_v=VBIAS_V)


def options(description, extra=None):
    # Parse --standin or --real, the stand-in's size and the coil
    parser = argparse.ArgumentParser(description=description)
    which = parser.add_mutually_exclusive_group(required=True)
    which.add_argument("--standin", dest="variant", action="store_const", const="standin",
                       help="varactor of kit sg13_lv_pmos instances at the given size")
    which.add_argument("--real", dest="variant", action="store_const", const="real",
                       help="varactor_array as signoff extracts it")
    parser.add_argument("--finger-w-um", type=float, default=DECIDED.finger_w_um)
    parser.add_argument("--gate-l-um", type=float, default=DECIDED.gate_l_um)
    parser.add_argument("--fingers-per-half", type=int, default=DECIDED.fingers_per_half)
    parser.add_argument("--vbias", type=float, default=DECIDED.vbias_v)
    parser.add_argument("--tag", default="", help="name of a trial; its runs and tables are kept apart")
    parser.add_argument("--varactor-cell", default="varactor_array",
                        help="extracted cell that stands as varactor_array with --real (drawn_resize.py builds others)")
    if extra:
        extra(parser)
    args = parser.parse_args()
    args.standin = StandIn(args.finger_w_um, args.gate_l_um, args.fingers_per_half, args.vbias).refuse()
    if args.variant == "real" and args.standin != DECIDED:
        parser.error("the stand-in's size options apply to --standin only")
    if args.variant != "real" and args.varactor_cell != "varactor_array":
        parser.error("--varactor-cell applies to --real only")
    args.name = args.variant + (f"_{args.tag}" if args.tag else "")
    args.command = "python3 " + " ".join([Path(sys.argv[0]).name] + sys.argv[1:])
    return args


def coil_options(parser):
    # A coil split of its own beside the named ones, in nH
    parser.add_argument("--l-outer-nh", type=float, help="outer coil of a re-split, with --l-inner-nh")
    parser.add_argument("--l-inner-nh", type=float, help="inner coil of a re-split, with --l-outer-nh")
    parser.add_argument("--k-coil", type=float, default=COILS["chosen"]["k_coil"],
                        help="coupling of a re-split (default that of the chosen coil)")


def resplit_coil(args):
    # Name the re-split that the coil options give and add it to COILS; None when they give none
    if args.l_outer_nh is None and args.l_inner_nh is None:
        return None
    if args.l_outer_nh is None or args.l_inner_nh is None:
        raise SystemExit("give both --l-outer-nh and --l-inner-nh")
    for option, value in (("--l-outer-nh", args.l_outer_nh), ("--l-inner-nh", args.l_inner_nh)):
        if not 0.1 <= value <= 10:
            raise SystemExit(f"{option} {value:g}: the study's coils lie between 0.1 and 10 nH")
    if not 0 < args.k_coil < 1:
        raise SystemExit(f"--k-coil {args.k_coil:g}: the coupling lies between 0 and 1")
    name = resplit_name(args.l_outer_nh, args.l_inner_nh, args.k_coil)
    COILS[name] = {"l_outer": args.l_outer_nh * 1e-9, "l_inner": args.l_inner_nh * 1e-9, "k_coil": args.k_coil}
    return name


def resplit_name(l_outer_nh, l_inner_nh, k_coil):
    return f"resplit_o{l_outer_nh:.4f}_i{l_inner_nh:.4f}_k{k_coil:.3f}".replace(".", "p")


def describe(args):
    if args.variant == "real":
        return f"{getattr(args, 'varactor_cell', 'varactor_array')} as signoff extracts it, VBIAS {args.vbias:g} V"
    size = args.standin
    return (f"stand-in varactor: sg13_lv_pmos, {size.fingers_per_half} fingers of {size.finger_w_um:g} x "
            f"{size.gate_l_um:g} um a half, VBIAS {size.vbias_v:g} V")


def extracted(cells):
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise RuntimeError(f"missing {', '.join(missing)}; run make extract in studies/tank_spread")
    return paths


def varactor_lines(args, paths=None):
    # Define varactor_array GP GN VTUNE VDD: the extracted cell, or one kit instance a half
    if args.variant == "real":
        cell = getattr(args, "varactor_cell", "varactor_array")
        path = (paths or extracted(cells_of(args)))[cell]
        header = next((line for line in path.read_text().splitlines() if line.lower().startswith(".subckt")), "")
        if header.split()[1:] != [cell, *VARACTOR_PORTS.split()]:
            raise RuntimeError(f"{path}: no '.subckt {cell} {VARACTOR_PORTS}' line, found {header!r}")
        if cell == "varactor_array":
            return [f".include {path}"]

        # Wrap another extracted cell under the branch's name
        return [f".include {path}", f".subckt varactor_array {VARACTOR_PORTS}", f"Xcell {VARACTOR_PORTS} {cell}", ".ends"]
    size = args.standin
    device = f"sg13_lv_pmos w={size.finger_w_um * size.fingers_per_half:g}u l={size.gate_l_um:g}u ng={size.fingers_per_half}"
    return [f".subckt varactor_array {VARACTOR_PORTS}",
            f"XA VTUNE GP VTUNE VDD {device}",
            f"XB VTUNE GN VTUNE VDD {device}",
            ".ends"]


def varactor_branch():
    # Each half behind its coupling capacitor (MINUS on the tank) and held at VBIAS by its resistor
    return ["XCP gp outp cmim_array", "XCN gn outn cmim_array",
            "XRP gp vbias 0 rppd_array", "XRN gn vbias 0 rppd_array",
            "Xvar gp gn vtune vdd varactor_array"]


def cells_of(args):
    if args.variant != "real":
        return STANDIN_CELLS
    cell = getattr(args, "varactor_cell", "varactor_array")
    return tuple(cell if name == "varactor_array" else name for name in REAL_CELLS)


def switch_resistance(corner, state):
    # Series resistance outside each tap that neither model nor extraction holds, as the band switch study adds it
    import transient
    drawn = netlists.drawn("real")
    r_sq = transient.channel_sheet(corner, transient.drawn_values("real"))
    return netlists.added_resistance(drawn, r_sq, state), r_sq


def run_folder(name):
    return common.run_folder(name)


def save(name, data):
    path = RUNS / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def load(name, target):
    path = RUNS / f"{name}.json"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; run make -C studies/tank_spread {target}")
    return json.loads(path.read_text())


def write_table(name, script, command, lines):
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / f"{name}.txt"
    head = [f"# written by studies/tank_spread/{script} ({command})"]
    path.write_text("\n".join(head + list(lines)) + "\n")
    print(f"wrote {path.relative_to(ROOT)}", flush=True)
    return path


def size_record(args):
    return {"variant": args.variant, "standin": asdict(args.standin), "vbias_v": args.vbias}

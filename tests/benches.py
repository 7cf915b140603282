# Bench figures from signoff sim on the extracted cells
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lc_vco.toml"
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, source="bench log"):
    # Read every "name = number" line; a value that is not a number fails the bench
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{source}: {name} = {value} is not finite")
    if not figures:
        raise ValueError(f"{source}: no 'name = number' line")
    return figures


def bench_figures(bench, out_folder, schematic=False):
    # Simulate one bench at tt, ss and ff and return {corner: {name: value}}; call it from a module-scoped fixture
    out = Path(out_folder) / (bench + ("_schematic" if schematic else ""))
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    print("running:", " ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout[-2000:], run.stderr[-2000:], sep="\n", flush=True)
    if run.returncode != 0:
        raise RuntimeError(f"signoff sim {bench} exited with {run.returncode}")
    figures = {}
    for corner in CORNERS:
        log = out / "spec" / bench / corner / "run.log"
        if not log.is_file():
            raise RuntimeError(f"signoff sim {bench} left no log at {log}")
        figures[corner] = parse_figures(log.read_text(), str(log))
    return figures


def hand_ratio(name, value, hand):
    # Print a bench figure beside its hand value and return their ratio
    ratio = value / hand
    print(f"{name}: bench {value:.5g}, hand {hand:.5g}, ratio {ratio:.4f}")
    return ratio

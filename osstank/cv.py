# Varactor C-V slope check
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MIN_POINTS = 3

# A step that moves by no more than this fraction of Cmax - Cmin counts as flat. It sits far above
# the six digits that ngspice prints and far below the review's failing case (16 % of the swing).
FLAT_FRACTION = 1e-3
POINT = re.compile(r"^(?P<curve>cs?_\w+?_ff)_v(?P<whole>\d+)p(?P<tenth>\d)\s*=\s*(?P<value>\S+)\s*$")
LOOKS_LIKE_POINT = re.compile(r"^cs?_\S*_v\d")
VOLTS_DIGITS = 1


@dataclass(frozen=True)
class Curve:
    name: str
    vtune_v: tuple
    c_ff: tuple

    @property
    def c_max_ff(self):
        return max(self.c_ff)

    @property
    def c_min_ff(self):
        return min(self.c_ff)


@dataclass(frozen=True)
class Reversal:
    curve: str
    from_v: float
    to_v: float
    step_ff: float
    fraction: float


@dataclass(frozen=True)
class Verdict:
    curve: Curve
    direction: str
    flat_ff: float
    reversals: tuple

    @property
    def worst(self):
        return max(self.reversals, key=lambda step: step.fraction) if self.reversals else None

    @property
    def passed(self):
        return self.direction != "flat" and not self.reversals


def read_log(path):
    # Collect every curve point "c_..._ff_vXpY = number" or "cs_..._ff_vXpY = number" of a bench log
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    points = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not LOOKS_LIKE_POINT.match(text):
            continue
        found = POINT.match(text)
        if not found:
            raise ValueError(f"{path}:{number}: garbled curve point {text!r}")
        try:
            value = float(found["value"])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value not finite in {text!r}")
        volts = round(int(found["whole"]) + int(found["tenth"]) / 10, VOLTS_DIGITS)
        curve = points.setdefault(found["curve"], {})
        if volts in curve:
            raise ValueError(f"{path}:{number}: {found['curve']} has a second point at {volts:.1f} V")
        curve[volts] = value
    if not points:
        raise ValueError(f"{path}: empty, no curve point (c_..._ff_vXpY = number)")
    return _curves(points, str(path))


def _curves(points, source):
    # Every curve must hold every VTUNE point of the log, on one even grid
    grid = sorted({volts for curve in points.values() for volts in curve})
    if len(grid) < MIN_POINTS:
        raise ValueError(f"{source}: {len(grid)} VTUNE points, at least {MIN_POINTS} needed")
    step = min(high - low for low, high in zip(grid, grid[1:]))
    for low, high in zip(grid, grid[1:]):
        if round(high - low, VOLTS_DIGITS) != round(step, VOLTS_DIGITS):
            raise ValueError(f"{source}: missing point between {low:.1f} and {high:.1f} V "
                             f"on the {step:.1f} V grid")
    curves = []
    for name in sorted(points):
        missing = [volts for volts in grid if volts not in points[name]]
        if missing:
            listed = ", ".join(f"{volts:.1f}" for volts in missing)
            raise ValueError(f"{source}: {name} has no point at {listed} V")
        curves.append(Curve(name, tuple(grid), tuple(points[name][volts] for volts in grid)))
    return curves


def judge(curve, flat_fraction=FLAT_FRACTION):
    # Fail any step against the curve's direction that is larger than the flat tolerance
    if len(curve.c_ff) < MIN_POINTS:
        raise ValueError(f"{curve.name}: {len(curve.c_ff)} points, at least {MIN_POINTS} needed")
    if not 0 <= flat_fraction < 1:
        raise ValueError(f"flat fraction {flat_fraction:g} must lie in [0, 1)")
    flat_ff = flat_fraction * (curve.c_max_ff - curve.c_min_ff)
    steps = [(low_v, high_v, high - low) for low_v, high_v, low, high
             in zip(curve.vtune_v, curve.vtune_v[1:], curve.c_ff, curve.c_ff[1:])]
    moving = [step for step in steps if abs(step[2]) > flat_ff]
    if not moving:
        return Verdict(curve, "flat", flat_ff, ())

    # Take the direction from the larger of the summed rises and falls, rising on a tie
    rise = sum(step[2] for step in moving if step[2] > 0)
    fall = -sum(step[2] for step in moving if step[2] < 0)
    direction = "rising" if rise >= fall else "falling"
    sense = 1 if direction == "rising" else -1
    swing_ff = curve.c_max_ff - curve.c_min_ff
    reversals = tuple(Reversal(curve.name, low_v, high_v, change, abs(change) / swing_ff)
                      for low_v, high_v, change in moving if change * sense < 0)
    return Verdict(curve, direction, flat_ff, reversals)


def worst_of(verdicts):
    # The reversed step that is largest against its own curve's swing, over all curves, or None
    found = [verdict.worst for verdict in verdicts if verdict.worst is not None]
    return max(found, key=lambda step: step.fraction) if found else None


def select(curves, names):
    if not names:
        return curves
    chosen = []
    for name in names:
        matching = [curve for curve in curves if curve.name == name]
        if not matching:
            raise ValueError(f"no curve named {name} (found {', '.join(c.name for c in curves)})")
        chosen.extend(matching)
    return chosen


def report(verdict):
    curve = verdict.curve
    line = (f"{curve.name:<14} {curve.c_min_ff:10.3f} {curve.c_max_ff:10.3f} "
            f"{curve.c_max_ff / curve.c_min_ff if curve.c_min_ff > 0 else math.inf:7.3f}  "
            f"{verdict.direction:<8} {len(verdict.reversals)}")
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osstank.cv",
                                     description="Fail a varactor C-V curve whose slope against VTUNE changes sign")
    parser.add_argument("logs", nargs="+", metavar="LOG", help="bench log with c..._ff_vXpY = number lines")
    parser.add_argument("--curve", action="append", default=[], metavar="NAME",
                        help="check only this curve (repeatable), for example c_gp_4g9_ff")
    parser.add_argument("--flat", type=float, default=FLAT_FRACTION, metavar="FRACTION",
                        help=f"a step no larger than FRACTION of Cmax - Cmin counts as flat (default {FLAT_FRACTION:g})")
    args = parser.parse_args(argv)

    verdicts = []
    for log in args.logs:
        try:
            curves = select(read_log(log), args.curve)
            checked = [judge(curve, args.flat) for curve in curves]
        except ValueError as error:
            print(f"unreadable: {error}")
            print("CV SLOPE FAIL")
            return 2
        print(f"{log}: {len(checked)} curves, {len(curves[0].vtune_v)} VTUNE points from "
              f"{curves[0].vtune_v[0]:.1f} to {curves[0].vtune_v[-1]:.1f} V")
        print(f"{'curve':<14} {'Cmin_fF':>10} {'Cmax_fF':>10} {'ratio':>7}  {'sense':<8} reversed")
        for verdict in checked:
            print(report(verdict))
            for step in verdict.reversals:
                print(f"fail: {step.curve} moves {step.step_ff:+.4f} fF from {step.from_v:.1f} to "
                      f"{step.to_v:.1f} V against its {verdict.direction} slope "
                      f"(flat below {verdict.flat_ff:.4f} fF)")
            if verdict.direction == "flat":
                print(f"fail: {verdict.curve.name} does not move with VTUNE")
        verdicts.extend(checked)

    worst = worst_of(verdicts)
    if worst is not None:
        print(f"worst: {worst.curve} {worst.step_ff:+.4f} fF from {worst.from_v:.1f} to {worst.to_v:.1f} V "
              f"({100 * worst.fraction:.3f} % of its swing)")
    passed = all(verdict.passed for verdict in verdicts)
    print("CV SLOPE PASS" if passed else "CV SLOPE FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

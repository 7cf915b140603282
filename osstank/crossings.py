# Zero crossings of a differential admittance
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

MIN_POINTS = 4
COLUMNS = 3


@dataclass(frozen=True)
class Sweep:
    path: str
    frequency_hz: tuple
    real_s: tuple
    imag_s: tuple


@dataclass(frozen=True)
class Crossing:
    frequency_hz: float
    real_s: float
    sense: str


@dataclass(frozen=True)
class Pole:
    frequency_hz: float
    resistance_ohm: float


@dataclass(frozen=True)
class Verdict:
    f_low_hz: float
    f_high_hz: float
    wanted: Crossing | None
    in_window: tuple
    failing: tuple
    worst: Crossing | None
    sustained: bool
    reasons: tuple

    @property
    def passed(self):
        return not self.reasons


def read_sweep(path):
    # Read frequency, Re(Y) and Im(Y) as wrdata writes them with wr_vecnames and wr_singlescale
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    if len(header) != COLUMNS or _is_number(header[0]):
        raise ValueError(f"{path}:1: expected a header 'frequency Y Y' (set wr_vecnames), found {lines[0].strip()!r}")
    if header[1] != header[2]:
        raise ValueError(f"{path}:1: columns 2 and 3 must be the real and imaginary part of one vector, found {header[1]} and {header[2]}")

    frequency, real, imag = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != COLUMNS:
            raise ValueError(f"{path}:{number}: expected {COLUMNS} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite in {line.strip()!r}")
        if values[0] <= 0:
            raise ValueError(f"{path}:{number}: frequency {values[0]:g} Hz is not positive")
        if frequency and values[0] <= frequency[-1]:
            raise ValueError(f"{path}:{number}: frequency {values[0]:g} Hz does not increase")
        frequency.append(values[0])
        real.append(values[1])
        imag.append(values[2])

    if len(frequency) < MIN_POINTS:
        raise ValueError(f"{path}: {len(frequency)} points, at least {MIN_POINTS} needed")
    return Sweep(str(path), tuple(frequency), tuple(real), tuple(imag))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _sign(value):
    return (value > 0) - (value < 0)


def _is_pole(magnitude, left, right):
    # A pole of Y: |Y| grows into the bracket from both sides
    before = left == 0 or magnitude[left] >= magnitude[left - 1]
    after = right == len(magnitude) - 1 or magnitude[right] >= magnitude[right + 1]
    return before and after


def find(frequency, real, imag, source="sweep"):
    # Return every zero crossing of Im(Y) and every pole of Y over the sweep
    frequency = [float(value) for value in frequency]
    real = [float(value) for value in real]
    imag = [float(value) for value in imag]
    if not len(frequency) == len(real) == len(imag):
        raise ValueError(f"{source}: frequency, real and imaginary parts differ in length")
    if len(frequency) < MIN_POINTS:
        raise ValueError(f"{source}: {len(frequency)} points, at least {MIN_POINTS} needed")
    magnitude = [math.hypot(g, b) for g, b in zip(real, imag)]

    crossings, poles = [], []
    last = None
    for index, value in enumerate(imag):
        sign = _sign(value)
        if sign == 0:
            continue
        if last is not None and _sign(imag[last]) != sign:
            rising = sign > 0

            # Put the crossing on an exact zero sample, or interpolate across the bracket
            if index > last + 1:
                at = last + 1
                f_cross, g_cross = frequency[at], real[at]
                left, right = at, at
            else:
                step = -imag[last] / (imag[index] - imag[last])
                f_cross = frequency[last] + step * (frequency[index] - frequency[last])
                g_cross = real[last] + step * (real[index] - real[last])
                left, right = last, index

            if not rising and _is_pole(magnitude, left, right):
                poles.append(_pole(frequency, real, imag, left, right))
            else:
                crossings.append(Crossing(f_cross, g_cross, "rising" if rising else "falling"))
        last = index
    return crossings, poles


def _pole(frequency, real, imag, left, right):
    # Interpolate Z = 1/Y, which is smooth through a series resonance
    def impedance(index):
        y = complex(real[index], imag[index])
        return 1 / y

    z_left, z_right = impedance(left), impedance(right)
    if right == left or z_right.imag == z_left.imag:
        return Pole(frequency[left], z_left.real)
    step = -z_left.imag / (z_right.imag - z_left.imag)
    return Pole(frequency[left] + step * (frequency[right] - frequency[left]),
                z_left.real + step * (z_right.real - z_left.real))


def judge(crossings, f_low_hz, f_high_hz):
    # Pick the wanted band and fail every other crossing that the pair would sustain
    if not f_low_hz < f_high_hz:
        raise ValueError(f"wanted window {f_low_hz:g} to {f_high_hz:g} Hz is empty")
    in_window = tuple(c for c in crossings if c.sense == "rising" and f_low_hz <= c.frequency_hz <= f_high_hz)
    wanted = in_window[0] if len(in_window) == 1 else None
    failing = tuple(c for c in crossings if c is not wanted and c.real_s < 0)
    worst = min(failing, key=lambda c: c.real_s) if failing else None
    sustained = wanted is not None and wanted.real_s < 0

    reasons = []
    window = f"{f_low_hz / 1e9:.3f} to {f_high_hz / 1e9:.3f} GHz"
    if not in_window:
        reasons.append(f"no rising crossing in {window}")
    elif len(in_window) > 1:
        found = ", ".join(f"{c.frequency_hz / 1e9:.4f}" for c in in_window)
        reasons.append(f"{len(in_window)} rising crossings in {window} (at {found} GHz)")
    if worst is not None:
        reasons.append(f"{len(failing)} unwanted crossing(s) with negative real part, worst at "
                       f"{worst.frequency_hz / 1e9:.4f} GHz with {worst.real_s * 1e3:.4f} mS")
    if wanted is not None and not sustained:
        reasons.append(f"wanted band at {wanted.frequency_hz / 1e9:.4f} GHz is not sustained "
                       f"({wanted.real_s * 1e3:.4f} mS)")
    return Verdict(f_low_hz, f_high_hz, wanted, in_window, failing, worst, sustained, tuple(reasons))


def role(crossing, verdict):
    if crossing is verdict.wanted:
        return "wanted" if verdict.sustained else "wanted, not sustained"
    if crossing is verdict.worst:
        return "FAILS (worst)"
    if crossing in verdict.failing:
        return "FAILS"
    return "damped"


def table(crossings, poles, verdict):
    # Format crossings and poles in frequency order
    rows = [(c.frequency_hz, "crossing", c.sense, f"{c.real_s * 1e3:12.4f} mS", role(c, verdict)) for c in crossings]
    rows += [(p.frequency_hz, "pole", "falling", f"{p.resistance_ohm:12.4f} ohm", "series resonance") for p in poles]
    lines = [f"{'f_GHz':>10}  {'kind':<8}  {'sense':<7}  {'Re(Y) or Re(Z)':>15}  role"]
    for f_hz, kind, sense, value, what in sorted(rows, key=lambda row: row[0]):
        lines.append(f"{f_hz / 1e9:10.4f}  {kind:<8}  {sense:<7}  {value:>15}  {what}")
    return lines


def parse_window(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"window {text!r} is not F_LOW:F_HIGH")
    try:
        low, high = (float(part) for part in parts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"window {text!r} is not two numbers") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise argparse.ArgumentTypeError(f"window {text!r} needs 0 < F_LOW < F_HIGH")
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m osstank.crossings",
                                     description="Judge the zero crossings of Im(Y) from an ngspice wrdata file")
    parser.add_argument("file", help="wrdata output: frequency, Re(Y), Im(Y) with a header line")
    parser.add_argument("--wanted", required=True, type=parse_window, metavar="F_LOW:F_HIGH",
                        help="window of the wanted band in Hz, for example 4.4e9:5.6e9")
    args = parser.parse_args(argv)

    try:
        sweep = read_sweep(args.file)
        crossings, poles = find(sweep.frequency_hz, sweep.real_s, sweep.imag_s, sweep.path)
    except ValueError as error:
        print(f"unreadable: {error}")
        print("CROSSINGS FAIL")
        return 2

    low, high = args.wanted
    verdict = judge(crossings, low, high)
    print(f"{sweep.path}: {len(sweep.frequency_hz)} points, {sweep.frequency_hz[0] / 1e9:.4f} to "
          f"{sweep.frequency_hz[-1] / 1e9:.4f} GHz, wanted {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    for line in table(crossings, poles, verdict):
        print(line)
    for reason in verdict.reasons:
        print(f"fail: {reason}")
    print("CROSSINGS PASS" if verdict.passed else "CROSSINGS FAIL")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())

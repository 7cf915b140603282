# Oscillator waveform measurement
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .values import number, positive, whole


@dataclass(frozen=True)
class Oscillation:
    oscillating: bool
    reason: str
    cycles: int
    frequency_hz: float | None
    amplitude_vpp: float | None
    window_s: tuple[float, float] | None
    crossings_s: np.ndarray

    def describe(self):
        if not self.oscillating:
            return f"no oscillation ({self.reason})"
        return f"{self.frequency_hz / 1e9:.4f} GHz, {self.amplitude_vpp:.3f} Vpp"


@dataclass(frozen=True)
class Settling:
    settled: bool
    reason: str
    time_s: float | None

    def describe(self):
        if not self.settled:
            return f"not settled ({self.reason})"
        return f"{self.time_s * 1e9:.1f} ns"


def check_trace(time, value):
    # Refuse anything that is not one finite, time-ordered record
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if len(time) != len(value):
        raise ValueError(f"time has {len(time)} points but value has {len(value)}")
    if len(time) < 3:
        raise ValueError(f"the record holds {len(time)} points; at least 3 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        step = int(np.nonzero(np.diff(time) <= 0)[0][0])
        raise ValueError(f"time does not increase at point {step + 1} ({time[step + 1]:.6g} s)")
    return time, value


def rising_crossings(time, value, level=0.0):
    # Interpolate each rising crossing of the level between its two samples
    time, value = check_trace(time, value)
    shifted = value - number("level", level)
    below = shifted[:-1] < 0
    found = np.nonzero(below & (shifted[1:] >= 0))[0]
    fraction = -shifted[found] / (shifted[found + 1] - shifted[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def cycle_frequencies(crossings):
    # Give each cycle its end time and its frequency
    crossings = np.asarray(crossings, dtype=float)
    return crossings[1:], 1.0 / np.diff(crossings)


def measure(time, value, *, cycles, min_amplitude_vpp, stop_s=None, level=0.0):
    """Final frequency and peak-to-peak amplitude over the last `cycles` whole cycles.

    The frequency is the count of cycles over their span. A record ending before stop_s
    is refused, because a run that stopped early must not pass as a settled one.
    """
    time, value = check_trace(time, value)
    cycles = whole("cycles", cycles)
    min_amplitude_vpp = positive("min_amplitude_vpp", min_amplitude_vpp)
    if stop_s is not None:
        stop_s = positive("stop_s", stop_s)
        if time[-1] < stop_s * (1 - 1e-9):
            raise ValueError(f"the record ends at {time[-1]:.6g} s, before the stop time {stop_s:.6g} s")
    crossings = rising_crossings(time, value, level)
    found = max(len(crossings) - 1, 0)

    # Too few cycles is a dead oscillator, never a zero frequency
    if found < cycles:
        return Oscillation(False, f"{found} cycles, {cycles} needed", found, None, None, None, crossings)
    start, end = crossings[-1 - cycles], crossings[-1]
    inside = (time >= start) & (time <= end)
    amplitude = float(value[inside].max() - value[inside].min())
    if amplitude < min_amplitude_vpp:
        reason = f"{amplitude:.3g} Vpp over the last {cycles} cycles, below {min_amplitude_vpp:g} Vpp"
        return Oscillation(False, reason, found, None, amplitude, (start, end), crossings)
    frequency = cycles / (end - start)
    return Oscillation(True, "", found, float(frequency), amplitude, (float(start), float(end)), crossings)


def settling(oscillation, edge_s, *, tolerance=0.01, reference_hz=None):
    """Time from the edge until every later cycle stays within tolerance of the final frequency.

    The count ends at the last cycle out of the bound. A bound still broken inside the final
    window means the record is too short to call it settled. A reference frequency (a steady
    run's) replaces the record's own final frequency when the record may still drift.
    """
    edge_s = number("edge_s", edge_s)
    tolerance = positive("tolerance", tolerance)
    if not oscillation.oscillating:
        return Settling(False, f"no oscillation at the end ({oscillation.reason})", None)
    target = oscillation.frequency_hz if reference_hz is None else positive("reference_hz", reference_hz)
    ends, frequencies = cycle_frequencies(oscillation.crossings_s)
    after = ends > edge_s
    outside = after & (np.abs(frequencies / target - 1) > tolerance)
    if not np.any(outside):
        return Settling(True, "", 0.0)
    last = float(ends[np.nonzero(outside)[0][-1]])
    if last > oscillation.window_s[0]:
        return Settling(False, f"a cycle ending at {last * 1e9:.1f} ns inside the final window is out of the "
                               f"{tolerance:.1%} bound", None)
    return Settling(True, "", last - edge_s)


def quiet_time(time, value, *, start_s, window_s, min_amplitude_vpp):
    """Total time after start_s in whole windows whose peak-to-peak is below the floor.

    A window that holds fewer than 3 points counts as quiet, because nothing there oscillates.
    """
    time, value = check_trace(time, value)
    start_s = number("start_s", start_s)
    window_s = positive("window_s", window_s)
    min_amplitude_vpp = positive("min_amplitude_vpp", min_amplitude_vpp)
    edges = np.arange(start_s, time[-1] - window_s * (1 - 1e-9), window_s)
    if not len(edges):
        raise ValueError(f"no whole window of {window_s:.3g} s after {start_s:.3g} s")
    quiet = 0
    for begin in edges:
        inside = value[(time >= begin) & (time < begin + window_s)]
        if len(inside) < 3 or inside.max() - inside.min() < min_amplitude_vpp:
            quiet += 1
    return quiet * window_s


def excursion(time, value, start_s=None, end_s=None):
    # Give the least and greatest value within [start_s, end_s]
    time, value = check_trace(time, value)
    chosen = np.ones(len(time), dtype=bool)
    if start_s is not None:
        chosen &= time >= number("start_s", start_s)
    if end_s is not None:
        chosen &= time <= number("end_s", end_s)
    if not np.any(chosen):
        raise ValueError(f"no point between {start_s} and {end_s} s")
    return float(value[chosen].min()), float(value[chosen].max())


def largest_magnitude(named):
    # Pick the name whose value is furthest from zero
    if not named:
        raise ValueError("nothing to compare")
    for name, value in named.items():
        number(name, value)
    name = max(named, key=lambda key: abs(named[key]))
    return name, named[name]


def read_raw(path, plus, minus=None):
    """Time and V(plus) - V(minus) from an ngspice binary or ASCII .raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
        names = [name.lower() for name in raw.get_trace_names()]
        if not names or names[0] != "time":
            raise ValueError(f"{path}: the first vector is {names[:1]}, not time")
        time = np.real(np.asarray(raw.get_trace(0).get_wave(), dtype=complex))
        traces = []
        for name in [plus] + ([minus] if minus else []):
            if name.lower() not in names:
                raise ValueError(f"{path}: no trace {name}; it holds {', '.join(names)}")
            traces.append(np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex)))
    except ValueError:
        raise
    except Exception as error:
        raise ValueError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    value = traces[0] - traces[1] if minus else traces[0]
    return check_trace(time, value)


def read_wrdata(path, column=1):
    """Time (first column) and one column of an ngspice wrdata file.

    The column is an index or, when `set wr_vecnames` wrote a header, a vector name.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = [name.lower() for name in lines[0]], lines[1:]
    if isinstance(column, str):
        if header is None or column.lower() not in header:
            raise ValueError(f"{path}: no column named {column}")
        column = header.index(column.lower())
    column = whole("column", column, least=1)
    rows = []
    for line_number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != len(lines[0]) or column >= len(fields):
            raise ValueError(f"{path}: line {line_number} has {len(fields)} columns, not {len(lines[0])}")
        try:
            rows.append((float(fields[0]), float(fields[column])))
        except ValueError:
            raise ValueError(f"{path}: line {line_number} is not numbers: {' '.join(fields)}") from None
    data = np.array(rows)
    if not math.prod(data.shape):
        raise ValueError(f"{path}: no data lines")
    return check_trace(data[:, 0], data[:, 1])

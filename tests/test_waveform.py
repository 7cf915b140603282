# Oscillator waveform measurement
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from osstank import waveform

_spec = importlib.util.spec_from_file_location("raw_files", Path(__file__).parent / "cases" / "raw_files.py")
raw_files = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(raw_files)
write_raw = raw_files.write_raw

STEP = 2e-12
CYCLES = 50
FLOOR = 0.1


def oscillator(frequency, stop, amplitude=0.4, step=STEP, offset=0.0):
    # Integrate the phase so that a frequency profile keeps the waveform continuous
    time = np.arange(0.0, stop + step / 2, step)
    profile = np.broadcast_to(frequency(time) if callable(frequency) else frequency, time.shape)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum((profile[1:] + profile[:-1]) / 2 * step)])
    swing = amplitude(time) if callable(amplitude) else amplitude
    return time, swing * np.sin(phase) + offset


def measured(time, value, **options):
    return waveform.measure(time, value, cycles=CYCLES, min_amplitude_vpp=FLOOR, **options)


def test_sine_gives_its_frequency_and_swing():
    print("measuring a 4.9 GHz sine of 0.8 Vpp")
    time, value = oscillator(4.9e9, 40e-9)
    result = measured(time, value)
    assert result.oscillating
    assert result.frequency_hz == pytest.approx(4.9e9, rel=1e-5)
    assert result.amplitude_vpp == pytest.approx(0.8, rel=1e-3)
    assert result.cycles == 195


def test_cycle_frequencies_follow_a_step():
    print("reading cycle frequencies across a 2.4 to 4.9 GHz step at 20 ns")
    time, value = oscillator(lambda t: np.where(t < 20e-9, 2.4e9, 4.9e9), 40e-9)
    ends, frequencies = waveform.cycle_frequencies(waveform.rising_crossings(time, value))
    assert frequencies[ends < 19e-9] == pytest.approx(2.4e9, rel=1e-4)
    assert frequencies[ends > 21e-9] == pytest.approx(4.9e9, rel=1e-4)


def test_settling_of_an_exponential_approach():
    print("settling 2.4 to 4.9 GHz with a 30 ns time constant after an edge at 10 ns")
    tau, edge, final = 30e-9, 10e-9, 4.9e9

    def frequency(t):
        return np.where(t < edge, 2.4e9, final + (2.4e9 - final) * np.exp(-(t - edge) / tau))

    time, value = oscillator(frequency, 300e-9)
    result = measured(time, value)
    expected = tau * math.log((final - 2.4e9) / (0.01 * final))
    settle = waveform.settling(result, edge)
    assert settle.settled
    assert settle.time_s == pytest.approx(expected, abs=2 / final)


@pytest.mark.parametrize("deviation, settle_ns", [(0.0099, 0.0), (0.0101, 20.0)])
def test_settling_bound_just_inside_and_just_past(deviation, settle_ns):
    print(f"holding {deviation:.2%} off 5 GHz from 10 to 30 ns")
    time, value = oscillator(lambda t: np.where((t >= 10e-9) & (t < 30e-9), 5e9 * (1 + deviation), 5e9), 80e-9)
    settle = waveform.settling(measured(time, value), 10e-9)
    assert settle.settled
    assert settle.time_s == pytest.approx(settle_ns * 1e-9, abs=0.2e-9)


@pytest.mark.parametrize("early, late", [(0.05, 0.02), (0.02, 0.05)])
def test_settling_ends_at_the_last_excursion_whatever_its_size(early, late):
    print(f"excursions of {early:.0%} at 20 ns and {late:.0%} at 40 ns")

    def frequency(t):
        bumps = np.where((t >= 20e-9) & (t < 22e-9), early, 0) + np.where((t >= 40e-9) & (t < 42e-9), late, 0)
        return 5e9 * (1 + bumps)

    time, value = oscillator(frequency, 80e-9)
    settle = waveform.settling(measured(time, value), 10e-9)
    assert settle.time_s == pytest.approx(32e-9, abs=0.2e-9)


def test_excursion_before_the_edge_does_not_count():
    print("a 5 % excursion from 8 to 9.5 ns, before the band edge at 10 ns")
    time, value = oscillator(lambda t: np.where((t >= 8e-9) & (t < 9.5e-9), 5.25e9, 5e9), 40e-9)
    result = measured(time, value)
    ends, frequencies = waveform.cycle_frequencies(result.crossings_s)
    outside = ends[np.abs(frequencies / 5e9 - 1) > 0.01]
    print(f"cycles out of the 1 % bound end from {outside.min() * 1e9:.2f} to {outside.max() * 1e9:.2f} ns")
    assert 8e-9 < outside.max() < 10e-9
    settle = waveform.settling(result, 10e-9)
    print(f"settling: {settle.describe()}")
    assert settle.settled
    assert settle.time_s == 0.0


def test_settling_against_a_reference():
    print("a 5 GHz record judged against 5.04 and 5.06 GHz references")
    time, value = oscillator(5e9, 40e-9)
    result = measured(time, value)
    assert waveform.settling(result, 10e-9, reference_hz=5.04e9).time_s == 0.0
    assert not waveform.settling(result, 10e-9, reference_hz=5.06e9).settled


def test_quiet_time_counts_the_gap():
    print("a 5 GHz sine silent from 20 to 50 ns, in 5 ns windows")
    time, value = oscillator(5e9, 80e-9, amplitude=lambda t: np.where((t >= 20e-9) & (t < 50e-9), 0.0, 0.4))
    quiet = waveform.quiet_time(time, value, start_s=10e-9, window_s=5e-9, min_amplitude_vpp=FLOOR)
    assert quiet == pytest.approx(30e-9)
    assert waveform.quiet_time(time, value, start_s=50e-9, window_s=5e-9, min_amplitude_vpp=FLOOR) == 0.0
    with pytest.raises(ValueError, match="no whole window"):
        waveform.quiet_time(time, value, start_s=79e-9, window_s=5e-9, min_amplitude_vpp=FLOOR)


def test_settling_inside_the_final_window_is_not_settled():
    print("a 5 % excursion 4 ns before the end of the record")
    time, value = oscillator(lambda t: np.where((t >= 36e-9) & (t < 37e-9), 5.25e9, 5e9), 40e-9)
    settle = waveform.settling(measured(time, value), 10e-9)
    assert not settle.settled
    assert settle.time_s is None
    assert "final window" in settle.reason


def test_growing_oscillation_is_measured_at_its_end():
    print("a 4.9 GHz oscillation growing with a 5 ns time constant from 1 mV")
    time, value = oscillator(4.9e9, 40e-9, amplitude=lambda t: 1e-3 * np.exp(t / 5e-9))
    result = measured(time, value)
    assert result.oscillating
    assert result.frequency_hz == pytest.approx(4.9e9, rel=1e-4)
    start, end = result.window_s
    assert 2e-3 * math.exp(start / 5e-9) < result.amplitude_vpp <= 2e-3 * math.exp(end / 5e-9)


def test_growing_oscillation_below_the_floor_is_not_oscillating():
    print("the same growth stopped at 15 ns, still under 0.1 Vpp")
    time, value = oscillator(4.9e9, 15e-9, amplitude=lambda t: 1e-3 * np.exp(t / 5e-9))
    result = measured(time, value)
    assert not result.oscillating
    assert result.frequency_hz is None
    assert "below" in result.reason


def test_dead_oscillator_gives_no_frequency():
    print("a 4.9 GHz ring-down from 0.4 V with a 2 ns time constant")
    time, value = oscillator(4.9e9, 40e-9, amplitude=lambda t: 0.4 * np.exp(-t / 2e-9))
    result = measured(time, value)
    assert not result.oscillating
    assert result.frequency_hz is None
    assert "no oscillation" in result.describe()
    assert not waveform.settling(result, 5e-9).settled


def test_flat_line_has_too_few_cycles():
    print("a constant 1 mV")
    time = np.arange(0, 40e-9, STEP)
    result = measured(time, np.full(len(time), 1e-3))
    assert not result.oscillating
    assert result.cycles == 0
    assert "cycles" in result.reason


@pytest.mark.parametrize("crossings, oscillating", [(CYCLES + 1, True), (CYCLES, False)])
def test_exactly_the_required_cycles_and_one_fewer(crossings, oscillating):
    # A 5 GHz sine whose rising crossings fall at 51 ps plus whole periods, between samples
    period, delay = 200e-12, 51e-12
    stop = delay + (crossings - 1) * period + 49e-12
    time = np.arange(0.0, stop + STEP / 2, STEP)
    value = 0.4 * np.sin(2 * math.pi * (time - delay) / period)
    print(f"a record of {stop * 1e9:.3f} ns holding {crossings} rising crossings, {CYCLES} cycles needed")
    result = measured(time, value)
    print(f"measured: {result.describe()}, {result.cycles} cycles")
    assert len(result.crossings_s) == crossings
    assert result.cycles == crossings - 1
    assert result.oscillating is oscillating
    if oscillating:
        assert result.frequency_hz == pytest.approx(5e9, rel=1e-6)
    else:
        assert result.reason == f"{CYCLES - 1} cycles, {CYCLES} needed"
        assert result.frequency_hz is None


def test_floor_just_either_side():
    print("a 5 GHz sine at 0.1 Vpp, with the floor just under and just over")
    time, value = oscillator(5e9, 20e-9, amplitude=0.05)
    assert waveform.measure(time, value, cycles=CYCLES, min_amplitude_vpp=0.0999).oscillating
    assert not waveform.measure(time, value, cycles=CYCLES, min_amplitude_vpp=0.1001).oscillating


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_swing_counts_both_peaks_whichever_is_larger(offset):
    print(f"a 0.8 Vpp sine moved by {offset} V, crossings at the mean")
    time, value = oscillator(5e9, 20e-9, offset=offset)
    result = measured(time, value, level=offset)
    assert result.amplitude_vpp == pytest.approx(0.8, rel=1e-3)
    low, high = waveform.excursion(time, value)
    assert (low, high) == pytest.approx((offset - 0.4, offset + 0.4), abs=1e-4)


@pytest.mark.parametrize("named, expected", [
    ({"tp": 1.3, "tn": -1.5}, ("tn", -1.5)),
    ({"tp": -1.5, "tn": 1.3}, ("tp", -1.5)),
    ({"tp": 1.5, "tn": -1.3}, ("tp", 1.5)),
])
def test_largest_magnitude_in_either_order(named, expected):
    print(f"largest of {named}")
    assert waveform.largest_magnitude(named) == expected


def test_excursion_window():
    print("least and greatest of a ramp between 2 and 3 ns")
    time = np.linspace(0, 10e-9, 101)
    assert waveform.excursion(time, time * 1e9, 2e-9, 3e-9) == pytest.approx((2.0, 3.0))
    with pytest.raises(ValueError, match="no point"):
        waveform.excursion(time, time, 20e-9, 30e-9)


def test_raw_file_gives_the_difference(tmp_path):
    print("reading V(outp) - V(outn) from a binary .raw")
    time, value = oscillator(4.9e9, 20e-9)
    path = tmp_path / "run.raw"
    write_raw(path, time, {"v(outp)": 1.2 + value / 2, "v(outn)": 1.2 - value / 2})
    read_time, read_value = waveform.read_raw(path, "v(outp)", "v(outn)")
    assert read_time == pytest.approx(time)
    assert read_value == pytest.approx(value, abs=1e-12)
    assert measured(read_time, read_value).frequency_hz == pytest.approx(4.9e9, rel=1e-5)


def test_wrdata_file_by_index_and_name(tmp_path):
    print("reading an ngspice wrdata file with and without vector names")
    time, value = oscillator(4.9e9, 20e-9)
    rows = "\n".join(f" {t:.12e}  {v:.12e}" for t, v in zip(time, value))
    (tmp_path / "plain.txt").write_text(rows + "\n")
    (tmp_path / "named.txt").write_text(" time  vd\n" + rows + "\n")
    for read in (waveform.read_wrdata(tmp_path / "plain.txt"), waveform.read_wrdata(tmp_path / "named.txt", "vd")):
        assert measured(*read).frequency_hz == pytest.approx(4.9e9, rel=1e-5)


def test_missing_files_fail(tmp_path):
    print("reading files that do not exist")
    with pytest.raises(FileNotFoundError, match="no raw file .*none.raw"):
        waveform.read_raw(tmp_path / "none.raw", "v(outp)")
    with pytest.raises(FileNotFoundError, match="no wrdata file .*none.txt"):
        waveform.read_wrdata(tmp_path / "none.txt")


def test_garbled_raw_fails(tmp_path):
    print("reading a cut .raw, a raw of random bytes and a raw without the trace")
    time, value = oscillator(4.9e9, 2e-9)
    write_raw(tmp_path / "cut.raw", time, {"v(outp)": value}, cut=100)
    (tmp_path / "noise.raw").write_bytes(np.random.default_rng(1).bytes(4000))
    write_raw(tmp_path / "other.raw", time, {"v(x)": value})
    for name in ("cut.raw", "noise.raw"):
        with pytest.raises(ValueError, match=f"{name}: unreadable raw file"):
            waveform.read_raw(tmp_path / name, "v(outp)")
    with pytest.raises(ValueError, match="no trace v\\(outp\\)"):
        waveform.read_raw(tmp_path / "other.raw", "v(outp)")


def test_garbled_wrdata_fails(tmp_path):
    print("reading wrdata with a text line, a short line and no data")
    (tmp_path / "text.txt").write_text("0 0\n1e-12 0.1\nnan? x\n")
    (tmp_path / "short.txt").write_text("0 0\n1e-12\n2e-12 0.2\n")
    (tmp_path / "header.txt").write_text("time vd\n")
    with pytest.raises(ValueError, match="not numbers"):
        waveform.read_wrdata(tmp_path / "text.txt")
    with pytest.raises(ValueError, match="columns"):
        waveform.read_wrdata(tmp_path / "short.txt")
    with pytest.raises(ValueError, match="no data"):
        waveform.read_wrdata(tmp_path / "header.txt")


@pytest.mark.parametrize("time, value, message", [
    ([0.0, 1e-12], [0.0, 1.0], "at least 3"),
    ([0.0, 1e-12, 1e-12, 2e-12], [0.0, 1.0, 0.0, 1.0], "does not increase"),
    ([0.0, 1e-12, 2e-12], [0.0, math.nan, 1.0], "not finite"),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0], "points"),
])
def test_bad_records_fail(time, value, message):
    print(f"measuring a bad record ({message})")
    with pytest.raises(ValueError, match=message):
        measured(time, value)


def test_record_ending_before_the_stop_time_fails():
    print("a record of 20 ns against a stop time of 30 ns")
    time, value = oscillator(4.9e9, 20e-9)
    measured(time, value, stop_s=20e-9)
    with pytest.raises(ValueError, match="before the stop time"):
        measured(time, value, stop_s=30e-9)

# ---------------------------------------------------------------------------
# measure.py: amplitude, THD and settling figures of the benches
# ---------------------------------------------------------------------------
"""Figures of the channel benches, read from ngspice wrdata files.

Every amplitude is half the peak-to-peak of a signal in one whole cycle, so a
DC offset never enters it. A bench deck writes its waveforms with wrdata into
its run folder; `python3 -m kosvane.measure BENCH` reads them there (the
folder is $SIGNOFF_DIR, or --dir) and prints each figure as `name = number`.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 20e3
SAMPLES_PER_CYCLE = 512
WINDOW_CYCLES = 10
THD_CYCLES = 20
RIPPLE_WINDOW = 1e-3
STEP_DB_MAX = 2.5
RECOVERY_BAND = 0.005
RECOVERY_STEP = (50, 40)
FINAL_DRIFT = 0.01
REGULATED_BAND = (0.135, 0.165)
BAND_FREQUENCIES = {"10k": 10e3, "50k": 50e3}
BAND_LEVELS = (40, 120, 400)
BAND_REFERENCE = ("20k", 20e3, 120)
# supply_ripple.sp: label, ripple frequency, measured window (the clean one first)
RIPPLE_PEAK = 0.05
RIPPLE_WINDOWS = (("clean", 0.0, 2.5e-3, 3.5e-3), ("100k", 100e3, 3.7e-3, 4.0e-3),
                  ("10k", 10e3, 4.4e-3, 5.0e-3), ("1k", 1e3, 6.0e-3, 7.0e-3),
                  ("100", 100.0, 8.5e-3, 18.5e-3))
RESET_QUIET_AFTER = 0.5e-3
# ripple_carrier.sp: clean window, and the window with 19 kHz on vdd
CARRIER_RIPPLE = (19e3, (3.0e-3, 4.0e-3), (5.0e-3, 7.0e-3))
# supply_dip.sp: event, start of the disturbance, end of its segment, lowest vdd allowed
DIP_EVENTS = (("ramp", 0.0, 5.0e-3, (0.0, 0.05)), ("dip_zero", 5.0e-3, 9.2e-3, (0.0, 0.05)),
              ("dip_low", 9.2e-3, 13.3e-3, (1.15, 1.25)), ("ramp_slow", 13.3e-3, 27.5e-3, (0.0, 0.05)))
LOGIC_VALID = 0.9
# reset_trip.sp: ramps of vdd, each with one trip of the given direction (True: rising)
TRIP_RAMPS = ((0.0, 6e-3, True), (6e-3, 12e-3, False), (12e-3, 17e-3, True))


class MeasureError(ValueError):
    """A waveform file or a signal that cannot give the figure asked for."""


# ---------------------------------------------------------------- reading
def read_wrdata(path, names):
    """Read an ngspice wrdata file holding one (x, y) column pair per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    columns = 2 * len(names)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {text[:60]}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    time = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: column {names[index]} has another time axis")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    data = {"t": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


# ---------------------------------------------------------------- per-cycle figures
def _check_span(time, start, stop):
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")


def _whole_cycles(time, frequency, start, stop):
    """Period and number of whole cycles from start to stop, all inside the data."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s holds no whole cycle")
    _check_span(time, start, start + count * period)
    return period, count


def cycle_amplitudes(time, value, frequency, start, stop):
    """Half the peak-to-peak in each whole cycle from start to stop.

    Returns the cycle centres and the amplitudes.
    """
    period, count = _whole_cycles(time, frequency, start, stop)
    centres = []
    amplitudes = []
    for cycle in range(count):
        begin = start + cycle * period
        grid = begin + np.arange(SAMPLES_PER_CYCLE + 1) * period / SAMPLES_PER_CYCLE
        inner = time[(time > begin) & (time < begin + period)]
        points = np.concatenate([grid, inner])
        samples = np.interp(points, time, value)
        centres.append(begin + period / 2)
        amplitudes.append((samples.max() - samples.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def amplitude(time, value, frequency, start, stop):
    """Mean per-cycle amplitude over the whole cycles from start to stop."""
    return float(np.mean(cycle_amplitudes(time, value, frequency, start, stop)[1]))


def carrier_amplitudes(time, value, frequency, start, stop):
    """Amplitude of the carrier in each whole cycle, by a one-cycle Fourier sum.

    A tone at a whole multiple of the carrier leaves it unchanged, so an added
    supply tone at 100 kHz is not read as an envelope change.
    """
    period, count = _whole_cycles(time, frequency, start, stop)
    amplitudes = []
    for cycle in range(count):
        grid = start + cycle * period + np.arange(SAMPLES_PER_CYCLE) * period / SAMPLES_PER_CYCLE
        samples = np.interp(grid, time, value)
        amplitudes.append(abs(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))))
    return np.array(amplitudes)


def tone_amplitude(time, value, frequency, start, stop, points=20000):
    """Peak amplitude of one tone over the window, which should hold whole periods of it."""
    _check_span(time, start, stop)
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, value)
    return float(abs(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))))


def logic_edges(time, value, supply, start, stop):
    """Levels and edges of a logic signal read at half the supply, where the supply is above LOGIC_VALID.

    Returns the first and last level and the number of changes between valid samples.
    """
    inside = (time >= start) & (time <= stop) & (supply >= LOGIC_VALID)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no valid logic level from {start:.6g} to {stop:.6g} s")
    high = value[inside] > supply[inside] / 2
    return bool(high[0]), bool(high[-1]), int(np.count_nonzero(np.diff(high.astype(int)))), bool(high.any())


def thd_dbc(time, value, frequency, start, cycles, harmonics=range(2, 10)):
    """THD in dBc of the harmonics given, over whole cycles from start."""
    period = 1.0 / frequency
    stop = start + cycles * period
    _check_span(time, start, stop)
    count = cycles * SAMPLES_PER_CYCLE
    grid = start + np.arange(count) * period / SAMPLES_PER_CYCLE
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(spectrum[harmonic * cycles] ** 2 for harmonic in harmonics)
    if power <= 0:
        return -300.0
    return float(10 * math.log10(power / fundamental ** 2))


# ---------------------------------------------------------------- envelope figures
def settling_time(centres, amplitudes, step_time, final, band=0.1):
    """Time from the step to the last exit from the band about final."""
    after = centres > step_time
    if not np.any(after):
        raise MeasureError("no cycle after the step")
    times = centres[after]
    values = amplitudes[after]
    outside = np.abs(values - final) > band * abs(final)
    if not np.any(outside):
        return 0.0
    if outside[-1]:
        raise MeasureError("the envelope has not settled inside the band")
    last = int(np.nonzero(outside)[0][-1])
    edge = final + band * abs(final) * np.sign(values[last] - final)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(max(crossing - step_time, 0.0))


def overshoot_pct(centres, amplitudes, step_time, final):
    """Recovery past final, as a percentage of the first excursion after a step."""
    after = centres > step_time
    values = amplitudes[after]
    if len(values) < 2:
        raise MeasureError("too few cycles after the step")
    deviation = values - final
    peak = int(np.argmax(np.abs(deviation)))
    excursion = deviation[peak]
    if excursion == 0:
        raise MeasureError("the step moved nothing")
    past = -np.sign(excursion) * deviation[peak:]
    return float(max(past.max(), 0.0) / abs(excursion) * 100)


def ripple_pct(amplitudes):
    """Envelope peak-to-peak as a percentage of its mean."""
    if len(amplitudes) < 2:
        raise MeasureError("too few cycles for a ripple")
    return float((amplitudes.max() - amplitudes.min()) / amplitudes.mean() * 100)


def worst_db(values, reference):
    """Largest absolute deviation in dB of values from reference."""
    if reference <= 0 or min(values) <= 0:
        raise MeasureError("amplitudes must be positive")
    return float(max(abs(20 * math.log10(value / reference)) for value in values))


def ratio(first, second):
    """Longer over shorter of two positive times."""
    if first <= 0 or second <= 0:
        raise MeasureError("times must be positive")
    return float(max(first, second) / min(first, second))


# ---------------------------------------------------------------- level schedule
def segments(time, level):
    """Runs of constant drive level: (start, stop, level in nA)."""
    edges = np.nonzero(np.abs(np.diff(level)) > 1e-3 * max(np.abs(level).max(), 1e-30))[0]
    bounds = [0] + [edge + 1 for edge in edges] + [len(level) - 1]
    runs = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if end - begin < 2:
            continue
        start, stop = time[begin], time[end]
        runs.append((float(start), float(stop), float(round(np.median(level[begin:end]), 3))))
    merged = []
    for run in runs:
        if merged and abs(merged[-1][2] - run[2]) < 1e-3:
            merged[-1] = (merged[-1][0], run[1], run[2])
        else:
            merged.append(run)
    if not merged:
        raise MeasureError("no drive level found")
    return merged


def _window(stop, frequency, cycles=WINDOW_CYCLES):
    return stop - cycles / frequency, stop


def _level(runs, wanted):
    found = [run for run in runs if abs(run[2] - wanted) < 0.01 * wanted]
    if not found:
        raise MeasureError(f"no {wanted:g} nA level in the run")
    return found[-1]


# ---------------------------------------------------------------- benches
def bench_loop(folder, frequency):
    data = read_wrdata(folder / "loop.txt", ["vout", "level", "power"])
    runs = segments(data["t"], data["level"])
    amplitudes = {}
    power = {}
    offset = None
    for start, stop, level in runs:
        begin, end = _window(stop, frequency)
        amplitudes[level] = amplitude(data["t"], data["vout"], frequency, begin, end)
        grid = np.linspace(begin, end, 2000)
        power[level] = float(np.mean(np.interp(grid, data["t"], data["power"])))
        if abs(level - 120) < 1.2:
            offset = float(np.mean(np.interp(grid, data["t"], data["vout"])))
    reference = _level(runs, 120)[2]
    figures = {
        "out_120_mv": amplitudes[reference] * 1e3,
        "reg_err_db": worst_db(list(amplitudes.values()), amplitudes[reference]),
        "power_uw": max(power[_level(runs, 40)[2]], power[_level(runs, 400)[2]]) * 1e6,
        "offset_mv": offset * 1e3,
    }
    for level in sorted(amplitudes):
        figures[f"out_{level:g}na_mv"] = amplitudes[level] * 1e3
    return figures


def _thd_figures(folder, name, levels, frequency):
    data = read_wrdata(folder / name, ["vout", "level"])
    runs = segments(data["t"], data["level"])
    figures = {}
    for wanted in levels:
        stop = _level(runs, wanted)[1]
        start = stop - THD_CYCLES / frequency
        figures[f"thd_{wanted}_dbc"] = thd_dbc(data["t"], data["vout"], frequency, start, THD_CYCLES)
        figures[f"amp_{wanted}_mv"] = amplitude(data["t"], data["vout"], frequency, start, stop) * 1e3
    return figures


def bench_thd(folder, frequency):
    return _thd_figures(folder, "thd.txt", (40, 400), frequency)


def _is_level(level, wanted):
    return abs(level - wanted) <= 0.01 * wanted + 1e-6


def _settling_from(data, frequency, start, stop):
    """Settling time from start to the last exit from the band about the final amplitude."""
    centres, values = cycle_amplitudes(data["t"], data["vout"], frequency, start, stop)
    if len(values) < 2 * WINDOW_CYCLES:
        raise MeasureError(f"{len(values)} cycles after {start:.6g} s, too few to settle")
    final = float(np.mean(values[-WINDOW_CYCLES:]))
    before = float(np.mean(values[-2 * WINDOW_CYCLES:-WINDOW_CYCLES]))
    if abs(final - before) > FINAL_DRIFT * abs(final):
        raise MeasureError(f"the envelope still moves at {stop:.6g} s "
                           f"({before * 1e3:.4g} then {final * 1e3:.4g} mV)")
    return settling_time(centres, values, start, final), final


def _regulated(final, what):
    """A recovery is timed only to a regulated output; a flat envelope at the gain floor is none."""
    low, high = REGULATED_BAND
    if not low <= final <= high:
        raise MeasureError(f"{what}: the output ends at {final * 1e3:.4g} mV, "
                           f"outside the regulated band {low * 1e3:g} to {high * 1e3:g} mV")
    return final


def _step_settling(data, runs, frequency, old, new):
    for index in range(1, len(runs)):
        if _is_level(runs[index - 1][2], old) and _is_level(runs[index][2], new):
            settled, final = _settling_from(data, frequency, runs[index][0], runs[index][1])
            _regulated(final, f"step from {old:g} to {new:g} nA")
            return settled
    raise MeasureError(f"no step from {old:g} to {new:g} nA in the run")


def bench_settle(folder, frequency):
    data = read_wrdata(folder / "settle.txt", ["vout", "level"])
    runs = segments(data["t"], data["level"])
    high = _step_settling(data, runs, frequency, 400, 200)
    low = _step_settling(data, runs, frequency, 80, 40)
    return {"t_high_ms": high * 1e3, "t_low_ms": low * 1e3, "ratio": ratio(high, low)}


def bench_recovery_input(folder, frequency):
    data = read_wrdata(folder / "recovery_input.txt", ["vout", "level"])
    runs = segments(data["t"], data["level"])
    return {"t_no_input_ms": _step_settling(data, runs, frequency, 0, 40) * 1e3}


def bench_recovery_up20(folder, frequency):
    data = read_wrdata(folder / "recovery_up20.txt", ["vout", "level"])
    runs = segments(data["t"], data["level"])
    return {"t_up20_ms": _step_settling(data, runs, frequency, 40, 400) * 1e3}


def bench_recovery_up6(folder, frequency):
    data = read_wrdata(folder / "recovery_up6.txt", ["vout", "level"])
    runs = segments(data["t"], data["level"])
    return {"t_up_high_ms": _step_settling(data, runs, frequency, 200, 400) * 1e3,
            "t_up_low_ms": _step_settling(data, runs, frequency, 40, 80) * 1e3}


def bench_mismatch(folder, frequency):
    data = read_wrdata(folder / "mismatch.txt", ["vout", "level"])
    runs = segments(data["t"], data["level"])
    begin, end = _window(_level(runs, 120)[1], frequency)
    figures = {"out_mv": amplitude(data["t"], data["vout"], frequency, begin, end) * 1e3}
    figures |= _thd_figures(folder, "mismatch.txt", (400, 40), frequency)
    # change of the amplitude between the halves of each THD window
    for wanted in (400, 40):
        stop = _level(runs, wanted)[1]
        start = stop - THD_CYCLES / frequency
        middle = (start + stop) / 2
        first = amplitude(data["t"], data["vout"], frequency, start, middle)
        second = amplitude(data["t"], data["vout"], frequency, middle, stop)
        figures[f"settle_{wanted}_pct"] = abs(second / first - 1) * 100
    return figures


def bench_loop_stability(folder, frequency):
    data = read_wrdata(folder / "loop_stability.txt", ["vout", "level"])
    runs = segments(data["t"], data["level"])
    overshoots = []
    ripples = []
    recoveries = []
    for index, (start, stop, level) in enumerate(runs):
        centres, values = cycle_amplitudes(data["t"], data["vout"], frequency, start, stop)
        tail = centres > stop - RIPPLE_WINDOW
        ripples.append(ripple_pct(values[tail]))
        if index == 0:
            continue
        previous = runs[index - 1][2]
        if abs(20 * math.log10(level / previous)) > STEP_DB_MAX:
            continue
        final = float(np.mean(values[-WINDOW_CYCLES:]))
        overshoots.append(overshoot_pct(centres, values, start, final))
        if (previous, level) == RECOVERY_STEP:
            recoveries.append(settling_time(centres, values, start, final, RECOVERY_BAND))
    if not overshoots:
        raise MeasureError("no 2 dB step in the run")
    if len(recoveries) != 1:
        raise MeasureError(f"{len(recoveries)} steps from {RECOVERY_STEP[0]} to {RECOVERY_STEP[1]} nA, expected one")
    # the step at the top of the gain range, where the loop is slowest
    return {"overshoot_pct": max(overshoots), "ripple_pct": max(ripples),
            "recovery_40na_ms": recoveries[0] * 1e3}


def bench_drift(folder, frequency):
    amplitudes = {}
    for label in ("m40", "27", "105"):
        data = read_wrdata(folder / f"drift_{label}.txt", ["vout", "level"])
        runs = segments(data["t"], data["level"])
        begin, end = _window(_level(runs, 120)[1], frequency)
        amplitudes[label] = amplitude(data["t"], data["vout"], frequency, begin, end)
    reference = amplitudes["27"]
    drift = max(abs(value / reference - 1) for value in amplitudes.values()) * 100
    return {"drift_pct": drift, "out_m40_mv": amplitudes["m40"] * 1e3,
            "out_27_mv": reference * 1e3, "out_105_mv": amplitudes["105"] * 1e3}


def _check_frequency(data, frequency, start, stop):
    """Two zero crossings a cycle, so that a run left at another frequency is refused."""
    inside = (data["t"] >= start) & (data["t"] <= stop)
    value = data["vout"][inside]
    signs = np.sign(value - value.mean())
    signs = signs[signs != 0]
    crossings = int(np.count_nonzero(np.diff(signs)))
    expected = 2 * (stop - start) * frequency
    if abs(crossings - expected) > 2:
        raise MeasureError(f"{crossings} zero crossings from {start:.6g} to {stop:.6g} s, "
                           f"expected {expected:.0f} at {frequency:g} Hz")


def _band_amplitudes(folder, label, frequency, levels):
    """Settled, regulated amplitude of each level of one band run."""
    name = f"band_{label}.txt"
    data = read_wrdata(folder / name, ["vout", "level"])
    runs = segments(data["t"], data["level"])
    amplitudes = {}
    for wanted in levels:
        try:
            start, stop, _ = _level(runs, wanted)
            _, final = _settling_from(data, frequency, start, stop)
            _regulated(final, f"{wanted:g} nA")
            _check_frequency(data, frequency, *_window(stop, frequency))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        amplitudes[f"out_{label}_{wanted:g}na_mv"] = final
    return amplitudes


def bench_band(folder, frequency):
    """The run's frequencies are those of the file names, not the frequency given."""
    reference_label, reference_frequency, reference_level = BAND_REFERENCE
    reference = _band_amplitudes(folder, reference_label, reference_frequency, [reference_level])
    [reference_value] = reference.values()
    amplitudes = {}
    for label, band_frequency in BAND_FREQUENCIES.items():
        amplitudes.update(_band_amplitudes(folder, label, band_frequency, BAND_LEVELS))
    figures = {"band_err_db": worst_db(list(amplitudes.values()), reference_value)}
    for name, value in {**amplitudes, **reference}.items():
        figures[name] = value * 1e3
    return figures


def bench_supply_ripple(folder, frequency):
    data = read_wrdata(folder / "supply_ripple.txt", ["vout", "supply", "reset"])
    time, vout, supply = data["t"], data["vout"], data["supply"]
    figures = {}
    clean = None
    means, envelopes = [], []
    for label, ripple, start, stop in RIPPLE_WINDOWS:
        values = carrier_amplitudes(time, vout, frequency, start, stop)
        mean = float(values.mean())
        if ripple == 0:
            clean = _regulated(mean, "clean supply")
            figures["out_clean_mv"] = mean * 1e3
            continue
        found = tone_amplitude(time, supply, ripple, start, stop)
        if abs(found - RIPPLE_PEAK) > 0.1 * RIPPLE_PEAK:
            raise MeasureError(f"{label}: {found * 1e3:.3g} mV of ripple on the supply, "
                               f"expected {RIPPLE_PEAK * 1e3:g} mV at {ripple:g} Hz")
        means.append(abs(mean / clean - 1) * 100)
        envelopes.append((values.max() - values.min()) / clean * 100)
        figures[f"mean_err_{label}_pct"] = means[-1]
        figures[f"envelope_{label}_pct"] = envelopes[-1]
        figures[f"tone_{label}_mv"] = tone_amplitude(time, vout, ripple, start, stop) * 1e3
    _, last, edges, _ = logic_edges(time, data["reset"], supply, RESET_QUIET_AFTER, time[-1])
    figures["mean_err_pct"] = max(means)
    figures["envelope_pct"] = max(envelopes)
    figures["reset_edges"] = edges + (1 if last else 0)
    return figures


def bench_ripple_carrier(folder, frequency):
    data = read_wrdata(folder / "ripple_carrier.txt", ["vout", "supply"])
    ripple, clean_window, window = CARRIER_RIPPLE
    clean = _regulated(float(carrier_amplitudes(data["t"], data["vout"], frequency, *clean_window).mean()),
                       "clean supply")
    found = tone_amplitude(data["t"], data["supply"], ripple, *window, points=40000)
    if abs(found - RIPPLE_PEAK) > 0.1 * RIPPLE_PEAK:
        raise MeasureError(f"{found * 1e3:.3g} mV of {ripple:g} Hz on the supply, expected {RIPPLE_PEAK * 1e3:g} mV")
    values = carrier_amplitudes(data["t"], data["vout"], frequency, *window)
    return {"out_clean_mv": clean * 1e3, "mean_err_pct": abs(values.mean() / clean - 1) * 100,
            "envelope_pct": (values.max() - values.min()) / clean * 100}


def _dip_return(time, supply, start, stop, depth):
    """End of the disturbance: vdd back within 1 mV of its final value after its lowest point."""
    nominal = float(supply[-1])
    inside = (time >= start) & (time <= stop)
    lowest = int(np.argmin(np.where(inside, supply, np.inf)))
    low, high = depth
    if not low <= supply[lowest] <= high:
        raise MeasureError(f"vdd falls to {supply[lowest]:.3g} V after {start:.6g} s, "
                           f"expected {low:g} to {high:g} V")
    back = np.nonzero((time > time[lowest]) & (supply >= nominal - 1e-3))[0]
    if not len(back) or time[back[0]] > stop:
        raise MeasureError(f"vdd does not return after {start:.6g} s")
    return float(time[back[0]])


def bench_supply_dip(folder, frequency):
    data = read_wrdata(folder / "supply_dip.txt", ["vout", "supply", "reset"])
    time, supply = data["t"], data["supply"]
    figures = {}
    extra = 0
    missed = 0
    for name, start, stop, depth in DIP_EVENTS:
        back = _dip_return(time, supply, start, stop, depth)
        settled, final = _settling_from(data, frequency, back, stop)
        _regulated(final, name)
        figures[f"t_{name}_ms"] = settled * 1e3
        first, last, edges, asserted = logic_edges(time, data["reset"], supply, start, stop)
        if not asserted:
            missed += 1
        expected = 1 if first else 2
        extra += abs(edges - expected) + (1 if last else 0)
    figures["reset_missed"] = missed
    figures["reset_extra_edges"] = extra
    return figures


def bench_reset_trip(folder, frequency):
    """Trips of the supply-good detector on the slow up, down and up ramp of reset_trip.sp."""
    data = read_wrdata(folder / "reset_trip.txt", ["supply", "reset", "good", "current"])
    time, supply, good = data["t"], data["supply"], data["good"]
    valid = supply >= LOGIC_VALID
    high = good > supply / 2
    edges = np.nonzero(valid[1:] & valid[:-1] & (high[1:] != high[:-1]))[0]
    trips = []
    for start, stop, rising in TRIP_RAMPS:
        found = [index for index in edges if start <= time[index] < stop and high[index + 1] == rising]
        if not found:
            raise MeasureError(f"no {'rising' if rising else 'falling'} trip from {start:.6g} to {stop:.6g} s")
        trips.append(float(supply[found[0]]))
    released = np.nonzero(valid[1:] & (data["reset"][1:] < supply[1:] / 2)
                          & (data["reset"][:-1] >= supply[:-1] / 2))[0]
    if not len(released):
        raise MeasureError("reset never falls")
    running = (time > time[edges[0]] + 0.2e-3) & (time < TRIP_RAMPS[1][0]) & (supply >= supply.max() - 0.02)
    if np.count_nonzero(running) < 2:
        raise MeasureError("no running window at the full supply")
    return {"trip_v": trips[0], "trip_fall_v": trips[1], "trip_again_v": trips[2],
            "hysteresis_mv": (min(trips[0], trips[2]) - trips[1]) * 1e3,
            "good_extra_edges": len(edges) - len(TRIP_RAMPS),
            "release_v": float(supply[released[0] + 1]),
            "supply_good_ua": float(np.max(np.abs(data["current"][running]))) * 1e6}


BENCHES = {
    "loop": bench_loop,
    "thd": bench_thd,
    "settle": bench_settle,
    "mismatch": bench_mismatch,
    "loop_stability": bench_loop_stability,
    "drift": bench_drift,
    "recovery_input": bench_recovery_input,
    "recovery_up20": bench_recovery_up20,
    "recovery_up6": bench_recovery_up6,
    "band": bench_band,
    "supply_ripple": bench_supply_ripple,
    "supply_dip": bench_supply_dip,
    "reset_trip": bench_reset_trip,
    "ripple_carrier": bench_ripple_carrier,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a channel bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](Path(args.dir), args.frequency)
    except MeasureError as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

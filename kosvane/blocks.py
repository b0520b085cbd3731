# ---------------------------------------------------------------------------
# blocks.py: block runs in ngspice and the model parameters they give
# ---------------------------------------------------------------------------
"""Block runs for the model, one deck a block under benches/model/.

Each deck includes `header.spice` and `cells.spice`; a run copies it into its
folder with those two lines pointing at the corner's header and netlist, runs
ngspice there, and reads what the deck wrote. Every reader raises
BlockError on a missing, garbled or unsettled result.
"""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from kosvane import measure, model
from kosvane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
VSET = 0.075
DETECTOR_REFERENCE_AMPLITUDE = 0.154
# ipwl sink of each outamp setting (benches/model/outamp.sp)
OUTAMP_SINKS = (0.7e-6, 2.5e-6, 6.5e-6)
# frequency and source amplitude of each detector run (benches/model/detector.sp)
DETECTOR_RUNS = ((20e3, 0.140), (20e3, 0.156), (20e3, 0.172), (10e3, 0.156), (50e3, 0.156))
SETTLED = 1e-3
# a step of the ipwl sink that moves ipwl by less than this has met the VGA's limit
LIMIT_STEP = 1e-3
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find include|undefined parameter|no such variable|"
                    r"can't evaluate|wrong format", re.I | re.M)


class BlockError(ValueError):
    """A block run that failed or wrote results that cannot be read."""


# ---------------------------------------------------------------- running decks
@dataclass(frozen=True)
class Corner:
    header: Path
    netlist: Path
    folder: Path


def deck_text(name, corner):
    source = DECKS / f"{name}.sp"
    if not source.is_file():
        raise BlockError(f"{source}: no such deck")
    lines = source.read_text().splitlines()
    found = {"header": False, "cells": False}
    for index, line in enumerate(lines):
        if line.strip() == ".include header.spice":
            lines[index] = f'.include "{corner.header}"'
            found["header"] = True
        elif line.strip() == ".include cells.spice":
            lines[index] = f'.include "{corner.netlist}"'
            found["cells"] = True
    missing = [key for key, value in found.items() if not value]
    if missing:
        raise BlockError(f"{source}: no .include line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def start(name, corner):
    """Start one deck in the corner's folder; returns the process and its log path."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    deck = corner.folder / f"{name}.sp"
    deck.write_text(deck_text(name, corner))
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
    return process, log


def finish(name, process, log):
    """Wait for a deck and return its log, or raise BlockError if it failed."""
    code = process.wait()
    text = Path(log).read_text(errors="replace")
    errors = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if code != 0 or errors:
        raise BlockError(f"{name}: ngspice exit {code}; {errors[:3]}")
    return text


def run(name, corner):
    process, log = start(name, corner)
    return finish(name, process, log)


# ---------------------------------------------------------------- readers
def _table(path, names):
    try:
        return measure.read_wrdata(path, names)
    except MeasureError as error:
        raise BlockError(str(error)) from None


def _echoed(path, key, count):
    """Numbers of the lines of a deck's own file that start with `key`, each with `count` of them."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise BlockError(f"no file {Path(path).name}") from None
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BlockError(f"not a number in: {line.strip()[:80]}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise BlockError(f"expected {count} numbers in: {line.strip()[:80]}")
        rows.append(values)
    if not rows:
        raise BlockError(f"no '{key}' line in {Path(path).name}")
    return np.array(rows)


def _cycles(data, name, frequency, cycles):
    """Per-cycle amplitude of the last `cycles` whole cycles and of the cycles before them."""
    stop = data["t"][-1]
    period = 1 / frequency
    try:
        _, last = measure.cycle_amplitudes(data["t"], data[name], frequency, stop - cycles * period, stop)
        _, before = measure.cycle_amplitudes(data["t"], data[name], frequency,
                                             stop - 2 * cycles * period, stop - cycles * period)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    return float(last.mean()), float(before.mean())


def _settled(label, last, before, tolerance=SETTLED):
    if abs(last - before) > tolerance * abs(last):
        raise BlockError(f"{label} still moves: {before:.6g} then {last:.6g}")
    return last


def read_pwl(folder):
    data = _table(Path(folder) / "pwl.txt", ["control", "output"])
    return model.fit_pwl(data["control"], data["output"])


def read_vga(folder):
    rows = _echoed(Path(folder) / "vga_gain.txt", "gain", 4)
    # past the VGA's ipwl limit the sink asks for more and no more flows; the table ends there
    rising = np.concatenate([[True], rows[1:, 0] > rows[:-1, 0] * (1 + LIMIT_STEP)])
    end = len(rows) if rising.all() else int(np.argmin(rising))
    if end < 5:
        raise BlockError("VGA: ipwl does not rise along the sweep")
    current = rows[:end, 0]
    gains = rows[:end, 1:4].T
    if np.any(gains <= 0):
        raise BlockError("VGA: a gain is not positive")
    currents, inputs, outputs = [], [], []
    for index in range(5):
        data = _table(Path(folder) / f"vga_dc_{index}.txt", ["output", "ipwl"])
        currents.append(float(np.mean(data["ipwl"])))
        inputs.append(data["t"])
        outputs.append(data["output"] - np.interp(0.0, data["t"], data["output"]))
    wide = _table(Path(folder) / "vga_wide.txt", ["response"])
    if np.any(wide["response"] <= 0):
        raise BlockError("VGA: a gain of the wide .ac is not positive")
    return model.Vga(current, (10e3, 20e3, 50e3), gains, tuple(currents), tuple(inputs), tuple(outputs),
                     wide["t"], wide["response"])


def read_outamp(folder):
    gains, shares, thirds = [], [], []
    for index in range(len(OUTAMP_SINKS)):
        data = _table(Path(folder) / f"outamp_{index}.txt", ["vga", "positive", "output"])
        vga = _cycles(data, "vga", 20e3, 5)
        output = _cycles(data, "output", 20e3, 5)
        positive = _cycles(data, "positive", 20e3, 5)
        # the VGA output still creeps after enable; its ratios have settled
        gain = _settled(f"outamp run {index}, gain", output[0] / vga[0], output[1] / vga[1])
        share = _settled(f"outamp run {index}, outp share", positive[0] / output[0], positive[1] / output[1])
        gains.append(gain)
        shares.append(share)
        thirds.append(_third_order(data, 20e3, 5))
    return model.Outamp(OUTAMP_SINKS, tuple(gains), tuple(shares), tuple(thirds))


def _third_order(data, frequency, cycles):
    """third of output = c (x + third x^3), x the VGA output, over the last cycles.

    Only odd terms are fitted. In this run outamp's gates come out of reset
    off balance, as the VGA output settles from enable with ipwl already set,
    and the output carries a second harmonic near -40 dBc that the channel
    does not show.
    """
    window = data["t"] >= data["t"][-1] - cycles / frequency
    inputs = data["vga"][window] - data["vga"][window].mean()
    outputs = data["output"][window] - data["output"][window].mean()
    (first, third), *_ = np.linalg.lstsq(np.column_stack([inputs, inputs ** 3]), outputs, rcond=None)
    if first <= 0:
        raise BlockError("outamp: no gain in the fitted transfer")
    return float(third / first)


def _fit_network(frequency, ratio):
    """Differential divider and corner of the input networks, from |(sensep - sensen) / (inp - inn)|."""
    def residual(logs):
        divider, corner = np.exp(logs)
        shape = (frequency / corner) / np.hypot(1.0, frequency / corner)
        return np.log(divider * shape) - np.log(ratio)

    fit = optimize.least_squares(residual, np.log([0.5, 1e3]))
    divider, corner = np.exp(fit.x)
    return float(divider), float(corner), float(np.max(np.abs(residual(fit.x))))


def read_detector(folder):
    folder = Path(folder)
    network = _table(folder / "detector_ac.txt", ["ratio", "phase"])
    if np.any(network["ratio"] <= 0):
        raise BlockError("detector: input network ratio not positive")
    divider, corner, _ = _fit_network(network["t"], network["ratio"])
    runs = []
    for index, (frequency, _) in enumerate(DETECTOR_RUNS):
        data = _table(folder / f"detector_{index}.txt", ["input", "hold"])
        amplitude = _settled(f"detector run {index}, input", *_cycles(data, "input", frequency, 10))
        period = 1 / frequency
        stop = data["t"][-1]
        held = []
        for begin in (stop - 20 * period, stop - 10 * period):
            inside = (data["t"] >= begin) & (data["t"] <= begin + 10 * period)
            if np.count_nonzero(inside) < 100:
                raise BlockError(f"detector run {index}: too few points")
            held.append(float(np.mean(data["hold"][inside])))
        _settled(f"detector run {index}, held mean", held[1], held[0])
        inside = data["t"] >= stop - 10 * period
        hold = data["hold"][inside]
        # peak and trough of each of the last ten cycles
        peaks, troughs = [], []
        for cycle in range(10):
            begin = stop - (10 - cycle) * period
            window = (data["t"] >= begin) & (data["t"] < begin + period)
            peaks.append(data["hold"][window].max())
            troughs.append(data["hold"][window].min())
        peak, trough, mean = float(np.mean(peaks)), float(np.mean(troughs)), float(np.mean(hold))
        if not trough < mean < peak:
            raise BlockError(f"detector run {index}: held level has no droop ripple")
        runs.append((frequency, amplitude, peak, trough, mean))
    reference = [run for run in runs if run[0] == 20e3]
    droop_rate = float(np.mean([(peak - trough) * frequency for frequency, _, peak, trough, _ in reference]))
    draft = model.Detector(divider, corner, droop_rate, (20e3,), (0.0,), (0.0,))
    offsets = [(frequency, amplitude, draft.network(frequency) * amplitude - peak, peak - mean)
               for frequency, amplitude, peak, _, mean in runs]
    at_reference = np.array([(amplitude, offset) for frequency, amplitude, offset, _ in offsets
                             if frequency == 20e3])
    slope, _ = np.polyfit(at_reference[:, 0], at_reference[:, 1], 1)
    by_frequency = {}
    for frequency, amplitude, offset, below in offsets:
        shifted = offset - slope * (amplitude - DETECTOR_REFERENCE_AMPLITUDE)
        by_frequency.setdefault(frequency, []).append((shifted, below))
    frequencies = tuple(sorted(by_frequency))
    values = tuple(float(np.mean([value for value, _ in by_frequency[key]])) for key in frequencies)
    below = tuple(float(np.mean([value for _, value in by_frequency[key]])) for key in frequencies)
    return model.Detector(divider, corner, droop_rate, frequencies, values, below,
                          float(slope), DETECTOR_REFERENCE_AMPLITUDE)


def read_tia(folder):
    folder = Path(folder)
    response = _table(folder / "tia_ac.txt", ["magnitude", "phase"])
    noise = _table(folder / "tia_noise.txt", ["density"])
    if np.any(noise["density"] < 0):
        raise BlockError("TIA: negative noise density")
    if np.any(response["magnitude"] <= 0):
        raise BlockError("TIA: a transimpedance is not positive")
    return model.Tia(response["t"], response["magnitude"], noise["t"], noise["density"])


def read_erramp(folder):
    data = _table(Path(folder) / "erramp_dc.txt", ["control", "integrator"])
    hold, control, integrator = data["t"], data["control"], data["integrator"]
    echoed = _echoed(Path(folder) / "erramp_point.txt", "erramp", 3)[-1]
    hold_mid, control_mid, gm_over_cl = echoed
    if abs(control_mid - 5e-6) > 0.05e-6 or gm_over_cl <= 0:
        raise BlockError(f"erramp: operating point at {control_mid * 1e6:.4g} uA, gm/CL {gm_over_cl:.4g}")
    order = np.argsort(control)
    if not control.min() < 5e-6 < control.max():
        raise BlockError("erramp: the sweep does not cross 5 uA")
    index = int(np.argmin(np.abs(control - 5e-6)))
    low, high = max(index - 2, 0), min(index + 2, len(hold) - 1)
    dc_gain = -(integrator[high] - integrator[low]) / (hold[high] - hold[low])
    span = (control >= 1e-6) & (control <= 12e-6)
    if np.count_nonzero(span) < 5 or dc_gain <= 0:
        raise BlockError("erramp: too few points in the control range or no gain")
    resistance = float(np.polyfit(control[span], integrator[span], 1)[0])
    offset = float(np.interp(5e-6, control[order], hold[order])) - VSET
    return model.Erramp(offset, float(dc_gain), resistance, float(gm_over_cl))


# ---------------------------------------------------------------- all blocks
def build(corner):
    """Run every block deck at the corner and return the channel model and its fit errors."""
    pwl, pwl_error = read_pwl(_ran("pwl", corner))
    run("vga", corner)
    vga = read_vga(corner.folder)
    run("outamp", corner)
    outamp = read_outamp(corner.folder)
    run("detector", corner)
    detector = read_detector(corner.folder)
    run("tia", corner)
    tia = read_tia(corner.folder)
    run("erramp", corner)
    erramp = read_erramp(corner.folder)
    channel = model.Channel(tia, pwl, vga, outamp, detector, erramp, VSET)
    return channel, {"pwl_fit_db": pwl_error}


def _ran(name, corner):
    run(name, corner)
    return corner.folder

# ---------------------------------------------------------------------------
# sweeps.py: full sweeps and error budget of the model
# ---------------------------------------------------------------------------
"""Sweeps too long for CI, run by `make model`.

    python3 -m kosvane.sweeps SWEEPS MISMATCH OUT.rst

The model bench with --record writes each corner's sweeps into its run
folder (sweeps.json); with --mismatch it prints the block offsets of one
mismatch sample. This module writes those records (record) and turns the
run folders into the results document (main). It exits 1 if a corner or a
sample is missing or failed.
"""

import argparse
import json
import math
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from kosvane import model

FREQUENCIES = (10e3, 12.5e3, 15e3, 20e3, 25e3, 30e3, 40e3, 50e3)
LEVELS = (40e-9, 60e-9, 80e-9, 120e-9, 160e-9, 200e-9, 280e-9, 400e-9)
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
SPECTRUM_LEVELS = (40e-9, 400e-9)
REFERENCE = (120e-9, 20e3)
MISMATCH_FIGURES = ("detector_offset_mv", "erramp_offset_mv")


# ---------------------------------------------------------------- records
def budget(channel):
    """Systematic terms of the regulated amplitude at 120 nA and 20 kHz, in percent.

    Each term is the change of amplitude when that one error is removed from
    the model, so the terms add to the whole departure from 2 vset to first order.
    """
    level, frequency = REFERENCE
    point = channel.regulate(level, frequency)
    detector, erramp = channel.detector, channel.erramp
    amplitude = point.amplitude
    terms = {
        "detector divider Cd / (Cd + 2 Cx + Cin) against 1/2": (0.5 / detector.divider - 1) * 100,
        "detector high-pass Rd Cd": (math.hypot(1, detector.corner / frequency) - 1) * 100,
        "detector droop, mean below peak": detector.mean_below_peak(frequency)
                                           / (detector.network(frequency) * amplitude) * 100,
        "detector offset and peak loss": detector.offset(frequency, amplitude)
                                         / (detector.network(frequency) * amplitude) * 100,
        "erramp offset": erramp.offset / channel.vset * 100,
        "erramp static error at 120 nA": -erramp.resistance * (point.control - erramp.reference_control)
                                         / erramp.dc_gain / channel.vset * 100,
    }
    return {"terms": terms, "amplitude_mv": point.amplitude * 1e3,
            "departure_pct": (point.amplitude / (2 * channel.vset) - 1) * 100}


def record(channel, path):
    """Write the sweeps of one corner as JSON."""
    grid = []
    for frequency in FREQUENCIES:
        row = []
        for level in LEVELS:
            point = channel.regulate(level, frequency)
            row.append({"mv": point.amplitude * 1e3, "ictrl_ua": point.control * 1e6,
                        "regulated": point.regulated})
        grid.append(row)
    spectra = {}
    for level in SPECTRUM_LEVELS:
        lines = channel.spectrum(level, 20e3)
        spectra[f"{level * 1e9:g}"] = [20 * math.log10(max(value, 1e-15)) for value in lines]
    thd = {f"{level * 1e9:g}": model.thd_dbc(channel.spectrum(level, 20e3)) for level in LEVELS}
    settle = {f"{level * 1e9:g}": channel.time_constant(level, 20e3) * 1e6 for level in LEVELS}
    control = np.linspace(0, 30e-6, 121)
    gain = [20 * math.log10(channel.chain(120e-9, 20e3, value)[0] / channel.chain(120e-9, 20e3, 0.0)[0])
            for value in control]
    law_error, law_span = model.line_fit_db(control[control <= 10e-6], np.array(gain)[control <= 10e-6])
    vga_db = [20 * math.log10(channel.vga.gain(float(channel.pwl.current(value)), 20e3)) for value in control]
    snr, jitter = channel.snr_and_jitter(40e-9, 20e3)
    noise, _ = channel.output_noise(40e-9, 20e3)
    data = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "frequencies": list(FREQUENCIES), "levels": list(LEVELS), "grid": grid,
        "spectra": spectra, "thd": thd, "tau_us": settle,
        "t_high_ms": channel.settling_time(400e-9, 200e-9, 20e3) * 1e3,
        "t_low_ms": channel.settling_time(80e-9, 40e-9, 20e3) * 1e3,
        "step_high_ms": channel.step_settling(400e-9, 200e-9, 20e3) * 1e3,
        "step_low_ms": channel.step_settling(80e-9, 40e-9, 20e3) * 1e3,
        "law": {"ictrl_ua": list(control * 1e6), "gain_db": gain, "vga_db": vga_db,
                "fit_err_db": law_error, "span_db": law_span},
        "pwl": {"floor_ua": channel.pwl.floor * 1e6,
                "breakpoints_ua": [value * 1e6 for value in channel.pwl.breakpoints],
                "slopes": list(channel.pwl.slopes)},
        "noise": {"rms_uv": noise * 1e6, "snr_db": snr, "jitter_ns": jitter * 1e9},
        "budget": budget(channel),
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# ---------------------------------------------------------------- reading runs
def figures(log):
    """The `name = number` lines of a bench or command log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"\s*(\w+) = (\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_sweeps(folder):
    records = {}
    for corner in CORNERS:
        path = Path(folder) / "spec" / "model_sweeps" / corner / "sweeps.json"
        if not path.is_file():
            raise SystemExit(f"sweeps: no record for {corner} ({path})")
        records[corner] = json.loads(path.read_text())
    return records


def read_mismatch(folder):
    samples = sorted((Path(folder) / "spec" / "model_mismatch").glob("tt_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 30:
        raise SystemExit(f"sweeps: {len(samples)} mismatch samples in {folder}, 30 expected")
    values = {name: [] for name in MISMATCH_FIGURES}
    for sample in samples:
        printed = figures(sample / "command.log")
        for name in MISMATCH_FIGURES:
            if name not in printed:
                raise SystemExit(f"sweeps: {sample.name} printed no {name}")
            values[name].append(printed[name])
    return values


def mismatch_sigma(values):
    """The mismatch bench's sigma at tt from a signoff run's values.csv."""
    path = Path(values)
    if not path.is_file():
        raise SystemExit(f"sweeps: no {path}; run `make test` first for the mismatch bench's sigma")
    for line in path.read_text().splitlines():
        fields = line.split(",")
        if fields[0] == "mismatch_sigma" and "tt" in line:
            return float(line.rsplit(",", 3)[1])
    raise SystemExit(f"sweeps: no mismatch_sigma row in {path}")


# ---------------------------------------------------------------- report
def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def report(records, run_name):
    lines = [
        ".. Generated by `make model` (python3 -m kosvane.sweeps); do not edit.",
        "",
        "Model sweeps",
        "============",
        "",
        f"These results come from the model built at each corner from its block runs ({run_name}).",
        "They are model figures, not transistor figures.",
        "",
    ]
    lines += ["1. Regulated amplitude", "----------------------", "",
              "The table gives the regulated differential amplitude in mV over frequency and input current.", ""]
    for corner, data in records.items():
        header = ["f (kHz)"] + [f"{level * 1e9:g} nA" for level in data["levels"]]
        rows = []
        worst = 0.0
        reference = None
        for frequency, row in zip(data["frequencies"], data["grid"]):
            if abs(frequency - REFERENCE[1]) < 1:
                levels = [abs(level - REFERENCE[0]) for level in data["levels"]]
                reference = row[levels.index(min(levels))]["mv"]
        for frequency, row in zip(data["frequencies"], data["grid"]):
            cells = []
            for cell in row:
                mark = "" if cell["regulated"] else " (not regulated)"
                cells.append(f"{cell['mv']:.2f}{mark}")
                worst = max(worst, abs(20 * math.log10(cell["mv"] / reference)))
            rows.append([f"{frequency / 1e3:g}"] + cells)
        lines += [f"At {corner} the largest deviation from the 20 kHz, 120 nA value is {worst:.3f} dB.", ""]
        lines += _table(header, rows)
    lines += ["2. Spectra", "----------", "",
              "The table gives the harmonics of the regulated output at 20 kHz in dBc, from the VGA's DC",
              "transfer and outamp's fitted odd transfer. THD sums harmonics 2 to 9.", ""]
    rows = []
    for corner, data in records.items():
        for level, spectrum in data["spectra"].items():
            rows.append([corner, level] + [f"{value:.1f}" for value in spectrum[1:5]]
                        + [f"{data['thd'][level]:.1f}"])
    lines += _table(["corner", "nA", "H2", "H3", "H4", "H5", "THD"], rows)
    lines += ["3. Settling", "-----------", "",
              "The table gives the small-signal time constant of the loop, and the 10 % settling time of",
              "the two 6 dB steps linearised at the final level and as a large signal, where the held",
              "level falls only at the droop rate.", ""]
    rows = [[corner, f"{data['tau_us']['40']:.0f}", f"{data['tau_us']['400']:.0f}",
             f"{data['t_high_ms']:.3f} / {data['step_high_ms']:.2f}",
             f"{data['t_low_ms']:.3f} / {data['step_low_ms']:.2f}"] for corner, data in records.items()]
    lines += _table(["corner", "tau at 40 nA (us)", "tau at 400 nA (us)", "400 to 200 nA (ms), small / large",
                     "80 to 40 nA (ms), small / large"], rows)
    lines += ["4. Gain law", "-----------", "",
              "The table gives the channel's gain law through the fitted PWL, over 0 to 10 uA of ictrl.", ""]
    rows = [[corner, f"{data['law']['fit_err_db']:.2f}", f"{data['law']['span_db']:.1f}",
             f"{data['pwl']['floor_ua']:.3f}",
             " ".join(f"{value:.3f}" for value in data["pwl"]["breakpoints_ua"][1:])]
            for corner, data in records.items()]
    lines += _table(["corner", "fit error (dB)", "span (dB)", "floor (uA)", "breakpoints 2 to 7 (uA)"], rows)
    lines += ["5. Noise and jitter at 40 nA", "----------------------------", "",
              "The TIA's .noise, 1 kHz to 1 MHz, through the gain at 40 nA gives these estimates. "
              "They leave out the noise of the VGA and outamp, so the channel's SNR is lower and its jitter "
              "larger than these figures.", ""]
    rows = [[corner, f"{data['noise']['rms_uv']:.1f}", f"{data['noise']['snr_db']:.1f}",
             f"{data['noise']['jitter_ns']:.1f}"] for corner, data in records.items()]
    lines += _table(["corner", "output noise (uV rms)", "SNR (dB)", "zero-crossing jitter (ns rms)"], rows)
    lines += ["The amplitude error budget is in budget.rst, included in the datasheet.", ""]
    return "\n".join(lines)


def budget_report(budget_tt, mismatch, mismatch_sigma_mv, run_name):
    amplitude = budget_tt["amplitude_mv"]
    lines = [".. Generated by `make model` (python3 -m kosvane.sweeps); do not edit.", "",
             f"The model built from the block runs at tt ({run_name}) gives {amplitude:.2f} mV",
             f"at 120 nA and 20 kHz, {budget_tt['departure_pct']:+.2f} % from twice vset. The table gives",
             "the systematic terms at tt.", ""]
    rows = [[name, f"{value:+.3f}"] for name, value in budget_tt["terms"].items()]
    lines += _table(["term", "size (%)"], rows)
    detector = statistics.stdev(mismatch["detector_offset_mv"])
    erramp = statistics.stdev(mismatch["erramp_offset_mv"])
    # each offset on 75 mV of hold moves the differential amplitude by twice it
    terms = {
        "detector offset": 2 * detector,
        "erramp offset": 2 * erramp,
    }
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    lines += [f"Mismatch sets two terms. The table gives their sigmas over {len(mismatch['detector_offset_mv'])}",
              "seeded samples of the block runs at tt, in mV of output amplitude, against the mismatch",
              "bench's sigma of the whole channel.", ""]
    rows = [[name, f"{value:.2f}"] for name, value in terms.items()]
    rows.append(["root sum square", f"{total:.2f}"])
    rows.append(["mismatch bench, channel (signoff run)", f"{mismatch_sigma_mv:.2f}"])
    lines += _table(["term", "sigma (mV)"], rows)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model sweeps report.")
    parser.add_argument("sweeps")
    parser.add_argument("mismatch")
    parser.add_argument("out")
    parser.add_argument("--run", default="make model")
    parser.add_argument("--values", default="build/signoff/kosvane/spec/values.csv",
                        help="values.csv of a signoff run, for the mismatch bench's sigma")
    args = parser.parse_args(argv)
    records = read_sweeps(args.sweeps)
    mismatch = read_mismatch(args.mismatch)
    sigma = mismatch_sigma(args.values)
    out = Path(args.out)
    out.write_text(report(records, args.run) + "\n")
    budget_text = budget_report(records["tt"]["budget"], mismatch, sigma, args.run)
    (out.parent / "budget.rst").write_text("\n".join(budget_text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

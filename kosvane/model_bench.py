# ---------------------------------------------------------------------------
# model_bench.py: block runs, the model, and its transistor comparison
# ---------------------------------------------------------------------------
"""The model bench: `python3 -m kosvane.model_bench`, run by signoff at each corner.

It starts the channel at 400, 120 and 40 nA in ngspice, runs the block decks
meanwhile, builds the model from those runs alone, and prints agree_pct, the
largest difference between the model's and the channel's regulated amplitude
in percent of the channel's, with the model's other figures. It reads
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR and exits 1 if a run fails.
"""

import argparse
import os
import sys
from pathlib import Path


from kosvane import blocks, measure, model
from kosvane.blocks import BlockError
from kosvane.measure import MeasureError
from kosvane.model import ModelError

LEVELS_NA = (400, 120, 40)
FREQUENCY = 20e3
BAND = (10e3, 20e3, 50e3)


def channel_amplitudes(folder):
    """Regulated amplitude of the channel run at each level, refused if unsettled or unregulated."""
    data = measure.read_wrdata(Path(folder) / "channel.txt", ["vout", "level"])
    runs = measure.segments(data["t"], data["level"])
    amplitudes = {}
    for wanted in LEVELS_NA:
        start, stop, _ = measure._level(runs, wanted)
        _, final = measure._settling_from(data, FREQUENCY, start, stop)
        amplitudes[wanted] = measure._regulated(final, f"channel at {wanted} nA")
    return amplitudes


def model_figures(channel):
    figures = {}
    points = {level: channel.regulate(level * 1e-9, FREQUENCY) for level in LEVELS_NA}
    for level, point in points.items():
        if not point.regulated:
            raise ModelError(f"the model does not regulate at {level} nA")
        figures[f"model_{level}_mv"] = point.amplitude * 1e3
        figures[f"model_ictrl_{level}_ua"] = point.control * 1e6
    reference = points[120].amplitude
    band = []
    for frequency in BAND:
        for level in LEVELS_NA:
            point = channel.regulate(level * 1e-9, frequency)
            if not point.regulated:
                raise ModelError(f"the model does not regulate at {level} nA, {frequency:g} Hz")
            band.append(point.amplitude)
            if frequency != FREQUENCY:
                figures[f"model_{frequency / 1e3:g}k_{level}_mv"] = point.amplitude * 1e3
    figures["model_band_err_db"] = measure.worst_db(band, reference)
    figures["model_tau_120_us"] = channel.time_constant(120e-9, FREQUENCY) * 1e6
    high = channel.settling_time(400e-9, 200e-9, FREQUENCY)
    low = channel.settling_time(80e-9, 40e-9, FREQUENCY)
    figures["model_t_high_ms"] = high * 1e3
    figures["model_t_low_ms"] = low * 1e3
    figures["model_settle_ratio"] = measure.ratio(high, low)
    figures["model_step_high_ms"] = channel.step_settling(400e-9, 200e-9, FREQUENCY) * 1e3
    figures["model_step_low_ms"] = channel.step_settling(80e-9, 40e-9, FREQUENCY) * 1e3
    for level in (40, 400):
        figures[f"model_thd_{level}_dbc"] = model.thd_dbc(channel.spectrum(level * 1e-9, FREQUENCY))
    snr, jitter = channel.snr_and_jitter(40e-9, FREQUENCY)
    figures["model_snr_40_db"] = snr
    figures["model_jitter_40_ns"] = jitter * 1e9
    return figures


def parameters(channel):
    """The block parameters, for the record."""
    detector, erramp, tia, pwl = channel.detector, channel.erramp, channel.tia, channel.pwl
    return {
        "tia_rf_kohm": tia.feedback_resistance / 1e3,
        "tia_20k_kohm": tia.transimpedance(FREQUENCY) / 1e3,
        "pwl_floor_ua": pwl.floor * 1e6,
        **{f"pwl_breakpoint_{index}_ua": value * 1e6 for index, value in enumerate(pwl.breakpoints[1:], 2)},
        "pwl_full_scale_ua": float(pwl.current(10e-6)) * 1e6,
        "outamp_gain": channel.outamp.gain(2.5e-6),
        "outamp_share": channel.outamp.share(2.5e-6),
        "detector_divider": detector.divider,
        "detector_corner_hz": detector.corner,
        "detector_droop_mv_per_ms": detector.droop_rate,
        "detector_offset_mv": detector.offset(FREQUENCY, blocks.DETECTOR_REFERENCE_AMPLITUDE) * 1e3,
        "erramp_offset_mv": erramp.offset * 1e3,
        "erramp_dc_gain": erramp.dc_gain,
        "erramp_resistance_kohm": erramp.resistance / 1e3,
        "erramp_integrator_per_s": erramp.integrator,
    }


def mismatch(corner):
    """Offsets of detector and erramp, for one mismatch sample."""
    try:
        blocks.run("detector", corner)
        detector = blocks.read_detector(corner.folder)
        blocks.run("erramp", corner)
        erramp = blocks.read_erramp(corner.folder)
    except (BlockError, MeasureError, ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    figures = {
        "detector_offset_mv": detector.offset(FREQUENCY, blocks.DETECTOR_REFERENCE_AMPLITUDE) * 1e3,
        "erramp_offset_mv": erramp.offset * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the channel against its transistors.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--blocks-only", action="store_true",
                        help="block runs and model figures, no channel run")
    parser.add_argument("--record", help="write the model's sweeps as JSON to this file in the run folder")
    parser.add_argument("--mismatch", action="store_true",
                        help="only the blocks whose offsets mismatch moves")
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist):
        print("model_bench: needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    corner = blocks.Corner(Path(args.header), Path(args.netlist), Path(args.dir))
    process = None
    if args.mismatch:
        return mismatch(corner)
    try:
        if not args.blocks_only:
            process, log = blocks.start("channel", corner)
        channel, fits = blocks.build(corner)
        figures = dict(fits)
        figures.update(parameters(channel))
        figures.update(model_figures(channel))
        if process is not None:
            blocks.finish("channel", process, log)
            process = None
            transistors = channel_amplitudes(corner.folder)
            modelled = [figures[f"model_{level}_mv"] / 1e3 for level in LEVELS_NA]
            figures["agree_pct"] = model.agreement_pct(modelled, [transistors[level] for level in LEVELS_NA])
            for level in LEVELS_NA:
                figures[f"channel_{level}_mv"] = transistors[level] * 1e3
        if args.record:
            from kosvane import sweeps
            sweeps.record(channel, corner.folder / args.record)
    except (BlockError, MeasureError, ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    finally:
        if process is not None:
            process.kill()
            process.wait()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# corners.py: metered top cell, level figures and corner run tables
# ---------------------------------------------------------------------------
"""Long corner runs of the channel, outside CI.

    python3 -m kosvane.corners top OUT                 metered fixture and top cell
    python3 -m kosvane.corners levels [--dir RUN]      figures of one thd_levels run
    python3 -m kosvane.corners sample [--dir RUN]      figures of one mismatch_levels run
    python3 -m kosvane.corners range --frequency F     figures of one range run
    python3 -m kosvane.corners clamp [--dir RUN]       ictrl where erramp's CL clamp engages
    python3 -m kosvane.corners limit [--dir RUN]       the VGA's ipwl limit
    python3 -m kosvane.corners mismatch OUT            table of the mismatch samples
    python3 -m kosvane.corners erramp OUT              gain-range margin table
    python3 -m kosvane.corners crossings OUT           crossing figures against the limits

The tables read the run folders that `signoff sim --out OUT` leaves, and
exit 1 if a run is missing or a figure misses its limit. --corners and
--samples name the runs that a table expects.
"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from kosvane import measure
from kosvane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "build" / "corners_top"
LIMITS = (ROOT / "signoff" / "kosvane.limits.toml", ROOT / "signoff" / "pwl_exp.limits.toml")
CONFIG = Path("benches") / "corners" / "corners.toml"
LEVELS = (400, 40)
FUNCTION_BAND_MV = tuple(volts * 1e3 for volts in measure.REGULATED_BAND)
THD_MAX_DBC = -36.0
SETTLE_MAX_PCT = measure.FINAL_DRIFT * 100
# ictrl below 1 % of its 10 uA span counts as railed at zero
RAILED_UA = 0.1
CROSSINGS = ("ss_cold_1v89", "ff_hot_1v71", "ss_cold_rc_low", "ff_hot_rc_high", "sf", "fs")
CROSSING_FIGURES = {
    "tia_stability": ("pm_deg",),
    "detector_stability": ("pm_deg",),
    "pwl_law": ("fit_err_db", "span_db"),
    "vga_law": ("fit_err_db", "span_db"),
    "startup": ("bias_min_pct",),
    "loop": ("out_120_mv", "reg_err_db", "power_uw"),
    "thd": ("thd_400_dbc", "amp_400_mv", "thd_40_dbc", "amp_40_mv"),
}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
MISMATCH_CORNERS = ("ff_hot", "ss_hot")
MISMATCH_SAMPLES = 30
MISMATCH_LEVELS = (400, 120, 40)
RANGE_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
RANGE_BENCHES = (("range_10k", 10e3), ("range_20k", 20e3), ("range_50k", 50e3))
# the clamp engages where its sink from CL reaches 1 nA
CLAMP_SINK_A = 1e-9
# the ipwl limit is taken where ipwl reaches 0.99 of its value at the sweep's end
LIMIT_FRACTION = 0.99
# the last third of the ictrl sweep must hold ipwl within 1 %
LIMIT_FLAT = 0.01
# the loop's largest ictrl and ipwl at most 0.8 of the clamp and of the limit
RANGE_MARGIN = 0.8


# ---------------------------------------------------------------- metered top cell
def _replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise MeasureError(f"{what}: expected one '{old.strip()}', found {text.count(old)}")
    return text.replace(old, new)


def metered_top(top):
    """The top cell as kosvane_metered, with 0 V meters on ictrl and ipwl at pwl_exp."""
    lines = top.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[-1:] == ["pwl_exp"]]
    if len(found) != 1:
        raise MeasureError(f"top cell: expected one pwl_exp instance, found {len(found)}")
    fields = lines[found[0]].split()
    for net in ("ictrl", "ipwl"):
        if fields.count(net) != 1:
            raise MeasureError(f"top cell: the pwl_exp instance has {fields.count(net)} ports on {net}")
    fields = [f"{field}_pwl" if field in ("ictrl", "ipwl") else field for field in fields]
    lines[found[0]:found[0] + 1] = [
        " ".join(fields),
        "* meters, positive into erramp and out of the VGA",
        "vmeter_ictrl ictrl_pwl ictrl 0",
        "vmeter_ipwl  ipwl      ipwl_pwl 0",
    ]
    text = "\n".join(lines)
    text = _replace_once(text, ".subckt kosvane ", ".subckt kosvane_metered ", "top cell")
    return _replace_once(text, ".ends kosvane\n", ".ends kosvane_metered\n", "top cell")


def metered_fixture(path, top, cell):
    """The bench fixture with its includes read in, driving the metered top cell."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.I)
        if not match:
            lines.append(line)
        elif (Path(path).parent / match[1]).resolve() == cell.resolve():
            lines.append(f".include {top}")
        else:
            lines += metered_fixture(Path(path).parent / match[1], top, cell).split("\n")
    return "\n".join(lines)


def write_top(out, root=ROOT):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    top = out / "kosvane_metered.spice"
    top.write_text("* kosvane_metered.spice: written by kosvane.corners from cells/kosvane.spice\n"
                   + metered_top((root / "cells" / "kosvane.spice").read_text()))
    fixture = metered_fixture(root / "benches" / "fixture.spice", top, root / "cells" / "kosvane.spice")
    if fixture.count(f".include {top}") != 1:
        raise MeasureError("fixture: expected one include of cells/kosvane.spice")
    fixture, count = re.subn(r"(?m)^(xdut\s.*\s)kosvane\s*$", r"\1kosvane_metered", fixture)
    if count != 1:
        raise MeasureError(f"fixture: expected one xdut instance of kosvane, found {count}")
    (out / "fixture_metered.spice").write_text(
        "* fixture_metered.spice: written by kosvane.corners from benches/fixture.spice\n" + fixture)
    (out / "provenance.txt").write_text(provenance(root))
    return out


def provenance(root=ROOT):
    """Commit, time, the cells and benches that differ from it, and the drawn cells."""
    def git(*words):
        return subprocess.run(["git", "-C", str(root), *words], check=True, capture_output=True, text=True).stdout

    changed = [line[3:] for line in git("status", "--porcelain", "--", "cells", "benches").splitlines()
               if line and not line[3:].startswith("benches/corners/")]
    time = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = "as committed" if not changed else "with uncommitted changes to " + ", ".join(changed)
    config = tomllib.loads((root / CONFIG).read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    return (f"Cells of commit {git('rev-parse', '--short', 'HEAD').strip()}, {state}; "
            f"extracted: {', '.join(drawn) or 'none'}, the others schematic; run started {time}.\n")


# ---------------------------------------------------------------- level figures
def phasor(time, value, frequency, start, cycles):
    """Complex amplitude of the fundamental over whole cycles from start."""
    period = 1.0 / frequency
    measure._check_span(time, start, start + cycles * period)
    count = cycles * measure.SAMPLES_PER_CYCLE
    grid = start + np.arange(count) * period / measure.SAMPLES_PER_CYCLE
    samples = np.interp(grid, time, value)
    return complex(np.fft.rfft(samples - samples.mean())[cycles] * 2 / count)


def halves_pct(time, value, frequency, start, stop):
    """Change of the amplitude from the first half of a window to the second, in percent."""
    half = start + round((stop - start) * frequency / 2) / frequency
    first = measure.amplitude(time, value, frequency, start, half)
    if first <= 0:
        raise MeasureError(f"no signal from {start:.6g} s")
    return abs(measure.amplitude(time, value, frequency, half, stop) / first - 1) * 100


def mean_halves(time, value, start, stop):
    """Means of a signal over the whole window and over its two halves."""
    half = (start + stop) / 2
    means = [float(np.mean(np.interp(np.linspace(begin, end, 2000, endpoint=False), time, value)))
             for begin, end in ((start, stop), (start, half), (half, stop))]
    return tuple(means)


def check_levels(runs, wanted, name):
    found = [round(run[2]) for run in runs]
    if found != list(wanted):
        raise MeasureError(f"{name}: levels {found}, expected {list(wanted)} nA")


def level_figures(data, runs, wanted, frequency=measure.FREQUENCY):
    """THD, amplitude, VGA gain and control state in the last cycles of one level."""
    cycles = measure.THD_CYCLES
    stop = measure._level(runs, wanted)[1]
    start = stop - cycles / frequency
    time = data["t"]
    tia = phasor(time, data["tia"], frequency, start, cycles)
    if abs(tia) == 0:
        raise MeasureError(f"no TIA output at {wanted} nA")
    # The quad inverts: gm_A above gm_B, the working branch, puts the output
    # in antiphase with the input, and that is the positive gain.
    gain = phasor(time, data["vga"], frequency, start, cycles) / tia
    if gain == 0:
        raise MeasureError(f"no VGA output at {wanted} nA")
    grid = np.linspace(start, stop, 4000, endpoint=False)

    def mean(name):
        return float(np.mean(np.interp(grid, time, data[name])))

    return {
        f"amp_{wanted}_mv": measure.amplitude(time, data["vout"], frequency, start, stop) * 1e3,
        f"thd_{wanted}_dbc": measure.thd_dbc(time, data["vout"], frequency, start, cycles),
        f"settle_{wanted}_pct": halves_pct(time, data["vout"], frequency, start, stop),
        f"tia_{wanted}_mv": abs(tia) * 1e3,
        f"tia_thd_{wanted}_dbc": measure.thd_dbc(time, data["tia"], frequency, start, cycles),
        f"vga_thd_{wanted}_dbc": measure.thd_dbc(time, data["vga"], frequency, start, cycles),
        f"gain_{wanted}_db": 20 * math.log10(abs(gain)),
        f"sign_{wanted}": 1.0 if gain.real < 0 else -1.0,
        f"cl_{wanted}_v": mean("cl"),
        f"hold_{wanted}_mv": mean("hold") * 1e3,
        f"ictrl_{wanted}_ua": mean("ictrl") * 1e6,
        f"ipwl_{wanted}_ua": mean("ipwl") * 1e6,
    }


METERED = ["vout", "level", "tia", "vga", "cl", "hold", "ictrl", "ipwl"]


def bench_levels(folder, frequency=measure.FREQUENCY):
    data = measure.read_wrdata(Path(folder) / "thd_levels.txt", METERED)
    runs = measure.segments(data["t"], data["level"])
    check_levels(runs, LEVELS, "thd_levels.txt")
    figures = {}
    for wanted in LEVELS:
        figures |= level_figures(data, runs, wanted, frequency)
    return figures


def bench_sample(folder, frequency=measure.FREQUENCY):
    """The figures of benches/mismatch.sp, as measure.bench_mismatch takes them, and the loop's state."""
    data = measure.read_wrdata(Path(folder) / "mismatch_levels.txt", METERED)
    runs = measure.segments(data["t"], data["level"])
    check_levels(runs, MISMATCH_LEVELS, "mismatch_levels.txt")
    stop = measure._level(runs, 120)[1]
    begin, end = measure._window(stop, frequency)
    figures = {"out_mv": measure.amplitude(data["t"], data["vout"], frequency, begin, end) * 1e3,
               "settle_120_pct": halves_pct(data["t"], data["vout"], frequency,
                                            stop - measure.THD_CYCLES / frequency, stop)}
    for wanted in (400, 40):
        figures |= level_figures(data, runs, wanted, frequency)
    return figures


# ---------------------------------------------------------------- range figures
def range_figures(data, runs, wanted, frequency):
    """Amplitude, V(CL), ictrl and ipwl in the last cycles of one level, with their settledness."""
    stop = measure._level(runs, wanted)[1]
    start = stop - measure.THD_CYCLES / frequency
    time = data["t"]
    measure._check_frequency(data, frequency, start, stop)
    cl, cl_first, cl_second = mean_halves(time, data["cl"], start, stop)
    ictrl, ictrl_first, ictrl_second = mean_halves(time, data["ictrl"], start, stop)
    if ictrl_first <= 0:
        raise MeasureError(f"no ictrl at {wanted} nA")
    return {
        f"amp_{wanted}_mv": measure.amplitude(time, data["vout"], frequency, start, stop) * 1e3,
        f"settle_{wanted}_pct": halves_pct(time, data["vout"], frequency, start, stop),
        f"cl_{wanted}_v": cl,
        f"cl_drift_{wanted}_mv": (cl_second - cl_first) * 1e3,
        f"ictrl_{wanted}_ua": ictrl * 1e6,
        f"ictrl_settle_{wanted}_pct": abs(ictrl_second / ictrl_first - 1) * 100,
        f"ipwl_{wanted}_ua": mean_halves(time, data["ipwl"], start, stop)[0] * 1e6,
    }


def bench_range(folder, frequency):
    data = measure.read_wrdata(Path(folder) / "range.txt", ["vout", "level", "cl", "ictrl", "ipwl"])
    runs = measure.segments(data["t"], data["level"])
    check_levels(runs, LEVELS, "range.txt")
    figures = {}
    for wanted in LEVELS:
        figures |= range_figures(data, runs, wanted, frequency)
    return figures


# ---------------------------------------------------------------- block runs
def crossing(x, y, level):
    """x where y last rises through level and stays above it to the end."""
    below = np.nonzero(y < level)[0]
    if y[-1] < level:
        raise MeasureError(f"never above {level:.4g} at the end")
    if len(below) == 0:
        raise MeasureError(f"above {level:.4g} from the start")
    last = below[-1]
    fraction = (level - y[last]) / (y[last + 1] - y[last])
    return float(x[last] + fraction * (x[last + 1] - x[last]))


def bench_clamp(folder, frequency=None):
    """ictrl and V(CL) where the clamp's sink from CL reaches 1 nA, and where CL stops."""
    data = measure.read_wrdata(Path(folder) / "clamp.txt", ["cl", "ictrl", "sink"])
    time = data["t"]
    try:
        when = crossing(time, data["sink"], CLAMP_SINK_A)
    except MeasureError as error:
        raise MeasureError(f"clamp.txt: the clamp's sink is {error}") from None
    if time[-1] - when < 1e-3:
        raise MeasureError("clamp.txt: the clamp engages less than 1 ms before the run ends")
    rise = np.interp([when - 0.5e-3, when], time, data["cl"])
    if rise[1] - rise[0] <= 0:
        raise MeasureError("clamp.txt: CL is not rising where the clamp engages")
    tail = time >= time[-1] - 0.5e-3
    drift = float(np.ptp(data["cl"][tail]))
    if drift > 5e-3:
        raise MeasureError(f"clamp.txt: CL still moves {drift * 1e3:.3g} mV in the last 0.5 ms")
    return {
        "clamp_ictrl_ua": float(np.interp(when, time, data["ictrl"])) * 1e6,
        "clamp_cl_v": float(np.interp(when, time, data["cl"])),
        "stop_ictrl_ua": float(data["ictrl"][-1]) * 1e6,
        "stop_cl_v": float(data["cl"][-1]),
        "stop_sink_na": float(data["sink"][-1]) * 1e9,
    }


def bench_limit(folder, frequency=None):
    """The ipwl at which it stops rising, taken at 0.99 of its value at the end of the sweep."""
    data = measure.read_wrdata(Path(folder) / "ipwl_limit.txt", ["ictrl", "ipwl"])
    source, ictrl, ipwl = data["t"], data["ictrl"], data["ipwl"]
    final = float(ipwl[-1])
    if final <= 0:
        raise MeasureError("ipwl_limit.txt: no ipwl at the end of the sweep")
    last_third = source >= source[0] + 2 / 3 * (source[-1] - source[0])
    if np.ptp(ipwl[last_third]) > LIMIT_FLAT * final:
        raise MeasureError(f"ipwl_limit.txt: ipwl still moves {np.ptp(ipwl[last_third]) / final * 100:.3g} % "
                           "over the last third of the sweep, so it has not stopped rising")
    limit = LIMIT_FRACTION * final
    try:
        where = crossing(ictrl, ipwl, limit)
    except MeasureError as error:
        raise MeasureError(f"ipwl_limit.txt: ipwl is {error}") from None
    if ictrl[0] > 10e-6 or ictrl[-1] < 10e-6:
        raise MeasureError("ipwl_limit.txt: the sweep does not hold ictrl = 10 uA")
    return {
        "ipwl_limit_ua": limit * 1e6,
        "ipwl_final_ua": final * 1e6,
        "limit_ictrl_ua": where * 1e6,
        "ipwl_full_scale_ua": float(np.interp(10e-6, ictrl, ipwl)) * 1e6,
    }


POSTS = {"levels": bench_levels, "sample": bench_sample, "range": bench_range,
         "clamp": bench_clamp, "limit": bench_limit}


# ---------------------------------------------------------------- run folders
def read_figures(path, names):
    """The figures of a log's `name = number` lines; every name must be there, finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match[1]} is not finite")
            found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def run_folder(out, bench, point):
    return Path(out) / "spec" / bench / point


def stats(values):
    array = np.array(values)
    sigma = float(array.std(ddof=1)) if len(array) > 1 else 0.0
    return float(array.mean()), sigma, float(array.min()), float(array.max())


def table(header, rows, intro):
    """An RST simple table, introduced by a sentence."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [intro, "", rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


# ---------------------------------------------------------------- mismatch
SAMPLE_FIGURES = ("out_mv", "settle_120_pct", "sign_400", "sign_40") + tuple(
    f"{name}_{level}_{unit}" for level in (400, 40)
    for name, unit in (("amp", "mv"), ("thd", "dbc"), ("settle", "pct"), ("vga_thd", "dbc"), ("gain", "db"),
                       ("ictrl", "ua"), ("ipwl", "ua"), ("cl", "v")))
AMPLITUDES = ("amp_400_mv", "out_mv", "amp_40_mv")
THDS = ("thd_400_dbc", "thd_40_dbc")
SETTLES = ("settle_400_pct", "settle_120_pct", "settle_40_pct")
SAMPLE_SUMMARY = (
    ("amp_400_mv", "Out at 400 nA (mV)"), ("out_mv", "Out at 120 nA (mV)"), ("amp_40_mv", "Out at 40 nA (mV)"),
    ("thd_400_dbc", "THD at 400 nA (dBc)"), ("thd_40_dbc", "THD at 40 nA (dBc)"),
    ("vga_thd_400_dbc", "VGA THD at 400 nA (dBc)"), ("vga_thd_40_dbc", "VGA THD at 40 nA (dBc)"),
    ("gain_400_db", "VGA gain at 400 nA (dB)"), ("gain_40_db", "VGA gain at 40 nA (dB)"),
    ("ictrl_400_ua", "ictrl at 400 nA (uA)"), ("ictrl_40_ua", "ictrl at 40 nA (uA)"),
    ("ipwl_400_ua", "ipwl at 400 nA (uA)"), ("ipwl_40_ua", "ipwl at 40 nA (uA)"),
    ("cl_400_v", "V(CL) at 400 nA (V)"), ("cl_40_v", "V(CL) at 40 nA (V)"),
)


def in_band(millivolts):
    return FUNCTION_BAND_MV[0] <= millivolts <= FUNCTION_BAND_MV[1]


def wrong_branch(figures):
    """Inverted gain at any level, or ictrl railed at zero at 400 nA."""
    signs = [value for name, value in figures.items() if name.startswith("sign_")]
    return min(signs) < 0 or figures["ictrl_400_ua"] < RAILED_UA


def sample_marks(figures):
    """The limits and checks that one sample misses."""
    marks = []
    if not all(in_band(figures[name]) for name in AMPLITUDES):
        marks.append("band")
    if any(figures[name] > THD_MAX_DBC for name in THDS):
        marks.append("thd")
    if wrong_branch(figures):
        marks.append("branch")
    if max(figures[name] for name in SETTLES) > SETTLE_MAX_PCT:
        marks.append("unsettled")
    return marks


def mismatch_report(out, corners=MISMATCH_CORNERS, samples=MISMATCH_SAMPLES, nominal=None):
    """Every sample against the limits, its loop state, statistics and counts, at each corner."""
    text, failed = [], 0
    for corner in corners:
        rows, state, good = [], [], []
        for sample in range(1, samples + 1):
            try:
                figures = read_figures(run_folder(out, "mismatch", f"{corner}_sample_{sample}") / "post.log",
                                       SAMPLE_FIGURES)
            except MeasureError as error:
                failed += 1
                rows.append([sample, "", "", "", "", "", "", "run failed"])
                print(f"mismatch: {corner} sample {sample}: {error}", file=sys.stderr)
                continue
            good.append(figures)
            marks = sample_marks(figures)
            failed += bool(marks)
            rows.append([sample, *(f"{figures[name]:.1f}" for name in (*AMPLITUDES, *THDS)),
                         f"{max(figures[name] for name in SETTLES):.2f}", ", ".join(marks) or "met"])
            state.append([sample, *(f"{figures[name]:.1f}" for name in ("vga_thd_400_dbc", "vga_thd_40_dbc")),
                          *(f"{figures[name]:+.1f}" for name in ("gain_400_db", "gain_40_db")),
                          "/".join("+" if figures[name] > 0 else "-" for name in ("sign_400", "sign_40")),
                          *(f"{figures[name]:.2f}" for name in ("ictrl_400_ua", "ictrl_40_ua", "ipwl_400_ua", "ipwl_40_ua")),
                          *(f"{figures[name]:.3f}" for name in ("cl_400_v", "cl_40_v"))])
        text.append(table(["Sample", "Out 400 nA (mV)", "Out 120 nA (mV)", "Out 40 nA (mV)", "THD 400 nA (dBc)",
                           "THD 40 nA (dBc)", "Largest settle (%)", "Status"], rows,
                          f"The samples at {corner} follow, against the limits: 135 to 165 mV at each level, THD at "
                          f"most -36 dBc at 400 and 40 nA, the envelope moving at most {SETTLE_MAX_PCT:g} % across "
                          "each window, and the working branch."))
        text.append(table(["Sample", "VGA THD 400 nA (dBc)", "VGA THD 40 nA (dBc)", "VGA gain 400 nA (dB)",
                           "VGA gain 40 nA (dB)", "Sign 400/40", "ictrl 400 nA (uA)", "ictrl 40 nA (uA)",
                           "ipwl 400 nA (uA)", "ipwl 40 nA (uA)", "V(CL) 400 nA (V)", "V(CL) 40 nA (V)"], state,
                          f"The loop's state in the same windows at {corner} follows, for the samples that ran."))
        reference = {}
        if nominal is not None:
            try:
                reference = read_figures(run_folder(nominal, "mismatch", corner) / "post.log", SAMPLE_FIGURES)
            except MeasureError as error:
                failed += 1
                print(f"mismatch: {corner} without mismatch: {error}", file=sys.stderr)
        if good:
            summary = [[label, f"{reference[name]:.2f}" if reference else "run failed" if nominal else "not run",
                        *(f"{value:.2f}" for value in stats([figures[name] for figures in good]))]
                       for name, label in SAMPLE_SUMMARY]
            text.append(table(["Figure", "No mismatch", "Mean", "Sigma", "Min", "Max"], summary,
                              f"The statistics of the {len(good)} samples at {corner} that ran follow, "
                              "beside the run without mismatch."))
        text.append(table(["Count", "Samples"], [
            ["runs failed", samples - len(good)],
            ["outside 135 to 165 mV at 400, 120 or 40 nA", sum("band" in sample_marks(f) for f in good)],
            ["THD at 400 nA above -36 dBc", sum(f["thd_400_dbc"] > THD_MAX_DBC for f in good)],
            ["THD at 40 nA above -36 dBc", sum(f["thd_40_dbc"] > THD_MAX_DBC for f in good)],
            ["wrong branch (a gain negative, or ictrl under 0.1 uA at 400 nA)", sum(map(wrong_branch, good))],
            [f"envelope moving more than {SETTLE_MAX_PCT:g} % across a window", sum("unsettled" in sample_marks(f) for f in good)],
        ], f"The counts of the {samples} samples at {corner} follow."))
    return "\n".join(text), failed


# ---------------------------------------------------------------- gain range
RANGE_FIGURES = tuple(f"{name}_{level}_{unit}" for level in LEVELS
                      for name, unit in (("amp", "mv"), ("settle", "pct"), ("cl", "v"), ("cl_drift", "mv"),
                                         ("ictrl", "ua"), ("ictrl_settle", "pct"), ("ipwl", "ua")))
CLAMP_FIGURES = ("clamp_ictrl_ua", "clamp_cl_v", "stop_ictrl_ua", "stop_cl_v", "stop_sink_na")
LIMIT_FIGURES = ("ipwl_limit_ua", "ipwl_final_ua", "limit_ictrl_ua", "ipwl_full_scale_ua")


def point_marks(figures, level):
    """A point is judged only regulated and settled, envelope and ictrl alike."""
    marks = []
    if not in_band(figures[f"amp_{level}_mv"]):
        marks.append("band")
    if max(figures[f"settle_{level}_pct"], figures[f"ictrl_settle_{level}_pct"]) > SETTLE_MAX_PCT:
        marks.append("unsettled")
    return marks


def range_margin(points, clamp_ictrl_ua, ipwl_limit_ua):
    """The largest ictrl and ipwl over the points, each with its point, and their ratios to the clamp and the limit.

    points maps a label to the figures of one settled point, with keys ictrl_ua and ipwl_ua.
    """
    if not points:
        raise MeasureError("no point to judge")
    if clamp_ictrl_ua <= 0 or ipwl_limit_ua <= 0:
        raise MeasureError("the clamp's ictrl and the ipwl limit must be positive")
    ictrl_at = max(points, key=lambda label: points[label]["ictrl_ua"])
    ipwl_at = max(points, key=lambda label: points[label]["ipwl_ua"])
    return {"ictrl_ua": points[ictrl_at]["ictrl_ua"], "ictrl_at": ictrl_at,
            "ictrl_ratio": points[ictrl_at]["ictrl_ua"] / clamp_ictrl_ua,
            "ipwl_ua": points[ipwl_at]["ipwl_ua"], "ipwl_at": ipwl_at,
            "ipwl_ratio": points[ipwl_at]["ipwl_ua"] / ipwl_limit_ua}


def erramp_report(out, corners=RANGE_CORNERS):
    point_rows, block_rows, margin_rows, failed = [], [], [], 0
    for corner in corners:
        points, judged = {}, True
        for bench, frequency in RANGE_BENCHES:
            kilohertz = f"{frequency / 1e3:g}"
            try:
                figures = read_figures(run_folder(out, bench, corner) / "post.log", RANGE_FIGURES)
            except MeasureError as error:
                failed += 1
                judged = False
                point_rows.append([corner, kilohertz, "", "", "", "", "", "", "", "", "run failed"])
                print(f"erramp: {corner} {bench}: {error}", file=sys.stderr)
                continue
            for level in LEVELS:
                marks = point_marks(figures, level)
                failed += bool(marks)
                judged &= not marks
                points[f"{level} nA, {kilohertz} kHz"] = {"ictrl_ua": figures[f"ictrl_{level}_ua"],
                                                          "ipwl_ua": figures[f"ipwl_{level}_ua"]}
                point_rows.append([corner, kilohertz, level, f"{figures[f'amp_{level}_mv']:.1f}",
                                   f"{figures[f'settle_{level}_pct']:.3f}", f"{figures[f'cl_{level}_v']:.3f}",
                                   f"{figures[f'cl_drift_{level}_mv']:+.2f}", f"{figures[f'ictrl_{level}_ua']:.3f}",
                                   f"{figures[f'ictrl_settle_{level}_pct']:.3f}", f"{figures[f'ipwl_{level}_ua']:.3f}",
                                   ", ".join(marks) or "settled"])
        blocks = {}
        for bench, names in (("clamp", CLAMP_FIGURES), ("ipwl_limit", LIMIT_FIGURES)):
            try:
                blocks |= read_figures(run_folder(out, bench, corner) / "post.log", names)
            except MeasureError as error:
                failed += 1
                judged = False
                print(f"erramp: {corner} {bench}: {error}", file=sys.stderr)
        block_rows.append([corner, *(f"{blocks[name]:.3f}" if name in blocks else "run failed"
                                     for name in ("clamp_ictrl_ua", "clamp_cl_v", "stop_ictrl_ua", "stop_cl_v",
                                                  "ipwl_limit_ua", "limit_ictrl_ua", "ipwl_full_scale_ua"))])
        if not judged:
            margin_rows.append([corner, "", "", "", "", "", "", "", "", "not judged: a run failed or a point did not settle"])
            continue
        margin = range_margin(points, blocks["clamp_ictrl_ua"], blocks["ipwl_limit_ua"])
        missed = [name for name in ("ictrl", "ipwl") if margin[f"{name}_ratio"] > RANGE_MARGIN]
        failed += len(missed)
        margin_rows.append([corner, f"{margin['ictrl_ua']:.3f}", margin["ictrl_at"], f"{blocks['clamp_ictrl_ua']:.3f}",
                            f"{margin['ictrl_ratio']:.3f}", f"{margin['ipwl_ua']:.3f}", margin["ipwl_at"],
                            f"{blocks['ipwl_limit_ua']:.3f}", f"{margin['ipwl_ratio']:.3f}",
                            "met" if not missed else "missed: " + ", ".join(missed)])
    return "\n".join([
        table(["Corner", "Frequency (kHz)", "Input (nA)", "Out (mV)", "Settle (%)", "V(CL) (V)", "CL drift (mV)",
               "ictrl (uA)", "ictrl settle (%)", "ipwl (uA)", "Status"], point_rows,
              "The loop's settled state at each point follows, in the last 20 cycles of each level."),
        table(["Corner", "Clamp ictrl (uA)", "Clamp V(CL) (V)", "Stop ictrl (uA)", "Stop V(CL) (V)",
               "ipwl limit (uA)", "ictrl at the limit (uA)", "ipwl at 10 uA ictrl (uA)"], block_rows,
              "The block runs at each corner follow: the clamp's engagement and where CL stops, and the VGA's "
              "ipwl limit with the ictrl at which ipwl reaches it."),
        table(["Corner", "Largest ictrl (uA)", "At", "Clamp ictrl (uA)", "Ratio", "Largest ipwl (uA)", "At",
               "ipwl limit (uA)", "Ratio", "Margin"], margin_rows,
              f"The gain-range margins follow; each ratio must be at most {RANGE_MARGIN:g}."),
    ]), failed


# ---------------------------------------------------------------- crossings
def locked_rows(paths=LIMITS):
    """{figure: [(row, min, max, stretch)]} of the locked rows that hold at every corner."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "corners" not in row:
                rows.setdefault(row["figure"], []).append(
                    (row["name"], row.get("min"), row.get("max"), row.get("stretch", False)))
    return rows


def bound(low, high):
    if low is None:
        return f"at most {high:g}"
    return f"at least {low:g}" if high is None else f"{low:g} to {high:g}"


def crossing_report(out, corners=CROSSINGS):
    limits = locked_rows() | {f"thd.amp_{level}_mv": [("function band", *FUNCTION_BAND_MV, False)] for level in LEVELS}
    values, failed = {}, 0
    for corner in corners:
        for bench, names in CROSSING_FIGURES.items():
            folder = run_folder(out, bench, corner)
            log = folder / ("post.log" if (folder / "post.log").exists() else "run.log")
            try:
                values[corner, bench] = read_figures(log, names)
            except MeasureError as error:
                failed += 1
                print(f"crossings: {corner} {bench}: {error}", file=sys.stderr)
    rows = []
    for bench, names in CROSSING_FIGURES.items():
        for name in names:
            for row, low, high, stretch in limits.get(f"{bench}.{name}", [(None, None, None, False)]):
                cells, missed = [], 0
                for corner in corners:
                    if (corner, bench) not in values:
                        cells.append("run failed")
                        continue
                    value = values[corner, bench][name]
                    met = row is None or (low is None or value >= low) and (high is None or value <= high)
                    missed += not met
                    cells.append(f"{value:.4g}" + ("" if met else " (missed)"))
                failed += missed and not stretch
                status = "no row" if row is None else "met" if not missed else f"missed at {missed}"
                rows.append([f"{bench}.{name}", row or "", bound(low, high) if row else "", *cells,
                             status + " (stretch)" * (stretch and row is not None)])
    return table(["Figure", "Row", "Limit", *corners, "Status"], rows,
                 "Each crossing figure and its locked limit follow. Rows held at named corners only are left out; "
                 "the THD window amplitudes are held to the function row's band."), failed


# ---------------------------------------------------------------- command line
def words(text):
    return tuple(word for word in text.split(",") if word)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long corner runs of the channel.")
    parser.add_argument("what", choices=("top", *POSTS, "mismatch", "erramp", "crossings"))
    parser.add_argument("out", nargs="?")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--frequency", type=float, default=measure.FREQUENCY)
    parser.add_argument("--corners", type=words, help="the corners that a table expects, with commas between them")
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES, help="the samples that the mismatch table expects")
    parser.add_argument("--nominal", help="the folder of the mismatch runs without mismatch")
    args = parser.parse_args(argv)
    try:
        if args.what in POSTS:
            if not args.dir:
                print("corners: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
                return 2
            for name, value in POSTS[args.what](Path(args.dir), args.frequency).items():
                print(f"{name} = {value:.6g}")
            return 0
        if not args.out:
            print(f"corners: {args.what} needs the output folder", file=sys.stderr)
            return 2
        if args.what == "top":
            print(write_top(args.out))
            return 0
        if args.samples < 1:
            print("corners: --samples must be 1 or more", file=sys.stderr)
            return 2
        Path(args.out).mkdir(parents=True, exist_ok=True)
        if args.what == "mismatch":
            text, failed = mismatch_report(args.out, args.corners or MISMATCH_CORNERS, args.samples, args.nominal)
        elif args.what == "erramp":
            text, failed = erramp_report(args.out, args.corners or RANGE_CORNERS)
        else:
            text, failed = crossing_report(args.out, args.corners or CROSSINGS)
        # The run's own record; build/corners_top is rewritten by the next target.
        record = Path(args.out, "provenance.txt")
        if not record.exists():
            record.write_text((TOP / "provenance.txt").read_text())
        text = record.read_text() + "\n" + text
    except (MeasureError, OSError) as error:
        print(f"corners: {args.what}: {error}", file=sys.stderr)
        return 1
    Path(args.out, f"{args.what}.rst").write_text(text)
    print(text)
    print(f"{args.what}: {failed} failures; table in {Path(args.out, args.what + '.rst')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# corners.py: metered top cell, level figures and corner run tables
# ---------------------------------------------------------------------------
"""Long corner runs of the channel, outside CI.

    python3 -m kosvane.corners top OUT              metered fixture and top cell
    python3 -m kosvane.corners levels [--dir RUN]   figures of one thd_levels run
    python3 -m kosvane.corners mismatch OUT         table of the mismatch samples
    python3 -m kosvane.corners erramp OUT           erramp output range table
    python3 -m kosvane.corners crossings OUT        crossing figures against the limits

The tables read the run folders that `signoff sim --out OUT` leaves,
and exit 1 if a run is missing or a figure misses its limit.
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


def level_figures(data, runs, wanted, frequency=measure.FREQUENCY):
    """THD, amplitude, VGA gain and control state in the last cycles of one level."""
    cycles = measure.THD_CYCLES
    stop = measure._level(runs, wanted)[1]
    start = stop - cycles / frequency
    half = start + cycles / 2 / frequency
    time = data["t"]
    first = measure.amplitude(time, data["vout"], frequency, start, half)
    second = measure.amplitude(time, data["vout"], frequency, half, stop)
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
        f"settle_{wanted}_pct": abs(second / first - 1) * 100,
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


def bench_levels(folder, frequency=measure.FREQUENCY):
    names = ["vout", "level", "tia", "vga", "cl", "hold", "ictrl", "ipwl"]
    data = measure.read_wrdata(Path(folder) / "thd_levels.txt", names)
    runs = measure.segments(data["t"], data["level"])
    if [round(run[2]) for run in runs] != list(LEVELS):
        raise MeasureError(f"levels {[run[2] for run in runs]}, expected {list(LEVELS)} nA")
    figures = {}
    for wanted in LEVELS:
        figures |= level_figures(data, runs, wanted, frequency)
    return figures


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
MISMATCH_FIGURES = ("amp_400_mv", "amp_40_mv", "thd_400_dbc", "thd_40_dbc", "gain_400_db", "sign_400",
                    "ictrl_400_ua", "cl_400_v", "settle_400_pct", "settle_40_pct")


def wrong_branch(figures):
    return figures["sign_400"] < 0 or figures["ictrl_400_ua"] < RAILED_UA


def mismatch_report(out, corners=("ss_cold", "ff_hot"), samples=30):
    text, failed = [], 0
    for corner in corners:
        rows, good = [], []
        for sample in range(1, samples + 1):
            folder = run_folder(out, "thd", f"{corner}_sample_{sample}")
            try:
                figures = read_figures(folder / "post.log", MISMATCH_FIGURES)
            except MeasureError as error:
                failed += 1
                rows.append([sample, "run failed", "", "", "", "", "", ""])
                print(f"mismatch: {corner} sample {sample}: {error}", file=sys.stderr)
                continue
            good.append(figures)
            marks = []
            if not all(FUNCTION_BAND_MV[0] <= figures[name] <= FUNCTION_BAND_MV[1] for name in ("amp_400_mv", "amp_40_mv")):
                marks.append("band")
            if figures["thd_400_dbc"] > THD_MAX_DBC or figures["thd_40_dbc"] > THD_MAX_DBC:
                marks.append("thd")
            if wrong_branch(figures):
                marks.append("branch")
            if max(figures["settle_400_pct"], figures["settle_40_pct"]) > SETTLE_MAX_PCT:
                marks.append("unsettled")
            failed += bool(marks)
            rows.append([sample, f"{figures['amp_400_mv']:.1f}", f"{figures['amp_40_mv']:.1f}",
                         f"{figures['thd_400_dbc']:.1f}", f"{figures['gain_400_db']:+.1f}",
                         f"{figures['ictrl_400_ua']:.2f}", "+" if figures["sign_400"] > 0 else "-",
                         ", ".join(marks) or "met"])
        text.append(table(["Sample", "Out 400 nA (mV)", "Out 40 nA (mV)", "THD 400 nA (dBc)", "VGA gain 400 nA (dB)",
                           "ictrl 400 nA (uA)", "Gain sign", "Status"], rows,
                          f"The samples at {corner} follow."))
        try:
            nominal = read_figures(run_folder(out, "thd", corner) / "post.log", MISMATCH_FIGURES)
        except MeasureError as error:
            failed += 1
            nominal = {}
            print(f"mismatch: {corner} without mismatch: {error}", file=sys.stderr)
        summary = []
        for name, label in (("amp_400_mv", "Out at 400 nA (mV)"), ("amp_40_mv", "Out at 40 nA (mV)"),
                            ("thd_400_dbc", "THD at 400 nA (dBc)"), ("thd_40_dbc", "THD at 40 nA (dBc)"),
                            ("gain_400_db", "VGA gain at 400 nA (dB)"), ("ictrl_400_ua", "ictrl at 400 nA (uA)")):
            if good:
                summary.append([label, f"{nominal[name]:.2f}" if nominal else "run failed",
                                *(f"{value:.2f}" for value in stats([figures[name] for figures in good]))])
        outside = sum(not all(FUNCTION_BAND_MV[0] <= figures[name] <= FUNCTION_BAND_MV[1]
                              for name in ("amp_400_mv", "amp_40_mv")) for figures in good)
        above = sum(figures["thd_400_dbc"] > THD_MAX_DBC for figures in good)
        above_40 = sum(figures["thd_40_dbc"] > THD_MAX_DBC for figures in good)
        branch = sum(wrong_branch(figures) for figures in good)
        unsettled = sum(max(figures["settle_400_pct"], figures["settle_40_pct"]) > SETTLE_MAX_PCT for figures in good)
        text.append(table(["Figure", "No mismatch", "Mean", "Sigma", "Min", "Max"], summary,
                          f"The statistics of the {len(good)} samples at {corner} that ran follow, "
                          "beside the run without mismatch."))
        text.append(table(["Count", "Samples"], [
            ["runs failed", samples - len(good)],
            ["outside 135 to 165 mV at 40 or 400 nA", outside],
            ["THD at 400 nA above -36 dBc", above],
            ["THD at 40 nA above -36 dBc", above_40],
            ["wrong branch at 400 nA (gain negative, or ictrl under 0.1 uA)", branch],
            ["envelope moving more than 1 % across the window", unsettled],
        ], f"The counts at {corner} follow."))
    return "\n".join(text), failed


# ---------------------------------------------------------------- erramp range
ERRAMP_FIGURES = tuple(f"{name}_{level}_{unit}" for level in LEVELS
                       for name, unit in (("cl", "v"), ("ictrl", "ua"), ("ipwl", "ua"), ("amp", "mv")))
CL_RANGE_V = (0.15, 1.3)


def erramp_report(out, corners=("ss_cold", "ff_hot")):
    rows, failed = [], 0
    for corner in corners:
        try:
            figures = read_figures(run_folder(out, "thd", corner) / "post.log", ERRAMP_FIGURES)
        except MeasureError as error:
            failed += 1
            rows.append([corner, "", "run failed", "", "", "", "", ""])
            print(f"erramp: {corner}: {error}", file=sys.stderr)
            continue
        for level in LEVELS:
            cl = figures[f"cl_{level}_v"]
            margin = min(cl - CL_RANGE_V[0], CL_RANGE_V[1] - cl)
            failed += margin < 0
            rows.append([corner, level, f"{cl:.3f}", f"{margin:.3f}", f"{figures[f'ictrl_{level}_ua']:.3f}",
                         f"{figures[f'ipwl_{level}_ua']:.3f}", f"{figures[f'amp_{level}_mv']:.1f}",
                         "met" if margin >= 0 else "outside"])
    return table(["Corner", "Input (nA)", "V(CL) (V)", "Margin to 0.15 or 1.3 V (V)", "ictrl (uA)", "ipwl (uA)",
                  "Out (mV)", "Range"], rows, "The error amplifier's output and control currents follow."), failed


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
def main(argv=None):
    parser = argparse.ArgumentParser(description="Long corner runs of the channel.")
    parser.add_argument("what", choices=("top", "levels", "mismatch", "erramp", "crossings"))
    parser.add_argument("out", nargs="?")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if args.what == "levels":
            if not args.dir:
                print("corners: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
                return 2
            for name, value in bench_levels(Path(args.dir)).items():
                print(f"{name} = {value:.6g}")
            return 0
        if not args.out:
            print(f"corners: {args.what} needs the output folder", file=sys.stderr)
            return 2
        if args.what == "top":
            print(write_top(args.out))
            return 0
        report = {"mismatch": mismatch_report, "erramp": erramp_report, "crossings": crossing_report}[args.what]
        text, failed = report(args.out)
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

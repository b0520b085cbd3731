# ---------------------------------------------------------------------------
# datasheet.py: datasheet plots and characteristics table
# ---------------------------------------------------------------------------
"""Plots and the characteristics table of doc/datasheet.rst, from run folders.

    python3 -m kosvane.datasheet SIGNOFF_RUN MODEL_SWEEPS --run TEXT [--doc doc]

SIGNOFF_RUN is the folder that `signoff run signoff/kosvane.toml` leaves
(build/signoff/kosvane), MODEL_SWEEPS the one that `make model` leaves
(build/model_sweeps). Every file written says which run made it. Exits 1 if
a run folder, figure or waveform is missing.
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

from kosvane import measure, sweeps  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red", "ss_hot": "tab:orange"}
DPI = 80
# benches whose decks hold the whole channel or pwl_exp, so pwl_exp is extracted there
EXTRACTED = re.compile(r"fixture\.spice|channel\.spice|pwl_exp")


class DatasheetError(ValueError):
    """A run folder or figure that the datasheet needs is missing."""


def _need(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing")
    return path


def _figures(log):
    return sweeps.figures(_need(log))


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def _stamp(axes, run):
    axes.figure.text(0.99, 0.005, run, ha="right", va="bottom", fontsize=6, color="gray")


# ---------------------------------------------------------------- block diagram
def block_diagram(path, run):
    figure, axes = plt.subplots(figsize=(7.5, 3.0))
    axes.set_xlim(0, 15)
    axes.set_ylim(0, 6)
    axes.axis("off")
    boxes = {
        "resonator": (0.2, 3.8), "tia": (3.0, 3.8), "vga": (5.8, 3.8), "outamp": (8.6, 3.8),
        "pwl_exp": (5.8, 1.0), "erramp": (8.6, 1.0), "detector": (11.4, 1.0), "bias": (0.2, 1.0),
    }
    for name, (x, y) in boxes.items():
        axes.add_patch(FancyBboxPatch((x, y), 2.2, 1.2, boxstyle="round,pad=0.05", fill=False))
        axes.text(x + 1.1, y + 0.6, name, ha="center", va="center", fontsize=9)

    def arrow(start, end, label=""):
        axes.annotate("", xy=end, xytext=start, arrowprops={"arrowstyle": "->"})
        if label:
            axes.text((start[0] + end[0]) / 2, (start[1] + end[1]) / 2 + 0.15, label,
                      ha="center", va="bottom", fontsize=7)

    arrow((2.45, 4.4), (3.0, 4.4), "iin")
    arrow((5.25, 4.4), (5.8, 4.4))
    arrow((8.05, 4.4), (8.6, 4.4), "Cc")
    arrow((10.85, 4.4), (13.6, 4.4), "outp, outn")
    arrow((12.5, 4.4), (12.5, 2.25), "outp")
    arrow((11.4, 1.6), (10.85, 1.6), "hold")
    arrow((8.6, 1.6), (8.05, 1.6), "ictrl")
    arrow((6.9, 2.25), (6.9, 3.8), "ipwl")
    arrow((9.7, 0.2), (9.7, 1.0))
    axes.text(9.85, 0.45, "vset", ha="left", va="center", fontsize=7)
    axes.text(1.3, 0.5, "ibias, en, vdd to every block", ha="center", fontsize=7)
    _stamp(axes, run)
    return _save(figure, path)


# ---------------------------------------------------------------- curves
def _index(values, wanted):
    """Index of the value nearest wanted; the records hold levels as JSON floats."""
    index = min(range(len(values)), key=lambda position: abs(values[position] - wanted))
    if abs(values[index] - wanted) > 1e-6 * abs(wanted):
        raise DatasheetError(f"no {wanted:g} in the record")
    return index


def _level_axis(axes):
    axes.set_xscale("log")
    axes.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axes.set_xticks([40, 70, 120, 220, 400], ["40", "70", "120", "220", "400"])

def _vga_law(signoff, corner):
    """ictrl (uA) and VGA gain (dB) printed by the vga_law bench."""
    log = _need(Path(signoff) / "spec" / "vga_law" / corner / "run.log").read_text()
    points = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            points.append((float(fields[1]) * 1e6, float(fields[3])))
    if len(points) < 10:
        raise DatasheetError(f"vga_law at {corner}: no printed law")
    return zip(*points)


def gain_law(signoff, records, path, run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        control, gain = _vga_law(signoff, corner)
        axes.plot(list(control), list(gain), "o", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, transistors")
        law = records[corner]["law"]
        inside = [index for index, value in enumerate(law["ictrl_ua"]) if value <= 10.0 + 1e-9]
        axes.plot([law["ictrl_ua"][index] for index in inside], [law["vga_db"][index] for index in inside],
                  "-", linewidth=1, color=COLOURS[corner], label=f"{corner}, model")
    axes.set_xlabel("ictrl (uA)")
    axes.set_ylabel("VGA gain at 20 kHz (dB)")
    axes.set_xlim(0, 10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    _stamp(axes, run)
    return _save(figure, path)


def amplitude(signoff, records, path, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    tt = records["tt"]
    levels_na = [level * 1e9 for level in tt["levels"]]
    for frequency, colour in ((10e3, "tab:green"), (20e3, "tab:blue"), (50e3, "tab:orange")):
        row = tt["grid"][_index(tt["frequencies"], frequency)]
        left.plot(levels_na, [cell["mv"] for cell in row], "-", color=colour,
                  label=f"{frequency / 1e3:g} kHz, model")
    loop = _figures(Path(signoff) / "spec" / "loop" / "tt" / "post.log")
    points = sorted((float(name[4:-5]), value) for name, value in loop.items()
                    if re.fullmatch(r"out_\d+na_mv", name))
    left.plot(*zip(*points), "o", color="tab:blue", markersize=4, label="20 kHz, transistors")
    band = _figures(Path(signoff) / "spec" / "band" / "tt" / "post.log")
    for frequency, colour in (("10k", "tab:green"), ("50k", "tab:orange")):
        points = sorted((float(match.group(1)), value) for name, value in band.items()
                        if (match := re.fullmatch(rf"out_{frequency}_(\d+)na_mv", name)))
        if not points:
            raise DatasheetError(f"band at tt: no {frequency} amplitudes")
        left.plot(*zip(*points), "s", color=colour, markersize=4, label=f"{frequency}Hz, transistors")
    _level_axis(left)
    left.set_xlabel("motional current (nA peak)")
    left.set_ylabel("regulated output (mV peak diff)")
    left.set_title("tt", fontsize=9)
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=6)
    for corner in CORNERS:
        data = records[corner]
        index = _index(data["levels"], 120e-9)
        right.plot([frequency / 1e3 for frequency in data["frequencies"]],
                   [row[index]["mv"] for row in data["grid"]], "-", color=COLOURS[corner], label=corner)
    right.set_xlabel("resonator frequency (kHz)")
    right.set_ylabel("regulated output at 120 nA (mV)")
    right.set_title("model", fontsize=9)
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    _stamp(right, run)
    return _save(figure, path)


def thd(signoff, records, values, path, run):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        data = records[corner]
        axes.plot([float(level) for level in data["thd"]], list(data["thd"].values()), "-",
                  color=COLOURS[corner], label=f"{corner}, model")
        points = [(40, values[("thd_40na", corner)][0]), (400, values[("thd_400na", corner)][0])]
        axes.plot(*zip(*points), "o", color=COLOURS[corner], label=f"{corner}, transistors")
    axes.axhline(-36, color="black", linewidth=0.8, linestyle="--")
    _level_axis(axes)
    axes.set_xlabel("motional current (nA peak)")
    axes.set_ylabel("THD at 20 kHz (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    _stamp(axes, run)
    return _save(figure, path)


def _envelope(folder, name, columns):
    data = measure.read_wrdata(_need(Path(folder) / name), columns)
    centres, amplitudes = measure.cycle_amplitudes(data["t"], data["vout"], measure.FREQUENCY,
                                                   data["t"][0], data["t"][-1])
    return centres * 1e3, amplitudes * 1e3, data


def settling(signoff, path, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    spec = Path(signoff) / "spec"
    time, envelope, _ = _envelope(spec / "settle" / "tt", "settle.txt", ["vout", "level"])
    left.plot(time, envelope, color="tab:blue")
    left.set_title("settle bench, tt: 400 to 200 nA, 80 to 40 nA", fontsize=8)
    time, envelope, _ = _envelope(spec / "recovery_up20" / "tt", "recovery_up20.txt", ["vout", "level"])
    right.plot(time, envelope, color="tab:red")
    right.set_title("recovery_up20 bench, tt: 40 to 400 nA", fontsize=8)
    for axes in (left, right):
        axes.set_xlabel("time (ms)")
        axes.set_ylabel("output amplitude (mV)")
        axes.set_ylim(0, 400)
        axes.grid(True, linewidth=0.3)
    _stamp(right, run)
    return _save(figure, path)


def mismatch(signoff, path, run):
    samples = sorted((Path(signoff) / "spec" / "mismatch").glob("tt_sample_*"))
    values = [_figures(sample / "post.log")["out_mv"] for sample in samples]
    if len(values) < 30:
        raise DatasheetError(f"{len(values)} mismatch samples, 30 expected")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axes.set_xlabel("output at 120 nA (mV), 30 seeded samples, tt")
    axes.set_ylabel("samples")
    axes.grid(True, linewidth=0.3)
    _stamp(axes, run)
    return _save(figure, path)


RIPPLE_LABELS = (("100", 100.0), ("1k", 1e3), ("10k", 10e3), ("100k", 100e3))


def supply(signoff, path, run):
    """Supply ripple rows against ripple frequency at each corner, and the dips at tt."""
    spec = Path(signoff) / "spec"
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        found = _figures(spec / "supply_ripple" / corner / "post.log")
        frequencies = [frequency / 1e3 for _, frequency in RIPPLE_LABELS]
        left.plot(frequencies, [found[f"mean_err_{label}_pct"] for label, _ in RIPPLE_LABELS], "o-",
                  color=COLOURS[corner], label=f"{corner}, mean")
        left.plot(frequencies, [found[f"envelope_{label}_pct"] for label, _ in RIPPLE_LABELS], "s--",
                  color=COLOURS[corner], label=f"{corner}, peak to peak")
    left.axhline(2, color="gray", linestyle=":")
    left.set_xscale("log")
    left.set_xlabel("ripple frequency (kHz), 50 mV peak")
    left.set_ylabel("amplitude error (%)")
    left.set_title("supply_ripple bench, 120 nA", fontsize=8)
    left.legend(fontsize=5, ncol=2)
    time, envelope, data = _envelope(spec / "supply_dip" / "tt", "supply_dip.txt", ["vout", "supply", "reset"])
    right.plot(time, envelope, color="tab:blue", label="output amplitude (mV)")
    right.plot(data["t"] * 1e3, data["supply"] * 100, color="gray", linewidth=0.6, label="vdd (V x 100)")
    right.set_xlabel("time (ms)")
    right.set_ylim(0, 200)
    right.set_title("supply_dip bench, tt: 1 ms ramp, dips, 10 ms ramp", fontsize=8)
    right.legend(fontsize=6, loc="lower right")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    _stamp(right, run)
    return _save(figure, path)


# ---------------------------------------------------------------- characteristics
def _rows():
    rows = []
    for path in (ROOT / "signoff" / "kosvane.limits.toml", ROOT / "signoff" / "kosvane.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def _source(bench, values_netlist):
    if bench == "model":
        return "model and schematic, pwl_exp extracted"
    deck = ROOT / "benches" / f"{bench}.sp"
    lines = deck.read_text().splitlines() if deck.is_file() else []
    text = "\n".join(line for line in lines if not line.lstrip().startswith("*"))
    if values_netlist in ("schematic", "configured") and EXTRACTED.search(text):
        return "schematic, pwl_exp extracted"
    return "schematic"


def read_values(signoff):
    values = {}
    with open(_need(Path(signoff) / "spec" / "values.csv")) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
            values.setdefault((record["row"], "netlist"), [record["netlist"]])
    return values


def characteristics(values, run):
    header = ["Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Source"]
    lines = [".. Generated by python3 -m kosvane.datasheet; do not edit.", "",
             f"The table gives every row over tt, ss_cold, ff_hot and ss_hot, from {run}. A row run with",
             "seeded mismatch gives its statistic, or its worst sample. Stretch rows gate nothing.", ""]
    table = []
    for row in _rows():
        name = row["name"]
        found = [(corner, value) for (key, corner), numbers in values.items() if key == name and corner != "netlist"
                 for value in numbers]
        if "min" in row and "max" in row:
            limit = f"{row['min']:g} to {row['max']:g}"
        else:
            limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        if row.get("stretch"):
            limit += " (stretch)"
        bench = row["figure"].split(".")[0]
        if not found:
            table.append([row["about"], limit, "", "", "", row.get("unit", ""), "not measured"])
            continue
        numbers = [value for _, value in found]
        typical = [value for corner, value in found if corner == "tt"]
        netlist = values.get((name, "netlist"), [""])[0]
        table.append([row["about"], limit, f"{min(numbers):.4g}",
                      f"{typical[0]:.4g}" if len(typical) == 1 else "", f"{max(numbers):.4g}",
                      row.get("unit", ""), _source(bench, netlist)])
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *table)]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) for line in table]
    return "\n".join(lines + [rule, ""])


def band_comparison(signoff, records, run):
    """The model of `make model` against the band and model benches' channel runs at 10, 20 and 50 kHz."""
    spec = Path(signoff) / "spec"
    header = ["Corner", "Frequency", "Level", "Transistors (mV)", "Model (mV)", "Difference (%)"]
    rows = []
    for corner in CORNERS:
        channel = _figures(spec / "model" / corner / "command.log")
        band = _figures(spec / "band" / corner / "post.log")
        data = records[corner]
        for frequency in (10e3, 20e3, 50e3):
            label = f"{frequency / 1e3:g}k"
            row = data["grid"][_index(data["frequencies"], frequency)]
            for level in (40, 120, 400):
                value = row[_index(data["levels"], level * 1e-9)]["mv"]
                if frequency == 20e3:
                    transistor = channel[f"channel_{level}_mv"]
                else:
                    transistor = band[f"out_{label}_{level}na_mv"]
                rows.append([corner, f"{label}Hz", f"{level} nA", f"{transistor:.2f}", f"{value:.2f}",
                             f"{(value / transistor - 1) * 100:+.2f}"])
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [".. Generated by python3 -m kosvane.datasheet; do not edit.", "",
             f"The table gives the regulated output of the channel and of the model ({run}). The",
             "20 kHz transistor points are the model bench's own channel run, the 10 and 50 kHz",
             "points the band bench's; the model is the one that `make model` builds.", "",
             rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and table.")
    parser.add_argument("signoff")
    parser.add_argument("sweeps")
    parser.add_argument("--run", required=True, help="the run that made the figures, as printed")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    try:
        records = {}
        for corner in CORNERS:
            records[corner] = json.loads(_need(Path(args.sweeps) / "spec" / "model_sweeps" / corner
                                               / "sweeps.json").read_text())
        values = read_values(args.signoff)
        stamp = f"{args.run}; python3 -m kosvane.datasheet"
        written = [
            block_diagram(doc / "block_diagram.png", "python3 -m kosvane.datasheet"),
            gain_law(args.signoff, records, doc / "gain_law.png", stamp),
            amplitude(args.signoff, records, doc / "amplitude.png", stamp),
            thd(args.signoff, records, values, doc / "thd.png", stamp),
            settling(args.signoff, doc / "settling.png", stamp),
            mismatch(args.signoff, doc / "mismatch.png", stamp),
            supply(args.signoff, doc / "supply.png", stamp),
        ]
        table = doc / "characteristics.rst"
        table.write_text(characteristics(values, args.run))
        comparison = doc / "band_comparison.rst"
        comparison.write_text(band_comparison(args.signoff, records, args.run))
        written += [table, comparison]
    except (DatasheetError, measure.MeasureError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

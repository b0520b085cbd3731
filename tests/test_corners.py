# ---------------------------------------------------------------------------
# test_corners.py: known signals through the corner run figures
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from kosvane import corners, measure
from kosvane.measure import MeasureError

FREQUENCY = 20e3
PERIOD = 1 / FREQUENCY
ROOT = Path(__file__).resolve().parent.parent


def levels_run(gain_sign=1.0, hd2_db=None, points=300, levels=(400, 40), frequency=FREQUENCY):
    """Each level for 100 cycles, with a regulated output."""
    period = 1 / frequency
    time = np.arange(100 * len(levels) * points + 1) * period / points
    level = np.array(levels, dtype=float)[np.minimum((time / (100 * period) + 1e-9).astype(int), len(levels) - 1)]
    phase = 2 * np.pi * frequency * time
    tia = 0.95 + level / 4000 * np.sin(phase)
    vga = -gain_sign * 0.03 * np.sin(phase)
    vout = 0.15 * np.sin(phase)
    if hd2_db is not None:
        vout = vout + 0.15 * 10 ** (hd2_db / 20) * np.sin(2 * phase)
    return {"t": time, "level": level, "vout": vout, "tia": tia, "vga": vga,
            "cl": np.where(level > 100, 0.66, 0.93), "hold": np.full_like(time, 0.075),
            "ictrl": np.where(level > 100, 2.9e-6, 8.8e-6), "ipwl": np.where(level > 100, 0.7e-6, 6.3e-6)}


def write_wrdata(path, data, names):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = [data[name] for name in names]
    with open(path, "w") as handle:
        for index, moment in enumerate(data["t"]):
            handle.write(" ".join(f"{moment:.12e} {column[index]:.12e}" for column in columns) + "\n")


def figures_of(data):
    runs = measure.segments(data["t"], data["level"])
    return {wanted: corners.level_figures(data, runs, wanted, FREQUENCY) for wanted in (400, 40)}


def test_phasor_of_a_sine():
    time = np.arange(30 * 300 + 1) * PERIOD / 300
    value = 0.2 + 0.05 * np.cos(2 * np.pi * FREQUENCY * time + 0.4)
    found = corners.phasor(time, value, FREQUENCY, 0, 20)
    assert abs(found) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.4, abs=1e-2)


def test_level_figures_of_the_working_branch():
    found = figures_of(levels_run())
    assert found[400]["amp_400_mv"] == pytest.approx(150, rel=1e-3)
    assert found[400]["sign_400"] == 1.0
    assert found[400]["gain_400_db"] == pytest.approx(20 * np.log10(0.3), abs=0.05)
    assert found[40]["gain_40_db"] == pytest.approx(20 * np.log10(3), abs=0.05)
    assert found[400]["ictrl_400_ua"] == pytest.approx(2.9)
    assert found[40]["cl_40_v"] == pytest.approx(0.93)
    assert found[400]["settle_400_pct"] < 0.1


def test_inverted_branch_has_negative_sign():
    found = figures_of(levels_run(gain_sign=-1.0))
    assert found[400]["sign_400"] == -1.0
    assert corners.wrong_branch(found[400])


def test_railed_control_is_the_wrong_branch():
    figures = figures_of(levels_run())[400]
    assert not corners.wrong_branch(figures)
    assert corners.wrong_branch(figures | {"ictrl_400_ua": 0.01})


def test_level_thd_of_a_second_harmonic():
    found = figures_of(levels_run(hd2_db=-30))
    assert found[400]["thd_400_dbc"] == pytest.approx(-30, abs=0.1)


def test_levels_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        corners.bench_levels(tmp_path)


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("amp_400_mv = 154.4\nthd_400_dbc = -50.4\n")
    assert corners.read_figures(log, ("amp_400_mv", "thd_400_dbc")) == {"amp_400_mv": 154.4, "thd_400_dbc": -50.4}


@pytest.mark.parametrize("text", ["amp_400_mv = 154.4\n", "amp_400_mv = 154.4\nthd_400_dbc = nan\n",
                                  "amp_400_mv = 154.4\nthd_400_dbc = -5O.4\n", ""])
def test_read_figures_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        corners.read_figures(log, ("amp_400_mv", "thd_400_dbc"))


def test_read_figures_without_a_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        corners.read_figures(tmp_path / "post.log", ("amp_400_mv",))


def test_metered_top_cell():
    text = corners.metered_top((ROOT / "cells" / "kosvane.spice").read_text())
    assert ".subckt kosvane_metered " in text
    assert "vmeter_ictrl ictrl_pwl ictrl 0" in text
    assert "vmeter_ipwl  ipwl      ipwl_pwl 0" in text


def test_metered_top_without_pwl_exp_fails():
    text = (ROOT / "cells" / "kosvane.spice").read_text()
    with pytest.raises(MeasureError):
        corners.metered_top(text.replace(" pwl_exp\n", " other\n"))


# ---------------------------------------------------------------- mismatch sample
def test_sample_figures_match_the_mismatch_bench(tmp_path):
    data = levels_run(hd2_db=-40, levels=(400, 120, 40))
    write_wrdata(tmp_path / "mismatch_levels.txt", data, corners.METERED)
    write_wrdata(tmp_path / "mismatch.txt", data, ["vout", "level"])
    found = corners.bench_sample(tmp_path, FREQUENCY)
    reference = measure.bench_mismatch(tmp_path, FREQUENCY)
    for name, value in reference.items():
        assert found[name] == pytest.approx(value, rel=1e-9)
    assert found["out_mv"] == pytest.approx(150, rel=1e-3)
    assert found["thd_40_dbc"] == pytest.approx(-40, abs=0.1)
    assert found["ipwl_40_ua"] == pytest.approx(6.3)
    assert max(found[name] for name in corners.SETTLES) < 0.1
    assert set(corners.SAMPLE_FIGURES) <= set(found)


def test_sample_with_levels_out_of_order_fails(tmp_path):
    write_wrdata(tmp_path / "mismatch_levels.txt", levels_run(levels=(400, 40, 120)), corners.METERED)
    with pytest.raises(MeasureError):
        corners.bench_sample(tmp_path, FREQUENCY)


def test_sample_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        corners.bench_sample(tmp_path, FREQUENCY)


def test_settle_of_a_growing_envelope():
    time = np.arange(20 * 300 + 1) * PERIOD / 300
    envelope = np.where(time < 10 * PERIOD, 0.15, 0.153)
    value = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    assert corners.halves_pct(time, value, FREQUENCY, 0, 20 * PERIOD) == pytest.approx(2.0, rel=1e-3)


def sample_figures(**changes):
    figures = {name: 1.0 for name in corners.SAMPLE_FIGURES}
    figures |= {"amp_400_mv": 150.0, "out_mv": 151.0, "amp_40_mv": 152.0, "thd_400_dbc": -40.0, "thd_40_dbc": -50.0,
                "settle_400_pct": 0.01, "settle_120_pct": 0.02, "settle_40_pct": 0.03, "ictrl_400_ua": 3.0}
    return figures | changes


@pytest.mark.parametrize("changes, marks", [
    ({}, []),
    ({"out_mv": 134.0}, ["band"]),
    ({"amp_40_mv": 166.0}, ["band"]),
    ({"thd_40_dbc": -35.0}, ["thd"]),
    ({"sign_40": -1.0}, ["branch"]),
    ({"settle_120_pct": 1.5}, ["unsettled"]),
    ({"thd_400_dbc": -30.0, "settle_400_pct": 2.0}, ["thd", "unsettled"]),
])
def test_sample_marks(changes, marks):
    assert corners.sample_marks(sample_figures(**changes)) == marks


def write_post(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def test_mismatch_report_counts_every_failure(tmp_path):
    write_post(corners.run_folder(tmp_path, "mismatch", "ss_hot_sample_1"), sample_figures())
    write_post(corners.run_folder(tmp_path, "mismatch", "ss_hot_sample_2"), sample_figures(thd_400_dbc=-30.0))
    garbled = corners.run_folder(tmp_path, "mismatch", "ss_hot_sample_3")
    write_post(garbled, sample_figures())
    (garbled / "post.log").write_text((garbled / "post.log").read_text().replace("out_mv = 151", "out_mv = 15l"))
    write_post(corners.run_folder(tmp_path / "nominal", "mismatch", "ss_hot"), sample_figures())
    text, failed = corners.mismatch_report(tmp_path, ("ss_hot",), 4, tmp_path / "nominal")
    assert failed == 3
    assert text.count("run failed") == 2
    assert "thd" in text


def test_mismatch_report_without_its_nominal_run_fails(tmp_path):
    for sample in (1, 2):
        write_post(corners.run_folder(tmp_path, "mismatch", f"ff_hot_sample_{sample}"), sample_figures())
    assert corners.mismatch_report(tmp_path, ("ff_hot",), 2)[1] == 0
    assert corners.mismatch_report(tmp_path, ("ff_hot",), 2, tmp_path / "nominal")[1] == 1


# ---------------------------------------------------------------- range
def test_range_figures_at_ten_kilohertz(tmp_path):
    write_wrdata(tmp_path / "range.txt", levels_run(frequency=10e3), ["vout", "level", "cl", "ictrl", "ipwl"])
    found = corners.bench_range(tmp_path, 10e3)
    assert found["amp_40_mv"] == pytest.approx(150, rel=1e-3)
    assert found["cl_400_v"] == pytest.approx(0.66)
    assert found["ictrl_40_ua"] == pytest.approx(8.8)
    assert found["ipwl_400_ua"] == pytest.approx(0.7)
    assert found["cl_drift_40_mv"] == pytest.approx(0, abs=1e-9)
    assert found["ictrl_settle_40_pct"] == pytest.approx(0, abs=1e-9)
    assert set(corners.RANGE_FIGURES) <= set(found)


def test_range_run_at_another_frequency_fails(tmp_path):
    write_wrdata(tmp_path / "range.txt", levels_run(frequency=20e3), ["vout", "level", "cl", "ictrl", "ipwl"])
    with pytest.raises(MeasureError):
        corners.bench_range(tmp_path, 10e3)


def test_range_ictrl_still_moving():
    data = levels_run()
    data["ictrl"] = data["ictrl"] * (1 + 0.5 * data["t"] / data["t"][-1])
    runs = measure.segments(data["t"], data["level"])
    found = corners.range_figures(data, runs, 40, FREQUENCY)
    assert found["ictrl_settle_40_pct"] > 1
    figures = {name: 0.0 for name in corners.RANGE_FIGURES} | found
    assert corners.point_marks(figures, 40) == ["unsettled"]


@pytest.mark.parametrize("order", [1, -1])
def test_range_margin_takes_the_largest_in_either_order(order):
    points = {"400 nA, 20 kHz": {"ictrl_ua": 3.0, "ipwl_ua": 0.7},
              "40 nA, 10 kHz": {"ictrl_ua": 9.5, "ipwl_ua": 6.0},
              "40 nA, 50 kHz": {"ictrl_ua": 9.0, "ipwl_ua": 6.5}}
    margin = corners.range_margin(dict(list(points.items())[::order]), 15.0, 10.0)
    assert margin["ictrl_at"] == "40 nA, 10 kHz"
    assert margin["ictrl_ratio"] == pytest.approx(9.5 / 15)
    assert margin["ipwl_at"] == "40 nA, 50 kHz"
    assert margin["ipwl_ratio"] == pytest.approx(0.65)


def test_range_margin_without_points_fails():
    with pytest.raises(MeasureError):
        corners.range_margin({}, 15.0, 10.0)


# ---------------------------------------------------------------- block runs
def clamp_run(glitch=False, stop=1.2):
    """CL rising 0.2 V/ms to where it stops; the sink is 1 nA at 1.15 V and ictrl is (V(CL) - 0.3 V) / 30 kOhm."""
    time = np.linspace(0, 10e-3, 10001)
    cl = np.minimum(0.2e3 * time, stop)
    sink = 1e-9 * np.exp((cl - 1.15) / 0.01)
    if glitch:
        sink[5:10] = 2e-9
    return {"t": time, "cl": cl, "ictrl": np.maximum(cl - 0.3, 0) / 30e3, "sink": sink}


@pytest.mark.parametrize("glitch", [False, True])
def test_clamp_engages_at_one_nanoampere(tmp_path, glitch):
    write_wrdata(tmp_path / "clamp.txt", clamp_run(glitch), ["cl", "ictrl", "sink"])
    found = corners.bench_clamp(tmp_path)
    assert found["clamp_cl_v"] == pytest.approx(1.15, abs=1e-4)
    assert found["clamp_ictrl_ua"] == pytest.approx(0.85 / 30e3 * 1e6, rel=1e-4)
    assert found["stop_cl_v"] == pytest.approx(1.2)


def test_clamp_that_never_engages_fails(tmp_path):
    write_wrdata(tmp_path / "clamp.txt", clamp_run(stop=1.1), ["cl", "ictrl", "sink"])
    with pytest.raises(MeasureError):
        corners.bench_clamp(tmp_path)


def test_clamp_still_moving_at_the_end_fails(tmp_path):
    write_wrdata(tmp_path / "clamp.txt", clamp_run(stop=1.99), ["cl", "ictrl", "sink"])
    with pytest.raises(MeasureError):
        corners.bench_clamp(tmp_path)


def limit_run(slope=0.0):
    """ipwl 0.9 of ictrl up to 11 uA, then 11 uA plus slope times the excess."""
    source = np.linspace(0, 30e-6, 121)
    ictrl = source + 0.1e-6
    ipwl = np.minimum(0.9 * ictrl, 11e-6) + slope * np.maximum(0.9 * ictrl - 11e-6, 0)
    return {"t": source, "ictrl": ictrl, "ipwl": ipwl}


def test_limit_at_ninety_nine_percent(tmp_path):
    write_wrdata(tmp_path / "ipwl_limit.txt", limit_run(), ["ictrl", "ipwl"])
    found = corners.bench_limit(tmp_path)
    assert found["ipwl_final_ua"] == pytest.approx(11)
    assert found["ipwl_limit_ua"] == pytest.approx(10.89)
    assert found["limit_ictrl_ua"] == pytest.approx(10.89 / 0.9, rel=1e-6)
    assert found["ipwl_full_scale_ua"] == pytest.approx(9)


def test_limit_still_rising_fails(tmp_path):
    write_wrdata(tmp_path / "ipwl_limit.txt", limit_run(slope=0.2), ["ictrl", "ipwl"])
    with pytest.raises(MeasureError):
        corners.bench_limit(tmp_path)


def test_limit_file_garbled_fails(tmp_path):
    write_wrdata(tmp_path / "ipwl_limit.txt", limit_run(), ["ictrl", "ipwl"])
    text = (tmp_path / "ipwl_limit.txt").read_text().split("\n")
    (tmp_path / "ipwl_limit.txt").write_text("\n".join(text[:50] + [text[50][:30]] + text[51:]))
    with pytest.raises(MeasureError):
        corners.bench_limit(tmp_path)


# ---------------------------------------------------------------- gain-range table
def range_post(ictrl_40=9.0, ipwl_40=6.0, settle=0.01):
    figures = {name: 0.01 for name in corners.RANGE_FIGURES}
    return figures | {"amp_400_mv": 150.0, "amp_40_mv": 150.0, "cl_400_v": 0.7, "cl_40_v": 0.95, "ictrl_400_ua": 3.0,
                      "ipwl_400_ua": 0.7, "ictrl_40_ua": ictrl_40, "ipwl_40_ua": ipwl_40, "settle_40_pct": settle}


def write_corner(out, corner, clamp=15.0, limit=11.0, **changes):
    for bench, _ in corners.RANGE_BENCHES:
        write_post(corners.run_folder(out, bench, corner), range_post(**changes))
    write_post(corners.run_folder(out, "clamp", corner), {name: clamp for name in corners.CLAMP_FIGURES})
    write_post(corners.run_folder(out, "ipwl_limit", corner), {name: limit for name in corners.LIMIT_FIGURES})


@pytest.mark.parametrize("changes, failed", [
    ({}, 0),
    ({"ictrl_40": 12.5}, 1),
    ({"ictrl_40": 12.5, "ipwl_40": 9.0}, 2),
    ({"settle": 2.0}, 3),
    ({"clamp": 11.0}, 1),
])
def test_erramp_report(tmp_path, changes, failed):
    write_corner(tmp_path, "tt", **changes)
    assert corners.erramp_report(tmp_path, ("tt",))[1] == failed


def test_erramp_report_with_a_run_missing_fails(tmp_path):
    write_corner(tmp_path, "tt")
    (corners.run_folder(tmp_path, "clamp", "tt") / "post.log").unlink()
    text, failed = corners.erramp_report(tmp_path, ("tt",))
    assert failed == 1
    assert "not judged" in text


def test_erramp_command_writes_its_table_and_fails(tmp_path):
    write_corner(tmp_path, "tt")
    write_corner(tmp_path, "ss_hot", ictrl_40=13.0)
    (tmp_path / "provenance.txt").write_text("Cells of a test.\n")
    assert corners.main(["erramp", str(tmp_path), "--corners", "tt,ss_hot"]) == 1
    assert "missed: ictrl" in (tmp_path / "erramp.rst").read_text()

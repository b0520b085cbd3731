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


def levels_run(gain_sign=1.0, hd2_db=None, points=300):
    """400 nA for 100 cycles, then 40 nA for 100 cycles, with a regulated output."""
    time = np.arange(200 * points + 1) * PERIOD / points
    level = np.where(time < 100 * PERIOD, 400.0, 40.0)
    phase = 2 * np.pi * FREQUENCY * time
    tia = 0.95 + np.where(level > 100, 0.1, 0.01) * np.sin(phase)
    vga = -gain_sign * 0.03 * np.sin(phase)
    vout = 0.15 * np.sin(phase)
    if hd2_db is not None:
        vout = vout + 0.15 * 10 ** (hd2_db / 20) * np.sin(2 * phase)
    return {"t": time, "level": level, "vout": vout, "tia": tia, "vga": vga,
            "cl": np.where(level > 100, 0.66, 0.93), "hold": np.full_like(time, 0.075),
            "ictrl": np.where(level > 100, 2.9e-6, 8.8e-6), "ipwl": np.where(level > 100, 0.7e-6, 6.3e-6)}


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

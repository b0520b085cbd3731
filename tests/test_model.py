# ---------------------------------------------------------------------------
# test_model.py: known answers of the channel model and its readers
# ---------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kosvane import blocks, model, sweeps
from kosvane.blocks import BlockError
from kosvane.model import ModelError

CASES = Path(__file__).parent / "cases"
VSET = 0.075
FREQUENCY = 20e3


# ---------------------------------------------------------------- ideal blocks
class Exponential:
    """ipwl = floor * exp(rate * ictrl), the law that the PWL approximates."""

    def __init__(self, floor=0.2e-6, rate=0.35e6):
        self.floor = floor
        self.rate = rate

    def current(self, control):
        return self.floor * np.exp(self.rate * np.asarray(control, dtype=float))


def flat_tia(transimpedance=250e3):
    frequency = np.array([1e2, 1e7])
    return model.Tia(frequency, np.full(2, transimpedance))


def linear_vga(gain_per_ampere=0.6e6):
    current = np.linspace(0, 20e-6, 41)
    gains = np.vstack([gain_per_ampere * current] * 3)
    frequency = np.array([1e2, 1e7])
    return model.Vga(current, (10e3, 20e3, 50e3), gains, response_frequency=frequency, response=np.ones(2))


def ideal_channel(law=None, integrator=1.2e4, resistance=30e3, **detector):
    settings = dict(divider=0.5, corner=1e-6, droop_rate=0.0, frequencies=(20e3,), offsets=(0.0,),
                    mean_to_peak=(0.0,))
    settings.update(detector)
    outamp = model.Outamp((0.0, 20e-6), (5.0, 5.0), (0.5, 0.5))
    erramp = model.Erramp(0.0, math.inf, resistance, integrator)
    return model.Channel(flat_tia(), law or Exponential(), linear_vga(), outamp,
                         model.Detector(**settings), erramp, VSET, control_max=20e-6)


# ---------------------------------------------------------------- law
def test_pure_exponential_has_no_fit_error():
    control = np.linspace(0, 10e-6, 41)
    gain_db = 20 * np.log10(Exponential().current(control))
    error, span = model.line_fit_db(control, gain_db)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert span == pytest.approx(20 * math.log10(math.e) * 0.35e6 * 10e-6, rel=1e-9)


def test_bent_law_has_a_fit_error():
    control = np.linspace(0, 10e-6, 41)
    gain_db = 20 * np.log10(Exponential().current(control)) + 2.0 * np.sin(np.pi * control / 10e-6)
    error, _ = model.line_fit_db(control, gain_db)
    assert 0.5 < error < 2.0


def test_pwl_fit_recovers_its_own_law():
    law = model.PwlLaw(0.19e-6, model.DESIGN_BREAKPOINTS, model.DESIGN_SLOPES)
    control = np.linspace(0, 14e-6, 141)
    fitted, error = model.fit_pwl(control, law.current(control))
    assert error < 0.01
    assert fitted.breakpoints == pytest.approx(model.DESIGN_BREAKPOINTS, abs=0.01e-6)
    assert fitted.slopes == pytest.approx(model.DESIGN_SLOPES, rel=0.01)


def test_mean_below_peak_is_linear_in_the_period():
    detector = model.Detector(1.0, 1e-6, 30.0, (10e3, 20e3, 50e3), (0.0, 0.0, 0.0), (1.6e-3, 1.0e-3, 0.7e-3))
    assert detector.mean_below_peak(20e3) == pytest.approx(1.0e-3)
    # 1/(15 kHz) lies two thirds of the way from 1/(20 kHz) to 1/(10 kHz)
    assert detector.mean_below_peak(15e3) == pytest.approx(1.0e-3 + (1.6e-3 - 1.0e-3) * (1 / 15e3 - 1 / 20e3)
                                                           / (1 / 10e3 - 1 / 20e3))


def test_pwl_fit_refuses_a_bad_sweep():
    control = np.linspace(0, 14e-6, 141)
    with pytest.raises(ModelError):
        model.fit_pwl(control, np.zeros_like(control))
    with pytest.raises(ModelError):
        model.fit_pwl(control[::-1], np.ones_like(control))


# ---------------------------------------------------------------- fixed point
def test_no_offset_and_no_droop_give_twice_vset():
    for level in (40e-9, 120e-9, 400e-9):
        point = ideal_channel().regulate(level, FREQUENCY)
        assert point.regulated
        assert point.amplitude == pytest.approx(2 * VSET, rel=1e-9)


def test_offset_and_droop_raise_the_amplitude_by_their_sum():
    # held mean = A/2 - offset - mean below peak with the ideal divider of 1/2,
    # so A = 2 (vset + offset + mean below peak)
    offset, below = 1e-3, 0.7e-3
    channel = ideal_channel(offsets=(offset,), mean_to_peak=(below,))
    point = channel.regulate(120e-9, FREQUENCY)
    expected = 2 * (VSET + offset + below)
    assert point.amplitude == pytest.approx(expected, rel=1e-9)


def test_divider_loss_raises_the_amplitude():
    point = ideal_channel(divider=0.49).regulate(120e-9, FREQUENCY)
    assert point.amplitude == pytest.approx(VSET / 0.49, rel=1e-9)


def test_out_of_range_input_is_not_regulated():
    channel = ideal_channel()
    assert not channel.regulate(1e-12, FREQUENCY).regulated
    assert not channel.regulate(1e-3, FREQUENCY).regulated


# ---------------------------------------------------------------- settling
def test_first_order_loop_settles_in_its_textbook_time():
    # F(ictrl) = A(ictrl) / 2 - vset with A exponential in ictrl: F' = vset * rate at the fixed point
    rate, integrator, resistance = 0.35e6, 1.2e4, 30e3
    channel = ideal_channel(Exponential(rate=rate), integrator, resistance)
    tau = resistance / (integrator * VSET * rate)
    assert channel.time_constant(120e-9, FREQUENCY) == pytest.approx(tau, rel=1e-4)
    expected = tau * math.log(20 * math.log10(2) / -(20 * math.log10(0.9)))
    assert channel.settling_time(400e-9, 200e-9, FREQUENCY) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("old", [404e-9, 396e-9])
def test_small_step_settling_matches_a_simulated_loop(old):
    # integrate d ictrl/dt = -(gm/CL) / R * F(ictrl) after a 0.09 dB step, to a 0.1 % band
    rate, integrator, resistance = 0.35e6, 1.2e4, 30e3
    channel = ideal_channel(Exponential(rate=rate), integrator, resistance)
    control = channel.regulate(old, FREQUENCY).control
    final = channel.regulate(400e-9, FREQUENCY).amplitude
    step, time, settled = 2e-7, 0.0, 0.0
    while time < 1e-3:
        amplitude = channel.chain(400e-9, FREQUENCY, control)[0]
        if abs(amplitude / final - 1) > 1e-3:
            settled = time
        control -= step * integrator / resistance * channel.error(400e-9, FREQUENCY, control)
        time += step
    assert settled == pytest.approx(channel.settling_time(old, 400e-9, FREQUENCY, band=1e-3), rel=0.02)


def test_small_steps_settle_in_tau_log_step_over_band():
    assert model.first_order_settling(1e-4, -1.0, 0.01) == pytest.approx(
        1e-4 * math.log(1.0 / -(20 * math.log10(0.99))), rel=1e-12)
    assert model.first_order_settling(1e-4, -0.05, 0.1) == 0.0


def test_settling_refuses_a_bad_time_constant():
    with pytest.raises(ModelError):
        model.first_order_settling(-1e-4, -6.0)
    with pytest.raises(ModelError):
        model.first_order_settling(1e-4, 0.0)


# ---------------------------------------------------------------- worst of several
@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_largest_difference_in_either_order(order):
    transistors = [0.150, 0.152, 0.154][::order]
    modelled = [0.1515, 0.1496, 0.1541][::order]
    # +1.0 %, -1.58 %, +0.065 %: the worst is the negative one
    assert model.agreement_pct(modelled, transistors) == pytest.approx(100 * (1 - 0.1496 / 0.152), rel=1e-9)
    modelled = [0.1485, 0.1530, 0.1541][::order]
    # -1.0 %, +0.66 %, +0.065 %
    assert model.agreement_pct(modelled, transistors) == pytest.approx(1.0, rel=1e-9)


def test_agreement_refuses_missing_or_bad_amplitudes():
    with pytest.raises(ModelError):
        model.agreement_pct([0.15, 0.15], [0.15, 0.15, 0.15])
    with pytest.raises(ModelError):
        model.agreement_pct([], [])
    with pytest.raises(ModelError):
        model.agreement_pct([0.15, 0.0], [0.15, 0.15])


# ---------------------------------------------------------------- spectrum and noise
def test_linear_blocks_give_no_harmonics_and_a_cubic_gives_the_third():
    channel = ideal_channel()
    inputs = np.linspace(-0.2, 0.2, 81)
    linear = model.Vga(channel.vga.current, channel.vga.frequencies, channel.vga.gains,
                       (0.0, 20e-6), (inputs, inputs), (inputs, inputs),
                       channel.vga.response_frequency, channel.vga.response)
    lines = model.Channel(channel.tia, channel.pwl, linear, channel.outamp, channel.detector,
                          channel.erramp, VSET, control_max=20e-6).spectrum(120e-9, FREQUENCY)
    assert max(lines[1:]) < 1e-9
    # y = x - 2 x^3: HD3 = 2 a^2 / 4 over 1 - 3 * 2 a^2 / 4 for an input of peak a
    cubic = model.Outamp((0.0, 20e-6), (5.0, 5.0), (0.5, 0.5), (-2.0, -2.0))
    channel = model.Channel(channel.tia, channel.pwl, linear, cubic, channel.detector,
                            channel.erramp, VSET, control_max=20e-6)
    lines = channel.spectrum(120e-9, FREQUENCY)
    point = channel.regulate(120e-9, FREQUENCY)
    vga = point.tia_amplitude * channel.vga.gain(point.ipwl, FREQUENCY)
    assert lines[2] == pytest.approx((2 * vga ** 2 / 4) / (1 - 6 * vga ** 2 / 4), rel=1e-6)
    assert lines[1] < 1e-9 and lines[3] < 1e-9


def test_noise_needs_a_spectrum():
    with pytest.raises(ModelError):
        ideal_channel().output_noise(40e-9, FREQUENCY)


def test_white_noise_integrates_over_the_band():
    channel = ideal_channel()
    frequency = np.logspace(2, 7, 501)
    tia = model.Tia(channel.tia.frequency, channel.tia.magnitude, frequency, np.full(501, 100e-9))
    channel = model.Channel(tia, channel.pwl, channel.vga, channel.outamp, channel.detector,
                            channel.erramp, VSET, control_max=20e-6)
    noise, point = channel.output_noise(40e-9, FREQUENCY)
    gain = point.amplitude / point.tia_amplitude
    assert noise == pytest.approx(100e-9 * gain * math.sqrt(1e6 - 1e3), rel=0.01)


# ---------------------------------------------------------------- readers
def test_missing_block_results_fail(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_pwl(tmp_path)
    with pytest.raises(BlockError):
        blocks.read_detector(tmp_path)
    with pytest.raises(BlockError):
        blocks.read_tia(tmp_path)
    (tmp_path / "erramp_point.txt").write_text("erramp 0.0748 5e-06 12000\n")
    with pytest.raises(BlockError):
        blocks.read_erramp(tmp_path)
    with pytest.raises(BlockError):
        blocks.read_vga(tmp_path)


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "not_numeric.txt", "time_reversed.txt"])
def test_garbled_block_results_fail(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "pwl.txt")
    with pytest.raises(BlockError):
        blocks.read_pwl(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "gain 1e-6 0.45 0.45\n",
    "gain 1e-6 0.45 0.45 0.44x\n",
    "gain 1e-6 0.45 nan 0.44\n",
    "gain 2e-6 0.90 0.90 0.88\ngain 1e-6 0.45 0.45 0.44\n",
])
def test_garbled_gain_lines_fail(tmp_path, text):
    (tmp_path / "vga_gain.txt").write_text("* ipwl, then the gain at 10, 20 and 50 kHz\n" + text)
    with pytest.raises(BlockError):
        blocks.read_vga(tmp_path)


def test_erramp_off_its_operating_point_fails(tmp_path):
    hold = np.linspace(0.073, 0.077, 11)
    (tmp_path / "erramp_dc.txt").write_text("".join(
        f"{value:.6e} {10e-6 * (0.077 - value) / 0.004:.6e} {value:.6e} {0.5:.6e}\n" for value in hold))
    (tmp_path / "erramp_point.txt").write_text("erramp 0.0748 2e-06 12000\n")
    with pytest.raises(BlockError):
        blocks.read_erramp(tmp_path)


def test_failed_simulation_is_refused(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: deck\nError: no such vector v(out)\n")

    class Done:
        def wait(self):
            return 0

    with pytest.raises(BlockError):
        blocks.finish("deck", Done(), log)
    log.write_text("Circuit: deck\nNo. of Data Rows : 10\n")
    assert "Data Rows" in blocks.finish("deck", Done(), log)

    class Crashed:
        def wait(self):
            return 1

    with pytest.raises(BlockError):
        blocks.finish("deck", Crashed(), log)


def test_deck_without_its_includes_is_refused(tmp_path, monkeypatch):
    (tmp_path / "bare.sp").write_text("bare\n.include cells.spice\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", tmp_path)
    corner = blocks.Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    with pytest.raises(BlockError):
        blocks.deck_text("bare", corner)
    with pytest.raises(BlockError):
        blocks.deck_text("no_such_deck", corner)


# ---------------------------------------------------------------- budget and records
def test_budget_terms_add_to_the_departure_from_twice_vset():
    channel = ideal_channel(divider=0.49, offsets=(0.5e-3,), mean_to_peak=(0.7e-3,))
    result = sweeps.budget(channel)
    # first order: the cross terms of 2 % and 1.6 % leave about 0.05 %
    assert result["departure_pct"] == pytest.approx(sum(result["terms"].values()), abs=0.1)
    assert result["terms"]["detector divider Cd / (Cd + 2 Cx + Cin) against 1/2"] == pytest.approx(
        100 * (0.5 / 0.49 - 1), rel=1e-9)
    assert result["terms"]["erramp offset"] == 0.0


def test_missing_mismatch_samples_fail(tmp_path):
    folder = tmp_path / "spec" / "model_mismatch" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("detector_offset_mv = 0.3\n")
    with pytest.raises(SystemExit):
        sweeps.read_mismatch(tmp_path)


def test_values_without_the_mismatch_row_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nfunction,tt,154,mV,schematic\n")
    with pytest.raises(SystemExit):
        sweeps.mismatch_sigma(tmp_path / "values.csv")
    with pytest.raises(SystemExit):
        sweeps.mismatch_sigma(tmp_path / "no_such.csv")
    (tmp_path / "values.csv").write_text('row,where,value,unit,netlist\n'
                                         'mismatch_sigma,"tt, sigma of 30 samples",3.39,mV,schematic\n')
    assert sweeps.mismatch_sigma(tmp_path / "values.csv") == 3.39


# ---------------------------------------------------------------- large-signal step
def test_fast_droop_step_matches_the_small_signal_time():
    # with a droop far faster than the loop, the held level follows each cycle's peak
    channel = ideal_channel(Exponential(rate=0.35e6), 1.2e4, 30e3, droop_rate=1e6)
    small = channel.settling_time(404e-9, 400e-9, FREQUENCY, band=1e-3)
    large = channel.step_settling(404e-9, 400e-9, FREQUENCY, band=1e-3)
    assert large == pytest.approx(small, abs=1.5 / FREQUENCY)


def test_slow_droop_holds_the_loop_back():
    fast = ideal_channel(droop_rate=1e6).step_settling(400e-9, 200e-9, FREQUENCY)
    slow = ideal_channel(droop_rate=30.0).step_settling(400e-9, 200e-9, FREQUENCY)
    # the loop sees only the droop, 1.5 mV a cycle, while the output sits below the held level
    assert slow > 2 * fast


def test_large_signal_step_refuses_an_upward_step():
    with pytest.raises(ModelError):
        ideal_channel().step_envelope(200e-9, 400e-9, FREQUENCY)


def test_vga_gain_is_held_past_its_table():
    vga = linear_vga()
    assert vga.gain(30e-6, FREQUENCY) == pytest.approx(vga.gain(20e-6, FREQUENCY), rel=1e-12)
    assert vga.gain(-1e-6, FREQUENCY) == pytest.approx(vga.gain(0.0, FREQUENCY), abs=1e-12)

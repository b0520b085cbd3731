# ---------------------------------------------------------------------------
# test_measure.py: known signals through the bench measurements
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from kosvane import measure
from kosvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
WRITTEN = CASES / "written"
FREQUENCY = 20e3
PERIOD = 1 / FREQUENCY


def tone(cycles, amplitude, offset=0.0, harmonics=(), points=300, phase=0.3):
    time = np.arange(int(cycles * points) + 1) * PERIOD / points
    value = offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase)
    for order, level_db in harmonics:
        value += amplitude * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * FREQUENCY * time + 1.1 * order)
    return time, value


def write_wrdata(path, time, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("# written by tests/test_measure.py\n")
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.9e} {column[index]:.9e}" for column in columns) + "\n")


# ---------------------------------------------------------------- amplitude
def test_amplitude_of_a_sine():
    time, value = tone(12, 0.075)
    assert measure.amplitude(time, value, FREQUENCY, 0, 10 * PERIOD) == pytest.approx(0.075, rel=1e-3)


def test_amplitude_ignores_offset():
    time, value = tone(12, 0.075, offset=0.3)
    assert measure.amplitude(time, value, FREQUENCY, 0, 10 * PERIOD) == pytest.approx(0.075, rel=1e-3)
    time, value = tone(12, 0.075, offset=-0.5)
    assert measure.amplitude(time, value, FREQUENCY, 0, 10 * PERIOD) == pytest.approx(0.075, rel=1e-3)


def test_amplitude_per_cycle_follows_a_step():
    time, value = tone(20, 1.0)
    value = np.where(time < 10 * PERIOD, 0.5 * value, value)
    centres, amplitudes = measure.cycle_amplitudes(time, value, FREQUENCY, 0, 20 * PERIOD)
    assert len(amplitudes) == 20
    assert amplitudes[:9] == pytest.approx(0.5, rel=2e-3)
    assert amplitudes[11:] == pytest.approx(1.0, rel=2e-3)


def test_amplitude_window_outside_data_fails():
    time, value = tone(5, 1.0)
    with pytest.raises(MeasureError):
        measure.amplitude(time, value, FREQUENCY, 0, 10 * PERIOD)
    with pytest.raises(MeasureError):
        measure.amplitude(time, value, FREQUENCY, 0, 0.5 * PERIOD)


# ---------------------------------------------------------------- THD
def test_thd_reads_a_third_harmonic():
    time, value = tone(22, 0.1, harmonics=[(3, -40)])
    assert measure.thd_dbc(time, value, FREQUENCY, PERIOD, 20) == pytest.approx(-40, abs=0.5)


def test_thd_sums_harmonics_two_to_nine():
    time, value = tone(22, 0.1, harmonics=[(2, -46), (9, -46)])
    assert measure.thd_dbc(time, value, FREQUENCY, PERIOD, 20) == pytest.approx(-43, abs=0.5)
    time, value = tone(22, 0.1, harmonics=[(10, -30)])
    assert measure.thd_dbc(time, value, FREQUENCY, PERIOD, 20) < -80


def test_thd_of_a_clean_tone_is_low():
    time, value = tone(22, 0.1, offset=0.2)
    assert measure.thd_dbc(time, value, FREQUENCY, PERIOD, 20) < -80


# ---------------------------------------------------------------- settling
def envelope(initial, final, tau, step=1e-3, stop=6e-3):
    centres = np.arange(PERIOD / 2, stop, PERIOD)
    values = np.where(centres <= step, initial,
                      final + (initial - final) * np.exp(-(centres - step) / tau))
    return centres, values


@pytest.mark.parametrize("initial,final", [(150.0, 75.0), (75.0, 150.0)])
def test_settling_time_both_directions(initial, final):
    tau = 0.4e-3
    centres, values = envelope(initial, final, tau)
    expected = tau * math.log(abs(initial - final) / (0.1 * final))
    assert measure.settling_time(centres, values, 1e-3, final) == pytest.approx(expected, rel=0.03)


def test_settling_time_unsettled_fails():
    centres, values = envelope(150.0, 75.0, 5e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(centres, values, 1e-3, 75.0)


def test_overshoot_of_a_ringing_recovery():
    centres = (np.arange(12) + 0.5) * PERIOD
    values = np.array([100, 100, 126, 118, 104, 96, 90, 95, 99, 101, 100, 100], dtype=float)
    step = 2 * PERIOD
    assert measure.overshoot_pct(centres, values, step, 100.0) == pytest.approx(10 / 26 * 100)
    downward = 200 - values
    assert measure.overshoot_pct(centres, downward, step, 100.0) == pytest.approx(10 / 26 * 100)


def test_overshoot_of_a_clean_recovery_is_zero():
    centres = (np.arange(8) + 0.5) * PERIOD
    values = np.array([100, 100, 80, 90, 96, 99, 100, 100], dtype=float)
    assert measure.overshoot_pct(centres, values, 2 * PERIOD, 100.0) == 0.0


def test_ripple():
    values = np.array([99.0, 101.0, 100.0, 100.5])
    assert measure.ripple_pct(values) == pytest.approx(2.0 / 100.125 * 100)


# ---------------------------------------------------------------- worst picks
def test_worst_db_either_order():
    assert measure.worst_db([150.0, 140.0, 165.0], 150.0) == pytest.approx(20 * math.log10(165 / 150))
    assert measure.worst_db([165.0, 140.0, 150.0], 150.0) == pytest.approx(20 * math.log10(165 / 150))
    assert measure.worst_db([130.0, 160.0], 150.0) == pytest.approx(20 * math.log10(150 / 130))


def test_ratio_either_order():
    assert measure.ratio(1.0, 1.5) == pytest.approx(1.5)
    assert measure.ratio(1.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.ratio(0.0, 1.0)


# ---------------------------------------------------------------- files
@pytest.mark.parametrize("name", ["empty.txt", "truncated.txt", "not_numeric.txt", "time_reversed.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["vout", "level"])


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["vout", "level"])


def loop_case(folder, amplitudes, powers):
    points = 100
    pieces_time, pieces_out, pieces_level, pieces_power = [], [], [], []
    start = 0.0
    for level, out in amplitudes:
        time = start + np.arange(12 * points) * PERIOD / points
        pieces_time.append(time)
        pieces_out.append(0.004 + out * np.sin(2 * np.pi * FREQUENCY * time))
        pieces_level.append(np.full_like(time, level))
        pieces_power.append(np.full_like(time, powers[level]))
        start = time[-1] + PERIOD / points
    write_wrdata(folder / "loop.txt", np.concatenate(pieces_time),
                 [np.concatenate(pieces_out), np.concatenate(pieces_level), np.concatenate(pieces_power)])


@pytest.mark.parametrize("order", [1, -1])
def test_loop_bench_figures(order):
    folder = WRITTEN / f"loop_{order}"
    levels = [(120, 0.150), (40, 0.160), (70, 0.152), (220, 0.147), (400, 0.140)][::order]
    powers = {120: 300e-6, 40: 310e-6, 70: 305e-6, 220: 320e-6, 400: 330e-6}
    if order < 0:
        powers = {120: 300e-6, 40: 330e-6, 70: 305e-6, 220: 320e-6, 400: 310e-6}
    loop_case(folder, levels, powers)
    figures = measure.bench_loop(folder, FREQUENCY)
    assert figures["out_120_mv"] == pytest.approx(150, rel=2e-3)
    assert figures["reg_err_db"] == pytest.approx(20 * math.log10(150 / 140), abs=0.01)
    assert figures["power_uw"] == pytest.approx(330, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(4, abs=0.05)


def test_loop_bench_without_reference_level_fails():
    folder = WRITTEN / "loop_no_reference"
    loop_case(folder, [(40, 0.15), (400, 0.15)], {40: 1e-4, 400: 1e-4})
    assert measure.main(["loop", "--dir", str(folder)]) == 1


# ---------------------------------------------------------------- recovery benches
def envelope_case(levels, envelope, points=100):
    """A tone whose amplitude follows envelope(time), with the drive level of each span."""
    stop = levels[-1][0]
    time = np.arange(int(round(stop / PERIOD * points))) * PERIOD / points
    level = np.zeros_like(time)
    for end, value in reversed(levels):
        level[time < end] = value
    return time, level, envelope(time) * np.sin(2 * np.pi * FREQUENCY * time)


def step_envelope(step, settle):
    """0.3 before the step, then 0.15 after a linear recovery of settle seconds from 0.05."""
    def envelope(time):
        recovered = np.clip((time - step) / settle, 0, 1)
        return np.where(time < step, 0.3, 0.05 + 0.10 * recovered)
    return envelope


def test_recovery_up20_time():
    time, level, value = envelope_case([(2e-3, 40), (6e-3, 400)], step_envelope(2e-3, 1e-3))
    folder = WRITTEN / "recovery_up20"
    write_wrdata(folder / "recovery_up20.txt", time, [value, level])
    figures = measure.bench_recovery_up20(folder, FREQUENCY)
    # the band's lower edge, 0.135, is passed 0.85 of the way through the recovery
    assert figures["t_up20_ms"] == pytest.approx(0.85, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.5e-3, 1.5e-3), (1.5e-3, 0.5e-3)])
def test_recovery_up6_times_in_both_orders(first, second):
    def envelope(time):
        return np.where(time < 5e-3, step_envelope(2e-3, first)(time), step_envelope(7e-3, second)(time))
    time, level, value = envelope_case([(2e-3, 200), (5e-3, 400), (7e-3, 40), (11e-3, 80)], envelope)
    folder = WRITTEN / f"recovery_up6_{first:g}"
    write_wrdata(folder / "recovery_up6.txt", time, [value, level])
    figures = measure.bench_recovery_up6(folder, FREQUENCY)
    assert figures["t_up_high_ms"] == pytest.approx(0.85 * first * 1e3, abs=0.05)
    assert figures["t_up_low_ms"] == pytest.approx(0.85 * second * 1e3, abs=0.05)


def loop_stability_envelope(tau):
    """0.15 at every level; after the 50 to 40 nA step at 3 ms, a dip of 10 % that recovers with tau."""
    def envelope(time):
        dip = np.where(time < 3e-3, 0.0, 0.1 * np.exp(-(time - 3e-3) / tau))
        return 0.15 * (1 - dip)
    return envelope


def test_loop_stability_recovery_at_40na():
    tau = 0.2e-3
    time, level, value = envelope_case([(2e-3, 40), (3e-3, 50), (7e-3, 40)], loop_stability_envelope(tau))
    folder = WRITTEN / "loop_stability"
    write_wrdata(folder / "loop_stability.txt", time, [value, level])
    figures = measure.bench_loop_stability(folder, FREQUENCY)
    # from 10 % below to 0.5 % below: tau ln 20
    assert figures["recovery_40na_ms"] == pytest.approx(tau * math.log(20) * 1e3, abs=0.03)


def test_loop_stability_without_the_40na_step_fails():
    time, level, value = envelope_case([(2e-3, 40), (3e-3, 50), (7e-3, 45)], loop_stability_envelope(0.2e-3))
    folder = WRITTEN / "loop_stability_no_step"
    write_wrdata(folder / "loop_stability.txt", time, [value, level])
    with pytest.raises(MeasureError):
        measure.bench_loop_stability(folder, FREQUENCY)


def test_recovery_input_from_zero():
    time, level, value = envelope_case([(2e-3, 0), (6e-3, 40)], step_envelope(2e-3, 2e-3))
    folder = WRITTEN / "recovery_input"
    write_wrdata(folder / "recovery_input.txt", time, [value, level])
    assert measure.bench_recovery_input(folder, FREQUENCY)["t_no_input_ms"] == pytest.approx(1.7, abs=0.05)


def test_recovery_unsettled_at_the_end_fails():
    time, level, value = envelope_case([(2e-3, 40), (4e-3, 400)], step_envelope(2e-3, 3e-3))
    folder = WRITTEN / "recovery_unsettled"
    write_wrdata(folder / "recovery_up20.txt", time, [value, level])
    assert measure.main(["recovery_up20", "--dir", str(folder)]) == 1


def test_recovery_parked_at_the_gain_floor_fails():
    def envelope(time):
        return np.where(time < 2e-3, 0.15, 0.048)
    time, level, value = envelope_case([(2e-3, 40), (6e-3, 400)], envelope)
    folder = WRITTEN / "recovery_floor"
    write_wrdata(folder / "recovery_up20.txt", time, [value, level])
    assert measure.main(["recovery_up20", "--dir", str(folder)]) == 1


# ---------------------------------------------------------------- band bench
def band_file(path, frequency, levels, points=100, offset=0.012):
    """Whole cycles at each (level, amplitude, cycles), as the band deck writes them."""
    period = 1 / frequency
    count = sum(cycles for _, _, cycles in levels) * points
    time = np.arange(count + 1) * period / points
    level = np.zeros_like(time)
    out = np.zeros_like(time)
    start = 0.0
    for wanted, value, cycles in levels:
        inside = time >= start - 1e-12
        level[inside] = wanted
        out[inside] = value
        start += cycles * period
    write_wrdata(path, time, [offset + out * np.sin(2 * np.pi * frequency * time), level])


def band_case(folder, amplitudes, reference=0.150, cycles=30):
    """amplitudes: {(label, level): volts} for 10k and 50k at 400, 120 and 40 nA."""
    band_file(folder / "band_20k.txt", 20e3, [(400, 0.151, cycles), (120, reference, cycles)])
    for label, frequency in (("10k", 10e3), ("50k", 50e3)):
        band_file(folder / f"band_{label}.txt", frequency,
                  [(level, amplitudes[label, level], cycles) for level in (400, 120, 40)])


BAND_EVEN = {("10k", 400): 0.151, ("10k", 120): 0.150, ("10k", 40): 0.149,
             ("50k", 400): 0.152, ("50k", 120): 0.150, ("50k", 40): 0.148}


def test_band_bench_figures():
    folder = WRITTEN / "band"
    amplitudes = dict(BAND_EVEN)
    amplitudes["50k", 40] = 0.156
    band_case(folder, amplitudes, reference=0.144)
    figures = measure.bench_band(folder, FREQUENCY)
    assert figures["out_20k_120na_mv"] == pytest.approx(144, rel=2e-3)
    assert figures["out_50k_40na_mv"] == pytest.approx(156, rel=2e-3)
    assert figures["out_10k_400na_mv"] == pytest.approx(151, rel=2e-3)
    assert figures["band_err_db"] == pytest.approx(20 * math.log10(156 / 144), abs=0.01)


@pytest.mark.parametrize("high, low", [(0.160, 0.145), (0.155, 0.138)])
@pytest.mark.parametrize("first, last", [(("10k", 40), ("50k", 400)), (("50k", 400), ("10k", 40))])
def test_band_bench_largest_deviation_either_sign_and_place(high, low, first, last):
    folder = WRITTEN / f"band_{high:g}_{low:g}_{first[0]}"
    amplitudes = dict(BAND_EVEN)
    amplitudes[first] = high
    amplitudes[last] = low
    band_case(folder, amplitudes)
    expected = max(20 * math.log10(high / 0.150), 20 * math.log10(0.150 / low))
    assert measure.bench_band(folder, FREQUENCY)["band_err_db"] == pytest.approx(expected, abs=0.01)


def test_band_bench_missing_file_fails():
    folder = WRITTEN / "band_missing"
    band_case(folder, BAND_EVEN)
    (folder / "band_50k.txt").unlink()
    assert measure.main(["band", "--dir", str(folder)]) == 1


def test_band_bench_garbled_file_fails():
    folder = WRITTEN / "band_garbled"
    band_case(folder, BAND_EVEN)
    (folder / "band_10k.txt").write_text((CASES / "not_numeric.txt").read_text())
    assert measure.main(["band", "--dir", str(folder)]) == 1


def test_band_bench_unregulated_level_fails():
    folder = WRITTEN / "band_unregulated"
    amplitudes = dict(BAND_EVEN)
    amplitudes["50k", 40] = 0.130
    band_case(folder, amplitudes)
    assert measure.main(["band", "--dir", str(folder)]) == 1


def test_band_bench_moving_level_fails():
    folder = WRITTEN / "band_moving"
    band_case(folder, BAND_EVEN)
    data = measure.read_wrdata(folder / "band_10k.txt", ["vout", "level"])
    time = data["t"]
    rising = np.where(data["level"] == 120, 1 + 0.1 * (time - 3e-3) / 3e-3, 1.0)
    write_wrdata(folder / "band_10k.txt", time, [data["vout"] * rising, data["level"]])
    assert measure.main(["band", "--dir", str(folder)]) == 1


def test_band_bench_run_at_another_frequency_fails():
    folder = WRITTEN / "band_frequency"
    band_case(folder, BAND_EVEN)
    band_file(folder / "band_10k.txt", 20e3,
              [(level, BAND_EVEN["10k", level], 60) for level in (400, 120, 40)])
    assert measure.main(["band", "--dir", str(folder)]) == 1


# ---------------------------------------------------------------- supply benches
def test_carrier_amplitude_ignores_a_tone_at_five_times_the_carrier():
    time, value = tone(10, 0.15, offset=0.01)
    value = value + 0.01 * np.sin(2 * np.pi * 5 * FREQUENCY * time + 0.7)
    amplitudes = measure.carrier_amplitudes(time, value, FREQUENCY, 0, 10 * PERIOD)
    assert amplitudes == pytest.approx(np.full(10, 0.15), rel=1e-3)
    halves = measure.cycle_amplitudes(time, value, FREQUENCY, 0, 10 * PERIOD)[1]
    assert halves.mean() > 0.155


def test_tone_amplitude_reads_one_tone_of_two():
    time = np.linspace(0, 2e-3, 40001)
    value = 0.05 * np.sin(2 * np.pi * 1e3 * time) + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    assert measure.tone_amplitude(time, value, 1e3, 0, 2e-3) == pytest.approx(0.05, rel=1e-3)
    assert measure.tone_amplitude(time, value, FREQUENCY, 0, 2e-3) == pytest.approx(0.15, rel=1e-3)


def ripple_case(folder, envelope, ripple_peak=0.05, reset=None, points=64):
    stop = 18.5e-3
    time = np.arange(int(round(stop / PERIOD * points)) + 1) * PERIOD / points
    supply = np.full_like(time, 1.8)
    for start, stop_, frequency in ((3.5e-3, 4e-3, 100e3), (4e-3, 5e-3, 10e3), (5e-3, 7e-3, 1e3), (7e-3, 1, 100.0)):
        inside = (time >= start) & (time < stop_)
        supply[inside] += ripple_peak * np.sin(2 * np.pi * frequency * (time[inside] - start))
    value = envelope(time) * np.sin(2 * np.pi * FREQUENCY * time)
    reset = np.zeros_like(time) if reset is None else reset(time)
    write_wrdata(folder / "supply_ripple.txt", time, [value, supply, reset])


@pytest.mark.parametrize("order", [1, -1])
def test_supply_ripple_worst_window_either_order(order):
    shifts = {(3.7e-3, 4.0e-3): 1.01, (6.0e-3, 7.0e-3): 0.97}
    if order < 0:
        shifts = {(3.7e-3, 4.0e-3): 0.97, (6.0e-3, 7.0e-3): 1.01}

    def envelope(time):
        scale = np.ones_like(time)
        for (start, stop), factor in shifts.items():
            scale[(time >= start) & (time < stop)] = factor
        return 0.15 * scale
    folder = WRITTEN / f"supply_ripple_{order}"
    ripple_case(folder, envelope)
    figures = measure.bench_supply_ripple(folder, FREQUENCY)
    assert figures["mean_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["envelope_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["reset_edges"] == 0


def test_supply_ripple_envelope_peak_to_peak():
    def envelope(time):
        wobble = np.where((time >= 6e-3) & (time < 7e-3), 0.003 * np.sin(2 * np.pi * 1e3 * time), 0)
        return 0.15 + wobble
    folder = WRITTEN / "supply_ripple_envelope"
    ripple_case(folder, envelope)
    figures = measure.bench_supply_ripple(folder, FREQUENCY)
    assert figures["envelope_1k_pct"] == pytest.approx(4.0, abs=0.1)
    assert figures["envelope_pct"] == pytest.approx(4.0, abs=0.1)


def test_supply_ripple_counts_reset_edges():
    def reset(time):
        return np.where((time > 8e-3) & (time < 8.1e-3), 1.8, 0.0)
    folder = WRITTEN / "supply_ripple_reset"
    ripple_case(folder, lambda time: np.full_like(time, 0.15), reset=reset)
    assert measure.bench_supply_ripple(folder, FREQUENCY)["reset_edges"] == 2


def test_supply_ripple_without_ripple_fails():
    folder = WRITTEN / "supply_ripple_none"
    ripple_case(folder, lambda time: np.full_like(time, 0.15), ripple_peak=0.0)
    assert measure.main(["supply_ripple", "--dir", str(folder)]) == 1


def dip_case(folder, settle=1e-3, low=1.2, reset_extra=False, reset_missing=False, points=64):
    stop = 27.5e-3
    time = np.arange(int(round(stop / PERIOD * points)) + 1) * PERIOD / points
    corners = [(0, 0), (1e-3, 1.8), (5e-3, 1.8), (5.01e-3, 0), (5.11e-3, 0), (5.12e-3, 1.8),
               (9.2e-3, 1.8), (9.21e-3, low), (9.23e-3, low), (9.24e-3, 1.8), (13.3e-3, 1.8),
               (13.31e-3, 0), (13.41e-3, 0), (23.41e-3, 1.8), (27.5e-3, 1.8)]
    supply = np.interp(time, *zip(*corners))
    events = ((0, 1e-3), (5e-3, 5.12e-3), (9.2e-3, 9.24e-3), (13.3e-3, 23.41e-3))
    envelope = np.full_like(time, 0.15)
    for start, back in events:
        recovering = (time >= start) & (time < back + settle)
        envelope[recovering] = 0.05 + 0.10 * np.clip((time[recovering] - back) / settle, 0, 1)
    value = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    high = supply < 1.3
    if reset_extra:
        high |= (time > 22e-3) & (time < 22.05e-3) | (time > 22.1e-3) & (time < 22.15e-3)
    if reset_missing:
        high &= ~((time > 9.1e-3) & (time < 9.5e-3))
    write_wrdata(folder / "supply_dip.txt", time, [value, supply, np.where(high, supply, 0.0)])


def test_supply_dip_recoveries():
    folder = WRITTEN / "supply_dip"
    dip_case(folder)
    figures = measure.bench_supply_dip(folder, FREQUENCY)
    for name in ("ramp", "dip_zero", "dip_low", "ramp_slow"):
        assert figures[f"t_{name}_ms"] == pytest.approx(0.9, abs=0.06)
    assert figures["reset_missed"] == 0
    assert figures["reset_extra_edges"] == 0


def test_supply_dip_chatter_and_missed_reset():
    folder = WRITTEN / "supply_dip_faults"
    dip_case(folder, reset_extra=True, reset_missing=True)
    figures = measure.bench_supply_dip(folder, FREQUENCY)
    assert figures["reset_missed"] == 1
    assert figures["reset_extra_edges"] == 6


def test_supply_dip_wrong_depth_fails():
    folder = WRITTEN / "supply_dip_depth"
    dip_case(folder, low=1.5)
    assert measure.main(["supply_dip", "--dir", str(folder)]) == 1


def test_supply_dip_garbled_fails():
    folder = WRITTEN / "supply_dip_garbled"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "supply_dip.txt").write_text("0 0.1 0 1.8\n1e-6 x 1e-6 1.8\n")
    assert measure.main(["supply_dip", "--dir", str(folder)]) == 1


def trip_case(folder, rise=1.35, fall=1.27, chatter=False):
    time = np.linspace(0, 17e-3, 17001)
    supply = np.interp(time, [0, 5e-3, 6e-3, 11e-3, 12e-3, 17e-3], [0, 1.8, 1.8, 1.0, 1.0, 1.8])
    good = np.zeros_like(time)
    up = True
    for index in range(1, len(time)):
        level = supply[index]
        up = level > rise if not up else level > fall
        if time[index] < 6e-3:
            up = level > rise
        good[index] = level if up else 0.0
    if chatter:
        good[(time > 5.5e-3) & (time < 5.52e-3)] = 0.0
    reset = np.where((good > 0) & (time > 3.5e-3), 0.0, supply)
    current = np.full_like(time, -0.6e-6)
    write_wrdata(folder / "reset_trip.txt", time, [supply, reset, good, current])


def test_reset_trip_hysteresis_and_current():
    folder = WRITTEN / "reset_trip"
    trip_case(folder)
    figures = measure.bench_reset_trip(folder, FREQUENCY)
    assert figures["trip_v"] == pytest.approx(1.35, abs=0.005)
    assert figures["trip_fall_v"] == pytest.approx(1.27, abs=0.005)
    assert figures["hysteresis_mv"] == pytest.approx(80, abs=5)
    assert figures["supply_good_ua"] == pytest.approx(0.6)
    assert figures["good_extra_edges"] == 0


def test_reset_trip_counts_chatter():
    folder = WRITTEN / "reset_trip_chatter"
    trip_case(folder, chatter=True)
    figures = measure.bench_reset_trip(folder, FREQUENCY)
    assert figures["good_extra_edges"] == 2
    assert figures["trip_fall_v"] == pytest.approx(1.27, abs=0.005)


def test_reset_trip_missing_file_fails():
    assert measure.main(["reset_trip", "--dir", str(WRITTEN / "reset_trip_none")]) == 1


def test_ripple_carrier_beat():
    time = np.arange(int(7e-3 / PERIOD * 64) + 1) * PERIOD / 64
    supply = 1.8 + np.where(time >= 4e-3, 0.05 * np.sin(2 * np.pi * 19e3 * (time - 4e-3)), 0)
    envelope = 0.15 * (1 + np.where(time >= 4e-3, 0.01 * np.sin(2 * np.pi * 1e3 * time), 0))
    folder = WRITTEN / "ripple_carrier"
    write_wrdata(folder / "ripple_carrier.txt", time, [envelope * np.sin(2 * np.pi * FREQUENCY * time), supply])
    figures = measure.bench_ripple_carrier(folder, FREQUENCY)
    assert figures["envelope_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["mean_err_pct"] == pytest.approx(0.0, abs=0.01)

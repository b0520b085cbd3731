# ---------------------------------------------------------------------------
# model.py: equations of the channel and its amplitude loop
# ---------------------------------------------------------------------------
"""The channel as equations, one function a block.

Every parameter comes from a block run (kosvane.blocks) at one corner; the
bench resonator's values are the only constants. The loop regulates the cycle
mean of the detector's held level: at the fixed point that mean equals what
erramp needs at vset for the control current that the gain chain asks for.
Noise and jitter come from the TIA's .noise alone and are estimates; the
VGA's and outamp's own noise is left out.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize
from scipy.interpolate import PchipInterpolator


class ModelError(ValueError):
    """Block parameters that cannot give the figure asked for."""


# ---------------------------------------------------------------- resonator
@dataclass(frozen=True)
class Resonator:
    """Series RLC of the benches, Q 10, retuned to each frequency, with C0 across it."""
    motional_resistance: float = 1e6
    feedthrough: float = 1e-12
    source: float = 1e3

    def input_current(self, level, frequency):
        """Peak current into the TIA for a motional current `level` driven at resonance.

        The drive node sits at Rm times the motional current, so C0 adds a
        quadrature current omega C0 Rm of it.
        """
        motional = level * self.motional_resistance / (self.motional_resistance + self.source)
        feedthrough = 2 * math.pi * frequency * self.feedthrough * self.motional_resistance
        return motional * math.hypot(1.0, feedthrough)


# ---------------------------------------------------------------- TIA
@dataclass(frozen=True)
class Tia:
    """Transimpedance |Z(f)| from the TIA's .ac with the resonator on its input, and its output noise.

    Rf and Cf alone give Rf / |1 + j 2 pi f Rf Cf|. The .ac departs from that
    above 10 kHz: vcm, the opamp's reference, is a divider node that carries
    2.7 % of the output at 10 kHz and 12 % at 56 kHz (tt) through the VGA's
    input gates, so the table is used as it is.
    """
    frequency: np.ndarray
    magnitude: np.ndarray
    noise_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(0))

    @property
    def feedback_resistance(self):
        return float(self.magnitude[0])

    def transimpedance(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"TIA: {frequency:g} Hz lies outside the .ac sweep")
        return float(np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.magnitude))))


# ---------------------------------------------------------------- pwl_exp
@dataclass(frozen=True)
class PwlLaw:
    """ipwl = floor + sum of slope_k * max(0, ictrl / 4 - breakpoint_k)."""
    floor: float
    breakpoints: tuple
    slopes: tuple

    def current(self, control):
        control = np.asarray(control, dtype=float)
        total = np.full(control.shape, self.floor)
        for breakpoint, slope in zip(self.breakpoints, self.slopes):
            total = total + slope * np.maximum(0.0, control / 4 - breakpoint)
        return total


# design table of pwl_exp.spice: start of the fit
DESIGN_BREAKPOINTS = (0.0, 0.247e-6, 0.585e-6, 0.916e-6, 1.253e-6, 1.618e-6, 2.001e-6)
DESIGN_SLOPES = (0.281, 0.183, 0.342, 0.586, 1.006, 1.592, 2.868)
DESIGN_FLOOR = 0.19e-6


def fit_pwl(control, output):
    """Floor, seven breakpoints and slopes from a DC sweep of ipwl against ictrl.

    Returns the law and the largest error of the fit in dB.
    """
    control = np.asarray(control, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(control) < 20 or np.any(output <= 0) or np.any(np.diff(control) <= 0):
        raise ModelError("pwl_exp: too few points, a non-positive current or an unordered sweep")
    # The breakpoints follow pwl_exp's bias current, which follows the
    # constant-gm current; the floor gives its scale at this corner.
    reference = output[0] / DESIGN_FLOOR
    start = np.concatenate([[DESIGN_FLOOR * reference], np.asarray(DESIGN_BREAKPOINTS[1:]) * reference,
                            DESIGN_SLOPES])

    def law(values):
        breakpoints = (0.0,) + tuple(values[1:7])
        return PwlLaw(values[0], breakpoints, tuple(values[7:]))

    def residual(values):
        return 20 * np.log10(np.maximum(law(values).current(control), 1e-15) / output)

    scale = np.concatenate([[1e-7], np.full(6, 1e-7), np.full(7, 0.1)])
    fit = optimize.least_squares(residual, start, x_scale=scale, bounds=(0, np.inf))
    fitted = law(fit.x)
    order = np.argsort(fitted.breakpoints)
    fitted = PwlLaw(fitted.floor, tuple(np.array(fitted.breakpoints)[order]),
                    tuple(np.array(fitted.slopes)[order]))
    return fitted, float(np.max(np.abs(residual(fit.x))))


def line_fit_db(control, gain_db):
    """Least-squares line of a gain in dB against control: (largest error in dB, span in dB)."""
    control = np.asarray(control, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(control) < 3 or np.ptp(control) <= 0:
        raise ModelError("a line needs three points or more over a range")
    slope, intercept = np.polyfit(control, gain_db, 1)
    error = float(np.max(np.abs(gain_db - (slope * control + intercept))))
    return error, float(slope * np.ptp(control))


# ---------------------------------------------------------------- VGA
@dataclass(frozen=True)
class Vga:
    """Small-signal gain (gm_A - gm_B) R_L against ipwl at 10, 20 and 50 kHz, and DC transfers."""
    current: np.ndarray
    frequencies: tuple
    gains: np.ndarray            # one row a frequency
    transfer_currents: tuple = ()
    transfer_inputs: tuple = ()
    transfer_outputs: tuple = ()
    response_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    response: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def __post_init__(self):
        curves = tuple(PchipInterpolator(self.current, row, extrapolate=True) for row in self.gains)
        object.__setattr__(self, "_curves", curves)

    def gain(self, ipwl, frequency):
        """Gain at ipwl, held at the end of the table: past the VGA's ipwl limit no more current flows."""
        ipwl = min(max(ipwl, self.current[0]), self.current[-1])
        values = [float(curve(ipwl)) for curve in self._curves]
        return float(np.interp(frequency, self.frequencies, values))

    def shape(self, frequency):
        """Gain against frequency relative to 20 kHz, from the wide .ac at one ipwl."""
        if len(self.response_frequency) < 2:
            raise ModelError("VGA: no frequency response")
        logs = np.log(self.response_frequency)
        reference = np.interp(np.log(20e3), logs, self.response)
        return np.interp(np.log(frequency), logs, self.response) / reference

    def transfer(self, ipwl, amplitude, phase):
        """Large-signal output of the DC transfer nearest ipwl, normalised to its slope at zero."""
        if not self.transfer_currents:
            raise ModelError("VGA: no DC transfer")
        shapes = []
        for inputs, outputs in zip(self.transfer_inputs, self.transfer_outputs):
            slope = np.gradient(outputs, inputs)[np.argmin(np.abs(inputs))]
            if slope == 0:
                raise ModelError("VGA: DC transfer has no slope at zero")
            shapes.append(np.interp(amplitude * np.sin(phase), inputs, outputs) / slope)
        weights = np.interp(ipwl, self.transfer_currents, np.arange(len(shapes)))
        low = int(math.floor(weights))
        high = min(low + 1, len(shapes) - 1)
        fraction = weights - low
        return (1 - fraction) * shapes[low] + fraction * shapes[high]


# ---------------------------------------------------------------- outamp
@dataclass(frozen=True)
class Outamp:
    """Resistor-loaded pair: gain gm R_L and the share of outp in the differential swing.

    Its large-signal transfer is y = gain (x + third x^3), the pair's odd
    transfer, with third fitted to the run at each setting.
    """
    current: tuple
    gains: tuple
    shares: tuple
    third: tuple = (0.0,)

    def gain(self, ipwl):
        return float(np.interp(ipwl, self.current, self.gains))

    def share(self, ipwl):
        return float(np.interp(ipwl, self.current, self.shares))

    def transfer(self, differential_input, ipwl):
        """Output over the small-signal gain, for a differential input."""
        third = float(np.interp(ipwl, self.current[:len(self.third)], self.third))
        return differential_input + third * differential_input ** 3


# ---------------------------------------------------------------- detector
@dataclass(frozen=True)
class Detector:
    """Input networks Cd, Cx and Rd on outp and outn, peak follower of their difference, droop.

    The held level peaks once a cycle and droops to the next peak; its cycle
    mean lies mean_to_peak below the peak. That drop is measured at each
    frequency: the sink's current and the charging part of the cycle both
    change with the level and the period, so it does not scale as 1/f.
    """
    divider: float              # Cd / (Cd + 2 Cx + Cin), differential
    corner: float               # 1 / (2 pi Rd (Cd + 2 Cx + Cin)), Hz
    droop_rate: float           # fall of the held level between peaks, V/s
    frequencies: tuple
    offsets: tuple              # peak held below the divided peak, at each frequency
    mean_to_peak: tuple         # held cycle mean below the held peak, at each frequency
    offset_slope: float = 0.0   # change of the offset per volt of input amplitude
    offset_amplitude: float = 0.154

    def network(self, frequency):
        ratio = frequency / self.corner
        return self.divider * ratio / math.hypot(1.0, ratio)

    def _at(self, values, frequency):
        """Linear in the period between the measured frequencies."""
        periods = 1.0 / np.asarray(self.frequencies, dtype=float)
        order = np.argsort(periods)
        return float(np.interp(1.0 / frequency, periods[order], np.asarray(values, dtype=float)[order]))

    def offset(self, frequency, amplitude):
        return self._at(self.offsets, frequency) + self.offset_slope * (amplitude - self.offset_amplitude)

    def droop(self, frequency):
        """Fall of the held level over one cycle."""
        return self.droop_rate / frequency

    def mean_below_peak(self, frequency):
        return self._at(self.mean_to_peak, frequency)

    def peak(self, amplitude, frequency):
        return self.network(frequency) * amplitude - self.offset(frequency, amplitude)

    def mean(self, amplitude, frequency):
        """Cycle mean of the held level for a differential output amplitude."""
        return self.peak(amplitude, frequency) - self.mean_below_peak(frequency)


# ---------------------------------------------------------------- erramp
@dataclass(frozen=True)
class Erramp:
    """Integrator on CL: input offset, DC gain, V(CL) per ictrl (R1 with its Vgs) and gm_e / CL."""
    offset: float
    dc_gain: float
    resistance: float
    integrator: float
    reference_control: float = 5e-6

    def hold_needed(self, vset, control):
        """hold at which CL rests with the given ictrl: vset plus offset, less the static error."""
        swing = self.resistance * (control - self.reference_control)
        return vset + self.offset - swing / self.dc_gain


# ---------------------------------------------------------------- channel
@dataclass(frozen=True)
class OperatingPoint:
    level: float
    frequency: float
    control: float
    ipwl: float
    amplitude: float            # differential peak, outp - outn
    tia_amplitude: float
    hold: float
    regulated: bool


@dataclass(frozen=True)
class Channel:
    tia: Tia
    pwl: PwlLaw
    vga: Vga
    outamp: Outamp
    detector: Detector
    erramp: Erramp
    vset: float = 0.075
    control_max: float = 30e-6
    resonator: Resonator = Resonator()

    def chain(self, level, frequency, control):
        """Differential output amplitude for ictrl, open loop."""
        ipwl = float(self.pwl.current(control))
        tia_amplitude = self.resonator.input_current(level, frequency) * self.tia.transimpedance(frequency)
        return tia_amplitude * self.vga.gain(ipwl, frequency) * self.outamp.gain(ipwl), ipwl, tia_amplitude

    def error(self, level, frequency, control):
        """Held cycle mean less what erramp needs; rises with ictrl."""
        amplitude, ipwl, _ = self.chain(level, frequency, control)
        held = self.detector.mean(amplitude, frequency)
        return held - self.erramp.hold_needed(self.vset, control)

    def regulate(self, level, frequency):
        """The loop's fixed point, or the end of the control range that it rests at."""
        low = self.error(level, frequency, 0.0)
        high = self.error(level, frequency, self.control_max)
        if low < 0 < high:
            control = optimize.brentq(lambda value: self.error(level, frequency, value),
                                      0.0, self.control_max, xtol=1e-18, rtol=1e-14)
            regulated = True
        else:
            control = 0.0 if low >= 0 else self.control_max
            regulated = False
        amplitude, ipwl, tia_amplitude = self.chain(level, frequency, control)
        held = self.detector.mean(amplitude, frequency)
        return OperatingPoint(level, frequency, control, ipwl, amplitude, tia_amplitude, held, regulated)

    def time_constant(self, level, frequency, step=1e-8):
        """Small-signal time constant of the loop, first order in dB.

        d ictrl/dt = -(gm_e / CL) / R * error(ictrl), linearised at the fixed point.
        """
        point = self.regulate(level, frequency)
        if not point.regulated:
            raise ModelError(f"no regulation at {level * 1e9:g} nA, {frequency:g} Hz")
        slope = (self.error(level, frequency, point.control + step)
                 - self.error(level, frequency, point.control - step)) / (2 * step)
        if slope <= 0:
            raise ModelError("the loop has no restoring slope")
        return 1.0 / (self.erramp.integrator / self.erramp.resistance * slope)

    def settling_time(self, old, new, frequency, band=0.1):
        """Time from a step old -> new to the last exit from the band about the final amplitude.

        Small-signal: the loop is linearised at the final level. For a 6 dB
        step the error function is bent (it is linear in amplitude, not in
        dB), so the true first-order loop takes longer than this.
        """
        return first_order_settling(self.time_constant(new, frequency), 20 * math.log10(new / old), band)

    def step_envelope(self, old, new, frequency, duration=3e-3):
        """Per-cycle output after a downward step old -> new, with the detector's droop as a slew.

        Each cycle the held peak follows a higher output peak at once and falls
        by at most one cycle's droop; erramp integrates what it needs less the
        held mean. The fast release and erramp's slew are left out, so upward
        steps that start the release are outside this model.
        """
        if new > old:
            raise ModelError("the large-signal step covers downward steps only")
        point = self.regulate(old, frequency)
        control = point.control
        detector = self.detector
        held = detector.peak(point.amplitude, frequency)
        below = point.hold - held
        period = 1.0 / frequency
        times, amplitudes = [], []
        for cycle in range(int(round(duration * frequency))):
            amplitude, ipwl, _ = self.chain(new, frequency, control)
            held = max(detector.peak(amplitude, frequency), held - detector.droop(frequency))
            mean = held + below
            control += period * self.erramp.integrator / self.erramp.resistance * (
                self.erramp.hold_needed(self.vset, control) - mean)
            control = min(max(control, 0.0), self.control_max)
            times.append((cycle + 0.5) * period)
            amplitudes.append(amplitude)
        return np.array(times), np.array(amplitudes)

    def step_settling(self, old, new, frequency, band=0.1, duration=3e-3):
        """Time from a downward step to the last exit from the band about the final amplitude, large signal."""
        times, amplitudes = self.step_envelope(old, new, frequency, duration)
        final = self.regulate(new, frequency).amplitude
        outside = np.nonzero(np.abs(amplitudes / final - 1) > band)[0]
        if len(outside) and outside[-1] == len(amplitudes) - 1:
            raise ModelError("the step has not settled within the duration")
        return float(times[outside[-1]] + 0.5 / frequency) if len(outside) else 0.0

    def spectrum(self, level, frequency, harmonics=9, points=512):
        """Harmonic amplitudes of outp - outn, relative to the fundamental, from the block nonlinearities."""
        point = self.regulate(level, frequency)
        phase = 2 * np.pi * np.arange(points) / points
        vga_gain = self.vga.gain(point.ipwl, frequency)
        vga = vga_gain * self.vga.transfer(point.ipwl, point.tia_amplitude, phase)
        output = self.outamp.transfer(vga, point.ipwl) * self.outamp.gain(point.ipwl)
        lines = np.abs(np.fft.rfft(output - output.mean()))
        return lines[1:harmonics + 1] / lines[1]

    def output_noise(self, level, frequency, low=1e3, high=1e6):
        """RMS output noise from the TIA's .noise through the gain at that level (estimate).

        The VGA's response shapes the band; outamp's own pole, near 1 MHz, and the
        noise of the VGA and outamp are left out.
        """
        point = self.regulate(level, frequency)
        noise_frequency = np.asarray(self.tia.noise_frequency)
        if len(noise_frequency) < 2:
            raise ModelError("TIA: no noise spectrum")
        inside = (noise_frequency >= low) & (noise_frequency <= high)
        if np.count_nonzero(inside) < 2:
            raise ModelError("TIA: noise spectrum does not cover the band")
        gain = self.vga.gain(point.ipwl, 20e3) * self.outamp.gain(point.ipwl)
        band = noise_frequency[inside]
        density = np.asarray(self.tia.noise_density)[inside] * gain * self.vga.shape(band)
        power = np.trapezoid(density ** 2, noise_frequency[inside])
        return float(math.sqrt(power)), point

    def snr_and_jitter(self, level, frequency):
        """SNR in dB and zero-crossing jitter in seconds at that level (estimates)."""
        noise, point = self.output_noise(level, frequency)
        snr = 20 * math.log10(point.amplitude / math.sqrt(2) / noise)
        jitter = noise / (2 * math.pi * frequency * point.amplitude)
        return snr, jitter


# ---------------------------------------------------------------- figures
def first_order_settling(time_constant, step_db, band=0.1):
    """First order in dB: the error decays as exp(-t / tau) from the step to the band's edge."""
    if time_constant <= 0 or step_db == 0 or not 0 < band < 1:
        raise ModelError("settling needs a positive time constant, a step and a band inside (0, 1)")
    edge_db = abs(20 * math.log10(1 - band)) if step_db < 0 else 20 * math.log10(1 + band)
    if abs(step_db) <= edge_db:
        return 0.0
    return time_constant * math.log(abs(step_db) / edge_db)


def thd_dbc(lines, orders=range(2, 10)):
    """THD in dBc of the given harmonics of a spectrum relative to its fundamental."""
    power = sum(lines[order - 1] ** 2 for order in orders if order - 1 < len(lines))
    return -300.0 if power <= 0 else 10 * math.log10(power)


def agreement_pct(model, transistors):
    """Largest difference of model from transistor amplitudes, in percent of the transistors'."""
    if len(model) != len(transistors) or not model:
        raise ModelError("agreement needs one model amplitude for each transistor amplitude")
    if min(transistors) <= 0 or min(model) <= 0:
        raise ModelError("amplitudes must be positive")
    return max(abs(value / reference - 1) * 100 for value, reference in zip(model, transistors))

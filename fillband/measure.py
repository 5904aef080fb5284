"""Figures of the amplifier from simulated data."""

import numpy as np
from scipy import linalg, signal

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    pass


def db20(value):
    return 20 * np.log10(np.abs(value))


def db10(value):
    return 10 * np.log10(value)


def _band(freq, values, low, high):
    freq, values = np.asarray(freq), np.asarray(values)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    if freq[inside].min() > low * 1.01 or freq[inside].max() < high * 0.99:
        raise MeasureError(f"the sweep does not reach both band edges {low:g} and {high:g} Hz")
    return freq[inside], values[inside]


def band_min(freq, values, low, high):
    return float(np.min(_band(freq, values, low, high)[1]))


def band_max(freq, values, low, high):
    return float(np.max(_band(freq, values, low, high)[1]))


def ripple(freq, gain_db, low, high):
    """Greatest minus least gain in the band, in dB."""
    values = _band(freq, gain_db, low, high)[1]
    return float(np.max(values) - np.min(values))


def at(freq, values, where):
    """Linear interpolation at one frequency inside the sweep."""
    freq = np.asarray(freq)
    if not freq.min() <= where <= freq.max():
        raise MeasureError(f"{where:g} Hz lies outside the sweep")
    return float(np.interp(where, freq, np.asarray(values)))


# NOISE

def noise_figure(input_noise, source_ohms, temperature_c):
    """NF in dB referred to a 290 K source, from the input-referred noise density (V^2/Hz) of a .noise run.

    The source resistor of the run sits at the circuit's temperature, so its own 4kTR is taken out
    before the rest is set against a 290 K source.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise <= 0):
        raise MeasureError("input-referred noise must be positive")
    source_now = 4 * BOLTZMANN * (temperature_c + 273.15) * source_ohms
    added = input_noise - source_now
    if np.any(added < -1e-3 * source_now):
        raise MeasureError("the input-referred noise is below the source resistor's own noise")
    return 10 * np.log10(1 + np.maximum(added, 0) / (4 * BOLTZMANN * T0 * source_ohms))


# STABILITY

def rollett(s11, s12, s21, s22):
    """Rollett K and |Delta| of a two-port, point by point."""
    s11, s12, s21, s22 = map(np.asarray, (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasureError("S12*S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def uniform(time, values, step=None):
    """The waveform on an even time grid, for spectra and filters."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs at least four points in time order")
    step = step or float(np.min(np.diff(time)[np.diff(time) > 0]))
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def highpass(time, values, corner_hz, order=4):
    """Zero-phase Butterworth high-pass on an even grid. The record is padded by its odd extension at
    both ends, so that neither end carries a step or a kink into the band above the corner."""
    sections = signal.butter(order, corner_hz, btype="highpass", fs=1 / (time[1] - time[0]), output="sos")
    return signal.sosfiltfilt(sections, values, padtype="odd", padlen=min(len(values) - 1, 3 * len(values) // 4))


def ringing(time, values, kick_end, window, corner_hz=1e9, tail_share=0.1, guard=None):
    """(ring_ratio, tail_ratio) of the ringing after a kick.

    ring_ratio is the peak of the ringing above corner_hz in the later half of the window over the
    peak in the earlier half. tail_ratio is the peak in the last tail_share of the window over the
    peak of the earlier half, so a steady oscillation, which gives a ratio near 1, still fails a small
    bound on the tail. The record must run a guard (two periods of the corner by default) past the
    window. The filter's end transient falls there, and is left out of both figures.
    """
    guard = 2 / corner_hz if guard is None else guard
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    end = kick_end + window
    if time[-1] < (end + guard) * (1 - 1e-6):
        raise MeasureError("the run ends before the window and its guard do")
    inside = (time >= kick_end) & (time <= end + guard)
    grid, even = uniform(time[inside], values[inside], window / 20000)
    ring = np.abs(highpass(grid, even, corner_hz))
    half = grid < kick_end + window / 2
    later = ~half & (grid <= end)
    first = np.max(ring[half])
    if first <= 0:
        raise MeasureError("no ringing after the kick: the kick did not reach the node")
    tail = later & (grid >= kick_end + window * (1 - tail_share))
    return float(np.max(ring[later]) / first), float(np.max(ring[tail]) / first)


def phase_margin(freq, loop_gain):
    """(low-frequency gain in dB, crossover in Hz, phase margin in degrees) of a loop gain T(f).

    T is taken with the sign that makes negative feedback positive at low frequency. The margin is
    180 degrees plus the unwrapped phase of T where |T| first falls through 1.
    """
    freq, loop_gain = np.asarray(freq, dtype=float), np.asarray(loop_gain, dtype=complex)
    if len(freq) < 3 or len(freq) != len(loop_gain) or np.any(np.diff(freq) <= 0):
        raise MeasureError("a loop gain needs three or more points at rising frequencies")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    if loop_gain[0].real <= 0:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")
    magnitude_db = db20(loop_gain)
    if magnitude_db[0] <= 0:
        raise MeasureError("the loop gain is under 1 at the lowest frequency")
    below = np.nonzero(magnitude_db <= 0)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    after = below[0]
    share = magnitude_db[after - 1] / (magnitude_db[after - 1] - magnitude_db[after])
    log_crossover = np.log10(freq[after - 1]) + share * (np.log10(freq[after]) - np.log10(freq[after - 1]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossover_phase = phase[after - 1] + share * (phase[after] - phase[after - 1])
    return float(magnitude_db[0]), float(10 ** log_crossover), float(180 + crossover_phase)


# TONES AND INTERCEPTS

def tone(time, values, freq):
    """Complex amplitude of one tone, by a DFT over the whole (even, coherent) record."""
    time, values = np.asarray(time), np.asarray(values)
    periods = (time[-1] - time[0] + (time[1] - time[0])) * freq
    if periods < 2:
        raise MeasureError(f"the record holds under two periods of {freq:g} Hz")
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * freq * time)))


def two_tone(time, values, f1, f2):
    """Amplitudes of the two tones and of the third-order products below and above them.

    The record is trimmed to a whole number of periods of the tone spacing, so the four lines are
    bins of the same DFT.
    """
    low, high = sorted((f1, f2))
    spacing = high - low
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    periods = int(np.floor((time[-1] - time[0]) * spacing + 1e-9))
    if periods < 1:
        raise MeasureError("the record is shorter than one period of the tone spacing")
    count = periods * int(np.ceil(16 * (2 * high - low) / spacing))
    grid = time[-1] - periods / spacing + np.arange(count) * (periods / spacing / count)
    even = np.interp(grid, time, values)
    return {name: abs(tone(grid, even, freq)) for name, freq in
            (("low", low), ("high", high), ("im3_low", 2 * low - high), ("im3_high", 2 * high - low))}


def intercept(powers_dbm, fundamental_dbm, im3_dbm, slope_window=(2.4, 3.6)):
    """Input intercept from fundamental and IM3 output powers at two or more input powers.

    Each point gives Pin + (Pfund - Pim3)/2. The IM3 slope between the points must lie in
    slope_window and the fundamental's near 1, or the points are outside the weakly nonlinear
    region and the figure is refused. The lower of the two points' intercepts is returned.
    """
    powers, fund, im3 = (np.asarray(x, dtype=float) for x in (powers_dbm, fundamental_dbm, im3_dbm))
    if len(powers) < 2 or not len(powers) == len(fund) == len(im3):
        raise MeasureError("an intercept needs at least two input powers with one fundamental and one IM3 each")
    order = np.argsort(powers)
    powers, fund, im3 = powers[order], fund[order], im3[order]
    if np.any(np.diff(powers) <= 0):
        raise MeasureError("the input powers must differ")
    im3_slope = np.polyfit(powers, im3, 1)[0]
    fund_slope = np.polyfit(powers, fund, 1)[0]
    if not slope_window[0] <= im3_slope <= slope_window[1]:
        raise MeasureError(f"IM3 slope {im3_slope:.2f} dB/dB lies outside {slope_window}")
    if not 0.8 <= fund_slope <= 1.2:
        raise MeasureError(f"fundamental slope {fund_slope:.2f} dB/dB is not near 1")
    return float(np.min(powers + (fund - im3) / 2))


def line_dbm(volts, load_ohms=50.0):
    """Power in dBm of a line of the given amplitude in volts across the load."""
    return 10 * np.log10(np.asarray(volts, dtype=float) ** 2 / (2 * load_ohms) / 1e-3)


def emf_amplitude(power_dbm, source_ohms=50.0):
    """Peak EMF in volts of a source that makes the given available power in dBm."""
    return float(np.sqrt(8 * source_ohms * 1e-3 * 10 ** (power_dbm / 10)))


def iip3_from_lines(powers_dbm, lines_per_power, load_ohms=50.0):
    """IIP3 in dBm from the line amplitudes (volts) at each input power; the worse side counts."""
    sides = []
    for tone_name, im3_name in (("low", "im3_low"), ("high", "im3_high")):
        fund = [line_dbm(lines[tone_name], load_ohms) for lines in lines_per_power]
        im3 = [line_dbm(lines[im3_name], load_ohms) for lines in lines_per_power]
        sides.append(intercept(powers_dbm, fund, im3))
    return min(sides)


def point_intercept(power_dbm, lines, load_ohms=50.0):
    """IIP3 in dBm from the lines at one input power, Pin + (Pfund - Pim3)/2, the worse side. It takes the
    IM3 slope to be 3, which only a second power could check."""
    if any(not lines[name] > 0 for name in ("low", "high", "im3_low", "im3_high")):
        raise MeasureError("a tone or an IM3 line is missing from the record")
    return float(min(power_dbm + (line_dbm(lines[tone], load_ohms) - line_dbm(lines[im3], load_ohms)) / 2
                     for tone, im3 in (("low", "im3_low"), ("high", "im3_high"))))


# DYNAMIC RANGE

def noise_floor_dbm(input_noise, source_ohms, bandwidth_hz):
    """Available noise power in dBm in the bandwidth, from an input-referred density (V^2/Hz) at the EMF of
    a source of the given resistance."""
    input_noise = float(input_noise)
    if not input_noise > 0:
        raise MeasureError("input-referred noise must be positive")
    return 10 * np.log10(input_noise / (4 * source_ohms) * bandwidth_hz / 1e-3)


def sfdr(iip3_dbm, floor_dbm):
    """Spurious-free dynamic range in dB: two thirds of the span from the noise floor to the input intercept."""
    if not np.isfinite(iip3_dbm) or not np.isfinite(floor_dbm):
        raise MeasureError("the intercept and the noise floor must both be finite")
    if iip3_dbm <= floor_dbm:
        raise MeasureError(f"the intercept {iip3_dbm:.1f} dBm lies under the noise floor {floor_dbm:.1f} dBm")
    return 2 * (iip3_dbm - floor_dbm) / 3


def compression_point(powers_dbm, output_dbm, drop_db=1.0):
    """Input power in dBm at which the gain falls drop_db under its small-signal value, read at the lowest
    power, by linear interpolation between the points either side."""
    powers, output = (np.asarray(x, dtype=float) for x in (powers_dbm, output_dbm))
    if len(powers) < 3 or len(powers) != len(output):
        raise MeasureError("a compression point needs three or more input powers with one output each")
    order = np.argsort(powers)
    powers, gain = powers[order], (output - powers)[order]
    if abs(gain[1] - gain[0]) > 0.05 * drop_db:
        raise MeasureError("the sweep starts inside compression")
    loss = gain[0] - gain
    beyond = np.nonzero(loss >= drop_db)[0]
    if len(beyond) == 0:
        raise MeasureError(f"the gain never falls {drop_db:g} dB in the sweep")
    after = beyond[0]
    share = (drop_db - loss[after - 1]) / (loss[after] - loss[after - 1])
    return float(powers[after - 1] + share * (powers[after] - powers[after - 1]))


# RATIONAL FITS

def zero_pole_gain(freq, response, poles, zeros=None, iterations=30):
    """(zeros, poles, gain, error) of gain * prod(s - zero) / prod(s - pole) fitted to a complex frequency
    response, with roots in rad/s.

    Sanathanan-Koerner iteration: each step solves a linear least-squares problem weighted by the
    previous denominator. Frequencies are scaled to the sweep's centre for conditioning.
    """
    freq, response = np.asarray(freq, dtype=float), np.asarray(response, dtype=complex)
    zeros = poles - 1 if zeros is None else zeros
    if len(freq) != len(response) or 2 * len(freq) < poles + zeros + 1:
        raise MeasureError(f"{len(freq)} points can't fix {poles} poles and {zeros} zeros")
    if not np.all(np.isfinite(response)) or not np.all(freq > 0):
        raise MeasureError("the response holds a value that is not finite, or a frequency that is not positive")
    scale = 2 * np.pi * np.sqrt(freq.min() * freq.max())
    s = 2j * np.pi * freq / scale
    weight = np.ones_like(s)
    for _ in range(iterations):
        numerator = np.stack([s ** k for k in range(zeros + 1)], axis=1)
        denominator = np.stack([-response * s ** k for k in range(poles)], axis=1)
        matrix = np.concatenate([numerator, denominator], axis=1) / weight[:, None]
        target = response * s ** poles / weight
        real_matrix = np.concatenate([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])
        solution, *_ = linalg.lstsq(real_matrix, real_target)
        b = solution[:zeros + 1]
        a = np.concatenate([solution[zeros + 1:], [1.0]])
        new_weight = np.polyval(a[::-1], s)
        if np.allclose(new_weight, weight, rtol=1e-10, atol=0):
            break
        weight = new_weight
    fit = np.polyval(b[::-1], s) / np.polyval(a[::-1], s)
    error = float(np.max(np.abs(fit - response)) / np.max(np.abs(response)))
    zero_roots = np.roots(b[::-1]) * scale if zeros else np.array([])
    return zero_roots, np.roots(a[::-1]) * scale, float(b[-1]) * scale ** (poles - zeros), error


def rational_fit(freq, response, poles, zeros=None, iterations=30):
    """Poles and zeros (rad/s) of N(s)/D(s) fitted to a complex frequency response, and the fit's error."""
    zero_roots, pole_roots, _, error = zero_pole_gain(freq, response, poles, zeros, iterations)
    return pole_roots, zero_roots, error


def delayed_fit(freq, response, poles, zeros, delays):
    """(zeros, poles, gain, delay, error): the rational fit of the response with a pure delay taken out,
    the delay being the one of a given grid that fits best, then refined once on a grid ten times as fine."""
    freq, response = np.asarray(freq, dtype=float), np.asarray(response, dtype=complex)
    delays = np.asarray(delays, dtype=float)
    if len(delays) < 2 or np.any(np.diff(delays) <= 0):
        raise MeasureError("the delays must be two or more, rising")

    def fitted(delay):
        return (*zero_pole_gain(freq, response * np.exp(2j * np.pi * freq * delay), poles, zeros), delay)

    best = min((fitted(delay) for delay in delays), key=lambda found: found[3])
    step = delays[1] - delays[0]
    finer = np.linspace(best[4] - step, best[4] + step, 21)
    best = min((fitted(delay) for delay in finer if delay >= delays[0]), key=lambda found: found[3])
    zero_roots, pole_roots, gain, error, delay = best
    return zero_roots, pole_roots, gain, delay, error


def pole_pairs(roots):
    """Complex poles as (natural frequency in Hz, Q), upper half-plane only, lowest first."""
    pairs = []
    for root in roots:
        if root.imag > 0:
            natural = abs(root)
            pairs.append((natural / (2 * np.pi), natural / (-2 * root.real) if root.real != 0 else np.inf))
    return sorted(pairs)


def fit_check(error, bound=0.02):
    if not error < bound:
        raise MeasureError(f"the rational fit misses the data by {error:.1%}")
    return error


def quadratic_factors(roots, count):
    """count real polynomials of degree two or less (coefficients highest first) whose roots are the given
    roots, with conjugate pairs kept together and real roots paired in order of size."""
    roots = np.asarray(roots, dtype=complex)
    tolerance = 1e-9 * max(1.0, float(np.max(np.abs(roots)))) if len(roots) else 0.0
    complex_roots = sorted((root for root in roots if root.imag > tolerance), key=abs)
    real_roots = sorted((root.real for root in roots if abs(root.imag) <= tolerance), key=abs)
    if len(complex_roots) != np.sum(roots.imag < -tolerance):
        raise MeasureError("the complex roots do not come in conjugate pairs")
    factors = [np.array([1.0, -2 * root.real, abs(root) ** 2]) for root in complex_roots]
    factors += [np.poly(real_roots[index:index + 2]) for index in range(0, len(real_roots), 2)]
    if len(factors) > count:
        raise MeasureError(f"{len(roots)} roots do not fit in {count} factors of degree two")
    return factors + [np.array([1.0])] * (count - len(factors))


def biquads(zeros, poles, gain):
    """Two cascaded biquad sections of gain * prod(s - zero) / prod(s - pole), as (natural frequency in Hz, Q,
    n0, n1, n2). A section is (n0 w^2 + n1 w s + n2 s^2) / (s^2 + s w / Q + w^2); the gain goes to the second."""
    poles = np.asarray(poles, dtype=complex)
    if len(poles) != 4 or np.sum(poles.imag > 0) != 2:
        raise MeasureError(f"the fit has {np.sum(poles.imag > 0)} complex pole pairs among {len(poles)} poles, not two of four")
    if np.any(poles.real >= 0):
        raise MeasureError("the fit has a pole in the right half-plane")
    pairs = pole_pairs(poles)
    numerators = quadratic_factors(zeros, 2)
    numerators[1] = numerators[1] * gain
    sections = []
    for (natural, quality), numerator in zip(pairs, numerators):
        w = 2 * np.pi * natural
        n2, n1, n0 = np.concatenate([np.zeros(3 - len(numerator)), numerator])
        sections.append((natural, quality, n0 / w ** 2, n1 / w, n2))
    return sections


def biquad_response(freq, sections):
    """Complex response of cascaded biquad sections (natural frequency in Hz, Q, n0, n1, n2)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    response = np.ones_like(s)
    for natural, quality, n0, n1, n2 in sections:
        w = 2 * np.pi * natural
        response = response * (n0 * w ** 2 + n1 * w * s + n2 * s ** 2) / (s ** 2 + s * w / quality + w ** 2)
    return response


# SETTLING

def windowed_rms(time, values, start, width, count):
    """RMS of the waveform in count back-to-back windows of the given width from start, by trapezoids over
    the simulator's own time points. Every window must lie inside the record and hold points."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("the time and value records must be one-dimensional and of equal length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time record is not in order")
    end = start + count * width
    if width <= 0 or count < 1 or start < time[0] or end > time[-1] * (1 + 1e-12):
        raise MeasureError(f"windows from {start:g} to {end:g} s do not lie inside the record")
    edges = start + width * np.arange(count + 1)
    grid = np.union1d(time[(time > start) & (time < end)], edges)
    square = np.interp(grid, time, values) ** 2
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (square[1:] + square[:-1]) / 2)])
    at_edges = np.interp(edges, grid, area)
    return np.sqrt(np.diff(at_edges) / width)


def settled_from(times, values, final, tolerance):
    """The first time after which every value stays within tolerance of final. The last value must be
    within it, or the record never settled."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) == 0 or times.shape != values.shape:
        raise MeasureError("the settling record is empty or its lengths differ")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if len(outside) and outside[-1] == len(values) - 1:
        raise MeasureError("the record ends outside the tolerance, so it never settled")
    return float(times[outside[-1] + 1] if len(outside) else times[0])

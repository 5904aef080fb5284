import numpy as np
import pytest
from scipy import optimize

from fillband import measure

BAND = (3.1e9, 4.8e9)


# KNOWN TWO-POLE RESPONSE

def two_pole(freq, pairs, gain=1.0):
    s = 2j * np.pi * np.asarray(freq)
    response = np.full_like(s, gain)
    for natural_hz, quality in pairs:
        w = 2 * np.pi * natural_hz
        response = response * w * s / (s ** 2 + s * w / quality + w ** 2)
    return response


def test_fit_recovers_both_pole_pairs():
    freq = np.linspace(0.5e9, 10e9, 400)
    pairs = [(3.3e9, 2.0), (4.6e9, 2.5)]
    poles, _, error = measure.rational_fit(freq, two_pole(freq, pairs, 3.0), poles=4, zeros=2)
    found = measure.pole_pairs(poles)
    assert error < 1e-6
    assert len(found) == 2
    for (natural, quality), (want_natural, want_quality) in zip(found, pairs):
        assert natural == pytest.approx(want_natural, rel=1e-3)
        assert quality == pytest.approx(want_quality, rel=1e-3)


def test_fit_poles_lie_in_left_half_plane():
    freq = np.linspace(0.5e9, 10e9, 400)
    poles, _, _ = measure.rational_fit(freq, two_pole(freq, [(3.0e9, 3.0), (5.0e9, 1.5)]), poles=4, zeros=2)
    assert np.all(poles.real < 0)


def test_ripple_of_known_response_in_band_only():
    freq = np.linspace(1e9, 7e9, 6001)
    gain = two_pole(freq, [(3.3e9, 2.0), (4.6e9, 2.5)], 10.0)
    gain_db = measure.db20(gain)
    inside = (freq >= BAND[0]) & (freq <= BAND[1])
    want = gain_db[inside].max() - gain_db[inside].min()
    assert measure.ripple(freq, gain_db, *BAND) == pytest.approx(want, abs=1e-9)
    assert 0.5 < want < 10


def test_ripple_and_minimum_ignore_points_outside_the_band():
    freq = np.array([2.0e9, 3.1e9, 3.5e9, 4.0e9, 4.8e9, 6.0e9])
    gain_db = np.array([-30.0, 14.0, 15.0, 13.0, 14.5, 40.0])
    assert measure.ripple(freq, gain_db, *BAND) == pytest.approx(2.0)
    assert measure.band_min(freq, gain_db, *BAND) == pytest.approx(13.0)
    assert measure.band_max(freq, gain_db, *BAND) == pytest.approx(15.0)


def test_worst_in_band_found_in_both_orders():
    freq = np.linspace(3.1e9, 4.8e9, 5)
    rising = np.array([11.0, 12.0, 13.0, 14.0, 15.5])
    assert measure.band_min(freq, rising, *BAND) == 11.0
    assert measure.band_min(freq, rising[::-1], *BAND) == 11.0
    assert measure.band_max(freq, rising[::-1], *BAND) == 15.5


def test_band_not_reached_is_refused():
    freq = np.linspace(3.5e9, 4.8e9, 20)
    with pytest.raises(measure.MeasureError):
        measure.ripple(freq, np.zeros(20), *BAND)


# NOISE FIGURE REFERRED TO 290 K

K = measure.BOLTZMANN


def test_noise_figure_at_hot_corner_takes_out_source_at_its_own_temperature():
    # F = 2 against a 290 K source, simulated at 85 C, where the source resistor itself is hotter
    added = 4 * K * 290 * 50 * (2 - 1)
    total = 4 * K * (85 + 273.15) * 50 + added
    assert measure.noise_figure([total], 50, 85)[0] == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_noise_figure_at_cold_corner():
    added = 4 * K * 290 * 50 * (1.5 - 1)
    total = 4 * K * (-20 + 273.15) * 50 + added
    assert measure.noise_figure([total], 50, -20)[0] == pytest.approx(10 * np.log10(1.5), abs=1e-6)


def test_noise_below_the_source_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure([0.5 * 4 * K * 300 * 50], 50, 27)


# ROLLETT K AND DELTA

def test_rollett_of_matched_attenuator():
    k, delta = measure.rollett(0, 0.5, 0.5, 0)
    assert k == pytest.approx(2.125)
    assert delta == pytest.approx(0.25)


def test_rollett_sign_of_feedback_matters():
    k, delta = measure.rollett(0.5, 0.05, 4.0, 0.3)
    assert k == pytest.approx(1.65625)
    assert delta == pytest.approx(0.05)
    k, delta = measure.rollett(0.5, -0.05, 4.0, 0.3)
    assert k == pytest.approx(1.95625)
    assert delta == pytest.approx(0.35)


def test_rollett_potentially_unstable_amplifier():
    k, _ = measure.rollett(0.9, 0.2, 5.0, 0.8)
    assert k < 1


# LOOP GAIN AND PHASE MARGIN

def two_pole_loop(freq, gain, first_hz, second_hz):
    s = 2j * np.pi * np.asarray(freq)
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def test_phase_margin_of_known_two_pole_loop():
    freq = np.logspace(2, 10, 1601)
    gain, first, second = 1000.0, 10e3, 20e6
    crossover = optimize.brentq(lambda f: abs(two_pole_loop(f, gain, first, second)) - 1, 1e5, 1e9)
    want = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    low_db, found, margin = measure.phase_margin(freq, two_pole_loop(freq, gain, first, second))
    assert low_db == pytest.approx(60, abs=0.01)
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(want, abs=0.5)


def test_phase_margin_of_single_pole_loop():
    freq = np.logspace(2, 10, 801)
    _, crossover, margin = measure.phase_margin(freq, two_pole_loop(freq, 100.0, 1e5, 1e15))
    assert crossover == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(100)), abs=0.1)


def test_positive_feedback_and_missing_crossover_are_refused():
    freq = np.logspace(2, 10, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole_loop(freq, 1000.0, 1e4, 2e7))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq[:200], two_pole_loop(freq[:200], 1000.0, 1e4, 2e7))
    garbled = two_pole_loop(freq, 1000.0, 1e4, 2e7)
    garbled[300] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, garbled)


# RINGDOWN

def ring(time, tau, start=1e-9, freq=9e9, drift=0.0):
    after = np.clip(time - start, 0, None)
    return np.where(time >= start, np.exp(-after / tau) * np.sin(2 * np.pi * freq * after), 0) + drift * time / time[-1]


def test_ring_ratio_of_decaying_ringing():
    time = np.linspace(0, 23e-9, 66001)
    ratio, tail = measure.ringing(time, ring(time, 2e-9, drift=0.3), 1e-9, 20e-9)
    assert ratio == pytest.approx(np.exp(-10e-9 / 2e-9), rel=0.1)
    assert tail < 1e-3


def test_steady_oscillation_fails_the_tail_bound():
    time = np.linspace(0, 23e-9, 66001)
    grow = np.clip((time - 1e-9) / 0.5e-9, 0, 1)
    steady = grow * np.sin(2 * np.pi * 12e9 * time)
    ratio, tail = measure.ringing(time, steady, 1e-9, 20e-9)
    assert 0.9 < ratio <= 1.05
    assert tail > 0.5


def test_growing_ringing_gives_its_known_ratio():
    time = np.linspace(0, 23e-9, 66001)
    ratio, tail = measure.ringing(time, ring(time, -20e-9), 1e-9, 20e-9)
    assert ratio == pytest.approx(np.exp(10e-9 / 20e-9), rel=0.05)
    assert tail > 1


def test_fast_decay_under_slow_settling_is_not_read_at_the_window_edge():
    # The slow settling of a bias node carries a far larger step than the ringing left at the window's end
    time = np.linspace(0, 23e-9, 66001)
    after = np.clip(time - 1e-9, 0, None)
    settling = np.where(time >= 1e-9, np.exp(-after / 6e-9), 0)
    ratio, tail = measure.ringing(time, ring(time, 1.5e-9, freq=6e9) + settling, 1e-9, 20e-9)
    assert ratio == pytest.approx(np.exp(-10e-9 / 1.5e-9), rel=0.05)
    assert tail < ratio / 10


def test_window_without_its_guard_is_refused():
    time = np.linspace(0, 21e-9, 60001)
    with pytest.raises(measure.MeasureError):
        measure.ringing(time, ring(time, 2e-9), 1e-9, 20e-9)


def test_slow_settling_below_corner_is_not_ringing():
    time = np.linspace(0, 23e-9, 66001)
    slow = ring(time, 2e-9) + 0.5 * np.sin(2 * np.pi * 0.2e9 * time)
    ratio, _ = measure.ringing(time, slow, 1e-9, 20e-9)
    assert ratio < 0.05


# TWO-TONE INTERCEPT

def cubic_record(amplitude, f1, f2, a1=4.0, a3=2.0, span=40e-9, points=80001):
    time = np.linspace(0, span, points)
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    return time, a1 * x - a3 * x ** 3


def dbm(volts):
    return 10 * np.log10(volts ** 2 / 100 / 1e-3)


def test_intercept_of_cubic_matches_theory_with_tones_in_both_orders():
    a1, a3 = 4.0, 2.0
    want = dbm(np.sqrt(4 * a1 / (3 * a3)))
    powers = [-30.0, -25.0]
    for f1, f2 in ((3.95e9, 4.05e9), (4.05e9, 3.95e9)):
        lines = []
        for power in powers:
            amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
            time, out = cubic_record(amplitude, f1, f2, a1, a3)
            lines.append(measure.two_tone(time, out, f1, f2))
        assert measure.iip3_from_lines(powers, lines) == pytest.approx(want, abs=0.1)


def test_two_tone_lines_do_not_depend_on_order():
    amplitude = 0.01
    time, out = cubic_record(amplitude, 3.95e9, 4.05e9)
    first = measure.two_tone(time, out, 3.95e9, 4.05e9)
    second = measure.two_tone(time, out, 4.05e9, 3.95e9)
    assert first == pytest.approx(second)
    assert first["low"] == pytest.approx(4.0 * amplitude, rel=0.01)


def test_intercept_takes_the_worse_side_in_both_orders():
    powers = [-30.0, -25.0]
    good = [{"low": 1e-2, "high": 1e-2, "im3_low": 1e-5, "im3_high": 2e-5},
            {"low": 1.78e-2, "high": 1.78e-2, "im3_low": 5.62e-5, "im3_high": 1.124e-4}]
    swapped = [{"low": one["high"], "high": one["low"], "im3_low": one["im3_high"], "im3_high": one["im3_low"]} for one in good]
    worse = measure.iip3_from_lines(powers, good)
    assert measure.iip3_from_lines(powers, swapped) == pytest.approx(worse)
    fund = dbm(1e-2)
    assert worse == pytest.approx(-30 + (fund - dbm(2e-5)) / 2, abs=0.05)


def test_intercept_refuses_compressed_points():
    with pytest.raises(measure.MeasureError):
        measure.intercept([-30, -25], [0, 5], [-60, -55])


def test_emf_amplitude_delivers_its_power_to_a_matched_load():
    assert measure.emf_amplitude(0.0) == pytest.approx(np.sqrt(0.4))
    assert measure.line_dbm(measure.emf_amplitude(-33.0) / 2) == pytest.approx(-33.0)
    assert measure.emf_amplitude(-27.0) / measure.emf_amplitude(-33.0) == pytest.approx(10 ** 0.3)


# SETTLING AFTER DONE

def uneven_sine(amplitudes, width=10e-9, freq=4e9, seed=3):
    """A tone whose amplitude steps once per window, on an uneven time grid like a simulator's."""
    steps = np.random.default_rng(seed).uniform(2e-12, 9e-12, size=int(len(amplitudes) * width / 4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= len(amplitudes) * width]
    time = np.append(time, len(amplitudes) * width)
    amplitude = np.asarray(amplitudes)[np.minimum((time / width).astype(int), len(amplitudes) - 1)]
    return time, amplitude * np.sin(2 * np.pi * freq * time)


def test_windowed_rms_follows_each_window_in_both_orders():
    for amplitudes in ([1.0, 2.0, 0.5], [0.5, 2.0, 1.0]):
        time, values = uneven_sine(amplitudes)
        found = measure.windowed_rms(time, values, 0.0, 10e-9, 3)
        assert found == pytest.approx(np.asarray(amplitudes) / np.sqrt(2), rel=2e-3)


def test_windowed_rms_refuses_windows_outside_the_record_and_garbled_input():
    time, values = uneven_sine([1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.windowed_rms(time, values, 5e-9, 10e-9, 2)
    with pytest.raises(measure.MeasureError):
        measure.windowed_rms(time, values[:-1], 0.0, 10e-9, 2)
    with pytest.raises(measure.MeasureError):
        measure.windowed_rms(time[::-1], values, 0.0, 10e-9, 2)


def test_settled_from_finds_the_last_excursion_from_either_side():
    times = 10e-9 * np.arange(200)
    for sign in (1, -1):
        gain = 14.0 + sign * 0.5 * np.exp(-times / 100e-9)
        want = times[np.flatnonzero(np.abs(gain - 14.0) > 0.1)[-1] + 1]
        assert measure.settled_from(times, gain, 14.0, 0.1) == pytest.approx(want)
        assert 150e-9 < want < 180e-9
    assert measure.settled_from(times, np.full(200, 14.0), 14.0, 0.1) == 0.0


def test_settled_from_refuses_a_record_that_never_settles_or_is_empty():
    times = 10e-9 * np.arange(10)
    with pytest.raises(measure.MeasureError):
        measure.settled_from(times, np.linspace(0, 1, 10), 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.settled_from([], [], 0.0, 0.1)

import numpy as np
import pytest

from fillband import measure, model

PAIRS = [(3.1e9, 1.5), (5.5e9, 3.0)]


def sections(gain=1.8):
    """Two sections with zeros of every kind: a complex pair, and two real ones of which one is in the right half-plane."""
    first = (PAIRS[0][0], PAIRS[0][1], 5.7, -0.3, 1.0)
    second = (PAIRS[1][0], PAIRS[1][1], -0.08 * gain, 0.23 * gain, gain)
    return [first, second]


# FIT OF TWO POLE PAIRS

def test_fit_recovers_frequencies_qs_and_gain():
    freq = np.linspace(2.6e9, 5.6e9, 61)
    response = measure.biquad_response(freq, sections())
    zeros, poles, gain, error = measure.zero_pole_gain(freq, response, 4, 4)
    assert error < 1e-6
    found = measure.biquads(zeros, poles, gain)
    for (natural, quality, *_), (want_natural, want_quality) in zip(found, PAIRS):
        assert natural == pytest.approx(want_natural, rel=1e-4)
        assert quality == pytest.approx(want_quality, rel=1e-4)
    assert gain == pytest.approx(1.8, rel=1e-4)
    wide = np.linspace(0.5e9, 20e9, 200)
    assert measure.biquad_response(wide, found) == pytest.approx(measure.biquad_response(wide, sections()), rel=1e-4)


def test_fit_takes_out_a_pure_delay():
    freq = np.linspace(2.6e9, 5.6e9, 61)
    delayed = measure.biquad_response(freq, sections()) * np.exp(-2j * np.pi * freq * 173e-12)
    zeros, poles, gain, delay, error = measure.delayed_fit(freq, delayed, 4, 4, np.linspace(0, 400e-12, 41))
    assert delay == pytest.approx(173e-12, abs=1e-12)
    assert error < 1e-3
    assert measure.pole_pairs(poles)[1][0] == pytest.approx(5.5e9, rel=1e-3)


def test_gain_of_a_strictly_proper_fit():
    freq = np.linspace(1e9, 8e9, 80)
    s = 2j * np.pi * freq
    w = 2 * np.pi * 4e9
    response = 3.0 * w * s / (s ** 2 + s * w / 2 + w ** 2)
    zeros, poles, gain, error = measure.zero_pole_gain(freq, response, 2, 1)
    assert error < 1e-8
    assert gain == pytest.approx(3.0 * w, rel=1e-6)
    assert abs(zeros[0]) < 1e-3 * w


def test_right_half_plane_pole_is_refused():
    poles = np.array([-1e9 + 2e10j, -1e9 - 2e10j, 2e9 + 3e10j, 2e9 - 3e10j])
    with pytest.raises(measure.MeasureError):
        measure.biquads(np.array([]), poles, 1.0)


def test_real_poles_are_refused():
    poles = np.array([-1e9 + 2e10j, -1e9 - 2e10j, -3e10, -4e10])
    with pytest.raises(measure.MeasureError):
        measure.biquads(np.array([]), poles, 1.0)


def test_garbled_response_is_refused():
    freq = np.linspace(2.6e9, 5.6e9, 61)
    response = measure.biquad_response(freq, sections())
    response[20] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.zero_pole_gain(freq, response, 4, 4)
    with pytest.raises(measure.MeasureError):
        measure.zero_pole_gain(freq[:3], response[:3], 4, 4)


def test_noisy_response_fails_the_fit_check():
    freq = np.linspace(2.6e9, 5.6e9, 61)
    rng = np.random.default_rng(7)
    response = measure.biquad_response(freq, sections()) * (1 + 0.2 * rng.standard_normal(len(freq)))
    with pytest.raises(measure.MeasureError):
        model.fit(freq, response)


# NOISE FLOOR AND SFDR

def test_floor_of_a_noiseless_source_at_290_k():
    density = 4 * measure.BOLTZMANN * measure.T0 * 50
    assert measure.noise_floor_dbm(density, 50, 1e6) == pytest.approx(-113.98, abs=0.01)


def test_sfdr_of_known_answer():
    assert measure.sfdr(-10.0, -110.0) == pytest.approx(200 / 3)
    assert measure.sfdr(-12.0, -108.0) == pytest.approx(64.0)


def test_sfdr_refuses_an_intercept_under_the_floor_and_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        measure.sfdr(-120.0, -110.0)
    with pytest.raises(measure.MeasureError):
        measure.sfdr(float("nan"), -110.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_floor_dbm(0.0, 50, 1e6)


def test_compression_point_of_a_cubic():
    c3 = model.cubic(-10.0)
    powers = np.arange(-40.0, -16.0, 1.0)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (powers / 10))
    output = measure.line_dbm(amplitude - 0.75 * c3 * amplitude ** 3) + 14
    assert measure.compression_point(powers, output) == pytest.approx(-10.0 - 9.64, abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(powers[:10], output[:10])


# MODEL PARAMETERS

def test_cubic_gives_its_intercept_at_a_matched_port():
    c3 = model.cubic(-10.0)
    amplitude = np.sqrt(4 / (3 * c3))
    assert measure.line_dbm(amplitude) == pytest.approx(-10.0)


def test_noise_density_gives_back_its_nf():
    k, temp, gain = measure.BOLTZMANN, 27.0, 5.0
    en = model.noise_density(4.0, gain, temp)
    source = 4 * k * (temp + 273.15) * 50
    total = source + 4 * en ** 2 + source / gain ** 2
    assert measure.noise_figure([total], 50, temp)[0] == pytest.approx(4.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        model.noise_density(0.01, 1.0, temp)


def test_point_intercept_needs_every_line():
    lines = {"low": 1e-2, "high": 1e-2, "im3_low": 1e-5, "im3_high": 2e-5}
    assert measure.point_intercept(-30.0, lines) == pytest.approx(-30 + (measure.line_dbm(1e-2) - measure.line_dbm(2e-5)) / 2)
    with pytest.raises(measure.MeasureError):
        measure.point_intercept(-30.0, {**lines, "im3_low": 0.0})

"""The model bench: the transistors at the calibrated code, the Verilog-A model fitted to them, and the model's own runs."""

import numpy as np
import skrf

from fillband import calibration, linearity, measure, rawfile, rf, spice

FIT_LOW, FIT_HIGH = 2.6e9, 5.6e9
DELAYS = np.linspace(0, 400e-12, 41)
SOURCE_OHMS = 50.0
BANDWIDTH = 1e6
TONE_DBM = linearity.POWERS_DBM[0]
BOLTZMANN = measure.BOLTZMANN


# FIT

def fit(freq, s21):
    """The two biquad sections fitted to S21 over the fit band, with the delay and the fit's error.

    The amplifier's S21 carries far more phase than two pole pairs can hold, so a pure delay is taken
    out first. The model has no delay (absdelay is not continuous-time), which changes no magnitude.
    """
    inside = (freq >= FIT_LOW) & (freq <= FIT_HIGH)
    zeros, poles, gain, delay, error = measure.delayed_fit(freq[inside], s21[inside], 4, 4, DELAYS)
    measure.fit_check(error)
    return measure.biquads(zeros, poles, gain), delay, error


def noise_density(nf_db, gain, temp_c, source_ohms=SOURCE_OHMS):
    """en (V/sqrt(Hz)) at the model's input that gives this NF with this S21, load noise included.

    The model's input termination and output resistance are noiseless. Referred to the source EMF,
    en adds 4 en^2 and the load resistor adds 4kTR / |S21|^2.
    """
    wanted = 4 * BOLTZMANN * measure.T0 * source_ohms * (10 ** (nf_db / 10) - 1)
    load = 4 * BOLTZMANN * (temp_c + 273.15) * source_ohms / abs(gain) ** 2
    if wanted <= load:
        raise measure.MeasureError(f"NF {nf_db:.2f} dB is below what the load resistor alone gives the model")
    return float(np.sqrt((wanted - load) / 4))


def cubic(iip3_dbm, source_ohms=SOURCE_OHMS):
    """c3 (1/V^2) of x - c3 x^3 at a matched input, for an input intercept of iip3_dbm.

    Each tone's amplitude at the port is sqrt(2 R P), and the intercept amplitude of a cubic is
    sqrt(4 / (3 c3)).
    """
    return 2 / (3 * source_ohms * 1e-3 * 10 ** (iip3_dbm / 10))


def filter_tilt_db(sections, tones=linearity.TONES):
    """Half the gain step from each tone to its IM3 line, the worse side: what the filter after the
    cubic adds to the intercept read at the output."""
    low, high = sorted(tones)
    gain = lambda freq: measure.db20(measure.biquad_response([freq], sections))[0]
    return min(gain(low) - gain(2 * low - high), gain(high) - gain(2 * high - low)) / 2


def parameters(sections, en, c3):
    (f1, q1, *n1), (f2, q2, *n2) = sections
    values = {"f1": f1, "q1": q1, "f2": f2, "q2": q2, "en": en, "c3": c3}
    values.update({f"n1_{power}": value for power, value in enumerate(n1)})
    values.update({f"n2_{power}": value for power, value in enumerate(n2)})
    return values


def instance(values):
    """Template field HELD: the compiled model with its parameters, in place of the IP."""
    lines = [".model fitted fillband_lna", "nlna rf_in rf_out fitted"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    return {"HELD": "\n".join(lines)}


# TRANSISTORS

def transistors(corner):
    code, _, _ = calibration.conversions(corner)
    freq, s = rf.s_parameters(corner, code, "sp")
    noise_freq, nf_db = rf.noise(corner, code)
    lines = linearity.lines_at(corner, code, TONE_DBM, "two_tone")
    # One two-tone power keeps the bench short, so the cubic is set from the point intercept at the lower power.
    return code, freq, s[:, 1, 0], noise_freq, nf_db, measure.point_intercept(TONE_DBM, lines)


# MODEL RUNS

def model_s21(corner, values):
    spice.run(corner, "model_sp", spice.template("small_signal.sp", **instance(values), TOUCHSTONE="model_sp.s2p"),
              cells=False)
    network = skrf.Network(str(corner.folder / "model_sp.s2p"))
    return network.f, network.s[:, 1, 0]


def model_noise(corner, values):
    spice.run(corner, "model_noise", spice.template("noise.sp", **instance(values), RAW="model_noise.raw"), cells=False)
    curves = rawfile.plot(corner.folder / "model_noise.raw", "Noise Spectral Density")
    return curves.scale.real, curves["inoise_spectrum"].real ** 2


def model_lines(corner, values, power_dbm, step):
    return linearity.two_tone_lines(corner, instance(values), power_dbm, step, cells=False)


def figures(corner):
    code, freq, s21, noise_freq, nf_db, iip3_dbm = transistors(corner)
    sections, delay, error = fit(freq, s21)

    # noise sized where the transistors' NF is worst in the band
    worst = np.argmax(np.where((noise_freq >= rf.LOW) & (noise_freq <= rf.HIGH), nf_db, -np.inf))
    fitted_gain = measure.biquad_response([noise_freq[worst]], sections)[0]
    en = noise_density(nf_db[worst], fitted_gain, corner.temp)
    c3 = cubic(iip3_dbm - filter_tilt_db(sections))
    values = parameters(sections, en, c3)

    model_freq, model = model_s21(corner, values)
    model_db = measure.db20(model)
    input_freq, input_noise = model_noise(corner, values)
    model_nf = measure.noise_figure(input_noise, SOURCE_OHMS, corner.temp)
    floor_dbm = measure.noise_floor_dbm(measure.at(input_freq, input_noise, rf.CENTRE), SOURCE_OHMS, BANDWIDTH)
    lines = [model_lines(corner, values, power, f"model_tone_{index}") for index, power in enumerate(linearity.POWERS_DBM)]
    model_iip3 = measure.iip3_from_lines(linearity.POWERS_DBM, lines)

    s21_4g = measure.at(model_freq, model_db, rf.CENTRE)
    circuit_4g = measure.at(freq, measure.db20(s21), rf.CENTRE)
    return {
        "s21_err_db": abs(s21_4g - circuit_4g),
        "sfdr_db": measure.sfdr(model_iip3, floor_dbm),
        "s21_4g_db": s21_4g,
        "s21_min_db": measure.band_min(model_freq, model_db, rf.LOW, rf.HIGH),
        "nf_max_db": measure.band_max(input_freq, model_nf, rf.LOW, rf.HIGH),
        "iip3_dbm": model_iip3,
        "floor_dbm": floor_dbm,
        "f1_ghz": values["f1"] / 1e9,
        "q1": values["q1"],
        "f2_ghz": values["f2"] / 1e9,
        "q2": values["q2"],
        **{name: values[name] for name in ("n1_0", "n1_1", "n1_2", "n2_0", "n2_1", "n2_2")},
        "en_nv": en * 1e9,
        "c3": c3,
        "fit_error": error,
        "delay_ps": delay * 1e12,
        "code": code,
        "circuit_s21_4g_db": circuit_4g,
        "circuit_s21_min_db": measure.band_min(freq, measure.db20(s21), rf.LOW, rf.HIGH),
        "circuit_nf_max_db": float(nf_db[worst]),
        "circuit_iip3_dbm": iip3_dbm,
    }


if __name__ == "__main__":
    spice.main(figures)

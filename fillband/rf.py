"""The rf bench: calibration with the RTL, then S parameters, noise and a ringdown at the found code."""

import numpy as np
import skrf

from fillband import calibration, measure, rawfile, spice

LOW, HIGH, CENTRE = 3.1e9, 4.8e9, 4.0e9
MID_CODE = 16
# Kicked nodes: the common-gate sources and the follower gate
NODES = {"NODE_S2": "xdut.xamp.s2", "NODE_S4": "xdut.xamp.s4", "NODE_FOLLOWER": "xdut.xamp.d3"}
SINK = "m.xdut.xamp.xsf.xm6.msky130_fd_pr__nfet_01v8"


def s_parameters(corner, code, step):
    spice.run(corner, step, spice.template("small_signal.sp", **calibration.held(code), TOUCHSTONE=f"{step}.s2p"))
    network = skrf.Network(str(corner.folder / f"{step}.s2p"))
    return network.f, network.s


def noise(corner, code):
    spice.run(corner, "noise", spice.template("noise.sp", **calibration.held(code), RAW="noise.raw"))
    curves = rawfile.plot(corner.folder / "noise.raw", "Noise Spectral Density")
    freq = curves.scale.real
    # ngspice gives the density in V/sqrt(Hz)
    return freq, measure.noise_figure(curves["inoise_spectrum"].real ** 2, 50.0, corner.temp)


def ringdown(corner, code):
    """A charge kick at the common-gate sources and the follower gate: each is held 50 mV off its
    operating point by .ic and released at the start of the run. The run goes 2 ns past the 10 ns
    window, as a guard for the high-pass filter's end."""
    text = spice.run(corner, "kick_op", spice.template("kick_op.sp", **calibration.held(code), **NODES, DEVICE_SINK=SINK))
    *levels, sink_ma = spice.values(text, "v_s2", "v_s4", "v_follower", "sink_ma")
    spice.run(corner, "kick", spice.template("kick.sp", **calibration.held(code), **NODES, RAW="kick.raw",
                                             V_S2=levels[0] + 0.05, V_S4=levels[1] + 0.05, V_FOLLOWER=levels[2] + 0.05))
    run = rawfile.plot(corner.folder / "kick.raw", "Transient")
    return (*measure.ringing(run["time"], run["v(rf_out)"], 0.0, 10e-9), sink_ma)


def small_signal(corner, code):
    """S parameters and noise at a held code: the figures that the resistance run repeats."""
    freq, s = s_parameters(corner, code, "sp")
    s21_db = measure.db20(s[:, 1, 0])
    k, delta = measure.rollett(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    noise_freq, nf_db = noise(corner, code)
    return {
        "s21_min_db": measure.band_min(freq, s21_db, LOW, HIGH),
        "ripple_db": measure.ripple(freq, s21_db, LOW, HIGH),
        "nf_max_db": measure.band_max(noise_freq, nf_db, LOW, HIGH),
        "s11_max_db": measure.band_max(freq, measure.db20(s[:, 0, 0]), LOW, HIGH),
        "s22_max_db": measure.band_max(freq, measure.db20(s[:, 1, 1]), LOW, HIGH),
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta)),
        "s21_4g_db": measure.at(freq, s21_db, CENTRE),
    }


def figures(corner):
    code, plain, chopped = calibration.conversions(corner)
    small = small_signal(corner, code)
    mid_freq, mid = s_parameters(corner, MID_CODE, "sp_mid")
    ring_ratio, ring_tail, sink_ma = ringdown(corner, code)
    return {
        "code": code,
        "code_plain": plain,
        "code_chopped": chopped,
        **small,
        "ring_ratio": ring_ratio,
        "ring_tail": ring_tail,
        "sink_ma": sink_ma,
        "s21_4g_mid_db": measure.at(mid_freq, measure.db20(mid[:, 1, 0]), CENTRE),
    }


if __name__ == "__main__":
    spice.main(figures)

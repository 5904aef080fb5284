"""The chain bench: supply ramp, start-up, calibration by the RTL and a 4 GHz tone in one transient, read
once the bias has settled and set against the operating point with the found code held."""

import numpy as np

from fillband import calibration, measure, rawfile, spice

DONE_BY = 3.34e-6  # done rises near 3.30 us, on the 47th clock edge after the reset at 1 us
SETTLE = 2e-6  # from done to the reading, past the gate filters of M1 and M3
WINDOW = 30e-9
STEP = 10e-9  # windows of the gain record after done
HOLD_DB = 0.1
TONE_DBM = -40.0


def figures(corner):
    text = spice.run(corner, "chain", spice.template("chain.sp", STOP=f"{DONE_BY + SETTLE:.4g}",
                                                      SETTLE=f"{SETTLE:.4g}", WINDOW=f"{WINDOW:.4g}",
                                                      AMPLITUDE=f"{measure.emf_amplitude(TONE_DBM):.6g}",
                                                      RAW="chain.raw"), minutes=30)
    done, gain_db, power_mw, code, cal_error = spice.values(text, "tdone", "gain_4g_db", "power_mw", "code",
                                                            "cal_error")
    if code != int(code) or not 0 <= code < 2 ** calibration.BITS:
        raise spice.SimulationError(f"the code read back is {code}, not a 5-bit number")

    # GAIN AFTER DONE
    # The gain of each 10 ns window from done to the reading; it holds once every later window lies
    # within 0.1 dB of the reading.
    run = rawfile.plot(corner.folder / "chain.raw", "Transient")
    count = int(round((SETTLE + WINDOW) / STEP))
    emf = measure.windowed_rms(run["time"], run["v(emf)"], done, STEP, count)
    out = measure.windowed_rms(run["time"], run["v(rf_out)"], done, STEP, count)
    if np.any(emf <= 0):
        raise spice.SimulationError("the tone is missing from a window after done")
    window_db = measure.db20(2 * out / emf)
    hold_s = measure.settled_from(STEP * np.arange(count), window_db, gain_db, HOLD_DB)

    # HELD-CODE OPERATING POINT
    held = spice.run(corner, "held_power", spice.template("held_power.sp", **calibration.held(int(code))))
    power_held_mw, iref_ua = spice.values(held, "power_held_mw", "iref_ua")
    if iref_ua < 1:
        raise spice.SimulationError(f"the reference is off at the held-code operating point ({iref_ua:.3g} uA)")
    return {
        "gain_4g_db": gain_db,
        "power_mw": power_mw,
        "code": code,
        "cal_error": cal_error,
        "gain_done_db": float(window_db[0]),
        "gain_hold_us": hold_s * 1e6,
        "power_held_mw": power_held_mw,
        "power_settle_pct": 100 * abs(power_mw - power_held_mw) / power_held_mw,
    }


if __name__ == "__main__":
    spice.main(figures)

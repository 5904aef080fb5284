"""The linearity bench: calibration with the RTL, then two-tone runs at two input powers."""

from fillband import calibration, measure, rawfile, spice

TONES = (3.95e9, 4.05e9)
POWERS_DBM = (-33.0, -27.0)  # available power of each tone
SETTLE, RECORD = 5e-9, 20e-9  # the record holds two periods of the 100 MHz spacing


def lines_at(corner, code, power_dbm, step):
    return two_tone_lines(corner, calibration.held(code), power_dbm, step)


def two_tone_lines(corner, fields, power_dbm, step, cells=True):
    """Line amplitudes of one two-tone run of the deck with the given circuit fields (HELD)."""
    spice.run(corner, step, spice.template("two_tone.sp", **fields, RAW=f"{step}.raw",
                                           AMPLITUDE=f"{measure.emf_amplitude(power_dbm):.6g}",
                                           F1=TONES[0], F2=TONES[1], STOP=SETTLE + RECORD), cells=cells)
    run = rawfile.plot(corner.folder / f"{step}.raw", "Transient")
    time = run["time"]
    keep = time >= SETTLE
    return measure.two_tone(time[keep], run["v(rf_out)"][keep], *TONES)


def figures(corner):
    code = calibration.run(corner)
    lines = [lines_at(corner, code, power, f"two_tone_{index}") for index, power in enumerate(POWERS_DBM)]
    return {"code": code, "iip3_dbm": measure.iip3_from_lines(POWERS_DBM, lines)}


if __name__ == "__main__":
    spice.main(figures)

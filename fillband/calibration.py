"""Start-up calibration with the RTL in cosimulation, and the code held for small-signal runs."""

from fillband import spice

BITS = 5


def run(corner):
    """The code that sar_cal finds at this corner and sample."""
    text = spice.run(corner, "calibrate", spice.template("calibrate.sp", VVP=spice.ROOT / "build/rtl/sar_cal.vvp"))
    done, code = spice.values(text, "done_level", "code")
    if done < 0.5:
        raise spice.SimulationError("the calibration never raised done")
    if code != int(code) or not 0 <= code < 2 ** BITS:
        raise spice.SimulationError(f"the code read back is {code}, not a 5-bit number")
    return int(code)


def held(code):
    """Template field HELD: the IP with its code pins held through the pin buffers."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is outside 0..{2 ** BITS - 1}")
    bits = {f"CODE{bit}": (code >> bit) & 1 for bit in range(BITS)}
    return {"HELD": spice.template("held_code.sp", **bits)}

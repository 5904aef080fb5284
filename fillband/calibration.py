"""Start-up calibration with the RTL in cosimulation, and the code held for small-signal runs."""

from fillband import spice

BITS = 5


def run(corner):
    """The code that sar_cal finds at this corner and sample."""
    return conversions(corner)[0]


def conversions(corner):
    """The code that sar_cal finds, with the result of its plain and its chopped conversion."""
    text = spice.run(corner, "calibrate", spice.template("calibrate.sp", VVP=spice.ROOT / "build/rtl/sar_cal.vvp"))
    done, code, plain, chopped = spice.values(text, "done_level", "code", "code_plain", "code_chopped")
    if done < 0.5:
        raise spice.SimulationError("the calibration never raised done")
    for name, value in (("code", code), ("plain conversion", plain), ("chopped conversion", chopped)):
        if value != int(value) or not 0 <= value < 2 ** BITS:
            raise spice.SimulationError(f"the {name} read back is {value}, not a 5-bit number")
    code, plain, chopped = int(code), int(plain), int(chopped)
    # sar_cal averages the two passes, rounding up
    if code != (plain + chopped + 1) // 2:
        raise spice.SimulationError(f"code {code} is not the average of the conversions {plain} and {chopped}")
    return code, plain, chopped


def held(code):
    """Template field HELD: the IP with its code pins held through the pin buffers."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is outside 0..{2 ** BITS - 1}")
    bits = {f"CODE{bit}": (code >> bit) & 1 for bit in range(BITS)}
    return {"HELD": spice.template("held_code.sp", **bits)}

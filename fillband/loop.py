"""The bias loop bench: loop gain of bias_ref's VGS-over-R regulation loop, opened at the OTA's input.

Every path of the loop, through MPR and through the compensation CC and RZ, passes MIA's gate, so the
loop is opened there and nowhere else.
"""

import re

from fillband import measure, rawfile, spice

BREAK_DEVICE = "xmia"


def opened_reference(netlist_text):
    """bias_ref as the sign-off tool netlists it, renamed bias_ref_open, with MIA's gate on a new port dr."""
    found = re.search(r"^\.subckt\s+bias_ref\s+([^\n]*)\n(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not found:
        raise spice.SimulationError("the netlist has no subcircuit bias_ref")
    ports, body = found.group(1).split(), found.group(2)
    lines, opened = [], 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == BREAK_DEVICE:
            if words[2].lower() != "d":
                raise spice.SimulationError(f"MIA's gate is on {words[2]}, not on d")
            words[2] = "dr"
            opened += 1
            line = " ".join(words)
        lines.append(line)
    if opened != 1:
        raise spice.SimulationError(f"found {opened} devices named {BREAK_DEVICE} in bias_ref, not one")
    return "\n".join([f".subckt bias_ref_open {' '.join(ports)} d dr", *lines, ".ends bias_ref_open"])


def figures(corner):
    opened = opened_reference(corner.netlist.read_text())
    text = spice.run(corner, "loop", opened + "\n" + spice.template("bias_loop.sp", RAW="loop.raw"))
    iref_ua, = spice.values(text, "iref_ua")
    if iref_ua < 1:
        raise spice.SimulationError(f"the reference is off at the operating point ({iref_ua:.3g} uA)")
    run = rawfile.plot(corner.folder / "loop.raw", "AC")
    gain = -run["v(d)"] / run["v(dr)"]
    low_db, crossover_hz, margin_deg = measure.phase_margin(run.scale.real, gain)
    return {"iref_ua": iref_ua, "loop_gain_db": low_db, "crossover_mhz": crossover_hz / 1e6, "phase_margin_deg": margin_deg}


if __name__ == "__main__":
    spice.main(figures)

"""The bias loop bench: loop gain of bias_ref's two regulation loops, each opened at one gate.

The VGS-over-R loop is opened at MIA's gate: every path of that loop, through MPR and through the
compensation CC and RZ, passes it. The sink reference's loop is opened at MXG's gate, which both of its
paths pass: the one through MXR and the rext pin, and the one through MXV, MV and the tap.
"""

import re

from fillband import measure, rawfile, spice

REFERENCE_BREAK = ("xmia", "d")
SINK_BREAK = ("xmxg", "ota_out")
SINK_GATE = "m.xref.xmxg.msky130_fd_pr__nfet_01v8"


def opened_reference(netlist_text, device, net, name, extra=()):
    """bias_ref as the sign-off tool netlists it, renamed NAME, with DEVICE's gate moved from NET to a
    new port that follows NET on the port list. EXTRA lines go into the subcircuit's body."""
    found = re.search(r"^\.subckt\s+bias_ref\s+([^\n]*)\n(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not found:
        raise spice.SimulationError("the netlist has no subcircuit bias_ref")
    ports, body = found.group(1).split(), found.group(2)
    lines, opened = [], 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == device:
            if words[2].lower() != net:
                raise spice.SimulationError(f"{device}'s gate is on {words[2]}, not on {net}")
            words[2] = f"{net}_open"
            opened += 1
            line = " ".join(words)
        lines.append(line)
    if opened != 1:
        raise spice.SimulationError(f"found {opened} devices named {device} in bias_ref, not one")
    return "\n".join([f".subckt {name} {' '.join(ports)} {net} {net}_open", *lines, *extra, f".ends {name}"])


def loop_figures(corner, raw, net):
    run = rawfile.plot(corner.folder / raw, "AC")
    gain = -run[f"v({net})"] / run[f"v({net}_open)"]
    return measure.phase_margin(run.scale.real, gain)


def reference_loop(corner):
    device, net = REFERENCE_BREAK
    opened = opened_reference(corner.netlist.read_text(), device, net, "bias_ref_open")
    text = spice.run(corner, "loop", opened + "\n" + spice.template("bias_loop.sp", RAW="loop.raw"))
    iref_ua, = spice.values(text, "iref_ua")
    if iref_ua < 1:
        raise spice.SimulationError(f"the reference is off at the operating point ({iref_ua:.3g} uA)")
    low_db, crossover_hz, margin_deg = loop_figures(corner, "loop.raw", net)
    return {"iref_ua": iref_ua, "loop_gain_db": low_db, "crossover_mhz": crossover_hz / 1e6,
            "phase_margin_deg": margin_deg}


def sink_loop(corner):
    """The opened gate keeps its capacitance on the driven side, so a capacitor of MXG's gate
    capacitance at the operating point is put back on ota_out before the sweep."""
    device, net = SINK_BREAK
    opened = opened_reference(corner.netlist.read_text(), device, net, "bias_ref_sink_open",
                              extra=[f"cgate_replica {net} vss {{cgate}}"])
    text = spice.run(corner, "sink_loop", opened + "\n" + spice.template("sink_loop.sp", RAW="sink_loop.raw",
                                                                         GATE=SINK_GATE))
    pin_ua, gate_ff = spice.values(text, "pin_ua", "gate_ff")
    if pin_ua < 1:
        raise spice.SimulationError(f"the sink reference is off at the operating point ({pin_ua:.3g} uA)")
    low_db, crossover_hz, margin_deg = loop_figures(corner, "sink_loop.raw", net)
    return {"sink_pin_ua": pin_ua, "sink_gate_ff": gate_ff, "sink_loop_gain_db": low_db,
            "sink_crossover_mhz": crossover_hz / 1e6, "sink_phase_margin_deg": margin_deg}


def figures(corner):
    return {**reference_loop(corner), **sink_loop(corner)}


if __name__ == "__main__":
    spice.main(figures)

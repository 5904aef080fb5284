"""The rf bench's calibration, S parameters and noise with the core's wiring and gate resistance in series
at its devices. Capacitance-only extraction and the kit's nfet_01v8 model carry neither, so the figures come
from fillband.resistance, which reads the layout script's own dimensions."""

import re

from fillband import calibration, resistance, rf, spice

# Each RF device of lna_core by its gate net and its two diffusion nets (drain and source may be swapped in an
# extracted netlist), with the nets whose wiring lies between it and the rest of the circuit.
DEVICES = {
    "M1": ("g1", {"x1", "s1"}, ("g1", "s1", "x1")),
    "M2": ("g2", {"d1", "s2"}, ("g2", "d1")),
    "M3": ("g3", {"x2", "s3"}, ("g3", "s3", "x2")),
    "M4": ("g4", {"d3", "s4"}, ("g4", "d3")),
    "MRA": ("vbp", {"xa", "sa"}, ("sa", "xa")),
    "MRB": ("vbm", {"xb", "sb"}, ("sb", "xb")),
    "MCA": ("vc", {"ra", "xa"}, ()),
    "MCB": ("vc", {"rb", "xb"}, ()),
}
CORE = re.compile(r"^\.subckt\s+lna_core\b.*?^\.ends\b", re.I | re.M | re.S)
MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8)\b(.*)$", re.I)


def joined(text):
    """SPICE lines with their continuation lines folded in."""
    return re.sub(r"\n\+", " ", text)


def with_resistance(netlist, gate_ohms, wiring_ohms):
    """The netlist with lna_core's RF devices moved off their nets onto series resistors. Every device must
    be found, and every figure given, not negative and used. A net drawn onto its device's own bar is 0."""
    found = CORE.search(joined(netlist))
    if not found:
        raise spice.SimulationError("the netlist holds no lna_core subcircuit")
    for name, value in [*gate_ohms.items(), *wiring_ohms.items()]:
        if not value >= 0:
            raise spice.SimulationError(f"resistance of {name} is {value}, not a number of ohms")
    wired_nets = {net for _, _, wired in DEVICES.values() for net in wired}
    if unused := (set(wiring_ohms) - wired_nets) | (set(gate_ohms) - set(DEVICES)):
        raise spice.SimulationError(f"no device takes the resistance of {', '.join(sorted(unused))}")
    lines, added, matched = [], {}, {name: 0 for name in DEVICES}
    for line in found.group(0).splitlines():
        mos = MOS.match(line.strip())
        role = mos and next((name for name, (gate, diffusion, _) in DEVICES.items()
                             if mos.group(3).lower() == gate and {mos.group(2).lower(), mos.group(4).lower()} == diffusion),
                            None)
        if not role:
            lines.append(line)
            continue
        matched[role] += 1
        gate, _, wired = DEVICES[role]
        terminals = [terminal.lower() for terminal in mos.group(2, 3, 4)]
        for index, net in enumerate(terminals):
            ohms = (gate_ohms[role] if net == gate else 0.0) + (wiring_ohms[net] if net in wired else 0.0)
            if ohms > 0:
                node = f"{net}_{role.lower()}"
                added[node] = (net, ohms)
                terminals[index] = node
        lines.append(" ".join([mos.group(1), *terminals, mos.group(5), mos.group(6) + mos.group(7)]))
    if missing := [name for name, count in matched.items() if count == 0]:
        raise spice.SimulationError(f"no device of lna_core matches {', '.join(missing)}")
    resistors = [f"rwire_{node} {node} {net} {ohms:.6g}" for node, (net, ohms) in sorted(added.items())]
    body = "\n".join([*lines[:-1], "* WIRING AND GATE RESISTANCE", *resistors, lines[-1]])
    text = joined(netlist)
    return text[:found.start()] + body + text[found.end():]


def figures(corner):
    text = corner.netlist.read_text()
    corner.netlist = corner.folder / "cells_resistance.spice"
    corner.netlist.write_text(with_resistance(text, resistance.gate_ohms(), resistance.wiring_ohms()))
    code, plain, chopped = calibration.conversions(corner)
    small = rf.small_signal(corner, code)
    return {"code": code, "code_plain": plain, "code_chopped": chopped,
            **{name: small[name] for name in ("s21_min_db", "ripple_db", "nf_max_db", "s11_max_db", "s21_4g_db")}}


if __name__ == "__main__":
    spice.main(figures)

import math
import os
import re
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "lna_core.tcl"

# Geometry that the kit's nfet generator and the script's procedures fix (um)
LENGTH = 0.15          # every RF device
NECK = 0.075           # diffusion edge to the gate bar
BAR_TO_CONTACT = 0.2   # gate bar edge to the centre of its first contact row
CONTACT_ROWS = 2       # licon and mcon rows in each gate bar
BAR_METAL = 0.61       # metal 1 of a gate bar
JOIN = 0.23            # metal 1 join between the two gate bars of a line device
LINK = 0.24            # the same join inside a unit of the matched block
JOIN_EXTRA = 1.54      # a join runs the finger width plus this
STRIP_M1 = 0.26        # metal 1 of a strip under via 1
LINE_STRIP_M1 = 0.23   # the generator's own strip metal
STRIP_M2 = 0.28        # metal 2 over a strip in the matched block
RISER = 0.6            # metal 3 over a dummy that feeds M1's outer gate bars
DRAIN_SETBACK = 0.4    # M1's drain metal stops short of the outer gate bar by this

# Cut size, spacing and enclosure inside a drawn contact area, as Magic writes them
CUTS = {"licon": (0.17, 0.17, 0.0), "mcon": (0.17, 0.19, 0.0), "via1": (0.15, 0.17, 0.055),
        "via2": (0.2, 0.2, 0.04), "via3": (0.2, 0.2, 0.06)}

# Layer and contact names in the extraction section of sky130A.tech
SHEETS = {"allpolynonres": "poly", "allli": "li", "allm1": "m1", "allm2": "m2", "allm3": "m3", "allm4": "m4"}
CONTACTS = {"ndc": "ndc", "pc": "pc", "mcon": "mcon", "m2c": "via1", "m3c": "via2", "via3": "via3"}


def tech_file():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def read_kit(text):
    """Sheet resistances (ohm/sq) and contact resistances (ohm per cut) of the first, nominal
    style of the extraction section. Magic gives both in milliohms."""
    section = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.S | re.M)
    if not section:
        raise ValueError("no extract section in the technology file")
    styles = re.split(r"^\s*style\s", section.group(1), flags=re.M)
    if len(styles) < 2:
        raise ValueError("no extraction style in the technology file")
    kit = {}
    for line in styles[1].splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0] not in ("resist", "contact"):
            continue
        names = re.sub(r"[()]", "", fields[1].split("/")[0]).split(",")
        table = SHEETS if fields[0] == "resist" else CONTACTS
        for name in names:
            if name in table and table[name] not in kit:
                kit[table[name]] = float(fields[2]) / 1000.0
    missing = set(SHEETS.values()) | set(CONTACTS.values())
    missing -= set(kit)
    if missing:
        raise ValueError(f"technology file lacks {sorted(missing)}")
    return kit


def read_sizes(text):
    """The `set NAME VALUE` lines above the script's first procedure, as strings."""
    sizes = {}
    for line in text.split("\nproc ", 1)[0].splitlines():
        match = re.match(r"\s*set\s+(\w+)\s+(\{[^}]*\}|\S+)", line)
        if match:
            sizes[match.group(1)] = match.group(2).strip("{}")
    return sizes


class Sizes:
    def __init__(self, sizes):
        self.sizes = sizes

    def __getattr__(self, name):
        if name not in self.sizes:
            raise ValueError(f"the layout script sets no {name}")
        try:
            return float(self.sizes[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {self.sizes[name]!r}") from None


def load(sizes=None, kit=None):
    if sizes is None:
        sizes = read_sizes(SCRIPT.read_text())
    if kit is None:
        kit = read_kit(tech_file().read_text())
    return Sizes(sizes), kit


# RULES

def cuts(length, kind, width=None):
    """Cuts in a drawn contact area of this length (and width, for an array)."""
    size, space, border = CUTS[kind]
    count = max(0, math.floor((length - 2 * border + space) / (size + space) + 1e-9))
    if width is not None:
        count *= max(0, math.floor((width - 2 * border + space) / (size + space) + 1e-9))
    if count < 1:
        raise ValueError(f"no {kind} cut fits in {length} um")
    return count


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def tapped(resistance, length, reach):
    """A line with current taken in evenly along its length and drawn off evenly over its last
    (length - reach): r·reach²/(3·length). With reach = length it is the one-end rule R/3."""
    return resistance / length * reach ** 2 / (3.0 * length)


def drawn_off(resistance, length, start, stop, steps=2000):
    """A line with current taken in evenly along its length and drawn off evenly between start
    and stop: the dissipated power over the total current squared, summed in steps."""
    total = 0.0
    for step in range(steps):
        x = (step + 0.5) * length / steps
        current = x / length - min(max(x - start, 0.0), stop - start) / (stop - start)
        total += current ** 2
    return resistance * total / steps


def finger(poly, end_a, end_b):
    """One gate finger of distributed poly resistance, fed at its two ends through end_a and
    end_b: the dissipated power over the total current squared. Equal ends give end/2 + poly/12."""
    share = (end_b + poly / 2.0) / (end_a + end_b + poly)
    return end_a * share ** 2 + end_b * (1 - share) ** 2 + poly * (share ** 2 - share + 1.0 / 3.0)


def strip_share(fingers, drain):
    """Sum of (current share)² over a device's source or drain strips: an edge strip serves one
    finger and an inner strip two."""
    sides = [1 if strip in (0, fingers) else 2 for strip in range(fingers + 1) if strip % 2 == drain]
    return sum((side / sum(sides)) ** 2 for side in sides)


# GATES

def end_ohms(size, kit, fingers):
    """Each finger end: the poly neck, the bar up to its contacts, and the finger's share of the
    bar's licon and mcon rows, which are stacked, so the li between them carries nothing."""
    pitch = size.finger_pitch
    bar = 0.33 + pitch * (fingers - 1)
    licons = CONTACT_ROWS * cuts(bar - 0.16, "licon")
    mcons = CONTACT_ROWS * cuts(bar - 0.16, "mcon")
    return (kit["poly"] * (NECK / LENGTH + BAR_TO_CONTACT / pitch)
            + kit["pc"] * fingers / licons + kit["mcon"] * fingers / mcons)


def block_unit_ohms(size, kit, linked):
    """One finger of a unit of the matched block. M1's bars are both fed by the g1 wiring, which
    counts them. A replica unit is fed at one bar and reaches the other through its own link."""
    width, fingers = size.rf_finger, int(size.unit_nf)
    end = end_ohms(size, kit, fingers)
    link = kit["m1"] * (width + JOIN_EXTRA) / LINK if linked else 0.0
    return finger(kit["poly"] * width / LENGTH, end, end + fingers * link)


def line_device_ohms(size, kit, fingers):
    """A line device: its fingers in parallel, then its two gate bars, each fed from near one end
    (R/3), the lower one through the left join."""
    width = size.finger
    end = end_ohms(size, kit, fingers)
    bar = kit["m1"] * (0.29 + size.finger_pitch * fingers + 0.84) / BAR_METAL
    join = kit["m1"] * (width + JOIN_EXTRA) / JOIN
    return (finger(kit["poly"] * width / LENGTH, end, end) / fingers
            + parallel(bar / 3.0, join + bar / 3.0))


def gate_ohms(sizes=None, kit=None):
    size, kit = load(sizes, kit)
    units, replicas, nf = size.m1_units, size.replica_units, size.unit_nf
    # The replica's outer bar runs the length of its units and is taken at its centre: R/12
    run = replicas * (0.29 + size.finger_pitch * nf + size.unit_gap)
    replica_bar = kit["m1"] * run / BAR_METAL / 12.0
    gates = {"M1": block_unit_ohms(size, kit, False) / (units * nf),
             "MRA": block_unit_ohms(size, kit, True) / (replicas * nf) + replica_bar}
    gates["MRB"] = gates["MRA"]
    for name, fingers in (("M2", size.m2_nf), ("M3", size.m3_nf), ("M4", size.m4_nf),
                          ("MCA", size.cascode_nf), ("MCB", size.cascode_nf)):
        gates[name] = line_device_ohms(size, kit, int(fingers))
    return gates


# WIRING

def block_strip_ohms(size, kit, via1_length, vias, conductor):
    """One strip of the matched block: its diffusion licons and mcons along its length, its
    via 1 cuts, the strip metal (ohm per um) from where the licons sit to where via 2 takes the
    current (the via 1 run for M1, whose metal 2 covers only that run; the far end for the
    replica), and the via 2 cuts."""
    width = size.rf_finger
    licons = math.floor((width - 0.09) / 0.34 + 1e-9)
    mcons = math.floor((width + 0.13) / 0.36 + 1e-9)
    reach = width - via1_length if via1_length < width - 0.2 else width
    return (kit["ndc"] / licons + kit["mcon"] / mcons + kit["via1"] / cuts(via1_length, "via1")
            + tapped(conductor * width, width, reach) + kit["via2"] / vias)


def line_strip_ohms(size, kit, track):
    """One strip of a line device: its generator contacts, via 1 cuts over its track, and its own
    metal 1 up to the track."""
    width = size.finger
    licons = math.floor((width - 0.09) / 0.34 + 1e-9)
    mcons = math.floor((width + 0.13) / 0.36 + 1e-9)
    reach = width - track - 0.1
    return (kit["ndc"] / licons + kit["mcon"] / mcons + kit["via1"] / cuts(track, "via1")
            + tapped(kit["m1"] / LINE_STRIP_M1 * width, width, reach))


def line_track_ohms(size, kit, fingers, drain):
    """A line device's source or drain: its strips, then its metal 2 track fed at its left end (R/3)."""
    track = size.finger / 2 - 0.35
    strips = line_strip_ohms(size, kit, track) * strip_share(fingers, drain)
    length = 0.29 + size.finger_pitch * fingers + 0.1
    return strips + kit["m2"] * length / track / 3.0


def wiring_ohms(sizes=None, kit=None):
    size, kit = load(sizes, kit)
    width, nf = size.rf_finger, int(size.unit_nf)
    units, replicas, side = size.m1_units, size.replica_units, size.m1_units / 4
    channel, rail = size.channel, size.rail
    along23 = parallel(kit["m2"], kit["m3"])

    # Positions along the block, from the left dummy's corner
    unit_width = 0.29 + size.finger_pitch * nf
    pitch = unit_width + size.unit_gap
    bar_end = 0.59 + size.finger_pitch * (nf - 1)
    count = 2 + 2 * side + replicas
    centre = ((count - 1) * pitch + unit_width) / 2
    left_run = (pitch - 0.4, side * pitch + bar_end)
    right_run = ((1 + side + replicas) * pitch - 0.4, (2 * side + replicas) * pitch + bar_end)
    replica_x0 = (1 + side) * pitch
    replica_x1 = (side + replicas) * pitch + unit_width
    run = left_run[1] - left_run[0]

    # Distances from the block's axis
    inner = channel / 2 + 0.77
    half = inner + width / 2
    outer = inner + width
    cascode_d = outer + 1.1 + 2 * rail + size.rail_gap + size.cascode_gap
    wiring = {}

    # g1: the pad's via 3 cuts and the narrow strap over the replica out to M1's runs, both
    # ways. In each run half of the gate current takes the inner branch (the run's sheet of
    # metal 2 and 3, fed at one end with the inner bars tapped along it, R/3, and its via 2
    # and via 1 cuts) and half the outer branch (the whole sheet, the narrow strap on to the
    # riser over the dummy, the riser to each row and its foot, and each row's outer bar in
    # metal 1, fed at one end and tapped along it, R/3). Two runs, each with two branches at
    # a quarter of the current, count an eighth of the branches' sum.
    narrow = channel - 0.8
    sheet = along23 * run / (2 * (inner - 0.2))
    common = (kit["via3"] / cuts(2 * size.g1_pad, "via3", narrow)
              + along23 * (centre - left_run[1]) / narrow / 2)
    inner_branch = (sheet / 3.0 + kit["via2"] / cuts(run - 0.1, "via2", 2 * (inner - 0.25))
                    + kit["via1"] / (2 * cuts(run - 0.1, "via1", 0.5)))
    outer_bar = kit["m1"] * (run + left_run[0] - 0.3) / BAR_METAL
    foot = left_run[0] - 0.6 + 1.5
    row = (kit["m3"] * (outer + 0.465) / RISER + kit["via2"] / cuts(foot - 0.06, "via2", BAR_METAL - 0.1)
           + outer_bar / 3.0 + kit["via1"] / cuts(1.8, "via1", BAR_METAL))
    outer_branch = sheet + along23 * (left_run[0] - 1.2) / narrow + row / 2
    wiring["g1"] = common + (inner_branch + outer_branch) / 8

    # s1 and x1: M1's strips, each row's metal 3 bar from the metal 4 strap out to both runs and
    # along each run with its strips tapped along it (R/3), the strap's via 3 cuts and the strap
    # from each row to the pin on the axis.
    strap = size.centre_strap
    straps = {"s1": (centre - size.g1_pad - 0.4 - strap, centre - size.g1_pad - 0.4),
              "x1": (centre + size.g1_pad + 0.4, centre + size.g1_pad + 0.4 + strap)}
    for net, drain in (("s1", 0), ("x1", 1)):
        setback = DRAIN_SETBACK if drain else 0.0
        bar = width / 2 - 0.25 - setback
        vias = cuts(width / 2 - 0.35 - setback, "via2")
        strip = block_strip_ohms(size, kit, width / 2 - 0.3 - setback, vias, kit["m1"] / LINE_STRIP_M1)
        strips = strip * strip_share(nf, drain) / units
        x0, x1 = straps[net]
        sides = [kit["m3"] * (max(0.0, x0 - (side * pitch + unit_width)) + run / 3.0) / bar,
                 kit["m3"] * (max(0.0, right_run[0] + 0.4 - x1) + run / 3.0) / bar]
        rows = parallel(*sides) / 2
        reach = inner + 0.1 + bar / 2 if net == "s1" else half + 0.15 + bar / 2
        wiring[net] = (strips + rows + kit["via3"] / (2 * cuts(strap - 0.02, "via3", bar))
                       + kit["m4"] * reach / strap / 2)

    # sa and sb: the replica's source strips run their whole length and on past the drain rail
    # in metal 2 to the source rail, which is drawn off over its right part into a metal 3 link
    # down to the resistor's pad.
    resistor_x = replica_x0 + 0.29 + size.finger_pitch * size.cascode_nf + 1.2
    link_x0 = resistor_x + 0.3 - (replica_x0 - 0.1)
    link = size.source_link
    length = replica_x1 - replica_x0 + 0.2
    extension = 1.1 + rail + size.rail_gap + rail / 2
    along12 = parallel(kit["m1"] / STRIP_M1, kit["m2"] / STRIP_M2)
    strips = (block_strip_ohms(size, kit, width - 0.2, cuts(rail - 0.1, "via2"), along12)
              + kit["m2"] * extension / STRIP_M2) * strip_share(nf, 0) / replicas
    rail_ohms = drawn_off(kit["m3"] * length / rail, length, link_x0, link_x0 + link)
    pad = (kit["m3"] * (size.cascode_gap + 1.05 + rail / 2) / link
           + kit["via2"] / cuts(link - 0.06, "via2", 1.7) + kit["via1"] / cuts(link - 0.06, "via1", 1.7))
    wiring["sa"] = wiring["sb"] = strips + rail_ohms + pad

    # xa and xb: the replica's drain strips onto the drain rail, drawn off at its left end by
    # a metal 4 link down to the cascode's source track, and along that track to the cascode's
    # strips. The cascode's own strips are left out, as M2's are for x1.
    strips = (block_strip_ohms(size, kit, width - 0.2, cuts(rail - 0.1, "via2"), along12)
              + kit["m2"] * (1.1 + rail / 2) / STRIP_M2) * strip_share(nf, 1) / replicas
    rail_ohms = drawn_off(kit["m3"] * length / rail, length, 0.6, 3.6)
    track = size.finger / 2 - 0.35
    track_centre = cascode_d + (0.64 + size.finger / 2 + 0.29) / 2
    link = (kit["via3"] / cuts(2.98, "via3", rail)
            + kit["m4"] * (track_centre - (outer + 1.1 + rail / 2)) / 3.0
            + kit["via3"] / cuts(2.98, "via3", track - 0.1)
            + kit["via2"] / cuts(2.94, "via2", track - 0.1))
    fingers = int(size.cascode_nf)
    track_length = 0.29 + size.finger_pitch * fingers + 0.1
    cascode = drawn_off(kit["m2"] * track_length / track, track_length, 0.6, 3.6)
    wiring["xa"] = wiring["xb"] = strips + rail_ohms + link + cascode

    # Line nets: each pin sits on its device's own track or gate bar, at its left end
    wiring["d1"] = line_track_ohms(size, kit, int(size.m2_nf), 1)
    wiring["s3"] = line_track_ohms(size, kit, int(size.m3_nf), 0)
    wiring["x2"] = line_track_ohms(size, kit, int(size.m3_nf), 1)
    wiring["d3"] = line_track_ohms(size, kit, int(size.m4_nf), 1)
    wiring["g3"] = 0.0

    # g2 and g4 run from the top gate bar straight into the top pad of RD2 or RD4 in metal 1
    span = size.device_gap + 0.3 + 1.0 - 0.16
    wiring["g2"] = wiring["g4"] = kit["m1"] * span / (size.finger + 1.21 - 4.0)
    return wiring


def main():
    gates, wiring = gate_ohms(), wiring_ohms()
    print(f"{'device':8} {'gate ohm':>9}")
    for name, ohms in gates.items():
        print(f"{name:8} {ohms:9.3f}")
    print()
    print(f"{'net':8} {'wiring ohm':>10}")
    for name, ohms in wiring.items():
        print(f"{name:8} {ohms:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

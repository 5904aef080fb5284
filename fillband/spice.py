"""Decks written from the plain deck files in benches/, run by ngspice under the sign-off tool's header."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname|"
                   r"measure .* failed|is not a valid .* line", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The conditions that the sign-off tool hands a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.rext_scale = float(os.environ["SIGNOFF_REXT_SCALE"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def template(name, **values):
    """A plain deck file with {{NAME}} fields filled in. Every field must be given."""
    text = (BENCHES / name).read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    if left := re.findall(r"\{\{(\w+)\}\}", text):
        raise SimulationError(f"{name}: no value for {', '.join(sorted(set(left)))}")
    return text


PROJECT_FILES = ("spice/coils.sp", "spice/lna_amp.sp", "spice/logic_io.sp", "spice/fillband_lna.sp", "benches/board.sp")


def project_text(corner):
    """The levels above the leaf cells and the bench's board, with $ROOT filled in. ngspice lowers the case of a
    path in sim_args, so the compiled RTL is reached through a link in the run folder."""
    link = corner.folder / "sar_cal.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/rtl/sar_cal.vvp")
    text = "\n".join((ROOT / name).read_text() for name in PROJECT_FILES)
    return text.replace("$ROOT/build/rtl/sar_cal.vvp", "./sar_cal.vvp").replace("$ROOT", str(ROOT))


def run(corner, step, body, minutes=20, cells=True):
    """Run one step's deck in the corner's folder and return its log. Any ngspice error raises. A deck
    without cells (a behavioural model's) gets the corner's temperature alone, not the kit."""
    circuit = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', project_text(corner)] if cells \
        else [f".temp {corner.temp}"]
    deck = corner.folder / f"{step}.sp"
    deck.write_text("\n".join([f"* fillband {step} at {corner.name}", *circuit, body, ".end", ""]))
    log = corner.folder / f"{step}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{step}: ngspice ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or (found := ERROR.search(text)):
        where = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{step}: ngspice failed ({where}); see {log}")
    return text


def values(text, *names):
    """The last printed value of each name; a missing name raises."""
    found = {name.lower(): float(value) for name, value in VALUE.findall(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def main(measure):
    """Entry point of a command bench: print its figures, or say why not and exit 1."""
    try:
        figures = measure(Corner())
    except Exception as error:  # every failure, ours or ngspice's, must fail the bench
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

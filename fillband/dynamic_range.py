"""Dynamic range of the fitted model at the four corners (make dynamic-range).

Each corner's model bench runs through the sign-off tool, and the model that it fitted is then swept
here in plain ngspice. Writes doc/dynamic_range.rst and doc/dynamic_range.png, a record made outside CI.
"""

import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fillband import measure, model, rawfile, rf, spice

ROOT = spice.ROOT
RUN = ROOT / "build/dynamic_range"
CONFIG = "signoff/fillband.toml"
OSDI = ROOT / "build/model/fillband_lna.osdi"
COMPRESSION_DBM = np.arange(-40.0, -17.5, 1.0)
TWO_TONE_DBM = np.arange(-48.0, -29.5, 3.0)
SETTLE, RECORD = 5e-9, 20e-9  # 80 periods of 4 GHz
PRINTED = ("f1_ghz", "q1", "f2_ghz", "q2", "n1_0", "n1_1", "n1_2", "n2_0", "n2_1", "n2_2", "en_nv", "c3", "code",
           "sfdr_db", "s21_4g_db", "nf_max_db", "circuit_s21_4g_db", "circuit_nf_max_db", "circuit_iip3_dbm", "s21_err_db")


class Corner:
    """A folder for the model's plain ngspice runs at one corner's temperature."""

    def __init__(self, name, temp):
        self.name, self.temp = name, temp
        self.folder = RUN / "sweeps" / name
        self.folder.mkdir(parents=True, exist_ok=True)


def corners():
    limits = tomllib.loads((ROOT / "signoff/fillband.limits.toml").read_text())
    return [(corner["name"], float(corner["temp"])) for corner in limits["corner"]]


def bench(name):
    """The figures that the model bench printed at one corner, read from its own log at full precision."""
    out = RUN / name
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", name, "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(done.stdout + done.stderr)
    log = out / "spec/model" / name / "command.log"
    if done.returncode != 0 or not log.exists():
        raise spice.SimulationError(f"the model bench failed at {name}; see {RUN / f'{name}.log'}")
    return dict(zip(PRINTED, spice.values(log.read_text(), *PRINTED)))


def parameters(printed):
    values = {name: printed[name] for name in ("q1", "q2", "n1_0", "n1_1", "n1_2", "n2_0", "n2_1", "n2_2", "c3")}
    values.update(f1=printed["f1_ghz"] * 1e9, f2=printed["f2_ghz"] * 1e9, en=printed["en_nv"] * 1e-9)
    return values


# SWEEPS OF THE MODEL

def one_tone_dbm(corner, values, power_dbm, step):
    spice.run(corner, step, spice.template("one_tone.sp", **model.instance(values), RAW=f"{step}.raw",
                                           AMPLITUDE=f"{measure.emf_amplitude(power_dbm, model.SOURCE_OHMS):.6g}", FREQ=rf.CENTRE, STOP=SETTLE + RECORD), cells=False)
    run = rawfile.plot(corner.folder / f"{step}.raw", "Transient")
    keep = run["time"] >= SETTLE
    grid, even = measure.uniform(run["time"][keep], run["v(rf_out)"][keep], 2e-12)
    return float(measure.line_dbm(abs(measure.tone(grid, even, rf.CENTRE))))


def sweep(corner, values):
    input_freq, input_noise = model.model_noise(corner, values)
    floor_dbm = measure.noise_floor_dbm(measure.at(input_freq, input_noise, rf.CENTRE), model.SOURCE_OHMS, model.BANDWIDTH)

    single = np.array([one_tone_dbm(corner, values, power, f"one_tone_{index}") for index, power in enumerate(COMPRESSION_DBM)])
    p1db = measure.compression_point(COMPRESSION_DBM, single)

    lines = [model.model_lines(corner, values, power, f"two_tone_{index}") for index, power in enumerate(TWO_TONE_DBM)]
    sides = []
    for tone, product in (("low", "im3_low"), ("high", "im3_high")):
        fund, im3 = (measure.line_dbm([one[name] for one in lines]) for name in (tone, product))
        sides.append((measure.intercept(TWO_TONE_DBM, fund, im3), fund, im3))
    iip3, fund, im3 = min(sides, key=lambda side: side[0])
    return {"floor_dbm": floor_dbm, "p1db_dbm": p1db, "iip3_dbm": iip3, "sfdr_db": measure.sfdr(iip3, floor_dbm),
            "single": single, "fund": fund, "im3": im3}


# RECORD

def run_description():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return f"commit {commit}{' with uncommitted changes' if dirty else ''}"


def plot(results, description):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6.4), sharex=True, sharey=True)
    for ax, (name, printed, found) in zip(axes.flat, results):
        gain = found["single"][0] - COMPRESSION_DBM[0]
        line = np.array([TWO_TONE_DBM[0], found["iip3_dbm"]])
        ax.plot(COMPRESSION_DBM, found["single"], "o", markersize=3, label="one tone, 4 GHz")
        ax.plot(TWO_TONE_DBM, found["fund"], "s", markersize=3, label="two tones, each")
        ax.plot(TWO_TONE_DBM, found["im3"], "^", markersize=3, label="IM3, worse side")
        ax.plot(line, line + gain, ":", color="0.4", linewidth=1)
        ax.plot(line, 3 * (line - found["iip3_dbm"]) + found["iip3_dbm"] + gain, ":", color="0.4", linewidth=1)
        ax.axvline(found["p1db_dbm"], color="0.7", linewidth=1)
        ax.set_title(f"{name}: IIP3 {found['iip3_dbm']:.1f} dBm, P1dB {found['p1db_dbm']:.1f} dBm, "
                     f"SFDR {found['sfdr_db']:.1f} dB", fontsize=8)
        ax.grid(True, linewidth=0.3)
    for ax in axes[1]:
        ax.set_xlabel("input power per tone (dBm)")
    for ax in axes[:, 0]:
        ax.set_ylabel("output power (dBm)")
    axes[0, 0].set_ylim(-140, 10)
    axes[0, 0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"fillband_lna.va fitted by the model bench at each corner, make dynamic-range at {description}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/dynamic_range.png", dpi=80)


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
    for figure, value in rows:
        lines += [f"   * - {figure}", f"     - {value}"]
    return lines + [""]


def write_record(results, description):
    text = ["Dynamic range", "=============", "",
            "The figures below are the Verilog-A model's (``model/fillband_lna.va``), not the transistors'.",
            f"They were made by ``make dynamic-range`` (``fillband/dynamic_range.py``) at {description}.",
            "At each corner the model bench found the calibrated code with the RTL, simulated the transistors",
            "at that code (lna_core extracted, the other blocks schematic) and fitted the model to them. The",
            "fitted model was then swept in ngspice.", "",
            "The model holds two pole pairs and a numerator fitted to S21 over 2.6 to 5.6 GHz with a pure delay",
            "taken out, a white input noise voltage sized to the transistors' worst NF in the band, and a cubic",
            "set from the transistors' point intercept at -33 dBm per tone. We measure on the model:", "",
            "- the input noise floor in 1 MHz, the available noise power at 4 GHz from ``.noise`` with a 50 ohm",
            "  source at the corner's temperature,",
            "- the 1 dB compression point of a single tone at 4 GHz, swept from -40 to -18 dBm in 1 dB steps,",
            "- the intercept of tones at 3.95 and 4.05 GHz, swept from -48 to -30 dBm per tone in 3 dB steps and",
            "  fitted with ``measure.intercept`` on the worse side,",
            "- the spurious-free dynamic range, two thirds of the span from the floor to the intercept.", "",
            "Because the model's only nonlinearity is a cubic, its compression point lies 9.6 dB under its",
            "intercept. The transistors' own compression was not simulated.", ""]
    for name, printed, found in results:
        text += [name, "-" * len(name), ""]
        text += table([
            ("Calibrated code", f"{printed['code']:.0f}"),
            ("Pole pair 1 (GHz, Q)", f"{printed['f1_ghz']:.3f}, {printed['q1']:.2f}"),
            ("Pole pair 2 (GHz, Q)", f"{printed['f2_ghz']:.3f}, {printed['q2']:.2f}"),
            ("Input noise voltage (nV/sqrt(Hz))", f"{printed['en_nv']:.3f}"),
            ("Cubic coefficient (1/V^2)", f"{printed['c3']:.1f}"),
            ("S21 at 4 GHz, model and transistors (dB)", f"{printed['s21_4g_db']:.2f}, {printed['circuit_s21_4g_db']:.2f}"),
            ("NF, greatest in band, model and transistors (dB)", f"{printed['nf_max_db']:.2f}, {printed['circuit_nf_max_db']:.2f}"),
            ("Point intercept of the transistors at -33 dBm (dBm)", f"{printed['circuit_iip3_dbm']:.2f}"),
            ("Input noise floor in 1 MHz (dBm)", f"{found['floor_dbm']:.2f}"),
            ("1 dB compression point (dBm)", f"{found['p1db_dbm']:.2f}"),
            ("IIP3 from the sweep (dBm)", f"{found['iip3_dbm']:.2f}"),
            ("SFDR in 1 MHz (dB)", f"{found['sfdr_db']:.2f}"),
            ("SFDR printed by the model bench (dB)", f"{printed['sfdr_db']:.2f}"),
        ])
    text += ["The model bench reads its intercept from -33 and -27 dBm per tone, where the cubic already",
             "compresses the tones a little, so its SFDR lies slightly under the one of the sweep.", "",
             ".. image:: dynamic_range.png", ""]
    (ROOT / "doc/dynamic_range.rst").write_text("\n".join(text))


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    description = run_description()
    (RUN / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi '{OSDI}'\n")
    os.environ["SPICE_USERINIT_DIR"] = str(RUN)
    names = corners()
    with ThreadPoolExecutor(max_workers=3) as pool:
        printed = list(pool.map(bench, [name for name, _ in names]))
    results = []
    for (name, temp), figures in zip(names, printed):
        found = sweep(Corner(name, temp), parameters(figures))
        results.append((name, figures, found))
        print(f"{name}: floor {found['floor_dbm']:.2f} dBm, P1dB {found['p1db_dbm']:.2f} dBm, "
              f"IIP3 {found['iip3_dbm']:.2f} dBm, SFDR {found['sfdr_db']:.2f} dB")
    write_record(results, description)
    plot(results, description)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

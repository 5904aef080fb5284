"""The datasheet's figures, from the run folders of a whole sign-off run (make datasheet-figures).

Usage: python3 -m fillband.datasheet [RUN_FOLDER] [RUN_NAME]. RUN_FOLDER is what `signoff run
signoff/fillband.toml` left (build/signoff/fillband); RUN_NAME is printed under every figure.
"""

import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from fillband import linearity, measure, rawfile

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
BAND = (3.1, 4.8)


class RunError(RuntimeError):
    pass


def corner_temps():
    limits = tomllib.loads((ROOT / "signoff/fillband.limits.toml").read_text())
    return {corner["name"]: corner["temp"] for corner in limits["corner"]}


def run_file(spec, bench, corner, name):
    path = spec / bench / corner / name
    if not path.is_file():
        raise RunError(f"{path} is missing: the figures need a whole sign-off run")
    return path


def s_parameters(spec, corner):
    network = skrf.Network(str(run_file(spec, "rf", corner, "sp.s2p")))
    return network.f / 1e9, network.s


def noise_figure(spec, corner, temp):
    curves = rawfile.plot(run_file(spec, "rf", corner, "noise.raw"), "Noise Spectral Density")
    return curves.scale.real / 1e9, measure.noise_figure(curves["inoise_spectrum"].real ** 2, 50.0, temp)


def two_tone_points(spec, corner):
    """Output power of the fundamental and of the larger IM3 product (dBm) at each input power of the linearity bench."""
    points = []
    for index, power in enumerate(linearity.POWERS_DBM):
        run = rawfile.plot(run_file(spec, "linearity", corner, f"two_tone_{index}.raw"), "Transient")
        keep = run["time"] >= linearity.SETTLE
        lines = measure.two_tone(run["time"][keep], run["v(rf_out)"][keep], *linearity.TONES)
        dbm = {name: float(measure.line_dbm(value)) for name, value in lines.items()}
        points.append((power, dbm["low"], max(dbm["im3_low"], dbm["im3_high"])))
    return np.array(points)


def codes(spec):
    """Calibrated code of every run of the code_range row, by corner."""
    found = {corner: [] for corner in CORNERS}
    with open(spec / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] == "code_range":
                found[row["where"].split()[0]].append(float(row["value"]))
    if not all(found.values()):
        raise RunError("values.csv has no code_range value at some corner")
    return found


# TABLE OF FIGURES
SOURCES = {
    "rf": "transistors, core extracted",
    "linearity": "transistors, core extracted",
    "chain": "transistors, core extracted",
    "chain_open": "transistors, core extracted",
    "calib": "transistors, core extracted",
    "startup": "transistors",
    "bias_loop": "transistors",
    "model": "model, fitted to transistors",
    "logic": "RTL in Icarus",
    "flow": "routed layout",
}
GOAL_ABOUT = {
    "s21_4g_spread_db": "Spread of S21 at 4 GHz over the corners, after calibration",
    "s21_4g_mid_spread_db": "Spread of S21 at 4 GHz over the corners, code 16",
    "s21_4g_spread_ranges_db": "Spread of S21 at 4 GHz over the supply and temperature ranges, after calibration",
}


def rows():
    """Every row of the specification and the project's own rows, in the configuration's order."""
    found = []
    for name in ("signoff/fillband.limits.toml", "signoff/fillband.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def goals():
    """Every goal of the specification and the project's own, with the rows that its value takes the spread of."""
    found = []
    for name in ("signoff/fillband.limits.toml", "signoff/fillband.toml"):
        for goal in tomllib.loads((ROOT / name).read_text()).get("goal", []):
            # the value names each row twice, once under max and once under min
            names = list(dict.fromkeys(re.findall(r"spec\.(\w+)", goal["value"])))
            if not goal["value"].startswith("max(") or not names:
                raise RunError(f"goal {goal['figure']} is not a spread of rows: {goal['value']}")
            found.append((goal["figure"], GOAL_ABOUT.get(goal["figure"], goal["figure"]), names, goal.get("max")))
    return found


def number(value):
    return f"{value:.4g}" if abs(value) < 10000 else f"{value:.0f}"


def limit(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {number(row['min'])}")
    if "max" in row:
        bounds.append(f"<= {number(row['max'])}")
    text = ", ".join(bounds) or "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def figure_table(spec):
    """reStructuredText list-table of every row: least, typical and greatest over every run, and the source."""
    values = {}
    with open(spec / "values.csv", newline="") as table:
        for entry in csv.DictReader(table):
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 38 12 9 9 9 6 17", "",
             "   * - Figure", "     - Limit", "     - Least", "     - tt", "     - Greatest", "     - Unit",
             "     - Source"]
    for row in rows():
        runs = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        typical = [value for where, value in runs if where == "tt"] or [value for where, value in runs
                                                                          if re.match(r"tt\b", where)]
        # A bar in the text (as in |delta|) would start an rst substitution, so it is escaped.
        about = row["about"].replace("|", "\\|") + (f", {row['samples']} samples" if "samples" in row else "")
        if runs:
            least, greatest = min(value for _, value in runs), max(value for _, value in runs)
            cells = [number(least), number(np.mean(typical)) if typical else "", number(greatest)]
        else:
            cells = ["no figure"] * 3
        lines += [f"   * - {about}", f"     - {limit(row)}", *[f"     - {cell}" for cell in cells],
                  f"     - {row.get('unit', '')}", f"     - {SOURCES.get(bench, bench)}"]
    for name, about, names, bound in goals():
        found = [values.get(row, []) for row in names]
        if all(found):
            at_row = [value for (_, value), *_ in found]
            spread = number(max(at_row) - min(at_row))
        else:
            spread = "no figure"
        lines += [f"   * - {about}", f"     - {'<= ' + number(bound) if bound else 'printed'}", "     - ", "     - ",
                  f"     - {spread}", "     - dB", "     - transistors, core extracted"]
    return "\n".join(lines) + "\n"


def sample_gains(spec):
    """S21 at 4 GHz printed by each mismatch sample's rf run, by corner."""
    gains = {}
    for corner in CORNERS:
        runs = sorted((spec / "rf").glob(f"{corner}_sample_*"))
        if not runs:
            raise RunError(f"no mismatch samples of the rf bench at {corner}")
        gains[corner] = []
        for run in runs:
            found = re.search(r"^s21_4g_db = (\S+)$", run_file(spec, "rf", run.name, "command.log").read_text(), re.M)
            if not found:
                raise RunError(f"{run}/command.log prints no s21_4g_db")
            gains[corner].append(float(found.group(1)))
    return gains


def spread_table(spec):
    """S21 at 4 GHz at each corner's nominal run and over its mismatch samples."""
    nominal = {}
    with open(spec / "values.csv", newline="") as table:
        for entry in csv.DictReader(table):
            if entry["row"] == f"s21_4g_{entry['where']}":
                nominal[entry["where"]] = float(entry["value"])
    gains = sample_gains(spec)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Nominal (dB)",
             "     - Samples, least to greatest (dB)", "     - Sigma (dB)"]
    for corner in CORNERS:
        values = np.array(gains[corner])
        lines += [f"   * - {corner}", f"     - {nominal[corner]:.2f}", f"     - {values.min():.2f} to {values.max():.2f}",
                  f"     - {values.std(ddof=1):.2f}"]
    every = np.concatenate([np.array(gains[corner]) for corner in CORNERS] + [np.array(list(nominal.values()))])
    lines += ["   * - all four", f"     - {min(nominal.values()):.2f} to {max(nominal.values()):.2f}",
              f"     - {every.min():.2f} to {every.max():.2f}", "     - "]
    return "\n".join(lines) + "\n"


def ranges_table(spec):
    """S21 at 4 GHz at each row of the spread over the supply and temperature ranges, and the spread."""
    names = next((names for figure, _, names, _ in goals() if figure == "s21_4g_spread_ranges_db"), None)
    if not names:
        raise RunError("no goal s21_4g_spread_ranges_db in the configuration")
    found = {}
    with open(spec / "values.csv", newline="") as table:
        for entry in csv.DictReader(table):
            if entry["row"] in names:
                found[entry["row"]] = (entry["where"], float(entry["value"]))
    if missing := [name for name in names if name not in found]:
        raise RunError(f"values.csv has no value of {', '.join(missing)}")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Corner and conditions",
             "     - S21 at 4 GHz (dB)"]
    for name in sorted(names, key=lambda row: found[row][1]):
        where, value = found[name]
        lines += [f"   * - {name}", f"     - {where}", f"     - {value:.2f}"]
    spread = [value for _, value in found.values()]
    lines += ["   * - spread", "     - ", f"     - {max(spread) - min(spread):.2f}"]
    return "\n".join(lines) + "\n"


def finish(figure, axes, run_name):
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, run_name, fontsize=7, color="dimgray")
    return figure


def shade_band(axis):
    axis.axvspan(*BAND, color="0.92", zorder=0)


def gain_and_noise(spec, run_name, temps):
    figure, (gain, noise) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        freq, s = s_parameters(spec, corner)
        gain.plot(freq, measure.db20(s[:, 1, 0]), color=COLOURS[corner], label=corner)
        noise_freq, nf_db = noise_figure(spec, corner, temps[corner])
        noise.plot(noise_freq, nf_db, color=COLOURS[corner], label=corner)
    gain.set(xlim=(1, 8), ylim=(0, 20), xlabel="Frequency (GHz)", ylabel="S21 (dB)", title="Gain after calibration")
    noise.set(xlim=BAND, ylim=(0, 6), xlabel="Frequency (GHz)", ylabel="NF (dB)", title="Noise figure")
    gain.axhline(10, color="gray", linestyle=":")
    noise.axhline(5.5, color="gray", linestyle=":")
    shade_band(gain)
    gain.legend(fontsize=8)
    return finish(figure, (gain, noise), run_name)


def matching(spec, run_name):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        freq, s = s_parameters(spec, corner)
        axis.plot(freq, measure.db20(s[:, 0, 0]), color=COLOURS[corner], label=f"S11 {corner}")
        axis.plot(freq, measure.db20(s[:, 1, 1]), color=COLOURS[corner], linestyle="--", label=f"S22 {corner}")
    axis.set(xlim=(1, 8), ylim=(-30, 0), xlabel="Frequency (GHz)", ylabel="dB", title="Input and output match")
    shade_band(axis)
    axis.legend(fontsize=6, ncol=2)
    return finish(figure, (axis,), run_name)


def stability(spec, run_name):
    figure, (rollett_k, delta) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        freq, s = s_parameters(spec, corner)
        k, d = measure.rollett(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
        keep = freq >= 0.1
        rollett_k.semilogy(freq[keep], k[keep], color=COLOURS[corner], label=corner)
        delta.plot(freq[keep], d[keep], color=COLOURS[corner], label=corner)
    rollett_k.axhline(1, color="gray", linestyle=":")
    delta.axhline(1, color="gray", linestyle=":")
    rollett_k.set(xlim=(0.1, 20), xlabel="Frequency (GHz)", ylabel="K", title="Rollett K")
    delta.set(xlim=(0.1, 20), ylim=(0, 1.1), xlabel="Frequency (GHz)", ylabel="|delta|", title="|delta|")
    rollett_k.legend(fontsize=8)
    return finish(figure, (rollett_k, delta), run_name)


def two_tone(spec, run_name):
    """Fundamental and IM3 at the two input powers of the linearity bench, with lines of slope 1 and 3."""
    figure, axis = plt.subplots(figsize=(5, 3.6))
    reach = np.linspace(-45, 0, 2)
    for corner in CORNERS:
        points = two_tone_points(spec, corner)
        colour = COLOURS[corner]
        axis.plot(points[:, 0], points[:, 1], "o", color=colour, label=corner)
        axis.plot(points[:, 0], points[:, 2], "s", color=colour, markerfacecolor="none")
        low = points[0]
        axis.plot(reach, low[1] + (reach - low[0]), color=colour, linewidth=0.8)
        axis.plot(reach, low[2] + 3 * (reach - low[0]), color=colour, linewidth=0.8, linestyle="--")
    axis.set(xlim=(-45, 0), ylim=(-120, 20), xlabel="Input power per tone (dBm)", ylabel="Output power (dBm)",
             title="Two tones at 3.95 and 4.05 GHz")
    axis.legend(fontsize=8, title="dots fundamental, squares IM3", title_fontsize=7)
    return finish(figure, (axis,), run_name)


def code_spread(spec, run_name):
    figure, axis = plt.subplots(figsize=(5, 3))
    for position, (corner, values) in enumerate(codes(spec).items()):
        spread = np.linspace(-0.15, 0.15, len(values))
        axis.plot(position + spread, values, "o", color=COLOURS[corner])
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.axhspan(3, 28, color="0.92", zorder=0)
    axis.set(ylim=(0, 31), ylabel="Calibrated code", title="Code over corners and mismatch samples")
    return finish(figure, (axis,), run_name)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/fillband"
    run_name = sys.argv[2] if len(sys.argv) > 2 else "whole sign-off run of signoff/fillband.toml, lna_core extracted"
    spec = run / "spec"
    temps = corner_temps()
    try:
        figures = {
            "datasheet_gain_noise.png": gain_and_noise(spec, run_name, temps),
            "datasheet_match.png": matching(spec, run_name),
            "datasheet_stability.png": stability(spec, run_name),
            "datasheet_two_tone.png": two_tone(spec, run_name),
            "datasheet_code.png": code_spread(spec, run_name),
        }
        tables = {"datasheet_figures.rst": figure_table(spec), "datasheet_spread.rst": spread_table(spec),
                  "datasheet_ranges.rst": ranges_table(spec)}
    except (RunError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, table in tables.items():
        (DOC / name).write_text(f".. Made by fillband/datasheet.py.\n\nFrom the {run_name}.\n\n" + table)
    for name, figure in figures.items():
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        figure.savefig(DOC / name, dpi=90)
        plt.close(figure)

    gds = ROOT / "build/layout/lna_core.gds"
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "layout/plot.py"), str(gds),
                    str(DOC / "layout.png")], check=True)


if __name__ == "__main__":
    main()

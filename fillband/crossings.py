"""The blocks' shortest benches at the crossings of the specification's ranges (make crossings).

Each crossing is a corner of a scratch configuration written under build/crossings from the project's
own, with no rows, so the sign-off tool only runs the benches and prints their figures. The figures go
to doc/crossings.rst with the commit that made them. This is a record made outside CI.
"""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/crossings"
BENCHES = ("calib", "startup", "rf", "rf_resistance")
PROCESS = {"tt": "typical", "ss": "slow", "ff": "fast"}


def corners():
    """The specification's corners, as read from its limits file."""
    return tomllib.loads((ROOT / "signoff/fillband.limits.toml").read_text())["corner"]


def crossing(process, vdd, temp, passives, rext_scale):
    name = f"{process}_{'cold' if temp < 0 else 'hot'}_{str(vdd).replace('.', 'v')}"
    about = f"{PROCESS[process]} devices, {temp} C, {vdd} V"
    if passives:
        name += f"_{passives}"
        about += f", resistors and capacitors {passives}"
    return name, process, vdd, temp, passives, rext_scale, about


def crossings():
    """Every crossing of the supply and temperature ends for each process, with the passives and R_ext paired
    with the process as at the corners, less the corners themselves; then the passives crossed against the
    transistors at the two crossings that stress them most."""
    taken = {(corner["process"], corner["vdd"], corner["temp"]) for corner in corners()}
    paired = {corner["process"]: (corner.get("res"), corner["params"]["rext_scale"]) for corner in corners()}
    found = [crossing(process, vdd, temp, *paired[process]) for process in ("tt", "ss", "ff") for temp in (-20, 85)
             for vdd in (1.7, 1.9) if (process, vdd, temp) not in taken]
    found += [crossing("ff", 1.7, 85, "high", paired["ff"][1]), crossing("ss", 1.7, -20, "low", paired["ss"][1])]
    return tuple(found)


CROSSINGS = crossings()
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$", re.M)


def quoted(value):
    return "[" + ", ".join(f'"{item}"' for item in value) + "]" if isinstance(value, list) else f'"{value}"'


def configuration():
    """fillband.toml's library and benches with the crossings as corners."""
    project = tomllib.loads((ROOT / "signoff/fillband.toml").read_text())
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "a scratch configuration that only runs benches"', "", "[library]"]
    lines += [f"{key} = {quoted(value)}" for key, value in project["library"].items()]
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {quoted(value)}" for key, value in cell.items()]
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines += ["", "[[bench]]"] + [f"{key} = {quoted(value) if isinstance(value, (str, list)) else value}"
                                        for key, value in bench.items()]
    for name, process, vdd, temp, passives, rext_scale, _ in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines += [f"params = {{rext_scale = {rext_scale}}}"]
    return "\n".join(lines) + "\n"


def run(bench, corner):
    out = RUN / f"{corner}_{bench}"
    done = subprocess.run(["signoff", "sim", str(RUN / "crossings.toml"), bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (RUN / f"{corner}_{bench}.log").write_text(text)
    for found_bench, found_corner, rest in FIGURE.findall(text):
        if found_bench == bench and found_corner == corner and "=" in rest:
            return dict(item.split("=", 1) for item in rest.split(", "))
    return {"error": text.strip().splitlines()[0] if text.strip() else f"exit {done.returncode}, no output"}


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "crossings.toml").write_text(configuration())
    jobs = [(bench, corner[0]) for corner in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    for (bench, corner), figures in results.items():
        print(f"{bench} {corner}: {figures}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    write_record(results, commit + (" with uncommitted changes" if dirty else ""))
    failed = [job for job, figures in results.items() if "error" in figures]
    sys.exit(1 if failed else 0)


def write_record(results, commit):
    rows = {"calib": ("fullscale_mv", "code0_mv", "code31_mv", "trip_offset_mv", "headroom_mv"),
            "startup": ("iref_ratio", "idac_ua", "isf_ua"),
            "rf": ("code", "s21_min_db", "ripple_db", "nf_max_db", "s21_4g_db", "k_min", "delta_max", "ring_ratio",
                   "ring_tail", "sink_ma", "s11_max_db"),
            "rf_resistance": ("code", "s21_min_db", "nf_max_db", "s11_max_db")}
    text = ["Crossings", "=========", "",
            "The blocks' shortest benches were run once at the crossings of the specification's ranges that lie",
            "outside the four corners, by ``make crossings`` (``fillband/crossings.py``) at commit",
            f"{commit}, with the cells as in ``signoff/fillband.toml`` (lna_core extracted, the rest schematic).",
            "R_ext is 1% high with slow devices and 1% low with fast ones.", "",
            "S21 at 4 GHz after calibration (rf bench) at each crossing:", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Code", "     - S21 at 4 GHz (dB)"]
    for name, *_ in CROSSINGS:
        figures = results["rf", name]
        text += [f"   * - {name}", f"     - {figures.get('code', 'failed')}", f"     - {figures.get('s21_4g_db', 'failed')}"]
    text.append("")
    for name, process, vdd, temp, passives, rext_scale, about in CROSSINGS:
        text += [name, "-" * len(name), "", about[0].upper() + about[1:] + ".", "",
                 ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figure", "     - Value"]
        for bench in BENCHES:
            figures = results[bench, name]
            if "error" in figures:
                text += [f"   * - {bench}", "     - failed", f"     - {figures['error']}"]
                continue
            for figure in rows[bench]:
                text += [f"   * - {bench}", f"     - {figure}", f"     - {figures.get(figure, 'not printed')}"]
        text.append("")
    (ROOT / "doc/crossings.rst").write_text("\n".join(text))


if __name__ == "__main__":
    main()

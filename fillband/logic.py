"""Icarus benches of sar_cal: the self-checking testbench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/sar_cal.sv"
COMPARATOR = ROOT / "rtl/tb/comparator_model.sv"
TESTBENCHES = ROOT / "rtl/tb"

# Both testbenches stop themselves after a fixed number of clock cycles. The limit only catches a hung process.
MINUTES = 5

COUNT = re.compile(r"(\w+) = (\d+)")


class LogicError(RuntimeError):
    pass


def counts(text, names):
    """The counts that a testbench prints as 'name = N', each exactly once. A missing or garbled line raises."""
    found = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name} ")]
        if len(lines) != 1:
            raise LogicError(f"expected one line of {name}, found {len(lines)}")
        match = COUNT.fullmatch(lines[0])
        if not match or match.group(1) != name:
            raise LogicError(f"unreadable line: {lines[0]!r}")
        found[name] = int(match.group(2))
    return found


def simulate(folder, name, sources):
    """Compile one testbench with iverilog and run it with vvp in folder; return what it printed."""
    program = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not program.exists():
        raise LogicError(f"{name}: iverilog failed: {(built.stdout + built.stderr).strip()[-2000:]}")

    try:
        run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True,
                             timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: vvp ran over {MINUTES} minutes") from None
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exit code {run.returncode}; see {folder / name}.log")
    if "$finish called" not in text:
        raise LogicError(f"{name}: the testbench never reached $finish")
    return text


def measure(folder):
    """Failures of both testbenches, and outputs unknown after reset."""
    bench = counts(simulate(folder, "sar_cal_tb", [RTL, COMPARATOR, TESTBENCHES / "sar_cal_tb.sv"]),
                   ("cases", "failures"))
    reset = counts(simulate(folder, "sar_cal_reset_tb", [RTL, COMPARATOR, TESTBENCHES / "sar_cal_reset_tb.sv"]),
                   ("failures", "unknown_outputs"))
    if bench["cases"] == 0:
        raise LogicError("sar_cal_tb ran no cases")
    return {"failures": bench["failures"] + reset["failures"], "unknown_outputs": reset["unknown_outputs"]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(folder)
    except Exception as error:  # every failure must fail the bench, never print a count
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

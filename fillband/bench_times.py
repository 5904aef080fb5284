"""Time spent in each bench of the last sign-off run, from the file times of its run folders.

Every run is one single-threaded ngspice process (or a command that runs them one after another),
so a run's wall time, from its netlist being written to its last log line, stands for its CPU time.
"""

import sys
from pathlib import Path

SPEC = Path("build/signoff/fillband/spec")


def run_seconds(folder):
    files = [path for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    start = min(path.stat().st_mtime for path in files if path.name in ("cells.spice", "header.spice"))
    return max(path.stat().st_mtime for path in files) - start


def main():
    if not SPEC.is_dir():
        print(f"error: no sign-off run folders under {SPEC}", file=sys.stderr)
        sys.exit(1)
    print(f"{'bench':<12} {'runs':>5} {'CPU min':>8}")
    for bench in sorted(path for path in SPEC.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir() if folder.is_dir()]
        seconds = sum(run_seconds(folder) for folder in runs)
        print(f"{bench.name:<12} {len(runs):>5} {seconds / 60:>8.1f}")


if __name__ == "__main__":
    main()

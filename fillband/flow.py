import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = "sky130hd/sar_cal/base"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
AGREEMENT_NS = 1e-3  # the corner report rounds to 0.1 ps
UNTIMED_NS = 1e6  # OpenSTA's worst slack with no path at all is 1e30


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number under {key}")
    return value


def corner_slack(text, path):
    """{check: {corner: slack}} from the lines 'setup slow 33.9663' that flow/corner_slack.tcl writes."""
    found = {"setup": {}, "hold": {}}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in found or words[1] not in CORNERS:
            raise FlowError(f"{path}:{number}: cannot read '{line.strip()}'")
        if not re.fullmatch(r"-?\d+(\.\d+)?", words[2]):
            raise FlowError(f"{path}:{number}: '{words[2]}' is not a slack")
        if words[1] in found[words[0]]:
            raise FlowError(f"{path}:{number}: {words[0]} at {words[1]} appears twice")
        value = float(words[2])
        if abs(value) >= UNTIMED_NS:
            raise FlowError(f"{path}:{number}: no path is timed for {words[0]} at {words[1]}")
        found[words[0]][words[1]] = value
    for check, corners in found.items():
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise FlowError(f"{path} has no {check} slack at {', '.join(missing)}")
    return found


def figures(slack_report, final_metrics, route_metrics, final_sdc):
    sdc = read_text(final_sdc)
    for derate in DERATES:
        if derate not in sdc:
            raise FlowError(f"{final_sdc} lacks '{derate}'")

    # Worst over the corners, from flow/corner_slack.tcl at the end of the final report (SPEF read)
    slack = corner_slack(read_text(slack_report), slack_report)
    setup = min(slack["setup"].values())
    hold = min(slack["hold"].values())

    # The final report's own worst slack over every corner must agree
    metrics = read_metrics(final_metrics)
    for name, value in (("setup", setup), ("hold", hold)):
        overall = metric(metrics, f"finish__timing__{name}__ws", final_metrics)
        if abs(overall - value) > AGREEMENT_NS:
            raise FlowError(f"{name} slack {value} ns over the corners, {overall} ns in {final_metrics}")

    # DRC count after the last pass of detailed routing, and check_antennas at its end
    route = read_metrics(route_metrics)
    drc = metric(route, "detailedroute__route__drc_errors", route_metrics)
    antenna = metric(route, "detailedroute__antenna__violating__pins", route_metrics)
    if drc < 0 or antenna < 0 or drc != int(drc) or antenna != int(antenna):
        raise FlowError(f"{route_metrics} gives {drc} DRC and {antenna} antenna violations")

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": int(drc) + int(antenna)}


def run(work):
    subprocess.run(["flow/run.sh", str(work)], check=True)
    return figures(
        work / "reports" / DESIGN / "6_corner_slack.rpt",
        work / "logs" / DESIGN / "6_report.json",
        work / "logs" / DESIGN / "5_2_route.json",
        work / "results" / DESIGN / "6_final.sdc",
    )


def main():
    # Under signoff the flow works in the bench's own folder
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "orfs" if folder else Path("build/flow")
    try:
        values = run(work.resolve())
    except subprocess.CalledProcessError as error:
        print(f"error: flow/run.sh exited with {error.returncode}", file=sys.stderr)
        sys.exit(1)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")


if __name__ == "__main__":
    main()

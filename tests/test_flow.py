import json
import shutil
from pathlib import Path

import pytest

from fillband import flow

CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def reports(tmp_path):
    for name in ("6_corner_slack.rpt", "6_report.json", "5_2_route.json", "6_final.sdc"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def figures(folder):
    return flow.figures(
        folder / "6_corner_slack.rpt", folder / "6_report.json", folder / "5_2_route.json", folder / "6_final.sdc"
    )


def write_slack(folder, lines, setup, hold):
    (folder / "6_corner_slack.rpt").write_text("\n".join(lines) + "\n")
    metrics = json.loads((folder / "6_report.json").read_text())
    metrics["finish__timing__setup__ws"] = setup
    metrics["finish__timing__hold__ws"] = hold
    (folder / "6_report.json").write_text(json.dumps(metrics))


# KNOWN ANSWER

def test_known_reports(reports):
    values = figures(reports)
    assert values["setup_slack_ns"] == pytest.approx(33.9663)
    assert values["hold_slack_ns"] == pytest.approx(0.2279)
    assert values["violations"] == 5


# WORST OF THE TWO CORNERS

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_corners_in_either_order(reports, reverse):
    lines = ["setup slow 12.5000", "hold slow -0.0300", "setup fast 20.1000", "hold fast 0.4000"]
    write_slack(reports, lines[::-1] if reverse else lines, 12.5, -0.03)
    values = figures(reports)
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.03)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_at_the_fast_corner_in_either_order(reports, reverse):
    lines = ["setup slow 30.0000", "hold slow 0.6000", "setup fast 29.0000", "hold fast 0.1000"]
    write_slack(reports, lines[::-1] if reverse else lines, 29.0, 0.1)
    values = figures(reports)
    assert values["setup_slack_ns"] == pytest.approx(29.0)
    assert values["hold_slack_ns"] == pytest.approx(0.1)


# REPORTS THAT MUST FAIL

@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_report.json", "5_2_route.json", "6_final.sdc"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    with pytest.raises(flow.FlowError):
        figures(reports)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "setup slow 33.9663\nsetup fast 38.0668\nhold fast 0.2279\n",
        "setup slow 33.9663\nhold slow 0.5671\nsetup fast 38.0668\nhold fast nan\n",
        "setup slow 33.9663\nhold slow 0.5671\nsetup fast 38.0668\nhold fast\n",
        "setup slow 33.9663\nhold slow 0.5671\nsetup fast 38.0668\nhold fast 1e+30\n",
        "setup slow 33.9663\nhold slow 0.5671\nsetup fast 38.0668\nhold typical 0.2279\n",
        "setup slow 33.9663\nhold slow 0.5671\nsetup fast 38.0668\nhold fast 0.2279\nhold fast 0.3000\n",
        "setup slow 1000000000000000019884624838656.0000\nhold slow 0.5671\nsetup fast 38.0668\nhold fast 0.2279\n",
    ],
)
def test_garbled_corner_report_fails(reports, text):
    (reports / "6_corner_slack.rpt").write_text(text)
    with pytest.raises(flow.FlowError):
        figures(reports)


@pytest.mark.parametrize(
    "name, key, value",
    [
        ("6_report.json", "finish__timing__hold__ws", None),
        ("6_report.json", "finish__timing__hold__ws", "0.2279"),
        ("6_report.json", "finish__timing__setup__ws", 30.0),
        ("5_2_route.json", "detailedroute__route__drc_errors", None),
        ("5_2_route.json", "detailedroute__antenna__violating__pins", -1),
        ("5_2_route.json", "detailedroute__antenna__violating__pins", 1.5),
    ],
)
def test_bad_metric_fails(reports, name, key, value):
    metrics = json.loads((reports / name).read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    (reports / name).write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        figures(reports)


def test_truncated_metrics_fail(reports):
    text = (reports / "6_report.json").read_text()
    (reports / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        figures(reports)


def test_missing_derate_fails(reports):
    sdc = (reports / "6_final.sdc").read_text().replace("set_timing_derate -late 1.0500\n", "")
    (reports / "6_final.sdc").write_text(sdc)
    with pytest.raises(flow.FlowError):
        figures(reports)


def test_bench_exits_without_figures_when_reports_are_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: None)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out

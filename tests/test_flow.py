import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

# 6_figures.rpt of a clean run
CLEAN = """slow setup_slack_ns 2.9786
slow hold_slack_ns 0.4039
fast setup_slack_ns 4.2121
fast hold_slack_ns 0.1376
max_slew_violations 0
max_capacitance_violations 0
max_fanout_violations 0
"""
ROUTED = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


def flow_figures(text=CLEAN, metrics=ROUTED):
    return run_flow.figures(*run_flow.read_corners(text), run_flow.read_route(metrics))


def write_run(work, text=CLEAN, metrics=ROUTED):
    reports, logs = work / "reports" / run_flow.STAGE, work / "logs" / run_flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if text is not None:
        (reports / "6_figures.rpt").write_text(text)
    if metrics is not None:
        (logs / "5_2_route.json").write_text(json.dumps(metrics))


def test_clean_run_gives_worst_of_both_corners(tmp_path):
    write_run(tmp_path)
    out = run_flow.read_figures(tmp_path)
    assert out["violations"] == 0
    assert out["setup_slack_ns"] == pytest.approx(2.9786)
    assert out["hold_slack_ns"] == pytest.approx(0.1376)
    assert out["hold_slack_slow_ns"] == pytest.approx(0.4039)
    assert out["setup_slack_fast_ns"] == pytest.approx(4.2121)


def test_worst_corner_is_found_in_either_order():
    swapped = (CLEAN.replace("slow setup_slack_ns 2.9786", "slow setup_slack_ns 4.2121", 1)
               .replace("fast setup_slack_ns 4.2121", "fast setup_slack_ns 2.9786", 1)
               .replace("slow hold_slack_ns 0.4039", "slow hold_slack_ns 0.1376", 1)
               .replace("fast hold_slack_ns 0.1376", "fast hold_slack_ns 0.4039", 1))
    out = flow_figures(swapped)
    assert out["setup_slack_ns"] == pytest.approx(2.9786)
    assert out["hold_slack_ns"] == pytest.approx(0.1376)
    assert out["setup_slack_fast_ns"] == pytest.approx(2.9786)


def test_negative_slack_keeps_its_sign():
    out = flow_figures(CLEAN.replace("slow hold_slack_ns 0.4039", "slow hold_slack_ns -0.0520"))
    assert out["hold_slack_ns"] == pytest.approx(-0.052)


def test_every_violation_is_counted():
    text = CLEAN.replace("max_fanout_violations 0", "max_fanout_violations 1").replace(
        "max_slew_violations 0", "max_slew_violations 4")
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    out = flow_figures(text, metrics)
    assert out["violations"] == 10
    assert out["route_drc_errors"] == 3
    assert out["max_fanout_violations"] == 1


@pytest.mark.parametrize("text, metrics", [(None, ROUTED), (CLEAN, None)])
def test_missing_report_fails(tmp_path, text, metrics):
    write_run(tmp_path, text, metrics)
    with pytest.raises(FlowError):
        run_flow.read_figures(tmp_path)


@pytest.mark.parametrize("text", [
    CLEAN.replace("fast hold_slack_ns 0.1376\n", ""),
    CLEAN.replace("max_capacitance_violations 0\n", ""),
    CLEAN.replace("0.1376", "nan?"),
    CLEAN.replace("0.1376", "nan"),
    CLEAN + "typical setup_slack_ns 1.0\n",
    CLEAN + "slow setup_slack_ns 3.0\n",
    CLEAN.replace("2.9786", "1000000000000000019884624838656.0000"),
    "",
])
def test_garbled_or_incomplete_report_fails(text):
    with pytest.raises(FlowError):
        run_flow.read_corners(text)


def test_route_metrics_without_drc_count_fail():
    with pytest.raises(FlowError):
        run_flow.read_route({"detailedroute__antenna__violating__nets": 0})


@pytest.mark.parametrize("recipe", ["\texit 3", "\ttrue"])
def test_flow_that_stops_or_writes_nothing_fails(tmp_path, recipe):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n{recipe}\n")
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "violations =" not in result.stdout

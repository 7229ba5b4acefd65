import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE = Path("ihp-sg13g2") / "cal_sequencer" / "base"
CORNERS = ("slow", "fast")
ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
ROUTE = {"route_drc_errors": "detailedroute__route__drc_errors",
         "antenna_nets": "detailedroute__antenna__violating__nets"}


class FlowError(Exception):
    pass


def read_corners(text):
    """Per-corner slack and electrical violation counts from the flow's 6_figures.rpt."""
    slack, counts = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] in CORNERS and re.fullmatch(r"(setup|hold)_slack_ns", words[1]):
            key = (words[0], words[1])
        elif len(words) == 2 and words[0] in ELECTRICAL:
            key = words[0]
        else:
            raise FlowError(f"6_figures.rpt line {number} not understood: {line!r}")
        try:
            value = float(words[-1]) if isinstance(key, tuple) else int(words[-1])
        except ValueError:
            raise FlowError(f"6_figures.rpt line {number} has no number: {line!r}") from None
        # an unconstrained corner reports 1e30 s
        if isinstance(key, tuple) and not (math.isfinite(value) and abs(value) < 1e6):
            raise FlowError(f"{key[0]} {key[1]} is {value}: no constrained path")
        target = slack if isinstance(key, tuple) else counts
        if key in target:
            raise FlowError(f"6_figures.rpt gives {key} twice")
        target[key] = value
    missing = [f"{c} {k}" for c in CORNERS for k in ("setup_slack_ns", "hold_slack_ns") if (c, k) not in slack]
    missing += [k for k in ELECTRICAL if k not in counts]
    if missing:
        raise FlowError(f"6_figures.rpt lacks {', '.join(missing)}")
    return slack, counts


def read_route(metrics):
    """Routing DRC errors and antenna-violating nets from the detailed router's metrics."""
    counts = {}
    for name, key in ROUTE.items():
        if key not in metrics:
            raise FlowError(f"5_2_route.json lacks {key}")
        counts[name] = int(metrics[key])
    return counts


def figures(slack, electrical, route):
    """The printed figures: worst of the corners, and a total of every violation."""
    out = {"violations": sum(electrical.values()) + sum(route.values()),
           "setup_slack_ns": min(slack[(c, "setup_slack_ns")] for c in CORNERS),
           "hold_slack_ns": min(slack[(c, "hold_slack_ns")] for c in CORNERS)}
    out.update(route)
    out.update(electrical)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            out[f"{check}_slack_{corner}_ns"] = slack[(corner, f"{check}_slack_ns")]
    return out


def read_figures(work):
    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE
    try:
        text = (reports / "6_figures.rpt").read_text()
        metrics = json.loads((logs / "5_2_route.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"flow report unreadable: {error}") from None
    return figures(*read_corners(text), read_route(metrics))


def run_flow(work):
    # Start afresh, because make would keep the results of an earlier run.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1"]
    # Run in the work folder, because the final report writes a scratch file into its current folder.
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow stopped with exit status {}:\n{}".format(result.returncode, "\n".join(tail)))


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) / "orfs" if base else ROOT / "build" / "flow"
    try:
        run_flow(work)
        out = read_figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()

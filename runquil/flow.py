"""Flow bench: rq_seq through the kit's stock OpenROAD flow, with the routed block's slack and DRC count.

The slack is the flow's own figure after routing and extraction, the worst over the slow and the fast
corner with the 5% derate of the constraints. The violations are those that the detailed router
writes in its DRC report.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLACE = Path("sky130hd") / "rq_seq" / "base"

# figure printed, metric of the flow's last stage
FINISH = {
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
    "cells": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
    "slew_violations": "finish__timing__drv__max_slew",
    "cap_violations": "finish__timing__drv__max_cap",
}
ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def metrics(path):
    """The flow's metrics file as a dictionary."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not readable: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def number(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is missing or not a number ({value!r})")
    return float(value)


def route_violations(path):
    """Violations listed in the detailed router's DRC report; an empty report means none."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"{path} lists no violation in a form that is understood")
    return count


def figures(work):
    logs = work / "logs" / PLACE
    finish = metrics(logs / "6_report.json")
    found = {name: number(finish, key) for name, key in FINISH.items()}
    listed = route_violations(work / "reports" / PLACE / "5_route_drc.rpt")
    counted = number(metrics(logs / "5_2_route.json"), ROUTE_DRC_METRIC)
    if counted != listed:
        raise FlowError(f"the router counted {counted:g} violations and its report lists {listed}")
    found["violations"] = listed
    return found


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m runquil.flow")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    done = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)])
    try:
        if done.returncode != 0:
            raise FlowError(f"the flow stopped (exit {done.returncode}); its log is {work / 'flow.log'}")
        found = figures(work)
    except FlowError as error:
        print(f"error: {error}")
        raise SystemExit(1) from None
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

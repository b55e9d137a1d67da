#!/usr/bin/env python3
"""Runs hesfir_ctrl through the stock OpenROAD flow and prints its violations and worst slack."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
WORK = ROOT / "build/flow"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read_figures(text):
    """Worst slack by corner and check, and the antenna count, from 6_hesfir_figures.rpt."""
    slack = {}
    antenna = None
    for line in text.splitlines():
        if not line.strip():
            continue
        corner = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        count = re.fullmatch(r"antenna_nets (\d+)", line.strip())
        if corner:
            key = corner.group(1), corner.group(2)
            value = float(corner.group(3))
            if key in slack:
                raise ReportError(f"{key[0]} {key[1]} slack is given twice")
            # the timer's slack with no constrained path is about 1e30
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"{key[0]} {key[1]} slack {value} means no constrained path")
            slack[key] = value
        elif count:
            if antenna is not None:
                raise ReportError("the antenna count is given twice")
            antenna = int(count.group(1))
        else:
            raise ReportError(f"unread line in the figures report: {line!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"the figures report has no slack for {', '.join(missing)}")
    extra = sorted({corner for corner, _ in slack} - set(CORNERS))
    if extra:
        raise ReportError(f"the figures report has unknown corners {', '.join(extra)}")
    if antenna is None:
        raise ReportError("the figures report has no antenna count")
    return slack, antenna


def read_route_violations(text):
    """Routing DRC violations left after the router's last iteration, from its log."""
    counts = []
    for line in text.splitlines():
        if "DRT-0199" not in line:
            continue
        found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
        if not found:
            raise ReportError(f"unread violation count in the routing log: {line.strip()!r}")
        counts.append(int(found.group(1)))
    if not counts:
        raise ReportError("the routing log has no violation count")
    return counts[-1]


def summary(slack, antenna, route):
    return {
        "violations": route + antenna,
        "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
    }


def run_flow():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise ReportError(f"no flow Makefile in {flow_home}")

    # every run starts empty, so no report can be left over from an earlier one
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"]
    log = WORK / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, timeout=3600)
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise ReportError(f"the flow failed (make exited {done.returncode}), see {log}:\n{tail}")

    design = Path("sky130hd/hesfir_ctrl/base")
    figures = WORK / "reports" / design / "6_hesfir_figures.rpt"
    route_log = WORK / "logs" / design / "5_2_route.log"
    for path in (figures, route_log):
        if not path.is_file():
            raise ReportError(f"the flow left no {path}")
    return figures.read_text(), route_log.read_text()


def main():
    figures_text, route_text = run_flow()
    slack, antenna = read_figures(figures_text)
    route = read_route_violations(route_text)
    for corner in CORNERS:
        print(f"{corner}: setup slack {slack[corner, 'setup']:.4f} ns, hold slack {slack[corner, 'hold']:.4f} ns")
    print(f"routing DRC {route}, antenna nets {antenna}")
    for name, value in summary(slack, antenna, route).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ReportError, subprocess.SubprocessError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)

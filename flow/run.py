#!/usr/bin/env python3
"""droop_ctrl through the stock OpenROAD flow on ihp-sg13g2, timed alone at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_figure(text, name):
    values = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one line '{name} = number', found {len(values)}")
    return float(values[0])


def read_slacks(text):
    slacks = read_figure(text, "setup_slack_ns"), read_figure(text, "hold_slack_ns")

    # OpenSTA reports 1e30 when no path is timed.
    if any(abs(slack) >= 1e3 for slack in slacks):
        raise FlowError(f"slack {slacks} ns means no path was timed")
    return slacks


def read_route_violations(metrics_text, drc_report_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors count")

    # The DRC report lists each remaining violation, so both must agree.
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def read_make_list(text, name):
    match = re.search(rf"^{name}:(.*)$", text, re.MULTILINE)
    files = match.group(1).split() if match else []
    if not files:
        raise FlowError(f"the flow gives no {name}")
    return files


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no values to take the worst of")
    return min(values)


def require(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty {path}")
    return path


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        lines = log.read_text().splitlines()
        print("\n".join(lines[-30:]))
        raise FlowError(f"{command[0]} failed with status {result.returncode}, log in {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)

    # Two cores while the machine is shared, more in CI
    cores = os.environ.get("NUM_CORES") or str(min(len(os.sched_getaffinity(0)), 4))

    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(out), NUM_CORES=cores)
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={out}", f"NUM_CORES={cores}"]

    # whole flow, synthesis to final
    run(make, out / "flow.log", env, out)

    run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], out / "libs.log", env, out)
    libs_text = read_file(out / "libs.log")

    design = "ihp-sg13g2/droop_ctrl/base"
    results = out / "results" / design
    for name in ("6_final.odb", "6_final.spef"):
        require(results / name)

    # each corner in its own session, as sign-off times them
    setup, hold = {}, {}
    for corner in CORNERS:
        libs = read_make_list(libs_text, f"{corner.upper()}_LIB_FILES")
        sta_env = dict(env, STA_CORNER=corner, STA_LIBERTY=" ".join(libs),
                       STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(FLOW / "constraint.sdc"))
        log = out / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, sta_env, out)
        setup[corner], hold[corner] = read_slacks(read_file(log))
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

    violations = read_route_violations(read_file(out / "logs" / design / "5_2_route.json"),
                                       read_file(out / "reports" / design / "5_route_drc.rpt"))

    print(f"setup_slack_ns = {worst(setup.values()):.4f}")
    print(f"hold_slack_ns = {worst(hold.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

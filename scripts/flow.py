#!/usr/bin/env python3
# Control register flow

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
LIB_DIR = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)$", re.M)


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def run(command, log, env=None):
    print(f"flow: running {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        fail(f"{command[0]} exited with {result.returncode}, log {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")

    # start from a clean work folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # run the stock flow to the routed and extracted design
    env = dict(os.environ, WORK_HOME=str(WORK), NUM_CORES="2")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"], WORK / "make.log", env)

    results = WORK / "results" / "ihp-sg13g2" / "churm_ctrl" / "base"
    logs = WORK / "logs" / "ihp-sg13g2" / "churm_ctrl" / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"missing result {results / name}")

    # read the routing violations from the router's metrics
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"missing report {metrics}")
    route = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in route:
        fail(f"{metrics} has no {key}")
    violations = int(route[key])

    # cross-check the router's own report
    drc_report = WORK / "reports" / "ihp-sg13g2" / "churm_ctrl" / "base" / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"missing report {drc_report}")
    listed = len(re.findall(r"^\s*violation type", drc_report.read_text(errors="replace"), re.M))
    if listed != violations:
        fail(f"{drc_report} lists {listed} violations and the metrics {violations}")
    print(f"violations = {violations}", flush=True)

    # time the routed design at each corner alone
    for corner, lib in CORNERS.items():
        env = dict(os.environ, FLOW_LIB=str(lib), FLOW_NETLIST=str(results / "6_final.v"),
                   FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(FLOW_DIR / "churm_ctrl.sdc"))
        log = WORK / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "sta.tcl")], log, env)
        text = log.read_text(errors="replace")
        if re.search(r"^(Error|\[ERROR)", text, re.M):
            fail(f"OpenSTA reported an error at the {corner} corner, log {log}")
        found = dict(FIGURE.findall(text))
        if set(found) != {"setup_slack_ns", "hold_slack_ns"}:
            fail(f"OpenSTA printed no slack at the {corner} corner, log {log}")
        print(f"flow: {corner} corner, {lib.name}, derate 0.95 early and 1.05 late", flush=True)
        for name in ("setup_slack_ns", "hold_slack_ns"):
            value = float(found[name])
            if abs(value) > 1e6:
                fail(f"{name} at the {corner} corner is not a path's slack: {value}")
            print(f"{name} = {value:.4f}", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "flow"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CORES = "2"


def stop(message, log_file=None):
    if log_file and log_file.exists():
        sys.stderr.write("".join(log_file.read_text().splitlines(True)[-40:]))
    sys.stderr.write(f"flow: {message}\n")
    sys.exit(1)


def run(command, log_file, environment):
    with open(log_file, "w") as log:
        done = subprocess.run(command, cwd=WORK, env=environment, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        stop(f"{command[0]} failed with code {done.returncode}", log_file)
    return log_file.read_text()


def route_violations(base):
    # The router's report holds one block per violation, each opening with
    # "violation type". Its log gives the count after every pass, and the larger
    # of the two is taken.
    report = WORK / "reports" / base / "5_route_drc.rpt"
    log = WORK / "logs" / base / "5_2_route.log"
    if not report.exists() or not log.exists():
        stop("the router left no report or log")
    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.MULTILINE))
    passes = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not passes:
        stop(f"no violation count in {log.name}")
    return max(listed, int(passes[-1]))


def check_corner(name, liberty, results, environment):
    environment = dict(environment, CHECK_LIBERTY=str(liberty), CHECK_RESULTS=str(results),
                       CHECK_SDC=str(ROOT / "benches/flow/sequencer.sdc"))
    log = run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit",
               str(ROOT / "benches/flow/check.tcl")], WORK / f"check_{name}.log", environment)
    values = dict(re.findall(r"^result (\w+) (\S+)$", log, re.MULTILINE))
    wanted = ["setup_ns", "hold_ns", "slew", "capacitance", "antenna", "unrouted"]
    missing = [key for key in wanted if key not in values]
    if missing:
        stop(f"{name}: no {', '.join(missing)} in check_{name}.log")
    return {key: float(values[key]) for key in wanted}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        stop("FLOW_HOME is not set")
    if not all((LIBRARY / file).exists() for file in CORNERS.values()):
        stop(f"missing Liberty in {LIBRARY}")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=CORES)

    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/benches/flow/config.mk",
         f"WORK_HOME={WORK}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"],
        WORK / "flow.log", environment)

    base = "sky130hd/sequencer/base"
    results = WORK / "results" / base
    for needed in ["6_final.odb", "6_final.spef"]:
        if not (results / needed).exists():
            stop(f"the flow left no {needed}")

    violations = route_violations(base)
    print(f"route: {violations} DRC violations")
    setup = []
    hold = []
    for name, file in CORNERS.items():
        figures = check_corner(name, LIBRARY / file, results, environment)
        setup.append(figures["setup_ns"])
        hold.append(figures["hold_ns"])
        electrical = int(figures["slew"] + figures["capacitance"])
        print(f"{name}: setup {figures['setup_ns']:.3f} ns, hold {figures['hold_ns']:.3f} ns, "
              f"{electrical} electrical, {int(figures['antenna'])} antenna, "
              f"{int(figures['unrouted'])} unrouted")
        violations += electrical + int(figures["antenna"]) + int(figures["unrouted"])

    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()

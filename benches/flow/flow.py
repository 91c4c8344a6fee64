#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "benches/flow"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBRARY = KIT / "libs.ref/sky130_fd_sc_hd/lib"
RC_RULES = KIT / "libs.tech/openlane"
CORNERS = {
    "slow_cold": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "max"),
    "slow_hot": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}
DRC_DECK = KIT / "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_SETUP = KIT / "libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = KIT / "libs.tech/netgen/sky130A_setup.tcl"
CELL_NETLIST = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_MODELS = KIT / "libs.ref/sky130_fd_sc_hd/verilog"
POWER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CORES = "2"


@dataclass(frozen=True)
class Design:
    name: str
    work: Path
    power: bool = False  # area and power from benches/flow/NAME_activity.sv

    @property
    def config(self):
        return FLOW / f"{self.name}.mk"

    @property
    def constraints(self):
        return FLOW / f"{self.name}.sdc"

    @property
    def activity_bench(self):
        return FLOW / f"{self.name}_activity.sv"


DESIGNS = {design.name: design for design in [
    Design("sequencer", ROOT / "build" / "flow"),
    Design("skew_estimator", ROOT / "build" / "flow_skew_estimator", power=True),
]}


def stop(message, log_file=None):
    if log_file and log_file.exists():
        sys.stderr.write("".join(log_file.read_text().splitlines(True)[-40:]))
    sys.stderr.write(f"flow: {message}\n")
    sys.exit(1)


def rc_rules(extreme):
    return RC_RULES / f"rules.openrcx.sky130A.{extreme}.calibre"


def run(command, log_file, environment, folder):
    with open(log_file, "w") as log:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        stop(f"{command[0]} failed with code {done.returncode}", log_file)
    return log_file.read_text()


def route_violations(work, base):
    # The router's report holds one block per violation, each opening with
    # "violation type". Its log gives the count after every pass, and the larger
    # of the two is taken.
    report = work / "reports" / base / "5_route_drc.rpt"
    log = work / "logs" / base / "5_2_route.log"
    if not report.exists() or not log.exists():
        stop("the router left no report or log")
    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.MULTILINE))
    passes = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not passes:
        stop(f"no violation count in {log.name}")
    return max(listed, int(passes[-1]))


def layout_drc(design, results, environment):
    folder = design.work / "drc"
    folder.mkdir()

    # Pin shapes on datatype 16 are merged into the drawing, so that the deck sees all metal.
    gds = folder / f"{design.name}_pins.gds"
    run(["klayout", "-b", "-rd", f"source={results / '6_final.gds'}", "-rd", f"target={gds}",
         "-r", str(FLOW / "pins.py")], folder / "pins.log", environment, folder)
    if not gds.exists():
        stop("KLayout wrote no GDS with its pins moved", folder / "pins.log")

    report = folder / f"{design.name}_drc.xml"
    log = run(["klayout", "-b", "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", "feol=1",
               "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1", "-r", str(DRC_DECK)],
              folder / "drc.log", environment, folder)
    if "Writing report database" not in log or not report.exists():
        stop("the KLayout DRC wrote no report", folder / "drc.log")
    rules = drc_rules(report)
    for rule, count in sorted(rules.items()):
        print(f"klayout: {count} errors of {rule}")
    return sum(rules.values())


def drc_rules(report):
    try:
        items = ElementTree.parse(report).getroot().find("items")
    except ElementTree.ParseError as error:
        stop(f"unreadable DRC report: {error}")
    if items is None:
        stop("the DRC report has no items section")
    return Counter(item.findtext("category", "").strip("'") for item in items.findall("item"))


def lvs_differences(entries):
    differences = 0
    for entry in entries:
        if "nets" in entry:
            differences += abs(entry["nets"][0] - entry["nets"][1])
        differences += sum(len(entry.get(key, [])) for key in ("badnets", "badelements", "properties"))
        if "devices" in entry:
            layout, source = (dict(map(tuple, side)) for side in entry["devices"])
            differences += sum(abs(layout.get(name, 0) - source.get(name, 0)) for name in layout.keys() | source.keys())
        if "pins" in entry:
            layout, source = entry["pins"]
            differences += len(set(layout) ^ set(source))
    return differences


def layout_lvs(design, results, environment):
    folder = design.work / "lvs"
    folder.mkdir()
    environment = dict(environment, LVS_RESULTS=str(results), LVS_GDS=str(results / "6_final.gds"),
                       LVS_NETLIST=str(folder / f"{design.name}_powered.v"),
                       LVS_LAYOUT=str(folder / f"{design.name}_layout.spice"), LVS_TOP=design.name,
                       LVS_CELLS=str(CELL_NETLIST), LVS_SETUP=str(NETGEN_SETUP), LVS_REPORT=str(folder / "lvs.report"),
                       MAGIC_EXT_USE_GDS="1")

    # The final netlist with its supply pins and physical cells, from the final database
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "netlist.tcl")], folder / "netlist.log",
        environment, folder)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_SETUP), str(FLOW / "extract.tcl")],
        folder / "extract.log", environment, folder)
    for needed in [f"{design.name}_powered.v", f"{design.name}_layout.spice"]:
        if not (folder / needed).exists():
            stop(f"LVS has no {needed}")

    run(["netgen", "-batch", "source", str(FLOW / "lvs.tcl")], folder / "lvs.log", environment, folder)
    try:
        entries = json.loads((folder / "lvs.json").read_text())
    except (OSError, ValueError) as error:
        stop(f"no readable netgen result: {error}", folder / "lvs.log")
    if not any(entry.get("name") == [design.name, design.name] for entry in entries):
        stop("netgen did not compare the top cell", folder / "lvs.log")
    differences = lvs_differences(entries)
    report = folder / "lvs.report"
    final = re.findall(r"^Final result: (.*)$", report.read_text(), re.MULTILINE) if report.exists() else []
    if not final:
        stop("netgen gave no final result", folder / "lvs.log")
    print(f"lvs: {final[-1].rstrip('.')}")
    if differences == 0 and "match uniquely" not in final[-1]:
        differences = 1
    return differences


def check_corner(design, name, liberty, extreme, results, environment):
    environment = dict(environment, CHECK_LIBERTY=str(liberty), CHECK_RESULTS=str(results),
                       CHECK_SDC=str(design.constraints), CHECK_RCX=str(rc_rules(extreme)),
                       CHECK_SPEF=str(design.work / f"{name}_rc_{extreme}.spef"))
    log = run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit",
               str(FLOW / "check.tcl")], design.work / f"check_{name}.log", environment, design.work)
    values = dict(re.findall(r"^result (\w+) (\S+)$", log, re.MULTILINE))
    wanted = ["setup_ns", "hold_ns", "unconstrained", "timed", "slew", "capacitance", "antenna", "unrouted"]
    missing = [key for key in wanted if key not in values]
    if missing:
        stop(f"{name}: no {', '.join(missing)} in check_{name}.log")
    try:
        return {key: float(values[key]) for key in wanted}
    except ValueError:
        stop(f"{name}: a result in check_{name}.log is not a number")


def switching_activity(design, results, environment):
    """VCD of the final netlist in Icarus, on the kit's functional cell models with unit delays."""
    folder = design.work / "activity"
    folder.mkdir()
    image = folder / "activity.vvp"
    sources = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", results / "6_final.v",
               design.activity_bench]
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image)] + [str(path) for path in sources],
        folder / "build.log", environment, folder)
    log = run(["vvp", "-n", str(image)], folder / "run.log", environment, folder)
    vcd = folder / "activity.vcd"
    recorded = re.findall(r"^recorded (\d+) clocks", log, re.MULTILINE)
    if not recorded or not vcd.exists():
        stop("the activity run recorded nothing", folder / "run.log")
    print(f"activity: {recorded[0]} clocks of {design.activity_bench.name} on the final netlist")
    return vcd


def size_and_power(design, results, environment):
    """Cell area of the final block, and its power at tt from the flow's typical extraction."""
    spef = results / "6_final.spef"
    if not spef.exists():
        stop("the flow left no 6_final.spef")
    vcd = switching_activity(design, results, environment)
    environment = dict(environment, POWER_LIBERTY=str(LIBRARY / POWER_LIBERTY), POWER_RESULTS=str(results),
                       POWER_SDC=str(design.constraints), POWER_SPEF=str(spef), POWER_VCD=str(vcd),
                       POWER_SCOPE=f"{design.activity_bench.stem}/dut")
    log = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")],
              design.work / "power.log", environment, design.work)
    return read_size_and_power(log)


def read_size_and_power(log):
    values = dict(re.findall(r"^result (\w+) (\S+)$", log, re.MULTILINE))
    total = re.findall(r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%$", log, re.MULTILINE)
    if len(total) != 1:
        stop(f"expected one power total in power.log, found {len(total)}")
    values["power_w"] = total[0]
    wanted = ["area_um2", "core_um2", "power_w", "period_ns"]
    if missing := [key for key in wanted if key not in values]:
        stop(f"no {', '.join(missing)} in power.log")
    try:
        figures = {key: float(values[key]) for key in wanted}
    except ValueError:
        stop("a result in power.log is not a number")
    if not all(math.isfinite(value) and value > 0 for value in figures.values()):
        stop("an area, power or period in power.log is not positive")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="A logic block through the stock OpenROAD flow, with DRC, LVS and timing.")
    parser.add_argument("design", choices=sorted(DESIGNS))
    design = DESIGNS[parser.parse_args(argv).design]
    work = design.work

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        stop("FLOW_HOME is not set")
    needed = [LIBRARY / liberty for liberty, _ in CORNERS.values()]
    needed += [rc_rules(extreme) for _, extreme in CORNERS.values()]
    needed += [DRC_DECK, MAGIC_SETUP, NETGEN_SETUP, CELL_NETLIST, LIBRARY / POWER_LIBERTY]
    if missing := [str(path) for path in needed if not path.exists()]:
        stop(f"missing from the kit: {', '.join(missing)}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=CORES)

    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={design.config}",
         f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"],
        work / "flow.log", environment, work)

    base = f"sky130hd/{design.name}/base"
    results = work / "results" / base
    for needed in ["6_final.odb", "6_final.gds"]:
        if not (results / needed).exists():
            stop(f"the flow left no {needed}")

    # LAYOUT
    routed = route_violations(work, base)
    print(f"route: {routed} DRC violations")
    drc = layout_drc(design, results, environment)
    print(f"klayout: {drc} DRC errors ({DRC_DECK.name}, one thread)")
    print(f"drc_errors = {drc}")
    print(f"lvs_differences = {layout_lvs(design, results, environment)}")
    violations = routed + drc

    # TIMING
    setup = []
    hold = []
    complete = True
    for name, (liberty, extreme) in CORNERS.items():
        figures = check_corner(design, name, LIBRARY / liberty, extreme, results, environment)
        print(f"{name}: {liberty}, rc {extreme} ({rc_rules(extreme).name})")
        setup.append(figures["setup_ns"])
        hold.append(figures["hold_ns"])
        electrical = int(figures["slew"] + figures["capacitance"])
        print(f"{name}: setup {figures['setup_ns']:.3f} ns, hold {figures['hold_ns']:.3f} ns, "
              f"{int(figures['timed'])} timed endpoints, {int(figures['unconstrained'])} unconstrained, "
              f"{electrical} electrical, {int(figures['antenna'])} antenna, {int(figures['unrouted'])} unrouted")
        slacks = [figures["setup_ns"], figures["hold_ns"]]
        if figures["unconstrained"] or not figures["timed"] or not all(map(math.isfinite, slacks)):
            print(f"{name}: timing incomplete, so no slack is given")
            complete = False
        violations += electrical + int(figures["antenna"]) + int(figures["unrouted"])

    # A slack is only given when every corner timed every endpoint.
    print(f"setup_slack_ns = {min(setup):.3f}" if complete else "setup_slack_ns = none")
    print(f"hold_slack_ns = {min(hold):.3f}" if complete else "hold_slack_ns = none")
    print(f"violations = {violations}")

    # SIZE AND POWER
    if design.power:
        figures = size_and_power(design, results, environment)
        print(f"power: {POWER_LIBERTY}, {1e3 / figures['period_ns']:g} MHz clock, activity from the VCD, "
              f"core {figures['core_um2']:.0f} um2")
        print(f"area_um2 = {figures['area_um2']:.0f}")
        print(f"power_mw = {figures['power_w'] * 1e3:.3f}")


if __name__ == "__main__":
    main()

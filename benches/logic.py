#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["failures", "reset_unknowns", "checks"]
DESIGNS = {
    "sequencer": ["rtl/sequencer.sv", "tests/logic/sequencer_tb.sv"],
    "skew_estimator": ["rtl/skew_estimator.sv", "tests/logic/skew_estimator_tb.sv"],
}


def stop(message, log=""):
    if log:
        sys.stderr.write(log[-4000:])
    sys.stderr.write(f"logic bench: {message}\n")
    sys.exit(1)


def read_figures(log):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(found) != 1:
            stop(f"expected one '{name} = N' line, found {len(found)}", log)
        values[name] = int(found[0])
    return values


def prepare(design, work):
    """The estimator's testbench reads its expected codes from vectors of the Python reference."""
    if design != "skew_estimator":
        return
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "estimator_vectors.py"), str(work)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        stop("the vector writer failed", done.stdout + done.stderr)
    print(done.stdout, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and run a logic block's self-checking testbench in Icarus.")
    parser.add_argument("design", choices=sorted(DESIGNS))
    arguments = parser.parse_args(argv)
    design = arguments.design

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / design)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{design}_tb.vvp"
    prepare(design, work)

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)]
                           + [str(ROOT / source) for source in DESIGNS[design]],
                           capture_output=True, text=True)
    if build.returncode != 0:
        stop("iverilog failed", build.stdout + build.stderr)

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=work, timeout=600)
    log = run.stdout + run.stderr
    (work / f"{design}_tb.log").write_text(log)
    if run.returncode != 0 or "$finish called" not in log:
        stop("simulation did not finish", log)

    values = read_figures(log)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    if values["checks"] == 0:
        stop("the testbench checked nothing")


if __name__ == "__main__":
    main()

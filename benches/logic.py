#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/sequencer.sv", "tests/logic/sequencer_tb.sv"]
FIGURES = ["failures", "reset_unknowns", "checks"]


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


def main():
    root = Path(__file__).resolve().parent.parent
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "sequencer_tb.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)]
                           + [str(root / source) for source in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        stop("iverilog failed", build.stdout + build.stderr)

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=work, timeout=600)
    log = run.stdout + run.stderr
    (work / "sequencer_tb.log").write_text(log)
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

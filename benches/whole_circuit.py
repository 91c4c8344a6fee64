import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outphase_hold import waveform  # noqa: E402
from outphase_hold.constants import (CODE_HIGH, CODE_LOW, CODE_MID, MIN_PATH_SAMPLES, PERIOD,  # noqa: E402
                                     SETTLING_SAMPLES, SLOT_OFFSET, SPECTRUM_COUNT)
from outphase_hold.capture import split_captures, write_samples  # noqa: E402
from outphase_hold.errors import OutphaseError, ProcedureError  # noqa: E402
from outphase_hold.procedure import run_procedure  # noqa: E402

TEMPLATE = ROOT / "benches" / "spectrum_template.sp"
SEQUENCER = ROOT / "cells" / "sequencer_cosim.spice"
IMAGE = ROOT / "build" / "rtl" / "sequencer.vvp"
IMAGE_REFERENCE = "$ROOT/build/rtl/sequencer.vvp"
MODE_PINS = {"both": (0, 0), "a": (1, 0), "b": (0, 1)}  # mode0, mode1
FATAL = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)

# SCHEDULE
# Pins change 5 ns after rising CLK edge k. The sequencer switches paths at edge k + 3 and counts
# settled samples from edge k + 5, so capture rises at edge k + 9 with both paths, and at edge
# k + 13 or k + 14 with one path, depending on its parity. A mode requested at reset release
# takes effect as if the pins had changed after edge 1. The schedule has no spare periods,
# because these counts are clock cycles of the sequencer at every corner, and a capture that
# comes out short fails the procedure's sample count.
FIRST_EDGE = 70e-9  # s, CLK index 0, the first rising edge after RSTN rises
PIN_DELAY = 5e-9  # s after the rising edge
RESET_CHANGE = 1
BOTH_RISE = 9  # periods from a pin change to the first captured sample
SINGLE_RISE = 14  # one path, at its later parity


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def captures_schedule():
    """Pin steps (edge, mode, code) and the last edge sampled, for 16 samples of each path capture."""
    single = SINGLE_RISE + 2 * (MIN_PATH_SAMPLES - 1) + 1
    b_low = RESET_CHANGE + single
    b_high = b_low + single
    last = b_high + SETTLING_SAMPLES + 1 + 2 * (MIN_PATH_SAMPLES - 1)
    return [(None, "a", CODE_MID), (b_low, "b", CODE_LOW), (b_high, "b", CODE_HIGH)], last


def both_schedule(code):
    return [(None, "both", code)], RESET_CHANGE + BOTH_RISE + SPECTRUM_COUNT - 1


# DECKS

def pin_levels(mode, code):
    mode0, mode1 = MODE_PINS[mode]
    return {"mode0": mode0, "mode1": mode1, **{f"t{bit}": code >> bit & 1 for bit in range(5)}}


def pwl(steps):
    """PWL points of one pin from (edge, level) steps, the first of them at time zero."""
    def volts(level):
        return "{vdd}" if level else "0"

    points = [f"0 {volts(steps[0][1])}"]
    for (edge, level), (_, before) in zip(steps[1:], steps):
        start = (edge_time(edge) + PIN_DELAY) * 1e9
        points += [f"{start:.2f}n {volts(before)}", f"{start + 0.5:.2f}n {volts(level)}"]
    return " ".join(points)


def prepare_sequencer(folder):
    """Copy the sequencer image into the run folder and point the d_cosim model at the copy.

    ngspice lowercases every string of a .model line, so the image is named by a lowercase
    path relative to the run folder.
    """
    source = ROOT / "rtl" / "sequencer.sv"
    if not IMAGE.exists() or IMAGE.stat().st_mtime < source.stat().st_mtime:
        raise OutphaseError(f"{IMAGE} is missing or older than {source}, run make rtl")
    text = SEQUENCER.read_text()
    if IMAGE_REFERENCE not in text:
        raise OutphaseError(f"{SEQUENCER} does not load {IMAGE_REFERENCE}")
    shutil.copy(IMAGE, folder / "sequencer.vvp")
    (folder / "sequencer_cosim.spice").write_text(text.replace(IMAGE_REFERENCE, "./sequencer.vvp"))


def run_ngspice(folder, deck, log):
    """Run one deck in batch mode: its exit status, and the CPU minutes of that process alone, which
    stay right while other decks run beside it."""
    with open(Path(folder) / log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime / 60


def simulate(folder, name, steps, last_edge):
    """Run one deck from reset and return its output samples, one row per CLK edge."""
    stop = edge_time(last_edge) + SLOT_OFFSET + 1e-9
    levels = [(edge, pin_levels(mode, code)) for edge, mode, code in steps]
    fields = {pin: pwl([(edge, pins[pin]) for edge, pins in levels]) for pin in levels[0][1]}
    fields.update(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                  sequencer="sequencer_cosim.spice", root=str(ROOT), stop=f"{stop * 1e9:.1f}n",
                  output=f"{name}.dat")
    deck = folder / f"{name}.sp"
    deck.write_text(string.Template(TEMPLATE.read_text()).substitute(fields))

    status, minutes = run_ngspice(folder, deck.name, f"{name}.log")
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0 or FATAL.search(text):
        raise OutphaseError(f"{deck.name} failed (exit {status}), see {name}.log")

    record = waveform.read_wrdata(folder / f"{name}.dat")
    if record.time[-1] < stop - 1e-12:
        raise OutphaseError(f"{deck.name} stopped at {record.time[-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
    print(f"{deck.name}: {stop * 1e6:.2f} us simulated in {minutes:.1f} CPU min", file=sys.stderr)
    return waveform.sample_waveform(record, vdd=float(os.environ["SIGNOFF_VDD"]))


# PRODUCTION TEST

def production_test(folder):
    """The production-test procedure on the whole circuit: the captures deck, then a mode-both deck
    from reset at each code the procedure asks for. Returns the samples, the report and the codes
    simulated in mode both."""
    prepare_sequencer(folder)
    table = simulate(folder, "spectrum_captures", *captures_schedule())
    write_samples(table, folder / "captures.csv")
    report = run_procedure(split_captures(table))

    simulated = set()
    while report.capture_needed is not None:
        code = report.capture_needed
        if code in simulated:
            raise ProcedureError(f"the mode-both deck at code {code} gave no usable capture")
        simulated.add(code)
        table = table.append(simulate(folder, f"spectrum_both_code{code}", *both_schedule(code)), SPECTRUM_COUNT)
        write_samples(table, folder / "captures.csv")
        report = run_procedure(split_captures(table))
    return table, report, simulated

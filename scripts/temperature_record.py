#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from records import Unreadable

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SWITCH_LINE = re.compile(r"(?m)^\.param MC_MM_SWITCH=(\S+)")
TEMP_LINE = re.compile(r"(?m)^\.temp (\S+)")
SAMPLES = [0, 1, 2, 3]  # 0 without mismatch
BASE_FIGURES = ["final_code", "final_residual_skew_ps", "alias_spur_dbc"]


# RUN FOLDERS

def sample_folder(run, bench, sample, temperature=None):
    name = "tt" if sample == 0 else f"tt_sample_{sample}"
    if temperature is not None:
        name = name.replace("tt", f"tt_temp_{temperature}", 1)
    return run / "spec" / bench / name


def read_figures(folder, required):
    """Figures that a command printed in its run folder, after checking the header's mismatch switch."""
    log, header = folder / "command.log", folder / "header.spice"
    if not log.is_file() or not header.is_file():
        raise Unreadable(f"{folder} has no command.log or header.spice")
    figures, last = {}, ""
    for line in log.read_text(errors="replace").splitlines():
        if match := FIGURE_LINE.fullmatch(line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise Unreadable(f"{log}: {match[1]} is not a number: {match[2]!r}") from None
        elif line.strip():
            last = line.strip()
    missing = [name for name in required if name not in figures]
    if missing:
        raise Unreadable(f"{log}: no {', '.join(missing)} printed" + f", last line: {last}" * bool(last))
    text = header.read_text(errors="replace")
    switches = SWITCH_LINE.findall(text)
    temperatures = TEMP_LINE.findall(text)
    if len(switches) != 1 or len(temperatures) != 1:
        raise Unreadable(f"{header} sets MC_MM_SWITCH {len(switches)} times and .temp {len(temperatures)} times")
    return figures, switches[0] == "1", float(temperatures[0])


def base_codes(run):
    """Code, residual skew and alias spur of every sample in a 27 C spectrum run."""
    codes = {}
    for sample in SAMPLES:
        folder = sample_folder(run, "spectrum", sample)
        figures, mismatch, temperature = read_figures(folder, BASE_FIGURES)
        if mismatch != (sample != 0):
            raise Unreadable(f"{folder}: mismatch is {'on' if mismatch else 'off'} in the header")
        if temperature != 27:
            raise Unreadable(f"{folder}: the header sets .temp {temperature:g}, not 27")
        if figures["final_code"] != int(figures["final_code"]):
            raise Unreadable(f"{folder}: final code {figures['final_code']} is not a whole number")
        codes[sample] = figures
    return codes


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim code over temperature, from signoff's run folders.")
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="print FIXED_CODES from a 27 C spectrum run")
    codes.add_argument("--base", type=Path, required=True, help="the --out folder of the 27 C spectrum run")
    args = parser.parse_args(argv)

    try:
        if args.command == "codes":
            found = base_codes(args.base)
            print(",".join(f"{sample}:{int(found[sample]['final_code'])}" for sample in SAMPLES))
            return 0
    except Unreadable as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

from mismatch_table import netlist_words
from records import CLOSING, ROW_LINE, Unreadable, cell, commit, failure_section, write

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SWITCH_LINE = re.compile(r"(?m)^\.param MC_MM_SWITCH=(\S+)")
TEMP_LINE = re.compile(r"(?m)^\.temp (\S+)")
SAMPLES = [0, 1, 2, 3]  # 0 without mismatch
TEMPERATURES = [-40, 85]
BASE_FIGURES = ["final_code", "final_residual_skew_ps", "alias_spur_dbc", "step_ps"]
RUN_FIGURES = BASE_FIGURES + ["fixed_code", "fixed_residual_skew_ps", "fixed_alias_spur_dbc", "fixed_deck"]
CAPTURE_NOISE_PS = 3.0  # rms on one mode-both reading, from the error model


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


def temperature_run(run, sample, temperature, code):
    """Figures of one fixed-code run, or the reason it gave none."""
    folder = sample_folder(run, "fixed_code", sample, temperature)
    try:
        figures, mismatch, read = read_figures(folder, RUN_FIGURES)
    except (Unreadable, OSError) as error:
        return {"failure": str(error)}
    if mismatch != (sample != 0):
        return {"failure": f"mismatch is {'on' if mismatch else 'off'} in the header of {folder}"}
    if read != temperature:
        return {"failure": f"the header of {folder} sets .temp {read:g}, not {temperature}"}
    if figures["fixed_code"] != code:
        return {"failure": f"the bench ran code {figures['fixed_code']:g}, not the 27 C code {code}"}
    return {"failure": "", **figures}


def read_log(path):
    """Rows, failures and the netlists that signoff sim printed, which must end with its closing line."""
    if not path.is_file():
        return [], [f"{path} is missing"], ""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(CLOSING):
        return [], [f"signoff ended without its closing line, last printed: {lines[-1] if lines else 'nothing'}"], ""
    rows = [match.groups() for line in lines if (match := ROW_LINE.fullmatch(line))]
    failures = [line for line in lines[:-1] if "failed" in line and not ROW_LINE.fullmatch(line)]
    return rows, failures, lines[-1].removeprefix(CLOSING).split("; runs in ")[0]


def base_source(base, reused):
    """Where the 27 C codes came from: runs of this target, or a folder read without rerunning it."""
    if not reused:
        return ("`signoff sim signoff/outphase_hold.toml spectrum --corner tt --samples 3 -j 3`, run by the same "
                "target on the same commit")
    described = subprocess.run(["git", "-C", str(base), "log", "-1", "--format=%h"], capture_output=True, text=True)
    origin = f"a run of commit {described.stdout.strip()}" if described.returncode == 0 else "a run of unknown commit"
    return (f"the spectrum bench's runs at tt in {base} ({origin}, without mismatch and samples 1 to 3), "
            "read and not rerun")


# DOCUMENT

def number(value, digits=2):
    return f"{value:.{digits}f}"


def drift_sentence(drifts, steps):
    """Range of the skew's move at the 27 C code, in ps and in 27 C trim steps, for one temperature."""
    low, high = min(drifts), max(drifts)
    low_steps, high_steps = min(steps), max(steps)
    if len(drifts) == 1:
        return f"{number(low)} ps ({number(low_steps)} steps)"
    return f"{number(low)} to {number(high)} ps ({number(low_steps)} to {number(high_steps)} steps)"


def render(base, runs, log, command, revision, run_revision, base_source, netlists_folder):
    log_rows, failures, netlists = log[0], list(log[1]), log[2]
    if netlists:
        source = f"with {netlist_words(netlists, netlists_folder)} (signoff: {netlists})"
    else:
        source = "and signoff did not finish, so it named no netlist"
    lines = [
        "# Trim code over temperature", "",
        f"This file is generated by scripts/temperature_record.py (`make temperature-table`) on commit {revision}, "
        f"from the runs of `{command}` on commit {run_revision} (`make temperature-record` makes both). "
        "The whole-circuit runs at -40 and 85 C come from "
        "`FIXED_CODES=CODES signoff sim temperature/temperature.toml fixed_code --corner tt --samples 3 -j 3`, "
        f"tt process at 1.8 V, {source}. "
        f"The codes at 27 C come from {base_source}.",
        "",
        "Each run chooses the code with the production-test procedure, exactly as the spectrum bench does, from the "
        "single-path captures and one or more mode-both decks at that temperature. It then simulates one more "
        "mode-both deck from reset at the code that the procedure chose at 27 C for the same case, unless the "
        "procedure already captured that code. The residual skew of each code is the one the procedure reads from "
        "its mode-both capture, with the step it measured at that temperature, and the alias spur comes from the "
        "same 64 samples. Sample none is the circuit without mismatch, and samples 1 to 3 use the kit's mismatch "
        "with fixed seeds. The transients carry no noise, so every figure is the circuit's own.",
        "",
        "| Sample | Temperature (C) | Step (ps) | Code from 27 C | Its residual skew (ps) | Its alias spur (dBc) | Chosen code "
        "| Its residual skew (ps) | Its alias spur (dBc) | Code moved | Alias spur gained (dB) | Run |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    drifts = {temperature: ([], []) for temperature in TEMPERATURES}
    for sample in SAMPLES:
        name = "none" if sample == 0 else str(sample)
        start = base[sample]
        code = int(start["final_code"])
        lines.append(f"| {name} | 27 | {number(start['step_ps'])} | {code} | {number(start['final_residual_skew_ps'])} | "
                     f"{number(start['alias_spur_dbc'], 1)} | {code} | {number(start['final_residual_skew_ps'])} | "
                     f"{number(start['alias_spur_dbc'], 1)} | 0 | 0.0 | 27 C run |")
        for temperature in TEMPERATURES:
            result = runs[sample, temperature]
            if result["failure"]:
                failures.append(f"sample {name} at {temperature} C: {result['failure']}")
                lines.append(f"| {name} | {temperature} | - | {code} | - | - | - | - | - | - | - | "
                             f"failed: {cell(result['failure'])} |")
                continue
            chosen = int(result["final_code"])
            moved = f"{chosen - code:+d}" if chosen != code else "0"
            lines.append(
                f"| {name} | {temperature} | {number(result['step_ps'])} | {code} | "
                f"{number(result['fixed_residual_skew_ps'])} | "
                f"{number(result['fixed_alias_spur_dbc'], 1)} | {chosen} | {number(result['final_residual_skew_ps'])} | "
                f"{number(result['alias_spur_dbc'], 1)} | {moved} | "
                f"{number(result['fixed_alias_spur_dbc'] - result['alias_spur_dbc'], 1)} | "
                f"{'ran, one more deck' if result['fixed_deck'] else 'ran, code captured by the procedure'} |")
            drift = result["fixed_residual_skew_ps"] - start["final_residual_skew_ps"]
            drifts[temperature][0].append(drift)
            drifts[temperature][1].append(drift / start["step_ps"])

    lines += ["", "Step is the trim step that the procedure measured from its single-path captures at codes 8 and 24. "
              "Code moved is the chosen code less the 27 C code. Alias spur gained is the alias spur at the 27 C "
              "code less the one at the chosen code, so a positive figure is what the code from 27 C gives away.", ""]
    lines += ["## Drift at a fixed code", ""]
    measured = [temperature for temperature in TEMPERATURES if drifts[temperature][0]]
    if measured:
        moves = [abs(drift) for temperature in measured for drift in drifts[temperature][0]]
        parts = [f"{drift_sentence(*drifts[temperature])} from 27 to {temperature} C" for temperature in measured]
        lines += [
            "At the code chosen at 27 C, the residual skew moves by " + " and by ".join(parts) + ", each step being "
            "the one the procedure measured at 27 C for that case. A move is the residual at the other temperature "
            "less the residual at 27 C, at the same code.",
            "",
            f"One mode-both capture puts about {CAPTURE_NOISE_PS:g} ps rms of kT/C and hold noise on the procedure's "
            f"reading of the residual skew (outphase-hold, section Error model), about half a step. The largest "
            f"move over temperature here is {number(max(moves))} ps, {number(max(moves) / CAPTURE_NOISE_PS)} times "
            f"that noise, and the median move is {number(statistics.median(moves))} ps.",
        ]
    else:
        lines.append("No run at -40 or 85 C gave figures, so no drift is given.")

    lines += ["", "## Rows", "", "signoff printed these rows of the run (stretch rows, which gate nothing):", ""]
    lines += [f"- {name}, {cell(status)}: {cell(text)}" for name, status, text in log_rows] or ["- none"]
    lines += failure_section(failures, "Every run gave its figures, and signoff printed no failed run.")
    return "\n".join(lines) + "\n", failures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim code over temperature, from signoff's run folders.")
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="print FIXED_CODES from a 27 C spectrum run")
    codes.add_argument("--base", type=Path, required=True, help="the --out folder of the 27 C spectrum run")
    table = commands.add_parser("table", help="write the record")
    table.add_argument("--base", type=Path, required=True, help="the --out folder of the 27 C spectrum run")
    table.add_argument("--base-reused", action="store_true", help="the 27 C runs come from an earlier run")
    table.add_argument("--run", type=Path, required=True, help="the --out folder of the fixed-code run")
    table.add_argument("--log", type=Path, required=True, help="what signoff sim printed for the fixed-code run")
    table.add_argument("--run-commit", required=True, help="the commit that made the fixed-code run")
    table.add_argument("--command", required=True, help="the command that made the record, for the header")
    table.add_argument("--commit", help="default: git describe of the working tree")
    table.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "codes":
            found = base_codes(args.base)
            print(",".join(f"{sample}:{int(found[sample]['final_code'])}" for sample in SAMPLES))
            return 0
        base = base_codes(args.base)
        if not args.run.is_dir():
            raise Unreadable(f"{args.run} is missing")
        runs = {(sample, temperature): temperature_run(args.run, sample, temperature, int(base[sample]["final_code"]))
                for sample in SAMPLES for temperature in TEMPERATURES}
        text, failures = render(base, runs, read_log(args.log), args.command, args.commit or commit(),
                                args.run_commit, base_source(args.base, args.base_reused), args.run / "netlists")
        return write(args.out, text, failures, f"{len(failures)} failures")
    except (Unreadable, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())

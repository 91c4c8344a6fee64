#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

from records import CLOSING, ROW_LINE, TABLE_HEAD, Unreadable, cell, commit, failure_section, write

SUMMARY = re.compile(r"spectrum (tt(?: mismatch)?): (.*)")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SEED_LINE = re.compile(r"(?m)^\.option seed=(\d+)\b")
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
REQUIRED = ["final_code", "residual_skew_ps", "alias_spur_dbc", "sfdr_db"]
COLUMNS = ["final_code", "residual_skew_ps", "neighbour_code", "neighbour_residual_skew_ps", "final_residual_skew_ps",
           "alias_spur_dbc", "sfdr_db"]
ALIAS = COLUMNS.index("alias_spur_dbc")


# SIGNOFF OUTPUT

def read_log(path):
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(CLOSING):
        last = lines[-1].strip() if lines else "nothing"
        return {"failure": f"signoff ended without its closing line, last printed: {last}", "summaries": {}, "rows": []}
    summaries, rows = {}, []
    for line in lines[:-1]:
        if match := SUMMARY.fullmatch(line):
            summaries[match[1]] = match[2]
        elif match := ROW_LINE.fullmatch(line):
            rows.append(match.groups())
        else:
            raise Unreadable(f"{path}: a line that signoff's sim does not print: {line!r}")
    return {"failure": "", "summaries": summaries, "rows": rows,
            "netlists": lines[-1].removeprefix(CLOSING).split("; runs in ")[0]}


def read_values(path):
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    with path.open(newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEAD:
        raise Unreadable(f"{path} does not begin with signoff's header {','.join(VALUES_HEAD)}")
    values = {}
    for entry in table[1:]:
        if len(entry) != len(VALUES_HEAD):
            raise Unreadable(f"{path}: not a line of five fields: {entry}")
        try:
            values[entry[0], entry[1]] = (float(entry[2]), entry[4])
        except ValueError:
            raise Unreadable(f"{path}: not a number: {entry[2]!r}") from None
    return values


def read_limits(path, rows):
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if lines[:2] != [TABLE_HEAD, "|---" * 8 + "|"]:
        raise Unreadable(f"{path} does not begin with signoff's table header")
    cells = [[cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines[2:]]
    if len(cells) != len(rows) or any(len(row) != 8 or row[7] != status for row, (_, status, _) in zip(cells, rows)):
        raise Unreadable(f"{path} and signoff's printed rows list different rows")
    return {name: row[1] for row, (name, _, _) in zip(cells, rows)}


def read_sample(folder):
    """Figures that the spectrum command printed, and the seed that signoff gave it."""
    if not folder.is_dir():
        return {"failure": "signoff left no run folder", "figures": {}, "seed": "-"}
    header, log = folder / "header.spice", folder / "command.log"
    seed = SEED_LINE.search(header.read_text()) if header.is_file() else None
    if not log.is_file():
        return {"failure": "the command left no log", "figures": {}, "seed": seed[1] if seed else "-"}
    figures, last = {}, ""
    for line in log.read_text().splitlines():
        if match := FIGURE_LINE.fullmatch(line.strip()):
            figures[match[1]] = match[2]
        elif line.strip():
            last = line.strip()
    missing = [name for name in REQUIRED if name not in figures]
    failure = f"no {', '.join(missing)} printed" + f", last line: {last}" * bool(last) if missing else ""
    return {"failure": failure, "figures": figures, "seed": seed[1] if seed else "-"}


DRAWN = {"sampler": "sampler", "flip_switches": "flip switches"}  # drawn blocks and their names in text


def netlist_words(netlists, folder):
    """Which drawn blocks were simulated from their extracted layouts, as signoff's closing line names them.

    Where the line is cut short, the netlists that signoff wrote decide: it names a schematic
    BLOCK.schematic.spice and an extraction BLOCK.spice.
    """
    if netlists == "Configured netlists":
        extracted = list(DRAWN)
    else:
        listed = netlists.removeprefix("Schematic of ")
        if listed == netlists:
            raise Unreadable(f"signoff's closing line does not name the netlists: {netlists!r}")
        shown, more = re.fullmatch(r"(.*?)( and \d+ more)?", listed).groups()
        extracted = []
        for block in DRAWN:
            if block in shown.split(", "):
                continue
            if more:
                schematic = (folder / f"{block}.schematic.spice").is_file()
                if schematic == (folder / f"{block}.spice").is_file():
                    raise Unreadable(f"signoff's closing line does not say whether {block} is extracted: "
                                     f"{netlists!r}, and {folder} does not settle it")
                if schematic:
                    continue
            extracted.append(block)
    if not extracted:
        return "the schematic"
    return "the extracted " + " and ".join(DRAWN[block] for block in extracted)


# DOCUMENT


def render(log, values, limits, samples, command, revision, run):
    failures = []
    lines = ["# Mismatch record at tt", ""]
    if log["failure"]:
        source = "signoff did not finish, so it named no netlist"
        failures.append(log["failure"])
    else:
        source = (f"the figures come from {netlist_words(log['netlists'], run / 'netlists')} "
                  f"(signoff: {log['netlists']})")
    lines += [
        f"This file is generated by `{command}` with scripts/mismatch_table.py, on commit {revision}, from "
        f"`signoff sim` of the spectrum bench at tt with {sum(number != 'none' for number, _ in samples)} mismatch samples. In this run {source}.",
        "",
        "Each sample draws the kit's mismatch with the seed that signoff gave it. The production-test procedure "
        "chooses the code from its captures, and the bench then simulates both paths at that code. While the "
        "residual skew exceeds half a step and shrinks, it steps to the neighbouring code, for at most three more "
        "decks, and the final code is the one of least residual. The alias spur of each sample is the value that signoff "
        "judged, and the other figures are as the bench printed them. Sample none is the run without mismatch, "
        "which the SFDR row judges.",
        "",
        "| Sample | Seed | Final code | Residual skew (ps) | Neighbour code | Neighbour residual skew (ps) "
        "| Final residual skew (ps) | Alias spur (dBc) | SFDR (dB) | Run |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for number, sample in samples:
        where = "tt" if number == "none" else f"tt sample {number}"
        judged = values.get(("alias_spur", where))
        printed = sample["figures"]
        if judged and "alias_spur_dbc" in printed and not math.isclose(judged[0], float(printed["alias_spur_dbc"]),
                                                                          rel_tol=1e-5):
            raise Unreadable(f"sample {number}: values.csv and the command's log give different alias spurs")
        figures = [printed.get(name, "-") for name in COLUMNS]
        if judged:
            figures[ALIAS] = f"{judged[0]:.6g}"
        elif number != "none" and figures[ALIAS] != "-":
            figures[ALIAS] += " (not judged)"
        run = f"failed: {sample['failure']}" if sample["failure"] else "ran"
        if sample["failure"]:
            failures.append(f"sample {number}: {sample['failure']}")
        seed = "-" if number == "none" else sample["seed"]
        lines.append(f"| {number} | {seed} | " + " | ".join(map(cell, figures)) + f" | {cell(run)} |")

    lines += ["", "## Rows", "", "signoff printed these rows of the run:", "", "| Row | Limit | Signoff |", "|---|---|---|"]
    for name, status, text in log["rows"]:
        lines.append(f"| {name} | {cell(limits[name])} | {cell(status)}, {cell(text)} |")
        if not status.startswith(("met", "measured")):
            failures.append(f"row {name}: {status}, {text}")
    if not log["rows"]:
        lines.append("| none | - | no row was printed |")
    for label, summary in log["summaries"].items():
        if not all(re.fullmatch(r"\w+=\S.*", word) for word in summary.split(", ")):
            failures.append(f"spectrum {label}: {summary}")

    lines += failure_section(failures)
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mismatch record from signoff's printed results.")
    parser.add_argument("--run", type=Path, required=True, help="the --out folder of signoff sim")
    parser.add_argument("--log", type=Path, required=True, help="what signoff sim printed")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the run, for the header")
    parser.add_argument("--commit", help="default: git describe of the working tree")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if not args.run.is_dir():
            raise Unreadable(f"{args.run} is missing")
        log = read_log(args.log)
        values = {} if log["failure"] else read_values(args.run / "spec" / "values.csv")
        limits = {} if log["failure"] else read_limits(args.run / "spec" / "table.md", log["rows"])
        samples = [(number, read_sample(args.run / "spec" / "spectrum" / f"tt_sample_{number}"))
                   for number in range(1, args.samples + 1)]
        if (args.run / "spec" / "spectrum" / "tt").is_dir():
            samples.append(("none", read_sample(args.run / "spec" / "spectrum" / "tt")))
        text, failures = render(log, values, limits, samples, args.command, args.commit or commit(), args.run)
    except (Unreadable, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    return write(args.out, text, failures, f"{len(failures)} failures")


if __name__ == "__main__":
    sys.exit(main())

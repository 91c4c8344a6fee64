#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from records import CLOSING, ROW_LINE, TABLE_HEAD, Unreadable, cell, commit, failure_section, write

FIGURE = re.compile(r"(\w+)=(\S.*)")


@dataclass
class Run:
    corner: str
    bench: str
    points: dict = field(default_factory=dict)  # point -> [(figure, value)] or failure text
    rows: list = field(default_factory=list)  # (name, status, text, limit)
    netlists: str = ""
    failure: str = ""
    conditions: dict = field(default_factory=dict)  # point -> deck title


# SIGNOFF OUTPUT

def split_figures(summary):
    words = summary.split(", ")
    matches = [FIGURE.fullmatch(word) for word in words]
    if all(matches):
        return [(match[1], match[2]) for match in matches]
    return None


def table_rows(path):
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if lines[:2] != [TABLE_HEAD, "|---" * 8 + "|"]:
        raise Unreadable(f"{path} does not begin with signoff's table header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise Unreadable(f"{path}: not a row of eight cells: {line!r}")
        rows.append(cells)
    return rows


def deck_titles(folder):
    titles = {}
    for deck in sorted(folder.glob("spec/*/*/run.sp")):
        first = deck.read_text().split("\n", 1)[0]
        if not first.startswith("* run at "):
            raise Unreadable(f"{deck} does not begin with signoff's '* run at' line")
        titles[deck.parent.name] = first.removeprefix("* run at ")
    return titles


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


def read_run(root, corner, bench):
    run = Run(corner, bench)
    log = root / corner / f"{bench}.log"
    if not log.is_file():
        raise Unreadable(f"{log} is missing")
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    if not lines:
        run.failure = "signoff printed nothing"
        return run
    if not lines[-1].startswith(CLOSING):
        run.failure = f"signoff ended without its closing line, last printed: {lines[-1].strip()}"
        return run
    run.netlists = lines[-1].removeprefix(CLOSING).split("; runs in ")[0]

    for line in lines[:-1]:
        if line.startswith(f"{bench} ") and ": " in line:
            point, summary = line.removeprefix(f"{bench} ").split(": ", 1)
            run.points[point] = split_figures(summary) or summary
        elif match := ROW_LINE.fullmatch(line):
            run.rows.append(match.groups())
        else:
            raise Unreadable(f"{log}: a line that signoff's sim does not print: {line!r}")
    if not run.points:
        raise Unreadable(f"{log} holds no line of bench {bench}")

    table = table_rows(root / corner / bench / "spec" / "table.md")
    if len(table) != len(run.rows) or any(cells[7] != status for cells, (_, status, _) in zip(table, run.rows)):
        raise Unreadable(f"{log} and its spec/table.md list different rows")
    run.rows = [(name, status, text, cells[1]) for (name, status, text), cells in zip(run.rows, table)]
    titles = deck_titles(root / corner / bench)
    run.conditions = {point: titles.get(folder_name(point), "no deck was written") for point in run.points}
    return run


def drawn_cells(config, seen=None):
    """Cells that the configuration simulates from their layout, through its includes."""
    seen = seen or set()
    if config in seen:
        return []
    seen.add(config)
    if not config.is_file():
        raise Unreadable(f"{config} is missing")
    settings = tomllib.loads(config.read_text())
    includes = settings.get("include", [])
    found = []
    for name in [includes] if isinstance(includes, str) else includes:
        found += drawn_cells(Path(name), seen)
    return found + [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]


def row_figures(config, seen=None):
    """Row name to figure, through the configuration's includes."""
    seen = seen or set()
    if config in seen:
        return {}
    seen.add(config)
    if not config.is_file():
        raise Unreadable(f"{config} is missing")
    settings = tomllib.loads(config.read_text())
    found = {}
    includes = settings.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found |= row_figures(Path(name), seen)
    for row in settings.get("spec", []):
        found[row["name"]] = row.get("figure", "").lower()
    return found


# DOCUMENT


def local_point(point, corner):
    return point.removeprefix(corner).strip() or "-"


def words(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " * (len(names) > 1) + names[-1]


def render(runs, figures, command, revision, script, drawn=()):
    failures = []
    netlists = sorted({f"{run.bench}: {run.netlists}" for run in runs if run.netlists})
    schematic = bool(netlists) and not drawn and all(run.netlists.startswith("Schematic of ") for run in runs if run.netlists)
    lines = [
        "# Crossing corners",
        "",
        f"This file is generated by `{command}` with {script}, on commit {revision}. "
        "Its figures are copied as `signoff sim` printed them from ngspice runs"
        + (", and every one of them comes from the schematic." if schematic else ", on the netlists that signoff names below.")
        + (f" signoff names the blocks that it simulated from their schematics. The drawn {words(drawn)} "
           "is simulated from its extracted layout wherever a bench uses it." if drawn else ""),
        "",
        "The specification's supply and temperature ranges, and its transistor and passive corners, can cross in ways "
        "that its three corners do not cover. We run each block's shortest bench once at these crossings, outside CI, "
        "before the corners count as closed. The slow and cold crossing is the specification's own ss_cold corner. The "
        "fast and hot crossing is the fast corner at the low end of the supply. In the passives crossings, slow "
        "transistors meet low resistors and capacitors at low supply and -40 C, for the least headroom with the most "
        "bias current, and fast transistors meet high resistors and capacitors at high supply and 85 C, for the most "
        "oxide stress and leakage with the least bias current. The common-mode reference vcm is half the supply at "
        "every crossing. Rows that set their own temperatures (settling, noise) keep them, so those benches run at the "
        "crossing's process, passives and supply and at the row's temperatures.",
        "",
        f"This run covers {words(dict.fromkeys(run.bench for run in runs))} "
        f"at {words(dict.fromkeys(run.corner for run in runs))}.",
        "",
        "## Conditions",
        "",
        "| Crossing | Bench | Point | Simulated at |",
        "|---|---|---|---|",
    ]
    for run in runs:
        for point, title in run.conditions.items():
            lines.append(f"| {run.corner} | {run.bench} | {local_point(point, run.corner)} | {cell(title)} |")
        if not run.conditions:
            lines.append(f"| {run.corner} | {run.bench} | - | no point was printed |")

    lines += ["", "signoff named the netlists of each bench as follows:", ""]
    lines += [f"- {cell(text)}" for text in netlists] or ["- no run reached signoff's closing line"]

    for corner in dict.fromkeys(run.corner for run in runs):
        lines += ["", f"## {corner}", "", "| Bench | Point | Figure | Value | Limit | Signoff |", "|---|---|---|---|---|---|"]
        for run in (run for run in runs if run.corner == corner):
            if run.failure:
                lines.append(f"| {run.bench} | - | none | failed | - | {cell(run.failure)} |")
                failures.append(f"{corner}, {run.bench}: {run.failure}")
                continue
            judged = {figures.get(name, "").rpartition(".")[2]: (name, status, text, limit)
                      for name, status, text, limit in run.rows}
            for point, printed in run.points.items():
                where = local_point(point, corner)
                if isinstance(printed, str):
                    lines.append(f"| {run.bench} | {where} | none | failed | - | {cell(printed)} |")
                    failures.append(f"{corner}, {run.bench} at {point}: {printed}")
                    continue
                for name, value in printed:
                    if name in judged:
                        row, status, text, limit = judged[name]
                        lines.append(f"| {run.bench} | {where} | {name} | {cell(value)} | {cell(limit)} | "
                                     f"{row} {cell(status)}, {cell(text)} |")
                    else:
                        lines.append(f"| {run.bench} | {where} | {name} | {cell(value)} | none | printed, no row |")
            printed_names = {name for printed in run.points.values() if not isinstance(printed, str) for name, _ in printed}
            for quantity, (row, status, text, limit) in judged.items():
                if quantity not in printed_names:
                    lines.append(f"| {run.bench} | - | {quantity or row} | not printed | {cell(limit)} | "
                                 f"{row} {cell(status)}, {cell(text)} |")
            failures += [f"{corner}, {run.bench}, row {row}: {status}, {text}" for row, status, text, _ in run.rows
                         if not status.startswith(("met", "measured"))]

    lines += failure_section(failures)
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings table from signoff's printed results.")
    parser.add_argument("--runs", type=Path, required=True, help="folder of CORNER/BENCH.log and CORNER/BENCH/")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the header")
    parser.add_argument("--commit", help="default: git describe of the working tree")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        runs = [read_run(args.runs, corner, bench) for corner in args.corners for bench in args.benches]
        text, failures = render(runs, row_figures(args.config), args.command, args.commit or commit(),
                                "scripts/crossings_table.py", drawn_cells(args.config))
    except (Unreadable, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    return write(args.out, text, failures, f"{len(runs)} runs, {len(failures)} failures")


if __name__ == "__main__":
    sys.exit(main())

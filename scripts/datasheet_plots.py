#!/usr/bin/env python3
import argparse
import csv
import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outphase_hold import spectrum  # noqa: E402
from outphase_hold.capture import find_capture, read_samples, split_captures  # noqa: E402
from outphase_hold.constants import CODE_MAX, CODE_MIN, FIN, PERIOD, SPECTRUM_COUNT  # noqa: E402
from outphase_hold.errors import OutphaseError  # noqa: E402
from outphase_hold.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = list(range(CODE_MIN, CODE_MAX + 1))
BAND_V = 1e-3  # settling band
HOLD_NS = 49.5  # end of the settling window after the CLK edge
ALIAS_MATCH_DB = 0.05  # rebuilt against printed alias spur
SKEW_MATCH_PS = 0.02  # table against printed trim figures
SETTLE_MATCH_NS = 0.1  # waveform against printed settle_ns
FIGURE_SIZE = (6, 3.5)
DPI = 100
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
POINT_FOLDER = re.compile(r"(?P<corner>[a-z_]+?)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?")

PICTURES = {
    "spectrum": "datasheet_spectrum.png",
    "trim": "datasheet_trim.png",
    "settling": "datasheet_settling.png",
    "model": "datasheet_alias_code.png",
}


class Unreadable(Exception):
    pass


# PRINTED FIGURES

def read_printed(path, names):
    """Figures printed as "name = number" in a bench's log, the last value of each."""
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match[1] in names:
            printed[match[1]] = match[2]

    figures = {}
    for name in names:
        if name not in printed:
            raise Unreadable(f"{path} has no {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise Unreadable(f"{path}: {name} is {printed[name]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise Unreadable(f"{path}: {name} is {printed[name]}")
    return figures


# SPECTRUM

@dataclass
class Spectrum:
    values: np.ndarray
    figures: spectrum.SpectrumFigures
    code: int


def read_spectrum(folder):
    """The mode-both record at the final code, rebuilt from the captures as the spectrum bench does."""
    printed = read_printed(folder / "command.log", ("final_code", "alias_spur_dbc"))
    code = printed["final_code"]
    if code != round(code) or not CODE_MIN <= code <= CODE_MAX:
        raise Unreadable(f"{folder / 'command.log'}: final_code {code} is not a code")
    code = int(code)

    captures = folder / "captures.csv"
    if not captures.is_file():
        raise Unreadable(f"{captures} is missing")
    capture = find_capture(split_captures(read_samples(captures)), "both", code)
    values = spectrum.record(capture, SPECTRUM_COUNT, first=True)
    figures = spectrum.analyze(values, spectrum.coherent_bin(FIN, 1 / PERIOD, SPECTRUM_COUNT))

    if abs(figures.alias_spur_dbc - printed["alias_spur_dbc"]) > ALIAS_MATCH_DB:
        raise Unreadable(f"{folder}: the rebuilt record gives an alias spur of {figures.alias_spur_dbc:.2f} dBc, "
                         f"the bench printed {printed['alias_spur_dbc']:.2f} dBc")
    return Spectrum(values, figures, code)


# TABLES

def parse_table(text, columns, origin):
    """Rows of numbers under a header that names exactly these columns."""
    if "," in text:
        rows = [[field.strip() for field in row] for row in csv.reader(io.StringIO(text))]
    else:
        rows = [line.split() for line in text.splitlines()]
    rows = [row for row in rows if any(row)]
    if not rows:
        raise Unreadable(f"{origin}: empty file")
    if tuple(rows[0]) != tuple(columns):
        raise Unreadable(f"{origin}: header {' '.join(rows[0])!r}, expected {' '.join(columns)!r}")

    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise Unreadable(f"{origin}: row {number}: {len(row)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise Unreadable(f"{origin}: row {number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise Unreadable(f"{origin}: row {number}: not finite")
        data.append(values)
    if not data:
        raise Unreadable(f"{origin}: no rows")
    return np.array(data)


def read_table(path, columns):
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    return parse_table(path.read_text(errors="replace"), columns, str(path))


def code_column(table, origin, every=False):
    codes = table[:, 0]
    if np.any(codes != np.round(codes)) or np.any((codes < CODE_MIN) | (codes > CODE_MAX)):
        raise Unreadable(f"{origin}: a code is not an integer from {CODE_MIN} to {CODE_MAX}")
    if every and list(codes.astype(int)) != CODES:
        raise Unreadable(f"{origin}: codes are not {CODE_MIN} to {CODE_MAX} in order")
    if len(set(codes)) != len(codes):
        raise Unreadable(f"{origin}: a code is repeated")
    return codes.astype(int)


def read_trim(folder):
    """Skew of path B against path A in ps at every code, checked against the figures the deck printed."""
    path = folder / "trim_skew.dat"
    table = read_table(path, ("code", "skew_ps"))
    codes, skew = code_column(table, path, every=True), table[:, 1]

    expected = {"skew_mid_ps": skew[16], "range_minus_ps": skew[16] - skew[0], "range_plus_ps": skew[31] - skew[16]}
    printed = read_printed(folder / "run.log", expected)
    for name, value in expected.items():
        if abs(printed[name] - value) > SKEW_MATCH_PS:
            raise Unreadable(f"{path} gives {name} {value:.2f}, the deck printed {printed[name]:.2f}")
    return codes, skew


def read_model(folder, transistors):
    """Model alias spur at every code and, where run, the transistors' at a few codes."""
    path = folder / "alias_vs_code.csv"
    table = read_table(path, ("code", "model_alias_dbc"))
    model = (code_column(table, path, every=True), table[:, 1])
    if not transistors:
        return model, None
    path = folder / "transistor_alias.csv"
    table = read_table(path, ("code", "transistor_alias_dbc"))
    return model, (code_column(table, path), table[:, 1])


# SETTLING

@dataclass
class Settling:
    label: str
    time_ns: np.ndarray
    output: np.ndarray
    clk: np.ndarray
    hold: np.ndarray
    final: float
    settle_ns: float


def settle_time(time_ns, output, band=BAND_V):
    """Final value and the last time after the CLK edge at which the output is outside the band."""
    final = float(output[-1])
    after = time_ns >= 0
    outside = after & (np.abs(output - final) > band)
    if not np.any(outside):
        raise Unreadable("the output never leaves the settling band after the CLK edge")
    return final, float(time_ns[np.flatnonzero(outside)[-1]])


def read_settling(folder, label):
    path = folder / "settling_wave.dat"
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    wave = read_wrdata(path)
    time_ns = wave.time * 1e9
    if time_ns[0] > 0 or time_ns[-1] < HOLD_NS - 0.1:
        raise Unreadable(f"{path}: covers {time_ns[0]:.1f} to {time_ns[-1]:.1f} ns, "
                         f"not 0 to {HOLD_NS} ns after the CLK edge")
    output = wave.column("vd")
    final, settle_ns = settle_time(time_ns, output)

    printed = read_printed(folder / "run.log", ("settle_ns",))
    if abs(printed["settle_ns"] - settle_ns) > SETTLE_MATCH_NS:
        raise Unreadable(f"{path} settles in {settle_ns:.2f} ns, the deck printed {printed['settle_ns']:.2f} ns")
    return Settling(label, time_ns, output, wave.column("clk"), wave.column("hold"), final, settle_ns)


def settling_points(bench, corner):
    """Run folders of one corner, at one or more temperatures."""
    if not bench.is_dir():
        raise Unreadable(f"{bench} is missing")
    points = []
    for folder in sorted(bench.iterdir()):
        match = POINT_FOLDER.fullmatch(folder.name)
        if folder.is_dir() and match and match["corner"] == corner:
            label = corner if match["temp"] is None else f"{corner}, {match['temp']} C"
            points.append((float(match["temp"] or 0), folder, label))
    if not points:
        raise Unreadable(f"{bench} holds no run at {corner}")
    return [read_settling(folder, label) for _, folder, label in sorted(points)]


# PICTURES

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {path}")


def plot_spectrum(data, path):
    plt = pyplot()
    powers = spectrum.bin_powers(data.values)
    with np.errstate(divide="ignore"):
        level = np.maximum(10 * np.log10(powers / powers[data.figures.fin_bin]), -160)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.stem(np.arange(len(level)), level, bottom=-160, basefmt=" ")
    alias = data.figures.alias_bin
    axes.plot(alias, level[alias], "o", color="tab:red", label=f"alias spur, bin {alias}")
    axes.annotate(f"{data.figures.alias_spur_dbc:.1f} dBc", (alias, level[alias]),
                  textcoords="offset points", xytext=(8, 6), color="tab:red")
    axes.set_xlabel("bin (fs/64)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160, 10)
    axes.set_title(f"tt, code {data.code}: SFDR {data.figures.sfdr_db:.1f} dB, SNDR {data.figures.sndr_db:.1f} dB")
    axes.legend(loc="upper left")
    save(figure, path)


def plot_trim(curves, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, (codes, skew_ps) in curves.items():
        axes.plot(codes, skew_ps, "o-", markersize=3, label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("code T[4:0]")
    axes.set_ylabel("skew of B against A (ps)")
    axes.set_xlim(CODE_MIN - 0.5, CODE_MAX + 0.5)
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, path)


def plot_settling(points, path):
    plt = pyplot()
    figure, (step, error) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    first = points[0]
    step.plot(first.time_ns, first.clk, color="grey", linewidth=0.8, label="CLK")
    step.plot(first.time_ns, first.hold, color="tab:green", linewidth=0.8, label="hold phase")
    for point in points:
        step.plot(point.time_ns, point.output, label=f"output, {point.label}")
        error.plot(point.time_ns, (point.output - point.final) * 1e3,
                   label=f"{point.label}: {point.settle_ns:.1f} ns")
    step.set_xlabel("time from CLK edge (ns)")
    step.set_ylabel("V")
    step.legend(fontsize="small")
    error.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="tab:orange", alpha=0.2)
    error.set_ylim(-5, 5)
    error.set_xlim(0, HOLD_NS)
    error.set_xlabel("time from CLK edge (ns)")
    error.set_ylabel("output error (mV)")
    error.legend(fontsize="small")
    save(figure, path)


def plot_alias_code(models, transistors, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, (codes, alias) in models.items():
        axes.plot(codes, alias, "-", label=f"model, {corner}")
    codes, alias = transistors
    axes.plot(codes, alias, "s", color="black", label="transistors, tt")
    axes.set_xlabel("code T[4:0]")
    axes.set_ylabel("alias spur (dBc)")
    axes.set_xlim(CODE_MIN - 0.5, CODE_MAX + 0.5)
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, path)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the folder of a signoff run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "outphase_hold",
                        help="folder holding spec/BENCH/CORNER")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--settling-corner", default="tt")
    parser.add_argument("--skip-model", action="store_true",
                        help="leave out the alias spur against code, for a run without the model bench")
    arguments = parser.parse_args(argv)
    spec = arguments.run / "spec"

    try:
        if not spec.is_dir():
            raise Unreadable(f"{spec} is missing")
        spectrum_data = read_spectrum(spec / "spectrum" / "tt")
        trim = {corner: read_trim(spec / "trim" / corner) for corner in CORNERS}
        settling = settling_points(spec / "settling", arguments.settling_corner)
        models = transistors = None
        if not arguments.skip_model:
            read = {corner: read_model(spec / "model" / corner, corner == "tt") for corner in CORNERS}
            models = {corner: model for corner, (model, _) in read.items()}
            transistors = read["tt"][1]
    except (Unreadable, OutphaseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_spectrum(spectrum_data, arguments.out / PICTURES["spectrum"])
    plot_trim(trim, arguments.out / PICTURES["trim"])
    plot_settling(settling, arguments.out / PICTURES["settling"])
    if arguments.skip_model:
        print(f"skipped: {PICTURES['model']}, the model's alias spur against code (--skip-model)", file=sys.stderr)
    else:
        plot_alias_code(models, transistors, arguments.out / PICTURES["model"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import os
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from outphase_hold import estimator, model, spectrum, waveform  # noqa: E402
from outphase_hold.capture import find_capture, split_captures  # noqa: E402
from outphase_hold.constants import (CODE_MAX, CODE_MID, CODE_MIN, FIN, PERIOD, PHASE_OFFSET, SLOT_OFFSET,  # noqa: E402
                                     SPECTRUM_COUNT)
from outphase_hold.errors import ModelError  # noqa: E402
from outphase_hold.procedure import fit_path, report_figures, skew  # noqa: E402
from outphase_hold.report import environment, print_figures, run  # noqa: E402
from whole_circuit import FATAL, FIRST_EDGE, both_schedule, prepare_sequencer, run_ngspice, simulate  # noqa: E402

BENCHES = ROOT / "benches"
EXTRACTED_FLIP = "* flip_switches, extracted by Magic"
EDGE_CENTRE = 0.25e-9  # s, mid-point of the source's 0.5 ns clock edge

# HOLD STIMULUS
# Edges count from the first rising CLK edge after reset. Each edge gets its own input, which the
# path sampling there tracks from 10 ns after the edge before. The held value still follows an
# input change by about 2e-3 of the step 40 ns later and 2e-4 90 ns later, the same on both paths,
# and a change during a hold moves that hold by up to 35 uV. So each level and each ramp's start
# is held for three edges before a sample is used, and the input stays put for one more edge.
SETTLE_EDGES = 6
LEVELS = (0.0, 0.5, -0.5, 1 / 3, -1 / 3)  # V differential, each for both paths
RAMPS = (1, 1, -1, -1)  # slope signs, in groups of five edges so that the ramping path alternates
SLOPE = 40e6  # V/s
RAMP_HALF = 6e-9  # s each side of the edge
INPUT_CHANGE = 10e-9  # s after the edge
INPUT_MOVE = 2e-9  # s
FIT_ORDER = 3
MAX_FIT_RESIDUAL = 50e-6  # V rms
COMPARISON_OFFSET = 4  # codes either side of the model's optimum
COMPARISON_CORNER = "tt"
COMPARE_VARIABLE = "MODEL_COMPARE"  # set to 1 to compare with the transistors at any corner
MAX_SKEW_DEPARTURE = 1e-12  # s, hold-path skew against the trim table without mismatch
MISMATCH_SWITCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def stimulus():
    """Input of each edge after reset: ('lead', volts), ('level', volts) or ('ramp', sign).

    Only 'level' and 'ramp' edges are used. The 'lead' edges let the input settle.
    """
    edges = [("lead", 0.0)] * SETTLE_EDGES
    for level in LEVELS:
        edges += [("lead", level)] * 2 + [("level", level)] * 2 + [("lead", level)]
    for sign in RAMPS:
        start = -sign * SLOPE * RAMP_HALF
        edges += [("lead", start)] * 3 + [("ramp", sign), ("lead", -start)]
    return edges


def edge_centre(index):
    return FIRST_EDGE + index * PERIOD + EDGE_CENTRE


def input_points(edges):
    """PWL points of the differential input, (time, volts)."""
    points = [(0.0, 0.0)]
    for index, (kind, value) in enumerate(edges):
        centre = edge_centre(index)
        change = edge_centre(index - 1) + INPUT_CHANGE
        if kind != "ramp":
            points += [(change, points[-1][1]), (change + INPUT_MOVE, value)]
        else:
            start = -value * SLOPE * RAMP_HALF
            points += [(change, points[-1][1]), (change + INPUT_MOVE, start),
                       (centre - RAMP_HALF, start), (centre + RAMP_HALF, -start)]
    return points


def pwl_text(points, side, vcm):
    return " ".join(f"{time * 1e9:.4f}n {vcm + side * volts / 2:.6f}" for time, volts in points)


# DECKS

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    status, minutes = run_ngspice(folder, deck.name, f"{name}.log")
    text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0 or FATAL.search(text):
        raise ModelError(f"{deck.name} failed (exit {status}), see {name}.log")
    print(f"{deck.name}: {minutes:.1f} CPU min", file=sys.stderr)
    return text


def filled(template, fields=None):
    fields = dict(fields or {}, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                  root=str(ROOT))
    return string.Template((BENCHES / template).read_text()).substitute(fields)


def plain_deck(name, title):
    """A bench's plain deck with the run's models and cells. It holds ngspice's own $ variables,
    so it is not a template.

    signoff renames the inner nets that a deck probes in a drawn cell only when it runs the deck
    itself, so the bench's own includes are written in, and probes into the flip switches
    (xflip.xs3ap.bt) take the extracted cell's flat names (xflip.xs3ap_bt) when the run's netlist
    holds that extraction.
    """
    lines = []
    for line in (BENCHES / name).read_text().splitlines():
        included = re.fullmatch(r"\.include \$ROOT/benches/(\S+)", line.strip())
        lines += (BENCHES / included[1]).read_text().splitlines() if included else [line]
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      *lines[1:], ""]).replace("$ROOT", str(ROOT))
    if EXTRACTED_FLIP in Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace"):
        text = re.sub(r"\bxflip\.(x\w+)\.(\w+)", r"xflip.\1_\2", text)
    return text


def echoed(text, names, origin):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{origin}: expected one '{name} = value' line, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"{origin}: {name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise ModelError(f"{origin}: {name} is not finite")
    return values


def clock_skews(folder):
    """Clock skew of B against A at every code, in ps, from the trim delay bench's own deck and its table.

    That deck runs the clock generator's front end and both delay cells alone, in a quarter of the
    trim deck's time. Its skew at code 16, its range and its largest and smallest steps agree with
    the trim deck's within 0.15 ps at the three corners.
    """
    run_deck(folder, "model_clock", plain_deck("trim_delay.sp", "model block: clock skew against code"))
    return read_skews(folder / "trim_skew.dat")


def read_skews(path):
    """A trim table: a header 'code skew_ps', then codes 0 to 31 in order."""
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows or rows[0] != ["code", "skew_ps"]:
        raise ModelError(f"{path} does not begin with the header code skew_ps")
    skews = {}
    for row in rows[1:]:
        try:
            code, value = float(row[0]), float(row[1])
        except (IndexError, ValueError):
            raise ModelError(f"{path}: unreadable row {' '.join(row)!r}") from None
        if len(row) != 2 or code != round(code) or int(code) in skews or not np.isfinite(value):
            raise ModelError(f"{path}: row {' '.join(row)!r} is repeated, not finite or not a code")
        skews[int(code)] = value
    if list(skews) != list(range(CODE_MIN, CODE_MAX + 1)):
        raise ModelError(f"{path}: skew of codes {', '.join(map(str, skews))}, expected {CODE_MIN} to {CODE_MAX}")
    return skews


def hold_samples(folder, vcm):
    """Held output of each edge after reset: rows of (edge index, path, volts)."""
    edges = stimulus()
    points = input_points(edges)
    stop = edge_centre(len(edges) - 1) + SLOT_OFFSET + 1e-9
    run_deck(folder, "model_hold", filled("model_hold.sp", {
        "inp": pwl_text(points, 1, vcm), "inn": pwl_text(points, -1, vcm),
        "stop": f"{stop * 1e9:.1f}n", "output": "model_hold.dat"}))
    record = waveform.read_wrdata(folder / "model_hold.dat")
    instants, _, threshold = waveform.clock_edges(record)
    if len(instants) < len(edges):
        raise ModelError(f"model_hold.dat holds {len(instants)} slots of {len(edges)}")
    instants = instants[:len(edges)]
    expected = np.array([edge_centre(index) for index in range(len(edges))])
    if np.max(np.abs(instants - expected)) > 1e-9:
        raise ModelError("the CLK edges after reset are not where the input stimulus expects them")
    value = (np.interp(instants + SLOT_OFFSET, record.time, record.column("outp"))
             - np.interp(instants + SLOT_OFFSET, record.time, record.column("outn")))
    path = np.where(np.interp(instants + PHASE_OFFSET, record.time, record.column("phase")) > threshold, "A", "B")
    return edges, path, value


def hold_parameters(edges, path, value):
    """Gain, offset, a2, a3 from the levels, and the sampling delay from the ramps, for each path."""
    results = {}
    parities = set()
    for name in ("A", "B"):
        rows = [index for index, (kind, _) in enumerate(edges) if kind == "level" and path[index] == name]
        levels = np.array([edges[index][1] for index in rows])
        if len(set(levels.round(9))) != len(LEVELS):
            raise ModelError(f"path {name} sampled {len(set(levels.round(9)))} of the {len(LEVELS)} levels")
        a0, a1, a2, a3 = np.polynomial.polynomial.polyfit(levels, value[rows], FIT_ORDER)
        fit = np.polynomial.polynomial.polyval(levels, [a0, a1, a2, a3])
        residual = float(np.sqrt(np.mean((value[rows] - fit) ** 2)))
        if residual > MAX_FIT_RESIDUAL:
            raise ModelError(f"path {name}: the cubic misses the held levels by {residual * 1e6:.1f} uV rms")

        ramps = {edges[index][1]: index for index, (kind, _) in enumerate(edges)
                 if kind == "ramp" and path[index] == name}
        if set(ramps) != {1, -1}:
            raise ModelError(f"path {name} did not sample one rising and one falling ramp")
        parities.update(index % 2 for index in ramps.values())
        # y(+u) - y(-u) = 2 a1 u + 2 a3 u^3, with u the input at the sampling instant
        half = (value[ramps[1]] - value[ramps[-1]]) / 2
        u = half / a1
        for _ in range(4):
            u = (half - a3 * u ** 3) / a1
        results[name] = {"gain": float(a1), "offset_v": float(a0), "a2_per_v": float(a2), "a3_per_v2": float(a3),
                         "delay_ps": float(u / SLOPE * 1e12), "fit_residual_uv": residual * 1e6}
    a_rows = [index for index in range(len(edges)) if path[index] == "A"]
    if len(parities) != 2 or len({index % 2 for index in a_rows}) != 1:
        raise ModelError("paths A and B do not alternate from edge to edge")
    return results, a_rows[0] % 2


def capacitances(folder):
    text = run_deck(folder, "model_cap", filled("model_cap.sp"))
    values = echoed(text, [f"capacitance_{side}_pf" for side in ("ap", "an", "bp", "bn")] + ["top_plate_v"],
                    "model_cap.log")
    if not 0 < values["top_plate_v"] < float(os.environ["SIGNOFF_VDD"]):
        raise ModelError(f"model_cap.log: the top plates sit at {values['top_plate_v']} V, outside the supply")
    return values


def hold_noise(folder):
    """Output noise of the hold configuration from the noise bench's own deck, in V rms."""
    text = run_deck(folder, "model_noise", plain_deck("noise.sp", "model block: output noise in hold"))
    return echoed(text, ["hold_uvrms"], "model_noise.log")["hold_uvrms"] * 1e-6


# TRANSISTORS AGAINST THE MODEL

def transistor_reading(folder, code):
    """Alias spur, skew of B against A and path gain error of the whole circuit in mode both at one code."""
    table = simulate(folder, f"model_both_code{code}", *both_schedule(code))
    capture = find_capture(split_captures(table), "both", code)
    values = spectrum.record(capture, SPECTRUM_COUNT, first=True)
    alias = spectrum.analyze(values, spectrum.coherent_bin(FIN, 1 / PERIOD, SPECTRUM_COUNT)).alias_spur_dbc
    name = f"mode-both capture at code {code}"
    fit_a, fit_b = (fit_path(capture, path, name=name) for path in ("A", "B"))
    first = capture.select(np.arange(len(capture)) < SPECTRUM_COUNT)
    decision = estimator.periodic_decision(estimator.quantise(first.value), first.path == "A", code)
    return alias, skew(fit_a, fit_b), fit_b.amplitude / fit_a.amplitude - 1, decision


def compare(folder, fitted, optimum):
    """Rows of (code, transistor alias, model alias, transistor skew, model skew, transistor gain error)."""
    codes = [optimum - COMPARISON_OFFSET, optimum + COMPARISON_OFFSET]
    outside = [code for code in codes if not CODE_MIN <= code <= CODE_MAX]
    if outside:
        raise ModelError(f"code {outside[0]} is outside {CODE_MIN}..{CODE_MAX}, so the model can't be compared there")
    prepare_sequencer(folder)
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        measured = list(pool.map(lambda code: transistor_reading(folder, code), codes))
    rows = []
    for code, (alias, skew_seconds, gain_error, decision) in zip(codes, measured):
        rows.append((code, alias, model.alias_spur(fitted, code), skew_seconds * 1e12, fitted.skew(code) * 1e12,
                     gain_error, decision))
    (folder / "transistor_alias.csv").write_text(
        "code,transistor_alias_dbc\n" + "".join(f"{row[0]},{row[1]:.3f}\n" for row in rows))
    (folder / "transistor_skew.csv").write_text(
        "code,transistor_skew_ps,model_skew_ps,transistor_gain_error\n"
        + "".join(f"{row[0]},{row[3]:.3f},{row[4]:.3f},{row[5]:.4g}\n" for row in rows))
    return rows


def wrong_votes(rows, optimum):
    """Estimator votes that would not move the code toward the optimum: +1 above it, -1 below."""
    return sum(row[6].vote != (1 if row[0] > optimum else -1) for row in rows)


def alias_error(rows):
    """Larger absolute difference of the alias spur between transistors and model, in dB."""
    return max(abs(row[1] - row[2]) for row in rows)


def skew_error(rows):
    """Larger absolute difference of the skew between transistors and model, in ps."""
    return max(abs(row[3] - row[4]) for row in rows)


def comparison_wanted(corner):
    """The whole-circuit comparison runs at tt, and at any corner when MODEL_COMPARE is 1."""
    setting = os.environ.get(COMPARE_VARIABLE, "").strip()
    if setting not in ("", "0", "1"):
        raise ModelError(f"{COMPARE_VARIABLE} is {setting!r}, expected 0 or 1")
    return corner == COMPARISON_CORNER or setting == "1"


def has_mismatch(header, seed):
    """Whether the kit's mismatch is on, from the header's MC_MM_SWITCH, which must agree with the seed."""
    found = MISMATCH_SWITCH.findall(header)
    if len(found) != 1:
        raise ModelError(f"the header sets MC_MM_SWITCH {len(found)} times, expected once")
    if found[0] not in ("0", "1"):
        raise ModelError(f"the header sets MC_MM_SWITCH to {found[0]!r}, expected 0 or 1")
    switch = found[0] == "1"
    seed = seed.strip()
    if seed not in ("", "0") and not seed.isdigit():
        raise ModelError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    if switch != (seed not in ("", "0")):
        raise ModelError(f"SIGNOFF_SEED is {seed!r} while the header turns mismatch {'on' if switch else 'off'}")
    return switch


def trim_steps(skews):
    """Largest and smallest step between neighbouring codes of the skew table, in ps."""
    steps = [skews[code] - skews[code - 1] for code in range(CODE_MIN + 1, CODE_MAX + 1)]
    return max(steps), min(steps)


# MAIN

def main():
    def body():
        folder, corner, vcm, *_ = environment("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VCM", "SIGNOFF_HEADER",
                                              "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        folder, vcm = Path(folder), float(vcm)
        seed = os.environ.get("SIGNOFF_SEED", "")
        print(f"corner {corner}, seed '{seed}'", file=sys.stderr)
        mismatch = has_mismatch(Path(os.environ["SIGNOFF_HEADER"]).read_text(errors="replace"), seed)
        compared = comparison_wanted(corner) and not mismatch
        # The block decks are independent, so they run side by side and the hold deck sets the time
        with ThreadPoolExecutor(max_workers=4) as pool:
            jobs = [pool.submit(capacitances, folder), pool.submit(hold_noise, folder),
                    pool.submit(hold_samples, folder, vcm), pool.submit(clock_skews, folder)]
            capacitance, noise, (edges, path, value), skews = [job.result() for job in jobs]
        paths, a_parity = hold_parameters(edges, path, value)
        for name in ("A", "B"):
            sides = [capacitance[f"capacitance_{name.lower()}{side}_pf"] for side in ("p", "n")]
            paths[name]["capacitance_pf"] = 2 / (1 / sides[0] + 1 / sides[1])

        parameters = {"corner": corner, "seed": seed, "mismatch": mismatch,
                      "temperature_c": float(os.environ["SIGNOFF_TEMP"]), "a_parity": a_parity,
                      "hold_noise_v": noise, "clock_skew_ps": {str(code): skews[code] for code in sorted(skews)},
                      "path_a": paths["A"], "path_b": paths["B"]}
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

        # Without mismatch the paths are mirrors, so the hold block must see the clock skew alone
        hold_skew = paths["B"]["delay_ps"] - paths["A"]["delay_ps"]
        departure = hold_skew - skews[CODE_MID]
        if not mismatch and abs(departure) > MAX_SKEW_DEPARTURE * 1e12:
            raise ModelError(f"without mismatch the hold block reads {hold_skew:.2f} ps of skew at code {CODE_MID}, "
                             f"{departure:+.2f} ps off the trim table's {skews[CODE_MID]:.2f} ps")
        fitted = model.from_parameters(parameters)

        report = model.trim(fitted)
        figures = model.spectrum(fitted, report.final_code)
        table = [(code, model.alias_spur(fitted, code)) for code in range(CODE_MIN, CODE_MAX + 1)]
        (folder / "alias_vs_code.csv").write_text(
            "code,model_alias_dbc\n" + "".join(f"{code},{value:.3f}\n" for code, value in table))
        step_max, step_min = trim_steps(skews)

        lines = [("gain_a", paths["A"]["gain"]), ("gain_b", paths["B"]["gain"]),
                 ("path_gain_error", paths["B"]["gain"] / paths["A"]["gain"] - 1),
                 ("hold_offset_a_mv", paths["A"]["offset_v"] * 1e3), ("hold_offset_b_mv", paths["B"]["offset_v"] * 1e3),
                 ("a3_a_per_v2", paths["A"]["a3_per_v2"]), ("a3_b_per_v2", paths["B"]["a3_per_v2"]),
                 ("fit_residual_a_uv", paths["A"]["fit_residual_uv"]),
                 ("fit_residual_b_uv", paths["B"]["fit_residual_uv"]),
                 ("delay_a_ps", paths["A"]["delay_ps"]), ("delay_b_ps", paths["B"]["delay_ps"]),
                 ("skew_code16_ps", fitted.skew(16) * 1e12), ("skew_table_code16_ps", skews[CODE_MID]),
                 ("skew_departure_ps", departure),
                 ("trim_step_mean_ps", (skews[CODE_MAX] - skews[CODE_MIN]) / (CODE_MAX - CODE_MIN)),
                 ("trim_step_max_ps", step_max), ("trim_step_min_ps", step_min),
                 ("capacitance_a_pf", paths["A"]["capacitance_pf"]),
                 ("capacitance_b_pf", paths["B"]["capacitance_pf"]), ("top_plate_v", capacitance["top_plate_v"]),
                 ("hold_noise_uvrms", noise * 1e6), ("sample_noise_uvrms", fitted.noise("A") * 1e6)]
        lines += report_figures(report)
        lines += [("alias_spur_dbc", figures.alias_spur_dbc), ("sfdr_db", figures.sfdr_db),
                  ("sndr_db", figures.sndr_db)]

        if compared:
            rows = compare(folder, fitted, report.final_code)
            for code, transistor_alias, model_alias, transistor_skew, model_skew, gain_error, decision in rows:
                lines += [(f"transistor_alias_code{code}_dbc", transistor_alias),
                          (f"model_alias_code{code}_dbc", model_alias),
                          (f"transistor_skew_code{code}_ps", transistor_skew),
                          (f"model_skew_code{code}_ps", model_skew),
                          (f"transistor_gain_error_code{code}", gain_error),
                          (f"estimator_balance_code{code}_ppm", 1e6 * decision.balance / decision.activity),
                          (f"estimator_vote_code{code}", decision.vote)]
            lines += [("alias_error_db", alias_error(rows)), ("skew_error_ps", skew_error(rows)),
                      ("estimator_wrong_votes", wrong_votes(rows, report.final_code))]
        print_figures(lines)
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

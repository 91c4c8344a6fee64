#!/usr/bin/env python3
import argparse
import math
import multiprocessing
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outphase_hold import estimator, model  # noqa: E402
from outphase_hold.constants import CODE_MAX, CODE_MIN, PERIOD  # noqa: E402
from outphase_hold.errors import OutphaseError  # noqa: E402
from records import Unreadable, cell, commit, failure_section, write  # noqa: E402

CODES = range(CODE_MIN, CODE_MAX + 1)
PEAK = estimator.FULL_SCALE / 2  # V, a 0 dBFS sine
SEED = 1
LEVEL_DBFS = -1.0  # near full scale, clear of the converter's clipping

CONVERGENCE_STARTS = (0, 8, 24, 31)
CONVERGENCE_MEGAHERTZ = (2.0123, 9.0123)
CONVERGENCE_BLOCKS = 48
TAIL_BLOCKS = 10

ACCURACY_LEVELS = (-40, -30, -20, -12, -6, 0)  # dBFS
ACCURACY_MEGAHERTZ = (1.0123, 3.0123, 5.0123, 7.0123, 9.0123, 9.7123)
NOISE_LEVELS = (-10, -20)  # dBFS rms
NOISE_BAND = (1e6, 9e6)  # Hz
NOISE_TONES = 256
ACCURACY_OFFSET = 6  # codes either side of the best
ACCURACY_BLOCKS = 24

MISMATCH_STARTS = (8, 24)
MISMATCH_BLOCKS = 32

RAMP_BLOCKS_PER_10C = 10
RAMP_SETTLE_BLOCKS = 20
RAMP_STEP_C = 5
RAMP_MEGAHERTZ = (2.0123, 9.0123)

LIMIT_BLOCKS = 30
PARTS_MEGAHERTZ = (3.0123, 8.0123, 9.0123)
MECHANISMS = [
    "- The two mean square steps differ by 2 A^2 sin(2 pi fin T) sin(2 pi fin skew) for a sine of peak A, so the "
    "difference changes sign above fs/2 and the loop moves away from zero skew in the second Nyquist zone.",
    "- Near fs/2 the same factor sin(2 pi fin T) goes to zero while the activity is largest, so the dead zone "
    "(15 ppm of the activity) spans more skew. At any frequency the noise spreads the parts by a share that grows "
    "as the input falls, so a small input holds the code further from zero skew.",
    "- A coherent sine at fs/4 gives each pair type only two phases, and two tones mirrored about fs/4 give a "
    "product term that alternates from pair to pair. Both add a balance that looks like skew.",
    "- A random input spreads the parts, so the spread test holds the code. The loop then can't follow a drift.",
    "- Every pair's square carries a term at twice the input frequency. A part sums it to a residue that depends on "
    "how fast the term turns from one couple of pairs to the next, so a sine close to fs/4 leaves the parts unequal "
    "and the spread test holds the code where it is.",
    "- A balance above 0.78 % of the activity is beyond any skew of the trim range and holds the code. It stops a "
    "tone at fs/4, strong mirrored tones and levels held for an even number of samples from running the code to a "
    "rail.",
]


# MEASUREMENT

def level_volts(dbfs):
    """Peak of a sine at dbfs, or rms of a noise at dbfs rms, against the 1 Vpp full scale."""
    return PEAK * 10 ** (dbfs / 20)


def milliseconds(samples):
    return samples * PERIOD * 1e3


def best_code(fitted):
    """Code of least |skew|, the lower one on a tie."""
    return min(CODES, key=lambda code: (abs(fitted.skew(code)), code))


def code_at(trace, sample):
    """Code in force at a sample: the last decision made before it takes effect on it."""
    code = trace.start_code
    for decision in trace.decisions:
        if decision.sample >= sample:
            break
        code = decision.code
    return code


def settled_sample(trace, low, high):
    """Samples after which the code stays within low..high to the end of the run, or None."""
    codes = trace.codes
    if not low <= codes[-1] <= high:
        return None
    for index in range(len(codes) - 1, 0, -1):
        if not low <= codes[index - 1] <= high:
            return trace.decisions[index - 1].sample + 1
    return 0


def outcome(trace):
    codes = trace.codes
    if codes[-1] in (CODE_MIN, CODE_MAX) and codes[-1] != trace.start_code:
        return f"ran to the rail at {codes[-1]}"
    if set(codes) == {trace.start_code}:
        return f"held at {trace.start_code}"
    return f"ended at {codes[-1]}, last {TAIL_BLOCKS} blocks within {min(codes[-TAIL_BLOCKS:])}..{max(codes[-TAIL_BLOCKS:])}"


def run_loop(fitted, signal, code, blocks, seed=SEED, first_index=0):
    model_at = fitted if callable(fitted) else (lambda index: fitted)
    return estimator.closed_loop(model_at, signal, code, blocks, np.random.default_rng(seed), first_index)


# The loops of a record are independent, so they run in forked workers, which inherit the
# task list with its signal functions; only the traces travel back.
JOBS = 1
_tasks = []


def _run_task(index):
    return run_loop(*_tasks[index])


def run_loops(tasks):
    """Traces of run_loop(*task) for every task, in order."""
    global _tasks
    _tasks = list(tasks)
    if JOBS <= 1 or len(_tasks) <= 1:
        return [run_loop(*task) for task in _tasks]
    with multiprocessing.get_context("fork").Pool(min(JOBS, len(_tasks))) as pool:
        return pool.map(_run_task, range(len(_tasks)), chunksize=1)


# PARAMETERS

def parameter_file(run, folder):
    return Path(run) / "spec" / "model" / folder / "model_parameters.json"


def read_model(run, folder):
    source = parameter_file(run, folder)
    if not source.is_file():
        raise Unreadable(f"{source} is missing")
    try:
        return model.read_parameters(source)
    except OutphaseError as error:
        raise Unreadable(f"{source}: {error}") from None


def model_or_failure(run, folder, failures):
    """The model of one run folder, or None with the reason added to failures."""
    try:
        return read_model(run, folder)
    except Unreadable as error:
        failures.append(str(error))
        return None


def blend(first, second, weight):
    """Model a fraction weight of the way from first to second, every parameter linear."""
    if first.a_parity != second.a_parity:
        raise Unreadable("the models disagree on path A's CLK parity")

    def mix(one, other):
        return one + weight * (other - one)

    def path(one, other):
        return model.PathModel(**{item.name: mix(getattr(one, item.name), getattr(other, item.name))
                                  for item in fields(model.PathModel)})

    return replace(first, path_a=path(first.path_a, second.path_a), path_b=path(first.path_b, second.path_b),
                   clock_skew=tuple(mix(one, other) for one, other in zip(first.clock_skew, second.clock_skew)),
                   hold_noise=mix(first.hold_noise, second.hold_noise),
                   temperature=mix(first.temperature, second.temperature))


@dataclass(frozen=True)
class Ramp:
    models: tuple  # sorted by temperature, at least two

    @classmethod
    def build(cls, models):
        ordered = tuple(sorted(models, key=lambda fitted: fitted.temperature))
        if len(ordered) < 2:
            raise Unreadable("a temperature ramp needs models at two temperatures at least")
        kelvins = [fitted.temperature for fitted in ordered]
        if len(set(kelvins)) != len(kelvins):
            raise Unreadable("two models at one temperature")
        return cls(ordered)

    @property
    def span(self):
        return (celsius(self.models[0]), celsius(self.models[-1]))

    def at(self, degrees):
        low, high = self.span
        if not low <= degrees <= high:
            raise Unreadable(f"{degrees} C is outside the models' {low} to {high} C")
        kelvin = degrees + 273.15
        for first, second in zip(self.models, self.models[1:]):
            if kelvin <= second.temperature:
                return blend(first, second, (kelvin - first.temperature) / (second.temperature - first.temperature))
        return self.models[-1]


def celsius(fitted):
    return round(fitted.temperature - 273.15, 6)


# RECORD TEXT

def heading(title, arguments, what):
    return [f"# {title}", "",
            f"This file is generated by `{arguments.command}` with scripts/estimator_records.py, on commit {commit()}. "
            f"{what} Every figure comes from the error model driven by the skew estimator's bit-exact reference, "
            "not from a transistor simulation. The model's parameters come from the model bench's block simulations "
            f"({arguments.origin}, read from {arguments.run}).", ""]


def code_table_head(columns):
    return ["| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]


def skew_ps(fitted, code):
    return f"{fitted.skew(code) * 1e12:.2f}"


def samples_text(samples):
    return ("never", "never") if samples is None else (str(samples), f"{milliseconds(samples):.1f}")


# CONVERGENCE

def convergence(arguments):
    failures = []
    lines = heading("Skew estimator convergence", arguments,
                    f"The loop starts from codes {', '.join(map(str, CONVERGENCE_STARTS[:-1]))} and {CONVERGENCE_STARTS[-1]} with a sine at "
                    f"{LEVEL_DBFS:.0f} dBFS and runs {CONVERGENCE_BLOCKS} blocks of {estimator.PRODUCT.pairs} pairs "
                    f"({milliseconds(CONVERGENCE_BLOCKS * estimator.PRODUCT.pairs):.0f} ms) with the model's kT/C and "
                    f"hold noise at seed {SEED}.")
    models = {}
    for corner in arguments.corners:
        try:
            models[corner] = read_model(arguments.run, corner)
        except Unreadable as error:
            failures.append(f"{corner}: {error}")

    lines += ["## Codes of the model", "",
              "The production-test code is the one that the production-test procedure chooses on the model's own "
              "captures. The best code is the one of least skew.", ""]
    lines += code_table_head(["Corner", "Production-test code", "Skew there (ps)", "Best code", "Skew there (ps)"])
    targets = {}
    for corner, fitted in models.items():
        trimmed = model.trim(fitted).final_code
        best = best_code(fitted)
        targets[corner] = (trimmed, best)
        lines.append(f"| {corner} | {trimmed} | {skew_ps(fitted, trimmed)} | {best} | {skew_ps(fitted, best)} |")

    lines += ["", "## Convergence", "",
              "Settling is the time after which the code stays within one code of the best to the end of the run. "
              f"The last column gives the codes of the last {TAIL_BLOCKS} blocks.", ""]
    lines += code_table_head(["Corner", "fin (MHz)", "Start", "To the production-test code (samples)", "(ms)",
                              "To the best code (samples)", "(ms)", "Settled (samples)", "(ms)", "Final code",
                              "Last codes"])
    cases = [(corner, megahertz, start) for corner in models for megahertz in CONVERGENCE_MEGAHERTZ
             for start in CONVERGENCE_STARTS]
    traces = run_loops([(models[corner], estimator.sine(level_volts(LEVEL_DBFS), megahertz * 1e6), start,
                         CONVERGENCE_BLOCKS) for corner, megahertz, start in cases])
    for (corner, megahertz, start), trace in zip(cases, traces):
        trimmed, best = targets[corner]
        reached = samples_text(trace.first_sample_at(trimmed))
        found = samples_text(trace.first_sample_at(best))
        settled = samples_text(settled_sample(trace, best - 1, best + 1))
        tail = trace.codes[-TAIL_BLOCKS:]
        lines.append(f"| {corner} | {megahertz} | {start} | {' | '.join(reached + found + settled)} "
                     f"| {trace.codes[-1]} | {min(tail)} to {max(tail)} |")
        if abs(trace.codes[-1] - best) > 1:
            failures.append(f"{corner}, {megahertz} MHz from code {start}: ended at {trace.codes[-1]}, "
                            f"more than one code from the best code {best}")
    lines += failure_section(failures, "Every run ended within one code of the model's best code.")
    return write(Path(arguments.out), "\n".join(lines) + "\n", failures,
                 f"{len(models)} corners, {len(failures)} failures")


# ACCURACY AGAINST INPUT

def accuracy_starts(best):
    """The best code less ACCURACY_OFFSET, plus it, and the best code, within the range."""
    return [min(max(start, CODE_MIN), CODE_MAX) for start in (best - ACCURACY_OFFSET, best + ACCURACY_OFFSET, best)]


def final_errors(traces, best, failures, label):
    """Final code less the best code of the runs from accuracy_starts(best)."""
    errors = []
    for start, trace in zip(accuracy_starts(best), traces):
        error = trace.codes[-1] - best
        errors.append(error)
        if abs(error) > max(abs(start - best), 1):
            failures.append(f"{label} from code {start}: ended at {trace.codes[-1]}, further from the best code "
                            f"{best} than it started")
    return errors


def errors_text(errors):
    return " / ".join(f"{error:+d}" for error in errors)


def within_one(errors):
    return sum(abs(error) <= 1 for error in errors)


def accuracy(arguments):
    failures = []
    fitted = model_or_failure(arguments.run, arguments.corner, failures)

    lines = heading(f"Skew estimator accuracy at {arguments.corner}", arguments,
                    f"Each cell gives the final code less the model's best code after {ACCURACY_BLOCKS} blocks of "
                    f"{estimator.PRODUCT.pairs} pairs ({milliseconds(ACCURACY_BLOCKS * estimator.PRODUCT.pairs):.0f} ms), "
                    f"for starts at the best code less {ACCURACY_OFFSET}, the best code plus {ACCURACY_OFFSET} and the "
                    f"best code, in that order, with the model's kT/C and hold noise at seed {SEED}.")
    if fitted is not None:
        best = best_code(fitted)
        lines += [f"The best code is {best} ({skew_ps(fitted, best)} ps). A cell of -6 or +6 in the first two "
                  "places means that the loop held where it started.", "", "## Sine", ""]
        lines += code_table_head(["Level (dBFS)"] + [f"{megahertz} MHz" for megahertz in ACCURACY_MEGAHERTZ])
        summary = []
        low, high = NOISE_BAND
        inputs = [(level, megahertz, estimator.sine(level_volts(level), megahertz * 1e6))
                  for level in ACCURACY_LEVELS for megahertz in ACCURACY_MEGAHERTZ]
        inputs += [(level, None, estimator.band_noise(level_volts(level), low, high, NOISE_TONES)) for level in NOISE_LEVELS]
        starts = accuracy_starts(best)
        traces = run_loops([(fitted, signal, start, ACCURACY_BLOCKS) for _, _, signal in inputs for start in starts])
        found = {(level, megahertz): traces[index * len(starts):(index + 1) * len(starts)]
                 for index, (level, megahertz, _) in enumerate(inputs)}
        for level in ACCURACY_LEVELS:
            row = [final_errors(found[(level, megahertz)], best, failures, f"{level} dBFS at {megahertz} MHz")
                   for megahertz in ACCURACY_MEGAHERTZ]
            lines.append(f"| {level} | " + " | ".join(errors_text(errors) for errors in row) + " |")
            offset_starts = [error for errors in row for error in errors[:2]]
            summary.append((level, within_one(offset_starts), len(offset_starts),
                            max(abs(error) for error in offset_starts), within_one([errors[2] for errors in row])))

        lines += ["", "## Summary of the sine runs", ""]
        lines += code_table_head(["Level (dBFS)", f"Runs from {ACCURACY_OFFSET} codes either side ending within one code",
                                  "Largest final code error (codes)", "Runs from the best code staying within one code"])
        for level, near, count, largest, kept in summary:
            lines.append(f"| {level} | {near} of {count} | {largest} | {kept} of {len(ACCURACY_MEGAHERTZ)} |")

        lines += ["", "## Band-limited noise", "",
                  f"The noise is {NOISE_TONES} equal tones at random frequencies and phases "
                  f"from {low / 1e6:.0f} to {high / 1e6:.0f} MHz, seed 1.", ""]
        lines += code_table_head(["Level (dBFS rms)", "Final code less the best code"])
        for level in NOISE_LEVELS:
            errors = final_errors(found[(level, None)], best, failures, f"noise at {level} dBFS rms")
            lines.append(f"| {level} | {errors_text(errors)} |")

    lines += failure_section(failures, "No run ended further from the best code than it started, and none that "
                                       "started on the best code ended more than one code from it.")
    return write(Path(arguments.out), "\n".join(lines) + "\n", failures, f"{len(failures)} failures")


# MISMATCH SAMPLES

def mismatch(arguments):
    failures = []
    lines = heading("Skew estimator over mismatch samples at tt", arguments,
                    f"Each sample's model comes from the model bench at tt with the kit's mismatch "
                    f"({arguments.samples} samples). The loop starts from codes "
                    f"{' and '.join(map(str, MISMATCH_STARTS))} with a sine at {LEVEL_DBFS:.0f} dBFS and runs "
                    f"{MISMATCH_BLOCKS} blocks.")
    columns = ["Sample", "Best code", "Skew there (ps)", "Production-test code", "Skew there (ps)"]
    columns += [f"From {start} at {megahertz} MHz" for megahertz in CONVERGENCE_MEGAHERTZ for start in MISMATCH_STARTS]
    lines += ["The estimator columns give the final code and, in parentheses, the skew there in ps.", ""]
    lines += code_table_head(columns)
    results = {}  # column -> [(final less best, |skew| at final (s), final equals the production-test code)]
    fitted_samples = {}
    for sample in range(1, arguments.samples + 1):
        try:
            fitted_samples[sample] = read_model(arguments.run, f"tt_sample_{sample}")
        except Unreadable as error:
            failures.append(f"sample {sample}: {error}")
    runs = [(megahertz, start) for megahertz in CONVERGENCE_MEGAHERTZ for start in MISMATCH_STARTS]
    cases = [(sample, megahertz, start) for sample in fitted_samples for megahertz, start in runs]
    traces = run_loops([(fitted_samples[sample], estimator.sine(level_volts(LEVEL_DBFS), megahertz * 1e6), start,
                         MISMATCH_BLOCKS) for sample, megahertz, start in cases])
    finals = {case: trace.codes[-1] for case, trace in zip(cases, traces)}
    for sample in range(1, arguments.samples + 1):
        fitted = fitted_samples.get(sample)
        if fitted is None:
            lines.append(f"| {sample} | not read |" + " |" * (len(columns) - 2))
            continue
        best = best_code(fitted)
        trimmed = model.trim(fitted).final_code
        row = [str(sample), str(best), skew_ps(fitted, best), str(trimmed), skew_ps(fitted, trimmed)]
        results.setdefault("Production-test procedure", []).append((trimmed - best, abs(fitted.skew(trimmed)), True))
        for megahertz in CONVERGENCE_MEGAHERTZ:
            for start in MISMATCH_STARTS:
                final = finals[(sample, megahertz, start)]
                row.append(f"{final} ({skew_ps(fitted, final)})")
                results.setdefault(f"Estimator from {start} at {megahertz} MHz", []).append(
                    (final - best, abs(fitted.skew(final)), final == trimmed))
                if abs(final - best) > 1:
                    failures.append(f"sample {sample}, {megahertz} MHz from code {start}: ended at {final}, more "
                                    f"than one code from the best code {best}")
        lines.append("| " + " | ".join(row) + " |")

    if results:
        lines += ["", "## Summary", ""]
        lines += code_table_head(["Code from", "Samples", "On the best code", "Within one code", "Mean code error",
                                  "On the production-test code", "Largest skew (ps)"])
        for name, entries in results.items():
            errors = [error for error, _, _ in entries]
            lines.append(f"| {name} | {len(entries)} | {sum(error == 0 for error in errors)} | {within_one(errors)} "
                         f"| {sum(errors) / len(errors):+.2f} | {sum(same for _, _, same in entries)} "
                         f"| {max(skew for _, skew, _ in entries) * 1e12:.2f} |")
    else:
        failures.append(f"no sample could be read (the signoff log ends with: {last_line(arguments.log)})")
    lines += failure_section(failures, "Every sample was read, and every run ended within one code of the best.")
    return write(Path(arguments.out), "\n".join(lines) + "\n", failures,
                 f"{len(results.get('Production-test procedure', []))} samples, {len(failures)} failures")


def last_line(path):
    path = Path(path) if path else None
    if path is None or not path.is_file():
        return f"{path} is missing"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else f"{path} is empty"


# TEMPERATURE RAMP

def ramp_samples(start_c, end_c, pairs=estimator.PRODUCT.pairs):
    return abs(end_c - start_c) / 10 * RAMP_BLOCKS_PER_10C * pairs


def ramp_degrees(start_c, end_c, index, pairs=estimator.PRODUCT.pairs):
    """Temperature at CLK index of a ramp at RAMP_BLOCKS_PER_10C that then stays at end_c."""
    return start_c + (end_c - start_c) * min(index / ramp_samples(start_c, end_c, pairs), 1.0)


def ramp_task(ramp, signal, start_c, end_c):
    """run_loop's arguments for a ramp from start_c to end_c, starting on the best code there."""
    blocks = math.ceil(abs(end_c - start_c) / 10 * RAMP_BLOCKS_PER_10C) + RAMP_SETTLE_BLOCKS
    start_code = best_code(ramp.at(start_c))
    return (lambda index: ramp.at(ramp_degrees(start_c, end_c, index)), signal, start_code, blocks)


def ramp_table(ramp, label, failures):
    """Loop code as the ramp passes each point, up and down at each frequency, against the best code."""
    low, high = ramp.span
    points = sorted({point for point in range(math.ceil(low), math.floor(high) + 1) if point % RAMP_STEP_C == 0}
                    | {low, high})
    runs = [(megahertz, start_c, end_c) for megahertz in RAMP_MEGAHERTZ for start_c, end_c in ((low, high), (high, low))]
    columns = {}
    traces = run_loops([ramp_task(ramp, estimator.sine(level_volts(LEVEL_DBFS), megahertz * 1e6), start_c, end_c)
                        for megahertz, start_c, end_c in runs])
    for (megahertz, start_c, end_c), trace in zip(runs, traces):
        length = ramp_samples(start_c, end_c)
        codes = {point: code_at(trace, round(abs(point - start_c) / abs(end_c - start_c) * length)) for point in points}
        columns[(megahertz, start_c)] = (codes, trace.codes[-1])

    lines = code_table_head(["Temperature (C)", "Best code", "Skew there (ps)"]
                            + [f"{megahertz} MHz, {'up' if start_c == low else 'down'}" for megahertz, start_c, _ in runs])
    largest = 0.0
    for point in points:
        fitted = ramp.at(point)
        best = best_code(fitted)
        row = [f"{point:g}", str(best), skew_ps(fitted, best)]
        for megahertz, start_c, _ in runs:
            code = columns[(megahertz, start_c)][0][point]
            largest = max(largest, abs(fitted.skew(code)))
            row.append(f"{code} ({skew_ps(fitted, code)})")
            if abs(code - best) > 1:
                failures.append(f"{label}, {megahertz} MHz, ramp from {start_c:g} C: code {code} at {point:g} C, more "
                                f"than one code from the best code {best}")
        lines.append("| " + " | ".join(row) + " |")

    row = ["settled", "", ""]
    for megahertz, start_c, end_c in runs:
        fitted = ramp.at(end_c)
        final, best = columns[(megahertz, start_c)][1], best_code(fitted)
        row.append(f"{final} ({skew_ps(fitted, final)})")
        if abs(final - best) > 1:
            failures.append(f"{label}, {megahertz} MHz, ramp from {start_c:g} C: settled on {final}, more than one code "
                            f"from the best code {best} at {end_c:g} C")
    lines.append("| " + " | ".join(row) + " |")
    return lines + ["", f"The largest |skew| at the loop's code on these points was {largest * 1e12:.2f} ps."]


def temperature(arguments):
    failures = []
    lines = heading("Skew estimator over a temperature ramp at tt", arguments,
                    "The model's parameters (skew table, delays, gains, offsets, nonlinearity, capacitance and hold "
                    "noise) are interpolated linearly in temperature between the bench's temperatures (process tt, "
                    f"1.8 V), and the temperature moves by 10 C every {RAMP_BLOCKS_PER_10C} blocks "
                    f"({milliseconds(RAMP_BLOCKS_PER_10C * estimator.PRODUCT.pairs):.0f} ms), up from the coldest to "
                    "the hottest or down the other way. The loop starts on the best code at the first temperature, "
                    f"with a sine at {LEVEL_DBFS:.0f} dBFS and the model's noise at seed {SEED}. Each cell gives the "
                    "code in force as the ramp passes the temperature and, in parentheses, the skew there in ps. The "
                    f"last row is after {RAMP_SETTLE_BLOCKS} more blocks at the end temperature. A mismatch sample "
                    "is drawn with the same fixed seed at every temperature, so each sample's ramp is one circuit.")
    sets = [("Without mismatch", "")] + [(f"Mismatch sample {sample}", f"_sample_{sample}")
                                         for sample in range(1, arguments.samples + 1)]
    for title, suffix in sets:
        lines += [f"## {title}", ""]
        models = []
        for folder in arguments.folders:
            try:
                models.append((folder + suffix, read_model(arguments.run, folder + suffix)))
            except Unreadable as error:
                failures.append(f"{folder + suffix}: {error}")
        try:
            ramp = Ramp.build([fitted for _, fitted in models])
        except Unreadable as error:
            failures.append(f"{title}: {error}")
            lines += ["Not made, because the models could not be read.", ""]
            continue

        lines += code_table_head(["Temperature (C)", "Bench corner", "Best code", "Skew there (ps)",
                                  "Skew at code 16 (ps)", "Production-test code"])
        for folder, fitted in sorted(models, key=lambda pair: pair[1].temperature):
            best = best_code(fitted)
            lines.append(f"| {celsius(fitted):g} | {folder} | {best} | {skew_ps(fitted, best)} | {skew_ps(fitted, 16)} "
                         f"| {model.trim(fitted).final_code} |")
        lines += [""] + ramp_table(ramp, title, failures) + [""]

    lines += failure_section(failures, "Every model was read, and the loop's code stayed within one code of the best "
                                       "at every point.")
    return write(Path(arguments.out), "\n".join(lines) + "\n", failures, f"{len(failures)} failures")


# LIMITS

def fs4_tone(level):
    return estimator.sine(level_volts(level), 0.25 / PERIOD, 0.3)


def mirrored(level, offset, phase=0.7):
    """Two equal tones at fs/4 - offset and fs/4 + offset."""
    centre = 0.25 / PERIOD
    low = estimator.sine(level_volts(level), centre - offset)
    high = estimator.sine(level_volts(level), centre + offset, phase)
    return lambda t: low(t) + high(t)


def tone(level, megahertz, phase=0.0):
    return estimator.sine(level_volts(level), megahertz * 1e6, phase)


def held_levels(samples, peak=0.45, seed=SEED):
    """A new random level every samples CLK periods, as pixels held across several samples."""
    def signal(t):
        slot = np.floor(np.asarray(t) / (samples * PERIOD) + 0.5).astype(np.int64)
        return peak * np.cos(slot * 2.399963 + seed) * np.sin(slot * 1.618034 + seed)
    return signal


def modulated(level, megahertz, depth, hertz):
    carrier = tone(level, megahertz)
    return lambda t: carrier(t) * (1 + depth * np.sin(2 * np.pi * hertz * np.asarray(t))) / (1 + depth)


def limit_cases():
    """(input, start offset from the best code, signal) of each case the record runs."""
    noise = estimator.band_noise(level_volts(-10), NOISE_BAND[0], NOISE_BAND[1], NOISE_TONES)
    return [
        ("fs/4 coherent sine (5 MHz), -1 dBFS", 0, fs4_tone(-1)),
        ("fs/4 coherent sine (5 MHz), -20 dBFS", 0, fs4_tone(-20)),
        ("tones at 4 and 6 MHz, -7 dBFS each", 0, mirrored(-7, 1e6)),
        ("tones at 3.7123 and 6.2877 MHz, -7 dBFS each", 0, mirrored(-7, 1.2877e6)),
        ("tones at 3.7123 and 6.3 MHz, -7 dBFS each (not mirrored)", 0,
         lambda t: tone(-7, 3.7123)(t) + tone(-7, 6.3, 0.7)(t)),
        ("sine at 12.0123 MHz (second zone, folds to 7.9877 MHz), -1 dBFS", 0, tone(-1, 12.0123)),
        ("sine at 12.0123 MHz, -1 dBFS", ACCURACY_OFFSET, tone(-1, 12.0123)),
        ("sine at 12.0123 MHz, -1 dBFS", -ACCURACY_OFFSET, tone(-1, 12.0123)),
        ("sine at 7.9877 MHz (where 12.0123 MHz folds to), -1 dBFS", ACCURACY_OFFSET, tone(-1, 7.9877)),
        ("sine at 9.9123 MHz, -1 dBFS", ACCURACY_OFFSET, tone(-1, 9.9123)),
        ("sine at 9.9123 MHz, -20 dBFS", ACCURACY_OFFSET, tone(-20, 9.9123)),
        ("sine at 9.7123 MHz, -30 dBFS", ACCURACY_OFFSET, tone(-30, 9.7123)),
        ("sine at 3.125 MHz (5 fs/32), -1 dBFS", ACCURACY_OFFSET, tone(-1, 3.125)),
        ("sine at 3.125 MHz (5 fs/32), -1 dBFS", -ACCURACY_OFFSET, tone(-1, 3.125)),
        ("sine at 8.125 MHz (13 fs/32), -1 dBFS", ACCURACY_OFFSET, tone(-1, 8.125)),
        ("band-limited noise 1 to 9 MHz, -10 dBFS rms", ACCURACY_OFFSET, noise),
        ("band-limited noise 1 to 9 MHz, -10 dBFS rms", -ACCURACY_OFFSET, noise),
        ("sine at 1.0123 MHz, -1 dBFS", ACCURACY_OFFSET, tone(-1, 1.0123)),
        ("sine at 1.0123 MHz, -1 dBFS", -ACCURACY_OFFSET, tone(-1, 1.0123)),
        ("DC at half scale", ACCURACY_OFFSET, lambda t: np.full_like(t, 0.25)),
        ("a new level every 2 samples", 0, held_levels(2)),
        ("a new level every 3 samples", 0, held_levels(3)),
        ("sine at 3.0123 MHz, -1 dBFS, 30 % amplitude modulation at 30 Hz", ACCURACY_OFFSET,
         modulated(-1, 3.0123, 0.3, 30.0)),
    ]


def limits(arguments):
    failures = []
    fitted = model_or_failure(arguments.run, arguments.corner, failures)
    lines = heading(f"What the skew estimator can't do, at {arguments.corner}", arguments,
                    f"Each input runs {LIMIT_BLOCKS} blocks of {estimator.PRODUCT.pairs} pairs "
                    f"({milliseconds(LIMIT_BLOCKS * estimator.PRODUCT.pairs):.0f} ms) from the start code given, with "
                    f"the model's noise at seed {SEED}.")
    if fitted is not None:
        best = best_code(fitted)
        lines += [f"The best code is {best} ({skew_ps(fitted, best)} ps).", ""]
        lines += code_table_head(["Input", "Start", "Final code", "Skew there (ps)", "Blocks that held",
                                  "What the loop did"])
        cases = [(name, min(max(best + offset, CODE_MIN), CODE_MAX), signal) for name, offset, signal in limit_cases()]
        traces = run_loops([(fitted, signal, start, LIMIT_BLOCKS) for _, start, signal in cases])
        for (name, start, signal), trace in zip(cases, traces):
            held = sum(decision.vote == 0 for decision in trace.decisions)
            lines.append(f"| {cell(name)} | {start} | {trace.codes[-1]} | {skew_ps(fitted, trace.codes[-1])} "
                         f"| {held} | {outcome(trace)} |")

        start = best + ACCURACY_OFFSET
        lines += ["", "## Parts of one block", "",
                  f"The first block of a sine at {LEVEL_DBFS:.0f} dBFS from code {start} "
                  f"({skew_ps(fitted, start)} ps), in LSB^2. A vote needs twice the balance to exceed the spread.", ""]
        lines += code_table_head(["fin (MHz)", "Least part", "Greatest part", "Balance", "Spread", "Vote"])
        for megahertz in PARTS_MEGAHERTZ:
            parts, decision = block_parts(fitted, tone(LEVEL_DBFS, megahertz), start)
            lines.append(f"| {megahertz} | {min(parts):.4g} | {max(parts):.4g} | {decision.balance:.4g} "
                         f"| {decision.spread:.4g} | {decision.vote:+d} |")
        lines += ["", "## Mechanisms", ""] + MECHANISMS
    lines += failure_section(failures, "Every input ran. The table's outcomes are findings, not failures of the record.")
    return write(Path(arguments.out), "\n".join(lines) + "\n", failures, f"{len(failures)} failures")


def block_samples(fitted, signal, code, settings=estimator.PRODUCT):
    """ADC codes and path flags of the first block of a run from code, as the closed loop makes them."""
    clk_index = np.arange(settings.pairs + 1)
    path_a = clk_index % 2 == fitted.a_parity
    values = np.empty(clk_index.size)
    generator = np.random.default_rng(SEED)
    for name, rows in (("A", path_a), ("B", ~path_a)):
        values[rows] = model.held(fitted, clk_index[rows], name, code, signal, generator)
    return estimator.quantise(values), path_a


def block_parts(fitted, signal, code):
    """Parts of the first block at its decision, and the decision."""
    codes, path_a = block_samples(fitted, signal, code)
    _, decisions = estimator.process(estimator.start(code), codes, path_a)
    if len(decisions) != 1:
        raise Unreadable(f"the first block gave {len(decisions)} decisions")
    return decisions[0].parts, decisions[0]


# CURVES

CURVE_LEVELS = (-40, -35, -30, -25, -20, -15, -10, -5, 0)  # dBFS
CURVE_MEGAHERTZ = (1.0123, 3.0123, 7.0123, 9.0123, 9.7123)


def curves(arguments):
    """Datasheet curves at one corner: the code against time from four starts, and the final code error
    against input level from ACCURACY_OFFSET codes above the best."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fitted = read_model(arguments.run, arguments.corner)
    best = best_code(fitted)
    out = Path(arguments.out)

    cases = [(megahertz, start) for megahertz in CONVERGENCE_MEGAHERTZ for start in CONVERGENCE_STARTS]
    traces = run_loops([(fitted, estimator.sine(level_volts(LEVEL_DBFS), megahertz * 1e6), start, CONVERGENCE_BLOCKS)
                        for megahertz, start in cases])
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for (megahertz, start), trace in zip(cases, traces):
        seconds = [0.0] + [(decision.sample + 1) * PERIOD for decision in trace.decisions]
        axes.step(seconds, trace.codes, where="post", linestyle="-" if megahertz == CONVERGENCE_MEGAHERTZ[0] else "--",
                  label=f"{megahertz} MHz from {start}")
    axes.axhline(best, color="grey", linewidth=0.5)
    axes.set_xlabel("time (s)")
    axes.set_ylabel("trim code")
    axes.set_title(f"{arguments.corner}, {LEVEL_DBFS:.0f} dBFS, best code {best}")
    axes.legend(fontsize="x-small", ncol=2)
    figure.tight_layout()
    figure.savefig(out / "estimator_convergence.png", dpi=100)
    plt.close(figure)

    start = best + ACCURACY_OFFSET
    cases = [(megahertz, level) for megahertz in CURVE_MEGAHERTZ for level in CURVE_LEVELS]
    traces = run_loops([(fitted, estimator.sine(level_volts(level), megahertz * 1e6), start, ACCURACY_BLOCKS)
                        for megahertz, level in cases])
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for megahertz in CURVE_MEGAHERTZ:
        errors = [trace.codes[-1] - best for (frequency, _), trace in zip(cases, traces) if frequency == megahertz]
        axes.plot(CURVE_LEVELS, errors, "o-", markersize=3, label=f"{megahertz} MHz")
    axes.axhspan(-1, 1, color="tab:green", alpha=0.15)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("final code less best code")
    axes.set_title(f"{arguments.corner}, from code {start} ({ACCURACY_OFFSET} above the best), "
                   f"{ACCURACY_BLOCKS} blocks")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(out / "estimator_accuracy.png", dpi=100)
    plt.close(figure)
    print(f"wrote {out / 'estimator_convergence.png'} and {out / 'estimator_accuracy.png'}")
    return 0


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the skew estimator's closed loop on the error model.")
    commands = parser.add_subparsers(dest="record", required=True)

    def add(name, help_text):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--run", required=True, help="signoff sim output folder of the model bench")
        command.add_argument("--origin", required=True, help="what made that folder, in words")
        command.add_argument("--command", required=True, help="the command that made the record")
        command.add_argument("--out", required=True)
        command.add_argument("--jobs", type=int, default=1, help="worker processes for the loops")
        return command

    add("convergence", "codes against time from four start codes at each corner").add_argument(
        "--corners", nargs="+", required=True)
    add("accuracy", "final code against input level and frequency").add_argument("--corner", required=True)
    record = add("mismatch", "final code over the mismatch samples at tt")
    record.add_argument("--samples", type=int, required=True)
    record.add_argument("--log", help="signoff sim's printed output")
    record = add("temperature", "code the loop follows over a temperature ramp")
    record.add_argument("--folders", nargs="+", required=True, help="the run's corner folders, one a temperature")
    record.add_argument("--samples", type=int, default=0, help="mismatch samples of each corner, each its own ramp")
    add("limits", "inputs that the estimator can't use").add_argument("--corner", required=True)
    add("curves", "datasheet curves, into the folder --out").add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    global JOBS
    JOBS = arguments.jobs
    try:
        return {"convergence": convergence, "accuracy": accuracy, "mismatch": mismatch, "temperature": temperature,
                "limits": limits, "curves": curves}[arguments.record](arguments)
    except Unreadable as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

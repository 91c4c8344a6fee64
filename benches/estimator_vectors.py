#!/usr/bin/env python3

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outphase_hold import estimator  # noqa: E402
from outphase_hold.constants import CODE_MAX, CODE_MID, CODE_MIN, PERIOD  # noqa: E402
from outphase_hold.errors import EstimatorError  # noqa: E402
from outphase_hold.model import Model, PathModel, held  # noqa: E402

# The logic registers each ADC code and works on it at the next rising edge, which is the edge
# that the reference's sample stands for here. The code moves on the ninth edge after the one
# that worked on a block's last sample. The estimator runs from the third edge after its enable
# pin is first sampled high, and starts from the pins' code of the edge before.
LATENCY = 9
ENABLE_STAGES = 3
RESET_CODE = CODE_MID
HEADER = "skew_estimator_vectors"

# reset field of a vector
RUN = 0
HELD = 1  # rst_n low across this edge
PULSE = 2  # rst_n pulsed low and released before this edge

SHORT = estimator.Settings(8)
PRODUCT = estimator.PRODUCT


# SYNTHETIC ERROR MODEL
# A linear skew table through zero at zero_code. Path B carries a gain and an offset error,
# which must not move the estimate.

def linear_model(zero_code, slope_ps=6.0, parity=0):
    path_a = PathModel(gain=1.0, offset=0.0, a2=0.0, a3=0.0, delay=30e-12, capacitance=1e-12)
    path_b = PathModel(gain=1.002, offset=4e-4, a2=0.0, a3=0.0,
                       delay=30e-12 + (CODE_MID - zero_code) * slope_ps * 1e-12, capacitance=1e-12)
    table = tuple((code - CODE_MID) * slope_ps * 1e-12 for code in range(CODE_MIN, CODE_MAX + 1))
    return Model(path_a=path_a, path_b=path_b, clock_skew=table, hold_noise=0.0, temperature=300.0,
                 a_parity=parity)


def coherent_sine(settings, cycles, amplitude=0.48):
    """A sine of cycles per block. With a multiple of 8 every eighth of a block holds whole cycles,
    so the parts of a short block see the same samples and agree."""
    return estimator.sine(amplitude, cycles / (settings.pairs * PERIOD))


# SOURCES OF ADC CODES
# A source fills one stretch of edges at which the estimator runs. It gets the first edge's
# number, the number of edges and the code that the loop starts from.

def closed_loop(model, signal, blocks, settings):
    """Codes of the error model driven by the reference loop, then held at its final code."""
    def source(first, count, code):
        trace = estimator.closed_loop(lambda index: model, signal, code, blocks, None, first, settings)
        index = np.arange(first, first + count)
        code_at = np.full(count, trace.codes[-1])
        begin = 0
        for block_code, decision in zip(trace.codes, trace.decisions):
            end = decision.sample - first + 1
            code_at[begin:end] = block_code
            begin = end
        if begin > count:
            raise EstimatorError(f"{count} edges hold only part of {blocks} closed-loop blocks")
        path_a = index % 2 == model.a_parity
        values = np.empty(count)
        for used in np.unique(code_at):
            for name, rows in (("A", path_a), ("B", ~path_a)):
                rows = rows & (code_at == used)
                values[rows] = held(model, index[rows], name, int(used), signal)
        codes = estimator.quantise(values)

        # The replayed codes must give the reference loop's own decisions.
        _, decisions = estimator.process(estimator.start(code), codes, path_a, settings)
        if [decision.code for decision in decisions[:blocks]] != trace.codes[1:]:
            raise EstimatorError("the replayed closed loop does not repeat its decisions")
        return codes, path_a
    source.blocks = blocks
    return source


def open_loop(model, signal, code):
    """Codes of the error model at one fixed code, whatever the estimator does."""
    def source(first, count, start_code):
        index = np.arange(first, first + count)
        path_a = index % 2 == model.a_parity
        values = np.empty(count)
        for name, rows in (("A", path_a), ("B", ~path_a)):
            values[rows] = held(model, index[rows], name, code, signal)
        return estimator.quantise(values), path_a
    return source


def random_codes(seed, low=estimator.ADC_MIN, high=estimator.ADC_MAX, phase_changes=0.8):
    """Uniform codes, and a path flag that changes at random, so that some samples pair with nothing."""
    def source(first, count, code):
        generator = np.random.default_rng(seed + first)
        codes = generator.integers(low, high + 1, count)
        path_a = np.cumsum(generator.random(count) < phase_changes) % 2 == 0
        return codes.astype(np.int64), path_a
    return source


def extremes(sign, parity=0):
    """Full-scale codes whose steps from A to B (sign 1) or from B to A (sign -1) all carry the largest square."""
    pattern = np.array([estimator.ADC_MIN, estimator.ADC_MAX, estimator.ADC_MAX, estimator.ADC_MIN])

    def source(first, count, code):
        index = np.arange(first, first + count)
        path_a = index % 2 == parity
        shift = 0 if sign > 0 else 1
        return pattern[(index - parity + shift) % 4].astype(np.int64), path_a
    return source


def crafted(blocks, settings, tail):
    """Blocks built square by square, each given as the steps of every part's A-to-B and B-to-A pairs.

    The stretch opens with path A, so pair n runs from A to B when n is even, and goes to part
    n >> (pairs_log2 - 3). A part's steps beyond those listed are zero.
    """
    slots = settings.pairs // 16
    part_shift = settings.pairs_log2 - 3

    def source(first, count, code):
        if count != len(blocks) * settings.pairs + 1 + tail:
            raise EstimatorError(f"{count} edges do not hold {len(blocks)} crafted blocks and their tail")
        steps = []
        for parts in blocks:
            table = np.zeros((8, 2, slots), dtype=np.int64)
            for part, (rising, falling) in enumerate(parts):
                if len(rising) > slots or len(falling) > slots:
                    raise EstimatorError(f"part {part} lists more than {slots} steps of one kind")
                table[part, 0, :len(rising)] = rising
                table[part, 1, :len(falling)] = falling
            pair = np.arange(settings.pairs)
            steps.extend(table[pair >> part_shift, pair % 2, (pair & ((1 << part_shift) - 1)) >> 1])
        codes = [0]
        for step in steps + [0] * tail:
            codes.append(codes[-1] + (step if codes[-1] <= 0 else -step))
        return np.array(codes, dtype=np.int64), np.arange(count) % 2 == 0
    return source


def squares(total):
    """Steps whose squares add up to total, largest first."""
    steps = []
    while total > 0:
        step = int(np.sqrt(total))
        steps.append(step)
        total -= step * step
    return steps


def part(rising_squares, falling_squares):
    return squares(rising_squares), squares(falling_squares)


def crafted_blocks():
    """Blocks at the edges of the four tests of a vote, for blocks of 256 pairs.

    A part with rising squares R and falling squares F adds R - F to the balance and R + F to
    the activity. Each pair of blocks sits on one edge: the first holds and the second votes.
    """
    def even(rising, falling):
        return [part(rising, falling)] * 8

    def one_apart(rest, last):
        return [part(*rest)] * 7 + [part(*last)]

    def swapped(parts):
        return [(falling, rising) for rising, falling in parts]

    quiet = one_apart((1025, 1023), (1024, 1023))  # activity 16383, |S| = 15, D = 14
    quiet_edge = even(1025, 1023)  # activity 16384, the least that may vote, |S| = 16
    dead_edge = even(32801, 32800)  # activity 524808, |S| = 8 = activity >> 16
    dead_outside = one_apart((32801, 32800), (32802, 32800))  # |S| = 9, activity >> 16 = 8, D = 14
    background = 2 * 52 * 52  # a rising and a falling step of 52 in every part
    spread_edge = one_apart((36 + background // 2, background // 2), (84 + background // 2, background // 2))  # 2|S| = D = 672
    spread_inside = one_apart((36 + background // 2, background // 2), (83 + background // 2, background // 2))  # 2|S| = 670, D = 658
    ceiling_over = one_apart((12900, 12700), (12901, 12700))  # |S| = 1601, activity >> 7 = 1600, D = 14
    ceiling_edge = even(12900, 12700)  # |S| = 1600 = activity >> 7
    return [quiet, quiet_edge, dead_edge, dead_outside, spread_edge, spread_inside, ceiling_over, ceiling_edge,
            swapped(dead_outside), swapped(ceiling_edge)]


# RECORD

@dataclass
class Record:
    settings: estimator.Settings
    reset: list = field(default_factory=list)
    enable: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    case: list = field(default_factory=list)
    sources: list = field(default_factory=list)  # source whose enable sample each edge carries
    names: list = field(default_factory=list)

    def start_case(self, name):
        self.names.append(name)

    def _add(self, count, reset, enable, code, source=None):
        self.reset += [reset] * count
        self.enable += [enable] * count
        self.pins += [code] * count
        self.case += [len(self.names)] * count
        self.sources += [source] * count

    def hold_reset(self, count, code=CODE_MID):
        self._add(count, HELD, 0, code)

    def pulse_reset(self, code=CODE_MID, enable=0, source=None):
        self._add(1, PULSE, enable, code, source)

    def idle(self, count, code):
        self._add(count, RUN, 0, code)

    def run(self, source, count, code):
        self._add(count, RUN, 1, code, source)


def edge_kinds(reset, enable):
    """Per edge: 'reset' while the logic is held, 'off' with the enable low, 'on' when it runs."""
    kinds = []
    reset_pipe = [0, 0]
    enable_pipe = [0] * ENABLE_STAGES
    for level, wanted in zip(reset, enable):
        if level not in (RUN, HELD, PULSE) or wanted not in (0, 1):
            raise EstimatorError(f"bad reset {level!r} or enable {wanted!r}")
        if level != RUN:
            reset_pipe = [0, 0]
            enable_pipe = [0] * ENABLE_STAGES
        if level == HELD:
            kinds.append("reset")
            continue
        if not reset_pipe[1]:
            kinds.append("reset")
        else:
            kinds.append("on" if enable_pipe[-1] else "off")
            enable_pipe = [wanted] + enable_pipe[:-1]
        reset_pipe = [1, reset_pipe[0]]
    return kinds


def stretches(kinds):
    """First and last edge of every run of 'on' edges."""
    found = []
    first = None
    for edge, kind in enumerate(kinds + ["off"]):
        if kind == "on" and first is None:
            first = edge
        elif kind != "on" and first is not None:
            found.append((first, edge - 1))
            first = None
    return found


@dataclass
class Vectors:
    settings: estimator.Settings
    case: np.ndarray
    reset: np.ndarray
    enable: np.ndarray
    phase: np.ndarray
    adc: np.ndarray
    pins: np.ndarray
    trim: np.ndarray
    holding: np.ndarray
    limit: np.ndarray
    decisions: list  # (edge at which the code changes, vote, code)


def expected(record, filler_seed=7):
    """Inputs at every edge and the trim code and status that the logic must show after it."""
    count = len(record.reset)
    if count == 0 or record.reset[0] != HELD:
        raise EstimatorError("a record must open with reset held")
    if not all(CODE_MIN <= code <= CODE_MAX for code in record.pins):
        raise EstimatorError("a pin code is outside 0..31")
    kinds = edge_kinds(record.reset, record.enable)

    # Edges where the estimator is off still carry codes, which it must ignore.
    generator = np.random.default_rng(filler_seed)
    adc = generator.integers(estimator.ADC_MIN, estimator.ADC_MAX + 1, count).astype(np.int64)
    phase = np.arange(count) % 2 == 0
    pins = np.array(record.pins)
    trim = np.where(np.array(kinds) == "off", pins, RESET_CODE)
    holding = np.ones(count, dtype=int)
    limit = np.zeros(count, dtype=int)
    decisions = []

    # The codes that a stretch of 'on' edges works on are given one edge earlier.
    for first, last in stretches(kinds):
        source = record.sources[first - ENABLE_STAGES]
        if source is None:
            raise EstimatorError(f"no source for the edges from {first}")
        start = int(pins[first - 1])
        codes, path_a = source(first, last - first + 1, start)
        adc[first - 1:last] = codes
        phase[first - 1:last] = path_a

        _, found = estimator.process(estimator.start(start), codes, np.asarray(path_a, dtype=bool), record.settings)
        trim[first:last + 1] = start
        for decision in found:
            edge = first + decision.sample + LATENCY
            if edge > last:
                break
            trim[edge:last + 1] = decision.code
            holding[edge:last + 1] = int(decision.vote == 0)
            limit[edge:last + 1] = int(decision.limit)
            decisions.append((edge, decision.vote, decision.code))

    return Vectors(settings=record.settings, case=np.array(record.case), reset=np.array(record.reset),
                   enable=np.array(record.enable), phase=phase.astype(int), adc=adc, pins=pins, trim=trim,
                   holding=holding, limit=limit, decisions=decisions)


def write(vectors, path):
    lines = [f"{HEADER} {vectors.settings.pairs_log2} {len(vectors.reset)}"]
    for row in zip(vectors.case, vectors.reset, vectors.enable, vectors.phase, vectors.adc, vectors.pins,
                   vectors.trim, vectors.holding, vectors.limit):
        lines.append(" ".join(str(int(value)) for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# CASES

def short_record():
    settings = SHORT
    pairs = settings.pairs
    sine = coherent_sine(settings, 24)
    centre = linear_model(16.3)
    record = Record(settings)

    record.start_case("from code 0 to the optimum")
    record.hold_reset(3)
    record.idle(6, 0)
    record.run(closed_loop(centre, sine, 40, settings), 40 * pairs + 1 + 20, 0)

    record.start_case("from code 31 to the optimum")
    record.idle(10, 31)
    record.run(closed_loop(centre, sine, 40, settings), 40 * pairs + 1 + 20, 31)

    record.start_case("DC input holds")
    record.idle(4, 9)
    record.run(open_loop(centre, lambda t: np.full_like(t, 0.3), 9), 6 * pairs + 20, 9)

    record.start_case("held at code 0")
    record.idle(4, 3)
    record.run(closed_loop(linear_model(-6.0), sine, 12, settings), 12 * pairs + 1 + 20, 3)

    record.start_case("held at code 31")
    record.idle(4, 28)
    record.run(closed_loop(linear_model(37.0), sine, 12, settings), 12 * pairs + 1 + 20, 28)

    record.start_case("enable dropped inside a block, inside a decision and for one edge")
    late = open_loop(linear_model(30.0), sine, 12)
    record.idle(4, 12)
    record.run(late, pairs // 2 + 7, 12)
    record.idle(1, 14)
    record.run(late, 2 * pairs + 1 + 4, 14)
    record.idle(2, 20)
    record.run(late, 3 * pairs + 30, 21)
    record.idle(8, 5)
    record.run(late, 4 * pairs + 1 + 6, 5)
    record.idle(5, 5)

    record.start_case("reset inside a block and inside a decision")
    record.run(late, 3 * pairs + 40, 5)
    record.pulse_reset(5, 1, late)
    record.run(late, 3 * pairs + 1 + 5, 7)
    record.hold_reset(3, 7)
    record.run(late, 3 * pairs + 20, 7)

    record.start_case("blocks at the edges of the vote")
    blocks = crafted_blocks()
    record.idle(3, 30)
    record.run(crafted(blocks, settings, 12), len(blocks) * pairs + 1 + 12, 30)

    record.start_case("random codes with unpaired samples")
    record.idle(3, 17)
    record.run(random_codes(11), 6 * pairs, 17)
    record.run(random_codes(12, -40, 40, 0.97), 6 * pairs, 17)
    record.idle(4, 17)
    return record


def product_record():
    settings = PRODUCT
    pairs = settings.pairs
    record = Record(settings)

    record.start_case("product block length, 9.06 MHz sine from code 22")
    record.hold_reset(2)
    record.idle(4, 22)
    record.run(closed_loop(linear_model(16.3, 5.0), estimator.sine(0.48, 9.06e6), 2, settings), 2 * pairs + 1 + 12, 22)
    record.idle(3, 22)

    record.start_case("product block length, full-scale codes")
    record.run(extremes(1), pairs + 1 + 12, 22)
    record.idle(3, 22)
    return record


def summary(name, record, vectors):
    print(f"{name}: pairs_log2 {vectors.settings.pairs_log2}, {len(vectors.reset)} edges, "
          f"{len(vectors.decisions)} decisions")
    for number, title in enumerate(record.names, 1):
        found = [(edge, vote, code) for edge, vote, code in vectors.decisions if vectors.case[edge] == number]
        votes = "".join("+-0"[[1, -1, 0].index(vote)] for _, vote, _ in found)
        codes = " ".join(str(code) for code in [vectors.trim[found[0][0] - 1]] + [code for _, _, code in found]) if found else ""
        print(f"  case {number}, {title}: votes {votes or 'none'}, codes {codes or 'none'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Vectors for the skew estimator's testbench from the reference.")
    parser.add_argument("folder", help="where the vector files go")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, record in (("short", short_record()), ("product", product_record())):
        vectors = expected(record)
        write(vectors, folder / f"skew_estimator_{name}.vec")
        summary(name, record, vectors)


if __name__ == "__main__":
    main()

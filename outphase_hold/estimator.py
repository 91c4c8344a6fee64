import math
from dataclasses import dataclass, field, replace

import numpy as np

from .constants import CODE_MAX, CODE_MIN
from .errors import EstimatorError

# COLUMN ADC
# A 12-bit column converter over the 1 Vpp differential full scale: one LSB is 244 uV, about the
# hold's own noise, and its quantisation noise stays 6 dB under the hold's 80 dB SNDR.
ADC_BITS = 12
FULL_SCALE = 1.0  # V, differential peak to peak
LSB = FULL_SCALE / 2 ** ADC_BITS
ADC_MIN = -2 ** (ADC_BITS - 1)
ADC_MAX = 2 ** (ADC_BITS - 1) - 1

# LOOP SETTINGS
# The estimator compares the mean square step of A-to-B pairs with that of B-to-A pairs. For a
# stationary input the two are 2R(0) - 2R(T + skew) and 2R(0) - 2R(T - skew), so their difference
# follows the skew, while an offset or a gain difference between the paths adds the same to both.
# The square, not the absolute value, keeps a coherent sine free of bias: the mean of an absolute
# step over 32 equally spaced phases ripples by about 1e-3, which at 9 MHz is hundreds of ps.
#
# A random input gives the balance a spread of about 0.2 % of the activity in one block, far
# above any skew, so the balance is also kept for each eighth of the block, and a vote needs the
# sum to stand out of the parts' own spread: 2|S| > sum |8 b_i - S|. Eight independent parts pass
# that test by chance in 7e-5 of the blocks, and a step needs two such blocks of one sign. The
# parts are consecutive, not interleaved, because a part made of every eighth pair of pairs sees
# one phase of any input at a multiple of fs/32, and its balance then swings with that phase.
#
# A sine adds a term at twice its frequency to every pair's square, which a part sums to a
# residue that doesn't grow with the part's length, while the skew's share does. With 2^20 pairs
# a block (52 ms at 20 MHz) the parts agree from a few ps of skew at 1 to 9 MHz; with 2^16 they
# held 3 codes off at 7 MHz.
PAIRS_LOG2 = 20
VOTES = 2
PARTS = 8  # consecutive eighths of a block
ACTIVITY_LOG2 = 6  # a mean square step under 64 LSB^2 carries no skew information
DEAD_ZONE_SHIFT = 16  # 15 ppm of the activity, about 1.7 ps at 9 MHz and 0.4 ps at 2 MHz
SPREAD_SHIFT = 1
# No skew in the trim range gives a balance above 2 x 100 ps / T = 0.4 % of the activity. A larger
# one comes from an input without skew information (a tone at fs/4, a level held for an even
# number of samples, a strong mirror of the input about fs/4), so the loop holds.
CEILING_SHIFT = 7  # 0.78 % of the activity

@dataclass(frozen=True)
class Settings:
    """The block length is the logic's one parameter; shorter blocks serve its testbench and short records."""
    pairs_log2: int = PAIRS_LOG2

    def __post_init__(self):
        if isinstance(self.pairs_log2, bool) or not isinstance(self.pairs_log2, int) or not 4 <= self.pairs_log2 <= PAIRS_LOG2:
            raise EstimatorError(f"pairs_log2 of {self.pairs_log2!r} is not an integer in 4..{PAIRS_LOG2}")

    @property
    def pairs(self):
        return 1 << self.pairs_log2

    @property
    def activity_min(self):
        return 1 << (self.pairs_log2 + ACTIVITY_LOG2)



PRODUCT = Settings()


@dataclass(frozen=True)
class Decision:
    sample: int  # index of the sample that completed the block, from the start of the run
    balance: int  # LSB^2, squares of A-to-B steps less those of B-to-A steps
    spread: int  # LSB^2, sum of |8 part - balance| over the parts
    activity: int  # LSB^2, squares of all steps
    vote: int  # +1 when B samples late, -1 when early, 0 to hold
    code: int  # trim code after the decision
    limit: bool  # a step has been asked for beyond code 0 or 31
    parts: tuple = ()  # LSB^2, balance of each part of the block


@dataclass(frozen=True)
class State:
    code: int
    previous: int | None = None  # last ADC code
    previous_a: bool = False  # the last code was path A's
    pairs: int = 0
    parts: tuple = (0,) * PARTS  # LSB^2, balance of each part
    activity: int = 0
    run: int = 0  # votes of one sign in a row, signed
    holding: bool = True
    limit: bool = False  # a step was asked for beyond code 0 or 31 since the start
    samples: int = 0  # taken since the start


# DECISION

def spread(parts):
    total = sum(parts)
    return sum(abs(PARTS * part - total) for part in parts)


def vote(parts, activity, settings=PRODUCT):
    """Sign of the skew of B against A from one block, or 0 when the block can't tell."""
    balance = sum(parts)
    if activity < settings.activity_min:
        return 0
    if abs(balance) <= activity >> DEAD_ZONE_SHIFT or abs(balance) > activity >> CEILING_SHIFT:
        return 0
    if abs(balance) << SPREAD_SHIFT <= spread(parts):
        return 0
    return 1 if balance > 0 else -1


def decide(state, parts, activity, sample, settings=PRODUCT):
    """Apply one block's vote: two equal votes in a row move path B's code one step against it.

    A step beyond code 0 or 31 is not taken, and sets the limit flag until the next start.
    """
    direction = vote(parts, activity, settings)
    code, run, limit = state.code, state.run, state.limit
    if direction == 0:
        run = 0
    elif run * direction < 0:
        run = direction
    else:
        run += direction
        if abs(run) == VOTES:
            if CODE_MIN <= code - direction <= CODE_MAX:
                code -= direction
            else:
                limit = True
            run = 0
    state = replace(state, code=code, run=run, holding=direction == 0, limit=limit, pairs=0, parts=(0,) * PARTS,
                    activity=0)
    return state, Decision(sample=sample, balance=sum(parts), spread=spread(parts), activity=activity,
                           vote=direction, code=code, limit=limit, parts=tuple(parts))


# SAMPLE STREAM

def start(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not CODE_MIN <= code <= CODE_MAX:
        raise EstimatorError(f"start code {code!r} is not an integer in {CODE_MIN}..{CODE_MAX}")
    return State(code=int(code))


def _checked(codes, path_a):
    codes = np.asarray(codes)
    path_a = np.asarray(path_a)
    if codes.ndim != 1 or path_a.shape != codes.shape:
        raise EstimatorError("ADC codes and path flags must be one-dimensional and of equal length")
    if codes.size and not np.issubdtype(codes.dtype, np.integer):
        raise EstimatorError(f"ADC codes must be integers, not {codes.dtype}")
    if path_a.size and path_a.dtype != bool:
        raise EstimatorError(f"path flags must be booleans, not {path_a.dtype}")
    if codes.size and (codes.min() < ADC_MIN or codes.max() > ADC_MAX):
        raise EstimatorError(f"ADC code outside {ADC_MIN}..{ADC_MAX}")
    return codes.astype(np.int64), path_a


def _added(parts, first_pair, squares, settings):
    """Parts after adding signed squares, the first of which has pair number first_pair in its block."""
    part = (first_pair + np.arange(squares.size)) >> (settings.pairs_log2 - 3)
    return tuple(value + int(squares[part == index].sum()) for index, value in enumerate(parts))


def process(state, codes, path_a, settings=PRODUCT):
    """Run the estimator over consecutive ADC codes, as the logic takes them one a clock.

    Only a pair of consecutive samples from different paths counts. Returns the new state and
    the decisions made, each with the index of the sample that completed its block.
    """
    codes, path_a = _checked(codes, path_a)
    if codes.size == 0:
        return state, []

    if state.previous is None:
        before = np.concatenate(([0], codes[:-1]))
        before_a = np.concatenate(([path_a[0]], path_a[:-1]))
    else:
        before = np.concatenate(([state.previous], codes[:-1]))
        before_a = np.concatenate(([state.previous_a], path_a[:-1]))
    paired = before_a != path_a
    if state.previous is None:
        paired[0] = False

    where = np.flatnonzero(paired)
    steps = (codes[where] - before[where]) ** 2
    signed = np.where(before_a[where], steps, -steps)

    decisions = []
    first = 0
    while where.size - first >= settings.pairs - state.pairs:
        last = first + settings.pairs - state.pairs
        parts = _added(state.parts, state.pairs, signed[first:last], settings)
        activity = state.activity + int(steps[first:last].sum())
        state, decision = decide(state, parts, activity, state.samples + int(where[last - 1]), settings)
        decisions.append(decision)
        first = last
    state = replace(state, pairs=state.pairs + where.size - first, parts=_added(state.parts, state.pairs, signed[first:], settings),
                    activity=state.activity + int(steps[first:].sum()),
                    previous=int(codes[-1]), previous_a=bool(path_a[-1]), samples=state.samples + codes.size)
    return state, decisions


def quantise(volts):
    """Ideal column ADC: nearest code, clipped to the converter's range."""
    volts = np.asarray(volts, dtype=float)
    if not np.all(np.isfinite(volts)):
        raise EstimatorError("a held value is not a finite number")
    return np.clip(np.floor(volts / LSB + 0.5), ADC_MIN, ADC_MAX).astype(np.int64)


# CLOSED LOOP ON THE ERROR MODEL

@dataclass
class Trace:
    start_code: int
    decisions: list = field(default_factory=list)

    @property
    def codes(self):
        return [self.start_code] + [decision.code for decision in self.decisions]

    def first_sample_at(self, code):
        """Samples until the loop first reached a code, or None."""
        if self.start_code == code:
            return 0
        for decision in self.decisions:
            if decision.code == code:
                return decision.sample + 1
        return None


def closed_loop(model_at, signal, code, blocks, generator=None, first_index=0, settings=PRODUCT):
    """The estimator driving path B's code of the error model, one block of samples at a time.

    model_at(index) gives the model in force from CLK index on (a fixed model, or one that follows
    a temperature ramp), signal(t) the differential input in volts. The code the loop moves to
    takes effect from the sample after its decision.
    """
    from .model import held  # the model imports nothing of the estimator

    state = start(code)
    trace = Trace(start_code=state.code)
    index = first_index
    for _ in range(blocks):
        model = model_at(index)
        count = settings.pairs - state.pairs + (1 if state.previous is None else 0)
        clk_index = np.arange(index, index + count)
        path_a = clk_index % 2 == model.a_parity
        values = np.empty(count)
        for name, rows in (("A", path_a), ("B", ~path_a)):
            values[rows] = held(model, clk_index[rows], name, state.code, signal, generator)
        state, decisions = process(state, quantise(values), path_a, settings)
        if len(decisions) != 1 or decisions[0].sample != state.samples - 1:
            raise EstimatorError("a block of the closed loop did not end on its decision")
        trace.decisions.append(replace(decisions[0], sample=decisions[0].sample + first_index))
        index += count
    return trace


# INPUTS

def sine(amplitude, frequency, phase=0.0):
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * t + phase)


def band_noise(rms, low, high, tones=256, seed=1):
    """Band-limited noise as equal tones at random frequencies and phases from low to high.

    Random frequencies, because tones spaced evenly across a band centred on fs/4 come in exact
    mirror pairs about fs/4, whose product alternates from pair to pair just as a skew does.
    """
    generator = np.random.default_rng(seed)
    frequencies = generator.uniform(low, high, tones)
    phases = generator.uniform(0, 2 * np.pi, tones)
    peak = rms * math.sqrt(2 / tones)

    def signal(t):
        t = np.asarray(t, dtype=float)
        total = np.zeros_like(t)
        for frequency, phase in zip(frequencies, phases):
            total += np.sin(2 * np.pi * frequency * t + phase)
        return peak * total

    return signal


# STEADY-STATE RECORDS

def periodic_decision(codes, path_a, code, settings=PRODUCT):
    """The decision of one block fed with a record repeated end to end.

    The record must be whole periods of a coherent input in steady state, as a noise-free
    transient gives them, so that its repeats are the samples the converter would go on to
    take. Its path flags must alternate, also across the joint.
    """
    codes, path_a = _checked(codes, path_a)
    if codes.size < 2 or codes.size % 2:
        raise EstimatorError(f"a repeated record needs an even number of samples, not {codes.size}")
    if np.any(path_a[1:] == path_a[:-1]):
        raise EstimatorError("the record's path flags do not alternate")
    count = settings.pairs + 1
    repeats = -(-count // codes.size)
    _, decisions = process(start(code), np.tile(codes, repeats)[:count], np.tile(path_a, repeats)[:count], settings)
    if len(decisions) != 1:
        raise EstimatorError(f"{len(decisions)} decisions from one block")
    return decisions[0]

import numpy as np
import pytest

from outphase_hold import estimator
from outphase_hold.errors import EstimatorError
from outphase_hold.estimator import PRODUCT, Settings, closed_loop, decide, process, quantise, sine, start, vote
from outphase_hold.model import Model, PathModel

SHORT = Settings(4)  # 16 pairs a block
STEP_PS = 6.0
FIN = 9.0123e6  # no simple fraction of the sample rate
AMPLITUDE = 0.45  # V, about -1 dBFS


def synthetic(skew_ps=0.0, gain_b=1.0, offset_a=0.0, offset_b=0.0, hold_noise=0.0):
    """Error model with a linear skew table of STEP_PS a code, skew_ps of B against A at code 16."""
    path_a = PathModel(gain=1.0, offset=offset_a, a2=0.0, a3=0.0, delay=400e-12, capacitance=1e-12)
    path_b = PathModel(gain=gain_b, offset=offset_b, a2=0.0, a3=0.0, delay=(400 + skew_ps) * 1e-12,
                       capacitance=1e-12)
    table = tuple((code - 16) * STEP_PS * 1e-12 for code in range(32))
    return Model(path_a=path_a, path_b=path_b, clock_skew=table, hold_noise=hold_noise, temperature=300.0,
                 a_parity=0)


def loop(fitted, signal, code, blocks, seed=1):
    return closed_loop(lambda index: fitted, signal, code, blocks, np.random.default_rng(seed))


# ONE BLOCK BY HAND

def staircase(count, a_to_b=2, b_to_a=1):
    """Codes that rise by a_to_b on every A-to-B pair and by b_to_a on every B-to-A pair, path A first."""
    codes = [0]
    for index in range(1, count):
        codes.append(codes[-1] + (a_to_b if index % 2 else b_to_a))
    flags = np.arange(count) % 2 == 0
    return np.array(codes), flags


def test_one_block_by_hand():
    codes, flags = staircase(17)
    state, decisions = process(start(10), codes, flags, SHORT)
    assert len(decisions) == 1
    decision = decisions[0]
    assert (decision.balance, decision.spread, decision.activity) == (8 * 4 - 8 * 1, 0, 8 * 4 + 8 * 1)
    assert decision.sample == 16
    assert decision.vote == 0 and decision.code == 10  # activity far under 2^10
    assert state.pairs == 0 and state.previous == codes[-1] and state.previous_a


def test_block_starting_on_path_b_subtracts():
    codes, flags = staircase(17)
    _, decisions = process(start(10), codes, ~flags, SHORT)
    assert decisions[0].balance == -(8 * 4 - 8 * 1)


def test_pairs_only_across_paths():
    codes = np.array([0, 5, 9, 2, 2, 7])
    flags = np.array([True, True, False, False, True, False])
    state, decisions = process(start(16), codes, flags, SHORT)
    # pairs: 5 to 9 (A to B), 2 to 2 (B to A), 2 to 7 (A to B)
    assert decisions == []
    assert state.pairs == 3
    assert state.activity == 16 + 0 + 25
    assert state.parts == (16 + 0, 25) + (0,) * 6


def test_split_stream_matches_one_pass():
    generator = np.random.default_rng(3)
    codes = generator.integers(-2000, 2000, 1000)
    flags = np.arange(1000) % 2 == 1
    whole_state, whole = process(start(7), codes, flags, Settings(6))
    state, pieces = start(7), []
    for cut in np.split(np.arange(1000), [1, 90, 91, 500, 777]):
        state, decisions = process(state, codes[cut], flags[cut], Settings(6))
        pieces += decisions
    assert pieces == whole and len(whole) == 999 // 64
    assert state == whole_state


# VOTE THRESHOLDS

def test_activity_threshold():
    parts = (1,) * 8  # a balance of 8, at the ceiling of 1024 >> 7
    assert vote(parts, (1 << 10) - 1, SHORT) == 0
    assert vote(parts, 1 << 10, SHORT) == 1
    assert vote(tuple(-part for part in parts), 1 << 10, SHORT) == -1
    assert PRODUCT.activity_min == 1 << 26


@pytest.mark.parametrize("sign", [1, -1])
def test_ceiling(sign):
    activity = 1 << 20  # ceiling of 8192
    at_ceiling = tuple(sign * part for part in (1024,) * 8)
    over = tuple(sign * part for part in (1025,) + (1024,) * 7)
    assert vote(at_ceiling, activity, SHORT) == sign
    assert vote(over, activity, SHORT) == 0
    assert vote(over[::-1], activity, SHORT) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_dead_zone(sign):
    activity = 16 << 16  # dead zone of 16
    inside = tuple(sign * part for part in (2,) * 8)
    outside = tuple(sign * part for part in (3,) + (2,) * 7)
    assert vote(inside, activity, SHORT) == 0
    assert vote(outside, activity, SHORT) == sign
    assert vote(outside[::-1], activity, SHORT) == sign


@pytest.mark.parametrize("sign", [1, -1])
def test_spread_threshold(sign):
    # parts s + d, s - d and six of s: the sum is 8 s and the spread 16 d
    def parts(middle, deviation):
        return tuple(sign * part for part in (middle + deviation, middle - deviation) + (middle,) * 6)

    activity = 1 << 20
    assert estimator.spread(parts(100, 100)) == 1600
    assert vote(parts(100, 100), activity, SHORT) == 0
    assert vote(parts(100, 99), activity, SHORT) == sign
    assert vote(parts(100, 100)[::-1], activity, SHORT) == 0
    assert vote(parts(100, 99)[::-1], activity, SHORT) == sign


# RUN COUNTER

def decided(state, direction):
    """State after one block that votes direction."""
    parts = (direction * 100_000,) * 8  # between the dead zone of 16384 and the ceiling of 8388608
    return decide(state, parts, 1 << 30, 0)[0]


def test_two_equal_votes_move_the_code_against_them():
    state = decided(start(16), 1)
    assert (state.code, state.run, state.holding) == (16, 1, False)
    state = decided(state, 1)
    assert (state.code, state.run) == (15, 0)
    state = decided(decided(state, -1), -1)
    assert (state.code, state.run) == (16, 0)


def test_vote_of_the_other_sign_restarts_the_run():
    state = decided(decided(start(16), 1), -1)
    assert (state.code, state.run) == (16, -1)
    state = decided(state, 1)
    assert (state.code, state.run) == (16, 1)
    state = decided(state, 1)
    assert state.code == 15


def test_hold_clears_the_run():
    state = decided(decided(start(16), -1), 0)
    assert (state.code, state.run, state.holding) == (16, 0, True)
    assert decided(state, -1).code == 16


@pytest.mark.parametrize("code, direction", [(0, 1), (31, -1)])
def test_code_saturates(code, direction):
    state = decided(decided(start(code), direction), direction)
    assert (state.code, state.run, state.limit) == (code, 0, True)
    assert decided(state, 0).limit
    assert not start(code).limit


@pytest.mark.parametrize("code, direction", [(1, 1), (30, -1)])
def test_last_step_inside_the_range_sets_no_limit(code, direction):
    state = decided(decided(start(code), direction), direction)
    assert (state.code, state.limit) == (code - direction, False)


def test_decision_clears_the_block():
    state = decided(start(16), 1)
    assert (state.pairs, state.parts, state.activity) == (0, (0,) * 8, 0)


# CLOSED LOOP ON A SYNTHETIC MODEL

@pytest.mark.parametrize("skew_ps, target", [(18.0, 13), (-18.0, 19)])
def test_skew_moves_the_code_to_zero_skew(skew_ps, target):
    trace = loop(synthetic(skew_ps), sine(AMPLITUDE, FIN), 16, 9)
    direction = 1 if target > 16 else -1
    # one step for every two votes, then a hold at zero skew
    assert trace.codes == [16, 16, 16 + direction, 16 + direction, 16 + 2 * direction, 16 + 2 * direction,
                           target, target, target, target]
    assert [decision.vote for decision in trace.decisions[:6]] == [-direction] * 6
    assert trace.first_sample_at(target) == 6 * PRODUCT.pairs + 1


@pytest.mark.parametrize("skew_ps, rail", [(150.0, 0), (-150.0, 31)])
def test_code_stays_on_the_rail(skew_ps, rail):
    trace = loop(synthetic(skew_ps), sine(AMPLITUDE, FIN), 2 if rail == 0 else 29, 8)
    assert trace.codes[-1] == rail
    assert min(trace.codes) >= 0 and max(trace.codes) <= 31
    assert all(decision.vote == (1 if rail == 0 else -1) for decision in trace.decisions)


@pytest.mark.parametrize("level", [0.0, 0.3])
def test_dc_and_zero_hold(level):
    # noise of 12 LSB clears the activity threshold, so the spread test must hold
    trace = loop(synthetic(30.0, hold_noise=3e-3), lambda t: np.full_like(t, level), 16, 12)
    assert set(trace.codes) == {16}
    assert all(decision.vote == 0 for decision in trace.decisions)
    assert trace.decisions[0].activity > PRODUCT.activity_min


def test_zero_input_without_noise_has_no_activity():
    fitted = synthetic(30.0)
    trace = closed_loop(lambda index: fitted, lambda t: np.zeros_like(t), 16, 3)
    assert set(trace.codes) == {16} and all(decision.activity == 0 for decision in trace.decisions)


@pytest.mark.parametrize("difference", [{"gain_b": 1.01}, {"gain_b": 0.99}, {"offset_a": 0.02, "offset_b": -0.02},
                                        {"offset_a": -0.02, "offset_b": 0.02}])
def test_gain_and_offset_differences_move_no_code(difference):
    trace = loop(synthetic(0.0, **difference), sine(AMPLITUDE, FIN), 16, 6)
    assert set(trace.codes) == {16}
    moved = loop(synthetic(18.0, **difference), sine(AMPLITUDE, FIN), 16, 9)
    assert moved.codes[-1] == 13


# GARBLED INPUT

@pytest.mark.parametrize("codes, flags", [
    (np.array([0.0, 1.0]), np.array([True, False])),
    (np.array([0, 2048]), np.array([True, False])),
    (np.array([-2049, 0]), np.array([True, False])),
    (np.array([0, 1, 2]), np.array([True, False])),
    (np.array([0, 1]), np.array([1, 0])),
    (np.array([[0, 1]]), np.array([[True, False]])),
])
def test_garbled_stream_fails(codes, flags):
    with pytest.raises(EstimatorError):
        process(start(16), codes, flags, SHORT)


@pytest.mark.parametrize("code", [-1, 32, 15.0, True, "16", None])
def test_bad_start_code_fails(code):
    with pytest.raises(EstimatorError):
        start(code)


@pytest.mark.parametrize("pairs_log2", [3, 21, 8.0, True, None])
def test_bad_settings_fail(pairs_log2):
    with pytest.raises(EstimatorError):
        Settings(pairs_log2)


def test_quantiser():
    assert list(quantise([0.0, estimator.LSB * 0.49, -estimator.LSB * 0.51, 0.6, -0.6])) == [0, 0, -1, 2047, -2048]
    with pytest.raises(EstimatorError):
        quantise([0.0, float("nan")])

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import estimator_vectors as vectors  # noqa: E402
from outphase_hold import estimator  # noqa: E402
from outphase_hold.errors import EstimatorError  # noqa: E402

SHORTEST = estimator.Settings(4)


def even(rising, falling=()):
    return [(rising, falling)] * 8


# Squares of 200 and 199 in every part give a balance of 0.5 % of the activity, under the
# ceiling of 0.78 % and above the dead zone.
LATE = even([200], [199])
EARLY = even([199], [200])


# Reset held over edges 0 to 2, released before edge 3. The logic leaves reset after edge 4
# and samples its enable from edge 5, so an enable raised at edge 7 runs the estimator from
# edge 10, which works on the code given at edge 9. The two blocks of 16 pairs end on samples
# 16 and 32, at edges 26 and 42, and their codes show nine edges later.
def two_blocks(blocks, start=10, tail=12):
    record = vectors.Record(SHORTEST)
    record.start_case("two blocks")
    record.hold_reset(3)
    record.idle(4, start)
    record.run(vectors.crafted(blocks, SHORTEST, tail), 2 * SHORTEST.pairs + 1 + tail, start)
    record.idle(4, 3)
    return vectors.expected(record)


def test_kinds_of_edges():
    kinds = vectors.edge_kinds([1, 1, 0, 0, 0, 0, 0, 0, 2, 0, 0, 0], [1] * 12)
    assert kinds == ["reset"] * 4 + ["off"] * 3 + ["on", "reset", "reset", "off", "off"]


def test_a_to_b_squares_step_the_code_down():
    result = two_blocks([LATE, LATE])
    assert result.decisions == [(35, 1, 10), (51, 1, 9)]
    assert list(result.trim[7:10]) == [10, 10, 10]
    assert list(result.trim[49:52]) == [10, 10, 9]
    assert list(result.holding[33:37]) == [1, 1, 0, 0]
    assert list(result.trim[-4:]) == [9, 9, 9, 3]
    assert result.phase[9] == 1 and result.phase[10] == 0
    assert abs(result.adc[10] - result.adc[9]) == 200
    assert abs(result.adc[11] - result.adc[10]) == 199


def test_b_to_a_squares_step_the_code_up():
    result = two_blocks([EARLY, EARLY])
    assert result.decisions == [(35, -1, 10), (51, -1, 11)]
    assert result.trim[51] == 11 and result.trim[50] == 10


def test_quiet_block_holds():
    result = two_blocks([LATE, even([3])])
    assert result.decisions == [(35, 1, 10), (51, 0, 10)]
    assert list(result.holding[49:52]) == [0, 0, 1]


def test_decision_cut_by_the_enable_is_dropped():
    result = two_blocks([LATE, LATE], tail=12)
    cut = vectors.Record(SHORTEST)
    cut.start_case("cut")
    cut.hold_reset(3)
    cut.idle(4, 10)
    cut.run(vectors.crafted([LATE, LATE], SHORTEST, 0), 2 * SHORTEST.pairs + 1, 10)
    cut.idle(6, 12)
    shortened = vectors.expected(cut)
    assert shortened.decisions == [(35, 1, 10)]
    assert list(shortened.trim[-4:]) == [10, 12, 12, 12]
    assert len(result.decisions) == 2


def test_written_file(tmp_path):
    result = two_blocks([LATE, LATE])
    path = tmp_path / "vectors.vec"
    vectors.write(result, path)
    lines = path.read_text().splitlines()
    assert lines[0] == f"skew_estimator_vectors 4 {len(result.reset)}"
    assert len(lines) == len(result.reset) + 1
    assert lines[52].split() == ["1", "0", "1", str(result.phase[51]), str(result.adc[51]), "10", "9", "0", "0"]


def test_record_must_open_in_reset():
    record = vectors.Record(SHORTEST)
    record.idle(3, 10)
    with pytest.raises(EstimatorError):
        vectors.expected(record)


def test_pin_code_out_of_range():
    record = vectors.Record(SHORTEST)
    record.hold_reset(3)
    record.idle(3, 32)
    with pytest.raises(EstimatorError):
        vectors.expected(record)


def test_garbled_reset_field():
    with pytest.raises(EstimatorError):
        vectors.edge_kinds([1, 3, 0], [0, 0, 0])


def test_crafted_stretch_of_the_wrong_length():
    record = vectors.Record(SHORTEST)
    record.hold_reset(3)
    record.idle(4, 10)
    record.run(vectors.crafted([LATE], SHORTEST, 0), SHORTEST.pairs, 10)
    record.idle(4, 10)
    with pytest.raises(EstimatorError):
        vectors.expected(record)


def test_crafted_blocks_sit_on_the_vote_edges():
    settings = vectors.SHORT
    blocks = vectors.crafted_blocks()
    codes, path_a = vectors.crafted(blocks, settings, 0)(0, len(blocks) * settings.pairs + 1, 16)
    _, decisions = estimator.process(estimator.start(16), codes, path_a, settings)
    assert [decision.vote for decision in decisions] == [0, 1, 0, 1, 0, 1, 0, 1, -1, -1]
    assert [decision.activity for decision in decisions[:2]] == [16383, 16384]
    assert decisions[2].balance == decisions[2].activity >> 16
    assert decisions[3].balance == (decisions[3].activity >> 16) + 1
    assert decisions[4].spread == 2 * abs(decisions[4].balance)
    assert decisions[5].spread < 2 * abs(decisions[5].balance)
    assert decisions[6].balance == (decisions[6].activity >> 7) + 1
    assert decisions[7].balance == decisions[7].activity >> 7


def test_step_beyond_the_range_sets_the_limit():
    result = two_blocks([EARLY, EARLY], start=31)
    assert result.decisions == [(35, -1, 31), (51, -1, 31)]
    assert list(result.limit[49:52]) == [0, 0, 1]
    assert list(result.limit[-4:]) == [1, 1, 1, 0]

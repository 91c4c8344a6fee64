import io

import numpy as np
import pytest

from outphase_hold import CaptureError, SampleTable, find_capture, read_samples, split_captures, write_samples
from synthetic import CASES

FILES = CASES / "captures"
BAD = sorted(path for path in FILES.glob("*.csv") if path.stem != "good")


# CSV FORMAT

def test_read_good():
    table = read_samples(FILES / "good.csv")
    assert list(table.clk_index) == [10, 11, 12, 13, 14, 15]
    assert list(table.path) == ["B", "A", "B", "A", "B", "A"]
    assert list(table.capture) == [False, True, True, True, False, False]
    assert list(table.mode) == ["a", "a", "a", "a", "b", "b"]
    assert list(table.code) == [16, 16, 16, 16, 8, 8]
    assert list(table.value) == [0.2, 0.125, 0.2, -0.0625, 0.2, 0.3]


@pytest.mark.parametrize("path", BAD, ids=lambda path: path.stem)
def test_read_bad(path):
    with pytest.raises(CaptureError):
        read_samples(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(CaptureError, match="No such file"):
        read_samples(tmp_path / "absent.csv")


def test_round_trip(tmp_path):
    table = SampleTable.build(np.arange(5, 12), np.where(np.arange(7) % 2, "A", "B"),
                              np.linspace(-0.4, 0.4, 7) + 1e-9 / 3, capture=[0, 0, 1, 1, 1, 1, 0],
                              mode="b", code=24)
    write_samples(table, tmp_path / "samples.csv")
    again = read_samples(tmp_path / "samples.csv")
    for name in ("clk_index", "path", "capture", "mode", "code", "value"):
        assert np.array_equal(getattr(again, name), getattr(table, name))

    stream = io.StringIO()
    write_samples(table, stream)
    assert stream.getvalue().splitlines()[0] == "clk_index,path,capture,mode,code,value"


# CAPTURE RUNS

def runs_table():
    clk_index = np.arange(40)
    capture = np.zeros(40, dtype=int)
    capture[4:14] = 1  # mode a at code 16
    capture[18:34] = 1  # mode b, code 8 then 24 with capture left high
    mode = np.where(clk_index < 16, "a", "b")
    code = np.where(clk_index < 26, 16, 24)
    code[16:26] = 8
    return SampleTable.build(clk_index, np.where(clk_index % 2, "A", "B"), clk_index * 0.01,
                             capture=capture, mode=mode, code=code)


def test_split_captures():
    captures = split_captures(runs_table())
    assert [(c.mode[0], int(c.code[0]), int(c.clk_index[0]), len(c)) for c in captures] == [
        ("a", 16, 4, 10), ("b", 8, 18, 8), ("b", 24, 30, 4)]
    assert len(find_capture(captures, "b", 24)) == 4
    with pytest.raises(CaptureError, match="missing capture in mode both at code 16"):
        find_capture(captures, "both", 16)
    with pytest.raises(CaptureError, match="2 captures"):
        find_capture(captures + captures[:1], "a", 16)


def test_split_breaks_at_gaps():
    table = runs_table()
    keep = np.ones(len(table), dtype=bool)
    keep[8] = False
    captures = split_captures(table.select(keep))
    assert [int(c.clk_index[0]) for c in captures][:2] == [4, 9]


def test_append_keeps_input_phase():
    first = SampleTable.build(np.arange(70), "A", np.zeros(70))
    later = SampleTable.build(np.arange(10, 20), "B", np.arange(10.0), mode="both", code=17)
    joined = first.append(later, 64)
    assert list(joined.clk_index[70:]) == list(range(138, 148))
    assert list(joined.code[70:]) == [17] * 10
    assert list(SampleTable.build([], "A", []).append(later, 64).clk_index) == list(range(10, 20))


def test_table_rejects_bad_columns():
    with pytest.raises(CaptureError, match="length"):
        SampleTable(np.arange(3), np.array(["A"] * 3), np.ones(3), np.array(["a"] * 3), np.ones(2), np.ones(3))
    with pytest.raises(CaptureError, match="negative"):
        SampleTable.build([-1, 0], "A", [0.0, 0.0])
    with pytest.raises(CaptureError, match="code"):
        SampleTable.build([0, 1], "A", [0.0, 0.0], code=-1)

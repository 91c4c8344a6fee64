import numpy as np
import pytest

from outphase_hold import WaveformError, read_waveform_samples, read_wrdata
from outphase_hold.waveform import clock_edges
from synthetic import clocked_waveform, write_wrdata


def written(tmp_path, name="bench.data", drop=(), rename=None, **options):
    names, columns, expected = clocked_waveform(**options)
    keep = [index for index, column in enumerate(names) if column not in drop]
    names = [names[index] for index in keep]
    columns = [columns[index] for index in keep]
    if rename:
        names = [rename(column) for column in names]
    path = tmp_path / name
    write_wrdata(path, names, columns[0], columns[1:])
    return path, expected


def check(table, expected):
    assert len(table) == len(expected)
    assert list(table.clk_index) == [row["clk_index"] for row in expected]
    assert list(table.path) == [row["path"] for row in expected]
    assert list(table.capture) == [row["capture"] for row in expected]
    assert list(table.mode) == [row["mode"] for row in expected]
    assert list(table.code) == [row["code"] for row in expected]
    assert np.allclose(table.value, [row["value"] for row in expected], atol=1e-8)


# KNOWN WAVEFORMS

def test_samples(tmp_path):
    path, expected = written(tmp_path)
    table = read_waveform_samples(path)
    check(table, expected)
    assert len(table) == 16
    assert table.code[9] == 16 and table.code[10] == 22

    edges, reset, threshold = clock_edges(read_wrdata(path))
    assert edges[0] == pytest.approx(expected[0]["edge_s"], abs=1e-15)
    assert reset == pytest.approx(130.5e-9, abs=1e-15)
    assert threshold == pytest.approx(0.9)


def test_shifted_reset(tmp_path):
    early, expected_early = written(tmp_path, "early.data", reset_ns=130.0)
    late, expected_late = written(tmp_path, "late.data", reset_ns=185.0)
    table_early = read_waveform_samples(early)
    table_late = read_waveform_samples(late)
    check(table_late, expected_late)
    assert np.allclose(table_late.value[:10], table_early.value[1:11], atol=1e-8)


def test_names_without_voltage_and_given_supply(tmp_path):
    path, expected = written(tmp_path, rename=lambda name: name[2:-1].upper() if name.startswith("v(") else name)
    check(read_waveform_samples(path, vdd=1.8), expected)


def test_offset_inside_the_slot(tmp_path):
    path, expected = written(tmp_path)
    values = [row["value"] for row in expected]
    table = read_waveform_samples(path, offset=20e-9)
    assert len(table) == len(expected) + 1
    assert np.allclose(table.value[:len(expected)], values, atol=1e-8)

    early = read_waveform_samples(path, offset=2e-9)
    assert np.allclose(early.value[1:len(expected)], values[:-1], atol=1e-8)
    with pytest.raises(WaveformError, match="outside"):
        read_waveform_samples(path, offset=55e-9)


# BAD FILES

def test_missing_column(tmp_path):
    path, _ = written(tmp_path, drop=("v(phase)",))
    with pytest.raises(WaveformError, match="missing column phase"):
        read_waveform_samples(path)


def test_no_edges(tmp_path):
    names, columns, _ = clocked_waveform()
    columns[names.index("v(clk)")] = np.zeros_like(columns[0])
    write_wrdata(tmp_path / "flat.data", names, columns[0], columns[1:])
    with pytest.raises(WaveformError, match="no edges"):
        read_waveform_samples(tmp_path / "flat.data")


def test_no_edges_after_reset(tmp_path):
    path, _ = written(tmp_path, reset_ns=960.0)
    with pytest.raises(WaveformError, match="after RSTN"):
        read_waveform_samples(path)


def test_reset_never_released(tmp_path):
    path, _ = written(tmp_path, reset_ns=5000.0)
    with pytest.raises(WaveformError, match="RSTN never rises"):
        read_waveform_samples(path)


def test_reset_on_a_clock_edge(tmp_path):
    path, _ = written(tmp_path, reset_ns=156.7)
    with pytest.raises(WaveformError, match="ambiguous"):
        read_waveform_samples(path)


@pytest.mark.parametrize("garble", ["word", "fields", "empty", "no_names", "repeated_time"])
def test_unparsable(tmp_path, garble):
    path, _ = written(tmp_path)
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[200] = lines[200].replace(lines[200].split()[3], "abc")
    elif garble == "fields":
        lines[200] = " ".join(lines[200].split()[:-1])
    elif garble == "empty":
        lines = []
    elif garble == "no_names":
        lines = lines[1:]
    elif garble == "repeated_time":
        lines[0] = lines[0].replace("v(rstn)", "time")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveform_samples(path)

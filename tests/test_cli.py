import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from outphase_hold import SampleTable, write_samples
from outphase_hold.cli import main as outphase_main
from outphase_hold.procedure import main as procedure_main
from outphase_hold.sinefit import main as sinefit_main
from outphase_hold.spectrum import main as spectrum_main
from outphase_hold.waveform import main as waveform_main
from synthetic import (CASES, both_capture, clocked_waveform, load_case, single_captures, spectrum_record,
                       write_wrdata)

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(number)
    return values


def with_settling(capture, count=4):
    """A capture preceded by its settling samples, with capture low."""
    start = int(capture.clk_index[0])
    clk_index = np.arange(start - count, start)
    path = np.where(clk_index % 2 == capture.clk_index[0] % 2, capture.path[0], "AB".replace(capture.path[0], ""))
    settling = SampleTable.build(clk_index, path, np.zeros(count), capture=0, mode=capture.mode[0],
                                 code=capture.code[0])
    return settling.concatenate(capture)


def write_tester_file(path, captures):
    table = with_settling(captures[0])
    for capture in captures[1:]:
        table = table.concatenate(with_settling(capture))
    write_samples(table, path)


# SPECTRUM

def test_spectrum(tmp_path, capsys):
    case = load_case(CASES / "spectrum" / "hd3_worst.toml")
    write_samples(SampleTable.build(np.arange(100, 164), "A", spectrum_record(case)), tmp_path / "samples.csv")
    assert spectrum_main([str(tmp_path / "samples.csv")]) == 0
    result = figures(capsys.readouterr().out)
    assert result["alias_spur_dbc"] == pytest.approx(-62.0, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(64.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(53.6949, abs=0.01)
    assert result["fin_bin"] == 29


def test_spectrum_of_the_captured_rows(tmp_path, capsys):
    case = load_case(CASES / "spectrum" / "hd2_worst.toml")
    values = np.concatenate([np.zeros(4), spectrum_record(case), np.zeros(6)])
    capture = np.r_[np.zeros(4), np.ones(70)].astype(int)
    write_samples(SampleTable.build(np.arange(74), "A", values, capture=capture), tmp_path / "samples.csv")
    assert spectrum_main([str(tmp_path / "samples.csv"), "--captured", "--mode", "both"]) == 0
    assert figures(capsys.readouterr().out)["sfdr_db"] == pytest.approx(63.0, abs=0.01)
    assert spectrum_main([str(tmp_path / "samples.csv")]) == 1
    assert spectrum_main([str(tmp_path / "samples.csv"), "--captured", "--mode", "a"]) == 1


def test_spectrum_plot(tmp_path, capsys):
    case = load_case(CASES / "spectrum" / "alias_minus60.toml")
    write_samples(SampleTable.build(np.arange(64), "A", spectrum_record(case)), tmp_path / "samples.csv")
    assert spectrum_main([str(tmp_path / "samples.csv"), "--plot", str(tmp_path / "spectrum.png")]) == 0
    assert (tmp_path / "spectrum.png").stat().st_size > 0


def test_spectrum_fails_on_garbled_file(tmp_path, capsys):
    assert spectrum_main([str(CASES / "captures" / "nan_value.csv")]) == 1
    assert "error:" in capsys.readouterr().err
    write_samples(SampleTable.build(np.arange(63), "A", np.zeros(63)), tmp_path / "short.csv")
    assert spectrum_main([str(tmp_path / "short.csv")]) == 1
    assert spectrum_main([str(tmp_path / "absent.csv")]) == 1


# PROCEDURE

def test_procedure_asks_for_the_neighbour(tmp_path, capsys):
    case = load_case(CASES / "procedure" / "curved_up.toml")
    captures = single_captures(case)
    write_tester_file(tmp_path / "first.csv", captures)
    assert procedure_main([str(tmp_path / "first.csv")]) == 0
    result = figures(capsys.readouterr().out)
    assert result["code"] == 19 and "final_code" not in result

    captures.append(both_capture(case, 19))
    write_tester_file(tmp_path / "second.csv", captures)
    assert procedure_main([str(tmp_path / "second.csv")]) == 3
    output = capsys.readouterr()
    assert figures(output.out)["neighbour_code"] == 20
    assert "code 20 is needed" in output.err

    captures.append(both_capture(case, 20, 1))
    write_tester_file(tmp_path / "third.csv", captures)
    assert procedure_main([str(tmp_path / "third.csv")]) == 0
    result = figures(capsys.readouterr().out)
    assert result["residual_skew_ps"] == pytest.approx(-7.2, abs=0.01)
    assert result["final_code"] == 20


def test_procedure_steps_twice(tmp_path, capsys):
    case = load_case(CASES / "procedure" / "walk_two_steps.toml")
    captures = single_captures(case) + [both_capture(case, 13), both_capture(case, 12, 1)]
    write_tester_file(tmp_path / "second.csv", captures)
    assert procedure_main([str(tmp_path / "second.csv")]) == 3
    output = capsys.readouterr()
    result = figures(output.out)
    assert result["neighbour_code"] == 12
    assert result["neighbour_residual_skew_ps"] == pytest.approx(6.0, abs=0.01)
    assert result["residual_skew_code12_ps"] == pytest.approx(6.0, abs=0.01)
    assert "code 11 is needed" in output.err

    captures.append(both_capture(case, 11, 2))
    write_tester_file(tmp_path / "third.csv", captures)
    assert procedure_main([str(tmp_path / "third.csv")]) == 0
    result = figures(capsys.readouterr().out)
    assert result["residual_skew_ps"] == pytest.approx(12.5, abs=0.01)
    assert result["final_code"] == 11
    assert result["residual_skew_code11_ps"] == pytest.approx(-0.5, abs=0.01)
    assert result["final_residual_skew_ps"] == pytest.approx(-0.5, abs=0.01)


def test_procedure_fails_when_the_residual_grows(tmp_path, capsys):
    case = load_case(CASES / "procedure" / "walk_grows.toml")
    captures = single_captures(case) + [both_capture(case, 13), both_capture(case, 12, 1)]
    write_tester_file(tmp_path / "captures.csv", captures)
    assert procedure_main([str(tmp_path / "captures.csv")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "grows" in output.err


def test_procedure_fails_out_of_range(tmp_path, capsys):
    case = load_case(CASES / "procedure" / "out_of_range_early.toml")
    write_tester_file(tmp_path / "captures.csv", single_captures(case))
    assert procedure_main([str(tmp_path / "captures.csv")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "outside 0..31" in output.err


def test_procedure_fails_on_missing_capture(tmp_path, capsys):
    case = load_case(CASES / "procedure" / "wrap_late.toml")
    write_tester_file(tmp_path / "captures.csv", single_captures(case)[:2])
    assert procedure_main([str(tmp_path / "captures.csv")]) == 1
    assert "missing capture in mode b at code 24" in capsys.readouterr().err


# WAVEFORM AND SINE FIT

def test_waveform_to_csv(tmp_path, capsys):
    names, columns, expected = clocked_waveform()
    write_wrdata(tmp_path / "bench.data", names, columns[0], columns[1:])
    assert waveform_main([str(tmp_path / "bench.data"), "-o", str(tmp_path / "samples.csv")]) == 0
    result = figures(capsys.readouterr().out)
    assert result["samples"] == len(expected)
    assert result["captured"] == sum(row["capture"] for row in expected)

    assert sinefit_main([str(tmp_path / "samples.csv"), "--path", "A"]) == 0
    assert "amplitude_v" in figures(capsys.readouterr().out)


def test_waveform_fails_on_missing_column(tmp_path, capsys):
    names, columns, _ = clocked_waveform()
    write_wrdata(tmp_path / "bench.data", names[:-1], columns[0], columns[1:-1])
    assert waveform_main([str(tmp_path / "bench.data")]) == 1
    assert "missing column t4" in capsys.readouterr().err


# ENTRY POINTS

def test_dispatcher(capsys):
    assert outphase_main(["nonsense"]) == 2
    assert outphase_main(["spectrum", str(CASES / "captures" / "empty.csv")]) == 1


def test_module_entry_points(tmp_path):
    case = load_case(CASES / "spectrum" / "alias_minus60.toml")
    write_samples(SampleTable.build(np.arange(64), "B", spectrum_record(case)), tmp_path / "samples.csv")
    for command in (["-m", "outphase_hold.spectrum"], ["-m", "outphase_hold", "spectrum"]):
        done = subprocess.run([sys.executable, *command, str(tmp_path / "samples.csv")], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["alias_spur_dbc"] == pytest.approx(-60.0, abs=0.01)

    done = subprocess.run([sys.executable, "-m", "outphase_hold.spectrum", str(CASES / "captures" / "nan_value.csv")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "error:" in done.stderr


def test_environment_gives_values_in_order_and_names_every_missing_one(monkeypatch):
    from outphase_hold.errors import OutphaseError
    from outphase_hold.report import environment

    monkeypatch.setenv("SIGNOFF_DIR", "/runs/a")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert environment("SIGNOFF_VDD", "SIGNOFF_DIR") == ["1.8", "/runs/a"]
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    with pytest.raises(OutphaseError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST not set"):
        environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from outphase_hold import SampleTable, write_samples
from synthetic import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import Unreadable, main, read_model, read_spectrum, read_trim, settling_points  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SPECTRUM_CODE = 17
ALIAS_DBC = -70.0
TAU_NS = 2.0
STEP_PS = {"tt": 5.5, "ss_cold": 6.5, "ff_hot": 5.0}


# SYNTHETIC RUN FOLDER

def skew_ps(corner, code):
    return STEP_PS[corner] * (code - 16) + 3.0


def model_alias(corner, code):
    return -90.0 + 20 * math.log10(1 + abs(code - 16)) + (2.0 if corner == "ss_cold" else 0.0)


def write_spectrum(folder, printed_alias=ALIAS_DBC, code=SPECTRUM_CODE):
    folder.mkdir(parents=True)
    index = np.arange(64)
    values = 0.5 * np.sin(2 * np.pi * 29 * index / 64 + 0.3)
    values += 0.5 * 10 ** (ALIAS_DBC / 20) * np.sin(2 * np.pi * 3 * index / 64 + 1.1)
    table = SampleTable.build(index + 40, np.where(index % 2, "B", "A"), values, capture=1, mode="both",
                              code=SPECTRUM_CODE)
    write_samples(table, folder / "captures.csv")
    (folder / "command.log").write_text(
        "spectrum_captures: 6.42 us simulated in 9.0 CPU min\n"
        f"code = 16\nfinal_code = {code}\nalias_spur_dbc = {printed_alias}\nsfdr_db = 80\n")


def write_trim(folder, corner, codes=range(32)):
    folder.mkdir(parents=True)
    lines = [" code            skew_ps        "]
    lines += [f" {code:.8e} {skew_ps(corner, code): .8e} " for code in codes]
    (folder / "trim_skew.dat").write_text("\n".join(lines) + "\n")
    mid = skew_ps(corner, 16)
    (folder / "run.log").write_text(f"skew_mid_ps = {mid:.2f}\nrange_minus_ps = {mid - skew_ps(corner, 0):.2f}\n"
                                    f"range_plus_ps = {skew_ps(corner, 31) - mid:.2f}\nstep_max_ps = 9\n")


def write_settling(folder, tau_ns=TAU_NS, printed=None):
    folder.mkdir(parents=True)
    time_ns = np.arange(-2.0, 49.5 + 1e-6, 0.01)
    output = np.where(time_ns < 0, -0.5, 0.5 - np.exp(-np.maximum(time_ns, 0) / tau_ns))
    clk = np.clip((time_ns + 0.25) / 0.5, 0, 1) * 1.8
    hold = np.clip((time_ns - 1.5) / 0.3, 0, 1) * 1.8
    write_wrdata(folder / "settling_wave.dat", ["time", "vd", "clk", "hold"], time_ns * 1e-9, [output, clk, hold])
    settle_ns = tau_ns * math.log(1000) if printed is None else printed
    (folder / "run.log").write_text(f"step_size_v = 1\nsettle_ns = {settle_ns:.4f}\nsettle_from_hold_ns = 9\n")


def write_model(folder, corner):
    folder.mkdir(parents=True)
    rows = ["code,model_alias_dbc"] + [f"{code},{model_alias(corner, code):.3f}" for code in range(32)]
    (folder / "alias_vs_code.csv").write_text("\n".join(rows) + "\n")
    if corner == "tt":
        (folder / "transistor_alias.csv").write_text("code,transistor_alias_dbc\n16,-86.0\n20,-75.5\n")


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    write_spectrum(spec / "spectrum" / "tt")
    for corner in CORNERS:
        write_trim(spec / "trim" / corner, corner)
        write_model(spec / "model" / corner, corner)
    write_settling(spec / "settling" / "tt_temp_-40")
    write_settling(spec / "settling" / "tt_temp_85", tau_ns=1.5)
    write_settling(spec / "settling" / "ss_cold_temp_-40", tau_ns=3.0)
    return tmp_path / "run"


def pictures(folder):
    return sorted(path.name for path in folder.glob("*.png"))


# KNOWN CURVES

def test_spectrum_record(run):
    data = read_spectrum(run / "spec" / "spectrum" / "tt")
    assert data.code == SPECTRUM_CODE
    assert data.figures.alias_bin == 3
    assert data.figures.alias_spur_dbc == pytest.approx(ALIAS_DBC, abs=0.01)


def test_trim_table(run):
    codes, skew = read_trim(run / "spec" / "trim" / "ss_cold")
    assert list(codes) == list(range(32))
    assert skew[0] == pytest.approx(-101.0)
    assert skew[31] == pytest.approx(100.5)


def test_settling_time(run):
    points = settling_points(run / "spec" / "settling", "tt")
    assert [point.label for point in points] == ["tt, -40 C", "tt, 85 C"]
    assert points[0].final == pytest.approx(0.5, abs=1e-9)
    assert points[0].settle_ns == pytest.approx(TAU_NS * math.log(1000), abs=0.02)
    assert points[1].settle_ns == pytest.approx(1.5 * math.log(1000), abs=0.02)


def test_model_tables(run):
    (codes, alias), (codes_tt, alias_tt) = read_model(run / "spec" / "model" / "tt", True)
    assert alias[16] == pytest.approx(-90.0)
    assert alias[20] == pytest.approx(model_alias("tt", 20), abs=1e-3)
    assert list(codes_tt) == [16, 20]
    assert list(alias_tt) == [-86.0, -75.5]
    model, transistors = read_model(run / "spec" / "model" / "ff_hot", False)
    assert transistors is None


def test_all_curves(run, tmp_path):
    out = tmp_path / "doc"
    assert main(["--run", str(run), "--out", str(out)]) == 0
    assert pictures(out) == sorted(datasheet_plots.PICTURES.values())
    for path in out.glob("*.png"):
        assert 5_000 < path.stat().st_size < 200_000


def test_skip_model(run, tmp_path, capsys):
    for corner in CORNERS:
        for path in (run / "spec" / "model" / corner).iterdir():
            path.unlink()
    out = tmp_path / "doc"
    assert main(["--run", str(run), "--out", str(out), "--skip-model"]) == 0
    assert "skipped: datasheet_alias_code.png" in capsys.readouterr().err
    assert "datasheet_alias_code.png" not in pictures(out)
    assert len(pictures(out)) == 3


# MISSING OR GARBLED INPUT

def fails(run, tmp_path, capsys, *options):
    out = tmp_path / "doc"
    assert main(["--run", str(run), "--out", str(out), *options]) == 1
    assert not out.exists() or pictures(out) == []
    return capsys.readouterr().err


def test_model_missing_fails(run, tmp_path, capsys):
    (run / "spec" / "model" / "tt" / "transistor_alias.csv").unlink()
    assert "transistor_alias.csv is missing" in fails(run, tmp_path, capsys)


def test_no_run_folder(tmp_path, capsys):
    assert "is missing" in fails(tmp_path / "nowhere", tmp_path, capsys)


def test_trim_corner_missing(run, tmp_path, capsys):
    (run / "spec" / "trim" / "ff_hot" / "trim_skew.dat").unlink()
    assert "trim_skew.dat is missing" in fails(run, tmp_path, capsys, "--skip-model")


@pytest.mark.parametrize("codes", [range(31), [*range(16), 17, 16, *range(18, 32)]], ids=["short", "swapped"])
def test_trim_codes_garbled(run, tmp_path, capsys, codes):
    folder = run / "spec" / "trim" / "tt"
    shutil.rmtree(folder)
    write_trim(folder, "tt", codes)
    assert "codes are not 0 to 31 in order" in fails(run, tmp_path, capsys, "--skip-model")


@pytest.mark.parametrize("word, message", [("nan", "row 12: not finite"), ("-3.5e+0l", "row 12: not a row of numbers")])
def test_trim_not_numbers(run, tmp_path, capsys, word, message):
    path = run / "spec" / "trim" / "tt" / "trim_skew.dat"
    lines = path.read_text().splitlines()
    lines[11] = f" 1.00000000e+01 {word}"
    path.write_text("\n".join(lines) + "\n")
    assert message in fails(run, tmp_path, capsys, "--skip-model")


def test_trim_header(run, tmp_path, capsys):
    path = run / "spec" / "trim" / "tt" / "trim_skew.dat"
    path.write_text(path.read_text().replace("skew_ps", "skew", 1))
    assert "header" in fails(run, tmp_path, capsys, "--skip-model")


def test_model_codes_repeated(run, tmp_path, capsys):
    path = run / "spec" / "model" / "tt" / "transistor_alias.csv"
    path.write_text("code,transistor_alias_dbc\n16,-86.0\n16,-85.0\n")
    assert "repeated" in fails(run, tmp_path, capsys)


def test_spectrum_disagrees_with_bench(run, tmp_path, capsys):
    folder = run / "spec" / "spectrum" / "tt"
    shutil.rmtree(folder)
    write_spectrum(folder, printed_alias=-75.0)
    assert "the bench printed -75.00 dBc" in fails(run, tmp_path, capsys, "--skip-model")


def test_spectrum_without_final_code(run, tmp_path, capsys):
    log = run / "spec" / "spectrum" / "tt" / "command.log"
    log.write_text(log.read_text().replace("final_code", "neighbour_code"))
    assert "no final_code" in fails(run, tmp_path, capsys, "--skip-model")


def test_spectrum_garbled_figure(run, tmp_path, capsys):
    log = run / "spec" / "spectrum" / "tt" / "command.log"
    log.write_text(log.read_text().replace(f"final_code = {SPECTRUM_CODE}", "final_code = 1x"))
    assert "final_code is '1x', not a number" in fails(run, tmp_path, capsys, "--skip-model")


def test_spectrum_capture_at_another_code(run, tmp_path, capsys):
    log = run / "spec" / "spectrum" / "tt" / "command.log"
    log.write_text(log.read_text().replace(f"final_code = {SPECTRUM_CODE}", "final_code = 18"))
    assert "missing capture in mode both at code 18" in fails(run, tmp_path, capsys, "--skip-model")


def test_settling_missing(run, tmp_path, capsys):
    (run / "spec" / "settling" / "tt_temp_85" / "settling_wave.dat").unlink()
    assert "settling_wave.dat is missing" in fails(run, tmp_path, capsys, "--skip-model")


def test_settling_disagrees_with_deck(run, tmp_path, capsys):
    folder = run / "spec" / "settling" / "tt_temp_85"
    shutil.rmtree(folder)
    write_settling(folder, tau_ns=1.5, printed=2 * 1.5 * math.log(1000))
    assert "the deck printed 20.72 ns" in fails(run, tmp_path, capsys, "--skip-model")


def test_trim_disagrees_with_deck(run, tmp_path, capsys):
    log = run / "spec" / "trim" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("range_plus_ps = 75.00", "range_plus_ps = 150.00"))
    assert "range_plus_ps 75.00, the deck printed 150.00" in fails(run, tmp_path, capsys, "--skip-model")


def test_settling_corner_missing(run, tmp_path, capsys):
    assert "holds no run at ff_hot" in fails(run, tmp_path, capsys, "--skip-model", "--settling-corner", "ff_hot")


def test_settling_never_leaves_band(run, tmp_path, capsys):
    path = run / "spec" / "settling" / "tt_temp_-40" / "settling_wave.dat"
    time_ns = np.arange(-2.0, 49.5 + 1e-6, 0.01)
    flat = np.full_like(time_ns, 0.5)
    write_wrdata(path, ["time", "vd", "clk", "hold"], time_ns * 1e-9, [flat, flat, flat])
    assert "never leaves the settling band" in fails(run, tmp_path, capsys, "--skip-model")


def test_settling_window_cut_short(run, tmp_path, capsys):
    path = run / "spec" / "settling" / "tt_temp_-40" / "settling_wave.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    assert "not 0 to 49.5 ns" in fails(run, tmp_path, capsys, "--skip-model")


def test_unreadable_is_an_exception():
    with pytest.raises(Unreadable):
        datasheet_plots.parse_table("code skew_ps\n", ("code", "skew_ps"), "table")

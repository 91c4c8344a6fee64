import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from schematic_compare import FIGURES, main  # noqa: E402


def make_run(folder, offset, points=("tt",), log="run.log", skip=None, text=None):
    for bench, names in FIGURES.items():
        for point in points:
            run = folder / "spec" / bench / point
            run.mkdir(parents=True)
            lines = [f"{name} = {index + offset}" for index, name in enumerate(names) if name != skip]
            (run / log).write_text("title\n" + "\n".join(lines) + "\n" + (text or ""))
    return folder


def write_table(tmp_path, schematic, extracted):
    out = tmp_path / "compare.md"
    status = main(["--schematic", str(schematic), "--extracted", str(extracted), "--command", "make compare",
                   "--commit", "0123abc", "--out", str(out)])
    return status, out.read_text()


def test_difference_is_extracted_less_schematic(tmp_path):
    schematic = make_run(tmp_path / "schematic", 10)
    extracted = make_run(tmp_path / "extracted", 12.5, log="command.log")
    status, text = write_table(tmp_path, schematic, extracted)
    assert status == 0
    assert "| spectrum | tt | alias_spur_dbc | 10 | 12.5 | 2.5 |" in text
    assert "| noise | tt | noise_uvrms | 10 | 12.5 | 2.5 |" in text
    assert "| trim | tt | step_min_ps | 13 | 15.5 | 2.5 |" in text
    assert "on commit 0123abc" in text
    assert "Every figure was read from both runs." in text


def test_last_printed_value_counts_and_samples_are_left_out(tmp_path):
    schematic = make_run(tmp_path / "schematic", 1, points=("tt", "tt_sample_1"), text="settle_ns = 7\n")
    extracted = make_run(tmp_path / "extracted", 1, points=("tt", "tt_sample_1"))
    status, text = write_table(tmp_path, schematic, extracted)
    assert status == 0
    assert "| settling | tt | settle_ns | 7 | 1 | -6 |" in text
    assert "tt_sample_1" not in text


def test_missing_figure_fails(tmp_path):
    schematic = make_run(tmp_path / "schematic", 1)
    extracted = make_run(tmp_path / "extracted", 1, skip="pm_cm_deg")
    status, text = write_table(tmp_path, schematic, extracted)
    assert status == 1
    assert "prints no pm_cm_deg" in text


@pytest.mark.parametrize("garbled", ["nan", "-85.1dB"])
def test_garbled_figure_fails(tmp_path, garbled):
    schematic = make_run(tmp_path / "schematic", 1, skip="sfdr_db", text=f"sfdr_db = {garbled}\n")
    extracted = make_run(tmp_path / "extracted", 1)
    status, text = write_table(tmp_path, schematic, extracted)
    assert status == 1
    assert "prints sfdr_db = " in text and garbled in text


def test_missing_bench_fails(tmp_path):
    schematic = make_run(tmp_path / "schematic", 1)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    status, text = write_table(tmp_path, schematic, extracted)
    assert status == 1
    assert "spec/spectrum is missing" in text


def test_runs_without_a_common_point_fail(tmp_path):
    schematic = make_run(tmp_path / "schematic", 1, points=("tt",))
    extracted = make_run(tmp_path / "extracted", 1, points=("ss_cold",))
    status, text = write_table(tmp_path, schematic, extracted)
    assert status == 1
    assert "share no point of the loop bench" in text

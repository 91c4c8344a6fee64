import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from records import Unreadable  # noqa: E402
from test_model import ideal_parameters  # noqa: E402

HEAD = model_records.TRANSISTOR_HEAD
RULE = "|---" * 10 + "|"


def transistor_doc(tmp_path, rows):
    path = tmp_path / "mismatch_tt.md"
    path.write_text("\n".join(["# Mismatch record at tt", "", HEAD, RULE, *rows, "", "## Rows"]) + "\n")
    return path


def test_coherent_fin_has_odd_cycles_below_half_the_rate():
    assert model_records.coherent_fin(1) * 1024 * 50e-9 == pytest.approx(51)
    assert model_records.coherent_fin(2) * 1024 * 50e-9 == pytest.approx(103)
    assert model_records.coherent_fin(10) * 1024 * 50e-9 == pytest.approx(511)


def test_noise_floor_per_bin():
    assert model_records.noise_floor(250e-6, 1024) == pytest.approx(-90.1, abs=0.05)
    assert model_records.noise_floor(500e-6, 1024) - model_records.noise_floor(250e-6, 1024) == pytest.approx(6.02, abs=0.01)


def test_transistor_record_gives_code_and_alias(tmp_path):
    path = transistor_doc(tmp_path, ["| 1 | 1 | 16 | -2.7 | - | - | -2.7 | -80.1 | 81.7 | ran |",
                                     "| 2 | 2 | 14 | -4.8 | 14 | 1.2 | 1.2 | -86.9 | 81.3 | ran |",
                                     "| none | - | 16 | 1.8 | - | - | 1.8 | -85.5 | 81.2 | ran |"])
    assert model_records.read_transistor_record(path) == {1: (16, -80.1), 2: (14, -86.9)}


@pytest.mark.parametrize("rows", [[], ["| 1 | 1 | 16 | -2.7 | - | - | -80.1 | 81.7 | ran |"],
                                  ["| 1 | 1 | sixteen | -2.7 | - | - | -2.7 | -80.1 | 81.7 | ran |"]])
def test_garbled_transistor_record_fails(tmp_path, rows):
    with pytest.raises(Unreadable):
        model_records.read_transistor_record(transistor_doc(tmp_path, rows))
    with pytest.raises(Unreadable):
        model_records.read_transistor_record(tmp_path / "missing.md")


def test_transistor_points(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("code,transistor_alias_dbc\n12,-62.5\n20,-63.0\n")
    assert model_records.read_transistor_points(good) == {12: -62.5, 20: -63.0}
    for text in ["code,alias\n12,-62.5\n", "code,transistor_alias_dbc\n", "code,transistor_alias_dbc\n12,x\n"]:
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(Unreadable):
            model_records.read_transistor_points(bad)


def write_sample(run, folder, skew_ps):
    target = run / "spec" / "model" / folder
    target.mkdir(parents=True)
    (target / "model_parameters.json").write_text(json.dumps(ideal_parameters(skew_ps=skew_ps)))


def test_mismatch_record_lists_samples_and_compares(tmp_path):
    run = tmp_path / "run"
    write_sample(run, "tt_sample_1", 13.0)
    write_sample(run, "tt_sample_2", -13.0)
    doc = transistor_doc(tmp_path, ["| 1 | 1 | 16 | -2.7 | - | - | -2.7 | -80.1 | 81.7 | ran |",
                                    "| 2 | 2 | 14 | -4.8 | 14 | 1.2 | 1.2 | -86.9 | 81.3 | ran |"])
    out = tmp_path / "record.md"
    arguments = ["mismatch", "--run", str(run), "--log", str(tmp_path / "log"), "--samples", "3",
                 "--transistors", str(doc), "--command", "make model-mismatch", "--out", str(out)]
    assert model_records.main(arguments) == 1
    text = out.read_text()
    assert "| 1 | 14 | 13.00 |" in text
    assert "| 2 | 18 | -13.00 |" in text
    assert "| 3 | not read |" in text
    assert "sample 3:" in text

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


# COMPARISON AT EVERY CORNER

def comparison_log(skews=(-22.1, -22.0, 21.3, 21.0), alias=(-61.5, -62.0, -64.0, -64.5), final_code=15):
    transistor_low, model_low, transistor_high, model_high = skews
    low, high = final_code - 4, final_code + 4
    return "\n".join(["corner ss_cold, seed ''", "model_hold.sp: 5.0 CPU min", f"final_code = {final_code}",
                      "path_gain_error = 4e-06", "skew_code16_ps = 2.1", "skew_table_code16_ps = 2.29",
                      f"transistor_alias_code{low}_dbc = {alias[0]}", f"model_alias_code{low}_dbc = {alias[1]}",
                      f"transistor_skew_code{low}_ps = {transistor_low}", f"model_skew_code{low}_ps = {model_low}",
                      f"transistor_gain_error_code{low} = 1e-05",
                      f"transistor_alias_code{high}_dbc = {alias[2]}", f"model_alias_code{high}_dbc = {alias[3]}",
                      f"transistor_skew_code{high}_ps = {transistor_high}", f"model_skew_code{high}_ps = {model_high}",
                      f"transistor_gain_error_code{high} = -2e-05"]) + "\n"


def write_corner(runs, corner, text):
    folder = runs / corner / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (runs / f"{corner}.log").write_text("row model, met\n")


def run_comparison(tmp_path, corners):
    out = tmp_path / "comparison.md"
    status = model_records.main(["comparison", "--runs", str(tmp_path / "runs"), "--corners", *corners,
                                 "--command", "make model-comparison", "--out", str(out)])
    return status, out.read_text()


@pytest.mark.parametrize("skews, difference", [((-22.1, -22.0, 21.3, 21.0), 0.3), ((-22.0, -22.4, 21.0, 21.1), 0.4)])
def test_comparison_rows_take_both_codes(skews, difference):
    figures = model_records.read_figures_text(comparison_log(skews))
    rows = model_records.comparison_rows(figures, "log")
    assert [row[0] for row in rows] == [11, 19]
    assert max(abs(row[3] - row[4]) for row in rows) == pytest.approx(difference)
    assert rows[1][5] == pytest.approx(-2e-5)


def test_comparison_record_passes_within_both_bars(tmp_path):
    write_corner(tmp_path / "runs", "ss_cold", comparison_log())
    status, text = run_comparison(tmp_path, ["ss_cold"])
    assert status == 0
    assert "| ss_cold | 11 | -61.5 | -62.0 | -22.10 | -22.00 | 10 |" in text
    assert "| ss_cold | 0.50 | 0.30 | 4 | 2.10 | 2.29 |" in text


@pytest.mark.parametrize("skews, alias, reason", [((-22.1, -20.0, 21.3, 21.0), (-61.5, -62.0, -64.0, -64.5), "2.10 ps"),
                                                  ((-22.1, -22.0, 21.0, 23.0), (-61.5, -62.0, -64.0, -64.5), "2.00 ps"),
                                                  ((-22.1, -22.0, 21.3, 21.0), (-61.5, -65.0, -64.0, -64.5), "3.50 dB")])
def test_comparison_record_fails_outside_a_bar(tmp_path, skews, alias, reason):
    write_corner(tmp_path / "runs", "ff_hot", comparison_log(skews, alias))
    status, text = run_comparison(tmp_path, ["ff_hot"])
    assert status == 1
    assert reason in text.split("## Failures")[1]


@pytest.mark.parametrize("damage", [lambda text: text.replace("final_code = 15\n", ""),
                                    lambda text: text.replace("model_skew_code19_ps = 21.0\n", ""),
                                    lambda text: text.replace("= 21.0", "= x"),
                                    lambda text: text + "final_code = 15\n"])
def test_comparison_record_fails_on_a_missing_or_garbled_run(tmp_path, damage):
    write_corner(tmp_path / "runs", "ss_cold", damage(comparison_log()))
    status, text = run_comparison(tmp_path, ["ss_cold", "ff_hot"])
    assert status == 1
    failures = text.split("## Failures")[1]
    assert "ss_cold:" in failures and "ff_hot:" in failures

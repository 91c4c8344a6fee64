import json
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import estimator_records  # noqa: E402
from outphase_hold import model  # noqa: E402
from outphase_hold.estimator import Decision, Trace  # noqa: E402
from records import Unreadable  # noqa: E402
from test_model import ideal_parameters  # noqa: E402


def fitted(skew_ps=0.0, temperature_c=27.0, step_ps=6.5):
    parameters = ideal_parameters(step_ps=step_ps, skew_ps=skew_ps)
    parameters["temperature_c"] = temperature_c
    return model.from_parameters(parameters)


def trace(start, steps):
    """Trace whose decision n ends on sample 100 (n + 1) - 1 with the code given."""
    decisions = [Decision(sample=100 * (index + 1) - 1, balance=0, spread=0, activity=0, vote=0, code=code, limit=False)
                 for index, code in enumerate(steps)]
    return Trace(start_code=start, decisions=decisions)


def write_parameters(run, folder, parameters):
    target = run / "spec" / "model" / folder
    target.mkdir(parents=True)
    (target / "model_parameters.json").write_text(json.dumps(parameters))


# MEASUREMENT

def test_levels_and_time():
    assert estimator_records.level_volts(0) == pytest.approx(0.5)
    assert estimator_records.level_volts(-6.0206) == pytest.approx(0.25, rel=1e-4)
    assert estimator_records.milliseconds(65536) == pytest.approx(3.2768)


@pytest.mark.parametrize("skew_ps, best", [(0.0, 16), (13.0, 14), (-13.0, 18), (14.0, 14), (-200.0, 31), (200.0, 0)])
def test_best_code(skew_ps, best):
    assert estimator_records.best_code(fitted(skew_ps)) == best


def test_best_code_takes_the_lower_on_a_tie():
    assert estimator_records.best_code(fitted(3.25)) == 15  # 3.25 ps either side of codes 15 and 16


def test_code_in_force():
    run = trace(16, [16, 15, 14])
    assert [estimator_records.code_at(run, sample) for sample in (0, 99, 100, 199, 200, 299, 300, 10_000)] == \
        [16, 16, 16, 16, 15, 15, 14, 14]


def test_settled_sample():
    assert estimator_records.settled_sample(trace(20, [19, 18, 17, 16, 17, 16]), 15, 17) == 300
    assert estimator_records.settled_sample(trace(16, [17, 15, 16]), 15, 17) == 0
    assert estimator_records.settled_sample(trace(16, [17, 18, 16]), 15, 17) == 300
    assert estimator_records.settled_sample(trace(10, [11, 12, 13]), 15, 17) is None


def test_outcome_words():
    assert estimator_records.outcome(trace(16, [16] * 30)) == "held at 16"
    assert estimator_records.outcome(trace(16, [17] * 30)).startswith("ended at 17")
    assert estimator_records.outcome(trace(29, [30, 31, 31])) == "ran to the rail at 31"
    assert estimator_records.outcome(trace(2, [1, 0])) == "ran to the rail at 0"


# TEMPERATURE INTERPOLATION

def test_blend_is_linear_in_every_parameter():
    cold, hot = fitted(0.0, -40.0, 5.0), fitted(20.0, 60.0, 7.0)
    hot = replace(hot, hold_noise=2e-4, path_b=replace(hot.path_b, gain=0.99, offset=1e-3))
    middle = estimator_records.blend(cold, hot, 0.25)
    assert middle.temperature - 273.15 == pytest.approx(-15.0)
    assert middle.path_b.delay * 1e12 == pytest.approx(1305.0)
    assert middle.clock_skew[31] * 1e12 == pytest.approx(15 * 5.5)
    assert middle.path_b.gain == pytest.approx(0.9975)
    assert middle.path_b.offset == pytest.approx(0.25e-3)
    assert middle.hold_noise == pytest.approx(0.5e-4)


def test_ramp_in_either_order():
    models = [fitted(0.0, -40.0), fitted(10.0, 10.0), fitted(30.0, 85.0)]
    for order in (models, models[::-1]):
        ramp = estimator_records.Ramp.build(order)
        assert ramp.span == (-40.0, 85.0)
        assert ramp.at(-15.0).skew(16) * 1e12 == pytest.approx(5.0)
        assert ramp.at(47.5).skew(16) * 1e12 == pytest.approx(20.0)
        assert ramp.at(85.0).skew(16) * 1e12 == pytest.approx(30.0)


def test_ramp_refuses_bad_models():
    with pytest.raises(Unreadable):
        estimator_records.Ramp.build([fitted(0.0, 27.0)])
    with pytest.raises(Unreadable):
        estimator_records.Ramp.build([fitted(0.0, 27.0), fitted(1.0, 27.0)])
    with pytest.raises(Unreadable):
        estimator_records.Ramp.build([fitted(0.0, -40.0), fitted(1.0, 85.0)]).at(90.0)
    with pytest.raises(Unreadable):
        estimator_records.blend(fitted(0.0, -40.0), replace(fitted(0.0, 85.0), a_parity=1), 0.5)


# PARAMETER FILES

def test_read_model(tmp_path):
    write_parameters(tmp_path, "tt", ideal_parameters(skew_ps=4.0))
    assert estimator_records.read_model(tmp_path, "tt").skew(16) * 1e12 == pytest.approx(4.0)


@pytest.mark.parametrize("garble", ["missing", "not json", "no skew table", "a code short"])
def test_garbled_parameters_fail(tmp_path, garble):
    parameters = ideal_parameters()
    if garble == "no skew table":
        del parameters["clock_skew_ps"]
    if garble == "a code short":
        del parameters["clock_skew_ps"]["31"]
    if garble != "missing":
        write_parameters(tmp_path, "tt", parameters)
    if garble == "not json":
        estimator_records.parameter_file(tmp_path, "tt").write_text("{")
    with pytest.raises(Unreadable):
        estimator_records.read_model(tmp_path, "tt")


def test_record_lists_a_missing_corner_as_a_failure(tmp_path):
    out = tmp_path / "limits.md"
    status = estimator_records.main(["limits", "--run", str(tmp_path), "--corner", "tt", "--origin", "none",
                                     "--command", "make estimator-limits", "--out", str(out)])
    assert status == 1
    text = out.read_text()
    assert "generated by `make estimator-limits`" in text
    assert "model_parameters.json is missing" in text.split("## Failures")[1]


def test_ramp_degrees():
    # 10 blocks of 16 pairs for every 10 C
    assert estimator_records.RAMP_BLOCKS_PER_10C == 10
    assert estimator_records.ramp_samples(-40.0, 85.0, 16) == pytest.approx(2_000)
    assert estimator_records.ramp_degrees(-40.0, 85.0, 160, 16) == pytest.approx(-30.0)
    assert estimator_records.ramp_degrees(85.0, -40.0, 160, 16) == pytest.approx(75.0)
    assert estimator_records.ramp_degrees(-40.0, 85.0, 5_000, 16) == pytest.approx(85.0)


def test_errors_text_and_count():
    assert estimator_records.errors_text([-6, 2, 0]) == "-6 / +2 / +0"
    assert estimator_records.within_one([-6, 2, 0, 1, -1]) == 3


def test_mismatch_record_without_samples_fails(tmp_path):
    out = tmp_path / "mismatch.md"
    log = tmp_path / "model.log"
    log.write_text("corner tt\nSIGNOFF ERROR: the bench failed\n")
    status = estimator_records.main(["mismatch", "--run", str(tmp_path), "--samples", "2", "--log", str(log),
                                     "--origin", "none", "--command", "make estimator-mismatch", "--out", str(out)])
    failures = out.read_text().split("## Failures")[1]
    assert status == 1
    assert "sample 2: " in failures and "tt_sample_2/model_parameters.json is missing" in failures
    assert "the signoff log ends with: SIGNOFF ERROR: the bench failed" in failures

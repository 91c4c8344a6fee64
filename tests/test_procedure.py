import math
import re

import numpy as np
import pytest

import outphase_hold.errors as errors
from outphase_hold import (CaptureError, ProcedureError, SampleTable, SkewRangeError, choose_code, fit_path,
                           fit_sine, residual_check, run_procedure, trim_code)
from outphase_hold.constants import FIN
from outphase_hold.procedure import MAX_STEP_CAPTURES
from synthetic import both_capture, capture, case_files, load_case, single_captures

CASES = case_files("procedure")
VALID = [path for path in CASES if "error" not in load_case(path)["expect"]]
FAILING = [path for path in CASES if "error" in load_case(path)["expect"]]


def run_tester(case, taken=None):
    """Procedure as a tester runs it: single-path captures, then mode both at each code it asks for."""
    taken = [] if taken is None else taken
    captures = single_captures(case)
    report = run_procedure(captures)
    while report.capture_needed is not None:
        assert report.capture_needed not in taken, f"code {report.capture_needed} asked for twice"
        captures.append(both_capture(case, report.capture_needed, len(taken)))
        taken.append(report.capture_needed)
        report = run_procedure(captures)
    return report


# KNOWN ANSWERS

@pytest.mark.parametrize("path", VALID, ids=lambda path: path.stem)
def test_case(path):
    case = load_case(path)
    expect = case["expect"]
    tolerance = expect.get("tolerance_ps", 0.01)
    taken = []
    report = run_tester(case, taken)
    trim, check = report.trim, report.check

    assert trim.skew_low * 1e12 == pytest.approx(expect["skew_low_ps"], abs=tolerance)
    assert trim.skew_high * 1e12 == pytest.approx(expect["skew_high_ps"], abs=tolerance)
    assert trim.step * 1e12 == pytest.approx(expect["step_ps"], abs=tolerance / 8)
    assert trim.crossing == pytest.approx(expect["crossing"], abs=max(1e-3, tolerance / 6.5))
    assert trim.code == expect["code"]
    assert check.residual_skew * 1e12 == pytest.approx(expect["residual_skew_ps"], abs=tolerance)

    steps = expect.get("step", [])
    assert taken == [expect["code"]] + [step["code"] for step in steps]
    assert [item.code for item in report.checks] == taken
    for step, later in zip(steps, report.checks[1:]):
        assert later.residual_skew * 1e12 == pytest.approx(step["residual_skew_ps"], abs=tolerance)
    assert check.neighbour_code == (steps[0]["code"] if steps else None)
    assert report.capture_needed is None
    assert report.final_code == expect["final_code"]
    best = min(abs(value) for value in [expect["residual_skew_ps"]] + [step["residual_skew_ps"] for step in steps])
    assert abs(report.final_check.residual_skew) * 1e12 == pytest.approx(best, abs=tolerance)

    gain_tolerance = expect.get("gain_tolerance", 1e-6)
    assert trim.gain_error == pytest.approx(expect.get("gain_error", 0.0), abs=gain_tolerance)
    assert check.gain_error == pytest.approx(expect.get("gain_error", 0.0), abs=gain_tolerance)
    if "offset_a_mv" in expect:
        assert trim.offset_a * 1e3 == pytest.approx(expect["offset_a_mv"], abs=1e-6)
        assert trim.offset_b * 1e3 == pytest.approx(expect["offset_b_mv"], abs=1e-6)
        assert check.offset_a * 1e3 == pytest.approx(expect["offset_a_mv"], abs=1e-6)
        assert check.offset_b * 1e3 == pytest.approx(expect["offset_b_mv"], abs=1e-6)


@pytest.mark.parametrize("path", FAILING, ids=lambda path: path.stem)
def test_case_fails(path):
    case = load_case(path)
    expect = case["expect"]
    taken = []
    match = re.escape(expect["error_match"]) if "error_match" in expect else None
    with pytest.raises(getattr(errors, expect["error"]), match=match):
        run_tester(case, taken)
    if "code" in expect:
        assert run_procedure(single_captures(case)).trim.code == expect["code"]
    if "both_codes" in expect:
        assert taken == expect["both_codes"]


def test_step_bound():
    assert MAX_STEP_CAPTURES == 3
    case = load_case(next(path for path in CASES if path.stem == "walk_bound"))
    assert len(case["expect"]["both_codes"]) == MAX_STEP_CAPTURES + 1


def test_out_of_range_is_not_clamped():
    case = load_case(next(path for path in CASES if path.stem == "out_of_range_late"))
    with pytest.raises(SkewRangeError, match="outside 0..31"):
        trim_code(*single_captures(case))


# PHASE REFERENCE

def test_capture_starts_do_not_move_the_answer():
    case = load_case(next(path for path in CASES if path.stem == "wrap_late"))
    reference = trim_code(*single_captures(case))
    for shift_a, shift_low, shift_high in [(1, 0, 0), (0, 1, 0), (0, 0, 1), (3, -7, 10), (64, 33, -58)]:
        shifted = dict(case, starts=dict(case["starts"]))
        shifted["starts"]["a"] += shift_a
        shifted["starts"]["low"] += shift_low
        shifted["starts"]["high"] += shift_high
        result = trim_code(*single_captures(shifted))
        assert result.skew_low == pytest.approx(reference.skew_low, abs=1e-15)
        assert result.skew_high == pytest.approx(reference.skew_high, abs=1e-15)
        assert result.code == reference.code


def test_own_origin_phases_match_the_case():
    case = load_case(next(path for path in CASES if path.stem == "reference_phase"))
    capture_a, capture_low, _ = single_captures(case)
    rows_a, rows_b = capture_a.of_path("A"), capture_low.of_path("B")
    own_a = fit_sine(rows_a.clk_index - case["starts"]["a"], rows_a.value)
    own_b = fit_sine(rows_b.clk_index - case["starts"]["low"], rows_b.value)
    assert math.degrees(own_a.phase) == pytest.approx(30.0, abs=0.01)
    turn = 360 * FIN * 50e-9
    expected_b = 30.0 + turn + case["expect"]["skew_low_ps"] * 1e-12 * FIN * 360
    assert 193.0 < expected_b < 193.2
    assert math.degrees(own_b.phase) == pytest.approx(expected_b - 360, abs=0.01)

    result = trim_code(capture_a, capture_low, single_captures(case)[2])
    assert result.skew_low * 1e12 == pytest.approx(case["expect"]["skew_low_ps"], abs=0.01)


@pytest.mark.parametrize("skew_ps", [15.0, -15.0])
def test_skew_sign(skew_ps):
    case = {"phase_a_deg": 45.0, "a_parity": 0, "skew_mid_ps": skew_ps, "step_ps": 6.5}
    check = residual_check(capture(case, "both", 16, 10, 64), 6.5e-12)
    assert check.residual_skew * 1e12 == pytest.approx(skew_ps, abs=0.01)
    assert check.neighbour_code == (15 if skew_ps > 0 else 17)


# CHOICE BETWEEN NEIGHBOURS

def test_choose_code_both_orders():
    case = {"phase_a_deg": 0.0, "a_parity": 1, "skew_mid_ps": 4.0, "step_ps": 6.5}
    at_16 = residual_check(capture(case, "both", 16, 0, 64), 6.5e-12)
    at_15 = residual_check(capture(case, "both", 15, 100, 64), 6.5e-12)
    assert at_16.neighbour_code == 15
    assert choose_code([at_16, at_15]) == 15
    assert choose_code([at_15, at_16]) == 15

    case["skew_mid_ps"] = 2.0
    at_16 = residual_check(capture(case, "both", 16, 0, 64), 6.5e-12)
    at_15 = residual_check(capture(case, "both", 15, 100, 64), 6.5e-12)
    assert at_16.neighbour_code is None
    assert choose_code([at_16, at_15]) == 16
    assert choose_code([at_15, at_16]) == 16

    case["skew_mid_ps"] = 11.0
    walk = [residual_check(capture(case, "both", code, 100 * number, 64), 6.5e-12)
            for number, code in enumerate((16, 15, 14))]
    assert [round(check.residual_skew * 1e12, 2) for check in walk] == [11.0, 4.5, -2.0]
    assert choose_code(walk) == 14
    assert choose_code(walk[::-1]) == 14
    assert choose_code(walk[:2]) == 15


def test_choose_code_needs_a_run_of_neighbours():
    case = {"phase_a_deg": 0.0, "a_parity": 1, "skew_mid_ps": 2.0, "step_ps": 6.5}
    at_16, at_15, at_13 = (residual_check(capture(case, "both", code, 100 * number, 64), 6.5e-12)
                           for number, code in enumerate((16, 15, 13)))
    with pytest.raises(ProcedureError, match="not a run of neighbours"):
        choose_code([at_16, at_13])
    with pytest.raises(ProcedureError, match="not a run of neighbours"):
        choose_code([at_16, at_15, at_16])
    with pytest.raises(ProcedureError):
        choose_code([])
    with pytest.raises(ProcedureError):
        choose_code([at_16, None])


# BAD CAPTURES

def good(case_name="wrap_late"):
    return load_case(next(path for path in CASES if path.stem == case_name))


def test_missing_capture():
    capture_a, capture_low, capture_high = single_captures(good())
    with pytest.raises(CaptureError, match="missing"):
        trim_code(None, capture_low, capture_high)
    with pytest.raises(CaptureError, match="missing capture in mode b at code 24"):
        run_procedure([capture_a, capture_low])


def test_empty_capture():
    capture_a, capture_low, capture_high = single_captures(good())
    empty = capture_high.select(np.zeros(len(capture_high), dtype=bool))
    with pytest.raises(CaptureError, match="empty"):
        trim_code(capture_a, capture_low, empty)


def test_short_capture():
    case = good()
    capture_a, capture_low, capture_high = single_captures(case)
    short = capture(case, "a", 16, case["starts"]["a"], 30)
    assert len(short.of_path("A")) == 15
    with pytest.raises(CaptureError, match="15 samples of path A"):
        trim_code(short, capture_low, capture_high)
    assert trim_code(capture(case, "a", 16, case["starts"]["a"], 32), capture_low, capture_high).code == 9


def test_nan_capture():
    capture_a = single_captures(good())[0]
    value = capture_a.value.copy()
    value[5] = np.nan
    with pytest.raises(CaptureError, match="NaN"):
        SampleTable.build(capture_a.clk_index, capture_a.path, value, mode="a")


@pytest.mark.parametrize("garble", ["parity", "mode", "repeat", "noise", "codes", "mixed_code"])
def test_garbled_capture(garble):
    case = good()
    capture_a, capture_low, capture_high = single_captures(case)
    if garble == "parity":
        path = capture_a.path.copy()
        path[4], path[5] = path[5], path[4]
        capture_a = SampleTable.build(capture_a.clk_index, path, capture_a.value, mode="a")
    elif garble == "mode":
        capture_a = SampleTable.build(capture_a.clk_index, capture_a.path, capture_a.value, mode="b")
    elif garble == "repeat":
        with pytest.raises(CaptureError, match="strictly"):
            SampleTable.build(np.repeat(capture_a.clk_index[:16], 2), capture_a.path, capture_a.value, mode="a")
        return
    elif garble == "noise":
        generator = np.random.default_rng(3)
        capture_a = SampleTable.build(capture_a.clk_index, capture_a.path,
                                      generator.normal(0.0, 0.3, len(capture_a)), mode="a")
    elif garble == "codes":
        capture_low, capture_high = capture_high, capture_low
    elif garble == "mixed_code":
        code = capture_low.code.copy()
        code[-1] = 9
        capture_low = SampleTable.build(capture_low.clk_index, capture_low.path, capture_low.value,
                                        mode="b", code=code)
    with pytest.raises((CaptureError, ProcedureError)):
        trim_code(capture_a, capture_low, capture_high)


def test_wrong_frequency_fails():
    capture_a, capture_low, capture_high = single_captures(good())
    with pytest.raises(CaptureError, match="not a sine"):
        trim_code(capture_a, capture_low, capture_high, fin=FIN * 1.05)


def test_path_samples_on_both_parities_fail():
    capture_a = single_captures(good())[0]
    with pytest.raises(CaptureError, match="even and odd"):
        fit_path(SampleTable.build(capture_a.clk_index, "A", capture_a.value, mode="a"), "A")


def test_both_capture_needs_both_modes():
    case = good()
    with pytest.raises(CaptureError, match="expected mode both"):
        residual_check(capture(case, "a", 9, 0, 64), 6.5e-12)

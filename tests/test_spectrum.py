import math

import numpy as np
import pytest

from outphase_hold import SampleTable, SpectrumError, analyze, bin_powers, coherent_bin, residual_check
from outphase_hold.constants import FIN, FUNCTION_COUNT, FUNCTION_FIN, PERIOD
from outphase_hold.spectrum import record
from synthetic import capture, case_files, load_case, spectrum_record

CASES = case_files("spectrum")


# KNOWN ANSWERS

@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_case(path):
    case = load_case(path)
    expect = case["expect"]
    figures = analyze(spectrum_record(case), case["fin_bin"], case["count"])
    assert figures.alias_bin == expect.get("alias_bin", 3)
    assert figures.alias_spur_dbc == pytest.approx(expect["alias_spur_dbc"], abs=0.01)
    assert figures.sfdr_db == pytest.approx(expect["sfdr_db"], abs=0.01)
    assert figures.sndr_db == pytest.approx(expect["sndr_db"], abs=0.01)
    assert figures.worst_spur_bin == expect["worst_spur_bin"]


def test_fundamental_found():
    case = load_case(CASES[0])
    assert analyze(spectrum_record(case)).fin_bin == 29


def test_alias_to_a_tenth_of_a_db():
    case = load_case(next(path for path in CASES if path.stem == "alias_minus60"))
    assert analyze(spectrum_record(case), 29).alias_spur_dbc == pytest.approx(-60.0, abs=0.1)


def test_parseval():
    values = np.random.default_rng(5).normal(0.0, 1.0, 64)
    assert bin_powers(values).sum() == pytest.approx(np.mean(values ** 2), rel=1e-12)


def test_coherent_bin():
    assert coherent_bin(FIN, 1 / PERIOD, 64) == 29
    assert coherent_bin(FUNCTION_FIN, 1 / PERIOD, FUNCTION_COUNT) == 15
    with pytest.raises(SpectrumError, match="not coherent"):
        coherent_bin(9e6, 1 / PERIOD, 64)
    with pytest.raises(SpectrumError, match="not coherent"):
        coherent_bin(FIN, 1 / PERIOD, FUNCTION_COUNT)


# SKEW SIGN

@pytest.mark.parametrize("skew_ps", [20.0, -20.0])
def test_skew_alias_and_sign(skew_ps):
    """A skew tau between alternate samples leaves an alias of exactly tan(pi fin tau) against the fundamental."""
    case = {"phase_a_deg": 25.0, "a_parity": 1, "skew_mid_ps": skew_ps, "step_ps": 6.5}
    table = capture(case, "both", 16, 40, 64)
    figures = analyze(table.value, 29)
    expected = 20 * math.log10(math.tan(math.pi * FIN * abs(skew_ps) * 1e-12))
    assert figures.alias_spur_dbc == pytest.approx(expected, abs=0.01)
    assert residual_check(table, 6.5e-12).residual_skew * 1e12 == pytest.approx(skew_ps, abs=0.01)


def test_gain_mismatch_alias():
    case = {"phase_a_deg": -60.0, "a_parity": 0, "skew_mid_ps": 0.0, "step_ps": 6.5, "gain_b": 1.002}
    figures = analyze(capture(case, "both", 16, 0, 64).value, 29)
    assert figures.alias_spur_dbc == pytest.approx(20 * math.log10(0.002 / 2.002), abs=0.01)


def test_offset_mismatch_lands_at_half_rate():
    case = {"phase_a_deg": 0.0, "a_parity": 0, "skew_mid_ps": 0.0, "step_ps": 6.5,
            "offset_a_v": 1e-3, "offset_b_v": -1e-3}
    figures = analyze(capture(case, "both", 16, 0, 64).value, 29)
    power = 1e-3 ** 2 / (0.5 ** 2 / 2)
    assert figures.sndr_db == pytest.approx(-10 * math.log10(power), abs=0.01)
    assert figures.sfdr_db > 200


# BAD RECORDS

def test_wrong_length():
    values = spectrum_record(load_case(CASES[0]))
    with pytest.raises(SpectrumError, match="63 samples"):
        analyze(values[:63], 29)
    with pytest.raises(SpectrumError, match="expected 64"):
        analyze(np.concatenate([values, values[:1]]), 29)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_not_finite(bad):
    values = spectrum_record(load_case(CASES[0]))
    values[7] = bad
    with pytest.raises(SpectrumError, match="NaN"):
        analyze(values, 29)


def test_not_coherent():
    index = np.arange(64)
    values = 0.5 * np.sin(2 * np.pi * 29.3 * index / 64)
    with pytest.raises(SpectrumError, match="not coherent"):
        analyze(values, 29)


def test_wrong_fundamental():
    values = spectrum_record(load_case(CASES[0]))
    with pytest.raises(SpectrumError, match="not the largest"):
        analyze(values, 23)
    with pytest.raises(SpectrumError, match="own alias"):
        analyze(values, 16)
    with pytest.raises(SpectrumError):
        analyze(values, 32)
    with pytest.raises(SpectrumError, match="not the largest"):
        analyze(np.zeros(64), 29)


def test_garbled_shape_and_text():
    with pytest.raises(SpectrumError):
        analyze(np.zeros((8, 8)), 3)
    with pytest.raises(SpectrumError):
        analyze(["a"] * 64, 29)


def test_record_needs_consecutive_indices():
    values = spectrum_record(load_case(CASES[0]))
    clk_index = np.arange(64) + 10
    clk_index[40:] += 1
    with pytest.raises(SpectrumError, match="consecutive"):
        record(SampleTable.build(clk_index, "A", values))

    longer = SampleTable.build(np.arange(80), "A", np.concatenate([np.zeros(12), values, np.zeros(4)]))
    assert np.array_equal(record(longer, start=12), values)
    with pytest.raises(SpectrumError, match="expected 64"):
        record(longer, start=20)

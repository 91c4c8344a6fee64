import copy
import importlib.util
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from outphase_hold import estimator, model
from outphase_hold.constants import FIN, PERIOD, SPECTRUM_COUNT
from outphase_hold.errors import ModelError, OutphaseError
from outphase_hold.spectrum import bin_powers

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def ideal_parameters(step_ps=6.5, skew_ps=0.0):
    path = {"gain": 1.0, "offset_v": 0.0, "a2_per_v": 0.0, "a3_per_v2": 0.0, "delay_ps": 1300.0,
            "capacitance_pf": 1.0}
    return {"temperature_c": 27.0, "a_parity": 0, "hold_noise_v": 0.0,
            "clock_skew_ps": {str(code): (code - 16) * step_ps for code in range(32)},
            "path_a": dict(path), "path_b": dict(path, delay_ps=1300.0 + skew_ps)}


def build(change=None, **keywords):
    parameters = ideal_parameters(**keywords)
    for key, values in (change or {}).items():
        if isinstance(values, dict):
            parameters[key].update(values)
        else:
            parameters[key] = values
    return model.from_parameters(parameters)


# KNOWN ANSWERS

@pytest.mark.parametrize("count", [SPECTRUM_COUNT, model.RECORD_COUNT])
def test_pure_skew_gives_pi_fin_dt(count):
    assert FIN == pytest.approx(9.0625e6)
    ten = model.alias_spur(build(skew_ps=10.0), 16, count=count, noise=False)
    assert ten == pytest.approx(20 * math.log10(math.pi * FIN * 10e-12), abs=0.02)
    assert ten == pytest.approx(-70.9, abs=0.05)
    twenty = model.alias_spur(build(skew_ps=20.0), 16, count=count, noise=False)
    assert twenty - ten == pytest.approx(6.02, abs=0.02)


def test_skew_follows_the_code():
    fitted = build(skew_ps=0.0)
    assert model.alias_spur(fitted, 16, noise=False) < -200
    assert fitted.skew(20) * 1e12 == pytest.approx(26.0)
    assert fitted.skew(12) * 1e12 == pytest.approx(-26.0)
    assert model.alias_spur(fitted, 20, noise=False) == pytest.approx(20 * math.log10(math.pi * FIN * 26e-12), abs=0.02)


@pytest.mark.parametrize("difference", [1e-3, 2e-3])
def test_pure_gain_difference_gives_half_of_it(difference):
    fitted = build({"path_b": {"gain": 1.0 + difference}})
    assert model.alias_spur(fitted, 16, noise=False) == pytest.approx(20 * math.log10(difference / 2), abs=0.02)


def test_offset_difference_goes_to_half_the_rate_not_the_alias():
    fitted = build({"path_a": {"offset_v": 1e-3}, "path_b": {"offset_v": 3e-3}})
    values = model.record(fitted, "both", 16, 0, model.RECORD_COUNT).value
    powers = bin_powers(values)
    assert powers[model.RECORD_COUNT // 2] == pytest.approx(1e-3 ** 2, rel=1e-6)
    assert powers[0] == pytest.approx(2e-3 ** 2, rel=1e-6)
    assert model.alias_spur(fitted, 16, noise=False) < -200


def test_third_order_term_gives_hd3():
    fitted = build({"path_a": {"a3_per_v2": 0.01}, "path_b": {"a3_per_v2": 0.01}})
    values = model.record(fitted, "both", 16, 0, SPECTRUM_COUNT).value
    powers = bin_powers(values)
    hd3 = 10 * math.log10(powers[23] / powers[29])
    amplitude = model.AMPLITUDE
    fundamental = amplitude + 0.75 * 0.01 * amplitude ** 3
    assert hd3 == pytest.approx(20 * math.log10(0.01 * amplitude ** 3 / 4 / fundamental), abs=0.02)


def test_sampled_noise_is_2kt_over_c():
    fitted = build({"temperature_c": 26.85})
    assert fitted.noise("A") == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12))
    quiet = build({"path_a": {"gain": 1.0}, "hold_noise_v": 200e-6})
    assert quiet.noise("B") == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12 + 200e-6 ** 2))
    clean = model.record(fitted, "both", 16, 0, 4096).value
    noisy = model.record(fitted, "both", 16, 0, 4096, generator=np.random.default_rng(3)).value
    assert np.std(noisy - clean) == pytest.approx(fitted.noise("A"), rel=0.05)
    half = build({"temperature_c": 26.85, "path_a": {"capacitance_pf": 4.0}, "path_b": {"capacitance_pf": 4.0}})
    assert half.noise("A") == pytest.approx(fitted.noise("A") / 2)


def test_skew_table_is_used_as_measured():
    parameters = ideal_parameters()
    parameters["clock_skew_ps"]["20"] = 40.0
    fitted = model.from_parameters(parameters)
    assert fitted.skew(20) * 1e12 == pytest.approx(40.0)
    assert fitted.skew(19) * 1e12 == pytest.approx(19.5)


# PROCEDURE ON THE MODEL

@pytest.mark.parametrize("skew_ps, code", [(13.0, 14), (-13.0, 18), (2.0, 16)])
def test_procedure_moves_the_code_against_the_skew(skew_ps, code):
    fitted = build(skew_ps=skew_ps)
    report = model.trim(fitted)
    assert report.final_code == code
    assert report.final_check.residual_skew == pytest.approx(fitted.skew(code), abs=2e-12)


def test_record_in_single_path_modes_holds_one_path():
    fitted = build({"a_parity": 1})
    table = model.record(fitted, "a", 16, 10, 32)
    assert set(table.path) == {"A"}
    assert set(table.clk_index % 2) == {1}
    assert len(model.record(fitted, "b", 8, 10, 32)) == 16


# GARBLED PARAMETERS

@pytest.mark.parametrize("damage", [
    lambda parameters: parameters.pop("path_b"),
    lambda parameters: parameters["path_a"].pop("gain"),
    lambda parameters: parameters["path_a"].update(gain="one"),
    lambda parameters: parameters["path_a"].update(offset_v=float("nan")),
    lambda parameters: parameters["path_b"].update(capacitance_pf=0.0),
    lambda parameters: parameters["path_b"].update(delay_ps=True),
    lambda parameters: parameters["clock_skew_ps"].pop("8"),
    lambda parameters: parameters["clock_skew_ps"].update(eight=1.0),
    lambda parameters: parameters.update(a_parity=2),
    lambda parameters: parameters.pop("hold_noise_v"),
    lambda parameters: parameters.update(hold_noise_v=-1e-6),
])
def test_garbled_parameters_fail(damage):
    parameters = copy.deepcopy(ideal_parameters())
    damage(parameters)
    with pytest.raises(ModelError):
        model.from_parameters(parameters)


def test_parameter_file_must_be_json(tmp_path):
    broken = tmp_path / "parameters.json"
    broken.write_text("gain = 1\n")
    with pytest.raises(ModelError):
        model.read_parameters(broken)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(ideal_parameters(skew_ps=5.0)))
    assert model.read_parameters(good).skew(16) == pytest.approx(5e-12)
    with pytest.raises(OSError):
        model.read_parameters(tmp_path / "missing.json")


# BLOCK MEASUREMENTS OF THE MODEL BENCH

def synthetic_hold(bench, paths, a_parity=0):
    """Held outputs of the hold deck's stimulus for known path parameters."""
    edges = bench.stimulus()
    path, value = [], []
    for index, (kind, amount) in enumerate(edges):
        name = "A" if index % 2 == a_parity else "B"
        gain, offset, a2, a3, delay = paths[name]
        u = amount * bench.SLOPE * delay if kind == "ramp" else amount
        path.append(name)
        value.append(offset + gain * u + a2 * u ** 2 + a3 * u ** 3)
    return edges, np.array(path), np.array(value)


def test_hold_parameters_recover_gain_offset_and_delay():
    bench = load_bench()
    paths = {"A": (0.998, -2e-3, 1e-4, -4e-4, 1.30e-9), "B": (1.001, 1e-3, -2e-4, -6e-4, 1.31e-9)}
    results, parity = bench.hold_parameters(*synthetic_hold(bench, paths, a_parity=1))
    assert parity == 1
    for name, (gain, offset, a2, a3, delay) in paths.items():
        assert results[name]["gain"] == pytest.approx(gain, rel=1e-9)
        assert results[name]["offset_v"] == pytest.approx(offset, abs=1e-12)
        assert results[name]["a2_per_v"] == pytest.approx(a2, rel=1e-6)
        assert results[name]["a3_per_v2"] == pytest.approx(a3, rel=1e-6)
        assert results[name]["delay_ps"] == pytest.approx(delay * 1e12, abs=1e-3)
    assert results["B"]["delay_ps"] - results["A"]["delay_ps"] == pytest.approx(10.0, abs=1e-3)


def test_hold_parameters_fail_on_a_missing_level_or_ramp():
    bench = load_bench()
    paths = {"A": (1.0, 0.0, 0.0, 0.0, 1.3e-9), "B": (1.0, 0.0, 0.0, 0.0, 1.3e-9)}
    edges, path, value = synthetic_hold(bench, paths)
    stuck = path.copy()
    stuck[[index for index, (kind, _) in enumerate(edges) if kind == "ramp"]] = "A"
    with pytest.raises(ModelError):
        bench.hold_parameters(edges, stuck, value)
    bent = value.copy()
    bent[edges.index(("level", bench.LEVELS[1]))] += 1e-3
    with pytest.raises(ModelError):
        bench.hold_parameters(edges, path, bent)


def test_input_ramps_cross_zero_at_their_edges():
    bench = load_bench()
    edges = bench.stimulus()
    points = bench.input_points(edges)
    times = np.array([time for time, _ in points])
    volts = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    for index, (kind, sign) in enumerate(edges):
        centre = bench.edge_centre(index)
        if kind == "ramp":
            assert np.interp(centre, times, volts) == pytest.approx(0.0, abs=1e-9)
            assert np.interp(centre + 1e-9, times, volts) == pytest.approx(sign * bench.SLOPE * 1e-9)
        else:
            assert np.interp(centre, times, volts) == pytest.approx(sign)
            assert np.interp(centre - 35e-9, times, volts) == pytest.approx(sign)


@pytest.mark.parametrize("rows", [[(12, -62.0, -61.0), (20, -63.0, -65.5)], [(12, -63.0, -65.5), (20, -62.0, -61.0)]])
def test_alias_error_takes_the_larger_difference(rows):
    assert load_bench().alias_error(rows) == pytest.approx(2.5)


@pytest.mark.parametrize("rows", [[(12, -62.0, -61.0, -20.4, -20.0, 0.0), (20, -63.0, -65.5, 21.0, 22.2, 0.0)],
                                  [(12, -62.0, -61.0, 22.2, 21.0, 0.0), (20, -63.0, -65.5, -20.0, -20.4, 0.0)]])
def test_skew_error_takes_the_larger_difference(rows):
    assert load_bench().skew_error(rows) == pytest.approx(1.2)


@pytest.mark.parametrize("skew_ps, vote", [(8.0, -1), (-8.0, -1), (44.0, 1)])
def test_transistor_reading_gives_the_skew_of_the_capture(monkeypatch, tmp_path, skew_ps, vote):
    bench = load_bench()
    fitted = build({"path_b": {"gain": 1.0 + 3e-4}}, skew_ps=skew_ps)
    monkeypatch.setattr(bench, "simulate", lambda folder, name, steps, last: model.record(fitted, "both", 12, 10, 64))
    alias, skew, gain_error, decision = bench.transistor_reading(tmp_path, 12)
    assert decision.vote == vote
    assert decision.balance * vote > 0
    assert skew * 1e12 == pytest.approx(fitted.skew(12) * 1e12, abs=1e-3)
    assert fitted.skew(12) * 1e12 == pytest.approx(skew_ps - 26.0)
    assert gain_error == pytest.approx(3e-4, rel=1e-3)
    assert alias == pytest.approx(model.alias_spur(fitted, 12, count=SPECTRUM_COUNT, noise=False), abs=0.01)


@pytest.mark.parametrize("below, above, wrong", [(-1, 1, 0), (1, 1, 1), (-1, -1, 1), (0, 1, 1), (1, -1, 2), (0, 0, 2)])
def test_wrong_votes_count_each_code_that_would_not_move_toward_the_optimum(below, above, wrong):
    low, high = votes(below, above)
    rows = [(11,) + (0.0,) * 5 + (low,), (19,) + (0.0,) * 5 + (high,)]
    assert load_bench().wrong_votes(rows, 15) == wrong
    assert load_bench().wrong_votes(rows[::-1], 15) == wrong


def test_transistor_reading_fails_without_its_capture(monkeypatch, tmp_path):
    bench = load_bench()
    fitted = build()
    monkeypatch.setattr(bench, "simulate", lambda folder, name, steps, last: model.record(fitted, "both", 13, 10, 64))
    with pytest.raises(OutphaseError):
        bench.transistor_reading(tmp_path, 12)
    monkeypatch.setattr(bench, "simulate", lambda folder, name, steps, last: model.record(fitted, "a", 12, 10, 64))
    with pytest.raises(OutphaseError):
        bench.transistor_reading(tmp_path, 12)


HEADER = ".param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.option seed=1\n.temp 27\n"


@pytest.mark.parametrize("switch, seed, expected", [("0", "", False), ("0", "0", False), ("1", "3", True),
                                                    ("1", " 12 ", True)])
def test_mismatch_comes_from_the_header(switch, seed, expected):
    assert load_bench().has_mismatch(HEADER.format(switch=switch), seed) is expected
    assert load_bench().has_mismatch(HEADER.format(switch=switch).lower(), seed) is expected


@pytest.mark.parametrize("header, seed", [(HEADER.format(switch="1"), ""), (HEADER.format(switch="0"), "2"),
                                          (HEADER.format(switch="1"), "one"), (HEADER.format(switch="x"), ""),
                                          (HEADER.format(switch="0") * 2, ""), (".temp 27\n", ""),
                                          ("* .param MC_MM_SWITCH=0\n", "")])
def test_mismatch_state_that_disagrees_or_is_missing_fails(header, seed):
    with pytest.raises(ModelError):
        load_bench().has_mismatch(header, seed)


@pytest.mark.parametrize("corner, setting, expected", [("tt", None, True), ("ss_cold", None, False),
                                                       ("ff_hot", "0", False), ("ff_hot", "1", True),
                                                       ("tt", "0", True)])
def test_comparison_runs_at_tt_or_on_request(monkeypatch, corner, setting, expected):
    bench = load_bench()
    monkeypatch.delenv(bench.COMPARE_VARIABLE, raising=False)
    if setting is not None:
        monkeypatch.setenv(bench.COMPARE_VARIABLE, setting)
    assert bench.comparison_wanted(corner) is expected
    monkeypatch.setenv(bench.COMPARE_VARIABLE, "yes")
    with pytest.raises(ModelError):
        bench.comparison_wanted(corner)


@pytest.mark.parametrize("wide", [4, 28])
def test_trim_steps_find_the_largest_and_smallest(wide):
    skews = {code: 6.0 * code for code in range(32)}
    for code in range(wide, 32):
        skews[code] += 14.0
    skews[10] -= 2.0
    largest, smallest = load_bench().trim_steps(skews)
    assert largest == pytest.approx(20.0)
    assert smallest == pytest.approx(4.0)


def test_echoed_figures_must_be_single_and_numeric():
    bench = load_bench()
    assert bench.echoed("a = 1.5\nb = -2e-3\n", ["a", "b"], "log") == {"a": 1.5, "b": -2e-3}
    for text in ["a = 1.5\n", "a = 1\na = 2\nb = 1\n", "a = x\nb = 1\n", "a = nan\nb = 1\n"]:
        with pytest.raises(ModelError):
            bench.echoed(text, ["a", "b"], "log")
    assert PERIOD == 50e-9


def test_skew_table_must_cover_every_code_once(tmp_path):
    bench = load_bench()
    path = tmp_path / "trim_skew.dat"
    lines = [f" {code:.10e} {code * 6.5 - 104:.10e}" for code in range(32)]

    def table(rows, header=" code              skew_ps"):
        path.write_text("\n".join([header, *rows]) + "\n")
        return path

    skews = bench.read_skews(table(lines))
    assert skews[0] == pytest.approx(-104.0) and skews[31] == pytest.approx(97.5)
    for broken in [lines[:-1], lines + [lines[3]], lines[:5] + [" 5 x"] + lines[6:],
                   lines[:5] + [" 5 nan"] + lines[6:], lines[:5] + [" 5.5 1"] + lines[6:], lines[1:] + lines[:1]]:
        with pytest.raises(ModelError):
            bench.read_skews(table(broken))
    with pytest.raises(ModelError):
        bench.read_skews(table(lines, header="code skew"))
    with pytest.raises(ModelError):
        bench.read_skews(tmp_path / "missing.dat")



def test_command_line_prints_the_code_and_alias(tmp_path, capsys):
    good = tmp_path / "parameters.json"
    good.write_text(json.dumps(ideal_parameters(skew_ps=13.0)))
    assert model.main([str(good)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["final_code"]) == 14
    assert float(printed["alias_spur_dbc"]) < -80
    assert model.main([str(tmp_path / "missing.json")]) == 1


def run_bench(monkeypatch, tmp_path, capsys, hold_skew_ps, switch="0", seed="", corner="ff_hot", compared=None):
    """The bench's main with every simulation replaced by known block results."""
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(switch=switch))
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_VDD": "1.9", "SIGNOFF_TEMP": "85", "SIGNOFF_CORNER": corner, "SIGNOFF_VCM": "0.95",
                        "SIGNOFF_SEED": seed}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(bench.COMPARE_VARIABLE, raising=False)
    paths = {"A": (1.0, 0.0, 0.0, -4e-4, 1.300e-9), "B": (1.0, 0.0, 0.0, -4e-4, 1.300e-9 + hold_skew_ps * 1e-12)}
    skews = {code: 6.0 * (code - 16) + 1.5 for code in range(32)}
    skews[5] += 9.0
    capacitance = {f"capacitance_{side}_pf": 0.9 for side in ("ap", "an", "bp", "bn")}
    monkeypatch.setattr(bench, "capacitances", lambda folder: dict(capacitance, top_plate_v=0.44))
    monkeypatch.setattr(bench, "hold_noise", lambda folder: 150e-6)
    monkeypatch.setattr(bench, "hold_samples", lambda folder, vcm: synthetic_hold(bench, paths))
    monkeypatch.setattr(bench, "clock_skews", lambda folder: skews)
    if compared is not None:
        monkeypatch.setattr(bench, "compare", compared)
    status = bench.main()
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def test_bench_prints_the_model_figures(monkeypatch, tmp_path, capsys):
    status, figures, _ = run_bench(monkeypatch, tmp_path, capsys, hold_skew_ps=2.2)
    assert status == 0
    assert figures["skew_departure_ps"] == pytest.approx(0.7, abs=1e-3)
    assert figures["skew_code16_ps"] == pytest.approx(2.2, abs=1e-3)
    assert figures["trim_step_max_ps"] == pytest.approx(15.0)
    assert figures["trim_step_min_ps"] == pytest.approx(-3.0)
    assert figures["top_plate_v"] == pytest.approx(0.44)
    assert "skew_error_ps" not in figures
    assert json.loads((tmp_path / "model_parameters.json").read_text())["mismatch"] is False


@pytest.mark.parametrize("hold_skew_ps", [2.6, 0.4])
def test_bench_fails_when_mirrored_paths_leave_the_trim_table(monkeypatch, tmp_path, capsys, hold_skew_ps):
    status, figures, errors = run_bench(monkeypatch, tmp_path, capsys, hold_skew_ps=hold_skew_ps)
    assert status == 1
    assert "error:" in errors and "trim table" in errors
    status, figures, _ = run_bench(monkeypatch, tmp_path, capsys, hold_skew_ps=hold_skew_ps, switch="1", seed="4")
    assert status == 0


def votes(below, above):
    return [estimator.Decision(sample=1, balance=vote * 900, spread=0, activity=10 ** 6, vote=vote, code=0, limit=False)
            for vote in (below, above)]


def test_bench_compares_at_tt_without_mismatch(monkeypatch, tmp_path, capsys):
    def compared(folder, fitted, optimum):
        below, above = votes(-1, 1)
        return [(optimum - 4, -62.0, -61.0, -20.0, -20.5, 1e-5, below),
                (optimum + 4, -64.0, -64.5, 21.3, 21.0, -1e-5, above)]

    status, figures, _ = run_bench(monkeypatch, tmp_path, capsys, hold_skew_ps=2.2, corner="tt", compared=compared)
    assert status == 0
    assert figures["skew_error_ps"] == pytest.approx(0.5)
    assert figures["alias_error_db"] == pytest.approx(1.0)
    assert figures["estimator_wrong_votes"] == 0
    assert figures["estimator_balance_code%d_ppm" % (figures["final_code"] - 4)] == pytest.approx(-900.0)
    status, figures, _ = run_bench(monkeypatch, tmp_path, capsys, hold_skew_ps=2.2, switch="1", seed="2", corner="tt",
                                   compared=compared)
    assert "skew_error_ps" not in figures


@pytest.mark.parametrize("extracted", [True, False])
def test_plain_deck_probes_the_flip_switches_under_their_netlist_names(monkeypatch, tmp_path, extracted):
    netlist = tmp_path / "cells.spice"
    marker = "* flip_switches, extracted by Magic\n" if extracted else "* flip_switches, schematic\n"
    netlist.write_text(marker + ".subckt flip_switches A B\n.ends flip_switches\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    deck = load_bench().plain_deck("noise.sp", "title")
    probe = "xflip.xs3ap_bt" if extracted else "xflip.xs3ap.bt"
    other = "xflip.xs3ap.bt" if extracted else "xflip.xs3ap_bt"
    assert probe in deck and other not in deck
    assert "hold_setup.inc" not in deck


def test_ngspice_runs_report_their_own_exit_status_and_output(monkeypatch, tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho \"deck $2\"\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    load_bench()
    from whole_circuit import run_ngspice
    status, minutes = run_ngspice(tmp_path, "a.sp", "a.log")
    assert status == 3
    assert 0 <= minutes < 1
    assert (tmp_path / "a.log").read_text() == "deck a.sp\n"

import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "flow"))

from flow import DESIGNS, drc_rules, lvs_differences, main, read_size_and_power  # noqa: E402


# DRC REPORT

def write_report(tmp_path, body):
    report = tmp_path / "drc.xml"
    report.write_text(f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>{body}</report-database>\n')
    return report


def test_drc_clean(tmp_path):
    report = write_report(tmp_path, "<categories><category><name>m1.1</name></category></categories><items/>")
    assert sum(drc_rules(report).values()) == 0


def test_drc_counts_by_rule(tmp_path):
    item = "<item><category>'{}'</category><cell>sequencer</cell></item>"
    body = "<items>" + item.format("m1.1") * 2 + item.format("npc.2") + "</items>"
    assert drc_rules(write_report(tmp_path, body)) == {"m1.1": 2, "npc.2": 1}


def test_drc_without_items_fails(tmp_path):
    with pytest.raises(SystemExit):
        drc_rules(write_report(tmp_path, "<categories/>"))


def test_drc_garbled_report_fails(tmp_path):
    report = tmp_path / "drc.xml"
    report.write_text("<report-database><items><item>")
    with pytest.raises(SystemExit):
        drc_rules(report)


# LVS RESULT

def top(**changes):
    entry = {
        "name": ["sequencer", "sequencer"],
        "devices": [[["sky130_fd_sc_hd__dfrtp_1", 22], ["sky130_fd_sc_hd__inv_1", 4]],
                    [["sky130_fd_sc_hd__dfrtp_1", 22], ["sky130_fd_sc_hd__inv_1", 4]]],
        "nets": [128, 128],
        "badnets": [],
        "badelements": [],
        "pins": [["clk", "rst_n", "VDD"], ["rst_n", "clk", "VDD"]],
    }
    entry.update(changes)
    return entry


def test_lvs_match():
    assert lvs_differences([{"pins": [["1", "2"], ["1", "2"]]}, top()]) == 0


def test_lvs_net_count():
    assert lvs_differences([top(nets=[127, 128])]) == 1


def test_lvs_missing_cell():
    devices = [[["sky130_fd_sc_hd__dfrtp_1", 22]], [["sky130_fd_sc_hd__dfrtp_1", 22], ["sky130_fd_sc_hd__inv_1", 4]]]
    assert lvs_differences([top(devices=devices)]) == 4


def test_lvs_bad_nets_and_pins():
    entry = top(badnets=[["a", "b"]], badelements=[["x"]], pins=[["clk", "VDD"], ["clock", "VDD"]])
    assert lvs_differences([entry]) == 4


# SIZE AND POWER

POWER_LOG = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.17e-04   5.60e-05   7.10e-09   5.73e-04  43.0%
Total                  6.06e-04   7.25e-04   2.69e-08   1.33e-03 100.0%
                          45.6%      54.4%       0.0%
result area_um2 41234.5
result core_um2 98000
result period_ns 50.000
"""


def test_size_and_power():
    assert read_size_and_power(POWER_LOG) == {"area_um2": 41234.5, "core_um2": 98000.0, "power_w": 1.33e-3,
                                              "period_ns": 50.0}


def test_size_and_power_missing_figure_fails():
    with pytest.raises(SystemExit):
        read_size_and_power(POWER_LOG.replace("result area_um2 41234.5\n", ""))
    with pytest.raises(SystemExit):
        read_size_and_power(POWER_LOG.replace("Total  ", "Sum  "))


def test_two_power_totals_fail():
    with pytest.raises(SystemExit):
        read_size_and_power(POWER_LOG + POWER_LOG.splitlines()[4] + "\n")


def test_size_and_power_garbled_figure_fails():
    with pytest.raises(SystemExit):
        read_size_and_power(POWER_LOG.replace("1.33e-03", "nan"))
    with pytest.raises(SystemExit):
        read_size_and_power(POWER_LOG.replace("41234.5", "-"))


def test_zero_power_fails():
    with pytest.raises(SystemExit):
        read_size_and_power(POWER_LOG.replace("1.33e-03", "0.0"))


# DESIGNS

def test_design_files_exist():
    for design in DESIGNS.values():
        assert design.config.exists() and design.constraints.exists()
        assert design.activity_bench.exists() or not design.power
        assert f"DESIGN_NAME = {design.name}" in design.config.read_text()
        assert design.constraints.read_text().startswith(f"current_design {design.name}")


def test_unknown_design_fails():
    with pytest.raises(SystemExit):
        main(["adder"])

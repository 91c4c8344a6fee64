import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_figures():
    log = "short: 10 edges\nfailures = 3\nreset_unknowns = 0\nchecks = 1200\n"
    assert logic.read_figures(log) == {"failures": 3, "reset_unknowns": 0, "checks": 1200}


def test_missing_figure_fails():
    with pytest.raises(SystemExit):
        logic.read_figures("failures = 0\nchecks = 10\n")


def test_repeated_figure_fails():
    with pytest.raises(SystemExit):
        logic.read_figures("failures = 0\nfailures = 2\nreset_unknowns = 0\nchecks = 10\n")


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        logic.read_figures("failures = x\nreset_unknowns = 0\nchecks = 10\n")


def test_unknown_design_fails():
    with pytest.raises(SystemExit):
        logic.main(["adder"])


def test_design_sources_exist():
    for sources in logic.DESIGNS.values():
        assert all((ROOT / source).exists() for source in sources)

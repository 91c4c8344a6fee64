import numpy as np
import pytest

from outphase_hold.held import (FIRST_VALID_HOLD, HeldError, parse_held, read_held, reset_cm_error,
                                step_memory, worst_memory)

# Levels of the settling bench at CLK edges 1 to 13, path A on the odd edges
LEVELS = [1, -1, 1, -1, 1, -1, -1, -1, 1, 1, 1, -1, 1]


def held_values(memory_a=0.0, memory_b=0.0, gain=0.9986, levels=LEVELS):
    """Held values with a memory of the previous output: y = g L + m (y_prev - g L)."""
    values = []
    previous = 0.0
    for index, level in enumerate(levels):
        memory = memory_a if index % 2 == 0 else memory_b
        target = gain * 0.5 * level
        value = target + memory * (previous - target)
        values.append(value)
        previous = value
    return np.array(values)


def text(values, cm_error=None, path_a=None, header="edge held path_a cm_error"):
    count = len(values)
    cm_error = np.zeros(count) if cm_error is None else cm_error
    path_a = [1 - index % 2 for index in range(count)] if path_a is None else path_a
    rows = [f"{index + 1:.8e} {value:.8e} {flag:.8e} {cm:.8e}"
            for index, (value, flag, cm) in enumerate(zip(values, path_a, cm_error))]
    return "\n".join([header] + rows) + "\n"


def memories(**options):
    return {result.path: result for result in step_memory(parse_held(text(held_values(**options))))}


# KNOWN ANSWERS

def test_memory_of_each_path():
    results = memories(memory_a=1.7e-3, memory_b=0.3e-3)
    # a 1 V step times the memory coefficient, less its small share of the previous hold's own error
    assert results["A"].memory_v == pytest.approx(1.7e-3, rel=0.01)
    assert results["B"].memory_v == pytest.approx(0.3e-3, rel=0.01)
    assert (results["A"].stepped_edge, results["A"].steady_edge) == (13, 11)
    assert (results["B"].stepped_edge, results["B"].steady_edge) == (12, 8)


def test_worst_in_both_orders():
    first = worst_memory(step_memory(parse_held(text(held_values(memory_a=1.7e-3, memory_b=0.3e-3)))))
    second = worst_memory(step_memory(parse_held(text(held_values(memory_a=0.3e-3, memory_b=1.7e-3)))))
    assert (first.path, second.path) == ("A", "B")
    assert first.memory_v == pytest.approx(second.memory_v, rel=0.01)


def test_memory_away_from_the_previous_sample_is_negative():
    results = memories(memory_a=-0.5e-3, memory_b=0.2e-3)
    assert results["A"].memory_v == pytest.approx(-0.5e-3, rel=0.01)
    worst = worst_memory(list(results.values()))
    assert worst.path == "A" and abs(worst.memory_v) == pytest.approx(0.5e-3, rel=0.01)


def test_no_memory_reads_zero():
    results = memories()
    assert abs(results["A"].memory_v) < 1e-12 and abs(results["B"].memory_v) < 1e-12


def test_reset_common_mode():
    cm = -0.030 - 0.090 * 0.6 ** np.arange(13)
    distance, edge = reset_cm_error(parse_held(text(held_values(), cm_error=cm)))
    settled = cm[-2:].mean()
    assert edge == FIRST_VALID_HOLD
    assert distance == pytest.approx(abs(cm[FIRST_VALID_HOLD - 1] - settled), rel=1e-6)
    distance_early, edge_early = reset_cm_error(parse_held(text(held_values(), cm_error=cm)), first_valid=3)
    assert edge_early == 3 and distance_early > 2 * distance


def test_reset_common_mode_above_vcm():
    cm = 0.009 + 0.040 * 0.6 ** np.arange(13)
    distance, _ = reset_cm_error(parse_held(text(held_values(), cm_error=cm)))
    assert distance == pytest.approx(cm[FIRST_VALID_HOLD - 1] - cm[-2:].mean(), rel=1e-6)


# BAD INPUT

def test_flat_output():
    with pytest.raises(HeldError, match="not at"):
        step_memory(parse_held(text(np.full(13, 1e-4))))


def test_failed_measure_left_at_zero():
    values = held_values()
    values[10] = 0.0
    with pytest.raises(HeldError, match="edge 11"):
        step_memory(parse_held(text(values)))


def test_no_steady_input():
    alternating = [1 if index % 2 == 0 else -1 for index in range(13)]
    with pytest.raises(HeldError, match="no level held"):
        step_memory(parse_held(text(held_values(levels=alternating))))


def test_paths_must_alternate():
    flags = [1 - index % 2 for index in range(13)]
    flags[5] = flags[4]
    with pytest.raises(HeldError, match="alternate"):
        parse_held(text(held_values(), path_a=flags))


def test_missing_file(tmp_path):
    with pytest.raises(HeldError):
        read_held(tmp_path / "held.dat")


@pytest.mark.parametrize("garble", ["", "edge held path_a\n1 0.5 1\n", "edge held path_a cm_error\n",
                                    "edge held path_a cm_error\n1 0.5 one 0\n",
                                    "edge held path_a cm_error\n1 0.5 1 nan\n",
                                    "edge held path_a cm_error\n1 0.5 1 0\n3 -0.5 0 0\n",
                                    "edge held path_a cm_error\n1 0.5 0.5 0\n2 -0.5 0 0\n"])
def test_garbled(garble):
    with pytest.raises(HeldError):
        parse_held(garble)


def test_run_too_short_for_common_mode():
    table = parse_held(text(held_values()[:7], cm_error=np.zeros(7)))
    with pytest.raises(HeldError, match="ends before"):
        reset_cm_error(table)

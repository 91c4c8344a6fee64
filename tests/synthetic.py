import math
import tomllib
from pathlib import Path

import numpy as np

from outphase_hold import SampleTable
from outphase_hold.constants import CODE_MID, FIN, PERIOD

CASES = Path(__file__).parent / "cases"
STALE_V = 0.2  # held by a disabled path


def load_case(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def case_files(folder):
    return sorted((CASES / folder).glob("*.toml"))


# PROCEDURE CAPTURES

def skew_at(case, code, mode="b"):
    """Skew of B against A in s at a code, from the case's trim law.

    In mode both the law may move by both_offset_ps and take its own both_step_ps, as when the
    hand-over between the paths adds skew that single-path captures don't see.
    """
    offset = code - CODE_MID
    step = case["step_ps"]
    shift = 0.0
    if mode == "both":
        step = case.get("both_step_ps", step)
        shift = case.get("both_offset_ps", 0.0)
    picoseconds = (case["skew_mid_ps"] + shift + step * offset
                   + case.get("curvature_ps", 0.0) * offset ** 2)
    return picoseconds * 1e-12


def path_values(case, path, clk_index, code, mode="b"):
    fin = case.get("fin_hz", FIN)
    period = case.get("period_s", PERIOD)
    delay = skew_at(case, code, mode) if path == "B" else 0.0
    gain = case.get("gain_a" if path == "A" else "gain_b", 1.0)
    offset = case.get("offset_a_v" if path == "A" else "offset_b_v", 0.0)
    phase = math.radians(case["phase_a_deg"])
    amplitude = case.get("amplitude_v", 0.5)
    return gain * amplitude * np.sin(2 * np.pi * fin * (clk_index * period + delay) + phase) + offset


def capture(case, mode, code, start, count):
    """Output samples of a capture; in modes a and b the disabled path repeats its held value."""
    clk_index = np.arange(start, start + count)
    is_a = clk_index % 2 == case["a_parity"]
    path = np.where(is_a, "A", "B")
    value = np.where(is_a, path_values(case, "A", clk_index, code, mode),
                     path_values(case, "B", clk_index, code, mode))
    if mode == "a":
        value = np.where(is_a, value, STALE_V)
    elif mode == "b":
        value = np.where(is_a, STALE_V, value)

    noise = case.get("noise_v", 0.0)
    if noise:
        generator = np.random.default_rng([case.get("seed", 1), start])
        value = value + generator.normal(0.0, noise, count)
    return SampleTable.build(clk_index, path, value, capture=1, mode=mode, code=code)


def single_captures(case, code_low=8, code_high=24):
    starts = case["starts"]
    length = case.get("length", 32)
    return [capture(case, "a", CODE_MID, starts["a"], length),
            capture(case, "b", code_low, starts["low"], length),
            capture(case, "b", code_high, starts["high"], length)]


def both_capture(case, code, number=0):
    """The case's mode-both capture number 0 (at the interpolated code), 1, 2 and so on."""
    starts = case["starts"]
    start = starts["both"] if number == 0 else starts["steps"][number - 1]
    return capture(case, "both", code, start, case.get("both_length", 64))


# SPECTRUM RECORDS

def spectrum_record(case):
    count = case["count"]
    index = np.arange(count)
    amplitude = case["amplitude_v"]
    values = amplitude * np.sin(2 * np.pi * case["fin_bin"] * index / count + math.radians(case["phase_deg"]))
    for tone in case.get("tone", []):
        ratio = 10 ** (tone["dbc"] / 20)
        phase = math.radians(tone["phase_deg"])
        if tone["bin"] == count // 2:
            # A tone at half the rate has its whole power in one bin, so its peak is the rms value.
            values = values + amplitude / math.sqrt(2) * ratio * np.cos(np.pi * index + phase)
        else:
            values = values + amplitude * ratio * np.sin(2 * np.pi * tone["bin"] * index / count + phase)
    return values


# WRDATA FILES

def write_wrdata(path, names, time, columns, precision=9):
    lines = [" ".join(f"{name:<16s}" for name in names)]
    for row in zip(time, *columns):
        lines.append(" ".join(f"{value: .{precision}e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def _signal(time, changes, initial, ramp):
    """Piecewise-linear level with a ramp of the given length at each change."""
    points, levels = [time[0]], [initial]
    level = initial
    for instant, new_level in sorted(changes):
        if instant >= time[-1]:
            break
        points += [instant, instant + ramp]
        levels += [level, new_level]
        level = new_level
    points.append(time[-1] + ramp)
    levels.append(level)
    return np.interp(time, points, levels)


def clocked_waveform(reset_ns=130.0, first_edge_ns=7.0, periods=20, vdd=1.8, step_ns=0.25):
    """Bench-like waveform with known output samples.

    Path A holds the odd slots from reset, capture is high from slot 6, and at
    slot 10 the pins move from mode a at code 16 to mode b at code 22.
    Returns the column names, the columns, and the expected rows by slot.
    """
    ns = 1e-9
    edges = [first_edge_ns + 50.0 * number for number in range(periods)]
    end = edges[-1] + 30.0
    time = np.arange(0.0, end + step_ns / 2, step_ns)
    edge_ramp = 0.5

    clk = _signal(time, [(edge, vdd) for edge in edges] + [(edge + 25.0, 0.0) for edge in edges], 0.0,
                  edge_ramp)
    rstn = _signal(time, [(reset_ns, vdd)], 0.0, 1.0)
    after_reset = [edge for edge in edges if edge + edge_ramp / 2 > reset_ns + 0.5]
    first = edges.index(after_reset[0]) if after_reset else len(edges)

    def slot_value(number):
        return 0.3 * math.sin(number) + 0.01 * number

    held = [(edge + 5.0 - 2.0, slot_value(number)) for number, edge in enumerate(edges)]
    differential = _signal(time, held, 0.0, 2.0)

    phase_changes, capture_changes, mode0_changes, mode1_changes, code_changes = [], [], [], [], []
    for k, edge in enumerate(after_reset):
        phase_changes.append((edge + 25.0, vdd if (k + 1) % 2 else 0.0))
        if k == 6:
            capture_changes.append((edge + 1.0, vdd))
        if k == 10:
            mode0_changes.append((edge + 10.0, 0.0))
            mode1_changes.append((edge + 10.0, vdd))
            code_changes.append(edge + 10.0)

    columns = {
        "v(clk)": clk,
        "v(rstn)": rstn,
        "v(outp)": 0.9 + differential / 2,
        "v(outn)": 0.9 - differential / 2,
        "v(phase)": _signal(time, phase_changes, 0.0, step_ns),
        "v(capture)": _signal(time, capture_changes, 0.0, step_ns),
        "v(mode0)": _signal(time, mode0_changes, vdd, step_ns),
        "v(mode1)": _signal(time, mode1_changes, 0.0, step_ns),
        "v(test_en)": np.full_like(time, vdd),
    }
    for bit in range(5):
        before, after = (16 >> bit) & 1, (22 >> bit) & 1
        columns[f"v(t{bit})"] = _signal(time, [(instant, after * vdd) for instant in code_changes],
                                        before * vdd, step_ns)

    expected = []
    for k, edge in enumerate(after_reset):
        if edge + edge_ramp / 2 + 48.0 > end:
            break
        expected.append({"clk_index": k, "path": "A" if k % 2 else "B", "capture": k >= 6,
                         "mode": "b" if k >= 10 else "a", "code": 22 if k >= 10 else 16,
                         "value": slot_value(first + k), "edge_s": (edge + edge_ramp / 2) * ns})
    return ["time", *columns], [time * ns, *columns.values()], expected

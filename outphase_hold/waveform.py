import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .capture import MODES, SampleTable, write_samples
from .constants import PHASE_OFFSET, SLOT_OFFSET
from .errors import WaveformError
from .report import print_figures, run

SIGNALS = ("clk", "rstn", "outp", "outn", "phase", "capture", "mode0", "mode1", "test_en",
           "t0", "t1", "t2", "t3", "t4")
MIN_RESET_MARGIN = 1e-9  # s between RSTN rising and a CLK edge
MIN_SWING = 0.1  # V of CLK


@dataclass(frozen=True, eq=False)
class Waveform:
    names: tuple
    data: np.ndarray  # one row per time point, the first column is time

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        key = _key(name)
        keys = [_key(item) for item in self.names]
        if key not in keys:
            raise WaveformError(f"no column {name}")
        return self.data[:, keys.index(key)]


def _key(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WRDATA FILES

def parse_wrdata(text, origin="wrdata"):
    """Table written by ngspice wrdata with wr_singlescale and wr_vecnames set."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{origin}: empty file")

    names = tuple(lines[0][1])
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{origin}: first line holds numbers, not column names (set wr_vecnames)")
    if _key(names[0]) != "time":
        raise WaveformError(f"{origin}: first column is {names[0]}, not time")
    keys = [_key(name) for name in names]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise WaveformError(f"{origin}: repeated column {', '.join(repeated)} (set wr_singlescale)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{origin}: line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{origin}: line {number}: not a row of numbers") from None
    if not rows:
        raise WaveformError(f"{origin}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{origin}: NaN or infinity in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{origin}: time runs backwards")
    return Waveform(names, data)


def read_wrdata(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    return parse_wrdata(text, origin=str(path))


# EDGES

def rising_crossings(time, signal, level):
    """Times where signal rises through level, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_level(clk):
    """CLK high level, the median of the samples in the upper half of its swing."""
    low, high = float(np.min(clk)), float(np.max(clk))
    if high - low < MIN_SWING:
        raise WaveformError(f"CLK swings {high - low:.3g} V, so it has no edges")
    return float(np.median(clk[clk > (low + high) / 2]))


def reset_release(time, rstn, threshold):
    """Time of the last rising RSTN crossing, after which RSTN must stay high."""
    rising = rising_crossings(time, rstn, threshold)
    if len(rising) == 0:
        raise WaveformError("RSTN never rises through the threshold after being low")
    if rstn[-1] < threshold:
        raise WaveformError("RSTN is low at the end of the waveform")
    return float(rising[-1])


def clock_edges(waveform, offset=SLOT_OFFSET, vdd=None):
    """Rising CLK edges after reset whose slot reaches the sampling offset, and the logic threshold."""
    time = waveform.time
    clk = waveform.column("clk")
    clk_high = high_level(clk)
    supply = clk_high if vdd is None else float(vdd)
    if not supply > 0:
        raise WaveformError(f"VDD of {supply} V")

    reset = reset_release(time, waveform.column("rstn"), supply / 2)
    edges = rising_crossings(time, clk, clk_high / 2)
    if len(edges) == 0:
        raise WaveformError("CLK has no rising edge")
    if np.min(np.abs(edges - reset)) < MIN_RESET_MARGIN:
        raise WaveformError(f"RSTN rises within {MIN_RESET_MARGIN * 1e9:.0f} ns of a CLK edge, "
                            "so the count from reset is ambiguous")
    edges = edges[edges > reset]
    if len(edges) == 0:
        raise WaveformError("no rising CLK edge after RSTN rises")

    if len(edges) > 1:
        spacing = np.diff(edges)
        period = float(np.median(spacing))
        if np.any(spacing < 0.5 * period) or np.any(spacing > 1.5 * period):
            raise WaveformError("CLK edges are irregular after reset")
        if not 0 <= offset < period:
            raise WaveformError(f"offset of {offset * 1e9:.3g} ns is outside the {period * 1e9:.3g} ns slot")
    edges = edges[edges + offset <= time[-1]]
    if len(edges) == 0:
        raise WaveformError("no complete slot after reset")
    return edges, reset, supply / 2


# SAMPLES

def sample_waveform(waveform, offset=SLOT_OFFSET, vdd=None):
    """Output sample and pin levels at offset after each rising CLK edge from reset.

    With TEST_EN low the mode reads as both, since both paths run. PHASE is the divider's select:
    it is high from the falling edge before path A samples until the falling edge inside A's hold,
    so it is read shortly after the rising edge, not at the output's sampling offset.
    """
    missing = [name for name in SIGNALS if _key(name) not in {_key(item) for item in waveform.names}]
    if missing:
        raise WaveformError(f"missing column {', '.join(missing)}")

    edges, _, threshold = clock_edges(waveform, offset, vdd)
    instants = edges + offset

    def level(name):
        return np.interp(instants, waveform.time, waveform.column(name))

    def logic(name):
        return level(name) > threshold

    code = sum(logic(f"t{bit}").astype(int) << bit for bit in range(5))
    mode_index = np.where(logic("test_en"), logic("mode0").astype(int) + 2 * logic("mode1").astype(int), 0)
    return SampleTable(clk_index=np.arange(len(edges)),
                       path=np.where(np.interp(edges + PHASE_OFFSET, waveform.time,
                                               waveform.column("phase")) > threshold, "A", "B"),
                       capture=logic("capture").astype(int),
                       mode=np.array(MODES)[mode_index],
                       code=code,
                       value=level("outp") - level("outn"))


def read_waveform_samples(path, offset=SLOT_OFFSET, vdd=None):
    return sample_waveform(read_wrdata(path), offset, vdd)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="outphase_hold waveform",
                                     description="Output samples from an ngspice wrdata file, as capture CSV.")
    parser.add_argument("wrdata", help="file written by wrdata with wr_singlescale and wr_vecnames")
    parser.add_argument("--offset", type=float, default=SLOT_OFFSET, help="sampling time after the CLK edge in s")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the CLK high level)")
    parser.add_argument("--output", "-o", help="capture CSV to write (default: standard output)")
    arguments = parser.parse_args(argv)

    def body():
        waveform = read_wrdata(arguments.wrdata)
        table = sample_waveform(waveform, arguments.offset, arguments.vdd)
        if arguments.output is None:
            write_samples(table, sys.stdout)
            return 0
        write_samples(table, arguments.output)
        edges, reset, _ = clock_edges(waveform, arguments.offset, arguments.vdd)
        print_figures([("samples", len(table)), ("captured", int(np.sum(table.capture))),
                       ("reset_ns", reset * 1e9), ("first_edge_ns", edges[0] * 1e9)])
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .constants import FIN, PERIOD, SPECTRUM_COUNT
from .errors import SpectrumError
from .report import print_figures, run

MAX_LEAKAGE_DBC = -40.0  # either neighbour of the fundamental


@dataclass(frozen=True)
class SpectrumFigures:
    count: int
    fin_bin: int
    alias_bin: int
    alias_spur_dbc: float
    sfdr_db: float
    sndr_db: float
    worst_spur_bin: int


def coherent_bin(fin, sample_rate, count=SPECTRUM_COUNT):
    """Bin of fin in a record of count samples, which must hold a whole number of cycles."""
    cycles = fin / sample_rate * count
    fin_bin = round(cycles)
    if not math.isfinite(cycles) or abs(cycles - fin_bin) > 1e-6 * max(1.0, cycles):
        raise SpectrumError(f"{fin:.6g} Hz is not coherent: {cycles:.6f} cycles in {count} samples")
    return int(fin_bin)


def bin_powers(values):
    """Mean-square power in each bin from DC to half the rate, summing to the mean square of the record."""
    count = len(values)
    spectrum = np.abs(np.fft.rfft(values)) ** 2 / count ** 2
    spectrum[1:(count + 1) // 2] *= 2
    return spectrum


def _db(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else math.inf


def analyze(values, fin_bin=None, count=SPECTRUM_COUNT):
    """Alias spur, SFDR and SNDR of a coherent record of output samples."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("samples are not numeric") from None
    if values.ndim != 1:
        raise SpectrumError("samples must be one-dimensional")
    if len(values) != count:
        raise SpectrumError(f"{len(values)} samples, expected {count}")
    if count < 8 or count % 4:
        raise SpectrumError(f"record of {count} samples, it must be a multiple of 4 and at least 8")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("samples hold NaN or infinity")

    powers = bin_powers(values)
    nyquist = count // 2
    if fin_bin is None:
        fin_bin = int(np.argmax(powers[1:nyquist])) + 1
    if not (isinstance(fin_bin, (int, np.integer)) and 0 < fin_bin < nyquist):
        raise SpectrumError(f"fundamental bin {fin_bin} is not between DC and half the rate")
    fin_bin = int(fin_bin)
    alias_bin = nyquist - fin_bin
    if alias_bin == fin_bin:
        raise SpectrumError(f"fundamental bin {fin_bin} is its own alias")

    fundamental = powers[fin_bin]
    if fundamental <= 0 or np.argmax(powers[1:]) + 1 != fin_bin:
        raise SpectrumError(f"bin {fin_bin} is not the largest tone")
    neighbours = [index for index in (fin_bin - 1, fin_bin + 1) if index not in (0, nyquist, alias_bin)]
    leakage = max((powers[index] for index in neighbours), default=0.0) / fundamental
    if _db(leakage) > MAX_LEAKAGE_DBC:
        raise SpectrumError(f"fundamental leaks {_db(leakage):.1f} dBc into its neighbours, the record is not coherent")

    spurs = np.ones(nyquist + 1, dtype=bool)
    spurs[[0, fin_bin, alias_bin, nyquist]] = False
    worst = int(np.flatnonzero(spurs)[np.argmax(powers[spurs])])
    others = powers[1:].sum() - fundamental

    return SpectrumFigures(count=count, fin_bin=fin_bin, alias_bin=alias_bin,
                           alias_spur_dbc=-_db(fundamental / powers[alias_bin]) if powers[alias_bin] > 0 else -math.inf,
                           sfdr_db=_db(fundamental / powers[worst]) if powers[worst] > 0 else math.inf,
                           sndr_db=_db(fundamental / others) if others > 0 else math.inf,
                           worst_spur_bin=worst)


def record(table, count=SPECTRUM_COUNT, start=None, first=False):
    """Values of count consecutive samples: from CLK index start, the first count rows, or the whole table."""
    if start is not None:
        table = table.select((table.clk_index >= start) & (table.clk_index < start + count))
    elif first:
        table = table.select(np.arange(len(table)) < count)
    if len(table) != count:
        raise SpectrumError(f"{len(table)} samples, expected {count}")
    if np.any(np.diff(table.clk_index) != 1):
        raise SpectrumError("samples are not at consecutive CLK indices")
    return table.value


def plot(values, figures, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SpectrumError("plotting needs matplotlib (install the plot extra)") from None

    powers = bin_powers(values)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(powers / powers[figures.fin_bin])
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.stem(np.arange(len(powers)), np.maximum(level, -160), bottom=-160)
    axes.set_xlabel("bin")
    axes.set_ylabel("dBc")
    axes.set_title(f"alias {figures.alias_spur_dbc:.1f} dBc, SFDR {figures.sfdr_db:.1f} dB, "
                   f"SNDR {figures.sndr_db:.1f} dB")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "outphase_hold.spectrum",
                                   "Description": "output spectrum of a 64-sample record"})
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    from .capture import read_samples

    parser = argparse.ArgumentParser(prog="outphase_hold spectrum",
                                     description="Alias spur, SFDR and SNDR of coherent output samples.")
    parser.add_argument("samples", help="capture CSV")
    parser.add_argument("--count", type=int, default=SPECTRUM_COUNT, help="record length")
    parser.add_argument("--start", type=int, help="first CLK index of the record (default: the whole file)")
    parser.add_argument("--captured", action="store_true",
                        help="only rows with capture high, the record starting at the first of them")
    parser.add_argument("--mode", help="only rows in this mode")
    parser.add_argument("--fin", type=float, default=FIN, help="input frequency in Hz")
    parser.add_argument("--period", type=float, default=PERIOD, help="CLK period in s")
    parser.add_argument("--find", action="store_true", help="take the largest bin as the fundamental")
    parser.add_argument("--plot", help="write the spectrum to this image (needs matplotlib)")
    arguments = parser.parse_args(argv)

    def body():
        table = read_samples(arguments.samples)
        if arguments.captured:
            table = table.select(table.capture)
        if arguments.mode is not None:
            table = table.select(table.mode == arguments.mode)
        values = record(table, arguments.count, arguments.start, first=arguments.captured)
        fin_bin = None if arguments.find else coherent_bin(arguments.fin, 1 / arguments.period, arguments.count)
        figures = analyze(values, fin_bin, arguments.count)
        print_figures([("alias_spur_dbc", figures.alias_spur_dbc), ("sfdr_db", figures.sfdr_db),
                       ("sndr_db", figures.sndr_db), ("fin_bin", figures.fin_bin),
                       ("worst_spur_bin", figures.worst_spur_bin)])
        if arguments.plot:
            plot(values, figures, arguments.plot)

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

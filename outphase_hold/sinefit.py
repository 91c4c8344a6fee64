import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .constants import FIN, PERIOD
from .errors import CaptureError, OutphaseError

MIN_FIT_SAMPLES = 4
MAX_CONDITION = 1e6


@dataclass(frozen=True)
class SineFit:
    amplitude: float  # V
    phase: float  # rad, of the sine at t = 0, in (-pi, pi]
    offset: float  # V
    residual_rms: float  # V
    count: int


def wrap_phase(angle):
    """Angle wrapped into (-pi, pi]."""
    wrapped = math.remainder(angle, 2 * math.pi)
    return math.pi if wrapped == -math.pi else wrapped


def _cycles(clk_index, fin, period):
    # Keep only the fractional cycles of fin t so that long records lose no phase precision.
    cycles = np.asarray(clk_index, dtype=float) * (fin * period)
    return cycles - np.floor(cycles)


def fit_sine(clk_index, value, fin=FIN, period=PERIOD):
    """Three-parameter least-squares fit of a sine at fin on t = clk_index * period."""
    clk_index = np.asarray(clk_index)
    value = np.asarray(value, dtype=float)
    if clk_index.ndim != 1 or value.ndim != 1 or len(clk_index) != len(value):
        raise CaptureError("clk_index and value must be one-dimensional and of equal length")
    if len(value) < MIN_FIT_SAMPLES:
        raise CaptureError(f"{len(value)} samples, a sine fit needs at least {MIN_FIT_SAMPLES}")
    if not np.all(np.isfinite(value)):
        raise CaptureError("value holds NaN or infinity")
    if clk_index.dtype.kind not in "iu":
        if not np.all(np.isfinite(clk_index)) or np.any(clk_index != np.round(clk_index)):
            raise CaptureError("clk_index holds a value that is not an integer")
    if len(np.unique(clk_index)) != len(clk_index):
        raise CaptureError("clk_index repeats")
    if not (fin > 0 and period > 0 and math.isfinite(fin) and math.isfinite(period)):
        raise CaptureError("fin and period must be positive")

    angle = 2 * np.pi * _cycles(clk_index, fin, period)
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    if np.linalg.cond(design) > MAX_CONDITION:
        raise CaptureError("fin aliases to DC or to half the rate of these sample instants, so the fit is singular")
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(design, value, rcond=None)
    residual = value - design @ np.array([in_phase, quadrature, offset])

    return SineFit(amplitude=float(math.hypot(in_phase, quadrature)),
                   phase=wrap_phase(math.atan2(quadrature, in_phase)),
                   offset=float(offset),
                   residual_rms=float(np.sqrt(np.mean(residual ** 2))),
                   count=len(value))


# COMMAND LINE

def main(argv=None):
    from .capture import read_samples
    from .report import print_figures, run

    parser = argparse.ArgumentParser(prog="outphase_hold sinefit",
                                     description="Fit a sine to the captured samples of one path.")
    parser.add_argument("samples", help="capture CSV")
    parser.add_argument("--path", choices=("A", "B"), required=True)
    parser.add_argument("--mode", help="only rows in this mode")
    parser.add_argument("--code", type=int, help="only rows at this code")
    parser.add_argument("--all", action="store_true", help="include rows with capture low")
    parser.add_argument("--fin", type=float, default=FIN, help="input frequency in Hz")
    parser.add_argument("--period", type=float, default=PERIOD, help="CLK period in s")
    arguments = parser.parse_args(argv)

    def body():
        table = read_samples(arguments.samples)
        mask = table.path == arguments.path
        if not arguments.all:
            mask &= table.capture
        if arguments.mode is not None:
            mask &= table.mode == arguments.mode
        if arguments.code is not None:
            mask &= table.code == arguments.code
        rows = table.select(mask)
        if len(rows) == 0:
            raise OutphaseError(f"no rows of path {arguments.path} match")
        if len(np.unique(rows.clk_index % 2)) != 1:
            raise CaptureError(f"path {arguments.path} samples fall on both even and odd CLK indices")
        fit = fit_sine(rows.clk_index, rows.value, arguments.fin, arguments.period)
        print_figures([("amplitude_v", fit.amplitude), ("phase_deg", math.degrees(fit.phase)),
                       ("offset_v", fit.offset), ("residual_rms_v", fit.residual_rms), ("count", fit.count)])

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .capture import SampleTable, find_capture, read_samples, split_captures
from .constants import (CODE_HIGH, CODE_LOW, CODE_MAX, CODE_MID, CODE_MIN, FIN, MIN_PATH_SAMPLES, PERIOD,
                        SETTLING_SAMPLES)
from .errors import CaptureError, ProcedureError, SkewRangeError
from .report import EXIT_CAPTURE_NEEDED, print_figures, run
from .sinefit import fit_sine, wrap_phase

MAX_RESIDUAL_RATIO = 0.1  # fit residual rms against amplitude
MIN_AMPLITUDE = 1e-6  # V
MAX_STEP_CAPTURES = 3  # mode-both captures after the one at the interpolated code


@dataclass(frozen=True)
class TrimResult:
    skew_low: float  # s, B against A at code_low, positive when B samples late
    skew_high: float  # s, at code_high
    code_low: int
    code_high: int
    step: float  # s per code
    crossing: float  # interpolated code of zero skew
    code: int
    gain_error: float  # B against A
    amplitude_a: float  # V
    amplitude_b: float  # V
    offset_a: float  # V
    offset_b: float  # V

    @property
    def skew_mid(self):
        return self.skew_low + self.step * (CODE_MID - self.code_low)


@dataclass(frozen=True)
class ResidualCheck:
    code: int
    residual_skew: float  # s, B against A
    step: float  # s per code
    gain_error: float
    offset_a: float  # V
    offset_b: float  # V
    neighbour_code: int | None  # the code toward smaller residual, when the residual exceeds half a step

    @property
    def needs_neighbour(self):
        return self.neighbour_code is not None


@dataclass(frozen=True)
class ProcedureReport:
    trim: TrimResult
    checks: tuple  # ResidualCheck of each mode-both capture, from the interpolated code on
    capture_needed: int | None  # mode-both code still to capture
    final_code: int | None

    @property
    def check(self):
        """Residual check at the interpolated code, or None before that capture."""
        return self.checks[0] if self.checks else None

    @property
    def final_check(self):
        if self.final_code is None:
            return None
        return next(check for check in self.checks if check.code == self.final_code)


# PATH FITS

def _checked(capture, name):
    if capture is None:
        raise CaptureError(f"{name}: missing capture")
    if not isinstance(capture, SampleTable):
        raise CaptureError(f"{name}: not a sample table")
    if len(capture) == 0:
        raise CaptureError(f"{name}: empty capture")
    return capture


def _expect_mode(capture, mode, name):
    try:
        actual = capture.uniform("mode")
    except CaptureError as error:
        raise CaptureError(f"{name}: {error}") from None
    if actual != mode:
        raise CaptureError(f"{name}: taken in mode {actual}, expected mode {mode}")


def _uniform_code(capture, name):
    try:
        return int(capture.uniform("code"))
    except CaptureError as error:
        raise CaptureError(f"{name}: {error}") from None


def fit_path(capture, path, fin=FIN, period=PERIOD, minimum=MIN_PATH_SAMPLES, name="capture"):
    """Sine fit of one path's samples in a capture, on their absolute CLK indices."""
    capture = _checked(capture, name)
    rows = capture.of_path(path)
    if len(rows) < minimum:
        raise CaptureError(f"{name}: {len(rows)} samples of path {path}, at least {minimum} needed")
    if len(np.unique(rows.clk_index % 2)) != 1:
        raise CaptureError(f"{name}: path {path} samples fall on both even and odd CLK indices")

    try:
        fit = fit_sine(rows.clk_index, rows.value, fin, period)
    except CaptureError as error:
        raise CaptureError(f"{name}: {error}") from None
    if fit.amplitude < MIN_AMPLITUDE or fit.residual_rms > MAX_RESIDUAL_RATIO * fit.amplitude:
        raise CaptureError(f"{name}: path {path} is not a sine at {fin:.6g} Hz "
                           f"(amplitude {fit.amplitude:.3g} V, residual {fit.residual_rms:.3g} V rms)")
    return fit


def skew(fit_a, fit_b, fin=FIN):
    """Sampling instant of B less that of A, in s."""
    # Both fits use t = k T on the one CLK count from reset, so the period between
    # the paths' samples is already in the fitted phases.
    return wrap_phase(fit_b.phase - fit_a.phase) / (2 * math.pi * fin)


def _in_range(code):
    return CODE_MIN <= code <= CODE_MAX


# TRIM CODE

def trim_code(capture_a, capture_low, capture_high, fin=FIN, period=PERIOD):
    """Code of zero skew, interpolated between the two path-B captures."""
    fit_a = fit_path(capture_a, "A", fin, period, name="A-alone capture")
    _expect_mode(capture_a, "a", "A-alone capture")

    _checked(capture_low, "low-code B-alone capture")
    _checked(capture_high, "high-code B-alone capture")
    code_low = _uniform_code(capture_low, "low-code B-alone capture")
    code_high = _uniform_code(capture_high, "high-code B-alone capture")
    names = {"low": f"B-alone capture at code {code_low}", "high": f"B-alone capture at code {code_high}"}
    if code_high <= code_low:
        raise ProcedureError(f"B-alone captures at codes {code_low} and {code_high}, the second must be higher")
    fit_low = fit_path(capture_low, "B", fin, period, name=names["low"])
    fit_high = fit_path(capture_high, "B", fin, period, name=names["high"])
    _expect_mode(capture_low, "b", names["low"])
    _expect_mode(capture_high, "b", names["high"])

    skew_low = skew(fit_a, fit_low, fin)
    skew_high = skew(fit_a, fit_high, fin)
    step = (skew_high - skew_low) / (code_high - code_low)
    if not step > 0:
        raise ProcedureError(f"skew goes from {skew_low * 1e12:.2f} ps at code {code_low} to "
                             f"{skew_high * 1e12:.2f} ps at code {code_high}, so the code does not delay path B")
    crossing = code_low - skew_low / step
    code = math.floor(crossing + 0.5)
    if not _in_range(code):
        raise SkewRangeError(f"skew of {(skew_low + step * (CODE_MID - code_low)) * 1e12:.1f} ps at code "
                             f"{CODE_MID} needs code {crossing:.2f}, outside {CODE_MIN}..{CODE_MAX}")

    amplitude_b = (fit_low.amplitude + fit_high.amplitude) / 2
    return TrimResult(skew_low=skew_low, skew_high=skew_high, code_low=code_low, code_high=code_high,
                      step=step, crossing=crossing, code=code,
                      gain_error=amplitude_b / fit_a.amplitude - 1,
                      amplitude_a=fit_a.amplitude, amplitude_b=amplitude_b,
                      offset_a=fit_a.offset, offset_b=(fit_low.offset + fit_high.offset) / 2)


# RESIDUAL CHECK

def residual_check(capture_both, step, fin=FIN, period=PERIOD):
    """Skew left in a capture in mode both, and the neighbouring code toward zero if it exceeds half a step."""
    name = "mode-both capture"
    _checked(capture_both, name)
    _expect_mode(capture_both, "both", name)
    code = _uniform_code(capture_both, name)
    name = f"mode-both capture at code {code}"
    if not step > 0:
        raise ProcedureError(f"trim step of {step} s is not positive")

    fit_a = fit_path(capture_both, "A", fin, period, name=name)
    fit_b = fit_path(capture_both, "B", fin, period, name=name)
    if capture_both.of_path("A").clk_index[0] % 2 == capture_both.of_path("B").clk_index[0] % 2:
        raise CaptureError(f"{name}: paths A and B fall on the same CLK parity")

    residual = skew(fit_a, fit_b, fin)
    neighbour = None
    if abs(residual) > step / 2:
        neighbour = code - 1 if residual > 0 else code + 1
        if not _in_range(neighbour):
            raise SkewRangeError(f"residual skew of {residual * 1e12:.1f} ps at code {code} needs code "
                                 f"{neighbour}, outside {CODE_MIN}..{CODE_MAX}")

    return ResidualCheck(code=code, residual_skew=residual, step=step,
                         gain_error=fit_b.amplitude / fit_a.amplitude - 1,
                         offset_a=fit_a.offset, offset_b=fit_b.offset, neighbour_code=neighbour)


def choose_code(checks):
    """Code of the least residual skew among checks at a run of neighbouring codes."""
    checks = list(checks)
    if not checks or any(check is None for check in checks):
        raise ProcedureError("choosing a code needs a residual check at every code")
    codes = [check.code for check in checks]
    moves = {later - earlier for earlier, later in zip(codes, codes[1:])}
    if moves not in (set(), {1}, {-1}):
        raise ProcedureError(f"codes {', '.join(map(str, codes))} are not a run of neighbours")
    return min(checks, key=lambda check: abs(check.residual_skew)).code


# WHOLE PROCEDURE

def _next_code(checks):
    """Code of the next mode-both capture, or None once the last check settles the code.

    The walk stops when the residual is within half a step, or when it changes sign, since
    the zero then lies between the last two codes and no other code does better.
    """
    last = checks[-1]
    if not last.needs_neighbour:
        return None
    if len(checks) > 1:
        before = checks[-2]
        if math.copysign(1, last.residual_skew) != math.copysign(1, before.residual_skew):
            return None
        if abs(last.residual_skew) >= abs(before.residual_skew):
            raise ProcedureError(f"residual skew goes from {before.residual_skew * 1e12:.2f} ps at code "
                                 f"{before.code} to {last.residual_skew * 1e12:.2f} ps at code {last.code}, "
                                 "so it grows instead of shrinking")
    if len(checks) > MAX_STEP_CAPTURES:
        raise ProcedureError(f"residual skew of {last.residual_skew * 1e12:.2f} ps at code {last.code} still "
                             f"exceeds half a step after {MAX_STEP_CAPTURES} captures past code {checks[0].code}")
    return last.neighbour_code


def run_procedure(captures, fin=FIN, period=PERIOD, code_low=CODE_LOW, code_high=CODE_HIGH):
    """Procedure over a list of captures, each at one mode and code (see split_captures)."""
    trim = trim_code(find_capture(captures, "a", CODE_MID), find_capture(captures, "b", code_low),
                     find_capture(captures, "b", code_high), fin, period)

    both = {capture.code[0] for capture in captures if capture.mode[0] == "both"}
    checks = []
    code = trim.code
    while code is not None:
        if code not in both:
            return ProcedureReport(trim, tuple(checks), code, None)
        checks.append(residual_check(find_capture(captures, "both", code), trim.step, fin, period))
        code = _next_code(checks)

    return ProcedureReport(trim, tuple(checks), None, choose_code(checks))


def report_figures(report):
    trim = report.trim
    figures = [(f"skew_code{trim.code_low}_ps", trim.skew_low * 1e12),
               (f"skew_code{trim.code_high}_ps", trim.skew_high * 1e12),
               ("step_ps", trim.step * 1e12),
               ("crossing_code", trim.crossing),
               ("code", trim.code),
               ("gain_error", trim.gain_error),
               ("offset_a_mv", trim.offset_a * 1e3),
               ("offset_b_mv", trim.offset_b * 1e3)]
    if report.check is not None:
        figures.append(("residual_skew_ps", report.check.residual_skew * 1e12))
        figures.append(("residual_gain_error", report.check.gain_error))
        if report.check.needs_neighbour:
            figures.append(("neighbour_code", report.check.neighbour_code))
    if len(report.checks) > 1:
        figures.append(("neighbour_residual_skew_ps", report.checks[1].residual_skew * 1e12))
    for check in report.checks[1:]:
        figures.append((f"residual_skew_code{check.code}_ps", check.residual_skew * 1e12))
    if report.final_code is not None:
        figures.append(("final_code", report.final_code))
        figures.append(("final_residual_skew_ps", report.final_check.residual_skew * 1e12))
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="outphase_hold procedure",
        description="Skew trim code from captures in modes a (code 16), b (codes 8 and 24) and both.")
    parser.add_argument("samples", help="capture CSV")
    parser.add_argument("--fin", type=float, default=FIN, help="input frequency in Hz")
    parser.add_argument("--period", type=float, default=PERIOD, help="CLK period in s")
    parser.add_argument("--settling", type=int, default=SETTLING_SAMPLES,
                        help="samples dropped after a code change with capture high")
    arguments = parser.parse_args(argv)

    def body():
        captures = split_captures(read_samples(arguments.samples), arguments.settling)
        report = run_procedure(captures, arguments.fin, arguments.period)
        print_figures(report_figures(report))
        if report.check is not None and report.final_code is None:
            print(f"a capture in mode both at code {report.capture_needed} is needed", file=sys.stderr)
            return EXIT_CAPTURE_NEEDED
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .capture import SampleTable
from .constants import CODE_HIGH, CODE_LOW, CODE_MAX, CODE_MID, CODE_MIN, FIN, MIN_PATH_SAMPLES, PERIOD, SPECTRUM_COUNT
from .errors import ModelError
from .procedure import report_figures, run_procedure
from .report import print_figures, run
from .spectrum import analyze, coherent_bin

BOLTZMANN = 1.380649e-23  # J/K
AMPLITUDE = 0.5  # V, differential peak of a full-scale input
RECORD_COUNT = 1024  # samples of the model's own spectra
SEED = 1
CODES = range(CODE_MIN, CODE_MAX + 1)
PATH_KEYS = ("gain", "offset_v", "a2_per_v", "a3_per_v2", "delay_ps", "capacitance_pf")
MAX_BOTH_CAPTURES = 8

# Capture starts on the CLK count, as a tester would take them one after the other
SINGLE_STARTS = {"a": 16, "low": 64, "high": 112}
BOTH_START = 256
BOTH_SPACING = 128


@dataclass(frozen=True)
class PathModel:
    gain: float  # V/V in hold
    offset: float  # V, differential
    a2: float  # 1/V
    a3: float  # 1/V^2
    delay: float  # s, sampling instant after the rising CLK edge, path B at code 16
    capacitance: float  # F, sampling capacitor of each side


@dataclass(frozen=True)
class Model:
    path_a: PathModel
    path_b: PathModel
    clock_skew: tuple  # s, clock generator's skew of B against A at codes 0 to 31
    hold_noise: float  # V rms, differential, OTA and switches in hold
    temperature: float  # K
    a_parity: int  # CLK index parity of path A's samples

    def path(self, name):
        return {"A": self.path_a, "B": self.path_b}[name]

    def delay(self, name, code):
        """tau_X(code): path A keeps code 16, path B moves with the clock generator's skew."""
        if name == "A":
            return self.path_a.delay
        return self.path_b.delay + self.clock_skew[code] - self.clock_skew[CODE_MID]

    def skew(self, code):
        return self.delay("B", code) - self.delay("A", code)

    def noise(self, name):
        """2kT/Cs sampled on both sides, plus the hold noise."""
        return math.sqrt(2 * BOLTZMANN * self.temperature / self.path(name).capacitance + self.hold_noise ** 2)


# PARAMETERS

def _number(parameters, key, where):
    if key not in parameters:
        raise ModelError(f"{where}: missing {key}")
    value = parameters[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


def from_parameters(parameters):
    """Model from a parameter dictionary, as written by the model bench."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a table")

    paths = []
    for name in ("path_a", "path_b"):
        values = parameters.get(name)
        if not isinstance(values, dict):
            raise ModelError(f"missing table {name}")
        number = {key: _number(values, key, name) for key in PATH_KEYS}
        if number["capacitance_pf"] <= 0:
            raise ModelError(f"{name}: capacitance_pf must be positive")
        if number["gain"] == 0:
            raise ModelError(f"{name}: gain is zero")
        paths.append(PathModel(gain=number["gain"], offset=number["offset_v"], a2=number["a2_per_v"],
                               a3=number["a3_per_v2"], delay=number["delay_ps"] * 1e-12,
                               capacitance=number["capacitance_pf"] * 1e-12))

    table = parameters.get("clock_skew_ps")
    if not isinstance(table, dict):
        raise ModelError("missing table clock_skew_ps")
    clock_skew = {}
    for key in table:
        try:
            code = int(key)
        except ValueError:
            raise ModelError(f"clock_skew_ps: {key!r} is not a code") from None
        clock_skew[code] = _number(table, key, "clock_skew_ps") * 1e-12
    if sorted(clock_skew) != list(CODES):
        raise ModelError(f"clock_skew_ps: codes {', '.join(map(str, sorted(clock_skew)))}, expected 0 to 31")

    hold_noise = _number(parameters, "hold_noise_v", "parameters")
    kelvin = _number(parameters, "temperature_c", "parameters") + 273.15
    parity = parameters.get("a_parity")
    if parity not in (0, 1) or isinstance(parity, bool):
        raise ModelError(f"a_parity must be 0 or 1, not {parity!r}")
    if hold_noise < 0 or kelvin <= 0:
        raise ModelError("hold_noise_v and the temperature must not be negative")
    return Model(path_a=paths[0], path_b=paths[1], clock_skew=tuple(clock_skew[code] for code in CODES),
                 hold_noise=hold_noise, temperature=kelvin, a_parity=parity)


def read_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return from_parameters(parameters)


# HELD SAMPLES

def held(model, clk_index, path, code, signal, generator=None):
    """y_k = G_X v(t_k + tau_X(code)) + offset_X + a2_X v^2 + a3_X v^3 + noise, with t_k = k T."""
    parameters = model.path(path)
    instant = np.asarray(clk_index, dtype=float) * PERIOD + model.delay(path, code)
    v = signal(instant)
    value = parameters.gain * v + parameters.offset + parameters.a2 * v ** 2 + parameters.a3 * v ** 3
    if generator is not None:
        value = value + generator.normal(0.0, model.noise(path), len(value))
    return value


def held_samples(model, clk_index, path, code, fin=FIN, amplitude=AMPLITUDE, generator=None):
    return held(model, clk_index, path, code, lambda t: amplitude * np.sin(2 * np.pi * fin * t), generator)


def record(model, mode, code, start, count, fin=FIN, generator=None):
    """Output samples of a capture: both paths in mode both, the enabled path alone in modes a and b."""
    clk_index = np.arange(start, start + count)
    path = np.where(clk_index % 2 == model.a_parity, "A", "B")
    value = np.empty(count)
    for name in ("A", "B"):
        rows = path == name
        value[rows] = held_samples(model, clk_index[rows], name, code, fin, generator=generator)
    keep = {"both": np.ones(count, bool), "a": path == "A", "b": path == "B"}[mode]
    return SampleTable.build(clk_index[keep], path[keep], value[keep], capture=1, mode=mode, code=code)


# PRODUCTION TEST ON THE MODEL

def trim(model, fin=FIN, seed=SEED):
    """The production-test procedure run on the model's own captures."""
    generator = np.random.default_rng(seed)
    length = 2 * MIN_PATH_SAMPLES
    captures = [record(model, "a", CODE_MID, SINGLE_STARTS["a"], length, fin, generator),
                record(model, "b", CODE_LOW, SINGLE_STARTS["low"], length, fin, generator),
                record(model, "b", CODE_HIGH, SINGLE_STARTS["high"], length, fin, generator)]
    report = run_procedure(captures, fin)
    for number in range(MAX_BOTH_CAPTURES):
        if report.capture_needed is None:
            return report
        captures.append(record(model, "both", report.capture_needed, BOTH_START + number * BOTH_SPACING,
                               SPECTRUM_COUNT, fin, generator))
        report = run_procedure(captures, fin)
    raise ModelError(f"the procedure still asks for a capture after {MAX_BOTH_CAPTURES} in mode both")


def spectrum(model, code, fin=FIN, count=RECORD_COUNT, seed=SEED, noise=True):
    """Spectrum figures of count samples in mode both at one code."""
    generator = np.random.default_rng(seed) if noise else None
    values = record(model, "both", code, 0, count, fin, generator).value
    return analyze(values, coherent_bin(fin, 1 / PERIOD, count), count)


def alias_spur(model, code, fin=FIN, count=RECORD_COUNT, seed=SEED, noise=True):
    return spectrum(model, code, fin, count, seed, noise).alias_spur_dbc


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="outphase_hold model",
                                     description="Trim code and alias spur of the error model from its parameters.")
    parser.add_argument("parameters", help="parameter file written by the model bench (JSON)")
    parser.add_argument("--fin", type=float, default=FIN, help="input frequency in Hz")
    arguments = parser.parse_args(argv)

    def body():
        model = read_parameters(arguments.parameters)
        report = trim(model, arguments.fin)
        figures = spectrum(model, report.final_code, arguments.fin)
        print_figures(report_figures(report) + [("alias_spur_dbc", figures.alias_spur_dbc),
                                                ("sfdr_db", figures.sfdr_db), ("sndr_db", figures.sndr_db)])
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

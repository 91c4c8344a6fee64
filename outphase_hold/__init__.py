from .capture import SampleTable, find_capture, parse_samples, read_samples, split_captures, write_samples
from .errors import (CaptureError, OutphaseError, ProcedureError, SkewRangeError, SpectrumError,
                     WaveformError)
from .procedure import (ProcedureReport, ResidualCheck, TrimResult, choose_code, fit_path, residual_check,
                        run_procedure, skew, trim_code)
from .sinefit import SineFit, fit_sine, wrap_phase
from .spectrum import SpectrumFigures, analyze, bin_powers, coherent_bin
from .waveform import Waveform, parse_wrdata, read_waveform_samples, read_wrdata, sample_waveform

__version__ = "0.1.0"

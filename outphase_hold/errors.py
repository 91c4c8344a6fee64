class OutphaseError(ValueError):
    """Input that can't be measured, or a procedure that can't give an answer."""


class CaptureError(OutphaseError):
    pass


class ProcedureError(OutphaseError):
    pass


class SkewRangeError(ProcedureError):
    """The skew needs a code outside 0..31."""


class SpectrumError(OutphaseError):
    pass


class WaveformError(OutphaseError):
    pass


class ModelError(OutphaseError):
    pass


class EstimatorError(OutphaseError):
    pass

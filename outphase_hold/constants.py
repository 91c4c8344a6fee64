PERIOD = 50e-9  # s, one output slot
FIN = 29 / 64 * 20e6  # Hz, coherent spectrum input
FUNCTION_FIN = 15 / 32 * 20e6  # Hz, coherent in the shorter function record

CODE_MIN = 0
CODE_MAX = 31
CODE_MID = 16  # fixed code of path A
CODE_LOW = 8
CODE_HIGH = 24

MIN_PATH_SAMPLES = 16
SETTLING_SAMPLES = 4
SPECTRUM_COUNT = 64
FUNCTION_COUNT = 32
SLOT_OFFSET = 48e-9  # s after the rising CLK edge
PHASE_OFFSET = 5e-9  # s after the rising CLK edge; PHASE moves only at falling edges

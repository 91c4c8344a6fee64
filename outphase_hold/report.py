import os
import sys

from .errors import OutphaseError

EXIT_ERROR = 1
EXIT_CAPTURE_NEEDED = 3


def format_number(value):
    if isinstance(value, (int,)) and not isinstance(value, bool):
        return str(value)
    return f"{float(value):.6g}"


def print_figures(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures:
        print(f"{name} = {format_number(value)}", file=stream)
    stream.flush()


def environment(*names):
    """Values of the variables that signoff sets for a command, in order; a missing one is an error."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise OutphaseError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def run(body):
    """Run a command body and turn every input or procedure error into a non-zero exit."""
    try:
        status = body()
    except OutphaseError as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_ERROR
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_ERROR
    return status or 0

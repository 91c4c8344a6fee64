import sys

from . import model, procedure, sinefit, spectrum, waveform

COMMANDS = {
    "waveform": waveform.main,
    "procedure": procedure.main,
    "spectrum": spectrum.main,
    "sinefit": sinefit.main,
    "model": model.main,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: outphase_hold {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())

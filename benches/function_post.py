import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from outphase_hold import spectrum, waveform  # noqa: E402
from outphase_hold.constants import FUNCTION_COUNT, FUNCTION_FIN, PERIOD  # noqa: E402
from outphase_hold.errors import OutphaseError  # noqa: E402
from outphase_hold.report import environment, print_figures, run  # noqa: E402

FIRST_EDGE = 12  # first CLK index of the record, as in benches/function.sp


def main():
    def body():
        folder, = environment("SIGNOFF_DIR")
        table = waveform.read_waveform_samples(Path(folder) / "function.dat")
        if not (table.mode == "both").all():
            raise OutphaseError("the function record must run with both paths")
        values = spectrum.record(table, FUNCTION_COUNT, start=FIRST_EDGE)
        figures = spectrum.analyze(values, spectrum.coherent_bin(FUNCTION_FIN, 1 / PERIOD, FUNCTION_COUNT),
                                   FUNCTION_COUNT)
        print_figures([("sndr_db", figures.sndr_db), ("sfdr_untrimmed_db", figures.sfdr_db),
                       ("alias_untrimmed_dbc", figures.alias_spur_dbc),
                       ("amplitude_v", float(abs(values - values.mean()).max()))])
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

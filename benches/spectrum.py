import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outphase_hold import spectrum  # noqa: E402
from outphase_hold.capture import find_capture, split_captures  # noqa: E402
from outphase_hold.constants import FIN, PERIOD, SPECTRUM_COUNT  # noqa: E402
from outphase_hold.procedure import report_figures  # noqa: E402
from outphase_hold.report import environment, print_figures, run  # noqa: E402
from whole_circuit import production_test  # noqa: E402


# TRIM AND SPECTRUM

def main():
    def body():
        folder = Path(environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")[0])
        table, report, simulated = production_test(folder)

        capture = find_capture(split_captures(table), "both", report.final_code)
        values = spectrum.record(capture, SPECTRUM_COUNT, first=True)
        figures = spectrum.analyze(values, spectrum.coherent_bin(FIN, 1 / PERIOD, SPECTRUM_COUNT))
        spectrum.plot(values, figures, folder / "spectrum.png")
        print_figures(report_figures(report)
                      + [("alias_spur_dbc", figures.alias_spur_dbc), ("sfdr_db", figures.sfdr_db),
                         ("sndr_db", figures.sndr_db), ("worst_spur_bin", figures.worst_spur_bin),
                         ("both_decks", len(simulated))])
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

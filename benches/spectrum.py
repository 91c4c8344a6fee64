import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outphase_hold import spectrum  # noqa: E402
from outphase_hold.capture import find_capture, split_captures, write_samples  # noqa: E402
from outphase_hold.constants import FIN, PERIOD, SPECTRUM_COUNT  # noqa: E402
from outphase_hold.errors import ProcedureError  # noqa: E402
from outphase_hold.procedure import report_figures, run_procedure  # noqa: E402
from outphase_hold.report import environment, print_figures, run  # noqa: E402
from whole_circuit import both_schedule, captures_schedule, prepare_sequencer, simulate  # noqa: E402


# TRIM AND SPECTRUM

def main():
    def body():
        folder = Path(environment("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")[0])
        prepare_sequencer(folder)
        table = simulate(folder, "spectrum_captures", *captures_schedule())
        write_samples(table, folder / "captures.csv")
        report = run_procedure(split_captures(table))

        # Each mode-both deck starts from reset at the code the procedure asks for.
        simulated = set()
        while report.capture_needed is not None:
            code = report.capture_needed
            if code in simulated:
                raise ProcedureError(f"the mode-both deck at code {code} gave no usable capture")
            simulated.add(code)
            table = table.append(simulate(folder, f"spectrum_both_code{code}", *both_schedule(code)),
                                 SPECTRUM_COUNT)
            write_samples(table, folder / "captures.csv")
            report = run_procedure(split_captures(table))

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

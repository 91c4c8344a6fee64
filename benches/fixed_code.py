import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from outphase_hold import spectrum  # noqa: E402
from outphase_hold.capture import find_capture, split_captures, write_samples  # noqa: E402
from outphase_hold.constants import CODE_MAX, CODE_MIN, FIN, PERIOD, SPECTRUM_COUNT  # noqa: E402
from outphase_hold.errors import OutphaseError  # noqa: E402
from outphase_hold.procedure import report_figures, residual_check  # noqa: E402
from outphase_hold.report import environment, print_figures, run  # noqa: E402
from whole_circuit import both_schedule, production_test, simulate  # noqa: E402

CODES_VARIABLE = "FIXED_CODES"


# FIXED CODE OF THE RUN

def parse_codes(text):
    """Fixed code of each sample from 'SAMPLE:CODE' pairs with commas between them, sample 0 without mismatch."""
    codes = {}
    for pair in text.split(","):
        sample, colon, code = pair.strip().partition(":")
        if not colon or not sample.strip().isdigit() or not code.strip().isdigit():
            raise OutphaseError(f"{CODES_VARIABLE}: {pair.strip()!r} is not SAMPLE:CODE")
        sample, code = int(sample), int(code)
        if sample in codes:
            raise OutphaseError(f"{CODES_VARIABLE}: sample {sample} is given twice")
        if not CODE_MIN <= code <= CODE_MAX:
            raise OutphaseError(f"{CODES_VARIABLE}: code {code} of sample {sample} is outside {CODE_MIN}..{CODE_MAX}")
        codes[sample] = code
    return codes


def fixed_code(text, seed):
    """The code that FIXED_CODES gives the sample of SIGNOFF_SEED (empty or 0 without mismatch)."""
    seed = seed.strip()
    if seed and not seed.isdigit():
        raise OutphaseError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    sample = int(seed or 0)
    codes = parse_codes(text)
    if sample not in codes:
        raise OutphaseError(f"{CODES_VARIABLE} gives no code for sample {sample}")
    return codes[sample]


# CAPTURE FIGURES

def both_figures(table, code, step):
    """Residual skew as the procedure reads it, and the alias spur, of the mode-both capture at one code."""
    capture = find_capture(split_captures(table), "both", code)
    check = residual_check(capture, step)
    values = spectrum.record(capture, SPECTRUM_COUNT, first=True)
    figures = spectrum.analyze(values, spectrum.coherent_bin(FIN, 1 / PERIOD, SPECTRUM_COUNT))
    return check.residual_skew, figures


# PROCEDURE AND FIXED CODE

def main():
    def body():
        folder, codes = environment("SIGNOFF_DIR", CODES_VARIABLE, "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                    "SIGNOFF_VDD", "SIGNOFF_TEMP")[:2]
        folder = Path(folder)
        code = fixed_code(codes, os.environ.get("SIGNOFF_SEED", ""))
        print(f"temperature {os.environ['SIGNOFF_TEMP']} C, fixed code {code}", file=sys.stderr)

        table, report, simulated = production_test(folder)
        chosen_skew, chosen = both_figures(table, report.final_code, report.trim.step)

        # The fixed code gets its own deck from reset unless the procedure already captured it
        fixed_table = table
        if code not in simulated:
            fixed_table = simulate(folder, f"fixed_both_code{code}", *both_schedule(code))
            write_samples(fixed_table, folder / "fixed_captures.csv")
        fixed_skew, fixed = both_figures(fixed_table, code, report.trim.step)

        print_figures(report_figures(report)
                      + [("alias_spur_dbc", chosen.alias_spur_dbc), ("sfdr_db", chosen.sfdr_db),
                         ("sndr_db", chosen.sndr_db), ("both_decks", len(simulated)),
                         ("chosen_residual_skew_ps", chosen_skew * 1e12),
                         ("fixed_code", code), ("fixed_residual_skew_ps", fixed_skew * 1e12),
                         ("fixed_alias_spur_dbc", fixed.alias_spur_dbc), ("fixed_sfdr_db", fixed.sfdr_db),
                         ("fixed_deck", int(code not in simulated)),
                         ("code_moved", report.final_code - code),
                         ("alias_spur_change_db", fixed.alias_spur_dbc - chosen.alias_spur_dbc)])
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from outphase_hold import held  # noqa: E402
from outphase_hold.report import environment, print_figures, run  # noqa: E402


def main():
    def body():
        folder, = environment("SIGNOFF_DIR")
        table = held.read_held(Path(folder) / "held.dat")
        memory = held.step_memory(table)
        worst = held.worst_memory(memory)
        cm_error, cm_edge = held.reset_cm_error(table)
        figures = []
        for result in memory:
            figures.append((f"step_memory_{result.path.lower()}_mv", 1e3 * result.memory_v))
        figures += [("step_memory_mv", 1e3 * abs(worst.memory_v)),
                    ("reset_cm_error_mv", 1e3 * cm_error), ("reset_cm_error_edge", cm_edge),
                    ("settled_cm_error_mv", 1e3 * float(table.cm_error[-held.SETTLED_HOLDS:].mean()))]
        print_figures(figures)
        return 0

    return run(body)


if __name__ == "__main__":
    sys.exit(main())

import re
import subprocess

CLOSING = "Not a sign-off. "
ROW_LINE = re.compile(r"row (\S+), ([^:]+): (.*)")
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class Unreadable(Exception):
    pass


def commit():
    described = subprocess.run(["git", "describe", "--always", "--dirty=, with uncommitted changes", "--abbrev=12"],
                               capture_output=True, text=True)
    if described.returncode:
        raise Unreadable("git can't name the commit")
    return described.stdout.strip()


def cell(text):
    return str(text).replace("|", r"\|")


def failure_section(failures, clean="signoff printed no failed run and no missed row."):
    """Closing lines of a record: every failure, or a plain statement that there was none."""
    return ["", "## Failures", ""] + ([f"- {cell(text)}" for text in failures] or [clean])


def write(out, text, failures, summary):
    """Write the record and give the exit status: 1 when it lists failures."""
    out.write_text(text)
    print(f"wrote {out}: {summary}")
    return 1 if failures else 0

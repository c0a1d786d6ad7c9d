"""Violation counts of the routed block"""

import re
import sys
from pathlib import Path

REPORTS = Path("build/block-flow/reports/ihp-sg13g2/feedforward_block/base")
REPORT = REPORTS / "6_finish.rpt"
ANTENNAS = REPORTS / "drt_antennas.log"
COUNTS = ("setup", "hold", "max slew", "max fanout", "max cap")


class ReportError(ValueError):
    pass


def violation_counts(text):
    """{kind: count} of the final timing report; a missing, doubled or garbled count fails."""
    counts = {}
    for kind in COUNTS:
        found = re.findall(rf"(?m)^{kind} violation count (.*)$", text)
        if len(found) != 1:
            raise ReportError(f"the report has {len(found)} lines of {kind} violation count")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ReportError(f"cannot read the {kind} violation count {found[0]!r}")
        counts[kind] = int(found[0])
    return counts


def antenna_count(text):
    """Antenna violations that the flow's check after routing found; a missing or doubled line fails."""
    found = re.findall(r"(?m)Found (\d+) antenna violations\.", text)
    if len(found) != 1:
        raise ReportError(f"the antenna report has {len(found)} counts")
    return int(found[0])


def main(argv=None):
    path = Path((argv or sys.argv[1:] or [str(REPORT)])[0])
    try:
        if not path.is_file():
            raise ReportError(f"no timing report at {path}")
        counts = violation_counts(path.read_text())
        antennas = path.with_name(ANTENNAS.name)
        if not antennas.is_file():
            raise ReportError(f"no antenna report at {antennas}")
        counts["antenna"] = antenna_count(antennas.read_text())
    except ReportError as error:
        print(f"timing: FAILED: {error}", file=sys.stderr)
        return 1
    print("timing: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()))
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())

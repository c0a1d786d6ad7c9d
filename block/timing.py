"""Violation counts of the routed block"""

import re
import sys
from pathlib import Path

REPORTS = Path("build/block-flow/reports/ihp-sg13g2/feedforward_block/base")
REPORT = REPORTS / "6_finish.rpt"
ANTENNAS = Path("build/block-flow/logs/ihp-sg13g2/feedforward_block/base/5_2_route.log")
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
    """Nets and pins that the last antenna check of the routing log found; a log without both counts fails."""
    total = 0
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        found = re.findall(rf"(?m)^\[INFO {code}\] Found (\S+) {kind} violations\.$", text)
        if not found:
            raise ReportError(f"the routing log has no {kind} antenna count")
        if not re.fullmatch(r"\d+", found[-1]):
            raise ReportError(f"cannot read the {kind} antenna count {found[-1]!r}")
        total += int(found[-1])
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else REPORT
    try:
        if not path.is_file():
            raise ReportError(f"no timing report at {path}")
        counts = violation_counts(path.read_text())
        antennas = Path(argv[1]) if argv and len(argv) > 1 else ANTENNAS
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

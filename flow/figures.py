"""Figures of the routed sequencer, read from the flow's route log and DRC report and from
the two timing runs of flow/run.sh."""

import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd/dilstim_seq/base")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} in the route log")
    return int(counts[-1])


def route_log_counts(text):
    """Detailed-route violations and antenna pin violations after the last routing pass."""
    done = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise FlowError("the route log never reports a complete detail routing")
    drc = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, "violation count")

    # the last check_antennas runs after the last routing pass
    tail = text[done:]
    nets = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", tail, "antenna net count")
    pins = last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", tail, "antenna pin count")
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna counts disagree: {nets} nets, {pins} pins")
    return drc, pins


def drc_report_count(text):
    """Markers in detailed_route's -output_drc report, which is empty when routing is clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.startswith(("\tsrcs:", "\tbbox", "\tcomment:")) and count:
            continue
        elif line.strip():
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def violations(route_log, drc_report):
    drc, antenna = route_log_counts(route_log)
    markers = drc_report_count(drc_report)
    if markers != drc:
        raise FlowError(f"the route log counts {drc} violations, the DRC report {markers}")
    return drc + antenna


def timing_figures(text, corner):
    """Setup and hold slack in ns from one timing run."""
    for line in text.splitlines():
        if re.match(r"\s*(\[?(ERROR|WARNING)|Error|Warning)", line):
            raise FlowError(f"timing at {corner}: {line.strip()}")
    if re.findall(r"^corner = (\S+)$", text, re.MULTILINE) != [corner]:
        raise FlowError(f"the timing log is not the one of corner {corner}")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"no single {name} at {corner}")
        try:
            value = float(values[0])
        except ValueError as error:
            raise FlowError(f"{name} at {corner} is {values[0]!r}") from error
        # OpenSTA gives 1e30 where nothing is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} at {corner} is {values[0]}, so nothing was timed")
        figures[name] = value
    return figures


def worst_slack(per_corner):
    """Least setup and least hold slack over the corners."""
    if not per_corner:
        raise FlowError("no timing corners")
    return {
        name: min(figures[name] for figures in per_corner.values())
        for name in ("setup_slack_ns", "hold_slack_ns")
    }


def flow_figures(work):
    work = Path(work)
    lines = {}
    lines["violations"] = violations(
        read(work / "logs" / STAGE / "5_2_route.log"),
        read(work / "reports" / STAGE / "5_route_drc.rpt"),
    )
    per_corner = {corner: timing_figures(read(work / f"sta_{corner}.log"), corner) for corner in CORNERS}
    lines.update(worst_slack(per_corner))
    for corner, figures in per_corner.items():
        lines[f"setup_slack_{corner}_ns"] = figures["setup_slack_ns"]
        lines[f"hold_slack_{corner}_ns"] = figures["hold_slack_ns"]
    return lines


def main(argv):
    work = argv[1] if len(argv) > 1 else "build/flow"
    try:
        lines = flow_figures(work)
    except FlowError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

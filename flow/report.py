import json
import math
import os
import sys

CORNERS = ("slow", "fast")
DESIGN = os.path.join("sky130hd", "gavit_sar", "base")
# The flow's own worst slack (6_report.json) must match the project's report this closely
AGREE_NS = 0.001


class ReportError(Exception):
    """A report is missing, garbled or incomplete."""


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {word!r} is not finite")
    return value


def parse_final(text, corners=CORNERS):
    """{'setup': {corner: ns}, 'hold': {...}, 'ready_to_updn': {...}, 'antenna': N} from 6_gavit.rpt,
    written by flow/final_report.tcl. Lines that begin with another word (the paths below) are skipped."""
    found = {"setup": {}, "hold": {}, "ready_to_updn": {}}
    antenna = None
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        where = f"6_gavit.rpt line {line_number}"
        if not words or words[0] not in ("slack", "ready_to_updn", "antenna_violations"):
            continue
        if words[0] == "slack":
            if len(words) != 4 or words[1] not in ("setup", "hold"):
                raise ReportError(f"{where}: garbled: {line!r}")
            kind, corner, value = words[1], words[2], number(words[3], where)
        elif words[0] == "ready_to_updn":
            if len(words) != 3:
                raise ReportError(f"{where}: garbled: {line!r}")
            kind, corner, value = "ready_to_updn", words[1], number(words[2], where)
        else:
            if len(words) != 2 or not words[1].isdigit():
                raise ReportError(f"{where}: garbled: {line!r}")
            if antenna is not None:
                raise ReportError(f"{where}: antenna_violations twice")
            antenna = int(words[1])
            continue
        if corner in found[kind]:
            raise ReportError(f"{where}: {kind} at {corner} twice")
        found[kind][corner] = value
    for kind, values in found.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise ReportError(f"6_gavit.rpt has no {kind} line for {', '.join(missing)}")
    if antenna is None:
        raise ReportError("6_gavit.rpt has no antenna_violations line")
    found["antenna"] = antenna
    return found


def metric(text, key, name):
    """One number from an ORFS metrics file (JSON)."""
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ReportError(f"{name} is not JSON: {error}") from None
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"{name} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{name}: {key} is {value!r}, not a number")
    return value


def figures(final_text, route_json, finish_json, corners=CORNERS):
    """The bench's figures from 6_gavit.rpt, 5_2_route.json (routing DRC count) and 6_report.json.
    route_violations is routing DRC plus antenna; slacks are the worst over the corners."""
    final = parse_final(final_text, corners)
    drc = metric(route_json, "detailedroute__route__drc_errors", "5_2_route.json")
    if drc < 0 or drc != int(drc):
        raise ReportError(f"5_2_route.json: detailedroute__route__drc_errors is {drc}")
    result = {
        "route_violations": int(drc) + final["antenna"],
        "setup_slack_ns": min(final["setup"][corner] for corner in corners),
        "hold_slack_ns": min(final["hold"][corner] for corner in corners),
    }
    for kind, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        theirs = metric(finish_json, key, "6_report.json")
        if abs(theirs - result[f"{kind}_slack_ns"]) > AGREE_NS:
            raise ReportError(f"6_report.json: {key} = {theirs} but 6_gavit.rpt's worst {kind} slack is "
                              f"{result[f'{kind}_slack_ns']}")
    result["drc_violations"] = int(drc)
    result["antenna_violations"] = final["antenna"]
    for corner in corners:
        result[f"setup_slack_{corner}_ns"] = final["setup"][corner]
        result[f"hold_slack_{corner}_ns"] = final["hold"][corner]
        result[f"ready_to_updn_{corner}_ns"] = final["ready_to_updn"][corner]
    return result


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def main(argv):
    work = argv[1] if len(argv) > 1 else os.path.join("build", "flow")
    found = figures(read(os.path.join(work, "reports", DESIGN, "6_gavit.rpt")),
                    read(os.path.join(work, "logs", DESIGN, "5_2_route.json")),
                    read(os.path.join(work, "logs", DESIGN, "6_report.json")))
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ReportError as error:
        print(f"flow/report.py: {error}", file=sys.stderr)
        sys.exit(1)

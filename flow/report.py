import glob
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
DESIGN = os.path.join("sky130hd", "gavit_sar", "base")
# The flow's own worst slack (6_report.json) must match the project's report this closely
AGREE_NS = 0.001
# OpenSTA's infinite slack (1e30) is what a check without a timed path reads
NO_PATH_NS = 1e29
# records of 6_gavit.rpt: first word, kinds, figure name
TIMED = {
    "slack": {"setup": "setup", "hold": "hold"},
    "dec": {"setup": "dec_setup", "hold": "dec_hold"},
    "reset": {"recovery": "recovery", "removal": "removal"},
}
KINDS = [name for names in TIMED.values() for name in names.values()] + ["ready_to_updn"]
# An SDC object that was not found (STA-0366 for a port) leaves its constraint out with a warning only.
SDC_WARNING = re.compile(r"\[WARNING STA-0366\]|\[WARNING STA-\d+\].* not found")


class ReportError(Exception):
    """A report is missing, garbled or incomplete, or the timing is not whole."""


def number(word, where):
    """A slack or delay in ns, or None where the check has no timed path (none, or OpenSTA's 1e30)."""
    if word == "none":
        return None
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {word!r} is not finite")
    if abs(value) >= NO_PATH_NS:
        return None
    return value


def parse_final(text, corners=CORNERS):
    """{'setup': {corner: ns or None}, 'hold', 'dec_setup', 'dec_hold', 'recovery', 'removal',
    'ready_to_updn': {...}, 'antenna': N, 'findings': [check_setup lines]} from 6_gavit.rpt, written by
    flow/final_report.tcl. None stands for a check without a timed path. Every line must be one of
    the report's records, each record must come once a corner, and the check_setup section must be
    whole; anything else is a ReportError."""
    found = {kind: {} for kind in KINDS}
    antenna = None
    section = "before"
    findings = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        where = f"6_gavit.rpt line {line_number}"
        if not words or words[0].startswith("#"):
            continue

        if words[0] == "check_setup":
            mark = words[1:] if len(words) == 2 else None
            if mark == ["begin"] and section == "before":
                section = "inside"
            elif mark == ["end"] and section == "inside":
                section = "after"
            elif section == "inside":
                findings.append(" ".join(words[1:]))
            else:
                raise ReportError(f"{where}: check_setup line outside its section: {line!r}")
            continue

        if words[0] == "antenna_violations":
            if len(words) != 2 or not words[1].isdigit():
                raise ReportError(f"{where}: garbled: {line!r}")
            if antenna is not None:
                raise ReportError(f"{where}: antenna_violations twice")
            antenna = int(words[1])
            continue

        if words[0] in TIMED:
            if len(words) != 4 or words[1] not in TIMED[words[0]]:
                raise ReportError(f"{where}: garbled: {line!r}")
            kind, corner, word = TIMED[words[0]][words[1]], words[2], words[3]
        elif words[0] == "ready_to_updn":
            if len(words) != 3:
                raise ReportError(f"{where}: garbled: {line!r}")
            kind, corner, word = "ready_to_updn", words[1], words[2]
        else:
            raise ReportError(f"{where}: unparsed line: {line!r}")
        if corner not in corners:
            raise ReportError(f"{where}: unknown corner {corner!r}")
        if corner in found[kind]:
            raise ReportError(f"{where}: {kind} at {corner} twice")
        found[kind][corner] = number(word, where)

    for kind, values in found.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise ReportError(f"6_gavit.rpt has no {kind} line for {', '.join(missing)}")
    if antenna is None:
        raise ReportError("6_gavit.rpt has no antenna_violations line")
    if section != "after":
        raise ReportError("6_gavit.rpt has no whole check_setup section")
    found["antenna"] = antenna
    found["findings"] = findings
    return found


def sdc_warnings(logs):
    """The lines of the flow's logs ({name: text}) that warn of an SDC object not found."""
    if not logs:
        raise ReportError("no log of the flow")
    return [f"{name}: {line.strip()}" for name, text in sorted(logs.items())
            for line in text.splitlines() if SDC_WARNING.search(line)]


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


def figures(final_text, route_json, finish_json, logs, corners=CORNERS):
    """(figures, untimed) from 6_gavit.rpt, 5_2_route.json (routing DRC count), 6_report.json and the
    flow's logs. route_violations is routing DRC plus antenna. Slacks are the worst over the corners,
    and ready_to_updn is given at each. untimed lists every check without a timed path, every
    check_setup finding and every SDC object not found; untimed_checks counts them. With anything
    untimed the worst slacks are left out, so that their rows fail rather than read a better slack."""
    warnings = sdc_warnings(logs)
    final = parse_final(final_text, corners)
    drc = metric(route_json, "detailedroute__route__drc_errors", "5_2_route.json")
    if drc < 0 or drc != int(drc):
        raise ReportError(f"5_2_route.json: detailedroute__route__drc_errors is {drc}")

    untimed = [f"{kind} at {corner}: no timed path" for kind in KINDS for corner in corners
               if final[kind][corner] is None]
    untimed += [f"check_setup: {line}" for line in final["findings"]] + warnings
    result = {"route_violations": int(drc) + final["antenna"], "untimed_checks": len(untimed)}
    for kind in KINDS[:-1]:
        values = [final[kind][corner] for corner in corners]
        if not untimed:
            result[f"{kind}_slack_ns"] = min(values)
    for kind, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        theirs = metric(finish_json, key, "6_report.json")
        ours = result.get(f"{kind}_slack_ns")
        if ours is not None and abs(theirs - ours) > AGREE_NS:
            raise ReportError(f"6_report.json: {key} = {theirs} but 6_gavit.rpt's worst {kind} slack is {ours}")
    result["drc_violations"] = int(drc)
    result["antenna_violations"] = final["antenna"]
    for corner in corners:
        for kind in KINDS:
            name = f"ready_to_updn_{corner}_ns" if kind == "ready_to_updn" else f"{kind}_slack_{corner}_ns"
            if final[kind][corner] is not None:
                result[name] = final[kind][corner]
    return result, untimed


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def main(argv):
    work = argv[1] if len(argv) > 1 else os.path.join("build", "flow")
    log_folder = os.path.join(work, "logs", DESIGN)
    logs = {os.path.basename(path): read(path) for path in glob.glob(os.path.join(log_folder, "*.log"))}
    found, untimed = figures(read(os.path.join(work, "reports", DESIGN, "6_gavit.rpt")),
                             read(os.path.join(log_folder, "5_2_route.json")),
                             read(os.path.join(log_folder, "6_report.json")), logs)
    for line in untimed:
        print(f"flow/report.py: untimed: {line}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except ReportError as error:
        print(f"flow/report.py: {error}", file=sys.stderr)
        sys.exit(1)

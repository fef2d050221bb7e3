import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversion import DOUT, READ_DELAY_S, MeasureError, at, code_at, crossings, data_file, ideal_code, read_table, report  # noqa: E402

# The rails let go and the boosted input switch is on within this time of a clks rise.
PHASE_CHANGE_S = 30e-9
BITS = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0]           # 9 is the dummy line


def node(name):
    return f"v({name})"


def lines():
    return [node(f"xadc.bp{side}{half}{k}") for side in "pn" for half in "ab" for k in BITS]


def tops():
    return [node("xadc.topp"), node("xadc.topn")]


def devices():
    """(name, drain, gate, source) of every 1.8 V device on a plate line or a top plate; a
    terminal is a column of the table, or 0.0 for vss."""
    found = []
    for side in "pn":
        boot = f"xadc.xboot{side}"
        for half in "ab":
            for k in BITS:
                line = node(f"xadc.bp{side}{half}{k}")
                tag = f"{side}{half}{k}"
                if k == 9:
                    pgate = node("xadc.xdac.holdb") if half == "a" else node("vdd")
                    ngate = 0.0 if half == "a" else node("xadc.xdac.hold")
                else:
                    pgate, ngate = node(f"xadc.xdac.pg_{tag}"), node(f"xadc.xdac.ng_{tag}")
                found.append((f"xdac.MP{tag.upper()}", line, pgate, node("vrefp")))
                found.append((f"xdac.MN{tag.upper()}", line, ngate, node("vrefn")))
                found.append((f"xboot{side}.MS{half.upper()}{k}", node(f"vin{side}"), node(f"{boot}.g"), line))
        found.append((f"xboot{side}.MT", node(f"xadc.top{side}"), node(f"{boot}.gt"), node("vcm")))
    found.append(("xcomp.M1", node("xadc.xcomp.dip"), node("xadc.topn"), node("xadc.xcomp.tl")))
    found.append(("xcomp.M2", node("xadc.xcomp.din"), node("xadc.topp"), node("xadc.xcomp.tl")))
    found.append(("xrange.MAH1", node("xadc.xrange.xah"), node("xadc.topp"), node("xadc.xrange.mah1")))
    found.append(("xrange.MAH2", node("xadc.xrange.mah1"), node("xadc.topn"), node("xadc.xrange.tlh")))
    found.append(("xrange.MAL1", node("xadc.xrange.xal"), node("xadc.topp"), node("xadc.xrange.mal1")))
    found.append(("xrange.MAL2", node("xadc.xrange.mal1"), node("xadc.topn"), node("xadc.xrange.tll")))
    return found


def columns():
    named = {"time", "v(vdd)", "vsrc", "v(clks)", "v(done)", "v(range_err)", *DOUT, *lines(), *tops()}
    for _, *terminals in devices():
        named.update(t for t in terminals if isinstance(t, str))
    return sorted(named)


def span(time, start, stop):
    """Index range of the samples in [start, stop]."""
    return bisect.bisect_left(time, start), bisect.bisect_right(time, stop)


def excursion(table, names, ranges, above=True):
    """Worst distance of any of the named nodes below vss, or past vdd too, inside the index ranges."""
    vdd = table["v(vdd)"]
    worst = 0.0
    for name in names:
        values = table[name]
        for lo, hi in ranges:
            for i in range(lo, hi):
                worst = max(worst, -values[i], values[i] - vdd[i] if above else 0.0)
    return worst


def stress(table, ranges):
    """Worst |Vgs|, |Vgd|, |Vds| of each listed device inside the index ranges: {name: volts}."""
    worst = {}
    length = len(table["time"])
    for name, *terminals in devices():
        drain, gate, source = (table[t] if isinstance(t, str) else [t] * length for t in terminals)
        value = 0.0
        for lo, hi in ranges:
            for i in range(lo, hi):
                d, g, s = drain[i], gate[i], source[i]
                value = max(value, abs(g - s), abs(g - d), abs(d - s))
        worst[name] = value
    return worst


def flagged(table, start, stop, vhalf):
    """1 if range_err is high anywhere in [start, stop], else 0."""
    lo, hi = span(table["time"], start, stop)
    return int(any(value > vhalf for value in table["v(range_err)"][lo:hi]))


def group_worst(worst, prefix):
    return max(value for name, value in worst.items() if name.startswith(prefix))


def figures(table):
    time = table["time"]
    vhalf = max(table["v(vdd)"]) / 2
    falls = crossings(time, table["v(clks)"], vhalf, "fall")
    rises = crossings(time, table["v(clks)"], vhalf, "rise")
    done_rises = crossings(time, table["v(done)"], vhalf, "rise")
    if len(falls) < 2:
        raise MeasureError(f"{len(falls)} sampling edge(s): the run needs a conversion and the next one")

    # CONVERSIONS
    conversions = []
    for t_fall in falls:
        t_end = min([t for t in rises if t > t_fall], default=time[-1])
        dones = [t for t in done_rises if t_fall < t < t_end]
        code = code_at(table, dones[0] + READ_DELAY_S, vhalf) if dones else None
        ideal = ideal_code(at(time, table["vsrc"], t_fall))
        conversions.append({"end": t_end, "code": code, "ideal": ideal,
                            "range_err": flagged(table, t_fall, t_end, vhalf)})
    first, last = conversions[0], conversions[-1]
    if last["code"] is None:
        raise MeasureError("done never rises in the last conversion")

    # STALLED CONVERSIONS
    # dout holds 0 from power-on reset until the first code
    undone, kept_err, last_code = 0, 0, 0
    for conversion in conversions[:-1]:
        if conversion["code"] is None:
            undone += 1
            kept_err = max(kept_err, abs(code_at(table, conversion["end"] - 1e-9, vhalf) - last_code))
        else:
            last_code = conversion["code"]

    # PHASE CHANGES
    changes = [span(time, t, t + PHASE_CHANGE_S) for t in rises if t > falls[0]]
    if not changes:
        raise MeasureError("no clks rise after the first conversion: no phase change to measure")
    whole = [(0, len(time))]
    change, run = stress(table, changes), stress(table, whole)
    print(f"edges.py: worst device {max(change, key=change.get)} at the phase change, "
          f"{max(run, key=run.get)} over the run", file=sys.stderr)
    # A first conversion without a code reads as code -1, error 1024: no row can pass on it.
    code_first = -1 if first["code"] is None else first["code"]
    return {
        "code_first": code_first,
        "ideal_first": first["ideal"],
        "err_first": 1024 if first["code"] is None else abs(code_first - first["ideal"]),
        "code_next": last["code"],
        "ideal_next": last["ideal"],
        "err_next": abs(last["code"] - last["ideal"]),
        "undone": undone,
        "range_err_first": first["range_err"],
        "range_err_next": last["range_err"],
        "kept_code_err": kept_err,
        "line_excursion_v": excursion(table, lines(), changes),
        "top_excursion_v": excursion(table, tops(), changes),
        "top_under_v": excursion(table, tops(), changes, above=False),
        "stress_change_v": max(change.values()),
        "stress_run_v": max(run.values()),
        "stress_run_rail_v": group_worst(run, "xdac."),
        "stress_run_switch_v": group_worst(run, "xboot"),
        "stress_run_pair_v": group_worst(run, "xcomp."),
        "top_run_excursion_v": excursion(table, tops(), whole),
    }


def main(argv):
    return figures(read_table(data_file(argv, "edges.dat"), columns()))


if __name__ == "__main__":
    report(main, sys.argv, "edges.py")

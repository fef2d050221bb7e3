import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversion import DOUT, READ_DELAY_S, MeasureError, at, code_at, crossings, data_file, ideal_code, read_table, report  # noqa: E402
CONVERSIONS = 4
APERTURE_SEARCH_S = 50e-9

COLUMNS = ["time", "v(vdd)", "vsrc", "vsamp", "v(clks)", "phi_top", "ready", "v(done)",
           *DOUT, "i_vdd", "i_vrefp", "i_vcm", "i_vrefn"]


def source_time(time, vsrc, target, before, span=APERTURE_SEARCH_S):
    """The latest time in (before - span, before] at which the source equals target."""
    start = before - span
    for i in range(len(time) - 1, 0, -1):
        if time[i - 1] > before:
            continue
        if time[i] < start:
            break
        a, b = vsrc[i - 1] - target, vsrc[i] - target
        if a == 0:
            return time[i - 1]
        if (a < 0) != (b < 0) or b == 0:
            t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
            if start <= t <= before:
                return t
    raise MeasureError(f"the source never equals the sampled {target:.5f} V within {span * 1e9:g} ns before {before:.6g} s")


def worst_error(errors):
    return max(errors)


def worst_margin(margins):
    return min(margins)


def figures(table, ibias_ua):
    time = table["time"]
    vhalf = max(table["v(vdd)"]) / 2
    clks_rises = crossings(time, table["v(clks)"], vhalf, "rise")
    if not clks_rises:
        raise MeasureError("clks never rises")
    # Only what follows the first sampling edge belongs to the four conversions (power-up before it).
    first = clks_rises[0]
    opens = [t for t in crossings(time, table["phi_top"], vhalf, "fall") if t > first]
    dones = [t for t in crossings(time, table["v(done)"], vhalf, "rise") if t > first]
    readies = crossings(time, table["ready"], vhalf, "rise")
    if len(opens) < CONVERSIONS or len(dones) != CONVERSIONS:
        raise MeasureError(f"{len(opens)} top-switch openings and {len(dones)} done edges, not {CONVERSIONS} conversions")
    if len(clks_rises) < CONVERSIONS + 1:
        raise MeasureError(f"{len(clks_rises)} clks rises; {CONVERSIONS + 1} are needed to bound {CONVERSIONS} periods")
    opens = opens[:CONVERSIONS]
    t_ap = []
    for t_open in opens:
        v_samp = at(time, table["vsamp"], t_open)
        t_ap.append(t_open - source_time(time, table["vsrc"], v_samp, t_open))
    t_ap_mean = sum(t_ap) / len(t_ap)
    errors, margins, codes = [], [], []
    for k, t_open in enumerate(opens):
        done = dones[k]
        if done < t_open:
            raise MeasureError(f"done of conversion {k + 1} rose at {done:.6g} s, before its sampling at {t_open:.6g} s")
        code = code_at(table, done + READ_DELAY_S, vhalf)
        ideal = ideal_code(at(time, table["vsrc"], t_open - t_ap_mean))
        codes.append(code)
        errors.append(abs(code - ideal))
        last_ready = max((t for t in readies if t_open < t < done), default=None)
        next_edge = min((t for t in clks_rises if t > t_open), default=None)
        if last_ready is None or next_edge is None:
            raise MeasureError(f"conversion {k + 1} has no ready edge or no next sampling edge")
        margins.append(next_edge - last_ready)
    start, stop = clks_rises[0], clks_rises[CONVERSIONS]
    current = sum(abs(mean_over(time, table[name], start, stop)) for name in ("i_vdd", "i_vrefp", "i_vcm", "i_vrefn"))
    return {
        "code_err_lsb": worst_error(errors),
        "ready_margin_ns": worst_margin(margins) * 1e9,
        "current_ua": current * 1e6 + ibias_ua,
        "t_ap_ns": t_ap_mean * 1e9,
        "t_ap_spread_ns": (max(t_ap) - min(t_ap)) * 1e9,
        **{f"code{k + 1}": code for k, code in enumerate(codes)},
    }


def mean_over(time, values, start, stop):
    """Time average of values over [start, stop] (trapezoidal, with interpolated ends)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the run")
    points = [(start, at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def main(argv):
    path = data_file(argv, "sine4.dat")
    try:
        ibias_ua = float(os.environ["SIGNOFF_IBIAS_UA"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_IBIAS_UA (the delay-cell bias of the corner) is missing or not a number") from None
    return figures(read_table(path, COLUMNS), ibias_ua)


if __name__ == "__main__":
    report(main, sys.argv, "sine4.py")

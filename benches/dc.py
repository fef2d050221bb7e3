import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversion import DOUT, READ_DELAY_S, MeasureError, at, code_at, crossings, data_file, ideal_code, read_table, report  # noqa: E402

DECISIONS = 10
COLUMNS = ["time", "v(vdd)", "vsrc", "v(clks)", "ready", "v(done)", *DOUT]


def figures(table):
    time = table["time"]
    vhalf = max(table["v(vdd)"]) / 2
    falls = crossings(time, table["v(clks)"], vhalf, "fall")
    rises = crossings(time, table["v(clks)"], vhalf, "rise")
    if not falls:
        raise MeasureError("clks never falls: no sampling edge")
    t_sample = falls[0]
    starts = [t for t in rises if t < t_sample]
    if not starts:
        raise MeasureError("no clks rise before the sampling edge")
    dones = [t for t in crossings(time, table["v(done)"], vhalf, "rise") if t > t_sample]
    if not dones:
        raise MeasureError("done never rises after the sampling edge: the conversion did not end")
    done = dones[0]
    readies = [t for t in crossings(time, table["ready"], vhalf, "rise") if t_sample < t < done]
    if len(readies) != DECISIONS:
        raise MeasureError(f"{len(readies)} ready edges between the sampling edge and done, not {DECISIONS}")
    code = code_at(table, done + READ_DELAY_S, vhalf)
    ideal = ideal_code(at(time, table["vsrc"], t_sample))
    found = {
        "code": code,
        "ideal_code": ideal,
        "code_err_lsb": abs(code - ideal),
        "t_conv_ns": (readies[-1] - starts[-1]) * 1e9,
    }

    # The logic loads dout at the tenth ready edge, so a code equal to the last one (a code of 0
    # from rest) has no dout edge and its gap runs from that ready edge.
    changes = [t for bit in DOUT for edge in ("rise", "fall")
               for t in crossings(time, table[bit], vhalf, edge) if t_sample < t < done]
    found["done_gap_ns"] = (done - max([readies[-1], *changes])) * 1e9
    return found


def main(argv):
    return figures(read_table(data_file(argv, "dc.dat"), COLUMNS))


if __name__ == "__main__":
    report(main, sys.argv, "dc.py")

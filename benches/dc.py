import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversion import DOUT, LSB_V, READ_DELAY_S, MeasureError, at, code_at, crossings, data_file, ideal_code, read_table, report  # noqa: E402

DECISIONS = 10
COLUMNS = ["time", "v(vdd)", "vsrc", "v(clks)", "ready", "v(done)", *DOUT, "vpin", "vcmp", "clkc"]
# The top plates are read this long before a window ends, with the comparator decided and the
# window's DAC step settled. Read in the comparator's reset they move by up to 0.08 mV (0.03 LSB)
# within its 0.7 ns, and k differs by 4 % from the decided comparator's load.
HELD_LEAD_S = 1e-9
B7_LSB = 128
# Below this |vid| the residue error is no measure of gain, and the gain figures are not printed.
GAIN_MIN_VID_V = 0.25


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
    vid = at(time, table["vsrc"], t_sample)
    ideal = ideal_code(vid)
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

    # held residue and the source's drop at the sampling edge
    found["pin_err_mv"] = (at(time, table["vpin"], t_sample) - vid) * 1e3
    found["residue_err_mv"] = residue_error(table, t_sample, done, code, vid, vhalf) * 1e3
    if abs(vid) >= GAIN_MIN_VID_V:
        found["gain_err_pct"] = 100 * found["residue_err_mv"] * 1e-3 / vid
        found["pin_err_pct"] = 100 * found["pin_err_mv"] * 1e-3 / vid
    return found


def residue_error(table, t_sample, done, code, vid, vhalf):
    """The top plates' difference at the end of the ninth window, referred to the input, less its
    ideal value vid - lsb S, where S = sum over bits 8..0 of +-2^i as the code's first nine
    decisions set them. The top-plate factor k comes from the b7 step between the ends of the
    first two windows."""
    time = table["time"]
    falls = [t for t in crossings(time, table["clkc"], vhalf, "fall") if t_sample < t < done]
    if len(falls) != DECISIONS:
        raise MeasureError(f"{len(falls)} clkc falls between the sampling edge and done, not {DECISIONS}")
    held = [at(time, table["vcmp"], t - HELD_LEAD_S) for t in falls]

    # up7 (second decision 1) lowers topn - topp by k 128 lsb, dn7 raises it
    k = (held[0] - held[1]) / (B7_LSB * LSB_V) * (1 if (code >> 8) & 1 else -1)
    if not 0.5 < k < 1.05:
        raise MeasureError(f"the b7 step gives a top-plate factor of {k:.4g}")

    dac_sum = 2 * (code >> 1) - 511
    return held[8] / k - (vid - LSB_V * dac_sum)


def main(argv):
    return figures(read_table(data_file(argv, "dc.dat"), COLUMNS))


if __name__ == "__main__":
    report(main, sys.argv, "dc.py")

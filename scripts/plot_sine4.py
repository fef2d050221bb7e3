import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import sine4  # noqa: E402
from conversion import FULL_SCALE_V, LSB_V, crossings, read_table  # noqa: E402


def main(folder, out):
    table = read_table(os.path.join(folder, "sine4.dat"), sine4.COLUMNS)
    figs = sine4.figures(table, 0.0)
    time = table["time"]
    vhalf = max(table["v(vdd)"]) / 2
    first = crossings(time, table["v(clks)"], vhalf, "rise")[0]
    opens = [t for t in crossings(time, table["phi_top"], vhalf, "fall") if t > first][:sine4.CONVERSIONS]
    t_s = [t - figs["t_ap_ns"] * 1e-9 for t in opens]
    codes = [figs[f"code{k + 1}"] for k in range(sine4.CONVERSIONS)]
    levels = [(code + 0.5) * LSB_V - FULL_SCALE_V for code in codes]
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot([t * 1e6 for t in time], table["vsrc"], lw=1, label="source vinp - vinn")
    ax.plot([t * 1e6 for t in time], table["vsamp"], lw=0.8, ls="--", label="array (bottom plates)")
    ax.plot([t * 1e6 for t in t_s], levels, "o", ms=5, label="code, at the sampling instant")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("differential (V)")
    ax.set_title(f"sine4, 490 kHz at 1 MS/s: worst error {figs['code_err_lsb']} LSB, t_ap {figs['t_ap_ns']:.2f} ns", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

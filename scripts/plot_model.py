import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import measure  # noqa: E402


def linearity_plot(folder, out):
    result = measure.linearity(measure.read_codes(os.path.join(folder, "ramp.codes")))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    top.plot(list(result.dnl), list(result.dnl.values()), lw=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"model, {os.path.basename(folder)}: DNL {result.dnl_max:.3f}, INL {result.inl_max:.3f} LSB", fontsize=9)
    bottom.plot(list(result.inl), list(result.inl.values()), lw=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def spectrum_plot(folder, out):
    codes = measure.read_codes(os.path.join(folder, "sine.codes"))
    _, cycles, _ = measure.sine_inputs(n=len(codes))
    result = measure.sndr(codes, cycles)
    n = len(codes)
    mean = sum(codes) / n
    power = [abs(x) ** 2 for x in measure.fft([code - mean for code in codes])[: n // 2 + 1]]
    full = (2 ** 10 / 2) ** 2 * n * n / 4
    dbfs = [10 * math.log10(max(p, 1e-30) / full) for p in power]
    fig, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot([k / n for k in range(len(dbfs))], dbfs, lw=0.6)
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"model, {os.path.basename(folder)}: {n}-point record at 1 MS/s, "
                   f"SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py MODEL_RUN_FOLDER LINEARITY.png SPECTRUM.png")
    linearity_plot(sys.argv[1], sys.argv[2])
    spectrum_plot(sys.argv[1], sys.argv[3])

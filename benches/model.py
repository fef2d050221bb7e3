import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from conversion import report  # noqa: E402
from model_params import ERRORS, block_params, environment, run_model, static_params, write_params  # noqa: E402

SAMPLES = 4096
FS = 1e6
AMPLITUDE_DBFS = -0.5
# 39 cycles in 4096 samples: 9.52 kHz, where the tracking term is 52 times smaller than near Nyquist
LOW_CYCLES = 39


def sine_sndr(params_path, label, cycles=None):
    """(SNDR in dB, fin) of the model on a coherent sine that moves through each sampling instant."""
    sine, cycles, fin = measure.sine_inputs(n=SAMPLES, fs=FS, amplitude_dbfs=AMPLITUDE_DBFS, cycles=cycles)
    slopes = measure.sine_slopes(SAMPLES, FS, cycles, AMPLITUDE_DBFS)
    return measure.sndr(run_model(params_path, sine, label, slopes=slopes), cycles).sndr_db, fin


def figures():
    folder = environment("SIGNOFF_DIR")
    params = block_params(noise=True)
    params_path = os.path.join(folder, "model.params")
    write_params(params, params_path)

    # STATIC TRANSFER
    # Noise would spread hits into a missing code, so the ramp runs without it.
    static_path = os.path.join(folder, "static.params")
    write_params(static_params(params), static_path)
    ramp = measure.ramp_inputs(hits=68)
    dnl, inl, missing = measure.linearity(run_model(static_path, ramp, "ramp"), min_hits=64)[:3]

    # SPECTRUM
    sndr_db, fin = sine_sndr(params_path, "sine")
    sndr_low_db, _ = sine_sndr(params_path, "sine_low", cycles=LOW_CYCLES)
    # The same sine and noise draws with a delay that does not change with vid: the difference is the
    # fitted term's own distortion.
    fixed_path = os.path.join(folder, "fixed_delay.params")
    write_params(dict(params, t_ap1_ns_per_v=0.0, t_ap2_ns_per_v2=0.0), fixed_path)
    sndr_fixed_db, _ = sine_sndr(fixed_path, "sine_fixed")
    amplitude = measure.FULL_SCALE_V * 10 ** (AMPLITUDE_DBFS / 20)
    sampling_sdr_db = measure.aperture_sdr_db(params["t_ap1_ns_per_v"] * 1e-9, params["t_ap2_ns_per_v2"] * 1e-9,
                                              amplitude, fin)
    return {
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "missing_codes": missing,
        "sndr_db": sndr_db,
        "sndr_low_db": sndr_low_db,
        "sndr_fixed_delay_db": sndr_fixed_db,
        "sampling_sdr_db": sampling_sdr_db,
        "sndr_predicted_db": measure.combined_db(sndr_low_db, sampling_sdr_db),
        "t_ap0_ns": params["t_ap0_ns"],
        "t_ap1_ns_per_v": params["t_ap1_ns_per_v"],
        "t_ap2_ns_per_v2": params["t_ap2_ns_per_v2"],
        "t_ap_fit_rms_ns": params["t_ap_fit_rms_ns"],
        "g_pin_ns": params["g_pin_ns"],
        "offset_mv": params["offset_mv"],
        "noise_uv_rms": params["noise_uv_rms"],
        "k": params["k"],
        "w_up_8": params["w_up_8"],
        "w_dn_8": params["w_dn_8"],
    }


if __name__ == "__main__":
    report(lambda argv: figures(), sys.argv, "model.py", ERRORS)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from conversion import report  # noqa: E402
from model_params import ERRORS, block_params, environment, run_model, write_params  # noqa: E402


def figures():
    params = block_params(noise=True)
    params_path = os.path.join(environment("SIGNOFF_DIR"), "model.params")
    write_params(params, params_path)

    ramp = measure.ramp_inputs(hits=68)
    dnl, inl, missing = measure.linearity(run_model(params_path, ramp, "ramp"), min_hits=64)[:3]

    sine, cycles, _ = measure.sine_inputs(n=4096, fs=1e6, amplitude_dbfs=-0.5)
    spectrum = measure.sndr(run_model(params_path, sine, "sine"), cycles)
    return {
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "missing_codes": missing,
        "sndr_db": spectrum[0],
        "offset_mv": params["offset_mv"],
        "noise_uv_rms": params["noise_uv_rms"],
        "k": params["k"],
        "w_up_8": params["w_up_8"],
        "w_dn_8": params["w_dn_8"],
    }


if __name__ == "__main__":
    report(lambda argv: figures(), sys.argv, "model.py", ERRORS)

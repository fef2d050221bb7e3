import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc  # noqa: E402
from conversion import read_table, report  # noqa: E402
from model_params import ERRORS, BenchError, block_params, environment, run_deck, run_model, write_params  # noqa: E402


DECKS = {1: "benches/dc4_fast.sp", 0: "benches/dc4_slow.sp"}


def setting():
    """The speed pin of the row: 1 (1 MS/s through 500 ohm) where the row gives none."""
    text = os.environ.get("SIGNOFF_SPEED") or "1"
    try:
        speed = float(text)
    except ValueError:
        raise BenchError(f"speed = {text!r} is not 0 or 1") from None
    if speed not in (0, 1):
        raise BenchError(f"speed = {text!r} is not 0 or 1")
    return int(speed)


def figures():
    vid_mv = float(environment("SIGNOFF_VID_MV"))
    folder = environment("SIGNOFF_DIR")
    speed = setting()

    run_deck(DECKS[speed], "conversion", {"vid_mv": vid_mv})
    transistors = dc.figures(read_table(os.path.join(folder, "dc.dat"), dc.COLUMNS))

    params = block_params(noise=False)
    params_path = os.path.join(folder, "agree.params")
    write_params(params, params_path)
    model_code = run_model(params_path, [vid_mv * 1e-3], "agree", speed=speed)[0]
    if model_code > 1023:
        raise BenchError("the model's conversion gave no code")
    return {
        "code_diff_lsb": abs(model_code - transistors["code"]),
        "code": transistors["code"],
        "model_code": model_code,
        "ideal_code": transistors["ideal_code"],
        "g_pin_ns": params["g_pin_ns"],
    }


if __name__ == "__main__":
    report(lambda argv: figures(), sys.argv, "agree.py", ERRORS)

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from conversion import MeasureError, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_RUN = os.path.join(ROOT, "build", "model", "gavit_model_run")
BITS = range(8, -1, -1)
PARAM_NAMES = (["k", "c_side_pf", "temp_c"]
               + [f"w_up_{i}" for i in BITS] + [f"w_dn_{i}" for i in BITS]
               + ["offset_mv", "noise_uv_rms", "residual_frac", "t_ap0_ns", "t_ap1_ns_per_v",
                  "t_ap2_ns_per_v2", "g_pin_ns", "seed"])
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# what stops a command bench: a block deck or the model failed, or a figure could not be measured
ERRORS = (BenchError, MeasureError, ValueError, OSError)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


def inline(path, seen=()):
    """The deck's text with its relative .include files written in place, as signoff does."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    with open(path) as deck:
        for line in deck:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                child = os.path.normpath(os.path.join(os.path.dirname(path), words[1]))
                lines += [text for text in inline(child, seen + (path,))
                          if text.strip().lower() != ".end"]
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def assemble(deck, out_path, params=None):
    """Writes deck as a run at this corner and sample: its title, the kit and cells of signoff,
    its body, then the corner's own .param lines again, since a deck's defaults come after the
    header and the last definition wins."""
    header = open(environment("SIGNOFF_HEADER")).read().splitlines()
    body = inline(os.path.join(ROOT, deck))
    corner_params = [line for line in header if line.lower().startswith(".param")]
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    text = ([body[0].rstrip("\n")] + header + [f".include {environment('SIGNOFF_NETLIST')}"]
            + extra + [line.rstrip("\n") for line in body[1:] if line.strip().lower() != ".end"]
            + corner_params + extra + [".end"])
    with open(out_path, "w") as out:
        out.write("\n".join(text) + "\n")


def run_deck(deck, name, params=None):
    """Runs one block deck in $SIGNOFF_DIR and returns the figures it printed."""
    folder = environment("SIGNOFF_DIR")
    path = os.path.join(folder, f"{name}.sp")
    assemble(deck, path, params)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = open(log_path).read()
    if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"{deck} failed (exit {status}); see {log_path}")
    return figures_of(text)


def figures_of(text):
    """The 'name = number' lines of a log; a value that is not a number is left out, so that
    need() fails on it."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, deck):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{deck} gave no finite {name}")
    return value


def sampling_fit():
    """The tracking delay t_ap(vid) = t_ap0 + t_ap1 vid + t_ap2 vid^2 (ns, ns/V, ns/V^2) of the
    sampling deck, with its rms residual (ns) and its number of points."""
    deck = "benches/sampling.sp"
    printed = run_deck(deck, "sampling")
    table = read_table(os.path.join(environment("SIGNOFF_DIR"), "sampling.dat"), ["time", "vsrc", "vq"])
    points = measure.aperture_delays(table["time"], table["vsrc"], table["vq"], need(printed, "amp_v", deck),
                                     need(printed, "t_fit0_ns", deck) * 1e-9)
    coefficients, residual = measure.fit_polynomial([(vid, t_ap * 1e9) for vid, t_ap in points], order=2)
    return {"t_ap0_ns": coefficients[0], "t_ap1_ns_per_v": coefficients[1], "t_ap2_ns_per_v2": coefficients[2],
            "t_ap_fit_rms_ns": residual, "t_ap_fit_points": len(points)}


def block_params(noise=True):
    """The model's parameters from the block decks at this corner and sample. noise=False gives the
    model of one DC input: no comparator noise, no kT/C, and no tracking term, which a still source
    does not feel, so the sampling deck is not run."""
    dac = run_deck("benches/dac_weights.sp", "dac_weights")
    comp = run_deck("benches/comp_offset.sp", "comp_offset")
    pins = run_deck("benches/pin_current.sp", "pin_current")
    k = need(dac, "k_top", "dac_weights")
    params = {
        "k": k,
        # sampled capacitance a side referred to the input: k^2 times the top plate's total
        "c_side_pf": k * k * need(dac, "c_top_pf", "dac_weights"),
        "temp_c": float(environment("SIGNOFF_TEMP")),
        "offset_mv": need(comp, "offset_mv", "comp_offset"),
        "residual_frac": need(dac, "residual_frac", "dac_weights"),
        "g_pin_ns": need(pins, "g_pin_ns", "pin_current"),
        "seed": float(os.environ.get("SIGNOFF_SEED") or 1),
    }
    for i in BITS:
        params[f"w_up_{i}"] = need(dac, f"w_up_{i}", "dac_weights")
        params[f"w_dn_{i}"] = need(dac, f"w_dn_{i}", "dac_weights")
    if noise:
        params["noise_uv_rms"] = need(run_deck("benches/comp_noise.sp", "comp_noise"),
                                      "noise_uv_rms", "comp_noise")
        params.update(sampling_fit())
    else:
        params = static_params(params)
        params.update({"t_ap0_ns": 0.0, "t_ap1_ns_per_v": 0.0, "t_ap2_ns_per_v2": 0.0})
    return params


def static_params(params):
    """The same parameters without noise, for the static transfer: no comparator noise, and no kT/C
    (a sampled capacitance of 1e30 pF leaves below 1e-25 V)."""
    return dict(params, noise_uv_rms=0.0, c_side_pf=1e30)


def write_params(params, path):
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    with open(path, "w") as out:
        for name in PARAM_NAMES:
            value = params[name]
            out.write(f"{name} {int(value) if name == 'seed' else repr(float(value))}\n")


def run_model(params_path, inputs, label, speed=1, slopes=None):
    """Converts each input (vid in volts, with its slope in V/s at the sampling instant where slopes
    are given) with the model and returns the codes."""
    if not os.path.exists(MODEL_RUN):
        raise BenchError(f"{MODEL_RUN} is missing: build it with make model")
    folder = environment("SIGNOFF_DIR")
    inputs_path = os.path.join(folder, f"{label}.inputs")
    codes_path = os.path.join(folder, f"{label}.codes")
    with open(inputs_path, "w") as out:
        if slopes is None:
            out.write("".join(f"{vid!r}\n" for vid in inputs))
        else:
            if len(slopes) != len(inputs):
                raise BenchError(f"{len(slopes)} slopes for {len(inputs)} inputs")
            out.write("".join(f"{vid!r} {slope!r}\n" for vid, slope in zip(inputs, slopes)))
    log_path = os.path.join(folder, f"{label}.log")
    with open(log_path, "w") as log:
        status = subprocess.run([MODEL_RUN, f"+params={params_path}",
                                 f"+inputs={inputs_path}", f"+codes={codes_path}",
                                 f"+speed={speed}"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"the model run failed (exit {status}); see {log_path}")
    codes = measure.read_codes(codes_path)
    if len(codes) != len(inputs):
        raise BenchError(f"the model gave {len(codes)} codes for {len(inputs)} inputs")
    return codes


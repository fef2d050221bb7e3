import csv
import datetime
import json
import os
import re
import statistics
import subprocess
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")
LOGS = ("post.log", "run.log", "command.log")

# Figures printed by the benches that no row judges, worth a line: (bench, name, unit, words)
EXTRA = [
    ("sine4", "t_ap_spread_ns", "ns", "aperture delay spread over the four samples"),
    ("comp", "i_avg_ua", "uA", "comparator current at 10 decisions per us"),
    ("dac", "k_att", "", "top-plate attenuation k (sampling through the switches)"),
    ("model", "k", "", "top-plate factor k of the array alone (dac_weights, the model's parameter)"),
    ("comp_noise", "noise_uv_rms", "uV rms", "comparator input-referred noise, an estimate from .noise"),
]


class DatasheetError(Exception):
    pass


def corner_of(run):
    word = run.split("_")[0]
    return word if word in CORNERS else None


def span(values, digits=4):
    if not values:
        return "not run"
    low, high = min(values), max(values)
    return f"{low:.{digits}g}" if low == high else f"{low:.{digits}g} .. {high:.{digits}g}"


class Run:
    def __init__(self, folder):
        self.folder = folder
        try:
            self.report = json.load(open(os.path.join(folder, "report.json")))
            self.rows = list(csv.DictReader(open(os.path.join(folder, "spec", "values.csv"))))
            self.table = open(os.path.join(folder, "spec", "table.md")).read()
        except (OSError, ValueError) as error:
            raise DatasheetError(f"the run in {folder} is incomplete: {error}")
        self.judged = defaultdict(lambda: defaultdict(list))
        for row in self.rows:
            corner = corner_of(row["where"].split()[0].rstrip(","))
            if corner:
                self.judged[row["row"]][corner].append(float(row["value"]))

    def row(self, name):
        if name not in self.judged:
            raise DatasheetError(f"row {name} has no value in the run")
        return self.judged[name]

    def printed(self, bench, name, folder=None):
        """{corner: [values]} of 'name = number' lines in the run folders of a bench."""
        found = defaultdict(list)
        base = os.path.join(folder or self.folder, "spec", bench)
        if not os.path.isdir(base):
            return found
        pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
        for run in sorted(os.listdir(base)):
            corner = corner_of(run)
            for log in LOGS:
                path = os.path.join(base, run, log)
                if corner and os.path.exists(path):
                    for value in pattern.findall(open(path, errors="replace").read()):
                        try:
                            found[corner].append(float(value))
                        except ValueError:
                            raise DatasheetError(f"{path}: {name} = {value} is not a number")
        return found


def by_corner(values, digits=4):
    return " / ".join(span(values.get(corner), digits) for corner in CORNERS)


def every(values):
    return [value for corner in CORNERS for value in values.get(corner, [])]


def total(current, logic, share=1.0):
    if not current.get("tt") or not logic.get("tt"):
        return "not run"
    return f"{max(current['tt']) + share * max(logic['tt']):.4g}"


def settings_table(run):
    fast_conv, slow_conv = run.printed("dc4_fast", "t_conv_ns"), run.printed("dc4_slow", "t_conv_ns")
    fast_dc, slow_dc = run.row("dc4_fast"), run.row("dc4_slow")
    slow_margin = {corner: [4000 - value for value in values] for corner, values in slow_conv.items()}
    current_fast = run.row("current_tt")
    current_slow = run.printed("dc4_slow", "current_ua")
    idle = run.printed("dc4_slow", "idle_ua")
    logic = run.printed("dc_routed", "i_logic_ua")
    ready = os.path.join(os.path.dirname(run.folder), "gavit_ready")
    if not os.path.isdir(os.path.join(ready, "spec", "ready")):
        raise DatasheetError(f"no run of signoff/gavit_ready.toml beside {run.folder}")
    lines = [
        "| parameter (tt / slow / fast) | 1 MS/s, 500 ohm source | 250 kS/s, 5 kohm source | unit | from |",
        "|---|---|---|---|---|",
        "| conversion period | 1000 | 4000 | ns | speed pin |",
        "| sampling phase (clks high, input tracking) | 250 | 250 | ns | clks |",
        f"| conversion time, period start to the last ready | {by_corner(fast_conv)} | {by_corner(slow_conv)} | ns |"
        " dc4_fast, dc4_slow (transistors, extracted core) |",
        f"| last ready to the next sampling edge, worst | {by_corner(run.row('ready_margin'))} |"
        f" {by_corner(slow_margin)} | ns | sine4 (1 MS/s); 4000 ns less dc4_slow's conversion time |",
        f"| window a decision (ready detector at the corner's bias) | {by_corner(run.printed('ready', 'win_fast_ns', ready))} |"
        f" {by_corner(run.printed('ready', 'win_slow_ns', ready))} | ns | ready in the run of signoff/gavit_ready.toml |",
        f"| aperture delay, source to sampled charge | {by_corner(run.printed('sine4', 't_ap_ns'))} | not measured |"
        " ns | sine4 (transistors, extracted core) |",
        f"| DC code error, 4 inputs a corner | {by_corner(fast_dc)} | {by_corner(slow_dc)} | LSB |"
        " dc4_fast, dc4_slow (transistors, extracted core) |",
        f"| gain error at full scale (held residue's error over vid) | {by_corner(run.row('gain_err_fast'))} |"
        f" {by_corner(run.row('gain_err_slow'))} | % | dc4_fast, dc4_slow at their two full-scale inputs"
        " (transistors, extracted core) |",
        f"| of which the pins' current through the source | {by_corner(run.printed('dc4_fast', 'pin_err_pct'))} |"
        f" {by_corner(run.printed('dc4_slow', 'pin_err_pct'))} | % | the same runs, pins against source at the"
        " sampling edge, inputs of 0.25 V and more |",
        f"| current from supply, references and bias, tt | {span(current_fast.get('tt'))} |"
        f" {span(current_slow.get('tt'))} | uA | sine4 over whole periods (1 MS/s); dc4_slow, one period from rest"
        " with its idle current for the rest of the 4 us |",
        f"| idle current (converter waiting for clks), tt | | {span(idle.get('tt'))} | uA | dc4_slow |",
        f"| the logic's own current (routed netlist as kit cells), tt | {span(logic.get('tt'))} | | uA |"
        " dc_routed, one 0.7 us run (the other runs co-simulate the logic, which draws nothing) |",
        f"| current with the logic's share, tt | {total(current_fast, logic)} | {total(current_slow, logic, 0.25)} |"
        " uA | the two rows above; at 250 kS/s the logic's charge comes a quarter as often |",
    ]
    return lines


def model_section(run):
    dnl, inl = run.row("model_dnl"), run.row("model_inl")
    missing, sndr = run.row("model_missing"), run.row("model_sndr")
    agree, agree_slow = run.row("model_agree"), run.row("model_agree_slow")
    sndr_slow = sndr.get("slow", [])
    lines = [
        "| figure (model, slow corner, 30 mismatch samples) | worst | median | limit | unit |",
        "|---|---|---|---|---|",
        f"| DNL, worst of each sample | {max(dnl['slow']):.3f} | {statistics.median(dnl['slow']):.3f} | 0.5 | LSB |",
        f"| INL (endpoint fit), worst of each sample | {max(inl['slow']):.3f} | {statistics.median(inl['slow']):.3f} | 1 | LSB |",
        f"| missing codes | {max(missing['slow']):.0f} | {statistics.median(missing['slow']):.0f} | 0 | codes |",
        f"| SNDR, -0.5 dBFS at 499.76 kHz, 1 MS/s (noise an estimate) | {min(sndr_slow):.2f} |"
        f" {statistics.median(sndr_slow):.2f} | 57 (stretch 60) | dB |",
        "",
        f"Model against transistors (agree bench, the same corner's block parameters, no mismatch and no noise):"
        f" |model code - transistor code| is {by_corner(agree)} LSB at tt / slow / fast over four static inputs"
        f" in the fast setting, and {by_corner(agree_slow)} LSB for one input in the slow setting.",
        "",
        "DNL, INL and missing codes are read on the static transfer (no comparator noise, no kT/C), so that noise"
        " cannot spread hits into a missing code. Noise and the sampling term act on the sines only.",
        "",
        *sampling_section(run),
    ]
    return lines


def sampling_section(run):
    """The model's sampling term as the sampling deck measured it, and what the model leaves out."""
    figures = [("t_ap0_ns", "ns", "tracking delay of the sampled charge at vid = 0, t_ap0"),
               ("t_ap1_ns_per_v", "ns/V", "its change with vid, t_ap1"),
               ("t_ap2_ns_per_v2", "ns/V^2", "its change with vid^2, t_ap2"),
               ("t_ap_fit_rms_ns", "ns", "rms residual of the fit"),
               ("sampling_sdr_db", "dB", "signal to distortion of the fitted term alone at 499.76 kHz"),
               ("sndr_low_db", "dB", "model SNDR, -0.5 dBFS at 9.52 kHz"),
               ("sndr_db", "dB", "model SNDR, -0.5 dBFS at 499.76 kHz"),
               ("sndr_fixed_delay_db", "dB", "the same with t_ap1 = t_ap2 = 0 (same noise draws)"),
               ("sndr_predicted_db", "dB", "the SNDR at 9.52 kHz combined with the fitted term's distortion"),
               ("g_pin_ns", "nS", "each input pin's conductance while tracking, g_pin")]
    lines = [
        "The model samples vid_s = vid - t_ap(vid) dvid/dt, with t_ap(vid) = t_ap0 + t_ap1 vid + t_ap2 vid^2"
        " fitted at each corner and sample on a run of both switches and the array (benches/sampling.sp,"
        " schematic) tracking a -0.5 dBFS 499.76 kHz sine through 500 ohm, where |vid| is within 0.8 of the"
        " amplitude. t_ap0 is only a phase shift. The setting's source r_s (500 ohm at 1 MS/s, 5 kohm at"
        " 250 kS/s) carries the current that each pin draws while tracking, which scales the sampled input"
        " by 1 - r_s g_pin, with g_pin from a run of both switches, the array and the comparator with the"
        " pins at 1.5 and 0.3 V (benches/pin_current.sp, schematic).",
        "",
        "| figure (model bench) | unit | meaning | tt / slow / fast |",
        "|---|---|---|---|",
    ]
    lines += [f"| model.{name} | {unit} | {words} | {by_corner(run.printed('model', name))} |"
              for name, unit, words in figures]
    lines += [
        "",
        "What the model still leaves out:",
        "",
        "- the input's common mode: it takes vinp - vinn, and the sampling deck runs at 0.9 V;",
        "- charge injection and clock feedthrough of the top switch's opening, and the settling of the"
        " sampling phase from the previous code (the sampling deck tracks from rest);",
        "- the sampling term at 250 kS/s through 5 kohm, which is fitted for 500 ohm only;",
        "- the curvature of the pins' current: g_pin is its chord over the input range, which overstates"
        " the pins' error at inputs near half scale by up to an eighth (doc/design_review.rst, H2);",
        "- the comparator's decision time against its input (every decision takes the same time at tt)"
        " and noise other than the .noise estimate at the comparator and kT/C of the array;",
        "- the unsettled residue of steps other than b8, each given b8's fraction, and reference or supply"
        " noise.",
    ]
    return lines


def logic_section(run):
    figures = [("rtl", "failures", "self-checking bench around the model, failures"),
               ("rtl", "reset_unknowns", "reset test in Icarus, unknown outputs"),
               ("flow", "route_violations", "routed logic, DRC and antenna violations"),
               ("flow", "setup_slack_ns", "worst setup slack, slow and fast with 5 % derate (ns)"),
               ("flow", "hold_slack_ns", "worst hold slack, slow and fast with 5 % derate (ns)"),
               ("dc_routed", "code_err_lsb", "DC conversion with the routed netlist as kit cells, code error (LSB)")]
    lines = ["| figure | value (tt / slow / fast where the bench runs at each corner) |", "|---|---|"]
    for bench, name, words in figures:
        values = run.printed(bench, name)
        text = by_corner(values) if bench == "dc_routed" else span(every(values))
        lines.append(f"| {words} | {text} |")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "gavit")
    run = Run(folder)
    config = tomllib.load(open(os.path.join(ROOT, "signoff", "gavit.toml"), "rb"))
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                            text=True).stdout.strip()
    stamp = os.path.getmtime(os.path.join(folder, "report.json"))
    when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    out = [
        "# GAVIT datasheet",
        "",
        "<!-- Generated by scripts/datasheet.py (make datasheet) from a whole sign-off run; not hand-written. -->",
        "",
        f"GAVIT is a 10-bit differential asynchronous SAR ADC on SKY130 with a full scale of +-1.2 V"
        f" (1 LSB = 2.34 mV). Every figure below comes from one run of `signoff run signoff/gavit.toml`"
        f" ({when}, at commit {commit or 'unknown'} of the checkout that ran it, verdict"
        f" {run.report.get('verdict', 'unknown')}). Transistor figures simulate {' and '.join(drawn)} from"
        f" their extracted layouts (capacitance) and the other blocks from their schematics (signoff calls"
        f" such runs 'schematic'). Model figures come from model/gavit_model.sv with its parameters from"
        f" block decks at the same corner and sample. The comparator's noise is an estimate from .noise.",
        "",
        "## The two settings",
        "",
        *settings_table(run),
        "",
        "## Linearity and SNDR (model)",
        "",
        *model_section(run),
        "",
        "![DNL and INL, model, slow corner, sample 1](plots/model_linearity_slow.png)",
        "",
        "![Spectrum, model, slow corner, sample 1](plots/model_spectrum_slow.png)",
        "",
        "The main function on transistors (sine4 at tt): four conversions of the same sine from power-up.",
        "",
        "![sine4 at tt](plots/sine4_tt.png)",
        "",
        "## Logic",
        "",
        *logic_section(run),
        "",
        "## Other figures that the benches print (tt / slow / fast)",
        "",
        "| bench.figure | unit | meaning | tt / slow / fast |",
        "|---|---|---|---|",
    ]
    for bench, name, unit, words in EXTRA:
        out.append(f"| {bench}.{name} | {unit} | {words} | {by_corner(run.printed(bench, name))} |")
    out += ["", "## Layouts", "",
            "![gavit_comp](plots/gavit_comp_layout.png) ![gavit_ready](plots/gavit_ready_layout.png)", "",
            "## Every row of the run (signoff's own table)", "", run.table.strip(), ""]
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DatasheetError, KeyError, ValueError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)

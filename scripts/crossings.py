#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the specification's ranges and writes
doc/crossings.md (make crossings; outside CI).

The crossing configuration is built from signoff/gavit.toml: its library, its block benches and the
project rows that they print, at four corners that the locked tt/slow/fast corners do not reach.
"""

import datetime
import os
import subprocess
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BLOCK_BENCHES = ["boot", "dac", "comp", "ready", "dac_ready"]
RUN_FOLDER = "build/crossings"

# Supply 1.62-1.98 V, -40 to 125 C, ibias 2 uA +-20 %, passives low or high
CORNERS = [
    ("slow_cold_high_supply", "ss", 1.98, -40, "high", 1.6,
     "slow transistors, cold, highest supply (most overshoot and stress on slow devices)"),
    ("fast_hot_low_supply", "ff", 1.62, 125, "low", 2.4,
     "fast transistors, hot, lowest supply (least headroom for fast, leaky devices)"),
    ("slow_low_passives", "ss", 1.62, -40, "low", 1.6,
     "slow transistors with low resistors and capacitors (shortest windows against slow switches)"),
    ("fast_high_passives", "ff", 1.98, 125, "high", 2.4,
     "fast transistors with high resistors and capacitors (slowest RC against fast logic)"),
]


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(name, entries):
    lines = [name]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines)


def crossing_rows(config):
    """The project rows of gavit.toml printed by a block bench and judged at every corner."""
    rows = []
    for spec in config.get("spec", []):
        bench = spec["figure"].split(".")[0]
        if bench in BLOCK_BENCHES and "corners" not in spec and "samples" not in spec:
            rows.append(spec)
    return rows


def configuration(config):
    parts = ['kind = "models"', 'kit = "sky130"', "",
             table("[models]", {"no_liberty": "block benches at the range crossings, judged by the project rows"})]
    for name, process, vdd, temp, passives, ibias, _ in CORNERS:
        parts.append(table("[[corner]]", {"name": name, "process": process, "vdd": vdd, "temp": temp,
                                          "res": passives, "cap": passives,
                                          "params": {"ibias_ua": ibias}}))
    parts.append(table("[library]", config["library"]))
    for cell in config.get("cell", []):
        parts.append(table("[[cell]]", cell))
    if "spice" in config:
        parts.append(table("[spice]", config["spice"]))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in BLOCK_BENCHES if name not in benches]
    if missing:
        raise SystemExit(f"crossings: signoff/gavit.toml has no bench {', '.join(missing)}")
    for name in BLOCK_BENCHES:
        parts.append(table("[[bench]]", benches[name]))
    rows = crossing_rows(config)
    if not rows:
        raise SystemExit("crossings: no project row of a block bench in signoff/gavit.toml")
    for spec in rows:
        parts.append(table("[[spec]]", spec))
    return "\n\n".join(parts) + "\n"


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def main():
    with open(os.path.join(ROOT, "signoff/gavit.toml"), "rb") as handle:
        config = tomllib.load(handle)
    os.makedirs(os.path.join(ROOT, RUN_FOLDER), exist_ok=True)
    path = os.path.join(RUN_FOLDER, "crossings.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(configuration(config))

    jobs = os.environ.get("JOBS", str(os.cpu_count() or 2))
    done = run(["signoff", "run", path, "-j", jobs, "--out", f"{RUN_FOLDER}/run"])
    with open(os.path.join(ROOT, RUN_FOLDER, "signoff.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    verdicts = [line for line in done.stdout.splitlines() if line.startswith("SIGNOFF ")]
    table_path = os.path.join(ROOT, RUN_FOLDER, "run", "spec", "table.md")
    if not verdicts or not os.path.exists(table_path):
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-3000:])
        raise SystemExit("crossings: the sign-off run gave no verdict or no table")

    commit = run(["git", "rev-parse", "--short", "HEAD"]).stdout.strip() or "unknown"
    dirty = " with uncommitted changes" if run(["git", "status", "--porcelain", "--untracked-files=no"]).stdout.strip() else ""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corner_rows = "\n".join(
        f"| {name} | {process} | {vdd} | {temp} | {passives} | {ibias} | {why} |"
        for name, process, vdd, temp, passives, ibias, why in CORNERS)
    with open(table_path) as handle:
        signoff_table = handle.read().strip()
    text = f"""# GAVIT at the crossings of its ranges

Generated by `make crossings` (scripts/crossings.py) on {when}, commit {commit}{dirty}. It runs the
block benches {", ".join(BLOCK_BENCHES)} once at each corner below with the project rows that they
print (the rows of signoff/gavit.toml that hold at every corner), on the netlists that
signoff/gavit.toml simulates. The run's verdict: {verdicts[-1]}.

| corner | process | vdd (V) | temp (C) | resistors and capacitors | ibias (uA) | what it stresses |
|---|---|---|---|---|---|---|
{corner_rows}

## Rows at the crossings (signoff's table of this run)

{signoff_table}
"""
    with open(os.path.join(ROOT, "doc/crossings.md"), "w") as handle:
        handle.write(text)
    print(f"crossings: {verdicts[-1]}; doc/crossings.md written")


if __name__ == "__main__":
    main()

import math
import os
import sys

FULL_SCALE_V = 1.2
LSB_V = 2 * FULL_SCALE_V / 1024
DOUT = [f"v(dout{bit})" for bit in range(9, -1, -1)]
# dout is read this long after done rises (done follows the code by a window already)
READ_DELAY_S = 2e-9


class MeasureError(Exception):
    """The waveforms do not hold what a figure needs."""


def read_table(path, columns):
    """{column name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames;
    every name in columns must be there."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {missing}")
    table = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {words}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    time = table["time"]
    if len(time) < 2 or any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time, values, level, edge):
    """Times where values cross level, rising (edge='rise') or falling ('fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (edge == "rise" and a < 0 <= b) or (edge == "fall" and a > 0 >= b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def at(time, values, when):
    """values at time `when`, by linear interpolation."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= when:
            lo = mid
        else:
            hi = mid
    share = (when - time[lo]) / (time[hi] - time[lo])
    return values[lo] + share * (values[hi] - values[lo])


def ideal_code(vid):
    return min(1023, max(0, math.floor((vid + FULL_SCALE_V) / LSB_V)))


def code_at(table, when, vhalf):
    time = table["time"]
    return sum((at(time, table[f"v(dout{bit})"], when) > vhalf) << bit for bit in range(10))


def data_file(argv, name):
    """The data file: the first argument, else NAME in the run folder that signoff gives."""
    if len(argv) > 1:
        return argv[1]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    raise MeasureError("no data file given and SIGNOFF_DIR is not set")


def report(main, argv, tool, errors=(MeasureError,)):
    """Runs main(argv), whose figures it prints as 'name = number'; any of errors exits 1."""
    try:
        for name, value in main(argv).items():
            print(f"{name} = {value:.6g}")
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        sys.exit(1)

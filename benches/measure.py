import cmath
import collections
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversion import FULL_SCALE_V  # noqa: E402

Linearity = collections.namedtuple("Linearity", "dnl_max inl_max missing dnl inl")
Spectrum = collections.namedtuple("Spectrum", "sndr_db sfdr_db enob")


def lsb_volts(bits=10):
    return 2 * FULL_SCALE_V / 2 ** bits


def no_code(bits=10):
    """The code written for a conversion that gave none."""
    return 2 ** bits


# INPUT FILES

def read_params(path, names):
    """{name: value} of a file of `name value` lines holding each of names exactly once."""
    wanted = set(names)
    found, where = {}, {}
    for number, line in numbered_lines(path):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ValueError(f"{path} line {number}: expected `name value`, read {line.strip()!r}")
        name, text = words
        if name not in wanted:
            raise ValueError(f"{path} line {number}: unknown name {name!r}")
        if name in found:
            raise ValueError(f"{path} line {number}: {name} repeated (first on line {where[name]})")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} line {number}: {name} has no number but {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {name} is {text}")
        found[name], where[name] = value, number
    missing = sorted(wanted - set(found))
    if missing:
        raise ValueError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_codes(path, bits=10):
    """One code a line, 0..2^bits - 1, or 2^bits for a conversion that gave no code."""
    codes = []
    for number, line in numbered_lines(path):
        try:
            code = int(line)
        except ValueError:
            raise ValueError(f"{path} line {number}: not an integer code: {line.strip()!r}") from None
        if not 0 <= code <= no_code(bits):
            raise ValueError(f"{path} line {number}: code {code} outside 0..{no_code(bits)}")
        codes.append(code)
    if not codes:
        raise ValueError(f"{path}: no code")
    return codes


def numbered_lines(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    return enumerate(lines, start=1)


def check_codes(codes, bits):
    """The codes as ints; a conversion without a code or a value that is no code is an error."""
    checked = []
    for index, code in enumerate(codes):
        if code == no_code(bits):
            raise ValueError(f"conversion {index} gave no code")
        if code != int(code) or not 0 <= code < no_code(bits):
            raise ValueError(f"conversion {index}: {code!r} is not a {bits}-bit code")
        checked.append(int(code))
    return checked


# STATIC LINEARITY

def ramp_inputs(bits=10, hits=64, over=8):
    """vid (V) of a slow ramp, hits points a code, from over LSB below full scale to over LSB above.
    Each point sits in the middle of its 1/hits LSB step, so no point lands on an ideal transition."""
    lsb = lsb_volts(bits)
    count = (2 ** bits + 2 * over) * hits
    return [-FULL_SCALE_V + lsb * (-over + (i + 0.5) / hits) for i in range(count)]


def linearity(codes, bits=10, min_hits=64):
    """DNL, INL (LSB) and missing codes of a ramp by the code density method.

    The end codes are left out. DNL_k = hits_k / mean hits of codes 1..2^bits - 2, less 1.
    INL_k is the error of the transition into code k (k = 1..2^bits - 1) from the endpoint line,
    the line through the first and last transitions: INL_k = DNL_1 + ... + DNL_(k-1), so INL is 0
    at both ends. dnl and inl are dicts keyed by code; dnl_max and inl_max are worst magnitudes."""
    codes = check_codes(codes, bits)
    top = 2 ** bits - 1
    hits = [0] * (top + 1)
    for code in codes:
        hits[code] += 1
    for end in (0, top):
        if not hits[end]:
            raise ValueError(f"the ramp never gives code {end}: it does not cover full scale")
    mean = sum(hits[1:top]) / (top - 1)
    if mean < min_hits:
        raise ValueError(f"{mean:.1f} hits a code on average, fewer than {min_hits}")

    dnl = {k: hits[k] / mean - 1 for k in range(1, top)}
    inl, total = {}, 0.0
    for k in range(1, top + 1):
        inl[k] = total
        total += dnl.get(k, 0.0)
    missing = sum(1 for k in range(1, top) if not hits[k])
    return Linearity(max(abs(value) for value in dnl.values()), max(abs(value) for value in inl.values()),
                     missing, dnl, inl)


# DYNAMIC RANGE

def sine_inputs(n=4096, fs=1e6, amplitude_dbfs=-0.5, near=0.5, cycles=None):
    """(vid list in V, cycles, fin) of a coherent sine: the given cycles, or else the largest odd
    cycles below near * n that is coprime with n, so every sample falls on its own phase."""
    if cycles is None:
        cycles = math.ceil(near * n) - 1
        while cycles > 0 and (cycles % 2 == 0 or math.gcd(cycles, n) != 1):
            cycles -= 1
        if cycles <= 0:
            raise ValueError(f"no odd cycle count below {near} * {n} is coprime with {n}")
    elif not 0 < cycles < n / 2 or math.gcd(cycles, n) != 1:
        raise ValueError(f"{cycles} cycles in {n} samples: not coprime with the length below n/2")
    amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    vid = [amplitude * math.sin(2 * math.pi * cycles * i / n) for i in range(n)]
    return vid, cycles, cycles * fs / n


def sine_slopes(n, fs, cycles, amplitude_dbfs=-0.5):
    """dvid/dt (V/s) of the sine of sine_inputs at each of its samples."""
    amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    omega = 2 * math.pi * cycles * fs / n
    return [amplitude * omega * math.cos(2 * math.pi * cycles * i / n) for i in range(n)]


def sndr(codes, cycles, bits=10):
    """SNDR, SFDR (dB) and ENOB of a coherent record, no window.

    Signal is the fundamental's bin, noise and distortion every other bin but DC; SFDR is the
    fundamental over the largest other bin. Both are read against the signal, not full scale, and
    ENOB = (SNDR - 1.76) / 6.02. The length must be a power of two."""
    codes = check_codes(codes, bits)
    n = len(codes)
    if n < 8 or n & (n - 1):
        raise ValueError(f"{n} codes: the record length must be a power of two, at least 8")
    if not 0 < cycles < n / 2 or math.gcd(cycles, n) != 1:
        raise ValueError(f"{cycles} cycles in {n} samples: not coprime with the length below n/2")

    power = [abs(x) ** 2 for x in fft([float(code) for code in codes])[: n // 2 + 1]]
    power = [2 * p for p in power[: n // 2]] + [power[n // 2]]
    spurs = power[1:cycles] + power[cycles + 1:]
    largest = max(spurs)
    if power[cycles] <= largest:
        raise ValueError(f"the fundamental (bin {cycles}) is not the largest bin")
    if largest == 0:
        raise ValueError("the record has no noise or distortion: SNDR is unbounded")
    sndr_db = 10 * math.log10(power[cycles] / sum(spurs))
    return Spectrum(sndr_db, 10 * math.log10(power[cycles] / largest), (sndr_db - 1.76) / 6.02)


# SAMPLING

def aperture_delays(time, vsrc, vq, amplitude, t_from, level=0.8, span=50e-9):
    """[(vid, t_ap)] of a tracking run: for each point from t_from on where the source is within
    level * amplitude of zero, the delay t_ap (s) by which the sampled charge vq lags the source,
    vsrc(t - t_ap) = vq(t), the latest such time within span before t. Near the peaks the slope is
    small and the delay ill-defined, so they are left out."""
    if not len(time) == len(vsrc) == len(vq) or len(time) < 2:
        raise ValueError("time, vsrc and vq must be of one length, at least 2")
    if amplitude <= 0 or not 0 < level < 1:
        raise ValueError(f"amplitude {amplitude} and level {level}: need amplitude > 0 and 0 < level < 1")
    points = []
    for i, t in enumerate(time):
        if t < t_from or abs(vsrc[i]) > level * amplitude:
            continue
        target, found = vq[i], None
        for j in range(i, 0, -1):
            if time[j] < t - span:
                break
            a, b = vsrc[j - 1] - target, vsrc[j] - target
            if b == 0:
                found = time[j]
                break
            if (a < 0) != (b < 0):
                found = time[j - 1] + (time[j] - time[j - 1]) * a / (a - b)
                break
        if found is None:
            raise ValueError(f"the source never equals the sampled {target:.5f} V within {span * 1e9:g} ns "
                             f"before {t:.6g} s")
        points.append((target, t - found))
    if len(points) < 10:
        raise ValueError(f"{len(points)} points of the tracking run lie in the fitted window, fewer than 10")
    return points


def fit_polynomial(points, order=2):
    """(coefficients c_0 .. c_order, rms residual) of the least-squares fit y = sum c_k x^k over
    points [(x, y)], by the normal equations."""
    size = order + 1
    if len(points) <= size:
        raise ValueError(f"{len(points)} points for a fit of order {order}")
    matrix = [[sum(x ** (r + c) for x, _ in points) for c in range(size)] for r in range(size)]
    vector = [sum(y * x ** r for x, y in points) for r in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(matrix[r][col]))
        if abs(matrix[pivot][col]) < 1e-300:
            raise ValueError("the points do not determine the fit (too few distinct x)")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for r in range(size):
            if r != col:
                share = matrix[r][col] / matrix[col][col]
                matrix[r] = [a - share * b for a, b in zip(matrix[r], matrix[col])]
                vector[r] -= share * vector[col]
    coefficients = [vector[k] / matrix[k][k] for k in range(size)]
    residual = [y - sum(c * x ** k for k, c in enumerate(coefficients)) for x, y in points]
    return coefficients, math.sqrt(sum(e * e for e in residual) / len(residual))


def aperture_sdr_db(t_ap1, t_ap2, amplitude, fin):
    """Signal to distortion (dB) of a sine of amplitude (V) at fin (Hz) sampled as
    vid - t_ap(vid) dvid/dt with t_ap = t_ap0 + t_ap1 vid + t_ap2 vid^2 (s, s/V, s/V^2).
    t_ap0 only shifts the phase. With vid = A sin(wt), t_ap1 vid dvid/dt gives a second harmonic of
    t_ap1 A^2 w / 2 and t_ap2 vid^2 dvid/dt a third of t_ap2 A^3 w / 4 (its share at the fundamental
    is a gain and phase change). Infinite when both are zero."""
    omega = 2 * math.pi * fin
    second = abs(t_ap1) * amplitude ** 2 * omega / 2
    third = abs(t_ap2) * amplitude ** 3 * omega / 4
    if second == 0 and third == 0:
        return math.inf
    return 10 * math.log10(amplitude ** 2 / (second ** 2 + third ** 2))


def combined_db(*ratios_db):
    """The ratio (dB) of one signal against the sum of uncorrelated errors each given as its own ratio."""
    return -10 * math.log10(sum(10 ** (-r / 10) for r in ratios_db))


def fft(values):
    """Radix-2 decimation-in-time FFT of a power-of-two list."""
    n = len(values)
    bits = n.bit_length() - 1
    x = [complex(values[int(format(i, f"0{bits}b")[::-1], 2)]) for i in range(n)]
    size = 2
    while size <= n:
        half = size // 2
        twiddles = [cmath.exp(-2j * math.pi * k / size) for k in range(half)]
        for start in range(0, n, size):
            for k in range(half):
                a, b = x[start + k], x[start + k + half] * twiddles[k]
                x[start + k], x[start + k + half] = a + b, a - b
        size *= 2
    return x

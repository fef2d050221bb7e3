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

def sine_inputs(n=4096, fs=1e6, amplitude_dbfs=-0.5, near=0.5):
    """(vid list in V, cycles, fin) of a coherent sine: the largest odd cycles below near * n
    that is coprime with n, so every sample falls on its own phase."""
    cycles = math.ceil(near * n) - 1
    while cycles > 0 and (cycles % 2 == 0 or math.gcd(cycles, n) != 1):
        cycles -= 1
    if cycles <= 0:
        raise ValueError(f"no odd cycle count below {near} * {n} is coprime with {n}")
    amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    vid = [amplitude * math.sin(2 * math.pi * cycles * i / n) for i in range(n)]
    return vid, cycles, cycles * fs / n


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

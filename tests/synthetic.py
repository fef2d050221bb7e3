VDD = 1.8


def edge(t, t_rise, t_fall, width=0.2e-9):
    """A 0..VDD pulse that rises at t_rise and falls at t_fall, with linear edges."""
    if t < t_rise or t > t_fall + width:
        return 0.0
    if t < t_rise + width:
        return VDD * (t - t_rise) / width
    if t <= t_fall:
        return VDD
    return VDD * (1 - (t - t_fall) / width)


def bits(code):
    """dout9..dout0 levels of a code."""
    return [VDD * ((code >> bit) & 1) for bit in range(9, -1, -1)]


def write_table(path, columns, row, stop, step, garble=None):
    """A wrdata-like table: a header of column names, then row(t) every step up to stop.
    garble=N spoils line N's first number."""
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for n in range(int(round(stop / step)) + 1):
            line = " ".join(f"{value:.12e}" for value in row(n * step))
            if garble is not None and n == garble:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")
    return path

import math

import numpy as np

LO_HZ = 915e6
PERIOD = 1 / LO_HZ


def _constant(value):
    return value if callable(value) else (lambda time: value)


def uneven_times(start, stop, per_period=40, seed=1):
    """Sorted random sample times over [start, stop], about per_period to an LO period."""
    rng = np.random.default_rng(seed)
    count = int((stop - start) * LO_HZ * per_period)
    return np.unique(np.r_[start, rng.uniform(start, stop, count), stop])


def square_wave(start, stop, amplitude, phase_deg=0.0, duty=0.5, hz=LO_HZ, edge=1e-12, seed=1):
    """A +-amplitude square wave with 1 ps edges, high for duty of each period around its peak.

    Its harmonic n is (4 A / n pi) sin(n pi duty) cos(n (2 pi hz t + phase)). amplitude and duty
    may be functions of time, taken at the centre of each pulse.
    """
    amplitude, duty = _constant(amplitude), _constant(duty)
    times, values = [], []
    shift = phase_deg / 360
    for k in range(math.floor(start * hz + shift) - 1, math.ceil(stop * hz + shift) + 2):
        centre = (k - shift) / hz
        height, half = amplitude(centre), duty(centre) / hz / 2
        for middle, sign in ((centre - half, 1), (centre + half, -1)):
            times += [middle - edge / 2, middle + edge / 2]
            values += [-sign * height, sign * height]

    corners = np.array(times)
    inside = corners[(corners > start) & (corners < stop)]
    time = np.unique(np.r_[uneven_times(start, stop, seed=seed), inside])
    return time, np.interp(time, corners, values)


def write_dat(path, columns):
    """Write {name: values} as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="% .8e", delimiter=" ")


def write_timing(path, lines):
    path.write_text("".join(line + "\n" for line in lines))


def write_raw(path, columns):
    """Write {name: values} as ngspice's write command does with filetype=binary."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    header = ["Title: * test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\nBinary:\n").encode())
        stream.write(table.tobytes())

import dataclasses
import math
import re
import warnings
from pathlib import Path

import numpy as np

PERIOD_TOLERANCE = 1e-6  # LO periods
MIN_SAMPLES_PER_PERIOD = 8
CURRENT_NAMES = ("vbat", "vdrv", "vdd")
TERMINAL_PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vgb", "g", "b"), ("vds", "d", "s"))


class MeasureError(ValueError):
    pass


# WAVEFORMS

class Waves:
    def __init__(self, path, names, table):
        self.path = path
        self.columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
        self.names = names
        self.time = table[:, 0]

    def __getitem__(self, name):
        if name == "0":
            return np.zeros_like(self.time)
        try:
            return self.columns[name.lower()]
        except KeyError:
            shown = ", ".join(self.names) if len(self.names) <= 12 else f"{len(self.names)} vectors"
            raise MeasureError(f"{self.path}: no vector {name} (it has {shown})") from None


def read_waves(path):
    """A run's waveforms: an ngspice binary raw file if the name ends in .raw, else wrdata text."""
    path = Path(path)
    if path.suffix == ".raw":
        return read_raw(path)
    try:
        with path.open() as stream:
            names = stream.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")  # an empty table is reported below
                table = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable numbers ({error})") from None
    return _checked(path, names, table)


def read_raw(path):
    """One real plot in ngspice's binary raw format, as its write command gives with filetype=binary."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no Binary: line, so not an ngspice binary raw file (an ASCII one "
                           "is not read)")

    header, names, listing = {}, [], False
    for line in data[:marker].decode("latin-1").splitlines():
        if listing:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise MeasureError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(words[1])
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header lacks a readable No. Variables or No. Points") from None
    if header.get("flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: flags {header.get('flags')!r}, but only a real plot is read")
    if count != len(names):
        raise MeasureError(f"{path}: {len(names)} variables listed under No. Variables: {count}")

    # ngspice writes doubles in the host's byte order, and every host here is little-endian.
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data where {points} points of {count} variables take "
                           f"{8 * count * points}; the file is truncated or holds more than one plot")
    table = np.frombuffer(body, "<f8").reshape(points, count)
    return _checked(path, names, table)


def _checked(path, names, table):
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: the header must start with time")
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} numbers under {len(names)} names")

    # A net can be both saved for the stress and written by name, so an exact repeat is dropped.
    keep, seen = [], {}
    for index, name in enumerate(names):
        first = seen.setdefault(name.lower(), index)
        if first == index:
            keep.append(index)
        elif not np.array_equal(table[:, first], table[:, index]):
            raise MeasureError(f"{path}: vector {name} appears twice with different values")
    names, table = [names[index] for index in keep], table[:, keep]

    if not np.isfinite(table).all():
        row = int(np.nonzero(~np.isfinite(table).all(axis=1))[0][0])
        raise MeasureError(f"{path}: NaN or infinity at time row {row + 1}")
    if (np.diff(table[:, 0]) < 0).any():
        raise MeasureError(f"{path}: time runs backwards")
    return Waves(path, names, table)


# TIMING FILE

@dataclasses.dataclass
class Timing:
    path: Path
    lo_hz: float = None
    load_ohm: float = None
    windows: dict = dataclasses.field(default_factory=dict)  # name: (start, stop) in s
    currents: dict = dataclasses.field(default_factory=dict)  # name: (vector, sign, volts)
    intervals: dict = dataclasses.field(default_factory=dict)  # name: (start, stop in s, tx)
    steps: list = dataclasses.field(default_factory=list)  # (before, after, expected_deg)
    enable: tuple = None  # (edge, end)
    devices: dict = dataclasses.field(default_factory=dict)  # name: {terminal: vector}
    netlist: str = None  # the run's deck, whose every other MOS gives the rail stress
    nodes: list = dataclasses.field(default_factory=list)  # vectors that the deck saved for that stress
    stress_files: list = dataclasses.field(default_factory=list)  # more waveform files for the stress
    reference: tuple = None  # (file, start, stop in s) of the settled power
    readings: list = dataclasses.field(default_factory=list)  # (det, ref, start, stop)
    resistances: dict = dataclasses.field(default_factory=dict)  # name: (start, stop in s, high, low, current)
    states: dict = dataclasses.field(default_factory=dict)  # name: (file, start, stop in s) of a supply window


FIELDS = {  # n name, v vector, f number
    "lo_hz": "f", "load_ohm": "f", "window": "nff", "current": "nvff", "interval": "nfff",
    "step": "nnf", "enable": "ff", "device": "nvvvv", "netlist": "v", "node": "v", "reading": "vvff", "stress": "v",
    "reference": "vff", "resistance": "nvvffv", "state": "nvff",
}


def read_timing(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not text") from None

    timing = Timing(path)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {number}"
        kind, values = words[0].lower(), words[1:]
        if kind not in FIELDS:
            raise MeasureError(f"{where}: unknown entry {words[0]}")
        if len(values) != len(FIELDS[kind]):
            raise MeasureError(f"{where}: {kind} takes {len(FIELDS[kind])} fields, not {len(values)}")
        values = [_field(value, code, where) for value, code in zip(values, FIELDS[kind])]
        _store(timing, kind, values, where)

    if not timing.lo_hz:
        raise MeasureError(f"{path}: no lo_hz line")
    if not timing.load_ohm:
        raise MeasureError(f"{path}: no load_ohm line")
    for kind, table in (("window", timing.windows), ("interval", timing.intervals), ("resistance", timing.resistances)):
        for name, (start, stop, *rest) in table.items():
            table[name] = (*_seconds(start, stop, timing.lo_hz, f"{path}: {kind} {name}"), *rest)
    if timing.reference:
        file, start, stop = timing.reference
        timing.reference = (file, *_seconds(start, stop, timing.lo_hz, f"{path}: reference"))
    for name, (file, start, stop) in timing.states.items():
        timing.states[name] = (file, *_seconds(start, stop, timing.lo_hz, f"{path}: state {name}"))
    return timing


def _seconds(start, stop, lo_hz, where):
    """Windows and intervals are written in LO periods, because ngspice's echo gives six digits only."""
    for bound in (start, stop):
        if abs(bound - round(bound)) > PERIOD_TOLERANCE:
            raise MeasureError(f"{where}: {bound:g} is not a whole number of LO periods")
    return round(start) / lo_hz, round(stop) / lo_hz


def _field(text, code, where):
    if code == "n":
        if not re.fullmatch(r"\w+", text):
            raise MeasureError(f"{where}: {text} is not a plain name")
        return text
    if code == "v":
        return text
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text} is not a finite number")
    return value


def _store(timing, kind, values, where):
    def once(table, name):
        if name in table:
            raise MeasureError(f"{where}: {kind} {name} appears twice")

    if kind in ("lo_hz", "load_ohm"):
        if getattr(timing, kind) is not None:
            raise MeasureError(f"{where}: {kind} appears twice")
        if values[0] <= 0:
            raise MeasureError(f"{where}: {kind} must be positive")
        setattr(timing, kind, values[0])
    elif kind == "window":
        name, start, stop = values[0].lower(), *values[1:]
        once(timing.windows, name)
        timing.windows[name] = _span(start, stop, where)
    elif kind == "current":
        name, vector, sign, volts = values
        if name.lower() not in CURRENT_NAMES:
            raise MeasureError(f"{where}: current {name} is not one of {', '.join(CURRENT_NAMES)}")
        once(timing.currents, name.lower())
        if sign not in (1, -1):
            raise MeasureError(f"{where}: the sign must be 1 or -1")
        if volts <= 0:
            raise MeasureError(f"{where}: the supply voltage must be positive")
        timing.currents[name.lower()] = (vector, sign, volts)
    elif kind == "interval":
        name, start, stop, tx = values[0].lower(), *values[1:]
        once(timing.intervals, name)
        if tx not in (0, 1):
            raise MeasureError(f"{where}: TX must be 0 or 1")
        timing.intervals[name] = (*_span(start, stop, where), int(tx))
    elif kind == "step":
        if values[2] not in (90, -90):
            raise MeasureError(f"{where}: the expected step must be 90 or -90")
        timing.steps.append((values[0].lower(), values[1].lower(), values[2]))
    elif kind == "enable":
        if timing.enable is not None:
            raise MeasureError(f"{where}: enable appears twice")
        timing.enable = _span(*values, where)
    elif kind == "device":
        once(timing.devices, values[0])
        timing.devices[values[0]] = dict(zip("dgsb", (vector.lower() for vector in values[1:])))
    elif kind == "netlist":
        if timing.netlist is not None:
            raise MeasureError(f"{where}: netlist appears twice")
        if not re.fullmatch(r"[\w.-]+", values[0]):
            raise MeasureError(f"{where}: {values[0]} is not a file in the run folder")
        timing.netlist = values[0]
    elif kind == "node":
        if values[0].lower() in timing.nodes:
            raise MeasureError(f"{where}: node {values[0]} appears twice")
        timing.nodes.append(values[0].lower())
    elif kind == "stress":
        _run_file(values[0], where)
        if values[0] in timing.stress_files:
            raise MeasureError(f"{where}: stress {values[0]} appears twice")
        timing.stress_files.append(values[0])
    elif kind == "reference":
        if timing.reference is not None:
            raise MeasureError(f"{where}: reference appears twice")
        timing.reference = (_run_file(values[0], where), *_span(values[1], values[2], where))
    elif kind == "state":
        name, file, start, stop = values[0].lower(), *values[1:]
        once(timing.states, name)
        timing.states[name] = (_run_file(file, where), *_span(start, stop, where))
    elif kind == "reading":
        det, ref, start, stop = values
        timing.readings.append((det, ref, *_span(start, stop, where)))
    elif kind == "resistance":
        name, high, low, start, stop, current = values[0].lower(), *values[1:]
        once(timing.resistances, name)
        timing.resistances[name] = (*_span(start, stop, where), high, low, current)


def _run_file(name, where):
    if not re.fullmatch(r"[\w.-]+\.(dat|raw)", name):
        raise MeasureError(f"{where}: {name} is not a .dat or .raw file in the run folder")
    return name


def _span(start, stop, where):
    if not 0 <= start < stop:
        raise MeasureError(f"{where}: the span {start:g} to {stop:g} is empty or negative")
    return start, stop


# WINDOWED INTEGRALS

def whole_periods(start, stop, hz, what="window"):
    periods = (stop - start) * hz
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE * count:
        raise MeasureError(f"{what} {start:g} to {stop:g} s is {periods:.6f} LO periods, not a whole number "
                           "(to within a millionth)")
    return count


def clip(time, values, start, stop):
    """The samples inside [start, stop], with both ends interpolated onto the bounds."""
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the span {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    first, last = np.searchsorted(time, start, "right"), np.searchsorted(time, stop, "left")
    ends = np.interp([start, stop], time, values)
    return np.r_[start, time[first:last], stop], np.r_[ends[0], values[first:last], ends[1]]


def mean(time, values, start, stop):
    time, values = clip(time, values, start, stop)
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / 2 / (stop - start))


def phasor(time, values, start, stop, hz, check_density=True):
    """Peak phasor of the component at hz, referred to absolute time: v(t) = Re(V exp(j 2 pi hz t)).

    The samples are taken as a piecewise-linear waveform and integrated exactly, so uneven
    time steps and the exact window bounds need no resampling grid.
    """
    time, values = clip(time, values, start, stop)
    if check_density and len(time) - 2 < MIN_SAMPLES_PER_PERIOD * (stop - start) * hz:
        raise MeasureError(f"only {len(time) - 2} samples from {start:g} to {stop:g} s, too few for {hz:g} Hz")

    # Per segment, the integral of a ramp times exp(-j w t) is
    # [exp(-j w t) (j v(t) / w + slope / w^2)] between its ends. Repeated time points carry nothing.
    omega = 2 * math.pi * hz
    width = np.diff(time)
    keep = width > 0
    turn = np.exp(-1j * omega * time)
    slope = np.zeros_like(width)
    slope[keep] = np.diff(values)[keep] / width[keep]
    edge = turn * values
    pieces = 1j / omega * (edge[1:] - edge[:-1]) + slope / omega**2 * (turn[1:] - turn[:-1])
    return complex(2 * np.sum(pieces[keep]) / (stop - start))


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def window_power(time, values, start, stop, hz, load_ohm):
    return abs(phasor(time, values, start, stop, hz)) ** 2 / (2 * load_ohm)


def wrap_degrees(angle):
    """Wrap into (-180, 180]."""
    wrapped = (angle + 180) % 360 - 180
    return 180.0 if wrapped == -180 else wrapped


# ENABLE SETTLING

def settling(time, values, edge, end, lo_hz, load_ohm, final=None):
    """(settle time in s, final power in W) from the EN edge.

    The final power is given (from a run that starts settled), or else taken over the last 16 LO
    periods before end. Settling ends with the last window of 2 LO periods whose power is more than
    1 dB away from it. With a given final power, a run whose last window is still more than 1 dB
    away has not settled, and that is an error rather than a figure.
    """
    period = 1 / lo_hz
    if (end - edge) * lo_hz < 24 * (1 - PERIOD_TOLERANCE):
        raise MeasureError(f"only {(end - edge) * lo_hz:.1f} LO periods follow the EN edge, 24 are needed")
    if final is None:
        final = window_power(time, values, end - 16 * period, end, lo_hz, load_ohm)
    if final <= 0:
        raise MeasureError("no output at the end of the run")

    settled_at = 0.0
    count = int((end - edge) * lo_hz * (1 + PERIOD_TOLERANCE) // 2)
    for index in range(count):
        stop = edge + 2 * (index + 1) * period
        power = window_power(time, values, stop - 2 * period, min(stop, end), lo_hz, load_ohm)
        if not 10**-0.1 <= power / final <= 10**0.1:
            settled_at = stop - edge
    if settled_at >= count * 2 * period:
        raise MeasureError(f"the power is still more than 1 dB from the final {dbm(final):.2f} dBm "
                           f"{(end - edge) * 1e9:.1f} ns after the EN edge")
    return settled_at, final


# DEVICE STRESS

def stress_by_device(waves, devices):
    """{device: (volts, pair, time in s)}, the largest terminal voltage of each device.

    Devices come out in natural order of their names, so that a tie between fingers always goes
    to the same one.
    """
    if not devices:
        raise MeasureError("no device lines, so there is no stress to measure")
    peaks, found = {}, {}
    for name in sorted(devices, key=_natural):
        terminals, worst = devices[name], None
        for pair, first, second in TERMINAL_PAIRS:
            ends = (terminals[first].lower(), terminals[second].lower())
            key = tuple(sorted(ends))
            if key not in peaks:
                peaks[key] = _peak(waves, name, *key)
            volts, index = peaks[key]
            if worst is None or volts > worst[0]:
                worst = (volts, pair, float(waves.time[index]))
        found[name] = worst
    return found


def stress(waves, devices):
    """(volts, device, pair, time in s) of the largest terminal voltage over all devices."""
    worst = (-1.0, None, None, None)
    for name, (volts, pair, time) in stress_by_device(waves, devices).items():
        if volts > worst[0]:
            worst = (volts, name, pair, time)
    return worst


def _peak(waves, device, first, second):
    try:
        voltage = np.abs(waves[first] - waves[second])
    except MeasureError as error:
        raise MeasureError(f"device {device}: {error}") from None
    index = int(np.argmax(voltage))
    return float(voltage[index]), index


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.lower())]

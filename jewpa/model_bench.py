import cmath
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from jewpa import post
from jewpa.measure import MeasureError, clip, mean, phasor, read_timing, read_waves

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"
TRANSMIT_DECK = ROOT / "bench" / "transmit.sp"

DEV_HZ = 190e3
LOAD_OHM = 50.0
QUADRANTS = 4
SET_QUADRANT = 3  # IP sets Y, so the set path runs from LINE_IP through A
NOISE_HIGH_HZ = 100e9
SLEW_LEVELS = (0.3, 0.7)
MIN_COHERENCE = 0.99  # of the edge times over a quadrant window
PULSES = 101  # LO periods of the stage deck, one past the last quadrant window
Y_TOLERANCE = 1e-3  # volts, for the corners of Y's source
PAD_SAMPLES = 4000  # of the model's pad wave over one period
SOURCE_PASSES = 2
SKEW_SPAN = 20e-12  # searched either side of the skew that matches the pad crossings
SKEW_STEP = 0.25e-12
SUPPLY = "i(vmeter_mod)"


class SimulationError(RuntimeError):
    pass


# DECK COMPOSITION

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subcircuits(text):
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def compose(deck, header, netlist, params=None, extra=()):
    """The deck with the corner's header and netlist included, its hierarchy levels inlined, and the
    leaf cells that the netlist defines left out. Extra lines go in before the first .save."""
    deck, netlist = Path(deck), Path(netlist)
    try:
        cells = subcircuits(netlist.read_text())
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{error.filename}: {error.strerror}") from None
    if not lines or not lines[0].strip():
        raise MeasureError(f"{deck}: the first line must be a title")

    body = _inline(lines[1:], deck.parent, cells, [deck.resolve()])
    if params:
        body = set_params(body, params, deck)
    if extra:
        saves = [index for index, line in enumerate(body) if line.strip().lower().startswith(".save")]
        if not saves:
            raise MeasureError(f"{deck}: no .save line to place the extra lines before")
        body[saves[0]:saves[0]] = [*extra, ""]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def _inline(lines, folder, cells, stack):
    found = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            found.append(line)
            continue
        path = (folder / match.group(1)).resolve()
        if path in stack:
            raise MeasureError(f"{stack[-1]}: {path} includes itself")
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"{stack[-1]}: cannot include {match.group(1)} ({error.strerror})") from None
        defined = subcircuits(text)
        if defined and defined <= cells:
            continue
        found += _inline(text.splitlines(), path.parent, cells, [*stack, path])
    return found


def set_params(lines, params, deck="deck"):
    lines = list(lines)
    for name, value in params.items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        places = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(places) != 1:
            raise MeasureError(f"{deck}: {len(places)} .param lines set {name}, exactly one is needed")
        lines[places[0]] = f".param {name}={value:.9g}"
    return lines


# SIMULATION

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.cpu = {}  # deck: seconds

    def run(self, name, deck, params=None, extra=()):
        path = self.folder / f"{name}.sp"
        path.write_text(compose(deck, self.header, self.netlist, params, extra))
        log = self.folder / f"{name}.log"
        before = _children_cpu()
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT)
        self.cpu[name] = _children_cpu() - before
        print(f"{name} deck: {self.cpu[name]:.1f} s of CPU")
        trouble = _trouble(log.read_text(errors="replace"))
        if result.returncode != 0 or trouble:
            reason = trouble or f"ngspice exit status {result.returncode}"
            raise SimulationError(f"{name} deck failed: {reason} (see {log})")


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


TROUBLE = re.compile(r"^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*measure.*failed.*)$",
                     re.IGNORECASE | re.MULTILINE)


def _trouble(text):
    match = TROUBLE.search(text)
    return match.group(1).strip() if match else None


# SETTINGS WRITTEN BY THE DECKS

def read_settings(path):
    """{name: [numbers]}, and the windows as {name: (start, stop)} in LO periods."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    settings, windows = {}, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {number}"
        try:
            numbers = [float(word) for word in words[2 if words[0] == "window" else 1:]]
        except ValueError:
            raise MeasureError(f"{where}: {line.strip()} holds a non-number") from None
        if words[0] == "window":
            if len(numbers) != 2 or not 0 <= numbers[0] < numbers[1]:
                raise MeasureError(f"{where}: a window takes a name, a start and a later stop")
            if words[1] in windows:
                raise MeasureError(f"{where}: window {words[1]} appears twice")
            windows[words[1]] = tuple(numbers)
        else:
            if words[0] in settings:
                raise MeasureError(f"{where}: {words[0]} appears twice")
            settings[words[0]] = numbers
    return settings, windows


def read_columns(path, first=None):
    """{name: column} of a table that wrdata wrote, its first column named first if given."""
    path = Path(path)
    try:
        with path.open() as stream:
            names = [name.lower() for name in stream.readline().split()]
            table = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable numbers ({error})") from None
    if not names or (first and names[0] != first) or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header {' '.join(names) or '(empty)'} is not a table of named columns")
    if table.shape[0] < 1 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} numbers under {len(names)} names")
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: NaN or infinity in the table")
    return {name: table[:, index] for index, name in enumerate(names)}


def setting(settings, name, path):
    if name not in settings or len(settings[name]) != 1 or not math.isfinite(settings[name][0]):
        raise MeasureError(f"{path}: no single number for {name}")
    return settings[name][0]


# EDGES

def crossings(time, values, level, direction):
    """Times at which values pass level upwards (direction 1) or downwards (-1), linearly interpolated."""
    above = values >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def edges(time, values, base, top, start, stop):
    """{1: rising, -1: falling} edges whose mid-swing crossing lies in [start, stop), each an array of
    rows (mid crossing, 10-90 % time, slew from 30 to 70 %).

    An edge must reach 10 % and 90 % of the swing between the mid crossings on either side of its
    own, so a runt or a glitch is an error.
    """
    swing = top - base
    if not swing > 0:
        raise MeasureError(f"no swing: base {base:.4g} V, top {top:.4g} V")
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("the waveform needs matching time and value arrays of two samples or more")
    level = lambda fraction: base + fraction * swing

    middles = {direction: crossings(time, values, level(0.5), direction) for direction in (1, -1)}
    every = np.sort(np.concatenate(list(middles.values())))
    found = {}
    for direction in (1, -1):
        near, far = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
        slow, fast = SLEW_LEVELS if direction > 0 else SLEW_LEVELS[::-1]
        starts, ends = crossings(time, values, level(near), direction), crossings(time, values, level(far), direction)
        slew_starts = crossings(time, values, level(slow), direction)
        slew_ends = crossings(time, values, level(fast), direction)
        rows = []
        for at in middles[direction][(middles[direction] >= start) & (middles[direction] < stop)]:
            place = np.searchsorted(every, at)
            previous = every[place - 1] if place > 0 else -math.inf
            following = every[place + 1] if place + 1 < len(every) else math.inf
            first, last = _last_before(starts, at), _first_after(ends, at)
            slew_first, slew_last = _last_before(slew_starts, at), _first_after(slew_ends, at)
            if None in (first, last) or first <= previous or last >= following:
                raise MeasureError(f"the {_word(direction)} edge at {at * 1e9:.4f} ns does not reach 10 % and 90 % "
                                   "of the swing")
            slew = (SLEW_LEVELS[1] - SLEW_LEVELS[0]) * swing / (slew_last - slew_first)
            rows.append((at, last - first, slew))
        found[direction] = np.array(rows).reshape(-1, 3)
    return found


def _last_before(times, at):
    index = np.searchsorted(times, at, "right") - 1
    return times[index] if index >= 0 else None


def _first_after(times, at):
    index = np.searchsorted(times, at, "left")
    return times[index] if index < len(times) else None


def _word(direction):
    return "rising" if direction > 0 else "falling"


def levels(time, values, start, stop):
    """(base, top) state levels over [start, stop]: the time-weighted medians of the samples below and
    above the middle of the range."""
    time, values = clip(time, values, start, stop)
    weights = np.zeros_like(time)
    steps = np.diff(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    middle = (values.min() + values.max()) / 2
    lower, upper = values < middle, values >= middle
    if not lower.any() or not upper.any():
        raise MeasureError(f"no swing from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    return _weighted_median(values[lower], weights[lower]), _weighted_median(values[upper], weights[upper])


def _weighted_median(values, weights):
    order = np.argsort(values)
    values, total = values[order], np.cumsum(weights[order])
    return float(values[np.searchsorted(total, total[-1] / 2)])


def phase_time(times, reference, period, what="edges"):
    """The mean of times modulo period, measured from reference, in [0, period). The mean is taken on
    the circle, so edges either side of the reference average correctly."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError(f"no {what} to average")
    turns = np.exp(2j * math.pi * (times - reference) / period)
    centre = turns.mean()
    if abs(centre) < MIN_COHERENCE:
        spread = math.sqrt(-2 * math.log(max(abs(centre), 1e-12))) * period / (2 * math.pi)
        raise MeasureError(f"the {what} scatter by {spread * 1e12:.1f} ps rms over the window")
    return (cmath.phase(centre) % (2 * math.pi)) * period / (2 * math.pi) % period


def following_delays(causes, effects):
    """Delays from each cause to the first effect after it. Both are (time, direction) arrays; every
    effect must have the direction of its cause."""
    causes, effects = np.asarray(causes).reshape(-1, 2), np.asarray(effects).reshape(-1, 2)
    if not len(causes):
        raise MeasureError("no edges to take delays from")
    order = np.argsort(effects[:, 0])
    effects = effects[order]
    delays = []
    for at, direction in causes:
        index = np.searchsorted(effects[:, 0], at, "right")
        if index == len(effects):
            raise MeasureError(f"no output edge follows the {_word(direction)} input edge at {at * 1e9:.4f} ns")
        if effects[index, 1] != direction:
            raise MeasureError(f"a {_word(effects[index, 1])} output edge follows the {_word(direction)} input edge "
                               f"at {at * 1e9:.4f} ns, so the output is inverted or more than half a period late")
        delays.append(effects[index, 0] - at)
    return np.array(delays)


def tagged(found):
    """Rows (time, direction) of both kinds of edge from edges()."""
    return np.concatenate([np.column_stack([rows[:, 0], np.full(len(rows), direction)])
                           for direction, rows in found.items()])


# MODULATOR

def modulator_figures(folder):
    """(lo_hz, {quadrant: (rise, fall, rise 10-90, fall 10-90)} of Y, {stage: slew} of the set path). The
    rise and fall are Y's mid-rail crossings within the LO period, from the middle of LO_IP's rising
    source edge."""
    settings, windows = read_settings(folder / "modulator.timing")
    waves = read_waves(folder / "modulator.dat")
    path = folder / "modulator.timing"
    lo_hz, rail, edge = (setting(settings, name, path) for name in ("lo_hz", "rail_volts", "edge_seconds"))
    period, reference = 1 / lo_hz, edge / 2

    quadrants, slews = {}, {}
    for k in range(QUADRANTS):
        if str(k) not in windows:
            raise MeasureError(f"{path}: no window {k}")
        start, stop = (bound * period for bound in windows[str(k)])
        found = edges(waves.time, waves["v(y)"], 0.0, rail, start, stop)
        count = round((stop - start) * lo_hz)
        if len(found[1]) != count or len(found[-1]) != count:
            raise MeasureError(f"quadrant {k}: Y has {len(found[1])} rising and {len(found[-1])} falling edges in "
                               f"{count} LO periods")
        quadrants[k] = (phase_time(found[1][:, 0], reference, period, f"quadrant {k} rising edges of Y"),
                        phase_time(found[-1][:, 0], reference, period, f"quadrant {k} falling edges of Y"),
                        float(found[1][:, 1].mean()), float(found[-1][:, 1].mean()))
        if k == SET_QUADRANT:
            for stage, vector, direction in (("buffer", "v(xmod.line_ip)", -1), ("xor", "v(xmod.a)", 1),
                                             ("latch", "v(y)", 1)):
                rows = edges(waves.time, waves[vector], 0.0, rail, start, stop)[direction]
                if not len(rows):
                    raise MeasureError(f"quadrant {k}: no {_word(direction)} edge of {vector}")
                slews[stage] = float(rows[:, 2].mean())
    return lo_hz, quadrants, slews


# SOURCES FOR THE STAGE DECK

def simplified(time, values, tolerance):
    """The fewest samples, ends kept, whose linear interpolation stays within tolerance of values."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    keep, spans = {0, len(time) - 1}, [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        errors = np.abs(values[inner] - line)
        worst = first + 1 + int(np.argmax(errors))
        if errors[worst - first - 1] > tolerance:
            keep.add(worst)
            spans += [(first, worst), (worst, last)]
    keep = sorted(keep)
    return time[keep], values[keep]


def modulator_drive(folder, end):
    """(time, Y volts) of the modulator run up to end, and the modulator's mean supply current over the
    quadrant windows."""
    path = folder / "modulator.timing"
    settings, windows = read_settings(path)
    waves = read_waves(folder / "modulator.dat")
    period = 1 / setting(settings, "lo_hz", path)
    if waves.time[-1] < end:
        raise MeasureError(f"{folder / 'modulator.dat'} ends at {waves.time[-1] * 1e9:.4f} ns, before "
                           f"{end * 1e9:.4f} ns")
    inside = waves.time <= end

    amps = []
    for k in range(QUADRANTS):
        if str(k) not in windows:
            raise MeasureError(f"{path}: no window {k}")
        amps.append(mean(waves.time, waves[SUPPLY], *(bound * period for bound in windows[str(k)])))
    return waves.time[inside], waves["v(y)"][inside], float(np.mean(amps))


def pwl_source(element, time, values, tolerance):
    """Lines of a PWL source through the corners of values, to tolerance."""
    time, values = simplified(time, values, tolerance)
    # Corner times are rounded to the femtosecond. At full precision ngspice stalled on one corner at tt.
    pairs = [f"{at * 1e12:.3f}p {value:.6g}" for at, value in zip(time, values)]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    lines = [f"{element} PWL({rows[0]}", *(f"+ {row}" for row in rows[1:])]
    lines[-1] += ")"
    return lines


# OUTPUT STAGE

def stage_figures(folder):
    """Per quadrant window (lists in quadrant order): the delays from Y to the drain's and the pad's
    mid-swing crossings and the pad's |V2 / V1|. Over all windows: the drain's 10-90 % times, the cell
    voltage and the source resistances.

    Each resistance is the mean drop over the mean load current in the middle half of every high or
    low part of the drain, so it is taken at the stack's own current and gate drive while switching.
    Read with Y held static instead, it drifted by a fifth over the fourth to the fourteenth period
    as the coupled P gate relaxed, which moved the model's power by up to 0.6 dB.
    """
    path = folder / "stage.timing"
    settings, windows = read_settings(path)
    waves = read_waves(folder / "stage.dat")
    lo_hz, rail = setting(settings, "lo_hz", path), setting(settings, "rail_volts", path)
    period = 1 / lo_hz
    names = [f"quadrant{k}" for k in range(QUADRANTS)]
    for name in names:
        if name not in windows:
            raise MeasureError(f"{path}: no window {name}")
    drain, source_end, amps = waves["v(xcore.drain)"], waves["v(xcore.rso)"], waves["i(vmeter_pad)"]
    drops = {"up": waves["v(vbat)"] - source_end, "down": source_end}

    found = {name: [] for name in ("rise_delay", "fall_delay", "pad_rise_delay", "pad_fall_delay", "pad_harmonic2",
                                   "rise_s", "fall_s", "cell_volts")}
    plateaus = {"up": ([], []), "down": ([], [])}  # drops, currents
    for name in names:
        start, stop = (bound * period for bound in windows[name])
        count = round((stop - start) * lo_hz)
        y_edges = edges(waves.time, waves["v(y)"], 0.0, rail, start, stop)
        if len(y_edges[1]) < count or len(y_edges[-1]) < count:
            raise MeasureError(f"{name}: Y has {len(y_edges[1])} rising and {len(y_edges[-1])} falling edges in "
                               f"{count} LO periods")
        for node, prefix in (("v(xcore.drain)", ""), ("v(pad)", "pad_")):
            base, top = levels(waves.time, waves[node], start, stop)
            # Edges just past the window still answer Y edges inside it.
            found_edges = edges(waves.time, waves[node], base, top, start, stop + period)
            answers = tagged(found_edges)
            for direction, word in ((1, "rise"), (-1, "fall")):
                causes = np.column_stack([y_edges[direction][:, 0], np.full(len(y_edges[direction]), direction)])
                found[f"{prefix}{word}_delay"].append(float(following_delays(causes, answers).mean()))
            if prefix:
                continue
            inside = edges(waves.time, drain, base, top, start, stop)
            found["rise_s"].append(float(inside[1][:, 1].mean()))
            found["fall_s"].append(float(inside[-1][:, 1].mean()))
            crossings_in_order = answers[np.argsort(answers[:, 0])]
            for (begin, direction), (end, _) in zip(crossings_in_order[:-1], crossings_in_order[1:]):
                side = "up" if direction > 0 else "down"
                quarter = (end - begin) / 4
                plateaus[side][0].append(mean(waves.time, drops[side], begin + quarter, end - quarter))
                plateaus[side][1].append(mean(waves.time, amps if side == "up" else -amps, begin + quarter, end - quarter))
        first, second = (phasor(waves.time, waves["v(pad)"], start, stop, harmonic * lo_hz) for harmonic in (1, 2))
        found["pad_harmonic2"].append(abs(second) / abs(first))
        found["cell_volts"].append(mean(waves.time, waves["v(vbat)"], start, stop))

    for name in ("rise_s", "fall_s", "cell_volts"):
        found[name] = float(np.mean(found[name]))
    for side, (volts, currents) in plateaus.items():
        volts, currents = float(np.mean(volts)), float(np.mean(currents))
        if volts <= 0 or currents <= 0:
            raise MeasureError(f"{side} resistance: drop {volts:.4g} V and current {currents:.4g} A while switching, "
                               "but both must be positive")
        found[f"{side}_ohm"], found[f"{side}_amps"] = volts / currents, currents
    return found


# SOURCE TIMING

def model_pad_lags(params, quadrant, count=PAD_SAMPLES):
    """(rise, fall) lags of the model's pad crossings behind its source crossings."""
    from jewpa import model
    period = params.period
    time, volts = model.pad_wave(params, quadrant, count)
    time, volts = np.r_[time, time + period, time + 2 * period], np.tile(volts, 3)
    base, top = levels(time, volts, time[0], time[-1])
    lags = []
    for direction, source in zip((1, -1), params.drain[quadrant]):
        # the nearest crossing, since an edge can reach the pad's mid-level ahead of the source
        found = crossings(time, volts, (base + top) / 2, direction) - source - period
        lags.append(float(found[np.argmin(np.abs(found))]))
    return tuple(lags)


def source_delays(path, lo_hz, quadrants, stage, block, pad):
    """([rise], [fall]) delays from Y to the model's source crossings, one pair a quadrant.

    The model's source is an ideal linear ramp, while the drain's edges are curved and its resistance
    changes through each edge, so the drain's own crossings give the model's H2 to within 3 dB only
    (too high at ss_cold, too low at tt). The mean of each pair puts the model's pad crossings where the
    stage deck has them, averaged over the quadrants, so that the quadrature stays the latch's own. The
    skew between the pair then gives the model the stage deck's pad H2 in that quadrant, taking the
    solution nearest the skew of the pad crossings. Each pass writes a trial parameter file to path.
    """
    from jewpa import model
    rise, fall = list(stage["rise_delay"]), list(stage["fall_delay"])
    for _ in range(SOURCE_PASSES):
        path.write_text("\n".join(parameter_lines(lo_hz, quadrants, {**stage, "rise_delay": rise, "fall_delay": fall},
                                                  block, pad)) + "\n")
        params = model.read_parameters(path)
        for k in range(QUADRANTS):
            lags = model_pad_lags(params, k)
            rise[k], fall[k] = stage["pad_rise_delay"][k] - lags[0], stage["pad_fall_delay"][k] - lags[1]

    centres = np.full(QUADRANTS, (np.mean(rise) + np.mean(fall)) / 2)
    crossing_skews = np.array(fall) - np.array(rise)
    latch = np.array([quadrants[k][:2] for k in range(QUADRANTS)])
    offsets = np.arange(-SKEW_SPAN, SKEW_SPAN + SKEW_STEP / 2, SKEW_STEP)
    ratios = []
    for offset in offsets:
        skews = crossing_skews + offset
        drain = np.column_stack([latch[:, 0] + centres - skews / 2, latch[:, 1] + centres + skews / 2]) % params.period
        phasors = model.quadrant_phasors(dataclasses.replace(params, drain=tuple(map(tuple, drain))))
        ratios.append(np.abs(phasors[:, 1]) / np.abs(phasors[:, 0]))
    ratios = np.array(ratios)  # offset, quadrant

    for k in range(QUADRANTS):
        error = ratios[:, k] - stage["pad_harmonic2"][k]
        changes = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
        if len(changes):
            roots = offsets[changes] - error[changes] * SKEW_STEP / (error[changes + 1] - error[changes])
            skew = crossing_skews[k] + roots[np.argmin(np.abs(roots))]
        else:
            # below the model's least H2, which is then taken
            skew = crossing_skews[k] + offsets[np.argmin(np.abs(error))]
        rise[k], fall[k] = centres[k] - skew / 2, centres[k] + skew / 2
    return rise, fall


# CAPACITANCE

CORE_CAPACITOR = re.compile(r"^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
CORE_MIM = re.compile(r"^\s*(x\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.IGNORECASE)


def core_capacitors(netlist_text):
    """(block lines, pad lines): pa_core's capacitors on RFOUT as deck lines, those to RSO between BLOCK
    and ground and the rest between PAD and ground."""
    match = re.search(r"^\s*\.subckt\s+pa_core\b.*?^\s*\.ends\b", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError("the netlist holds no pa_core")
    lines = re.sub(r"\n\s*\+\s*", " ", match.group(0)).splitlines()[1:-1]
    block, pad = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or "rfout" not in (word.lower() for word in words[1:3]):
            continue
        mim, capacitor = CORE_MIM.match(line), CORE_CAPACITOR.match(line)
        if mim:
            name, first, second, rest = mim.groups()
            element = f"Xcore_{name} {{}} 0 cap_cmim{rest}"
        elif capacitor:
            name, first, second, value = capacitor.groups()
            element = f"Ccore_{name} {{}} 0 {value}"
        else:
            raise MeasureError(f"pa_core: RFOUT meets {words[0]}, which is neither a capacitor nor a MIM unit")
        other = (second if first.lower() == "rfout" else first).lower()
        (block if other == "rso" else pad).append(element.format("BLOCK" if other == "rso" else "PAD"))
    if not block:
        raise MeasureError("pa_core: no capacitor between RFOUT and RSO")
    return block, pad


def capacitance_figures(folder):
    columns = read_columns(folder / "pad.dat", "frequency")
    pad, block = float(columns["pad_farads"][0]), float(columns["block_farads"][0])
    if not (0 < pad < 10e-12 and 0 < block < 1e-9):
        raise MeasureError(f"pad {pad:.4g} F and C_B {block:.4g} F are not plausible capacitances")
    return block, pad


# JITTER

def band_noise(path, low_hz, high_hz):
    """RMS of an output noise density (V/sqrt(Hz) against Hz) over [low_hz, high_hz]."""
    columns = read_columns(path, "frequency")
    hertz, density = columns["frequency"], columns["onoise_spectrum"]
    if hertz[0] > low_hz * (1 + 1e-9) or hertz[-1] < high_hz * (1 - 1e-9):
        raise MeasureError(f"{path}: the spectrum spans {hertz[0]:.4g} to {hertz[-1]:.4g} Hz, not {low_hz:.4g} to "
                           f"{high_hz:.4g} Hz")
    if (hertz <= 0).any() or (density < 0).any():
        raise MeasureError(f"{path}: negative frequency or noise density")
    # The points are spaced evenly in log frequency, so the power is integrated over ln f.
    logs = np.log(hertz)
    power = density**2 * hertz
    logs, power = clip(logs, power, math.log(low_hz), math.log(high_hz))
    return math.sqrt(float(np.sum(np.diff(logs) * (power[1:] + power[:-1]) / 2)))


NOISE_FILES = {"buffer": "noise_buffer.dat", "xor": "noise_xor.dat", "latch": "noise_latch.dat"}


def noise_stages(folder, slews, low_hz, high_hz, rail):
    bias = read_columns(folder / "noise_bias.dat")
    for vector in ("v(line)", "v(xor_out)", "v(y)"):
        volts = float(bias[vector][-1])
        if abs(volts - rail / 2) > 0.02 * rail:
            raise MeasureError(f"{vector} is biased at {volts:.4g} V, not at its switching point {rail / 2:.4g} V")
    stages = {}
    for stage, file in NOISE_FILES.items():
        stages[stage] = (band_noise(folder / file, low_hz, high_hz), slews[stage])
    return stages


# PARAMETERS

def parameter_lines(lo_hz, quadrants, stage, block, pad):
    period = 1 / lo_hz
    lines = [
        f"lo_hz {lo_hz:.9g}",
        f"dev_hz {DEV_HZ:.9g}",
        f"cell_volts {stage['cell_volts']:.9g}",
        f"up_ohm {stage['up_ohm']:.9g}",
        f"down_ohm {stage['down_ohm']:.9g}",
        f"rise_s {stage['rise_s']:.9g}",
        f"fall_s {stage['fall_s']:.9g}",
        f"block_farads {block:.9g}",
        f"pad_farads {pad:.9g}",
        f"load_ohm {LOAD_OHM:.9g}",
    ]
    lines += [f"latch {k} {rise:.9g} {fall:.9g}" for k, (rise, fall, *_) in sorted(quadrants.items())]
    for k, (rise, fall, *_) in sorted(quadrants.items()):
        drain_rise, drain_fall = rise + stage["rise_delay"][k], fall + stage["fall_delay"][k]
        lines.append(f"drain {k} {drain_rise % period:.9g} {drain_fall % period:.9g}")
    return lines


def model_figures(path):
    result = subprocess.run([sys.executable, "-m", "jewpa.model", str(path)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"jewpa.model: {result.stderr.strip() or 'exit status ' + str(result.returncode)}")
    return parse_figures(result.stdout, "jewpa.model")


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: {line.strip()} is not name = number") from None
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# BENCH

def run(folder, header, netlist):
    if not folder or not header or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must all be set")
    folder = Path(folder)
    runner = Runner(folder, header, netlist)

    runner.run("modulator", DECKS / "modulator.sp")
    lo_hz, quadrants, slews = modulator_figures(folder)
    time, volts, amps = modulator_drive(folder, PULSES / lo_hz)
    sources = ["* MODULATOR RUN", *pwl_source("Vy_wave Y 0", time, volts, Y_TOLERANCE), f"Imod VDD 0 DC {amps:.6g}"]
    runner.run("stage", DECKS / "stage.sp", {"pulses": PULSES}, sources)
    stage = stage_figures(folder)

    block_lines, pad_lines = core_capacitors(Path(netlist).read_text())
    runner.run("pad", DECKS / "pad.sp", extra=["* PA_CORE ON RFOUT", *block_lines, *pad_lines])
    block, pad = capacitance_figures(folder)

    drain_delays = (stage["rise_delay"], stage["fall_delay"])
    params = folder / "model.params"
    stage["rise_delay"], stage["fall_delay"] = source_delays(params, lo_hz, quadrants, stage, block, pad)

    runner.run("noise", DECKS / "noise.sp")
    rail = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(rail):
        raise MeasureError("SIGNOFF_VDD is not set")
    # The band starts at half the LO frequency. Each stage is biased at its switching point, where
    # noise below that sees the full DC gain of the stage, which an edge that passes in tens of
    # picoseconds never sees. The latch's two stages would otherwise give 13 mV instead of 1 mV.
    stages = noise_stages(folder, slews, lo_hz / 2, NOISE_HIGH_HZ, rail)

    params.write_text("\n".join(parameter_lines(lo_hz, quadrants, stage, block, pad)) + "\n")

    from jewpa import model
    jitter = model.jitter_estimate(list(stages.values()))
    modelled = model_figures(params)

    runner.run("transmit", TRANSMIT_DECK)
    measured = dict(post.transmit_figures(read_waves(folder / "transmit.dat"), read_timing(folder / "transmit.timing")))

    power, h2 = need(modelled, ("power_dbm", "harmonic2_dbc"), "jewpa.model")
    figures = [("power_error_db", abs(power - measured["power_dbm"]))]
    figures += list(zip(MODEL_NAMES, need(modelled, MODEL_NAMES, "jewpa.model")))
    figures += [
        ("jitter_estimate_fs", jitter * 1e15),
        ("transistor_power_dbm", measured["power_dbm"]),
        ("transistor_harmonic2_dbc", measured["harmonic2_dbc"]),
        ("harmonic2_error_db", h2 - measured["harmonic2_dbc"]),
    ]
    figures += list(zip(RECORD_NAMES, need(modelled, RECORD_NAMES, "jewpa.model")))

    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    notes = [f"{stage} noise {volts * 1e3:.4g} mV rms, slew {slew * 1e-9:.4g} V/ns, {volts / slew * 1e15:.4g} fs"
             for stage, (volts, slew) in stages.items()]
    for k in range(QUADRANTS):
        notes.append(f"quadrant {k}: delays from Y {drain_delays[0][k] * 1e12:.2f} and {drain_delays[1][k] * 1e12:.2f} ps "
                     f"to the drain, {stage['rise_delay'][k] * 1e12:.2f} and {stage['fall_delay'][k] * 1e12:.2f} ps to "
                     f"the model's source, stage deck's pad H2 {20 * math.log10(stage['pad_harmonic2'][k]):.2f} dBc")
    notes.append(f"stage resistances while switching up {stage['up_ohm']:.4g} ohm at {stage['up_amps'] * 1e3:.4g} mA "
                 f"and down {stage['down_ohm']:.4g} ohm at {stage['down_amps'] * 1e3:.4g} mA")
    notes.append(f"CPU {sum(runner.cpu.values()) / 60:.2f} minutes in all")
    return [f"{name} = {value:.6g}" for name, value in figures], notes


MODEL_NAMES = ("image_dbc", "wanted_dbm", "spur3_dbc", "spur5_dbc", "harmonic2_dbc", "harmonic3_dbc")
RECORD_NAMES = ("quadrature_error_deg", "duty_latch_pct", "duty_drain_pct")


def main():
    try:
        lines, notes = run(os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_HEADER"),
                           os.environ.get("SIGNOFF_NETLIST"))
    except (OSError, ValueError, SimulationError, ImportError) as error:
        print(f"jewpa.model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

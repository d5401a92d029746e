import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from jewpa.measure import dbm, wrap_degrees

HARMONICS = (1, 2, 3, 4, 5)
QUADRANTS = (0, 1, 2, 3)
HIGH_ORDER = (0, 1, 2, 3)  # quadrants in time order with TX high
LOW_ORDER = (1, 0, 3, 2)
OFFSETS = np.arange(-1000, 1001)  # deviation lines each side of a carrier harmonic
RAMP_SPAN = 1 / 0.8  # full ramp over its 10-90 % time
FLOOR_DB = -300.0


class ModelError(ValueError):
    pass


# PARAMETER FILE

@dataclasses.dataclass(frozen=True)
class Parameters:
    lo_hz: float
    dev_hz: float
    cell_volts: float
    up_ohm: float
    down_ohm: float
    rise_s: float
    fall_s: float
    block_farads: float
    pad_farads: float
    load_ohm: float
    latch: tuple  # (rise, fall) crossing times in s, one pair a quadrant
    drain: tuple

    @property
    def period(self):
        return 1 / self.lo_hz


SCALARS = {  # name: zero allowed
    "lo_hz": False, "dev_hz": False, "cell_volts": False, "up_ohm": False, "down_ohm": False,
    "rise_s": True, "fall_s": True, "block_farads": False, "pad_farads": True, "load_ohm": False,
}
EDGES = ("latch", "drain")


def read_parameters(path):
    path = Path(path)
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not text") from None

    values, numbers = {}, {}
    for number, line in enumerate(rows, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}, line {number}"
        name = words[0]
        if name in SCALARS:
            if len(words) != 2:
                raise ModelError(f"{where}: {name} takes one value, not {len(words) - 1}")
            key = name
            value = _number(words[1], where)
            if value < 0 or (value == 0 and not SCALARS[name]):
                raise ModelError(f"{where}: {name} must be {'zero or more' if SCALARS[name] else 'positive'}, "
                                 f"not {words[1]}")
        elif name in EDGES:
            if len(words) != 4:
                raise ModelError(f"{where}: {name} takes a quadrant and two times, not {len(words) - 1} values")
            if words[1] not in ("0", "1", "2", "3"):
                raise ModelError(f"{where}: quadrant {words[1]} is not 0, 1, 2 or 3")
            key = (name, int(words[1]))
            value = (_number(words[2], where), _number(words[3], where))
        else:
            raise ModelError(f"{where}: unknown entry {name}")
        if key in values:
            raise ModelError(f"{where}: {_entry(key)} appears twice (first on line {numbers[key]})")
        values[key], numbers[key] = value, number

    missing = [_entry(key) for key in [*SCALARS, *((kind, k) for kind in EDGES for k in QUADRANTS)]
               if key not in values]
    if missing:
        raise ModelError(f"{path}: no line for {', '.join(missing)}")

    period = 1 / values["lo_hz"]
    for key in ((kind, k) for kind in EDGES for k in QUADRANTS):
        for time in values[key]:
            if not 0 <= time < period:
                raise ModelError(f"{path}, line {numbers[key]}: {_entry(key)} time {time:g} s lies outside "
                                 f"one LO period (0 to {period:g} s)")
    if values["dev_hz"] * OFFSETS.max() >= values["lo_hz"]:
        raise ModelError(f"{path}, line {numbers['dev_hz']}: dev_hz must be below lo_hz / {OFFSETS.max()}, "
                         "so that every line of the series lies above zero frequency")

    params = Parameters(**{name: values[name] for name in SCALARS},
                        latch=tuple(values["latch", k] for k in QUADRANTS),
                        drain=tuple(values["drain", k] for k in QUADRANTS))
    for quadrant in QUADRANTS:
        try:
            _segments(params, quadrant)
        except ModelError as error:
            raise ModelError(f"{path}, line {numbers['drain', quadrant]}: {error}") from None
    return params


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text} is not a finite number")
    return value


def _entry(key):
    return key if isinstance(key, str) else f"{key[0]} {key[1]}"


# MATRIX EXPONENTIAL

PADE = (64764752532480000, 32382376266240000, 7771770303897600, 1187353796428800, 129060195264000,
        10559470521600, 670442572800, 33522128640, 1323241920, 40840800, 960960, 16380, 182, 1)
PADE_THETA = 5.371920351148152


def expm(matrix):
    """Padé 13 with scaling and squaring (Higham 2005)."""
    matrix = np.asarray(matrix)
    norm = np.abs(matrix).sum(axis=0).max()
    squarings = max(0, math.ceil(math.log2(norm / PADE_THETA))) if norm > 0 else 0
    scaled = matrix / 2**squarings
    b = PADE
    identity = np.eye(len(matrix))
    second = scaled @ scaled
    fourth = second @ second
    sixth = fourth @ second
    odd = scaled @ (sixth @ (b[13] * sixth + b[11] * fourth + b[9] * second)
                    + b[7] * sixth + b[5] * fourth + b[3] * second + b[1] * identity)
    even = (sixth @ (b[12] * sixth + b[10] * fourth + b[8] * second)
            + b[6] * sixth + b[4] * fourth + b[2] * second + b[0] * identity)
    result = np.linalg.solve(even - odd, even + odd)
    for _ in range(squarings):
        result = result @ result
    return result


# QUADRANT WAVE

def _segments(params, quadrant):
    """(start, duration, source volts at start, source change, ohms) of the pieces of one LO period.

    The period starts where the source leaves 0 V. The source resistance changes where the source
    crosses half the cell, which is the drain crossing time itself.
    """
    period = params.period
    rise, fall = params.drain[quadrant]
    high = (fall - rise) % period
    rise_ramp, fall_ramp = params.rise_s * RAMP_SPAN, params.fall_s * RAMP_SPAN
    edges = (rise_ramp + fall_ramp) / 2
    if min(high, period - high) <= edges:
        raise ModelError(f"drain {quadrant}: the edges of {rise_ramp * 1e12:.1f} and {fall_ramp * 1e12:.1f} ps "
                         f"(0-100 %) do not fit in a high time of {high * 1e12:.1f} ps of {period * 1e12:.1f} ps")

    volts, up, down = params.cell_volts, params.up_ohm, params.down_ohm
    pieces = (
        (rise_ramp / 2, 0.0, volts / 2, down),
        (rise_ramp / 2, volts / 2, volts / 2, up),
        (high - edges, volts, 0.0, up),
        (fall_ramp / 2, volts, -volts / 2, up),
        (fall_ramp / 2, volts / 2, -volts / 2, down),
        (period - high - edges, 0.0, 0.0, down),
    )
    segments, start = [], rise - rise_ramp / 2
    for duration, level, change, ohms in pieces:
        if duration > 0:
            segments.append((start, duration, level, change, ohms))
        start += duration
    return segments


def _state_equations(params, ohms, duration):
    """(M, C) for w' = M w and v(RFOUT) = C w, with w = (states, source volts, source change over the piece)."""
    load, block, pad = params.load_ohm, params.block_farads, params.pad_farads
    ramp = 1 / duration
    if pad > 0:
        # states: C_B voltage, RFOUT voltage
        series, shunt = 1 / (ohms * block), 1 / (ohms * pad)
        matrix = np.array([
            [-series, -series, series, 0],
            [-shunt, -shunt - 1 / (load * pad), shunt, 0],
            [0, 0, 0, ramp],
            [0, 0, 0, 0],
        ])
        return matrix, np.array([0.0, 1.0, 0.0, 0.0])

    # Without pad capacitance RFOUT is a divider of the source less the C_B voltage.
    rate, share = 1 / ((ohms + load) * block), load / (ohms + load)
    matrix = np.array([
        [-rate, rate, 0],
        [0, 0, ramp],
        [0, 0, 0],
    ])
    return matrix, np.array([-share, share, 0.0])


def _steady_state(params, quadrant):
    """[(start, duration, M, C, w at start)] of the periodic steady state."""
    pieces = []
    for start, duration, level, change, ohms in _segments(params, quadrant):
        matrix, output = _state_equations(params, ohms, duration)
        pieces.append((start, duration, matrix, output, expm(matrix * duration), np.array([level, change])))

    count = len(pieces[0][2]) - 2
    transfer, offset = np.eye(count), np.zeros(count)
    for *_, step, source in pieces:
        transfer = step[:count, :count] @ transfer
        offset = step[:count, :count] @ offset + step[:count, count:] @ source
    try:
        states = np.linalg.solve(np.eye(count) - transfer, offset)
    except np.linalg.LinAlgError:
        raise ModelError(f"quadrant {quadrant}: no periodic steady state") from None

    steady = []
    for start, duration, matrix, output, step, source in pieces:
        steady.append((start, duration, matrix, output, np.r_[states, source]))
        states = step[:count, :count] @ states + step[:count, count:] @ source
    return steady


def quadrant_phasors(params):
    """V[k][h - 1], the peak phasor of v(RFOUT) at h lo_hz in quadrant k, referred to absolute time."""
    omega = 2 * math.pi * params.lo_hz
    phasors = np.zeros((len(QUADRANTS), len(HARMONICS)), dtype=complex)
    for quadrant in QUADRANTS:
        for start, duration, matrix, output, state in _steady_state(params, quadrant):
            size = len(matrix)
            for index, harmonic in enumerate(HARMONICS):
                # The integral of exp(N t) w over the piece is the last column of exp([[N, w], [0, 0]] duration).
                augmented = np.zeros((size + 1, size + 1), dtype=complex)
                augmented[:size, :size] = (matrix - 1j * harmonic * omega * np.eye(size)) * duration
                augmented[:size, size] = state * duration
                integral = expm(augmented)[:size, size]
                phasors[quadrant, index] += np.exp(-1j * harmonic * omega * start) * (output @ integral)
    return phasors * 2 / params.period


def pad_wave(params, quadrant, count=1000):
    """(time, volts) of v(RFOUT) in the steady state of one quadrant, over one LO period from t = 0."""
    steady = _steady_state(params, quadrant)
    period = params.period
    origin = steady[0][0]
    offsets = np.array([start - origin for start, *_ in steady])
    times = np.arange(count) * period / count
    volts = np.empty(count)
    for index, time in enumerate(times):
        elapsed = (time - origin) % period
        start, _, matrix, output, state = steady[max(np.searchsorted(offsets, elapsed, "right") - 1, 0)]
        volts[index] = output @ expm(matrix * (elapsed - (start - origin))) @ state
    return times, volts


# DEVIATION PERIOD

def gate_coefficients(offsets=OFFSETS):
    """G[n][m], the Fourier coefficient at m dev_hz of the gate of the quarter period n."""
    offsets = np.asarray(offsets)
    nonzero = np.where(offsets == 0, 1, offsets)
    quarter = np.where(offsets == 0, 0.25, (1 - np.exp(-0.5j * np.pi * offsets)) / (2j * np.pi * nonzero))
    slots = np.arange(4)[:, None]
    return np.exp(-0.5j * np.pi * offsets * slots) * quarter


def lines(phasors, tx_high, offsets=OFFSETS):
    """A[h - 1][m], the peak phasor of the line at h lo_hz + m dev_hz."""
    order = HIGH_ORDER if tx_high else LOW_ORDER
    gates = gate_coefficients(offsets)
    return np.einsum("nh,nm->hm", phasors[list(order)], gates)


def spectrum(params, tx_high=True, harmonic=1):
    """(offsets from harmonic lo_hz in Hz, peak volts at RFOUT) of the lines of one TX state."""
    if harmonic not in HARMONICS:
        raise ModelError(f"harmonic {harmonic} is not one of {HARMONICS}")
    amplitudes = np.abs(lines(quadrant_phasors(params), tx_high)[harmonic - 1])
    return OFFSETS * params.dev_hz, amplitudes


# FIGURES

def _db(ratio):
    """Exact cancellation prints as FLOOR_DB rather than minus infinity."""
    return max(20 * math.log10(ratio), FLOOR_DB) if ratio > 0 else FLOOR_DB


def _duty_pct(edges, period):
    duties = [100 * ((fall - rise) % period) / period for rise, fall in edges]
    return max(duties, key=lambda duty: abs(duty - 50))


def figures(params):
    phasors = quadrant_phasors(params)
    fundamental = np.abs(phasors[:, 0])
    watts = fundamental**2 / (2 * params.load_ohm)

    # wanted, image, spur3 and spur5 of each TX state
    states = ((True, (1, -1, -3, 5)), (False, (-1, 1, 3, -5)))
    heights = [np.abs(lines(phasors, tx_high)[0, np.searchsorted(OFFSETS, offsets)]) for tx_high, offsets in states]
    wanted = min(height[0] for height in heights)

    def worst(position):
        return max(_db(height[position] / height[0]) for height in heights)

    phases = np.degrees(np.angle(phasors[list(HIGH_ORDER), 0]))
    steps = [wrap_degrees(phases[(slot + 1) % 4] - phases[slot]) for slot in range(4)]
    found = [
        ("power_dbm", dbm(watts.min())),
        ("power_mean_dbm", dbm(watts.mean())),
        ("wanted_dbm", dbm(wanted**2 / (2 * params.load_ohm))),
        ("image_dbc", worst(1)),
        ("spur3_dbc", worst(2)),
        ("spur5_dbc", worst(3)),
        ("harmonic2_dbc", max(_db(value) for value in np.abs(phasors[:, 1]) / fundamental)),
        ("harmonic3_dbc", max(_db(value) for value in np.abs(phasors[:, 2]) / fundamental)),
        ("duty_latch_pct", _duty_pct(params.latch, params.period)),
        ("duty_drain_pct", _duty_pct(params.drain, params.period)),
        ("quadrature_error_deg", max(abs(step - 90) for step in steps)),
    ]
    return [(name, float(value)) for name, value in found]


def jitter_estimate(stages):
    """RMS edge jitter in s from (rms noise volts, slew volts per s) of each stage, taken as uncorrelated."""
    stages = list(stages)
    if not stages:
        raise ModelError("no stages for the jitter estimate")
    total = 0.0
    for index, (noise, slew) in enumerate(stages):
        if not (math.isfinite(noise) and math.isfinite(slew)):
            raise ModelError(f"stage {index}: noise {noise} V and slew {slew} V/s must be finite")
        if noise < 0:
            raise ModelError(f"stage {index}: the noise {noise:g} V is negative")
        if slew <= 0:
            raise ModelError(f"stage {index}: the slew {slew:g} V/s must be positive")
        total += (noise / slew) ** 2
    return math.sqrt(total)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewpa.model",
                                     description="Print the model's figures for one parameter file.")
    parser.add_argument("parameters", type=Path)
    args = parser.parse_args(argv)
    try:
        found = figures(read_parameters(args.parameters))
        for name, value in found:
            if not math.isfinite(value):
                raise ModelError(f"{name} came out as {value}")
    except (OSError, ValueError) as error:
        print(f"jewpa.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in found))
    return 0


if __name__ == "__main__":
    sys.exit(main())

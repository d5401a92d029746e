import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from jewpa import netlist, testmode
from jewpa.measure import (CURRENT_NAMES, MeasureError, dbm, mean, phasor, read_timing, read_waves, settling,
                           stress, whole_periods, wrap_degrees)

RFOUT = "v(rfout)"
BENCHES = ("transmit", "function", "enable", "testmode", "stage")
WAVE_FILES = {"enable": "enable.raw"}  # the others are wrdata text, BENCH.dat


# TRANSMIT

def window_phasors(waves, timing):
    """{window: (V1, V2, V3)} of the pad voltage."""
    if not timing.windows:
        raise MeasureError(f"{timing.path}: no window lines")
    rfout, found = waves[RFOUT], {}
    for name, (start, stop) in timing.windows.items():
        whole_periods(start, stop, timing.lo_hz, f"window {name}")
        found[name] = [phasor(waves.time, rfout, start, stop, k * timing.lo_hz) for k in (1, 2, 3)]
        if 0 in map(abs, found[name]):
            raise MeasureError(f"window {name}: a harmonic of {RFOUT} is exactly zero")
    return found


def harmonic_figures(phasors, load_ohm):
    """({window: watts}, figures): the lowest power and the worst harmonics over the windows."""
    watts = {name: abs(first) ** 2 / (2 * load_ohm) for name, (first, _, _) in phasors.items()}
    figures = [
        ("power_dbm", dbm(min(watts.values()))),
        ("harmonic2_dbc", max(20 * math.log10(abs(second) / abs(first)) for first, second, _ in phasors.values())),
        ("harmonic3_dbc", max(20 * math.log10(abs(third) / abs(first)) for first, _, third in phasors.values())),
    ]
    return watts, figures


def transmit_figures(waves, timing, currents_required=True):
    phasors = window_phasors(waves, timing)
    watts, figures = harmonic_figures(phasors, timing.load_ohm)
    powers = {name: dbm(value) for name, value in watts.items()}

    if currents_required:
        figures += supply_figures(waves, timing, watts)

    figures.append(("power_spread_db", max(powers.values()) - min(powers.values())))
    figures += [(f"power_dbm_{name}", value) for name, value in powers.items()]
    figures += [(f"harmonic2_dbc_{name}", 20 * math.log10(abs(second) / abs(first)))
                for name, (first, second, _) in phasors.items()]
    return figures


def need_currents(timing):
    missing = [name for name in CURRENT_NAMES if name not in timing.currents]
    if missing:
        raise MeasureError(f"{timing.path}: no current line for {', '.join(missing)}")


def supply_figures(waves, timing, watts):
    need_currents(timing)
    amps = {}  # window: {supply: mean current}
    for window, (start, stop) in timing.windows.items():
        amps[window] = {}
        for name, (vector, sign, _) in timing.currents.items():
            amps[window][name] = sign * mean(waves.time, waves[vector], start, stop)
            if amps[window][name] <= 0:
                raise MeasureError(f"window {window}: the {name} current {amps[window][name]:.4g} A is not drawn "
                                   f"from the supply; check the sign of {vector}")

    # VDD feeds the buffers, the modulator and the detector, so it stays out of the efficiency.
    volts = {name: timing.currents[name][2] for name in CURRENT_NAMES}
    drawn = {window: volts["vbat"] * amps[window]["vbat"] + volts["vdrv"] * amps[window]["vdrv"] for window in amps}
    figures = [("supply_ma", 1e3 * max(sum(each.values()) for each in amps.values()))]
    figures += [(f"current_{name}_ma", 1e3 * max(each[name] for each in amps.values())) for name in CURRENT_NAMES]
    figures.append(("efficiency_pct", min(100 * watts[window] / drawn[window] for window in amps)))
    return figures


# SUPPLY STATES

def state_figures(waves, timing):
    """Mean current of every rail over each state window, in uA.

    A rail that takes current back (a leaking rail held at 0 V) comes out negative, so no sign is
    refused here. waves is the bench's main run, which most windows use.
    """
    need_currents(timing)
    runs, figures = {waves.path.name: waves}, []
    for state, (file, start, stop) in timing.states.items():
        if file not in runs:
            runs[file] = read_waves(timing.path.parent / file)
        for name in CURRENT_NAMES:
            vector, sign, _ = timing.currents[name]
            amps = sign * mean(runs[file].time, runs[file][vector], start, stop)
            figures.append((f"state_{state}_{name}_ua", 1e6 * amps))
    return figures


# OUTPUT STAGE

def stage_figures(waves, timing):
    """Pad power and harmonics, and each static source resistance: the mean drop from high to low over the mean
    current that flows that way."""
    _, figures = harmonic_figures(window_phasors(waves, timing), timing.load_ohm)
    for name, (start, stop, high, low, current) in timing.resistances.items():
        whole_periods(start, stop, timing.lo_hz, f"resistance {name}")
        volts = mean(waves.time, waves[high] - waves[low], start, stop)
        amps = mean(waves.time, waves[current], start, stop)
        if volts <= 0 or amps <= 0:
            raise MeasureError(f"resistance {name}: drop {volts:.4g} V and current {amps:.4g} A, but both must be "
                               f"positive from {high} to {low}")
        figures.append((f"resistance_{name}_ohm", volts / amps))
    return figures


# FUNCTION

def function_figures(waves, timing):
    if not timing.steps:
        raise MeasureError(f"{timing.path}: no step lines")
    rfout, phases = waves[RFOUT], {}
    for name, (start, stop, _) in timing.intervals.items():
        whole_periods(start, stop, timing.lo_hz, f"interval {name}")
        phases[name] = math.degrees(cmath.phase(phasor(waves.time, rfout, start, stop, timing.lo_hz)))

    steps = {90: [], -90: []}
    errors = []
    for before, after, expected in timing.steps:
        for name in (before, after):
            if name not in phases:
                raise MeasureError(f"{timing.path}: step refers to interval {name}, which is not defined")
        level = timing.intervals[before][2]
        if level == timing.intervals[after][2] and expected != (90 if level else -90):
            raise MeasureError(f"{timing.path}: step {before} to {after} with TX {level} cannot be {expected:+g} deg")
        step = wrap_degrees(phases[after] - phases[before])
        steps[expected].append(step)
        errors.append(abs(wrap_degrees(step - expected)))

    for expected, found in steps.items():
        if not found:
            raise MeasureError(f"{timing.path}: no step expected at {expected:+d} deg")
    return [
        ("step_high_deg", sum(steps[90]) / len(steps[90])),
        ("step_low_deg", sum(steps[-90]) / len(steps[-90])),
        ("step_error_deg", max(errors)),
    ]


# ENABLE AND STRESS

def stress_figures(waves, timing, more=()):
    """The largest stress over the main run and the other runs that the timing file lists.

    The device lines give stress_volts. Where the timing file names the run's netlist, every other
    MOS of it gives rail_stress_volts.
    """
    groups = [("stress", timing.devices)]
    if timing.netlist:
        groups.append(("rail_stress", rail_devices(timing)))
    figures, lines = [], []
    for prefix, devices in groups:
        runs = [waves, *more]
        volts, device, pair, time, run = max((*stress(one, devices), one.path.name) for one in runs)
        figures.append((f"{prefix}_volts", volts))
        lines.append(f"{prefix}_device {device} {pair} at {time * 1e9:.4f} ns in {run}")
    return figures, lines


def rail_devices(timing):
    """{name: {terminal: vector}} of every MOS in the run's netlist that no device line describes.

    A device line describes every finger with its gate and bulk and its drain and source in either
    order. The nets must be those that the deck saved, so that a stale list in the deck fails here.
    """
    deck = timing.path.parent / timing.netlist
    found = netlist.devices(deck)
    if not found:
        raise MeasureError(f"{deck}: no MOS below {netlist.TOP_INSTANCE}, so the rail stress has no devices")
    listed = set(netlist.nodes(found))
    if not timing.nodes:
        raise MeasureError(f"{timing.path}: no node lines, so what the deck saved is unknown")
    unsaved, unknown = sorted(listed - set(timing.nodes)), sorted(set(timing.nodes) - listed)
    if unsaved:
        raise MeasureError(f"{timing.path}: the deck did not save {len(unsaved)} nets of the netlist's MOS "
                           f"({', '.join(unsaved[:6])})")
    if unknown:
        raise MeasureError(f"{timing.path}: the deck saved {len(unknown)} nets that no MOS of the netlist has "
                           f"({', '.join(unknown[:6])})")

    rail, described = {}, set()
    for mos in found:
        names = [name for name, terminals in timing.devices.items() if same_device(terminals, mos.terminals)]
        described.update(names)
        if not names:
            rail[mos.name] = mos.terminals
    stale = [name for name in timing.devices if name not in described]
    if stale:
        raise MeasureError(f"{timing.path}: device lines {', '.join(stale)} describe no MOS of {timing.netlist}")
    if not rail:
        raise MeasureError(f"{timing.path}: the device lines describe every MOS, so there is no rail stress")
    return rail


def same_device(line, terminals):
    return (line["g"] == terminals["g"] and line["b"] == terminals["b"]
            and sorted((line["d"], line["s"])) == sorted((terminals["d"], terminals["s"])))


def enable_figures(waves, timing):
    if timing.enable is None:
        raise MeasureError(f"{timing.path}: no enable line")
    edge, end = timing.enable
    final = None
    if timing.reference:
        file, start, stop = timing.reference
        whole_periods(start, stop, timing.lo_hz, "reference")
        reference = read_waves(timing.path.parent / file)
        final = abs(phasor(reference.time, reference[RFOUT], start, stop, timing.lo_hz)) ** 2 / (2 * timing.load_ohm)
    settle, final = settling(waves.time, waves[RFOUT], edge, end, timing.lo_hz, timing.load_ohm, final)
    more = [read_waves(timing.path.parent / file) for file in timing.stress_files]
    figures, lines = stress_figures(waves, timing, more)
    return [("settle_ns", settle * 1e9), ("final_power_dbm", dbm(final)), *figures], lines


# TEST MODE

def testmode_point(waves, timing):
    """(reading in mV, mean window power in dBm) of one test-mode run; the curve is fitted to these."""
    if len(timing.readings) != 1:
        raise MeasureError(f"{timing.path}: {len(timing.readings)} reading lines, exactly one is needed")
    det, ref, start, stop = timing.readings[0]
    reading = 1e3 * mean(waves.time, waves[det] - waves[ref], start, stop)
    if reading <= 0:
        raise MeasureError(f"the reading {reading:.4g} mV is not positive, so the curve cannot be applied")

    # The power is the mean of the windows, not the lowest, because the reading is a time average.
    watts = [abs(first) ** 2 / (2 * timing.load_ohm) for first, _, _ in window_phasors(waves, timing).values()]
    return reading, dbm(sum(watts) / len(watts))


def testmode_figures(waves, timing, curve_path):
    try:
        curve = testmode.load(curve_path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"test-mode curve {curve_path}: {error}") from None

    reading, power = testmode_point(waves, timing)
    predicted = testmode.predict(curve, reading)
    figures = transmit_figures(waves, timing, currents_required=False)
    figures += [("reading_mv", reading), ("predicted_dbm", predicted), ("error_db", abs(predicted - power))]

    lines = []
    if timing.devices:
        more, lines = stress_figures(waves, timing)
        figures += more
    return figures, lines


# COMMAND LINE

def run(bench, folder, curve_path=testmode.DEFAULT_PATH):
    """The lines to print for one bench run in folder."""
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    timing = read_timing(folder / f"{bench}.timing")
    waves = read_waves(folder / WAVE_FILES.get(bench, f"{bench}.dat"))

    lines = []
    if bench == "transmit":
        figures = transmit_figures(waves, timing)
    elif bench == "function":
        figures = function_figures(waves, timing)
    elif bench == "enable":
        figures, lines = enable_figures(waves, timing)
    elif bench == "testmode":
        figures, lines = testmode_figures(waves, timing, curve_path)
    elif bench == "stage":
        figures = stage_figures(waves, timing)
    else:
        raise MeasureError(f"unknown bench {bench}")
    if timing.states:
        figures += state_figures(waves, timing)

    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return [f"{name} = {value:.6g}" for name, value in figures] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewpa.post",
                                     description="Print the figures of one bench run from its waveforms (BENCH.dat "
                                                 "or BENCH.raw) and BENCH.timing in $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--curve", type=Path, default=testmode.DEFAULT_PATH, help="test-mode curve (testmode only)")
    args = parser.parse_args(argv)
    try:
        lines = run(args.bench, os.environ.get("SIGNOFF_DIR"), args.curve)
    except (OSError, ValueError) as error:
        print(f"jewpa.post {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

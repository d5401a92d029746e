import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import matplotlib.ticker

from jewpa import measure, model, post, testmode

matplotlib.use("Agg")

SIZE_INCHES = (6.4, 4.0)
DPI = 100
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
COLUMNS = ("row", "where", "value", "unit")
TICKS_MV = (10, 20, 30, 40, 60, 80, 100, 150, 200, 300, 400, 600)
FLOOR_DBM = -80.0


class PlotError(ValueError):
    pass


# RUN TABLES

def read_values(path):
    """Rows of a values.csv that signoff sim writes: (row, corner, {name: value}, sample or None, value)."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            table = list(csv.DictReader(stream))
            header = table and list(table[0]) or []
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not set(COLUMNS) <= set(header):
        raise PlotError(f"{path}: the header must hold {', '.join(COLUMNS)}")

    records = []
    for number, line in enumerate(table, 2):
        words = (line["where"] or "").split()
        if not words or words[0] not in CORNERS:
            raise PlotError(f"{path}, line {number}: no corner in '{line['where']}'")
        conditions, sample = {}, None
        rest = iter(words[1:])
        for word in rest:
            if word == "sample":
                sample = _number(next(rest, ""), path, number)
            elif re.fullmatch(r"\w+=\S+", word):
                name, _, value = word.partition("=")
                conditions[name] = _number(value, path, number)
            else:
                raise PlotError(f"{path}, line {number}: '{word}' is neither a condition nor a sample")
        records.append((line["row"], words[0], conditions, sample, _number(line["value"], path, number)))
    return records


def _number(text, path, number):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{path}, line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}, line {number}: '{text}' is not finite")
    return value


def supply_curves(records, row):
    """{temp: ([cell volts], [values])} of one row at tt, sorted by cell voltage."""
    curves = {}
    for name, corner, conditions, sample, value in records:
        if name != row or corner != "tt" or sample is not None:
            continue
        if "temp" not in conditions or "vbat" not in conditions:
            raise PlotError(f"row {row} at tt has no temp and vbat conditions")
        curves.setdefault(conditions["temp"], {})[conditions["vbat"]] = value
    if len(curves) < 2 or any(len(points) < 2 for points in curves.values()):
        raise PlotError(f"row {row} needs two cell voltages at two temperatures at least")
    return {temp: tuple(zip(*sorted(points.items()))) for temp, points in sorted(curves.items())}


def corner_spread(records, nominal_row, sampled_row):
    """{corner: (nominal, [samples])} at every corner."""
    spread = {corner: [None, []] for corner in CORNERS}
    for name, corner, _, sample, value in records:
        if name == nominal_row and sample is None:
            if spread[corner][0] is not None:
                raise PlotError(f"{nominal_row} appears twice at {corner}")
            spread[corner][0] = value
        elif name == sampled_row and sample is not None:
            spread[corner][1].append(value)
    missing = [corner for corner, (nominal, samples) in spread.items() if nominal is None or not samples]
    if missing:
        raise PlotError(f"no {nominal_row} or no {sampled_row} samples at {', '.join(missing)}")
    return {corner: (nominal, samples) for corner, (nominal, samples) in spread.items()}


def enable_trace(folder):
    """(ns from EN, dBm in each window of 2 LO periods, final dBm, settle ns) of an enable run."""
    folder = Path(folder)
    timing = measure.read_timing(folder / "enable.timing")
    waves = measure.read_waves(folder / post.WAVE_FILES["enable"])
    if timing.enable is None:
        raise PlotError(f"{timing.path}: no enable line")
    edge, end = timing.enable
    final = None
    if timing.reference:
        file, start, stop = timing.reference
        reference = measure.read_waves(folder / file)
        final = measure.window_power(reference.time, reference[post.RFOUT], start, stop, timing.lo_hz, timing.load_ohm)
    settle, final = measure.settling(waves.time, waves[post.RFOUT], edge, end, timing.lo_hz, timing.load_ohm, final)

    period = 1 / timing.lo_hz
    times, powers = [], []
    for index in range(int((end - edge) / (2 * period) * (1 + measure.PERIOD_TOLERANCE))):
        stop = edge + 2 * (index + 1) * period
        watts = measure.window_power(waves.time, waves[post.RFOUT], stop - 2 * period, stop, timing.lo_hz,
                                     timing.load_ohm)
        times.append((stop - period - edge) * 1e9)
        powers.append(measure.dbm(max(watts, 1e-10)))
    return times, powers, measure.dbm(final), settle * 1e9


def testmode_points(folder):
    """{run name: (reading in mV, pad dBm)} of every run folder of a testmode sim."""
    runs = sorted(path.parent for path in Path(folder).glob("spec/testmode/*/run.sp"))
    if not runs:
        raise PlotError(f"{folder}: no testmode run folders")
    return {run.name: post.testmode_point(measure.read_waves(run / "testmode.dat"),
                                          measure.read_timing(run / "testmode.timing")) for run in runs}


def model_lines(params_path, span=12):
    """{TX high: (offsets from f_LO in Hz, dBm)} of the model's lines within span deviation steps of f_LO."""
    params = model.read_parameters(params_path)
    found = {}
    for tx_high in (True, False):
        offsets, volts = model.spectrum(params, tx_high)
        near = abs(offsets) <= span * params.dev_hz * (1 + 1e-9)
        watts = volts[near] ** 2 / (2 * params.load_ohm)
        found[tx_high] = (offsets[near], [max(measure.dbm(value), FLOOR_DBM) if value > 0 else FLOOR_DBM
                                          for value in watts])
    return found


# FIGURES

def _figure():
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    return figure, axes


def _save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_power_vs_cell(values_path, output):
    records = read_values(values_path)
    power, efficiency = supply_curves(records, "power"), supply_curves(records, "efficiency")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI)
    for temp, (volts, dbm) in power.items():
        left.plot(volts, dbm, marker="o", label=f"{temp:g} C")
    for temp, (volts, percent) in efficiency.items():
        right.plot(volts, percent, marker="o", label=f"{temp:g} C")
    left.axhline(-4, color="grey", linestyle="--", linewidth=1)
    left.set(xlabel="Cell voltage (V)", ylabel="Pad power (dBm)", title="Output power, tt")
    right.set(xlabel="Cell voltage (V)", ylabel="Efficiency (%)", title="Efficiency, tt")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    right.legend()
    _save(figure, output)


def plot_harmonic2_corners(values_path, output):
    spread = corner_spread(read_values(values_path), "harmonic2", "harmonic2_mismatch")
    figure, axes = _figure()
    for index, (corner, (nominal, samples)) in enumerate(spread.items()):
        axes.vlines(index, min(samples), max(samples), color="tab:blue", linewidth=6, alpha=0.3)
        axes.plot([index] * len(samples), samples, linestyle="none", marker="_", markersize=10, color="tab:blue")
        axes.plot(index, nominal, marker="o", color="tab:red")
    axes.axhline(-25, color="grey", linestyle="--", linewidth=1, label="limit")
    counts = sorted({len(samples) for _, samples in spread.values()})
    axes.plot([], [], marker="o", linestyle="none", color="tab:red", label="nominal")
    axes.plot([], [], marker="_", linestyle="none", color="tab:blue",
              label=f"{'/'.join(map(str, counts))} mismatch samples")
    axes.set_xticks(range(len(spread)), list(spread))
    axes.set(ylabel="H2 (dBc)", title="Second harmonic at the pad, each corner at its own cell voltage")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(loc="lower right")
    _save(figure, output)


def plot_enable_transient(folder, output):
    times, powers, final, settle = enable_trace(folder)
    figure, (start, whole) = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI, width_ratios=(2, 3))
    early = [index for index, time in enumerate(times) if time < 20]
    start.plot([times[k] for k in early], [powers[k] for k in early], marker="o", markersize=3, color="tab:blue")
    start.set_ylim(max(min(powers), final - 30) - 1, final + 3)
    start.set(xlabel="Time from EN (ns)", ylabel="Pad power (dBm)", title="First 20 ns")
    whole.plot(times, powers, color="tab:blue")
    whole.set_ylim(final - 1.5, final + 1.5)
    whole.axvline(300, color="grey", linestyle=":", linewidth=1, label="300 ns")
    whole.set(xlabel="Time from EN (ns)", title="Whole window")
    for axes in (start, whole):
        axes.axhspan(final - 1, final + 1, color="tab:green", alpha=0.2)
        axes.axvline(settle, color="tab:red", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    whole.plot([], [], color="tab:green", alpha=0.4, linewidth=6, label=f"final {final:.2f} dBm, 1 dB")
    whole.plot([], [], color="tab:red", linestyle="--", linewidth=1, label=f"settled at {settle:.1f} ns")
    whole.legend(loc="lower right", fontsize=8)
    figure.suptitle("Pad power in windows of 2 LO periods after EN, tt")
    _save(figure, output)


def plot_testmode_curve(curve_path, folder, output):
    curve = testmode.load(curve_path)
    points = testmode_points(folder)
    readings = [reading for reading, _ in points.values()]
    low, high = min(readings) / 1.2, max(readings) * 1.2
    grid = [low * (high / low) ** (k / 100) for k in range(101)]
    figure, axes = _figure()
    predicted = [testmode.predict(curve, reading) for reading in grid]
    axes.plot(grid, predicted, color="tab:blue", label="fitted curve")
    axes.fill_between(grid, [value - 2 for value in predicted], [value + 2 for value in predicted], color="tab:blue",
                      alpha=0.12, label="2 dB")
    for index, (name, (reading, power)) in enumerate(points.items()):
        axes.plot(reading, power, marker="o", linestyle="none", color="tab:red", label="runs" if index == 0 else None)
        axes.annotate(name, (reading, power), textcoords="offset points", xytext=(5, -10), fontsize=8)
    axes.set_xscale("log")
    axes.set_xticks([tick for tick in TICKS_MV if low <= tick <= high])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set(xlabel="Reading V(TDET) - V(TREF) (mV)", ylabel="Pad power (dBm)",
             title="Test-mode reading against pad power, curve fitted at tt")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower right")
    _save(figure, output)


def plot_model_spectrum(params_path, output):
    found = model_lines(params_path)
    figure, panels = plt.subplots(1, 2, figsize=SIZE_INCHES, dpi=DPI, sharey=True)
    for axes, (tx_high, (offsets, powers)) in zip(panels, found.items()):
        megahertz = offsets / 1e6
        axes.vlines(megahertz, FLOOR_DBM, powers, color="tab:blue", linewidth=1.5)
        axes.plot(megahertz, powers, marker="o", markersize=3, linestyle="none", color="tab:blue")
        axes.set_ylim(FLOOR_DBM, max(powers) + 5)
        axes.set(xlabel="Offset from f_LO (MHz)", title="TX high, f_LO + f" if tx_high else "TX low, f_LO - f")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("Line power at the pad (dBm)")
    figure.suptitle("Model spectrum around f_LO")
    _save(figure, output)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jewpa.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("power", help="power and efficiency against cell voltage")
    command.add_argument("values", type=Path, help="values.csv of the supply sweep")
    command.add_argument("output", type=Path)
    command = commands.add_parser("harmonic2", help="H2 over the corners, nominal and mismatch")
    command.add_argument("values", type=Path, help="values.csv of a transmit sim with samples at every corner")
    command.add_argument("output", type=Path)
    command = commands.add_parser("enable", help="pad power after EN")
    command.add_argument("run", type=Path, help="folder of one enable run")
    command.add_argument("output", type=Path)
    command = commands.add_parser("testmode", help="test-mode curve and corner points")
    command.add_argument("curve", type=Path)
    command.add_argument("runs", type=Path, help="folder of a testmode sim")
    command.add_argument("output", type=Path)
    command = commands.add_parser("model", help="the model's lines around f_LO for both TX states")
    command.add_argument("parameters", type=Path, help="parameter file of the model bench")
    command.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "power":
            plot_power_vs_cell(args.values, args.output)
        elif args.command == "harmonic2":
            plot_harmonic2_corners(args.values, args.output)
        elif args.command == "model":
            plot_model_spectrum(args.parameters, args.output)
        elif args.command == "enable":
            plot_enable_transient(args.run, args.output)
        else:
            plot_testmode_curve(args.curve, args.runs, args.output)
    except (OSError, ValueError) as error:
        print(f"jewpa.plots {args.command}: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

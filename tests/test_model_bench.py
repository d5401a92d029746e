import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import LO_HZ, PERIOD, uneven_times, write_dat
from jewpa import model, model_bench
from jewpa.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
EDGE = 0.1e-9  # LO source edge of the modulator deck


def trapezoids(rises, falls, rise_ramp, fall_ramp, base, top, stop):
    """Corners of trapezoid pulses with linear ramps centred on the given mid-swing times."""
    corners = [(0.0, base)]
    for up, down in zip(rises, falls):
        corners += [(up - rise_ramp / 2, base), (up + rise_ramp / 2, top),
                    (down - fall_ramp / 2, top), (down + fall_ramp / 2, base)]
    corners.append((stop, base))
    return np.array(corners).T


def sampled(stop, *shapes, seed=1):
    """(time, values of each shape) on uneven samples that hold every corner."""
    time = np.unique(np.r_[uneven_times(0, stop, per_period=60, seed=seed), *(times for times, _ in shapes)])
    return time, *(np.interp(time, times, values) for times, values in shapes)


def pulses(rises, falls, rise_ramp, fall_ramp, base, top, stop):
    return sampled(stop, trapezoids(rises, falls, rise_ramp, fall_ramp, base, top, stop))


# CROSSINGS AND EDGES

def test_crossing_of_a_ramp():
    time = np.array([0.0, 0.3e-9, 0.7e-9, 1e-9, 2e-9])
    values = np.array([0.0, 0.36, 0.84, 1.2, 1.2])
    assert model_bench.crossings(time, values, 0.6, 1) == pytest.approx([0.5e-9], abs=1e-18)
    assert len(model_bench.crossings(time, values, 0.6, -1)) == 0
    assert model_bench.crossings(time, 1.2 - values, 0.6, -1) == pytest.approx([0.5e-9], abs=1e-18)


def test_edges_give_mid_crossings_edge_times_and_slews():
    rises = (np.arange(2, 10) + 0.2) * PERIOD
    falls = rises + 0.45 * PERIOD
    time, values = pulses(rises, falls, 100e-12, 50e-12, 0.1, 1.3, 11 * PERIOD)
    found = model_bench.edges(time, values, 0.1, 1.3, 4 * PERIOD, 8 * PERIOD)

    assert found[1][:, 0] == pytest.approx(rises[2:6], abs=1e-16)
    assert found[-1][:, 0] == pytest.approx(falls[2:6], abs=1e-16)
    # A linear ramp spends 0.8 of its length between 10 and 90 %.
    assert found[1][:, 1] == pytest.approx(np.full(4, 80e-12), rel=1e-6)
    assert found[-1][:, 1] == pytest.approx(np.full(4, 40e-12), rel=1e-6)
    assert found[1][:, 2] == pytest.approx(np.full(4, 1.2 / 100e-12), rel=1e-6)
    assert found[-1][:, 2] == pytest.approx(np.full(4, 1.2 / 50e-12), rel=1e-6)


def test_a_runt_is_not_an_edge():
    rises = (np.arange(2, 8) + 0.2) * PERIOD
    falls = rises + 0.45 * PERIOD
    time, values = pulses(rises, falls, 100e-12, 50e-12, 0.0, 1.2, 9 * PERIOD)
    runt = (time > rises[3] - 0.1 * PERIOD) & (time < falls[3] + 0.1 * PERIOD)
    values = np.where(runt, np.minimum(values, 0.8), values)  # passes mid-rail but never 90 %
    with pytest.raises(MeasureError, match="does not reach 10 % and 90 %"):
        model_bench.edges(time, values, 0.0, 1.2, 3 * PERIOD, 7 * PERIOD)


def test_levels_ignore_short_spikes():
    rises = (np.arange(1, 9) + 0.2) * PERIOD
    time, values = pulses(rises, rises + 0.5 * PERIOD, 60e-12, 60e-12, 0.2, 1.3, 10 * PERIOD)
    spike = (time > rises[4] + 30e-12) & (time < rises[4] + 40e-12)
    values = np.where(spike, 1.8, values)
    base, top = model_bench.levels(time, values, 2 * PERIOD, 8 * PERIOD)
    assert base == pytest.approx(0.2, abs=1e-9)
    assert top == pytest.approx(1.3, abs=1e-9)


def test_phase_time_averages_across_the_period_end():
    reference = 50e-12
    offsets = np.array([-3e-12, 3e-12, -1e-12, 1e-12])
    times = reference + (np.arange(4) + 1) * PERIOD - 2e-12 + offsets
    assert model_bench.phase_time(times, reference, PERIOD) == pytest.approx(PERIOD - 2e-12, abs=1e-16)
    times = reference + (np.arange(4) + 1) * PERIOD + 5e-12 + offsets
    assert model_bench.phase_time(times, reference, PERIOD) == pytest.approx(5e-12, abs=1e-16)


def test_phase_time_refuses_scattered_edges():
    times = (np.arange(6) + np.array([0.0, 0.5, 0.0, 0.5, 0.0, 0.5])) * PERIOD
    with pytest.raises(MeasureError, match="scatter"):
        model_bench.phase_time(times, 0.0, PERIOD)
    with pytest.raises(MeasureError, match="no edges"):
        model_bench.phase_time([], 0.0, PERIOD)


def test_following_delays_and_polarity():
    causes = np.array([[1e-9, 1], [1.5e-9, -1], [2e-9, 1]])
    effects = np.array([[1.2e-9, 1], [1.73e-9, -1], [2.2e-9, 1], [0.5e-9, -1]])
    assert model_bench.following_delays(causes, effects) == pytest.approx([0.2e-9, 0.23e-9, 0.2e-9], abs=1e-18)

    inverted = effects * np.array([1, -1])
    with pytest.raises(MeasureError, match="inverted"):
        model_bench.following_delays(causes, inverted)
    with pytest.raises(MeasureError, match="no output edge follows"):
        model_bench.following_delays(causes, effects[:2])


# MODULATOR

LATCH = {0: (0.998, 0.498), 1: (0.75, 0.25), 2: (0.5, 0.002), 3: (0.25, 0.749)}  # rise, fall in LO periods


def write_modulator_case(folder, latch=LATCH, windows=None):
    rises, falls = [], []
    for k, (rise, fall) in latch.items():
        for period in range(6 + 10 * k, 16 + 10 * k):
            rises.append(EDGE / 2 + (period + rise) * PERIOD)
            falls.append(EDGE / 2 + (period + fall + (fall < rise)) * PERIOD)
    rises, falls, stop = np.array(rises), np.array(falls), 47 * PERIOD
    # LINE_IP falls and A rises ahead of Y
    time, y, line, a = sampled(stop, trapezoids(rises, falls, 75e-12, 50e-12, 0.0, 1.2, stop),
                               trapezoids(rises - 0.2 * PERIOD, falls - 0.3 * PERIOD, 60e-12, 60e-12, 0.0, 1.2, stop),
                               trapezoids(rises - 0.1 * PERIOD, falls - 0.1 * PERIOD, 150e-12, 150e-12, 0.0, 1.2, stop))
    amps = 2e-3 + 1e-3 * np.cos(4 * np.pi * LO_HZ * time)
    write_dat(folder / "modulator.dat", {"time": time, "v(y)": y, "v(xmod.line_ip)": 1.2 - line, "v(xmod.a)": a,
                                         "i(vmeter_mod)": amps})
    windows = windows or [f"window {k} {10 + 10 * k} {16 + 10 * k}" for k in range(4)]
    lines = ["lo_hz 915e6", "rail_volts 1.2", f"edge_seconds {EDGE:g}", *windows]
    (folder / "modulator.timing").write_text("\n".join(lines) + "\n")


def test_modulator_edges(tmp_path):
    write_modulator_case(tmp_path)
    lo_hz, quadrants, slews = model_bench.modulator_figures(tmp_path)
    assert lo_hz == LO_HZ
    for k, (rise, fall) in LATCH.items():
        assert quadrants[k][0] == pytest.approx(rise * PERIOD, abs=1e-16)
        assert quadrants[k][1] == pytest.approx(fall * PERIOD, abs=1e-16)
        assert quadrants[k][2] == pytest.approx(60e-12, rel=1e-6)
        assert quadrants[k][3] == pytest.approx(40e-12, rel=1e-6)
        assert 0 <= quadrants[k][0] < PERIOD and 0 <= quadrants[k][1] < PERIOD
    assert slews["buffer"] == pytest.approx(1.2 / 60e-12, rel=1e-6)
    assert slews["xor"] == pytest.approx(1.2 / 150e-12, rel=1e-6)
    assert slews["latch"] == pytest.approx(1.2 / 75e-12, rel=1e-6)


@pytest.mark.parametrize("windows, message", [
    (["window 0 10 16", "window 1 20 26", "window 2 30 36"], "no window 3"),
    (["window 0 10 16", "window 1 20 26", "window 2 30 36", "window 3 34 40"], "6 rising and 7 falling edges"),
    (["window 0 10 16", "window 0 20 26"], "window 0 appears twice"),
    (["window 0 10 x"], "non-number"),
])
def test_modulator_refuses_bad_windows(tmp_path, windows, message):
    write_modulator_case(tmp_path, windows=windows)
    with pytest.raises(MeasureError, match=message):
        model_bench.modulator_figures(tmp_path)


def test_modulator_drive(tmp_path):
    write_modulator_case(tmp_path)
    time, volts, amps = model_bench.modulator_drive(tmp_path, 40.9 * PERIOD)
    assert time[0] == 0 and time[-1] <= 40.9 * PERIOD < time[-1] + PERIOD / 50
    assert volts.min() == pytest.approx(0.0, abs=1e-9) and volts.max() == pytest.approx(1.2, abs=1e-9)
    assert amps == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="ends at"):
        model_bench.modulator_drive(tmp_path, 50 * PERIOD)


def test_modulator_refuses_missing_waveforms(tmp_path):
    write_modulator_case(tmp_path)
    (tmp_path / "modulator.dat").unlink()
    with pytest.raises(MeasureError, match="modulator.dat: No such file"):
        model_bench.modulator_figures(tmp_path)


# OUTPUT STAGE

def write_stage_case(folder, up_ohm=31.0, down_ohm=33.0, delays=(230e-12, 240e-12), pad_delays=(236e-12, 247e-12),
                     invert=False):
    """Y, the drain and the pad over 34 LO periods, with a load current of 2 mA out of the stage while the
    drain is high and 2.5 mA into it while low. The pad's ramps are both 90 ps, so its harmonics have a
    closed form."""
    rises = (np.arange(0, 34) + 0.1) * PERIOD
    falls = rises + 0.5 * PERIOD
    stop = 34 * PERIOD
    drain_rises, drain_falls = rises + delays[0], falls + delays[1]
    if invert:
        drain_rises, drain_falls = falls + delays[1], rises + PERIOD + delays[0]
    time, y, drain, pad = sampled(stop, trapezoids(rises, falls, 70e-12, 50e-12, 0.0, 1.2, stop),
                                  trapezoids(drain_rises, drain_falls, 90e-12, 110e-12, 0.05, 1.4, stop),
                                  trapezoids(rises + pad_delays[0], falls + pad_delays[1], 90e-12, 90e-12, -0.4, 0.4,
                                             stop))
    high = drain > 0.725
    write_dat(folder / "stage.dat", {
        "time": time,
        "v(y)": y,
        "v(xcore.drain)": drain,
        "v(xcore.rso)": np.where(high, 1.49 - up_ohm * 2e-3, down_ohm * 2.5e-3),
        "v(vbat)": np.full_like(time, 1.49),
        "v(pad)": pad,
        "i(vmeter_pad)": np.where(high, 2e-3, -2.5e-3),
    })
    lines = ["lo_hz 915e6", "rail_volts 1.2", *(f"window quadrant{k} {4 + 7 * k} {10 + 7 * k}" for k in range(4))]
    (folder / "stage.timing").write_text("\n".join(lines) + "\n")


def test_stage_figures(tmp_path):
    write_stage_case(tmp_path)
    found = model_bench.stage_figures(tmp_path)
    assert found["up_ohm"] == pytest.approx(31.0, rel=1e-9)
    assert found["down_ohm"] == pytest.approx(33.0, rel=1e-9)
    assert found["cell_volts"] == pytest.approx(1.49, rel=1e-9)
    assert found["rise_s"] == pytest.approx(72e-12, rel=1e-6)
    assert found["fall_s"] == pytest.approx(88e-12, rel=1e-6)
    assert found["rise_delay"] == pytest.approx([230e-12] * 4, abs=1e-16)
    assert found["fall_delay"] == pytest.approx([240e-12] * 4, abs=1e-16)
    assert found["pad_rise_delay"] == pytest.approx([236e-12] * 4, abs=1e-16)
    assert found["pad_fall_delay"] == pytest.approx([247e-12] * 4, abs=1e-16)
    # trapezoid pulses: the lines scale as sin(n pi duty) / n times sinc(n pi ramp / period)
    duty, ramp = 0.5 + 11e-12 / PERIOD, 90e-12 / PERIOD
    sinc = lambda x: math.sin(x) / x
    ratio = abs(math.sin(2 * math.pi * duty)) / (2 * math.sin(math.pi * duty)) * sinc(2 * math.pi * ramp) / sinc(math.pi * ramp)
    assert found["pad_harmonic2"] == pytest.approx([ratio] * 4, rel=1e-6)
    assert found["up_amps"] == pytest.approx(2e-3, rel=1e-9)
    assert found["down_amps"] == pytest.approx(2.5e-3, rel=1e-9)


def test_stage_refuses_an_inverted_drain(tmp_path):
    write_stage_case(tmp_path, invert=True)
    with pytest.raises(MeasureError, match="inverted"):
        model_bench.stage_figures(tmp_path)


def test_stage_refuses_a_negative_resistance(tmp_path):
    write_stage_case(tmp_path, up_ohm=-5.0)
    with pytest.raises(MeasureError, match="up resistance: .* both must be positive"):
        model_bench.stage_figures(tmp_path)


# PARAMETERS

def test_parameter_lines_add_the_stage_delays():
    quadrants = {k: (rise * PERIOD, fall * PERIOD, 60e-12, 40e-12) for k, (rise, fall) in LATCH.items()}
    stage = {"cell_volts": 1.49, "up_ohm": 31.0, "down_ohm": 33.0, "rise_s": 72e-12, "fall_s": 88e-12,
             "rise_delay": [0.1 * PERIOD] * 3 + [0.15 * PERIOD], "fall_delay": [0.2 * PERIOD] * 4}
    lines = model_bench.parameter_lines(LO_HZ, quadrants, stage, 20e-12, 0.47e-12)
    entries = {tuple(line.split()[:2]) if line.split()[0] in ("latch", "drain") else line.split()[0]:
               [float(word) for word in line.split()[1:]] for line in lines}
    assert entries["lo_hz"] == [LO_HZ] and entries["dev_hz"] == [190e3] and entries["load_ohm"] == [50]
    assert entries["block_farads"] == [20e-12] and entries["pad_farads"] == [0.47e-12]
    assert entries[("latch", "0")][1:] == pytest.approx([0.998 * PERIOD, 0.498 * PERIOD], rel=1e-8)
    assert entries[("drain", "0")][1:] == pytest.approx([0.098 * PERIOD, 0.698 * PERIOD], rel=1e-6)
    assert entries[("drain", "2")][1:] == pytest.approx([0.6 * PERIOD, 0.202 * PERIOD], rel=1e-6)
    assert entries[("drain", "3")][1:] == pytest.approx([0.4 * PERIOD, 0.949 * PERIOD], rel=1e-6)
    assert len(lines) == 18


def test_source_delays_give_the_stage_deck_pad_crossings_and_h2(tmp_path):
    quadrants = {k: (rise * PERIOD, fall * PERIOD, 60e-12, 40e-12) for k, (rise, fall) in LATCH.items()}
    stage = {"cell_volts": 1.49, "up_ohm": 31.0, "down_ohm": 36.0, "rise_s": 72e-12, "fall_s": 95e-12,
             "rise_delay": [230e-12, 231.5e-12, 228.5e-12, 230e-12], "fall_delay": [236e-12, 234.5e-12, 237.5e-12, 236e-12]}
    path = tmp_path / "model.params"
    path.write_text("\n".join(model_bench.parameter_lines(LO_HZ, quadrants, stage, 20e-12, 0.47e-12)) + "\n")
    params = model.read_parameters(path)
    lags = [model_bench.model_pad_lags(params, k) for k in range(4)]
    assert all(abs(rise) < 30e-12 and abs(fall) < 30e-12 for rise, fall in lags)
    assert lags[0][0] != pytest.approx(lags[0][1], abs=0.1e-12)
    phasors = model.quadrant_phasors(params)

    # drain delays 2 ps off what the model needs are corrected from the pad delays and the H2, with
    # the same centre in every quadrant
    truth = (list(stage["rise_delay"]), list(stage["fall_delay"]))
    stage.update(pad_rise_delay=[delay + lag for delay, (lag, _) in zip(truth[0], lags)],
                 pad_fall_delay=[delay + lag for delay, (_, lag) in zip(truth[1], lags)],
                 pad_harmonic2=list(np.abs(phasors[:, 1]) / np.abs(phasors[:, 0])),
                 rise_delay=[delay - 2e-12 for delay in truth[0]], fall_delay=[delay + 2e-12 for delay in truth[1]])
    rise, fall = model_bench.source_delays(path, LO_HZ, quadrants, stage, 20e-12, 0.47e-12)
    assert rise == pytest.approx(truth[0], abs=0.02e-12)
    assert fall == pytest.approx(truth[1], abs=0.02e-12)

    # an H2 the model cannot reach gives its least
    stage["pad_harmonic2"][2] = 1e-6
    rise, fall = model_bench.source_delays(path, LO_HZ, quadrants, stage, 20e-12, 0.47e-12)
    least = [(skew, model.quadrant_phasors(dataclasses.replace(params, drain=tuple(
        (quadrants[k][0] + (rise[k] + fall[k]) / 2 - skew / 2, quadrants[k][1] + (rise[k] + fall[k]) / 2 + skew / 2)
        for k in range(4))))[2]) for skew in (fall[2] - rise[2] + offset for offset in (-0.25e-12, 0, 0.25e-12))]
    ratios = [abs(row[1]) / abs(row[0]) for _, row in least]
    assert ratios[1] <= min(ratios[0], ratios[2])


# SOURCES FOR THE STAGE DECK

def test_simplified_keeps_the_corners():
    time = np.linspace(0, 1e-9, 1001)
    values = np.interp(time, [0, 0.3e-9, 0.4e-9, 1e-9], [0, 0, 1.2, 1.2])
    kept_time, kept = model_bench.simplified(time, values, 1e-3)
    assert kept_time == pytest.approx([0, 0.3e-9, 0.4e-9, 1e-9], abs=1e-15)
    smooth = np.sin(2 * np.pi * time / 1e-9)
    kept_time, kept = model_bench.simplified(time, smooth, 1e-3)
    assert 10 < len(kept_time) < 100
    assert np.abs(np.interp(time, kept_time, kept) - smooth).max() <= 1e-3


def test_pwl_source_lines():
    time = np.linspace(0, 2e-9, 2001)
    values = np.interp(time, [0, 0.1e-9, 0.4e-9, 0.5e-9, 1.0e-9, 1.2e-9, 2e-9], [0, 0, 0, 1.2, 1.2, 0, 0])
    lines = model_bench.pwl_source("Vy A 0", time, values, 1e-3)
    assert lines == ["Vy A 0 PWL(0.000p 0 400.000p 0 500.000p 1.2 1000.000p 1.2 1200.000p 0 2000.000p 0)"]
    many = model_bench.pwl_source("Vy A 0", time, np.sin(2 * np.pi * time / 1e-9), 1e-4)
    assert len(many) > 2 and many[-1].endswith(")") and all(line.startswith("+ ") for line in many[1:])


# NOISE

def write_spectrum(path, hertz, density):
    with open(path, "w") as stream:
        stream.write(" frequency        onoise_spectrum \n")
        np.savetxt(stream, np.column_stack([hertz, density]), fmt="% .10e")


def test_band_noise_of_a_flat_density(tmp_path):
    hertz = np.logspace(5, 11, 121)
    write_spectrum(tmp_path / "flat.dat", hertz, np.full_like(hertz, 1e-9))
    assert model_bench.band_noise(tmp_path / "flat.dat", 1e9, 1e10) == pytest.approx(1e-9 * math.sqrt(9e9), rel=1e-3)
    with pytest.raises(MeasureError, match="spans"):
        model_bench.band_noise(tmp_path / "flat.dat", 1e4, 1e10)


def test_band_noise_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency        onoise_spectrum \n 1e5 1e-9\n 1e6 nan\n")
    with pytest.raises(MeasureError, match="NaN"):
        model_bench.band_noise(path, 1e5, 1e6)
    path.write_text(" time        onoise_spectrum \n 1e5 1e-9\n 1e6 1e-9\n")
    with pytest.raises(MeasureError, match="not a table of named columns"):
        model_bench.band_noise(path, 1e5, 1e6)


# DECKS

def test_compose_inlines_levels_and_drops_leaf_cells(tmp_path):
    deck = CASES / "decks" / "bench.sp"
    text = model_bench.compose(deck, "HEADER", CASES / "cells.spice", {"y_rise": 61e-12},
                               extra=["Cextra OUT 0 1f"])
    lines = text.splitlines()
    assert lines[:3] == ["* Case bench", ".include HEADER", f".include {CASES / 'cells.spice'}"]
    assert ".subckt level IN OUT VDD VSS" in lines
    assert not any("leaf.spice" in line or "subckt leaf" in line for line in lines)
    assert ".param y_rise=6.1e-11" in lines
    assert lines.index("Cextra OUT 0 1f") < lines.index(".save v(out)")


def test_compose_refuses_missing_files_and_parameters(tmp_path):
    with pytest.raises(MeasureError, match="0 .param lines set y_fall"):
        model_bench.compose(CASES / "decks" / "bench.sp", "HEADER", CASES / "cells.spice", {"y_fall": 1e-12})
    broken = tmp_path / "broken.sp"
    broken.write_text("* Broken\n.include missing.spice\n")
    with pytest.raises(MeasureError, match="cannot include missing.spice"):
        model_bench.compose(broken, "HEADER", CASES / "cells.spice")


def test_core_capacitors_split_block_and_pad():
    block, pad = model_bench.core_capacitors((CASES / "cells.spice").read_text())
    assert block == ["Xcore_X47 BLOCK 0 cap_cmim l=57.7u w=57.7u", "Xcore_X75 BLOCK 0 cap_cmim l=57.7u w=57.7u",
                     "Ccore_Cw31 BLOCK 0 5.12377e-14"]
    assert pad == ["Ccore_Cw27 PAD 0 1.48932e-14", "Ccore_Cw30 PAD 0 1.63035e-15"]


def test_core_capacitors_refuse_other_devices_on_the_pad():
    text = (CASES / "cells.spice").read_text().replace("Cw27 RFOUT VSS", "Rw27 RFOUT VSS")
    with pytest.raises(MeasureError, match="RFOUT meets Rw27"):
        model_bench.core_capacitors(text)
    with pytest.raises(MeasureError, match="no pa_core"):
        model_bench.core_capacitors(".subckt other A B\n.ends\n")


def test_simulation_trouble_is_found():
    assert model_bench._trouble("Note: fine\nOSDI(debug) n.x1: WARNING: vmax\n") is None
    assert "Timestep too small" in model_bench._trouble("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert model_bench._trouble("Error: measure  buf_trip  (WHEN) : out of interval\n").startswith("Error")


def test_command_fails_without_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "jewpa.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr and not done.stdout

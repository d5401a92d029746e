import cmath
import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jewpa import model
from jewpa.model import (HARMONICS, OFFSETS, ModelError, figures, jitter_estimate, lines, pad_wave, quadrant_phasors,
                         read_parameters, spectrum)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
IDEAL = [0, 90, 180, 270]
SQUARE = dict(rise_s=0.0, fall_s=0.0, block_farads=1e-6, pad_farads=0.0)  # ideal source straight into the load


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def sinc(x):
    return math.sin(math.pi * x) / (math.pi * x)


def case(phases_deg=IDEAL, duty=0.5, **changes):
    """The ideal case with drain edges that give the quadrants these fundamental phases in TX-high order."""
    base = dataclasses.replace(read_parameters(CASES / "ideal.params"), **changes)
    period = base.period
    duties = duty if isinstance(duty, tuple) else (duty,) * 4
    drain = []
    for phase, high in zip(phases_deg, duties):
        rise = (0.47e-9 - phase / 360 * period) % period
        drain.append((rise, (rise + high * period) % period))
    return dataclasses.replace(base, drain=tuple(drain))


def named(params):
    return dict(figures(params))


def line(params, offset, tx_high=True, harmonic=1):
    return lines(quadrant_phasors(params), tx_high)[harmonic - 1, np.searchsorted(OFFSETS, offset)]


# SIDEBANDS AND SPURS

def test_ideal_quadrature_leaves_only_the_staircase():
    found = named(case())
    assert found["image_dbc"] < -100
    assert found["spur3_dbc"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert found["spur5_dbc"] == pytest.approx(20 * math.log10(1 / 5), abs=0.01)
    assert found["quadrature_error_deg"] < 1e-6

    offsets, amplitudes = spectrum(case())
    wanted = amplitudes[offsets == 190e3][0]
    for offset in (-7, -3, 1, 5, 9):
        assert amplitudes[OFFSETS == offset][0] == pytest.approx(wanted / abs(offset), rel=1e-9)
    for offset in (-2, -1, 0, 2, 3, 4):
        assert amplitudes[OFFSETS == offset][0] < 1e-5 * wanted


@pytest.mark.parametrize("error_deg", [3, 10])
def test_quadrature_error_sets_the_image(error_deg):
    found = named(case([0, 90 + error_deg, 180, 270 + error_deg]))
    assert found["image_dbc"] == pytest.approx(20 * math.log10(math.tan(math.radians(error_deg) / 2)), abs=0.05)
    assert found["quadrature_error_deg"] == pytest.approx(error_deg, abs=1e-6)


def test_tx_low_mirrors_the_spectrum():
    params = read_parameters(CASES / "typical.params")
    phasors = quadrant_phasors(params)
    high, low = np.abs(lines(phasors, True)), np.abs(lines(phasors, False))
    np.testing.assert_allclose(low, high[:, ::-1], rtol=1e-9, atol=1e-12 * high.max())

    offsets, amplitudes = spectrum(params, tx_high=False)
    assert amplitudes[offsets == -190e3][0] == pytest.approx(high[0, OFFSETS == 1][0], rel=1e-9)


def test_lines_add_up_to_the_mean_quadrant_power():
    skewed = case([0, 97, 174, 281], duty=(0.46, 0.5, 0.53, 0.5), up_ohm=30, down_ohm=55, rise_s=70e-12)
    for params in (read_parameters(CASES / "typical.params"), skewed, case()):
        phasors = quadrant_phasors(params)
        mean = np.mean(np.abs(phasors[:, 0]) ** 2)
        for tx_high in (True, False):
            total = np.sum(np.abs(lines(phasors, tx_high)[0]) ** 2)
            assert 10 * math.log10(total / mean) == pytest.approx(0, abs=0.01)
        assert named(params)["power_mean_dbm"] == pytest.approx(dbm(mean / (2 * params.load_ohm)), abs=1e-9)


# HARMONICS

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_square_duty_sets_second_harmonic(duty):
    phasors = quadrant_phasors(case(duty=duty, **SQUARE))
    ratio = np.abs(phasors[:, 1]) / np.abs(phasors[:, 0])
    np.testing.assert_allclose(ratio, abs(math.cos(math.pi * duty)), rtol=1e-6)


def test_mirrored_duties_give_the_same_harmonics():
    short = np.abs(quadrant_phasors(case(duty=0.47, **SQUARE)))
    long = np.abs(quadrant_phasors(case(duty=0.53, **SQUARE)))
    np.testing.assert_allclose(short, long, rtol=1e-9)


def test_trapezoid_edges_scale_each_harmonic_by_sinc():
    ramp = 0.25 / 915e6  # 0-100 %
    volts, ohms = 1.5, 40
    changes = dict(SQUARE, rise_s=0.8 * ramp, fall_s=0.8 * ramp, up_ohm=ohms, down_ohm=ohms, cell_volts=volts)
    phasors = np.abs(quadrant_phasors(case(**changes)))
    square = 2 * volts / math.pi * 50 / (ohms + 50)
    np.testing.assert_allclose(phasors[:, 0], square * sinc(0.25), rtol=1e-6)
    np.testing.assert_allclose(phasors[:, 2], square / 3 * abs(sinc(0.75)), rtol=1e-6)


def test_pad_capacitance_is_a_pole_with_the_parallel_resistances():
    square = quadrant_phasors(case(**SQUARE))
    loaded = quadrant_phasors(case(**dict(SQUARE, pad_farads=1e-12)))
    parallel = 40 * 50 / (40 + 50)
    for index, harmonic in enumerate(HARMONICS):
        pole = 1 / (1 + 2j * math.pi * harmonic * 915e6 * 1e-12 * parallel)
        np.testing.assert_allclose(loaded[:, index], square[:, index] * pole, rtol=1e-6, atol=1e-9)


def test_block_capacitance_is_a_high_pass_with_the_series_resistances():
    square = quadrant_phasors(case(**SQUARE))
    coupled = quadrant_phasors(case(**dict(SQUARE, block_farads=3e-12)))
    for index, harmonic in enumerate(HARMONICS):
        def high_pass(farads):
            series = 2j * math.pi * harmonic * 915e6 * farads * (40 + 50)
            return series / (1 + series)

        expected = square[:, index] * high_pass(3e-12) / high_pass(SQUARE["block_farads"])
        np.testing.assert_allclose(coupled[:, index], expected, rtol=1e-9, atol=1e-12)


def test_a_time_shift_turns_every_harmonic_by_its_own_angle():
    params = read_parameters(CASES / "typical.params")
    shift = 0.41e-9
    period = params.period
    moved = dataclasses.replace(params, drain=tuple(((rise + shift) % period, (fall + shift) % period)
                                                    for rise, fall in params.drain))
    turns = np.exp(-2j * math.pi * np.array(HARMONICS) * 915e6 * shift)
    np.testing.assert_allclose(quadrant_phasors(moved), quadrant_phasors(params) * turns, rtol=1e-9, atol=1e-12)


# POWER AND SOURCE RESISTANCE

@pytest.mark.parametrize("ohms", [20, 40])
def test_power_of_an_ideal_square(ohms):
    found = named(case(up_ohm=ohms, down_ohm=ohms, **SQUARE))
    watts = (4 / math.pi * 1.5 / 2 * 50 / (ohms + 50)) ** 2 / 100
    assert found["power_dbm"] == pytest.approx(dbm(watts), abs=1e-4)
    assert found["power_mean_dbm"] == pytest.approx(dbm(watts), abs=1e-4)
    assert found["wanted_dbm"] == pytest.approx(dbm(watts) + 20 * math.log10(2 * math.sqrt(2) / math.pi), abs=1e-4)


def test_a_hard_square_sees_only_the_sum_of_up_and_down():
    even = quadrant_phasors(case(up_ohm=40, down_ohm=40, **SQUARE))
    uneven = quadrant_phasors(case(up_ohm=30, down_ohm=50, **SQUARE))

    # The droop of C_B over a half period, 5 uV here, leaves even harmonics near -137 dBc.
    np.testing.assert_allclose(uneven, even, rtol=0, atol=1e-6 * np.abs(even).max())


def test_swapping_up_and_down_mirrors_the_wave():
    edges = dict(pad_farads=0.35e-12, block_farads=20e-12)
    forward = quadrant_phasors(case(up_ohm=30, down_ohm=50, rise_s=45e-12, fall_s=45e-12, **edges))
    backward = quadrant_phasors(case(up_ohm=50, down_ohm=30, rise_s=45e-12, fall_s=45e-12, **edges))
    np.testing.assert_allclose(np.abs(backward), np.abs(forward), rtol=1e-9)

    # With unequal edges and duty the mirror also swaps the edges and takes the complement of the duty.
    forward = quadrant_phasors(case(duty=0.46, up_ohm=30, down_ohm=50, rise_s=60e-12, fall_s=30e-12, **edges))
    backward = quadrant_phasors(case(duty=0.54, up_ohm=50, down_ohm=30, rise_s=30e-12, fall_s=60e-12, **edges))
    np.testing.assert_allclose(np.abs(backward), np.abs(forward), rtol=1e-9)


def test_unequal_up_and_down_make_even_harmonics_at_half_duty():
    edges = dict(pad_farads=0.35e-12, rise_s=45e-12, fall_s=45e-12)
    balanced = named(case(up_ohm=40, down_ohm=40, **edges))
    unbalanced = named(case(up_ohm=30, down_ohm=50, **edges))
    assert balanced["harmonic2_dbc"] < -150
    assert -60 < unbalanced["harmonic2_dbc"] < -30
    assert unbalanced["duty_drain_pct"] == pytest.approx(50)


@pytest.mark.parametrize("bad", [0, 3])
def test_worst_quadrant_sets_power_and_harmonics(bad):
    duties = [0.5, 0.5, 0.5, 0.5]
    duties[bad], duties[(bad + 2) % 4] = 0.47, 0.515
    params = case(duty=tuple(duties), **SQUARE)
    latch = list(params.drain)
    latch[bad] = (latch[bad][0], (latch[bad][0] + 0.49 * params.period) % params.period)
    latch[(bad + 1) % 4] = (latch[(bad + 1) % 4][0], (latch[(bad + 1) % 4][0] + 0.525 * params.period) % params.period)
    found = named(dataclasses.replace(params, latch=tuple(latch)))

    single = 2 * 1.5 / math.pi * 50 / 90
    assert found["power_dbm"] == pytest.approx(dbm((single * math.sin(0.47 * math.pi)) ** 2 / 100), abs=1e-4)
    assert found["harmonic2_dbc"] == pytest.approx(20 * math.log10(math.cos(0.47 * math.pi)), abs=1e-4)
    assert found["duty_drain_pct"] == pytest.approx(47)
    assert found["duty_latch_pct"] == pytest.approx(52.5)


# STEADY STATE

def test_pad_wave_is_the_series_of_its_phasors():
    params = read_parameters(CASES / "typical.params")
    phasors = quadrant_phasors(params)
    for quadrant in (0, 3):
        time, volts = pad_wave(params, quadrant, count=2000)
        assert abs(volts.mean()) < 1e-6
        for index, harmonic in enumerate(HARMONICS):
            found = 2 * np.mean(volts * np.exp(-2j * math.pi * harmonic * params.lo_hz * time))
            assert abs(found - phasors[quadrant, index]) < 2e-3 * abs(phasors[quadrant, 0])


def test_steady_state_matches_time_stepping():
    params = case(up_ohm=30, down_ohm=55, rise_s=60e-12, fall_s=35e-12, block_farads=2e-12, pad_farads=0.35e-12)
    period, steps = params.period, 2000
    rise, fall = params.drain[0]
    high = (fall - rise) % period
    rise_ramp, fall_ramp = params.rise_s / 0.8, params.fall_s / 0.8

    def source(time):
        since_rise = (time - rise + period / 2) % period - period / 2
        since_fall = (time - fall + period / 2) % period - period / 2
        if abs(since_rise) < rise_ramp / 2:
            return params.cell_volts * (0.5 + since_rise / rise_ramp)
        if abs(since_fall) < fall_ramp / 2:
            return params.cell_volts * (0.5 - since_fall / fall_ramp)
        return params.cell_volts if (time - rise) % period < high else 0.0

    def slope(time, block, pad):
        volts = source(time)
        ohms = params.up_ohm if volts > params.cell_volts / 2 else params.down_ohm
        current = (volts - block - pad) / ohms
        return current / params.block_farads, (current - pad / params.load_ohm) / params.pad_farads

    # RK4 over 40 periods, long against (R + R_L) C_B of 0.2 ns
    block = pad = time = 0.0
    step = period / steps
    last = []
    for index in range(40 * steps):
        k1 = slope(time, block, pad)
        k2 = slope(time + step / 2, block + step / 2 * k1[0], pad + step / 2 * k1[1])
        k3 = slope(time + step / 2, block + step / 2 * k2[0], pad + step / 2 * k2[1])
        k4 = slope(time + step, block + step * k3[0], pad + step * k3[1])
        block += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        pad += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        time += step
        if index >= 39 * steps:
            last.append((time, pad))

    time, volts = np.array(last).T
    phasors = quadrant_phasors(params)[0]
    for index, harmonic in enumerate(HARMONICS):
        found = 2 * np.mean(volts * np.exp(-2j * math.pi * harmonic * params.lo_hz * time))
        assert abs(found - phasors[index]) < 1e-3 * abs(phasors[0])


# JITTER

def test_jitter_estimate_adds_stages_in_quadrature():
    assert jitter_estimate([(1e-3, 1e9), (2e-3, 2.5e9)]) == pytest.approx(math.sqrt(1.64) * 1e-12, rel=1e-12)
    assert jitter_estimate([(0.0, 1e9)]) == 0


@pytest.mark.parametrize("stages, message", [
    ([(1e-3, 1e9), (1e-3, 0.0)], "stage 1: the slew 0 V/s must be positive"),
    ([(1e-3, -2e9)], "must be positive"),
    ([(-1e-3, 1e9)], "negative"),
    ([(math.nan, 1e9)], "finite"),
    ([], "no stages"),
])
def test_jitter_estimate_refuses_bad_stages(stages, message):
    with pytest.raises(ModelError, match=message):
        jitter_estimate(stages)


# PARAMETER FILE

def test_reader_takes_comments_blank_lines_and_every_entry():
    params = read_parameters(CASES / "typical.params")
    assert (params.cell_volts, params.up_ohm, params.down_ohm, params.load_ohm) == (1.49, 38, 39, 50)
    assert params.drain[2] == (1.02645e-9, 4.74221e-10)
    assert params.latch[3] == (5.86224e-10, 4.08689e-11)


def edited(tmp_path, edit):
    lines = (CASES / "ideal.params").read_text().splitlines()
    lines = edit(lines)
    path = tmp_path / "case.params"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def replace(prefix, new):
    return lambda lines: [new if line.startswith(prefix) else line for line in lines]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("pad_farads")], "no line for pad_farads"),
    (lambda lines: [line for line in lines if not line.startswith("drain 2")], "no line for drain 2"),
    (lambda lines: lines + ["up_ohm 40"], "line 19: up_ohm appears twice \\(first on line 4\\)"),
    (lambda lines: lines + ["latch 1 1e-10 6e-10"], "latch 1 appears twice"),
    (replace("cell_volts", "cell_volts 1.5V"), "line 3: 1.5V is not a number"),
    (replace("rise_s", "rise_s nan"), "nan is not a finite number"),
    (replace("latch 3", "latch 4 1e-10 6e-10"), "quadrant 4 is not 0, 1, 2 or 3"),
    (replace("drain 1", "drain 1 1.1e-9 5e-10"), "drain 1 time 1.1e-09 s lies outside one LO period"),
    (replace("drain 1", "drain 1 -1e-12 5e-10"), "lies outside one LO period"),
    (replace("latch 0", "latch 0 3e-10 1.0929e-9"), "latch 0 time 1.0929e-09 s lies outside"),
    (replace("up_ohm", "up_ohm -40"), "up_ohm must be positive"),
    (replace("down_ohm", "down_ohm 0"), "down_ohm must be positive"),
    (replace("pad_farads", "pad_farads -1e-13"), "pad_farads must be zero or more"),
    (replace("block_farads", "block_farads -2e-11"), "block_farads must be positive"),
    (replace("fall_s", "fall_s -1e-12"), "fall_s must be zero or more"),
    (replace("up_ohm", "up_ohm 40 41"), "up_ohm takes one value, not 2"),
    (replace("drain 0", "drain 0 4.7e-10"), "drain takes a quadrant and two times"),
    (lambda lines: lines + ["vbat_volts 1.5"], "unknown entry vbat_volts"),
    (replace("dev_hz", "dev_hz 1e6"), "dev_hz must be below lo_hz"),
    (replace("rise_s", "rise_s 900e-12"), "line 15: drain 0: the edges of 1125.0 and 50.0 ps"),
])
def test_reader_refuses(tmp_path, edit, message):
    path = edited(tmp_path, edit)
    with pytest.raises(ModelError, match=message):
        read_parameters(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError, match="absent.params: No such file"):
        read_parameters(tmp_path / "absent.params")


def test_model_error_is_a_value_error():
    assert issubclass(ModelError, ValueError)


# COMMAND LINE

FIGURES = ["power_dbm", "power_mean_dbm", "wanted_dbm", "image_dbc", "spur3_dbc", "spur5_dbc", "harmonic2_dbc",
           "harmonic3_dbc", "duty_latch_pct", "duty_drain_pct", "quadrature_error_deg"]


def run_model(path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "jewpa.model", str(path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_model_command_prints_figures():
    done = run_model(CASES / "typical.params")
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in pairs] == FIGURES
    found = {name: float(value) for name, value in pairs}
    assert found == pytest.approx(named(read_parameters(CASES / "typical.params")), rel=1e-5)
    assert 4 < found["power_dbm"] < 5


@pytest.mark.parametrize("name, message", [
    ("garbled.params", "garbled.params, line 3: 1.4.9 is not a number"),
    ("absent.params", "absent.params: No such file"),
])
def test_model_command_fails_loudly(name, message):
    done = run_model(CASES / name)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr

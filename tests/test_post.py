import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import LO_HZ, PERIOD, square_wave, uneven_times, write_dat, write_raw, write_timing
from jewpa import post, testmode
from jewpa.measure import MeasureError, read_timing, read_waves

ROOT = Path(__file__).resolve().parents[1]


def figures(lines):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in lines) if value}


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def square_watts(amplitude, duty=0.5):
    return (4 / math.pi * amplitude * math.sin(math.pi * duty)) ** 2 / 100


# TRANSMIT

START_PERIODS = [5 + k * 20 for k in range(4)]
STARTS = [periods * PERIOD for periods in START_PERIODS]
AMPLITUDES = [0.30, 0.375, 0.37, 0.36]
DUTIES = [0.47, 0.5, 0.49, 0.5]
VBAT_MA = [3.9, 4.1, 4.2, 4.4]
VDRV_MA = [1.3, 1.1, 1.2, 1.25]
VDD_MA = [0.3, 0.25, 0.35, 0.45]


def per_window(values):
    return lambda time: values[min(max(int((time - STARTS[0] + 2 * PERIOD) // (20 * PERIOD)), 0), 3)]


def window_line(k, periods=16):
    return f"window q{k + 1} {START_PERIODS[k]} {START_PERIODS[k] + periods}"


def edit(lines, edits):
    for old, new in edits:
        lines = [new if line == old else line for line in lines]
    return lines


def write_transmit_case(folder, order=slice(None)):
    end = STARTS[-1] + 20 * PERIOD
    time, rfout = square_wave(0, end, per_window(AMPLITUDES[order]), duty=per_window(DUTIES[order]))
    ripple = 1 + 0.5 * np.sin(2 * math.pi * LO_HZ * time)
    current = lambda values: 1e-3 * np.array([per_window(values[order])(each) for each in time]) * ripple
    write_dat(folder / "transmit.dat", {
        "time": time,
        "v(rfout)": rfout,
        "i(vmeter_vbat)": -current(VBAT_MA),
        "i(vmeter_vdrv)": current(VDRV_MA),
        "i(vmeter_vdd)": -current(VDD_MA),
    })
    lines = ["lo_hz 915e6", "load_ohm 50"]
    lines += [window_line(k) for k in range(4)]
    lines += ["current vbat i(vmeter_vbat) -1 1.5", "current vdrv i(vmeter_vdrv) 1 1.2", "current vdd i(vmeter_vdd) -1 1.2"]
    write_timing(folder / "transmit.timing", lines)
    return lines


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_transmit_figures(tmp_path, order):
    amplitudes, duties = AMPLITUDES[order], DUTIES[order]
    write_transmit_case(tmp_path, order)
    found = figures(post.run("transmit", tmp_path))

    watts = [square_watts(a, d) for a, d in zip(amplitudes, duties)]
    vbat, vdrv, vdd = VBAT_MA[order], VDRV_MA[order], VDD_MA[order]
    assert found["power_dbm"] == pytest.approx(dbm(min(watts)), abs=0.01)
    assert found["power_spread_db"] == pytest.approx(dbm(max(watts)) - dbm(min(watts)), abs=0.01)
    for k, value in enumerate(watts):
        assert found[f"power_dbm_q{k + 1}"] == pytest.approx(dbm(value), abs=0.01)
    assert found["harmonic2_dbc"] == pytest.approx(20 * math.log10(math.cos(0.47 * math.pi)), abs=0.05)
    for k, duty in enumerate(duties):
        second = abs(math.sin(2 * math.pi * duty)) / (2 * math.sin(math.pi * duty))
        if second > 1e-3:
            assert found[f"harmonic2_dbc_q{k + 1}"] == pytest.approx(20 * math.log10(second), abs=0.05)
        else:
            assert found[f"harmonic2_dbc_q{k + 1}"] < -50
    third = max(abs(math.sin(3 * math.pi * d)) / (3 * math.sin(math.pi * d)) for d in duties)
    assert found["harmonic3_dbc"] == pytest.approx(20 * math.log10(third), abs=0.02)

    assert found["current_vbat_ma"] == pytest.approx(4.4, rel=2e-3)
    assert found["current_vdrv_ma"] == pytest.approx(1.3, rel=2e-3)
    assert found["current_vdd_ma"] == pytest.approx(0.45, rel=2e-3)
    assert found["supply_ma"] == pytest.approx(max(map(sum, zip(vbat, vdrv, vdd))), rel=2e-3)
    efficiency = min(100 * w / (1.5e-3 * b + 1.2e-3 * d) for w, b, d in zip(watts, vbat, vdrv))
    assert found["efficiency_pct"] == pytest.approx(efficiency, rel=2e-3)


def test_transmit_refuses_wrong_sign_and_missing_current(tmp_path):
    lines = write_transmit_case(tmp_path)
    write_timing(tmp_path / "transmit.timing", [line.replace("vbat) -1", "vbat) 1") for line in lines])
    with pytest.raises(MeasureError, match="check the sign of i\\(vmeter_vbat\\)"):
        post.run("transmit", tmp_path)
    write_timing(tmp_path / "transmit.timing", [line for line in lines if "vdd" not in line])
    with pytest.raises(MeasureError, match="no current line for vdd"):
        post.run("transmit", tmp_path)


@pytest.mark.parametrize("edits, message", [
    ([(window_line(1), window_line(1) + " 1")], "takes 3 fields"),
    ([(window_line(1), window_line(1, 15.5))], "not a whole number"),
    ([(window_line(3), window_line(3, 32))], "outside the data"),
    ([(window_line(k), "") for k in range(4)], "no window lines"),
])
def test_transmit_refuses_bad_windows(tmp_path, edits, message):
    lines = write_transmit_case(tmp_path)
    write_timing(tmp_path / "transmit.timing", edit(lines, edits))
    with pytest.raises(MeasureError, match=message):
        post.run("transmit", tmp_path)


# OUTPUT STAGE

HOLD = 40 * PERIOD  # Y stops high here, and low 8 periods later


def write_stage_case(folder, up_ohm=37.0, down_ohm=41.0, lines=None):
    time, rfout = square_wave(0, HOLD, 0.35, duty=0.48)
    hold = np.linspace(HOLD, HOLD + 16 * PERIOD, 400)[1:]
    time = np.r_[time, hold]
    high = time < HOLD + 8 * PERIOD
    held = time >= HOLD
    amps = np.where(held, 2e-3 + 1e-4 * np.exp(-(time - HOLD) / 1e-9), 0)
    rso = np.where(high, 1.2 - up_ohm * amps, down_ohm * amps)
    write_dat(folder / "stage.dat", {
        "time": time,
        "v(rfout)": np.r_[rfout, np.zeros_like(hold)],
        "v(vbat)": np.full_like(time, 1.2),
        "v(xcore.rso)": np.where(held, rso, 0.6),
        "out_amps": np.where(high, amps, -amps),
        "in_amps": np.where(high, -amps, amps),
    })
    lines = lines or ["lo_hz 915e6", "load_ohm 50", "window settled 16 32",
                      "resistance up v(vbat) v(xcore.rso) 44 45 out_amps",
                      "resistance down v(xcore.rso) 0 52 53 in_amps"]
    write_timing(folder / "stage.timing", lines)
    return lines


@pytest.mark.parametrize("up_ohm, down_ohm", [(37.0, 41.0), (41.0, 37.0)])
def test_stage_figures(tmp_path, up_ohm, down_ohm):
    write_stage_case(tmp_path, up_ohm, down_ohm)
    found = figures(post.run("stage", tmp_path))
    assert found["power_dbm"] == pytest.approx(dbm(square_watts(0.35, 0.48)), abs=0.01)
    assert found["harmonic2_dbc"] == pytest.approx(20 * math.log10(math.cos(0.48 * math.pi)), abs=0.05)
    assert found["resistance_up_ohm"] == pytest.approx(up_ohm, rel=1e-3)
    assert found["resistance_down_ohm"] == pytest.approx(down_ohm, rel=1e-3)


@pytest.mark.parametrize("edits, message", [
    ([("resistance down v(xcore.rso) 0 52 53 in_amps", "resistance down v(xcore.rso) 0 52 53 out_amps")],
     "both must be positive"),
    ([("resistance up v(vbat) v(xcore.rso) 44 45 out_amps", "resistance up v(xcore.rso) v(vbat) 44 45 out_amps")],
     "both must be positive"),
    ([("resistance up v(vbat) v(xcore.rso) 44 45 out_amps", "resistance up v(vbat) v(xcore.rso) 44 45.5 out_amps")],
     "not a whole number"),
    ([("resistance up v(vbat) v(xcore.rso) 44 45 out_amps", "resistance up v(vbat) v(xcore.rso) 44 45 i(vmeter_pad)")],
     "no vector i\\(vmeter_pad\\)"),
    ([("resistance up v(vbat) v(xcore.rso) 44 45 out_amps", "resistance up v(vbat) v(xcore.rso) 44 45")],
     "takes 6 fields"),
    ([("resistance down v(xcore.rso) 0 52 53 in_amps", "resistance up v(xcore.rso) 0 52 53 in_amps")],
     "resistance up appears twice"),
    ([("window settled 16 32", "")], "no window lines"),
])
def test_stage_refuses_bad_timing(tmp_path, edits, message):
    lines = write_stage_case(tmp_path)
    write_timing(tmp_path / "stage.timing", edit(lines, edits))
    with pytest.raises(MeasureError, match=message):
        post.run("stage", tmp_path)


def test_stage_command_fails_without_waveforms(tmp_path):
    write_stage_case(tmp_path)
    (tmp_path / "stage.dat").unlink()
    done = run_post(tmp_path, "stage")
    assert done.returncode != 0 and "stage.dat: No such file" in done.stderr


# FUNCTION

INTERVALS = [("h1", 1, 170), ("h2", 1, 258), ("h3", 1, 353), ("l1", 0, 20), ("l2", 0, -66), ("l3", 0, -158)]
SPAN_PERIODS = [(2 + k * 34, 2 + k * 34 + 30) for k in range(len(INTERVALS))]
SPANS = [(start * PERIOD, stop * PERIOD) for start, stop in SPAN_PERIODS]
STEPS = [("l1", "l2"), ("h1", "h2"), ("l2", "l3"), ("h2", "h3")]  # the worst error comes last


def interval_line(k, tx, stretch=0.0):
    start, stop = SPAN_PERIODS[k]
    return f"interval {INTERVALS[k][0]} {start} {stop + stretch} {tx}"


def write_function_case(folder, flip=False, reverse=False):
    time = uneven_times(0, SPANS[-1][1] + 2e-9, per_period=200, seed=3)
    phase = np.zeros_like(time)
    for (start, _), (_, _, degrees) in zip(SPANS, INTERVALS):
        phase[time >= start - 2 * PERIOD] = math.radians(degrees)
    write_dat(folder / "function.dat", {"time": time, "v(rfout)": 0.45 * np.cos(2 * math.pi * LO_HZ * time + phase)})

    levels = {name: tx ^ flip for name, tx, _ in INTERVALS}
    lines = ["lo_hz 915e6", "load_ohm 50"]
    lines += [interval_line(k, levels[name]) for k, (name, _, _) in enumerate(INTERVALS)]
    lines += [f"step {before} {after} {90 if levels[before] else -90}" for before, after in STEPS[::-1 if reverse else 1]]
    write_timing(folder / "function.timing", lines)
    return lines


@pytest.mark.parametrize("reverse", [False, True])
def test_function_steps(tmp_path, reverse):
    write_function_case(tmp_path, reverse=reverse)
    found = figures(post.run("function", tmp_path))
    assert found["step_high_deg"] == pytest.approx((88 + 95) / 2, abs=0.1)
    assert found["step_low_deg"] == pytest.approx((-86 - 92) / 2, abs=0.1)
    assert found["step_error_deg"] == pytest.approx(5, abs=0.1)


def test_function_catches_swapped_sideband(tmp_path):
    write_function_case(tmp_path, flip=True)
    found = figures(post.run("function", tmp_path))
    assert found["step_high_deg"] == pytest.approx(-89, abs=0.1)
    assert found["step_low_deg"] == pytest.approx(91.5, abs=0.1)
    assert found["step_error_deg"] == pytest.approx(180 - 2, abs=0.1)


@pytest.mark.parametrize("edits, message", [
    ([("step h2 h3 90", "step h2 h4 90")], "interval h4, which is not defined"),
    ([("step h2 h3 90", "step h2 h3 -90")], "cannot be -90"),
    ([("step l1 l2 -90", ""), ("step l2 l3 -90", "")], "no step expected at -90"),
    ([(interval_line(0, 1), interval_line(0, 1, stretch=0.3))], "interval h1: .* not a whole number"),
])
def test_function_refuses_bad_timing(tmp_path, edits, message):
    lines = write_function_case(tmp_path)
    write_timing(tmp_path / "function.timing", edit(lines, edits))
    with pytest.raises(MeasureError, match=message):
        post.run("function", tmp_path)


# ENABLE

EDGE = 30.2e-9


def write_enable_case(folder, devices=True, nets=None):
    end = EDGE + 100e-9
    wave = square_wave(0, end, lambda time: 0 if time < EDGE + 40e-9 else 0.375)
    time = np.unique(np.r_[wave[0], 80e-9])
    columns = {
        "time": time,
        "v(rfout)": np.interp(time, *wave),
        "v(xdut.drain)": 0.75 + 0.55 * np.exp(-(((time - 80e-9) / 1e-9) ** 2)),
        "v(xdut.vcasn)": np.full_like(time, 1.1),
    }
    columns.update({name: shape(time) for name, shape in (nets or {}).items()})
    write_raw(folder / "enable.raw", columns)
    lines = ["lo_hz 915e6", "load_ohm 50", f"enable {EDGE!r} {end!r}"]
    if devices:
        lines += ["device xmn1 v(xdut.vcasn) 0 0 0", "device xmn2 v(xdut.drain) v(xdut.vcasn) 0 0"]
    write_timing(folder / "enable.timing", lines)


def test_enable_figures(tmp_path):
    write_enable_case(tmp_path)
    lines = post.run("enable", tmp_path)
    found = figures(lines)
    assert found["settle_ns"] == pytest.approx(math.ceil(40e-9 / (2 * PERIOD)) * 2 * PERIOD * 1e9, rel=1e-5)
    assert found["final_power_dbm"] == pytest.approx(dbm(square_watts(0.375)), abs=0.01)
    assert found["stress_volts"] == pytest.approx(1.3, abs=1e-4)
    assert "rail_stress_volts" not in found
    assert lines[-1] == "stress_device xmn2 vds at 80.0000 ns in enable.raw"


def write_other_run(path, drain_peak, at, nets=None):
    time = np.linspace(0, 40e-9, 4001)
    columns = {"time": time, "v(xdut.drain)": 0.75 + (drain_peak - 0.75) * np.exp(-(((time - at) / 1e-9) ** 2)),
               "v(xdut.vcasn)": np.full_like(time, 1.1), "v(rfout)": np.zeros_like(time)}
    columns.update({name: shape(time) for name, shape in (nets or {}).items()})
    write_raw(path, columns)


@pytest.mark.parametrize("peaks, expected", [((1.45, 1.2), (1.45, "rise_low.raw", "20.0000")),
                                              ((1.2, 1.45), (1.45, "rise_high.raw", "30.0000"))])
def test_enable_stress_over_every_run(tmp_path, peaks, expected):
    write_enable_case(tmp_path)
    write_other_run(tmp_path / "rise_low.raw", peaks[0], 20e-9)
    write_other_run(tmp_path / "rise_high.raw", peaks[1], 30e-9)
    with open(tmp_path / "enable.timing", "a") as stream:
        stream.write("stress rise_low.raw\nstress rise_high.raw\n")
    lines = post.run("enable", tmp_path)
    assert figures(lines)["stress_volts"] == pytest.approx(expected[0], abs=1e-4)
    assert lines[-1] == f"stress_device xmn2 vds at {expected[2]} ns in {expected[1]}"


# RAIL STRESS FROM THE NETLIST
# The run's deck is the netlist case: two inverters under Xdut, six MOS on six nets. In the main
# run, xdut.xfirst.xpull.xm2 (drain on ground, source on xdut.xfirst.xpull.mid) peaks highest,
# at 1.45 V from source to drain at 80 ns, and the device line xm2 describes it with drain and
# source swapped. Of the others, xdut.xsecond.xmp and its neighbours reach 1.2 V from the whole
# run, and 1.3 V gate to drain at 20 ns in rise_low.

NETLIST_CASE = ROOT / "tests" / "cases" / "netlist"
BUMP = lambda at, height, base: (lambda time: base + height * np.exp(-(((time - at) / 1e-9) ** 2)))
CASE_NETS = {
    "v(a)": BUMP(0, 0, 0.5),
    "v(vdd)": BUMP(0, 0, 1.2),
    "v(xdut.mid)": BUMP(0, 0, 1.2),
    "v(xdut.xfirst.xpull.mid)": BUMP(80e-9, 0.7, 0.75),
    "v(xdut.xsecond.xpull.mid)": BUMP(0, 0, 0),
    "v(y)": BUMP(0, 0, 0),
}
CASE_NODES = sorted(CASE_NETS)


def write_netlist_case(folder, rise_low=False, swap_order=False):
    shutil.copy(NETLIST_CASE / "deck.sp", folder / "run.sp")
    shutil.copy(NETLIST_CASE / "cells.spice", folder / "cells.spice")
    if swap_order:
        text = (folder / "run.sp").read_text()
        first = "Xfirst IN MID VDD VSS inverter\n"
        (folder / "run.sp").write_text(text.replace(first, "").replace("XRload", first + "XRload"))
    write_enable_case(folder, devices=False, nets=CASE_NETS)
    lines = ["netlist run.sp", *(f"node {node}" for node in CASE_NODES),
             "device xm2 v(xdut.xfirst.xpull.mid) v(a) 0 0"]
    if rise_low:
        nets = CASE_NETS | {"v(y)": BUMP(20e-9, -0.1, 0), "v(xdut.xfirst.xpull.mid)": BUMP(0, 0, 0.75)}
        write_other_run(folder / "rise_low.raw", 1.0, 20e-9, nets)
        lines.append("stress rise_low.raw")
    with open(folder / "enable.timing", "a") as stream:
        stream.write("".join(line + "\n" for line in lines))


@pytest.mark.parametrize("swap_order", [False, True])
def test_rail_stress_over_every_other_mos(tmp_path, swap_order):
    write_netlist_case(tmp_path, swap_order=swap_order)
    lines = post.run("enable", tmp_path)
    found = figures(lines)
    assert found["stress_volts"] == pytest.approx(1.45, abs=1e-4)
    assert found["rail_stress_volts"] == pytest.approx(1.2, abs=1e-4)
    assert lines[-2] == "stress_device xm2 vds at 80.0000 ns in enable.raw"
    assert lines[-1].startswith("rail_stress_device xdut.xsecond.xmp vgd at ")


def test_rail_stress_over_every_run(tmp_path):
    write_netlist_case(tmp_path, rise_low=True)
    lines = post.run("enable", tmp_path)
    assert figures(lines)["rail_stress_volts"] == pytest.approx(1.3, abs=1e-4)
    assert lines[-1] == "rail_stress_device xdut.xsecond.xmp vgd at 20.0000 ns in rise_low.raw"


def test_rail_devices_leave_out_every_described_finger(tmp_path):
    write_netlist_case(tmp_path)
    with open(tmp_path / "enable.timing", "a") as stream:
        stream.write("device xinv v(xdut.mid) v(a) v(vdd) v(vdd)\n")
    rail = post.rail_devices(read_timing(tmp_path / "enable.timing"))
    assert sorted(rail) == ["xdut.xfirst.xpull.xm1", "xdut.xsecond.xmp", "xdut.xsecond.xpull.xm1",
                            "xdut.xsecond.xpull.xm2"]
    assert rail["xdut.xsecond.xpull.xm2"] == {"d": "0", "g": "v(xdut.mid)", "s": "v(xdut.xsecond.xpull.mid)", "b": "0"}


def drop_node_line(folder, node="v(y)"):
    path = folder / "enable.timing"
    path.write_text(path.read_text().replace(f"node {node}\n", ""))


def append_line(line):
    def edit(folder):
        with open(folder / "enable.timing", "a") as stream:
            stream.write(line + "\n")
    return edit


def drop_net_from_rise_low(folder):
    columns = {name: shape for name, shape in CASE_NETS.items() if name != "v(xdut.xsecond.xpull.mid)"}
    write_other_run(folder / "rise_low.raw", 1.0, 20e-9, columns)


def no_mos_in_deck(folder):
    path = folder / "run.sp"
    path.write_text(path.read_text().replace("Xdut A Y VDD 0 pair", "Xdut A Y VDD 0 bare\n.subckt bare A Y VDD VSS\n"
                                                                     "R1 A Y 1k\n.ends bare"))


@pytest.mark.parametrize("damage, message", [
    (drop_node_line, "the deck did not save 1 nets of the netlist's MOS \\(v\\(y\\)\\)"),
    (append_line("node v(xdut.extra)"), "the deck saved 1 nets that no MOS of the netlist has \\(v\\(xdut.extra\\)\\)"),
    (lambda folder: [drop_node_line(folder, node) for node in CASE_NODES], "no node lines"),
    (append_line("device xgone v(a) v(y) 0 0"), "device lines xgone describe no MOS of run.sp"),
    (drop_net_from_rise_low, "device xdut.xsecond.xpull.xm1: .*rise_low.raw: no vector v\\(xdut.xsecond.xpull.mid\\)"),
    (no_mos_in_deck, "run.sp: no MOS below xdut"),
    (lambda folder: (folder / "cells.spice").unlink(), "cells.spice: No such file"),
])
def test_rail_stress_refuses(tmp_path, damage, message):
    write_netlist_case(tmp_path, rise_low=True)
    damage(tmp_path)
    with pytest.raises(ValueError, match=message):
        post.run("enable", tmp_path)


def write_reference(path, amplitude):
    time, rfout = square_wave(0, 30e-9, amplitude)
    write_raw(path, {"time": time, "v(rfout)": rfout})


def test_enable_settles_to_the_reference_run(tmp_path):
    write_enable_case(tmp_path)
    write_reference(tmp_path / "reference.raw", 0.36)
    with open(tmp_path / "enable.timing", "a") as stream:
        stream.write("reference reference.raw 8 24\n")
    found = figures(post.run("enable", tmp_path))
    assert found["final_power_dbm"] == pytest.approx(dbm(square_watts(0.36)), abs=0.01)
    assert found["settle_ns"] == pytest.approx(math.ceil(40e-9 / (2 * PERIOD)) * 2 * PERIOD * 1e9, rel=1e-5)


def test_enable_refuses_an_unsettled_run(tmp_path):
    write_enable_case(tmp_path)
    write_reference(tmp_path / "reference.raw", 0.30)
    with open(tmp_path / "enable.timing", "a") as stream:
        stream.write("reference reference.raw 8 24\n")
    with pytest.raises(MeasureError, match="still more than 1 dB"):
        post.run("enable", tmp_path)


@pytest.mark.parametrize("line, message", [("stress rise_low.raw", "No such file"),
                                           ("stress rise_low.txt", "not a .dat or .raw file"),
                                           ("reference reference.raw 8 24", "No such file"),
                                           ("reference reference.raw 8 24.5", "not a whole number")])
def test_enable_refuses_missing_runs(tmp_path, line, message):
    write_enable_case(tmp_path)
    with open(tmp_path / "enable.timing", "a") as stream:
        stream.write(line + "\n")
    with pytest.raises(MeasureError, match=message):
        post.run("enable", tmp_path)


def test_enable_needs_devices(tmp_path):
    write_enable_case(tmp_path, devices=False)
    with pytest.raises(MeasureError, match="no device lines"):
        post.run("enable", tmp_path)


# SUPPLY STATES

# Mean current of each rail in uA. VBAT is written with the source's sign (negative when drawn), and
# VDRV takes current back in sleep.
STATE_UA = {"sleep": (1.1, -0.004, 0.02), "idle": (1.3, 0.05, 6.5), "transmit": (4460.0, 1910.0, 1860.0)}
STATE_LINES = ["current vbat i(vmeter_vbat) -1 1.5", "current vdrv i(vmeter_vdrv) 1 1.2",
               "current vdd i(vmeter_vdd) 1 1.2", "state sleep enable.raw 0 4", "state idle idle.dat 2 8",
               "state transmit enable.raw 80 112"]


def supply_columns(time, levels):
    """Currents that step at 20 ns with LO ripple; levels maps a state to the currents on either side."""
    ripple = 1 + 0.5 * np.sin(2 * math.pi * LO_HZ * time)
    later = time >= 20e-9
    columns = {}
    for index, (name, sign) in enumerate((("vbat", -1), ("vdrv", 1), ("vdd", 1))):
        before, after = (STATE_UA[state][index] for state in levels)
        columns[f"i(vmeter_{name})"] = sign * 1e-6 * np.where(later, after, before) * ripple
    return columns


def write_state_case(folder, lines=STATE_LINES):
    write_enable_case(folder)
    waves = read_waves(folder / "enable.raw")
    columns = {name: waves[name] for name in waves.names}
    write_raw(folder / "enable.raw", columns | supply_columns(waves.time, ("sleep", "transmit")))
    time = np.linspace(0, 10 * PERIOD, 2001)
    write_dat(folder / "idle.dat", {"time": time, "v(rfout)": np.zeros_like(time)} | supply_columns(time, ("idle", "idle")))
    with open(folder / "enable.timing", "a") as stream:
        stream.write("".join(line + "\n" for line in lines))


def test_state_currents(tmp_path):
    write_state_case(tmp_path)
    found = figures(post.run("enable", tmp_path))
    for state, currents in STATE_UA.items():
        for name, value in zip(("vbat", "vdrv", "vdd"), currents):
            assert found[f"state_{state}_{name}_ua"] == pytest.approx(value, rel=1e-3, abs=1e-6)
    assert found["settle_ns"] > 0


def test_state_current_follows_the_sign_line(tmp_path):
    write_state_case(tmp_path, [line.replace("vbat) -1", "vbat) 1") for line in STATE_LINES])
    found = figures(post.run("enable", tmp_path))
    assert found["state_sleep_vbat_ua"] == pytest.approx(-1.1, rel=1e-3)
    assert found["state_transmit_vbat_ua"] == pytest.approx(-4460, rel=1e-3)


@pytest.mark.parametrize("edits, message", [
    ([("state idle idle.dat 2 8", "state idle idle.dat 2")], "state takes 4 fields, not 3"),
    ([("state idle idle.dat 2 8", "state idle idle.dat 2 8.5")], "state idle: 8.5 is not a whole number"),
    ([("state idle idle.dat 2 8", "state idle idle.dat 8 2")], "empty or negative"),
    ([("state idle idle.dat 2 8", "state idle idle.csv 2 8")], "not a .dat or .raw file"),
    ([("state idle idle.dat 2 8", "state idle missing.dat 2 8")], "missing.dat: No such file"),
    ([("state idle idle.dat 2 8", "state idle idle.dat 2 12")], "outside the data"),
    ([("state idle idle.dat 2 8", "state sleep idle.dat 2 8")], "state sleep appears twice"),
    ([("state idle idle.dat 2 8", "state idle-1 idle.dat 2 8")], "not a plain name"),
    ([("current vdd i(vmeter_vdd) 1 1.2", "")], "no current line for vdd"),
    ([("current vdd i(vmeter_vdd) 1 1.2", "current vdd i(vmeter_vcc) 1 1.2")], "no vector i\\(vmeter_vcc\\)"),
])
def test_state_refuses_bad_entries(tmp_path, edits, message):
    write_state_case(tmp_path, edit(STATE_LINES, edits))
    with pytest.raises(MeasureError, match=message):
        post.run("enable", tmp_path)


# TEST MODE

CURVE = (-20.0, 8.0, 0.5)


def write_testmode_case(folder, amplitudes=(0.36, 0.30), reading_lines=("reading v(tdet) v(tref) 4e-9 30e-9",)):
    time, rfout = square_wave(0, 30e-9, lambda time: amplitudes[0] if time < 17e-9 else amplitudes[1])
    write_dat(folder / "testmode.dat", {"time": time, "v(rfout)": rfout,
                                         "v(tdet)": 0.9 + 0.01 * np.sin(2 * math.pi * LO_HZ * time),
                                         "v(tref)": np.full_like(time, 0.55)})
    lines = ["lo_hz 915e6", "load_ohm 50", "window a 2 14", "window b 17 27", *reading_lines,
             "device xfollow v(tdet) v(rfout) v(tref) 0"]
    write_timing(folder / "testmode.timing", lines)
    testmode.save(folder / "curve.csv", CURVE, "test curve")


def test_testmode_figures(tmp_path):
    write_testmode_case(tmp_path)
    found = figures(post.run("testmode", tmp_path, tmp_path / "curve.csv"))

    predicted = CURVE[0] + CURVE[1] * math.log10(350) + CURVE[2] * math.log10(350) ** 2
    watts = [square_watts(0.36), square_watts(0.30)]
    assert found["reading_mv"] == pytest.approx(350, rel=1e-4)
    assert found["predicted_dbm"] == pytest.approx(predicted, abs=1e-3)
    assert found["power_dbm"] == pytest.approx(dbm(watts[1]), abs=0.01)
    assert found["error_db"] == pytest.approx(abs(predicted - dbm(sum(watts) / 2)), abs=0.01)
    assert "stress_volts" in found and "supply_ma" not in found


def test_testmode_state_currents(tmp_path):
    write_testmode_case(tmp_path)
    time = read_waves(tmp_path / "testmode.dat").time
    columns = {"time": time, "i(vmeter_vbat)": np.full_like(time, 4.5e-3), "i(vmeter_vdrv)": np.full_like(time, 1.9e-3),
               "i(vmeter_vdd)": 1.95e-3 * (1 + 0.5 * np.sin(2 * math.pi * LO_HZ * time))}
    write_dat(tmp_path / "supplies.dat", columns)
    with open(tmp_path / "testmode.timing", "a") as stream:
        stream.write("current vbat i(vmeter_vbat) 1 1.5\ncurrent vdrv i(vmeter_vdrv) 1 1.2\n"
                     "current vdd i(vmeter_vdd) 1 1.2\nstate test supplies.dat 2 27\n")
    found = figures(post.run("testmode", tmp_path, tmp_path / "curve.csv"))
    assert found["state_test_vbat_ua"] == pytest.approx(4500, rel=1e-4)
    assert found["state_test_vdrv_ua"] == pytest.approx(1900, rel=1e-4)
    assert found["state_test_vdd_ua"] == pytest.approx(1950, rel=1e-3)
    assert "supply_ma" not in found and "efficiency_pct" not in found


@pytest.mark.parametrize("reading_lines, message", [
    ((), "0 reading lines"),
    (("reading v(tdet) v(tref) 4e-9 30e-9",) * 2, "2 reading lines"),
    (("reading v(tref) v(tdet) 4e-9 30e-9",), "not positive"),
    (("reading v(tdet) v(tref) 4e-9 40e-9",), "outside the data"),
])
def test_testmode_refuses_bad_reading(tmp_path, reading_lines, message):
    write_testmode_case(tmp_path, reading_lines=reading_lines)
    with pytest.raises(MeasureError, match=message):
        post.run("testmode", tmp_path, tmp_path / "curve.csv")


def test_testmode_refuses_missing_or_garbled_curve(tmp_path):
    write_testmode_case(tmp_path)
    with pytest.raises(MeasureError, match="test-mode curve"):
        post.run("testmode", tmp_path, tmp_path / "none.csv")
    (tmp_path / "curve.csv").write_text("term,coefficient\nc0,-20\nc1,8\nc2,zero\n")
    with pytest.raises(MeasureError, match="not a coefficient"):
        post.run("testmode", tmp_path, tmp_path / "curve.csv")


# COMMAND LINE

def run_post(folder, bench="transmit"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "jewpa.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_command_prints_figures(tmp_path):
    write_transmit_case(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout.splitlines())
    assert found["power_dbm"] == pytest.approx(dbm(square_watts(0.30, 0.47)), abs=0.01)
    assert {"harmonic2_dbc", "efficiency_pct", "supply_ma", "power_dbm_q4"} <= set(found)
    assert all(" = " in line for line in done.stdout.splitlines())


def damage_dat(folder):
    path = folder / "transmit.dat"
    rows = path.read_text().splitlines()
    rows[len(rows) // 2] = " ".join(["nan" if k == 1 else word for k, word in enumerate(rows[len(rows) // 2].split())])
    path.write_text("\n".join(rows) + "\n")


def drop_vdd_column(folder):
    path = folder / "transmit.dat"
    path.write_text("".join(" ".join(line.split()[:-1]) + "\n" for line in path.read_text().splitlines()))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "transmit.dat").unlink(), "transmit.dat: No such file"),
    (lambda folder: (folder / "transmit.timing").unlink(), "transmit.timing: No such file"),
    (damage_dat, "NaN"),
    (drop_vdd_column, "no vector i\\(vmeter_vdd\\)"),
])
def test_post_command_fails_loudly(tmp_path, damage, message):
    write_transmit_case(tmp_path)
    damage(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message.replace("\\", "") in done.stderr


def test_post_command_needs_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "jewpa.post", "transmit"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(environment, PYTHONPATH=str(ROOT)), timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR is not set" in done.stderr

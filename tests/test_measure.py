import cmath
import math
import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import LO_HZ, PERIOD, square_wave, uneven_times, write_dat, write_raw, write_timing
from jewpa.measure import (MeasureError, mean, phasor, read_timing, read_waves, settling, stress, stress_by_device,
                           whole_periods, wrap_degrees)

RAW_DECK = Path(__file__).resolve().parent / "cases" / "raw" / "divider.sp"


@pytest.fixture(scope="module")
def raw_case(tmp_path_factory):
    """The binary raw file that ngspice writes for the divider deck, made afresh for each test run.
    A missing ngspice or a failed run fails the tests that need it."""
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(RAW_DECK, folder / RAW_DECK.name)
    result = subprocess.run(["ngspice", "-b", RAW_DECK.name], cwd=folder, capture_output=True, text=True)
    path = folder / "divider.raw"
    assert result.returncode == 0 and path.exists(), f"ngspice did not write divider.raw: {result.stdout[-500:]}"
    return path


def harmonics(time, values, start, stop):
    return [phasor(time, values, start, stop, k * LO_HZ) for k in (1, 2, 3)]


# PHASORS

def test_square_wave_fundamental_and_third():
    start, stop = 3.1e-9, 3.1e-9 + 16 * PERIOD
    time, values = square_wave(0, 25e-9, 0.4, phase_deg=30)
    first, second, third = harmonics(time, values, start, stop)

    assert abs(first) == pytest.approx(4 / math.pi * 0.4, rel=1e-4)
    assert math.degrees(cmath.phase(first)) == pytest.approx(30, abs=0.05)
    assert abs(second) < 1e-4 * abs(first)
    assert 20 * math.log10(abs(third) / abs(first)) == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


def test_duty_sets_second_harmonic():
    time, values = square_wave(0, 25e-9, 0.5, duty=0.45)
    first, second, _ = harmonics(time, values, 4e-9, 4e-9 + 16 * PERIOD)

    assert abs(first) == pytest.approx(4 / math.pi * 0.5 * math.sin(0.45 * math.pi), rel=1e-4)
    assert 20 * math.log10(abs(second) / abs(first)) == pytest.approx(20 * math.log10(math.cos(0.45 * math.pi)), abs=0.02)


def test_phase_is_referred_to_absolute_time():
    time = uneven_times(0, 30e-9, per_period=200, seed=4)
    values = 0.7 * np.cos(2 * math.pi * LO_HZ * time + math.radians(40))

    for start in (2e-9, 5.37e-9, 11.11e-9):
        found = phasor(time, values, start, start + 16 * PERIOD, LO_HZ)
        assert abs(found) == pytest.approx(0.7, rel=2e-3)
        assert math.degrees(cmath.phase(found)) == pytest.approx(40, abs=0.1)


def test_repeated_time_points_carry_no_area():
    time, values = square_wave(0, 25e-9, 0.4)
    doubled = np.sort(np.r_[time, time[::7]])
    first = phasor(doubled, np.interp(doubled, time, values), 2e-9, 2e-9 + 16 * PERIOD, LO_HZ)
    assert abs(first) == pytest.approx(4 / math.pi * 0.4, rel=1e-4)


def test_phasor_refuses_window_outside_data_and_sparse_data():
    time, values = square_wave(0, 20e-9, 0.4)
    with pytest.raises(MeasureError, match="outside the data"):
        phasor(time, values, 10e-9, 10e-9 + 16 * PERIOD, LO_HZ)
    with pytest.raises(MeasureError, match="outside the data"):
        phasor(time + 5e-9, values, 1e-9, 1e-9 + 16 * PERIOD, LO_HZ)
    sparse = np.linspace(0, 20e-9, 60)
    with pytest.raises(MeasureError, match="too few"):
        phasor(sparse, np.sin(sparse * 1e9), 1e-9, 1e-9 + 16 * PERIOD, LO_HZ)


def test_whole_periods():
    assert whole_periods(1e-9, 1e-9 + 16 * PERIOD * (1 + 1e-7), LO_HZ) == 16
    for periods in (16.5, 16 * (1 + 1e-5), 0.4):
        with pytest.raises(MeasureError, match="not a whole number"):
            whole_periods(1e-9, 1e-9 + periods * PERIOD, LO_HZ)


def test_mean_on_uneven_steps():
    time = np.array([0, 1e-9, 1.3e-9, 2e-9 - 1e-15, 2e-9, 2.2e-9, 4e-9, 5e-9])
    step = np.where(time < 2e-9 - 1e-16, 1.0, 3.0)
    assert mean(time, step, 1e-9, 4e-9) == pytest.approx(7 / 3, rel=1e-5)
    assert mean(time, time * 1e9, 1e-9, 3e-9) == pytest.approx(2.0, rel=1e-12)


def test_wrap_degrees():
    for angle, wrapped in ((180, 180), (-180, 180), (190, -170), (-190, 170), (270, -90), (-450, -90), (89.5, 89.5)):
        assert wrap_degrees(angle) == pytest.approx(wrapped)


# ENABLE SETTLING

EDGE = 20.3e-9


def settling_run(envelope, end=EDGE + 120e-9):
    time, values = square_wave(0, end, envelope)
    return settling(time, values, EDGE, end, LO_HZ, 50)


def test_settling_after_a_step():
    settle, final = settling_run(lambda time: 0.3 if time < EDGE + 50e-9 else 0.375)
    windows = math.ceil(50e-9 / (2 * PERIOD))
    assert settle == pytest.approx(windows * 2 * PERIOD, rel=1e-9)
    assert final == pytest.approx((4 / math.pi * 0.375) ** 2 / 100, rel=1e-4)


@pytest.mark.parametrize("rising, within", [(True, math.log(1 / (1 - 10 ** -0.05))), (False, math.log(1 / (10 ** 0.05 - 1)))])
def test_settling_of_an_exponential(rising, within):
    tau = 12e-9

    def envelope(time):
        decay = math.exp(-max(time - EDGE, 0) / tau)
        return 0.4 * (1 - decay if rising else 1 + decay)

    settle, _ = settling_run(envelope)
    assert within * tau - PERIOD <= settle <= within * tau + 2 * PERIOD


def test_settling_when_never_away():
    settle, _ = settling_run(0.375)
    assert settle == 0


def test_settling_needs_enough_periods():
    with pytest.raises(MeasureError, match="24 are needed"):
        settling_run(0.375, end=EDGE + 23 * PERIOD)


# DEVICE STRESS

@pytest.fixture
def stress_waves(tmp_path):
    time = np.unique(np.r_[uneven_times(0, 100e-9, per_period=4, seed=2), 40e-9, 70e-9])
    bump = lambda at, width: np.exp(-(((time - at) / width) ** 2))
    write_dat(tmp_path / "stress.dat", {
        "time": time,
        "v(first.d)": np.full_like(time, 1.2),
        "v(first.g)": -0.05 * bump(40e-9, 2e-9),
        "v(second.d)": 1.25 * bump(70e-9, 1e-9),
        "v(second.s)": -0.03 * bump(70e-9, 1e-9),
        "v(second.g)": 0.6 * np.ones_like(time),
    })
    return read_waves(tmp_path / "stress.dat")


FIRST = {"d": "v(first.d)", "g": "v(first.g)", "s": "0", "b": "0"}
SECOND = {"d": "v(second.d)", "g": "v(second.g)", "s": "v(second.s)", "b": "0"}


@pytest.mark.parametrize("order", [("xfirst", "xsecond"), ("xsecond", "xfirst")])
def test_stress_finds_device_pair_and_time(stress_waves, order):
    devices = {name: {"xfirst": FIRST, "xsecond": SECOND}[name] for name in order}
    volts, device, pair, time = stress(stress_waves, devices)
    assert volts == pytest.approx(1.28, abs=2e-3)
    assert (device, pair) == ("xsecond", "vds")
    assert time == pytest.approx(70e-9, abs=0.2e-9)


def test_stress_gate_drain(stress_waves):
    volts, device, pair, time = stress(stress_waves, {"xfirst": FIRST})
    assert (device, pair) == ("xfirst", "vgd")
    assert volts == pytest.approx(1.25, abs=2e-3)
    assert time == pytest.approx(40e-9, abs=0.3e-9)


@pytest.fixture
def many_devices(tmp_path):
    """40 devices, of which xdev17 peaks highest: 1.4 V from gate to drain at 55 ns.

    Every other device peaks from drain to source at (10 + index) ns, by 1.2 V + index * 4 mV.
    """
    time = np.linspace(0, 100e-9, 2001)
    bump = lambda at: np.exp(-(((time - at) / 1e-9) ** 2))
    columns = {"time": time, "v(bias)": np.full_like(time, 0.3), "v(rail)": np.full_like(time, 1.2),
               "v(g17)": -0.2 * bump(55e-9)}
    devices = {}
    for index in range(40):
        columns[f"v(d{index})"] = (1.2 + index * 0.004) * bump((10 + index) * 1e-9)
        devices[f"xdev{index}"] = {"d": f"v(d{index})", "g": "v(bias)", "s": "0", "b": "0"}
    devices["xdev17"] = {"d": "v(rail)", "g": "v(g17)", "s": "0", "b": "0"}
    write_raw(tmp_path / "many.raw", columns)
    return read_waves(tmp_path / "many.raw"), devices


@pytest.mark.parametrize("seed", range(4))
def test_stress_over_many_devices_in_any_order(many_devices, seed):
    waves, devices = many_devices
    names = list(devices)
    random.Random(seed).shuffle(names)
    volts, device, pair, time = stress(waves, {name: devices[name] for name in names})
    assert volts == pytest.approx(1.4, abs=1e-6)
    assert (device, pair) == ("xdev17", "vgd")
    assert time == pytest.approx(55e-9, abs=1e-12)


def test_stress_by_device_and_ties_between_fingers(many_devices):
    waves, devices = many_devices
    found = stress_by_device(waves, devices)
    assert list(found)[:3] == ["xdev0", "xdev1", "xdev2"]
    assert found["xdev39"][0] == pytest.approx(1.2 + 39 * 0.004, abs=1e-4)
    assert found["xdev39"][1] == "vds"
    assert found["xdev39"][2] == pytest.approx(49e-9, abs=0.1e-9)

    # Fingers on the same nets tie, and the first in natural order is named either way.
    for names in (("xfinger10", "xfinger9"), ("xfinger9", "xfinger10")):
        assert stress(waves, {name: devices["xdev39"] for name in names})[1] == "xfinger9"


def test_stress_names_the_device_of_a_missing_net(stress_waves):
    with pytest.raises(MeasureError, match="device xthird: .*no vector v\\(third.g\\)"):
        stress(stress_waves, {"xthird": dict(FIRST, g="v(third.g)")})


def test_stress_needs_devices(stress_waves):
    with pytest.raises(MeasureError, match="no device"):
        stress(stress_waves, {})
    with pytest.raises(MeasureError, match="no vector v\\(third.g\\)"):
        stress(stress_waves, {"xthird": dict(FIRST, g="v(third.g)")})


# INPUT FILES

def test_read_waves_matches_names_without_case(tmp_path):
    path = tmp_path / "run.dat"
    write_dat(path, {"time": [0, 1e-9, 3e-9], "V(RFOUT)": [0, 1, 2]})
    waves = read_waves(path)
    assert list(waves["v(rfout)"]) == [0, 1, 2]
    assert list(waves["0"]) == [0, 0, 0]


@pytest.mark.parametrize("text, message", [
    (" time v(rfout)\n 0 0\n 1e-9 nan\n", "NaN"),
    (" time v(rfout)\n 0 0\n 1e-9\n", "unreadable"),
    (" time v(rfout)\n 0 0\n 1e-9 0.5x\n", "unreadable"),
    (" time v(rfout)\n 0 0 0\n 1e-9 0 0\n", "under 2 names"),
    (" time v(rfout)\n 0 0\n", "1 rows"),
    (" v(rfout) time\n 0 0\n 1e-9 1\n", "start with time"),
    (" time v(rfout)\n 2e-9 0\n 1e-9 1\n", "backwards"),
    ("", "start with time"),
])
def test_read_waves_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_waves(path)


def test_read_waves_drops_only_an_exact_repeat(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) V(A)\n 0 1 1\n 1e-9 2 2\n")
    assert read_waves(path).names == ["time", "v(a)"]
    path.write_text(" time v(a) v(a)\n 0 1 1\n 1e-9 2 2.5\n")
    with pytest.raises(MeasureError, match="v\\(a\\) appears twice with different values"):
        read_waves(path)


# BINARY RAW FILES

def test_read_raw_of_ngspice(raw_case):
    waves = read_waves(raw_case)
    assert waves.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert (waves.time[0], waves.time[-1]) == pytest.approx((0, 3e-9), abs=1e-18)
    at = lambda name, time: float(np.interp(time, waves.time, waves[name]))
    assert at("v(in)", 1e-9) == pytest.approx(1, abs=1e-12)
    assert at("v(out)", 1e-9) == pytest.approx(0.75, abs=1e-12)
    assert at("v(out)", 3e-9) == pytest.approx(-0.375, abs=1e-12)
    assert at("i(v1)", 1e-9) == pytest.approx(-0.25e-3, abs=1e-15)
    assert at("v(out)", 1.5e-9) == pytest.approx(0.75, abs=1e-12)


def test_read_raw_matches_its_writer(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    write_raw(tmp_path / "run.raw", {"time": time, "v(x)": np.sin(time * 1e9), "i(vmeter_vbat)": -time})
    waves = read_waves(tmp_path / "run.raw")
    assert np.array_equal(waves["v(x)"], np.sin(time * 1e9))
    assert np.array_equal(waves["I(VMETER_VBAT)"], -time)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-5], "truncated"),
    (lambda data: data + data[-16:], "more than one plot"),
    (lambda data: data.replace(b"No. Points: 66", b"No. Points: 6x"), "No. Points"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "only a real plot"),
    (lambda data: data.replace(b"\t2\tv(out)", b"\t5\tv(out)"), "garbled variable line"),
    (lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"), "4 variables listed"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "not an ngspice binary raw file"),
    (lambda data: b"", "not an ngspice binary raw file"),
])
def test_read_raw_refuses_damaged_files(tmp_path, raw_case, damage, message):
    path = tmp_path / "run.raw"
    path.write_bytes(damage(raw_case.read_bytes()))
    with pytest.raises(MeasureError, match=message):
        read_waves(path)


def test_read_raw_refuses_nan_and_missing_file(tmp_path):
    write_raw(tmp_path / "run.raw", {"time": [0, 1e-9, 2e-9], "v(x)": [0, np.nan, 1]})
    with pytest.raises(MeasureError, match="NaN or infinity at time row 2"):
        read_waves(tmp_path / "run.raw")
    with pytest.raises(MeasureError, match="No such file"):
        read_waves(tmp_path / "none.raw")


def test_read_waves_refuses_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        read_waves(tmp_path / "none.dat")
    write_dat(tmp_path / "run.dat", {"time": [0, 1e-9], "v(rfout)": [0, 1]})
    with pytest.raises(MeasureError, match="no vector i\\(vmeter_vbat\\)"):
        read_waves(tmp_path / "run.dat")["i(vmeter_vbat)"]


def test_read_timing(tmp_path):
    path = tmp_path / "run.timing"
    write_timing(path, ["lo_hz 915e6", "load_ohm 50", "window Q1 18 34",
                        "current vbat i(vmeter_vbat) -1 1.5", "device xmn2 v(d) v(g) 0 0", ""])
    timing = read_timing(path)
    assert (timing.lo_hz, timing.load_ohm) == (915e6, 50)
    assert timing.windows == {"q1": (18 / 915e6, 34 / 915e6)}
    assert timing.currents == {"vbat": ("i(vmeter_vbat)", -1, 1.5)}
    assert timing.devices["xmn2"] == {"d": "v(d)", "g": "v(g)", "s": "0", "b": "0"}


def test_read_timing_netlist_and_nodes(tmp_path):
    path = tmp_path / "run.timing"
    write_timing(path, ["lo_hz 915e6", "load_ohm 50", "netlist run.sp", "node v(A)", "node v(xdut.b)",
                        "stress rise.raw", "device xmn2 V(D) v(g) 0 0"])
    timing = read_timing(path)
    assert timing.netlist == "run.sp"
    assert timing.nodes == ["v(a)", "v(xdut.b)"]
    assert timing.stress_files == ["rise.raw"]
    assert timing.devices["xmn2"]["d"] == "v(d)"


def test_read_timing_resistance(tmp_path):
    path = tmp_path / "run.timing"
    write_timing(path, ["lo_hz 915e6", "load_ohm 50", "resistance Up v(vbat) v(rso) 40 41 out_amps"])
    timing = read_timing(path)
    assert timing.resistances == {"up": (40 / 915e6, 41 / 915e6, "v(vbat)", "v(rso)", "out_amps")}


@pytest.mark.parametrize("line, message", [
    ("windows q1 0 1e-8", "unknown entry"),
    ("window q1 0", "takes 3 fields"),
    ("window q1 0 10n", "not a number"),
    ("window q1 20 10", "empty or negative"),
    ("window q1 0 15.5", "not a whole number of LO periods"),
    ("window q1 0 nan", "not a finite"),
    ("current vbat i(vmeter_vbat) 2 1.5", "sign must be"),
    ("current vcc i(vmeter_vbat) 1 1.5", "not one of"),
    ("step a b 85", "90 or -90"),
    ("resistance up v(vbat) v(rso) 41 40 out_amps", "empty or negative"),
    ("resistance up v(vbat) v(rso) 40 41.5 out_amps", "not a whole number"),
    ("resistance up v(vbat) v(rso) 40 41", "takes 6 fields"),
    ("lo_hz 900e6", "appears twice"),
    ("node v(a)\nnode V(A)", "node V\\(A\\) appears twice"),
    ("netlist run.sp\nnetlist run.sp", "netlist appears twice"),
    ("netlist ../run.sp", "not a file in the run folder"),
    ("stress rise.txt", "not a .dat or .raw file"),
    ("device xmn2 v(d) v(g) 0 0\ndevice xmn2 v(d) v(g) 0 0", "device xmn2 appears twice"),
    ("rail_device xmn2 v(d) v(g) 0 0", "unknown entry"),
])
def test_read_timing_refuses_garbled_lines(tmp_path, line, message):
    path = tmp_path / "run.timing"
    write_timing(path, ["lo_hz 915e6", "load_ohm 50", line])
    with pytest.raises(MeasureError, match=message):
        read_timing(path)


def test_read_timing_needs_lo_and_load(tmp_path):
    path = tmp_path / "run.timing"
    write_timing(path, ["load_ohm 50"])
    with pytest.raises(MeasureError, match="no lo_hz"):
        read_timing(path)
    write_timing(path, ["lo_hz 915e6"])
    with pytest.raises(MeasureError, match="no load_ohm"):
        read_timing(path)
    with pytest.raises(MeasureError, match="No such file"):
        read_timing(tmp_path / "none.timing")

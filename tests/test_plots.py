import math
import struct
from pathlib import Path

import numpy as np
import pytest

from conftest import PERIOD, square_wave, write_dat, write_raw, write_timing
from jewpa import plots, testmode
from jewpa.plots import PlotError


def write_values(path, rows, header="row,where,value,unit,netlist"):
    path.write_text(header + "\n" + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in rows))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# RUN TABLES

SUPPLY_ROWS = [("power", f"tt temp={temp} vbat={volts}", 0.5 + 10 * (volts - 1.2) - 0.01 * temp)
               for temp in (85, -20, 27) for volts in (1.55, 1.2, 1.4)]
SUPPLY_ROWS += [("efficiency", f"tt temp={temp} vbat={volts}", 30 + volts - 0.02 * temp)
                for temp in (-20, 27, 85) for volts in (1.2, 1.4, 1.55)]


def test_supply_curves_sorted(tmp_path):
    records = plots.read_values(write_values(tmp_path / "values.csv", SUPPLY_ROWS))
    curves = plots.supply_curves(records, "power")
    assert list(curves) == [-20, 27, 85]
    volts, values = curves[85]
    assert volts == (1.2, 1.4, 1.55)
    assert values == pytest.approx((0.5 - 0.85, 0.5 + 2 - 0.85, 0.5 + 3.5 - 0.85))
    assert plots.supply_curves(records, "efficiency")[-20][1][0] == pytest.approx(31.6)


def test_supply_curves_need_two_temperatures(tmp_path):
    rows = [row for row in SUPPLY_ROWS if "temp=27" in row[1]]
    with pytest.raises(PlotError, match="two temperatures"):
        plots.supply_curves(plots.read_values(write_values(tmp_path / "values.csv", rows)), "power")


def spread_rows(order=1):
    rows = []
    for index, corner in enumerate(plots.CORNERS):
        rows.append(("harmonic2", corner, -34 + index))
        rows += [("harmonic2_mismatch", f"{corner} sample {k}", -30 + index + order * k) for k in (1, 2, 3)]
    rows.append(("power_mismatch", "ss_cold vbat=1.2 sample 1", -0.3))
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_corner_spread(tmp_path, order):
    records = plots.read_values(write_values(tmp_path / "values.csv", spread_rows(order)))
    spread = plots.corner_spread(records, "harmonic2", "harmonic2_mismatch")
    assert list(spread) == list(plots.CORNERS)
    nominal, samples = spread["sf_hot"]
    assert nominal == -31
    assert sorted(samples) == sorted(-27 + order * k for k in (1, 2, 3))


@pytest.mark.parametrize("rows, message", [
    ([row for row in spread_rows() if not row[1].startswith("fs_cold")], "samples at fs_cold"),
    (spread_rows() + [("harmonic2", "ff_hot vbat=1.2", -33)],
     "harmonic2 appears twice at ff_hot"),
])
def test_corner_spread_refuses_missing_or_repeated_corners(tmp_path, rows, message):
    records = plots.read_values(write_values(tmp_path / "values.csv", rows))
    with pytest.raises(PlotError, match=message):
        plots.corner_spread(records, "harmonic2", "harmonic2_mismatch")


@pytest.mark.parametrize("rows, header, message", [
    ([("power", "tt vbat=1.2", "-0.3")], "row,where,number,unit", "header must hold"),
    ([("power", "typical vbat=1.2", "-0.3")], None, "no corner"),
    ([("power", "tt vbat=1.2", "low")], None, "'low' is not a number"),
    ([("power", "tt vbat=1.2", "nan")], None, "not finite"),
    ([("power", "tt vbat=high", "-0.3")], None, "'high' is not a number"),
    ([("power", "tt vbat 1.2", "-0.3")], None, "neither a condition nor a sample"),
    ([("power", "tt sample", "-0.3")], None, "'' is not a number"),
])
def test_values_refuses_garbled_tables(tmp_path, rows, header, message):
    path = write_values(tmp_path / "values.csv", rows, *([header] if header else []))
    with pytest.raises(PlotError, match=message):
        plots.read_values(path)


def test_values_refuses_missing_table(tmp_path):
    with pytest.raises(PlotError, match="No such file"):
        plots.read_values(tmp_path / "values.csv")


# ENABLE TRACE

def write_enable_run(folder, step_ns=40):
    edge, end = 30 * PERIOD, 200 * PERIOD
    time, rfout = square_wave(0, end, lambda time: 0.05 if time < edge + step_ns * 1e-9 else 0.375)
    write_raw(folder / "enable.raw", {"time": time, "v(rfout)": rfout})
    write_timing(folder / "enable.timing", ["lo_hz 915e6", "load_ohm 50", f"enable {edge!r} {end!r}"])


def test_enable_trace(tmp_path):
    write_enable_run(tmp_path)
    times, powers, final, settle = plots.enable_trace(tmp_path)
    final_dbm = 10 * math.log10((4 / math.pi * 0.375) ** 2 / 100 / 1e-3)
    assert len(times) == 85
    assert times[0] == pytest.approx(PERIOD * 1e9)
    assert final == pytest.approx(final_dbm, abs=0.01)
    assert powers[0] == pytest.approx(final_dbm + 20 * math.log10(0.05 / 0.375), abs=0.01)
    assert powers[-1] == pytest.approx(final_dbm, abs=0.01)
    assert settle == pytest.approx(math.ceil(40e-9 / (2 * PERIOD)) * 2 * PERIOD * 1e9, rel=1e-6)


def test_enable_trace_needs_the_run(tmp_path):
    write_enable_run(tmp_path)
    (tmp_path / "enable.raw").unlink()
    with pytest.raises(ValueError, match="enable.raw: No such file"):
        plots.enable_trace(tmp_path)


# FIGURES

def test_figures_are_small(tmp_path):
    write_enable_run(tmp_path)
    outputs = [tmp_path / "power.png", tmp_path / "harmonic2.png", tmp_path / "enable.png"]
    plots.plot_power_vs_cell(write_values(tmp_path / "supply.csv", SUPPLY_ROWS), outputs[0])
    plots.plot_harmonic2_corners(write_values(tmp_path / "mismatch.csv", spread_rows()), outputs[1])
    plots.plot_enable_transient(tmp_path, outputs[2])
    for output in outputs:
        assert png_size(output) == (640, 400)
        assert output.stat().st_size < 60_000


def test_testmode_points_and_figure(tmp_path):
    testmode.save(tmp_path / "curve.csv", (-10.6, -2.4, 4.3), "test curve")
    for name, amplitude, reading in (("tt", 0.36, 0.15), ("ss_cold", 0.30, 0.09)):
        run = tmp_path / "sim" / "spec" / "testmode" / name
        run.mkdir(parents=True)
        (run / "run.sp").write_text("* testmode\n")
        time, rfout = square_wave(0, 30e-9, amplitude)
        write_dat(run / "testmode.dat", {"time": time, "v(rfout)": rfout, "v(tdet)": np.full_like(time, 0.5 + reading),
                                         "v(tref)": np.full_like(time, 0.5)})
        write_timing(run / "testmode.timing", ["lo_hz 915e6", "load_ohm 50", "window settled 2 26",
                                               "reading v(tdet) v(tref) 2e-9 28e-9"])
    points = plots.testmode_points(tmp_path / "sim")
    assert list(points) == ["ss_cold", "tt"]
    assert points["tt"][0] == pytest.approx(150, rel=1e-6)
    assert points["ss_cold"][1] == pytest.approx(10 * math.log10((4 / math.pi * 0.30) ** 2 / 100 / 1e-3), abs=0.01)

    output = tmp_path / "testmode.png"
    assert plots.main(["testmode", str(tmp_path / "curve.csv"), str(tmp_path / "sim"), str(output)]) == 0
    assert png_size(output) == (640, 400)


def test_command_fails_on_missing_input(tmp_path, capsys):
    assert plots.main(["power", str(tmp_path / "values.csv"), str(tmp_path / "power.png")]) == 1
    assert "No such file" in capsys.readouterr().err
    assert not (tmp_path / "power.png").exists()
    assert plots.main(["testmode", str(testmode.DEFAULT_PATH), str(tmp_path), str(tmp_path / "testmode.png")]) == 1
    assert "no testmode run folders" in capsys.readouterr().err


# MODEL SPECTRUM

CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_model_lines_put_the_wanted_line_on_the_right_side():
    found = plots.model_lines(CASES / "typical.params", span=5)
    for tx_high, wanted in ((True, 190e3), (False, -190e3)):
        offsets, powers = found[tx_high]
        assert len(offsets) == 11 and offsets[0] == pytest.approx(-5 * 190e3)
        by_offset = dict(zip(np.round(offsets).astype(int), powers))
        assert offsets[int(np.argmax(powers))] == pytest.approx(wanted)
        assert by_offset[round(wanted)] - by_offset[-round(wanted)] > 20
        assert by_offset[round(-3 * wanted)] - by_offset[round(wanted)] == pytest.approx(-9.54, abs=0.1)


def test_model_spectrum_figure(tmp_path):
    output = tmp_path / "model.png"
    assert plots.main(["model", str(CASES / "typical.params"), str(output)]) == 0
    assert png_size(output) == (640, 400)
    assert output.stat().st_size < 60_000


def test_model_spectrum_refuses_garbled_parameters(tmp_path, capsys):
    assert plots.main(["model", str(CASES / "garbled.params"), str(tmp_path / "model.png")]) == 1
    assert "garbled.params" in capsys.readouterr().err
    assert not (tmp_path / "model.png").exists()

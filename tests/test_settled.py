import pytest

from jewpa import settled
from jewpa.measure import MeasureError


def write_run(root, corner, cell, quadrants, name=None):
    folder = root / (name or f"{corner}_vbat_{cell}")
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n.param vdd=1.2\n.param vbat={cell}\n")
    lines = ["power_dbm = 1.0", "harmonic2_dbc = -30"]
    for k, (power, harmonic) in enumerate(quadrants):
        lines += [f"power_dbm_quadrant{k} = {power}", f"harmonic2_dbc_quadrant{k} = {harmonic}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


QUADRANTS = [(4.5, -34.0), (4.52, -35.0), (4.48, -33.0), (4.51, -36.0)]


def shifted(power=0.0, harmonic=0.0, which=2):
    return [(p + power, h + harmonic) if k == which else (p, h) for k, (p, h) in enumerate(QUADRANTS)]


@pytest.mark.parametrize("power, harmonic, within", [
    (0.0, 0.0, True), (0.19, 0.0, True), (-0.19, 0.0, True), (0.21, 0.0, False), (-0.21, 0.0, False),
    (0.0, 0.9, True), (0.0, -0.9, True), (0.0, 1.1, False), (0.0, -1.1, False),
])
def test_quadrant_within_bounds(tmp_path, power, harmonic, within):
    write_run(tmp_path / "short", "tt", 1.5, QUADRANTS)
    write_run(tmp_path / "long", "tt", 1.5, shifted(power, harmonic), name="tt_quad_periods_112")
    rows = settled.compare(tmp_path / "short", tmp_path / "long")
    assert [row[2] for row in rows] == [f"quadrant{k}" for k in range(4)]
    assert [row[-1] for row in rows] == [True, True, within, True]
    assert rows[2][3:7] == (4.48, pytest.approx(4.48 + power), -33.0, pytest.approx(-33.0 + harmonic))


def test_runs_matched_by_corner_and_cell(tmp_path):
    write_run(tmp_path / "short", "tt", 1.5, QUADRANTS)
    write_run(tmp_path / "short", "tt", 1.2, shifted(harmonic=5))
    write_run(tmp_path / "long", "tt", 1.2, shifted(harmonic=5), name="a")
    write_run(tmp_path / "long", "tt", 1.5, QUADRANTS, name="b")
    rows = settled.compare(tmp_path / "short", tmp_path / "long")
    assert all(row[-1] for row in rows)
    assert {(row[0], row[1]) for row in rows} == {("tt", 1.2), ("tt", 1.5)}


def test_command_prints_table_and_fails_on_a_miss(tmp_path, capsys):
    write_run(tmp_path / "short", "sf_hot", 1.2, QUADRANTS)
    write_run(tmp_path / "long", "sf_hot", 1.2, shifted(harmonic=-1.5))
    assert settled.main([str(tmp_path / "short"), str(tmp_path / "long")]) == 1
    out = capsys.readouterr().out
    assert "| sf_hot | 1.2 V | quadrant2 | 4.48 dBm | 4.48 dBm | -33.0 dBc | -34.5 dBc | no |" in out
    assert "3 of 4 quadrants" in out


def test_missing_counterpart_fails(tmp_path):
    write_run(tmp_path / "short", "tt", 1.5, QUADRANTS)
    write_run(tmp_path / "short", "ss_cold", 1.2, QUADRANTS)
    write_run(tmp_path / "long", "tt", 1.5, QUADRANTS)
    with pytest.raises(MeasureError, match="only on one side"):
        settled.compare(tmp_path / "short", tmp_path / "long")


def test_garbled_or_missing_figures_fail(tmp_path):
    folder = write_run(tmp_path / "short", "tt", 1.5, QUADRANTS)
    write_run(tmp_path / "long", "tt", 1.5, QUADRANTS)
    (folder / "post.log").write_text("power_dbm_quadrant0 = 4.5\nharmonic2_dbc_quadrant0 = oops\n")
    with pytest.raises(MeasureError, match="not a number"):
        settled.compare(tmp_path / "short", tmp_path / "long")
    (folder / "post.log").write_text("power_dbm_quadrant0 = 4.5\n")
    with pytest.raises(MeasureError, match="lacks its power or its H2"):
        settled.compare(tmp_path / "short", tmp_path / "long")
    (folder / "post.log").write_text("jewpa.post transmit: no window lines\n")
    with pytest.raises(MeasureError, match="no quadrant figures"):
        settled.compare(tmp_path / "short", tmp_path / "long")
    (folder / "run.sp").write_text("* a deck\n")
    with pytest.raises(MeasureError, match="no corner line"):
        settled.compare(tmp_path / "short", tmp_path / "long")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "short").mkdir()
    write_run(tmp_path / "long", "tt", 1.5, QUADRANTS)
    with pytest.raises(MeasureError, match="no run folders"):
        settled.compare(tmp_path / "short", tmp_path / "long")


def test_same_condition_twice_counts_once_if_identical(tmp_path):
    write_run(tmp_path / "short", "ss_cold", 1.2, QUADRANTS, name="ss_cold")
    write_run(tmp_path / "short", "ss_cold", 1.2, QUADRANTS, name="ss_cold_vbat_1.2")
    write_run(tmp_path / "long", "ss_cold", 1.2, shifted(harmonic=0.5))
    rows = settled.compare(tmp_path / "short", tmp_path / "long")
    assert len(rows) == 4 and all(row[-1] for row in rows)


def test_same_condition_twice_with_different_figures_fails(tmp_path):
    write_run(tmp_path / "short", "ss_cold", 1.2, QUADRANTS, name="ss_cold")
    write_run(tmp_path / "short", "ss_cold", 1.2, shifted(harmonic=0.1), name="ss_cold_vbat_1.2")
    write_run(tmp_path / "long", "ss_cold", 1.2, QUADRANTS)
    with pytest.raises(MeasureError, match="different figures"):
        settled.compare(tmp_path / "short", tmp_path / "long")

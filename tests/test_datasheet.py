# ============================================================================
# test_datasheet.py : model figures, records and plots of the datasheet
# ============================================================================

import math
import pathlib

import pytest

from sessionbuffer import datasheet

ROOT  = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "model" / "tt.txt"

HEADER = "# generated\n# corner temperature_c ...\n"


def model_line(corner, temperature, retention):
    return "%s %g 1.80 %.6e 17 28 7.864320e-02 1.004774e+00\n" % (corner, temperature, retention)


def dies_log(count, ratio=0.7, skip=None):
    lines = []
    for die in range(count):
        if die == skip:
            continue
        lines += ["die %d refresh_ratio = %.6f" % (die, ratio + 0.001 * die),
                  "die %d refresh_interval_s = %.6e" % (die, 1e-3 * (1 + 0.01 * die)),
                  "die %d array_retention_s = %.6e" % (die, 1.5e-3),
                  "die %d calibration_time_s = %.6e" % (die, 1.2e-2)]
    return "\n".join(lines) + "\n"


def cells_text(samples, scale=1.0, rows=16):
    return "# generated\n" + "".join(
        "%s row %d retention_s %.6e\n" % (sample, row, scale * 5e-4 * (1 + 0.01 * row))
        for sample in samples for row in range(rows))


# ----------------------------------------------------------------------------
# Codes and power
# ----------------------------------------------------------------------------

def test_code_interval_known_answers():
    assert datasheet.code_interval(0, 0) == pytest.approx(320e-9)
    assert datasheet.code_interval(17, 28) == pytest.approx(78.6432e-3)
    assert datasheet.code_interval(31, 31) == pytest.approx(1352.9, rel=1e-4)


def test_chip_code_moves_the_exponent_by_the_clock_scale():
    assert datasheet.chip_code(8, 28, 9) == (17, 28)
    assert datasheet.chip_code(9, 6, 1) == (10, 6)
    assert datasheet.code_interval(*datasheet.chip_code(8, 28, 9)) == \
        pytest.approx(datasheet.code_interval(8, 28, period=10e-9 * 2 ** 9))


@pytest.mark.parametrize("code", [(8, 32, 0), (8, -1, 0), (-1, 3, 0), (8, 3, -1)])
def test_codes_out_of_range_fail(code):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.chip_code(*code)


def test_refresh_power_known_answer():
    assert datasheet.refresh_power(15e-12, 1e-3) == pytest.approx(240e-9)
    assert datasheet.refresh_power(15e-12, 2e-3, rows=8) == pytest.approx(60e-9)


@pytest.mark.parametrize("energy, interval", [(0, 1e-3), (15e-12, 0), (-15e-12, 1e-3)])
def test_refresh_power_needs_positive_inputs(energy, interval):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.refresh_power(energy, interval)


def test_window_count_in_either_order():
    assert datasheet.window_count([0.45, 0.5, 0.7, 0.9, 0.95]) == 2
    assert datasheet.window_count([0.95, 0.9, 0.7, 0.5, 0.45]) == 2
    assert datasheet.window_count([1.2, 0.49]) == 2


# ----------------------------------------------------------------------------
# Tables and records
# ----------------------------------------------------------------------------

def test_nominal_table_leaves_out_the_cell_lines():
    text = MODEL.read_text() + "cell 0 1.0 0.47 0.95\ncell 1 1.1 0.48 0.96\n"
    table = datasheet.nominal_table(text)
    assert "\ncell " not in table
    assert table.count("\npoint ") == MODEL.read_text().count("\npoint ") > 10


def test_table_without_fail_level_fails():
    text = "".join(line + "\n" for line in MODEL.read_text().splitlines() if not line.startswith("fail_level"))
    with pytest.raises(datasheet.DatasheetError, match="fail_level_v"):
        datasheet.nominal_table(text)


def test_model_file_round_trip_and_curve_order():
    rows = [{"corner": corner, "temperature_c": temperature, "supply_v": 1.8, "retention_s": retention,
             "code_exponent": 17, "code_mantissa": 28, "refresh_interval_s": 0.0786,
             "calibration_time_s": 1.0}
            for corner, temperature, retention in
            (("tt_100", 100, 2e-3), ("tt_minus40", -40, 30.0), ("tt_27", 27, 0.127))]
    model = datasheet.read_model(datasheet.model_text(rows))
    assert model["tt_minus40"]["retention_s"] == pytest.approx(30.0)
    assert model["tt_100"]["temperature_c"] == 100
    assert [row["corner"] for row in datasheet.temperature_curve(model)] == ["tt_minus40", "tt_27", "tt_100"]


@pytest.mark.parametrize("line", [
    "tt_27 27 1.80 1.27e-01 17 28 7.86e-02\n",
    "tt_27 27 1.80 1.27e-01 17 28 7.86e-02 abc\n",
    "tt_27 27 1.80 -1.27e-01 17 28 7.86e-02 1.0\n",
])
def test_garbled_model_line_fails(line):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(HEADER + line)


def test_repeated_or_empty_model_fails():
    with pytest.raises(datasheet.DatasheetError, match="repeats"):
        datasheet.read_model(HEADER + model_line("tt_27", 27, 0.127) * 2)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(HEADER)


def test_retention_bracket_known_answer():
    text = "corner 100 C\nworst_retention_us = 637.863\nretention_fail_us = 639.139\n"
    passing, failing = datasheet.retention_bracket(text)
    assert passing == pytest.approx(637.863e-6)
    assert failing == pytest.approx(639.139e-6)


@pytest.mark.parametrize("text", [
    "worst_retention_us = 637.863\n",
    "worst_retention_us = 639.139\nretention_fail_us = 637.863\n",
    "worst_retention_us = 600\nretention_fail_us = 639.139\n",
    "worst_retention_us = 6.3.7\nretention_fail_us = 639.139\n",
    "no 1% bracket after 10 trials\n",
])
def test_retention_without_a_bracket_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.retention_bracket(text)


def test_die_figures_in_die_order():
    figures = datasheet.die_figures(dies_log(3), count=3)
    assert figures["refresh_ratio"] == pytest.approx([0.7, 0.701, 0.702])
    assert figures["refresh_interval_s"][2] == pytest.approx(1.02e-3)


def test_missing_or_repeated_die_fails():
    with pytest.raises(datasheet.DatasheetError, match="2 of 3"):
        datasheet.die_figures(dies_log(3, skip=1), count=3)
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.die_figures(dies_log(3) + "die 0 refresh_ratio = 0.5\n", count=3)


def test_energy_record_known_answer_and_missing_line():
    text = "read_energy_pj = 9.51\nwrite_energy_pj = 5.2\nidle_cycle_pj = 1.1\n"
    energy = datasheet.energy_record(text)
    assert energy["write_energy_pj"] == pytest.approx(5.2e-12)
    with pytest.raises(datasheet.DatasheetError, match="write_energy_pj"):
        datasheet.energy_record("read_energy_pj = 9.51\nidle_cycle_pj = 1.1\n")


def test_read_cells_in_sample_and_row_order():
    values = datasheet.read_cells(cells_text(["s1", "s2"]))
    assert len(values) == 32
    assert values[0] == pytest.approx(5e-4)
    assert values[15] == pytest.approx(5.75e-4)


def test_cells_missing_a_row_or_garbled_fail():
    with pytest.raises(datasheet.DatasheetError, match="rows"):
        datasheet.read_cells(cells_text(["s1"], rows=15))
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_cells(cells_text(["s1"]) + "s2 row 3 retention_s\n")
    with pytest.raises(datasheet.DatasheetError, match="repeats"):
        datasheet.read_cells(cells_text(["s1"]) + "s1 row 3 retention_s 1e-4\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_cells("# generated\n")


def test_spread_known_answer():
    mean, lowest, sigma = datasheet.spread([1.0, math.e ** 2])
    assert mean == pytest.approx((1 + math.e ** 2) / 2)
    assert lowest == pytest.approx(1.0)
    assert sigma == pytest.approx(math.sqrt(2))
    assert datasheet.spread([math.e ** 2, 1.0])[1:] == pytest.approx((1.0, math.sqrt(2)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread([1.0])


# ----------------------------------------------------------------------------
# Plots from a set of records
# ----------------------------------------------------------------------------

def write_records(root, count):
    model = HEADER
    for corner, temperature in datasheet.CORNER_TEMPERATURES.items():
        model += model_line(corner, temperature, 1e-3 * (1 + temperature % 7))
    for temperature in (-40, 27, 100):
        model += model_line("tt_%s" % str(temperature).replace("-", "minus"), temperature, 0.1)
    model += model_line("fs_cold", -40, 263.6)
    (root / "temperatures").mkdir(parents=True)
    (root / "temperatures" / "model.txt").write_text(model)
    for corner in datasheet.CORNER_TEMPERATURES:
        run = root / ("nominal_" + corner) / "signoff" / "spec" / "retention" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("worst_retention_us = 600\nretention_fail_us = 605\n")
        folder = root / "dies" / "dies" / corner
        folder.mkdir(parents=True)
        (folder / "calibration.log").write_text(dies_log(count))
    for kind, scale in (("drawn", 1.0), ("minimum", 0.3)):
        folder = root / "t1_area" / kind
        folder.mkdir(parents=True)
        (folder / "cells.txt").write_text(cells_text(["ff_hot_sample_1", "ff_hot_sample_2"], scale))
    deck = root / "write_energy" / "deck"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("read_energy_pj = 9.51\nwrite_energy_pj = 5.49\nidle_cycle_pj = 1.1\n")


def test_plots_from_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "DIES", 4)
    write_records(tmp_path / "record", 4)
    (tmp_path / "doc").mkdir()
    assert datasheet.main(["plots", "--records", str(tmp_path / "record"), "--out", str(tmp_path / "doc")]) == 0
    for name in ("retention", "calibration", "dies", "t1"):
        path = tmp_path / "doc" / ("datasheet_%s.png" % name)
        assert 0 < path.stat().st_size < 100_000
    assert "row refresh energy, read and write at tt: 15.00 pJ" in capsys.readouterr().out


def test_plots_without_a_record_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "DIES", 4)
    write_records(tmp_path / "record", 4)
    (tmp_path / "record" / "nominal_fs_hot" / "signoff" / "spec" / "retention" / "fs_hot" / "run.log").unlink()
    assert datasheet.main(["plots", "--records", str(tmp_path / "record"), "--out", str(tmp_path)]) == 1


def test_plots_without_the_t1_record_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "DIES", 4)
    write_records(tmp_path / "record", 4)
    (tmp_path / "record" / "t1_area" / "minimum" / "cells.txt").unlink()
    assert datasheet.main(["plots", "--records", str(tmp_path / "record"), "--out", str(tmp_path)]) == 1
    assert "record-t1_area" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

def test_model_figures_of_the_tt_table(tmp_path):
    row = datasheet.model_figures(MODEL, tmp_path, ROOT)
    assert row["corner"] == "tt"
    assert row["retention_s"] == pytest.approx(0.1271, rel=0.01)
    assert (row["code_exponent"], row["code_mantissa"]) == (17, 28)
    assert row["refresh_interval_s"] == pytest.approx(78.6432e-3)
    assert row["calibration_time_s"] == pytest.approx(8 * row["retention_s"], rel=0.1)


def test_cell_retention_follows_the_leak_factor(tmp_path):
    cells = "".join("cell %d %.4f 0.4777 0.9498\n" % (row, 2.0 if row == 3 else 1.0) for row in range(16))
    run = tmp_path / "runs" / "ff_hot_sample_1" / "characterisation"
    run.mkdir(parents=True)
    (run / "model.txt").write_text(MODEL.read_text() + cells)
    values = datasheet.read_cells(datasheet.cell_retention(tmp_path / "runs", tmp_path / "cells", ROOT))
    assert values[3] == pytest.approx(values[0] / 2, rel=0.01)
    assert values[0] == pytest.approx(0.1271, rel=0.01)


def test_cell_retention_without_samples_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_retention(tmp_path, tmp_path / "cells", ROOT)

# ============================================================================
# test_crossings.py : crossing tables from made-up run folders
# ============================================================================

import pathlib
import tomllib

import pytest

from sessionbuffer import crossings

ROOT = pathlib.Path(__file__).parent.parent

LOGS = {
    "column_access": {
        "run.log": "access_one          =  1.9e-09 targ=  4.8e-08 trig=  4.6e-08\n"
                   "read_access_ns = 1.92369\nstored_one_v = 0.814\n",
        "post.log": "bit_errors = 0\ndout_hold_errors = 0\n"
                    "peak device r15_t3, xcolumn.rbl to xcolumn.xcell15_x, at 66.51 ns\n"
                    "peak_device_v = 1.8746\nzero read in cycle 5, 160.7 mV\n"
                    "zero_read_margin_mv = 160.7\nwrite_time_ns = 0.5110\n",
    },
    "read_energy": {
        "run.log": "read_energy_pj = 7.175\n",
        "post.log": "bit_errors = 0\ndout_hold_errors = 0\n",
    },
    "sense_offset": {
        "run.log": "offset_mv = -57.011\n",
    },
}

EXTRACTED = "* The cells of bench column_access\n* column, extracted by Magic\n.subckt column A\n"
SCHEMATIC = "* The cells of bench sense_offset\n* sense_amp, schematic\n.subckt sense_amp A\n"


# ----------------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------------

def make_run(root, corner, bench, header="* run at ss, 1.62 V, -40 C, res low, cap low",
             cpu_s="46.94", replace=None):
    folder = root / corner / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, text in LOGS[bench].items():
        if replace and name == replace[0]:
            text = text.replace(replace[1], replace[2])
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(header + "\n.temp -40\n")
    (folder / "cells.spice").write_text(SCHEMATIC if bench == "sense_offset" else EXTRACTED)
    (root / corner / (bench + ".log")).write_text("row read_energy, met\ncpu_s = %s\n" % cpu_s)


def make_corner(root, corner, **kwargs):
    for bench in crossings.BENCHES:
        make_run(root, corner, bench, **kwargs)


def table_rows(text, caption):
    """Rows of one list-table, each a list of its cells."""
    block = text.split(".. list-table:: %s\n" % caption)[1].split(".. list-table::")[0]
    rows = []
    for line in block.splitlines():
        if line.startswith("   * -"):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_figures_land_in_their_columns(tmp_path):
    make_corner(tmp_path, "ss_cold_rc_low")
    text = crossings.format_tables(tmp_path, ["ss_cold_rc_low"])

    header, limit, row = table_rows(text, "column_access")
    assert header[:3] == ["Corner", "Read access (ns)", "Write time (ns)"]
    assert limit[1:] == ["<= 4", "<= 3", ">= 78", "<= 1.98", "<= 0", "", "", ""]
    assert row == ["ss_cold_rc_low", "1.924", "0.511", "160.7", "1.875", "0",
                   "extracted column", "``ss_cold_rc_low/column_access``", "47"]

    assert table_rows(text, "read_energy")[2][:3] == ["ss_cold_rc_low", "7.17", "0"]
    assert table_rows(text, "sense_offset")[2][:3] == ["ss_cold_rc_low", "-57.0", "schematic"]
    assert table_rows(text, "Corners as simulated")[1] == [
        "ss_cold_rc_low", "ss", "1.62", "-40", "res low, cap low"]


def test_missed_limits_are_marked_either_way(tmp_path):
    # a margin under its minimum and a voltage over its maximum
    make_corner(tmp_path, "fs_hot", header="* run at fs, 1.98 V, 100 C")
    make_run(tmp_path, "tt", "column_access", header="* run at tt, 1.8 V, 27 C",
             replace=("post.log", "zero_read_margin_mv = 160.7", "zero_read_margin_mv = 39.9"))
    for bench in ("read_energy", "sense_offset"):
        make_run(tmp_path, "tt", bench, header="* run at tt, 1.8 V, 27 C")
    (tmp_path / "fs_hot/column_access/spec/column_access/fs_hot/post.log").write_text(
        LOGS["column_access"]["post.log"].replace("peak_device_v = 1.8746", "peak_device_v = 2.25"))

    rows = table_rows(crossings.format_tables(tmp_path, ["fs_hot", "tt"]), "column_access")
    assert rows[2][3:5] == ["160.7", "2.250 (missed)"]
    assert rows[3][3:5] == ["39.9 (missed)", "1.875"]
    assert table_rows(crossings.format_tables(tmp_path, ["tt"]), "Corners as simulated")[1] == [
        "tt", "tt", "1.80", "27", "typical"]


def test_tables_are_valid_restructuredtext(tmp_path):
    import docutils.core
    import docutils.utils

    make_corner(tmp_path, "ss_cold_rc_low")
    make_corner(tmp_path, "fs_cold", header="* run at fs, 1.98 V, -40 C")
    text = crossings.format_tables(tmp_path, ["ss_cold_rc_low", "fs_cold"])
    tree = docutils.core.publish_doctree(text, settings_overrides={"halt_level": 2,
                                                                  "report_level": 5})
    assert len(list(tree.findall(docutils.nodes.table))) == 4


def test_read_errors_are_a_miss():
    figure = crossings.BENCHES["read_energy"][1]
    assert crossings.format_value(figure, 0) == "0"
    assert crossings.format_value(figure, 2) == "2 (missed)"


def test_limits_follow_the_rows():
    config = tomllib.loads((ROOT / "signoff/sessionbuffer.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/sessionbuffer.limits.toml").read_text())
    rows = [row for row in config["spec"] + limits["spec"] if not row.get("stretch")]
    checked = 0
    for bench, figures in crossings.BENCHES.items():
        for figure in figures:
            bounds = {(row.get("min"), row.get("max")) for row in rows
                      if row["figure"] == "%s.%s" % (bench, figure.name)}
            if bounds:
                assert bounds == {(figure.minimum, figure.maximum)}
                checked += 1
    assert checked == 6


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_figure_fails(tmp_path):
    make_corner(tmp_path, "ff_hot")
    (tmp_path / "ff_hot/read_energy/spec/read_energy/ff_hot/run.log").write_text("Note: done\n")
    with pytest.raises(crossings.CrossingsError, match="no read_energy_pj"):
        crossings.format_tables(tmp_path, ["ff_hot"])


def test_missing_run_fails(tmp_path):
    make_corner(tmp_path, "ff_hot")
    with pytest.raises(crossings.CrossingsError, match="ss_hot/.*No such file"):
        crossings.format_tables(tmp_path, ["ff_hot", "ss_hot"])


def test_unparsed_figure_fails(tmp_path):
    make_corner(tmp_path, "ff_hot", replace=("run.log", "1.92369", "nan"))
    with pytest.raises(crossings.CrossingsError, match="unparsed"):
        crossings.format_tables(tmp_path, ["ff_hot"])


def test_two_values_of_one_figure_fail(tmp_path):
    make_corner(tmp_path, "ff_hot", replace=("post.log", "bit_errors = 0\n",
                                             "bit_errors = 0\nbit_errors = 3\n"))
    with pytest.raises(crossings.CrossingsError, match="2 values"):
        crossings.format_tables(tmp_path, ["ff_hot"])


def test_missing_cpu_time_fails(tmp_path):
    make_corner(tmp_path, "ff_hot", cpu_s="")
    with pytest.raises(crossings.CrossingsError, match="unparsed"):
        crossings.format_tables(tmp_path, ["ff_hot"])


def test_garbled_corner_line_fails(tmp_path):
    make_corner(tmp_path, "ff_hot", header="* column_access : read access")
    with pytest.raises(crossings.CrossingsError, match="names no corner"):
        crossings.format_tables(tmp_path, ["ff_hot"])


def test_runs_of_one_corner_must_agree(tmp_path):
    make_run(tmp_path, "ff_hot", "column_access", header="* run at ff, 1.62 V, 100 C, res low, cap low")
    make_run(tmp_path, "ff_hot", "read_energy", header="* run at ff, 1.98 V, 100 C, res low, cap low")
    make_run(tmp_path, "ff_hot", "sense_offset", header="* run at ff, 1.62 V, 100 C, res low, cap low")
    with pytest.raises(crossings.CrossingsError, match="disagree"):
        crossings.format_tables(tmp_path, ["ff_hot"])


def test_command_line_fails_without_runs(tmp_path, capsys):
    assert crossings.main([str(tmp_path), "tt"]) == 1
    assert "crossings:" in capsys.readouterr().err

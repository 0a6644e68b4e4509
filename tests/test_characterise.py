# ============================================================================
# test_characterise.py : decks, waves and figures of the characterisation
# ============================================================================

import math
import pathlib

import numpy as np
import pytest

from sessionbuffer import characterise

CASES = pathlib.Path(__file__).parent / "cases"

RETENTION = """* retention : worst-cell retention
.include $ROOT/spice/column.sp
.include $ROOT/spice/decoder.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd  VDD  0 PWL(0 0 2n {vdd})
Xcolumn VDD 0 wwl0 wwl1
+ pre_b wen sae vref data dout0 column
.include $ROOT/benches/stimulus/retention.sp
.control
tran 1p 2p 0 1p uic
.endc
.end
"""

CELLS = ".subckt column VDD VSS WWL0 DIN DOUT\n" + "".join(
    "X%d xcell%d_sn WWL%d wbl VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n" % (3 * row, row, row)
    for row in range(16)) + ".ends column\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_circuit_keeps_instances_and_drops_own_cells():
    circuit = characterise.retention_circuit(RETENTION, "/project")
    assert "/project/spice/decoder.sp" in circuit
    assert "/project/benches/stimulus/retention.sp" in circuit
    assert "column.sp" not in circuit
    assert "sky130_fd_sc_hd.spice" not in circuit
    assert ".control" not in circuit and "tran" not in circuit


def test_circuit_without_control_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.retention_circuit(RETENTION.replace(".control", "* control"), "/project")


def test_storage_nodes_become_last_ports():
    ported = characterise.netlist_with_ports(CELLS)
    header = ported.splitlines()[0].split()
    assert header[:6] == [".subckt", "column", "VDD", "VSS", "WWL0", "DIN"]
    assert header[-16:] == ["xcell%d_sn" % row for row in range(16)]
    assert ported.splitlines()[1:] == CELLS.splitlines()[1:]


def test_schematic_column_has_no_storage_ports():
    with pytest.raises(characterise.CharacteriseError):
        characterise.netlist_with_ports(CELLS.replace("xcell7_sn", "sn"))


def test_instance_gets_storage_nodes_before_its_cell():
    circuit = characterise.retention_circuit(RETENTION, "/project")
    line = [line for line in characterise.with_storage_ports(circuit).splitlines()
            if line.startswith("Xcolumn")][0]
    words = line.split()
    assert words[-17:] == ["sn%d" % row for row in range(16)] + ["column"]
    assert words[1:4] == ["VDD", "0", "wwl0"]


def test_t1_of_cell_zero():
    assert characterise.t1_device(CELLS) == "@m.xcolumn.x0.msky130_fd_pr__nfet_01v8[delvto]"
    with pytest.raises(characterise.CharacteriseError):
        characterise.t1_device(CELLS.replace("X0 xcell0_sn", "X0 xcell1_sn"))


# ----------------------------------------------------------------------------
# Storage current and capacitance
# ----------------------------------------------------------------------------

def staircase_waves(plan, capacitance, leakage, sign=1.0):
    """Waves of a node of fixed capacitance whose leakage follows the level,
    with the charging current flat over each edge."""
    tiny = plan.edge * 1e-3
    time = list(np.linspace(0, plan.step_start(1) - tiny, 50))
    volts = [plan.levels[0]] * len(time)
    charging = [0.0] * len(time)
    for index in range(1, len(plan.levels)):
        start, low, high = plan.step_start(index), plan.levels[index], plan.levels[index - 1]
        rate = (low - high) / plan.edge
        time += [start, start + tiny, start + plan.edge - tiny, start + plan.edge]
        volts += [high, high + rate * tiny, low - rate * tiny, low]
        charging += [0.0, capacitance * rate, capacitance * rate, 0.0]
        flat = np.linspace(start + plan.edge + tiny, plan.step_start(index + 1) - tiny, 50)
        time += list(flat)
        volts += [low] * len(flat)
        charging += [0.0] * len(flat)
    time, volts = np.array(time), np.array(volts)
    delivered = np.array(charging) + leakage(volts)
    waves = {"time": time}
    for row in range(16):
        waves["i(vforce%d)" % row] = -sign * delivered * (1 + 0.01 * row)
    return waves


def leakage(volts):
    return 1e-15 * np.exp(volts / 0.1)


def test_current_and_capacitance_known_answer():
    plan = characterise.Plan(targets=[0.5] * 16, levels=characterise.staircase(1.0), step=1e-3)
    waves = staircase_waves(plan, 8e-15, leakage)
    current, change, capacitance = characterise.current_and_capacitance(waves, plan)
    for index, level in enumerate(plan.levels):
        assert current[0, index] == pytest.approx(leakage(level), rel=0.01)
        assert current[15, index] == pytest.approx(1.15 * leakage(level), rel=0.01)
        if index:
            # the step's leakage is taken at its lower end, so allow for it
            assert capacitance[0, index] == pytest.approx(8e-15, rel=0.05)
    assert np.max(change) < 1e-6


def test_swapped_sign_gives_no_table():
    plan = characterise.Plan(targets=[0.5] * 16, levels=characterise.staircase(1.0), step=1e-3)
    current, _, capacitance = characterise.current_and_capacitance(
        staircase_waves(plan, 8e-15, leakage, sign=-1.0), plan)
    assert np.all(current < 0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check_table(characterise.typical_table(plan.levels, np.abs(current),
                                                            capacitance, 1.0))


def test_table_is_geometric_mean_and_ascending():
    levels = [0.15, 0.10, 0.05]
    current = np.array([[1e-15, 1e-16, 1e-17]] * 8 + [[4e-15, 4e-16, 4e-17]] * 8)
    capacitance = np.array([[np.nan, 9e-15, 8e-15]] * 16)
    table = characterise.typical_table(levels, current, capacitance, 0.12)
    assert [point[0] for point in table] == [0.05, 0.10, 0.15]
    assert table[0][1] == pytest.approx(2e-17)
    assert table[2][1] == pytest.approx(2e-15)
    assert table[2][2] == pytest.approx(9e-15)
    characterise.check_table(table)


def test_table_stops_three_levels_beyond_the_first_above_the_written_one():
    levels = characterise.staircase(1.35)
    current = np.ones((16, len(levels))) * 1e-15
    capacitance = np.ones((16, len(levels))) * 8e-15
    table = characterise.typical_table(levels, current, capacitance, 0.93)
    assert table[-1][0] == pytest.approx(1.1)
    assert table[-4][0] == pytest.approx(0.95)
    assert table[-5][0] == pytest.approx(0.9)
    assert table[0][0] == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# Fail levels
# ----------------------------------------------------------------------------

def reads(shifts, threshold=-0.04):
    """One read a cell, with margin rising 3 V/V through the threshold at
    0.47 V plus the cell's own shift along the level."""
    results = []
    for row in range(16):
        level = 0.38 + 0.012 * row
        margin = threshold + 3.0 * (level - 0.47 - shifts[row])
        results.append((level, margin, margin >= threshold, level))
    return results


def test_fail_levels_known_answer():
    shifts = [0.0] * 16
    shifts[4] = 0.01
    shifts[11] = -0.008
    levels, threshold = characterise.fail_levels(reads(shifts))
    assert threshold == pytest.approx(-0.04, abs=0.02)
    for row in range(16):
        assert levels[row] == pytest.approx(0.47 + shifts[row], abs=0.006)


def test_fail_levels_need_a_zero():
    results = [(level, margin + 10, True, after) for level, margin, _, after in reads([0.0] * 16)]
    with pytest.raises(characterise.CharacteriseError):
        characterise.fail_levels(results)


def test_reads_deciding_either_way_close_to_the_threshold_are_taken():
    results = reads([0.0] * 16)
    ones = sorted((margin, row) for row, (_, margin, one, _) in enumerate(results) if one)
    zeros = sorted((margin, row) for row, (_, margin, one, _) in enumerate(results) if not one)
    level, margin, _, after = results[zeros[-1][1]]
    results[zeros[-1][1]] = (level, ones[0][0] + 0.001, False, after)
    characterise.fail_levels(results)


def test_fail_above_a_pass_is_refused():
    results = reads([0.0] * 16)
    level, margin, _, after = results[15]
    results[15] = (level, margin, False, after)
    with pytest.raises(characterise.CharacteriseError):
        characterise.fail_levels(results)


# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------

def test_garbled_waves_fail():
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_waves(CASES / "garbled_waves.txt")


def test_ragged_waves_fail():
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_waves(CASES / "ragged_waves.txt")


def test_missing_waves_fail():
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_waves(CASES / "no_such_waves.txt")


def test_log_value_must_be_single():
    assert characterise.logged("t1_delvto_v = 1.5e-3\n", "t1_delvto_v") == 1.5e-3
    with pytest.raises(characterise.CharacteriseError):
        characterise.logged("t1_delvto_v = 1\nt1_delvto_v = 2\n", "t1_delvto_v")
    with pytest.raises(characterise.CharacteriseError):
        characterise.logged("nothing here\n", "t1_delvto_v")


def test_parameter_file_reads_back():
    table = [(0.05, 1e-17, 9e-15), (0.10, 2e-17, 9.1e-15)]
    text = characterise.parameter_file("tt", 27, 1.8, [0.95] * 16, -0.26, 0.47, 4e-5, table,
                                       [1.0] * 16, [0.47] * 16, [], "a test")
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    keys = {words[0]: words[1:] for words in lines if words[0] not in ("point", "cell")}
    assert keys["corner"] == ["tt"]
    assert float(keys["points"][0]) == 2
    points = [words for words in lines if words[0] == "point"]
    assert [float(value) for value in points[1][1:]] == pytest.approx([0.10, 2e-17, 9.1e-15])
    assert len([words for words in lines if words[0] == "cell"]) == 16
    assert text.startswith("#") and "generated" in text.splitlines()[0]


def test_cells_drawing_into_the_node_far_below_the_fail_are_left_out():
    levels = characterise.staircase(1.0)
    current = np.tile(leakage(np.array(levels)), (16, 1))
    low = levels.index(0.1)
    current[3, low] = -4e-19
    assert characterise.table_bottom(levels, current, 0.47, 0.95) == pytest.approx(0.15)
    table = characterise.typical_table(levels, current, np.full(current.shape, 8e-15), 0.95, 0.15)
    assert table[0][0] == pytest.approx(0.15)
    characterise.check_table(table)


def test_cells_drawing_into_the_node_above_the_table_are_ignored():
    levels = characterise.staircase(1.35)
    current = np.tile(leakage(np.array(levels)), (16, 1))
    current[15, levels.index(1.35)] = -2e-17
    assert characterise.table_bottom(levels, current, 0.47, 0.95) == pytest.approx(0.05)


def test_cells_drawing_into_the_node_near_the_fail_fail():
    levels = characterise.staircase(1.0)
    current = np.tile(leakage(np.array(levels)), (16, 1))
    current[3, levels.index(0.4)] = -4e-19
    with pytest.raises(characterise.CharacteriseError):
        characterise.table_bottom(levels, current, 0.47, 0.95)


def test_read_gain_is_written_down_and_taken_as_no_loss():
    table = [(0.05, 1e-17, 9e-15), (0.10, 2e-17, 9.1e-15)]
    gain = characterise.parameter_file("sf_cold", -40, 1.62, [0.79] * 16, -0.26, 0.50, -1.1e-4, table,
                                       [1.0] * 16, [0.50] * 16, [], "a test")
    loss = characterise.parameter_file("tt", 27, 1.8, [0.95] * 16, -0.26, 0.47, 4.4e-5, table,
                                       [1.0] * 16, [0.47] * 16, [], "a test")
    assert "read_loss_v     0\n" in gain and "-0.00011 V" in gain
    assert "read_loss_v     4.4e-05\n" in loss and "taken as 0" not in loss


def test_tolerances_are_the_retention_decks_own():
    text = (pathlib.Path(__file__).resolve().parents[1] / "benches" / "retention.sp").read_text()
    lines = characterise.corner_tolerances(text)
    assert lines.startswith("let inverse = 1/(celsius")
    assert "let floor_current = exp(lnleak)/3/100*search_tolerance_scale" in lines
    assert lines.rstrip().endswith("let charge_tolerance = floor_current*guess/1e-3")
    with pytest.raises(characterise.CharacteriseError):
        characterise.corner_tolerances(text.replace("let charge_tolerance = floor", "let charge = floor"))


def test_without_signoff_the_command_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert characterise.main([]) == 1


def test_missing_retention_deck_fails(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "cells.spice").write_text(CELLS)
    assert characterise.main(["--retention", str(tmp_path / "none.sp")]) == 1
    assert math.isfinite(1.0)

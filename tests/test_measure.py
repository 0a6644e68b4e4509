# ============================================================================
# test_measure.py : read errors and device stress on known signals
# ============================================================================

import pathlib

import numpy as np
import pytest

from sessionbuffer import measure

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8


# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------

def write_waves(path, columns, stop_ns=70.0, step_ns=0.1):
    """wrdata-style text from functions of time in ns."""
    time_ns = np.arange(0.0, stop_ns + step_ns / 2, step_ns)
    names = ["time"] + list(columns)
    rows = [time_ns * 1e-9] + [np.vectorize(func)(time_ns) for func in columns.values()]
    table = np.column_stack(rows)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join("%.8e" % value for value in row) + "\n")
    return path


def dout_bit(bit, words, valid_after_ns=4.0):
    """DOUT bit that takes each read's word valid_after_ns after CLK rise.

    words maps a cycle index to the word that appears in it.
    """
    def level(time_ns):
        value = 0
        for cycle, word in sorted(words.items()):
            if time_ns >= 15 + cycle * 10 + valid_after_ns:
                value = (word >> bit) & 1
        return VDD * value
    return level


def short_waves(tmp_path, words, rep_q=lambda t: VDD if t > 50 else 0.0, **kwargs):
    columns = {"v(vdd)": lambda t: VDD}
    for bit in range(4):
        columns["v(dout%d)" % bit] = dout_bit(bit, words, **kwargs)
    columns["v(rep_q)"] = rep_q
    return measure.read_waves(write_waves(tmp_path / "waves.txt", columns))


SCHEDULE = measure.read_schedule(CASES / "short.schedule")


# ----------------------------------------------------------------------------
# Read errors
# ----------------------------------------------------------------------------

def test_clean_reads_count_zero(tmp_path):
    waves = short_waves(tmp_path, {2: 0x5, 3: 0xA})
    assert measure.read_errors(SCHEDULE, waves) == {
        "bit_errors": 0, "dout_hold_errors": 0, "replica_bit_errors": 0}


def test_each_wrong_bit_counts_once(tmp_path):
    # two bits wrong in the first read, one in the second
    waves = short_waves(tmp_path, {2: 0x5 ^ 0x3, 3: 0xA ^ 0x8})
    errors = measure.read_errors(SCHEDULE, waves)
    assert errors["bit_errors"] == 3


def test_late_dout_is_an_error(tmp_path):
    # valid 6 ns after CLK rise still counts as read, 9.5 ns is too late
    assert measure.read_errors(SCHEDULE, short_waves(tmp_path, {2: 0x5, 3: 0xA},
                                                     valid_after_ns=6.0))["bit_errors"] == 0
    late = measure.read_errors(SCHEDULE, short_waves(tmp_path, {2: 0x5, 3: 0xA},
                                                     valid_after_ns=9.5))
    assert late["bit_errors"] == 6


def test_sampled_before_next_rise(tmp_path):
    # a word that arrives only at the next rise must not rescue the read
    waves = short_waves(tmp_path, {3: 0x5, 4: 0xA}, valid_after_ns=0.0)
    assert measure.read_errors(SCHEDULE, waves)["bit_errors"] == 6


def test_dout_change_outside_read_is_a_hold_error(tmp_path):
    # the idle cycle 4 must keep 0xA; here it drops bit 1
    waves = short_waves(tmp_path, {2: 0x5, 3: 0xA, 4: 0x8})
    errors = measure.read_errors(SCHEDULE, waves)
    assert errors["bit_errors"] == 0
    assert errors["dout_hold_errors"] == 1


def test_replica_read_error(tmp_path):
    waves = short_waves(tmp_path, {2: 0x5, 3: 0xA}, rep_q=lambda t: 0.0)
    assert measure.read_errors(SCHEDULE, waves)["replica_bit_errors"] == 1


def test_threshold_is_half_supply(tmp_path):
    # 1.0 V is a one at 1.8 V but a zero at 2.4 V
    columns = {"v(vdd)": lambda t: VDD, "v(dout0)": lambda t: 1.0 if t > 36 else 0.0,
               "v(rep_q)": lambda t: 0.0}
    schedule = measure.Schedule(10.0, 15.0, [("W", 0, 1, "I", 0, 0), ("I", 0, 0, "I", 0, 0),
                                             ("R", 0, 0, "I", 0, 0)])
    waves = measure.read_waves(write_waves(tmp_path / "a.txt", columns, stop_ns=50))
    assert measure.read_errors(schedule, waves)["bit_errors"] == 0
    columns["v(vdd)"] = lambda t: 2.4
    waves = measure.read_waves(write_waves(tmp_path / "b.txt", columns, stop_ns=50))
    assert measure.read_errors(schedule, waves)["bit_errors"] == 1


def test_both_enables_write_nothing(tmp_path):
    # a B cycle leaves the old word, so reading it back is clean
    schedule = measure.Schedule(10.0, 15.0, [("W", 0, 1, "I", 0, 0), ("B", 0, 0, "I", 0, 0),
                                             ("R", 0, 0, "I", 0, 0)])
    columns = {"v(vdd)": lambda t: VDD, "v(dout0)": lambda t: VDD if t > 40 else 0.0}
    waves = measure.read_waves(write_waves(tmp_path / "w.txt", columns, stop_ns=50))
    assert measure.read_errors(schedule, waves)["bit_errors"] == 0


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

def stress_waves(tmp_path):
    columns = {
        "v(a)": lambda t: 1.2 if 10 < t < 11 else 0.0,
        "v(b)": lambda t: -0.3 if 20 < t < 21 else 0.1,
        "v(c)": lambda t: 1.9 if 30 < t < 31 else 0.9,
    }
    return measure.read_waves(write_waves(tmp_path / "s.txt", columns, stop_ns=40))


def test_peak_takes_the_worst_device_in_either_order(tmp_path):
    waves = stress_waves(tmp_path)
    low = ("a", "0")         # 1.2 V
    high = ("c", "b")        # 1.9 - 0.1 = 1.8 V, and 0.9 + 0.3 = 1.2 V
    assert measure.peak_device_voltage(waves, {"x": low, "y": high}) == pytest.approx(1.8)
    assert measure.peak_device_voltage(waves, {"y": high, "x": low}) == pytest.approx(1.8)


def test_peak_counts_negative_differences(tmp_path):
    waves = stress_waves(tmp_path)
    # b against c is 0.1 - 1.9 at worst, a negative difference of 1.8 V
    assert measure.peak_device_voltage(waves, {"z": ("b", "c")}) == pytest.approx(1.8)
    assert measure.peak_device_voltage(waves, {"z": ("b", "a")}) == pytest.approx(1.1)


def test_peak_needs_every_terminal(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.peak_device_voltage(stress_waves(tmp_path), {"x": ("a", "missing")})


# ----------------------------------------------------------------------------
# Bad inputs fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_waves.txt", "ragged_waves.txt", "absent.txt"])
def test_bad_waves_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(CASES / name)


@pytest.mark.parametrize("name", ["garbled.schedule", "hold.schedule", "absent.schedule"])
def test_bad_schedules_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_schedule(CASES / name)


def test_empty_devices_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_devices(CASES / "empty.devices")


def test_missing_dout_fails(tmp_path):
    waves = measure.read_waves(write_waves(tmp_path / "w.txt", {"v(vdd)": lambda t: VDD}))
    with pytest.raises(measure.MeasureError):
        measure.read_errors(SCHEDULE, waves)


def test_read_before_write_fails(tmp_path):
    schedule = measure.Schedule(10.0, 15.0, [("R", 3, 0, "I", 0, 0)])
    waves = short_waves(tmp_path, {})
    with pytest.raises(measure.MeasureError):
        measure.read_errors(schedule, waves)


def test_waves_too_short_fail(tmp_path):
    columns = {"v(vdd)": lambda t: VDD, "v(dout0)": lambda t: 0.0}
    waves = measure.read_waves(write_waves(tmp_path / "w.txt", columns, stop_ns=30))
    with pytest.raises(measure.MeasureError):
        measure.read_errors(SCHEDULE, waves)


def test_command_line_prints_figures_and_fails_on_bad_input(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    short_waves(tmp_path, {2: 0x5, 3: 0xA})
    assert measure.main([str(CASES / "short.schedule"), "waves.txt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "bit_errors = 0" in printed
    assert measure.main([str(CASES / "garbled.schedule"), "waves.txt"]) == 1
    assert measure.main([str(CASES / "short.schedule"), "absent.txt"]) == 1

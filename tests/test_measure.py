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
        "bit_errors": 0, "dout_hold_errors": 0, "replica_bit_errors": 0, "replica_reads": 1}


# ----------------------------------------------------------------------------
# Replica port driven by the calibrator
# ----------------------------------------------------------------------------

def pin(levels_by_cycle):
    """A replica pin launched at each CLK fall, at the level of its cycle."""
    def level(time_ns):
        value = 0
        for cycle, high in sorted(levels_by_cycle.items()):
            if time_ns >= 15 + cycle * 10 - 5:
                value = high
        return VDD * value
    return level


def calibrator_waves(tmp_path, rep_q):
    """Replica writes a one into cell 2 in cycle 0 and reads it in cycle 4."""
    columns = {"v(vdd)": lambda t: VDD}
    for bit in range(4):
        columns["v(dout%d)" % bit] = dout_bit(bit, {2: 0x5, 3: 0xA})
    columns["v(rep_q)"] = rep_q
    columns["v(rep_we)"] = pin({0: 1, 1: 0})
    columns["v(rep_re)"] = pin({4: 1, 5: 0})
    columns["v(rep_d)"] = pin({0: 1, 1: 0})
    columns["v(rep_addr0)"] = pin({0: 0, 4: 0})
    columns["v(rep_addr1)"] = pin({0: 1, 5: 0})
    columns["v(rep_addr2)"] = pin({})
    return measure.read_waves(write_waves(tmp_path / "waves.txt", columns))


def idle_replica():
    return measure.dataclasses.replace(SCHEDULE, cycles=[cycle[:3] + ("I", 0, 0) for cycle in SCHEDULE.cycles])


def test_replica_operations_come_from_the_pins(tmp_path):
    waves = calibrator_waves(tmp_path, lambda t: VDD if t > 58 else 0.0)
    schedule = measure.replica_operations(idle_replica(), waves)
    assert [cycle[3:] for cycle in schedule.cycles] == [
        ("W", 2, 1), ("I", 0, 0), ("I", 0, 0), ("I", 0, 0), ("R", 2, 0)]
    errors = measure.read_errors(schedule, waves)
    assert errors["replica_reads"] == 1 and errors["replica_bit_errors"] == 0


def test_a_wrong_calibrator_read_counts(tmp_path):
    waves = calibrator_waves(tmp_path, lambda t: 0.0)
    errors = measure.read_errors(measure.replica_operations(idle_replica(), waves), waves)
    assert errors["replica_bit_errors"] == 1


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


def test_peak_names_the_device_terminals_and_time(tmp_path):
    waves = stress_waves(tmp_path)
    voltage, name, first, second, time_ns = measure.peak_device_stress(
        waves, {"x": ("a", "0"), "y": ("c", "b")})
    assert (name, first, second) == ("y", "c", "b")
    assert voltage == pytest.approx(1.8)
    assert 30 < time_ns < 31


def test_peak_needs_every_terminal(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.peak_device_voltage(stress_waves(tmp_path), {"x": ("a", "missing")})


# ----------------------------------------------------------------------------
# Zero-read margin
# ----------------------------------------------------------------------------

# row 1 holds 0, row 2 holds 1; cycles 2 and 4 read a zero, cycle 3 a one
MARGIN_SCHEDULE = measure.Schedule(10.0, 15.0, [
    ("W", 1, 0, "I", 0, 0), ("W", 2, 1, "I", 0, 0), ("R", 1, 0, "I", 0, 0),
    ("R", 2, 0, "I", 0, 0), ("R", 1, 0, "I", 0, 0), ("I", 0, 0, "I", 0, 0)])


def margin_waves(tmp_path, rbl_at_strobe, strobe_ns=2.0):
    """RBL steps to the given level per cycle just before SAE rises."""
    def rbl(time_ns):
        cycle = int((time_ns - 15) // 10)
        return rbl_at_strobe.get(cycle, VDD) if (time_ns - 15) % 10 > 1.0 else VDD

    def sae(time_ns):
        return VDD if (time_ns - 15) % 10 > strobe_ns and (time_ns - 15) % 10 < 5 else 0.0

    columns = {"v(vdd)": lambda t: VDD, "v(rbl)": rbl, "v(vref)": lambda t: VDD - 0.2,
               "v(sae)": sae, "v(dout0)": lambda t: 0.0}
    return measure.read_waves(write_waves(tmp_path / "m.txt", columns, stop_ns=80))


def test_zero_margin_known_answer(tmp_path):
    waves = margin_waves(tmp_path, {2: 1.70, 3: 0.2, 4: 1.75})
    margins = measure.zero_read_margins(MARGIN_SCHEDULE, waves, "rbl", "vref", "sae")
    assert [index for index, _margin in margins] == [2, 4]
    assert margins[0][1] == pytest.approx(100.0, abs=0.5)
    assert margins[1][1] == pytest.approx(150.0, abs=0.5)


def test_zero_margin_worst_in_either_order(tmp_path):
    for first, second in ((1.55, 1.75), (1.75, 1.55)):
        waves = margin_waves(tmp_path, {2: first, 3: 0.2, 4: second})
        margins = measure.zero_read_margins(MARGIN_SCHEDULE, waves, "rbl", "vref", "sae")
        assert min(margin for _index, margin in margins) == pytest.approx(-50.0, abs=0.5)


def test_zero_margin_below_vref_is_negative(tmp_path):
    waves = margin_waves(tmp_path, {2: 1.52, 3: 0.2, 4: 1.75})
    margins = measure.zero_read_margins(MARGIN_SCHEDULE, waves, "rbl", "vref", "sae")
    assert margins[0][1] == pytest.approx(-80.0, abs=0.5)


def test_zero_margin_without_strobe_fails(tmp_path):
    waves = margin_waves(tmp_path, {2: 1.70, 3: 0.2, 4: 1.75}, strobe_ns=6.0)
    with pytest.raises(measure.MeasureError):
        measure.zero_read_margins(MARGIN_SCHEDULE, waves, "rbl", "vref", "sae")


def test_zero_margin_without_zero_read_fails(tmp_path):
    schedule = measure.Schedule(10.0, 15.0, [("W", 2, 1, "I", 0, 0), ("R", 2, 0, "I", 0, 0)])
    waves = margin_waves(tmp_path, {})
    with pytest.raises(measure.MeasureError):
        measure.zero_read_margins(schedule, waves, "rbl", "vref", "sae")


def test_zero_margin_needs_its_nodes(tmp_path):
    waves = margin_waves(tmp_path, {2: 1.70, 3: 0.2, 4: 1.75})
    with pytest.raises(measure.MeasureError):
        measure.zero_read_margins(MARGIN_SCHEDULE, waves, "rbl", "absent", "sae")


# ----------------------------------------------------------------------------
# Write time
# ----------------------------------------------------------------------------

# row 3 written 0, 1, 0, with a write to row 2 between that must be skipped
WRITE_SCHEDULE = measure.Schedule(10.0, 15.0, [
    ("W", 3, 0, "I", 0, 0), ("W", 3, 1, "I", 0, 0), ("W", 2, 1, "I", 0, 0),
    ("W", 3, 0, "I", 0, 0), ("I", 0, 0, "I", 0, 0)])


def wordline(time_ns):
    """Rises 1 to 1.2 ns into cycles 0, 1 and 3, falls 5 to 5.2 ns."""
    cycle, offset = int((time_ns - 15) // 10), (time_ns - 15) % 10
    if cycle not in (0, 1, 3) or offset < 1.0 or offset > 5.2:
        return 0.0
    return VDD * min(1.0, (offset - 1.0) / 0.2, (5.2 - offset) / 0.2)


def storage_node(settle_one_ns, settle_zero_ns, dip=False):
    """Linear ramps that start at the wordline's half-supply point (1.1 ns)."""
    def level(time_ns):
        cycle, offset = int((time_ns - 15) // 10), (time_ns - 15) % 10
        if cycle < 1:
            return 0.0
        if cycle == 1:
            value = min(1.0, max(0.0, (offset - 1.1) / settle_one_ns))
            if dip and 3.0 < offset < 3.5:
                value = 0.85
            return value if offset < 6 else 1.0
        if cycle == 2 or (cycle == 3 and offset < 1.1):
            return 1.0
        return max(0.0, 1.0 - (offset - 1.1) / settle_zero_ns)
    return level


def write_waves_for(tmp_path, one_ns, zero_ns, dip=False):
    columns = {"v(vdd)": lambda t: VDD, "v(wwl3)": wordline,
               "v(sn)": storage_node(one_ns, zero_ns, dip)}
    return measure.read_waves(write_waves(tmp_path / "w.txt", columns, stop_ns=65,
                                          step_ns=0.01))


def test_write_time_known_answer(tmp_path):
    # 90% of a linear ramp is reached at 0.9 of its length
    times = measure.write_times(WRITE_SCHEDULE, write_waves_for(tmp_path, 1.0, 2.0),
                                "sn", "wwl3", 3)
    assert [index for index, _time in times] == [1, 3]
    assert times[0][1] == pytest.approx(0.9, abs=0.02)
    assert times[1][1] == pytest.approx(1.8, abs=0.02)


def test_write_time_worst_in_either_order(tmp_path):
    for one_ns, zero_ns in ((1.0, 2.0), (2.0, 1.0)):
        times = measure.write_times(WRITE_SCHEDULE, write_waves_for(tmp_path, one_ns, zero_ns),
                                    "sn", "wwl3", 3)
        assert max(time for _index, time in times) == pytest.approx(1.8, abs=0.02)


def test_write_time_takes_the_last_crossing(tmp_path):
    # the node dips below 90% at 3.0 ns and comes back at 3.5 ns
    times = measure.write_times(WRITE_SCHEDULE, write_waves_for(tmp_path, 1.0, 2.0, dip=True),
                                "sn", "wwl3", 3)
    assert times[0][1] == pytest.approx(3.5 - 1.1, abs=0.02)


def test_write_time_without_a_change_fails(tmp_path):
    schedule = measure.Schedule(10.0, 15.0, [("W", 3, 0, "I", 0, 0), ("W", 3, 0, "I", 0, 0)])
    with pytest.raises(measure.MeasureError):
        measure.write_times(schedule, write_waves_for(tmp_path, 1.0, 2.0), "sn", "wwl3", 3)


def test_write_time_the_wrong_way_fails(tmp_path):
    # a zero written where the node rises
    columns = {"v(vdd)": lambda t: VDD, "v(wwl3)": wordline,
               "v(sn)": lambda t: storage_node(1.0, 2.0)(t) if t < 45 else 1.0 + 0.05 * (t - 45)}
    waves = measure.read_waves(write_waves(tmp_path / "w.txt", columns, stop_ns=65))
    with pytest.raises(measure.MeasureError):
        measure.write_times(WRITE_SCHEDULE, waves, "sn", "wwl3", 3)


def test_write_time_needs_the_wordline_pulse(tmp_path):
    waves = write_waves_for(tmp_path, 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.write_times(WRITE_SCHEDULE, waves, "sn", "sn", 3)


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
    assert not any(line.startswith("zero_read_margin_mv") for line in printed)
    assert measure.main([str(CASES / "garbled.schedule"), "waves.txt"]) == 1
    assert measure.main([str(CASES / "short.schedule"), "absent.txt"]) == 1


def test_command_line_prints_the_worst_zero_margin(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    schedule = tmp_path / "margin.schedule"
    schedule.write_text("period_ns 10\nfirst_rise_ns 15\nhold_after none\n"
                        "0 W 1 0000 I 0 0\n1 W 2 0001 I 0 0\n2 R 1 0000 I 0 0\n"
                        "3 R 2 0000 I 0 0\n4 R 1 0000 I 0 0\n5 I 0 0000 I 0 0\n")
    margin_waves(tmp_path, {2: 1.75, 3: 0.2, 4: 1.62})
    (tmp_path / "m.txt").rename(tmp_path / "waves.txt")
    argv = [str(schedule), "waves.txt", "--zero-margin", "rbl", "vref", "sae"]
    assert measure.main(argv) == 0
    assert "zero_read_margin_mv = 20.0" in capsys.readouterr().out.splitlines()
    assert measure.main(argv[:-1] + ["absent"]) == 1

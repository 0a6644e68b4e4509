# ============================================================================
# test_stimulus.py : schedules and launch edges of the bench sources
# ============================================================================

import math
import re

import pytest

from sessionbuffer import measure, stimulus


def points(text, pin):
    """(time string, level string) pairs of one PWL source."""
    pairs = []
    for line in text.split("Vsrc_%s " % pin, 1)[1].splitlines()[1:]:
        time, level = line[2:].split()
        if line.endswith(")"):
            pairs.append((time, level[:-1]))
            return pairs
        pairs.append((time, level))
    raise AssertionError("PWL of %s does not close" % pin)


def test_data_launches_exactly_at_clock_fall():
    cycles = [stimulus.Cycle("W", 1, 1), stimulus.Cycle("R", 1)]
    text = stimulus.sources(cycles, ["addr0", "we", "re"])
    clock = points(text, "clk")
    # first fall of CLK is centred on 20 ns, the launch before cycle 1
    assert ("19.95n", "{vdd}") in clock and ("20.05n", "0") in clock
    assert points(text, "re") == [("0", "0"), ("19.95n", "0"), ("20.05n", "{vdd}"),
                                  ("35n", "{vdd}")]
    # WE rises before cycle 0 and falls before cycle 1
    assert points(text, "we") == [("0", "0"), ("9.95n", "0"), ("10.05n", "{vdd}"),
                                  ("19.95n", "{vdd}"), ("20.05n", "0"), ("35n", "0")]


def test_pin_levels_of_both_ports():
    cycle = stimulus.Cycle("B", 0b1010, 0x8001, "R", 0b101, 1)
    levels = {pin: stimulus.pin_level(cycle, pin) for pin in stimulus.MACRO_PINS}
    assert [levels["addr%d" % bit] for bit in range(4)] == [0, 1, 0, 1]
    assert levels["we"] == 1 and levels["re"] == 1
    assert levels["din0"] == 1 and levels["din15"] == 1 and levels["din1"] == 0
    assert [levels["rep_addr%d" % bit] for bit in range(3)] == [1, 0, 1]
    assert levels["rep_we"] == 0 and levels["rep_re"] == 1 and levels["rep_d"] == 1
    with pytest.raises(ValueError):
        stimulus.pin_level(cycle, "nokit")


def test_checkerboard_schedule_reads_back(tmp_path):
    path = tmp_path / "checkerboard.schedule"
    path.write_text(stimulus.schedule_text(stimulus.checkerboard()))
    schedule = measure.read_schedule(path)
    reads = [cycle for cycle in schedule.cycles if cycle[0] == "R"]
    assert len(schedule.cycles) == 66
    assert len(reads) * 16 == 512
    # rows alternate 5555 and aaaa, then the inverse
    writes = [cycle for cycle in schedule.cycles if cycle[0] == "W"]
    assert [cycle[2] for cycle in writes[:2]] == [0x5555, 0xAAAA]
    assert [cycle[2] for cycle in writes[16:18]] == [0xAAAA, 0x5555]


def test_check_reports_stale_files(tmp_path):
    assert stimulus.main([str(tmp_path)]) == 0
    assert stimulus.main(["--check", str(tmp_path)]) == 0
    (tmp_path / "retention.sp").write_text("* edited\n")
    assert stimulus.main(["--check", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Retention trial
# ----------------------------------------------------------------------------

def evaluate(expression, **values):
    """Value of a {...} time or level with ngspice suffixes and parameters."""
    body = expression.strip("{}")
    body = re.sub(r"(\d+(?:\.\d+)?)n\b", r"(\1e-9)", body)
    return eval(body, {"floor": math.floor, "max": max}, values)


def test_every_cell_of_a_round_waits_the_same():
    text = stimulus.retention_sources()
    clock = [time for time, level in points(text, "clk")]
    rises = [time for time, level in points(text, "clk") if "slots2>" in level][0::2]
    assert len(rises) == stimulus.RETENTION_ROWS
    holds = {"hold%d" % index: index * 1e-3 for index in range(1, 5)}
    for slot, time in enumerate(rises):
        write = 15e-9 + slot * 10e-9 + 0.05e-9
        # 170 ns from write to read plus the hold of round 2
        assert abs(evaluate(time, **holds) - write - 170e-9 - 2e-3) < 1e-15
    assert ".csparam schedule_offset     = 165n" in text
    assert len(clock) == 1 + 4 * (17 + 4 * stimulus.RETENTION_ROWS)


def test_only_the_first_slots_of_a_round_pulse():
    text = stimulus.retention_sources()
    levels = [level for time, level in points(text, "clk") if "slots3>" in level]
    highs = [evaluate(level, vdd=1.8, slots3=2) for level in levels]
    # two pulses of two high points each, then nothing
    assert highs[:4] == [1.8, 1.8, 1.8, 1.8] and set(highs[4:]) == {0}


def test_address_follows_the_row_of_each_slot():
    text = stimulus.retention_sources()
    for row in (13, 6):
        bits = []
        for bit in range(4):
            level = [level for time, level in points(text, "addr%d" % bit)
                     if "row5/" in level][0]
            bits.append(evaluate(level, vdd=1, row5=row))
        assert bits == [(row >> bit) & 1 for bit in range(4)]


def test_gates_rise_in_time_for_spaced_holds():
    holds = {"hold1": 400e-6, "hold2": 404e-6, "hold3": 408e-6, "hold4": 412e-6,
             "slots1": 16, "slots2": 1, "slots3": 16, "slots4": 16,
             "fine1": 1, "fine2": 1, "fine3": 1, "fine4": 1}
    for gate in (stimulus.pace_gate(), stimulus.sense_gate()):
        times = [evaluate(time, **holds) for time, level in gate]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # the sense window covers the access half of a read, from 1 ns on
    sense = [(evaluate(time, **holds), level) for time, level in stimulus.sense_gate()]
    starts = [time for time, level in sense if level.startswith("{fine1")][::2]
    assert abs(starts[0] - (400e-6 + 186e-9)) < 1e-15


def test_prime_cycle_reads_unless_told_to_write():
    text = stimulus.retention_sources()
    assert ("170.05n", "{vdd*prime_write}") in points(text, "we")
    assert ("170.05n", "{vdd*(1-prime_write)}") in points(text, "re")


def test_stale_retention_schedule_is_reported(tmp_path):
    assert stimulus.main([str(tmp_path)]) == 0
    (tmp_path / "retention.schedule").write_text("# edited\n")
    assert stimulus.main(["--check", str(tmp_path)]) == 1

# ============================================================================
# test_stimulus.py : schedules and launch edges of the bench sources
# ============================================================================

import re

import pytest

from sessionbuffer import measure, stimulus


def points(text, pin):
    """(time string, level string) pairs of one PWL source."""
    block = text.split("Vsrc_%s " % pin, 1)[1].split(")", 1)[0]
    return re.findall(r"\+ (\S+) (\S+)", block)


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


def test_hold_shifts_only_later_cycles():
    cycles = [stimulus.Cycle("W", 0, 1), stimulus.Cycle("I"), stimulus.Cycle("R", 0)]
    text = stimulus.sources(cycles, ["re"], hold_after=1)
    # cycle 2 launches at the fall of cycle 1, which ends the hold
    assert points(text, "re") == [("0", "0"), ("{29.95n+hold}", "0"),
                                  ("{30.05n+hold}", "{vdd}"), ("{45n+hold}", "{vdd}")]
    clock = points(text, "clk")
    assert ("14.95n", "0") in clock
    assert ("{34.95n+hold}", "0") in clock and ("24.95n", "0") in clock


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


def test_pace_stops_for_the_hold():
    cycles = [stimulus.Cycle("W", 0, 1), stimulus.Cycle("I"), stimulus.Cycle("R", 0)]
    text = stimulus.sources(cycles, ["re"], hold_after=1)
    pace = [time for time, _ in points(text, "pace")]
    fixed = [float(time[:-1]) for time in pace if not time.startswith("{")]
    shifted = [float(time[1:].split("n")[0]) for time in pace if time.startswith("{")]
    # fixed points end before the CLK fall of cycle 1, shifted ones start at its end
    assert fixed[0] == 0 and abs(fixed[-1] - 29.5) < 1e-9
    assert abs(shifted[0] - 30.0) < 1e-9 and abs(shifted[-1] - 45.0) < 1e-9
    assert all(abs(b - a - 0.5) < 1e-9 for a, b in zip(fixed, fixed[1:]))
    assert "Vsrc_pace" not in stimulus.sources(cycles, ["re"])

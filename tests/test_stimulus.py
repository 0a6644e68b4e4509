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
    holds = {"hold%d" % index: index * 1e-3
             for index in range(1, stimulus.RETENTION_ROUNDS + 1)}
    for slot, time in enumerate(rises):
        write = 15e-9 + slot * 10e-9 + 0.05e-9
        # 170 ns from write to read plus the hold of round 2
        assert abs(evaluate(time, **holds) - write - 170e-9 - 2e-3) < 1e-15
    assert ".csparam schedule_offset     = 165n" in text
    assert len(clock) == 1 + 4 * (17 + stimulus.RETENTION_ROUNDS * stimulus.RETENTION_ROWS)


def test_only_the_first_slots_of_a_round_pulse():
    text = stimulus.retention_sources()
    levels = [level for time, level in points(text, "clk") if "slots3>" in level]
    highs = [evaluate(level, vdd=1.8, slots3=2, mask3=65535) for level in levels]
    # two pulses of two high points each, then nothing
    assert highs[:4] == [1.8, 1.8, 1.8, 1.8] and set(highs[4:]) == {0}


def test_only_the_masked_slots_of_a_round_pulse():
    text = stimulus.retention_sources()
    levels = [level for time, level in points(text, "clk") if "slots4>" in level]
    highs = [evaluate(level, vdd=1.0, slots4=16, mask4=0b1000000000100) for level in levels]
    pulsed = [index // 2 for index, high in enumerate(highs) if high and index % 2 == 0]
    assert pulsed == [2, 12]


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
    holds = {}
    for index in range(1, stimulus.RETENTION_ROUNDS + 1):
        holds.update({"hold%d" % index: 396e-6 + 4e-6 * index, "slots%d" % index: 16,
                      "fine%d" % index: 1})
    holds["slots2"] = 1
    for gate in (stimulus.pace_gate(), stimulus.sense_gate()):
        times = [evaluate(time, **holds) for time, level in gate]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # the sense window covers the access half of a read, from 1 ns on
    sense = [(evaluate(time, **holds), level) for time, level in stimulus.sense_gate()]
    starts = [time for time, level in sense if level.startswith("{fine1")][::2]
    assert abs(starts[0] - (400e-6 + 186e-9)) < 1e-15


def test_approach_steps_down_in_decades_before_each_round():
    text = stimulus.retention_sources()
    holds = {"hold%d" % index: 1e-3 * 1.01 ** index
             for index in range(1, stimulus.RETENTION_ROUNDS + 1)}
    body = text.split("Vapproach approach 0 PWL(", 1)[1].split(")\n", 1)[0]
    times = [evaluate(time, **holds) for time in re.findall(r"\{[^}]*\}", body)]
    assert len(times) == 6 * stimulus.RETENTION_ROUNDS
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # the last breakpoint of round 3 sits a millionth of the gap before it
    gap = holds["hold3"] - holds["hold2"]
    assert abs(times[17] - (178e-9 + holds["hold3"] - gap * 1e-6)) < 1e-15


def test_gates_end_flat_after_the_last_round():
    holds = {}
    for index in range(1, stimulus.RETENTION_ROUNDS + 1):
        holds.update({"hold%d" % index: 7.9 + 0.2 * index, "slots%d" % index: 16,
                      "mask%d" % index: 65535, "fine%d" % index: 1})
    holds["slots%d" % stimulus.RETENTION_ROUNDS] = 3
    for gate in (stimulus.pace_gate(), stimulus.sense_gate()):
        (before, level_before), (last, level_last) = gate[-2:]
        assert evaluate(level_before, **holds) == evaluate(level_last, **holds) == 0
        gap = evaluate(last, **holds) - evaluate(before, **holds)
        assert abs(gap - 1e-9) < 1e-15


def test_flat_tail_repeats_the_level_1_ns_later():
    assert stimulus.flat_tail([("0", "0"), ("{346n+hold4}", "0")]) == ("{346n+hold4+1n}", "0")
    assert stimulus.flat_tail([("2n", "1")]) == ("{2n+1n}", "1")
    with pytest.raises(IndexError):
        stimulus.flat_tail([])


def test_prime_cycle_reads_unless_told_to_write():
    text = stimulus.retention_sources()
    assert ("170.05n", "{vdd*prime_write}") in points(text, "we")
    assert ("170.05n", "{vdd*(1-prime_write)}") in points(text, "re")


def test_stale_retention_schedule_is_reported(tmp_path):
    assert stimulus.main([str(tmp_path)]) == 0
    (tmp_path / "retention.schedule").write_text("# edited\n")
    assert stimulus.main(["--check", str(tmp_path)]) == 1


def test_a_round_carries_only_the_slots_it_reads():
    carried = [[1, 11, 15]] * 3 + [list(range(16))] + [[1, 11, 15]] * 4
    text = stimulus.retention_sources(carried)
    clock = [time for time, level in points(text, "clk")]
    assert len(clock) == 1 + 4 * (17 + 7 * 3 + 16)
    assert not [level for time, level in points(text, "clk") if "slots1>2)" in level]
    assert [level for time, level in points(text, "clk") if "slots1>11)" in level]
    # row 5's address is set up for its write and for round 4 alone, each
    # time by an edge's second point and left by the next edge's first
    address = [level for time, level in points(text, "addr0") if "row5/" in level]
    assert len(address) == 4
    every = [level for time, level in points(stimulus.retention_sources(), "addr0") if "row5/" in level]
    assert len(every) == 2 + 2 * stimulus.RETENTION_ROUNDS


def test_carried_slots_out_of_range_fail():
    for carried in ([[]] * 8, [[16]] * 8, [[3, 1]] * 8, [[1]] * 7):
        with pytest.raises(ValueError):
            stimulus.retention_sources(carried)

# ============================================================================
# measure.py : read errors and device stress from bench waveforms
# ============================================================================
"""Figures that a bench's post step prints from its ngspice waveforms.

    python3 -m sessionbuffer.measure SCHEDULE WAVES [--devices DEVICES]
                                     [--zero-margin RBL VREF SAE]
                                     [--write-time SN WWL ROW]
                                     [--replica-from-waves]

WAVES is the text that ngspice's wrdata writes with wr_singlescale and
wr_vecnames set. A relative WAVES is taken inside $SIGNOFF_DIR when that
is set, because signoff runs post steps from the project's root.
"""

import argparse
import dataclasses
import itertools
import os
import pathlib
import sys

import numpy as np

# DOUT is sampled this far into the cycle, after the access and before the
# next CLK rise.
SAMPLE_FRACTION = 0.9

# Replica pins driven by the calibrator are sampled this far before the CLK
# rise that captures them
SETUP_NS = 1.0
REPLICA_PINS = ["rep_we", "rep_re", "rep_d"] + ["rep_addr%d" % bit for bit in range(3)]


class MeasureError(Exception):
    """An input that can't give a trustworthy figure."""


@dataclasses.dataclass
class Schedule:
    period_ns: float
    first_rise_ns: float
    cycles: list          # (op, addr, data, rep_op, rep_addr, rep_data)

    def sample_ns(self, index):
        return self.first_rise_ns + (index + SAMPLE_FRACTION) * self.period_ns


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_schedule(path):
    header = {}
    cycles = []
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError("schedule %s: %s" % (path, error))

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) == 2:
                header[fields[0]] = fields[1]
            elif len(fields) == 7:
                index, op, addr, data, rep_op, rep_addr, rep_data = fields
                if int(index) != len(cycles) or op not in "WRIB" or rep_op not in "WRIB":
                    raise ValueError
                cycles.append((op, int(addr), int(data, 16), rep_op, int(rep_addr),
                               int(rep_data)))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError("schedule %s line %d unreadable: %r" % (path, number, line))

    if header.get("hold_after", "none") != "none":
        raise MeasureError("schedule %s has a hold, which this sampler does not place" % path)
    try:
        schedule = Schedule(float(header["period_ns"]), float(header["first_rise_ns"]), cycles)
    except (KeyError, ValueError):
        raise MeasureError("schedule %s lacks period_ns or first_rise_ns" % path)
    if not cycles:
        raise MeasureError("schedule %s has no cycles" % path)
    return schedule


def read_waves(path):
    """Columns of a wrdata file by name, time in seconds."""
    path = pathlib.Path(path)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError("waves %s: %s" % (path, error))
    if len(lines) < 3:
        raise MeasureError("waves %s holds no data" % path)

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError("waves %s has no proper header" % path)
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError("waves %s has an unreadable row" % path)
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError("waves %s has ragged or non-finite rows" % path)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError("waves %s goes back in time" % path)
    return {name: data[:, column] for column, name in enumerate(names)}


def read_devices(path):
    """Watched devices, one a line: name and its terminal nodes."""
    devices = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError("devices %s: %s" % (path, error))
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) < 3:
            raise MeasureError("device %r needs at least two terminals" % line)
        devices[fields[0]] = fields[1:]
    if not devices:
        raise MeasureError("devices %s lists no device" % path)
    return devices


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def column(waves, node):
    if node == "0":
        return np.zeros_like(waves["time"])
    name = "v(%s)" % node.lower()
    if name not in waves:
        raise MeasureError("waves lack %s" % name)
    return waves[name]


def sample(waves, node, time_ns):
    time = waves["time"]
    if not time[0] <= time_ns * 1e-9 <= time[-1]:
        raise MeasureError("sample at %g ns lies outside the waves" % time_ns)
    return float(np.interp(time_ns * 1e-9, time, column(waves, node)))


def replica_operations(schedule, waves):
    """The schedule with its replica columns taken from the waves.

    Where the calibrator drives the replica port, each cycle's replica
    operation is what the macro's replica pins hold just before the CLK
    rise that captures them."""
    threshold = float(np.median(column(waves, "vdd"))) / 2
    cycles = []
    for index, (op, addr, data, *_) in enumerate(schedule.cycles):
        capture_ns = schedule.first_rise_ns + index * schedule.period_ns - SETUP_NS
        level = {pin: int(sample(waves, pin, capture_ns) > threshold) for pin in REPLICA_PINS}
        rep_op = {(0, 0): "I", (1, 0): "W", (0, 1): "R", (1, 1): "B"}[level["rep_we"], level["rep_re"]]
        rep_addr = sum(level["rep_addr%d" % bit] << bit for bit in range(3)) if rep_op != "I" else 0
        rep_data = level["rep_d"] if rep_op in "WB" else 0
        cycles.append((op, addr, data, rep_op, rep_addr, rep_data))
    return dataclasses.replace(schedule, cycles=cycles)


def read_errors(schedule, waves):
    """Array read errors, replica read errors and DOUT hold errors."""
    bits = 0
    while "v(dout%d)" % bits in waves:
        bits += 1
    if bits == 0:
        raise MeasureError("waves hold no v(dout0)")
    threshold = float(np.median(column(waves, "vdd"))) / 2

    def word(time_ns):
        return sum(int(sample(waves, "dout%d" % bit, time_ns) > threshold) << bit
                   for bit in range(bits))

    mask = (1 << bits) - 1
    memory, replica = {}, {}
    last_read = None
    errors = {"bit_errors": 0, "dout_hold_errors": 0}
    if any(cycle[3] in "RB" for cycle in schedule.cycles):
        errors["replica_bit_errors"] = 0
        errors["replica_reads"] = 0

    for index, (op, addr, data, rep_op, rep_addr, rep_data) in enumerate(schedule.cycles):
        time_ns = schedule.sample_ns(index)

        if op == "W":
            memory[addr] = data & mask
        if op == "R":
            if addr not in memory:
                raise MeasureError("cycle %d reads row %d before any write" % (index, addr))
            last_read = memory[addr]
            errors["bit_errors"] += bin(word(time_ns) ^ last_read).count("1")
        elif last_read is not None:
            errors["dout_hold_errors"] += bin(word(time_ns) ^ last_read).count("1")

        if rep_op == "W":
            replica[rep_addr] = rep_data
        if rep_op in "RB":
            if rep_addr not in replica:
                raise MeasureError("cycle %d reads replica row %d before any write"
                                   % (index, rep_addr))
            level = int(sample(waves, "rep_q", time_ns) > threshold)
            errors["replica_bit_errors"] += int(level != replica[rep_addr] or rep_op == "B")
            errors["replica_reads"] += 1
    return errors


def peak_device_stress(waves, devices):
    """Largest voltage between two terminals of any watched device.

    Returns the voltage, the device, its two terminals and the time in ns.
    """
    worst = (0.0, None, None, None, None)
    time = waves["time"]
    for name, terminals in devices.items():
        traces = [(node, column(waves, node)) for node in terminals]
        for (first, one), (second, other) in itertools.combinations(traces, 2):
            difference = np.abs(one - other)
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), name, first, second, time[index] * 1e9)
    return worst


def peak_device_voltage(waves, devices):
    return peak_device_stress(waves, devices)[0]


def crossings_ns(waves, node, level, start_ns, stop_ns, rising=True):
    """Every rise (or fall) of node through level between start_ns and stop_ns."""
    time = waves["time"] * 1e9
    trace = column(waves, node) if rising else -column(waves, node)
    level = level if rising else -level
    inside = np.flatnonzero((time >= start_ns) & (time <= stop_ns))
    found = []
    for before, after in zip(inside[:-1], inside[1:]):
        if trace[before] < level <= trace[after]:
            fraction = (level - trace[before]) / (trace[after] - trace[before])
            found.append(float(time[before] + fraction * (time[after] - time[before])))
    return found


def crossing_ns(waves, node, level, start_ns, stop_ns, rising=True):
    """First rise (or fall) of node through level, or None."""
    found = crossings_ns(waves, node, level, start_ns, stop_ns, rising)
    return found[0] if found else None


def zero_read_margins(schedule, waves, rbl, vref, sae, bit=0):
    """RBL minus VREF in mV at the SAE rise of every read of a stored zero.

    Returns (cycle index, margin) pairs in cycle order.
    """
    threshold = float(np.median(column(waves, "vdd"))) / 2
    memory = {}
    margins = []
    for index, (op, addr, data, _rep_op, _rep_addr, _rep_data) in enumerate(schedule.cycles):
        if op == "W":
            memory[addr] = data
        if op != "R":
            continue
        if addr not in memory:
            raise MeasureError("cycle %d reads row %d before any write" % (index, addr))
        if (memory[addr] >> bit) & 1:
            continue
        rise_ns = schedule.first_rise_ns + index * schedule.period_ns
        strobe_ns = crossing_ns(waves, sae, threshold, rise_ns, rise_ns + schedule.period_ns / 2)
        if strobe_ns is None:
            raise MeasureError("SAE does not rise in read cycle %d" % index)
        margin = sample(waves, rbl, strobe_ns) - sample(waves, vref, strobe_ns)
        margins.append((index, 1e3 * margin))
    if not margins:
        raise MeasureError("the schedule reads no stored zero on bit %d" % bit)
    return margins


def write_times(schedule, waves, node, wordline, row, bit=0):
    """Write time in ns of every write that changes the bit stored in row.

    The time runs from the wordline's rise through half supply to the last
    crossing of 90% of the written swing before the wordline starts to fall.
    The swing runs from the storage node where the wordline leaves 5% to
    where it falls back through 95%, before T1's gate kicks the node.
    """
    supply = float(np.median(column(waves, "vdd")))
    stored = None
    times = []
    for index, (op, addr, data, _rep_op, _rep_addr, _rep_data) in enumerate(schedule.cycles):
        if op != "W" or addr != row:
            continue
        level = (data >> bit) & 1
        if stored is None or level == stored:
            stored = level
            continue
        stored = level

        rise_ns = schedule.first_rise_ns + index * schedule.period_ns
        stop_ns = rise_ns + schedule.period_ns
        start = crossing_ns(waves, wordline, 0.05 * supply, rise_ns, stop_ns)
        half = crossing_ns(waves, wordline, 0.5 * supply, rise_ns, stop_ns)
        top = crossing_ns(waves, wordline, 0.95 * supply, rise_ns, stop_ns, rising=False)
        if start is None or half is None or top is None:
            raise MeasureError("wordline %s does not pulse in write cycle %d" % (wordline, index))
        first = sample(waves, node, start)
        final = sample(waves, node, top)
        if (final > first) != bool(level):
            raise MeasureError("write in cycle %d moves %s the wrong way" % (index, node))
        target = first + 0.9 * (final - first)
        reached = crossings_ns(waves, node, target, half, top, rising=bool(level))
        if not reached:
            raise MeasureError("%s does not reach 90%% in write cycle %d" % (node, index))
        times.append((index, reached[-1] - half))
    if not times:
        raise MeasureError("the schedule changes no bit of row %d" % row)
    return times


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="read errors and device stress")
    parser.add_argument("schedule")
    parser.add_argument("waves")
    parser.add_argument("--devices", help="watched devices, for peak_device_v")
    parser.add_argument("--zero-margin", nargs=3, metavar=("RBL", "VREF", "SAE"),
                        help="nodes for zero_read_margin_mv, bit 0")
    parser.add_argument("--write-time", nargs=3, metavar=("SN", "WWL", "ROW"),
                        help="storage node, wordline and row for write_time_ns, bit 0")
    parser.add_argument("--replica-from-waves", action="store_true",
                        help="replica operations from the replica pins in the waves")
    args = parser.parse_args(argv)

    try:
        schedule = read_schedule(args.schedule)
        waves = read_waves(args.waves)
        if args.replica_from_waves:
            if any(cycle[3] != "I" for cycle in schedule.cycles):
                raise MeasureError("schedule %s drives the replica port itself" % args.schedule)
            schedule = replica_operations(schedule, waves)
            if not any(cycle[3] in "RB" for cycle in schedule.cycles):
                raise MeasureError("the replica port was never read")
        errors = read_errors(schedule, waves)
        stress = peak_device_stress(waves, read_devices(args.devices)) if args.devices else None
        margins = zero_read_margins(schedule, waves, *args.zero_margin) if args.zero_margin else None
        writes = None
        if args.write_time:
            node, wordline, row = args.write_time
            writes = write_times(schedule, waves, node, wordline, int(row))
    except MeasureError as error:
        print("measure: %s" % error, file=sys.stderr)
        return 1

    for name, value in errors.items():
        print("%s = %d" % (name, value))
    if stress is not None:
        # the worst device goes on a line without a figure, for the failure notes
        print("peak device %s, %s to %s, at %.2f ns" % stress[1:])
        print("peak_device_v = %.4f" % stress[0])
    if margins is not None:
        for index, margin in margins:
            print("zero read in cycle %d, %.1f mV" % (index, margin))
        print("zero_read_margin_mv = %.1f" % min(margin for _index, margin in margins))
    if writes is not None:
        for index, time_ns in writes:
            print("write in cycle %d, %.3f ns" % (index, time_ns))
        print("write_time_ns = %.4f" % max(time_ns for _index, time_ns in writes))
    return 0


if __name__ == "__main__":
    sys.exit(main())

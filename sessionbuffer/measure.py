# ============================================================================
# measure.py : read errors and device stress from bench waveforms
# ============================================================================
"""Figures that a bench's post step prints from its ngspice waveforms.

    python3 -m sessionbuffer.measure SCHEDULE WAVES [--devices DEVICES]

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
    if any(cycle[3] == "R" for cycle in schedule.cycles):
        errors["replica_bit_errors"] = 0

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
        if rep_op == "R":
            if rep_addr not in replica:
                raise MeasureError("cycle %d reads replica row %d before any write"
                                   % (index, rep_addr))
            level = int(sample(waves, "rep_q", time_ns) > threshold)
            errors["replica_bit_errors"] += int(level != replica[rep_addr])
    return errors


def peak_device_voltage(waves, devices):
    """Largest voltage between any two terminals of any watched device."""
    peak = 0.0
    for terminals in devices.values():
        traces = [column(waves, node) for node in terminals]
        for first, second in itertools.combinations(traces, 2):
            peak = max(peak, float(np.max(np.abs(first - second))))
    return peak


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="read errors and device stress")
    parser.add_argument("schedule")
    parser.add_argument("waves")
    parser.add_argument("--devices", help="watched devices, for peak_device_v")
    args = parser.parse_args(argv)

    try:
        schedule = read_schedule(args.schedule)
        waves = read_waves(args.waves)
        errors = read_errors(schedule, waves)
        peak = peak_device_voltage(waves, read_devices(args.devices)) if args.devices else None
    except MeasureError as error:
        print("measure: %s" % error, file=sys.stderr)
        return 1

    for name, value in errors.items():
        print("%s = %d" % (name, value))
    if peak is not None:
        print("peak_device_v = %.4f" % peak)
    return 0


if __name__ == "__main__":
    sys.exit(main())

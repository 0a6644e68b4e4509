# ============================================================================
# record.py : decks and figures of the recorded runs
# ============================================================================
"""Helpers of the Makefile's recorded runs.

    python3 -m sessionbuffer.record bitcell IN OUT --width W --length L
    python3 -m sessionbuffer.record zero RUN_SP RUN_LOG OUT --holds 100u,200u,300u
        [--node xcolumn.xcell0_sn --bitline xcolumn.wbl]
    python3 -m sessionbuffer.record spread LOG [LOG ...]
    python3 -m sessionbuffer.record levels SCHEDULE REFERENCE WAVES
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from sessionbuffer import measure

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    """An input that can't give a trustworthy record."""


# ----------------------------------------------------------------------------
# Patched bit cell
# ----------------------------------------------------------------------------

def patch_bitcell(text, width, length):
    """The bit cell netlist with T1's W and L replaced, nothing else."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == ["XT1"]]
    if len(hits) != 1:
        raise RecordError("bit cell netlist has %d T1 instances, expected 1" % len(hits))
    line = lines[hits[0]]
    for name, value in (("W", width), ("L", length)):
        line, count = re.subn(r"(?<=\s)%s=%s(?=\s)" % (name, NUMBER),
                              "%s=%g" % (name, value), line)
        if count != 1:
            raise RecordError("T1 has no single %s= on its line" % name)
    lines[hits[0]] = line
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Stored zero under a high write bitline
# ----------------------------------------------------------------------------

# Rows 0 to 14 store zeros and row 15 a one, written last so that WBL stays at
# VDD through the hold. Each hold is its own trial, because the first read
# drops WBL. SAE pulses only in the reads, so read k is its (k+1)-th fall.
# Slot 0's storage node is probed, the cell longest under the high WBL. The
# extracted column has flat net names, the schematic hierarchical ones.
ZERO_CONTROL = """.control
let half = supply/2
let holds = vector({count})
{hold_lines}
let trial = 0
let level = 0
let node = 0
let wrong = 0
let k = 0
let value = 0
let ends = 0
let step = 0
while trial < {count}
  alterparam written = 0
  alterparam prime_write = 1
  let value = holds[trial]
  alterparam hold1 = $&value
  alterparam slots1 = 15
  reset
  option gmin={gmin} abstol={abstol} chgtol={chgtol}
  save v(sae) v(dout0) v({node}) v({bitline})
  let ends = holds[trial] + schedule_first_read + 16*schedule_period
  let step = holds[trial]/200
  tran 100p $&ends 0 $&step uic
  meas tran node find v({node}) at=$&value
  meas tran bitline find v({bitline}) at=$&value
  let wrong = 0
  let k = 0
  while k < 15
    let level = -1
    let value = k + 1
    meas tran level find v(dout0) when v(sae)=$&half fall=$&value
    if level < 0
      let wrong = wrong + 100
    end
    if level > half
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  let value = holds[trial]*1e6
  let node = node*1e3
  echo "zero_hold_us = $&value"
  echo "zero_node_mv = $&node"
  echo "zero_wbl_v = $&bitline"
  echo "zero_wrong_reads = $&wrong"
  destroy all
  let trial = trial + 1
end
.endc
"""


def tolerances(log_text):
    """gmin, abstol and chgtol that the retention deck set for its corner."""
    # ngspice's echo drops the commas between the figures
    match = re.search(r"^corner (%s) C: gmin (%s) S,? abstol (%s) A,? chgtol (%s) C"
                      % ((NUMBER,) * 4), log_text, re.M)
    if not match:
        raise RecordError("retention log states no corner tolerances")
    return tuple(float(value) for value in match.groups()[1:])


def zero_deck(run_text, log_text, holds, node="xcolumn.xcell0_sn", bitline="xcolumn.wbl"):
    """A retention run deck with its search replaced by the stored-zero check."""
    start = run_text.find("\n.control")
    stop = run_text.find("\n.endc", start)
    if start < 0 or stop < 0:
        raise RecordError("retention deck has no control section")
    if not holds or any(hold <= 0 for hold in holds):
        raise RecordError("stored-zero check needs positive holds")
    gmin, abstol, chgtol = tolerances(log_text)
    hold_lines = "\n".join("let holds[%d] = %.9g" % (index, hold)
                           for index, hold in enumerate(holds))
    control = ZERO_CONTROL.format(count=len(holds), hold_lines=hold_lines,
                                  gmin="%.6g" % gmin, abstol="%.6g" % abstol,
                                  chgtol="%.6g" % chgtol, node=node, bitline=bitline)
    return run_text[:start + 1] + control + run_text[stop + len("\n.endc") + 1:]


# ----------------------------------------------------------------------------
# Spread over samples
# ----------------------------------------------------------------------------

def worst_retention(log_text):
    values = re.findall(r"^worst_retention_us = (%s)\s*$" % NUMBER, log_text, re.M)
    if len(values) != 1:
        raise RecordError("log holds %d worst_retention_us figures, expected 1" % len(values))
    return float(values[0])


def spread(values):
    """Mean, sample standard deviation and their ratio."""
    if len(values) < 2:
        raise RecordError("a spread needs at least two samples, got %d" % len(values))
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, sigma / mean


# ----------------------------------------------------------------------------
# Stored levels against a reference run
# ----------------------------------------------------------------------------

def read_runs(schedule):
    """Runs of consecutive array reads, each as its first and last cycle."""
    runs = []
    for index, cycle in enumerate(schedule.cycles):
        if cycle[0] != "R":
            continue
        if runs and runs[-1][1] == index - 1:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    return [tuple(run) for run in runs if run[0] > 0]


def level_drifts(schedule, waves):
    """Level and drift of every watched storage node over each run of reads.

    The level is sampled in the cycle ahead of the run, the drift runs from
    there to the run's last read, both where DOUT is sampled.
    """
    nodes = sorted(name[2:-1] for name in waves if re.fullmatch(r"v\(.*_sn\)", name))
    if not nodes:
        raise RecordError("waves hold no storage node")
    runs = read_runs(schedule)
    if not runs:
        raise RecordError("the schedule holds no run of reads")
    drifts = {}
    for node in nodes:
        for first, last in runs:
            before = measure.sample(waves, node, schedule.sample_ns(first - 1))
            after = measure.sample(waves, node, schedule.sample_ns(last))
            drifts[(node, first, last)] = (before, after - before)
    return drifts


def compare_levels(schedule, reference, waves):
    """Rows of node, first and last read, reference level and both drifts.

    Also returns the largest difference of drift, in volts, over the nodes
    that hold a zero in the reference. A stored one can sit near half
    supply, so a zero is taken below a quarter of it.
    """
    quarter = float(np.median(measure.column(reference, "vdd"))) / 4
    expected = level_drifts(schedule, reference)
    found = level_drifts(schedule, waves)
    if set(expected) != set(found):
        raise RecordError("reference and waves watch different storage nodes")
    rows = []
    worst_zero = 0.0
    for key in sorted(expected):
        level, reference_drift = expected[key]
        drift = found[key][1]
        rows.append(key + (level, reference_drift, drift))
        if level < quarter:
            worst_zero = max(worst_zero, abs(drift - reference_drift))
    return rows, worst_zero


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_time(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    bitcell = commands.add_parser("bitcell")
    bitcell.add_argument("source", type=pathlib.Path)
    bitcell.add_argument("target", type=pathlib.Path)
    bitcell.add_argument("--width", type=float, required=True)
    bitcell.add_argument("--length", type=float, required=True)

    zero = commands.add_parser("zero")
    zero.add_argument("run_sp", type=pathlib.Path)
    zero.add_argument("run_log", type=pathlib.Path)
    zero.add_argument("target", type=pathlib.Path)
    zero.add_argument("--holds", required=True)
    zero.add_argument("--node", default="xcolumn.xcell0_sn")
    zero.add_argument("--bitline", default="xcolumn.wbl")

    samples = commands.add_parser("spread")
    samples.add_argument("logs", nargs="+", type=pathlib.Path)

    levels = commands.add_parser("levels")
    levels.add_argument("schedule")
    levels.add_argument("reference")
    levels.add_argument("waves")

    args = parser.parse_args(argv)
    try:
        if args.command == "bitcell":
            args.target.write_text(patch_bitcell(args.source.read_text(),
                                                 args.width, args.length))
        elif args.command == "zero":
            holds = [parse_time(text) for text in args.holds.split(",")]
            args.target.write_text(zero_deck(args.run_sp.read_text(),
                                             args.run_log.read_text(), holds,
                                             args.node, args.bitline))
        elif args.command == "levels":
            rows, worst_zero = compare_levels(measure.read_schedule(args.schedule),
                                              measure.read_waves(args.reference),
                                              measure.read_waves(args.waves))
            for node, first, last, level, reference_drift, drift in rows:
                print("%s, reads %d to %d, from %.4f V: drift %.2f mV, reference %.2f mV"
                      % (node, first, last, level, 1e3 * drift, 1e3 * reference_drift))
            print("stored_zero_drift_error_mv = %.2f" % (1e3 * worst_zero))
        else:
            values = [worst_retention(path.read_text()) for path in args.logs]
            mean, sigma, ratio = spread(values)
            for path, value in zip(args.logs, values):
                print("%s: %.6g us" % (path.parent.name, value))
            print("retention_samples = %d" % len(values))
            print("retention_mean_us = %.6g" % mean)
            print("retention_sigma_us = %.4g" % sigma)
            print("retention_sigma_over_mean = %.4g" % ratio)
    except (OSError, ValueError, RecordError, measure.MeasureError) as error:
        print("record: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

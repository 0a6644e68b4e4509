# ============================================================================
# crossings.py : results table of the corner crossings
# ============================================================================
"""Tables of the crossing runs, as reStructuredText list-tables.

    python3 -m sessionbuffer.crossings ROOT CORNER [CORNER ...]

ROOT holds one folder per corner, and in it the signoff output folder of each
bench (ROOT/CORNER/BENCH) with the bench's log and CPU time beside it
(ROOT/CORNER/BENCH.log).
"""

import argparse
import dataclasses
import pathlib
import re
import sys

from sessionbuffer.record import NUMBER


class CrossingsError(Exception):
    """A run whose figures can't be trusted or are missing."""


@dataclasses.dataclass(frozen=True)
class Figure:
    name: str
    title: str
    log: str            # run.log or post.log
    places: int
    minimum: float = None
    maximum: float = None

    def limit(self):
        if self.minimum is not None:
            return ">= %g" % self.minimum
        if self.maximum is not None:
            return "<= %g" % self.maximum
        return "none"

    def missed(self, value):
        return ((self.minimum is not None and value < self.minimum)
                or (self.maximum is not None and value > self.maximum))


# ----------------------------------------------------------------------------
# Figures and their rows' limits
# ----------------------------------------------------------------------------

# The limits are the rows' own (sessionbuffer.limits.toml and
# sessionbuffer.toml), which a test compares with those files. The macro's
# read errors have no row of read_energy's, so they take the checkerboard's.
BENCHES = {
    "column_access": [
        Figure("read_access_ns",      "Read access (ns)",      "run.log",  3, maximum=4),
        Figure("write_time_ns",       "Write time (ns)",       "post.log", 3, maximum=3),
        Figure("zero_read_margin_mv", "Zero-read margin (mV)", "post.log", 1, minimum=78),
        Figure("peak_device_v",       "Device voltage (V)",    "post.log", 3, maximum=1.98),
        Figure("bit_errors",          "Bit errors",            "post.log", 0, maximum=0),
    ],
    "read_energy": [
        Figure("read_energy_pj",      "Read energy (pJ)",      "run.log",  2, maximum=10),
        Figure("bit_errors",          "Bit errors",            "post.log", 0, maximum=0),
    ],
    "sense_offset": [
        Figure("offset_mv",           "Offset (mV)",           "run.log",  1),
    ],
}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CrossingsError("%s: %s" % (path, error.strerror or error))


def find_figure(text, name, source):
    """The one value printed as 'name = number' in text."""
    values = []
    for line in text.splitlines():
        if not re.match(r"%s\s*=" % re.escape(name), line):
            continue
        match = re.fullmatch(r"%s\s*=\s*(%s)\s*" % (re.escape(name), NUMBER), line)
        if not match:
            raise CrossingsError("%s: unparsed line %r" % (source, line))
        values.append(float(match.group(1)))
    if not values:
        raise CrossingsError("%s: no %s" % (source, name))
    if len(set(values)) > 1:
        raise CrossingsError("%s: %s printed with %d values" % (source, name, len(set(values))))
    return values[0]


def read_condition(run_deck):
    """Process, supply, temperature and passives from the deck's first line."""
    first = read_text(run_deck).splitlines()[:1]
    match = re.fullmatch(r"\* run at (\w+), (%s) V, (%s) C(?:, res (\w+), cap (\w+))?"
                         % (NUMBER, NUMBER), first[0].strip() if first else "")
    if not match:
        raise CrossingsError("%s: first line names no corner: %r" % (run_deck, first))
    process, vdd, temp, res, cap = match.groups()
    passives = "typical" if res is None else "res %s, cap %s" % (res, cap)
    return (process, float(vdd), float(temp), passives)


def read_netlist(cells):
    text = read_text(cells)
    if re.search(r"^\* column, extracted by", text, re.MULTILINE):
        return "extracted column"
    return "schematic"


@dataclasses.dataclass
class Run:
    corner: str
    bench: str
    condition: tuple
    netlist: str
    cpu_s: float
    values: dict


def read_run(root, corner, bench):
    folder = pathlib.Path(root) / corner / bench / "spec" / bench / corner
    logs = {}
    values = {}
    for figure in BENCHES[bench]:
        if figure.log not in logs:
            logs[figure.log] = read_text(folder / figure.log)
        values[figure.name] = find_figure(logs[figure.log], figure.name, folder / figure.log)

    log = pathlib.Path(root) / corner / (bench + ".log")
    return Run(corner, bench, read_condition(folder / "run.sp"), read_netlist(folder / "cells.spice"),
               find_figure(read_text(log), "cpu_s", log), values)


def read_runs(root, corners):
    runs = {}
    for corner in corners:
        for bench in BENCHES:
            runs[corner, bench] = read_run(root, corner, bench)
        conditions = {runs[corner, bench].condition for bench in BENCHES}
        if len(conditions) > 1:
            raise CrossingsError("runs at %s disagree on the corner: %s" % (corner, sorted(conditions)))
    return runs


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def list_table(sentence, caption, header, rows):
    lines = [sentence, "", ".. list-table:: %s" % caption, "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(("   * - %s" % row[0]).rstrip())
        lines.extend(("     - %s" % cell).rstrip() for cell in row[1:])
    return "\n".join(lines) + "\n"


def format_value(figure, value):
    text = "%.*f" % (figure.places, value)
    return text + " (missed)" if figure.missed(value) else text


def corner_table(runs, corners):
    rows = []
    for corner in corners:
        process, vdd, temp, passives = runs[corner, next(iter(BENCHES))].condition
        rows.append([corner, process, "%.2f" % vdd, "%g" % temp, passives])
    return list_table("Each run's deck states its corner as given in the following table.",
                      "Corners as simulated",
                      ["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"], rows)


def bench_table(runs, corners, bench):
    figures = BENCHES[bench]
    header = ["Corner"] + [figure.title for figure in figures] + ["Netlist", "Run", "CPU (s)"]
    rows = [["Limit"] + [figure.limit() for figure in figures] + ["", "", ""]]
    for corner in corners:
        run = runs[corner, bench]
        rows.append([corner] + [format_value(figure, run.values[figure.name]) for figure in figures]
                    + [run.netlist, "``%s/%s``" % (corner, bench), "%.0f" % run.cpu_s])
    return list_table("The figures of %s are given in the following table." % bench,
                      bench, header, rows)


def format_tables(root, corners):
    if not corners:
        raise CrossingsError("no corner given")
    runs = read_runs(root, corners)
    tables = [corner_table(runs, corners)]
    tables.extend(bench_table(runs, corners, bench) for bench in BENCHES)
    return "\n".join(tables)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="results table of the corner crossings")
    parser.add_argument("root")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)

    try:
        text = format_tables(args.root, args.corners)
    except CrossingsError as error:
        print("crossings: %s" % error, file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
